"""Part 3 of the characterisation for the model (model/characterise/): the neighbour's
crosstalk, the parameter file's "xtalk" entry.

  xtalk   the DRAM pad's response to a 1 V step of the neighbour's Thevenin source (50 ohm at na,
          50 ohm at nb), the lane's ends as resistors of their values (the driver's 50 ohm
          back-termination, the DRAM end's 50 ohm), on the channel's RLGC equations.
"""

import math
import sys

import numpy as np

from ebbquad import codes, spicerun

from .common import CharacteriseError, EDGE, ROOT, _deck_head, _nodeset_lines, _run, tap_bits
from .tx import _path_copy, dc_copy_nodes, predict_levels
from .step import STEP_DT, STEP_TSTEP, normalised_step
from .rx_end import _rx_end


# ------------------------------------------------------------------------- part 3: crosstalk

XTALK_START = 0.5e-9          # s: the neighbour's source starts its edge (held 0 V before)
XTALK_RESPONSE = 3.5e-9       # s of crosstalk response recorded from its start


def xtalk_deck(folder, header, netlist, vdd, c, cal, name="xtalk"):
    """The DRAM pad's response to a 1 V step (25 ps edge from XTALK_START) of the neighbour's
    Thevenin source behind 50 ohm at na, nb ended in 50 ohm; the lane's driver held at symbol 0
    after 0 (pre-drivers on static s2d outputs, de-emphasis 0, the hand-set level codes) on
    pad_tx, the DRAM end on pad_rx. From the operating point. Returns (deck, data, vectors, tstop)."""
    tstop = XTALK_START + XTALK_RESPONSE
    out = _deck_head("neighbour crosstalk", header, netlist, ["channel/channel.sp"])
    out.append("Vdd_dc vdd_dc 0 {vdd}")
    lm = ["vdd_dc" if b else "0" for b in codes.level_bits(c["msb"])]
    ll = ["vdd_dc" if b else "0" for b in codes.level_bits(c["lsb"])]
    bits = tap_bits(0, 0)
    copy = _path_copy("x", bits, 0, vdd, c["iref_a"], 0.0, (lm, ll))
    # the DC copy's channel resistor and far end make way for the channel itself
    copy = [line for line in copy if not line.startswith(("Rch_x", "Rfar_x"))]
    out += copy
    out += ["Cw_padtx padtx_x 0 {wire_local*cap_scale}",
            "Xch padtx_x pad_rx na nb 0 channel",
            f"Vnb s_na 0 PWL(0 0 {XTALK_START * 1e12:.4f}p 0 {(XTALK_START + EDGE) * 1e12:.4f}p 1)",
            "Rnb_src s_na na {50*res_scale}", "Rnb_term nb 0 {50*res_scale}"]
    _rx_end(out, netlist)
    levels = predict_levels(bits, 0, c["msb"], c["lsb"], cal)
    out += _nodeset_lines(dc_copy_nodes(levels, "x"))
    out.append(".options klu")
    vectors = ["v(pad_rx)", "v(padtx_x)"]
    out.append(".save " + " ".join(vectors))
    out += [".control", f"tran 1p {tstop * 1e12:.4f}p 0 {STEP_TSTEP * 1e12:g}p", "rusage tranpoints traniter totiter trantime",
            "set wr_vecnames", f"wrdata {name}.txt " + " ".join(vectors), ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(out) + "\n")
    return deck, folder / f"{name}.txt", vectors, tstop


def xtalk_linear(t, res_scale, cap_scale, period=40e-9, f_max=40e9):
    """V(b) (V per V) at times t (s) after a 1 V step (25 ps edge from t = 0) of a source behind
    50 ohm at the neighbour's near end na: the channel's own RLGC equations (channel/rlgc.py) with
    every other end in 50 ohm (the driver's back-termination at a, the DRAM end at b, nb)."""
    sys.path.insert(0, str(ROOT / "channel"))
    import rlgc
    subckts, defaults = rlgc.read_channel()
    params = {**defaults, "cap_scale": cap_scale}
    freq = np.arange(0, f_max + 0.5 / period, 1 / period)
    tm = rlgc.abcd(subckts, "channel", freq, params)
    # drive the neighbour: swap the two conductors on both sides (a <-> na, b <-> nb)
    perm = np.array([1, 0, 3, 2])
    tm = tm[:, perm][:, :, perm]
    r = 50.0 * res_scale
    _, v_right = rlgc.terminated(tm, r, r)
    h = v_right[:, 1]                                   # the victim's far end b
    spec = h * rlgc.trapezoid_spectrum(freq, 1.0, 0.0, EDGE, period / 2) / period
    t = np.asarray(t, float)
    v = np.full(t.shape, spec[0].real)
    for start in range(1, len(freq), 512):
        chunk = slice(start, start + 512)
        v += 2 * (np.exp(2j * np.pi * np.outer(t, freq[chunk])) @ spec[chunk]).real
    return v


def xtalk(folder, header, netlist, vdd, c, cal, driver=False):
    """{'dt_s', 'rx_v_per_v'}: the DRAM pad's change per volt of the neighbour's source step,
    sample n at n*dt_s after the source's edge starts; and figures.

    driver=False (the parameter file's): the lane's own ends as resistors of their values (the
    driver's 50 ohm back-termination, the DRAM end's 50 ohm) on the channel's RLGC equations
    (xtalk_linear), no ngspice run. driver=True: the transistor driver held at symbol 0 and the
    six slicer inputs on the ends, in ngspice (xtalk_deck); at tt the two agreed within 0.17 mV
    per V against a peak of 3.8 mV per V (docs/runs.md).
    """
    if not driver:
        n = int(math.floor(XTALK_RESPONSE / STEP_DT + 1e-9)) + 1
        g = xtalk_linear(STEP_DT * np.arange(n), cal["res_scale"], cal["cap_scale"])
    else:
        deck, data, vectors, tstop = xtalk_deck(folder, header, netlist, vdd, c, cal)
        _run(deck, tstop, folder, deck.stem)
        t, w = spicerun.read_wrdata(data, vectors)
        v = w["v(pad_rx)"]
        base = float(np.interp(XTALK_START, t, v))
        drift = float(np.ptp(v[t <= XTALK_START]))
        if drift > 1e-4:
            raise CharacteriseError(f"xtalk: the DRAM pad moved {drift * 1e3:.3f} mV before the neighbour's step "
                                    "(the lane's own end is not at rest)")
        g = normalised_step(t, v, XTALK_START, base, base + 1.0, 0.0, XTALK_RESPONSE)
    if not np.all(np.isfinite(g)) or np.max(np.abs(g)) > 0.2:
        raise CharacteriseError("xtalk: a response that is not finite or above 0.2 V per V")
    k = int(np.argmax(np.abs(g)))
    fig = {"xtalk_peak_mv_per_v": float(g[k]) * 1e3, "xtalk_peak_ps": k * STEP_DT * 1e12,
           "xtalk_end_mv_per_v": float(g[-1]) * 1e3}
    return {"dt_s": STEP_DT, "rx_v_per_v": g}, fig
