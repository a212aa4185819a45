"""The lane bench's inputs, stimulus and decks (benches/lane.py, the command bench `lane`):
the bench's constants (the symbol frame, clocks, steps, supplies, the lane's files), the
signoff environment (env), the codes of a file (read_codes), the frame's symbols (sequences),
the sources (stream_sources, clock_points, source_lines: B sources of the time alone, without
breakpoints), the threshold path's operating point (threshold_deck, threshold_start), a
segment's deck (write_deck), its run with its retries (simulate) and the bench's progress file.
"""

import datetime
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ebbquad import benchenv, codes, spicerun, stimulus as st  # noqa: E402

UI = st.UI
EDGE = st.EDGE
IDLE_UI = 40                 # the symbol frame's prefix at level 0 (5 ns): symbol k of the frame
                             # leaves the serialiser at k*UI; the segments, and the model's
                             # comparison, are read in this frame (sequences)
HOLD_UI = 8                  # linearity pattern: each level held 8 UI
PRBS_SYMBOLS = 144           # 127 + 17: at least 128 compared for any lag up to MAX_LAG
CK_PERIOD = 500e-12          # quarter-rate serialiser clocks, 2 GHz
WCK_PERIOD = 250e-12         # 4 GHz
WCK_PHASE = 0.0              # s: wi rises (50 % point) at WCK_PHASE + n*250 ps; wq 62.5 ps later
CLOCK_R = 100.0              # ohm, source impedance of every bench clock and data source
NEIGHBOUR_EMF = 0.6          # V, open-circuit full scale of the neighbour's Thevenin source:
                             # 0..300 mV into its matched 50 ohm line, the lane's own pad swing
TSTEP = 4e-12                # transient step and largest internal step; ngspice cuts it by
                             # truncation error (the bench's sources set no breakpoints:
                             # source_lines). 5 ps against 2 ps on
                             # a 9.5 ns lane at tt (docs/runs.md, "Step of the lane"): v(pad_rx)
                             # within 2.5 mV, ck's edges within 0.7 ps, the same 7 errors of 40,
                             # sub-eye heights within 1.5 mV, in 61 % of the time; but at ff
                             # ngspice lost its step at 5 ps (4.76 ns, at a WCK input) and not at
                             # 4 ps, which costs about as much (docs/failures.md)
RETRY_STEPS = (2e-12,)       # a run that ngspice stops for a lost step is run again at these,
                             # in turn; the step used is printed (tstep_ps), and the first run's
                             # failure goes to stderr, which voids a signoff run
OPTRAN = (10e-12, 5e-9)      # step and length of ngspice's transient operating point: every
                             # source held at its t = 0 value, from which the transient starts;
                             # at 20 ps it failed ("Transient op failed, timestep too small") for
                             # segment B at level 1 (tt) and not for A at level 0, and failed again
                             # for B in run LC1's deck ("trouble with node wi"). It costs about
                             # 1,970 ngspice iterations (35 CPU-s at tt), about 205 a ns once the
                             # circuit has settled; its end is no steady state: the clock driver
                             # and the slicers' clock nodes still drift (ck 0.001 V after 3 ns,
                             # 0.245 after 5, 0.335 after 8) and the thresholds by about 0.1 mV
                             # a ns, so its length is part of the figures (docs/runs.md,
                             # "Cheaper lane segments (2026-12-20)")
OPTRAN_RETRY = (5e-12,)      # an operating point that fails is tried again at these steps, in turn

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
    return benchenv.env(name, BenchError, "run this bench through signoff (signoff sim CONFIG lane --corner tt)")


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
    """{port: PWL corners (s, 0/1)} of the sixteen mux4 streams for the lane's symbol sequence.

    As st.mux_stream_points, but the post rails' bit before symbol 0 is taken as that of
    symbol 0 (st.post_copy's previous): the sources at t = 0, from which the operating point is
    found, then hold a constant level's steady state (the main rails at the level, the post
    rails at their inverse), which a segment that starts at a level other than 0 needs.
    """
    msb, lsb = st.rails(levels)
    out = {}
    for prefix, rail in {"dm": msb, "dl": lsb, "pm": st.post_copy(msb, previous=msb[0]),
                         "pl": st.post_copy(lsb, previous=lsb[0])}.items():
        for i, stream in enumerate(st.split_streams(rail)):
            times, values = st.stream_changes(stream, i)
            times = np.maximum(times, 0.0)
            keep = np.concatenate(([True], np.diff(times) > 0))
            out[f"{prefix}{i}"] = st.pwl_points(times[keep], values[keep], lambda b: float(b), t_start=0.0)
    return out


def clock_points(phase, period, high, tstop, vdd):
    """Corners [(s, V)] of a 0..vdd clock with 25 ps edges whose 50 % rising point is at phase
    mod period, from t = 0 through tstop, in its steady state from t = 0: at t = 0 each clock is
    where a clock that has always run would be, so the operating point at t = 0 has the
    serialisers' windows and the WCK inputs in a state they pass through (an edge may sit at
    t = 0; the first corner is then the edge's value there)."""
    if not period > high + EDGE or not high > EDGE:
        raise ValueError("a clock needs its high and low times longer than its edges")
    rise = (phase - EDGE / 2) % period
    corners = []
    for k in range(-1, int(np.ceil(tstop / period)) + 2):
        a = rise + k * period
        corners += [(a, 0.0), (a + EDGE, 1.0), (a + high, 1.0), (a + high + EDGE, 0.0)]

    def level(t):
        for (t1, v1), (t2, v2) in zip(corners, corners[1:]):
            if t1 <= t <= t2:
                return v1 + (v2 - v1) * (t - t1) / (t2 - t1)
        raise AssertionError("outside the corners")

    points = [(0.0, level(0.0) * vdd)] + [(t, v * vdd) for t, v in corners if 0.0 < t <= tstop + period]
    return points


HOLD_S = 1e-6                # s: source_lines' flat pieces before the first and after the last corner


def source_lines(name, node, points):
    """Deck lines of a bench source at `node` that follows the corners [(s, V)] (held before the
    first and after the last): a B source of the time alone, V = pwl(time, ...), and a 0 V
    source V<name> from node to it, whose current i(v<name>) has the sense of a source from
    node to ground. ngspice sets no breakpoint at a B source's corners, where a PWL source
    cuts the next step to a tenth at every corner (six times a UI here: 0, 12.5, 25, 50, 75
    and 112.5 ps); the step then follows the truncation error alone (C3L4 against C3L1,
    segment B's first 4 ns at tt: 32 % fewer time points, 25 % fewer iterations). ngspice's
    pwl() goes on along its first and last pieces outside its corners (in run C3L5 the
    streams rose without end after their last corners): a flat piece of HOLD_S at each end
    holds the first and last values. Corners at one time must agree in value; times must
    not fall."""
    kept = []
    for t, v in points:
        if kept and t < kept[-1][0]:
            raise ValueError(f"source {name}: corner at {t} s before {kept[-1][0]} s")
        if kept and t == kept[-1][0]:
            if abs(v - kept[-1][1]) > 1e-12:
                raise ValueError(f"source {name}: two values at {t} s")
            continue
        kept.append((float(t), float(v)))
    if not kept:
        raise ValueError(f"source {name}: no corners")
    # ngspice's pwl() extrapolates its first and last pieces: a flat piece of HOLD_S at each
    # end holds the first and last values
    kept = [(kept[0][0] - HOLD_S, kept[0][1])] + kept + [(kept[-1][0] + HOLD_S, kept[-1][1])]
    pairs = [f"{t:.10g}, {v:.6g}" for t, v in kept]
    out = [f"B{name} {node}_b {GND} V = pwl(time"]
    for i in range(0, len(pairs), 6):
        out.append("+ , " + " , ".join(pairs[i:i + 6]))
    out.append("+ )")
    out.append(f"V{name} {node} {node}_b 0")
    return out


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
    if port in PEAKING_PORTS:
        return "vdd_rx" if codes.peaking_bits(c["peaking"])[PEAKING_PORTS.index(port)] else GND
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


def code_pin_source(port, c, changes, vdd):
    """Deck lines of a de-emphasis pin driven through CLOCK_R by a PWL of 25 ps edges that
    follows the segment's code changes ([(t, code)], a register write mid-run), or None when
    the pin is not a de-emphasis pin or the segment changes no code."""
    m = re.fullmatch(r"d([0-6])", port)
    if not m or not changes:
        return None
    bit = int(m[1])
    points = [(0.0, codes.deemph_bits(c["deemph"])[bit] * vdd)]
    for t, code in changes:
        v = codes.deemph_bits(code)[bit] * vdd
        if v != points[-1][1]:
            points += [(t, points[-1][1]), (t + EDGE, v)]
    return [f"Vs_{port} s_{port} {GND} " + st.pwl_text(points),
            f"Rs_{port} s_{port} {port} {CLOCK_R:g}"]


def write_deck(folder, name, c, segment, header, netlist, lane_files, probes_taps, vdd, ic=None,
               tstep=TSTEP, optran_step=OPTRAN[0]):
    """Write deck NAME.sp of one segment (single_plan, segment_plan) into folder; returns (deck path, data
    path, vector names, tstop, info), times in the segment's own time (its t = 0 is the frame's
    segment['g0']*UI).

    The supplies are at vdd from t = 0 and the transient starts from the lane's operating point
    with every source at its t = 0 value (the clocks in their steady state, clock_points; the
    streams at the segment's first level): ngspice's transient operating point (optran,
    OPTRAN), since the Newton operating point of the whole lane fails (KLU and the sparse
    solver, gmin and source stepping, with and without a shunt to ground; docs/failures.md).
    ic: {node: volts} of the threshold path's operating point (threshold_start), the start of
    the ladder taps and thresholds (.ic): their 500 fF hold capacitors charge through the
    selectors with time constants of tens of ns, longer than the operating point's run.
    """
    lane, neighbour = segment["lane"], segment["neighbour"]
    tstop = segment["tstop"]
    lane_file = next(f for f in lane_files if f.endswith("lane.sp"))
    ports = subckt_ports(ROOT / lane_file, "lane")

    out = [f"* lane bench, segment '{name}': written by benches/lane.py (corner "
           f"{os.environ.get('SIGNOFF_CORNER', '?')}); do not edit",
           f"* the frame's symbols from {segment['g0']} on (its t = 0 is the frame's "
           f"{segment['g0'] * UI * 1e12:g} ps)",
           f".include {header}", f".include {netlist}"]
    out += [f".include {ROOT / f}" for f in lane_files]
    out.append("")
    out.append("* supplies of the IP, each recorded; the bench's own cells have vdd_bench. They are at vdd")
    out.append("* from t = 0: the transient starts from the operating point (optran in the control section).")
    for s in SUPPLIES + ["vdd_bench"]:
        out.append(f"V{s} {s} {GND} {{vdd}}")

    conn = []
    streams = stream_sources(lane)
    for p in ports:
        driven = code_pin_source(p, c, segment["changes"], vdd)
        if driven:
            conn.append(p)
            out += driven
            continue
        tied = tie_net(p, c)
        if tied is not None:
            conn.append(tied)
            continue
        conn.append(p)
        if p in streams:
            out += source_lines(f"s_{p}", f"s_{p}", [(tp, b * vdd) for tp, b in streams[p]])
            out.append(f"Rs_{p} s_{p} a_{p} {CLOCK_R:g}")
            out.append(f"Xbuf_{p} {GND} vdd_bench a_{p} {p} BUFx4_ASAP7_75t_R")
        elif p in CLOCK_PORTS:
            phase = int(p[2:]) / 90 * UI
            out += source_lines(f"s_{p}", f"s_{p}", clock_points(phase, CK_PERIOD, CK_PERIOD / 2, tstop, vdd))
            out.append(f"Rs_{p} s_{p} {p} {CLOCK_R:g}")
        elif p in ("wi", "wq", "wib", "wqb"):
            phase = WCK_PHASE + {"wi": 0, "wq": 0.25, "wib": 0.5, "wqb": 0.75}[p] * WCK_PERIOD
            out += source_lines(f"s_{p}", f"s_{p}", clock_points(phase, WCK_PERIOD, WCK_PERIOD / 2, tstop, vdd))
            out.append(f"Rs_{p} s_{p} {p} {CLOCK_R:g}")
        elif p == "iref":
            out.append(f"Iiref vdd_drv iref {{{c['iref_a']:g}/res_scale}}")
        elif p == "ibias":
            out.append(f"Iibias vdd_wck ibias {{{c['ibias_a']:g}/res_scale}}")
        elif re.fullmatch(r"qb?[0-5]", p):
            out.append(f"Xld_{p} {GND} vdd_bench {p} ld_{p} BUFx2_ASAP7_75t_R")
        elif p == "na":
            t, v = st.symbol_changes(neighbour)
            pts = st.pwl_points(t, v, lambda lv: lv / 3 * NEIGHBOUR_EMF)
            out += source_lines("nb", "s_na", pts)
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
    vectors += ["v(xlane.xrx.ck)", "v(xlane.xrx.ckb)"] + [f"v(q{k})" for k in range(6)]
    vectors += [f"v(xlane.xrx.vth{k})" for k in range(6)]
    taps = [f"v(xlane.xrx.vt{j})" for j in range(96)] if probes_taps else []
    # the four serialiser clock sources' currents, on the raw time points (clock_energy)
    clocks = [f"i(vs_{p})" for p in CLOCK_PORTS if p in ports]
    data = f"{name}.txt"
    # KLU: with the default sparse solver one 1 ps step of the whole lane took about 0.24 s (tt)
    if ic:
        out.append("* start of the threshold path: its operating point (threshold_start)")
        items = [f"v({n})={v:.6g}" for n, v in ic.items()]
        for i in range(0, len(items), 6):
            out.append(".ic " + " ".join(items[i:i + 6]))
    # rshunt: 1e12 ohm from every node to ground (0.7 pA at vdd), without which the transient
    # operating point of segment B at ff failed with the equaliser of 2026-12-20 ("timestep too
    # small; trouble with node q0", at 10 and 5 ps, run LV_ff of docs/runs.md, "Integration of
    # the slow corner's equaliser (2026-12-20)"); with it that deck's operating point converged
    out.append(".options klu rshunt=1e12")
    out.append(".save " + " ".join(vectors + taps + clocks))
    out.append(".control")
    out.append("* the operating point: a transient of the circuit with its sources at their t = 0 values")
    out.append(f"optran 0 0 0 {optran_step * 1e12:g}p {OPTRAN[1] * 1e9:g}n 0")
    out.append(f"tran {tstep * 1e12:g}p {tstop * 1e12:.3f}p 0 {tstep * 1e12:g}p")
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
    info = {"name": name, "g0": int(segment["g0"]), "tstop": tstop, "own": list(segment["own"]),
            "lane": [int(x) for x in lane], "changes": [list(x) for x in segment["changes"]],
            "holds": dict(segment["holds"]), "prefix_level": int(segment["prefix_level"]),
            "data": data, "vectors": vectors, "tstep": tstep, "optran_step": optran_step}
    if clocks:
        info["clocks"] = {"data": f"{name}_clocks.txt", "vectors": clocks}
    return deck, folder / data, vectors, tstop, info


def simulate(folder, name, reuse, **deck_args):
    """Write deck NAME (write_deck) and run it at TSTEP, then at each of RETRY_STEPS while
    ngspice stops with "Timestep too small" in the transient, and with the operating point's step
    at each of OPTRAN_RETRY while the transient operating point fails ("Transient op failed"),
    the transient's step kept; returns write_deck's tuple and the transient's step used (s).
    Any other failure, or the last try failing too, raises. Each failed try's log is kept."""
    steps = list((TSTEP,) + RETRY_STEPS)
    op_steps = list((OPTRAN[0],) + OPTRAN_RETRY)
    while True:
        step, op_step = steps[0], op_steps[0]
        deck, data, vectors, tstop, info = write_deck(folder, name, tstep=step, optran_step=op_step,
                                                      **deck_args)
        if reuse and data.is_file():
            return deck, data, vectors, tstop, info, step
        try:
            spicerun.run_ngspice(deck, tstop, folder / f"{name}.log")
            return deck, data, vectors, tstop, info, step
        except spicerun.SpiceError as error:
            text = str(error).lower()
            if "transient op failed" in text and len(op_steps) > 1:
                op_steps.pop(0)
                again = f"its operating point at a step of {op_steps[0] * 1e12:g} ps"
            elif "transient op failed" not in text and "timestep too small" in text and len(steps) > 1:
                steps.pop(0)
                again = f"at {steps[0] * 1e12:g} ps"
            else:
                raise
            kept = folder / f"{name}_step{step * 1e12:g}ps_op{op_step * 1e12:g}ps.log"
            (folder / f"{name}.log").replace(kept)
            print(f"lane: {name} at a step of {step * 1e12:g} ps, operating point at "
                  f"{op_step * 1e12:g} ps: {error} (log kept as {kept.name}); run again {again}",
                  file=sys.stderr)


def spiceinit(folder):
    """A .spiceinit beside the decks (one thread, the kit's OSDI model) unless signoff gives one."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")


def progress(folder, text):
    """One line of the bench's progress in folder/progress.txt (read by tools/lane_job.py, the
    main job's watcher); nothing is printed, so signoff's figures are untouched."""
    with open(Path(folder) / "progress.txt", "a") as file:
        print(f"{datetime.datetime.now().strftime('%H:%M:%S')} {text}", file=file, flush=True)
