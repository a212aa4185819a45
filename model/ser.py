"""The model's estimate of the symbol error rate against sampling phase, and the timing margin.

An estimate, with the noise and jitter of the front end: the noise at the decision point, the
root sum of squares of the slicers' 2 mV rms (the specification's) and the receive equaliser's
output noise at the lane's peaking code (the parameter file's, as characterised;
Slice.decision_noise_v), and 1 ps rms random jitter on data and on WCK, over random
(independent, equiprobable) PAM4 symbols. The equaliser's noise is mostly below the symbol rate
(correlated from symbol to symbol); the error rate is a marginal average over symbols, which a
Gaussian of the same sigma at each decision estimates alike (model/README.md, "Noise").

The sample of the decided symbol k at x seconds after its serialiser window opens is

    v = sum_i V(s_{k-i}, s_{k-i-1}) p(x + i*UI) + X + n,    p(y) = g(y) - g(y - UI),

V the driver's level table through the receive CTLE's static curve (compressed, as
characterised), g the step at the slicer input (the pad's through the CTLE's), X the
neighbour's crosstalk there and n the Gaussian noise at the decision point. Since a level depends on a symbol
and its predecessor, the symbols form a four-state chain (the state: the previous symbol), and
the distribution of the sum is built cursor by cursor, oldest first, as a forward recursion of
the level distributions conditioned on the state (in characteristic functions, exact for the
discrete levels):

    F_i(s, w) = 1/4 sum_{s'} F_{i+1}(s', w) exp(-j w V(s, s') p(x + i*UI)),

ending on the decided symbol (i = 0), then continued over the precursors (i < 0) with the decided
symbol kept in the state. The crosstalk multiplies in as the mean of exp(-j w X) over the 127
positions of the neighbour's PRBS7 (independent of the lane's random data), the noise as
exp(-w^2 sigma^2 / 2). The probability that v lies below (or above) a threshold is the integral of
the density's Fourier series on a window that holds the support and 15 sigma either side.

Jitter: the data jitter and the WCK jitter (1 ps rms each) are taken as one Gaussian error of the
sampling instant against the data, of sqrt(1^2 + 1^2) ps rms: the error rate against phase is
convolved with it. (The bit-by-bit model draws them per edge and per sampling instant; the
comparison with its Monte Carlo is in tests/test_model_ser.py.)

SER of sub-eye m at a threshold theta (V, with the slicer's offset): the probability that the
slicer decides wrong, 1/4 [sum_{s > m} P(v < theta | s) + sum_{s <= m} P(v > theta | s)].

Cost: the distribution is built in blocks of CHUNK phases, each when a figure first needs it
(LevelDistribution._build). The margin's search (slicer_margins) walks from each slicer's
instant to its two crossings over a window of phases that grows only on the side that needs it
(by REACH_STEP_UI), so only the blocks that the walks reach are built: at tt 104 of the 345
blocks of 8 phases of the 5 tables of the 8 lanes (832 phases, where the crossings and the
jitter kernel's reach need about 780; blocks of 32 phases and steps of 0.1 UI built 992). Each
phase's figures come from elementwise or phase-by-phase steps (the recursion, the Fourier sums,
the PCHIP pieces, the jitter's convolution), so the margins are those of the whole grid to the
last bit (tests/test_model_ser.py compares them), whatever the block sizes. The recursion runs
over (s, s', T, K) with the same operations in the same order, and the level-following one over
blocks of KCHUNK frequencies (_chain_levelled); pchip is scipy's PCHIP to the last bit, so that
the margin imports no scipy. The figures need that: the powers taken by exp instead of the
cumulative product moved margin_ui at tt by 1.9e-6 of itself, and the powers by numpy's vector
product (fused multiply-adds) instead of cumprod's moved it by 8.4e-7 UI (run MG4 of "Runs behind the figures",
"Cheaper margins and tests (2026-12-20)"): a cut of the margins' cost has to keep every rounding.
Most of the level-following margin's CPU is the powers z^k (a cumulative product, K about 1,500
long for each of about 2,200 factors a phase: 6 to 7 ns a step, the latency of one complex
product) and the old cursors' four-state sums (einsum); the runs are in that section.

Units: seconds, volts; margins in UI.
"""

import numpy as np

from . import eye, rx, tx

GRID_S = 0.5e-12              # phase grid of the error rate (interpolated finer for the jitter)
FINE_S = 0.05e-12             # grid of the jitter's convolution
WINDOW_SIGMAS = 15.0          # the density's window: its support and this many noise sigmas each side
OMEGA_SIGMAS = 9.5            # frequencies up to w*sigma = 9.5: the Gaussian factor below 3e-20
TARGET_SER = 1e-12
SER_FLOOR = 1e-20             # error rates below this are taken as this (the series' rounding is ~1e-16)
NOISE_V = rx.SLICER_NOISE_V   # V rms: the slicers' own (the specification's 2 mV); the product's
                              # path counts the equaliser's too (noise_v=None: Slice.decision_noise_v)
RJ_DATA_S = 1e-12
RJ_WCK_S = 1e-12
JITTER_SPAN = 8.0             # the jitter kernel reaches +-8 sigma
SCAN_UI = 0.5                 # the margin is searched within +-SCAN_UI of the sampling instant
CHUNK = 8                     # phases a block of the recursion (built when first needed)
KCHUNK = 256                  # frequencies a block of the level-following recursion (_chain_levelled)
BASES_TOL = 2e-3              # a level-following stage's bases taken as their mean where they agree this
                              # well (on the 12 ns pad step they differ by 1e-4 .. 1e-3 for ns after
                              # the transition, a few tens of uV a cursor: their mean is used there)


class LevelDistribution:
    """The distribution of the noisy sample of the decided symbol over a grid of phases.

    step: the step at the slicer input (tx.Step); table: V[s, previous] (V); x_s: the phases (s
    after the decided symbol's serialiser window opens); noise_v: the slicer noise rms (V, > 0);
    xstep, xlevels: the neighbour's crosstalk step and its 127 source levels (V), or None.
    After construction, cdf_below(theta) and cdf_above(theta) give P(v < theta | s) and
    P(v > theta | s), (phases, 4) arrays, s the decided symbol.
    """

    def __init__(self, step, table, ui, x_s, noise_v=NOISE_V, xstep=None, xlevels=None, pad_table=None,
                 support="bound"):
        if support not in ("bound", "exact"):
            raise ValueError(f"support must be 'bound' or 'exact', not {support!r}")
        if not noise_v > 0:
            raise ValueError("the statistical error rate needs noise_v > 0")
        self.x = np.asarray(x_s, dtype=float)
        self.ui, self.noise_v = float(ui), float(noise_v)
        table = np.asarray(table, dtype=float)
        self._levelled = isinstance(step, rx.SlicerSteps)
        if self._levelled and pad_table is None:
            raise ValueError("the steps of a level-following stage need the pad's table")
        i_lo = int(np.ceil((step.t0_s - self.x.max()) / ui)) - 1
        i_hi = int(np.floor((step.t_end + ui - self.x.min()) / ui)) + 1
        self.cursors = np.arange(i_lo, i_hi + 1)
        y = self.x[:, None] + self.cursors[None, :] * ui
        x_values = None
        if xstep is not None:
            x_values = tx.periodic_response(xstep, xlevels, ui, self.x)     # (T, 127)
        if self._levelled:
            # the transitions' terms: cursor i's transition from (s', s'') to (s, s'), its level
            # change through its weighted bases, (T, I, 4, 4, 4) [.., s, s', s'']; and the base
            # level past the window (every basis settles at 1), V[s, s'] of the oldest pair
            pads = np.asarray(pad_table, dtype=float)
            dV = table[:, :, None] - table[None, :, :]                          # V(s, s') - V(s', s'')
            w = step.weights(pads[None, :, :], pads[:, :, None])                # (4, 4, 4, B)
            g = np.stack([b.at(y) for b in step.bases], axis=-1)                # (T, I, B)
            # from cursor m on (older), every basis's step lies within BASES_TOL of their mean
            # at every phase: there the mean stands for them all, the transitions' terms
            # telescope into the one-step chain's pulses (V(s, s') (g(y) - g(y - UI)), g the
            # mean), with V(s_m, s_m+1) g(y_m) at the boundary, and only the newer cursors need
            # the three-symbol terms (the sixteen-state chain). The error a cursor is below
            # BASES_TOL times the level's change (0.5 mV for 0.25 V)
            i0 = int(np.flatnonzero(self.cursors == 0)[0])
            mean = g.mean(axis=2)
            same = np.max(np.abs(g - mean[:, :, None]), axis=(0, 2)) < BASES_TOL    # (I,)
            tail = np.flatnonzero(np.logical_and.accumulate(same[::-1])[::-1])
            m = max(int(tail[0]) if tail.size else g.shape[1], i0 + 1)
            m = min(m, g.shape[1])
            ref = mean
            near = np.einsum("tib,spqb->tispq", g[:, :m], w) * dV                 # (T, m, 4, 4, 4)
            old = ref[:, m + 1:] - ref[:, m:-1] if m + 1 < g.shape[1] else np.zeros((g.shape[0], 0))
            edge = ref[:, m] if m < g.shape[1] else None
            pulse = (near, old, edge)
            # the window, by v = V(cursor h's symbols) + V_m (g(y_m) - 1) + the old pulses' sum
            # + the terms of the cursors newer than h + for h .. m-1 each transition's deviation
            # from its settled change, dV (sum_b w_b g_b - 1): h the newest cursor from which
            # every basis has passed half its step (bounding those cursors' terms by themselves
            # grows the window by a level swing each, and its cost with it)
            half = np.logical_and.accumulate((g[:, :m].min(axis=(0, 2)) >= 0.5)[::-1])[::-1]
            h = int(np.flatnonzero(half)[0]) if half.any() else m
            dev = near[:, h:] - dV[None, None]
            low = (np.minimum(near[:, :h], 0).min(axis=(2, 3, 4)).sum(axis=1)
                   + np.minimum(dev, 0).min(axis=(2, 3, 4)).sum(axis=1) + table.min())
            high = (np.maximum(near[:, :h], 0).max(axis=(2, 3, 4)).sum(axis=1)
                    + np.maximum(dev, 0).max(axis=(2, 3, 4)).sum(axis=1) + table.max())
            low = low + np.minimum(old[:, :, None, None] * table, 0).min(axis=(2, 3)).sum(axis=1)
            high = high + np.maximum(old[:, :, None, None] * table, 0).max(axis=(2, 3)).sum(axis=1)
            if edge is not None:
                low = low + np.minimum((edge - 1.0)[:, None, None] * table, 0).min(axis=(1, 2))
                high = high + np.maximum((edge - 1.0)[:, None, None] * table, 0).max(axis=(1, 2))
        else:
            pulse = step.at(y) - step.at(y - ui)                              # (T, I)
            # the window: every value the sum can take, and WINDOW_SIGMAS noise sigmas beyond
            low = np.minimum(pulse[:, :, None, None] * table, 0).min(axis=(2, 3)).sum(axis=1)
            high = np.maximum(pulse[:, :, None, None] * table, 0).max(axis=(2, 3)).sum(axis=1)
        if support == "exact":
            # the window from the sum's own extremes at each phase (support_extremes: the least
            # and the largest value that the chain's terms can add up to), not the bound above,
            # which adds each cursor's extremes as if they were independent: a window 3 times
            # shorter at tt, so 3 times fewer frequencies (model.centre's distributions)
            low, high = support_extremes(pulse, table, self._levelled, int(np.flatnonzero(self.cursors == 0)[0]))
        if x_values is not None:
            low, high = low + x_values.min(axis=1), high + x_values.max(axis=1)
        span = WINDOW_SIGMAS * self.noise_v
        self.a = float(low.min() - span)
        self.length = float(high.max() + span - self.a)
        count = int(np.ceil(OMEGA_SIGMAS / self.noise_v * self.length / (2 * np.pi)))
        self.omega = 2 * np.pi * np.arange(1, count + 1) / self.length        # (K,)
        # the characteristic functions, built a block of CHUNK phases at a time when first read
        self._pulse, self._table, self._x_values = pulse, table, x_values
        self._gauss = np.exp(-0.5 * (self.omega * self.noise_v) ** 2)[None, :, None]
        self._F = np.empty((self.x.size, count, 4), dtype=complex)
        self._built = np.zeros(-(-self.x.size // CHUNK), dtype=bool)

    @property
    def F(self):
        """The characteristic functions F[t, k, s] of every phase (all blocks built)."""
        self._build(0, self.x.size)
        return self._F

    @property
    def blocks_built(self):
        """How many of the blocks of CHUNK phases have been built (the rest are not needed yet)."""
        return int(np.count_nonzero(self._built))

    def _build(self, lo, hi):
        """Build the blocks of CHUNK phases that phases lo..hi-1 fall in, each once."""
        for b in range(max(lo, 0) // CHUNK, -(-min(hi, self.x.size) // CHUNK)):
            if self._built[b]:
                continue
            part = slice(b * CHUNK, (b + 1) * CHUNK)
            if self._levelled:
                near, old, edge = self._pulse
                self._F[part] = self._chain_levelled(near[part], old[part], None if edge is None else edge[part],
                                                     self._table)
            else:
                self._F[part] = self._chain(self._pulse[part], self._table)
            if self._x_values is not None:
                self._F[part] *= self._powers(self._x_values[part]).mean(axis=2)[:, :, None]
            self._F[part] *= self._gauss
            self._built[b] = True

    def _powers(self, c):
        """exp(-j w_k c) for the grid's w_k = k*dw, k = 1..K: (..., K, M) for c (..., M) in V.

        As the powers z^k of z = exp(-j dw c), by a cumulative product (its rounding grows as k
        times the machine's epsilon, below 1e-13 here)."""
        z = np.exp(-1j * (self.omega[0] * c))
        shape = c.shape[:-1] + (self.omega.size, c.shape[-1])
        return np.cumprod(np.broadcast_to(z[..., None, :], shape), axis=-2)

    def _chain(self, pulse, table):
        """F(w) of the sum, conditioned on the decided symbol: (T, K, 4).

        Laid out internally as (s, s', T, K), so that the powers run along the last axis and the
        sums over the state are long loops over (T, K); the arithmetic is that of the recursion
        over (T, K, s, s') to the last bit (the same powers, products, sums in the same order,
        and scalings by 1/4 that are exact), which tests/test_model_ser.py checks."""
        T, K = pulse.shape[0], self.omega.size
        i0 = int(np.flatnonzero(self.cursors == 0)[0])
        levels = table.ravel()
        dw = self.omega[0]

        def factors(n):      # exp(-j w V(s, s') p): (s, s', T, K), the powers z^k by a cumulative product
            z = np.exp(-1j * (dw * (pulse[:, n, None] * levels[None, :])))                # (T, 16)
            return np.cumprod(np.broadcast_to(z.T[:, :, None], (16, T, K)), axis=-1).reshape(4, 4, T, K)

        # oldest cursor first; the state is the symbol of the cursor just taken
        F = None
        for n in range(len(self.cursors) - 1, i0 - 1, -1):
            E = factors(n)
            if F is None:      # the mean over the previous symbol, summed as numpy sums 4 in a row
                F = np.true_divide(E[:, 0] + ((E[:, 1] + E[:, 2]) + E[:, 3]), 4)
            else:
                F = _quarter(np.einsum("ptk,sptk->stk", F, E))
        # precursors: symbols after the decided one; keep the decided symbol d in the state
        G = None
        for n in range(i0 - 1, -1, -1):
            E = factors(n)
            if G is None:
                G = _quarter(F[:, None] * E.transpose(1, 0, 2, 3))      # (d, s, T, K): V(s, d)
            else:
                G = _quarter(np.einsum("dptk,sptk->dstk", G, E))
        if G is not None:      # the sum over the last symbol, as numpy sums 4 in a row
            F = G[:, 0] + ((G[:, 1] + G[:, 2]) + G[:, 3])
        return np.ascontiguousarray(F.transpose(1, 2, 0))

    def _chain_levelled(self, terms, old, edge, table):
        """F(w) of the sum, conditioned on the decided symbol, for a level-following stage:
        (T, K, 4). terms: (T, I, 4, 4, 4), cursor i's transition [s, s', s''] (the symbol, the
        one before, the one before that: its level change and weights depend on all three), so
        the chain's state is the newest two symbols (sixteen states):

            F_i(s, s') = 1/4 sum_{s''} F_{i+1}(s', s'') exp(-j w term_i(s, s', s'')),

        from the base level V(s, s') of the oldest pair (past the window every basis has settled
        at 1, and the changes there add up to it) to the decided symbol d (cursor 0), then over
        the precursors with d kept in the state; the symbols left at the end averaged. terms
        holds the cursors newer than m (the first one whose bases agree, __init__); old, the
        one-step pulses of the cursors older than m (T, n), whose four-state chain (as _chain's)
        runs first; edge, g(y_m) (T,) of the boundary term V(s_m, s_m+1) g(y_m), or None when no
        cursor's bases agree (then the sixteen states start from the oldest pair's level).

        Every (phase, frequency) is independent of the others, so the recursion runs over
        blocks of KCHUNK frequencies, each block's arrays small enough to stay in the cache
        (the whole K at once wrote and read arrays of up to 200 MB a step). The powers z^k of
        each cursor's factors are the same cumulative products, continued from one block to
        the next (the last power of a block times z is the next block's first, as in one
        cumprod along all K); the products, sums and scalings are the same operations in the
        same order on each element, so F is the whole-K recursion's to the last bit
        (tests/test_model_ser.py compares the two). A cursor whose terms are all exactly 0 (a
        precursor before the step's start) has the factor exp(0) = 1 at every power, so its
        powers are not accumulated (the products by 1 stay, as they were)."""
        T, K = terms.shape[0], self.omega.size
        i0 = int(np.flatnonzero(self.cursors == 0)[0])
        dw = self.omega[0]
        levels = table.ravel()
        # the factors' z = exp(-j dw c) of every cursor, the arrays of the whole-K recursion
        if edge is None:
            zs = [np.exp(-1j * (dw * np.broadcast_to(table[:, :, None], (4, 4, T))))]       # (a, b, T)
            n_old = 0
        else:
            zs = [np.exp(-1j * (dw * (edge[None, None, :] * table[:, :, None])))]           # (a, b, T)
            n_old = old.shape[1]
            zs += [np.exp(-1j * (dw * (old[:, n, None] * levels[None, :]))).T.reshape(4, 4, T)
                   for n in range(n_old)]                                                    # (s, p, T)
        zs += [np.exp(-1j * (dw * np.moveaxis(terms[:, n], 0, -1))) for n in range(terms.shape[1])]  # (s, s', s'', T)
        ones = [bool(np.all(z == 1)) for z in zs]      # exp(0): its every power is z itself
        last = [None] * len(zs)                        # each cursor's last power so far
        buffers = {}                                   # one scratch array a shape: a block's powers
                                                       # are a view of it, used before the next call

        def factors(i, n):   # the block's powers of cursor i: (..., T, n)
            z = zs[i]
            if ones[i]:
                return np.broadcast_to(z[..., None], z.shape + (n,))
            key = (z.shape, n)
            if key not in buffers:
                buffers[key] = np.empty(z.shape + (n + 1,), dtype=complex)
            b = buffers[key]
            if last[i] is None:
                b = b[..., 1:]
            else:
                b[..., 0] = last[i]
            b[..., -n:] = z[..., None]
            np.cumprod(b, axis=-1, out=b)
            last[i] = b[..., -1].copy()
            return b[..., -n:]

        base = 1 + n_old
        pre = list(range(i0 - 1, -1, -1))
        out = np.empty((T, K, 4), dtype=complex)
        for k0 in range(0, K, KCHUNK):
            n = min(KCHUNK, K - k0)
            if not n_old:
                F = factors(0, n).copy()
            else:
                # the old cursors' four-state chain (oldest first, the state the symbol just taken)
                F4 = None
                for c in range(n_old, 0, -1):
                    E = factors(c, n)
                    if F4 is None:
                        F4 = np.true_divide(E[:, 0] + ((E[:, 1] + E[:, 2]) + E[:, 3]), 4)
                    else:
                        F4 = _quarter(np.einsum("ptk,sptk->stk", F4, E))
                F = factors(0, n) * F4[None]
            # (numpy's einsum over these five axes ran 40 times slower than the products and sums)
            for c in range(terms.shape[1] - 1, i0 - 1, -1):
                F = _quarter((factors(base + c, n) * F[None]).sum(axis=2))
            if not pre:
                out[:, k0:k0 + n] = _quarter(F.sum(axis=1)).transpose(1, 2, 0)
                continue
            # the first precursor: its transition (s1, d, s'); s' averaged
            E = factors(base + pre[0], n)
            H = _quarter((E.transpose(1, 0, 2, 3, 4) * F[:, None]).sum(axis=2))   # (d, s1, T, n)
            if len(pre) == 1:
                out[:, k0:k0 + n] = _quarter(H.sum(axis=1)).transpose(1, 2, 0)
                continue
            E = factors(base + pre[1], n)
            H = E.transpose(2, 0, 1, 3, 4) * H[:, None]                        # (d, s2, s1, T, n)
            for c in pre[2:]:
                H = _quarter((factors(base + c, n)[None] * H[:, None]).sum(axis=3))
            out[:, k0:k0 + n] = _quarter(_quarter(H.sum(axis=(1, 2)))).transpose(1, 2, 0)
        return out

    def _integral(self, lo, hi, rows):
        """P(lo < v < hi | s), (T, 4), for lo, hi (V) within the window, from the Fourier series;
        at the phases of rows (a slice of the grid's indices)."""
        w = self.omega
        terms = (np.exp(1j * w * hi) - np.exp(1j * w * lo)) / (1j * w)               # (K,)
        start, stop, _ = rows.indices(self.x.size)
        self._build(start, stop)
        series = np.einsum("tks,k->ts", self._F[rows], terms)
        return (hi - lo) / self.length + 2.0 / self.length * series.real

    def cdf_below(self, theta, rows=slice(None)):
        """P(v < theta | decided symbol s), (phases, 4); rows: a slice of the phases (all)."""
        theta = float(np.clip(theta, self.a, self.a + self.length))
        return np.clip(self._integral(self.a, theta, rows), 0.0, 1.0)

    def cdf_above(self, theta, rows=slice(None)):
        """P(v > theta | decided symbol s), (phases, 4); rows: a slice of the phases (all)."""
        theta = float(np.clip(theta, self.a, self.a + self.length))
        return np.clip(self._integral(theta, self.a + self.length, rows), 0.0, 1.0)

    def ser(self, m, theta, rows=slice(None)):
        """The error rate of sub-eye m (0 low, 1 middle, 2 high) at threshold theta (V): (phases,);
        rows: a slice of the phases (all). Each phase's figure is the same whichever rows are
        asked for: the blocks of phases are built alike and the sums run phase by phase."""
        below, above = self.cdf_below(theta, rows), self.cdf_above(theta, rows)
        return 0.25 * (below[:, m + 1:].sum(axis=1) + above[:, :m + 1].sum(axis=1))


def support_extremes(pulse, table, levelled, i0):
    """(low, high), (T,) each: the least and the largest value of the lane's part of the sum at
    each phase, over every sequence of symbols, by dynamic programming over the same chain as
    LevelDistribution's recursion (a minimum over the previous symbols where the recursion sums).

    pulse: LevelDistribution's (the one-step pulses (T, I), or (near, old, edge) of a
    level-following stage); table: V[s, previous] (V); i0: the index of cursor 0 (the decided
    symbol: for the extremes over all decided symbols its place in the chain does not matter)."""
    table = np.asarray(table, dtype=float)

    def least(sign):
        tab = sign * table
        if not levelled:
            p = sign * pulse                                                  # (T, I)
            m = None
            for n in range(p.shape[1] - 1, -1, -1):                           # oldest first
                c = p[:, n, None, None] * table[None]                         # (T, s, previous)
                m = c.min(axis=2) if m is None else (c + m[:, None, :]).min(axis=2)
            return m.min(axis=1)
        near, old, edge = pulse
        near = sign * near
        if edge is None:
            F = np.broadcast_to(tab, (near.shape[0], 4, 4))                   # (T, a, b)
        else:
            F4 = None
            for c in range(old.shape[1], 0, -1):
                e = sign * old[:, c - 1, None, None] * table[None]            # (T, s, p)
                F4 = e.min(axis=2) if F4 is None else (e + F4[:, None, :]).min(axis=2)
            F = (sign * edge)[:, None, None] * table[None]
            if F4 is not None:
                F = F + F4[:, None, :]
        for c in range(near.shape[1] - 1, -1, -1):
            F = (near[:, c] + F[:, None, :, :]).min(axis=3)                 # (T, s, s')
        return F.min(axis=(1, 2))

    return least(1.0), -least(-1.0)


def _quarter(a):
    """a / 4 in place (a complex array): exact, as the division by 4 is."""
    v = a.view(np.float64)
    np.multiply(v, 0.25, out=v)
    return a


def jittered(ser, grid_s, sigma_s):
    """The error rate against phase convolved with a Gaussian sampling error of sigma_s (s).

    ser: on a uniform grid of grid_s (s); the result holds only where the kernel (+-8 sigma)
    lies inside the grid: elsewhere it is NaN.
    """
    ser = np.asarray(ser, dtype=float)
    if sigma_s <= 0:
        return ser.copy()
    half = int(np.ceil(JITTER_SPAN * sigma_s / grid_s))
    e = np.arange(-half, half + 1) * grid_s
    kernel = np.exp(-0.5 * (e / sigma_s) ** 2)
    kernel /= kernel.sum()
    out = np.full(ser.shape, np.nan)
    if ser.size > 2 * half:
        out[half:ser.size - half] = np.convolve(ser, kernel, mode="valid")
    return out


def _start(x, log, x0):
    """(i0, f0): the grid index nearest x0 and log10(ser) interpolated at x0."""
    i0 = int(np.clip(np.searchsorted(x, x0), 1, x.size - 1))
    i0 = i0 if abs(x[i0] - x0) < abs(x[i0 - 1] - x0) else i0 - 1
    return i0, np.interp(x0, x, log)


def _walk(x, log, x0, i0, f0, level, direction):
    """The distance (s) from x0 to where log first reaches level, walking left (direction -1)
    or right (+1) from i0; None when the walk meets the grid's end or a NaN first.

    The points from i0 on that side of x0 (x rises, so those on the other side come first and
    are passed over) are taken in turn: the first that is not finite ends the walk (None), the
    first at or above level gives the crossing, interpolated linearly from the point before it
    (or from (x0, f0)). The same figures as the walk point by point, with numpy's searches
    (and None, not an index error, where a walk to the right runs off the grid's end)."""
    if not 0 <= i0 < x.size:
        return None
    idx = np.arange(i0, x.size) if direction > 0 else np.arange(i0, -1, -1)
    wrong = x[idx] < x0 if direction > 0 else x[idx] > x0
    idx = idx[int(np.argmin(wrong)) if not wrong.all() else idx.size:]
    if idx.size == 0:
        return None
    values = log[idx]
    stop = ~np.isfinite(values) | (values >= level)
    if not stop.any():
        return None
    j = int(np.argmax(stop))
    if not np.isfinite(values[j]):
        return None
    i = idx[j]
    previous_x, previous_f = (x0, f0) if j == 0 else (x[idx[j - 1]], values[j - 1])
    fraction = (level - previous_f) / (log[i] - previous_f)
    return abs(previous_x + fraction * (x[i] - previous_x) - x0)


def _no_crossing(target, direction):
    return ValueError(f"no crossing of {target:g} on the {'left' if direction < 0 else 'right'} "
                      "inside the phase grid")


UNKNOWN_AT_X0 = "the error rate at the sampling instant is not known (grid edge)"


def crossing_distances(x, ser, x0, target=TARGET_SER):
    """(left, right) distances (s) from x0 to where ser first reaches target on each side.

    x: rising phases (s) of a uniform grid, ser: the error rate there, x0 inside the grid. The
    crossing is interpolated linearly in log10(ser). Where ser at x0 already reaches the target
    both are 0. Raises ValueError when a side has no crossing inside the grid (or meets NaN
    first, the edge of a jittered curve).
    """
    x, ser = np.asarray(x, dtype=float), np.asarray(ser, dtype=float)
    log = np.log10(np.maximum(ser, 1e-300))
    level = np.log10(target)
    i0, f0 = _start(x, log, x0)
    if not np.isfinite(f0):
        raise ValueError(UNKNOWN_AT_X0)
    if f0 >= level:
        return 0.0, 0.0
    out = []
    for direction in (-1, 1):
        d = _walk(x, log, x0, i0, f0, level, direction)
        if d is None:
            raise _no_crossing(target, direction)
        out.append(d)
    return out[0], out[1]


def fine_jittered(x_grid, ser, sigma_s, fine_s=FINE_S):
    """(x_fine, ser with jitter): ser (on x_grid, s) onto a grid of fine_s, then convolved with
    the jitter (jittered).

    Between grid points it is interpolated as a Gaussian tail: y = sqrt(-2 ln ser) (ser floored
    at SER_FLOOR) by a monotone cubic (PCHIP, no overshoot), ser = exp(-y^2/2). Where the
    waveform is locally linear in phase, y is nearly linear in phase (y is about the distance to
    the threshold in noise sigmas), so the steep tails between grid points are kept.
    """
    x_fine = np.arange(x_grid[0], x_grid[-1] + fine_s / 2, fine_s)
    return x_fine, jittered(_gauss_interpolated(x_grid, ser, x_fine), fine_s, sigma_s)


def _gauss_interpolated(x_grid, ser, x_fine):
    """ser (on x_grid) at x_fine, interpolated as a Gaussian tail (fine_jittered)."""
    clipped = np.clip(np.asarray(ser, dtype=float), SER_FLOOR, 1.0)
    y = np.sqrt(-2.0 * np.log(clipped))
    return np.exp(-0.5 * pchip(x_grid, y, x_fine) ** 2)


def _pchip_end_slope(h0, h1, m0, m1):
    """The one-sided three-point end slope of PCHIP, kept to the data's shape (Moler)."""
    d = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
    mask = np.sign(d) != np.sign(m0)
    mask2 = (np.sign(m0) != np.sign(m1)) & (np.abs(d) > 3. * np.abs(m0))
    mmm = (~mask) & mask2
    d[mask] = 0.
    d[mmm] = 3. * m0[mmm]
    return d


def pchip(x, y, x_new):
    """The monotone piecewise-cubic Hermite interpolant (PCHIP, Fritsch and Butland) of y on the
    rising x, at x_new (extrapolated from the end pieces outside x).

    The figures of scipy.interpolate.PchipInterpolator(x, y)(x_new), to the last bit: the same
    slopes (the weighted harmonic mean inside, zero where the data turn, the one-sided end
    slopes), the same cubic coefficients on each interval and the same evaluation, piece by
    piece (x_new in [x_i, x_i+1), the last piece closed; c3 + c2 s + c1 s^2 + c0 s^3 summed in
    that order, s = x_new - x_i), without the import of scipy.interpolate (about 2 CPU-seconds
    a process). tests/test_model_ser.py compares the two.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.shape != x.shape or x.size < 2:
        raise ValueError("pchip needs x and y of one equal length >= 2")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("pchip needs finite x and y")
    dx = np.diff(x)
    if np.any(dx <= 0):
        raise ValueError("pchip needs a strictly rising x")
    # the slopes at the points (PchipInterpolator._find_derivatives)
    xc, yc = x[:, None], y[:, None]
    hk = xc[1:] - xc[:-1]
    mk = (yc[1:] - yc[:-1]) / hk
    if y.size == 2:
        dk = np.zeros_like(yc)
        dk[0] = mk
        dk[1] = mk
    else:
        smk = np.sign(mk)
        condition = (smk[1:] != smk[:-1]) | (mk[1:] == 0) | (mk[:-1] == 0)
        w1 = 2 * hk[1:] + hk[:-1]
        w2 = hk[1:] + 2 * hk[:-1]
        with np.errstate(divide="ignore", invalid="ignore"):
            whmean = (w1 / mk[:-1] + w2 / mk[1:]) / (w1 + w2)
        dk = np.zeros_like(yc)
        dk[1:-1][condition] = 0.0
        dk[1:-1][~condition] = 1.0 / whmean[~condition]
        dk[0] = _pchip_end_slope(hk[0], hk[1], mk[0], mk[1])
        dk[-1] = _pchip_end_slope(hk[-1], hk[-2], mk[-1], mk[-2])
    dk = dk.ravel()
    # the cubic of each interval (CubicHermiteSpline): c0 s^3 + c1 s^2 + c2 s + c3
    slope = np.diff(y) / dx
    t = (dk[:-1] + dk[1:] - 2 * slope) / dx
    c0 = t / dx
    c1 = (slope - dk[:-1]) / dx - t
    c2 = dk[:-1]
    c3 = y[:-1]
    # evaluation piece by piece (scipy's PPoly: interval i holds x_i <= x < x_i+1)
    x_new = np.asarray(x_new, dtype=float)
    i = np.clip(np.searchsorted(x, x_new, side="right") - 1, 0, x.size - 2)
    s = x_new - x[i]
    out = c3[i] + c2[i] * s
    z = s * s
    out = out + c1[i] * z
    z = z * s
    return out + c0[i] * z


def _known_ser(dist, m, theta, lo, hi, known):
    """dist.ser(m, theta, slice(lo, hi)), each phase's figure taken from known (the figures
    of the grid's phases found so far, NaN where not yet: an error rate is never NaN) or found
    now and kept there; the same figures, as a phase's figure is the same whichever rows are
    asked for (LevelDistribution.ser). known None: all found now."""
    if known is None:
        return dist.ser(m, theta, slice(lo, hi))
    missing = np.flatnonzero(np.isnan(known[lo:hi])) + lo
    if missing.size:
        cut = np.flatnonzero(np.diff(missing) > 1)
        for a, b in zip(np.concatenate([[missing[0]], missing[cut + 1]]),
                        np.concatenate([missing[cut] + 1, [missing[-1] + 1]])):
            known[a:b] = dist.ser(m, theta, slice(int(a), int(b)))
    return known[lo:hi].copy()


def _window_curve(dist, x_grid, x_fine, m, theta, sigma_t_s, lo, hi, known=None):
    """fine_jittered's curve on x_fine from the grid's phases lo..hi-1 alone, NaN where they
    don't give it: the same figures as fine_jittered on the whole grid wherever they are given.

    A fine point is taken where its PCHIP piece is the whole grid's (its grid interval's end
    slopes are the window's interior ones, or the grid's own end slopes) and the jitter kernel
    reaches only such points; every step is elementwise or phase by phase. known: the error
    rates found so far on the grid (_known_ser), or None."""
    n = x_grid.size
    if lo <= 0 and hi >= n:
        return fine_jittered(x_grid, _known_ser(dist, m, theta, 0, n, known), sigma_t_s)[1]
    lo, hi = max(lo, 0), min(hi, n)
    curve = np.full(x_fine.size, np.nan)
    if hi - lo < 4:
        return curve
    fa = 0 if lo == 0 else int(np.searchsorted(x_fine, x_grid[lo + 1], side="left"))
    fb = x_fine.size if hi == n else int(np.searchsorted(x_fine, x_grid[hi - 2], side="left"))
    if fb <= fa:
        return curve
    ser = _known_ser(dist, m, theta, lo, hi, known)
    curve[fa:fb] = jittered(_gauss_interpolated(x_grid[lo:hi], ser, x_fine[fa:fb]), FINE_S, sigma_t_s)
    return curve


FIRST_REACH_UI = 0.1          # the lazy search's first window: this far either side of the instant
REACH_STEP_UI = 0.02          # and this much further on a side each time that side needs it


def _lazy_crossings(dist, x_grid, x_fine, x_star, m, theta, sigma_t_s, target):
    """crossing_distances(x_fine, fine_jittered(x_grid, dist.ser(m, theta), sigma_t_s)[1],
    x_star, target), the same figures and errors, from only the phases that the search reaches
    (the rest of the distribution is never built): a window about x_star that grows on a side
    while that side's walk meets the window's end before its crossing. Each phase's error rate
    is found once for the search (_known_ser), however often its window grows."""
    n = x_grid.size
    known = np.full(n, np.nan)
    pad = (int(np.ceil(JITTER_SPAN * sigma_t_s / GRID_S)) if sigma_t_s > 0 else 0) + 3
    centre = int(np.searchsorted(x_grid, x_star))
    reach = [int(np.ceil(FIRST_REACH_UI * dist.ui / GRID_S))] * 2
    step = int(np.ceil(REACH_STEP_UI * dist.ui / GRID_S))
    level = np.log10(target)
    left = None
    while True:
        lo, hi = centre - reach[0] - pad, centre + reach[1] + pad + 1
        curve = _window_curve(dist, x_grid, x_fine, m, theta, sigma_t_s, lo, hi, known)
        log = np.log10(np.maximum(curve, 1e-300))
        i0, f0 = _start(x_fine, log, x_star)
        if not np.isfinite(f0):
            if lo <= 0 and hi >= n:
                raise ValueError(UNKNOWN_AT_X0)
            reach = [reach[0] + step, reach[1] + step]
            continue
        if f0 >= level:
            return 0.0, 0.0
        if left is None:
            left = _walk(x_fine, log, x_star, i0, f0, level, -1)
            if left is None:
                if lo <= 0:
                    raise _no_crossing(target, -1)
                reach[0] += step
                continue
        right = _walk(x_fine, log, x_star, i0, f0, level, 1)
        if right is None:
            if hi >= n:
                raise _no_crossing(target, 1)
            reach[1] += step
            continue
        return left, right


def slicer_margins(dist, x_grid, x_star, thresholds_v, sigma_t_s, target=TARGET_SER):
    """Margins (s) of the three slicers of one clock at sampling phase x_star (s).

    dist: a LevelDistribution on x_grid; thresholds_v: the low, middle and high slicers'
    thresholds with their offsets (V). Returns [(left, right)] for sub-eyes 0, 1, 2: each as
    crossing_distances on fine_jittered's curve, from the phases that its search reaches
    (_lazy_crossings).
    """
    x_fine = np.arange(x_grid[0], x_grid[-1] + FINE_S / 2, FINE_S)
    return [_lazy_crossings(dist, x_grid, x_fine, x_star, m, theta, sigma_t_s, target)
            for m, theta in enumerate(thresholds_v)]


def _lane_setup(model, lane, linear, ideal_pi, noise_v, rj_data_s, rj_wck_s, cache):
    """What lane_margin and lane_bathtub share: (dist, x_grid, x_star, sigma_t, thresholds).

    The sampling instant of each clock is the PI code's phase (ideal_pi: code 0's plus 3.906 ps
    a code) plus the aperture, less the lane's skew; thresholds are the ladder's taps at the
    codes plus the slicers' offsets less their kickback shifts (Slice.decision_offsets_v);
    levels the table's (linear: the plane through its end points). x_star: the two clocks' instants (s); thresholds: {parity: [three thresholds (V)]}.
    """
    codes = model.codes[lane]
    ui = model.ui
    table = model.slicer_levels(lane, linear=linear)
    clock = rx.Clock(model.params, ideal=ideal_pi)
    tau = np.array(clock.instants(codes["pi"])) - model.skew_s[lane]
    _, step, xstep = model.stage(lane)                          # at the lane's peaking code
    steps, _ = model.steps_of(lane)                             # its level steps
    pads = model._pad_levels(lane, linear=linear)
    delay = eye.pad_delay(step)
    lags = eye.lag(step, tau, ui)
    x_star = tau + lags * ui                                    # in [delay, delay + UI)
    sigma_t = float(np.hypot(rj_data_s, rj_wck_s))
    reach = SCAN_UI * ui + JITTER_SPAN * sigma_t + 2 * GRID_S
    x_grid = np.arange(delay - reach, delay + ui + reach + GRID_S / 2, GRID_S)
    xlevels = model._xlevels(lane)
    key = (table.tobytes(), pads.tobytes(), None if xlevels is None else xlevels.tobytes(), noise_v, codes["peaking"])
    if cache is not None and key in cache:
        dist = cache[key]
    else:
        dist = LevelDistribution(steps, table, ui, x_grid, noise_v,
                                 xstep if xlevels is not None else None, xlevels, pad_table=pads)
        if cache is not None:
            cache[key] = dist
    thresholds = {parity: [model.ladder.volts(k, codes["thresholds"][k]) + model.decision_offsets_v[lane, k]
                           for k in slicers]
                  for parity, slicers in ((0, (0, 1, 2)), (1, (3, 4, 5)))}
    return dist, x_grid, x_star, sigma_t, thresholds


def _noise(model, lane, noise_v):
    """The noise (V rms) of a lane's decisions: noise_v if given (a number), else the Slice's
    (Slice.decision_noise_v at the lane's peaking code: the front end's, counted)."""
    return model.decision_noise_v(lane) if noise_v is None else float(noise_v)


def lane_margin(model, lane, linear=False, ideal_pi=False, noise_v=None, rj_data_s=RJ_DATA_S,
                rj_wck_s=RJ_WCK_S, target=TARGET_SER, cache=None):
    """The timing margin of one lane of a Slice at its codes now: the worst of its six slicers.

    Sampling instants, thresholds and levels as _lane_setup gives them; noise_v: None (the
    product's path) the Slice's noise at the lane's peaking code (Slice.decision_noise_v: the
    slicers' and the equaliser's), a number (V rms) that noise instead (NOISE_V: the slicers'
    alone, the former figure). Returns {'margin_ui', 'slicer', 'side' ('left' early, 'right'
    late), 'per_slicer': [(left_ui, right_ui)] for slicers 0..5, 'noise_v'}.
    """
    ui = model.ui
    noise_v = _noise(model, lane, noise_v)
    dist, x_grid, x_star, sigma_t, thresholds = _lane_setup(model, lane, linear, ideal_pi, noise_v,
                                                            rj_data_s, rj_wck_s, cache)
    per_slicer = []
    for parity in (0, 1):
        for left, right in slicer_margins(dist, x_grid, x_star[parity], thresholds[parity], sigma_t, target):
            per_slicer.append((left / ui, right / ui))
    flat = [(d, k, side) for k, pair in enumerate(per_slicer) for side, d in zip(("left", "right"), pair)]
    worst = min(flat)
    return {"margin_ui": float(worst[0]), "slicer": worst[1], "side": worst[2], "per_slicer": per_slicer,
            "noise_v": noise_v}


def lane_bathtub(model, lane, linear=False, ideal_pi=False, noise_v=None, rj_data_s=RJ_DATA_S,
                 rj_wck_s=RJ_WCK_S, cache=None):
    """The bathtub curves of one lane at its codes now: each slicer's estimated error rate
    against its sampling phase, the curve whose 1e-12 crossings lane_margin measures.

    Returns {'phase_ui': the phases (UI) relative to each clock's own sampling instant, one
    array for all six slicers; 'ser': a (6, n) array, slicers 0..5 (0..2 on ck, 3..5 on ckb);
    'instant_ui': the two instants (UI, from the grid's zero)}. Each curve is fine_jittered on
    the whole phase grid (the figures of _lazy_crossings' windows, built in full). cache: as
    lane_margin's (a dict shared by calls on the same Slice, whose distributions it keeps);
    noise_v as lane_margin's.
    """
    ui = model.ui
    noise_v = _noise(model, lane, noise_v)
    dist, x_grid, x_star, sigma_t, thresholds = _lane_setup(model, lane, linear, ideal_pi, noise_v,
                                                            rj_data_s, rj_wck_s, cache)
    curves, phases = [], None
    for parity in (0, 1):
        for m, theta in enumerate(thresholds[parity]):
            x_fine, curve = fine_jittered(x_grid, dist.ser(m, theta), sigma_t)
            rel = (x_fine - x_star[parity]) / ui
            if phases is None:
                phases = rel
            # both clocks' curves on the first clock's relative phases
            curves.append(np.interp(phases, rel, curve, left=np.nan, right=np.nan))
    return {"phase_ui": phases, "ser": np.array(curves), "instant_ui": [float(x / ui) for x in x_star]}


def margin(model, linear=False, lanes=None, cache=None, **kwargs):
    """The timing margin (UI) of a Slice at its codes now: the worst over sub-eyes, slicers, lanes.

    linear=True: linear levels and ideal PI steps (the statistical-eye flow's assumptions).
    kwargs: lane_margin's (noise_v None, the default: each lane's counted noise).
    Returns {'margin_ui', 'lane', 'slicer', 'side', 'per_lane': [lane_margin results]}. cache:
    a dict for the lanes' distributions (lane_margin), new for each call unless given (calls
    on the same parameters may share one: a distribution depends on its key alone).
    """
    lanes = range(model.lanes) if lanes is None else lanes
    cache = {} if cache is None else cache
    per_lane = [lane_margin(model, lane, linear=linear, ideal_pi=linear, cache=cache, **kwargs) for lane in lanes]
    worst = min(range(len(per_lane)), key=lambda i: per_lane[i]["margin_ui"])
    w = per_lane[worst]
    return {"margin_ui": w["margin_ui"], "lane": list(lanes)[worst], "slicer": w["slicer"], "side": w["side"],
            "per_lane": per_lane}
