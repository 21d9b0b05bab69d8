* column_io
.subckt column_io bt bb din wen dlat dout vdd vss

* write complement
* din comes from a pin buffer and drives bt itself; this inverter drives bb
xcn dn din vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
xcp dn din vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 pd=4.58 as=0.58 ps=4.58

* write pass devices
* on from the start of the word line, so the latch fires on written data rather than fighting it
* w=1.0 keeps the bit line's junction load near 0.5 fF; the latch's pmos completes a high level
xwt bt wen din vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
xwb bb wen dn vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58

* strobe complement
xsn dlatn dlat vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
xsp dlatn dlat vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26

* read gate
* clocked inverter: off while dlat is low, so a bit line idling at vblp draws no current
* a restored 1 reaches only vdd - vt (0.83 V at ss, 1.62 V, -40 C), so the input nfets are lvt and the input
* pfet minimum: the gate trips near 0.55 V while bt is still rising, and the losing line is near 0 by then
* Two pull-down legs in opposite order: at that level the pull-down sets DOUT's rise (one leg of 1.26 um took
* 1 ns to pull x down at ss, -40 C), and as dlat rises their middle nodes move opposite ways, so their kicks on
* bt cancel. One leg of 2.52 um moved the mean offset at ss, 85 C by -1.3 mV.
xrp1 rp bt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.06 ps=0.71
xrp2 x dlatn rp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.12 pd=0.71 as=0.24 ps=2.26
xrn2 x dlat rn vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 pd=3.1 as=0.18 ps=0.71
xrn1 rn bt vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.18 pd=0.71 as=0.37 ps=3.1
xrn3 x bt rm vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.37 pd=3.1 as=0.18 ps=0.71
xrn4 rm dlat vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.18 pd=0.71 as=0.37 ps=3.1

* matching load on bb
* the read gate's input devices, so bt and bb carry the same capacitance
xln vss bb vss vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0 pd=0 as=0 ps=0
xlp vdd bb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0 pd=0 as=0 ps=0

* output driver
* drives 10 fF of pin load in about 0.1 ns at ss
xon dout x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
xop dout x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.48 pd=3.98 as=0.48 ps=3.98

* keeper
* clocked, off while dlat is high, so the read gate never fights it at a slow pfet corner
xkp1 kp dout vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 pd=0.71 as=0.12 ps=1.42
xkp2 x dlat kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.06 ps=0.71
xkn2 x dlatn kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.06 ps=0.71
xkn1 kn dout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 pd=0.71 as=0.12 ps=1.42
.ends
