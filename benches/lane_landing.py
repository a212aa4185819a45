"""Where the trained codes land on the transistor lane's eye: the lane bench's landing figures.

The lane bench (benches/lane.py) runs the transistor lane on the codes that the RTL's training
found on the model, and its report gives the eye centre and the codes nearest it. This module
turns that into the printed landing figures (reported figures, no row of the specification).

The sign of the PI figures (landing_pi_ps, _codes, landing_pi_open_ps, _codes): the centre less
the trained sampling instant. **Positive: the trained instant is earlier than the centre; move the
PI code up by that many codes. Negative: the trained instant is later than the centre; move the
code down by that many codes.** (A higher PI code delays ck: 250/64 ps a code nominally.) The
instant is the slicers' decision instant: ck's (ckb's) rising 50 % crossing at the slicers plus
the slicer's aperture (the characterisation's slicer part, model/params/C.json slicer.aperture_s:
20.1 ps at ss), the instant that the model's training centres (model/rx.py). The lane report's
crossing-to-centre line leaves the aperture out and so reads about 5 codes more positive at ss:
it is not where the slicers decide. Runs LP1 .. LP4 of docs/runs.md, "The landing figures'
direction (2026-12-20)", the transistor lane at ss on PI 25, 27, 29 and 31 (the other codes
fixed): ck's crossing moved 8.7, 6.3 and 3.9 ps later a step of two codes, and landing_pi_open_ps
fell by the same within 0.4 ps (+2.37, +0.19, -1.50, -2.56 codes); the smallest distance of a
threshold from its sub-eye's sides at crossing + aperture was largest at PI 27 (18.5, 21.3, 16.2,
13.0 mV), where that figure read +0.19; at the crossing alone a threshold lay 18.9 mV outside its
sub-eye on PI 25 with 0 errors, and the lane's decisions agree with v(slin) against its
thresholds only from 7 .. 8 ps to 35 ps after the crossing in all four runs (the aperture
inside, the crossing not). landing_pi_ps's centre (the mean of the sub-eyes' peak phases) jumps
where a sub-eye is flat (ck's low sub-eye's peak at 59 ps on PI 29, 71 ps on PI 25 and 27): it
fell by 10.2 ps for the crossing's 6.3; landing_pi_open is the figure to aim at.

    landing_pi_ps        the trained PI phase's distance from the transistor eye's horizontal
                         centre, the worst of the two clocks (the larger magnitude, signed):
                         each clock's eye centre (the mean of its three sub-eyes' centres,
                         measure.subeyes' centre_t, as the lane report's "eye centre") less its
                         sampling instant, its rising 50 % crossing at the slicers plus the
                         slicer's aperture (the characterisation's slicer part: the instant
                         after the crossing at which a slicer decides; the model's training
                         centres these instants), both within the UI from the symbol grid at
                         the slicer input, wrapped into -UI/2 .. UI/2; positive: the trained
                         instant is earlier than the centre (move the PI code up by
                         landing_pi_codes), negative: later (move it down). The lane report's
                         crossing-to-centre line leaves the aperture out (20.1 ps at ss).
    landing_pi_codes     the same in PI codes (250/64 ps a code)
    landing_threshold_mv each trained threshold's distance from the vertical centre of its
                         transistor sub-eye at the slicer's sampling instant (its clock's fold
                         there: the middle between the lowest sample of the symbols above it and
                         the highest of those at or below it), the worst of the six slicers (the
                         larger magnitude, signed): positive, the threshold lies below the
                         centre. At the instant, not at the sub-eye's own centre phase: the
                         threshold decides there, and a sub-eye that slants moves its centre
                         with the phase (at ss, run ML2, ckb's low sub-eye: 124.5 mV at its own
                         centre, 73 ps, against 137 mV at its slicers' instant, 61 ps)
    landing_threshold_codes  the worst slicer's distance in threshold codes: the same distance
                         over its window's mean tap step (the ladder's 32 taps of that threshold,
                         read from the lane run's log)
    landing_pi_open_ps   the trained PI phase's distance from the transistor eye's centre as
                         the training defines the centre on the model (open_run): the middle of
                         the run of clock shifts (both clocks moved together) about the trained
                         phase at which all six sub-eyes are open (some tap of the window
                         between the two sides); signed as landing_pi_ps (positive: the trained
                         instant is earlier than that middle; move the code up). In the report, in
                         lane_summary.json and among the lane bench's printed figures; when no
                         shift opens all six, the report says so and the four figures above
                         stand alone (run_figures). The mean of the sub-eyes' centres
                         (landing_pi_ps) is where each sub-eye opens most; a sub-eye that
                         slants has that phase away from the middle of its open run (at ss, run
                         AL1 of docs/runs.md, "The trained codes against the transistor eye
                         (2026-12-20)": -12.8 ps against -6.0 ps by this definition)
    landing_pi_open_codes  the same in PI codes

Every input is checked: a missing or non-finite value, a report of the wrong shape, a window
of taps that does not rise raise LandingError (the bench then prints no landing figure and
fails as for any unmeasured figure). Units: s, V in; ps, mV and codes out.
"""

import math

import numpy as np

UI_S = 125e-12
PI_STEP_S = 250e-12 / 64
TAPS = 96
WINDOW = 32


class LandingError(ValueError):
    """The landing figures can't be measured from the given inputs."""


class ClosedRun(LandingError):
    """No shift of the clocks opens all six sub-eyes (open_run): the eye has no centre by the
    training's definition."""


def _finite(name, value, shape):
    try:
        a = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise LandingError(f"{name}: not numbers") from None
    if a.shape != shape:
        raise LandingError(f"{name}: shape {list(a.shape)}, not {list(shape)}")
    if not np.all(np.isfinite(a)):
        raise LandingError(f"{name}: a value is not finite")
    return a


def vertical_centres(t, v, symbols, ui, t_first, centres_t, parities):
    """(2, 3) V: each clock's sub-eyes' vertical centres at the given phases.

    t, v: the waveform at the slicer input; symbols: the symbol of each UI, symbol k on
    [t_first + k*ui, t_first + (k+1)*ui); centres_t: (2, 3) s, the phase within the UI at which
    each clock's sub-eyes are read (its sampling instant, run_figures); parities: the two clocks' symbol parities
    (the UIs of symbols k with k % 2 == parity, as measure.subeyes folds them). Sub-eye j's
    centre: the middle between the lowest sample of the symbols above j and the highest of
    those at or below j, at its centre phase."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    symbols = np.asarray(symbols)
    centres = _finite("centres_t", centres_t, (2, 3))
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise LandingError("the waveform must be finite samples at rising times")
    if symbols.ndim != 1 or symbols.size == 0 or not np.all(np.isin(symbols, (0, 1, 2, 3))):
        raise LandingError("symbols must be a list of 0..3")
    if t_first < t[0] or t_first + symbols.size * ui > t[-1]:
        raise LandingError("the symbols' UIs do not lie inside the waveform")
    out = np.zeros((2, 3))
    for c, parity in enumerate(parities):
        if parity not in (0, 1):
            raise LandingError(f"parity {parity!r} is not 0 or 1")
        k = np.arange(symbols.size)
        k = k[k % 2 == parity]
        for j in range(3):
            samples = np.interp(t_first + k * ui + centres[c, j], t, v)
            above, below = symbols[k] > j, symbols[k] <= j
            if not above.any() or not below.any():
                raise LandingError(f"sub-eye {j} of clock {c} has no symbol on one of its sides")
            out[c, j] = 0.5 * (samples[above].min() + samples[below].max())
    return out


def open_run(t, v, symbols, ui, t_first, parities, instants_s, taps, step_s=0.25e-12):
    """(shift s, run (first, last) s): the PI landing against the training's eye centre.

    The model's training centres the PI code on the middle of the longest run of codes at which
    all six sub-eyes are open, a sub-eye open when some threshold code of its window decides
    every symbol right (docs/logic_model.md, "The model"; model.eye.centre). This takes the same
    definition on the transistor eye: both clocks' sampling instants (instants_s, s within the
    UI from the symbol grid at the slicer input) moved together by a shift over -UI .. UI on a
    grid of step_s; at each shift a clock's sub-eye j is open when some tap of threshold j's
    window (taps, the lane's 96) lies strictly between the highest sample of its symbols at or
    below j and the lowest of those above (the symbols of the UI that holds the moved instant:
    an instant moved across the UI's edge samples the next symbol, of the other parity). Returns
    the middle of the run of shifts at which all six are open that holds shift 0 (else the run
    whose middle lies nearest 0; positive: the trained instant is earlier than the middle, as
    landing_pi_ps) and
    that run's ends. ClosedRun (a LandingError) when no shift opens all six; LandingError on
    garbled inputs."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    symbols = np.asarray(symbols)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise LandingError("the waveform must be finite samples at rising times")
    if symbols.ndim != 1 or symbols.size < 4 or not np.all(np.isin(symbols, (0, 1, 2, 3))):
        raise LandingError("symbols must be a list of 0..3")
    instants = _finite("the clocks' instants", instants_s, (2,))
    taps = _finite("the ladder's taps", taps, (TAPS,))
    if not step_s > 0:
        raise LandingError("the shift's step must be > 0")
    if t_first < t[0] or t_first + symbols.size * ui > t[-1]:
        raise LandingError("the symbols' UIs do not lie inside the waveform")
    shifts = np.arange(-ui, ui, step_s)                    # a run is shorter than a UI: no wrap
    is_open = np.ones(shifts.size, dtype=bool)
    k_all = np.arange(1, symbols.size - 1)                 # a moved instant may reach either neighbour
    for c, parity in enumerate(parities):
        if parity not in (0, 1):
            raise LandingError(f"parity {parity!r} is not 0 or 1")
        phase = instants[c] + shifts
        m = np.floor(phase / ui).astype(int)               # the UI after the grid's that the instant lies in
        for i in np.unique(m):
            sel = m == i
            k = k_all[(k_all - i) % 2 == parity]            # the symbols that the clock decides there
            k = k[(k + i >= 0) & (k + i < symbols.size)]
            at = t_first + k[:, None] * ui + phase[None, sel]
            samples = np.interp(at, t, v)
            decided = symbols[k + i][:, None]
            for j in range(3):
                if not (decided > j).any() or not (decided <= j).any():
                    raise LandingError(f"sub-eye {j} of clock {c} has no symbol on one of its sides")
                upper = np.where(decided > j, samples, np.inf).min(axis=0)
                lower = np.where(decided <= j, samples, -np.inf).max(axis=0)
                window = taps[WINDOW * j: WINDOW * (j + 1)]
                ok = ((window[None, :] > lower[:, None]) & (window[None, :] < upper[:, None])).any(axis=1)
                is_open[sel] &= ok
    runs, start = [], None
    for n, flag in enumerate(np.append(is_open, False)):
        if flag and start is None:
            start = n
        elif not flag and start is not None:
            runs.append((start, n - 1))
            start = None
    if not runs:
        raise ClosedRun("no shift of the clocks opens all six sub-eyes")
    # the run that holds the trained phase (shift 0), else the one whose middle lies nearest it
    # (the runs a UI apart are the same eye with the clocks' symbols swapped)
    first, last = min(runs, key=lambda r: (not shifts[r[0]] <= 0 <= shifts[r[1]],
                                           abs(shifts[r[0]] + shifts[r[1]])))
    return float(0.5 * (shifts[first] + shifts[last])), (float(shifts[first]), float(shifts[last]))


def _worst(values):
    """(index, value) of the largest magnitude (the first of equal ones)."""
    values = np.asarray(values, float)
    i = int(np.argmax(np.abs(values)))
    return i, float(values[i])


def pi_landing(centres_t, instants_s, ui=UI_S):
    """(distances (2,) s, worst clock, its distance s): each clock's mean sub-eye centre less its
    instant, wrapped into [-ui/2, ui/2): positive, the instant is earlier than the centre."""
    centres = _finite("the eye centres", centres_t, (2, 3))
    instants = _finite("the clocks' instants", instants_s, (2,))
    d = (centres.mean(axis=1) - instants + ui / 2) % ui - ui / 2
    c, worst = _worst(d)
    return d, c, worst


def threshold_landing(centres_v, thresholds_v, codes, taps):
    """(distances (6,) V, in codes (6,), worst slicer, its V, its codes) for slicers 0..5 (0..2 on
    ck, 3..5 on ckb; slicer k's sub-eye k % 3 of its clock): the sub-eye's vertical centre less
    the threshold, and that over the mean tap step of the threshold's window of taps."""
    centres = _finite("the sub-eyes' vertical centres", centres_v, (2, 3))
    th = _finite("the thresholds", thresholds_v, (6,))
    taps = _finite("the ladder's taps", taps, (TAPS,))
    if len(codes) != 6 or any(isinstance(c, bool) or not isinstance(c, (int, np.integer)) or not 0 <= c < WINDOW
                              for c in codes):
        raise LandingError(f"the threshold codes must be six codes 0..31, not {codes!r}")
    mv, cd = np.zeros(6), np.zeros(6)
    for k in range(6):
        window = taps[WINDOW * (k % 3): WINDOW * (k % 3 + 1)]
        steps = np.diff(window)
        if np.any(steps <= 0):
            raise LandingError(f"the taps of threshold {k % 3} do not rise")
        mv[k] = centres[k // 3, k % 3] - th[k]
        cd[k] = mv[k] / float(steps.mean())
    k, worst = _worst(mv)
    return mv, cd, k, worst, float(cd[k])


def run_figures(t, v, frame, report, taps, aperture_s, ui=UI_S):
    """figures() from the lane bench's joined run: t, v the slicer input's waveform; frame the
    bench's frame (its lane symbols, first_prbs); report its analysis (t_first_rx_s, parity,
    the clocks' crossings, the eye centres, thresholds and codes); the sub-eyes' vertical
    centres are taken at each clock's sampling instant (vertical_centres) into the report as
    subeye_centres_v."""
    for key in ("t_first_rx_s", "parity", "ck_rise_in_ui_s", "ckb_rise_in_ui_s"):
        if key not in report:
            raise LandingError(f"the lane's report has no {key}")
    t = np.asarray(t, float)
    sent = np.asarray(frame["lane"])[int(frame["first_prbs"]):]
    t_first = float(report["t_first_rx_s"])
    n = min(int(np.floor((t[-1] - t_first) / ui)) - 1, sent.size)
    ap = float(_finite("the aperture", aperture_s, ()))
    instants = [float(report["ck_rise_in_ui_s"]) + ap, float(report["ckb_rise_in_ui_s"]) + ap]
    parity = report["parity"]
    centres = vertical_centres(t, v, sent[:n], ui, t_first, [[instants[0]] * 3, [instants[1]] * 3],
                               [parity["ck"], parity["ckb"]])
    report["subeye_centres_v"] = centres.tolist()
    out = figures(report, taps, aperture_s)
    if taps is not None:
        try:
            shift, run = open_run(t, v, sent[:n], ui, t_first, [parity["ck"], parity["ckb"]], instants, taps)
        except ClosedRun as closed:
            # a result about the eye (no shift opens all six sub-eyes, as in a closed eye), not a
            # failed measurement: the report says so, and the bench's printed figures stand
            report["open_run_shift_s"] = None
            report["open_run_note"] = str(closed)
            return out
        report["open_run_shift_s"] = [run[0], run[1]]
        out["landing_pi_open_ps"] = shift * 1e12
        out["landing_pi_open_codes"] = shift / PI_STEP_S
        report["landing_pi_open_ps"] = out["landing_pi_open_ps"]
        report["landing_pi_open_codes"] = out["landing_pi_open_codes"]
    return out


def figures(report, taps, aperture_s):
    """The landing figures (see the module's docstring) from the lane bench's report (its
    eye_centres_s, ck_rise_in_ui_s, ckb_rise_in_ui_s, subeye_centres_v, thresholds_even_v,
    thresholds_odd_v, threshold_codes), the lane's 96 ladder taps (V) and the slicers'
    aperture (s, the parameter file's slicer.aperture_s)."""
    for key in ("eye_centres_s", "ck_rise_in_ui_s", "ckb_rise_in_ui_s", "subeye_centres_v",
                "thresholds_even_v", "thresholds_odd_v", "threshold_codes"):
        if key not in report:
            raise LandingError(f"the lane's report has no {key}")
    if taps is None:
        raise LandingError("the lane's log gives no ladder taps")
    ap = _finite("the aperture", aperture_s, ())
    instants = _finite("the clocks' crossings", [report["ck_rise_in_ui_s"], report["ckb_rise_in_ui_s"]], (2,)) + ap
    _, _, pi_s = pi_landing(report["eye_centres_s"], instants)
    thresholds = list(report["thresholds_even_v"]) + list(report["thresholds_odd_v"])
    _, _, _, th_v, th_codes = threshold_landing(report["subeye_centres_v"], thresholds,
                                                list(report["threshold_codes"]), taps)
    out = {"landing_pi_ps": pi_s * 1e12, "landing_pi_codes": pi_s / PI_STEP_S,
           "landing_threshold_mv": th_v * 1e3, "landing_threshold_codes": th_codes}
    if not all(math.isfinite(x) for x in out.values()):
        raise LandingError("a landing figure is not finite")
    return out


NAMES = ("landing_pi_ps", "landing_pi_codes", "landing_threshold_mv", "landing_threshold_codes",
         "landing_pi_open_ps", "landing_pi_open_codes")
