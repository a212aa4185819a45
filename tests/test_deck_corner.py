"""Every deck of the project's own that runs beside signoff's (the characterisation's parts, the
lane's threshold path and segments, the mismatch bench's decks) runs at the corner of the header
it includes: built from a header of distinctive values (tests/cases/corner_header_distinct.sp:
vdd 0.665 V, res_scale 1.2, cap_scale 0.9, 105 C, ...), no line after the header sets a corner
parameter or the temperature again, and a tiny ngspice run of each deck's parameter section
(tests/deck_corner.py) holds the header's values and each DC supply at the header's vdd.

signoff restates the corner after `.endc` in the run.sp that it writes (docs/conventions.md,
"Parameters"); a deck written from $SIGNOFF_HEADER has no such lines and would run another
corner, silently, if a default came after the header. The checker is tried first on own decks with known answers."""

import importlib.util
import re
import shutil
import sys
from pathlib import Path

import pytest

from ebbquad import spicerun
from model import characterise as ch, ctle_levels as cl
from model.characterise import crosstalk as ch_x, kick as ch_kick, step as ch_step, tx as ch_tx

import deck_corner as dc

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
HEADER = CASES / "corner_header_distinct.sp"
VDD = 0.665                          # the header's vdd, as signoff gives it in SIGNOFF_VDD
LEAVES = ("mux4", "s2d", "predrv", "drv", "wckbuf", "pi", "ckdrv", "ctle", "vladder", "vsel", "slicer")

def _bench(name):
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location(f"corner_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(autouse=True)
def _one_thread(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)


def test_ngspice_is_there():
    # the checks below run ngspice and fail without it; this one says why
    assert shutil.which("ngspice"), "ngspice is not on PATH: the decks' corners can't be checked"


# ---- the checker on known answers ---------------------------------------------------------

def test_header_of_distinct_values_is_read_and_is_no_default():
    want = dc.header_values(HEADER)
    assert want == {"vdd": 0.665, "res_scale": 1.2, "cap_scale": 0.9, "wire_local": 1.7e-16,
                    "wire_clk": 1.3e-15, "wire_wck_scale": 1.1, "vt_sigma_1fin": 0.017, "temp": 105.0}
    defaults = {"vdd": 0.7, "res_scale": 1.0, "cap_scale": 1.0, "wire_local": 0.15e-15, "wire_clk": 1e-15,
                "wire_wck_scale": 1.0, "temp": 27.0}
    assert all(want[k] != v for k, v in defaults.items())
    with pytest.raises(dc.DeckError, match="no .temp"):
        dc.header_values(CASES / "corner_header_missing_temp.sp")


def test_checker_passes_a_deck_at_its_corner(tmp_path):
    got = dc.values_in_force(CASES / "corner_deck_good.sp", tmp_path)
    assert got["vdd"] == pytest.approx(0.665) and got["res_scale"] == pytest.approx(1.2)
    assert got["cap_scale"] == pytest.approx(0.9) and got["temp"] == pytest.approx(105, abs=1e-3)
    assert got["supply:vdd_rx"] == pytest.approx(0.665)
    assert dc.corner_misses(CASES / "corner_deck_good.sp", HEADER, tmp_path) == []


def test_checker_finds_defaults_after_the_header(tmp_path):
    deck = CASES / "corner_deck_defaults_after.sp"
    lines = [line for _, line in dc.overrides_after_header(deck, HEADER)]
    assert lines == [".param res_scale=1 cap_scale={1}", ".temp 27"]
    got = dc.values_in_force(deck, tmp_path)
    assert got["res_scale"] == pytest.approx(1.0) and got["cap_scale"] == pytest.approx(1.0)
    assert got["temp"] == pytest.approx(27, abs=1e-3) and got["vdd"] == pytest.approx(0.665)
    misses = dc.corner_misses(deck, HEADER, tmp_path)
    assert any(m.startswith("res_scale = 1 in force") for m in misses)
    assert any(m.startswith("temp = 27 in force") for m in misses)


def test_checker_finds_defaults_in_a_cell_file_after_the_header(tmp_path):
    deck = CASES / "corner_deck_cells_after.sp"
    found = dc.overrides_after_header(deck, HEADER)
    assert [(p.name, line) for p, line in found] == [("corner_cells_defaults.sp", ".param vdd=0.7 res_scale=1")]
    got = dc.values_in_force(deck, tmp_path)
    assert got["vdd"] == pytest.approx(0.7) and got["supply:vdd_rx"] == pytest.approx(0.7)


def test_checker_finds_a_supply_written_as_the_default_number(tmp_path):
    misses = dc.corner_misses(CASES / "corner_deck_literal_supply.sp", HEADER, tmp_path)
    assert misses == ["supply:vdd_wck = 0.7 in force, the header's 0.665"]


def test_checker_reports_a_temperature_option(tmp_path):
    # the text reading reports the option; ngspice 45 keeps the header's .temp over it (this
    # run), which the run's reading shows: the line is reported all the same
    deck = CASES / "corner_deck_tnom.sp"
    assert [line for _, line in dc.overrides_after_header(deck, HEADER)] == [".options temp=27"]
    assert dc.values_in_force(deck, tmp_path)["temp"] == pytest.approx(105, abs=1e-3)
    assert dc.corner_misses(deck, HEADER, tmp_path) == ["corner_deck_tnom.sp: .options temp=27"]


def test_checker_refuses_a_deck_without_the_header_and_a_garbled_log(tmp_path):
    with pytest.raises(dc.DeckError, match="0 times"):
        dc.overrides_after_header(CASES / "corner_deck_no_header.sp", HEADER)
    names = dc.CORNER_PARAMS + ("temp",)
    with pytest.raises(dc.DeckError, match="not a number"):
        dc.read_probes((CASES / "corner_probe_log_garbled.txt").read_text(), names)
    with pytest.raises(dc.DeckError, match="missing"):
        dc.read_probes("corner_probe temp 79\n", names)
    with pytest.raises(dc.DeckError, match="twice"):
        dc.read_probes("corner_probe temp 79\ncorner_probe temp 79\n", ("temp",))
    assert dc.read_probes("corner_probe temp 79\n", ("temp",)) == {"temp": 105.0}


def test_checker_refuses_a_deck_without_a_supply(tmp_path):
    deck = tmp_path / "nosupply.sp"
    deck.write_text(f".include {HEADER}\nR1 a 0 1k\n.end\n")
    with pytest.raises(dc.DeckError, match="no DC source on a supply"):
        dc.values_in_force(deck, tmp_path / "run")


def test_a_failed_run_is_no_pass(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text(f".include {HEADER}\n.include {tmp_path / 'absent.sp'}\nVdd vdd 0 {{vdd}}\n.end\n")
    with pytest.raises((spicerun.SpiceError, dc.DeckError)):
        dc.corner_misses(deck, HEADER, tmp_path / "run")


# ---- the project's decks -------------------------------------------------------------------

def _cells(folder):
    """The leaf cells as signoff's netlist holds them (the committed analog/*.sp, in one file)."""
    path = folder / "cells.spice"
    path.write_text("\n".join((ROOT / "analog" / f"{b}.sp").read_text() for b in LEAVES))
    return path


def _cal():
    return {"vdd": VDD, "vl": [0.30, 0.25, 0.20, 0.15, 0.10], "ptail": [0.1] * 5, "vbp": 0.3, "iref": 0.44,
            "tail_on": 0.3, "i_rail": (4e-3, 2e-3), "rl": 25.0, "rfar": 50.0, "res_scale": 1.2,
            "cap_scale": 0.9, "r_chan": 3.5}


LANE_CODES = {"msb": 2, "lsb": 3, "deemph": 2, "pi": 5, "thresholds": [16, 3, 31, 0, 17, 8],
              "peaking": 2, "iref_a": 100e-6, "ibias_a": 25e-6}


def _characterise_decks(folder, netlist):
    c = ch.nominal_codes()
    yield "tx_calibration", ch.tx_calibration_deck(folder, HEADER, netlist, VDD, 1e-4)[0]
    yield "tx_table", ch_tx.tx_table_deck(folder, HEADER, netlist, VDD, 2, 1, 4, 1e-4, 3.5, _cal(), [(2, 2)])[0]
    yield "tx_step", ch_step.step_deck(folder, HEADER, netlist, VDD, c, _cal())[0]
    yield "tx_step_op", ch_step.step_deck(folder, HEADER, netlist, VDD, c, _cal(), start="op", name="tx_step_op")[0]
    yield "xtalk", ch_x.xtalk_deck(folder, HEADER, netlist, VDD, c, _cal())[0]
    yield "ladder", ch.ladder_deck(folder, HEADER, netlist, [16] * 6)[0]
    yield "vsel", ch.vsel_deck(folder, HEADER, netlist, VDD)[0]
    yield "aperture", ch.aperture_deck(folder, HEADER, netlist, VDD, ch.aperture_plan(), {"ck": 0.0, "ckb": 0.0})[0]
    yield "aperture_q_loads", ch.aperture_deck(folder, HEADER, netlist, VDD, ch.aperture_plan(),
                                               {"ck": 0.0, "ckb": 0.0}, name="aperture_q", q_loads=True)[0]
    yield "pi", ch.pi_deck(folder, HEADER, netlist, VDD, 25e-6, ch.pi_schedule(sequence=[0, 1, 16, 17]))[0]
    yield "ctle", ch.ctle_deck(folder, HEADER, netlist, VDD)[0]
    yield "ctle_code", ch.ctle_deck(folder, HEADER, netlist, VDD, code=1, nodes={})[0]
    yield "ctle_homotopy", ch.ctle_deck(folder, HEADER, netlist, VDD, name="ctle_h", homotopy=True)[0]
    yield "ctle_levels", cl.level_deck(folder, HEADER, netlist, VDD, 3, {"slin": 0.19})[0]
    for clocked in (True, False):
        yield f"kick_{'clocked' if clocked else 'reset'}", ch_kick.kick_deck(
            folder, HEADER, netlist, VDD, [0.05, 0.12, 0.19, 0.26], 1.2, clocked)[0]


def _lane_decks(folder, netlist):
    lane = _bench("lane")
    yield "lane_threshold", lane.threshold_deck(folder, LANE_CODES, str(HEADER), str(netlist))[0]
    _, segments = lane.segment_plan(LANE_CODES["deemph"])
    for seg in segments:
        yield f"lane_segment_{seg['name']}", lane.write_deck(folder, f"seg_{seg['name']}", LANE_CODES, seg,
                                                             str(HEADER), str(netlist), lane.LANE_FILES,
                                                             True, VDD)[0]
    _, (single,) = lane.single_plan(LANE_CODES["deemph"])
    yield "lane_single", lane.write_deck(folder, "lane_single", LANE_CODES, single, str(HEADER), str(netlist),
                                         lane.LANE_FILES, False, VDD)[0]


def _mismatch_decks(folder, netlist):
    from ebbquad import mismatch as mm
    bench = _bench("mismatch")
    cells = bench.blocks(netlist.read_text())
    values = mm.draw("s01", bench.instance_devices(cells), 0.017)
    cells_file = folder / "cells_s01.sp"
    cells_file.write_text(bench.seed_cells(cells, "s01", values))
    pi = folder / "mismatch_pi.sp"
    pi.write_text(bench.pi_deck(str(HEADER), str(cells_file), "s01", VDD)[0])
    yield "mismatch_pi", pi
    offset = folder / "mismatch_offset.sp"
    offset.write_text(bench.offset_deck(str(HEADER), str(cells_file), "s01", VDD,
                                        {k: 0.1 + k / 100 for k in range(6)}, "d.txt"))
    yield "mismatch_offset", offset
    ctle = folder / "mismatch_ctle.sp"
    ctle.write_text(bench.ctle_deck(str(HEADER), str(cells_file), "s01", VDD))
    yield "mismatch_ctle", ctle


SOURCES = {"characterise": _characterise_decks, "lane": _lane_decks, "mismatch": _mismatch_decks}
EXPECTED = {"characterise": 16, "lane": 4, "mismatch": 3}


@pytest.mark.parametrize("source", sorted(SOURCES))
def test_project_decks_run_at_the_headers_corner(tmp_path, source):
    decks = list(SOURCES[source](tmp_path, _cells(tmp_path)))
    assert len(decks) == EXPECTED[source]
    want = dc.header_values(HEADER)
    failures = {}
    for name, deck in decks:
        text = Path(deck).read_text()
        assert re.search(rf"(?m)^\.include {re.escape(str(HEADER))}$", text), f"{name}: no include of the header"
        misses = dc.corner_misses(deck, HEADER, tmp_path / f"corner_{name}")
        got = dc.values_in_force(deck, tmp_path / f"corner_{name}")
        assert any(k.startswith("supply:") for k in got), name
        assert got["temp"] == pytest.approx(want["temp"], abs=1e-3), name
        if misses:
            failures[name] = misses
    assert failures == {}


# the functions that write a deck from the header, each covered by a deck above
COVERED = {"model/characterise/tx.py": {"tx_calibration_deck", "tx_table_deck"},
           "model/characterise/step.py": {"step_deck"}, "model/characterise/crosstalk.py": {"xtalk_deck"},
           "model/characterise/ladder_taps.py": {"ladder_deck"}, "model/characterise/vsel.py": {"vsel_deck"},
           "model/characterise/slicer.py": {"aperture_deck"}, "model/characterise/pi.py": {"pi_deck"},
           "model/characterise/ctle.py": {"ctle_deck"}, "model/characterise/kick.py": {"kick_deck"}, "model/ctle_levels.py": {"level_deck"},
           "model/characterise/common.py": {"_deck_head"},
           "benches/lane_deck.py": {"threshold_deck", "write_deck"}, "benches/mismatch.py": {"pi_deck", "offset_deck", "ctle_deck"}}


def header_writers(path):
    """The functions of a Python file that call _deck_head or write `.include {header}`."""
    import ast
    tree = ast.parse(path.read_text(), filename=str(path))
    found = set()
    for fn in ast.walk(tree):
        if not isinstance(fn, (ast.FunctionDef, ast.AsyncFunctionDef)):
            continue
        for node in ast.walk(fn):
            calls = isinstance(node, ast.Call) and getattr(node.func, "id", None) == "_deck_head"
            text = ast.unparse(node) if isinstance(node, ast.JoinedStr) else ""
            if calls or re.search(r"\.include \{header\}", text):
                found.add(fn.name)
    return found


def test_every_deck_written_from_the_header_is_covered():
    files = sorted(p for d in ("model", "benches", "tools", "ebbquad") for p in (ROOT / d).rglob("*.py"))
    writers = {str(p.relative_to(ROOT)): header_writers(p) for p in files}
    writers = {k: v for k, v in writers.items() if v}
    assert writers == COVERED
