* ext - column current-mode max / min extractor, after "Tri-Mode Smart Vision Sensor With
* 11-Transistors/Pixel for Wireless Sensor Networks", section III, Fig. 3(b)
.subckt ext b0 bb0 b1 bb1 vn vp vmax vmin phw phwb phl phlb wr wrb tseln tselpb tstep tbase
+ vbn vbp pe0 pe0b pe1 pe1b vdd vss

* ---- COMMON-SOURCE LINES
* vn sits at vss outside W and vp at vdd outside L. The pixel selects are phase-gated, so the
* idle line is cut from every input drain; held at a rail it gives the input gates the same
* coupling in every read of its kind (sig and ref, T and C, any previous row), and each phase
* starts by the pixel inputs driving their line away from the rail, the fast direction.
xvpk  vp  phl  vdd vdd sg13_hv_pmos w=1u l=0.45u
xvnk  vn  phwb vss vss sg13_hv_nmos w=1u l=0.45u

* bias decoupling (2 pF each, MIM over the column's devices): the limiters' and tails' gate
* charge moves at every phase edge and the bias recovers in 1-2 us; with 0.5 pF the drift of vbp
* between a 4-tick and a 12-tick phase reached the VGA's cmref and its twin banks: -7.3 mV of
* vo_err at gain 4 with 0.5 pF, -0.5 mV with 2 pF (settle, tt)
xdcp  vbp vdd cap_cmim w=36.4u l=36.4u
xdcn  vbn vss cap_cmim w=36.4u l=36.4u

* ---- W PHASE
* tail: 6 units (3 uA at tt), shared by the winner and the replica; with 4 units W took 5
* ticks at ss_hot
xtn   tn  vbn vss vss  sg13_hv_nmos w=1u l=4u m=6
xtns  vn  phw tn  vss  sg13_hv_nmos w=1u l=0.45u

* min selector pull-up on gcp: 3 units (1.5 uA), for a follower pole above the line pole
xgpu  gpu vbp vdd vdd  sg13_hv_pmos w=4u l=4u m=3
xgpus gcp phwb gpu vdd sg13_hv_pmos w=1u l=0.45u

* line loads: 4u/2u, moderate inversion at ~1 uA for the line pole gm/C_line
xpl0  b0  gcp lp0 vdd  sg13_hv_pmos w=4u l=2u
xpl1  bb0 gcp lp1 vdd  sg13_hv_pmos w=4u l=2u
xpl2  b1  gcp lp2 vdd  sg13_hv_pmos w=4u l=2u
xpl3  bb1 gcp lp3 vdd  sg13_hv_pmos w=4u l=2u
* limiters: 8 units (4 uA), in triode at the operating point, equal for lines and replica
xplm0 lq0 vbp vdd vdd  sg13_hv_pmos w=4u l=4u m=8
xplm1 lq1 vbp vdd vdd  sg13_hv_pmos w=4u l=4u m=8
xplm2 lq2 vbp vdd vdd  sg13_hv_pmos w=4u l=4u m=8
xplm3 lq3 vbp vdd vdd  sg13_hv_pmos w=4u l=4u m=8
* phase and pair-enable switches between limiter and load. gcp is not pulled to vdd outside
* W, so it starts the next W phase near its last level instead of slewing down from vdd.
* The limiters' gates stay on vbp: switching them dumped charge on the bias lines.
xpwp0 lp0 phwb lx0 vdd  sg13_hv_pmos w=2u l=0.45u
xpsw0 lx0 pe0b lq0 vdd  sg13_hv_pmos w=2u l=0.45u
xpwp1 lp1 phwb lx1 vdd  sg13_hv_pmos w=2u l=0.45u
xpsw1 lx1 pe0b lq1 vdd  sg13_hv_pmos w=2u l=0.45u
xpwp2 lp2 phwb lx2 vdd  sg13_hv_pmos w=2u l=0.45u
xpsw2 lx2 pe1b lq2 vdd  sg13_hv_pmos w=2u l=0.45u
xpwp3 lp3 phwb lx3 vdd  sg13_hv_pmos w=2u l=0.45u
xpsw3 lx3 pe1b lq3 vdd  sg13_hv_pmos w=2u l=0.45u

* min selector followers: wide, body at gcp (Vsg ~0.7 V keeps the winning line above
* vn + Vdsat); drain switches phw, pe, and wrb on the bb lines (cut in the write)
xpf0  fp0 b0  gcp gcp  sg13_hv_pmos w=4u l=1u
xpf1  fp1 bb0 gcp gcp  sg13_hv_pmos w=4u l=1u
xpf2  fp2 b1  gcp gcp  sg13_hv_pmos w=4u l=1u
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
* follower pull-down limited to 6 units (3 uA): soft start of gcp
xfsk  fsk vbn vss vss  sg13_hv_nmos w=1u l=4u m=6

* output replica: pixel-size input and select (a scaled replica's offset moves with the tie
* count), diode through the select, with a copy of the line load, switches and limiter
xrn   rnd vmax vn vss  sg13_hv_nmos w=1u l=1.5u
xrns  vmax phw rnd vss sg13_hv_nmos w=0.5u l=0.45u
xrnl  vmax gcp lpr vdd sg13_hv_pmos w=4u l=2u
xrnw  lpr phwb lpq vdd sg13_hv_pmos w=2u l=0.45u
xrnlm lpq vbp vdd vdd  sg13_hv_pmos w=4u l=4u m=8

* loser ceiling: ls = gcp - Vgs; a losing line that rises past ls + Vsg (about 0.4 V above
* the winner at ss_hot) is sunk there instead of running to vdd, so the next L phase starts
* from the same line levels after 4 ticks as after 12. With 2u/1u at 0.5 uA the ceiling sat
* 0.7 V above the winner: losers 40 mV down were still rising at the end of a 4-tick W phase
* and the L read after it moved 0.4 mV by the 12th tick (settle, ss_hot).
xlsq  lsq vbn vss vss  sg13_hv_nmos w=1u l=4u m=2
xlss  ls  phw lsq vss  sg13_hv_nmos w=1u l=0.45u
xlsf  vdd gcp ls  vss  sg13_hv_nmos w=1u l=8u
xlsh  ls  phw vdd vdd  sg13_hv_pmos w=1u l=0.45u
xcc0  cd  ls  b0  vdd  sg13_hv_pmos w=4u l=0.5u
xcc1  cd  ls  bb0 vdd  sg13_hv_pmos w=4u l=0.5u
xcc2  cd  ls  b1  vdd  sg13_hv_pmos w=4u l=0.5u
xcc3  cd  ls  bb1 vdd  sg13_hv_pmos w=4u l=0.5u
* the ceiling is cut in the write: sinking the S line there moved the write's pedestal and
* the still pixel's T output (kick, ff_cold: 1.65 mV against 1.51 mV with the cut)
xccs  cd  phw cw  vss  sg13_hv_nmos w=1u l=0.45u
xccw  cw  wrb vss vss  sg13_hv_nmos w=1u l=0.45u

* ---- WRITE (wr with phw)
* Wide weak-inversion loads join gcp in the write, so that the mirror pole of the 0.7 pF
* lines sits above the write buffer's unity gain. Their gates sit at vdd outside the write.
xwg   gcw wrb gcp vdd  sg13_hv_pmos w=1u l=0.45u
xwgh  gcw wr  vdd vdd  sg13_hv_pmos w=1u l=0.45u
* bb side 18.1u against 16u on b: pre-compensates SP's turn-off pedestal (F17); S settles
* 5 to 12 mV above PD before SP opens, eps within 1.5 mV at the four corners
xwl0  wl0 gcw lp0 vdd  sg13_hv_pmos w=16u l=2u
xws0  b0  wrb wl0 vdd  sg13_hv_pmos w=2u l=0.45u
xwl1  wl1 gcw lp1 vdd  sg13_hv_pmos w=18.1u l=2u
xws1  bb0 wrb wl1 vdd  sg13_hv_pmos w=2u l=0.45u
xwl2  wl2 gcw lp2 vdd  sg13_hv_pmos w=16u l=2u
xws2  b1  wrb wl2 vdd  sg13_hv_pmos w=2u l=0.45u
xwl3  wl3 gcw lp3 vdd  sg13_hv_pmos w=18.1u l=2u
xws3  bb1 wrb wl3 vdd  sg13_hv_pmos w=2u l=0.45u

* ---- L PHASE
* tail: 6 units (3 uA); 4 units took 6 ticks at ss_hot
xtp   tp  vbp vdd vdd  sg13_hv_pmos w=4u l=4u m=6
xtps  vp  phlb tp vdd  sg13_hv_pmos w=1u l=0.45u

* max selector pull-down on gcn: 3 units (1.5 uA)
xgnd  gpd vbn vss vss  sg13_hv_nmos w=1u l=4u m=3
xgnds gcn phl gpd vss  sg13_hv_nmos w=1u l=0.45u

* line loads 16u/2u, weak inversion for a low gcn; 32u/2u on gcn did not settle the L phase in
* 4 ticks. Limiters of 8 units (4 uA), phase and pair-enable switches.
xnl0  b0  gcn ln0 vss  sg13_hv_nmos w=16u l=2u
xnl1  bb0 gcn ln1 vss  sg13_hv_nmos w=16u l=2u
xnl2  b1  gcn ln2 vss  sg13_hv_nmos w=16u l=2u
xnl3  bb1 gcn ln3 vss  sg13_hv_nmos w=16u l=2u
xnlm0 lm0 vbn vss vss  sg13_hv_nmos w=1u l=4u m=8
xnlm1 lm1 vbn vss vss  sg13_hv_nmos w=1u l=4u m=8
xnlm2 lm2 vbn vss vss  sg13_hv_nmos w=1u l=4u m=8
xnlm3 lm3 vbn vss vss  sg13_hv_nmos w=1u l=4u m=8
xnwl0 ln0 phl nx0 vss  sg13_hv_nmos w=1u l=0.45u
xnsw0 nx0 pe0 lm0 vss  sg13_hv_nmos w=1u l=0.45u
xnwl1 ln1 phl nx1 vss  sg13_hv_nmos w=1u l=0.45u
xnsw1 nx1 pe0 lm1 vss  sg13_hv_nmos w=1u l=0.45u
xnwl2 ln2 phl nx2 vss  sg13_hv_nmos w=1u l=0.45u
xnsw2 nx2 pe1 lm2 vss  sg13_hv_nmos w=1u l=0.45u
xnwl3 ln3 phl nx3 vss  sg13_hv_nmos w=1u l=0.45u
xnsw3 nx3 pe1 lm3 vss  sg13_hv_nmos w=1u l=0.45u

* max selector followers 8u/1u, body at gcn in one isolated p-well: the winning line sits 0.6 V
* above gcn (1.03 V for 1u/2u on the substrate), low enough that the winning input keeps nearly
* the replica's source-drain voltage at low PD (F16). Larger followers couple the lines' W swing
* into gcn. Drain switches phlb and pe.
xnf0  fn0 b0  gcn gcn  sg13_hv_nmos w=8u l=1u
xnf1  fn1 bb0 gcn gcn  sg13_hv_nmos w=8u l=1u
xnf2  fn2 b1  gcn gcn  sg13_hv_nmos w=8u l=1u
xnf3  fn3 bb1 gcn gcn  sg13_hv_nmos w=8u l=1u
xiso  gcn vdd vss isolbox w=14u l=12u
xnfs0 fn0 phlb fm0 vdd sg13_hv_pmos w=1u l=0.45u
xnfe0 fm0 pe0b fsr vdd sg13_hv_pmos w=1u l=0.45u
xnfs1 fn1 phlb fm1 vdd sg13_hv_pmos w=1u l=0.45u
xnfe1 fm1 pe0b fsr vdd sg13_hv_pmos w=1u l=0.45u
xnfs2 fn2 phlb fm2 vdd sg13_hv_pmos w=1u l=0.45u
xnfe2 fm2 pe1b fsr vdd sg13_hv_pmos w=1u l=0.45u
xnfs3 fn3 phlb fm3 vdd sg13_hv_pmos w=1u l=0.45u
xnfe3 fm3 pe1b fsr vdd sg13_hv_pmos w=1u l=0.45u
* follower pull-up limited to 6 units (3 uA): soft start of gcn
xfsr  fsr vbp vdd vdd  sg13_hv_pmos w=4u l=4u m=6

* output replica: pixel PMOS input and select, copy of the NMOS load path
xrp   rpd vmin vp vdd  sg13_hv_pmos w=1.5u l=1u
xrps  vmin phlb rpd vdd sg13_hv_pmos w=0.5u l=0.45u
xrpl  vmin gcn lnr vss sg13_hv_nmos w=16u l=2u
xrpw  lnr phl lnq vss  sg13_hv_nmos w=1u l=0.45u
xrplm lnq vbn vss vss  sg13_hv_nmos w=1u l=4u m=8

* loser floor: hs = gcn + Vsg; a losing line that falls below hs - Vgs is held there. Clamps
* 1u/2u keep the floor under the winning line with four tied inputs at ff_cold; 4u/0.5u and
* 2u/1u fed the winners there (vmin up to 20 mV low, tie_l_k4 -4.9 mV).
xhsq  hsq vbp vdd vdd  sg13_hv_pmos w=4u l=4u
xhss  hs  phlb hsq vdd sg13_hv_pmos w=1u l=0.45u
xhsf  vss gcn hs  vdd  sg13_hv_pmos w=4u l=1u
xhsl  hs  phlb vss vss sg13_hv_nmos w=1u l=0.45u
xcf0  cf  hs  b0  vss  sg13_hv_nmos w=1u l=2u
xcf1  cf  hs  bb0 vss  sg13_hv_nmos w=1u l=2u
xcf2  cf  hs  b1  vss  sg13_hv_nmos w=1u l=2u
xcf3  cf  hs  bb1 vss  sg13_hv_nmos w=1u l=2u
xcfs  cf  phlb vdd vdd sg13_hv_pmos w=1u l=0.45u

* ---- TEST ROW (on b0 / bb0)
* selects: the pixel's
xtsn0 b0  tseln tns vss   sg13_hv_nmos w=0.5u l=0.45u
xtsn1 bb0 tseln tnb vss   sg13_hv_nmos w=0.5u l=0.45u
xtsp0 b0  tselpb tps vdd  sg13_hv_pmos w=0.5u l=0.45u
xtsp1 bb0 tselpb tpb vdd  sg13_hv_pmos w=0.5u l=0.45u
* each NMOS input: 100 pixel-size units (F14), ten parallel stacks of ten in series. One device of
* 10x the unit length read the step with 0.946 of the pixel's gain (DC, tt), a 5% test-to-normal
* path difference; the stacks read it with 1.001 against the pixel's 0.994.
xtin0s tns tstep vn vss ext_tin
xtin1s tns tstep vn vss ext_tin
xtin2s tns tstep vn vss ext_tin
xtin3s tns tstep vn vss ext_tin
xtin4s tns tstep vn vss ext_tin
xtin5s tns tstep vn vss ext_tin
xtin6s tns tstep vn vss ext_tin
xtin7s tns tstep vn vss ext_tin
xtin8s tns tstep vn vss ext_tin
xtin9s tns tstep vn vss ext_tin
xtin0b tnb tbase vn vss ext_tin
xtin1b tnb tbase vn vss ext_tin
xtin2b tnb tbase vn vss ext_tin
xtin3b tnb tbase vn vss ext_tin
xtin4b tnb tbase vn vss ext_tin
xtin5b tnb tbase vn vss ext_tin
xtin6b tnb tbase vn vss ext_tin
xtin7b tnb tbase vn vss ext_tin
xtin8b tnb tbase vn vss ext_tin
xtin9b tnb tbase vn vss ext_tin
* each PMOS input: 10 devices of 10x the unit length; in test mode the L reads always select the
* base input, so their gain does not enter the threshold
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

* one stack of the test row's NMOS inputs: ten pixel-size units in series
.subckt ext_tin d g s b
xu0 d  g n1 b sg13_hv_nmos w=1u l=1.5u
xu1 n1 g n2 b sg13_hv_nmos w=1u l=1.5u
xu2 n2 g n3 b sg13_hv_nmos w=1u l=1.5u
xu3 n3 g n4 b sg13_hv_nmos w=1u l=1.5u
xu4 n4 g n5 b sg13_hv_nmos w=1u l=1.5u
xu5 n5 g n6 b sg13_hv_nmos w=1u l=1.5u
xu6 n6 g n7 b sg13_hv_nmos w=1u l=1.5u
xu7 n7 g n8 b sg13_hv_nmos w=1u l=1.5u
xu8 n8 g n9 b sg13_hv_nmos w=1u l=1.5u
xu9 n9 g s  b sg13_hv_nmos w=1u l=1.5u
.ends ext_tin
