#!/usr/bin/env python3
"""Write the VGA block benches benches/trim.sp and benches/vga_gain.sp.

Both emulate the C-mode slot of doc/interfaces.md (rtl/readout.sv), tick 250 ns, 28 ticks:
  tick 0 sel | 1-6 W_sig: az, ca | 7-12 L_sig: az, cb (ticks 7-11: cb opens one tick before az)
  13-14 reset | 15-20 L_ref: cb | 21-26 W_ref: ca, thp | 27 strobe: thp, comparator clk.
Every control is a registered output of the readout, so all edges sit on tick edges; the bench
gives them 2 ns ramps through 2 kohm (the level shifters' drive). The decks are plain ngspice
decks; this script only writes their long PWL lists. Run it from the project root after a
change of the slot table, and commit the decks it writes.
"""
import sys

TICK = 0.25        # us
NSLOT = 28
EDGE = 0.002       # us
T_PRIME = 3.0      # us of az toggling before the first slot (SC CMFB convergence)
READ = -0.01       # us after the strobe edge: the settled output at the end of W_ref, ca and thp
                   # still closed: what the comparator decides on. Inside the strobe tick the
                   # comparator's kick-back moves the VGA output common mode by ~0.9 V and the
                   # difference by +-20 mV for over 200 ns (see the vga notes), so no linear
                   # read is possible there.

# phase windows in ticks from the slot start: (first tick, end tick exclusive)
W_SIG = (1, 7)
L_SIG = (7, 13)
CB_SIG = (7, 12)
RESET = (13, 15)
L_REF = (15, 21)
W_REF = (21, 27)
STROBE = (27, 28)


def slot_start(k):
    """Start (us) of slot k; slot -1 is the warm-up slot (code 0 or gain 1, tie input, not read)."""
    return T_PRIME + NSLOT * TICK * (k + 1)


def pwl(levels, t_end):
    """levels: list of (t_us, 0/1 or value). Piecewise-constant with EDGE ramps."""
    pts = []
    cur = levels[0][1]
    pts.append((0.0, cur))
    for t, v in levels[1:]:
        if v == cur:
            continue
        pts.append((t, cur))
        pts.append((t + EDGE, v))
        cur = v
    return pts


def fmt(pts, logic=True):
    out = []
    for t, v in pts:
        if logic:
            out.append('%.4fu %s' % (t, '{vdd}' if v else '0'))
        else:
            out.append('%.4fu %.4f' % (t, v))
    return 'PWL(' + ' '.join(out) + ')'


def windows(slots, win):
    """(t, level) list for a control high in tick window win of every slot in slots."""
    ev = [(0.0, 0)]
    for s in slots:
        t0 = slot_start(s)
        ev.append((t0 + win[0] * TICK, 1))
        ev.append((t0 + win[1] * TICK, 0))
    return ev


def merge(*lists):
    ev = sorted([e for lst in lists for e in lst[1:]], key=lambda e: e[0])
    # merge adjacent windows (high ... low at the same instant as the next high)
    out = [(0.0, max(lst[0][1] for lst in lists))]
    i = 0
    while i < len(ev):
        t, v = ev[i]
        if v == 0 and i + 1 < len(ev) and abs(ev[i + 1][0] - t) < 1e-9 and ev[i + 1][1] == 1:
            i += 2
            continue
        out.append((t, v))
        i += 1
    return out


def prime_az():
    ev = [(0.0, 1)]
    t = TICK
    lvl = 0
    while t < T_PRIME - 1e-9:
        ev.append((t, lvl))
        lvl ^= 1
        t += TICK
    ev.append((T_PRIME, 0))
    return ev


def inv(ev):
    return [(t, 1 - v) for t, v in ev]


def src(name, ev, t_end):
    """Complementary pair name/nameb through 2 kohm."""
    p = pwl(ev, t_end)
    pb = pwl(inv(ev), t_end)
    return ('V%s %s_s 0 %s\nR%s %s_s %s 2k\nV%sb %sb_s 0 %s\nR%sb %sb_s %sb 2k\n'
            % (name, name, fmt(p), name, name, name, name, name, fmt(pb), name, name, name))


def phase_sources(slots, t_end):
    az = merge(prime_az(), windows(slots, (W_SIG[0], L_SIG[1])))
    ca = merge(windows(slots, W_SIG), windows(slots, W_REF))
    cb = merge(windows(slots, CB_SIG), windows(slots, L_REF))
    thp = windows(slots, (W_REF[0], STROBE[1]))
    clk = windows(slots, STROBE)
    return ''.join(src(n, e, t_end) for n, e in
                   (('az', az), ('ca', ca), ('cb', cb), ('thp', thp), ('clk', clk)))


def inputs(slots, contrast, t_end, base_x=1.452, base_n=1.448):
    """vmax/vmin: 4 mV tie; contrast[k] = (vmax_sig, vmin_sig) for slot k, set in the sel
    tick and back to the tie in the reset phase."""
    ex = [(0.0, base_x)]
    en = [(0.0, base_n)]
    for s in slots:
        if s in contrast:
            t0 = slot_start(s)
            ex += [(t0, contrast[s][0]), (t0 + RESET[0] * TICK, base_x)]
            en += [(t0, contrast[s][1]), (t0 + RESET[0] * TICK, base_n)]
    return ('Vvx vx_s 0 %s\nRvx vx_s vmax 50k\nVvn vn_s 0 %s\nRvn vn_s vmin 50k\n'
            % (fmt(pwl(ex, t_end), False), fmt(pwl(en, t_end), False)))


def static_bits(name, bits_per_slot, t_end):
    """bits_per_slot: dict slot -> 0/1, changed at the slot start (sel tick)."""
    ev = [(0.0, bits_per_slot.get('init', 0))]
    for s in sorted(k for k in bits_per_slot if k != 'init'):
        ev.append((slot_start(s), bits_per_slot[s]))
    return src(name, ev, t_end)


COMMON = """Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
* bias: 0.5 uA units into diode-connected units (the bias block's diode set), line estimate 0.5 pF
Ibn vdd vbn 0.5u
XMbn vbn vbn 0 0 sg13_hv_nmos w=1u l=4u
Cbn vbn 0 0.5p
Ibp vbp 0 0.5u
XMbp vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u
Cbp vbp vdd 0.5p
* vref: the chip's buffered 1.20 V reference, %s
Vref vrefs 0 1.2
Rref vrefs vref %s
Cref vref 0 5p
"""

TAIL = """* cx static off (C mode)
Rcx cx 0 2k
Rcxb cxb vdd 2k
* ext's output node capacitance estimate (replica drain + wire)
Cvx vmax 0 100f
Cvn vmin 0 100f
Rlo0 vlo 0 2k
Rhi0 vhi vdd 2k
%s
xdut vmax vmin outp outn az azb ca cab cb cbb cx cxb thp thpb g0 g0b g1 g1b vthr vtlo vtrima vmid vbn vbp vdd 0 vga
xcmp outp outn clk clkb q qb vdd 0 comp
* ls_dn stand-in: hv inverter on vddl
XMli y q vddl vddl sg13_hv_pmos w=1u l=0.4u
XMln y q 0 0 sg13_hv_nmos w=0.5u l=0.45u
* summing-node/CMFB start: CMFB control near vbn
.ic v(xdut.xota.vcm)=0.7
.save v(outp) v(outn)
"""

# vref: the trim and threshold levels are fractions of the vref pin. Through the 1 kohm of the
# first benches, the divider's 1.19 uA dropped 1.19 mV (-0.10 % on every tap and trim step);
# the chip's reference is a buffer with feedback, a few ohms at DC: 10 ohm and 5 pF here.
# Simulator accuracy of both benches. The threshold and trim steps are read to a few uV at the
# input (a few tens of uV at the output); the run-wide default reltol = 1e-4 allows ~130 uV on
# the ~1.3 V summing nodes and outputs, which showed as +-30 uV (tt) to +-80 uV (ff_cold) of
# scatter in the trim steps. At reltol = 1e-5 (and at 1e-6) the steps are smooth to 0.1 uV.
# These tolerances are the benches' own (they follow the run-wide .option line, so they win);
# they cost ~4.5x the CPU time (trim: 7 min a corner).
OPTIONS = '.options reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18\n'

RREF_NOTE = ('Thevenin 1.20 V; its DC output impedance %s (a buffer with feedback), and 5 pF of '
             'decoupling at the pin')


def read_time(s):
    return slot_start(s) + STROBE[0] * TICK + READ


def trim_deck(rref='10'):
    slots = list(range(-1, 18))
    t_end = slot_start(18) + 0.05
    # trim code per slot: slot k = code k for k = 0..15; ten low in 16, 17; warm-up slot code 0
    bits = {}
    for b in range(4):
        d = {'init': 0}
        for k in range(16):
            d[k] = (k >> b) & 1
        d[16] = 0
        bits['ta%d' % b] = d
    ten = {'init': 0, -1: 1, 16: 0}
    contrast = {17: (1.472, 1.428)}
    hdr = """* trim: trim span and steps of column 0, input-referred at gain 4 (transistors, schematic)
* GENERATED by benches/gen_vga_benches.py (edit the generator, not this deck). One transient of 18 C-mode slots (28 ticks of 250 ns,
* doc/interfaces.md) after 3 us of auto-zero toggling and one warm-up slot (code 0, not read):
* slots 0..15: trim code 0..15 (ten high); slot 16: ten low (untrimmed, the mid tap);
* slot 17: ten low again with a 40 mV contrast, which gives the gain alpha of this very run.
* The VGA input is a zero contrast (the sig and ref reads are the same 4 mV tie) in slots 0..16,
* so the settled output is minus the threshold charge: the threshold input-referred is
* T(k) = -out(k)/alpha, read from the settled (linear) VGA output at the end of W_ref, 10 ns
* before the strobe edge (ca and thp still closed), what the comparator decides on (never by
* bisection; inside the strobe tick the comparator's kick-back leaves no linear read).
* Threshold code 5 (40 mV at gain 4). The trim pins ta<3:0> and ten change at the start of
* each slot (static pins in the product), through 2 kohm with 2 ns edges.
* vmax/vmin through 50 kohm; comparator load clocked in every strobe tick.
* Printed: span_lo_mv = T(0) - T(ten low), span_hi_mv = T(15) - T(ten low), step_max_mv =
* the largest T(k+1) - T(k); the steps, the output step per code against the taps, alpha and
* the pin level of vref are echoed (not as figures).
"""
    s = hdr + '\n' + COMMON % (RREF_NOTE % (rref + ' ohm'), rref)
    s += phase_sources(slots, t_end)
    s += src('g0', [(0.0, 0)], t_end)
    s += src('g1', [(0.0, 0), (slot_start(-1) - 0.5, 1)], t_end)
    for b in range(4):
        s += static_bits('ta%d' % b, bits['ta%d' % b], t_end)
    s += static_bits('ten', ten, t_end)
    s += inputs(slots, contrast, t_end)
    th = ('* static threshold code 5 (thr = 0101); column 1 trim tb = 0; level-shifted pins through 2 kohm\n'
          'xth vref vhi vlo vlo vhi vhi vlo vlo vhi ta0 ta0b ta1 ta1b ta2 ta2b ta3 ta3b vlo vhi vlo vhi '
          'vlo vhi vlo vhi ten tenb vthr vtlo vtrima vtrimb vmid vdd 0 thref')
    s += TAIL % th
    s += '.save v(vref) v(vtrima) v(vmid)\n'
    s += OPTIONS
    s += '.tran 5n %.3fu\n' % t_end
    c = ['.control', 'set num_threads=1', 'run']
    c.append('let vd = v(outp)-v(outn)')
    for k in range(18):
        c.append('meas tran o%d find vd at=%.4fu' % (k, read_time(k)))
    c.append('meas tran tap0 find v(vtrima) at=%.4fu' % read_time(0))
    c.append('meas tran tap15 find v(vtrima) at=%.4fu' % read_time(15))
    c.append('meas tran vpin find v(vref) at=%.4fu' % read_time(16))
    c.append('let alpha = (o17 - o16)/0.040')
    for k in range(17):
        c.append('let t%d = -1000*o%d/alpha' % (k, k))
    c.append('let span_lo = t0 - t16')
    c.append('let span_hi = t15 - t16')
    c.append('let smax = t1 - t0')
    for k in range(15):
        c.append('let s%d = t%d - t%d' % (k, k + 1, k))
        c.append('if s%d > smax' % k)
        c.append('  let smax = s%d' % k)
        c.append('end')
    c.append('let outstep = (o0 - o15)/(tap15 - tap0)')
    c.append('echo "not judged: alpha $&alpha, untrimmed threshold (mV) $&t16, vref pin $&vpin V"')
    c.append('echo "not judged: output per trim volt $&outstep (Ctr/Cf and the OTA\'s finite gain)"')
    c.append('echo "not judged: steps (mV) ' + ' '.join('$&s%d' % k for k in range(15)) + '"')
    c.append('echo "span_lo_mv = $&span_lo"')
    c.append('echo "span_hi_mv = $&span_hi"')
    c.append('echo "step_max_mv = $&smax"')
    c.append('rusage totcputime')
    c.append('.endc')
    c.append('.end')
    return s + '\n'.join(c) + '\n'


def gain_deck(rref='10'):
    slots = list(range(-1, 8))
    t_end = slot_start(8) + 0.05
    # gain per slot pair: 00, 01, 10, 11 -> 1, 2, 4, 8; contrast +-C with C such that the
    # output is +-0.4 V at every gain
    gains = [1, 2, 4, 8]
    cvals = {1: 0.2, 2: 0.1, 4: 0.05, 8: 0.025}
    contrast = {}
    g0 = {'init': 0}
    g1 = {'init': 0}
    for i, g in enumerate(gains):
        c = cvals[g]
        contrast[2 * i] = (1.45 + c, 1.45 - c)
        contrast[2 * i + 1] = (1.45 - c, 1.45 + c)
        g0[2 * i] = i & 1
        g1[2 * i] = (i >> 1) & 1
    hdr = """* vga_gain: VGA gain error at gains 1, 2, 4, 8 (transistors, schematic with estimated wires)
* GENERATED by benches/gen_vga_benches.py (edit the generator, not this deck). One full CDS cycle per point in the C-mode slot of
* doc/interfaces.md (28 ticks of 250 ns): sel, W_sig (az, ca), L_sig (az, cb for its first 5
* ticks), reset, L_ref (cb), W_ref (ca, thp), strobe (thp, comparator clock).
* vmax/vmin: ideal levels through 50 kohm (the ext output replicas' impedance) and 2 ns edges,
* 1.25-1.65 V; the reference read is a 4 mV tie. Two cycles per gain, contrast +C and -C:
* gain = (out(+C) - out(-C)) / (C(+) - C(-)), so the offset drops out; error against the
* nominal cap ratio 1/2/4/8 (whole cmim units). Threshold code 0, trim off (thref cell).
* The output is read at the end of W_ref, 10 ns before the strobe edge (ca still closed): what
* the comparator decides on; inside the strobe tick its kick-back leaves no linear read.
* Load: the comparator cell (clocked) with an hv-inverter stand-in of ls_dn.
* Priming: 12 az edges and one warm-up slot first, for the SC CMFB to converge from the
* operating point.
"""
    s = hdr + '\n' + COMMON % (RREF_NOTE % (rref + ' ohm'), rref)
    s += phase_sources(slots, t_end)
    s += static_bits('g0', g0, t_end)
    s += static_bits('g1', g1, t_end)
    s += inputs(slots, contrast, t_end)
    th = ('* static codes: thr = 0, ten = 0 (trim off); level-shifted pins through 2 kohm\n'
          'xth vref ' + ' '.join(['vlo vhi'] * 13) + ' vthr vtlo vtrima vtrimb vmid vdd 0 thref')
    s += TAIL % th
    s += OPTIONS
    s += '.tran 5n %.3fu\n' % t_end
    c = ['.control', 'set num_threads=1', 'run', 'let vd = v(outp)-v(outn)']
    for k in range(8):
        c.append('meas tran o%d find vd at=%.4fu' % (k, read_time(k)))
    for i, g in enumerate(gains):
        dc = 4 * cvals[g]  # (vx-vn)(+C) - (vx-vn)(-C) = 4C
        c.append('let err_g%d = 100*((o%d-o%d)/(%.6f)/%d - 1)' % (g, 2 * i, 2 * i + 1, dc, g))
    for g in gains:
        c.append('echo "err_g%d_pct = $&err_g%d"' % (g, g))
    c.append('rusage totcputime')
    c.append('.endc')
    c.append('.end')
    return s + '\n'.join(c) + '\n'


if __name__ == '__main__':
    rref = sys.argv[1] if len(sys.argv) > 1 else '10'
    open('benches/trim.sp', 'w').write(trim_deck(rref))
    open('benches/vga_gain.sp', 'w').write(gain_deck(rref))
