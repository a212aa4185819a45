#!/usr/bin/env python3
"""The margin's account on a parameter file (`make margin-account`; model/account.py).

    python3 tools/margin_account.py PARAMS [--corner C] [--workdir DIR] [--jobs N]
                                           [--trainings DIR] [--lane SEED:LANE | --lane worst-2mv]

What it runs, as the model bench runs it on its own parameter file (benches/lane_model.py):
the RTL's training on the model of 8 lanes of each of the bench's seeds (train_all, MODEL_SEEDS,
without the linear model's training, which the account does not read), their judge, the margin
row (model_figures: margin_ui, the worst seed's worst lane), then the account on that lane
(account_figures, whose last step must be the row's figure). --trainings DIR reads the
trainings' results (train_SEED.json of every seed) from DIR instead of running them; each must
have been trained on a file with the same contents as PARAMS. --lane SEED:LANE runs the account
on that lane of that seed's training instead (its last step is then that lane's margin, not the
row's); --lane worst-2mv on the lane whose margin at the trained codes at the slicers' 2 mV
alone (the account's step 7) is the smallest over every seed and lane (ser.margin of each
seed's trained Slice at 2 mV, the first seed and lane on a tie): where the 2 mV margin of the
product is. The corner's res_scale and cap_scale (the ideal step's channel) come from the corner
table of signoff/ebb_quad.limits.toml, by the parameter file's corner.

Prints the model bench's figures (margin_ui and the rest of model_figures, then account_N_NAME_ui
and cpu_account_s), the account's table, and the CPU seconds of the trainings, the margins and
the account. Exit 1 when something can't be computed (a step of the account names itself), 2 on
bad arguments.
"""

import argparse
import json
import os
import resource
import sys
import time
import tomllib
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
LIMITS = ROOT / "signoff" / "ebb_quad.limits.toml"


def cpu():
    k = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + k.ru_utime + k.ru_stime


def corner_scales(corner, path=LIMITS):
    """(res_scale, cap_scale) of a corner of the locked table's [[corner]] entries; ValueError
    when the corner or either scale is missing or not a number > 0."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: can't read the corner table: {error}") from None
    found = [c for c in table.get("corner", []) if c.get("name") == corner]
    if len(found) != 1:
        raise ValueError(f"{path}: {'no' if not found else 'more than one'} [[corner]] named {corner!r}")
    params = found[0].get("params", {})
    out = []
    for name in ("res_scale", "cap_scale"):
        v = params.get(name)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
            raise ValueError(f"{path}: corner {corner}: params.{name} is {v!r}, not a number > 0")
        out.append(float(v))
    return tuple(out)


def read_trainings(folder, seeds, params_path):
    """{"seeds": {seed: results}, "linear": None} from FOLDER/train_SEED.json; refuses a file
    missing or garbled, or a training on a parameter file whose contents are not PARAMS's."""
    want = Path(params_path).read_bytes()
    out = {}
    for seed in seeds:
        path = Path(folder) / f"train_{seed}.json"
        try:
            result = json.loads(path.read_text())
            trained_on = Path(result["params"])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ValueError(f"{path}: can't read the training's results: {error}") from None
        if not trained_on.is_file() or trained_on.read_bytes() != want:
            raise ValueError(f"{path}: trained on {trained_on}, whose contents are not {params_path}'s")
        out[seed] = dict(result, name=f"train_{seed}")
    return {"seeds": out, "linear": None}


def worst_at_2mv(p, trainings):
    """(seed, lane, margin_ui): the seed and lane of the smallest margin at the trained codes at
    the slicers' 2 mV alone (ser.margin of each seed's trained Slice, noise_v=2 mV, one cache for
    all the seeds), the first on a tie."""
    import lane_model
    from model import account, ser
    cache, found = {}, []
    for seed, result in trainings["seeds"].items():
        m = ser.margin(lane_model.trained_slice(p, result), noise_v=account.TRAIN_NOISE_V, cache=cache)
        print(f"account: seed {seed}: margin at 2 mV {m['margin_ui']:.6g} (lane {m['lane']}, slicer {m['slicer']})")
        found.append((m["margin_ui"], seed, m["lane"]))
    worst = min(range(len(found)), key=lambda i: (found[i][0], i))
    return found[worst][1], found[worst][2], found[worst][0]


def parse_lane(text):
    if text == "worst-2mv":
        return text
    seed, sep, lane = (text or "").rpartition(":")
    if not sep or not seed or not lane.isdigit():
        raise argparse.ArgumentTypeError(f"--lane wants SEED:LANE (e.g. slice-3:5) or worst-2mv, not {text!r}")
    return seed, int(lane)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("params")
    parser.add_argument("--corner", help="refuse a file of another corner")
    parser.add_argument("--workdir", default=None, help="the trainings' folder (default build/account/CORNER)")
    parser.add_argument("--jobs", type=int, default=2, help="trainings and margins at a time (one core each)")
    parser.add_argument("--trainings", help="read the trainings' results from this folder instead")
    parser.add_argument("--lane", type=parse_lane,
                        help="SEED:LANE, or worst-2mv: the account on that lane instead of the row's")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    import lane_model
    from lane_deck import BenchError
    from model import account, params as mparams
    start = cpu()
    try:
        path = Path(args.params).resolve()
        p = mparams.load(path, corner=args.corner)
        res_scale, cap_scale = corner_scales(p.corner)
        seeds = lane_model.MODEL_SEEDS
        lane_model.TRAIN_JOBS = args.jobs
        if args.trainings:
            trainings = read_trainings(args.trainings, seeds, path)
            results = list(trainings["seeds"].values())
            if not all("reference_pi" in row for r in results for row in r["lanes"]):
                lane_model.judge_trainings(p, results)
        else:
            folder = Path(args.workdir or ROOT / "build" / "account" / p.corner).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            trainings = lane_model.train_all(path, folder, False, seeds, linear=False)
        c_train = cpu()
        figures = lane_model.model_figures(p, trainings, path)
        c_margin = cpu()
        if args.lane == "worst-2mv":
            seed, lane, at_2mv = worst_at_2mv(p, trainings)
            print(f"account: the smallest margin at 2 mV: {at_2mv:.6g} UI, seed {seed}, lane {lane}")
        elif args.lane:
            seed, lane = args.lane
        if args.lane:
            if seed not in trainings["seeds"]:
                raise ValueError(f"--lane: no training of seed {seed!r} (seeds {', '.join(seeds)})")
            codes = lane_model.trained_codes(trainings["seeds"][seed], lane)
            t0 = time.process_time()
            steps = account.account(p, codes, seed=seed, lane=lane, res_scale=res_scale, cap_scale=cap_scale)
            print(f"account: seed {seed}, lane {lane} (chosen by --lane: its last step is that lane's margin, "
                  "not the row's)")
            for line in account.table_lines(steps, p.corner):
                print(f"account: {line}")
            extra = {s.figure: s.margin_ui for s in steps}
            extra["cpu_account_s"] = time.process_time() - t0
        else:
            extra = lane_model.account_figures(p, trainings, figures, res_scale, cap_scale, p.corner)
        c_end = cpu()
    except (account.AccountError, mparams.ParamsError, BenchError, ValueError, OSError) as error:
        print(f"margin account: {error}", file=sys.stderr)
        return 1
    print(f"params = {args.params} (corner {p.corner}, run {p.run or '?'}); res_scale {res_scale:g}, "
          f"cap_scale {cap_scale:g}")
    lane_model.print_figures(dict(figures, **extra),
                             ["margin_ui", "margin_median_ui", "margin_lane", "margin_slicer", "noise_peaking",
                              "noise_ctle_mv", "noise_total_mv"] + list(extra))
    print(f"margin_seed = {figures['margin_seed']}")
    print(f"cpu_trainings_s = {c_train - start:.1f}; cpu_margins_s = {c_margin - c_train:.1f}; "
          f"cpu_account_total_s = {c_end - c_margin:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
