# Bectra: contrast and motion event column pair, IHP SG13G2

Bectra is analog IP for a low-power vision sensor: one pair of event columns for an
11-transistor smart-pixel array on IHP SG13G2 (sg13_hv devices, 3.0 to 3.6 V, 0 to 85 C). Each
column turns the maximum and the minimum of a 2x2 pixel neighbourhood, or of the stored and the
current frame, into intensity (I), motion (T) or contrast (C) events, with a current-mode
max/min extractor after "Tri-Mode Smart Vision Sensor With 11-Transistors/Pixel for Wireless
Sensor Networks" (IEEE Sensors Journal, 2013), sections II and III. An electrical test mode (an
rppd resistor-string source, a 32:1 tap tree and the readout's sequencer) measures each column's
event threshold without light, so that a tester can set the static 4-bit threshold trim.

```
 readout logic (rtl/readout.sv, 1.2 V) ──ls_up / ls_rst──► row, phase and test controls (vdd)
                  ┌──────────────────────── column j (x2) ──────────────────────────────┐
 photodiode ─► pixel 11T x4 ─┬─ b0 bb0  (even rows) ─┐                                    │
   (bench)                   ├─ b1 bb1  (odd rows)  ─┼─► ext: current-mode max (W phase) ──┼─ vmax ─┐
                             └─ vn vp (common-source)┘        and min (L phase), write      ├─ vmin ─┤
 tsrc: rppd string, 32:1 tree ─► ext's test row (>= 100 unit devices per input) on b0/bb0   │        │
 thref: 675-unit rppd divider: threshold and trim levels ─► vga: SC CDS, gain 1/2/4/8 ◄─────┘────────┘
 bias: beta multiplier + start-up, unit gates, VAB clamp level      └─► comp (StrongARM) ─ls_dn─► event[j]
```

## Results

Schematic-level figures (the drawn group's flat-field offset, from its extraction, is in the
second table). Block rows come from a clean-clone run of `.ci/run` on this tree's circuits
(`signoff run signoff/bectra.toml`, which CI repeats; nominal corners, no mismatch sample), read
from its run folders; rows marked signoff sim are single-bench runs of this tree, and rows marked
previous tree were not rerun on it. Every limit is the specification's, locked in
`signoff/bectra.limits.toml`, or the project's own (block budgets, design review). Rows not met
stand in `signoff/pending`, which CI prints; the verdict of this tree is SIGNOFF OPEN, not a
sign-off.

| row (specification) | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| trim_span_lo / trim_span_hi (mV) | <= -24 / >= 24 | -24.815 / 24.829 | -24.848 / 24.848 | -24.827 / 24.831 | -24.667 / 24.721 | met |
| trim_step (mV) | <= 3.2 | 3.1049 | 3.1079 | 3.1053 | 3.0990 | met |
| gain_err_g1 / g2 / g4 / g8 (%, vga_gain) | within +-2 | previous tree: 0.23 / 0.08 / -0.05 / -0.07 | previous tree: -0.33 / -0.20 / -0.15 / -0.06 | signoff sim: 0.01 / -0.01 / -0.08 / -0.11 | signoff sim: -0.86 / -0.12 / -0.08 / -0.02 | met where run |
| trim reach in the pair, both columns, the readout's C-mode sequence through the pair's level shifters (trim_pair_lo / trim_pair_hi, mV, signoff sim) | <= -24 / >= 24 | -24.809 / 24.835 | -24.729 / 24.833 | -24.716 / 24.786 | -24.797 / 24.802 | met (tt and ff_cold at reltol 2e-5, ss_hot and ss_cold at 1e-4; CI reruns all four at 2e-5) |
| VGA gain error in the column, driven by its own ext in the readout's test sequence, gain 1 / 2 / 4 / 8 (gain_col, %, signoff sim) | within +-2 | -0.11 / 0.04 / -0.17 / -0.11 | 0.50 / 0.01 / 0.35 / 1.36 | not finished (over 100 CPU-min) | -0.21 / 0.46 / 0.26 / 1.13 | met where run; CI at ss_hot, other corners by make gain_col (pending) |
| vga_pm / cmfb_pm (deg) | >= 55 / >= 45 | 77.0 / 70.6 | 79.6 / 71.4 | 78.9 / 70.9 | 74.0 / 69.7 | met |
| bias_start, supply ramped over 100 us (us) | <= 20 | 0 | 0 | 0 | 0 | met; after a 1 us ramp from 0 V (both columns' 2 pF decoupling on vbn and vbp, by hand) the unit currents come within 5% at 14.4 / 18.3 / 17.1 / 11.3 us, inside the row |
| logic_reset (unknown outputs) | 0 | 0 | | | | met |
| main_tt (wrong outcomes, whole3) | 0 | clean-clone run of e8c34c9 (scored by hand from its run folders): I segment 3 (vmin 17.7 mV above the lowest input at 1.3 V of exposure; a dark row after a bright one over its intent), C segment 0, T segment unfinished; I 3258 and C 2724 CPU-s; now outside CI (benches/long.toml) | | | | unmet: pending |
| seq_code (codes) | within +-1 | no figure (by hand): the sequencer is not done in 48 us | | | | pending |
| main_all, settle_c, power | | whole_c outside CI | | | | pending |
| offset_untrim, thr_err_trim_tr (mV) | +-20 (3 sigma) / +-8 | nominal sample only (signoff sim, before the VGA's series-shunt-series switches): +1.08 / -4.82; test path 46.02, normal path 41.08, path_diff +4.95 (limit +-0.5) | | | | pending (outside CI) |
| noise (mV rms, .noise estimate, stretch) | < 1.5 | 2.03 | 2.23 | 1.90 | 1.94 | stretch, unmet |
| thr_err_trim, model_agree, logic_bench, flow rows | | not built | | | | pending |

| project row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| extractor tie error W, k = 2 / 4 (mV) | within +-2 | -0.15 / -0.08 | -0.41 / -0.34 | previous tree: -0.22 / 0.33 | -0.00 / -0.16 | met |
| extractor tie error L, k = 2 / 4 (mV) | within +-2 | 0.28 / 0.67 | 0.36 / 0.95 | previous tree: 0.32 / 0.97 | 0.02 / -0.82 | met |
| extractor settling W / L to 0.5 mV (us, signoff sim by hand) | 4-tick phases | 0.81 / 0.97 | 0.82 / 0.97 | 0.64 / 0.82 | 0.78 / 0.98 | met |
| write pedestal eps (mV) | within +-1.5 | 0.85 | 1.30 | -1.31 | 0.92 | met |
| still pixel in T mode with the read kicks (mV) | within +-1.5 | 0.53 | 0.27 | previous tree: 0.84 | 0.90 | met |
| S droop over 1.25 ms, neighbours at the clamp (mV) | <= 2 | 0.02 | 0.12 | 0.05 | 0.06 | met |
| PD swing under the clamp at 30 pA, 1.25 ms (mV) | >= 200 | 253 | 237 | 239 | 269 | met |
| RST driver to VAB (ns) / VAB bump (mV) | <= 20 / <= 20 | 2.7 / 10.3 | 3.9 / 6.6 | 3.5 / 6.2 | 2.2 / 14.9 | met |
| comparator decision, 1 mV (ns) | <= 50 | 2.2 | 3.2 | 2.6 | 1.8 | met |
| comparator kick on a real VGA and thref: common mode (mV) / differential, input-referred (uV); trim off, -8, 0, +8 (signoff sim) | <= 55 / <= 250 | 9.31 / 22.3 | 7.64 / 17.1 | | | met where run |
| cds: vo at the strobe against 12-tick phases (mV), kick (mV, uV), threshold less 40 mV (mV), whole pair, test path; in CI at tt | 1 / 55, 250 / 1 (tt) | the CI log; earlier cuts: -25.8, 31.9, 765, no line | | | | pending |
| test source LSB (mV) / INL (LSB) / settling with 100 fF on base and step (us) | 2.5 +-1% / 0.25 / 0.5 | 2.4971 / 8e-7 / 0.107 | 2.4967 / 3e-5 / 0.118 | 2.4971 / 8e-7 / 0.119 | 2.4972 / 6e-6 / 0.096 | LSB and INL met; settling met on 100 fF only: with both columns' test rows on base and step (a much larger load) the source misses the 0.5 us row (pending) |
| bias current (uA) | <= 5 | 2.71 | 2.70 | 2.22 | 2.98 | met |
| group_flat_offset, extracted group before the isolboxes (not extractable since, pending), 3 sigma of 12 samples (mV, stretch, `signoff run signoff/group.toml`, 38 min on two cores) | <= 10 | 9.04 | 5.12 | 8.17 | 13.38 | missed at ff_cold: pending |

The whole column pair simulates with every block as transistors and the readout logic in
d_cosim at about 40 to 60 CPU-s per simulated us (the cost follows the clock edges that switch
controls and the rppd strings; doc/failures.md); cds, the pair without the logic, took 46 CPU-s
per simulated us at tt before the test row's stacks. cds (tt) runs in CI, as do trim_pair (every corner) and gain_col (ss_cold), the pair's VGAs in the readout's own sequence; whole3 (I, T and C
scenes at tt, now about 2.5 times its former CPU time), whole_c and seq (every corner) and the offset bench (12 samples at every corner) are too long for
CI and run from `benches/long.toml`.

The datasheet is `doc/datasheet.md`; design failures met on the way are in `doc/failures.md`;
the review of the plan and the bench covering each finding are in `doc/design_review.rst`;
`doc/crossings.md` holds the runs at the crossings of the ranges.

## Use

Two commands do all set-up on a fresh machine with the kit under `$PDK_ROOT` and the tools below:

    make demo     # the whole column pair at typical: I, T and C scenes with the readout logic
                  # (three ngspice runs in parallel, several CPU-hours)
    make test     # the project's tests: measurement code (pytest) and the readout's logic bench

`make signoff` runs `signoff run` on every configuration in `signoff/`. `make BENCH` runs one
bench at typical (`make trim CORNER=ss_hot` at another corner); `make whole_c`, `make seq` and
`make offset` run the benches too long for CI; `make crossings` and `make clamp_spread` run the block benches
at the crossings of the ranges and the clamp over 12 seeds (doc/crossings.md). `make gds` draws
the group into build/gds/group.gds (part of `make`), and `make layout-png` renders doc/group.png.

Tools the project needs: ngspice 45 with XSPICE d_cosim and its Icarus bridge (ivlng), Icarus
Verilog, KLayout with the kit's PCells, Python 3 with pytest, GNU make, the IHP SG13G2 kit, and `signoff`, the project's
sign-off tool. `signoff run` judges every row of the specification at every corner; its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, which CI prints.

## Layout of the tree

| path | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE on sg13_hv: pixel, ext, bias, ota, vga, thref, comp, tsrc, ls_up, ls_rst, ls_dn; column and bectra are hierarchy |
| `rtl/readout.sv` | readout controller and test sequencer (SystemVerilog), run in ngspice through d_cosim |
| `benches/` | ngspice decks, one a bench; `benches/lib/` bench models (photodiode, neighbours, 124 load rows, the whole-pair bench); `benches/scenes.py` generates the scene files in `benches/gen/` and `tests/cases/`; `benches/long.toml` holds the benches too long for CI |
| `benches/post/` | measurement code (scene scoring, sequencer check), tested in `tests/` |
| `layout/` | `group.py` draws the group from the kit's PCells (`make gds`); `picture.py` renders doc/group.png |
| `signoff/` | the sign-off configurations (`bectra.toml`, and `group.toml` for the drawn group), the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, the readout's Icarus bench, the planted faults (circuit and layout) |
| `doc/` | interfaces, datasheet, failures, design review |
