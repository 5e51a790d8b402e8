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

DATASHEET_BLOCKS

## CPU time (one thread, this machine)

DATASHEET_CPU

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
