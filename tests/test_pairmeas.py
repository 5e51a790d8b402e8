"""Tests of the pair benches' measurements (benches/post/pairmeas.py) and the readout record."""
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import pairmeas  # noqa: E402
import pairseq  # noqa: E402

VO_AT = -5e-9
SLOT = 5e-6


def table(slots):
    """A wrdata-like table: one strobe a slot (clkv rises at its end), op/on holding each
    column's vo before it."""
    t, cols = [], {"clkv": [], "op0": [], "on0": [], "op1": [], "on1": []}
    for k, (v0, v1) in enumerate(slots):
        s = (k + 1) * SLOT
        for when, clk in ((s - 4e-6, 0.0), (s - 1e-9, 0.0), (s + 1e-9, 1.2), (s + 0.1e-6, 1.2)):
            t.append(when)
            cols["clkv"].append(clk)
            cols["op0"].append(1.6 + v0 / 2)
            cols["on0"].append(1.6 - v0 / 2)
            cols["op1"].append(1.6 + v1 / 2)
            cols["on1"].append(1.6 - v1 / 2)
    cols["time"] = t
    return cols


def trim_case(alpha=(4.0, 4.0), step=(3.1e-3, 3.1e-3), t0=40e-3):
    plan = pairseq.trim_plan()
    vos = [(0.0, 0.0)]
    for lv, c, _ in plan:
        v = []
        for j in (0, 1):
            level = lv if j == 0 else -lv
            v.append(-alpha[j] * (t0 + step[j] * level) + alpha[j] * c)
        vos.append(tuple(v))
    return plan, table(vos)


def test_trim_known_answer():
    plan, cols = trim_case()
    res = pairmeas.trim_reach(cols, plan, VO_AT, pairseq.ALPHA_C)
    for j in (0, 1):
        assert res[j]["alpha"] == pytest.approx(4.0, rel=1e-6)
        assert res[j]["t0"] == pytest.approx(40e-3, abs=1e-7)
        assert res[j]["lo"] == pytest.approx(-24.8e-3, abs=1e-7)
        assert res[j]["hi"] == pytest.approx(24.8e-3, abs=1e-7)
        assert {(a, b) for a, b, _ in res[j]["steps"]} == {(-8, -7), (-1, 0), (0, 1), (7, 8)}


def test_trim_worst_of_the_columns_in_both_orders():
    for step in ((3.0e-3, 3.2e-3), (3.2e-3, 3.0e-3)):
        plan, cols = trim_case(step=step)
        lo, hi, st = pairmeas.worst_trim(pairmeas.trim_reach(cols, plan, VO_AT, pairseq.ALPHA_C))
        assert lo == pytest.approx(-24.0e-3, abs=1e-7)
        assert hi == pytest.approx(24.0e-3, abs=1e-7)
        assert st == pytest.approx(3.2e-3, abs=1e-7)


def test_trim_alpha_cancels():
    # the thresholds are input-referred: twice the gain gives the same reach
    plan, cols = trim_case(alpha=(8.0, 8.0))
    lo, hi, _ = pairmeas.worst_trim(pairmeas.trim_reach(cols, plan, VO_AT, pairseq.ALPHA_C))
    assert lo == pytest.approx(-24.8e-3, abs=1e-7) and hi == pytest.approx(24.8e-3, abs=1e-7)


def test_trim_missing_or_garbled_fails():
    plan, cols = trim_case()
    del cols["on1"]
    with pytest.raises(pairmeas.ScoreError):
        pairmeas.trim_reach(cols, plan, VO_AT, pairseq.ALPHA_C)
    plan, cols = trim_case()
    with pytest.raises(pairmeas.ScoreError):
        pairmeas.trim_reach(cols, plan[:-1], VO_AT, pairseq.ALPHA_C)
    plan, cols = trim_case(alpha=(-4.0, 4.0))
    with pytest.raises(pairmeas.ScoreError):
        pairmeas.trim_reach(cols, plan, VO_AT, pairseq.ALPHA_C)


def gain_case(err=(0.0, 0.0), ext_loss=1.0):
    """Slots after the first: gain g, contrast x on the row; ext presents ext_loss * x.  ca falls
    at -3.5 and -0.3 us before each strobe, cb at -2.5 and -1.3 us."""
    plan = pairseq.gain_plan()
    vos = [(0.0, 0.0)] + [tuple(g * (1 + err[j] / 100) * ext_loss * x for j in (0, 1))
                          for g, _, x, _ in plan]
    edges_ca, edges_cb = (-3.5e-6, -0.3e-6), (-2.5e-6, -1.3e-6)

    def extra(n, kw):
        if n is None:
            return ["cav", "cbv", "vx0", "vn0", "vx1", "vn1", "stepv", "basev"]
        k, dt = kw
        x = plan[k - 1][2] if k >= 1 else 0.0
        if n in ("cav", "cbv"):
            e = edges_ca if n == "cav" else edges_cb
            return 1.2 if any(abs(dt - f) < 0.2e-6 and dt < f for f in e) else 0.0
        if n.startswith("vx"):
            return 1.4 + (ext_loss * x if dt < -1.0e-6 else 0.0)
        if n.startswith("vn"):
            return 1.4
        return 1.4 + (x if n == "stepv" else 0.0)

    return plan, sampled(extra, vos, edges_ca + edges_cb)


def sampled(extra, vos, rel):
    """A table of the gain slots with samples around every strobe and every ca/cb edge."""
    t = []
    for k in range(len(vos)):
        s = (k + 1) * SLOT
        pts = [s - 4e-6, s - 1e-9, s + 1e-9, s + 0.1e-6]
        for f in rel:
            pts += [s + f - 0.3e-6, s + f - 1e-9, s + f + 1e-9]
        t += sorted(pts)
    out = {"time": t}
    for n in ["clkv", "op0", "on0", "op1", "on1"] + extra(None, None):
        out[n] = []
    for when in t:
        k = min(range(len(vos)), key=lambda i: abs((i + 1) * SLOT - 2e-6 - when))
        s = (k + 1) * SLOT
        dt = when - s
        clk = 1.2 if 0 < dt < 1e-6 else 0.0
        v = vos[k]
        out["clkv"].append(clk)
        out["op0"].append(1.6 + v[0] / 2)
        out["on0"].append(1.6 - v[0] / 2)
        out["op1"].append(1.6 + v[1] / 2)
        out["on1"].append(1.6 - v[1] / 2)
        for n in extra(None, None):
            out[n].append(extra(n, (k, dt)))
    return out


def test_gain_known_answer():
    plan, cols = gain_case(err=(1.0, -2.0))
    res = pairmeas.column_gain(cols, plan, VO_AT)
    for g, _ in pairseq.GAINS:
        assert res[(g, 0)]["err_ext"] == pytest.approx(1.0, abs=1e-6)
        assert res[(g, 1)]["err_ext"] == pytest.approx(-2.0, abs=1e-6)
        assert res[(g, 0)]["c_ext"] == pytest.approx(pairseq.FULL_VO / g, rel=1e-6)


def test_gain_against_ext_and_the_row():
    # ext presents 0.98 of the row's contrast: 0 % against ext, -2 % against the row
    plan, cols = gain_case(ext_loss=0.98)
    res = pairmeas.column_gain(cols, plan, VO_AT)
    assert res[(1, 0)]["err_ext"] == pytest.approx(0.0, abs=1e-6)
    assert res[(1, 0)]["err_row"] == pytest.approx(-2.0, abs=1e-6)


def test_gain_worst_in_both_orders():
    for err in ((1.5, -0.5), (-0.5, 1.5)):
        plan, cols = gain_case(err=err)
        worst = pairmeas.worst_gain(pairmeas.column_gain(cols, plan, VO_AT))
        assert worst[4] == pytest.approx(1.5, abs=1e-6)


def test_gain_missing_fails():
    plan, cols = gain_case()
    del cols["vn1"]
    with pytest.raises(pairmeas.ScoreError):
        pairmeas.column_gain(cols, plan, VO_AT)


def record_text(lines):
    head = "# half " + " ".join(n for n, _ in pairseq.REC)
    return "\n".join([head] + lines + ["x.sv:41: $finish called at 1 (1ps)"])


def rec_line(h, ca="0", pe="00", rst_ab="1"):
    f = {"rst": "0000", "rst_ab": rst_ab, "sp": "0000", "seln": "0000", "selp": "0000",
         "code": "00000", "pe": pe, "ca": ca}
    return " ".join([str(h)] + [f.get(n, "0" * w) for n, w in pairseq.REC])


def test_record_parse():
    rec = pairseq.parse_record(record_text([rec_line(0, rst_ab="x"), rec_line(1, ca="1", pe="01")]), 2)
    assert rec[0]["rst_ab"] == 0 and rec[1]["ca"] == 1 and rec[1]["pe0"] == 1 and rec[1]["pe1"] == 0


def test_record_garbled_fails():
    with pytest.raises(pairseq.BenchError):
        pairseq.parse_record(record_text([rec_line(0), rec_line(2)]), 2)
    with pytest.raises(pairseq.BenchError):
        pairseq.parse_record(record_text([rec_line(0), rec_line(1, ca="x")]), 2)
    with pytest.raises(pairseq.BenchError):
        pairseq.parse_record(record_text([rec_line(0)]), 2)
