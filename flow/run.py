#!/usr/bin/env python3
"""The flow bench: the logic's layout through the kit's stock OpenROAD-flow-scripts asap7 flow.

Runs the stock flow at $FLOW_HOME (default /opt/orfs/flow) on the RTL top ebb_quad_top
(rtl/sources.f: all 8 lanes and WCK) with flow/config.mk and flow/constraint.sdc, one make
target a step: synth, floorplan, place, cts, grt, drt (detailed route and fill cells) and final
(the final odb, DEF and the extracted SPEF). ORFS's WORK_HOME is a folder of the bench's run
folder ($SIGNOFF_DIR, else build/flow): nothing is written under $FLOW_HOME. The flow's synthesis
reads the SystemVerilog itself through its slang frontend (SYNTH_HDL_FRONTEND = slang).

After the flow, the final layout is timed by OpenSTA (openroad, flow/sta_corner.tcl) once for
each corner, one corner loaded a session: the slow corner (the platform's WC NLDM lists, SS) and
the fast one (BC, FF), each with the final SPEF and the SDC. It prints one figure a line:

    route_violations = N        detailed route's violation count at its end
    setup_slack_ns = S          worst setup slack over both corners (the slow one binds)
    hold_slack_ns = H           worst hold slack over both corners (the fast one binds)
    fast_clock_period_ns = P    clk_fast's period as the timer holds it
    word_clock_period_ns = Q    clk_word's period as the timer holds it
    setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns
    synth_cells, synth_flops    cells and flip-flops after synthesis
    cpu_flow_s, wall_flow_s     CPU (user + system, children included) and wall of the whole run

and each step's CPU and wall on stderr and in RUN/flow_cost.txt. It exits non-zero with a one-line
message on stderr, and prints no figure, when an RTL file is missing, a make step exits non-zero
or leaves no odb, or a report is missing or can't be read.

Threads: --threads N (default 1, what CI runs: on 1 thread the flow costs the least CPU;
docs/runs.md, "The logic's layout (2026-12-20)").

Last results (runs F6 and G1, 2026-12-20, one thread): through the global route (G1, `signoff sim
signoff/ebb_quad.toml flow --corner tt`, `--through grt` as in CI) 697.9 CPU-s and 11 min 36 s:
liberty 4.5 s, synth 113.0, floorplan 36.9, place 191.3, cts 96.8, grt 211.8, the two corners'
timing 18.3 and 18.9; 17,457 cells and 3,016 flip-flops after synthesis; clk_fast 0.5 ns and
clk_word 1.0 ns as the timer holds them; at the global route with placement parasitics setup
+10.9 ps (slow) and +243.7 ps (fast), hold +9.3 ps (slow) and +7.9 ps (fast). The detailed route
(resumed from F6's global route on 4 threads) had 6177, 987 and 777 violations after its
iterations 0 .. 2, 8465 CPU s in 37 minutes of wall, and was stopped; no run of the whole flow
has reached its end.

Usage:
  python3 flow/run.py [--threads N] [--through grt|final] [--workdir DIR] [--sources rtl/sources.f]
  python3 flow/run.py --check-clocks [--workdir DIR]
--check-clocks: the own test of the layout's constraints that the fault fault_layout runs (a
fault on a short bench): the flow's synthesis step only, then one OpenSTA session on its netlist
at the slow corner with flow/constraint.sdc, no parasitics; each clock's period as the timer
holds it is compared with the clock plan (CLOCK_PLAN_UI: clk_fast 4 UI, clk_word 8 UI of 125
ps). It prints a line per clock that differs and exits 1, or one line and exits 0 when all
agree; 2 when it can't tell (a step, the timer or its report fails). It prints no figure.
--through grt: the steps to the global route, then the two corners' timing of its layout with
placement parasitics (flow/sta_corner.tcl without a SPEF); the slacks are then printed as grt_setup_slack_ns,
grt_hold_slack_ns and per corner, never as the final layout's setup_slack_ns and hold_slack_ns,
and route_violations is not printed. The flow bench runs it so in CI.
"""

import argparse
import gzip
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
SOURCES = ROOT / "rtl" / "sources.f"
CONFIG = HERE / "config.mk"
SDC = HERE / "constraint.sdc"
STA_TCL = HERE / "sta_corner.tcl"
PLATFORM = "asap7"
NICKNAME = "ebb_quad"
VARIANT = "base"

# (step, make target, the odb that the step leaves in the results folder)
STEPS = [
    ("synth", "synth", "1_synth.odb"),
    ("floorplan", "floorplan", "2_floorplan.odb"),
    ("place", "place", "3_place.odb"),
    ("cts", "cts", "4_cts.odb"),
    ("grt", "grt", "5_1_grt.odb"),
    ("drt", "route", "5_route.odb"),
    ("final", "logs/{platform}/{nick}/{variant}/6_report.log", "6_final.odb"),
]
# The platform's Liberty lists of each corner: (corner, make variable)
CORNER_LIBS = [("slow", "WC_NLDM_LIB_FILES"), ("fast", "BC_NLDM_LIB_FILES")]
CLOCKS = {"fast": "clk_fast", "word": "clk_word"}
# The clock plan of the logic (rtl/ebb_quad_top.sv, header): 8 GBd PAM4 symbols, UI 125 ps
# (ebbquad/stimulus.py); clk_fast_i carries four symbols a cycle into the 4:1 multiplexers (the
# 8:4 stage's streams at 2 GBd) and clk_word_i one 16-bit word, eight symbols, a lane a cycle.
UI_NS = 0.125
CLOCK_PLAN_UI = {"clk_fast": 4, "clk_word": 8}


class FlowError(Exception):
    """The flow or its reports could not give a figure."""


# ---- parsers of the tools' output (tests/test_flow.py) --------------------------------------

VIOLATIONS_RE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")


def drt_violations(text):
    """Detailed route's violation count at its end: the last 'Number of violations = N' line
    (DRT-0199) of the step's log. Raises if there is none or it is not a count."""
    last = None
    for line in text.splitlines():
        m = VIOLATIONS_RE.match(line.strip())
        if m:
            if not m.group(1).isdigit():
                raise FlowError(f"detailed route's violation count is not a count: {line.strip()!r}")
            last = int(m.group(1))
    if last is None:
        raise FlowError("detailed route's log has no violation count (DRT-0199)")
    return last


UNIT_RE = re.compile(r"^\s*time\s+1(?:\.0+)?(fs|ps|ns|us)\s*$")
UNIT_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


def time_unit_ns(text):
    """The timer's time unit in ns, from report_units ('time 1ps')."""
    found = [UNIT_RE.match(line) for line in text.splitlines()]
    found = [m.group(1) for m in found if m]
    if len(found) != 1:
        raise FlowError(f"report_units gave {len(found)} time units, not one")
    return UNIT_NS[found[0]]


SLACK_RE = re.compile(r"^\s*worst slack (max|min)\s+(\S+)\s*$")
NUMBER_RE = re.compile(r"^-?\d+(\.\d+)?$")


def worst_slacks(text):
    """{'max': setup slack, 'min': hold slack} in the timer's unit, from report_worst_slack -max
    and -min ('worst slack max 12.345'). Raises on a missing, repeated or non-numeric one
    (an unconstrained design gives INF)."""
    found = {}
    for line in text.splitlines():
        m = SLACK_RE.match(line)
        if not m:
            if line.strip().startswith("worst slack"):
                raise FlowError(f"unreadable slack line {line.strip()!r}")
            continue
        kind, value = m.groups()
        if kind in found:
            raise FlowError(f"worst slack {kind} printed twice")
        if not NUMBER_RE.match(value):
            raise FlowError(f"worst slack {kind} is not a number: {value!r}")
        found[kind] = float(value)
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"the timer printed no worst slack {kind}")
    return found


CLOCK_RE = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)(\s+\S.*)?$")


def clock_periods(text, names):
    """{name: period} in the timer's unit, from report_clock_properties' table
    (clock, period, rise, fall), for each clock in names; raises if one is missing or twice."""
    found = {}
    table = False
    for line in text.splitlines():
        if re.match(r"^Clock\s+Period\s+Waveform", line):
            table = True
            continue
        if not table or not line.strip() or set(line.strip()) <= set("-"):
            continue
        m = CLOCK_RE.match(line.strip())
        if not m:
            if line.split()[0] in names:
                raise FlowError(f"unreadable clock line {line.strip()!r}")
            table = False
            continue
        if m.group(1) in found:
            raise FlowError(f"clock {m.group(1)} printed twice")
        found[m.group(1)] = float(m.group(2))
    for name in names:
        if name not in found:
            raise FlowError(f"the timer reports no clock {name}")
        if found[name] <= 0:
            raise FlowError(f"clock {name} has period {found[name]}")
    return {name: found[name] for name in names}


CELLS_RE = re.compile(r"^\s*(\d+)\s+(?:\S+\s+)?cells\s*$")


def synth_cells(text):
    """(cells, flip-flops) of the top after synthesis, from yosys' stat report (synth_stat.txt):
    the top's cell count and the sum of its DFF* cells."""
    cells = None
    flops = 0
    for line in text.splitlines():
        m = CELLS_RE.match(line)
        if m:
            cells = int(m.group(1))
        m = re.match(r"^\s*(\d+)\s+(?:\S+\s+)?(DFF\w*|ASYNC_DFF\w*)\s*$", line)
        if m:
            flops += int(m.group(1))
    if cells is None:
        raise FlowError("the synthesis report has no cell count")
    return cells, flops


# ---- run-time Liberty copies without power tables -------------------------------------------

POWER_GROUP_RE = re.compile(r"^\s*(internal_power|leakage_power)\s*\(")


def strip_power(lines):
    """The lines of a Liberty file without its internal_power and leakage_power groups (the
    flow reads no power: its steps time and size cells; every timing group, pin and cell is
    kept). Raises on a group whose braces do not close."""
    out = []
    depth = 0
    skipping = False
    start = None
    for number, line in enumerate(lines, 1):
        if skipping:
            depth += line.count("{") - line.count("}")
            if depth <= 0:
                skipping = False
            continue
        if POWER_GROUP_RE.match(line):
            depth = line.count("{") - line.count("}")
            if depth > 0:
                skipping, start = True, number
            elif "{" not in line:
                raise FlowError(f"Liberty line {number}: power group without a body")
            continue
        out.append(line)
    if skipping:
        raise FlowError(f"Liberty: the power group of line {start} does not close")
    opened = sum(line.count("{") for line in out)
    closed = sum(line.count("}") for line in out)
    if opened != closed:
        raise FlowError(f"Liberty: its groups do not close ({opened} braces open, {closed} close)")
    return out


def power_free_copy(src, dst):
    """A copy of Liberty file src (plain or gzip) at dst without power groups."""
    src = pathlib.Path(src)
    opener = gzip.open if src.suffix == ".gz" else open
    with opener(src, "rt") as f:
        lines = f.readlines()
    kept = strip_power(lines)
    if not any(re.match(r"^\s*cell\s*\(", line) for line in kept):
        raise FlowError(f"Liberty {src} has no cell")
    pathlib.Path(dst).write_text("".join(kept))
    return dst


# ---- the run --------------------------------------------------------------------------------

def read_sources(list_file=SOURCES):
    """Absolute paths of rtl/sources.f, each checked to exist."""
    list_file = pathlib.Path(list_file)
    if not list_file.is_file():
        raise FlowError(f"RTL source list {list_file} is missing")
    paths = [ROOT / line.strip() for line in list_file.read_text().splitlines()
             if line.strip() and not line.strip().startswith("#")]
    if not paths:
        raise FlowError(f"RTL source list {list_file} is empty")
    for path in paths:
        if not path.is_file():
            raise FlowError(f"RTL file {path} is missing")
    return paths


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} not found on PATH")
    return path


def flow_env(work, sources, threads):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError(f"no ORFS flow at {flow_home}")
    env = dict(os.environ)
    env.update({
        "FLOW_HOME": flow_home,
        "DESIGN_CONFIG": str(CONFIG),
        "WORK_HOME": str(work),
        "EBB_VERILOG_FILES": " ".join(str(p) for p in sources),
        "EBB_SDC": str(SDC),
        "EBB_FLOW_DIR": str(HERE),
        "NUM_CORES": str(threads),
        "OPENROAD_EXE": tool("openroad"),
        "OPENSTA_EXE": tool("sta"),
        "YOSYS_EXE": tool("yosys"),
    })
    return env


def children_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run_step(name, target, env, logdir, timeout):
    """One make target of the flow; (cpu s, wall s). Raises on a non-zero exit."""
    log = logdir / f"{name}.log"
    cpu0, wall0 = children_cpu(), time.monotonic()
    with open(log, "w") as out:
        proc = subprocess.run(["make", "-C", env["FLOW_HOME"], target], env=env, stdout=out,
                              stderr=subprocess.STDOUT, timeout=timeout)
    cpu, wall = children_cpu() - cpu0, time.monotonic() - wall0
    if proc.returncode != 0:
        raise FlowError(f"flow step {name} stopped: make {target} exited {proc.returncode} "
                        f"(log {log})")
    return cpu, wall


def make_var(env, name):
    """A variable of the flow's make setup (the platform's Liberty lists)."""
    proc = subprocess.run(["make", "-s", "-C", env["FLOW_HOME"], f"print-{name}"], env=env,
                          capture_output=True, text=True, timeout=300)
    m = re.search(rf"^{name}: (.*)$", proc.stdout, re.M)
    if proc.returncode != 0 or not m or not m.group(1).split():
        raise FlowError(f"the flow's make gives no {name}")
    return m.group(1).split()


def read_report(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{what} {path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FlowError(f"{what} {path} is empty")
    return text


def time_corner(corner, libs, results, work, env, timeout, stage=None):
    """One corner's OpenSTA session on the final layout (stage None: its odb and extracted SPEF,
    sta_corner.tcl) or on a stage's odb (stage: (name, odb); placement parasitics, the
    same script); (slacks ns, periods ns, cpu, wall)."""
    log = work / (f"sta_{corner}.log" if stage is None else f"sta_{stage[0]}_{corner}.log")
    senv = dict(env)
    senv.update({"EBB_LIBS": " ".join(libs), "EBB_PATHS": str(log.with_suffix("")) + "_paths.txt"})
    if stage is None:
        senv.update({"EBB_ODB": str(results / "6_final.odb"), "EBB_SPEF": str(results / "6_final.spef")})
    elif stage[0] == "synth":
        senv.update({"EBB_ODB": str(results / stage[1]), "EBB_SYNTH": "1"})
    else:
        setrc = pathlib.Path(env["FLOW_HOME"]) / "platforms" / PLATFORM / "setRC.tcl"
        if not setrc.is_file():
            raise FlowError(f"the platform's layer RC {setrc} is missing")
        senv.update({"EBB_ODB": str(results / stage[1]), "EBB_SETRC": str(setrc)})
        if corner == "slow":
            senv["EBB_DEF"] = str(results / (pathlib.Path(stage[1]).stem + ".def"))
    cpu0, wall0 = children_cpu(), time.monotonic()
    with open(log, "w") as out:
        proc = subprocess.run([env["OPENROAD_EXE"], "-no_init", "-no_splash", "-threads", "1",
                               "-exit", str(STA_TCL)], env=senv, stdout=out,
                              stderr=subprocess.STDOUT, timeout=timeout)
    cpu, wall = children_cpu() - cpu0, time.monotonic() - wall0
    if proc.returncode != 0:
        raise FlowError(f"timing at the {corner} corner failed: openroad exited "
                        f"{proc.returncode} (log {log})")
    text = read_report(log, f"timing log of the {corner} corner")
    unit = time_unit_ns(text)
    slacks = {k: v * unit for k, v in worst_slacks(text).items()}
    periods = {k: v * unit for k, v in clock_periods(text, list(CLOCKS.values())).items()}
    return slacks, periods, cpu, wall


def steps_through(last):
    """The flow's steps up to and with the step named last (the whole flow: "final")."""
    names = [name for name, _, _ in STEPS]
    if last not in names:
        raise FlowError(f"--through {last}: no such step (the steps: {', '.join(names)})")
    return STEPS[:names.index(last) + 1]


def prepare(workdir, sources, threads, files):
    """The run folder and environment of a flow run: each of files checked to exist, WORK_HOME
    (workdir/orfs) emptied, the steps' log folder, the flow's environment, and the kit's Liberty
    of each corner (the bench's own timing reads these; the flow's steps read run-time copies
    without power groups: flow/config.mk, EBB_SLOW_LIBS, EBB_FAST_LIBS). Returns (workdir, work,
    steplogs, env, {corner: kit Liberty files}, (cpu s, wall s) of the copies)."""
    for path in files:
        if not path.is_file():
            raise FlowError(f"flow file {path} is missing")
    workdir = pathlib.Path(workdir).resolve()
    work = workdir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    steplogs = workdir / "steps"
    steplogs.mkdir(exist_ok=True)
    env = flow_env(work, sources, threads)
    kit_libs = {corner: make_var(env, var) for corner, var in CORNER_LIBS}
    cpu0, wall0 = children_cpu(), time.monotonic()
    pcpu0 = time.process_time()
    for corner, libs in kit_libs.items():
        folder = workdir / "lib" / corner
        folder.mkdir(parents=True, exist_ok=True)
        copies = [power_free_copy(lib, folder / pathlib.Path(lib).name.removesuffix(".gz"))
                  for lib in libs]
        env[f"EBB_{corner.upper()}_LIBS"] = " ".join(str(c) for c in copies)
    lib_cost = (children_cpu() - cpu0 + time.process_time() - pcpu0, time.monotonic() - wall0)
    return workdir, work, steplogs, env, kit_libs, lib_cost


def run(workdir, threads, timeout, sources_list=SOURCES, through="final"):
    sources = read_sources(sources_list)
    steps = steps_through(through)
    if through not in ("grt", "final"):
        raise FlowError(f"--through {through}: the bench times the global route or the final "
                        "layout (grt or final)")
    workdir, work, steplogs, env, kit_libs, lib_cost = prepare(
        workdir, sources, threads, (CONFIG, SDC, STA_TCL, HERE / "post_cts.tcl"))
    results = work / "results" / PLATFORM / NICKNAME / VARIANT
    logs = work / "logs" / PLATFORM / NICKNAME / VARIANT
    reports = work / "reports" / PLATFORM / NICKNAME / VARIANT

    cost = [("liberty", *lib_cost)]
    cpu_all0, wall_all0 = children_cpu() - lib_cost[0], time.monotonic() - lib_cost[1]
    for name, target, odb in steps:
        target = target.format(platform=PLATFORM, nick=NICKNAME, variant=VARIANT)
        if target.startswith("logs/"):
            target = str(work / target)
        cpu, wall = run_step(name, target, env, steplogs, timeout)
        cost.append((name, cpu, wall))
        print(f"flow step {name}: cpu {cpu:.1f} s, wall {wall:.1f} s", file=sys.stderr)
        if not (results / odb).is_file():
            raise FlowError(f"flow step {name} left no {odb}")

    cells, flops = synth_cells(read_report(reports / "synth_stat.txt", "synthesis report"))
    final = through == "final"
    if final:
        violations = drt_violations(read_report(logs / "5_2_route.log", "detailed route's log"))
        read_report(results / "6_final.spef", "final SPEF")

    timed = {}
    stage = None if final else (through, dict((n, o) for n, _, o in STEPS)[through])
    for corner, libs in kit_libs.items():
        slacks, periods, cpu, wall = time_corner(corner, libs, results, workdir, env, timeout, stage)
        timed[corner] = (slacks, periods)
        cost.append((f"sta_{corner}", cpu, wall))
        print(f"timing {corner}: cpu {cpu:.1f} s, wall {wall:.1f} s", file=sys.stderr)
    cpu_all, wall_all = children_cpu() - cpu_all0, time.monotonic() - wall_all0

    with open(workdir / "flow_cost.txt", "w") as out:
        out.write(f"# threads {threads}; through {through}; step, cpu s (user + system), wall s\n")
        for name, cpu, wall in cost:
            out.write(f"{name} {cpu:.1f} {wall:.1f}\n")
        out.write(f"total {cpu_all:.1f} {wall_all:.1f}\n")

    periods = timed["slow"][1]
    for corner in ("fast",):
        for clock, period in timed[corner][1].items():
            if abs(period - periods[clock]) > 1e-9:
                raise FlowError(f"clock {clock}: {period} ns at the {corner} corner, "
                                f"{periods[clock]} ns at the slow one")
    # before the detailed route the slacks are the stage's estimates (placement parasitics):
    # printed under the stage's own names, never as the final layout's figures
    pre = "" if final else f"{through}_"
    figures = {}
    if final:
        figures["route_violations"] = violations
    figures.update({
        f"{pre}setup_slack_ns": min(timed[c][0]["max"] for c in timed),
        f"{pre}hold_slack_ns": min(timed[c][0]["min"] for c in timed),
        "fast_clock_period_ns": periods[CLOCKS["fast"]],
        "word_clock_period_ns": periods[CLOCKS["word"]],
        f"{pre}setup_slack_slow_ns": timed["slow"][0]["max"],
        f"{pre}setup_slack_fast_ns": timed["fast"][0]["max"],
        f"{pre}hold_slack_slow_ns": timed["slow"][0]["min"],
        f"{pre}hold_slack_fast_ns": timed["fast"][0]["min"],
        "synth_cells": cells,
        "synth_flops": flops,
        "cpu_flow_s": round(cpu_all, 1),
        "wall_flow_s": round(wall_all, 1),
    })
    if not final:
        print(f"flow: run through {through}: the detailed route and the final layout were not run, "
              "so route_violations, setup_slack_ns and hold_slack_ns are not printed; the slacks "
              f"printed are the {through} layout's, with placement parasitics", file=sys.stderr)
    return figures


def plan_mismatches(periods, plan_ui=CLOCK_PLAN_UI, ui_ns=UI_NS, tol_ns=1e-6):
    """Lines naming each clock whose period as the timer holds it (periods: {name: ns}) differs
    from the clock plan (plan_ui: {name: UI a cycle}, ui_ns); empty when all agree. Raises on a
    clock of the plan that the timer does not report."""
    out = []
    for name, cycles in plan_ui.items():
        if name not in periods:
            raise FlowError(f"the timer reports no clock {name}")
        want = cycles * ui_ns
        if abs(periods[name] - want) > tol_ns:
            out.append(f"clock {name}: {periods[name]:g} ns as constrained, against the clock "
                       f"plan's {want:g} ns ({cycles} UI of {ui_ns * 1e3:g} ps)")
    return out


def check_clocks(workdir, timeout, sources_list=SOURCES):
    """The own test of the layout's constraints (the fault fault_layout): the flow's synthesis
    step on the top, then one OpenSTA session on its netlist with flow/constraint.sdc at the slow
    corner, and each clock's period as the timer holds it against the clock plan (CLOCK_PLAN_UI).
    Returns (periods {name: ns}, mismatch lines); raises FlowError when it can't tell."""
    sources = read_sources(sources_list)
    workdir, work, steplogs, env, libs, _ = prepare(workdir, sources, 1, (CONFIG, SDC, STA_TCL))
    results = work / "results" / PLATFORM / NICKNAME / VARIANT
    name, target, odb = STEPS[0]
    run_step(name, target, env, steplogs, timeout)
    if not (results / odb).is_file():
        raise FlowError(f"flow step {name} left no {odb}")
    _, periods, _, _ = time_corner("slow", libs["slow"], results, workdir, env, timeout,
                                   (name, odb))
    return periods, plan_mismatches(periods)


def format_figure(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.4f}".rstrip("0").rstrip(".") if abs(value) < 1e6 else f"{value:.6g}"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--threads", type=int, default=1, help="threads of each flow step (default 1)")
    ap.add_argument("--workdir", default=None,
                    help="run folder (default: $SIGNOFF_DIR, else build/flow)")
    ap.add_argument("--timeout", type=float, default=3600, help="seconds a step may take")
    ap.add_argument("--sources", default=str(SOURCES), help="RTL source list (rtl/sources.f)")
    ap.add_argument("--through", default="final",
                    help="the last step: final (the whole flow, default) or grt (to the global "
                         "route, timed with placement parasitics; what CI runs)")
    ap.add_argument("--check-clocks", action="store_true",
                    help="only the own test of the constraints: synthesis, then each clock's "
                         "period as the timer holds it against the clock plan; exit 1 on a "
                         "mismatch (the fault fault_layout's command)")
    args = ap.parse_args(argv)
    workdir = args.workdir or os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow")
    if args.check_clocks:
        try:
            periods, bad = check_clocks(workdir, args.timeout, args.sources)
        except (FlowError, OSError, subprocess.TimeoutExpired) as err:
            print(f"clock check failed: {err}", file=sys.stderr)
            return 2
        for line in bad:
            print(line)
        if bad:
            return 1
        print("clock check: " + ", ".join(f"{n} {p:g} ns" for n, p in periods.items())
              + ": as the clock plan")
        return 0
    try:
        if args.threads < 1:
            raise FlowError(f"--threads {args.threads} is not a thread count")
        figures = run(workdir, args.threads, args.timeout, args.sources, args.through)
    except (FlowError, OSError, subprocess.TimeoutExpired) as err:
        print(f"flow bench failed: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
