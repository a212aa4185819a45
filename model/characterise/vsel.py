"""Part 7 of the characterisation for the model (model/characterise/): the selector's
settling, the parameter file's "vsel" entry.

  vsel    the settling time constant of a threshold after a code change of four codes (ladder,
          selector and its 500 fF hold), fitted per window and direction; the largest is kept.

Cost at tt: 2.8 CPU-s against 3.5 before, side by side at one load (run CC21 of docs/runs.md,
"Cheaper characterisation"): the cold operating point skips its failed direct Newton attempt
(OP_COLD: 33 against 134 iterations); the six time constants moved by at most 2e-5 ns, the
kept one (22.859 ns) not at the parameter file's digits. Not kept: a largest step of 1 ns
(0.75 ns), 0.5 to 0.6 CPU-s less, the kept time constant 0.005 ns lower (CC13).
"""

import numpy as np

from ebbquad import codes, spicerun, stimulus as st

from .common import CLOCK_R, CharacteriseError, EDGE, OP_COLD, _deck_head, _run
from .ladder_taps import _ladder_lines, _window


# ------------------------------------------------------------------- part 7: selector settling
#
# The ladder and three selectors (one a window), each vth on its wire load (a slicer's input
# gate, 16 fins, adds about 1 fF to the 500 fF hold, and is left out), their code bits from
# 0..vdd trapezoids of 25 ps edges behind 100 ohm: code VSEL_FROM, then VSEL_TO at VSEL_T1, then
# back at VSEL_T2. Each change is fitted with
# v(t) = v_end + a*exp(-(t - t_change)/tau) from where it has done VSEL_FIT_FROM of its move to
# where it has VSEL_FIT_TO left; the largest tau of the six is kept.

VSEL_FROM, VSEL_TO = 16, 20   # one bit (c2) changes: four codes, 10.3 mV
VSEL_T1, VSEL_T2, VSEL_STOP = 1e-9, 76e-9, 151e-9
VSEL_FIT_FROM, VSEL_FIT_TO = 0.2, 0.01
VSEL_TSTEP = 0.5e-9


def vsel_deck(folder, header, netlist, vdd, name="vsel_settle"):
    out = _deck_head("selector settling", header, netlist)
    out += ["Vdd_rx vdd_rx 0 {vdd}"]
    out += _ladder_lines()
    a, b = codes.threshold_bits(VSEL_FROM), codes.threshold_bits(VSEL_TO)
    for j in range(codes.THRESHOLD_BITS):
        pts = [(0.0, vdd * a[j])]
        if a[j] != b[j]:
            pts += [(VSEL_T1 - EDGE / 2, vdd * a[j]), (VSEL_T1 + EDGE / 2, vdd * b[j]),
                    (VSEL_T2 - EDGE / 2, vdd * b[j]), (VSEL_T2 + EDGE / 2, vdd * a[j])]
        out.append(f"Vc{j} s_c{j} 0 {st.pwl_text(pts)}")
        out.append(f"Rc{j} s_c{j} c{j} {CLOCK_R:g}")
    bits = " ".join(f"c{j}" for j in range(codes.THRESHOLD_BITS))
    for k in range(3):
        out += [f"Xsel{k} {bits} {_window(k)} vth{k} vdd_rx 0 vsel",
                f"Cw_vth{k} vth{k} 0 {{wire_local*cap_scale}}"]
    vectors = [f"v(vth{k})" for k in range(3)]
    out += [".save " + " ".join(vectors), OP_COLD, ".control",
            f"tran 10p {VSEL_STOP * 1e12:.1f}p 0 {VSEL_TSTEP * 1e12:g}p", "rusage tranpoints traniter totiter trantime",
            "set wr_vecnames", f"wrdata {name}.txt " + " ".join(vectors), ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(out) + "\n")
    return deck, folder / f"{name}.txt", vectors, VSEL_STOP


def fit_settling(t, v, t_change, t_end, fit_from=VSEL_FIT_FROM, fit_to=VSEL_FIT_TO):
    """tau (s) of a first-order settling after a change at t_change, from data up to t_end.

    v(t) = v_end + a*exp(-(t - t_change)/tau) is fitted (scipy's curve_fit, v_end free) over the
    span where the move done exceeds fit_from of the whole and the part left exceeds fit_to, the
    whole move taken to the mean of the span's last tenth (which sets only the span). Raises
    CharacteriseError on a change too small to fit (under 1 mV), a span of fewer than 10
    points, or a fit that fails or gives a tau outside (0, t_end - t_change).
    """
    from scipy.optimize import curve_fit
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise CharacteriseError("settling: t must rise strictly and match finite v")
    if t_change < t[0] or t_end > t[-1] * (1 + 1e-12) or t_end <= t_change:
        raise CharacteriseError("settling: the span lies outside the data")
    sel = (t >= t_change) & (t <= t_end)
    ts, vs = t[sel], v[sel]
    v_start = float(np.interp(t_change, t, v))
    tail = ts >= t_change + 0.9 * (t_end - t_change)
    v_end = float(np.mean(vs[tail]))
    move = v_end - v_start
    if abs(move) < 1e-3:
        raise CharacteriseError(f"settling: the change moved {move * 1e3:.3f} mV, too little to fit")
    done = (vs - v_start) / move
    use = (done >= fit_from) & (1 - done >= fit_to)
    if np.count_nonzero(use) < 10:
        raise CharacteriseError("settling: fewer than 10 points to fit")
    x = ts[use] - t_change
    y = vs[use]
    left = 1 - done[use]
    # first guess from the log-linear slope
    slope = np.polyfit(x, np.log(np.maximum(left, 1e-9)), 1)[0]
    tau0 = -1.0 / slope if slope < 0 else (t_end - t_change) / 5
    try:
        popt, _ = curve_fit(lambda x, ve, a, tau: ve + a * np.exp(-x / tau), x, y,
                            p0=(v_end, -move, tau0),
                            maxfev=2000)
    except (RuntimeError, ValueError) as error:
        raise CharacteriseError(f"settling: the fit failed ({error})") from None
    tau = float(popt[2])
    if not 0 < tau < t_end - t_change:
        raise CharacteriseError(f"settling: fitted tau {tau:.4g} s outside (0, {t_end - t_change:.4g}) s")
    return tau


def vsel_tau(folder, header, netlist, vdd):
    deck, data, vectors, tstop = vsel_deck(folder, header, netlist, vdd)
    _run(deck, tstop, folder, deck.stem)
    t, w = spicerun.read_wrdata(data, vectors)
    fig = {}
    taus = {}
    for k, name in enumerate(("low", "mid", "high")):
        for label, t0, t1 in (("up", VSEL_T1, VSEL_T2), ("down", VSEL_T2, VSEL_STOP)):
            tau = fit_settling(t, w[f"v(vth{k})"], t0, t1)
            fig[f"vsel_tau_{name}_{label}_ns"] = tau * 1e9
            taus[f"{name}_{label}"] = tau
    _, tau = slowest(taus)
    return {"tau_s": tau}, fig


def slowest(taus):
    """(name, tau) of the largest time constant of {name: tau (s)}; the first of equal ones."""
    if not taus:
        raise CharacteriseError("settling: no time constant to choose from")
    name = max(taus, key=lambda k: taus[k])
    return name, taus[name]
