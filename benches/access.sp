* access: clock to data of reads that turn DOUT over, in both mats and both data
.include ../top/sequencer_cosim.spice
.include ../top/core.spice
.include stim/access.inc

* supplies
vdd vdd 0 {vdd}
vblp vblp 0 {vblp}

* sequencer in icarus through d_cosim
xseq clk rst_n cs we ref a3 a2 a1 a0 be1 be0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ go rd wr ra3 ra2 ra1 ra0 wm1 wm0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 sequencer_cosim

* macro core
xcore go rd wr ra3 ra2 ra1 ra0 wm1 wm0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vblp vdd 0 dram_core

* output pin loads
cdout15 dout15 0 10f
cdout14 dout14 0 10f
cdout13 dout13 0 10f
cdout12 dout12 0 10f
cdout11 dout11 0 10f
cdout10 dout10 0 10f
cdout9 dout9 0 10f
cdout8 dout8 0 10f
cdout7 dout7 0 10f
cdout6 dout6 0 10f
cdout5 dout5 0 10f
cdout4 dout4 0 10f
cdout3 dout3 0 10f
cdout2 dout2 0 10f
cdout1 dout1 0 10f
cdout0 dout0 0 10f

* the input bridge samples CLK only at time points, so a coarse step delays the launch
.tran 10p {stim_stop} 0 10p

.control
set num_threads=1
set xtrtol=7
* read path nodes
* the extracted mat has no resistance, so each word line is one node, saved at the mat's port; an RC
* extraction of the drawn line (layout/wordline_delay.py) puts column 15 0.3 ps behind column 0
save v(clk) v(vdd) v(dout15) v(dout14) v(dout13) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(go) v(xcore.xrails.saep_n) v(xcore.xrails.saen) v(xcore.xrails.sar_n) v(xcore.xrails.dlat)
+ v(xcore.xrails.wlt0) v(xcore.xrails.wlt1) v(xcore.xrails.wlt2) v(xcore.xrails.wlt3) v(xcore.xrails.wlt4) v(xcore.xrails.wlt5) v(xcore.xrails.wlt6) v(xcore.xrails.wlt7)
+ v(xcore.xrails.wlb0) v(xcore.xrails.wlb1) v(xcore.xrails.wlb2) v(xcore.xrails.wlb3) v(xcore.xrails.wlb4) v(xcore.xrails.wlb5) v(xcore.xrails.wlb6) v(xcore.xrails.wlb7)
run
set wr_singlescale
set wr_vecnames
wrdata access.txt v(clk) v(vdd) v(dout15) v(dout14) v(dout13) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(go) v(xcore.xrails.saep_n) v(xcore.xrails.saen) v(xcore.xrails.sar_n) v(xcore.xrails.dlat)
+ v(xcore.xrails.wlt0) v(xcore.xrails.wlt1) v(xcore.xrails.wlt2) v(xcore.xrails.wlt3) v(xcore.xrails.wlt4) v(xcore.xrails.wlt5) v(xcore.xrails.wlt6) v(xcore.xrails.wlt7)
+ v(xcore.xrails.wlb0) v(xcore.xrails.wlb1) v(xcore.xrails.wlb2) v(xcore.xrails.wlb3) v(xcore.xrails.wlb4) v(xcore.xrails.wlb5) v(xcore.xrails.wlb6) v(xcore.xrails.wlb7)
.endc
.end
