#!/usr/bin/env python3
"""cds: the whole pair's threshold through the test path, read at the comparator's strobe."""
import os
import resource
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "post"))
sys.path.insert(0, HERE)
import offset  # noqa: E402
import thresh  # noqa: E402
from score import ScoreError, read_table  # noqa: E402

TICK = offset.TICK
IDLE = 8                 # supplies ramp in the first 4 ticks
AZ_PULSES = 10           # priming burst, one tick on and one off
CODES = (15, 17)         # 37.5 and 42.5 mV: the line through the programmed 40 mV
LONG = 12                # ticks of every W and L phase in the long slot
# trim off (level 0) in every slot: the kick at trim levels -8, 0 and +8 is comp_kick's, with one
# comparator on a real VGA and thref; two more slots here cost a fifth of the bench
TARGET = 40e-3
GAIN = 4.0               # the input-referred figures divide vo by the nominal gain
VO_AT = -5e-9            # vo that the comparator decides on: just before its clock rises
KICK_WIN = 20e-9         # clock pin to decision, level shifter included (ls_up and comp at ss)
Q_LEVEL = 0.5           # event pins at vddl levels (1.08 V or more)
LIB = ["pair_array.sp", "photodiode.sp", "neighbours.sp", "rows124.sp"]
PIXELS = ["pd00", "pd01", "pd10", "pd11", "pd20", "pd21", "pd30", "pd31",
          "pdr0", "pdr1", "pdr2", "pdr3"]
LIGHT_NA = 0.03          # every pixel at the clamp's stated 30 pA; they are deselected here
# the bench's control names against bectra's pins
PIN = {"clk": "clk_cmp", "en": "tsrc_en", "c0": "code0", "c1": "code1", "c2": "code2",
       "c3": "code3", "c4": "code4"}
UNUSED = {"seln0", "seln1", "seln2", "seln3", "selp0", "selp1", "selp2", "selp3",
          "sp0", "sp1", "sp2", "sp3"}


class BenchError(Exception):
    pass


def priming(level_a, level_b):
    """Test mode's entry: the auto-zero burst with the test source on."""
    base = offset.idle_ticks(1, level_a, mod=0, rst_ab=1)[0]
    base.update(offset.static(level_a, level_b), en=1)
    return [dict(base, az=int(n % 2 == 0)) for n in range(2 * AZ_PULSES)]


def schedule():
    """Ticks and the labels of the strobes: a slot that is not read (the first comparison after
    priming), codes 15 and 17, and code 15 with long phases."""
    ticks = offset.idle_ticks(IDLE, 0, mod=0, rst_ab=0)
    ticks += priming(0, 0)
    items = [("w", 16, 0, 0, None)]
    items += [(f"k{k}", k, 0, 0, None) for k in CODES]
    items += [("long", CODES[0], 0, 0, LONG)]
    for label, code, a, b, phase in items:
        ticks += offset.slot_ticks("test", code, a, phase=phase, trim_b=b)
    ticks += offset.idle_ticks(2, items[-1][2], mod=0, rst_ab=1)
    for s in ticks[-2:]:
        s.update(offset.static(items[-1][2], items[-1][3]))
    return ticks, [it[0] for it in items]


def deck(table):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    d = os.environ["SIGNOFF_DIR"]
    os.makedirs(os.path.join(d, "lib"), exist_ok=True)
    for name in LIB:
        text = open(os.path.join(ROOT, "benches", "lib", name)).read()
        with open(os.path.join(d, "lib", name), "w") as f:
            f.write(text.replace("$ROOT/benches/lib/", "lib/").replace("$ROOT", ROOT))
    ticks, labels = schedule()
    t_stop = len(ticks) * TICK
    lines = ["cds: the whole pair's test path at the strobe",
             f".include {header}",
             f".include {netlist}",
             ".include lib/pair_array.sp",
             "* bectra's 1.2 V pins as the readout drives them, through 1 kOhm with 2 ns edges"]
    for n in sorted(ticks[0]):
        if n in UNUSED:
            continue
        pin = PIN.get(n, n)
        w = offset.wave(ticks, n, "vddl", offset.late_level(n))
        lines.append(f"Vp_{pin} {pin}_s 0 pwl({offset.pwl(w)})")
        lines.append(f"Rp_{pin} {pin}_s {pin} 1k")
    for n in UNUSED:
        lines.append(f"Rp_{n} {n} 0 1k")
    lines.append("* light: 30 pA on every pixel")
    for p in PIXELS:
        lines.append(f"Vl_{p} l_{p} 0 {LIGHT_NA}")
    vec = {"clkv": "v(clk_cmp)", "azv": "v(az)", "cbv": "v(cb)",
           "q0": "v(event0)", "q1": "v(event1)",
           "stepv": "v(xdut.tstep)", "basev": "v(xdut.tbase)",
           "op0": "v(xdut.xcol0.outp)", "on0": "v(xdut.xcol0.outn)",
           "op1": "v(xdut.xcol1.outp)", "on1": "v(xdut.xcol1.outn)",
           "vthrv": "v(xdut.vthr)", "vtrimav": "v(xdut.vtrima)", "vmidv": "v(xdut.vmid)"}
    lines += [".save " + " ".join(vec.values()),
              ".options sparse",
              f".tran 5n {t_stop:.7e}",
              ".control",
              "set num_threads=1",
              "run",
              "rusage totcputime"]
    lines += [f"let {k} = {v}" for k, v in vec.items()]
    lines += ["set wr_singlescale", "set wr_vecnames",
              f"wrdata {table} " + " ".join(vec), ".endc", ".end"]
    return "\n".join(lines) + "\n", labels, t_stop


def simulate():
    d = os.environ["SIGNOFF_DIR"]
    table = os.path.join(d, "cds.txt")
    text, labels, t_stop = deck(table)
    path = os.path.join(d, "cds.sp")
    with open(path, "w") as f:
        f.write(text)
    if os.path.exists(table):
        os.remove(table)
    log = os.path.join(d, "cds.log")
    t0 = time.time()
    r = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=d,
                       stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    bad = [ln.strip() for ln in open(log, errors="replace")
           if offset.ERR.search(ln) and "warning" not in ln.lower()]
    if r.returncode != 0 or bad or not os.path.exists(table):
        raise BenchError(f"ngspice: exit {r.returncode}; " + " | ".join(bad[:3]))
    print(f"# ngspice {time.time() - t0:.0f} s wall")
    return read_table(table), labels, t_stop


def main():
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(k):
            raise BenchError(f"{k} is not set (run through signoff)")
    cols, labels, t_stop = simulate()
    t = cols["time"]
    for j in (0, 1):
        cols[f"vo{j}"] = [p - n for p, n in zip(cols[f"op{j}"], cols[f"on{j}"])]
        cols[f"cm{j}"] = [(p + n) / 2 for p, n in zip(cols[f"op{j}"], cols[f"on{j}"])]
    ts = thresh.strobes(cols, len(labels), clk="clkv")
    slot = {}
    for s, lab in zip(ts, labels):
        tsig = thresh.signal_time(cols, s, az="azv", cb="cbv")
        x = thresh.at(t, cols["stepv"], tsig) - thresh.at(t, cols["basev"], tsig)
        slot[lab] = {"ts": s, "x": x}
        for j in (0, 1):
            vo, q = thresh.read_slot(cols, s, vo=f"vo{j}", q=f"q{j}", q_level=Q_LEVEL,
                                    vo_delay=VO_AT)
            slot[lab][j] = (vo, q)
        print(f"# slot {lab}: strobe {s * 1e6:.3f} us, taps step-base {x * 1e3:.3f} mV, "
              f"vo {slot[lab][0][0] * 1e3:.3f} / {slot[lab][1][0] * 1e3:.3f} mV, "
              f"decisions {slot[lab][0][1]} {slot[lab][1][1]}")

    # threshold of each column: the line through codes 15..17 at the comparator's trip level
    read = [lab for lab in labels if lab != "w"]
    thr = {}
    for j in (0, 1):
        pts = [(slot[f"k{k}"]["x"], slot[f"k{k}"][j][0]) for k in CODES]
        v_trip, lo, hi = thresh.trip_level([slot[lab][j] for lab in read])
        thr[j], slope = thresh.threshold(pts, v_trip)
        print(f"# column {j}: threshold {thr[j] * 1e3:.3f} mV, gain {slope:.3f}, comparator trip "
              f"{v_trip * 1e3:.2f} mV of vo")

    # settling: vo at the strobe against the same slot with 12-tick phases
    short = f"k{CODES[0]}"
    settle = {f"col{j}": slot[short][j][0] - slot["long"][j][0] for j in (0, 1)}
    for j in (0, 1):
        print(f"# column {j}: vo at the strobe {slot[short][j][0] * 1e3:.3f} mV with 4-tick "
              f"phases, {slot['long'][j][0] * 1e3:.3f} mV with {LONG}-tick phases")

    # the comparator's kick: both columns strobe together
    cm, dm = {}, {}
    for lab in read:
        s = slot[lab]["ts"]
        for j in (0, 1):
            cm[f"{lab} col{j}"] = thresh.window_move(t, cols[f"cm{j}"], s + VO_AT, s, s + KICK_WIN)
            dm[f"{lab} col{j}"] = thresh.window_move(t, cols[f"vo{j}"], s + VO_AT, s,
                                                     s + KICK_WIN) / GAIN
            late = thresh.window_move(t, cols[f"vo{j}"], s + VO_AT, s, s + TICK / 2 - 5e-9)
            print(f"# kick {lab} column {j}: common mode {cm[f'{lab} col{j}'] * 1e3:+.2f} mV, "
                  f"differential {dm[f'{lab} col{j}'] * 1e6:+.1f} uV input-referred in "
                  f"{KICK_WIN * 1e9:.0f} ns ({late * 1e3:+.3f} mV of vo to the clock's fall)")
    for lab in (short, "long"):
        s = slot[lab]["ts"]
        print(f"# taps at {lab}: vthr moves {thresh.window_move(t, cols['vthrv'], s + VO_AT, s, s + KICK_WIN) * 1e3:+.3f} mV, "
              f"vtrima {thresh.window_move(t, cols['vtrimav'], s + VO_AT, s, s + KICK_WIN) * 1e3:+.3f} mV, "
              f"vmid {thresh.window_move(t, cols['vmidv'], s + VO_AT, s, s + KICK_WIN) * 1e3:+.3f} mV")

    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = ru.ru_utime + ru.ru_stime
    us = t_stop * 1e6
    print(f"# cds: {cpu:.0f} CPU-s for {us:.1f} us simulated, {len(labels)} busy slots "
          f"(one with {LONG}-tick phases)")
    k_cm, v_cm = thresh.worst(cm)
    k_dm, v_dm = thresh.worst(dm)
    k_st, v_st = thresh.worst(settle)
    k_th, v_th = thresh.worst({f"col{j}": thr[j] - TARGET for j in (0, 1)})
    print(f"# worst: kick common mode at {k_cm}, differential at {k_dm}, settling at {k_st}, "
          f"threshold at {k_th}")
    print(f"cpu_s_per_us = {cpu / us:.2f}")
    print(f"cpu_s_per_slot = {cpu / len(labels):.1f}")
    print(f"thr0_mv = {thr[0] * 1e3:.4f}")
    print(f"thr1_mv = {thr[1] * 1e3:.4f}")
    print(f"thr_dev_mv = {v_th * 1e3:.4f}")
    print(f"settle_mv = {v_st * 1e3:.4f}")
    print(f"kick_cm_mv = {abs(v_cm) * 1e3:.3f}")
    print(f"kick_uv = {abs(v_dm) * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ScoreError, OSError, KeyError) as e:
        print(f"cds: {e}", file=sys.stderr)
        sys.exit(2)
