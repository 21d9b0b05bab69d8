* energy: supply energy of a refresh cycle and of a read cycle of one row, by block, and the idle current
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
* they switch in read cycles only, so DOUT's external load is in e_read_pj and not in e_cycle_pj
cdout15 dout15 0 10f
cdout14 dout14 0 10f
cdout13 dout13 0 10f
cdout12 dout12 0 10f
cdout11 dout11 0 10f
cdout10 dout10 0 10f
cdout9 dout9 0 10f
cdout8 dout8 0 10f
cdout7 dout7 0 10f
cdout6 dout6 0 10f
cdout5 dout5 0 10f
cdout4 dout4 0 10f
cdout3 dout3 0 10f
cdout2 dout2 0 10f
cdout1 dout1 0 10f
cdout0 dout0 0 10f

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
run
set wr_singlescale
set wr_vecnames
wrdata energy.txt v(clk) v(vdd) i(vbuffer) i(vtimer) i(vdecoder) i(vmat) i(vsense) i(vio) i(vblp)
.endc
.end
