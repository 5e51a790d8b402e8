Design review
=============

The plan (architecture revision 3) was reviewed by reviewers who had only the specification and
the plan; the findings F1 to F17 are theirs. A second review of the plan added the cases S1 to S4.
The changes made while building it (phase lengths, line-pair enables, the VGA's twin banks and
I-mode side, the clamp at a stated photocurrent, the fixed C-mode pairs) were reviewed once more by
a reviewer who saw only the specification, the plan and doc/interfaces.md: findings R1 to R7.
Each row names the failing case in short, its severity, the fix in the design and the bench or run
that covers it, with its status in this tree. "Open" means the covering bench is not built or not
yet run at every corner it needs; such rows stand in ``signoff/pending``. "By hand" means a long
whole-pair bench of ``benches/long.toml`` (make whole3, make whole_c, make seq, make offset),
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
     - ``whole3`` I segment at 0.3, 0.7, 1.0 and 1.3 V of exposure (by hand; open, see pending)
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
     - Not taken yet: the tie bench simulates the parked scheme with both selects on and gives
       tie errors within 1 mV and step errors within 2.8 mV at all four corners (schematic); a
       phase-gated select (seln in W and write, selpb in L) with floating vn/vp is the proposed
       alternative, to be weighed with R2.
     - ``tie`` bench, every corner in CI; open until a hot fast crossing is run
   * - R2
     - The parks make vn swing 0.9 to 1.25 V and vp 0.4 to 0.6 V at every W/L change (four swings
       in a C slot, not two): the reason the phases need 1.5 us, and settle_c reads 7.0 us.
     - blocks a row (settle_c)
     - Open: with R1's fix and the vp tail held through the C-mode reset, the reviewer's estimate
       is a 16-tick (4.0 us) C slot. Not yet tried; settle_c stays unmet in the pending list and
       no attempt towards out-of-reach is claimed.
     - ``whole_c`` settle figure (by hand); ``tie`` settle_w/settle_l figures
   * - R3
     - At about 15 s of CPU per simulated us, seq (up to 50 slots), whole_c and whole3 cost 380 CPU
       minutes or more, and offset 48 runs more: far beyond CI's 120 minutes.
     - blocks CI
     - The whole-pair benches left CI for benches/long.toml (make targets, recorded); faster
       phases (R2), split ramps and a saved operating point are the ways back.
     - CPU table in the datasheet; signoff/pending
   * - R4
     - C mode never reads the (1,2) neighbourhood although both rows are drawn: an edge between
       rows 1 and 2 never raises an event.
     - blocks C-mode coverage
     - Open: the readout keeps fixed pairs (its header explains the unequal exposure of (1,2) in
       a 4-row column); alternating (1,2) frames with their own reset schedule and priming is
       later work.
     - readout Icarus bench (fixed pairs, in CI)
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
