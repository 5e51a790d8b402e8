#!/usr/bin/env python3
"""Whole-pair scene bench (signoff command bench): `python3 benches/whole.py BENCH`.

BENCH is whole3 (row main_tt) or whole_c (rows main_all, settle_c, power). The bench is a set of
scene segments (benches/scenes.py), each the whole column pair from power-up with the readout
logic in d_cosim (benches/lib/pair_bench.sp), simulated by its own ngspice process, all at once;
the whole pair costs 40 CPU-s or more per simulated us, so one long scene would not fit CI. Each
segment's CPU-s per simulated us is printed on a '#' line.

For each segment it writes, in $SIGNOFF_DIR/SEGMENT/: the scene's sources and expectation (from
the generator), the bench library with the project root put in for $ROOT, a .spiceinit that
loads the kit's OSDI models, and the deck (signoff's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, the
scene, the bench). After the runs it scores each segment with benches/post/score.py and prints

    errors = N          wrong outcomes over all segments (main_tt, main_all)
    power_uw = X        whole_c: every supply over frame 2, the first pairing-A patch frame (C mode,
                        test source off)
    settle_us = X       whole_c: sel tick of pair (0,1) in frame 4 to column 0's decision

A simulation that fails, a missing table or a figure that a segment does not print exits 1.
"""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "post"))
import scenes  # noqa: E402
import score  # noqa: E402

LIB = ["pair_bench.sp", "pair_array.sp", "readout_cosim.sp", "photodiode.sp", "neighbours.sp", "rows124.sp",
       "scene_save.inc", "scene_table.ctl"]

# extra measures of a segment (nutmeg lines after the run), keyed by segment name
MEASURES = {
    "whole_c_c": """* power over frame 2 (pairing A, the first patch frame), every supply
meas tran ivdd avg i(vdd) from=$&tf2 to=$&tf3
meas tran ivddl avg i(vddl) from=$&tf2 to=$&tf3
meas tran ivref avg i(vref0) from=$&tf2 to=$&tf3
meas tran ivrst avg i(vrst0) from=$&tf2 to=$&tf3
let p_vdd = -ivdd * $&vddv * 1e6
let p_vddl = -ivddl * $&vddlv * 1e6
let p_vref = -ivref * 1.2 * 1e6
let p_vrst = -ivrst * 1.6 * 1e6
let power = p_vdd + p_vddl + p_vref + p_vrst
echo "# power per supply in uW: vdd $&p_vdd vddl $&p_vddl vref $&p_vref vrst $&p_vrst"
echo "power_uw = $&power"
* settle: sel tick of pair (0,1) in frame 4 (its line-pair enable rises) to column 0's decision
meas tran tsel when v(pe0)=0.6 rise=1 from=$&tf4
meas tran tdec when v(event0)=0.6 rise=1 from=$&tf4
let settle = (tdec - tsel) * 1e6
echo "settle_us = $&settle"
""",
}
FIGURES = {"whole_c": ["power_uw", "settle_us"], "whole3": []}


class BenchError(Exception):
    pass


def osdi_init(pdk_root):
    models = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    # XSPICE's trtol stays at its 1: at 2 the T segment stopped with 'timestep too small'
    lines = ["set num_threads=1", "set norefvalue", "set ng_nomodcheck"]
    for m in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {os.path.join(models, m)}")
    return "\n".join(lines) + "\n"


def deck(seg, header, netlist):
    return f"""{seg.name}: Bectra column pair, scene segment (benches/whole.py)
.include {header}
.include {netlist}
.param thr_code=5 trim_a=0 trim_b=0 trim_en=0 start_code=0
.csparam vddv={{vdd}} vddlv={{vddl}}
.include scene.inc
.include lib/pair_bench.sp
.include lib/scene_save.inc
* KLU at pivrel 0.5: its default pivot threshold makes a Newton storm on the rppd strings
.options klu pivrel=0.5
.control
set num_threads=1
run
rusage totiter
rusage time
source lib/scene_table.ctl
{MEASURES.get(seg.name, "")}.endc
.end
"""


def prepare(seg, out, root, pdk_root, header, netlist):
    d = os.path.join(out, seg.name)
    os.makedirs(os.path.join(d, "lib"), exist_ok=True)
    inc, exp = seg.texts()
    with open(os.path.join(d, "scene.inc"), "w") as f:
        f.write(inc)
    with open(os.path.join(d, "expect"), "w") as f:
        f.write(exp)
    for name in LIB:
        text = open(os.path.join(root, "benches", "lib", name)).read()
        text = text.replace("$ROOT/benches/lib/", "lib/").replace("$ROOT", root)
        text = text.replace("$PDK_ROOT", pdk_root)
        with open(os.path.join(d, "lib", name), "w") as f:
            f.write(text)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(osdi_init(pdk_root))
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write(deck(seg, header, netlist))
    return d


def figures_of(log_text):
    """'name = number' lines of a run log."""
    out = {}
    for m in re.finditer(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", log_text, re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            raise BenchError(f"figure {m.group(1)} is not a number: {m.group(2)}")
    return out


def main(argv):
    if len(argv) < 2 or argv[1] not in scenes.BENCHES:
        print(f"usage: whole.py {{{','.join(scenes.BENCHES)}}} [SEGMENT ...]", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        out, header, netlist = (os.environ[k] for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as e:
        print(f"whole: {e} not set (run under signoff)", file=sys.stderr)
        return 2
    root = os.getcwd()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    segs = scenes.segments(bench)
    if argv[2:]:  # while designing: only the segments named (the figures then stay partial)
        segs = [g for g in segs if g.name in argv[2:]]
        if len(segs) != len(argv[2:]):
            print(f"whole: unknown segment in {argv[2:]}", file=sys.stderr)
            return 2
    procs = []
    for seg in segs:
        over = seg.over_budget()
        if over:
            print(f"# listed miss: {over}")
        d = prepare(seg, out, root, pdk_root, header, netlist)
        log = open(os.path.join(d, "run.log"), "w")
        procs.append((seg, d, subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=d, stdout=log,
                                               stderr=subprocess.STDOUT), log))
    errors, figs, failed = 0, {}, []
    for seg, d, p, log in procs:
        _, status, usage = os.wait4(p.pid, 0)
        rc = os.waitstatus_to_exitcode(status)
        log.close()
        text = open(os.path.join(d, "run.log")).read()
        cpu = usage.ru_utime + usage.ru_stime
        tsim = re.search(r"^\.param t_run=\S+ t_stop=(\S+)", open(os.path.join(d, "scene.inc")).read(), re.M)
        us = float(tsim.group(1)) * 1e6
        print(f"# {seg.name}: ngspice exit {rc}, {cpu:.0f} CPU-s for {us:.1f} us simulated, "
              f"{cpu / us:.2f} CPU-s per simulated us")
        if rc != 0 or "aborted" in text or not os.path.exists(os.path.join(d, "scene.txt")):
            failed.append(f"{seg.name}: ngspice failed, see {d}/run.log")
            continue
        try:
            cols = score.read_table(os.path.join(d, "scene.txt"))
            params, strobes = score.read_expect(os.path.join(d, "expect"))
            n, report = score.score(cols, params, strobes)
            figs.update(figures_of(text))
        except (score.ScoreError, BenchError) as e:
            failed.append(f"{seg.name}: {e}")
            continue
        for line in report:
            print(f"# {seg.name} {line[2:]}")
        errors += n
    if failed:
        for f in failed:
            print(f"whole: {f}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    for name in FIGURES[bench] if not argv[2:] else []:
        if name not in figs:
            print(f"whole: figure {name} missing", file=sys.stderr)
            return 1
        print(f"{name} = {figs[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
