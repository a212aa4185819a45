"""The driver bench's deck (benches/driver.sp) holds the reference load as written: its rows
(deemph_off_db, deemph_max_db) are read at the driver pad into 50 ohm to vss with the pad's 200 fF,
the driver's own 50 ohm back-termination beside it (25 ohm in all), and the channel's figures are
printed under names of their own. The checks read the deck's text; a deck with a slip in its load
or in which run feeds the rows must fail them."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "driver.sp"
DRV = ROOT / "analog" / "drv.sp"

REF_LOAD = {("Rref", "pad", "0", "50"), ("Cref", "pad", "0", "{200f*cap_scale}")}
CHANNEL = {("Xch", "pad", "pad_rx", "na", "nb", "0", "channel"),
           ("Rfar", "pad_rx", "0", "{50*res_scale}"),
           ("Rna", "na", "0", "{50*res_scale}"),
           ("Rnb", "nb", "0", "{50*res_scale}")}


def netlist_lines(text):
    """The deck's lines before .control, comments dropped and continuation lines joined."""
    out = []
    for raw in re.split(r"^\.control\s*$", text, maxsplit=1, flags=re.M)[0].splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            out[-1] = out[-1] + " " + line[1:].strip()
            continue
        out.append(line.strip())
    return out


def load_branches(text):
    """{'common': [...], 'if': (condition, [...]), 'else': [...]}: the element lines outside
    and inside the deck's one .if/.else/.endif block, each as a tuple of words."""
    common, branch, cond, parts = [], None, None, {"if": [], "else": []}
    seen = 0
    for line in netlist_lines(text):
        head = line.split()[0].lower()
        if head == ".if":
            assert branch is None, "nested .if"
            cond, branch, seen = line[3:].strip(), "if", seen + 1
            continue
        if head == ".else":
            assert branch == "if", ".else outside .if"
            branch = "else"
            continue
        if head == ".endif":
            assert branch is not None, ".endif outside .if"
            branch = None
            continue
        if head.startswith("."):
            continue
        (common if branch is None else parts[branch]).append(tuple(line.split()))
    assert branch is None, ".if not closed"
    assert seen == 1, f"{seen} .if blocks, not one"
    return {"common": common, "if": (cond, parts["if"]), "else": parts["else"]}


def control_lines(text):
    """The .control section's lines, stripped, comments dropped."""
    parts = re.split(r"^\.control\s*$", text, maxsplit=1, flags=re.M)
    assert len(parts) == 2 and re.search(r"^\.endc\s*$", parts[1], re.M), "no control section"
    body = re.split(r"^\.endc\s*$", parts[1], maxsplit=1, flags=re.M)[0]
    return [l.strip() for l in body.splitlines() if l.strip() and not l.strip().startswith("*")]


def conditions_of(lines, pattern):
    """For each line matching pattern, the conditions it stands under (if/else, innermost last;
    an else branch as 'not COND')."""
    stack, found = [], []
    for line in lines:
        words = line.split()
        if words[0] == "if":
            stack.append(" ".join(words[1:]))
        elif words[0] == "else":
            stack[-1] = "not " + stack[-1]
        elif words[0] == "end":
            stack.pop()
        elif words[0] == "foreach":
            stack.append("foreach " + " ".join(words[1:]))
        if re.search(pattern, line):
            found.append([c for c in stack if not c.startswith("foreach")])
    return found


def check_deck(text, drv_text):
    """AssertionError unless the deck reads its rows into the reference load as written."""
    b = load_branches(text)
    cond, ref = b["if"]
    assert re.fullmatch(r"\(\s*ld\s*==\s*0\s*\)", cond), f".if {cond}: the reference load is ld = 0"
    assert set(ref) == REF_LOAD and len(ref) == len(REF_LOAD), f"reference load {ref}"
    assert set(b["else"]) == CHANNEL and len(b["else"]) == len(CHANNEL), f"channel {b['else']}"
    # only the transmitter touches the pad outside the two loads: no ideal source on it
    on_pad = [e for e in b["common"] if "pad" in e[1:]]
    assert [e[0] for e in on_pad] == ["Xtx"], f"elements on the pad besides the loads: {on_pad}"
    assert on_pad[0][-1] == "tx" and on_pad[0][-5] == "pad", "the pad is not tx's pad port"
    assert re.search(r"^\.param\s+ld=0\s*$", text, re.M), "ld's default is not the reference load"
    # the driver's own back-termination beside the 50 ohm: 25 ohm in all
    rterm = re.search(r"^Rterm\s+pad\s+vss\s+\{(\d+)\*res_scale\}", drv_text, re.M)
    assert rterm, "no back-termination Rterm pad vss in the driver"
    r_ref = float([e for e in ref if e[0] == "Rref"][0][3])
    r_all = 1 / (1 / r_ref + 1 / float(rterm.group(1)))
    assert r_all == pytest.approx(25.0), f"{r_all} ohm in all"
    # the rows' figures come from the reference load's run, the channel's under their own names
    lines = control_lines(text)
    loads = [l for l in lines if l.startswith("alterparam ld=")]
    assert loads == ["alterparam ld=$l"], f"load set by {loads}"
    assert any(re.fullmatch(r"foreach l 0 1", l) for l in lines), "not both loads"
    rules = [(r"^echo deemph_db_code_", "$l = 0"), (r"^set offdb", "$l = 0"),
             (r"^set maxdb", "$l = 0"), (r"^echo deemph_channel_db_code_", "not $l = 0"),
             (r"^set offchdb", "not $l = 0"), (r"^set maxchdb", "not $l = 0")]
    for pattern, cond in rules:
        under = conditions_of(lines, pattern)
        assert len(under) == 1, f"{pattern}: {len(under)} lines"
        assert under[0][:1] == [cond], f"{pattern} under {under[0]}, not {cond}"
    assert conditions_of(lines, r"^set offdb")[0][1:] == ["$k = 0"]
    assert conditions_of(lines, r"^set maxdb")[0][1:] == ["$k = 7"]
    for name, var in [("deemph_off_db", "offdb"), ("deemph_max_db", "maxdb"),
                      ("deemph_off_channel_db", "offchdb"), ("deemph_max_channel_db", "maxchdb")]:
        assert f"echo {name} = ${var}" in lines, f"{name} not echoed from {var}"


def test_the_deck_reads_its_rows_into_the_reference_load():
    check_deck(DECK.read_text(), DRV.read_text())


def test_the_signoff_bench_is_this_deck():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "ebb_quad.toml").read_text())
    bench = [b for b in config["bench"] if b["name"] == "driver"]
    assert len(bench) == 1 and bench[0]["deck"] == "benches/driver.sp"


SLIPS = [
    ("Rref pad 0 50\n", "Rref pad 0 25\n"),                            # 25 ohm alone: 16.7 in all
    ("Cref pad 0 {200f*cap_scale}\n", "Cref pad 0 {100f*cap_scale}\n"),  # half the pad
    ("Cref pad 0 {200f*cap_scale}\n", ""),                             # no pad capacitance
    ("Rref pad 0 50\n", "Rref pad 0 50\nXch pad pad_rx na nb 0 channel\n"),  # channel on the ref
    (".if (ld == 0)", ".if (ld == 1)"),                                # the loads swapped
    (".param ld=0\n", ".param ld=1\n"),                                # default on the channel
    ("Rfar pad_rx 0 {50*res_scale}\n", ""),                            # far end open
    ("Xtx dm0", "Vprobe pad 0 0\nXtx dm0"),                            # an ideal source on the pad
    ("    echo deemph_db_code_$k = $&db\n", ""),                       # no per-code row figure
    ("      set offdb = $&db\n", ""),                                  # the row from no run
    ("      set offchdb = $&db\n", "      set offdb = $&db\n"),        # the row from the channel
    ("      set maxdb = $&db\n", "      set maxchdb = $&db\n"),        # code 7's names swapped
    ("echo deemph_max_db = $maxdb", "echo deemph_max_db = $maxchdb"),  # row echoed from channel
    ("  alterparam ld=$l\n", "  alterparam ld=0\n"),                   # one load for both runs
]


@pytest.mark.parametrize("old,new", SLIPS)
def test_a_slip_in_the_deck_is_caught(old, new):
    text = DECK.read_text()
    assert old in text, f"the slip's anchor {old!r} is not in the deck"
    with pytest.raises(AssertionError):
        check_deck(text.replace(old, new, 1), DRV.read_text())


def test_a_driver_without_its_back_termination_is_caught():
    drv = DRV.read_text()
    assert "Rterm pad vss {50*res_scale}" in drv
    with pytest.raises(AssertionError):
        check_deck(DECK.read_text(), drv.replace("Rterm pad vss {50*res_scale}", "Rterm pad vss {25*res_scale}"))
    with pytest.raises(AssertionError):
        check_deck(DECK.read_text(), drv.replace("Rterm pad vss {50*res_scale}\n", ""))


def test_a_deck_without_its_parts_fails():
    text = DECK.read_text()
    for cut in (re.split(r"^\.control$", text, flags=re.M)[0],          # no control section
                text.replace(".else\n", "", 1),                         # both loads at once
                text.replace(".endif\n", "", 1)):                       # the block not closed
        with pytest.raises(AssertionError):
            check_deck(cut, DRV.read_text())
