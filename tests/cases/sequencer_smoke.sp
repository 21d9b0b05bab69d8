sequencer_cosim smoke test with the short stimulus

.param vdd=1.8
.include ../../top/sequencer_cosim.spice
.include ../../benches/stim/short.inc

vvdd vdd 0 {vdd}

xseq clk rst_n cs we ref a3 a2 a1 a0 be1 be0 din15 din14 din13 din12 din11 din10 din9 din8 din7
+ din6 din5 din4 din3 din2 din1 din0 go rd wr ra3 ra2 ra1 ra0 wm1 wm0 d15 d14 d13 d12 d11 d10 d9
+ d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 sequencer_cosim

* input buffer gate and wire of each output
cgo go 0 10f
crd rd 0 10f
cwr wr 0 10f
cra3 ra3 0 10f
cra2 ra2 0 10f
cra1 ra1 0 10f
cra0 ra0 0 10f
cwm1 wm1 0 10f
cwm0 wm0 0 10f
cd15 d15 0 10f
cd14 d14 0 10f
cd13 d13 0 10f
cd12 d12 0 10f
cd11 d11 0 10f
cd10 d10 0 10f
cd9 d9 0 10f
cd8 d8 0 10f
cd7 d7 0 10f
cd6 d6 0 10f
cd5 d5 0 10f
cd4 d4 0 10f
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f

.tran 10p {stim_stop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata sequencer_smoke.txt v(clk) v(go) v(rd) v(wr) v(ra3) v(ra2) v(ra1) v(ra0) v(wm1) v(wm0)
+ v(d15) v(d14) v(d13) v(d12) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2)
+ v(d1) v(d0)
.endc
.end
