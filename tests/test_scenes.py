"""Tests of the scene generator (benches/scenes.py) and the whole-pair bench's parser."""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import scenes  # noqa: E402
import whole  # noqa: E402

PHASE_TEXT = """
  localparam int N_SEL = 1;
  localparam int N_W = 3;        // W_sig, W_ref
  localparam int N_L = 4;
  localparam int N_L_I = 5;
  localparam int N_RST = 2;
  localparam int N_WR = 8;
  localparam int N_STB = 1;
  localparam int N_RPD = 2;
  localparam int N_AZ_PRIME = 10;
"""


def test_committed_scene_files_are_current():
    # benches/gen/*.inc and tests/cases/*.expect are generated: they must equal the generator's
    for bench in scenes.BENCHES:
        for seg in scenes.segments(bench):
            inc, exp = seg.texts()
            with open(os.path.join(ROOT, "benches", "gen", f"{seg.name}.inc")) as f:
                assert f.read() == inc, f"{seg.name}.inc is stale: run make scenes"
            with open(os.path.join(ROOT, "tests", "cases", f"{seg.name}.expect")) as f:
                assert f.read() == exp, f"{seg.name}.expect is stale: run make scenes"


def test_slot_lengths_from_the_readout_parameters(tmp_path):
    rtl = tmp_path / "r.sv"
    rtl.write_text(PHASE_TEXT)
    tm = scenes.Timing(scenes.read_phases(str(rtl)))
    # T: 1 + 3 + 4 + 8 + 4 + 3 + 1 + 2; C: 1 + 3 + 4 + 2 + 4 + 3 + 1; I: 1 + 5 + 2 + 8 + 3 + 1
    assert tm.slot == {"T": 26, "C": 18, "I": 20}
    assert tm.burst == 20
    assert tm.reset_at == {"T": 24, "C": 8, "I": 6}


def test_the_readout_parses():
    ph = scenes.read_phases()
    assert set(ph) == set(scenes.PHASES)


@pytest.mark.parametrize("edit", [("  localparam int N_WR = 8;\n", ""),
                                  ("N_WR = 8;", "N_WR = eight;"),
                                  ("N_L = 4;", "N_L = 0;")])
def test_missing_or_garbled_parameters_fail(tmp_path, edit):
    rtl = tmp_path / "r.sv"
    rtl.write_text(PHASE_TEXT.replace(*edit))
    with pytest.raises(scenes.SceneError):
        scenes.read_phases(str(rtl))
    with pytest.raises(scenes.SceneError):
        scenes.read_phases(str(tmp_path / "none.sv"))


def test_contrast_pairings_alternate_and_restart_at_each_entry():
    s = scenes.Scene("x", vth_mv=40, gain=4)
    for m in "CCCTCC":
        s.frame(m, default=0.15)
    assert s.pairings() == ["A", "B", "A", None, "A", "B"]
    rows = [st[1] for st in s.strobes() if st[0] == "C"]
    assert rows == [(0, 1), (2, 3), (1, 2), (0, 1), (2, 3), (0, 1), (2, 3), (1, 2)]
    # the first frame after each entry into C is masked, pairing B's first frame is not
    masked = [st[2] for st in s.strobes() if st[0] == "C"]
    assert masked == [1, 1, 0, 0, 0, 1, 1, 0]


@pytest.mark.parametrize("make", [scenes.c_edges, scenes.c_patches_edges])
def test_edge_between_rows_1_and_2_fires_only_in_pairing_b(make):
    s = make("x")
    st = s.strobes()
    assert st[2] == ("C", (1, 2), 0, 1, 1)
    # the same light in a frame of pairing A: each pair is uniform
    a = scenes.Scene("a", vth_mv=40, gain=4)
    a.frame("C", scenes.EDGE_12, default=scenes.BASE)
    a.frame("C", scenes.EDGE_12, default=scenes.BASE)
    a.frame("C", scenes.EDGE_12, default=scenes.BASE)
    assert [x[3:] for x in a.strobes()[3:]] == [(0, 0), (0, 0)]


def test_step_frame_intent_both_signs():
    st = scenes.t_entry_step("x").strobes()
    assert all(s[2] == 1 and s[3] == 0 and s[4] == 0 for s in st[:8])
    assert st[8:] == [("T", (0,), 0, 1, 0),    # +100 mV in column 0
                      ("T", (1,), 0, 0, 1),    # +46 mV in column 1
                      ("T", (2,), 0, 1, 0),    # -46 mV in column 0 (darker fires too)
                      ("T", (3,), 0, 0, 0)]    # +34 and -34 mV fire in neither column


def test_c_to_t_steps_beside_still_pixels():
    s = scenes.c_then_t_steps("x")
    st = s.strobes()
    assert [x[0] for x in st] == ["C"] * 2 + ["T"] * 12
    assert all(x[2] == 1 for x in st[:10])
    # +46 (fire), still; -34 (must not), +34 (must not); -34, +46 (fire); -46 (fire), still
    assert [x[3:] for x in st[10:]] == [(1, 0), (0, 0), (0, 1), (1, 0)]


def test_clamped_patches_expect_no_event():
    st = scenes.c_patches_edges("x").strobes()
    assert [s[1] for s in st] == [(0, 1), (2, 3), (1, 2), (0, 1), (2, 3), (1, 2), (0, 1), (2, 3)]
    assert all(s[3:] == (0, 0) for s in st[3:6])     # patches 0.35, 0.6, 0.9
    assert st[6][3:] == (1, 0)                         # edge in column 0, column 1 flat
    assert st[7][3:] == (0, 0)                         # patch 1.4


def light_at(pts, t):
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1
    return pts[-1][1]


def test_clamped_pixel_reads_at_a_real_photocurrent_and_stops_at_its_reset():
    s = scenes.c_patches_edges("x")
    light, _, _, tails = s.sources()
    starts, _ = s.schedule()
    tm = s.tm
    assert tails and all(i <= scenes.I_TAIL_MAX for _, _, i in tails)
    # the 1.4 V patch on rows 2 and 3 (frame 4, pairing A, read in slot 1, reset there)
    t_read = starts[4] + (tm.slot["C"] + 2) * scenes.TCLK
    t_reset = starts[4] + (tm.slot["C"] + tm.reset_at["C"]) * scenes.TCLK
    i_pa = light_at(light["pd31"], t_read) * 1e3
    assert i_pa == pytest.approx(1.4 * (scenes.C_PD + scenes.C_S) / scenes.T_FRAME * 1e12, rel=1e-3)
    assert light_at(light["pd31"], t_reset + scenes.TCLK) == 0.0
    # the charge of the gap takes the pixel to the nominal clamp, not 1.4 V below the reset level
    gap0 = starts[3] + tm.slot["C"] * scenes.TCLK
    t, q = gap0, 0.0
    while t < gap0 + s.gap * scenes.TCLK:
        q += light_at(light["pd31"], t) * 1e-9 * 1e-9
        t += 1e-9
    assert q / (scenes.C_PD + scenes.C_S) == pytest.approx(scenes.VRST - scenes.CLAMP, rel=0.02)


def test_unclamped_light_is_off_during_the_reads():
    s = scenes.c_edges("x")
    light, _, _, tails = s.sources()
    starts, _ = s.schedule()
    assert not tails
    for k, t0 in enumerate(starts):
        n = len(scenes.reads("C", s.pairings()[k]))
        for p in scenes.PIXELS:
            for tick in range(n * s.tm.slot["C"]):
                assert light_at(light[p], t0 + (tick + 0.5) * scenes.TCLK) == 0.0


def test_light_scales_with_the_node_capacitance():
    # the same drop needs C_S more charge in C mode (S joins PD through MOD)
    t = scenes.Scene("t", vth_mv=40, gain=4)
    t.frame("T", default=0.1)
    t.frame("T", default=0.1)
    c = scenes.Scene("c", vth_mv=40, gain=4)
    c.frame("C", default=0.1)
    c.frame("C", default=0.1)
    i_t = max(v for _, v in t.sources()[0]["pd00"])
    i_c = max(v for _, v in c.sources()[0]["pd00"])
    assert i_c / i_t == pytest.approx((scenes.C_PD + scenes.C_S) / scenes.C_PD)


def test_intensity_scene_holds_a_bright_row_before_a_dark_row():
    s = scenes.i_exposures("x")
    drops = s.frames[-1][1]
    for c in range(2):
        assert drops[f"pd0{c}"] >= 1.0 and drops[f"pd1{c}"] <= 0.1
    st = s.strobes()
    assert st[4:] == [("I", (0,), 0, 1, 1), ("I", (1,), 0, 0, 0), ("I", (2,), 0, 1, 1)]


def test_segments_keep_their_simulated_time():
    # every segment within the plan's budget except the listed misses, and those really over it
    times, over = {}, set()
    for bench in scenes.BENCHES:
        for seg in scenes.segments(bench):
            _, t_stop = seg.schedule()
            times[seg.name] = t_stop
            if seg.over_budget():
                over.add(seg.name)
    assert set(times) == {"whole3_i", "whole3_t", "whole3_c", "whole_c_t", "whole_c_c"}
    assert over == scenes.LISTED_OVER
    longer = scenes.c_edges("x")
    assert longer.over_budget() is None
    for _ in range(6):
        longer.frame("C", default=scenes.BASE)
    assert "over the plan's budget" in longer.over_budget()


TB = r"""
`timescale 1ns / 1ps
module sched_tb;
  logic clk = 1'b0, rst_n = 1'b0, run = 1'b0;
  logic [1:0] mode = 2'b00, event_in = 2'b00;
  logic [4:0] start_code = 5'd0;
  logic [7:0] gap;
  logic [3:0] rst, sp, seln, selp;
  logic rst_ab, mod, phw, phl, wr, tseln, tselp, ca, cb, cx, az, thp, clk_cmp;
  logic [4:0] code, trip0, trip1, trip0h, trip1h;
  logic half, tsrc_en, ev_valid, ev_masked, done, fstart;
  logic [1:0] ev, ev_row, notrip, notriph, pe;
  readout dut (.*);
  initial forever begin #125 clk = 1'b0; #125 clk = 1'b1; end
  integer f, n, md; real tm;
  initial begin
    f = $fopen("pins.txt", "r");
    n = $fscanf(f, "%d\n", gap);
    while (!$feof(f)) begin
      n = $fscanf(f, "%f %d\n", tm, md);
      if (n == 2) begin if (tm > $realtime) #(tm - $realtime); mode = md; end
    end
  end
  initial #1200 rst_n = 1'b1;
  initial #1900 run = 1'b1;
  always @(posedge fstart) $display("fstart %0.1f", $realtime);
  always @(posedge clk_cmp) #375 $display("strobe %0.1f %0d %0d", $realtime - 375, ev_row, ev_masked);
  initial #120000 $finish;
endmodule
"""


def test_generator_follows_the_readout(tmp_path):
    # the readout itself (Icarus) starts every frame and reads every row where the scene says
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is needed (make logic-test needs it too)"
    (tmp_path / "tb.sv").write_text(TB)
    subprocess.run([iverilog, "-g2012", "-s", "sched_tb", "-o", str(tmp_path / "tb.vvp"),
                    os.path.join(ROOT, "rtl", "readout.sv"), str(tmp_path / "tb.sv")],
                   check=True, capture_output=True)
    for bench in scenes.BENCHES:
        for seg in scenes.segments(bench):
            _, pins, t_end, _ = seg.sources()
            starts, _ = seg.schedule()
            changes = {}
            for name in ("mode1", "mode0"):
                for t, v in pins[name]:
                    changes.setdefault(t, {})[name] = v
            cur = {"mode1": pins["mode1"][0][1], "mode0": pins["mode0"][0][1]}
            lines = [str(seg.gap)]
            for t in sorted(changes):
                cur.update(changes[t])
                lines.append(f"{t * 1e9:.1f} {2 * cur['mode1'] + cur['mode0']}")
            (tmp_path / "pins.txt").write_text("\n".join(lines) + "\n")
            out = subprocess.run([vvp, "-n", str(tmp_path / "tb.vvp")], cwd=tmp_path, check=True,
                                 capture_output=True, text=True).stdout.splitlines()
            fs = [float(ln.split()[1]) for ln in out if ln.startswith("fstart")]
            assert fs[:len(starts)] == pytest.approx([t * 1e9 for t in starts], abs=0.1), seg.name
            got = [(int(f[2]), int(f[3])) for f in (ln.split() for ln in out if ln.startswith("strobe"))
                   if float(f[1]) < t_end * 1e9]
            assert got == [(st[1][0], st[2]) for st in seg.strobes()], seg.name


def test_figures_parser():
    figs = whole.figures_of("x\npower_uw = 101.5\n# power per supply\nsettle_us = 4.75\n")
    assert figs == {"power_uw": 101.5, "settle_us": 4.75}
    with pytest.raises(whole.BenchError):
        whole.figures_of("power_uw = nan?\n")
