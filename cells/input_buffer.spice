* input_buffer
.subckt input_buffer a y vdd vss

* first stage
* minimum gate, the only load on the sequencer's output
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26

* second stage
* fanout of 4 to 6 gates and about 30 um of wire
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.48 pd=3.98 as=0.48 ps=3.98
.ends
