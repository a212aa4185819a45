"""Measurements of the receive equaliser (ctle) bench: AC response, DC and held levels, step, kickback.

benches/ctle_post.py reads the data that benches/ctle.sp writes and calls these functions.
Units: frequency in Hz, time in s, voltage in V, current in A; gains in dB; figures that the
post script prints carry their unit in their name. Every function raises CtleMeasureError (a
ValueError) on input that it can't measure (a missing or garbled file, a sweep that does not
reach a point it needs, a value that is not finite, a step too small to time) and never returns
a figure then. Nothing here prints or plots.
"""

import re
from pathlib import Path

import numpy as np


F_EQ = 4e9                  # Hz: the frequency whose gain against DC is the peaking (Nyquist, 8 GBd)
F_DC_MAX = 100e6            # Hz: the lowest point of the AC sweep must lie below this to count as DC
LEVELS_V = (0.0, 0.1, 0.2, 0.3)   # V at the pad: the linearity pattern's four levels
MIN_STEP_V = 5e-3           # V: a step smaller than this is not timed
LEVEL_TOL_V = 1e-6          # V: a level this close outside the DC sweep counts as its end point (leakage
                            # leaves the pad some nV above 0 V at a source of 0 V)


class CtleMeasureError(ValueError):
    """The ctle's data can't be measured: the message says what and where."""


def _finite(x, name):
    x = np.asarray(x)
    if x.ndim != 1 or x.size < 2:
        raise CtleMeasureError(f"{name} must be a 1-D array of two or more points")
    if not np.all(np.isfinite(x)):
        raise CtleMeasureError(f"{name} holds a value that is not finite")
    return x


def _rising(x, name):
    x = _finite(np.asarray(x, dtype=float), name)
    if np.any(np.diff(x) <= 0):
        raise CtleMeasureError(f"{name} must rise strictly")
    return x


def read_table(path, names, sweep, complex_values=False):
    """Read a wrdata file of a DC or AC sweep: returns (x, {name: array}).

    path: the file that `set wr_vecnames` and `wrdata FILE NAME ...` wrote. names: the vectors in
    the wrdata line's order. sweep: the heading of the sweep column ("v-sweep" for dc, "frequency"
    for ac). complex_values: the vectors are complex (ac): each takes three columns (sweep, real,
    imaginary), the heading naming the vector twice; else two (sweep, value).
    The sweep columns must be equal and rise strictly. Raises CtleMeasureError on a missing or
    empty file, a heading that does not match, a line with another count of columns, a value
    that is not a number or not finite.
    """
    path = Path(path)
    per = 3 if complex_values else 2
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CtleMeasureError(f"{path}: can't read: {error}") from None
    lines = [(n, line.split()) for n, line in enumerate(text.splitlines(), 1) if line.strip()]
    if len(lines) < 3:
        raise CtleMeasureError(f"{path}: empty or nearly empty data file")
    heading = [w.lower() for w in lines[0][1]]
    expected = []
    for name in names:
        expected += [sweep] + [name.lower()] * (per - 1)
    if heading != expected:
        raise CtleMeasureError(f"{path}: heading {' '.join(lines[0][1])!r} is not {' '.join(expected)!r}")
    width = per * len(names)
    rows = []
    for n, words in lines[1:]:
        if len(words) != width:
            raise CtleMeasureError(f"{path}, line {n}: {len(words)} columns where {width} are due")
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            raise CtleMeasureError(f"{path}, line {n}: a value is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CtleMeasureError(f"{path}: a value is not finite")
    x = data[:, 0]
    for k in range(len(names)):
        if not np.array_equal(data[:, per * k], x):
            raise CtleMeasureError(f"{path}: the sweep columns differ")
    _rising(x, f"{path}: the sweep")
    out = {}
    for k, name in enumerate(names):
        col = data[:, per * k + 1]
        out[name] = col + 1j * data[:, per * k + 2] if complex_values else col
    return x, out


def ac_figures(f, h, f_eq=F_EQ):
    """Figures of a transfer function h (complex, the ctle's output over its input) at f (Hz).

    Returns {'dc_gain_db': |h| at the sweep's first point, which must lie below F_DC_MAX;
    'peaking_db': |h(f_eq)| against that, in dB (h interpolated in dB over log f);
    'peak_db': the largest |h| against DC; 'peak_ghz': where it lies (the first of equal ones);
    'bw_ghz': the first frequency above the peak where |h| falls 3 dB below DC, or the sweep's
    end if it never does (then 'bw_reached' is 0, else 1)}.
    """
    f = _rising(f, "f")
    h = np.asarray(h, dtype=complex)
    if h.shape != f.shape or not np.all(np.isfinite(h)):
        raise CtleMeasureError("h must be finite and as long as f")
    if f[0] > F_DC_MAX:
        raise CtleMeasureError(f"the sweep starts at {f[0]:.3g} Hz, above {F_DC_MAX:.3g} Hz: no DC point")
    if not f[0] <= f_eq <= f[-1]:
        raise CtleMeasureError(f"the sweep {f[0]:.3g} .. {f[-1]:.3g} Hz does not hold {f_eq:.3g} Hz")
    mag = np.abs(h)
    if np.any(mag <= 0):
        raise CtleMeasureError("h is zero at some frequency")
    g = 20 * np.log10(mag)
    dc = float(g[0])
    at_eq = float(np.interp(np.log10(f_eq), np.log10(f), g))
    k = int(np.argmax(g))
    below = np.flatnonzero(g[k:] < dc - 3.0)
    if below.size:
        j = k + int(below[0])
        # interpolate the -3 dB crossing in log f between points j-1 and j
        x0, x1 = np.log10(f[j - 1]), np.log10(f[j])
        y0, y1 = g[j - 1], g[j]
        bw = 10 ** (x0 + (dc - 3.0 - y0) * (x1 - x0) / (y1 - y0))
        reached = 1
    else:
        bw, reached = f[-1], 0
    return {"dc_gain_db": dc, "peaking_db": at_eq - dc, "peak_db": float(g[k]) - dc,
            "peak_ghz": float(f[k]) / 1e9, "bw_ghz": float(bw) / 1e9, "bw_reached": reached}


def dc_levels(pad, out, levels=LEVELS_V):
    """The output (V) at each pad level (V) of a DC sweep: a numpy array, interpolated.

    pad must rise strictly and hold every level within its range.
    """
    pad = _rising(pad, "pad")
    out = _finite(np.asarray(out, dtype=float), "out")
    if out.shape != pad.shape:
        raise CtleMeasureError("pad and out must have the same length")
    levels = np.asarray(levels, dtype=float)
    if levels.min() < pad[0] - LEVEL_TOL_V or levels.max() > pad[-1] + LEVEL_TOL_V:
        raise CtleMeasureError(f"the sweep {pad[0]:.4g} .. {pad[-1]:.4g} V does not hold the levels "
                               f"{levels.tolist()} V")
    return np.interp(levels, pad, out)


# ---- the held levels: a staircase of pad levels from the operating point at the data's mean ----
#
# The equaliser's DC level is held by a slow loop on its own output and input (analog/ctle.sp,
# Topology: offset loop), which at DC forces slin onto its resistor-set line. With data the loop
# sits at the data's mean and holds still over many symbols, so the levels that the slicers see
# are the equaliser's transfer with the loop held there: a transient from the operating point at
# the pad's HELD_REF_V, the pad stepped through each level and held, slin read at each hold's end.
HELD_REF_V = 0.15             # V at the pad: the loop's operating point, the pad's mid-level (the
                              # driver's four pad levels average 146.8 mV at tt, analog/vladder.sp)
HELD_READ_S = 0.15e-9         # s: each hold is read over this long, ending HELD_GAP_S before its end
HELD_GAP_S = 0.02e-9
HELD_SETTLE_V = 0.2e-3        # V: a hold whose read window's two halves differ by more is refused
HELD_HOLD_S = 1.5e-9          # s: each level's hold in the benches' staircase of the four levels
HELD_EDGE_S = 10e-12          # s: its edges (the ctle bench's and the mismatch bench's)


def staircase(levels, hold_s, edge_s, t0=0.1e-9, first_hold_s=None, start=HELD_REF_V):
    """(points [(t s, v)], ends [s]) of a staircase: `start` until t0, then each of `levels` in
    turn, each reached by a linear edge of edge_s and held for hold_s from its edge's start (the
    first for first_hold_s when given); ends are the holds' ends, where held_levels reads them."""
    levels = [float(v) for v in levels]
    if not levels or not hold_s > edge_s > 0 or not t0 > 0 or (first_hold_s is not None and not first_hold_s > edge_s):
        raise CtleMeasureError("a staircase needs levels, 0 < edge < hold and t0 > 0")
    points, ends, t, v = [(0.0, float(start))], [], float(t0), float(start)
    for i, level in enumerate(levels):
        points += [(t, v), (t + edge_s, level)]
        t += first_hold_s if (i == 0 and first_hold_s is not None) else hold_s
        ends.append(t)
        v = level
    return points, ends


def held_levels(t, pad, out, ends, read_s=HELD_READ_S, gap_s=HELD_GAP_S, settle_v=HELD_SETTLE_V):
    """(pad V, out V): numpy arrays of the means of pad and out over [end - gap_s - read_s,
    end - gap_s] of each hold that ends at `ends` (staircase). A window with fewer than four
    points or outside the data, or whose two halves' means of out or pad differ by more than
    settle_v (a hold that has not settled), raises CtleMeasureError."""
    t = _rising(t, "t")
    pad = _finite(np.asarray(pad, dtype=float), "pad")
    out = _finite(np.asarray(out, dtype=float), "out")
    if pad.shape != t.shape or out.shape != t.shape:
        raise CtleMeasureError("t, pad and out must have the same length")
    if not read_s > 0 or not gap_s >= 0:
        raise CtleMeasureError("the read window must be longer than 0 and its gap not negative")
    ps, os_ = [], []
    for end in ends:
        a, b = end - gap_s - read_s, end - gap_s
        if a < t[0] or b > t[-1]:
            raise CtleMeasureError(f"the hold read over [{a:.6g}, {b:.6g}] s lies outside the data "
                                   f"[{t[0]:.6g}, {t[-1]:.6g}] s")
        sel = (t >= a) & (t <= b)
        if np.count_nonzero(sel) < 4:
            raise CtleMeasureError(f"the hold read over [{a:.6g}, {b:.6g}] s holds fewer than four points")
        mid = (a + b) / 2
        for name, x, acc in (("out", out, os_), ("pad", pad, ps)):
            first, second = x[sel & (t <= mid)], x[sel & (t > mid)]
            if not first.size or not second.size:
                raise CtleMeasureError(f"the hold read over [{a:.6g}, {b:.6g}] s has an empty half")
            if abs(float(second.mean()) - float(first.mean())) > settle_v:
                raise CtleMeasureError(f"{name} moves {abs(second.mean() - first.mean()) * 1e3:.3g} mV within the "
                                       f"hold read over [{a:.6g}, {b:.6g}] s: not settled")
            acc.append(float(np.trapezoid(x[sel], t[sel]) / (t[sel][-1] - t[sel][0])))
    return np.array(ps), np.array(os_)


# The benches' staircase of the four levels (the ctle bench's held transient and the mismatch
# bench's): (points, ends) from the pad's HELD_REF_V, each level held HELD_HOLD_S
LEVEL_STAIRCASE = staircase(LEVELS_V, HELD_HOLD_S, HELD_EDGE_S)
HELD_PAD_TOL_V = 1e-3         # V: the pad's held level against the staircase's level


def held_pad_levels(t, pad, out, ends=LEVEL_STAIRCASE[1], levels=LEVELS_V, pad_tol_v=HELD_PAD_TOL_V):
    """out's held levels (numpy array, V) of the staircase of `levels` that ends at `ends`
    (held_levels), the pad held within pad_tol_v of each of its levels, else CtleMeasureError."""
    pads, held = held_levels(t, pad, out, ends)
    off = float(np.abs(pads - np.array(levels, dtype=float)).max())
    if off > pad_tol_v:
        raise CtleMeasureError(f"the pad holds {off * 1e3:.3g} mV away from a level of the staircase")
    return held


def step_figures(t, v, t_step, before=(None, None), after=(None, None)):
    """Figures of a step in v (V) at t_step (s).

    before, after: (start, stop) windows (s) whose means are the levels before and after the
    step (the 'after' window ends the settled part). Returns {'initial_v', 'final_v', 'step_v'
    (final - initial), 'rise_s' (10 to 90 % of the step, the first crossings after t_step,
    interpolated), 'overshoot_pct' (100 * the largest excursion beyond the final level between
    t_step and the 'after' window's start, over |step|; 0 when none), 'slew_v_per_s' (the step's
    share from SLEW_LO to SLEW_HI, V, over the time between those crossings)}. A falling step is
    timed the same way, its excursion taken below the final level.
    """
    t = _rising(t, "t")
    v = _finite(np.asarray(v, dtype=float), "v")
    if v.shape != t.shape:
        raise CtleMeasureError("t and v must have the same length")
    (b0, b1), (a0, a1) = before, after
    if None in (b0, b1, a0, a1) or not (t[0] <= b0 < b1 <= t_step < a0 < a1 <= t[-1]):
        raise CtleMeasureError(f"windows {before} and {after} do not lie around the step at {t_step:.6g} s "
                               f"inside the data [{t[0]:.6g}, {t[-1]:.6g}] s")

    def mean(x0, x1):
        sel = (t >= x0) & (t <= x1)
        if np.count_nonzero(sel) < 2:
            raise CtleMeasureError(f"window [{x0:.6g}, {x1:.6g}] s holds fewer than two points")
        return float(np.trapezoid(v[sel], t[sel]) / (t[sel][-1] - t[sel][0]))

    initial, final = mean(b0, b1), mean(a0, a1)
    step = final - initial
    if abs(step) < MIN_STEP_V:
        raise CtleMeasureError(f"the step is {step * 1e3:.3g} mV, smaller than {MIN_STEP_V * 1e3:g} mV")
    sign = 1.0 if step > 0 else -1.0
    u = sign * (v - initial) / abs(step)          # 0 before, 1 after, rising
    sel = (t >= t_step) & (t <= a0)
    ts, us = t[sel], u[sel]

    def first_crossing(level):
        idx = np.flatnonzero((us[:-1] < level) & (us[1:] >= level))
        if not idx.size:
            raise CtleMeasureError(f"v does not cross {100 * level:g} % of the step before {a0:.6g} s")
        i = int(idx[0])
        return ts[i] + (level - us[i]) * (ts[i + 1] - ts[i]) / (us[i + 1] - us[i])

    rise = first_crossing(0.9) - first_crossing(0.1)
    mid = first_crossing(SLEW_HI) - first_crossing(SLEW_LO)
    overshoot = max(0.0, float(us.max()) - 1.0) * 100.0
    return {"initial_v": initial, "final_v": final, "step_v": step, "rise_s": float(rise),
            "overshoot_pct": overshoot, "slew_v_per_s": (SLEW_HI - SLEW_LO) * abs(step) / float(mid)}


SLEW_LO, SLEW_HI = 0.2, 0.8   # shares of a step between which step_figures' slew is read


def large_step_slews(t, v, fall, rise):
    """The slews of a large fall and the same rise back (V/s, both positive): fall and rise are
    (t_edge, before, after) as step_figures takes them; each slew is 60 % of its own step (from
    SLEW_LO to SLEW_HI) over the time between those crossings. Returns {'fall_slew_v_per_s',
    'rise_slew_v_per_s', 'fall_over_rise' (their ratio: well below 1 when the fall is
    slew-limited), 'fall_step_v', 'rise_step_v'}. CtleMeasureError when the fall does not fall or
    the rise does not rise, or on what step_figures refuses."""
    down = step_figures(t, v, fall[0], fall[1], fall[2])
    up = step_figures(t, v, rise[0], rise[1], rise[2])
    if not down["step_v"] < 0:
        raise CtleMeasureError(f"the fall at {fall[0]:.6g} s rises by {down['step_v'] * 1e3:.3g} mV")
    if not up["step_v"] > 0:
        raise CtleMeasureError(f"the rise at {rise[0]:.6g} s falls by {-up['step_v'] * 1e3:.3g} mV")
    return {"fall_slew_v_per_s": down["slew_v_per_s"], "rise_slew_v_per_s": up["slew_v_per_s"],
            "fall_over_rise": down["slew_v_per_s"] / up["slew_v_per_s"],
            "fall_step_v": down["step_v"], "rise_step_v": up["step_v"]}


def peak_to_peak(t, v, start, stop):
    """Largest minus smallest v (V) over [start, stop] (s), and the mean there: (pp, mean)."""
    t = _rising(t, "t")
    v = _finite(np.asarray(v, dtype=float), "v")
    if v.shape != t.shape:
        raise CtleMeasureError("t and v must have the same length")
    if not t[0] <= start < stop <= t[-1]:
        raise CtleMeasureError(f"window [{start:.6g}, {stop:.6g}] s lies outside the data")
    sel = (t >= start) & (t <= stop)
    if np.count_nonzero(sel) < 2:
        raise CtleMeasureError("the window holds fewer than two points")
    ts, vs = t[sel], v[sel]
    return float(vs.max() - vs.min()), float(np.trapezoid(vs, ts) / (ts[-1] - ts[0]))


def peaking_code(value, codes=4):
    """A peaking code (int 0 .. codes-1) from an int or the text of one ("2", "2.000000e+00"):
    CtleMeasureError for anything else (not a whole number, out of range, not a number)."""
    if isinstance(value, bool):
        raise CtleMeasureError(f"peaking code {value!r} is not a whole number from 0 to {codes - 1}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise CtleMeasureError(f"peaking code {value!r} is not a whole number from 0 to {codes - 1}") from None
    if not np.isfinite(number) or number != round(number) or not 0 <= number <= codes - 1:
        raise CtleMeasureError(f"peaking code {value!r} is not a whole number from 0 to {codes - 1}")
    return int(round(number))


def logged_code(text, name="peaking_code"):
    """The code that a deck echoed into its log as `NAME = VALUE` (exactly one such line):
    peaking_code(VALUE); CtleMeasureError when there is none, more than one, or a bad value."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise CtleMeasureError(f"the log holds {len(found)} lines '{name} = N', not one")
    return peaking_code(found[0])


def code_figures(f, h, pad, out, current, vdd, f_eq=F_EQ):
    """One peaking code's figures from its AC sweep (f, h = slin / pad) and its DC sweep (pad,
    out, the supply current drawn, A): {'dc_gain_db', 'peaking_db', 'gain_4g_db' (the gain at
    f_eq itself, dc_gain_db + peaking_db), 'peak_ghz', 'power_uw' (the current at the pad's
    mid-level, 150 mV, times vdd)}. The sweep must hold the pad's 150 mV (dc_levels)."""
    ac = ac_figures(f, h, f_eq)
    drawn = float(dc_levels(pad, current, [0.15])[0])
    if not drawn > 0:
        raise CtleMeasureError(f"the supply current at the pad's 150 mV is {drawn:.3g} A, not positive")
    return {"dc_gain_db": ac["dc_gain_db"], "peaking_db": ac["peaking_db"],
            "gain_4g_db": ac["dc_gain_db"] + ac["peaking_db"], "peak_ghz": ac["peak_ghz"],
            "power_uw": drawn * vdd * 1e6}



# ---- the response at three pad levels, its small-signal step, the output noise --------------

PAD_LEVELS_V = (0.0, 0.15, 0.3)   # V at the pad: the bench's three AC levels (bottom, middle, top)
PAD_LEVEL_MIN_V, PAD_LEVEL_MAX_V = 0.0, 0.3   # the pad's range (the DRAM pad after its termination)
EDGE_S = 10e-12             # s: the 0..100 % linear edge of the small-signal step (the bench's transient step's)
STEP_TAPER = 0.8            # the response is tapered (raised cosine) from this share of 1/edge to 1/edge,
                            # the first null of the edge's spectrum, where the sweep must reach


def pad_level(value):
    """A pad level (V, float in PAD_LEVEL_MIN_V .. PAD_LEVEL_MAX_V) from a number or its text:
    CtleMeasureError for anything else (out of range, not a number, not finite, a bool)."""
    span = f"{PAD_LEVEL_MIN_V:g} to {PAD_LEVEL_MAX_V:g} V"
    if isinstance(value, bool):
        raise CtleMeasureError(f"pad level {value!r} is not a level from {span}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise CtleMeasureError(f"pad level {value!r} is not a level from {span}") from None
    # a level printed by ngspice (%e) may sit a few ulp outside the range's ends
    if not np.isfinite(number) or not PAD_LEVEL_MIN_V - 1e-12 <= number <= PAD_LEVEL_MAX_V + 1e-12:
        raise CtleMeasureError(f"pad level {value!r} is not a level from {span}")
    return min(max(number, PAD_LEVEL_MIN_V), PAD_LEVEL_MAX_V)


def logged_pad_level(text, name="pad_level"):
    """The pad level (V) that a deck echoed into its log as `NAME = VALUE` (exactly one line):
    pad_level(VALUE); CtleMeasureError when there is none, more than one, or a bad value."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise CtleMeasureError(f"the log holds {len(found)} lines '{name} = V', not one")
    return pad_level(found[0])


def ac_step(f, h, t, edge_s=EDGE_S):
    """The small-signal step response (V per V of step) at times t (s, from the step's start) of
    a transfer function h (complex) swept at f (Hz, from its DC point up), for a linear 0..100 %
    edge of edge_s: s(t) = (2/pi) * integral over f of Re(H(f) E(f)) sin(2 pi f t) / f df, with
    E the edge's spectrum (a sinc whose first null is at 1/edge_s), H interpolated on a
    grid of 20 MHz (real and imaginary parts over log f, its first point's value below it), tapered by a
    raised cosine from STEP_TAPER/edge_s to 1/edge_s, where the integral ends. The sweep must
    start below F_DC_MAX and reach 1/edge_s (within 1 %)."""
    f = _rising(f, "f")
    h = np.asarray(h, dtype=complex)
    if h.shape != f.shape or not np.all(np.isfinite(h)):
        raise CtleMeasureError("h must be finite and as long as f")
    if f[0] > F_DC_MAX:
        raise CtleMeasureError(f"the sweep starts at {f[0]:.3g} Hz, above {F_DC_MAX:.3g} Hz: no DC point")
    f_end = 1.0 / edge_s
    if f[-1] < 0.99 * f_end:
        raise CtleMeasureError(f"the sweep ends at {f[-1]:.3g} Hz, below the edge's null {f_end:.3g} Hz: "
                               "too short for a step")
    taper_hz = STEP_TAPER * f_end
    t = _finite(np.asarray(t, dtype=float), "t")
    df = 20e6
    grid = np.arange(df / 2, min(f[-1], f_end), df)     # midpoints: no point at f = 0
    lg = np.log10(np.clip(grid, f[0], None))
    hg = np.interp(lg, np.log10(f), h.real) + 1j * np.interp(lg, np.log10(f), h.imag)
    edge = np.sinc(grid * edge_s) * np.exp(-1j * np.pi * grid * edge_s)
    taper = np.where(grid <= taper_hz, 1.0,
                     0.5 * (1 + np.cos(np.pi * np.clip((grid - taper_hz) / (f_end - taper_hz), 0, 1))))
    weight = (hg * edge).real * taper / grid * df * 2 / np.pi
    return np.sin(2 * np.pi * np.outer(t, grid)) @ weight


def ac_rise(f, h, edge_s=EDGE_S):
    """The 10 to 90 % rise (s) of ac_step against its final value Re h at the DC point: the
    first crossings, interpolated, on a 0.25 ps grid over 0 .. 300 ps. CtleMeasureError when the
    step does not reach 90 % there or the DC gain is not positive."""
    final = float(np.real(np.asarray(h, dtype=complex)[0]))
    if not final > 0:
        raise CtleMeasureError(f"the DC gain {final:.3g} is not positive: no step to time")
    t = np.arange(0.0, 300e-12, 0.25e-12)
    u = ac_step(f, h, t, edge_s) / final

    def first(level):
        idx = np.flatnonzero((u[:-1] < level) & (u[1:] >= level))
        if not idx.size:
            raise CtleMeasureError(f"the small-signal step does not reach {100 * level:g} % within 300 ps")
        i = int(idx[0])
        return t[i] + (level - u[i]) * (t[i + 1] - t[i]) / (u[i + 1] - u[i])

    return float(first(0.9) - first(0.1))


def level_figures(responses, f_eq=F_EQ):
    """The response at each pad level and its spread. responses: {level (V): (f, h)}, two or
    more levels. Returns {level: {'dc_gain_db', 'peaking_db', 'bw_ghz', 'bw_reached', 'rise_ps',
    'peak_db', 'peak_ghz'}} and the spread over the levels: {'peaking_spread_db' (largest less
    smallest peaking), 'dc_gain_spread_db' (the same of the DC gain), 'bw_ratio' (smallest over
    largest bandwidth), 'worst_peaking_level', 'worst_bw_level' (the level (V) of the smallest
    peaking and of the smallest bandwidth; the first of equal ones)}."""
    if len(responses) < 2:
        raise CtleMeasureError("the spread needs two or more levels")
    per = {}
    for level in sorted(responses):
        f, h = responses[level]
        fig = ac_figures(f, h, f_eq)
        fig["rise_ps"] = ac_rise(f, h) * 1e12
        per[level] = fig
    levels = sorted(per)
    pk = [per[x]["peaking_db"] for x in levels]
    dc = [per[x]["dc_gain_db"] for x in levels]
    bw = [per[x]["bw_ghz"] for x in levels]
    spread = {"peaking_spread_db": max(pk) - min(pk), "dc_gain_spread_db": max(dc) - min(dc),
              "bw_ratio": min(bw) / max(bw), "worst_peaking_level": levels[int(np.argmin(pk))],
              "worst_bw_level": levels[int(np.argmin(bw))]}
    return per, spread


def noise_rms(f, density, f_lo, f_hi):
    """The rms (V) of a noise density (V/sqrt(Hz), at f in Hz, e.g. ngspice's onoise_spectrum)
    over f_lo .. f_hi: the trapezoid of density^2 over f (the density interpolated in log f at
    the band's ends). The sweep must hold the band; the density must be finite and not negative."""
    f = _rising(f, "f")
    d = _finite(np.asarray(density, dtype=float), "density")
    if d.shape != f.shape:
        raise CtleMeasureError("f and density must have the same length")
    if np.any(d < 0):
        raise CtleMeasureError("a noise density is negative")
    if not (f[0] <= f_lo < f_hi <= f[-1]):
        raise CtleMeasureError(f"the sweep {f[0]:.3g} .. {f[-1]:.3g} Hz does not hold the band "
                               f"{f_lo:.3g} .. {f_hi:.3g} Hz")
    inside = (f > f_lo) & (f < f_hi)
    ends = np.interp(np.log10([f_lo, f_hi]), np.log10(f), d)
    x = np.concatenate([[f_lo], f[inside], [f_hi]])
    y = np.concatenate([[ends[0]], d[inside], [ends[1]]]) ** 2
    return float(np.sqrt(np.trapezoid(y, x)))
