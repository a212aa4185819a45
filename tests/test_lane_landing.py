"""Tests of benches/lane_landing.py: the trained codes' distances from the transistor eye's centres."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane_landing as ll  # noqa: E402

UI = 125e-12


def _taps(step_v=2.5e-3, centres=(0.13, 0.20, 0.28)):
    return np.concatenate([c + (np.arange(32) - 16) * step_v for c in centres])


def _report(**over):
    r = {"eye_centres_s": [[60e-12, 62e-12, 64e-12], [61e-12, 61e-12, 61e-12]],
         "ck_rise_in_ui_s": 40e-12, "ckb_rise_in_ui_s": 50e-12,
         "subeye_centres_v": [[0.130, 0.200, 0.280], [0.131, 0.201, 0.279]],
         "thresholds_even_v": [0.130, 0.200, 0.270], "thresholds_odd_v": [0.131, 0.203, 0.279],
         "threshold_codes": [16, 16, 12, 16, 17, 16]}
    r.update(over)
    return r


def test_known_answer():
    f = ll.figures(_report(), _taps(), 0.0)
    # ck: mean centre 62 ps, instant 40 ps: 22 ps early; ckb: 61 - 50 = 11 ps
    assert f["landing_pi_ps"] == pytest.approx(22.0, abs=1e-9)
    assert f["landing_pi_codes"] == pytest.approx(22.0 / (250 / 64), abs=1e-9)
    # slicer 2 (ck, high): centre 280 mV, threshold 270 mV: 10 mV below, 4 codes of 2.5 mV
    assert f["landing_threshold_mv"] == pytest.approx(10.0, abs=1e-9)
    assert f["landing_threshold_codes"] == pytest.approx(4.0, abs=1e-9)


def test_worst_in_both_orders():
    # the worst clock first, then second
    a = ll.figures(_report(ck_rise_in_ui_s=55e-12, ckb_rise_in_ui_s=30e-12), _taps(), 0.0)
    assert a["landing_pi_ps"] == pytest.approx(31.0, abs=1e-9)          # ckb: 61 - 30
    b = ll.figures(_report(ck_rise_in_ui_s=30e-12, ckb_rise_in_ui_s=55e-12), _taps(), 0.0)
    assert b["landing_pi_ps"] == pytest.approx(32.0, abs=1e-9)          # ck: 62 - 30
    # a late phase is negative, and the larger magnitude wins over a smaller positive one
    c = ll.figures(_report(ck_rise_in_ui_s=90e-12, ckb_rise_in_ui_s=50e-12), _taps(), 0.0)
    assert c["landing_pi_ps"] == pytest.approx(-28.0, abs=1e-9)
    # the worst slicer on ckb, then on ck
    d = ll.figures(_report(thresholds_even_v=[0.130, 0.200, 0.281], thresholds_odd_v=[0.131, 0.215, 0.279]), _taps(), 0.0)
    assert d["landing_threshold_mv"] == pytest.approx(-14.0, abs=1e-9)
    assert d["landing_threshold_codes"] == pytest.approx(-5.6, abs=1e-9)
    e = ll.figures(_report(thresholds_even_v=[0.110, 0.200, 0.281], thresholds_odd_v=[0.131, 0.205, 0.279]), _taps(), 0.0)
    assert e["landing_threshold_mv"] == pytest.approx(20.0, abs=1e-9)


def test_aperture_moves_the_instant():
    # a 20 ps aperture: ck samples at 60 ps, 2 ps before its eye's centre (62 ps); ckb at 70 ps,
    # 9 ps after its centre (61 ps): the worst is ckb's, late
    f = ll.figures(_report(), _taps(), 20e-12)
    assert f["landing_pi_ps"] == pytest.approx(-9.0, abs=1e-9)
    g = ll.figures(_report(), _taps(), -10e-12)                      # ck at 30 ps: 32 ps early
    assert g["landing_pi_ps"] == pytest.approx(32.0, abs=1e-9)
    with pytest.raises(ll.LandingError, match="aperture"):
        ll.figures(_report(), _taps(), float("nan"))


def test_wrap_across_the_ui():
    # a centre at 5 ps and an instant at 120 ps: 10 ps early across the UI's edge, not 115 late
    d, c, worst = ll.pi_landing([[5e-12] * 3, [5e-12] * 3], [120e-12, 118e-12])
    assert worst == pytest.approx(12e-12, abs=1e-18) and c == 1


def test_codes_follow_the_tap_step():
    f = ll.figures(_report(), _taps(step_v=5e-3), 0.0)
    assert f["landing_threshold_codes"] == pytest.approx(2.0, abs=1e-9)


def test_vertical_centres_known_answer():
    # a square wave of levels 0, 0.1, 0.2, 0.3 V, one symbol a UI: each sub-eye's centre at the
    # middle of its two levels, whatever the phase inside the UI
    symbols = np.array([0, 1, 2, 3, 1, 0, 3, 2] * 4)
    t = np.arange(0, (symbols.size + 1) * UI, 1e-12)
    k = np.minimum((t // UI).astype(int), symbols.size - 1)
    v = symbols[k] * 0.1
    out = ll.vertical_centres(t, v, symbols, UI, 0.0, [[60e-12] * 3, [30e-12] * 3], [0, 1])
    assert np.allclose(out, [[0.05, 0.15, 0.25]] * 2)
    # a slower level 0 on odd symbols moves only ckb's low sub-eye
    v2 = v + np.where((symbols[k] == 0) & (k % 2 == 1), 0.02, 0.0)
    out2 = ll.vertical_centres(t, v2, symbols, UI, 0.0, [[60e-12] * 3, [30e-12] * 3], [0, 1])
    assert out2[0, 0] == pytest.approx(0.05) and out2[1, 0] == pytest.approx(0.06)


@pytest.mark.parametrize("change", [
    {"eye_centres_s": [[60e-12, 62e-12], [61e-12, 61e-12, 61e-12]]},
    {"ck_rise_in_ui_s": float("nan")},
    {"ckb_rise_in_ui_s": "early"},
    {"subeye_centres_v": [[0.13, 0.2, 0.28]]},
    {"thresholds_odd_v": [0.131, 0.203]},
    {"threshold_codes": [16, 16, 12, 16, 17, 32]},
    {"threshold_codes": [16, 16, 12, 16, 17]},
])
def test_garbled_report_fails(change):
    with pytest.raises(ll.LandingError):
        ll.figures(_report(**change), _taps(), 0.0)


def test_missing_inputs_fail():
    r = _report()
    del r["subeye_centres_v"]
    with pytest.raises(ll.LandingError, match="subeye_centres_v"):
        ll.figures(r, _taps(), 0.0)
    with pytest.raises(ll.LandingError, match="taps"):
        ll.figures(_report(), None, 0.0)
    with pytest.raises(ll.LandingError):
        ll.figures(_report(), _taps()[:95], 0.0)
    bad = _taps()
    bad[40] = bad[39]
    with pytest.raises(ll.LandingError, match="do not rise"):
        ll.figures(_report(), bad, 0.0)
    with pytest.raises(ll.LandingError):
        ll.vertical_centres([0, 1e-9], [0, 0], [0, 1, 2, 3] * 10, UI, 0.0, [[60e-12] * 3] * 2, [0, 1])


def test_run_figures_read_the_centres_at_the_sampling_instants():
    """A waveform whose level 3 rises late within the UI on ck's symbols (0.30 V before 60 ps,
    0.32 V after): ck's high sub-eye centre is 0.25 V at an instant before 60 ps and 0.26 V
    after it; the aperture moves the instant across."""
    symbols = np.array([0, 1, 2, 3, 1, 0, 3, 2] * 6)
    dt = 0.5e-12
    t = np.arange(0, (symbols.size + 2) * UI, dt)
    k = np.minimum((t // UI).astype(int), symbols.size - 1)
    phase = t - k * UI
    v = symbols[k] * 0.1 + np.where((symbols[k] == 3) & (k % 2 == 0) & (phase >= 60e-12), 0.02, 0.0)
    frame = {"lane": [0, 0] + symbols.tolist(), "first_prbs": 2}
    report = dict(_report(), t_first_rx_s=0.0, parity={"ck": 0, "ckb": 1},
                  ck_rise_in_ui_s=50e-12, ckb_rise_in_ui_s=50e-12,
                  thresholds_even_v=[0.05, 0.15, 0.25], thresholds_odd_v=[0.05, 0.15, 0.25])
    early = ll.run_figures(t, v, frame, dict(report), _taps(), 0.0)
    assert early["landing_threshold_mv"] == pytest.approx(0.0, abs=1e-9)
    late = dict(report)
    f = ll.run_figures(t, v, frame, late, _taps(), 20e-12)
    assert f["landing_threshold_mv"] == pytest.approx(10.0, abs=1e-9)       # ck's high: 0.26 - 0.25
    assert late["subeye_centres_v"][1] == pytest.approx([0.05, 0.15, 0.25])
    with pytest.raises(ll.LandingError, match="parity"):
        ll.run_figures(t, v, frame, {k: x for k, x in report.items() if k != "parity"}, _taps(), 0.0)


def _ramped(symbols, ramp=20e-12, dt=0.25e-12, late=None):
    """Levels 0, 0.1, 0.2, 0.3 V, each symbol's UI [k UI, (k+1) UI), the change between two
    symbols a linear ramp of `ramp` centred on their boundary; late: (parity, delay) moves the
    ramps into the symbols of that parity later by delay."""
    symbols = np.asarray(symbols)
    pts_t, pts_v = [0.0], [symbols[0] * 0.1]
    for k in range(1, symbols.size):
        d = late[1] if late and k % 2 == late[0] else 0.0
        pts_t += [k * UI - ramp / 2 + d, k * UI + ramp / 2 + d]
        pts_v += [symbols[k - 1] * 0.1, symbols[k] * 0.1]
    pts_t.append(symbols.size * UI)
    pts_v.append(symbols[-1] * 0.1)
    t = np.linspace(0.0, symbols.size * UI, int(round(symbols.size * UI / dt)) + 1)
    return t, np.interp(t, pts_t, pts_v)


SYMBOLS = np.array([0, 1, 2, 3, 1, 0, 3, 2, 2, 0, 1, 3, 3, 1, 0, 2] * 3)


def test_open_run_known_answer():
    # each sub-eye open between the ramps (5 .. 120 ps, symmetric about 62.5 ps: a quarter into
    # a ramp from 3 down to level j meets one three quarters up from 0 to j + 1): ck at 40 ps is
    # open for shifts (5 - 40 .. 120 - 40), ckb at 50 ps for (5 - 50 .. 120 - 50); the common
    # run's middle: 62.5 - 45 = 17.5 ps (both clocks move together)
    t, v = _ramped(SYMBOLS)
    shift, run = ll.open_run(t, v, SYMBOLS, UI, 0.0, [0, 1], [40e-12, 50e-12], _taps(step_v=1e-3, centres=(0.05, 0.15, 0.25)))
    assert shift == pytest.approx(17.5e-12, abs=0.3e-12)
    assert run[1] - run[0] == pytest.approx(105e-12, abs=2e-12)      # 115 ps open less the 10 ps between the clocks
    # the clocks in the other order: the same run about the mean of the two instants
    shift2, _ = ll.open_run(t, v, SYMBOLS, UI, 0.0, [0, 1], [50e-12, 40e-12], _taps(step_v=1e-3, centres=(0.05, 0.15, 0.25)))
    assert shift2 == pytest.approx(17.5e-12, abs=0.3e-12)
    # a late instant is negative: ck and ckb at 100 ps, 37.5 ps after the middle
    shift3, _ = ll.open_run(t, v, SYMBOLS, UI, 0.0, [0, 1], [100e-12, 100e-12], _taps(step_v=1e-3, centres=(0.05, 0.15, 0.25)))
    assert shift3 == pytest.approx(-37.5e-12, abs=0.3e-12)


def test_open_run_follows_each_clocks_own_symbols():
    # the ramps into odd symbols 16 ps late (ckb's, parity 1): ckb's sub-eyes open from 21 ps
    # (5 + 16) to 120 ps (the next, even symbol's ramp), ck's from 5 to 136 ps (the next, odd
    # symbol's ramp 16 ps late). Both at 40 ps: (-19, 80) ps in common, its middle 30.5 ps
    t, v = _ramped(SYMBOLS, late=(1, 16e-12))
    shift, run = ll.open_run(t, v, SYMBOLS, UI, 0.0, [0, 1], [40e-12, 40e-12], _taps(step_v=1e-3, centres=(0.05, 0.15, 0.25)))
    assert run[0] == pytest.approx(-19e-12, abs=1e-12)             # within the taps' 1 mV
    assert run[1] == pytest.approx(80e-12, abs=1e-12)
    assert shift == pytest.approx(30.5e-12, abs=1e-12)
    # the late ramps on the even symbols instead: ck's run moves, the same numbers
    t, v = _ramped(SYMBOLS, late=(0, 16e-12))
    shift0, run0 = ll.open_run(t, v, SYMBOLS, UI, 0.0, [0, 1], [40e-12, 40e-12], _taps(step_v=1e-3, centres=(0.05, 0.15, 0.25)))
    assert shift0 == pytest.approx(30.5e-12, abs=1e-12)


def test_open_run_needs_a_tap_in_the_opening():
    # the taps of the middle window all above its sub-eye (0.1 .. 0.2 V): no shift opens it
    t, v = _ramped(SYMBOLS)
    with pytest.raises(ll.LandingError, match="no shift"):
        ll.open_run(t, v, SYMBOLS, UI, 0.0, [0, 1], [40e-12, 50e-12], _taps(step_v=1e-3, centres=(0.05, 0.3, 0.25)))


@pytest.mark.parametrize("change", [
    {"parities": [0, 2]},
    {"instants": [40e-12, float("nan")]},
    {"instants": [40e-12]},
    {"taps": "short"},
    {"symbols": "bad"},
    {"t_first": 1e-9},
])
def test_open_run_garbled_inputs_fail(change):
    t, v = _ramped(SYMBOLS)
    args = dict(parities=[0, 1], instants=[40e-12, 50e-12], taps=_taps(), symbols=SYMBOLS, t_first=0.0)
    args.update(change)
    if isinstance(args["taps"], str):
        args["taps"] = _taps()[:90]
    if isinstance(args["symbols"], str):
        args["symbols"] = np.where(SYMBOLS == 3, 4, SYMBOLS)
    with pytest.raises(ll.LandingError):
        ll.open_run(t, v, args["symbols"], UI, args["t_first"], args["parities"], args["instants"], args["taps"])


def test_run_figures_give_the_open_run():
    t, v = _ramped(SYMBOLS)
    frame = {"lane": [0, 0] + SYMBOLS.tolist(), "first_prbs": 2}
    t = t + 2 * UI
    t = np.concatenate(([0.0], t))
    v = np.concatenate(([0.0], v))
    report = dict(_report(), t_first_rx_s=2 * UI, parity={"ck": 0, "ckb": 1},
                  ck_rise_in_ui_s=30e-12, ckb_rise_in_ui_s=40e-12,
                  thresholds_even_v=[0.05, 0.15, 0.25], thresholds_odd_v=[0.05, 0.15, 0.25])
    f = ll.run_figures(t, v, frame, report, _taps(step_v=1e-3, centres=(0.05, 0.15, 0.25)), 10e-12)
    # the instants at 40 and 50 ps (crossings plus the aperture)
    assert f["landing_pi_open_ps"] == pytest.approx(17.5, abs=0.3)
    assert f["landing_pi_open_codes"] == pytest.approx(17.5 / (250 / 64), abs=0.1)
    assert report["landing_pi_open_ps"] == f["landing_pi_open_ps"]


def test_report_prints_the_open_run_line():
    import io
    import lane_report
    r = {"corner": "ss", "when": "2026-12-20", "delay_tx_s": 115e-12, "delay_rx_s": 606e-12,
         "eye_centres_s": [[59e-12, 53e-12, 39e-12], [60e-12, 55e-12, 47e-12]], "eye_centre_in_ui_s": 50.5e-12,
         "ck_rise_in_ui_s": 43.2e-12, "ckb_rise_in_ui_s": 43.2e-12, "ck_shift_s": 7.3e-12, "pi_code": 29,
         "pi_code_nearest_centre": 31, "levels_rx_v": [0.07, 0.16, 0.25, 0.34], "subeye_mid_v": [0.12, 0.2, 0.3],
         "thresholds_even_v": [0.11, 0.2, 0.29], "thresholds_odd_v": [0.11, 0.2, 0.29],
         "heights_v": [[0.058] * 3, [0.06] * 3], "widths_ui": [[0.3] * 3, [0.2] * 3],
         "levels_tx_v": [0.0, 0.09, 0.18, 0.27], "lag": 5}
    out = io.StringIO()
    lane_report.print_report(dict(r), out)
    assert "training's eye centre" not in out.getvalue()
    r.update(landing_pi_open_ps=-6.0, landing_pi_open_codes=-1.536, open_run_shift_s=[-32.25e-12, 20.25e-12])
    out = io.StringIO()
    lane_report.print_report(r, out)
    line = [x for x in out.getvalue().splitlines() if "training's eye centre" in x]
    assert len(line) == 1 and "-32.2 .. +20.2 ps" in line[0] and "-6.0 ps (-1.54 codes)" in line[0]
    # the way to move: a negative figure, the trained instant late, the code down
    assert "move the PI code down by 1.54: 29 -> 27" in line[0]
    r.update(landing_pi_open_ps=4.0, landing_pi_open_codes=1.024)
    out = io.StringIO()
    lane_report.print_report(r, out)
    assert "move the PI code up by 1.02: 29 -> 30" in out.getvalue()
    assert "without the slicers' aperture" in out.getvalue()


def test_run_figures_with_no_open_run_keep_the_printed_figures():
    # the middle window's taps all above its sub-eye: no shift opens all six; the four printed
    # figures stand, the report says why the fifth is missing, garbled inputs still fail
    t, v = _ramped(SYMBOLS)
    frame = {"lane": [0, 0] + SYMBOLS.tolist(), "first_prbs": 2}
    t = np.concatenate(([0.0], t + 2 * UI))
    v = np.concatenate(([0.0], v))
    report = dict(_report(), t_first_rx_s=2 * UI, parity={"ck": 0, "ckb": 1},
                  ck_rise_in_ui_s=30e-12, ckb_rise_in_ui_s=40e-12,
                  thresholds_even_v=[0.05, 0.15, 0.25], thresholds_odd_v=[0.05, 0.15, 0.25])
    f = ll.run_figures(t, v, frame, report, _taps(step_v=1e-3, centres=(0.05, 0.3, 0.25)), 10e-12)
    assert set(f) == {"landing_pi_ps", "landing_pi_codes", "landing_threshold_mv", "landing_threshold_codes"}
    assert report["open_run_shift_s"] is None and "no shift" in report["open_run_note"]
    with pytest.raises(ll.LandingError):
        ll.run_figures(t, v[:-5], frame, dict(report), _taps(), 10e-12)


def _shifted_run(delay, rise, aperture):
    """run_figures on _ramped's eye (40 ps ramps: each sub-eye open 10 .. 115 ps, flat 20 .. 105
    ps, its centre at 62.5 ps) delayed by `delay` (s, within +-10 ps, so that the open part stays
    inside its symbol's UI of the grid, as the bench's arrival puts it), both clocks rising at
    `rise` (s within the UI), the report's eye centres from measure.subeyes on that waveform, as
    the lane bench's."""
    from ebbquad import measure
    t, v = _ramped(SYMBOLS, ramp=40e-12)
    lead = 2 * UI + delay
    t = np.concatenate(([0.0], t + lead, [t[-1] + lead + UI]))       # the last level held a UI more
    v = np.concatenate(([0.0], v, [v[-1]]))
    taps = _taps(step_v=1e-3, centres=(0.05, 0.15, 0.25))
    th = [0.05, 0.15, 0.25]
    # the bench's t_first is the arrival of the symbol grid, here 2 UI: the eye's delay shows in
    # its centres' phase within the UI
    centres = [measure.subeyes(t, v, SYMBOLS, UI, 2 * UI, th, parity=p)["centre_t"].tolist() for p in (0, 1)]
    report = dict(_report(), t_first_rx_s=2 * UI, parity={"ck": 0, "ckb": 1}, eye_centres_s=centres,
                  ck_rise_in_ui_s=rise, ckb_rise_in_ui_s=rise, thresholds_even_v=th, thresholds_odd_v=th)
    frame = {"lane": [0, 0] + SYMBOLS.tolist(), "first_prbs": 2}
    return ll.run_figures(t, v, frame, report, taps, aperture)


def test_a_shifted_eye_gives_the_sign_and_size():
    """The sign convention of the module's header, end to end: positive, the trained instant
    (crossing + aperture) lies earlier than the eye's centre, and raising the PI code by the
    figure's codes (a code delays the clock by 250/64 ps) puts it there."""
    step = 250e-12 / 64
    # the eye centred at 62.5 ps, both clocks rising at 30 ps, a 10 ps aperture: the instant at
    # 40 ps, 22.5 ps early by both definitions (the mean of the sub-eyes' peaks, the open run)
    f = _shifted_run(0.0, 30e-12, 10e-12)
    for name in ("landing_pi_ps", "landing_pi_open_ps"):
        assert f[name] == pytest.approx(22.5, abs=0.3), name
    assert f["landing_pi_codes"] == pytest.approx(22.5e-12 / step, abs=0.08)
    assert f["landing_pi_open_codes"] == pytest.approx(22.5e-12 / step, abs=0.08)
    # the eye 2 codes later (7.81 ps), the clocks where they were: 2 codes more early; 2 codes
    # earlier: 2 codes less
    for codes in (2, -2):
        g = _shifted_run(codes * step, 30e-12, 10e-12)
        for name in ("landing_pi_codes", "landing_pi_open_codes"):
            assert g[name] - f[name] == pytest.approx(codes, abs=0.08), (name, codes)
    # the clocks 8 ps after the eye's centre: late, negative
    h = _shifted_run(0.0, 60.5e-12, 10e-12)
    for name in ("landing_pi_ps", "landing_pi_open_ps"):
        assert h[name] == pytest.approx(-8.0, abs=0.3), name
    # the code moved up by the figure's codes (rounded) lands the instant within half a code
    codes = round(f["landing_pi_codes"])
    k = _shifted_run(0.0, 30e-12 + codes * step, 10e-12)
    assert abs(k["landing_pi_codes"]) <= 0.5 and abs(k["landing_pi_open_codes"]) <= 0.5
    # the aperture is inside both figures: 10 ps more of it, 10 ps less early
    m = _shifted_run(0.0, 30e-12, 20e-12)
    for name in ("landing_pi_ps", "landing_pi_open_ps"):
        assert f[name] - m[name] == pytest.approx(10.0, abs=0.3), name


def test_a_shifted_eye_with_garbled_inputs_fails():
    with pytest.raises(ll.LandingError, match="aperture"):
        _shifted_run(0.0, 30e-12, float("nan"))
    with pytest.raises(ll.LandingError, match="not finite"):
        _shifted_run(0.0, float("inf"), 10e-12)
