* margin: read signal of column 7 less its coupled noise, both data (the noise row runs this deck too)
.include ../top/slice.spice
.include hold_gate.spice
.include stim/margin_core.inc

* supplies
vdd vdd 0 {vdd}
vblp vblp 0 {vblp}

* register-side pins
* sources at the sequencer's launch times (stim/margin_core.inc); the function and access benches run the
* sequencer itself, and a mismatch run of 80 draws can't afford d_cosim's time steps

* control and array
* columns 5 to 12 are live, the rest are loads (top/slice.spice)
xctl go rd wr ra3 ra2 ra1 ra0 wm1 wm0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlt dwlb
+ pre wlen saep_n saen sar_n wen1 wen0 dlat db15 db14 db13 db12 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 vdd 0 dram_control
xarr wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlt dwlb
+ pre saep_n saen sar_n vsaep_n vsaen vsar_n nsaep_n nsaen nsar_n wen1 wen0 dlat db15 db14 db13 db12 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
+ dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 vblp vdd 0 dram_slice

* sense enables of the held group and the victim's neighbours
* hold takes columns 7, 10, 11 and 12 off in the held reads. The neighbours' gate is never held, and only
* gives columns 6 and 8 the held group's timing
xgv saep_n saen sar_n hold vsaep_n vsaen vsar_n vdd 0 hold_gate
xgn saep_n saen sar_n 0 nsaep_n nsaen nsar_n vdd 0 hold_gate

* output pin loads
cdout12 dout12 0 10f
cdout11 dout11 0 10f
cdout10 dout10 0 10f
cdout9 dout9 0 10f
cdout8 dout8 0 10f
cdout7 dout7 0 10f
cdout6 dout6 0 10f
cdout5 dout5 0 10f

* 100 ps steps: at ss a nominal draw's margin is 2.7 mV below that of a 50 ps run, for a third less CPU a draw.
* The noise at sf is within 0.01 mV of a 50 ps run, because both columns are read at the same time points
.tran 100p {stim_stop}

.control
set num_threads=1
save v(vdd) v(vsaep_n) v(saep_n) v(wlt0) v(wlt1) v(xarr.bt7) v(xarr.bb7) v(xarr.bt11) v(xarr.bb11) v(dout7) v(xarr.xmt.xc0_7_sn) v(xarr.xmt.xc1_7_sn)
run
set wr_singlescale
set wr_vecnames
wrdata margin.txt v(vdd) v(vsaep_n) v(saep_n) v(wlt0) v(wlt1) v(xarr.bt7) v(xarr.bb7) v(xarr.bt11) v(xarr.bb11) v(dout7) v(xarr.xmt.xc0_7_sn) v(xarr.xmt.xc1_7_sn)
.endc
.end
