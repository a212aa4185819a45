"""Transmit side of the model: the driver's DC levels, the channel's steps and the neighbour DQ.

Equations (model/README.md):
- the waveform at a pad is v(t) = sum_k (V_k - V_{k-1}) g(t - k*UI), with
  V_k = table[msb][lsb][de][s_k][s_{k-1}] the DC level (V) of the transistor TX path for the
  symbol and its predecessor (the post tap carries the previous symbol's inverted copy), taken
  from the table as it is: no linear scaling, so the driver's compression as the de-emphasis code
  moves stays in;
- g is the transistor driver's step into the channel, normalised 0 -> 1 at the pad: sample n at
  t0 + n*dt after the stepped symbol's serialiser window opens, linear between samples, 0 before
  the first sample and 1 after the last (the table's level is the settled one);
- the neighbour DQ's source is symbol/3 * 0.6 V open circuit, its symbols PRBS7 from the seed
  "neighbour"; the DRAM pad takes sum_k (x_k - x_{k-1}) h(t - k*UI), h the crosstalk step (V/V),
  0 before its first sample and its last sample's value after it.

Units: seconds, volts; code numbers as in docs/conventions.md ("Codes").
"""

import numpy as np

from ebbquad import stimulus

LEVELS = 4
NEIGHBOUR_EMF_V = 0.6          # the lane bench's open-circuit full scale of the neighbour's source
PRBS_PERIOD = stimulus.PRBS7_PERIOD


def check_code(name, code, high):
    """The code as an int, or ValueError unless it is a whole number 0..high."""
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) or not 0 <= code <= high:
        raise ValueError(f"{name} code {code!r} is not a whole number from 0 to {high}")
    return int(code)


class Driver:
    """The transistor TX path's DC levels at one pad (V), straight from the parameter table.

    pad: "rx" (the DRAM pad, the slicers' side) or "tx" (the driver pad).
    closed: every level of a code set replaced by their mean, so that no code opens an eye (the
    logic bench's case of a calibration that can't succeed). squeeze: every level of a code set
    moved toward their mean by that fraction (0: the table's levels, 1: closed), an eye that
    opens but small (the logic bench's case of an eye below the training's minimum).
    """

    def __init__(self, params, pad="rx", closed=False, squeeze=0.0):
        if pad not in ("rx", "tx"):
            raise ValueError(f"pad must be 'rx' or 'tx', not {pad!r}")
        self.table = params.pad_rx_v if pad == "rx" else params.pad_tx_v
        self.closed = bool(closed)
        self.squeeze = float(squeeze)
        if not 0.0 <= self.squeeze <= 1.0:
            raise ValueError(f"squeeze must lie in 0 .. 1, not {squeeze!r}")

    def levels(self, msb, lsb, deemph, linear=False):
        """V[s, previous s] (4 x 4, volts) at level codes msb, lsb (0..4) and de-emphasis (0..7).

        linear: the levels of a linear driver instead, the plane V = v0 + a*s + b*previous fitted
        (least squares) through the table's four end points (0,0), (3,0), (0,3), (3,3); levels
        evenly spaced, no compression.
        """
        msb, lsb = check_code("level (msb)", msb, 4), check_code("level (lsb)", lsb, 4)
        deemph = check_code("de-emphasis", deemph, 7)
        v = np.array(self.table[msb, lsb, deemph], dtype=float)
        if linear:
            v = linear_levels(v)
        if self.closed:
            v = np.full_like(v, v.mean())
        elif self.squeeze:
            v = v.mean() + (1.0 - self.squeeze) * (v - v.mean())
        return v


def linear_levels(v):
    """The plane through the four end points of a 4 x 4 level table V[s, previous] (V)."""
    c00, c30, c03, c33 = v[0, 0], v[3, 0], v[0, 3], v[3, 3]
    a = ((c30 - c00) + (c33 - c03)) / 6.0      # per step of the symbol
    b = ((c03 - c00) + (c33 - c30)) / 6.0      # per step of the previous symbol
    v0 = (c00 + c30 + c03 + c33) / 4.0 - 1.5 * a - 1.5 * b
    s = np.arange(LEVELS, dtype=float)
    return v0 + a * s[:, None] + b * s[None, :]


class Step:
    """A sampled step response: sample n at t0_s + n*dt_s (s); `after` its value past the end.

    at(x) gives the step at x seconds (linear between samples, 0 before the first sample, `after`
    past the last); slope(x) its derivative (1/s), from the samples' central differences.
    """

    def __init__(self, dt_s, t0_s, samples, after=1.0):
        samples = np.asarray(samples, dtype=float)
        if samples.ndim != 1 or samples.size < 2 or not dt_s > 0:
            raise ValueError("a step needs two or more samples and dt_s > 0")
        self.dt_s, self.t0_s = float(dt_s), float(t0_s)
        self.samples = samples
        self.after = float(samples[-1] if after is None else after)
        self.t = self.t0_s + self.dt_s * np.arange(samples.size)
        self._slope = np.gradient(samples, self.dt_s)

    @property
    def t_end(self):
        return float(self.t[-1])

    def at(self, x):
        return np.interp(x, self.t, self.samples, left=0.0, right=self.after)

    def slope(self, x):
        return np.interp(x, self.t, self._slope, left=0.0, right=0.0)

    def crossing(self, level=0.5):
        """The first time (s) at which the step reaches `level` (linear between samples)."""
        above = np.flatnonzero(self.samples >= level)
        if above.size == 0 or above[0] == 0:
            raise ValueError(f"the step does not rise through {level} inside its samples")
        n = int(above[0])
        a, b = self.samples[n - 1], self.samples[n]
        return float(self.t[n - 1] + (level - a) / (b - a) * self.dt_s)


def pad_step(params, pad="rx"):
    """The driver's normalised step at a pad (Step, 0 -> 1)."""
    return Step(params.step_dt_s, params.step_t0_s, params.step_rx if pad == "rx" else params.step_tx)


def xtalk_step(params):
    """The DRAM pad's response (V per V of the neighbour's source) to its unit step (Step)."""
    return Step(params.xtalk_dt_s, 0.0, params.xtalk_rx, after=None)


def neighbour_volts(seed="neighbour"):
    """The neighbour's 127 PRBS7 source levels (V, open circuit): symbol/3 * 0.6 V."""
    return stimulus.prbs7_levels(PRBS_PERIOD, seed).astype(float) / 3.0 * NEIGHBOUR_EMF_V


def periodic_response(step, levels, ui, taus, base=None):
    """Samples of sum_k (L_k - L_{k-1}) step(t - k*UI) for a periodic level sequence L (period P).

    levels: (P,) or (..., P) volts, symbol k of the sequence at k mod P; taus: (T,) seconds.
    Returns (..., T, P): the value at t = q*UI + tau for slot q = 0..P-1 of the period, in the
    steady state (the sequence repeated since long before). Cursors past the step's end count as
    `after` (the settled value): the sum telescopes to after * L_{q - i_hi - 1} there.
    """
    levels = np.asarray(levels, dtype=float)
    taus = np.atleast_1d(np.asarray(taus, dtype=float))
    period = levels.shape[-1]
    i_lo = int(np.floor((step.t0_s - taus.max()) / ui))
    i_hi = int(np.ceil((step.t_end - taus.min()) / ui))
    i = np.arange(i_lo, i_hi + 1)
    g = step.at(i[None, :] * ui + taus[:, None])                  # (T, I)
    delta = levels - np.roll(levels, 1, axis=-1)                   # L_k - L_{k-1}
    q = np.arange(period)
    index = (q[:, None] - i[None, :]) % period                     # (P, I)
    out = np.einsum("...pi,ti->...tp", delta[..., index], g)
    out += step.after * levels[..., (q - i_hi - 1) % period][..., None, :]
    return out
