"""The margin's account: from an ideal receiver to the product, one physical change at a time.

The specification's margin row reads the timing margin at an estimated 1e-12 symbol error rate
(model.ser: the smaller distance from a slicer's sampling instant to its 1e-12 crossings, worst
over sub-eyes and sides, in UI) at the trained codes, with the noise at each decision counted
(the slicers' 2 mV and the receive equaliser's own, root sum of squares). account() takes one
lane (its trained codes, its seed's offsets and skew) from an ideal receiver to that figure in
eight steps, each adding one real part of the product to the step before:

  1 ideal      the ideal transmitter and receiver: the pad's levels of the lane's level and
               de-emphasis codes made linear (tx.linear_levels: the plane through the table's end
               points: equal PAM4 levels, a main and a post tap), the channel's own step
               (channel/rlgc.py through model.characterise.step.channel_tail, as the
               characterisation takes the step's tail: a 1 V source of 25 ps edges behind the
               50 ohm back-termination, the channel with its pads, the DRAM end's 50 ohm, at the
               corner's res_scale and cap_scale; ideal_pad_step), an ideal linear equaliser (one
               zero, two poles, 0 dB at DC; its zero the best of a sweep, sweep_zero), the
               crosstalk of the neighbour (the file's step at the pad, through that equaliser),
               the slicers' 2 mV alone, and the sampling phase and three thresholds at the eye's
               own centre (own_centre_margin: those of the largest margin), both clocks at one
               phase of their UI: ideal PI steps, no aperture, no offsets;
  2 driver     the driver's real DC levels and step at the DRAM pad (model.tx: the transistor TX
               path's table at the lane's codes, compressed as characterised, and its step), the
               ideal equaliser's zero swept again for them;
  3 equaliser  the real receive equaliser's response in place of the ideal one (model.rx.RxStage
               at the lane's peaking code: its static curve on the levels, its level-following
               steps, its crosstalk gain); still at the eye's own centre;
  4 clock      the receiver's real sampling: the PI's measured phases of ck and ckb, the slicers'
               aperture and the ladder's taps, at the PI and threshold codes of the largest
               margin (best_codes) of a lane of zero offset and skew;
  5 offsets    the seed's slicer offsets and data skew for the lane, at its best codes (an ideal
               trim: what the offsets cost through the code grids alone);
  6 centre     the model's centre on the margin's criterion (model.centre at the training's
               noise, its run of PI codes nearest the trained code: the centre that the
               training's judge, rtl/tb/logic/bench.py reference, reads) in place of the best
               codes;
  7 trained    the trained PI and threshold codes in place of the model's centre;
  8 noise      the receive equaliser's own output noise counted at the decision (the parameter
               file's at the lane's peaking code, rx.decision_noise_v): ser.lane_margin of the
               trained Slice at the lane, the margin row's figure when the lane is the row's
               (its worst seed's worst lane: benches/lane_model.py account_figures).

Steps 1 to 7 are at the slicers' 2 mV alone (ser.NOISE_V), the noise that the training and the
centre it is judged against see (rtl/tb/logic/bench.py TRAIN_NOISE_V); the equaliser's noise
comes last: on ctle v4 it closes every lane's eye at every corner, and after it no step would
say anything. Steps 4 to 8 are read by ser.lane_margin on a Slice at the step's codes; steps 1
to 3 by ser.slicer_margins at the centre found, on the distribution that ser.lane_margin would
build for the same levels and steps (margin_distribution). Every step keeps the neighbour's
crosstalk (the Slice's alignment, 0) and the 1 ps rms jitter on data and on WCK (one Gaussian
of sqrt(2) ps, as model.ser).

A closed eye is a margin of 0, reported as such (no instant where a threshold opens every
sub-eye at 1e-12; no PI code where the codes open every slicer; no model centre at any contour
1e-12 .. 1e-3). A step whose margin can't be computed (an empty or garbled sweep, a code or a
corner scale missing or out of range, a figure that is not finite, a crossing outside the phase
grid) raises AccountError naming the step.

Cost on ctle v4 (one core): 47.8 / 48.5 / 64.3 CPU-s at tt / ss / ff at a machine's load of 4
to 6 (runs MA3 of docs/runs.md, "The margin's account (2026-12-21)"); at ff, less loaded, 50.7,
of which the two sweeps 33 (22 searches of about 1.2 CPU-s and their readings) and step 3's
level-following distributions at 2 mV, which steps 4 to 7 then share, 14 (MA6).

Units: seconds, volts; margins in UI.
"""

from dataclasses import dataclass, field

import numpy as np

from . import centre, eye, rx, ser, tx
from .slice import ClosedEye, Slice

STEPS = (
    ("ideal", "ideal levels, edges and equaliser, 2 mV, the eye's own centre"),
    ("driver", "the driver's real levels and step (model/tx.py)"),
    ("equaliser", "the real equaliser's response at the lane's peaking code (RxStage)"),
    ("clock", "the PI's real phases, the aperture, the code grids, at the best codes"),
    ("offsets", "the seed's offsets and skew, at the best codes (an ideal trim)"),
    ("centre", "the model's centre (the training's judge) in place of the best codes"),
    ("trained", "the trained PI and threshold codes in place of the model's centre"),
    ("noise", "the equaliser's output noise counted at the decision"),
)
STEP_NAMES = tuple(name for name, _ in STEPS)
TRAIN_NOISE_V = ser.NOISE_V        # the slicers' 2 mV: the training's and its judge's noise

# The ideal equaliser: H(s) = (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), 0 dB at DC, its poles at
# EQ_POLES_HZ (twice and four times the symbol rate; with the noise fixed at the decision, as the
# model has it, the poles move the best margin by a few thousandths of a UI: at tt 0.266 / 0.270
# / 0.271 UI at poles of 12 / 16 / 25 GHz and twice that, on the ideal levels, the search's
# figures of run MA1 of docs/runs.md), its zero the best of a sweep (sweep_zero): EQ_ZEROS_HZ,
# then EQ_REFINE_ROUNDS rounds of the geometric midpoints between the best zero so far and its
# neighbours (the margin against the zero is sharp: at tt on the driver's levels 0.144 / 0.230 /
# 0 UI at 1.9 / 2.1 / 2.4 GHz, MA1), so a zero within a ratio of 1.25 ** (1 / 2 ** EQ_REFINE_ROUNDS)
# of the sweep's best.
EQ_POLES_HZ = (16e9, 32e9)
EQ_ZEROS_HZ = tuple(1.2e9 * 1.25 ** k for k in range(5))      # 1.2 .. 2.9 GHz
EQ_REFINE_ROUNDS = 3
READ_CANDIDATES = 3               # the zeros read as model.ser reads a margin, at most (equalised_step)
READ_TOLERANCE_UI = 0.005
EQ_DT_S = 1e-12                   # the ideal equaliser's step is sampled on this grid
EQ_LENGTH_S = 3e-9                # and held at 1 after it (its slowest pole settles in < 0.2 ns)

THRESHOLD_DV = 0.5e-3             # the centre search's thresholds' grid (V); its instants are the
                                  # points of model.centre's grid (2 ps) whose jitter kernel it holds
FINE_DX_S = 0.05e-12              # the tents' phase grid (ser.FINE_S)
GUARD_DECADES = 0.05              # the search's windows end this far below 1e-12 (window_edges): at tt
                                  # an ISI bump of the ideal eye came to 10**-11.99 on the margin's
                                  # grid and 10**-12.01 on the search's, which took the window
                                  # across it (0.270 UI searched, 0.134 read; run MA2)


class AccountError(ValueError):
    """A step of the account whose margin can't be computed; names the step."""

    def __init__(self, step, message):
        self.step = step
        super().__init__(f"margin account, step {STEP_NAMES.index(step) + 1} ({step}): {message}")


@dataclass
class StepMargin:
    """One step of the account: its number (1..8) and name, the margin (UI, 0 when closed), the
    slicer (0..5; for steps 1..3, where both clocks sample at one phase, the sub-eye 0..2) and
    side ('left' early, 'right' late) where it is, closed (True when no centre or no window
    opens), and what the step used (detail)."""
    number: int
    name: str
    margin_ui: float
    where: object = None
    side: str = None
    closed: bool = False
    detail: dict = field(default_factory=dict)

    @property
    def figure(self):
        """The model bench's figure name: account_N_NAME_ui."""
        return f"account_{self.number}_{self.name}_ui"


# ------------------------------------------------------------------------- the ideal parts

def ideal_pad_step(params, res_scale, cap_scale):
    """The ideal transmitter's step at the DRAM pad (tx.Step, 0 -> 1): the channel's own linear
    step (model.characterise.step.channel_tail: a 1 V source of 25 ps edges behind 50 ohm *
    res_scale, the channel with its pads at cap_scale, the DRAM end's 50 ohm), normalised by its
    DC value, on the parameter file's step grid and length, moved so that its 50 % crossing is
    the transistor step's (tx.pad_step): the same time frame, so that the symbol's UI at the pad
    is where the model puts it."""
    from .characterise.step import channel_tail
    for name, v in (("res_scale", res_scale), ("cap_scale", cap_scale)):
        if not (isinstance(v, (int, float)) and np.isfinite(v) and v > 0):
            raise ValueError(f"the corner's {name} must be a finite number > 0, not {v!r}")
    real = tx.pad_step(params, "rx")
    length = real.t_end - real.t0_s
    t = 1e-12 * np.arange(int(round(length / 1e-12)) + 1)
    g = channel_tail(t, float(res_scale), float(cap_scale), pads=("b",))["b"]
    if not np.all(np.isfinite(g)):
        raise ValueError("the channel's step is not finite")
    fine = tx.Step(1e-12, 0.0, g)
    shift = real.crossing(0.5) - fine.crossing(0.5)
    n = int(np.floor(length / real.dt_s + 1e-9)) + 1
    return tx.Step(real.dt_s, shift, fine.at(real.dt_s * np.arange(n)))


def equaliser_step(zero_hz, pole1_hz, pole2_hz, dt_s=EQ_DT_S, length_s=EQ_LENGTH_S):
    """The normalised step (tx.Step, 0 -> 1) of the ideal linear equaliser
    H(s) = (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), w = 2 pi f, two distinct poles:

        h(t) = 1 + A exp(-wp1 t) + B exp(-wp2 t),
        A = -wp2 (wz - wp1) / (wz (wp2 - wp1)),  B = -wp1 (wz - wp2) / (wz (wp1 - wp2)),

    (h(0) = 0, h(inf) = 1: 0 dB at DC; its slope at 0+ is wp1 wp2 / wz: the gain rises as f / fz
    from the zero to the first pole), sampled every dt_s to length_s."""
    z, a, b = (2 * np.pi * float(f) for f in (zero_hz, pole1_hz, pole2_hz))
    if not (z > 0 and a > 0 and b > 0) or a == b or not np.isfinite(z + a + b):
        raise ValueError(f"an equaliser needs a positive zero and two distinct positive poles, not "
                         f"{zero_hz!r}, {pole1_hz!r}, {pole2_hz!r} Hz")
    t = dt_s * np.arange(int(round(length_s / dt_s)) + 1)
    A = -b * (z - a) / (z * (b - a))
    B = -a * (z - b) / (z * (a - b))
    return tx.Step(dt_s, 0.0, 1.0 + A * np.exp(-a * t) + B * np.exp(-b * t))


# ------------------------------------------------------------------ the eye's own centre

class IdealReceiver:
    """An eye without a Slice (steps 1 and 2): the steps and levels at the decision, in the
    shape of the Slice's methods that model.centre's distribution reads (stage, steps_of,
    slicer_levels, decision_noise_v, _xlevels, codes, ui, linear), one lane (0).

    step: a tx.Step at the decision (0 -> 1), table: V[s, previous] there (V), xstep, xlevels:
    the neighbour's crosstalk step there (V per V) and its 127 source levels, noise_v (V rms)."""

    def __init__(self, step, table, ui, xstep, xlevels, noise_v):
        self.step, self.table = step, np.asarray(table, dtype=float)
        self.ui, self.xstep, self.xlevels, self.noise_v = float(ui), xstep, xlevels, float(noise_v)
        self.linear = False
        self.codes = [{"peaking": None}]

    def stage(self, lane):
        return None, self.step, self.xstep

    def steps_of(self, lane):
        return self.step, self.table

    def slicer_levels(self, lane, linear=False):
        return self.table

    def decision_noise_v(self, lane):
        return self.noise_v

    def _xlevels(self, lane):
        return self.xlevels


def window_edges(xs, S, target=ser.TARGET_SER, guard_decades=GUARD_DECADES):
    """(L, R), (J,) each: for each column j of S (error rates at the instants xs, (P, J)) the
    ends of its longest run of S <= target / 10**guard_decades (on a tie the earlier),
    interpolated linearly in log10(S) to where it crosses that level between the run's end and
    the point beyond it; NaN where a column has no such point. The guard splits a window where
    the search's error rate comes within guard_decades of the target (an ISI bump that touches
    1e-12, which the margin's finer grid may put just above it). Raises ValueError when a run
    reaches an end of xs (the window is wider than the search, its edge unknown) or an error
    rate is not finite."""
    xs, S = np.asarray(xs, dtype=float), np.asarray(S, dtype=float)
    if not np.all(np.isfinite(S)):
        raise ValueError("an error rate that is not finite in the centre search")
    target = target / 10.0 ** guard_decades
    level = np.log10(target)
    log = np.log10(np.maximum(S, 1e-300))
    J = S.shape[1]
    L, R = np.full(J, np.nan), np.full(J, np.nan)
    for j in range(J):
        run = centre._longest_run(S[:, j] <= target)
        if run is None:
            continue
        a, b = run
        if a == 0 or b == xs.size - 1:
            raise ValueError("a 1e-12 window reaches the end of the centre search's phases")
        L[j] = xs[a - 1] + (level - log[a - 1, j]) / (log[a, j] - log[a - 1, j]) * (xs[a] - xs[a - 1])
        R[j] = xs[b] + (level - log[b, j]) / (log[b + 1, j] - log[b, j]) * (xs[b + 1] - xs[b])
    return L, R


def tents(x, L, R):
    """min(x - L, R - x), (len(x), J): the per-side margin (s) at instants x (s) of each window
    [L_j, R_j]: negative where x lies outside it, -inf where the window is missing (NaN)."""
    x = np.asarray(x, dtype=float)[:, None]
    t = np.minimum(x - np.asarray(L)[None, :], np.asarray(R)[None, :] - x)
    return np.where(np.isfinite(t), t, -np.inf)


def best_instant(edges, x_fine):
    """The instant of the largest per-side margin and the thresholds there, from each sub-eye's
    window edges at each of its thresholds: edges [(L, R)] a sub-eye ((J_m,) each, NaN where
    closed). At an instant x a sub-eye's margin is the largest over its thresholds of
    min(x - L_j, R_j - x) (tents); the clock's, the smallest over the sub-eyes. Returns
    (margin_s, x, [threshold index a sub-eye]) at the best x of x_fine (the first on a tie), or
    (0.0, None, None) when no instant opens every sub-eye."""
    worst = np.full(x_fine.size, np.inf)
    choice = []
    for L, R in edges:
        if np.size(L) == 0:
            return 0.0, None, None
        t = tents(x_fine, L, R)
        k = np.argmax(t, axis=1)
        worst = np.minimum(worst, t[np.arange(x_fine.size), k])
        choice.append(k)
    i = int(np.argmax(worst))
    if not worst[i] > 0:
        return 0.0, None, None
    return float(worst[i]), float(x_fine[i]), [int(c[i]) for c in choice]


def sub_eye_thresholds(table, dv=THRESHOLD_DV):
    """[(J_m,)] the thresholds (V) searched for sub-eyes 0..2: every dv between the mean settled
    levels of the symbols below and above (table V[s, previous], at the slicer input)."""
    mean = np.asarray(table, dtype=float).mean(axis=1)
    out = []
    for m in range(3):
        lo, hi = sorted((mean[m], mean[m + 1]))
        out.append(np.arange(lo + dv, hi - dv / 2, dv))
    return out


def search_instants(dist, x_grid, sigma_t):
    """The instants of a centre search: the points of the distribution's grid (model.centre's,
    one UI and the jitter's reach) whose jitter kernel lies inside it."""
    half = ser.JITTER_SPAN * sigma_t + 1e-15
    return x_grid[(x_grid - half >= x_grid[0]) & (x_grid + half <= x_grid[-1])]


def margin_distribution(rcv, lane, cache):
    """(dist, x_grid, sigma_t): the distribution that ser.lane_margin reads for a lane of rcv (a
    Slice or an IdealReceiver) at its noise, on ser's grid and support about the lane's UI, kept
    in cache under the key that ser.lane_margin gives it, so that a Slice's lane margin at the
    same levels reads the same one."""
    ui = rcv.ui
    _, step, xstep = rcv.stage(lane)
    steps, pads = rcv.steps_of(lane)
    table = rcv.slicer_levels(lane, linear=rcv.linear)
    noise_v = rcv.decision_noise_v(lane)
    sigma_t = float(np.hypot(ser.RJ_DATA_S, ser.RJ_WCK_S))
    delay = eye.pad_delay(step)
    reach = ser.SCAN_UI * ui + ser.JITTER_SPAN * sigma_t + 2 * ser.GRID_S
    x_grid = np.arange(delay - reach, delay + ui + reach + ser.GRID_S / 2, ser.GRID_S)
    xlevels = rcv._xlevels(lane)
    key = (table.tobytes(), np.asarray(pads).tobytes(), None if xlevels is None else xlevels.tobytes(), noise_v,
           rcv.codes[lane]["peaking"])
    if key not in cache:
        cache[key] = ser.LevelDistribution(steps, table, ui, x_grid, noise_v, xstep if xlevels is not None else None,
                                           xlevels, pad_table=pads)
    return cache[key], x_grid, sigma_t


def own_centre_margin(rcv, lane, cache, estimate_only=False):
    """The margin (UI) of a lane's eye at its own centre, both clocks at one phase of their UI
    (ideal PI steps, no aperture), thresholds free, no offsets: the instant and the three
    thresholds of the largest per-side margin (best_instant) on model.centre's distribution
    (its grid of 2 ps over one UI and the jitter's reach, support "exact", its SER with the
    jitter), the instants the grid's points, the thresholds every THRESHOLD_DV
    (sub_eye_thresholds), the windows' edges interpolated (window_edges) and the tents on a grid
    of FINE_DX_S; then the margin there as model.ser reads it (ser.slicer_margins on
    margin_distribution). estimate_only: the search's own figure alone (the sweep's).
    rcv: a Slice or an IdealReceiver. Returns {'margin_ui', 'sub_eye', 'side', 'instant_s',
    'thresholds_v', 'search_margin_ui', 'closed'}."""
    ui = rcv.ui
    dist, grid, sigma_t, _ = centre._distribution(rcv, lane, cache)
    xs = search_instants(dist, grid, sigma_t)
    thetas = sub_eye_thresholds(rcv.slicer_levels(lane, linear=rcv.linear))
    edges = [window_edges(xs, centre._ser_cube(dist, grid, sigma_t, xs, thetas[m], m)) if thetas[m].size
             else (np.array([]), np.array([])) for m in range(3)]                # no room: levels that touch
    x_fine = np.arange(xs[0], xs[-1] + FINE_DX_S / 2, FINE_DX_S)
    found, x_star, picks = best_instant(edges, x_fine)
    out = {"margin_ui": 0.0, "sub_eye": None, "side": None, "instant_s": None, "thresholds_v": None,
           "search_margin_ui": found / ui, "closed": x_star is None}
    if x_star is None:
        return out
    out.update(instant_s=x_star, thresholds_v=[float(thetas[m][picks[m]]) for m in range(3)])
    if estimate_only:
        out["margin_ui"] = found / ui
        return out
    mdist, mgrid, _ = margin_distribution(rcv, lane, cache)
    sides = ser.slicer_margins(mdist, mgrid, x_star, out["thresholds_v"], sigma_t)
    worst = min((d / ui, m, side) for m, pair in enumerate(sides) for side, d in zip(("left", "right"), pair))
    out.update(margin_ui=float(worst[0]), sub_eye=worst[1], side=worst[2], closed=bool(worst[0] <= 0))
    return out


def best_codes(model, lane, cache):
    """The PI code and six threshold codes of the largest per-side margin of a Slice's lane at
    its level and peaking codes, with its offsets and skew: on model.centre's distribution, each
    slicer's 1e-12 window in phase at each of its 32 threshold codes (the ladder's tap plus the
    slicer's offset; window_edges), its margin at its clock's instant of each PI code (the PI's
    measured phase plus the aperture, less the skew, in the decided symbol's UI, as model.centre
    and model.ser take it; tents); the lane's at a PI code the smallest over the slicers at
    each one's best threshold code there; the PI code of the largest (the first on a tie).
    Returns (pi, thresholds) or None when no PI code opens every slicer."""
    ui = model.ui
    dist, grid, sigma_t, _ = centre._distribution(model, lane, cache)
    xs = search_instants(dist, grid, sigma_t)
    te, to = model.clock.instants(np.arange(rx.PI_CODES))
    tau = np.stack([te, to]) - model.skew_s[lane]
    _, step, _ = model.stage(lane)
    x_star = tau + eye.lag(step, tau, ui) * ui                                   # (2, 64)
    codes = np.arange(rx.THRESHOLD_CODES)
    worst = np.full(rx.PI_CODES, np.inf)
    picks = []
    for k in range(rx.SLICERS):
        thetas = np.array([model.ladder.volts(k, t) for t in codes]) + model.decision_offsets_v[lane, k]
        L, R = window_edges(xs, centre._ser_cube(dist, grid, sigma_t, xs, thetas, k % 3))
        t = tents(x_star[k // 3], L, R)                                          # (64, 32)
        best = np.argmax(t, axis=1)
        worst = np.minimum(worst, t[np.arange(rx.PI_CODES), best])
        picks.append(best)
    p = int(np.argmax(worst))
    if not worst[p] > 0:
        return None
    return p, tuple(int(c[p]) for c in picks)


# -------------------------------------------------------------------------------- the steps

def _check(step, out):
    m = out.margin_ui
    if not (isinstance(m, float) and np.isfinite(m) and m >= 0):
        raise AccountError(step, f"the margin is {m!r}, not a finite number >= 0")
    return out


def _run(step, fn):
    """fn() for one step, its failures raised as AccountError naming the step."""
    try:
        return fn()
    except AccountError:
        raise
    except (ValueError, KeyError, IndexError, TypeError, AttributeError, ZeroDivisionError,
            FloatingPointError) as problem:
        raise AccountError(step, f"{type(problem).__name__}: {problem}") from problem


def model_centre(model, lane, pi, cache=None):
    """(PI code, thresholds) of the model's centre on the margin's criterion that a trained PI
    code pi is judged against (model.centre.judged_centre, as rtl/tb/logic/bench.py's reference)."""
    _, ref_pi, ref = centre.judged_centre(model, lane, pi, cache)
    return ref_pi, tuple(ref.thresholds)


def _set(model, lane, c, pi=None, thresholds=None):
    model.set_codes(lane, c["msb"], c["lsb"], c["deemph"], c["pi"] if pi is None else pi,
                    c["thresholds"] if thresholds is None else thresholds, peaking=c["peaking"])


def _lane_step(number, name, model, lane, c, cache, pi=None, thresholds=None):
    """A step read on a Slice's lane at codes c (pi, thresholds: in place of c's), as the
    margin row reads it: ser.lane_margin at the Slice's own noise."""
    _set(model, lane, c, pi, thresholds)
    got = ser.lane_margin(model, lane, cache=cache)
    detail = {"pi": model.codes[lane]["pi"], "thresholds": list(model.codes[lane]["thresholds"]),
              "noise_mv": got["noise_v"] * 1e3}
    return StepMargin(number, name, float(got["margin_ui"]), got["slicer"], got["side"],
                      closed=bool(got["margin_ui"] <= 0), detail=detail)


def _own_step(number, name, rcv, lane, cache, extra=None):
    """A step at the eye's own centre (own_centre_margin) of a lane of rcv."""
    got = own_centre_margin(rcv, lane, cache)
    detail = {k: got[k] for k in ("instant_s", "thresholds_v", "search_margin_ui")}
    detail.update(extra or {})
    return StepMargin(number, name, got["margin_ui"], got["sub_eye"], got["side"], closed=got["closed"],
                      detail=detail)


def _best_step(number, name, model, lane, c, cache):
    """A step at the best codes of the lane (best_codes), read as the margin row reads it."""
    _set(model, lane, c)
    found = best_codes(model, lane, cache)
    if found is None:
        return StepMargin(number, name, 0.0, closed=True, detail={"best": "no PI code opens every slicer"})
    return _lane_step(number, name, model, lane, c, cache, *found)


def _centre_step(number, name, model, lane, c, cache):
    """A step at the model's centre of the lane (model_centre, nearest the trained PI code);
    a lane with no centre at any contour 1e-12 .. 1e-3 is closed (0)."""
    _set(model, lane, c)
    try:
        pi, th = model_centre(model, lane, c["pi"], cache)
    except ClosedEye as closed:
        return StepMargin(number, name, 0.0, closed=True, detail={"centre": str(closed)})
    return _lane_step(number, name, model, lane, c, cache, pi, th)


def sweep_zero(evaluate, zeros=EQ_ZEROS_HZ, rounds=EQ_REFINE_ROUNDS):
    """The ideal equaliser's zero of the largest margin: evaluate(zero_hz) -> margin (UI) at each
    of zeros, then `rounds` rounds of the geometric midpoints between the best zero so far (the
    lowest on a tie) and its neighbours among those tried. Returns (zero, margin, [(zero,
    margin)] in the order tried). Raises ValueError on an empty sweep, a zero that is not a
    finite number > 0, a margin that is not finite."""
    zeros = [float(z) for z in zeros]
    if not zeros:
        raise ValueError("the ideal equaliser's sweep is empty")
    if not all(np.isfinite(z) and z > 0 for z in zeros):
        raise ValueError(f"the ideal equaliser's zeros must be finite and > 0 Hz, not {zeros!r}")
    tried = []

    def run(z):
        m = float(evaluate(z))
        if not np.isfinite(m):
            raise ValueError(f"the ideal equaliser of zero {z:.4g} Hz gives a margin of {m!r}")
        tried.append((z, m))

    for z in zeros:
        run(z)
    for _ in range(int(rounds)):
        done = sorted(tried)
        i = max(range(len(done)), key=lambda k: (done[k][1], -k))
        for j in (i - 1, i + 1):
            if 0 <= j < len(done):
                run(float(np.sqrt(done[i][0] * done[j][0])))
    done = sorted(tried)
    i = max(range(len(done)), key=lambda k: (done[k][1], -k))
    return done[i][0], done[i][1], tried


def ideal_receiver(params, pad, table, zero_hz, poles_hz=EQ_POLES_HZ):
    """An IdealReceiver: the pad's step (tx.Step) and levels (V[s, previous]) through the ideal
    equaliser of that zero and poles, with the neighbour's crosstalk (the file's step at the pad,
    through the same equaliser), at the training's 2 mV."""
    h = equaliser_step(zero_hz, *poles_hz)
    return IdealReceiver(rx.cascade(pad, h), table, float(params.ui_s), rx.cascade(tx.xtalk_step(params), h, after=None),
                         tx.neighbour_volts(), TRAIN_NOISE_V)


def equalised_step(number, name, params, pad, table, zeros=EQ_ZEROS_HZ, poles_hz=EQ_POLES_HZ,
                   rounds=EQ_REFINE_ROUNDS):
    """Steps 1 and 2: the pad's step and levels through the ideal equaliser whose zero is the best
    of sweep_zero (each zero judged by the search's own margin at the eye's own centre,
    own_centre_margin with estimate_only), read at the eye's own centre as model.ser reads it.
    Where the reading falls below the search's figure by more than READ_TOLERANCE_UI, the next
    zeros in the search's order are read too (READ_CANDIDATES in all, while one's search
    figure exceeds the best reading so far by READ_TOLERANCE_UI), and the best reading kept."""
    _, _, tried = sweep_zero(lambda z: own_centre_margin(ideal_receiver(params, pad, table, z, poles_hz), 0, {},
                                                        estimate_only=True)["margin_ui"], zeros, rounds)
    low, high = min(z for z, _ in tried), max(z for z, _ in tried)
    best = None
    for z, searched in sorted(tried, key=lambda t: -t[1])[:READ_CANDIDATES]:
        if best is not None and best.margin_ui >= searched - READ_TOLERANCE_UI:
            break
        # a cache of its own: the distributions' keys hold the levels, not the equaliser
        step = _own_step(number, name, ideal_receiver(params, pad, table, z, poles_hz), 0, {},
                         {"equaliser_hz": (z,) + tuple(poles_hz), "sweep": tried, "sweep_end": z in (low, high)})
        if best is None or step.margin_ui > best.margin_ui:
            best = step
    return best


def account(params, codes, seed="slice", lane=0, res_scale=1.0, cap_scale=1.0, sweep=EQ_ZEROS_HZ,
            rounds=EQ_REFINE_ROUNDS, lanes=8, steps=STEP_NAMES):
    """The account of one lane (the module's docstring): [StepMargin] for each step named in
    steps (in the account's order; default all of them).

    params: a model.params.Params; codes: the lane's trained codes {'msb', 'lsb', 'deemph',
    'peaking', 'pi', 'thresholds'}; seed, lane: the Slice whose offsets and skew the lane takes
    (Slice(params, lanes, seed), the model bench's seeds); res_scale, cap_scale: the corner's
    (the ideal step's channel); sweep, rounds: the ideal equaliser's first zeros (Hz) and its
    rounds of refinement (sweep_zero), swept again at step 2 (the ideal equaliser best for the
    driver's own step); lanes: the Slice's (8, the model bench's).
    Raises AccountError naming the step that can't be computed.
    """
    if isinstance(steps, str) or not steps or any(s not in STEP_NAMES for s in steps):
        raise ValueError(f"the account's steps are {STEP_NAMES}, not {steps!r}")
    wanted = set(steps)
    c = _run(next(s for s in STEP_NAMES if s in wanted), lambda: _codes(codes))
    out = {}
    cache = {}                      # the distributions, shared by the steps that read the same one
    if "ideal" in wanted:
        def ideal():
            pad = ideal_pad_step(params, res_scale, cap_scale)
            table = tx.linear_levels(tx.Driver(params).levels(c["msb"], c["lsb"], c["deemph"]))
            return equalised_step(1, "ideal", params, pad, table, sweep, rounds=rounds)
        out["ideal"] = _run("ideal", ideal)
    if "driver" in wanted:
        out["driver"] = _run("driver", lambda: equalised_step(
            2, "driver", params, tx.pad_step(params, "rx"), tx.Driver(params).levels(c["msb"], c["lsb"], c["deemph"]),
            sweep, rounds=rounds))
    # a lane of zero offset and skew (steps 3, 4) and the seed's (5 .. 7), at the training's
    # noise; and the seed's at the noise counted (8)
    quiet = seeded = None
    if wanted & {"equaliser", "clock"}:
        quiet = _run("equaliser" if "equaliser" in wanted else "clock", lambda: Slice(
            params, lanes=lanes, seed=seed, offset_sigma_v=0.0, skew=0.0, noise_v=TRAIN_NOISE_V))
    if wanted & {"offsets", "centre", "trained"}:
        first = next(s for s in ("offsets", "centre", "trained") if s in wanted)
        seeded = _run(first, lambda: Slice(params, lanes=lanes, seed=seed, noise_v=TRAIN_NOISE_V))
    if "equaliser" in wanted:
        def equaliser():
            _set(quiet, lane, c)
            return _own_step(3, "equaliser", quiet, lane, cache)
        out["equaliser"] = _run("equaliser", equaliser)
    if "clock" in wanted:
        out["clock"] = _run("clock", lambda: _best_step(4, "clock", quiet, lane, c, cache))
    if "offsets" in wanted:
        out["offsets"] = _run("offsets", lambda: _best_step(5, "offsets", seeded, lane, c, cache))
    if "centre" in wanted:
        out["centre"] = _run("centre", lambda: _centre_step(6, "centre", seeded, lane, c, cache))
    if "trained" in wanted:
        out["trained"] = _run("trained", lambda: _lane_step(7, "trained", seeded, lane, c, cache))
    if "noise" in wanted:
        out["noise"] = _run("noise", lambda: _lane_step(8, "noise", Slice(params, lanes=lanes, seed=seed), lane, c,
                                                        {}))
    return [_check(s, out[s]) for s in STEP_NAMES if s in wanted]


def _codes(codes):
    """The lane's codes, checked (ValueError on a code missing or out of range)."""
    try:
        c = {k: codes[k] for k in ("msb", "lsb", "deemph", "peaking", "pi", "thresholds")}
    except (KeyError, TypeError) as missing:
        raise ValueError(f"the lane's codes need msb, lsb, deemph, peaking, pi and thresholds: {missing!r} "
                         "missing") from None
    tx.check_code("level (msb)", c["msb"], 4), tx.check_code("level (lsb)", c["lsb"], 4)
    tx.check_code("de-emphasis", c["deemph"], 7), tx.check_code("peaking", c["peaking"], rx.PEAKING_CODES - 1)
    tx.check_code("PI", c["pi"], rx.PI_CODES - 1)
    if isinstance(c["thresholds"], (str, bytes)) or len(c["thresholds"]) != rx.SLICERS:
        raise ValueError(f"thresholds must be six codes, not {c['thresholds']!r}")
    c["thresholds"] = tuple(tx.check_code(f"threshold {k}", t, rx.THRESHOLD_CODES - 1)
                            for k, t in enumerate(c["thresholds"]))
    return c


def table_lines(steps, corner=None):
    """The account as text lines: each step's margin (UI), its change from the step before, where
    the margin is and what the step adds; then what each step used."""
    head = f"margin account{'' if corner is None else ' at ' + corner}: UI at 1e-12, worst sub-eye, per side"
    lines = [head, f"{'step':<13}{'margin':>8}{'change':>9}  {'where':<17}what"]
    before = None
    for s in steps:
        change = "" if before is None else f"{s.margin_ui - before:+.4f}"
        if s.closed:
            where = "closed"
        else:
            where = f"{'sub-eye' if s.number <= 3 else 'slicer'} {s.where} {s.side}"
        lines.append(f"{s.number} {s.name:<11}{s.margin_ui:8.4f}{change:>9}  {where:<17}{dict(STEPS)[s.name]}")
        before = s.margin_ui
    for s in steps:
        d = s.detail
        if "equaliser_hz" in d:
            z, p1, p2 = d["equaliser_hz"]
            note = (f"ideal equaliser: zero {z / 1e9:.3f} GHz, poles {p1 / 1e9:g} and {p2 / 1e9:g} GHz "
                    f"(best of {len(d['sweep'])} zeros{', at the sweep end' if d.get('sweep_end') else ''})")
        elif "instant_s" in d and d["instant_s"] is not None:
            note = "at the eye's own centre"
        elif "pi" in d:
            note = f"PI {d['pi']}, thresholds {d['thresholds']}, noise {d['noise_mv']:.3f} mV"
        else:
            note = "; ".join(f"{k}: {v}" for k, v in d.items())
        if d.get("instant_s") is not None:
            note += (f"; instant {d['instant_s'] * 1e12:.2f} ps, thresholds "
                     f"{', '.join(f'{v * 1e3:.2f}' for v in d['thresholds_v'])} mV, search {d['search_margin_ui']:.4f} UI")
        lines.append(f"  {s.number} {s.name}: {note}")
    return lines
