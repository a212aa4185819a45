"""Tests of the receive stage that follows the pad's level (model.rx.RxStage's level steps,
rx.path_weights, rx.SlicerSteps) through the model's waveforms, eyes and bit-by-bit Slice, and of
the parameter file's level entries (model.params: refused when missing or garbled)."""

import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import eye, params, rx, tx
from model.params import ParamsError
from model.slice import Slice

UI = 125e-12
SYNTHETIC = Path(__file__).resolve().parent / "cases" / "model_params_synthetic.json"
LEVELS_V = (0.0, 0.15, 0.30)


def ramp(t0=0.0, rise=20e-12, dt=1e-12, length=0.6e-9):
    t = dt * np.arange(int(round(length / dt)))
    return tx.Step(dt, 0.0, np.clip((t - t0) / rise, 0.0, 1.0))


def linear_stage(rises, falls, h=None, levels=LEVELS_V):
    """A stage of f(V) = V with the given level steps (h: the middle step, default rises[1])."""
    in_v = np.array([-0.1, 0.5])
    return rx.RxStage(in_v=in_v, out_v=in_v, step=h or rises[1], gain_v_per_v=1.0,
                      levels_pad_v=list(levels), rises=list(rises), falls=list(falls))


def crossing(t, v, lo, hi, after):
    """The first time after `after` (s) at which v crosses the middle of lo and hi."""
    mid = 0.5 * (lo + hi)
    sel = t >= after
    tt, vv = t[sel], v[sel]
    above = (vv - mid) * np.sign(hi - lo) >= 0
    j = int(np.flatnonzero(above)[0])
    return float(tt[j - 1] + (mid - vv[j - 1]) / (vv[j] - vv[j - 1]) * (tt[j] - tt[j - 1]))


# ------------------------------------------------------------------------- path weights

def test_path_weights_known_answers_in_both_directions():
    g = [0.0, 0.15, 0.30]
    for a, b, want in ((0.0, 0.30, [0.25, 0.5, 0.25]), (0.0, 0.15, [0.5, 0.5, 0.0]),
                       (0.05, 0.25, [1 / 6, 2 / 3, 1 / 6]), (-0.10, 0.0, [1.0, 0.0, 0.0]),
                       (0.30, 0.50, [0.0, 0.0, 1.0])):
        assert np.allclose(rx.path_weights(g, np.array(a), np.array(b)), want, atol=1e-12), (a, b)
        assert np.allclose(rx.path_weights(g, np.array(b), np.array(a)), want, atol=1e-12), (b, a)
    # a step too small for a path: the hats at the level
    assert np.allclose(rx.path_weights(g, np.array(0.1), np.array(0.1)), [1 / 3, 2 / 3, 0.0])
    # against a numeric mean of the hats
    v = np.linspace(-0.05, 0.4, 400001)
    hats = np.stack([np.interp(v, g, np.eye(3)[j]) for j in range(3)])
    assert np.allclose(rx.path_weights(g, np.array(-0.05), np.array(0.4)), hats.mean(axis=1), atol=1e-5)


def test_weights_go_to_the_rises_for_a_rise_and_to_the_falls_for_a_fall():
    s = linear_stage([ramp()] * 3, [ramp()] * 3)
    up, down = s.weights(np.array(0.0), np.array(0.15)), s.weights(np.array(0.15), np.array(0.0))
    assert np.allclose(up, [0.5, 0.5, 0, 0, 0, 0]) and np.allclose(down, [0, 0, 0, 0.5, 0.5, 0])


# ------------------------------------------------------------- the form, known answers

def _pattern():
    return np.array([0] * 8 + [3] * 8 + [0] * 8 + [1] * 8 + [0] * 8)


def _pads():
    s = np.arange(4)
    return np.broadcast_to((0.1 * s)[:, None], (4, 4)).astype(float)   # pad 0, 0.1, 0.2, 0.3 V


def test_a_level_independent_stage_gives_the_one_step_form_to_rounding():
    """Every level's rise and fall the middle step: the waveform is the Hammerstein form's."""
    h = ramp(rise=30e-12)
    s = linear_stage([h] * 3, [h] * 3)
    g = ramp(t0=5e-12, rise=60e-12)
    pads = _pads()
    table = s.levels(pads)
    t1, v1 = eye.waveform(s.step(g), table, _pattern(), UI, dt=1e-12)
    t2, v2 = eye.waveform(s.steps(g), table, _pattern(), UI, dt=1e-12, pad_table=pads)
    assert np.array_equal(t1, t2) and np.max(np.abs(v1 - v2)) < 1e-12


def test_a_slower_rise_at_the_bottom_delays_rises_out_of_it_not_falls_into_it():
    """The bottom level's rise step 20 ps late, every other step the same (a 20 ps ramp): a rise
    from level 0 to level 1 (its path [0, 0.1 V]: the bottom's weight 2/3) goes through 1/3 of
    the early ramp, done at 20 ps, and 2/3 of the late one: its middle at 25 ps, 15 ps after the
    level-independent stage's (10 ps); the falls from level 1 and level 3 into level 0 are
    those of the level-independent stage, to rounding."""
    h = ramp(rise=20e-12)
    late = ramp(t0=20e-12, rise=20e-12)
    fast = linear_stage([h] * 3, [h] * 3)
    slow = linear_stage([late, h, h], [h] * 3, h=h)
    g = ramp(t0=0.0, rise=1e-12)                    # a pad that steps at once
    pads, pattern = _pads(), _pattern()
    out = {}
    for name, s in (("fast", fast), ("slow", slow)):
        out[name] = eye.waveform(s.steps(g), s.levels(pads), pattern, UI, dt=1e-12, pad_table=pads)
    t, vf = out["fast"]
    _, vs = out["slow"]
    # the rise 0 -> 1 at symbol 24 (pad 0 -> 0.1 V): path weights [2/3, 1/3, 0]
    t_rise = 24 * UI
    d = crossing(t, vs, 0.0, 0.1, t_rise) - crossing(t, vf, 0.0, 0.1, t_rise)
    assert d == pytest.approx(15e-12, abs=0.6e-12)
    # the rise 0 -> 3 at symbol 8 (path [0, 0.3]: the bottom's weight 1/6 of a 20 ps delay, the
    # step mixed: its middle crosses later than the fast one's, by less than the 0 -> 1 rise's)
    d3 = crossing(t, vs, 0.0, 0.3, 8 * UI) - crossing(t, vf, 0.0, 0.3, 8 * UI)
    assert 0.5e-12 < d3 < d
    # the falls into level 0 (symbols 16 from 3, 32 from 1): unchanged
    for k in (16, 32):
        window = (t >= k * UI) & (t < (k + 8) * UI)
        assert np.max(np.abs(vs[window] - vf[window])) < 1e-12, k


def test_a_slower_fall_into_the_bottom_moves_falls_not_rises():
    """The mirror case: the bottom's fall step late delays the falls into level 0 only."""
    h = ramp(rise=20e-12)
    late = ramp(t0=20e-12, rise=20e-12)
    fast = linear_stage([h] * 3, [h] * 3)
    slow = linear_stage([h] * 3, [late, h, h], h=h)
    g = ramp(t0=0.0, rise=1e-12)
    pads, pattern = _pads(), _pattern()
    t, vf = eye.waveform(fast.steps(g), fast.levels(pads), pattern, UI, dt=1e-12, pad_table=pads)
    _, vs = eye.waveform(slow.steps(g), slow.levels(pads), pattern, UI, dt=1e-12, pad_table=pads)
    d = crossing(t, vs, 0.1, 0.0, 32 * UI) - crossing(t, vf, 0.1, 0.0, 32 * UI)
    assert d == pytest.approx(15e-12, abs=0.6e-12)
    for k in (8, 24):                                    # the rises out of level 0
        window = (t >= k * UI) & (t < (k + 8) * UI)
        assert np.max(np.abs(vs[window] - vf[window])) < 1e-12, k


def test_the_periodic_samples_match_the_waveform():
    """eye.slot_samples (the eye centre's and the folds' periodic form) against eye.waveform on
    the same repeated pattern, with a level-dependent stage."""
    h = ramp(rise=20e-12)
    s = linear_stage([ramp(t0=15e-12, rise=40e-12), h, ramp(rise=10e-12)],
                     [ramp(t0=5e-12, rise=30e-12), h, h], h=h)
    g = ramp(t0=3e-12, rise=80e-12)
    pads = _pads() + 0.01 * np.arange(4)[None, :]       # the previous symbol moves the level
    table = s.levels(pads)
    pattern = np.array([0, 3, 1, 0, 2, 2, 3, 0, 1, 1, 3, 2])
    steps = s.steps(g)
    taus = np.array([40e-12, 90e-12])
    periodic = eye.slot_samples(steps, table, pattern, taus, UI, pad_table=pads)
    reps = 6
    t, v = eye.waveform(steps, table, np.tile(pattern, reps), UI, dt=0.25e-12, pad_table=pads)
    last = (reps - 1) * pattern.size
    for j, tau in enumerate(taus):
        want = np.interp((last + np.arange(pattern.size)) * UI + tau, t, v)
        assert np.allclose(periodic[j], want, atol=1e-9)
    with pytest.raises(ValueError, match="pad's table"):
        eye.slot_samples(steps, table, pattern, taus, UI)


# ------------------------------------------------------------------- the bit-by-bit model

def _levelled(p):
    """The synthetic parameters with level-dependent steps: the bottom's rise and fall later and
    slower, the top's faster."""
    out = []
    for e in p.ctle:
        h = e.step
        t = e.dt_s * np.arange(h.size)
        slow = np.interp(t - 15e-12, t * 1.4, h, left=0.0)
        quick = np.interp(t, t * 0.8, h)
        levels = (params.CtleLevel(0.0, e.dt_s, e.t0_s, slow, np.interp(t - 8e-12, t, h, left=0.0), 0.0, 0.02),
                  params.CtleLevel(0.15, e.dt_s, e.t0_s, h, h, 0.14, 0.16),
                  params.CtleLevel(0.28, e.dt_s, e.t0_s, quick, quick, 0.28, 0.30))
        out.append(replace(e, levels=levels))
    return replace(p, ctle=tuple(out))


def test_the_slice_follows_the_waveform_of_a_level_dependent_stage():
    """Noiseless, no neighbour: the Slice's slicer inputs at its sampling instants are those of
    eye.waveform for the same symbols (the cursor form of the level steps is the waveform's)."""
    p = _levelled(params.load(SYNTHETIC))
    model = Slice(p, lanes=1, noise=False, neighbour=False, offsets_v=np.zeros((1, 6)), skew=np.zeros(1))
    rng = np.random.default_rng(7)
    symbols = rng.integers(0, 4, size=8 * 60)
    got = []
    for n in range(60):
        model.word(symbols[None, 8 * n: 8 * n + 8])
        if n >= 1:
            got.append(model.last_v[0].copy())
    got = np.concatenate(got)
    steps, pads = model.steps_of(0)
    table = model.slicer_levels(0)
    t, v = eye.waveform(steps, table, symbols, p.ui_s, dt=0.25e-12, pad_table=pads)
    te, to = model.clock.instants(0)
    slots = np.arange(got.size)
    times = slots * p.ui_s + np.where(slots % 2 == 0, te, to)
    want = np.interp(times, t, v)
    assert np.allclose(got[40:], want[40:], atol=1e-6)
    # and the stage does follow the level here: the level-independent stage differs
    flat = Slice(params.load(SYNTHETIC), lanes=1, noise=False, neighbour=False, offsets_v=np.zeros((1, 6)),
                 skew=np.zeros(1))
    other = []
    for n in range(60):
        flat.word(symbols[None, 8 * n: 8 * n + 8])
        if n >= 1:
            other.append(flat.last_v[0].copy())
    assert np.max(np.abs(np.concatenate(other)[40:] - got[40:])) > 2e-3


def test_run_gives_the_words_decisions_with_level_steps():
    p = _levelled(params.load(SYNTHETIC))
    rng = np.random.default_rng(3)
    words = rng.integers(0, 4, size=(50, 8, 8))
    a, b = Slice(p, seed="s"), Slice(p, seed="s")
    one = np.array([a.word(w) for w in words])
    assert np.array_equal(one, b.run(words))


# ------------------------------------------------------------------- the parameter file

def _data():
    return json.loads(SYNTHETIC.read_text())


def _write(tmp_path, data):
    path = tmp_path / "p.json"
    path.write_text(json.dumps(data))
    return path


def test_a_file_without_the_level_entries_is_refused_naming_the_entry(tmp_path):
    data = _data()
    entry = data["ctle"]["codes"][1]
    del entry["levels"]
    with pytest.raises(ParamsError, match=rf"p\.json: ctle\.codes\[1\] \(code {entry['code']}\)\.levels: missing"):
        params.load(_write(tmp_path, data))


@pytest.mark.parametrize("change, message", [
    (lambda lv: lv.pop(), r"levels: not a list of at least 2"),
    (lambda lv: lv.__setitem__(1, dict(lv[1], pad_v=lv[0]["pad_v"])), r"levels\[1\]\.pad_v: .* does not rise"),
    (lambda lv: lv[0].pop("fall"), r"levels\[0\]\.fall: missing"),
    (lambda lv: lv[2].__setitem__("rise", [0.0] * 10), r"levels\[2\]\.rise: not a normalised 0 -> 1 step"),
    (lambda lv: lv[0].__setitem__("pad_v", 5.0), r"levels\[0\]\.pad_v: 5\.0 lies outside"),
    (lambda lv: lv[1].__setitem__("dt_s", -1e-12), r"levels\[1\]\.dt_s: .* must be > 0"),
    (lambda lv: lv[1].__setitem__("step_to_v", lv[1]["step_from_v"]), r"levels\[1\]\.step_to_v: .* is not above"),
])
def test_garbled_level_entries_are_refused(tmp_path, change, message):
    data = _data()
    levels = data["ctle"]["codes"][0]["levels"]
    while len(levels) > 2 and "not a list" in message:
        levels.pop()
    change(levels)
    with pytest.raises(ParamsError, match=message):
        params.load(_write(tmp_path, data))


def test_the_file_gives_the_stage_its_levels():
    p = params.load(SYNTHETIC)
    s = rx.RxStage(p, 2)
    assert np.allclose(s.levels_pad_v, [e.pad_v for e in p.ctle[2].levels])
    assert len(s.bases) == 2 * len(p.ctle[2].levels)
    assert np.array_equal(s.rises[0].samples, p.ctle[2].levels[0].rise)


# ------------------------------------------------------------------- the error rate (ser)

def _short_steps():
    """A level-dependent stage on a short channel: f(V) = V, levels 0, 0.15, 0.3 V, each basis
    a two-tap step (about 60 % in its own UI, the rest in the next) with its own delay."""
    def tap(delay, a=0.6):
        t = 0.25e-12 * np.arange(int(0.5e-9 / 0.25e-12))          # short: few cursors to enumerate
        return tx.Step(0.25e-12, 0.0, np.interp(t, [0, delay, delay + 30e-12, delay + UI, delay + UI + 30e-12, 0.5e-9],
                                                [0, 0, a, a, 1, 1]))
    h = tx.Step(1e-12, 0.0, [1.0, 1.0])
    s = linear_stage([h] * 3, [h] * 3, h=h)
    bases = [tap(300e-12), tap(290e-12, 0.7), tap(285e-12, 0.75), tap(310e-12, 0.5), tap(295e-12), tap(288e-12, 0.8)]
    return rx.SlicerSteps(s, bases, bases[1])


def _enumerated(steps, table, pads, xs, thetas, cursors, sigma=2e-3):
    """P(v < theta | s_k) [x][theta] (4,) by enumerating the symbols of every cursor (ascending:
    the newest first), the two before the oldest (its transition's) and the base pair past it."""
    from scipy.stats import norm
    n = len(cursors)
    seq = np.indices([4] * (n + 2), dtype=np.int8).reshape(n + 2, -1).T      # every sequence, in order
    k = list(cursors).index(0)
    base = table[seq[:, n], seq[:, n + 1]].astype(float)           # the base pair past the window
    # a transition's weights depend on its three symbols alone: taken for the 64 of them once
    # (weights(pads[p, q], pads[s, p]) of every sequence's transition is its triple's row)
    triples = np.indices((4, 4, 4)).reshape(3, -1)
    w = steps.weights(pads[triples[1], triples[2]], pads[triples[0], triples[1]])     # (64, B)
    dv, idx = [], []
    for j in range(n):
        s, p, q = seq[:, j], seq[:, j + 1], seq[:, j + 2]
        dv.append(table[s, p] - table[p, q])
        idx.append((s.astype(np.intp) * 4 + p) * 4 + q)
    out = []
    for x in xs:
        g = np.array([[b.at(x + i * UI) for b in steps.bases] for i in cursors])      # (n, B)
        v = base + sum(dv[j] * (w @ g[j])[idx[j]] for j in range(n))
        out.append([np.bincount(seq[:, k], weights=norm.cdf((theta - v) / sigma), minlength=4) / 4 ** (n + 1)
                    for theta in thetas])
    return out


def test_the_error_rates_chain_follows_the_level_steps():
    """model.ser.LevelDistribution with a level-dependent stage against enumeration of every
    symbol sequence (the three-symbol terms of the transitions), and a level-independent stage
    against the one-step chain."""
    from model import ser
    steps = _short_steps()
    pads = _pads() + 0.004 * np.arange(4)[None, :]
    table = pads * 0.9 + 0.02
    xs = np.array([330e-12, 360e-12, 400e-12, 428e-12])
    dist = ser.LevelDistribution(steps, table, UI, xs, 2e-3, pad_table=pads)
    cursors = list(dist.cursors)
    assert len(cursors) <= 8
    thetas = (0.05, 0.14, 0.24)
    want = _enumerated(steps, table, pads, xs, thetas, cursors)
    for m, theta in enumerate(thetas):
        below = dist.cdf_below(theta)
        for n, x in enumerate(xs):
            big = want[n][m] > 1e-12
            assert np.allclose(below[n][big], want[n][m][big], rtol=1e-6, atol=0), (theta, x)
    # one step for every basis: the one-step chain's figures
    one = steps.bases[0]
    flat = rx.SlicerSteps(steps.stage, [one] * 6, one)
    a = ser.LevelDistribution(flat, table, UI, xs, 2e-3, pad_table=pads)
    b = ser.LevelDistribution(one, table, UI, xs, 2e-3)
    for theta in (0.05, 0.14, 0.24):
        assert np.allclose(a.cdf_below(theta), b.cdf_below(theta), atol=1e-10)
    with pytest.raises(ValueError, match="pad's table"):
        ser.LevelDistribution(steps, table, UI, xs, 2e-3)


# ------------------------------------------------------------- the committed parameter files

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_committed_parameter_files_load_with_their_level_steps(corner):
    p = params.load(Path(__file__).resolve().parents[1] / "model" / "params" / f"{corner}.json", corner)
    assert all(len(e.levels) == 3 for e in p.ctle)
