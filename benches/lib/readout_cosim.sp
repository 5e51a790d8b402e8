* readout_cosim: rtl/readout.sv running in ngspice through XSPICE d_cosim (Icarus),
* with analog ports at vddl levels.  Bench library, not a cell of the IP.
*
* Build first: `make rtl-cosim` (mk/logic.mk) writes build/rtl/readout.vvp.  The
* model line below names it as $ROOT/build/rtl/readout.vvp; signoff replaces $ROOT
* with the project's root in every deck and in the files that a deck includes (it
* reads them in), and links the file into the run's folder.  By hand, run ngspice
* on a copy with $ROOT replaced.
*
* Ports, in this order (all analog nodes, 0 / vddl):
*   inputs  (20): clk rst_n mode1 mode0 run event1 event0 sc4 sc3 sc2 sc1 sc0
*                 gap7..0
*                 (mode: 00 I, 01 T, 10 C, 11 test; sc = start_code of the test ramps;
*                 gap = idle ticks after each I, T or C frame)
*   outputs (70): rst3..0 rst_ab sp3..0 seln3..0 selp3..0 mod phw phl wr tseln tselp
*                 ca cb cx az thp clk_cmp code4..0 half tsrc_en ev1 ev0 ev_valid
*                 ev_masked ev_row1 ev_row0 trip0_4..0 trip1_4..0 notrip1 notrip0
*                 trip0h_4..0 trip1h_4..0 notriph1 notriph0 done fstart pe1 pe0
*   supplies     : vddl vss
* The order is readout.sv's port list, each vector MSB first: ivlng maps the
* d_cosim input vector onto the module's inputs and the output vector onto its
* outputs in declaration order, big-endian within a port.
*
* Inputs: adc_bridge with one threshold at vddl/2 and 50 ps delay (a stdcell
* input's switching; the 1 ns default would shift every edge).  One threshold,
* not a band: between in_low and in_high the bridge gives X, and 0 -> X -> 1 is
* two posedges in Verilog, which ran the logic at twice the clock.  d_cosim:
* 200 ps clock to output (a flip-flop's clk-to-q).  Outputs: dac_bridge 0 /
* vddl with 100 ps edges into the input of a transistor-level sg13g2_buf_2 on
* vddl, so every control leaves this block through a real stdcell driver
* (buf_2: 1.48 um NMOS / 2.24 um PMOS output, enough for a level shifter's
* input pair and ~20 fF of wire).
* Start-up: ivlng sets the inputs to 0 at time 0, so a low rst_n may give no
* negedge; the flip-flops are then X (outputs at vddl/2) until the first rising
* clock edge with rst_n low.  Hold rst_n low for at least one clock period
* (not checked separately; cosim_demo counts edges only from 1 us on).
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt readout_cosim
+ clk rst_n mode1 mode0 run event1 event0 sc4 sc3 sc2 sc1 sc0 gap7 gap6 gap5 gap4 gap3 gap2 gap1
+ gap0
+ rst3 rst2 rst1 rst0 rst_ab sp3 sp2 sp1 sp0 seln3 seln2 seln1 seln0 selp3 selp2 selp1 selp0
+ mod phw phl wr tseln tselp ca cb cx az thp clk_cmp code4 code3 code2 code1 code0 half tsrc_en
+ ev1 ev0 ev_valid ev_masked ev_row1 ev_row0 trip0_4 trip0_3 trip0_2 trip0_1 trip0_0 trip1_4
+ trip1_3 trip1_2 trip1_1 trip1_0 notrip1 notrip0 trip0h_4 trip0h_3 trip0h_2 trip0h_1 trip0h_0
+ trip1h_4 trip1h_3 trip1h_2 trip1h_1 trip1h_0 notriph1 notriph0 done fstart pe1 pe0
+ vddl vss

.model readout_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/readout.vvp"]
+ delay=200p
.model rc_adc adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=50p fall_delay=50p
.model rc_dac dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=100p t_fall=100p

aadc [clk rst_n mode1 mode0 run event1 event0 sc4 sc3 sc2 sc1 sc0 gap7 gap6 gap5 gap4 gap3 gap2
+ gap1 gap0]
+ [d_clk d_rst_n d_mode1 d_mode0 d_run d_event1 d_event0 d_sc4 d_sc3 d_sc2 d_sc1 d_sc0 d_gap7
+ d_gap6 d_gap5 d_gap4 d_gap3 d_gap2 d_gap1 d_gap0] rc_adc
acosim [d_clk d_rst_n d_mode1 d_mode0 d_run d_event1 d_event0 d_sc4 d_sc3 d_sc2 d_sc1 d_sc0
+ d_gap7 d_gap6 d_gap5 d_gap4 d_gap3 d_gap2 d_gap1 d_gap0]
+ [ d_rst3 d_rst2 d_rst1 d_rst0 d_rst_ab d_sp3 d_sp2 d_sp1 d_sp0 d_seln3 d_seln2 d_seln1
+ d_seln0 d_selp3 d_selp2 d_selp1 d_selp0 d_mod d_phw d_phl d_wr d_tseln d_tselp d_ca d_cb d_cx
+ d_az d_thp d_clk_cmp d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_tsrc_en d_ev1 d_ev0
+ d_ev_valid d_ev_masked d_ev_row1 d_ev_row0 d_trip0_4 d_trip0_3 d_trip0_2 d_trip0_1 d_trip0_0
+ d_trip1_4 d_trip1_3 d_trip1_2 d_trip1_1 d_trip1_0 d_notrip1 d_notrip0 d_trip0h_4 d_trip0h_3
+ d_trip0h_2 d_trip0h_1 d_trip0h_0 d_trip1h_4 d_trip1h_3 d_trip1h_2 d_trip1h_1 d_trip1h_0
+ d_notriph1 d_notriph0 d_done d_fstart d_pe1 d_pe0 ] readout_vvp
adac
+ [ d_rst3 d_rst2 d_rst1 d_rst0 d_rst_ab d_sp3 d_sp2 d_sp1 d_sp0 d_seln3 d_seln2 d_seln1
+ d_seln0 d_selp3 d_selp2 d_selp1 d_selp0 d_mod d_phw d_phl d_wr d_tseln d_tselp d_ca d_cb d_cx
+ d_az d_thp d_clk_cmp d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_tsrc_en d_ev1 d_ev0
+ d_ev_valid d_ev_masked d_ev_row1 d_ev_row0 d_trip0_4 d_trip0_3 d_trip0_2 d_trip0_1 d_trip0_0
+ d_trip1_4 d_trip1_3 d_trip1_2 d_trip1_1 d_trip1_0 d_notrip1 d_notrip0 d_trip0h_4 d_trip0h_3
+ d_trip0h_2 d_trip0h_1 d_trip0h_0 d_trip1h_4 d_trip1h_3 d_trip1h_2 d_trip1h_1 d_trip1h_0
+ d_notriph1 d_notriph0 d_done d_fstart d_pe1 d_pe0 ]
+ [ o_rst3 o_rst2 o_rst1 o_rst0 o_rst_ab o_sp3 o_sp2 o_sp1 o_sp0 o_seln3 o_seln2 o_seln1
+ o_seln0 o_selp3 o_selp2 o_selp1 o_selp0 o_mod o_phw o_phl o_wr o_tseln o_tselp o_ca o_cb o_cx
+ o_az o_thp o_clk_cmp o_code4 o_code3 o_code2 o_code1 o_code0 o_half o_tsrc_en o_ev1 o_ev0
+ o_ev_valid o_ev_masked o_ev_row1 o_ev_row0 o_trip0_4 o_trip0_3 o_trip0_2 o_trip0_1 o_trip0_0
+ o_trip1_4 o_trip1_3 o_trip1_2 o_trip1_1 o_trip1_0 o_notrip1 o_notrip0 o_trip0h_4 o_trip0h_3
+ o_trip0h_2 o_trip0h_1 o_trip0h_0 o_trip1h_4 o_trip1h_3 o_trip1h_2 o_trip1h_1 o_trip1h_0
+ o_notriph1 o_notriph0 o_done o_fstart o_pe1 o_pe0 ] rc_dac

* one stdcell driver per control output (X A VDD VSS); the observation outputs (events,
* trips, done, fstart) drive nothing of the IP and leave through 100 Ohm (bench reads only),
* which saves 32 stdcell buffers of simulation time.
xb_rst3 rst3 o_rst3 vddl vss sg13g2_buf_2
xb_rst2 rst2 o_rst2 vddl vss sg13g2_buf_2
xb_rst1 rst1 o_rst1 vddl vss sg13g2_buf_2
xb_rst0 rst0 o_rst0 vddl vss sg13g2_buf_2
xb_rst_ab rst_ab o_rst_ab vddl vss sg13g2_buf_2
xb_sp3 sp3 o_sp3 vddl vss sg13g2_buf_2
xb_sp2 sp2 o_sp2 vddl vss sg13g2_buf_2
xb_sp1 sp1 o_sp1 vddl vss sg13g2_buf_2
xb_sp0 sp0 o_sp0 vddl vss sg13g2_buf_2
xb_seln3 seln3 o_seln3 vddl vss sg13g2_buf_2
xb_seln2 seln2 o_seln2 vddl vss sg13g2_buf_2
xb_seln1 seln1 o_seln1 vddl vss sg13g2_buf_2
xb_seln0 seln0 o_seln0 vddl vss sg13g2_buf_2
xb_selp3 selp3 o_selp3 vddl vss sg13g2_buf_2
xb_selp2 selp2 o_selp2 vddl vss sg13g2_buf_2
xb_selp1 selp1 o_selp1 vddl vss sg13g2_buf_2
xb_selp0 selp0 o_selp0 vddl vss sg13g2_buf_2
xb_mod mod o_mod vddl vss sg13g2_buf_2
xb_phw phw o_phw vddl vss sg13g2_buf_2
xb_phl phl o_phl vddl vss sg13g2_buf_2
xb_wr wr o_wr vddl vss sg13g2_buf_2
xb_tseln tseln o_tseln vddl vss sg13g2_buf_2
xb_tselp tselp o_tselp vddl vss sg13g2_buf_2
xb_ca ca o_ca vddl vss sg13g2_buf_2
xb_cb cb o_cb vddl vss sg13g2_buf_2
xb_cx cx o_cx vddl vss sg13g2_buf_2
xb_az az o_az vddl vss sg13g2_buf_2
xb_thp thp o_thp vddl vss sg13g2_buf_2
xb_clk_cmp clk_cmp o_clk_cmp vddl vss sg13g2_buf_2
xb_code4 code4 o_code4 vddl vss sg13g2_buf_2
xb_code3 code3 o_code3 vddl vss sg13g2_buf_2
xb_code2 code2 o_code2 vddl vss sg13g2_buf_2
xb_code1 code1 o_code1 vddl vss sg13g2_buf_2
xb_code0 code0 o_code0 vddl vss sg13g2_buf_2
xb_half half o_half vddl vss sg13g2_buf_2
xb_tsrc_en tsrc_en o_tsrc_en vddl vss sg13g2_buf_2
rb_ev1 ev1 o_ev1 100
rb_ev0 ev0 o_ev0 100
rb_ev_valid ev_valid o_ev_valid 100
rb_ev_masked ev_masked o_ev_masked 100
rb_ev_row1 ev_row1 o_ev_row1 100
rb_ev_row0 ev_row0 o_ev_row0 100
rb_trip0_4 trip0_4 o_trip0_4 100
rb_trip0_3 trip0_3 o_trip0_3 100
rb_trip0_2 trip0_2 o_trip0_2 100
rb_trip0_1 trip0_1 o_trip0_1 100
rb_trip0_0 trip0_0 o_trip0_0 100
rb_trip1_4 trip1_4 o_trip1_4 100
rb_trip1_3 trip1_3 o_trip1_3 100
rb_trip1_2 trip1_2 o_trip1_2 100
rb_trip1_1 trip1_1 o_trip1_1 100
rb_trip1_0 trip1_0 o_trip1_0 100
rb_notrip1 notrip1 o_notrip1 100
rb_notrip0 notrip0 o_notrip0 100
rb_trip0h_4 trip0h_4 o_trip0h_4 100
rb_trip0h_3 trip0h_3 o_trip0h_3 100
rb_trip0h_2 trip0h_2 o_trip0h_2 100
rb_trip0h_1 trip0h_1 o_trip0h_1 100
rb_trip0h_0 trip0h_0 o_trip0h_0 100
rb_trip1h_4 trip1h_4 o_trip1h_4 100
rb_trip1h_3 trip1h_3 o_trip1h_3 100
rb_trip1h_2 trip1h_2 o_trip1h_2 100
rb_trip1h_1 trip1h_1 o_trip1h_1 100
rb_trip1h_0 trip1h_0 o_trip1h_0 100
rb_notriph1 notriph1 o_notriph1 100
rb_notriph0 notriph0 o_notriph0 100
rb_done done o_done 100
rb_fstart fstart o_fstart 100
xb_pe1 pe1 o_pe1 vddl vss sg13g2_buf_2
xb_pe0 pe0 o_pe0 vddl vss sg13g2_buf_2
.ends readout_cosim
