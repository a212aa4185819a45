"""The ctle bench's deck (benches/ctle.sp) refuses a pad level outside 0 .. 0.3 V and a peaking
code outside 0 .. 3 in its own control section, before any analysis: ngspice runs the deck with
its blocks replaced by resistor stubs (the refusal is the deck's, not the blocks'), its
`.include` lines taken out as signoff takes them out, and a last `.param` line that sets the
value under test (the last one wins, as signoff's header does)."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ebbquad import spicerun  # noqa: E402

STUBS = """* resistor stubs of the bench's blocks (ports as in analog/ctle.sp, analog/slicer.sp, the kit cell)
.subckt ctle in out pk0 pk1 vdd vss
R1 in out 1k
R2 out vss 1k
R3 pk0 vss 1meg
R4 pk1 vss 1meg
R5 vdd vss 10k
* the inner nodes that the bench's nodeset names (the level loop's vbn_f and vbo)
R6 vdd vbn_f 1meg
R7 vbn_f vbo 1meg
R8 vbo vss 1meg
.ends ctle
.subckt slicer inp inn ck q qb vdd vss
R1 inp vss 1meg
R2 inn vss 1meg
R3 ck vss 1meg
R4 q vss 1k
R5 qb vss 1k
R6 vdd vss 1meg
.ends slicer
.subckt BUFx2_ASAP7_75t_R VSS VDD A Y
R1 A Y 1k
R2 Y VSS 1k
R3 VDD VSS 1meg
.ends BUFx2_ASAP7_75t_R
"""


def run_deck(tmp_path, setting):
    """ngspice on the bench's deck with the stubs and `.param SETTING` last; returns the log."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    text = (ROOT / "benches" / "ctle.sp").read_text()
    body, control = text.split(".control", 1)
    body = re.sub(r"(?im)^\s*\.include\s+.*$", "", body)
    deck = tmp_path / "run.sp"
    deck.write_text(body + STUBS + f".param {setting}\n.control" + control)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(tmp_path)})
    return done.stdout + done.stderr


@pytest.mark.parametrize("setting", ["pad_level=0.35", "pad_level=-0.05"])
def test_the_deck_refuses_a_pad_level_outside_the_pads_range(tmp_path, setting):
    log = run_deck(tmp_path, setting)
    assert "Error: pad_level is not a level from 0 to 0.3 V" in log
    assert spicerun.log_errors(log)                     # the post script then refuses the run
    assert not (tmp_path / "ctle_tran.txt").exists()    # no analysis ran
    assert "pad_level = " not in log


@pytest.mark.parametrize("setting", ["peaking_code=4", "peaking_code=-1", "peaking_code=1.5"])
def test_the_deck_refuses_a_peaking_code_outside_0_to_3(tmp_path, setting):
    log = run_deck(tmp_path, setting)
    assert "Error: peaking_code is not a whole number from 0 to 3" in log
    assert spicerun.log_errors(log)
    assert not (tmp_path / "ctle_tran.txt").exists()


def test_the_deck_takes_the_ends_of_the_range(tmp_path):
    log = run_deck(tmp_path, "pad_level=0.3 peaking_code=3")
    assert "is not a" not in log
    assert re.search(r"(?m)^pad_level = (0\.3|3(\.0+)?e-01)\s*$", log) and re.search(r"(?m)^peaking_code = 3", log)
