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
 thref: 375-unit rppd divider: threshold and trim levels ─► vga: SC CDS, gain 1/2/4/8 ◄─────┘────────┘
 bias: beta multiplier + start-up, unit gates, VAB clamp level      └─► comp (StrongARM) ─ls_dn─► event[j]
```

## Results

Schematic-level figures (no block is drawn yet), all from one run of `signoff run
signoff/bectra.toml` on this tree (the run that CI repeats; nominal corners, no mismatch sample).
Every limit is the specification's, locked in `signoff/bectra.limits.toml`, or the project's own
(from the architecture's block budgets and the design review). Rows not met stand in
`signoff/pending`, which CI prints; the verdict of this tree is SIGNOFF OPEN, not a sign-off.

| row (specification) | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| gain_err_g1 / g2 / g4 / g8 (%) | within +-2 | -0.58 / -0.23 / -0.18 / -0.15 | -0.25 / -0.17 / -0.17 / -0.18 | -0.13 / -0.14 / -0.16 / -0.22 | -1.24 / -0.37 / -0.15 / -0.10 | met |
| vga_pm (deg, gain-1 loop) | >= 55 | 89.7 | 89.8 | 89.8 | 89.7 | met |
| cmfb_pm (deg) | >= 45 | 83.2 | 83.2 | 83.0 | 83.3 | met |
| bias_start (us) | <= 20 | 0 | 0 | 0 | 0 | met |
| logic_reset (unknown outputs) | 0 | 0 | | | | met |
| trim_span_lo (mV) | <= -24 | -23.993 | -23.9995 | -23.995 | -23.728 | unmet |
| trim_span_hi (mV) | >= 24 | 23.999 | 23.995 | 23.992 | 23.850 | unmet |
| trim_step (mV) | <= 3.2 | 3.20007 | 3.1998 | 3.1993 | 3.1864 | unmet (tt) |
| noise (mV rms, .noise estimate, stretch) | < 1.5 | 1.87 | 2.10 | 1.76 | 1.78 | stretch, unmet |
| main_tt, main_all, settle_c, power, seq_code | | | | | | whole-pair benches outside CI: pending |
| offset_untrim, thr_err_trim_tr | | | | | | offset bench outside CI, no figure yet: pending |
| thr_err_trim, model_agree, logic_bench, flow rows | | | | | | not built: pending |

| project row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| extractor tie error W, k = 2 / 4 (mV) | within +-2 | 0.26 / 0.16 | -0.01 / 0.14 | 0.57 / 1.37 | 0.29 / -0.22 | met |
| extractor tie error L, k = 2 / 4 (mV) | within +-2 | -0.19 / 0.34 | 0.23 / 2.73 | -0.19 / 0.22 | -0.15 / -0.30 | unmet (L k=4, ss_hot) |
| write pedestal eps (mV) | within +-1.5 | -0.94 | -1.41 | -2.97 | 0.40 | unmet (ss_cold) |
| RST driver to VAB (ns) / VAB bump (mV) | <= 20 / <= 20 | 2.7 / 10.3 | 3.9 / 6.6 | 3.5 / 6.2 | 2.2 / 14.9 | met |
| PD swing under the clamp at 30 pA, 1.25 ms (mV) | >= 200 | 273 | 247 | 254 | 296 | met |
| comparator decision, 1 mV (ns) | <= 50 | 2.6 | 3.6 | 3.2 | 2.0 | met |
| test source LSB (mV) / INL (LSB) / settling (us) | 2.5 +-1% / 0.25 / 0.5 | 2.4971 / 8e-7 / 0.107 | 2.4967 / 3e-5 / 0.118 | 2.4971 / 8e-7 / 0.119 | 2.4972 / 6e-6 / 0.096 | met |
| bias current (uA) | <= 5 | 2.71 | 2.70 | 2.22 | 2.98 | met |

The whole column pair simulates (every block as transistors, the readout logic in d_cosim), but at
about 15 s of CPU per simulated microsecond: its scene benches (whole3, whole_c), the sequencer
check (seq) and the offset bench run by hand from `benches/long.toml`, outside CI, and their rows
stay pending. whole3 at tt (`make whole3`, run by hand on this tree, schematic): its C segment
gives 0 wrong outcomes (an edge of 100 mV fires in the right columns, flat pairs read about 10 mV
and stay quiet); its I segment gives 3 wrong outcomes of 16 judged: every I-mode event is right
and vout follows the intensity within 7 mV up to 0.7 V, but at gain 1 the VGA's differential
output saturates near 0.9 V of intensity, so the 1.0 and 1.3 V exposures read low. Its T segment
had not finished when this tree was cut.

The datasheet is `doc/datasheet.md`; design failures met on the way are in `doc/failures.md`;
the review of the plan and the bench covering each finding are in `doc/design_review.rst`.

## Use

Two commands do all set-up on a fresh machine with the kit under `$PDK_ROOT` and the tools below:

    make demo     # the whole column pair at typical: I, T and C scenes with the readout logic
                  # (three ngspice runs in parallel, about an hour of CPU)
    make test     # the project's tests: measurement code (pytest) and the readout's logic bench

`make signoff` runs `signoff run` on every configuration in `signoff/`. `make BENCH` runs one
bench at typical (`make whole_c CORNER=ss_hot` at another corner).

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
| `benches/` | ngspice decks, one a bench; `benches/lib/` bench models (photodiode, neighbours, 124 load rows, the whole-pair bench); `benches/scenes.py` generates the scene files in `benches/gen/` and `tests/cases/` |
| `benches/post/` | measurement code (scene scoring, sequencer check), tested in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | interfaces, datasheet, failures, design review |
