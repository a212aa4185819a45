#!/usr/bin/env python3
"""Characterisation of the blocks for the bit-by-bit model: the parameter file of one corner.

What it measures, at the corner that signoff's header sets (transistors, the project's own
blocks, real source impedances, each block loaded by its next stage), and where it goes in the
parameter file of docs/logic_model.md ("The model"):

  tx      DC levels at the driver pad and the DRAM pad for every level-code pair (msb, lsb 0..4),
          de-emphasis code (0..7), symbol and previous symbol (5*5*8*4*4 = 3200 entries):
          operating points of the pre-drivers and the driver, the s2d's static outputs behind
          S2D_R, the channel at DC (its series resistance, from an operating point of
          channel/channel.sp) and the DRAM end's 50 ohm; one copy of the path a deck, nodesets
          predicted from a calibration op, the level codes stepped by `alter` (2048 ops and a
          check deck of 25: a rail whose two taps are off does not move the pads). The four
          decks of the symbols held at de-emphasis 0 run first: a DRAM pad whose four levels at
          the nominal codes are out of order or have an RLM under RLM_MIN (no working PAM4
          driver) fails the characterisation there, seconds in (check_pam4_levels).
  step    the transmit path of analog/tx.sp (mux4, s2d, pre-drivers, driver, the stimulus of
          benches/driver.sp) stepping full scale (symbol 0 to 3, de-emphasis 0, the level codes
          of NOMINAL_CODES) into the channel, the 50 ohm end and six slicer inputs, from
          the DC path's operating point (.ic), normalised 0 -> 1 at each pad by the DC table's
          levels; after STEP_SPLICE the channel's own linear tail (channel/rlgc.py) to
          STEP_LENGTH.
  xtalk   the DRAM pad's response to a 1 V step of the neighbour's Thevenin source (50 ohm at na,
          50 ohm at nb), the lane's ends as resistors of their values (the driver's 50 ohm
          back-termination, the DRAM end's 50 ohm), on the channel's RLGC equations.
  pi      the rising 50 % crossings of ck and ckb at the slicers for each PI code, after wi's 50 %
          point at its source, from one transient that steps the code live through one quadrant
          (wckbuf, pi and ckdrv loaded by six slicer clock inputs as in benches/pi.sp); the other quadrants
          are its rotations by a quarter period, checked at code 17 in each run.
  ladder  the 96 taps of vladder at its operating point, loaded by the six selectors.
  slicer  the aperture: the instant after its clock's 50 % crossing at which a threshold
          crossing of the input flips the decision (six slicers clocked by ckdrv as in the lane),
          and their decisions on inputs held 2 mV off the threshold as a check.
  vsel    the settling time constant of a threshold after a code change of four codes (ladder,
          selector and its 500 fF hold), fitted per window and direction; the largest is kept.
  ctle    the receive CTLE between the DRAM pad and the slicers (the ctle cell driven through
          the line's 50 ohm into the pad's 200 fF and rx's 50 ohm, loaded by its wire and six
          slicer inputs): its static transfer (a DC sweep of the pad from below -20 mV to above
          350 mV) and its normalised step, fitted from the pad's and the output's waveforms of
          a 60 mV step up and back down in the middle of the pad's range (both edges at once),
          so that the source's edge drops out; and (model/ctle_levels.py, called at the part's
          end) its rise and fall steps at a low and a high pad level, the parameter file's
          ctle.codes[i].levels.

Each part prints its CPU time (the process that ran it, this one or a worker of SIDE_PARTS,
and its ngspice children) as cpu_PART_s. The parts print their figures in the order above
whichever process ran them; with jobs = 3 (layout) the PI part runs in a worker of its own,
started once the DC table's nominal levels have passed. When any part fails, the workers are
killed at once and every ngspice run with them (each run dies with the thread that started it:
ebbquad/spicerun.py), and the first failure is the one raised: the fault of a driver whose
levels 1 and 2 fall together (tests/faults/fault_circuit_model.patch) ends the model bench in
4.6 s of wall and 10.4 CPU-s for its two runs at tt (run C3K3), where it had run the whole
characterisation and a training to its time-outs (about 400 CPU-s a run).

Cost, jobs = 3: 395.1 CPU-s and 213 s from the first deck to the parameter file in the model
bench at tt before the ctle part took its nodesets at each code's operating point and numpy one
BLAS thread (run C3K25 of docs/runs.md, load average about 8); 277.6 CPU-s and 111 s with those
and with the PI part at 3 ps and the step spliced at 1.75 ns (C3K26: tx 60.7, step 58.8, xtalk
0.5, pi 96.2, ladder 1.0, slicer 25.8, vsel 3.5, ctle 29.6), two changes not kept (PI_TSTEP);
as it stands, 280.9 CPU-s at ff (C3K32, load about 4: its parameter file equal to
model/params/ff.json in every part but the ctle's, whose steps lie within 1e-4). With the six
slicers as their clock inputs in the PI part (pi_deck), that part's ngspice run took 84.0
against 128.8 CPU-s at tt, 68.8 against 128.1 at ss, 60.8 against 108.3 at ff and 68.1 against
122.5 at tt with wire_wck_scale 2 (runs Q13 .. Q20 of docs/runs.md, "A cheaper load for the WCK
path's decks", the part run alone, load average about 6).

Use:
  from model import characterise
  params = characterise.characterise(folder, header, netlist, corner, vdd, wire_wck_scale, ...)
or, as a signoff command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER,
SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_WIRE_WCK_SCALE, SIGNOFF_RES_SCALE set by signoff):
  python3 model/characterise.py --out FILE [--config CONFIG] [--parts tx,pi,...] [--jobs 3]
which writes the JSON with "generator" and "run" filled and prints figures as `name = value`
(all of them also to figures.json in SIGNOFF_DIR), and
  python3 model/characterise.py --compare-pi PARAMS PI_SUMMARY
which prints the steps of a parameter file's PI phases against a pi bench's pi_summary.json.

Units: s, V, A, ohm throughout. Every failure raises CharacteriseError (or spicerun.SpiceError
from a run) with the file to look at; the command exits non-zero and prints no file then.
"""

import argparse
import datetime
import json
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ebbquad import codes, pi_measure, spicerun, stimulus as st  # noqa: E402

FORMAT = "ebb-quad model parameters 3"
GENERATOR = "model/characterise.py"
PARTS = ("tx", "step", "xtalk", "pi", "ladder", "slicer", "vsel", "ctle")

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


# ------------------------------------------------------------------------- part 1: DC table
#
# Newton's method from ngspice's cold start (every `op` starts from its junction
# initialisation, whatever the previous op left) takes about 160 iterations on the pre-drivers
# and the driver (direct iteration fails, dynamic gmin stepping converges), and a DC sweep or a
# pseudo-transient that changes a tap input or a code bit in one step does no better (docs/
# failures.md, "Characterisation"). With a .nodeset near the answer an op takes 5 to 8
# iterations. So each deck holds one copy of the path for one (symbol, previous symbol,
# de-emphasis code), with nodesets predicted from a calibration op at this corner
# (predict_levels), and its 25 ops step the level codes with `alter`. One copy a deck: with
# sixteen copies in one deck ngspice's time a Newton iteration grew about fifty-fold.

PREDRV_PORTS = {"mm": ("lm", 2), "lm": ("ll", 1), "mp": ("lm", 2), "lp": ("ll", 1)}
TAPS = ("mm", "lm", "mp", "lp")


def _tap_instances(tap):
    """Pre-driver instance names of a tap as in analog/tx.sp (MSB taps have two in parallel)."""
    code, count = PREDRV_PORTS[tap]
    return [f"xpre_{tap}_a", f"xpre_{tap}_b"] if count == 2 else [f"xpre_{tap}"]


def _path_copy(suffix, bits, deemph, vdd, iref_a, r_chan, level_nets):
    """SPICE lines of one copy of the DC path: static s2d outputs behind S2D_R, the six
    pre-drivers of analog/tx.sp, the driver (de-emphasis tied), the channel's DC resistance and
    the DRAM end's 50 ohm. Nets end in _SUFFIX; the level-code nets are shared."""
    s = suffix
    out = [f"* copy {s}: taps mm lm mp lp = {' '.join(str(b) for b in bits)}, de-emphasis {deemph}"]
    lm, ll = level_nets
    for tap, bit in zip(TAPS, bits):
        for side, value in (("p", bit), ("n", 1 - bit)):
            out.append(f"Vs_{tap}{side}_{s} s_{tap}{side}_{s} 0 {vdd * value:.6g}")
            out.append(f"Rs_{tap}{side}_{s} s_{tap}{side}_{s} {tap}{side}_{s} {S2D_R:g}")
        code = lm if tap in ("mm", "mp") else ll
        for inst in _tap_instances(tap):
            out.append(f"{inst}_{s} {tap}p_{s} {tap}n_{s} {' '.join(code)} g{tap}_p_{s} g{tap}_n_{s} "
                       f"vdd_dc 0 predrv")
    dbits = codes.deemph_bits(deemph)
    dnets = " ".join("vdd_dc" if b else "0" for b in dbits)
    out.append(f"Iiref_{s} vdd_dc iref_{s} {{{iref_a:g}/res_scale}}")
    out.append(f"xdrv_{s} gmm_p_{s} gmm_n_{s} glm_p_{s} glm_n_{s} gmp_p_{s} gmp_n_{s} glp_p_{s} glp_n_{s} "
               f"{dnets} iref_{s} padtx_{s} vdd_dc 0 drv")
    out.append(f"Rch_{s} padtx_{s} padrx_{s} {r_chan:.9g}")
    out.append(f"Rfar_{s} padrx_{s} 0 {{50*res_scale}}")
    return out


def predict_levels(bits, deemph, msb, lsb, cal):
    """{role: volts} near the operating point of the pre-drivers and the driver, from the
    calibration `cal` of this corner (tx_calibration).

    Roles: in_TAP_p/n (pre-driver inputs), g_TAP_p/n (pre-driver outputs), pre_TAP (their tail
    node), iref, vbp, tail_TAP, pad, padrx, dump, db<k>, gm<k>, gp<k> (TAP in mm lm mp lp).
    A biased tap's tail sits cal['tail_on'] above its switches' gate low level; an unbiased one
    (a post tap at de-emphasis 0) where its conducting switch leaves it: the higher of that
    switch's output and its gate level. The pad and dump voltages follow the rail currents
    cal['i_rail'] shared as the de-emphasis code steers them (k of 19 units to the post tap).
    """
    vdd = cal["vdd"]
    ns = {}
    a = deemph / 19.0
    i_m, i_l = cal["i_rail"]
    cur = {"mm": i_m * (1 - a), "lm": i_l * (1 - a), "mp": i_m * a, "lp": i_l * a}
    ipad = sum(cur[t] * b for t, b in zip(TAPS, bits))
    idump = sum(cur.values()) - ipad
    pad = ipad * cal["rl"]
    dump = idump * 25.0 * cal["res_scale"]
    ns["pad"] = pad
    ns["padrx"] = pad * cal["rfar"] / (cal["rfar"] + cal["r_chan"])
    ns["dump"] = dump
    ns["iref"] = cal["iref"]
    ns["vbp"] = cal["vbp"]
    for tap, bit in zip(TAPS, bits):
        code = msb if tap in ("mm", "mp") else lsb
        vl = cal["vl"][code]
        ns[f"in_{tap}_p"] = vdd * bit
        ns[f"in_{tap}_n"] = vdd * (1 - bit)
        ns[f"g_{tap}_p"] = vdd if bit else vl
        ns[f"g_{tap}_n"] = vl if bit else vdd
        ns[f"pre_{tap}"] = cal["ptail"][code]
        biased = tap in ("mm", "lm") or deemph > 0
        out_v = pad if bit else dump
        ns[f"tail_{tap}"] = vl + cal["tail_on"] if biased else max(out_v, vl) + 0.002
    for k, dk in enumerate(codes.deemph_bits(deemph)):
        ns[f"db{k}"] = 0.0 if dk else vdd
        ns[f"gm{k}"] = vdd if dk else cal["vbp"]
        ns[f"gp{k}"] = cal["vbp"] if dk else vdd
    return ns


def dc_copy_nodes(levels, suffix):
    """{node: volts} of predict_levels for the nets of _path_copy(suffix)."""
    s = suffix
    out = {}
    for role, v in levels.items():
        if role.startswith("in_"):
            _, tap, side = role.split("_")
            out[f"{tap}{side}_{s}"] = v
        elif role.startswith("g_"):
            _, tap, side = role.split("_")
            out[f"g{tap}_{side}_{s}"] = v
        elif role.startswith("pre_"):
            for inst in _tap_instances(role[4:]):
                out[f"{inst}_{s}.tail"] = v
        elif role == "pad":
            out[f"padtx_{s}"] = v
        elif role == "padrx":
            out[f"padrx_{s}"] = v
        elif role == "iref":
            out[f"iref_{s}"] = v
        else:
            out[f"xdrv_{s}.{role}"] = v
    return out


def tx_path_nodes(levels, prefix="xtx."):
    """{node: volts} of predict_levels for the nets of analog/tx.sp instantiated as `prefix` (the
    pads are the deck's own nets pad_tx and pad_rx; the s2d outputs are the pre-driver inputs)."""
    names = {"mm": "sm", "lm": "sl", "mp": "tm", "lp": "tl"}
    out = {}
    for role, v in levels.items():
        if role.startswith("in_"):
            _, tap, side = role.split("_")
            out[f"{prefix}{names[tap]}_{side}"] = v
        elif role.startswith("g_"):
            _, tap, side = role.split("_")
            out[f"{prefix}g{tap}_{side}"] = v
        elif role.startswith("pre_"):
            for inst in _tap_instances(role[4:]):
                out[f"{prefix}{inst}.tail"] = v
        elif role == "pad":
            out["pad_tx"] = v
        elif role == "padrx":
            out["pad_rx"] = v
        elif role == "iref":
            out["iref"] = v
        else:
            out[f"{prefix}xdrv.{role}"] = v
    return out


def _nodeset_lines(ns):
    items = [f"v({n})={v:.6g}" for n, v in ns.items()]
    return [".nodeset " + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)]


CAL_BITS = (1, 0, 0, 1)     # the calibration copy: symbol 2 after symbol 1 (MSB main, LSB post on)
CAL_DEEMPH = 4
CAL_LEVELS = (2, 3)


def tx_calibration_deck(folder, header, netlist, vdd, iref_a):
    """Deck of the calibration op: five pre-drivers at level codes 0..4 (input high, unloaded),
    the channel alone between a 1 V source and a fixed 50 ohm (its DC resistance), and one copy
    of the DC path (CAL_BITS, CAL_DEEMPH, CAL_LEVELS) with a 1 ohm stand-in of the channel's
    resistance (it only calibrates the nodesets of the table's decks). Returns (deck, tstop,
    count of values echoed)."""
    name = "tx_cal"
    out = _deck_head("tx DC table, calibration", header, netlist, ["channel/channel.sp"])
    out.append("Vdd_dc vdd_dc 0 {vdd}")
    for c in range(LEVEL_CODES):
        bits = " ".join("vdd_dc" if b else "0" for b in codes.level_bits(c))
        out.append(f"xpre_cal{c} vdd_dc 0 {bits} pc{c}_p pc{c}_n vdd_dc 0 predrv")
    out += ["* the channel at DC: 1 V at its controller end, 50 ohm (fixed) at the DRAM end",
            "Vch_a cha 0 1", "Xch_dc cha chb chna chnb 0 channel", "Rch_b chb 0 50",
            "Rch_na chna 0 50", "Rch_nb chnb 0 50"]
    level_nets = ([("vdd_dc" if b else "0") for b in codes.level_bits(CAL_LEVELS[0])],
                  [("vdd_dc" if b else "0") for b in codes.level_bits(CAL_LEVELS[1])])
    out += _path_copy("cal", CAL_BITS, CAL_DEEMPH, vdd, iref_a, 1.0, level_nets)
    out.append(".nodeset v(iref_cal)=0.44 v(xdrv_cal.vbp)=0.30 v(xdrv_cal.tail_mm)=0.45 "
               "v(xdrv_cal.tail_lm)=0.44 v(xdrv_cal.tail_mp)=0.45 v(xdrv_cal.tail_lp)=0.44")
    out += [".control", "op"]
    vec = [f"v(pc{c}_n)" for c in range(LEVEL_CODES)] + [f"v(xpre_cal{c}.tail)" for c in range(LEVEL_CODES)]
    vec += ["i(vch_a)", "v(iref_cal)", "v(xdrv_cal.vbp)", "v(xdrv_cal.tail_mm)", "v(xdrv_cal.tail_lm)",
            "v(padtx_cal)", "v(xdrv_cal.dump)"]
    out += _echo_values("txcal", (0,), vec)
    tstop = _finish_ops(out)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(out) + "\n")
    return deck, tstop, len(vec)


def header_param(header, name):
    """The value of `.param NAME=VALUE` in signoff's header (the last one, as ngspice takes it)."""
    found = re.findall(rf"(?im)^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", Path(header).read_text())
    if not found:
        raise CharacteriseError(f"{header}: no .param {name}")
    return float(found[-1])


def tx_calibration(folder, header, netlist, vdd, iref_a, res_scale):
    deck, tstop, width = tx_calibration_deck(folder, header, netlist, vdd, iref_a)
    text = _run(deck, tstop, folder, "tx_cal")
    v = parse_tagged(text, "txcal", [(0,)], width)[(0,)]
    vl, ptail = v[0:5], v[5:10]
    i_ch, iref, vbp, tail_mm, tail_lm, pad, dump = v[10:17]
    if not i_ch < 0:
        raise CharacteriseError(f"tx calibration: the channel's DC current {i_ch} A has the wrong sign")
    r_chan = 1.0 / -i_ch - 50.0
    if not 0.0 < r_chan < 20.0:
        raise CharacteriseError(f"tx calibration: the channel's DC resistance {r_chan:.4g} ohm is not "
                                "0 .. 20 ohm")
    if not all(0.02 < x < 0.5 * vdd for x in vl) or not all(np.diff(vl) < 0):
        raise CharacteriseError(f"tx calibration: pre-driver low levels {vl} V do not fall with the code")
    rfar = 50.0 * res_scale
    rterm = 50.0 * res_scale
    rl = 1.0 / (1.0 / rterm + 1.0 / (1.0 + rfar))     # the cal copy's stand-in channel: 1 ohm
    # the calibration copy: MSB main (de-emphasis 4: 15/19 of the MSB rail) and LSB post (4/19)
    # on the pad; its current gives the rail currents (the MSB rail twice the LSB)
    ipad = pad / rl
    i_l = ipad / (2 * 15 / 19 + 4 / 19)
    cal = {"vdd": vdd, "vl": vl, "ptail": ptail, "vbp": vbp, "iref": iref,
           "tail_on": 0.5 * ((tail_mm - vl[CAL_LEVELS[0]]) + (tail_lm - vl[CAL_LEVELS[1]])),
           "i_rail": (2 * i_l, i_l), "rl": 1.0 / (1.0 / rterm + 1.0 / (r_chan + rfar)),
           "rfar": rfar, "res_scale": res_scale, "r_chan": r_chan,
           "cap_scale": header_param(header, "cap_scale")}
    return r_chan, cal


def level_ops(symbol, previous):
    """The level-code pairs (msb, lsb) whose operating points a (symbol, previous symbol) needs,
    and the map {(msb, lsb): the pair whose levels it takes}.

    A rail whose two taps (main and post) are both off steers its whole tail current into the
    dump: the pads then do not depend on that rail's level code, but through the leakage of
    switches that are off (within 2 uV at tt: every entry of the full table of 3200 ops against
    its copy). Such a rail's code is held at 2 and its entries copied."""
    mm, lm, mp, lp = tap_bits(symbol, previous)
    msbs = range(LEVEL_CODES) if (mm or mp) else [2]
    lsbs = range(LEVEL_CODES) if (lm or lp) else [2]
    ops = [(m, l) for m in msbs for l in lsbs]
    source = {(m, l): (m if (mm or mp) else 2, l if (lm or lp) else 2)
              for m in range(LEVEL_CODES) for l in range(LEVEL_CODES)}
    return ops, source


TX_CHECK = (2, 1, 4)          # (symbol, previous, de-emphasis): a deck run in full to check the copies


def tx_table_deck(folder, header, netlist, vdd, symbol, previous, deemph, iref_a, r_chan, cal, ops, name=None):
    """Deck of one (symbol, previous symbol, de-emphasis code): one copy of the DC path and an op
    for each level-code pair of `ops` (changed by `alter`), from nodesets predicted at level
    codes (2, 2). Returns (deck, keys, width): keys (msb, lsb), width 2 (pad_tx, pad_rx in uV).

    One copy a deck: in a deck of sixteen copies ngspice's time a Newton iteration grew about
    fifty-fold (matrix reordering and the nodesets' row clearing grow faster than the circuit).
    """
    name = name or f"tx_dc_s{symbol}p{previous}d{deemph}"
    out = _deck_head(f"tx DC table, symbol {symbol} after {previous}, de-emphasis {deemph}", header, netlist)
    out.append("Vdd_dc vdd_dc 0 {vdd}")
    ref = (2, 2)
    for k in range(codes.LEVEL_BITS):
        out.append(f"Vlm{k} lm{k} 0 {vdd if codes.level_bits(ref[0])[k] else 0:.6g}")
        out.append(f"Vll{k} ll{k} 0 {vdd if codes.level_bits(ref[1])[k] else 0:.6g}")
    level_nets = ([f"lm{k}" for k in range(4)], [f"ll{k}" for k in range(4)])
    bits = tap_bits(symbol, previous)
    out += _path_copy("x", bits, deemph, vdd, iref_a, r_chan, level_nets)
    out += _nodeset_lines(dc_copy_nodes(predict_levels(bits, deemph, *ref, cal), "x"))
    out.append(".control")
    for m, l in ops:
        for k in range(codes.LEVEL_BITS):
            out.append(f"alter vlm{k} dc = {vdd if codes.level_bits(m)[k] else 0:.6g}")
            out.append(f"alter vll{k} dc = {vdd if codes.level_bits(l)[k] else 0:.6g}")
        out.append("op")
        # in uV: echo prints six significant digits, 1 uV below 1 V
        out += _echo_values("txdc", (m, l), ["v(padtx_x)*1e6", "v(padrx_x)*1e6"])
    _finish_ops(out)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(out) + "\n")
    return deck, [tuple(k) for k in ops], 2


COPY_TOL = 5e-6               # V: a copied entry against its own op (TX_CHECK's deck)


def tx_table(folder, header, netlist, vdd, res_scale, iref_a, pool=None, levels_checked=None):
    """The DC table: {'pad_tx_v', 'pad_rx_v'} as arrays [msb][lsb][de][symbol][previous], the
    channel's DC resistance 'r_chan_ohm' that the table's decks use, the calibration 'cal' and
    'figures'.

    The four decks of the symbols held at de-emphasis 0 run first, and the DRAM pad's levels at
    the nominal level codes are checked (check_pam4_levels) before the other 125: a driver that
    can't be a PAM4 driver fails in seconds. levels_checked: a function called (no argument)
    once they have passed, before the other decks (characterise() starts its PI worker there)."""
    r_chan, cal = tx_calibration(folder, header, netlist, vdd, iref_a, res_scale)
    held = [(s, s, 0, False) for s in range(SYMBOLS)]
    jobs = [(s, p, d, False) for d in range(DEEMPH_CODES) for s in range(SYMBOLS) for p in range(SYMBOLS)]
    jobs = [j for j in jobs if j not in held] + [TX_CHECK + (True,)]
    full = [(m, l if m % 2 == 0 else LEVEL_CODES - 1 - l) for m in range(LEVEL_CODES) for l in range(LEVEL_CODES)]

    def one(job):
        s, p, d, check = job
        ops, source = level_ops(s, p)
        deck, keys, width = tx_table_deck(folder, header, netlist, vdd, s, p, d, iref_a, r_chan, cal,
                                          full if check else ops,
                                          name=f"tx_dc_s{s}p{p}d{d}_full" if check else None)
        text = _run(deck, None, folder, deck.stem)
        return job, source, parse_tagged(text, "txdc", keys, width)

    def run(batch):
        return list(pool.map(one, batch)) if pool else [one(j) for j in batch]

    tx = np.full((LEVEL_CODES, LEVEL_CODES, DEEMPH_CODES, SYMBOLS, SYMBOLS), np.nan)
    rx = np.full_like(tx, np.nan)
    checked = None

    def fill(results):
        nonlocal checked
        for (s, p, d, check), source, found in results:
            if check:
                checked = found
                continue
            for key, (m0, l0) in source.items():
                vt, vr = found[(m0, l0)]
                tx[key[0], key[1], d, s, p] = vt * 1e-6
                rx[key[0], key[1], d, s, p] = vr * 1e-6

    fill(run(held))
    m, l = NOMINAL_CODES["msb"], NOMINAL_CODES["lsb"]
    check_pam4_levels([rx[m, l, 0, s, s] for s in range(SYMBOLS)], m, l)
    if levels_checked:
        levels_checked()
    fill(run(jobs))
    s, p, d = TX_CHECK
    worst = copy_deviation(tx[:, :, d, s, p], rx[:, :, d, s, p], checked)
    if worst > COPY_TOL:
        raise CharacteriseError(f"tx table: a copied entry of symbol {s} after {p}, de-emphasis {d} sits "
                                f"{worst * 1e6:.1f} uV from its own op, more than {COPY_TOL * 1e6:g} uV")
    check_tx_table(tx, rx)
    ops = sum(len(level_ops(s, p)[0]) for s in range(SYMBOLS) for p in range(SYMBOLS)) * DEEMPH_CODES
    return {"pad_tx_v": tx, "pad_rx_v": rx, "r_chan_ohm": r_chan, "cal": cal,
            "figures": {"tx_ops": ops + len(full), "tx_copy_check_uv": worst * 1e6,
                        "tx_rlm_nominal": level_ratio([rx[m, l, 0, s, s] for s in range(SYMBOLS)])}}


def copy_deviation(tx, rx, checked):
    """The largest |difference| (V) between a (symbol, previous, de-emphasis) slice of the table,
    tx and rx [msb][lsb], and its own ops `checked` {(msb, lsb): (pad_tx uV, pad_rx uV)}."""
    if not checked:
        raise CharacteriseError("tx table: no ops to check the copies against")
    return max(max(abs(vt * 1e-6 - tx[m][l]), abs(vr * 1e-6 - rx[m][l])) for (m, l), (vt, vr) in checked.items())


# The least ratio of level mismatch (RLM, 3 * the smallest step / (V3 - V0): 1 for equal steps;
# the specification's rlm_0db and rlm_trained rows ask 0.92 or more, measured after level trim)
# that the DRAM pad's four DC levels at the nominal level codes (NOMINAL_CODES, de-emphasis 0,
# each symbol held) may show. A working driver gives 0.973 at tt, 0.963 at ss and 0.977 at ff at
# these codes (runs C3K1, C3K2, model/params/ff.json), and over the level trim's 25 code pairs
# the RLM of one table spans 0.83 .. 0.976 at tt and 0.77 .. 0.969 at ss: the trim moves it by
# 0.2 at most, so a driver at 0.5 at the nominal codes is far from 0.92 at any pair. A driver
# whose MSB legs carry the LSB legs' current (symbols 1 and 2 at one level) gives 0.068
# (run C3K3). 0.5 lies far from both: a design that far off is not a PAM4 driver for the model
# to train on, and its table is refused at once rather than after the whole characterisation
# and a training that times out.
RLM_MIN = 0.5


def level_ratio(levels):
    """3 * min(step) / (V3 - V0) of four levels (V): the RLM of measure.rlm for rising levels,
    and for levels out of order the same expression (a step <= 0 gives a ratio <= 0; a span
    V3 - V0 <= 0 gives -inf)."""
    v = np.asarray(levels, float)
    if v.shape != (SYMBOLS,) or not np.all(np.isfinite(v)):
        raise CharacteriseError(f"need {SYMBOLS} finite levels, not {levels!r}")
    span = v[-1] - v[0]
    if not span > 0:
        return -math.inf
    return float(3 * np.min(np.diff(v)) / span)


def check_pam4_levels(levels, msb, lsb):
    """Refuse the DRAM pad's levels (V) of symbols 0..3, each held, de-emphasis 0, at the level
    codes msb, lsb, that no working PAM4 driver gives: not in rising order, or a step so far
    below the others that their RLM (level_ratio) is under RLM_MIN."""
    ratio = level_ratio(levels)
    shown = ", ".join(f"{x * 1e3:.2f}" for x in levels)
    if not np.all(np.diff(levels) > 0):
        raise NotPam4Error(f"tx table: the DRAM pad's DC levels of symbols 0..3 at level codes {msb}/{lsb} and "
                                f"de-emphasis 0 are {shown} mV, not in rising order: no PAM4 driver gives them "
                                "(a slip in the driver's legs?)", levels, ratio)
    if ratio < RLM_MIN:
        raise NotPam4Error(f"tx table: the DRAM pad's DC levels of symbols 0..3 at level codes {msb}/{lsb} and "
                                f"de-emphasis 0 are {shown} mV: RLM {ratio:.3f}, below {RLM_MIN:g}, a step far below "
                                "the others that no working PAM4 driver gives (a slip in the driver's legs?)",
                                levels, ratio)
    return ratio


def check_tx_table(tx, rx):
    """Refuse a table that can't be a measurement of a working PAM4 driver: a gap, a level below
    -10 mV or above 0.5 V, the DRAM pad above the driver pad, or the DRAM pad's four held levels
    at the nominal codes and de-emphasis 0 out of order or with a step far below the others
    (check_pam4_levels)."""
    for name, a in (("pad_tx_v", tx), ("pad_rx_v", rx)):
        if a.shape != (LEVEL_CODES, LEVEL_CODES, DEEMPH_CODES, SYMBOLS, SYMBOLS) or not np.all(np.isfinite(a)):
            raise CharacteriseError(f"tx table {name}: not a full 5x5x8x4x4 table of numbers")
        if np.min(a) < -0.01 or np.max(a) > 0.5:
            raise CharacteriseError(f"tx table {name}: a level outside -0.01 .. 0.5 V "
                                    f"({np.min(a):.4g} .. {np.max(a):.4g} V)")
    if np.any(rx > tx + 1e-6):
        raise CharacteriseError("tx table: the DRAM pad above the driver pad at DC")
    m, l = NOMINAL_CODES["msb"], NOMINAL_CODES["lsb"]
    check_pam4_levels([rx[m, l, 0, s, s] for s in range(SYMBOLS)], m, l)


# ------------------------------------------------------------------------ part 4: PI phases
#
# The circuit of benches/pi.sp (wckbuf, pi, ckdrv on one WCK supply; ck and ckb each on a
# clock-net wire and three slicer clock inputs, each slicer's clock inverter with ckn on its wire
# and on the measured capacitance of a deciding slicer's tail and reset gates, SLICER_CK_LINES
# below; WCK quadrature 0..vdd trapezoids of 25 ps edges behind 100 ohm; the code bits 0..vdd
# trapezoids behind 100 ohm, stepped live) on a shorter schedule: code 0 from the start, then
# codes 1 .. 15 each held PI_SHORT WCK periods and one LSB as in benches/pi.sp (the same lag
# behind the moving code as there), read at the last rising edge of ck and ckb of each dwell;
# then code 16 held PI_LONG periods and code 17 PI_SHORT, read the same way. The changes come
# PI_CHANGE_PHASE after wi's 50 % point, the place against ck that benches/pi.sp uses. Code 0
# is read from code 16 (below): after the start-up ckb was still 0.3 ps from settled at tt.
#
# Quadrant q of the interpolator is quadrant 0 with its four inputs turned by q quarter periods
# (analog/pi.sp: every path from the four inputs to the pairs is the same; the bench's four
# phases are 62.5 ps rotations of one trapezoid), so the phase of code 16q + k is the phase of
# code k plus q*62.5 ps. Code 17 checks it in each run: it must sit within PI_SYMMETRY_TOL of
# code 1 plus 62.5 ps, on ck and on ckb, or the run fails. Against benches/pi.sp,
# which steps all 64 codes, the steps agree within 0.1 LSB (docs/runs.md, "Characterisation for
# the model"; 0.032 LSB at one step with this part at a largest step of 3 ps, P6 there), at
# about a third of its simulated time.

PI_CODES = codes.PI_CODES
PI_LSB = WCK_PERIOD / PI_CODES
PI_QUARTER = WCK_PERIOD / 4
PI_CHANGE_PHASE = 187.5e-12   # s after wi's 50 % point (benches/pi.sp: 3.8 ns less 112.5 ps)
PI_START_PERIODS = 14         # WCK periods from t = 0 (ck held low, ckb high by .ic) to the first
                              # change, as benches/pi.sp (its first change at 3.8 ns): at ss ckdrv
                              # starts slowly, and 8 periods left code 1 1.9 ps from settled; 11
                              # left code 17 0.26 ps from code 1's rotation at ss (C3K17). WCK
                              # sources starting at vdd/2 did not settle it faster (C3K9, tt)
PI_SHORT = 2                  # whole WCK periods of a code's dwell (plus one LSB), as benches/pi.sp
PI_LONG = 6                   # the same for code 16 (a change of quadrant), as benches/pi.sp; at ss
                              # the fourth period after the change still moved by 0.46 ps
PI_SEQUENCE = list(range(codes.PI_UNITS)) + [codes.PI_UNITS, codes.PI_UNITS + 1]
PI_SYMMETRY_TOL = 0.15e-12    # s
PI_SETTLE_TOL = 0.25 * WCK_PERIOD / 64   # s: 0.25 LSB, the bound of benches/pi.sp's post script
PI_TSTEP = 2e-12              # largest transient step (benches/pi.sp's). At 3 ps every phase lay
                              # within 0.14 ps of 2 ps's at tt, 0.07 ps at ss and 0.18 ps at ff
                              # (C3K8, C3K13, C3K28 against C3K1, C3K2, C3K29) for 26 % fewer
                              # iterations, but with it (and the step spliced at 1.75 ns) the
                              # ideal lane's training at ff kept level 4/3 instead of 2/3, where
                              # the transistor lane's RLM is 0.907 (Z4 of docs/runs.md, "Cost of
                              # CI, third cut"): the trim ties its combinations that closely, so
                              # the characterisation stays at 2 ps; 4 ps moved edges by 0.24 ps


def pi_schedule(start_periods=PI_START_PERIODS, short=PI_SHORT, long=PI_LONG, sequence=None):
    """[(code, start s, stop s)] of the dwells: the first code from t = 0, then each change at
    PI_CHANGE_PHASE after a wi edge; a quadrant's first code (16, 32, 48, and 0 after the
    first dwell) holds `long` periods and one LSB, the others `short` periods and one LSB."""
    seq = PI_SEQUENCE if sequence is None else list(sequence)
    t = start_periods * WCK_PERIOD + PI_CHANGE_PHASE
    out = [(seq[0], 0.0, t)]
    for c in seq[1:]:
        periods = long if c % codes.PI_UNITS == 0 else short
        stop = t + periods * WCK_PERIOD + PI_LSB
        out.append((c, t, stop))
        t = stop
    return out


def _pwl_bit(schedule, bit_of, vdd):
    """PWL text of a code bit over the schedule: 25 ps edges centred on each change."""
    pts = [(0.0, vdd * bit_of(schedule[0][0]))]
    last = pts[0][1]
    for code, start, _ in schedule[1:]:
        v = vdd * bit_of(code)
        if v != last:
            pts += [(start - EDGE / 2, last), (start + EDGE / 2, v)]
            last = v
    return st.pwl_text(pts)


def _wck_pulse(phase, high):
    """PULSE of a 0..vdd WCK trapezoid (25 ps edges) whose 50 % rising point is at phase mod 250 ps."""
    delay = (phase - EDGE / 2) % WCK_PERIOD
    v0, v1 = ("0", "{vdd}") if high else ("{vdd}", "0")
    return (f"PULSE({v0} {v1} {delay * 1e12:.4f}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p "
            f"{(WCK_PERIOD / 2 - EDGE) * 1e12:.4f}p {WCK_PERIOD * 1e12:g}p)")


# Each of the six slicers stands in the PI deck as its clock input sees it, as in benches/pi.sp
# (its header's Loads): the slicer's own clock inverter (the lines Nmp_ckinv, Nmn_ckinv of the
# slicer cell in the run's netlist, copied word for word) and its output ckn on the slicer's
# clock wire (Cw_ckn, the same) and on c_ckn, the charge that the tail gate and the four reset
# gates of a deciding slicer take over ckn's swing, over that swing. Measured at each corner on
# a whole slicer deciding every cycle (runs Q7, Q8, Q9 of docs/runs.md, "A cheaper load for the
# WCK path's decks"); the deck picks its corner's value by the supply, as benches/pi.sp does.
SLICER_CK_LINES = ("Nmp_ckinv", "Nmn_ckinv", "Cw_ckn")
SLICER_CKN_F = {0.665: 1.173e-15, 0.70: 1.325e-15, 0.735: 1.574e-15}   # vdd of ss, tt, ff: c_ckn
SLICER_CKN_PARAM = (f".param c_ckn={{vdd < 0.6825 ? {SLICER_CKN_F[0.665] * 1e15:.4g}f : "   # between ss and tt
                    f"(vdd > 0.7175 ? {SLICER_CKN_F[0.735] * 1e15:.4g}f : {SLICER_CKN_F[0.70] * 1e15:.4g}f)}}")


def slicer_clock_input(netlist_text):
    """The lines of the subcircuit slicer_ck (ports ck vdd vss): the clock inverter and ckn's wire
    of the .subckt slicer in a netlist's text, word for word, and Cl_ckn on {c_ckn}. A netlist
    without one slicer, or a slicer without one of those lines, raises CharacteriseError."""
    found = re.findall(r"(?ims)^\.subckt\s+slicer\s+inp\s+inn\s+ck\s+q\s+qb\s+vdd\s+vss\s*$(.*?)^\.ends\b",
                       netlist_text)
    if len(found) != 1:
        raise CharacteriseError(f"PI: the netlist holds {len(found)} .subckt slicer inp inn ck q qb vdd vss, not one")
    lines = {}
    for raw in found[0].splitlines():
        words = raw.split()
        if words and words[0] in SLICER_CK_LINES:
            if words[0] in lines:
                raise CharacteriseError(f"PI: the slicer holds {words[0]} twice")
            lines[words[0]] = " ".join(words)
    missing = [n for n in SLICER_CK_LINES if n not in lines]
    if missing:
        raise CharacteriseError(f"PI: the slicer holds no {', '.join(missing)}")
    if not lines["Nmp_ckinv"].split()[1:3] == lines["Nmn_ckinv"].split()[1:3] == ["ckn", "ck"]:
        raise CharacteriseError("PI: the slicer's clock inverter does not drive ckn from ck")
    return ([".subckt slicer_ck ck vdd vss"] + [lines[n] for n in SLICER_CK_LINES]
            + ["Cl_ckn ckn vss {c_ckn}", ".ends slicer_ck"])


def pi_deck(folder, header, netlist, vdd, ibias_a, schedule, tstep=PI_TSTEP, name="pi_char",
            q_loads=False, ckb_ic="{vdd}", slicers="clock"):
    """The deck of the PI phases; returns (deck, data, vectors, tstop).

    slicers: "clock", the six slicers as their clock inputs (slicer_clock_input), or "whole", the
    six whole slicers deciding every cycle near 150 mV (the deck before, kept to compare with).
    Against it the clock inputs moved every phase of ck and ckb by 0.0076 ps at most at tt, 0.0131
    at ss, 0.0098 at ff and 0.0078 at tt with wire_wck_scale 2 (about 0.007 to 0.012 ps earlier
    at every code), for 24,405 against 25,688 transient iterations at tt and 84.0 against 128.8
    CPU-s of ngspice (runs Q13 .. Q20 of docs/runs.md, "A cheaper load for the WCK path's decks",
    load average about 6); the ideal trainings on either (tt, ss, ff) kept the same codes for
    every lane, lane 0's every field equal (at ff lane 4's offset before the trim read one half
    code apart on one of its slicers).
    q_loads (whole slicers only): the kit-cell inputs on the slicers' q and qb; left out by
    default: at tt, with and without them, no edge of ck or ckb moved by more than 1 fs (their
    cells cost a third of the run's time)."""
    if slicers not in ("clock", "whole"):
        raise CharacteriseError(f"PI: slicers must be 'clock' or 'whole', not {slicers!r}")
    if q_loads and slicers != "whole":
        raise CharacteriseError("PI: q_loads needs whole slicers")
    out = _deck_head("PI phases", header, netlist)
    out += ["* WCK path on its own supply; wi's 50 % point at 0 mod 250 ps (the lane's WCK_PHASE = 0)",
            "Vdd_wck vddw 0 {vdd}"]
    for port, phase, high in (("wi", 0.0, True), ("wib", 0.0, False),
                              ("wq", WCK_PERIOD / 4, True), ("wqb", WCK_PERIOD / 4, False)):
        out.append(f"Vs_{port} s_{port} 0 {_wck_pulse(phase, high)}")
        out.append(f"Rs_{port} s_{port} {port} {CLOCK_R:g}")
    bits = {"s0": lambda c: codes.pi_bits(c)[0], "s1": lambda c: codes.pi_bits(c)[1]}
    for j in range(codes.PI_UNITS):
        bits[f"t{j}"] = (lambda j: lambda c: codes.pi_bits(c)[2][j])(j)
    for port, fn in bits.items():
        out.append(f"Vs_{port} s_{port} 0 {_pwl_bit(schedule, fn, vdd)}")
        out.append(f"Rs_{port} s_{port} {port} {CLOCK_R:g}")
    out += [f"Ib_pi vddw ibias {{{ibias_a:g}/res_scale}}",
            "Xwck wi wib wq wqb oi oib oq oqb vddw 0 wckbuf",
            "Xpi oi oib oq oqb s0 s1 " + " ".join(f"t{j}" for j in range(16)) + " ibias pio_p pio_n vddw 0 pi",
            "Xckd pio_p pio_n ck ckb vddw 0 ckdrv"]
    for n in ("oi", "oib", "oq", "oqb", "pio_p", "pio_n"):
        out.append(f"Cw_{n} {n} 0 {{wire_clk*cap_scale*wire_wck_scale}}")
    out += ["Cw_ck ck 0 {wire_clk*cap_scale}", "Cw_ckb ckb 0 {wire_clk*cap_scale}", "Vdd_rx vddr 0 {vdd}"]
    if slicers == "clock":
        out += ["* six slicer clock inputs, three on ck and three on ckb: each slicer's clock inverter,",
                "* ckn on the slicer's clock wire and on c_ckn (measured, by the corner's supply)",
                SLICER_CKN_PARAM]
        out += slicer_clock_input(Path(netlist).read_text(errors="replace"))
        out += [f"Xsl{k} {'ck' if k < 3 else 'ckb'} vddr 0 slicer_ck" for k in range(6)]
    else:
        out += ["* six slicers, three on ck and three on ckb, deciding every cycle near 150 mV",
                "Vpad spad 0 0.16", "Rs_pad spad pad 25", "Vth sth 0 0.14",
                "Rs_th sth vth 1k", "Cw_pad pad 0 {wire_local*cap_scale}", "Cw_vth vth 0 {wire_local*cap_scale}"]
        for k in range(6):
            out.append(f"Xsl{k} pad vth {'ck' if k < 3 else 'ckb'} q{k} qb{k} vddr 0 slicer")
            if q_loads:
                out.append(f"Xbq{k} 0 vddr q{k} yq{k} BUFx2_ASAP7_75t_R")
                out.append(f"Xbqb{k} 0 vddr qb{k} yqb{k} BUFx2_ASAP7_75t_R")
    out += ["* ckdrv's DC solution has ck and ckb at mid-rail, where the StrongARMs do not converge:",
            "* the operating point is found with ck low and ckb high, released at t = 0 (kept with",
            "* the clock inputs alone, so that the start-up is the one of the whole slicers)",
            f".ic v(ck)=0 v(ckb)={ckb_ic}", ".options klu"]
    vectors = ["v(wi)", "v(ck)", "v(ckb)", "v(s0)", "v(t0)"]
    out.append(".save " + " ".join(vectors))
    tstop = schedule[-1][2]
    out += [".control", f"tran 1p {tstop * 1e12:.4f}p 0 {tstep * 1e12:g}p", "rusage tranpoints traniter totiter trantime",
            "set wr_vecnames", f"wrdata {name}.txt " + " ".join(vectors), ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(out) + "\n")
    return deck, folder / f"{name}.txt", vectors, tstop


def pi_phases_from_edges(ck_edges, ckb_edges, schedule, wck_phase=0.0, settle_tol=None):
    """Per dwell of the schedule: the delays (s, in [0, 250 ps)) of the last rising edge of ck and
    of ckb before the dwell's end, after the previous 50 % point of the wi source (at wck_phase
    mod 250 ps). Returns (ck (dwells,), ckb (dwells,), moved (dwells,)): moved is the delay of the
    last edge less that of the edge before it in the same dwell (nan where the dwell holds one).

    Raises CharacteriseError when a dwell has no edge of ck or ckb in its last period, or (with
    settle_tol) when a dwell of two or more periods moved more than settle_tol between its last
    two edges.
    """
    out = {}
    moved = np.full(len(schedule), np.nan)
    for name, edges in (("ck", np.asarray(ck_edges, float)), ("ckb", np.asarray(ckb_edges, float))):
        delays = np.empty(len(schedule))
        for n, (code, start, stop) in enumerate(schedule):
            sel = edges[(edges >= stop - WCK_PERIOD) & (edges < stop)]
            if sel.size != 1:
                raise CharacteriseError(f"PI dwell {n} (code {code}): {sel.size} rising edges of {name} in "
                                        f"its last period [{(stop - WCK_PERIOD) * 1e9:.4f}, {stop * 1e9:.4f}) ns, not one")
            d = (sel[0] - wck_phase) % WCK_PERIOD
            delays[n] = d
            if name == "ck":
                prev = edges[(edges >= stop - 2 * WCK_PERIOD) & (edges < stop - WCK_PERIOD)]
                if prev.size == 1 and stop - 2 * WCK_PERIOD >= start:
                    moved[n] = float(pi_measure.wrap(d - (prev[0] - wck_phase) % WCK_PERIOD, WCK_PERIOD))
        out[name] = delays
    if settle_tol is not None:
        big = np.flatnonzero(np.abs(np.nan_to_num(moved)) > settle_tol)
        if big.size:
            n = int(big[0])
            raise CharacteriseError(f"PI dwell {n} (code {schedule[n][0]}) still moved {moved[n] * 1e12:.3f} ps "
                                    f"between its last two edges, more than {settle_tol * 1e12:g} ps")
    return out["ck"], out["ckb"], moved


def check_pi_phases(ck, ckb, lsb=PI_LSB):
    """Refuse phases that can't be the interpolator's: not 64 each, outside [0, 250 ps), or a step
    (code c to c+1, and 63 to 0 across the wrap) that does not move the phase later (<= 0) or
    moves it by more than half a period. ckb must sit half a period (within 10 %) from ck."""
    for name, a in (("ck_rise_s", ck), ("ckb_rise_s", ckb)):
        a = np.asarray(a, float)
        if a.shape != (PI_CODES,) or not np.all(np.isfinite(a)):
            raise CharacteriseError(f"PI {name}: not 64 finite phases")
        if np.any(a < 0) or np.any(a >= WCK_PERIOD):
            raise CharacteriseError(f"PI {name}: a phase outside 0 .. 250 ps")
        steps = pi_measure.wrap(np.diff(np.concatenate((a, a[:1]))), WCK_PERIOD)
        bad = np.flatnonzero(steps <= 0)
        if bad.size:
            k = int(bad[0])
            raise CharacteriseError(f"PI {name}: non-monotonic, the step from code {k} to {(k + 1) % PI_CODES} "
                                    f"is {steps[k] * 1e12:.3f} ps")
        if abs(np.sum(steps) - WCK_PERIOD) > 1e-15:
            raise CharacteriseError(f"PI {name}: the 64 steps wind {np.sum(steps) * 1e12:.3f} ps, not one period")
    skew = pi_measure.wrap(np.asarray(ckb) - np.asarray(ck) - WCK_PERIOD / 2, WCK_PERIOD)
    if np.max(np.abs(skew)) > 0.1 * WCK_PERIOD / 2:
        raise CharacteriseError(f"PI: ckb is {np.max(np.abs(skew)) * 1e12:.2f} ps from half a period after ck")


def rotate_quadrant(phases):
    """The 64 phases (s) of a quadrant's 16: code 16q + k at phases[k] + q*62.5 ps, mod 250 ps."""
    p = np.asarray(phases, float)
    if p.shape != (codes.PI_UNITS,):
        raise CharacteriseError(f"need 16 phases of one quadrant, got {p.size}")
    return np.concatenate([(p + q * PI_QUARTER) % WCK_PERIOD for q in range(4)])


def pi_phases(folder, header, netlist, vdd, ibias_a, schedule=None, tstep=PI_TSTEP, name="pi_char",
              slicers="clock"):
    """{'ck_rise_s', 'ckb_rise_s'} (64 each, s after wi's 50 % point) and the run's figures;
    slicers as pi_deck's."""
    schedule = pi_schedule() if schedule is None else schedule
    deck, data, vectors, tstop = pi_deck(folder, header, netlist, vdd, ibias_a, schedule, tstep, name,
                                         slicers=slicers)
    _run(deck, tstop, folder, name)
    t, w = spicerun.read_wrdata(data, vectors)
    ck = pi_measure.crossings(t, w["v(ck)"], vdd / 2, True, "ck")
    ckb = pi_measure.crossings(t, w["v(ckb)"], vdd / 2, True, "ckb")
    wi = pi_measure.crossings(t, w["v(wi)"], vdd / 2, True, "wi")
    d_ck, d_ckb, moved = pi_phases_from_edges(ck, ckb, schedule)
    seq = [c for c, _, _ in schedule]
    at = {c: n for n, c in reversed(list(enumerate(seq)))}     # the first dwell of each code
    for c in list(range(1, codes.PI_UNITS + 2)):
        if c not in at:
            raise CharacteriseError(f"PI: the schedule holds no dwell of code {c}")
    # code 0 from code 16 (a quarter period earlier): its long dwell follows a change as the
    # others do, where the start-up dwell had left ckb 0.3 ps from settled at tt
    ck_q0 = np.array([d_ck[at[16]] - PI_QUARTER] + [d_ck[at[c]] for c in range(1, codes.PI_UNITS)]) % WCK_PERIOD
    ckb_q0 = np.array([d_ckb[at[16]] - PI_QUARTER] + [d_ckb[at[c]] for c in range(1, codes.PI_UNITS)]) % WCK_PERIOD
    figures = {"pi_wi_lag_ps": float(np.median(pi_measure.wrap(wi, WCK_PERIOD))) * 1e12,
               "pi_tstop_ns": tstop * 1e9}
    for clock, d in (("ck", d_ck), ("ckb", d_ckb)):
        err = float(pi_measure.wrap(d[at[17]] - d[at[1]] - PI_QUARTER, WCK_PERIOD))
        figures[f"pi_symmetry_{clock}_ps"] = err * 1e12
        if abs(err) > PI_SYMMETRY_TOL:
            raise CharacteriseError(f"PI: {clock} at code 17 sits {err * 1e12:.3f} ps from code 1 plus a quarter "
                                    f"period, more than {PI_SYMMETRY_TOL * 1e12:g} ps: the quadrants are not "
                                    "rotations of each other")
        figures[f"pi_start_{clock}_ps"] = float(pi_measure.wrap(d[0] - d[at[16]] + PI_QUARTER, WCK_PERIOD)) * 1e12
    ck_phase, ckb_phase = rotate_quadrant(ck_q0), rotate_quadrant(ckb_q0)
    check_pi_phases(ck_phase, ckb_phase)
    steps = pi_measure.wrap(np.diff(np.concatenate((ck_phase, ck_phase[:1]))), WCK_PERIOD) / PI_LSB
    figures["pi_dnl_lsb"] = float(np.max(np.abs(steps - 1)))
    figures["pi_step_min_lsb"] = float(np.min(steps))
    figures["pi_step_max_lsb"] = float(np.max(steps))
    figures["pi_ck_code0_ps"] = float(ck_phase[0]) * 1e12
    # settling, as benches/pi.sp's post script checks it: each dwell after the start-up must
    # have moved less than PI_SETTLE_TOL between the two edges before its last
    later = np.abs(moved[1:])
    if not np.all(np.isfinite(later)):
        raise CharacteriseError("PI: a dwell after the start-up holds fewer than two edges to check its settling on")
    n = int(np.argmax(later)) + 1
    figures["pi_moved_max_ps"] = float(later.max()) * 1e12
    figures["pi_moved_c16_ps"] = float(moved[at[16]]) * 1e12
    if later.max() > PI_SETTLE_TOL:
        raise CharacteriseError(f"PI: not settled: dwell {n} (code {seq[n]}) moved {later.max() * 1e12:.3f} ps "
                                f"between its last two edges, more than {PI_SETTLE_TOL * 1e12:.3f} ps")
    return {"ck_rise_s": ck_phase, "ckb_rise_s": ckb_phase, "steps_lsb": steps}, figures


def compare_pi(ck_rise_s, summary):
    """Steps (LSB) of a parameter file's ck phases against a pi bench's pi_summary.json (its
    'steps_lsb', 64 steps: code c to c+1, the last 63 to 0): (differences, largest |difference|).
    Raises CharacteriseError on a summary without 64 steps."""
    ref = np.asarray(summary.get("steps_lsb", []), float)
    if ref.shape != (PI_CODES,) or not np.all(np.isfinite(ref)):
        raise CharacteriseError("the pi bench's summary holds no 64 steps_lsb")
    ck = np.asarray(ck_rise_s, float)
    if ck.shape != (PI_CODES,):
        raise CharacteriseError("need 64 ck phases")
    mine = pi_measure.wrap(np.diff(np.concatenate((ck, ck[:1]))), WCK_PERIOD) / PI_LSB
    diff = mine - ref
    return diff, float(np.max(np.abs(diff)))


# ------------------------------------------------------------- part 2 and 3: step and crosstalk

STEP_IDLE_UI = 8              # symbol 0 after the operating point before the step: the clocks
                              # start and the serialiser's nodes settle; the tail bias is at DC
                              # from the start (the driver bench's 36 UI were for a ramped start)
STEP_SPLICE = 2.5e-9          # s after the stepped symbol's window: the transistor run's samples;
                              # a splice at 1.75 ns moved the normalised steps by at most 0.0006
                              # at tt and 0.0020 at ss (C3K16), 1.5 ns by 0.0039 at ss, 1.25 ns by
                              # 0.019, but 1.75 ns is not kept, for the training's sake (PI_TSTEP)
STEP_LENGTH = 12e-9           # s: the step's samples end here; from STEP_SPLICE on they follow
                              # the channel's own linear tail (channel/rlgc.py), scaled to meet
                              # the transistor run there and the DC table's level at the end
STEP_DT = 2e-12               # s between samples of the step and the crosstalk
STEP_TSTEP = 2e-12            # largest transient step (benches/driver.sp's)
STEP_PRE = 0.002              # a step's samples start where it first leaves 0 by this share
XTALK_START = 0.5e-9          # s: the neighbour's source starts its edge (held 0 V before)
XTALK_RESPONSE = 3.5e-9       # s of crosstalk response recorded from its start
SLICER_INN_V = 0.15           # V behind 1 kohm: a selector's output for the slicers held in reset
POWER_UP = 200e-12            # s, supplies ramp from 0 V (uic start)


STEP_T_OFFSET = 62.5e-12      # s: the step deck's t = 0 is this long before the lane frame's 0,
                              # in the middle of window 3 (ck180 and ck270 high): every mux4 has
                              # one branch driving its inner node at the operating point (with all
                              # clocks low the post rails' muxes left theirs floating)


def stream_sources(levels, vdd, t_offset=0.0):
    """{port: PWL text} of the sixteen 2 GBd streams of analog/tx.sp for a symbol sequence
    (symbol k leaves the serialiser in [k*UI, (k+1)*UI) of the lane frame, t_offset later in the
    deck; post rails inverted and one UI late), 0 .. vdd."""
    return {port: st.pwl_text([(t, b * vdd) for t, b in pts])
            for port, pts in st.mux_stream_points(levels, t_offset).items()}


def clock_source(phase, period, t_offset=0.0):
    """PULSE text of a 0..vdd clock, 50 % duty, 25 ps edges, rising through 50 % at phase mod
    period of the lane frame (t_offset later in the deck), whose value at t = 0 is the periodic
    waveform's: it starts high when the clock is high at t = 0. Raises CharacteriseError when
    t = 0 falls on an edge."""
    x = (-(phase + t_offset)) % period              # time since the last rising 50 % point
    if EDGE / 2 <= x <= period / 2 - EDGE / 2:      # high at t = 0
        td = (period / 2 - EDGE / 2 - x) % period
        return (f"PULSE({{vdd}} 0 {td * 1e12:.4f}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p "
                f"{(period / 2 - EDGE) * 1e12:.4f}p {period * 1e12:g}p)")
    if period / 2 + EDGE / 2 <= x <= period - EDGE / 2:
        td = (period - EDGE / 2 - x) % period
        return (f"PULSE(0 {{vdd}} {td * 1e12:.4f}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p "
                f"{(period / 2 - EDGE) * 1e12:.4f}p {period * 1e12:g}p)")
    raise CharacteriseError(f"clock of phase {phase * 1e12:g} ps: t = 0 falls on one of its edges")


def _rx_end(out, netlist, pad="pad_rx"):
    """The DRAM end as the lane has it (analog/rx.sp): 50 ohm to vss and its wire load on the
    pad; the receive CTLE from the pad to slin (the ctle cell, its ports as the netlist's
    .subckt line gives them, ctle_connections); slin's wire load and six slicer inputs, the
    slicers held in reset (ck low behind 100 ohm), each inn at a selector's level."""
    conn = ctle_connections(netlist_ports(netlist, "ctle"), pad)
    out += [f"Rterm {pad} 0 {{50*res_scale}}", f"Cw_{pad} {pad} 0 {{wire_local*cap_scale}}",
            "Vdd_rx vdd_rx 0 {vdd}"]
    if "ibias_ctle" in conn.values():
        out.append(f"Ib_ctle vdd_rx ibias_ctle {{{ctle_ibias_a():g}/res_scale}}")
    # the peaking code pins at the reset code: static levels behind CLOCK_R, as the clock pins
    for port, bit in zip(("pk0", "pk1"), codes.peaking_bits(codes.PEAKING_RESET)):
        if port in conn.values():
            out += [f"V{port} s_{port} 0 {'{vdd}' if bit else 0}", f"R{port} s_{port} {port} {CLOCK_R:g}"]
    out += [f"Xctle {' '.join(conn[p] for p in conn)} ctle", "Cw_slin slin 0 {wire_local*cap_scale}",
            "Vck_rst s_ck_rst 0 0", f"Rck_rst s_ck_rst ck_rst {CLOCK_R:g}",
            "Cw_ck_rst ck_rst 0 {wire_clk*cap_scale}", f"Vinn s_inn 0 {SLICER_INN_V:g}", "Rinn s_inn inn 1k",
            "Cw_inn inn 0 {wire_local*cap_scale}"]
    for k in range(6):
        out.append(f"Xsl{k} slin inn ck_rst q{k} qb{k} vdd_rx 0 slicer")


def _rx_end_nodes(vdd):
    """Nodesets of _rx_end's slicers in reset: the NOR latch holds (q low, qb high), the
    StrongARM's inner nodes reset low, its tail off (ckn high)."""
    out = {}
    for k in range(6):
        out[f"q{k}"], out[f"qb{k}"] = 0.0, vdd
        for n in ("mp", "mm", "op", "om"):
            out[f"xsl{k}.{n}"] = 0.0
        out[f"xsl{k}.ckn"] = vdd
        out[f"xsl{k}.xq"] = vdd
        out[f"xsl{k}.xqb"] = vdd
    return out


def step_deck(folder, header, netlist, vdd, c, cal, start="ic", name="tx_step", levels_at_rest=None):
    """The transmit path of analog/tx.sp stepping from symbol 0 to 3 at de-emphasis 0 and the
    level codes c['msb'], c['lsb'] into the channel and the DRAM end (the neighbour quiet), the
    stimulus of benches/driver.sp (clocks behind 100 ohm, streams through kit cells) in the lane's
    time frame, STEP_T_OFFSET later. Returns (deck, data, vectors, tstop, t_step): t_step the
    stepped symbol's window opening in the deck (s).

    start 'ic' (the characterisation's): the transient starts (uic) from the node voltages that
    predict_levels gives for symbol 0 after 0 with the supplies at vdd, the serialisers', s2d's
    and slicers' nets at their static levels; the rest of the circuit (the channel, the devices'
    inner nodes) from 0 V, which at symbol 0 is where it sits. STEP_IDLE_UI of symbol 0 follow,
    and the pads must sit within 0.2 % of the swing of the DC table's levels before the step.
    'op': the same values as nodesets for the operating point, which failed at tt (gmin stepping
    and source stepping failed, or source stepping took a minute; docs/failures.md).
    'uic': from 0 V with the supplies ramped over POWER_UP, as benches/driver.sp started before
    it began from a transient operating point (the tail bias then needed that bench's 36 UI to
    settle, which STEP_IDLE_UI does not give)."""
    levels = np.concatenate((np.zeros(STEP_IDLE_UI, dtype=np.int8),
                             np.full(int(np.ceil(STEP_SPLICE / UI)) + 4, 3, dtype=np.int8)))
    levels = levels[: 4 * (len(levels) // 4)]
    t_step = STEP_IDLE_UI * UI + STEP_T_OFFSET
    tstop = t_step + STEP_SPLICE
    out = _deck_head("transmit path step", header, netlist, ["analog/tx.sp", "channel/channel.sp"])
    supplies = ["vdd_ser", "vdd_drv", "vdd_bench"]
    for sup in supplies:
        out.append(f"V{sup} {sup} 0 " + ("{vdd}" if start in ("op", "ic") else f"PWL(0 0 {POWER_UP * 1e12:g}p {{vdd}})"))
    for p, text in stream_sources(levels, vdd, STEP_T_OFFSET).items():
        out.append(f"Vs_{p} s_{p} 0 {text}")
        out.append(f"Rs_{p} s_{p} a_{p} {CLOCK_R:g}")
        out.append(f"Xbuf_{p} 0 vdd_bench a_{p} {p} BUFx4_ASAP7_75t_R")
    for k, ck in enumerate(("ck0", "ck90", "ck180", "ck270")):
        out.append(f"Vs_{ck} s_{ck} 0 {clock_source(k * UI, CK_PERIOD, STEP_T_OFFSET)}")
        out.append(f"Rs_{ck} s_{ck} {ck} {CLOCK_R:g}")
    lm = ["vdd_drv" if b else "0" for b in codes.level_bits(c["msb"])]
    ll = ["vdd_drv" if b else "0" for b in codes.level_bits(c["lsb"])]
    d = ["0"] * 7
    out.append(f"Iiref vdd_drv iref {{{c['iref_a']:g}/res_scale}}")
    streams = " ".join(f"{r}{i}" for r in ("dm", "dl", "pm", "pl") for i in range(4))
    out.append(f"Xtx {streams} ck0 ck90 ck180 ck270 {' '.join(lm)} {' '.join(ll)} {' '.join(d)} iref "
               "pad_tx vdd_ser vdd_drv 0 tx")
    out += ["Xch pad_tx pad_rx na nb 0 channel",
            "* the neighbour DQ quiet: its source at 0 V behind 50 ohm, its far end 50 ohm",
            "Rna na 0 {50*res_scale}", "Rnb nb 0 {50*res_scale}"]
    _rx_end(out, netlist)
    if start in ("op", "ic"):
        rest = levels_at_rest or predict_levels(tap_bits(0, 0), 0, c["msb"], c["lsb"], cal)
        nodes = tx_path_nodes(rest)
        # the serialisers' and s2d's nets at symbol 0 (main rails 0, post rails 1), kit cells too
        for rail, bit in (("m", 0), ("l", 0)):
            for prefix, b in (("d", bit), ("p", 1 - bit)):
                for i in range(4):
                    nodes[f"{prefix}{rail}{i}"] = vdd * b
                    nodes[f"a_{prefix}{rail}{i}"] = vdd * b
                    nodes[f"xbuf_{prefix}{rail}{i}.n1"] = vdd * (1 - b)   # the kit cell's inner node
        for net, inst, bit in (("sm", "mm", 0), ("sl", "lm", 0), ("tm", "mp", 1), ("tl", "lp", 1)):
            nodes[f"xtx.{net}"] = vdd * bit
            nodes[f"xtx.xmux_{inst}.x"] = vdd * (1 - bit)
            for i in range(4):          # the stacks' inner nodes at their rails (no charge to share)
                for n in ("a", "b"):
                    nodes[f"xtx.xmux_{inst}.xn{i}{n}"] = 0.0
                    nodes[f"xtx.xmux_{inst}.xp{i}{n}"] = vdd
            for s2d in ((f"xs2d_{inst}_a", f"xs2d_{inst}_b") if inst in ("mm", "mp") else (f"xs2d_{inst}",)):
                nodes[f"xtx.{s2d}.a"] = vdd * (1 - bit)
                nodes[f"xtx.{s2d}.b"] = vdd * bit
        nodes.update(_rx_end_nodes(vdd))
        for sup in ("vdd_ser", "vdd_drv", "vdd_bench", "vdd_rx"):
            nodes[sup] = vdd
        lines = _nodeset_lines(nodes)
        out += lines if start == "op" else [line.replace(".nodeset", ".ic", 1) for line in lines]
    out.append(".options klu")
    vectors = ["v(pad_tx)", "v(pad_rx)"]
    out.append(".save " + " ".join(vectors))
    uic = " uic" if start in ("uic", "ic") else ""
    out += [".control", f"tran 1p {tstop * 1e12:.4f}p 0 {STEP_TSTEP * 1e12:g}p{uic}", "rusage tranpoints traniter totiter trantime",
            "set wr_vecnames", f"wrdata {name}.txt " + " ".join(vectors), ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(out) + "\n")
    return deck, folder / f"{name}.txt", vectors, tstop, t_step


def step_start(t, v, t_ref, v0, v1, dt=STEP_DT, pre=STEP_PRE):
    """The last multiple of dt (s after t_ref) before the step (v0 -> v1) first leaves v0 by
    `pre` of its swing after t_ref: where its samples start. Raises CharacteriseError when it
    never does."""
    t, v = _step_trace(t, v)
    if v1 == v0:
        raise CharacteriseError("step: equal levels before and after, nothing to normalise")
    g = (v - v0) / (v1 - v0)
    after = (t >= t_ref) & (np.abs(g) > pre)
    if not np.any(after):
        raise CharacteriseError("step: the response never leaves its first level")
    return dt * math.floor((t[np.flatnonzero(after)[0]] - t_ref) / dt + 1e-9)


def _step_trace(t, v):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise CharacteriseError("step: t must rise strictly and match v")
    if not np.all(np.isfinite(v)):
        raise CharacteriseError("step: a value that is not finite")
    return t, v


def normalised_step(t, v, t_ref, v0, v1, t0, stop, dt=STEP_DT):
    """A step response normalised 0 -> 1, (v - v0)/(v1 - v0), sampled at t_ref + t0 + n*dt for
    n = 0 .. while t0 + n*dt <= stop (s after t_ref). t, v: the waveform (s, V). Raises
    CharacteriseError when the data do not cover the span or the levels are equal."""
    t, v = _step_trace(t, v)
    if v1 == v0:
        raise CharacteriseError("step: equal levels before and after, nothing to normalise")
    n = int(math.floor((stop - t0) / dt + 1e-9)) + 1
    if n < 2:
        raise CharacteriseError("step: fewer than two samples in the span")
    grid = t_ref + t0 + dt * np.arange(n)
    if grid[0] < t[0] or grid[-1] > t[-1] * (1 + 1e-12):
        raise CharacteriseError(f"step: the samples {grid[0]:.6g} .. {grid[-1]:.6g} s lie outside the data "
                                f"{t[0]:.6g} .. {t[-1]:.6g} s")
    return (np.interp(grid, t, v) - v0) / (v1 - v0)


def channel_tail(t, res_scale, cap_scale, pads=("a", "b"), period=160e-9, f_max=40e9):
    """The channel's own step response at its two pads (channel/rlgc.py: the ladder's RLGC
    equations), a 1 V source behind the driver's 50 ohm back-termination at a, the DRAM end's
    50 ohm at b, the neighbour's ends in 50 ohm: {pad: response / its DC value} at times t (s)
    after the source's 25 ps edge starts."""
    sys.path.insert(0, str(ROOT / "channel"))
    import rlgc
    subckts, defaults = rlgc.read_channel()
    params = {**defaults, "cap_scale": cap_scale}
    r = 50.0 * res_scale
    freq = np.arange(0, f_max + 0.5 / period, 1 / period)
    v_left, v_right = rlgc.terminated(rlgc.abcd(subckts, "channel", freq, params), r, r)
    spectrum = rlgc.trapezoid_spectrum(freq, 1.0, 0.0, EDGE, period / 2) / period
    t = np.asarray(t, float)
    out = {}
    for pad, h in (("a", v_left[:, 0]), ("b", v_right[:, 0])):
        if pad not in pads:
            continue
        spec = h * spectrum
        v = np.full(t.shape, spec[0].real)
        for start in range(1, len(freq), 512):
            chunk = slice(start, start + 512)
            v += 2 * (np.exp(2j * np.pi * np.outer(t, freq[chunk])) @ spec[chunk]).real
        out[pad] = v / h[0].real                        # the DC value of the response to 1 V
    return out


def splice_tail(g, i_splice, tail):
    """g (normalised step samples) up to index i_splice, then the tail's shape from there on,
    scaled so that it meets g at i_splice and ends where the tail does relative to 1:
    g[i] = g_s + (1 - g_s) * (tail[i] - tail_s) / (1 - tail_s) for i > i_splice (g_s = g[i_splice],
    tail_s = tail[i_splice]). tail: the samples of the linear tail on the same grid as the
    result (its length sets the result's). Raises CharacteriseError where 1 - tail_s is under 1e-6."""
    g = np.asarray(g, float)
    tail = np.asarray(tail, float)
    if not 0 <= i_splice < min(len(g), len(tail)):
        raise CharacteriseError("splice: the splice point lies outside the samples")
    g_s, t_s = g[i_splice], tail[i_splice]
    if abs(1 - t_s) < 1e-6:
        raise CharacteriseError("splice: the tail has already settled at the splice point")
    out = np.array(tail, dtype=float)
    out[: i_splice + 1] = g[: i_splice + 1]
    out[i_splice + 1:] = g_s + (1 - g_s) * (tail[i_splice + 1:] - t_s) / (1 - t_s)
    return out


def rest_levels(folder, header, netlist, vdd, c, cal):
    """{role: volts} of predict_levels at the step's start (symbol 0 after 0, de-emphasis 0, the
    hand-set level codes), from one op of the DC path: the exact values where the prediction
    is rough, among them the post taps' tails, which only leakage holds at de-emphasis 0 (at ss
    the predicted ones left the driver pad 1.2 mV off its level after the step deck's idle)."""
    bits = tap_bits(0, 0)
    levels = predict_levels(bits, 0, c["msb"], c["lsb"], cal)
    nodes = dc_copy_nodes(levels, "x")
    roles = list(levels)
    deck, keys, width = tx_table_deck(folder, header, netlist, vdd, 0, 0, 0, c["iref_a"], cal["r_chan"], cal,
                                      [(c["msb"], c["lsb"])], name="tx_rest")
    text = deck.read_text()
    names = [n for role in roles for n in [_role_node(role, "x")]]
    extra = []
    for i in range(0, len(names), 20):
        extra += _echo_values("rest", (i // 20,), [f"v({n})*1e6" for n in names[i:i + 20]])
    text = text.replace(f"echo {OPS_DONE}", "\n".join(extra) + f"\necho {OPS_DONE}")
    deck.write_text(text)
    log = _run(deck, None, folder, deck.stem)
    rows = parse_tagged(log, "rest", [(i,) for i in range((len(names) + 19) // 20)],
                        None)
    values = [v for i in range(len(rows)) for v in rows[(i,)]]
    if len(values) != len(roles):
        raise CharacteriseError("rest levels: a value missing from the log")
    return {role: v * 1e-6 for role, v in zip(roles, values)}


def _role_node(role, suffix):
    """The node of _path_copy(suffix) that carries a role of predict_levels (one node a role)."""
    nodes = dc_copy_nodes({role: 0.0}, suffix)
    return next(iter(nodes))


def tx_step(folder, header, netlist, vdd, c, cal, dc, start="ic"):
    """{'dt_s', 't0_s', 'rx', 'tx'} and figures: the normalised full-scale step at each pad.

    dc: the DC table (tx_table): its levels at (msb, lsb, de-emphasis 0) for symbol 0 after 0 and
    symbol 3 after 3 normalise the step, so that it settles to 1 where the table says. The
    transistor run's samples reach STEP_SPLICE; the rest to STEP_LENGTH follows channel_tail,
    timed by the DRAM pad's 50 % crossing (the linear network's against the run's).
    """
    rest = rest_levels(folder, header, netlist, vdd, c, cal)
    deck, data, vectors, tstop, t_step = step_deck(folder, header, netlist, vdd, c, cal, start,
                                                   levels_at_rest=rest)
    _run(deck, tstop, folder, deck.stem)
    t, w = spicerun.read_wrdata(data, vectors)
    m, l = c["msb"], c["lsb"]
    out, fig = {"dt_s": STEP_DT}, {}
    pads = (("tx", "v(pad_tx)", dc["pad_tx_v"], "a"), ("rx", "v(pad_rx)", dc["pad_rx_v"], "b"))
    starts = {}
    for pad, key, table, _ in pads:
        v0, v1 = float(table[m, l, 0, 0, 0]), float(table[m, l, 0, 3, 3])
        before = float(np.interp(t_step - UI / 2, t, w[key]))
        fig[f"step_{pad}_idle_error_mv"] = (before - v0) * 1e3
        if abs(before - v0) > 0.002 * abs(v1 - v0):
            raise CharacteriseError(f"step: {key} sits {(before - v0) * 1e3:.3f} mV from the DC table's "
                                    "symbol-0 level before the step (more than 0.2 % of the swing): not at rest")
        starts[pad] = step_start(t, w[key], t_step, v0, v1)
    t0 = min(starts.values())                       # the driver pad's, the earlier
    n_splice = int(math.floor((STEP_SPLICE - t0) / STEP_DT + 1e-9))
    n_all = int(math.floor((STEP_LENGTH - t0) / STEP_DT + 1e-9)) + 1
    grid = t0 + STEP_DT * np.arange(n_all)          # s after the window opens
    # the linear network's time frame: its source edge starts at 0; align the DRAM pads' 50 % points
    g_rx_run = normalised_step(t, w["v(pad_rx)"], t_step, float(dc["pad_rx_v"][m, l, 0, 0, 0]),
                               float(dc["pad_rx_v"][m, l, 0, 3, 3]), t0, STEP_SPLICE)
    t50_run = grid[np.flatnonzero(g_rx_run >= 0.5)[0]]
    coarse = channel_tail(np.arange(0, 1.5e-9, 1e-12), cal["res_scale"], cal["cap_scale"], pads=("b",))["b"]
    t50_lin = np.flatnonzero(coarse >= 0.5)[0] * 1e-12
    shift = t50_run - t50_lin
    coarse_t = np.arange(0.0, STEP_LENGTH + 0.1e-9, 20e-12)
    lin = channel_tail(coarse_t, cal["res_scale"], cal["cap_scale"])
    tails = {port: np.interp(grid - shift, coarse_t, v) for port, v in lin.items()}
    for pad, key, table, port in pads:
        v0, v1 = float(table[m, l, 0, 0, 0]), float(table[m, l, 0, 3, 3])
        g = normalised_step(t, w[key], t_step, v0, v1, t0, STEP_SPLICE)
        fig[f"step_{pad}_at_splice"] = float(g[n_splice])
        fig[f"step_{pad}_linear_at_splice"] = float(tails[port][n_splice])
        out[pad] = splice_tail(g, n_splice, tails[port])
        fig[f"step_{pad}_end"] = float(out[pad][-1])
        fig[f"step_{pad}_delay_ps"] = starts[pad] * 1e12
    out["t0_s"] = t0
    fig["step_linear_shift_ps"] = shift * 1e12
    return out, fig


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
    out += [".control", "op"]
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
    mean = PI_OUT_MEAN * vdd / 0.7
    for port, high in (("inp", True), ("inn", False)):
        v0, v1 = mean - PI_OUT_SWING / 2, mean + PI_OUT_SWING / 2
        if not high:
            v0, v1 = v1, v0
        out.append(f"Vs_{port} s_{port} 0 PULSE({v0:.6g} {v1:.6g} 0 {WCK_PERIOD / 2 * 1e12:g}p "
                   f"{WCK_PERIOD / 2 * 1e12:g}p 0 {WCK_PERIOD * 1e12:g}p)")
        out.append(f"Rs_{port} s_{port} pio_{port} {{2000*res_scale}}")
        out.append(f"Cw_pio_{port} pio_{port} 0 {{wire_clk*cap_scale*wire_wck_scale}}")
    out += ["Xckd pio_inp pio_inn ck ckb vdd_wck 0 ckdrv",
            "Cw_ck ck 0 {wire_clk*cap_scale}", "Cw_ckb ckb 0 {wire_clk*cap_scale}"]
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
    out += [".ic v(ck)=0 v(ckb)={vdd}", ".options klu", ".save " + " ".join(vectors), ".control",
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


def slicer_aperture(folder, header, netlist, vdd, q_loads=False):
    """{'aperture_s'} and figures: the mean over the six slicers (three thresholds, ck rising and
    ckb falling crossings) of the offset of the input's threshold crossing from its clock's 50 %
    crossing at which the decision flips."""
    probe = [(APERTURE_PROBE - 1, "hold", -APERTURE_SWING)]     # the inputs at rest, 20 mV off
    deck, data, vectors, tstop = aperture_deck(folder, header, netlist, vdd, probe, {"ck": 0.0, "ckb": 0.0},
                                               "aperture_probe", (APERTURE_PROBE + 1) * WCK_PERIOD, q_loads)
    _run(deck, tstop, folder, deck.stem)
    t, w = spicerun.read_wrdata(data, vectors)
    edges0 = {clock: clock_phase(t, w[f"v({clock})"], vdd, (APERTURE_PROBE - 2.5) * WCK_PERIOD)
              for clock, _ in APERTURE_CLOCKS}
    plan = aperture_plan()
    deck, data, vectors, tstop = aperture_deck(folder, header, netlist, vdd, plan, edges0, q_loads=q_loads)
    _run(deck, tstop, folder, deck.stem)
    t, w = spicerun.read_wrdata(data, vectors)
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
    out += [".save " + " ".join(vectors), ".control",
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


# ------------------------------------------------------------------------ part 8: the CTLE
#
# The receive CTLE (the ctle cell, between the DRAM pad and the net slin of analog/rx.sp) at the
# corner, driven as in the lane: a source behind the line's 50 ohm into the pad node with the
# pad's 200 fF, then the DRAM end as the step deck has it (_rx_end: its wire load and rx's 50 ohm
# termination to vss, the ctle, slin's wire load and the six slicer inputs, held in reset, ck
# low behind 100 ohm, each inn at SLICER_INN_V behind 1 kohm). One deck, which runs the two
# analyses below at each peaking code 0..3 in turn, the code pins' sources (behind CLOCK_R, as
# _rx_end has them) set to the code's bits between them (ngspice's alter), so that each code's
# transient starts from its own operating point; the fit below is made for each code alone:
# - the static transfer: a DC sweep of the source over CTLE_SWEEP_V (the pad from below -20 mV
#   to above 350 mV at any res_scale), v(pad) and v(slin) at each point;
# - the step: a transient from the operating point at CTLE_LOW_V, a 25 ps edge to CTLE_HIGH_V
#   (source EMF, twice the pad's level at res_scale 1) at CTLE_T_RISE and back at CTLE_T_FALL.
# The stage's normalised step s (its output per unit step at its input node) is fitted from the
# pad's and slin's waveforms over both edges at once (fit_stage_step), so that the source's edge
# and the pad's own RC drop out and one linear stage stands for the rise and the fall alike; the
# fit's residual on each edge is printed (ctle_fit_rise_max_mv, ctle_fit_fall_max_mv).
#
# Why a 60 mV step with both edges: on a PRBS7 pad waveform of this lane through the transistor
# ctle (its first version; tt at de-emphasis 0, 2 and 4, ss at 2), the model's form with the
# step of a 150 mV rise (75 .. 225 mV) erred by 6.8 .. 9.3 mV rms at slin, with that of a 60 mV
# step fitted on both edges by 5.3 .. 7.8 mV rms (docs/runs.md, "Receive stage of the model",
# the design runs behind the method): the ctle is not linear in large fast steps (its overshoot
# on a 150 mV rise is cut, its fall slower), and a small step in the middle of the pad's range
# is its small-signal response. What the form leaves out is K10's there.
#
# Operating points: from ngspice's cold start each op of this circuit takes dynamic gmin
# stepping, about 2600 iterations (the six slicers' latches, the code decode), and the one deck
# of all codes made eight of them (each code's first DC point and its transient's op): about
# 21,000 of the part's 33,600 iterations at tt (run C3K1). With a .nodeset at the code's own
# operating point an op takes 4 iterations, but one deck holds one set of nodesets, and at a
# code other than the set's the decode's nodes start wrong and the op falls back to gmin
# stepping (a DC sweep of the pins from one code to another did too). So the part runs one
# coarse transient first (ctle_code_nodes: from the reset code's op, the only cold one, the pins
# stepped one bit at a time through the four codes, every node read at the end of each hold),
# then each code's own deck with nodesets at its own operating point: 12,300 iterations at tt
# and 12,500 at ss, the parameter file's ctle section the same within 3e-5 of the steps and
# 0 mV of the curves (runs C3K11, C3K14 against C3K1, C3K2). The fit (fit_stage_step) solves
# its normal equations dense, on one BLAS thread: 0.5 s a code where the sparse products took
# 5 s. The part: 28.1 CPU-s at ss (C3K14) against 59.2 (C3K2), at a load average of about 8.

CTLE_SWEEP_V = (-0.05, 0.79, 0.02)   # V: the source's DC sweep at the reset code (start, stop,
                                     # step), 43 points: the pad every 10 mV from -25 to 395 mV
CTLE_LOW_V, CTLE_HIGH_V = 0.24, 0.36  # V, source EMF: the pad at 120 and 180 mV (res_scale 1)
CTLE_T_RISE = 0.2e-9          # s: the rising edge starts
CTLE_T_FALL = 1.3e-9          # s: the falling edge starts
CTLE_STOP = 2.4e-9            # s
CTLE_TSTEP = 2e-12            # largest transient step (1 ps moved the stage's step, cascaded with
                              # the pad's, by 2e-4 at tt)
CTLE_DT = 1e-12               # s between samples of the fitted step
CTLE_PRE = 50e-12             # s of each fit window before its edge starts
CTLE_HOLD = 0.2e-9            # s at a window's end over which s is held at its last value (after
                              # 1.2 ns a 150 mV step had settled within 0.26 % at tt, ss and ff;
                              # with the peaking codes, the fitted step at 0.85 ns lay within
                              # 0.25 % of 1 at every code at tt)
CTLE_REST_TOL = 1e-4          # V: the pad's and slin's movement allowed before the edge
CTLE_END_TOL = 0.02           # the fitted step must end within this of 1
CTLE_SMOOTH = 0.25            # the fit's second-difference weight, per max |input increment|
CTLE_CURVE_SPAN_V = (-0.02, 0.35)    # V: the pad range that the static curve must cover
CTLE_DC_ITERATIONS = 400      # ngspice's itl2 for the DC sweeps (see ctle_deck)
CTLE_CHECK_V = (0.0, 0.64, 0.16)     # V: the check sweep at the codes other than the reset code,
                                     # 5 points (the pad from 0 to about 320 mV)
CTLE_CODE_DC_TOL = 0.5e-3     # V: a code's check sweep against the reset code's curve
CTLE_NODESETS = True          # each code's deck with nodesets at its own operating point
                              # (ctle_code_nodes); False: the one deck of all codes, every op
                              # from ngspice's cold start
CTLE_HOMOTOPY = ((codes.PEAKING_RESET, 0.0), (0, 0.3e-9), (2, 0.6e-9), (3, 0.9e-9))
                              # (code, s when it starts) of the homotopy run: one pin a change
CTLE_HOMOTOPY_STOP = 1.2e-9   # s
CTLE_HOMOTOPY_TSTEP = 10e-12  # s, largest step: the run only carries the solution code to code
CTLE_HOMOTOPY_READ = 20e-12   # s before a hold's end at which its node voltages are read


def netlist_ports(netlist, name):
    """The ports of `.subckt NAME` in a netlist file (continuation lines joined, parameters
    left out); CharacteriseError when the file holds no such subcircuit."""
    ports = spicerun.subckt_ports(netlist, name)
    if ports is not None:
        return ports
    raise CharacteriseError(f"{netlist}: no .subckt {name} (the ctle cell is not in the bench's cells)")


def ctle_connections(ports, pad="pad"):
    """{port: net} of the ctle instance, in the ports' order: in -> pad (the net named), out ->
    slin, vdd -> vdd_rx, vss -> 0, ibias -> ibias_ctle (fed by a current source, _rx_end), pk0,
    pk1 -> pk0, pk1 (the peaking code pins, held at the reset code by _rx_end). Any other port
    raises CharacteriseError."""
    nets = {"in": pad, "out": "slin", "vdd": "vdd_rx", "vss": "0", "ibias": "ibias_ctle",
            "pk0": "pk0", "pk1": "pk1"}
    unknown = [p for p in ports if p.lower() not in nets]
    if unknown:
        raise CharacteriseError(f"ctle: ports {unknown} have no connection in the characterisation's deck")
    for needed in ("in", "out", "vdd", "vss"):
        if needed not in [p.lower() for p in ports]:
            raise CharacteriseError(f"ctle: no port {needed}")
    return {p: nets[p.lower()] for p in ports}


def ctle_ibias_a():
    """The ctle's bias current (A) from ebbquad/stimulus.py (CTLE_IBIAS_A), for a ctle with an
    ibias port; CharacteriseError when the stimulus module holds none."""
    value = getattr(st, "CTLE_IBIAS_A", None)
    if not isinstance(value, (int, float)) or not value > 0:
        raise CharacteriseError("ctle: the cell has an ibias port but ebbquad/stimulus.py gives no CTLE_IBIAS_A")
    return float(value)


def ctle_sweep_points(sweep=CTLE_SWEEP_V):
    start, stop, step = sweep
    return int(round((stop - start) / step)) + 1


def ctle_deck(folder, header, netlist, vdd, name="ctle_char", code=None, nodes=None, homotopy=False):
    """The CTLE's deck (see the part's comment): at each peaking code in turn, its pins' sources
    (_rx_end's, behind CLOCK_R) set to the code's bits, the DC sweep (the full one at the reset
    code, the check sweep at the others) and the transient. Returns (deck, {code: data file},
    vectors, tstop, points, check points). CharacteriseError when the cell has no peaking pins
    pk0, pk1.

    code: that code alone (deck NAME_kCODE.sp, data NAME_kCODE.txt), with `nodes` ({node: V},
    the code's operating point from ctle_code_nodes) as nodesets over _rx_end_nodes' own.
    homotopy: the deck of ctle_code_nodes instead (name NAME): the pins' sources step through
    CTLE_HOMOTOPY in one coarse transient from the reset code's operating point, every vector
    written to NAME.raw (ASCII) and v(slin) to NAME.txt (the end time reached); returns (deck,
    raw file, data file, tstop, None, None)."""
    ports = [p.lower() for p in netlist_ports(netlist, "ctle")]
    if not all(p in ports for p in ("pk0", "pk1")):
        raise CharacteriseError("ctle: the cell has no peaking pins pk0, pk1: the parameter file needs the "
                                "stage at each peaking code")
    out = _deck_head("receive CTLE: static transfer and step at each peaking code", header, netlist)
    out += ["* the line's 50 ohm into the DRAM pad and its 200 fF; then the DRAM end as rx has it",
            f"Vs_pad s_pad 0 DC {CTLE_LOW_V:g} PWL(0 {CTLE_LOW_V:g} {CTLE_T_RISE * 1e12:g}p {CTLE_LOW_V:g} "
            f"{(CTLE_T_RISE + EDGE) * 1e12:g}p {CTLE_HIGH_V:g} {CTLE_T_FALL * 1e12:g}p {CTLE_HIGH_V:g} "
            f"{(CTLE_T_FALL + EDGE) * 1e12:g}p {CTLE_LOW_V:g})",
            "Rs_pad s_pad pad 50", "Cpad pad 0 {200f*cap_scale}"]
    _rx_end(out, netlist, pad="pad")
    out += _nodeset_lines({**_rx_end_nodes(vdd), **(nodes or {})})
    if homotopy:
        # the source held at CTLE_LOW_V; the pins' sources step code to code, one bit at a time
        for k, port in enumerate(("pk0", "pk1")):
            pts = [(0.0, vdd * codes.peaking_bits(CTLE_HOMOTOPY[0][0])[k])]
            for c, t in CTLE_HOMOTOPY[1:]:
                pts += [(t - EDGE / 2, pts[-1][1]), (t + EDGE / 2, vdd * codes.peaking_bits(c)[k])]
            line = f"V{port} s_{port} 0 "
            out = [(line + st.pwl_text(pts)) if o.startswith(line) else o for o in out]
        out = [f"Vs_pad s_pad 0 DC {CTLE_LOW_V:g}" if o.startswith("Vs_pad ") else o for o in out]
        tstop = CTLE_HOMOTOPY_STOP
        raw, data = folder / f"{name}.raw", folder / f"{name}.txt"
        out += [".control", f"tran 1p {tstop * 1e12:g}p 0 {CTLE_HOMOTOPY_TSTEP * 1e12:g}p",
                "rusage tranpoints traniter totiter trantime", "set filetype=ascii", f"write {raw.name}",
                f"wrdata {data.name} v(slin)", ".endc", ".end"]
        deck = folder / f"{name}.sp"
        deck.write_text("\n".join(out) + "\n")
        return deck, raw, data, tstop, None, None
    points, checks = ctle_sweep_points(), ctle_sweep_points(CTLE_CHECK_V)
    vectors = ["v(pad)", "v(slin)"]
    # the DC sweeps' iteration limit a point (ngspice's default 50): at code 0 the sweep's
    # continuation from a pad of 45 to 50 mV failed to converge and fell back to a transient
    # operating point with the pad at 120 mV (tt); with 400 every point converges directly
    out += [f".options itl2={CTLE_DC_ITERATIONS}", ".control"]
    data = {}
    for k in (range(CTLE_PEAKING_CODES) if code is None else [code]):
        bits = codes.peaking_bits(k)
        full = k == CTLE_PEAKING_RESET
        start, stop, step = CTLE_SWEEP_V if full else CTLE_CHECK_V
        out += [f"* peaking code {k}: pk0 {bits[0]}, pk1 {bits[1]}",
                f"alter vpk0 dc = {vdd * bits[0]:g}", f"alter vpk1 dc = {vdd * bits[1]:g}",
                f"dc vs_pad {start:g} {stop:g} {step:g}"]
        for i in range(points if full else checks):
            # in uV: echo prints six significant digits
            out += _echo_values("ctledc" if full else "ctlechk", (k, i),
                                [f"v(pad)[{i}]*1e6", f"v(slin)[{i}]*1e6"])
        data[k] = folder / f"{name}_k{k}.txt"
        out += [f"tran 1p {CTLE_STOP * 1e12:g}p 0 {CTLE_TSTEP * 1e12:g}p", "rusage tranpoints traniter totiter trantime",
                "set wr_vecnames", f"wrdata {data[k].name} " + " ".join(vectors)]
    out += [".endc", ".end"]
    deck = folder / (f"{name}.sp" if code is None else f"{name}_k{code}.sp")
    deck.write_text("\n".join(out) + "\n")
    return deck, data, vectors, CTLE_STOP, points, checks


def read_ascii_raw(path):
    """(names, values[point, vector]) of an ngspice ASCII raw file (`set filetype=ascii`,
    `write`): names as written (v(x), i(v1)). Raises CharacteriseError on a file that is missing,
    has no Variables or Values section, or whose values are not its points times its vectors."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CharacteriseError(f"{path}: can't read: {error}") from None
    head, sep, body = text.partition("\nValues:\n")
    m_vars = re.search(r"^No\. Variables:\s*(\d+)", head, re.MULTILINE)
    m_pts = re.search(r"^No\. Points:\s*(\d+)", head, re.MULTILINE)
    if not sep or not m_vars or not m_pts or "\nVariables:\n" not in head:
        raise CharacteriseError(f"{path}: not an ASCII raw file (no Variables, Points or Values)")
    nvar, npts = int(m_vars.group(1)), int(m_pts.group(1))
    names = [line.split()[1] for line in head.split("\nVariables:\n", 1)[1].splitlines() if line.strip()]
    if len(names) != nvar:
        raise CharacteriseError(f"{path}: {len(names)} variables listed, not {nvar}")
    words = body.split()
    if len(words) != npts * (nvar + 1):
        raise CharacteriseError(f"{path}: {len(words)} values where {npts} points of {nvar} vectors need "
                                f"{npts * (nvar + 1)}")
    try:
        values = np.array(words, dtype=float).reshape(npts, nvar + 1)
    except ValueError:
        raise CharacteriseError(f"{path}: a value is not a number") from None
    if not np.array_equal(values[:, 0], np.arange(npts)) or not np.all(np.isfinite(values)):
        raise CharacteriseError(f"{path}: garbled points")
    return names, values[:, 1:]


def homotopy_nodes(names, values, vdd):
    """{code: {node: V}} from the homotopy run's raw data (read_ascii_raw; the first vector the
    time): each node voltage (v(NODE), NODE without '#': no inner device nodes) at the end of
    each code's hold of CTLE_HOMOTOPY (CTLE_HOMOTOPY_READ before the next change, or the stop).
    Raises CharacteriseError without a time vector or a value outside -0.1 .. vdd + 0.1 V."""
    if not names or names[0].lower() != "time":
        raise CharacteriseError("ctle: the homotopy run's raw file has no time vector first")
    t = values[:, 0]
    ends = [t_next for _, t_next in CTLE_HOMOTOPY[1:]] + [CTLE_HOMOTOPY_STOP + CTLE_HOMOTOPY_READ]
    out = {}
    for (code, _), end in zip(CTLE_HOMOTOPY, ends):
        at = end - CTLE_HOMOTOPY_READ
        if at > t[-1] * (1 + 1e-9):
            raise CharacteriseError(f"ctle: the homotopy run ends before the hold of code {code}")
        nodes = {}
        for j, name in enumerate(names[1:], 1):
            m = re.fullmatch(r"v\(([^)#]+)\)", name.lower())
            if m:
                nodes[m.group(1)] = float(np.interp(at, t, values[:, j]))
        bad = [n for n, v in nodes.items() if not -0.1 <= v <= vdd + 0.1]
        if bad:
            raise CharacteriseError(f"ctle: the homotopy run puts {bad[0]} at {nodes[bad[0]]:.4g} V (code {code}), "
                                    "outside the supplies")
        out[code] = nodes
    if sorted(out) != list(range(CTLE_PEAKING_CODES)):
        raise CharacteriseError("ctle: the homotopy does not visit every peaking code")
    return out


def ctle_code_nodes(folder, header, netlist, vdd, name="ctle_codes"):
    """{code: {node: V}}: each peaking code's operating point (to within a few mV), for the
    nodesets of its own deck (ctle_deck(code=...)): one transient that starts from the reset
    code's operating point (the one op from ngspice's cold start of the part) and steps the code
    pins through CTLE_HOMOTOPY (homotopy_nodes)."""
    deck, raw, data, tstop, _, _ = ctle_deck(folder, header, netlist, vdd, name=name, homotopy=True)
    _run(deck, tstop, folder, name)
    return homotopy_nodes(*read_ascii_raw(raw), vdd)


def ctle_curve(found, points, code=None):
    """(in_v, out_v): the static curve from the deck's echoed sweep {(i,): [pad uV, slin uV]}
    (keys (code, i) with a code). Raises CharacteriseError when the pad does not rise with the
    source or the curve does not cover CTLE_CURVE_SPAN_V."""
    v = np.array([found[(i,) if code is None else (code, i)] for i in range(points)]) * 1e-6
    in_v, out_v = v[:, 0], v[:, 1]
    what = "ctle" if code is None else f"ctle: code {code}"
    if np.any(np.diff(in_v) <= 0):
        raise CharacteriseError(f"{what}: the pad does not rise with the source over the DC sweep")
    low, high = CTLE_CURVE_SPAN_V
    if in_v[0] > low or in_v[-1] < high:
        raise CharacteriseError(f"{what}: the sweep spans the pad over {in_v[0] * 1e3:.1f} .. {in_v[-1] * 1e3:.1f} mV, "
                                f"not {low * 1e3:g} .. {high * 1e3:g} mV")
    return in_v, out_v


def stage_matrix(x, n):
    """The matrix A (len(x) x n) of y = A s: the response y[m] on a uniform grid to the input x
    (normalised, sampled on the same grid, 0 before its first sample) of a stage whose step is
    s[k] at k samples after an input step, held at s[n-1] from there on. Each increment of x
    over a sample interval is spread over that interval (s linear between samples):
    y[m] = sum_j dx_j (s[m - j] + s[m - j + 1]) / 2. A scipy.sparse matrix."""
    from scipy import sparse
    x = np.asarray(x, float)
    m = x.size
    if not 2 <= n <= m:
        raise CharacteriseError("stage fit: the step needs 2 .. len(x) samples")
    dx = np.diff(np.concatenate(([0.0], x)))
    keep = np.flatnonzero(np.abs(dx) > 1e-9 * np.max(np.abs(dx)))
    band = int(keep[-1]) + 1 if keep.size else 1
    c = 0.5 * (dx[:band] + np.append(dx[1:band + 1], 0.0)[:band])    # c[i] = (dx_i + dx_{i+1})/2
    diags = [np.full(m, c[i]) for i in range(band)] + [np.full(m, 0.5 * dx[0])]
    full = sparse.diags(diags, [-i for i in range(band)] + [1], shape=(m, m + 1), format="csc")
    fold = sparse.lil_matrix((m + 1, n))
    fold[np.arange(n - 1), np.arange(n - 1)] = 1.0
    fold[np.arange(n - 1, m + 1), n - 1] = 1.0
    return full @ fold.tocsc()


_BLAS_SYMBOLS = (("scipy_openblas_get_num_threads64_", "scipy_openblas_set_num_threads64_"),
                 ("scipy_openblas_get_num_threads", "scipy_openblas_set_num_threads"),
                 ("openblas_get_num_threads64_", "openblas_set_num_threads64_"),
                 ("openblas_get_num_threads", "openblas_set_num_threads"))


class _OneBlasThread:
    """A context in which the OpenBLAS libraries loaded in this process (numpy's) run one
    thread, their counts restored after (found through /proc/self/maps, Linux; elsewhere, or
    with another BLAS, nothing changes). numpy's dense products otherwise spread over every
    core: the CTLE tests took 365 CPU-s for 113 s of wall, against 16 CPU-s on one thread."""

    def __enter__(self):
        import ctypes
        self.saved = []
        try:
            maps = Path("/proc/self/maps").read_text()
        except OSError:
            return self
        for lib in sorted(set(re.findall(r"(/\S*openblas\S*\.so\S*)", maps))):
            try:
                handle = ctypes.CDLL(lib)
            except OSError:
                continue
            for get, put in _BLAS_SYMBOLS:
                if hasattr(handle, get) and hasattr(handle, put):
                    self.saved.append((getattr(handle, put), int(getattr(handle, get)())))
                    getattr(handle, put)(1)
                    break
        return self

    def __exit__(self, *exc):
        for put, count in self.saved:
            put(count)
        return False


def fit_stage_step(windows, n, smooth=CTLE_SMOOTH):
    """The step s (n samples) of one linear stage from its input and output over one or more
    windows [(x, y)], each normalised 0 -> 1 and on one uniform grid: least squares of every
    window's y = stage_matrix(x, n) s together, plus (smooth * max |dx|)^2 times the sum of s's
    squared second differences (the deconvolution of the input's finite edge needs it: without
    it, noise above the edge's bandwidth grows without bound)."""
    from scipy import sparse
    if not windows:
        raise CharacteriseError("stage fit: no window to fit")
    blocks, ys, step = [], [], 0.0
    for x, y in windows:
        x, y = np.asarray(x, float), np.asarray(y, float)
        if x.ndim != 1 or y.shape != x.shape or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
            raise CharacteriseError("stage fit: x and y must be finite and of one length")
        blocks.append(stage_matrix(x, n))
        ys.append(y)
        step = max(step, float(np.max(np.abs(np.diff(np.concatenate(([0.0], x)))))))
    # the normal equations in dense arithmetic: the stage matrices are banded over most of
    # their width (the input's edge spreads over the whole window), where sparse products cost
    # about 5 s a code at tt against a few hundredths of a second dense (the same solution
    # within rounding)
    a = np.vstack([b.toarray() for b in blocks])
    weight = smooth * step
    d2 = sparse.diags([np.ones(n - 2), -2 * np.ones(n - 2), np.ones(n - 2)], [0, 1, 2], shape=(n - 2, n)).toarray()
    with _OneBlasThread():
        lhs = a.T @ a + weight ** 2 * (d2.T @ d2)
        return np.linalg.solve(lhs, a.T @ np.concatenate(ys))


CTLE_PEAKING_CODES = codes.PEAKING_CODES   # the parameter file's entries: peaking codes 0..3
CTLE_PEAKING_RESET = codes.PEAKING_RESET


def ctle_stage(folder, header, netlist, vdd):
    """{'codes': [one entry a peaking code 0..3]} and figures: the parameter file's ctle section.

    One deck (ctle_deck) holds each code's DC sweep and transient. The code switches only shares
    of the output's load capacitance, which carry no DC current: the static curve is measured in full
    at the reset code, and each other code's check sweep (CTLE_CHECK_V) must lie on it within
    CTLE_CODE_DC_TOL (ctle_kK_dc_vs_reset_mv, the largest difference; CharacteriseError beyond),
    so every entry holds the reset code's curve. Each code's step is fitted from its own
    transient (ctle_code_stage); its figures are named ctle_kK_* for code K."""
    if CTLE_NODESETS:
        nodes = ctle_code_nodes(folder, header, netlist, vdd)
        data, logs = {}, []
        for code in range(CTLE_PEAKING_CODES):
            deck, d, vectors, tstop, points, checks = ctle_deck(folder, header, netlist, vdd, code=code,
                                                                nodes=nodes[code])
            logs.append(_run(deck, tstop, folder, deck.stem))
            data.update(d)
        log = "\n".join(logs)
    else:
        deck, data, vectors, tstop, points, checks = ctle_deck(folder, header, netlist, vdd)
        log = _run(deck, tstop, folder, deck.stem)
    reset = CTLE_PEAKING_RESET
    others = [k for k in range(CTLE_PEAKING_CODES) if k != reset]
    curve = ctle_curve(parse_tagged(log, "ctledc", [(reset, i) for i in range(points)], 2), points, reset)
    found = parse_tagged(log, "ctlechk", [(k, i) for k in others for i in range(checks)], 2)
    fig = {}
    for k in others:
        v = np.array([found[(k, i)] for i in range(checks)]) * 1e-6
        inside = (v[:, 0] >= curve[0][0]) & (v[:, 0] <= curve[0][-1])
        if not inside.all():
            raise CharacteriseError(f"ctle: code {k}: the check sweep's pad leaves the reset code's curve")
        worst = float(np.max(np.abs(v[:, 1] - np.interp(v[:, 0], *curve))))
        fig[f"ctle_k{k}_dc_vs_reset_mv"] = worst * 1e3
        if worst > CTLE_CODE_DC_TOL:
            raise CharacteriseError(f"ctle: code {k}: its static curve lies {worst * 1e3:.3f} mV from the reset "
                                    f"code's, more than {CTLE_CODE_DC_TOL * 1e3:g} mV: a code that moves the DC "
                                    "transfer needs its own full sweep")
    entries = []
    for code in range(CTLE_PEAKING_CODES):
        t, w = spicerun.read_wrdata(data[code], vectors)
        entry, figs = ctle_code_stage(curve, t, w["v(pad)"], w["v(slin)"], f"ctle: code {code}")
        entries.append(dict(entry, code=code))
        fig.update({f"ctle_k{code}_{name[5:]}": value for name, value in figs.items()})
    # ---- the level steps (model/ctle_levels.py): each code's steps at a low and a high pad
    # level beside this part's own, in the parameter file's ctle.codes[i].levels ----
    from model import ctle_levels
    levels, level_figs = ctle_levels.level_stage(folder, header, netlist, vdd, nodes if CTLE_NODESETS else {},
                                                 curve, entries, char=sys.modules[__name__])
    for entry in entries:
        entry["levels"] = levels[entry["code"]]
    fig.update(level_figs)
    # ---- end of the level steps ----
    return {"codes": entries}, fig


def ctle_code_stage(curve, t, pad, slin, what="ctle"):
    """{'in_v', 'out_v', 'dt_s', 't0_s', 'step', 'step_from_v', 'step_to_v'} and figures (named
    ctle_*): one code's static curve (in_v, out_v: ctle_curve) and normalised step, fitted from
    its transient (t, v(pad), v(slin)); one entry of the parameter file's ctle section. what:
    the name that its errors start with."""
    in_v, out_v = curve
    fig = {}
    before = t < CTLE_T_RISE
    for name, v in (("pad", pad), ("slin", slin)):
        drift = float(np.ptp(v[before]))
        fig[f"ctle_rest_{name}_mv"] = drift * 1e3
        if drift > CTLE_REST_TOL:
            raise CharacteriseError(f"{what}: {name} moved {drift * 1e3:.3f} mV before the step: not at rest")
    low, high = (float(np.interp(x, t, pad)) for x in (CTLE_T_RISE, CTLE_T_FALL))
    f_low, f_high = (float(np.interp(v, in_v, out_v)) for v in (low, high))
    if abs(f_high - f_low) < 1e-3:
        raise CharacteriseError(f"{what}: the static curve moves {(f_high - f_low) * 1e3:.3f} mV between the "
                                "step's levels")
    fig["ctle_step_from_mv"], fig["ctle_step_to_mv"] = low * 1e3, high * 1e3
    fig["ctle_dc_offset_mv"] = (float(np.interp(CTLE_T_RISE, t, slin)) - f_low) * 1e3   # the run against the sweep
    count = int(round((CTLE_T_FALL - CTLE_T_RISE) / CTLE_DT))
    n = count - int(round(CTLE_HOLD / CTLE_DT))
    windows, scales = [], []
    for edge, t_edge, a, b in (("rise", CTLE_T_RISE, low, high), ("fall", CTLE_T_FALL, high, low)):
        grid = t_edge - CTLE_PRE + CTLE_DT * np.arange(count)
        if grid[-1] > t[-1]:
            raise CharacteriseError(f"{what}: the run ends before the {edge}'s window")
        start = float(np.interp(t_edge, t, slin))
        fa, fb = (float(np.interp(v, in_v, out_v)) for v in (a, b))
        windows.append(((np.interp(grid, t, pad) - a) / (b - a), (np.interp(grid, t, slin) - start) / (fb - fa)))
        scales.append(abs(fb - fa))
    s = fit_stage_step(windows, n)
    residuals = []
    for edge, (x, y), scale in zip(("rise", "fall"), windows, scales):
        r = (stage_matrix(x, n) @ s - y) * scale
        fig[f"ctle_fit_{edge}_max_mv"] = float(np.max(np.abs(r))) * 1e3
        residuals.append(r)
    fig["ctle_fit_rms_mv"] = float(np.sqrt(np.mean(np.concatenate(residuals) ** 2))) * 1e3
    fig["ctle_step_end"] = float(s[-1])
    if abs(s[-1] - 1) > CTLE_END_TOL:
        raise CharacteriseError(f"{what}: the fitted step ends at {s[-1]:.4f}, more than {CTLE_END_TOL:g} from 1: "
                                "the stage has not settled in the run, or its step disagrees with its DC sweep")
    k = int(np.argmax(s))
    fig["ctle_step_peak"] = float(s[k])
    fig["ctle_step_peak_ps"] = k * CTLE_DT * 1e12
    above = np.flatnonzero(s >= 0.5)
    if above.size == 0 or above[0] == 0:
        raise CharacteriseError(f"{what}: the fitted step does not rise through 0.5 from below")
    j = int(above[0])
    fig["ctle_step_t50_ps"] = (j - 1 + (0.5 - s[j - 1]) / (s[j] - s[j - 1])) * CTLE_DT * 1e12
    fig["ctle_gain_v_per_v"] = (f_high - f_low) / (high - low)
    for name, v in (("0", 0.0), ("300", 0.3)):
        fig[f"ctle_out_at_pad_{name}mv_mv"] = float(np.interp(v, in_v, out_v)) * 1e3
    return {"in_v": in_v, "out_v": out_v, "dt_s": CTLE_DT, "t0_s": 0.0, "step": s,
            "step_from_v": low, "step_to_v": high}, fig


# ---------------------------------------------------------------------------- the whole file

def _git_commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def _rounded(a, digits):
    """A nested list of numbers rounded to `digits` decimals (an array or a scalar)."""
    a = np.asarray(a, dtype=float)
    if not np.all(np.isfinite(a)):
        raise CharacteriseError("a parameter that is not finite")
    r = np.round(a, digits)
    return r.tolist() if r.ndim else float(r)


def characterise(folder, header, netlist, corner, vdd, wire_wck_scale, temp_c=None, res_scale=None,
                 parts=PARTS, jobs=1, run="", report=None):
    """Measure the blocks at one corner; returns the parameter dict of docs/logic_model.md.
    Runs with one BLAS thread (_OneBlasThread; the step part's channel tail took 11.5 CPU-s on
    numpy's threads for 2.8 on one).

    folder: the run folder (decks, logs, data go there); header, netlist: signoff's
    SIGNOFF_HEADER and SIGNOFF_NETLIST (the cells of the lane bench); corner, vdd (V),
    wire_wck_scale, temp_c (degrees C), res_scale: the corner's (res_scale and temp_c read from
    SIGNOFF_RES_SCALE and SIGNOFF_TEMP when None); parts: the parts to run (PARTS: all, which a
    parameter file needs; a subset while designing leaves the others out); jobs: ngspice runs
    side by side (1 to MAX_JOBS), laid out by layout(): worker processes run the parts that
    need no DC table beside the DC table and the parts that use it; run: the text of the file's "run" entry;
    report: a function called with (name, value) for each figure (CPU seconds a part among
    them), e.g. the command bench's printer; all of them also go to folder/figures.json.
    Returns the parameter dict with the keys of docs/logic_model.md that the parts give (all of
    them with every part: params_text writes the file).
    """
    with _OneBlasThread():
        return _characterise(folder, header, netlist, corner, vdd, wire_wck_scale, temp_c, res_scale,
                             parts, jobs, run, report)


def _characterise(folder, header, netlist, corner, vdd, wire_wck_scale, temp_c, res_scale, parts, jobs,
                  run, report):
    """The body of characterise()."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for f in (header, netlist):
        if not Path(f).is_file():
            raise CharacteriseError(f"{f}: missing")
    unknown = set(parts) - set(PARTS)
    if unknown:
        raise CharacteriseError(f"unknown parts {sorted(unknown)}; the parts are {list(PARTS)}")
    if res_scale is None:
        res_scale = float(_env("SIGNOFF_RES_SCALE"))
    if temp_c is None:
        temp_c = float(_env("SIGNOFF_TEMP"))
    c = nominal_codes()
    figures = {}

    def note(name, value):
        figures[name] = value
        if report:
            report(name, value)

    from concurrent.futures import ThreadPoolExecutor
    need_dc = any(p in parts for p in ("tx", "step", "xtalk"))
    plan = layout(parts, jobs)
    side = {}           # part -> the _Side worker that runs it
    pool = ThreadPoolExecutor(plan["tx_threads"]) if plan["tx_threads"] > 1 else None
    params = {"format": FORMAT,
              "generator": f"{GENERATOR} at git commit {_git_commit()} (transistor benches of the blocks)",
              "run": run, "corner": corner, "vdd_v": float(vdd), "temp_c": float(temp_c),
              "wire_wck_scale": float(wire_wck_scale), "ui_s": UI}
    watch = _Watch()

    def start(when):
        for names in plan[when]:
            worker = _Side(names, _characterise_side, (str(folder), str(header), str(netlist), corner, vdd,
                                                       wire_wck_scale, temp_c, res_scale, names))
            watch.add(worker)
            for name in names:
                side[name] = worker

    try:
        if not need_dc:
            start("first")
        cpu0 = _cpu()
        dc = cal = None
        if need_dc:
            # the PI worker starts once the DRAM pad's nominal levels have passed (seconds in)
            dc = tx_table(folder, header, netlist, vdd, res_scale, c["iref_a"], pool,
                          levels_checked=lambda: start("first"))
            cal = dc.pop("cal")
            note("r_chan_ohm", dc.pop("r_chan_ohm"))
            for n, v in dc.pop("figures").items():
                note(n, v)
            params["tx"] = {"pad_rx_v": _rounded(dc["pad_rx_v"], 6), "pad_tx_v": _rounded(dc["pad_tx_v"], 6)}
            note("cpu_tx_s", _cpu() - cpu0)
        if pool:
            pool.shutdown()
            pool = None
        start("after_tx")
        steps = (("step", lambda: tx_step(folder, header, netlist, vdd, c, cal, dc)),
                 ("xtalk", lambda: xtalk(folder, header, netlist, vdd, c, cal)),
                 ("pi", lambda: pi_phases(folder, header, netlist, vdd, c["ibias_a"])),
                 ("ladder", lambda: ladder(folder, header, netlist, vdd, c["thresholds"])),
                 ("slicer", lambda: slicer_aperture(folder, header, netlist, vdd)),
                 ("vsel", lambda: vsel_tau(folder, header, netlist, vdd)),
                 ("ctle", lambda: ctle_stage(folder, header, netlist, vdd)))
        for name, fn in steps:
            if name not in parts:
                continue
            if name in side:
                # a worker's figures in the order of the parts, its CPU seconds its own
                part_value, part_figures = side[name].result()[name]
                for n, v in part_figures:
                    note(n, v)
                params[name] = part_value
                continue
            watch.check()
            cpu0 = _cpu()
            value, figs = fn()
            for n, v in figs.items():
                note(n, v)
            params[name] = _part_json(name, value)
            note(f"cpu_{name}_s", _cpu() - cpu0)
        watch.check()
    except BaseException as error:
        # a worker's failure (which stopped this process's runs) is the one to report
        first = watch.error()
        if first is not None and first is not error:
            raise first from None
        raise
    finally:
        # on a failure: kill the workers (their ngspice runs die with them) and this process's
        # own runs at once, instead of waiting for them to end
        failed = sys.exc_info()[0] is not None
        watch.close(stop=failed)
        if failed:
            spicerun.stop_runs()
        if pool:
            pool.shutdown(cancel_futures=True)
        spicerun.allow_runs()
    if "tx" not in parts:
        params.pop("tx", None)
    (folder / "figures.json").write_text(json.dumps(figures, indent=1))
    return params


# Parts that need nothing from the DC table: with jobs > 1 characterise() runs them in worker
# processes (_characterise_side) beside the DC table, the step and the crosstalk (layout).
SIDE_PARTS = ("pi", "ladder", "slicer", "vsel", "ctle")
# jobs = 2: the parts that the worker runs (the ctle part stays with the DC table's process).
SIDE_PARTS_2 = ("pi", "ladder", "slicer", "vsel")
MAX_JOBS = 3


def layout(parts, jobs):
    """Where characterise() runs each part with `jobs` ngspice runs at a time (one a process or
    thread). Returns {'first': [groups], 'after_tx': [groups], 'tx_threads': n}: each group a
    tuple of parts (in the order of PARTS) that one worker process runs in turn, 'first' started
    once the DC table's four nominal decks have passed (at once without a DC part), 'after_tx'
    when the DC table is done; tx_threads the DC table's decks at a time in
    this process; the parts of no group run in this process in the order of PARTS.

    jobs 1: everything here, one run at a time. Without a DC part (tx, step, xtalk) among the
    parts: everything here, the DC table's decks (none) jobs at a time. jobs 2: the parts of
    SIDE_PARTS_2 in one worker beside the DC table, the step, the crosstalk and the ctle part.
    jobs 3: the PI part (the longest, 96 CPU-s of 278 at tt, run C3K26) in a worker of its own
    from the first seconds, the DC table two decks at a time beside it, then the ladder, slicer,
    vsel and ctle parts in a second worker beside the step and the crosstalk: three runs at a
    time at most.
    """
    if not 1 <= jobs <= MAX_JOBS:
        raise CharacteriseError(f"jobs must be 1 to {MAX_JOBS}, not {jobs}")
    need_dc = any(p in parts for p in ("tx", "step", "xtalk"))
    plan = {"first": [], "after_tx": [], "tx_threads": 1}
    if jobs == 1:
        return plan
    if not need_dc:
        plan["tx_threads"] = jobs
        return plan
    if jobs == 2:
        group = tuple(p for p in PARTS if p in parts and p in SIDE_PARTS_2)
        plan["first"] = [group] if group else []
        plan["tx_threads"] = jobs - len(plan["first"])
        return plan
    first = tuple(p for p in PARTS if p in parts and p == "pi")
    later = tuple(p for p in PARTS if p in parts and p in SIDE_PARTS and p != "pi")
    plan["first"] = [first] if first else []
    plan["after_tx"] = [later] if later else []
    plan["tx_threads"] = jobs - len(plan["first"])
    return plan


class _Side:
    """One worker process (spawned) that runs target(*args) and sends back its value or its
    exception through a pipe; _Watch reads it. stop() kills it at once (SIGKILL): its ngspice
    runs die with it (spicerun.start_child)."""

    def __init__(self, names, target, args):
        import multiprocessing
        ctx = multiprocessing.get_context("spawn")
        self.names = tuple(names)
        self.pipe, send = ctx.Pipe(duplex=False)
        self.process = ctx.Process(target=_side_main, args=(send, target, args), daemon=True,
                                   name="characterise:" + ",".join(self.names))
        self.process.start()
        send.close()
        self.done = threading.Event()
        self.value = self.failure = None
        self.watch = None

    def result(self):
        """The worker's value; raises its exception, or the first failure that the watch saw."""
        while not self.done.wait(0.2):
            if self.watch is not None:
                self.watch.check()
        if self.failure is not None:
            if self.watch is not None:
                self.watch.check()      # the first failure, which may have stopped this worker
            raise self.failure
        return self.value

    def stop(self, grace=0.0):
        """Kill the process (after up to `grace` s for it to end by itself) and reap it."""
        if grace > 0:
            self.process.join(grace)
        if self.process.is_alive():
            self.process.kill()
        self.process.join(5)


def _side_main(send, target, args):
    """The body of a _Side process: ("ok", value) or ("error", exception) into the pipe. The
    process dies with the thread that started it (spicerun.die_with_parent), its runs with it."""
    spicerun.die_with_parent()
    try:
        message = ("ok", target(*args))
    except BaseException as error:      # noqa: BLE001: every failure goes back to the parent
        message = ("error", error)
    try:
        send.send(message)
    except Exception:                   # an exception that does not pickle: its text
        send.send(("error", CharacteriseError(f"{type(message[1]).__name__}: {message[1]}")))
    send.close()


class _Watch:
    """A thread that reads every _Side's pipe as soon as it has something: a value marks the
    worker done; a failure (or a worker that died without an answer) is kept as the first
    failure, and at once kills every other worker and this process's ngspice runs
    (spicerun.stop_runs), so that the part that runs here fails within a second."""

    def __init__(self):
        self.sides = []
        self.first = None
        self.lock = threading.Lock()
        self.closing = threading.Event()
        self.thread = None

    def add(self, side):
        side.watch = self
        with self.lock:
            self.sides.append(side)
        if self.thread is None:
            self.thread = threading.Thread(target=self._run, name="characterise-watch", daemon=True)
            self.thread.start()

    def _run(self):
        from multiprocessing.connection import wait
        while not self.closing.is_set():
            with self.lock:
                open_ = {s.pipe: s for s in self.sides if not s.done.is_set()}
            if not open_:
                if self.closing.wait(0.2):
                    return
                continue
            for pipe in wait(list(open_), timeout=0.2):
                side = open_[pipe]
                try:
                    kind, value = pipe.recv()
                except (EOFError, OSError):
                    kind, value = "error", CharacteriseError(
                        f"the worker of {', '.join(side.names)} ended without an answer "
                        f"(exit code {side.process.exitcode})")
                if kind == "ok":
                    side.value = value
                else:
                    side.failure = value
                    self._fail(value, side)
                side.done.set()

    def _fail(self, error, origin):
        with self.lock:
            if self.first is None:
                self.first = error
            others = [s for s in self.sides if s is not origin]
        spicerun.stop_runs()
        for s in others:
            s.stop()

    def error(self):
        with self.lock:
            return self.first

    def check(self):
        """Raise the first failure of a worker, if any."""
        first = self.error()
        if first is not None:
            raise first

    def close(self, stop):
        """Stop the thread; with stop, kill every worker still running (else wait for none:
        every worker has answered when the parts ended well)."""
        self.closing.set()
        if self.thread is not None:
            self.thread.join(5)
        for s in self.sides:
            s.stop(grace=0.0 if stop or not s.done.is_set() else 5.0)
            s.pipe.close()


def _characterise_side(folder, header, netlist, corner, vdd, wire_wck_scale, temp_c, res_scale, parts):
    """The worker of characterise(): each of `parts` (of SIDE_PARTS) alone, in turn, in this
    process. Returns {part: (its entry of the parameter file, [(figure, value), ...] in the
    order noted, cpu_PART_s last)}; a failure raises as characterise() does."""
    out = {}
    for part in parts:
        found = []
        value = characterise(folder, header, netlist, corner, vdd, wire_wck_scale, temp_c=temp_c,
                             res_scale=res_scale, parts=(part,), jobs=1,
                             report=lambda name, v: found.append((name, v)))
        out[part] = (value[part], found)
    return out


def _part_json(name, value):
    if name == "step":
        return {"dt_s": value["dt_s"], "t0_s": _rounded(value["t0_s"], 15),
                "rx": _rounded(value["rx"], 4), "tx": _rounded(value["tx"], 4)}
    if name == "xtalk":
        return {"dt_s": value["dt_s"], "rx_v_per_v": _rounded(value["rx_v_per_v"], 6)}
    if name == "pi":
        return {"ck_rise_s": _rounded(value["ck_rise_s"], 16), "ckb_rise_s": _rounded(value["ckb_rise_s"], 16)}
    if name == "ladder":
        return {"taps_v": _rounded(value["taps_v"], 6)}
    if name == "slicer":
        return {"aperture_s": _rounded(value["aperture_s"], 15)}
    if name == "vsel":
        return {"tau_s": _rounded(value["tau_s"], 12)}
    if name == "ctle":
        out = {"codes": [{"code": int(e["code"]), "in_v": _rounded(e["in_v"], 6), "out_v": _rounded(e["out_v"], 6),
                          "dt_s": e["dt_s"], "t0_s": e["t0_s"], "step": _rounded(e["step"], 5),
                          "step_from_v": _rounded(e["step_from_v"], 6), "step_to_v": _rounded(e["step_to_v"], 6),
                          # the level steps (model/ctle_levels.py)
                          "levels": ctle_levels_json(e["levels"])}
                         for e in value["codes"]]}
        if "note" in value:
            out = {"note": value["note"], **out}
        return out
    raise CharacteriseError(f"no part {name}")


def ctle_levels_json(levels):
    """The ctle entry's level steps as the parameter file holds them (model/ctle_levels.py)."""
    from model import ctle_levels
    return ctle_levels.levels_json(levels, _rounded)


KEY_ORDER = ("format", "generator", "run", "corner", "vdd_v", "temp_c", "wire_wck_scale", "ui_s",
             "tx", "step", "xtalk", "ctle", "pi", "ladder", "slicer", "vsel")


def params_text(params):
    """The JSON text of a parameter file: the keys of docs/logic_model.md in order, one a line,
    generator and run first after the format (the figures are not part of it)."""
    missing = [k for k in KEY_ORDER if k not in params]
    if missing:
        raise CharacteriseError(f"the parameter file would lack {missing}: run every part")
    lines = [f"{json.dumps(k)}: {json.dumps(params[k], separators=(',', ':'))}" for k in KEY_ORDER]
    return "{\n" + ",\n".join(lines) + "\n}\n"


def _env(name):
    value = os.environ.get(name)
    if not value:
        raise CharacteriseError(f"{name} is not set: run this through signoff "
                                "(signoff sim benches/characterise.toml characterise --corner tt --out build/sim/char_tt)")
    return value


def _run_text(config):
    """The "run" entry: the signoff command that ran this bench, its corner and the date."""
    folder = Path(_env("SIGNOFF_DIR")).resolve()
    corner = _env("SIGNOFF_CORNER")
    parts = folder.parts
    try:
        i = len(parts) - 1 - parts[::-1].index("spec")
        out = Path(*parts[:i])
        bench = parts[i + 1]
    except (ValueError, IndexError):
        out, bench = folder, "characterise"
    try:
        out = out.relative_to(ROOT)
    except ValueError:
        pass
    return (f"signoff sim {config} {bench} --corner {corner} --out {out}, "
            f"{datetime.date.today().isoformat()}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", help="the JSON file to write (needed unless --compare-pi)")
    parser.add_argument("--config", default="benches/characterise.toml",
                        help="the signoff configuration that runs this bench (for the file's run entry)")
    parser.add_argument("--parts", default=",".join(PARTS),
                        help="parts to run, comma-separated (a subset writes no parameter file)")
    parser.add_argument("--jobs", type=int, default=1, help=f"ngspice runs side by side (at most {MAX_JOBS})")
    parser.add_argument("--compare-pi", nargs=2, metavar=("PARAMS", "PI_SUMMARY"),
                        help="print the steps of a parameter file's PI phases against a pi bench's "
                             "pi_summary.json and exit (no simulation)")
    args = parser.parse_args(argv)
    if args.compare_pi:
        try:
            params = json.loads(Path(args.compare_pi[0]).read_text())
            diff, worst = compare_pi(params["pi"]["ck_rise_s"], json.loads(Path(args.compare_pi[1]).read_text()))
        except (CharacteriseError, ValueError, OSError, KeyError) as error:
            print(f"characterise: {error}", file=sys.stderr)
            return 1
        print("pi_step_diff_lsb = " + " ".join(f"{d:+.4f}" for d in diff))
        print(f"pi_step_diff_max_lsb = {worst:.4f}")
        print(f"pi_step_diff_worst_step = {int(np.argmax(np.abs(diff)))}")
        return 0

    def report(name, value):
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}", flush=True)

    try:
        if not args.out:
            raise CharacteriseError("--out FILE is needed")
        parts = [p for p in args.parts.split(",") if p]
        if not 1 <= args.jobs <= MAX_JOBS:
            raise CharacteriseError(f"--jobs must be 1 to {MAX_JOBS}")
        params = characterise(_env("SIGNOFF_DIR"), _env("SIGNOFF_HEADER"), _env("SIGNOFF_NETLIST"),
                              _env("SIGNOFF_CORNER"), float(_env("SIGNOFF_VDD")),
                              float(_env("SIGNOFF_WIRE_WCK_SCALE")), parts=parts, jobs=args.jobs,
                              run=_run_text(args.config), report=report)
        if set(parts) == set(PARTS):
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(params_text(params))
    except (CharacteriseError, spicerun.SpiceError, ValueError, OSError, KeyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
