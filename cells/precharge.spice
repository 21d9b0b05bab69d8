* precharge
.subckt precharge bt bb pre vblp vdd vss

* equalizer
* two halves in series with the tie at their middle node m, so the lines share through m while vblp sees
* only the small difference of m from 0.45 V; with a tie on each line the one on the low line sourced 60 fC a
* cycle at tt before the equalized level, about 0.5 V, settled back through both. Minimum width, because pre
* drives 16 of these and the 1 is no longer at vdd: the series pair shares a restored 0 and 1 in about 0.4 ns
* at ss, 1.62 V, well inside the precharge.
xeqt bt pre m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.06 ps=0.71
xeqb m pre bb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 pd=0.71 as=0.12 ps=1.42

* tie to vblp
* both lines reach vblp through it after a write, when the latch's own nodes drain into the lines
xtie m pre vblp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 pd=0.71 as=0.12 ps=1.42
.ends
