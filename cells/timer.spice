* timer
.subckt timer go rd wr wm1 wm0 pre wlen saep_n saen wen1 wen0 dlat vdd vss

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
* the nand3 and inverter of the predecoder, so wlen never leads the row address
xrn act vdd vdd rpn vdd vss tm_nand3
xri rpn rp vdd vss tm_inv
xrd1 rp rd1 vdd vss tm_slow
xrd2 rd1 dwl vdd vss tm_slow
xwn act dwl wln vdd vss tm_nand2
xwi wln wli vdd vss tm_inv
xwd wln wlen vdd vss tm_buf

* charge sharing
* four long stages track the access device over corners
xs1 dwl s1 vdd vss tm_slow
xs2 s1 s2 vdd vss tm_slow
xs3 s2 s3 vdd vss tm_slow
xs4 s3 dsp vdd vss tm_slow
xspn dsp actd spn vdd vss tm_nand2
xspi spn sp vdd vss tm_inv
xspd sp saep_n vdd vss tm_drive

* pmos phase
xn1 dsp n1 vdd vss tm_slow
xn2 n1 dsn vdd vss tm_slow
xsnn dsn actd snn vdd vss tm_nand2
xsnd snn saen vdd vss tm_drive

* output latch strobe, reads only
xl1 dsn l1 vdd vss tm_inv
xl2 l1 dlt vdd vss tm_inv
xln rd dlt act dln vdd vss tm_nand3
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
* drives the decoder's mat-select nand gates
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.48 pd=3.98 as=0.48 ps=3.98
.ends

.subckt tm_drive a y vdd vss
* a line across 16 columns: about 100 fF of gates and wire, 0.1 ns edges at tt
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 pd=6.58 as=0.87 ps=6.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 pd=12.58 as=1.74 ps=12.58
.ends

.subckt tm_slow a y vdd vss
* l=0.5 like the access device, about 0.2 ns a stage at tt
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 pd=1.42 as=0.12 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 pd=2.26 as=0.24 ps=2.26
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
