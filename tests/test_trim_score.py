"""The level trim's score on the model as the RTL defines it (rtl/tb/logic/trim_score.py)."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl" / "tb" / "logic"))

import trim_score as ts  # noqa: E402


def run_of(first, last):
    return lambda code: first <= code <= last


@pytest.mark.parametrize("first,last,c,want", [
    (5, 20, 12, 16),       # a run inside the range, found to the code
    (0, 10, 5, 11),        # cut at code 0
    (3, 31, 20, 27),       # cut at 31; the lower edge reached c - 15 at the most
    (0, 31, 5, 21),        # the halving reaches c + 15 at the most
    (12, 12, 12, 0),       # no probe open: 0 (the centre itself is not probed)
])
def test_halved_run_known_answers(first, last, c, want):
    assert ts.halved_run(run_of(first, last), c) == want


def test_halved_run_shut_centre_gives_a_lower_bound():
    # the run lies above the centre: the lower edge stays at the centre
    assert ts.halved_run(run_of(14, 25), 10) == 25 - 10 + 1


def test_smallest_of_six_and_the_smaller_side():
    ok = np.zeros((6, 64, 32), dtype=bool)
    ok[:, :, 4:28] = True                 # 24 codes everywhere
    ok[2, 10, :] = False
    ok[2, 10, 8:20] = True                # slicer 2 at PI 10: 12 codes
    ok[5, 16, :] = False
    ok[5, 16, 6:24] = True                # slicer 5 at PI 16: 18 codes
    cen = [16, 16, 14, 16, 16, 15]
    assert ts.smallest_halved(ok, 10, cen) == 12
    assert ts.smallest_halved(ok, 16, cen) == 18
    assert ts.smallest_halved(ok, 13, cen) == 24

    class Stub:                           # trim_score takes the table given
        pass
    # the smaller of the two sides, whichever side holds it
    assert ts.trim_score(Stub(), 0, 13, cen, ok=ok) == 12
    assert ts.trim_score(Stub(), 0, 13, cen, offset=3, ok=ok[:, ::-1]) == \
        min(ts.smallest_halved(ok[:, ::-1], 10, cen), ts.smallest_halved(ok[:, ::-1], 16, cen))
    assert ts.trim_score(Stub(), 0, 13, cen, joint=False, ok=ok) == 24


def test_centres_of_a_table():
    ok = np.zeros((6, 64, 32), dtype=bool)
    ok[0, 5, 3:20] = True
    assert ts.centres(ok, 5) == [11, 16, 16, 16, 16, 16]
