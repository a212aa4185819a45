"""The lane bench's analysis (benches/lane.py) of the joined run: the arrivals, the clock
edges and the slicer decisions, the lag search, the symbol errors and the sub-eyes
(analyse_main), the RLM at de-emphasis 0 (analyse_0db), the thresholds' taps (read_taps,
threshold_report), the energy (clock_energy) and the CPU time of an ngspice run (spice_cpu).
"""

import re
from pathlib import Path

import numpy as np

from lane_deck import BenchError, CK_PERIOD, CLOCK_PORTS, EDGE, HOLD_UI, SUPPLIES, UI, WCK_PERIOD
from ebbquad import measure, spicerun  # noqa: E402 (lane_deck puts the root on sys.path)


MAX_LAG = 16                 # symbols: bound of the alignment search (2 ns; the lane's
                             # latency from serialiser to slicer is about 1 ns)
Q_SAMPLE = 0.85              # a slicer's latched q is read this share of the ck period after ck rises
PI_STEP = 250e-12 / 64       # s a PI code (docs/conventions.md); a higher code delays ck
THRESHOLD_STEP = 0.080 / 31  # V a threshold code (nominal; the taps themselves are read)


# -------------------------------------------------------------------------------- analysis

def arrival(t, v, levels, first, count, d_max=3e-9):
    """Delay (s) from the serialiser's symbol grid to waveform v: the lag of best correlation.

    The ideal waveform is levels[k] over [k*UI, (k+1)*UI); it is correlated with v over the
    symbols first .. first+count-1, for delays 0 .. d_max on a 1 ps grid (v interpolated).
    """
    from scipy.signal import correlate
    dt = 1e-12
    lv = np.asarray(levels, dtype=float)
    lo = first * UI
    hi = min((first + count) * UI, t[-1])
    if hi - lo - d_max < 10 * UI:
        raise BenchError("too short a window to find the arrival time")
    grid_u = lo + dt * np.arange(int(round((hi - lo) / dt)))
    grid_v = grid_u[grid_u >= lo + d_max - dt / 2]
    u = lv[np.floor(grid_u / UI + 1e-9).astype(int)]
    vs = np.interp(grid_v, t, v)
    vs = vs - vs.mean()
    score = correlate(u, vs, mode="valid")      # score[j]: delay d = (offset - j)*dt
    offset = len(grid_u) - len(grid_v)
    j = int(np.argmax(score))
    return float((offset - j) * dt)


def rising_edges(t, v, level):
    """Times (s) at which v rises through level, interpolated."""
    above = v > level
    idx = np.flatnonzero(~above[:-1] & above[1:])
    return t[idx] + (level - v[idx]) / (v[idx + 1] - v[idx]) * (t[idx + 1] - t[idx])


def clock_parity(edges, t_first):
    """0 or 1: the parity of the symbols whose UI at the slicer input (slin, the equaliser's
    output; symbol k over [t_first + k*UI, t_first + (k+1)*UI)) holds most of a clock's rising edges (s)."""
    index = np.floor((np.asarray(edges) - t_first) / UI).astype(int) % 2
    odd = int(np.count_nonzero(index))
    if 2 * odd == index.size:
        raise BenchError("a clock's edges fall as often in even as in odd symbols")
    return int(2 * odd > index.size)


def analyse_main(t, w, info, vdd, c, decided=None):
    """Figures and report of the lane's PRBS run, on one waveform over the frame (a whole run,
    or the segments joined by joined_run).

    decided: the slicers' decisions [(edge time, clock, symbol)] in time order (joined_run's);
    None reads them from w itself, from the frame's first PRBS symbol on. Each is compared once:
    the lag search (measure.align_and_count) runs over all of them."""
    lane = np.array(info["lane"])
    first = info["first_prbs"]
    sent = lane[first:]
    # slicer decisions: slicers 0,1,2 on ck, 3,4,5 on ckb; q read Q_SAMPLE of a period after
    if decided is None:
        decided = decisions(t, w, vdd, first * UI, np.inf)
    edges = {}
    for clock in ("ck", "ckb"):
        e = np.array([d[0] for d in decided if d[1] == clock])
        if e.size < 10:
            raise BenchError(f"{clock} has only {e.size} rising edges in the PRBS window")
        edges[clock] = e
    received = np.array([d[2] for d in decided])
    lag, errors, compared = measure.align_and_count(sent, received, MAX_LAG)

    # the slicer input (the receive equaliser's output slin in rx; the specification's sub-eye is
    # at the slicer input): arrival of the symbol grid, sub-eyes against each clock's thresholds
    v_rx = w["v(xlane.xrx.slin)"]
    d_rx = arrival(t, v_rx, lane, first, len(sent))
    t_first = first * UI + d_rx
    n_fit = int(np.floor((t[-1] - t_first) / UI)) - 1
    symbols = sent[:min(n_fit, len(sent))]
    win = (t >= first * UI) & (t <= t[-1])
    th_even = [float(np.mean(w[f"v(xlane.xrx.vth{k})"][win])) for k in (0, 1, 2)]
    th_odd = [float(np.mean(w[f"v(xlane.xrx.vth{k})"][win])) for k in (3, 4, 5)]
    # each clock's three slicers see only the symbols that its rising edges sample: fold those
    parity = {clock: clock_parity(edges[clock], t_first) for clock in ("ck", "ckb")}
    if parity["ck"] == parity["ckb"]:
        raise BenchError("ck and ckb sample symbols of the same parity")
    eyes = [measure.subeyes(t, v_rx, symbols, UI, t_first, th, parity=parity[clock])
            for th, clock in ((th_even, "ck"), (th_odd, "ckb"))]
    height = min(float(np.min(e["height_v"])) for e in eyes)
    width = min(float(np.min(e["width_ui"])) for e in eyes)
    # the same folds' widths at the thresholds themselves (no window): the model's comparison
    at_threshold = [measure.subeyes(t, v_rx, symbols, UI, t_first, th, window_v=0.0,
                                    parity=parity[clock])["width_ui"]
                    for th, clock in ((th_even, "ck"), (th_odd, "ckb"))]

    # RLM at the driver pad on the linearity pattern
    v_tx = w["v(pad_tx)"]
    d_tx = arrival(t, v_tx, lane, first, len(sent))
    starts = [(info["first_hold"] + j * HOLD_UI) * UI + d_tx for j in range(4)]
    tx_levels = measure.levels_from_holds(t, v_tx, starts, UI, HOLD_UI)
    rlm_trained = measure.rlm(tx_levels)

    # energy of the four supplies over the compared symbols (as they leave the serialiser)
    t0 = first * UI
    t1 = t0 + compared * UI
    energy = measure.energy_pj_per_bit(t, {s: w[f"i(v{s})"] for s in SUPPLIES},
                                       {s: vdd for s in SUPPLIES}, t0, t1, 2 * compared)
    energy_by = {s: measure.energy_pj_per_bit(t, {s: w[f"i(v{s})"]}, {s: vdd}, t0, t1, 2 * compared)
                 for s in SUPPLIES}

    # report: eye centre, sampling instants, codes nearest the eye's centres
    centre = float(np.mean(eyes[0]["centre_t"]))  # s into the UI at the slicer input (slin)
    phases = {}
    for clock in ("ck", "ckb"):
        phases[clock] = float(np.median(((edges[clock] - t_first) % UI)))
    k = np.arange(len(symbols))
    at = t_first + k * UI + centre
    samples = np.interp(at, t, v_rx)
    level_v = [float(np.mean(samples[symbols == lv])) for lv in range(4)]
    mids = [0.5 * (np.max(samples[symbols == j]) + np.min(samples[symbols == j + 1])) for j in range(3)]
    shift = (centre - phases["ck"] + UI / 2) % UI - UI / 2   # ck must move this much later
    pi_new = int(round(c["pi"] + shift / PI_STEP)) % 64
    report = {
        "t_first_rx_s": t_first, "delay_tx_s": d_tx, "delay_rx_s": d_rx,
        "eye_centre_in_ui_s": centre, "eye_centres_s": [e["centre_t"].tolist() for e in eyes],
        "ck_rise_in_ui_s": phases["ck"], "ckb_rise_in_ui_s": phases["ckb"],
        "ck_shift_s": float(shift), "pi_code": c["pi"], "pi_code_nearest_centre": pi_new,
        "levels_rx_v": level_v, "subeye_mid_v": [float(m) for m in mids],
        "thresholds_even_v": th_even, "thresholds_odd_v": th_odd,
        "heights_v": [e["height_v"].tolist() for e in eyes],
        "widths_ui": [e["width_ui"].tolist() for e in eyes],
        "widths_at_threshold_ui": [w.tolist() for w in at_threshold],
        "parity": parity,
        "levels_tx_v": tx_levels.tolist(), "lag": lag,
    }
    figures = {"symbol_errors": errors, "symbols": compared,
               "subeye_height_mv": height * 1e3, "subeye_width_ui": width,
               "energy_pj_bit": energy, "rlm_trained": rlm_trained}
    figures.update({f"energy_{s[4:]}_pj_bit": e for s, e in energy_by.items()})
    return figures, report


def decisions(t, w, vdd, lo, hi):
    """The slicers' decisions of one run whose clock edges fall in [lo, hi) (s): a list of
    (edge time, clock, symbol), the symbol decoded from the three slicers of that clock (0, 1, 2
    on ck; 3, 4, 5 on ckb) read Q_SAMPLE of a WCK period after the edge. An edge whose reading
    falls after the data's end is left out (the joining then finds its symbol missing)."""
    out = []
    for clock, ks in (("ck", (0, 1, 2)), ("ckb", (3, 4, 5))):
        e = rising_edges(t, w[f"v(xlane.xrx.{clock})"], vdd / 2)
        e = e[(e >= lo) & (e < hi) & (e + Q_SAMPLE * WCK_PERIOD <= t[-1])]
        if e.size == 0:
            continue
        at = e + Q_SAMPLE * WCK_PERIOD
        q = [measure.sample(t, w[f"v(q{k})"], at, 0.5, vdd) for k in ks]
        out += [(float(te), clock, int(sym)) for te, sym in zip(e, measure.decode(*q))]
    out.sort()
    return out


def analyse_0db(t, w, levels, first):
    """RLM at the driver pad of a linearity pattern whose first hold is symbol `first` of
    `levels` (symbol k over [k*UI, (k+1)*UI) of t): the arrival over the pattern itself, then
    the four holds' levels."""
    v_tx = w["v(pad_tx)"]
    d_tx = arrival(t, v_tx, levels, first, 4 * HOLD_UI, d_max=1e-9)
    starts = [(first + j * HOLD_UI) * UI + d_tx for j in range(4)]
    return measure.rlm(measure.levels_from_holds(t, v_tx, starts, UI, HOLD_UI))


def threshold_report(report, taps, c):
    """Add the threshold codes whose ladder taps lie nearest the sub-eyes' vertical centres."""
    if taps is None or len(taps) != 96:
        return
    nearest = []
    for k in range(6):
        window = np.array(taps[32 * (k % 3): 32 * (k % 3) + 32])
        nearest.append(int(np.argmin(np.abs(window - report["subeye_mid_v"][k % 3]))))
    report["threshold_codes"] = c["thresholds"]
    report["threshold_codes_nearest_centre"] = nearest


def read_taps(log):
    taps = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        m = re.match(r"\s*ladder_tap\s+(\d+)\s+(\S+)", line)
        if m:
            taps[int(m[1])] = float(m[2])
    return [taps[j] for j in range(96)] if len(taps) == 96 else None


# ------------------------------------------------------------------ energy and CPU time

def clock_energy(folder, frame, segments, vdd, figures):
    """The serialisers' clock pins in the serialiser's share of the energy.

    The bench's four 2 GHz phases reach the four mux4 clock inputs each through 100 ohm; in the
    product the controller's clock tree drives those gates, and its CMOS buffers at vdd pay
    vdd times the net charge that flows into the pins through their pull-ups, from each rising
    edge's start to the next falling edge's (measure.clock_energy_pj_per_bit: C*vdd^2 a cycle;
    the energy drawn from the sources' voltages less what their resistors burn is what the pins
    keep, about 0 over whole cycles, and is no cost of the tree). The charge is read on each
    segment's raw time points (its info['clocks'], in the frame's time) over its share of the
    window of energy_pj_bit: the compared symbols as they leave the serialiser, 2 bits a
    symbol, split where the next segment's own symbols begin (as the supplies' energy is).
    Returns energy_ser_clock_pj_bit, energy_ser_supply_pj_bit (vdd_ser alone) and
    energy_ser_pj_bit and energy_pj_bit with the clocks added to figures' own.
    """
    compared = figures["symbols"]
    t0 = frame["first_prbs"] * UI
    t1 = t0 + compared * UI
    cuts = [t0] + [min(max(seg["own"][0] * UI, t0), t1) for seg in segments[1:]] + [t1]
    e = 0.0
    for n, seg in enumerate(segments):
        a, b = cuts[n], cuts[n + 1]
        if not b > a:
            continue
        clocks = seg.get("clocks")
        if not clocks:
            raise BenchError(f"segment {seg['name']} recorded no serialiser clock currents")
        t, w = spicerun.read_wrdata(folder / clocks["data"], clocks["vectors"])
        t = t + seg["g0"] * UI
        into, pull_up = {}, {}
        for name in clocks["vectors"]:
            m = re.fullmatch(r"i\(vs_(ck\d+)\)", name)
            if not m or m[1] not in CLOCK_PORTS:
                raise BenchError(f"{name} is not the current of a serialiser clock source")
            # ngspice's sign: a source's current is negative while it pushes current into the pin
            into[name] = -w[name]
            pull_up[name] = pull_up_intervals(int(m[1][2:]) / 90 * UI, CK_PERIOD, a, b)
        e += measure.clock_energy_pj_per_bit(t, into, pull_up, vdd, a, b, 2 * compared)
    return {"energy_ser_clock_pj_bit": e, "energy_ser_supply_pj_bit": figures["energy_ser_pj_bit"],
            "energy_ser_pj_bit": figures["energy_ser_pj_bit"] + e,
            "energy_pj_bit": figures["energy_pj_bit"] + e}


def pull_up_intervals(phase, period, t0, t1):
    """[(start, stop), ...] (s) of a bench clock of clock_points(phase, period, period/2) that meet
    [t0, t1]: from the start of each rising edge (EDGE/2 before its 50 % point at phase mod
    period) to the start of the next falling edge, half a period later."""
    first = (phase - EDGE / 2) % period
    n0 = int(np.floor((t0 - first) / period)) - 1
    n1 = int(np.ceil((t1 - first) / period)) + 1
    out = [(first + n * period, first + n * period + period / 2) for n in range(max(n0, 0), n1)]
    return [(a, b) for a, b in out if b > t0 and a < t1]


def spice_cpu(log):
    """The CPU seconds of a run (user + system), from the line that the runner appends to its
    log (spicerun.CPU_LINE, from os.wait4: two runs side by side can't be told apart by this
    process's counters). Not ngspice's "Total analysis time": that is its elapsed time, which a
    run that shares its core with another doubles (run C3B4 of docs/runs.md)."""
    pattern = rf"(?m)^{re.escape(spicerun.CPU_LINE)} = (\S+)$"
    found = re.findall(pattern, Path(log).read_text(errors="replace"))
    if not found:
        raise BenchError(f"{log}: no '{spicerun.CPU_LINE}' line (the runner writes it after the run)")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"{log}: '{spicerun.CPU_LINE}' is not a number: {found[-1]!r}") from None
