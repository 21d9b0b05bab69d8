* column slice
.subckt column bt bb pre vblp saep_n saen sar_n din wen dlat dout vdd vss
xrails bt bb pre vblp saep_n saen sar_n din wen dlat dout vdd vdd vss column_rails
.ends

* the same, with a supply for the latch and one for the column i/o
.subckt column_rails bt bb pre vblp saep_n saen sar_n din wen dlat dout vdd_sense vdd_io vss
xpre bt bb pre vblp vdd_sense vss precharge
xsa bt bb saep_n saen sar_n vdd_sense vss sense_amp
xio bt bb din wen dlat dout vdd_io vss column_io

* sense-row wiring
* bt and bb each run about 25 um of metal 1 through the slice, between the grounded shields carried on
* from the mat: 0.08 fF/um to the substrate and 0.025 fF/um to each shield at 0.5 um
cbt bt vss 2f
cbb bb vss 2f
cbts bt vss 1.25f
cbbs bb vss 1.25f

* enable lines
* metal 2 across the 2.3 um slice at about 0.1 fF/um; each crosses bt and bb once over the shields,
* about 0.02 fF a crossing, alike on both lines
cpre pre vss 0.25f
csaep saep_n vss 0.25f
csaen saen vss 0.25f
csar sar_n vss 0.25f
cdlat dlat vss 0.25f
cwen wen vss 0.25f
cxpt saep_n bt 0.02f
cxpb saep_n bb 0.02f
cxnt saen bt 0.02f
cxnb saen bb 0.02f
cxrt sar_n bt 0.02f
cxrb sar_n bb 0.02f
.ends
