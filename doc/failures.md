# Design failures

Each failure met while building Bectra: what failed, its cause, its fix. Figures are from
schematic-level runs of the bench named (signoff sim, corner named); none is from a layout.

## Plan

- **Extractor phases of 0.6 us and a 1 us write do not settle** (tie bench, every corner: 1.2 to
  1.4 us a phase; pixel_write: about 2 us for the write). Cause: the plan's timing left out the
  common-source lines vn and vp (about 1.3 pF each with the 248 input sources of the column and
  their wire), which swing about 1 V at each W/L change from a 2 uA tail, and the lines that start
  each phase from the other phase's levels; doubling the tail only reached 1.2 us. Fix: W and L
  phases of 6 ticks (1.5 us) and a write of 10 ticks (2.5 us) in `rtl/readout.sv`. Consequence:
  a C-mode row pair takes 7 us from select to decision, over the 5 us of row settle_c, which is
  listed as unmet.
- **A line pair with no selected row hijacks the extractor's selectors** (tie bench). A pair with
  no sink or source sits at a rail, so it wins every W and every L selection, and in the write its
  b line becomes the diode. Fix: line-pair enables pe0/pe1 from the readout into `ext`.
- **vn and vp must be parked between phases** (tie bench): a floating vp lets the PMOS inputs of
  losing lines feed the winning line in W (and vn in L). Fix: vn parked near 1.5 V outside W and
  vp near 1.7 V outside L by followers in `ext`; vmax and vmin hold their last value (parking them
  at a rail made the next phase overshoot by a volt).
- **The anti-blooming clamp set by a replica at bias current removes the signal** (second review,
  case S1; clamp bench at ss_hot with a replica of one RST device at 0.5 uA: PD pinned at 1.600 V,
  zero swing). Fix in `bias`: the clamp level is defined at a stated photocurrent of 30 pA: a
  near-zero-TC long NMOS diode sets about 1.2 V, the RST replica is 100 RST-sized devices at 300 pA
  each with the 10x density step (about 80 mV) taken out, and an OTA buffers vab onto 4.5 pF.
  PD at 30 pA now stops at 1.20 to 1.30 V over the corners and keeps 247 mV of swing at 85 C over a
  real 1.25 ms frame.
- **The pseudo-differential CDS lets the summing nodes' common mode move** (vga_gain: -3% at gain
  2 to -36% at gain 8): the OTA pins only its output common mode, so a bank floating on one
  summing node turns the common-mode charge into a gain error. Fix: a twin bank on the opposite
  node, switched by the same phase from cmref (driving the twins from vss clamped the floating
  node on the switch junction: +1 to +10%). The twin banks double the summing-node capacitance and
  the frozen auto-zero noise (noise bench 1.87 mV, stretch limit 1.5).
- **I mode with side A for the signal reads -alpha x intensity - threshold** and can never fire.
  Fix: in I mode side B takes both reads (now vmin_sig and vmin_ref through cb).
- **thp falling before the strobe** let the threshold and trim plates float and pick up switch
  charge (-10 mV input-referred threshold, a 0.28 mV first trim step). Fix: thp stays high
  through the strobe tick.
- **cb and az opening on the same edge** left the sampling switch's charge uncancelled between the
  signal and reference reads. Fix: cb opens one tick before az at the end of L_sig.

- **The bias lines collapsed at every select** (offset bench, tt). ext switched its limiters'
  gates (12 unit gates per line pair) from a rail onto vbn and vbp whenever a pair was enabled;
  the charge shared with the 0.5 pF of decoupling dropped vbn from 0.77 to 0.58 V and lifted vbp
  from 2.49 to 2.71 V, taking over 10 us to recover: the tails starved, the test-path gain fell
  to about 3.2 and vab sagged from 1.86 to 1.62 V over three C slots. The tie bench had missed it
  (its pair enable stayed on). Fix: the limiters' gates stay on vbn and vbp, and a series switch
  between each limiter and its load takes the pair enable (tie and pixel_write rerun at tt:
  tie errors within 0.4 mV, eps -0.94 mV).
- **The whole pair is far slower to simulate than the plan's CI table assumed** (whole3 segments
  at tt: about 15 s of CPU per simulated us with five runs on the machine; the plan budgeted 6 to
  10 minutes for a whole-pair bench). A T frame (four 9.5 us row slots and the light gap) alone
  costs about 10 CPU-minutes. The scene benches were split into segments that run in parallel,
  and the whole-pair benches (whole3, whole_c, seq, offset) were moved out of CI to make
  targets; their rows stand in the pending list.

## Blocks

- **ext: L phase drew 120 uA.** An inner node named `gnd` is ngspice's global ground. Renamed.
- **ext: winning line at 0.64 V, vmax 30 mV low.** The selector followers with their body at vdd
  dropped 1.4 V. Own n-well at the common source, sized 4u/1u.
- **ext: very slow W loop.** A placeholder l=1000u device put 5 pF on the load gate. Removed; the
  write loads join the gate only in the write.
- **ext: k = 4 tie error of 5.4 mV.** A half-width output replica's threshold offset changes with
  current density. Full-size replica.
- **ext: 10 to 14 mV DC error.** The replica's current limiter was smaller than the lines'; their
  triode drops differed. Equal limiters.
- **ext: write ringing, then S overshooting by 1 V.** The mirror pole sat below the write loop's
  unity gain. Wide weak-inversion loads join in the write.
- **photodiode model: PD discharged with no light.** The kit's dantenna diode leaks 110 pA at
  27 C and 410 pA at 85 C at 1.4 V. The bench photodiode is an hv NMOS diffusion junction now
  (about 28 fF, 0.25 pA at 85 C).
- **bias: vab took 0.5 ms to settle** with a replica at the pixel's own 30 pA density. Replica at
  10x density with the clamp level lowered to match, plus a power-up boost.
- **bias: vab below the clamp level at ss corners.** One 1:167 long/narrow PMOS mirror did not
  track; two mirrors of whole units.
- **ls_rst: vab bump of 22 mV at ff_cold** with 3 pF of decoupling; 4.5 pF.
- **vga: +1.9% gain error at gain 1** from signal-dependent switch charge; full dummies
  overcompensated (-2.2% at ff_cold). Minimum-size switches plus a half-width PMOS dummy.
- **vga: -2.8% at gain 8, ss_hot.** cmref from one long diode at 0.5 uA (about 400 kOhm) left a
  150 to 200 ns tail. 1 uA into two stacked weak-inversion diodes with 4 units of decoupling.
- **comp: offset sigma about 5.6 mV** (9 seeds) with a 12 um2 input pair, too close to the 6 mV
  budget. 24 um2 pair and larger latch devices: 4.5 mV over 12 seeds at tt.
- **tsrc: settling 0.78 us** (limit 0.5) with long units and the ends lumped: the string is a
  distributed RC line kicked by the 100 fF load. Smaller units; w=0.5u l=0.8u then settled in
  0.2 us but its LSB sigma was 0.53% (3 sigma over the 1% limit). Final units w=1.4u l=1.1u
  (about 253 Ohm, 4.9 uA in test mode only). Lumping the units below the base tap was rejected:
  the end resistance and the sheet follow different temperature coefficients, so long lumped
  resistors would miss their units by up to 3% at the corners.

- **vga: trim step 0.28% short** (trim bench, tt). Two causes: the bench's 1 kOhm vref source
  drops 1.19 mV under the divider's 1.19 uA (-0.12%), and the half-channel PMOS dummies of the
  input switches left the NMOS's level-dependent charge, raising the gain (+0.16 to +0.19% at gain
  4). Fix: dummies l = 0.55 um; vref in the trim and gain benches through 10 Ohm and 5 pF, for the
  chip's buffered reference. At tt, ss_hot and ss_cold the trim reach now misses +-24 mV by 1 to
  8 uV; at ff_cold the trim and threshold paths deliver about 1% less charge per volt than the
  sampling path (cause not found).
- **vga: step scatter of +-30 to +-80 uV** was numerical (reltol 1e-4 on 1.3 V nodes); the trim and
  gain benches carry their own reltol 1e-5.
- **vga: gain read inside the strobe tick 10% low.** The comparator's kick-back moves the VGA
  outputs at the strobe; the benches read at the end of W_ref. The kick-back itself is open.

- **I mode: vout saturates at gain 1 near 0.9 V of intensity** (whole3 I segment, tt): the
  architecture gives intensity a 1.4 V swing, but the VGA's differential output swing at gain 1
  ends near 0.9 V (after the 160 mV threshold charge), so the 1.0 and 1.3 V exposures read low
  (888 and 932 mV for 987 and 1238 mV). Events are right. Open: a wider output stage or an I-mode
  gain of 1/2.
- **Whole pair: the VGA output stayed flat in I mode** in the first whole-pair run (whole3 I
  segment, tt, 23 wrong outcomes) - with the bias-line collapse above; after the ext fix the
  same segment gives the events right.

- **ext: phase-gated selects alone made the lines swing rail to rail.** With the selects gated
  by phase and vn, vp floating, losing lines ran to vdd in W and near 0 V in L, and losers with
  falling drains shifted the tail's split: at tt, 8-tick phases settled in 1.40 us (W) and 2.0 us
  (L), and 3-tick reads were off by 14 to 16 mV on ties (tie bench). Fix: loser clamps that sink
  a losing line about 0.5 V from the winner (referenced to gcp and gcn).
- **ext: floating vn and vp make a read depend on the previous row.** In W_sig vp still held the
  previous row's level, in W_ref this row's: a still pixel read -7.2 mV at tt after a row 0.15 V
  darker (kick bench). Fix: vn held at vss outside W, vp at vdd outside L. This also removes the
  I-mode dark-row case (V1): vp starts every L phase at vdd.
- **ext: gcp pulled to vdd outside W made vmax overshoot 0.3 to 0.4 V** at every W start. Fix:
  gcp and gcn keep their level, and phase switches cut the loads. Settling at ss_hot went from
  0.97 / 1.13 us to 0.79 / 1.01 us (W / L).
- **ext: 2 uA tails were too slow** (L 1.34 us at ss_hot); 3 uA tails. 2 uA selector pull-ups
  took the column to 7.1 uA at tt; 1.5 uA. Limiters of 5 units made settling worse (1.24 / 1.69
  us at ss_hot) and 8 um wide loads broke the ties: not kept.
- **ext: 3-tick phases not reached.** The shortest phases that settle to 0.5 mV at ss_hot are W 4
  and L 5 ticks (0.79 and 0.98 us); the C slot is 22 ticks (5.5 us) and settle_c stays over its
  5 us (listed). A tail boost in the first tick of a phase, the next means, is not tried.
- **pixel: S at 100 fF let the read kick PD three times as far as S** (W_sig: PD 36 mV, S 11.5 mV;
  PD - S = -19 mV in L_ref at tt, kick bench), the L11 case of the whole pair. Fix: S 59 fF and a
  32 fF cmim on PD; the kicks now agree within 1 to 3%. With S at 100 fF the pedestal also spread
  3.3 mV over the corners against a 3 mV window; at 59 fF the SP injection tracks the buffer's
  offset (2.7 mV) and a b/bb write-load ratio of 18.1/16 centres it.
- **thref: the trim rows met only at exact equality, with one enable for both columns** (F4,
  L6, V3, V4: -23.993 / 23.999 / 3.20007 mV at tt). Fix: 17 levels per column with its own
  enable, 3.111 mV a level (7:18 of a threshold code), two branches of equal units under a common
  top: -24.888 / +24.887 / 3.1117 mV at tt, at least 2.6% margin at every corner.
- **thref: 375 rppd units** (2969 circuit equations with the muxes) drove the Newton storm of the
  review. The two branches need 77 units (1180 equations).
- **vga: at ff_cold the trim steps shrink toward the lowest taps** (3.058 mV for -8 to -7, 3.116
  mV for -1 to 0, trim bench): the summing node sits 12 mV higher at level -8 than at -1, while
  the trim tap is exact to 0.1 uV. This is the 1% shortfall of trim charge at ff_cold noted above;
  cause in the VGA, open. The rows are met with margin.
- **Whole pair, C mode: a flat pair read 35 to 45 mV of contrast** (whole3 C segment, tt), first
  in column 0, then, with the left side mended, 34 to 42 mV in column 1: the node pd<r>1 + S(r,0)
  is kicked by the reads of both columns, but pd<r>0 + S(left) and pdr<r> + S(r,1) only by one,
  because the bench's neighbours had their inputs as static gate loads; the read kicks grew with
  vn and vp held at the rails. Fix (bench): the left neighbour's S inputs and the right
  neighbour's PD inputs are read with their row on stand-ins of columns -1 and 2 whose lines
  follow columns 0 and 1.
- **Whole pair, I mode: vmin stops near 0.5 to 0.66 V** (whole3 I segment, tt: 248 mV above PD at
  1.3 V of exposure, 54 mV at 1.0 V), so F16 misses; the replica's NMOS load runs out of headroom.
  Open.
- **Whole pair, I mode: a dark row reads about 130 mV of intensity** (whole3 I segment, tt: 245
  and 192 mV at the pixel nodes for 100 and 50 mV of exposure, the chain reading the nodes
  faithfully). vp parks at vdd and falls to PD + Vsg in an L phase, which pulls the winning PMOS
  input's gate (PD) down by about 10% of the fall; in a W phase vn rises from vss and pulls PD up
  (+71 mV at the reset level). Intensity was vmax_ref (a W read) less vmin_sig (an L read), so the
  two kicks added. Fix: the I-mode reference read is an L phase too (vmin_ref through cb, side A
  idle, the cx switch and its control removed); the kicks now differ only by about 10% of the
  intensity. Same scene after the fix (tt, schematic, by hand): 103.8 and 51.1 mV at the nodes,
  events right.
- **Test mode reads about 30 mV less contrast than the test source applies** (seq, tt: VGA output
  -119.5 mV at code 16 of the half-LSB ramp, about -5 mV expected, and a slope of 15 to 17 mV a
  code against 10), and the first slot after priming trips at once (+9.5 mV at code 14). Cause not
  found; the test row's inputs (about 1.5 pF of gate each) hang on the test source's taps through
  the tap tree while vn and vp now swing from the rails. Open (L3, Q4).

- **vmin does not follow PD below about 0.6 V** (F16, I mode). In the L phase the winning line
  sits one follower Vgs (1.03 V, xnf 1u/2u at 1.5 uA) above gcn (0.81 V, loads 4u/4u through
  their limiter): 1.84 V, while the winning PMOS input's source vp falls to 1.94 V at PD 0.3 V,
  so the input goes into triode. `make l_floor` (L phase held, PD ramped, one column with the
  rows124 loads, tt, schematic): vmin - PD is +12.6 mV at PD 0.67 V, +220 mV at 0.3 V and +306
  mV at 0.2 V. The same deck on edited copies of ext, not in the tree: with followers of 8u/1u,
  +1.1 mV at 0.67 V and +49.7 at 0.3 V (line 1.63 V). With followers of 8u/1u and line loads and
  the replica's load of 8u/2u (gcn 0.70 V, line 1.50 V): +2.0 mV at 0.56 V, +12.7 mV at 0.3 V,
  +39.6 mV at 0.2 V; the tie bench with it at tt meets every tie row (L ties 0.16-0.70 mV, L
  settling 0.80 us against 0.88). It still misses F16's 10 mV at 0.3 V and was not taken.
- **The winning input's select sat in triode while the replica's was saturated** (F16, the
  rest of the floor). A pixel's PMOS select, with its gate at vss, needs about 1.48 V on its
  source to pass 1.5 uA, so the winning input's drain cannot fall below that. With the line at
  1.50 V (the resizing above) or 1.65 V (the same at ss_cold) the select runs in triode and the
  input keeps only 0.19 V of source-drain voltage at PD 0.3 V (tt), while the replica's select
  drains to vmin and stays saturated (0.30 V). The winner needs more gate drive for the same
  current, so vmin reads high. Both selects saturate only with the line near 1.2 V, so the line
  had to come down by about 0.3 V at every corner. Fix: the max selector's followers (8u/1u) sit
  in one isolated p-well with their body on gcn (kit isolbox), which takes the line from
  gcn + 1.03 V to gcn + 0.62 V; line loads and the replica's load are 16u/2u; the loser floor's
  clamps are 1u/2u. The winning line at PD 0.3 V is now 1.28 V at tt and 1.42 V at ss_cold, and
  the winning input keeps 0.26 V against the replica's 0.30 V (tt).
  `signoff sim benches/long.toml l_floor` at each corner (schematic), vmin - PD at PD 1.55, 0.67,
  0.3 and 0.2 V: tt -4.2, -0.7, +2.8, +7.8 mV; ss_hot -5.2, -2.2, +3.2, +13.6 mV; ss_cold -3.6,
  0.0, +5.8, +18.8 mV; ff_cold -4.0, -0.3, +2.7, +5.4 mV (before: +220, +361, +393 and +98 mV at
  0.3 V). The 0.2 V stretch figure is met at tt and ff_cold only.
- **Larger followers on the substrate made the L phase ring** (tie bench, tt and ss_hot, edited
  copies of ext). Followers of 16u/0.5u or 32u/0.5u with loads of 32u/2u or 64u/2u gave the low
  line, but their channel charge lifts the floating gcn while the lines rise in W, and the next L
  phase crashed the lines to the floor and settled in 1.06 to 2.0 us. Loads of 32u/2u or 32u/4u
  with the isolated followers settled in 1.09 to 1.69 us. Fix: 16u/2u loads and 8u/1u followers,
  with the isolated well doing the rest (L settling 0.82 to 0.98 us over the four corners).
- **The loser floor fed the winning lines** (tie bench, ff_cold). With the winner 0.62 V over
  gcn, the floor's clamps at 4u/0.5u or 2u/1u sourced current into the winning lines, most with
  four tied inputs (tie_l_k4 -4.9 mV at 2u/1u; l_floor -19.5 mV at PD 1.55 V at 4u/0.5u). Fix:
  clamps of 1u/2u (tie_l_k4 -0.79 mV). A trial at 1u/4u stopped at ff_cold with 'timestep too
  small' in the isolbox's reverse-leakage diode (dinrevl), a risk to watch in the long benches.
- **A dummy pair-enable switch in the replica's load path made vmin 3.5 mV higher at every
  PD.** It matched the replica's source drop to the lines', but then the replica's load, with
  vmin on its drain, carries 3.5% less than the winner's at PD 0.3 V (channel-length modulation
  at l = 2 um). Without the switch the two effects largely cancel. Not kept.
- **kick_still misses by 0.05 mV at ff_cold** (kick bench: 1.549 mV against 1.5; 1.06 before).
  The W reads of the still pixel sit 6.5 mV (signal, inputs tied) and 5.3 mV (reference, S 2.8
  mV above PD) above the higher input, so W contributes +1.26 mV. The L reads used to differ by
  0.62 mV the other way (soft selection between inputs 6.4 and 3.5 mV apart), which hid it. The
  sharper L selection now differs by 0.02 mV. Clamp sizes from 1u/2u to 2u/1u and a halved floor
  bias moved the figure between 1.43 and 1.58 mV. Open: the W selector's near-tie offset.
- **Column current 7.01 uA at ff_cold against the 7 uA budget** (tie bench, bench current less
  its 1 uA bias; 6.86 uA before). The lines now swing further between their L and W levels (the
  winning L line is at 1.28 V instead of 1.84 V at tt); the increase has not been broken down.
  Open.
- **The l_floor deck did not start at ff_cold** (operating point with the L phase on). The deck
  now ramps the supplies, starts the L phase at 4 us and caps the step at 10 ns.

## One threshold from end to end

Figures from the cds bench (the whole pair, test path, PWL pins, no readout logic) at tt unless
said otherwise, schematic.

- **The comparator kicked the VGA outputs by 1.49 V of common mode.** cds on the comparator
  before its preamplifier: the StrongARM's tail step reached the VGA outputs through its input
  pair's Cgs, the threshold taps moved 187 to 201 mV in the decision, and the differential move
  was 12 to 18 mV input-referred. Fix: a preamplifier with a static tail (1.5 uA from three vbp
  units) in front of a small StrongARM; cds then reads a 31.9 mV common-mode step and taps moving
  4 to 6 mV (comp_kick, one comparator on a real VGA and thref: 18.8 mV and 67 uV at tt, 15.7 mV
  and 67 uV at ss_hot).
- **The preamplifier slowed the VGA.** Its always-on input pair (12u/4u, Cgs and the Miller term
  through its gain of about 11) loads each VGA output: the settle bench's vo at the end of W_ref
  moved from -1.2 mV without the comparator to -24.3 mV with it, and cds's 4-tick slots stopped
  following the code (vo -130.4 and -129.9 mV at codes 15 and 17). The first preamplifier's
  StrongARM pair (4u/1u) also lifted the preamplifier's outputs by 0.65 V at the clock, above its
  own tail, and plain diode loads gave too little gain against the latch's offset; the sizes
  beside the devices are the ones that mended those.
  Fix: bootstrapped PMOS source followers (own n-well on the source) and NMOS level-down
  followers in front of the preamplifier, about 1 fF of load per side (160 fF before); the
  comparator's current is 4.0 uA and its offset sigma 5.0 mV over 7 samples at tt (budget 6).
- **The VGA's NMOS shunts overlapped the plate gates** (trim bench, tt): with the shunt on cab,
  the untrimmed threshold read 38.76 mV. The shunts are PMOS gated by the phase itself, on only
  below about 0.75 V, so they break before the plate gates make: 39.93 mV.
- **The whole pair became 2.5 times as expensive** (clean-clone CI run of e8c34c9, whole3 at tt:
  I segment 3258 CPU-s, C 2724, against 1319 and 1010 before). Cause suspected, not measured: the
  test row's 360 stack devices and their internal nodes, with the comparator's followers. whole3
  moved to benches/long.toml so that CI stays inside 120 minutes; main_tt is listed.
- **Benches timed out under CI's load.** signoff's default time-out (30 minutes of wall time)
  stopped vga_gain, tie and kick at ss_cold in a clean-clone run with ten ngspice processes on
  eight cores. Every deck bench now has a 90-minute time-out, and cds runs in CI at tt and
  ss_hot only.
- **The comparator decided on its own clock edge while ca opened.** The strobe now rises on the
  strobe tick's falling edge, 125 ns after ca (cb in I mode) opens, and falls with the tick
  (readout, and every PWL bench that copies its timing).
- **The test row read the step with 5% less gain than a pixel.** Each NMOS test input was ten
  devices of ten times the pixel's length: same W/L, but not the pixel's short-channel
  behaviour. DC sweep of ext in W, tt: vmax follows a pixel's PD with 0.994 and the test step
  with 0.946 (2 mV at 40 mV of threshold, all of it test-path minus normal-path). Fix: ten
  parallel stacks of ten pixel-size units, 1.001. The PMOS test inputs keep their long devices:
  in test mode the L reads always select the base input.
- **The bias lines drift at every phase edge and cmref follows them** (settle bench, scratch
  variants at tt): ext's limiters and switched sources move vbn up 6 to 11 mV and vbp down 5 to
  9 mV within each 4-tick phase, cmref (PMOS units on vbp) follows, and the twin banks sample it
  at different levels in the signal and reference phases: about -8 mV of vo at tt. Fix: ext's
  bias decoupling from 0.5 to 2 pF on each line, which removes 7.3 of the 8 mV at tt but only
  2.8 mV at ss_hot. Steering the switched sources into a dump would cost 3 to 20 uA against
  ext's 7 uA budget.
- **Near-tie lines creep** (settle bench): a line whose input is a few mV from the winner's is a
  high-impedance node on about 0.6 pF and ramps 15 to 20 mV a tick for microseconds, and the read
  follows through the input's drain dependence. The W-phase loser ceiling now sits about 0.4 V
  above the winner (xlsf 1u/8u) and is cut in the write; the worst read against its 12-tick value
  is 0.20 mV at ss_hot (0.48 before) and 0.83 mV at ss_cold, against the plan's 0.06 mV. More
  tail current and shorter loads did not help.
- **The twins' off switches sat on different nodes** (M1). The sampling switches are now
  series-shunt-series with the middle node held on cmref, twins identical. The hold case of the
  vga_gain bench (200 mV on an open input while its bank floats) reads 0.009 mV on the old cell
  as on the new, so M1's 4.9 mV of plate difference does not come from the off switch's
  coupling alone.
- **KLU cannot start the whole pair without the readout logic.** With PWL pins, KLU at pivrel
  0.5 fails the operating point and its transient fallback (isolbox diode); with `uic` and a
  50 ns maximum step it stops at 18.40 us, 150 ns into an L_sig, with 'timestep too small' in
  the isolbox's reverse diode of column 1, at the same point of the slot where the offset bench
  stopped with Sparse and 50 ns. gcn itself stays between 0.66 and 1.47 V there. cds runs with
  Sparse and a 5 ns maximum step: 45.9 CPU-s per simulated us, 348 CPU-s a busy slot. Open.

## The threshold path in the pair's own drive

Runs of benches/pairseq.py (signoff sim, schematic): both columns' VGA and comparator with the
bias block, thref and the pair's ls_up, driven by the readout's C-mode or test sequence recorded
from rtl/readout.sv in Icarus.

- **The trim reach fell short in the readout's sequence** (trim_pair on 50 kOhm sources, ff_cold:
  -21.86 / +23.51 mV against 24, level-0 threshold 46.1 mV). Cause: at the edge that ends L_ref,
  cb opened on the clock edge on which ca and thp closed. Through the level shifters the two
  edges overlap, so side B's bank was still connected when side A's plate and the threshold and
  trim plates stepped and kicked the summing nodes; part of that charge went into side B's
  reference sample. The trim bench's PWL controls open one switch 2 ns before the next closes,
  which hid it. Fix: rtl/readout.sv closes ca, cb and thp on the falling clock edge half a tick
  into their phase; they still open on the rising edge. Then -24.48 / +24.34 mV at ff_cold,
  level-0 threshold 39.8 mV (before the input caps below).
- **The VGA gain depended on what drives vmax and vmin.** Without the caps below, with the
  readout's sequence through ls_up at tt, the gain error at gain 1 / 2 / 4 / 8 read +3.0 / +1.8 /
  +0.8 / +0.6 % on a 50 kOhm source with no capacitance (a gain plan of the trim_pair deck, run
  by hand) and +3.8 / +2.2 / +1.3 / +2.0 % on the columns' own ext (gain_col); before the readout
  change ext gave +2.4 / +1.6 / +0.7 / +1.3 %. Cause: the sampling switches open on a node with
  only a few fF, so their channel charge splits by whatever drives it, and ext releases its
  outputs on the same clock edge (vmax falls about 170 mV within 5 ns of the ca pin's edge).
  Fix: 4 cmim units to vss on each VGA input (cells/vga.sp). Then -0.5 / -0.3 / -0.2 / -0.0 % on
  the 50 kOhm source and -0.1 / +0.0 / -0.2 / -0.1 % on ext at tt; 8 units gave -0.6 / -0.3 /
  -0.3 / -1.0 % on ext. Neither a PMOS-free switch nor outer gates a few inverter delays after the
  plate gates changed the figure on the 50 kOhm source.
- **A bench source that steps on the sampling edge.** The first cut of trim_pair stepped its
  50 kOhm sources to the reference level at the reset phase's first tick, the edge on which cb
  opens; behind ls_up's 1.5 ns the bank sampled part of the step (gain error -17 % at gain 1, a
  threshold 20 mV high). The sources now step in the reset's second tick.

## Layout

- **LU.a in column 1's n-wells** (kit DRC, first draw of the group). Column 1's part of a PMOS
  row started without a tap, because the tap spacing was counted on from column 0's part, and
  its own n-well then had no tie within 20 um of its first device. Every well part now starts
  with its own tap.
- **M4.d at two capacitor pads.** Where a capacitor's pad lay next to its Metal3 track, the
  Metal4 stub between them was under the minimum area. Stubs are at least 0.75 um long.
- **A size that differed from the cells left no GDS and no error.** The script stopped with
  SystemExit, which KLayout's -r takes as a clean exit (status 0). It raises RuntimeError now,
  which fails make.
- **Flat-field offset over the stretch row at ff_cold** (flat, extracted group, 12 samples:
  13.38 mV at 3 sigma against 10; tt 9.04, ss_hot 5.12, ss_cold 8.17). The four reads average
  -5.0 to -8.0 mV over the samples: between the reset level and a signal 163 mV under it, vmax
  follows PD with a gain of 1.026 and vmin with 0.985 (sample 1, column 0), so the CDS leaves a
  part of a flat field's drop as contrast. Not mended yet; the row is printed as missed.
- **NW.e1 around the isolbox** (kit DRC, 16 markers). The ThickGateOx cover first drawn over the
  whole isolbox put the ring's N+ tap under thick oxide, where NWell must enclose it by 0.62 um;
  the kit's ring keeps 0.24 um. ThickGateOx now stays inside the ring, over the followers' row.
- **No LVS and no extraction of the group with its isolboxes.** signoff's netlist reader has no
  isolbox device and refuses the schematic, and the kit's deck leaves the isolbox's nBuLay
  terminal on a net of its own, where the schematic has vdd. Magic extracts no isolbox. Not mended:
  both are outside the project.

- **T mode: the column's threshold reads about 13 mV high** (whole3 T segment, tt, schematic,
  by hand, the extractor before its L-phase change). The extractor's own difference is right
  ((vmax - vmin) at the signal less at the reference: 102.2, 46.7, 46.8 and 34.3 mV for 99.2,
  44.6, 46.6 and 34.3 mV at the pixel nodes), but the VGA output at the strobe sits 10.7 to 13.3
  mV (input-referred, gain 4) below 4 x that difference less the 160 mV of threshold, so the
  +-46 mV steps do not fire. Per read, the L_ref step of the output is 8 to 11 mV low and the
  W_ref step 31 to 53 mV low (output). The trim bench (the VGA alone, vmax and vmin static)
  reads the threshold at 40.0 mV. Replaying the recorded vmax, vmin and the VGA controls of the
  same run onto both columns' VGA, thref and comparator (ideal sources) gives about 7 mV of the
  13: during W_ref the summing nodes' common mode rises 17.7 mV and the floating side-B plate
  (bb, on xb) follows by 8.8 mV where its twin (bbd, on xa) follows by 13.7 mV, which leaves a
  differential charge. Delaying the replayed vmax and vmin by 10 ns against the controls made
  the error larger (strobe 9: -235 mV against -190 mV, -159 expected), so the extractor's
  outputs moving while the sampling switches open is not the whole cause. Open.

## Logic and benches

- **d_cosim ran the readout at twice the clock.** An adc_bridge with separate low and high
  thresholds gives X in between, and 0 -> X -> 1 is two rising edges in Verilog. One threshold.
- **Whole-pair bench: the operating point failed** (timestep too small) with the supplies on at
  t = 0. The whole-pair bench ramps every supply from 0 in 1 us.
- **Whole-pair bench: XSPICE's truncation tolerance at 7** (ngspice's `xtrtol`, which is 1 by
  default with XSPICE devices) made the power-up stop with 'timestep too small'; 2 is used (see
  the simulation cost below). KLU, at pivrel 0.5, is kept.
- **Test mode had no priming** (L2: the first ramp tripped at its second slot). Ten one-tick az
  pulses run after every start and mode entry, test mode included.
- **C mode missed an edge between rows 1 and 2** (L8): fixed pairs never read (1,2). Pairings
  alternate frame by frame with a reset schedule that starts both rows of every read pair together.
- **The scorer read the rows from the selects**, which are now off at the strobe; it reads
  ev_row. It sampled the signal read at az's fall, which now comes one tick into the reset; it
  samples where cb falls (score.py, seqcheck.py, thresh.py).
- **Scene light was 2 to 4% too strong**: the current was divided by the light window less the
  ramp edge. A first edge scene lit row 2 only, which is also an edge inside pair (2,3).
- **Bright patches sat 0.15 to 0.3 V under the clamp** (L9): the scenes lit them with tens of nA.
  The gap's charge now takes a patch to the nominal clamp, and the photocurrent it would have over
  a real 1.25 ms frame (at most 300 pA) runs through the read.
- **Scene segments over the plan's simulated time.** With 22, 30 and 21-tick slots, whole3_i
  runs 45.2 us (plan 40), whole3_t 100.4 (100), whole_c_t 117.9 (100) and whole_c_c 57.4 (50);
  listed in signoff/pending.

- **Scene steps read 9 to 11% small** (whole3_t in CI: +46 and -46 mV steps at 40.9 and 42.8
  mV). The scenes took the PD node as 68 fF and S as 63 fF; `make pd_cap` (an .ac of the pixel, tt,
  schematic) gives 73.4-74.7 fF for PD (1.6 to 1.25 V) and 73.9-74.0 fF for S through MOD. Both
  are now 74 fF; the C edges of whole3_c then measure 101.6-111.0 mV at the pixels for 100 mV
  intended (signoff sim whole3 at tt, schematic).
- **whole3_t stopped at 79.26 us** ('timestep too small', after a singular matrix at an internal
  node of a PMOS in the thp level shifter) once the scene's light follows the 74 fF nodes; the
  run before, with the smaller light, went through. A copy of the same deck, run by hand with
  XSPICE's truncation tolerance at 1 (no `xtrtol=2`), went through at 48 CPU-s per simulated us
  against 31, with 2 wrong outcomes: the +46 and -46 mV steps (44.6 and 46.6 mV at the pixels)
  do not fire, so the untrimmed threshold sits above 46.6 mV. Not mended yet.

- **Flat bench: the first frame read -1.30 V of contrast** (flat, tt, extracted group, supplies
  ramped from 0 in 1 us). vbp carries the gates of both columns' PMOS limiters, loads and tails,
  several pF, and the bench's 0.5 uA took it from 3.18 to 2.50 V over 10 us, so the first reads
  ran on a falling bias. The bench now starts from the operating point (which ngspice reaches by
  its transient fallback only).
- **Flat bench: the first slot after the operating point read 15 mV** against about -3.5 mV in
  the slots after it: W_sig started from gcp's operating-point level, and vmax settled 21 mV
  high. A prime (an exposure reset, an L and a W phase) now stands for the column's previous
  slot, which the product masks.
- **Flat bench: a signed figure could not be judged.** With four samples at tt the worst reads
  sat between -8.2 and -3.1 mV, so mean - 3 sigma reached -11.9 mV against a row with a max of 10
  only, which signoff refused as met by its sign alone. The figure is the magnitude of the worst
  read.

- **The planted bias fault stopped applying** (clean-clone CI of 5b5f8da: 'patch exited with 1').
  Its patch held the bias cell's old line numbers and comments, which the comment pass changed.
  Fix: the patch is regenerated against the present cell; CI caught it as a failed check.

## Simulation cost of the whole pair

Measured on 10 us of the whole3 C scene at tt (schematic, one thread, landed readout), unless
said otherwise; CPU-s are ngspice's own analysis time.

- **The whole pair cost 25 CPU-s per simulated us** with KLU at pivrel 0.5 and the stdcell
  buffers on the readout's outputs. The buffers were replaced by the pins' 1 kOhm source
  impedance with 1 ns bridge edges, and XSPICE's truncation tolerance was raised from 1 to 2
  (`set xtrtol=2`): 20.6 CPU-s per us. xtrtol 2 moved no VGA output at a strobe by more than
  0.1 mV input-referred (four strobes, two columns).
- **The test source's rppd string is half the cost.** With its 1280 units as ideal resistors
  (a measurement only) the 10 us took 142 CPU-s and 8041 Newton iterations, against 340 CPU-s
  and 14986 iterations. Cutting the string does not help: a two-level string of 98 equal units
  (52 fine units across 4 coarse ones, every ratio still a ratio of unit counts) met its LSB,
  INL and settling rows at every corner but took 28021 iterations for the same 10 us (units of
  38 um) and was slower still with 5 um units; with ideal resistors in the same topology it was
  as cheap as the ideal long string. Tying the string to vss when the source is off, or cutting
  the test row's gates from it, changed nothing. Cause not found (the parallel loop of R3_CMC
  devices is the one difference left); the 1280-unit string is kept.
- **Leaner level shifters** (six devices, outputs from the latch) saved 9% of the CPU time on the
  same 10 us but gave slower, unequal output edges; not taken.
