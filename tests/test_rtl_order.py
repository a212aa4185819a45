"""The RTL's 8:4 stage against the serialiser it feeds: the order of mux4's inputs, as the
header of analog/mux4.sp states it, and the lines of the top run in Icarus.

The mux4 header says which input leaves first after ck0 rises ("d0 in 0..125 ps after ck0
rises, d1 in 125..250 ps, ..."). The RTL must put symbol 4n+i of fast cycle n on the input
that leaves i-th. The top runs in Icarus (tests/cases/rtl_order_tb.sv): first PRBS7 after
reset, then known mission words; its lines are rebuilt here into symbols and rails and held
against the words (Gray pairs, MSB first), the PRBS7 of ebbquad.stimulus and the post copies
(inverted, one UI late across word boundaries).
"""

import pathlib
import re
import subprocess

import numpy as np
import pytest

import icarus_build

from ebbquad import stimulus

ROOT = pathlib.Path(__file__).resolve().parents[1]
LANES = 8


def mux4_order(text):
    """Inputs of mux4 in the order they leave after ck0 rises, from its header.

    Reads the statement "dI in A..B ps" for I = 0..3 from the comment lines before the
    .subckt line; the windows must be 125 ps each and tile 0..500 ps.
    """
    header = []
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            break
        if line.startswith("*"):
            header.append(line[1:])
    windows = {}
    for m in re.finditer(r"\bd([0-3]) in (\d+)\.\.(\d+) ps", " ".join(header)):
        d, a, b = int(m.group(1)), int(m.group(2)), int(m.group(3))
        windows.setdefault(d, (a, b))
    if sorted(windows) != [0, 1, 2, 3]:
        raise ValueError(f"the header names windows for inputs {sorted(windows)}, not d0..d3")
    spans = sorted(windows.values())
    if spans[0][0] != 0 or any(b - a != 125 for a, b in spans) or \
            any(spans[i][1] != spans[i + 1][0] for i in range(3)) or spans[-1][1] != 500:
        raise ValueError(f"the windows {windows} do not tile 0..500 ps in steps of 125 ps")
    return [d for d, _ in sorted(windows.items(), key=lambda kv: kv[1][0])]


def test_mux4_order_known_answers():
    assert mux4_order((ROOT / "analog" / "mux4.sp").read_text()) == [0, 1, 2, 3]
    swapped = "* d1 in 0..125 ps after ck0 rises, d0 in 125..250 ps, d2 in 250..375 ps, " \
              "d3 in 375..500 ps\n.subckt mux4 d0 d1 d2 d3\n"
    assert mux4_order(swapped) == [1, 0, 2, 3]


@pytest.mark.parametrize("text", [
    "* d0 in 0..125 ps, d1 in 125..250 ps, d2 in 250..375 ps\n.subckt mux4\n",   # d3 missing
    "* d0 in 0..125 ps, d1 in 125..260 ps, d2 in 260..375 ps, d3 in 375..500 ps\n",  # uneven
    "* d0 in 0..125 ps, d1 in 250..375 ps, d2 in 125..250 ps, d3 in 250..375 ps\n",  # overlap
    "",
])
def test_mux4_order_garbled_fails(text):
    with pytest.raises(ValueError):
        mux4_order(text)


@pytest.fixture(scope="module")
def icarus_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("rtl_order")
    vvp = icarus_build.compile_tb(out, "rtl_order_tb")
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120)
    assert sim.returncode == 0, sim.stderr
    lines, words = [], []
    for row in sim.stdout.splitlines():
        f = row.split()
        if f and f[0] == "L":
            lines.append((int(f[1]), int(f[2]), int(f[3], 16)))
        elif f and f[0] == "W":
            words.append((int(f[1]), int(f[2], 16)))
    assert len(lines) > 90 and len(words) >= 24
    return lines, words[:24]


def rebuild(value, order):
    """(rails[lane, rail, stream-in-time-order]) from the 128 lines of one fast cycle."""
    bits = np.array([(value >> b) & 1 for b in range(128)]).reshape(LANES, 4, 4)
    # line 16l + 4r + i drives mux4 input d_i, which leaves in place order.index(i)
    out = np.empty_like(bits)
    for i in range(4):
        out[:, :, order.index(i)] = bits[:, :, i]
    return out


def rails_of_word(word):
    """(msb rail, lsb rail) of the 8 symbols of a 16-bit word: symbol j = bits (2j+1, 2j)."""
    msb = np.array([(word >> (2 * j + 1)) & 1 for j in range(8)])
    lsb_gray = np.array([(word >> (2 * j)) & 1 for j in range(8)])
    levels = stimulus.gray_levels(np.ravel(np.column_stack((msb, lsb_gray))))
    return stimulus.rails(levels)


def test_mission_words_reach_the_lines_in_mux4_order(icarus_run):
    lines, words = icarus_run
    order = mux4_order((ROOT / "analog" / "mux4.sp").read_text())
    by_time = {t: (ck, v) for t, ck, v in lines}
    prev = None
    checked = 0
    for t, wd in words:
        first, second = by_time[t + 750], by_time[t + 1250]
        assert first[0] == 0 and second[0] == 1   # read with the word clock low, then high
        got = np.concatenate((rebuild(first[1], order), rebuild(second[1], order)), axis=2)
        for lane in range(LANES):
            msb, lsb = rails_of_word((wd >> (16 * lane)) & 0xFFFF)
            assert np.array_equal(got[lane, 0], msb)
            assert np.array_equal(got[lane, 1], lsb)
            if prev is not None:
                pm, pl = prev[lane]
                assert np.array_equal(got[lane, 2], stimulus.post_copy(msb, pm[-1]))
                assert np.array_equal(got[lane, 3], stimulus.post_copy(lsb, pl[-1]))
        prev = [rails_of_word((wd >> (16 * lane)) & 0xFFFF) for lane in range(LANES)]
        checked += 1
    assert checked == 24


def test_prbs7_after_reset_is_the_reference(icarus_run):
    lines, words = icarus_run
    order = mux4_order((ROOT / "analog" / "mux4.sp").read_text())
    stop = words[0][0]
    stream = [rebuild(v, order) for t, ck, v in lines if t < stop]
    rails = np.concatenate(stream, axis=2)            # (lane, rail, symbol)
    levels = 2 * rails[:, 0] + rails[:, 1]
    ref = stimulus.prbs7_levels(254)
    # the first fast cycles after the reset's release carry the reset state; the reference's
    # first symbol follows, and every lane sends it
    start = next(k for k in range(0, 16) if np.array_equal(levels[0, k:k + 64], ref[:64]))
    assert start % 4 == 0
    n = levels.shape[1] - start
    assert n >= 127
    for lane in range(LANES):
        assert np.array_equal(levels[lane, start:], ref[:n])
        post_m = rails[lane, 2, start + 1:]
        assert np.array_equal(post_m, 1 - rails[lane, 0, start:-1])
        assert np.array_equal(rails[lane, 3, start + 1:], 1 - rails[lane, 1, start:-1])
