"""Tests of model/report.py's inputs: missing and garbled files fail, never print a figure."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import report   # noqa: E402

REPORT = ROOT / "model" / "report.py"


def _run(*args):
    return subprocess.run([sys.executable, str(REPORT), *map(str, args)], capture_output=True, text=True, timeout=600)


def test_missing_params_fail_without_figures(tmp_path):
    out = _run(tmp_path / "none.json")
    assert out.returncode == 1 and "missing" in out.stderr and "margin_ui" not in out.stdout


def test_wrong_corner_fails(tmp_path):
    out = _run(ROOT / "tests" / "cases" / "model_params_synthetic.json", "--corner", "ss")
    assert out.returncode == 1 and "not 'ss'" in out.stderr


@pytest.mark.parametrize("text, problem", [("{not json", "can't read"),
                                           (json.dumps({"lanes": [{}] * 8}), "can't read"),
                                           (json.dumps({"lanes": [{"msb": 2}] * 3}), "3 lanes, not 8")])
def test_garbled_codes_are_refused(tmp_path, text, problem):
    path = tmp_path / "codes.json"
    path.write_text(text)
    with pytest.raises(ValueError, match=problem):
        report.read_codes(path, 8)


def test_codes_are_read_in_lane_order(tmp_path):
    rows = [{"msb": 2, "lsb": 3, "deemph": 4, "pi": lane, "thresholds": [16] * 6, "peaking": lane % 4}
            for lane in range(8)]
    path = tmp_path / "codes.json"
    path.write_text(json.dumps({"lanes": rows}))
    codes = report.read_codes(path, 8)
    assert [c["pi"] for c in codes] == list(range(8)) and [c["peaking"] for c in codes] == [0, 1, 2, 3] * 2
    rows[5].pop("peaking")
    path.write_text(json.dumps({"lanes": rows}))
    with pytest.raises(ValueError, match="can't read the trained codes: 'peaking'"):
        report.read_codes(path, 8)


def test_nominal_codes_are_the_logic_reset_codes():
    # the register block's reset values, which the logic bench's `registers` case reads back
    # (LEVEL 0x0132: msb 2, lsb 3, de-emphasis 1; PI 0; thresholds 16)
    bench = (ROOT / "rtl" / "tb" / "logic" / "test_logic.py").read_text()
    assert "0x0132" in bench and "16 | 16 << 5 | 16 << 10" in bench
    assert report.NOMINAL == {"msb": 2, "lsb": 3, "deemph": 1, "pi": 0, "thresholds": [16] * 6, "peaking": 1}


def test_lane_bench_sequence_is_the_bench_s():
    lane, neighbour, first = report.lane_bench_sequences()
    assert first == 72 and lane.size == neighbour.size == 72 + 144
    from ebbquad import stimulus
    assert (neighbour[:first] == 0).all()
    assert lane[first:].tolist() == stimulus.prbs7_levels(144, "lane").tolist()
    assert neighbour[first:].tolist() == stimulus.prbs7_levels(144, "neighbour").tolist()
