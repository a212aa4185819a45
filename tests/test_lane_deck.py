"""Tests of benches/lane.py: the deck it writes and its analysis, on signals with known answers."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

UI = lane.UI
CODES = {"msb": 2, "lsb": 3, "deemph": 2, "pi": 5, "thresholds": [16, 3, 31, 0, 17, 8],
         "peaking": 2, "iref_a": 100e-6, "ibias_a": 25e-6}


def test_subckt_ports_joins_continuation_lines():
    ports = lane.subckt_ports(CASES / "lane_ports.sp", "lane")
    assert ports == ["a", "b", "c", "d", "e", "vss"]
    with pytest.raises(lane.BenchError):
        lane.subckt_ports(CASES / "lane_ports.sp", "nothere")


def test_tie_net_follows_the_codes():
    c = CODES
    assert [lane.tie_net(f"lm{i}", c) for i in range(4)] == ["vdd_drv", "vdd_drv", "0", "0"]
    assert [lane.tie_net(f"ll{i}", c) for i in range(4)] == ["vdd_drv"] * 3 + ["0"]
    assert [lane.tie_net(f"d{i}", c) for i in range(7)] == ["vdd_drv"] * 2 + ["0"] * 5
    # PI code 5: quadrant 0 (s0 = s1 = 0), five units
    assert lane.tie_net("s0", c) == "0" and lane.tie_net("s1", c) == "0"
    assert [lane.tie_net(f"t{i}", c) for i in range(16)] == ["vdd_wck"] * 5 + ["0"] * 11
    # slicer 0 code 16 = 10000 (c04 high), slicer 2 code 31, slicer 3 code 0, slicer 5 code 8
    assert [lane.tie_net(f"c0{b}", c) for b in range(5)] == ["0"] * 4 + ["vdd_rx"]
    assert [lane.tie_net(f"c2{b}", c) for b in range(5)] == ["vdd_rx"] * 5
    assert [lane.tie_net(f"c3{b}", c) for b in range(5)] == ["0"] * 5
    assert [lane.tie_net(f"c5{b}", c) for b in range(5)] == ["0", "0", "0", "vdd_rx", "0"]
    assert lane.tie_net("dm0", c) is None and lane.tie_net("q0", c) is None
    assert lane.tie_net("pk0", dict(c, peaking=1)) == "vdd_rx" and lane.tie_net("pk1", dict(c, peaking=1)) == "0"
    assert lane.tie_net("pk0", dict(c, peaking=2)) == "0" and lane.tie_net("pk1", dict(c, peaking=2)) == "vdd_rx"
    c_quad = dict(c, pi=53)   # quadrant 3: s0 = s1 = 1, five units
    assert lane.tie_net("s0", c_quad) == "vdd_wck" and lane.tie_net("s1", c_quad) == "vdd_wck"


def test_deck_holds_what_the_bench_needs(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    frame, segments = lane.segment_plan(CODES["deemph"])
    seg = segments[0]
    deck, data, vectors, tstop, info = lane.write_deck(
        tmp_path, "lane_a", CODES, seg, str(header), str(netlist), lane.LANE_FILES, True, 0.7)
    text = deck.read_text()
    lines = text.splitlines()
    assert f".include {header}" in lines and f".include {netlist}" in lines
    for f in lane.LANE_FILES:
        assert f".include {ROOT / f}" in lines
    # one Xlane, its nodes in the order of the .subckt lane line, mapped by name
    joined = re.sub(r"\n\+", " ", text)
    xl = [ln for ln in joined.splitlines() if ln.startswith("Xlane")]
    assert len(xl) == 1
    nodes = xl[0].split()[1:-1]
    ports = lane.subckt_ports(ROOT / "analog" / "lane.sp", "lane")
    assert len(nodes) == len(ports)
    by_port = dict(zip(ports, nodes))
    assert by_port["dm0"] == "dm0" and by_port["pad_rx"] == "pad_rx" and by_port["vss"] == "0"
    assert by_port["c04"] == "vdd_rx" and by_port["t4"] == "vdd_wck" and by_port["t5"] == "0"
    # de-emphasis 2 changes to 0 mid-run in segment A: its pins are driven through 100 ohm
    assert all(by_port[f"d{i}"] == f"d{i}" for i in range(7))
    assert "Rs_d0 s_d0 d0 100" in lines
    # four recorded supplies at {vdd} from t = 0, sixteen BUFx4 streams, twelve BUFx2 loads
    for s in lane.SUPPLIES:
        assert f"V{s} {s} 0 {{vdd}}" in lines
        assert f"i(v{s})" in vectors
    assert sum(ln.endswith("BUFx4_ASAP7_75t_R") for ln in lines) == 16
    assert sum(ln.endswith("BUFx2_ASAP7_75t_R") for ln in lines) == 12
    assert "Iiref vdd_drv iref {0.0001/res_scale}" in lines
    assert "Iibias vdd_wck ibias {2.5e-05/res_scale}" in lines
    # the peaking code is a static code like the others: code 2 ties pk0 low, pk1 to vdd_rx
    assert by_port["pk0"] == "0" and by_port["pk1"] == "vdd_rx"
    # clocks: 2 GHz phases 125 ps apart with 25 ps edges behind 100 ohm, in their steady state
    # from t = 0 (ck90 rises through 50 % at 125 ps)
    # each a B source of the time alone (no breakpoints) behind a 0 V source that names its
    # current, through 100 ohm
    ck90 = _bsource(joined, "s_ck90")
    assert ck90[:6] == [(0.0, 0.0), (112.5e-12, 0.0), (137.5e-12, 0.7), (362.5e-12, 0.7),
                        (387.5e-12, 0.0), (612.5e-12, 0.0)]
    assert ck90[-1][0] >= tstop
    assert "Vs_ck90 s_ck90 s_ck90_b 0" in lines and "Rs_ck90 s_ck90 ck90 100" in lines
    wq = _bsource(joined, "s_wq")
    assert wq[:5] == [(0.0, 0.0), (50e-12, 0.0), (75e-12, 0.7), (175e-12, 0.7), (200e-12, 0.0)]
    # a stream through its BUFx4: the frame's first symbols at level 0 (dm0 low, pm0 high)
    assert _bsource(joined, "s_dm0")[0] == (0.0, 0.0) and _bsource(joined, "s_pm0")[0] == (0.0, 0.7)
    assert "Vs_dm0 s_dm0 s_dm0_b 0" in lines and "Rs_dm0 s_dm0 a_dm0 100" in lines
    assert not any(" PWL(" in ln and not ln.startswith("Vs_d") for ln in lines)
    # the operating point by ngspice's transient op, then the transient from it (no uic) at a
    # step and largest step of 4 ps (docs/runs.md, docs/failures.md); a wrdata before and after
    # linearize
    assert any(ln.startswith("optran 0 0 0 10p 5n 0") for ln in lines)
    tran = next(ln for ln in lines if ln.startswith("tran "))
    assert tran.split()[1] == "4p" and tran.split()[4] == "4p" and "uic" not in tran
    # the slicer input (slin in rx) is saved for the sub-eyes, the pads for RLM and reference
    assert {"v(xlane.xrx.slin)", "v(pad_tx)", "v(pad_rx)"} <= set(vectors)
    assert any(ln.startswith("wrdata lane_a_end.txt") for ln in lines)
    assert any(ln.startswith("wrdata lane_a.txt") for ln in lines)
    assert tstop == pytest.approx(seg["tstop"])
    assert info["g0"] == seg["g0"] and info["own"] == list(seg["own"])


def _bsource(text, node):
    """The corners [(s, V)] of the B source that drives node (continuation lines joined)."""
    m = re.search(rf"^B\S+ {re.escape(node)}_b 0 V = pwl\(time (.*?)\s*\)\s*$", text, re.M)
    assert m, f"no B source for {node}"
    numbers = [float(x) for x in m[1].replace(",", " ").split()]
    points = [(round(t, 16), round(v, 9)) for t, v in zip(numbers[0::2], numbers[1::2])]
    # each held flat for HOLD_S beyond its first and last corners
    assert points[0][0] == pytest.approx(points[1][0] - lane.HOLD_S) and points[0][1] == points[1][1]
    assert points[-1][0] == pytest.approx(points[-2][0] + lane.HOLD_S) and points[-1][1] == points[-2][1]
    return [(0.0 if abs(t) < 1e-18 else t, v) for t, v in points[1:-1]]


def _pwl_value(points, t):
    """The value (V) at time t of corners [(s, V)], held outside them."""
    ts, vs = np.array(points).T
    return float(np.interp(t, ts, vs))


@pytest.mark.parametrize("phase,period", [(0.0, 500e-12), (62.5e-12, 250e-12), (375e-12, 500e-12)])
def test_clock_points_are_a_steady_clock_from_t0(phase, period):
    text = lane.clock_points(phase, period, period / 2, 3.2 * period, 0.7)
    edge = lane.EDGE
    assert text[0][0] == 0.0 and text[-1][0] >= 3.2 * period
    assert np.all(np.diff([t for t, _ in text]) > 0)
    for n in range(3):
        rise = phase + n * period
        assert _pwl_value(text, rise) == pytest.approx(0.35, abs=1e-6)          # 50 % at the phase
        assert _pwl_value(text, rise + edge / 2) == pytest.approx(0.7, abs=1e-6)
        assert _pwl_value(text, rise + period / 2 - edge / 2 - 1e-12) == pytest.approx(0.7, abs=1e-6)
        assert _pwl_value(text, rise + period / 2) == pytest.approx(0.35, abs=1e-6)   # 50 % duty
        assert _pwl_value(text, rise + period / 2 + edge / 2) == pytest.approx(0.0, abs=1e-6)
        if rise - edge / 2 - 1e-12 >= 0:
            assert _pwl_value(text, rise - edge / 2 - 1e-12) == pytest.approx(0.0, abs=1e-6)
    # at t = 0 it is where a clock that has always run would be: high when its last rise is
    # less than half a period back (ck270 of the serialiser rose at -125 ps)
    if phase == 375e-12:
        assert _pwl_value(text, 0.0) == pytest.approx(0.7, abs=1e-6)


def test_stream_pwl_reassembles_the_rails():
    levels, _, first, _ = lane.sequences(True)
    pwl = lane.stream_sources(levels)
    msb, lsb = lane.st.rails(levels)

    def value_at(points, t):
        ts = np.array([p[0] for p in points])
        vs = np.array([p[1] for p in points])
        return np.interp(t, ts, vs)

    # the mux window of symbol k is [k*UI, (k+1)*UI): the stream must hold its value all over it
    for k in range(4, len(levels) - 4):
        i = k % 4
        for frac in (0.0, 0.5, 0.99):
            t = (k + frac) * UI
            assert value_at(pwl[f"dm{i}"], t) == msb[k]
            assert value_at(pwl[f"dl{i}"], t) == lsb[k]
            assert value_at(pwl[f"pm{i}"], t) == 1 - msb[k - 1]
            assert value_at(pwl[f"pl{i}"], t) == 1 - lsb[k - 1]


def test_arrival_finds_a_known_delay():
    t = np.arange(0, 40e-9, 1e-12)
    levels, _, first, _ = lane.sequences(True)
    for delay in (0.437e-9, 1.25e-9):
        k = np.clip(np.floor((t - delay) / UI).astype(int), 0, len(levels) - 1)
        v = 0.1 * levels[k]
        assert lane.arrival(t, v, levels, first, 120) == pytest.approx(delay, abs=1.5e-12)


def synthetic_run(d_rx=0.6e-9, d_tx=0.08e-9, flip=None, tx_levels=(0, 0.1, 0.2, 0.3)):
    """Waveforms of an ideal lane: levels 0..0.3 V, ck in the middle of the even symbols."""
    vdd = 0.7
    levels, _, first, first_hold = lane.sequences(True)
    tstop = (len(levels) + lane.TAIL_UI) * UI
    t = np.arange(0, tstop + 0.5e-12, 1e-12)
    ramp = np.ones(20) / 20

    def wave(delay, volts):
        k = np.clip(np.floor((t - delay) / UI).astype(int), 0, len(levels) - 1)
        return np.convolve(np.asarray(volts)[levels[k]], ramp, mode="same")

    # the slicer input (the receive equaliser's output slin) carries levels 0 .. 0.3 V; the pad
    # before it a smaller copy, which no sub-eye figure may read
    w = {"v(pad_tx)": wave(d_tx, tx_levels), "v(xlane.xrx.slin)": wave(d_rx, (0, 0.1, 0.2, 0.3)),
         "v(pad_rx)": wave(d_rx - 20e-12, (0.01, 0.07, 0.13, 0.19))}
    # ck rises in the middle of the symbols k = 0, 2, 4, ... at the slicer input, ckb of the odd ones
    t_ck0 = d_rx + 0.5 * UI
    phase = (t - t_ck0) % (2 * UI)
    ck = np.where(phase < UI, vdd, 0.0)
    w["v(xlane.xrx.ck)"], w["v(xlane.xrx.ckb)"] = ck, vdd - ck
    th = [0.05, 0.15, 0.25]
    for k in range(6):
        w[f"v(xlane.xrx.vth{k})"] = np.full(t.shape, th[k % 3])
    v_rx = w["v(xlane.xrx.slin)"]
    for k in range(6):
        offset = 0 if k < 3 else UI
        edges = t_ck0 + offset + 2 * UI * np.arange(int(tstop / (2 * UI)) + 1)
        q = np.zeros(t.shape)
        for n, e in enumerate(edges):
            d = float(np.interp(e, t, v_rx) > th[k % 3])
            if flip is not None and k == flip[0] and n == flip[1]:
                d = 1 - d
            q[t >= e + 30e-12] = d * vdd
        w[f"v(q{k})"] = q
    for s in lane.SUPPLIES:
        w[f"i(v{s})"] = np.full(t.shape, -1e-3)
    info = {"lane": levels.tolist(), "first_prbs": first, "first_hold": first_hold,
            "tstop": tstop, "prbs": True}
    return t, w, info, vdd


def test_analysis_of_an_ideal_lane():
    t, w, info, vdd = synthetic_run()
    fig, rep = lane.analyse_main(t, w, info, vdd, CODES)
    assert fig["symbol_errors"] == 0
    assert fig["symbols"] == lane.PRBS_SYMBOLS
    # 100 mV steps with 20 ps ramps: the sub-eyes are 100 mV high, 1 - 20/125 - ramp at +-15 mV
    assert fig["subeye_height_mv"] == pytest.approx(100, abs=1)
    assert 0.75 < fig["subeye_width_ui"] < 0.9
    # four supplies of 1 mA at 0.7 V: 2.8 mW over 125 ps a symbol, 2 bits a symbol
    assert fig["energy_pj_bit"] == pytest.approx(2.8e-3 * UI / 2 * 1e12, rel=1e-3)
    assert fig["rlm_trained"] == pytest.approx(1.0, abs=1e-3)
    # the eye centre sits half a UI into the symbol, where ck already samples: PI code kept
    assert rep["eye_centre_in_ui_s"] == pytest.approx(UI / 2, abs=3e-12)
    assert rep["ck_rise_in_ui_s"] == pytest.approx(UI / 2, abs=2e-12)
    assert rep["pi_code_nearest_centre"] == CODES["pi"]


def test_analysis_counts_one_wrong_decision_and_swapped_slicers():
    t, w, info, vdd = synthetic_run(flip=(1, 70))
    fig, _ = lane.analyse_main(t, w, info, vdd, CODES)
    assert fig["symbol_errors"] == 1
    # the middle and high slicers of ck swapped: bubbles wherever they differ
    t, w, info, vdd = synthetic_run()
    w["v(q1)"], w["v(q2)"] = w["v(q2)"], w["v(q1)"]
    fig, _ = lane.analyse_main(t, w, info, vdd, CODES)
    assert fig["symbol_errors"] > 20


def test_sub_eyes_are_read_at_the_slicer_input_not_the_pad():
    t, w, info, vdd = synthetic_run()
    base, _ = lane.analyse_main(t, w, info, vdd, CODES)
    # the pad before the equaliser changed: no sub-eye figure moves
    w["v(pad_rx)"] = 0.5 * w["v(pad_rx)"]
    same, _ = lane.analyse_main(t, w, info, vdd, CODES)
    assert same["subeye_height_mv"] == base["subeye_height_mv"]
    assert same["subeye_width_ui"] == base["subeye_width_ui"]
    # the slicer input's upper levels 10 mV lower (levels 0, 0.1, 0.19, 0.29 V): the smallest
    # sub-eye is 90 mV high (the decisions, made on the old waveform, stay right)
    t, w, info, vdd = synthetic_run()
    slin = w["v(xlane.xrx.slin)"]
    w["v(xlane.xrx.slin)"] = np.where(slin > 0.15, slin - 0.01, slin)
    moved, _ = lane.analyse_main(t, w, info, vdd, CODES)
    assert moved["subeye_height_mv"] == pytest.approx(90, abs=1.5)


def test_report_names_the_slicer_input_and_reads_its_figures_there():
    # the slicer input carries 0, 0.1, 0.2, 0.3 V from d_rx on; the pad before it 10 .. 190 mV,
    # 20 ps earlier: the report's receiver delay and levels are slin's (not 580 ps, not the
    # pad's levels), and its lines say so
    import io
    t, w, info, vdd = synthetic_run(d_rx=0.6e-9)
    _, rep = lane.analyse_main(t, w, info, vdd, CODES)
    assert rep["delay_rx_s"] == pytest.approx(0.6e-9, abs=2e-12)
    assert rep["levels_rx_v"] == pytest.approx([0.0, 0.1, 0.2, 0.3], abs=2e-3)
    assert rep["subeye_mid_v"] == pytest.approx([0.05, 0.15, 0.25], abs=2e-3)
    assert rep["levels_tx_v"] == pytest.approx([0.0, 0.1, 0.2, 0.3], abs=2e-3)
    out = io.StringIO()
    lane.print_report(dict(rep, corner="tt", when="test"), out)
    text = out.getvalue()
    assert "rx pad" not in text
    assert text.startswith("lane report: eye at the slicer input (slin, the equaliser's output);")
    delay = re.search(r"-> slicer input \(slin\) (\S+) ps", text)
    assert delay and float(delay[1]) == pytest.approx(600, abs=2)
    assert "levels at the slicer input (slin) [0.0, 100.0, 200.0, 300.0] mV" in text
    assert "levels at the tx pad [0.0, 100.0, 200.0, 300.0] mV" in text
    # the pad's levels halved, slin's kept: the report's receiver figures do not move
    w["v(pad_rx)"] = 0.5 * w["v(pad_rx)"]
    _, same = lane.analyse_main(t, w, info, vdd, CODES)
    assert same["levels_rx_v"] == rep["levels_rx_v"] and same["delay_rx_s"] == rep["delay_rx_s"]


def test_rlm_reads_the_holds_at_the_tx_pad():
    # level 2 low by 20 mV: Smin = 40 mV, RLM = 6*0.04/0.3 = 0.8
    t, w, info, vdd = synthetic_run(tx_levels=(0, 0.1, 0.18, 0.3))
    fig, _ = lane.analyse_main(t, w, info, vdd, CODES)
    assert fig["rlm_trained"] == pytest.approx(0.8, abs=2e-3)


def test_pi_code_moves_by_the_eye_offset():
    # ck 31.25 ps (8 codes) early: the report asks for 8 codes more
    t, w, info, vdd = synthetic_run()
    shift = 31.25e-12
    for name in ("v(xlane.xrx.ck)", "v(xlane.xrx.ckb)"):
        w[name] = np.interp(t + shift, t, w[name])
    _, rep = lane.analyse_main(t, w, info, vdd, CODES)
    assert rep["pi_code_nearest_centre"] == CODES["pi"] + 8


def test_missing_codes_fail(tmp_path):
    bad = tmp_path / "handset.toml"
    bad.write_text("[level]\nmsb = 2\nlsb = 2\n")
    with pytest.raises(lane.BenchError):
        lane.read_codes(bad)
    text, n = re.subn(r"(?m)^code = \d+$", "code = 9", open(CASES / "lane_codes.toml").read(), count=1)
    assert n == 1                          # the de-emphasis code, out of its range 0..7
    bad.write_text(text)
    with pytest.raises(ValueError):
        lane.read_codes(bad)


def test_the_peaking_code_is_read_and_checked(tmp_path):
    assert lane.read_codes(CASES / "lane_codes.toml")["peaking"] == 1
    text = open(CASES / "lane_codes.toml").read()
    bad = tmp_path / "handset.toml"
    without = re.sub(r"(?ms)^\[peaking\]\n.*?(?=^\[|\Z)", "", text)
    assert "[peaking]" not in without and "[pi]" in without
    bad.write_text(without)
    with pytest.raises(lane.BenchError, match="no 'peaking' entry"):
        lane.read_codes(bad)
    for wrong in ("4", "-1", "1.0", "true"):
        bad.write_text(re.sub(r"(?ms)(^\[peaking\]\n.*?^code = )1$", rf"\g<1>{wrong}", text))
        assert bad.read_text() != text
        with pytest.raises(lane.BenchError, match=r"\[peaking\] peaking code"):
            lane.read_codes(bad)


def test_the_trained_peaking_code_is_lane_0s_and_never_a_default():
    rows = [{"msb": 4, "lsb": 3, "deemph": 0, "pi": 9, "thresholds": [15] * 6} for _ in range(8)]
    assert lane.trained_peaking({"lanes": rows, "peaking": [3, 0, 1, 1, 1, 1, 1, 1]}) == 3
    assert lane.trained_peaking({"lanes": rows, "peaking": [0, 3, 1, 1, 1, 1, 1, 1]}) == 0
    assert lane.trained_peaking({"lanes": [dict(rows[0], peaking=2)] + rows[1:]}) == 2
    with pytest.raises(lane.BenchError, match="no peaking code for lane 0"):
        lane.trained_peaking({"lanes": rows})
    with pytest.raises(lane.BenchError, match="not a list"):
        lane.trained_peaking({"lanes": rows, "peaking": 2})
    with pytest.raises(lane.BenchError, match="peaking code 4"):
        lane.trained_peaking({"lanes": rows, "peaking": [4] * 8})
    with pytest.raises(lane.BenchError, match="in its row"):
        lane.trained_peaking({"lanes": [dict(rows[0], peaking=2)] + rows[1:], "peaking": [1] * 8})
    # the model's figures set each lane's code in the Slice: trained_codes takes it the same way
    assert lane.trained_codes({"lanes": rows, "peaking": [3, 0, 1, 1, 1, 1, 1, 1]}, 1)["peaking"] == 0
    with pytest.raises(lane.BenchError, match="no peaking code for lane 0"):
        lane.trained_codes({"lanes": rows})


def test_taps_are_read_from_the_log(tmp_path):
    log = tmp_path / "x.log"
    log.write_text("".join(f"ladder_tap {j} {0.035 + j * 0.001:.4f}\n" for j in range(96)))
    taps = lane.read_taps(log)
    assert len(taps) == 96 and taps[5] == pytest.approx(0.040)
    log.write_text("ladder_tap 0 0.1\n")
    assert lane.read_taps(log) is None


def _deck_args(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return dict(c=CODES, segment=lane.segment_plan(CODES["deemph"])[1][1], header=str(header),
                netlist=str(netlist), lane_files=lane.LANE_FILES, probes_taps=False, vdd=0.7)


def test_simulate_runs_again_at_a_smaller_step_only_on_a_lost_step(tmp_path, monkeypatch):
    steps = []

    def fake_run(deck, tstop, log):
        tran = next(ln for ln in Path(deck).read_text().splitlines() if ln.startswith("tran "))
        steps.append(tran.split()[1])
        Path(log).write_text("log\n")
        if len(steps) == 1:
            raise lane.spicerun.SpiceError("ngspice failed: doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(lane.spicerun, "run_ngspice", fake_run)
    *_, step = lane.simulate(tmp_path, "lane_b", False, **_deck_args(tmp_path))
    assert steps == ["4p", "2p"] and step == pytest.approx(2e-12)
    assert (tmp_path / "lane_b_step4ps_op10ps.log").is_file()

    def other_error(deck, tstop, log):
        raise lane.spicerun.SpiceError("ngspice failed: the transient stopped at 1 ns of 7 ns")

    monkeypatch.setattr(lane.spicerun, "run_ngspice", other_error)
    with pytest.raises(lane.spicerun.SpiceError, match="stopped at"):
        lane.simulate(tmp_path, "lane_b", False, **_deck_args(tmp_path))


def test_simulate_tries_the_operating_point_at_a_smaller_step_with_the_same_transient(tmp_path, monkeypatch):
    tried = []

    def fake_run(deck, tstop, log):
        lines = Path(deck).read_text().splitlines()
        tran = next(ln for ln in lines if ln.startswith("tran ")).split()[1]
        op = next(ln for ln in lines if ln.startswith("optran ")).split()[4]
        tried.append((tran, op))
        Path(log).write_text("log\n")
        if len(tried) == 1:
            raise lane.spicerun.SpiceError("ngspice failed: Error: Transient op failed, timestep too "
                                           "small; doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(lane.spicerun, "run_ngspice", fake_run)
    *_, info, step = lane.simulate(tmp_path, "lane_b", False, **_deck_args(tmp_path))
    assert tried == [("4p", "10p"), ("4p", "5p")] and step == pytest.approx(4e-12)
    assert info["optran_step"] == pytest.approx(5e-12)
    assert (tmp_path / "lane_b_step4ps_op10ps.log").is_file()

    def op_always(deck, tstop, log):
        Path(log).write_text("log\n")
        raise lane.spicerun.SpiceError("Error: Transient op failed, timestep too small")

    monkeypatch.setattr(lane.spicerun, "run_ngspice", op_always)
    with pytest.raises(lane.spicerun.SpiceError, match="Transient op failed"):
        lane.simulate(tmp_path, "lane_b", False, **_deck_args(tmp_path))


def test_simulate_fails_when_every_step_is_lost(tmp_path, monkeypatch):
    tried = []

    def always(deck, tstop, log):
        tried.append(deck)
        Path(log).write_text("log\n")
        raise lane.spicerun.SpiceError("doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(lane.spicerun, "run_ngspice", always)
    with pytest.raises(lane.spicerun.SpiceError, match="Timestep too small"):
        lane.simulate(tmp_path, "lane_b", False, **_deck_args(tmp_path))
    assert len(tried) == 1 + len(lane.RETRY_STEPS)


def test_corner_table_sets_the_receiver_codes_only(tmp_path):
    base = open(CASES / "lane_codes.toml").read().split("\n[corner.")[0]    # the file less its corner tables
    f = tmp_path / "handset.toml"
    f.write_text(base + '\n[corner.ss]\npi = 61\nthresholds = [27, 16, 3, 27, 16, 3]\n'
                 'chosen_by = "a run"\n')
    tt, ss = lane.read_codes(f, "tt"), lane.read_codes(f, "ss")
    assert ss["pi"] == 61 and ss["thresholds"] == [27, 16, 3, 27, 16, 3]
    assert tt["pi"] != 61 or tt["thresholds"] != ss["thresholds"]
    assert (ss["msb"], ss["lsb"], ss["deemph"]) == (tt["msb"], tt["lsb"], tt["deemph"])
    f.write_text(base + '\n[corner.ss]\ndeemph = 2\nchosen_by = "a run"\n')
    with pytest.raises(lane.BenchError, match="may set only"):
        lane.read_codes(f, "ss")
    f.write_text(base + '\n[corner.ss]\npi = 61\n')
    with pytest.raises(lane.BenchError, match="chosen_by"):
        lane.read_codes(f, "ss")
    f.write_text(base + '\n[corner.ss]\npi = 64\nchosen_by = "a run"\n')
    with pytest.raises(ValueError):
        lane.read_codes(f, "ss")


@pytest.mark.parametrize("parity", [0, 1])
def test_clock_parity_names_the_symbols_a_clock_samples(parity):
    # edges in the middle of the UIs of one parity, with two strays in the other
    t_first = 40e-12
    k = np.arange(parity, 40, 2)
    edges = np.concatenate((t_first + (k + 0.5) * UI, t_first + np.array([1.5, 3.5]) * UI + parity * UI))
    assert lane.clock_parity(edges, t_first) == parity


def test_clock_parity_refuses_a_tie():
    t_first = 0.0
    edges = (np.arange(10) + 0.5) * UI
    with pytest.raises(lane.BenchError):
        lane.clock_parity(edges, t_first)


def test_analysis_folds_each_clocks_own_symbols():
    # ck samples the even symbols (synthetic_run): its sub-eyes are those of the even UIs only
    t, w, info, vdd = synthetic_run()
    _, rep = lane.analyse_main(t, w, info, vdd, CODES)
    assert rep["parity"] == {"ck": 0, "ckb": 1}


def _agreement_with(monkeypatch, lane_heights, lane_widths, model_heights, model_widths):
    """lane.agreement with the model's eye replaced by known sub-eyes: [clock][sub-eye]."""
    from model import eye
    fake = {"ck": {"height_v": np.array(model_heights[0]), "width_ui": np.array(model_widths[0])},
            "ckb": {"height_v": np.array(model_heights[1]), "width_ui": np.array(model_widths[1])}}
    monkeypatch.setattr(eye, "lane_eye", lambda *a, **k: fake)
    monkeypatch.setattr(eye, "neighbour_alignment", lambda *a, **k: {
        "rank": 5, "worst": 17, "worst_height_v": 0.030, "bench_height_v": 0.033})
    levels, _, first, _ = lane.sequences(True)
    info = {"lane": levels.tolist(), "first_prbs": first}
    report = {"heights_v": lane_heights, "widths_at_threshold_ui": lane_widths,
              "pi_code": CODES["pi"], "threshold_codes": CODES["thresholds"]}
    return lane.agreement(None, info, dict(CODES, peaking=1), report)


@pytest.mark.parametrize("where", [(0, 1), (1, 2)])
def test_agreement_compares_the_transistors_smallest_sub_eye(monkeypatch, where):
    # the transistors' smallest sub-eye (40 mV, width 0.5 UI) sits at `where`; the model puts
    # 30 mV and 0.6 UI there: 25 % and 20 %; the model's other sub-eyes differ and must not count
    lane_h = [[0.06, 0.07, 0.08], [0.09, 0.065, 0.075]]
    lane_w = [[0.7, 0.7, 0.7], [0.7, 0.7, 0.7]]
    model_h = [[0.01, 0.01, 0.01], [0.01, 0.01, 0.01]]
    model_w = [[0.1, 0.1, 0.1], [0.1, 0.1, 0.1]]
    c, j = where
    lane_h[c][j], lane_w[c][j] = 0.040, 0.5
    model_h[c][j], model_w[c][j] = 0.030, 0.6
    out = _agreement_with(monkeypatch, lane_h, lane_w, model_h, model_w)
    assert out["agree_height_pct"] == pytest.approx(25.0)
    assert out["agree_width_pct"] == pytest.approx(20.0)
    assert out["lane_height_mv"] == pytest.approx(40.0) and out["model_height_mv"] == pytest.approx(30.0)
    assert out["neighbour_rank"] == 5


def test_agreement_refuses_a_closed_transistor_eye(monkeypatch):
    h = [[0.05, -0.01, 0.05], [0.05, 0.05, 0.05]]
    w = [[0.5, 0.0, 0.5], [0.5, 0.5, 0.5]]
    with pytest.raises(lane.BenchError):
        _agreement_with(monkeypatch, h, w, h, w)


def test_trained_codes_are_read_and_checked():
    row = {"lane": 0, "msb": 3, "lsb": 2, "deemph": 5, "pi": 33, "thresholds": [20, 16, 9, 21, 15, 8],
           "peaking": 2}
    assert lane.trained_codes({"lanes": [row]}) == {k: row[k] for k in ("msb", "lsb", "deemph", "pi", "thresholds",
                                                                        "peaking")}
    for bad in (4, -1, True, 1.0):
        with pytest.raises(lane.BenchError, match="peaking"):
            lane.trained_codes({"lanes": [dict(row, peaking=bad)]})
    with pytest.raises(lane.BenchError, match="no peaking code for lane 0"):
        lane.trained_codes({"lanes": [{k: v for k, v in row.items() if k != "peaking"}]})
    # the training's per-lane list "peaking" gives it too
    rows = [dict(row, lane=k) for k in range(3)]
    for r in rows:
        r.pop("peaking")
    assert [lane.trained_codes({"lanes": rows, "peaking": [3, 0, 2]}, k)["peaking"] for k in range(3)] == [3, 0, 2]
    with pytest.raises(ValueError):
        lane.trained_codes({"lanes": [dict(row, pi=64)]})
    with pytest.raises(lane.BenchError):
        lane.trained_codes({"lanes": [{k: v for k, v in row.items() if k != "deemph"}]})
    with pytest.raises(lane.BenchError):
        lane.trained_codes({"lanes": [dict(row, thresholds=[16] * 5)]})


SET_PEAKING = {}       # lane: the peaking code that model_figures set in the Slice


CTLE_NOISE_V = (9e-3, 10e-3, 11e-3, 12e-3)   # the stand-in file's equaliser noise at codes 0..3


def _model_figures_of(monkeypatch, result, used_v=None, seeds=None, margins=None):
    """lane.model_figures with the model's Slice, margin and parameter file replaced by
    stand-ins; the margin's noise at its lane 3 the file's at that lane's code (or used_v).
    seeds: {name: results} (default one seed "slice" of `result`); margins: {seed: margin_ui}
    of the stand-in margin (0.05 each); the linear model's training is `result`."""
    from types import SimpleNamespace
    from model import ser, slice as mslice

    class Quiet:
        def __init__(self, *a, **k):
            pass

        def set_codes(self, lane, *a, peaking=None):
            SET_PEAKING[lane] = peaking

    noise = [float(np.hypot(2e-3, CTLE_NOISE_V[lane.trained_peaking(result, k)])) for k in range(8)]
    if used_v is not None:
        noise[3] = used_v
    class Seeded(Quiet):
        def __init__(self, params, seed="slice", **kw):
            self.seed = seed

    seeds = {"slice": result} if seeds is None else seeds
    margins = margins or {}
    monkeypatch.setattr(mslice, "Slice", Seeded)
    monkeypatch.setattr(ser, "margin", lambda model, linear=False, cache=None: {
        "margin_ui": 0.07 if linear else margins.get(model.seed, 0.05), "lane": 3, "slicer": 4,
        "per_lane": [{"noise_v": v} for v in noise]})
    params = SimpleNamespace(ctle=[SimpleNamespace(noise_v=v) for v in CTLE_NOISE_V])
    return lane.model_figures(params, {"seeds": seeds, "linear": dict(result, linear=True)})


def _training(done, reference=True):
    row = {"lane": 0, "msb": 2, "lsb": 3, "deemph": 4, "pi": 30, "thresholds": [25, 16, 5] * 2,
           "peaking": 1, "done": done}
    if reference:
        row["reference_pi"] = 29
    return {"lanes": [row] * 8, "done": done, "train_word_clocks": 3817, "pi_code_error": 1,
            "threshold_code_error": 1, "offset_before_mv": 30.0, "offset_after_mv": 1.3}


def test_model_figures_of_a_training_that_ended_in_done(monkeypatch):
    result = _training(1)
    result["lanes"] = [dict(row, lane=k, peaking=(k * 3) % 4) for k, row in enumerate(result["lanes"])]
    SET_PEAKING.clear()
    f = _model_figures_of(monkeypatch, result)
    assert SET_PEAKING == {k: (k * 3) % 4 for k in range(8)}        # each lane's trained peaking code
    assert f["train_word_clocks"] == 3817 and f["pi_code_error"] == 1
    assert f["margin_ui"] == 0.05 and f["margin_linear_ui"] == 0.07
    # the noise that the margin used, at the margin lane's (3) trained code 1: 10 mV and 2 mV
    assert f["noise_peaking"] == 1
    assert f["noise_ctle_mv"] == pytest.approx(10.0, rel=1e-12)
    assert f["noise_total_mv"] == pytest.approx(np.hypot(2.0, 10.0), rel=1e-12)


def test_model_figures_refuse_a_margin_that_used_another_noise(monkeypatch):
    """A margin whose noise is not the file's at its lane's code (e.g. the former 2 mV) fails."""
    with pytest.raises(lane.BenchError, match="the margin used 2 mV rms of noise"):
        _model_figures_of(monkeypatch, _training(1), used_v=2e-3)


def test_model_figures_leave_out_what_a_timed_out_training_has_not(monkeypatch):
    # a training that ended in its time-outs has no time to done, and lanes with no model eye
    # centre have no code error: those rows must fail, not pass on a made-up figure
    f = _model_figures_of(monkeypatch, _training(0, reference=False))
    assert "train_word_clocks" not in f
    assert "pi_code_error" not in f and "threshold_code_error" not in f


@pytest.mark.parametrize("order", [("slice", "slice-1", "slice-2"), ("slice-2", "slice", "slice-1")])
def test_model_figures_are_the_worst_over_the_seeds_in_both_orders(monkeypatch, capsys, order):
    trainings = {}
    for n, name in enumerate(order):
        r = _training(1)
        r.update(seed=name, train_word_clocks=40000 + {"slice": 0, "slice-1": 7, "slice-2": 3}[name],
                 pi_code_error={"slice": 1, "slice-1": 0, "slice-2": 2}[name],
                 threshold_code_error={"slice": 0, "slice-1": 1, "slice-2": 0}[name],
                 offset_before_mv={"slice": 20.0, "slice-1": 31.0, "slice-2": 5.0}[name],
                 offset_after_mv={"slice": 2.0, "slice-1": 1.0, "slice-2": 4.0}[name])
        r["lanes"] = [dict(row, lane=k) for k, row in enumerate(r["lanes"])]
        trainings[name] = r
    f = _model_figures_of(monkeypatch, _training(1), seeds=trainings,
                          margins={"slice": 0.04, "slice-1": 0.09, "slice-2": 0.02})
    assert f["margin_ui"] == 0.02 and f["margin_median_ui"] == 0.04 and f["margin_linear_ui"] == 0.07
    assert f["train_word_clocks"] == 40007 and f["pi_code_error"] == 2 and f["threshold_code_error"] == 1
    assert f["offset_before_mv"] == 31.0 and f["offset_after_mv"] == 4.0
    out = capsys.readouterr().out
    assert "worst of the 3 seeds, slice-2" in out
    for name in order:                                   # each seed's figures in the log
        assert f"seed {name}: margin_ui" in out


@pytest.mark.parametrize("seeds, match", [((), "empty"), (("slice", "slice-1", "slice"), "repeats"),
                                          (("slice", ""), "non-empty"), ("slice", "list of names"),
                                          (("slice", 3), "non-empty")])
def test_the_model_bench_refuses_a_seed_list_empty_or_repeating(seeds, match):
    with pytest.raises(lane.BenchError, match=match):
        lane.check_seeds(seeds)


def test_the_model_benchs_seeds_are_eight_distinct_names():
    assert lane.check_seeds(lane.MODEL_SEEDS) == lane.MODEL_SEEDS
    assert len(lane.MODEL_SEEDS) >= 8 and lane.MODEL_SEEDS[0] == "slice"
    assert lane_model_module().seeds_for(1.0) == (lane.MODEL_SEEDS, True)
    assert lane_model_module().seeds_for(2.0) == (("slice",), True)


def test_model_figures_without_the_linear_models_training_leave_margin_linear_out(monkeypatch, capsys):
    from types import SimpleNamespace
    from model import ser, slice as mslice
    r = _training(1)
    monkeypatch.setattr(mslice, "Slice", lambda *a, **k: SimpleNamespace(set_codes=lambda *a, **k: None))
    monkeypatch.setattr(ser, "margin", lambda model, linear=False, cache=None: {
        "margin_ui": 0.05, "lane": 3, "slicer": 4,
        "per_lane": [{"noise_v": float(np.hypot(2e-3, CTLE_NOISE_V[1]))}] * 8})
    params = SimpleNamespace(ctle=[SimpleNamespace(noise_v=v) for v in CTLE_NOISE_V])
    f = lane.model_figures(params, {"seeds": {"slice": r}, "linear": None})
    assert "margin_linear_ui" not in f and f["margin_ui"] == 0.05
    assert "margin_linear_ui not printed" in capsys.readouterr().out


def test_the_model_bench_trains_on_no_seed_list_it_refuses(tmp_path, monkeypatch):
    ran = []
    monkeypatch.setattr(lane_model_module(), "train_on_model", lambda *a, **k: ran.append(a))
    with pytest.raises(lane.BenchError, match="repeats"):
        lane_model_module().train_all(tmp_path / "params.json", tmp_path, False, seeds=("a", "a"))
    assert ran == []


def lane_model_module():
    import lane_model
    return lane_model


def test_segment_deck_records_the_clock_currents(tmp_path):
    args = _deck_args(tmp_path)
    deck, _, vectors, _, info = lane.write_deck(tmp_path, "lane_main", CODES, args["segment"],
                                                args["header"], args["netlist"], lane.LANE_FILES,
                                                False, 0.7)
    lines = deck.read_text().splitlines()
    clocks = [f"i(vs_{p})" for p in ("ck0", "ck90", "ck180", "ck270")]
    assert info["clocks"] == {"data": "lane_main_clocks.txt", "vectors": clocks}
    save = next(ln for ln in lines if ln.startswith(".save"))
    assert all(c in save.split() for c in clocks) and not set(clocks) & set(vectors)
    # raw points: the clocks' wrdata comes before the linearize
    at = {ln.split()[0] + " " + ln.split()[1]: i for i, ln in enumerate(lines)
          if ln.startswith(("wrdata", "linearize"))}
    assert at["wrdata lane_main_clocks.txt"] < min(i for k, i in at.items() if k.startswith("linearize"))


def _clock_file(path, t, currents):
    names = list(currents)
    # each row "t i t i ...", every value as f"{x:.12e}" ("%.12e" % x, one format a row)
    columns = np.stack([c for n in names for c in (t, currents[n])], axis=1)
    line = " ".join(["%.12e"] * columns.shape[1]) + "\n"
    with open(path, "w") as f:
        f.write(" ".join(w for n in names for w in ("time", n)) + "\n")
        f.write("".join(line % tuple(r) for r in columns.tolist()))


def test_clock_energy_adds_the_clock_pins_to_the_serialiser(tmp_path):
    # four pins of 4 fF, each charged by its source as its edge rises (12.5 ps before its 50 %
    # point at k*125 ps) and discharged as it falls 250 ps later, in ngspice's sign (the source's
    # current is negative while it pushes charge in): 4 * 4 fF * 0.7 V^2 a 500 ps period
    t = np.arange(0, 30e-9, 0.5e-12)
    names = [f"i(vs_{p})" for p in ("ck0", "ck90", "ck180", "ck270")]
    currents = {}
    for k, n in enumerate(names):
        phase = np.mod(t - (k * UI - 12.5e-12), 500e-12)
        i_in = np.interp(phase, [0, 5e-12, 20e-12, 25e-12, 250e-12, 255e-12, 270e-12, 275e-12, 500e-12],
                         [0, 1, 1, 0, 0, -1, -1, 0, 0]) * 4e-15 * 0.7 / 20e-12
        currents[n] = -i_in
    # two segments: A from the frame's 4 ns (its own time 0 there), B from 9 ns; the window of
    # the 144 compared symbols (9 .. 27 ns) split at 15 ns, where B's own symbols begin
    frame = {"first_prbs": 72}
    segs = [{"name": "lane_a", "g0": 32, "own": [72, 120],
             "clocks": {"data": "a_clocks.txt", "vectors": names}},
            {"name": "lane_b", "g0": 72, "own": [120, 216],
             "clocks": {"data": "b_clocks.txt", "vectors": names}}]

    def write(which):
        for seg in segs:
            local = t - seg["g0"] * UI
            keep = local >= 0
            _clock_file(tmp_path / seg["clocks"]["data"], local[keep],
                        {n: v[keep] for n, v in which.items()})

    write(currents)
    figures = {"symbols": 144, "energy_ser_pj_bit": 0.0016, "energy_pj_bit": 0.9}
    got = lane.clock_energy(tmp_path, frame, segs, 0.7, figures)
    # 144 symbols = 18 ns = 36 periods, 288 bits
    e = 36 * 4 * 4e-15 * 0.7 ** 2 / 288 * 1e12
    assert got["energy_ser_clock_pj_bit"] == pytest.approx(e, rel=1e-6)
    assert got["energy_ser_supply_pj_bit"] == 0.0016
    assert got["energy_ser_pj_bit"] == pytest.approx(0.0016 + e)
    assert got["energy_pj_bit"] == pytest.approx(0.9 + e)
    # segment B's file only: the same (its share read from it, A's from A's)
    one = [dict(segs[0], own=[72, 72]), segs[1]]
    assert lane.clock_energy(tmp_path, frame, one, 0.7, figures)["energy_ser_clock_pj_bit"] == \
        pytest.approx(e, rel=1e-6)
    # B's pins doubled: its share (12 of 18 ns) counts twice
    write({n: 2 * v for n, v in currents.items()})
    for seg in segs[:1]:
        local = t - seg["g0"] * UI
        keep = local >= 0
        _clock_file(tmp_path / seg["clocks"]["data"], local[keep], {n: v[keep] for n, v in currents.items()})
    got = lane.clock_energy(tmp_path, frame, segs, 0.7, figures)
    assert got["energy_ser_clock_pj_bit"] == pytest.approx(e * (6 + 2 * 12) / 18, rel=1e-6)
    # ck90's and ck270's currents swapped (half a period apart): each name's pull-up intervals
    # then hold the other pin's falling edges, -2 C*vdd a period against the other two pins'
    # +2 C*vdd: 0
    swapped = dict(currents)
    swapped[names[1]], swapped[names[3]] = currents[names[3]], currents[names[1]]
    write(swapped)
    got = lane.clock_energy(tmp_path, frame, segs, 0.7, figures)
    assert got["energy_ser_clock_pj_bit"] == pytest.approx(0, abs=1e-6 * e)
    write(currents)
    # the window past the data, no clock record, a current that is no clock's, or a garbled
    # file fails
    with pytest.raises(ValueError):
        lane.clock_energy(tmp_path, {"first_prbs": 200}, segs, 0.7, figures)
    with pytest.raises(lane.BenchError):
        lane.clock_energy(tmp_path, frame, [segs[0], {"name": "lane_b", "g0": 72, "own": [120, 216]}],
                          0.7, figures)
    _clock_file(tmp_path / "other.txt", t, {"i(vvdd_ser)": currents[names[0]]})
    with pytest.raises(lane.BenchError):
        lane.clock_energy(tmp_path, frame, [dict(segs[0], clocks={"data": "other.txt",
                                                                  "vectors": ["i(vvdd_ser)"]}), segs[1]],
                          0.7, figures)
    (tmp_path / "b_clocks.txt").write_text("time i(vs_ck0)\n0 1\n")
    with pytest.raises(lane.spicerun.SpiceError):
        lane.clock_energy(tmp_path, frame, segs, 0.7, figures)


def test_pull_up_intervals_follow_the_bench_clock():
    # ck90: its edge rises from 112.5 ps (50 % at 125 ps), falls from 362.5 ps, period 500 ps
    # intervals that meet 1.0 .. 2.2 ns: not the one of 0.6125 .. 0.8625 ns
    got = lane.pull_up_intervals(125e-12, 500e-12, 1e-9, 2.2e-9)
    want = [(1.1125e-9, 1.3625e-9), (1.6125e-9, 1.8625e-9), (2.1125e-9, 2.3625e-9)]
    assert len(got) == 3 and np.allclose(got, want, rtol=0, atol=1e-18)
    # the bench's ck90 rises from 112.5 ps and falls from 362.5 ps
    got = np.array(lane.clock_points(125e-12, 500e-12, 250e-12, 1e-9, 0.7)[:5])
    assert np.allclose(got, [(0.0, 0.0), (112.5e-12, 0.0), (137.5e-12, 0.7), (362.5e-12, 0.7),
                             (387.5e-12, 0.0)], rtol=1e-9, atol=1e-18)


def test_source_lines_give_a_b_source_without_breakpoints_and_its_current():
    lines = lane.source_lines("s_ck0", "s_ck0", [(0.0, 0.35), (12.5e-12, 0.7), (12.5e-12, 0.7),
                                                 (237.5e-12, 0.7), (262.5e-12, 0.0)])
    assert lines[0] == "Bs_ck0 s_ck0_b 0 V = pwl(time"
    # a flat piece of 1 us before the first corner and after the last (pwl() extrapolates)
    assert lines[1] == "+ , -1e-06, 0.35 , 0, 0.35 , 1.25e-11, 0.7 , 2.375e-10, 0.7 , 2.625e-10, 0 , 1.0002625e-06, 0"
    assert lines[-2:] == ["+ )", "Vs_ck0 s_ck0 s_ck0_b 0"]
    # corners out of order, two values at one time, no corners: refused
    with pytest.raises(ValueError):
        lane.source_lines("x", "x", [(1e-12, 0.0), (0.5e-12, 0.7)])
    with pytest.raises(ValueError):
        lane.source_lines("x", "x", [(1e-12, 0.0), (1e-12, 0.7)])
    with pytest.raises(ValueError):
        lane.source_lines("x", "x", [])


def test_spice_cpu_reads_the_runners_cpu_line_not_the_analysis_time(tmp_path):
    log = tmp_path / "run.log"
    line = lane.spicerun.CPU_LINE
    log.write_text("No. of Data Rows : 9\nTotal elapsed time (seconds) = 250.5\n"
                   f"Total iterations = 10\nTotal analysis time (seconds) = 240.11\n{line} = 120.055\n")
    assert lane.spice_cpu(log) == pytest.approx(120.055)
    log.write_text("Total elapsed time (seconds) = 250.5\nTotal analysis time (seconds) = 240.11\n")
    with pytest.raises(lane.BenchError):
        lane.spice_cpu(log)
    log.write_text(f"{line} = many\n")
    with pytest.raises(lane.BenchError):
        lane.spice_cpu(log)


def _refusing_run(monkeypatch, tmp_path, bench, capsys):
    """lane.main() for BENCH with a characterisation that refuses the driver as no PAM4 driver's."""
    from model.characterise import NotPam4Error

    def refuse(*args, **kwargs):
        raise NotPam4Error("tx table: the DRAM pad's DC levels of symbols 0..3 at level codes 2/3 and "
                           "de-emphasis 0 are 0.01, 97.41, 101.92, 197.78 mV: RLM 0.068, below 0.5",
                           [1e-5, 0.09741, 0.10192, 0.19778], 0.068)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    for name, value in (("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_VDD", "0.7"), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_WIRE_WCK_SCALE", "1.0"), ("SPICE_USERINIT_DIR", tmp_path)):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(lane, "characterise_and_train", refuse)
    monkeypatch.setattr("sys.argv", ["lane.py", "--bench", bench])
    code = lane.main()
    return code, capsys.readouterr()


def test_a_driver_refused_as_no_pam4_drivers_leaves_the_model_bench_without_figures(monkeypatch, tmp_path,
                                                                                      capsys):
    code, out = _refusing_run(monkeypatch, tmp_path, "model", capsys)
    assert code == 0
    assert "refused the driver's DC table" in out.out and "RLM 0.068" in out.out
    # the measured levels and their RLM, and no figure of the model
    figures = dict(re.findall(r"^(\w+) = (\S+)$", out.out, re.MULTILINE))
    assert figures == {"char_tx_nominal_level_0_mv": "0.01", "char_tx_nominal_level_1_mv": "97.41",
                       "char_tx_nominal_level_2_mv": "101.92", "char_tx_nominal_level_3_mv": "197.78",
                       "char_tx_rlm_nominal": "0.068"}


def test_a_driver_refused_as_no_pam4_drivers_fails_the_lane_bench(monkeypatch, tmp_path, capsys):
    code, out = _refusing_run(monkeypatch, tmp_path, "lane", capsys)
    assert code == 1
    assert "NotPam4Error" in out.err
    assert not re.search(r"^\w+ = ", out.out, re.MULTILINE)
