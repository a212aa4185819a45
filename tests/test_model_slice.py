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
    for lane in range(model.lanes):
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
                                     np.full((8, 8), 4), np.full((8, 8), -1), np.zeros((8, 8))])
def test_word_refuses_bad_symbols(p, symbols):
    with pytest.raises(ValueError):
        Slice(p).word(symbols)
