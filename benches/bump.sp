* bump: margin of column 7 written at 1.62 V and read at 1.98 V, both data
.include ../top/core.spice
.include hold_gate.spice
.include stim/bump_core.inc

* supplies
* the register-side pin sources stay at the corner's {vdd} throughout, so the input buffers see up to 0.36 V of
* overdrive or shortfall at the pins; both still switch within their thresholds
.param vwrite=1.62 vread=1.98
vdd vdd 0 pwl(0 {vwrite} {6*stim_period} {vwrite} {6*stim_period+1u} {vread})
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
* the neighbours pass an identical gate with hold tied low, so columns 6, 7 and 8 fire together
xgv saep_n saen hold vsaep_n vsaen vdd 0 hold_gate
xgn saep_n saen 0 nsaep_n nsaen vdd 0 hold_gate

* victim hold, reads of rows 2 and 3 (cycles 109 and 110)
* edges sit 1 ns before the rising CLK edge, when the previous operation has finished
vhold hold_source 0 pwl(0 0 {109.5*stim_period-1n} 0 {109.5*stim_period-0.95n} {vread}
+ {111.5*stim_period-1n} {vread} {111.5*stim_period-0.95n} 0)
rhold hold_source hold 50
chold hold 0 5f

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

.csparam period={stim_period}
.csparam vhalf={vread/2}

* the closing idle cycle is not simulated
* the 1 us ramp has no edges, so the step may grow to 1 ns there
.tran 50p {stim_stop-stim_period} 0 1n

.control
set num_threads=1
save v(saep_n) v(wlt0) v(wlt1) v(wlt2) v(wlt3) v(xarr.bt7) v(xarr.bb7) v(dout7) v(xarr.xmt.xc0_7.sn) v(xarr.xmt.xc1_7.sn) v(xarr.xmt.xc2_7.sn) v(xarr.xmt.xc3_7.sn)
run
let vd = v(xarr.bt7) - v(xarr.bb7)

* a failed meas leaves its vector as it was, so every crossing starts at -1 and is checked
let sense_1 = -1
let sense_0 = -1
let sense_1off = -1
let sense_0off = -1
let wordfall_1off = -1
let wordfall_0off = -1

* levels as written, at the start of the ramp
let start = 6 * period
meas tran written1 find v(xarr.xmt.xc0_7.sn) at=$&start
meas tran written0 find v(xarr.xmt.xc1_7.sn) at=$&start

* read of row 0, stored 1 (cycle 107)
let start = 107.5 * period
meas tran level1 find v(xarr.xmt.xc0_7.sn) at=$&start
meas tran sense_1 when v(saep_n)=$&vhalf fall=1 td=$&start
meas tran split_1 find vd at=$&sense_1
let at = 108.5 * period - 50p
meas tran out_1 find v(dout7) at=$&at

* read of row 1, stored 0 (cycle 108)
let start = 108.5 * period
meas tran level0 find v(xarr.xmt.xc1_7.sn) at=$&start
meas tran sense_0 when v(saep_n)=$&vhalf fall=1 td=$&start
meas tran split_0 find vd at=$&sense_0
let at = 109.5 * period - 50p
meas tran out_0 find v(dout7) at=$&at

* row 2 with the victim held off, stored 1 (cycle 109)
let start = 109.5 * period
meas tran level1_off find v(xarr.xmt.xc2_7.sn) at=$&start
meas tran sense_1off when v(saep_n)=$&vhalf fall=1 td=$&start
meas tran wordfall_1off when v(wlt2)=$&vhalf fall=1 td=$&start
meas tran split_1off find vd at=$&sense_1off
meas tran high_1off max vd from=$&sense_1off to=$&wordfall_1off
meas tran low_1off min vd from=$&sense_1off to=$&wordfall_1off

* row 3 with the victim held off, stored 0 (cycle 110)
let start = 110.5 * period
meas tran level0_off find v(xarr.xmt.xc3_7.sn) at=$&start
meas tran sense_0off when v(saep_n)=$&vhalf fall=1 td=$&start
meas tran wordfall_0off when v(wlt3)=$&vhalf fall=1 td=$&start
meas tran split_0off find vd at=$&sense_0off
meas tran high_0off max vd from=$&sense_0off to=$&wordfall_0off
meas tran low_0off min vd from=$&sense_0off to=$&wordfall_0off

if sense_1 < 0 or sense_0 < 0 or sense_1off < 0 or sense_0off < 0 or wordfall_1off < 0 or wordfall_0off < 0
  echo bump: a saep_n or word-line edge was not found
  quit 1
end

* figures
* noise is the change against the data while the neighbours sense: a fall for a stored 1, a rise for a 0
let signal1_mv = 1000 * split_1
let signal0_mv = -1000 * split_0
let noise1_mv = 1000 * (split_1off - low_1off)
let noise0_mv = 1000 * (high_0off - split_0off)

* the window's extreme is taken at time points from the next one on, so a differential still moving
* with the data leaves it past the interpolated start: that is no noise
if noise1_mv < 0
  let noise1_mv = 0
end
if noise0_mv < 0
  let noise0_mv = 0
end
let margin_mv = signal1_mv - noise1_mv
if signal0_mv - noise0_mv < margin_mv
  let margin_mv = signal0_mv - noise0_mv
end
let read_ok = 0
if out_1 > vhalf and out_0 < vhalf
  let read_ok = 1
end
let level1_mv = 1000 * level1
let level0_mv = 1000 * level0
let written1_mv = 1000 * written1
let written0_mv = 1000 * written0
print signal1_mv
print signal0_mv
print noise1_mv
print noise0_mv
print margin_mv
print read_ok
print level1_mv
print level0_mv
print written1_mv
print written0_mv
.endc
.end
