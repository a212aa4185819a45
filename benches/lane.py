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
    rlm_0db           the same with de-emphasis code 0 (segment A after a register write, or
                      the same pattern when the training left code 0)
    agree_height_pct  the model against the transistors: 100 |model - transistors| / transistors
                      for the smallest sub-eye's height at its centre (noiseless, same symbols,
                      neighbour and codes); model_height_mv, lane_height_mv its two figures
    agree_width_pct   the same for that sub-eye's width at the slicer's threshold;
                      model_width_at_threshold_ui, lane_width_at_threshold_ui
    neighbour_rank    where the neighbour's PRBS7 alignment of this run ranks among all 127 by the
                      model's smallest sub-eye (1 = worst); neighbour_worst_alignment and
                      _height_mv the worst one, neighbour_bench_height_mv this run's (model)
    trained_msb, _lsb, _deemph, _pi, _peaking  the codes that the training found (thresholds: a line)
    landing_pi_ps, _pi_codes, _threshold_mv, _threshold_codes  the trained codes against the
                      transistor eye's centres, the worst clock and slicer (benches/lane_landing.py)
    char_*            the characterisation's own figures (model/characterise.py)
    tstep_a_ps, tstep_b_ps  the largest transient step that each segment used (RETRY_STEPS)
    cpu_char_s, cpu_train_s, cpu_lane_a_s, cpu_lane_b_s  CPU seconds of the
                      characterisation, the training (this process and its children) and of
                      segments A and B (each ngspice run's user + system time, os.wait4,
                      its operating point among it; not ngspice's "Total analysis time",
                      which is elapsed time)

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

It exits non-zero, printing no figure, when a simulation fails or a figure can't be measured.
A driver whose DC table the characterisation refuses as no working PAM4 driver's (its four
held levels at the nominal codes out of order or with an RLM under 0.5:
characterise.NotPam4Error) is a result about the design, not a failed run: the model bench
prints the refusal and no figure and exits 0, so that its rows fail, as after a training's
time-out; the lane bench, left with no codes to run, exits 1.

The frame: the symbols are numbered as if one run carried them all, symbol k leaving the
serialiser at k*UI (sequences):
    0  .. 39    level 0
    40 .. 71    linearity pattern: levels 0, 1, 2, 3, each held 8 UI (RLM at the driver pad)
    72 .. 215   PRBS7 from the seed named "lane", 144 symbols (127 + 17 for the lag search)
    then TAIL_UI (8) more for the channel, the slicers and their latches.
The neighbour DQ idles at level 0 up to symbol 71 (so that RLM measures the driver, not
crosstalk) and runs PRBS7 from the seed "neighbour" with the lane's PRBS. The model's comparison
(agreement) runs on the frame's symbols.

The transistor lane runs as two segments of the frame side by side (segment_plan; two ngspice
processes of one thread each), each from an operating point: the supplies at vdd from t = 0,
every source at its t = 0 value (the clocks in their steady state, the streams at the
segment's first level), ngspice's transient operating point (OPTRAN: the circuit with its
sources held, 5 ns in steps of 10 ps; the Newton operating point of the whole lane fails), the
ladder's taps and the thresholds started there from the threshold path's own operating point
(lane_vth, .ic: their hold capacitors settle over tens of ns). Each segment starts at a frame
symbol that is a multiple of 4, so that the quarter-rate clocks, WCK and the mux streams keep
the frame's phases, and holds its first level PREFIX_UI (8 UI) before its frame symbols begin:
    A  level 0, then the frame from symbol 40: the linearity pattern at the trained codes,
       the PRBS symbols it owns (72 .. split-1), RUNOUT_UI (8) more whose precursor its last
       own symbol sees; when the training left a de-emphasis code other than 0, then the code
       set to 0 as the run-out ends, through the code pins' 100 ohm sources with 25 ps edges
       (a register write; its first effect reaches the slicer input about 12 UI after A's
       last own symbol, whose decision is read by then), SETTLE_UI (16) at level 0, the
       linearity pattern again for rlm_0db and ZERO_DB_TAIL_UI (4) at level 0, A's end; else
       A_TAIL_UI (4) after the run-out (the same pattern gives rlm_0db when the trained code
       is 0).
    B  the level nearest the mean of the 64 frame symbols before its warm-up (the channel's
       slow tail carries that mean), then WARMUP_UI (48) frame symbols that are not analysed:
       the channel's step is within 3 % of its end 6 ns after an edge and the equaliser's
       within 0.5 % after 0.7 ns (the characterised steps at tt), so the history that the
       prefix stands for leaves about 1 mV at the slicer input; then its own PRBS symbols
       (split .. 215) and TAIL_UI, to the frame's end.
split balances the two stop times: at de-emphasis 1 (tt, ss) A 152 UI and B 156 (split 124),
at de-emphasis 0 (ff) 128 and 132 (split 148), against 168 and 172 UI, and 136 and 136, before the
0 dB write moved to the run-out's end and the tails were cut (the single run: 228 UI).
The bench's clock, WCK, stream and neighbour sources are B sources of the time alone
(V = pwl(time, ...), source_lines) behind their 100 ohm, each with the same trapezoids as a
PWL source would give, and a 0 V source that names its current: a PWL source sets a
breakpoint at every corner, after which ngspice cuts its step to a tenth (0.4 ps) and doubles
it back over four steps, and the bench's corners fall at 0, 12.5, 25, 50, 75 and 112.5 ps of
every UI; without breakpoints the step follows the truncation error alone. On segment B's
first 4 ns at tt (C3L1, C3L4): 1,088 time points against 1,593 and 4,378 transient
iterations against 5,818; v(slin) within 1.0 mV (0.24 mV rms), ck's edges within 0.3 ps.
Last results, the whole bench (signoff sim signoff/ebb_quad.toml lane, C3L13 / C3L14 / C3L12
at tt / ss / ff, ff's on 2026-12-19, tt's and ss's just after midnight on 2026-12-20 (UTC), the codes of L21 at each; splits 124 / 124 / 148): 0 / 0 / 0
symbol errors of 144; subeye_height_mv 55.2825 / 39.7555 / 78.2839; subeye_width_ui
0.241987 / 0 / 0.424435; rlm_trained 0.947737 / 0.989142 / 0.931089; rlm_0db 0.950364 /
0.982922 / 0.931336; energy_pj_bit 0.884345 / 0.659684 / 1.23837; agree_height_pct 5.50448 /
11.7374 / 14.267; agree_width_pct 18.3122 / 4.40657 / 6.85597. Segments A + B: 22,086 + 24,045
/ 20,306 + 21,448 / 21,131 + 23,339 iterations (tt before this change: 30,920 + 34,565), 770 /
781 / 796 s of ngspice's analysis time, its elapsed time, at a load of 2 to 4; in CI run Z5 of
2026-12-20 (the same figures to the digit) 853 / 774 / 823 CPU-s by os.wait4 under CI's load. At tt the smallest sub-eye is 0.80 mV higher than L21's:
ck's middle one; segment A now runs symbols 112 .. 123 from the frame's true history, where
segment B ran them from its prefix level before (on C3L8, split 128, the baseline's v(slin)
was 0.46 mV lower over those symbols on average).
The analysis joins them (joined_run): the receiver's vectors at the time B's first own symbol
reaches the slicer input, v(pad_tx) when it reaches the driver pad (the arrivals measured in A)
and the supply currents as it leaves the serialiser; each segment's slicer decisions from the
clock edges in its own window (A's from the frame's first PRBS symbol, as the single run did),
joined into one list that must hold one decision a UI (join_decisions: a symbol missing or
decided twice fails); the lag search, the errors, the sub-eyes, the RLM and the energy then
run over the joined run as over a single one. The energy is counted over the compared symbols
as they leave the serialiser (the frame's 72 .. 72 + symbols), A's share and B's from each.

Options (not used by signoff):
    --report DIR   print, from a finished run folder, the eye centre, the sampling instants of
                   ck and ckb and the PI and threshold codes nearest the eye centre
    --plot DIR     write the eye at the rx pad of that run (--png, default docs/img/eye_tt.png; make lane
                   writes build/plots/eye_C.png, make plots docs/img/eye_C.png)
    --behavioural  use the stand-in lane of benches/behavioural/ (for developing this script;
                   no signoff row uses it)
    --no-0db       no linearity pattern at de-emphasis 0 (prints no rlm_0db)
    --reuse        analyse the data already in SIGNOFF_DIR (a run of this script there) again
    --codes TOML   the transistor lane on the codes of a file (read_codes), no characterisation
                   and no training, for runs by hand
"""

import argparse
import datetime
import json
import math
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
IDLE_UI = 40                 # the symbol frame's prefix at level 0 (5 ns): symbol k of the frame
                             # leaves the serialiser at k*UI; the segments, and the model's
                             # comparison, are read in this frame (sequences)
HOLD_UI = 8                  # linearity pattern: each level held 8 UI
PRBS_SYMBOLS = 144           # 127 + 17: at least 128 compared for any lag up to MAX_LAG
TAIL_UI = 8                  # segment B: simulated after the frame's last symbol leaves the
                             # serialiser: that symbol reaches the slicer input about 4.6 UI
                             # later (0.58 ns at tt) and its decision is read 1.7 UI after its
                             # clock edge (Q_SAMPLE), so the lag search finds 144 symbols to
                             # compare with about 2.7 UI to spare at tt (it was 12 UI). A
                             # segment's length stays a multiple of 4 UI (500 ps), so that its
                             # stop time is on the 4 ps grid that linearize writes
A_TAIL_UI = 4                # segment A without the 0 dB pattern: simulated after its run-out,
                             # 12 UI after its last own symbol leaves the serialiser (that
                             # symbol's decision is read about 6.3 UI after at tt)
ZERO_DB_TAIL_UI = 4          # segment A: level 0 after the 0 dB pattern, its end (the pattern's
                             # last hold is read up to 7/8 of it after the driver pad's delay)
MAX_LAG = 16                 # symbols: bound of the alignment search (2 ns; the lane's
                             # latency from serialiser to slicer is about 1 ns)
CK_PERIOD = 500e-12          # quarter-rate serialiser clocks, 2 GHz
WCK_PERIOD = 250e-12         # 4 GHz
WCK_PHASE = 0.0              # s: wi rises (50 % point) at WCK_PHASE + n*250 ps; wq 62.5 ps later
CLOCK_R = 100.0              # ohm, source impedance of every bench clock and data source
NEIGHBOUR_EMF = 0.6          # V, open-circuit full scale of the neighbour's Thevenin source:
                             # 0..300 mV into its matched 50 ohm line, the lane's own pad swing
Q_SAMPLE = 0.85              # a slicer's latched q is read this share of the ck period after ck rises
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
PREFIX_UI = 8                # each segment: its first level held this long after the operating
                             # point, before its symbols of the frame begin
WARMUP_UI = 48               # segment B: symbols of the frame before its own, not analysed: the
                             # channel's step is within 3 % of its end 6 ns after an edge
                             # (the characterised step at tt), the equaliser's within 0.5 % after
                             # 0.7 ns, the clock driver's AC coupling (20 kohm, 40 fF) settles
                             # with 0.8 ns; at 48 UI the channel's tail of the history that the
                             # segment replaces by its prefix level is about 1 mV at slin
HISTORY_UI = 64              # segment B's prefix level: the level nearest the mean of the frame's
                             # lane symbols over the 64 UI before its warm-up (the channel's
                             # tail carries that mean)
RUNOUT_UI = 8                # segment A: symbols of the frame after its own, not analysed (their
                             # precursor reaches the last own symbol's UI at the slicer input)
SETTLE_UI = 16               # after a de-emphasis code change (a register write through the code
                             # pins' 100 ohm sources, 25 ps edges): 2 ns at level 0 before the pattern
MIN_OWN = 40                 # symbols a segment owns at least (segment A's arrival needs 34)
OPTRAN = (10e-12, 5e-9)      # step and length of ngspice's transient operating point: every
                             # source held at its t = 0 value, from which the transient starts;
                             # at 20 ps it failed ("Transient op failed, timestep too small") for
                             # segment B at level 1 (tt) and not for A at level 0
OPTRAN_RETRY = (5e-12,)      # an operating point that fails is tried again at these steps, in turn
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


def segment_plan(deemph, prbs_symbols=None, zero_db=True):
    """The transistor lane's two segments, windows of the symbol frame (sequences) that run side
    by side; returns (frame info, [segment A, segment B]).

    A: PREFIX_UI at level 0, the frame from the linearity pattern (trained de-emphasis) through
       its own PRBS symbols [0, n1) and RUNOUT_UI more; with zero_db and a trained de-emphasis
       other than 0, then SETTLE_UI at level 0 with the de-emphasis code set to 0 at its start
       (a register write, code_changes), the linearity pattern again (rlm_0db) and
       ZERO_DB_TAIL_UI at level 0, its end; else A_TAIL_UI after the run-out. With de-emphasis 0
       the one pattern serves both RLM figures.
    B: PREFIX_UI at the level nearest the mean of the frame's HISTORY_UI symbols before its
       warm-up, WARMUP_UI symbols of the frame, then its own PRBS symbols [n1, end) to the
       frame's end, and TAIL_UI.
    n1 balances the two segments' stop times, with each segment's start in the frame (g0, in
    symbols) a multiple of 4 UI, so that the quarter-rate clocks, WCK and the mux streams keep
    their phases in the frame. Each segment dict: name, g0, lane and neighbour (its own levels
    from its t = 0), own (the frame's indices of its own PRBS symbols), changes ([(t in the
    segment, de-emphasis code)]), holds ({'trained': frame index of the pattern's first hold,
    'zero_db': the same or None}), tstop (s), taps.
    """
    lane, neighbour, first, first_hold = sequences(True, prbs_symbols)
    n = len(lane) - first
    pattern = first - first_hold
    with_0db = zero_db and deemph != 0
    a_after = SETTLE_UI + pattern + ZERO_DB_TAIL_UI if with_0db else A_TAIL_UI

    def lengths(n1):
        return (PREFIX_UI + pattern + n1 + RUNOUT_UI + a_after, PREFIX_UI + WARMUP_UI + n - n1 + TAIL_UI)

    fits = [n1 for n1 in range(MIN_OWN, n - MIN_OWN + 1)
            if (first + n1 - WARMUP_UI - PREFIX_UI) % 4 == 0 and (PREFIX_UI + pattern + n1 + RUNOUT_UI) % 4 == 0]
    if not fits or (first_hold - PREFIX_UI) % 4:
        raise BenchError("no split of the PRBS symbols keeps both segments on the clocks' phases")
    # on a tie the smaller n1: at ff (de-emphasis 0) that keeps L21's split 148, and with it
    # which sub-eye is the smallest (C3L10 at split 152 and C3L11 with PWL sources there
    # moved 4 symbols into A and made ckb's low sub-eye, 0.16 mV below ck's, the smallest)
    n1 = min(fits, key=lambda k: (abs(lengths(k)[0] - lengths(k)[1]), k))
    if any(x % 4 for x in lengths(n1)):
        raise BenchError("a segment's stop time is off the 4 UI grid")

    a_end = first + n1 + RUNOUT_UI
    a_lane = np.concatenate((np.zeros(PREFIX_UI, np.int8), lane[first_hold:a_end]))
    a_nb = np.concatenate((np.zeros(PREFIX_UI, np.int8), neighbour[first_hold:a_end]))
    g0_a = first_hold - PREFIX_UI
    changes, zero_hold = [], first_hold if zero_db else None
    a_tail = A_TAIL_UI
    if with_0db:
        # the write as the run-out ends: its first effect at the slicer input comes about
        # RUNOUT_UI + 4 UI after A's last own symbol, whose decision is read by then
        t_change = len(a_lane) * UI
        quiet = np.zeros(SETTLE_UI, np.int8)
        zero_hold = g0_a + len(a_lane) + len(quiet)
        a_lane = np.concatenate((a_lane, quiet, st.linearity_pattern(HOLD_UI),
                                 np.zeros(ZERO_DB_TAIL_UI, np.int8)))
        a_nb = np.concatenate((a_nb, np.zeros(len(a_lane) - len(a_nb), np.int8)))
        changes = [(t_change, 0)]
        a_tail = 0
    warm = first + n1 - WARMUP_UI
    history = lane[max(0, warm - HISTORY_UI):warm]
    level = int(np.clip(np.round(np.mean(history)), 0, 3)) if history.size else 0
    b_lane = np.concatenate((np.full(PREFIX_UI, level, np.int8), lane[warm:]))
    b_nb = np.concatenate((np.zeros(PREFIX_UI, np.int8), neighbour[warm:]))
    segments = [
        {"name": "lane_a", "g0": g0_a, "lane": a_lane, "neighbour": a_nb, "own": (first, first + n1),
         "changes": changes, "holds": {"trained": first_hold, "zero_db": zero_hold},
         "tstop": (len(a_lane) + a_tail) * UI, "taps": True, "prefix_level": 0},
        {"name": "lane_b", "g0": warm - PREFIX_UI, "lane": b_lane, "neighbour": b_nb,
         "own": (first + n1, len(lane)), "changes": [], "holds": {"trained": None, "zero_db": None},
         "tstop": (len(b_lane) + TAIL_UI) * UI, "taps": False, "prefix_level": level},
    ]
    for seg in segments:
        if seg["g0"] % 4 or len(seg["lane"]) % 4:
            raise BenchError(f"segment {seg['name']} is off the clocks' phases")
    frame = {"first_prbs": first, "first_hold": first_hold, "lane": lane.tolist(),
             "tstop": (len(lane) + TAIL_UI) * UI, "prbs": True, "split": first + n1}
    return frame, segments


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
    """Write deck NAME.sp of one segment (segment_plan) into folder; returns (deck path, data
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
    out.append(".options klu")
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


def analyse_main(t, w, info, vdd, c, decided=None):
    """Figures and report of the lane's PRBS run, on one waveform over the frame (a whole run,
    or the segments joined by joined_run).

    decided: the slicers' decisions [(edge time, clock, symbol)] in time order (joined_run's);
    None reads them from w itself, from the frame's first PRBS symbol on. Each is compared once:
    the lag search (measure.align_and_count) runs over all of them."""
    lane = np.array(info["lane"])
    first = info["first_prbs"]
    sent = lane[first:]
    # slicer decisions: slicers 0,1,2 on ck, 3,4,5 on ckb; q read Q_SAMPLE of a period after
    if decided is None:
        decided = decisions(t, w, vdd, first * UI, np.inf)
    edges = {}
    for clock in ("ck", "ckb"):
        e = np.array([d[0] for d in decided if d[1] == clock])
        if e.size < 10:
            raise BenchError(f"{clock} has only {e.size} rising edges in the PRBS window")
        edges[clock] = e
    received = np.array([d[2] for d in decided])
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


def decisions(t, w, vdd, lo, hi):
    """The slicers' decisions of one run whose clock edges fall in [lo, hi) (s): a list of
    (edge time, clock, symbol), the symbol decoded from the three slicers of that clock (0, 1, 2
    on ck; 3, 4, 5 on ckb) read Q_SAMPLE of a WCK period after the edge. An edge whose reading
    falls after the data's end is left out (the joining then finds its symbol missing)."""
    out = []
    for clock, ks in (("ck", (0, 1, 2)), ("ckb", (3, 4, 5))):
        e = rising_edges(t, w[f"v(xlane.xrx.{clock})"], vdd / 2)
        e = e[(e >= lo) & (e < hi) & (e + Q_SAMPLE * WCK_PERIOD <= t[-1])]
        if e.size == 0:
            continue
        at = e + Q_SAMPLE * WCK_PERIOD
        q = [measure.sample(t, w[f"v(q{k})"], at, 0.5, vdd) for k in ks]
        out += [(float(te), clock, int(sym)) for te, sym in zip(e, measure.decode(*q))]
    out.sort()
    return out


def join_decisions(parts, ui=UI):
    """One list of decisions from the segments' own ones (each a list of decisions, in the
    order of the segments, each restricted to its own window): raises BenchError unless every
    part holds decisions, the parts follow each other in time and consecutive decisions are
    between 0.5 and 1.5 UI apart (one symbol a UI: closer is a symbol decided twice, farther a
    symbol missing)."""
    joined = []
    for n, part in enumerate(parts):
        if not part:
            raise BenchError(f"segment {n} has no decision in its window")
        if joined and part[0][0] <= joined[-1][0]:
            raise BenchError(f"segment {n}'s decisions start before segment {n - 1}'s end: "
                             "a symbol decided twice")
        joined += sorted(part)
    times = np.array([d[0] for d in joined])
    gaps = np.diff(times)
    if gaps.size and gaps.min() < 0.5 * ui:
        at = times[int(np.argmin(gaps))]
        raise BenchError(f"two decisions {gaps.min() * 1e12:.1f} ps apart at {at * 1e9:.4f} ns: "
                         "a symbol decided twice")
    if gaps.size and gaps.max() > 1.5 * ui:
        at = times[int(np.argmax(gaps))]
        raise BenchError(f"no decision for {gaps.max() * 1e12:.1f} ps after {at * 1e9:.4f} ns: "
                         "a symbol missing")
    return joined


def join_traces(pieces, joins):
    """The segments' waveforms joined into one on the frame's time: returns (t, {name: v}).

    pieces: [(t, w)] of the segments in order, t in the frame's time (s), each with the same
    vector names. joins: {name: [time of each join]} (s), one time fewer than pieces, rising:
    piece n gives vector `name` from its join n-1 up to (not including) join n. The time grid is
    the union of the pieces' points (equal where their steps are, as the frame's 4 UI multiples
    keep them); a piece that does not cover its share of a vector raises BenchError."""
    names = list(pieces[0][1])
    for n, (_, w) in enumerate(pieces):
        if list(w) != names:
            raise BenchError(f"segment {n} holds other vectors than segment 0")
    if set(joins) != set(names):
        raise BenchError(f"joins name {sorted(joins)}, the vectors are {sorted(names)}")
    t = np.unique(np.round(np.concatenate([tp for tp, _ in pieces]), 15))
    lo, hi = pieces[0][0][0], pieces[-1][0][-1]
    t = t[(t >= lo - 1e-15) & (t <= hi + 1e-15)]
    out = {}
    for name in names:
        cuts = list(joins[name])
        if len(cuts) != len(pieces) - 1 or np.any(np.diff(cuts) <= 0):
            raise BenchError(f"{name}: {len(cuts)} join times for {len(pieces)} segments, or not rising")
        edges = [lo] + cuts + [hi]
        v = np.empty(t.shape)
        for n, (tp, wp) in enumerate(pieces):
            a, b = edges[n], edges[n + 1]
            if tp[0] > a + 1e-15 or tp[-1] < b - 1e-15:
                raise BenchError(f"segment {n} covers {tp[0] * 1e9:.4f} .. {tp[-1] * 1e9:.4f} ns, "
                                 f"not its share {a * 1e9:.4f} .. {b * 1e9:.4f} ns of {name}")
            sel = (t >= a) & ((t < b) if n < len(pieces) - 1 else (t <= b + 1e-15))
            v[sel] = np.interp(t[sel], tp, wp[name])
        out[name] = v
    return t, out


def read_segment(folder, seg):
    """(t in the frame's time, {vector: values}) of a segment's data file, checked
    (spicerun.read_wrdata), and covering the segment from its start to its stop time."""
    t, w = spicerun.read_wrdata(Path(folder) / seg["data"], seg["vectors"])
    if t[0] > 1e-15 or t[-1] < seg["tstop"] * (1 - 1e-9):
        raise BenchError(f"{seg['data']}: covers {t[0] * 1e9:.4f} .. {t[-1] * 1e9:.4f} ns of "
                         f"0 .. {seg['tstop'] * 1e9:.4f} ns")
    return t + seg["g0"] * UI, w


RX_VECTORS = re.compile(r"v\((pad_rx|xlane\.xrx\..*|q\d)\)")
EDGE_GUARD = 10e-12          # s: no clock edge may lie this near a join of the decisions


def joined_run(folder, frame, segments, vdd):
    """The segments of a run read and joined: returns (t, w, decided, joins).

    The joins sit at the first own symbol of each segment after the first, in the frame's
    time: for the currents as the symbol leaves the serialiser (split*UI), for v(pad_tx) when
    it reaches the driver pad and for the receiver's vectors when it reaches the slicer input
    (the arrival of the frame's symbols in the first segment, over its own PRBS symbols).
    decided: the joined decisions (join_decisions), each segment's from the clock edges in its
    window at the slicer input, the first's from the frame's first PRBS symbol on.
    """
    lane = np.array(frame["lane"])
    first = frame["first_prbs"]
    pieces = [read_segment(folder, seg) for seg in segments]
    t_a, w_a = pieces[0]
    own = segments[0]["own"]
    d_tx = arrival(t_a, w_a["v(pad_tx)"], lane, own[0], own[1] - own[0])
    d_rx = arrival(t_a, w_a["v(xlane.xrx.slin)"], lane, own[0], own[1] - own[0])
    starts = [seg["own"][0] * UI for seg in segments[1:]]
    joins = {}
    for name in pieces[0][1]:
        if name == "v(pad_tx)":
            joins[name] = [s + d_tx for s in starts]
        elif RX_VECTORS.fullmatch(name):
            joins[name] = [s + d_rx for s in starts]
        else:
            joins[name] = list(starts)
    cuts = [first * UI] + [s + d_rx for s in starts] + [np.inf]
    parts = []
    for n, (tp, wp) in enumerate(pieces):
        part = decisions(tp, wp, vdd, cuts[n], cuts[n + 1])
        near = [d for d in part for c in cuts[1:-1] if abs(d[0] - c) < EDGE_GUARD]
        if near:
            raise BenchError(f"segment {n}: a clock edge {near[0][0] * 1e9:.4f} ns lies within "
                             f"{EDGE_GUARD * 1e12:g} ps of a join")
        parts.append(part)
    decided = join_decisions(parts)
    t, w = join_traces(pieces, joins)
    return t, w, decided, joins


def analyse_0db(t, w, levels, first):
    """RLM at the driver pad of a linearity pattern whose first hold is symbol `first` of
    `levels` (symbol k over [k*UI, (k+1)*UI) of t): the arrival over the pattern itself, then
    the four holds' levels."""
    v_tx = w["v(pad_tx)"]
    d_tx = arrival(t, v_tx, levels, first, 4 * HOLD_UI, d_max=1e-9)
    starts = [(first + j * HOLD_UI) * UI + d_tx for j in range(4)]
    return measure.rlm(measure.levels_from_holds(t, v_tx, starts, UI, HOLD_UI))


def segment_levels(seg):
    """The lane's levels of a segment in the frame's indices (zeros before its start)."""
    return np.concatenate((np.zeros(seg["g0"], dtype=np.int8), np.array(seg["lane"], dtype=np.int8)))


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
    if "segments" not in summary or "vdd" not in summary:
        raise BenchError(f"{folder}: a run from before the segmented lane (no segments in "
                         "lane_summary.json): run the bench again")
    t, w, _, _ = joined_run(folder, summary["frame"], summary["segments"], summary["vdd"])
    r = summary["report"]
    v = w["v(xlane.xrx.slin)"]
    t0 = r["t_first_rx_s"]
    n = len(summary["frame"]["lane"]) - summary["frame"]["first_prbs"]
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

def clock_energy(folder, frame, segments, vdd, figures):
    """The serialisers' clock pins in the serialiser's share of the energy.

    The bench's four 2 GHz phases reach the four mux4 clock inputs each through 100 ohm; in the
    product the controller's clock tree drives those gates, and its CMOS buffers at vdd pay
    vdd times the net charge that flows into the pins through their pull-ups, from each rising
    edge's start to the next falling edge's (measure.clock_energy_pj_per_bit: C*vdd^2 a cycle;
    the energy drawn from the sources' voltages less what their resistors burn is what the pins
    keep, about 0 over whole cycles, and is no cost of the tree). The charge is read on each
    segment's raw time points (its info['clocks'], in the frame's time) over its share of the
    window of energy_pj_bit: the compared symbols as they leave the serialiser, 2 bits a
    symbol, split where the next segment's own symbols begin (as the supplies' energy is).
    Returns energy_ser_clock_pj_bit, energy_ser_supply_pj_bit (vdd_ser alone) and
    energy_ser_pj_bit and energy_pj_bit with the clocks added to figures' own.
    """
    compared = figures["symbols"]
    t0 = frame["first_prbs"] * UI
    t1 = t0 + compared * UI
    cuts = [t0] + [min(max(seg["own"][0] * UI, t0), t1) for seg in segments[1:]] + [t1]
    e = 0.0
    for n, seg in enumerate(segments):
        a, b = cuts[n], cuts[n + 1]
        if not b > a:
            continue
        clocks = seg.get("clocks")
        if not clocks:
            raise BenchError(f"segment {seg['name']} recorded no serialiser clock currents")
        t, w = spicerun.read_wrdata(folder / clocks["data"], clocks["vectors"])
        t = t + seg["g0"] * UI
        into, pull_up = {}, {}
        for name in clocks["vectors"]:
            m = re.fullmatch(r"i\(vs_(ck\d+)\)", name)
            if not m or m[1] not in CLOCK_PORTS:
                raise BenchError(f"{name} is not the current of a serialiser clock source")
            # ngspice's sign: a source's current is negative while it pushes current into the pin
            into[name] = -w[name]
            pull_up[name] = pull_up_intervals(int(m[1][2:]) / 90 * UI, CK_PERIOD, a, b)
        e += measure.clock_energy_pj_per_bit(t, into, pull_up, vdd, a, b, 2 * compared)
    return {"energy_ser_clock_pj_bit": e, "energy_ser_supply_pj_bit": figures["energy_ser_pj_bit"],
            "energy_ser_pj_bit": figures["energy_ser_pj_bit"] + e,
            "energy_pj_bit": figures["energy_pj_bit"] + e}


def pull_up_intervals(phase, period, t0, t1):
    """[(start, stop), ...] (s) of a bench clock of clock_points(phase, period, period/2) that meet
    [t0, t1]: from the start of each rising edge (EDGE/2 before its 50 % point at phase mod
    period) to the start of the next falling edge, half a period later."""
    first = (phase - EDGE / 2) % period
    n0 = int(np.floor((t0 - first) / period)) - 1
    n1 = int(np.ceil((t1 - first) / period)) + 1
    out = [(first + n * period, first + n * period + period / 2) for n in range(max(n0, 0), n1)]
    return [(a, b) for a, b in out if b > t0 and a < t1]


def progress(folder, text):
    """One line of the bench's progress in folder/progress.txt (read by tools/lane_job.py, the
    main job's watcher); nothing is printed, so signoff's figures are untouched."""
    with open(Path(folder) / "progress.txt", "a") as file:
        print(f"{datetime.datetime.now().strftime('%H:%M:%S')} {text}", file=file, flush=True)


def characterise_parts():
    from model import characterise
    return characterise.PARTS


def cpu_seconds():
    """CPU seconds of this process and of its children that have ended (ngspice, Verilator)."""
    import resource
    import time
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + kids.ru_utime + kids.ru_stime


def spice_cpu(log):
    """The CPU seconds of a run (user + system), from the line that the runner appends to its
    log (spicerun.CPU_LINE, from os.wait4: two runs side by side can't be told apart by this
    process's counters). Not ngspice's "Total analysis time": that is its elapsed time, which a
    run that shares its core with another doubles (run C3B4 of docs/runs.md)."""
    pattern = rf"(?m)^{re.escape(spicerun.CPU_LINE)} = (\S+)$"
    found = re.findall(pattern, Path(log).read_text(errors="replace"))
    if not found:
        raise BenchError(f"{log}: no '{spicerun.CPU_LINE}' line (the runner writes it after the run)")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"{log}: '{spicerun.CPU_LINE}' is not a number: {found[-1]!r}") from None


# ------------------------------------------------------------- the model and its training

TRAIN_RUNNER = ROOT / "rtl" / "tb" / "logic" / "run.py"
CHAR_JOBS = 3                # ngspice runs of the characterisation at a time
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

    # jobs=3: three ngspice runs at a time (one thread each): the PI part in a worker of its
    # own, the DC table two decks at a time, then the other parts that need no DC table in a
    # second worker beside the step (characterise.layout)
    cpu0 = cpu_seconds()
    params = characterise.characterise(folder / "char", header, netlist, corner, vdd, wire,
                                       jobs=CHAR_JOBS, run=run_text, report=report)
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
    progress(folder, "the training: the RTL on the model of 8 lanes (Verilator)")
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


def trained_margin(params, result, linear):
    """model.ser.margin at the trained codes of the 8 lanes, on the Slice of the training's seed.
    params: a Params, or the path of a parameter file (a worker process loads it)."""
    from model import params as mparams, ser
    if isinstance(params, (str, Path)):
        params = mparams.load(Path(params))
    return ser.margin(trained_slice(params, result), linear=linear)


def trained_slice(params, result):
    """The Slice of the training's seed (its offsets and skews) at the trained codes of every
    lane, peaking code included (trained_margin; model/plot_bathtub.py)."""
    from model.slice import Slice
    model = Slice(params, seed=result.get("seed", "slice"))
    for lane, row in enumerate(result["lanes"]):
        c = trained_codes(result, lane)
        model.set_codes(lane, c["msb"], c["lsb"], c["deemph"], c["pi"], c["thresholds"], peaking=c["peaking"])
    return model


def model_figures(params, result, path=None):
    """The model bench's figures from the parameter file and the training's results.

    margin_ui and margin_linear_ui: model.ser.margin at the trained codes of the 8 lanes, on the
    Slice of the same seed as the training (its offsets and skews), each lane at its trained
    peaking code too; with path (the parameter
    file of params) the two run side by side in two worker processes, else in turn here.
    pi_code_error and threshold_code_error: the training's codes against the model's eye centre
    (the logic bench's judge); they are left out, so that their rows fail, when some lane has
    no model eye centre to compare with. Error rates are estimates (model/README.md).
    """
    if path is None:
        real = trained_margin(params, result, False)
        linear = trained_margin(params, result, True)
    else:
        import multiprocessing
        from concurrent.futures import ProcessPoolExecutor
        with ProcessPoolExecutor(2, mp_context=multiprocessing.get_context("spawn")) as pool:
            jobs = [pool.submit(trained_margin, str(path), result, linear) for linear in (False, True)]
            real, linear = (job.result() for job in jobs)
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
        from model.characterise import NotPam4Error
        progress(folder, f"characterising the blocks at {corner} for the model "
                         f"({len(characterise_parts())} parts)")
        try:
            params, result = characterise_and_train(folder, header, netlist, vdd, corner, args.bench,
                                                    ideal=args.bench == "lane")
        except NotPam4Error as refusal:
            if args.bench != "model":
                raise
            # a result about the design, as a training's time-out is: no model, so no figure
            # of the model bench, and its rows fail for the want of them
            print(f"lane: the characterisation refused the driver's DC table: {refusal}")
            print("lane: no model of this driver: the model bench prints no figure of the model")
            figures = {f"char_tx_nominal_level_{k}_mv": v * 1e3 for k, v in enumerate(refusal.levels)}
            if math.isfinite(refusal.rlm):
                figures["char_tx_rlm_nominal"] = refusal.rlm
            print_figures(figures, list(figures))
            return
        if args.bench == "model":
            print_figures(dict(model_figures(params, result, folder / "params.json"), **result["cpu"]),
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

    if params is not None:
        progress(folder, f"trained codes: level {c['msb']}/{c['lsb']}, de-emphasis {c['deemph']}, "
                         f"PI {c['pi']}, peaking {c['peaking']}")
    ic = None if args.behavioural else threshold_start(folder, c, header, netlist)
    # the two segments side by side, one ngspice thread each
    from concurrent.futures import ThreadPoolExecutor
    frame, segments = segment_plan(c["deemph"], zero_db=not args.no_0db)
    common = dict(c=c, header=header, netlist=netlist, lane_files=files, vdd=vdd, ic=ic)
    progress(folder, f"the transistor lane: {len(segments)} segments in ngspice side by side "
                     "(most of the run)")
    with ThreadPoolExecutor(len(segments)) as pool:
        runs = [pool.submit(simulate, folder, seg["name"], args.reuse, segment=seg,
                            probes_taps=seg["taps"], **common) for seg in segments]
        done = [r.result() for r in runs]
    infos = [d[4] for d in done]
    for seg_info, d in zip(infos, done):
        seg_info["tstep"] = d[5]
    progress(folder, "the analysis: decisions, eye, energy, the model's agreement")
    t, w, decided, joins = joined_run(folder, frame, infos, vdd)
    figures, report = analyse_main(t, w, frame, vdd, c, decided=decided)
    figures.update(clock_energy(folder, frame, infos, vdd, figures))
    figures.update(cpu)
    # the RLM at de-emphasis 0: the pattern of segment A at code 0 (the trained one when the
    # training left code 0)
    seg_a = infos[0]
    if seg_a["holds"]["zero_db"] is not None:
        t_a, w_a = read_segment(folder, seg_a)
        figures["rlm_0db"] = analyse_0db(t_a, w_a, segment_levels(seg_a), seg_a["holds"]["zero_db"])
    for seg_info in infos:
        key = seg_info["name"][len("lane_"):]
        figures[f"tstep_{key}_ps"] = seg_info["tstep"] * 1e12
        figures[f"cpu_lane_{key}_s"] = spice_cpu(folder / f"{seg_info['name']}.log")
    taps = read_taps(folder / f"{infos[0]['name']}.log")
    threshold_report(report, taps, c)
    # ---- the trained codes against the transistor eye's centres (benches/lane_landing.py) ----
    if params is not None:
        figures.update(_landing().run_figures(t, w["v(xlane.xrx.slin)"], frame, report, taps, params.aperture_s))
    report["corner"] = corner
    report["when"] = datetime.date.today().isoformat()
    report["joins_s"] = joins_summary(joins)
    summary = {"corner": corner, "folder": str(folder.relative_to(ROOT) if folder.is_relative_to(ROOT)
                                                   else folder),
               "vdd": vdd, "frame": frame, "segments": infos, "report": report,
               "figures": figures}
    (folder / "lane_summary.json").write_text(json.dumps(summary, indent=1))
    with open(folder / "lane_report.txt", "w") as file:
        print_report(report, file)

    if params is not None:
        figures.update(agreement(params, frame, c, report))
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
                            "neighbour_bench_height_mv", "landing_pi_ps", "landing_pi_codes",
                            "landing_threshold_mv", "landing_threshold_codes", "tstep_a_ps", "tstep_b_ps",
                            "cpu_char_s", "cpu_train_s", "cpu_lane_a_s", "cpu_lane_b_s"))


def _landing():
    """benches/lane_landing.py, the landing figures (loaded beside this file)."""
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import lane_landing
    return lane_landing


def joins_summary(joins):
    """{'currents', 'pad_tx', 'receiver'}: the join times (s) of joined_run, for the report."""
    return {"currents": joins["i(vvdd_drv)"], "pad_tx": joins["v(pad_tx)"],
            "receiver": joins["v(xlane.xrx.slin)"]}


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
    parser.add_argument("--plot", metavar="DIR", help="write the eye plot (--png) from a run folder")
    parser.add_argument("--png", default=str(ROOT / "docs" / "img" / "eye_tt.png"))
    parser.add_argument("--behavioural", action="store_true", help="the stand-in lane (no signoff row)")
    parser.add_argument("--no-0db", action="store_true",
                        help="no linearity pattern at de-emphasis 0 (no rlm_0db)")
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
