#!/usr/bin/env python3
"""Score a whole-pair scene: count the wrong outcomes of the column pair.

Each scene segment of benches/whole.py (whole3, whole_c) writes one table with `wrdata` (one time
column, named vectors) and names an expectation file. This script reads both and prints

    errors = N          wrong outcomes (the judged figure)

plus diagnostic lines that are not figures (they start with '#' and hold no '=').

For every comparator strobe (rising edge of `clk`) the readout's own outputs, registered at the
end of the strobe tick and held for one tick, say what was read: `evr1 evr0` (ev_row: the row, or
the first row of the pair in C mode), `masked` (a priming frame: events are suppressed) and
`ev0`, `ev1` (the events it reports). The truth comes from the pixel nodes: the inputs of column
c in a read of rows R are PD(r,c) and S(r,c) for r in R (in C mode S is the right neighbour's PD
through MOD). They are sampled at the end of the signal read, where `cb` falls before the slot's
auto-zero ends (`az` falls one tick later, after the reset has begun), and, for intensity, at the
strobe (reference read):

    contrast (T, C) = max(inputs at signal) - min(inputs at signal)
    intensity (I)   = min(inputs at strobe) - min(inputs at signal)

An event is true when the contrast (or intensity) exceeds the input-referred threshold. A read
whose truth lies within `guard_mv` of the threshold is a scene error; so is a truth that differs
from the intended event of the expectation file. A reported event that differs from the truth is
a wrong outcome, and so is any event in a masked strobe (whose exposure is not judged). In I mode
the extractor's vmin at the signal read must lie within `vmin_mv` (10 mV) of the lowest input
(F16); the VGA output's linear range at gain 1 is printed, not judged.

A missing or garbled file, a missing vector, or a strobe count that differs from the expectation
raises an error (exit 2): a check that can't run is no pass.
"""
import sys

LOGIC_HIGH = 0.6   # logic vectors are 1.2 V levels; half of vddl
EV_DELAY = 250e-9  # strobe rise (mid strobe tick) to the middle of the one-tick event outputs
VMIN_MV = 10.0     # I mode: vmin against the lowest input at the signal read (F16)
LIN_MV = 30.0      # I mode: VGA output within 30 mV + 3% of gain * (intensity - threshold)
LIN_PCT = 3.0


class ScoreError(Exception):
    pass


def read_table(path):
    """wrdata output with `wr_singlescale` and `wr_vecnames`: a header of names, then rows."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise ScoreError(f"cannot read {path}: {e}")
    if len(lines) < 3:
        raise ScoreError(f"{path}: too few lines")
    names = lines[0]
    cols = {n: [] for n in names}
    for k, row in enumerate(lines[1:], 2):
        if len(row) != len(names):
            raise ScoreError(f"{path}:{k}: {len(row)} fields, header has {len(names)}")
        try:
            vals = [float(x) for x in row]
        except ValueError:
            raise ScoreError(f"{path}:{k}: not a number")
        for n, v in zip(names, vals):
            cols[n].append(v)
    return cols


def read_expect(path):
    """Expectation file: '# key=value' parameter lines, then one strobe a line:
    mode rows masked ev0 ev1   e.g.  'T 0 0 1 0', 'C 01 1 0 0', 'I 2 0 1 1'."""
    params, strobes = {}, []
    try:
        text = open(path).read().splitlines()
    except OSError as e:
        raise ScoreError(f"cannot read {path}: {e}")
    for k, ln in enumerate(text, 1):
        ln = ln.strip()
        if not ln:
            continue
        if ln.startswith("#"):
            for tok in ln[1:].split():
                if "=" in tok:
                    key, val = tok.split("=", 1)
                    try:
                        params[key] = float(val)
                    except ValueError:
                        raise ScoreError(f"{path}:{k}: bad parameter {tok}")
            continue
        f = ln.split()
        if len(f) != 5 or f[0] not in ("I", "T", "C") or not f[1].isdigit() \
                or f[2] not in "01" or f[3] not in "01" or f[4] not in "01":
            raise ScoreError(f"{path}:{k}: bad strobe line '{ln}'")
        rows = tuple(int(c) for c in f[1])
        if len(rows) != (2 if f[0] == "C" else 1) or (f[0] == "C" and rows[1] != rows[0] + 1) \
                or max(rows) > 3:
            raise ScoreError(f"{path}:{k}: bad rows '{f[1]}' for mode {f[0]}")
        strobes.append((f[0], rows, int(f[2]), int(f[3]), int(f[4])))
    for key in ("vth_mv", "gain", "guard_mv"):
        if key not in params:
            raise ScoreError(f"{path}: parameter {key} missing")
    if not strobes:
        raise ScoreError(f"{path}: no strobes")
    return params, strobes


def need(cols, name):
    if name not in cols:
        raise ScoreError(f"vector {name} missing from the table")
    return cols[name]


def edges(t, x, rising=True, level=LOGIC_HIGH):
    """Times where x crosses level (linear interpolation)."""
    out = []
    for i in range(1, len(t)):
        a, b = x[i - 1] - level, x[i] - level
        if (rising and a < 0 <= b) or (not rising and a >= 0 > b):
            frac = a / (a - b) if a != b else 0.0
            out.append(t[i - 1] + frac * (t[i] - t[i - 1]))
    return out


def at(t, x, when):
    """x at time `when` (linear interpolation); when must lie inside the table."""
    if when < t[0] or when > t[-1]:
        raise ScoreError(f"time {when:g} outside the table")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return x[lo]
    return x[lo] + (x[hi] - x[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def linear_range(points, tol_v=LIN_MV * 1e-3, tol_pct=LIN_PCT):
    """Largest intensity up to which every read's output matches it: points are (intensity,
    output/gain + threshold). Returns (range, first intensity off it or None)."""
    best, off = 0.0, None
    for truth, vout in sorted(points):
        if abs(vout - truth) > tol_v + tol_pct / 100.0 * abs(truth):
            off = truth
            break
        best = truth
    return best, off


def score(cols, params, strobes, columns=(0, 1)):
    """Return (errors, report lines)."""
    t = need(cols, "time")
    clk, az, cb = need(cols, "clk"), need(cols, "az"), need(cols, "cb")
    guard = params["guard_mv"] * 1e-3
    vmin_tol = params.get("vmin_mv", VMIN_MV) * 1e-3
    strobe_t = edges(t, clk, rising=True)
    az_fall = edges(t, az, rising=False)
    cb_fall = edges(t, cb, rising=False)
    report, lin = [], []
    if len(strobe_t) != len(strobes):
        raise ScoreError(f"{len(strobe_t)} strobes in the run, {len(strobes)} expected")
    errors = 0
    for n, (ts, exp) in enumerate(zip(strobe_t, strobes)):
        mode, rows, masked_exp, *ev_exp = exp
        vth = params.get(f"vth_mv_{mode}", params["vth_mv"]) * 1e-3
        gain = params.get(f"gain_{mode}", params["gain"])
        az_before = [x for x in az_fall if x < ts]
        if not az_before:
            raise ScoreError(f"strobe {n} at {ts:g}: no auto-zero before it")
        cb_before = [x for x in cb_fall if x < az_before[-1]]
        if not cb_before:
            raise ScoreError(f"strobe {n} at {ts:g}: no signal read before it")
        tsig = cb_before[-1] - 1e-9
        # the readout registers ev, ev_masked, ev_row and ev_valid at the clock edge that ends
        # the strobe tick and holds them for one tick: read them in the middle of that tick
        t_ev = ts + EV_DELAY
        first = 2 * int(at(t, need(cols, "evr1"), t_ev) > LOGIC_HIGH) \
            + int(at(t, need(cols, "evr0"), t_ev) > LOGIC_HIGH)
        read = (first, first + 1) if mode == "C" else (first,)
        masked = int(at(t, need(cols, "masked"), t_ev) > LOGIC_HIGH)
        line = f"# strobe {n} t:{ts*1e6:.3f}us {mode} rows:{''.join(map(str, read))}"
        if read != rows:
            errors += 1
            report.append(line + f" ERROR rows {''.join(map(str, rows))} expected")
            continue
        if masked != masked_exp:
            errors += 1
            line += f" ERROR masked:{masked}"
        for c in columns:
            ins_sig = [at(t, need(cols, f"{k}{r}{c}"), tsig) for r in rows for k in ("pd", "s")]
            if mode == "I":
                ins_ref = [at(t, need(cols, f"{k}{r}{c}"), ts) for r in rows for k in ("pd", "s")]
                truth = min(ins_ref) - min(ins_sig)
            else:
                truth = max(ins_sig) - min(ins_sig)
            ev = int(at(t, need(cols, f"ev{c}"), t_ev) > LOGIC_HIGH)
            want = int(truth > vth)
            line += f" | c{c} truth:{truth*1e3:.1f}mV ev:{ev}"
            if masked_exp:
                if ev:
                    errors += 1
                    line += " ERROR event in a masked frame"
                continue
            if abs(truth - vth) < guard:
                errors += 1
                line += " ERROR scene within guard band"
            elif want != ev_exp[c]:
                errors += 1
                line += " ERROR scene misses its intent"
            if ev != want:
                errors += 1
                line += " ERROR wrong outcome"
            if mode == "I":
                vmin = at(t, need(cols, f"vmin{c}"), tsig)
                line += f" vmin-low:{(vmin - min(ins_sig))*1e3:+.1f}mV"
                if abs(vmin - min(ins_sig)) > vmin_tol:
                    errors += 1
                    line += " ERROR vmin off the lowest input"
                vout = at(t, need(cols, f"vo{c}"), ts) / gain + vth
                line += f" vout/gain+vth:{vout*1e3:.1f}mV"
                if gain == 1:
                    lin.append((truth, vout))
        report.append(line)
    if lin:
        best, off = linear_range(lin)
        report.append(f"# VGA output linear at gain 1 up to {best*1e3:.0f} mV of intensity"
                      + (f" (first read off it: {off*1e3:.0f} mV)" if off is not None else ""))
    return errors, report


def main(argv):
    if len(argv) != 3:
        print("usage: score.py TABLE EXPECT", file=sys.stderr)
        return 2
    try:
        cols = read_table(argv[1])
        params, strobes = read_expect(argv[2])
        errors, report = score(cols, params, strobes)
    except ScoreError as e:
        print(f"score: {e}", file=sys.stderr)
        return 2
    for ln in report:
        print(ln)
    print(f"errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
