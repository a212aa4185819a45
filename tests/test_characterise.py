"""Tests of the characterisation's parsing and measuring functions (model/characterise) on
signals with known answers and on the project's own test inputs in tests/cases/ (char_*).

No ngspice run here: the decks' runs are the bench's (benches/characterise.toml); the runner
they use is tested in tests/test_spicerun.py.
"""

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from ebbquad import spicerun
from model import characterise as ch
from model.characterise import CharacteriseError, common as ch_common, slicer as ch_slicer, step as ch_step, tx as ch_tx

CASES = Path(__file__).parent / "cases"


# ---- symbols, taps and the DC table ------------------------------------------------------

def test_tap_bits_main_is_the_symbol_post_the_inverted_previous():
    assert ch.tap_bits(2, 1) == (1, 0, 1, 0)       # MSB main on; MSB post on (previous MSB 0)
    assert ch.tap_bits(3, 0) == (1, 1, 1, 1)
    assert ch.tap_bits(0, 3) == (0, 0, 0, 0)
    assert ch.tap_bits(1, 2) == (0, 1, 0, 1)
    for bad in ((4, 0), (0, -1), (1.0, 0), (True, 0)):
        with pytest.raises(ValueError):
            ch.tap_bits(*bad)


def test_level_ops_copy_only_a_rail_whose_taps_are_both_off():
    ops, source = ch.level_ops(3, 0)                # every tap on: all 25 pairs
    assert len(ops) == 25 and source[(4, 1)] == (4, 1)
    ops, source = ch.level_ops(2, 1)                # LSB main and LSB post off
    assert sorted(ops) == [(m, 2) for m in range(5)]
    assert source[(3, 0)] == (3, 2) and source[(0, 4)] == (0, 2)
    ops, source = ch.level_ops(1, 2)                # MSB main and MSB post off
    assert sorted(ops) == [(2, l) for l in range(5)]
    assert source[(4, 1)] == (2, 1)
    ops, source = ch.level_ops(0, 3)                # every tap off
    assert ops == [(2, 2)] and set(source.values()) == {(2, 2)}


def test_sweep_order_steps_one_code_of_one_rail_at_a_time():
    grid = [(m, l) for m in range(5) for l in range(5)]
    order = ch_tx.sweep_order(reversed(grid))
    assert order[:6] == [(0, 0), (0, 1), (0, 2), (0, 3), (0, 4), (1, 4)]
    assert order[-1] == (4, 4) and sorted(order) == grid
    assert all(abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1 for a, b in zip(order, order[1:]))
    assert ch_tx.sweep_order([(3, 2), (1, 2), (0, 2)]) == [(0, 2), (1, 2), (3, 2)]   # a column
    assert ch_tx.sweep_order([(2, 2)]) == [(2, 2)]
    for bad in ([(5, 0)], [(0, -1)], [(1, 1), (1, 1)]):
        with pytest.raises(ValueError):
            ch_tx.sweep_order(bad)


def _cal():
    return {"vdd": 0.7, "vl": [0.30, 0.25, 0.20, 0.15, 0.10], "ptail": [0.1] * 5, "vbp": 0.3, "iref": 0.44,
            "tail_on": 0.3, "i_rail": (4e-3, 2e-3), "rl": 25.0, "rfar": 50.0, "res_scale": 1.0, "r_chan": 3.5}


def test_tx_table_deck_sweeps_the_level_codes_through_b_sources(tmp_path):
    ops, _ = ch.level_ops(2, 1)                      # the LSB rail off: msb 0..4 at lsb 2
    deck, keys, width = ch_tx.tx_table_deck(tmp_path, "h.sp", "n.sp", 0.7, 2, 1, 4, 1e-4, 3.5, _cal(), ops[::-1])
    text = deck.read_text()
    lines = text.splitlines()
    assert keys == [(m, 2) for m in range(5)] and width == 3
    # lm0 is on from msb 1: its B source follows the index; the LSB bits stay DC sources at code 2
    assert "Blm0 lm0 0 V = pwl(v(idx), 0, 0, 1, 0.7, 2, 0.7, 3, 0.7, 4, 0.7)" in lines
    assert "Blm3 lm3 0 V = pwl(v(idx), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0.7)" in lines
    assert "Vll0 ll0 0 0.7" in lines and "Vll1 ll1 0 0.7" in lines and "Vll2 ll2 0 0" in lines
    assert f".options reltol={ch_tx.TX_RELTOL:g}" in lines and "dc Vidx 0 4 1" in lines
    assert "op" not in lines and "alter" not in text
    echoes = [l for l in lines if l.startswith("echo txdc")]
    assert echoes[0] == "echo txdc 0 2 $&e_0 $&e_1 $&e_2" and echoes[4].startswith("echo txdc 4 2 ")
    assert "let e_0 = v(padtx_x)[3]*1e6" in lines and "let e_2 = v(idx)[3]" in lines
    assert lines[-3:] == [f"echo {ch.OPS_DONE}", ".endc", ".end"]
    # one pair: one op, every code bit a DC source
    deck, keys, width = ch_tx.tx_table_deck(tmp_path, "h.sp", "n.sp", 0.7, 0, 3, 0, 1e-4, 3.5, _cal(), [(2, 2)])
    lines = deck.read_text().splitlines()
    assert keys == [(2, 2)] and "op" in lines and not any(l.startswith(("B", "dc ")) for l in lines)
    assert "let e_0 = v(padtx_x)*1e6" in lines
    for bad in ([], [(2, 2), (2, 2)], [(2, 5)]):
        with pytest.raises(ValueError):
            ch_tx.tx_table_deck(tmp_path, "h.sp", "n.sp", 0.7, 0, 3, 0, 1e-4, 3.5, _cal(), bad)


def test_check_sweep_index_reads_the_points_and_refuses_a_shifted_sweep():
    keys = [(0, 2), (1, 2), (2, 2)]
    found = {(0, 2): [10.0, 9.0, 0.0], (1, 2): [20.0, 19.0, 1.0], (2, 2): [30.0, 29.0, 2.0]}
    assert ch_tx.check_sweep_index(found, keys) == {(0, 2): [10.0, 9.0], (1, 2): [20.0, 19.0],
                                                    (2, 2): [30.0, 29.0]}
    shifted = {**found, (1, 2): [20.0, 19.0, 2.0]}
    with pytest.raises(CharacteriseError, match="sweep point"):
        ch_tx.check_sweep_index(shifted, keys)
    with pytest.raises(CharacteriseError, match="sweep point"):
        ch_tx.check_sweep_index({(0, 2): [10.0, 9.0]}, [(0, 2)])
    assert ch_tx.check_sweep_index({(2, 2): [5.0, 4.0, 0.0]}, [(2, 2)]) == {(2, 2): [5.0, 4.0]}


def test_a_table_deck_that_fell_back_is_refused():
    ch_tx.check_no_fallback("Note: Simulation executed from .control section\ntxdc 0 2 1 2 0\n", "d.sp")
    for note in ("Note: Starting dynamic gmin stepping", "Warning: source stepping failed",
                 "Note: Transient op started"):
        with pytest.raises(CharacteriseError, match="fell back"):
            ch_tx.check_no_fallback(f"txdc 0 2 1 2 0\n{note}\n", "d.sp")


def test_cold_operating_points_skip_the_direct_newton_attempt_and_warm_ones_keep_it(tmp_path):
    def control_head(lines):
        i = lines.index(".control")
        return lines[:i]
    decks = [ch.tx_calibration_deck(tmp_path, "h.sp", "n.sp", 0.7, 1e-4)[0],
             ch.ladder_deck(tmp_path, "h.sp", "n.sp", [16] * 6)[0],
             ch.vsel_deck(tmp_path, "h.sp", "n.sp", 0.7)[0],
             ch.aperture_deck(tmp_path, "h.sp", "n.sp", 0.7, ch.aperture_plan(), {"ck": 0.0, "ckb": 0.0})[0]]
    for deck in decks:
        head = control_head(deck.read_text().splitlines())
        assert head.count(ch_common.OP_COLD) == 1, deck.name
    assert ch_common.OP_COLD == ".options noopiter"
    # the DC table's decks start from nodesets near their answer: their direct Newton converges
    warm = ch_tx.tx_table_deck(tmp_path, "h.sp", "n.sp", 0.7, 3, 0, 2, 1e-4, 3.5, _cal(), [(2, 2), (2, 3)])[0]
    assert "noopiter" not in warm.read_text() and ".nodeset" in warm.read_text()


def test_parse_tagged_reads_known_lines():
    text = (CASES / "char_log_good.txt").read_text()
    keys = [(0, 0), (0, 1), (1, 0), (1, 1)]
    found = ch.parse_tagged(text, "txdc", keys, 2)
    assert found[(0, 1)] == [102345.0, 98765.0]
    assert found[(1, 1)] == [305000.0, 285012.0]
    assert found[(0, 0)] == [16.2, 15.1]


@pytest.mark.parametrize("name, words", [("char_log_truncated.txt", "missing"),
                                         ("char_log_garbled.txt", "not numbers")])
def test_parse_tagged_refuses_truncated_and_garbled_logs(name, words):
    text = (CASES / name).read_text()
    with pytest.raises(CharacteriseError, match=words):
        ch.parse_tagged(text, "txdc", [(0, 0), (0, 1), (1, 0), (1, 1)], 2)


def test_parse_tagged_refuses_twice_unasked_and_wrong_width():
    with pytest.raises(CharacteriseError, match="twice"):
        ch.parse_tagged("txdc 0 1 2\ntxdc 0 1 2\n", "txdc", [(0,), (1,)], 2)
    with pytest.raises(CharacteriseError, match="not asked"):
        ch.parse_tagged("txdc 7 1 2\n", "txdc", [(0,)], 2)
    with pytest.raises(CharacteriseError, match="fields"):
        ch.parse_tagged("txdc 0 1\n", "txdc", [(0,)], 2)
    with pytest.raises(CharacteriseError, match="not finite"):
        ch.parse_tagged("txdc 0 nan 2\n", "txdc", [(0,)], 2)


def _table():
    """A driver-like table: levels 0, 0.1, 0.2, 0.3 V at the driver pad, 0.93 of it at the DRAM
    pad, with a post-tap part (previous symbol) that grows with the de-emphasis code."""
    s = np.arange(4)[:, None] * 0.1
    p = np.arange(4)[None, :] * 0.01
    tx = np.zeros((5, 5, 8, 4, 4))
    for d in range(8):
        tx[:, :, d] = s * (1 - d / 19) + (0.3 - p * 10) * d / 19
    return tx, 0.93 * tx


def test_check_tx_table_passes_a_driver_like_table():
    tx, rx = _table()
    ch.check_tx_table(tx, rx)


def test_check_tx_table_refuses_levels_1_and_2_equal():
    # symbols 1 and 2 at one level (the MSB legs sized as the LSB legs): no PAM4 driver gives it
    tx, rx = _table()
    tx[:, :, :, 2, :] = tx[:, :, :, 1, :]
    rx[:, :, :, 2, :] = rx[:, :, :, 1, :]
    with pytest.raises(CharacteriseError, match=r"level codes 2/3 .* 0\.00, 93\.00, 93\.00, 279\.00 mV"):
        ch.check_tx_table(tx, rx)


def test_level_ratio_known_answers():
    assert ch.level_ratio([0.0, 0.1, 0.2, 0.3]) == pytest.approx(1.0)
    # a step half the others: 3 * 0.05 / 0.25
    assert ch.level_ratio([0.0, 0.1, 0.15, 0.25]) == pytest.approx(0.6)
    assert ch.level_ratio([0.0, 0.1, 0.1, 0.3]) == 0.0
    assert ch.level_ratio([0.0, 0.2, 0.1, 0.3]) < 0
    assert ch.level_ratio([0.3, 0.2, 0.1, 0.0]) == -math.inf
    with pytest.raises(CharacteriseError):
        ch.level_ratio([0.0, 0.1, 0.2])
    with pytest.raises(CharacteriseError):
        ch.level_ratio([0.0, 0.1, float("nan"), 0.3])


@pytest.mark.parametrize("levels, words", [
    ([0.0, 0.097, 0.0975, 0.19], "RLM 0.008, below 0.5"),        # the fault's: 1 and 2 together
    ([0.0, 0.1, 0.12, 0.3], "RLM 0.200"),                         # a step a fifth of the mean
    ([0.0, 0.19, 0.097, 0.28], "not in rising order"),
    ([0.28, 0.19, 0.097, 0.0], "not in rising order"),
])
def test_check_pam4_levels_refuses_what_no_driver_gives(levels, words):
    with pytest.raises(CharacteriseError, match=words) as caught:
        ch.check_pam4_levels(levels, 2, 3)
    assert "level codes 2/3" in str(caught.value)
    # a result about the design (the model bench prints it without figures), not a failed run
    assert isinstance(caught.value, ch.NotPam4Error)


def test_check_pam4_levels_passes_working_drivers():
    # the DRAM pad's levels at 2/3, de-emphasis 0, tt (model bench at commit 5ed98c7)
    assert ch.check_pam4_levels([1.7e-5, 0.097419, 0.19004, 0.281226], 2, 3) == pytest.approx(0.9728, abs=1e-4)
    # just above the bound, and the bound itself
    assert ch.check_pam4_levels([0.0, 0.1, 0.15, 0.25], 2, 3) == pytest.approx(0.6)
    ch.check_pam4_levels([0.0, 0.1, 0.15 - 0.05 / 6, 0.25 - 0.05 / 6], 2, 3)


@pytest.mark.parametrize("spoil, words", [
    (lambda tx, rx: tx.__setitem__((1, 2, 3, 0, 0), np.nan), "full"),
    (lambda tx, rx: rx.__setitem__((1, 2, 3, 1, 1), 0.31), "DRAM pad above"),
    (lambda tx, rx: tx.__setitem__((0, 0, 5, 3, 0), 0.7), "outside"),
])
def test_check_tx_table_refuses_what_no_driver_gives(spoil, words):
    tx, rx = _table()
    spoil(tx, rx)
    with pytest.raises(CharacteriseError, match=words):
        ch.check_tx_table(tx, rx)


def test_copy_deviation_finds_the_worst_in_either_order():
    tx = np.full((5, 5), 0.2)
    rx = np.full((5, 5), 0.18)
    near = {(0, 1): (200001.0, 180000.0), (3, 2): (200000.0, 180004.0)}
    assert ch.copy_deviation(tx, rx, near) == pytest.approx(4e-6)
    assert ch.copy_deviation(tx, rx, dict(reversed(list(near.items())))) == pytest.approx(4e-6)
    with pytest.raises(CharacteriseError):
        ch.copy_deviation(tx, rx, {})


# ---- the step ------------------------------------------------------------------------------

def _first_order(td=100e-12, tau=20e-12, v0=0.1, v1=0.4):
    t = np.arange(0, 600e-12, 0.5e-12)
    g = np.where(t > td, 1 - np.exp(-(t - td) / tau), 0.0)
    return t, v0 + (v1 - v0) * g


def test_step_start_and_normalised_step_on_a_first_order_step():
    t, v = _first_order()
    t0 = ch.step_start(t, v, 0.0, 0.1, 0.4, dt=2e-12)
    assert t0 == pytest.approx(100e-12)            # it leaves 0 by 0.2 % 0.04 ps after 100 ps
    g = ch.normalised_step(t, v, 0.0, 0.1, 0.4, t0, 400e-12, dt=2e-12)
    assert len(g) == 151
    assert g[0] == pytest.approx(0.0, abs=1e-3)
    assert g[10] == pytest.approx(1 - math.exp(-1), abs=2e-3)     # one tau after the delay
    assert g[-1] == pytest.approx(1.0, abs=1e-5)
    # levels swapped: the same waveform normalised the other way runs 1 -> 0
    back = ch.normalised_step(t, v, 0.0, 0.4, 0.1, t0, 400e-12, dt=2e-12)
    assert back[10] == pytest.approx(math.exp(-1), abs=2e-3)
    # timed from a reference 40 ps later, the delay reads 40 ps less
    assert ch.step_start(t, v, 40e-12, 0.1, 0.4, dt=2e-12) == pytest.approx(60e-12)


def test_step_functions_refuse_bad_input():
    t, v = _first_order()
    with pytest.raises(CharacteriseError, match="outside"):
        ch.normalised_step(t, v, 0.0, 0.1, 0.4, 0.0, 1e-9, dt=2e-12)
    with pytest.raises(CharacteriseError, match="equal levels"):
        ch.normalised_step(t, v, 0.0, 0.1, 0.1, 0.0, 100e-12)
    with pytest.raises(CharacteriseError, match="never leaves"):
        ch.step_start(t, np.full_like(t, 0.1), 0.0, 0.1, 0.4)
    bad = v.copy()
    bad[40] = np.nan
    with pytest.raises(CharacteriseError, match="finite"):
        ch.step_start(t, bad, 0.0, 0.1, 0.4)
    with pytest.raises(CharacteriseError, match="rise"):
        ch.step_start(t[::-1], v, 0.0, 0.1, 0.4)


def test_splice_tail_meets_the_run_and_ends_at_the_tail():
    g = np.array([0.0, 0.5, 0.9, 0.95])
    tail = np.array([0.0, 0.4, 0.8, 0.9, 0.95, 0.99])
    out = ch.splice_tail(g, 3, tail)
    assert out[:4].tolist() == g.tolist()
    # 0.95 + 0.05 * (tail - 0.9) / 0.1
    assert out[4] == pytest.approx(0.975) and out[5] == pytest.approx(0.995)
    with pytest.raises(CharacteriseError):
        ch.splice_tail(g, 3, np.array([0, 0, 0, 1.0, 1.0, 1.0]))
    with pytest.raises(CharacteriseError):
        ch.splice_tail(g, 9, tail)


def test_channel_tail_is_causal_and_settles_to_one():
    t = np.array([0.0, 0.2e-9, 30e-9])
    out = ch.channel_tail(t, 1.0, 1.0, period=80e-9, f_max=20e9)
    assert abs(out["b"][0]) < 0.01 and abs(out["b"][1]) < 0.01     # the line's delay is 0.45 ns
    assert out["b"][2] == pytest.approx(1.0, abs=0.01)
    assert out["a"][2] == pytest.approx(1.0, abs=0.01)
    assert 0.4 < out["a"][1] < 1.1                                  # the driver pad moves at once


def test_fourier_series_by_fft_equals_the_direct_sum():
    period = 4e-9
    spec = np.zeros(40, complex)
    spec[0] = 0.5
    spec[3] = 0.25 * np.exp(0.4j)                # 0.5 cos(2 pi 3 t / T + 0.4) at 750 MHz
    spec[17] = -0.1j                             # 0.2 sin(2 pi 17 t / T)
    t = 1e-12 * np.arange(0, 4000, 7)            # on the 1 ps grid: one inverse FFT
    want = 0.5 + 0.5 * np.cos(2 * np.pi * 3 * t / period + 0.4) + 0.2 * np.sin(2 * np.pi * 17 * t / period)
    got = ch_step.fourier_series(spec, period, t)
    assert np.max(np.abs(got - want)) < 1e-12
    off = t + 0.3e-12                            # off the grid: the direct sum
    want_off = (0.5 + 0.5 * np.cos(2 * np.pi * 3 * off / period + 0.4)
                + 0.2 * np.sin(2 * np.pi * 17 * off / period))
    assert np.max(np.abs(ch_step.fourier_series(spec, period, off) - want_off)) < 1e-12
    late = np.array([period + 1e-12])            # past the period: the direct sum, periodic
    assert ch_step.fourier_series(spec, period, late)[0] == pytest.approx(
        ch_step.fourier_series(spec, period, np.array([1e-12]))[0], abs=1e-12)
    for bad in (np.array([np.nan, 0]), np.array([])):
        with pytest.raises(CharacteriseError):
            ch_step.fourier_series(bad, period, t)
    with pytest.raises(CharacteriseError):
        ch_step.fourier_series(spec, period, np.array([0.0, np.inf]))


def test_channel_tail_by_fft_equals_the_direct_sum(monkeypatch):
    t = 1e-12 * np.arange(0, 3000, 50)
    fft = ch.channel_tail(t, 1.2, 1.1, period=80e-9, f_max=20e9)
    series = ch_step.fourier_series
    monkeypatch.setattr(ch_step, "fourier_series",      # a grid no time lies on: the direct sum
                        lambda spec, period, times: series(spec, period, times, grid=period))
    direct = ch.channel_tail(t, 1.2, 1.1, period=80e-9, f_max=20e9)
    for pad in ("a", "b"):
        assert np.max(np.abs(fft[pad] - direct[pad])) < 1e-12
    assert abs(fft["b"][0]) < 0.01 and fft["b"][-1] == pytest.approx(1.0, abs=0.05)


# ---- clocks and the aperture -------------------------------------------------------------

def test_clock_phase_from_a_known_waveform():
    t, w = spicerun.read_wrdata(CASES / "char_clock_wave.txt", ["v(ck)"])
    # 0 -> 0.7 V from 27.5 to 47.5 ps of each 250 ps: 50 % at 37.5 ps
    assert ch.clock_phase(t, w["v(ck)"], 0.7, 0.0) == pytest.approx(37.5e-12, abs=1e-15)
    with pytest.raises(CharacteriseError):
        ch.clock_phase(t, w["v(ck)"], 0.7, 1.2e-9)


def test_truncated_clock_waveform_fails():
    with pytest.raises(spicerun.SpiceError, match="columns"):
        spicerun.read_wrdata(CASES / "char_clock_wave_truncated.txt", ["v(ck)"])


def test_clock_source_starts_at_its_level_at_zero():
    # the deck's t = 0 is the frame's -62.5 ps (437.5 ps of the 500 ps period): ck0 (rising at
    # 0) is low there and rises at the deck's 62.5 ps, its ramp from 50 ps; ck180 (rising at
    # 250 ps) is high and falls at the same time
    assert ch.clock_source(0.0, 500e-12, 62.5e-12) == "PULSE(0 {vdd} 50.0000p 25p 25p 225.0000p 500p)"
    assert ch.clock_source(250e-12, 500e-12, 62.5e-12) == "PULSE({vdd} 0 50.0000p 25p 25p 225.0000p 500p)"
    # the one rising at 375 ps (ck270): high from 375 to 625 ps, so high at frame -62.5 ps
    text = ch.clock_source(375e-12, 500e-12, 62.5e-12)
    assert text.startswith("PULSE({vdd} 0 ")
    # its fall centres on 125 ps of the frame, 187.5 ps into the deck: the ramp starts at 175 ps
    assert " 175.0000p " in text
    with pytest.raises(CharacteriseError, match="edges"):
        ch.clock_source(0.0, 500e-12, 0.0)


def test_flip_time_halfway_between_the_last_and_the_first():
    s = np.array([0, 1, 2, 3, 4]) * 1e-12
    assert ch.flip_time(s, [1, 1, 1, 0, 0], 1) == pytest.approx(2.5e-12)
    assert ch.flip_time(s, [0, 0, 1, 1, 1], 0) == pytest.approx(1.5e-12)


@pytest.mark.parametrize("decisions, first, words", [
    ([1, 1, 1, 1, 1], 1, "bracket"), ([0, 0, 0, 1, 1], 1, "bracket"),
    ([1, 0, 1, 0, 0], 1, "flips 3 times")])
def test_flip_time_refuses_what_does_not_bracket_once(decisions, first, words):
    with pytest.raises(CharacteriseError, match=words):
        ch.flip_time(np.arange(5) * 1e-12, decisions, first)


def test_aperture_input_crosses_at_the_planned_offset():
    plan = [(2, "cross", 5e-12), (3, "hold", 2e-3)]
    pts = ch_slicer._aperture_input(plan, 100e-12, 0.15, 0.02, True)
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    # the source crosses 0.15 V at 100 + 2*250 + 5 ps, rising
    up = np.flatnonzero((v[:-1] < 0.15) & (v[1:] > 0.15))
    tc = t[up] + (0.15 - v[up]) / (v[up + 1] - v[up]) * (t[up + 1] - t[up])
    assert tc[0] == pytest.approx(605e-12)
    assert np.interp(850e-12, t, v) == pytest.approx(0.152)      # held 2 mV above in cycle 3
    falling = ch_slicer._aperture_input(plan, 100e-12, 0.15, 0.02, False)
    assert falling[0][1] == pytest.approx(0.17)


# ---- selector settling ---------------------------------------------------------------------

def _settling(tau, move=0.01, t_change=1e-9, glitch=True):
    t = np.linspace(0, 76e-9, 4001)
    v = 0.15 + np.where(t > t_change, move * (1 - np.exp(-(t - t_change) / tau)), 0.0)
    if glitch:      # a short kick at the change, as the pass devices switch
        v += np.where((t > t_change) & (t < t_change + 0.2e-9), 0.003, 0.0)
    return t, v


@pytest.mark.parametrize("tau", [15e-9, 7.5e-9])
def test_fit_settling_recovers_a_known_tau(tau):
    t, v = _settling(tau)
    assert ch.fit_settling(t, v, 1e-9, 76e-9) == pytest.approx(tau, rel=0.02)
    t, v = _settling(tau, move=-0.01)
    assert ch.fit_settling(t, v, 1e-9, 76e-9) == pytest.approx(tau, rel=0.02)


def test_fit_settling_refuses_a_change_too_small_and_a_span_outside():
    t, v = _settling(15e-9, move=0.0002, glitch=False)
    with pytest.raises(CharacteriseError, match="too little"):
        ch.fit_settling(t, v, 1e-9, 76e-9)
    t, v = _settling(15e-9)
    with pytest.raises(CharacteriseError, match="outside"):
        ch.fit_settling(t, v, 1e-9, 90e-9)


def test_slowest_in_either_order():
    taus = {"low_up": 11e-9, "high_down": 17e-9, "mid_up": 14e-9}
    assert ch.slowest(taus) == ("high_down", 17e-9)
    assert ch.slowest(dict(reversed(list(taus.items())))) == ("high_down", 17e-9)
    with pytest.raises(CharacteriseError):
        ch.slowest({})


# ---- PI phases -----------------------------------------------------------------------------

def test_pi_schedule_changes_at_the_same_place_against_the_code():
    s = ch.pi_schedule(start_periods=4, short=2, long=4, sequence=[0, 1, 2, 16, 17])
    assert s[0] == (0, 0.0, 4 * 250e-12 + ch.PI_CHANGE_PHASE)
    lengths = [b - a for _, a, b in s[1:]]
    lsb = 250e-12 / 64
    assert lengths == pytest.approx([500e-12 + lsb, 500e-12 + lsb, 1000e-12 + lsb, 500e-12 + lsb])


ROOT = Path(__file__).resolve().parents[1]


def _pi_deck_text(tmp_path, netlist_text, **kw):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    deck, _, _, _ = ch.pi_deck(tmp_path, tmp_path / "header.sp", netlist, 0.7, 25e-6,
                               ch.pi_schedule(sequence=[0, 1, 16, 17]), **kw)
    return deck.read_text()


def test_pi_deck_loads_ck_and_ckb_with_three_slicer_clock_inputs_each(tmp_path):
    slicer = (ROOT / "analog" / "slicer.sp").read_text()
    text = _pi_deck_text(tmp_path, slicer)
    lines = text.splitlines()
    assert [l for l in lines if l.startswith("Xsl")] == [f"Xsl{k} {'ck' if k < 3 else 'ckb'} vddr 0 slicer_ck"
                                                         for k in range(6)]
    assert not any(l.split()[-1] == "slicer" for l in lines if l.startswith("X"))    # no whole slicer
    sub = lines[lines.index(".subckt slicer_ck ck vdd vss"):lines.index(".ends slicer_ck") + 1]
    own = {l.split()[0]: " ".join(l.split()) for l in slicer.splitlines()
           if l.split() and l.split()[0] in ("Nmp_ckinv", "Nmn_ckinv", "Cw_ckn")}
    assert sub[1:-1] == [own["Nmp_ckinv"], own["Nmn_ckinv"], own["Cw_ckn"], "Cl_ckn ckn vss {c_ckn}"]
    assert "nfin=6" in own["Nmp_ckinv"] and "nfin=6" in own["Nmn_ckinv"]
    assert lines.count(ch.SLICER_CKN_PARAM) == 1
    # the measured ckn loads (Q7 .. Q9), each picked by its corner's supply, as benches/pi.sp's
    assert ch.SLICER_CKN_F == pytest.approx({0.665: 1.173e-15, 0.70: 1.325e-15, 0.735: 1.574e-15}, rel=1e-6, abs=0)
    bench = (ROOT / "benches" / "pi.sp").read_text()
    assert ch.SLICER_CKN_PARAM in bench.splitlines()
    words = re.fullmatch(r"\.param c_ckn=\{vdd < (\S+) \? (\S+)f : \(vdd > (\S+) \? (\S+)f : (\S+)f\)\}",
                         ch.SLICER_CKN_PARAM).groups()
    low, c_low, high, c_high, c_mid = (float(w) for w in words)
    for vdd, c in ch.SLICER_CKN_F.items():
        assert (c_low if vdd < low else c_high if vdd > high else c_mid) * 1e-15 == pytest.approx(c, rel=1e-6, abs=0)
    assert ".ic v(ck)=0 v(ckb)={vdd}" in lines


def test_pi_deck_with_whole_slicers_is_the_deck_before(tmp_path):
    text = _pi_deck_text(tmp_path, (ROOT / "analog" / "slicer.sp").read_text(), slicers="whole")
    assert [l for l in text.splitlines() if l.startswith("Xsl")] == [
        f"Xsl{k} pad vth {'ck' if k < 3 else 'ckb'} q{k} qb{k} vddr 0 slicer" for k in range(6)]
    assert "slicer_ck" not in text and "c_ckn" not in text
    with pytest.raises(CharacteriseError):
        _pi_deck_text(tmp_path, "", slicers="half")
    with pytest.raises(CharacteriseError):
        _pi_deck_text(tmp_path, "", q_loads=True)


@pytest.mark.parametrize("slip", [
    ("Nmp_ckinv ckn ck vdd vdd", "Nmp_ckinvX ckn ck vdd vdd"),        # no clock inverter PMOS
    ("Cw_ckn ckn vss", "Cw_ckm ckn vss"),                            # no ckn wire
    (".subckt slicer inp", ".subckt slicer2 inp"),                   # no slicer at all
    ("Nmn_ckinv ckn ck vss", "Nmn_ckinv ckn inp vss"),               # the inverter not on ck
])
def test_pi_deck_refuses_a_netlist_without_the_slicers_clock_input(tmp_path, slip):
    slicer = (ROOT / "analog" / "slicer.sp").read_text()
    assert slip[0] in slicer
    with pytest.raises(CharacteriseError):
        _pi_deck_text(tmp_path, slicer.replace(slip[0], slip[1]))
    with pytest.raises(CharacteriseError):
        _pi_deck_text(tmp_path, slicer + slicer)                     # two slicers


def test_pi_phases_from_edges_reads_the_last_edge_of_each_dwell():
    s = ch.pi_schedule(start_periods=4, short=2, long=4, sequence=[0, 1, 2])
    delays = {0: 115e-12, 1: 119e-12, 2: 123.5e-12}

    def edges(phase):
        out = []
        for n in range(int(s[-1][2] / 250e-12) + 1):
            for c, a, b in s:
                e = n * 250e-12 + phase + delays[c]
                if a <= e < b:
                    out.append(e)
        return np.array(sorted(out))

    ck, ckb = edges(0.0), edges(125e-12)
    d_ck, d_ckb, moved = ch.pi_phases_from_edges(ck, ckb, s)
    assert d_ck == pytest.approx([115e-12, 119e-12, 123.5e-12], abs=1e-18)
    assert d_ckb == pytest.approx([240e-12, 244e-12, 248.5e-12], abs=1e-18)
    assert np.allclose(np.nan_to_num(moved), 0, atol=1e-18)
    # a delay read from the previous wi edge: an edge 2 ps later reads 2 ps more
    d2, _, _ = ch.pi_phases_from_edges(ck + 2e-12, ckb, s)
    assert d2[1] == pytest.approx(121e-12, abs=1e-18)
    with pytest.raises(CharacteriseError, match="rising edges"):
        ch.pi_phases_from_edges(ck[:-1], ckb, s)


def test_rotate_quadrant_adds_quarter_periods():
    q0 = (115e-12 + np.arange(16) * 250e-12 / 64)
    p = ch.rotate_quadrant(q0)
    assert p.shape == (64,)
    assert p[16] == pytest.approx(177.5e-12) and p[40] == pytest.approx((q0[8] + 125e-12) % 250e-12)
    ch.check_pi_phases(p, (p + 125e-12) % 250e-12)
    with pytest.raises(CharacteriseError):
        ch.rotate_quadrant(q0[:15])


def test_check_pi_phases_refuses_the_non_monotonic_list():
    data = json.loads((CASES / "char_pi_nonmonotonic.json").read_text())
    with pytest.raises(CharacteriseError, match="non-monotonic, the step from code 39 to 40"):
        ch.check_pi_phases(data["ck_rise_s"], data["ckb_rise_s"])


def test_check_pi_phases_refuses_ckb_away_from_half_a_period():
    ck = (115e-12 + np.arange(64) * 250e-12 / 64) % 250e-12
    with pytest.raises(CharacteriseError, match="half a period"):
        ch.check_pi_phases(ck, (ck + 100e-12) % 250e-12)
    with pytest.raises(CharacteriseError, match="64 finite"):
        ch.check_pi_phases(ck[:63], ck[:63])


# ---- ladder, header and the file -----------------------------------------------------------

def test_check_ladder():
    taps = np.concatenate([m - 0.04 + np.arange(32) * 0.08 / 31 for m in (0.075, 0.150, 0.225)])
    ch.check_ladder(taps, 0.7)
    bad = taps.copy()
    bad[40] = bad[39]
    with pytest.raises(CharacteriseError, match="window 1"):
        ch.check_ladder(bad, 0.7)


def test_header_param_takes_the_last(tmp_path):
    h = tmp_path / "header.spice"
    h.write_text(".param cap_scale=1.0\n.param res_scale=1.2\n.param cap_scale=1.1\n")
    assert ch.header_param(h, "cap_scale") == 1.1
    with pytest.raises(CharacteriseError):
        ch.header_param(h, "wire_clk")


def test_params_text_keeps_the_order_and_refuses_a_gap():
    params = {k: i for i, k in enumerate(ch.KEY_ORDER)}
    text = params_text = ch.params_text(params)
    assert list(json.loads(text)) == list(ch.KEY_ORDER)
    assert params_text.splitlines()[1].startswith('"format"')
    del params["pi"]
    with pytest.raises(CharacteriseError, match="pi"):
        ch.params_text(params)


def test_compare_pi_against_a_summary():
    lsb = 250e-12 / 64
    steps = np.ones(64)
    steps[10], steps[11] = 1.2, 0.8                  # one code 0.2 LSB late
    ck = (115e-12 + np.concatenate(([0.0], np.cumsum(steps[:-1]))) * lsb) % 250e-12
    ref = {"steps_lsb": [1.0] * 64}
    diff, worst = ch.compare_pi(ck, ref)
    assert worst == pytest.approx(0.2, abs=1e-9)
    assert int(np.argmax(np.abs(diff))) == 10 and diff[11] == pytest.approx(-0.2, abs=1e-9)
    assert diff[63] == pytest.approx(0.0, abs=1e-9)  # 63 -> 0 across the wrap
    with pytest.raises(CharacteriseError, match="64 steps"):
        ch.compare_pi(ck, {"steps_lsb": [1.0] * 63})


# ---- the committed parameter files ---------------------------------------------------------

@pytest.mark.parametrize("corner, vdd", [("tt", 0.7), ("ss", 0.665), ("ff", 0.735)])
def test_committed_parameter_files_hold_what_the_interface_says(corner, vdd):
    path = Path(__file__).parent.parent / "model" / "params" / f"{corner}.json"
    text = path.read_text()
    data = json.loads(text)
    assert list(data) == list(ch.KEY_ORDER)
    # the generator and the run come first after the format: command, corner, date
    assert text.splitlines()[2].startswith('"generator": "model/characterise at git commit ')
    assert f"--corner {corner} " in data["run"] and "2026-" in data["run"]
    assert data["format"] == ch.FORMAT and data["corner"] == corner and data["vdd_v"] == vdd
    ch.check_tx_table(np.array(data["tx"]["pad_tx_v"]), np.array(data["tx"]["pad_rx_v"]))
    rx = np.array(data["tx"]["pad_rx_v"])[2, 3, 0]
    assert ch.level_ratio([rx[k, k] for k in range(4)]) > 0.9     # far above RLM_MIN
    ch.check_pi_phases(data["pi"]["ck_rise_s"], data["pi"]["ckb_rise_s"])
    ch.check_ladder(data["ladder"]["taps_v"], vdd)
    step = data["step"]
    assert step["dt_s"] == ch.STEP_DT and 0 < step["t0_s"] < 200e-12
    assert len(step["rx"]) == len(step["tx"]) > 5000
    assert abs(step["rx"][0]) < 0.01 and abs(step["rx"][-1] - 1) < 0.01
    assert len(data["xtalk"]["rx_v_per_v"]) > 1000
    assert 0 < data["slicer"]["aperture_s"] < 50e-12 and 1e-9 < data["vsel"]["tau_s"] < 100e-9
    assert sorted(e["code"] for e in data["ctle"]["codes"]) == list(range(ch.CTLE_PEAKING_CODES))
    # each code its own step (ctle v4: the boost falls as the code moves the zero up,
    # docs/conventions.md, "Codes"), all of them the reset code's curve
    peaks = [max(e["step"]) for e in sorted(data["ctle"]["codes"], key=lambda e: e["code"])]
    assert peaks == sorted(peaks, reverse=True) and len(set(peaks)) == 4
    for ctle in data["ctle"]["codes"]:
        assert len(ctle["in_v"]) == len(ctle["out_v"]) == ch.ctle_sweep_points()
        assert ctle["in_v"][0] <= ch.CTLE_CURVE_SPAN_V[0] and ctle["in_v"][-1] >= ch.CTLE_CURVE_SPAN_V[1]
        assert ctle["dt_s"] == ch.CTLE_DT and ctle["t0_s"] == 0.0
        assert abs(ctle["step"][-1] - 1) <= ch.CTLE_END_TOL
        assert 0.05 < ctle["step_from_v"] < ctle["step_to_v"] < 0.3
    # the slicers' kickback: six rows on the part's grid, measured on the DC table's held levels,
    # the aperture on the grid; a shift of a few mV (ctle v4's kick: 11 .. 17 mV peak to peak)
    kick = data["kick"]
    assert kick["code"] == ch.KICK_CODE and kick["dt_s"] == pytest.approx(1e-12) and kick["t0_s"] == 0.0
    assert np.array(kick["shift_v"]).shape == (6, len(ch.KICK_OFFSETS))
    assert kick["pad_v"] == pytest.approx([rx[k, k] for k in range(4)], abs=1e-6)
    shifts = ch.kick_at_aperture(kick, data["slicer"]["aperture_s"])
    assert all(abs(x) < 0.03 for x in shifts)


def test_a_refusal_keeps_its_levels_through_a_worker():
    import pickle
    with pytest.raises(ch.NotPam4Error) as caught:
        ch.check_pam4_levels([0.0, 0.097, 0.0975, 0.19], 2, 3)
    back = pickle.loads(pickle.dumps(caught.value))
    assert type(back) is ch.NotPam4Error and str(back) == str(caught.value)
    assert back.levels == [0.0, 0.097, 0.0975, 0.19]
    assert back.rlm == pytest.approx(3 * 0.0005 / 0.19)
