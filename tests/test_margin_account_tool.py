"""Tests of the margin account's tool and bench figures (tools/margin_account.py, benches/
lane_model.py account_figures): the corner's scales read from the locked table and refused when
missing, repeated or out of range; trainings read only when trained on the same parameters; a
parameter file with a NaN refused with exit 1; the bench's figures named for each step, its
refusal of an account whose last step is not the margin row's, and of a step that can't be
computed, naming the step."""

import importlib.util
import json
import math
import sys
from pathlib import Path

import pytest

from model import account

import model_cases

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("margin_account_tool", ROOT / "tools" / "margin_account.py")
tool = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tool)
sys.path.insert(0, str(ROOT / "benches"))
import lane_model  # noqa: E402
from lane_deck import BenchError  # noqa: E402


@pytest.mark.parametrize("corner, want", [("tt", (1.0, 1.0)), ("ss", (1.2, 1.1)), ("ff", (0.8, 0.9))])
def test_the_corner_scales_are_the_locked_tables(corner, want):
    assert tool.corner_scales(corner) == want


@pytest.mark.parametrize("corner, match", [("nocap", "cap_scale"), ("twice", "more than one"),
                                           ("neg", "res_scale"), ("xx", "no \\[\\[corner\\]\\]")])
def test_the_corner_scales_refuse_a_missing_repeated_or_negative_entry(corner, match):
    with pytest.raises(ValueError, match=match):
        tool.corner_scales(corner, CASES / "account_limits_garbled.toml")


def test_the_corner_scales_refuse_a_file_that_is_not_toml():
    with pytest.raises(ValueError, match="can't read"):
        tool.corner_scales("tt", CASES / "account_limits_not_toml.toml")


def _write_training(folder, seed, params_path):
    (folder / f"train_{seed}.json").write_text(json.dumps({"params": str(params_path), "lanes": [], "seed": seed}))


def test_trainings_are_read_only_from_the_same_parameters(tmp_path):
    params = tmp_path / "p.json"
    params.write_text("{}")
    copy = tmp_path / "copy.json"
    copy.write_text("{}")
    other = tmp_path / "other.json"
    other.write_text("{ }")
    _write_training(tmp_path, "a", params)
    _write_training(tmp_path, "b", copy)                      # the same contents: taken
    got = tool.read_trainings(tmp_path, ("a", "b"), params)
    assert set(got["seeds"]) == {"a", "b"} and got["linear"] is None
    _write_training(tmp_path, "c", other)
    with pytest.raises(ValueError, match="whose contents are not"):
        tool.read_trainings(tmp_path, ("a", "c"), params)
    with pytest.raises(ValueError, match="can't read"):
        tool.read_trainings(tmp_path, ("a", "missing"), params)
    (tmp_path / "train_bad.json").write_text("{not json")
    with pytest.raises(ValueError, match="can't read"):
        tool.read_trainings(tmp_path, ("bad",), params)


@pytest.mark.parametrize("entry", ["aperture_s", "vsel"])
def test_a_parameter_file_with_a_nan_or_an_entry_missing_is_refused_naming_it(tmp_path, capsys, entry):
    data = json.loads(model_cases.SYNTHETIC.read_text())
    if entry == "vsel":
        del data["vsel"]
    else:
        data["slicer"]["aperture_s"] = math.nan
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(data))
    assert tool.main([str(bad), "--trainings", str(tmp_path)]) == 1
    assert entry in capsys.readouterr().err


def test_a_lane_is_given_as_seed_and_lane_or_as_the_worst_at_2_mv():
    assert tool.parse_lane("slice-3:5") == ("slice-3", 5)
    assert tool.parse_lane("worst-2mv") == "worst-2mv"


@pytest.mark.parametrize("bad", ["slice", "slice:x", ":3"])
def test_a_lane_not_given_as_seed_and_lane_is_refused(bad):
    with pytest.raises(SystemExit) as done:
        tool.main([str(model_cases.SYNTHETIC), "--lane", bad])
    assert done.value.code == 2


ROW = {"lane": 0, "msb": 2, "lsb": 3, "deemph": 0, "pi": 5, "thresholds": [16] * 6, "peaking": 1}


def _trainings():
    return {"seeds": {"slice": {"lanes": [dict(ROW, lane=k) for k in range(8)]}}, "linear": None}


def _steps(last):
    return [account.StepMargin(k, name, 0.1 if k < 8 else last) for k, name in enumerate(account.STEP_NAMES, 1)]


def test_the_bench_prints_each_step_as_a_figure(monkeypatch, capsys):
    seen = {}

    def fake(params, codes, **kw):
        seen.update(codes=codes, **kw)
        return _steps(0.0)

    monkeypatch.setattr(account, "account", fake)
    out = lane_model.account_figures(None, _trainings(), {"margin_seed": "slice", "margin_lane": 3, "margin_ui": 0.0},
                                     1.2, 1.1, "ss")
    assert [k for k in out if k != "cpu_account_s"] == [f"account_{k}_{n}_ui" for k, n in
                                                        enumerate(account.STEP_NAMES, 1)]
    assert out["account_8_noise_ui"] == 0.0 and out["cpu_account_s"] >= 0
    assert seen["seed"] == "slice" and seen["lane"] == 3 and seen["res_scale"] == 1.2 and seen["cap_scale"] == 1.1
    assert seen["codes"]["pi"] == 5 and seen["codes"]["peaking"] == 1
    assert "margin account at ss" in capsys.readouterr().out


def test_the_bench_refuses_an_account_that_does_not_end_on_the_margin_row(monkeypatch):
    monkeypatch.setattr(account, "account", lambda *a, **k: _steps(0.05))
    with pytest.raises(BenchError, match="not the margin row's"):
        lane_model.account_figures(None, _trainings(), {"margin_seed": "slice", "margin_lane": 0, "margin_ui": 0.04},
                                   1.0, 1.0)


def test_the_bench_fails_on_a_step_it_cant_compute_naming_it(monkeypatch):
    def fail(*a, **k):
        raise account.AccountError("centre", "a crossing outside the phase grid")

    monkeypatch.setattr(account, "account", fail)
    with pytest.raises(BenchError, match=r"step 6 \(centre\)"):
        lane_model.account_figures(None, _trainings(), {"margin_seed": "slice", "margin_lane": 0, "margin_ui": 0.0},
                                   1.0, 1.0)
    with pytest.raises(BenchError, match="margin row's seed and lane"):
        lane_model.account_figures(None, _trainings(), {"margin_seed": "slice-9", "margin_lane": 0, "margin_ui": 0.0},
                                   1.0, 1.0)
