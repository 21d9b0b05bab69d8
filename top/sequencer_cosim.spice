.subckt sequencer_cosim clk rst_n cs we ref a3 a2 a1 a0 be1 be0 din15 din14 din13 din12 din11
+ din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 go rd wr ra3 ra2 ra1 ra0 wm1 wm0 d15
+ d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd vss

* input sampling at half supply
ain [ %vd(clk vss) %vd(rst_n vss) %vd(cs vss) %vd(we vss) %vd(ref vss) %vd(a3 vss) %vd(a2 vss)
+ %vd(a1 vss) %vd(a0 vss) %vd(be1 vss) %vd(be0 vss) %vd(din15 vss) %vd(din14 vss) %vd(din13 vss)
+ %vd(din12 vss) %vd(din11 vss) %vd(din10 vss) %vd(din9 vss) %vd(din8 vss) %vd(din7 vss)
+ %vd(din6 vss) %vd(din5 vss) %vd(din4 vss) %vd(din3 vss) %vd(din2 vss) %vd(din1 vss)
+ %vd(din0 vss) ]
+ [ clk_d rst_n_d cs_d we_d ref_d a3_d a2_d a1_d a0_d be1_d be0_d din15_d din14_d din13_d
+ din12_d din11_d din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d
+ ] seq_sample
.model seq_sample adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* sequencer registers in Icarus
* the outputs stand for the routed sequencer's worst output at ss_n40C_1v60, at every corner: every edge reaches
* half supply 0.951 ns after CLK, the flow's derated CLK pin to output delay (wm[1], dfrtp_1 into 17 fF, no clock
* buffers; make flow), as a full-swing ramp of dfrtp_1's rise at that load with a 0.15 ns clock, behind the slope of
* its rise delay with load (scripts/liberty_delay.py --drive). The rise ramp serves both edges, and d_cosim fires
* each half a ramp early
aseq [ clk_d rst_n_d cs_d we_d ref_d a3_d a2_d a1_d a0_d be1_d be0_d din15_d din14_d din13_d
+ din12_d din11_d din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d
+ ]
+ [ go_q rd_q wr_q ra3_q ra2_q ra1_q ra0_q wm1_q wm0_q d15_q d14_q d13_q d12_q d11_q d10_q d9_q
+ d8_q d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q ] seq_logic
.model seq_logic d_cosim simulation="ivlng" delay=0.689n sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* output drivers
* the levels follow the vdd parameter, so the vdd pin carries no current
aout [ go_q rd_q wr_q ra3_q ra2_q ra1_q ra0_q wm1_q wm0_q d15_q d14_q d13_q d12_q d11_q d10_q
+ d9_q d8_q d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q ]
+ [ %vd(go_drive vss) %vd(rd_drive vss) %vd(wr_drive vss) %vd(ra3_drive vss) %vd(ra2_drive vss)
+ %vd(ra1_drive vss) %vd(ra0_drive vss) %vd(wm1_drive vss) %vd(wm0_drive vss)
+ %vd(d15_drive vss) %vd(d14_drive vss) %vd(d13_drive vss) %vd(d12_drive vss)
+ %vd(d11_drive vss) %vd(d10_drive vss) %vd(d9_drive vss) %vd(d8_drive vss) %vd(d7_drive vss)
+ %vd(d6_drive vss) %vd(d5_drive vss) %vd(d4_drive vss) %vd(d3_drive vss) %vd(d2_drive vss)
+ %vd(d1_drive vss) %vd(d0_drive vss) ] seq_drive
.model seq_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.525n t_fall=0.525n
rgo go_drive go 12.42k
rrd rd_drive rd 12.42k
rwr wr_drive wr 12.42k
rra3 ra3_drive ra3 12.42k
rra2 ra2_drive ra2 12.42k
rra1 ra1_drive ra1 12.42k
rra0 ra0_drive ra0 12.42k
rwm1 wm1_drive wm1 12.42k
rwm0 wm0_drive wm0 12.42k
rd15 d15_drive d15 12.42k
rd14 d14_drive d14 12.42k
rd13 d13_drive d13 12.42k
rd12 d12_drive d12 12.42k
rd11 d11_drive d11 12.42k
rd10 d10_drive d10 12.42k
rd9 d9_drive d9 12.42k
rd8 d8_drive d8 12.42k
rd7 d7_drive d7 12.42k
rd6 d6_drive d6 12.42k
rd5 d5_drive d5 12.42k
rd4 d4_drive d4 12.42k
rd3 d3_drive d3 12.42k
rd2 d2_drive d2 12.42k
rd1 d1_drive d1 12.42k
rd0 d0_drive d0 12.42k
.ends sequencer_cosim
