"""Tests of the characterisation's CTLE part (model/characterise/ctle.py, part 8) on runs made here.

A stage of known static curve and known step is simulated in Python: the pad's waveform from
the deck's own source schedule through the pad's RC, the output the curve's levels through the
stage's step (the model's form); the ngspice run is replaced by these data (a log with the DC
sweep's lines and a wrdata file), and the part must give back the curve, the step, the levels
and the gain. Garbled and missing inputs must fail."""

import sys

import numpy as np
import pytest
from scipy import signal

from ebbquad import spicerun, stimulus as st
from model import characterise as ch, ctle_levels as cl
from model.characterise import CharacteriseError, ctle as ch_ctle, run as ch_run
from model.rx import cascade
from model.tx import Step

PAD_TAU = 5e-12              # the pad's RC behind the source: 25 ohm and 200 fF


def curve(v):
    """A compressive static curve: slicer input (V) against the pad (V)."""
    return 0.30 + 0.25 * np.tanh((np.asarray(v) - 0.15) / 0.25)


def ctle_lti(fz=2e9, fp1=5e9, fp2=15e9):
    wz, w1, w2 = (2 * np.pi * f for f in (fz, fp1, fp2))
    return signal.lti([1 / wz, 1], np.polymul([1 / w1, 1], [1 / w2, 1]))


def source(t):
    """The deck's source EMF against time (its PWL: low, 25 ps up at T_RISE, down at T_FALL)."""
    lo, hi, e = ch.CTLE_LOW_V, ch.CTLE_HIGH_V, ch.EDGE
    return np.interp(t, [0, ch.CTLE_T_RISE, ch.CTLE_T_RISE + e, ch.CTLE_T_FALL, ch.CTLE_T_FALL + e],
                     [lo, lo, hi, hi, lo])


FZ = (3e9, 2e9, 1.5e9, 1.2e9)     # the fake stage's zero at peaking codes 0..3 (boost rising)
NOISE_DENSITY = (40e-9, 50e-9, 60e-9, 70e-9)   # V/sqrt(Hz): the fake stage's flat output noise at
                                               # codes 0..3 (about 7.5 .. 13 mV over the band)


def noise_file(path, density, points=73, heading=" frequency onoise_spectrum"):
    """A noise spectrum as the deck's wrdata writes it: a flat density over the deck's sweep
    (10 MHz .. 40 GHz, 20 points a decade)."""
    f = np.logspace(np.log10(ch.CTLE_NOISE_SWEEP[2]), np.log10(ch.CTLE_NOISE_SWEEP[3]), points)
    d = np.broadcast_to(np.asarray(density, float), f.shape)
    path.write_text(heading + "\n" + "\n".join(f"{a:.10e} {b:.10e}" for a, b in zip(f, d)) + "\n")
    return path


def held_file(path, full, shift_v=0.0, holds=None, tau=10e-12):
    """A code's held levels as its staircase's wrdata writes them: the pad at half the source's
    EMF (the staircase's start at the pad's 150 mV), slin settling to curve(pad) + shift_v through a
    first order of tau; holds: only that many levels (the run cut short after them)."""
    points, ends = ch.held_staircase(full)
    stop = ends[-1] if holds is None else ends[holds - 1] + 0.1e-9
    t = np.arange(0, stop + 2.5e-12, 5e-12)
    emf = np.interp(t, [x for x, _ in points], [0.3] * 2 + [v for _, v in points[2:]])
    pad = 0.5 * emf
    target = curve(pad) + shift_v
    slin = np.empty_like(t)
    slin[0] = target[0]
    a = (t[1] - t[0]) / tau
    for i in range(1, t.size):
        slin[i] = slin[i - 1] + (target[i] - slin[i - 1]) * a / (1 + a)
    rows = [f"{x:.12e} {y:.12e} {x:.12e} {z:.12e}" for x, y, z in zip(t, pad, slin)]
    path.write_text(" time v(pad) time v(slin)\n" + "\n".join(rows) + "\n")


def fake_run(tmp_path, stage=None, gain_scale=1.0, drift_v=0.0, points=None, truncate=False, check_shift_v=0.0):
    """(log text, data paths) of a run of the CTLE deck on a stage of `curve` and, at each code
    k, ctle_lti(FZ[k]) (or `stage` at the reset code; lti of DC gain 1): the pad = the source
    halved through PAD_TAU; slin = curve(pad) for the staircases' held levels (held_file; the
    check staircases' outputs moved by check_shift_v; points: the reset code's staircase cut
    after that many levels), f(in0) + (f(pad) changes) through the stage in each transient
    (gain_scale times it)."""
    for code in range(ch.CTLE_PEAKING_CODES):
        full = code == ch.CTLE_PEAKING_RESET
        held_file(tmp_path / ch.held_name("ctle_char", code), full, 0.0 if full else check_shift_v,
                  points if full else None)
    t = np.arange(0, ch.CTLE_STOP + 0.5e-12, 0.5e-12)
    low = 0.5 * ch.CTLE_LOW_V
    pad = low + signal.lsim(signal.lti([1], [PAD_TAU, 1]), 0.5 * source(t) - low, t)[1]
    pad = pad + drift_v * (t < ch.CTLE_T_RISE) * np.sin(2 * np.pi * t / 50e-12)
    data = {}
    for code in range(ch.CTLE_PEAKING_CODES):
        lti = stage if (stage is not None and code == ch.CTLE_PEAKING_RESET) else ctle_lti(FZ[code])
        lin = signal.lsim(lti, curve(pad) - curve(pad[0]), t)[1]
        slin = curve(pad[0]) + gain_scale * lin
        data[code] = tmp_path / f"ctle_char_k{code}.txt"
        rows = [f"{a:.12e} {b:.12e} {a:.12e} {c:.12e}" for a, b, c in zip(t, pad, slin)]
        if truncate:
            rows[-1] = rows[-1][:20]
        data[code].write_text(" time v(pad) time v(slin)\n" + "\n".join(rows) + "\n")
        noise_file(tmp_path / ch.noise_name("ctle_char", code), NOISE_DENSITY[code])
    return "", data


def level_source(t, emf, emf_top, t_fall):
    """A level deck's source EMF against time (model/ctle_levels.py: the level's EMF, an edge of
    LEVEL_EDGE_S up at LEVEL_T_RISE and back at t_fall)."""
    e = cl.LEVEL_EDGE_S
    return np.interp(t, [0, cl.LEVEL_T_RISE, cl.LEVEL_T_RISE + e, t_fall, t_fall + e],
                     [emf, emf, emf_top, emf_top, emf])


def fake_level_data(deck, stages, gain=None):
    """Write the data files of a level deck (ctle_levels.level_deck) as a stage of `curve` and
    step stages[level] (an lti of DC gain 1) would give them: the pad, the source halved through
    PAD_TAU; slin, curve(pad) through the stage (times `gain` if given)."""
    code = int(deck.stem.rsplit("_k", 1)[1])
    for level, emf, emf_top, t_fall, stop in cl.LEVELS:
        t = np.arange(0, stop + 0.5e-12, 0.5e-12)
        low = 0.5 * emf
        pad = low + signal.lsim(signal.lti([1], [PAD_TAU, 1]), 0.5 * level_source(t, emf, emf_top, t_fall) - low, t)[1]
        lti = stages(level, code)
        slin = curve(pad[0]) + (gain or 1.0) * signal.lsim(lti, curve(pad) - curve(pad[0]), t)[1]
        # the deck's run holds the level for LEVEL_SETTLE_S first (from the pad's 150 mV: here held
        # at the level, a stretch that the part drops)
        pre = np.arange(0, cl.LEVEL_SETTLE_S - 2.5e-12, 5e-12)
        t = np.concatenate((pre, t + cl.LEVEL_SETTLE_S))
        pad = np.concatenate((np.full(pre.size, pad[0]), pad))
        slin = np.concatenate((np.full(pre.size, slin[0]), slin))
        rows = [f"{a:.12e} {b:.12e} {a:.12e} {c:.12e}" for a, b, c in zip(t, pad, slin)]
        (deck.parent / f"{deck.stem}_{level}.txt").write_text(" time v(pad) time v(slin)\n" + "\n".join(rows) + "\n")


def run_part(tmp_path, monkeypatch, ports="in out pk0 pk1 vdd vss", one_deck=False, level_stages=None, **kw):
    """ctle_stage on the fake run: (the reset code's entry, figures, the whole section)."""
    log, data = fake_run(tmp_path, **kw)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* cells\n.subckt ctle {ports}\nR1 in out 1k\n.ends ctle\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    if one_deck:
        # all codes in one deck, every op from ngspice's cold start
        monkeypatch.setattr(ch_ctle, "CTLE_NODESETS", False)
        monkeypatch.setattr(ch_ctle, "_run", lambda deck, tstop, folder, name: log)
    else:
        # each code's deck (ctle_char_kK) prints its own lines; the homotopy run is replaced
        monkeypatch.setattr(ch_ctle, "ctle_code_nodes", lambda *a, **k: {c: {"slin": 0.19} for c in range(4)})

        def run(deck, tstop, folder, name):
            code = int(name.rsplit("_k", 1)[1])
            assert 'v(slin)=0.19' in deck.read_text()        # the code's nodesets are in its deck
            if name.startswith("ctle_levels"):
                # the level steps' deck (model/ctle_levels.py): the code's own stage at every level
                # (the stage given for the reset code at its levels too, as fake_run has it)
                own = kw.get("stage")
                fake_level_data(deck, level_stages or (lambda level, k: own if (own is not None and
                                                       k == ch.CTLE_PEAKING_RESET) else ctle_lti(FZ[k])))
                return ""
            return ""

        monkeypatch.setattr(ch_ctle, "_run", run)
    value, fig = ch.ctle_stage(tmp_path, header, netlist, 0.7)
    reset = next(e for e in value["codes"] if e["code"] == ch.CTLE_PEAKING_RESET)
    return reset, {k.replace(f"ctle_k{ch.CTLE_PEAKING_RESET}_", "ctle_"): v for k, v in fig.items()}, value


# ------------------------------------------------------------------------ the whole part

def test_the_part_gives_back_a_known_stage(tmp_path, monkeypatch):
    value, fig, _ = run_part(tmp_path, monkeypatch)
    # the curve: the pad's sweep points and their outputs
    assert np.allclose(value["out_v"], curve(value["in_v"]), atol=2e-6)
    assert value["in_v"][0] == pytest.approx(-0.025) and value["in_v"][-1] == pytest.approx(0.395)
    # the step's levels: the pad at 120 and 180 mV, the chord gain of the curve between them
    assert value["step_from_v"] == pytest.approx(0.120, abs=1e-6)
    assert value["step_to_v"] == pytest.approx(0.180, abs=1e-6)
    # (the curve is linear between its points 10 mV apart, 115 .. 125 and 175 .. 185 mV here)
    assert fig["ctle_gain_v_per_v"] == pytest.approx((curve(0.180) - curve(0.120)) / 0.06, rel=1e-3)
    # the step: the stage's own, whatever the source's edge and the pad's RC
    s = np.asarray(value["step"])
    truth = signal.step(ctle_lti(FZ[1]), T=ch.CTLE_DT * np.arange(s.size))[1]
    g = Step(2e-12, 0.0, np.clip(np.arange(0, 3e-9, 2e-12) / 100e-12, 0, 1))    # a 100 ps pad edge
    got, want = cascade(g, Step(ch.CTLE_DT, 0.0, s)), cascade(g, Step(ch.CTLE_DT, 0.0, truth))
    # within 0.2 %: the fake stage curves the pad's edge itself (f of the instantaneous pad),
    # which the model's form (f on the settled levels, the pad's normalised edge through h)
    # leaves out
    assert np.max(np.abs(got.samples - want.samples)) < 2e-3
    assert s.max() == pytest.approx(truth.max(), abs=0.05) and fig["ctle_step_end"] == pytest.approx(1, abs=1e-3)
    assert fig["ctle_step_t50_ps"] == pytest.approx(Step(ch.CTLE_DT, 0.0, truth).crossing(0.5) * 1e12, abs=1.0)
    assert fig["ctle_step_peak_ps"] == pytest.approx(np.argmax(truth) * ch.CTLE_DT * 1e12, abs=3.0)
    # one linear stage explains both edges of a stage that is one
    assert fig["ctle_fit_rise_max_mv"] < 0.1 and fig["ctle_fit_fall_max_mv"] < 0.1
    assert fig["ctle_fit_rms_mv"] < 0.02


def test_a_stage_twice_as_slow_gives_a_step_twice_as_long(tmp_path, monkeypatch):
    """The same stage with its zero and poles at half the frequency: its step is the first one
    stretched twice in time, so its peak comes twice as late at the same height (a mis-scaled
    time axis would show here)."""
    fast = run_part(tmp_path, monkeypatch)[0]
    slow = run_part(tmp_path, monkeypatch, stage=ctle_lti(1e9, 2.5e9, 7.5e9))[0]
    a, b = np.asarray(fast["step"]), np.asarray(slow["step"])
    assert int(np.argmax(b)) == pytest.approx(2 * int(np.argmax(a)), rel=0.15)
    assert b.max() == pytest.approx(a.max(), abs=0.05)
    assert Step(1e-12, 0, b).crossing(1.2) == pytest.approx(2 * Step(1e-12, 0, a).crossing(1.2), rel=0.1)


def test_an_output_that_does_not_reach_the_curves_level_is_refused(tmp_path, monkeypatch):
    """The transient's output moves half as far as the DC sweep says: the fitted step ends near
    0.5, not 1."""
    with pytest.raises(CharacteriseError, match=r"ctle: code 0: the fitted step ends at 0\.5"):
        run_part(tmp_path, monkeypatch, gain_scale=0.5)


def test_a_pad_not_at_rest_before_the_step_is_refused(tmp_path, monkeypatch):
    with pytest.raises(CharacteriseError, match="pad moved .* before the step: not at rest"):
        run_part(tmp_path, monkeypatch, drift_v=1e-3)


def test_a_staircase_cut_short_is_refused(tmp_path, monkeypatch):
    with pytest.raises(CharacteriseError, match="ctle: code 1: the held levels: .*outside the data"):
        run_part(tmp_path, monkeypatch, points=ch.ctle_sweep_points() - 1)


def test_a_held_level_not_settled_is_refused(tmp_path, monkeypatch):
    log, data = fake_run(tmp_path)
    held_file(tmp_path / ch.held_name("ctle_char", 1), True, tau=1e-9)
    with pytest.raises(CharacteriseError, match="not settled"):
        ch.held_curve(tmp_path / ch.held_name("ctle_char", 1), True, "ctle: code 1")


def test_a_truncated_waveform_is_refused(tmp_path, monkeypatch):
    with pytest.raises(spicerun.SpiceError, match="columns"):
        run_part(tmp_path, monkeypatch, truncate=True)


def test_a_ctle_with_an_ibias_port_needs_its_current(tmp_path, monkeypatch):
    monkeypatch.delattr(st, "CTLE_IBIAS_A", raising=False)
    with pytest.raises(CharacteriseError, match="ibias port but ebbquad/stimulus.py gives no CTLE_IBIAS_A"):
        run_part(tmp_path, monkeypatch, ports="in out ibias pk0 pk1 vdd vss")


# ------------------------------------------------------------------------ its pieces

def test_netlist_ports_joins_continuations_and_refuses_a_missing_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt slicer inp inn ck q qb vdd vss\n.ends\n.SUBCKT ctle in out\n+ ibias vdd vss w=1\n")
    assert ch.netlist_ports(netlist, "ctle") == ["in", "out", "ibias", "vdd", "vss"]
    with pytest.raises(CharacteriseError, match="no .subckt vsel"):
        ch.netlist_ports(netlist, "vsel")


def test_ctle_connections_map_each_port_and_refuse_the_unknown():
    assert ch.ctle_connections(["in", "out", "vdd", "vss"]) == {"in": "pad", "out": "slin", "vdd": "vdd_rx", "vss": "0"}
    assert ch.ctle_connections(["in", "out", "ibias", "vdd", "vss"])["ibias"] == "ibias_ctle"
    assert ch.ctle_connections(["in", "out", "pk0", "pk1", "vdd", "vss"]) == {
        "in": "pad", "out": "slin", "pk0": "pk0", "pk1": "pk1", "vdd": "vdd_rx", "vss": "0"}
    with pytest.raises(CharacteriseError, match=r"ports \['pk2'\] have no connection"):
        ch.ctle_connections(["in", "out", "pk0", "pk1", "pk2", "vdd", "vss"])
    with pytest.raises(CharacteriseError, match="no port out"):
        ch.ctle_connections(["in", "vdd", "vss"])


def test_the_deck_wires_the_pad_the_stage_and_six_slicers(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ctle in out pk0 pk1 vdd vss\n.ends\n")
    deck, data, vectors, tstop, points, checks = ch.ctle_deck(tmp_path, tmp_path / "h.spice", netlist, 0.7)
    text = deck.read_text()
    assert "Xctle pad slin pk0 pk1 vdd_rx 0 ctle" in text
    assert sum(1 for line in text.splitlines() if line.startswith("Xsl") and " slin " in line) == 6
    assert "Rs_pad s_pad pad 50" in text and "Rterm pad 0 {50*res_scale}" in text
    assert "Cpad pad 0 {200f*cap_scale}" in text
    # the full staircase at the reset code, the check staircases at the three others, a
    # transient each; no DC sweep (it would give the level loop's line)
    assert points == ch.ctle_sweep_points() == 43 and checks == 5
    pwls = [line for line in text.splitlines() if line.startswith("alter @vs_pad[pwl] = [ 0 $&ctle_e_ref ")]
    assert [line.count(" $&ctle_e_ref") for line in pwls] == [2] * 4
    # the source's DC value with each PWL's start: at the pad's 150 mV for the staircase, then
    # back at the step's low level
    lines = text.splitlines()
    for i in (lines.index(p) for p in pwls):
        assert lines[i - 1] == "alter vs_pad dc = ctle_e_ref"
    assert text.count(f"alter vs_pad dc = {ch.CTLE_LOW_V:g}\nalter @vs_pad[pwl] = [ 0 {ch.CTLE_LOW_V:g} ") == 4
    assert [line.count("p ") // 2 for line in pwls] == [5, 43, 5, 5]       # levels a staircase
    assert "\ndc " not in text and text.count("\ntran ") == 8 and sorted(data) == [0, 1, 2, 3]
    assert all(f"wrdata {ch.held_name('ctle_char', k)} v(pad) v(slin)" in text for k in range(4))
    assert all(f"wrdata {data[k].name} v(pad) v(slin)" in text for k in range(4))
    assert tstop == ch.CTLE_STOP and vectors == ["v(pad)", "v(slin)"]


def test_the_deck_sets_each_codes_pins_before_its_analyses(tmp_path):
    # code k = pk0 + 2*pk1; the pins' sources start at the reset code 1 (pk0 high, pk1 low)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ctle in out pk0 pk1 vdd vss\n.ends\n")
    deck = ch.ctle_deck(tmp_path, tmp_path / "h.spice", netlist, 0.7)[0]
    lines = deck.read_text().splitlines()
    assert "Vpk0 s_pk0 0 {vdd}" in lines and "Vpk1 s_pk1 0 0" in lines
    assert "Rpk0 s_pk0 pk0 100" in lines and "Rpk1 s_pk1 pk1 100" in lines
    alters = [line for line in lines if line.startswith("alter vpk")]
    assert alters == ["alter vpk0 dc = 0", "alter vpk1 dc = 0", "alter vpk0 dc = 0.7", "alter vpk1 dc = 0",
                      "alter vpk0 dc = 0", "alter vpk1 dc = 0.7", "alter vpk0 dc = 0.7", "alter vpk1 dc = 0.7"]
    # each code's alter comes before its staircase and its transient
    trans = [i for i, line in enumerate(lines) if line.startswith("tran ")]
    at = [i for i, line in enumerate(lines) if line.startswith("alter vpk1")]
    assert len(at) == 4 and len(trans) == 8
    assert all(a < s < t for a, s, t in zip(at, trans[0::2], trans[1::2]))


def test_a_cell_without_peaking_pins_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ctle in out vdd vss\n.ends\n")
    with pytest.raises(CharacteriseError, match="no peaking pins pk0, pk1"):
        ch.ctle_deck(tmp_path, tmp_path / "h.spice", netlist, 0.7)


def test_each_code_gets_its_own_step_and_the_reset_codes_curve(tmp_path, monkeypatch):
    """Four codes of zeros 3, 2, 1.5, 1.2 GHz: four entries in code order, the same curve, the
    boost rising with the code, each step the code's own (against the lti's)."""
    _, fig, value = run_part(tmp_path, monkeypatch)
    entries = value["codes"]
    assert [e["code"] for e in entries] == [0, 1, 2, 3]
    peaks = [float(np.max(e["step"])) for e in entries]
    assert peaks == sorted(peaks) and peaks[3] - peaks[0] > 0.5
    for e in entries:
        assert np.array_equal(e["in_v"], entries[1]["in_v"]) and np.array_equal(e["out_v"], entries[1]["out_v"])
        truth = signal.step(ctle_lti(FZ[e["code"]]), T=ch.CTLE_DT * np.arange(len(e["step"])))[1]
        assert float(np.max(e["step"])) == pytest.approx(truth.max(), abs=0.05)
    assert all(fig[f"ctle_k{k}_dc_vs_reset_mv"] < 0.05 for k in (0, 2, 3))     # 10 mV between the points


def test_a_code_whose_dc_curve_moves_is_refused(tmp_path, monkeypatch):
    run_part(tmp_path, monkeypatch, check_shift_v=0.4e-3)               # within 0.5 mV
    with pytest.raises(CharacteriseError, match=r"code 0: its static curve lies 0\.6\d* mV from the reset code's"):
        run_part(tmp_path, monkeypatch, check_shift_v=0.6e-3)


def test_ctle_curve_refuses_a_pad_that_falls_or_a_short_sweep():
    pads = -0.03 + 0.1 * np.arange(5)
    outs = np.full(5, 0.3)
    in_v, out_v = ch.ctle_curve(pads, outs)
    assert in_v[0] == pytest.approx(-0.03) and out_v[2] == pytest.approx(0.3)
    falling = pads.copy()
    falling[2], falling[3] = pads[3], pads[2]
    with pytest.raises(CharacteriseError, match="does not rise"):
        ch.ctle_curve(falling, outs)
    with pytest.raises(CharacteriseError, match="not -20 .. 350 mV"):
        ch.ctle_curve(pads[:4], outs[:4])                # the pad only reaches 270 mV


def test_fit_stage_step_recovers_an_ideal_delay_and_a_gain():
    """x a 20 ps ramp; y the same ramp 30 ps later and twice as high (a delay and a gain): s is
    2 after about 30 ps. The ramp carries nothing at multiples of 50 GHz, so s's jump is only
    known smoothed (ripples of +-0.12 within 20 ps of it); through a 60 ps edge the fitted s and
    the true one agree within 1 %."""
    dt = 1e-12
    t = dt * np.arange(600)
    x = np.clip((t - 50e-12) / 20e-12, 0, 1)
    y = 2 * np.clip((t - 80e-12) / 20e-12, 0, 1)
    s = ch.fit_stage_step([(x, y)], 500)
    assert np.max(np.abs(s[:5])) < 0.01 and np.max(np.abs(s[70:] - 2)) < 0.05
    assert np.interp(1.0, s[25:35], np.arange(25, 35)) == pytest.approx(30, abs=1.0)
    g = Step(dt, 0.0, np.clip(t / 60e-12, 0, 1))
    got = cascade(g, Step(dt, 0.0, s / 2))
    assert np.max(np.abs(got.samples - g.at(got.t - 30e-12))) < 0.01


def test_fit_stage_step_refuses_garbled_input():
    x = np.linspace(0, 1, 100)
    with pytest.raises(CharacteriseError, match="finite and of one length"):
        ch.fit_stage_step([(x, np.append(x[:-1], np.nan))], 50)
    with pytest.raises(CharacteriseError, match="finite and of one length"):
        ch.fit_stage_step([(x, x), (x, x[:-1])], 50)
    with pytest.raises(CharacteriseError, match="2 .. len"):
        ch.fit_stage_step([(x, x)], 200)
    with pytest.raises(CharacteriseError, match="no window"):
        ch.fit_stage_step([], 50)


def test_fit_stage_step_takes_both_edges_as_one_stage():
    """A rise through a stage of gain 1 and a fall through one of gain 0.8 (not one linear
    stage): the joint fit lands between them, nearer neither, and each window's own fit gives
    its own gain."""
    dt = 1e-12
    t = dt * np.arange(600)
    x = np.clip((t - 50e-12) / 20e-12, 0, 1)
    rise, fall = (x, x), (x, 0.8 * x)
    assert ch.fit_stage_step([rise], 500)[-1] == pytest.approx(1.0, abs=1e-3)
    assert ch.fit_stage_step([fall], 500)[-1] == pytest.approx(0.8, abs=1e-3)
    assert ch.fit_stage_step([rise, fall], 500)[-1] == pytest.approx(0.9, abs=1e-3)
    assert ch.fit_stage_step([fall, rise], 500)[-1] == pytest.approx(0.9, abs=1e-3)


# ---- each code's own deck, from the homotopy run's operating points ---------------------------

def _cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ctle in out pk0 pk1 vdd vss\n.ends\n")
    return netlist


def test_a_codes_own_deck_holds_its_nodesets_and_its_analyses_alone(tmp_path):
    deck, data, vectors, tstop, points, checks = ch.ctle_deck(tmp_path, tmp_path / "h.spice", _cells(tmp_path), 0.7,
                                                              code=0, nodes={"xctle.vt": 0.217, "q0": 0.35})
    text = deck.read_text()
    assert deck.name == "ctle_char_k0.sp" and sorted(data) == [0] and data[0].name == "ctle_char_k0.txt"
    assert "v(xctle.vt)=0.217" in text and "v(q0)=0.35" in text and "v(q0)=0 " not in text
    assert [l for l in text.splitlines() if l.startswith("alter vpk")] == ["alter vpk0 dc = 0", "alter vpk1 dc = 0"]
    assert "\ndc " not in text and text.count("\ntran ") == 2
    # its output noise after its transient: the source at the pad's 150 mV, then back
    lines = text.splitlines()
    i = lines.index("noise v(slin) vs_pad dec 20 1e+07 4e+10")
    assert lines.index("wrdata ctle_char_k0.txt v(pad) v(slin)") < i
    assert lines[i - 2:i] == ["let ctle_src_dc = 0.15*ctle_src_per_pad", "alter vs_pad dc = ctle_src_dc"]
    assert lines[i + 1:i + 6] == ["* the noise leaves its integrated totals current; the plot before them holds the spectrum",
                                  "setplot previous", "set wr_vecnames", "wrdata ctle_char_noise_k0.txt onoise_spectrum",
                                  "alter vs_pad dc = 0.24"]
    assert ".csparam ctle_src_per_pad={1+1/res_scale}" in lines and " AC 1 PWL(" in text
    assert checks == 5 and f"wrdata {ch.held_name('ctle_char', 0)} v(pad) v(slin)" in text
    reset = ch.ctle_deck(tmp_path, tmp_path / "h.spice", _cells(tmp_path), 0.7, code=1, nodes={})[0].read_text()
    assert f"wrdata {ch.held_name('ctle_char', 1)} v(pad) v(slin)" in reset and "\ndc " not in reset


def test_the_homotopy_deck_steps_the_pins_one_at_a_time_and_writes_every_vector(tmp_path):
    deck, raw, data, tstop, _, _ = ch.ctle_deck(tmp_path, tmp_path / "h.spice", _cells(tmp_path), 0.7,
                                                name="ctle_codes", homotopy=True)
    text = deck.read_text()
    assert "Vs_pad s_pad 0 DC 0.24\n" in text                  # held at the step's low level
    assert "set filetype=ascii" in text and f"write {raw.name}" in text and f"wrdata {data.name} v(slin)" in text
    assert tstop == ch.CTLE_HOMOTOPY_STOP and "dc " not in text and "alter" not in text
    # pk0: 1 (reset) -> 0 at 0.3 ns; pk1: 0 -> 1 at 0.6 ns; pk0 0 -> 1 at 0.9 ns
    pk0 = next(l for l in text.split("\nV") if l.startswith("pk0 "))
    pk1 = next(l for l in text.split("\nV") if l.startswith("pk1 "))
    assert ("PWL(0.000p 0.7 287.500p 0.7 312.500p 0 587.500p 0 612.500p 0 887.500p 0 912.500p 0.7)"
            in pk0.replace("\n+ ", " "))
    assert ("PWL(0.000p 0 287.500p 0 312.500p 0 587.500p 0 612.500p 0.7 887.500p 0.7 912.500p 0.7)"
            in pk1.replace("\n+ ", " "))


RAW = """Title: * t
Date: x
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\tv(n.x1.n1#di)\tvoltage
\t3\ti(v1)\tcurrent
Values:
 0\t0.0
\t0.1
\t0.5
\t-1e-3
 1\t1.0e-9
\t0.2
\t0.5
\t-1e-3
 2\t2.0e-9
\t0.3
\t0.5
\t-1e-3
"""


def test_read_ascii_raw_known_values_and_garbled_files(tmp_path):
    path = tmp_path / "r.raw"
    path.write_text(RAW)
    names, values = ch.read_ascii_raw(path)
    assert names == ["time", "v(a)", "v(n.x1.n1#di)", "i(v1)"]
    assert values.shape == (3, 4) and values[2, 1] == 0.3 and values[1, 0] == 1e-9
    path.write_text(RAW.replace("\t0.3\n", ""))
    with pytest.raises(CharacteriseError, match="values where"):
        ch.read_ascii_raw(path)
    path.write_text(RAW.replace("Values:", "Valeurs:"))
    with pytest.raises(CharacteriseError, match="not an ASCII raw"):
        ch.read_ascii_raw(path)
    with pytest.raises(CharacteriseError, match="can't read"):
        ch.read_ascii_raw(tmp_path / "none.raw")


def test_homotopy_nodes_reads_each_hold_before_its_end():
    t = np.arange(0, 1.2e-9 + 1e-13, 10e-12)
    # node a: the code's number in volts/10 during its hold; an inner device node and a current
    code_at = np.select([t < 0.3e-9, t < 0.6e-9, t < 0.9e-9], [1, 0, 2], 3)
    values = np.column_stack([t, 0.1 * code_at, np.full_like(t, 0.5), np.full_like(t, -1e-3)])
    names = ["time", "v(a)", "v(n.x1.n1#di)", "i(v1)"]
    nodes = ch.homotopy_nodes(names, values, 0.7)
    assert sorted(nodes) == [0, 1, 2, 3]
    assert all(list(nodes[c]) == ["a"] and nodes[c]["a"] == pytest.approx(0.1 * c) for c in range(4))
    values[:, 1] = 0.9
    with pytest.raises(CharacteriseError, match="outside the supplies"):
        ch.homotopy_nodes(names, values, 0.7)
    with pytest.raises(CharacteriseError, match="ends before"):
        ch.homotopy_nodes(names, np.column_stack([t, 0.1 * code_at, t, t])[t < 0.5e-9], 0.7)
    with pytest.raises(CharacteriseError, match="no time vector"):
        ch.homotopy_nodes(["v(a)"] + names[1:], values, 0.7)


def test_read_ascii_raw_reads_what_ngspice_writes(tmp_path, monkeypatch):
    import shutil
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = tmp_path / "div.sp"
    deck.write_text("* divider\nV1 in 0 PWL(0 0 1n 0.7)\nR1 in mid 1k\nX1 mid out half\n"
                    ".subckt half a b\nR1 a b 1k\nR2 b 0 1k\n.ends\nR2 mid 0 2k\n"
                    ".control\ntran 10p 1n\nset filetype=ascii\nwrite div.raw\nwrdata div.txt v(mid)\n.endc\n.end\n")
    spicerun.run_ngspice(deck, 1e-9, tmp_path / "div.log")
    names, values = ch.read_ascii_raw(tmp_path / "div.raw")
    col = {n.lower(): j for j, n in enumerate(names)}
    assert names[0] == "time" and values[-1, 0] == pytest.approx(1e-9)
    # 0.7 V over 1k into 2k || 2k: mid = 0.35 V, out (x1's inner divider) = 0.175 V
    assert values[-1, col["v(mid)"]] == pytest.approx(0.35, abs=1e-6)
    assert values[-1, col["v(out)"]] == pytest.approx(0.175, abs=1e-6)


# ---- the stage matrix built dense; the run's length; the worker's BLAS threads -------------

def _stage_response(x, s):
    """y[m] = sum_j dx_j (S(m - j) + S(m - j + 1)) / 2, S(k) 0 below 0, s[k], then s[-1]: the
    stage matrix's definition summed term by term."""
    dx = np.diff(np.concatenate(([0.0], x)))
    S = lambda k: 0.0 if k < 0 else s[min(k, len(s) - 1)]
    return np.array([sum(dx[j] * (S(m - j) + S(m - j + 1)) / 2 for j in range(len(x))) for m in range(len(x))])


def test_the_dense_stage_matrix_is_its_definition_and_the_sparse_one():
    s = np.array([0.0, 0.2, 0.7, 1.3, 1.0])            # unequal samples: a shift or a swap shows
    for x in (np.r_[np.zeros(3), np.ones(9)],           # a step at sample 3
              np.clip(np.arange(12) / 4.0 - 0.5, 0, 1),   # a ramp over 4 samples
              np.r_[np.ones(5), -np.ones(7)] * np.linspace(0.1, 1, 12)):   # a fall through zero
        a = ch_ctle.stage_matrix_dense(x, s.size)
        assert a.shape == (x.size, s.size)
        assert np.allclose(a @ s, _stage_response(x, s), atol=1e-12)
        assert np.array_equal(ch.stage_matrix(x, s.size).toarray(), a)
    # a unit step at sample 3: the output is the step's own samples, half a sample late
    y = ch_ctle.stage_matrix_dense(np.r_[np.zeros(3), np.ones(9)], s.size) @ s
    assert y[:3].tolist() == [0, 0, 0] and y[3] == pytest.approx(0.1) and y[4] == pytest.approx(0.45)
    assert y[-1] == pytest.approx(1.0)
    with pytest.raises(CharacteriseError, match="2 .. len"):
        ch_ctle.stage_matrix_dense(np.ones(4), 5)
    with pytest.raises(CharacteriseError, match="2 .. len"):
        ch_ctle.stage_matrix_dense(np.ones(4), 1)


def test_the_run_ends_with_the_fall_window_and_starts_with_the_rise_window():
    """The transient runs no time that neither window reads (beyond a sample's margin): the rise's
    window starts at the run's start, the fall's ends within 1 ps of its stop."""
    count = int(round((ch.CTLE_T_FALL - ch.CTLE_T_RISE) / ch.CTLE_DT))
    assert ch.CTLE_T_RISE - ch_ctle.CTLE_PRE == pytest.approx(0.0, abs=1e-15)
    end = ch.CTLE_T_FALL - ch_ctle.CTLE_PRE + ch.CTLE_DT * (count - 1)
    assert 0 <= ch.CTLE_STOP - end <= ch.CTLE_DT * 1.001
    # the rest before the rise is what the rest check reads: a few samples at least
    assert ch.CTLE_T_RISE >= 20 * ch.CTLE_DT


def _blas_env():
    import os
    return os.environ.get("OPENBLAS_NUM_THREADS")


def test_a_worker_starts_with_one_blas_thread_and_the_parent_keeps_its_own(monkeypatch):
    """The ctle part runs in a worker of the characterisation (model/characterise/run.py, _Side):
    its OpenBLAS libraries start one thread (run.WORKER_ENV), this process's environment is as
    it was."""
    import os
    from model.characterise import run as ch_run
    monkeypatch.setenv("OPENBLAS_NUM_THREADS", "8")
    side = ch_run._Side(("ctle",), _blas_env, ())
    try:
        kind, value = side.pipe.recv()
    finally:
        side.stop(grace=5.0)
    assert (kind, value) == ("ok", "1")
    assert os.environ["OPENBLAS_NUM_THREADS"] == "8"
    monkeypatch.delenv("OPENBLAS_NUM_THREADS")
    side = ch_run._Side(("ctle",), _blas_env, ())
    try:
        assert side.pipe.recv() == ("ok", "1")
    finally:
        side.stop(grace=5.0)
    assert "OPENBLAS_NUM_THREADS" not in os.environ


# ---- the equaliser's output noise at each code (ctle_noise) ----------------------------------

BAND = ch.CTLE_NOISE_BAND_HZ


def test_the_noise_of_a_flat_density_is_its_density_times_the_root_of_the_band(tmp_path):
    """A known answer: 50 nV/rtHz flat over 10 MHz .. 35 GHz is 50e-9 * sqrt(35e9 - 10e6) V rms
    (9.3528 mV); a density sqrt(2) times larger (twice the power) or twice larger must not pass."""
    path = noise_file(tmp_path / "n.txt", 50e-9)
    rms, points = ch.ctle_noise(path)
    expect = 50e-9 * np.sqrt(BAND[1] - BAND[0])
    assert rms == pytest.approx(expect, rel=1e-9) and points == 73
    assert expect * 1e3 == pytest.approx(9.3528, abs=1e-4)
    for factor in (np.sqrt(2), 2.0):
        other, _ = ch.ctle_noise(noise_file(tmp_path / "m.txt", 50e-9 * factor))
        assert other == pytest.approx(factor * expect, rel=1e-9)
        assert other != pytest.approx(expect, rel=0.05)
    # only the band counts: a density 10 times larger above 35 GHz changes nothing
    f = np.logspace(7, np.log10(40e9), 73)
    raised = tmp_path / "r.txt"
    raised.write_text(" frequency onoise_spectrum\n" + "\n".join(
        f"{a:.10e} {(50e-9 if a <= 35e9 * (1 - 1e-9) else 500e-9):.10e}" for a in f) + "\n")
    # the sweep's last point below 35 GHz and the first above it: the end is interpolated in log f
    below, above = f[f < 35e9][-1], f[f > 35e9][0]
    end = np.interp(np.log10(35e9), np.log10([below, above]), [50e-9, 500e-9])
    expect_raised = np.sqrt(50e-9 ** 2 * (below - BAND[0]) + 0.5 * (50e-9 ** 2 + end ** 2) * (35e9 - below))
    assert ch.ctle_noise(raised)[0] == pytest.approx(expect_raised, rel=1e-9)


@pytest.mark.parametrize("spoil, match", [
    (lambda p: p.unlink(), "wrote no usable spectrum.*can't read"),
    (lambda p: p.write_text(""), "wrote no usable spectrum.*empty"),
    (lambda p: p.write_text(" frequency onoise_spectrum\n"), "wrote no usable spectrum.*empty"),
    (lambda p: p.write_text(p.read_text().replace("onoise_spectrum", "inoise_spectrum")), "wrote no usable spectrum.*heading"),
    (lambda p: noise_file(p, -50e-9), "wrote no usable spectrum.*negative"),
    (lambda p: p.write_text(p.read_text().replace("5.0000000000e-08", "nan", 1)), "wrote no usable spectrum"),
    (lambda p: p.write_text("\n".join(p.read_text().splitlines()[:-4]) + "\n"), "does not hold the band"),
    (lambda p: noise_file(p, 0.0), "is 0.0 V rms, not a finite positive total"),
    (lambda p: noise_file(p, 1e160), "is inf V rms, not a finite positive total"),
])
@pytest.mark.filterwarnings("ignore:overflow encountered")      # 1e160 squared: the inf refused
def test_a_noise_run_without_a_usable_spectrum_or_total_is_refused(tmp_path, spoil, match):
    path = noise_file(tmp_path / "n.txt", 50e-9)
    spoil(path)
    with pytest.raises(CharacteriseError, match="^code 2: .*" + match):
        ch.ctle_noise(path, "code 2")


def test_the_part_stores_each_codes_noise_in_volts_with_its_band(tmp_path, monkeypatch):
    _, fig, value = run_part(tmp_path, monkeypatch)
    for e in value["codes"]:
        expect = NOISE_DENSITY[e["code"]] * np.sqrt(BAND[1] - BAND[0])
        assert e["noise"]["v_rms"] == pytest.approx(expect, rel=1e-9)
        assert e["noise"]["band_hz"] == [10e6, 35e9] and e["noise"]["pad_v"] == 0.15
    assert fig["ctle_noise_mv"] == pytest.approx(NOISE_DENSITY[ch.CTLE_PEAKING_RESET] * np.sqrt(BAND[1] - BAND[0]) * 1e3,
                                                 rel=1e-9)
    out = ch_run._part_json("ctle", value)
    assert [e["noise"] for e in out["codes"]] == [
        {"v_rms": round(NOISE_DENSITY[k] * np.sqrt(BAND[1] - BAND[0]), 9), "band_hz": [1e7, 3.5e10], "pad_v": 0.15}
        for k in range(4)]


def test_the_part_refuses_a_code_whose_noise_wrote_no_spectrum(tmp_path, monkeypatch):
    real = fake_run

    def without_noise(tmp, **kw):
        log, data = real(tmp, **kw)
        (tmp / ch.noise_name("ctle_char", 3)).unlink()
        return log, data
    monkeypatch.setattr(sys.modules[__name__], "fake_run", without_noise)
    with pytest.raises(CharacteriseError, match="code 3: the .noise wrote no usable spectrum"):
        run_part(tmp_path, monkeypatch)


def test_the_part_refuses_a_header_that_sets_klu(tmp_path, monkeypatch):
    header = tmp_path / "klu.spice"
    header.write_text(".param vdd=0.7\n.options klu\n")
    with pytest.raises(CharacteriseError, match="sets KLU"):
        ch.ctle_stage(tmp_path, header, tmp_path / "cells.spice", 0.7)
    header.write_text(".param vdd=0.7\n* no .options klu here: a comment\n")
    ch_ctle._refuse_klu(header)
