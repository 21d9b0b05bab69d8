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
* dfxtp_1 clock-to-q at ss_n40C_1v60, 11 fF, 30 ps clock slew (scripts/liberty_delay.py), used at every corner
aseq [ clk_d rst_n_d cs_d we_d ref_d a3_d a2_d a1_d a0_d be1_d be0_d din15_d din14_d din13_d
+ din12_d din11_d din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d
+ ]
+ [ go_q rd_q wr_q ra3_q ra2_q ra1_q ra0_q wm1_q wm0_q d15_q d14_q d13_q d12_q d11_q d10_q d9_q
+ d8_q d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q ] seq_logic
.model seq_logic d_cosim simulation="ivlng" delay=0.771n sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* output drivers
* the levels follow the vdd parameter, so the vdd pin carries no current
aout [ go_q rd_q wr_q ra3_q ra2_q ra1_q ra0_q wm1_q wm0_q d15_q d14_q d13_q d12_q d11_q d10_q
+ d9_q d8_q d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q ]
+ [ %vd(go vss) %vd(rd vss) %vd(wr vss) %vd(ra3 vss) %vd(ra2 vss) %vd(ra1 vss) %vd(ra0 vss)
+ %vd(wm1 vss) %vd(wm0 vss) %vd(d15 vss) %vd(d14 vss) %vd(d13 vss) %vd(d12 vss) %vd(d11 vss)
+ %vd(d10 vss) %vd(d9 vss) %vd(d8 vss) %vd(d7 vss) %vd(d6 vss) %vd(d5 vss) %vd(d4 vss)
+ %vd(d3 vss) %vd(d2 vss) %vd(d1 vss) %vd(d0 vss) ] seq_drive
.model seq_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.ends sequencer_cosim
