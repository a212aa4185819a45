"""Noiseless waveforms and eyes of the model: sub-eyes, the eye centre, the linear ceiling.

Units: seconds, volts, UI (125 ps) for widths. Nothing here draws noise, prints or plots.

- slicer_input(): the receive stage and the steps at the slicer input (the CTLE's output, net
  slin): the pad's step and crosstalk through the CTLE (model.rx.RxStage); slicer_steps(): the
  pad's step through each of the stage's level steps (rx.SlicerSteps), with which every
  waveform and eye below follows the pad's level (a transition's step the weighted sum of them,
  the weights from the pad's levels: the functions take the pad's table beside the slicer's).
- waveform(): v(t) at the slicer input for a symbol pattern sent from t = 0, on a fine grid.
- lane_eye(): that waveform's sub-eyes measured as benches/lane.py measures the transistor
  lane (ebbquad.measure.subeyes, +-15 mV), each clock's slicers on their own symbols.
- slot_samples(): the steady-state samples of a periodic pattern at given sampling phases.
- centre(): the eye centre of one lane (Slice.eye_centre), noiseless, with the slicers' offsets.
- linear_ceiling(): the best smallest sub-eye over de-emphasis codes with linear levels.
- neighbour_alignment(): the lane bench's neighbour alignment ranked among all 127.
"""

import numpy as np
from .conv import fftconvolve

from ebbquad import measure, stimulus

from . import rx, tx

GRID_S = 0.25e-12           # fine grid of waveform()
FOLD_PHASES = 250           # phases a UI of the periodic folds (0.5 ps)
WINDOW_V = 0.015            # the sub-eye width's half window about the threshold (lane bench)


def slicer_input(params, neighbour=True, peaking=rx.PEAKING_RESET):
    """(stage, step, xstep) at the slicers' input: the receive CTLE (rx.RxStage) at a peaking
    code (0..3, default the reset code 1), the driver's normalised step through the channel and
    the CTLE, and the neighbour's crosstalk step through both (None with neighbour=False). A
    table of pad levels becomes the slicer input's by stage.levels(table)."""
    stage = rx.RxStage(params, peaking)
    step = stage.step(tx.pad_step(params, "rx"))
    xstep = stage.xtalk(tx.xtalk_step(params)) if neighbour else None
    return stage, step, xstep


def slicer_steps(params, peaking=rx.PEAKING_RESET):
    """(stage, steps): the receive CTLE at a peaking code and the driver's normalised step
    through each of its level steps (rx.SlicerSteps)."""
    stage = rx.RxStage(params, peaking)
    return stage, stage.steps(tx.pad_step(params, "rx"))


def _ref(step):
    return step.ref if isinstance(step, rx.SlicerSteps) else step


def pad_delay(step):
    """The delay (s) from a symbol's serialiser window to its UI at the slicer input: the step's
    50 % crossing (of the step at the slicer input, the pad's through the CTLE; of a SlicerSteps'
    reference, the middle level's). The symbol's UI there is [k*UI + delay, (k+1)*UI + delay)."""
    return _ref(step).crossing(0.5)


def lag(step, tau, ui):
    """Slot r sampled at r*UI + tau (s) decides the symbol sent at index r - lag (ints)."""
    return -np.floor((np.asarray(tau) - pad_delay(step)) / ui).astype(int)


def transition_weights(steps, pad_table, pattern, previous=None):
    """(P, B) the bases' weights of each symbol's transition (rx.SlicerSteps.weights), from the
    pad's level of the symbol before, P_{k-1} = pad_table[s_{k-1}][s_{k-2}], to its own; the
    pattern periodic (previous None), else after `previous` (held before it: P_{-1} and the
    level before it are pad_table[previous][previous])."""
    pattern = np.asarray(pattern, dtype=int)
    pads = symbol_levels(pad_table, pattern, previous)
    if previous is None:
        before = np.roll(pads, 1)
    else:
        before = np.concatenate(([np.asarray(pad_table)[previous, previous]], pads[:-1]))
    return steps.weights(before, pads)


def periodic_weighted(steps, levels, weights, ui, taus):
    """Samples of sum_k (L_k - L_{k-1}) sum_b weights[k, b] bases[b](t - k*UI) for a periodic
    level sequence L (P,), weights (P, B) summing to 1 on every row (each basis settles at 1),
    at t = q*UI + tau: (T, P) as tx.periodic_response (cursors past every basis's end telescope
    to L_{q - i_hi - 1})."""
    levels = np.asarray(levels, dtype=float)
    weights = np.asarray(weights, dtype=float)
    taus = np.atleast_1d(np.asarray(taus, dtype=float))
    period = levels.shape[-1]
    if weights.shape != (period, len(steps.bases)):
        raise ValueError("weights must give one row a symbol and one column a basis")
    i_lo = int(np.floor((steps.t0_s - taus.max()) / ui))
    i_hi = int(np.ceil((steps.t_end - taus.min()) / ui))
    i = np.arange(i_lo, i_hi + 1)
    delta = levels - np.roll(levels, 1)
    q = np.arange(period)
    index = (q[:, None] - i[None, :]) % period                     # (P, I)
    out = np.zeros((taus.size, period))
    for b, base in enumerate(steps.bases):
        if base.after != 1.0:
            raise ValueError("every basis must settle at 1")
        g = base.at(i[None, :] * ui + taus[:, None])               # (T, I)
        out += np.einsum("pi,ti->tp", (delta * weights[:, b])[index], g)
    out += levels[(q - i_hi - 1) % period][None, :]
    return out


def symbol_levels(table, pattern, previous=None):
    """V_k = table[s_k][s_{k-1}] (V) of a pattern; previous: the symbol before it, else the
    pattern taken as periodic (s_{-1} = its last symbol)."""
    pattern = np.asarray(pattern, dtype=int)
    before = np.concatenate(([pattern[-1] if previous is None else previous], pattern[:-1]))
    return np.asarray(table)[pattern, before]


def slot_samples(step, table, pattern, taus, ui, xstep=None, xlevels=None, pad_table=None):
    """(T, P) steady-state samples of the periodic pattern (P symbols) at slot q + tau (s).

    The lane's levels V_k = table[s_k][s_{k-1}] through `step` (a tx.Step, or rx.SlicerSteps
    with the pad's table pad_table, whose transitions then follow the pad's level), plus, if
    given, the neighbour's source levels xlevels (V, one a symbol index, periodic in P) through
    `xstep`.
    """
    if isinstance(step, rx.SlicerSteps):
        if pad_table is None:
            raise ValueError("the steps of a level-following stage need the pad's table")
        v = periodic_weighted(step, symbol_levels(table, pattern),
                              transition_weights(step, pad_table, pattern), ui, taus)
    else:
        v = tx.periodic_response(step, symbol_levels(table, pattern), ui, taus)
    if xstep is not None:
        v = v + tx.periodic_response(xstep, xlevels, ui, taus)
    return v


def waveform(step, table, symbols, ui, xstep=None, xlevels=None, tail_ui=None, dt=GRID_S, pad_table=None):
    """(t, v): v(t) (V) at the slicer input for `symbols` sent from t = 0, on a grid of dt (s).

    Before the pattern the lane idles at symbol 0 (level table[0][0]); after it the last symbol
    holds. The neighbour's source levels xlevels (V, one a symbol, 0 V before them, the last one
    holding after) go through xstep. The grid ends tail_ui UI after the last symbol (default:
    the step's delay plus 2 UI). step: a tx.Step, or rx.SlicerSteps with the pad's table
    pad_table (each transition through its weighted bases, transition_weights).
    """
    symbols = np.asarray(symbols, dtype=int)
    n = symbols.size
    per_ui = int(round(ui / dt))
    if abs(per_ui * dt - ui) > 1e-18:
        raise ValueError("dt must divide the UI")
    if tail_ui is None:
        tail_ui = int(np.ceil(max(pad_delay(step), 0) / ui)) + 2
    count = (n + tail_ui) * per_ui + 1
    t = np.arange(count) * dt
    levels = symbol_levels(table, symbols, previous=0)
    idle = float(np.asarray(table)[0, 0])
    deltas = np.diff(np.concatenate(([idle], levels)))
    if isinstance(step, rx.SlicerSteps):
        if pad_table is None:
            raise ValueError("the steps of a level-following stage need the pad's table")
        w = transition_weights(step, pad_table, symbols, previous=0)
        v = idle + sum(_superpose(base, deltas * w[:, b], per_ui, dt, count) for b, base in enumerate(step.bases))
    else:
        v = idle + _superpose(step, deltas, per_ui, dt, count)
    if xstep is not None:
        xlevels = np.asarray(xlevels, dtype=float)
        if xlevels.shape != (n,):
            raise ValueError("xlevels must give one level a symbol")
        v += _superpose(xstep, np.diff(np.concatenate(([0.0], xlevels))), per_ui, dt, count)
    return t, v


def _superpose(step, deltas, per_ui, dt, count):
    """sum_k deltas[k] * step(t - k*UI) on the grid t = n*dt, n < count (steps at grid points)."""
    shift = int(np.floor(min(step.t0_s, 0.0) / dt))       # grid index of the step's first sample
    g = step.at((np.arange(count - shift) + shift) * dt)
    impulses = np.zeros(count)
    impulses[(np.arange(deltas.size) * per_ui)] = deltas
    out = fftconvolve(impulses, g)[-shift: -shift + count] if shift < 0 else fftconvolve(impulses, g)[:count]
    return out


def _own_symbol_trace(t, v, symbols, ks, ui, delay, grid):
    """The UIs of symbols ks (indices), side by side: (t', v') with symbol i of ks on
    [i*ui, (i+1)*ui), for measure.subeyes. Each UI holds the waveform of its own symbol over
    [k*UI + delay, (k+1)*UI + delay); only a UI's end point (the next one's start) is the next
    listed symbol's."""
    phase = np.arange(grid) / grid * ui
    times = (np.asarray(ks)[:, None] * ui + delay + phase[None, :]).ravel()
    last = ks[-1] * ui + delay + ui
    vs = np.interp(np.append(times, last), t, v)
    ts = np.arange(len(ks) * grid + 1) / grid * ui
    return ts, vs


def lane_eye(params, symbols, msb, lsb, deemph, pi, thresholds, first=0, neighbour=None,
             offsets_v=None, skew_s=0.0, window_v=WINDOW_V, peaking=rx.PEAKING_RESET):
    """The noiseless waveform at the slicer input (the receive CTLE's output, net slin: the
    DRAM pad's levels through its static curve, the pad's step and crosstalk through its
    level steps, eye.slicer_steps) and its sub-eyes, measured as the lane bench does.

    symbols: the lane's pattern sent from t = 0 (ints 0..3); its symbols first .. end are measured.
    neighbour: None (quiet) or the neighbour's source levels (V), one a symbol. thresholds: the
    six threshold codes (slicers 0..2 on ck, 3..5 on ckb), at the ladder's taps, plus offsets_v
    (six volts) if given (the transistor lane has none). The symbols that ck decides at this PI
    code (and skew, s) are folded with ck's thresholds, the others with ckb's, each by
    ebbquad.measure.subeyes with the +-window_v (V) width window. peaking: the receive stage's
    code (0..3, default the reset code 1).
    Returns {'t', 'v', 'height_v', 'width_ui' (the smallest over both clocks and sub-eyes),
    'ck', 'ckb' (measure.subeyes' results), 'delay_s', 'symbols_ck', 'symbols_ckb'}.
    """
    stage, step, xstep = slicer_input(params, neighbour is not None, peaking)
    steps = stage.steps(tx.pad_step(params, "rx"))
    pads = tx.Driver(params).levels(msb, lsb, deemph)
    table = stage.levels(pads)
    symbols = np.asarray(symbols, dtype=int)
    t, v = waveform(steps, table, symbols, params.ui_s, xstep, neighbour, pad_table=pads)
    ui = params.ui_s
    delay = pad_delay(step) + skew_s
    clock, ladder = rx.Clock(params), rx.Ladder(params)
    tau_e, tau_o = clock.instants(tx.check_code("PI", pi, 63))
    offsets = np.zeros(6) if offsets_v is None else np.asarray(offsets_v, dtype=float)
    th = [ladder.volts(k, tx.check_code(f"threshold {k}", c, 31)) + offsets[k] for k, c in enumerate(thresholds)]
    out = {"t": t, "v": v, "delay_s": delay}
    heights, widths = [], []
    for name, tau, slicers, parity in (("ck", tau_e, (0, 1, 2), 0), ("ckb", tau_o, (3, 4, 5), 1)):
        lag_c = int(lag(step, tau - skew_s, ui))
        ks = [k for k in range(first, symbols.size) if (k + lag_c) % 2 == parity]
        if len(ks) < 4:
            raise ValueError("too few symbols for the sub-eyes")
        ts, vs = _own_symbol_trace(t, v, symbols, ks, ui, delay, measure.PHASES_PER_UI)
        eyes = measure.subeyes(ts, vs, symbols[ks], ui, 0.0, [th[k] for k in slicers], window_v)
        out[name], out[f"symbols_{name}"] = eyes, np.array(ks)
        heights.append(eyes["height_v"].min())
        widths.append(eyes["width_ui"].min())
    out["height_v"], out["width_ui"] = float(min(heights)), float(min(widths))
    return out


# ------------------------------------------------------------------------------ eye centre

def _circular_runs(mask):
    """Runs of True in a circular boolean array: [(first index, length)], longest first."""
    n = mask.size
    if mask.all():
        return [(0, n)]
    if not mask.any():
        return []
    start = int(np.flatnonzero(~mask)[0]) + 1          # begin just after a False
    runs, i = [], 0
    while i < n:
        j = (start + i) % n
        if mask[j]:
            length = 0
            while i < n and mask[(start + i) % n]:
                length += 1
                i += 1
            runs.append((j, length))
        else:
            i += 1
    return sorted(runs, key=lambda r: (-r[1], r[0]))


def _middle(first, length, n=None):
    m = first + (length - 1) // 2
    return m % n if n else m


def open_codes(v, decided, m, thresholds_v):
    """Which thresholds (V, (J,)) decide sub-eye m without error: (..., J) booleans.

    v: (..., P) samples, decided: (..., P) the symbols they decide. Error-free: every symbol
    above m samples above the threshold and every other below it (strictly).
    """
    upper = np.where(decided > m, v, np.inf).min(axis=-1)
    lower = np.where(decided <= m, v, -np.inf).max(axis=-1)
    th = np.asarray(thresholds_v)
    return (th > lower[..., None]) & (th < upper[..., None])


def centre(step, table, clock, ladder, offsets_v, skew_s, pattern, xstep=None, xlevels=None, pi=None,
           pad_table=None):
    """The eye centre of one lane: (pi, thresholds, runs) for docs/logic_model.md's definition.

    step: a tx.Step, or rx.SlicerSteps with the pad's table pad_table (slot_samples).
    For each PI code the noiseless samples of the periodic pattern (and neighbour) at ck's and
    ckb's instants (less the lane's skew) are decided by each slicer (its threshold plus its
    offset, offsets_v six volts); slicer k's sub-eye is open at a code when some threshold code
    decides every symbol right. pi: the middle of the longest circular run of codes at which all
    six are open (None if none); thresholds: at that code (or at the given pi), each slicer's
    code at the middle of its run of error-free codes (None for a slicer with none).
    Returns (pi, thresholds, runs, open) with runs [(first, length)] and open (6, 64) booleans.
    """
    ui = clock.ui_s
    codes = np.arange(rx.PI_CODES)
    te, to = clock.instants(codes)
    taus = np.concatenate((te, to)) - skew_s
    v = slot_samples(step, table, pattern, taus, ui, xstep, xlevels, pad_table).reshape(2, rx.PI_CODES, -1)
    period = len(pattern)
    q = np.arange(period)
    lags = lag(step, taus, ui).reshape(2, rx.PI_CODES)
    decided = np.asarray(pattern)[(q[None, None, :] - lags[:, :, None]) % period]
    ok = np.zeros((rx.SLICERS, rx.PI_CODES, rx.THRESHOLD_CODES), dtype=bool)
    for k in range(rx.SLICERS):
        p, m = divmod(k, 3)
        ok[k] = open_codes(v[p], decided[p], m, ladder.window(m) + offsets_v[k])
    is_open = ok.any(axis=-1)
    runs = _circular_runs(is_open.all(axis=0))
    if pi is None:
        pi = _middle(*runs[0], rx.PI_CODES) if runs else None
    thresholds = None
    if pi is not None:
        thresholds = []
        for k in range(rx.SLICERS):
            good = np.flatnonzero(ok[k, pi])
            thresholds.append(int((good[0] + good[-1]) // 2) if good.size else None)
        thresholds = tuple(thresholds)
    return pi, thresholds, runs, is_open


# --------------------------------------------------------------------------- folded eyes

def periodic_traces(step, table, pattern, ui, phases=FOLD_PHASES, xstep=None, xlevels=None, pad_table=None):
    """(P, phases) traces of the steady-state periodic pattern, symbol k's UI at the slicer input
    [k*UI + delay, (k+1)*UI + delay) sampled at phases 0, 1/phases, .. of a UI (step, pad_table:
    as slot_samples')."""
    theta = np.arange(phases) / phases * ui
    v = slot_samples(step, table, pattern, pad_delay(step) + theta, ui, xstep, xlevels, pad_table)
    return v.T


def fold_heights(traces, pattern):
    """(..., 3) sub-eye heights (V): the largest over phase of (lowest trace of the symbols above
    the sub-eye) - (highest of those at or below it); traces (..., P, phases)."""
    pattern = np.asarray(pattern)
    out = []
    for j in range(3):
        upper = np.where((pattern > j)[:, None], traces, np.inf).min(axis=-2)
        lower = np.where((pattern <= j)[:, None], traces, -np.inf).max(axis=-2)
        out.append((upper - lower).max(axis=-1))
    return np.stack(out, axis=-1)


def periodic_subeyes(traces, pattern, ui, window_v=WINDOW_V):
    """Sub-eyes (measure.subeyes) of steady-state periodic traces (P, phases), each threshold at
    its sub-eye's vertical middle at the sub-eye's centre (the best threshold for the width)."""
    pattern = np.asarray(pattern)
    P, n = traces.shape
    v = np.append(traces.ravel(), traces[0, 0])
    t = np.arange(v.size) / n * ui
    first = measure.subeyes(t, v, pattern, ui, 0.0, [0.0, 0.0, 0.0], window_v)
    mids = []
    for j in range(3):
        c = int(round(first["centre_t"][j] / ui * n)) % n
        mids.append(0.5 * (traces[pattern > j, c].min() + traces[pattern <= j, c].max()))
    eyes = measure.subeyes(t, v, pattern, ui, 0.0, mids, window_v)
    eyes["thresholds_v"] = np.array(mids)
    return eyes


def linear_ceiling(params, msb=2, lsb=3, seed="lane", window_v=WINDOW_V, neighbour=False,
                   peaking=rx.PEAKING_RESET):
    """The best smallest sub-eye over de-emphasis codes 0..7 with linear levels (no crosstalk),
    the receive stage at a peaking code (default the reset code 1).

    Levels: the plane through the end points of the slicer input's levels at level codes msb,
    lsb (the table through the receive stage, RxStage.levels(linear=True)), the level steps'
    weights from the pad's linear levels (tx.Driver.levels(linear=True));
    pattern: PRBS7 from the named seed, steady state; each sub-eye's threshold at its middle.
    Returns {'deemph': the code of the largest smallest height, 'height_v', 'width_ui' (the
    smallest sub-eye's height at its centre and the smallest width at +-window_v, at that code),
    'per_code': [(code, height_v, width_ui)]}.
    """
    stage, step, xstep = slicer_input(params, neighbour, peaking)
    steps = stage.steps(tx.pad_step(params, "rx"))
    driver = tx.Driver(params)
    pattern = stimulus.prbs7_levels(tx.PRBS_PERIOD, seed)
    xlevels = tx.neighbour_volts() if neighbour else None
    rows = []
    for de in range(8):
        table = stage.levels(driver.levels(msb, lsb, de), linear=True)
        pads = driver.levels(msb, lsb, de, linear=True)
        traces = periodic_traces(steps, table, pattern, params.ui_s, xstep=xstep, xlevels=xlevels, pad_table=pads)
        eyes = periodic_subeyes(traces, pattern, params.ui_s, window_v)
        rows.append((de, float(eyes["height_v"].min()), float(eyes["width_ui"].min())))
    best = max(rows, key=lambda r: r[1])
    return {"deemph": best[0], "height_v": best[1], "width_ui": best[2], "per_code": rows}


def neighbour_alignment(params, msb, lsb, deemph, seed="lane", neighbour_seed="neighbour", bench=0,
                        peaking=rx.PEAKING_RESET):
    """Rank the lane bench's alignment of the neighbour's PRBS7 among all 127 by smallest sub-eye
    (the receive stage at a peaking code, default the reset code 1).

    Alignment a: the neighbour's symbol at index k is neighbour[(k + a) % 127], the lane's
    lane[k % 127] (steady-state PRBS7s; the bench starts both from their first symbol: a = 0).
    Returns {'heights_v' (127,): smallest sub-eye height at each alignment, 'rank': the bench's
    rank (1 = the worst of the 127), 'worst': the worst alignment, 'worst_height_v',
    'bench_height_v', 'quiet_height_v' (no neighbour)}.
    """
    stage, step, xstep = slicer_input(params, peaking=peaking)
    steps = stage.steps(tx.pad_step(params, "rx"))
    pads = tx.Driver(params).levels(msb, lsb, deemph)
    table = stage.levels(pads)
    pattern = stimulus.prbs7_levels(tx.PRBS_PERIOD, seed)
    ui = params.ui_s
    lane = periodic_traces(steps, table, pattern, ui, pad_table=pads)
    theta = np.arange(FOLD_PHASES) / FOLD_PHASES * ui
    nb = tx.neighbour_volts(neighbour_seed)
    x0 = tx.periodic_response(xstep, nb, ui, pad_delay(step) + theta).T   # (P, phases)
    shifts = (np.arange(tx.PRBS_PERIOD)[:, None] + np.arange(tx.PRBS_PERIOD)[None, :]) % tx.PRBS_PERIOD
    traces = lane[None, :, :] + x0[shifts]                      # (a, P, phases)
    heights = fold_heights(traces, pattern).min(axis=-1)
    worst = int(np.argmin(heights))
    rank = 1 + int(np.count_nonzero(heights < heights[bench]))
    return {"heights_v": heights, "rank": rank, "worst": worst, "worst_height_v": float(heights[worst]),
            "bench_height_v": float(heights[bench]),
            "quiet_height_v": float(fold_heights(lane, pattern).min())}
