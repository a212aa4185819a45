"""Part 5 of the characterisation for the model (model/characterise/): the ladder, the
parameter file's "ladder" entry (the module is named for its taps: ladder() is the part's
function).

  ladder  the 96 taps of vladder at its operating point, loaded by the six selectors.

Cost at tt: 0.33 CPU-s against 0.51 before, side by side at one load (run CC21 of docs/runs.md,
"Cheaper characterisation"): the operating point skips its failed direct Newton attempt
(OP_COLD: 33 against 134 iterations), every tap the same to the printed uV.
"""

import numpy as np

from ebbquad import codes

from .common import CharacteriseError, OP_COLD, _deck_head, _echo_values, _finish_ops, _run, parse_tagged


# ------------------------------------------------------------------------------ part 5: ladder

LADDER_TAPS = 96


def _ladder_lines(supply="vdd_rx"):
    taps = " ".join(f"vt{j}" for j in range(LADDER_TAPS))
    return [f"Xlad {taps} {supply} 0 vladder"]


def _window(k):
    """The 32 ladder nets of threshold k's window (k = 0 low, 1 middle, 2 high)."""
    return " ".join(f"vt{32 * k + j}" for j in range(32))


def ladder_deck(folder, header, netlist, thresholds, name="ladder"):
    """The ladder and the six selectors of analog/rx.sp at the given codes (each vth on a wire
    load), one op; the taps echoed in uV. Returns (deck, keys, width)."""
    out = _deck_head("ladder taps", header, netlist)
    out.append("Vdd_rx vdd_rx 0 {vdd}")
    out += _ladder_lines()
    for k, code in enumerate(thresholds):
        bits = " ".join("vdd_rx" if b else "0" for b in codes.threshold_bits(code))
        out.append(f"Xsel{k} {bits} {_window(k % 3)} vth{k} vdd_rx 0 vsel")
        out.append(f"Cw_vth{k} vth{k} 0 {{wire_local*cap_scale}}")
    out += [OP_COLD, ".control", "op"]
    keys = []
    for row in range(4):
        keys.append((row,))
        out += _echo_values("ladder", (row,), [f"v(vt{24 * row + j})*1e6" for j in range(24)])
    _finish_ops(out)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(out) + "\n")
    return deck, keys, 24


def check_ladder(taps, vdd):
    """Refuse taps that can't be the ladder's: not 96 finite, a window that does not rise by
    1.5 .. 4 mV a tap, or windows not in order of their centres (low < middle < high)."""
    taps = np.asarray(taps, float)
    if taps.shape != (LADDER_TAPS,) or not np.all(np.isfinite(taps)):
        raise CharacteriseError("ladder: not 96 finite taps")
    for w in range(3):
        d = np.diff(taps[32 * w: 32 * w + 32])
        if np.any(d < 1.5e-3) or np.any(d > 4e-3):
            raise CharacteriseError(f"ladder: window {w} steps {d.min() * 1e3:.3f} .. {d.max() * 1e3:.3f} mV, "
                                    "not 1.5 .. 4 mV a tap")
    centres = [np.mean(taps[32 * w: 32 * w + 32]) for w in range(3)]
    if not centres[0] < centres[1] < centres[2] < vdd:
        raise CharacteriseError(f"ladder: window centres {centres} V out of order")


def ladder(folder, header, netlist, vdd, thresholds):
    deck, keys, width = ladder_deck(folder, header, netlist, thresholds)
    text = _run(deck, None, folder, deck.stem)
    found = parse_tagged(text, "ladder", keys, width)
    taps = np.concatenate([found[(row,)] for row in range(4)]) * 1e-6
    check_ladder(taps, vdd)
    centre = [(taps[32 * w + 15] + taps[32 * w + 16]) / 2 for w in range(3)]
    fig = {f"ladder_mid_{n}_mv": c * 1e3 for n, c in zip(("low", "mid", "high"), centre)}
    fig["ladder_step_mv"] = float(np.mean([(taps[32 * w + 31] - taps[32 * w]) / 31 for w in range(3)])) * 1e3
    return {"taps_v": taps}, fig
