#!/usr/bin/env python3
"""The runs behind the model's eye centre on the margin's criterion (docs/runs.md, "The model's
eye centre on the margin's criterion, the margin over seeds and the linear flow's own centre
(2026-12-20)"), on parameter files, without the characterisation:

  python3 tools/centre_runs.py model-part PARAMS FOLDER [--reuse | --one [--no-linear]]
      the model bench's model part (benches/lane_model.py train_all, then model_figures): the
      trainings on the 8 seeds and the linear model, 3 at a time, their judge, the margins; the
      figures as name = value lines and the CPU of each half. --reuse: the trainings' results
      already in FOLDER (the margins alone); --one: the first seed alone and the linear model
      (the bench's points at a wire scale other than 1), --no-linear without it.
  python3 tools/centre_runs.py judge PARAMS FOLDER
      benches/lane_model.py judge_trainings again on a model part's results in FOLDER: its CPU,
      and every lane's centre against the one in the results.
  python3 tools/centre_runs.py grid PARAMS TRAIN_JSON
      the centre on model.centre's 2 ps grid against the margin's 0.5 ps (kernel 0.05 ps) at the
      training's codes, lanes 0, 2, 3: the centres, the error rates' largest difference in
      decades between 1e-14 and 1e-2, the window ends at 1e-12 that differ.
  python3 tools/centre_runs.py margins-2mv CORNER REAL_JSON LINEAR_JSON
      at the slicers' 2 mV alone: the margin at the real training's codes, the linear flow's
      margin (ser.margin linear=True) at the linear model's training's codes, and the former
      reading (linear=True at the real training's codes).

BLAS on one thread (set before numpy is imported). Prints; writes nothing but what the
trainings write in FOLDER.
"""

import json
import os
import resource
import sys
import time
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]


def cpu():
    k = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + k.ru_utime + k.ru_stime


def model_part(path, folder, reuse=False, one=False):
    import lane_model
    from model import params as mp
    folder.mkdir(parents=True, exist_ok=True)
    c0, w0 = cpu(), time.time()
    if reuse:
        seeds = lane_model.MODEL_SEEDS
        res = {"seeds": {s: json.loads((folder / f"train_{s}.json").read_text()) for s in seeds},
               "linear": json.loads((folder / f"train_linear_{seeds[0]}.json").read_text())}
    elif one:
        res = lane_model.train_all(path, folder, False, lane_model.SEEDS_AT_OTHER_WIRE,
                                   linear="--no-linear" not in sys.argv)
    else:
        res = lane_model.train_all(path, folder, False)
    c1, w1 = cpu(), time.time()
    f = lane_model.model_figures(mp.load(path), res, path)
    c2, w2 = cpu(), time.time()
    for k, v in f.items():
        print(f"{k} = {v}")
    print(f"cpu_trainings_s = {c1 - c0:.1f} (wall {w1 - w0:.1f} s); cpu_margins_s = {c2 - c1:.1f} (wall {w2 - w1:.1f} s)")


def judge(path, folder):
    import copy
    import lane_model
    names = ["train_linear_slice"] + [f"train_{s}" for s in lane_model.MODEL_SEEDS]
    results = [json.loads((folder / f"{n}.json").read_text()) for n in names]
    old = copy.deepcopy(results)
    t0 = time.process_time()
    lane_model.judge_trainings(path, results)
    print(f"judge_trainings: {time.process_time() - t0:.1f} CPU-s for {len(results)} trainings")
    keys = ("model_pi", "model_pi_runs", "reference_pi", "reference_windows", "reference_half_codes",
            "reference_thresholds")
    differ = 0
    for n, a, b in zip(names, old, results):
        for la, lb in zip(a["lanes"], b["lanes"]):
            for k in keys:
                if json.loads(json.dumps(la[k])) != json.loads(json.dumps(lb[k])):
                    differ += 1
                    print(n, la["lane"], k, la[k], lb[k])
    print(f"lanes' centres that differ from the results': {differ}")


def grid(path, train_json):
    import numpy as np
    from model import centre
    from model.slice import Slice
    res = json.loads(Path(train_json).read_text())
    m = Slice(str(path), noise_v=2e-3, seed=res.get("seed", "slice"))
    for lane, row in enumerate(res["lanes"]):
        m.set_codes(lane, row["msb"], row["lsb"], row["deemph"], row["pi"], row["thresholds"], peaking=row["peaking"])
    out = {}
    saved = centre.GRID_S, centre.KERNEL_S
    for g, kern in ((0.5e-12, 0.05e-12), saved):
        centre.GRID_S, centre.KERNEL_S = g, kern
        t0, cache = time.process_time(), {}
        grids = [centre.ser_grid(m, lane, cache)[0] for lane in (0, 2, 3)]
        cs = [centre.centre_from_grid(gr, np.arange(-centre.EXTEND, 32 + centre.EXTEND)) for gr in grids]
        out[g] = grids
        print(f"grid {g * 1e12:g} ps: {time.process_time() - t0:.1f} CPU-s;",
              [(c.pi, c.thresholds, c.pi_runs[:1]) for c in cs])
    centre.GRID_S, centre.KERNEL_S = saved
    ref, got = out[0.5e-12], out[saved[0]]
    d = [float(np.max(np.abs(np.log10(np.maximum(a, 1e-30)) - np.log10(np.maximum(b, 1e-30)))[(b > 1e-14) & (b < 1e-2)]))
         for a, b in zip(got, ref)]
    w = [int((centre.windows(a, 1e-12) != centre.windows(b, 1e-12)).sum()) for a, b in zip(got, ref)]
    print(f"largest |d log10 SER| between 1e-14 and 1e-2: {d}; window ends at 1e-12 that differ: {w} of "
          f"{centre.windows(ref[0], 1e-12).size} a lane")


def margins_2mv(corner, real_json, linear_json):
    import lane_model
    from model import params as mp, ser
    p = mp.load(ROOT / "model" / "params" / f"{corner}.json")
    real = json.loads(Path(real_json).read_text())
    lin = json.loads(Path(linear_json).read_text())
    t0, cache = time.process_time(), {}
    a = ser.margin(lane_model.trained_slice(p, real), noise_v=2e-3, cache=cache)
    b = ser.margin(lane_model.trained_slice(p, lin), linear=True, noise_v=2e-3, cache=cache)
    c = ser.margin(lane_model.trained_slice(p, real), linear=True, noise_v=2e-3, cache=cache)
    print(f"corner = {corner}")
    print(f"margin_2mv_ui = {a['margin_ui']:.4f} (lane {a['lane']}, slicer {a['slicer']})")
    print(f"margin_linear_2mv_ui = {b['margin_ui']:.4f} (lane {b['lane']}, slicer {b['slicer']}), "
          "at the linear model's training's codes")
    print(f"margin_linear_2mv_at_real_codes_ui = {c['margin_ui']:.4f}")
    print(f"cpu_s = {time.process_time() - t0:.1f}")


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    cmd = argv[0]
    if cmd == "model-part":
        model_part(Path(argv[1]).resolve(), Path(argv[2]).resolve(), "--reuse" in argv, "--one" in argv)
    elif cmd == "judge":
        judge(Path(argv[1]).resolve(), Path(argv[2]).resolve())
    elif cmd == "grid":
        grid(Path(argv[1]).resolve(), argv[2])
    elif cmd == "margins-2mv" and len(argv) == 4:
        margins_2mv(*argv[1:4])
    else:
        print(__doc__, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
