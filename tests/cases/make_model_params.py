#!/usr/bin/env python3
"""Writes tests/cases/model_params_synthetic.json: a test input made by hand, not a corner.

It stands in for the characterisation's parameter file while the model is developed and tested:
the format is docs/logic_model.md's, the numbers are a hand-made driver and clock on the
channel's own RLGC equations (channel/rlgc.py), not transistor runs:
- steps: V(pad) for a 0 -> 1 source step behind 50 ohm (the driver's back-termination) with a
  30 ps linear edge starting SERIALISER_DELAY_S after the symbol's serialiser window opens, at
  the DRAM pad (b, 50 ohm load) and at the driver pad (a), normalised by their DC values;
- xtalk: V(b) per volt of a 0 -> 1 V step of the neighbour's source behind 50 ohm with the lane
  bench's 25 ps edge (by the symmetry of the pair, V(nb) when the victim is driven);
- levels: 12 mA full scale (MSB rail 8 mA, LSB 4 mA), a level code scaling its rail's current
  by 0.94 + 0.03*code, de-emphasis code k moving k/19 of each rail to the post tap (on when the
  previous bit was 0), the current compressed by 1/(1 + 0.05*V/0.3 V) at the driver pad, the DRAM
  pad's level the driver pad's times the channel's DC ratio;
- PI: 115.2 ps + 3.906 ps a code + a 0.45 LSB sine over each quadrant; ckb 125.8 ps after ck;
- ctle (the receive stage), one entry a peaking code k = 0..3: a static curve of 0.30 V +
  (k - 1)*3 mV + 0.25 V tanh((V - 0.15 V)/0.25 V) from -50 to 400 mV in 5 mV steps (gain 1 at
  150 mV, 10 % compression 150 mV either side), and the step of (1 + s/wz)/((1 + s/wp1)(1 +
  s/wp2)), fp1 = 5 GHz, fp2 = 15 GHz, fz = 3, 2, 1.5, 1.2 GHz at codes 0..3 (the boost rising
  with the code; code 1's 4.5 dB of peaking at 4 GHz), on a 1 ps grid for 2 ns after its input's
  step, taken between pad levels of 75 and 225 mV; the entries listed in the order 2, 0, 3, 1
  (the loader takes them by their code);
- the stage's output noise (ctle.codes[i].noise): 0 V rms at every code (a noiseless stage: the
  model's decision noise is then the slicers' 2 mV alone), over 10 MHz .. 35 GHz at 150 mV;
- ladder: the curve's values at 75, 150, 225 mV +- 40 mV in 31 steps (the windows where a ladder
  re-centred on the stage's output levels puts them); aperture 6 ps; threshold time constant 20 ns;
- kick (the slicers' kickback): 0 V at every offset 0 .. 40 ps of every slicer (no kickback: the
  model's decisions, centres and margins on this file are those of the model without it).

Run: python3 tests/cases/make_model_params.py (a few seconds).
"""

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from channel import rlgc  # noqa: E402

OUT = Path(__file__).resolve().parent / "model_params_synthetic.json"
UI = 125e-12
DT = 2e-12
LENGTH_S = 5.0e-9
SERIALISER_DELAY_S = 80e-12
DRIVER_EDGE_S = 30e-12
NEIGHBOUR_EDGE_S = 25e-12
PERIOD_S = 16e-9
F_MAX = 100e9
COMPRESSION = 0.05
LSB_PS = 250 / 64
CTLE_CM_V, CTLE_SPAN_V, CTLE_CENTRE_V = 0.30, 0.25, 0.15
CTLE_FZ, CTLE_FP1, CTLE_FP2 = (3e9, 2e9, 1.5e9, 1.2e9), 5e9, 15e9   # fz at peaking codes 0..3
CTLE_CODE_SHIFT_V = 3e-3      # the curve's shift a code from code 1
CTLE_LISTED = (2, 0, 3, 1)    # the entries' order in the file
CTLE_DT, CTLE_LENGTH_S = 1e-12, 2e-9
CTLE_FROM_V, CTLE_TO_V = 0.075, 0.225


def ctle_curve(v, code=1):
    """The synthetic stage's static curve at a peaking code: slicer input (V) against the pad (V)."""
    return (CTLE_CM_V + (code - 1) * CTLE_CODE_SHIFT_V
            + CTLE_SPAN_V * np.tanh((np.asarray(v) - CTLE_CENTRE_V) / CTLE_SPAN_V))


def ctle_step(code=1):
    """The normalised step of (1 + s/wz)/((1 + s/wp1)(1 + s/wp2)) at a peaking code on CTLE_DT from t = 0."""
    from scipy import signal
    wz, w1, w2 = (2 * np.pi * f for f in (CTLE_FZ[code], CTLE_FP1, CTLE_FP2))
    system = signal.lti([1 / wz, 1], np.polymul([1 / w1, 1], [1 / w2, 1]))
    t = CTLE_DT * np.arange(int(round(CTLE_LENGTH_S / CTLE_DT)) + 1)
    return t, signal.step(system, T=t)[1]


CTLE_LEVELS_V = (0.0, CTLE_FROM_V, 0.28)   # the level steps' pad levels (V): each level's rise
                                           # and fall the code's one step (level-independent)


def ctle_levels(code):
    """The parameter file's level steps of a code: the code's step, rising and falling, at each
    of CTLE_LEVELS_V, so that the synthetic stage does not follow the level."""
    step = np.round(ctle_step(code)[1], 6).tolist()
    return [{"pad_v": v, "step_from_v": v, "step_to_v": round(v + 0.04, 6), "dt_s": CTLE_DT, "t0_s": 0.0,
             "rise": step, "fall": step} for v in CTLE_LEVELS_V]


def responses():
    subckts, defaults = rlgc.read_channel()
    freq = np.arange(0, F_MAX + 0.5 / PERIOD_S, 1 / PERIOD_S)
    t_abcd = rlgc.abcd(subckts, "channel", freq, {**defaults, "cap_scale": 1.0})
    v_left, v_right = rlgc.terminated(t_abcd, 50.0, 50.0)
    return freq, {"rx": v_right[:, 0], "tx": v_left[:, 0], "xtalk": v_right[:, 1]}


def step_response(freq, h, t, delay, edge):
    """V(t) for a unit step of the source (linear edge) that lasts PERIOD_S/2, by Fourier series."""
    spectrum = h * rlgc.trapezoid_spectrum(freq, 1.0, delay, edge, PERIOD_S / 2 - edge) / PERIOD_S
    out = np.full(t.shape, spectrum[0].real)
    for start in range(1, len(freq), 512):
        chunk = slice(start, start + 512)
        out += 2 * (np.exp(2j * np.pi * np.outer(t, freq[chunk])) @ spectrum[chunk]).real
    return out


def levels(dc_tx, dc_rx):
    """pad_tx_v, pad_rx_v: [msb][lsb][de][symbol][previous] (V)."""
    tx = np.zeros((5, 5, 8, 4, 4))
    for cm in range(5):
        for cl in range(5):
            im, il = 8e-3 * (0.94 + 0.03 * cm), 4e-3 * (0.94 + 0.03 * cl)
            for de in range(8):
                a = de / 19
                for s in range(4):
                    for p in range(4):
                        i = ((1 - a) * (im * (s >> 1) + il * (s & 1))
                             + a * (im * (1 - (p >> 1)) + il * (1 - (p & 1))))
                        v = 50.0 * dc_tx * i
                        tx[cm, cl, de, s, p] = v / (1 + COMPRESSION * v / 0.3)
    return tx, tx * dc_rx / dc_tx


def main():
    freq, h = responses()
    t = DT * np.arange(int(round(LENGTH_S / DT)))
    steps = {}
    for pad in ("rx", "tx"):
        v = step_response(freq, h[pad], t, SERIALISER_DELAY_S, DRIVER_EDGE_S)
        steps[pad] = v / h[pad][0].real
    xtalk = step_response(freq, h["xtalk"], t, 0.0, NEIGHBOUR_EDGE_S)
    tx, rx = levels(h["tx"][0].real, h["rx"][0].real)
    codes = np.arange(64)
    ck = (115.2 + codes * LSB_PS + 0.45 * LSB_PS * np.sin(2 * np.pi * codes / 16)) % 250 * 1e-12
    ckb = (ck * 1e12 + 125.8) % 250 * 1e-12
    taps = [float(ctle_curve(centre)) + (-40 + j * 80 / 31) * 1e-3 for centre in (0.075, 0.150, 0.225)
            for j in range(32)]
    curve_in = np.round(np.arange(-0.050, 0.4001, 0.005), 6)
    t_ctle, h_ctle = ctle_step()
    ctle_codes = [{"code": k, "in_v": curve_in.tolist(), "out_v": np.round(ctle_curve(curve_in, k), 6).tolist(),
                   "dt_s": CTLE_DT, "t0_s": 0.0, "step": np.round(ctle_step(k)[1], 6).tolist(),
                   "step_from_v": CTLE_FROM_V, "step_to_v": CTLE_TO_V,
                   "levels": ctle_levels(k), "noise": {"v_rms": 0.0, "band_hz": [1e7, 3.5e10], "pad_v": 0.15}}
                  for k in CTLE_LISTED]
    data = {
        "note": "A test input made by hand, not a corner: tests/cases/make_model_params.py wrote it "
                "from channel/rlgc.py's equations and a hand-made driver and clock.",
        "format": "ebb-quad model parameters 4",
        "generator": "tests/cases/make_model_params.py",
        "run": "python3 tests/cases/make_model_params.py",
        "corner": "synthetic", "vdd_v": 0.7, "temp_c": 25, "wire_wck_scale": 1.0,
        "ui_s": UI,
        "tx": {"pad_rx_v": np.round(rx, 6).tolist(), "pad_tx_v": np.round(tx, 6).tolist()},
        "step": {"dt_s": DT, "t0_s": 0.0, "rx": np.round(steps["rx"], 6).tolist(),
                 "tx": np.round(steps["tx"], 6).tolist()},
        "xtalk": {"dt_s": DT, "rx_v_per_v": np.round(xtalk, 7).tolist()},
        "ctle": {"codes": ctle_codes},
        "pi": {"ck_rise_s": [round(x, 16) for x in ck.tolist()],
               "ckb_rise_s": [round(x, 16) for x in ckb.tolist()]},
        "ladder": {"taps_v": [round(x, 6) for x in taps]},
        "slicer": {"aperture_s": 6e-12},
        "vsel": {"tau_s": 20e-9},
        "kick": {"code": 1, "dt_s": 1e-12, "t0_s": 0.0, "shift_v": [[0.0] * 41 for _ in range(6)],
                 "pad_v": [0.0, 0.1, 0.2, 0.3]},
    }
    OUT.write_text(json.dumps(data, indent=None, separators=(",", ":")).replace('],"', '],\n"') + "\n")
    print(f"wrote {OUT}: rx step at 1 ns {np.interp(1e-9, t, steps['rx']):.3f}, last {steps['rx'][-1]:.4f}; "
          f"tx last {steps['tx'][-1]:.4f}; xtalk peak {np.abs(xtalk).max() * 1e3:.2f} mV/V; "
          f"DC rx/tx {h['rx'][0].real / h['tx'][0].real:.4f}; ctle step peak {h_ctle.max():.3f} at "
          f"{t_ctle[np.argmax(h_ctle)] * 1e12:.0f} ps, last {h_ctle[-1]:.4f}")


if __name__ == "__main__":
    main()
