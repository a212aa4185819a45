#!/usr/bin/env python3
"""How the level trim's scores rank de-emphasis x peaking against the model's margin.

For each lane of the logic bench's Slice (the bench's seed, offsets and skews) at one corner, at
the reset levels (MSB 2, LSB 3) and each combination of de-emphasis 0..3 and peaking 0..3 (16,
the joint search), the script takes:
    margin   the model's timing margin (model.ser.lane_margin, noise_v given, 2 mV: the slicers'
             alone, as the training's model) at the combination's best codes: the model's eye
             centre at it (Slice.eye_centre: PI code and thresholds)
    old      the trim's score in the RTL today (OpTrimEval): the smallest run of error-free
             threshold codes of the six slicers at the lane's PI code (rtl_score)
    new_d    a width-aware score, not in the RTL: the smaller of the smallest runs at the lane's
             code +- d (width_score with offset d), for each d of --offsets
    rtl      the RTL's score (rtl/tb/logic/trim_score.py trim_score: halving from T0's centres,
             here the centres at the reset codes at the lane's code, at the code -+ 3), computed
             when the rows are summarised (--from-json)
    quarter  new_d at the quarter points of the lane's PI run (d the offset of --offsets nearest
             a quarter of the run's length)
The lane's PI code is the one the PI pass before the trim finds: the model's eye centre at the
reset codes (level 2/3, de-emphasis 1, peaking 1), the nearest middle of a run to code 0.
For each score it prints, per lane, the combination it ranks first (the first of equals in the
search's order: de-emphasis 0..3, then peaking 1, 2, 3, 0, as the RTL's loops go) and the margin
there against the lane's best margin over the 16 (and the former coordinate search's choice by
the old score: de-emphasis at peaking 1 first, then peaking at that de-emphasis); then the sums over the lanes: the margin lost
against the best (UI), the lanes where the choice is the best's, and the rank correlation
(Spearman) of the score with the margin, mean over lanes.

With --levels DE PK it prints instead the RTL's score of each MSB level 0..4 (at LSB 3) and
each LSB level 0..4 (at MSB 2) at de-emphasis DE and peaking PK, at the lane's code, for each
lane (--ideal: zero offsets and skews): how flat the levels' scores lie about the reset codes.

Usage: tools/trim_score_rank.py --corner tt [--lanes 0 1 ..] [--offsets 2 3 4 5 6]
       [--noise-v 2e-3] [--json OUT]
       tools/trim_score_rank.py --corner tt --levels 0 1 [--ideal] [--lanes ..]
"""

import argparse
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import eye, params as mparams, rx, ser  # noqa: E402
from model.slice import ClosedEye, Slice  # noqa: E402

sys.path.insert(0, str(ROOT / "rtl" / "tb" / "logic"))
import trim_score as ts  # noqa: E402

# The scores on the model (noiseless runs of error-free threshold codes, model.eye.centre's
# definition, at the Slice's codes for the lane). The RTL measures its runs under the slicers'
# noise, whose 50 % points lie inside these runs by a fraction of a code.


def open_table(model, lane):
    """(6, 64, 32) booleans: slicer k of the lane error-free at PI code p and threshold code c
    (noiseless), at the lane's level, de-emphasis and peaking codes in the Slice now."""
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
    for k in range(rx.SLICERS):
        p, m = divmod(k, 3)
        ok[k] = eye.open_codes(v[p], decided[p], m, ladder.window(m) + model.offsets_v[lane][k])
    return ok


def smallest_run(ok, pi):
    """The smallest of the six slicers' runs (first to last open code + 1; 0 if none) at pi."""
    runs = []
    for k in range(ok.shape[0]):
        good = np.flatnonzero(ok[k, pi % rx.PI_CODES])
        runs.append(int(good[-1] - good[0] + 1) if good.size else 0)
    return min(runs)


def width_score(model, lane, pi, offset, ok=None):
    """The width-aware score (not the RTL's): the smaller of the smallest runs at PI codes
    pi - offset and pi + offset (mod 64). ok: the lane's open_table, if already made."""
    ok = open_table(model, lane) if ok is None else ok
    return min(smallest_run(ok, pi - offset), smallest_run(ok, pi + offset))


def rtl_score(model, lane, pi, ok=None):
    """The RTL's score today (OpTrimEval): the smallest run at the lane's PI code alone."""
    ok = open_table(model, lane) if ok is None else ok
    return smallest_run(ok, pi)


DE = (0, 1, 2, 3)
PK = (1, 2, 3, 0)            # the RTL's order from the reset code up


def ranks(x):
    order = np.argsort(np.argsort(x, kind="stable"), kind="stable")
    # average ranks of ties
    x = np.asarray(x, dtype=float)
    r = order.astype(float)
    for v in np.unique(x):
        idx = np.flatnonzero(x == v)
        r[idx] = r[idx].mean()
    return r


def spearman(a, b):
    ra, rb = ranks(a), ranks(b)
    if ra.std() == 0 or rb.std() == 0:
        return float("nan")
    return float(np.corrcoef(ra, rb)[0, 1])


def base_pi(model, lane, msb=2, lsb=3):
    """The lane's PI code before the trim and the length of its run of open PI codes: the model's
    eye centre at the reset codes (level 2/3, de-emphasis 1, peaking 1), the middle of a run
    nearest code 0."""
    model.set_codes(lane, msb, lsb, 1, 0, [16] * 6, peaking=1)
    ec = model.eye_centre(lane)
    i = min(range(len(ec.pi_alternatives)), key=lambda j: min(ec.pi_alternatives[j],
                                                              64 - ec.pi_alternatives[j]))
    return ec.pi_alternatives[i], ec.pi_runs[i][1]


def lane_rows(model, lane, offsets, noise_v, msb=2, lsb=3):
    base, _ = base_pi(model, lane, msb, lsb)
    rows = []
    for de in DE:
        for pk in PK:
            model.set_codes(lane, msb, lsb, de, base, [16] * 6, peaking=pk)
            ok = open_table(model, lane)
            row = {"de": de, "pk": pk, "old": rtl_score(model, lane, base, ok=ok)}
            for d in offsets:
                row[f"new_{d}"] = width_score(model, lane, base, offset=d, ok=ok)
            try:
                c = model.eye_centre(lane)
                pi = min(c.pi_alternatives, key=lambda x: min(abs(x - base), 64 - abs(x - base)))
                c = model.eye_centre(lane, pi=pi)
                model.set_codes(lane, msb, lsb, de, pi, list(c.thresholds), peaking=pk)
                row["margin"] = ser.lane_margin(model, lane, noise_v=noise_v)["margin_ui"]
                row["best_pi"] = pi
            except ClosedEye:
                row["margin"] = 0.0
                row["best_pi"] = None
            rows.append(row)
    return base, rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--lanes", type=int, nargs="+", default=list(range(8)))
    ap.add_argument("--offsets", type=int, nargs="+", default=[2, 3, 4, 5, 6])
    ap.add_argument("--noise-v", type=float, default=2e-3)
    ap.add_argument("--json", help="write the rows here")
    ap.add_argument("--from-json", nargs="+", help="summarise rows written before (no model runs)")
    ap.add_argument("--levels", type=int, nargs=2, metavar=("DE", "PK"),
                    help="the RTL's score of each MSB and LSB level at DE, PK")
    ap.add_argument("--ideal", action="store_true", help="with --levels: zero offsets and skews")
    args = ap.parse_args(argv)
    if args.levels:
        p = mparams.load(ROOT / "model" / "params" / f"{args.corner}.json")
        model = Slice(p, offset_sigma_v=0.0, skew=0.0) if args.ideal else Slice(p)
        de, pk = args.levels
        for lane in args.lanes:
            base, _ = base_pi(model, lane)
            cen = ts.centres(ts.open_table(model, lane), base)
            msb, lsb = [], []
            for code in range(5):
                model.set_codes(lane, code, 3, de, base, [16] * 6, peaking=pk)
                msb.append(ts.trim_score(model, lane, base, cen, joint=False))
                model.set_codes(lane, 2, code, de, base, [16] * 6, peaking=pk)
                lsb.append(ts.trim_score(model, lane, base, cen, joint=False))
            print(f"{args.corner} lane {lane} (PI {base}, de-emphasis {de}, peaking {pk}): MSB 0..4 "
                  f"{msb}, LSB 0..4 {lsb}")
        return 0
    if args.from_json:
        data = {}
        for f in args.from_json:
            data.update(json.loads(pathlib.Path(f).read_text())["lanes"])
    else:
        p = mparams.load(ROOT / "model" / "params" / f"{args.corner}.json")
        model = Slice(p)
        data = {}
        for lane in args.lanes:
            base, rows = lane_rows(model, lane, args.offsets, args.noise_v)
            data[str(lane)] = {"base_pi": base, "base_run": base_pi(model, lane)[1], "rows": rows}
            print(f"lane {lane} (PI {base}): " + "; ".join(
                f"de{r['de']} pk{r['pk']} old {r['old']} " +
                " ".join(f"n{d} {r[f'new_{d}']}" for d in args.offsets) +
                f" m {r['margin']:.3f}" for r in rows), flush=True)
        if args.json:
            pathlib.Path(args.json).write_text(json.dumps(
                {"corner": args.corner, "noise_v": args.noise_v, "lanes": data}, indent=1) + "\n")
    # the former search: de-emphasis 0..3 at the reset peaking code by the old score, then the
    # peaking codes at that de-emphasis (a coordinate search, the first of equals kept)
    lost, hits, picks = 0.0, 0, []
    for lane, d in sorted(data.items(), key=lambda kv: int(kv[0])):
        rows = d["rows"]
        best = max(r["margin"] for r in rows)
        de_rows = [r for r in rows if r["pk"] == 1]
        de = next(r for r in de_rows if r["old"] == max(x["old"] for x in de_rows))["de"]
        pk_rows = [r for r in rows if r["de"] == de]
        pick = next(r for r in pk_rows if r["old"] == max(x["old"] for x in pk_rows))
        lost += best - pick["margin"]
        hits += pick["margin"] >= best - 1e-9
        picks.append(f"L{lane} de{pick['de']}pk{pick['pk']} {pick['margin']:.3f}/{best:.3f}")
    print(f"old, coordinate search: margin lost {lost:.3f} UI over {len(data)} lanes, best chosen "
          f"on {hits}; " + ", ".join(picks))
    model = Slice(mparams.load(ROOT / "model" / "params" / f"{args.corner}.json"))
    for lane, d in data.items():
        lane = int(lane)
        d["base_run"] = base_pi(model, lane)[1]
        # the RTL's score (rtl/tb/logic/trim_score.py): halving from the centres at the reset
        # codes (T0's, here at the lane's code), at the lane's code -+ TRIM_PI_OFFSET
        cen = ts.centres(ts.open_table(model, lane), d["base_pi"])
        for r in d["rows"]:
            model.set_codes(lane, 2, 3, r["de"], d["base_pi"], [16] * 6, peaking=r["pk"])
            r["rtl"] = ts.trim_score(model, lane, d["base_pi"], cen)
    # the quarter points of the lane's PI run: offset run / 4, within the offsets computed
    offs = sorted(int(k[4:]) for k in next(iter(data.values()))["rows"][0] if k.startswith("new_"))
    for d in data.values():
        q = min(offs, key=lambda o: abs(o - d["base_run"] / 4.0))
        d["quarter_offset"] = q
        for r in d["rows"]:
            r["quarter"] = r[f"new_{q}"]
    print("quarter-point offsets (PI codes) by lane: " + ", ".join(
        f"L{lane} {d['quarter_offset']} (run {d['base_run']})"
        for lane, d in sorted(data.items(), key=lambda kv: int(kv[0]))))
    keys = ["rtl", "quarter", "old"] + sorted((k for k in next(iter(data.values()))["rows"][0] if k.startswith("new_")),
                            key=lambda k: int(k[4:]))
    for key in keys:
        lost, hits, rho, picks = 0.0, 0, [], []
        for lane, d in sorted(data.items(), key=lambda kv: int(kv[0])):
            rows = d["rows"]
            best = max(r["margin"] for r in rows)
            # the RTL searches de-emphasis 0 and 1 only (ebb_pkg TrimDeN)
            cand = [r for r in rows if r["de"] <= 1] if key == "rtl" else rows
            top = max(r[key] for r in cand)
            pick = next(r for r in cand if r[key] == top)           # the first of equals
            lost += best - pick["margin"]
            hits += pick["margin"] >= best - 1e-9
            rho.append(spearman([r[key] for r in rows], [r["margin"] for r in rows]))
            picks.append(f"L{lane} de{pick['de']}pk{pick['pk']} {pick['margin']:.3f}/{best:.3f}")
        print(f"{key:7s}: margin lost {lost:.3f} UI over {len(data)} lanes, best chosen on {hits}, "
              f"Spearman mean {np.nanmean(rho):.2f}; " + ", ".join(picks))
    return 0


if __name__ == "__main__":
    sys.exit(main())
