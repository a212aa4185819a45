"""Receive side of the model: the CTLE before the slicers, the clocks, the threshold ladder.

Units: seconds, volts. Code numbers as in docs/conventions.md ("Codes").
"""

import numpy as np
from .conv import fftconvolve

from .params import PEAKING_CODES, PEAKING_RESET  # noqa: F401 (PEAKING_RESET: eye's default)
from .tx import Step, check_code, linear_levels

WCK_PERIOD_S = 250e-12
PI_CODES = 64
PI_LSB_S = WCK_PERIOD_S / PI_CODES          # 3.906 ps, the ideal step
PI_SETTLE_PERIODS = 2                        # pi bench: a step inside a quadrant
PI_SETTLE_QUADRANT_PERIODS = 6               # pi bench: a code that enters a quadrant
THRESHOLD_CODES = 32
SLICERS = 6                                  # 0..2 on ck (low, middle, high), 3..5 on ckb
SLICER_NOISE_V = 2e-3                        # V rms a decision: the slicers' own input noise, the
                                             # specification's figure


def decision_noise_v(ctle_noise_v, slicer_noise_v=SLICER_NOISE_V):
    """The noise (V rms) at the decision point of a slicer behind the receive equaliser: the root
    sum of squares of the slicers' own (SLICER_NOISE_V) and the equaliser's output noise at slin
    (ctle_noise_v, V rms, the parameter file's ctle.codes[i].noise at the lane's peaking code),
    two independent sources (math.hypot: a noiseless equaliser gives the slicers' figure exactly).
    Both taken over the slicers' noise bandwidth (the file's band_hz, 10 MHz .. 35 GHz)."""
    import math
    if not (math.isfinite(ctle_noise_v) and ctle_noise_v >= 0):
        raise ValueError(f"the equaliser's noise must be finite and >= 0 V rms, not {ctle_noise_v!r}")
    return math.hypot(float(slicer_noise_v), float(ctle_noise_v))


class RxStage:
    """The receive CTLE between the DRAM pad and the slicers' inputs (net slin), as characterised.

    A static curve then a linear stage whose step follows the pad's level, both from the
    parameter file's "ctle" section (model/characterise.py, the ctle cell at the corner loaded
    by six slicers; the level steps of model/ctle_levels.py):
    - levels(): a DC level V at the pad becomes f(V) at the slicer input, f the stage's static
      transfer (out against in, linear between its points): the stage's compression applies to
      every (symbol, previous symbol) level of the table, in that direction (pad -> slicer);
    - the steps: at each characterised pad level L_j (the entry's levels, rising), a rise step
      r_j (out of L_j) and a fall step f_j (back into it), normalised 0 -> 1. A transition of the
      pad from level a to level b (V) goes through the step
          h_ab = sum_j w_j(a, b) r_j  (b > a),   sum_j w_j(a, b) f_j  (b < a),
      w_j(a, b) the mean over the pad's path [min(a, b), max(a, b)] of u_j, the hat function of
      L_j (linear interpolation between the levels, 1 at the end levels beyond them): each
      part of the path takes the step of the level it passes, in the transition's direction,
      so that a rise out of a slow bottom level is slowed by the share of its path there and a
      fall is not slowed by that level's rise step (w_j(a, a) = u_j(a): a small step takes
      the level's own). Superposition then gives the slicer input as
          sum_k (f(P_k) - f(P_{k-1})) (g * h_{P_{k-1} P_k})(t - k UI),
      P_k the pad's DC level of symbol k, g the pad's normalised step, * the cascade (cascade()).
      Since the weights sum to 1, a stage whose level steps are all one step h is the
      Hammerstein form f then h, to rounding;
    - step(): the pad's normalised step through the middle step h (the entry's own step, fitted
      in the middle of the pad's range): the reference for a symbol's delay (eye.pad_delay);
      steps(): the pad's step through every level step (SlicerSteps: the 2J cascades and the
      weights), the slicer input's transitions;
    - xtalk(): the neighbour's crosstalk at the pad, a small signal about the lane's level,
      through h times the curve's chord slope between the step's two pad levels (gain_v_per_v).
    What the form leaves out: the curve's compression acts on the settled levels, not on the
    overshoot of the stage's own peaking; a level's steps are those of a 40 mV step (the
    middle's of 60 mV), not of the full-scale transitions, whose large-signal response the
    path's mean of them stands for.

    RxStage(params, peaking) reads the file's entry of that peaking code (0..3, default the
    reset code 1; with ctle v4 the equaliser's boost falls with the code); RxStage.identity() is a wire
    (f(V) = V, h an ideal step), the lane without a receive stage, for tests and comparisons.
    An entry without levels (CtleCode.levels == (), stages made in code), or in_v, out_v, step
    and gain_v_per_v given without levels_pad_v, rises and falls, is level-independent: one level
    whose rise and fall are h. Units: volts, seconds, V/V.
    """

    def __init__(self, params=None, peaking=PEAKING_RESET, *, in_v=None, out_v=None, step=None,
                 gain_v_per_v=None, levels_pad_v=None, rises=None, falls=None):
        self.peaking = None
        if params is not None:
            self.peaking = check_code("peaking", peaking, PEAKING_CODES - 1)
            entry = params.ctle[self.peaking]
            in_v, out_v = entry.in_v, entry.out_v
            step = Step(entry.dt_s, entry.t0_s, entry.step)
            gain_v_per_v = entry.gain_v_per_v
            if entry.levels:
                levels_pad_v = [lv.pad_v for lv in entry.levels]
                rises = [Step(lv.dt_s, lv.t0_s, lv.rise) for lv in entry.levels]
                falls = [Step(lv.dt_s, lv.t0_s, lv.fall) for lv in entry.levels]
        if in_v is None or out_v is None or step is None or gain_v_per_v is None:
            raise ValueError("RxStage needs a parameter file, or in_v, out_v, step and gain_v_per_v")
        self.in_v = np.asarray(in_v, dtype=float)
        self.out_v = np.asarray(out_v, dtype=float)
        if (self.in_v.ndim != 1 or self.in_v.shape != self.out_v.shape or self.in_v.size < 2
                or np.any(np.diff(self.in_v) <= 0)):
            raise ValueError("the static curve needs two or more points of rising in_v and one out_v each")
        self.h = step
        self.gain_v_per_v = float(gain_v_per_v)
        self.wire = False
        if levels_pad_v is None and rises is None and falls is None:
            levels_pad_v, rises, falls = [0.5 * (self.in_v[0] + self.in_v[-1])], [step], [step]
        if levels_pad_v is None or rises is None or falls is None:
            raise ValueError("level steps need levels_pad_v, rises and falls together")
        self.levels_pad_v = np.asarray(levels_pad_v, dtype=float)
        self.rises, self.falls = list(rises), list(falls)
        if (self.levels_pad_v.ndim != 1 or self.levels_pad_v.size < 1
                or len(self.rises) != self.levels_pad_v.size or len(self.falls) != self.levels_pad_v.size
                or np.any(np.diff(self.levels_pad_v) <= 0)):
            raise ValueError("level steps: one rise and one fall step at each of one or more rising pad levels")

    @property
    def bases(self):
        """The stage's 2J normalised steps: the rises at levels 0..J-1, then the falls."""
        return self.rises + self.falls

    def weights(self, pad_from, pad_to):
        """(..., 2J) weights of the bases for transitions of the pad from pad_from to pad_to (V,
        arrays of one shape): path_weights on the rises for a rise (pad_to > pad_from), on the
        falls otherwise; each row sums to 1."""
        a, b = np.broadcast_arrays(np.asarray(pad_from, float), np.asarray(pad_to, float))
        w = path_weights(self.levels_pad_v, a, b)
        rise = (b > a)[..., None]
        return np.concatenate((np.where(rise, w, 0.0), np.where(rise, 0.0, w)), axis=-1)

    @classmethod
    def identity(cls):
        """A wire: f(V) = V over -1 .. 2 V, h an ideal step at 0 s, crosstalk gain 1; step() and
        xtalk() return their input itself."""
        stage = cls(in_v=[-1.0, 2.0], out_v=[-1.0, 2.0], step=Step(1e-12, 0.0, [1.0, 1.0]), gain_v_per_v=1.0)
        stage.wire = True
        return stage

    def levels(self, table, linear=False):
        """f(table): the slicer-input levels (V) of pad levels (V, any shape). Raises ValueError
        for a level outside the static curve's characterised range (no extrapolation).

        linear: for a 4 x 4 table V[s, previous], the plane through the four end points of
        f(table) (tx.linear_levels): levels evenly spaced at the slicer input, without the
        driver's or the stage's compression (the statistical-eye flows' assumption)."""
        v = np.asarray(table, dtype=float)
        low, high = self.in_v[0], self.in_v[-1]
        if v.size and (v.min() < low or v.max() > high):
            raise ValueError(f"a pad level of {v.min() if v.min() < low else v.max():.4g} V lies outside the "
                             f"receive stage's characterised range {low:.4g} .. {high:.4g} V")
        out = np.interp(v, self.in_v, self.out_v)
        return linear_levels(out) if linear else out

    def step(self, pad_step):
        """The normalised step at the slicers' inputs through the middle step h (a tx.Step) for
        the pad's (a tx.Step): the reference of a symbol's delay."""
        return pad_step if self.wire else cascade(pad_step, self.h)

    def steps(self, pad_step):
        """SlicerSteps: the pad's step (a tx.Step) through each basis of the stage."""
        if self.wire:
            return SlicerSteps(self, [pad_step], pad_step)
        return SlicerSteps(self, [cascade(pad_step, h) for h in self.bases], cascade(pad_step, self.h))

    def xtalk(self, xstep):
        """The crosstalk step at the slicers' inputs (V per V of the neighbour's source) for the
        pad's (a tx.Step whose value holds after its last sample)."""
        if self.wire:
            return xstep
        out = cascade(xstep, self.h, after=None)
        return Step(out.dt_s, out.t0_s, out.samples * self.gain_v_per_v, after=None)


def path_weights(levels_v, a, b):
    """(..., J) the mean of each hat function u_j over the path between pad levels a and b (V,
    arrays of one shape), levels_v (J,) rising: u_j is 1 at levels_v[j], 0 at its neighbours,
    linear between them, and the end levels' hats are 1 beyond them (so the u_j sum to 1
    everywhere). Where |b - a| < 1 uV the hats at their midpoint. One level: all ones."""
    g = np.asarray(levels_v, dtype=float)
    a, b = np.broadcast_arrays(np.asarray(a, float), np.asarray(b, float))
    J = g.size
    if J == 1:
        return np.ones(a.shape + (1,))
    lo, hi = np.minimum(a, b), np.maximum(a, b)

    def hats(v):
        return np.stack([np.interp(v, g, np.eye(J)[j]) for j in range(J)], axis=-1)

    def integral(v):
        # the integral of each hat from levels_v[0] to v (negative below it)
        seg = np.clip(np.searchsorted(g, v, side="right") - 1, 0, J - 2)
        x0, x1 = g[seg], g[seg + 1]
        tau = np.clip((v - x0) / (x1 - x0), 0.0, 1.0)
        width = x1 - x0
        eye = np.eye(J)
        u0, u1 = eye[seg], eye[seg + 1]                         # (..., J) the hats at the ends
        cum = np.concatenate((np.zeros((1, J)), np.cumsum(0.5 * np.diff(g)[:, None] * (eye[:-1] + eye[1:]),
                                                         axis=0)), axis=0)         # (J, J) at each level
        inside = cum[seg] + (width * (tau - 0.5 * tau ** 2))[..., None] * u0 + (width * 0.5 * tau ** 2)[..., None] * u1
        below = (np.minimum(v, g[0]) - g[0])[..., None] * eye[0]
        above = (np.maximum(v, g[-1]) - g[-1])[..., None] * eye[-1]
        return inside + below + above

    span = hi - lo
    small = span < 1e-6
    safe = np.where(small, 1.0, span)
    out = (integral(hi) - integral(lo)) / safe[..., None]
    return np.where(small[..., None], hats(0.5 * (lo + hi)), out)


class SlicerSteps:
    """The steps at the slicers' inputs of one receive stage (RxStage.steps): bases, the pad's
    step through each of the stage's 2J level steps (tx.Step, each 0 -> 1); ref, the pad's step
    through the middle step (the reference of a symbol's delay, eye.pad_delay); weights(a, b),
    the stage's (RxStage.weights). A wire: one basis, the pad's step, weight 1.

    The slicer input's transition of symbol k, from pad level P_{k-1} to P_k (V), with a
    slicer-side change dV: dV * sum_b weights(P_{k-1}, P_k)[b] * bases[b](t - k UI)."""

    def __init__(self, stage, bases, ref):
        self.stage, self.bases, self.ref = stage, list(bases), ref

    def weights(self, pad_from, pad_to):
        a = np.asarray(pad_from, float)
        if self.stage.wire:
            return np.ones(np.broadcast(a, np.asarray(pad_to, float)).shape + (1,))
        return self.stage.weights(pad_from, pad_to)

    @property
    def t0_s(self):
        return min(g.t0_s for g in self.bases)

    @property
    def t_end(self):
        return max(g.t_end for g in self.bases)


def cascade(g, h, after=1.0):
    """The step response of two linear stages in cascade: g (a tx.Step) into h (a tx.Step, the
    second stage's normalised step: 0 before its first sample, 1 after its last).

    g_out(t) = integral of g(t - tau) dh(tau), on g's grid moved by h's start (t0 = g.t0_s +
    h.t0_s, step g.dt_s, as many samples as g; h is taken on that grid, linear between its
    samples); past its last sample g_out is taken as `after` (None: its last value). h's jumps
    (at its first sample from 0, after its last to 1) are exact; its increments between samples
    are spread over their interval (g averaged over it), so an h that is linear between samples
    is taken as it is. Returns a tx.Step.
    """
    dt = g.dt_s
    t0 = g.t0_s + h.t0_s
    n = g.samples.size
    # h's samples on the grid tau_k = h.t0 + k dt; the last sample's index on that grid
    k_end = int(np.floor((h.t_end - h.t0_s) / dt + 1e-9))
    hs = np.interp(h.t0_s + dt * np.arange(k_end + 1), h.t, h.samples)
    hs[-1] = h.samples[-1]
    # g at t - tau = g.t0 + j dt (j >= 0), and averaged over the interval [j, j + 1]
    gj = g.at(g.t0_s + dt * np.arange(n + 1))
    g_mid = 0.5 * (gj[:-1] + gj[1:])
    gj = gj[:-1]
    out = hs[0] * gj
    if k_end >= 1:
        inc = np.diff(hs)                                   # increment over (tau_{k-1}, tau_k], k = 1..
        out[1:] += fftconvolve(g_mid, inc)[: n - 1]          # the k-th reaches t_m for m >= k
    final = 1.0 - hs[-1]                                    # h's jump to 1 after its last sample
    if final:
        out[k_end:] += final * gj[: n - k_end] if k_end < n else 0.0
    return Step(dt, t0, out, after=after)


class Clock:
    """The PI's measured phases: ck and ckb's rising crossings at the slicers, per code.

    ideal: the phases of an ideal interpolator instead, code 0's crossings plus 3.906 ps a code
    (modulo the 250 ps WCK period): the steps that statistical flows assume.
    """

    def __init__(self, params, ideal=False):
        ck, ckb = np.array(params.ck_rise_s), np.array(params.ckb_rise_s)
        if ideal:
            codes = np.arange(PI_CODES)
            ck = (ck[0] + codes * PI_LSB_S) % WCK_PERIOD_S
            ckb = (ckb[0] + codes * PI_LSB_S) % WCK_PERIOD_S
        self.ck_rise_s, self.ckb_rise_s = ck, ckb
        self.aperture_s = float(params.aperture_s)
        self.ui_s = float(params.ui_s)

    def instants(self, code):
        """(tau_even, tau_odd) in s: where slot r samples, r*UI + tau, for PI code 0..63.

        Slot 2m is ck's rising crossing m (m*250 ps + ck_rise_s after wi's) plus the aperture;
        slot 2m+1 is the first ckb crossing after it, plus the aperture. Arrays of codes give
        arrays.
        """
        ck = self.ck_rise_s[code]
        gap = (self.ckb_rise_s[code] - ck) % WCK_PERIOD_S
        return ck + self.aperture_s, ck + gap - self.ui_s + self.aperture_s

    @staticmethod
    def settle_s(old, new):
        """Seconds after a code change at which the new phase holds (the pi bench's settling):
        2 WCK periods and one LSB, 6 periods and one LSB for a code that enters a quadrant."""
        check_code("PI", old, PI_CODES - 1), check_code("PI", new, PI_CODES - 1)
        periods = PI_SETTLE_QUADRANT_PERIODS if new // 16 != old // 16 else PI_SETTLE_PERIODS
        return periods * WCK_PERIOD_S + PI_LSB_S


class Ladder:
    """The threshold ladder: threshold m (0 low, 1 middle, 2 high) at code j is tap 32*m + j (V)."""

    def __init__(self, params):
        self.taps_v = np.array(params.taps_v, dtype=float)
        self.tau_s = float(params.vsel_tau_s)

    def volts(self, slicer, code):
        """The threshold (V) of slicer 0..5 (threshold slicer % 3) at code 0..31."""
        return self.taps_v[THRESHOLD_CODES * (slicer % 3) + code]

    def window(self, m):
        """The 32 taps (V) that threshold m selects from."""
        return self.taps_v[THRESHOLD_CODES * m: THRESHOLD_CODES * (m + 1)]


def named_rng(name):
    """A numpy Generator seeded from a name: the same name gives the same draws on any machine."""
    import hashlib
    digest = hashlib.sha256(name.encode()).digest()
    return np.random.default_rng(int.from_bytes(digest[:8], "little"))
