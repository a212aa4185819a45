"""Tests of model.account, the margin's account from an ideal receiver to the product: the ideal
equaliser's step against its closed forms and an integration of its equations; the sweep of its
zero on a known peak, in both orders; the window edges and the tents' best instant with unequal
windows in both orders; the eye's own centre on a ramp step against a direct sum of the error
rate (Gaussian tails over every three-symbol sequence, the jitter convolved); the best codes on
the two-tap channel without ISI; the steps on the two-tap channel (the Slice's path of step 3 is
the ideal path's on a wire, the last step is ser.lane_margin's reading of the trained codes, the
noise step moves with the equaliser's noise); a closed eye a margin of 0; and the refusals
(an empty or garbled sweep, a corner scale, a code missing, a NaN in the parameters), each
naming its step."""

import math
from dataclasses import replace

import numpy as np
import pytest
from scipy.special import ndtr

from model import account, ser, tx
from model.slice import Slice

import model_cases

UI = 125e-12
CODES = {"msb": 2, "lsb": 3, "deemph": 0, "peaking": 1, "pi": 0, "thresholds": [16] * 6}


# ------------------------------------------------------------------------ the ideal equaliser

@pytest.mark.parametrize("zero, which", [(8e9, "first"), (20e9, "second")])
def test_a_zero_on_a_pole_leaves_the_other_pole_alone(zero, which):
    h = account.equaliser_step(zero, 8e9, 20e9)
    other = 2 * np.pi * (20e9 if which == "first" else 8e9)
    t = h.t
    assert np.max(np.abs(h.samples - (1 - np.exp(-other * t)))) < 1e-12


def test_the_equalisers_step_is_its_equations_integrated():
    """y = (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) of a unit step, by RK4 on x1' = wp1 (1 - x1),
    x2' = wp2 (x1 - x2), y = x2 + x2'/wz: the closed form within 1e-6; its slope at 0+ is
    wp1 wp2 / wz, its end 1 (0 dB at DC)."""
    fz, f1, f2 = 1.9e9, 16e9, 32e9
    z, a, b = (2 * np.pi * f for f in (fz, f1, f2))
    h = account.equaliser_step(fz, f1, f2)
    dt = 0.02e-12
    x1 = x2 = 0.0
    out = {}
    f = lambda u1, u2: (a * (1 - u1), b * (u1 - u2))       # noqa: E731
    marks = {int(round(k * 1e-12 / dt)): k for k in (1, 5, 20, 60, 300)}
    for n in range(max(marks) + 1):
        if n in marks:
            out[marks[n]] = x2 + b * (x1 - x2) / z
        k1 = f(x1, x2)
        k2 = f(x1 + dt / 2 * k1[0], x2 + dt / 2 * k1[1])
        k3 = f(x1 + dt / 2 * k2[0], x2 + dt / 2 * k2[1])
        k4 = f(x1 + dt * k3[0], x2 + dt * k3[1])
        x1 += dt / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        x2 += dt / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
    for ps, y in out.items():
        assert h.at(ps * 1e-12) == pytest.approx(y, abs=1e-6)
    assert abs(h.samples[0]) < 1e-12
    fine = account.equaliser_step(fz, f1, f2, dt_s=1e-16, length_s=1e-15)
    assert (fine.samples[1] - fine.samples[0]) / fine.dt_s == pytest.approx(a * b / z, rel=0.001)
    assert h.samples[-1] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("bad", [(0.0, 8e9, 16e9), (1e9, 8e9, 8e9), (1e9, -8e9, 16e9), (float("nan"), 8e9, 16e9)])
def test_the_equaliser_refuses_a_zero_or_poles_it_cant_have(bad):
    with pytest.raises(ValueError, match="equaliser"):
        account.equaliser_step(*bad)


# ------------------------------------------------------------------------------- the sweep

def peak(at_hz):
    return lambda z: 0.3 - abs(math.log(z / at_hz))


@pytest.mark.parametrize("at_hz", [2.2e9, 1.43e9])
@pytest.mark.parametrize("reverse", [False, True])
def test_the_sweep_finds_a_peak_within_its_last_step_in_both_orders(at_hz, reverse):
    zeros = account.EQ_ZEROS_HZ[::-1] if reverse else account.EQ_ZEROS_HZ
    z, m, tried = account.sweep_zero(peak(at_hz), zeros)
    assert abs(math.log(z / at_hz)) <= math.log(1.25) / 2 ** account.EQ_REFINE_ROUNDS
    assert m == pytest.approx(peak(at_hz)(z)) and len(tried) == len(zeros) + 2 * account.EQ_REFINE_ROUNDS


def test_the_sweep_takes_the_lowest_zero_on_a_tie_and_a_peak_beyond_its_end_at_the_end():
    z, _, _ = account.sweep_zero(lambda z: 0.0, account.EQ_ZEROS_HZ[::-1])
    assert z == min(account.EQ_ZEROS_HZ)
    z, _, _ = account.sweep_zero(peak(0.5e9), account.EQ_ZEROS_HZ)
    assert z == min(account.EQ_ZEROS_HZ)


@pytest.mark.parametrize("zeros, evaluate, match", [
    ((), peak(2e9), "empty"), ((1e9, -2e9), peak(2e9), "finite and > 0"),
    ((1e9, float("nan")), peak(2e9), "finite and > 0"), ((1e9, 2e9), lambda z: float("nan"), "margin of nan")])
def test_the_sweep_refuses_an_empty_or_garbled_sweep(zeros, evaluate, match):
    with pytest.raises(ValueError, match=match):
        account.sweep_zero(evaluate, zeros)


# ---------------------------------------------------------------- windows, tents, best instant

def parabola(xs_ps, bump_at=None, bump_log=None):
    log = -20 + 0.008 * (xs_ps - 50.0) ** 2
    if bump_at is not None:
        log[xs_ps == bump_at] = bump_log
    return 10.0 ** log


def test_window_edges_of_a_known_curve():
    """log10 SER = -20 + 0.008 (x - 50)^2 (x in ps): 1e-12.05 at 50 -+ 31.52 ps (the guard),
    1e-12 at 50 -+ 31.62 ps (no guard)."""
    xs = np.arange(0.0, 101.0)
    S = parabola(xs)[:, None]
    L, R = account.window_edges(xs, S)
    assert L[0] == pytest.approx(50 - math.sqrt(7.95 / 0.008), abs=0.01)
    assert R[0] == pytest.approx(50 + math.sqrt(7.95 / 0.008), abs=0.01)
    L, R = account.window_edges(xs, S, guard_decades=0.0)
    assert R[0] - L[0] == pytest.approx(2 * math.sqrt(8 / 0.008), abs=0.02)


def test_a_bump_within_the_guard_splits_the_window_and_one_below_it_does_not():
    xs = np.arange(0.0, 101.0)
    L, R = account.window_edges(xs, parabola(xs, 30.0, -12.02)[:, None])
    assert 30 < L[0] < 31 and R[0] == pytest.approx(81.52, abs=0.01)      # the longer part, right of it
    L, R = account.window_edges(xs, parabola(xs, 30.0, -12.2)[:, None])
    assert L[0] == pytest.approx(18.48, abs=0.01)


def test_window_edges_mark_a_closed_column_and_refuse_what_they_cant_read():
    xs = np.arange(0.0, 101.0)
    L, R = account.window_edges(xs, np.stack([parabola(xs), np.full(xs.size, 1e-3)], axis=1))
    assert np.isfinite(L[0]) and np.isnan(L[1]) and np.isnan(R[1])
    with pytest.raises(ValueError, match="reaches the end"):
        account.window_edges(xs, np.full((xs.size, 1), 1e-20))
    bad = parabola(xs)
    bad[40] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        account.window_edges(xs, bad[:, None])


@pytest.mark.parametrize("swap", [False, True])
def test_the_best_instant_is_the_largest_of_the_smallest_sub_eyes_margin_in_both_orders(swap):
    a = (np.array([0.0, 10.0]), np.array([100.0, 90.0]))     # sub-eye A: two thresholds
    b = (np.array([20.0, np.nan]), np.array([70.0, np.nan]))  # sub-eye B: one open threshold
    edges = [b, a] if swap else [a, b]
    m, x, picks = account.best_instant(edges, np.arange(0.0, 100.01, 0.05))
    assert m == pytest.approx(25.0) and x == pytest.approx(45.0)
    assert picks == ([0, 0] if swap else [0, 0])
    assert account.best_instant([a, (np.array([np.nan]), np.array([np.nan]))], np.arange(0.0, 10.0)) == (0.0, None, None)
    assert account.best_instant([a, (np.array([]), np.array([]))], np.arange(0.0, 10.0)) == (0.0, None, None)


# ------------------------------------------------------------ the eye's own centre: a known eye

TR = 10e-12             # the ramp's rise
T0 = 300e-12            # its start
LEVELS = np.array([0.0, 0.1, 0.2, 0.3])


def ramp_receiver(noise_v=2e-3):
    dt = 0.25e-12
    step = tx.Step(dt, T0, np.linspace(0.0, 1.0, int(round(TR / dt)) + 1))
    table = np.broadcast_to(LEVELS[:, None], (4, 4)).copy()
    return account.IdealReceiver(step, table, UI, None, None, noise_v)


def direct_margin(noise_v=2e-3, jitter_s=math.sqrt(2) * 1e-12):
    """The ramp eye's largest per-side margin (UI) at 1e-12 by a direct sum: the sample at x is
    the previous, decided and next symbols' levels through the ramp, each sub-eye's error rate
    1/64 of the Gaussian tails over the 64 sequences, convolved with the jitter's Gaussian; the
    windows' edges, then the best instant and thresholds (0.1 ps, 1 mV)."""
    x = np.arange(T0 - 15e-12, T0 + UI + TR + 15e-12, 0.1e-12)
    r0, r1 = np.clip((x - T0) / TR, 0, 1), np.clip((x - T0 - UI) / TR, 0, 1)
    p, d, n = np.meshgrid(LEVELS, LEVELS, LEVELS, indexing="ij")
    v = (p[..., None] + (d - p)[..., None] * r0 + (n - d)[..., None] * r1).reshape(64, -1)     # (64, X)
    dec = np.broadcast_to(np.arange(4)[None, :, None], (4, 4, 4)).reshape(64)
    e = np.arange(-8 * jitter_s, 8 * jitter_s + 1e-15, 0.1e-12)
    kernel = np.exp(-0.5 * (e / jitter_s) ** 2)
    kernel /= kernel.sum()
    best = np.full(x.size, np.inf)
    for m in range(3):
        thetas = np.arange(LEVELS[m] + 1e-3, LEVELS[m + 1], 1e-3)
        z = (thetas[:, None, None] - v[None]) / noise_v                                  # (J, 64, X)
        wrong = np.where((dec > m)[None, :, None], ndtr(z), ndtr(-z)).sum(axis=1) / 64
        sub = np.full(x.size, -np.inf)
        for row in wrong:
            s = np.convolve(row, kernel, mode="same")
            ok = np.flatnonzero(s <= 1e-12)
            if ok.size:
                runs = np.split(ok, np.flatnonzero(np.diff(ok) > 1) + 1)
                run = max(runs, key=len)
                sub = np.maximum(sub, np.minimum(x - x[run[0]], x[run[-1]] - x))
        best = np.minimum(best, sub)
    return float(best.max()) / UI


def test_the_eyes_own_centre_of_a_ramp_is_the_direct_sums():
    got = account.own_centre_margin(ramp_receiver(), 0, {})
    want = direct_margin()
    assert want == pytest.approx(0.4035, abs=0.003)          # (UI - TR/2)/2 - 6.74 sigma_t, about
    assert got["margin_ui"] == pytest.approx(want, abs=0.0015)
    assert got["search_margin_ui"] == pytest.approx(got["margin_ui"], abs=0.003)    # the search's 2 ps grid
    # the thresholds: the middle one at the middle, the outer ones mirrored about it, near 3/4 of
    # the way to the outer levels (where the steepest and the slowest edges balance)
    th = got["thresholds_v"]
    assert th[1] == pytest.approx(0.15, abs=0.5e-3) and th[0] + th[2] == pytest.approx(0.3, abs=1e-3)
    assert th[0] == pytest.approx(0.075, abs=3e-3)
    assert not got["closed"]
    # (the jitter twice as large would move the margin by about 6.74 * 1.41 ps, 0.076 UI; a sign
    # swapped in the tents or the edges would leave no open instant)


def test_a_closed_eye_is_a_margin_of_zero():
    closed = account.IdealReceiver(ramp_receiver().step, np.zeros((4, 4)), UI, None, None, 2e-3)
    got = account.own_centre_margin(closed, 0, {})
    assert got["margin_ui"] == 0.0 and got["closed"]


# ----------------------------------------------------------- the Slice's steps on a known lane

def flat_params(**kw):
    """The two-tap channel without ISI (a 10 ps edge), levels 0, 50, 100, 150 mV (small levels:
    fewer frequencies in the distributions), the ladder's code 16 at each sub-eye's middle, ideal
    PI, no aperture, the receive stage a wire."""
    return model_cases.two_tap(a=1.0, edge=10e-12, level_v=0.05, centres=(0.025, 0.075, 0.125), **kw)


def test_the_best_codes_lie_within_the_code_grids_of_the_eyes_own_centre():
    p = flat_params()
    model = Slice(p, offset_sigma_v=0.0, skew=0.0, noise_v=2e-3, neighbour=False)
    model.set_codes(0, 2, 3, 0, 0, [16] * 6)
    cache = {}                                                # one distribution for them all
    own = account.own_centre_margin(model, 0, cache)["margin_ui"]
    pi, th = account.best_codes(model, 0, cache)
    model.set_codes(0, 2, 3, 0, pi, th)
    best = ser.lane_margin(model, 0, cache=cache)["margin_ui"]
    # the PI's grid (3.906 ps) costs up to half a code a side, the ladder's (2.5 mV) a little
    assert own - 1.953e-12 / UI - 0.002 <= best <= own + 0.001
    for q in ((pi - 1) % 64, (pi + 1) % 64):                  # no neighbouring PI code does better
        model.set_codes(0, 2, 3, 0, q, th)
        assert ser.lane_margin(model, 0, cache=cache)["margin_ui"] <= best + 1e-9


@pytest.mark.parametrize("offset_mv, skew_lsb", [(5.0, 0), (-5.0, 0), (0.0, 2), (0.0, -2)])
def test_the_best_codes_move_with_an_offset_and_a_skew_by_their_codes_with_their_signs(offset_mv, skew_lsb):
    """v + n > threshold + offset: an offset of 2 codes (5 mV) moves each best threshold 2 codes
    the other way; a skew of 2 PI steps (the lane's data later) moves the best PI code 2 later."""
    p = flat_params()

    def best(offset_v, skew_s):
        model = Slice(p, lanes=1, offsets_v=np.full((1, 6), offset_v), skew=[skew_s], noise_v=2e-3)
        model.set_codes(0, 2, 3, 0, 0, [16] * 6)
        return account.best_codes(model, 0, {})

    pi0, th0 = best(0.0, 0.0)
    pi, th = best(offset_mv * 1e-3, skew_lsb * 250e-12 / 64)
    assert th == tuple(t - round(offset_mv / 2.5) for t in th0)
    # (ck and ckb 125 ps apart: the codes one UI, 32 codes, apart are equally good, and the first wins)
    assert (pi - pi0 - skew_lsb) % 32 == 0


def test_the_steps_on_the_flat_lane():
    """Step 3 on the Slice's wire stage is the ideal path's own centre of the same pad step and
    levels; step 8 is the margin row's reading of the lane at the trained codes to the last bit
    (ser.margin), with the equaliser's noise counted (3 mV here: below step 7's, at 2 mV)."""
    noisy = tuple(replace(c, noise_v=3e-3) for c in flat_params().ctle)
    p = flat_params()
    p = replace(p, ctle=noisy)
    centre = Slice(p, lanes=2, noise_v=2e-3).ser_centre(0)           # "trained" at the model's centre
    codes = dict(CODES, pi=centre.pi, thresholds=list(centre.thresholds))
    steps = account.account(p, codes, steps=account.STEP_NAMES[2:], lanes=2)
    by = {s.name: s for s in steps}
    assert [s.number for s in steps] == [3, 4, 5, 6, 7, 8]
    pad = tx.pad_step(p, "rx")
    table = tx.Driver(p).levels(2, 3, 0)
    ideal = account.IdealReceiver(pad, table, UI, tx.xtalk_step(p), tx.neighbour_volts(), 2e-3)
    # the Slice's stage holds one level step (the level-following chain), the ideal path none: the
    # searches' figures equal to rounding; on the flat top of the threshold's optimum each may
    # pick another threshold, so the readings there agree within 0.001 UI
    own = account.own_centre_margin(ideal, 0, {})
    assert by["equaliser"].detail["search_margin_ui"] == pytest.approx(own["search_margin_ui"], abs=1e-5)
    assert by["equaliser"].margin_ui == pytest.approx(own["margin_ui"], abs=1e-3)
    model = Slice(p, lanes=2)
    model.set_codes(0, 2, 3, 0, codes["pi"], codes["thresholds"], peaking=1)
    row = ser.margin(model, lanes=[0])
    assert by["noise"].margin_ui == row["margin_ui"]
    assert by["noise"].detail["noise_mv"] == pytest.approx(math.hypot(2.0, 3.0))
    assert by["noise"].margin_ui < by["trained"].margin_ui
    assert by["clock"].margin_ui <= by["equaliser"].margin_ui + 0.001
    lines = account.table_lines(steps, "two-tap")
    assert len(lines) == 2 + 2 * len(steps) and "8 noise" in lines[-len(steps) - 1]


def test_every_step_of_a_closed_lane_is_zero_not_a_failure():
    p = model_cases.two_tap(a=0.5, edge=10e-12, level_v=0.05, centres=(0.025, 0.075, 0.125))   # half in the next UI
    steps = account.account(p, CODES, steps=account.STEP_NAMES[2:], lanes=1)
    assert all(s.margin_ui == 0.0 and s.closed for s in steps)


def test_the_ideal_steps_run_on_the_flat_lane():
    p = flat_params()
    steps = account.account(p, CODES, steps=("ideal", "driver"), sweep=(8e9,), rounds=0, lanes=1)
    assert [s.name for s in steps] == ["ideal", "driver"]
    for s in steps:
        assert 0.0 <= s.margin_ui < 0.5 and len(s.detail["sweep"]) == 1
        assert s.detail["equaliser_hz"][1:] == account.EQ_POLES_HZ


# ------------------------------------------------------------------------------- refusals

@pytest.mark.parametrize("kw, step, match", [
    (dict(sweep=()), "step 1 (ideal)", "empty"),
    (dict(res_scale=float("nan")), "step 1 (ideal)", "res_scale"),
    (dict(cap_scale=0.0), "step 1 (ideal)", "cap_scale"),
])
def test_the_account_names_the_step_it_cant_compute(kw, step, match):
    with pytest.raises(account.AccountError, match=rf"{re_escape(step)}.*{match}"):
        account.account(flat_params(), CODES, steps=("ideal",), **kw)


def re_escape(text):
    import re
    return re.escape(text)


def test_a_code_missing_or_out_of_range_names_the_first_step_asked_for():
    bad = {k: v for k, v in CODES.items() if k != "peaking"}
    with pytest.raises(account.AccountError, match=r"step 7 \(trained\).*peaking"):
        account.account(flat_params(), bad, steps=("trained", "noise"))
    with pytest.raises(account.AccountError, match=r"step 4 \(clock\).*PI"):
        account.account(flat_params(), dict(CODES, pi=64), steps=("clock",))


def test_a_nan_in_the_parameters_fails_the_step_that_reads_it():
    p = replace(flat_params(), xtalk_rx=np.array([0.0, np.nan, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]))
    with pytest.raises(account.AccountError, match=r"step 3 \(equaliser\)"):
        account.account(p, CODES, steps=("equaliser",), lanes=1)


def test_the_account_refuses_steps_it_does_not_have():
    for steps in ((), ("ideal", "kickback"), "ideal"):
        with pytest.raises(ValueError, match="steps"):
            account.account(flat_params(), CODES, steps=steps)


def test_the_step_figures_are_named_for_the_model_bench():
    assert [account.StepMargin(k, n, 0.0).figure for k, n in enumerate(account.STEP_NAMES, 1)] == [
        "account_1_ideal_ui", "account_2_driver_ui", "account_3_equaliser_ui", "account_4_clock_ui",
        "account_5_offsets_ui", "account_6_centre_ui", "account_7_trained_ui", "account_8_noise_ui"]
