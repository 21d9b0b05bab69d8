* sense_amp
.subckt sense_amp bt bb saep_n saen sar_n vdd vss

* isolation
* saep_n also opens these, so the matched pair senses on its own nodes st and sb and never swings the
* bit lines; lvt because they pass 0.45 V with 1.2 V of drive at ss
xit bt saep_n st vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xib bb saep_n sb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* matched pair, pmos first
* 5.2 um2 each holds the pair's dVth sigma near 6.2 mV (60 pairs at ss, 2 uA); L = 0.5 for gain within the pulse
* two fingers share the drain
xp1 st sb sp vdd sky130_fd_pr__pfet_01v8_lvt w=10.4 l=0.5 nf=2 ad=1.508 as=3.016 pd=10.98 ps=21.96
xp2 sb st sp vdd sky130_fd_pr__pfet_01v8_lvt w=10.4 l=0.5 nf=2 ad=1.508 as=3.016 pd=10.98 ps=21.96

* current-limited common source
* a minimum device caps the pair's overdrive: the 0.65 ns pulse at ss, -40 C grows 130 mV to about 450 mV
* on st, sb without pulling both nodes to the rail, and its gate is a fifth of a w=1, l=0.3 device's on saep_n
xps sp saep_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nmos latch on the lines
* lvt, because the lines sit near 0.5 V when saen rises; 1.5 um2 keeps its sigma near 7 mV, which the
* pair's gain divides, and restores a 0 within the window at fs
xn1 bt bb sn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2 bb bt sn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xns sn saen vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78

* restore latch
* cross-coupled on its own nodes rt, rb, which reach vdd, so the losing side's pmos turns fully off
* the lvt nfets stop the winning line near vdd - vt (1.05 V at tt), which is all the cell takes
* w=0.6 restores the cell within 1.5 ns at ss, -40 C and keeps the losing side's pmos, on until its rt or rb
* clears vdd - vt, from fighting the nmos latch for long
xr1 rt rb sr vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xr2 rb rt sr vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xrt rt vdd bt vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xrb rb vdd bb vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xrs sr sar_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
.ends
