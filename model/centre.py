"""The model's eye centre on the margin's criterion: the centre of each slicer's estimated 1e-12
window over random data (docs/logic_model.md, "The eye centre on the margin's criterion").

The statistics are model.ser's: the distribution of the noisy sample of the decided symbol at
each sampling phase over random (independent, equiprobable) PAM4 symbols (ser.LevelDistribution:
the lane's levels through the receive stage, its level-following steps, the neighbour's
crosstalk), the noise of the Slice's decisions at the lane's peaking code
(Slice.decision_noise_v: the training's Slice is given the slicers' 2 mV alone, so its judge
sees the training's model) and 1 ps rms jitter on data and on WCK, taken as one Gaussian error
of the sampling instant of sqrt(2) ps rms. With the lane's offsets and skew, its levels as the
Slice has them (compressed; a linear Slice's linear ones) and the Slice's PI phases (real steps;
a linear Slice's ideal ones).

Definitions (a lane; slicers k = 0..5, 0..2 on ck and 3..5 on ckb, sub-eye k % 3):
- SER_k(p, t): the error rate of slicer k at PI code p and threshold code t: at the sampling
  instant of its clock at p (the Clock's phase plus the aperture, less the lane's skew, folded
  into the decided symbol's UI), the threshold the ladder's tap of code t plus the slicer's
  offset less its kickback shift (Slice.decision_offsets_v); the error rate against phase (ser.LevelDistribution.ser) on a grid of GRID_S,
  interpolated between grid points as a Gaussian tail (ser.fine_jittered's interpolant, PCHIP of
  sqrt(-2 ln SER)) and averaged over the jitter's Gaussian (on a grid of KERNEL_S, +-8 sigma).
  The threshold codes run beyond the code range, up to EXTEND codes either side (t = -EXTEND
  .. 31 + EXTEND), the ladder's taps continued by its end steps, so that a window is never cut
  by the code range: beyond 0 .. 31 they are found EXTEND_STEP codes at a time on a side while
  the last code found there has an SER <= 1e-3 (the shallowest contour) at some PI code; the
  codes not found are taken as shut (a threshold past a code whose SER exceeds 1e-3 at every
  PI code lies in no window of any contour: beyond it the threshold nears the next levels).
- The window of slicer k at p at a target rate r: the longest run of consecutive codes t with
  SER_k(p, t) <= r (on a tie the lower run); it is open when it holds at least 3 codes (its
  middle code and both neighbours of it, whose SER is then <= r too).
- A PI code p is good when every slicer's window is open at p - 1, p and p + 1 (circular).
  The lane's PI centre: the middle of the longest circular run of good codes (first +
  (length - 1) // 2: on an even length the lower of the two middles; on a tie of lengths the
  run that starts at the lower code); pi_alternatives: the middle of every run (the runs one
  UI apart are equally valid centres).
- Each slicer's threshold centre at a PI code: the middle of its window there, (first + last)
  // 2 (the lower on a half code), clipped to 0 .. 31 (flagged in `clipped`); `half_codes`
  gives first + last, the exact middle in half codes (beyond the code range where the window
  is).
- The target: 1e-12 (the margin's); where no PI code is good at 1e-12, the deepest contour
  that has one: 1e-k for the largest k in 12, 11, .. 3 (`level_k`); none: ClosedEye.
A window that reaches the extended codes' end (-EXTEND or 31 + EXTEND) is cut there and
flagged (`reaches_end`); the sub-eyes of the product are some 20 codes high, so it does not
happen on them.

Cost: one LevelDistribution a distinct table of levels (and peaking code, neighbour alignment,
noise) over the phases of one UI and the jitter's reach, on a grid of GRID_S (2 ps, 4 times the
margin's), its window from the sum's own extremes (support="exact": about 3 times fewer
frequencies than the margin's bound), shared by lanes of the same codes through `cache`; the
error rates of each slicer's thresholds at once from one Fourier series (numpy's einsum).
"""

from dataclasses import dataclass

import numpy as np

from . import eye, rx, ser
from .closed_eye import ClosedEye  # noqa: F401 (raised here; model.slice.ClosedEye is this class)

TARGET = ser.TARGET_SER
DEEPEST_K = 12                 # the contours tried: 1e-12, then 1e-11, .. down to 1e-3
SHALLOWEST_K = 3
GRID_S = 2e-12                 # the phase grid of the centre's distributions
KERNEL_S = 0.2e-12             # the jitter's average, on this grid
EXTEND = 32                    # threshold codes beyond each end of the code range, at most
EXTEND_STEP = 8                # found this many at a time, where needed (ser_grid)
MIN_OPEN = 3                   # a window is open with this many codes (the middle and both neighbours)
CODES = rx.THRESHOLD_CODES


# ClosedEye (model.slice's): no PI code opens every slicer's window, at any contour 1e-12 .. 1e-3


@dataclass
class SerCentre:
    """The centre of a lane's estimated 1e-12 windows (model.centre's definitions).

    pi: the PI centre (or the PI code given); thresholds: each slicer's threshold centre at pi
    (0..31); half_codes: first + last of each slicer's window at pi (its exact middle in half
    codes, -2*EXTEND .. 62 + 2*EXTEND); pi_runs: the runs of good PI codes (first, length),
    longest first; pi_alternatives: their middles; level_k: the contour 1e-k used (12 unless the
    1e-12 windows open at no PI code); windows: (first, last) of each slicer's window at pi;
    clipped, reaches_end: slicers whose centre lay beyond the code range, whose window met the
    extended codes' end.
    """
    pi: int
    thresholds: tuple
    half_codes: tuple
    pi_runs: list
    pi_alternatives: list
    level_k: int
    windows: tuple
    clipped: tuple = ()
    reaches_end: tuple = ()


def threshold_volts(ladder, slicer, codes):
    """The threshold (V) of slicer 0..5 at codes (array; beyond 0..31 the ladder's taps continued
    by its end steps)."""
    w = ladder.window(slicer % 3)
    codes = np.asarray(codes, dtype=float)
    inside = np.clip(codes, 0, CODES - 1)
    lo, hi = np.floor(inside).astype(int), np.ceil(inside).astype(int)
    v = w[lo] + (w[hi] - w[lo]) * (inside - lo)
    v = np.where(codes < 0, w[0] + codes * (w[1] - w[0]), v)
    return np.where(codes > CODES - 1, w[-1] + (codes - (CODES - 1)) * (w[-1] - w[-2]), v)


def half_code_volts(ladder, slicer, half_codes):
    """The threshold (V) of slicer 0..5 at half_codes / 2 codes (a centre in half codes: the mean
    of the two taps about it; beyond the range, the continued taps)."""
    return threshold_volts(ladder, slicer, np.asarray(half_codes, dtype=float) / 2.0)


def _distribution(model, lane, cache):
    """(dist, x_grid, sigma_t): the lane's LevelDistribution over one UI and the jitter's reach."""
    ui = model.ui
    _, step, xstep = model.stage(lane)
    steps, pads = model.steps_of(lane)
    table = model.slicer_levels(lane, linear=model.linear)
    noise_v = model.decision_noise_v(lane)
    sigma_t = float(np.hypot(ser.RJ_DATA_S, ser.RJ_WCK_S))     # the specification's 1 ps each
    delay = eye.pad_delay(step)
    reach = ser.JITTER_SPAN * sigma_t + 3 * GRID_S
    x_grid = np.arange(delay - reach, delay + ui + reach + GRID_S / 2, GRID_S)
    xlevels = model._xlevels(lane)
    key = ("centre", table.tobytes(), pads.tobytes(), None if xlevels is None else xlevels.tobytes(),
           noise_v, model.codes[lane]["peaking"], sigma_t)
    if cache is not None and key in cache:
        return cache[key]
    dist = ser.LevelDistribution(steps, table, ui, x_grid, noise_v, xstep if xlevels is not None else None,
                                 xlevels, pad_table=pads, support="exact")
    out = (dist, x_grid, sigma_t, key)
    if cache is not None:
        cache[key] = out
    return out


def pchip_columns(x, Y, x_new):
    """ser.pchip (the monotone cubic, scipy's PchipInterpolator) of each column of Y (n, M) on
    the rising x, at x_new: (len(x_new), M); the same slopes and cubics as ser.pchip column by
    column (tests/test_model_centre.py compares them), all columns at once."""
    x = np.asarray(x, dtype=float)
    Y = np.asarray(Y, dtype=float)
    if x.ndim != 1 or Y.ndim != 2 or Y.shape[0] != x.size or x.size < 3 or np.any(np.diff(x) <= 0):
        raise ValueError("pchip_columns needs a rising x of >= 3 points and Y of one row a point")
    h = np.diff(x)[:, None]
    mk = np.diff(Y, axis=0) / h
    smk = np.sign(mk)
    condition = (smk[1:] != smk[:-1]) | (mk[1:] == 0) | (mk[:-1] == 0)
    w1, w2 = 2 * h[1:] + h[:-1], h[1:] + 2 * h[:-1]
    with np.errstate(divide="ignore", invalid="ignore"):
        whmean = (w1 / mk[:-1] + w2 / mk[1:]) / (w1 + w2)
        inner = np.where(condition, 0.0, 1.0 / whmean)
    d = np.empty_like(Y)
    d[1:-1] = inner
    d[0] = ser._pchip_end_slope(h[0], h[1], mk[0], mk[1])
    d[-1] = ser._pchip_end_slope(h[-1], h[-2], mk[-1], mk[-2])
    slope = mk
    t = (d[:-1] + d[1:] - 2 * slope) / h
    c0, c1, c2, c3 = t / h, (slope - d[:-1]) / h - t, d[:-1], Y[:-1]
    x_new = np.asarray(x_new, dtype=float)
    i = np.clip(np.searchsorted(x, x_new, side="right") - 1, 0, x.size - 2)
    sv = (x_new - x[i])[:, None]
    z = sv * sv
    return c3[i] + c2[i] * sv + c1[i] * z + c0[i] * (z * sv)


def _ser_cube(dist, x_grid, sigma_t, x_star, thetas, m):
    """SER of sub-eye m at thresholds thetas (V, (J,)) at instants x_star (s, (P,)), with the
    jitter: (P, J)."""
    J = len(thetas)
    w = dist.omega
    # P(v < theta | s) and P(v > theta | s) of every phase for all thresholds at once
    th = np.clip(np.asarray(thetas, dtype=float), dist.a, dist.a + dist.length)
    top = dist.a + dist.length
    # the Fourier series of P(v < theta) (LevelDistribution._integral from a to theta); that of
    # P(v > theta), from theta to a + L, is its negative, as exp(j w (a + L)) = exp(j w a) on the
    # series' frequencies w = 2 pi k / L: one series for both
    e_lo, e_th = np.exp(1j * w * dist.a), np.exp(1j * np.outer(w, th))
    below_t = (e_th - e_lo[:, None]) / (1j * w[:, None])                       # (K, J)
    F = getattr(dist, "_centre_F", None)
    if F is None:                                                              # (T, 4, K), once
        F = dist._centre_F = np.ascontiguousarray(dist.F.transpose(0, 2, 1))
    # (numpy's einsum, not matmul: BLAS would start its threads in the simulator's process)
    sb = np.einsum("tsk,jk->tsj", F, np.ascontiguousarray(below_t.T)).real     # (T, 4, J)
    below = np.clip((th - dist.a)[None, None, :] / dist.length + 2.0 / dist.length * sb, 0.0, 1.0)
    above = np.clip((top - th)[None, None, :] / dist.length - 2.0 / dist.length * sb, 0.0, 1.0)
    grid_ser = 0.25 * (below[:, m + 1:].sum(axis=1) + above[:, :m + 1].sum(axis=1))   # (T, J)
    # the Gaussian-tail interpolant at the jitter kernel's points about each instant
    half = int(np.ceil(ser.JITTER_SPAN * sigma_t / KERNEL_S))
    e = np.arange(-half, half + 1) * KERNEL_S
    kernel = np.exp(-0.5 * (e / sigma_t) ** 2)
    kernel /= kernel.sum()
    pts = (np.asarray(x_star)[:, None] + e[None, :]).ravel()
    if pts.min() < x_grid[0] or pts.max() > x_grid[-1]:
        raise ValueError("the centre's instants and the jitter's reach lie outside its phase grid")
    y = np.sqrt(-2.0 * np.log(np.clip(grid_ser, ser.SER_FLOOR, 1.0)))
    fine = np.exp(-0.5 * pchip_columns(x_grid, y, pts) ** 2).reshape(len(x_star), e.size, J)
    return np.einsum("pej,e->pj", fine, kernel)


def ser_grid(model, lane, cache=None):
    """(6, 64, 32 + 2*EXTEND) SER_k(p, t) of a lane at its codes now (threshold index t + EXTEND),
    and the codes t. cache: a dict (the lanes' distributions, and each lane's grid, by what they
    depend on)."""
    codes = np.arange(-EXTEND, CODES + EXTEND)
    dist, x_grid, sigma_t, dkey = _distribution(model, lane, cache)
    te, to = model.clock.instants(np.arange(rx.PI_CODES))
    tau = np.stack([te, to]) - model.skew_s[lane]                              # (2, 64)
    _, step, _ = model.stage(lane)
    x_star = tau + eye.lag(step, tau, model.ui) * model.ui                      # in [delay, delay + UI)
    gkey = ("grid", dkey, x_star.tobytes(), model.decision_offsets_v[lane].tobytes(), model.ladder.taps_v.tobytes())
    if cache is not None and gkey in cache:
        return cache[gkey], codes
    out = np.full((rx.SLICERS, rx.PI_CODES, codes.size), 1.0)
    shallowest = 10.0 ** -SHALLOWEST_K
    for k in range(rx.SLICERS):
        def fill(a, b):
            thetas = threshold_volts(model.ladder, k, codes[a:b]) + model.decision_offsets_v[lane, k]
            out[k, :, a:b] = _ser_cube(dist, x_grid, sigma_t, x_star[k // 3], thetas, k % 3)
        # the code range first; then EXTEND_STEP codes further on a side while the SER at the
        # last code found there is <= 1e-3 at some PI code (a window of some contour may run on)
        lo, hi = EXTEND, EXTEND + CODES
        fill(lo, hi)
        while lo > 0 and np.any(out[k, :, lo] <= shallowest):
            fill(max(0, lo - EXTEND_STEP), lo)
            lo = max(0, lo - EXTEND_STEP)
        while hi < codes.size and np.any(out[k, :, hi - 1] <= shallowest):
            fill(hi, min(codes.size, hi + EXTEND_STEP))
            hi = min(codes.size, hi + EXTEND_STEP)
    if cache is not None:
        cache[gkey] = out
    return out, codes


def _longest_run(ok):
    """(first, last) index of the longest run of True in a 1-D array (on a tie the lower), or None."""
    best, i, n = None, 0, ok.size
    while i < n:
        if ok[i]:
            j = i
            while j + 1 < n and ok[j + 1]:
                j += 1
            if best is None or j - i > best[1] - best[0]:
                best = (i, j)
            i = j + 1
        else:
            i += 1
    return best


def windows(grid, target):
    """(6, 64, 2) each slicer's window (first, last) at each PI code as indices of the extended
    codes, -1 where none; from a ser_grid."""
    ok = grid <= target
    out = np.full(grid.shape[:2] + (2,), -1, dtype=int)
    for k in range(grid.shape[0]):
        for p in range(grid.shape[1]):
            run = _longest_run(ok[k, p])
            if run is not None:
                out[k, p] = run
    return out


def good_codes(win):
    """(64,) the good PI codes of a lane's windows: every slicer's window open (MIN_OPEN codes) at
    the code and at both its neighbours (circular)."""
    is_open = ((win[..., 1] - win[..., 0] + 1) >= MIN_OPEN) & (win[..., 0] >= 0)
    every = is_open.all(axis=0)
    return every & np.roll(every, 1) & np.roll(every, -1)


def centre_from_grid(grid, codes, pi=None, target_k=None):
    """The SerCentre of a ser_grid (its codes): at the deepest contour from 1e-12 down to 1e-3
    that has a good PI code (or at 1e-target_k alone); pi given: the threshold centres there.
    Raises ClosedEye when none."""
    levels = [target_k] if target_k is not None else list(range(DEEPEST_K, SHALLOWEST_K - 1, -1))
    for k in levels:
        win = windows(grid, 10.0 ** -k)
        good = good_codes(win)
        runs = eye._circular_runs(good)
        if not runs:
            continue
        at = eye._middle(*runs[0], rx.PI_CODES) if pi is None else int(pi)
        w = win[:, at]
        if np.any(w[:, 0] < 0):
            raise ClosedEye(f"at PI {at} some slicer has no window at 1e-{k}")
        first, last = codes[w[:, 0]], codes[w[:, 1]]
        half = first + last
        mid = np.floor_divide(half, 2)
        th = np.clip(mid, 0, CODES - 1)
        ends = tuple(int(s) for s in np.flatnonzero((w[:, 0] == 0) | (w[:, 1] == codes.size - 1)))
        return SerCentre(pi=at, thresholds=tuple(int(c) for c in th), half_codes=tuple(int(h) for h in half),
                         pi_runs=[(int(a), int(n)) for a, n in runs],
                         pi_alternatives=[eye._middle(a, n, rx.PI_CODES) for a, n in runs], level_k=k,
                         windows=tuple((int(a), int(b)) for a, b in zip(first, last)),
                         clipped=tuple(int(s) for s in np.flatnonzero(th != mid)), reaches_end=ends)
    raise ClosedEye(f"no PI code opens every slicer's window at 1e-{levels[0]}"
                    + (f" .. 1e-{levels[-1]}" if len(levels) > 1 else ""))


def ser_centre(model, lane, pi=None, cache=None, target_k=None):
    """The SerCentre of one lane of a Slice at its codes now (model.centre's definitions)."""
    grid, codes = ser_grid(model, lane, cache)
    try:
        return centre_from_grid(grid, codes, pi=pi, target_k=target_k)
    except ClosedEye as err:
        raise ClosedEye(f"lane {lane}: {err}") from None


def cyclic_distance(a, b, n=rx.PI_CODES):
    """The distance of two PI codes on the circle of n codes."""
    d = abs(int(a) - int(b)) % n
    return min(d, n - d)


def judged_centre(model, lane, pi, cache=None):
    """The centre that a trained PI code pi is judged against (the logic bench's reference, the
    margin's account): Slice.ser_centre gives the middle of the longest run of good PI codes and,
    as equally valid centres, the middle of every run (the runs one UI apart); the judged centre
    is the middle of the run nearest pi (circular; on equal distances the lane's own centre), with
    the threshold centres there. Returns (the lane's SerCentre, reference PI, the SerCentre at
    it); raises ClosedEye."""
    kw = {} if cache is None else {"cache": cache}     # None: the Slice's own cache
    ec = model.ser_centre(lane, **kw)
    ref_pi = min(ec.pi_alternatives, key=lambda c: (cyclic_distance(c, pi), c != ec.pi))
    return ec, int(ref_pi), model.ser_centre(lane, pi=ref_pi, **kw)
