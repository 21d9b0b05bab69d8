offset bench draw kept through alter, redrawn by alterparam and reset

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss_mm
.include ../../cells/sense_amp.spice
.temp -40
.param vdd=1.62 vblp=0.45 shift=0

vsup vdd 0 {vdd}
vgnd vss 0 0
vpre blp 0 {vblp}
vintop pt blp dc {shift}
vinbot blp pb dc 0
vpre_gate pre 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
xpt bt pre pt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb bb pre pb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xct bt vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb bb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vsaep saep_n 0 pwl(0 {vdd} 0.4n {vdd} 0.48n 0)
vsaen saen 0 pwl(0 0 0.75n 0 0.83n {vdd})
vsar sar_n 0 pwl(0 {vdd} 0.9n {vdd} 0.98n 0)
xdut bt bb saep_n saen sar_n vdd vss sense_amp

.control
set num_threads=1
setseed 7
save bt bb @m.xdut.xp1.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xdut.xp2.msky130_fd_pr__pfet_01v8_lvt[vth]

* draw as loaded
op
let first = 1000 * (@m.xdut.xp1.msky130_fd_pr__pfet_01v8_lvt[vth] - @m.xdut.xp2.msky130_fd_pr__pfet_01v8_lvt[vth])
echo dvth_loaded_mv = $&first

* after alter and a transient, as the bisection does
alter vintop dc = 10m
tran 5p 2n
op
let second = 1000 * (@m.xdut.xp1.msky130_fd_pr__pfet_01v8_lvt[vth] - @m.xdut.xp2.msky130_fd_pr__pfet_01v8_lvt[vth])
echo dvth_after_alter_mv = $&second

* after alterparam and reset, which parses the netlist again
alterparam shift = 20m
reset
op
let third = 1000 * (@m.xdut.xp1.msky130_fd_pr__pfet_01v8_lvt[vth] - @m.xdut.xp2.msky130_fd_pr__pfet_01v8_lvt[vth])
echo dvth_after_reset_mv = $&third
.endc

.end
