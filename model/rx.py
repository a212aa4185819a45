"""Receive side of the model: the stage before the slicers, the clocks, the threshold ladder.

Units: seconds, volts. Code numbers as in docs/conventions.md ("Codes").
"""

import numpy as np

from .tx import check_code

WCK_PERIOD_S = 250e-12
PI_CODES = 64
PI_LSB_S = WCK_PERIOD_S / PI_CODES          # 3.906 ps, the ideal step
PI_SETTLE_PERIODS = 2                        # pi bench: a step inside a quadrant
PI_SETTLE_QUADRANT_PERIODS = 6               # pi bench: a code that enters a quadrant
THRESHOLD_CODES = 32
SLICERS = 6                                  # 0..2 on ck (low, middle, high), 3..5 on ckb


class RxStage:
    """The stage between the DRAM pad and the slicers' inputs: identity in this lane.

    The next step of the project puts a receiver front-end here, a CTLE with its own
    characterised step response; step() will then return the pad's step filtered by it.
    """

    def step(self, pad_step):
        """The step response at the slicers' inputs (a tx.Step) for the pad's step response."""
        return pad_step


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
