"""Parameter sets made in code for the model's known-answer tests (no file of a corner).

two_tap(): a linear channel whose pulse has two flat cursors, a (the symbol's own UI) and 1 - a
(the next UI), joined by linear edges of `edge` seconds: the step g is 0 until delay, rises
linearly to a over [delay, delay + edge], holds a to delay + UI, rises linearly to 1 over
[delay + UI, delay + UI + edge] and holds 1. Levels V(s, s') = level_v*s + post_v*s' (V) at every
code; no crosstalk; ideal PI (code c: ck at c*250/64 ps, ckb 125 ps later); aperture 0; ladder
windows centred on `centres` (V), 2.5 mV a code, code 16 at the centre; the receive stage a wire
at every peaking code (its static curve f(V) = V over -1 .. 2 V, its step ideal at 0 s: the
slicer input is the pad).
"""

from dataclasses import replace
from pathlib import Path

import numpy as np

from model import params

SYNTHETIC = Path(__file__).resolve().parent / "cases" / "model_params_synthetic.json"
UI = 125e-12


def two_tap_step(a, edge, delay, dt=0.25e-12, length=2e-9):
    t = np.arange(int(round(length / dt))) * dt
    g = np.interp(t, [0, delay, delay + edge, delay + UI, delay + UI + edge, length],
                  [0, 0, a, a, 1, 1])
    return dt, g


def two_tap(a=0.9, edge=30e-12, delay=300e-12, level_v=0.1, post_v=0.0, centres=(0.06, 0.15, 0.24),
            aperture_s=0.0):
    base = params.load(SYNTHETIC)
    dt, g = two_tap_step(a, edge, delay)
    s = np.arange(4)
    table = level_v * s[:, None] + post_v * s[None, :]
    tables = np.broadcast_to(table, (5, 5, 8, 4, 4)).copy()
    codes = np.arange(64)
    taps = np.concatenate([c + (np.arange(32) - 16) * 2.5e-3 for c in centres])
    return replace(base, corner="two-tap", pad_rx_v=tables, pad_tx_v=tables, step_dt_s=dt, step_t0_s=0.0,
                   step_rx=g, step_tx=g, xtalk_dt_s=dt, xtalk_rx=np.zeros(8),
                   ck_rise_s=codes * 250e-12 / 64, ckb_rise_s=(codes * 250e-12 / 64 + 125e-12) % 250e-12,
                   taps_v=taps, aperture_s=aperture_s, vsel_tau_s=20e-9, **WIRE)


# the receive stage as a wire at every peaking code: Params' ctle entries of f(V) = V and an
# ideal step at 0 s
WIRE = dict(ctle=tuple(params.CtleCode(code=k, in_v=np.array([-1.0, 2.0]), out_v=np.array([-1.0, 2.0]),
                                       dt_s=1e-12, t0_s=0.0, step=np.ones(8), from_v=0.0, to_v=1.0,
                                       gain_v_per_v=1.0)
                       for k in range(params.PEAKING_CODES)))
