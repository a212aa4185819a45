"""Tests of ebbquad.measure on synthetic signals whose answers are worked out by hand here.

The waveforms are built in this file (piecewise-linear, noiseless); tests/cases/meas_* hold the
data files that test_spicerun reads.
"""

import numpy as np
import pytest

from ebbquad import measure
from ebbquad.measure import (align_and_count, decode, energy_pj_per_bit, levels_from_holds, rlm,
                             sample, subeyes)

UI = 125e-12
STEP = 1 / measure.PHASES_PER_UI  # UI


# ---- decode -------------------------------------------------------------------------------

def test_decode_thermometer_and_bubbles():
    low = [0, 1, 1, 1, 0, 1, 0, 0]
    mid = [0, 0, 1, 1, 1, 0, 0, 1]
    high = [0, 0, 0, 1, 0, 1, 1, 1]
    assert decode(low, mid, high).tolist() == [0, 1, 2, 3, -1, -1, -1, -1]


@pytest.mark.parametrize("args", [([0, 1], [0, 1], [0]), ([0, 2], [0, 1], [0, 1]), ([0.5], [0], [0])])
def test_decode_bad_input_fails(args):
    with pytest.raises(ValueError):
        decode(*args)


# ---- align_and_count -----------------------------------------------------------------------

def _symbols(count, seed=7):
    return np.random.default_rng(seed).integers(0, 4, count)


def test_align_finds_lag_and_counts_nothing_when_clean():
    sent = _symbols(127)
    received = np.concatenate(([3, 1, 0], sent, [2, 2]))
    assert align_and_count(sent, received, 8) == (3, 0, 127)


@pytest.mark.parametrize("stream", ["sent", "received"])
def test_injected_error_counted_once_in_either_stream(stream):
    sent = _symbols(127)
    received = np.concatenate(([0, 0, 0, 0, 0], sent))
    if stream == "sent":
        sent = sent.copy()
        sent[40] = (sent[40] + 1) % 4
    else:
        received = received.copy()
        received[5 + 40] = (received[5 + 40] + 2) % 4
    assert align_and_count(sent, received, 10) == (5, 1, 127)


def test_bubble_counts_as_error():
    sent = _symbols(50)
    received = sent.copy()
    received[10] = -1
    assert align_and_count(sent, received, 3) == (0, 1, 50)


def test_short_received_shows_in_compared():
    sent = _symbols(127)
    received = np.concatenate(([1, 2], sent[:100]))
    assert align_and_count(sent, received, 4) == (2, 0, 100)


def test_tie_goes_to_smaller_lag():
    sent = np.array([1, 1, 1, 1])
    received = np.array([1, 1, 1, 1, 1, 1])
    assert align_and_count(sent, received, 2) == (0, 0, 4)


def test_align_bad_input_fails():
    with pytest.raises(ValueError):
        align_and_count([1, 2], [], 3)
    with pytest.raises(ValueError):
        align_and_count([1, 2], [1, 2], -1)


# ---- sample -------------------------------------------------------------------------------

def test_sample_threshold_and_fraction():
    t = np.array([0, 10, 20, 30, 40]) * 1e-12
    v = np.array([0.0, 0.7, 0.7, 0.28, 0.0])   # 0.28 V = 0.4 of 0.7 V
    assert sample(t, v, [6e-12, 15e-12, 30e-12, 40e-12]).tolist() == [1, 1, 0, 0]
    assert sample(t, v, [30e-12], vhigh_fraction=0.3).tolist() == [1]
    # With the supply given, the threshold is 0.5*1.0 V: the 0.7 V top still reads 1, 0.35 V (at 5 ps) 0.
    assert sample(t, v, [5e-12, 15e-12], vdd=1.0).tolist() == [0, 1]


def test_sample_outside_data_fails():
    with pytest.raises(ValueError, match="outside"):
        sample([0, 1e-12], [0, 0.7], [2e-12])


# ---- subeyes: a PAM4 waveform with linear edges --------------------------------------------

def _pam4(levels, symbols, rise, fall, t_first=50e-12):
    """Each UI starts with a linear edge from the last level to its own (rise or fall, s) and then
    holds the level flat to the UI's end. Returns t, v (s, V)."""
    t, v = [0.0], [levels[symbols[0]]]
    previous = symbols[0]
    for k, symbol in enumerate(symbols):
        start = t_first + k * UI
        edge = rise if levels[symbol] > levels[previous] else fall
        t += [start, start + edge]
        v += [levels[previous], levels[symbol]]
        previous = symbol
    t.append(t_first + len(symbols) * UI + 10e-12)
    v.append(levels[previous])
    return np.array(t), np.array(v)


# De Bruijn sequence of order 2 on 0..3: every one of the 16 transitions, twice round.
PATTERN = np.array([0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3] * 2)


def _expected(levels, thresholds, rise, fall, window):
    """Hand answer: upper trace worst on the rise from level 0 to j+1, lower on the fall from 3 to j."""
    levels = np.asarray(levels)
    height = np.diff(levels)
    width = []
    for j, threshold in enumerate(thresholds):
        up = rise * (threshold + window - levels[0]) / (levels[j + 1] - levels[0])
        down = fall * (levels[3] - (threshold - window)) / (levels[3] - levels[j])
        width.append((UI - max(up, down)) / UI)
    centre = (max(rise, fall) + UI) / 2
    return height, np.array(width), centre


def test_subeyes_equal_levels_known_answer():
    levels, thresholds = [0.0, 0.1, 0.2, 0.3], [0.05, 0.15, 0.25]
    rise, fall = 40e-12, 20e-12      # unequal edges: a swapped edge moves every width
    t, v = _pam4(levels, PATTERN, rise, fall)
    eyes = subeyes(t, v, PATTERN, UI, 50e-12, thresholds, window_v=0.015)
    height, width, centre = _expected(levels, thresholds, rise, fall, 0.015)
    # Low eye by hand: rise crosses 0.065 V at 0.65*40 = 26 ps of 0.1 V; fall from 0.3 V reaches
    # 0.035 V at 20*(0.265/0.3) = 17.7 ps; open from 26 ps to 125 ps: 0.792 UI.
    assert width[0] == pytest.approx(0.792, abs=1e-3)
    assert eyes["height_v"] == pytest.approx(height, abs=1e-9)
    assert eyes["width_ui"] == pytest.approx(width, abs=STEP / 4)
    assert eyes["centre_t"] == pytest.approx([centre] * 3, abs=UI * STEP)


def test_subeyes_swapped_edges_give_other_widths():
    levels, thresholds = [0.0, 0.1, 0.2, 0.3], [0.05, 0.15, 0.25]
    t, v = _pam4(levels, PATTERN, 20e-12, 40e-12)
    eyes = subeyes(t, v, PATTERN, UI, 50e-12, thresholds)
    _, width, _ = _expected(levels, thresholds, 20e-12, 40e-12, 0.015)
    _, swapped, _ = _expected(levels, thresholds, 40e-12, 20e-12, 0.015)
    assert eyes["width_ui"] == pytest.approx(width, abs=STEP / 4)
    # The low and high eyes move by 0.075 UI when the edges swap (the middle one is symmetric).
    assert np.all(np.abs(width - swapped)[[0, 2]] > 10 * STEP)


@pytest.mark.parametrize("levels, smallest", [([0.0, 0.06, 0.18, 0.30], 0), ([0.0, 0.12, 0.24, 0.30], 2)])
def test_subeyes_smallest_in_either_place(levels, smallest):
    thresholds = [(levels[j] + levels[j + 1]) / 2 for j in range(3)]
    t, v = _pam4(levels, PATTERN, 30e-12, 30e-12)
    eyes = subeyes(t, v, PATTERN, UI, 50e-12, thresholds)
    height, width, _ = _expected(levels, thresholds, 30e-12, 30e-12, 0.015)
    assert eyes["height_v"] == pytest.approx(height, abs=1e-9)
    assert int(np.argmin(eyes["height_v"])) == smallest
    assert int(np.argmin(eyes["width_ui"])) == smallest
    assert eyes["width_ui"] == pytest.approx(width, abs=STEP / 4)


def test_subeyes_closed_eye_is_negative_height_and_zero_width():
    levels = [0.0, 0.15, 0.12, 0.30]           # level 2 below level 1: the middle eye is closed
    t, v = _pam4(levels, PATTERN, 30e-12, 30e-12)
    eyes = subeyes(t, v, PATTERN, UI, 50e-12, [0.06, 0.135, 0.21])
    assert eyes["height_v"][1] == pytest.approx(-0.03, abs=1e-9)
    assert eyes["width_ui"][1] == 0.0
    assert eyes["width_ui"][0] > 0.5 and eyes["width_ui"][2] > 0.5


def test_subeyes_threshold_outside_open_eye_gives_zero_width():
    levels = [0.0, 0.1, 0.2, 0.3]
    t, v = _pam4(levels, PATTERN, 30e-12, 30e-12)
    eyes = subeyes(t, v, PATTERN, UI, 50e-12, [0.05, 0.19, 0.25])   # middle: 0.19 + 0.015 > 0.2 V
    assert eyes["height_v"][1] == pytest.approx(0.1, abs=1e-9)
    assert eyes["width_ui"][1] == 0.0


def _pam4_two_parities(even_levels, odd_levels, symbols, edge=30e-12, t_first=50e-12):
    """Like _pam4, but the UIs of even symbols settle to even_levels and those of odd symbols to
    odd_levels: the eye that the slicers on one half-rate clock see differs from the other's."""
    t, v = [0.0], [even_levels[symbols[0]]]
    last = even_levels[symbols[0]]
    for k, symbol in enumerate(symbols):
        level = (even_levels if k % 2 == 0 else odd_levels)[symbol]
        start = t_first + k * UI
        t += [start, start + edge]
        v += [last, level]
        last = level
    t.append(t_first + len(symbols) * UI + 10e-12)
    v.append(last)
    return np.array(t), np.array(v)


@pytest.mark.parametrize("small", [0, 1])
def test_subeyes_parity_folds_one_clocks_symbols(small):
    # The low sub-eye of the UIs of parity `small` is 0.06 V high, the other parity's 0.1 V. In a
    # pattern where each level of one parity follows every level of the other, every fold has
    # UIs whose edge comes from the far side, so each fold opens widest on the flat part of its
    # UIs: its height is its own level step.
    symbols = np.random.default_rng(7).integers(0, 4, 400)
    narrow, wide = [0.0, 0.06, 0.2, 0.3], [0.0, 0.10, 0.2, 0.3]
    even, odd = (narrow, wide) if small == 0 else (wide, narrow)
    t, v = _pam4_two_parities(even, odd, symbols)
    thresholds = [0.03, 0.15, 0.25]
    folds = {p: subeyes(t, v, symbols, UI, 50e-12, thresholds, parity=p) for p in (0, 1)}
    both = subeyes(t, v, symbols, UI, 50e-12, thresholds)
    assert folds[small]["height_v"][0] == pytest.approx(0.06, abs=1e-9)
    assert folds[1 - small]["height_v"][0] == pytest.approx(0.10, abs=1e-9)
    assert both["height_v"][0] == pytest.approx(0.06, abs=1e-9)


def test_subeyes_parity_refuses_other_values():
    t, v = _pam4([0.0, 0.1, 0.2, 0.3], PATTERN, 30e-12, 30e-12)
    with pytest.raises(ValueError):
        subeyes(t, v, PATTERN, UI, 50e-12, [0.05, 0.15, 0.25], parity=2)


def test_walk_wraps_through_the_ui_edge():
    # A noiseless waveform whose labels are right is always closed at the UI edge for a sub-eye
    # with symbols on both sides (one instant can't be above and below a threshold), so the wrap
    # is tested on the walk itself. Eleven grid points, phases 0..1 UI by 0.1; points 0 and 10 are the same instant.
    mask = np.array([True, True, False, False, False, False, False, False, True, True, True])
    visited, ends = measure._walk(mask, 1)
    assert sorted(index for index, _ in visited) == [0, 1, 8, 9, 10]
    (left_inner, left_pos, left_outer, left_out), (right_inner, right_pos, right_outer, right_out) = ends
    assert (left_inner, left_pos, left_outer, left_out) == (8, -3.0, 7, -4.0)
    assert (right_inner, right_pos, right_outer, right_out) == (1, 0.0, 2, 1.0)
    assert measure._walk(np.ones(11, bool), 4)[1] is None


def test_subeyes_bad_input_fails():
    t, v = _pam4([0.0, 0.1, 0.2, 0.3], PATTERN, 30e-12, 30e-12)
    with pytest.raises(ValueError, match="outside"):
        subeyes(t, v, np.concatenate((PATTERN, [0])), UI, 50e-12, [0.05, 0.15, 0.25])
    with pytest.raises(ValueError, match="both sides"):
        subeyes(t, v, np.ones_like(PATTERN), UI, 50e-12, [0.05, 0.15, 0.25])
    with pytest.raises(ValueError):
        subeyes(t, v, PATTERN, UI, 50e-12, [0.05, 0.15])
    with pytest.raises(ValueError):
        subeyes(t, v[:-1], PATTERN, UI, 50e-12, [0.05, 0.15, 0.25])


# ---- rlm ----------------------------------------------------------------------------------

def test_rlm_equal_steps_is_one():
    assert rlm([0.0, 0.1, 0.2, 0.3]) == pytest.approx(1.0)


@pytest.mark.parametrize("levels", [[0.0, 0.08, 0.19, 0.30], [0.0, 0.11, 0.19, 0.30], [0.0, 0.11, 0.22, 0.30]])
def test_rlm_smallest_step_in_each_place(levels):
    # The 0.08 V step: 6*(0.04)/0.30 = 0.8, wherever it stands.
    assert rlm(levels) == pytest.approx(0.8)


@pytest.mark.parametrize("levels", [[0.0, 0.1, 0.2], [0.0, 0.2, 0.1, 0.3], [0.0, 0.1, 0.1, 0.3], [0, 0.1, np.nan, 0.3]])
def test_rlm_bad_levels_fail(levels):
    with pytest.raises(ValueError):
        rlm(levels)


# ---- levels_from_holds ---------------------------------------------------------------------

def test_levels_from_holds_uses_five_to_seven_eighths():
    # Each hold of 8 UI is eight steps of 1 UI with their own values; the window 5/8..7/8 of the
    # hold covers the sixth and seventh steps only, so each level is their mean.
    hold_ui, edge = 8, 1e-15
    values = np.array([[0.00, 0.01, 0.02, 0.03, 0.04, 0.10, 0.12, 0.50],
                       [0.50, 0.40, 0.30, 0.25, 0.22, 0.20, 0.21, 0.00],
                       [0.30, 0.25, 0.24, 0.23, 0.22, 0.21, 0.20, 0.60],
                       [0.10, 0.20, 0.25, 0.27, 0.28, 0.29, 0.30, 0.00]])
    t, v, starts = [], [], []
    for hold, row in enumerate(values):
        start = 20e-12 + hold * hold_ui * UI
        starts.append(start)
        for step, value in enumerate(row):
            t += [start + step * UI + edge, start + (step + 1) * UI - edge]
            v += [value, value]
    levels = levels_from_holds(np.array(t), np.array(v), starts, UI, hold_ui)
    assert levels == pytest.approx(values[:, 5:7].mean(axis=1), abs=1e-5)


def test_levels_from_holds_outside_data_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="outside"):
        levels_from_holds(t, t * 0, [0, 0.2e-9, 0.4e-9, 0.9e-9], UI, 2)
    with pytest.raises(ValueError):
        levels_from_holds(t, t * 0, [0, 0.2e-9, 0.4e-9], UI, 1)


# ---- energy_pj_per_bit ---------------------------------------------------------------------

def test_energy_known_answer_and_sign():
    t = np.linspace(0, 10e-9, 101)
    currents = {"vdd_drv": np.full(t.size, -1e-3),               # 1 mA delivered at 0.7 V
                "vdd_rx": -2e-3 * t / 10e-9}                        # a ramp 0 to 2 mA
    volts = {"vdd_drv": 0.7, "vdd_rx": 0.7}
    # 0.7 V*1 mA*10 ns = 7 pJ, plus 0.7 V*1 mA (mean)*10 ns = 7 pJ, over 160 bits.
    assert energy_pj_per_bit(t, currents, volts, 0, 10e-9, 160) == pytest.approx(14 / 160)
    # A window of the second half: 3.5 pJ + 0.7 V*1.5 mA*5 ns = 5.25 pJ, over 80 bits.
    assert energy_pj_per_bit(t, currents, volts, 5e-9, 10e-9, 80) == pytest.approx(8.75 / 80)
    # Window ends between samples: 2.05 .. 7.05 ns of the constant supply alone, 3.5 pJ.
    one = {"vdd_drv": currents["vdd_drv"]}
    assert energy_pj_per_bit(t, one, {"vdd_drv": 0.7}, 2.05e-9, 7.05e-9, 1) == pytest.approx(3.5)
    # ngspice's sign: a source that absorbs power gives negative energy.
    assert energy_pj_per_bit(t, {"vdd_drv": -one["vdd_drv"]}, {"vdd_drv": 0.7}, 0, 10e-9, 1) == pytest.approx(-7)


def test_energy_bad_input_fails():
    t = np.linspace(0, 10e-9, 101)
    one = {"vdd": np.full(t.size, -1e-3)}
    with pytest.raises(ValueError, match="outside"):
        energy_pj_per_bit(t, one, {"vdd": 0.7}, 0, 11e-9, 10)
    with pytest.raises(ValueError, match="same supplies"):
        energy_pj_per_bit(t, one, {"vdd_rx": 0.7}, 0, 10e-9, 10)
    with pytest.raises(ValueError):
        energy_pj_per_bit(t, one, {"vdd": 0.7}, 5e-9, 5e-9, 10)
    with pytest.raises(ValueError):
        energy_pj_per_bit(t, {"vdd": one["vdd"][:-1]}, {"vdd": 0.7}, 0, 5e-9, 10)


# ---- clock_energy_pj_per_bit -----------------------------------------------------------------

def _clock_pin_current(t, period, c_pin, vdd, r_load=None, bump=0.0):
    """Current (A) into a clock pin of capacitance c_pin driven by a square wave of `period`
    (s), pulled up in its first half: each rising edge pushes c_pin*vdd in as a trapezoid of
    current (5 ps up, 15 ps flat, 5 ps down: 20 ps times its height), each falling edge takes it
    out the same way. r_load: a resistor from the pin to ground draws vdd/r_load from 25.5 to
    249.5 ps (0.5 ps ramps). bump: a charge (C) that another clock's edge couples in and, 50 ps
    later, out again, once while the pin is high (at 100 ps) and once while it is low (at 350
    ps), as 10 ps triangles. Piecewise linear with corners on a 0.5 ps grid, so trapezoids on
    that grid integrate it exactly."""
    i_edge = c_pin * vdd / 20e-12
    i_load = 0.0 if r_load is None else vdd / r_load
    i_bump = bump / 5e-12
    half = period / 2
    corners = [(0, 0), (5e-12, i_edge), (20e-12, i_edge), (25e-12, 0), (25.5e-12, i_load),
               (95e-12, i_load), (100e-12, i_load + i_bump), (105e-12, i_load), (145e-12, i_load),
               (150e-12, i_load - i_bump), (155e-12, i_load),
               (half - 0.5e-12, i_load), (half, 0), (half + 5e-12, -i_edge), (half + 20e-12, -i_edge),
               (half + 25e-12, 0), (345e-12, 0), (350e-12, i_bump), (355e-12, 0), (395e-12, 0),
               (400e-12, -i_bump), (405e-12, 0), (period, 0)]
    x, y = zip(*corners)
    return np.interp(np.mod(t, period), x, y)


def _pull_up(period, t0, t1, shift=0.0):
    """The pull-up intervals [n*period + shift, n*period + shift + period/2) that meet [t0, t1]."""
    n = np.arange(int(np.floor((t0 - shift) / period)) - 1, int(np.ceil((t1 - shift) / period)) + 1)
    return [(k * period + shift, k * period + shift + period / 2) for k in n]


def test_clock_energy_known_answer():
    t = np.arange(0, 5e-9 + 1e-13, 0.5e-12)             # 0.5 ps samples, 10 periods of 500 ps
    a = _clock_pin_current(t, 500e-12, 4e-15, 0.7)
    b = _clock_pin_current(t, 500e-12, 2e-15, 0.7, r_load=100e3, bump=0.3e-15)
    up = _pull_up(500e-12, 0, 5e-9)
    e = measure.clock_energy_pj_per_bit
    # Pin a: 10 cycles of 4 fF charged to 0.7 V: 28 fC from vdd, 0.7 V*28 fC = 19.6 fJ (C*V^2 a
    # cycle, not C*V^2/2), over 80 bits.
    assert e(t, {"ck0": a}, {"ck0": up}, 0.7, 0, 5e-9, 80) == pytest.approx(19.6e-3 / 80, rel=1e-9)
    # Pin b: 1.4 fC a cycle into its 2 fF, and 7 uA over an effective 224.5 ps (flat from 25.5
    # to 249.5 ps, 0.5 ps ramps) = 1.5715 fC; the coupled charge comes back out within the same
    # half period, high or low, and adds nothing: 29.715 fC in 10 cycles; both pins 57.715 fC.
    both = e(t, {"ck0": a, "ck90": b}, {"ck0": up, "ck90": up}, 0.7, 0, 5e-9, 80)
    assert both == pytest.approx(0.7 * 57.715e-15 / 80 * 1e12, rel=1e-9)
    assert e(t, {"ck90": b, "ck0": a}, {"ck90": up, "ck0": up}, 0.7, 0, 5e-9, 80) == pytest.approx(both)
    # The sign: the sources' currents in ngspice's sign (negative while they push current into
    # the pin) give a negative energy.
    assert e(t, {"ck0": -a}, {"ck0": up}, 0.7, 0, 5e-9, 80) == pytest.approx(-19.6e-3 / 80, rel=1e-9)
    # Pull-up intervals half a period off (the edges swapped): pin a's falling edges, -28 fC.
    late = _pull_up(500e-12, 0, 5e-9, shift=250e-12)
    assert e(t, {"ck0": a}, {"ck0": late}, 0.7, 0, 5e-9, 80) == pytest.approx(-19.6e-3 / 80, rel=1e-9)
    # A window of half the cycles: half the energy over half the bits, the same a bit; a window
    # that cuts a pull-up interval counts its part (1.25 ns: 2 rises and the third's 0 .. 250 ps).
    assert e(t, {"ck0": a}, {"ck0": up}, 0.7, 0, 2.5e-9, 40) == pytest.approx(19.6e-3 / 80, rel=1e-9)
    assert e(t, {"ck0": a}, {"ck0": up}, 0.7, 0, 1.25e-9, 1) == pytest.approx(3 * 4e-15 * 0.49 * 1e12, rel=1e-9)


def test_clock_energy_rc_charging():
    # A pin of 5 fF behind 100 ohm from an ideal 0.7 V square wave: i = (V/R) exp(-t/RC) after
    # each rise; over 4 periods the charge is 4*C*V (1 - exp(-250 ps/0.5 ps)), C*V^2 a cycle.
    # The current jumps at each edge, between two samples 0.01 ps apart: the trapezoid there
    # adds up to half a sample of the peak, 1 % of tau, hence the tolerance (C*V^2/2 is 50 % off).
    t = np.arange(0, 2e-9 + 1e-14, 0.01e-12)
    phase = np.mod(t, 500e-12)
    tau = 100 * 5e-15
    i = np.where(phase < 250e-12, 0.7 / 100 * np.exp(-phase / tau),
                 -0.7 / 100 * np.exp(-(phase - 250e-12) / tau))
    got = measure.clock_energy_pj_per_bit(t, {"ck0": i}, {"ck0": _pull_up(500e-12, 0, 2e-9)}, 0.7,
                                          0, 2e-9 - 1e-13, 1)
    assert got == pytest.approx(4 * 5e-15 * 0.7 ** 2 * 1e12, rel=1e-2)


def test_clock_energy_bad_input_fails():
    t = np.linspace(0, 10e-9, 101)
    one = {"ck0": np.full(t.size, 1e-6)}
    up = {"ck0": [(0, 5e-9)]}
    e = measure.clock_energy_pj_per_bit
    with pytest.raises(ValueError, match="outside"):
        e(t, one, up, 0.7, 0, 11e-9, 10)
    with pytest.raises(ValueError, match="no clock pin"):
        e(t, {}, {}, 0.7, 0, 10e-9, 10)
    with pytest.raises(ValueError, match="same pins"):
        e(t, one, {"ck90": [(0, 5e-9)]}, 0.7, 0, 10e-9, 10)
    with pytest.raises(ValueError, match="does not rise"):
        e(t, one, {"ck0": [(5e-9, 5e-9)]}, 0.7, 0, 10e-9, 10)
    with pytest.raises(ValueError):
        e(t, one, up, 0.7, 5e-9, 5e-9, 10)
    with pytest.raises(ValueError):
        e(t, one, up, 0.7, 0, 10e-9, 0)
    with pytest.raises(ValueError):
        e(t, one, up, 0.0, 0, 10e-9, 10)
    with pytest.raises(ValueError):
        e(t, {"ck0": one["ck0"][:-1]}, up, 0.7, 0, 5e-9, 10)
    bad = one["ck0"].copy()
    bad[50] = np.nan
    with pytest.raises(ValueError, match="finite"):
        e(t, {"ck0": bad}, up, 0.7, 0, 10e-9, 10)
