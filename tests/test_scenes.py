"""Tests of the scene generator (benches/scenes.py) and the whole-pair bench's parser."""
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import scenes  # noqa: E402
import whole  # noqa: E402


def test_committed_scene_files_are_current():
    # benches/gen/*.inc and tests/cases/*.expect are generated: they must equal the generator's
    for bench in scenes.BENCHES:
        for seg in scenes.segments(bench):
            inc, exp = seg.texts()
            with open(os.path.join(ROOT, "benches", "gen", f"{seg.name}.inc")) as f:
                assert f.read() == inc, f"{seg.name}.inc is stale: run make scenes"
            with open(os.path.join(ROOT, "tests", "cases", f"{seg.name}.expect")) as f:
                assert f.read() == exp, f"{seg.name}.expect is stale: run make scenes"


def test_step_frame_intent_both_signs():
    seg = scenes.t_entry_step("x", still=2)
    st = seg.strobes()
    # two priming frames (8 strobes) are masked and expect nothing
    assert all(s[2] == 1 and s[3] == 0 and s[4] == 0 for s in st[:8])
    step = st[8:12]
    assert step[0] == ("T", (0,), 0, 1, 0)   # +100 mV in column 0
    assert step[1] == ("T", (1,), 0, 0, 1)   # +46 mV in column 1
    assert step[2] == ("T", (2,), 0, 1, 0)   # -46 mV in column 0 (darker fires too)
    assert step[3] == ("T", (3,), 0, 0, 0)   # +34 and -34 mV fire in neither column
    # the still frames after the step: nothing
    assert all(s[3] == 0 and s[4] == 0 for s in st[12:])
    assert len(st) == 20


def test_clamped_patch_expects_no_event():
    seg = scenes.c_patches_edges("x")
    st = seg.strobes()
    assert [s[1] for s in st] == [(0, 1), (2, 3)] * 4
    assert all(s[3] == 0 and s[4] == 0 for s in st[:6])   # priming and uniform patches
    assert st[6][3:] == (1, 0) and st[7][3:] == (0, 1)      # the edges: one column each


def test_light_scales_with_the_node_capacitance():
    # the same drop needs C_S more charge in C mode (S joins PD through MOD)
    t = scenes.Scene("t", t_run=1.9e-6, vth_mv=40, gain=4)
    t.frame("T", default=0.1)
    t.frame("T", default=0.1)
    c = scenes.Scene("c", t_run=1.9e-6, vth_mv=40, gain=4)
    c.frame("C", default=0.1)
    c.frame("C", default=0.1)
    i_t = max(v for _, v in t.sources()[0]["pd00"])
    i_c = max(v for _, v in c.sources()[0]["pd00"])
    assert i_c / i_t == pytest.approx((scenes.C_PD + scenes.C_S) / scenes.C_PD)


def test_figures_parser():
    figs = whole.figures_of("x\npower_uw = 101.5\n# power per supply\nsettle_us = 4.75\n")
    assert figs == {"power_uw": 101.5, "settle_us": 4.75}
    with pytest.raises(whole.BenchError):
        whole.figures_of("power_uw = nan?\n")
