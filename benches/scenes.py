#!/usr/bin/env python3
"""Scene generator for the whole-pair benches (whole3, whole_c).

A scene is a list of frames; each frame has a readout mode and, for every photodiode of the
bench, the exposure it gathers for that frame's read, written as the PD drop in volts that the
light would cause (before the anti-blooming clamp).  From it this script writes

  benches/gen/SCENE.inc      the bench's light and mode sources (PWL), included by the deck
  tests/cases/SCENE.expect   every comparator strobe in order with its intended outcome, read by
                             benches/post/score.py

Both files are generated: edit the scene here and run `make scenes`.

Timing follows rtl/readout.sv: a 4 MHz clock, slots of 38 (T), 28 (C) and 26 (I) ticks, four
slots a frame in T and I, two (row pairs) in C, then an idle gap of GAP ticks.  The light is on
only inside the gap (from its second tick to its second last), so PD holds still during every
read, as it nearly does over a real 1.25 ms frame.  A frame's exposure is the light of the gap
before its read; the first frame of a run reads no light.  Mode changes are taken at the end of
a frame: the generator moves the mode pins in the middle of the previous frame's gap.

Photocurrent = drop * C / t_light, with C the PD node's capacitance in the frame's mode: in T and
I mode the photodiode and the pixel's own devices (C_PD), in C mode also the left neighbour's S
through MOD (C_PD + C_S).  C_PD and C_S are estimates (see below); the scorer judges every read
against the PD and S voltages actually simulated, and counts a read whose measured contrast misses
the intent of the scene as an error, so an estimate that is off shows up, it can't hide a fault.
"""
import os
import sys

TCLK = 250e-9          # 4 MHz readout clock
SLOT = {"T": 38, "C": 28, "I": 26}
NSLOT = {"T": 4, "C": 2, "I": 4}
MODE_BITS = {"I": (0, 0), "T": (0, 1), "C": (1, 0)}
GAP = 16               # idle ticks after a frame: 4 us, the light window of a frame
C_PD = 36e-15          # PD node in T/I: photodiode ~28 fF at 1.4 V + RST, MOD junctions, input gates
C_S = 104e-15          # left neighbour's S (100 fF cmim) + its MOD junction and input gates
T_EDGE = 20e-9         # light and pin edges
VRST = 1.60
CLAMP = 1.25           # anti-blooming clamp level (nominal) used for the intended outcome

PIXELS = [f"pd{r}{c}" for r in range(4) for c in range(2)] + [f"pdr{r}" for r in range(4)]


def frame_ticks(mode):
    return SLOT[mode] * NSLOT[mode] + GAP


def inputs(mode, rows, c):
    """The photodiodes whose PD or S feed column c in a read of `rows`."""
    ins = []
    for r in rows:
        ins.append(f"pd{r}{c}")
        if mode == "C":      # S joins the right neighbour's PD through MOD
            ins.append(f"pd{r}1" if c == 0 else f"pdr{r}")
    return ins


def level(drop):
    """PD voltage at the read after a drop, with the clamp."""
    return max(VRST - drop, CLAMP)


class Scene:
    def __init__(self, name, t_run, vth_mv, gain, vth_mv_i=None, gain_i=None, guard_mv=2.0):
        self.name, self.t_run = name, t_run
        self.vth, self.gain = vth_mv * 1e-3, gain
        self.vth_i, self.gain_i = (vth_mv_i or vth_mv) * 1e-3, gain_i or gain
        self.guard_mv = guard_mv
        self.frames = []          # (mode, {pixel: drop})

    def frame(self, mode, drops=None, default=0.0):
        d = {p: default for p in PIXELS}
        d.update(drops or {})
        self.frames.append((mode, d))

    def schedule(self):
        """Start time of every frame (first slot's tick 0), from the first clock edge after run."""
        t0 = (int(self.t_run / TCLK) + 1) * TCLK
        starts, t = [], t0
        for mode, _ in self.frames:
            starts.append(t)
            t += frame_ticks(mode) * TCLK
        return starts, t

    def strobes(self):
        """Every strobe: (mode, rows, masked, ev0, ev1), in order."""
        out, prev_mode, prime, stored = [], None, 0, {}
        for k, (mode, drops) in enumerate(self.frames):
            if mode != prev_mode:
                prime = {"T": 2, "C": 1, "I": 1}[mode]
            masked = prime > 0
            if mode == "C":
                reads = [(0, 1), (2, 3)]
            else:
                reads = [(r,) for r in range(4)]
            for rows in reads:
                evs = []
                for c in range(2):
                    if mode == "T":
                        pix = f"pd{rows[0]}{c}"
                        now = level(drops[pix])
                        before = stored.get(pix)
                        contrast = abs(now - before) if (before is not None and k > 0 and self.frames[k - 1][0] == "T") else 0.0
                        ev = int(contrast > self.vth)
                    elif mode == "C":
                        lv = [level(drops[p]) for p in inputs(mode, rows, c)]
                        ev = int(max(lv) - min(lv) > self.vth)
                    else:  # I: intensity = reset level - signal
                        ev = int(VRST - level(drops[f"pd{rows[0]}{c}"]) > self.vth_i)
                    evs.append(0 if masked else ev)
                out.append((mode, rows, int(masked), evs[0], evs[1]))
            if mode == "T":
                stored = {p: level(drops[p]) for p in PIXELS}
            prev_mode = mode
            prime = max(prime - 1, 0)
        return out

    def sources(self):
        """PWL sources: light of each photodiode (volts = nA on its ctl node) and mode pins."""
        starts, t_end = self.schedule()
        light = {p: [(0.0, 0.0)] for p in PIXELS}
        for k, (mode, drops) in enumerate(self.frames):
            if k == 0:
                continue
            pmode = self.frames[k - 1][0]
            gap0 = starts[k - 1] + SLOT[pmode] * NSLOT[pmode] * TCLK
            t_on, t_off = gap0 + TCLK, gap0 + (GAP - 1) * TCLK
            c_node = C_PD + (C_S if mode == "C" else 0.0)
            for p in PIXELS:
                i_na = drops[p] * c_node / (t_off - t_on - T_EDGE) * 1e9
                if i_na > 0:
                    light[p] += [(t_on, 0.0), (t_on + T_EDGE, i_na), (t_off, i_na), (t_off + T_EDGE, 0.0)]
        # pins: mode1 mode0 and the gain pins g1 g0 (00 -> 1, 01 -> 2, 10 -> 4, 11 -> 8)
        def bits(mode):
            g = {1: 0, 2: 1, 4: 2, 8: 3}[self.gain_i if mode == "I" else self.gain]
            return {"mode1": MODE_BITS[mode][0], "mode0": MODE_BITS[mode][1], "g1": g >> 1, "g0": g & 1}
        first = bits(self.frames[0][0])
        pins = {n: [(0.0, v)] for n, v in first.items()}
        for k in range(1, len(self.frames)):
            pmode = self.frames[k - 1][0]
            t_mid = starts[k - 1] + (SLOT[pmode] * NSLOT[pmode] + GAP // 2) * TCLK
            for n, v in bits(self.frames[k][0]).items():
                if v != pins[n][-1][1]:
                    pins[n] += [(t_mid, pins[n][-1][1]), (t_mid + T_EDGE, v)]
        return light, pins, t_end

    def write(self, root):
        inc, exp = self.texts()
        gen = os.path.join(root, "benches", "gen")
        os.makedirs(gen, exist_ok=True)
        with open(os.path.join(gen, f"{self.name}.inc"), "w") as f:
            f.write(inc)
        with open(os.path.join(root, "tests", "cases", f"{self.name}.expect"), "w") as f:
            f.write(exp)

    def texts(self):
        """The scene's source file (.inc) and its expectation file, as text."""
        light, pins, t_end = self.sources()
        starts, _ = self.schedule()
        t_stop = t_end + 1e-6
        lines = [f"* {self.name}: light and mode sources, GENERATED by benches/scenes.py - do not edit",
                 f"* frames: " + " ".join(m for m, _ in self.frames),
                 f".param t_run={self.t_run:.4e} t_stop={t_stop:.4e} gap={GAP}",
                 ".param " + " ".join(f"tf{k}={t:.4e}" for k, t in enumerate(starts)),
                 "* the same frame starts for the deck's .control (.csparam)",
                 ".csparam " + " ".join(f"tf{k}={t:.4e}" for k, t in enumerate(starts)),
                 f".tran 10n {t_stop:.4e} 0 {TCLK / 5:.4e}"]

        def pwl(pts):
            return " ".join(f"{t:.6e} {v:.5g}" for t, v in pts)
        for p in PIXELS:
            lines.append(f"vl_{p} l_{p} 0 pwl({pwl(light[p])})")
        lines.append("* logic pins as 0/1; the deck scales them to vddl and feeds them through a resistor")
        for n in ("mode1", "mode0", "g1", "g0"):
            lines.append(f"vp_{n} p_{n} 0 pwl({pwl(pins[n])})")
        exp = [f"# {self.name}: every comparator strobe in order, GENERATED by benches/scenes.py",
               "# mode rows masked ev0 ev1 (intended outcome; masked strobes must report no event)",
               f"# vth_mv={self.vth * 1e3:g} gain={self.gain:g} vth_mv_I={self.vth_i * 1e3:g} "
               f"gain_I={self.gain_i:g} guard_mv={self.guard_mv:g}"]
        for mode, rows, masked, e0, e1 in self.strobes():
            exp.append(f"{mode} {''.join(map(str, rows))} {masked} {e0} {e1}")
        return "\n".join(lines) + "\n", "\n".join(exp) + "\n"


# ---- the benches' segments --------------------------------------------------------------
# A whole-pair bench is a set of segments, each a scene from power-up simulated on its own (in
# parallel, by benches/whole.py): a whole pair costs about 19 s of CPU per simulated us (tt,
# measured), so one long scene would not fit CI. Each segment carries its own mode entry.

BASE = 0.15   # exposure of the still parts of a scene (PD drop, V)
STEP = {"pd00": BASE + 0.100,   # brighter by 100 mV: event, column 0 row 0
        "pd11": BASE + 0.046,   # brighter by 46 mV: event, column 1 row 1
        "pd20": BASE - 0.046,   # darker by 46 mV: event, column 0 row 2
        "pd31": BASE + 0.034,   # brighter by 34 mV: no event
        "pd30": BASE - 0.034}   # darker by 34 mV: no event
PAIR01 = [f"pd{r}{c}" for r in (0, 1) for c in (0, 1)] + ["pdr0", "pdr1"]
PAIR23 = [f"pd{r}{c}" for r in (2, 3) for c in (0, 1)] + ["pdr2", "pdr3"]


def t_entry_step(name, still):
    """reset -> T: two priming frames (the second stores the base exposure in S), a step frame
    with steps of +100, +46 and -46 mV (fire) and +34 and -34 mV (must not), then `still` still
    frames (the step's new levels held: no event may fire)."""
    s = Scene(name, t_run=1.9e-6, vth_mv=40, gain=4)
    for _ in range(2):
        s.frame("T", default=BASE)
    for _ in range(1 + still):
        s.frame("T", STEP, default=BASE)
    return s


def c_patches_edges(name):
    """reset -> C: a priming frame, uniform 2x2 patches (flat fields) at 0.35, 0.6, 0.9 and
    1.4 V of exposure (the clamp holds PD; no event may fire), then one edge in each column."""
    s = Scene(name, t_run=1.9e-6, vth_mv=40, gain=4)
    s.frame("C", default=BASE)
    s.frame("C", {**{p: 0.35 for p in PAIR01}, **{p: 0.60 for p in PAIR23}})
    s.frame("C", {**{p: 0.90 for p in PAIR01}, **{p: 1.40 for p in PAIR23}})
    edges = {p: BASE for p in PAIR01 + PAIR23}
    edges["pd00"] = BASE + 0.100    # column 0 sees it, column 1 does not
    edges["pdr3"] = BASE + 0.100    # column 1 sees it, column 0 does not
    s.frame("C", edges)
    return s


def i_exposures(name):
    """reset -> I at gain 1: a priming frame, then a frame whose rows hold exposures of 0.3,
    0.7, 1.0 and 1.3 V (column 0) and 0.1 to 1.0 V (column 1); vout is checked against
    VRST - PD (F16) and the event against the 160 mV threshold of gain 1."""
    s = Scene(name, t_run=1.9e-6, vth_mv=40, gain=4, vth_mv_i=160, gain_i=1)
    expo = {"pd00": 0.3, "pd10": 0.7, "pd20": 1.0, "pd30": 1.3,
            "pd01": 0.1, "pd11": 0.3, "pd21": 0.7, "pd31": 1.0}
    s.frame("I", expo)
    s.frame("I", expo)
    return s


def c_edges(name):
    """reset -> C: a priming frame, then one edge in each row pair (column 0 in pair (0,1) and
    both columns in pair (2,3))."""
    s = Scene(name, t_run=1.9e-6, vth_mv=40, gain=4)
    s.frame("C", default=BASE)
    s.frame("C", {**{p: BASE for p in PIXELS}, "pd11": BASE + 0.1, "pdr2": BASE + 0.1})
    return s


def c_then_t(name):
    """reset -> C (a priming frame, one edge in each row pair), then C -> T: two priming
    frames and a still frame (no event may fire: charge left by C mode must not read as
    motion, F7 and second review S3)."""
    s = Scene(name, t_run=1.9e-6, vth_mv=40, gain=4)
    s.frame("C", default=BASE)
    s.frame("C", {**{p: BASE for p in PIXELS}, "pd11": BASE + 0.1, "pdr2": BASE + 0.1})
    for _ in range(3):
        s.frame("T", default=BASE)
    return s


BENCHES = {
    # row main_tt at typical: I, T and C with both mode entries into T
    "whole3": [lambda: i_exposures("whole3_i"), lambda: t_entry_step("whole3_t", still=0),
               lambda: c_edges("whole3_c")],
    # rows main_all, settle_c and power at every corner
    "whole_c": [lambda: t_entry_step("whole_c_t", still=0), lambda: c_patches_edges("whole_c_c")],
}


def segments(bench):
    if bench not in BENCHES:
        raise KeyError(f"unknown bench {bench}")
    return [make() for make in BENCHES[bench]]


def main(argv):
    """Write every segment's files into the tree (benches/gen, tests/cases): `make scenes`."""
    root = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
    names = argv[1:] or list(BENCHES)
    for n in names:
        try:
            for seg in segments(n):
                seg.write(root)
        except KeyError as e:
            print(f"scenes: {e}", file=sys.stderr)
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
