* precharge
.subckt precharge bt bb pre vblp vdd vss

* equalizer
* shares the restored 0 and the restored 1 (vdd - vt) in about 0.2 ns at ss, 1.62 V; minimum width, because
* pre drives 16 of these and the 1 is no longer at vdd
xeq bt pre bb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42

* ties to vblp
* one on each line: the latch's own nodes drain into the lines after a write at ss, -40 C, and the
* minimum equalizer alone left bb 0.22 V above vblp after 3 ns of precharge in one mismatch draw
xtt bt pre vblp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
xtb bb pre vblp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
.ends
