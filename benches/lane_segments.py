"""The lane bench's segments (benches/lane.py): their plans in the symbol frame and their join
into one run (joined_run: the receiver's vectors, the driver pad's and the supply currents, each
from the segment that owns the time; the slicer decisions of each segment's own window,
join_decisions).

Two plans (lane.py's PLANS, --plan): single_plan, one segment over the whole frame (192 UI at
de-emphasis 0), and segment_plan, two segments side by side (A and B, 128 + 132 UI at
de-emphasis 0), the only plan up to CI run Z10. B's prefix level and 48-UI warm-up stand in for
the frame's history before it, and that leaves B's symbols about 1 mV low at the slicer input
(runs LC1 .. LC8 of docs/runs.md, "Cheaper lane segments (2026-12-20)"); the two segments cost
40,628 ngspice iterations at tt where the single run costs 29,115, for about 70 % of its wall.
"""

import re
from pathlib import Path

import numpy as np

from lane_deck import BenchError, HOLD_UI, UI, sequences
from lane_analysis import arrival, decisions
from ebbquad import spicerun, stimulus as st  # noqa: E402 (lane_deck puts the root on sys.path)


TAIL_UI = 8                  # the single segment and segment B: simulated after the frame's last symbol leaves the
                             # serialiser: that symbol reaches the slicer input about 4.6 UI
                             # later (0.58 ns at tt) and its decision is read 1.7 UI after its
                             # clock edge (Q_SAMPLE), so the lag search finds 144 symbols to
                             # compare with about 2.7 UI to spare at tt (it was 12 UI). A
                             # segment's length stays a multiple of 4 UI (500 ps), so that its
                             # stop time is on the 4 ps grid that linearize writes
A_TAIL_UI = 4                # segment A without the 0 dB pattern: simulated after its run-out,
                             # 12 UI after its last own symbol leaves the serialiser (that
                             # symbol's decision is read about 6.3 UI after at tt)
ZERO_DB_TAIL_UI = 4          # segment A: level 0 after the 0 dB pattern, its end (the pattern's
                             # last hold is read up to 7/8 of it after the driver pad's delay)
PREFIX_UI = 8                # each segment: its first level held this long after the operating
                             # point, before its symbols of the frame begin
WARMUP_UI = 48               # segment B: symbols of the frame before its own, not analysed: the
                             # channel's step is within 3 % of its end 6 ns after an edge
                             # (the characterised step at tt), the equaliser's within 0.5 % after
                             # 0.7 ns, the clock driver's AC coupling (20 kohm, 40 fF) settles
                             # with 0.8 ns; at 48 UI the channel's tail of the history that the
                             # segment replaces by its prefix level is about 1 mV at slin
HISTORY_UI = 64              # segment B's prefix level: the level nearest the mean of the frame's
                             # lane symbols over the 64 UI before its warm-up (the channel's
                             # tail carries that mean)
RUNOUT_UI = 8                # segment A: symbols of the frame after its own, not analysed (their
                             # precursor reaches the last own symbol's UI at the slicer input)
SETTLE_UI = 16               # after a de-emphasis code change (a register write through the code
                             # pins' 100 ohm sources, 25 ps edges): 2 ns at level 0 before the pattern
MIN_OWN = 40                 # symbols a segment owns at least (segment A's arrival needs 34)


def segment_plan(deemph, prbs_symbols=None, zero_db=True):
    """The transistor lane's two segments, windows of the symbol frame (sequences) that run side
    by side; returns (frame info, [segment A, segment B]).

    A: PREFIX_UI at level 0, the frame from the linearity pattern (trained de-emphasis) through
       its own PRBS symbols [0, n1) and RUNOUT_UI more; with zero_db and a trained de-emphasis
       other than 0, then SETTLE_UI at level 0 with the de-emphasis code set to 0 at its start
       (a register write, code_changes), the linearity pattern again (rlm_0db) and
       ZERO_DB_TAIL_UI at level 0, its end; else A_TAIL_UI after the run-out. With de-emphasis 0
       the one pattern serves both RLM figures.
    B: PREFIX_UI at the level nearest the mean of the frame's HISTORY_UI symbols before its
       warm-up, WARMUP_UI symbols of the frame, then its own PRBS symbols [n1, end) to the
       frame's end, and TAIL_UI.
    n1 balances the two segments' stop times, with each segment's start in the frame (g0, in
    symbols) a multiple of 4 UI, so that the quarter-rate clocks, WCK and the mux streams keep
    their phases in the frame. Each segment dict: name, g0, lane and neighbour (its own levels
    from its t = 0), own (the frame's indices of its own PRBS symbols), changes ([(t in the
    segment, de-emphasis code)]), holds ({'trained': frame index of the pattern's first hold,
    'zero_db': the same or None}), tstop (s), taps.
    """
    lane, neighbour, first, first_hold = sequences(True, prbs_symbols)
    n = len(lane) - first
    pattern = first - first_hold
    with_0db = zero_db and deemph != 0
    a_after = SETTLE_UI + pattern + ZERO_DB_TAIL_UI if with_0db else A_TAIL_UI

    def lengths(n1):
        return (PREFIX_UI + pattern + n1 + RUNOUT_UI + a_after, PREFIX_UI + WARMUP_UI + n - n1 + TAIL_UI)

    fits = [n1 for n1 in range(MIN_OWN, n - MIN_OWN + 1)
            if (first + n1 - WARMUP_UI - PREFIX_UI) % 4 == 0 and (PREFIX_UI + pattern + n1 + RUNOUT_UI) % 4 == 0]
    if not fits or (first_hold - PREFIX_UI) % 4:
        raise BenchError("no split of the PRBS symbols keeps both segments on the clocks' phases")
    # on a tie the smaller n1: at ff (de-emphasis 0) that keeps L21's split 148, and with it
    # which sub-eye is the smallest (C3L10 at split 152 and C3L11 with PWL sources there
    # moved 4 symbols into A and made ckb's low sub-eye, 0.16 mV below ck's, the smallest)
    n1 = min(fits, key=lambda k: (abs(lengths(k)[0] - lengths(k)[1]), k))
    if any(x % 4 for x in lengths(n1)):
        raise BenchError("a segment's stop time is off the 4 UI grid")

    a_end = first + n1 + RUNOUT_UI
    a_lane = np.concatenate((np.zeros(PREFIX_UI, np.int8), lane[first_hold:a_end]))
    a_nb = np.concatenate((np.zeros(PREFIX_UI, np.int8), neighbour[first_hold:a_end]))
    g0_a = first_hold - PREFIX_UI
    changes, zero_hold = [], first_hold if zero_db else None
    a_tail = A_TAIL_UI
    if with_0db:
        # the write as the run-out ends: its first effect at the slicer input comes about
        # RUNOUT_UI + 4 UI after A's last own symbol, whose decision is read by then
        t_change = len(a_lane) * UI
        quiet = np.zeros(SETTLE_UI, np.int8)
        zero_hold = g0_a + len(a_lane) + len(quiet)
        a_lane = np.concatenate((a_lane, quiet, st.linearity_pattern(HOLD_UI),
                                 np.zeros(ZERO_DB_TAIL_UI, np.int8)))
        a_nb = np.concatenate((a_nb, np.zeros(len(a_lane) - len(a_nb), np.int8)))
        changes = [(t_change, 0)]
        a_tail = 0
    warm = first + n1 - WARMUP_UI
    history = lane[max(0, warm - HISTORY_UI):warm]
    level = int(np.clip(np.round(np.mean(history)), 0, 3)) if history.size else 0
    b_lane = np.concatenate((np.full(PREFIX_UI, level, np.int8), lane[warm:]))
    b_nb = np.concatenate((np.zeros(PREFIX_UI, np.int8), neighbour[warm:]))
    segments = [
        {"name": "lane_a", "g0": g0_a, "lane": a_lane, "neighbour": a_nb, "own": (first, first + n1),
         "changes": changes, "holds": {"trained": first_hold, "zero_db": zero_hold},
         "tstop": (len(a_lane) + a_tail) * UI, "taps": True, "prefix_level": 0},
        {"name": "lane_b", "g0": warm - PREFIX_UI, "lane": b_lane, "neighbour": b_nb,
         "own": (first + n1, len(lane)), "changes": [], "holds": {"trained": None, "zero_db": None},
         "tstop": (len(b_lane) + TAIL_UI) * UI, "taps": False, "prefix_level": level},
    ]
    for seg in segments:
        if seg["g0"] % 4 or len(seg["lane"]) % 4:
            raise BenchError(f"segment {seg['name']} is off the clocks' phases")
    frame = {"first_prbs": first, "first_hold": first_hold, "lane": lane.tolist(),
             "tstop": (len(lane) + TAIL_UI) * UI, "prbs": True, "split": first + n1}
    return frame, segments


def single_plan(deemph, prbs_symbols=None, zero_db=True):
    """The transistor lane as one segment over the whole frame (sequences); returns (frame info,
    [segment]) in the form of segment_plan's.

    PREFIX_UI at level 0 from the frame's symbol first_hold - PREFIX_UI (a multiple of 4, so
    that the quarter-rate clocks, WCK and the mux streams keep the frame's phases), the frame
    from the linearity pattern (trained de-emphasis) through its last PRBS symbol, then TAIL_UI,
    its end. With zero_db and a trained de-emphasis other than 0, the tail holds what the
    serialiser sends after the frame's last symbol when its streams stop (the last four symbols
    again, twice), the de-emphasis code is set to 0 at the tail's end (a register write,
    code_changes; its first effect reaches the slicer input about TAIL_UI + 4 UI after the last
    symbol, whose decision is read by then), then SETTLE_UI at level 0, the linearity pattern
    again (rlm_0db) and ZERO_DB_TAIL_UI at level 0, its end. With de-emphasis 0 the one
    pattern serves both RLM figures. The segment dict as segment_plan's; its own symbols are
    every PRBS symbol of the frame.
    """
    lane, neighbour, first, first_hold = sequences(True, prbs_symbols)
    g0 = first_hold - PREFIX_UI
    if g0 % 4 or (len(lane) - first_hold) % 4:
        raise BenchError("the single segment is off the clocks' phases")
    seg_lane = np.concatenate((np.zeros(PREFIX_UI, np.int8), lane[first_hold:]))
    seg_nb = np.concatenate((np.zeros(PREFIX_UI, np.int8), neighbour[first_hold:]))
    changes, zero_hold, tail = [], first_hold if zero_db else None, TAIL_UI
    if zero_db and deemph != 0:
        # the streams held at their last bits send the last four symbols again: written out
        # for TAIL_UI, then the write, the quiet level 0 and the pattern at code 0
        again = np.tile(lane[-4:], TAIL_UI // 4)
        t_change = (len(seg_lane) + len(again)) * UI
        quiet = np.zeros(SETTLE_UI, np.int8)
        zero_hold = g0 + len(seg_lane) + len(again) + len(quiet)
        seg_lane = np.concatenate((seg_lane, again, quiet, st.linearity_pattern(HOLD_UI),
                                   np.zeros(ZERO_DB_TAIL_UI, np.int8)))
        seg_nb = np.concatenate((seg_nb, np.full(len(again), neighbour[-1], np.int8),
                                 np.zeros(len(seg_lane) - len(seg_nb) - len(again), np.int8)))
        changes = [(t_change, 0)]
        tail = 0
    tstop_ui = len(seg_lane) + tail
    if tstop_ui % 4:
        raise BenchError("the segment's stop time is off the 4 UI grid")
    segment = {"name": "lane_run", "g0": g0, "lane": seg_lane, "neighbour": seg_nb,
               "own": (first, len(lane)), "changes": changes,
               "holds": {"trained": first_hold, "zero_db": zero_hold},
               "tstop": tstop_ui * UI, "taps": True, "prefix_level": 0}
    frame = {"first_prbs": first, "first_hold": first_hold, "lane": lane.tolist(),
             "tstop": (len(lane) + TAIL_UI) * UI, "prbs": True, "split": len(lane)}
    return frame, [segment]


def join_decisions(parts, ui=UI):
    """One list of decisions from the segments' own ones (each a list of decisions, in the
    order of the segments, each restricted to its own window): raises BenchError unless every
    part holds decisions, the parts follow each other in time and consecutive decisions are
    between 0.5 and 1.5 UI apart (one symbol a UI: closer is a symbol decided twice, farther a
    symbol missing)."""
    joined = []
    for n, part in enumerate(parts):
        if not part:
            raise BenchError(f"segment {n} has no decision in its window")
        if joined and part[0][0] <= joined[-1][0]:
            raise BenchError(f"segment {n}'s decisions start before segment {n - 1}'s end: "
                             "a symbol decided twice")
        joined += sorted(part)
    times = np.array([d[0] for d in joined])
    gaps = np.diff(times)
    if gaps.size and gaps.min() < 0.5 * ui:
        at = times[int(np.argmin(gaps))]
        raise BenchError(f"two decisions {gaps.min() * 1e12:.1f} ps apart at {at * 1e9:.4f} ns: "
                         "a symbol decided twice")
    if gaps.size and gaps.max() > 1.5 * ui:
        at = times[int(np.argmax(gaps))]
        raise BenchError(f"no decision for {gaps.max() * 1e12:.1f} ps after {at * 1e9:.4f} ns: "
                         "a symbol missing")
    return joined


def join_traces(pieces, joins):
    """The segments' waveforms joined into one on the frame's time: returns (t, {name: v}).

    pieces: [(t, w)] of the segments in order, t in the frame's time (s), each with the same
    vector names. joins: {name: [time of each join]} (s), one time fewer than pieces, rising:
    piece n gives vector `name` from its join n-1 up to (not including) join n. The time grid is
    the union of the pieces' points (equal where their steps are, as the frame's 4 UI multiples
    keep them); a piece that does not cover its share of a vector raises BenchError."""
    names = list(pieces[0][1])
    for n, (_, w) in enumerate(pieces):
        if list(w) != names:
            raise BenchError(f"segment {n} holds other vectors than segment 0")
    if set(joins) != set(names):
        raise BenchError(f"joins name {sorted(joins)}, the vectors are {sorted(names)}")
    t = np.unique(np.round(np.concatenate([tp for tp, _ in pieces]), 15))
    lo, hi = pieces[0][0][0], pieces[-1][0][-1]
    t = t[(t >= lo - 1e-15) & (t <= hi + 1e-15)]
    out = {}
    for name in names:
        cuts = list(joins[name])
        if len(cuts) != len(pieces) - 1 or np.any(np.diff(cuts) <= 0):
            raise BenchError(f"{name}: {len(cuts)} join times for {len(pieces)} segments, or not rising")
        edges = [lo] + cuts + [hi]
        v = np.empty(t.shape)
        for n, (tp, wp) in enumerate(pieces):
            a, b = edges[n], edges[n + 1]
            if tp[0] > a + 1e-15 or tp[-1] < b - 1e-15:
                raise BenchError(f"segment {n} covers {tp[0] * 1e9:.4f} .. {tp[-1] * 1e9:.4f} ns, "
                                 f"not its share {a * 1e9:.4f} .. {b * 1e9:.4f} ns of {name}")
            sel = (t >= a) & ((t < b) if n < len(pieces) - 1 else (t <= b + 1e-15))
            v[sel] = np.interp(t[sel], tp, wp[name])
        out[name] = v
    return t, out


def read_segment(folder, seg):
    """(t in the frame's time, {vector: values}) of a segment's data file, checked
    (spicerun.read_wrdata), and covering the segment from its start to its stop time."""
    t, w = spicerun.read_wrdata(Path(folder) / seg["data"], seg["vectors"])
    if t[0] > 1e-15 or t[-1] < seg["tstop"] * (1 - 1e-9):
        raise BenchError(f"{seg['data']}: covers {t[0] * 1e9:.4f} .. {t[-1] * 1e9:.4f} ns of "
                         f"0 .. {seg['tstop'] * 1e9:.4f} ns")
    return t + seg["g0"] * UI, w


RX_VECTORS = re.compile(r"v\((pad_rx|xlane\.xrx\..*|q\d)\)")
EDGE_GUARD = 10e-12          # s: no clock edge may lie this near a join of the decisions


def joined_run(folder, frame, segments, vdd):
    """The segments of a run read and joined: returns (t, w, decided, joins).

    The joins sit at the first own symbol of each segment after the first, in the frame's
    time: for the currents as the symbol leaves the serialiser (split*UI), for v(pad_tx) when
    it reaches the driver pad and for the receiver's vectors when it reaches the slicer input
    (the arrival of the frame's symbols in the first segment, over its own PRBS symbols).
    decided: the joined decisions (join_decisions), each segment's from the clock edges in its
    window at the slicer input, the first's from the frame's first PRBS symbol on.
    """
    lane = np.array(frame["lane"])
    first = frame["first_prbs"]
    pieces = [read_segment(folder, seg) for seg in segments]
    t_a, w_a = pieces[0]
    own = segments[0]["own"]
    d_tx = arrival(t_a, w_a["v(pad_tx)"], lane, own[0], own[1] - own[0])
    d_rx = arrival(t_a, w_a["v(xlane.xrx.slin)"], lane, own[0], own[1] - own[0])
    starts = [seg["own"][0] * UI for seg in segments[1:]]
    joins = {}
    for name in pieces[0][1]:
        if name == "v(pad_tx)":
            joins[name] = [s + d_tx for s in starts]
        elif RX_VECTORS.fullmatch(name):
            joins[name] = [s + d_rx for s in starts]
        else:
            joins[name] = list(starts)
    # the last window ends with the frame (TAIL_UI after its last symbol): what a single
    # segment runs after it (the 0 dB pattern) is not decided
    cuts = [first * UI] + [s + d_rx for s in starts] + [frame["tstop"]]
    parts = []
    for n, (tp, wp) in enumerate(pieces):
        part = decisions(tp, wp, vdd, cuts[n], cuts[n + 1])
        near = [d for d in part for c in cuts[1:-1] if abs(d[0] - c) < EDGE_GUARD]
        if near:
            raise BenchError(f"segment {n}: a clock edge {near[0][0] * 1e9:.4f} ns lies within "
                             f"{EDGE_GUARD * 1e12:g} ps of a join")
        parts.append(part)
    decided = join_decisions(parts)
    t, w = join_traces(pieces, joins)
    return t, w, decided, joins


def segment_levels(seg):
    """The lane's levels of a segment in the frame's indices (zeros before its start)."""
    return np.concatenate((np.zeros(seg["g0"], dtype=np.int8), np.array(seg["lane"], dtype=np.int8)))


def joins_summary(joins):
    """{'currents', 'pad_tx', 'receiver'}: the join times (s) of joined_run, for the report."""
    return {"currents": joins["i(vvdd_drv)"], "pad_tx": joins["v(pad_tx)"],
            "receiver": joins["v(xlane.xrx.slin)"]}
