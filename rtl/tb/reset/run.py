#!/usr/bin/env python3
"""The reset bench: the top in Icarus, every output bit checked for x or z around reset.

Writes a small testbench for a top module from its port list (ANSI header: `input`/`output`
declarations, one a line), compiles it with the sources in Icarus (iverilog -g2012), runs it
in vvp and prints

    unknown_outputs = N     output bits that were x or z at one check or more
    output_bits = M         output bits checked

The testbench drives every data input to 0, runs the clocks, holds the reset (active low) for
ResetWords periods of the slowest clock and checks every output bit twice: during the reset,
and HoldWords periods after its release. Output bits are counted by $bits, so M is the sum of
the top's output widths.

Exits non-zero when a source is missing, the compile or the run fails, or the testbench's
report can't be read. An unknown output is a figure (the sign-off table judges it), not an
exit code.

Usage:
  python3 rtl/tb/reset/run.py                      the project's top (rtl/sources.f)
  python3 rtl/tb/reset/run.py --top NAME --clock clk_i=1000 --reset rst_ni FILE.sv ...
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[3]
SOURCES = ROOT / "rtl" / "sources.f"
TOP = "ebb_quad_top"
CLOCKS = {"clk_word_i": 1000, "clk_fast_i": 500}   # ps; both rise at 0 mod their period
RESET = "rst_ni"
RESET_WORDS = 10     # periods of the slowest clock with the reset held
HOLD_WORDS = 20      # periods after the release before the second check

PORT_RE = re.compile(r"^\s*(input|output|inout)\b[^;]*?\b(\w+)\s*,?\s*(//.*)?$")


class ResetBenchError(Exception):
    """The bench could not run or could not read its result."""


def read_sources(list_file):
    """Paths of a source list (one a line, relative to the project's root), checked to exist."""
    list_file = pathlib.Path(list_file)
    if not list_file.is_file():
        raise ResetBenchError(f"source list {list_file} is missing")
    paths = []
    for line in list_file.read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            paths.append(ROOT / line)
    return paths


def module_ports(sources, top):
    """(direction, name) of each port of module `top`, from its ANSI header."""
    for path in sources:
        text = pathlib.Path(path).read_text()
        m = re.search(r"^\s*module\s+" + re.escape(top) + r"\b", text, re.M)
        if not m:
            continue
        body = text[m.end():]
        close = re.search(r"^\s*\);", body, re.M)
        if not close:
            raise ResetBenchError(f"{path}: the port list of {top} has no closing ');'")
        header = body[:close.start()]
        # skip a parameter list: the ports follow the last '(' that opens a line of ports
        ports = []
        for line in header.splitlines():
            pm = PORT_RE.match(line)
            if pm:
                ports.append((pm.group(1), pm.group(2)))
        if not ports:
            raise ResetBenchError(f"{path}: no ports read in the header of {top}")
        return ports
    raise ResetBenchError(f"module {top} not found in the sources")


def testbench(top, ports, clocks, reset):
    """Text of the testbench module tb_reset."""
    inputs = [n for d, n in ports if d == "input"]
    outputs = [n for d, n in ports if d == "output"]
    if not outputs:
        raise ResetBenchError(f"{top} has no outputs")
    for name in list(clocks) + [reset]:
        if name not in inputs:
            raise ResetBenchError(f"{top} has no input {name}")
    slow = max(clocks.values())
    lines = ["`timescale 1ps/1ps", "module tb_reset;"]
    # every clock high at 0 and rising at 0 mod its period, so that clocks of related
    # periods rise together
    for name in clocks:
        lines.append(f"  reg {name} = 1'b1;")
    lines.append(f"  reg {reset} = 1'b0;")
    for name, period in clocks.items():
        lines.append(f"  always begin #({period // 2}) {name} = 1'b0; "
                     f"#({period - period // 2}) {name} = 1'b1; end")
    conns = []
    for d, n in ports:
        if n in clocks or n == reset:
            conns.append(f"    .{n}({n})")
        elif d == "input":
            conns.append(f"    .{n}('0)")
        else:
            conns.append(f"    .{n}()")
    lines.append(f"  {top} dut (")
    lines.append(",\n".join(conns))
    lines.append("  );")
    lines.append("  integer unknown_bits;")
    lines.append("  integer total_bits;")
    lines.append("  integer i;")
    lines.append("  integer fresh;")
    checks = []
    for n in outputs:
        checks.append(
            f"    fresh = 0;\n"
            f"    for (i = 0; i < $bits(o_{n}); i = i + 1) begin\n"
            f"      if (o_{n}[i] !== 1'b0 && o_{n}[i] !== 1'b1) begin\n"
            f"        if (!seen_{n}[i]) begin unknown_bits = unknown_bits + 1; fresh = fresh + 1; end\n"
            f"        seen_{n}[i] = 1'b1;\n"
            f"      end\n"
            f"    end\n"
            f"    if (fresh > 0) $display(\"unknown: {n} %0d new bits at %0t ps (%0s)\", fresh, $time, when);"
        )
    for n in outputs:
        # a wire of the port's width, so that a 1-bit port can be indexed like a vector
        lines.append(f"  wire [$bits(dut.{n})-1:0] o_{n};")
        lines.append(f"  assign o_{n} = dut.{n};")
        lines.append(f"  reg [$bits(dut.{n})-1:0] seen_{n} = '0;")
    lines.append("  task check(input [8*16-1:0] when);")
    lines.append("    begin")
    lines.append("\n".join(checks))
    lines.append("    end")
    lines.append("  endtask")
    lines.append("  initial begin")
    lines.append("    unknown_bits = 0;")
    lines.append("    total_bits = 0;")
    for n in outputs:
        lines.append(f"    total_bits = total_bits + $bits(o_{n});")
    lines.append(f"    #({RESET_WORDS * slow - slow // 4});")
    lines.append("    check(\"during reset\");")
    lines.append(f"    {reset} = 1'b1;")
    lines.append(f"    #({HOLD_WORDS * slow});")
    lines.append("    check(\"after release\");")
    lines.append("    $display(\"unknown_outputs = %0d\", unknown_bits);")
    lines.append("    $display(\"output_bits = %0d\", total_bits);")
    lines.append("    $finish;")
    lines.append("  end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def parse_report(text):
    """(unknown_outputs, output_bits) from the testbench's output; raises if not both, once."""
    found = {}
    for line in text.splitlines():
        m = re.match(r"^(unknown_outputs|output_bits) = (\S+)\s*$", line)
        if m:
            if m.group(1) in found:
                raise ResetBenchError(f"{m.group(1)} printed twice")
            if not re.fullmatch(r"\d+", m.group(2)):
                raise ResetBenchError(f"{m.group(1)} is not a count: {m.group(2)!r}")
            found[m.group(1)] = int(m.group(2))
    for key in ("unknown_outputs", "output_bits"):
        if key not in found:
            raise ResetBenchError(f"the run printed no {key}")
    if found["output_bits"] == 0:
        raise ResetBenchError("no output bit was checked")
    return found["unknown_outputs"], found["output_bits"]


def run(sources, top, clocks, reset, workdir):
    """Compile and run; returns (unknown_outputs, output_bits, log text)."""
    for path in sources:
        if not pathlib.Path(path).is_file():
            raise ResetBenchError(f"source {path} is missing")
    ports = module_ports(sources, top)
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tb = workdir / "tb_reset.sv"
    tb.write_text(testbench(top, ports, clocks, reset))
    vvp = workdir / "tb_reset.vvp"
    comp = subprocess.run(
        ["iverilog", "-g2012", "-o", str(vvp), "-s", "tb_reset", *map(str, sources), str(tb)],
        capture_output=True, text=True)
    (workdir / "iverilog.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise ResetBenchError(f"iverilog failed ({comp.returncode}):\n{comp.stderr[-3000:]}")
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=600)
    (workdir / "vvp.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise ResetBenchError(f"vvp failed ({sim.returncode}):\n{sim.stderr[-3000:]}")
    unknown, bits = parse_report(sim.stdout)
    return unknown, bits, sim.stdout


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("sources", nargs="*", help="sources (default: rtl/sources.f)")
    ap.add_argument("--top", default=TOP)
    ap.add_argument("--clock", action="append", default=None,
                    help="NAME=PERIOD_PS, for each clock (default: the project's two)")
    ap.add_argument("--reset", default=RESET, help="active-low reset input")
    ap.add_argument("--workdir", default=None,
                    help="run folder (default: $SIGNOFF_DIR, else build/reset)")
    args = ap.parse_args(argv)
    try:
        sources = [pathlib.Path(s) for s in args.sources] or read_sources(SOURCES)
        if args.clock:
            clocks = {}
            for item in args.clock:
                name, _, period = item.partition("=")
                if not period.isdigit() or int(period) < 2:
                    raise ResetBenchError(f"--clock {item!r} is not NAME=PERIOD_PS")
                clocks[name] = int(period)
        else:
            clocks = dict(CLOCKS)
        workdir = args.workdir or os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "reset")
        unknown, bits, log = run(sources, args.top, clocks, args.reset, workdir)
    except (ResetBenchError, OSError, subprocess.TimeoutExpired) as err:
        print(f"reset bench failed: {err}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith("unknown:"):
            print(line)
    print(f"unknown_outputs = {unknown}")
    print(f"output_bits = {bits}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
