"""Tests of the ctle part's level steps (model/ctle_levels.py) on runs made here: a stage of known
curve and step at each level (test_characterise_ctle's fake stage, through the level deck's own
source schedule) must come back as its step; a stage slower at the low level must give a slower
low-level step, in the direction that is slower; the deck holds what the part needs; garbled,
truncated and unsettled runs fail."""

import numpy as np
import pytest
from scipy import signal

import test_characterise_ctle as tc
from ebbquad import spicerun
from model import characterise as ch, ctle_levels as cl
from model.characterise import CharacteriseError, run as ch_run
from model.rx import cascade
from model.tx import Step

CODE = 2


def t_cross(s, level=1.2):
    """When a fitted step first reaches `level` (s): the fake stage's steps overshoot past it."""
    return Step(ch.CTLE_DT, 0.0, np.asarray(s)).crossing(level)


def middle_entry(lti):
    """A ctle part's entry of a stage whose step is the lti's (0.9 ns at 1 ps)."""
    t = ch.CTLE_DT * np.arange(900)
    return {"code": CODE, "step": signal.step(lti, T=t)[1], "dt_s": ch.CTLE_DT, "t0_s": 0.0,
            "step_from_v": 0.12, "step_to_v": 0.18}


def fit_level(tmp_path, stages, level="low", gain=None, mangle=None):
    deck = tmp_path / f"ctle_levels_k{CODE}.sp"
    deck.write_text("* fake\n")
    tc.fake_level_data(deck, stages, gain)
    name, _, _, t_fall, stop = next(lv for lv in cl.LEVELS if lv[0] == level)
    path = tmp_path / f"ctle_levels_k{CODE}_{level}.txt"
    if mangle:
        mangle(path)
    tt, w = spicerun.read_wrdata(path, ["v(pad)", "v(slin)"])
    t, pad, slin = cl.level_window(tt, w["v(pad)"], w["v(slin)"])
    curve_in = np.arange(-0.05, 0.4001, 0.005)
    return cl.level_step((curve_in, tc.curve(curve_in)), t, pad, slin,
                         middle_entry(tc.ctle_lti(tc.FZ[CODE])), t_fall, stop, f"level {level}")


def test_a_level_independent_stage_gives_its_own_step_back(tmp_path):
    lti = tc.ctle_lti(tc.FZ[CODE])
    for level in cl.LEVEL_NAMES:
        entry, fig = fit_level(tmp_path, lambda lv, k: lti, level)
        truth = signal.step(lti, T=ch.CTLE_DT * np.arange(900))[1]
        g = Step(2e-12, 0.0, np.clip(np.arange(0, 3e-9, 2e-12) / 100e-12, 0, 1))   # a 100 ps pad edge
        for edge in ("rise", "fall"):
            got = cascade(g, Step(ch.CTLE_DT, 0.0, entry[edge])).samples
            want = cascade(g, Step(ch.CTLE_DT, 0.0, truth)).samples
            # within 2 %: each step is held at its last fitted sample (330 ps) for the rest of the
            # window and then spliced onto the middle step's tail (here the stage's own)
            assert np.max(np.abs(got - want)) < 0.02, (level, edge)
            assert t_cross(entry[edge]) == pytest.approx(t_cross(truth), abs=1.5e-12)
        # the level: the middle of the step's two pad levels (the source EMF halved)
        emf, top = next((lv[1], lv[2]) for lv in cl.LEVELS if lv[0] == level)
        assert entry["pad_v"] == pytest.approx(0.25 * (emf + top), abs=1e-4)
        assert fig["fit_rms_mv"] < 0.05


def test_a_slower_stage_at_the_low_level_gives_a_slower_low_step(tmp_path):
    """The stage at the low level with its zero and poles at 0.6 of the frequencies: its step,
    in both directions, reaches 1.2 about 1/0.6 as late; the high level's stays the fast one's."""
    fast = tc.ctle_lti(tc.FZ[CODE])
    slow = tc.ctle_lti(0.6 * tc.FZ[CODE], 0.6 * 5e9, 0.6 * 15e9)
    stages = lambda lv, k: slow if lv == "low" else fast                # noqa: E731
    low, fig_low = fit_level(tmp_path, stages, "low")
    high, fig_high = fit_level(tmp_path, stages, "high")
    t_fast = t_cross(signal.step(fast, T=ch.CTLE_DT * np.arange(900))[1])
    for edge in ("rise", "fall"):
        assert t_cross(low[edge]) == pytest.approx(t_fast / 0.6, rel=0.08)
        assert t_cross(high[edge]) == pytest.approx(t_fast, abs=1.5e-12)


def test_a_stage_slower_on_its_rise_gives_a_slower_rise_step_only(tmp_path):
    """A stage whose output rises through a slow stage and falls through the fast one (a
    nonlinear stage, simulated edge by edge): the fit puts the slowness on the rise step."""
    fast = tc.ctle_lti(tc.FZ[CODE])
    slow = tc.ctle_lti(0.6 * tc.FZ[CODE], 0.6 * 5e9, 0.6 * 15e9)
    deck = tmp_path / f"ctle_levels_k{CODE}.sp"
    deck.write_text("* fake\n")
    name, emf, top, t_fall, stop = cl.LEVELS[0]
    t = np.arange(0, stop + 0.5e-12, 0.5e-12)
    low = 0.5 * emf
    pad = low + signal.lsim(signal.lti([1], [tc.PAD_TAU, 1]),
                            0.5 * tc.level_source(t, emf, top, t_fall) - low, t)[1]
    f = tc.curve(pad) - tc.curve(pad[0])
    up = np.where(t < t_fall, f, f[np.searchsorted(t, t_fall)])      # the rise's share, held
    down = f - up                                                      # the fall's share
    slin = tc.curve(pad[0]) + signal.lsim(slow, up, t)[1] + signal.lsim(fast, down, t)[1]
    rows = [f"{a:.12e} {b:.12e} {a:.12e} {c:.12e}" for a, b, c in zip(t, pad, slin)]
    (tmp_path / f"{deck.stem}_{name}.txt").write_text(" time v(pad) time v(slin)\n" + "\n".join(rows) + "\n")
    tt, w = spicerun.read_wrdata(tmp_path / f"{deck.stem}_{name}.txt", ["v(pad)", "v(slin)"])
    curve_in = np.arange(-0.05, 0.4001, 0.005)
    entry, fig = cl.level_step((curve_in, tc.curve(curve_in)), tt, w["v(pad)"], w["v(slin)"],
                               middle_entry(fast), t_fall, stop)
    t_fast = t_cross(signal.step(fast, T=ch.CTLE_DT * np.arange(900))[1])
    assert t_cross(entry["rise"]) == pytest.approx(t_fast / 0.6, rel=0.08)
    assert t_cross(entry["fall"]) == pytest.approx(t_fast, abs=1.5e-12)


def test_an_unsettled_step_is_refused(tmp_path):
    """A stage ten times slower at the low level has not settled by the end of its window: its
    step there lies far from the middle step's."""
    slow = tc.ctle_lti(0.1 * tc.FZ[CODE], 0.1 * 5e9, 0.1 * 15e9)
    with pytest.raises(CharacteriseError, match="not settled in the run"):
        fit_level(tmp_path, lambda lv, k: slow, "low")


def test_a_pad_not_at_rest_is_refused(tmp_path):
    def mangle(path):
        lines = path.read_text().splitlines()
        head, rows = lines[0], [line.split() for line in lines[1:]]
        # the first 20 ps of the level's own time (after the LEVEL_SETTLE_S that the part drops)
        start = cl.LEVEL_SETTLE_S
        for r in rows:
            if start <= float(r[0]) < start + 20e-12:
                r[1] = f"{float(r[1]) + 1e-3:.12e}" if int(round((float(r[0]) - start) / 0.5e-12)) % 2 else r[1]
        path.write_text(head + "\n" + "\n".join(" ".join(r) for r in rows) + "\n")
    with pytest.raises(CharacteriseError, match="pad moved .* not at rest"):
        fit_level(tmp_path, lambda lv, k: tc.ctle_lti(tc.FZ[CODE]), "low", mangle=mangle)


def test_a_truncated_run_is_refused(tmp_path):
    def mangle(path):
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:-1] + [lines[-1][:20]]) + "\n")
    with pytest.raises(spicerun.SpiceError):
        fit_level(tmp_path, lambda lv, k: tc.ctle_lti(tc.FZ[CODE]), "low", mangle=mangle)


def test_the_deck_steps_each_level_from_the_operating_point_at_the_pads_150_mV(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt ctle in out pk0 pk1 vdd vss\nR1 in out 1k\n.ends ctle\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    deck, data, vectors, stops, tstop = cl.level_deck(tmp_path, header, netlist, 0.7, 3, {"slin": 0.19})
    text = deck.read_text()
    assert "alter vpk0 dc = 0.7" in text and "alter vpk1 dc = 0.7" in text          # code 3
    assert "v(slin)=0.19" in text                                                  # its nodesets
    t_s = cl.LEVEL_SETTLE_S * 1e12
    for level, emf, top, t_fall, stop in cl.LEVELS:
        # from the pad's 150 mV (the level loop's operating point) to the level, held LEVEL_SETTLE_S
        assert f"alter vs_lvl dc = ctle_e_ref\nalter @vs_lvl[pwl] = [ 0 $&ctle_e_ref 100p $&ctle_e_ref 120p {emf:g} ]" in text
        assert f"{t_fall * 1e12 + t_s:g}p {top - emf:g} {t_fall * 1e12 + t_s + cl.LEVEL_EDGE_S * 1e12:g}p 0 ]" in text
        assert data[level].name in text and stops[level] == pytest.approx(stop + cl.LEVEL_SETTLE_S)
    assert "let ctle_e_ref = 0.15*ctle_src_per_pad" in text and ".csparam ctle_src_per_pad={1+1/res_scale}" in text
    assert text.count("tran 1p") == len(cl.LEVELS) and tstop == max(stops.values())
    netlist.write_text("* cells\n.subckt ctle in out vdd vss\nR1 in out 1k\n.ends ctle\n")
    with pytest.raises(CharacteriseError, match="no peaking pins"):
        cl.level_deck(tmp_path, header, netlist, 0.7, 3, {})


def test_splice_keeps_the_fit_then_tapers_onto_the_middle_step():
    mid = np.linspace(0.0, 1.0, 1000)
    fitted = mid[:401] + 0.05
    out = cl.splice(fitted, mid, 1e-12)
    assert np.allclose(out[:401], fitted)
    assert out[500] == pytest.approx(mid[500] + 0.05 * 0.5, abs=1e-12)          # half way down the taper
    assert np.allclose(out[601:], mid[601:])
    with pytest.raises(ValueError):
        cl.splice(fitted[:300], mid, 1e-12)


def test_the_whole_part_writes_three_levels_a_code(tmp_path, monkeypatch):
    """ctle_stage through the fake run: every code's entry holds low, middle, high levels of
    rising pad voltage, the middle its own step."""
    value = tc.run_part(tmp_path, monkeypatch)[2]
    for e in value["codes"]:
        pads = [lv["pad_v"] for lv in e["levels"]]
        assert len(pads) == 3 and pads[0] < pads[1] < pads[2]
        assert np.array_equal(e["levels"][1]["rise"], e["step"]) and np.array_equal(e["levels"][1]["fall"], e["step"])
    out = ch_run._part_json("ctle", value)
    assert all(set(lv) == {"pad_v", "step_from_v", "step_to_v", "dt_s", "t0_s", "rise", "fall"}
               for e in out["codes"] for lv in e["levels"])


def test_a_step_whose_start_is_not_determined_is_refused(tmp_path, monkeypatch):
    """A fitted step that crosses 0.5 before half the middle step's 50 % point is refused (the
    fit's start left to the noise): here by asking for more than the fake stage's own."""
    monkeypatch.setattr(cl, "LEVEL_T50_MIN", 1.5)
    with pytest.raises(CharacteriseError, match="its start is not determined"):
        fit_level(tmp_path, lambda lv, k: tc.ctle_lti(tc.FZ[CODE]), "low")
