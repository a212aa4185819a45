"""Tests of tools/lane_pi_scan.py (make lane-pi-scan): its own readings of a lane run's waveform
(the threshold margins at an instant, the bracket of offsets at which the decisions agree with
the waveform) and the codes it takes from a lane run folder."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import lane_pi_scan as scan  # noqa: E402

UI = 125e-12
SYMBOLS = np.array([0, 1, 2, 3, 1, 0, 3, 2, 2, 0, 1, 3, 3, 1, 0, 2] * 3)
DT = 0.25e-12


def _eye(ramp=20e-12):
    """Levels 0, 0.1, 0.2, 0.3 V, symbol k on [k UI, (k+1) UI), each change a linear ramp of
    `ramp` centred on the boundary."""
    pts_t, pts_v = [0.0], [SYMBOLS[0] * 0.1]
    for k in range(1, SYMBOLS.size):
        pts_t += [k * UI - ramp / 2, k * UI + ramp / 2]
        pts_v += [SYMBOLS[k - 1] * 0.1, SYMBOLS[k] * 0.1]
    pts_t.append((SYMBOLS.size + 2) * UI)
    pts_v.append(SYMBOLS[-1] * 0.1)
    t = np.arange(0.0, (SYMBOLS.size + 2) * UI + DT / 2, DT)
    return t, np.interp(t, pts_t, pts_v)


def test_threshold_margins_known_answer():
    t, v = _eye()
    th = [0.05, 0.15, 0.25, 0.07, 0.15, 0.22]
    # in the flat part of every UI (the ramps end 10 ps after the boundary): each threshold's
    # distance from the nearer of its two levels
    m = scan.threshold_margins(t, v, SYMBOLS, 0.0, [0, 1], [60e-12, 60e-12], th)
    assert m == pytest.approx([0.05, 0.05, 0.05, 0.03, 0.05, 0.02], abs=1e-9)
    # on ck 5 ps after a boundary, three quarters up the ramps: ck's 3 after a 0 stands at
    # 0.225 V, 0.025 V under the high threshold, which so lies outside its sub-eye (negative)
    m2 = scan.threshold_margins(t, v, SYMBOLS, 0.0, [0, 1], [5e-12, 60e-12], th)
    assert m2[2] == pytest.approx(-0.025, abs=1e-9)
    assert m2[3:] == pytest.approx(m[3:], abs=1e-9)
    # a threshold outside its sub-eye reads negative
    m3 = scan.threshold_margins(t, v, SYMBOLS, 0.0, [0, 1], [60e-12, 60e-12], [0.12, 0.15, 0.25] * 2)
    assert m3[0] == pytest.approx(-0.02, abs=1e-9)


def _clocked(t, v, decide_at, phase=40e-12, vth=(0.05, 0.15, 0.25), vdd=0.7):
    """w of a lane run: ck rising at `phase` into each even symbol's UI, ckb into each odd one,
    each slicer's q the decision of v against its threshold `decide_at` after its clock's
    rising crossing, held from 30 ps after the edge to 30 ps after the next."""
    w = {"v(xlane.xrx.slin)": v}
    for clock, parity, ks in (("ck", 0, (0, 1, 2)), ("ckb", 1, (3, 4, 5))):
        edges = np.arange(parity * UI + phase, t[-1] - 2 * UI, 2 * UI)
        w[f"v(xlane.xrx.{clock})"] = np.where(((t - phase - parity * UI) % (2 * UI)) < UI, vdd, 0.0)
        for n, k in enumerate(ks):
            w[f"v(xlane.xrx.vth{k})"] = np.full(t.size, vth[n])
            q = np.zeros(t.size)
            for e in edges:
                bit = float(np.interp(e + decide_at, t, v) > vth[n])
                q[(t >= e + 30e-12) & (t < e + 2 * UI + 30e-12)] = bit * vdd
            w[f"v(q{k})"] = q
    return w


def test_instant_bracket_known_answer():
    t, v = _eye()
    offsets = np.arange(-60e-12, 80.25e-12, 0.25e-12)
    # a 20 ps ramp from level a to b crosses threshold j + 0.5 at boundary - 10 ps + 20 ps times
    # the share of the step below it. ck's (even) symbols: the latest crossing into them 6.67 ps
    # after their start (0 -> 3 through 0.25 V), the earliest out of them 5 ps before their end
    # (0 -> 2 through 0.05 V, 1 -> 3, 2 -> 0, 3 -> 1); ckb's (odd): in at +5 ps, out at -6.67 ps
    # (0 -> 3 through 0.05 V). Decisions made 20 ps after a crossing at 40 ps agree with the
    # waveform at offsets (6.67 - 40, 120 - 40) ps on ck and (5 - 40, 118.33 - 40) on ckb
    w = _clocked(t, v, 20e-12)
    b = scan.instant_bracket(t, w, 0.7, 2 * UI, 44 * UI, offsets)
    assert b["ck"][0] == pytest.approx(-33.33e-12, abs=0.5e-12)
    assert b["ck"][1] == pytest.approx(80e-12, abs=0.5e-12)
    assert b["ckb"][0] == pytest.approx(-35e-12, abs=0.5e-12)
    assert b["ckb"][1] == pytest.approx(78.33e-12, abs=0.5e-12)
    # decisions made 100 ps after the crossing (140 ps: the next symbol's UI) agree a UI later:
    # on ck, the odd symbols' (125 + 5 - 40, 125 + 118.33 - 40) ps, cut by the grid's end
    w2 = _clocked(t, v, 100e-12)
    b2 = scan.instant_bracket(t, w2, 0.7, 2 * UI, 44 * UI, np.arange(0.0, 200.25e-12, 0.25e-12))
    assert b2["ck"][0] == pytest.approx(90e-12, abs=0.5e-12)
    assert b2["ck"][1] == pytest.approx(200e-12, abs=0.5e-12)
    # decisions against the opposite sign agree at no offset
    w3 = dict(w)
    for k in range(6):
        w3[f"v(q{k})"] = 0.7 - w[f"v(q{k})"]
    assert scan.instant_bracket(t, w3, 0.7, 2 * UI, 44 * UI, offsets) == {"ck": None, "ckb": None}


def _folder(tmp_path, nearest=(18, 13, 13, 18, 13, 13), pi=29):
    train = {"lanes": [{"msb": 2, "lsb": 4, "deemph": 0, "pi": 29, "thresholds": [15, 12, 10, 14, 11, 11],
                        "peaking": 0}], "peaking": [0]}
    (tmp_path / "train.json").write_text(json.dumps(train))
    (tmp_path / "lane_summary.json").write_text(json.dumps(
        {"report": {"pi_code": pi, "threshold_codes_nearest_centre": list(nearest)}}))
    return tmp_path


def test_source_codes(tmp_path):
    c, nearest = scan.source_codes(_folder(tmp_path))
    assert c["pi"] == 29 and (c["msb"], c["lsb"], c["deemph"], c["peaking"]) == (2, 4, 0, 0)
    assert nearest == [18, 13, 13, 18, 13, 13]


def test_source_codes_refuses_missing_or_garbled(tmp_path):
    with pytest.raises(scan.ScanError, match="train.json"):
        scan.source_codes(tmp_path)
    with pytest.raises(scan.ScanError, match="six threshold codes"):
        scan.source_codes(_folder(tmp_path, nearest=(18, 13, 13, 18, 13)))
    with pytest.raises(scan.ScanError, match="not the training's"):
        scan.source_codes(_folder(tmp_path, pi=31))


def test_written_codes_file_reads_back(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    from lane_deck import read_codes
    c, nearest = scan.source_codes(_folder(tmp_path))
    out = tmp_path / "scan"
    config, name = scan.write_run(out, "ss", c, nearest, 27, tmp_path, ["mux4"])
    codes = read_codes(out / "codes_pi27.toml", corner="ss")
    assert codes["pi"] == 27 and codes["thresholds"] == nearest and codes["lsb"] == 4
    assert name == "lane_pi27" and "--params model/params/ss.json" in config.read_text()
