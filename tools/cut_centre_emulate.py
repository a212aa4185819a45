#!/usr/bin/env python3
"""The final threshold pass (T3) emulated on the model, for the centre of a run cut by the code
range: the figures behind ebb_pkg's CutRunH0 .. CutRunH2 and CutWholeMargin.

For each training results file (rtl/tb/logic/run.py --train ... --json FILE, or a logic case's
JSON; both hold each lane's trained codes and the judge's reference_thresholds), the script
builds the Slice that the training ran on (tools/train_eye_counts.slice_of) and, lane by lane at
the trained level, de-emphasis, peaking and PI codes, each slicer's probability that a probe of
32 words (256 symbols: the lane's PRBS7 of 127 symbols, each about 256/127 times) is clean at
threshold code c, under the decision noise of the Slice (Gaussian, independent a decision):
    P(c) = prod over the pattern's symbols q of Phi(d_q(c) / sigma) ** (256 / 127),
d_q(c) the distance of the noiseless sample from the threshold on the side of the right decision.
The codes run past 0 .. 31 on the ladder's end steps (model.centre.threshold_volts) for the
continued run, where P >= 1/2 (`ext`). From P:
    TF   each edge where P crosses 1/2 within 0 .. 31 (the grid and halving, taken as exact);
    T3   the ladders of the RTL (LadderSteps 7 from LadderReach 3 outside TF's edge, held at the
         other edge), either the expected edges (each probe's chance of being shut summed,
         rounded half up) or draws of every probe (--draws N, one random stream, seed 1);
    centre  bench.t3_centre_half_codes of the six T3 runs (the RTL's rule; --heights, --margin),
         its threshold the centre // 2, against the reference threshold of the results file.
Printed a file: the largest error of the expected edges' thresholds and, with --draws, the mean
over the draws of each training's largest error and the share of slicers more than a code off;
the same for the middle of each run (the RTL before the change). --heights-of-cut prints the
medians of the continued runs' heights of the slicers whose run in 0 .. 31 is cut, by sub-eye
and corner. --search H0s H1s H2s M: the sums over the files of each training's largest error
(expected edges) for every combination of heights in the ranges a..b and margin values.

Usage: tools/cut_centre_emulate.py FILE.json [FILE.json ...] [--heights 27,30,25] [--margin 3]
       [--draws N] [--heights-of-cut] [--search 22..32 22..32 22..32 none,2,3,4]
"""

import argparse
import itertools
import json
import pathlib
import sys

import numpy as np
from scipy.special import ndtr

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "rtl" / "tb" / "logic"))

import bench  # noqa: E402
from model import eye, rx  # noqa: E402
from model.centre import threshold_volts  # noqa: E402

CODES = 32
EXT = np.arange(-24, CODES + 24)       # the continued codes
PROBE_SYMBOLS = 256                    # a probe's window: 32 words of 8 symbols
LADDER_STEPS = 7                       # ebb_pkg LadderSteps
LADDER_REACH = 3                       # ebb_pkg LadderReach


class EmulateError(Exception):
    pass


def clean_probability(v, decided, m, thresholds, sigma):
    """P(a probe is clean) at each threshold (V): v (..., q) the noiseless samples at the
    slicer's instant, decided (..., q) the decided symbols, m the sub-eye (a slicer's decision is
    symbol > m), sigma the decision noise (V rms). Returns (..., len(thresholds))."""
    if not sigma > 0:
        raise EmulateError(f"the decision noise must be > 0 V, not {sigma!r}")
    v = np.asarray(v, dtype=float)
    period = v.shape[-1]
    up = np.asarray(decided)[..., None] > m
    d = np.where(up, v[..., None] - thresholds, thresholds - v[..., None])
    lp = np.log(np.clip(ndtr(d / sigma), 1e-300, 1.0)).sum(axis=-2) * (PROBE_SYMBOLS / period)
    return np.exp(lp)


def half_run(p):
    """(first, last) index where p >= 1/2 (the outermost ones), or None."""
    good = np.flatnonzero(np.asarray(p) >= 0.5)
    return None if not good.size else (int(good[0]), int(good[-1]))


def ladders(p, lo_tf, hi_tf, u=None):
    """T3's edges (lo, hi) from TF's (lo_tf, hi_tf) on the probabilities p (32 codes): the lower
    ladder from LADDER_REACH codes below lo_tf up, held at hi_tf; the upper from LADDER_REACH
    above hi_tf down, held at the new lo. u: None for the expected edges (the sum of each
    probe's chance of being shut, rounded at the end), else 2 * LADDER_STEPS uniform draws (a
    probe is open when its draw is below p)."""
    p = np.asarray(p, dtype=float)
    if p.shape != (CODES,) or not 0 <= lo_tf <= hi_tf < CODES:
        raise EmulateError(f"32 probabilities and TF's edges 0 <= lo <= hi <= 31 needed, not "
                           f"{p.shape}, {lo_tf}, {hi_tf}")

    def shut(i, th):
        return (1.0 - p[th]) if u is None else float(not u[i] < p[th])

    start = max(lo_tf - LADDER_REACH, 0)
    lo, th = float(start), start
    for i in range(LADDER_STEPS):
        lo = min(lo + shut(i, th), 31.0)
        if i < LADDER_STEPS - 1 and th < hi_tf:
            th += 1
    lo = int(np.floor(lo + 0.5))
    start = min(hi_tf + LADDER_REACH, CODES - 1)
    hi, th = float(start), start
    for i in range(LADDER_STEPS):
        hi = max(hi - shut(LADDER_STEPS + i, th), 0.0)
        if i < LADDER_STEPS - 1 and th > lo:
            th -= 1
    return lo, int(np.floor(hi + 0.5))


def lane_tables(model, out):
    """Each slicer's clean probability on the continued codes (6, len(EXT)) at the lane's
    trained codes and PI code."""
    lane = out["lane"]
    model.set_codes(lane, out["msb"], out["lsb"], out["deemph"], out["pi"], out["thresholds"],
                    peaking=out["peaking"])
    _, _, xstep = model.stage(lane)
    steps, pads = model.steps_of(lane)
    clock = model.clock
    te, to = clock.instants(np.array([out["pi"]]))
    taus = np.concatenate((te, to)) - model.skew_s[lane]
    pattern = model._pattern("lane")
    v = eye.slot_samples(steps, model._levels(lane), pattern, taus, clock.ui_s,
                         xstep if model.neighbour else None, model._xlevels(lane),
                         pads).reshape(2, -1)
    q = np.arange(len(pattern))
    lags = eye.lag(steps, taus, clock.ui_s).reshape(2)
    decided = np.asarray(pattern)[(q[None, :] - lags[:, None]) % len(pattern)]
    sigma = model.decision_noise_v(lane)
    table = np.zeros((rx.SLICERS, EXT.size))
    for k in range(rx.SLICERS):
        p, m = divmod(k, 3)
        th = threshold_volts(model.ladder, k, EXT) + model.decision_offsets_v[lane][k]
        table[k] = clean_probability(v[p], decided[p], m, th, sigma)
    return table


def slicer_rows(files):
    """A row a slicer of every done lane: file, corner, lane, k, p (32 probabilities), tf, ext,
    ref (the judge's reference threshold)."""
    import train_eye_counts
    rows = []
    for f in files:
        res = json.loads(pathlib.Path(f).read_text())
        if "lanes" not in res or "params" not in res:
            raise EmulateError(f"{f}: no training results (lanes, params)")
        model = train_eye_counts.slice_of(res)
        corner = res.get("corner") or pathlib.Path(res["params"]).stem
        for out in res["lanes"]:
            if not out.get("done") or "reference_thresholds" not in out:
                raise EmulateError(f"{f}: lane {out.get('lane')} not done or not judged")
            table = lane_tables(model, out)
            off = -int(EXT[0])
            for k in range(rx.SLICERS):
                p = table[k, off:off + CODES]
                tf = half_run(p)
                ext = half_run(table[k])
                rows.append({"file": str(f), "corner": corner, "lane": out["lane"], "k": k,
                             "p": p, "tf": tf, "ref": out["reference_thresholds"][k],
                             "ext": None if ext is None else (ext[0] - off, ext[1] - off)})
    return rows


def lanes_of(rows):
    lanes = {}
    for r in rows:
        lanes.setdefault((r["file"], r["lane"]), {})[r["k"]] = r
    return lanes


def kind(runs, k):
    """How T3 centres slicer k's run: 'whole' (cut at neither end, or at both), 'partner' (cut
    at one end, the partner's run whole), 'constant' (cut at one end, the partner's cut too),
    'none' (no run)."""
    def cut(r):
        return r[0] == 0 or r[1] == CODES - 1
    r, p = runs[k], runs[(k + 3) % rx.SLICERS]
    if r is None:
        return "none"
    if not cut(r) or (r[0] == 0 and r[1] == CODES - 1):
        return "whole"
    return "partner" if p is not None and not cut(p) else "constant"


def errors(lanes, heights, margin, rng=None, mid=False, kinds=None):
    """{file: largest threshold error}, and (slicers more than a code off, slicers) over the
    lanes; T3's edges expected (rng None) or drawn. kinds: a dict to count (kind, off) in, off
    True for a slicer more than a code off."""
    worst, off, n = {}, 0, 0
    for (f, _), ln in lanes.items():
        runs = []
        for k in range(rx.SLICERS):
            r = ln[k]
            if r["tf"] is None:
                runs.append(None)
                continue
            lo, hi = ladders(r["p"], *r["tf"], u=None if rng is None else rng.random(2 * LADDER_STEPS))
            runs.append((lo, hi) if lo <= hi else None)
        if mid:
            centres = [None if r is None else r[0] + r[1] for r in runs]
        else:
            centres = bench.t3_centre_half_codes(runs, heights, 99 if margin is None else margin)
        for k in range(rx.SLICERS):
            e = 16 if centres[k] is None else centres[k] // 2
            err = abs(e - ln[k]["ref"])
            worst[f] = max(worst.get(f, 0), err)
            off += err > 1
            n += 1
            if kinds is not None:
                key = (kind(runs, k), err > 1)
                kinds[key] = kinds.get(key, 0) + 1
    return worst, off, n


def heights_of_cut(rows):
    """Medians of the continued runs' heights of the slicers whose TF run is cut, by sub-eye,
    over all rows and by corner."""
    out = {}
    for m in range(3):
        hs = [r["ext"][1] - r["ext"][0] + 1 for r in rows if r["k"] % 3 == m and r["tf"] and
              r["ext"] and (r["tf"][0] == 0 or r["tf"][1] == CODES - 1)]
        out[("all", m)] = (float(np.median(hs)) if hs else None, len(hs))
        for c in sorted({r["corner"] for r in rows}):
            hc = [r["ext"][1] - r["ext"][0] + 1 for r in rows if r["corner"] == c and
                  r["k"] % 3 == m and r["tf"] and r["ext"] and (r["tf"][0] == 0 or r["tf"][1] == 31)]
            out[(c, m)] = (float(np.median(hc)) if hc else None, len(hc))
    return out


def span(text):
    a, b = text.split("..")
    return range(int(a), int(b) + 1)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("files", nargs="+")
    ap.add_argument("--heights", default=",".join(map(str, bench.CUT_RUN_HEIGHTS)))
    ap.add_argument("--margin", default=str(bench.CUT_WHOLE_MARGIN), help="a number or none")
    ap.add_argument("--draws", type=int, default=0)
    ap.add_argument("--heights-of-cut", action="store_true")
    ap.add_argument("--search", nargs=4, metavar=("H0", "H1", "H2", "MARGINS"))
    args = ap.parse_args(argv)
    heights = tuple(int(v) for v in args.heights.split(","))
    if len(heights) != 3:
        raise SystemExit("--heights: three heights, low, middle, high")
    margin = None if args.margin == "none" else int(args.margin)
    rows = slicer_rows(args.files)
    lanes = lanes_of(rows)
    files = sorted({r["file"] for r in rows})
    if args.heights_of_cut:
        for key, (med, n) in sorted(heights_of_cut(rows).items(), key=str):
            print(f"continued run of the cut slicers, {key[0]} sub-eye {key[1]}: median {med} codes ({n})")
    for label, kw in (("middle of the run", {"mid": True}), (f"heights {heights} margin {margin}", {})):
        worst, off, n = errors(lanes, heights, margin, **kw)
        print(f"{label}: expected edges, largest error a file {[worst[f] for f in files]}, "
              f"{off} of {n} slicers more than a code off")
        if args.draws:
            rng = np.random.default_rng(1)
            ws, offs, kinds = [], 0, {}
            for _ in range(args.draws):
                w, o, _ = errors(lanes, heights, margin, rng=rng, kinds=kinds, **kw)
                ws.append([w[f] for f in files])
                offs += o
            ws = np.array(ws)
            print(f"{label}: {args.draws} draws, mean largest error a file "
                  f"{np.round(ws.mean(axis=0), 2).tolist()}, mean {ws.mean():.2f}, share more than "
                  f"a code off {offs / (args.draws * n):.3f}")
            for kd in ("whole", "partner", "constant", "none"):
                tot = kinds.get((kd, False), 0) + kinds.get((kd, True), 0)
                if tot:
                    print(f"{label}: {args.draws} draws, runs {kd}: {tot} slicers, "
                          f"{kinds.get((kd, True), 0) / tot:.3f} more than a code off")
    print("files:", [pathlib.Path(f).name for f in files])
    if args.search:
        margins = [None if v == "none" else int(v) for v in args.search[3].split(",")]
        found = []
        for h in itertools.product(span(args.search[0]), span(args.search[1]), span(args.search[2])):
            for mg in margins:
                worst, off, _ = errors(lanes, h, mg)
                found.append((sum(worst.values()), off, h, mg))
        found.sort(key=lambda x: (x[0], x[1]))
        for s, o, h, mg in found[:8]:
            print(f"search: heights {h} margin {mg}: sum of largest errors {s}, {o} slicers more than a code off")
    return 0


if __name__ == "__main__":
    sys.exit(main())
