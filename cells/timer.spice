* timer
.subckt timer go rd wr wm1 wm0 pre wlen dwlen saep_n saen sar_n wen1 wen0 dlat vdd vss

* one edge of go runs down a single chain of stages each cycle, and every enable is the window between two
* taps of it, so each stage switches once a cycle, the word line closes a fixed number of stages after the
* restore latch fires, and a longer sharing window moves every later edge with it. At rest every tap equals go
* or its complement, so every window is closed at the operating point.

* decode replica
* the predecoder's nand3 and inverter; the decoder's own select gates then keep the word line three gates
* behind the row address
xrn go vdd vdd rn vdd vss tm_nand3
xra rn ra vdd vss tm_inv

* charge sharing
* 0.76 to 0.83 ns from the word line's 50 % point to saep_n at ss, -40 C and 0.33 ns at ff, 85 C, over both
* edges of go: each kind of stage comes in an even number, so a rise that is slower than the fall cancels
xs1 ra s1 vdd vss tm_delay
xs2 s1 s2 vdd vss tm_delay
xs3 s2 s3 vdd vss tm_delay_short
xs4 s3 s4 vdd vss tm_delay_short
xs5 s4 s5 vdd vss tm_inv
xs6 s5 sp vdd vss tm_inv

* pmos phase
* 0.55 to 0.66 ns at ss, -40 C and about 0.35 ns at tt, as slow as the lvt pair's regeneration
xm1 sp m1 vdd vss tm_delay
xm2 m1 m2 vdd vss tm_delay
xm3 m2 ph vdd vss tm_inv

* transfer
* the restore latch fires two gates after saen, once the pair's nodes have shared onto the lines
xt1 ph t1 vdd vss tm_inv
xt2 t1 t2 vdd vss tm_inv

* restore
* ten stages from the restore latch to the word line's fall, 3.1 ns at ss, -40 C and 1.8 ns at tt
xh1 t2 h1 vdd vss tm_delay
xh2 h1 h2 vdd vss tm_delay
xh3 h2 h3 vdd vss tm_delay
xh4 h3 h4 vdd vss tm_delay
xh5 h4 h5 vdd vss tm_delay
xh6 h5 h6 vdd vss tm_delay
xh7 h6 h7 vdd vss tm_delay
xh8 h7 h8 vdd vss tm_delay
xh9 h8 h9 vdd vss tm_delay
xh10 h9 h10 vdd vss tm_delay
xh11 h10 he vdd vss tm_inv

* release
* four stages, so the latches let go only after the word line is down
xl1 he l1 vdd vss tm_delay
xl2 l1 l2 vdd vss tm_delay
xl3 l2 l3 vdd vss tm_delay
xl4 l3 l4 vdd vss tm_delay
xl5 l4 lr vdd vss tm_inv

* precharge return
xq1 lr q1 vdd vss tm_inv
xq2 q1 q2 vdd vss tm_inv

* windows
* taps an even number of stages apart are equal at rest and differ inside the window, so those take an xor;
* taps an odd number apart take an xnor
xwpre go q2 wpre vdd vss tm_xnor
xwwl ra he wwln vdd vss tm_xnor
xwsp sp ph wsaep vdd vss tm_xnor
xwsn ph lr wsaenn vdd vss tm_xnor
xwsr t2 lr wsar vdd vss tm_xor
xwdl ph he wdlat vdd vss tm_xnor

* line drivers
xdpre wpre pre vdd vss tm_drive
xdwl wwln wlen vdd vss tm_buf
xdsaep wsaep saep_n vdd vss tm_drive
xdsaen wsaenn saen vdd vss tm_drive
xdsar wsar sar_n vdd vss tm_buf

* dummy word line
* off with saen, once the pair has decided, while the reference line still sits near vblp
xddwl saen dwlen vdd vss tm_buf

* output latch strobe, reads only
* from the end of the pmos phase: the read gate trips as the winning line leaves vblp, and the losing line
* falls with saen
xln rd wdlat dln vdd vss tm_nand2
xld dln dlat vdd vss tm_drive

* write enables, writes with their byte mask only
xe1n wr wm1 wlen e1n vdd vss tm_nand3
xe1d e1n wen1 vdd vss tm_drive
xe0n wr wm0 wlen e0n vdd vss tm_nand3
xe0d e0n wen0 vdd vss tm_drive
.ends

.subckt tm_delay a y vdd vss
* minimum input pair, each side starved by two l=1 devices whose gates never move: 0.13 ns at tt and 0.23 ns
* at ss, -40 C into the next stage, with rise and fall equal so a tap's delay is the same for either edge of go.
* A single long starver stores enough channel charge to speed the edge up again.
xn y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.06 ps=0.71
xn1 n1 vdd n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.06 pd=0.71 as=0.06 ps=0.71
xn2 n2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.06 pd=0.71 as=0.12 ps=1.42
xp y a p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.12 ps=0.71
xp1 p1 vss p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.12 pd=0.71 as=0.12 ps=0.71
xp2 p2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.12 pd=0.71 as=0.24 ps=2.26
.ends

.subckt tm_delay_short a y vdd vss
* one l=1 starver a side: 0.10 ns at tt and 0.17 ns at ss, -40 C
xn y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.06 ps=0.71
xn1 n1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.06 pd=0.71 as=0.12 ps=1.42
xp y a p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.12 ps=0.71
xp1 p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.12 pd=0.71 as=0.24 ps=2.26
.ends

.subckt tm_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
.ends

.subckt tm_xor a b y vdd vss
* and-or-invert on both polarities of both taps
xia a an vdd vss tm_inv
xib b bn vdd vss tm_inv
xn1 y a m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.12 ps=0.71
xn2 m1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 pd=0.71 as=0.24 ps=2.26
xn3 y an m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.12 ps=0.71
xn4 m2 bn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 pd=0.71 as=0.24 ps=2.26
xp1 p a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.12 ps=0.71
xp2 p b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.12 ps=0.71
xp3 y an p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.12 pd=0.71 as=0.24 ps=2.26
xp4 y bn p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.12 pd=0.71 as=0.24 ps=2.26
.ends

.subckt tm_xnor a b y vdd vss
xib b bn vdd vss tm_inv
xx a bn y vdd vss tm_xor
.ends

.subckt tm_buf a y vdd vss
* inverting, for the short lines: the decoder's select gates and the restore enable
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.48 pd=3.98 as=0.48 ps=3.98
.ends

.subckt tm_drive a y vdd vss
* a line across 16 columns: 30 to 100 fF of gates and wire, edges near 0.15 ns at tt
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 pd=2.98 as=0.35 ps=2.98
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.70 pd=5.38 as=0.70 ps=5.38
.ends

.subckt tm_nand2 a b y vdd vss
xn1 y a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.12 ps=0.71
xn2 m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 pd=0.71 as=0.24 ps=2.26
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 pd=2.26 as=0.24 ps=2.26
.ends

.subckt tm_nand3 a b c y vdd vss
* the predecoder's gate, so the replica tracks it
xn1 y a m1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 pd=1.86 as=0.10 ps=0.3
xn2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.10 pd=0.3 as=0.10 ps=0.3
xn3 m2 c vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.10 pd=0.3 as=0.19 ps=1.86
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 pd=1.42 as=0.12 ps=1.42
.ends
