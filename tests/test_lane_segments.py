"""Tests of the lane bench's segments (benches/lane.py): the plans of one segment over the frame
and of two segments side by side, their stimulus at t = 0, the register write of the
de-emphasis code, and the joining of their decisions and waveforms, on signals with known
answers."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("lane_deck_tests", ROOT / "tests" / "test_lane_deck.py")
deck_tests = importlib.util.module_from_spec(spec)
spec.loader.exec_module(deck_tests)
lane = deck_tests.lane
UI = lane.UI


@pytest.mark.parametrize("deemph", [0, 1, 5])
def test_plan_owns_each_prbs_symbol_once_from_the_frame(deemph):
    frame, (a, b) = lane.segment_plan(deemph)
    levels = np.array(frame["lane"])
    first, hold = frame["first_prbs"], frame["first_hold"]
    # the own symbols tile the PRBS: [first, split) and [split, end), each symbol once
    assert a["own"] == (first, frame["split"]) and b["own"] == (frame["split"], len(levels))
    assert a["own"][1] - a["own"][0] >= lane.MIN_OWN and b["own"][1] - b["own"][0] >= lane.MIN_OWN
    # each segment's symbols after its prefix are the frame's from its start in the frame
    p = lane.PREFIX_UI
    assert a["g0"] == hold - p and np.all(a["lane"][:p] == 0)
    n_a = a["own"][1] + lane.RUNOUT_UI - hold
    assert np.array_equal(a["lane"][p:p + n_a], levels[hold:a["own"][1] + lane.RUNOUT_UI])
    warm = b["own"][0] - lane.WARMUP_UI
    assert b["g0"] == warm - p and np.all(b["lane"][:p] == b["prefix_level"])
    assert np.array_equal(b["lane"][p:], levels[warm:])
    # B ends where the frame does; both start on the clocks' phases (4 UI) and are balanced
    assert b["g0"] + len(b["lane"]) == len(levels)
    assert a["g0"] % 4 == 0 and b["g0"] % 4 == 0 and len(a["lane"]) % 4 == 0 and len(b["lane"]) % 4 == 0
    assert abs(a["tstop"] - b["tstop"]) <= 4 * UI + 1e-15
    assert b["tstop"] == pytest.approx((len(b["lane"]) + lane.TAIL_UI) * UI)
    # A ends A_TAIL_UI after its run-out, or with the 0 dB pattern and ZERO_DB_TAIL_UI after it
    tail = 0 if a["changes"] else lane.A_TAIL_UI
    assert a["tstop"] == pytest.approx((len(a["lane"]) + tail) * UI)
    # every stop time on the 4 UI grid (500 ps: on linearize's 4 ps grid)
    assert round(a["tstop"] / UI) % 4 == 0 and round(b["tstop"] / UI) % 4 == 0
    # the split at tt's de-emphasis 1 (A 152 UI, B 156) and at 0 (128, 132)
    assert frame["split"] == {0: 148, 1: 124, 5: 124}[deemph]
    # the neighbour: the frame's, quiet over the prefixes
    nb = np.array(lane.sequences(True)[1])
    assert np.array_equal(b["neighbour"][p:], nb[warm:]) and np.all(b["neighbour"][:p] == 0)


@pytest.mark.parametrize("deemph", [0, 1, 5])
def test_single_plan_runs_the_whole_frame_from_the_first_hold(deemph):
    frame, (run,) = lane.single_plan(deemph)
    levels = np.array(frame["lane"])
    first, hold, p = frame["first_prbs"], frame["first_hold"], lane.PREFIX_UI
    # level 0 over the prefix, then the frame from its first hold to its last symbol; every
    # PRBS symbol its own
    assert run["g0"] == hold - p == 32 and np.all(run["lane"][:p] == 0)
    n = len(levels) - hold
    assert np.array_equal(run["lane"][p:p + n], levels[hold:])
    assert run["own"] == (first, len(levels)) and run["own"][1] - run["own"][0] == lane.PRBS_SYMBOLS
    nb = np.array(lane.sequences(True)[1])
    assert np.array_equal(run["neighbour"][p:p + n], nb[hold:]) and np.all(run["neighbour"][:p] == 0)
    assert run["g0"] % 4 == 0 and round(run["tstop"] / UI) % 4 == 0
    assert run["taps"] and run["prefix_level"] == 0 and run["holds"]["trained"] == hold
    assert frame["tstop"] == pytest.approx((len(levels) + lane.TAIL_UI) * UI)
    if deemph == 0:
        # 192 UI: the frame's symbols from 32 and TAIL_UI; one pattern for both RLM figures
        assert run["changes"] == [] and run["holds"]["zero_db"] == hold
        assert len(run["lane"]) == p + n and run["tstop"] == pytest.approx(192 * UI)
        assert run["g0"] * UI + run["tstop"] == pytest.approx(frame["tstop"])
    else:
        # the tail sends the last four symbols twice, the write at its end, SETTLE_UI at 0, the
        # pattern at code 0 and ZERO_DB_TAIL_UI at 0: 244 UI, no tail after them
        end = p + n
        tail = lane.TAIL_UI
        assert np.array_equal(run["lane"][end:end + tail], np.tile(levels[-4:], 2))
        (t_change, code), = run["changes"]
        assert code == 0 and t_change == pytest.approx((end + tail) * UI)
        local = run["holds"]["zero_db"] - run["g0"]
        assert local == end + tail + lane.SETTLE_UI
        assert np.all(run["lane"][end + tail:local] == 0)
        assert np.array_equal(run["lane"][local:local + 32], lane.st.linearity_pattern(lane.HOLD_UI))
        assert np.all(run["lane"][local + 32:] == 0) and len(run["lane"]) == local + 32 + lane.ZERO_DB_TAIL_UI
        assert run["tstop"] == pytest.approx(len(run["lane"]) * UI) == pytest.approx(244 * UI)
        # the neighbour holds its last level over the tail, then is quiet (RLM measures the driver)
        assert np.all(run["neighbour"][end:end + tail] == nb[-1]) and np.all(run["neighbour"][end + tail:] == 0)
        assert len(run["neighbour"]) == len(run["lane"])
    _, (run,) = lane.single_plan(deemph, zero_db=False)
    assert run["changes"] == [] and run["holds"]["zero_db"] is None and run["tstop"] == pytest.approx(192 * UI)


def test_the_bench_runs_the_plan_it_is_given(monkeypatch, tmp_path):
    # run() takes PLANS[--plan], PLAN unless given: the plan it asks for, by the segments it
    # hands to simulate
    asked = []

    def stop(folder, name, reuse, **kw):
        asked.append(name)
        raise lane.BenchError("stop")

    monkeypatch.setattr(lane, "simulate", stop)
    monkeypatch.setattr(lane, "threshold_start", lambda *a: None)
    monkeypatch.setattr(lane, "read_codes", lambda *a, **k: dict(deck_tests.CODES, deemph=0))
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "analog/tx.sp",
                        "SIGNOFF_NETLIST": "analog/rx.sp", "SIGNOFF_VDD": "0.7",
                        "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(name, value)
    runs = {"single": ["lane_run"], "split": ["lane_a", "lane_b"]}
    assert lane.PLANS == {"single": lane.single_plan, "split": lane.segment_plan} and lane.PLAN in runs
    for argv, want in (([], runs[lane.PLAN]), (["--plan", "single"], runs["single"]),
                       (["--plan", "split"], runs["split"])):
        asked.clear()
        monkeypatch.setattr(lane.sys, "argv", ["lane.py", "--codes", "x.toml"] + argv)
        assert lane.main() == 1
        assert sorted(asked) == want


def test_plan_puts_the_0db_pattern_after_a_register_write_only_when_needed():
    frame, (a, b) = lane.segment_plan(0)
    # de-emphasis 0 trained: no code change, the one pattern gives both RLM figures
    assert a["changes"] == [] and a["holds"] == {"trained": frame["first_hold"], "zero_db": frame["first_hold"]}
    frame, (a, b) = lane.segment_plan(3)
    (t_change, code), = a["changes"]
    assert code == 0
    zero = a["holds"]["zero_db"]
    local = zero - a["g0"]
    # the write comes as segment A's run-out of the frame ends, SETTLE_UI before the pattern,
    # and A ends ZERO_DB_TAIL_UI after the pattern
    end_frame = lane.PREFIX_UI + a["own"][1] + lane.RUNOUT_UI - frame["first_hold"]
    assert t_change == pytest.approx(end_frame * UI)
    assert local * UI - t_change == pytest.approx(lane.SETTLE_UI * UI)
    assert np.array_equal(a["lane"][local:local + 32], lane.st.linearity_pattern(lane.HOLD_UI))
    assert np.all(a["lane"][end_frame:local] == 0) and np.all(a["neighbour"][end_frame:] == 0)
    assert len(a["lane"]) == local + 32 + lane.ZERO_DB_TAIL_UI and np.all(a["lane"][local + 32:] == 0)
    assert a["tstop"] == pytest.approx(len(a["lane"]) * UI)
    assert b["changes"] == [] and b["holds"]["zero_db"] is None
    # without the 0 dB pattern: no write, no rlm_0db hold
    _, (a, _) = lane.segment_plan(3, zero_db=False)
    assert a["changes"] == [] and a["holds"]["zero_db"] is None


def test_prefix_level_of_b_follows_the_history_mean(monkeypatch):
    frame, (_, b) = lane.segment_plan(0)
    levels = np.array(frame["lane"])
    warm = b["own"][0] - lane.WARMUP_UI
    mean = levels[warm - lane.HISTORY_UI:warm].mean()
    assert b["prefix_level"] == int(np.clip(np.round(mean), 0, 3))


def test_streams_hold_a_constant_levels_steady_state_at_t0():
    # level 2 (msb 1, lsb 0) held: the main rails at 1/0, the post rails at their inverse 0/1
    levels = np.concatenate((np.full(8, 2), [0, 3, 1, 2, 3, 0, 0, 1]))
    s = lane.stream_sources(levels)
    for i in range(4):
        assert s[f"dm{i}"][0] == (0.0, 1.0) and s[f"dl{i}"][0] == (0.0, 0.0)
        assert s[f"pm{i}"][0] == (0.0, 0.0) and s[f"pl{i}"][0] == (0.0, 1.0)
    # level 0 first: the post rails high, as st.mux_stream_points gives
    ref = lane.st.mux_stream_points(np.concatenate((np.zeros(8, int), levels[8:])))
    got = lane.stream_sources(np.concatenate((np.zeros(8, int), levels[8:])))
    assert got == ref


def test_code_pins_follow_the_register_write():
    c = dict(deck_tests.CODES, deemph=2)
    lines = lane.code_pin_source("d1", c, [(10e-9, 0)], 0.7)
    assert lines[1] == "Rs_d1 s_d1 d1 100"
    assert "PWL(0.000p 0.7 10000.000p 0.7 10025.000p 0)" in lines[0]
    # a bit that code 2 and code 0 share stays put; no change, no source
    assert "PWL(0.000p 0)" in lane.code_pin_source("d4", c, [(10e-9, 0)], 0.7)[0]
    assert lane.code_pin_source("d1", c, [], 0.7) is None
    assert lane.code_pin_source("lm1", c, [(10e-9, 0)], 0.7) is None


def _dec(times, clock="ck", symbol=1):
    return [(t, clock, symbol) for t in times]


def test_join_decisions_known_answer():
    a = [(1.0e-9 + k * UI, "ck" if k % 2 == 0 else "ckb", k % 4) for k in range(10)]
    b = [(1.0e-9 + k * UI, "ck" if k % 2 == 0 else "ckb", (k + 1) % 4) for k in range(10, 20)]
    joined = lane.join_decisions([a, b])
    assert [d[2] for d in joined] == [k % 4 for k in range(10)] + [(k + 1) % 4 for k in range(10, 20)]
    # unequal parts in both orders of length
    assert len(lane.join_decisions([a[:3], a[3:]])) == 10 and len(lane.join_decisions([a[:8], a[8:]])) == 10


def test_join_decisions_refuses_a_symbol_missing_or_decided_twice():
    times = 1.0e-9 + UI * np.arange(20)
    with pytest.raises(lane.BenchError, match="missing"):
        lane.join_decisions([_dec(times[:10]), _dec(times[11:])])       # symbol 10 lost at the join
    with pytest.raises(lane.BenchError, match="missing"):
        lane.join_decisions([_dec(np.delete(times[:10], 4)), _dec(times[10:])])
    with pytest.raises(lane.BenchError, match="twice"):
        lane.join_decisions([_dec(times[:11]), _dec(times[10:])])       # symbol 10 in both
    with pytest.raises(lane.BenchError, match="twice"):
        lane.join_decisions([_dec(times[:10]), _dec(times[10:] - 0.6 * UI)])
    with pytest.raises(lane.BenchError, match="no decision"):
        lane.join_decisions([_dec(times), []])


def test_join_traces_takes_each_vector_from_its_owner():
    t = np.arange(0, 10e-9, 4e-12)
    a = (t[t <= 6e-9], {"x": np.zeros((t <= 6e-9).sum()), "y": np.zeros((t <= 6e-9).sum())})
    b = (t[t >= 3e-9], {"x": np.ones((t >= 3e-9).sum()), "y": np.ones((t >= 3e-9).sum())})
    tj, w = lane.join_traces([a, b], {"x": [4e-9], "y": [5e-9]})
    assert tj.shape == t.shape and np.allclose(tj, t, rtol=0, atol=1e-18)
    assert np.all(w["x"][tj < 4e-9] == 0) and np.all(w["x"][tj >= 4e-9] == 1)
    assert np.all(w["y"][tj < 5e-9] == 0) and np.all(w["y"][tj >= 5e-9] == 1)
    # a join outside a piece's data: its share is not covered
    with pytest.raises(lane.BenchError, match="covers"):
        lane.join_traces([a, b], {"x": [7e-9], "y": [5e-9]})
    with pytest.raises(lane.BenchError, match="covers"):
        lane.join_traces([a, b], {"x": [2e-9], "y": [5e-9]})
    with pytest.raises(lane.BenchError):
        lane.join_traces([a, b], {"x": [4e-9]})


def write_segments(folder, deemph=0, cut=None, garble=None, plan=None, flip=None):
    """Segment files cut from the ideal lane of the deck tests (its waveforms on the frame's time),
    as the bench's runs would write them; returns (frame, segment infos, whole run). plan:
    segment_plan (two segments, without the 0 dB pattern) unless given; single_plan's run
    with the 0 dB pattern past the frame gets the ideal lane's waveforms held at their ends
    there. flip: (slicer, edge) of a decision made wrong (synthetic_run)."""
    t, w, info, vdd = deck_tests.synthetic_run(flip=flip)
    if plan is None:
        frame, segs = lane.segment_plan(deemph, zero_db=False)
    else:
        frame, segs = plan(deemph)
        end = max(seg["g0"] * UI + seg["tstop"] for seg in segs)
        if end > t[-1] + 1e-15:
            extra = np.arange(t[-1] + 1e-12, end + 0.5e-12, 1e-12)
            w = {name: np.concatenate((v, np.full(extra.size, v[-1]))) for name, v in w.items()}
            # the clocks go on (synthetic_run's: ck rises 0.5 UI after d_rx = 0.6 ns, every 2 UI)
            ck = np.where((extra - (0.6e-9 + 0.5 * UI)) % (2 * UI) < UI, vdd, 0.0)
            w["v(xlane.xrx.ck)"][-extra.size:], w["v(xlane.xrx.ckb)"][-extra.size:] = ck, vdd - ck
            t = np.concatenate((t, extra))
    names = list(w)
    infos = []
    for n, seg in enumerate(segs):
        start = seg["g0"] * UI
        keep = (t >= start - 1e-15) & (t <= start + seg["tstop"] + 1e-15)
        if cut is not None and n == cut[0]:
            keep &= t <= start + cut[1]
        data = f"{seg['name']}.txt"
        rows = [" ".join(x for name in names for x in ("time", name))]
        # each row "t w t w ...", every value as f"{x:.12e}" ("%.12e" % x, one format a row)
        columns = np.stack([c for name in names for c in (t[keep] - start, w[name][keep])], axis=1)
        line = " ".join(["%.12e"] * columns.shape[1])
        rows += [line % tuple(r) for r in columns.tolist()]
        if garble is not None and n == garble:
            rows[len(rows) // 2] = rows[len(rows) // 2].replace("e-", "x-", 1)
        (folder / data).write_text("\n".join(rows) + "\n")
        infos.append(dict(seg, data=data, vectors=names, lane=[int(x) for x in seg["lane"]]))
    return frame, infos, (t, w, info, vdd)


def _joined_as_whole(tmp_path, frame, infos, t, w, info, vdd):
    """The joined run's analysis against the ideal whole run's: no error, the same count, the
    same figures and lag; returns (decided, joins) of the joined run."""
    tj, wj, decided, joins = lane.joined_run(tmp_path, frame, infos, vdd)
    whole, whole_report = lane.analyse_main(t, w, info, vdd, deck_tests.CODES)
    got, report = lane.analyse_main(tj, wj, frame, vdd, deck_tests.CODES, decided=decided)
    assert got["symbol_errors"] == 0 and got["symbols"] == lane.PRBS_SYMBOLS == whole["symbols"]
    for key in ("subeye_height_mv", "subeye_width_ui", "energy_pj_bit", "rlm_trained"):
        assert got[key] == pytest.approx(whole[key], rel=1e-9, abs=1e-9)
    assert report["lag"] == whole_report["lag"]
    return decided, joins


def test_joined_run_gives_the_whole_runs_figures(tmp_path):
    frame, infos, (t, w, info, vdd) = write_segments(tmp_path)
    decided, joins = _joined_as_whole(tmp_path, frame, infos, t, w, info, vdd)
    # the receiver's join where B's first own symbol reaches the slicer input (0.6 ns), the
    # driver pad's where it reaches the pad (0.08 ns), the currents' as it leaves the serialiser
    split = frame["split"] * UI
    assert joins["v(xlane.xrx.slin)"][0] == pytest.approx(split + 0.6e-9, abs=2e-12)
    assert joins["v(pad_tx)"][0] == pytest.approx(split + 0.08e-9, abs=2e-12)
    assert joins["i(vvdd_drv)"] == [split]
    # one decision each UI from the first PRBS symbol at the serialiser to the end
    times = np.array([d[0] for d in decided])
    assert np.all(np.abs(np.diff(times) - UI) < 2e-12)


@pytest.mark.parametrize("deemph", [0, 2])
def test_joined_run_of_the_single_segment_gives_the_whole_runs_figures(tmp_path, deemph):
    # one segment over the frame: the same figures as the ideal whole run; with de-emphasis 2
    # its data goes on past the frame (the 0 dB pattern), which is not decided or compared
    frame, infos, (t, w, info, vdd) = write_segments(tmp_path, plan=lane.single_plan, deemph=deemph)
    assert len(infos) == 1
    decided, joins = _joined_as_whole(tmp_path, frame, infos, t, w, info, vdd)
    assert joins == {name: [] for name in w}
    times = np.array([d[0] for d in decided])
    assert times[0] >= frame["first_prbs"] * UI and times[-1] < frame["tstop"]
    assert np.all(np.abs(np.diff(times) - UI) < 2e-12)
    # an error in the run is counted
    frame, infos, (t, w, info, vdd) = write_segments(tmp_path, plan=lane.single_plan, deemph=deemph, flip=(1, 40))
    tj, wj, decided, _ = lane.joined_run(tmp_path, frame, infos, vdd)
    got, _ = lane.analyse_main(tj, wj, frame, vdd, deck_tests.CODES, decided=decided)
    assert got["symbol_errors"] == 1 and got["symbols"] == lane.PRBS_SYMBOLS


def test_joined_run_counts_an_error_in_either_segment(tmp_path):
    frame, infos, (t, w, info, vdd) = write_segments(tmp_path)
    # slicer 1 (ck, middle) of segment B decides one symbol wrong: one error in all
    seg = infos[1]
    tb, wb = lane.read_segment(tmp_path, seg)
    k = np.flatnonzero(tb > frame["split"] * UI + 3e-9)[0]
    q = wb["v(q1)"].copy()
    span = (tb >= tb[k]) & (tb < tb[k] + 250e-12)
    q[span] = 0.7 - q[span]
    names = seg["vectors"]
    rows = [" ".join(x for name in names for x in ("time", name))]
    local = tb - seg["g0"] * UI
    rows += [" ".join(f"{local[i]:.12e} {(q if name == 'v(q1)' else wb[name])[i]:.12e}" for name in names)
             for i in range(tb.size)]
    (tmp_path / seg["data"]).write_text("\n".join(rows) + "\n")
    tj, wj, decided, _ = lane.joined_run(tmp_path, frame, infos, vdd)
    got, _ = lane.analyse_main(tj, wj, frame, vdd, deck_tests.CODES, decided=decided)
    assert got["symbol_errors"] == 1 and got["symbols"] == lane.PRBS_SYMBOLS


def test_joined_run_refuses_a_garbled_or_short_segment(tmp_path):
    frame, infos, (_, _, _, vdd) = write_segments(tmp_path, garble=1)
    with pytest.raises(lane.spicerun.SpiceError):
        lane.joined_run(tmp_path, frame, infos, vdd)
    frame, infos, (_, _, _, vdd) = write_segments(tmp_path, cut=(0, 10e-9))
    with pytest.raises(lane.BenchError, match="covers"):
        lane.joined_run(tmp_path, frame, infos, vdd)
    frame, infos, (_, _, _, vdd) = write_segments(tmp_path)
    (tmp_path / infos[1]["data"]).unlink()
    with pytest.raises(lane.spicerun.SpiceError):
        lane.joined_run(tmp_path, frame, infos, vdd)


def test_joined_run_refuses_segments_that_leave_a_symbol_out(tmp_path):
    # segment B's own symbols said to start 2 UI later than A's end: A's decisions stop at its
    # own end, B's begin 2 UI later... B's window starts at its own start, so the join finds
    # the two symbols between undecided
    frame, infos, (_, _, _, vdd) = write_segments(tmp_path)
    a, b = infos
    a = dict(a, own=(a["own"][0], a["own"][1]))
    b2 = dict(b, own=(b["own"][0] + 2, b["own"][1]))
    parts = []
    first = frame["first_prbs"] * UI
    t_a, w_a = lane.read_segment(tmp_path, a)
    t_b, w_b = lane.read_segment(tmp_path, b2)
    d_rx = 0.6e-9
    parts.append(lane.decisions(t_a, w_a, vdd, first, a["own"][1] * UI + d_rx))
    parts.append(lane.decisions(t_b, w_b, vdd, b2["own"][0] * UI + d_rx, np.inf))
    with pytest.raises(lane.BenchError, match="missing"):
        lane.join_decisions(parts)
