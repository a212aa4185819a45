"""Measurement of the phase interpolator bench (benches/pi.sp): one transient, the code stepped live.

The bench holds code 0 from t = 0 to T_1, then code SEQUENCE[n] over dwell n = 1 .. 64
(SEQUENCE: 0, 1, ..., 63, 0), from T_n to T_(n+1). A dwell is `short`, except that a code that
enters a quadrant (16, 32, 48 and the final 0) holds `long`, since a change of quadrant takes
longer to settle; so T_n = t1 + a_n*short + b_n*long, a_n and b_n the short and long dwells
before dwell n, and the run ends at T_65. The code bits are real waveforms; the schedule (t1,
short, long) is fitted to their edges and checked against them (schedule_from_bits), not assumed.

Per dwell n, the rising edges of ck (vdd/2) in the last WCK period before the next change,
[T_(n+1) - period, T_(n+1)), are the settled ones (dwell 0: the period before T_1); those of
the period before that, [T_(n+1) - 2*period, T_(n+1) - period), serve the settling check. A
delay is ck's rising edge less the previous rising edge of wi (vdd/2), in [0, period); a
dwell's delay is the mean of its settled delays. Step k (k = 0 .. 63) is delay(dwell k+1) -
delay(dwell k) wrapped into (-period/2, period/2]: step 63 is 63 -> 0, from the code-63 dwell
to the final code-0 dwell, carried over the period by the wrap. The phase moves forward (ck
later) a code, so a step <= 0 is non-monotonic.

LSB: the ideal step is the measured wi period / 64 (3.906 ps at 4 GHz): the locked table and the
block list give the DNL in LSB of 3.906 ps, and when the 64 steps wind the phase once their mean
is exactly period/64, so the two readings agree; when they don't wind once (period_sum != period)
the mean step is no LSB at all, and period/64 still is.

Readings (analyse's options; the defaults are the pi bench's, and model/characterise.py reads
its crossings with crossings' default): a crossing between two time points on the straight line
between them ("linear") or on the cubic through the four points about it ("cubic"); a dwell's
delay on its last period ("last") or extrapolated from its last three periods to their settled
value on a geometric decay whose ratio a period the same run gives ("geometric": period_delays,
decay_ratio, extrapolate; the mismatch bench's reading, benches/mismatch.py, Reading).

Units: time in s, voltage in V, current in A. Every function raises PiMeasureError (a ValueError)
on input it can't measure and never returns a figure then. Nothing here prints.
"""

import numpy as np

from ebbquad import codes, measure

CODES = codes.PI_CODES
SEQUENCE = list(range(CODES)) + [0]      # the code of dwell n, n = 0 .. 64
DWELLS = len(SEQUENCE)
LONG = [n >= 1 and SEQUENCE[n] % codes.PI_UNITS == 0 for n in range(DWELLS)]  # dwells 16 32 48 64
MIN_SETTLE_S = 250e-12                   # a settled edge comes at least this long after its change
FIRST_EDGE_S = 100e-12                   # geometric: the first edge read comes this long after the change
RATIO_KICK_LSB = 0.1                     # geometric: dwells that move this much give the ratio
RATIO_BOUNDS = (0.1, 0.6)                # geometric: a settling ratio a period outside is refused
RATIO_LEAST = 8                          # geometric: the fewest dwells to measure the ratio on
GEOMETRIC_PERIODS = 3                    # geometric: the last periods of a dwell read
RESIDUAL_CHECK_LSB = 0.1                 # geometric: largest residual of a dwell's extrapolation
SETTLE_METHODS = ("last", "geometric")   # analyse(): how a dwell's delay is read
SCHEDULE_TOL_S = 3e-12                   # a code bit's edge must lie this close to its place
PERIOD_TOL_S = 0.05e-12                  # wi's periods must agree to this
SETTLE_CHECK_LSB = 0.25                  # largest move allowed from the period before the settled one
BITS = ("s0", "s1", "t0", "t7", "t14")  # the code bits that benches/pi.sp writes
CROSSING_METHODS = ("linear", "cubic")  # crossings(): how a crossing is read between points


class PiMeasureError(ValueError):
    """Data that can't be measured: the message says what."""


class TooFewKicks(PiMeasureError):
    """decay_ratio: too few dwells move enough to measure the settling ratio on."""

    def __init__(self, dwells, message):
        super().__init__(message)
        self.dwells = dwells


def _trace(t, v, name):
    """The checks of ebbquad.measure on a waveform, raising PiMeasureError."""
    try:
        return measure._trace(t, v, name)
    except ValueError as error:
        raise PiMeasureError(str(error)) from None


def crossings(t, v, level, rising=True, name="v", method="linear"):
    """Times (s) at which v crosses level upward (rising) or downward.

    method "linear" (the default, which model/characterise.py uses): the straight line between
    the two points about the crossing. "cubic": the cubic through the four points about it
    (cubic_crossing), the straight line where the crossing lies in the first or last interval
    of the data."""
    if method not in CROSSING_METHODS:
        raise PiMeasureError(f"no crossing method {method!r} (one of {', '.join(CROSSING_METHODS)})")
    t, v = _trace(t, v, name)
    above = v > level
    idx = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    lin = t[idx] + (level - v[idx]) / (v[idx + 1] - v[idx]) * (t[idx + 1] - t[idx])
    if method == "linear":
        return lin
    out = lin.copy()
    for k, i in enumerate(idx):
        if 1 <= i and i + 2 < t.size:
            out[k] = cubic_crossing(t[i - 1:i + 3], v[i - 1:i + 3], level)
    return out


def cubic_crossing(t4, v4, level):
    """The time (s) at which the cubic through four points (t4, v4) crosses level between the
    middle two, where the data cross it (v4[1] and v4[2] on either side of level, or one of
    them on it). Of several such roots the one nearest the straight line's crossing; PiMeasureError on
    points that do not cross there or are not four with rising times."""
    t4, v4 = np.asarray(t4, dtype=float), np.asarray(v4, dtype=float) - level
    if t4.shape != (4,) or v4.shape != (4,) or not (np.all(np.isfinite(t4)) and np.all(np.isfinite(v4))):
        raise PiMeasureError("a cubic crossing needs four finite points")
    if np.any(np.diff(t4) <= 0):
        raise PiMeasureError("a cubic crossing needs rising times")
    if not (v4[1] * v4[2] <= 0 and v4[1] != v4[2]):
        raise PiMeasureError("the middle two points of a cubic crossing do not cross the level")
    h = t4[2] - t4[1]
    x = (t4 - t4[1]) / h                 # the middle interval is [0, 1]
    lin = v4[1] / (v4[1] - v4[2])
    coef = np.polyfit(x, v4, 3)          # exact through four points
    roots = np.roots(coef) if np.any(coef[:3]) else np.roots(coef[3:])
    real = roots.real[(np.abs(roots.imag) < 1e-9) & (roots.real >= -1e-12) & (roots.real <= 1 + 1e-12)]
    if real.size == 0:                   # rounding at an end of the interval: the line's answer
        return float(t4[1] + lin * h)
    return float(t4[1] + real[np.argmin(np.abs(real - lin))] * h)


def wrap(x, period):
    """x (s, scalar or array) wrapped into (-period/2, period/2]."""
    return np.asarray(x) - period * np.ceil(np.asarray(x) / period - 0.5)


def _coefficients():
    """(a, b) for n = 0 .. 65: T_n = t1 + a_n*short + b_n*long (a_0, b_0 are unused)."""
    a, b = np.zeros(DWELLS + 1), np.zeros(DWELLS + 1)
    for n in range(2, DWELLS + 1):
        a[n] = a[n - 1] + (not LONG[n - 1])
        b[n] = b[n - 1] + LONG[n - 1]
    return a, b


def change_times(t1, short, long):
    """T_n (s) for n = 0 .. 65: T_1 = t1 the first change, T_65 the end; T_0 = 0 (start-up)."""
    a, b = _coefficients()
    times = t1 + a * short + b * long
    times[0] = 0.0
    return times


def _bit(bit, code):
    s0, s1, t = codes.pi_bits(code)
    if bit == "s0":
        return s0
    if bit == "s1":
        return s1
    if bit.startswith("t") and bit[1:].isdigit() and int(bit[1:]) < codes.PI_UNITS:
        return t[int(bit[1:])]
    raise PiMeasureError(f"{bit!r} is no PI code bit")


def expected_bit_edges(bit):
    """(rising, falling): the dwells n (1 .. 64) at whose start T_n code bit `bit` rises / falls."""
    rising, falling = [], []
    for n in range(1, DWELLS):
        before, after = _bit(bit, SEQUENCE[n - 1]), _bit(bit, SEQUENCE[n])
        if after > before:
            rising.append(n)
        elif after < before:
            falling.append(n)
    return rising, falling


def schedule_from_bits(t, bits, vdd, tol=SCHEDULE_TOL_S):
    """(t1, short, long) in s fitted to the code bits' edges; PiMeasureError unless all fit.

    bits: {name: waveform (V)}, t0 among them (its edges at T_1, T_16, T_17, ... fix all three).
    Each bit must rise and fall (vdd/2) exactly as often as SEQUENCE makes it, each edge within
    tol of its T_n, and the data must reach the end T_65 (a run that stopped early fails here).
    """
    if "t0" not in bits:
        raise PiMeasureError("the code bit t0 is needed to read the schedule")
    a, b = _coefficients()
    rows, times, seen = [], [], []
    for name, wave in bits.items():
        want_up, want_down = expected_bit_edges(name)
        for kind, got, want in (("rises", crossings(t, wave, vdd / 2, True, name), want_up),
                                ("falls", crossings(t, wave, vdd / 2, False, name), want_down)):
            if got.size != len(want):
                raise PiMeasureError(f"code bit {name} {kind} {got.size} times where the schedule of "
                                     f"benches/pi.sp has {len(want)} (at codes "
                                     f"{[SEQUENCE[n] for n in want]}); the run stopped early or is another")
            rows += [[1.0, a[n], b[n]] for n in want]
            times += list(got)
            seen += [(name, kind, n) for n in want]
    rows, times = np.array(rows), np.array(times)
    fit, _, rank, _ = np.linalg.lstsq(rows, times, rcond=None)
    if rank < 3:
        raise PiMeasureError("the code bits' edges do not fix t1, short and long")
    t1, short, long = (float(x) for x in fit)
    miss = np.abs(rows @ fit - times)
    if np.max(miss) > tol:
        name, kind, n = seen[int(np.argmax(miss))]
        raise PiMeasureError(f"code bit {name} {kind} {np.max(miss) * 1e12:.2f} ps away from T_{n} of the "
                             f"schedule (t1 {t1 * 1e9:.4f} ns, short {short * 1e12:.3f} ps, long "
                             f"{long * 1e12:.3f} ps), more than {tol * 1e12:g} ps")
    if not (short > 0 and long > 0 and t1 > 0):
        raise PiMeasureError("the code bits give a schedule with no positive dwell")
    end = change_times(t1, short, long)[-1]
    if t[-1] < end - tol:
        raise PiMeasureError(f"the data end at {t[-1] * 1e9:.4f} ns, before the end of the last dwell "
                             f"{end * 1e9:.4f} ns")
    return t1, short, long


def period_guess(wi_edges):
    """The median spacing (s) of wi's rising edges: the period to size a window with."""
    e = np.asarray(wi_edges)
    if e.size < 3:
        raise PiMeasureError(f"only {e.size} rising edges of wi")
    return float(np.median(np.diff(e)))


def wck_period(wi_edges, start, stop, tol=PERIOD_TOL_S):
    """The period (s) of wi's rising edges within [start, stop]; they must be evenly spaced."""
    e = np.asarray(wi_edges)
    e = e[(e >= start) & (e <= stop)]
    if e.size < 3:
        raise PiMeasureError(f"only {e.size} rising edges of wi between {start * 1e9:.4f} and {stop * 1e9:.4f} ns")
    d = np.diff(e)
    period = float(np.mean(d))
    if np.max(np.abs(d - period)) > tol:
        raise PiMeasureError(f"wi's periods spread over {np.ptp(d) * 1e12:.3f} ps, more than {tol * 1e12:g} ps")
    return period


def edge_delays(ck_edges, wi_edges, period):
    """Delay (s) of each ck edge from the previous wi rising edge, in [0, period)."""
    ck = np.asarray(ck_edges, dtype=float)
    wi = np.asarray(wi_edges, dtype=float)
    idx = np.searchsorted(wi, ck, side="right") - 1
    if np.any(idx < 0):
        raise PiMeasureError("a ck edge comes before the first rising edge of wi")
    d = ck - wi[idx]
    if np.any(d >= period * 1.01):
        raise PiMeasureError("a ck edge lies more than a period after the previous wi edge (wi missing edges)")
    return np.mod(d, period)


def circular_mean(delays, period):
    """Mean of delays (s) taken about the first one, wrapped into [0, period)."""
    d = np.asarray(delays, dtype=float)
    if d.size == 0:
        raise PiMeasureError("no delay to average")
    unwrapped = d[0] + wrap(d - d[0], period)
    return float(np.mod(np.mean(unwrapped), period))


def dwell_delays(ck_edges, wi_edges, times, period, min_settle=MIN_SETTLE_S):
    """Per dwell n = 0 .. 64: (delay (s), number of settled edges, delay of the period before).

    times: T_0 .. T_65 of change_times. Settled edges of dwell n: ck rising edges in
    [T_(n+1) - period, T_(n+1)), which must start min_settle or more after T_n (n >= 1). The
    period before: the edges in [T_(n+1) - 2*period, T_(n+1) - period), for the settling check
    (nan where that period starts before T_n).
    """
    ck = np.asarray(ck_edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.shape != (DWELLS + 1,):
        raise PiMeasureError(f"need {DWELLS + 1} change times, got {times.size}")
    out, counts, before = np.empty(DWELLS), np.zeros(DWELLS, dtype=int), np.full(DWELLS, np.nan)
    for n in range(DWELLS):
        stop = times[n + 1]
        if n > 0 and stop - period - times[n] < min_settle:
            raise PiMeasureError(f"dwell {n} (code {SEQUENCE[n]}) lasts {(stop - times[n]) * 1e12:.1f} ps: its "
                                 f"last period starts less than {min_settle * 1e12:g} ps after the change")
        sel = ck[(ck >= stop - period) & (ck < stop)]
        if sel.size == 0:
            raise PiMeasureError(f"dwell {n} (code {SEQUENCE[n]}) has no rising edge of ck in its last period")
        out[n] = circular_mean(edge_delays(sel, wi_edges, period), period)
        counts[n] = sel.size
        early = ck[(ck >= stop - 2 * period) & (ck < stop - period)]
        if stop - 2 * period >= times[n] and early.size:
            before[n] = circular_mean(edge_delays(early, wi_edges, period), period)
    return out, counts, before


def period_delays(ck_edges, wi_edges, times, period, periods, first_after=FIRST_EDGE_S):
    """Per dwell n = 0 .. 64, the delay (s) of ck in each of its last `periods` WCK periods: an
    array (DWELLS, periods) whose column j is the period [T_(n+1) - (periods - j)*period,
    T_(n+1) - (periods - j - 1)*period), the last column the last period (dwell_delays' settled
    one). Each such period must lie within the dwell (from T_n on; dwell 0 from the start) and
    hold a rising edge of ck, and the dwell's first edge read must come first_after or more
    after its change (the code taken), else PiMeasureError."""
    ck = np.asarray(ck_edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.shape != (DWELLS + 1,):
        raise PiMeasureError(f"need {DWELLS + 1} change times, got {times.size}")
    if not (isinstance(periods, (int, np.integer)) and periods >= 2):
        raise PiMeasureError(f"periods must be a whole number of 2 or more, not {periods!r}")
    out = np.empty((DWELLS, periods))
    for n in range(DWELLS):
        stop = times[n + 1]
        if n > 0 and stop - periods * period < times[n] - 1e-15:
            raise PiMeasureError(f"dwell {n} (code {SEQUENCE[n]}) lasts {(stop - times[n]) * 1e12:.1f} ps, "
                                 f"less than the {periods} periods to read")
        for j in range(periods):
            start = stop - (periods - j) * period
            sel = ck[(ck >= start) & (ck < start + period)]
            if sel.size == 0:
                raise PiMeasureError(f"dwell {n} (code {SEQUENCE[n]}) has no rising edge of ck in its "
                                     f"{periods - j}. period from the end")
            if j == 0 and n > 0 and sel[0] - times[n] < first_after:
                raise PiMeasureError(f"dwell {n} (code {SEQUENCE[n]}): its first edge read comes "
                                     f"{(sel[0] - times[n]) * 1e12:.1f} ps after the change, less than "
                                     f"{first_after * 1e12:g} ps")
            out[n, j] = circular_mean(edge_delays(sel, wi_edges, period), period)
    return out


def decay_ratio(delays, period, lsb, kick=RATIO_KICK_LSB, bounds=RATIO_BOUNDS, least=RATIO_LEAST):
    """(ratio, dwells): the run's settling ratio a WCK period from period_delays' array, the
    median over the dwells whose delay moved kick LSB or more between their last-but-two and
    last-but-one periods of (the move between their last two) / (that move). TooFewKicks (a
    PiMeasureError) when fewer than `least` dwells move that much (nothing to measure the
    settling on), PiMeasureError when the ratio lies outside bounds (no geometric settling: the
    extrapolation does not apply)."""
    e = np.asarray(delays, dtype=float)
    if e.ndim != 2 or e.shape[1] < 3 or not np.all(np.isfinite(e)):
        raise PiMeasureError("the decay ratio needs three or more finite delays a dwell")
    first = wrap(e[:, -2] - e[:, -3], period)
    second = wrap(e[:, -1] - e[:, -2], period)
    big = np.abs(first) >= kick * lsb
    if np.count_nonzero(big) < least:
        raise TooFewKicks(int(np.count_nonzero(big)),
                          f"only {np.count_nonzero(big)} dwells moved {kick:g} LSB or more between "
                          f"their last-but-two and last-but-one periods, fewer than {least}: no "
                          "settling ratio to measure")
    ratio = float(np.median(second[big] / first[big]))
    if not bounds[0] <= ratio <= bounds[1]:
        raise PiMeasureError(f"the settling ratio a period is {ratio:.3f}, outside {bounds[0]:g} .. "
                             f"{bounds[1]:g}: the kicks do not decay geometrically")
    return ratio, int(np.count_nonzero(big))


def extrapolate(delays, period, ratio):
    """(settled (s), residual (s), correction (s)) of each dwell from period_delays' array and a
    settling ratio r a period: the delay decays geometrically towards its settled value, so
    settled = e_K + (e_K - e_(K-1)) * r / (1 - r) from the last two periods' e_(K-1), e_K; the
    residual is settled less the same extrapolation one period earlier (from e_(K-2), e_(K-1)),
    zero on a geometric decay of ratio r (nan with only two periods a dwell); the correction is
    settled - e_K. Wrapped into [0, period) (settled) and (-period/2, period/2] (the others)."""
    e = np.asarray(delays, dtype=float)
    if e.ndim != 2 or e.shape[1] < 2 or not np.all(np.isfinite(e)):
        raise PiMeasureError("the extrapolation needs two or more finite delays a dwell")
    if not 0 <= ratio < 1:
        raise PiMeasureError(f"a settling ratio must lie in [0, 1), not {ratio!r}")
    gain = ratio / (1 - ratio)
    correction = wrap(e[:, -1] - e[:, -2], period) * gain
    if e.shape[1] >= 3:
        earlier = wrap(e[:, -2] + wrap(e[:, -2] - e[:, -3], period) * gain - e[:, -1], period)  # against e_K
        residual = correction - earlier
    else:
        residual = np.full(e.shape[0], np.nan)
    return np.mod(e[:, -1] + correction, period), residual, correction


def steps(delays, period):
    """The 64 steps (s) between successive dwells, each wrapped into (-period/2, period/2]."""
    d = np.asarray(delays, dtype=float)
    if d.shape != (DWELLS,):
        raise PiMeasureError(f"need {DWELLS} dwell delays (codes 0 .. 63 and 0 again), got {d.size}")
    return wrap(np.diff(d), period)


def dnl(step, lsb):
    """(largest |step/lsb - 1|, index of the step where it is): the first of equal ones."""
    s = np.asarray(step, dtype=float)
    if s.size == 0 or not lsb > 0:
        raise PiMeasureError("no steps, or an LSB that is not positive")
    err = np.abs(s / lsb - 1)
    k = int(np.argmax(err))
    return float(err[k]), k


def nonmonotonic(step):
    """Count of steps that do not move the phase forward (<= 0)."""
    return int(np.count_nonzero(np.asarray(step) <= 0))


def inl(step, lsb):
    """Largest |sum of (step/lsb - 1)| over codes 0 .. 63 (the line through codes 0 and 64 = 0 + period)."""
    s = np.asarray(step, dtype=float)
    walk = np.concatenate(([0.0], np.cumsum(s / lsb - 1)))[:-1]
    return float(np.max(np.abs(walk)))


def analyse(t, waves, vdd, settle_check=SETTLE_CHECK_LSB, crossing="linear", settle="last",
            residual_check=RESIDUAL_CHECK_LSB):
    """All the figures of the bench from its waveforms: a dict of name -> number.

    crossing: how every crossing is read between time points (crossings: "linear", the
    default, or "cubic"). settle: how each dwell's delay is read. "last" (the default): the
    mean of its edges in its last WCK period, with the settling check below. "geometric": the
    delays of its last three periods (period_delays) extrapolated to their settled value on a
    geometric decay (extrapolate) whose ratio a period is measured on the same run
    (decay_ratio on ck's edges; ckb, whose first edge of a dwell comes too soon after the
    change to lie on the decay, is read on its last two periods with ck's ratio). The run is
    refused when a dwell's residual (ck's extrapolation against the same one a period earlier)
    exceeds residual_check LSB; the settle_check on the move of the period before is not
    applied (that move is the settling that the extrapolation reads). Where fewer than
    RATIO_LEAST dwells move RATIO_KICK_LSB or more to measure the ratio on, the ratio is 0: each
    dwell is read on its last period and the residual is that period's move, so a dwell that
    moved more than residual_check still refuses the run. Its figures: settle_ratio (ck's),
    settle_ratio_dwells (the dwells that moved enough), settle_residual_lsb (the largest
    |residual|, ck) and settle_correction_lsb (the largest |settled - last period|, ck).

    waves: {'wi', 'ck', 'ckb', the code bits of BITS, and optionally 'i_wck' (the WCK supply's
    current, A, ngspice's sign)}. Raises PiMeasureError when the data can't be measured, and
    when at some dwell the period before the settled one already differs from it by more than
    settle_check LSB (the settled edge would then not be settled; a longer dwell is needed).
    Settling figures: settle_check_lsb, the largest such move; settle_step_lsb, the largest
    difference of the moves of two successive dwells. A residual that decays by a ratio r a
    period is r/(1-r) times the move; on this bench at tt it was 0.64 to 0.72 times the move
    (codes 14 and 15 against runs of one code held 4 ns), and the error it puts on a step is
    about that share of settle_step_lsb.
    The entries _delays_ps and _steps_lsb hold every dwell's delay and every step.
    """
    for name in ("wi", "ck", "ckb", *BITS):
        if name not in waves:
            raise PiMeasureError(f"no waveform {name}")
    if not vdd > 0:
        raise PiMeasureError(f"vdd must be positive, not {vdd!r}")
    if crossing not in CROSSING_METHODS:
        raise PiMeasureError(f"no crossing method {crossing!r} (one of {', '.join(CROSSING_METHODS)})")
    if settle not in SETTLE_METHODS:
        raise PiMeasureError(f"no settling method {settle!r} (one of {', '.join(SETTLE_METHODS)})")
    t1, short, long = schedule_from_bits(t, {b: waves[b] for b in BITS}, vdd)
    times = change_times(t1, short, long)
    end = times[-1]
    wi = crossings(t, waves["wi"], vdd / 2, True, "wi", crossing)
    period = wck_period(wi, t1 - period_guess(wi), end)
    lsb = period / CODES
    results, geometric = {}, {}
    for clock in ("ck", "ckb"):
        edges = crossings(t, waves[clock], vdd / 2, True, clock, crossing)
        if settle == "last":
            delays, _, before = dwell_delays(edges, wi, times, period)
            last = delays
        else:
            # ckb rises half a period from ck, its first edge of a dwell too soon after the change
            # to lie on the decay: it is read on its last two periods with ck's ratio, unchecked
            per = period_delays(edges, wi, times, period, GEOMETRIC_PERIODS if clock == "ck" else 2)
            if clock == "ck":
                try:
                    ratio, used = decay_ratio(per, period, lsb)
                except TooFewKicks as few:
                    ratio, used = 0.0, few.dwells      # the last period, its move checked
            delays, residual, correction = extrapolate(per, period, ratio)
            last, before = per[:, -1], per[:, -2]
            geometric[clock] = (ratio, used, residual / lsb, correction / lsb)
        results[clock] = (delays, steps(delays, period), before, last)
    delays, step, before, last = results["ck"]
    worst, k = dnl(step, lsb)
    moved = wrap(last - before, period) / lsb            # signed, LSB; nan without a period before
    if not np.all(np.isfinite(moved)):
        n = int(np.flatnonzero(~np.isfinite(moved))[0])
        raise PiMeasureError(f"dwell {n} (code {SEQUENCE[n]}) has no edge in the period before its last "
                             "to check the settling on")
    n_moved = int(np.argmax(np.abs(moved)))
    d_b, step_b, _, _ = results["ckb"]
    figures = {
        "dnl_lsb": worst,
        "nonmonotonic_steps": nonmonotonic(step),
        "worst_step": k,
        "lsb_ps": lsb * 1e12,
        "period_sum_ps": float(np.sum(step)) * 1e12,
        "inl_lsb": inl(step, lsb),
        "step_min_ps": float(np.min(step)) * 1e12,
        "step_max_ps": float(np.max(step)) * 1e12,
        "delay_code0_ps": delays[0] * 1e12,
        "phase_ps_c16": delays[16] * 1e12,
        "phase_ps_c32": delays[32] * 1e12,
        "phase_ps_c48": delays[48] * 1e12,
        "code0_repeat_ps": float(wrap(delays[-1] - delays[0], period)) * 1e12,
        "settle_check_lsb": float(abs(moved[n_moved])),
        "settle_step_lsb": float(np.max(np.abs(np.diff(moved)))),
        "ckb_dnl_lsb": dnl(step_b, lsb)[0],
        "ckb_nonmonotonic_steps": nonmonotonic(step_b),
        "ckb_skew_ps": float(np.max(np.abs(wrap(d_b - delays - period / 2, period)))) * 1e12,
        "dwell_short_ps": short * 1e12,
        "dwell_long_ps": long * 1e12,
        "first_change_ns": t1 * 1e9,
    }
    if settle == "geometric":
        ratio, used, residual, correction = geometric["ck"]
        n_res = int(np.argmax(np.abs(residual)))
        figures.update({"settle_ratio": ratio, "settle_ratio_dwells": used,
                        "settle_residual_lsb": float(abs(residual[n_res])),
                        "settle_correction_lsb": float(np.max(np.abs(correction)))})
        if abs(residual[n_res]) > residual_check:
            raise PiMeasureError(f"not settled geometrically: at dwell {n_res} (code {SEQUENCE[n_res]}) the "
                                 f"extrapolation differs from the one a period earlier by "
                                 f"{abs(residual[n_res]):.3f} LSB, more than {residual_check:g} LSB")
    elif figures["settle_check_lsb"] > settle_check:
        raise PiMeasureError(f"not settled: at dwell {n_moved} (code {SEQUENCE[n_moved]}) the period before the "
                             f"measured one differs from it by {figures['settle_check_lsb']:.3f} LSB, more "
                             f"than {settle_check:g} LSB; lengthen the dwell")
    if "i_wck" in waves:
        tt, i = _trace(t, waves["i_wck"], "i_wck")
        sel = (tt >= t1) & (tt <= end)
        mean_i = np.trapezoid(i[sel], tt[sel]) / (tt[sel][-1] - tt[sel][0])
        figures["wck_power_uw"] = float(-mean_i * vdd) * 1e6
    figures["_delays_ps"] = (delays * 1e12).tolist()
    figures["_steps_lsb"] = (step / lsb).tolist()
    return figures
