"""Tests of the scene scorer (benches/post/score.py) on small tables with known answers."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import score  # noqa: E402

HI, LO = 1.2, 0.0


def table(reads, mode="T"):
    """One strobe per read.  A read is (rows, {node: (v_at_az_rise, v_at_signal, v_at_ref)},
    masked, ev0, ev1, vo0, vo1).  az rises at 1 us, falls at 2 us (signal read ends), the strobe
    rises at 3 us for one tick; the events follow for the next tick (3.25 to 3.5 us).  Nodes not given sit at 1.6 V."""
    names = ["time", "clk", "az", "masked", "ev0", "ev1", "vo0", "vo1"] + [f"sel{r}" for r in range(4)] \
        + [f"{k}{r}{c}" for k in ("pd", "s") for r in range(4) for c in range(2)]
    rows = []
    for n, (sel, nodes, masked, ev0, ev1, vo0, vo1) in enumerate(reads):
        base = n * 5e-6
        # times within a slot and which node value holds there (0 az rise, 1 signal, 2 ref)
        for dt, clk, az, ph, ev in [(0.0, LO, LO, 0, 0), (0.999e-6, LO, LO, 0, 0), (1.001e-6, LO, HI, 0, 0),
                                    (1.5e-6, LO, HI, 1, 0), (1.999e-6, LO, HI, 1, 0), (2.001e-6, LO, LO, 2, 0),
                                    (2.999e-6, LO, LO, 2, 0), (3.001e-6, HI, LO, 2, 0), (3.249e-6, HI, LO, 2, 0),
                                    (3.251e-6, LO, LO, 2, 1), (3.499e-6, LO, LO, 2, 1),
                                    (3.501e-6, LO, LO, 2, 0), (4.9e-6, LO, LO, 2, 0)]:
            vals = {"time": base + dt, "clk": clk, "az": az, "masked": HI if masked else LO,
                    "ev0": HI if (ev and ev0) else LO, "ev1": HI if (ev and ev1) else LO,
                    "vo0": vo0, "vo1": vo1}
            for r in range(4):
                vals[f"sel{r}"] = HI if r in sel else LO
            for k in ("pd", "s"):
                for r in range(4):
                    for c in range(2):
                        v = nodes.get(f"{k}{r}{c}", (1.6, 1.6, 1.6))
                        vals[f"{k}{r}{c}"] = v[ph]
            rows.append([vals[nm] for nm in names])
    return {nm: [row[i] for row in rows] for i, nm in enumerate(names)}


PARAMS = {"vth_mv": 40.0, "gain": 4.0, "guard_mv": 3.0}


def test_clear_event_and_no_event():
    # column 0: PD 60 mV below S (event); column 1: tie (no event)
    reads = [((0,), {"pd00": (1.5, 1.54, 1.6), "s00": (1.6, 1.6, 1.6)}, 0, 1, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (0,), 0, 1, 0)])
    assert errors == 0


def test_missed_event_counts():
    reads = [((0,), {"pd00": (1.5, 1.54, 1.6)}, 0, 0, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (0,), 0, 1, 0)])
    assert errors == 1


def test_factor_two_would_be_caught():
    # 25 mV of contrast: no event at 40 mV; a doubled contrast (50 mV) would call it an event
    reads = [((0,), {"s00": (1.6, 1.575, 1.6)}, 0, 0, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (0,), 0, 0, 0)])
    assert errors == 0
    reads = [((0,), {"s00": (1.6, 1.575, 1.6)}, 0, 1, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (0,), 0, 0, 0)])
    assert errors == 1


def test_samples_at_the_falling_edge_of_az():
    # at az rise the contrast is 100 mV, at the signal read (az fall) only 10 mV: no event is right
    reads = [((0,), {"pd00": (1.5, 1.59, 1.6)}, 0, 0, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (0,), 0, 0, 0)])
    assert errors == 0


@pytest.mark.parametrize("hi,lo", [("pd01", "s01"), ("s01", "pd01")])
def test_either_input_may_be_the_maximum(hi, lo):
    reads = [((0,), {hi: (1.6, 1.6, 1.6), lo: (1.5, 1.53, 1.6)}, 0, 0, 1, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (0,), 0, 0, 1)])
    assert errors == 0


def test_contrast_mode_reads_both_rows():
    # the 70 mV edge sits in row 3 of column 1; rows 2 and 3 are read together
    reads = [((2, 3), {"pd31": (1.5, 1.53, 1.6)}, 0, 0, 1, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("C", (2, 3), 0, 0, 1)])
    assert errors == 0
    # the same strobe scored as a read of row 2 alone is a row error
    errors, _ = score.score(table(reads), PARAMS, [("C", (2,), 0, 0, 1)])
    assert errors == 1


def test_masked_frame_allows_no_event():
    reads = [((1,), {"pd10": (1.2, 1.3, 1.6)}, 1, 1, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (1,), 1, 1, 0)])
    assert errors == 1
    reads = [((1,), {"pd10": (1.2, 1.3, 1.6)}, 1, 0, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (1,), 1, 1, 0)])
    assert errors == 0


def test_priming_read_is_judged_on_its_masking_only():
    # a priming read compares PD with an unwritten S (300 mV here): no intent, no guard band
    reads = [((1,), {"s10": (1.3, 1.3, 1.3), "pd10": (1.6, 1.6, 1.6)}, 1, 0, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (1,), 1, 0, 0)])
    assert errors == 0
    reads = [((1,), {"s10": (1.559, 1.559, 1.559), "pd10": (1.6, 1.6, 1.6)}, 1, 0, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (1,), 1, 0, 0)])
    assert errors == 0


def test_guard_band_is_a_scene_error():
    reads = [((0,), {"pd00": (1.5, 1.559, 1.6)}, 0, 1, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (0,), 0, 1, 0)])
    assert errors == 1


def test_intensity_uses_reference_max_and_signal_min():
    # PD 1.0 V at the signal read, reset to 1.6 V at the reference: intensity 0.6 V; I mode at
    # gain 1 with a 160 mV threshold: vout = 0.6 - 0.16
    params = dict(PARAMS, vth_mv_I=160.0, gain_I=1.0)
    nodes = {"pd20": (1.0, 1.0, 1.6), "s20": (1.6, 1.6, 1.6)}
    reads = [((2,), nodes, 0, 1, 0, 0.44, -0.16)]
    errors, rep = score.score(table(reads), params, [("I", (2,), 0, 1, 0)])
    assert errors == 0, rep
    reads = [((2,), nodes, 0, 1, 0, 0.22, -0.16)]  # half the gain: vout is off the intensity
    errors, _ = score.score(table(reads), params, [("I", (2,), 0, 1, 0)])
    assert errors == 1
    # at the T/C threshold (40 mV) instead of I mode's, the same vout is off too
    reads = [((2,), nodes, 0, 1, 0, 0.44, -0.16)]
    errors, _ = score.score(table(reads), dict(PARAMS, gain_I=1.0), [("I", (2,), 0, 1, 0)])
    assert errors == 2  # both columns' outputs miss by the 120 mV of threshold


def test_strobe_count_mismatch_fails():
    reads = [((0,), {}, 0, 0, 0, 0, 0)]
    with pytest.raises(score.ScoreError):
        score.score(table(reads), PARAMS, [("T", (0,), 0, 0, 0), ("T", (1,), 0, 0, 0)])


def test_missing_vector_fails():
    cols = table([((0,), {}, 0, 0, 0, 0, 0)])
    del cols["pd00"]
    with pytest.raises(score.ScoreError):
        score.score(cols, PARAMS, [("T", (0,), 0, 0, 0)])


def test_garbled_files_fail(tmp_path):
    bad = tmp_path / "t.txt"
    bad.write_text("time clk\n0 1\n1e-6 x\n2e-6 0\n")
    with pytest.raises(score.ScoreError):
        score.read_table(str(bad))
    exp = tmp_path / "e.txt"
    exp.write_text("# vth_mv=40 gain=4 guard_mv=3\nT 0 0 2 0\n")
    with pytest.raises(score.ScoreError):
        score.read_expect(str(exp))
    exp.write_text("# vth_mv=40 gain=4\nT 0 0 1 0\n")
    with pytest.raises(score.ScoreError):
        score.read_expect(str(exp))
    with pytest.raises(score.ScoreError):
        score.read_table(str(tmp_path / "missing.txt"))


def test_main_exit_codes(tmp_path, capsys):
    assert score.main(["score.py", str(tmp_path / "none"), str(tmp_path / "none")]) == 2
