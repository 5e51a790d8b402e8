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

Schematic-level figures (no block is drawn yet). The block rows come from `signoff sim` runs of
each bench at the corners named, on this tree; `signoff run signoff/bectra.toml` (what CI runs)
repeats them at every corner, and its table (`build/signoff/bectra/spec/table.md`) is the
record. The whole-pair figures come from runs by hand at tt. Every limit is the specification's,
locked in `signoff/bectra.limits.toml`, or the project's own (block budgets, design review). Rows
not met stand in `signoff/pending`, which CI prints; the verdict of this tree is SIGNOFF OPEN,
not a sign-off.

| row (specification) | limit | figure (schematic) | status |
|---|---|---|---|
| trim_span_lo / trim_span_hi / trim_step (mV) | <= -24 / >= 24 / <= 3.2 | -24.866 / +24.868 / 3.113 (tt) | met at tt; the 17-level trim met at every corner with the two-branch divider (-24.69 to -24.89 / +24.75 to +24.89 / 3.111 to 3.116) |
| gain_err_g1 / g2 / g4 / g8 (%) | within +-2 | -0.83 / -0.38 / -0.27 / -0.17 (tt, 20-tick slot) | met at tt |
| vga_pm / cmfb_pm (deg) | >= 55 / >= 45 | 89.7 to 89.8 / 83.0 to 83.5 (four corners and the crossings) | met |
| bias_start (us) | <= 20 | 0 | met |
| logic_reset (unknown outputs) | 0 | 0 | met |
| main_tt (wrong outcomes, whole3, tt) | 0 | I segment 4 (vmin range and I-mode read kicks), C segment 4 with the old left-neighbour model | unmet: pending |
| seq_code (codes) | within +-1 | no figure: the sequencer is not done in 48 us, the test path reads about 30 mV low | unmet: pending |
| main_all, settle_c, power | | whole_c runs outside CI (benches/long.toml) | pending |
| offset_untrim, thr_err_trim_tr | | offset bench over 30 CPU-min a run, outside CI | pending |
| noise (mV rms, .noise estimate, stretch) | < 1.5 | 1.91 (tt) | stretch, unmet |
| thr_err_trim, model_agree, logic_bench, flow rows | | not built | pending |

| project row | limit | figure (schematic) | status |
|---|---|---|---|
| extractor tie error W / L, k = 2 and 4 (mV) | within +-2 | within -0.30..0.23 (W), -0.10..1.09 (L), tt, ss_hot, ss_cold, ff_cold | met |
| extractor settling W / L to 0.5 mV (us) | (4-tick phases: 1.0) | 0.62 to 0.77 / 0.81 to 0.98 | met |
| write pedestal eps (mV) | within +-1.5 | 0.73 / 1.39 / -1.32 / 1.04 (tt, ss_hot, ss_cold, ff_cold) | met |
| still-pixel read with kicks, T mode (mV) | within +-1.5 | 0.29 / 0.56 / 0.97 / 1.06 | met |
| S droop over 1.25 ms, neighbours at the clamp (mV) | <= 2 | 0.02 to 0.12 | met |
| PD swing under the clamp at 30 pA, 1.25 ms (mV) | >= 200 | 237 (ss_hot) | met |
| test source LSB (mV) / INL (LSB) / settling (us) | 2.5 +-1% / 0.25 / 0.5 | 2.4961 to 2.4976 / 3e-5 / 0.12 | met |
| comparator decision, 1 mV (ns) | <= 50 | 2.0 to 3.6 | met |
| RST driver to VAB (ns) / VAB bump (mV) | <= 20 / <= 20 | 2.4 to 3.7 / 6.2 to 13.5 | met |

The whole column pair simulates with every block as transistors and the readout logic in
d_cosim at about 40 to 60 CPU-s per simulated us (the cost follows the clock edges that switch
controls and the rppd strings; doc/failures.md). whole3 (I, T and C scenes at tt) runs in CI;
whole_c and seq (every corner) and the offset bench (12 samples at every corner) are too long for
CI and run from `benches/long.toml`.

The datasheet is `doc/datasheet.md`; design failures met on the way are in `doc/failures.md`;
the review of the plan and the bench covering each finding are in `doc/design_review.rst`;
`doc/crossings.md` holds the runs at the crossings of the ranges.

## Use

Two commands do all set-up on a fresh machine with the kit under `$PDK_ROOT` and the tools below:

    make demo     # the whole column pair at typical: I, T and C scenes with the readout logic
                  # (three ngspice runs in parallel, about 2 hours of CPU)
    make test     # the project's tests: measurement code (pytest) and the readout's logic bench

`make signoff` runs `signoff run` on every configuration in `signoff/`. `make BENCH` runs one
bench at typical (`make trim CORNER=ss_hot` at another corner); `make whole_c`, `make seq` and
`make offset` run the benches too long for CI; `make crossings` and `make clamp_spread` run the block benches
at the crossings of the ranges and the clamp over 12 seeds (doc/crossings.md).

Tools the project needs: ngspice 45 with XSPICE d_cosim and its Icarus bridge (ivlng), Icarus
Verilog, Python 3 with pytest, GNU make, the IHP SG13G2 kit, and `signoff`, the project's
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
| `signoff/` | the sign-off configuration, the locked limits (also the drawn group's, not used yet) and the pending list |
| `tests/` | pytest tests of the measurement code, the readout's Icarus bench, the planted fault |
| `doc/` | interfaces, datasheet, failures, design review |
