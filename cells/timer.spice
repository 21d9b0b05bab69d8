* timer
.subckt timer go rd wr wm1 wm0 pre wlen dwlen saep_n saen sar_n wen1 wen0 dlat vdd vss

* active window
* act is high for the length of the go delay line after every edge of go
xgi go gon vdd vss tm_inv
xgd1 go gd1 vdd vss tm_long
xgd2 gd1 gd2 vdd vss tm_long
xgd3 gd2 gd3 vdd vss tm_long
xgd4 gd3 gd4 vdd vss tm_long
xgd5 gd4 gd5 vdd vss tm_long
xgd6 gd5 gd6 vdd vss tm_long
xgd7 gd6 gd7 vdd vss tm_long
xgd8 gd7 gd8 vdd vss tm_long
xgdi gd8 gdn vdd vss tm_inv
xx1 go gdn x1 vdd vss tm_nand2
xx2 gon gd8 x2 vdd vss tm_nand2
xx3 x1 x2 act vdd vss tm_nand2

* decode replica
* the predecoder's nand3 and inverter, so wlen never leads the row address: from the pin buffers the address
* reaches the word-line nand through four gates, the mat select through eight
xrn act vdd vdd rpn vdd vss tm_nand3
xri rpn dwl vdd vss tm_inv
xwn act dwl wln vdd vss tm_nand2
xwi wln wli vdd vss tm_inv
xwd wln wlen vdd vss tm_buf

* charge sharing
* four long stages track the access device over corners
xs1 dwl s1 vdd vss tm_slow
xs2 s1 s2 vdd vss tm_slow
xs3 s2 s3 vdd vss tm_slow
xs4 s3 dsp vdd vss tm_slow

* pmos phase
* saep_n is a pulse that ends on the rise of a pmos-limited stage, 0.35 ns at tt and 0.63 ns at ss and -40 C,
* as slow as the lvt pair's regeneration; it isolates the pair and feeds its common source, and a longer pulse
* only lifts both of the pair's nodes
xh1 dsp h1 vdd vss tm_inv
xh2 h1 dh vdd vss tm_rise
xhi dh dhn vdd vss tm_inv
xspn dsp dhn spn vdd vss tm_nand2
xspi spn sp vdd vss tm_inv
xspd sp saep_n vdd vss tm_drive

* transfer
* the pair's nodes share onto the lines and the nmos latch fires; the restore latch waits for the rise of one
* long stage, which keeps sar_n about 0.1 ns behind saep_n's slower edge
xsnn dh actd snn vdd vss tm_nand2
xsnd snn saen vdd vss tm_drive
xc1 dh c1 vdd vss tm_inv
xc2 c1 dc vdd vss tm_slow
xsrn dc actd srn vdd vss tm_nand2
xsri srn sr vdd vss tm_inv
xsrd sr sar_n vdd vss tm_buf

* dummy word line
* off once the pair has decided, while the reference line still sits near vblp: the dummy then needs no
* charge from vblp at its reset, and the transfer no longer sees it
xdwd dh dwlen vdd vss tm_buf

* output latch strobe, reads only
* with the restore latch, so the read gate trips while a 1 is still rising to vdd - vt
xln rd dc act dln vdd vss tm_nand3
xld dln dlat vdd vss tm_drive

* write enables, writes with their byte mask only
xe1n wr wm1 wli e1n vdd vss tm_nand3
xe1d e1n wen1 vdd vss tm_drive
xe0n wr wm0 wli e0n vdd vss tm_nand3
xe0d e0n wen0 vdd vss tm_drive

* latch release
* the latch lets go about 0.5 ns after the window closes, once the word line is down
xa1 act a1 vdd vss tm_slow
xa2 a1 a2 vdd vss tm_slow
xa3 a2 a3 vdd vss tm_inv
xa4 a3 actd vdd vss tm_inv

* precharge
* returns four stages after the latch lets go, so the latch is off before the bit lines equalize
xp1 actd p1 vdd vss tm_inv
xp2 p1 p2 vdd vss tm_inv
xp3 p2 p3 vdd vss tm_inv
xp4 p3 dlast vdd vss tm_inv
xpn act dlast pren vdd vss tm_nor2
xpi pren pri vdd vss tm_inv
xpd pri pre vdd vss tm_drive
.ends

.subckt tm_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
.ends

.subckt tm_buf a y vdd vss
* inverting, for the short lines: the decoder's select gates and the restore enable
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.48 pd=3.98 as=0.48 ps=3.98
.ends

.subckt tm_drive a y vdd vss
* a line across 16 columns: 30 to 100 fF of gates and wire, edges near 0.15 ns at tt
* its own junctions and gates cost about 25 fJ a pulse, a third of the size before the latch was redesigned
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 pd=2.98 as=0.35 ps=2.98
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.70 pd=5.38 as=0.70 ps=5.38
.ends

.subckt tm_slow a y vdd vss
* l=0.5 like the access device, about 0.2 ns a stage at tt
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 pd=1.42 as=0.12 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 pd=2.26 as=0.24 ps=2.26
.ends

.subckt tm_rise a y vdd vss
* l=0.5 like tm_slow, with a wider pfet: its rise times the pmos phase
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 pd=1.42 as=0.12 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.48 pd=3.98 as=0.48 ps=3.98
.ends

.subckt tm_long a y vdd vss
* l=1 sets the restore window, about 0.47 ns a stage at tt and 0.64 ns at ss, -40 C
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 pd=1.42 as=0.12 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 pd=2.26 as=0.24 ps=2.26
.ends

.subckt tm_nand2 a b y vdd vss
xn1 y a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.12 ps=0.71
xn2 m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 pd=0.71 as=0.24 ps=2.26
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
.ends

.subckt tm_nand3 a b c y vdd vss
xn1 y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 pd=3.1 as=0.18 ps=0.71
xn2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.18 pd=0.71 as=0.18 ps=0.71
xn3 m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.18 pd=0.71 as=0.37 ps=3.1
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
.ends

.subckt tm_nor2 a b y vdd vss
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
xp1 y a m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.48 pd=3.98 as=0.24 ps=0.71
xp2 m b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.24 pd=0.71 as=0.48 ps=3.98
.ends
