* precharge
.subckt precharge bt bb pre vblp vdd vss

* equalizer
* two halves in series with the tie at their middle node m, so the lines share through m while vblp sees
* only the small difference of m from 0.45 V; with a tie on each line the one on the low line sourced 60 fC a
* cycle at tt before the equalized level, about 0.5 V, settled back through both. The half on the high line
* has its source near vblp, so the halves are lvt: as plain nfets one mismatch draw at ss, -40 C left a
* column's lines 0.2 V apart when the next read began. Minimum width, because pre drives 16 of these.
xeqt bt pre m vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.06 ps=0.71
xeqb m pre bb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.06 pd=0.71 as=0.12 ps=1.42

* tie to vblp
* both lines reach vblp through it after a write, when the latch's own nodes drain into the lines
xtie m pre vblp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 pd=0.71 as=0.12 ps=1.42
.ends
