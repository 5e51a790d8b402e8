#!/usr/bin/env python3
"""Check the test sequencer's trip codes against the threshold read from the VGA output.

The seq deck runs the whole pair in test mode: the readout ramps the test-source code from a
start code, one comparison slot per code, first from the base tap and then from the half-LSB base,
and reports each column's first trip code (trip0, trip1; trip0h, trip1h for the second ramp).
This script reads the deck's table (wrdata: one time column, named vectors) and prints

    code_err = N      the largest |trip code - predicted code| over both columns and ramps
    ramp_gap_mv = X   the threshold of the half-LSB ramp less that of the base ramp, the larger
                      of the two columns: both ramps see one threshold, so a half-LSB base that
                      is wrong (or a reference phase that keeps it) shows here

with diagnostics (lines starting with '#', holding no '=').

For every strobe (rising edge of `clk`) the code of the signal phase is read from the readout's
code outputs `code0..code4` and `half` at the end of the signal read, where `cb` falls before the
slot's auto-zero ends (`az` falls one tick later, when the code is already back at 0),
and the settled VGA output of each column (`vo0`, `vo1`) at the strobe.  The contrast the test row
applies at code k is  x = LSB * k - LSB/2 * half  (the reference phase holds both inputs on the
base tap).  A straight line through (x, vo) of each column and ramp gives the threshold T where
vo = 0, read linearly from the settled output, not from the decisions.  The predicted trip code is
the first code of the ramp whose x exceeds T; a ramp that ends with no trip predicts 31 when T lies
above every code.  The trip codes are read at the end of the run (`trip0_0..4`, ...), when `done` is
high.

A missing or garbled table, a missing vector, done low at the end, or fewer than two strobes in a
ramp raise an error (exit 2).
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from score import ScoreError, read_table, need, edges, at, LOGIC_HIGH  # noqa: E402

LSB = 2.5e-3


def bits(cols, names, when):
    """Unsigned number from logic vectors, MSB first in `names`, at `when` (None: the end)."""
    t = need(cols, "time")
    when = t[-1] if when is None else when
    v = 0
    for n in names:
        v = 2 * v + int(at(t, need(cols, n), when) > LOGIC_HIGH)
    return v


def fit_zero(points):
    """x where the least-squares line through points (x, y) crosses y = 0."""
    n = len(points)
    if n < 2:
        raise ScoreError("fewer than two points for a line")
    mx = sum(p[0] for p in points) / n
    my = sum(p[1] for p in points) / n
    sxx = sum((p[0] - mx) ** 2 for p in points)
    sxy = sum((p[0] - mx) * (p[1] - my) for p in points)
    if sxx == 0 or sxy == 0:
        raise ScoreError("no slope: the VGA output does not follow the code")
    slope = sxy / sxx
    return mx - my / slope, slope


def predicted(codes_x, thr):
    """First (code, x) of the ramp with x above thr; 31 if none."""
    for k, x in codes_x:
        if x > thr:
            return k
    return 31


def check(cols):
    t = need(cols, "time")
    strobes = edges(t, need(cols, "clk"), rising=True)
    az_fall = edges(t, need(cols, "az"), rising=False)
    cb_fall = edges(t, need(cols, "cb"), rising=False)
    if at(t, need(cols, "done"), t[-1]) <= LOGIC_HIGH:
        raise ScoreError("the sequencer is not done at the end of the run")
    ramps = {0: [], 1: []}
    for ts in strobes:
        az_before = [x for x in az_fall if x < ts]
        cb_before = [x for x in cb_fall if az_before and x < az_before[-1]]
        if not cb_before:
            raise ScoreError(f"strobe at {ts:g}: no signal read before it")
        tsig = cb_before[-1] - 1e-9
        k = bits(cols, [f"code{i}" for i in range(4, -1, -1)], tsig)
        h = int(at(t, need(cols, "half"), tsig) > LOGIC_HIGH)
        ramps[h].append((k, LSB * k - LSB / 2 * h, ts))
    trips = {(0, 0): bits(cols, [f"trip0_{i}" for i in range(4, -1, -1)], None),
             (1, 0): bits(cols, [f"trip1_{i}" for i in range(4, -1, -1)], None),
             (0, 1): bits(cols, [f"trip0h_{i}" for i in range(4, -1, -1)], None),
             (1, 1): bits(cols, [f"trip1h_{i}" for i in range(4, -1, -1)], None)}
    worst, report, thr_of = 0, [], {}
    for h in (0, 1):
        if len(ramps[h]) < 2:
            raise ScoreError(f"ramp {h}: {len(ramps[h])} strobes, need two or more")
        for c in (0, 1):
            pts = [(x, at(t, need(cols, f"vo{c}"), ts)) for k, x, ts in ramps[h]]
            thr, slope = fit_zero(pts)
            thr_of[(c, h)] = thr
            pred = predicted([(k, x) for k, x, _ in ramps[h]], thr)
            err = trips[(c, h)] - pred
            report.append(f"# column {c} ramp {h}: threshold {thr * 1e3:.3f} mV (gain {slope:.3f}), "
                          f"predicted code {pred}, trip code {trips[(c, h)]}, error {err}")
            if abs(err) > abs(worst):
                worst = err
    # both ramps measure one threshold: the half-LSB ramp only interleaves its codes (S2)
    gap = max((thr_of[(c, 1)] - thr_of[(c, 0)] for c in (0, 1)), key=abs)
    return worst, gap, report


def cpu_line(log_path, cols):
    """'#' line with the run's CPU time per simulated us, from ngspice's rusage in the run log."""
    try:
        text = open(log_path, errors="replace").read()
    except OSError as e:
        raise ScoreError(f"cannot read {log_path}: {e}")
    m = re.search(r"^Total analysis time \(seconds\) = (\S+)", text, re.M)
    if not m:
        raise ScoreError(f"{log_path}: no analysis time")
    us = need(cols, "time")[-1] * 1e6
    cpu = float(m.group(1))
    return f"# seq: {cpu:.0f} CPU-s for {us:.1f} us simulated, {cpu / us:.2f} CPU-s per simulated us"


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: seqcheck.py TABLE [RUN_LOG]", file=sys.stderr)
        return 2
    try:
        cols = read_table(argv[1])
        worst, gap, report = check(cols)
        if len(argv) == 3:
            report.append(cpu_line(argv[2], cols))
    except ScoreError as e:
        print(f"seqcheck: {e}", file=sys.stderr)
        return 2
    for ln in report:
        print(ln)
    print(f"code_err = {worst}")
    print(f"ramp_gap_mv = {gap * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
