"""Tests of tools/cut_centre_emulate.py (the final pass emulated on the model): the probe's clean
probability, T3's ladders and the errors against the reference, on known inputs."""

import importlib.util
import pathlib

import numpy as np
import pytest
from scipy.special import ndtr

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("cut_centre_emulate", ROOT / "tools" / "cut_centre_emulate.py")
emu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(emu)


def test_clean_probability_known_answer_and_sign():
    v = np.array([0.01, -0.01])            # a symbol above the sub-eye, one below
    decided = np.array([2, 0])
    p = emu.clean_probability(v, decided, 1, np.array([0.0, 0.02]), 0.005)
    # at threshold 0 both samples stand 2 sigma on their right side: Phi(2) each, 128 times each
    assert p[0] == pytest.approx(ndtr(2.0) ** 256, rel=1e-9)
    # at 0.02 the upper sample is 2 sigma on the wrong side
    assert p[1] == pytest.approx((ndtr(-2.0) * ndtr(6.0)) ** 128, rel=1e-9)
    # the sub-eye below: the same samples judged against m = 0 (symbol 0 below, 2 above)
    assert emu.clean_probability(v, decided, 0, np.array([0.0]), 0.005)[0] == pytest.approx(p[0])


def test_clean_probability_without_noise_fails():
    with pytest.raises(emu.EmulateError):
        emu.clean_probability(np.zeros(2), np.zeros(2), 1, np.zeros(1), 0.0)


def step(lo, hi, half=()):
    p = np.zeros(32)
    p[lo:hi + 1] = 1.0
    for c in half:
        p[c] = 0.5
    return p


def test_ladders_known_answers():
    # a clean step: the edges where it is
    assert emu.ladders(step(10, 20), 10, 20) == (10, 20)
    # TF's edges a code off: the ladders still find the step
    assert emu.ladders(step(10, 20), 11, 19) == (10, 20)
    # a code open half the time below the step: 7 + 2.5 shut probes, rounded half up
    assert emu.ladders(step(10, 20, half=(9,)), 10, 20) == (10, 20)
    assert emu.ladders(step(10, 20, half=(10,)), 10, 20) == (11, 20)
    # cut runs: the ladders start at the range's ends
    assert emu.ladders(step(0, 20), 0, 20) == (0, 20)
    assert emu.ladders(step(12, 31), 12, 31) == (12, 31)
    # draws: below p open, else shut
    assert emu.ladders(step(10, 20, half=(9,)), 10, 20, u=np.zeros(14)) == (9, 20)
    assert emu.ladders(step(10, 20, half=(9,)), 10, 20, u=np.full(14, 0.9)) == (10, 20)


@pytest.mark.parametrize("p, lo, hi", [(np.ones(31), 0, 10), (np.ones(32), 12, 11), (np.ones(32), 0, 32)])
def test_ladders_garbled_fails(p, lo, hi):
    with pytest.raises(emu.EmulateError):
        emu.ladders(p, lo, hi)


def lane(runs, refs, f="a.json"):
    return {(f, 0): {k: {"p": step(*runs[k]), "tf": runs[k], "ref": refs[k]} for k in range(6)}}


def test_errors_known_answers():
    runs = [(10, 20)] * 6
    worst, off, n = emu.errors(lane(runs, [15] * 6), (27, 30, 25), 3)
    assert (worst, off, n) == ({"a.json": 0}, 0, 6)
    worst, off, _ = emu.errors(lane(runs, [15, 15, 17, 15, 12, 15]), (27, 30, 25), 3)
    assert worst == {"a.json": 3} and off == 2
    # a run cut at 0 (slicer 0), its partner whole (21 codes): 2 * 20 + 1 - 21 = 20 half-codes
    runs = [(0, 20), (10, 20), (10, 20), (5, 25), (10, 20), (10, 20)]
    worst, _, _ = emu.errors(lane(runs, [10, 15, 15, 15, 15, 15]), (27, 30, 25), 3)
    assert worst == {"a.json": 0}
    worst, _, _ = emu.errors(lane(runs, [10, 15, 15, 15, 15, 15]), (27, 30, 25), 3, mid=True)
    assert worst == {"a.json": 0}                    # the middle of (0, 20) is 10 too
    worst, _, _ = emu.errors(lane(runs, [8, 15, 15, 15, 15, 15]), (27, 30, 25), 3, mid=True)
    assert worst == {"a.json": 2}


def test_kind_of_each_run():
    runs = [(0, 20), (3, 31), (0, 31), (5, 25), (0, 22), None]
    assert [emu.kind(runs, k) for k in range(6)] == ["partner", "constant", "whole", "whole",
                                                     "constant", "none"]
    kinds = {}
    emu.errors(lane([(0, 20), (10, 20), (10, 20), (5, 25), (10, 20), (10, 20)], [10, 15, 15, 15, 12, 15]),
               (27, 30, 25), 3, kinds=kinds)
    assert kinds == {("partner", False): 1, ("whole", False): 4, ("whole", True): 1}
