* noise: coupled noise on column 7 with its latch held off, checkerboard aggressors against a reference read
.include ../top/core.spice
.include hold_gate.spice
.include stim/noise_core.inc

* supplies
vdd vdd 0 {vdd}
vblp vblp 0 {vblp}

* register-side pins
* sources at the sequencer's launch times; the function and access benches run the sequencer itself

* control and array
xctl go rd wr ra3 ra2 ra1 ra0 wm1 wm0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlt dwlb
+ pre wlen saep_n saen wen1 wen0 dlat db15 db14 db13 db12 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 vdd 0 dram_control
xarr wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlt dwlb
+ pre saep_n saen vsaep_n vsaen nsaep_n nsaen wen1 wen0 dlat db15 db14 db13 db12 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vblp vdd 0 dram_array

* sense enables of the victim and its neighbours
* the victim is held off in every read (cycles 3, 4, 7 and 8), the neighbours only in the reference reads of rows 0 and 1
xgv saep_n saen hold vsaep_n vsaen vdd 0 hold_gate
xgn saep_n saen nhold nsaep_n nsaen vdd 0 hold_gate

* edges 1 ns before the rising CLK edge, when the previous operation has finished
vhold hold_source 0 pwl(0 0 {3.5*stim_period-1n} 0 {3.5*stim_period-0.95n} {vdd}
+ {5.5*stim_period-1n} {vdd} {5.5*stim_period-0.95n} 0 {7.5*stim_period-1n} 0 {7.5*stim_period-0.95n} {vdd})
rhold hold_source hold 50
chold hold 0 5f
vnhold nhold_source 0 pwl(0 0 {3.5*stim_period-1n} 0 {3.5*stim_period-0.95n} {vdd}
+ {5.5*stim_period-1n} {vdd} {5.5*stim_period-0.95n} 0)
rnhold nhold_source nhold 50
cnhold nhold 0 5f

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

* the closing idle cycle is not simulated
.tran 50p {stim_stop-stim_period}

.control
set num_threads=1
save v(wlt0) v(wlt1) v(wlt2) v(wlt3) v(xarr.bt7) v(xarr.bb7)
run
set wr_singlescale
set wr_vecnames
wrdata noise.txt v(wlt0) v(wlt1) v(wlt2) v(wlt3) v(xarr.bt7) v(xarr.bb7)
.endc
.end
