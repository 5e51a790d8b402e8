"""Tests of the threshold extraction and the tester's trim (benches/post/thresh.py)."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import thresh  # noqa: E402
from score import ScoreError  # noqa: E402

GAIN = 4.0
VDD = 3.3


def line(thr, xs, gain=GAIN, trip=0.0):
    return [(x, gain * (x - thr) + trip) for x in xs]


# ---- the linear threshold -----------------------------------------------------------------
def test_threshold_known_answer():
    # 43.1 mV at gain 4: a factor of 2 in the gain or a swapped sign would land far away
    thr, slope = thresh.threshold(line(43.1e-3, [32.5e-3, 40e-3, 47.5e-3]))
    assert thr == pytest.approx(43.1e-3, abs=1e-6)
    assert slope == pytest.approx(GAIN, rel=1e-6)


def test_threshold_at_the_trip_level():
    # the comparator trips 8 mV of vo high: the threshold is where vo reaches +8 mV, 2 mV higher
    pts = line(40e-3, [32e-3, 48e-3])
    thr, _ = thresh.threshold(pts, v_trip=8e-3)
    assert thr == pytest.approx(42e-3, abs=1e-6)


def test_falling_output_is_an_error():
    with pytest.raises(ScoreError):
        thresh.threshold([(30e-3, 0.04), (50e-3, -0.04)])


def test_one_point_or_one_contrast_is_an_error():
    with pytest.raises(ScoreError):
        thresh.threshold([(30e-3, -0.04)])
    with pytest.raises(ScoreError):
        thresh.threshold([(30e-3, -0.04), (30e-3, -0.03)])


# ---- the comparator's trip level ----------------------------------------------------------
def test_trip_zero_when_decisions_agree():
    v, lo, hi = thresh.trip_level([(-0.03, 0), (0.002, 1), (0.04, 1)])
    assert v == 0.0 and lo == -0.03 and hi == 0.002


def test_trip_moves_into_the_bracket_both_sides():
    # a 0 at +5 mV: the trip is at least +5 mV (the nearest to 0 V that the decisions allow)
    assert thresh.trip_level([(0.005, 0), (0.02, 1)])[0] == pytest.approx(0.005)
    assert thresh.trip_level([(0.02, 1), (0.005, 0)])[0] == pytest.approx(0.005)
    # a 1 at -7 mV: at most -7 mV
    assert thresh.trip_level([(-0.007, 1), (-0.03, 0)])[0] == pytest.approx(-0.007)
    assert thresh.trip_level([(-0.03, 0), (-0.007, 1)])[0] == pytest.approx(-0.007)


def test_trip_bracket_picks_the_largest_zero_and_smallest_one():
    d = [(-0.05, 0), (0.004, 0), (-0.01, 0), (0.03, 1), (0.009, 1), (0.06, 1)]
    v, lo, hi = thresh.trip_level(d)
    assert (lo, hi) == (0.004, 0.009) and v == pytest.approx(0.004)
    v2, lo2, hi2 = thresh.trip_level(list(reversed(d)))
    assert (v2, lo2, hi2) == (v, lo, hi)


def test_non_monotonic_decisions_fail():
    with pytest.raises(ScoreError):
        thresh.trip_level([(0.01, 0), (-0.01, 1)])
    with pytest.raises(ScoreError):
        thresh.trip_level([])


def test_confirming_slots():
    pts = line(41e-3, [32.5e-3, 40e-3, 47.5e-3])
    below, above = thresh.confirming(pts, [0, 0, 1], 41e-3)
    assert below[0] == pytest.approx(40e-3) and below[2] == 0
    assert above[0] == pytest.approx(47.5e-3) and above[2] == 1
    below, above = thresh.confirming(pts, [0, 0, 1], 50e-3)
    assert above is None and below[0] == pytest.approx(47.5e-3)


# ---- the tester ---------------------------------------------------------------------------
def test_sequencer_codes():
    # 40.5 mV: base ramp 2.5k > 40.5 first at 17; half ramp 2.5k - 1.25 > 40.5 first at 17
    assert thresh.sequencer_codes(40.5e-3) == (17, 17)
    # 41.5 mV: base 17 (42.5), half 18 (43.75)
    assert thresh.sequencer_codes(41.5e-3) == (17, 18)
    assert thresh.sequencer_codes(-2e-3) == (0, 0)
    assert thresh.sequencer_codes(90e-3) == (31, 31)


@pytest.mark.parametrize("thr_mv", [33.3, 38.0, 40.0, 40.2, 41.9, 44.4, 52.6])
def test_tester_estimate_within_a_quarter_lsb(thr_mv):
    k1, k2 = thresh.sequencer_codes(thr_mv * 1e-3)
    est = thresh.tester_estimate(k1, k2)
    assert abs(est - thr_mv * 1e-3) <= thresh.LSB / 4 + 1e-12


def test_tester_estimate_known_values():
    assert thresh.tester_estimate(17, 17) == pytest.approx(40.625e-3)
    assert thresh.tester_estimate(17, 18) == pytest.approx(41.875e-3)


def test_tester_estimate_rejects_garbage():
    with pytest.raises(ScoreError):
        thresh.tester_estimate(17, 19)          # two codes that no threshold gives
    with pytest.raises(ScoreError):
        thresh.tester_estimate(32, 17)
    with pytest.raises(ScoreError):
        thresh.tester_estimate(None, 17)


# ---- the trim -----------------------------------------------------------------------------
def test_trim_slope_sign_and_size():
    # a higher level raises the threshold by 3.111 mV a level: level +8 adds 24.9 mV, vo falls
    d = thresh.trim_slope(0.01, 0.01 - GAIN * 8 * 3.111e-3, GAIN, 8)
    assert d == pytest.approx(3.111e-3)
    d = thresh.trim_slope(0.01, 0.01 + GAIN * 8 * 3.111e-3, GAIN, 8)
    assert d == pytest.approx(-3.111e-3)
    d = thresh.trim_slope(0.01, 0.01 + GAIN * 8 * 3.111e-3, GAIN, -8)
    assert d == pytest.approx(3.111e-3)
    with pytest.raises(ScoreError):
        thresh.trim_slope(0.01, 0.01, GAIN, 8)
    with pytest.raises(ScoreError):
        thresh.trim_slope(0.01, 0.02, GAIN, 0)


def test_tester_level_follows_the_sign():
    # threshold 50 mV, 10 mV too high: 10/3.111 = 3.2 levels
    assert thresh.tester_level(50e-3, +3.111e-3) == -3
    assert thresh.tester_level(50e-3, -3.111e-3) == 3
    assert thresh.tester_level(30e-3, +3.111e-3) == 3
    assert thresh.tester_level(40e-3, +3.111e-3) == 0
    assert thresh.tester_level(100e-3, +3.111e-3) == -8
    assert thresh.tester_level(100e-3, -3.111e-3) == 8
    with pytest.raises(ScoreError):
        thresh.tester_level(40e-3, 0.0)


def test_trim_pins_map():
    assert thresh.trim_pins(0) == (0, 0)
    assert thresh.trim_pins(-8) == (1, 0)
    assert thresh.trim_pins(-1) == (1, 7)
    assert thresh.trim_pins(1) == (1, 8)
    assert thresh.trim_pins(8) == (1, 15)
    with pytest.raises(ScoreError):
        thresh.trim_pins(9)



# ---- the table readers --------------------------------------------------------------------
def table(slots):
    """slots: [(vo, q)], one 7 us slot each: az high 0.25-3.25 us, cb high 2.0-3.0 us (the signal
    read ends there and the reset starts: PD moves to 1.6 V), strobe at 6.75 us."""
    rows = []
    for n, (vo, q) in enumerate(slots):
        t0 = n * 7e-6
        for dt, clk, az, cb, pd in [(0, 0, 0, 0, 1.45), (0.25e-6, 0, VDD, 0, 1.45),
                                    (2.0e-6, 0, VDD, VDD, 1.45), (3.0e-6, 0, VDD, VDD, 1.45),
                                    (3.002e-6, 0, VDD, 0, 1.45), (3.1e-6, 0, VDD, 0, 1.6),
                                    (3.25e-6, 0, VDD, 0, 1.6), (3.252e-6, 0, 0, 0, 1.6),
                                    (6.75e-6, 0, 0, 0, 1.6), (6.752e-6, VDD, 0, 0, 1.6),
                                    (6.99e-6, VDD, 0, 0, 1.6)]:
            rows.append((t0 + dt, clk, az, cb, vo, q * VDD, pd, pd - 0.04))
    names = ["time", "clkv", "azv", "cbv", "vo", "qv", "p00", "s00"]
    return {k: [r[i] for r in rows] for i, k in enumerate(names)}


def test_read_slots_and_contrast():
    cols = table([(-0.03, 0), (0.012, 1)])
    ts = thresh.strobes(cols, 2, clk="clkv")
    assert ts[0] == pytest.approx(6.75e-6, abs=3e-9)
    v, q = thresh.read_slot(cols, ts[1], vo="vo", q="qv")
    assert v == pytest.approx(0.012) and q == 1
    # before the strobe: the same vo here (flat), the decision still read after the strobe
    v, q = thresh.read_slot(cols, ts[1], vo="vo", q="qv", vo_delay=-5e-9)
    assert v == pytest.approx(0.012) and q == 1
    tsig = thresh.signal_time(cols, ts[0], az="azv", cb="cbv")
    assert tsig == pytest.approx(3.0e-6 - 20e-9, abs=3e-9)
    # at the end of the signal read the inputs are 1.45 and 1.41 V: 40 mV, not the reset level
    assert thresh.contrast(cols, ["p00", "s00"], tsig) == pytest.approx(0.04, abs=1e-6)


def test_no_signal_read_fails():
    cols = table([(-0.03, 0)])
    cols["cbv"] = [0.0] * len(cols["cbv"])
    with pytest.raises(thresh.ThreshError):
        thresh.signal_time(cols, 6.75e-6, az="azv", cb="cbv")


def test_missing_or_garbled_table_fails(tmp_path):
    cols = table([(-0.03, 0), (0.012, 1)])
    with pytest.raises(ScoreError):
        thresh.strobes(cols, 3, clk="clkv")          # a strobe missing
    del cols["qv"]
    with pytest.raises(ScoreError):
        thresh.read_slot(cols, 6.75e-6, vo="vo", q="qv")
    with pytest.raises(ScoreError):
        thresh.contrast(table([(0, 0)]), ["p00"], 1e-6)
    from score import read_table
    bad = tmp_path / "t.txt"
    bad.write_text("time vo\n0 1\n1e-6 x\n2e-6 3\n")
    with pytest.raises(ScoreError):
        read_table(str(bad))
    with pytest.raises(ScoreError):
        read_table(str(tmp_path / "none.txt"))


# ---- the kick window and the worst of several figures -----------------------------------
def kick_wave(step, at_ns=2.0):
    # 1 ns grid; flat at 10 mV, a step of `step` at at_ns after the clock (t = 0), decaying back
    t = [i * 1e-9 for i in range(-10, 101)]
    x = [10e-3 + (step * math.exp(-(ti - at_ns * 1e-9) / 5e-9) if ti >= at_ns * 1e-9 else 0.0)
         for ti in t]
    return t, x


def test_window_move_known_answer():
    t, x = kick_wave(+55e-3)
    assert thresh.window_move(t, x, -5e-9, 0.0, 20e-9) == pytest.approx(55e-3, rel=1e-6)
    t, x = kick_wave(-3e-3)
    assert thresh.window_move(t, x, -5e-9, 0.0, 20e-9) == pytest.approx(-3e-3, rel=1e-6)


def test_window_move_ignores_what_is_outside():
    # the step comes after the window: nothing moved inside it
    t, x = kick_wave(+55e-3, at_ns=30.0)
    assert thresh.window_move(t, x, -5e-9, 0.0, 20e-9) == pytest.approx(0.0, abs=1e-12)


def test_window_move_bad_input():
    t, x = kick_wave(1e-3)
    with pytest.raises(ScoreError):
        thresh.window_move(t, x, -5e-9, 20e-9, 0.0)
    with pytest.raises(ScoreError):
        thresh.window_move(t, x, -5e-9, 0.0, 1e-6)          # past the table
    x[15] = float("nan")
    with pytest.raises(ScoreError):
        thresh.window_move(t, x, -5e-9, 0.0, 20e-9)


def test_worst_in_both_orders():
    assert thresh.worst({"a": 0.2, "b": -0.7}) == ("b", -0.7)
    assert thresh.worst({"b": -0.7, "a": 0.2}) == ("b", -0.7)
    assert thresh.worst({"a": 0.9, "b": -0.7}) == ("a", 0.9)
    k, v = thresh.worst({"a": 0.9, "b": float("nan")})
    assert k == "b" and v != v
    with pytest.raises(ScoreError):
        thresh.worst({})
