#!/usr/bin/env python3
"""The model's eyes at the codes that trainings chose: cut threshold runs, eye heights, PI runs.

For each training results file (rtl/tb/logic/run.py --train ... --json FILE; the file names its
parameter file, seed and --ideal), the script builds the Slice that the training ran on (the same
seed, offsets and skews; the training's noise) and, lane by lane at the trained level,
de-emphasis, peaking and PI codes, takes the model's noiseless error-free threshold codes of each
slicer (model.eye.centre's definition: every symbol of the lane's PRBS7 decided right, with the
slicer's offset, skew and neighbour) and prints:
    runs         each slicer's run of error-free codes at the trained PI code (first..last)
    cut          slicers whose run reaches code 0 or 31 (its centre is then not the sub-eye's)
    height       the smallest run of the six, codes (the eye height that the final threshold pass
                 measures)
    pi_run       the length of the model's run of PI codes where all six slicers are open that
                 holds the trained code (0 when the trained code is not open), codes
    err_here     the trained thresholds' largest distance from the middle of those runs
    beyond_mv    the largest distance (mV) by which a cut slicer's sub-eye (its opening at the
                 trained PI code, noiseless) goes on beyond the end of its threshold window
and a summary a file: cut runs (slicers, lanes), the smallest height and PI run of its lanes.
Noiseless figures of the model; the training measures under the slicers' noise, whose 50 % points
lie inside these runs by a fraction of a code.

Usage: tools/train_eye_counts.py FILE.json [FILE.json ...] [--lanes]
"""

import argparse
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import eye, rx  # noqa: E402
from model import params as mparams  # noqa: E402
from model.slice import Slice  # noqa: E402


def slice_of(res):
    """The Slice a training ran on, from its results (params, seed, ideal)."""
    from rtl.tb.logic import bench
    p = mparams.load(res["params"])
    seed = res.get("seed", "slice")
    if res.get("ideal"):
        return Slice(p, seed=seed, offset_sigma_v=0.0, skew=0.0, noise_v=bench.TRAIN_NOISE_V)
    return Slice(p, seed=seed, noise_v=bench.TRAIN_NOISE_V)


def open_table(model, lane):
    """(6, 64, 32) booleans: slicer k error-free at PI code p, threshold code c (noiseless),
    at the lane's current level, de-emphasis and peaking codes; model.eye.centre's computation."""
    _, _, xstep = model.stage(lane)
    steps, pads = model.steps_of(lane)
    clock, ladder = model.clock, model.ladder
    te, to = clock.instants(np.arange(rx.PI_CODES))
    taus = np.concatenate((te, to)) - model.skew_s[lane]
    pattern = model._pattern("lane")
    v = eye.slot_samples(steps, model._levels(lane), pattern, taus, clock.ui_s,
                         xstep if model.neighbour else None, model._xlevels(lane),
                         pads).reshape(2, rx.PI_CODES, -1)
    period = len(pattern)
    q = np.arange(period)
    lags = eye.lag(steps, taus, clock.ui_s).reshape(2, rx.PI_CODES)
    decided = np.asarray(pattern)[(q[None, None, :] - lags[:, :, None]) % period]
    ok = np.zeros((rx.SLICERS, rx.PI_CODES, rx.THRESHOLD_CODES), dtype=bool)
    beyond = np.zeros((rx.SLICERS, rx.PI_CODES, 2))
    for k in range(rx.SLICERS):
        p, m = divmod(k, 3)
        window = ladder.window(m) + model.decision_offsets_v[lane][k]
        ok[k] = eye.open_codes(v[p], decided[p], m, window)
        # the sub-eye's opening (V) against the window's ends: how far it goes on below code 0
        # and above code 31 (0 where it ends inside)
        upper = np.where(decided[p] > m, v[p], np.inf).min(axis=-1)
        lower = np.where(decided[p] <= m, v[p], -np.inf).max(axis=-1)
        beyond[k, :, 0] = np.where(upper > lower, np.clip(window[0] - lower, 0, None), 0)
        beyond[k, :, 1] = np.where(upper > lower, np.clip(upper - window[-1], 0, None), 0)
    return ok, beyond


def pi_run_at(ok, pi):
    """Length of the circular run of PI codes, all six slicers open, that holds pi (0 if shut)."""
    allopen = ok.any(axis=-1).all(axis=0)
    n = allopen.size
    if not allopen[pi]:
        return 0
    if allopen.all():
        return n
    length = 1
    for step in (1, -1):
        p = (pi + step) % n
        while allopen[p]:
            length += 1
            p = (p + step) % n
    return length


def lane_figures(model, out):
    lane = out["lane"]
    model.set_codes(lane, out["msb"], out["lsb"], out["deemph"], out["pi"], out["thresholds"],
                    peaking=out["peaking"])
    ok, beyond = open_table(model, lane)
    runs = []
    for k in range(rx.SLICERS):
        good = np.flatnonzero(ok[k, out["pi"]])
        runs.append((int(good[0]), int(good[-1])) if good.size else None)
    cut = [k for k, r in enumerate(runs) if r is not None and (r[0] == 0 or r[1] == 31)]
    heights = [0 if r is None else r[1] - r[0] + 1 for r in runs]
    mids = [None if r is None else (r[0] + r[1]) // 2 for r in runs]
    err = max((abs(a - b) for a, b in zip(out["thresholds"], mids) if b is not None), default=None)
    past = [1e3 * float(beyond[k, out["pi"]].max()) for k in cut]
    return {"lane": lane, "pi": out["pi"], "runs": runs, "cut": cut, "height": min(heights),
            "beyond_mv": max(past, default=0.0),
            "pi_run": pi_run_at(ok, out["pi"]), "err_here": err}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("files", nargs="+")
    ap.add_argument("--lanes", action="store_true", help="a line a lane")
    args = ap.parse_args(argv)
    for f in args.files:
        res = json.loads(pathlib.Path(f).read_text())
        if "lanes" not in res or "params" not in res:
            raise SystemExit(f"{f}: no training results (lanes, params)")
        model = slice_of(res)
        figs = [lane_figures(model, o) for o in res["lanes"]]
        for g in figs if args.lanes else []:
            print(f"  lane {g['lane']} PI {g['pi']} runs {g['runs']} cut {g['cut']} height "
                  f"{g['height']} pi_run {g['pi_run']} err_here {g['err_here']} beyond "
                  f"{g['beyond_mv']:.1f} mV")
        ncut = sum(len(g["cut"]) for g in figs)
        lanes_cut = sum(1 for g in figs if g["cut"])
        print(f"{f}: corner {res.get('corner')} seed {res.get('seed')} ideal {res.get('ideal')}: "
              f"cut runs {ncut} of {6 * len(figs)} slicers on {lanes_cut} of {len(figs)} lanes; "
              f"smallest height {min(g['height'] for g in figs)} codes (lanes "
              f"{[g['height'] for g in figs]}); smallest PI run {min(g['pi_run'] for g in figs)} "
              f"codes (lanes {[g['pi_run'] for g in figs]}); largest err_here "
              f"{max(g['err_here'] for g in figs if g['err_here'] is not None)}; a cut sub-eye "
              f"goes on beyond its window by up to {max(g['beyond_mv'] for g in figs):.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
