"""The Icarus build that the RTL's own testbenches in tests/cases/ share: the product's sources
(rtl/sources.f) and one testbench, compiled with iverilog -g2012 (tests/test_rtl_order.py,
tests/test_rtl_cut_centre.py)."""

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def compile_tb(out, top):
    """Compile rtl/sources.f with tests/cases/<top>.sv, top module <top>, into out/tb.vvp; the
    path of the .vvp. A failed compile fails the test that asked for it (AssertionError)."""
    sources = [ROOT / p for p in (ROOT / "rtl" / "sources.f").read_text().split()]
    vvp = pathlib.Path(out) / "tb.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", top,
                           *map(str, sources), str(CASES / f"{top}.sv")],
                          capture_output=True, text=True)
    assert comp.returncode == 0, comp.stderr
    return vvp
