"""Tests of the level trim's score on the model and its judge (rtl/tb/logic/trim_score.py), and of
the logic bench's checks of the registers read after a training (rtl/tb/logic/bench.py,
check_registers), without a simulator: known runs on the synthetic parameter file
(tests/cases/model_params_synthetic.json), the best and worst in both orders, garbled input."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SYNTHETIC = ROOT / "tests" / "cases" / "model_params_synthetic.json"
sys.path.insert(0, str(ROOT / "rtl" / "tb" / "logic"))
import bench  # noqa: E402
import trim_score as ts  # noqa: E402

from model import params as mparams  # noqa: E402
from model.slice import Slice  # noqa: E402

RESET = (2, 3, 1, 1)


@pytest.fixture(scope="module")
def params():
    return mparams.load(SYNTHETIC)


def ideal(params, **kw):
    return Slice(params, offset_sigma_v=0.0, skew=0.0, noise=False, **kw)


def test_runs_are_the_eye_centres_runs(params):
    """At the lane's own codes the runs' middles are Slice.eye_centre's thresholds (the same
    count of error-free codes), and the score is the smallest run."""
    m = Slice(params, noise=False)
    for lane in (0, 5):
        ec = m.eye_centre(lane)
        s = ts.trim_score(m, lane, ec.pi, RESET)
        assert tuple((lo + hi) // 2 for lo, hi in zip(s["lo"], s["hi"])) == ec.thresholds
        assert s["runs"] == [hi - lo + 1 for lo, hi in zip(s["lo"], s["hi"])]
        assert s["score"] == min(s["runs"]) > 4
        # the other PI run's middle (one UI on) gives eye_centre(pi=...) too
        for alt in ec.pi_alternatives:
            s2 = ts.trim_score(m, lane, alt, RESET)
            assert tuple((lo + hi) // 2 for lo, hi in zip(s2["lo"], s2["hi"])) == \
                m.eye_centre(lane, pi=alt).thresholds


def clear_run(base, lane, k):
    """The known case of the run tests: (pi, score, lo, hi, run, step) of slicer k of a lane at
    its eye centre's PI, its run clear of the window's ends; step the ladder's code step (V)."""
    pi = base.eye_centre(lane).pi
    s0 = ts.trim_score(base, lane, pi, RESET)
    lo, hi, n = s0["lo"][k], s0["hi"][k], s0["runs"][k]
    assert lo >= 3 and hi <= 28, "the known case needs a run clear of the window's ends"
    return pi, s0, lo, hi, n, base.ladder.volts(k, 1) - base.ladder.volts(k, 0)


def test_offset_moves_a_run_by_its_codes_and_the_window_cuts_it(params):
    """A slicer offset of +3 code steps moves the slicer's run 3 codes down (v > threshold +
    offset), -3 steps 3 codes up, the run's length kept; an offset that pushes the run below
    code 0 cuts it by the codes pushed out, and the score is the smallest run."""
    base = ideal(params)
    lane, k = 0, 1                                    # slicer 1: the middle one on ck
    pi, s0, lo, hi, n, step = clear_run(base, lane, k)
    for sign in (+1, -1):
        off = np.zeros((8, 6))
        off[lane, k] = sign * 3 * step
        s = ts.trim_score(ideal(params, offsets_v=off), lane, pi, RESET)
        assert (s["lo"][k], s["hi"][k], s["runs"][k]) == (lo - 3 * sign, hi - 3 * sign, n)
        assert [s["runs"][j] for j in range(6) if j != k] == \
            [s0["runs"][j] for j in range(6) if j != k]
    # pushed down by lo + 5 codes: the 5 codes below 0 are cut
    off = np.zeros((8, 6))
    off[lane, k] = (lo + 5) * step
    s = ts.trim_score(ideal(params, offsets_v=off), lane, pi, RESET)
    assert (s["lo"][k], s["hi"][k], s["runs"][k]) == (0, hi - lo - 5, n - 5)
    assert s["score"] == min(s0["score"], n - 5)
    # pushed out of the window altogether: no error-free code, score 0
    off[lane, k] = (hi + 2) * step
    s = ts.trim_score(ideal(params, offsets_v=off), lane, pi, RESET)
    assert s["runs"][k] == 0 and s["lo"][k] is None and s["score"] == 0


def test_closed_levels_score_zero(params):
    m = Slice(params, closed=True, noise=False)
    s = ts.trim_score(m, 0, 10, RESET)
    assert s["score"] == 0 and s["runs"] == [0] * 6


def test_trim_score_reads_no_state_and_changes_none(params):
    m = Slice(params, noise=False)
    before = [dict(c) for c in m.codes]
    a = ts.trim_score(m, 2, 17, (0, 4, 3, 2))
    m2 = Slice(params, noise=False)
    m2.set_codes(2, 4, 0, 7, 40, [1, 2, 3, 4, 5, 6], peaking=0)
    assert ts.trim_score(m2, 2, 17, (0, 4, 3, 2)) == a
    assert m.codes == before


def test_coordinate_path_known():
    path = ts.coordinate_path((4, 1, 2, 0), RESET)
    assert path == ([(2, 3, d, 1) for d in (0, 1, 2, 3)] + [(2, 3, 2, p) for p in (1, 2, 3, 0)] +
                    [(m, 3, 2, 0) for m in range(5)] + [(4, l, 2, 0) for l in range(5)])
    assert len(ts.reach_grid()) == 400 and len(set(ts.reach_grid())) == 400


def test_best_and_worst_in_both_orders():
    a, b, c = (1, 1, 1, 1), (2, 2, 2, 2), (3, 3, 3, 3)
    for rows in ([(a, 3), (b, 5), (c, 4)], [(c, 4), (b, 5), (a, 3)]):
        assert ts.best(rows) == (5, b)
        assert ts.worst(rows) == (3, a)
    # the first of equals, as the trim keeps it
    assert ts.best([(a, 5), (b, 5)]) == (5, a) and ts.best([(b, 5), (a, 5)]) == (5, b)
    assert ts.worst([(a, 2), (b, 2)]) == (2, a) and ts.worst([(b, 2), (a, 2)]) == (2, b)
    for f in (ts.best, ts.worst):
        with pytest.raises(ts.TrimScoreError):
            f([])


class FixedScorer:
    """A scorer whose score of a combination is given (the judge's arithmetic alone)."""

    def __init__(self, scores, default):
        self.scores, self.default = scores, default

    def runs(self, lane, pi, combo):
        n = self.scores.get(combo, self.default)
        return np.zeros((6, 2), dtype=int), np.full(6, n)


def test_judge_misses_beyond_the_tolerance_in_both_orders(params):
    m = Slice(params, noise=False)
    choice = (2, 3, 0, 1)
    path = ts.coordinate_path(choice, RESET)
    # the best on the path first on it (de-emphasis 0 .. 3 at the start codes), or last (LSB 4)
    for best_at in (path[0], path[-1]):
        if best_at == choice:
            continue
        for gap, missed in ((2, False), (3, True)):
            sc = FixedScorer({choice: 20, best_at: 20 + gap}, default=10)
            j = ts.judge_lane(m, 0, 5, choice, RESET, scorer=sc, grid=False)
            assert j["choice_score"] == 20 and j["path_best_score"] == 20 + gap
            assert tuple(j["path_best"]) == best_at
            assert (j["miss"] is not None) == missed
            if missed:
                assert "lane 0" in j["miss"] and f"{20 + gap} codes" in j["miss"]
    # a choice above its path's best is no miss, and the grid's best is reported
    sc = FixedScorer({choice: 25, (0, 0, 3, 0): 30}, default=10)
    j = ts.judge_lane(m, 0, 5, choice, RESET, scorer=sc)
    assert j["miss"] is None and j["grid_best_score"] == 30 and tuple(j["grid_best"]) == (0, 0, 3, 0)


def test_judge_lanes_on_the_model(params):
    """The model's own best on a path is no miss; the reset combination, where the path holds
    one more than 2 codes better, is."""
    m = Slice(params, noise=False)
    pi = m.eye_centre(0).pi
    j = ts.judge_lanes(m, [(0, pi, RESET, RESET)])[0]
    best_combo = tuple(j["path_best"])
    again = ts.judge_lanes(m, [(0, pi, best_combo, RESET)], grid=False)[0]
    assert again["miss"] is None and again["choice_score"] >= again["path_best_score"] - ts.TRIM_TOLERANCE
    assert j["grid_best_score"] >= j["path_best_score"] >= j["choice_score"]
    assert (j["miss"] is not None) == (j["choice_score"] < j["path_best_score"] - ts.TRIM_TOLERANCE)


@pytest.mark.parametrize("combo", [(5, 3, 1, 1), (2, 5, 1, 1), (2, 3, 8, 1), (2, 3, 1, 4),
                                   (-1, 3, 1, 1), (2.0, 3, 1, 1), (True, 3, 1, 1), (2, 3, 1),
                                   (2, 3, 1, 1, 0), "2311", None, {"msb": 2, "lsb": 3, "deemph": 1}])
def test_garbled_combination_refused(params, combo):
    m = Slice(params, noise=False)
    with pytest.raises(ts.TrimScoreError):
        ts.trim_score(m, 0, 5, combo)


def test_garbled_lane_pi_tolerance_refused(params):
    m = Slice(params, noise=False)
    for lane, pi in ((8, 5), (-1, 5), (0, 64), (0, -1), (0, 5.0), (0, None)):
        with pytest.raises(ts.TrimScoreError):
            ts.trim_score(m, lane, pi, RESET)
    for tol in (-1, 1.5, True, None):
        with pytest.raises(ts.TrimScoreError):
            ts.judge_lane(m, 0, 5, RESET, RESET, tolerance=tol, grid=False)


def changes(rows):
    """Driver.code_changes of one lane (lane 0; the others fixed) from (word, combo, pi) rows."""
    out = []
    for word, (msb, lsb, de, pk), pi in rows:
        c = {"msb": np.array([msb] + [2] * 7), "lsb": np.array([lsb] + [3] * 7),
             "deemph": np.array([de] + [1] * 7), "peaking": np.array([pk] + [1] * 7),
             "pi": np.array([pi] + [0] * 7), "thresholds": np.full((8, 6), 16)}
        out.append((word, c))
    return out


def test_trim_pi_known_and_refused():
    rows = [(5, RESET, 0), (100, RESET, 8), (900, RESET, 21), (1000, (2, 3, 0, 1), 21),
            (1200, (2, 3, 2, 1), 21), (1400, (4, 3, 0, 1), 21), (1500, (4, 3, 0, 1), 24)]
    assert ts.trim_pi(changes(rows), 0, 10, RESET) == 21
    # a change before the start is not the training's
    assert ts.trim_pi(changes([(5, (2, 3, 0, 1), 9)] + rows[1:]), 0, 10, RESET) == 21
    with pytest.raises(ts.TrimScoreError, match="never left"):
        ts.trim_pi(changes([(100, RESET, 8), (200, RESET, 9)]), 0, 10, RESET)
    moved = rows[:4] + [(1100, (2, 3, 0, 1), 22), (1200, (2, 3, 2, 1), 22)]
    with pytest.raises(ts.TrimScoreError, match="PI moved"):
        ts.trim_pi(changes(moved), 0, 10, RESET)


# ---------------------------------------------------------------- check_registers


def lane_result(lane, done=1, timeouts=(0, 0, 0), locked=1, offb=None, thresholds=None,
                offa=0, height=20, combo=RESET, pi=5, t0_pi=5, trim_pi=5, cut=0):
    f = done | locked << 1 | timeouts[0] << 2 | timeouts[1] << 3 | timeouts[2] << 4 | \
        int(not any(timeouts)) << 5 | cut << 6
    offb = offb or [63] * 6
    return {"lane": lane, "done": done, "locked": locked, "timeout_lock": timeouts[0],
            "timeout_trim": timeouts[1], "timeout_eye": timeouts[2], "active": int(not any(timeouts)),
            "cut_run": cut, "flags_register": f, "offb": offb,
            "offb_registers": [offb[0] | offb[1] << 8, offb[2] | offb[3] << 8, offb[4] | offb[5] << 8],
            "offa_register": offa, "offset_after_half_codes": [(offa >> k) & 1 for k in range(6)],
            "height_codes": height, "thresholds": thresholds or [16] * 6,
            "msb": combo[0], "lsb": combo[1], "deemph": combo[2], "peaking": combo[3], "pi": pi,
            "start_codes": list(RESET), "t0_pi": t0_pi, "t0_pi_error": None,
            "trim_pi": trim_pi, "trim_pi_error": None}


def registers_result(lanes, cycles=46000, words=46000, rise=0, status=None, summary=None):
    done = all(o["done"] for o in lanes)
    lock = sum(o["locked"] << o["lane"] for o in lanes)
    st = status if status is not None else (lock << 8 | int(done))
    if summary is None:
        summary = sum(o["done"] << o["lane"] for o in lanes) | sum(
            int(bool(o["timeout_lock"] or o["timeout_trim"] or o["timeout_eye"])) << (8 + o["lane"])
            for o in lanes)
    return {"word_clocks": words, "busy_rise_word_clocks": rise, "cycles_register": cycles,
            "status_register": st, "summary_register": summary, "done": int(done), "lanes": lanes}


def stopped_lanes():
    return [lane_result(l, done=0, timeouts=(1, 0, 0), locked=0) for l in range(8)]


def test_registers_of_stopped_lanes_and_garbled_ones():
    m = None                                         # no done lane: the model is not read
    assert bench.check_registers(m, registers_result(stopped_lanes())) == []
    for cyc in (45999, 46001):                       # CYCLES one off, either way
        r = registers_result(stopped_lanes(), cycles=cyc)
        assert any("CYCLES" in x for x in bench.check_registers(m, r))
    r = registers_result(stopped_lanes(), cycles=46000, words=46003, rise=3)
    assert bench.check_registers(m, r) == []         # busy rose 3 word clocks after the start
    for bad in (0xFE00, 0x7F00, 0xFF01):             # a lane's time-out bit lost, or done too
        r = registers_result(stopped_lanes(), summary=bad)
        assert any("SUMMARY" in x for x in bench.check_registers(m, r))
    r = registers_result(stopped_lanes(), status=0x0002)
    assert any("busy" in x for x in bench.check_registers(m, r))
    lanes = stopped_lanes()
    lanes[3]["active"] = 1                           # active with a time-out
    assert any("lane 3" in x and "active" in x for x in bench.check_registers(m, registers_result(lanes)))
    lanes = stopped_lanes()
    lanes[4]["timeout_trim"] = 1                     # two time-out flags
    assert any("lane 4" in x for x in bench.check_registers(m, registers_result(lanes)))
    lanes = stopped_lanes()
    lanes[2]["height_codes"] = 0x40                  # a reserved bit
    assert any("HEIGHT" in x and "reserved" in x for x in bench.check_registers(m, registers_result(lanes)))


def done_lane(m, lane):
    """A done lane whose registers hold exactly the model's runs: T0 and the trim at the lane's
    eye centre PI with the reset codes, T3 there too (its centre as the RTL puts it,
    bench.t3_centre_half_codes)."""
    pi = m.eye_centre(lane).pi
    s = ts.trim_score(m, lane, pi, RESET)
    sums = [lo + hi for lo, hi in zip(s["lo"], s["hi"])]
    centres = bench.t3_centre_half_codes(list(zip(s["lo"], s["hi"])))
    offa = sum((v & 1) << k for k, v in enumerate(centres))
    out = lane_result(lane, offb=sums, thresholds=[v // 2 for v in centres], offa=offa,
                      height=s["score"], pi=pi, t0_pi=pi, trim_pi=pi)
    out["cut_run"] = int(any(lo == 0 or hi == 31 for lo, hi in zip(s["lo"], s["hi"])))
    return out


def test_registers_of_a_done_lane_against_the_model(params):
    m = Slice(params, noise=False)
    lanes = stopped_lanes()
    lanes[1] = done_lane(m, 1)
    good = registers_result(lanes)
    assert bench.check_registers(m, good) == []
    h = lanes[1]["height_codes"]
    for dh, missed in ((3, False), (-3, False), (4, True), (-4, True)):
        lanes[1]["height_codes"] = h + dh
        assert any("HEIGHT" in x for x in bench.check_registers(m, registers_result(lanes))) == missed
    lanes[1] = done_lane(m, 1)
    v = lanes[1]["offb"][2]
    for dv, missed in ((3, False), (-3, False), (4, True), (-4, True)):
        lanes[1]["offb"][2] = v + dv
        assert any("OFFB of slicer 2" in x for x in bench.check_registers(m, registers_result(lanes))) == missed
    lanes[1] = done_lane(m, 1)
    t = lanes[1]["thresholds"][4]
    for dt, missed in ((1, False), (-1, False), (2, True), (-2, True)):   # 2 or 4 half-codes
        lanes[1]["thresholds"][4] = t + dt
        assert any("slicer 4's final run" in x for x in bench.check_registers(m, registers_result(lanes))) == missed
    # slicer 5's run is cut at code 0 (the model's (0, 14); its partner 2's whole, (5, 21)): its
    # centre is 2 * 14 + 1 - 17 = 12 half-codes, within CUT_SUM_TOLERANCE = 4 (2 codes)
    lanes[1] = done_lane(m, 1)
    assert lanes[1]["thresholds"][5] == 6
    for dt, missed in ((2, False), (-2, False), (3, True), (-3, True)):
        lanes[1]["thresholds"][5] = 6 + dt
        assert any("slicer 5's final run" in x for x in bench.check_registers(m, registers_result(lanes))) == missed
    lanes[1] = done_lane(m, 1)
    lanes[1]["trim_pi"], lanes[1]["trim_pi_error"] = None, "lane 1: no trim seen"
    assert "lane 1: no trim seen" in bench.check_registers(m, registers_result(lanes))


def test_cut_run_flag_is_no_reserved_bit_but_not_on_a_lane_stopped_before_the_final_pass():
    m = None                                         # no done lane: the model is not read
    eye = [lane_result(l, done=0, timeouts=(0, 0, 1)) for l in range(8)]
    assert bench.check_registers(m, registers_result(eye)) == []
    eye[2] = lane_result(2, done=0, timeouts=(0, 0, 1), cut=1)   # the final pass ran: a cut is no fault
    assert bench.check_registers(m, registers_result(eye)) == []
    eye[4] = lane_result(4, done=0, timeouts=(0, 1, 0), cut=1)   # stopped in the trim: no final pass
    misses = bench.check_registers(m, registers_result(eye))
    assert len(misses) == 1 and "lane 4" in misses[0] and "cut run" in misses[0]


def test_kickback_moves_a_run_as_the_opposite_offset(params):
    """The slicers' kickback (Params.kick_shift_v: slicer k decides v + kick > threshold +
    offset) moves the trim's runs as an offset of the other sign: +3 code steps of kick on one
    slicer move its run 3 codes up, -3 steps 3 codes down, the others unmoved; kick=False leaves
    it out (the logic bench's register checks read these runs, so they follow the model's own
    decisions)."""
    import dataclasses
    base = ideal(params)
    lane, k = 0, 4                                    # slicer 4: the middle one on ckb
    pi, s0, lo, hi, n, step = clear_run(base, lane, k)
    for sign in (+1, -1):
        kick = np.zeros(6)
        kick[k] = sign * 3 * step
        p = dataclasses.replace(params, kick_shift_v=kick)
        s = ts.trim_score(ideal(p), lane, pi, RESET)
        assert (s["lo"][k], s["hi"][k], s["runs"][k]) == (lo + 3 * sign, hi + 3 * sign, n)
        assert [s["runs"][j] for j in range(6) if j != k] == [s0["runs"][j] for j in range(6) if j != k]
        off = ts.trim_score(ideal(p, kick=False), lane, pi, RESET)
        assert (off["lo"][k], off["hi"][k]) == (lo, hi)
