* precharge
.subckt precharge bt bb pre vblp vdd vss

* equalizer
* shares the restored 0 and the restored 1 (vdd - vt) in about 0.2 ns at ss, 1.62 V; minimum width, because
* pre drives 16 of these and the 1 is no longer at vdd
xeq bt pre bb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42

* tie to vblp
* one a column: pre keeps bt and bb shorted, so one tie brings both to vblp, and a tie on the line that was
* restored low would only draw charge from vblp before the equalizer shares it
xtt bt pre vblp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42

* matching junction on bb
* gate off, so it loads bb as xtt loads bt and puts nothing on pre
xtb bb vss vblp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
.ends
