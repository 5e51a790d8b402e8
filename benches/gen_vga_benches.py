#!/usr/bin/env python3
"""Write the VGA gain bench benches/vga_gain.sp.

It emulates the phase order of the C-mode slot of rtl/readout.sv in 16 ticks of 250 ns:
  tick 0 sel | 1-3 W_sig: az, ca | 4-6 L_sig: az, cb | 7-8 reset (az held through tick 7)
  9-11 L_ref: cb | 12-14 W_ref: ca, thp | 15 strobe: thp, comparator clk on its second half
  (ca opens on the strobe tick's rising edge, the clock rises on its falling edge).
ca, cb and thp close on tick edges here, half a tick before the readout closes them; the bench
gives them 2 ns ramps through 2 kohm (the level shifters' drive). The decks are plain ngspice
decks; this script only writes their long PWL lists. Run it from the project root after a
change of the slot table, and commit the decks it writes.
"""
import sys

TICK = 0.25        # us
NSLOT = 16
EDGE = 0.002       # us
T_PRIME = 3.0      # us of az toggling before the first slot (SC CMFB convergence)
READ = -0.01       # us after the comparator clock's edge: the output with ca open and thp still
                   # closed, what the comparator decides on.

# phase windows in ticks from the slot start: (first tick, end tick exclusive)
W_SIG = (1, 4)
L_SIG = (4, 7)
CB_SIG = (4, 7)
AZ_END = 8         # az is held through the first reset tick, one tick past cb
RESET = (7, 9)
L_REF = (9, 12)
W_REF = (12, 15)
STROBE = (15, 16)
CLK = (15.5, 16)   # comparator clock: the strobe tick's second half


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
    az = merge(prime_az(), windows(slots, (W_SIG[0], AZ_END)))
    ca = merge(windows(slots, W_SIG), windows(slots, W_REF))
    cb = merge(windows(slots, CB_SIG), windows(slots, L_REF))
    thp = windows(slots, (W_REF[0], STROBE[1]))
    clk = windows(slots, CLK)
    return ''.join(src(n, e, t_end) for n, e in
                   (('az', az), ('ca', ca), ('cb', cb), ('thp', thp), ('clk', clk)))


def inputs(slots, contrast, t_end, base_x=1.452, base_n=1.448, moves=()):
    """vmax/vmin: 4 mV tie; contrast[k] = (vmax_sig, vmin_sig) for slot k, set in the sel
    tick and back to the tie in the reset phase. moves: (pin, t_on, t_off, dv) steps of an
    open input (hold cases)."""
    ex = [(0.0, base_x)]
    en = [(0.0, base_n)]
    for s in slots:
        if s in contrast:
            t0 = slot_start(s)
            ex += [(t0, contrast[s][0]), (t0 + RESET[0] * TICK, base_x)]
            en += [(t0, contrast[s][1]), (t0 + RESET[0] * TICK, base_n)]
    for pin, t_on, t_off, dv in moves:
        ev, base = (ex, base_x) if pin == 'vmax' else (en, base_n)
        ev += [(t_on, base + dv), (t_off, base)]
    ex.sort(key=lambda e: e[0])
    en.sort(key=lambda e: e[0])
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

TAIL = """* ext's output node capacitance estimate (replica drain + wire)
Cvx vmax 0 100f
Cvn vmin 0 100f
Rlo0 vlo 0 2k
Rhi0 vhi vdd 2k
%s
xdut vmax vmin outp outn az azb ca cab cb cbb thp thpb g0 g0b g1 g1b vthr vtlo vtrima vmid vbn vbp vdd 0 vga
xcmp outp outn clk clkb q qb vbp vdd 0 comp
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
# Simulator accuracy: the run-wide reltol = 1e-4 allows ~130 uV on the ~1.3 V summing nodes and
# outputs, which showed as +-30 to +-80 uV of scatter in the read outputs; the bench's own
# tolerances (they follow the run-wide .option line, so they win) cost ~4.5x the CPU time.
OPTIONS = '.options reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18\n'

RREF_NOTE = ('Thevenin 1.20 V; its DC output impedance %s (a buffer with feedback), and 5 pF of '
             'decoupling at the pin')


def read_time(s):
    return slot_start(s) + CLK[0] * TICK + READ


# hold cases (slots 8 and 9, gain 4, tie input): while one side's bank floats, its open input
# moves by DV_OPEN and a fixture steps the summing nodes' common mode by ~20 mV (CM_STEP through
# CM_C onto each node, ~370 fF a node); the differential output should not move.
# Slot 8: side A floats in L_ref (vmax moves at tick 10); slot 9: side B floats in W_ref (vmin
# moves at tick 13). Each read 10 ns before the step's tick and 10 ns before the phase's end;
# slots 10 and 11 repeat 8 and 9 without the moves, and their change (the phase's settling
# tail, ~0.1-0.4 mV of output) is taken off.
DV_OPEN = 0.2
CM_C = '10f'
CM_STEP = 0.75
HOLD_A = (10, 12)
HOLD_B = (13, 15)


def gain_deck(rref='10'):
    slots = list(range(-1, 12))
    t_end = slot_start(12) + 0.05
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
    g0[8] = 0
    g1[8] = 1
    ta = slot_start(8) + HOLD_A[0] * TICK
    tb = slot_start(9) + HOLD_B[0] * TICK
    moves = (('vmax', ta, slot_start(8) + W_REF[0] * TICK, DV_OPEN),
             ('vmin', tb, slot_start(10), DV_OPEN))
    cm = [(0.0, 0.0), (ta, CM_STEP), (slot_start(9), 0.0), (tb, CM_STEP), (slot_start(10), 0.0)]
    hdr = """* vga_gain: VGA gain error at gains 1, 2, 4, 8 (transistors, schematic with estimated wires)
* GENERATED by benches/gen_vga_benches.py (edit the generator, not this deck). One full CDS cycle
* per point in the phase order of the readout's C-mode slot in 16 ticks of 250 ns: sel, W_sig (az,
* ca), L_sig (az, cb), reset (az held through its first tick), L_ref (cb), W_ref (ca, thp), strobe
* (thp; ca opens on its rising edge, the comparator clock rises on its falling edge). ca, cb and
* thp close on tick edges, half a tick before rtl/readout.sv closes them.
* vmax/vmin: ideal levels through 50 kohm (the ext output replicas' impedance) and 2 ns edges,
* 1.25-1.65 V; the reference read is a 4 mV tie. Two cycles per gain, contrast +C and -C:
* gain = (out(+C) - out(-C)) / (C(+) - C(-)), so the offset drops out; error against the
* nominal cap ratio 1/2/4/8 (whole cmim units). Threshold code 0, trim off (thref cell).
* The output is read 10 ns before the comparator clock's edge (ca open, thp still closed): what
* the comparator decides on.
* Load: the comparator cell (clocked) with an hv-inverter stand-in of ls_dn.
* Priming: 12 az edges and one warm-up slot first, for the SC CMFB to converge from the
* operating point.
* Hold cases (float_err_mv, gain 4): side A floating through L_ref while vmax moves 200 mV,
* side B floating through W_ref while vmin moves 200 mV, each with a ~20 mV common-mode step
* of the summing nodes; the change of the differential output / 4 (input-referred, mV); the
* larger of the two is printed.
"""
    s = hdr + '\n' + COMMON % (RREF_NOTE % (rref + ' ohm'), rref)
    s += phase_sources(slots, t_end)
    s += static_bits('g0', g0, t_end)
    s += static_bits('g1', g1, t_end)
    s += inputs(slots, contrast, t_end, moves=moves)
    s += ('* fixture: a common-mode step of the summing nodes, %s from one source onto each\n'
          'Vcm cm_s 0 %s\nCcma cm_s xdut.xa %s\nCcmb cm_s xdut.xb %s\n'
          % (CM_C, fmt(pwl(cm, t_end), False), CM_C, CM_C))
    th = ('* static codes: thr = 0, tena = tenb = 0 (trim off); level-shifted pins through 2 kohm\n'
          'xth vref ' + ' '.join(['vlo vhi'] * 14) + ' vthr vtlo vtrima vtrimb vmid vdd 0 thref')
    s += (TAIL % th).replace('.save v(outp) v(outn)', '.save v(outp) v(outn) v(xdut.xa) v(xdut.xb)')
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
    # settling at gain 8: W_ref's output 2 ticks after ca closes against its value at W_ref's
    # end (ca still closed), in % of the W_ref step
    for k in (6, 7):
        t0 = slot_start(k)
        c.append('meas tran w%da find vd at=%.4fu' % (k, t0 + W_REF[0] * TICK - 0.01))
        c.append('meas tran w%db find vd at=%.4fu' % (k, t0 + (W_REF[0] + 2) * TICK))
        c.append('meas tran w%dc find vd at=%.4fu' % (k, t0 + W_REF[1] * TICK - 0.01))
        c.append('let st%d = 100*abs((w%db-w%dc)/(w%dc-w%da))' % (k, k, k, k, k))
    c.append('echo "# settling at gain 8, 2 ticks into W_ref (% of the step): $&st6, $&st7"')
    for name, k, hold in (('a', 8, HOLD_A), ('b', 9, HOLD_B)):
        for case, kk in (('', k), ('r', k + 2)):
            t0 = slot_start(kk)
            for j, tk in enumerate(hold):
                tr = t0 + tk * TICK - 0.01
                c.append('meas tran h%s%s%d find vd at=%.4fu' % (case, name, j, tr))
                c.append('meas tran c%s%s%d find v(xdut.xa) at=%.4fu' % (case, name, j, tr))
                c.append('meas tran d%s%s%d find v(xdut.xb) at=%.4fu' % (case, name, j, tr))
        c.append('let fe%s = 1000*((h%s1-h%s0)-(hr%s1-hr%s0))/4' % ((name,) * 5))
        c.append('let cm%s = 1000*((c%s1+d%s1)-(c%s0+d%s0)-(cr%s1+dr%s1)+(cr%s0+dr%s0))/2'
                 % ((name,) * 9))
    c.append('let fe = fea')
    c.append('if abs(feb) > abs(fea)\n  let fe = feb\nend')
    c.append('echo "# hold, side A floating: $&fea mV (common mode stepped $&cma mV); side B '
             'floating: $&feb mV ($&cmb mV)"')
    c.append('echo "float_err_mv = $&fe"')
    c.append('rusage totcputime')
    c.append('.endc')
    c.append('.end')
    return s + '\n'.join(c) + '\n'


if __name__ == '__main__':
    rref = sys.argv[1] if len(sys.argv) > 1 else '10'
    open('benches/vga_gain.sp', 'w').write(gain_deck(rref))
