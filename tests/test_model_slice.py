"""Tests of model.slice.Slice on the synthetic test input (tests/cases/model_params_synthetic.json).

The received stream is compared with the sent one through Slice.lag: a sent symbol k is decided
in slot k + lag, and the first word() call returns slots -8 .. -1.
"""

from pathlib import Path

import numpy as np
import pytest

from ebbquad import measure, stimulus
from model import params
from model.slice import ClosedEye, Slice

SYNTHETIC = Path(__file__).resolve().parent / "cases" / "model_params_synthetic.json"
SETTLE_WORDS = 400          # 400 ns: 20 threshold time constants of the synthetic file


@pytest.fixture(scope="module")
def p():
    return params.load(SYNTHETIC)


def _run(model, pattern, words):
    """Send `pattern` (repeated) on every lane for `words` word clocks; (lanes, slots) symbols
    decoded from the decisions, slot r at index r + 8."""
    sym = np.resize(pattern, words * 8).reshape(words, 8)
    out = np.array([model.word(np.repeat(w[None, :], model.lanes, axis=0)) for w in sym])
    dec = out.transpose(1, 0, 2, 3).reshape(model.lanes, -1, 3).astype(int)
    return sym.ravel(), np.array([measure.decode(d[:, 0], d[:, 1], d[:, 2]) for d in dec])


def _errors(model, sent, received, lane, first):
    lag = model.lag(lane)
    r = np.arange(received.shape[1]) - 8
    k = r - lag
    ok = (k >= first) & (k < sent.size)
    return int(np.count_nonzero(received[lane][ok] != sent[k[ok]])), int(ok.sum())


def _train(model):
    # level 2/3 and de-emphasis 4, at which the synthetic input's channel is equalised; the eye
    # centre is found at those codes
    for lane in range(model.lanes):
        model.set_codes(lane, 2, 3, 4, 0, [16] * 6)
        c = model.eye_centre(lane)
        model.set_codes(lane, 2, 3, 4, c.pi, c.thresholds)


def test_noiseless_at_the_eye_centre_is_error_free(p):
    model = Slice(p, noise=False)
    _train(model)
    sent, received = _run(model, stimulus.prbs7_levels(127, "lane"), SETTLE_WORDS + 200)
    for lane in range(model.lanes):
        errors, compared = _errors(model, sent, received, lane, SETTLE_WORDS * 8)
        assert compared >= 1500 and errors == 0, (lane, errors)


def test_lanes_train_to_their_own_codes(p):
    model = Slice(p)
    centres = [model.eye_centre(lane) for lane in range(model.lanes)]
    assert len({c.pi for c in centres}) >= 3
    assert len({c.thresholds for c in centres}) == model.lanes


def test_far_from_the_eye_centre_there_are_errors(p):
    model = Slice(p, noise=False)
    _train(model)
    for lane in range(model.lanes):
        c = model.codes[lane]
        model.set_codes(lane, 2, 3, 4, (c["pi"] + 16) % 64, c["thresholds"])   # half a UI away
    sent, received = _run(model, stimulus.prbs7_levels(127, "lane"), SETTLE_WORDS + 100)
    assert all(_errors(model, sent, received, lane, SETTLE_WORDS * 8)[0] > 20 for lane in range(8))


def test_closed_eye_has_no_centre(p):
    model = Slice(p, closed=True)
    with pytest.raises(ClosedEye, match="lane 3"):
        model.eye_centre(3)


def test_same_seed_same_decisions_other_seed_other_offsets(p):
    words = np.random.default_rng(5).integers(0, 4, (50, 8, 8))
    a, b = Slice(p), Slice(p)
    assert all(np.array_equal(a.word(w), b.word(w)) for w in words)
    assert not np.allclose(Slice(p, seed="other").offsets_v, a.offsets_v)
    assert np.allclose(Slice(p, offset_sigma_v=33e-3).offsets_v, 3 * a.offsets_v)


@pytest.mark.parametrize("kwargs", [dict(msb=5), dict(lsb=-1), dict(deemph=8), dict(pi=64),
                                    dict(thresholds=[0, 1, 2, 3, 4, 32]), dict(thresholds=[0, 1, 2]),
                                    dict(lane=8), dict(pi=1.5), dict(msb=True)])
def test_set_codes_out_of_range_is_refused(p, kwargs):
    model = Slice(p)
    codes = dict(lane=0, msb=2, lsb=3, deemph=4, pi=10, thresholds=[16] * 6)
    codes.update(kwargs)
    with pytest.raises(ValueError):
        model.set_codes(**codes)
    assert model.codes[0]["pi"] == 0      # nothing changed


@pytest.mark.parametrize("symbols", [np.zeros((8, 7), int), np.zeros((7, 8), int),
                                     np.full((8, 8), 4), np.full((8, 8), -1), np.zeros((8, 8)),
                                     np.full((8, 8), 4, dtype=np.uint8), np.full((8, 8), -1, dtype=np.int8)])
def test_word_refuses_bad_symbols(p, symbols):
    with pytest.raises(ValueError):
        Slice(p).word(symbols)


@pytest.mark.parametrize("dtype", [np.uint8, np.int8, np.int32, np.int64, np.uint64])
def test_word_takes_any_integer_type(p, dtype):
    words = np.random.default_rng(3).integers(0, 4, (5, 8, 8))
    a, b = Slice(p), Slice(p)
    assert all(np.array_equal(a.word(w), b.word(w.astype(dtype))) for w in words)


# ---- settling of code changes ---------------------------------------------------------------

def _pair(p, code_a, code_b):
    """A model at PI code_a, and references held at code_a and code_b from the start (noiseless)."""
    models = [Slice(p, noise=False, neighbour=False, skew=np.zeros(8)) for _ in range(3)]
    for m, code in zip(models, (code_a, code_a, code_b)):
        for lane in range(8):
            m.set_codes(lane, 2, 3, 4, code, [16] * 6)
    return models


def _step(models, word):
    for m in models:
        m.word(word)


@pytest.mark.parametrize("old, new, calls", [(10, 11, 2), (15, 16, 3), (40, 39, 2)])
def test_pi_change_takes_effect_after_the_pi_bench_settling(p, old, new, calls):
    """Set at t = 8n UI (before call n); a step inside a quadrant holds 2 WCK periods and an LSB
    later (503.9 ps), a code that enters a quadrant 6 periods and an LSB later (1503.9 ps): from the
    first slot sampled after that on. Call n returns the slots sampled before t = 8n UI, so the
    change shows inside call n+1 (n+2 for a quadrant), its earlier slots at the old phase."""
    model, ref_old, ref_new = models = _pair(p, old, new)
    words = np.random.default_rng(2).integers(0, 4, (60, 8, 8))
    for w in words[:50]:
        _step(models, w)
    for lane in range(8):
        model.set_codes(lane, 2, 3, 4, new, [16] * 6)
    t_eff = 50 * 8 * p.ui_s + model.clock.settle_s(old, new)
    for n in range(1, calls + 1):
        _step(models, words[50 + n - 1])
    slots = (50 + calls - 2) * 8 + np.arange(8)          # the slots of the last call
    tau = np.array(model.clock.instants(new))[np.arange(8) % 2]
    expect_new = slots * p.ui_s + tau >= t_eff - 1e-15
    assert 0 < np.count_nonzero(expect_new) < 8         # the change falls inside this call
    for j in range(8):
        ref = ref_new if expect_new[j] else ref_old
        assert np.allclose(model.last_v[:, j], ref.last_v[:, j], atol=1e-12), j
    _step(models, words[50 + calls])
    assert np.allclose(model.last_v, ref_new.last_v, atol=1e-12)


def test_threshold_moves_with_the_selector_time_constant(p):
    model = Slice(p, noise=False)
    before = model._th[0, 1]
    model.set_codes(0, 2, 3, 4, 0, [16, 26, 16, 16, 16, 16])
    target = model.ladder.volts(1, 26)
    for n in range(1, 41):
        model.word(np.zeros((8, 8), int))
        want = target + (before - target) * np.exp(-n * 8 * p.ui_s / p.vsel_tau_s)
        assert model._th[0, 1] == pytest.approx(want, abs=1e-9)
    assert abs(model._th[0, 1] - target) < 0.15 * abs(target - before)   # two time constants on


def test_level_change_applies_to_symbols_sent_0p7_ns_on(p):
    model = Slice(p, noise=False)
    w = np.full((8, 8), 3)
    for _ in range(3):
        model.word(w)
    model.set_codes(0, 2, 3, 7, 0, [16] * 6)          # de-emphasis 1 (reset) -> 7 at t = 3 ns
    model.word(w)
    levels = model._bufs[model._cur][0, -1, -8:]             # the history's last row: V_k
    old, new = (model.stage(0)[0].levels(model.driver.levels(2, 3, d))[3, 3] for d in (1, 7))
    assert np.allclose(levels[:6], old) and np.allclose(levels[6:], new)    # 6 UI = 0.75 ns >= 0.7 ns
    assert not np.isclose(old, new)
    model.word(w)
    assert np.allclose(model._bufs[model._cur][0, -1, -8:], new)
    assert np.allclose(model._bufs[model._cur][1, -1, -8:], old)           # the other lanes keep theirs


def test_run_gives_the_decisions_of_word_calls(p):
    """run() over many word clocks against word() one at a time: the same draws, the same
    decisions, also across a pending PI change and a threshold still settling at the start."""
    a, b = Slice(p), Slice(p)
    for m in (a, b):
        for lane in range(8):
            c = m.eye_centre(lane)
            m.set_codes(lane, 2, 3, 4, (c.pi + 3) % 64, c.thresholds)   # near the edge: errors occur
    words = np.random.default_rng(11).integers(0, 4, (3000, 8, 8))
    one = np.array([a.word(w) for w in words])
    bulk = b.run(words)
    assert bulk.shape == (3000, 8, 8, 3)
    assert np.array_equal(one, bulk)
    more = np.random.default_rng(12).integers(0, 4, (100, 8, 8))
    assert np.array_equal(np.array([a.word(w) for w in more]), b.run(more))


def test_run_refuses_bad_words(p):
    with pytest.raises(ValueError):
        Slice(p).run(np.zeros((4, 8, 7), int))
    with pytest.raises(ValueError):
        Slice(p).run(np.full((4, 8, 8), 5))


def test_neighbour_alignment_moves_the_samples_by_the_crosstalk(p):
    quiet = Slice(p, noise=False, neighbour=False)
    a, b = Slice(p, noise=False), Slice(p, noise=False)
    b.set_alignment(2, 40)
    with pytest.raises(ValueError):
        b.set_alignment(2, 127)
    words = np.random.default_rng(4).integers(0, 4, (80, 8, 8))
    diff_a, diff_b = [], []
    for w in words:
        quiet.word(w), a.word(w), b.word(w)
        diff_a.append(a.last_v - quiet.last_v)
        diff_b.append(b.last_v - quiet.last_v)
    diff_a, diff_b = np.array(diff_a), np.array(diff_b)
    peak = np.abs(diff_a).max()
    assert 1e-4 < peak < 5e-3                       # the crosstalk: a few mV at most
    assert np.allclose(diff_a[:, [0, 1, 3]], diff_b[:, [0, 1, 3]])       # other lanes alike
    assert not np.allclose(diff_a[:, 2], diff_b[:, 2])


# ---- the receive equaliser's peaking code ----------------------------------------------------

@pytest.mark.parametrize("bad", [4, -1, 1.5, True, "2"])
def test_a_peaking_code_out_of_range_is_refused(p, bad):
    model = Slice(p)
    with pytest.raises(ValueError, match="peaking"):
        model.set_codes(0, 2, 3, 4, 10, [16] * 6, peaking=bad)
    assert model.codes[0]["pi"] == 0 and model.codes[0]["peaking"] == 1     # nothing changed


def test_the_peaking_code_starts_at_reset_and_is_kept_when_not_given(p):
    model = Slice(p)
    assert [c["peaking"] for c in model.codes] == [1] * 8
    model.set_codes(2, 2, 3, 4, 0, [16] * 6, peaking=3)
    model.set_codes(2, 2, 3, 4, 5, [16] * 6)                    # the six-code call of the logic's bench
    assert model.codes[2]["peaking"] == 3 and model.codes[2]["pi"] == 5
    model.set_codes(2, 2, 3, 4, 5, [16] * 6, 0)                 # positional
    assert model.codes[2]["peaking"] == 0 and model.codes[1]["peaking"] == 1


def _held(model, symbol, words):
    for _ in range(words):
        model.word(np.full((model.lanes, 8), symbol))


def test_a_peaking_change_relevels_the_lane_0p7_ns_on(p):
    """At symbol 3 held, peaking 1 -> 3 at t = 40 ns: the symbols sent 6 UI (0.75 ns >= 0.7 ns)
    on take code 3's level (the synthetic curve 6 mV higher), the lane's slicer input settles
    there, the other lanes keep code 1's."""
    model = Slice(p, noise=False, neighbour=False)
    _held(model, 3, 40)
    model.set_codes(0, 2, 3, 1, 0, [16] * 6, peaking=3)
    model.word(np.full((8, 8), 3))
    pad = model.driver.levels(2, 3, 1)[3, 3]
    old, new = (float(np.interp(pad, e.in_v, e.out_v)) for e in (p.ctle[1], p.ctle[3]))
    assert new - old == pytest.approx(6e-3, abs=1e-6)
    levels = model._bufs[model._cur][0, -1, -8:]             # the history's last row: V_k
    assert np.allclose(levels[:6], old) and np.allclose(levels[6:], new)
    _held(model, 3, 20)
    assert np.allclose(model.last_v[0], new, atol=1e-5) and np.allclose(model.last_v[1:], old, atol=1e-5)
    assert model.slicer_levels(0)[3, 3] == pytest.approx(new) and model.slicer_levels(1)[3, 3] == pytest.approx(old)


def test_after_a_peaking_change_the_lane_is_the_lane_of_that_code(p):
    """PRBS7 on every lane; lane 0 goes from code 0 to code 3 at word 30: within a word of the
    change it still gives the code 0 Slice's slicer inputs, and from 10 words on those of a Slice
    that was at code 3 all along (the new step for every cursor, the new levels); a code whose
    step differs gives other inputs."""
    pattern = stimulus.prbs7_levels(127, "lane")
    words = np.resize(pattern, 60 * 8).reshape(60, 8)
    a, was0, was3 = (Slice(p, noise=False, neighbour=False) for _ in range(3))
    for m, k in ((a, 0), (was0, 0), (was3, 3)):
        for lane in range(8):
            m.set_codes(lane, 2, 3, 1, 20, [16] * 6, peaking=k)
    va, v0, v3 = [], [], []
    for n, w in enumerate(words):
        if n == 30:
            a.set_codes(0, 2, 3, 1, 20, [16] * 6, peaking=3)
        for m, out in ((a, va), (was0, v0), (was3, v3)):
            m.word(np.repeat(w[None, :], 8, axis=0))
            out.append(m.last_v[0].copy())
    va, v0, v3 = map(np.array, (va, v0, v3))
    assert np.allclose(va[:31], v0[:31], atol=1e-9)
    assert np.allclose(va[40:], v3[40:], atol=1e-9)
    assert np.max(np.abs(v3[40:] - v0[40:])) > 0.02


def test_run_equals_word_calls_across_a_peaking_change(p):
    words = np.random.default_rng(11).integers(0, 4, (40, 8, 8))
    a, b = Slice(p), Slice(p)
    for m in (a, b):
        m.word(words[0])
        m.set_codes(3, 2, 3, 4, 7, [16] * 6, peaking=2)
    ra = a.run(words[1:])
    rb = np.array([b.word(w) for w in words[1:]])
    assert np.array_equal(ra, rb)


def test_the_eye_centre_takes_the_lanes_peaking_code(p):
    """The synthetic curve moves 3 mV a code: the middle threshold of code 3's eye centre lies
    9 mV (about 3.5 ladder codes of 2.58 mV) above code 0's."""
    model = Slice(p, offsets_v=np.zeros((8, 6)), skew=np.zeros(8), neighbour=False)
    at = {}
    for k in (0, 3):
        model.set_codes(0, 2, 3, 1, 0, [16] * 6, peaking=k)
        at[k] = model.eye_centre(0)
    assert 2 <= at[3].thresholds[1] - at[0].thresholds[1] <= 5
    assert model.stage(0)[1] is model.steps[3] and model.stage(1)[1] is model.steps[1]


# ---- the decisions' noise: the front end's at the lane's peaking code -------------------------

def test_the_noise_draws_carry_the_front_ends_rms_at_each_lanes_code():
    """Slice(p) draws each decision's noise at sqrt(2 mV^2 + n_p^2), n_p the file's equaliser
    noise at the lane's peaking code; the same unit normals scaled, so a noiseless equaliser
    or noise_v=2e-3 gives the former draws to the last bit; the rms follows a peaking change."""
    from dataclasses import replace
    from model import params as mparams
    base = mparams.load(SYNTHETIC)
    volts = (9e-3, 3e-3, 6e-3, 12e-3)
    noisy = replace(base, ctle=tuple(replace(c, noise_v=v) for c, v in zip(base.ctle, volts)))
    old, counted, given = Slice(base), Slice(noisy), Slice(noisy, noise_v=2e-3)
    assert old.decision_noise_v(0) == 2e-3 and given.decision_noise_v(0) == 2e-3
    for k, v in enumerate(volts):
        assert counted.decision_noise_v(0, k) == pytest.approx(np.hypot(2e-3, v), rel=1e-15)
    j_old, n_old = old._normals()
    j_new, n_new = counted._normals()
    j_given, n_given = given._normals()
    assert np.array_equal(j_old, j_new) and np.array_equal(n_old, n_given)
    # each lane's draws at its code 1 (the reset code): the unit normals times its rms in float32
    ratio = np.float32(np.hypot(2e-3, 3e-3)) / np.float32(2e-3)
    assert np.allclose(n_new, n_old * ratio, rtol=1e-6, atol=0)
    assert np.std(n_new) == pytest.approx(np.hypot(2e-3, 3e-3), rel=0.1)
    # lane 2 at code 3 from the slots that sample its new levels: its draws at 12 mV, the others' kept
    counted.set_codes(2, 2, 3, 1, 0, (16,) * 6, peaking=3)
    for _ in range(4):
        counted.word(np.zeros((8, 8), dtype=int))
    assert counted._stage_code[2] == 3 and counted._stage_code[0] == 1
    draws = np.array([counted._normals()[1] for _ in range(200)])
    assert np.std(draws[:, 2]) == pytest.approx(np.hypot(2e-3, 12e-3), rel=0.05)
    assert np.std(draws[:, 0]) == pytest.approx(np.hypot(2e-3, 3e-3), rel=0.05)


def test_bulk_runs_draw_the_same_noise_as_word_calls():
    from dataclasses import replace
    from model import params as mparams
    base = mparams.load(SYNTHETIC)
    noisy = replace(base, ctle=tuple(replace(c, noise_v=v) for c, v in zip(base.ctle, (9e-3, 3e-3, 6e-3, 12e-3))))
    rng = np.random.default_rng(5)
    words = rng.integers(0, 4, size=(40, 8, 8))
    a, b = Slice(noisy), Slice(noisy)
    for m in (a, b):
        m.set_codes(1, 2, 3, 1, 0, (16,) * 6, peaking=3)
    one = np.array([a.word(w) for w in words])
    assert np.array_equal(b.run(words), one)


def test_squeeze_pulls_levels_toward_their_mean(p):
    from model.tx import Driver
    full = Driver(p).levels(2, 3, 0)
    half = Driver(p, squeeze=0.5).levels(2, 3, 0)
    # every level halfway to the mean, the mean kept; squeeze 1 is the closed eye
    assert np.allclose(half - full.mean(), 0.5 * (full - full.mean()), atol=1e-12)
    assert np.allclose(Driver(p, squeeze=1.0).levels(2, 3, 0), Driver(p, closed=True).levels(2, 3, 0))
    assert np.array_equal(Driver(p, squeeze=0.0).levels(2, 3, 0), full)
    for bad in (-0.1, 1.5):
        with pytest.raises(ValueError):
            Driver(p, squeeze=bad)
    # a slice squeezed by 0.4 still opens its eye, smaller than the full one's
    small = Slice(p, squeeze=0.4, noise=False).eye_centre(0)
    assert small.pi_runs[0][1] < Slice(p, noise=False).eye_centre(0).pi_runs[0][1]


def test_the_kickback_is_an_offset_of_the_other_sign_in_the_decisions_and_the_margin():
    """Slicer k decides v + kick_k + noise > threshold + offset: a Slice with kickback shifts
    gives the decisions and the margin of a Slice without them whose offsets are less the shifts,
    to the last bit; kick=False leaves them out."""
    from dataclasses import replace
    from model import params as mparams, ser
    p = mparams.load(SYNTHETIC)
    kick = np.array([6e-3, -2e-3, 1e-3, 9e-3, 0.0, -4e-3])
    pk = replace(p, kick_shift_v=kick)
    offsets = np.random.default_rng(7).normal(0.0, 11e-3, (8, 6))
    with_kick = Slice(pk, offsets_v=offsets, seed="kick")
    moved = Slice(p, offsets_v=offsets - kick, seed="kick")
    assert np.array_equal(with_kick.decision_offsets_v, offsets - kick)
    assert np.array_equal(Slice(pk, offsets_v=offsets, kick=False).decision_offsets_v, offsets)
    rng = np.random.default_rng(3)
    for m in (with_kick, moved):
        m.set_codes(0, 2, 3, 1, 20, [14, 16, 18, 15, 17, 19])
    words = rng.integers(0, 4, (40, 8, 8))
    a = np.array([with_kick.word(w) for w in words])
    b = np.array([moved.word(w) for w in words])
    assert np.array_equal(a, b)
    assert ser.margin(with_kick, lanes=[0, 5])["margin_ui"] == ser.margin(moved, lanes=[0, 5])["margin_ui"]
