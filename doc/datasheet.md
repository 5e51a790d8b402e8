# Bectra column pair: datasheet (first cut, schematic level)

Every figure here is from a schematic-level simulation (kit devices with junction areas, wire
loads estimated), at the corner named, by the bench named, except the flat-field offset of the
drawn group (section Drawn group), which is simulated on its extracted netlist. Corners:
tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C, wcs), ss_cold (3.0 V, 0 C, wcs), ff_cold (3.6 V, 0 C, bcs).
Limits are the specification's; the project's own rows come from the architecture's block budgets
and the design review.

## Operation

| item | value | source |
|---|---|---|
| supply | vdd 3.0 to 3.6 V (sg13_hv), vddl 1.08 to 1.32 V (logic), vref 1.20 V, vrst 1.60 V | specification |
| readout clock | 4 MHz (tick 250 ns) | rtl/readout.sv |
| row slot | T 28 ticks (7.0 us), C 20 ticks (5.0 us, row pair), I 21 ticks (5.25 us), test 20 ticks | rtl/readout.sv, doc/interfaces.md |
| phases | W and L 4 ticks (I-mode L_sig 5), write 8 ticks, set by the extractor's settling (0.82 / 0.97 us at ss_hot) | tie, pixel_write benches |
| frame time at 800 fps | T 128 x 7.0 us = 0.90 ms (1.40x margin), I 0.67 ms (1.86x), C 64 x 5.0 us = 0.32 ms (3.9x) | by calculation |
| threshold | 16 codes of 8 mV input-referred at gain 4 (code 5 = 40 mV) | thref |
| trim | 17 levels per column (4-bit code plus its own enable; enable low = level 0), 3.111 mV a level at gain 4, reach +-24.89 mV | thref, vga |
| test source | 32 codes of 2.5 mV from a 1.400 V base, half-LSB base 1.40125 V | tsrc |
| priming | 10 one-tick az pulses after every start and mode entry (test mode too); two masked frames on entry to T, one on entry to I, the first pairing-A frame on entry to C | rtl/readout.sv |
| pixel | S 59 fF cmim, PD 32 fF cmim beside the photodiode (~28 fF bench model) | cells/pixel.sp |

## Block figures

Runs: one clean-clone run of `.ci/run` on this tree (`signoff run signoff/bectra.toml`, every
block bench at tt, ss_hot, ss_cold and ff_cold, schematic), and the whole-pair runs by hand at tt
where marked. The ext and ext + pixel rows (tie, kick, pixel_write, l_floor) are from `signoff
sim` at the four corners after the L-phase floor change (F16); the whole-pair rows predate it.
The table predates the threshold path's changes (comparator preamplifier and followers, the
VGA's series-shunt-series switches, the extractor's ceiling, decoupling and test-row stacks);
the section Threshold path and the README give this tree's figures where they were run.

| block | figure | value | bench |
|---|---|---|---|
| ext | tie error W / L, two and four tied inputs (tt, ss_hot, ss_cold, ff_cold) | -0.42 to 0.33 / -0.79 to 0.99 mV | tie |
| ext | phase settling to 0.5 mV, W / L (four corners) | 0.64 to 0.82 / 0.82 to 0.98 us | tie |
| ext | I-mode dark row after a bright one (vmin against a plain dark read) | -0.21 to -0.47 mV | tie |
| ext | vmin - PD in a held L phase at PD 1.55 / 0.67 / 0.3 V (four corners) | -5.2 to -3.6 / -2.2 to 0.0 / +2.7 to +5.8 mV (F16 limit 10) | l_floor |
| ext | the same at PD 0.2 V (stretch) | +7.8 / +13.6 / +18.8 / +5.4 mV (tt, ss_hot, ss_cold, ff_cold) | l_floor |
| ext | current per column (bench current less its 1 uA bias) | 6.48 to 7.01 uA (budget 7; 7.01 at ff_cold) | tie |
| ext + pixel | write pedestal eps (tt, ss_hot, ss_cold, ff_cold) | 0.80 / 1.35 / -1.30 / 0.89 mV | pixel_write |
| ext + pixel | still pixel in T mode, read kicks included | 0.52 / 0.34 / 0.84 / 1.55 mV (limit 1.5: missed at ff_cold) | kick |
| pixel | S droop over 1.25 ms, neighbours at the clamp | 0.02 to 0.12 mV | pixel_droop |
| pixel | PD swing under the clamp at 30 pA, 85 C, 1.25 ms | 237 mV (C-mode load) | clamp (ss_hot) |
| vga | gain error at gains 1, 2, 4, 8 (20-tick slot; worst over the four corners) | -1.63 (ff_cold), -0.58, -0.38, -0.20 % | vga_gain |
| ota | phase margin gain-1 loop / CMFB loop | 89.7 to 89.8 / 83.0 to 83.5 deg | vga_loop |
| vga | input-referred noise (.noise estimate: ngspice has no periodic noise analysis) | 1.80 to 2.11 mV rms | noise |
| vga + thref | trim reach / largest step (675-unit string, four corners) | -24.67 to -24.87 .. +24.73 to +24.87 mV / 3.106 to 3.116 mV | trim |
| comp | decision for 1 mV | 2.0 to 3.6 ns | comp |
| tsrc | LSB / INL / settling to 0.1 LSB with 100 fF on base and step | 2.4961 to 2.4976 mV / 3e-5 LSB / 0.12 us (with both columns' test rows on base and step the source misses the 0.5 us row) | tsrc |
| ls_rst | to within 10 mV of VAB / VAB bump | 2.4 to 3.7 ns / 6.2 to 13.5 mV | ls_rst |
| readout | Icarus bench checks / unknown outputs after reset | 0 failed / 0 | logic |
| whole pair, I mode (tt) | VGA output at gain 1 linear (within 30 mV + 3%) up to | 1347 mV of intensity | whole3 I segment, by hand, schematic |
| whole pair, I mode (tt) | vmin at the signal read against the lowest input, 1.3 / 1.0 V exposure | +16.8 / +0.7 mV (F16 misses at 1.3 V: the L_sig kick takes that PD well under 0.3 V) | whole3 I segment, by hand, schematic |
| whole pair, I mode (tt) | dark rows after bright ones, 100 / 50 mV of exposure | 104.2 / 51.5 mV at the pixel nodes, 94.1 / 39.9 mV read; no event (160 mV) | whole3 I segment, by hand, schematic |
| whole pair, C mode (tt) | edge between rows 1 and 2 (pairing B), 100 mV intended | 102.0 / 101.6 mV at the pixels, fires in both columns | whole3 C segment, signoff sim at tt, scene nodes at 74 fF |

## Threshold path

One programmed 40 mV threshold (code 5, gain 4) is read four ways: by the trim bench (VGA,
thref and comparator with static inputs), by the cds bench (the whole pair's test path at the
strobe, both columns strobing, PWL pins), by the offset bench (one column: test path and the
normal path through the pixels) and by the whole3 T segment. They do not agree yet.

| figure | value | run |
|---|---|---|
| trim bench, untrimmed threshold (tt / ss_cold) | trim steps 3.105 / 3.105 mV, span -24.82..+24.83 / -24.83..+24.83 mV | trim, signoff sim, this tree, schematic |
| offset bench, test path / normal path / path_diff (tt, nominal) | 46.02 / 41.08 / +4.95 mV (review: 52.37 / 44.77 / +7.60) | offset, signoff sim --samples 0, before the VGA's series-shunt-series switches, schematic |
| offset bench, after the tester's trim (tt, nominal) | -4.82 mV (level -2 from trip codes 19 and 19; review: -7.32) | the same run |
| extractor W read, test step against a pixel's PD (DC, tt) | gain 1.001 (ten stacks of ten units) against 0.994; 0.946 with the former long devices | scratch DC sweep of ext, schematic |
| comparator kick, one comparator on a real VGA and thref (tt / ss_hot) | common mode 9.31 / 7.64 mV, differential 22.3 / 17.1 uV input-referred | comp_kick, signoff sim, schematic |
| comparator input load, per side (tt) | about 1 fF differential (160 fF with the preamplifier alone) | AC of the comparator, scratch, schematic |
| comparator offset (tt, 7 mismatch samples) | sigma 5.0 mV at its input (budget 6) | comp, scratch mismatch runs, schematic |
| trim reach in the pair, both columns, the readout's own C-mode sequence through the pair's level shifters, 50 kOhm sources (tt / ss_hot / ss_cold / ff_cold) | -24.81..+24.84 / -24.73..+24.83 / -24.72..+24.79 / -24.80..+24.80 mV, steps at the ends and around level 0 3.09 to 3.11 mV (tt, ff_cold); threshold at level 0 40.2 mV, gain 3.99 to 4.00 | trim_pair, signoff sim, schematic (tt and ff_cold at reltol 2e-5, ss_hot and ss_cold at 1e-4) |
| VGA gain error in the column driven by its own ext, the readout's test sequence, gain 1 / 2 / 4 / 8 (tt; ss_hot; ff_cold) | -0.11 / +0.04 / -0.17 / -0.11 %; +0.50 / +0.01 / +0.35 / +1.36 %; ff_cold -0.21 / +0.46 / +0.26 / +1.13 % | gain_col, signoff sim, schematic |
| cds (whole pair, tt) | see the CI log; with the preamplifier before its followers: settle -25.8 mV at vo, kick 765 uV, common-mode step 31.9 mV, no line through codes 15 and 17 | cds, signoff sim, schematic |

The comparator now fires on the strobe tick's falling edge, 125 ns after ca (cb in I mode) has
opened, so it decides on a held VGA output; a preamplifier with a static tail behind bootstrapped
source followers keeps the StrongARM's kick off the VGA outputs. The test row's NMOS inputs are
ten stacks of ten pixel-size units each, so that the test step is read with a pixel's gain. The
VGA's sampling switches and the threshold and trim plates close half a tick into their phase and
open on the tick's edge, so that a bank that opens is off before the next one closes; each VGA
input carries 4 cmim units (100 fF) to vss, so that the switches open on a defined node whatever
drives it.

## Drawn group

`group` (cells/group.sp) is the 2x2 pixel group of rows 0 and 1 with both columns' `ext`, drawn
by `layout/group.py` from the kit's PCells (nmosHV, pmosHV, cmim, isolbox, ptap1, ntap1) and built by
`make gds` into build/gds/group.gds. The photodiode is not drawn: it stays the bench model on
the pd ports, as in every other bench, so the schematic holds no diode either.

![layout of the group](group.png)

Devices sit in rows, NMOS rows on the substrate and PMOS rows each in one n-well (the selector
followers xpf0 to xpf3 of each column in an n-well of their own at gcp), with taps at most 12 um
apart. The max-selector followers xnf0 to xnf3 of each column sit in one row inside the column's
isolbox (the kit's PCell, w=14u l=12u, turned by 90 degrees so that the four 8u/1u devices fit its
11.9 x 9.9 um p-well). A ptap at the row's start ties that p-well to gcn, and the NWell ring with its
buried layer is tied to vdd through the ring's Metal1. ThickGateOx stays inside the ring, because
the ring's tap keeps only 0.24 um of NWell around it (NW.e1 asks 0.62 um under ThickGateOx). Each row has a channel above it: a Metal2 stub rises from every terminal to one Metal3
track of its net, and nets that span rows meet on vertical Metal4 spines. The branch lines, vn
and vp run vertically on Metal4, each branch line between two vss lines on the same metal. The capacitors sit on Metal5 and TopMetal1 over the rows.
Column 1's ext is column 0's floorplan shifted to the right; the pixels sit above column 0's.

| item | value |
|---|---|
| size | 152.5 x 224.4 um (34,212 um^2, signoff's group.area_um2) |
| pixel pitch | 20.0 x 14.6 um (budget 20 x 24 um) |
| devices | 348 MOS, 12 cmim and 2 isolbox as in the schematic, 32 dummies |
| wiring | 5.05 pF in all (group.wiring_fF); pd00 12.7 fF, pd01 21.9 fF, S 12 fF; branch lines 109 to 150 fF (61 to 84 fF of it to vss); vn and vp 143 to 206 fF |
| ports | the 50 ports of cells/group.sp, each labelled on its Metal3 track in the top cell |

Wiring figures are each net's total extracted capacitance (to ground and to other nets) from
`signoff extract signoff/group.toml group`, taken on the layout before the isolboxes; they are
not yet in any bench, and the extraction does not run on the present layout (see below).

Matching, as drawn:
- The four pixels are one tile repeated at the pitch, with the PD and S inputs side by side
  in both the NMOS and the PMOS row, and a dummy at each end of every pixel row.
- Each column's line loads and its replica load sit side by side between dummies (xnl0 to xnl3
  with xrpl, xpl0 to xpl3 with xrnl), and so do the limiters (xnlm with xrplm, xplm with xrnlm).
- The test row's step and base units are interleaved so that both have the same centroid in
  each column (NMOS in five rows of four, PMOS in four rows of five).

Not yet drawn for matching: shields along the branch lines' Metal3 tracks (the vertical Metal4
runs are shielded), dummies at the ends of the test-row arrays, and equal wiring on b and bb
(c1b0 carries 150 fF of wire against 126 fF on c1bb0, with 14 fF to each of c1vn and c1vp).
pd01, which is also column 0's pdr, couples 7.3 fF to mod against under 0.5 fF on pd00.

| check | command | result |
|---|---|---|
| DRC, kit deck | `python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/gds/group.gds --topcell=group --mp=2 --no_density` | no violation on the layout before the isolboxes; not rerun |
| DRC | `signoff run signoff/group.toml --only drc` | PASS |
| LVS | `signoff run signoff/group.toml --only lvs` | FAIL: signoff reads no isolbox device (see below) |
| extraction | `signoff run signoff/group.toml --only pex` | ERROR: Magic extracts no isolbox |
| group_flat_offset (stretch) | `signoff run signoff/group.toml` (flat, 12 samples at four corners), on the layout before the isolboxes | 13.38 mV at ff_cold against 10 (missed); not run on the present layout |
| planted layout fault | `signoff run signoff/group.toml` (faults) | branch_via_left_out caught by LVS on the layout before the isolboxes; not judged now that LVS cannot run |

### Flat-field offset

The figures below were made on the layout before the isolboxes, with the extractor before its
L-phase change (max-selector followers 1u/2u on the substrate, loads 4u/4u); the flat bench
needs the extracted netlist, which the present layout does not give.

The flat bench (benches/flat.sp) reads the extracted group in C mode as the readout drives it:
both columns, pairing A (rows 0 and 1 reset together) and pairing B (the group's row 1 as row 1,
its row 0 standing in for row 2, their resets falling one tick apart). Every PD and every S sits
at one level for the signal read, 163 mV under the reset level: the bench sets it by a reset to
1.45 V, because equal photocurrents would drop the pixels by their own node capacitances. A read
is (vmax - vmin) at the end of the signal phases less (vmax - vmin) at the end of the reference
phases. A sample's figure is the largest magnitude of its four reads, and the row takes the mean
plus 3 sigma of that over 12 mismatch samples. The loads are the 124 undrawn rows, the left and
right neighbours' S and PD, and 0.2 pF for each VGA bank; bias is a bench 0.5 uA per unit.

| corner | group_flat_offset (mV, limit 10) | worst read, signed mean +- 3 sigma (mV) | reads' means (mV) |
|---|---|---|---|
| tt | 9.04 | c0b: -3.50 +- 5.49 | -3.90 / -3.27 / -3.50 / -2.61 |
| ss_hot | 5.12 | c0b: -0.21 +- 5.31 | -0.14 / -0.64 / -0.21 / -0.69 |
| ss_cold | 8.17 | c1b: 1.17 +- 7.95 | 3.12 / 1.84 / 3.10 / 1.17 |
| ff_cold | 13.38 (missed) | c1b: -4.98 +- 9.89 | -8.00 / -6.26 / -7.44 / -4.98 |

Reads are c0a / c1a / c0b / c1b (column, pairing). The signed column gives the single read with
the widest 3-sigma span; the row's figure reads 0.4 to 1.5 mV under it at ss_hot, ss_cold and
ff_cold. At ff_cold the reads average -5.0 to -8.0 mV: between the reset and the signal level
vmax follows PD with a gain of 1.026 and vmin with 0.985 (sample 1, column 0), so a flat field reads
as contrast in proportion to its drop. A run of the whole configuration (DRC, LVS, extraction,
48 flat runs, the fault) took 38 min 45 s on two cores (76 CPU-min), about 95 CPU-s a run.

LVS and extraction stop at the isolbox. signoff takes a schematic with an isolbox to the kit's
KLayout deck, but its own netlist reader has no isolbox device, so it refuses the schematic
(`Xext0/xiso uses isolbox, which is neither a defined subcircuit nor a device of the kit`). The
kit's deck, run alone (flat, net_only), finds both isolboxes (a = 168 p, p = 52 u) with S on the
followers' body net, which its ptap joins to their sources (gcn), and Bn on the substrate. Its I
terminal is a net of its own: the deck connects nBuLay only to that terminal and leaves the ring's
N+ active out of the ntaps under Recog.diode, so no drawing gives I the vdd of the schematic.
Magic, on the flattened GDS, puts each column's followers' body and source on one node apart
from vss, and extracts no isolbox device, so the extraction needs the project's own netlist
(`extracted` in signoff/group.toml).

## CPU time (one thread, this machine)

Measured on this machine (8 cores), one ngspice thread a run, schematic netlists, often with
other runs sharing the machine.

| bench | what | CPU time | in CI |
|---|---|---|---|
| trim | 20-slot transient, 16-tick slots, reltol 2e-5 | 15.7 CPU-min at tt (signoff sim, this machine loaded) | yes |
| trim_pair | both columns' VGAs, thref, bias and level shifters, 15 slots of the readout's sequence | 13 to 20 CPU-min a corner | yes |
| gain_col | both columns with ext, 13 test slots | about 27 CPU-s per simulated us, 180 to 190 CPU-s a slot, 40 to 60 CPU-min a corner | ss_cold only (make gain_col) |
| vga_gain | two CDS cycles a gain, reltol 1e-5 | 3 to 4 min a corner | yes |
| other block benches | | 2 s to 1 min a corner | yes |
| whole3 | I 45.2 us, T 94.4 us, C 35.4 us, in parallel | about 60 to 75 CPU-s per simulated us at tt with the two-branch divider and other runs on the machine (I segment 52 CPU-min); about 45 with the 675-unit string on a quieter machine | no (make demo) |
| seq | 48 us, test mode | about 45 CPU-min at tt | no (make seq) |
| whole_c | C 53.4 us and T 110.9 us a corner | over an hour a corner | no (make whole_c) |
| offset | one column, untrimmed and trimmed runs | the untrimmed run over 30 CPU-min at tt; 49 runs | no (make offset) |

## Known limits of this cut

1. I mode: in a held L phase vmin follows PD within 6 mV down to 0.3 V at every corner (l_floor;
   at 0.2 V within 19 mV). Both I-mode reads are L phases, so the read kicks are common and leave
   a gain error of about +5% (tt). The L_sig kick takes a pixel exposed to 0.3 V well under it,
   where vmin reads 16.8 mV high (whole3 I segment, tt).
2. T mode: the column's threshold reads about 13 mV above the programmed 40 mV in the whole pair
   (whole3 T segment, tt), while the VGA alone reads 40.0 mV (trim bench); the +-46 mV steps do
   not fire untrimmed. Cause partly found (doc/failures.md).
3. The test path reads about 30 mV less contrast than the test source applies (seq at tt), and
   the first test slot after priming trips at once; the sequencer's trip codes are not yet
   meaningful.
4. The whole pair costs 25 to 75 CPU-s per simulated us; whole_c and offset run outside CI.
5. At ff_cold the trim steps shrink toward the lowest taps (3.058 to 3.116 mV); the rows are met.
6. Comparator kick-back: at the strobe the VGA outputs' common mode jumps by about 0.86 V and
   their difference moves by about 20 mV for over 200 ns; the benches read the VGA output at the
   end of W_ref.
7. Pixel-pair offsets (NMOS pair against PMOS pair) are pixel offsets that the column trim cannot
   see (architecture, known limit 1). On the extracted group a flat field 163 mV under reset reads
   up to 13.38 mV at 3 sigma (ff_cold), over the stretch row's 10 mV; the other corners meet it.
8. The PD/S kick balance holds for the bench photodiode's 28 fF; about 0.19 mV of T-mode error
   per fF of photodiode capacitance (design review Q3, by hand).
9. A still pixel reads 1.55 mV in T mode at ff_cold (kick, limit 1.5): the W reads' near-tie
   offset (+1.26 mV between the signal and reference reads) is no longer offset by the L reads.
