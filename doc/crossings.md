# Crossings, S droop and clamp spread

The locked corners pair slow transistors with slow passives at low supply (ss_hot, ss_cold) and
fast transistors with fast passives at high supply (ff_cold). The specification asks for each
block's shortest bench to be run once, outside CI, at the crossings that the ranges allow: slow
and cold, fast and hot at low supply, and passives against transistors. This note records those
runs, the S droop of F12 and the clamp spread of F15. Every figure below is from the schematic
(no layout is extracted), simulated by `signoff sim` with the kit's corner libraries.

## Crossings

`make crossings` (mk/part3.mk) writes `build/crossings/crossings.toml`, a configuration that
includes `signoff/bectra.toml` and adds the four corners below, so the benches, cells, options and
rows are those of the project. The locked limits file is not touched, and the file lives under
build/, so `make signoff` never runs it. Each bench runs once per crossing with
`signoff sim build/crossings/crossings.toml BENCH --corner CROSSING -j 1`, two runs at a time,
and the printed figures and row verdicts are collected in `build/crossings/summary.txt`.

| Crossing | MOS | vdd (V) | Temperature (C) | res, cap | vddl (V) |
|---|---|---|---|---|---|
| xc_ss_cold | ss | 3.0 | 0 | wcs | 1.08 |
| xc_ff_hot_lo | ff | 3.0 | 85 | bcs | 1.08 |
| xc_ss_rcbcs | ss | 3.0 | 85 | bcs | 1.08 |
| xc_ff_rcwcs | ff | 3.6 | 0 | wcs | 1.32 |

The slow-cold crossing is the same point as the locked ss_cold corner. It is kept in the set as
a check that the added configuration reproduces the locked corner (bias_start gives identical
figures at both). The passive crossings take the supply and temperature of ss_hot and ff_cold.

Benches run: comp, ls_rst, bias_start, tsrc, clamp, pixel_write, tie, vga_loop and pixel_droop.
Not run: trim and vga_gain, for their cost (a trim run seen on this machine had used 7.6
CPU-minutes and was still running), noise (a stretch-row estimate), and the whole-pair benches
whole3, whole_c, seq and offset. The 36 runs take about 13 minutes on two cores.

### Results

Run on 2026-12-22, 03:02 to 03:15 UTC, on commit cce2142 with the uncommitted cell edits of that day
(ext.sp as saved at 03:05 UTC). Limits are those of the rows in signoff/bectra.toml and the
locked limits. A figure in bold misses its row.

| Row (limit) | xc_ss_cold | xc_ff_hot_lo | xc_ss_rcbcs | xc_ff_rcwcs |
|---|---|---|---|---|
| comp_decision (≤ 50 ns) | 3.2 | 3.2 | 3.6 | 2.0 |
| ls_rst_settle (≤ 20 ns) | 3.5 | 2.9 | 3.7 | 2.4 |
| vab_bump (≤ 20 mV) | 6.24 | 8.99 | 6.64 | 13.54 |
| bias_start (≤ 20 us) | 0 | 0 | 0 | 0 |
| bias_current (≤ 5 uA) | 2.22 | 3.55 | 3.71 | 2.19 |
| tsrc_lsb (2.475 to 2.525 mV) | 2.4971 | 2.4967 | 2.4961 | 2.4976 |
| tsrc_inl (≤ 0.25 LSB) | 8.0e-7 | 3.3e-5 | 2.3e-5 | 7.6e-6 |
| tsrc_settle (≤ 0.5 us) | 0.119 | 0.091 | 0.095 | 0.121 |
| tsrc_off (≤ 0.01 uA) | 1.1e-9 | 6.2e-6 | 2.2e-6 | 1.4e-6 |
| clamp_swing (≥ 200 mV) | 239.4 | 306.1 | **174.9** | 238.8 |
| write_eps (±1.5 mV) | -1.32 | 1.13 | 0.20 | **2.40** |
| tie_w_k2 (±2 mV) | -0.25 | -0.19 | -0.35 | -0.27 |
| tie_w_k4 (±2 mV) | 0.23 | 0.19 | -0.01 | -0.22 |
| tie_l_k2 (±2 mV) | -0.12 | -0.13 | -0.14 | -0.07 |
| tie_l_k4 (±2 mV) | 0.47 | 0.17 | 0.58 | -0.09 |
| vga_pm (≥ 55 deg) | 89.8 | 89.7 | 89.7 | 89.8 |
| cmfb_pm (≥ 45 deg) | 83.0 | 83.5 | 83.5 | 83.1 |
| s_droop (≤ 2 mV) | 0.054 | 0.076 | 0.112 | 0.053 |

Figures that no row judges but that bear on the window:

| Figure | xc_ss_cold | xc_ff_hot_lo | xc_ss_rcbcs | xc_ff_rcwcs |
|---|---|---|---|---|
| bias unit current (uA, bias_start) | 0.414 | 0.659 | 0.685 | 0.425 |
| VCL (V, bias_start) | 1.178 | 1.194 | 1.335 | 1.061 |
| vab (V, bias_start) | 1.951 | 1.767 | 2.043 | 1.708 |
| clamp level at 30 pA (V, clamp) | 1.227 | 1.275 | 1.414 | 1.117 |
| write error before SP opens (mV, pixel_write) | 5.35 | 9.98 | 8.20 | 12.18 |

### What failed

- clamp_swing at xc_ss_rcbcs: 174.9 mV against at least 200 mV. The clamp at 30 pA sits at
  1.414 V, so PD cannot fall further than about 0.19 V from the 1.60 V reset. The cause is in
  the bias block. VCL is the gate-source voltage of a long NMOS at the core's unit current, and
  the unit current follows the rppd of the beta-multiplier: with bcs resistors it is 0.685 uA
  instead of 0.501 uA at ss_hot, which lifts VCL from 1.226 to 1.335 V and vab from 1.899 to
  2.043 V. VCL is flat over temperature by design but not over the resistor corner.
- write_eps at xc_ff_rcwcs: +2.40 mV against ±1.5 mV, with the largest write error before SP
  opens (12.2 mV). The cause has not been found.
- At xc_ff_rcwcs the clamp at 30 pA is 1.117 V, below the ≈ 1.25 V WTA floor of the signal
  window. That floor is stated at ss, 3.0 V, 0 C and no row judges it at ff, so this is listed,
  not counted as a miss.

An earlier run of the same set, at 02:47 to 02:55 UTC on the ext, pixel and tsrc netlists and
the clamp, pixel_write and tie benches that preceded those above, also missed tie_w_k2 (-2.59 mV) and tie_w_k4 (-5.10 mV) at xc_ff_rcwcs
and write_eps at xc_ss_cold (-2.97 mV), xc_ss_rcbcs (-2.39 mV) and xc_ff_rcwcs (+1.51 mV). The
netlists above meet the tie rows everywhere and write_eps at the first two of those crossings,
while write_eps at xc_ff_rcwcs moved from +1.51 to +2.40 mV.

## S droop over a frame (F12)

`benches/pixel_droop.sp` holds S of one pixel at 1.55 V for 1.25 ms with its row deselected and
SP and MOD off through their level shifters. Its own PD, the left neighbour's PD and the right
neighbour's PD (the pdr node that S reaches through MOD) are lit at 3 nA, 100 times the stated
30 pA, with RST at vab from the bias block, so all three sit at the clamp from the start. A
column stand-in (a pixel-sized input on PD with the 2 uA ext tail) holds vn at its W level for
the whole frame, the lowest vn and so the largest SP leak. The row s_droop (at most 2 mV, the
pixel budget of the architecture) is judged at every corner.

| Corner | droop_mv | PD at clamp (V) | vn (V) |
|---|---|---|---|
| tt | 0.021 | 1.113 | 0.248 |
| ss_hot | 0.121 | 1.154 | 0.252 |
| ss_cold | 0.054 | 1.119 | 0.224 |
| ff_cold | 0.056 | 1.090 | 0.259 |
| ff, 3.0 V, 85 C, bcs (fast hot at low supply) | 0.076 | 1.133 | 0.286 |

The fast-hot point was run with
`signoff sim signoff/bectra.toml pixel_droop --corner ff_cold --at temp=85 --at vdd=3.0 --at vddl=1.08`
and again as xc_ff_hot_lo in `make crossings`, with the same figure. These runs use the pixel
with S of 59 fF. A scratch copy of the ss_hot deck with reltol 1e-6 and vntol 1e-8 gave
0.1211 mV, the same as at the project's reltol 1e-4.

The bench sees the failure that F12 describes. With the right neighbour's PD and vn forced to
0 V through 1 kOhm (the unclamped case), the same deck at ss_hot droops 3.72 mV, and 1.09 mV
with only the neighbour at 0 V.

## Clamp spread at 85 C (F15)

`make clamp_spread` runs

```
signoff sim signoff/bectra.toml clamp --corner ss_hot --samples 12 -j 2 --out build/clamp_spread
```

and lists each sample's figures in `build/clamp_spread/samples.txt` (fixed seeds 1 to 12, kit
mismatch libraries). Run on 2026-12-22 at 03:00 UTC:

| Figure | Mean | Sample sigma | Range |
|---|---|---|---|
| clamp30_v (V) | 1.2845 | 19.9 mV | 1.2437 to 1.3198 |
| clamp3n_v (V) | 1.1434 | 20.2 mV | 1.1061 to 1.1814 |
| clamp30_v - clamp3n_v (mV) | 141.1 | 3.87 mV | |

The two clamp levels move together (correlation 0.98). Most of their 20 mV sample sigma is the
bias block's own mismatch, common to every pixel of the array: in four samples, rerun with VCL and
vab printed, VCL spanned 1.189 to 1.246 V and vab 1.838 to 1.928 V. The pixel-to-pixel spread that
F15 budgets comes from each pixel's own RST device. The bench has no two pixels at the same
photocurrent, so it is estimated by hand from the two pixels at 30 pA and 3 nA, which share vab:
sigma of the difference over √2 gives 2.7 mV against the 6 mV budget. This assumes that both
pixels spread alike. Twelve samples bound little: the 95% interval of a sigma from 12 samples is
about 0.7 to 1.7 times the estimate, and an earlier run of the same command on the previous pixel
netlist and clamp bench (the same RST size, other draws) gave 5.0 mV. Pooled, the two runs give
4.1 mV. The common part moves the whole array's clamp, and the lowest clamp level at 30 pA in
these 12 samples, 1.244 V, lies just under the ≈ 1.25 V WTA floor.
