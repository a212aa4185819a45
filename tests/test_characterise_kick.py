"""Tests of the characterisation's kickback part (model/characterise/kick.py): the shift from
the two runs on waveforms of a known answer (pulses of unequal heights after each clock's edges
at each held level), the refusals of a run without clock edges, of a disturbance that is not
finite, of a level that has not settled or sits outside its place, of a run that ends early;
the decks' text; and the table read at the aperture (run.kick_at_aperture)."""

import numpy as np
import pytest

from model import characterise as ch
from model.characterise import kick, run as ch_run

VDD = 0.7
LEVELS = (0.05, 0.17, 0.27, 0.39)          # V at slin, each in its place among the thresholds
PEAK = 14e-12                              # the pulses' peak after the crossing
# the pulse's height (V) after each clock's crossing at each held level: unequal everywhere
HEIGHT = {"ck": (7e-3, 3e-3, -1e-3, -4e-3), "ckb": (12e-3, 6e-3, 2.5e-3, -0.5e-3)}
PHASE = {"ck": 37e-12, "ckb": 162e-12}


def _clock(t, phase):
    """A rail-to-rail 4 GHz clock (20 ps ramps) rising through vdd/2 at phase + n*250 ps."""
    x = ((t - phase) % 250e-12)
    up = np.clip((x + 10e-12) / 20e-12, 0, 1) * (x < 125e-12 - 10e-12)
    down = np.clip((125e-12 + 10e-12 - x) / 20e-12, 0, 1) * (x >= 125e-12 - 10e-12)
    rise_end = np.clip((x - 240e-12) / 20e-12, 0, 1) * (x > 240e-12)
    return VDD * np.maximum.reduce([up, down, rise_end])


def _runs(heights=HEIGHT, levels=LEVELS, dt=0.25e-12):
    """(t, w, t_ref, slin_ref): the reset run's slin at each held level in turn (kick.kick_plan),
    the clocked one's that plus a Gaussian pulse (3 ps) PEAK after each rising crossing of ck
    and ckb of the height of the level held then."""
    plan = kick.kick_plan()
    t = np.arange(0.0, plan[-1][1] + dt / 2, dt)
    ref = np.zeros_like(t)
    for (start, end), s in zip(plan, kick.KICK_PATTERN):
        ref[(t >= start) & (t < end + dt)] = levels[s]
    slin = ref.copy()
    w = {}
    for clock, phase in PHASE.items():
        w[f"v({clock})"] = _clock(t, phase)
        for e in np.arange(phase, t[-1], 250e-12):
            s = kick.KICK_PATTERN[max(i for i, (start, _) in enumerate(plan) if start <= e)]
            slin += heights[clock][s] * np.exp(-0.5 * ((t - e - PEAK) / 3e-12) ** 2)
    w["v(slin)"] = slin
    return t, w, t.copy(), ref


def test_the_shift_is_half_the_two_levels_heights_at_the_peak_and_zero_far_from_it():
    t, w, t_ref, ref = _runs()
    value, fig = kick.kick_from_runs(t, w, t_ref, ref, VDD)
    shift, levels = value["shift_v"], value["levels_v"]
    at = int(round(PEAK / 1e-12))
    for c, clock in enumerate(("ck", "ckb")):
        for s in range(4):
            assert levels[c, s, at] == pytest.approx(HEIGHT[clock][s], abs=2e-5)
        for j in range(3):
            k = 3 * c + j
            assert shift[k, at] == pytest.approx(0.5 * (HEIGHT[clock][j] + HEIGHT[clock][j + 1]), abs=2e-5)
            assert abs(shift[k, 0]) < 1e-4 and abs(shift[k, -1]) < 1e-4
    # the sign: ck's low slicer sits on a +5 mV shift, its high one on -2.5 mV
    assert shift[0, at] == pytest.approx(5e-3, abs=2e-5) and shift[2, at] == pytest.approx(-2.5e-3, abs=2e-5)
    assert fig["kick_settle_mv"] < 1e-9


def test_the_clocks_are_not_swapped_and_the_heights_scale():
    swapped = {"ck": HEIGHT["ckb"], "ckb": HEIGHT["ck"]}
    t, w, t_ref, ref = _runs(swapped)
    shift = kick.kick_from_runs(t, w, t_ref, ref, VDD)[0]["shift_v"]
    at = int(round(PEAK / 1e-12))
    assert shift[3, at] == pytest.approx(5e-3, abs=2e-5)          # ckb's low slicer now
    doubled = {c: tuple(2 * h for h in v) for c, v in HEIGHT.items()}
    t, w, t_ref, ref = _runs(doubled)
    assert kick.kick_from_runs(t, w, t_ref, ref, VDD)[0]["shift_v"][0, at] == pytest.approx(10e-3, abs=4e-5)


def test_a_run_without_clock_edges_is_refused():
    t, w, t_ref, ref = _runs()
    w["v(ckb)"] = np.zeros_like(t)
    with pytest.raises(ch.CharacteriseError, match=r"no rising edge of ckb in the read window of level 0"):
        kick.kick_from_runs(t, w, t_ref, ref, VDD)


def test_a_disturbance_that_is_not_finite_is_refused():
    t, w, t_ref, ref = _runs()
    w["v(slin)"][len(t) // 2] = np.nan
    with pytest.raises(ch.CharacteriseError, match=r"clocked run's slin holds a value that is not finite"):
        kick.kick_from_runs(t, w, t_ref, ref, VDD)
    t, w, t_ref, ref = _runs()
    ref = ref.copy()
    ref[3] = np.inf
    with pytest.raises(ch.CharacteriseError, match=r"reset run's slin holds a value that is not finite"):
        kick.kick_from_runs(t, w, t_ref, ref, VDD)


def test_a_garbled_run_is_refused():
    t, w, t_ref, ref = _runs()
    # the levels out of their places among the thresholds (levels 1 and 2 swapped)
    t2, w2, t2_ref, ref2 = _runs(levels=(0.05, 0.27, 0.17, 0.39))
    with pytest.raises(ch.CharacteriseError, match=r"undisturbed slin of level 1 lies at 270\.0 \.\. 270\.0 mV, outside"):
        kick.kick_from_runs(t2, w2, t2_ref, ref2, VDD)
    # a level that still moves over its read window
    drift = ref + np.where(t > 1.5e-9, 3e-3 * np.sin(t / 50e-12), 0.0)
    with pytest.raises(ch.CharacteriseError, match=r"moves .* mV over the read window of level 1: not settled"):
        kick.kick_from_runs(t, w, t_ref, drift, VDD)
    # a run that ends early
    cut = t < 2.5e-9
    with pytest.raises(ch.CharacteriseError, match=r"a run ends before the pattern's last level"):
        kick.kick_from_runs(t[cut], {k: v[cut] for k, v in w.items()}, t_ref, ref, VDD)
    # an absurd shift
    huge = {c: tuple(200 * h for h in v) for c, v in HEIGHT.items()}
    t, w, t_ref, ref = _runs(huge)
    with pytest.raises(ch.CharacteriseError, match=r"not finite or beyond 100 mV"):
        kick.kick_from_runs(t, w, t_ref, ref, VDD)


def test_the_plan_reads_each_level_settled_before_the_next_ramp():
    plan = kick.kick_plan()
    assert [round(e - s, 15) for s, e in plan] == [1.25e-9] + [0.75e-9] * 3
    for start, end in plan:
        first, last = kick.read_window((start, end))
        assert start + kick.KICK_EDGE / 2 < first and last + kick.KICK_OFFSETS[-1] <= end - kick.KICK_EDGE / 2
        assert last - first == pytest.approx(250e-12)
    pts = kick.pad_points([0.0, 0.1, 0.2, 0.3], 1.2)
    assert pts[0] == (0.0, 0.0)
    assert pts[-1][1] == pytest.approx(0.3 * (1 + 1 / 1.2))          # the EMF behind 50 ohm into 60 ohm


def test_the_decks_clock_six_slicers_or_hold_them_in_reset(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ctle in out pk0 pk1 vdd vss\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    deck = kick.kick_deck(tmp_path, header, netlist, VDD, [0.0, 0.1, 0.2, 0.3], 1.0, True)[0].read_text()
    for k in range(6):
        clock = "ck" if k < 3 else "ckb"
        assert f"Xsl{k} slin th{k} {clock} q{k} qb{k} vdd_rx 0 slicer" in deck
        assert f"Xbq{k} 0 vdd_b q{k} yq{k} BUFx2_ASAP7_75t_R" in deck
    assert "Xckd pio_inp pio_inn ck ckb vdd_wck 0 ckdrv" in deck and "Xctle pad slin pk0 pk1 vdd_rx 0 ctle" in deck
    assert "ck_rst" not in deck and "tran 1p 3500.0000p 0 2p" in deck
    ref = kick.kick_deck(tmp_path, header, netlist, VDD, [0.0, 0.1, 0.2, 0.3], 1.0, False)[0].read_text()
    assert all(f"Xsl{k} slin inn ck_rst q{k} qb{k} vdd_rx 0 slicer" in ref for k in range(6))
    assert "ckdrv" not in ref and "tran 1p 3500.0000p 0 10p" in ref
    # the same pad source in both
    assert [x for x in deck.splitlines() if x.startswith("Vs_pad")] == [x for x in ref.splitlines()
                                                                       if x.startswith("Vs_pad")]
    with pytest.raises(ch.CharacteriseError, match=r"four levels must be finite and rise"):
        kick.slicer_kick(tmp_path, header, netlist, VDD, [0.0, 0.2, 0.1, 0.3], 1.0)


def test_the_table_is_read_at_the_aperture():
    entry = {"dt_s": 1e-12, "t0_s": 0.0, "shift_v": [[k * 1e-3 + x * 1e-4 for x in range(41)] for k in range(6)]}
    assert ch_run.kick_at_aperture(entry, 14.5e-12) == pytest.approx([k * 1e-3 + 14.5e-4 for k in range(6)])
    with pytest.raises(ch.CharacteriseError, match=r"aperture 41\.00 ps lies outside the table's 0 \.\. 40 ps"):
        ch_run.kick_at_aperture(entry, 41e-12)


def test_the_kick_levels_are_the_dc_tables_held_levels_at_the_nominal_codes():
    table = np.zeros((5, 5, 8, 4, 4))
    for s in range(4):
        table[2, 3, 0, s, s] = 0.1 * s + 0.01
    table[2, 3, 1] = 9.0                                          # another de-emphasis: not read
    assert ch_run.kick_levels(table) == pytest.approx([0.01, 0.11, 0.21, 0.31])
