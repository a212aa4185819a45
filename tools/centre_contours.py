#!/usr/bin/env python3
"""The model's windows at shallower contours than 1e-12, at a training's codes: where each
slicer's window of error rate <= 1e-k lies (its middle, in threshold codes continued past
0 .. 31) and how high it is, for k in --ks, over the 8 lanes of a training's results.

It reads a parameter file and a training's results JSON (rtl/tb/logic/run.py --train, or a
model bench run's train_SEED.json: each lane's codes and reference_pi), builds the training's
Slice (its seed, the slicers' 2 mV alone, as the training and its judge), and calls
model.centre.ser_centre at each lane's reference PI code with target_k = k. Prints one line a
lane and contour (the middles) and one line a contour (heights and how many windows reach past
code 0 or 31).

  python3 tools/centre_contours.py PARAMS TRAIN_JSON [--ks 12,3,2]
"""

import argparse
import json
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import centre, params as mparams  # noqa: E402
from model.rx import SLICER_NOISE_V  # noqa: E402
from model.slice import Slice  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("params")
    ap.add_argument("train_json")
    ap.add_argument("--ks", default="12,3,2", help="contours 1e-k, comma-separated")
    a = ap.parse_args(argv)
    ks = [int(k) for k in a.ks.split(",") if k.strip()]
    if not ks:
        sys.exit("no contour given")
    p = mparams.load(a.params)
    res = json.loads(pathlib.Path(a.train_json).read_text())
    lanes = res.get("lanes")
    if not lanes or any("reference_pi" not in o for o in lanes):
        sys.exit(f"{a.train_json}: no lanes with a reference_pi (a judged training's results)")
    m = Slice(p, seed=res.get("seed", "slice"), noise_v=SLICER_NOISE_V)
    for o in lanes:
        m.set_codes(o["lane"], o["msb"], o["lsb"], o["deemph"], o["pi"], o["thresholds"],
                    peaking=o["peaking"])
    cache, heights, cut = {}, {k: [] for k in ks}, {k: 0 for k in ks}
    for o in lanes:
        print(f"lane {o['lane']}: trained {o['thresholds']}")
        for k in ks:
            c = centre.ser_centre(m, o["lane"], pi=o["reference_pi"], cache=cache, target_k=k)
            print(f"  1e-{k}: middles {[h / 2 for h in c.half_codes]}")
            for lo, hi in c.windows:
                heights[k].append(hi - lo + 1)
                cut[k] += int(lo < 0 or hi > 31)
    for k in ks:
        h = np.array(heights[k])
        print(f"1e-{k}: heights min {h.min()}, median {np.median(h):g}, max {h.max()} codes; "
              f"past code 0 or 31: {cut[k]} of {h.size}")


if __name__ == "__main__":
    main()
