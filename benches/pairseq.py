#!/usr/bin/env python3
"""The pair's VGAs in the readout's own sequence: trim reach (trim_pair) and gain (gain_col)."""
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
import pairmeas  # noqa: E402
from score import ScoreError, read_table  # noqa: E402

HALF = 125e-9            # half a 4 MHz tick
EDGE = 1e-9              # pin edges
IDLE_US = 20.0           # vdd up in 3 us, then the bias settles (11 to 18 us after a 1 us ramp)
SLOT_C = 20              # ticks of a C or test slot (rtl/readout.sv)
PRIME = 20               # ticks of the auto-zero burst on entry
THR_CODE = 5
# trim_pair: the reach and the steps at both ends and around level 0
TRIM_READ = [-8, -7, -1, 0, 1, 7, 8]
SIG, REF = 1.45, 1.58    # trim_pair: vmax and vmin in the signal and the reference reads
ALPHA_C = 0.0625         # trim_pair: the contrast of the gain slot
REF_TICK = 10            # trim_pair: the sources step to the reference level in the reset
                         # phase's second tick, after cb opened
VO_AT = -5e-9            # vo is read this long before the comparator clock pin rises
# gain_col
GAINS = [(1, (0, 0)), (2, (0, 1)), (4, (1, 0)), (8, (1, 1))]   # gain, (g1, g0)
FULL_VO = 0.225          # the full-scale slot's output (V)
TBASE = 1.40             # the test source's base tap
R_TSRC = "20k"           # its output impedance at the taps
GAIN_TMAX = "20n"        # largest time step: at 50 ns the isolbox's diode stopped the run at ff_cold
MODE = {"C": 2, "test": 3}
# recorded pins: (name in the record, its width)
REC = [("rst", 4), ("rst_ab", 1), ("sp", 4), ("seln", 4), ("selp", 4), ("mod", 1), ("phw", 1),
       ("phl", 1), ("wr", 1), ("tseln", 1), ("tselp", 1), ("ca", 1), ("cb", 1), ("az", 1),
       ("thp", 1), ("clk_cmp", 1), ("code", 5), ("half", 1), ("tsrc_en", 1), ("pe", 2)]
CONTROLS = ["az", "ca", "cb", "thp", "clk_cmp", "phw", "phl", "wr", "tseln", "tselp", "pe0", "pe1"]
LS_VGA = ["az", "ca", "cb", "thp", "clk_cmp", "g0", "g1", "thr0", "thr1", "thr2", "thr3",
          "ta0", "ta1", "ta2", "ta3", "tb0", "tb1", "tb2", "tb3", "tena", "tenb"]
LS_EXT = ["phw", "phl", "wr", "tseln", "tselp", "pe0", "pe1"]


class BenchError(Exception):
    pass


def record(mode, ticks, start_tick, workdir, start_code=0):
    """The readout's pins at every half tick from Icarus (benches/lib/readout_record.sv)."""
    vvp = os.path.join(workdir, "readout_record.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-s", "readout_record", "-o", vvp,
                        os.path.join(ROOT, "rtl", "readout.sv"),
                        os.path.join(ROOT, "benches", "lib", "readout_record.sv")],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError(f"iverilog: {r.stderr.strip()[:300]}")
    r = subprocess.run(["vvp", "-n", vvp, f"+ticks={ticks}", f"+start={start_tick}",
                        f"+mode={MODE[mode]}", f"+start_code={start_code}"],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError(f"vvp: exit {r.returncode}")
    return parse_record(r.stdout, 2 * ticks)


def parse_record(text, n_expected):
    """[{pin: 0/1}] per half tick (buses as pin0, pin1, ...); entry h holds from h * HALF.  An
    unknown level counts as 0 only before the readout's reset has acted."""
    out = []
    for ln in text.splitlines():
        if not ln.strip() or ln.startswith("#") or "$finish" in ln:
            continue
        f = ln.split()
        if len(f) != 1 + len(REC) or not f[0].isdigit() or int(f[0]) != len(out):
            raise BenchError(f"record: bad line '{ln[:80]}'")
        h = {}
        for (name, width), bits in zip(REC, f[1:]):
            if len(bits) != width or any(c not in "01x" for c in bits):
                raise BenchError(f"record: bad field {name}={bits}")
            if "x" in bits and out:
                raise BenchError(f"record: {name} unknown at half tick {len(out)}")
            for i in range(width):
                key = name if width == 1 else f"{name}{i}"
                h[key] = 1 if bits[width - 1 - i] == "1" else 0
        out.append(h)
    if len(out) != n_expected:
        raise BenchError(f"record: {len(out)} half ticks, {n_expected} expected")
    return out


def slot_starts(rec):
    """Half-tick index of every slot's sel tick: where pe rises, or the half tick after a
    strobe tick while pe stays high."""
    starts = []
    for h in range(1, len(rec)):
        if rec[h]["pe0"] and not rec[h - 1]["pe0"]:
            starts.append(h)
        elif rec[h - 1]["thp"] and not rec[h]["thp"] and rec[h]["pe0"]:
            starts.append(h)
    return starts


def wave(levels, hi):
    """PWL of a 0/1 level per half tick, EDGE ramps at the changes."""
    lv = {0: "0", 1: hi}
    pts = [(0.0, lv[levels[0]])]
    for h in range(1, len(levels)):
        if levels[h] != levels[h - 1]:
            t = h * HALF
            pts += [(t, lv[levels[h - 1]]), (t + EDGE, lv[levels[h]])]
    return offset.pwl(pts)


def analog(values, edge=2e-9):
    """PWL of a level per half tick (volts), 2 ns ramps."""
    pts = [(0.0, f"{values[0]:.6f}")]
    for h in range(1, len(values)):
        if values[h] != values[h - 1]:
            t = h * HALF
            pts += [(t, f"{values[h - 1]:.6f}"), (t + edge, f"{values[h]:.6f}")]
    return offset.pwl(pts)


def trim_pins(level):
    if level == 0:
        return 0, 0
    return 1, level + 8 if level < 0 else level + 7


def static_pins(gain_bits, level_a, level_b, thr):
    g1, g0 = gain_bits
    ea, ca = trim_pins(level_a)
    eb, cb = trim_pins(level_b)
    s = {"g0": g0, "g1": g1, "tena": ea, "tenb": eb}
    for i in range(4):
        s[f"thr{i}"] = (thr >> i) & 1
        s[f"ta{i}"] = (ca >> i) & 1
        s[f"tb{i}"] = (cb >> i) & 1
    return s


def schedule(mode, n_slots, start_code=0):
    """The recorded pins and, per half tick, the plan slot it belongs to (None before the first
    plan slot; the readout's first slot after the burst is not part of the plan)."""
    start_tick = int(IDLE_US * 1e-6 / (2 * HALF))
    ticks = start_tick + PRIME + SLOT_C * (n_slots + 1) + 2
    rec = record(mode, ticks, start_tick, os.environ["SIGNOFF_DIR"], start_code)
    starts = slot_starts(rec)
    if len(starts) < n_slots + 1:
        raise BenchError(f"record: {len(starts)} slots, {n_slots + 1} needed")
    owner = [None] * len(rec)
    for k, s in enumerate(starts[1:n_slots + 1]):
        for h in range(s, len(rec)):
            owner[h] = k
    return rec, owner, starts[1:n_slots + 1]


def header(title, rec, static, ls_pins):
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             "* supplies and vref (the chip's buffered 1.20 V through 100 ohm); vdd up in 3 us (in 1 us",
             "* the isolbox's diode stopped the run with 'timestep too small' at tt)",
             "Vdd vdd 0 pwl(0 0 3u {vdd})", "Vddl vddl 0 pwl(0 0 1u {vddl})", "Vss vss 0 0",
             "Vref0 vref0 0 pwl(0 0 3u 1.20)", "Rref vref0 vref 100",
             "Xbias vbn vbp vab vdd vss bias",
             "Xthref vref thr0h thr0hb thr1h thr1hb thr2h thr2hb thr3h thr3hb ta0h ta0hb ta1h ta1hb "
             "ta2h ta2hb ta3h ta3hb",
             "+ tb0h tb0hb tb1h tb1hb tb2h tb2hb tb3h tb3hb tenah tenahb tenbh tenbhb vthr vtlo "
             "vtrima vtrimb vmid vdd vss thref",
             "* the pair's level shifters, as bectra connects them"]
    lines += [f"Xls_{p} {p} {p}h {p}hb vddl vdd vss ls_up" for p in ls_pins]
    lines.append("* 1.2 V pins through 1 kOhm, 1 ns edges: the readout's recorded controls and the "
                 "static pins")
    for n in CONTROLS:
        lines.append(f"Vp_{n} {n}_s 0 pwl({wave([h[n] for h in rec], '{vddl}')})")
        lines.append(f"Rp_{n} {n}_s {n} 1k")
    st = [static(h) for h in range(len(rec))]
    for n in sorted(st[0]):
        lines.append(f"Vp_{n} {n}_s 0 pwl({wave([s[n] for s in st], '{vddl}')})")
        lines.append(f"Rp_{n} {n}_s {n} 1k")
    return lines


def footer(vec, table, t_stop, options, tmax):
    lines = [".save " + " ".join(vec.values()), options,
             f".tran 5n {t_stop:.7e} 0 {tmax}",
             ".control", "set num_threads=1", "run", "rusage totcputime"]
    lines += [f"let {k} = {v}" for k, v in vec.items()]
    lines += ["set wr_singlescale", "set wr_vecnames",
              f"wrdata {table} " + " ".join(vec), ".endc", ".end"]
    return lines


def run(name, text, table):
    d = os.environ["SIGNOFF_DIR"]
    path = os.path.join(d, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    if os.path.exists(table):
        os.remove(table)
    log = os.path.join(d, f"{name}.log")
    t0 = time.time()
    r = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=d,
                       stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    bad = [ln.strip() for ln in open(log, errors="replace")
           if pairmeas.ERR.search(ln) and "warning" not in ln.lower()]
    if r.returncode != 0 or bad or not os.path.exists(table):
        raise BenchError(f"ngspice {name}: exit {r.returncode}; " + " | ".join(bad[:3]))
    print(f"# {name}: ngspice {time.time() - t0:.0f} s wall")
    return read_table(table)


def cpu_s():
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


# ---- trim_pair -------------------------------------------------------------------------------
def trim_plan():
    """(level of column 0, contrast, read) per slot: each level held two slots and read on the
    second, column 1 at the opposite level; at level 0 a third slot with the gain contrast."""
    plan = []
    for lv in TRIM_READ:
        plan += [(lv, 0.0, False), (lv, 0.0, True)]
        if lv == 0:
            plan.append((0, ALPHA_C, True))
    return plan


def trim_deck(table, plan):
    rec, owner, starts = schedule("C", len(plan))

    def static(h):
        lv = plan[owner[h] if owner[h] is not None else 0][0]
        return static_pins((1, 0), lv, -lv, THR_CODE)

    vx, vn = [], []
    for h in range(len(rec)):
        k = owner[h]
        if k is not None and h >= starts[k] + 2 * REF_TICK:
            vx.append(REF)
            vn.append(REF)
        else:
            c = plan[k][1] if k is not None else 0.0
            vx.append(SIG + c / 2)
            vn.append(SIG - c / 2)
    lines = header("trim_pair: the trim levels of both columns in the readout's C-mode sequence",
                   rec, static, LS_VGA)
    lines += ["* vmax and vmin of each column through 50 kOhm: the signal read, then the reference "
              "read",
              f"Vvx vx_s 0 pwl({analog(vx)})", f"Vvn vn_s 0 pwl({analog(vn)})",
              "Rvx0 vx_s vmax0 50k", "Rvn0 vn_s vmin0 50k", "Rvx1 vx_s vmax1 50k",
              "Rvn1 vn_s vmin1 50k",
              "* ext's 2 pF bias decoupling, one a column (ext is left out)",
              "xdcp0 vbp vdd cap_cmim w=36.4u l=36.4u", "xdcn0 vbn vss cap_cmim w=36.4u l=36.4u",
              "xdcp1 vbp vdd cap_cmim w=36.4u l=36.4u", "xdcn1 vbn vss cap_cmim w=36.4u l=36.4u",
              "* both columns' VGA and comparator as bectra connects them"]
    for j, trim in ((0, "vtrima"), (1, "vtrimb")):
        lines += [f"Xvga{j} vmax{j} vmin{j} outp{j} outn{j} azh azhb cah cahb cbh cbhb thph thphb "
                  f"g0h g0hb g1h g1hb vthr vtlo {trim} vmid vbn vbp vdd vss vga",
                  f"Xcmp{j} outp{j} outn{j} clk_cmph clk_cmphb q{j} qb{j} vbp vdd vss comp",
                  f"Xlsdn{j} q{j} event{j} vddl vdd vss ls_dn"]
    vec = {"clkv": "v(clk_cmp)", "op0": "v(outp0)", "on0": "v(outn0)", "op1": "v(outp1)",
           "on1": "v(outn1)"}
    t_stop = len(rec) * HALF
    # the thresholds are read to about 10 uV: at reltol 1e-4 two runs of one tree differed by up
    # to 0.2 mV in a step at ff_cold; at 2e-5 the steps read 3.09 to 3.11 mV (about 1.5x the CPU)
    opts = ".options sparse reltol=2e-5"
    return "\n".join(lines + footer(vec, table, t_stop, opts, "50n")) + "\n", t_stop


def trim_main():
    table = os.path.join(os.environ["SIGNOFF_DIR"], "trim_pair.txt")
    plan = trim_plan()
    text, t_stop = trim_deck(table, plan)
    cols = run("trim_pair", text, table)
    res = pairmeas.trim_reach(cols, plan, VO_AT, ALPHA_C)
    for j in (0, 1):
        r = res[j]
        print(f"# column {j}: alpha {r['alpha']:.4f}, level-0 threshold {r['t0'] * 1e3:.3f} mV; "
              "thresholds at levels " + ", ".join(f"{lv:+d} {v * 1e3:.3f}" for lv, v in r["t"]))
        print(f"# column {j}: reach {r['lo'] * 1e3:.3f} / {r['hi'] * 1e3:+.3f} mV, steps "
              + ", ".join(f"{a:+d}..{b:+d} {v * 1e3:.3f}" for a, b, v in r["steps"]) + " mV")
    cpu = cpu_s()
    print(f"# trim_pair: {cpu:.0f} CPU-s for {t_stop * 1e6:.1f} us simulated, {len(plan) + 1} slots")
    lo, hi, st = pairmeas.worst_trim(res)
    print(f"span_lo_mv = {lo * 1e3:.4f}")
    print(f"span_hi_mv = {hi * 1e3:.4f}")
    print(f"step_max_mv = {st * 1e3:.4f}")


# ---- gain_col ----------------------------------------------------------------------------------
def gain_plan():
    """(gain, gain bits, contrast on the test row, read) per slot: at each gain a priming slot,
    then a zero-contrast and a full-scale slot."""
    plan = []
    for g, bits in GAINS:
        x = FULL_VO / g
        plan += [(g, bits, x, False), (g, bits, 0.0, True), (g, bits, x, True)]
    return plan


def gain_deck(table, plan):
    rec, owner, _ = schedule("test", len(plan), start_code=1)

    def static(h):
        return static_pins(plan[owner[h] if owner[h] is not None else 0][1], 0, 0, 0)

    # the step tap leaves the base by the slot's contrast while the readout's code is not 0
    # (sel, W_sig, L_sig), as the test source does
    step = []
    for h in range(len(rec)):
        k = owner[h]
        sig = any(rec[h][f"code{i}"] for i in range(5))
        step.append(TBASE + (plan[k][2] if k is not None and sig else 0.0))
    lines = header("gain_col: the VGA gain of both columns driven by ext in the readout's test "
                   "sequence", rec, static, LS_VGA + LS_EXT)
    lines += [f"* the test source's taps through {R_TSRC}, its output impedance at the taps",
              f"Vbase tbase_s 0 pwl(0 0 3u {TBASE})", f"Rbase tbase_s tbase {R_TSRC}",
              f"Vstep tstep_s 0 pwl({analog(step)})", f"Rstep tstep_s tstep {R_TSRC}",
              "* both columns as bectra connects them, the 124 undrawn rows on their lines (the four",
              "* drawn rows' deselected pixels, 2 of 64 rows on a line, are left out)"]
    for j, trim in ((0, "vtrima"), (1, "vtrimb")):
        lines += [f"Xcol{j} c{j}b0 c{j}bb0 c{j}b1 c{j}bb1 c{j}vn c{j}vp",
                  "+ phwh phwhb phlh phlhb wrh wrhb tselnh tselphb tstep tbase",
                  "+ azh azhb cah cahb cbh cbhb thph thphb clk_cmph clk_cmphb g0h g0hb g1h g1hb",
                  f"+ vthr vtlo {trim} vmid vbn vbp pe0h pe0hb pe1h pe1hb q{j} qb{j} vdd vss column",
                  f"Xlsdn{j} q{j} event{j} vddl vdd vss ls_dn",
                  f"Xrows{j} c{j}b0 c{j}bb0 c{j}b1 c{j}bb1 c{j}vn c{j}vp vdd vss rows124"]
    lines.append(f".include {ROOT}/benches/lib/rows124.sp")
    vec = {"clkv": "v(clk_cmp)", "cav": "v(ca)", "cbv": "v(cb)",
           "op0": "v(xcol0.outp)", "on0": "v(xcol0.outn)", "op1": "v(xcol1.outp)",
           "on1": "v(xcol1.outn)", "vx0": "v(xcol0.vmax)", "vn0": "v(xcol0.vmin)",
           "vx1": "v(xcol1.vmax)", "vn1": "v(xcol1.vmin)", "stepv": "v(tstep)", "basev": "v(tbase)"}
    t_stop = len(rec) * HALF
    # Sparse: KLU stops at the isolbox's diode in the power-up
    opts = ".options sparse"
    return "\n".join(lines + footer(vec, table, t_stop, opts, GAIN_TMAX)) + "\n", t_stop


def gain_main():
    table = os.path.join(os.environ["SIGNOFF_DIR"], "gain_col.txt")
    plan = gain_plan()
    text, t_stop = gain_deck(table, plan)
    cols = run("gain_col", text, table)
    res = pairmeas.column_gain(cols, plan, VO_AT)
    for (g, j), r in sorted(res.items()):
        print(f"# gain {g} column {j}: contrast at ext's outputs {r['c_ext'] * 1e3:.3f} mV "
              f"(applied {r['c_row'] * 1e3:.3f} mV), vo {r['vo0'] * 1e3:.2f} -> {r['vo1'] * 1e3:.2f} mV, "
              f"error {r['err_ext']:+.3f} % against ext's contrast ({r['err_row']:+.3f} % against "
              f"the applied one, ext's own gain included)")
    cpu = cpu_s()
    us = t_stop * 1e6
    print(f"# gain_col: {cpu:.0f} CPU-s for {us:.1f} us simulated, {len(plan) + 1} busy slots")
    print(f"cpu_s_per_us = {cpu / us:.2f}")
    print(f"cpu_s_per_slot = {cpu / (len(plan) + 1):.1f}")
    for g, err in sorted(pairmeas.worst_gain(res).items()):
        print(f"err_g{g}_pct = {err:.4f}")


def main(argv):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(k):
            raise BenchError(f"{k} is not set (run through signoff)")
    if argv[1:] == ["trim"]:
        trim_main()
    elif argv[1:] == ["gain"]:
        gain_main()
    else:
        raise BenchError("usage: pairseq.py trim|gain")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, ScoreError, OSError, KeyError) as e:
        print(f"pairseq: {e}", file=sys.stderr)
        sys.exit(2)
