"""The level trim's score on the model, as the RTL defines it (rtl/ebb_train_alu.sv: OpTrimPi,
OpHLo, OpHHi, OpTrimEval; rtl/ebb_pkg.sv, TrimPiOff).

A combination's score is its smallest sub-eye: the smallest of the six slicers' runs of error-free
threshold codes, each run measured by halving from the slicer's centre c (the middle of its run
in the first threshold pass T0, from OFFB; code 16 for a slicer that T0 found shut):
    lower edge: lo = c; probes at c - 8 (0 at the least), then 4, 2 and 1 codes down after an open
        probe, up after a shut one (never above c, never below 0); each open probe is the lowest
        open code so far if it is lower than lo;
    upper edge: hi = c; probes at c + 8 (31 at the most), then 4, 2, 1 codes up after an open
        probe, down after a shut one (never below c, never above 31); likewise for hi;
    the run: hi - lo + 1 if some probe of either edge was open, else 0.
A joint de-emphasis x peaking combination is measured at the PI codes pi - TRIM_PI_OFFSET and
pi + TRIM_PI_OFFSET (pi: the lane's code, P0's) and scores the smaller of the two smallest runs;
an MSB or LSB combination is measured at pi. The RTL keeps the first combination of the highest
score (the joint ones in the order de-emphasis 0, 1 outer, peaking 1, 2, 3, 0 inner); its MSB and
LSB stage starts its best again at the first MSB combination.

Here each probe's outcome is the model's noiseless decision (every symbol of the lane's PRBS7
decided right, model.eye.centre's definition, at the Slice's codes for the lane); the RTL's probes
count 32 words under the slicers' noise, so a probe near an edge is open by chance and the
halving may stop a code off.
"""

import numpy as np

from model import eye, rx

TRIM_PI_OFFSET = 3          # ebb_pkg TrimPiOff


def open_table(model, lane):
    """(6, 64, 32) booleans: slicer k of the lane error-free at PI code p and threshold code c
    (noiseless), at the lane's level, de-emphasis and peaking codes in the Slice now."""
    _, _, xstep = model.stage(lane)
    steps, pads = model.steps_of(lane)
    clock, ladder = model.clock, model.ladder
    te, to = clock.instants(np.arange(rx.PI_CODES))
    taus = np.concatenate((te, to)) - model.skew_s[lane]
    pattern = model._pattern("lane")
    v = eye.slot_samples(steps, model._levels(lane), pattern, taus, clock.ui_s,
                         xstep if model.neighbour else None, model._xlevels(lane),
                         pads).reshape(2, rx.PI_CODES, -1)
    period = len(pattern)
    q = np.arange(period)
    lags = eye.lag(steps, taus, clock.ui_s).reshape(2, rx.PI_CODES)
    decided = np.asarray(pattern)[(q[None, None, :] - lags[:, :, None]) % period]
    ok = np.zeros((rx.SLICERS, rx.PI_CODES, rx.THRESHOLD_CODES), dtype=bool)
    for k in range(rx.SLICERS):
        p, m = divmod(k, 3)
        ok[k] = eye.open_codes(v[p], decided[p], m, ladder.window(m) + model.offsets_v[lane][k])
    return ok


def centres(ok, pi):
    """Each slicer's middle code of its run at pi ((lo + hi) // 2, the centre that T0 gives; 16
    for a slicer with no open code), from an open_table."""
    out = []
    for k in range(ok.shape[0]):
        good = np.flatnonzero(ok[k, pi % rx.PI_CODES])
        out.append(int((good[0] + good[-1]) // 2) if good.size else 16)
    return out


def halved_run(open_at, c):
    """The run that the RTL's halving from centre c measures; open_at(code) -> bool."""
    found = False
    lo = hi = c
    th = max(c - 8, 0)
    for j in range(4):
        o = bool(open_at(th))
        if o:
            found, lo = True, min(lo, th)
        if j < 3:
            step = 8 >> (j + 1)
            th = (0 if th < step else th - step) if o else min(th + step, c)
    th = min(c + 8, 31)
    for j in range(4):
        o = bool(open_at(th))
        if o:
            found, hi = True, max(hi, th)
        if j < 3:
            step = 8 >> (j + 1)
            th = min(th + step, 31) if o else (c if th < step else max(th - step, c))
    return hi - lo + 1 if found else 0


def smallest_halved(ok, pi, cen):
    return min(halved_run(lambda code, k=k: ok[k, pi % rx.PI_CODES, code], cen[k])
               for k in range(ok.shape[0]))


def trim_score(model, lane, pi, cen, joint=True, offset=TRIM_PI_OFFSET, ok=None):
    """The RTL's score of the lane's codes in the Slice now. pi: the lane's PI code (P0's); cen:
    the six centres (T0's, see centres); joint: a de-emphasis x peaking combination (two PI
    codes) or an MSB / LSB one (pi alone). ok: the lane's open_table, if already made."""
    ok = open_table(model, lane) if ok is None else ok
    if not joint:
        return smallest_halved(ok, pi, cen)
    return min(smallest_halved(ok, pi - offset, cen), smallest_halved(ok, pi + offset, cen))
