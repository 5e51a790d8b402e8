"""Column threshold by linear extraction, and the tester's trim (architecture F5, F10).

Used by benches/offset.py.  The bench's decks write one table each with `wrdata` (one time
column, named vectors: score.read_table reads it).  Every comparator strobe (rising edge of
`clk`) is one slot; in it the VGA output vo = outp - outn is read at the end of the transfer,
just before the strobe rises (what the comparator decides on; a bench may also read it SETTLE
after the strobe, when the comparator's kick-back has died out, to see whether it had settled),
and the comparator's decision q (vdd levels) SETTLE after the strobe rose.

Threshold of a set of slots (x = the contrast applied, vo = the output read, q = decision):

    vo(x) = slope * (x - T) + v_trip          (a least-squares line, seqcheck.fit_zero)

T is where the line crosses the comparator's own trip level v_trip, never a bisection.  v_trip
is taken as 0 V of VGA output unless the decisions say otherwise: every slot with vo below the
trip must read 0 and every slot above it 1, so the trip lies in [max vo of the 0s, min vo of the
1s]; v_trip is the point of that bracket nearest 0 V.  Decisions that are not monotonic in vo
(a 1 below a 0) are an error.

The tester (test source and sequencer, F5) sees the threshold only as two trip codes: the first
code k of the base ramp whose contrast LSB*k exceeds T, and that of the half-LSB ramp, whose
contrast is LSB*k - LSB/2 (its base tap is half an LSB higher).  No trip by code 31 reports 31.
The two codes bound T to an interval of LSB/2; its middle is the tester's estimate T_est.  The
trim level (-8..+8, TRIM_STEP a level input-referred at gain 4) is the one that brings T_est
nearest the target, for the sign of dT/dlevel that the bench measured; trim_pins gives the
column's enable and 4-bit code for it (level 0: enable low).
"""
import math

from score import ScoreError, at, edges
from seqcheck import fit_zero

LSB = 2.5e-3          # test source code step, V (tsrc)
TRIM_STEP = 3.111e-3  # trim level input-referred at gain 4, V (thref 7 of 675 units, 1:4 caps)
TRIM_LEVELS = 8       # levels -8..+8
CODE_MAX = 31         # last code of a sequencer ramp
SETTLE = 200e-9       # strobe rise to the reading of q (and of a late vo), inside the strobe tick


class ThreshError(ScoreError):
    pass


def need(cols, name):
    if name not in cols:
        raise ThreshError(f"vector {name} missing from the table")
    return cols[name]


def strobes(cols, n_expected, clk="clk", level=None):
    """Rising edges of the comparator clock; their count must be n_expected."""
    t = need(cols, "time")
    c = need(cols, clk)
    lv = level if level is not None else 0.5 * max(c)
    ts = edges(t, c, rising=True, level=lv)
    if len(ts) != n_expected:
        raise ThreshError(f"{len(ts)} strobes in the table, {n_expected} expected")
    return ts


def read_slot(cols, ts, vo="vo", q="q", q_level=None, vo_delay=SETTLE):
    """(vo, decision) of the slot whose strobe rose at ts: vo at ts + vo_delay (negative: before
    the strobe, the output the comparator decides on), the decision at ts + SETTLE."""
    t = need(cols, "time")
    when = ts + vo_delay
    qv = need(cols, q)
    lv = q_level if q_level is not None else 0.5 * max(qv)
    v = at(t, need(cols, vo), when)
    if not math.isfinite(v):
        raise ThreshError(f"vo at {when:g} is not a number")
    return v, int(at(t, qv, ts + SETTLE) > lv)


def signal_time(cols, ts, az="az", cb="cb", level=None, early=20e-9):
    """End of the slot's signal read: the last falling edge of cb before the last falling edge
    of az before the strobe, less `early`.  az is held one tick past the signal read, into the
    reset, which starts with cb's fall (as does the test source's code 0)."""
    t = need(cols, "time")
    a, b = need(cols, az), need(cols, cb)
    lv = level if level is not None else 0.5 * max(a)
    az_before = [x for x in edges(t, a, rising=False, level=lv) if x < ts]
    cb_before = [x for x in edges(t, b, rising=False, level=lv) if az_before and x < az_before[-1]]
    if not cb_before:
        raise ThreshError(f"strobe at {ts:g}: no signal read before it")
    return cb_before[-1] - early


def contrast(cols, names, when):
    """max - min of the inputs `names` at time `when` (C mode: the 2x2 group's PD and S)."""
    if len(names) < 2:
        raise ThreshError("a contrast needs two or more inputs")
    t = need(cols, "time")
    v = [at(t, need(cols, n), when) for n in names]
    return max(v) - min(v)


def trip_level(decisions):
    """The comparator's trip level in vo from (vo, q) pairs: 0 V unless the decisions bracket
    it elsewhere; returns (v_trip, lo, hi) with lo/hi the bracket (None where open)."""
    if not decisions:
        raise ThreshError("no decisions")
    zeros = [v for v, q in decisions if q == 0]
    ones = [v for v, q in decisions if q == 1]
    lo = max(zeros) if zeros else None
    hi = min(ones) if ones else None
    if lo is not None and hi is not None and lo >= hi:
        raise ThreshError(f"decisions not monotonic in the VGA output: a 0 at {lo * 1e3:.2f} mV, "
                          f"a 1 at {hi * 1e3:.2f} mV")
    v = 0.0
    if lo is not None and v < lo:
        v = lo
    if hi is not None and v > hi:
        v = hi
    return v, lo, hi


def threshold(points, v_trip=0.0):
    """Contrast where the line through points (x, vo) reaches v_trip: (T, slope).  A slope that
    is not positive (the output does not follow the contrast the right way) is an error."""
    if len(points) < 2:
        raise ThreshError("fewer than two slots for a line")
    xs = [p[0] for p in points]
    if max(xs) - min(xs) <= 0:
        raise ThreshError("the slots apply one contrast only")
    thr, slope = fit_zero([(x, v - v_trip) for x, v in points])
    if slope <= 0:
        raise ThreshError(f"VGA output falls with the contrast (slope {slope:.3f})")
    return thr, slope


def confirming(points, decisions_of, thr):
    """The nearest slot on each side of thr: ((x, vo, q) below or None, (x, vo, q) above or None)."""
    below = [p for p in zip(points, decisions_of) if p[0][0] < thr]
    above = [p for p in zip(points, decisions_of) if p[0][0] >= thr]
    lo = max(below, key=lambda p: p[0][0]) if below else None
    hi = min(above, key=lambda p: p[0][0]) if above else None
    fmt = (lambda p: None if p is None else (p[0][0], p[0][1], p[1]))
    return fmt(lo), fmt(hi)


def sequencer_codes(thr, lsb=LSB, last=CODE_MAX):
    """Trip codes of the base ramp and the half-LSB ramp for a threshold thr (V): the first code
    k (from 0) whose contrast exceeds thr, or `last` when none does."""
    def first(offset):
        for k in range(last + 1):
            if lsb * k - offset > thr:
                return k
        return last
    return first(0.0), first(lsb / 2)


def tester_estimate(k1, k2, lsb=LSB, last=CODE_MAX):
    """The middle of the interval of thresholds that give trip codes k1 (base ramp) and k2
    (half-LSB ramp).  A ramp that tripped at its first code bounds only from above; one that
    reports the last code (no trip) only from below."""
    for k in (k1, k2):
        if not (isinstance(k, int) and 0 <= k <= last):
            raise ThreshError(f"trip code {k!r} outside 0..{last}")
    lo, hi = -math.inf, math.inf
    for k, off in ((k1, 0.0), (k2, lsb / 2)):
        if k > 0:
            lo = max(lo, lsb * (k - 1) - off)
        if k < last:
            hi = min(hi, lsb * k - off)
        else:
            lo = max(lo, lsb * k - off)
    if lo > hi:
        raise ThreshError(f"trip codes {k1} and {k2} do not fit one threshold")
    if math.isinf(lo):
        return hi
    if math.isinf(hi):
        return lo
    return 0.5 * (lo + hi)


def trim_pins(level):
    """Enable and 4-bit code of a trim level: level 0 is enable low; with the enable high, code
    c < 8 is level c - 8 and c >= 8 is level c - 7."""
    if not -TRIM_LEVELS <= level <= TRIM_LEVELS:
        raise ThreshError(f"trim level {level} outside -{TRIM_LEVELS}..+{TRIM_LEVELS}")
    if level == 0:
        return 0, 0
    return 1, level + 8 if level < 0 else level + 7


def trim_slope(vo_untrimmed, vo_trimmed, slope, level):
    """dT/dlevel (V per level) from one contrast read at level 0 and one at `level`: the
    threshold moved by -(vo_trimmed - vo_untrimmed)/slope."""
    if level == 0 or slope <= 0:
        raise ThreshError("the sign slot needs a nonzero level and a gain")
    d = -(vo_trimmed - vo_untrimmed) / slope / level
    if d == 0:
        raise ThreshError("the trim does not move the threshold")
    return d


def tester_level(t_est, dt_level, target=40e-3, step=TRIM_STEP):
    """The level whose nominal step brings t_est nearest the target; only the sign of dt_level
    is used (the tester knows the nominal step, not this column's)."""
    if dt_level == 0 or not math.isfinite(dt_level):
        raise ThreshError("trim direction unknown")
    s = step if dt_level > 0 else -step
    return min(max(math.floor((target - t_est) / s + 0.5), -TRIM_LEVELS), TRIM_LEVELS)


def window_move(t, x, t_ref, t0, t1):
    """Largest |x(t) - x(t_ref)| over t0 <= t <= t1, signed (the comparator's kick on the VGA
    output: t_ref just before the clock, t0..t1 the decision)."""
    if not t0 < t1:
        raise ThreshError(f"empty window {t0:g}..{t1:g}")
    ref = at(t, x, t_ref)
    vals = [at(t, x, t0), at(t, x, t1)]
    vals += [v for tt, v in zip(t, x) if t0 < tt < t1]
    worst = max(vals, key=lambda v: abs(v - ref))
    if not all(math.isfinite(v) for v in vals):
        raise ThreshError("a value in the window is not a number")
    return worst - ref


def worst(named):
    """(name, value) of the largest magnitude in {name: value}; one NaN makes it NaN."""
    if not named:
        raise ThreshError("nothing to pick from")
    for k, v in named.items():
        if not math.isfinite(v):
            return k, v
    k = max(named, key=lambda n: abs(named[n]))
    return k, named[k]
