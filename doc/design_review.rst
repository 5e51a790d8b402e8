Design review
=============

The plan (architecture revision 3) was reviewed by reviewers who had only the specification and
the plan; the findings F1 to F17 are theirs. A second review of the plan added the cases S1 to S4.
The changes made while building it (phase lengths, line-pair enables, the VGA's twin banks and
I-mode side, the clamp at a stated photocurrent, the fixed C-mode pairs) were reviewed once more by
a reviewer who saw only the specification, the plan and doc/interfaces.md: findings R1 to R7.
The review of the first landing gave L1 to L11 and the review of the plan's revision 4 V1 to V7;
the changes made while building revision 4 (4-tick phases, vn and vp held at the rails, loser
clamps, the pixel's capacitances, the 17-level trim, az-pulse priming) were reviewed by a reviewer
who saw only the specification, the plan and a list of those changes: findings Q1 to Q6, by
reading and hand calculation. The review of the second landing gave M1 to M13, and the review of the plan's
revision 5 N1 to N5 and P1 to P3; the rows below cover M1, M2, M13 and P1 to P3; M3 to M12 and N1 to N5
have no row here yet (listed in signoff/pending). D1 and D2 were found by driving the pair's VGAs
with the readout's own sequence through the level shifters.
Each row names the failing case in short, its severity, the fix in the design and the bench or run
that covers it, with its status in this tree. "Open" means the covering bench is not built or not
yet run at every corner it needs; such rows stand in ``signoff/pending``. "By hand" means a long
bench of ``benches/long.toml`` (make demo or make whole3, make whole_c, make seq, make offset),
outside CI for its CPU time.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - F1
     - Source followers sharing a line settle above a clear winner when inputs tie: a programmed
       40 mV acts as 75 to 120 mV in T and C.
     - blocks a row
     - Common-source inputs with the column current-mode max/min extractor (seed paper, section
       II, Fig. 3(b)): one branch line per input, loads gated by the winning line, output replicas.
     - ``tie`` bench (k = 1 to 4, T steps 30 to 100 mV), rows tie_w_k2/k4, tie_l_k2/k4, every
       corner in CI (see signoff/pending for misses)
   * - F2
     - Charge-sharing write S := PD keeps 19% of the old frame and injects about 21 mV.
     - blocks a row
     - Active write: the pixel's input pair and the column's PMOS loads form a unity-gain buffer
       that drives S through SP; S is 100 fF.
     - ``pixel_write`` bench (row write_eps, every corner in CI); ``whole3`` T segment (one step
       and its still frame): by hand, outside CI
   * - F3
     - A bright flat patch drives the WTA followers off: a false contrast event on a uniform patch.
     - blocks a row
     - RST rests at VAB in T and C (anti-blooming clamp, PD >= about 1.25 V); ``ls_rst`` low rail.
     - ``whole_c`` C segment: uniform patches at 0.35, 0.6, 0.9 and 1.4 V of exposure (by hand,
       outside CI: open)
   * - F4
     - 16 codes, steps <= 3.2 mV and reach +-24 mV hold only if every step is exactly 3.200 mV.
     - blocks a row
     - Every VGA cap a whole number of one cmim unit; trim levels 4 units of a 375-unit divider.
     - ``trim`` bench, every step printed to 1 uV, every corner in CI (rows missed by uV: pending)
   * - F5
     - Threshold budget summed wrongly; quantization and the test source's error missing.
     - blocks a row
     - Budget recomputed (7.3 mV); second base tap half an LSB up.
     - ``offset`` bench (built, by hand; no figure yet: open); ``model`` (not built)
   * - F6
     - Offset-binary trim has no centre state: reach 22.4 mV on one side.
     - blocks a row
     - ``trim_en`` low selects a mid tap at 7.5 steps.
     - ``trim`` bench (untrimmed point with trim_en low), every corner in CI
   * - F7
     - The first T frame after C, test or reset compares PD with a stale S: every pixel fires.
     - blocks a row
     - Priming frames on entry into T (two frames, see S3).
     - the readout's Icarus bench (every entry; in CI); ``whole3`` reset -> T segment by hand
   * - F8
     - With MOD on, pd<r>0 carries nothing: a flat field reads as an edge in column 0.
     - blocks a row
     - The bench models both neighbours (left neighbour's S and MOD on pd<r>0, a photodiode on
       pdr<r>).
     - ``whole_c`` C segment: uniform patches across both columns (by hand, outside CI: open)
   * - F9
     - The power budget left out the reference branches of the current inputs.
     - degrades margin
     - One diode set in ``bias`` shared by the pair; every supply listed.
     - ``whole_c`` power per supply (by hand, outside CI: open)
   * - F10
     - Bisection made CI too slow (>= 21 slots per offset run).
     - blocks a row
     - Linear threshold extraction (settled VGA output, comparator trip, one confirming
       comparison each side); trim as one 17-slot transient; measured CPU time per bench.
     - ``offset``, ``trim``; CPU table in the datasheet. The whole pair's own CPU time (about 15 s
       per simulated us) is a new finding of the same kind: the whole-pair benches left CI
   * - F11
     - The noise estimate left out the OTA noise frozen at auto-zero and the summing node.
     - minor (stretch)
     - Budget restated; Cp <= 50 fF.
     - ``noise`` bench (.noise estimate), every corner in CI (stretch row)
   * - F12
     - Off SP and MOD switches leak 25 to 40 mV from S in a frame at ss_hot.
     - blocks a row at hot corners
     - VAB keeps every PD >= about 1.25 V in T and C; S is 100 fF.
     - ``pixel_droop`` (with the corners; not built)
   * - F13
     - ``ls_rst`` NMOS pull-downs to a VAB rail never conduct: PD is reset continuously.
     - blocks a row
     - ``ls_rst`` output stage: PMOS pull-up to VDD, PMOS pull-down to VAB, NMOS pull-down to vss.
     - ``ls_rst`` bench, rows ls_rst_settle and vab_bump, every corner in CI
   * - F14
     - The test row's own mismatch is trimmed into every pixel of its column.
     - blocks a row
     - Each test-row input built from >= 100 unit devices; threshold measured on the normal path.
     - ``offset`` with mismatch (built, by hand; open)
   * - F15
     - RST threshold spread becomes the clamp spread of bright pixels: false C events.
     - blocks a row
     - RST W*L >= 1.5 um^2.
     - ``whole_c`` patches with mismatch (with the corners; open)
   * - F16
     - The I-mode write through the NMOS pair cannot follow PD below about 0.9 V.
     - blocks a row
     - I-mode order: L_sig reads PD through the PMOS inputs, reset, write the reset level, W_ref.
     - ``whole3`` I segment at 0.3, 0.7, 1.0 and 1.3 V of exposure (by hand, tt: vmin +16.8 mV at
       1.3 V, where the L_sig kick takes PD about 120 mV under 0.3 V; +0.7 mV at 1.0 V; open, see
       pending); ``l_floor`` at the four corners: vmin - PD +2.7 to +5.8 mV at PD 0.3 V
   * - F17
     - The write pedestal makes brightening and darkening thresholds differ by 2|eps|.
     - degrades margin
     - Pedestal pre-compensation in the write configuration; |eps| <= 1.5 mV.
     - ``pixel_write`` (signed eps, row write_eps, CI); ``whole3`` and ``whole_c`` T segments with
       steps of +-46 mV (fire) and +-34 mV (not), by hand
   * - S1
     - A clamp set by a replica at bias current removes the signal at real photocurrents (30 pA
       at 85 C over 1.25 ms leaves 20 mV of swing).
     - blocks a row
     - Clamp defined at a stated photocurrent (30 pA): a near-zero-TC diode sets the clamp level,
       an RST replica of 100 devices at 10x the pixel's density sets VAB, with the density step
       taken out; an OTA buffers VAB onto 4.5 pF.
     - ``clamp`` bench over a real 1.25 ms frame, row clamp_swing, every corner in CI
   * - S2
     - The half-LSB second ramp with code 0 and the same base as reference shifts by a whole LSB.
     - blocks a row
     - Reference phase of both ramps with both test-row inputs on the same tap (code 0, half 0);
       half only in the signal phase of the second ramp.
     - readout Icarus bench (reference phase on code 0, half 0; half only in the signal phase of
       the second ramp), in CI; ``seq`` bench's ramp_gap row, by hand
   * - S3
     - One masked frame on entry to T stores an invalid exposure: a static scene fires.
     - blocks a row
     - Two masked frames on entry to T: the first resets PD, the second stores a full exposure.
     - readout Icarus bench (in CI); ``whole3`` reset -> T segment, by hand
   * - S4
     - No priming on entry to C: charge left in S by T mode reads as contrast.
     - blocks a row
     - Events masked on entry to C until every row pair has been reset once with MOD on.
     - readout Icarus bench (in CI); the C segments of whole3 and whole_c start C from power-up
   * - R1
     - With both selects on through a phase and vn/vp parked, the opposite-type inputs of the
       selected row conduct backwards between the lines and the park (hand analysis: losers
       pulled to about PD + |Vgsp|, vmax may follow a lower input at ff, 85 C).
     - blocks a row (by hand analysis)
     - Phase-gated selects (seln in W and the write, selpb in L), no parks; vn and vp held at the
       rails outside their phase (a floating line made a read depend on the previous row).
     - ``tie`` bench, every corner in CI and at the crossings: met
   * - R2
     - The parks make vn swing 0.9 to 1.25 V and vp 0.4 to 0.6 V at every W/L change (four swings
       in a C slot, not two): the reason the phases need 1.5 us, and settle_c reads 7.0 us.
     - blocks a row (settle_c)
     - Phase-gated selects, loser clamps and 3 uA tails: W and L settle in 0.79 and 0.98 us at
       ss_hot, a 20-tick C slot (not the estimated 16).
     - ``tie`` settle figures (CI); ``whole_c`` settle figure (benches/long.toml): pending
   * - R3
     - At about 15 s of CPU per simulated us, seq (up to 50 slots), whole_c and whole3 cost 380 CPU
       minutes or more, and offset 48 runs more: far beyond CI's 120 minutes.
     - blocks CI
     - whole3 back in CI; whole_c, seq and offset remain in benches/long.toml (L1).
     - CPU table in the datasheet; signoff/pending
   * - R4
     - C mode never reads the (1,2) neighbourhood although both rows are drawn: an edge between
       rows 1 and 2 never raises an event.
     - blocks C-mode coverage
     - Pairings alternate frame by frame with a reset schedule that starts both rows of a pair
       together (L8).
     - readout Icarus bench (in CI); whole3 C segment: met at tt
   * - R5
     - VAB set at 30 pA moves the clamp by n*kT/q*ln10 per decade: a 300 pA pixel clamps near
       1.18 V, under the 1.25 V WTA floor at ss, 0 C.
     - degrades margin
     - Open: define VAB at the brightest specified photocurrent and state the range.
     - ``clamp`` bench (30 pA and 3 nA levels printed, every corner in CI)
   * - R6
     - ca and cb open while az still holds the summing nodes, so their switch charge is stored in
       the sample; in I mode (side B alone) about 12 mV/V of input, 17 mV over the intensity range.
     - degrades margin
     - Open: the order was set by the VGA's gain bench (charge cancels between signal and
       reference reads in T and C); the I-mode error needs the whole3 I segment.
     - ``vga_gain`` (CI); ``whole3`` I segment (by hand)
   * - R7
     - The twin bank lowers the feedback factor: finite-gain error at gain 8 about 1.05% (block
       budget 0.7%, row 2%), noise about 1.4 mV at 85 C.
     - degrades margin
     - Open: a fixed 1 to 2 unit twin or an OTA above 70 dB.
     - ``vga_gain``, ``noise`` (CI)
   * - L1
     - The whole pair cost 15 to 55 CPU-s per simulated us, so whole3, whole_c, seq and offset
       ran outside CI and seven rows had no CI figure.
     - blocks rows
     - KLU at pivrel 0.5 in every whole-pair deck, XSPICE's trtol at 2, the readout's pins
       through 1 kOhm in place of stdcell buffers, 16 to 24-tick slots, scenes cut to what their
       rows need, priming by short az pulses; every whole-pair bench in ``signoff/bectra.toml``
       and printing its CPU-s per simulated us. A cheaper test-source string was tried and
       dropped (doc/failures.md).
     - open: whole3 (tt) in CI; whole_c, seq and offset in benches/long.toml, rows pending
   * - L2
     - Test mode had no priming: the first ramp tripped at its second slot.
     - blocks a row (seq_code)
     - Ten one-tick az pulses after every start and mode entry, test mode included, before the
       first unmasked decision.
     - readout Icarus bench (priming count, in CI); ``seq`` (benches/long.toml): open: at tt the first slot after priming trips at once (+9.5 mV at code 14, 35 mV)
   * - L3
     - The test path read about 56 mV for the programmed 40 mV; the normal path was never
       measured.
     - blocks rows
     - ``offset`` prints t_test_mv, t_norm_mv and path_diff_mv for every corner and sample;
       project row path_diff (0.5 mV at nominal, tt).
     - ``offset`` (CI): open: offset over 30 CPU-min a run, no figure; seq at tt reads the test path about 30 mV low
   * - L4
     - The seq bench's transient ended before its ramps did.
     - blocks a row
     - Transient sized from the 4 us slot and the expected trips (start code 14, 48 us);
       seqcheck fails when the sequencer is not done.
     - ``seq`` (benches/long.toml): open: at tt the half-LSB ramp never trips (L3), so the sequencer is not done in 48 us
   * - L5
     - A C-mode row pair took 28 ticks (7 us) from select to decision.
     - blocks a row (settle_c)
     - 16-tick C slot (3-tick phases) with phase-gated selects and vn, vp floating outside their
       phase.
     - ``whole_c`` settle_us at ss_hot and ss_cold (CI), ``tie`` settle figures: 19 ticks plus the decision by the slot table (about 4.76 us); whole_c outside CI and the group not drawn: pending
   * - L6
     - Trim rows met only at exact equality.
     - blocks rows
     - 17 levels per column, nominal step 3.111 mV (7:18 of a threshold code).
     - ``trim`` (every corner, CI): met at tt on the 675-unit string; the two-branch divider met every corner
   * - L7
     - I mode at gain 1: the VGA output saturates near 0.9 V of intensity and was scored as
       wrong although every event was right.
     - blocks a row as scored
     - Events judged at every exposure; F16 judged on vmin against the lowest input (10 mV); the
       output's linear range at gain 1 printed.
     - ``whole3`` I segment (CI): open: at tt the events are right at 0.3, 0.7, 1.0 and 1.3 V, but vmin stayed 335 and 102 mV above PD at 1.3 and 1.0 V before the L-phase change and reads +16.8 and +0.7 mV since (F16; whole3 I segment by hand at tt, schematic); ``l_floor`` (benches/long.toml) measures the floor: vmin - PD +2.7 to +5.8 mV at PD 0.3 V at the four corners since the L-phase change (max selector's followers in an isolated p-well, schematic); cause and fix in doc/failures.md
   * - L8
     - C mode read only fixed pairs: an edge between rows 1 and 2 never fired.
     - blocks C-mode coverage
     - Pairings alternate frame by frame with a reset schedule that starts both rows of every
       read pair together.
     - readout Icarus bench; ``whole_c`` C segment (rows 1|2 edge in a pairing-B frame): readout bench met; whole3 C segment at tt: the (1,2) edge fires in both columns (130.7 mV read)
   * - L9
     - Bright patches lit with tens of nA sat 0.15 to 0.3 V under the clamp; the columns
       differed by 23 mV at the clamp.
     - blocks a row (main_all under mismatch)
     - Scenes bring a patch to the clamp with the gap's charge and then hold the photocurrent a
       real frame would have (at most 300 pA) through the read.
     - ``whole_c`` C segment (every corner, CI); clamp spread over 12 seeds: bench fixed (the left and right neighbours now see the read kicks); 12-seed clamp spread at ss_hot in doc/crossings.md
   * - L10
     - Style: port summaries and paragraph comments at the top of cells and the readout.
     - minor
     - The readout opens with one sentence; the cells keep their reasons beside the devices.
     - read at review: ext, pixel and the readout cut to labels and reasons; the other cells open
   * - L11
     - T mode: the read kicks PD three times as far as S; a still pixel read 14.5 mV from its
       stored S.
     - blocks a row (main_all)
     - S 59 fF and a 32 fF cmim on PD (kicks agree within 1 to 3%); vn and vp held at the rails outside their phase
     - ``kick`` bench; ``whole_c`` and ``whole3`` T segments: kick_still 0.52 / 0.34 / 0.84 / 1.55 mV at tt, ss_hot, ss_cold, ff_cold since the L-phase floor change (missed at ff_cold by 0.05 mV, see pending; 0.29 / 0.56 / 0.97 / 1.06 before); whole-pair T segment not yet judged
   * - V1
     - I mode: a dark row after a bright one needs vp to rise 1.25 V in L_sig.
     - blocks a row (main_tt)
     - vp sits at vdd before every L phase, so no preset is needed (tie dark_mv -0.07 to -0.36 mV)
     - ``whole3`` I segment (bright then dark rows): tie met at four corners; whole3 I segment at tt: the dark rows after bright ones read 103.8 and 51.1 mV for 100 and 50 mV once both I-mode reads are L phases (W1)
   * - V2
     - Ungated test-row selects pull the floating vn in L_sig.
     - blocks rows
     - tseln in the W phases only, tselp in the L phases only (readout; offset bench's own
       sequence).
     - readout Icarus bench; ``seq``, ``offset``: readout bench met; seq gives no figure (L3)
   * - V3
     - One trim enable for both columns.
     - blocks a row
     - tena and tenb, one per column.
     - ``trim`` (one column at level 0 while the other is at -8 and +8): met at tt; every corner in CI
   * - V4
     - Codes 7 and 8 were 14 units apart.
     - blocks a row (trim_step)
     - The 17-level word; the trim bench walks adjacent levels.
     - ``trim``: met at tt; every corner in CI
   * - V5
     - Up to four RST lines fell onto VAB on one edge.
     - degrades margin
     - Falls split over the two reset ticks, at most two lines an edge.
     - readout Icarus bench (at most two falls a tick): met
   * - V6
     - The CI table left out priming and the drawn group.
     - degrades margin (CI aim)
     - Priming by ten one-tick az pulses (4.75 us); CI time measured.
     - CI log: CI time in the closing note of this tree
   * - V7
     - A T slot of 6 to 6.5 us gives a 1.5x frame-time margin, not 2x.
     - minor
     - The T slot is now 24 ticks (6 us): 128 rows in 0.77 ms of a 1.25 ms frame, 1.6x.
     - by calculation
   * - Q1
     - Review of the changed plan (revision 5 of the build): the 22-tick C slot gives 5.25 us
       from select to decision, over settle_c's 5 us, and the L phase is 0.19 us slower than W.
     - blocks a row (settle_c)
     - L phases cut to 4 ticks (the tie bench's 0.98 us at ss_hot is inside 4 ticks, read error
       0.45 mV at ss_hot): a 20-tick C slot, 19 ticks plus the decision from select. A tail boost
       and merging sel into the first W tick, the reviewer's further means, are not tried.
     - ``whole_c`` settle_us at ss_hot and ss_cold (CI), ``tie`` read_l_mv: pending (whole_c outside CI)
   * - Q2
     - I mode, a bright row (PD 0.2 V) after a dark one at ss: vp must fall about 1.95 V from vdd,
       about 1.3 to 1.5 us against a 5-tick L_sig.
     - blocks a row (by hand analysis)
     - I-mode L_sig kept at 5 ticks; the tie bench's I1 case (PD 0.25 V) lies below vmin's range
       and is not judged. Open: a bench case at ss_hot and ss_cold.
     - ``whole3`` I segment (tt only): open: at tt vmin stays 248 mV above PD at 1.3 V of exposure
   * - Q3
     - The PD/S kick balance is shown with the bench photodiode at 28 fF only; about 0.19 mV of
       T-mode error per fF of photodiode, +-1 mV for +-20% of junction capacitance, which the
       threshold budget has no line for.
     - degrades margin
     - Open: a kick bench case at 22.4 and 33.6 fF, and a budget line.
     - ``kick`` (28 fF only)
   * - Q4
     - Test mode after power-up: the first decisions come about 10 us after start, while the bias
       may take up to 20 us to start.
     - degrades margin (seq_code after power-up)
     - Open: a power-up wait or bias-ready flag before priming. The seq bench starts from the
       supplies' ramp, so it shows the case as built.
     - ``seq`` (benches/long.toml): open: at tt the first test slot trips at once
   * - Q5
     - Frame-time margins at 800 fps: T 128 x 7.5 us = 1.30x, I 1.86x, C 3.55x (the plan stated
       1.5x and 2x).
     - degrades margin
     - With 4-tick L phases: T 128 x 7.0 us = 0.90 ms, 1.40x; I 1.86x; C 64 x 5.0 us, 3.9x.
       Stated in the datasheet.
     - by calculation
   * - Q6
     - The plan's simulated time per segment is stale for the longer slots.
     - minor
     - Listed misses: whole3_i 45.2 us (40), whole_c_t 110.9 us (100), whole_c_c 53.4 us (50);
       printed by ``make scenes`` and by each whole-pair bench, in signoff/pending.
     - ``tests/test_scenes.py``
   * - W1
     - I mode (whole3 I segment, tt): a dark row after a bright one reads 245 and 192 mV of
       intensity for 100 and 50 mV of exposure at the pixel nodes. The L_sig read pulls PD down
       by about 10% of vp's fall from vdd and the W_ref read pulls it up as vn rises, so the two
       kicks add.
     - blocks a row (main_tt)
     - Both I-mode reads are L phases: L_ref after the write, intensity vmin_ref - vmin_sig, side B
       of the VGA alone; the cx switch and its control are removed. The kicks now differ by about
       10% of the intensity (a gain error, linear in PD). The plan's I-mode order changes; the
       change was reviewed by a reviewer who saw only the specification and the plan.
     - ``whole3`` I segment: at tt 103.8 and 51.1 mV at the nodes, events right (by hand, schematic)
   * - W2
     - Review of W1: the I-mode reference is now read through the PMOS inputs at the reset level,
       near the top of their window at ss, 3.0 V, 0 C.
     - blocks a row if it clips
     - None needed so far: the C and T reference reads (L_ref) already read the reset level
       through the PMOS inputs at every corner.
     - ``tie`` (L ties at every corner in CI) and ``whole_c`` (C L_ref at every corner, by hand);
       an I segment at the other corners is not run
   * - W3
     - Review of W1: the threshold and trim charge must still be applied in I mode, which no longer
       has a W phase.
     - blocks I-mode events if miswired
     - thp is high through L_ref and the strobe in I mode (readout).
     - readout Icarus bench (thp in L_ref of I slots): met; ``whole3`` I segment at tt: events
       right at 50 mV to 1.3 V of exposure against 160 mV. Exposures within a few mV of the
       threshold are not run.
   * - W4
     - Review of W1: the remaining kick is an I-mode gain error that moves with corner, mismatch
       and extraction.
     - degrades margin
     - Stated in the datasheet as measured; no row of the specification bounds it.
     - ``whole3`` I segment at tt: about +5% (103.8 and 51.1 mV at the nodes for 100 and 50 mV of
       injected exposure); other corners not run
   * - W5
     - Review of W1: the I slot of 21 ticks gives 1.86x the frame time at 800 fps, not the 2x of
       V7.
     - degrades margin
     - Unchanged; the 5-tick L_sig and the 8-tick write set it.
     - by calculation (Q5)
   * - W6
     - T mode in the whole pair (whole3 T segment, tt): the column's threshold reads about 13 mV
       high, so +-46 mV steps do not fire untrimmed, while the extractor reads them right and the
       VGA alone (trim bench) reads 40.0 mV.
     - blocks a row (main_tt, main_all)
     - Open. A replay of the recorded controls and extractor outputs onto the VGA gives about
       7 mV of it: the summing nodes' common mode moves at the W_ref and L_ref steps and the
       floating side-B plate follows it less than its twin (doc/failures.md).
     - ``whole3`` T segment (benches/long.toml); ``offset`` (outside CI) for the C-mode normal path
   * - W7
     - F16's fix puts the L-phase max-selector followers in an isolated p-well (one isolbox a
       column); signoff reads no isolbox in the group's schematic and Magic extracts none, so the
       drawn group's LVS, extraction, flat bench and planted fault cannot be judged.
     - blocks the drawn group's rows
     - Listed with 'tool:' reasons in signoff/pending; the project's own extracted netlist is the
       way named by signoff for pex, not yet built.
     - ``signoff run signoff/group.toml``: DRC met; LVS, pex, spec and faults open

   * - M1
     - T mode in the whole pair reads the untrimmed threshold about 13 mV high: side B's floating
       plate and its twin follow the summing nodes' common-mode move by 8.8 and 13.7 mV, because
       the bank's open switch sits on vmin and the twin's on cmref.
     - blocks the main figure
     - Sampling switches series-shunt-series (middle node held on cmref when open), twins
       identical. The vga_gain bench's hold case (200 mV on an open input while its bank floats)
       reads under 0.02 mV on the old cell and on the new one, so the off switch alone does not
       explain M1; the rest is found in the whole path (M13, P2).
     - ``vga_gain`` float_err (tt); ``cds`` threshold (CI) and ``whole3`` T segment (benches/long.toml): open, see
       signoff/pending
   * - M2
     - The test path has never been compared with the normal path; ``seq``'s half-LSB ramp reads
       about 30 mV less contrast than the source applies.
     - blocks the main figure
     - The test row's NMOS inputs read the step with 0.946 of a pixel's gain (ten devices of ten
       times the pixel's length); now ten stacks of ten pixel-size units, 1.001 against the
       pixel's 0.994 (DC, tt). The half-LSB ramp's loss is not yet found.
     - ``offset`` at tt (path_diff, by ``signoff sim``), ``seq``: open, see signoff/pending
   * - M13
     - The comparator decides on a VGA output that is still moving, and its clock kicks the
       output by 14 mV and the threshold tap by 9.4 mV.
     - blocks the main figure
     - The strobe rises on the strobe tick's falling edge, 125 ns after ca opens; the extractor's
       reads settle closer (loser ceiling, bias decoupling); the comparator has a static-tail
       preamplifier.
     - ``cds`` (CI at tt; ss_hot, ss_cold and ff_cold by make cds): settle, kick and threshold rows
   * - P1
     - A settle tick before the strobe puts the C-slot decision past 5 us.
     - blocks a row (settle_c)
     - No tick added: ca opens on the strobe tick's rising edge and the clock fires on its falling
       edge.
     - readout Icarus bench (clk_cmp rises 125 ns into the strobe tick with ca and cb open, falls
       on the next rising edge, one pulse a strobe): met
   * - P2
     - Each read must settle to about 0.06 mV in its 4 ticks at ss_hot in the real column; the tie
       bench does not see the column's loads.
     - blocks the main figure
     - settle bench (the column with its VGA, 4-tick against 12-tick phases): worst read 0.20 mV
       at ss_hot, 0.83 mV at ss_cold after the loser ceiling change; near-tie line creep is the
       limit (doc/failures.md).
     - ``settle`` (by signoff sim; printed figures, no row, so not run in CI) and ``cds`` settle row: open
   * - P3
     - The StrongARM's common-mode step reaches the summing nodes through Cf and turns
       differential on vthr's high tap impedance.
     - blocks the main figure
     - Static-tail preamplifier behind bootstrapped source followers, in front of a small StrongARM.
     - ``comp_kick`` (one comparator, real VGA and thref, trim off, -8, 0, +8) and ``cds``'s kick
       rows (both columns, trim off), in CI at tt
   * - D1
     - In the readout's own sequence cb opened as ca and thp closed: trim charge reached side B's
       sample (reach -21.9 / +23.5 mV, ff_cold).
     - blocks a row
     - ca, cb and thp close half a tick into their phase.
     - ``trim_pair`` reach rows, every corner in CI
   * - D2
     - VGA inputs of a few fF: the gain follows the driver (+3.8 % at gain 1 on ext, which
       releases vmax on the sampling edge).
     - blocks a row
     - 4 cmim units on each VGA input.
     - ``gain_col`` rows (CI at ss_cold; other corners by make, signoff/pending)
