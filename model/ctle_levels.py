"""The receive equaliser's step at each pad level: the ctle part's level steps (model.rx.RxStage).

The ctle part of the characterisation (model/characterise, "part 8: the CTLE") fits one
normalised step a peaking code from a 60 mV step up and back down in the middle of the pad's
range. The transistor ctle's response depends on the pad's level (at ss, code 3, before the
ctle's redesign: -3 dB bandwidth 9.2 / 15.2 / 16.7 GHz and 10-90 % rise 31 / 18 / 17 ps at a
pad of 0 / 150 / 300 mV, AC about the pad's DC level), so this module adds the step at a low and
a high pad level, fitted the same way, and the parameter file holds three level steps a code:
the low one, the ctle part's own (the middle) and the high one (docs/logic_model.md, "The model").

The deck (level_deck), one a peaking code: the ctle cell driven as the ctle part drives it (a
source behind the line's 50 ohm into the DRAM pad and its 200 fF, then the DRAM end of
characterise._rx_end: rx's 50 ohm, the wire loads, six slicer inputs held in reset), the code
pins' sources set to the code's bits, nodesets at the code's own operating point (the ctle
part's ctle_code_nodes, which this module does not run again); two transients, one a level
(LEVELS), each from the operating point at the pad's 150 mV, where the equaliser's level loop
settles as at the data's mean (analog/ctle.sp, Topology; at the level's own operating point the
loop would have followed the static level and moved the main sink): the level's source (in series
with the edges' PWL, both set between the transients by ngspice's alter) moves to the level's
EMF at 0.1 ns and holds it, and from LEVEL_SETTLE_S on, the level's own time 0, an edge of
LEVEL_EDGE_S up by 40 mV of EMF at LEVEL_T_RISE and back 450 ps later, to 0.95 ns. The EMFs are
fixed, as the ctle part's are: the pad at 0 .. 20 mV and 250 .. 270 mV at res_scale 1 (0 .. 22
and 273 .. 295 mV at ss's 1.2, 0 .. 18 and 222 .. 240 mV at ff's 0.8). Small steps under slow
edges: the level's small-signal response, under edges near the lane's (the DRAM pad's step
takes 255 ps from 20 to 80 % at ss); 40 mV steps under 25 ps edges were not small signals at
the bottom (docs/runs.md, "The receive stage at each level (2026-12-20)").

The fit (level_step, fit_directional): the stage's rise step (out of the level) and its fall
step (back into it) together, from the one window (characterise.stage_matrix's form of each
edge, normalised by the static curve's chord between the step's two pad levels, least squares
with each step's second differences weighted and its first sample held at 0), each over the
370 ps of its edge's data past the edge's end and held at its last value in the fit. Past that
the level's step is the middle step's (the ctle part's, fitted over 0.9 ns) plus their
difference there, tapered linearly to 0 over LEVEL_TAPER_S (splice): the slow tail of the stage
(its zero and shelf) is taken as the middle level's, so that short windows suffice (the cost
below). A level's step that has not settled (its last fitted value more than LEVEL_TAIL_TOL
from the middle step's) or that crosses 0.5 before LEVEL_T50_MIN of the middle step's 50 %
point (its start left undetermined by the run) fails.

Cost: two transients of 2.95 ns a code (0.95 ns before the settling from the pad's 150 mV:
19.9 .. 24.1 CPU-s for the four codes at ss at a load of 16 to 21, docs/runs.md, "The receive
stage at each level (2026-12-20)"); about 11 CPU-s a code at tt with the settling (run CH8 of
docs/runs.md, "The receive equaliser's level loop (2026-12-22)").

Units: s, V. Failures raise characterise.CharacteriseError naming the code and the level.
"""

from pathlib import Path

import numpy as np

from model.characterise.common import CharacteriseError, _deck_head, _nodeset_lines, _run
from model.characterise.rx_end import _rx_end, _rx_end_nodes, netlist_ports
# what the ctle part (model/characterise/ctle.py) and this module share: the stage fit's
# matrix, its smoothing weight, one BLAS thread (this module does not import ctle.py)
from model.characterise.stage_fit import CTLE_SMOOTH, _OneBlasThread, stage_matrix_dense
from ebbquad.ctle_measure import HELD_REF_V
from model.tx import Step

# The levels below and above the ctle part's middle step: (name, EMF held (V), EMF of the step's
# top (V), the falling edge's start (s), the transient's end (s, one for all: spicerun checks
# every data file against one end time)). Each gets a rise step and a fall step of its own.
LEVELS = (("low", 0.0, 0.04, 0.50e-9, 0.95e-9), ("high", 0.50, 0.54, 0.50e-9, 0.95e-9))
LEVEL_EDGE_S = 80e-12         # s, 0-100 %: the source's edges
LEVEL_T_RISE = 0.05e-9        # s: the rising edge starts
LEVEL_PRE = 0.04e-9           # s of the fit window before the first edge starts
LEVEL_FIT_S = 0.4e-9          # s: splice's default length of the fitted part
LEVEL_TAPER_S = 0.2e-9        # s over which a level's difference from the middle step goes to 0
LEVEL_TSTEP = 2e-12           # largest transient step (the ctle part's CTLE_TSTEP)
LEVEL_SETTLE_S = 2.0e-9       # s from the operating point at the pad's 150 mV (the level loop
                              # settled there, as at the data's mean) to the level's own time 0:
                              # the source moves to the level over LEVEL_MOVE_S from 0.1 ns and
                              # holds it; each transient's times below are from then on
LEVEL_MOVE_S = 20e-12         # s: that move's edge
LEVEL_REST_TOL = 2e-4         # V: the pad's and slin's movement allowed before the first edge
LEVEL_TAIL_TOL = 0.08         # a level's step where its fit ends against the middle step's there (the
                              # largest in runs ML2, ML4, ML6, ML7 refitted: 0.044, ss, code 0, low rise;
                              # 0.05 refused ff's code 3 at 0.053)
LEVEL_T50_MIN = 0.5           # a level's step must cross 0.5 no earlier than this share of the middle's
LEVEL_NAMES = tuple(level[0] for level in LEVELS)


def level_deck(folder, header, netlist, vdd, code, nodes, name="ctle_levels"):
    """The deck of one peaking code's level steps: (deck, {level: data file}, vectors, {level:
    its transient's end (s)}, the last end).

    nodes: {node: V}, the code's operating point (characterise.ctle_code_nodes), set as
    nodesets over the slicers' own (characterise._rx_end_nodes)."""
    from ebbquad import codes, stimulus as st
    folder = Path(folder)
    ports = [p.lower() for p in netlist_ports(netlist, "ctle")]
    if not all(p in ports for p in ("pk0", "pk1")):
        raise CharacteriseError("ctle levels: the cell has no peaking pins pk0, pk1")
    edge = LEVEL_EDGE_S * 1e12
    a = LEVELS[0][2] - LEVELS[0][1]
    out = _deck_head(f"receive CTLE: the step at each pad level, peaking code {code}", header, netlist)
    out += ["* the line's 50 ohm into the DRAM pad and its 200 fF; the level's source in series with",
            "* the edges' source (both PWLs set by alter for each level); then the DRAM end as rx has it",
            f"Vs_lvl s_lvl 0 DC {LEVELS[0][1]:g} PWL(0 {LEVELS[0][1]:g} 1n {LEVELS[0][1]:g})"]
    t_s = LEVEL_SETTLE_S * 1e12
    t_r = LEVEL_T_RISE * 1e12 + t_s
    # the edges' PWL is set for each level's transient by alter (each its own fall time)
    out += [f"Vs_pad s_pad s_lvl DC 0 PWL(0 0 {t_r:g}p 0 {t_r + edge:g}p {a:g} "
            f"{LEVELS[0][3] * 1e12 + t_s:g}p {a:g} {LEVELS[0][3] * 1e12 + t_s + edge:g}p 0)",
            "Rs_pad s_pad pad 50", "Cpad pad 0 {200f*cap_scale}"]
    _rx_end(out, netlist, pad="pad")
    out += _nodeset_lines({**_rx_end_nodes(vdd), **(nodes or {})})
    bits = codes.peaking_bits(code)
    vectors = ["v(pad)", "v(slin)"]
    # the source's EMF a volt at the pad (the corner's res_scale), for the start at the pad's 150 mV
    out += [".csparam ctle_src_per_pad={1+1/res_scale}",
            ".control", f"* peaking code {code}: pk0 {bits[0]}, pk1 {bits[1]}",
            f"alter vpk0 dc = {vdd * bits[0]:g}", f"alter vpk1 dc = {vdd * bits[1]:g}",
            f"let ctle_e_ref = {HELD_REF_V:g}*ctle_src_per_pad"]
    data, stops = {}, {}
    move = 100.0, 100.0 + LEVEL_MOVE_S * 1e12
    for level, emf, emf_top, t_fall, stop in LEVELS:
        data[level], stops[level] = folder / f"{name}_k{code}_{level}.txt", stop + LEVEL_SETTLE_S
        a = emf_top - emf
        t_f = t_fall * 1e12 + t_s
        pwl = f"[ 0 0 {t_r:g}p 0 {t_r + edge:g}p {a:g} {t_f:g}p {a:g} {t_f + edge:g}p 0 ]"
        out += [f"* level {level}: from the pad's {HELD_REF_V * 1e3:g} mV to the source at {emf:g} V, held; then "
                f"{emf_top:g} V and back",
                # the source's DC value at the pad's 150 mV too, so that the operating point is
                # there whichever of the two ngspice takes
                "alter vs_lvl dc = ctle_e_ref",
                f"alter @vs_lvl[pwl] = [ 0 $&ctle_e_ref {move[0]:g}p $&ctle_e_ref {move[1]:g}p {emf:g} ]",
                f"alter @vs_pad[pwl] = {pwl}",
                f"tran 1p {stops[level] * 1e12:g}p 0 {LEVEL_TSTEP * 1e12:g}p",
                "rusage tranpoints traniter totiter trantime",
                "set wr_vecnames", f"wrdata {data[level].name} " + " ".join(vectors)]
    out += [".endc", ".end"]
    deck = folder / f"{name}_k{code}.sp"
    deck.write_text("\n".join(out) + "\n")
    return deck, data, vectors, stops, max(stops.values())


def splice(fitted, middle, dt, fit_s=LEVEL_FIT_S, taper_s=LEVEL_TAPER_S):
    """The level's whole step on the middle step's grid (dt, as many samples as `middle`): the
    fitted samples up to fit_s, then the middle step plus their difference at fit_s, tapered
    linearly to 0 over taper_s. Raises ValueError when the fit is shorter than fit_s or the
    middle step no longer than fit_s + taper_s."""
    fitted, middle = np.asarray(fitted, float), np.asarray(middle, float)
    k = int(round(fit_s / dt))
    taper = int(round(taper_s / dt))
    if fitted.size <= k or middle.size <= k + taper:
        raise ValueError("splice: the fitted step must reach fit_s and the middle one fit_s + taper_s")
    out = middle.copy()
    out[:k + 1] = fitted[:k + 1]
    gap = fitted[k] - middle[k]
    j = np.arange(1, taper + 1)
    out[k + 1:k + 1 + taper] += gap * (1.0 - j / taper)
    return out


EDGE_REF_S = 25e-12            # s: the ctle part's source edge (stimulus.EDGE), for the smoothing
LEVEL_SMOOTH_GAIN = 16.0       # the fit's smoothing against the ctle part's (level_step)
START_WEIGHT = 1e3             # the weight of each step's first sample held at 0 in the fit


def fit_directional(x_rise, x_fall, y, n_rise, n_fall, smooth_weight):
    """The rise step (n_rise samples) and the fall step (n_fall) of one stage from one window:
    y = A(x_rise) r - A(x_fall) f (characterise.stage_matrix's form, each step held at its last
    sample beyond it), x_rise the pad's rise normalised 0 -> 1 (held at 1 after it), x_fall its
    fall back normalised 0 -> 1 (0 before it), y the output normalised by the same chord; least
    squares plus the ctle part's smoothing of each step's second differences. Returns (r, f,
    the fit's y)."""
    x_rise, x_fall, y = (np.asarray(v, float) for v in (x_rise, x_fall, y))
    a = np.hstack((stage_matrix_dense(x_rise, n_rise), -stage_matrix_dense(x_fall, n_fall)))
    blocks = []
    for x, n in ((x_rise, n_rise), (x_fall, n_fall)):
        weight = smooth_weight
        d2 = np.zeros((n - 2, n))
        i = np.arange(n - 2)
        d2[i, i], d2[i, i + 1], d2[i, i + 2] = 1.0, -2.0, 1.0
        blocks.append(weight * d2)
    reg = np.zeros((sum(b.shape[0] for b in blocks) + 2, n_rise + n_fall))
    reg[:blocks[0].shape[0], :n_rise] = blocks[0]
    reg[blocks[0].shape[0]:-2, n_rise:] = blocks[1]
    # each step starts at 0 (no response at the instant of its input's increment): without it
    # the first sample of a step under a slow edge is left to the noise (0.35 and -0.62 at ss)
    reg[-2, 0] = reg[-1, n_rise] = START_WEIGHT
    with _OneBlasThread():
        sol = np.linalg.solve(a.T @ a + reg.T @ reg, a.T @ y)
    return sol[:n_rise], sol[n_rise:], a @ sol


def _step_figures(fig, prefix, whole, dt):
    fig[f"{prefix}peak"] = float(whole.max())
    above = np.flatnonzero(whole >= 0.5)
    if above.size == 0 or above[0] == 0:
        return False
    j = int(above[0])
    fig[f"{prefix}t50_ps"] = (j - 1 + (0.5 - whole[j - 1]) / (whole[j] - whole[j - 1])) * dt * 1e12
    return True


def level_step(curve, t, pad, slin, middle, t_fall, stop, what="ctle levels"):
    """One level's entry and figures from its transient (t, v(pad), v(slin)) whose edge up
    starts at LEVEL_T_RISE and whose edge back starts at t_fall, to its end `stop`; curve: the
    static curve (in_v, out_v) of the ctle part; middle: the ctle part's entry of the code (its
    step, dt_s, t0_s). Returns ({'pad_v', 'step_from_v', 'step_to_v', 'dt_s', 't0_s',
    'rise', 'fall'}, figures): pad_v the level's own pad voltage (the lower of the step's two,
    the level that the rise leaves and the fall comes back to); rise, fall its normalised
    steps on the middle step's grid, as many samples (equal unless directional)."""
    in_v, out_v = (np.asarray(x, float) for x in curve)
    t, pad, slin = (np.asarray(x, float) for x in (t, pad, slin))
    dt = float(middle["dt_s"])
    mid = np.asarray(middle["step"], float)
    fig = {}
    before = t < LEVEL_T_RISE
    if np.count_nonzero(before) < 2:
        raise CharacteriseError(f"{what}: the run holds no time before its first edge")
    for name, v in (("pad", pad), ("slin", slin)):
        drift = float(np.ptp(v[before]))
        fig[f"rest_{name}_mv"] = drift * 1e3
        if drift > LEVEL_REST_TOL:
            raise CharacteriseError(f"{what}: {name} moved {drift * 1e3:.3f} mV before the step: not at rest")
    low, high = (float(np.interp(x, t, pad)) for x in (LEVEL_T_RISE, t_fall))
    if low < in_v[0] or high > in_v[-1] or not high > low:
        raise CharacteriseError(f"{what}: the step's pad levels {low * 1e3:.1f} .. {high * 1e3:.1f} mV do not "
                                f"rise inside the static curve's {in_v[0] * 1e3:.1f} .. {in_v[-1] * 1e3:.1f} mV")
    f_low, f_high = (float(np.interp(v, in_v, out_v)) for v in (low, high))
    if abs(f_high - f_low) < 1e-3:
        raise CharacteriseError(f"{what}: the static curve moves {(f_high - f_low) * 1e3:.3f} mV between the "
                                "step's levels")
    fig["from_mv"], fig["to_mv"] = low * 1e3, high * 1e3
    fig["gain_v_per_v"] = (f_high - f_low) / (high - low)
    count = int(round((stop - LEVEL_T_RISE + LEVEL_PRE) / dt))
    grid = LEVEL_T_RISE - LEVEL_PRE + dt * np.arange(count)
    if grid[-1] > t[-1] * (1 + 1e-9):
        raise CharacteriseError(f"{what}: the run ends before the fit's window")
    start = float(np.interp(LEVEL_T_RISE, t, slin))
    x = (np.interp(grid, t, pad) - low) / (high - low)
    y = (np.interp(grid, t, slin) - start) / (f_high - f_low)
    # the rise's step over its edge's share of the window, the fall's over the rest
    fall_at = int(round((t_fall - grid[0]) / dt))
    x_rise = np.where(np.arange(count) < fall_at, x, 1.0)
    x_fall = np.where(np.arange(count) < fall_at, 0.0, 1.0 - x)
    # each step as long as its edge's data reach past the edge's end (the rest is the middle's)
    ramp = int(round(LEVEL_EDGE_S / dt))
    n_rise = fall_at - int(round(LEVEL_PRE / dt)) - ramp
    n_fall = count - fall_at - ramp
    # the smoothing: LEVEL_SMOOTH_GAIN times the ctle part's under its 25 ps edges (CTLE_SMOOTH
    # times the largest input increment a sample, 1/25 of the step). Under these slower edges the
    # steps' first picoseconds are barely determined: scaled by their own increments (3.2-fold
    # less) a fall step went through 0.5 at 0.8 ps (ss, code 3); at the ctle part's weight the low
    # level's fall at tt, codes 2 and 3, and at ff, code 3, rang through 0.5 within 2 ps (runs
    # ML4, ML6, ML7); 4 times it left ff's; 16 and 64 times gave every 50 % point at every corner
    # within 0.6 ps of each other, the fits' residuals 0.06 mV rms at most
    weight = LEVEL_SMOOTH_GAIN * CTLE_SMOOTH * dt / EDGE_REF_S
    r, f, fitted = fit_directional(x_rise, x_fall, y, n_rise, n_fall, weight)
    steps = {}
    for edge, s in (("rise", r), ("fall", f)):
        k = s.size - 1
        fig[f"{edge}_tail_vs_middle"] = float(s[k] - mid[k])
        if abs(s[k] - mid[k]) > LEVEL_TAIL_TOL:
            raise CharacteriseError(f"{what}: the fitted {edge} step at {k * dt * 1e12:g} ps is {s[k]:.4f}, "
                                    f"{s[k] - mid[k]:+.4f} from the middle step's: not settled in the run")
        steps[edge] = splice(s, mid, dt, fit_s=k * dt)
    r = (fitted - y) * abs(f_high - f_low)
    residuals = []
    for edge, part in (("rise", grid < t_fall), ("fall", grid >= t_fall)):
        fig[f"fit_{edge}_max_mv"] = float(np.max(np.abs(r[part]))) * 1e3
        residuals.append(r[part])
    fig["fit_rms_mv"] = float(np.sqrt(np.mean(np.concatenate(residuals) ** 2))) * 1e3
    t50_mid = Step(dt, 0.0, mid).crossing(0.5) * 1e12
    for edge in ("rise", "fall"):
        if not _step_figures(fig, f"{edge}_", steps[edge], dt):
            raise CharacteriseError(f"{what}: the fitted {edge} step does not rise through 0.5 from below")
        if fig[f"{edge}_t50_ps"] < LEVEL_T50_MIN * t50_mid:
            raise CharacteriseError(f"{what}: the fitted {edge} step crosses 0.5 at {fig[f'{edge}_t50_ps']:.2f} ps, "
                                    f"before {LEVEL_T50_MIN:g} of the middle step's {t50_mid:.1f} ps: "
                                       "its start is not determined by the run")
    entry = {"pad_v": 0.5 * (low + high), "step_from_v": low, "step_to_v": high,
             "dt_s": dt, "t0_s": float(middle.get("t0_s", 0.0)), "rise": steps["rise"], "fall": steps["fall"]}
    return entry, fig


def level_window(t, pad, slin):
    """(t, pad, slin) of a level's transient from the level's own time 0 on (LEVEL_SETTLE_S after
    its start at the pad's 150 mV), t counted from there."""
    t, pad, slin = (np.asarray(x, float) for x in (t, pad, slin))
    keep = t >= LEVEL_SETTLE_S
    return t[keep] - LEVEL_SETTLE_S, pad[keep], slin[keep]


def middle_level(entry):
    """The ctle part's own step of a code as its middle level's entry (one step both ways, the
    level its lower pad voltage)."""
    low, high = float(entry["step_from_v"]), float(entry["step_to_v"])
    step = np.asarray(entry["step"], float)
    return {"pad_v": 0.5 * (low + high), "step_from_v": low, "step_to_v": high, "dt_s": float(entry["dt_s"]),
            "t0_s": float(entry["t0_s"]), "rise": step, "fall": step.copy()}


def level_stage(folder, header, netlist, vdd, nodes, curve, entries, run=None):
    """The level steps of every peaking code: ({code: [low, middle, high] entries}, figures).

    nodes: {code: {node: V}} (characterise.ctle_code_nodes); curve: the static curve (in_v,
    out_v); entries: the ctle part's entries, one a code ('code', 'step', 'dt_s', 't0_s',
    'step_from_v', 'step_to_v'). One deck a code (level_deck), run through `run` (deck, tstop,
    folder, name), the ctle part's runner (characterise's _run, ebbquad.spicerun; the default);
    its figures are named ctle_kK_level_LEVEL_* for code K."""
    run = _run if run is None else run
    from ebbquad import spicerun
    folder = Path(folder)
    out, fig = {}, {}
    for entry in entries:
        code = int(entry["code"])
        deck, data, vectors, stops, tstop = level_deck(folder, header, netlist, vdd, code, nodes.get(code))
        run(deck, tstop, folder, deck.stem)
        found = {}
        for level, _, _, t_fall, stop in LEVELS:
            t, w = spicerun.read_wrdata(data[level], vectors)
            if t[-1] < stops[level] * (1 - 1e-6):
                raise CharacteriseError(f"ctle levels: code {code}, level {level}: the transient ends at "
                                        f"{t[-1] * 1e12:.1f} ps, before {stops[level] * 1e12:g} ps")
            t, pad, slin = level_window(t, w["v(pad)"], w["v(slin)"])
            found[level], figs = level_step(curve, t, pad, slin, entry, t_fall, stop,
                                            f"ctle levels: code {code}, level {level}")
            fig.update({f"ctle_k{code}_level_{level}_{n}": v for n, v in figs.items()})
        levels = [found["low"], middle_level(entry), found["high"]]
        pads = [e["pad_v"] for e in levels]
        if not pads[0] < pads[1] < pads[2]:
            raise CharacteriseError(f"ctle levels: code {code}: the levels' pads {[round(p * 1e3, 1) for p in pads]} "
                                    "mV do not rise low, middle, high")
        out[code] = levels
    return out, fig


def levels_json(levels, rounded):
    """The parameter file's 'levels' list of one code (rounded: characterise._rounded)."""
    return [{"pad_v": rounded(e["pad_v"], 6), "step_from_v": rounded(e["step_from_v"], 6),
             "step_to_v": rounded(e["step_to_v"], 6), "dt_s": e["dt_s"], "t0_s": e["t0_s"],
             "rise": rounded(e["rise"], 5), "fall": rounded(e["fall"], 5)} for e in levels]
