"""Tests of the scene scorer (benches/post/score.py) on small tables with known answers."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import score  # noqa: E402

HI, LO = 1.2, 0.0
NODES = [f"{k}{r}{c}" for k in ("pd", "s") for r in range(4) for c in range(2)]


def table(reads):
    """One slot per read. A read is (first_row, {node: (v_before, v_signal, v_ref)}, masked, ev0,
    ev1, vo0, vo1), with optional (vmin0, vmin1) at the signal read (default: the lowest input
    of the first row).
    In a 5 us slot: az rises at 1 us, cb rises at 1.5 us and falls at 2 us (end of the signal
    read: the nodes take their reference value from here), az falls at 2.25 us, the strobe
    rises at 3.125 us (the middle of the strobe tick) until 3.25 us, and the event outputs
    follow from 3.25 to 3.5 us.
    Nodes not given sit at 1.6 V."""
    names = ["time", "clk", "az", "cb", "masked", "ev0", "ev1", "evr0", "evr1", "vo0", "vo1",
             "vmin0", "vmin1"] + NODES
    rows = []
    for n, rd in enumerate(reads):
        first, nodes, masked, ev0, ev1, vo0, vo1 = rd[:7]
        vmins = rd[7] if len(rd) > 7 else None
        base = n * 5e-6
        for dt, clk, az, cb, ph, ev in [(0.0, LO, LO, LO, 0, 0), (0.999e-6, LO, LO, LO, 0, 0),
                                        (1.001e-6, LO, HI, LO, 1, 0), (1.499e-6, LO, HI, LO, 1, 0),
                                        (1.501e-6, LO, HI, HI, 1, 0), (1.999e-6, LO, HI, HI, 1, 0),
                                        (2.001e-6, LO, HI, LO, 2, 0), (2.249e-6, LO, HI, LO, 2, 0),
                                        (2.251e-6, LO, LO, LO, 2, 0), (2.999e-6, LO, LO, LO, 2, 0),
                                        (3.124e-6, LO, LO, LO, 2, 0), (3.126e-6, HI, LO, LO, 2, 0),
                                        (3.249e-6, HI, LO, LO, 2, 0),
                                        (3.251e-6, LO, LO, LO, 2, 1), (3.499e-6, LO, LO, LO, 2, 1),
                                        (3.501e-6, LO, LO, LO, 2, 0), (4.9e-6, LO, LO, LO, 2, 0)]:
            vals = {"time": base + dt, "clk": clk, "az": az, "cb": cb,
                    "masked": HI if (ev and masked) else LO,
                    "ev0": HI if (ev and ev0) else LO, "ev1": HI if (ev and ev1) else LO,
                    "evr0": HI if (ev and first & 1) else LO, "evr1": HI if (ev and first & 2) else LO,
                    "vo0": vo0, "vo1": vo1}
            for nm in NODES:
                vals[nm] = nodes.get(nm, (1.6, 1.6, 1.6))[ph]
            for c in range(2):
                low = min(nodes.get(f"{k}{first}{c}", (1.6, 1.6, 1.6))[1] for k in ("pd", "s"))
                vals[f"vmin{c}"] = vmins[c] if vmins is not None else low
            rows.append([vals[nm] for nm in names])
    return {nm: [row[i] for row in rows] for i, nm in enumerate(names)}


PARAMS = {"vth_mv": 40.0, "gain": 4.0, "guard_mv": 3.0}
PARAMS_I = dict(PARAMS, vth_mv_I=160.0, gain_I=1.0)


def test_clear_event_and_no_event():
    # column 0: PD 60 mV below S (event); column 1: tie (no event)
    reads = [(0, {"pd00": (1.5, 1.54, 1.6), "s00": (1.6, 1.6, 1.6)}, 0, 1, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (0,), 0, 1, 0)])
    assert errors == 0


def test_missed_event_counts():
    reads = [(0, {"pd00": (1.5, 1.54, 1.6)}, 0, 0, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (0,), 0, 1, 0)])
    assert errors == 1


def test_factor_two_would_be_caught():
    # 25 mV of contrast: no event at 40 mV; a doubled contrast (50 mV) would call it an event
    reads = [(0, {"s00": (1.6, 1.575, 1.6)}, 0, 0, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (0,), 0, 0, 0)])
    assert errors == 0
    reads = [(0, {"s00": (1.6, 1.575, 1.6)}, 0, 1, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (0,), 0, 0, 0)])
    assert errors == 1


def test_samples_at_the_end_of_the_signal_read():
    # before the read the contrast is 100 mV and after cb falls (the reset, while az is still
    # high) it is 300 mV; at the signal read only 10 mV: no event is right
    reads = [(0, {"pd00": (1.5, 1.59, 1.3)}, 0, 0, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (0,), 0, 0, 0)])
    assert errors == 0
    reads = [(0, {"pd00": (1.5, 1.59, 1.3)}, 0, 1, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (0,), 0, 1, 0)])
    assert errors == 2   # the scene misses its intent and the event is wrong


@pytest.mark.parametrize("hi,lo", [("pd01", "s01"), ("s01", "pd01")])
def test_either_input_may_be_the_maximum(hi, lo):
    reads = [(0, {hi: (1.6, 1.6, 1.6), lo: (1.5, 1.53, 1.6)}, 0, 0, 1, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (0,), 0, 0, 1)])
    assert errors == 0


def test_contrast_mode_reads_both_rows_from_the_event_row():
    # the 70 mV edge sits in row 2 of column 1; pairing B reads rows 1 and 2 (ev_row 1)
    reads = [(1, {"pd21": (1.5, 1.53, 1.6)}, 0, 0, 1, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("C", (1, 2), 0, 0, 1)])
    assert errors == 0
    # the same strobe expected as a read of pair (2,3) is a row error
    errors, rep = score.score(table(reads), PARAMS, [("C", (2, 3), 0, 0, 1)])
    assert errors == 1 and "ERROR rows" in rep[0]
    # ev_row 2 means pair (2,3): the edge in row 2 is seen there too
    reads = [(2, {"pd21": (1.5, 1.53, 1.6)}, 0, 0, 1, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("C", (2, 3), 0, 0, 1)])
    assert errors == 0


def test_edge_in_a_row_outside_the_pair_is_not_seen():
    # row 3 is darker, but the read is of (1,2): no contrast there
    reads = [(1, {"pd30": (1.4, 1.4, 1.6)}, 0, 0, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("C", (1, 2), 0, 0, 0)])
    assert errors == 0


def test_masked_frame_allows_no_event():
    reads = [(1, {"pd10": (1.2, 1.3, 1.6)}, 1, 1, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (1,), 1, 1, 0)])
    assert errors == 1
    reads = [(1, {"pd10": (1.2, 1.3, 1.6)}, 1, 0, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (1,), 1, 1, 0)])
    assert errors == 0


def test_masked_flag_must_match():
    reads = [(1, {}, 0, 0, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (1,), 1, 0, 0)])
    assert errors == 1


def test_priming_read_is_judged_on_its_masking_only():
    # a priming read compares PD with an unwritten S (300 mV here): no intent, no guard band
    reads = [(1, {"s10": (1.3, 1.3, 1.3), "pd10": (1.6, 1.6, 1.6)}, 1, 0, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (1,), 1, 0, 0)])
    assert errors == 0
    reads = [(1, {"s10": (1.559, 1.559, 1.559), "pd10": (1.6, 1.6, 1.6)}, 1, 0, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (1,), 1, 0, 0)])
    assert errors == 0


def test_guard_band_is_a_scene_error():
    reads = [(0, {"pd00": (1.5, 1.559, 1.6)}, 0, 1, 0, 0, 0)]
    errors, _ = score.score(table(reads), PARAMS, [("T", (0,), 0, 1, 0)])
    assert errors == 1


def test_intensity_uses_reference_min_and_signal_min():
    # PD 1.0 V at the signal read, reset to 1.6 V at the reference: intensity 0.6 V, an event
    # at the 160 mV threshold of gain 1
    nodes = {"pd20": (1.0, 1.0, 1.6), "s20": (1.6, 1.6, 1.6)}
    errors, rep = score.score(table([(2, nodes, 0, 1, 0, 0.44, -0.16)]), PARAMS_I, [("I", (2,), 0, 1, 0)])
    assert errors == 0, rep
    # a swapped sign (min at the reference less max at the signal) would give -0.6 V: no event
    errors, _ = score.score(table([(2, nodes, 0, 0, 0, 0.44, -0.16)]), PARAMS_I, [("I", (2,), 0, 1, 0)])
    assert errors == 1
    # both reference reads are L phases: the lower input at the reference counts. PD 1.45 V at
    # the reference, S 1.6 V: 150 mV, no event (the higher input would give 300 mV, an event)
    nodes = {"pd20": (1.3, 1.3, 1.45), "s20": (1.6, 1.6, 1.6)}
    errors, rep = score.score(table([(2, nodes, 0, 0, 0, 0, 0)]), PARAMS_I, [("I", (2,), 0, 0, 0)])
    assert errors == 0, rep
    errors, _ = score.score(table([(2, nodes, 0, 1, 0, 0, 0)]), PARAMS_I, [("I", (2,), 0, 0, 0)])
    assert errors == 1
    # intensity 100 mV, under the I threshold but over the T/C one: at 40 mV it would fire
    nodes = {"pd20": (1.5, 1.5, 1.6)}
    errors, _ = score.score(table([(2, nodes, 0, 0, 0, 0, 0)]), PARAMS_I, [("I", (2,), 0, 0, 0)])
    assert errors == 0
    errors, _ = score.score(table([(2, nodes, 0, 0, 0, 0, 0)]), dict(PARAMS, gain_I=1.0), [("I", (2,), 0, 0, 0)])
    assert errors == 2   # both: the scene misses its intent, the missing event is wrong


def test_vga_output_off_the_intensity_is_not_an_error():
    # the output saturates (half the intensity): events right, no error, a '#' range line
    nodes = {"pd20": (0.4, 0.4, 1.6)}
    errors, rep = score.score(table([(2, nodes, 0, 1, 0, 0.52, -0.16)]), PARAMS_I, [("I", (2,), 0, 1, 0)])
    assert errors == 0
    assert any(ln.startswith("# VGA output linear") and "=" not in ln for ln in rep)


def test_vmin_is_judged_against_the_lowest_input():
    nodes = {"pd20": (1.0, 1.0, 1.6), "pd21": (0.7, 0.7, 1.6)}
    base = (2, nodes, 0, 1, 1, 0.44, 0.74)
    errors, _ = score.score(table([base + ((1.008, 0.692),)]), PARAMS_I, [("I", (2,), 0, 1, 1)])
    assert errors == 0
    # 12 mV high in column 0, then 12 mV low in column 1: one error each
    errors, rep = score.score(table([base + ((1.012, 0.7),)]), PARAMS_I, [("I", (2,), 0, 1, 1)])
    assert errors == 1 and "vmin off" in rep[0]
    errors, _ = score.score(table([base + ((1.0, 0.688),)]), PARAMS_I, [("I", (2,), 0, 1, 1)])
    assert errors == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_linear_range_is_the_last_intensity_before_the_first_off(order):
    pts = [(0.3, 0.305), (0.9, 0.88), (1.2, 0.95)]   # 1.2 V reads 250 mV low
    best, off = score.linear_range([pts[i] for i in (order + (2,))])
    assert best == pytest.approx(0.9) and off == pytest.approx(1.2)
    best, off = score.linear_range([pts[2], pts[1], pts[0]])
    assert best == pytest.approx(0.9)
    # an output at half the intensity (a factor of 2) is off the range at once
    best, off = score.linear_range([(0.6, 0.3)])
    assert best == 0.0 and off == pytest.approx(0.6)


def test_strobe_count_mismatch_fails():
    reads = [(0, {}, 0, 0, 0, 0, 0)]
    with pytest.raises(score.ScoreError):
        score.score(table(reads), PARAMS, [("T", (0,), 0, 0, 0), ("T", (1,), 0, 0, 0)])


@pytest.mark.parametrize("name", ["pd00", "evr0", "cb"])
def test_missing_vector_fails(name):
    cols = table([(0, {}, 0, 0, 0, 0, 0)])
    del cols[name]
    with pytest.raises(score.ScoreError):
        score.score(cols, PARAMS, [("T", (0,), 0, 0, 0)])


def test_missing_vmin_fails_in_intensity_mode():
    cols = table([(2, {"pd20": (1.0, 1.0, 1.6)}, 0, 1, 0, 0.44, -0.16)])
    del cols["vmin1"]
    with pytest.raises(score.ScoreError):
        score.score(cols, PARAMS_I, [("I", (2,), 0, 1, 0)])


def test_garbled_files_fail(tmp_path):
    bad = tmp_path / "t.txt"
    bad.write_text("time clk\n0 1\n1e-6 x\n2e-6 0\n")
    with pytest.raises(score.ScoreError):
        score.read_table(str(bad))
    exp = tmp_path / "e.txt"
    for text in ("# vth_mv=40 gain=4 guard_mv=3\nT 0 0 2 0\n",      # event 2
                 "# vth_mv=40 gain=4\nT 0 0 1 0\n",                 # guard missing
                 "# vth_mv=40 gain=4 guard_mv=3\nC 0 0 1 0\n",      # a C read of one row
                 "# vth_mv=40 gain=4 guard_mv=3\nC 13 0 1 0\n",     # rows not adjacent
                 "# vth_mv=40 gain=4 guard_mv=3\nT 01 0 1 0\n",     # a T read of two rows
                 "# vth_mv=40 gain=4 guard_mv=3\n"):                # no strobes
        exp.write_text(text)
        with pytest.raises(score.ScoreError):
            score.read_expect(str(exp))
    with pytest.raises(score.ScoreError):
        score.read_table(str(tmp_path / "missing.txt"))


def test_main_exit_codes(tmp_path):
    assert score.main(["score.py", str(tmp_path / "none"), str(tmp_path / "none")]) == 2
