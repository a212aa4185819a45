"""Part 6 of the characterisation for the model (model/characterise/): the slicer's aperture,
the parameter file's "slicer" entry.

  slicer  the aperture: the instant after its clock's 50 % crossing at which a threshold
          crossing of the input flips the decision (six slicers clocked by ckdrv as in the lane),
          and their decisions on inputs held 2 mV off the threshold as a check.

Cost at tt: 17.2 CPU-s (the main run 13.9, the probe 3.2) against 18.1 before, side by side at
one load (run CC21 of docs/runs.md, "Cheaper characterisation"): only the two cold operating
points are cheaper (OP_COLD, 272 against 338 iterations each), the waveforms the same to the
last digit. Not kept: the inputs as B sources of the time, without the PWL's breakpoints (2,570
time points against 3,612, but the aperture 0.18 ps later, CC14); a probe of 4 periods or a
step of 3 ps moved it 0.3 to 0.4 ps (C3K19, C3K22).
"""

import numpy as np

from ebbquad import pi_measure, spicerun, stimulus as st

from .common import CharacteriseError, EDGE, OP_COLD, WCK_PERIOD, _deck_head, _run


# ----------------------------------------------------------------------- part 6: the aperture
#
# Slicers clocked as in the lane: ckdrv (its inputs driven by a 4 GHz triangle of the PI's output
# level and swing behind the PI's 2 kohm loads), ck and ckb on their clock-net wires and three
# slicers each, at the three nominal thresholds. Each slicer has its own input: a source behind
# 25 ohm (the 50 ohm end and the line in parallel) into the pad's 200 fF and wire; its threshold
# a source at the nominal level behind 20 kohm into the selector's 500 fF hold (the ladder's
# Thevenin resistance and five pass devices). In cycle n each input crosses its threshold
# (+-APERTURE_SWING, 25 ps source edges) at s_n after its clock's expected 50 % crossing, rising
# for the slicers on ck and falling for those on ckb; the decision (q, read Q_READ after the
# edge) flips where s_n passes the sampling instant. Crossing times are read from the input
# nodes and the edges from ck and ckb at the slicers; a first short run finds the clocks' phase.
# Two last cycles hold the inputs APERTURE_CHECK_V above and below their thresholds.

APERTURE_SWING = 0.02         # V either side of the threshold
APERTURE_CHECK_V = 2e-3       # V: the held inputs of the decision check (the slicer's own
                              # kickback moves its threshold node by about 1 mV behind the
                              # selector's 20 kohm and 500 fF, benches/slicer_tran.sp)
APERTURE_OFFSETS = np.arange(-2, 28, 2.0) * 1e-12   # s after the clock's expected 50 % crossing
                              # (the input node crosses about 3.5 ps after its source's 50 % point)
APERTURE_STAGGER = 2e-12 / 3  # s: threshold k's offsets are moved by k times this (a finer mean)
APERTURE_START = 3            # WCK periods before the first swept cycle (after the .ic release)
APERTURE_PROBE = 6            # WCK periods of the run that finds the clocks' phase
APERTURE_TSTEP = 2e-12        # largest transient step
Q_READ = 200e-12              # s after the clock's edge: q is read (benches/slicer_tran.sp)
PI_OUT_MEAN = 0.506           # V, the PI's output mean at tt (analog/pi.sp), scaled with vdd
PI_OUT_SWING = 0.05           # V peak to peak a side (40 .. 65 mV over the codes)
THRESHOLD_RATIOS = (75 / 700, 150 / 700, 225 / 700)   # of vdd: the ladder's nominal thresholds
APERTURE_CLOCKS = (("ck", "rise"), ("ckb", "fall"))


def aperture_plan(offsets=APERTURE_OFFSETS, check=APERTURE_CHECK_V, start=APERTURE_START):
    """[(cycle, kind, value)]: kind 'cross' with the crossing's offset (s) from the expected clock
    edge, then two cycles of kind 'hold' with the input `check` above, then below its threshold
    (for a rising input; a falling one holds the opposite)."""
    plan = [(start + i, "cross", float(s)) for i, s in enumerate(offsets)]
    n = start + len(offsets)
    return plan + [(n, "hold", check), (n + 1, "hold", -check)]


def _aperture_input(plan, edge0, vth, swing, rising, stagger=0.0):
    """PWL points of a slicer input: for each planned cycle n (its clock edge expected at
    edge0 + n*250 ps) a crossing of vth at the planned offset (rising or falling), or a held
    level vth + value (rising) or vth - value (falling)."""
    lo, hi = (vth - swing, vth + swing) if rising else (vth + swing, vth - swing)
    pts = [(0.0, lo)]
    for n, kind, value in plan:
        t_e = edge0 + n * WCK_PERIOD
        level = pts[-1][1]
        back = t_e - 110e-12                   # back to the start level, after the last decision
        if kind == "hold":
            target = vth + (value if rising else -value)
            pts += [(back, level), (back + EDGE, target), (t_e + 100e-12, target)]
            continue
        if abs(level - lo) > 1e-12:
            pts += [(back, level), (back + EDGE, lo)]
        t_c = t_e + value + stagger - EDGE / 2   # the source's 50 % point at the planned offset
        pts += [(t_c, lo), (t_c + EDGE, hi), (t_e + 100e-12, hi)]
    return pts


def clock_lines(vdd):
    """The deck lines of ck and ckb as the lane has them (see the part's comment): ckdrv on the
    supply vdd_wck, its inputs a 4 GHz triangle of the PI's output level and swing behind the
    PI's 2 kohm loads, inp rising over the first half period from t = 0; ck and ckb on their
    clock-net wires. The kickback part (kick.py) clocks its slicers with the same lines."""
    out = []
    mean = PI_OUT_MEAN * vdd / 0.7
    for port, high in (("inp", True), ("inn", False)):
        v0, v1 = mean - PI_OUT_SWING / 2, mean + PI_OUT_SWING / 2
        if not high:
            v0, v1 = v1, v0
        out.append(f"Vs_{port} s_{port} 0 PULSE({v0:.6g} {v1:.6g} 0 {WCK_PERIOD / 2 * 1e12:g}p "
                   f"{WCK_PERIOD / 2 * 1e12:g}p 0 {WCK_PERIOD * 1e12:g}p)")
        out.append(f"Rs_{port} s_{port} pio_{port} {{2000*res_scale}}")
        out.append(f"Cw_pio_{port} pio_{port} 0 {{wire_clk*cap_scale*wire_wck_scale}}")
    return out + ["Xckd pio_inp pio_inn ck ckb vdd_wck 0 ckdrv",
                  "Cw_ck ck 0 {wire_clk*cap_scale}", "Cw_ckb ckb 0 {wire_clk*cap_scale}"]


def aperture_deck(folder, header, netlist, vdd, plan, edges0, name="aperture", tstop=None, q_loads=False):
    """edges0: {'ck': s, 'ckb': s}, the clocks' expected 50 % phase; tstop: the run's end (default
    Q_READ after the last planned cycle's expected edge, and 10 ps); q_loads: kit-cell inputs on
    q and qb as in the lane, left out by default: at tt, with and without them, the six apertures
    agreed within 0.001 ps (the latch behind the StrongARM does not reach back to its sampling).
    Returns (deck, data, vectors, tstop)."""
    if tstop is None:
        tstop = max(edges0.values()) + plan[-1][0] * WCK_PERIOD + Q_READ + 10e-12
    out = _deck_head("slicer aperture", header, netlist)
    out += ["Vdd_wck vdd_wck 0 {vdd}", "Vdd_rx vdd_rx 0 {vdd}", "Vdd_b vdd_b 0 {vdd}"]
    out += clock_lines(vdd)
    vectors = ["v(ck)", "v(ckb)"]
    k = 0
    for clock, direction in APERTURE_CLOCKS:
        for j, ratio in enumerate(THRESHOLD_RATIOS):
            vth = ratio * vdd
            pts = _aperture_input(plan, edges0[clock], vth, APERTURE_SWING, direction == "rise",
                                  j * APERTURE_STAGGER)
            out.append(f"Vin{k} s_in{k} 0 {st.pwl_text(pts)}")
            out += [f"Rin{k} s_in{k} in{k} 25", f"Cpad{k} in{k} 0 {{200f*cap_scale}}",
                    f"Cw_in{k} in{k} 0 {{wire_local*cap_scale}}",
                    f"Vth{k} s_th{k} 0 {vth:.6g}", f"Rth{k} s_th{k} th{k} {{20k*res_scale}}",
                    f"Chold{k} th{k} 0 {{500f*cap_scale}}", f"Cw_th{k} th{k} 0 {{wire_local*cap_scale}}",
                    f"Xsl{k} in{k} th{k} {clock} q{k} qb{k} vdd_rx 0 slicer"]
            if q_loads:
                out += [f"Xbq{k} 0 vdd_b q{k} yq{k} BUFx2_ASAP7_75t_R",
                        f"Xbqb{k} 0 vdd_b qb{k} yqb{k} BUFx2_ASAP7_75t_R"]
            vectors += [f"v(in{k})", f"v(th{k})", f"v(q{k})"]
            k += 1
    out += [".ic v(ck)=0 v(ckb)={vdd}", ".options klu", OP_COLD, ".save " + " ".join(vectors), ".control",
            f"tran 1p {tstop * 1e12:.4f}p 0 {APERTURE_TSTEP * 1e12:g}p", "rusage tranpoints traniter totiter trantime",
            "set wr_vecnames", f"wrdata {name}.txt " + " ".join(vectors), ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(out) + "\n")
    return deck, folder / f"{name}.txt", vectors, tstop


def flip_time(offsets, decisions, first):
    """The offset (s) at which a decision sequence flips from `first` to its opposite, halfway
    between the last offset with `first` and the first without. offsets must rise strictly;
    decisions are 0/1. Raises CharacteriseError when they never flip, flip back, or start
    with the other value (the sweep does not bracket the sampling instant)."""
    s = np.asarray(offsets, float)
    q = np.asarray(decisions)
    if s.ndim != 1 or s.shape != q.shape or s.size < 2 or np.any(np.diff(s) <= 0):
        raise CharacteriseError("aperture: offsets must rise strictly and match the decisions")
    if not np.all((q == 0) | (q == 1)):
        raise CharacteriseError("aperture: decisions must be 0 or 1")
    if q[0] != first or q[-1] == first:
        raise CharacteriseError(f"aperture: the decisions run {q[0]} .. {q[-1]}, not {first} .. {1 - first}: "
                                "the sweep does not bracket the sampling instant")
    flips = np.flatnonzero(np.diff(q) != 0)
    if flips.size != 1:
        raise CharacteriseError(f"aperture: the decision flips {flips.size} times over the sweep, not once")
    k = int(flips[0])
    return 0.5 * (s[k] + s[k + 1])


def clock_phase(t, v, vdd, after):
    """The phase (s, in [0, 250 ps)) of a clock's rising 50 % crossings after `after` (their
    median); CharacteriseError with fewer than two."""
    e = pi_measure.crossings(t, v, vdd / 2, True, "clock")
    e = e[e > after]
    if e.size < 2:
        raise CharacteriseError("aperture: fewer than two rising edges of the clock")
    return float(np.median(e % WCK_PERIOD))


def probe_phases(folder, header, netlist, vdd, name, q_loads=False):
    """{'ck': s, 'ckb': s}: the clocks' rising 50 % phases (clock_phase) from a short run of the
    aperture deck (APERTURE_PROBE periods, the inputs at rest 20 mV off their thresholds)."""
    probe = [(APERTURE_PROBE - 1, "hold", -APERTURE_SWING)]
    deck, data, vectors, tstop = aperture_deck(folder, header, netlist, vdd, probe, {"ck": 0.0, "ckb": 0.0},
                                               name, (APERTURE_PROBE + 1) * WCK_PERIOD, q_loads)
    _run(deck, tstop, folder, deck.stem)
    t, w = spicerun.read_wrdata(data, vectors)
    return {clock: clock_phase(t, w[f"v({clock})"], vdd, (APERTURE_PROBE - 2.5) * WCK_PERIOD)
            for clock, _ in APERTURE_CLOCKS}


def slicer_aperture(folder, header, netlist, vdd, q_loads=False):
    """{'aperture_s'} and figures: the mean over the six slicers (three thresholds, ck rising and
    ckb falling crossings) of the offset of the input's threshold crossing from its clock's 50 %
    crossing at which the decision flips."""
    edges0 = probe_phases(folder, header, netlist, vdd, "aperture_probe", q_loads)
    plan = aperture_plan()
    deck, data, vectors, tstop = aperture_deck(folder, header, netlist, vdd, plan, edges0, q_loads=q_loads)
    _run(deck, tstop, folder, deck.stem)
    t, w = spicerun.read_wrdata(data, vectors)
    return aperture_from_run(t, w, vdd, plan, edges0)


def aperture_from_run(t, w, vdd, plan, edges0):
    """slicer_aperture's result from the aperture deck's waveforms: t (s), w {vector: V} (ck, ckb
    and each slicer's in, th and q), the plan and the clocks' expected phases edges0 that the
    deck was written with."""
    fig, apertures = {}, []
    names = ("low", "mid", "high")
    k = 0
    for clock, direction in APERTURE_CLOCKS:
        edges = pi_measure.crossings(t, w[f"v({clock})"], vdd / 2, True, clock)
        for name in names:
            vin, vth, q = w[f"v(in{k})"], w[f"v(th{k})"], w[f"v(q{k})"]
            offs, dec = [], []
            for n, kind, value in plan:
                t_e = edges0[clock] + n * WCK_PERIOD
                near = edges[np.abs(edges - t_e) < WCK_PERIOD / 4]
                if near.size != 1:
                    raise CharacteriseError(f"aperture: cycle {n} has {near.size} {clock} edges near {t_e * 1e9:.4f} ns")
                edge = float(near[0])
                decision = int(np.interp(edge + Q_READ, t, q) > vdd / 2)
                if kind == "hold":
                    held = value if direction == "rise" else -value
                    if decision != int(held > 0):
                        raise CharacteriseError(f"aperture: slicer {k} decided {decision} with its input held "
                                                f"{held * 1e3:+.1f} mV from its threshold")
                    continue
                sel = (t > edge - 60e-12) & (t < edge + 60e-12)
                tc = pi_measure.crossings(t[sel], (vin - vth)[sel], 0.0, direction == "rise", f"in{k}")
                if tc.size != 1:
                    raise CharacteriseError(f"aperture: slicer {k} cycle {n}: {tc.size} threshold crossings "
                                            "within 60 ps of its clock edge, not one")
                offs.append(float(tc[0] - edge))
                dec.append(decision)
            order = np.argsort(offs)
            # crossing before the sampling instant: the input is past its threshold when sampled
            first = 1 if direction == "rise" else 0
            ap = flip_time(np.array(offs)[order], np.array(dec)[order], first)
            fig[f"aperture_{clock}_{name}_ps"] = ap * 1e12
            apertures.append(ap)
            k += 1
    fig["aperture_spread_ps"] = (max(apertures) - min(apertures)) * 1e12
    fig["aperture_check_mv"] = APERTURE_CHECK_V * 1e3
    return {"aperture_s": float(np.mean(apertures))}, fig
