* column slice
.subckt column bt bb pre vblp saep_n saen din wen dlat dout vdd vss
xpre bt bb pre vblp vdd vss precharge
xsa bt bb saep_n saen vdd vss sense_amp
xio bt bb din wen dlat dout vdd vss column_io
.ends
