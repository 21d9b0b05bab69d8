* coupling: floating bit line 7 against its two neighbours swinging, on the extracted mat

* supplies
vdd vdd 0 {vdd}
vblp vblp 0 {vblp}

* victim, precharged through a switch and then left floating
vprecharge pc_source 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rprecharge pc_source pc 50
xswitch bl7 pc vblp 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* aggressors, vblp to vdd through the source resistance
vaggressor aggressor 0 pwl(0 {vblp} 1.5n {vblp} 1.55n {vdd})
rbl6 aggressor bl6 50
rbl8 aggressor bl8 50

* the other bit lines held at vblp
rbl0 vblp bl0 50
rbl1 vblp bl1 50
rbl2 vblp bl2 50
rbl3 vblp bl3 50
rbl4 vblp bl4 50
rbl5 vblp bl5 50
rbl9 vblp bl9 50
rbl10 vblp bl10 50
rbl11 vblp bl11 50
rbl12 vblp bl12 50
rbl13 vblp bl13 50
rbl14 vblp bl14 50
rbl15 vblp bl15 50

* word lines and dwl low; pre resets the dummy row until the victim is released
vpre pre_source 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rpre pre_source pre 50
rwl0 wl0 0 50
rwl1 wl1 0 50
rwl2 wl2 0 50
rwl3 wl3 0 50
rwl4 wl4 0 50
rwl5 wl5 0 50
rwl6 wl6 0 50
rwl7 wl7 0 50
rdwl dwl 0 50

xmat bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ dwl pre vblp vdd 0 mat

.tran 5p 3n

.control
set num_threads=1
save v(bl6) v(bl7) v(bl8)
run

* a failed meas leaves its vector as it was, so each starts out of range and is checked
let victim_before = -10
let victim_after = -10
let left_before = -10
let left_after = -10
let right_before = -10
let right_after = -10
meas tran victim_before find v(bl7) at=1.45n
meas tran victim_after find v(bl7) at=2.95n
meas tran left_before find v(bl6) at=1.45n
meas tran left_after find v(bl6) at=2.95n
meas tran right_before find v(bl8) at=1.45n
meas tran right_after find v(bl8) at=2.95n
if victim_before < -5 or victim_after < -5 or left_before < -5 or left_after < -5 or right_before < -5 or right_after < -5
  echo coupling: a measure found no point
  quit 1
end

* Cc/Cb of one neighbour: the victim's change over the sum of both aggressors' changes
let swing = (left_after - left_before) + (right_after - right_before)
if swing < 0.5
  echo coupling: the aggressors did not swing
  quit 1
end
let coupling_pct = 100 * abs(victim_after - victim_before) / swing
let victim_mv = 1000 * (victim_after - victim_before)
let swing_v = swing / 2
print coupling_pct
print victim_mv
print swing_v
.endc
.end
