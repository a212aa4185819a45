"""Tests of model.centre: the eye centre on the margin's criterion (the centre of each slicer's
estimated 1e-12 window over random data): a known answer on a lane without ISI (symmetric
levels: the centre at the nominal threshold; an offset moves it by its codes, with its sign),
the longest runs picked in both orders, the guards, the deepest-contour fallback, a closed eye
refused; the exact window of the level distribution and the column-wise PCHIP."""

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.stats import norm

from model import centre, ser, tx
from model.slice import ClosedEye, Slice

import model_cases

SIGMA = 2e-3
STEP_V = 2.5e-3                # model_cases.two_tap's ladder: 2.5 mV a code, code 16 at each centre


def flat_lane(offsets=(0.0,) * 6, closed=False):
    """One lane without ISI (the pulse wholly in its own UI, a 30 ps edge), levels 0, 0.1, 0.2,
    0.3 V, the ladder's code 16 at each sub-eye's middle (0.05, 0.15, 0.25 V), no crosstalk,
    ideal PI, 2 mV of noise."""
    p = model_cases.two_tap(a=1.0, centres=(0.05, 0.15, 0.25))
    return Slice(p, lanes=1, offsets_v=np.array([offsets]), skew=[0.0], neighbour=False, noise_v=SIGMA,
                 closed=closed)


def flat_window(offset_v):
    """The 1e-12 window (first, last code) of the middle slicer on the flat part of the eye, by
    root finding on the noise-only error rate 1/4 sum of the tails of the four levels."""
    def log_ser(theta):
        levels = np.array([0.0, 0.1, 0.2, 0.3])
        wrong = np.where(levels > 0.15, norm.cdf((theta - levels) / SIGMA), norm.sf((theta - levels) / SIGMA))
        return np.log10(0.25 * wrong.sum()) + 12

    lo = brentq(log_ser, 0.101, 0.15) - offset_v        # the taps' volts at the window's ends
    hi = brentq(log_ser, 0.15, 0.199) - offset_v
    return int(np.ceil(16 + (lo - 0.15) / STEP_V)), int(np.floor(16 + (hi - 0.15) / STEP_V))


def test_centre_of_a_lane_without_isi_is_the_nominal_threshold():
    c = flat_lane().ser_centre(0)
    assert c.level_k == 12
    assert c.thresholds == (16,) * 6
    assert c.half_codes == (32,) * 6
    first, last = flat_window(0.0)
    assert (first, last) == (2, 30)                      # codes 16 -+ 14.56
    assert c.windows[1] == (first, last) and c.windows[4] == (first, last)
    # the eye's middle: 377.5 ps after the window opens, PI code 0.64 (mod 32, ck and ckb alike)
    d = min(abs(c.pi - 0.64), abs(c.pi - 32.64), abs(c.pi - 64.64))
    assert d <= 1.0
    assert len(c.pi_alternatives) == 2 and c.pi in c.pi_alternatives
    assert abs((c.pi_alternatives[0] - c.pi_alternatives[1]) % 64 - 32) <= 1


@pytest.mark.parametrize("offset_mv, want", [(5.0, 14), (-5.0, 18)])
def test_an_offset_moves_the_centre_by_its_codes_with_its_sign(offset_mv, want):
    """v + n > threshold + offset: a positive offset (2 codes) moves the centre 2 codes down, a
    negative one up, past code 31 too (the window is not cut by the code range)."""
    offsets = [0.0] * 6
    offsets[1] = offsets[4] = offset_mv * 1e-3
    c = flat_lane(offsets).ser_centre(0)
    assert c.thresholds[1] == want and c.thresholds[4] == want
    assert c.thresholds[0] == 16 and c.thresholds[2] == 16
    assert c.windows[1] == flat_window(offset_mv * 1e-3)
    if offset_mv < 0:
        assert c.windows[1][1] == 32                     # beyond the code range, not cut at 31


def test_the_threshold_centre_at_a_given_pi_code_and_a_closed_one():
    model = flat_lane()
    c = model.ser_centre(0)
    at = model.ser_centre(0, pi=c.pi_alternatives[-1])
    assert at.thresholds == (16,) * 6
    # half a UI from the centre every window is shut: no threshold centre there
    with pytest.raises(ClosedEye):
        model.ser_centre(0, pi=(c.pi + 16) % 64)


def test_a_closed_eye_raises():
    with pytest.raises(ClosedEye, match="lane 0"):
        flat_lane(closed=True).ser_centre(0)


# ------------------------------------------------------------- definitions on made-up grids

CODES = np.arange(-centre.EXTEND, 32 + centre.EXTEND)


def grid_with(open_pi, codes=range(10, 25), ser=1e-15):
    """A ser_grid (6, 64, codes) shut (SER 0.1) but where PI codes open_pi and threshold codes
    `codes` have the given SER, every slicer alike."""
    g = np.full((6, 64, CODES.size), 0.1)
    for p in open_pi:
        g[:, p % 64, np.searchsorted(CODES, list(codes))] = ser
    return g


@pytest.mark.parametrize("first_longer", [True, False])
def test_the_longest_run_of_pi_codes_is_picked_in_both_orders(first_longer):
    a, b = (range(5, 15), range(40, 46)) if first_longer else (range(5, 11), range(40, 50))
    c = centre.centre_from_grid(grid_with(list(a) + list(b)), CODES)
    # good codes: open at the code and both neighbours (a run loses one code at each end)
    want = 6 + (8 - 1) // 2 if first_longer else 41 + (8 - 1) // 2
    assert c.pi == want
    assert c.pi_runs[0][1] == 8 and c.pi_runs[1][1] == 4
    assert c.thresholds == (17,) * 6 and c.windows == ((10, 24),) * 6 and c.half_codes == (34,) * 6


def test_a_tie_of_pi_runs_takes_the_lower_and_a_run_may_wrap():
    c = centre.centre_from_grid(grid_with(list(range(40, 50)) + list(range(5, 15))), CODES)
    assert c.pi == 6 + 3 and sorted(c.pi_alternatives) == [9, 44]
    c = centre.centre_from_grid(grid_with(list(range(60, 64)) + list(range(0, 6))), CODES)
    assert c.pi_runs == [(61, 8)] and c.pi == (61 + 3) % 64


@pytest.mark.parametrize("longer_high", [True, False])
def test_the_longest_threshold_run_is_the_window_in_both_orders(longer_high):
    g = grid_with(range(20, 30), codes=range(0, 3) if longer_high else range(0, 10))
    extra = grid_with(range(20, 30), codes=range(20, 30) if longer_high else range(25, 28))
    g = np.minimum(g, extra)
    c = centre.centre_from_grid(g, CODES)
    assert c.windows[0] == ((20, 29) if longer_high else (0, 9))


def test_guards_a_window_of_two_codes_and_a_lone_pi_code_do_not_count():
    # every window 2 codes high: none is open
    with pytest.raises(ClosedEye):
        centre.centre_from_grid(grid_with(range(10, 30), codes=(15, 16)), CODES)
    # open at PI 20, 21 alone: no code has both neighbours open
    with pytest.raises(ClosedEye):
        centre.centre_from_grid(grid_with([20, 21]), CODES)
    assert centre.centre_from_grid(grid_with([20, 21, 22]), CODES).pi == 21


def test_the_centre_falls_back_to_the_deepest_open_contour():
    g = grid_with(range(10, 20), ser=3e-9)                # open at 1e-8, shut at 1e-9 .. 1e-12
    c = centre.centre_from_grid(g, CODES)
    assert c.level_k == 8 and c.pi == 11 + 3
    assert centre.centre_from_grid(grid_with(range(10, 20), ser=1e-12), CODES).level_k == 12
    with pytest.raises(ClosedEye, match="1e-12 .. 1e-3"):
        centre.centre_from_grid(grid_with(range(10, 20), ser=2e-3), CODES)
    with pytest.raises(ClosedEye, match="1e-12"):
        centre.centre_from_grid(g, CODES, target_k=12)


def test_a_centre_beyond_the_code_range_is_clipped_and_flagged():
    c = centre.centre_from_grid(grid_with(range(10, 20), codes=range(-20, 2)), CODES)
    assert c.half_codes[0] == -19 and c.thresholds == (0,) * 6 and c.clipped == tuple(range(6))
    c = centre.centre_from_grid(grid_with(range(10, 20), codes=range(-centre.EXTEND, 5)), CODES)
    assert c.reaches_end == tuple(range(6))


def test_threshold_volts_continue_the_ladder_beyond_its_ends():
    from types import SimpleNamespace
    from model.rx import Ladder
    taps = np.concatenate([0.1 * m + np.arange(32) * 2e-3 for m in range(3)])
    ladder = Ladder(SimpleNamespace(taps_v=taps, vsel_tau_s=1e-9))
    assert centre.threshold_volts(ladder, 4, [0, 31, -3, 34]) == pytest.approx([0.1, 0.162, 0.094, 0.168])
    assert centre.half_code_volts(ladder, 2, [31, 0, -2]) == pytest.approx([0.231, 0.2, 0.198])


# ------------------------------------------------------------- the distribution's exact window

def test_the_exact_window_holds_the_sums_extremes_and_gives_the_same_rates():
    p = model_cases.two_tap(post_v=-0.005)
    step, table = tx.pad_step(p), tx.Driver(p).levels(0, 0, 0)
    x = np.array([350e-12, 380e-12, 410e-12])            # on the plateau: v = 0.9 V_k + 0.1 V_k-1
    exact = ser.LevelDistribution(step, table, 125e-12, x, SIGMA, support="exact")
    bound = ser.LevelDistribution(step, table, 125e-12, x, SIGMA)
    i0 = int(np.flatnonzero(exact.cursors == 0)[0])
    lo, hi = ser.support_extremes(exact._pulse, table, False, i0)
    import itertools
    sums = [0.9 * table[a, b] + 0.1 * table[b, c] for a, b, c in itertools.product(range(4), repeat=3)]
    assert lo == pytest.approx([min(sums)] * 3, abs=1e-12) and min(sums) == pytest.approx(-0.0015)
    assert hi == pytest.approx([max(sums)] * 3, abs=1e-12) and max(sums) == pytest.approx(0.2865)
    assert exact.a == pytest.approx(min(sums) - 15 * SIGMA)
    assert exact.length < bound.length
    for m, theta in ((0, 0.05), (1, 0.1425), (2, 0.26)):
        assert np.allclose(exact.ser(m, theta), bound.ser(m, theta), rtol=1e-9, atol=1e-15)
    with pytest.raises(ValueError, match="support"):
        ser.LevelDistribution(step, table, 125e-12, x, SIGMA, support="tight")


def test_pchip_columns_gives_pchip_of_each_column():
    rng = np.random.default_rng(3)
    x = np.cumsum(rng.uniform(0.5, 2.0, 25))
    Y = rng.normal(size=(25, 4))
    Y[:, 1] = np.sort(Y[:, 1])
    Y[6:10, 2] = 1.0
    xn = np.linspace(x[0] - 1, x[-1] + 1, 301)
    got = centre.pchip_columns(x, Y, xn)
    for j in range(4):
        assert np.array_equal(got[:, j], ser.pchip(x, Y[:, j], xn))
    with pytest.raises(ValueError):
        centre.pchip_columns(x[::-1], Y, xn)


def test_the_linear_slice_takes_linear_levels_and_ideal_pi_steps():
    from model import params
    p = params.load(model_cases.SYNTHETIC)
    real, lin = Slice(p, lanes=1), Slice(p, lanes=1, linear=True)
    def steps(t):                               # a code's step (s), across the 250 ps wrap too
        return np.diff(t) % 250e-12

    te, to = lin.clock.instants(np.arange(64))
    assert np.allclose(steps(te), 250e-12 / 64, atol=1e-18) and np.allclose(steps(to), 250e-12 / 64, atol=1e-18)
    assert not np.allclose(steps(real.clock.instants(np.arange(64))[0]), 250e-12 / 64, atol=1e-16)
    assert np.array_equal(lin.slicer_levels(0), real.slicer_levels(0, linear=True))
    assert np.array_equal(lin.steps_of(0)[1], real._pad_levels(0, linear=True))
    assert not np.array_equal(lin.slicer_levels(0), real.slicer_levels(0))
    # the bit-by-bit path sends the linear levels
    assert np.array_equal(lin._table[0], real.slicer_levels(0, linear=True).ravel())


def kick_lane(kick_v, offsets=(0.0,) * 6, kick=True):
    """flat_lane with the slicers' kickback shifts kick_v (V, six; Params.kick_shift_v)."""
    from dataclasses import replace
    p = replace(model_cases.two_tap(a=1.0, centres=(0.05, 0.15, 0.25)), kick_shift_v=np.array(kick_v, float))
    return Slice(p, lanes=1, offsets_v=np.array([offsets]), skew=[0.0], neighbour=False, noise_v=SIGMA, kick=kick)


@pytest.mark.parametrize("kick_mv, want", [(5.0, 18), (-5.0, 14), (10.0, 20)])
def test_the_kickback_moves_the_centre_by_its_codes_against_an_offsets_sign(kick_mv, want):
    """v + kick + n > threshold + offset: slin standing 5 mV higher at the instant (2 codes)
    moves the centre 2 codes up, where an offset of +5 mV moves it 2 codes down; 10 mV, 4."""
    kick = [0.0] * 6
    kick[1] = kick[4] = kick_mv * 1e-3
    c = kick_lane(kick).ser_centre(0)
    assert c.thresholds[1] == want and c.thresholds[4] == want
    assert c.thresholds[0] == c.thresholds[2] == c.thresholds[3] == c.thresholds[5] == 16
    assert c.windows[1] == flat_window(-kick_mv * 1e-3)
    # the same as the offset of the other sign, and nothing without the kick
    assert c.windows == flat_lane([-x for x in kick]).ser_centre(0).windows
    assert kick_lane(kick, kick=False).ser_centre(0).thresholds == (16,) * 6
