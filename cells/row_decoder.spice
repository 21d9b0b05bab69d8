* row_decoder
.subckt row_decoder a3 a2 a1 a0 wlen dwlen wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlt dwlb vdd vss

* address true and complement
xan3 a3 a3n vdd vss rd_inv
xan2 a2 a2n vdd vss rd_inv
xan1 a1 a1n vdd vss rd_inv
xan0 a0 a0n vdd vss rd_inv
xap3 a3n a3p vdd vss rd_inv
xap2 a2n a2p vdd vss rd_inv
xap1 a1n a1p vdd vss rd_inv
xap0 a0n a0p vdd vss rd_inv

* predecode of a2..a0
xpn0 a2n a1n a0n p0n vdd vss rd_nand3
xpi0 p0n p0 vdd vss rd_inv
xpn1 a2n a1n a0p p1n vdd vss rd_nand3
xpi1 p1n p1 vdd vss rd_inv
xpn2 a2n a1p a0n p2n vdd vss rd_nand3
xpi2 p2n p2 vdd vss rd_inv
xpn3 a2n a1p a0p p3n vdd vss rd_nand3
xpi3 p3n p3 vdd vss rd_inv
xpn4 a2p a1n a0n p4n vdd vss rd_nand3
xpi4 p4n p4 vdd vss rd_inv
xpn5 a2p a1n a0p p5n vdd vss rd_nand3
xpi5 p5n p5 vdd vss rd_inv
xpn6 a2p a1p a0n p6n vdd vss rd_nand3
xpi6 p6n p6 vdd vss rd_inv
xpn7 a2p a1p a0p p7n vdd vss rd_nand3
xpi7 p7n p7 vdd vss rd_inv

* predecode wiring
* the predecoder sits beside the sense row, 12.5 um from each mat; each line runs metal 2 at 0.1 fF/um to its row's
* driver in both mats (rows 7.1 to 25.2 um into the mat), the address lines 15 um along the predecoder
cp0 p0 vss 3.92f
cp1 p1 vss 4.08f
cp2 p2 vss 5.07f
cp3 p3 vss 5.23f
cp4 p4 vss 6.22f
cp5 p5 vss 6.38f
cp6 p6 vss 7.38f
cp7 p7 vss 7.53f
ca0n a0n vss 1.5f
ca0p a0p vss 1.5f
ca1n a1n vss 1.5f
ca1p a1p vss 1.5f
ca2n a2n vss 1.5f
ca2p a2p vss 1.5f
ca3n a3n vss 0.5f
ca3p a3p vss 0.5f
cmt mt vss 3.8f
cmb mb vss 3.8f

* mat select gated by wlen
* a3 low picks the top mat
xmtn a3n wlen mtn vdd vss rd_nand2
xmti mtn mt vdd vss rd_select
xmbn a3p wlen mbn vdd vss rd_nand2
xmbi mbn mb vdd vss rd_select

* word-line drivers
xtn7 p7 mt wtn7 vdd vss rd_nand2
xtd7 wtn7 wlt7 vdd vss rd_driver
xtn6 p6 mt wtn6 vdd vss rd_nand2
xtd6 wtn6 wlt6 vdd vss rd_driver
xtn5 p5 mt wtn5 vdd vss rd_nand2
xtd5 wtn5 wlt5 vdd vss rd_driver
xtn4 p4 mt wtn4 vdd vss rd_nand2
xtd4 wtn4 wlt4 vdd vss rd_driver
xtn3 p3 mt wtn3 vdd vss rd_nand2
xtd3 wtn3 wlt3 vdd vss rd_driver
xtn2 p2 mt wtn2 vdd vss rd_nand2
xtd2 wtn2 wlt2 vdd vss rd_driver
xtn1 p1 mt wtn1 vdd vss rd_nand2
xtd1 wtn1 wlt1 vdd vss rd_driver
xtn0 p0 mt wtn0 vdd vss rd_nand2
xtd0 wtn0 wlt0 vdd vss rd_driver
xbn7 p7 mb wbn7 vdd vss rd_nand2
xbd7 wbn7 wlb7 vdd vss rd_driver
xbn6 p6 mb wbn6 vdd vss rd_nand2
xbd6 wbn6 wlb6 vdd vss rd_driver
xbn5 p5 mb wbn5 vdd vss rd_nand2
xbd5 wbn5 wlb5 vdd vss rd_driver
xbn4 p4 mb wbn4 vdd vss rd_nand2
xbd4 wbn4 wlb4 vdd vss rd_driver
xbn3 p3 mb wbn3 vdd vss rd_nand2
xbd3 wbn3 wlb3 vdd vss rd_driver
xbn2 p2 mb wbn2 vdd vss rd_nand2
xbd2 wbn2 wlb2 vdd vss rd_driver
xbn1 p1 mb wbn1 vdd vss rd_nand2
xbd1 wbn1 wlb1 vdd vss rd_driver
xbn0 p0 mb wbn0 vdd vss rd_nand2
xbd0 wbn0 wlb0 vdd vss rd_driver

* dummy word lines
* the mat not addressed fires its dummy row, and dwlen takes it down once the restore starts
xdtn mb dwlen dtn vdd vss rd_nand2
xdtd dtn dwlt vdd vss rd_dummy_driver
xdbn mt dwlen dbn vdd vss rd_nand2
xdbd dbn dwlb vdd vss rd_dummy_driver
.ends

.subckt rd_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
.ends

.subckt rd_nand2 a b y vdd vss
* series nfets at twice the width for an inverter's pull-down
xn1 y a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.12 ps=0.71
xn2 m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 pd=0.71 as=0.24 ps=2.26
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
.ends

.subckt rd_nand3 a b c y vdd vss
* drives one inverter: its inputs are most of the address lines' load, so the stack is 0.64 um and the pull-ups
* minimum, which cut the decoder's energy on a refresh that flips every address bit by a quarter
xn1 y a m1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 pd=1.86 as=0.10 ps=0.3
xn2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.10 pd=0.3 as=0.10 ps=0.3
xn3 m2 c vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.10 pd=0.3 as=0.19 ps=1.86
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
.ends

.subckt rd_select a y vdd vss
* mat select: nine nand inputs and 3.8 fF of wire; twice an inverter, because it sits on the word line's path
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.48 pd=3.98 as=0.48 ps=3.98
.ends

.subckt rd_driver a y vdd vss
* word line: 16 access gates and the metal-2 strap, about 45 fF; rises in about 0.2 ns at ss, -40 C, because
* the charge sharing that the timer waits for only starts as the access devices turn on
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 pd=3.58 as=0.44 ps=3.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 pd=8.58 as=1.16 ps=8.58
.ends

.subckt rd_dummy_driver a y vdd vss
* the dummy row takes no charge that the read needs, so half the word-line driver: its feedthrough onto the
* reference line is complete well before the pmos pulse
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.58 ps=4.58
.ends
