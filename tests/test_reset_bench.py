"""Tests of the reset bench (rtl/tb/reset/run.py): Icarus, every output bit after reset."""

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "rtl" / "tb" / "reset" / "run.py"

spec = importlib.util.spec_from_file_location("reset_run", SCRIPT)
reset_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset_run)

SMALL = ["--top", "{top}", "--clock", "clk_i=1000", "--reset", "rst_ni"]


def run_script(args, tmp_path):
    return subprocess.run([sys.executable, str(SCRIPT), "--workdir", str(tmp_path), *args],
                          capture_output=True, text=True, timeout=300)


def figures(stdout):
    return reset_run.parse_report(stdout)


def test_deliberately_unknown_outputs_are_counted(tmp_path):
    # x_o (no reset) and z_o (undriven) of 6 output bits
    res = run_script(["--top", "reset_unknown_top", "--clock", "clk_i=1000",
                      str(CASES / "reset_unknown.sv")], tmp_path)
    assert res.returncode == 0, res.stderr
    assert figures(res.stdout) == (2, 6)
    assert "unknown: x_o 1 new bits" in res.stdout
    assert "unknown: z_o 1 new bits" in res.stdout


def test_clean_module_has_no_unknown_output(tmp_path):
    res = run_script(["--top", "reset_clean_top", "--clock", "clk_i=1000",
                      str(CASES / "reset_clean.sv")], tmp_path)
    assert res.returncode == 0, res.stderr
    assert figures(res.stdout) == (0, 6)


def test_project_top_every_output_known(tmp_path):
    # the top's outputs: 8 lanes x (16 tx lines, 4 + 4 level bits, 7 de-emphasis, 2 + 16 PI,
    # 30 threshold bits, 2 peaking bits), train_done_o, train_busy_o, reg_rdata_o (16), reg_err_o
    res = run_script([], tmp_path)
    assert res.returncode == 0, res.stderr
    assert figures(res.stdout) == (0, 8 * (16 + 4 + 4 + 7 + 2 + 16 + 30 + 2) + 1 + 1 + 16 + 1)


def test_missing_source_fails(tmp_path):
    res = run_script(["--top", "reset_clean_top", "--clock", "clk_i=1000",
                      str(CASES / "no_such_file.sv")], tmp_path)
    assert res.returncode != 0
    assert "missing" in res.stderr
    assert "unknown_outputs" not in res.stdout


def test_missing_top_module_fails(tmp_path):
    res = run_script(["--top", "no_such_top", "--clock", "clk_i=1000",
                      str(CASES / "reset_clean.sv")], tmp_path)
    assert res.returncode != 0
    assert "not found" in res.stderr


def test_compile_error_fails(tmp_path):
    bad = tmp_path / "bad.sv"
    bad.write_text((CASES / "reset_clean.sv").read_text().replace("endmodule", ""))
    res = run_script(["--top", "reset_clean_top", "--clock", "clk_i=1000", str(bad)], tmp_path)
    assert res.returncode != 0
    assert "iverilog failed" in res.stderr


@pytest.mark.parametrize("name", ["reset_log_garbled.txt", "reset_log_missing.txt",
                                  "reset_log_twice.txt"])
def test_unreadable_report_raises(name):
    with pytest.raises(reset_run.ResetBenchError):
        reset_run.parse_report((CASES / name).read_text())


def test_report_known_answer():
    assert reset_run.parse_report("x\nunknown_outputs = 7\noutput_bits = 40\n") == (7, 40)
    with pytest.raises(reset_run.ResetBenchError):
        reset_run.parse_report("unknown_outputs = 0\noutput_bits = 0\n")
