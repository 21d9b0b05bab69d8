* energy: supply energy of each refresh step, of a read cycle with and without the DOUT loads, by block, and the idle current
.include ../top/sequencer_cosim.spice
.include ../top/core.spice
.include stim/energy.inc

* supplies
* one source for each block, all at vdd; vdd itself only sets the sequencer's output levels
vbuffer vdd_buffer 0 {vdd}
vtimer vdd_timer 0 {vdd}
vdecoder vdd_decoder 0 {vdd}
vmat vdd_mat 0 {vdd}
vsense vdd_sense 0 {vdd}
vio vdd_io 0 {vdd}
vdd vdd 0 {vdd}
vblp vblp 0 {vblp}

* sequencer in icarus through d_cosim
xseq clk rst_n cs we ref a3 a2 a1 a0 be1 be0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ go rd wr ra3 ra2 ra1 ra0 wm1 wm0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 sequencer_cosim

* macro core
xcore go rd wr ra3 ra2 ra1 ra0 wm1 wm0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ vblp vdd_buffer vdd_timer vdd_decoder vdd_mat vdd_sense vdd_io 0 dram_core_rails

* output pin loads
* they switch in read cycles only, so DOUT's external load is in e_read_pj and not in e_cycle_pj; each has its
* own zero-volt source, because a falling pin's current would cancel a rising one's in a shared source
cdout15 dout15 dout_load15 10f
vdout_load15 dout_load15 0 0
cdout14 dout14 dout_load14 10f
vdout_load14 dout_load14 0 0
cdout13 dout13 dout_load13 10f
vdout_load13 dout_load13 0 0
cdout12 dout12 dout_load12 10f
vdout_load12 dout_load12 0 0
cdout11 dout11 dout_load11 10f
vdout_load11 dout_load11 0 0
cdout10 dout10 dout_load10 10f
vdout_load10 dout_load10 0 0
cdout9 dout9 dout_load9 10f
vdout_load9 dout_load9 0 0
cdout8 dout8 dout_load8 10f
vdout_load8 dout_load8 0 0
cdout7 dout7 dout_load7 10f
vdout_load7 dout_load7 0 0
cdout6 dout6 dout_load6 10f
vdout_load6 dout_load6 0 0
cdout5 dout5 dout_load5 10f
vdout_load5 dout_load5 0 0
cdout4 dout4 dout_load4 10f
vdout_load4 dout_load4 0 0
cdout3 dout3 dout_load3 10f
vdout_load3 dout_load3 0 0
cdout2 dout2 dout_load2 10f
vdout_load2 dout_load2 0 0
cdout1 dout1 dout_load1 10f
vdout_load1 dout_load1 0 0
cdout0 dout0 dout_load0 10f
vdout_load0 dout_load0 0 0

* gear: the trapezoidal rule rings on the supplies' currents, and that ringing would read as charge sourced
* by vblp, which counts at max(i, 0)
.option method=gear

* the run goes on 1.1 us past the last cycle for the idle current; the clock keeps running there, and the
* 1 ns step limit leaves its edges to the source's breakpoints
.tran 10p {stim_stop+1.1u} 0 1n

.control
set num_threads=1
set xtrtol=7
save v(clk) v(vdd) i(vbuffer) i(vtimer) i(vdecoder) i(vmat) i(vsense) i(vio) i(vblp)
save i(vdout_load15) i(vdout_load14) i(vdout_load13) i(vdout_load12) i(vdout_load11) i(vdout_load10) i(vdout_load9) i(vdout_load8)
+ i(vdout_load7) i(vdout_load6) i(vdout_load5) i(vdout_load4) i(vdout_load3) i(vdout_load2) i(vdout_load1) i(vdout_load0)
run
set wr_singlescale
set wr_vecnames
wrdata energy.txt v(clk) v(vdd) i(vbuffer) i(vtimer) i(vdecoder) i(vmat) i(vsense) i(vio) i(vblp)
+ i(vdout_load15) i(vdout_load14) i(vdout_load13) i(vdout_load12) i(vdout_load11) i(vdout_load10) i(vdout_load9) i(vdout_load8)
+ i(vdout_load7) i(vdout_load6) i(vdout_load5) i(vdout_load4) i(vdout_load3) i(vdout_load2) i(vdout_load1) i(vdout_load0)
.endc
.end
