#!/usr/bin/env python3
"""Score a whole-pair scene: count the wrong outcomes of the column pair.

Each scene segment of benches/whole.py (whole3, whole_c) writes one table with `wrdata` (one time
column, named vectors) and names an expectation file.  This script reads both and prints

    errors = N          wrong outcomes (the judged figure)

plus diagnostic lines that are not figures (they start with '#' and hold no '=').

For every comparator strobe (rising edge of `clk`) the readout's own outputs say what was read:
`sel0..sel3` (rows selected), `masked` (priming frame: events are suppressed) and `ev0`, `ev1`
(the events the readout reports, after masking).  The truth comes from the pixel nodes:
the inputs of column c in a read of rows R are PD(r,c) and S(r,c) for r in R (in C mode S is the
right neighbour's PD through MOD).  They are sampled at the end of the signal read, the last
falling edge of `az` before the strobe, and, for intensity, at the strobe (reference read):

    contrast (T, C) = max(inputs at signal) - min(inputs at signal)
    intensity (I)   = max(inputs at strobe) - min(inputs at signal)

An event is true when the contrast (or intensity) exceeds the input-referred threshold.  A read
whose truth lies within `guard_mv` of the threshold is a scene error: the bench must not make one.
A masked (priming) read holds no valid exposure by design: only its masking is judged.
The expectation file lists every strobe in order, with the mode, rows, masked flag and the
intended event of each column, and the threshold and gain (vth_mv, gain; vth_mv_I, gain_I for
I mode where they differ); a strobe whose truth differs from the intended event is a scene
error, a reported event that differs from the truth is a wrong outcome, and in a masked strobe any
reported event is a wrong outcome.  In I mode the VGA's differential output at the strobe holds
gain * (intensity - threshold); divided by the gain, plus the threshold, it must lie within
`itol_mv` + `itol_pct` of the intensity.

A missing or garbled file, a missing vector, or a strobe count that differs from the expectation
raises an error (exit 2): a check that can't run is no pass.
"""
import math
import sys

LOGIC_HIGH = 0.6  # logic vectors are 1.2 V levels; half of vddl
EV_DELAY = 375e-9  # strobe rise to the middle of the readout's one-tick event outputs (4 MHz)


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
        strobes.append((f[0], tuple(int(c) for c in f[1]), int(f[2]), int(f[3]), int(f[4])))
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


def score(cols, params, strobes, columns=(0, 1)):
    """Return (errors, report lines)."""
    t = need(cols, "time")
    clk, az = need(cols, "clk"), need(cols, "az")
    guard = params["guard_mv"] * 1e-3
    itol = params.get("itol_mv", 30.0) * 1e-3
    itol_pct = params.get("itol_pct", 3.0) / 100.0
    strobe_t = edges(t, clk, rising=True)
    az_fall = edges(t, az, rising=False)
    report = []
    if len(strobe_t) != len(strobes):
        raise ScoreError(f"{len(strobe_t)} strobes in the run, {len(strobes)} expected")
    errors = 0
    for n, (ts, exp) in enumerate(zip(strobe_t, strobes)):
        mode, rows, masked_exp, *ev_exp = exp
        # the threshold and gain of the mode (I mode may run at another gain)
        vth = params.get(f"vth_mv_{mode}", params["vth_mv"]) * 1e-3
        gain = params.get(f"gain_{mode}", params["gain"])
        before = [x for x in az_fall if x < ts]
        if not before:
            raise ScoreError(f"strobe {n} at {ts:g}: no signal read before it")
        tsig = before[-1] - 1e-9
        sel = tuple(r for r in range(4) if at(t, need(cols, f"sel{r}"), ts) > LOGIC_HIGH)
        # the readout registers ev, ev_masked and ev_valid at the clock edge that ends the
        # strobe tick and holds them for one tick: read them in the middle of that tick
        t_ev = ts + EV_DELAY
        masked = int(at(t, need(cols, "masked"), t_ev) > LOGIC_HIGH)
        line = f"# strobe {n} t:{ts*1e6:.3f}us {mode} rows:{''.join(map(str, sel))}"
        if sel != rows:
            errors += 1
            report.append(line + f" ERROR rows {rows} expected")
            continue
        if masked != masked_exp:
            errors += 1
            line += f" ERROR masked:{masked}"
        for c in columns:
            ins_sig = [at(t, need(cols, f"{k}{r}{c}"), tsig) for r in rows for k in ("pd", "s")]
            if mode == "I":
                ins_ref = [at(t, need(cols, f"{k}{r}{c}"), ts) for r in rows for k in ("pd", "s")]
                truth = max(ins_ref) - min(ins_sig)
            else:
                truth = max(ins_sig) - min(ins_sig)
            ev = int(at(t, need(cols, f"ev{c}"), t_ev) > LOGIC_HIGH)
            want = int(truth > vth)
            line += f" | c{c} truth:{truth*1e3:.1f}mV ev:{ev}"
            if masked_exp:
                pass  # a priming read holds no valid exposure: only the masking is judged
            elif abs(truth - vth) < guard:
                errors += 1
                line += " ERROR scene within guard band"
            elif want != ev_exp[c]:
                errors += 1
                line += " ERROR scene misses its intent"
            if masked_exp:
                if ev:
                    errors += 1
                    line += " ERROR event in a masked frame"
            elif ev != want:
                errors += 1
                line += " ERROR wrong outcome"
            if mode == "I" and not masked_exp:
                # the VGA output holds gain * (intensity - threshold): the threshold charge
                # is taken off in the transfer
                vout = at(t, need(cols, f"vo{c}"), ts) / gain + vth
                line += f" vout/gain+vth:{vout*1e3:.1f}mV"
                if abs(vout - truth) > itol + itol_pct * abs(truth):
                    errors += 1
                    line += " ERROR vout off the intensity"
        report.append(line)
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
