"""The bit-by-bit model of the slice: 8 DQ lanes and the forwarded WCK, one word clock a call.

The logic's cocotb bench calls Slice.word() once a word clock (docs/logic_model.md, "The model").
Each call takes the 8 symbols a lane sent in this word clock and returns the decisions of the six
slicers received in it, (lanes, 8, 3) booleans in the order of rx_q_i.

Time frame: the first call's symbol 0 opens its serialiser window at t = 0; call n sends symbols
8n .. 8n+7, symbol k at k*UI; codes set before call n are set at t = 8n*UI. wi rises at
0 mod 250 ps, as in the lane bench.

What a call computes, lane by lane (model/README.md has the equations):
- the DC level V_k = f_p(table[msb][lsb][de][s_k][s_{k-1}]) of each new symbol at the lane's codes:
  the DRAM pad's level (model.tx.Driver) through the receive CTLE's static curve f_p at the
  lane's peaking code p (model.rx.RxStage), and the slicer input's waveform v(t) = sum_k (V_k -
  V_{k-1}) sum_b w_b(P_{k-1}, P_k) g_pb(t - k*UI - skew - d_k): g_pb the driver's step through
  the channel and the CTLE's level step b at code p (its rise and fall steps at each
  characterised pad level, rx.SlicerSteps), w_b the transition's weights from the pad's DC
  levels P_{k-1}, P_k of the symbol before and of the symbol (RxStage.weights: the level steps
  that the pad's path passes, in its direction; they sum to 1), skew the lane's own data delay
  against WCK, d_k the symbol's data jitter (1 ps rms);
- the neighbour DQ's crosstalk: its PRBS7 (seed "neighbour", symbol/3*0.6 V) through the
  crosstalk step at the pad and the CTLE (RxStage.xtalk), its symbol at index k being
  neighbour[(k + alignment) % 127];
- the sampling instants: received slot r = 2m (even) at ck's rising crossing m*250 ps +
  ck_rise_s[pi] plus the slicer's aperture, slot 2m+1 at the ckb crossing after it, each plus
  WCK jitter (1 ps rms, one draw a slot); v is taken there to first order in both jitters;
- slicer k of a slot (0..2 on even slots, 3..5 on odd: low, middle, high) decides
  v + kick_k + noise > threshold + offset, kick_k the slicers' kickback onto slin at slicer k's
  instant (the parameter file's kick entry at the aperture, Params.kick_shift_v; kick=False
  leaves it out), offset fixed a slicer, noise a Gaussian draw a decision of the
  front end's rms at the lane's peaking code in effect: the root sum of squares of the slicers'
  2 mV (rx.SLICER_NOISE_V) and the equaliser's output noise at that code (the parameter file's
  ctle.codes[i].noise; rx.decision_noise_v), or one rms given (noise_v) at every code;
- call n returns slots 8(n-1) .. 8(n-1)+7: the samples taken in the word clock before the call.
  A sent symbol k appears in slot k + lag(lane), lag about 5 UI here (the channel's delay).
Settling: a PI change holds after Clock.settle_s (2 WCK periods and an LSB, 6 periods at a
quadrant's first code) for the slots sampled from then on; a threshold moves towards its new tap
as 1 - exp(-t/tau_s), one update a word clock; a level or de-emphasis change applies to the
symbols sent 0.7 ns or more after it (the driver's tail bias). A peaking change re-levels the
lane as a level change does: the symbols sent 0.7 ns or more after it take the new code's
levels, and the slots that sample them (from the first such symbol's 50 % crossing at the slicer
input, with the new code's step) take the new code's step for every cursor: the transient of the
equaliser's own switch is left out. A PI change across the wrap between codes 63 and 0 moves the
received stream by one ck period (two slots). The first symbol after a level or peaking change
takes its level steps' weights from the new codes' pad levels at both ends.

Cost: word() is about twenty numpy calls on 8 x 8 arrays (the history's shift, one batched
matrix product for the slots' samples and slopes, the decisions), about 0.1 to 0.2 ms a call
here; the noise block is drawn in float32, scaled in float32 by each lane's rms when a word
takes it and kept as float64 (the same values as a block scaled at once by one rms), so that the
sums of a call need no cast. Measured 2026-12-19 against the former code on 3000 words with code
changes and a run(): the same decisions, slicer inputs and thresholds to the last bit.
"""

import os
from dataclasses import dataclass

import numpy as np

from . import eye, rx, tx
from .rx import Clock, Ladder, RxStage, named_rng
from .params import PEAKING_CODES, PEAKING_RESET, load as load_params
from .tx import Driver, check_code
from .closed_eye import ClosedEye  # noqa: F401 (model.slice.ClosedEye, as before)

WORD = 8
LEVEL_SETTLE_S = 0.7e-9
SKEW_MAX_S = 250e-12            # |skew| a lane may be given (2 UI)
JITTER_ROOM_S = 20e-12          # room for jitter when the cursors' span is fixed
NOISE_BLOCK = 1024              # word clocks of random numbers drawn at a time
RUN_CHUNK = 4096                # word clocks computed together by run()
DEFAULT_CODES = dict(msb=2, lsb=3, deemph=1, pi=0, thresholds=(16, 16, 16, 16, 16, 16), peaking=PEAKING_RESET)
SLOT_SLICERS = np.array([[0, 1, 2] if j % 2 == 0 else [3, 4, 5] for j in range(WORD)])
SLOT_PARITY = np.arange(WORD) % 2


@dataclass
class EyeCentre:
    """The model's eye centre of one lane (Slice.eye_centre).

    pi: the PI code at the middle of the longest run of codes where every slicer has an open
    sub-eye; thresholds: each slicer's code at the middle of its run of error-free codes at that
    PI code; pi_runs: every run of open codes as (first code, length), circular; pi_alternatives:
    the middle code of each run (the runs one UI apart are equally valid centres).
    """
    pi: int
    thresholds: tuple
    pi_runs: list
    pi_alternatives: list


class Slice:
    """The bit-by-bit model of 8 DQ lanes and WCK (one word clock a word() call).

    params: a model.params.Params (or the path of a parameter file). lanes: number of DQ lanes. seed: the name from which the
    offsets ("SEED/offset"), skews ("SEED/skew") and noise ("SEED/noise") are drawn.
    offset_sigma_v: slicer offset sigma (V, 11 mV: the specification's raw offset; 33 mV for the
    3 sigma case), one offset a slicer a lane; offsets_v: (lanes, 6) offsets (V) instead.
    skew: the lanes' data skew against WCK (s): a number draws each lane's from a normal of that
    rms, a sequence of `lanes` numbers gives them (|skew| <= 250 ps); set_skew() sets one lane's.
    noise: False turns slicer noise and both jitters off (noiseless), else the decisions' noise,
    rj_data_s and rj_wck_s (s rms: a symbol's edge, a sampling instant) apply. noise_v: None (the
    default, the product's path) counts the front end's noise at each lane's peaking code
    (decision_noise_v: the slicers' 2 mV and the equaliser's own, root sum of squares); a number
    (V rms a decision) sets that one rms at every code (the former 2 mV, for tests of a known
    answer). The margin (model.ser) takes the same figure unless given its own.
    closed: the levels shorted (every level of a code set their mean), so that no code opens the
    eye; squeeze: every level of a code set moved toward their mean by that fraction (0 .. 1), an
    eye that opens but small. neighbour: False leaves the neighbour DQ quiet; alignment: its PRBS7 offset (0..126),
    one for all lanes or one a lane. kick: True (the default) adds each slicer's kickback shift
    (params.kick_shift_v, V) to its input at each decision, as decision_offsets_v; False leaves
    the kickback out (the model before 2026-12-21).
    """

    def __init__(self, params, lanes=8, seed="slice", offset_sigma_v=11e-3, skew=10e-12,
                 noise=True, noise_v=None, rj_data_s=1e-12, rj_wck_s=1e-12, closed=False,
                 neighbour=True, alignment=0, offsets_v=None, linear=False,
                 squeeze=0.0, kick=True):
        if isinstance(lanes, bool) or not isinstance(lanes, (int, np.integer)) or lanes < 1:
            raise ValueError(f"lanes must be a whole number >= 1, not {lanes!r}")
        if isinstance(params, (str, os.PathLike)):
            params = load_params(params)
        self.params = params
        self.lanes = L = int(lanes)
        self.ui = float(params.ui_s)
        self.seed = str(seed)
        self.driver = Driver(params, "rx", closed=closed, squeeze=squeeze)
        # the receive stage at each peaking code, and the steps at the slicer input through it
        self.rx_stages = [RxStage(params, k) for k in range(PEAKING_CODES)]
        pad, xpad = tx.pad_step(params, "rx"), tx.xtalk_step(params)
        # each code's level steps at the slicer input (rx.SlicerSteps: B bases a code, one count
        # for all codes) and their reference, the middle level's (a symbol's delay, the lag)
        self.slicer_steps = [stage.steps(pad) for stage in self.rx_stages]
        self.steps = [ts.ref for ts in self.slicer_steps]
        self.xsteps = [stage.xtalk(xpad) for stage in self.rx_stages]
        self._B = B = len(self.slicer_steps[0].bases)
        if any(len(ts.bases) != B for ts in self.slicer_steps):
            raise ValueError("the receive stage's codes have different counts of level steps")
        # linear: the statistical-eye flow's assumptions in the bit-by-bit path (levels from the
        # plane through the end points, the pad's and the slicer input's; ideal PI steps)
        self.linear = bool(linear)
        self.clock = Clock(params, ideal=self.linear)
        self.ladder = Ladder(params)
        self.neighbour = bool(neighbour)
        self.noise = bool(noise)
        # the decisions' noise (V rms) at each peaking code: the front end's, counted
        # (rx.decision_noise_v of the file's ctle noise), or the one rms given at every code
        if noise_v is None:
            self._code_noise_v = [rx.decision_noise_v(params.ctle[k].noise_v) for k in range(PEAKING_CODES)]
        else:
            if not float(noise_v) >= 0:
                raise ValueError("noise and jitter must not be negative")
            self._code_noise_v = [float(noise_v)] * PEAKING_CODES
        self._code_noise32 = np.array(self._code_noise_v, dtype=np.float32)
        # noise_v: the number given (None: counted at each code; 0.0 when noiseless)
        self.noise_v = (None if noise_v is None else float(noise_v)) if noise else 0.0
        self.rj_data_s = float(rj_data_s) if noise else 0.0
        self.rj_wck_s = float(rj_wck_s) if noise else 0.0
        if min(self.rj_data_s, self.rj_wck_s) < 0:
            raise ValueError("noise and jitter must not be negative")

        if offsets_v is not None:
            offsets = np.array(offsets_v, dtype=float)
            if offsets.shape != (L, rx.SLICERS) or not np.all(np.isfinite(offsets)):
                raise ValueError(f"offsets_v must be {L} x 6 finite volts")
        else:
            if not offset_sigma_v >= 0:
                raise ValueError("offset_sigma_v must be >= 0")
            offsets = named_rng(f"{self.seed}/offset").standard_normal((L, rx.SLICERS)) * offset_sigma_v
        self.offsets_v = offsets
        # the slicers' kickback at their instants (V, six): a shift of each slicer's input
        self.kick = bool(kick)
        self.kick_shift_v = np.array(params.kick_shift_v, dtype=float) if self.kick else np.zeros(rx.SLICERS)
        if np.ndim(skew) == 0:
            if not float(skew) >= 0:
                raise ValueError("a skew rms must be >= 0 s")
            skews = named_rng(f"{self.seed}/skew").standard_normal(L) * float(skew)
        else:
            skews = np.array(skew, dtype=float)
            if skews.shape != (L,):
                raise ValueError(f"skew must be one rms or {L} skews (s)")
        if np.any(np.abs(skews) > SKEW_MAX_S) or not np.all(np.isfinite(skews)):
            raise ValueError(f"every skew must lie within +-{SKEW_MAX_S * 1e12:g} ps")
        self.skew_s = skews
        al = np.broadcast_to(np.asarray(alignment), (L,))
        self.alignment = np.array([check_code("alignment", int(a) if float(a) == int(a) else a, 126)
                                   for a in al])
        self._rng = named_rng(f"{self.seed}/noise")
        self._block, self._block_i = None, NOISE_BLOCK

        # the cursors' span: every instant a code, a skew and jitter can give
        te, to = self.clock.instants(np.arange(rx.PI_CODES))
        tau_max = max(te.max(), to.max()) + SKEW_MAX_S + JITTER_ROOM_S
        tau_min = min(te.min(), to.min()) - SKEW_MAX_S - JITTER_ROOM_S
        self._i_lo = int(np.floor((min(g.t0_s for g in self.slicer_steps) - tau_max) / self.ui))
        self._i_hi = int(np.ceil((max(g.t_end for g in self.slicer_steps) - tau_min) / self.ui))
        if self._i_lo < -WORD:
            raise ValueError("the step starts more than a word before the sampling instants: "
                             "the model's one-word latency can't hold it")
        self._w = self._i_hi - self._i_lo + 1
        self._H = self._i_hi + 2 * WORD + 1
        self._s0 = self._H - 2 * WORD - self._i_hi       # first window's start in the history
        # codes and state
        self.codes = [dict(DEFAULT_CODES, thresholds=tuple(DEFAULT_CODES["thresholds"])) for _ in range(L)]
        self._stage_code = [c["peaking"] for c in self.codes]  # the peaking code of the lane's cursors
        self._k = 0                                        # next symbol's index
        self._table = np.zeros((L, 16))                    # V[s*4 + previous] of each lane
        # the level steps' weights of a transition from table entry i to entry j (the pad's
        # levels of the two): _wtab[lane, 16*i + j] (B,)
        self._wtab = np.zeros((L, 256, B))
        for lane in range(L):
            self._table[lane] = self._levels(lane).ravel()
            self._wtab[lane] = self._weights_table(lane)
        self._tflat = self._table.ravel()                  # a view: the lookup of word()
        self._wflat = self._wtab.reshape(L * 256, B)       # a view
        self._lane256 = 256 * np.arange(L, dtype=np.intp)[:, None]
        self._last_idx = np.zeros(L, dtype=np.intp)        # the table entry of the last symbol sent
        self._shape = (L, WORD)
        self._sym = np.zeros((L, WORD + 1), dtype=np.intp)  # last symbol, this word's
        self._lane16 = 16 * np.arange(L, dtype=np.intp)[:, None]   # the lane's rows of the table
        H = self._H
        # history, two buffers used in turn: symbol k at column k - (next symbol's k) + H; rows
        # w_b (V_k - V_{k-1}) for each basis b (w_b its weight, the transition's), the same times
        # d_k (its data jitter) for each b, and V_k: 2B + 1 rows
        R = 2 * B + 1
        self._bufs = [np.zeros((L, R, H)), np.zeros((L, R, H))]
        for b in self._bufs:
            b[:, 2 * B, :] = self._table[:, :1]            # idle: symbol 0 after symbol 0
        self._views = [dict(dV=b[:, :B, -WORD:], dVd=b[:, B:2 * B, -WORD:], V=b[:, 2 * B, -WORD:],
                            Vprev=b[:, 2 * B, -WORD - 1:-1],
                            base=b[:, 2 * B, self._s0 - 1: self._s0 - 1 + WORD])
                       for b in self._bufs]
        self._cur = 0
        self._dV = np.zeros((L, WORD))
        # the cursors against the history read as one row [dV_0 .. dV_B-1 | dVd_0 .. | V] a lane:
        # columns 0..7 the slots' samples (dV_b through basis b's g, dVd_b through -g', V at the
        # slot's base), 8..15 their slopes (dV_b through g')
        self._M = np.zeros((L, R * H, 2 * WORD))
        self._R = np.zeros((L, 1, 2 * WORD))
        self._rows = [b.reshape(L, 1, R * H) for b in self._bufs]
        self._X = np.zeros((L, 2 * tx.PRBS_PERIOD + WORD))  # crosstalk at slot r (r mod 254)
        self._tau = np.zeros((L, 2))
        self._phase_code = [c["pi"] for c in self.codes]
        for lane in range(L):
            self._set_phase(lane, self.codes[lane]["pi"])
        self._th_target = np.array([[self.ladder.volts(k, c) for k, c in enumerate(self.codes[l]["thresholds"])]
                                    for l in range(L)])
        self._th = self._th_target.copy()
        self._decay = np.exp(-WORD * self.ui / self.ladder.tau_s)
        self._settling = False
        self._thr8 = None
        self._slot_take = rx.SLICERS * np.arange(L)[:, None, None] + SLOT_SLICERS[None]
        self._update_thresholds()
        self._pending_pi = [[] for _ in range(L)]          # (time, code), in order
        self._pending_stage = [[] for _ in range(L)]       # (time, peaking code), in order
        self._any_pending_pi = False
        self._pending_levels = [[] for _ in range(L)]      # (symbol index, table), in order
        self._n_pending_levels = 0
        self.last_v = None      # the slicer inputs (V) of the last word() call's slots, (lanes, 8),
                                # with jitter, without slicer noise

    # ------------------------------------------------------------------ construction helpers

    def _levels(self, lane, codes=None, linear=None):
        c = self.codes[lane] if codes is None else codes
        linear = self.linear if linear is None else linear
        return self.rx_stages[c["peaking"]].levels(self.driver.levels(c["msb"], c["lsb"], c["deemph"]),
                                                   linear=linear)

    def _pad_levels(self, lane, codes=None, linear=None):
        """The pad's DC levels V[s, previous] (4 x 4, V) of a lane at its codes (or `codes`);
        linear None: the Slice's own (linear=True, the plane through the end points)."""
        c = self.codes[lane] if codes is None else codes
        linear = self.linear if linear is None else linear
        return self.driver.levels(c["msb"], c["lsb"], c["deemph"], linear=linear)

    def _weights_table(self, lane, codes=None):
        """(256, B): the level steps' weights of a transition from table entry i (4*s + previous)
        to entry j at row 16*i + j, from the pad's levels of the two at the lane's codes (or
        `codes`), the stage of their peaking code."""
        c = self.codes[lane] if codes is None else codes
        pads = self._pad_levels(lane, c).ravel()
        w = self.slicer_steps[c["peaking"]].weights(pads[:, None], pads[None, :])
        return np.ascontiguousarray(w.reshape(256, self._B))

    def decision_noise_v(self, lane, peaking=None):
        """The noise (V rms) of a lane's decisions at a peaking code (None: the lane's code now,
        set_codes' last): the front end's, rx.decision_noise_v of the slicers' 2 mV and the
        equaliser's noise at that code, or the one rms that the Slice was given (noise_v). The
        statistical margin and bathtub (model.ser) read it; it holds whether or not the Slice
        draws noise (noise=False)."""
        lane = check_code("lane", lane, self.lanes - 1)
        k = self.codes[lane]["peaking"] if peaking is None else check_code("peaking", peaking, PEAKING_CODES - 1)
        return self._code_noise_v[k]

    def slicer_levels(self, lane, linear=None):
        """V[s, previous s] (4 x 4, V) at the slicers' input of a lane at its codes now: the
        driver's DC levels at the DRAM pad through the receive stage's static curve at the lane's
        peaking code (linear: the plane through their end points, RxStage.levels; None: the
        Slice's own, linear=True of a linear Slice)."""
        lane = check_code("lane", lane, self.lanes - 1)
        return self._levels(lane, linear=linear)

    def stage(self, lane):
        """(RxStage, step, xstep) of a lane at its peaking code now (set_codes' last): the
        receive stage, the driver's step at the slicer input through the stage's middle level
        (the reference of a symbol's delay) and the neighbour's crosstalk step there."""
        lane = check_code("lane", lane, self.lanes - 1)
        k = self.codes[lane]["peaking"]
        return self.rx_stages[k], self.steps[k], self.xsteps[k]

    def steps_of(self, lane):
        """(rx.SlicerSteps, pad table) of a lane at its codes now: the driver's step through each
        level step of the stage at its peaking code, and the pad's levels V[s, previous] (V)
        from which a transition's weights come."""
        lane = check_code("lane", lane, self.lanes - 1)
        return self.slicer_steps[self.codes[lane]["peaking"]], self._pad_levels(lane)

    def _phase_arrays(self, lane, code):
        """(tau (2,), G (B, 2, w), Gd (B, 2, w), X (2, 127)) of a lane at a PI code: the even and
        odd slots' instants (s), each basis's step and its slope (1/s) at their cursors (window
        element q is cursor i_hi - q) and the crosstalk (V) at slot q of the neighbour's period."""
        te, to = self.clock.instants(code)
        tau = np.array([te, to]) - self.skew_s[lane]
        i = self._i_hi - np.arange(self._w)              # window element q is cursor i_hi - q
        x = i[None, :] * self.ui + tau[:, None]
        bases, xstep = self.slicer_steps[self._stage_code[lane]].bases, self.xsteps[self._stage_code[lane]]
        g = np.stack([b.at(x) for b in bases])
        gd = np.stack([b.slope(x) for b in bases])
        if self.neighbour:
            levels = np.roll(tx.neighbour_volts(), -int(self.alignment[lane]))
            X = tx.periodic_response(xstep, levels, self.ui, tau)
        else:
            X = np.zeros((2, tx.PRBS_PERIOD))
        return tau, g, gd, X

    def _set_phase(self, lane, code):
        """Put a lane's cursors and crosstalk at a PI code's instants (less its skew)."""
        tau, g, gd, X = self._phase_arrays(lane, code)
        self._tau[lane] = tau
        self._M[lane] = 0.0
        w, H, B = self._w, self._H, self._B
        for j in range(WORD):
            rows = np.arange(self._s0 + j, self._s0 + j + w)
            for b in range(B):
                self._M[lane, b * H + rows, j] = g[b, j % 2]
                self._M[lane, b * H + rows, WORD + j] = gd[b, j % 2]
                self._M[lane, (B + b) * H + rows, j] = -gd[b, j % 2]
            self._M[lane, 2 * B * H + self._s0 - 1 + j, j] = 1.0
        r = np.arange(self._X.shape[1])
        self._X[lane] = X[r % 2, r % tx.PRBS_PERIOD]

    @property
    def decision_offsets_v(self):
        """(lanes, 6) V: each slicer's offset less its kickback shift, the threshold's offset in
        terms of the undisturbed slin (v + kick > th + offset as v > th + offset - kick): what
        the decisions, the eye centres and the margins add to a threshold."""
        return self.offsets_v - self.kick_shift_v

    def _update_thresholds(self):
        # (th + offsets - kick)[:, SLOT_SLICERS], as one take of flat indices (_slot_take)
        self._thr8 = np.add(self._th, self.decision_offsets_v).take(self._slot_take)

    # ------------------------------------------------------------------------------ API

    def set_codes(self, lane, msb, lsb, deemph, pi, thresholds, peaking=None):
        """Set a lane's codes: level msb, lsb 0..4, de-emphasis 0..7, PI 0..63, six thresholds
        0..31, the receive equaliser's peaking code 0..3 (None, the default: the lane keeps its
        peaking code; a Slice starts at the reset code 1).

        Raises ValueError on a lane or code out of range (and changes nothing then). The codes
        are set at the start of the next word() call's word clock; each takes effect as the
        module's docstring says (PI after its settling, thresholds with tau_s, levels and the
        peaking code 0.7 ns on).
        """
        lane = check_code("lane", lane, self.lanes - 1)
        new = dict(msb=check_code("level (msb)", msb, 4), lsb=check_code("level (lsb)", lsb, 4),
                   deemph=check_code("de-emphasis", deemph, 7), pi=check_code("PI", pi, rx.PI_CODES - 1))
        if isinstance(thresholds, (str, bytes)) or np.ndim(thresholds) != 1 or len(thresholds) != rx.SLICERS:
            raise ValueError(f"thresholds must be six codes, not {thresholds!r}")
        new["thresholds"] = tuple(check_code(f"threshold {k}", c, rx.THRESHOLD_CODES - 1)
                                  for k, c in enumerate(thresholds))
        old = self.codes[lane]
        new["peaking"] = old["peaking"] if peaking is None else check_code("peaking", peaking, PEAKING_CODES - 1)
        now = self._k * self.ui
        level_keys = ("msb", "lsb", "deemph", "peaking")
        k_eff = self._k + int(np.ceil(LEVEL_SETTLE_S / self.ui - 1e-9))
        if any(new[key] != old[key] for key in level_keys):
            self._pending_levels[lane].append((k_eff, self._levels(lane, new).ravel(),
                                               self._weights_table(lane, new)))
            self._n_pending_levels += 1
        if new["peaking"] != old["peaking"]:
            # the new step from the first slot that samples a symbol of the new levels
            t_eff = k_eff * self.ui + eye.pad_delay(self.steps[new["peaking"]])
            self._pending_stage[lane].append((t_eff, new["peaking"]))
            self._any_pending_pi = True
        if new["pi"] != old["pi"]:
            self._pending_pi[lane].append((now + Clock.settle_s(old["pi"], new["pi"]), new["pi"]))
            self._any_pending_pi = True
        if new["thresholds"] != old["thresholds"]:
            self._th_target[lane] = [self.ladder.volts(k, c) for k, c in enumerate(new["thresholds"])]
            self._settling = True
        self.codes[lane] = new

    def set_skew(self, lane, skew_s):
        """Set one lane's data skew against WCK (s, |skew| <= 250 ps); it holds from the next call."""
        lane = check_code("lane", lane, self.lanes - 1)
        if not abs(float(skew_s)) <= SKEW_MAX_S:
            raise ValueError(f"skew {skew_s!r} s lies outside +-{SKEW_MAX_S * 1e12:g} ps")
        self.skew_s[lane] = float(skew_s)
        self._set_phase(lane, self._pi_now(lane))

    def set_alignment(self, lane, alignment):
        """Set the alignment (0..126) of one lane's neighbour PRBS7: its symbol at index k is
        neighbour[(k + alignment) % 127]; it holds from the next call."""
        lane = check_code("lane", lane, self.lanes - 1)
        self.alignment[lane] = check_code("alignment", alignment, tx.PRBS_PERIOD - 1)
        self._set_phase(lane, self._pi_now(lane))

    def _pi_now(self, lane):
        """The PI code whose phase the lane's slots use now (pending changes not yet in effect)."""
        return self._phase_code[lane]

    def word(self, symbols):
        """Send a word clock's symbols, (lanes, 8) ints 0..3; return (lanes, 8, 3) bool decisions.

        decisions[l, j, m]: slot j of the word clock before this call (rx_q_i's symbol j), threshold
        m (0 low, 1 middle, 2 high), True when the slicer's input was above its threshold; from
        slicer m on ck for even j, slicer 3+m on ckb for odd j.
        """
        s = np.asarray(symbols)
        if s.shape != self._shape or s.dtype.kind not in "iu":
            raise ValueError(f"symbols must be whole numbers of shape ({self.lanes}, 8), not "
                             f"{s.dtype} of shape {s.shape}")
        if np.bitwise_or.reduce(s, axis=None) >> 2:      # any symbol outside 0..3 (or < 0)
            raise ValueError("symbols must be 0..3")
        k0 = self._k
        buf = self._sym
        buf[:, 1:WORD + 1] = s
        e = np.multiply(buf[:, 1:WORD + 1], 4)            # table entry 4*s_k + s_{k-1}
        e += buf[:, :WORD]
        idx = e + self._lane16                            # + 16*lane
        V = self._tflat[idx]
        pair = np.empty_like(e)                           # 16 * (the entry before) + entry
        pair[:, 0] = self._last_idx
        pair[:, 1:] = e[:, :-1]
        pair *= 16
        pair += e
        pair += self._lane256
        W = self._wflat[pair]                             # (L, 8, B)
        self._last_idx = e[:, -1].copy()
        buf[:, 0] = buf[:, WORD]
        if self._n_pending_levels:
            self._apply_levels(idx, V, k0, pair, W)
        old, self._cur = self._bufs[self._cur], 1 - self._cur
        h, views = self._bufs[self._cur], self._views[self._cur]
        h[:, :, :-WORD] = old[:, :, WORD:]
        views["V"][...] = V
        dV = np.subtract(V, views["Vprev"], out=self._dV)
        np.multiply(dV[:, None, :], W.transpose(0, 2, 1), out=views["dV"])
        self._k = k0 + WORD

        r0 = k0 - WORD                                    # first slot returned
        a = r0 % (2 * tx.PRBS_PERIOD)
        M, X8 = self._phase_this_word(r0, a) if self._any_pending_pi else (self._M, self._X[:, a:a + WORD])
        if self.noise:
            jitter, noise = self._normals()
            np.multiply(views["dV"], jitter[0][:, None, :], out=views["dVd"])
            R = np.matmul(self._rows[self._cur], M, out=self._R)
            v = R[:, 0, :WORD] + X8
            v += R[:, 0, WORD:] * jitter[1]
            decisions = np.add(v[:, :, None], noise) > self._thr8
        else:
            R = np.matmul(self._rows[self._cur], M, out=self._R)
            v = R[:, 0, :WORD] + X8
            decisions = v[:, :, None] > self._thr8
        self.last_v = v
        if self._settling:
            self._settle_thresholds()
        return decisions

    def run(self, words):
        """word() for each of words (N, lanes, 8), in turn: (N, lanes, 8, 3) decisions.

        The same decisions as N calls of word() (the same random draws in the same order), but
        vectorised over the word clocks once no code change is pending and the thresholds have
        settled (the calls before that go through word()): for long runs at fixed codes.
        """
        w = np.asarray(words)
        if w.ndim != 3 or w.shape[1:] != self._shape or w.dtype.kind not in "iu":
            raise ValueError(f"words must be whole numbers of shape (N, {self.lanes}, 8), not "
                             f"{w.dtype} of shape {w.shape}")
        if np.count_nonzero(w >> 2):
            raise ValueError("symbols must be 0..3")
        out = np.empty(w.shape + (3,), dtype=bool)
        n = 0
        while n < len(w) and (self._any_pending_pi or self._n_pending_levels or self._settling):
            out[n] = self.word(w[n])
            n += 1
        while n < len(w):
            chunk = min(len(w) - n, RUN_CHUNK)
            out[n:n + chunk] = self._bulk(w[n:n + chunk])
            n += chunk
        return out

    def _bulk(self, w):
        """run() for words at fixed, settled codes: the word() equations over all of them."""
        N, L, H, B = len(w), self.lanes, self._H, self._B
        WN = WORD * N
        s = w.transpose(1, 0, 2).reshape(L, WN).astype(np.intp)
        prev = np.concatenate((self._sym[:, :1], s[:, :-1]), axis=1)
        e = s * 4 + prev                                              # table entries
        V = self._tflat[e + 16 * np.arange(L)[:, None]]
        before = np.concatenate((self._last_idx[:, None], e[:, :-1]), axis=1)
        W = self._wflat[16 * before + e + self._lane256]             # (L, WN, B)
        old = self._bufs[self._cur]
        ext = np.empty((L, 2 * B + 1, H + WN))
        ext[:, :, :H] = old
        ext[:, 2 * B, H:] = V
        dV = V - ext[:, 2 * B, H - 1:H - 1 + WN]
        np.multiply(dV[:, None, :], W.transpose(0, 2, 1), out=ext[:, :B, H:])
        if self.noise:
            jitter, noise = self._normals_bulk(N)                     # (N, 2, L, 8), (N, L, 8, 3)
            jd = jitter[:, 0].transpose(1, 0, 2).reshape(L, 1, WN)
            np.multiply(ext[:, :B, H:], jd, out=ext[:, B:2 * B, H:])
        else:
            ext[:, B:2 * B, H:] = 0.0
        stride = ext.strides[2]
        v = np.empty((N, L, WORD))
        for lane in range(L):
            rows = ext[lane]
            windows = [np.lib.stride_tricks.as_strided(rows[r, WORD:], shape=(N, H),
                                                       strides=(WORD * stride, stride), writeable=False)
                       for r in range(2 * B + 1)]
            M = self._M[lane]
            A = windows[0] @ M[:H]                                        # (N, 16)
            for b in range(1, B):
                A += windows[b] @ M[b * H:(b + 1) * H]
            vl = A[:, :WORD] + windows[2 * B][:, self._s0 - 1:self._s0 - 1 + WORD]
            if self.noise:
                vl += A[:, WORD:] * jitter[:, 1, lane]
                for b in range(B):
                    vl += windows[B + b] @ M[(B + b) * H:(B + b + 1) * H, :WORD]
            v[:, lane] = vl
        r0 = self._k - WORD
        slots = (r0 + np.arange(WORD * N)) % (2 * tx.PRBS_PERIOD)
        v += self._X[:, slots].reshape(L, N, WORD).transpose(1, 0, 2)
        if self.noise:
            decisions = np.add(v[..., None], noise) > self._thr8
        else:
            decisions = v[..., None] > self._thr8
        self._bufs[self._cur][...] = ext[:, :, WN:]
        self._sym[:, 0] = s[:, -1]
        self._last_idx = e[:, -1].copy()
        self._k += WORD * N
        return decisions

    def _settle_thresholds(self):
        # th = target + (th - target) * decay; settled when every |th - target| < 1e-7 (the same
        # operations, in fewer calls)
        step = np.subtract(self._th, self._th_target)
        np.multiply(step, self._decay, out=step)
        self._th = np.add(self._th_target, step)
        np.subtract(self._th, self._th_target, out=step)
        if np.maximum.reduce(np.abs(step, out=step), axis=None) < 1e-7:
            self._th = self._th_target.copy()
            self._settling = False
        self._update_thresholds()

    def _refill(self):
        """Draw the next NOISE_BLOCK word clocks of random numbers: jitter (words, 2, lanes, 8)
        in s (data, then WCK), scaled; the decisions' noise (words, lanes, 8, 3) unit normals in
        float32, which _normals and _normals_bulk scale by each lane's rms (_lane_noise32)."""
        L = self.lanes
        z = self._rng.standard_normal(NOISE_BLOCK * L * WORD * 5, dtype=np.float32)
        jitter = z[:NOISE_BLOCK * L * WORD * 2].reshape(NOISE_BLOCK, 2, L, WORD)
        jitter[:, 0] *= np.float32(self.rj_data_s)
        jitter[:, 1] *= np.float32(self.rj_wck_s)
        noise = z[NOISE_BLOCK * L * WORD * 2:].reshape(NOISE_BLOCK, L, WORD, 3)
        # jitter kept as float64 (exactly the float32 values): each word's sums run without a cast
        self._block, self._block_i = (jitter.astype(np.float64), noise), 0

    def _lane_noise32(self):
        """(lanes,) float32: each lane's decision noise (V rms) at its peaking code in effect."""
        return self._code_noise32.take(self._stage_code)

    def _normals(self):
        """This word clock's draws: jitter (2, lanes, 8) s and slicer noise (lanes, 8, 3) V (the
        unit normals times each lane's rms in float32, then as float64: the values of a block
        scaled at once by one rms)."""
        if self._block_i >= NOISE_BLOCK:
            self._refill()
        i = self._block_i
        self._block_i = i + 1
        noise = np.multiply(self._block[1][i], self._lane_noise32()[:, None, None])
        return self._block[0][i], noise.astype(np.float64)

    def _normals_bulk(self, words):
        """The draws of the next `words` word clocks, as _normals() would give them in turn."""
        parts_j, parts_n, left = [], [], words
        while left:
            if self._block_i >= NOISE_BLOCK:
                self._refill()
            take = min(left, NOISE_BLOCK - self._block_i)
            i = self._block_i
            parts_j.append(self._block[0][i:i + take])
            parts_n.append(self._block[1][i:i + take])
            self._block_i += take
            left -= take
        noise = np.multiply(np.concatenate(parts_n), self._lane_noise32()[None, :, None, None])
        return np.concatenate(parts_j), noise.astype(np.float64)

    def _apply_levels(self, idx, V, k0, pair, W):
        """Levels and the level steps' weights of the symbols sent at or after a pending level
        change's symbol (in place). The first such symbol's weights come from the new codes'
        pad levels at both ends (the symbol before it was sent at the old ones)."""
        idx = idx - 16 * np.arange(self.lanes)[:, None]
        pair = pair - 256 * np.arange(self.lanes)[:, None]
        for lane in range(self.lanes):
            pending = self._pending_levels[lane]
            while pending and pending[0][0] <= k0 + WORD - 1:
                k_eff, table, wtab = pending.pop(0)
                self._n_pending_levels -= 1
                j = max(0, k_eff - k0)
                V[lane, j:] = table[idx[lane, j:]]
                W[lane, j:] = wtab[pair[lane, j:]]
                self._table[lane] = table
                self._wtab[lane] = wtab

    def _phase_this_word(self, r0, a):
        """M and X8 for this call's slots, with the PI and peaking changes that take effect in
        them (the earlier of the two lanes' pending changes first)."""
        M = self._M.copy()
        X8 = self._X[:, a:a + WORD].copy()
        for lane in range(self.lanes):
            pis, stages = self._pending_pi[lane], self._pending_stage[lane]
            while pis or stages:
                use_pi = bool(pis) and (not stages or pis[0][0] <= stages[0][0])
                pending = pis if use_pi else stages
                t_eff, code = pending[0]
                times = (r0 + np.arange(WORD)) * self.ui + self._tau[lane][SLOT_PARITY]
                hit = times >= t_eff
                if not hit.any():
                    break
                pending.pop(0)
                if use_pi:
                    self._phase_code[lane] = code
                else:
                    self._stage_code[lane] = code
                self._set_phase(lane, self._phase_code[lane])
                cols = np.concatenate((hit, hit))
                M[lane][:, cols] = self._M[lane][:, cols]
                X8[lane, hit] = self._X[lane, a:a + WORD][hit]
        self._any_pending_pi = any(self._pending_pi) or any(self._pending_stage)
        return M, X8

    # ------------------------------------------------------------------ eye centre, lag

    def _pattern(self, seed):
        from ebbquad import stimulus
        return stimulus.prbs7_levels(tx.PRBS_PERIOD, seed)

    def _xlevels(self, lane):
        if not self.neighbour:
            return None
        return np.roll(tx.neighbour_volts(), -int(self.alignment[lane]))

    def eye_centre(self, lane, pi=None, seed="lane"):
        """The model's eye centre of a lane at its current level, de-emphasis and peaking codes
        (EyeCentre).

        Noiseless, with the lane's slicer offsets, skew and neighbour: over all 64 PI codes, the
        lane's PRBS7 (from the named seed, steady state) is sampled at ck's and ckb's instants;
        a slicer's sub-eye is open at a code when some threshold code decides every symbol right.
        pi: the middle of the longest circular run of codes where all six are open (on a tie the
        run that starts at the lower code); thresholds: each slicer's code at the middle of its
        run of error-free codes at that PI code, or at the PI code given. Raises ClosedEye when
        no code opens every sub-eye (or, with pi given, some slicer has no error-free code there).
        """
        lane = check_code("lane", lane, self.lanes - 1)
        if pi is not None:
            pi = check_code("PI", pi, rx.PI_CODES - 1)
        _, step, xstep = self.stage(lane)
        steps, pads = self.steps_of(lane)
        found, thresholds, runs, _ = eye.centre(
            steps, self._levels(lane), self.clock, self.ladder, self.decision_offsets_v[lane],
            self.skew_s[lane], self._pattern(seed), xstep if self.neighbour else None,
            self._xlevels(lane), pi=pi, pad_table=pads)
        if found is None or thresholds is None or None in thresholds:
            raise ClosedEye(f"lane {lane}: no PI code opens every sub-eye at levels "
                            f"{self.codes[lane]['msb']}/{self.codes[lane]['lsb']}, de-emphasis "
                            f"{self.codes[lane]['deemph']}" + ("" if pi is None else f" (at PI {pi})"))
        return EyeCentre(pi=int(found), thresholds=tuple(int(c) for c in thresholds), pi_runs=runs,
                         pi_alternatives=[eye._middle(a, n, rx.PI_CODES) for a, n in runs])

    def ser_centre(self, lane, pi=None, cache=None):
        """The model's eye centre on the margin's criterion (model.centre.SerCentre): the centre of
        each slicer's estimated 1e-12 window over random data at the lane's codes now, with its
        offsets and skew, at the noise of the Slice's decisions (decision_noise_v); pi given: the
        threshold centres at that PI code. cache: a dict shared by calls on this Slice (None: the
        Slice's own, which keeps the lanes' distributions and grids by what they depend on).
        Raises ClosedEye when no PI code opens every window at 1e-12 .. 1e-3."""
        from . import centre
        lane = check_code("lane", lane, self.lanes - 1)
        if pi is not None:
            pi = check_code("PI", pi, rx.PI_CODES - 1)
        if cache is None:
            cache = self.__dict__.setdefault("_centre_cache", {})
        return centre.ser_centre(self, lane, pi=pi, cache=cache)

    def lag(self, lane):
        """Slots after which a sent symbol is decided: symbol k is decided in slot k + lag (even
        slots, the PI phase now in effect; received word n of word() holds slots 8(n-1) ..)."""
        lane = check_code("lane", lane, self.lanes - 1)
        return int(eye.lag(self.steps[self._stage_code[lane]], self._tau[lane][0], self.ui))
