#!/usr/bin/env python3
"""Command bench `lane`: the whole transistor lane, PAM4 PRBS7 through pads and channel.

signoff runs `python3 benches/lane.py` from the project's root with SIGNOFF_HEADER (models,
.temp, vdd and the corner's parameters), SIGNOFF_NETLIST (the cells: the leaf blocks and the kit
cells BUFx4_ASAP7_75t_R, BUFx2_ASAP7_75t_R), SIGNOFF_DIR (the run folder) and SIGNOFF_CORNER,
_VDD, _TEMP, _SEED and one SIGNOFF_<PARAM> per corner parameter set. The script writes its decks
into SIGNOFF_DIR, runs ngspice there (one thread), and prints its figures as `name = number`:

    symbol_errors     PRBS7 symbols in error among those compared (slicer decisions, decoded)
    symbols           symbols compared with those sent (127 + margin sent)
    subeye_height_mv  smallest sub-eye at the slicer input (the rx pad), height at its centre
    subeye_width_ui   smallest sub-eye width at +-15 mV about its threshold (noiseless)
    energy_pj_bit     energy of vdd_ser + vdd_drv + vdd_wck + vdd_rx and of the serialisers'
                      clock pins over the compared window, per bit carried (2 bits a symbol);
                      energy_drv_pj_bit, _wck_, _rx_: each of those supplies alone;
                      energy_ser_pj_bit: the serialisers' share, vdd_ser
                      (energy_ser_supply_pj_bit) and the charge that the bench's four 2 GHz
                      phases push into the four mux4 clock inputs, times vdd
                      (energy_ser_clock_pj_bit: what the controller's clock tree would pay for
                      those gates; clock_energy)
    rlm_trained       RLM at the driver pad on the linearity pattern, at the trained codes
    rlm_0db           the same with de-emphasis code 0 (a second, short run: only the pattern)
    agree_height_pct  the model against the transistors: 100 |model - transistors| / transistors
                      for the smallest sub-eye's height at its centre (noiseless, same symbols,
                      neighbour and codes); model_height_mv, lane_height_mv its two figures
    agree_width_pct   the same for that sub-eye's width at the slicer's threshold;
                      model_width_at_threshold_ui, lane_width_at_threshold_ui
    neighbour_rank    where the neighbour's PRBS7 alignment of this run ranks among all 127 by the
                      model's smallest sub-eye (1 = worst); neighbour_worst_alignment and
                      _height_mv the worst one, neighbour_bench_height_mv this run's (model)
    trained_msb, _lsb, _deemph, _pi, _peaking  the codes that the training found (thresholds: a line)
    char_*            the characterisation's own figures (model/characterise.py)
    tstep_ps, tstep_0db_ps  the largest transient step that each run used (RETRY_STEPS)
    cpu_char_s, cpu_train_s, cpu_lane_main_s, cpu_lane_0db_s  CPU seconds of the
                      characterisation, the training (this process and its children) and of
                      runs 1 and 2 (ngspice's own analysis time)

The codes: the specification's loop, block benches at this corner -> model -> the RTL's
training on the model -> codes -> the transistor lane -> model against transistors. The blocks
are characterised at this corner (model/characterise.py), the model's parameter file written
(params.json in SIGNOFF_DIR), and the RTL (rtl/, Verilator, rtl/tb/logic/run.py --train) trains
the 8 lanes of the model with zero slicer offsets and zero skew (the transistor lane draws no
mismatch); the transistor lane runs on the codes of lane 0.

With --bench model (signoff's `model` bench: the same script, no transistor lane) the training
runs on the 8 lanes of the Slice of seed "slice" (11 mV offsets, 10 ps rms skews) and it prints

    margin_ui             at the trained codes, the worst distance (UI) from a slicer's sampling
                          instant to where the estimated SER crosses 1e-12 (model.ser.margin;
                          1 ps rms jitter on data and WCK, 2 mV rms slicer noise: an estimate)
    margin_linear_ui      the same with linear levels and ideal 3.906 ps PI steps
    train_word_clocks     reset to done of the 8 lanes' training (the RTL in Verilator)
    pi_code_error         trained PI code against the model's eye centre, worst lane
    threshold_code_error  trained threshold codes against the model's eye centre, worst slicer
    offset_before_mv, offset_after_mv  the largest slicer offsets that the training measured
    margin_lane, margin_slicer, lanes_done
    cpu_char_s, cpu_train_s  CPU seconds of the characterisation and of the training

Before run 1, the threshold path alone (ladder and six selectors at the lane's codes) gives its
operating point, from which both runs start on the ladder's taps and the thresholds (.ic); the
rest of the lane starts at 0 V with its supplies ramped (uic).

It exits non-zero, printing no figure, when a simulation fails or a figure can't be measured.

Run 1 (main): symbols leave the serialiser at k*UI, k = 0, 1, ...:
    0  .. 39    settling prefix: level 0 (clocks, bias and PI start up)
    40 .. 71    linearity pattern: levels 0, 1, 2, 3, each held 8 UI (RLM at the driver pad)
    72 .. 215   PRBS7 from the seed named "lane", 144 symbols (127 + 17 for the lag search)
    then 12 UI more of simulated time for the channel, the slicers and their latches.
The neighbour DQ idles at level 0 over the prefix and the linearity pattern (so that RLM
measures the driver, not crosstalk) and runs PRBS7 from the seed "neighbour" with the lane's PRBS.
Run 2 (rlm_0db): the prefix and the linearity pattern only, de-emphasis code 0, run beside run 1
(two ngspice processes of one thread each), on the whole lane with its WCK sources held still
(write_deck's wck_still): the same tx, channel and receiver, so the far end is loaded as in
run 1, but the WCK path, interpolator and slicers do not switch, which the driver pad's RLM
does not need. With --behavioural, run 2 is the stand-in lane's.

Options (not used by signoff):
    --report DIR   print, from a finished run folder, the eye centre, the sampling instants of
                   ck and ckb and the PI and threshold codes nearest the eye centre
    --plot DIR     write docs/img/eye_tt.png, the eye at the rx pad of that run
    --behavioural  use the stand-in lane of benches/behavioural/ (for developing this script;
                   no signoff row uses it)
    --no-0db       skip run 2 (prints no rlm_0db)
    --reuse        analyse the data already in SIGNOFF_DIR (a run of this script there) again
    --codes TOML   the transistor lane on the codes of a file (read_codes), no characterisation
                   and no training, for runs by hand
"""

import argparse
import datetime
import json
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ebbquad import codes, measure, spicerun, stimulus as st  # noqa: E402

UI = st.UI
EDGE = st.EDGE
IDLE_UI = 40                 # settling prefix at level 0 (5 ns): the driver's tail bias settles
                             # from the ramped start with a time constant of about 0.7 ns
HOLD_UI = 8                  # linearity pattern: each level held 8 UI
PRBS_SYMBOLS = 144           # 127 + 17: at least 128 compared for any lag up to MAX_LAG
TAIL_UI = 12                 # simulated after the last symbol leaves the serialiser
MAX_LAG = 16                 # symbols: bound of the alignment search (2 ns; the lane's
                             # latency from serialiser to slicer is about 1 ns)
CK_PERIOD = 500e-12          # quarter-rate serialiser clocks, 2 GHz
WCK_PERIOD = 250e-12         # 4 GHz
WCK_PHASE = 0.0              # s: wi rises (50 % point) at WCK_PHASE + n*250 ps; wq 62.5 ps later
CLOCK_R = 100.0              # ohm, source impedance of every bench clock and data source
NEIGHBOUR_EMF = 0.6          # V, open-circuit full scale of the neighbour's Thevenin source:
                             # 0..300 mV into its matched 50 ohm line, the lane's own pad swing
Q_SAMPLE = 0.85              # a slicer's latched q is read this share of the ck period after ck rises
TSTEP = 4e-12                # transient step and largest internal step; ngspice cuts it at
                             # every edge (breakpoints, truncation error). 5 ps against 2 ps on
                             # a 9.5 ns lane at tt (docs/runs.md, "Step of the lane"): v(pad_rx)
                             # within 2.5 mV, ck's edges within 0.7 ps, the same 7 errors of 40,
                             # sub-eye heights within 1.5 mV, in 61 % of the time; but at ff
                             # ngspice lost its step at 5 ps (4.76 ns, at a WCK input) and not at
                             # 4 ps, which costs about as much (docs/failures.md)
RETRY_STEPS = (2e-12,)       # a run that ngspice stops for a lost step is run again at these,
                             # in turn; the step used is printed (tstep_ps), and the first run's
                             # failure goes to stderr, which voids a signoff run
POWER_UP = 200e-12           # supplies ramp from 0 V to vdd over this, from t = 0
PI_STEP = 250e-12 / 64       # s a PI code (docs/conventions.md); a higher code delays ck
THRESHOLD_STEP = 0.080 / 31  # V a threshold code (nominal; the taps themselves are read)

SUPPLIES = ["vdd_ser", "vdd_drv", "vdd_wck", "vdd_rx"]
CLOCK_PORTS = ("ck0", "ck90", "ck180", "ck270")   # the serialisers' quarter-rate clock inputs
# Ground of the deck: node 0 itself. With a net "vss" tied to 0 by a 0 V source, the kit cells'
# netlist that signoff gives (BUFx4/BUFx2 with their parasitic subcircuits) found no operating
# point (NaN), alone too; with node 0 it does.
GND = "0"
LANE_FILES = ["analog/tx.sp", "analog/rx.sp", "analog/lane.sp", "channel/channel.sp"]
BEHAVIOURAL_FILES = ["benches/behavioural/lane.sp"]


class BenchError(RuntimeError):
    """The bench can't give a figure: the message says why."""


# ---------------------------------------------------------------------------------- inputs

def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff "
                         "(signoff sim CONFIG lane --corner tt)")
    return value


CORNER_KEYS = ("pi", "thresholds")   # what a [corner.NAME] table may set
PEAKING_PORTS = ("pk0", "pk1")       # the receive equaliser's peaking code (codes.peaking_bits)


def read_codes(path, corner=None):
    """Codes of a file for a run by hand (--codes): {'msb', 'lsb', 'deemph', 'pi', 'thresholds',
    'peaking', 'iref_a', 'ibias_a'}, the bias currents those of ebbquad/stimulus.py.

    Tables [level] msb, lsb; [deemph] code; [pi] code; [threshold] codes (six); [peaking] code
    (the receive equaliser's, 0..3). A table
    [corner.NAME] may set pi and thresholds for corner NAME (the receiver's codes); its other
    entries are refused, and so is a corner table without chosen_by.
    """
    with open(path, "rb") as file:
        data = tomllib.load(file)
    try:
        out = {
            "msb": data["level"]["msb"], "lsb": data["level"]["lsb"],
            "deemph": data["deemph"]["code"], "pi": data["pi"]["code"],
            "thresholds": list(data["threshold"]["codes"]), "peaking": data["peaking"]["code"],
            "iref_a": st.IREF_A, "ibias_a": st.IBIAS_A,
        }
    except KeyError as missing:
        raise BenchError(f"{path}: no {missing} entry") from None
    tables = data.get("corner", {})
    if corner and corner in tables:
        table = dict(tables[corner])
        if "chosen_by" not in table:
            raise BenchError(f"{path}: [corner.{corner}] has no chosen_by")
        table.pop("chosen_by")
        for key, value in table.items():
            if key not in CORNER_KEYS:
                raise BenchError(f"{path}: [corner.{corner}] may set only {sorted(CORNER_KEYS)}, not {key}")
            out[key] = list(value) if key == "thresholds" else value
    if len(out["thresholds"]) != 6:
        raise BenchError(f"{path}: [threshold] codes must hold six numbers")
    # the code functions raise ValueError on a code out of range
    codes.level_bits(out["msb"]), codes.level_bits(out["lsb"]), codes.deemph_bits(out["deemph"])
    codes.pi_bits(out["pi"])
    for c in out["thresholds"]:
        codes.threshold_bits(c)
    try:
        codes.peaking_bits(out["peaking"])
    except ValueError as problem:
        raise BenchError(f"{path}: [peaking] {problem}") from None
    return out


def subckt_ports(path, name):
    """The ports of `.subckt NAME` in a netlist file, continuation lines joined."""
    ports = spicerun.subckt_ports(path, name)
    if ports is None:
        raise BenchError(f"{path}: no .subckt {name}")
    return ports


# ------------------------------------------------------------------------------- stimulus

def sequences(prbs=True, prbs_symbols=None):
    """(lane levels, neighbour levels, index of the first PRBS symbol, index of the first hold)."""
    prbs_symbols = PRBS_SYMBOLS if prbs_symbols is None else prbs_symbols
    prefix = np.zeros(IDLE_UI, dtype=np.int8)
    lin = st.linearity_pattern(HOLD_UI)
    if prbs:
        body = st.prbs7_levels(prbs_symbols, "lane")
        neighbour = st.prbs7_levels(prbs_symbols, "neighbour")
    else:
        body = np.zeros(8, dtype=np.int8)   # a few UI after the pattern's last hold
        neighbour = np.zeros(8, dtype=np.int8)
    lane = np.concatenate((prefix, lin, body))
    quiet = np.zeros(IDLE_UI + len(lin), dtype=np.int8)
    return lane, np.concatenate((quiet, neighbour)), IDLE_UI + len(lin), IDLE_UI


def stream_sources(levels):
    """{port: PWL corners (s, 0/1)} of the sixteen mux4 streams for the lane's symbol sequence."""
    return st.mux_stream_points(levels)


def pulse(phase, period, high):
    """PULSE text of a 0..vdd clock with 25 ps edges whose 50 % rising point is at phase mod period."""
    delay = (phase - EDGE / 2) % period
    return (f"PULSE(0 {{vdd}} {delay * 1e12:.3f}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p "
            f"{(high - EDGE) * 1e12:.3f}p {period * 1e12:g}p)")


# ----------------------------------------------------------------------------------- deck

def tie_net(port, c):
    """Net of a static code bit port: its domain's supply for 1, ground for 0; None if not a code."""
    m = re.fullmatch(r"lm([0-3])", port)
    if m:
        return "vdd_drv" if codes.level_bits(c["msb"])[int(m[1])] else GND
    m = re.fullmatch(r"ll([0-3])", port)
    if m:
        return "vdd_drv" if codes.level_bits(c["lsb"])[int(m[1])] else GND
    m = re.fullmatch(r"d([0-6])", port)
    if m:
        return "vdd_drv" if codes.deemph_bits(c["deemph"])[int(m[1])] else GND
    s0, s1, t = codes.pi_bits(c["pi"])
    if port == "s0":
        return "vdd_wck" if s0 else GND
    if port == "s1":
        return "vdd_wck" if s1 else GND
    m = re.fullmatch(r"t([0-9]|1[0-5])", port)
    if m:
        return "vdd_wck" if t[int(m[1])] else GND
    m = re.fullmatch(r"c([0-5])([0-4])", port)
    if m:
        return "vdd_rx" if codes.threshold_bits(c["thresholds"][int(m[1])])[int(m[2])] else GND
    return None


def threshold_deck(folder, c, header, netlist):
    """Write lane_vth.sp: the threshold path alone (vladder and six vsel at the lane's codes).

    Its operating point gives the node voltages that the lane's transient starts from on the
    ladder taps and the six thresholds (see write_deck). Returns (deck, data, vectors, tstop).
    """
    out = [f"* lane bench, threshold path's operating point: written by benches/lane.py (corner "
           f"{os.environ.get('SIGNOFF_CORNER', '?')}); do not edit",
           f".include {header}", f".include {netlist}", ""]
    out.append(f"Vvdd_rx vdd_rx {GND} {{vdd}}")
    taps = " ".join(f"vt{j}" for j in range(96))
    out.append(f"Xlad {taps} vdd_rx {GND} vladder")
    for k in range(6):
        bits = ["vdd_rx" if b else GND for b in codes.threshold_bits(c["thresholds"][k])]
        window = " ".join(f"vt{32 * (k % 3) + j}" for j in range(32))
        out.append(f"Xsel{k} {' '.join(bits)} {window} vth{k} vdd_rx {GND} vsel")
    vectors = [f"v(vth{k})" for k in range(6)] + [f"v(vt{j})" for j in range(96)]
    tstop = 10e-12
    out += [".control",
            "* the operating point, then a 10 ps transient from it whose data the runner checks",
            f"tran 1p {tstop * 1e12:g}p",
            "set wr_vecnames",
            "wrdata lane_vth.txt " + " ".join(vectors),
            ".endc", ".end"]
    deck = folder / "lane_vth.sp"
    deck.write_text("\n".join(out) + "\n")
    return deck, folder / "lane_vth.txt", vectors, tstop


def threshold_start(folder, c, header, netlist):
    """{lane node: volts} of the ladder taps and thresholds at the threshold path's operating point."""
    deck, data, vectors, tstop = threshold_deck(folder, c, header, netlist)
    spicerun.run_ngspice(deck, tstop, folder / "lane_vth.log")
    t, w = spicerun.read_wrdata(data, vectors)
    ic = {f"xlane.xrx.vth{k}": float(w[f"v(vth{k})"][0]) for k in range(6)}
    ic.update({f"xlane.xrx.vt{j}": float(w[f"v(vt{j})"][0]) for j in range(96)})
    for node, v in ic.items():
        if not 0.0 < v < 0.5:
            raise BenchError(f"threshold path: {node} at {v} V at its operating point")
    return ic


def write_deck(folder, name, c, prbs, header, netlist, lane_files, probes_taps, vdd, ic=None,
               prbs_symbols=None, tstep=TSTEP, wck_still=False):
    """Write deck NAME.sp into folder; returns (deck path, data path, vector names, tstop, info).

    ic: {node: volts} of the lane's start (.ic, used by the transient's uic); the threshold
    path's operating point (threshold_start): its 500 fF hold capacitors charge through the
    selectors with time constants of tens of ns, longer than the run, so the run starts where
    a receiver powered up long before would be. No node is held after t = 0.

    wck_still: the four WCK sources held still, in one of their states (wi, wq low; wib, wqb
    high), behind their 100 ohm, for run 2: the whole receiver then loads the channel's far end
    as in run 1, but its WCK path, interpolator and slicers do not switch, which the RLM at the
    driver pad does not need (only the prefix and the linearity pattern: prbs must be False).
    """
    if wck_still and prbs:
        raise BenchError("a run with the WCK held still carries no PRBS: its slicers do not sample")
    lane, neighbour, first_prbs, first_hold = sequences(prbs, prbs_symbols)
    tstop = (len(lane) + TAIL_UI) * UI
    lane_file = next(f for f in lane_files if f.endswith("lane.sp"))
    ports = subckt_ports(ROOT / lane_file, "lane")

    out = [f"* lane bench, run '{name}': written by benches/lane.py (corner "
           f"{os.environ.get('SIGNOFF_CORNER', '?')}); do not edit",
           f".include {header}", f".include {netlist}"]
    out += [f".include {ROOT / f}" for f in lane_files]
    out.append("")
    out.append("* supplies of the IP, each recorded; the bench's own cells have vdd_bench. They power")
    out.append(f"* up from 0 V over {POWER_UP * 1e12:g} ps and the transient starts from all nodes at 0 V (uic):")
    out.append("* the lane's operating point failed (gmin and source stepping, with and without KLU).")
    for s in SUPPLIES + ["vdd_bench"]:
        out.append(f"V{s} {s} {GND} PWL(0 0 {POWER_UP * 1e12:g}p {{vdd}})")

    conn = []
    streams = stream_sources(lane)
    for p in ports:
        tied = tie_net(p, c)
        if tied is not None:
            conn.append(tied)
            continue
        conn.append(p)
        if p in streams:
            out.append(f"Vs_{p} s_{p} {GND} " + st.pwl_text([(tp, b * vdd) for tp, b in streams[p]]))
            out.append(f"Rs_{p} s_{p} a_{p} {CLOCK_R:g}")
            out.append(f"Xbuf_{p} {GND} vdd_bench a_{p} {p} BUFx4_ASAP7_75t_R")
        elif p in CLOCK_PORTS:
            phase = int(p[2:]) / 90 * UI
            out.append(f"Vs_{p} s_{p} {GND} {pulse(phase, CK_PERIOD, CK_PERIOD / 2)}")
            out.append(f"Rs_{p} s_{p} {p} {CLOCK_R:g}")
        elif p in ("wi", "wq", "wib", "wqb"):
            phase = WCK_PHASE + {"wi": 0, "wq": 0.25, "wib": 0.5, "wqb": 0.75}[p] * WCK_PERIOD
            if wck_still:
                out.append(f"Vs_{p} s_{p} {GND} {'{vdd}' if p.endswith('b') else 0}")
            else:
                out.append(f"Vs_{p} s_{p} {GND} {pulse(phase, WCK_PERIOD, WCK_PERIOD / 2)}")
            out.append(f"Rs_{p} s_{p} {p} {CLOCK_R:g}")
        elif p == "iref":
            out.append(f"Iiref vdd_drv iref {{{c['iref_a']:g}/res_scale}}")
        elif p == "ibias":
            out.append(f"Iibias vdd_wck ibias {{{c['ibias_a']:g}/res_scale}}")
        elif p in PEAKING_PORTS:
            # the equaliser's peaking code: a static level behind CLOCK_R that rises with the
            # supplies (a real edge), as a register output would
            bit = codes.peaking_bits(c["peaking"])[PEAKING_PORTS.index(p)]
            level = f"PWL(0 0 {POWER_UP * 1e12:g}p {{vdd}})" if bit else "0"
            out.append(f"Vs_{p} s_{p} {GND} {level}")
            out.append(f"Rs_{p} s_{p} {p} {CLOCK_R:g}")
        elif re.fullmatch(r"qb?[0-5]", p):
            out.append(f"Xld_{p} {GND} vdd_bench {p} ld_{p} BUFx2_ASAP7_75t_R")
        elif p == "na":
            t, v = st.symbol_changes(neighbour)
            pts = st.pwl_points(t, v, lambda lv: lv / 3 * NEIGHBOUR_EMF)
            out.append(f"Vnb s_na {GND} " + st.pwl_text(pts))
            out.append("Rnb_src s_na na {50*res_scale}")
        elif p == "nb":
            out.append(f"Rnb_term nb {GND} {{50*res_scale}}")
        elif p == "vss":
            conn[-1] = GND
        elif p in SUPPLIES or p in ("pad_tx", "pad_rx"):
            pass
        else:
            raise BenchError(f"{lane_file}: port {p} of lane has no bench connection")
    missing = {f"{r}{i}" for r in ("dm", "dl", "pm", "pl") for i in range(4)} - set(ports)
    if missing:
        raise BenchError(f"{lane_file}: lane has no ports {sorted(missing)}")
    line = "Xlane"
    body = []
    for n in conn + ["lane"]:
        if len(line) + len(n) > 100:
            body.append(line)
            line = "+"
        line += " " + n
    body.append(line)
    out += body

    # v(xlane.xrx.slin): the slicer input, the receive equaliser's output in rx (the sub-eyes)
    vectors = ["v(pad_tx)", "v(pad_rx)", "v(xlane.xrx.slin)"] + [f"i(v{s})" for s in SUPPLIES]
    if prbs:
        vectors += ["v(xlane.xrx.ck)", "v(xlane.xrx.ckb)"] + [f"v(q{k})" for k in range(6)]
        vectors += [f"v(xlane.xrx.vth{k})" for k in range(6)]
    taps = [f"v(xlane.xrx.vt{j})" for j in range(96)] if probes_taps else []
    # the four serialiser clock sources' currents, on the raw time points (clock_energy)
    clocks = [f"i(vs_{p})" for p in CLOCK_PORTS if p in ports] if prbs else []
    data = f"{name}.txt"
    # KLU: with the default sparse solver one 1 ps step of the whole lane took about 0.24 s (tt);
    # the operating point that failed under KLU is skipped (uic, supplies ramped from 0 V)
    if ic:
        out.append("* start of the threshold path: its operating point (threshold_start)")
        items = [f"v({n})={v:.6g}" for n, v in ic.items()]
        for i in range(0, len(items), 6):
            out.append(".ic " + " ".join(items[i:i + 6]))
    out.append(".options klu")
    out.append(".save " + " ".join(vectors + taps + clocks))
    out.append(".control")
    out.append(f"tran {tstep * 1e12:g}p {tstop * 1e12:.3f}p 0 {tstep * 1e12:g}p uic")
    out.append("rusage all")
    # ladder taps at the end of the run (static, long settled)
    for j in range(len(taps)):
        out.append(f"let tap{j} = v(xlane.xrx.vt{j})[length(time)-1]")
        out.append(f"echo ladder_tap {j} $&tap{j}")
    out.append("set wr_vecnames")
    # the raw time points of one vector: they show how far the transient got (linearize fills
    # its grid up to the stop time wherever the run stopped)
    out.append(f"wrdata {name}_end.txt v(pad_tx)")
    if clocks:
        # a clock edge's current lasts about its 25 ps ramp: its charge is read on the raw points
        out.append(f"wrdata {name}_clocks.txt " + " ".join(clocks))
    out.append("linearize " + " ".join(vectors))
    out.append(f"wrdata {data} " + " ".join(vectors))
    out.append(".endc")
    out.append(".end")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(out) + "\n")
    info = {"first_prbs": first_prbs, "first_hold": first_hold, "tstop": tstop,
            "lane": lane.tolist(), "prbs": prbs}
    if clocks:
        info["clocks"] = {"data": f"{name}_clocks.txt", "vectors": clocks}
    return deck, folder / data, vectors, tstop, info


def simulate(folder, name, reuse, **deck_args):
    """Write deck NAME (write_deck) and run it at TSTEP, then at each of RETRY_STEPS while
    ngspice stops with "Timestep too small"; returns write_deck's tuple and the step used (s). Any other failure, or the last step failing too,
    raises."""
    for i, step in enumerate((TSTEP,) + RETRY_STEPS):
        deck, data, vectors, tstop, info = write_deck(folder, name, tstep=step, **deck_args)
        if reuse and data.is_file():
            return deck, data, vectors, tstop, info, step
        try:
            spicerun.run_ngspice(deck, tstop, folder / f"{name}.log")
            return deck, data, vectors, tstop, info, step
        except spicerun.SpiceError as error:
            if "timestep too small" not in str(error).lower() or i == len(RETRY_STEPS):
                raise
            kept = folder / f"{name}_step{step * 1e12:g}ps.log"
            (folder / f"{name}.log").replace(kept)
            print(f"lane: {name} at a step of {step * 1e12:g} ps: {error} (log kept as "
                  f"{kept.name}); run again at {(RETRY_STEPS[i]) * 1e12:g} ps", file=sys.stderr)
    raise AssertionError("unreachable")


def spiceinit(folder):
    """A .spiceinit beside the decks (one thread, the kit's OSDI model) unless signoff gives one."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")


# -------------------------------------------------------------------------------- analysis

def arrival(t, v, levels, first, count, d_max=3e-9):
    """Delay (s) from the serialiser's symbol grid to waveform v: the lag of best correlation.

    The ideal waveform is levels[k] over [k*UI, (k+1)*UI); it is correlated with v over the
    symbols first .. first+count-1, for delays 0 .. d_max on a 1 ps grid (v interpolated).
    """
    from scipy.signal import correlate
    dt = 1e-12
    lv = np.asarray(levels, dtype=float)
    lo = first * UI
    hi = min((first + count) * UI, t[-1])
    if hi - lo - d_max < 10 * UI:
        raise BenchError("too short a window to find the arrival time")
    grid_u = lo + dt * np.arange(int(round((hi - lo) / dt)))
    grid_v = grid_u[grid_u >= lo + d_max - dt / 2]
    u = lv[np.floor(grid_u / UI + 1e-9).astype(int)]
    vs = np.interp(grid_v, t, v)
    vs = vs - vs.mean()
    score = correlate(u, vs, mode="valid")      # score[j]: delay d = (offset - j)*dt
    offset = len(grid_u) - len(grid_v)
    j = int(np.argmax(score))
    return float((offset - j) * dt)


def rising_edges(t, v, level):
    """Times (s) at which v rises through level, interpolated."""
    above = v > level
    idx = np.flatnonzero(~above[:-1] & above[1:])
    return t[idx] + (level - v[idx]) / (v[idx + 1] - v[idx]) * (t[idx + 1] - t[idx])


def clock_parity(edges, t_first):
    """0 or 1: the parity of the symbols whose UI at the rx pad (symbol k over [t_first + k*UI,
    t_first + (k+1)*UI)) holds most of a clock's rising edges (s)."""
    index = np.floor((np.asarray(edges) - t_first) / UI).astype(int) % 2
    odd = int(np.count_nonzero(index))
    if 2 * odd == index.size:
        raise BenchError("a clock's edges fall as often in even as in odd symbols")
    return int(2 * odd > index.size)


def analyse_main(t, w, info, vdd, c):
    """Figures and report of run 1."""
    lane = np.array(info["lane"])
    first = info["first_prbs"]
    sent = lane[first:]
    # slicer decisions: slicers 0,1,2 on ck, 3,4,5 on ckb; q read Q_SAMPLE of a period after
    edges = {}
    for clock in ("ck", "ckb"):
        e = rising_edges(t, w[f"v(xlane.xrx.{clock})"], vdd / 2)
        e = e[(e >= first * UI) & (e + Q_SAMPLE * WCK_PERIOD <= t[-1])]
        if e.size < 10:
            raise BenchError(f"{clock} has only {e.size} rising edges in the PRBS window")
        edges[clock] = e
    got = []
    for clock, ks in (("ck", (0, 1, 2)), ("ckb", (3, 4, 5))):
        at = edges[clock] + Q_SAMPLE * WCK_PERIOD
        q = [measure.sample(t, w[f"v(q{k})"], at, 0.5, vdd) for k in ks]
        got += list(zip(edges[clock], measure.decode(*q)))
    got.sort()
    received = np.array([s for _, s in got])
    lag, errors, compared = measure.align_and_count(sent, received, MAX_LAG)

    # the slicer input (the receive equaliser's output slin in rx; the specification's sub-eye is
    # at the slicer input): arrival of the symbol grid, sub-eyes against each clock's thresholds
    v_rx = w["v(xlane.xrx.slin)"]
    d_rx = arrival(t, v_rx, lane, first, len(sent))
    t_first = first * UI + d_rx
    n_fit = int(np.floor((t[-1] - t_first) / UI)) - 1
    symbols = sent[:min(n_fit, len(sent))]
    win = (t >= first * UI) & (t <= t[-1])
    th_even = [float(np.mean(w[f"v(xlane.xrx.vth{k})"][win])) for k in (0, 1, 2)]
    th_odd = [float(np.mean(w[f"v(xlane.xrx.vth{k})"][win])) for k in (3, 4, 5)]
    # each clock's three slicers see only the symbols that its rising edges sample: fold those
    parity = {clock: clock_parity(edges[clock], t_first) for clock in ("ck", "ckb")}
    if parity["ck"] == parity["ckb"]:
        raise BenchError("ck and ckb sample symbols of the same parity")
    eyes = [measure.subeyes(t, v_rx, symbols, UI, t_first, th, parity=parity[clock])
            for th, clock in ((th_even, "ck"), (th_odd, "ckb"))]
    height = min(float(np.min(e["height_v"])) for e in eyes)
    width = min(float(np.min(e["width_ui"])) for e in eyes)
    # the same folds' widths at the thresholds themselves (no window): the model's comparison
    at_threshold = [measure.subeyes(t, v_rx, symbols, UI, t_first, th, window_v=0.0,
                                    parity=parity[clock])["width_ui"]
                    for th, clock in ((th_even, "ck"), (th_odd, "ckb"))]

    # RLM at the driver pad on the linearity pattern
    v_tx = w["v(pad_tx)"]
    d_tx = arrival(t, v_tx, lane, first, len(sent))
    starts = [(info["first_hold"] + j * HOLD_UI) * UI + d_tx for j in range(4)]
    tx_levels = measure.levels_from_holds(t, v_tx, starts, UI, HOLD_UI)
    rlm_trained = measure.rlm(tx_levels)

    # energy of the four supplies over the compared symbols (as they leave the serialiser)
    t0 = first * UI
    t1 = t0 + compared * UI
    energy = measure.energy_pj_per_bit(t, {s: w[f"i(v{s})"] for s in SUPPLIES},
                                       {s: vdd for s in SUPPLIES}, t0, t1, 2 * compared)
    energy_by = {s: measure.energy_pj_per_bit(t, {s: w[f"i(v{s})"]}, {s: vdd}, t0, t1, 2 * compared)
                 for s in SUPPLIES}

    # report: eye centre, sampling instants, codes nearest the eye's centres
    centre = float(np.mean(eyes[0]["centre_t"]))  # s into the UI at the rx pad
    phases = {}
    for clock in ("ck", "ckb"):
        phases[clock] = float(np.median(((edges[clock] - t_first) % UI)))
    k = np.arange(len(symbols))
    at = t_first + k * UI + centre
    samples = np.interp(at, t, v_rx)
    level_v = [float(np.mean(samples[symbols == lv])) for lv in range(4)]
    mids = [0.5 * (np.max(samples[symbols == j]) + np.min(samples[symbols == j + 1])) for j in range(3)]
    shift = (centre - phases["ck"] + UI / 2) % UI - UI / 2   # ck must move this much later
    pi_new = int(round(c["pi"] + shift / PI_STEP)) % 64
    report = {
        "t_first_rx_s": t_first, "delay_tx_s": d_tx, "delay_rx_s": d_rx,
        "eye_centre_in_ui_s": centre, "eye_centres_s": [e["centre_t"].tolist() for e in eyes],
        "ck_rise_in_ui_s": phases["ck"], "ckb_rise_in_ui_s": phases["ckb"],
        "ck_shift_s": float(shift), "pi_code": c["pi"], "pi_code_nearest_centre": pi_new,
        "levels_rx_v": level_v, "subeye_mid_v": [float(m) for m in mids],
        "thresholds_even_v": th_even, "thresholds_odd_v": th_odd,
        "heights_v": [e["height_v"].tolist() for e in eyes],
        "widths_ui": [e["width_ui"].tolist() for e in eyes],
        "widths_at_threshold_ui": [w.tolist() for w in at_threshold],
        "parity": parity,
        "levels_tx_v": tx_levels.tolist(), "lag": lag,
    }
    figures = {"symbol_errors": errors, "symbols": compared,
               "subeye_height_mv": height * 1e3, "subeye_width_ui": width,
               "energy_pj_bit": energy, "rlm_trained": rlm_trained}
    figures.update({f"energy_{s[4:]}_pj_bit": e for s, e in energy_by.items()})
    return figures, report


def analyse_0db(t, w, info):
    lane = np.array(info["lane"])
    v_tx = w["v(pad_tx)"]
    first = info["first_hold"]
    d_tx = arrival(t, v_tx, lane, first, 4 * HOLD_UI, d_max=1e-9)
    starts = [(first + j * HOLD_UI) * UI + d_tx for j in range(4)]
    return measure.rlm(measure.levels_from_holds(t, v_tx, starts, UI, HOLD_UI))


def threshold_report(report, taps, c):
    """Add the threshold codes whose ladder taps lie nearest the sub-eyes' vertical centres."""
    if taps is None or len(taps) != 96:
        return
    nearest = []
    for k in range(6):
        window = np.array(taps[32 * (k % 3): 32 * (k % 3) + 32])
        nearest.append(int(np.argmin(np.abs(window - report["subeye_mid_v"][k % 3]))))
    report["threshold_codes"] = c["thresholds"]
    report["threshold_codes_nearest_centre"] = nearest


def read_taps(log):
    taps = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        m = re.match(r"\s*ladder_tap\s+(\d+)\s+(\S+)", line)
        if m:
            taps[int(m[1])] = float(m[2])
    return [taps[j] for j in range(96)] if len(taps) == 96 else None


def print_report(report, out=sys.stdout):
    ps = 1e12
    r = report
    lines = [
        "lane report (eye at the rx pad; times in ps within the UI from the symbol grid there)",
        f"  corner {r.get('corner')}, run {r.get('when')}",
        f"  delay serialiser -> tx pad {r['delay_tx_s'] * ps:.1f} ps, -> rx pad {r['delay_rx_s'] * ps:.1f} ps",
        f"  eye centre (ck's sub-eyes low/mid/high) {[round(x * ps, 1) for x in r['eye_centres_s'][0]]} ps,"
        f" mean {r['eye_centre_in_ui_s'] * ps:.1f} ps",
        f"  ck rises at {r['ck_rise_in_ui_s'] * ps:.1f} ps, ckb at {r['ckb_rise_in_ui_s'] * ps:.1f} ps",
        f"  ck to move {r['ck_shift_s'] * ps:+.1f} ps: PI code {r['pi_code']} -> {r['pi_code_nearest_centre']}"
        " (a code delays ck by 3.906 ps)",
        f"  levels at the rx pad {[round(x * 1e3, 1) for x in r['levels_rx_v']]} mV,"
        f" sub-eye centres {[round(x * 1e3, 1) for x in r['subeye_mid_v']]} mV",
        f"  thresholds ck {[round(x * 1e3, 1) for x in r['thresholds_even_v']]} mV,"
        f" ckb {[round(x * 1e3, 1) for x in r['thresholds_odd_v']]} mV",
        f"  heights ck {[round(x * 1e3, 1) for x in r['heights_v'][0]]} mV, ckb "
        f"{[round(x * 1e3, 1) for x in r['heights_v'][1]]} mV",
        f"  widths ck {[round(x, 3) for x in r['widths_ui'][0]]} UI, ckb {[round(x, 3) for x in r['widths_ui'][1]]} UI",
        f"  levels at the tx pad {[round(x * 1e3, 1) for x in r['levels_tx_v']]} mV, lag {r['lag']} symbols",
    ]
    if "threshold_codes_nearest_centre" in r:
        lines.append(f"  threshold codes {r['threshold_codes']} -> nearest the sub-eye centres "
                     f"{r['threshold_codes_nearest_centre']}")
    print("\n".join(lines), file=out)


# ------------------------------------------------------------------------------------ plot

def plot_eye(folder, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder = Path(folder)
    summary = json.loads((folder / "lane_summary.json").read_text())
    t, w = spicerun.read_wrdata(folder / "lane_main.txt", summary["vectors"])
    r = summary["report"]
    if "v(xlane.xrx.slin)" not in w:
        raise BenchError(f"{folder}: the run saved no v(xlane.xrx.slin) (a run from before the "
                         "receive equaliser): no eye at the slicer input to plot")
    v = w["v(xlane.xrx.slin)"]
    t0 = r["t_first_rx_s"]
    n = len(summary["info"]["lane"]) - summary["info"]["first_prbs"]
    fig, ax = plt.subplots(figsize=(4.8, 3.2), dpi=80)
    span = 2 * UI
    for k in range(0, n - 2, 2):
        a = t0 + k * UI - UI / 2
        sel = (t >= a) & (t <= a + span)
        if t[sel].size and t[sel][-1] <= t[-1]:
            ax.plot((t[sel] - a) * 1e12, v[sel] * 1e3, color="tab:blue", lw=0.4, alpha=0.5)
    for th in r["thresholds_even_v"]:
        ax.axhline(th * 1e3, color="tab:red", lw=0.6, ls="--")
    ax.set_xlabel("time (ps), 2 UI")
    ax.set_ylabel("slicer input slin (mV)")
    ax.set_title(f"Eye at the slicer input, corner {summary['corner']}, {n} PRBS7 symbols (schematic)",
                 fontsize=8)
    fig.text(0.01, 0.01, f"generated by benches/lane.py --plot from {summary['folder']}", fontsize=5)
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)


# ------------------------------------------------------------------ energy and CPU time

def clock_energy(folder, info, vdd, figures):
    """The serialisers' clock pins in the serialiser's share of the energy.

    The bench's four 2 GHz phases reach the four mux4 clock inputs each through 100 ohm; in the
    product the controller's clock tree drives those gates, and its CMOS buffers at vdd pay
    vdd times the net charge that flows into the pins through their pull-ups, from each rising
    edge's start to the next falling edge's (measure.clock_energy_pj_per_bit: C*vdd^2 a cycle;
    the energy drawn from the sources' voltages less what their resistors burn is what the pins
    keep, about 0 over whole cycles, and is no cost of the tree). The charge is read on run 1's
    raw time points (info['clocks']) over the window of energy_pj_bit: the compared symbols as
    they leave the serialiser, 2 bits a symbol. Returns energy_ser_clock_pj_bit,
    energy_ser_supply_pj_bit (vdd_ser alone) and energy_ser_pj_bit and energy_pj_bit with the
    clocks added to figures' own.
    """
    clocks = info.get("clocks")
    if not clocks:
        raise BenchError("run 1 recorded no serialiser clock currents")
    t, w = spicerun.read_wrdata(folder / clocks["data"], clocks["vectors"])
    compared = figures["symbols"]
    t0 = info["first_prbs"] * UI
    t1 = t0 + compared * UI
    into, pull_up = {}, {}
    for name in clocks["vectors"]:
        m = re.fullmatch(r"i\(vs_(ck\d+)\)", name)
        if not m or m[1] not in CLOCK_PORTS:
            raise BenchError(f"{name} is not the current of a serialiser clock source")
        # ngspice's sign: a source's current is negative while it pushes current into the pin
        into[name] = -w[name]
        pull_up[name] = pull_up_intervals(int(m[1][2:]) / 90 * UI, CK_PERIOD, t0, t1)
    e = measure.clock_energy_pj_per_bit(t, into, pull_up, vdd, t0, t1, 2 * compared)
    return {"energy_ser_clock_pj_bit": e, "energy_ser_supply_pj_bit": figures["energy_ser_pj_bit"],
            "energy_ser_pj_bit": figures["energy_ser_pj_bit"] + e,
            "energy_pj_bit": figures["energy_pj_bit"] + e}


def pull_up_intervals(phase, period, t0, t1):
    """[(start, stop), ...] (s) of a bench clock of pulse(phase, period, period/2) that meet
    [t0, t1]: from the start of each rising edge (EDGE/2 before its 50 % point at phase mod
    period) to the start of the next falling edge, half a period later."""
    first = (phase - EDGE / 2) % period
    n0 = int(np.floor((t0 - first) / period)) - 1
    n1 = int(np.ceil((t1 - first) / period)) + 1
    out = [(first + n * period, first + n * period + period / 2) for n in range(max(n0, 0), n1)]
    return [(a, b) for a, b in out if b > t0 and a < t1]


def cpu_seconds():
    """CPU seconds of this process and of its children that have ended (ngspice, Verilator)."""
    import resource
    import time
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + kids.ru_utime + kids.ru_stime


def spice_cpu(log):
    """The CPU seconds of a run's analysis, from the "Total analysis time" that ngspice's
    `rusage all` writes into its log (its own CPU time; two runs side by side can't be told
    apart by this process's counters)."""
    found = re.findall(r"(?m)^\s*Total analysis time \(seconds\) = (\S+)", Path(log).read_text(errors="replace"))
    if not found:
        raise BenchError(f"{log}: no 'Total analysis time' line (rusage all)")
    return float(found[-1])


# ------------------------------------------------------------- the model and its training

TRAIN_RUNNER = ROOT / "rtl" / "tb" / "logic" / "run.py"
MODEL_FIGURES = ("margin_ui", "margin_linear_ui", "train_word_clocks", "pi_code_error",
                 "threshold_code_error", "offset_before_mv", "offset_after_mv")


def characterise_and_train(folder, header, netlist, vdd, corner, bench, ideal):
    """The loop of the specification up to the codes: the blocks measured at this corner
    (model/characterise.py), the model's parameter file written from them, and the RTL's
    training on the model of 8 lanes and WCK under Verilator (rtl/tb/logic/run.py --train).

    ideal: the model's lanes have zero slicer offsets and zero skew (the lane that the
    transistor lane stands for, which draws no mismatch); else the offsets and skews of the
    Slice's seed "slice". Returns (Params, training results dict); the results' entry "cpu"
    holds cpu_char_s and cpu_train_s, the CPU seconds of the two (this process and its children).
    Raises BenchError when a step fails; a training that times out is a result, not a failure.
    """
    from model import characterise, params as mparams
    wire = float(env("SIGNOFF_WIRE_WCK_SCALE"))
    run_text = (f"signoff bench {bench}, corner {corner}, wire_wck_scale {wire:g}, "
                f"{datetime.date.today().isoformat()}")

    def report(name, value):
        print(f"char_{name} = {value:d}" if isinstance(value, int) else f"char_{name} = {value:.6g}",
              flush=True)

    # jobs=2: two ngspice runs at a time (one thread each), the parts that need no DC table
    # beside those that do
    cpu0 = cpu_seconds()
    params = characterise.characterise(folder / "char", header, netlist, corner, vdd, wire,
                                       jobs=2, run=run_text, report=report)
    cpu = {"cpu_char_s": cpu_seconds() - cpu0}
    params.pop("figures", None)
    path = folder / "params.json"
    path.write_text(characterise.params_text(params))
    loaded = mparams.load(path, corner=corner)
    out = folder / "train.json"
    if out.exists():
        out.unlink()
    cmd = [sys.executable, str(TRAIN_RUNNER), "--train", str(path), "--json", str(out),
           "--workdir", str(folder / "logic")] + (["--ideal"] if ideal else [])
    import subprocess
    cpu0 = cpu_seconds()
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    cpu["cpu_train_s"] = cpu_seconds() - cpu0
    (folder / "train.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not out.is_file():
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise BenchError(f"the training on the model failed (train.log): {' | '.join(tail)}")
    result = json.loads(out.read_text())
    result["cpu"] = cpu
    return loaded, result


def trained_codes(result, lane=0):
    """{'msb', 'lsb', 'deemph', 'pi', 'thresholds', 'peaking'} that the training left in one
    lane (peaking: the receive equaliser's code 0..3, trained_peaking; results without it are
    refused)."""
    row = result["lanes"][lane]
    try:
        c = {k: row[k] for k in ("msb", "lsb", "deemph", "pi")}
        c["thresholds"] = [int(x) for x in row["thresholds"]]
    except KeyError as missing:
        raise BenchError(f"training results: lane {lane} has no {missing}") from None
    c["peaking"] = trained_peaking(result, lane)
    codes.level_bits(c["msb"]), codes.level_bits(c["lsb"]), codes.deemph_bits(c["deemph"])
    codes.pi_bits(c["pi"])
    for code in c["thresholds"]:
        codes.threshold_bits(code)
    if len(c["thresholds"]) != 6:
        raise BenchError("training results: a lane needs six threshold codes")
    return c


def trained_peaking(result, lane=0):
    """The peaking code that the training left in one lane: from the results' per-lane list
    "peaking" (or a "peaking" entry of the lane's own row; both present and different is
    refused). There is no default: results without it are refused (BenchError)."""
    row = result["lanes"][lane]
    listed = result.get("peaking")
    if listed is not None and (not isinstance(listed, (list, tuple)) or len(listed) <= lane):
        raise BenchError(f"training results: 'peaking' is not a list with an entry for lane {lane}: {listed!r}")
    found = [x for x in (listed[lane] if listed is not None else None, row.get("peaking")) if x is not None]
    if not found:
        raise BenchError(f"training results: no peaking code for lane {lane} (the training's "
                         "per-lane list 'peaking' is missing)")
    if len(found) == 2 and found[0] != found[1]:
        raise BenchError(f"training results: lane {lane}'s peaking code is {found[0]!r} in the list "
                         f"'peaking' and {found[1]!r} in its row")
    try:
        codes.peaking_bits(found[0])
    except ValueError as problem:
        raise BenchError(f"training results: lane {lane}: {problem}") from None
    return found[0]


def model_figures(params, result):
    """The model bench's figures from the parameter file and the training's results.

    margin_ui and margin_linear_ui: model.ser.margin at the trained codes of the 8 lanes, on the
    Slice of the same seed as the training (its offsets and skews), each lane at its trained
    peaking code too. pi_code_error and
    threshold_code_error: the training's codes against the model's eye centre (the logic
    bench's judge); they are left out, so that their rows fail, when some lane has no
    model eye centre to compare with. Error rates are estimates (model/README.md).
    """
    from model import ser
    from model.slice import Slice
    model = Slice(params, seed=result.get("seed", "slice"))
    for lane, row in enumerate(result["lanes"]):
        c = trained_codes(result, lane)
        model.set_codes(lane, c["msb"], c["lsb"], c["deemph"], c["pi"], c["thresholds"], peaking=c["peaking"])
    real = ser.margin(model)
    linear = ser.margin(model, linear=True)
    figures = {"margin_ui": real["margin_ui"], "margin_linear_ui": linear["margin_ui"],
               "margin_lane": real["lane"], "margin_slicer": real["slicer"],
               "offset_before_mv": result["offset_before_mv"],
               "offset_after_mv": result["offset_after_mv"]}
    # train_word_clocks is reset to done: a training that ended in a time-out has no such figure
    if result.get("done") and all(row.get("done") for row in result["lanes"]):
        figures["train_word_clocks"] = int(result["train_word_clocks"])
    else:
        print(f"lane: the training ended after {result.get('train_word_clocks')} word clocks "
              "without done (time-out flags set): train_word_clocks not printed")
    if all("reference_pi" in row for row in result["lanes"]):
        figures["pi_code_error"] = int(result["pi_code_error"])
        figures["threshold_code_error"] = int(result["threshold_code_error"])
    else:
        missing = [row.get("lane") for row in result["lanes"] if "reference_pi" not in row]
        print(f"lane: no model eye centre for lanes {missing}: pi_code_error and "
              "threshold_code_error not printed")
    figures["lanes_done"] = sum(1 for row in result["lanes"] if row.get("done"))
    return figures


def print_figures(figures, names):
    for name in names:
        if name in figures and figures[name] is not None:
            value = figures[name]
            print(f"{name} = {value:d}" if isinstance(value, (int, np.integer))
                  else f"{name} = {float(value):.6g}")


# ------------------------------------------------------------------------------------ main

def run(args):
    folder = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    files = BEHAVIOURAL_FILES if args.behavioural else LANE_FILES
    for f in files + [header, netlist]:
        if not (ROOT / f).is_file():
            raise BenchError(f"{f}: missing")
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    params = None
    cpu = {}
    if args.codes:
        c = read_codes(Path(args.codes), corner=corner)
        print(f"lane: codes of {args.codes}, not trained")
    else:
        params, result = characterise_and_train(folder, header, netlist, vdd, corner, args.bench,
                                                ideal=args.bench == "lane")
        if args.bench == "model":
            print_figures(dict(model_figures(params, result), **result["cpu"]),
                          MODEL_FIGURES + ("margin_lane", "margin_slicer", "lanes_done",
                                           "cpu_char_s", "cpu_train_s"))
            return
        if not result["lanes"][0].get("done"):
            raise BenchError("the training did not end in done on the lane of zero offset and "
                             "skew: the transistor lane has no trained codes")
        cpu = result["cpu"]
        c = dict(trained_codes(result, 0), peaking=trained_peaking(result, 0), iref_a=st.IREF_A,
                 ibias_a=st.IBIAS_A)
        print(f"lane: trained codes: level {c['msb']}/{c['lsb']}, de-emphasis {c['deemph']}, "
              f"PI {c['pi']}, thresholds {c['thresholds']}, peaking {c['peaking']}")
        for key in ("msb", "lsb", "deemph", "pi", "peaking"):
            print(f"trained_{key} = {c[key]}")

    ic = None if args.behavioural else threshold_start(folder, c, header, netlist)
    # the main run and the short run at de-emphasis 0 side by side, one ngspice thread each; the
    # short run has the WCK held still (wck_still), but for the stand-in lane
    from concurrent.futures import ThreadPoolExecutor
    common = dict(header=header, netlist=netlist, lane_files=files, vdd=vdd, ic=ic)
    with ThreadPoolExecutor(2) as pool:
        main_run = pool.submit(simulate, folder, "lane_main", args.reuse, c=c, prbs=True,
                               probes_taps=True, **common)
        zero_run = None if args.no_0db else pool.submit(
            simulate, folder, "lane_0db", args.reuse,
            wck_still=not args.behavioural, c=dict(c, deemph=0),
            prbs=False, probes_taps=False, **common)
        deck, data, vectors, tstop, info, step = main_run.result()
        zero = zero_run.result() if zero_run is not None else None
    t, w = spicerun.read_wrdata(data, vectors)
    figures, report = analyse_main(t, w, info, vdd, c)
    figures.update(clock_energy(folder, info, vdd, figures))
    figures.update(cpu)
    figures["tstep_ps"] = step * 1e12
    figures["cpu_lane_main_s"] = spice_cpu(folder / "lane_main.log")
    threshold_report(report, read_taps(folder / "lane_main.log"), c)
    report["corner"] = corner
    report["when"] = datetime.date.today().isoformat()
    summary = {"corner": corner, "folder": str(folder.relative_to(ROOT) if folder.is_relative_to(ROOT)
                                                   else folder),
               "vectors": vectors, "info": info, "report": report, "figures": figures}
    (folder / "lane_summary.json").write_text(json.dumps(summary, indent=1))
    with open(folder / "lane_report.txt", "w") as file:
        print_report(report, file)

    if zero is not None:
        deck0, data0, vec0, tstop0, info0, step0 = zero
        figures["tstep_0db_ps"] = step0 * 1e12
        figures["cpu_lane_0db_s"] = spice_cpu(folder / "lane_0db.log")
        t0, w0 = spicerun.read_wrdata(data0, vec0)
        figures["rlm_0db"] = analyse_0db(t0, w0, info0)
        summary["figures"] = figures
        (folder / "lane_summary.json").write_text(json.dumps(summary, indent=1))

    if params is not None:
        figures.update(agreement(params, info, c, report))
        summary["figures"] = figures
        (folder / "lane_summary.json").write_text(json.dumps(summary, indent=1))
    print_figures(figures, ("symbol_errors", "symbols", "subeye_height_mv", "subeye_width_ui",
                            "energy_pj_bit", "energy_ser_pj_bit", "energy_ser_supply_pj_bit",
                            "energy_ser_clock_pj_bit", "energy_drv_pj_bit",
                            "energy_wck_pj_bit", "energy_rx_pj_bit", "rlm_trained", "rlm_0db",
                            "agree_height_pct", "agree_width_pct", "model_height_mv",
                            "model_width_at_threshold_ui", "lane_height_mv",
                            "lane_width_at_threshold_ui", "neighbour_rank",
                            "neighbour_worst_alignment", "neighbour_worst_height_mv",
                            "neighbour_bench_height_mv", "tstep_ps", "tstep_0db_ps",
                            "cpu_char_s", "cpu_train_s", "cpu_lane_main_s", "cpu_lane_0db_s"))


def agreement(params, info, c, report):
    """The model against the transistors on the smallest sub-eye of the lane's run.

    Both eyes are at the slicer input, the receive CTLE's output (net slin): the transistors'
    from the run (report, analyse_main), the model's noiseless waveform of the same symbols,
    neighbour and codes (model.eye.lane_eye: the DRAM pad's levels through the CTLE's static
    curve, the pad's step and crosstalk through its normalised step; no offsets, no skew, as the
    transistor lane), folded the same way: for the transistors' smallest sub-eye (its clock and
    its level), the height at its centre and the width at the slicer's threshold itself. The
    model's receive stage is at the lane's peaking code (c["peaking"]); a run whose report
    holds other PI or threshold codes than c is refused (a reused run of other codes).
    agree_*_pct = 100 * |model - transistors| / transistors. The neighbour's alignment is
    ranked on the model's slicer input too (model.eye.neighbour_alignment).
    """
    from model import eye
    lane_levels = np.array(info["lane"])
    _, neighbour, first, _ = sequences(True)
    if len(neighbour) != len(lane_levels) or first != info["first_prbs"]:
        raise BenchError("the model's run and the lane's disagree in their symbols")
    if "peaking" not in c:
        raise BenchError("the lane's codes give no peaking code: the model's receive stage has no code to take")
    if report.get("pi_code") != c["pi"] or list(report.get("threshold_codes", [])) != list(c["thresholds"]):
        raise BenchError(f"the lane's run was at PI {report.get('pi_code')}, thresholds "
                         f"{report.get('threshold_codes')}, not at the codes given to the model "
                         f"(PI {c['pi']}, thresholds {c['thresholds']})")
    m = eye.lane_eye(params, lane_levels, c["msb"], c["lsb"], c["deemph"], c["pi"],
                     c["thresholds"], first=first, neighbour=neighbour / 3.0 * NEIGHBOUR_EMF,
                     window_v=0.0, peaking=c["peaking"])
    heights = np.array(report["heights_v"])                  # [clock][sub-eye]
    clock, j = np.unravel_index(int(np.argmin(heights)), heights.shape)
    name = ("ck", "ckb")[clock]
    lane_h = float(heights[clock, j])
    lane_w = float(report["widths_at_threshold_ui"][clock][j])
    model_h = float(m[name]["height_v"][j])
    model_w = float(m[name]["width_ui"][j])
    if not lane_h > 0 or not lane_w > 0:
        raise BenchError(f"the transistor lane's smallest sub-eye ({name}, {j}) is closed: "
                         "no agreement can be measured")
    # where the neighbour's alignment of this run ranks among all 127 (model.eye; 1 = worst)
    align = eye.neighbour_alignment(params, c["msb"], c["lsb"], c["deemph"], peaking=c["peaking"])
    return {"agree_height_pct": 100 * abs(model_h - lane_h) / lane_h,
            "agree_width_pct": 100 * abs(model_w - lane_w) / lane_w,
            "model_height_mv": model_h * 1e3, "model_width_at_threshold_ui": model_w,
            "lane_height_mv": lane_h * 1e3, "lane_width_at_threshold_ui": lane_w,
            "neighbour_rank": int(align["rank"]), "neighbour_worst_alignment": int(align["worst"]),
            "neighbour_worst_height_mv": align["worst_height_v"] * 1e3,
            "neighbour_bench_height_mv": align["bench_height_v"] * 1e3}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--report", metavar="DIR", help="print the report of a finished run folder")
    parser.add_argument("--plot", metavar="DIR", help="write docs/img/eye_tt.png from a run folder")
    parser.add_argument("--png", default=str(ROOT / "docs" / "img" / "eye_tt.png"))
    parser.add_argument("--behavioural", action="store_true", help="the stand-in lane (no signoff row)")
    parser.add_argument("--no-0db", action="store_true", help="skip the rlm_0db run")
    parser.add_argument("--bench", choices=("lane", "model"), default="lane",
                        help="model: the characterisation, the model and the training only")
    parser.add_argument("--codes", metavar="TOML",
                        help="run the transistor lane on the codes of this file instead of the "
                             "training's (by hand; no signoff row uses it)")
    parser.add_argument("--reuse", action="store_true",
                        help="analyse the data already in SIGNOFF_DIR instead of simulating again "
                             "(for developing the analysis; signoff never passes it)")
    args = parser.parse_args()
    try:
        if args.report:
            summary = json.loads((Path(args.report) / "lane_summary.json").read_text())
            print_report(summary["report"])
            return 0
        if args.plot:
            plot_eye(args.plot, args.png)
            return 0
        run(args)
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        # BenchError, spicerun.SpiceError, the characterisation's and the parameter loader's
        # errors among them: a message and exit 1, never a figure
        print(f"lane: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
