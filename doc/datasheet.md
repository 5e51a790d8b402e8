# Bectra column pair: datasheet (first cut, schematic level)

Every figure here is from a schematic-level simulation (kit devices with junction areas, wire
loads estimated; no block is drawn yet), at the corner named, by the bench named. Corners:
tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C, wcs), ss_cold (3.0 V, 0 C, wcs), ff_cold (3.6 V, 0 C, bcs).
Limits are the specification's; the project's own rows come from the architecture's block budgets
and the design review.

## Operation

| item | value | source |
|---|---|---|
| supply | vdd 3.0 to 3.6 V (sg13_hv), vddl 1.08 to 1.32 V (logic), vref 1.20 V, vrst 1.60 V | specification |
| readout clock | 4 MHz (tick 250 ns) | rtl/readout.sv |
| row slot | T 38 ticks (9.5 us), C 28 ticks (7.0 us, row pair), I 26 ticks (6.5 us), test 28 ticks | rtl/readout.sv, doc/interfaces.md |
| phases | W and L 6 ticks each, write 10 ticks (set by the extractor's settling) | tie, pixel_write benches |
| threshold | 16 codes of 8 mV input-referred at gain 4 (code 5 = 40 mV) | thref |
| trim | 16 codes of 3.200 mV input-referred at gain 4, trim_en low = untrimmed mid point | thref, vga |
| test source | 32 codes of 2.5 mV from a 1.400 V base, half-LSB base 1.40125 V | tsrc |
| priming | two masked frames on entry to T, one on entry to C and to I | rtl/readout.sv |

## Block figures at typical (tt)

Run: `signoff run signoff/bectra.toml` on this tree (schematic), tt unless said; every corner's
figure is in the README's table and in `build/signoff/bectra/spec/values.csv` after a run.

| block | figure | value | bench |
|---|---|---|---|
| ext | tie error W / L, four tied inputs | 0.16 / 0.34 mV | tie |
| ext | phase settling W / L (plan 0.6 us) | about 1.3 us (tie bench, every corner: 1.2 to 1.4 us) | tie |
| ext + pixel | write pedestal eps | -0.94 mV (ss_cold -2.97 mV, unmet) | pixel_write |
| ext | current per column | about 3.4 uA average in a phase (budget 7) | tie |
| bias | total current / unit currents N, P | 2.71 uA / 0.51, 0.48 uA | bias_start |
| bias | start-up, slow supply ramp | 0 us after the supply's 90% | bias_start |
| bias | VAB / clamp level | 1.86 V / 1.17 V | bias_start |
| pixel | PD stop under the clamp at 30 pA, 85 C, 1.25 ms | 1.296 V (swing 247 mV, C-mode load) | clamp (ss_hot) |
| ls_rst | to within 10 mV of VAB / VAB bump | 2.7 ns / 10.3 mV | ls_rst |
| vga | gain error at gains 1, 2, 4, 8 | -0.58, -0.23, -0.18, -0.15 % | vga_gain |
| ota | phase margin gain-1 loop / CMFB loop | 89.7 / 83.2 deg | vga_loop |
| vga | input-referred noise (.noise estimate: ngspice has no periodic noise analysis) | 1.87 mV rms | noise |
| vga + thref | trim reach / largest step | -23.993 .. +23.999 mV / 3.20007 mV | trim |
| comp | decision for 1 mV / offset sigma (12 seeds, earlier run) | 2.6 ns / 4.5 mV | comp |
| tsrc | LSB / INL / settling to 0.1 LSB | 2.4971 mV / 8e-7 LSB / 0.107 us | tsrc |
| readout | Icarus bench checks / unknown outputs after reset | 0 failed / 0 | logic |
| whole pair, I mode | vout/gain + threshold against intensity (0.08 to 0.70 V) | within 7 mV | whole3 I segment (by hand) |
| whole pair, I mode | vout at gain 1, intensity 0.99 / 1.24 V | 0.89 / 0.93 V (saturated) | whole3 I segment (by hand) |
| whole pair, C mode | 100 mV edge / flat pair: contrast read at the pixels, events | 100.8 mV, fires / 10 to 11 mV, quiet: 0 wrong outcomes | whole3 C segment (by hand) |

## CPU time (one thread, this machine)

Measured on this machine (8 cores), one ngspice thread a run, schematic netlists.

| bench | what | CPU time | in CI |
|---|---|---|---|
| vga_gain | two CDS cycles a gain, reltol 1e-5 | 3 to 4 min a corner | yes |
| trim | 17-slot transient, reltol 1e-5 | 6 to 10 min a corner | yes |
| noise, vga_loop, comp, tsrc, tie, pixel_write, ls_rst, clamp, bias_start | block benches | 2 s to 1 min a corner | yes |
| logic | Icarus bench of the readout | under 1 s | yes |
| signoff run (all of the above, 4 corners) | | 68 CPU-min, 14 min on 8 cores | yes |
| whole3 (3 segments: I 63 us, T 129 us, C 39 us) | whole pair with the readout in d_cosim | 15 to 22 s per simulated us in I and T mode (I segment 16 to 23 min); the C segment took 40 CPU-min for 39 us (61 s per us) | no (make whole3) |
| whole_c (2 segments a corner: T 129 us, C 75 us) | the same | about 50 CPU-min a corner | no (make whole_c) |
| seq (82 us) | whole pair in test mode | about 20 CPU-min a corner | no (make seq) |
| offset | one column, untrimmed and trimmed runs | about 7 CPU-min a run, 48 runs | no (make offset) |

## Known limits of this cut

1. Settling: a C-mode row pair takes 7.0 us from select to decision (phases set by the extractor's
   settling with the vn/vp line swings), over the 5 us of row settle_c.
2. The whole pair costs far more CPU than the plan's CI table assumed (plan: 6 to 10 minutes per
   whole-pair bench); see the CPU table. The scene benches run as parallel segments.
3. Comparator kick-back: at the strobe the VGA outputs' common mode jumps by about 0.86 V and
   their difference moves by about 20 mV for over 200 ns (vga bench at tt); the trip point with
   the comparator on the VGA output is read from the whole-pair benches only.
4. Trim rows: at tt, ss_hot and ss_cold the reach misses +-24 mV by 1 to 8 uV (the rows have zero
   margin by the specification's arithmetic, architecture F4); at ff_cold the trim and threshold
   paths deliver about 1% less charge per volt than the sampling path (cause not found).
5. Pixel-pair offsets (NMOS pair against PMOS pair) are pixel offsets that the column trim cannot
   see (architecture, known limit 1); the drawn group's flat-field offset is later work.
