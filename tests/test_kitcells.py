"""tools/kitcells.py: C-only netlists of the benches' kit cells, on a made-up cell with a known answer."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import kitcells  # noqa: E402

CASE = ROOT / "tests" / "cases" / "kit" / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"


def build(cell="INVT"):
    subckts = kitcells.read_subckts(CASE.read_text())
    return kitcells.merge(*kitcells.flatten(subckts, cell))


def test_resistors_join_nodes_and_capacitors_add_up():
    devices, caps = build()
    # the NMOS source joins VSS through r9; its gate node joins the input A through the A net
    (n0, d0, g0, s0, b0, m0, l0, f0), (n1, d1, g1, s1, b1, m1, l1, f1) = devices
    assert (d0, g0, s0, b0, m0, f0) == ("Y", "A", "VSS", "VSS", "nmos_rvt", "2")
    assert (d1, g1, s1, b1, m1, f1) == ("Y", "A", "VDD", "VDD", "pmos_rvt", "2")
    assert l0 == "2e-08"
    assert set(caps) == {("A", "VSS"), ("A", "Y"), ("VSS", "Y")}
    assert caps[("A", "VSS")] == pytest.approx(0.3e-15)
    assert caps[("A", "Y")] == pytest.approx(0.05e-15)
    assert caps[("VSS", "Y")] == pytest.approx(0.4e-15)
    # a factor of 2 or a lost capacitor shows in the total
    assert sum(caps.values()) == pytest.approx(0.75e-15)


def test_written_cell_is_a_subckt_of_n_devices(tmp_path, monkeypatch):
    monkeypatch.setattr(kitcells, "OUT", tmp_path)
    n_dev, n_cap = kitcells.write_cell("INVT", CASE.read_text())
    text = (tmp_path / "INVT.sp").read_text()
    assert (n_dev, n_cap) == (2, 3)
    assert ".subckt INVT VSS VDD A Y" in text and ".ends INVT" in text
    assert "NM0 Y A VSS VSS nmos_rvt l=2e-08 nfin=2" in text
    assert " W=" not in text and "$" not in text and "\nr" not in text.lower()


def test_missing_cell_and_kit_fail(tmp_path):
    env = {"PDK_ROOT": str(ROOT / "tests" / "cases" / "kit"), "PATH": "/usr/bin:/bin"}
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "kitcells.py"), "NOCELL"],
                         capture_output=True, text=True, env=env, cwd=tmp_path)
    assert run.returncode != 0 and "no .subckt NOCELL" in run.stderr
    env["PDK_ROOT"] = str(tmp_path / "nokit")
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "kitcells.py"), "INVT"],
                         capture_output=True, text=True, env=env, cwd=tmp_path)
    assert run.returncode != 0 and "missing" in run.stderr


def test_garbled_lines_fail():
    bad = CASE.read_text().replace("c2 2 vss 0.2f", "c2 2 vss zero")
    with pytest.raises(kitcells.KitError):
        kitcells.flatten(kitcells.read_subckts(bad), "INVT")
    bad = CASE.read_text().replace("x_PM_INVT%Y vss Y N_Y PM_INVT%Y", "x_PM_INVT%Y vss Y PM_INVT%Y")
    with pytest.raises(kitcells.KitError):
        kitcells.flatten(kitcells.read_subckts(bad), "INVT")
    with pytest.raises(kitcells.KitError):
        kitcells.flatten(kitcells.read_subckts(CASE.read_text()), "NOCELL")
