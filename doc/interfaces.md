# Bectra block interfaces (first cut)

The blocks of the column pair, their ports, signal levels and the readout phase order that ties
them together. Each block is one file `cells/NAME.sp` holding `.subckt NAME ...` with exactly the
ports below, in this order. The plan of record is the architecture (revision 3); where this page
differs it says why.

## Supplies and levels

| net | value | note |
|---|---|---|
| vdd | 3.3 V (3.0 to 3.6) | every analog block, sg13_hv devices only |
| vddl | 1.2 V (1.08 to 1.32) | sg13g2_stdcell logic and the low side of the level shifters |
| vref | 1.20 V | threshold divider (`thref`), fed by the bench through a real source impedance |
| vrst | 1.60 V | pixel reset level and test-source string top |
| vab | from `bias` | RST gate rest level in T and C (anti-blooming clamp, PD >= ~1.25 V) |
| PD window | 1.25 to 1.60 V in T and C; 0.2 to 1.6 V in I | |

Every digital control reaches the analog blocks through `ls_up` (1.2 V -> vdd) and arrives as a
complementary pair `X` / `Xb` at vdd levels (active high `X`). Static pins (gain, threshold code,
trims) are level-shifted the same way.

## Bias distribution

`bias` gives gate voltages, not currents:
- `vbn`: gate of the NMOS unit `sg13_hv_nmos w=1u l=4u` (source at vss) carrying 0.5 uA at tt.
- `vbp`: gate of the PMOS unit `sg13_hv_pmos w=4u l=4u` (source at vdd) carrying 0.5 uA at tt.
- `vab`: RST gate rest level (decoupled by >= 1 pF cmim inside `bias`).
A block makes its currents by repeating unit devices on these gates (separate instances or kit
m=, never m= on a project subcircuit). Cascode levels are made inside the block that needs them.
A block bench may make vbn/vbp with a bench current through a diode-connected unit.

## Cells and ports

```
pixel  pd pdr b bb vn vp rst sp mod seln selpb vrst vdd vss
ext    b0 bb0 b1 bb1 vn vp vmax vmin phw phwb phl phlb wr wrb tseln tselpb tstep tbase vbn vbp pe0 pe0b pe1 pe1b vdd vss
bias   vbn vbp vab vdd vss
ota    inp inn outp outn cmref vbn vbp vdd vss az azb
vga    vmax vmin outp outn az azb ca cab cb cbb cx cxb thp thpb g0 g0b g1 g1b vthr vtlo vtrim vmid vbn vbp vdd vss
thref  vref thr0 thr0b thr1 thr1b thr2 thr2b thr3 thr3b ta0 ta0b ta1 ta1b ta2 ta2b ta3 ta3b tb0 tb0b tb1 tb1b tb2 tb2b tb3 tb3b ten tenb vthr vtlo vtrima vtrimb vmid vdd vss
comp   inp inn clk clkb q qb vdd vss
tsrc   vrst c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b half halfb en enb base step vdd vss
ls_up  a y yb vddl vdd vss
ls_rst a ab_sel y vab vddl vdd vss        (ab_sel high: low level is vab; low: low level is vss)
ls_dn  a y vddl vdd vss
column ... = ext + vga + comp (hierarchy only)
bectra ... = two columns, 4x2 pixels, tsrc, thref, bias, level shifters (hierarchy only)
```

Pixel (11 T): RST (vrst -> pd, gate rst), SP (s <-> drain node of the NMOS S-input, so that the
write buffer closes its loop on S), MOD (s <-> pdr), NMOS inputs on pd and s with sources on vn,
NMOS selects (gate seln) to b and bb; PMOS inputs on pd and s with sources on vp, PMOS selects
(gate selpb, active low) to b and bb. S is a 100 fF cap_cmim to vss. Even rows sit on b0/bb0, odd
rows on b1/bb1.

`ext` per column: W phase (phw): PMOS loads on all four lines with their common gate driven by a
min selector of the line voltages, NMOS tail on vn, NMOS output replica -> vmax. L phase (phl):
NMOS loads with a max selector, PMOS tail on vp, PMOS output replica -> vmin. wr: write
configuration (line b0/b1 load diode-connected, bb0/bb1 the output, pedestal pre-compensation).
The test row is a pixel's inputs and selects, each input >= 100 unit devices, gates on tstep (line
b0) and tbase (line bb0), selects tseln / tselpb. vmax and vmin hold their last value when their
phase is off (the VGA samples them only in their own phase).

`vga`: bottom-plate SC CDS around `ota`; one cmim unit (~25 fF); Cf = 1 unit, Cs = 1, 2, 4, 8 units
by g<1:0> (00 -> 1, 01 -> 2, 10 -> 4, 11 -> 8); side A (Cs_A) samples vmax (ca) or vmin (cx, I
mode), side B samples vmin (cb). az: OTA auto-zero and Cf reset. thp: threshold cap (1 unit) steps
vtlo -> vthr and trim cap (1 unit) steps vmid -> vtrim during the transfer. Output after the
transfer: outp - outn = alpha * ((vmax_ref - vmin_ref) - (vmax_sig - vmin_sig))... with the sign
chosen so that a contrast above threshold drives outp - outn positive and the comparator fires.

`thref`: 375 equal rppd units from vref; threshold taps every 10 units (vthr = tap 10*thr, vtlo =
tap 0), trim taps every 4 units (vtrimX = tap 4*trimX when ten is high, the mid tap (30 units) when
ten is low), vmid = the mid tap. One divider for both columns; trims per column (ta = column 0,
tb = column 1).

`tsrc`: 1280 equal rppd half-units from vrst, LSB 2.5 mV; base = 1.400 V (or 1.40125 V with half);
step = 1.400 V + 2.5 mV * code; 32:1 hv transmission-gate tree; en low: string off, 0 uA.

## Readout phases (4 MHz clock, tick 250 ns)

All controls are registered outputs of `rtl/readout.sv`, at vddl, level-shifted in `bectra`.

| phase | ticks | T mode (one row) | C mode (row pair, MOD on) | I mode (one row) | test (code k) |
|---|---|---|---|---|---|
| sel | 1 | seln/selpb of the row | both rows | row | tseln/tselpb, tsrc code k |
| W_sig | 6 | phw, ca, az | phw, ca, az | - | phw, ca, az |
| L_sig | 6 | phl, cb (5), az | phl, cb (5), az | phl, cb (5), az | phl, cb (5), az |
| write | 10 | wr, sp, phw (S := PD) | - | (after reset) wr, sp, phw | - |
| reset | 2 | - | rst both rows (to vrst) | rst (PD reset) | tsrc to code 0, half 0 |
| L_ref | 6 | phl, cb | phl, cb | - | phl, cb |
| W_ref | 6 | phw, ca, thp | phw, ca, thp | phw, cx, thp | phw, ca, thp |
| strobe | 1 | comparator clk, thp | clk, thp | clk, thp | clk, thp |
| reset PD | 2 | rst (PD reset) | - | - | - |

Row slot: T 38 ticks (9.5 us), C 28 ticks (7.0 us), I 26 ticks (6.5 us), test 28 ticks (7.0 us).
The W and L phases (6 ticks) and the write (10 ticks) are set by the extractor's settling, which
the first plan put at 0.6 us a phase: the lines, vn and vp swing by about a volt at each W/L change
(tie bench: 1.2 to 1.4 us a phase, about 2 us for the write, at every corner). The C-mode row pair
therefore takes 7 us from select to decision, above the 5 us of the specification's settle_c row
(listed as unmet). cb opens one tick before az ends in L_sig, so that its switch charge is taken
while the summing nodes are still held; thp stays high through the strobe, so that the threshold
and trim plates never float before the decision. In I mode side B samples vmin_sig (cb) and takes
vmax_ref through cx: its transfer is alpha * (vmax_ref - vmin_sig), intensity with the right sign.
pe0/pe1 (ext line-pair enables) are high from sel to strobe for the pair of each selected row
(pair 0 in test mode, where the test row sits). The bench frame is four row slots (two in C). In I
mode, the write has phw as in T: the write buffer is the pixel pair with the column's PMOS loads and
the NMOS tail (W configuration). Selects (seln, selp, or tseln/tselp in test) stay on from sel to
strobe; sp, wr and phw of the write phase all end together. The select of the row is off in T's
reset PD. C mode reads the fixed row pairs (0,1) and (2,3) (see `rtl/readout.sv` for why the
shifted pair (1,2) is not read in a 4-row column). rst_ab is high in T, C and test (RST of the
deselected rows rests at vab), low in I. Priming (events masked and flagged): two frames on entry to
T, one on entry to C and to I; every start from idle is an entry. Events are sampled on the clock
edge that ends the strobe tick.

## Frame timing and the bench's light

A frame is its row slots followed by an idle gap of `gap` ticks (an input of the readout, 0 to
255 ticks; 0 in the product at full rate is allowed). The benches light the pixels only during
the gap, so that PD holds still while a row is read, as it nearly does over a real 1.25 ms frame
(at 0.3 mV/us, against 15 mV/us in a compressed bench frame). The readout outputs a frame-start
pulse `fstart` (one tick, at the first slot of every frame) so that a bench can find its frames.
