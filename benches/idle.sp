* idle: supply current 1 us after one read of row 0, with the register-side pins held
.include ../top/core.spice

* supplies
* one source for each block, as in the energy bench
vbuffer vdd_buffer 0 {vdd}
vtimer vdd_timer 0 {vdd}
vdecoder vdd_decoder 0 {vdd}
vmat vdd_mat 0 {vdd}
vsense vdd_sense 0 {vdd}
vio vdd_io 0 {vdd}
vdd vdd 0 {vdd}
vblp vblp 0 {vblp}

* register-side pins
* the sequencer's launch of a read of row 0 at 2 ns, through the output resistance of top/sequencer_cosim.spice
vgo go_drive 0 pwl(0 0 2n 0 2.525n {vdd})
vrd rd_drive 0 pwl(0 0 1n 0 1.525n {vdd})
rgo go_drive go 12.42k
rrd rd_drive rd 12.42k
rwr wr 0 12.42k
rra3 ra3 0 12.42k
rra2 ra2 0 12.42k
rra1 ra1 0 12.42k
rra0 ra0 0 12.42k
rwm1 wm1 0 12.42k
rwm0 wm0 0 12.42k

* write data held low
rd15 d15 0 12.42k
rd14 d14 0 12.42k
rd13 d13 0 12.42k
rd12 d12 0 12.42k
rd11 d11 0 12.42k
rd10 d10 0 12.42k
rd9 d9 0 12.42k
rd8 d8 0 12.42k
rd7 d7 0 12.42k
rd6 d6 0 12.42k
rd5 d5 0 12.42k
rd4 d4 0 12.42k
rd3 d3 0 12.42k
rd2 d2 0 12.42k
rd1 d1 0 12.42k
rd0 d0 0 12.42k

xcore go rd wr ra3 ra2 ra1 ra0 wm1 wm0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ vblp vdd_buffer vdd_timer vdd_decoder vdd_mat vdd_sense vdd_io 0 dram_core_rails

* output pin loads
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

.option method=gear
.tran 10p 1.2u 0 20n

.control
set num_threads=1
save v(go) v(vdd) i(vbuffer) i(vtimer) i(vdecoder) i(vmat) i(vsense) i(vio) i(vblp)
run
set wr_singlescale
set wr_vecnames
wrdata idle.txt v(go) v(vdd) i(vbuffer) i(vtimer) i(vdecoder) i(vmat) i(vsense) i(vio) i(vblp)
.endc
.end
