"""The model and its training in the lane bench (benches/lane.py, the `model` and `lane`
benches): the characterisation of the blocks at the corner (model/characterise/), the model's
parameter file, the RTL's training on the model (rtl/tb/logic/run.py --train), the trained
codes, the model's figures at them (model_figures), and the model against the transistors on
the lane's run (agreement).
"""

import datetime
import json
import sys
from pathlib import Path

import numpy as np

from lane_deck import ROOT, BenchError, NEIGHBOUR_EMF, env, progress, sequences
from ebbquad import codes  # noqa: E402 (lane_deck puts the root on sys.path)


def characterise_parts():
    from model import characterise
    return characterise.PARTS


def cpu_seconds():
    """CPU seconds of this process and of its children that have ended (ngspice, Verilator)."""
    import resource
    import time
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + kids.ru_utime + kids.ru_stime


# ------------------------------------------------------------- the model and its training

TRAIN_RUNNER = ROOT / "rtl" / "tb" / "logic" / "run.py"
CHAR_JOBS = 3                # ngspice runs of the characterisation at a time
MODEL_FIGURES = ("margin_ui", "margin_linear_ui", "train_word_clocks", "pi_code_error",
                 "threshold_code_error", "offset_before_mv", "offset_after_mv")


def characterise_and_train(folder, header, netlist, vdd, corner, bench, ideal):
    """The loop of the specification up to the codes: the blocks measured at this corner
    (model/characterise/), the model's parameter file written from them, and the RTL's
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
    no model eye centre to compare with. noise_ctle_mv and noise_total_mv: the noise that the
    margin used at the trained peaking code (noise_peaking) of the margin's lane (margin_lane):
    the equaliser's output noise from the parameter file and the decision point's, the root sum
    of squares of it and the slicers' 2 mV (model.rx.decision_noise_v). Error rates are
    estimates (model/README.md).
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
    # the noise that the margin counted at the margin lane's trained peaking code
    from model import rx
    k = trained_peaking(result, real["lane"])
    figures["noise_peaking"] = int(k)
    figures["noise_ctle_mv"] = params.ctle[k].noise_v * 1e3
    figures["noise_total_mv"] = rx.decision_noise_v(params.ctle[k].noise_v) * 1e3
    used = real["per_lane"][real["lane"]]["noise_v"]
    if abs(used * 1e3 - figures["noise_total_mv"]) > 1e-9:
        raise BenchError(f"the margin used {used * 1e3:.6g} mV rms of noise, not the parameter file's "
                         f"{figures['noise_total_mv']:.6g} mV at peaking code {k}")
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
