#!/usr/bin/env python3
"""Scene generator for the whole-pair benches (whole3, whole_c).

A scene is a list of frames; each frame has a readout mode and, for every photodiode of the
bench, the exposure it gathers for that frame's read, written as the PD drop in volts that the
light would cause (before the anti-blooming clamp). From it this script writes

  benches/gen/SCENE.inc      the bench's light and mode sources (PWL), included by the deck
  tests/cases/SCENE.expect   every comparator strobe in order with its intended outcome, read by
                             benches/post/score.py

Both files are generated: edit the scene here and run `make scenes`.

Timing follows rtl/readout.sv, whose phase lengths are read from its localparams: a 4 MHz
clock, an auto-zero burst at every mode entry, then frames of row slots (four in T and I; in C
two in pairing A and one in pairing B, alternating from A at each entry), each followed by an
idle gap. Light falls only in the gap, so PD holds still during the reads, except for the tail
of a clamped pixel (below). A frame's exposure is the light of the gap before it; the first frame
after power-up reads no light. The mode pins move in the middle of the previous frame's gap.

Photocurrent = drop * C / t_light, with C the PD node's capacitance in the frame's mode (C_PD;
in C mode also the left neighbour's S through MOD, C_S). A pixel whose exposure reaches the clamp
gets the charge that takes it to the nominal clamp early in the gap, then the photocurrent that
its exposure means over a real 1.25 ms frame (at most 300 pA) until its reset: the clamp then
holds it at a realistic current during the read, not at the tens of nA of a compressed frame.
C_PD and C_S are tt figures; the scorer judges every read against the simulated PD and S.
"""
import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RTL = os.path.join(ROOT, "rtl", "readout.sv")

TCLK = 250e-9          # 4 MHz readout clock
MODE_BITS = {"I": (0, 0), "T": (0, 1), "C": (1, 0)}
C_PD = 74e-15          # PD node in the light window: 73.4-74.7 fF at 1.6-1.25 V (make pd_cap, tt)
C_S = 74e-15           # left neighbour's S through MOD: 73.9-74.0 fF (make pd_cap, tt)
T_EDGE = 20e-9         # light and pin edges
VRST = 1.60
CLAMP = 1.25           # anti-blooming clamp level (nominal), T and C
T_FRAME = 1.25e-3      # a real frame at 800 fps: the photocurrent that an exposure means
I_TAIL_MAX = 300e-12   # photocurrent at the read of a clamped pixel, at most
T_RUN = 1.9e-6         # run rises; the readout starts at the next clock edge
T_END = 0.4e-6         # after the last slot: the event outputs of its strobe
PHASES = ("N_SEL", "N_W", "N_L", "N_L_I", "N_RST", "N_WR", "N_STB", "N_RPD", "N_AZ_PRIME")

PIXELS = [f"pd{r}{c}" for r in range(4) for c in range(2)] + [f"pdr{r}" for r in range(4)]


class SceneError(Exception):
    pass


def read_phases(path=RTL):
    """The readout's phase lengths (ticks), from its localparams."""
    try:
        text = open(path).read()
    except OSError as e:
        raise SceneError(f"cannot read {path}: {e}")
    found = dict(re.findall(r"^\s*localparam\s+int\s+(N_[A-Z_]+)\s*=\s*(\d+)\s*;", text, re.M))
    missing = [p for p in PHASES if p not in found]
    if missing:
        raise SceneError(f"{path}: localparams {', '.join(missing)} not found")
    ph = {p: int(found[p]) for p in PHASES}
    if any(v < 1 for v in ph.values()):
        raise SceneError(f"{path}: a phase of zero ticks")
    return ph


class Timing:
    """Slot lengths and phase offsets (ticks) of the readout."""

    def __init__(self, ph):
        self.ph = ph
        self.slot = {"T": ph["N_SEL"] + 2 * ph["N_W"] + 2 * ph["N_L"] + ph["N_WR"] + ph["N_STB"] + ph["N_RPD"],
                     "C": ph["N_SEL"] + 2 * ph["N_W"] + 2 * ph["N_L"] + ph["N_RST"] + ph["N_STB"],
                     "I": ph["N_SEL"] + ph["N_L_I"] + ph["N_RST"] + ph["N_WR"] + ph["N_W"] + ph["N_STB"]}
        self.burst = 2 * ph["N_AZ_PRIME"]
        # first tick of the phase that resets rows (T: reset PD after the strobe)
        self.reset_at = {"T": self.slot["T"] - ph["N_RPD"],
                         "C": ph["N_SEL"] + ph["N_W"] + ph["N_L"],
                         "I": ph["N_SEL"] + ph["N_L_I"]}


TIMING = Timing(read_phases())


def reads(mode, pairing):
    """Rows read in each slot of a frame: C pairing A (0,1),(2,3), pairing B (1,2)."""
    if mode == "C":
        return [(1, 2)] if pairing == "B" else [(0, 1), (2, 3)]
    return [(r,) for r in range(4)]


def last_reset_slot(mode, pairing, row):
    """Slot of a frame in which `row` is last reset (its next exposure starts there)."""
    if mode == "C":
        return 0 if (pairing == "B" or row == 0) else 1
    return row


def row_of(pixel):
    """Row of a photodiode: pd<r><c> or pdr<r>."""
    return int(pixel[3] if pixel.startswith("pdr") else pixel[2])


def inputs(mode, rows, c):
    """The photodiodes whose PD or S feed column c in a read of `rows`."""
    ins = []
    for r in rows:
        ins.append(f"pd{r}{c}")
        if mode == "C":      # S joins the right neighbour's PD through MOD
            ins.append(f"pd{r}1" if c == 0 else f"pdr{r}")
    return ins


def level(drop, mode):
    """PD voltage at the read after a drop; T and C clamp it, I does not."""
    if mode == "I":
        return max(VRST - drop, 0.0)
    return max(VRST - drop, CLAMP)


def clamped(drop, mode):
    return mode != "I" and VRST - drop <= CLAMP


def node_cap(mode):
    return C_PD + (C_S if mode == "C" else 0.0)


class Scene:
    def __init__(self, name, vth_mv, gain, vth_mv_i=None, gain_i=None, guard_mv=2.0, gap=6,
                 last_reads=None, budget=None, timing=None):
        self.name = name
        self.vth, self.gain = vth_mv * 1e-3, gain
        self.vth_i, self.gain_i = (vth_mv_i or vth_mv) * 1e-3, gain_i or gain
        self.guard_mv = guard_mv
        self.gap = gap                    # idle ticks after each frame: the light window
        self.last_reads = last_reads      # slots simulated of the last frame (all if None)
        self.budget = budget              # simulated time allowed, s
        self.tm = timing or TIMING
        self.frames = []                  # (mode, {pixel: drop})

    def frame(self, mode, drops=None, default=0.0):
        d = {p: default for p in PIXELS}
        d.update(drops or {})
        self.frames.append((mode, d))

    def pairings(self):
        """Pairing of every frame (None outside C): A at each entry into C, then alternating."""
        out, prev, nxt = [], None, "A"
        for mode, _ in self.frames:
            if mode != "C":
                out.append(None)
            else:
                if prev != "C":
                    nxt = "A"
                out.append(nxt)
                nxt = "B" if nxt == "A" else "A"
            prev = mode
        return out

    def n_reads(self, k):
        mode, _ = self.frames[k]
        n = len(reads(mode, self.pairings()[k]))
        if k == len(self.frames) - 1 and self.last_reads is not None:
            n = min(n, self.last_reads)
        return n

    def over_budget(self):
        """A line naming the plan's simulated-time budget when the segment runs past it, or None.
        Segments in LISTED_OVER are known to run past it since the extractor's phases grew from
        3 to 4 and 5 ticks (doc/failures.md); they stand in signoff/pending."""
        _, t_stop = self.schedule()
        if self.budget is None or t_stop <= self.budget + 1e-12:
            return None
        return f"{self.name}: {t_stop * 1e6:.2f} us simulated, over the plan's budget of {self.budget * 1e6:g} us"

    def schedule(self):
        """Start time of every frame (first slot's tick 0) and the end of the run."""
        if not self.frames:
            raise SceneError(f"{self.name}: no frames")
        if self.gap < 4:
            raise SceneError(f"{self.name}: a gap of {self.gap} ticks leaves no light window")
        t = (int(T_RUN / TCLK) + 1) * TCLK
        starts, prev = [], None
        for k, (mode, _) in enumerate(self.frames):
            if k > 0:
                t += self.gap * TCLK
            if mode != prev:
                t += self.tm.burst * TCLK
            starts.append(t)
            t += self.tm.slot[mode] * self.n_reads(k) * TCLK
            prev = mode
        return starts, t + T_END

    def strobes(self):
        """Every strobe: (mode, rows, masked, ev0, ev1), in order."""
        out, prev_mode, masked_left, stored = [], None, 0, {}
        for k, ((mode, drops), pairing) in enumerate(zip(self.frames, self.pairings())):
            if mode != prev_mode:
                masked_left = {"T": 2, "C": 1, "I": 1}[mode]
            masked = masked_left > 0
            for rows in reads(mode, pairing)[:self.n_reads(k)]:
                evs = []
                for c in range(2):
                    if mode == "T":
                        pix = f"pd{rows[0]}{c}"
                        before = stored.get(pix)
                        contrast = abs(level(drops[pix], mode) - before) if before is not None else 0.0
                        ev = int(contrast > self.vth)
                    elif mode == "C":
                        lv = [level(drops[p], mode) for p in inputs(mode, rows, c)]
                        ev = int(max(lv) - min(lv) > self.vth)
                    else:
                        ev = int(VRST - level(drops[f"pd{rows[0]}{c}"], mode) > self.vth_i)
                    evs.append(0 if masked else ev)
                out.append((mode, rows, int(masked), evs[0], evs[1]))
            stored = {p: level(drops[p], mode) for p in PIXELS} if mode == "T" else {}
            prev_mode = mode
            masked_left = max(masked_left - 1, 0)
        return out

    def sources(self):
        """PWL sources: light of each photodiode (volts = nA on its ctl node) and mode pins."""
        starts, t_end = self.schedule()
        pairings = self.pairings()
        light = {p: [(0.0, 0.0)] for p in PIXELS}
        tails = []
        for k, (mode, drops) in enumerate(self.frames):
            if k == 0:
                continue
            pmode = self.frames[k - 1][0]
            gap0 = starts[k - 1] + self.tm.slot[pmode] * self.n_reads(k - 1) * TCLK
            t_on, t_off = gap0 + TCLK, gap0 + (self.gap - 1) * TCLK
            c_node = node_cap(mode)
            for p in PIXELS:
                drop = drops[p]
                if drop <= 0:
                    continue
                if not clamped(drop, mode):
                    i_na = drop * c_node / (t_off - t_on) * 1e9
                    light[p] += [(t_on, 0.0), (t_on + T_EDGE, i_na), (t_off, i_na), (t_off + T_EDGE, 0.0)]
                    continue
                # to the nominal clamp early in the gap, then the real frame's photocurrent
                # until the reset that ends this exposure
                t_mid = t_on + (t_off - t_on) / 2
                i_tail = min(drop * c_node / T_FRAME, I_TAIL_MAX)
                i_na = (VRST - CLAMP) * c_node / (t_mid - t_on) * 1e9
                slot = last_reset_slot(mode, pairings[k], row_of(p))
                if slot < self.n_reads(k):
                    t_stop = starts[k] + (slot * self.tm.slot[mode] + self.tm.reset_at[mode]) * TCLK + TCLK / 2
                else:
                    t_stop = t_end
                light[p] += [(t_on, 0.0), (t_on + T_EDGE, i_na), (t_mid, i_na),
                             (t_mid + T_EDGE, i_tail * 1e9), (t_stop, i_tail * 1e9), (t_stop + T_EDGE, 0.0)]
                tails.append((k, p, i_tail))
        # pins: mode1 mode0 and the gain pins g1 g0 (00 -> 1, 01 -> 2, 10 -> 4, 11 -> 8)
        def bits(mode):
            g = {1: 0, 2: 1, 4: 2, 8: 3}[self.gain_i if mode == "I" else self.gain]
            return {"mode1": MODE_BITS[mode][0], "mode0": MODE_BITS[mode][1], "g1": g >> 1, "g0": g & 1}
        first = bits(self.frames[0][0])
        pins = {n: [(0.0, v)] for n, v in first.items()}
        for k in range(1, len(self.frames)):
            pmode = self.frames[k - 1][0]
            t_mid = starts[k - 1] + (self.tm.slot[pmode] * self.n_reads(k - 1) + self.gap // 2) * TCLK
            for n, v in bits(self.frames[k][0]).items():
                if v != pins[n][-1][1]:
                    pins[n] += [(t_mid, pins[n][-1][1]), (t_mid + T_EDGE, v)]
        return light, pins, t_end, tails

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
        light, pins, t_stop, tails = self.sources()
        starts, _ = self.schedule()
        pairing = "".join(p for p in self.pairings() if p)
        lines = [f"* {self.name}: light and mode sources, GENERATED by benches/scenes.py - do not edit",
                 f"* frames: " + " ".join(m for m, _ in self.frames)
                 + (f"  (C pairings {pairing})" if pairing else ""),
                 f"* slots T {self.tm.slot['T']}, C {self.tm.slot['C']}, I {self.tm.slot['I']} ticks; "
                 f"priming {self.tm.burst} ticks at each mode entry",
                 f".param t_run={T_RUN:.4e} t_stop={t_stop:.4e} gap={self.gap}",
                 ".param " + " ".join(f"tf{k}={t:.4e}" for k, t in enumerate(starts)),
                 "* the same frame starts for the deck's .control (.csparam)",
                 ".csparam " + " ".join(f"tf{k}={t:.4e}" for k, t in enumerate(starts)),
                 f".tran 10n {t_stop:.4e} 0 {TCLK / 5:.4e}"]
        for k, p, i in tails:
            lines.append(f"* frame {k}: {p} clamped, {i * 1e12:.0f} pA at the read")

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
# parallel, by benches/whole.py). Each carries its own mode entry.

BASE = 0.15   # exposure of the still parts of a scene (PD drop, V)
STEP = {"pd00": BASE + 0.100,   # brighter by 100 mV: event, column 0 row 0
        "pd11": BASE + 0.046,   # brighter by 46 mV: event, column 1 row 1
        "pd20": BASE - 0.046,   # darker by 46 mV: event, column 0 row 2
        "pd31": BASE + 0.034,   # brighter by 34 mV: no event
        "pd30": BASE - 0.034}   # darker by 34 mV: no event
STEP_STILL = {"pd00": BASE + 0.046, "pd30": BASE - 0.046,    # fire, column 0
              "pd20": BASE - 0.034, "pd01": BASE + 0.034,    # must not
              "pd21": BASE + 0.046}                          # fire, column 1; pd10, pd11, pd31 still
EDGE_12 = {p: BASE + 0.100 for p in ("pd20", "pd21", "pdr2", "pd30", "pd31", "pdr3")}  # rows 2, 3 brighter
ROWS01 = [f"pd{r}{c}" for r in (0, 1) for c in (0, 1)] + ["pdr0", "pdr1"]
ROWS12 = [f"pd{r}{c}" for r in (1, 2) for c in (0, 1)] + ["pdr1", "pdr2"]
ROWS23 = [f"pd{r}{c}" for r in (2, 3) for c in (0, 1)] + ["pdr2", "pdr3"]
BUDGET = {"I": 40e-6, "T": 100e-6, "C": 50e-6}   # the architecture's simulated time per run
LISTED_OVER = {"whole3_i", "whole_c_t", "whole_c_c"}


def t_entry_step(name):
    """reset -> T: two priming frames (the second stores the base exposure in S), then a frame
    with steps of +100, +46 and -46 mV (fire) and +34 and -34 mV (must not)."""
    s = Scene(name, vth_mv=40, gain=4, budget=BUDGET["T"])
    for _ in range(2):
        s.frame("T", default=BASE)
    s.frame("T", STEP, default=BASE)
    return s


def c_then_t_steps(name):
    """reset -> C (one masked frame), C -> T: two priming frames (charge left by C mode must not
    read as motion, F7), then steps of +-46 mV (fire) and +-34 mV (must not) beside still pixels."""
    s = Scene(name, vth_mv=40, gain=4, budget=BUDGET["T"])
    s.frame("C", default=BASE)
    for _ in range(2):
        s.frame("T", default=BASE)
    s.frame("T", STEP_STILL, default=BASE)
    return s


def c_patches_edges(name):
    """reset -> C: a masked frame (pairing A); an edge between rows 1 and 2 that only pairing B
    reads; uniform patches at 0.35, 0.6 (A), 0.9 (B) and 1.4 V (A) of exposure, which the clamp
    holds (no event); an edge inside pair (0,1) in column 0, with column 1 a flat field."""
    s = Scene(name, vth_mv=40, gain=4, budget=BUDGET["C"])
    s.frame("C", default=BASE)
    s.frame("C", EDGE_12, default=BASE)
    s.frame("C", {**{p: 0.35 for p in ROWS01}, **{p: 0.60 for p in ROWS23}}, default=BASE)
    s.frame("C", {p: 0.90 for p in ROWS12}, default=BASE)
    s.frame("C", {"pd00": BASE + 0.100, **{p: 1.40 for p in ROWS23}}, default=BASE)
    return s


def c_edges(name):
    """reset -> C: a masked frame (pairing A), the edge between rows 1 and 2 (pairing B: both
    columns fire), then one edge in each pair of pairing A (column 0 in (0,1), column 1 in
    (2,3))."""
    s = Scene(name, vth_mv=40, gain=4, budget=BUDGET["C"])
    s.frame("C", default=BASE)
    s.frame("C", EDGE_12, default=BASE)
    s.frame("C", {"pd00": BASE + 0.100, "pdr3": BASE + 0.100}, default=BASE)
    return s


def i_exposures(name):
    """reset -> I at gain 1: a masked frame, then rows 0 to 2 of a frame: a bright row followed
    by a dark one in both columns (V1), and exposures from 0.05 to 1.3 V; events against the
    160 mV threshold of gain 1, vmin against PD (F16)."""
    s = Scene(name, vth_mv=40, gain=4, vth_mv_i=160, gain_i=1, gap=4, last_reads=3,
              budget=BUDGET["I"])
    expo = {"pd00": 1.3, "pd10": 0.1, "pd20": 0.7, "pd30": 0.3,
            "pd01": 1.0, "pd11": 0.05, "pd21": 0.3, "pd31": 0.7}
    s.frame("I", expo)
    s.frame("I", expo)
    return s


BENCHES = {
    # row main_tt at typical: I, T and C
    "whole3": [lambda: i_exposures("whole3_i"), lambda: t_entry_step("whole3_t"),
               lambda: c_edges("whole3_c")],
    # rows main_all, settle_c and power at every corner
    "whole_c": [lambda: c_then_t_steps("whole_c_t"), lambda: c_patches_edges("whole_c_c")],
}


def segments(bench):
    if bench not in BENCHES:
        raise KeyError(f"unknown bench {bench}")
    return [make() for make in BENCHES[bench]]


def main(argv):
    """Write every segment's files into the tree (benches/gen, tests/cases): `make scenes`."""
    names = argv[1:] or list(BENCHES)
    for n in names:
        try:
            for seg in segments(n):
                seg.write(ROOT)
                _, t_stop = seg.schedule()
                print(f"{seg.name}: {t_stop * 1e6:.2f} us simulated (budget {seg.budget * 1e6:g} us)")
                over = seg.over_budget()
                if over:
                    print(f"listed miss: {over}" if seg.name in LISTED_OVER else f"scenes: {over}",
                          file=sys.stderr)
                    if seg.name not in LISTED_OVER:
                        return 2
        except (KeyError, SceneError) as e:
            print(f"scenes: {e}", file=sys.stderr)
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
