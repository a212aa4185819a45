"""Tests of the receive stage of the model (model.rx.RxStage, the CTLE between the DRAM pad and the
slicers): a known step in gives a known step out, the static curve is applied pad -> slicer, the
crosstalk goes through the stage, and the model's slicer input (Slice, eye) is the stage's
output. The parameter file's checks of the stage's section are in tests/test_model_params.py."""

from dataclasses import replace

import numpy as np
import pytest

import model_cases
from ebbquad import stimulus
from model import eye, params, rx, tx
from model.slice import Slice

UI = 125e-12


def ramp(t0=10e-12, rise=100e-12, dt=2e-12, length=1e-9):
    """A step that rises linearly from 0 at t0 to 1 at t0 + rise, sampled every dt from t = 0."""
    t = dt * np.arange(int(round(length / dt)))
    return tx.Step(dt, 0.0, np.clip((t - t0) / rise, 0.0, 1.0))


def tanh_curve(v):
    """A compressive curve: gain 1 at 150 mV, 10 % less swing 150 mV either side, 0.30 V output
    common mode (the synthetic test input's)."""
    return 0.30 + 0.25 * np.tanh((np.asarray(v) - 0.15) / 0.25)


def stage(step=None, curve=tanh_curve, gain=1.0):
    in_v = np.arange(-0.05, 0.4001, 0.005)
    return rx.RxStage(in_v=in_v, out_v=curve(in_v), step=step or tx.Step(1e-12, 0.0, [1.0, 1.0]),
                      gain_v_per_v=gain)


# ---------------------------------------------------------------------- the step, cascaded

def test_an_ideal_step_delayed_by_30_ps_delays_the_pad_step_by_30_ps():
    g = ramp()
    out = stage(tx.Step(1e-12, 30e-12, [1.0, 1.0])).step(g)
    x = np.linspace(0, 0.9e-9, 2001)
    assert np.max(np.abs(out.at(x) - g.at(x - 30e-12))) < 1e-12
    assert out.crossing(0.5) == pytest.approx(g.crossing(0.5) + 30e-12, abs=1e-15)


@pytest.mark.parametrize("tau", [10e-12, 20e-12, 40e-12])
def test_a_first_order_stage_filters_a_ramp_as_worked_out(tau):
    """h(t) = 1 - exp(-t/tau) on a 1 ps grid, 600 ps long (then 1); the ramp of 100 ps from
    10 ps. With s = t - 10 ps: y = (s - tau (1 - exp(-s/tau)))/T for 0 < s < T = 100 ps,
    y = 1 - tau/T (exp(-(s - T)/tau) - exp(-s/tau)) after."""
    T = 100e-12
    th = 1e-12 * np.arange(601)
    out = stage(tx.Step(1e-12, 0.0, 1 - np.exp(-th / tau))).step(ramp(rise=T))
    s = out.t - 10e-12
    expected = np.where(s <= 0, 0.0,
                        np.where(s < T, (s - tau * (1 - np.exp(-s / tau))) / T,
                                 1 - tau / T * (np.exp(-(s - T) / tau) - np.exp(-s / tau))))
    assert np.max(np.abs(out.samples - expected)) < 5e-4       # h linear between its 1 ps samples
    # the 50 % point moves by about tau (the delay of a first-order stage on a slow ramp):
    # a factor of 2 in tau would move it by 10 ps or more
    assert out.crossing(0.5) - ramp(rise=T).crossing(0.5) == pytest.approx(tau, abs=0.2 * tau)


def test_an_overshooting_stage_passes_its_overshoot_on_and_ends_at_one():
    """h: 0 -> 1.5 over 20 ps, back to 1 by 60 ps (linear between samples). A fast pad step (an
    ideal one at 0) comes out as h itself; the cascade of a slow ramp ends at 1."""
    h = tx.Step(20e-12, 0.0, [0.0, 1.5, 1.25, 1.0])
    ideal = tx.Step(2e-12, 0.0, np.ones(400))
    out = stage(h).step(ideal)
    x = np.linspace(0, 0.3e-9, 301)
    assert np.max(np.abs(out.at(x) - h.at(x))) < 1e-12
    slow = stage(h).step(ramp())
    assert slow.samples[-1] == pytest.approx(1.0, abs=1e-12)
    assert slow.samples.max() > 1.0                     # some overshoot survives a 100 ps ramp


def test_a_stage_step_that_ends_short_of_one_jumps_to_one_after_it():
    """h holds 0.8 up to its last sample at 50 ps and is 1 after it (a normalised step): the
    ideal pad step comes out as 0.8 up to 50 ps and 1 from there."""
    h = tx.Step(10e-12, 0.0, [0.8] * 6)
    out = stage(h).step(tx.Step(2e-12, 0.0, np.ones(100)))
    assert out.at(30e-12) == pytest.approx(0.8) and out.at(52e-12) == pytest.approx(1.0)


def test_the_wire_returns_the_pad_step_itself():
    g = ramp()
    wire = rx.RxStage.identity()
    assert wire.step(g) is g and wire.xtalk(g) is g
    assert np.allclose(wire.levels([[0.1, 0.2]]), [[0.1, 0.2]], atol=1e-15)


# ------------------------------------------------------------------------- the static curve

def test_the_static_curve_maps_pad_levels_to_the_slicer_input_not_back():
    s = stage()
    table = np.array([[0.0, 0.1], [0.2, 0.3]])
    out = s.levels(table)
    assert np.allclose(out, tanh_curve(table), atol=2e-5)        # linear between 5 mV points
    # 300 mV at the pad: 0.30 + 0.25 tanh(0.6) = 0.4342 V; the inverse curve would give 0.30 -
    # 0.25 artanh(...) of a different value, and the identity 0.300
    assert out[1, 1] == pytest.approx(0.4342, abs=2e-4)
    # compressive: the outer steps of four even pad levels are smaller than the middle one
    four = s.levels(np.array([0.0, 0.1, 0.2, 0.3]))
    steps = np.diff(four)
    assert steps[0] < steps[1] and steps[2] < steps[1]
    assert steps[1] == pytest.approx(0.0987, abs=2e-4)          # 0.5 V tanh(0.2)


def test_linear_levels_are_the_plane_through_the_slicer_inputs_end_points():
    s = stage()
    table = 0.1 * np.arange(4)[:, None] + 0.0 * np.arange(4)[None, :]
    lin = s.levels(table, linear=True)
    ends = tanh_curve(np.array([0.0, 0.3]))
    assert np.allclose(lin[:, 0], np.linspace(ends[0], ends[1], 4), atol=2e-5)


def test_a_pad_level_outside_the_characterised_curve_is_refused():
    with pytest.raises(ValueError, match=r"0\.45 V lies outside the receive stage's characterised range"):
        stage().levels(np.array([0.1, 0.45]))
    with pytest.raises(ValueError, match=r"-0\.06 V lies outside"):
        stage().levels(np.array([-0.06, 0.1]))


def test_a_curve_that_does_not_rise_in_its_input_is_refused():
    with pytest.raises(ValueError, match="rising in_v"):
        rx.RxStage(in_v=[0.0, 0.2, 0.1], out_v=[0.0, 0.1, 0.2], step=tx.Step(1e-12, 0, [1, 1]),
                   gain_v_per_v=1.0)


# ------------------------------------------------------------------------------ crosstalk

def test_crosstalk_goes_through_the_stage_step_and_its_chord_gain():
    x = tx.Step(2e-12, 0.0, np.concatenate((np.zeros(50), np.full(50, 4e-3), np.zeros(100))), after=None)
    out = stage(tx.Step(1e-12, 20e-12, [1.0, 1.0]), gain=0.5).xtalk(x)
    assert out.at(150e-12) == pytest.approx(2e-3) and out.at(110e-12) == pytest.approx(0.0)
    assert out.after == pytest.approx(0.0)


# ------------------------------------------------------------------- the model uses the stage

def _synthetic():
    return params.load(model_cases.SYNTHETIC)


def test_the_parameter_files_stage_is_the_one_the_model_uses():
    p = _synthetic()
    s = rx.RxStage(p)
    assert s.gain_v_per_v == pytest.approx((tanh_curve(0.225) - tanh_curve(0.075)) / 0.15, abs=1e-4)
    assert np.allclose(s.levels(p.pad_rx_v), tanh_curve(p.pad_rx_v), atol=2e-5)


def test_held_symbols_reach_the_slicers_at_the_curves_levels():
    """Noiseless, no neighbour: after 40 words of one symbol, the slicer input sits at
    f(pad level) for every symbol (the pad step and the stage's step have settled to within
    the pad step's own remainder past its last sample)."""
    p = _synthetic()
    pad = tx.Driver(p).levels(2, 3, 1)       # the reset codes: level 2/3, de-emphasis 1
    for symbol in range(4):
        model = Slice(p, noise=False, neighbour=False, offsets_v=np.zeros((8, 6)), skew=np.zeros(8))
        for _ in range(40):
            model.word(np.full((8, 8), symbol))
        assert np.allclose(model.last_v, tanh_curve(pad[symbol, symbol]), atol=1e-4), symbol
        assert np.allclose(model.slicer_levels(0)[symbol, symbol], tanh_curve(pad[symbol, symbol]), atol=2e-5)


def test_a_stage_delay_of_20_ps_moves_the_models_symbol_grid_by_20_ps():
    """The two-tap lane with the wire, then with a stage whose step is ideal 20 ps late: the
    slicer input's 50 % point (eye.pad_delay) and the eye centre's sampling move by 20 ps, about
    5 PI codes of 3.906 ps."""
    wire = model_cases.two_tap()
    late = replace(wire, ctle=tuple(replace(e, t0_s=20e-12) for e in wire.ctle))
    a, b = Slice(wire, noise=False, neighbour=False), Slice(late, noise=False, neighbour=False)
    assert eye.pad_delay(b.stage(0)[1]) - eye.pad_delay(a.stage(0)[1]) == pytest.approx(20e-12, abs=1e-15)
    shift = (b.eye_centre(0, seed="lane").pi - a.eye_centre(0, seed="lane").pi) % 32
    assert shift in (5, 6)


def test_lane_eye_measures_the_stage_output():
    """eye.lane_eye on the synthetic file: its waveform holds f(pad level) after a long run of
    one symbol."""
    p = _synthetic()
    prbs = stimulus.prbs7_levels(127, "lane")
    symbols = np.concatenate((np.zeros(60, dtype=int), np.full(120, 3), prbs))
    m = eye.lane_eye(p, symbols, 2, 3, 4, 0, [16] * 6, first=180)
    pad = tx.Driver(p).levels(2, 3, 4)
    held = np.interp(175 * UI, m["t"], m["v"])
    assert held == pytest.approx(tanh_curve(pad[3, 3]), abs=3e-4)
    assert not held == pytest.approx(pad[3, 3], abs=0.05)


def test_the_lane_benchs_agreement_takes_the_models_eye_at_the_slicer_input(monkeypatch):
    """benches/lane.py agreement() on the synthetic file: against a 'transistor' report equal to
    the model's own eye at the slicer input it agrees to 0 %; the same report against the model
    with its stage made a wire (the eye at the pad) does not."""
    import importlib.util
    from pathlib import Path
    spec = importlib.util.spec_from_file_location("lane_bench", Path(__file__).resolve().parents[1] / "benches" / "lane.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    monkeypatch.setattr(eye, "neighbour_alignment", lambda *a, **k: {
        "rank": 1, "worst": 0, "worst_height_v": 0.0, "bench_height_v": 0.0})
    p = _synthetic()
    codes = {"msb": 2, "lsb": 3, "deemph": 2, "pi": 27, "thresholds": [20, 13, 4, 20, 13, 4], "peaking": 1}
    levels, neighbour, first, _ = bench.sequences(True)
    m = eye.lane_eye(p, levels, 2, 3, 2, 27, codes["thresholds"], first=first,
                     neighbour=neighbour / 3.0 * bench.NEIGHBOUR_EMF, window_v=0.0)
    report = {"heights_v": [list(m["ck"]["height_v"]), list(m["ckb"]["height_v"])],
              "widths_at_threshold_ui": [list(m["ck"]["width_ui"]), list(m["ckb"]["width_ui"])],
              "pi_code": 27, "threshold_codes": codes["thresholds"]}
    info = {"lane": levels.tolist(), "first_prbs": first}
    same = bench.agreement(p, info, codes, report)
    assert same["agree_height_pct"] == pytest.approx(0.0, abs=1e-9)
    assert same["agree_width_pct"] == pytest.approx(0.0, abs=1e-9)
    wire = replace(p, **model_cases.WIRE)
    at_pad = bench.agreement(wire, info, codes, report)
    assert at_pad["agree_height_pct"] > 20.0          # 40.7 % on this file
