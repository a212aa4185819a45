"""Tests of the flow bench (flow/run.py): its parsers of the tools' reports and its checks, on
small fabricated inputs under tests/cases/ (no flow runs here)."""

import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "run.py"

spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
FlowError = flow_run.FlowError


def text(name):
    return (CASES / name).read_text()


# ---- detailed route's violation count ----

def test_violations_are_the_last_count():
    # 1204, 117, 0, then a reroute after antenna repair ends at 2: neither the first, the
    # smallest nor the largest
    assert flow_run.drt_violations(text("flow_drt.log")) == 2


def test_violations_clean_route():
    assert flow_run.drt_violations(text("flow_drt_clean.log")) == 0


@pytest.mark.parametrize("name", ["flow_drt_garbled.log", "flow_drt_none.log", "flow_empty.txt"])
def test_violations_unreadable_log_fails(name):
    with pytest.raises(FlowError):
        flow_run.drt_violations(text(name))


# ---- the timer's worst slacks, clocks and unit ----

def test_slacks_in_order_max_then_min():
    assert flow_run.worst_slacks(text("flow_sta_slow.txt")) == {"max": 123.456, "min": 7.890}


def test_slacks_in_order_min_then_max():
    # printed hold first, and a setup slack below the hold slack: a swapped max/min shows
    assert flow_run.worst_slacks(text("flow_sta_fast.txt")) == {"max": -12.25, "min": 45.5}


@pytest.mark.parametrize("name", ["flow_sta_unconstrained.txt", "flow_sta_garbled.txt",
                                  "flow_sta_twice.txt", "flow_empty.txt", "flow_drt.log"])
def test_slacks_unreadable_fail(name):
    with pytest.raises(FlowError):
        flow_run.worst_slacks(text(name))


def test_time_unit():
    assert flow_run.time_unit_ns(text("flow_sta_slow.txt")) == pytest.approx(1e-3)
    assert flow_run.time_unit_ns(text("flow_sta_ns.txt")) == 1.0
    with pytest.raises(FlowError):
        flow_run.time_unit_ns(text("flow_empty.txt"))


def test_clock_periods_by_name():
    names = ["clk_fast", "clk_word"]
    assert flow_run.clock_periods(text("flow_sta_slow.txt"), names) == {
        "clk_fast": 500.0, "clk_word": 1000.0}
    # the other order of the table, and a trailing word after the waveform
    assert flow_run.clock_periods(text("flow_sta_fast.txt"), names) == {
        "clk_fast": 500.0, "clk_word": 1000.0}
    assert flow_run.clock_periods(text("flow_sta_ns.txt"), names) == {
        "clk_fast": 0.5, "clk_word": 1.0}


@pytest.mark.parametrize("name", ["flow_sta_noclock.txt", "flow_sta_garbled.txt",
                                  "flow_empty.txt"])
def test_clock_periods_unreadable_fail(name):
    with pytest.raises(FlowError):
        flow_run.clock_periods(text(name), ["clk_fast", "clk_word"])


# ---- synthesis report ----

def test_synth_cells_and_flops():
    assert flow_run.synth_cells(text("flow_synth_stat.txt")) == (16586, 3016 + 12)


def test_synth_report_without_count_fails():
    with pytest.raises(FlowError):
        flow_run.synth_cells(text("flow_drt.log"))


def test_empty_report_fails(tmp_path):
    with pytest.raises(FlowError, match="empty"):
        flow_run.read_report(CASES / "flow_empty.txt", "report")
    with pytest.raises(FlowError, match="missing"):
        flow_run.read_report(tmp_path / "none.txt", "report")


# ---- the script: a missing RTL file, a step that stops, a missing odb or report ----

def run_script(tmp_path, args=(), **env):
    full = dict(os.environ)
    full["FLOW_HOME"] = str(CASES / "flow_fake")
    full.update(env)
    return subprocess.run([sys.executable, str(SCRIPT), "--workdir", str(tmp_path / "run"),
                           *args], capture_output=True, text=True, env=full, timeout=120)


def assert_failed(res, words):
    assert res.returncode != 0
    assert res.stdout == ""          # no figure
    lines = res.stderr.strip().splitlines()
    assert len(lines) >= 1 and lines[-1].startswith("flow bench failed:")
    assert words in lines[-1]


def test_missing_rtl_file_fails(tmp_path):
    sources = tmp_path / "sources.f"
    sources.write_text("rtl/ebb_pkg.sv\nrtl/no_such_module.sv\n")
    res = run_script(tmp_path, ["--sources", str(sources)])
    assert_failed(res, "no_such_module.sv is missing")


def test_project_sources_are_all_there():
    paths = flow_run.read_sources()
    assert [p.name for p in paths][-1] == "ebb_quad_top.sv"
    assert len(paths) == 11


def test_step_that_stops_fails(tmp_path):
    res = run_script(tmp_path, FAKE_FAIL="place")
    assert_failed(res, "flow step place stopped")
    assert "flow step floorplan:" in res.stderr      # the steps before it ran


def test_step_without_odb_fails(tmp_path):
    res = run_script(tmp_path, FAKE_NOODB="cts")
    assert_failed(res, "flow step cts left no 4_cts.odb")


def test_final_step_without_odb_fails(tmp_path):
    res = run_script(tmp_path, FAKE_NOODB="6_report.log")
    assert_failed(res, "flow step final left no 6_final.odb")


def test_missing_report_fails(tmp_path):
    # every step leaves its odb; the stand-in writes no synthesis report
    res = run_script(tmp_path)
    assert_failed(res, "synthesis report")
    assert "missing" in res.stderr


def test_bad_thread_count_fails(tmp_path):
    res = run_script(tmp_path, ["--threads", "0"])
    assert_failed(res, "thread")


# ---- run-time Liberty copies without power groups ----

def test_power_groups_stripped(tmp_path):
    out = flow_run.power_free_copy(CASES / "flow_power.lib", tmp_path / "tiny.lib")
    kept = pathlib.Path(out).read_text()
    assert "internal_power" not in kept and "leakage_power ()" not in kept
    assert "rise_power" not in kept and "fall_power" not in kept
    # every timing group, pin and cell is kept, and the braces still balance
    assert kept.count("timing ()") == 1 and "cell_rise" in kept
    assert kept.count("pin (") == 3 and kept.count("cell (") == 2
    assert "capacitance : 0.5;" in kept and "capacitance : 0.4;" in kept
    assert "cell_leakage_power : 1.5;" in kept      # an attribute, not a group
    assert kept.count("{") == kept.count("}")
    assert len(kept.splitlines()) == 24


def test_power_group_left_open_fails(tmp_path):
    with pytest.raises(FlowError, match="do not close|does not close"):
        flow_run.power_free_copy(CASES / "flow_power_open.lib", tmp_path / "x.lib")


def test_liberty_without_cells_fails(tmp_path):
    with pytest.raises(FlowError, match="no cell"):
        flow_run.power_free_copy(CASES / "flow_empty.txt", tmp_path / "x.lib")


def test_gzip_liberty_read(tmp_path):
    import gzip
    packed = tmp_path / "tiny.lib.gz"
    with gzip.open(packed, "wt") as f:
        f.write((CASES / "flow_power.lib").read_text())
    out = flow_run.power_free_copy(packed, tmp_path / "tiny.lib")
    assert pathlib.Path(out).read_text() == flow_run.power_free_copy(
        CASES / "flow_power.lib", tmp_path / "plain.lib").read_text()


# ---- --through grt: the flow to its global route, timed with placement parasitics ----

def test_steps_through_grt_and_final():
    assert [n for n, _, _ in flow_run.steps_through("grt")] == ["synth", "floorplan", "place", "cts", "grt"]
    assert [n for n, _, _ in flow_run.steps_through("final")][-2:] == ["drt", "final"]
    with pytest.raises(FlowError, match="no such step"):
        flow_run.steps_through("route")


def test_through_grt_runs_no_detailed_route(tmp_path):
    # the stand-in would fail at the detailed route; through grt never reaches it, and stops
    # at the first report it reads (the synthesis report) as the whole flow does
    res = run_script(tmp_path, ["--through", "grt"], FAKE_FAIL="route")
    assert_failed(res, "synthesis report")
    assert "flow step grt:" in res.stderr and "flow step drt" not in res.stderr


def test_through_another_step_is_refused(tmp_path):
    res = run_script(tmp_path, ["--through", "cts"])
    assert_failed(res, "grt or final")
    res = run_script(tmp_path, ["--through", "nostep"])
    assert_failed(res, "no such step")


# ---- the clock check (--check-clocks, the own test of the fault fault_layout) ----

def test_plan_agrees():
    assert flow_run.plan_mismatches({"clk_fast": 0.5, "clk_word": 1.0}) == []


def test_plan_catches_the_fast_clock_at_the_word_period():
    bad = flow_run.plan_mismatches({"clk_fast": 1.0, "clk_word": 1.0})
    assert len(bad) == 1 and "clk_fast: 1 ns" in bad[0] and "plan's 0.5 ns" in bad[0]


def test_plan_catches_a_factor_of_two_either_way_and_each_clock():
    # twice and half the plan, on either clock, in both orders of the two clocks
    assert len(flow_run.plan_mismatches({"clk_fast": 0.25, "clk_word": 1.0})) == 1
    assert len(flow_run.plan_mismatches({"clk_word": 2.0, "clk_fast": 0.5})) == 1
    both = flow_run.plan_mismatches({"clk_word": 0.5, "clk_fast": 1.0})
    assert [line.split(":")[0] for line in both] == ["clock clk_fast", "clock clk_word"]


def test_plan_is_four_and_eight_ui_of_125_ps():
    assert flow_run.UI_NS == 0.125
    assert {n: c * flow_run.UI_NS for n, c in flow_run.CLOCK_PLAN_UI.items()} == \
        {"clk_fast": 0.5, "clk_word": 1.0}


def test_plan_without_a_clock_fails():
    with pytest.raises(FlowError, match="no clock clk_word"):
        flow_run.plan_mismatches({"clk_fast": 0.5})


def test_check_clocks_step_that_stops_fails(tmp_path):
    res = run_script(tmp_path, ["--check-clocks"], FAKE_FAIL="synth")
    assert res.returncode == 2 and res.stdout == ""
    assert res.stderr.strip().splitlines()[-1].startswith("clock check failed:")
    assert "synth" in res.stderr


def test_check_clocks_without_odb_fails(tmp_path):
    res = run_script(tmp_path, ["--check-clocks"], FAKE_NOODB="synth")
    assert res.returncode == 2 and res.stdout == ""
    assert "left no 1_synth.odb" in res.stderr
