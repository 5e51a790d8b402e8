"""Tests of the sequencer check (benches/post/seqcheck.py) on tables with known answers."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import seqcheck  # noqa: E402
from score import ScoreError  # noqa: E402

HI, LO = 1.2, 0.0
GAIN = 4.0


def table(thr0, thr1, start, trips, done=True, half_sign=-1):
    """Two ramps from `start`, each up to the first code where both columns pass their
    threshold (in volts of test-row contrast).  vo = GAIN * (x - thr).  trips: dict of the
    reported codes {(col, ramp): code}."""
    names = ["time", "clk", "az", "cb", "done", "half"] + [f"code{i}" for i in range(5)] + ["vo0", "vo1"] \
        + [f"trip{c}{h}_{i}" for c in "01" for h in ("", "h") for i in range(5)]
    rows, t = [], 0.0

    def put(vals):
        rows.append([vals.get(n, LO) for n in names])

    for h in (0, 1):
        k = start
        while True:
            x = seqcheck.LSB * k + half_sign * seqcheck.LSB / 2 * h
            vo = {"vo0": GAIN * (x - thr0), "vo1": GAIN * (x - thr1)}
            code = {f"code{i}": HI if (k >> i) & 1 else LO for i in range(5)}
            sig = dict(code, half=HI if h else LO)
            # the signal read ends where cb falls (0.9 us); the code returns to 0 with it, one
            # tick before az falls (1.0 us), as in the readout's reset phase
            for dt, clk, az, cb, extra in [(0.0, LO, HI, HI, sig), (0.5e-6, LO, HI, HI, sig),
                                           (0.899e-6, LO, HI, HI, sig), (0.901e-6, LO, HI, LO, {}),
                                           (0.999e-6, LO, HI, LO, {}), (1.001e-6, LO, LO, LO, {}),
                                           (2.999e-6, LO, LO, LO, {}), (3.001e-6, HI, LO, LO, {}),
                                           (3.9e-6, LO, LO, LO, {})]:
                put(dict(extra, time=t + dt, clk=clk, az=az, cb=cb, **vo))
            t += 4e-6
            if (x > thr0 and x > thr1) or k == 31:
                break
            k += 1
    end = {"time": t + 1e-6, "done": HI if done else LO}
    for (c, h), code in trips.items():
        for i in range(5):
            end[f"trip{c}{'h' if h else ''}_{i}"] = HI if (code >> i) & 1 else LO
    put(end)
    return {n: [r[i] for r in rows] for i, n in enumerate(names)}


def test_matching_codes_give_zero():
    # thresholds 41.5 and 36.2 mV: ramp 0 trips at 17 and 15, the half ramp at 18 and 15
    cols = table(41.5e-3, 36.2e-3, 10, {(0, 0): 17, (1, 0): 15, (0, 1): 18, (1, 1): 15})
    err, gap, rep = seqcheck.check(cols)
    assert err == 0, rep
    assert gap == pytest.approx(0.0, abs=1e-9)


def test_one_code_late_is_reported():
    cols = table(41.5e-3, 36.2e-3, 10, {(0, 0): 18, (1, 0): 15, (0, 1): 18, (1, 1): 15})
    err, _, _ = seqcheck.check(cols)
    assert err == 1


def test_early_in_the_other_column_and_ramp():
    cols = table(41.5e-3, 36.2e-3, 10, {(0, 0): 17, (1, 0): 15, (0, 1): 18, (1, 1): 13})
    err, _, _ = seqcheck.check(cols)
    assert err == -2


def test_half_lsb_sign_shows_in_the_ramp_gap():
    # a half ramp that steps up instead of down: its trips (17, 14) are right for what it applies,
    # but its threshold, read as if it stepped down, lies a whole LSB (2.5 mV) below ramp 0's
    cols = table(41.5e-3, 36.2e-3, 10, {(0, 0): 17, (1, 0): 15, (0, 1): 17, (1, 1): 14}, half_sign=+1)
    err, gap, _ = seqcheck.check(cols)
    assert err == 0
    assert gap == pytest.approx(-2.5e-3, abs=1e-6)


def test_not_done_fails():
    cols = table(41.5e-3, 36.2e-3, 10, {(0, 0): 17, (1, 0): 15, (0, 1): 18, (1, 1): 15}, done=False)
    with pytest.raises(ScoreError):
        seqcheck.check(cols)


def test_flat_output_fails():
    cols = table(41.5e-3, 36.2e-3, 10, {(0, 0): 17, (1, 0): 15, (0, 1): 18, (1, 1): 15})
    cols["vo1"] = [0.3] * len(cols["vo1"])
    with pytest.raises(ScoreError):
        seqcheck.check(cols)


def test_no_signal_read_fails():
    cols = table(41.5e-3, 36.2e-3, 10, {(0, 0): 17, (1, 0): 15, (0, 1): 18, (1, 1): 15})
    cols["cb"] = [LO] * len(cols["cb"])
    with pytest.raises(ScoreError):
        seqcheck.check(cols)


def test_missing_vector_fails():
    cols = table(41.5e-3, 36.2e-3, 10, {(0, 0): 17, (1, 0): 15, (0, 1): 18, (1, 1): 15})
    del cols["half"]
    with pytest.raises(ScoreError):
        seqcheck.check(cols)


def test_fit_zero_known_line():
    x0, slope = seqcheck.fit_zero([(0.030, -0.04), (0.050, 0.04)])
    assert x0 == pytest.approx(0.040)
    assert slope == pytest.approx(4.0)


def test_cpu_line(tmp_path):
    cols = table(41.5e-3, 36.2e-3, 10, {(0, 0): 17, (1, 0): 15, (0, 1): 18, (1, 1): 15})
    log = tmp_path / "run.log"
    log.write_text("Total iterations = 10\nTotal analysis time (seconds) = 120.5\n")
    line = seqcheck.cpu_line(str(log), cols)
    us = cols["time"][-1] * 1e6
    assert f"{120.5 / us:.2f} CPU-s per simulated us" in line
    log.write_text("no rusage here\n")
    with pytest.raises(ScoreError):
        seqcheck.cpu_line(str(log), cols)
