"""Tests of model.ser: the chain against enumeration, the jitter convolution, the crossing search,
the margin against a case with a known crossing, the worst picked in both orders, and the
estimate against a brute-force Monte Carlo of the bit-by-bit model (model.slice.Slice.run)."""

import itertools
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.stats import norm

from model import eye, params, ser, tx
from model.slice import Slice

import model_cases

UI = 125e-12
SIGMA = 2e-3


def enumerated_cdf(p, x, theta, sigma=SIGMA):
    """P(v < theta | s) (4,) by enumerating the symbols s_{k+1} .. s_{k-5} on the two-tap case."""
    step = tx.pad_step(p)
    table = tx.Driver(p).levels(0, 0, 0)
    cursors = np.arange(-1, 5)
    pulse = step.at(x + cursors * UI) - step.at(x + (cursors - 1) * UI)
    seq = np.array(list(itertools.product(range(4), repeat=len(cursors) + 1)))   # s_{k+1}, s_k, ...
    v = sum(table[seq[:, n], seq[:, n + 1]] * pulse[n] for n in range(len(cursors)))
    phi = norm.cdf((theta - v) / sigma) / 4 ** len(cursors)
    return np.bincount(seq[:, 1], weights=phi, minlength=4)


@pytest.fixture(scope="module")
def post():
    """The two-tap channel with a post tap: levels 0.1*s - 0.005*previous (V). On the plateau
    sub-eye 1 runs from 0.9*0.1 + 0.1*0.3 = 0.12 V to 0.9*(0.2 - 0.015) - 0.1*0.015 = 0.165 V."""
    return model_cases.two_tap(post_v=-0.005)


def test_chain_matches_enumeration_deep_in_the_tails(post):
    xs = np.array([310e-12, 335e-12, 400e-12, 428e-12])
    dist = ser.LevelDistribution(tx.pad_step(post), tx.Driver(post).levels(0, 0, 0), UI, xs, SIGMA)
    for theta in (0.03, 0.10, 0.17):
        below, above = dist.cdf_below(theta), dist.cdf_above(theta)
        for n, x in enumerate(xs):
            want = enumerated_cdf(post, x, theta)
            for got, exact in ((below[n], want), (above[n], 1 - want)):
                big = exact > 1e-12
                assert np.allclose(got[big], exact[big], rtol=1e-6, atol=0)
                assert np.all(np.abs(got[~big] - exact[~big]) < 1e-13)
    assert np.allclose(below + above, 1.0, atol=1e-12)


def test_jitter_turns_a_step_into_a_gaussian():
    grid = 0.01e-12
    x = np.arange(-20e-12, 20e-12, grid)
    curve = ser.jittered((x >= 0).astype(float), grid, 1.5e-12)
    inside = np.isfinite(curve)
    assert np.allclose(curve[inside], norm.cdf(x[inside] / 1.5e-12), atol=3e-3)
    assert np.isnan(curve[0]) and np.isnan(curve[-1])
    assert curve[np.argmin(np.abs(x - 1.5e-12))] == pytest.approx(0.841, abs=4e-3)


def test_crossing_distances_on_known_curves():
    x = np.arange(0, 100e-12, 0.1e-12)
    # log10 ser falls 1 decade a ps from the left wall at 20 ps, rises 2 a ps to the right wall at 70 ps
    log = np.maximum(-1 - (x - 20e-12) / 1e-12, -1 - (70e-12 - x) / 0.5e-12)
    left, right = ser.crossing_distances(x, 10 ** log, 50e-12)
    assert left == pytest.approx(50e-12 - 31e-12, abs=1e-15)     # -12 reached at 20 + 11 ps
    assert right == pytest.approx(64.5e-12 - 50e-12, abs=1e-15)  # and at 70 - 5.5 ps
    assert ser.crossing_distances(x, 10 ** log, 21e-12) == (0.0, 0.0)
    with pytest.raises(ValueError, match="no crossing"):
        ser.crossing_distances(x, np.full(x.size, 1e-20), 50e-12)


def test_margin_against_the_known_crossing(post):
    """Noise only: the crossing of 1e-12 by root finding on the enumerated error rate."""
    step, table = tx.pad_step(post), tx.Driver(post).levels(0, 0, 0)
    theta = 0.1425
    m = 1

    def log_ser(x):
        c = enumerated_cdf(post, x, theta)
        return np.log10(0.25 * (c[m + 1:].sum() + (1 - c[:m + 1]).sum())) + 12

    x0 = 380e-12
    grid = np.arange(x0 - 80e-12, x0 + 80e-12, ser.GRID_S)
    dist = ser.LevelDistribution(step, table, UI, grid, SIGMA)
    (_, _), (left, right), (_, _) = ser.slicer_margins(dist, grid, x0, [0.05, theta, 0.24], 0.0)
    exact_left = x0 - brentq(log_ser, x0 - 70e-12, x0, xtol=1e-17)
    exact_right = brentq(log_ser, x0, x0 + 70e-12, xtol=1e-17) - x0
    assert left == pytest.approx(exact_left, abs=0.05e-12)
    assert right == pytest.approx(exact_right, abs=0.05e-12)
    assert 20e-12 < left < 70e-12 and 20e-12 < right < 70e-12


def _trained(p, lanes, skews):
    model = Slice(p, lanes=lanes, offsets_v=np.zeros((lanes, 6)), skew=skews, neighbour=False)
    for lane in range(lanes):
        c = model.eye_centre(lane)
        model.set_codes(lane, 2, 3, 4, c.pi, c.thresholds)
    return model


def test_margin_picks_the_worst_lane_in_both_orders():
    p = model_cases.two_tap()
    cache = {}          # the lanes' distribution, the same in both orders (a skew moves the instant only)
    for worse in (0, 1):
        skews = np.zeros(2)
        model = _trained(p, 2, skews)
        # move the worse lane's data 12 ps late after its training: its late side shrinks
        model.set_skew(worse, 12e-12)
        out = ser.margin(model, cache=cache)
        assert out["lane"] == worse
        assert out["side"] == "left"
        other_left = min(left for left, _ in out["per_lane"][1 - worse]["per_slicer"])
        assert out["margin_ui"] == pytest.approx(other_left - 12e-12 / UI, abs=0.01)


def test_linear_margin_uses_ideal_steps_and_linear_levels(post):
    model = _trained(post, 1, np.zeros(1))
    cache = {}          # a table equal to the bit shares its distribution; any other is built anew
    real, linear = ser.margin(model, cache=cache), ser.margin(model, linear=True, cache=cache)
    # the two-tap case's levels are already a plane and its PI already ideal: the same margin
    assert linear["margin_ui"] == pytest.approx(real["margin_ui"], abs=1e-5)


@pytest.mark.parametrize("pi_shift", [5, -7])
def test_estimate_against_monte_carlo_of_the_bit_by_bit_model(pi_shift):
    """Synthetic parameter file (its CTLE included), 8 lanes alike, random symbols: 240k a lane,
    codes 5 PI codes after or 7 before the eye centre, where the sub-eyes err at about 1e-3 ..
    1e-2 (5 codes before it, every estimate lay below 300 errors, too few to compare)."""
    p = params.load(model_cases.SYNTHETIC)
    model = Slice(p, offsets_v=np.zeros((8, 6)), skew=np.zeros(8), neighbour=False)
    c = model.eye_centre(0)
    pi = (c.pi + pi_shift) % 64
    for lane in range(8):
        model.set_codes(lane, 2, 3, 4, pi, c.thresholds)
    words = np.random.default_rng(7).integers(0, 4, (30000, 8, 8))
    decisions = model.run(words)
    sent = words.transpose(1, 0, 2).reshape(8, -1)
    dec = decisions.transpose(1, 0, 2, 3).reshape(8, -1, 3)
    r = np.arange(dec.shape[1]) - 8
    k = r - model.lag(0)
    ok = (k >= 8000) & (k < sent.shape[1])
    table = model.slicer_levels(0)                       # the pad's levels through the CTLE
    checked = 0
    for parity in (0, 1):
        sel = ok & (r % 2 == parity)
        tau = np.array(model.clock.instants(pi))[parity]
        x0 = tau + eye.lag(model.stage(0)[1], tau, UI) * UI
        grid = np.arange(x0 - 15e-12, x0 + 15e-12, ser.GRID_S)
        dist = ser.LevelDistribution(model.stage(0)[1], table, UI, grid, SIGMA)
        for m in range(3):
            truth = sent[:, k[sel]] > m
            errors = int(np.count_nonzero(dec[:, sel, m] != truth))
            theta = model.ladder.volts(3 * parity + m, c.thresholds[3 * parity + m])
            x_fine, curve = ser.fine_jittered(grid, dist.ser(m, theta), np.hypot(1e-12, 1e-12))
            estimate = float(np.interp(x0, x_fine, curve)) * truth.size
            if estimate < 300:
                continue
            checked += 1
            assert abs(errors - estimate) < 4 * np.sqrt(estimate) + 0.1 * estimate, (parity, m, errors, estimate)
    assert checked >= 2


def _whole_grid_crossings(dist, grid, x0, theta, m, sigma):
    x_fine, curve = ser.fine_jittered(grid, dist.ser(m, theta), sigma)
    return ser.crossing_distances(x_fine, curve, x0)


def test_lazy_search_gives_the_whole_grids_figures_from_fewer_phases(post):
    """slicer_margins builds only the blocks of phases that its searches reach, and its figures
    are those of the search on the whole grid's curve, to the last bit (4 mV of noise, to keep
    the test short)."""
    step, table = tx.pad_step(post), tx.Driver(post).levels(0, 0, 0)
    x0 = 380e-12
    grid = np.arange(x0 - 100e-12, x0 + 100e-12, ser.GRID_S)
    thresholds = [0.05, 0.1425, 0.24]
    whole = ser.LevelDistribution(step, table, UI, grid, 4e-3)
    for sigma in (0.0, np.hypot(1e-12, 1e-12)):
        lazy = ser.LevelDistribution(step, table, UI, grid, 4e-3)
        got = ser.slicer_margins(lazy, grid, x0, thresholds, sigma)
        assert 0 < lazy.blocks_built < lazy._built.size          # 400 phases: 50 blocks of 8
        want = [_whole_grid_crossings(whole, grid, x0, theta, m, sigma) for m, theta in enumerate(thresholds)]
        assert got == want
        assert all(15e-12 < d < 70e-12 for d in got[1])
    # the whole grid's curve and a window's agree wherever the window gives a figure (windows
    # that end on the walls, where the error rate moves)
    for sigma in (0.0, np.hypot(1e-12, 1e-12)):
        x_fine, full = ser.fine_jittered(grid, whole.ser(1, 0.1425), sigma)
        for lo, hi in ((0, 150), (100, 300), (150, 260), (250, grid.size), (-5, grid.size + 5)):
            part = ser._window_curve(whole, grid, x_fine, 1, 0.1425, sigma, lo, hi)
            known = np.isfinite(part)
            assert known.sum() > 600
            assert np.array_equal(part[known], full[known])


def test_lazy_search_raises_as_the_whole_grid_does(post):
    """No crossing inside the grid: the same error as crossing_distances on the whole curve; an
    instant outside the curve's figures: the grid-edge error."""
    step, table = tx.pad_step(post), tx.Driver(post).levels(0, 0, 0)
    x0 = 380e-12
    grid = np.arange(x0 - 15e-12, x0 + 60e-12, ser.GRID_S)      # the low eye's left wall is outside
    dist = ser.LevelDistribution(step, table, UI, grid, SIGMA)
    sigma = np.hypot(1e-12, 1e-12)
    with pytest.raises(ValueError, match="no crossing of 1e-12 on the left") as lazy:
        ser.slicer_margins(dist, grid, x0, [0.05, 0.1425, 0.24], sigma)
    with pytest.raises(ValueError) as whole:
        _whole_grid_crossings(dist, grid, x0, 0.05, 0, sigma)
    assert str(lazy.value) == str(whole.value)
    with pytest.raises(ValueError, match="not known"):
        ser.slicer_margins(dist, grid, grid[2], [0.05, 0.1425, 0.24], sigma)


def test_pchip_gives_scipys_figures_to_the_last_bit():
    """model.ser.pchip against scipy's PchipInterpolator: random, stepped (plateaus and turns),
    monotone and Gaussian-tail data, on uniform and uneven grids, at points between, on and
    outside the grid's points; a known answer (a straight line stays straight); bad input."""
    from scipy.interpolate import PchipInterpolator
    rng = np.random.default_rng(5)
    for trial in range(60):
        n = int(rng.integers(2, 300))
        x = np.cumsum(rng.random(n) + 0.01) * 1e-12 if trial % 2 else 3e-10 + np.arange(n) * ser.GRID_S
        y = [rng.normal(size=n), np.round(rng.normal(size=n), 1), np.sort(rng.normal(size=n)),
             np.sqrt(-2 * np.log(np.clip(10 ** rng.uniform(-25, 0, n), ser.SER_FLOOR, 1)))][trial % 4]
        x_new = np.arange(x[0] - 1e-12, x[-1] + 2e-12, ser.FINE_S)
        assert np.array_equal(ser.pchip(x, y, x_new), PchipInterpolator(x, y)(x_new)), trial
    x = np.arange(10) * 0.5e-12
    assert np.allclose(ser.pchip(x, 3.0 - 2e12 * x, [0.25e-12, 4.4e-12]), [2.5, -5.8], atol=1e-12)
    with pytest.raises(ValueError, match="rising"):
        ser.pchip([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], [0.5])
    with pytest.raises(ValueError, match="finite"):
        ser.pchip([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], [0.5])
    with pytest.raises(ValueError, match="equal length"):
        ser.pchip([0.0, 1.0, 2.0], [0.0, 1.0], [0.5])


def test_chain_is_the_plain_recursion_to_the_last_bit(post):
    """LevelDistribution._chain against the recursion written over (T, K, s, s') with numpy's
    own mean, product, einsum and sum (the form the model had before its layout changed), on a
    table with a post tap and a pulse with precursors."""
    step, table = tx.pad_step(post), tx.Driver(post).levels(0, 0, 0)
    xs = 300e-12 + np.arange(40) * 3e-12
    dist = ser.LevelDistribution(step, table, UI, xs, SIGMA)
    y = xs[:, None] + dist.cursors[None, :] * UI
    pulse = step.at(y) - step.at(y - UI)
    T, K = xs.size, dist.omega.size
    i0 = int(np.flatnonzero(dist.cursors == 0)[0])
    assert i0 >= 1                                       # the case has a precursor

    def factors(n):
        return dist._powers(pulse[:, n, None] * np.asarray(table).ravel()[None, :]).reshape(T, K, 4, 4)

    F = None
    for n in range(len(dist.cursors) - 1, i0 - 1, -1):
        E = factors(n)
        F = E.mean(axis=3) if F is None else np.einsum("tkp,tksp->tks", F, E) / 4.0
    G = None
    for n in range(i0 - 1, -1, -1):
        E = factors(n)
        G = F[:, :, :, None] * np.swapaxes(E, 2, 3) / 4.0 if G is None else np.einsum("tkdp,tksp->tkds", G, E) / 4.0
    want = G.sum(axis=3)
    got = dist._chain(pulse, np.asarray(table))
    assert got.shape == (T, K, 4)
    assert np.array_equal(got, want)


def test_bathtub_crosses_1e12_where_the_margin_says(post):
    """The bathtub's curves are the ones the margin searches: each slicer's 1e-12 crossings on
    the bathtub lie at the margin's (left, right) distances, on the right side of the instant;
    skewing the lane late moves both crossings earlier by the skew."""
    model = _trained(post, 1, np.zeros(1))
    cache = {}          # one distribution for the three calls (a skew moves the instants only)
    tub = ser.lane_bathtub(model, 0, cache=cache)
    out = ser.lane_margin(model, 0, cache=cache)
    assert len(cache) == 1
    assert tub["ser"].shape == (6, tub["phase_ui"].size)
    for k, (left, right) in enumerate(out["per_slicer"]):
        curve = tub["ser"][k]
        ok = np.isfinite(curve)
        x, y = tub["phase_ui"][ok], np.log10(np.maximum(curve[ok], 1e-300))
        d_left, d_right = ser.crossing_distances(x, 10 ** y, 0.0)
        assert d_left == pytest.approx(left, abs=0.002)
        assert d_right == pytest.approx(right, abs=0.002)
        assert curve[np.argmin(np.abs(tub["phase_ui"]))] < 1e-12
    model.set_skew(0, 6e-12)
    late = ser.lane_bathtub(model, 0, cache=cache)
    assert len(cache) == 1
    assert late["instant_ui"][0] == pytest.approx(tub["instant_ui"][0] - 6e-12 / UI, abs=1e-9)


def _whole_k_chain_levelled(dist, terms, old, edge, table):
    """LevelDistribution._chain_levelled as it was before its frequencies were taken in blocks:
    the recursion over the whole K at once (the reference of the test below)."""
    _quarter = ser._quarter
    T, K = terms.shape[0], dist.omega.size
    i0 = int(np.flatnonzero(dist.cursors == 0)[0])
    dw = dist.omega[0]
    levels = table.ravel()

    def powers(c):
        z = np.exp(-1j * (dw * c))
        return np.cumprod(np.broadcast_to(z[..., None], z.shape + (K,)), axis=-1)

    def factors(n):
        return powers(np.moveaxis(terms[:, n], 0, -1))

    if edge is None:
        F = np.broadcast_to(powers(np.broadcast_to(table[:, :, None], (4, 4, T))), (4, 4, T, K))
    else:
        F4 = None
        for n in range(old.shape[1] - 1, -1, -1):
            z = np.exp(-1j * (dw * (old[:, n, None] * levels[None, :])))
            E = np.cumprod(np.broadcast_to(z.T[:, :, None], (16, T, K)), axis=-1).reshape(4, 4, T, K)
            if F4 is None:
                F4 = np.true_divide(E[:, 0] + ((E[:, 1] + E[:, 2]) + E[:, 3]), 4)
            else:
                F4 = _quarter(np.einsum("ptk,sptk->stk", F4, E))
        E = powers(edge[None, None, :] * table[:, :, None])
        F = E if F4 is None else E * F4[None]
    for n in range(terms.shape[1] - 1, i0 - 1, -1):
        F = _quarter((factors(n) * F[None]).sum(axis=2))
    pre = list(range(i0 - 1, -1, -1))
    if not pre:
        return np.ascontiguousarray((_quarter(F.sum(axis=1))).transpose(1, 2, 0))
    E = factors(pre[0])
    H = _quarter((E.transpose(1, 0, 2, 3, 4) * F[:, None]).sum(axis=2))
    if len(pre) == 1:
        return np.ascontiguousarray(_quarter(H.sum(axis=1)).transpose(1, 2, 0))
    E = factors(pre[1])
    H = E.transpose(2, 0, 1, 3, 4) * H[:, None]
    for n in pre[2:]:
        H = _quarter((factors(n)[None] * H[:, None]).sum(axis=3))
    return np.ascontiguousarray(_quarter(_quarter(H.sum(axis=(1, 2)))).transpose(1, 2, 0))


def test_level_following_chain_in_blocks_of_frequencies_is_the_whole_recursion_to_the_last_bit():
    """_chain_levelled (the frequencies in blocks of KCHUNK, the powers continued from block
    to block, a cursor of all-zero terms not accumulated) against the whole-K recursion, on the
    committed tt parameter file's level steps at the grid's first phases (old cursors, an
    edge term, precursors before the step's start); and each phase's figures the same in a
    block of 8 phases and in a block of 3 (the blocks of phases are independent)."""
    p = params.load(Path(__file__).resolve().parents[1] / "model" / "params" / "tt.json", "tt")
    model = Slice(p, neighbour=False)
    dist = ser._lane_setup(model, 0, False, False, ser.NOISE_V, ser.RJ_DATA_S, ser.RJ_WCK_S, None)[0]
    near, old, edge = dist._pulse
    rows = slice(0, 8)
    terms = near[rows]
    assert dist.omega.size > 2 * ser.KCHUNK and dist.omega.size % ser.KCHUNK
    assert old.shape[1] > 0 and edge is not None
    assert any(not terms[:, n].any() for n in range(terms.shape[1]))     # a zero cursor
    assert all(terms[:, n].any() for n in range(terms.shape[1]) if n >= list(dist.cursors).index(0))
    got = dist._chain_levelled(terms, old[rows], edge[rows], dist._table)
    want = _whole_k_chain_levelled(dist, terms, old[rows], edge[rows], dist._table)
    assert got.shape == want.shape == (8, dist.omega.size, 4)
    assert np.array_equal(got.view(np.float64), want.view(np.float64))
    part = dist._chain_levelled(near[5:8], old[5:8], edge[5:8], dist._table)
    assert np.array_equal(part.view(np.float64), got[5:].view(np.float64))
    # one block of all K (no power carried over): the same figures
    saved = ser.KCHUNK
    try:
        ser.KCHUNK = dist.omega.size + 1
        whole = dist._chain_levelled(terms, old[rows], edge[rows], dist._table)
    finally:
        ser.KCHUNK = saved
    assert np.array_equal(whole.view(np.float64), want.view(np.float64))


# ---- the front end's noise: the slicers' 2 mV and the equaliser's, root sum of squares -------

def _noisy(p, volts):
    """p with the equaliser's output noise volts[k] (V rms) at peaking code k."""
    return replace(p, ctle=tuple(replace(c, noise_v=v) for c, v in zip(p.ctle, volts)))


def test_the_margin_counts_the_equalisers_noise_at_the_lanes_peaking_code(post):
    """margin and bathtub read the Slice's noise at the lane's code, sqrt(2 mV^2 + n_p^2): equal
    to the explicit figure given, smaller than the slicers' 2 mV alone; a noiseless equaliser
    gives the former 2 mV figure to the last bit."""
    noisy = _noisy(post, (9e-3, 3e-3, 6e-3, 12e-3))
    quiet = _trained(post, 1, np.zeros(1))
    assert quiet.decision_noise_v(0) == ser.NOISE_V == 2e-3        # WIRE's stage: noiseless
    base = ser.margin(quiet)
    assert base["margin_ui"] == ser.margin(quiet, noise_v=ser.NOISE_V)["margin_ui"]
    model = _trained(noisy, 1, np.zeros(1))                         # at the reset code 1: 3 mV
    total = np.hypot(2e-3, 3e-3)
    assert model.decision_noise_v(0) == pytest.approx(total, rel=1e-15)
    counted = ser.margin(model)
    assert counted["per_lane"][0]["noise_v"] == pytest.approx(total, rel=1e-15)
    assert counted["margin_ui"] == ser.margin(model, noise_v=total)["margin_ui"]
    assert counted["margin_ui"] < base["margin_ui"]
    # at code 3 (12 mV): the total follows the code (the stage is a wire at every code)
    c = model.codes[0]
    model.set_codes(0, c["msb"], c["lsb"], c["deemph"], c["pi"], c["thresholds"], peaking=3)
    assert model.decision_noise_v(0) == pytest.approx(np.hypot(2e-3, 12e-3), rel=1e-15)
    assert ser.margin(model)["margin_ui"] < counted["margin_ui"]
    tub = ser.lane_bathtub(model, 0)
    tub_given = ser.lane_bathtub(model, 0, noise_v=np.hypot(2e-3, 12e-3))
    assert np.array_equal(tub["ser"], tub_given["ser"], equal_nan=True)
    # a Slice given one rms keeps it at every code
    fixed = Slice(noisy, lanes=1, noise_v=2e-3)
    assert [fixed.decision_noise_v(0, k) for k in range(4)] == [2e-3] * 4
