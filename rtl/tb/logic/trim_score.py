"""The level trim's score on the model, and the logic bench's judge of the trim's choice.

The definition mirrored (the trim's score as the header of rtl/ebb_quad_top.sv, training step 4,
and ebb_train_alu.sv, OpTrimEval, give it on 2026-12-20): a combination of a lane's codes (MSB
level, LSB level, de-emphasis, the receive equaliser's peaking code) scores the smallest, over
the lane's six slicers, of the run of error-free threshold codes of each slicer (hi - lo + 1 of
the trim's threshold pass, 0 for a slicer with no open code), at the PI code that the first PI
pass (P0) left the lane at; the trim keeps the combination of the largest score, the first of
equals, along its coordinate path: de-emphasis 0..3, then peaking 1, 2, 3, 0, then the MSB level
0..4, then the LSB level 0..4, each axis with the other codes at the best so far, from the codes
in place at the training's start (ebb_pkg TrimDe0 .. TrimCombos). If the trim's score changes,
this file must change with it; what is here is the score above and nothing else.

The mirror on the model (trim_score): noiseless, with the lane's own slicer offsets, skew and
neighbour, on the model's own pattern (the PRBS7 of the seed "lane", steady state), as
Slice.eye_centre counts runs: slicer k's threshold code j is error-free when every symbol
above its sub-eye samples above threshold j plus the slicer's offset and every other below it
(model.eye.open_codes); its run is the count of such codes among 0..31 (the ladder's window cuts
a run at the ends of the code range as the RTL's search does, which can't go below 0 or above
31). The open codes of one slicer are one interval (a threshold between a lowest upper sample and
a highest lower one), so the count is hi - lo + 1. Two things the RTL's measurement has that the
mirror leaves out: the slicers' noise (2 mV rms in the logic bench) closes codes near a run's
ends by chance, so the RTL's runs are the model's or shorter, and its grid (codes 0, 4, .., 28,
31) can miss a run of fewer than 4 codes, which the mirror counts.

The judge (judge_trim): per lane, the model's score of the trim's choice, of each combination
on the coordinate path that the choice implies (the de-emphasis axis at the start codes, the
peaking axis at the chosen de-emphasis, the MSB axis at the chosen de-emphasis and peaking, the
LSB axis at the chosen MSB level too: 18 combinations, the ones the trim measured if it chose
as the RTL says), and over the whole grid that the trim could reach (de-emphasis 0..3, peaking
0..3, levels 0..4 each: 400, reported, not judged). The lane misses when the choice's score lies
below the best on its path by more than TRIM_TOLERANCE codes.
"""

import itertools

import numpy as np

from model import eye, rx
from model.tx import check_code

TRIM_DE = (0, 1, 2, 3)          # the trim's de-emphasis axis (ebb_pkg TrimDeN = 4)
TRIM_PK = (1, 2, 3, 0)          # its peaking axis, from the reset code up (TrimPkN = 4)
TRIM_LEVELS = (0, 1, 2, 3, 4)   # its MSB and LSB axes
# The tolerance of the judge (codes of the trim's score). The RTL measures each combination's
# score under the slicers' noise (2 mV rms against a code of 2.45 .. 2.71 mV) in 32-word
# windows, and a run's end comes out a code inside or outside the noiseless end by chance: on
# the clean tree the trim's best (HEIGHT) lay -1 .. +1 codes from the model's score of the
# choice on every lane (run RG10 of "Runs behind the figures", section "The register block
# while busy and the logic bench's checks of the training (2026-12-20)", 48 lanes). Two scores
# each a code off in opposite directions let the trim honestly pick a combination whose model
# score is 2 codes below the best on its path; a choice 3 or more codes below is a wrong pick.
# This is no bound on every chance: a halving's end can come out two codes in (the bench's
# HEIGHT_TOLERANCE), rarely; a lane that misses by 3 is read with its path's scores, which the
# case's JSON holds.
TRIM_TOLERANCE = 2


class TrimScoreError(ValueError):
    """A combination, lane or PI code that the trim can't hold, or a results entry garbled."""


def _combo(combo):
    """(msb, lsb, deemph, peaking) from a tuple or a dict of those keys, checked."""
    if isinstance(combo, dict):
        try:
            combo = (combo["msb"], combo["lsb"], combo["deemph"], combo["peaking"])
        except KeyError as err:
            raise TrimScoreError(f"a combination needs msb, lsb, deemph and peaking: {err}") from None
    if isinstance(combo, (str, bytes)) or np.ndim(combo) != 1 or len(combo) != 4:
        raise TrimScoreError(f"a combination is (msb, lsb, deemph, peaking), not {combo!r}")
    try:
        msb, lsb, de, pk = (check_code(name, v, top) for name, v, top in
                            zip(("level (msb)", "level (lsb)", "de-emphasis", "peaking"), combo,
                                (4, 4, 7, 3)))
    except ValueError as err:
        raise TrimScoreError(str(err)) from None
    return msb, lsb, de, pk


def _check_lane_pi(model, lane, pi):
    try:
        return check_code("lane", lane, model.lanes - 1), check_code("PI", pi, rx.PI_CODES - 1)
    except ValueError as err:
        raise TrimScoreError(str(err)) from None


class _Scorer:
    """The model's runs at one combination, the lane-independent parts (levels, pattern) kept
    and the lanes of one neighbour alignment taken together (one slot_samples call)."""

    def __init__(self, model):
        self.model = model
        self.pattern = np.asarray(model._pattern("lane"), dtype=int)
        self._levels = {}
        self._runs = {}

    def runs(self, lane, pi, combo):
        """(6, 2) lowest and highest error-free code of each slicer (-1, -1: none) and (6,) runs."""
        key = (lane, pi, combo)
        if key not in self._runs:
            self.runs_many([(lane, pi)], combo)
        return self._runs[key]

    def runs_many(self, lane_pis, combo):
        """runs() of several (lane, PI code) pairs at one combination, kept for runs()."""
        m = self.model
        msb, lsb, de, pk = combo
        if combo not in self._levels:
            codes = dict(msb=msb, lsb=lsb, deemph=de, peaking=pk)
            self._levels[combo] = (m._levels(0, codes), m._pad_levels(0, codes))
        table, pads = self._levels[combo]
        steps = m.slicer_steps[pk]
        xstep = m.xsteps[pk] if m.neighbour else None
        period = self.pattern.size
        q = np.arange(period)
        groups = {}
        for lane, pi in lane_pis:
            groups.setdefault(int(m.alignment[lane]), []).append((lane, pi))
        for members in groups.values():
            taus = []
            for lane, pi in members:
                te, to = m.clock.instants(pi)
                taus += [te - m.skew_s[lane], to - m.skew_s[lane]]
            taus = np.array(taus, dtype=float)
            v = eye.slot_samples(steps, table, self.pattern, taus, m.ui, xstep,
                                 m._xlevels(members[0][0]), pads)
            lags = eye.lag(steps, taus, m.ui)
            decided = self.pattern[(q[None, :] - lags[:, None]) % period]
            # eye.open_codes of every slicer of these lanes at once: slicer k = 3p + j of
            # member i decides row 2i + p of the samples against threshold j (its window of
            # taps plus its offset); error-free where every symbol above j samples above the
            # threshold and every other below it
            nm = len(members)
            rows = (2 * np.arange(nm)[:, None] + np.arange(rx.SLICERS)[None, :] // 3).ravel()
            sub = np.tile(np.arange(rx.SLICERS) % 3, nm)
            above = decided[rows] > sub[:, None]
            vr = v[rows]
            upper = np.where(above, vr, np.inf).min(axis=-1)
            lower = np.where(above, -np.inf, vr).max(axis=-1)
            offs = np.array([m.decision_offsets_v[lane] for lane, _ in members]).ravel()
            th = np.stack([m.ladder.window(j) for j in range(3)])[sub] + offs[:, None]
            ok = ((th > lower[:, None]) & (th < upper[:, None])).reshape(nm, rx.SLICERS, -1)
            count = ok.sum(axis=-1)
            first = np.where(count > 0, ok.argmax(axis=-1), -1)
            last = np.where(count > 0, ok.shape[-1] - 1 - ok[..., ::-1].argmax(axis=-1), -1)
            for i, (lane, pi) in enumerate(members):
                ends = np.stack([first[i], last[i]], axis=-1).astype(int)
                self._runs[(lane, pi, combo)] = (ends, count[i].astype(int))


def trim_score(model, lane, pi, combo, scorer=None):
    """The trim's score of a combination on the model: a dict with 'score' (the smallest run of
    the six slicers, codes), 'runs' (each slicer's run, codes), 'lo' and 'hi' (each slicer's
    lowest and highest error-free code, None for none) and 'combo' (msb, lsb, deemph, peaking).

    model: a model.slice.Slice (its lane's offsets, skew and neighbour are used; its codes and
    state are not read or changed); lane 0..lanes-1; pi: the PI code 0..63 at which the trim
    ran; combo: (msb, lsb, deemph, peaking) or a dict with those keys. Raises TrimScoreError on
    a lane, PI code or combination out of range or of the wrong form.
    """
    lane, pi = _check_lane_pi(model, lane, pi)
    combo = _combo(combo)
    scorer = scorer or _Scorer(model)
    ends, n = scorer.runs(lane, pi, combo)
    return {"combo": combo, "score": int(n.min()), "runs": n.tolist(),
            "lo": [None if e < 0 else int(e) for e in ends[:, 0]],
            "hi": [None if e < 0 else int(e) for e in ends[:, 1]]}


def coordinate_path(choice, start):
    """The 18 combinations that the trim measures when it ends at `choice` from `start` (both
    (msb, lsb, deemph, peaking)), in its order: the de-emphasis axis at the start codes, the
    peaking axis at the chosen de-emphasis, the MSB axis at the chosen de-emphasis and peaking,
    the LSB axis at the chosen MSB level, de-emphasis and peaking."""
    cm, cl, cd, cp = _combo(choice)
    sm, sl, _, sp = _combo(start)
    return ([(sm, sl, d, sp) for d in TRIM_DE] + [(sm, sl, cd, p) for p in TRIM_PK] +
            [(m, sl, cd, cp) for m in TRIM_LEVELS] + [(cm, l, cd, cp) for l in TRIM_LEVELS])


def reach_grid():
    """Every combination that the trim can reach: de-emphasis 0..3, peaking 0..3, levels 0..4."""
    return [(m, l, d, p) for d, p, m, l in itertools.product(TRIM_DE, sorted(TRIM_PK),
                                                             TRIM_LEVELS, TRIM_LEVELS)]


def best(scored):
    """(score, combination) of the largest score in [(combination, score)], the first of
    equals (as the trim keeps the first); raises TrimScoreError on an empty list."""
    if not scored:
        raise TrimScoreError("no combination to choose from")
    top = None
    for combo, score in scored:
        if top is None or score > top[0]:
            top = (score, combo)
    return top


def worst(scored):
    """(score, combination) of the smallest score in [(combination, score)], the first of
    equals; raises TrimScoreError on an empty list."""
    if not scored:
        raise TrimScoreError("no combination to choose from")
    low = None
    for combo, score in scored:
        if low is None or score < low[0]:
            low = (score, combo)
    return low


def judge_lane(model, lane, pi, choice, start, tolerance=TRIM_TOLERANCE, grid=True, scorer=None):
    """The judge of one lane's trim (the module's docstring): a dict with the choice, its model
    score, the path's scores and best, the grid's best (grid=True) and 'miss' (a text, or None).
    pi: the PI code at which the lane's trim ran; choice and start: (msb, lsb, deemph, peaking)."""
    lane, pi = _check_lane_pi(model, lane, pi)
    if isinstance(tolerance, bool) or not isinstance(tolerance, (int, np.integer)) or tolerance < 0:
        raise TrimScoreError(f"the tolerance is a whole number of codes >= 0, not {tolerance!r}")
    choice, start = _combo(choice), _combo(start)
    scorer = scorer or _Scorer(model)
    score = {}

    def of(c):
        if c not in score:
            score[c] = int(scorer.runs(lane, pi, c)[1].min())
        return score[c]

    path = coordinate_path(choice, start)
    path_scored = [(c, of(c)) for c in path]
    path_best, path_best_combo = best(path_scored)
    out = {"lane": lane, "trim_pi": pi, "choice": list(choice), "start": list(start),
           "choice_score": of(choice), "path": [[list(c), s] for c, s in path_scored],
           "path_best_score": path_best, "path_best": list(path_best_combo),
           "tolerance": int(tolerance)}
    if grid:
        g_best, g_combo = best([(c, of(c)) for c in reach_grid()])
        out["grid_best_score"], out["grid_best"] = g_best, list(g_combo)
    out["miss"] = None
    if out["choice_score"] < path_best - tolerance:
        out["miss"] = (f"lane {lane}: the trim chose {fmt_combo(choice)} (model score "
                       f"{out['choice_score']} codes at PI {pi}), the best on its path is "
                       f"{fmt_combo(path_best_combo)} ({path_best} codes), more than {tolerance} "
                       f"codes above")
    return out


def judge_lanes(model, entries, tolerance=TRIM_TOLERANCE, grid=True):
    """judge_lane of several lanes, [(lane, pi, choice, start)], on one scorer: each grid
    combination's runs of every lane from one model call (the cost of a case's judge)."""
    scorer = _Scorer(model)
    checked = [(*_check_lane_pi(model, lane, pi), _combo(choice), _combo(start))
               for lane, pi, choice, start in entries]
    if grid and checked:
        pairs = [(lane, pi) for lane, pi, _, _ in checked]
        for combo in reach_grid():
            scorer.runs_many(pairs, combo)
    return [judge_lane(model, lane, pi, choice, start, tolerance, grid, scorer)
            for lane, pi, choice, start in checked]


def fmt_combo(c):
    m, l, d, p = c
    return f"{m}/{l} de{d} pk{p}"


def trim_pi(code_changes, lane, start_word, start_combo):
    """The PI code at which a lane's trim ran, from the driver's code changes [(word, codes)]
    (bench.Driver.code_changes: the outputs as the bench decodes them): the lane's PI at every
    change from the training's start on in which its level codes differ from the start codes
    and before its last change of level codes (the trim moves only the level codes, at one PI
    code; after it T2 and P1 move the thresholds and the PI). Raises TrimScoreError if the lane's
    level codes never left the start codes or its PI moved while they varied."""
    start_combo = _combo(start_combo)
    rows = []
    for word, codes in code_changes:
        if word < start_word:
            continue
        combo = tuple(int(codes[k][lane]) for k in ("msb", "lsb", "deemph", "peaking"))
        rows.append((word, combo, int(codes["pi"][lane])))
    first = next((i for i, r in enumerate(rows) if r[1] != start_combo), None)
    if first is None:
        raise TrimScoreError(f"lane {lane}: its level codes never left {fmt_combo(start_combo)}: "
                             f"no trim seen")
    last = max(i for i in range(1, len(rows)) if rows[i][1] != rows[i - 1][1]) \
        if len(rows) > 1 else first
    last = max(last, first)
    pis = {r[2] for r in rows[first:last + 1]}
    # the last change of levels (the best) may come with the same PI; a PI change before it is
    # the trim's PI moving, which the RTL never does
    if len(pis) != 1:
        raise TrimScoreError(f"lane {lane}: its PI moved while the trim varied its level codes: "
                             f"{sorted(pis)}")
    return pis.pop()
