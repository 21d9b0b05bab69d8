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
* the outputs stand for dfxtp_1 at ss_n40C_1v60 with 11 fF and a 30 ps clock, at every corner
* (scripts/liberty_delay.py --drive): its 20 to 80 % transitions stretched to full-swing ramps, behind the slope of
* its rise delay with load; d_cosim fires each ramp half a rise ramp early, so a rising output is at half supply at
* the Liberty delay (0.771 ns)
aseq [ clk_d rst_n_d cs_d we_d ref_d a3_d a2_d a1_d a0_d be1_d be0_d din15_d din14_d din13_d
+ din12_d din11_d din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d
+ ]
+ [ go_q rd_q wr_q ra3_q ra2_q ra1_q ra0_q wm1_q wm0_q d15_q d14_q d13_q d12_q d11_q d10_q d9_q
+ d8_q d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q ] seq_logic
.model seq_logic d_cosim simulation="ivlng" delay=0.576n sim_args=["$ROOT/build/rtl/sequencer.vvp"]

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
.model seq_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.390n t_fall=0.153n
rgo go_drive go 14.06k
rrd rd_drive rd 14.06k
rwr wr_drive wr 14.06k
rra3 ra3_drive ra3 14.06k
rra2 ra2_drive ra2 14.06k
rra1 ra1_drive ra1 14.06k
rra0 ra0_drive ra0 14.06k
rwm1 wm1_drive wm1 14.06k
rwm0 wm0_drive wm0 14.06k
rd15 d15_drive d15 14.06k
rd14 d14_drive d14 14.06k
rd13 d13_drive d13 14.06k
rd12 d12_drive d12 14.06k
rd11 d11_drive d11 14.06k
rd10 d10_drive d10 14.06k
rd9 d9_drive d9 14.06k
rd8 d8_drive d8 14.06k
rd7 d7_drive d7 14.06k
rd6 d6_drive d6 14.06k
rd5 d5_drive d5 14.06k
rd4 d4_drive d4 14.06k
rd3 d3_drive d3 14.06k
rd2 d2_drive d2 14.06k
rd1 d1_drive d1 14.06k
rd0 d0_drive d0 14.06k
.ends sequencer_cosim
