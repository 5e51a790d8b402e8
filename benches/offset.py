#!/usr/bin/env python3
"""offset: untrimmed column offset and threshold error after the tester's trim (transistors).

Rows offset_untrim (offset.offset_mv) and thr_err_trim_tr (offset.err_trim_mv).  A command bench
(signoff help spec): run once per corner and mismatch sample, it writes its decks in
$SIGNOFF_DIR, each opening with the corner header ($SIGNOFF_HEADER) and the cells
($SIGNOFF_NETLIST), runs ngspice on one thread, reads its own wrdata tables and prints

    offset_mv = T_norm - 40           untrimmed threshold on the normal path, less the 40 mV
                                      programmed (threshold code 5, gain 4), input-referred
    err_trim_mv = T_trim - 40         the same after the tester's trim

with diagnostics on '#' lines.  Any simulation or parse failure exits non-zero; a column that
simulates but gives no line (an output that falls with the contrast, or a gain outside 2..8: it
did not settle) prints nan for that figure, with the reason, which fails its row.

The bench (benches/lib/offset_column.sp): column 0 with rows 0..3 of pixels, their neighbours,
the 124 load rows, bias, thref, tsrc and the RST drivers; every control a PWL at vdd levels
through 1 kOhm with 2 ns edges, switched on the 4 MHz ticks of rtl/readout.sv with the phase
lengths of rtl/readout.sv, read by benches/scenes.py (C and test slots: sel, W_sig, L_sig, reset
with az held through its first tick, L_ref, W_ref, strobe with thp held; NMOS selects in the W
phases, PMOS selects in the L phases).  No readout logic: the sequence is fixed here.  Gain 4 (g1 g0 = 10), threshold code 5.

Procedure (architecture F10: linear extraction from the VGA output at the strobe, not bisection):
  run 1, untrimmed (trim level 0, both trim enables low):
    test path, as the tester drives it: tsrc code k on the test row's step input, the base tap
    on its base input, in C-mode phase order (reference phase on code 0, half 0); a warm-up slot
    (code 16, not read), codes 13 and 19 (32.5 and 47.5 mV), then code 13 again with column 0
    at trim level +8 (the sign slot: which way a higher level moves the threshold).
    Line through (2.5 mV * k, vo) -> T_test.
    normal path: C mode (MOD on, rows 0 and 1 selected and reset together): a priming slot, then
    two reads of a vertical 2x2 edge made by the bench photodiodes' light in the frame gap (the
    left pixels pd00 pd10 drop 150 mV, the right ones pd01 pd11 a contrast more); the contrast is
    read from the four inputs' nodes (PD and S) at the end of the signal read.  Line -> T_norm.
  the tester: trip codes of the two sequencer ramps from T_test, their estimate, the trim level
  (-8..+8 in nominal steps of 3.111 mV, the direction measured in the sign slot).
  run 2, trimmed (that level): idle where run 1 read the test path (the normal path then starts
  as long after power-up), the normal path again -> T_trim.
The trim word of a column is one of 17 levels: enable low is level 0 (the untrimmed centre);
with the enable high, code c < 8 is level c - 8 and c >= 8 is level c - 7.
Both runs use one instance order (run 2 leaves out only tsrc, the last instance), so the mismatch
draw of the sample is the same in both (checked: thref's idle taps vmid and vthr, which carry its
resistors' draws, must agree within 50 uV; the trim pins differ, which moves them ~10 uV while
they settle, and another sample moves them by ~0.3 mV).
"""
import os
import re
import resource
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "post"))
sys.path.insert(0, HERE)
import scenes  # noqa: E402
import thresh  # noqa: E402
from score import ScoreError, read_table  # noqa: E402

TICK = 250e-9           # 4 MHz readout clock
EDGE = 2e-9             # control edges
LIGHT_EDGE = 20e-9
SLOT = scenes.TIMING.slot["C"]   # C and test slot (ticks), from rtl/readout.sv
IDLE = 8                # ticks from t = 0 to the first slot (supplies ramp in 1 us)
GAP = 4                 # frame gap before each C read (ticks); the light is on in ticks 1..GAP-1
THR_CODE = 5            # 40 mV at gain 4
TARGET = 40e-3
GAIN_BITS = (1, 0)      # g1 g0: gain 4
TEST_CODES = (13, 19)
SIGN_CODE, SIGN_LEVEL = 13, 8
BASE_DROP = 0.150       # PD drop of the edge's left pixels (V)
CONTRASTS = (0.032, 0.048)
C_NODE = 131e-15        # PD node in C mode: photodiode, PD cmim, devices and the S it joins by MOD (estimate)
TSTEP = 5e-9            # table grid (linearize)
VO_AT = -5e-9           # vo is read this long before the strobe rises (end of the transfer)
GAIN_RANGE = (2.0, 8.0)  # the column's gain from contrast to vo (4 nominal): outside, no threshold

# controls at vdd levels, each with its complement X_b
VDD_CTRL = ["phw", "phl", "wr", "tseln", "tselp", "az", "ca", "cb", "thp", "clk",
            "g0", "g1", "pe0", "pe1", "seln0", "seln1", "seln2", "seln3",
            "selp0", "selp1", "selp2", "selp3",
            "c0", "c1", "c2", "c3", "c4", "half", "en",
            "thr0", "thr1", "thr2", "thr3", "ta0", "ta1", "ta2", "ta3", "tb0", "tb1", "tb2", "tb3",
            "tena", "tenb"]
LATE_RISE = ["clk", "ca", "cb", "thp"]   # rise on their first tick's falling edge (rtl/readout.sv)
VDD_SINGLE = ["sp0", "sp1", "sp2", "sp3", "mod"]         # no complement in use
VDDL_CTRL = ["rst0", "rst1", "rst2", "rst3", "rst_ab"]
PDS = ["pd00", "pd10", "pd20", "pd30", "pd01", "pd11", "pd21", "pd31"]
# the inputs of column 0 in a C read of rows 0 and 1 (table names): PD and S of each pixel
INPUTS = ["p00", "s00", "p10", "s10"]


class BenchError(Exception):
    pass


def bit(v, i):
    return (v >> i) & 1


def slot_ticks(kind, code, trim, phase=None, trim_b=0):
    """Control levels (0/1) of each tick of a C or test slot, as rtl/readout.sv drives them;
    `phase` ticks for every W and L phase in place of the readout's (a long-phase slot)."""
    ph = scenes.TIMING.ph
    n_w = phase or ph["N_W"]
    n_l = phase or ph["N_L"]
    w_sig = 1 + n_w                           # phase ends (exclusive), from the sel tick
    l_sig = w_sig + n_l
    reset = l_sig + ph["N_RST"]
    l_ref = reset + n_l
    w_ref = l_ref + n_w
    out = []
    for t in range(w_ref + ph["N_STB"]):
        sel, wsig, lsig = t == 0, 1 <= t < w_sig, w_sig <= t < l_sig
        r1, lref, wref, strobe = t == l_sig, reset <= t < l_ref, l_ref <= t < w_ref, t == w_ref
        test = kind == "test"
        w, l = wsig or wref, lsig or lref
        s = {"phw": w, "phl": l, "wr": 0, "ca": w, "cb": l,
             "az": wsig or lsig or r1, "thp": wref or strobe, "clk": strobe,
             "pe0": 1, "pe1": not test, "tseln": test and w, "tselp": test and l,
             "seln0": (not test) and w, "seln1": (not test) and w, "seln2": 0, "seln3": 0,
             "selp0": (not test) and l, "selp1": (not test) and l, "selp2": 0, "selp3": 0,
             "sp0": 0, "sp1": 0, "sp2": 0, "sp3": 0, "mod": not test,
             "rst0": (not test) and r1, "rst1": (not test) and r1, "rst2": 0, "rst3": 0,
             "rst_ab": 1, "half": 0, "en": test}
        for i in range(5):
            s[f"c{i}"] = test and (sel or wsig or lsig) and bit(code, i)
        s.update(static(trim, trim_b))
        out.append({k: int(bool(v)) for k, v in s.items()})
    return out


def static(level, level_b=0):
    """Static pins: gain, threshold code, column 0's trim word at `level`, column 1's at
    `level_b`."""
    en, code = thresh.trim_pins(level)
    en_b, code_b = thresh.trim_pins(level_b)
    s = {"g1": GAIN_BITS[0], "g0": GAIN_BITS[1], "tena": en, "tenb": en_b}
    for i in range(4):
        s[f"thr{i}"] = bit(THR_CODE, i)
        s[f"ta{i}"] = bit(code, i)
        s[f"tb{i}"] = bit(code_b, i)
    return s


def idle_ticks(n, trim, mod, rst_ab):
    base = {k: 0 for k in VDD_CTRL + VDD_SINGLE + VDDL_CTRL}
    base.update(static(trim), mod=int(mod), rst_ab=int(rst_ab))
    return [dict(base) for _ in range(n)]


def schedule(items):
    """items: ('test', code, trim, label) | ('C', trim, label) | ('gap', trim, drops) |
    ('idle', trim, ticks).
    Returns the per-tick control levels, the light PWL points and the labels of the strobes."""
    first_trim = next(it[2] if it[0] == "test" else it[1] for it in items if it[0] != "gap")
    ticks = idle_ticks(IDLE, first_trim, mod=0, rst_ab=0)
    light = {p: [(0.0, 0.0)] for p in PDS}
    labels = []
    for it in items:
        if it[0] == "test":
            ticks += slot_ticks("test", it[1], it[2])
            labels.append(it[3])
        elif it[0] == "C":
            ticks += slot_ticks("C", 0, it[1])
            labels.append(it[2])
        elif it[0] == "idle":
            ticks += idle_ticks(it[2], it[1], mod=0, rst_ab=1)
        elif it[0] == "gap":
            t0 = len(ticks) * TICK
            ticks += idle_ticks(GAP, it[1], mod=1, rst_ab=1)
            t_on, t_off = t0 + TICK, t0 + (GAP - 1) * TICK
            for p, drop in it[2].items():
                i_na = drop * C_NODE / (t_off - t_on) * 1e9
                light[p] += [(t_on, 0.0), (t_on + LIGHT_EDGE, i_na), (t_off, i_na),
                             (t_off + LIGHT_EDGE, 0.0)]
        else:
            raise BenchError(f"unknown schedule item {it[0]}")
    # two ticks after the last strobe (its decision is read there); the static pins stay as they
    # were (a trim pin edge here once stopped a run with 'timestep too small')
    last_trim = [it[2] if it[0] == "test" else it[1] for it in items if it[0] != "gap"][-1]
    ticks += idle_ticks(2, last_trim, mod=0, rst_ab=1)
    return ticks, light, labels


def pwl(points):
    out, line = [], []
    for t, v in points:
        line.append(f"{t:.7e} {v if isinstance(v, str) else format(v, '.6g')}")
        if len(line) == 6:
            out.append(" ".join(line))
            line = []
    if line:
        out.append(" ".join(line))
    return "\n+ ".join(out)


def wave(ticks, name, hi, late=None):
    """PWL points of one control: level changes at tick boundaries with EDGE ramps.  A change to
    level `late` comes half a tick later (the comparator clock, ca, cb and thp rise on their
    first tick's falling edge, as in rtl/readout.sv)."""
    lv = {0: "0", 1: f"{{{hi}}}"}
    pts = [(0.0, lv[ticks[0][name]])]
    prev = ticks[0][name]
    for n, s in enumerate(ticks[1:], 1):
        if s[name] != prev:
            t = n * TICK + (TICK / 2 if s[name] == late else 0.0)
            pts += [(t, lv[prev]), (t + EDGE, lv[s[name]])]
            prev = s[name]
    return pts


def late_level(name, inverted=False):
    """The level whose change is late for control `name` (see wave), or None."""
    if name not in LATE_RISE:
        return None
    return 0 if inverted else 1


def deck(title, items, table):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    ticks, light, labels = schedule(items)
    t_stop = len(ticks) * TICK
    lines = [f"offset: {title}",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT}/benches/lib/photodiode.sp",
             f".include {ROOT}/benches/lib/neighbours.sp",
             f".include {ROOT}/benches/lib/rows124.sp",
             f".include {ROOT}/benches/lib/offset_column.sp",
             "* controls at vdd levels through 1 kOhm, 2 ns edges (X and its complement X_b)"]
    for n in VDD_CTRL:
        lines.append(f"Vc_{n} {n}_s 0 pwl({pwl(wave(ticks, n, 'vdd', late_level(n)))})")
        lines.append(f"Rc_{n} {n}_s {n} 1k")
        inv = [{n: 1 - s[n]} for s in ticks]
        lines.append(f"Vc_{n}_b {n}_bs 0 pwl({pwl(wave(inv, n, 'vdd', late_level(n, True)))})")
        lines.append(f"Rc_{n}_b {n}_bs {n}_b 1k")
    for n in VDD_SINGLE:
        lines.append(f"Vc_{n} {n}_s 0 pwl({pwl(wave(ticks, n, 'vdd'))})")
        lines.append(f"Rc_{n} {n}_s {n} 1k")
    lines.append("* row reset inputs at vddl levels into the ls_rst drivers")
    for n in VDDL_CTRL:
        lines.append(f"Vc_{n} {n}_s 0 pwl({pwl(wave(ticks, n, 'vddl'))})")
        lines.append(f"Rc_{n} {n}_s {n} 1k")
    lines.append("* light of each photodiode (volts = nA), on only inside the frame gaps")
    for p in PDS:
        lines.append(f"Vl_{p} l_{p} 0 pwl({pwl(light[p])})")
    if any(it[0] == "test" for it in items):
        lines.append("* the test source, last (see benches/lib/offset_column.sp)")
        lines.append("Xtsrc vrst c0 c0_b c1 c1_b c2 c2_b c3 c3_b c4 c4_b half half_b en en_b tbase tstep "
                     "vdd vss tsrc")
    lines += [
        ".save v(clk) v(az) v(cb) v(q) v(xcol.outp) v(xcol.outn) v(pd00) v(pd01) v(pd10) v(pd11)",
        "+ v(xpx00.s) v(xpx10.s) v(tstep) v(tbase) v(vab) v(vmid) v(vtrima) v(vthr)",
        # Sparse: KLU at pivrel 0.5 storms after the first strobe in this bench (tool notes)
        ".options sparse",
        f".tran {TSTEP:.3e} {t_stop:.7e}",
        ".control",
        "set num_threads=1",
        "run",
        "rusage totcputime",
        "let vo = v(xcol.outp) - v(xcol.outn)",
        "let clkv = v(clk)", "let azv = v(az)", "let cbv = v(cb)", "let qv = v(q)",
        "let p00 = v(pd00)", "let s00 = v(xpx00.s)", "let p10 = v(pd10)", "let s10 = v(xpx10.s)",
        "let p01 = v(pd01)", "let p11 = v(pd11)",
        "let stepv = v(tstep)", "let basev = v(tbase)",
        "let vabv = v(vab)", "let vmidv = v(vmid)", "let vtrimv = v(vtrima)", "let vthrv = v(vthr)",
        "linearize vo clkv azv cbv qv p00 s00 p10 s10 p01 p11 stepv basev vabv vmidv vtrimv vthrv",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {table} vo clkv azv cbv qv p00 s00 p10 s10 p01 p11 stepv basev vabv vmidv vtrimv vthrv",
        ".endc", ".end"]
    return "\n".join(lines) + "\n", labels


ERR = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|aborted|doAnalyses", re.I)


def simulate(name, title, items):
    d = os.environ["SIGNOFF_DIR"]
    table = os.path.join(d, f"{name}.txt")
    text, labels = deck(title, items, table)
    path = os.path.join(d, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    if os.path.exists(table):
        os.remove(table)
    log = os.path.join(d, f"{name}.log")
    t0 = time.time()
    r = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=d,
                       stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    wall = time.time() - t0
    bad = []
    with open(log, errors="replace") as f:
        for ln in f:
            if ERR.search(ln) and "warning" not in ln.lower():
                bad.append(ln.strip())
    if r.returncode != 0 or bad or not os.path.exists(table):
        raise BenchError(f"ngspice {name}: exit {r.returncode}; " + " | ".join(bad[:3]))
    print(f"# {name}: ngspice {wall:.0f} s wall")
    return read_table(table), labels


def slots(cols, labels):
    """{label: (ts, vo, q)} of every strobe: vo at the end of the transfer, just before the
    strobe (what the comparator decides on), q after it.  vo 200 ns later is printed: the two
    agree when the transfer has settled."""
    ts = thresh.strobes(cols, len(labels), clk="clkv")
    out = {}
    for t, lab in zip(ts, labels):
        vo, q = thresh.read_slot(cols, t, vo="vo", q="qv", vo_delay=VO_AT)
        late, _ = thresh.read_slot(cols, t, vo="vo", q="qv")
        out[lab] = (t, vo, q)
        print(f"# slot {lab}: strobe {t * 1e6:.3f} us, vo {vo * 1e3:.2f} mV at the strobe, "
              f"{late * 1e3:.2f} mV {thresh.SETTLE * 1e9:.0f} ns later, decision {q}")
    return out


def normal_path(cols, sl, tag):
    """Threshold of the C-mode reads (labels tag+'a', tag+'b') and the (x, vo, q) of each."""
    pts, dec = [], []
    t = cols["time"]
    for lab in (tag + "a", tag + "b"):
        ts, vo, q = sl[lab]
        tsig = thresh.signal_time(cols, ts, az="azv", cb="cbv")
        x = thresh.contrast(cols, INPUTS, tsig)
        ref = thresh.contrast(cols, INPUTS, ts - 20e-9)
        pts.append((x, vo))
        dec.append(q)
        print(f"# {tag} read {lab}: contrast {x * 1e3:.3f} mV (reference read {ref * 1e3:.3f} mV), "
              f"vo {vo * 1e3:.2f} mV, decision {q}, vab {thresh.at(t, cols['vabv'], ts):.4f} V")
    return pts, dec


def fit(pts, dec, decisions, what):
    try:
        v_trip, lo, hi = thresh.trip_level(decisions)
        thr, slope = thresh.threshold(pts, v_trip)
    except thresh.ThreshError as e:
        # a measured circuit that does not amplify the contrast has no threshold: no figure
        # (nan), with the reason; a missing or garbled table still fails the run
        print(f"# {what}: NO THRESHOLD: {str(e).replace('=', ':')}")
        return float("nan"), float("nan")
    if not GAIN_RANGE[0] <= slope <= GAIN_RANGE[1]:
        print(f"# {what}: NO THRESHOLD: gain {slope:.3f} outside {GAIN_RANGE[0]}..{GAIN_RANGE[1]} "
              f"(the line through {len(pts)} reads would cross at {thr * 1e3:.3f} mV; the column "
              f"did not settle to a linear output)")
        return float("nan"), slope
    below, above = thresh.confirming(pts, dec, thr)
    br = " ".join(f"{n} {v * 1e3:.2f} mV" for n, v in (("above", lo), ("below", hi)) if v is not None)
    print(f"# {what}: threshold {thr * 1e3:.3f} mV, gain {slope:.3f}, comparator trip "
          f"{v_trip * 1e3:.2f} mV of vo (decisions put it {br or 'anywhere'})")
    for side, p in (("below", below), ("above", above)):
        if p is None:
            print(f"# {what}: no slot {side} the threshold to confirm it")
        else:
            ok = "confirms" if p[2] == (side == "above") else "CONTRADICTS"
            print(f"# {what}: {side}: contrast {p[0] * 1e3:.2f} mV, vo {p[1] * 1e3:.2f} mV, "
                  f"decision {p[2]} ({ok})")
    return thr, slope


def light(contrast):
    return {"pd00": BASE_DROP, "pd10": BASE_DROP,
            "pd01": BASE_DROP + contrast, "pd11": BASE_DROP + contrast}


def normal_items(trim, tag):
    return [("C", trim, tag + "p"),
            ("gap", trim, light(CONTRASTS[0])), ("C", trim, tag + "a"),
            ("gap", trim, light(CONTRASTS[1])), ("C", trim, tag + "b")]


def main():
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(k):
            raise BenchError(f"{k} is not set (run through signoff)")
    print(f"# corner {os.environ.get('SIGNOFF_CORNER', '?')} seed {os.environ.get('SIGNOFF_SEED', '?')}")
    # ---- run 1: untrimmed, test path then normal path
    items = [("test", 16, 0, "w")]
    items += [("test", k, 0, f"k{k}") for k in TEST_CODES]
    items += [("test", SIGN_CODE, SIGN_LEVEL, "sign")]
    items += normal_items(0, "u")
    cols, labels = simulate("untrimmed", "untrimmed: test path, sign slot, normal path", items)
    sl = slots(cols, labels)
    t = cols["time"]
    dec_test = [(sl[l][1], sl[l][2]) for l in labels if l[0] == "k" or l == "sign"]
    tp = [(thresh.LSB * k, sl[f"k{k}"][1]) for k in TEST_CODES]
    tq = [sl[f"k{k}"][2] for k in TEST_CODES]
    for k in TEST_CODES:
        ts = sl[f"k{k}"][0]
        tsig = thresh.signal_time(cols, ts, az="azv", cb="cbv")
        step = thresh.at(t, cols["stepv"], tsig) - thresh.at(t, cols["basev"], tsig)
        ref = thresh.at(t, cols["stepv"], ts - 20e-9) - thresh.at(t, cols["basev"], ts - 20e-9)
        print(f"# test code {k}: taps step-base {step * 1e3:.3f} mV (reference {ref * 1e3:.3f} mV), "
              f"vo {sl[f'k{k}'][1] * 1e3:.2f} mV, decision {sl[f'k{k}'][2]}")
    t_test, g_test = fit(tp, tq, dec_test, "test path")
    if t_test != t_test:
        raise BenchError("the test path gives no threshold: the tester could not trim")
    dt = thresh.trim_slope(sl[f"k{SIGN_CODE}"][1], sl["sign"][1], g_test, SIGN_LEVEL)
    print(f"# trim: the threshold moves {dt * 1e3:+.3f} mV per level (level {SIGN_LEVEL:+d} against level 0)")
    up, uq = normal_path(cols, sl, "u")
    t_norm, _ = fit(up, uq, list(zip([p[1] for p in up], uq)), "normal path untrimmed")
    # ---- the tester
    k1, k2 = thresh.sequencer_codes(t_test)
    t_est = thresh.tester_estimate(k1, k2)
    level = thresh.tester_level(t_est, dt)
    en, code = thresh.trim_pins(level)
    print(f"# tester: trip codes {k1} (base ramp) and {k2} (half-LSB ramp), estimate "
          f"{t_est * 1e3:.3f} mV, trim level {level:+d} (enable {en}, code {code})")
    # ---- run 2: trimmed, normal path
    # the readout idles where run 1 read the test path, so that the normal path starts as long
    # after power-up (vab, from the bias's slow RST replica, is still settling then)
    n_test = sum(1 for it in items if it[0] == "test")
    cols2, labels2 = simulate("trimmed", f"trimmed: trim level {level:+d}, normal path",
                              [("idle", level, n_test * SLOT)] + normal_items(level, "t"))
    sl2 = slots(cols2, labels2)
    for v in ("vmidv", "vthrv"):
        a = thresh.at(t, cols[v], IDLE * TICK - 10e-9)
        b = thresh.at(cols2["time"], cols2[v], IDLE * TICK - 10e-9)
        if abs(a - b) > 5e-5:
            raise BenchError(f"{v} differs between the runs ({a:.6f} V, {b:.6f} V): not one sample")
    tpts, tdec = normal_path(cols2, sl2, "t")
    t_trim, _ = fit(tpts, tdec, list(zip([p[1] for p in tpts], tdec)), "normal path trimmed")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = ru.ru_utime + ru.ru_stime
    us = (cols["time"][-1] + cols2["time"][-1]) * 1e6
    print(f"# offset: {cpu:.0f} CPU-s for {us:.1f} us simulated, {cpu / us:.2f} CPU-s per simulated us")
    print(f"t_test_mv = {t_test * 1e3:.4f}")
    print(f"t_norm_mv = {t_norm * 1e3:.4f}")
    print(f"path_diff_mv = {(t_test - t_norm) * 1e3:.4f}")
    print(f"offset_mv = {(t_norm - TARGET) * 1e3:.4f}")
    print(f"err_trim_mv = {(t_trim - TARGET) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ScoreError, OSError, KeyError) as e:
        print(f"offset: {e}", file=sys.stderr)
        sys.exit(2)
