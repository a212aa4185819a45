#!/usr/bin/env python3
"""Command bench `lane`: the whole transistor lane, PAM4 PRBS7 through pads and channel.

signoff runs `python3 benches/lane.py` from the project's root with SIGNOFF_HEADER (models,
.temp, vdd and the corner's parameters), SIGNOFF_NETLIST (the cells: the leaf blocks and the kit
cells BUFx4_ASAP7_75t_R, BUFx2_ASAP7_75t_R), SIGNOFF_DIR (the run folder) and SIGNOFF_CORNER,
_VDD, _TEMP, _SEED and one SIGNOFF_<PARAM> per corner parameter set. The script writes its decks
into SIGNOFF_DIR, runs ngspice there (one thread), and prints its figures as `name = number`:

    symbol_errors     PRBS7 symbols in error among those compared (slicer decisions, decoded)
    symbols           symbols compared with those sent (127 + margin sent)
    subeye_height_mv  smallest sub-eye at the slicer input (slin, the equaliser's output), height
                      at its centre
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
                      transistor eye's centres, the worst clock and slicer (benches/lane_landing.py;
                      PI: the centre less ck's crossing + the slicers' aperture, positive the
                      trained instant earlier than the centre: move the code up by that many)
    landing_pi_open_ps, _open_codes  the trained PI phase against the middle of the run of
                      clock shifts at which all six transistor sub-eyes are open, the centre
                      that the training aims at (benches/lane_landing.py); not printed when no
                      shift opens all six
    char_*            the characterisation's own figures (model/characterise/)
    tstep_run_ps      the largest transient step that the run used (RETRY_STEPS); on the plan
                      split tstep_a_ps, tstep_b_ps, one a segment
    cpu_char_s, cpu_train_s, cpu_lane_run_s  CPU seconds of the characterisation, the
                      training (this process and its children) and of the transistor lane's
                      ngspice run (its user + system time, os.wait4, its operating point among
                      it; not ngspice's "Total analysis time", which is elapsed time); on the
                      plan split cpu_lane_a_s, cpu_lane_b_s, one a segment

The codes: the specification's loop, block benches at this corner -> model -> the RTL's
training on the model -> codes -> the transistor lane -> model against transistors. The blocks
are characterised at this corner (model/characterise/), the model's parameter file written
(params.json in SIGNOFF_DIR), and the RTL (rtl/, Verilator, rtl/tb/logic/run.py --train) trains
the 8 lanes of the model with zero slicer offsets and zero skew (the transistor lane draws no
mismatch); the transistor lane runs on the codes of lane 0.

With --bench model (signoff's `model` bench: the same script, no transistor lane) the RTL trains
the 8 lanes of the Slice of each of the bench's seeds (lane_model.MODEL_SEEDS, 8 names: 11 mV
offsets and 10 ps rms skews drawn from each), and once the linear model (linear levels, ideal
PI steps) of the first seed, --jobs trainings at a time, each judged here against the model's eye
centre on the margin's criterion (model/centre.py); at a wire_wck_scale other than 1 the seed
"slice" alone and the linear model (lane_model.seeds_for: the CPU budget); it prints

    margin_ui             at each seed's trained codes, the worst distance (UI) from a slicer's
                          sampling instant to where the estimated SER crosses 1e-12
                          (model.ser.margin; 1 ps rms jitter on data and WCK; noise at the
                          decision point the root sum of squares of the slicers' 2 mV rms and the
                          equaliser's output noise at the lane's peaking code: an estimate); the
                          worst over the seeds
    margin_median_ui      the median over the seeds
    margin_linear_ui      the same criterion with linear levels and ideal 3.906 ps PI steps, at
                          the codes that the training on the linear model found
    train_word_clocks     reset to done of the 8 lanes' training (the RTL in Verilator), the
                          worst over the seeds
    pi_code_error         trained PI code against the model's eye centre on the margin's
                          criterion (model/centre.py), worst lane, worst seed
    threshold_code_error  trained threshold codes against it, worst slicer, lane and seed
    offset_before_mv      the largest slicer offset before trim: each sub-eye centre that the
                          training measured (OFFB) less the mean of the same threshold's over the
                          8 lanes (mV through the ladder's taps), the worst seed
    offset_after_mv       the largest distance of a trained threshold from the model's centre
                          (mV), the worst seed
    margin_lane, margin_slicer, lanes_done
    noise_peaking, noise_ctle_mv, noise_total_mv  the margin lane's trained peaking code, the
                          equaliser's output noise there (the parameter file's, as characterised)
                          and the decision point's noise that the margin used (mV rms)
    cpu_char_s, cpu_train_s, cpu_margin_s  CPU seconds of the characterisation, of the
                          trainings and of the margins
Each seed's figures are lines of the run's log ("lane: seed NAME: ...").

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

The transistor lane runs on one of two plans, PLAN below (--plan): single, one ngspice run over
the whole frame, or split, two segments of it side by side. Each ngspice run (one thread)
starts from an operating point: the supplies at vdd from t = 0, every source at its t = 0 value
(the clocks in their steady state, the streams at the run's first level), ngspice's transient
operating point (OPTRAN: the circuit with its sources held, 5 ns in steps of 10 ps; the Newton
operating point of the whole lane fails), the ladder's taps and the thresholds started there
from the threshold path's own operating point (lane_vth, .ic: their hold capacitors settle
over tens of ns). Each run starts at a frame symbol that is a multiple of 4, so that the
quarter-rate clocks, WCK and the mux streams keep the frame's phases, and holds its first level
PREFIX_UI (8 UI) before its frame symbols begin.
    single (single_plan): level 0, then the frame from symbol 40: the linearity pattern at the
       trained codes, the 144 PRBS symbols and TAIL_UI (8) more, its end: 192 UI. When the
       training left a de-emphasis code other than 0, the tail sends the last four symbols
       again (what the serialiser's streams send when they stop), the code is set to 0 at its
       end through the code pins' 100 ohm sources with 25 ps edges (a register write; its first
       effect reaches the slicer input about 12 UI after the last symbol, whose decision is
       read by then), then SETTLE_UI (16) at level 0, the linearity pattern again for rlm_0db
       and ZERO_DB_TAIL_UI (4) at level 0: 244 UI. With code 0 trained the one pattern gives
       both RLM figures.
    split (segment_plan, the only plan up to CI run Z10): segment A from the same start through
       PRBS symbol split - 1 and RUNOUT_UI (8) more (then the 0 dB write and pattern, or
       A_TAIL_UI), B from the level nearest the mean of the 64 frame symbols before its
       warm-up, WARMUP_UI (48) frame symbols and its own symbols split .. 215 with TAIL_UI;
       split balances the two: 128 + 132 UI at de-emphasis 0 (split 148), 152 + 156 at other
       codes (split 124).
The split repeats the prefix, the warm-up, the run-out and an operating point: 40,628 ngspice
iterations at tt against the single run's 29,115 (-28 %), for about 70 % of its wall; and B's
prefix level stands for a history whose channel tail it does not carry, so that B's symbols sit
about 1 mV low at the slicer input: the single run's smallest sub-eye is 1.09 / 0 / 1.03 mV
higher at tt / ss / ff on the same codes (runs LC1 .. LC8 of docs/runs.md, "Cheaper lane
segments (2026-12-20)").
The bench's clock, WCK, stream and neighbour sources are B sources of the time alone
(V = pwl(time, ...), source_lines) behind their 100 ohm, each with the same trapezoids as a
PWL source would give, and a 0 V source that names its current: a PWL source sets a
breakpoint at every corner, after which ngspice cuts its step to a tenth (0.4 ps) and doubles
it back over four steps, and the bench's corners fall at 0, 12.5, 25, 50, 75 and 112.5 ps of
every UI; without breakpoints the step follows the truncation error alone. On segment B's
first 4 ns at tt (C3L1, C3L4): 1,088 time points against 1,593 and 4,378 transient
iterations against 5,818; v(slin) within 1.0 mV (0.24 mV rms), ck's edges within 0.3 ps.
Where the single run's CPU goes (runs LC6 .. LC8): 25,420 .. 31,695 Newton iterations (tt
29,115, 463 CPU-s), about 4 a time point; 67 % (tt, ff) and 92 % (ss) of the 6,076 .. 6,833
accepted time points at the 4 ps largest step, the others shortened by the truncation error
at the edges; 88 % of ngspice's time in the devices' load; the transient operating point
about 1,970 iterations (36 CPU-s at tt), about 205 of them a ns of its 5 ns once the circuit
has settled (10 ps steps, 2 iterations each).
Last results: see docs/runs.md, "Cheaper lane segments (2026-12-20)" (runs LC1 .. LC8).
The analysis (joined_run) reads the receiver's vectors, the driver pad and the supply currents
and the slicer decisions from the clock edges from the frame's first PRBS symbol to the frame's
end (TAIL_UI after its last symbol; the single run's 0 dB pattern after it is not decided),
which must hold one decision a UI (join_decisions: a symbol missing or decided twice fails);
the lag search, the errors, the sub-eyes, the RLM and the energy then run over it. On the plan
split it joins the two segments: the receiver's vectors at the time B's first own symbol
reaches the slicer input, v(pad_tx) when it reaches the driver pad (the arrivals measured in A)
and the supply currents as it leaves the serialiser, and each segment's decisions from the
clock edges in its own window. The energy is counted over the compared symbols as they leave
the serialiser (the frame's 72 .. 72 + symbols).

The bench's code: this file runs it (run, main); lane_deck.py holds the inputs, the stimulus
and the decks, lane_segments.py the segments' plans and their join, lane_analysis.py the
analysis of the joined run and the energy, lane_report.py the report and the plot, and
lane_model.py the characterisation, the model and its training and the model's agreement with
the transistors. Their names are this file's too (imported below).

Options (not used by signoff):
    --report DIR   print, from a finished run folder, the eye centre, the sampling instants of
                   ck and ckb and the PI and threshold codes nearest the eye centre
    --plot DIR     write the eye at the slicer input (slin, the equaliser's output) of that run
                   (--png, default docs/img/eye_tt.png; make lane writes build/plots/eye_C.png,
                   make plots docs/img/eye_C.png)
    --behavioural  use the stand-in lane of benches/behavioural/ (for developing this script;
                   no signoff row uses it)
    --plan P       single or split (PLAN, the bench's, unless given): split costs about 40 %
                   more ngspice iterations for about 70 % of the single run's wall
    --no-0db       no linearity pattern at de-emphasis 0 (prints no rlm_0db)
    --reuse        analyse the data already in SIGNOFF_DIR (a run of this script there) again
    --codes TOML   the transistor lane on the codes of a file (read_codes), no characterisation
                   and no training, for runs by hand; it prints no landing figure unless
    --params JSON  (with --codes) gives a parameter file of the corner (model/params/C.json, as
                   `make characterise` writes it) whose slicer aperture the landing figures
                   take: a run by hand of the landing (make lane-pi-scan), not the bench's own
                   characterisation
"""

import argparse
import datetime
import json
import math
import os
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
if str(BENCHES) not in sys.path:        # the bench's modules, also when this file is loaded by path
    sys.path.insert(0, str(BENCHES))

from lane_deck import (  # noqa: E402, F401
    ROOT, UI, EDGE, IDLE_UI, HOLD_UI, PRBS_SYMBOLS, CK_PERIOD, WCK_PERIOD, WCK_PHASE, CLOCK_R,
    NEIGHBOUR_EMF, TSTEP, RETRY_STEPS, OPTRAN, OPTRAN_RETRY, SUPPLIES, CLOCK_PORTS, GND, LANE_FILES,
    BEHAVIOURAL_FILES, BenchError, env, CORNER_KEYS, PEAKING_PORTS, read_codes, subckt_ports,
    sequences, stream_sources, clock_points, HOLD_S, source_lines, tie_net, threshold_deck,
    threshold_start, code_pin_source, write_deck, simulate, spiceinit, progress)
from lane_segments import (  # noqa: E402, F401
    TAIL_UI, A_TAIL_UI, ZERO_DB_TAIL_UI, PREFIX_UI, WARMUP_UI, HISTORY_UI, RUNOUT_UI, SETTLE_UI,
    MIN_OWN, segment_plan, single_plan, join_decisions, join_traces, read_segment, RX_VECTORS, EDGE_GUARD,
    joined_run, segment_levels, joins_summary)
from lane_analysis import (  # noqa: E402, F401
    MAX_LAG, Q_SAMPLE, PI_STEP, THRESHOLD_STEP, arrival, rising_edges, clock_parity, analyse_main,
    decisions, analyse_0db, threshold_report, read_taps, clock_energy, pull_up_intervals, spice_cpu)
from lane_report import (  # noqa: E402, F401
    print_report, plot_eye)
from lane_model import (  # noqa: E402, F401
    characterise_parts, cpu_seconds, TRAIN_RUNNER, CHAR_JOBS, TRAIN_JOBS, MODEL_FIGURES, characterise_and_train,
    trained_codes, trained_peaking, trained_margin, trained_slice, model_figures, print_figures,
    agreement, MODEL_SEEDS, check_seeds, train_all, judge_trainings, account_figures)
from ebbquad import codes, measure, spicerun, stimulus as st  # noqa: E402, F401


# The transistor lane's plans (lane_segments.py) and the bench's: "split", the two segments side
# by side, was the only plan up to CI run Z10; "single", one run over the frame, costs 28 % fewer
# ngspice iterations and moves the smallest sub-eye by what the split got wrong (+1.09 / 0 /
# +1.03 mV at tt / ss / ff, runs LC1 .. LC8 of docs/runs.md, "Cheaper lane segments (2026-12-20)":
# segment B's prefix level and 48-UI warm-up stand in for history whose channel tail they do
# not carry). The bench runs single: the more faithful reading, 208 .. 415 CPU-s cheaper a
# corner (LC6 .. LC8 against LC1, LC4, LC5), its wall 8 .. 9.5 minutes against 7 .. 8.5 at a
# load of 3 to 7; split stays as --plan split for a run that wants the wall back.
PLANS = {"single": single_plan, "split": segment_plan}
PLAN = "single"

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
    aperture_s = None       # the slicers' aperture for the landing figures (lane_landing.py)
    if args.codes:
        c = read_codes(Path(args.codes), corner=corner)
        print(f"lane: codes of {args.codes}, not trained")
        if args.params:
            from model import params as model_params
            aperture_s = model_params.load(args.params, corner=corner or None).aperture_s
            print(f"lane: the landing figures on the slicer aperture of {args.params} "
                  f"({aperture_s * 1e12:.3f} ps)")
    else:
        from model.characterise import NotPam4Error
        progress(folder, f"characterising the blocks at {corner} for the model "
                         f"({len(characterise_parts())} parts)")
        try:
            params, result = characterise_and_train(folder, header, netlist, vdd, corner, args.bench,
                                                    ideal=args.bench == "lane", jobs=args.jobs)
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
            figures = dict(model_figures(params, result, folder / "params.json", jobs=args.jobs), **result["cpu"])
            print_figures(figures, MODEL_FIGURES + ("margin_lane", "margin_slicer", "lanes_done", "noise_peaking",
                                                    "noise_ctle_mv", "noise_total_mv", "cpu_char_s", "cpu_train_s",
                                                    "cpu_margin_s"))
            # the margin's account at the corner, on the margin row's lane (reported, no row);
            # the corner's scales as the characterisation takes them (res_scale from signoff's
            # environment, cap_scale from its header); at the margin row's own wire load alone
            # (wire_wck_scale 1: margin_wire2x is a reported figure and gets no account)
            if float(env("SIGNOFF_WIRE_WCK_SCALE")) != 1.0:
                print(f"lane: no margin account at wire_wck_scale {env('SIGNOFF_WIRE_WCK_SCALE')} "
                      "(the account follows the margin row, at wire_wck_scale 1)")
                return
            from model.characterise import header_param
            steps = account_figures(params, result, figures, float(env("SIGNOFF_RES_SCALE")),
                                    header_param(header, "cap_scale"), corner)
            print_figures(steps, list(steps))
            return
        if not result["lanes"][0].get("done"):
            raise BenchError("the training did not end in done on the lane of zero offset and "
                             "skew: the transistor lane has no trained codes")
        cpu = result["cpu"]
        aperture_s = params.aperture_s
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
    # the plan's runs (PLANS): the single segment, or the two segments side by side, one
    # ngspice thread each
    from concurrent.futures import ThreadPoolExecutor
    frame, segments = PLANS[args.plan](c["deemph"], zero_db=not args.no_0db)
    common = dict(c=c, header=header, netlist=netlist, lane_files=files, vdd=vdd, ic=ic)
    progress(folder, f"the transistor lane: {len(segments)} ngspice run{'s side by side' if len(segments) > 1 else ''} "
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
    # the RLM at de-emphasis 0: the pattern of the run (or segment A) at code 0 (the trained one when the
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
    if aperture_s is not None:
        import lane_landing
        figures.update(lane_landing.run_figures(t, w["v(xlane.xrx.slin)"], frame, report, taps, aperture_s))
        report["aperture_s"] = float(aperture_s)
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
                            "landing_pi_open_ps", "landing_pi_open_codes",
                            "landing_threshold_mv", "landing_threshold_codes", "tstep_run_ps",
                            "tstep_a_ps", "tstep_b_ps", "cpu_char_s", "cpu_train_s", "cpu_lane_run_s",
                            "cpu_lane_a_s", "cpu_lane_b_s"))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--report", metavar="DIR", help="print the report of a finished run folder")
    parser.add_argument("--plot", metavar="DIR", help="write the eye plot (--png) from a run folder")
    parser.add_argument("--png", default=str(ROOT / "docs" / "img" / "eye_tt.png"))
    parser.add_argument("--behavioural", action="store_true", help="the stand-in lane (no signoff row)")
    parser.add_argument("--plan", choices=sorted(PLANS), default=PLAN,
                        help=f"the transistor lane's plan (default {PLAN}): single, one ngspice run "
                             "over the frame; split, two segments side by side (about 40 %% more "
                             "ngspice iterations for about 70 %% of the wall)")
    parser.add_argument("--no-0db", action="store_true",
                        help="no linearity pattern at de-emphasis 0 (no rlm_0db)")
    parser.add_argument("--bench", choices=("lane", "model"), default="lane",
                        help="model: the characterisation, the model and the training only")
    parser.add_argument("--codes", metavar="TOML",
                        help="run the transistor lane on the codes of this file instead of the "
                             "training's (by hand; no signoff row uses it)")
    parser.add_argument("--params", metavar="JSON",
                        help="with --codes: the parameter file whose slicer aperture the landing "
                             "figures take (else a --codes run prints none)")
    parser.add_argument("--jobs", type=int, default=None,
                        help=f"ngspice runs of the characterisation ({CHAR_JOBS}) and trainings and "
                             f"margins ({TRAIN_JOBS}) at a time, 1 to 3 (signoff/ebb_quad.toml: 1, "
                             "the one core that signoff hands each bench)")
    parser.add_argument("--reuse", action="store_true",
                        help="analyse the data already in SIGNOFF_DIR instead of simulating again "
                             "(for developing the analysis; signoff never passes it)")
    args = parser.parse_args()
    if args.jobs is not None and not 1 <= args.jobs <= 3:
        parser.error("--jobs must be 1 to 3")
    if args.params and not args.codes:
        parser.error("--params goes with --codes (the bench's own run takes its characterisation's aperture)")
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
