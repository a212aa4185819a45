"""Tests of ebbquad.mismatch and benches/mismatch.py (the mismatch bench).

Known answers are worked out here: fabricated decision records whose flip point is known, a
bisection against a stand-in slicer of known offset (ngspice replaced by a writer of its data
file), sigmas of known lists, and the draw's statistics over many fabricated devices. The
analog blocks themselves (analog/*.sp) give the device lists. tests/cases/mismatch_* hold the
small bad inputs. One test runs ngspice on one device of each polarity (skipped where ngspice
or the kit is missing) to check the sign of delvtrand that the bench's header states.
"""

import importlib.util
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ebbquad import codes, mismatch as mm, pi_measure as pm, spicerun

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("mismatch_bench", ROOT / "benches" / "mismatch.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 0.7


def analog_cells():
    text = "\n".join((ROOT / "analog" / f"{b}.sp").read_text() for b in bench.BLOCKS)
    return bench.blocks(text)


# ------------------------------------------------------------------------------ the draw

def test_twenty_named_seeds():
    assert list(mm.SEEDS) == [f"s{k:02d}" for k in range(1, 21)]
    assert len(set(mm.SEEDS.values())) == 20


def test_same_seed_same_values_other_seed_other_values():
    devs = bench.instance_devices(analog_cells())
    a = mm.draw("s01", devs, 0.015)
    b = mm.draw("s01", devs, 0.015)
    c = mm.draw("s02", devs, 0.015)
    assert a == b
    assert a["pi"] != c["pi"]
    # a known value: the first device of the first instance, from numpy's generator itself
    first_dev, fins = devs[0][1][0]
    z = np.random.default_rng(mm.SEEDS["s01"]).standard_normal(1)[0]
    assert a["wck"][first_dev] == pytest.approx(0.015 / math.sqrt(fins) * z, rel=1e-12)


def test_sigma_scales_with_one_over_sqrt_fins():
    one = [(f"N{i}", 1) for i in range(4000)]
    sixteen = [(f"N{i}", 16) for i in range(4000)]
    v = mm.draw("s03", [("a", one), ("b", sixteen)], 0.015)
    s1 = np.std(list(v["a"].values()), ddof=1)
    s16 = np.std(list(v["b"].values()), ddof=1)
    assert s1 == pytest.approx(0.015, rel=0.05)
    assert s16 == pytest.approx(0.015 / 4, rel=0.05)
    # and with the sigma given: twice the sigma, twice the values
    w = mm.draw("s03", [("a", one), ("b", sixteen)], 0.030)
    assert w["a"]["N7"] == pytest.approx(2 * v["a"]["N7"], rel=1e-12)


def test_every_device_gets_a_value_and_a_distinct_copy():
    cells = analog_cells()
    devs = bench.instance_devices(cells)
    values = mm.draw("s05", devs, 0.015)
    text = bench.seed_cells(cells, "s05", values)
    n_lines = [line for line in text.splitlines() if line[:1] == "N"]
    expected = sum(len(d) for _, d in devs)
    # the six slicers and selectors, the WCK buffer, PI and clock driver: 228 + 6*(21 + 72),
    # and every device of the receive equaliser
    assert expected == 7 + 205 + 16 + 6 * (21 + 72) + len(mm.devices(cells["ctle"]))
    assert len(mm.devices(cells["ctle"])) > 60
    assert len(n_lines) == expected
    assert all(" delvtrand=" in line for line in n_lines)
    names = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert len(names) == len(set(names)) == len(bench.INSTANCES) + 1   # + the ladder
    assert "slicer_s05_sl3" in names and "vsel_s05_sel0" in names
    # otherwise the device lines are those of the block
    slicer = [line for line in cells["slicer"] if line[:1] == "N"]
    copy = mm.with_mismatch(cells["slicer"], "x", values["sl0"])
    assert [line.rsplit(" delvtrand=", 1)[0] for line in copy if line[:1] == "N"] == slicer


def test_fins_refuses_what_it_cannot_scale():
    assert mm.fins("Nm a b c d nmos_lvt l=21n nfin=4 nf=2") == 8
    for line in ("Nm a b c d nmos_lvt l=21n", "Nm a b c d nmos_lvt nfin=2 m=2",
                 "Nm a b c d nmos_lvt nfin=2 delvtrand=0.01", "Nm a b c d nmos_lvt nfin=0"):
        with pytest.raises(mm.MismatchError):
            mm.fins(line)


def test_draw_refuses_bad_input():
    with pytest.raises(mm.MismatchError):
        mm.draw("s99", [("a", [("N1", 1)])], 0.015)
    with pytest.raises(mm.MismatchError):
        mm.draw("s01", [("a", [("N1", 1)])], 0.0)
    with pytest.raises(mm.MismatchError):
        mm.draw("s01", [("a", [("N1", 1)])], float("nan"))
    with pytest.raises(mm.MismatchError):
        mm.with_mismatch(analog_cells()["slicer"], "x", {"Nmp_tail": 0.001})


def test_netlist_without_a_block_fails():
    text = (ROOT / "analog" / "slicer.sp").read_text()
    with pytest.raises(bench.BenchError, match="no subcircuit"):
        bench.blocks(text)
    with pytest.raises(mm.MismatchError, match="no .ends"):
        mm.subckts(".subckt a x y\nR1 x y 1\n")


# ---------------------------------------------------------------------- the offset finder

def bisect(offset, sign=+1, steps=8, search=0.032):
    """A bisection record of a slicer that decides (sign * (x - offset) > 0)."""
    lo, hi, rec = -search, search, []
    for _ in range(steps):
        x = (lo + hi) / 2
        d = int(sign * (x - offset) > 0)
        rec.append((x, d))
        if d:
            hi = x
        else:
            lo = x
    return rec


@pytest.mark.parametrize("offset", [0.0031, -0.0124, 0.0])
def test_flip_point_known_answer(offset):
    flip, half = mm.flip_point(bisect(offset))
    assert half == pytest.approx(0.064 / 2 ** 8 / 2)
    assert abs(flip - offset) <= half + 1e-12


def test_flip_point_of_a_ramp():
    rec = [(x, int(x > 0.0052)) for x in np.arange(-0.01, 0.01, 0.0005)]
    flip, half = mm.flip_point(rec)
    assert flip == pytest.approx(0.00525) and half == pytest.approx(0.00025)


def test_flip_point_catches_a_swapped_sign():
    rec = [(x, int(x < 0.002)) for x in np.arange(-0.01, 0.01, 0.001)]
    with pytest.raises(mm.MismatchError, match="fall"):
        mm.flip_point(rec)
    # a bisection of a swapped slicer never holds 0 below 1 either: it ends at an edge, all one way
    with pytest.raises(mm.MismatchError):
        mm.flip_point(bisect(0.003, sign=-1))


def test_flip_point_refuses_bad_records():
    for rec in ([(0.0, 1)], [(0.0, 1), (0.001, 1)], [(0.0, 0), (0.0, 1)], [(0.0, 0), (0.001, 2)],
                [(float("nan"), 0), (0.001, 1)], [(0.0, 0), "x"]):
        with pytest.raises(mm.MismatchError):
            mm.flip_point(rec)


def test_sample_sigma_known_list():
    mean, sd = mm.sample_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == 2.5
    assert sd == pytest.approx(math.sqrt(5 / 3))       # n - 1: 1.2910, not 1.1180
    with pytest.raises(mm.MismatchError):
        mm.sample_sigma([1.0])
    with pytest.raises(mm.MismatchError):
        mm.sample_sigma([1.0, float("inf")])


def test_summary_known_answer():
    offsets = {"s01": {0: (0.001, 1e-4), 1: (-0.003, 1e-4)}, "s02": {0: (0.002, 1e-4), 1: (0.004, 1e-4)}}
    pis = {"s01": {"dnl_lsb": 0.3, "nonmonotonic_steps": 0}, "s02": {"dnl_lsb": 0.45, "nonmonotonic_steps": 1}}
    ctles = {"s01": fake_ctle_result(1), "s02": fake_ctle_result(2)}
    cpu = {"offset": {"s01": 10.0, "s02": 12.0}, "pi": {"s01": 70.0, "s02": 80.0}, "ctle": {"s01": 0.0, "s02": 0.0}}
    f = bench.summarise(offsets, pis, 0.015, cpu, ctles, fake_ctle_result(0))
    assert f["samples"] == 2 and f["offset_count"] == 4
    assert f["offset_mean_mv"] == pytest.approx(1.0)
    assert f["offset_sigma_mv"] == pytest.approx(np.std([1, -3, 2, 4], ddof=1))
    assert f["pi_dnl_lsb"] == 0.45 and f["pi_dnl_worst_seed"] == 2
    assert f["pi_nonmonotonic_steps"] == 1
    assert f["cpu_s"] == pytest.approx(172.0) and f["cpu_pi_s_a_seed"] == pytest.approx(75.0)
    # a seed with one part only does not count (and one seed gives the equaliser no sigma)
    del pis["s02"]
    with pytest.raises(bench.BenchError):
        bench.summarise(offsets, pis, 0.015, cpu, ctles, fake_ctle_result(0))
    del ctles["s02"]
    with pytest.raises(bench.BenchError):
        bench.summarise(offsets, pis, 0.015, cpu, ctles, fake_ctle_result(0))


# ------------------------------------------------------------- the equaliser's sub-eyes

WINDOW = [0.12, 0.15, 0.18]


def test_split_margin_known_answer():
    # levels 100 and 200 mV: the best tap 150 mV, 50 mV from each (not 100, not 25)
    assert mm.split_margin(0.10, 0.20, WINDOW) == pytest.approx(0.050)
    # levels 130 and 250 mV: the tap nearest their middle (190) is 180, 50 mV below 250 and
    # 50 above 130; tap 150 would leave 20
    assert mm.split_margin(0.13, 0.25, WINDOW) == pytest.approx(0.050)
    # both levels above every tap: no code splits them, the margin is negative
    assert mm.split_margin(0.20, 0.30, WINDOW) == pytest.approx(-0.020)
    # both below: the same
    assert mm.split_margin(0.02, 0.10, WINDOW) == pytest.approx(-0.020)
    # a lost step (the levels swapped, or equal): never split
    assert mm.split_margin(0.20, 0.10, WINDOW) < 0
    assert mm.split_margin(0.15, 0.15, WINDOW) == pytest.approx(0.0)
    # a tap on a level: a margin of 0, not split
    assert mm.split_margin(0.18, 0.24, WINDOW) == pytest.approx(0.0)


def test_split_margin_refuses_garbled_input():
    for low, high, taps in ((float("nan"), 0.2, WINDOW), (0.1, float("inf"), WINDOW), (0.1, 0.2, []),
                            (0.1, 0.2, [0.15, float("nan")]), ("0.1", 0.2, WINDOW), (None, 0.2, WINDOW)):
        with pytest.raises(mm.MismatchError):
            mm.split_margin(low, high, taps)


def test_window_margins_each_sub_eye_on_its_own_window():
    windows = [[0.10, 0.12], [0.20, 0.22], [0.30, 0.32]]
    # sub-eye 0: 50 .. 150 on 100, 120 -> 50 (tap 100); sub-eye 1: 150 .. 230 on 200, 220 -> 30
    # (tap 200); sub-eye 2: 230 .. 290 on 300, 320 -> -10 (both taps above both levels)
    got = mm.window_margins([0.05, 0.15, 0.23, 0.29], windows)
    assert got == pytest.approx([0.050, 0.030, -0.010])
    # a window taken for another would give other margins: the order is the levels'
    assert mm.window_margins([0.05, 0.15, 0.23, 0.29], windows[::-1]) != pytest.approx(got)
    for levels in ([0.05, 0.15, 0.23], [0.05, 0.15, 0.23, 0.29, 0.4]):
        with pytest.raises(mm.MismatchError):
            mm.window_margins(levels, windows)


def test_ctle_summary_picks_the_worst_seed_in_either_order():
    good, bad = fake_ctle_result(10), fake_ctle_result(18)      # shifts 0 and +96 mV
    nominal = fake_ctle_result(0)
    for order in (("s01", good, "s02", bad), ("s01", bad, "s02", good)):
        ctles = {order[0]: order[1], order[2]: order[3]}
        f = bench.ctle_summary(ctles, nominal)
        worst_seed = "s01" if order[1] is bad else "s02"
        assert f["ctle_unsplit_seeds"] == 1
        assert f["ctle_margin_min_seed"] == int(worst_seed[1:])
        assert f["ctle_margin_min_mv"] == pytest.approx(min(bad["margins"]) * 1e3)
        assert f["ctle_level_shift_max_mv"] == pytest.approx(96.0)
        # the sample sigma of two levels 96 mV apart: 96 / sqrt(2), not 48
        assert f["ctle_level_sigma_mv"] == pytest.approx(96.0 / math.sqrt(2))
        assert f["ctle_nominal_margin_mv"] == pytest.approx(min(nominal["margins"]) * 1e3)


def write_ctle_table(path, levels_at, taps, moving=False, tau=20e-12):
    """A data file as the ctle deck writes it: v(pad) on the deck's staircase (CTLE_POINTS), v(slin)
    settling to levels_at(pad) through a first order of tau after each edge, and the 96 taps (one
    of them moving when asked)."""
    t = np.arange(0.0, bench.CTLE_ENDS[-1] + 0.5e-12, 2e-12)
    pad = np.interp(t, *zip(*bench.CTLE_POINTS))
    target = levels_at(pad)
    slin = np.empty_like(t)
    slin[0] = target[0]
    a = (t[1] - t[0]) / tau
    for i in range(1, t.size):
        slin[i] = slin[i - 1] + (target[i] - slin[i - 1]) * a / (1 + a)
    cols = [("v(pad)", pad), ("v(slin)", slin)]
    for i in range(96):
        v = np.full_like(t, taps[i])
        if moving and i == 40:
            v = v + np.linspace(0, 1e-3, t.size)
        cols.append((f"v(vt{i})", v))
    head = " ".join(f"time {name}" for name, _ in cols)
    rows = [" ".join(f"{t[j]:.12e} {col[j]:.9e}" for _, col in cols) for j in range(t.size)]
    path.write_text(head + "\n" + "\n".join(rows) + "\n")


def test_read_ctle_known_answer_and_refusals(tmp_path):
    taps = [0.08 + 0.1 * w + j * 0.08 / 31 for w in range(3) for j in range(32)]
    f = tmp_path / "ctle_held.txt"
    write_ctle_table(f, lambda pad: 0.04 + 1.2 * pad, taps)
    levels, windows = bench.read_ctle(f)
    assert levels == pytest.approx([0.04, 0.16, 0.28, 0.40], abs=1e-6)
    assert windows[1][0] == pytest.approx(0.18) and windows[2][31] == pytest.approx(0.36)
    # a bent transfer: the top level 20 mV low, and the levels in the staircase's order
    write_ctle_table(f, lambda pad: 0.04 + 1.2 * pad - 0.2 * np.clip(pad - 0.2, 0, None), taps)
    assert bench.read_ctle(f)[0] == pytest.approx([0.04, 0.16, 0.28, 0.38], abs=1e-6)
    write_ctle_table(f, lambda pad: 0.04 + 1.2 * pad, taps, moving=True)
    with pytest.raises(bench.BenchError, match="moved"):
        bench.read_ctle(f)
    write_ctle_table(f, lambda pad: 0.04 + 1.2 * pad, taps[:32] + taps[32:64][::-1] + taps[64:])
    with pytest.raises(bench.BenchError, match="do not rise"):
        bench.read_ctle(f)
    write_ctle_table(f, lambda pad: 0.04 + 1.2 * pad, taps, tau=0.4e-9)
    with pytest.raises(bench.BenchError, match="not settled"):
        bench.read_ctle(f)
    write_ctle_table(f, lambda pad: 0.04 + 1.2 * pad, taps)
    lines = f.read_text().splitlines()
    f.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(bench.BenchError, match="outside the data"):
        bench.read_ctle(f)
    f.write_text("time v(pad)\n0 0\n")
    with pytest.raises(bench.BenchError):
        bench.read_ctle(f)
    with pytest.raises(bench.BenchError):
        bench.read_ctle(tmp_path / "missing.txt")


def test_the_ctle_deck_steps_the_pad_from_the_reference_through_each_level():
    text = bench.ctle_deck("h.sp", "cells.sp", "s01", 0.7)
    src = next(line for line in text.splitlines() if line.startswith("Vsrc "))
    # the DC value and the PWL's start both at the pad's 150 mV: the operating point is there
    assert src.startswith("Vsrc src 0 DC {0.15*(1+1/res_scale)} PWL(0p {0.15*(1+1/res_scale)} 100p "
                          "{0.15*(1+1/res_scale)} 110p {0*(1+1/res_scale)}")
    assert src.endswith("4610p {0.3*(1+1/res_scale)})")
    assert re.search(r"(?m)^tran 1p 6100p 0 5p$", text)
    assert not re.search(r"(?m)^dc ", text)


# --------------------------------------------------------- the bench's runs, ngspice faked

def write_decision(path, slicers, decide, vdd=VDD, taps=None):
    """A decision file as the offset deck writes it (wrdata with its header line)."""
    vecs = bench.offset_vectors(slicers)
    t = np.array([0.0, bench.OFFSET_TSTOP / 2, bench.OFFSET_TSTOP])
    cols = {}
    for k in slicers:
        d = decide[k]
        cols[f"v(q{k})"] = np.array([0.0, 0.3, vdd if d else 0.0])
        cols[f"v(qb{k})"] = np.array([vdd, 0.3, 0.0 if d else vdd])
    for tap in sorted({bench.tap_index(k) for k in slicers}):
        value = (taps or {}).get(tap, 0.12)
        cols[f"v(vt{tap})"] = np.full(3, value)
    head = " ".join(f"time {v}" for v in vecs)
    rows = [" ".join(f"{t[i]:.6e} {cols[v][i]:.9e}" for v in vecs) for i in range(3)]
    Path(path).write_text(head + "\n" + "\n".join(rows) + "\n")


def test_bisection_through_the_bench_known_offsets(tmp_path, monkeypatch):
    """measure_offsets with ngspice replaced by a stand-in that reads each deck's input levels
    and decides as slicers of known offsets would (taps at known voltages)."""
    true = {0: 0.0042, 1: -0.0071, 4: 0.0}
    taps = {bench.tap_index(k): bench.nominal_tap(k, VDD) + 0.0009 for k in true}
    slicers = tuple(sorted(true))

    def fake_run(deck, tstop, log):
        text = Path(deck).read_text()
        levels = {int(m[0]): float(m[1]) for m in
                  __import__("re").findall(r"(?m)^Vin(\d+) \S+ 0 (\S+)$", text)}
        decide = {k: int(levels[k] - taps[bench.tap_index(k)] > true[k]) for k in slicers}
        data = __import__("re").search(r"(?m)^wrdata (\S+)", text).group(1)
        write_decision(Path(deck).parent / data, slicers, decide, taps=taps)
        Path(log).write_text("Transient timepoints = 100\nTotal iterations = 300\n"
                             f"{spicerun.CPU_LINE} = 0.500\n")

    monkeypatch.setattr(bench.spicerun, "run_ngspice", fake_run)
    offsets, cpu, (points, iters) = bench.measure_offsets(tmp_path, "h.sp", "c.sp", "s01", VDD, slicers)
    assert cpu == pytest.approx(0.5 * bench.BISECTIONS)
    assert points == 100 * bench.BISECTIONS
    for k in slicers:
        flip, half = offsets[k]
        assert abs(flip - true[k]) <= half + 1e-12
        assert half == pytest.approx(bench.SEARCH_V / 2 ** bench.BISECTIONS)


def test_bisection_fails_on_an_offset_out_of_range(tmp_path, monkeypatch):
    def fake_run(deck, tstop, log):
        text = Path(deck).read_text()
        data = __import__("re").search(r"(?m)^wrdata (\S+)", text).group(1)
        write_decision(Path(deck).parent / data, (0,), {0: 1})
        Path(log).write_text(f"Transient timepoints = 1\nTotal iterations = 1\n{spicerun.CPU_LINE} = 0.1\n")
    monkeypatch.setattr(bench.spicerun, "run_ngspice", fake_run)
    with pytest.raises(bench.BenchError, match="outside"):
        bench.measure_offsets(tmp_path, "h.sp", "c.sp", "s01", VDD, (0,))


def test_decision_file_known_answer(tmp_path):
    path = tmp_path / "d.txt"
    write_decision(path, (0, 3), {0: 1, 3: 0}, taps={15: 0.1186})
    decided, taps = bench.read_decisions(path, (0, 3), VDD)
    assert decided == {0: 1, 3: 0}
    assert taps == {15: pytest.approx(0.1186)}


@pytest.mark.parametrize("case", ["mismatch_decision_garbled.txt", "mismatch_decision_truncated.txt",
                                  "mismatch_decision_undecided.txt", "mismatch_decision_empty.txt",
                                  "no_such_file.txt"])
def test_bad_decision_file_fails(case):
    with pytest.raises(bench.BenchError):
        bench.read_decisions(CASES / case, (0,), VDD)


def test_log_without_counts_or_cpu_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient timepoints = 10\n")
    with pytest.raises(bench.BenchError):
        bench.solver_counts(log)
    with pytest.raises(bench.BenchError):
        bench.run_cpu(log)
    log.write_text(f"{spicerun.CPU_LINE} = abc\n")
    with pytest.raises(bench.BenchError):
        bench.run_cpu(log)


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VT_SIGMA_1FIN"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "is not set" in capsys.readouterr().err


# ------------------------------------------------------------------------------ the PI deck

def pwl_of(deck, name):
    """The corners of source B<name> of a deck written by pwl_source."""
    lines = deck.splitlines()
    i = next(n for n, line in enumerate(lines) if line.startswith(f"B{name} "))
    body = []
    for line in lines[i + 1:]:
        if not line.startswith("+"):
            break
        body.append(line[1:])
    nums = [float(x) for x in " ".join(body).replace(",", " ").replace(")", " ").split()]
    return np.array(nums[0::2]), np.array(nums[1::2])


def test_pi_deck_writes_what_the_measurement_reads():
    deck, tstop = bench.pi_deck("h.sp", "c.sp", "s01", VDD)
    times = pm.change_times(bench.PI_T1, bench.PI_SHORT, bench.PI_LONG)
    assert tstop == pytest.approx(times[-1])
    # the code bits' waveforms, sampled finely, give back the schedule
    t = np.arange(0.0, tstop, 1e-12)
    bits = {}
    for b in pm.BITS:
        tc, vc = pwl_of(deck, b)
        bits[b] = np.interp(t, tc, vc)
    t1, short, long = pm.schedule_from_bits(t, bits, VDD)
    assert (t1, short, long) == pytest.approx((bench.PI_T1, bench.PI_SHORT, bench.PI_LONG), abs=0.2e-12)
    # every code bit follows the code of its dwell (t15 is held low)
    for n, code in enumerate(pm.SEQUENCE):
        s0, s1, th = codes.pi_bits(code)
        mid = (times[n] + times[n + 1]) / 2 if n else times[1] / 2
        for name, want in (("s0", s0), ("s1", s1), ("t3", th[3]), ("t11", th[11])):
            tc, vc = pwl_of(deck, name)
            assert np.interp(mid, tc, vc) == pytest.approx(want * VDD)
    assert "Vt15 st15 0 0" in deck
    # WCK: starts at vdd/2, then 4 GHz; wq a quarter period after wi
    tc, vc = pwl_of(deck, "wi")
    assert np.interp(50e-12, tc, vc) == pytest.approx(VDD / 2)
    rises = pm.crossings(t, np.interp(t, tc, vc), VDD / 2, True)
    assert np.allclose(np.diff(rises[1:20]), 250e-12, atol=1e-15)
    tq, vq = pwl_of(deck, "wq")
    rq = pm.crossings(t, np.interp(t, tq, vq), VDD / 2, True)
    assert rq[1] - rises[1] == pytest.approx(62.5e-12, abs=1e-15)
    # the slicers' clock inputs as their capacitance; one largest step; the data the post reads
    assert "Cl_ck ck 0 {3*c_ckin}" in deck and "Cl_ckb ckb 0 {3*c_ckin}" in deck
    assert f"tran {bench.PI_STEP:.10g} " in deck
    assert "wrdata pi_wave.txt " + " ".join(bench.pi_post.VECTORS) in deck
    assert "wckbuf_s01_wck" in deck and "pi_s01_pi" in deck and "ckdrv_s01_ckd" in deck


def test_pi_run_steps_on_a_grid_that_every_period_shares():
    # the largest step is the WCK period / 64 written to ten digits: every time point then sits
    # at the same place in each period (and a dwell of whole periods + 1 LSB is a whole number
    # of steps), so that no period is read on other points than the one before it
    assert bench.PI_STEP * 64 == pytest.approx(bench.PI_PERIOD, rel=1e-12)
    deck, _ = bench.pi_deck("h.sp", "c.sp", "s01", VDD)
    step = float(re.search(r"(?m)^tran (\S+) ", deck)[1])
    assert step == pytest.approx(3.90625e-12, rel=1e-9)
    assert (bench.PI_SHORT / step) == pytest.approx(3 * 64 + 1, abs=1e-6)
    assert (bench.PI_LONG / step) == pytest.approx(5 * 64 + 1, abs=1e-6)


def test_pi_part_reads_geometric_settling_on_cubic_crossings(tmp_path, monkeypatch):
    seen = {}

    def measure(folder, vdd, crossing="linear", settle="last"):
        seen.update(crossing=crossing, settle=settle)
        return {"dnl_lsb": 0.3, "_delays_ps": [0.0] * 65, "_steps_lsb": [1.0] * 64}

    monkeypatch.setattr(bench.spicerun, "run_ngspice", lambda deck, tstop, log: None)
    monkeypatch.setattr(bench.pi_post, "measure", measure)
    monkeypatch.setattr(bench, "run_cpu", lambda log: 100.0)
    bench.measure_pi(tmp_path / "pi", "h.sp", "c.sp", "s01", VDD)
    assert seen == {"crossing": "cubic", "settle": "geometric"}
    bench.measure_pi(tmp_path / "pi", "h.sp", "c.sp", "s01", VDD, crossing="linear", settle="last")
    assert seen == {"crossing": "linear", "settle": "last"}


def test_offset_deck_drives_each_slicer_through_the_equaliser_impedance():
    deck = bench.offset_deck("h.sp", "c.sp", "s02", VDD, {k: 0.1 + k / 100 for k in range(6)}, "d.txt")
    for k in range(6):
        assert f"Vin{k} sin{k} 0 {0.1 + k / 100:.9f}" in deck
        assert f"Rin{k} sin{k} in{k} 700" in deck
        assert f"Xsl{k} in{k} vth{k} ck q{k} qb{k} vddr 0 slicer_s02_sl{k}" in deck
    # code 15 on every selector: c0..c3 high, c4 low
    assert "Xsel1 vddr vddr vddr vddr 0 vt32 " in deck
    assert "Rck sck ck 100" in deck and "wrdata d.txt " in deck


# ------------------------------------------------------------------- delvtrand's sign (ngspice)

MODEL = Path("/opt/pdk/asap7/models/ngspice/7nm_TT.pm")
OSDI = Path("/opt/pdk/asap7/models/osdi/bsimcmg.osdi")


@pytest.mark.skipif(not (shutil.which("ngspice") and MODEL.is_file() and OSDI.is_file()),
                    reason="ngspice or the ASAP7 models are not installed")
def test_delvtrand_lowers_the_threshold_of_both_polarities(tmp_path):
    """A positive delvtrand gives the drain current of a gate driven that much harder, for
    nmos_lvt and for pmos_lvt: it lowers |Vt| by its value in volts."""
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
    deck = f"""* delvtrand sign
.include {MODEL}
.temp 25
Vdn dn 0 0.7
Vgn gn 0 0.35
Vgn2 gn2 0 0.365
Vd1 d1 0 0.7
Vd2 d2 0 0.7
Vd3 d3 0 0.7
N1 d1 gn 0 0 nmos_lvt l=21n nfin=1
N2 d2 gn 0 0 nmos_lvt l=21n nfin=1 delvtrand=0.015
N3 d3 gn2 0 0 nmos_lvt l=21n nfin=1
Vs sp 0 0.7
Vgp gp 0 0.35
Vgp2 gp2 0 0.335
Vp1 p1 0 0
Vp2 p2 0 0
Vp3 p3 0 0
N4 p1 gp sp sp pmos_lvt l=21n nfin=1
N5 p2 gp sp sp pmos_lvt l=21n nfin=1 delvtrand=0.015
N6 p3 gp2 sp sp pmos_lvt l=21n nfin=1
.control
op
print i(vd1) i(vd2) i(vd3) i(vp1) i(vp2) i(vp3)
echo SIGN_DONE
.endc
.end
"""
    path = tmp_path / "sign.sp"
    path.write_text(deck)
    env = dict(os.environ)
    env.pop("SPICE_USERINIT_DIR", None)
    out = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                         env=env, timeout=60).stdout
    assert "SIGN_DONE" in out
    cur = {m.split("=")[0].strip(): abs(float(m.split("=")[1])) for m in out.splitlines()
           if m.startswith("i(v")}
    assert cur["i(vd2)"] > 1.1 * cur["i(vd1)"]          # 15 mV: about 20 % more current
    assert cur["i(vd2)"] == pytest.approx(cur["i(vd3)"], rel=1e-6)
    assert cur["i(vp2)"] > 1.1 * cur["i(vp1)"]
    assert cur["i(vp2)"] == pytest.approx(cur["i(vp3)"], rel=1e-6)


def test_agreement_known_answer(tmp_path):
    ref = [1.0] * 64
    steps = [1.0] * 64
    steps[17] = 1.08
    steps[40] = 0.95
    assert bench.agreement(steps, ref) == (pytest.approx(0.08), 17)
    path = tmp_path / "pi_summary.json"
    path.write_text('{"steps_lsb": [1.0, 1.0]}')
    with pytest.raises(bench.BenchError):
        bench.agreement_reference(path)
    path.write_text("{garbled")
    with pytest.raises(bench.BenchError):
        bench.agreement_reference(path)
    path.write_text('{"steps_lsb": ' + str([1.0] * 64) + '}')
    assert bench.agreement_reference(path) == [1.0] * 64


def fake_environment(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "analog" / f"{b}.sp").read_text() for b in bench.BLOCKS))
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in (("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_VDD", "0.7"),
                        ("SIGNOFF_VT_SIGMA_1FIN", "0.015")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)


def fake_ctle_result(k0):
    """A measure_ctle result of seed number k0 (0: the nominal copy): its levels are the nominal
    40, 160, 280, 400 mV shifted by 12 (k0 - 10) mV, against windows of taps 80 .. 160, 180 ..
    260 and 280 .. 360 mV. Seeds 1 .. 3 (shifts -108 .. -84 mV) put the two low levels below
    80 mV, seeds 17 .. 20 (+84 .. +120 mV) the two high ones above 360 mV: 7 seeds unsplit
    (seed 4, -72 mV, keeps 8 mV over tap 80; seed 16, +72 mV, 8 mV under tap 360)."""
    shift = 0.0 if k0 == 0 else 0.012 * (k0 - 10)
    levels = [v + shift for v in (0.040, 0.160, 0.280, 0.400)]
    windows = [list(np.linspace(lo, lo + 0.080, 32)) for lo in (0.080, 0.180, 0.280)]
    return {"levels": levels, "margins": mm.window_margins(levels, windows), "windows": windows}


def fake_parts(monkeypatch, failing=None):
    """measure_offsets, measure_pi and measure_ctle replaced: seed K's slicer k has offset
    (K - 10.5 + k) mV, its PI dnl K/100 LSB and its equaliser fake_ctle_result(K); the seed
    `failing` raises as a failed ngspice run does."""
    def ctle(folder, header, cells_file, seed, vdd, **_):
        return fake_ctle_result(0 if seed == bench.CTLE_NOMINAL else int(seed[1:])), 1.0

    def offsets(folder, header, cells_file, seed, vdd, **_):
        if seed == failing:
            raise spicerun.SpiceError("ngspice failed on step0.sp (exit code 1)")
        k0 = int(seed[1:])
        return {k: ((k0 - 10.5 + k) * 1e-3, 0.156e-3) for k in range(6)}, 20.0, (700, 2600)

    def pi(folder, header, cells_file, seed, vdd, **_):
        k0 = int(seed[1:])
        return {"dnl_lsb": k0 / 100, "worst_step": 3, "nonmonotonic_steps": 0,
                "tran_points": 16896, "tran_iterations": 56000, "_steps_lsb": [1.0] * 64}, 130.0

    monkeypatch.setattr(bench, "measure_offsets", offsets)
    monkeypatch.setattr(bench, "measure_pi", pi)
    monkeypatch.setattr(bench, "measure_ctle", ctle)


def test_whole_bench_known_answer(tmp_path, monkeypatch, capsys):
    fake_environment(tmp_path, monkeypatch)
    fake_parts(monkeypatch)
    assert bench.main([]) == 0
    out = capsys.readouterr().out
    fig = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    values = [(k0 - 10.5 + k) for k0 in range(1, 21) for k in range(6)]
    assert float(fig["samples"]) == 20
    assert float(fig["offset_sigma_mv"]) == pytest.approx(np.std(values, ddof=1), rel=1e-5)
    assert float(fig["offset_mean_mv"]) == pytest.approx(np.mean(values), abs=1e-5)
    assert float(fig["pi_dnl_lsb"]) == pytest.approx(0.20) and fig["pi_dnl_worst_seed"] == "20"
    assert float(fig["vt_sigma_1fin_mv"]) == pytest.approx(15)
    assert float(fig["cpu_s"]) == pytest.approx(20 * 151.0)
    # the equaliser: seeds 1 .. 3 and 17 .. 20 lose a sub-eye (fake_ctle_result)
    assert fig["ctle_unsplit_seeds"] == "7" and fig["ctle_seeds"] == "20"
    # seed 20 (+120 mV): its high sub-eye's lower level 280 + 120 = 400 mV stands 40 mV above
    # the window's top tap 360 (seed 1's worst is -28 mV)
    assert float(fig["ctle_margin_min_mv"]) == pytest.approx(-40.0) and fig["ctle_margin_min_seed"] == "20"
    assert float(fig["ctle_level_shift_max_mv"]) == pytest.approx(120.0, abs=1e-6)
    assert float(fig["ctle_level_sigma_mv"]) == pytest.approx(12 * np.std(range(1, 21), ddof=1), rel=1e-6)
    # every seed's draw and copies were written
    run = tmp_path / "run"
    assert len(list(run.glob("cells_s*.sp"))) == 20 and len(list(run.glob("delvtrand_s*.json"))) == 20


def test_whole_bench_fails_on_one_failed_seed(tmp_path, monkeypatch, capsys):
    fake_environment(tmp_path, monkeypatch)
    fake_parts(monkeypatch, failing="s07")
    assert bench.main([]) == 1
    captured = capsys.readouterr()
    assert "seed s07, offset part" in captured.err
    assert "samples = " not in captured.out


def test_failed_bench_leaves_later_runs_allowed(tmp_path, monkeypatch, capsys):
    fake_environment(tmp_path, monkeypatch)
    fake_parts(monkeypatch, failing="s03")
    assert bench.main([]) == 1
    assert not spicerun._STOPPED.is_set()
