* readout_cosim: rtl/readout.sv in ngspice through XSPICE d_cosim (Icarus), ports at vddl
* levels, in the order of readout.sv's port list with each vector MSB first (ivlng maps the
* input and output vectors onto the module's ports in declaration order). Bench library.
* Needs build/rtl/readout.vvp (make rtl-cosim); signoff puts the project root in $ROOT.
*
* Inputs: adc_bridge with one threshold at vddl/2. A band between in_low and in_high gives X,
* and 0 -> X -> 1 is two posedges in Verilog, which ran the logic at twice the clock.
* Outputs: dac_bridge with 1 ns edges through 1 kOhm, the logic pins' source impedance. Stdcell
* buffers here cost about 10% of the whole pair's CPU time for no figure (tool notes).
* ivlng sets the inputs to 0 at time 0, so a low rst_n may give no negedge: hold rst_n low for
* at least one clock period.

.subckt readout_cosim
+ clk rst_n mode1 mode0 run event1 event0 sc4 sc3 sc2 sc1 sc0 gap7 gap6 gap5 gap4 gap3 gap2 gap1
+ gap0
+ rst3 rst2 rst1 rst0 rst_ab sp3 sp2 sp1 sp0 seln3 seln2 seln1 seln0 selp3 selp2 selp1 selp0
+ mod phw phl wr tseln tselp ca cb az thp clk_cmp code4 code3 code2 code1 code0 half tsrc_en
+ ev1 ev0 ev_valid ev_masked ev_row1 ev_row0 trip0_4 trip0_3 trip0_2 trip0_1 trip0_0 trip1_4
+ trip1_3 trip1_2 trip1_1 trip1_0 notrip1 notrip0 trip0h_4 trip0h_3 trip0h_2 trip0h_1 trip0h_0
+ trip1h_4 trip1h_3 trip1h_2 trip1h_1 trip1h_0 notriph1 notriph0 done fstart pe1 pe0
+ vddl vss

.model readout_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/readout.vvp"]
+ delay=200p
.model rc_adc adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=50p fall_delay=50p
.model rc_dac dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=1n t_fall=1n

aadc [clk rst_n mode1 mode0 run event1 event0 sc4 sc3 sc2 sc1 sc0 gap7 gap6 gap5 gap4 gap3 gap2
+ gap1 gap0]
+ [d_clk d_rst_n d_mode1 d_mode0 d_run d_event1 d_event0 d_sc4 d_sc3 d_sc2 d_sc1 d_sc0 d_gap7
+ d_gap6 d_gap5 d_gap4 d_gap3 d_gap2 d_gap1 d_gap0] rc_adc
acosim [d_clk d_rst_n d_mode1 d_mode0 d_run d_event1 d_event0 d_sc4 d_sc3 d_sc2 d_sc1 d_sc0
+ d_gap7 d_gap6 d_gap5 d_gap4 d_gap3 d_gap2 d_gap1 d_gap0]
+ [ d_rst3 d_rst2 d_rst1 d_rst0 d_rst_ab d_sp3 d_sp2 d_sp1 d_sp0 d_seln3 d_seln2 d_seln1
+ d_seln0 d_selp3 d_selp2 d_selp1 d_selp0 d_mod d_phw d_phl d_wr d_tseln d_tselp d_ca d_cb
+ d_az d_thp d_clk_cmp d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_tsrc_en d_ev1 d_ev0
+ d_ev_valid d_ev_masked d_ev_row1 d_ev_row0 d_trip0_4 d_trip0_3 d_trip0_2 d_trip0_1 d_trip0_0
+ d_trip1_4 d_trip1_3 d_trip1_2 d_trip1_1 d_trip1_0 d_notrip1 d_notrip0 d_trip0h_4 d_trip0h_3
+ d_trip0h_2 d_trip0h_1 d_trip0h_0 d_trip1h_4 d_trip1h_3 d_trip1h_2 d_trip1h_1 d_trip1h_0
+ d_notriph1 d_notriph0 d_done d_fstart d_pe1 d_pe0 ] readout_vvp
adac
+ [ d_rst3 d_rst2 d_rst1 d_rst0 d_rst_ab d_sp3 d_sp2 d_sp1 d_sp0 d_seln3 d_seln2 d_seln1
+ d_seln0 d_selp3 d_selp2 d_selp1 d_selp0 d_mod d_phw d_phl d_wr d_tseln d_tselp d_ca d_cb
+ d_az d_thp d_clk_cmp d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_tsrc_en d_ev1 d_ev0
+ d_ev_valid d_ev_masked d_ev_row1 d_ev_row0 d_trip0_4 d_trip0_3 d_trip0_2 d_trip0_1 d_trip0_0
+ d_trip1_4 d_trip1_3 d_trip1_2 d_trip1_1 d_trip1_0 d_notrip1 d_notrip0 d_trip0h_4 d_trip0h_3
+ d_trip0h_2 d_trip0h_1 d_trip0h_0 d_trip1h_4 d_trip1h_3 d_trip1h_2 d_trip1h_1 d_trip1h_0
+ d_notriph1 d_notriph0 d_done d_fstart d_pe1 d_pe0 ]
+ [ o_rst3 o_rst2 o_rst1 o_rst0 o_rst_ab o_sp3 o_sp2 o_sp1 o_sp0 o_seln3 o_seln2 o_seln1
+ o_seln0 o_selp3 o_selp2 o_selp1 o_selp0 o_mod o_phw o_phl o_wr o_tseln o_tselp o_ca o_cb
+ o_az o_thp o_clk_cmp o_code4 o_code3 o_code2 o_code1 o_code0 o_half o_tsrc_en o_ev1 o_ev0
+ o_ev_valid o_ev_masked o_ev_row1 o_ev_row0 o_trip0_4 o_trip0_3 o_trip0_2 o_trip0_1 o_trip0_0
+ o_trip1_4 o_trip1_3 o_trip1_2 o_trip1_1 o_trip1_0 o_notrip1 o_notrip0 o_trip0h_4 o_trip0h_3
+ o_trip0h_2 o_trip0h_1 o_trip0h_0 o_trip1h_4 o_trip1h_3 o_trip1h_2 o_trip1h_1 o_trip1h_0
+ o_notriph1 o_notriph0 o_done o_fstart o_pe1 o_pe0 ] rc_dac

* pin source impedances
rb_rst3 rst3 o_rst3 1k
rb_rst2 rst2 o_rst2 1k
rb_rst1 rst1 o_rst1 1k
rb_rst0 rst0 o_rst0 1k
rb_rst_ab rst_ab o_rst_ab 1k
rb_sp3 sp3 o_sp3 1k
rb_sp2 sp2 o_sp2 1k
rb_sp1 sp1 o_sp1 1k
rb_sp0 sp0 o_sp0 1k
rb_seln3 seln3 o_seln3 1k
rb_seln2 seln2 o_seln2 1k
rb_seln1 seln1 o_seln1 1k
rb_seln0 seln0 o_seln0 1k
rb_selp3 selp3 o_selp3 1k
rb_selp2 selp2 o_selp2 1k
rb_selp1 selp1 o_selp1 1k
rb_selp0 selp0 o_selp0 1k
rb_mod mod o_mod 1k
rb_phw phw o_phw 1k
rb_phl phl o_phl 1k
rb_wr wr o_wr 1k
rb_tseln tseln o_tseln 1k
rb_tselp tselp o_tselp 1k
rb_ca ca o_ca 1k
rb_cb cb o_cb 1k
rb_az az o_az 1k
rb_thp thp o_thp 1k
rb_clk_cmp clk_cmp o_clk_cmp 1k
rb_code4 code4 o_code4 1k
rb_code3 code3 o_code3 1k
rb_code2 code2 o_code2 1k
rb_code1 code1 o_code1 1k
rb_code0 code0 o_code0 1k
rb_half half o_half 1k
rb_tsrc_en tsrc_en o_tsrc_en 1k
rb_ev1 ev1 o_ev1 1k
rb_ev0 ev0 o_ev0 1k
rb_ev_valid ev_valid o_ev_valid 1k
rb_ev_masked ev_masked o_ev_masked 1k
rb_ev_row1 ev_row1 o_ev_row1 1k
rb_ev_row0 ev_row0 o_ev_row0 1k
rb_trip0_4 trip0_4 o_trip0_4 1k
rb_trip0_3 trip0_3 o_trip0_3 1k
rb_trip0_2 trip0_2 o_trip0_2 1k
rb_trip0_1 trip0_1 o_trip0_1 1k
rb_trip0_0 trip0_0 o_trip0_0 1k
rb_trip1_4 trip1_4 o_trip1_4 1k
rb_trip1_3 trip1_3 o_trip1_3 1k
rb_trip1_2 trip1_2 o_trip1_2 1k
rb_trip1_1 trip1_1 o_trip1_1 1k
rb_trip1_0 trip1_0 o_trip1_0 1k
rb_notrip1 notrip1 o_notrip1 1k
rb_notrip0 notrip0 o_notrip0 1k
rb_trip0h_4 trip0h_4 o_trip0h_4 1k
rb_trip0h_3 trip0h_3 o_trip0h_3 1k
rb_trip0h_2 trip0h_2 o_trip0h_2 1k
rb_trip0h_1 trip0h_1 o_trip0h_1 1k
rb_trip0h_0 trip0h_0 o_trip0h_0 1k
rb_trip1h_4 trip1h_4 o_trip1h_4 1k
rb_trip1h_3 trip1h_3 o_trip1h_3 1k
rb_trip1h_2 trip1h_2 o_trip1h_2 1k
rb_trip1h_1 trip1h_1 o_trip1h_1 1k
rb_trip1h_0 trip1h_0 o_trip1h_0 1k
rb_notriph1 notriph1 o_notriph1 1k
rb_notriph0 notriph0 o_notriph0 1k
rb_done done o_done 1k
rb_fstart fstart o_fstart 1k
rb_pe1 pe1 o_pe1 1k
rb_pe0 pe0 o_pe0 1k
.ends readout_cosim
