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

Schematic-level figures (no drawn block yet), from the runs named in each row: `signoff sim
signoff/bectra.toml BENCH --corner CORNER`, or the CI run of `signoff run`. Every limit is the
specification's, locked in `signoff/bectra.limits.toml`; rows not met stand in `signoff/pending`.

RESULTS_TABLE

The datasheet is `doc/datasheet.md`; design failures met on the way are in `doc/failures.md`;
the review of the plan and the bench covering each finding are in `doc/design_review.rst`.

## Use

Two commands do all set-up on a fresh machine with the kit under `$PDK_ROOT` and the tools below:

    make demo     # the whole column pair at typical: I, T and C scenes with the readout logic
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
