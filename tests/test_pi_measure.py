"""Tests of ebbquad.pi_measure and benches/pi_post.py on synthetic runs of the pi bench.

The synthetic run is built here: piecewise-linear waveforms of wi, ck, ckb, the code bits and
the WCK supply current on the schedule of benches/pi.sp, sampled at their corners (so linear
interpolation between samples is exact), with each code's delay of ck chosen by the test. Its
answers are worked out by hand from those delays. tests/cases/pi_* hold the small bad inputs.
"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

from ebbquad import codes, pi_measure as pm

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
import pi_post  # noqa: E402

VDD = 0.7
P = 250e-12
LSB = P / 64
EDGE = 20e-12
T1 = 3.8e-9                   # the schedule of benches/pi.sp (test_deck_writes_what_the_post_reads)
SHORT = 503.90625e-12
LONG = 1503.90625e-12
D0 = 113e-12                  # delay of ck at code 0
I_WCK = -300e-6               # WCK supply current (ngspice's sign: the source delivers)


def ideal_phase(perturb_lsb=None):
    """Unwrapped phase (s) of ck after wi for dwells 0..64: D0 + n*LSB (+ perturbations in LSB)."""
    phase = D0 + LSB * np.arange(pm.DWELLS, dtype=float)
    for n, e in (perturb_lsb or {}).items():
        phase[n] += e * LSB
    return phase


def _ramp_points(times, levels, low, high, edge=EDGE):
    """Corners (t, v) of a 0/1 sequence that holds levels[k] after times[k] (50 % points)."""
    pts = [(0.0, low + (high - low) * levels[0])]
    for tk, before, after in zip(times[1:], levels[:-1], levels[1:]):
        if before == after:
            continue
        pts.append((tk - edge / 2, low + (high - low) * before))
        pts.append((tk + edge / 2, low + (high - low) * after))
    return pts


def _clock_points(rises, falls):
    """Corners of a 0..VDD clock with rising 50 % points `rises` and falling ones `falls`."""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    times = [0.0] + [t for t, _ in events]
    levels = [0] + [lv for _, lv in events]
    return _ramp_points(times, levels, 0.0, VDD)


def _bit_level(bit, code):
    s0, s1, t = codes.pi_bits(code)
    return {"s0": s0, "s1": s1}[bit] if bit in ("s0", "s1") else t[int(bit[1:])]


def synthetic(phase=None, t1=T1, short=SHORT, long=LONG, early_error_lsb=None, first_error_lsb=3.0,
              bit_shift=None, end_cut=None, dense=None):
    """(t, waves) of a synthetic run (dense: a time step in s added to the corners' grid, so that
    every ramp holds several points and the post script's cubic reading of a crossing, which
    needs four points on the ramp, is exact too). phase: unwrapped ck delay (s) for each dwell 0..64.

    ck rises at wi's rise + the phase of the dwell that the rise falls in; before the last two
    periods of each dwell the edge is off by first_error_lsb (unsettled, must be left out); in
    the period before the last (T_(n+1) - 2P .. T_(n+1) - P) by early_error_lsb[n] for the
    dwells n given. ck falls half a period after it rises, plus
    2 LSB at odd codes (so its falling edges step by 3 and -1 LSB); ckb rises half a period
    after ck. bit_shift = {bit: (n, s)} moves that bit's change at T_n by s; end_cut cuts the
    data at that time (a run that stopped short).
    """
    phase = ideal_phase() if phase is None else np.asarray(phase)
    times = pm.change_times(t1, short, long)
    end = times[-1]
    wi_rise = 112.5e-12 + P * np.arange(int(end / P) + 2)

    def dwell_of(t):
        return int(np.clip(np.searchsorted(times[1:-1], t, side="right"), 0, pm.DWELLS - 1))

    ck_r, ck_f = [], []
    for w in wi_rise:
        n = dwell_of(w + phase[dwell_of(w)])
        r = w + phase[n]
        to_end = times[n + 1] - r
        if n > 0 and to_end - first_error_lsb * LSB > 2 * P:
            r += first_error_lsb * LSB
        elif n > 0 and to_end > P and early_error_lsb and n in early_error_lsb:
            r += early_error_lsb[n] * LSB
        ck_r.append(r)
        ck_f.append(r + P / 2 + 2 * LSB * (pm.SEQUENCE[n] % 2))
    ck_r, ck_f = np.array(ck_r), np.array(ck_f)
    waves_pts = {
        "wi": _clock_points(wi_rise, wi_rise + P / 2),
        "ck": _clock_points(ck_r, ck_f),
        "ckb": _clock_points(ck_r + P / 2, ck_r + P),
    }
    for bit in pm.BITS:
        levels = [_bit_level(bit, code) for code in pm.SEQUENCE]
        changes = list(times[:-1])
        if bit_shift and bit in bit_shift:
            n, shift = bit_shift[bit]
            changes[n] += shift
        waves_pts[bit] = _ramp_points(changes, levels, 0.0, VDD)
    grid = np.unique(np.round(np.concatenate([[0.0, end]] + [np.array(p)[:, 0] for p in waves_pts.values()]), 18))
    if dense:
        grid = np.unique(np.concatenate([grid, np.round(np.arange(0.0, end, dense), 18)]))
    grid = grid[(grid >= 0) & (grid <= (end if end_cut is None else end_cut))]
    waves = {}
    for name, pts in waves_pts.items():
        pts = np.array(pts)
        assert np.all(np.diff(pts[:, 0]) > 0), name
        waves[name] = np.interp(grid, pts[:, 0], pts[:, 1])
    waves["i_wck"] = np.full(grid.size, I_WCK)
    return grid, waves


def write_run(folder, t, waves, stop=None, log="ngspice run\nNo. of Data Rows : 1\n"):
    """A run folder as signoff leaves it: run.sp (its tran line), run.log and pi_wave.txt."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stop = t[-1] if stop is None else stop
    (folder / "run.sp").write_text(f"* pi bench\n.control\ntran 1p {stop * 1e12:.4f}p 0 2p\n"
                                   "wrdata pi_wave.txt v(wi)\n.endc\n.end\n")
    (folder / "run.log").write_text(log)
    names = pi_post.NAMES
    header = " ".join(f"time {v}" for v in pi_post.VECTORS)
    cols = []
    for name in names:
        cols += [t, waves[name]]
    np.savetxt(folder / "pi_wave.txt", np.column_stack(cols), fmt="%.12e", header=header, comments="")
    return folder


def run_post(folder, capsys, vdd=VDD):
    code = pi_post.main(["--dir", str(folder), "--vdd", str(vdd)])
    out = capsys.readouterr()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", out.out, re.MULTILINE))
    return code, {k: float(v) for k, v in figures.items()}, out


# ---- the small functions -------------------------------------------------------------------

def test_wrap_into_half_periods():
    x = np.array([0.0, 100e-12, 124e-12, 126e-12, 250e-12, -126e-12, -125e-12, 375e-12])
    want = np.array([0.0, 100e-12, 124e-12, -124e-12, 0.0, 124e-12, 125e-12, 125e-12])
    assert np.allclose(pm.wrap(x, P), want, atol=1e-18)


def test_dnl_picks_the_worst_in_either_order():
    s = np.array([1.0, 1.5, 0.9, 1.2, 0.3]) * LSB     # |s-1|: 0, 0.5, 0.1, 0.2, 0.7
    assert pm.dnl(s, LSB) == (pytest.approx(0.7), 4)
    assert pm.dnl(s[::-1], LSB) == (pytest.approx(0.7), 0)
    big = np.array([1.8, 1.0, 0.1]) * LSB             # 0.8 high against 0.9 low: the low one
    assert pm.dnl(big, LSB) == (pytest.approx(0.9), 2)
    assert pm.dnl(big[::-1], LSB) == (pytest.approx(0.9), 0)


def test_nonmonotonic_counts_zero_and_negative_steps():
    s = np.array([1.0, 0.0, -0.2, 0.01, 2.0]) * LSB
    assert pm.nonmonotonic(s) == 2
    assert pm.nonmonotonic(s[::-1]) == 2


def test_steps_wrap_63_to_0_over_the_period():
    d = np.mod(ideal_phase(), P)          # crosses the period near code 35 and wraps at the end
    d[-1] = d[0]
    s = pm.steps(d, P)
    assert s.shape == (64,)
    assert np.allclose(s, LSB, atol=1e-18)
    with pytest.raises(pm.PiMeasureError):
        pm.steps(d[:-1], P)


def test_expected_bits_follow_the_code_map():
    assert pm.expected_bit_edges("t0") == ([1, 17, 33, 49], [16, 32, 48, 64])
    assert pm.expected_bit_edges("t14") == ([15, 31, 47, 63], [16, 32, 48, 64])
    assert pm.expected_bit_edges("s0") == ([16, 48], [32, 64])
    assert pm.expected_bit_edges("s1") == ([32], [64])
    with pytest.raises(pm.PiMeasureError):
        pm.expected_bit_edges("x3")


def test_change_times_hold_long_dwells_at_quadrant_entries():
    times = pm.change_times(T1, SHORT, LONG)
    assert times.shape == (66,)
    assert times[1] == pytest.approx(T1)
    assert times[16] == pytest.approx(T1 + 15 * SHORT)
    assert times[17] == pytest.approx(T1 + 15 * SHORT + LONG)
    assert times[65] == pytest.approx(T1 + 60 * SHORT + 4 * LONG)
    assert [n for n in range(65) if pm.LONG[n]] == [16, 32, 48, 64]


# ---- analyse on synthetic runs ---------------------------------------------------------------

def test_ideal_run_gives_zero_dnl_and_the_delays():
    t, w = synthetic()
    f = pm.analyse(t, w, VDD)
    assert f["lsb_ps"] == pytest.approx(3.90625, abs=1e-9)
    assert f["dnl_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert f["nonmonotonic_steps"] == 0
    assert f["period_sum_ps"] == pytest.approx(250.0, abs=1e-6)
    assert f["delay_code0_ps"] == pytest.approx(113.0, abs=1e-6)
    assert f["phase_ps_c32"] == pytest.approx(113.0 + 32 * 3.90625, abs=1e-6)
    assert f["phase_ps_c48"] == pytest.approx(113.0 + 48 * 3.90625 - 250.0, abs=1e-6)
    assert f["code0_repeat_ps"] == pytest.approx(0.0, abs=1e-6)
    assert f["ckb_skew_ps"] == pytest.approx(0.0, abs=1e-6)
    assert f["wck_power_uw"] == pytest.approx(210.0, rel=1e-9)
    assert f["dwell_short_ps"] == pytest.approx(503.90625, abs=1e-6)
    assert f["dwell_long_ps"] == pytest.approx(1503.90625, abs=1e-6)
    assert f["first_change_ns"] == pytest.approx(T1 * 1e9, abs=1e-9)


def test_known_dnl_with_the_wrap_step_the_worst():
    # delay(62) - 0.6 LSB, delay(63) - 0.7 LSB: steps 61 = 0.4, 62 = 0.9, 63 (63 -> 0) = 1.7 LSB;
    # delay(10) + 0.45 LSB: steps 9 = 1.45, 10 = 0.55 LSB. Worst |DNL|: 0.7 at step 63.
    phase = ideal_phase({62: -0.6, 63: -0.7, 10: 0.45})
    f = pm.analyse(*synthetic(phase), VDD)
    assert f["dnl_lsb"] == pytest.approx(0.7, abs=1e-6)
    assert f["worst_step"] == 63
    assert f["nonmonotonic_steps"] == 0
    assert f["step_min_ps"] == pytest.approx(0.4 * 3.90625, abs=1e-6)
    assert f["step_max_ps"] == pytest.approx(1.7 * 3.90625, abs=1e-6)
    assert f["inl_lsb"] == pytest.approx(0.7, abs=1e-6)
    assert f["period_sum_ps"] == pytest.approx(250.0, abs=1e-6)


def test_a_step_backwards_is_counted():
    # delay(20) + 1.3 LSB, delay(21) + 0.1 LSB: steps 19 = 2.3, 20 = -0.2 (backwards), 21 = 0.9 LSB:
    # DNL 1.3 at step 19, one step <= 0
    f = pm.analyse(*synthetic(ideal_phase({20: 1.3, 21: 0.1})), VDD)
    assert f["nonmonotonic_steps"] == 1
    assert f["dnl_lsb"] == pytest.approx(1.3, abs=1e-6)
    assert f["worst_step"] == 19
    assert f["step_min_ps"] == pytest.approx(-0.2 * 3.90625, abs=1e-6)


def test_falling_or_swapped_edges_would_show():
    # the figures come from ck's rising edges after wi's: ck's falling edges here step by 3 and
    # -1 LSB (DNL 2, 32 steps back); wi's edges after ck's step by -1 LSB (all 64 back).
    # (No unsettled periods and no settling check here: a synthetic falling edge carries its
    # rise's code into the next dwell.)
    t, w = synthetic(first_error_lsb=0.0)
    assert pm.analyse(t, w, VDD)["dnl_lsb"] < 1e-6
    g = pm.analyse(t, dict(w, ck=VDD - w["ck"]), VDD, settle_check=np.inf)
    assert g["dnl_lsb"] == pytest.approx(2.0, abs=1e-6) and g["nonmonotonic_steps"] == 32
    delays, _, _ = pm.dwell_delays(pm.crossings(t, w["ck"], VDD / 2), pm.crossings(t, w["wi"], VDD / 2),
                                   pm.change_times(T1, SHORT, LONG), P)
    back = pm.steps(np.mod(-delays, P), P)
    assert pm.nonmonotonic(back) == 64 and pm.dnl(back, LSB)[0] == pytest.approx(2.0, abs=1e-6)


def test_unsettled_periods_are_left_out_and_checked():
    # every period before the last two of a dwell is 3 LSB off (left out); a move of 0.05 or
    # 0.2 LSB in the period before the measured one passes, 0.3 LSB fails as not settled
    f = pm.analyse(*synthetic(early_error_lsb={5: 0.05}), VDD)
    assert f["dnl_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert f["settle_check_lsb"] == pytest.approx(0.05, abs=1e-6)
    assert f["settle_step_lsb"] == pytest.approx(0.05, abs=1e-6)
    f = pm.analyse(*synthetic(early_error_lsb={5: 0.2, 6: 0.15}), VDD)
    assert f["settle_check_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert f["settle_step_lsb"] == pytest.approx(0.2, abs=1e-6)    # 4 -> 5: 0 against 0.2
    with pytest.raises(pm.PiMeasureError, match="not settled"):
        pm.analyse(*synthetic(early_error_lsb={40: 0.3}), VDD)


def test_schedule_is_read_from_the_bits_and_checked():
    t, w = synthetic(t1=2.5e-9, short=600e-12, long=1.2e-9)
    assert pm.schedule_from_bits(t, {b: w[b] for b in pm.BITS}, VDD) == (
        pytest.approx(2.5e-9, abs=1e-15), pytest.approx(600e-12, abs=1e-16), pytest.approx(1.2e-9, abs=1e-16))
    assert pm.analyse(t, w, VDD)["dnl_lsb"] == pytest.approx(0.0, abs=1e-6)
    t, w = synthetic(bit_shift={"t7": (24, 10e-12)})
    with pytest.raises(pm.PiMeasureError, match="t7"):
        pm.analyse(t, w, VDD)


def test_a_run_cut_short_fails():
    t, w = synthetic(end_cut=39.5e-9)          # inside the last dwell: every bit edge is there
    with pytest.raises(pm.PiMeasureError, match="end"):
        pm.analyse(t, w, VDD)
    t, w = synthetic(end_cut=30e-9)            # bit edges missing
    with pytest.raises(pm.PiMeasureError, match="stopped early"):
        pm.analyse(t, w, VDD)


# ---- the post script: figures, and exit 1 with no figure ------------------------------------

def test_post_prints_the_figures(tmp_path, capsys):
    phase = ideal_phase({62: -0.6, 63: -0.7, 10: 0.45})
    folder = write_run(tmp_path / "run", *synthetic(phase, dense=2e-12))
    code, figures, out = run_post(folder, capsys)
    assert code == 0, out.err
    assert figures["dnl_lsb"] == pytest.approx(0.7, abs=1e-5)
    assert figures["nonmonotonic_steps"] == 0
    assert figures["worst_step"] == 63
    assert (folder / "pi_summary.json").is_file()


def _no_figure(code, figures, out):
    assert code == 1
    assert figures == {}
    assert "pi_post:" in out.err


def test_post_fails_on_a_run_stopped_short(tmp_path, capsys):
    # the data end at 38.5 ns where the deck's tran asks for the whole sweep
    t, w = synthetic(end_cut=38.5e-9)
    folder = write_run(tmp_path / "run", t, w, stop=pm.change_times(T1, SHORT, LONG)[-1])
    _no_figure(*run_post(folder, capsys))


def test_post_fails_on_an_error_in_the_log(tmp_path, capsys):
    folder = write_run(tmp_path / "run", *synthetic(), log="Error: timestep too small\n")
    _no_figure(*run_post(folder, capsys))


@pytest.mark.parametrize("case", ["pi_wave_garbled.txt", "pi_wave_truncated.txt", "pi_wave_empty.txt", "pi_wave_flat.txt",
                                  "pi_wave_columns.txt"])
def test_post_fails_on_bad_data(tmp_path, capsys, case):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text((CASES / "pi_run.sp").read_text())
    (folder / "pi_wave.txt").write_text((CASES / case).read_text())
    _no_figure(*run_post(folder, capsys))


def test_post_fails_without_data_or_folder(tmp_path, capsys, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text((CASES / "pi_run.sp").read_text())
    _no_figure(*run_post(folder, capsys))                       # no pi_wave.txt
    _no_figure(*run_post(tmp_path / "nowhere", capsys))          # no folder
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = pi_post.main(["--vdd", "0.7"])
    out = capsys.readouterr()
    assert code == 1 and " = " not in out.out


def test_post_needs_one_tran_line():
    assert pi_post.tran_stop((CASES / "pi_run.sp").read_text()) == pytest.approx(50e-9)
    with pytest.raises(pm.PiMeasureError):
        pi_post.tran_stop("* no analysis\n.end\n")
    assert pi_post.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert pi_post.spice_number("750p") == pytest.approx(750e-12)


# ---- the deck and the measurement agree ------------------------------------------------------

def test_deck_writes_what_the_post_reads():
    deck = (ROOT / "benches" / "pi.sp").read_text()
    wrdata = re.findall(r"(?im)^\s*wrdata\s+(\S+)\s+(.*)$", deck)
    assert wrdata == [(pi_post.WAVEFORM, " ".join(pi_post.VECTORS))]
    assert not re.search(r"(?im)^\s*linearize", deck)
    t1, short, long = (pi_post.spice_number(re.search(rf"{name}=(\S+)", deck)[1])
                       for name in ("pi_t1", "pi_short", "pi_long"))
    assert (t1, short, long) == (pytest.approx(T1), pytest.approx(SHORT), pytest.approx(LONG))
    assert pi_post.tran_stop(deck) == pytest.approx(pm.change_times(t1, short, long)[-1], abs=1e-15)
    # the change follows ck's phase: a dwell is a whole number of periods and one LSB
    for dwell in (short, long):
        assert (dwell - LSB) / P == pytest.approx(round((dwell - LSB) / P), abs=1e-9)
        assert dwell - P >= pm.MIN_SETTLE_S
    assert re.search(r"(?im)^\s*tran\s+\S+\s+\S+\s+0\s+3\.90625p\s*$", deck)  # steps of at most P/64
    assert 64 * 3.90625e-12 == pytest.approx(P, abs=1e-18)
    assert re.search(r"(?im)^\s*rusage\s+all\s*$", deck)                # the counts that the post prints


# Each slicer stands in the deck as its clock input sees it (benches/pi.sp, its header's Loads):
# analog/slicer.sp's clock inverter, ckn on the slicer's clock wire and on c_ckn, the charge that
# a deciding slicer's tail and reset gates take over ckn's swing, over that swing: 1.325 fF at
# tt, 1.173 fF at ss, 1.574 fF at ff (runs Q7, Q8, Q9 of docs/runs.md, "A
# cheaper load for the WCK path's decks"), chosen in the deck by the corner's supply.
C_CKN = {0.70: 1.325e-15, 0.665: 1.173e-15, 0.735: 1.574e-15}    # vdd of the corner: c_ckn (F)


def _lines_of(text, names):
    """{name: the words of its element line} for the element names given, from a netlist's text."""
    out = {}
    for raw in text.splitlines():
        words = raw.split()
        if words and words[0] in names:
            assert words[0] not in out, f"{words[0]} twice"
            out[words[0]] = words
    return out


def c_ckn_at(deck, vdd):
    """c_ckn (F) of the deck's `.param c_ckn={vdd < A ? X : (vdd > B ? Y : Z)}` at a supply vdd."""
    found = re.findall(r"(?im)^\.param\s+c_ckn=\{vdd\s*<\s*(\S+)\s*\?\s*(\S+)\s*:\s*\(vdd\s*>\s*(\S+)"
                       r"\s*\?\s*(\S+)\s*:\s*(\S+)\)\}\s*$", deck)
    assert len(found) == 1, "the deck holds no one c_ckn of the form {vdd < A ? X : (vdd > B ? Y : Z)}"
    low, c_low, high, c_high, c_mid = (pi_post.spice_number(w) for w in found[0])
    return c_low if vdd < low else (c_high if vdd > high else c_mid)


def check_slicer_loads(deck, slicer):
    """AssertionError unless the deck loads ck and ckb with three slicer clock inputs each: the
    subcircuit slicer_ck holding analog/slicer.sp's clock inverter lines and ckn's wire, word for
    word, and {c_ckn} on ckn; no whole slicer and no slicer input sources; c_ckn as measured at
    every corner."""
    assert not re.search(r"(?im)^\s*X\S*\s.*\bslicer\s*$", deck), "a whole slicer in the deck"
    assert not re.search(r"(?im)^\s*V(pad|th)\s", deck), "the slicers' input sources are still there"
    inst = re.findall(r"(?im)^Xsl(\d)\s+(\S+)\s+vddr\s+0\s+slicer_ck\s*$", deck)
    assert inst == [(str(k), "ck" if k < 3 else "ckb") for k in range(6)], inst
    sub = re.findall(r"(?ims)^\.subckt\s+slicer_ck\s+ck\s+vdd\s+vss\s*$(.*?)^\.ends\s+slicer_ck\s*$", deck)
    assert len(sub) == 1, "no one .subckt slicer_ck ck vdd vss"
    body = [line.split() for line in sub[0].splitlines() if line.strip() and not line.lstrip().startswith("*")]
    kept = ("Nmp_ckinv", "Nmn_ckinv", "Cw_ckn")
    own = _lines_of(slicer, kept)
    assert sorted(own) == sorted(kept), "analog/slicer.sp without its clock inverter or ckn's wire"
    assert body == [own[name] for name in kept] + [["Cl_ckn", "ckn", "vss", "{c_ckn}"]], body
    for vdd, c in C_CKN.items():
        assert c_ckn_at(deck, vdd) == pytest.approx(c, rel=1e-3, abs=0), (vdd, c_ckn_at(deck, vdd))


def test_deck_loads_each_slicer_clock_input_with_its_clock_inverter_and_measured_ckn():
    check_slicer_loads((ROOT / "benches" / "pi.sp").read_text(), (ROOT / "analog" / "slicer.sp").read_text())


def test_the_corners_supplies_pick_their_own_c_ckn():
    limits = (ROOT / "signoff" / "ebb_quad.limits.toml").read_text()
    supplies = sorted(float(v) for v in re.findall(r"(?m)^vdd\s*=\s*(\S+)", limits))
    assert supplies == sorted(C_CKN)          # three corners, each its own measured value
    deck = (ROOT / "benches" / "pi.sp").read_text()
    assert sorted(c_ckn_at(deck, v) for v in supplies) == pytest.approx(sorted(C_CKN.values()), rel=1e-3, abs=0)


@pytest.mark.parametrize("slip", [
    ("nfin=6 asej=4374e-18 adej=4374e-18 psej=378e-9 pdej=378e-9\nNmn_ckinv",
     "nfin=4 asej=4374e-18 adej=4374e-18 psej=378e-9 pdej=378e-9\nNmn_ckinv"),     # a smaller inverter
    ("Cl_ckn ckn vss {c_ckn}\n", ""),                                              # ckn unloaded
    ("Cw_ckn ckn vss {wire_clk*cap_scale}\n", ""),                                 # ckn without its wire
    ("1.325f", "2.65f"),                                                          # tt's c_ckn doubled
    ("1.173f : (vdd > 0.7175 ? 1.574f", "1.574f : (vdd > 0.7175 ? 1.173f"),       # ss and ff swapped
    ("Xsl5 ckb vddr 0 slicer_ck", "Xsl5 ck vddr 0 slicer_ck"),                    # four on ck
    ("Xsl5 ckb vddr 0 slicer_ck\n", ""),                                          # five slicers
    ("Vdd_rx vddr 0 {vdd}\n", "Vdd_rx vddr 0 {vdd}\nXfull pad vth ck q0 qb0 vddr 0 slicer\n"),  # a whole one
])
def test_a_slip_in_the_slicer_loads_is_caught(slip):
    deck = (ROOT / "benches" / "pi.sp").read_text()
    assert slip[0] in deck
    with pytest.raises(AssertionError):
        check_slicer_loads(deck.replace(slip[0], slip[1], 1), (ROOT / "analog" / "slicer.sp").read_text())


def test_a_slicer_whose_clock_inverter_changed_is_caught():
    slicer = (ROOT / "analog" / "slicer.sp").read_text()
    with pytest.raises(AssertionError):
        check_slicer_loads((ROOT / "benches" / "pi.sp").read_text(), slicer.replace("Nmp_ckinv ckn ck vdd vdd pmos_lvt l=21n nfin=6",
                                                                                  "Nmp_ckinv ckn ck vdd vdd pmos_lvt l=21n nfin=8"))


# ---- ngspice's counts from the log -------------------------------------------------------------

RUSAGE_LOG = ("Transient analysis time = 397.735\nTransient iterations = 76316\n"
              "Transient timepoints = 24115\nTransient iterations for the last time point = 0\n")
RUSAGE_DECK = "* pi bench\n.control\ntran 1p 40.05n 0 2p\nrusage all\n.endc\n.end\n"


def test_solver_counts_read_from_the_rusage_lines():
    assert pi_post.solver_counts(RUSAGE_LOG, RUSAGE_DECK) == {"tran_points": 24115, "tran_iterations": 76316}
    assert pi_post.solver_counts(RUSAGE_LOG, (CASES / "pi_run.sp").read_text()) == {}   # no rusage asked


@pytest.mark.parametrize("log", ["", "Transient timepoints = 24115\n", "Transient iterations = 76316\n",
                                 RUSAGE_LOG.replace("= 24115", "= 2.4e4"), RUSAGE_LOG.replace("= 76316", "= 0"),
                                 RUSAGE_LOG.replace("= 24115", "= abc")])
def test_solver_counts_missing_or_garbled_fail(log):
    with pytest.raises(pm.PiMeasureError):
        pi_post.solver_counts(log, RUSAGE_DECK)


def test_post_prints_the_counts_and_fails_without_them(tmp_path, capsys):
    folder = write_run(tmp_path / "run", *synthetic(dense=2e-12), log="ngspice run\n" + RUSAGE_LOG)
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace("wrdata", "rusage all\nwrdata"))
    code, figures, out = run_post(folder, capsys)
    assert code == 0, out.err
    assert (figures["tran_points"], figures["tran_iterations"]) == (24115, 76316)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-5)
    (folder / "run.log").write_text("ngspice run\nNo. of Data Rows : 1\n")
    _no_figure(*run_post(folder, capsys))
