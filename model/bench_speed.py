#!/usr/bin/env python3
"""Benchmark of the model's speed (make bench-model): symbols a second a lane on one core.

Runs the 8-lane Slice on the parameter file given (default: the typical corner's, model/params/tt.json) at its
eye-centre codes (the reset peaking code), PRBS7 on every lane: Slice.run() over RUN_WORDS word clocks with noise and
jitter on and off, and word() one call at a time over CALL_WORDS word clocks (the logic bench's
way). BLAS runs on one thread (OPENBLAS_NUM_THREADS=1, set before numpy is imported). Prints
`name = value` lines; a benchmark, not a test: nothing is judged.
"""

import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import argparse   # noqa: E402
import sys        # noqa: E402
import time       # noqa: E402
from pathlib import Path   # noqa: E402

import numpy as np   # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ebbquad import stimulus      # noqa: E402
from model import params, slice as model_slice   # noqa: E402

DEFAULT_PARAMS = ROOT / "model" / "params" / "tt.json"
RUN_WORDS = 16384        # 131072 symbols a lane
CALL_WORDS = 5000


def trained(p, noise):
    s = model_slice.Slice(p, noise=noise)
    for lane in range(s.lanes):
        c = s.eye_centre(lane)
        code = s.codes[lane]
        s.set_codes(lane, code["msb"], code["lsb"], code["deemph"], c.pi, c.thresholds, code["peaking"])
    return s


def words(count, lanes):
    pattern = stimulus.prbs7_levels(127, "lane")
    w = np.resize(pattern, count * 8).reshape(count, 1, 8)
    return np.repeat(w, lanes, axis=1).astype(np.int64)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("params", nargs="?", default=str(DEFAULT_PARAMS))
    args = parser.parse_args()
    p = params.load(args.params)
    print(f"params = {args.params} (corner {p.corner})")
    for noise in (True, False):
        s = trained(p, noise)
        s.run(words(600, s.lanes))                     # settle the thresholds
        w = words(RUN_WORDS, s.lanes)
        t = time.perf_counter()
        s.run(w)
        dt = time.perf_counter() - t
        tag = "noise" if noise else "noiseless"
        print(f"run_{tag}_symbols_per_s_lane = {RUN_WORDS * 8 / dt:.4g}")
    s = trained(p, True)
    w = words(CALL_WORDS, s.lanes)
    t = time.perf_counter()
    for x in w:
        s.word(x)
    dt = time.perf_counter() - t
    print(f"word_call_us = {dt / CALL_WORDS * 1e6:.4g}")
    print(f"word_symbols_per_s_lane = {CALL_WORDS * 8 / dt:.4g}")
    print(f"word_50000_calls_s = {dt / CALL_WORDS * 50000:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
