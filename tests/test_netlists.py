"""The IP's netlists keep the project's conventions (docs/conventions.md): transistors, resistors
and capacitors only, the corner's scale factors on every R and C, junction areas on every device,
and every leaf block a cell of the sign-off configuration."""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["mux4", "s2d", "predrv", "drv", "vladder", "vsel", "slicer", "wckbuf", "pi", "ckdrv", "ctle"]
LEVELS = ["tx", "rx", "lane"]


def elements(path):
    """(line number, words) of each element line, continuation lines joined."""
    out = []
    for n, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            out[-1] = (out[-1][0], out[-1][1] + line[1:].split())
            continue
        out.append((n, line.split()))
    return out


def check_netlist(path, name):
    """AssertionError unless the file holds .subckt NAME of N, R, C and X elements by the rules."""
    subckts = []
    for n, words in elements(path):
        head = words[0]
        if head.startswith("."):
            assert head.lower() in (".subckt", ".ends"), f"{path.name}:{n}: {head}"
            if head.lower() == ".subckt":
                subckts.append(words[1])
            continue
        kind = head[0].upper()
        assert kind in "NRCX", f"{path.name}:{n}: element {head} is not N, R, C or X"
        if kind == "R":
            assert "res_scale" in words[3], f"{path.name}:{n}: {head} without res_scale"
        if kind == "C":
            assert "cap_scale" in words[3], f"{path.name}:{n}: {head} without cap_scale"
        if kind == "N":
            params = {w.split("=")[0].lower() for w in words if "=" in w}
            assert {"l", "nfin", "asej", "adej", "psej", "pdej"} <= params, f"{path.name}:{n}: {head}"
            assert not params & {"m", "w"}, f"{path.name}:{n}: {head} sized by m or w"
            assert words[5] in ("nmos_lvt", "pmos_lvt", "nmos_rvt", "pmos_rvt", "nmos_slvt",
                                "pmos_slvt"), f"{path.name}:{n}: model {words[5]}"
    assert subckts == [name], f"{path.name}: .subckt {subckts}"


@pytest.mark.parametrize("name", LEAVES + LEVELS)
def test_only_transistors_resistors_capacitors_and_instances(name):
    check_netlist(ROOT / "analog" / f"{name}.sp", name)


def test_every_leaf_is_a_cell_and_no_level_above_is():
    config = tomllib.loads((ROOT / "signoff" / "ebb_quad.toml").read_text())
    cells = {c["name"]: c for c in config["cell"]}
    for leaf in LEAVES:
        assert cells[leaf]["schematic"] == f"analog/{leaf}.sp"
    assert not set(LEVELS) & set(cells)


@pytest.mark.parametrize("body", [
    "E1 a vss b vss 2",                                   # a controlled source
    "S1 a b c vss sw",                                    # a switch
    "R1 a b 50",                                          # a resistor without res_scale
    "C1 a vss 1f",                                        # a capacitor without cap_scale
    "Nm1 a b vss vss nmos_lvt l=21n nfin=2",              # no junction areas
    "Nm1 a b vss vss nmos_lvt l=21n nfin=2 m=2 asej=1 adej=1 psej=1 pdej=1",   # sized by m
])
def test_a_slip_in_a_netlist_is_caught(tmp_path, body):
    bad = tmp_path / "bad.sp"
    bad.write_text(f"* a made-up block\n.subckt bad a b c vss\n{body}\n.ends bad\n")
    with pytest.raises(AssertionError):
        check_netlist(bad, "bad")
    good = tmp_path / "good.sp"
    good.write_text("* a made-up block\n.subckt good a b vss\nR1 a b {50*res_scale}\n.ends good\n")
    check_netlist(good, "good")
