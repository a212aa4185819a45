"""Tests of model.params.load: the synthetic test input loads; each kind of bad file is refused
with a message that names the file and the entry (and the line of a JSON syntax error)."""

import json
import re
from pathlib import Path

import numpy as np
import pytest

from model import params
from model.params import ParamsError

CASES = Path(__file__).resolve().parent / "cases"
SYNTHETIC = CASES / "model_params_synthetic.json"


def _data():
    return json.loads(SYNTHETIC.read_text())


def _write(tmp_path, data, name="p.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data, indent=1))
    return path


def test_synthetic_loads_with_its_shapes():
    p = params.load(SYNTHETIC)
    assert p.corner == "synthetic"
    assert p.pad_rx_v.shape == (5, 5, 8, 4, 4) and p.ck_rise_s.shape == (64,)
    assert p.taps_v.shape == (96,) and p["vsel"]["tau_s"] == pytest.approx(20e-9)
    assert p.ui_s == pytest.approx(125e-12)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(ParamsError, match=r"nothere\.json: missing"):
        params.load(tmp_path / "nothere.json")


def test_garbled_json_names_its_line(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"format": "ebb-quad model parameters 1",\n "corner": "tt",\n "ui_s": 1.25e-10,,\n}\n')
    with pytest.raises(ParamsError, match=r"garbled\.json: line 3, column"):
        params.load(path)


def test_wrong_format_is_refused(tmp_path):
    data = _data()
    data["format"] = "something else"
    with pytest.raises(ParamsError, match=r"p\.json: format"):
        params.load(_write(tmp_path, data))


@pytest.mark.parametrize("entry, change", [
    ("tx.pad_rx_v", lambda d: d["tx"].__setitem__("pad_rx_v", d["tx"]["pad_rx_v"][:4])),
    ("tx.pad_tx_v", lambda d: d["tx"]["pad_tx_v"][0][0][0].__setitem__(0, [0.1, 0.2, 0.3])),
    ("pi.ck_rise_s", lambda d: d["pi"].__setitem__("ck_rise_s", d["pi"]["ck_rise_s"][:63])),
    ("ladder.taps_v", lambda d: d["ladder"].__setitem__("taps_v", d["ladder"]["taps_v"] + [0.3])),
    ("step.rx", lambda d: d["step"].__setitem__("rx", [0.0, 1.0])),
    ("xtalk.rx_v_per_v", lambda d: d["xtalk"].__setitem__("rx_v_per_v", "none")),
    ("slicer.aperture_s", lambda d: d["slicer"].pop("aperture_s")),
    ("vsel.tau_s", lambda d: d["vsel"].__setitem__("tau_s", -1.0)),
])
def test_wrong_shape_or_value_names_the_entry(tmp_path, entry, change):
    data = _data()
    change(data)
    with pytest.raises(ParamsError, match=r"p\.json: " + re.escape(entry)):
        params.load(_write(tmp_path, data))


def test_step_not_normalised_is_refused(tmp_path):
    data = _data()
    data["step"]["rx"] = [2 * x for x in data["step"]["rx"]]
    with pytest.raises(ParamsError, match=r"step\.rx: not a normalised"):
        params.load(_write(tmp_path, data))


def test_non_monotonic_pi_is_refused(tmp_path):
    data = _data()
    ck = data["pi"]["ck_rise_s"]
    ck[20], ck[21] = ck[21], ck[20]          # two codes swapped: the step 20 -> 21 goes back (by 3.8 ps, 246.2 ps modulo 250)
    with pytest.raises(ParamsError, match=r"pi\.ck_rise_s: not monotonic: the step from code 20 to 21 is -?[0-9.]+ ps"):
        params.load(_write(tmp_path, data))


def test_pi_wrap_anywhere_is_accepted_but_two_turns_are_not(tmp_path):
    data = _data()
    # phases moved by 100 ps: the 250 ps wrap now falls between two codes inside the range
    data["pi"]["ckb_rise_s"] = [(x + 100e-12) % 250e-12 for x in data["pi"]["ckb_rise_s"]]
    p = params.load(_write(tmp_path, data))
    assert np.count_nonzero(np.diff(p.ckb_rise_s) < 0) == 1
    # every code twice as far: the phases wind twice round the period
    data["pi"]["ck_rise_s"] = [(2 * c * 250e-12 / 64 + 1e-12) % 250e-12 for c in range(64)]
    with pytest.raises(ParamsError, match=r"pi\.ck_rise_s"):
        params.load(_write(tmp_path, data, "q.json"))


def test_wrong_corner_is_refused(tmp_path):
    data = _data()
    data["corner"] = "tt"
    path = _write(tmp_path, data, "tt.json")
    assert params.load(path, corner="tt").corner == "tt"
    with pytest.raises(ParamsError, match=r"tt\.json: corner: the file is of corner 'tt', not 'ss'"):
        params.load(path, corner="ss")


def test_ladder_not_rising_is_refused(tmp_path):
    data = _data()
    taps = data["ladder"]["taps_v"]
    taps[40], taps[41] = taps[41], taps[40]
    with pytest.raises(ParamsError, match=r"ladder\.taps_v: window 1"):
        params.load(_write(tmp_path, data))


# ---- the receive stage's section (ctle): one entry a peaking code --------------------------

def _entry(data, code):
    """The synthetic file's ctle entry of a peaking code (listed in the order 2, 0, 3, 1)."""
    return next(e for e in data["ctle"]["codes"] if e["code"] == code)


def test_ctle_section_loads_each_code_with_its_chord_gain():
    p = params.load(SYNTHETIC)
    assert [e.code for e in p.ctle] == [0, 1, 2, 3]
    for e in p.ctle:
        assert e.in_v.shape == e.out_v.shape and e.in_v.size >= params.CURVE_POINTS
        # the synthetic curve 0.30 + (k - 1)*3 mV + 0.25 tanh((V - 0.15)/0.25) between 75 and
        # 225 mV: 0.9710 V/V at every code (the shift does not move the chord)
        assert e.gain_v_per_v == pytest.approx(0.5 * np.tanh(0.3) / 0.15, abs=2e-4)
        assert (e.from_v, e.to_v) == (0.075, 0.225)
    # listed 2, 0, 3, 1 in the file: each entry lands at its own code, not at its place
    assert [float(np.interp(0.15, e.in_v, e.out_v)) for e in p.ctle] == pytest.approx([0.297, 0.300, 0.303, 0.306],
                                                                                       abs=1e-6)
    peaks = [float(e.step.max()) for e in p.ctle]
    assert peaks == sorted(peaks) and peaks[0] < peaks[3] - 0.3        # the boost rises with the code


def test_a_file_without_the_ctle_section_is_refused(tmp_path):
    data = _data()
    data.pop("ctle")
    with pytest.raises(ParamsError, match=r"p\.json: ctle: missing"):
        params.load(_write(tmp_path, data))


@pytest.mark.parametrize("old", ["ebb-quad model parameters 1", "ebb-quad model parameters 2"])
def test_a_file_of_a_format_before_the_peaking_codes_is_refused(tmp_path, old):
    data = _data()
    data["format"] = old
    with pytest.raises(ParamsError, match=rf"format: '{old}', not 'ebb-quad model parameters 4' "
                                          r"\(a format without one curve and step a peaking code\)"):
        params.load(_write(tmp_path, data))


def test_a_format_2_section_under_format_3_is_refused(tmp_path):
    data = _data()
    data["ctle"] = {k: v for k, v in _entry(data, 1).items() if k != "code"}
    with pytest.raises(ParamsError, match=r"p\.json: ctle\.codes: missing"):
        params.load(_write(tmp_path, data))


@pytest.mark.parametrize("change, message", [
    (lambda c: c.__setitem__("codes", {"0": {}}), r"ctle\.codes: not a list of the 4 peaking codes' entries"),
    (lambda c: c["codes"].pop(3), r"ctle\.codes: no entry for peaking code 1 \(one entry a code 0 \.\. 3\)"),
    (lambda c: c.__setitem__("codes", c["codes"][:1]), r"ctle\.codes: no entry for peaking codes 0, 1, 3"),
    (lambda c: c.__setitem__("codes", []), r"ctle\.codes: no entry for peaking codes 0, 1, 2, 3"),
    (lambda c: c["codes"][3].__setitem__("code", 2), r"ctle\.codes\[3\]\.code: peaking code 2 given twice "
                                                      r"\(also ctle\.codes\[0\]\)"),
    (lambda c: c["codes"].append(dict(c["codes"][0])), r"ctle\.codes\[4\]\.code: peaking code 2 given twice"),
    (lambda c: c["codes"][1].__setitem__("code", 4), r"ctle\.codes\[1\]\.code: 4 is not a peaking code"),
    (lambda c: c["codes"][1].__setitem__("code", -1), r"ctle\.codes\[1\]\.code: -1 is not a peaking code"),
    (lambda c: c["codes"][1].__setitem__("code", 1.0), r"ctle\.codes\[1\]\.code: 1\.0 is not a peaking code"),
    (lambda c: c["codes"][1].__setitem__("code", True), r"ctle\.codes\[1\]\.code: True is not a peaking code"),
    (lambda c: c["codes"][1].__setitem__("code", "0"), r"ctle\.codes\[1\]\.code: '0' is not a peaking code"),
    (lambda c: c["codes"][2].pop("code"), r"ctle\.codes\[2\]\.code: missing"),
    (lambda c: c["codes"].__setitem__(2, [1, 2]), r"ctle\.codes\[2\]: not a JSON object"),
])
def test_a_code_missing_out_of_range_or_twice_is_refused(tmp_path, change, message):
    data = _data()
    change(data["ctle"])
    with pytest.raises(ParamsError, match=r"p\.json: " + message):
        params.load(_write(tmp_path, data))


# entry codes[1] of the synthetic file is code 0's
E = r"ctle\.codes\[1\] \(code 0\)"


@pytest.mark.parametrize("change, message", [
    (lambda c: [c.pop(k) for k in list(c) if k != "code"], E + r"\.in_v: missing"),
    (lambda c: c.__setitem__("in_v", c["in_v"][:5]), E + r"\.in_v: must be a list of at least 8"),
    (lambda c: c["in_v"].__setitem__(3, c["in_v"][2]), E + r"\.in_v: does not rise at point 3"),
    (lambda c: c["in_v"].__setitem__(4, "x"), E + r"\.in_v: not a \(nested\) list"),
    (lambda c: c.__setitem__("out_v", c["out_v"][:-1]), E + r"\.out_v: shape \[90\], not \[91\]"),
    (lambda c: c["out_v"].__setitem__(0, 5.0), E + r"\.out_v: value .*5\.0.* lies outside"),
    (lambda c: c.__setitem__("step", [2 * x for x in c["step"]]), E + r"\.step: not a normalised 0 -> 1 step"),
    (lambda c: c.pop("step"), E + r"\.step: missing"),
    (lambda c: c.__setitem__("dt_s", 0.0), E + r"\.dt_s: 0\.0 must be > 0"),
    (lambda c: c.__setitem__("t0_s", None), E + r"\.t0_s: None is not a finite number"),
    (lambda c: c.__setitem__("step_to_v", 0.05), E + r"\.step_to_v: 0\.05 V is not above step_from_v"),
    (lambda c: c.__setitem__("step_from_v", 0.9), E + r"\.step_from_v: 0\.9 lies outside"),
])
def test_a_garbled_entry_names_its_place_and_its_code(tmp_path, change, message):
    data = _data()
    assert data["ctle"]["codes"][1]["code"] == 0
    change(data["ctle"]["codes"][1])
    with pytest.raises(ParamsError, match=r"p\.json: " + message):
        params.load(_write(tmp_path, data))


def test_a_garbled_section_is_refused(tmp_path):
    data = _data()
    data["ctle"] = "a list"
    with pytest.raises(ParamsError, match=r"p\.json: ctle: not a JSON object"):
        params.load(_write(tmp_path, data))


def test_a_curve_that_does_not_cover_the_pads_levels_is_refused(tmp_path):
    data = _data()
    entry = _entry(data, 3)
    keep = [i for i, v in enumerate(entry["in_v"]) if v <= 0.25]     # the pad reaches 291 mV
    for key in ("in_v", "out_v"):
        entry[key] = [entry[key][i] for i in keep]
    with pytest.raises(ParamsError, match=r"ctle\.codes\[2\] \(code 3\)\.in_v: spans -0\.05 \.\. 0\.25 V, but the "
                                          r"DRAM pad's levels \(tx\.pad_rx_v\) reach 0 \.\. 0\.2913 V"):
        params.load(_write(tmp_path, data))


def test_a_flat_curve_between_the_steps_levels_is_refused(tmp_path):
    data = _data()
    entry = _entry(data, 2)
    entry["out_v"] = [0.3] * len(entry["out_v"])
    with pytest.raises(ParamsError, match=r"ctle\.codes\[0\] \(code 2\)\.out_v: moves 0 mV between the step's pad levels"):
        params.load(_write(tmp_path, data))


# ---- the equaliser's output noise (ctle.codes[i].noise) ---------------------------------------

def test_each_codes_noise_is_read_in_volts_with_its_band(tmp_path):
    data = _data()
    for e in data["ctle"]["codes"]:
        e["noise"]["v_rms"] = [0.010, 0.011, 0.012, 0.013][e["code"]]     # V rms at codes 0..3
    p = params.load(_write(tmp_path, data))
    assert [c.noise_v for c in p.ctle] == [0.010, 0.011, 0.012, 0.013]
    assert all(c.noise_band_hz == (1e7, 3.5e10) for c in p.ctle)


@pytest.mark.parametrize("drop, entry", [
    (lambda e: e.pop("noise"), r"ctle\.codes\[0\] \(code 2\)\.noise: missing"),
    (lambda e: e["noise"].pop("v_rms"), r"ctle\.codes\[0\] \(code 2\)\.noise\.v_rms: missing"),
    (lambda e: e["noise"].pop("band_hz"), r"ctle\.codes\[0\] \(code 2\)\.noise\.band_hz: missing"),
    (lambda e: e["noise"].pop("pad_v"), r"ctle\.codes\[0\] \(code 2\)\.noise\.pad_v: missing"),
])
def test_a_file_without_the_equalisers_noise_is_refused_naming_the_entry(tmp_path, drop, entry):
    data = _data()
    drop(data["ctle"]["codes"][0])
    with pytest.raises(ParamsError, match=r"p\.json: " + entry):
        params.load(_write(tmp_path, data))


@pytest.mark.parametrize("value, match", [
    (-1e-3, r"noise\.v_rms: -0\.001 lies outside 0\.0 \.\. 0\.1"),
    (0.5, r"noise\.v_rms: 0\.5 lies outside"),
    ("10 mV", r"noise\.v_rms: '10 mV' is not a finite number"),
    (None, r"noise\.v_rms: None is not a finite number"),
])
def test_a_bad_noise_figure_is_refused(tmp_path, value, match):
    data = _data()
    data["ctle"]["codes"][1]["noise"]["v_rms"] = value
    with pytest.raises(ParamsError, match=r"ctle\.codes\[1\] \(code 0\)\." + match):
        params.load(_write(tmp_path, data))


@pytest.mark.parametrize("band", [[3.5e10, 1e7], [0.0, 3.5e10], [1e7], "10 MHz .. 35 GHz"])
def test_a_bad_noise_band_is_refused(tmp_path, band):
    data = _data()
    data["ctle"]["codes"][2]["noise"]["band_hz"] = band
    with pytest.raises(ParamsError, match=r"ctle\.codes\[2\] \(code 3\)\.noise(\.band_hz)?: "):
        params.load(_write(tmp_path, data))


# ---- the slicers' kickback (the kick entry, format 4)

def test_a_format_3_file_is_refused_as_one_without_the_kickback(tmp_path):
    data = _data()
    data["format"] = "ebb-quad model parameters 3"
    data.pop("kick")
    with pytest.raises(ParamsError, match=r"format: 'ebb-quad model parameters 3', not 'ebb-quad model parameters 4' "
                                          r"\(a format without the slicers' kickback, kick\)"):
        params.load(_write(tmp_path, data))


@pytest.mark.parametrize("drop, entry", [(None, "kick"), ("shift_v", "kick.shift_v"), ("dt_s", "kick.dt_s"),
                                         ("t0_s", "kick.t0_s"), ("code", "kick.code"), ("pad_v", "kick.pad_v")])
def test_a_file_without_the_kickback_is_refused_naming_the_entry(tmp_path, drop, entry):
    data = _data()
    if drop is None:
        data.pop("kick")
    else:
        data["kick"].pop(drop)
    with pytest.raises(ParamsError, match=rf"p\.json: {re.escape(entry)}: missing"):
        params.load(_write(tmp_path, data))


def _kick_table(rows):
    """Six rows of 41 shifts (V) at 0 .. 40 ps: row k is rows(k, t_ps)."""
    t = np.arange(41.0)
    return [[rows(k, x) for x in t] for k in range(6)]


def test_the_kick_is_read_at_the_aperture_per_slicer_signed(tmp_path):
    # a ramp of its own a slicer, k mV at 0 ps to k mV + 40 * k * 0.1 mV at 40 ps, of sign
    # (-1)^k: at the synthetic file's aperture (6 ps) slicer k reads (-1)^k (k + 0.6 k) mV
    data = _data()
    data["kick"]["shift_v"] = _kick_table(lambda k, x: (-1) ** k * (k + 0.1 * k * x) * 1e-3)
    p = params.load(_write(tmp_path, data))
    assert p.kick_shift_v == pytest.approx([(-1) ** k * 1.6 * k * 1e-3 for k in range(6)], abs=1e-12)
    assert p.kick_table_v.shape == (6, 41) and p.kick_dt_s == 1e-12 and p.kick_t0_s == 0.0
    # the same table's grid moved 2 ps later: the aperture reads it 2 ps earlier
    data["kick"]["t0_s"] = 2e-12
    p = params.load(_write(tmp_path, data))
    assert p.kick_shift_v == pytest.approx([(-1) ** k * 1.4 * k * 1e-3 for k in range(6)], abs=1e-12)


@pytest.mark.parametrize("change, match", [
    (lambda k: k.__setitem__("shift_v", k["shift_v"][:5]), r"kick\.shift_v: shape \[5, 41\], not 6 rows"),
    (lambda k: k.__setitem__("shift_v", [r[:1] for r in k["shift_v"]]), r"kick\.shift_v: shape \[6, 1\]"),
    (lambda k: k["shift_v"][2].__setitem__(7, float("nan")), r"kick\.shift_v: value at index \[2, 7\] is not finite"),
    (lambda k: k["shift_v"][2].__setitem__(7, "x"), r"kick\.shift_v: not a \(nested\) list"),
    (lambda k: k["shift_v"][0].__setitem__(0, 0.5), r"kick\.shift_v: value \S*0\.5\)? lies outside -0\.1 \.\. 0\.1"),
    (lambda k: k.__setitem__("t0_s", 10e-12), r"kick\.shift_v: its grid 10 \.\. 50 ps does not hold the slicers' aperture"),
    (lambda k: k.__setitem__("dt_s", 0.0), r"kick\.dt_s: 0\.0 must be > 0"),
    (lambda k: k.__setitem__("code", 4), r"kick\.code: 4 is not a peaking code"),
    (lambda k: k.__setitem__("pad_v", [0.0, 0.2, 0.1, 0.3]), r"kick\.pad_v: the four levels do not rise"),
    (lambda k: k.__setitem__("t0_s", float("inf")), r"kick\.t0_s: inf is not a finite number"),
])
def test_a_garbled_kick_entry_is_refused(tmp_path, change, match):
    data = _data()
    change(data["kick"])
    with pytest.raises(ParamsError, match=match):
        params.load(_write(tmp_path, data))
