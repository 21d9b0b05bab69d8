* hold_gate
* holds one group of columns' latches off while hold is high:
* gsaep_n = saep_n or hold, gsaen = saen and not hold, gsar_n = sar_n or hold
.subckt hold_gate saep_n saen sar_n hold gsaep_n gsaen gsar_n vdd vss

* hold complement
xhn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
xhp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26

* pass gates
* transmission gates, so the group takes the timer's edges much as the macro's columns do. A logic gate here put
* the group's sensing 0.23 ns behind the lines at ss, -40 C, and the signal of a 1 read 28 mV high. At w=1 and 2
* four columns follow saep_n by 40 ps (8 mV) and saen by 0.13 ns, and wider gates only move that delay onto the lines
xpsn saep_n holdb gsaep_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
xpsp saep_n hold gsaep_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.58 ps=4.58
xnsn saen holdb gsaen vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
xnsp saen hold gsaen vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.58 ps=4.58
xrsn sar_n holdb gsar_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
xrsp sar_n hold gsar_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.58 ps=4.58

* inactive levels while held
* hold moves while the timer's lines are idle at these same levels, so nothing switches
xpsh gsaep_n holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
xnsh gsaen hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
xrsh gsar_n holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
.ends
