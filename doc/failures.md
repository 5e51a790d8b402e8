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
  Fix: in I mode side B samples vmin_sig (cb) and takes vmax_ref through cx.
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

## Logic and benches

- **d_cosim ran the readout at twice the clock.** An adc_bridge with separate low and high
  thresholds gives X in between, and 0 -> X -> 1 is two rising edges in Verilog. One threshold.
- **Whole-pair bench: the operating point failed** (timestep too small) with the supplies on at
  t = 0. The whole-pair bench ramps every supply from 0 in 1 us.
- **Whole-pair bench: XSPICE's truncation tolerance at 7** (ngspice's `xtrtol`, which is 1 by
  default with XSPICE devices) made the power-up stop with 'timestep too small'; left at 1. KLU
  halves the CPU time of the whole pair and is kept.
