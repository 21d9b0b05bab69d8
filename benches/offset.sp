sense amplifier input offset by bisection, loaded and timed as in the column
.include ../top/column.spice
.include ../cells/dram_cell.spice
.include ../cells/timer.spice

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0
vpre blp 0 {vblp}

* input, split evenly around vblp
vintop pt blp dc 0
vinbot blp pb dc 0

* enables
* the timer's own drivers, fed with the timer's edges at ss, 1.62 V after go (pre falls at 0.62 to 0.67 ns, the
* pmos pulse starts 0.76 to 0.83 ns after the word line and runs 0.55 to 0.66 ns at -40 C and 0.57 to 0.65 ns at
* 85 C for the two edges of go, taken here as 0.61 ns; saen rises 0.05 ns before the pulse ends, sar_n falls 0.15 ns
* and dlat rises 0.27 ns after it); the timer itself would double this bench's cost, and in a column testbench
* the offset's sigma moved by 0.2 mV between pulses of 0.65 and 0.9 ns
vpre_in pre_in 0 pwl(0 0 1.60n 0 1.65n {vdd})
xdpre pre_in pre vdd vss tm_drive
vsp_in sp_in 0 pwl(0 0 2.57n 0 2.62n {vdd} 3.18n {vdd} 3.23n 0)
xdsp sp_in saep_n vdd vss tm_drive
vsn_in sn_in 0 pwl(0 {vdd} 3.13n {vdd} 3.18n 0)
xdsn sn_in saen vdd vss tm_drive
vsr_in sr_in 0 pwl(0 0 3.33n 0 3.38n {vdd})
xdsr sr_in sar_n vdd vss tm_buf
vdl_in dl_in 0 pwl(0 {vdd} 3.45n {vdd} 3.50n 0)
xddl dl_in dlat vdd vss tm_drive

* input switches
* pre sets the split while the column's own precharge stays off, because its equalizer would short it
xpt bt pre pt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb bb pre pb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* column under test
xcol bt bb vss blp saep_n saen sar_n vss vss dlat dout vdd vss column
cdout dout 0 10f

* bit lines as the mat loads them while sensing
* bt carries the read cell and seven cells that are off, bb the dummy cell and seven more; the word lines are
* up from the start, so the split is set on line and cell together
vwl wl 0 {vdd}
xtop bt wl vdd vss offset_line
xbot bb wl vdd vss offset_dummy_line

* the other fifteen columns on the enables
* gates of their enable, isolation and restore devices, of the precharge and the 32 dummy resets on pre, of
* the column i/o's strobe on dlat, and 3.7 um of metal 2 each
xlps vdd saep_n vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15
xlpi vss saep_n vss vss sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15
xlns vss saen vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15
xlrs vdd sar_n vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15
xlpr vss pre vss vss sky130_fd_pr__nfet_01v8 w=32.3 l=0.15
xldn vss dlat vss vss sky130_fd_pr__nfet_01v8 w=44.1 l=0.15
xldp vdd dlat vdd vdd sky130_fd_pr__pfet_01v8 w=18.9 l=0.15
clps saep_n 0 4f
clns saen 0 4f
clrs sar_n 0 4f
clpr pre 0 4f
cldl dlat 0 4f

.subckt offset_line bl wl vdd vss
* 4.0 fF of bit-line wiring from the extracted mat (signoff/mat.toml)
xc0 bl wl vdd vss dram_cell
xc1 bl vss vdd vss dram_cell
xc2 bl vss vdd vss dram_cell
xc3 bl vss vdd vss dram_cell
xc4 bl vss vdd vss dram_cell
xc5 bl vss vdd vss dram_cell
xc6 bl vss vdd vss dram_cell
xc7 bl vss vdd vss dram_cell
cwire bl vss 4f
.ends

.subckt offset_dummy_line bl wl vdd vss
* the dummy cell's devices as the mat draws them, its reset off while sensing
xacc bl wl sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0588 pd=0.70 as=0.54 ps=2.96
xcap sn vdd sn vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0 pd=0 as=0 ps=0
xrst sn vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.06 ps=0.71
xc1 bl vss vdd vss dram_cell
xc2 bl vss vdd vss dram_cell
xc3 bl vss vdd vss dram_cell
xc4 bl vss vdd vss dram_cell
xc5 bl vss vdd vss dram_cell
xc6 bl vss vdd vss dram_cell
xc7 bl vss vdd vss dram_cell
cwire bl vss 4f
.ends

.csparam vhalf={vdd/2}

* dout starts low in every run: the read gate kicks bt by about 1 mV as dlat rises, in a direction set by the
* output latch, which would otherwise keep the previous run's decision through the operating point
.ic v(xcol.xrails.xio.x)={vdd} v(dout)=0

.control
set num_threads=1
save bt bb sar_n

* decision: bt - bb 1 ns after the restore latch fires, when the lines have split by more than 0.5 V at ss
* positive offset_mv: bt must start that much above bb to resolve high
let low = -40m
let high = 40m
let step = 0
while step < 8
  let middle = (low + high) / 2
  let half = middle / 2
  alter vintop dc = $&half
  alter vinbot dc = $&half
  tran 10p 4.5n 0 50p
  let restore = -1
  meas tran restore when v(sar_n)=$&vhalf fall=1
  if restore < 0
    echo offset: the restore latch never fired in step $&step
    quit 1
  end
  let at = restore + 1n
  let difference = v(bt) - v(bb)
  meas tran split find difference at=$&at
  set run = $curplot
  setplot const
  let decision = {$run}.split
  destroy all
  if decision > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = 1000 * (low + high) / 2

* alter keeps the draw, so the same draw must resolve either side of the point found
let half = (low - 0.5m) / 2
alter vintop dc = $&half
alter vinbot dc = $&half
tran 10p 4.5n 0 50p
let restore = -1
meas tran restore when v(sar_n)=$&vhalf fall=1
if restore < 0
  echo offset: the restore latch never fired below the point found
  quit 1
end
let at = restore + 1n
let difference = v(bt) - v(bb)
meas tran below find difference at=$&at
set run = $curplot
setplot const
let below = {$run}.below
destroy all
let half = (high + 0.5m) / 2
alter vintop dc = $&half
alter vinbot dc = $&half
tran 10p 4.5n 0 50p
let restore = -1
meas tran restore when v(sar_n)=$&vhalf fall=1
if restore < 0
  echo offset: the restore latch never fired above the point found
  quit 1
end
let at = restore + 1n
let difference = v(bt) - v(bb)
meas tran above find difference at=$&at
set run = $curplot
setplot const
let above = {$run}.above
destroy all
if below > 0
  echo offset: the decision below the point found is high, so the draw changed during the search
  quit 1
end
if above < 0
  echo offset: the decision above the point found is low, so the draw changed during the search
  quit 1
end

print offset_mv
.endc

.end
