"""Measurements of the lane: symbols from slicer decisions, bit comparison, PAM4 sub-eyes, RLM, energy.

Units: time in s, voltage in V, current in A, phase and width in UI (unit interval, 125 ps at
8 GBd), energy in pJ. Arrays are numpy arrays; times rise strictly. Every function raises
ValueError on input it can't measure (a window outside the data, a wrong count, a non-finite
value) and never returns a figure in that case. Nothing here prints or plots.
"""

import numpy as np

LEVELS = 4            # PAM4
PHASES_PER_UI = 512   # grid of the folded eye; widths are interpolated between its points
PLATEAU_V = 1e-6      # openings within this of the largest count as the same (V)


def _trace(t, v, name="v"):
    """t (s) and v as float arrays, checked: one dimension, equal length, finite, t rising."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise ValueError(f"t and {name} must be 1-D arrays of the same length (two or more points)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"t or {name} holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must rise strictly")
    return t, v


def _inside(t, start, stop, what):
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"{what} [{start:.6g}, {stop:.6g}] s lies outside the data [{t[0]:.6g}, {t[-1]:.6g}] s")


def _bits(array, name):
    array = np.asarray(array)
    if array.ndim != 1 or not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must be a 1-D array of 0 and 1")
    return array.astype(int)


def decode(q_low, q_mid, q_high):
    """Symbols 0..3 (numpy int array) from the three slicer decisions (0/1 arrays) of each symbol.

    Thermometer: (0,0,0) -> 0, (1,0,0) -> 1, (1,1,0) -> 2, (1,1,1) -> 3, where q_low is the
    decision against the low threshold. Any other triple is a bubble and decodes as -1, which no
    sent symbol equals, so align_and_count counts it as an error.
    """
    low, mid, high = _bits(q_low, "q_low"), _bits(q_mid, "q_mid"), _bits(q_high, "q_high")
    if not low.size == mid.size == high.size:
        raise ValueError("q_low, q_mid and q_high must have the same length")
    symbols = low + mid + high
    bubble = (mid > low) | (high > mid)
    symbols[bubble] = -1
    return symbols


def align_and_count(sent, received, max_lag):
    """Align received symbols to sent ones: returns (lag, errors, compared), three ints.

    For each lag in 0..max_lag, sent[n] is compared with received[lag + n] over their overlap,
    n = 0 .. min(len(sent), len(received) - lag) - 1. The lag kept is the one with the fewest
    errors, the smaller lag on a tie; lags with no overlap are not candidates. errors counts the
    positions that differ there (one wrong symbol is one error, in either stream; a bubble, -1,
    is always an error) and compared is that overlap: when it is shorter than the sent stream,
    compared says so and nothing is padded.
    """
    sent = np.asarray(sent)
    received = np.asarray(received)
    if sent.ndim != 1 or received.ndim != 1 or sent.size == 0:
        raise ValueError("sent and received must be 1-D arrays, sent not empty")
    if isinstance(max_lag, bool) or int(max_lag) != max_lag or max_lag < 0:
        raise ValueError(f"max_lag must be a whole number >= 0, not {max_lag!r}")
    best = None
    for lag in range(int(max_lag) + 1):
        compared = min(sent.size, received.size - lag)
        if compared <= 0:
            break
        errors = int(np.count_nonzero(sent[:compared] != received[lag:lag + compared]))
        if best is None or errors < best[1]:
            best = (lag, errors, compared)
    if best is None:
        raise ValueError("received is empty: nothing to compare")
    return best


def sample(t, v, times, vhigh_fraction=0.5, vdd=None):
    """0/1 decisions (numpy int array) of a logic waveform v (V) at the given times (s).

    A decision is 1 where v, interpolated linearly at the time, is above vhigh_fraction*vdd (V);
    vdd defaults to the waveform's maximum (pass the supply for a fixed threshold). Times outside
    the data raise ValueError.
    """
    t, v = _trace(t, v)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise ValueError("times must be finite and not empty")
    _inside(t, times.min(), times.max(), "sampling times")
    if not 0 < vhigh_fraction < 1:
        raise ValueError(f"vhigh_fraction must lie between 0 and 1, not {vhigh_fraction!r}")
    vdd = float(np.max(v)) if vdd is None else float(vdd)
    if not vdd > 0:
        raise ValueError(f"vdd must be positive (V), not {vdd!r}")
    return (np.interp(times, t, v) > vhigh_fraction * vdd).astype(int)


def _walk(mask, start):
    """Walk the folded phase grid from index start each way while mask holds.

    The grid has len(mask) = n + 1 points, phases 0, 1/n, ..., 1 UI; index n (the end of a UI)
    and index 0 (the start of one) are the same instant, so the step between them has length 0
    and the walk wraps there. Returns (visited, ends): visited a list of (index, position in grid
    steps from start), ends two (inner index, inner position, outer index, outer position) for
    the last open point and the first closed one to the left and to the right; ends is None when
    no point closes the run.
    """
    n = mask.size - 1
    visited, ends = [(start, 0.0)], []
    for direction in (-1, 1):
        index, position = start, 0.0
        for _ in range(n + 2):
            if direction > 0:
                following, length = (0, 0.0) if index == n else (index + 1, 1.0)
            else:
                following, length = (n, 0.0) if index == 0 else (index - 1, 1.0)
            if not mask[following]:
                ends.append((index, position, following, position + direction * length))
                break
            index, position = following, position + direction * length
            visited.append((index, position))
        else:
            return visited, None
    return visited, ends


def subeyes(t, v, symbols, ui, t_first, thresholds, window_v=0.015, parity=None):
    """Height (V), width (UI) and centre (s) of the three PAM4 sub-eyes of a noiseless waveform.

    t (s), v (V): the waveform. symbols: the symbol 0..3 of each UI, symbol k occupying
    [t_first + k*ui, t_first + (k+1)*ui) (s). thresholds: the low, middle and high thresholds (V).
    window_v: the half-height (V) of the window about each threshold for the width.
    parity: None folds every symbol's UI; 0 or 1 folds only the UIs of symbols k with
    k % 2 == parity, the symbols that one of the two half-rate clocks samples (its three slicers
    see no other UI).

    The waveform is folded on the UI at PHASES_PER_UI + 1 phases, 0 to 1 UI inclusive (the
    data must cover [t_first, t_first + len(symbols)*ui]). For sub-eye j (0 low, 1 middle,
    2 high, between levels j and j+1) the upper trace is, at each phase, the lowest of the symbols
    >= j+1 and the lower trace the highest of the symbols <= j.
    - centre: the phase of the largest vertical opening (upper - lower); where the largest
      opening is a plateau (within PLATEAU_V), the middle of that plateau. centre_t is that phase
      in s from the start of a symbol's UI, 0 <= centre_t <= ui (ui, the end of a symbol's UI,
      is the same instant as 0 of the next, with the next symbol's label).
    - height_v: the opening at the centre, upper - lower, the largest over the UI. A closed
      sub-eye gives height <= 0 (its least negative opening), reported as it is, never clipped.
    - width_ui: the span of phase, contiguous about the centre and wrapping the UI edge, over
      which upper > threshold + window_v and lower < threshold - window_v, in UI, its ends
      interpolated linearly between grid phases; 0 when the centre is not open in that sense
      (a closed eye, or a threshold outside the eye), 1 when no phase closes it. For a
      continuous waveform the span never crosses the edge: some UI boundary joins symbols from
      both sides of the sub-eye, and that one instant can't be above and below the window.
    Returns {'height_v', 'width_ui', 'centre_t'}, each a numpy array of three values (low,
    middle, high). Raises ValueError when the symbols' UIs don't lie inside the data, a symbol is
    not 0..3, or a sub-eye has no symbol on one of its sides.
    """
    t, v = _trace(t, v)
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or symbols.size == 0 or not np.all(np.isin(symbols, np.arange(LEVELS))):
        raise ValueError("symbols must be a 1-D array of 0..3")
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (LEVELS - 1,) or not np.all(np.isfinite(thresholds)):
        raise ValueError("thresholds must be three finite voltages (low, middle, high)")
    if not ui > 0 or not window_v >= 0:
        raise ValueError("ui must be > 0 s and window_v >= 0 V")
    if parity not in (None, 0, 1):
        raise ValueError("parity must be None, 0 or 1")
    n = PHASES_PER_UI
    phase = np.arange(n + 1) / n * ui
    _inside(t, t_first, t_first + symbols.size * ui, "the symbols' UIs")
    index = np.arange(symbols.size)
    if parity is not None:
        index = index[index % 2 == parity]
        symbols = symbols[index]
    traces = np.interp(t_first + ui * index[:, None] + phase[None, :], t, v)

    height, width, centre = (np.zeros(LEVELS - 1) for _ in range(3))
    for j, threshold in enumerate(thresholds):
        above, below = symbols >= j + 1, symbols <= j
        if not above.any() or not below.any():
            raise ValueError(f"sub-eye {j} needs symbols on both sides of it")
        upper = traces[above].min(axis=0)
        lower = traces[below].max(axis=0)
        opening = upper - lower
        peak = int(np.argmax(opening))
        visited, _ = _walk(opening >= opening[peak] - PLATEAU_V, peak)
        positions = [position for _, position in visited]
        middle_position = (min(positions) + max(positions)) / 2
        middle = min(visited, key=lambda point: abs(point[1] - middle_position))[0]
        height[j] = opening[middle]
        centre[j] = phase[middle]

        margin = np.minimum(upper - (threshold + window_v), (threshold - window_v) - lower)
        if not margin[middle] > 0:
            continue  # closed at the centre: width 0
        _, ends = _walk(margin > 0, middle)
        if ends is None:
            width[j] = 1.0
            continue
        edges = []
        for inner, inner_position, outer, outer_position in ends:
            # the margin's zero, linear between the last open point and the first closed one
            fraction = margin[inner] / (margin[inner] - margin[outer])
            edges.append(inner_position + fraction * (outer_position - inner_position))
        width[j] = (edges[1] - edges[0]) / n
    return {"height_v": height, "width_ui": width, "centre_t": centre}


def rlm(levels):
    """Ratio of level mismatch of four PAM4 levels (V), rising: 6*Smin/(VD - VA), a number.

    Smin = 1/2*min(VB - VA, VC - VB, VD - VC), as the specification's block list defines it after
    "Design of a PAM4 transmitter for a PAM4-binary bridge", Section 2.2.
    Equal steps give 1. Raises ValueError unless there are four finite levels, strictly rising.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (LEVELS,) or not np.all(np.isfinite(levels)):
        raise ValueError("rlm needs four finite levels (V)")
    steps = np.diff(levels)
    if np.any(steps <= 0):
        raise ValueError(f"rlm needs strictly rising levels, not {levels.tolist()}")
    return float(6 * (0.5 * steps.min()) / (levels[-1] - levels[0]))


def _mean(t, v, start, stop):
    """Time-weighted mean (V) of v over [start, stop] (s): trapezoids, ends interpolated."""
    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inner], [np.interp(stop, t, v)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def levels_from_holds(t, v, starts, ui, hold_ui):
    """Four levels (V, numpy array) of a linearity pattern that holds each level for hold_ui UI.

    starts: the time (s) at which each of the four holds begins, lowest level first; ui in s.
    Each level is the time-weighted mean of v over the middle half of the last half of its hold,
    that is over [start + 5/8*hold, start + 7/8*hold] with hold = hold_ui*ui: the settled part,
    clear of the edge into the hold and of the edge out of it. Raises ValueError unless there are
    four starts and every window lies inside the data.
    """
    t, v = _trace(t, v)
    starts = np.asarray(starts, dtype=float)
    if starts.shape != (LEVELS,) or not np.all(np.isfinite(starts)):
        raise ValueError("levels_from_holds needs four start times (s)")
    if not ui > 0 or not hold_ui > 0:
        raise ValueError("ui (s) and hold_ui (UI) must be positive")
    hold = hold_ui * ui
    levels = []
    for start in starts:
        first, last = start + 5 / 8 * hold, start + 7 / 8 * hold
        _inside(t, first, last, "a hold's window")
        levels.append(_mean(t, v, first, last))
    return np.array(levels)


def energy_pj_per_bit(t, currents, volts, t0, t1, bits):
    """Energy (pJ/bit) that the supplies deliver from t0 to t1 (s), over `bits` bits.

    currents: {supply: array of its source's current (A)} in ngspice's sign, where a voltage
    source's current is negative while it delivers power. volts: {supply: its voltage (V), a
    number or an array on t}; the same supplies as currents. The energy is the sum over supplies
    of the integral of -volts*current from t0 to t1 (trapezoids on the samples, the ends
    interpolated), so a supply that delivers power adds a positive amount. Raises ValueError on a
    window outside the data, t1 <= t0, bits <= 0, or supplies that differ between the two maps.
    """
    t = np.asarray(t, dtype=float)
    if set(currents) != set(volts) or not currents:
        raise ValueError(f"currents and volts must name the same supplies: {sorted(currents)} and {sorted(volts)}")
    if not t1 > t0:
        raise ValueError("t1 must be after t0")
    if not bits > 0:
        raise ValueError(f"bits must be positive, not {bits!r}")
    total = 0.0
    for name, current in currents.items():
        t_checked, current = _trace(t, current, f"the current of {name}")
        supply = np.broadcast_to(np.asarray(volts[name], dtype=float), t.shape)
        if not np.all(np.isfinite(supply)):
            raise ValueError(f"the voltage of {name} is not finite")
        _inside(t_checked, t0, t1, "the energy window")
        total += _mean(t_checked, -supply * current, t0, t1) * (t1 - t0)
    return total / bits * 1e12


def clock_energy_pj_per_bit(t, currents_in, pull_up, vdd, t0, t1, bits):
    """Energy (pJ/bit) that a clock tree of CMOS buffers at vdd pays to drive clock pins, from t0
    to t1 (s), over `bits` bits.

    currents_in: {pin: array of the current (A) into the pin from its source, positive into the
    pin} on t, the raw time points of the run (a fast edge's current lasts a few ps).
    pull_up: {pin: [(start, stop), ...]} the intervals (s) in which the pin's driver pulls it up,
    from the start of each rising edge to the start of the next falling edge; the same pins as
    currents_in. vdd: the buffers' supply (V), a number.
    A buffer takes from vdd the charge that flows into the pin through its pull-up and gives
    back to vdd what flows out through it; through its pull-down the charge goes to ground. So
    the energy is vdd times the net charge into the pins within their pull-up intervals (the
    signed integral of the current, trapezoids on the samples, the ends interpolated), clipped to
    [t0, t1]: a pin of capacitance C through N whole cycles gives N*C*vdd**2, whatever the
    source's edge rate and resistance, and a charge that another edge couples in and out while
    the pin is held counts as its net. (The energy drawn from a ramping source less what its
    resistor burns is what the pins keep, about 0 over whole cycles.) Raises ValueError on a
    window outside the data, t1 <= t0, bits <= 0, vdd <= 0, no pin, pins that differ between
    the two maps, an interval that does not rise, or a current that is not finite.
    """
    if not currents_in:
        raise ValueError("no clock pin's current")
    if set(currents_in) != set(pull_up):
        raise ValueError(f"currents_in and pull_up must name the same pins: {sorted(currents_in)} "
                         f"and {sorted(pull_up)}")
    if not t1 > t0:
        raise ValueError("t1 must be after t0")
    if not bits > 0:
        raise ValueError(f"bits must be positive, not {bits!r}")
    vdd = float(vdd)
    if not vdd > 0:
        raise ValueError(f"vdd must be positive (V), not {vdd!r}")
    charge = 0.0
    for name, current in currents_in.items():
        t_checked, current = _trace(t, current, f"the current into {name}")
        _inside(t_checked, t0, t1, "the energy window")
        for start, stop in pull_up[name]:
            if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
                raise ValueError(f"pull-up interval ({start!r}, {stop!r}) of {name} does not rise")
            a, b = max(start, t0), min(stop, t1)
            if b > a:
                charge += _mean(t_checked, current, a, b) * (b - a)
    return vdd * charge / bits * 1e12
