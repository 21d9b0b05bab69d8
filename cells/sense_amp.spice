.subckt sense_amp bt bb saep_n saen vdd vss

* pmos pair, senses first
* 5.2 um2 each holds the pair's dVth sigma to 6.8 mV (10.9 mV um); L = 0.5 for 4.3 GHz fT at ss, -40 C
* two fingers share the drain, so the idle load is 8.0 fF of gate and 2.2 fF of junction a side
xp1 bt bb sp vdd sky130_fd_pr__pfet_01v8_lvt w=10.4 l=0.5 nf=2 ad=1.508 as=3.016 pd=10.98 ps=21.96
xp2 bb bt sp vdd sky130_fd_pr__pfet_01v8_lvt w=10.4 l=0.5 nf=2 ad=1.508 as=3.016 pd=10.98 ps=21.96

* pmos enable
* 80 uA/um at ss, -40 C feeds both sides' 0.45 mA start with little drop
xps sp saep_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* nmos pair, after the pmos pair has split the lines
* 0.44 mA at a full gate (ss, -40 C) against 50 fF a line; 4 mV dVth sigma, divided by the pmos gain
xn1 bt bb sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 bb bt sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos enable
* 335 uA/um at ss, -40 C, three times the pair's own current
xns sn saen vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.ends
