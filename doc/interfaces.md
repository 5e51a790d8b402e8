# Bectra block interfaces (first cut)

The blocks of the column pair, their ports, signal levels and the readout phase order that ties
them together. Each block is one file `cells/NAME.sp` holding `.subckt NAME ...` with exactly the
ports below, in this order. The plan of record is the architecture (revision 4); where this page
differs it says why (doc/failures.md has the bench that showed it).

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
vga    vmax vmin outp outn az azb ca cab cb cbb thp thpb g0 g0b g1 g1b vthr vtlo vtrim vmid vbn vbp vdd vss
thref  vref thr0 thr0b thr1 thr1b thr2 thr2b thr3 thr3b ta0 ta0b ta1 ta1b ta2 ta2b ta3 ta3b tb0 tb0b tb1 tb1b tb2 tb2b tb3 tb3b tena tenab tenb tenbb vthr vtlo vtrima vtrimb vmid vdd vss
comp   inp inn clk clkb q qb vbp vdd vss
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
(gate selpb, active low) to b and bb. S is a 59 fF cap_cmim to vss, and PD carries a 32 fF
cap_cmim beside the photodiode (~28 fF), so that the read kicks through the input devices move PD
and S alike (the architecture's S of 100 fF let PD move three times as far). Even rows sit on
b0/bb0, odd rows on b1/bb1.

`ext` per column: W phase (phw): PMOS loads on all four lines with their common gate driven by a
min selector of the line voltages, NMOS tail on vn (3 uA), NMOS output replica -> vmax, a clamp
that sinks a losing line about 0.5 V above the winner. L phase (phl): NMOS loads with a max
selector, PMOS tail on vp, PMOS output replica -> vmin, the mirror clamp. vn is held at vss
outside W and vp at vdd outside L (not floating, not parked at a mid level), so every read of a
kind sees the same coupling whatever the previous row held. wr: write configuration (line b0/b1
load diode-connected, bb0/bb1 the output, pedestal pre-compensation by the b/bb write-load ratio).
The test row is a pixel's inputs and selects, each input >= 100 unit devices, gates on tstep (line
b0) and tbase (line bb0), selects tseln / tselpb. vmax and vmin hold their last value when their
phase is off (the VGA samples them only in their own phase).

`vga`: bottom-plate SC CDS around `ota`; one cmim unit (~25 fF); Cf = 1 unit, Cs = 1, 2, 4, 8 units
by g<1:0> (00 -> 1, 01 -> 2, 10 -> 4, 11 -> 8); side A (Cs_A) samples vmax (ca), side B samples
vmin (cb). vmax and vmin each carry 4 units to vss inside the cell (the sampling switches open on
that node whatever drives it). In I mode side B works alone (vmin_sig and vmin_ref through cb) and side A is idle. az: OTA auto-zero and Cf reset. thp: threshold cap (1 unit) steps
vtlo -> vthr and trim cap (1 unit) steps vmid -> vtrim during the transfer. Output after the
transfer: outp - outn = alpha * ((vmax_ref - vmin_ref) - (vmax_sig - vmin_sig))... with the sign
chosen so that a contrast above threshold drives outp - outn positive and the comparator fires.

`thref`: one divider for both columns. A common top (11.88 units) feeds node x = 0.56 vref
(0.672 V), and two branches of equal rppd units run from x to vss: a threshold branch of 21 units
and a trim branch of 54 units. vthr = threshold tap thr (32.0 mV a code, code 5 = 160 mV), vtlo =
the threshold branch's ground end. The trim branch gives 12.444 mV a unit; vmid is its tap 8.
The ratio of trim to threshold step is 7:18, as in one 675-unit string with threshold taps every
18 units and trim taps every 7. Each column has its own 4-bit trim code and enable (ta<3:0> and
tena for column 0, tb<3:0> and tenb for column 1). The VGA's threshold and trim caps are one unit
each against Cf of one unit, so at gain 4 a threshold code is 8.0 mV and a trim level 3.111 mV
input-referred.

Trim word of one column (17 levels, level 0 = untrimmed):

| enable | code c | level | vtrim |
|---|---|---|---|
| low | any | 0 | vmid (trim tap 8) |
| high | 0 to 7 | c - 8 (-8 to -1) | trim tap c |
| high | 8 to 15 | c - 7 (+1 to +8) | trim tap c + 1 |

A level l moves the column's threshold by l x 3.111 mV input-referred at gain 4 (a higher level
gives a higher threshold), so the reach is -24.89 to +24.89 mV. The tester picks the level whose
nominal step brings its estimate nearest 40 mV and sets the enable and code from this table.

`tsrc`: 1280 equal rppd half-units from vrst, LSB 2.5 mV; base = 1.400 V (or 1.40125 V with half);
step = 1.400 V + 2.5 mV * code; 32:1 hv transmission-gate tree; en low: string off, 0 uA.

## Readout phases (4 MHz clock, tick 250 ns)

All controls are registered outputs of `rtl/readout.sv`, at vddl, level-shifted in `bectra`. The
phase lengths are localparams there; `benches/scenes.py` reads them.

| phase | ticks | T mode (one row) | C mode (row pair, MOD on) | I mode (one row) | test (code k) |
|---|---|---|---|---|---|
| sel | 1 | pe | pe | pe | pe0, tsrc code k |
| W_sig | 4 | seln, phw, ca, az | seln, phw, ca, az | - | tseln, phw, ca, az |
| L_sig | 4 (I: 5) | selp, phl, cb, az | selp, phl, cb, az | selp, phl, cb, az | tselp, phl, cb, az |
| write | 8 | seln, phw, wr; sp for the first 7 | - | (after reset) seln, phw, wr; sp for the first 7 | - |
| reset | 2 | - | rst (split falls, below) | rst in the first tick | tsrc to code 0, half 0 |
| L_ref | 4 | selp, phl, cb | selp, phl, cb | selp, phl, cb, thp | tselp, phl, cb |
| W_ref | 4 | seln, phw, ca, thp | seln, phw, ca, thp | - | tseln, phw, ca, thp |
| strobe | 1 | comparator clk, thp | clk, thp | clk, thp | clk, thp |
| reset PD | 2 | rst (PD reset), pe off | - | - | - |

Slots: C and test 20 ticks (5.0 us), T 28 (7.0 us), I 21 (5.25 us). The extractor settles to 0.5 mV
in 0.79 us (W) and 0.98 us (L) at ss_hot (tie bench), so the phases are 4 ticks, not the plan's 3,
and select to decision in C mode is 19 ticks plus the comparator's decision (about 4.76 us). I mode
keeps a 5-tick L_sig: a bright row can need vp to fall from vdd by about 2 V. Selects are
phase-gated: the NMOS select (seln, tseln) is on only in the W phases and the write, the PMOS
select (selp, tselp) only in the L phases. az is held one tick past L_sig (into the reset), so cb
opens while the summing nodes are still held and its charge cancels between the signal and
reference reads; thp stays high through the strobe. ca (cb in I mode) opens on the strobe tick's
rising edge and clk_cmp is high for the tick's second half only (rising on the clock's falling
edge), so the comparator decides on a held VGA output. ca, cb and thp close on the clock's falling
edge half a tick into their phase and open on a rising edge: a bank that opens on an edge is off
before the next bank or the threshold and trim plates close and kick the summing nodes. In I mode both reads are L phases: side B
samples vmin_sig and vmin_ref through cb and side A is idle, so the read kicks of the PMOS inputs
are common to both reads. pe0/pe1 (ext line-pair enables) are high from sel to strobe for the pair
of each selected row (pair 0 in test mode). rst_ab is high in T, C and test (RST of the deselected
rows rests at vab), low in I.

C-mode pairings alternate frame by frame: pairing A reads (0,1) and (2,3), pairing B reads
(1,2). Each frame resets every pair of the next frame's pairing in the slot where the later of its
two rows is read, so both rows of a read pair start their exposure together; at most two RST
lines fall on one edge (the second reset tick takes the second group).

Priming: after every start and mode entry, 10 one-tick az pulses (20 ticks) run before the first
slot, test mode included. Masks: two frames on entry to T, one on entry to I, the first pairing-A
frame on entry to C. Events are sampled on the clock edge that ends the strobe tick; ev_row gives
the row read, or the first row of the pair in C.

## Frame timing and the bench's light

A frame is its row slots followed by an idle gap of `gap` ticks (an input of the readout, 0 to
255 ticks; 0 in the product at full rate is allowed). The benches light the pixels only during
the gap, so that PD holds still while a row is read, as it nearly does over a real 1.25 ms frame
(at 0.3 mV/us, against 15 mV/us in a compressed bench frame). The readout outputs a frame-start
pulse `fstart` (one tick, at the first slot of every frame) so that a bench can find its frames.
