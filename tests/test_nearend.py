"""Tests of channel/nearend.py: the pad's step response to an ideal current step into a
back-termination and a line. Known answers: a resistor holds one impedance at all times (0 dB);
a lossless 50 ohm line of 100 ps shows r_back || 50 ohm for its first round trip and
r_back || r_far once settled, so the sign follows whether r_far is above or below 50 ohm."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "channel"))

import nearend  # noqa: E402
import rlgc  # noqa: E402


def case(name):
    return rlgc.read_netlist((CASES / name).read_text())[0]


def parallel(a, b):
    return a * b / (a + b)


def test_a_resistor_reads_zero_db():
    out = nearend.near_end_step(top="dut", subckts=case("channel_series_r.sp"), params={},
                                r_back=50.0, r_far=50.0)
    assert out["first_ohm"] == pytest.approx(parallel(50, 150), rel=1e-3)
    assert out["settled_ohm"] == pytest.approx(parallel(50, 150), rel=1e-3)
    assert abs(out["ratio_db"]) < 0.01


@pytest.mark.parametrize("r_far", [60.0, 40.0])
def test_a_line_reads_its_own_impedance_first_and_the_far_end_once_settled(r_far):
    out = nearend.near_end_step(top="dut", subckts=case("channel_lc_ladder.sp"), params={},
                                r_back=50.0, r_far=r_far)
    first, settled = parallel(50, 50), parallel(50, r_far)
    assert out["first_ohm"] == pytest.approx(first, rel=0.02)
    assert out["settled_ohm"] == pytest.approx(settled, rel=0.005)
    assert out["ratio_db"] == pytest.approx(20 * np.log10(first / settled), abs=0.1)
    # r_far above the line's 50 ohm reads below 0 dB, below it above 0 dB
    assert np.sign(out["ratio_db"]) == np.sign(50.0 - r_far)


def test_the_crossing_is_the_step_s_half():
    out = nearend.near_end_step(top="dut", subckts=case("channel_series_r.sp"), params={},
                                start=300e-12, edge=20e-12)
    assert out["tc"] == pytest.approx(310e-12, abs=1e-12)


@pytest.mark.parametrize("kwargs", [
    {"r_back": 0.0}, {"r_far": -50.0},
    {"settled": (2e-9, 1e-9)},
    {"n": 2 ** 11},                      # a period of 2 ns: the window does not fit
])
def test_bad_arguments_fail(kwargs):
    with pytest.raises(ValueError):
        nearend.near_end_step(top="dut", subckts=case("channel_series_r.sp"), params={}, **kwargs)


def test_a_missing_or_garbled_netlist_fails():
    with pytest.raises(rlgc.NetlistError):
        nearend.near_end_step(top="nothing", subckts=case("channel_series_r.sp"), params={})
    with pytest.raises(rlgc.NetlistError):
        case("channel_bad_element.sp")
