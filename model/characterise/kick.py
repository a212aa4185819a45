"""Part 9 of the characterisation for the model (model/characterise/): the slicers' kickback
onto slin, the parameter file's "kick" entry.

  kick    each slicer's systematic shift of its sub-eye's centre at slin: the mean disturbance
          of slin, the receive equaliser's output, that the six clocked slicers put on it, at
          each offset after the slicer's clock's 50 % crossing (KICK_OFFSETS, 0 .. 40 ps),
          averaged over the levels as the sub-eye's centre takes them. The model reads it at
          the slicer's aperture (model/params.py, Params.kick_shift_v) and decides
          v + shift > threshold + offset, v the undisturbed slin that it computes.

The decks. The DRAM end as rx has it, driven as the ctle part drives it: a source behind the
line's 50 ohm into the pad's 200 fF, rx's 50 ohm termination and wire load, the ctle cell at the
reset peaking code (its pins behind 100 ohm), slin's wire load (rx_end._rx_end). Two runs of the
same pad waveform:
- clocked: the six slicers on slin, three on ck and three on ckb from ckdrv as in the lane (its
  inputs the PI's output level and swing behind the PI's 2 kohm loads: slicer.clock_lines), each
  inn at a ladder window's nominal threshold (KICK_THRESHOLD_RATIOS of vdd) behind a selector's
  20 kohm with its 500 fF hold, q and qb each into a kit cell input (BUFx2_ASAP7_75t_R);
- reset: the six slicers held in reset (ck low behind 100 ohm), the ctle part's own load, in
  which the model's receive stage was characterised: the undisturbed slin.
The pad holds the DRAM pad's four held levels at the nominal level codes, de-emphasis 0 (the DC
table's), in turn (KICK_PATTERN; KICK_FIRST periods for the first, while the clocks start from
t = 0, KICK_HOLD for each later one; KICK_EDGE ramps between them). A held level, not a data
pattern: without the channel the ctle's boost leaves slin far from its level after a symbol's
edge (its peak 524 mV for a pad step to 281 mV at tt, where its level is about 390 mV; scratch
run KBS1 of docs/runs.md, "The slicers' kickback in the model (2026-12-21)"), so that a slot of a data
pattern reads no level; at a held level every slicer decides as it does on that level's
symbols, and the other clock's slicers last decided the same level. A data pattern through the
channel (run KBS4 there, at tt) gave shifts within 0.6 mV of the held levels' at 4.4 times the
CPU.

The measure (kick_from_runs). In the last WCK period of each hold whose disturbance window ends
before the next ramp (read_window), for each rising 50 % crossing e of ck and of ckb in the
clocked run, the disturbance d(tau) = slin_clocked(e + tau) - slin_reset(e + tau) at each offset
tau; levels_v[c, s] its mean at level s after clock c's crossings; the shift of slicer k (sub-eye
j = k mod 3 of clock c = k // 3, between levels j and j + 1) at tau: (levels_v[c, j] +
levels_v[c, j + 1]) / 2 (the sub-eye's centre is the middle between its lower and upper sides,
so each side's disturbance counts a half). Sign: positive, slin stands higher at that instant
than the undisturbed slin would: the sub-eye's centre at slin stands higher by that, and the
slicer decides as if its threshold stood lower by it.

Bad input (CharacteriseError; tests/test_characterise_kick.py): a read window without a rising
edge of a clock (the clocks did not run), a run that ends early, an undisturbed slin that moves
more than KICK_SETTLE_TOL over a read window or lies outside its level's place among the
thresholds, and a disturbance or shift that is not finite (or beyond KICK_MAX_V).

Cost: 16.0 .. 20.3 CPU-s a corner, the clocked deck about 14 of them (runs KB6, KB8, KB9 of
docs/runs.md, "The slicers' kickback in the model (2026-12-21)").
"""

import numpy as np

from ebbquad import codes, pi_measure, spicerun, stimulus as st

from .common import CharacteriseError, OP_COLD, WCK_PERIOD, _deck_head, _nodeset_lines, _run
from .rx_end import _rx_end, _rx_end_nodes
from .slicer import clock_lines

KICK_THRESHOLD_RATIOS = (0.171286, 0.317714, 0.455143)   # of vdd: the ladder windows' nominal
                              # thresholds (analog/vladder.sp; benches/ctle.sp has the same)
KICK_OFFSETS = np.arange(0, 41) * 1e-12   # s after the clock's 50 % crossing: the table's grid
KICK_MID = 20e-12             # s after the crossing: the offset of the part's printed figures
KICK_FIRST = 5                # WCK periods of the first level (the clocks start with it: ckdrv's
                              # first edges from t = 0 came 331, 280, 257, 252 ps apart at tt)
KICK_HOLD = 3                 # WCK periods of each later level
KICK_EDGE = 100e-12           # s, 0 .. 100 %: the pad source's ramp from one level to the next
KICK_SETTLE_TOL = 2e-3        # V: the undisturbed slin's movement allowed over a read window
KICK_TSTEP = 2e-12            # largest transient step, slicers clocked
KICK_REF_TSTEP = 10e-12       # largest transient step, slicers in reset (a smooth waveform)
KICK_CODE = codes.PEAKING_RESET   # the ctle's peaking code in the decks (rx_end._rx_end's)
KICK_MAX_V = 0.1              # |shift| above this is refused as a garbled run
KICK_PATTERN = (0, 1, 2, 3)   # the pad's held levels, in turn


def kick_plan(pattern=KICK_PATTERN):
    """[(start, end)] s: the hold of each level of the pattern at the pad source (its ramp
    centred on the start, the first from t = 0), the last end the runs' stop."""
    out, t = [], 0.0
    for i in range(len(pattern)):
        length = (KICK_FIRST if i == 0 else KICK_HOLD) * WCK_PERIOD
        out.append((t, t + length))
        t += length
    return out


def read_window(hold, offsets=KICK_OFFSETS):
    """(first, last) s: the clock crossings read in a level's hold (start, end): the last WCK
    period whose disturbance window (offsets) ends before the next level's ramp reaches slin."""
    last = hold[1] - KICK_EDGE / 2 - offsets[-1]
    return last - WCK_PERIOD, last


def pad_points(levels_v, res_scale, pattern=KICK_PATTERN):
    """PWL points of the pad source: the EMF that puts the pad at levels_v[symbol] (V, the DRAM
    pad's held levels) behind the line's 50 ohm into rx's 50*res_scale ohm, each level of the
    pattern over its hold (kick_plan), a KICK_EDGE ramp centred on each hold's start."""
    emf = [float(v) * (1 + 1 / res_scale) for v in levels_v]
    plan = kick_plan(pattern)
    pts = [(0.0, emf[pattern[0]])]
    for i in range(1, len(pattern)):
        t = plan[i][0]
        pts += [(t - KICK_EDGE / 2, emf[pattern[i - 1]]), (t + KICK_EDGE / 2, emf[pattern[i]])]
    return pts


def kick_deck(folder, header, netlist, vdd, levels_v, res_scale, clocked, name=None):
    """One of the part's two decks (see the module's docstring): clocked True, the six slicers
    clocked by ckdrv; False, held in reset. Returns (deck, data, vectors, tstop)."""
    name = name or ("kick_clocked" if clocked else "kick_reset")
    tstop = kick_plan()[-1][1]
    out = _deck_head(f"slicers' kickback onto slin ({'slicers clocked' if clocked else 'slicers in reset'})",
                     header, netlist)
    out += [f"Vs_pad s_pad 0 {st.pwl_text(pad_points(levels_v, res_scale))}",
            "Rs_pad s_pad pad 50", "Cpad pad 0 {200f*cap_scale}"]
    _rx_end(out, netlist, pad="pad", slicers=not clocked)
    vectors = ["v(slin)", "v(pad)"]
    if clocked:
        out += ["Vdd_wck vdd_wck 0 {vdd}", "Vdd_b vdd_b 0 {vdd}"] + clock_lines(vdd)
        for k in range(6):
            clock, ratio = ("ck", "ckb")[k // 3], KICK_THRESHOLD_RATIOS[k % 3]
            out += [f"Vth{k} s_th{k} 0 {ratio * vdd:.6g}", f"Rth{k} s_th{k} th{k} {{20k*res_scale}}",
                    f"Chold{k} th{k} 0 {{500f*cap_scale}}", f"Cw_th{k} th{k} 0 {{wire_local*cap_scale}}",
                    f"Xsl{k} slin th{k} {clock} q{k} qb{k} vdd_rx 0 slicer",
                    f"Xbq{k} 0 vdd_b q{k} yq{k} BUFx2_ASAP7_75t_R", f"Xbqb{k} 0 vdd_b qb{k} yqb{k} BUFx2_ASAP7_75t_R"]
        out.append(".ic v(ck)=0 v(ckb)={vdd}")
        vectors += ["v(ck)", "v(ckb)"]
    out += _nodeset_lines(_rx_end_nodes(vdd))
    # no KLU: the reset deck's operating point failed under it at ff (build/sim/char_ff, run KB5:
    # "Transient op failed", node pad) and passed without it; the clocked deck cost the same
    # without it there (13.9 CPU-s against 13.9)
    out += [OP_COLD, ".save " + " ".join(vectors), ".control",
            f"tran 1p {tstop * 1e12:.4f}p 0 {(KICK_TSTEP if clocked else KICK_REF_TSTEP) * 1e12:g}p", "rusage tranpoints traniter totiter trantime",
            "set wr_vecnames", f"wrdata {name}.txt " + " ".join(vectors), ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(out) + "\n")
    return deck, folder / f"{name}.txt", vectors, tstop


def kick_from_runs(t, w, t_ref, slin_ref, vdd, pattern=KICK_PATTERN, offsets=KICK_OFFSETS,
                   thresholds_v=None):
    """{'shift_v': (6, len(offsets)) V, 'levels_v': (2, 4, len(offsets)) V} and figures from the
    two runs: t, w the clocked run's time (s) and vectors (v(slin), v(ck), v(ckb)); t_ref,
    slin_ref the reset run's; pattern the levels held in turn (kick_plan); thresholds_v the
    three thresholds (V) for the check of the undisturbed samples (None: KICK_THRESHOLD_RATIOS
    of vdd). levels_v[c, s]: the mean disturbance after clock c's rising crossings in the read
    windows (read_window) of the holds of level s; shift_v[k]: slicer k's (clock k // 3, sub-eye
    k % 3) shift, the mean of levels_v[c, j] and levels_v[c, j + 1] (the module's docstring)."""
    offsets = np.asarray(offsets, float)
    th = np.asarray(KICK_THRESHOLD_RATIOS) * vdd if thresholds_v is None else np.asarray(thresholds_v, float)
    t, t_ref, slin_ref = np.asarray(t, float), np.asarray(t_ref, float), np.asarray(slin_ref, float)
    slin = np.asarray(w["v(slin)"], float)
    for what, tt, v in (("clocked", t, slin), ("reset", t_ref, slin_ref)):
        if tt.ndim != 1 or tt.size < 2 or v.shape != tt.shape or np.any(np.diff(tt) <= 0):
            raise CharacteriseError(f"kick: the {what} run's slin is not samples at rising times")
        if not np.all(np.isfinite(v)):
            raise CharacteriseError(f"kick: the {what} run's slin holds a value that is not finite")
    if offsets.ndim != 1 or offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise CharacteriseError("kick: the offsets must rise")
    plan = kick_plan(pattern)
    if min(t[-1], t_ref[-1]) < plan[-1][1] * (1 - 1e-9):
        raise CharacteriseError("kick: a run ends before the pattern's last level")
    sums = np.zeros((2, 4, offsets.size))
    counts = np.zeros((2, 4), dtype=int)
    fig = {}
    mid = int(np.argmin(np.abs(offsets - KICK_MID)))
    worst_pp = worst_drift = 0.0
    for c, clock in enumerate(("ck", "ckb")):
        edges = pi_measure.crossings(t, np.asarray(w[f"v({clock})"], float), vdd / 2, True, clock)
        for level, hold in zip(pattern, plan):
            first, last = read_window(hold, offsets)
            e = edges[(edges > first) & (edges <= last)]
            if e.size == 0:
                raise CharacteriseError(f"kick: no rising edge of {clock} in the read window of level {level} "
                                        f"({first * 1e9:.4f} .. {last * 1e9:.4f} ns): the clocks did not run")
            at = e[:, None] + offsets[None, :]
            ref = np.interp(at, t_ref, slin_ref)
            d = np.interp(at, t, slin) - ref
            if not np.all(np.isfinite(d)):
                raise CharacteriseError(f"kick: a disturbance after {clock}'s edges is not finite")
            span = (t_ref >= first) & (t_ref <= last + offsets[-1])
            drift = float(np.ptp(np.concatenate((slin_ref[span], ref.ravel()))))
            worst_drift = max(worst_drift, drift)
            if drift > KICK_SETTLE_TOL:
                raise CharacteriseError(f"kick: the undisturbed slin moves {drift * 1e3:.2f} mV over the read window "
                                        f"of level {level}: not settled")
            low = th[level - 1] if level > 0 else -np.inf
            high = th[level] if level < 3 else np.inf
            if np.any(ref <= low) or np.any(ref >= high):
                raise CharacteriseError(f"kick: the undisturbed slin of level {level} lies at {float(ref.min()) * 1e3:.1f} "
                                        f".. {float(ref.max()) * 1e3:.1f} mV, outside its place among the thresholds "
                                        f"{', '.join(f'{x * 1e3:.1f}' for x in th)} mV")
            worst_pp = max(worst_pp, float(np.ptp(d)))
            sums[c, level] += d.sum(axis=0)
            counts[c, level] += e.size
    if np.any(counts == 0):
        c, s = (int(x) for x in np.argwhere(counts == 0)[0])
        raise CharacteriseError(f"kick: no read window of {('ck', 'ckb')[c]} holds level {s}")
    levels = sums / counts[:, :, None]
    shift = np.zeros((6, offsets.size))
    for k in range(6):
        c, j = divmod(k, 3)
        shift[k] = 0.5 * (levels[c, j] + levels[c, j + 1])
        fig[f"kick_k{k}_mid_mv"] = float(shift[k, mid]) * 1e3
    for c, clock in enumerate(("ck", "ckb")):
        for s in range(4):
            fig[f"kick_{clock}_level{s}_mid_mv"] = float(levels[c, s, mid]) * 1e3
    if not np.all(np.isfinite(shift)) or np.any(np.abs(shift) > KICK_MAX_V):
        raise CharacteriseError(f"kick: a shift that is not finite or beyond {KICK_MAX_V * 1e3:g} mV")
    fig["kick_disturbance_pp_mv"] = worst_pp * 1e3
    fig["kick_settle_mv"] = worst_drift * 1e3
    return {"shift_v": shift, "levels_v": levels}, fig


def slicer_kick(folder, header, netlist, vdd, levels_v, res_scale):
    """{'code', 'dt_s', 't0_s', 'shift_v', 'pad_v'} and figures: the parameter file's kick
    entry. levels_v: the DRAM pad's four held levels (V) at the nominal level codes, de-emphasis
    0 (the DC table's)."""
    levels_v = np.asarray(levels_v, float)
    if levels_v.shape != (4,) or not np.all(np.isfinite(levels_v)) or np.any(np.diff(levels_v) <= 0):
        raise CharacteriseError("kick: the pad's four levels must be finite and rise")
    runs = {}
    for clocked in (True, False):
        deck, data, vectors, tstop = kick_deck(folder, header, netlist, vdd, levels_v, res_scale, clocked)
        _run(deck, tstop, folder, deck.stem)
        runs[clocked] = spicerun.read_wrdata(data, vectors)
    t, w = runs[True]
    t_ref, w_ref = runs[False]
    value, fig = kick_from_runs(t, w, t_ref, w_ref["v(slin)"], vdd)
    step = float(KICK_OFFSETS[1] - KICK_OFFSETS[0])
    return {"code": KICK_CODE, "dt_s": step, "t0_s": float(KICK_OFFSETS[0]), "shift_v": value["shift_v"],
            "pad_v": levels_v}, fig
