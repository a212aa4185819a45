"""The final pass's centre of a threshold run cut by the code range (ebb_train_alu, OpTCentre at
ArgT3; header of ebb_quad_top, step 6) against the logic bench's statement of it
(rtl/tb/logic/bench.py, t3_centre_half_codes): the datapath alone in Icarus
(tests/cases/cut_centre_tb.sv) on known and random runs, the thresholds (the centre // 2) and
OFFA (the centre mod 2) of each slicer; and the statement's own known answers."""

import pathlib
import random
import re
import subprocess
import sys

import pytest

import icarus_build

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl" / "tb" / "logic"))
import bench  # noqa: E402


def pkg_value(name):
    """A 6-bit localparam of ebb_pkg (CutRunH0 .., CutWholeMargin)."""
    text = (ROOT / "rtl" / "ebb_pkg.sv").read_text()
    hit = re.search(rf"localparam\s+logic\s*\[5:0\]\s*{name}\s*=\s*6'd(\d+)\s*;", text)
    assert hit, f"{name} not found in ebb_pkg"
    return int(hit.group(1))


def test_bench_constants_are_the_rtls():
    assert bench.CUT_RUN_HEIGHTS == tuple(pkg_value(f"CutRunH{m}") for m in range(3))
    assert bench.CUT_WHOLE_MARGIN == pkg_value("CutWholeMargin")


def test_centre_known_answers():
    h = (27, 30, 25)
    # uncut runs keep lo + hi; a run cut at both ends too
    assert bench.t3_centre_half_codes([(2, 25), (5, 30), (3, 28), (4, 27), (1, 30), (0, 31)], h) == \
        [27, 35, 31, 31, 31, 31]
    # slicer 0 cut at 0, its partner 3 whole (24 codes): 2 * 20 + 1 - 24; slicer 5 cut at 31,
    # partner 2 whole (26 codes) but its own run 28 codes: 2 * 4 - 1 + 28
    got = bench.t3_centre_half_codes([(0, 20), (5, 30), (3, 28), (2, 25), (0, 25), (4, 31)], h)
    assert got == [17, 35, 31, 27, 25, 35]
    # both runs of a sub-eye cut: the sub-eye's height, held at the partner's and its own run
    got = bench.t3_centre_half_codes([(0, 20), (0, 30), (0, 28), (0, 25), (0, 25), (0, 31)], h)
    assert got == [41 - 27, 61 - 31, 57 - 32, 51 - 27, 51 - 31, 31]
    # the sign: cut at 0 moves the centre down from the middle, cut at 31 up
    lo_cut = bench.t3_centre_half_codes([(0, 22), None, None, (3, 28), None, None], h)[0]
    hi_cut = bench.t3_centre_half_codes([(9, 31), None, None, (3, 28), None, None], h)[0]
    assert lo_cut == 45 - 26 < 22 and hi_cut == 17 + 26 > 40
    # both runs of the low sub-eye cut (slicers 0 and 3), the lane's tallest whole run 21 codes
    # (slicer 1): the height 21 + 3 = 24 instead of 27, held at the partner's run (19 codes) and
    # its own (21)
    got = bench.t3_centre_half_codes([(0, 20), (2, 22), (3, 20), (0, 18), (4, 20), (5, 24)], h)
    assert got[0] == 41 - 24 and got[3] == 37 - 24
    got = bench.t3_centre_half_codes([(0, 20), (2, 22), (3, 20), (0, 18), (4, 20), (5, 24)], h, margin=0)
    assert got[0] == 41 - 21 and got[3] == 37 - 21
    # held to 0 .. 62; no open code gives None
    got = bench.t3_centre_half_codes([(0, 3), None, (29, 31), (1, 30), None, (1, 30)], h)
    assert got == [0, None, 62, 31, None, 31]


@pytest.mark.parametrize("runs", [
    [(0, 20)] * 5,                                      # five runs
    [(3, 2)] + [(0, 20)] * 5,                           # lo above hi
    [(0, 32)] + [(0, 20)] * 5,                          # past the code range
])
def test_centre_garbled_fails(runs):
    with pytest.raises(bench.BenchError):
        bench.t3_centre_half_codes(runs)


def random_runs(rng):
    runs = []
    for _ in range(6):
        kind = rng.random()
        h = rng.randint(8, 32)
        if kind < 0.35:
            runs.append((0, min(31, rng.randint(5, 30))))
        elif kind < 0.7:
            runs.append((max(0, rng.randint(1, 26)), 31))
        elif kind < 0.95:
            lo = rng.randint(1, 31 - min(h, 30))
            runs.append((lo, min(30, lo + h - 1)))
        else:
            runs.append(None)
    return runs


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    out = tmp_path_factory.mktemp("cut_centre")
    vvp = icarus_build.compile_tb(out, "cut_centre_tb")

    def run(cases):
        f = out / "cases.txt"
        lines = []
        for runs in cases:
            found = sum(1 << k for k, r in enumerate(runs) if r is not None)
            ends = []
            for k, r in enumerate(runs):
                # no open code: its registers' edges are not read (a wide run here, which would
                # raise the partner's height if they were)
                ends += list(r) if r is not None else [0, 31 - k]
            lines.append(f"{found:x} {found:x} " + " ".join(str(v) for v in ends))
        f.write_text("\n".join(lines) + "\n")
        sim = subprocess.run(["vvp", "-n", str(vvp), f"+cases={f}"], capture_output=True,
                             text=True, timeout=60)
        assert sim.returncode == 0, sim.stderr
        got = []
        for line in sim.stdout.splitlines():
            if line.startswith("error"):
                raise AssertionError(line)
            if line.startswith("th "):
                v = line.split()
                got.append(([int(x) for x in v[1:7]], int(v[8]), int(v[10])))
        assert len(got) == len(cases), sim.stdout
        return got
    return run


def test_rtl_centre_equals_the_benchs(icarus):
    rng = random.Random(20261221)
    cases = [[(0, 20), (5, 30), (3, 28), (2, 25), (0, 25), (4, 31)],
             [(0, 20), (0, 30), (0, 28), (0, 25), (0, 25), (0, 31)],
             [(0, 3), (2, 29), (29, 31), (1, 30), (3, 28), (1, 30)],
             [(0, 22), (2, 29), (3, 27), None, (3, 28), (1, 30)],
             [(0, 20), (2, 22), (3, 20), (0, 18), (4, 20), (5, 24)],
             [(0, 20), (2, 22), (3, 20), (0, 18), (4, 20), (7, 31)]]
    cases += [random_runs(rng) for _ in range(300)]
    got = icarus(cases)
    for runs, (th, offa, cut) in zip(cases, got):
        want = bench.t3_centre_half_codes(runs)
        want_th = [16 if v is None else v // 2 for v in want]
        want_offa = sum(((v or 0) & 1) << k for k, v in enumerate(want))
        want_cut = int(any(r is not None and (r[0] == 0 or r[1] == 31) for r in runs))
        assert (th, offa, cut) == (want_th, want_offa, want_cut), runs
