Design review
=============

The plan (architecture revision 3) was reviewed by reviewers who had only the specification and
the plan; the findings F1 to F17 are theirs. A second review of the plan added the cases S1 to S4.
Each row names the failing case in short, its severity, the fix in the design and the bench or run
that covers it, with its status in this tree. "Open" means the covering bench is not built or not
yet run at every corner it needs; such rows stand in ``signoff/pending``.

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
     - ``tie`` bench (k = 1 to 4, T steps 30 to 100 mV)
   * - F2
     - Charge-sharing write S := PD keeps 19% of the old frame and injects about 21 mV.
     - blocks a row
     - Active write: the pixel's input pair and the column's PMOS loads form a unity-gain buffer
       that drives S through SP; S is 100 fF.
     - ``pixel_write`` bench; ``whole_c`` T scene (one step, two still frames)
   * - F3
     - A bright flat patch drives the WTA followers off: a false contrast event on a uniform patch.
     - blocks a row
     - RST rests at VAB in T and C (anti-blooming clamp, PD >= about 1.25 V); ``ls_rst`` low rail.
     - ``whole_c`` C scene: uniform patches at 0.35, 0.6, 0.9 and 1.4 V of exposure
   * - F4
     - 16 codes, steps <= 3.2 mV and reach +-24 mV hold only if every step is exactly 3.200 mV.
     - blocks a row
     - Every VGA cap a whole number of one cmim unit; trim levels 4 units of a 375-unit divider.
     - ``trim`` bench, every step printed to 1 uV
   * - F5
     - Threshold budget summed wrongly; quantization and the test source's error missing.
     - blocks a row
     - Budget recomputed (7.3 mV); second base tap half an LSB up.
     - ``offset`` bench; ``model`` (not built)
   * - F6
     - Offset-binary trim has no centre state: reach 22.4 mV on one side.
     - blocks a row
     - ``trim_en`` low selects a mid tap at 7.5 steps.
     - ``trim`` bench (untrimmed point with trim_en low)
   * - F7
     - The first T frame after C, test or reset compares PD with a stale S: every pixel fires.
     - blocks a row
     - Priming frames on entry into T (two frames, see S3).
     - ``whole_c`` C -> T and reset -> T entries; the readout's Icarus bench
   * - F8
     - With MOD on, pd<r>0 carries nothing: a flat field reads as an edge in column 0.
     - blocks a row
     - The bench models both neighbours (left neighbour's S and MOD on pd<r>0, a photodiode on
       pdr<r>).
     - ``whole_c`` flat field
   * - F9
     - The power budget left out the reference branches of the current inputs.
     - degrades margin
     - One diode set in ``bias`` shared by the pair; every supply listed.
     - ``whole_c`` power per supply
   * - F10
     - Bisection made CI too slow (>= 21 slots per offset run).
     - blocks a row
     - Linear threshold extraction (settled VGA output, comparator trip, one confirming
       comparison each side); trim as one 17-slot transient; measured CPU time per bench.
     - ``offset``, ``trim``; CPU table in the datasheet
   * - F11
     - The noise estimate left out the OTA noise frozen at auto-zero and the summing node.
     - minor (stretch)
     - Budget restated; Cp <= 50 fF.
     - ``noise`` bench (.noise estimate)
   * - F12
     - Off SP and MOD switches leak 25 to 40 mV from S in a frame at ss_hot.
     - blocks a row at hot corners
     - VAB keeps every PD >= about 1.25 V in T and C; S is 100 fF.
     - ``pixel_droop`` (with the corners; not built)
   * - F13
     - ``ls_rst`` NMOS pull-downs to a VAB rail never conduct: PD is reset continuously.
     - blocks a row
     - ``ls_rst`` output stage: PMOS pull-up to VDD, PMOS pull-down to VAB, NMOS pull-down to vss.
     - ``ls_rst`` bench
   * - F14
     - The test row's own mismatch is trimmed into every pixel of its column.
     - blocks a row
     - Each test-row input built from >= 100 unit devices; threshold measured on the normal path.
     - ``offset`` with mismatch (with the corners)
   * - F15
     - RST threshold spread becomes the clamp spread of bright pixels: false C events.
     - blocks a row
     - RST W*L >= 1.5 um^2.
     - ``whole_c`` patches with mismatch (with the corners)
   * - F16
     - The I-mode write through the NMOS pair cannot follow PD below about 0.9 V.
     - blocks a row
     - I-mode order: L_sig reads PD through the PMOS inputs, reset, write the reset level, W_ref.
     - ``whole3`` I scene at 0.3, 0.7, 1.0 and 1.3 V of exposure
   * - F17
     - The write pedestal makes brightening and darkening thresholds differ by 2|eps|.
     - degrades margin
     - Pedestal pre-compensation in the write configuration; |eps| <= 1.5 mV.
     - ``pixel_write`` (signed eps); ``whole_c`` T steps of +-46 mV (fire) and +-34 mV (not)
   * - S1
     - A clamp set by a replica at bias current removes the signal at real photocurrents (30 pA
       at 85 C over 1.25 ms leaves 20 mV of swing).
     - blocks a row
     - (see status)
     - ``clamp`` bench
   * - S2
     - The half-LSB second ramp with code 0 and the same base as reference shifts by a whole LSB.
     - blocks a row
     - Reference phase of both ramps with both test-row inputs on the same tap (code 0, half 0);
       half only in the signal phase of the second ramp.
     - readout Icarus bench; ``seq``
   * - S3
     - One masked frame on entry to T stores an invalid exposure: a static scene fires.
     - blocks a row
     - Two masked frames on entry to T: the first resets PD, the second stores a full exposure.
     - readout Icarus bench; ``whole_c`` reset -> T, C -> T
   * - S4
     - No priming on entry to C: charge left in S by T mode reads as contrast.
     - blocks a row
     - Events masked on entry to C until every row pair has been reset once with MOD on.
     - readout Icarus bench; ``whole_c`` T -> C
