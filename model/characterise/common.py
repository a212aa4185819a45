"""What the parts of the characterisation for the model (model/characterise/) share: the
parameter file's format and generator, the parts, the lane's timing and code ranges, the errors,
the nominal codes, the parser of the decks' echo lines, and the helpers that write a deck's head,
end a deck of operating points, write nodesets and run a deck; and the signoff environment
(_env). Units: s, V, A, ohm throughout.
"""

import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ebbquad import benchenv, codes, spicerun, stimulus as st  # noqa: E402

FORMAT = "ebb-quad model parameters 4"
GENERATOR = "model/characterise"
PARTS = ("tx", "step", "xtalk", "pi", "ladder", "slicer", "vsel", "ctle", "kick")

UI = st.UI                    # 125 ps
EDGE = st.EDGE                # 25 ps, 0-100 %, every bench trapezoid
WCK_PERIOD = 250e-12          # 4 GHz
CK_PERIOD = 500e-12           # quarter-rate serialiser clocks, 2 GHz
CLOCK_R = 100.0               # ohm, source impedance of every bench clock and data source
S2D_R = 1e3                   # ohm, the s2d's static output in the DC table: its 3-fin output
                              # inverter's on-resistance, about 1 kohm at tt. The pre-drivers'
                              # inputs are gates, so the value does not move a DC level.
LEVEL_CODES = 5
DEEMPH_CODES = 8
SYMBOLS = 4


class CharacteriseError(RuntimeError):
    """The characterisation can't give a parameter: the message says why and where."""

class NotPam4Error(CharacteriseError):
    """The driver's DC table is a measurement, but of no working PAM4 driver (check_pam4_levels):
    a result about the design, not a failed run. The model bench prints it, the measured levels
    and their RLM, and no figure of the model, so that its rows fail as a training's time-out
    makes them fail. levels: the four held levels (V); rlm: their level_ratio."""

    def __init__(self, message, levels=(), rlm=float("nan")):
        super().__init__(message)
        self.levels = [float(x) for x in levels]
        self.rlm = float(rlm)

    def __reduce__(self):          # a worker's refusal pickles back to the parent whole
        return (type(self), (str(self), self.levels, self.rlm))


# ------------------------------------------------------------------------------ small helpers

def _cpu():
    """CPU seconds used so far by this process and its finished children (ngspice)."""
    own = time.process_time()
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own + kids.ru_utime + kids.ru_stime


def tap_bits(symbol, previous):
    """(mm, lm, mp, lp): the driver's four tap inputs for a symbol after a previous symbol.

    Main taps carry the symbol's rails (MSB = symbol // 2, LSB = symbol % 2); the post taps the
    previous symbol's rails inverted (docs/conventions.md, "Supplies and levels"; the logic's
    post-cursor copies are the inverted rails one UI late).
    """
    for name, s in (("symbol", symbol), ("previous symbol", previous)):
        if isinstance(s, bool) or not isinstance(s, (int, np.integer)) or not 0 <= s < SYMBOLS:
            raise ValueError(f"{name} {s!r} is not 0..3")
    return symbol >> 1, symbol & 1, 1 - (previous >> 1), 1 - (previous & 1)


# The codes at which the step and the ladder are characterised: the logic's first reset codes
# (level 2/3, de-emphasis 4, thresholds 16; the reset de-emphasis is 1 since the receive
# equaliser, and the parameter files were characterised at these codes), with the step taken at de-emphasis 0
# (step_deck); the bias currents of the benches (ebbquad/stimulus.py).
NOMINAL_CODES = {"msb": 2, "lsb": 3, "deemph": 4, "thresholds": [16] * 6,
                 "iref_a": st.IREF_A, "ibias_a": st.IBIAS_A}


def nominal_codes():
    """A copy of NOMINAL_CODES, checked against the code ranges."""
    out = dict(NOMINAL_CODES, thresholds=list(NOMINAL_CODES["thresholds"]))
    codes.level_bits(out["msb"]), codes.level_bits(out["lsb"]), codes.deemph_bits(out["deemph"])
    for c in out["thresholds"]:
        codes.threshold_bits(c)
    return out


_TAGGED = re.compile(r"^\s*(\w+)((?:\s+-?\d+)*)((?:\s+\S+)+)\s*$")


def parse_tagged(text, tag, keys, width):
    """Values that a deck's `echo TAG k1 k2 .. v1 v2 ..` lines printed, as {keys: [floats]}.

    text: the ngspice log. keys: the key tuples (ints) that must each be printed exactly once;
    width: the count of values on each line (None: one or more). A line that starts with TAG but does not hold
    len(key) integers and `width` finite numbers, a key printed twice, a key not expected or a
    key missing raises CharacteriseError.
    """
    keys = [tuple(k) for k in keys]
    want = set(keys)
    if not keys:
        raise CharacteriseError(f"no {tag} values expected")
    nkey = len(keys[0])
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        if (len(words) != 1 + nkey + width) if width is not None else len(words) < 2 + nkey:
            raise CharacteriseError(f"log line {number}: {tag} line with {len(words) - 1} fields, not "
                                    f"{nkey} keys and {width or 'some'} values: {line.strip()[:100]!r}")
        try:
            key = tuple(int(w) for w in words[1:1 + nkey])
            values = [float(w) for w in words[1 + nkey:]]
        except ValueError:
            raise CharacteriseError(f"log line {number}: {tag} line that is not numbers: "
                                    f"{line.strip()[:100]!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise CharacteriseError(f"log line {number}: {tag} value that is not finite: {line.strip()[:100]!r}")
        if key not in want:
            raise CharacteriseError(f"log line {number}: {tag} {key} was not asked for")
        if key in found:
            raise CharacteriseError(f"log line {number}: {tag} {key} printed twice")
        found[key] = values
    missing = [k for k in keys if k not in found]
    if missing:
        raise CharacteriseError(f"{len(missing)} of {len(keys)} {tag} values missing from the log "
                                f"(first {missing[0]}): the run stopped early or an analysis failed")
    return found


def _echo_values(tag, key, vectors):
    """Control lines that print `TAG key.. value..` for the given vector expressions."""
    lines = []
    names = []
    for i, vec in enumerate(vectors):
        lines.append(f"let e_{i} = {vec}")
        names.append(f"$&e_{i}")
    lines.append(f"echo {tag} {' '.join(str(k) for k in key)} {' '.join(names)}")
    return lines


def _deck_head(title, header, netlist, extra_includes=()):
    out = [f"* {title}: written by {GENERATOR} (corner {os.environ.get('SIGNOFF_CORNER', '?')}); do not edit",
           f".include {header}", f".include {netlist}"]
    out += [f".include {ROOT / f}" for f in extra_includes]
    return out


# The option line of the decks whose operating point starts cold, without nodesets (the DC
# table's calibration, the ladder, the selector's settling, the aperture and its probe): ngspice's
# op first tries Newton from its junction initialisation for up to itl1 = 100 iterations, which
# never converged on these decks, and then steps gmin from that start anew. `noopiter` skips the
# failed attempt: 161 against 60 iterations for the calibration op at tt, 134 against 33 for the
# ladder's, 338 against 272 for the aperture's, with the same printed values (calibration,
# ladder), the same waveforms to the last digit (aperture, probe) or within 9 nV (the selector's
# settling, its time constants within 2e-5 ns; run CC19 of docs/runs.md, "Cheaper
# characterisation"). Not for a deck with nodesets near its answer, whose direct Newton converges.
OP_COLD = ".options noopiter"


OPS_DONE = "ops_done"


def _finish_ops(out):
    """The end of a deck of operating points only: the marker that spicerun.run_ngspice_ops
    looks for in the log (the control script ran to its end)."""
    out += [f"echo {OPS_DONE}", ".endc", ".end"]
    return None


def _run(deck, tstop, folder, name):
    """Run one deck through the project's runner (ebbquad/spicerun.py); returns the log's text.
    tstop: the end time of the deck's transient, or None for a deck of operating points only."""
    log = folder / f"{name}.log"
    if tstop is None:
        return spicerun.run_ngspice_ops(deck, log, OPS_DONE)
    spicerun.run_ngspice(deck, tstop, log)
    return log.read_text(errors="replace")


def _nodeset_lines(ns):
    items = [f"v({n})={v:.6g}" for n, v in ns.items()]
    return [".nodeset " + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)]


def _env(name):
    return benchenv.env(name, CharacteriseError, "run this through signoff (signoff sim benches/characterise.toml "
                                                 "characterise --corner tt --out build/sim/char_tt)")
