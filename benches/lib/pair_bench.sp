* pair_bench: the whole column pair in its bench, shared by the whole-pair decks (whole_c,
* whole3, offset, seq). Bench library, not IP. A deck includes this file after its scene file
* (benches/gen/SCENE.inc, which defines t_run, the light sources l_<pixel> and the pin sources
* p_mode1 p_mode0 p_g1 p_g0 as 0/1 waveforms) and sets these parameters first:
*   thr_code  threshold code (5 = 40 mV input-referred at gain 4)
*   trim_a trim_b trim_en   column trim codes and trim enables (static pins; trim_en bit 0
*                           enables column 0's trim, bit 1 column 1's)
*   start_code  first code of the test ramps (benches only)
* The scene file also defines gap (ticks) as a parameter; its bits are tied here.
*
* What is real here: the readout logic (rtl/readout.sv in d_cosim) drives bectra's 1.2 V pins
* through 1 kOhm with 1 ns edges, and every bench pin comes through 1 kOhm with 2 ns edges; vref
* and vrst come through their source impedances (1 kOhm, 100 Ohm); each pixel has a photodiode
* (kit junction + photocurrent); the left neighbour's S and MOD sit on pd<r>0 and a right
* neighbour with its photodiode and RST on pdr<r> (F8), their inputs read with their row on
* stand-ins of columns -1 and 2; each column's lines carry the 124 undrawn rows
* (benches/lib/rows124.sp). Ideal: the supplies vdd, vddl, the sources behind the pin resistors,
* the photocurrents (the bench's light) and the stand-in columns' lines, which follow columns 0
* and 1.
.include $ROOT/benches/lib/readout_cosim.sp
.include $ROOT/benches/lib/pair_array.sp

* ---- logic pins: a source through 1 kOhm (the pin's source impedance), 2 ns edges -------
* (the readout's own inputs are d_cosim bridges, which load nothing; bectra's static pins go
* into level shifters, whose input stage is the load)
.subckt pinbuf y src vddl vss
R1 src y 1k
.ends pinbuf
* 4 MHz clock, rising edges at n * 250 ns
Vck  ck_s 0 pulse(0 {vddl} 0 2n 2n 123n 250n)
Xck  clk ck_s vddl vss pinbuf
* the readout is held in reset until 1.2 us and started at t_run
Vrn  rn_s 0 pwl(0 0 1.2u 0 1.202u {vddl})
Xrn  rst_n rn_s vddl vss pinbuf
Vrun run_s 0 pwl(0 0 {t_run} 0 {t_run+2n} {vddl})
Xrun run run_s vddl vss pinbuf
Bm1  m1_s 0 v={vddl*v(p_mode1)}
Xm1  mode1 m1_s vddl vss pinbuf
Bm0  m0_s 0 v={vddl*v(p_mode0)}
Xm0  mode0 m0_s vddl vss pinbuf
Bg1  g1_s 0 v={vddl*v(p_g1)}
Xg1  g1 g1_s vddl vss pinbuf
Bg0  g0_s 0 v={vddl*v(p_g0)}
Xg0  g0 g0_s vddl vss pinbuf
* static pins: bit k of a code is floor(code/2^k) - 2*floor(code/2^(k+1))
.param bit0(c)='floor(c)-2*floor(c/2)' bit1(c)='floor(c/2)-2*floor(c/4)'
+ bit2(c)='floor(c/4)-2*floor(c/8)' bit3(c)='floor(c/8)-2*floor(c/16)' bit4(c)='floor(c/16)-2*floor(c/32)'
Vthr0 thr0_s 0 {vddl*bit0(thr_code)}
Vthr1 thr1_s 0 {vddl*bit1(thr_code)}
Vthr2 thr2_s 0 {vddl*bit2(thr_code)}
Vthr3 thr3_s 0 {vddl*bit3(thr_code)}
Xthr0 thr0 thr0_s vddl vss pinbuf
Xthr1 thr1 thr1_s vddl vss pinbuf
Xthr2 thr2 thr2_s vddl vss pinbuf
Xthr3 thr3 thr3_s vddl vss pinbuf
Vta0 ta0_s 0 {vddl*bit0(trim_a)}
Vta1 ta1_s 0 {vddl*bit1(trim_a)}
Vta2 ta2_s 0 {vddl*bit2(trim_a)}
Vta3 ta3_s 0 {vddl*bit3(trim_a)}
Xta0 ta0 ta0_s vddl vss pinbuf
Xta1 ta1 ta1_s vddl vss pinbuf
Xta2 ta2 ta2_s vddl vss pinbuf
Xta3 ta3 ta3_s vddl vss pinbuf
Vtb0 tb0_s 0 {vddl*bit0(trim_b)}
Vtb1 tb1_s 0 {vddl*bit1(trim_b)}
Vtb2 tb2_s 0 {vddl*bit2(trim_b)}
Vtb3 tb3_s 0 {vddl*bit3(trim_b)}
Xtb0 tb0 tb0_s vddl vss pinbuf
Xtb1 tb1 tb1_s vddl vss pinbuf
Xtb2 tb2 tb2_s vddl vss pinbuf
Xtb3 tb3 tb3_s vddl vss pinbuf
Vtena tena_s 0 {vddl*bit0(trim_en)}
Vtenb tenb_s 0 {vddl*bit1(trim_en)}
Xtena tena tena_s vddl vss pinbuf
Xtenb tenb tenb_s vddl vss pinbuf
Vsc0 sc0_s 0 {vddl*bit0(start_code)}
Vsc1 sc1_s 0 {vddl*bit1(start_code)}
Vsc2 sc2_s 0 {vddl*bit2(start_code)}
Vsc3 sc3_s 0 {vddl*bit3(start_code)}
Vsc4 sc4_s 0 {vddl*bit4(start_code)}
Xsc0 sc0 sc0_s vddl vss pinbuf
Xsc1 sc1 sc1_s vddl vss pinbuf
Xsc2 sc2 sc2_s vddl vss pinbuf
Xsc3 sc3 sc3_s vddl vss pinbuf
Xsc4 sc4 sc4_s vddl vss pinbuf
* frame gap (idle ticks after each frame, the bench's light window), from the scene file
Vgap0 gap0_s 0 {vddl*(floor(gap/1)-2*floor(gap/2))}
Xgap0 gap0 gap0_s vddl vss pinbuf
Vgap1 gap1_s 0 {vddl*(floor(gap/2)-2*floor(gap/4))}
Xgap1 gap1 gap1_s vddl vss pinbuf
Vgap2 gap2_s 0 {vddl*(floor(gap/4)-2*floor(gap/8))}
Xgap2 gap2 gap2_s vddl vss pinbuf
Vgap3 gap3_s 0 {vddl*(floor(gap/8)-2*floor(gap/16))}
Xgap3 gap3 gap3_s vddl vss pinbuf
Vgap4 gap4_s 0 {vddl*(floor(gap/16)-2*floor(gap/32))}
Xgap4 gap4 gap4_s vddl vss pinbuf
Vgap5 gap5_s 0 {vddl*(floor(gap/32)-2*floor(gap/64))}
Xgap5 gap5 gap5_s vddl vss pinbuf
Vgap6 gap6_s 0 {vddl*(floor(gap/64)-2*floor(gap/128))}
Xgap6 gap6 gap6_s vddl vss pinbuf
Vgap7 gap7_s 0 {vddl*(floor(gap/128)-2*floor(gap/256))}
Xgap7 gap7 gap7_s vddl vss pinbuf

* ---- the readout logic --------------------------------------------------------------
Xro clk rst_n mode1 mode0 run event1 event0 sc4 sc3 sc2 sc1 sc0 gap7 gap6 gap5 gap4 gap3 gap2 gap1 gap0
+ rst3 rst2 rst1 rst0 rst_ab sp3 sp2 sp1 sp0 seln3 seln2 seln1 seln0 selp3 selp2 selp1 selp0
+ mod phw phl wr tseln tselp ca cb az thp clk_cmp code4 code3 code2 code1 code0 half tsrc_en
+ ev1 ev0 ev_valid ev_masked ev_row1 ev_row0 trip0_4 trip0_3 trip0_2 trip0_1 trip0_0 trip1_4
+ trip1_3 trip1_2 trip1_1 trip1_0 notrip1 notrip0 trip0h_4 trip0h_3 trip0h_2 trip0h_1 trip0h_0
+ trip1h_4 trip1h_3 trip1h_2 trip1h_1 trip1h_0 notriph1 notriph0 done fstart pe1 pe0
+ vddl vss readout_cosim
