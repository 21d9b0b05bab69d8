sense amplifier input offset by bisection

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0
vpre blp 0 {vblp}

* input, split evenly around vblp
vintop pt blp dc 0
vinbot blp pb dc 0

* precharge and release
vpre_gate pre 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
xpt bt pre pt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb bb pre pb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* a column's bit-line load
xct bt vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcb bb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* enables, pmos 0.35 ns ahead of nmos
vsaep saep_n 0 pwl(0 {vdd} 0.4n {vdd} 0.48n 0)
vsaen saen 0 pwl(0 0 0.75n 0 0.83n {vdd})

xdut bt bb saep_n saen vdd vss sense_amp

.control
set num_threads=1
save bt bb

* positive offset_mv: bt must start that much above bb to resolve high
let low = -60m
let high = 60m
let step = 0
while step < 12
  let middle = (low + high) / 2
  let half = middle / 2
  alter vintop dc = $&half
  alter vinbot dc = $&half
  tran 5p 2n
  let split = v(bt)[length(v(bt)) - 1] - v(bb)[length(v(bb)) - 1]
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
tran 5p 2n
let split = v(bt)[length(v(bt)) - 1] - v(bb)[length(v(bb)) - 1]
set run = $curplot
setplot const
let below = {$run}.split
destroy all
let half = (high + 0.5m) / 2
alter vintop dc = $&half
alter vinbot dc = $&half
tran 5p 2n
let split = v(bt)[length(v(bt)) - 1] - v(bb)[length(v(bb)) - 1]
set run = $curplot
setplot const
let above = {$run}.split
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
