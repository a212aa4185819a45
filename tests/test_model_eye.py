"""Known answers of the model's noiseless eyes on the two-tap channel of tests/model_cases.py.

With a = 0.9, 30 ps edges and levels 0, 0.1, 0.2, 0.3 V (no post tap), worked out by hand:
- every sub-eye's height on its plateau is a*0.1 - (1 - a)*0.3 = 60 mV;
- sub-eye 1 (threshold 0.15 V) is open at +-15 mV from 11/12 of its own edge to 3/32 of the next
  one: UI - (11/12 - 3/32)*30 ps = 100.31 ps = 0.8025 UI;
- sub-eye 0 (threshold 0.06 V, the middle of its plateau) from 17/18 of its edge to 1/16 of the
  next: UI - (17/18 - 1/16)*30 ps = 98.54 ps = 0.7883 UI; sub-eye 2 (0.24 V) the same by symmetry.
"""

import numpy as np
import pytest

from ebbquad import stimulus
from model import eye, rx, tx

import model_cases

HEIGHT = 0.06
WIDTH_MID = (125 - (11 / 12 - 3 / 32) * 30) / 125
WIDTH_OUTER = (125 - (17 / 18 - 1 / 16) * 30) / 125


@pytest.fixture(scope="module")
def p():
    return model_cases.two_tap()


def test_waveform_superposes_steps(p):
    step = tx.pad_step(p)
    table = tx.Driver(p).levels(2, 3, 4)
    t, v = eye.waveform(step, table, [3, 3, 0, 1], p.ui_s)
    # symbol 0 (level 0.3 V) from 0: at 300 + 30 ps it has risen to a*0.3; after 2 UI more to 0.3
    assert np.interp(330e-12, t, v) == pytest.approx(0.27, abs=1e-9)
    assert np.interp(330e-12 + 125e-12, t, v) == pytest.approx(0.3, abs=1e-9)
    # symbol 2 (level 0) drops a*0.3 in its own UI, symbol 3 adds a*0.1
    assert np.interp(330e-12 + 250e-12, t, v) == pytest.approx(0.3 - 0.27, abs=1e-9)
    assert np.interp(330e-12 + 375e-12, t, v) == pytest.approx(0.09, abs=1e-9)


def test_lane_eye_height_and_width_by_hand(p):
    symbols = stimulus.prbs7_levels(4 * 127, "lane")
    out = eye.lane_eye(p, symbols, 2, 3, 4, pi=0, thresholds=[16] * 6, first=127)
    for clock in ("ck", "ckb"):
        assert out[clock]["height_v"] == pytest.approx([HEIGHT] * 3, abs=2e-4)
        assert out[clock]["width_ui"] == pytest.approx([WIDTH_OUTER, WIDTH_MID, WIDTH_OUTER], abs=3e-3)
    assert out["height_v"] == pytest.approx(HEIGHT, abs=2e-4)
    assert out["width_ui"] == pytest.approx(WIDTH_OUTER, abs=3e-3)
    # each clock on its own symbols: ck's and ckb's alternate
    assert set(out["symbols_ck"] % 2) != set(out["symbols_ckb"] % 2)


def test_lane_eye_threshold_off_centre_narrows_the_width(p):
    symbols = stimulus.prbs7_levels(4 * 127, "lane")
    # middle threshold 10 mV high (code 20): upper opens at u/e > (0.175/0.18), lower at
    # (0.30-0.145)/0.18 -> 0.9722; closes where 0.18 - 0.16u/e = 0.175 -> 1/32, 0.12 + 0.16u/e = 0.145 -> 5/32
    out = eye.lane_eye(p, symbols, 2, 3, 4, pi=0, thresholds=[16, 20, 16, 16, 20, 16], first=127)
    width = (125 - (0.175 / 0.18 - 1 / 32) * 30) / 125
    assert out["ck"]["width_ui"][1] == pytest.approx(width, abs=3e-3)


def test_periodic_subeyes_match_the_hand_answer(p):
    step = tx.pad_step(p)
    pattern = stimulus.prbs7_levels(127, "lane")
    traces = eye.periodic_traces(step, tx.Driver(p).levels(0, 0, 0), pattern, p.ui_s)
    eyes = eye.periodic_subeyes(traces, pattern, p.ui_s)
    assert eyes["height_v"] == pytest.approx([HEIGHT] * 3, abs=2e-4)
    assert eyes["thresholds_v"] == pytest.approx([0.06, 0.15, 0.24], abs=1e-6)
    assert eyes["width_ui"] == pytest.approx([WIDTH_OUTER, WIDTH_MID, WIDTH_OUTER], abs=5e-3)


def test_eye_centre_on_the_plateau(p):
    from model.slice import Slice
    model = Slice(p, offsets_v=np.zeros((2, 6)), skew=np.zeros(2), lanes=2, neighbour=False)
    c = model.eye_centre(0)
    # the plateau of the decided symbol runs from delay + edge to delay + UI: 330 .. 425 ps after
    # its window opens; ck's slot instants are code*3.906 ps, symbol = slot - lag
    tau = c.pi * 250e-12 / 64
    x = tau + eye.lag(model.stage(0)[1], tau, 125e-12) * 125e-12
    assert 330e-12 - 4e-12 < x < 425e-12 + 4e-12
    # the run of open codes: the sub-eyes open at +-0 mV (error-free) over the plateau and into
    # the edges; centre within a code of the middle of the opening of sub-eye 1 (errors-free span)
    lo, hi = 300e-12 + (2 / 3) * 30e-12, 425e-12 + (1 / 4) * 30e-12   # 0.12 < mid 0.15 < 0.18
    assert abs(x - (lo + hi) / 2) < 2 * 3.91e-12
    assert c.thresholds[1] == 16 and c.thresholds[4] == 16


def test_linear_ceiling_picks_the_best_code_in_both_orders(p):
    from dataclasses import replace
    # the table's de-emphasis codes made unequal: code 3 has the tallest eye, then code 6
    tables = np.array(p.pad_rx_v)
    for de, scale in ((3, 1.2), (6, 1.1)):
        tables[:, :, de] *= scale
    q = replace(p, pad_rx_v=tables)
    out = eye.linear_ceiling(q, 2, 3)
    assert out["deemph"] == 3 and out["height_v"] == pytest.approx(1.2 * HEIGHT, abs=3e-4)
    tables[:, :, 6] *= 1.2
    out = eye.linear_ceiling(replace(p, pad_rx_v=tables), 2, 3)
    assert out["deemph"] == 6 and out["height_v"] == pytest.approx(1.32 * HEIGHT, abs=3e-4)


def test_linear_levels_are_a_plane_through_the_end_points():
    v = np.array([[0.06, 0.04, 0.02, 0.0], [0.13, 0.11, 0.09, 0.07],
                  [0.20, 0.18, 0.16, 0.14], [0.25, 0.23, 0.21, 0.19]])   # compressed top
    lin = tx.linear_levels(v)
    assert np.allclose(np.diff(lin, axis=0), np.diff(lin, axis=0)[0, 0])
    assert lin[3, 0] - lin[0, 0] == pytest.approx(0.19, abs=1e-12)    # the end points' span
    assert lin[0, 3] - lin[0, 0] == pytest.approx(-0.06, abs=1e-12)
    assert not np.allclose(lin, v)


def test_neighbour_alignment_ranks_and_picks_the_worst_in_both_orders():
    from dataclasses import replace
    p = model_cases.two_tap()
    # a crosstalk step: a 5 % step of the neighbour 300 ps after its source steps
    xt = np.interp(np.arange(8000) * p.step_dt_s, [0, 300e-12, 330e-12, 2e-9], [0, 0, 0.05, 0.05])
    q = replace(p, xtalk_rx=xt, xtalk_dt_s=p.step_dt_s)
    out = eye.neighbour_alignment(q, 2, 3, 4)
    h = out["heights_v"]
    assert out["worst"] == int(np.argmin(h)) and out["worst_height_v"] == pytest.approx(h.min())
    assert out["rank"] == 1 + int(np.count_nonzero(h < h[0]))
    assert out["quiet_height_v"] == pytest.approx(HEIGHT, abs=2e-4)
    assert h.min() < h.max() - 1e-3                     # the alignment matters
    other = eye.neighbour_alignment(q, 2, 3, 4, bench=out["worst"])
    assert other["rank"] == 1 and other["bench_height_v"] == pytest.approx(h.min())
