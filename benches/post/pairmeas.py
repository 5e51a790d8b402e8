"""Figures of the pair benches (benches/pairseq.py) from their wrdata tables."""
import re

from score import ScoreError, at, edges, need

ERR = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|aborted|doAnalyses", re.I)
COLUMNS = (0, 1)


class PairError(ScoreError):
    pass


def rising(cols, name):
    x = need(cols, name)
    return edges(need(cols, "time"), x, rising=True, level=0.5 * max(x))


def falling(cols, name):
    x = need(cols, name)
    return edges(need(cols, "time"), x, rising=False, level=0.5 * max(x))


def strobe_vo(cols, n_expected, vo_at, clk="clkv"):
    """vo = outp - outn of each column vo_at before each rising edge of the comparator clock
    pin: [{column: vo}] per strobe, whose count must be n_expected."""
    t = need(cols, "time")
    ts = rising(cols, clk)
    if len(ts) != n_expected:
        raise PairError(f"{len(ts)} strobes in the table, {n_expected} expected")
    return [{j: at(t, need(cols, f"op{j}"), s + vo_at) - at(t, need(cols, f"on{j}"), s + vo_at)
             for j in COLUMNS} for s in ts]


def trim_reach(cols, plan, vo_at, alpha_c):
    """Per column: the threshold -vo/alpha at each level read, the reach from level 0 to -8 and
    to +8 and the steps between adjacent levels read.  plan is [(level of column 0, contrast,
    read)] per slot after the readout's first, unread slot; column 1 is at the opposite level,
    and alpha comes from the slot at level 0 with contrast alpha_c."""
    vos = strobe_vo(cols, len(plan) + 1, vo_at)[1:]
    res = {}
    for j in COLUMNS:
        sign = 1 if j == 0 else -1
        at_level, gain_vo = {}, None
        for (lv, c, read), vo in zip(plan, vos):
            if not read:
                continue
            if c == 0:
                at_level[sign * lv] = vo[j]
            elif lv == 0:
                gain_vo = vo[j]
        levels = sorted(at_level)
        if not levels or levels[0] != -8 or levels[-1] != 8 or 0 not in levels or gain_vo is None:
            raise PairError(f"column {j}: levels {levels} read, "
                            f"{'no' if gain_vo is None else 'a'} gain slot")
        alpha = (gain_vo - at_level[0]) / alpha_c
        if not alpha > 0:
            raise PairError(f"column {j}: the output does not rise with the contrast "
                            f"(alpha {alpha:.3f})")
        thr = {lv: -at_level[lv] / alpha for lv in levels}
        steps = [(a, a + 1, thr[a + 1] - thr[a]) for a in levels if a + 1 in thr]
        if not steps:
            raise PairError(f"column {j}: no two adjacent levels read")
        res[j] = {"alpha": alpha, "t": [(lv, thr[lv]) for lv in levels], "t0": thr[0],
                  "lo": thr[-8] - thr[0], "hi": thr[8] - thr[0], "steps": steps}
    return res


def worst_trim(res):
    """(reach below level 0, reach above, largest step), each the worse of the two columns."""
    return (max(res[j]["lo"] for j in COLUMNS), min(res[j]["hi"] for j in COLUMNS),
            max(s for j in COLUMNS for _, _, s in res[j]["steps"]))


def column_gain(cols, plan, vo_at):
    """Gain error (%) of each column at each gain from its zero-contrast and full-scale slots:
    against the contrast that ext presents, (vmax - vmin) at the end of the signal reads less
    the same at the end of the reference reads (each just before its ca or cb pin falls), and
    against the contrast applied on the test row.  plan is [(gain, bits, contrast, read)] per
    slot after the readout's first, unread slot."""
    t = need(cols, "time")
    vos = strobe_vo(cols, len(plan) + 1, vo_at)
    ca_f, cb_f = falling(cols, "cav"), falling(cols, "cbv")
    ts = rising(cols, "clkv")
    reads = {}
    for k, (g, _, x, read) in enumerate(plan):
        if not read:
            continue
        lo, hi = ts[k], ts[k + 1]
        a = [e for e in ca_f if lo < e <= hi]
        b = [e for e in cb_f if lo < e <= hi]
        if len(a) != 2 or len(b) != 2:
            raise PairError(f"slot {k + 1}: {len(a)} ca and {len(b)} cb openings, 2 each expected")
        c_row = at(t, need(cols, "stepv"), b[0] + vo_at) - at(t, need(cols, "basev"), b[0] + vo_at)
        for j in COLUMNS:
            vx = [at(t, need(cols, f"vx{j}"), e + vo_at) for e in a]
            vn = [at(t, need(cols, f"vn{j}"), e + vo_at) for e in b]
            c_ext = (vx[0] - vn[0]) - (vx[1] - vn[1])
            reads.setdefault((g, j), []).append((x, c_ext, c_row, vos[k + 1][j]))
    res = {}
    for (g, j), rs in reads.items():
        if len(rs) != 2 or rs[0][0] == rs[1][0]:
            raise PairError(f"gain {g} column {j}: {len(rs)} reads, two contrasts needed")
        (_, e0, r0, v0), (_, e1, r1, v1) = sorted(rs)
        if e1 - e0 <= 0 or r1 - r0 <= 0:
            raise PairError(f"gain {g} column {j}: the contrast does not rise between the reads")
        res[(g, j)] = {"c_ext": e1 - e0, "c_row": r1 - r0, "vo0": v0, "vo1": v1,
                       "err_ext": 100 * ((v1 - v0) / (e1 - e0) / g - 1),
                       "err_row": 100 * ((v1 - v0) / (r1 - r0) / g - 1)}
    return res


def worst_gain(res):
    """{gain: the error against ext's contrast of larger magnitude of the two columns}."""
    out = {}
    for (g, _), r in res.items():
        if g not in out or abs(r["err_ext"]) > abs(out[g]):
            out[g] = r["err_ext"]
    return out
