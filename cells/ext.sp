* ext - Bectra column current-mode maximum / minimum extractor (one column), sg13_hv.
* After "Tri-Mode Smart Vision Sensor With 11-Transistors/Pixel for Wireless Sensor
* Networks", sec. III, Fig. 3(b): common-source inputs in the pixels, one branch line per
* input, a current-source load per line whose common gate is driven by a selector of the
* line voltages (the winning line becomes the mirror's diode, the others leave), and an
* output replica of the pixel input that carries the winner's copied current, so that its
* gate is the winner's gate (error from channel-length modulation only, eq. (2)).
*
* W phase (phw): PMOS loads on b0 bb0 b1 bb1, common gate gcp from a min selector (PMOS
*   source followers, gate = line, common source gcp, pulled up by one unit): the line with
*   the largest current is the lowest, and with its follower forms the diode; NMOS tail on
*   vn; NMOS replica (pixel input size) -> vmax.  vp is held at ~1.7 V by a sinking
*   follower, so a losing line that rises is caught by its pixel's PMOS input instead of
*   charging a floating vp (which would then feed the winning line).
* L phase (phl): mirror image: NMOS loads, max selector of NMOS followers into gcn pulled
*   down by one unit, PMOS tail on vp, PMOS replica -> vmin; vn is held at ~1.5 V.
* wr (with phw): write configuration, S := PD (F2).  The followers of bb0/bb1 are cut, so
*   only the b line with the selected pixel's PD input drives gcp: b is the diode (through
*   its follower), bb the output; the PD/S input pair of the selected pixel and the PMOS
*   loads form a unity-gain buffer that drives S through SP.  Wide weak-inversion loads
*   join in wr (mirror pole above the loop's unity gain); S settles above PD by about what
*   SP's turn-off injection takes back (pedestal pre-compensation, F17).
* Test row: a pixel's 8 input/select devices on b0/bb0, each input built from 100
*   pixel-sized units: drawn as 10 parallel devices of 10 x the unit length (a series
*   string of 10 units with one gate), each a separate instance so that each has its own
*   mismatch draw.  Gates tstep (b0 side) and tbase (bb0 side), selects tseln / tselpb.
* Idle: vmax and vmin hold, gcp at vdd, gcn at vss, vn parked ~1.5 V, vp ~1.7 V; no static
* current.
* Pair enables pe0/pe0b (lines b0/bb0) and pe1/pe1b (b1/bb1), from the readout:
*   a pair with no selected row has no sink or source; its selector inputs must be cut or
*   it wins every W (it sits lowest) and every L phase, and in wr its b line would be the
*   diode.  pe = the pair holds a selected row (T, I: the row's parity; C: both; test: pair 0,
*   where the test row sits).
* Currents: tail 4 units (2 uA at tt) per phase, selector 1 unit (0.5 uA); a losing line
*   sinks at most the winner's current (~1 uA) through its pixel's opposite input: ~3.5 uA
*   in a T-mode phase, ~4.5 uA in C mode (four lines).
.subckt ext b0 bb0 b1 bb1 vn vp vmax vmin phw phwb phl phlb wr wrb tseln tselpb tstep tbase
+ vbn vbp pe0 pe0b pe1 pe1b vdd vss

* ---------------- W phase -----------------------------------------------------------
* NMOS tail on vn: 4 units on vbn (2 uA), switched by phw; the winner and the replica
* share it (1 uA each for a clear winner).
xtn   tn  vbn vss vss  sg13_hv_nmos w=1u l=4u m=4
xtns  vn  phw tn  vss  sg13_hv_nmos w=1u l=0.45u
* vn parked outside W at vbp - Vgs (~1.5-1.6 V) by an NMOS follower that can only source:
* high enough that the L-phase winner's NMOS input is off (its line ~1.8 V, gate <= 1.6 V),
* while losing lines below (gate - Vth) draw from it; low enough that vn falls only ~1 V
* at the start of W (not from vdd: vn carries ~1 pF of input sources and wire).
xvnf  vdd vbp vnp vss  sg13_hv_nmos w=2u l=1u
xvnh  vn  phwb vnp vss sg13_hv_nmos w=2u l=0.45u
* Pair enable on the loads: a series switch between each line's limiter and its load
* (below), on while the pair holds a selected row, so that the lines of a pair with no
* selected row float instead of running rail to rail each phase. The limiters' gates stay on
* vbp / vbn all the time: switching 12 unit gates per pair from a rail onto the bias lines
* at every select dumped their charge on vbn and vbp (vbn 0.77 -> 0.58 V at tt, more than
* 10 us to recover: offset bench), starving the tails.
* bias decoupling in the column (0.5 pF each): the limiters' and tails' drains swing by
* volts at phase edges and would kick vbn / vbp through Cgd.
xdcp  vbp vdd cap_cmim w=18.2u l=18.2u
xdcn  vbn vss cap_cmim w=18.2u l=18.2u
* min selector pull-up on gcp: 1 unit on vbp, switched by phwb; gcp at vdd outside W.
xgpu  gpu vbp vdd vdd  sg13_hv_pmos w=4u l=4u
xgpus gcp phwb gpu vdd sg13_hv_pmos w=1u l=0.45u
xgph  gcp phw vdd vdd  sg13_hv_pmos w=1u l=0.45u
* PMOS line loads (2u/4u: Vov ~0.25 V, gm_load/gm_in ~1/2), each under a current limiter
* of 6 units (3 uA, in triode at the operating point): at a phase start the lines and vmax
* rise at <= 3 uA instead of overshooting by a volt.
xpl0  b0  gcp lp0 vdd  sg13_hv_pmos w=2u l=4u
xpl1  bb0 gcp lp1 vdd  sg13_hv_pmos w=2u l=4u
xpl2  b1  gcp lp2 vdd  sg13_hv_pmos w=2u l=4u
xpl3  bb1 gcp lp3 vdd  sg13_hv_pmos w=2u l=4u
xplm0 lq0 vbp vdd vdd  sg13_hv_pmos w=4u l=4u m=6
xplm1 lq1 vbp vdd vdd  sg13_hv_pmos w=4u l=4u m=6
xplm2 lq2 vbp vdd vdd  sg13_hv_pmos w=4u l=4u m=6
xplm3 lq3 vbp vdd vdd  sg13_hv_pmos w=4u l=4u m=6
* pair-enable switches (triode at <= 3 uA: a few mV)
xpsw0 lp0 pe0b lq0 vdd  sg13_hv_pmos w=2u l=0.45u
xpsw1 lp1 pe0b lq1 vdd  sg13_hv_pmos w=2u l=0.45u
xpsw2 lp2 pe1b lq2 vdd  sg13_hv_pmos w=2u l=0.45u
xpsw3 lp3 pe1b lq3 vdd  sg13_hv_pmos w=2u l=0.45u
* min selector followers: source gcp, gate the line; the lowest line conducts the pull-up.
* Wide and short, body in their own n-well at gcp: Vsg ~0.7 V, so the winning line sits at
* vdd - Vsg(load) - Vsg(follower) ~ vdd - 2 V, above vn + Vdsat of the winning input.
* Drain switches: phw (no current outside W), pe0/pe1 (pair enable: a pair with no selected
* row has no sink or source and runs to a rail; its followers must not select it), and on
* the bb lines wrb (cut in the write, so the b line of the written row is the diode).
xpf0  fp0 b0 gcp gcp  sg13_hv_pmos w=4u l=1u
xpf1  fp1 bb0 gcp gcp  sg13_hv_pmos w=4u l=1u
xpf2  fp2 b1 gcp gcp  sg13_hv_pmos w=4u l=1u
xpf3  fp3 bb1 gcp gcp  sg13_hv_pmos w=4u l=1u
xpfs0 fp0 phw fr0 vss  sg13_hv_nmos w=1u l=0.45u
xpfe0 fr0 pe0 fsk vss  sg13_hv_nmos w=1u l=0.45u
xpfw1 fp1 wrb fq1 vss  sg13_hv_nmos w=1u l=0.45u
xpfs1 fq1 phw fr1 vss  sg13_hv_nmos w=1u l=0.45u
xpfe1 fr1 pe0 fsk vss  sg13_hv_nmos w=1u l=0.45u
xpfs2 fp2 phw fr2 vss  sg13_hv_nmos w=1u l=0.45u
xpfe2 fr2 pe1 fsk vss  sg13_hv_nmos w=1u l=0.45u
xpfw3 fp3 wrb fq3 vss  sg13_hv_nmos w=1u l=0.45u
xpfs3 fq3 phw fr3 vss  sg13_hv_nmos w=1u l=0.45u
xpfe3 fr3 pe1 fsk vss  sg13_hv_nmos w=1u l=0.45u
* the followers' pull-down is limited to 3 units (1.5 uA): gcp can only fall at
* (1.5 - 0.5 uA)/C, a soft start for the loads at the beginning of W and of the write
* (without it gcp drops to the lowest line at once, every load runs at its limiter and the
* lines, S and vmax overshoot by up to a volt).  At the operating point the followers carry
* the 0.5 uA pull-up and the limiter is in triode.
xfsk  fsk vbn vss vss  sg13_hv_nmos w=1u l=4u m=3
* output replica: pixel NMOS input + select, diode-connected through the select, with a
* copy of the line load (and its limiter) on gcp: it carries the winner's current, so
* vmax = winner's gate (full size: a scaled replica's Vth differs and its offset then
* moves with the tie count).
xrn   rnd vmax vn vss  sg13_hv_nmos w=1u l=1.5u
xrns  vmax phw rnd vss sg13_hv_nmos w=0.5u l=0.45u
xrnl  vmax gcp lpr vdd sg13_hv_pmos w=2u l=4u
xrnlm lpr vbp vdd vdd  sg13_hv_pmos w=4u l=4u m=6
* vmax holds its last W value outside W (the replica is off: gcp at vdd, vn parked high):
* the next W phase starts near its answer instead of a rail.
* vp parked outside L at vbn + Vsg (~1.6-1.7 V) by a PMOS follower that can only sink: a
* losing W line above its pixel's PMOS gate + |Vtp| is sunk there, the W winner's PMOS input
* (line ~1.5 V, gate >= 1.25 V) stays off, and vp rises only ~0.7 V at the start of L.
xvpf  vss vbn vpp vdd  sg13_hv_pmos w=4u l=1u
xvpl  vp  phl vpp vdd  sg13_hv_pmos w=4u l=0.45u
* ---------------- write configuration (wr) -----------------------------------------
* In the write the b line (diode side, through its follower) and the bb line (output = S)
* each carry 0.7 pF; with the line loads alone the mirror pole gm_load/C_line sits below
* the buffer's unity gain (ringing, ~1.5 us to settle).  So in wr each line gets a wide
* load in weak inversion (gm ~ I/(n Ut), 4x the line load's) on gcp, under the same
* limiter as the line load (no overshoot at the start of the write): mirror pole above the
* unity gain.  32 um^2 each, matched b against bb (their offset is written into S).
* Pedestal pre-compensation (F17): with b and bb sides equal, the buffer settles S above PD
* by ~+5.5 mV at tt (the S input is diode-connected through SP, the PD input is not: DIBL),
* and SP's turn-off takes ~-6.5 mV back: eps ~ -1 mV.  A b/bb width ratio of these devices
* is the trim for eps if a corner needs it.
* their gates (0.6 pF together) join gcp only in wr, and sit at vdd otherwise, so that
* the selector's pull-up does not have to slew them in the W phases.
xwg   gcw wrb gcp vdd  sg13_hv_pmos w=1u l=0.45u
xwgh  gcw wr  vdd vdd  sg13_hv_pmos w=1u l=0.45u
xwl0  wl0 gcw lp0 vdd  sg13_hv_pmos w=16u l=2u
xws0  b0  wrb wl0 vdd  sg13_hv_pmos w=2u l=0.45u
xwl1  wl1 gcw lp1 vdd  sg13_hv_pmos w=16u l=2u
xws1  bb0 wrb wl1 vdd  sg13_hv_pmos w=2u l=0.45u
xwl2  wl2 gcw lp2 vdd  sg13_hv_pmos w=16u l=2u
xws2  b1  wrb wl2 vdd  sg13_hv_pmos w=2u l=0.45u
xwl3  wl3 gcw lp3 vdd  sg13_hv_pmos w=16u l=2u
xws3  bb1 wrb wl3 vdd  sg13_hv_pmos w=2u l=0.45u
* ---------------- L phase -----------------------------------------------------------
* PMOS tail on vp: 4 units on vbp (2 uA), switched by phlb.
xtp   tp  vbp vdd vdd  sg13_hv_pmos w=4u l=4u m=4
xtps  vp  phlb tp vdd  sg13_hv_pmos w=1u l=0.45u
* max selector pull-down on gcn: 1 unit on vbn, switched by phl; gcn at vss outside L.
xgnd  gpd vbn vss vss  sg13_hv_nmos w=1u l=4u
xgnds gcn phl gpd vss  sg13_hv_nmos w=1u l=0.45u
xgnl  gcn phlb vss vss sg13_hv_nmos w=1u l=0.45u
* NMOS line loads (2u/8u), each over a limiter of 6 units (3 uA) on vbn, through a
* pair-enable switch (the limiters' gates stay on vbn, see the PMOS side).
xnl0  b0  gcn ln0 vss  sg13_hv_nmos w=2u l=8u
xnl1  bb0 gcn ln1 vss  sg13_hv_nmos w=2u l=8u
xnl2  b1  gcn ln2 vss  sg13_hv_nmos w=2u l=8u
xnl3  bb1 gcn ln3 vss  sg13_hv_nmos w=2u l=8u
xnlm0 lm0 vbn vss vss  sg13_hv_nmos w=1u l=4u m=6
xnlm1 lm1 vbn vss vss  sg13_hv_nmos w=1u l=4u m=6
xnlm2 lm2 vbn vss vss  sg13_hv_nmos w=1u l=4u m=6
xnlm3 lm3 vbn vss vss  sg13_hv_nmos w=1u l=4u m=6
xnsw0 ln0 pe0 lm0 vss  sg13_hv_nmos w=1u l=0.45u
xnsw1 ln1 pe0 lm1 vss  sg13_hv_nmos w=1u l=0.45u
xnsw2 ln2 pe1 lm2 vss  sg13_hv_nmos w=1u l=0.45u
xnsw3 ln3 pe1 lm3 vss  sg13_hv_nmos w=1u l=0.45u
* max selector followers; drain switches: phlb (no current outside L) and pe0b/pe1b.
xnf0  fn0 b0  gcn vss  sg13_hv_nmos w=1u l=2u
xnf1  fn1 bb0 gcn vss  sg13_hv_nmos w=1u l=2u
xnf2  fn2 b1  gcn vss  sg13_hv_nmos w=1u l=2u
xnf3  fn3 bb1 gcn vss  sg13_hv_nmos w=1u l=2u
xnfs0 fn0 phlb fm0 vdd sg13_hv_pmos w=1u l=0.45u
xnfe0 fm0 pe0b fsr vdd sg13_hv_pmos w=1u l=0.45u
xnfs1 fn1 phlb fm1 vdd sg13_hv_pmos w=1u l=0.45u
xnfe1 fm1 pe0b fsr vdd sg13_hv_pmos w=1u l=0.45u
xnfs2 fn2 phlb fm2 vdd sg13_hv_pmos w=1u l=0.45u
xnfe2 fm2 pe1b fsr vdd sg13_hv_pmos w=1u l=0.45u
xnfs3 fn3 phlb fm3 vdd sg13_hv_pmos w=1u l=0.45u
xnfe3 fm3 pe1b fsr vdd sg13_hv_pmos w=1u l=0.45u
* the followers' pull-up is limited to 3 units (1.5 uA): soft start of gcn, as for gcp.
xfsr  fsr vbp vdd vdd  sg13_hv_pmos w=4u l=4u m=3
* output replica: pixel PMOS input + select, diode through the select, NMOS load copy.
xrp   rpd vmin vp vdd  sg13_hv_pmos w=1.5u l=1u
xrps  vmin phlb rpd vdd sg13_hv_pmos w=0.5u l=0.45u
xrpl  vmin gcn lnr vss sg13_hv_nmos w=2u l=8u
xrplm lnr vbn vss vss  sg13_hv_nmos w=1u l=4u m=6
* vmin holds its last L value outside L, likewise.
* ---------------- test row (on b0 / bb0) ---------------------------------------------
* NMOS selects and PMOS selects: the pixel's.
xtsn0 b0  tseln tns vss   sg13_hv_nmos w=0.5u l=0.45u
xtsn1 bb0 tseln tnb vss   sg13_hv_nmos w=0.5u l=0.45u
xtsp0 b0  tselpb tps vdd  sg13_hv_pmos w=0.5u l=0.45u
xtsp1 bb0 tselpb tpb vdd  sg13_hv_pmos w=0.5u l=0.45u
* inputs: 10 x (series string of 10 pixel units, drawn as one device of 10x length)

xtin0s tns tstep vn vss sg13_hv_nmos w=1u l=15u
xtin1s tns tstep vn vss sg13_hv_nmos w=1u l=15u
xtin2s tns tstep vn vss sg13_hv_nmos w=1u l=15u
xtin3s tns tstep vn vss sg13_hv_nmos w=1u l=15u
xtin4s tns tstep vn vss sg13_hv_nmos w=1u l=15u
xtin5s tns tstep vn vss sg13_hv_nmos w=1u l=15u
xtin6s tns tstep vn vss sg13_hv_nmos w=1u l=15u
xtin7s tns tstep vn vss sg13_hv_nmos w=1u l=15u
xtin8s tns tstep vn vss sg13_hv_nmos w=1u l=15u
xtin9s tns tstep vn vss sg13_hv_nmos w=1u l=15u
xtin0b tnb tbase vn vss sg13_hv_nmos w=1u l=15u
xtin1b tnb tbase vn vss sg13_hv_nmos w=1u l=15u
xtin2b tnb tbase vn vss sg13_hv_nmos w=1u l=15u
xtin3b tnb tbase vn vss sg13_hv_nmos w=1u l=15u
xtin4b tnb tbase vn vss sg13_hv_nmos w=1u l=15u
xtin5b tnb tbase vn vss sg13_hv_nmos w=1u l=15u
xtin6b tnb tbase vn vss sg13_hv_nmos w=1u l=15u
xtin7b tnb tbase vn vss sg13_hv_nmos w=1u l=15u
xtin8b tnb tbase vn vss sg13_hv_nmos w=1u l=15u
xtin9b tnb tbase vn vss sg13_hv_nmos w=1u l=15u
xtip0s tps tstep vp vdd sg13_hv_pmos w=1.5u l=10u
xtip1s tps tstep vp vdd sg13_hv_pmos w=1.5u l=10u
xtip2s tps tstep vp vdd sg13_hv_pmos w=1.5u l=10u
xtip3s tps tstep vp vdd sg13_hv_pmos w=1.5u l=10u
xtip4s tps tstep vp vdd sg13_hv_pmos w=1.5u l=10u
xtip5s tps tstep vp vdd sg13_hv_pmos w=1.5u l=10u
xtip6s tps tstep vp vdd sg13_hv_pmos w=1.5u l=10u
xtip7s tps tstep vp vdd sg13_hv_pmos w=1.5u l=10u
xtip8s tps tstep vp vdd sg13_hv_pmos w=1.5u l=10u
xtip9s tps tstep vp vdd sg13_hv_pmos w=1.5u l=10u
xtip0b tpb tbase vp vdd sg13_hv_pmos w=1.5u l=10u
xtip1b tpb tbase vp vdd sg13_hv_pmos w=1.5u l=10u
xtip2b tpb tbase vp vdd sg13_hv_pmos w=1.5u l=10u
xtip3b tpb tbase vp vdd sg13_hv_pmos w=1.5u l=10u
xtip4b tpb tbase vp vdd sg13_hv_pmos w=1.5u l=10u
xtip5b tpb tbase vp vdd sg13_hv_pmos w=1.5u l=10u
xtip6b tpb tbase vp vdd sg13_hv_pmos w=1.5u l=10u
xtip7b tpb tbase vp vdd sg13_hv_pmos w=1.5u l=10u
xtip8b tpb tbase vp vdd sg13_hv_pmos w=1.5u l=10u
xtip9b tpb tbase vp vdd sg13_hv_pmos w=1.5u l=10u
.ends ext
