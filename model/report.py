#!/usr/bin/env python3
"""The model's figures from a parameter file, printed as `name = value` lines.

    python3 model/report.py PARAMS [--corner C] [--codes CODES.json]

- margin_ui: at the trained codes, the smaller distance (UI) from each slicer's sampling instant
  (the real phase of the trained PI code, plus the aperture, less the lane's skew) to where the
  estimated symbol error rate crosses 1e-12, worst over sub-eyes, slicers and lanes
  (model.ser.margin); margin_lane, margin_slicer, margin_side say where.
- margin_linear_ui: the same with linear levels (the plane through the end points of the slicer
  input's levels, the table through the receive CTLE's static curve) and ideal 3.906 ps PI
  steps, at the same codes: the statistical-eye flow's assumptions.
- noise_ctle_mv, noise_total_mv: at the margin lane's peaking code, the receive equaliser's
  output noise (the parameter file's ctle.codes[i].noise) and the noise at the decision point
  that the margin used (the root sum of squares of it and the slicers' 2 mV, rx.decision_noise_v).
- linear_ceiling_height_mv, linear_ceiling_width_ui, linear_ceiling_deemph: the best smallest
  sub-eye at the slicer input over de-emphasis codes with linear levels
  (model.eye.linear_ceiling), PRBS7, no crosstalk, thresholds at each sub-eye's middle, width
  at +-15 mV.
- neighbour_rank (1 = worst of 127), neighbour_worst_alignment, neighbour_worst_height_mv,
  neighbour_bench_height_mv, neighbour_quiet_height_mv: the lane bench's alignment of the
  neighbour's PRBS7 among all 127 (model.eye.neighbour_alignment) at the level codes.
- lane_subeye_height_mv, lane_subeye_width_ui: the model's noiseless sub-eyes of the lane bench's
  own run (benches/lane.py's symbol sequence, neighbour and lane 0's codes, as it measures them;
  model.eye.lane_eye), for the comparison with the transistor lane.
- cpu_s: the CPU seconds of this report.

Trained codes: CODES.json {"lanes": [{"msb", "lsb", "deemph", "pi", "thresholds": [6], "peaking"},
...]} (8 lanes, e.g. written from the logic's training; every key needed); without it, every
lane at the logic's reset level, de-emphasis and peaking codes (NOMINAL: 2/3, 1, 1) with the PI
and threshold codes of the model's eye centre (Slice.eye_centre). The linear ceiling, the
neighbour's ranking and the lane bench's eye are at lane 0's codes. The 8-lane Slice is the default one (seed "slice": 11 mV offsets,
10 ps rms skews); noise at each decision the front end's at the lane's peaking code (the
slicers' 2 mV rms and the equaliser's, root sum of squares), jitter 1 ps rms on data and on WCK.
Error rates are estimates.
"""

import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import argparse        # noqa: E402
import importlib.util  # noqa: E402
import json            # noqa: E402
import sys             # noqa: E402
import time            # noqa: E402
import tomllib         # noqa: E402
from pathlib import Path   # noqa: E402

import numpy as np     # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import eye, params, ser, tx     # noqa: E402
from model.slice import Slice              # noqa: E402

LANE_BENCH = ROOT / "benches" / "lane.py"
# The logic's reset codes (the register block's, which the logic bench's registers case reads
# back): level 2/3, de-emphasis 1, PI 0, thresholds 16, the receive equaliser's peaking 1.
NOMINAL = {"msb": 2, "lsb": 3, "deemph": 1, "pi": 0, "thresholds": [16] * 6, "peaking": 1}


CODE_KEYS = ("msb", "lsb", "deemph", "pi", "thresholds", "peaking")


def read_codes(path, lanes):
    """Trained codes from a JSON file: a list of `lanes` dicts (msb, lsb, deemph, pi, thresholds,
    peaking); a lane without one of them is refused."""
    try:
        data = json.loads(Path(path).read_text())
        rows = data["lanes"]
        if len(rows) != lanes:
            raise ValueError(f"{len(rows)} lanes, not {lanes}")
        return [{k: row[k] for k in CODE_KEYS} for row in rows]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: can't read the trained codes: {error}") from None


def lane_bench_sequences():
    """(lane symbols, neighbour symbols, first PRBS index) of benches/lane.py's main run."""
    spec = importlib.util.spec_from_file_location("lane_bench", LANE_BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    lane, neighbour, first, _ = bench.sequences(prbs=True)
    return np.asarray(lane), np.asarray(neighbour), int(first)


def figures(p, codes=None, corner=None):
    """{name: value} of the report (see the module's docstring)."""
    start = time.process_time()
    hand = dict(NOMINAL)
    model = Slice(p)
    if codes is None:
        for lane in range(model.lanes):
            model.set_codes(lane, hand["msb"], hand["lsb"], hand["deemph"], 0, [16] * 6, hand["peaking"])
            c = model.eye_centre(lane)
            model.set_codes(lane, hand["msb"], hand["lsb"], hand["deemph"], c.pi, c.thresholds, hand["peaking"])
        ideal = Slice(p, offset_sigma_v=0.0, skew=0.0, noise=False)
        ideal.set_codes(0, hand["msb"], hand["lsb"], hand["deemph"], 0, [16] * 6, hand["peaking"])
        c = ideal.eye_centre(0)
        hand.update(pi=c.pi, thresholds=list(c.thresholds))
    else:
        hand = dict(codes[0])
        for lane, c in enumerate(codes):
            model.set_codes(lane, c["msb"], c["lsb"], c["deemph"], c["pi"], c["thresholds"], c["peaking"])
    out = {}
    real, linear = ser.margin(model), ser.margin(model, linear=True)
    out.update(margin_ui=real["margin_ui"], margin_lane=real["lane"], margin_slicer=real["slicer"],
               margin_side=real["side"], margin_linear_ui=linear["margin_ui"])
    k = model.codes[real["lane"]]["peaking"]
    out.update(noise_ctle_mv=p.ctle[k].noise_v * 1e3,
               noise_total_mv=real["per_lane"][real["lane"]]["noise_v"] * 1e3)
    ceiling = eye.linear_ceiling(p, hand["msb"], hand["lsb"], peaking=hand["peaking"])
    out.update(linear_ceiling_height_mv=ceiling["height_v"] * 1e3, linear_ceiling_width_ui=ceiling["width_ui"],
               linear_ceiling_deemph=ceiling["deemph"])
    align = eye.neighbour_alignment(p, hand["msb"], hand["lsb"], hand["deemph"], peaking=hand["peaking"])
    out.update(neighbour_rank=align["rank"], neighbour_worst_alignment=align["worst"],
               neighbour_worst_height_mv=align["worst_height_v"] * 1e3,
               neighbour_bench_height_mv=align["bench_height_v"] * 1e3,
               neighbour_quiet_height_mv=align["quiet_height_v"] * 1e3)
    lane, neighbour, first = lane_bench_sequences()
    bench_eye = eye.lane_eye(p, lane, hand["msb"], hand["lsb"], hand["deemph"], hand["pi"], hand["thresholds"],
                             first=first, neighbour=neighbour / 3.0 * tx.NEIGHBOUR_EMF_V, peaking=hand["peaking"])
    out.update(lane_subeye_height_mv=bench_eye["height_v"] * 1e3, lane_subeye_width_ui=bench_eye["width_ui"])
    out["cpu_s"] = time.process_time() - start
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("params")
    parser.add_argument("--corner", help="refuse a file of another corner")
    parser.add_argument("--codes", help="trained codes (JSON), else the model's eye centres")
    args = parser.parse_args()
    try:
        p = params.load(args.params, corner=args.corner)
        codes = read_codes(args.codes, 8) if args.codes else None
        out = figures(p, codes, args.corner or p.corner)
    except (params.ParamsError, ValueError, OSError) as error:
        print(f"model report: {error}", file=sys.stderr)
        return 1
    print(f"params = {args.params} (corner {p.corner}, generator {p.generator or '?'}, run {p.run or '?'})")
    for name, value in out.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
