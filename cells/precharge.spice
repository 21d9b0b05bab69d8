* precharge
.subckt precharge bt bb pre vblp vdd vss

* equalizer
* shares the restored 0 and vdd in about 0.1 ns at ss, 1.62 V (1.1 V of gate drive over 2 x 20 fF)
xeq bt pre bb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26

* ties to vblp
* pull the equalized vdd/2 down to 0.45 V within 1 ns at ss; minimum width keeps the bit-line load low
xtt bt pre vblp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
xtb bb pre vblp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
.ends
