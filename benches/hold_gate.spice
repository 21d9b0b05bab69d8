* hold_gate
* holds one group of columns' latches off while hold is high:
* gsaep_n = saep_n or hold, gsaen = saen and not hold, gsar_n = sar_n or hold
.subckt hold_gate saep_n saen sar_n hold gsaep_n gsaen gsar_n vdd vss

* hold complement
xhn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
xhp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26

* pmos pulse
* held high, so the held columns' pairs stay on their lines and the lines float
xpn1 pn saep_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
xpn2 pn hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
xpp1 pm saep_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.24 pd=0.71 as=0.48 ps=3.98
xpp2 pn hold pm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.48 pd=3.98 as=0.24 ps=0.71
* drives up to three columns' enable gates (about 20 fF) in under 30 ps, against a 0.1 ns edge from the timer
xpdn gsaep_n pn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.58 ps=4.58
xpdp gsaep_n pn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 pd=8.58 as=1.16 ps=8.58

* nmos enable
xnn1 nn saen nm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.12 ps=0.71
xnn2 nm holdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 pd=0.71 as=0.24 ps=2.26
xnp1 nn saen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
xnp2 nn holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
xndn gsaen nn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.58 ps=4.58
xndp gsaen nn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 pd=8.58 as=1.16 ps=8.58

* restore enable
xrn1 rn sar_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
xrn2 rn hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
xrp1 rm sar_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.24 pd=0.71 as=0.48 ps=3.98
xrp2 rn hold rm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.48 pd=3.98 as=0.24 ps=0.71
xrdn gsar_n rn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
xrdp gsar_n rn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.58 ps=4.58
.ends
