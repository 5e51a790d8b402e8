cosim_demo: the readout logic in ngspice through d_cosim, one T frame and one test run
* Proves that the co-simulation runs under signoff sim: rtl/readout.sv (compiled
* by `make rtl-cosim`) drives its controls through sg13g2 stdcell buffers; a
* stand-in column made of kit devices answers the test ramps.
*
* Stimulus: clock (4 MHz) and the static inputs come from sources through 1 kOhm
* into sg13g2_buf_1 input buffers (real source impedance, 2 ns edges).  Reset
* until 0.5 us; mode T (01) with run high from 1 us: the T frame's four row slots
* (20 ticks each) run; at 20 us the mode pins go to test (11), taken at the end
* of that slot; start code 11 (sc = 01011) so the ramps start near the trips.
*
* Stand-in column (per column c): a binary-weighted rppd DAC of the code outputs
* (code bit i: 2^i unit resistors in parallel) with a pull-up of p units to vddl
* gives v(dac) = vddl * (code + p) / (31 + p); two sg13g2_inv_1 make the
* comparator (trip at the inverter's threshold, ~vddl/2); a sg13g2_dlhq_1 latch
* transparent while az is high (the signal phases, code k) holds the decision
* through the reference phase and the strobe, as the VGA holds sig - ref.
* Column 0: p = 7 (trip near code 12); column 1: p = 0 (trip near code 16).
*
* Figures: strobes (clk_cmp pulses: 4 in the T frame + one per test slot, 14
* here), t_edges (rising edges of phw phl ca cb az thp wr clk_cmp rst<3:0>
* sp<3:0> in the T frame: 15 per row slot, 60), frames (fstart pulses: the T
* frame and the two ramps, 3), trip0, trip1, trip0h, trip1h,
* notrip (2 bits as a number), done, and dac_trip0 / dac_trip1: the first code
* at which that column's stand-in DAC lies above its inverter's threshold
* during a signal phase (first inverter output low while az is high), read
* from the analog nodes, to compare with what the sequencer reports.

.include $ROOT/benches/lib/readout_cosim.sp

vddl vddl 0 {vddl}
vss vss 0 0

* ---- inputs through 1 kOhm and a stdcell input buffer -------------------------
vck ck_s 0 pulse(0 {vddl} 125n 2n 2n 123n 250n)
rck ck_s ck_r 1k
xbck clk ck_r vddl vss sg13g2_buf_1
vrn rn_s 0 pwl(0 0 0.5u 0 0.502u {vddl})
rrn rn_s rn_r 1k
xbrn rst_n rn_r vddl vss sg13g2_buf_1
vm1 m1_s 0 pwl(0 0 20u 0 20.002u {vddl})
rm1 m1_s m1_r 1k
xbm1 mode1 m1_r vddl vss sg13g2_buf_1
vm0 m0_s 0 pwl(0 0 0.9u 0 0.902u {vddl})
rm0 m0_s m0_r 1k
xbm0 mode0 m0_r vddl vss sg13g2_buf_1
vrun run_s 0 pwl(0 0 1u 0 1.002u {vddl})
rrun run_s run_r 1k
xbrun run run_r vddl vss sg13g2_buf_1
* start code 11 = 01011
vsc sc_s 0 {vddl}
rsc sc_s sc_r 1k
xbsc3 sc3 sc_r vddl vss sg13g2_buf_1
xbsc1 sc1 sc_r vddl vss sg13g2_buf_1
xbsc0 sc0 sc_r vddl vss sg13g2_buf_1
rsc4 sc4 vss 1k
rsc2 sc2 vss 1k
* no gap after the T frame
rg7 gap7 vss 1k
rg6 gap6 vss 1k
rg5 gap5 vss 1k
rg4 gap4 vss 1k
rg3 gap3 vss 1k
rg2 gap2 vss 1k
rg1 gap1 vss 1k
rg0 gap0 vss 1k

* ---- the readout ----------------------------------------------------------
xr clk rst_n mode1 mode0 run event1 event0 sc4 sc3 sc2 sc1 sc0 gap7 gap6 gap5 gap4 gap3 gap2 gap1
+ gap0
+ rst3 rst2 rst1 rst0 rst_ab sp3 sp2 sp1 sp0 seln3 seln2 seln1 seln0 selp3 selp2 selp1 selp0
+ mod phw phl wr tseln tselp ca cb az thp clk_cmp code4 code3 code2 code1 code0 half tsrc_en
+ ev1 ev0 ev_valid ev_masked ev_row1 ev_row0 trip0_4 trip0_3 trip0_2 trip0_1 trip0_0 trip1_4
+ trip1_3 trip1_2 trip1_1 trip1_0 notrip1 notrip0 trip0h_4 trip0h_3 trip0h_2 trip0h_1 trip0h_0
+ trip1h_4 trip1h_3 trip1h_2 trip1h_1 trip1h_0 notriph1 notriph0 done fstart
+ vddl vss readout_cosim

* ---- level-shifter stand-ins on the controls (input pair of ls_up: ~5 fF) ----
* The controls that the T frame and the test slots exercise are loaded by two
* hv NMOS gates each, as the cross-coupled level shifter's pull-downs are.
.subckt lsin a vss
xn1 vss a vss vss sg13_hv_nmos w=1u l=0.45u
xn2 vss a vss vss sg13_hv_nmos w=1u l=0.45u
.ends
xl1 phw vss lsin
xl2 phl vss lsin
xl3 ca vss lsin
xl4 cb vss lsin
xl5 az vss lsin
xl6 thp vss lsin
xl7 clk_cmp vss lsin
xl8 wr vss lsin
xl9 seln0 vss lsin
xl10 rst0 vss lsin
xl11 sp0 vss lsin
xl12 tseln vss lsin

* ---- stand-in column 0 and 1 ------------------------------------------------
.subckt standin c4 c3 c2 c1 c0 gate ev dac vddl vss
xr4 c4 dac vss rppd w=0.5u l=200u m=16
xr3 c3 dac vss rppd w=0.5u l=200u m=8
xr2 c2 dac vss rppd w=0.5u l=200u m=4
xr1 c1 dac vss rppd w=0.5u l=200u m=2
xr0 c0 dac vss rppd w=0.5u l=200u m=1
xi1 y1 dac vddl vss sg13g2_inv_1
xi2 d y1 vddl vss sg13g2_inv_1
xl ev d gate vddl vss sg13g2_dlhq_1
.ends
xc0 code4 code3 code2 code1 code0 az event0 dac0 vddl vss standin
xrp0 vddl dac0 vss rppd w=0.5u l=200u m=7
xc1 code4 code3 code2 code1 code0 az event1 dac1 vddl vss standin

.save v(fstart) v(clk_cmp) v(phw) v(phl) v(ca) v(cb) v(az) v(thp) v(wr) v(rst0) v(rst1) v(rst2) v(rst3)
+ v(sp0) v(sp1) v(sp2) v(sp3) v(done) v(notrip0) v(notrip1) v(ev_valid)
+ v(trip0_4) v(trip0_3) v(trip0_2) v(trip0_1) v(trip0_0) v(trip1_4) v(trip1_3) v(trip1_2)
+ v(trip1_1) v(trip1_0) v(trip0h_4) v(trip0h_3) v(trip0h_2) v(trip0h_1) v(trip0h_0)
+ v(trip1h_4) v(trip1h_3) v(trip1h_2) v(trip1h_1) v(trip1h_0)
+ v(dac0) v(dac1) v(vddl) v(xc0.y1) v(xc1.y1) v(code4) v(code3) v(code2) v(code1) v(code0)

.tran 20n 64u

.control
set num_threads=1
run
rusage cputime
let vl = v(vddl)[0]
let h = vl / 2
* rising edges of a 0/vddl signal: samples where it passes vddl/2 upwards
let n = length(time)
* the T frame: 1.125 us to 21.125 us (the outputs are unknown until the first
* clock edge in reset, at 125 ns, so the window starts after that)
let tw = (time ge 1u) * (time le 21.25u)
let w1 = tw[1,n-1]
let e_sum = 0 * w1
let bc = v(clk_cmp) gt h
let rc = (bc[1,n-1] - bc[0,n-2]) gt 0.5
let strobes = mean(rc) * length(rc)
let bf = v(fstart) gt h
let rf = (bf[1,n-1] - bf[0,n-2]) gt 0.5
let frames = mean(rf) * length(rf)
foreach sig clk_cmp phw phl ca cb az thp wr rst0 rst1 rst2 rst3 sp0 sp1 sp2 sp3
  let b = v($sig) gt h
  let r = (b[1,n-1] - b[0,n-2]) gt 0.5
  let e_sum = e_sum + r * w1
end
let t_edges = mean(e_sum) * length(e_sum)
* results: decode the output pins at the end of the run
let e = length(time) - 1
let trip0 = 16*(v(trip0_4)[e] gt h) + 8*(v(trip0_3)[e] gt h) + 4*(v(trip0_2)[e] gt h) + 2*(v(trip0_1)[e] gt h) + (v(trip0_0)[e] gt h)
let trip1 = 16*(v(trip1_4)[e] gt h) + 8*(v(trip1_3)[e] gt h) + 4*(v(trip1_2)[e] gt h) + 2*(v(trip1_1)[e] gt h) + (v(trip1_0)[e] gt h)
let trip0h = 16*(v(trip0h_4)[e] gt h) + 8*(v(trip0h_3)[e] gt h) + 4*(v(trip0h_2)[e] gt h) + 2*(v(trip0h_1)[e] gt h) + (v(trip0h_0)[e] gt h)
let trip1h = 16*(v(trip1h_4)[e] gt h) + 8*(v(trip1h_3)[e] gt h) + 4*(v(trip1h_2)[e] gt h) + 2*(v(trip1h_1)[e] gt h) + (v(trip1h_0)[e] gt h)
let notrip = 2*(v(notrip1)[e] gt h) + (v(notrip0)[e] gt h)
let done = v(done)[e] gt h
* direct: the stand-in's own decision, code by code.  For each code the DAC
* level is taken from the static stand-in (the code pins held by the readout
* during the signal phase); the first code whose first inverter output is low
* (DAC above threshold) during a signal phase is the direct trip code.
let code = 16*(v(code4) gt h) + 8*(v(code3) gt h) + 4*(v(code2) gt h) + 2*(v(code1) gt h) + (v(code0) gt h)
let a0 = (v(xc0.y1) lt h) * (v(az) gt h) * (code gt 0)
let a1 = (v(xc1.y1) lt h) * (v(az) gt h) * (code gt 0)
let c0 = code * a0 + 99 * (1 - a0)
let c1 = code * a1 + 99 * (1 - a1)
let dac_trip0 = vecmin(c0)
let dac_trip1 = vecmin(c1)
echo "strobes = $&strobes"
echo "frames = $&frames"
echo "t_edges = $&t_edges"
echo "trip0 = $&trip0"
echo "trip1 = $&trip1"
echo "trip0h = $&trip0h"
echo "trip1h = $&trip1h"
echo "notrip = $&notrip"
echo "done = $&done"
echo "dac_trip0 = $&dac_trip0"
echo "dac_trip1 = $&dac_trip1"
.endc
.end
