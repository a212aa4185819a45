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
# The bench's work side by side (benches/lane.py --jobs; these are its defaults, for runs by
# hand): ngspice runs of the characterisation at a time, and trainings (and margins) of the
# model bench at a time, one core each. signoff hands each bench command one core and runs as
# many commands at once as the machine has cores, so signoff/ebb_quad.toml passes --jobs 1:
# at 3 the machine ran about twice as many processes as cores, and each took more CPU seconds
# for the same work (docs/runs.md, "Each bench on the core that signoff hands it (2026-12-22)").
CHAR_JOBS = 3
TRAIN_JOBS = 3
MODEL_FIGURES = ("margin_ui", "margin_median_ui", "margin_linear_ui", "train_word_clocks", "pi_code_error",
                 "threshold_code_error", "offset_before_mv", "offset_after_mv")
# The model bench's offset-and-skew seeds: the Slice's seed names (offsets "NAME/offset", skews
# "NAME/skew"; model.slice.Slice). A training on each and the margin at its trained codes; the
# rows' figures are the worst over them. The first is the seed of the linear model's training.
MODEL_SEEDS = ("slice", "slice-1", "slice-2", "slice-3", "slice-4", "slice-5", "slice-6", "slice-7")
# At a wire_wck_scale other than 1 (the bench's points at 2x, whose own row is margin_wire2x,
# reported) the first seed alone, and the linear model's training (every row of the bench is read
# at every point, margin_linear among them): eight trainings at each of the six points would cost
# about 18 CPU-minutes more a CI run, against about 11 so (docs/runs.md, "The model's eye centre
# on the margin's criterion, ..." runs MC6, MC9, MC13, MC14).
SEEDS_AT_OTHER_WIRE = MODEL_SEEDS[:1]


def seeds_for(wire_wck_scale):
    """(seeds, linear) of the model bench at a wire_wck_scale: MODEL_SEEDS at 1, else
    SEEDS_AT_OTHER_WIRE; the linear model's training at each."""
    return (MODEL_SEEDS, True) if float(wire_wck_scale) == 1.0 else (SEEDS_AT_OTHER_WIRE, True)


def check_seeds(seeds):
    """The seed names as a tuple; refuses (BenchError) a list that is empty, holds a name that
    is not a non-empty string, or repeats a name."""
    if isinstance(seeds, str):
        raise BenchError(f"the model bench's seeds must be a list of names, not the string {seeds!r}")
    seeds = tuple(seeds)
    if not seeds:
        raise BenchError("the model bench's seed list is empty: no training, no margin")
    bad = [s for s in seeds if not isinstance(s, str) or not s.strip()]
    if bad:
        raise BenchError(f"the model bench's seeds must be non-empty names, not {bad!r}")
    repeated = sorted({s for s in seeds if seeds.count(s) > 1})
    if repeated:
        raise BenchError(f"the model bench's seed list repeats {repeated}: each seed a training of its own")
    return seeds


def train_on_model(path, folder, name, seed="slice", ideal=False, linear=False, judge=True):
    """One training of the RTL on the model of 8 lanes (rtl/tb/logic/run.py --train) on the
    parameter file path, the Slice of the named seed (ideal: zero offsets and skews; linear:
    the linear model; judge False: without the logic bench's judge, judge_trainings does it);
    results in folder/NAME.json, its log NAME.log, its run folder logic_NAME. Returns the
    results dict (with "name"). Raises BenchError when the run fails; a training that times out is a result."""
    import subprocess
    out = folder / f"{name}.json"
    if out.exists():
        out.unlink()
    cmd = [sys.executable, str(TRAIN_RUNNER), "--train", str(path), "--json", str(out),
           "--workdir", str(folder / f"logic_{name}"), "--seed", seed] + (["--ideal"] if ideal else []) + \
          (["--linear"] if linear else []) + ([] if judge else ["--no-judge"])
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or not out.is_file():
        tail = text.strip().splitlines()[-5:]
        raise BenchError(f"the training on the model failed ({name}.log): {' | '.join(tail)}")
    result = json.loads(out.read_text())
    result["name"] = name
    return result


def characterise_and_train(folder, header, netlist, vdd, corner, bench, ideal, seeds=None, jobs=None):
    """The loop of the specification up to the codes: the blocks measured at this corner
    (model/characterise/), the model's parameter file written from them, and the RTL's
    training on the model of 8 lanes and WCK under Verilator (rtl/tb/logic/run.py --train).

    ideal (the lane bench): one training, the model's lanes with zero slicer offsets and zero
    skew (the lane that the transistor lane stands for, which draws no mismatch). Else (the
    model bench) a training on the Slice of each seed of `seeds` (check_seeds; None:
    seeds_for the wire scale) and, at wire_wck_scale 1, one on the linear model (Slice
    linear=True: linear levels, ideal PI steps) of the first seed, TRAIN_JOBS at a time. jobs:
    the ngspice runs of the characterisation and the trainings at a time (None: CHAR_JOBS and
    TRAIN_JOBS). Returns (Params, training results dict): the lane bench's training,
    or the model bench's {"seeds": {name: results}, "linear": results}; its entry "cpu" holds
    cpu_char_s and cpu_train_s, the CPU seconds of the two (this process and its children).
    Raises BenchError when a step fails; a training that times out is a result, not a failure.
    """
    from model import characterise, params as mparams
    wire = float(env("SIGNOFF_WIRE_WCK_SCALE"))
    default_seeds, linear = seeds_for(wire)
    if not ideal:
        seeds = check_seeds(default_seeds if seeds is None else seeds)
    run_text = (f"signoff bench {bench}, corner {corner}, wire_wck_scale {wire:g}, "
                f"{datetime.date.today().isoformat()}")

    def report(name, value):
        print(f"char_{name} = {value:d}" if isinstance(value, int) else f"char_{name} = {value:.6g}",
              flush=True)

    # jobs=3: three ngspice runs at a time (one thread each): the PI part in a worker of its
    # own, the DC table two decks at a time, then the other parts that need no DC table in a
    # second worker beside the step (characterise.layout); jobs=1: every part in turn here
    cpu0 = cpu_seconds()
    params = characterise.characterise(folder / "char", header, netlist, corner, vdd, wire,
                                       jobs=CHAR_JOBS if jobs is None else jobs, run=run_text, report=report)
    cpu = {"cpu_char_s": cpu_seconds() - cpu0}
    params.pop("figures", None)
    path = folder / "params.json"
    path.write_text(characterise.params_text(params))
    loaded = mparams.load(path, corner=corner)
    cpu0 = cpu_seconds()
    result = train_all(path, folder, ideal, seeds, linear=linear, jobs=jobs)
    cpu["cpu_train_s"] = cpu_seconds() - cpu0
    result["cpu"] = cpu
    return loaded, result


def train_all(path, folder, ideal, seeds=MODEL_SEEDS, linear=True, jobs=None):
    """The trainings of characterise_and_train on the parameter file path (its results, without
    "cpu"): ideal, the lane bench's one; else the model bench's, one a seed and (linear) the
    linear model's of the first seed, jobs at a time (None: TRAIN_JOBS; each a Verilator process
    of one thread), then judged here (judge_trainings). Returns {"seeds": {name: results},
    "linear": results or None}."""
    if ideal:
        progress(folder, "the training: the RTL on the model of 8 lanes (Verilator)")
        return train_on_model(path, folder, "train", ideal=True)
    seeds = check_seeds(seeds)
    jobs = TRAIN_JOBS if jobs is None else jobs
    progress(folder, f"the trainings: the RTL on the model of 8 lanes (Verilator), seeds "
                     f"{', '.join(seeds)}{' and the linear model' if linear else ''}, {jobs} at a time")
    from concurrent.futures import ThreadPoolExecutor
    runs = [(f"train_{s}", s, False) for s in seeds]
    if linear:
        runs.append((f"train_linear_{seeds[0]}", seeds[0], True))
    with ThreadPoolExecutor(jobs) as pool:
        runs = [pool.submit(train_on_model, path, folder, name, seed=s, linear=lin, judge=False)
                for name, s, lin in runs]
        done = [r.result() for r in runs]
    progress(folder, "the trainings judged against the model's eye centre (model/centre.py)")
    judge_trainings(path, done)
    for r in done:
        (folder / f"{r['name']}.json").write_text(json.dumps(r, indent=1) + "\n")
    return {"seeds": {s: r for s, r in zip(seeds, done)}, "linear": done[len(seeds)] if linear else None}


def judge_trainings(params, results):
    """The logic bench's judge (rtl/tb/logic/bench.py judge: train_pi, train_threshold, the
    offsets) of each training's results, in place, here: each on the Slice of its training's
    seed and model (linear or not) at the noise of the training's model (TRAIN_NOISE_V) and at
    its trained codes, all of them sharing one cache, so that the model's distributions of the
    levels (which depend on the codes, not on the seed's offsets and skews) are built once for
    all the seeds. params: a Params or the path of a parameter file."""
    from model import params as mparams
    from model.slice import Slice
    sys.path.insert(0, str(ROOT / "rtl" / "tb" / "logic"))
    import bench as logic_bench
    if isinstance(params, (str, Path)):
        params = mparams.load(Path(params))
    cache = {}
    for result in results:
        model = Slice(params, seed=result.get("seed", "slice"), noise_v=logic_bench.TRAIN_NOISE_V,
                      linear=bool(result.get("linear")))
        model._centre_cache = cache
        for lane, row in enumerate(result["lanes"]):
            c = trained_codes(result, lane)
            model.set_codes(lane, c["msb"], c["lsb"], c["deemph"], c["pi"], c["thresholds"], peaking=c["peaking"])
        logic_bench.judge(model, result)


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


def trained_margin(params, result, linear, cache=None):
    """model.ser.margin at the trained codes of the 8 lanes, on the Slice of the training's seed
    (linear: the linear model's margin, ser.margin(linear=True), on the Slice of the training's
    own model, linear or not). params: a Params, or the path of a parameter file (a worker
    process loads it); cache: ser.margin's (a dict of the level distributions, which depend on
    the codes and not on the seed: margins on one parameter file may share it, with the same
    figures). Returns the margin's dict with "cpu_s", the CPU seconds it took."""
    import time
    from model import params as mparams, ser
    t0 = time.process_time()
    if isinstance(params, (str, Path)):
        params = mparams.load(Path(params))
    out = ser.margin(trained_slice(params, result), linear=linear, cache=cache)
    out["cpu_s"] = time.process_time() - t0
    return out


def trained_margins(params, jobs):
    """trained_margin of each (results, linear) of jobs in turn, one cache for them all (a
    worker's share of the model bench's margins)."""
    from model import params as mparams
    if isinstance(params, (str, Path)):
        params = mparams.load(Path(params))
    cache = {}
    return [trained_margin(params, r, linear, cache=cache) for r, linear in jobs]


def trained_slice(params, result):
    """The Slice of the training's seed (its offsets and skews; the linear model when the
    training ran on it) at the trained codes of every lane, peaking code included
    (trained_margin; model/plot_bathtub.py)."""
    from model.slice import Slice
    kw = {"linear": True} if result.get("linear") else {}
    model = Slice(params, seed=result.get("seed", "slice"), **kw)
    for lane, row in enumerate(result["lanes"]):
        c = trained_codes(result, lane)
        model.set_codes(lane, c["msb"], c["lsb"], c["deemph"], c["pi"], c["thresholds"], peaking=c["peaking"])
    return model


def _fmt(x):
    return "-" if x is None else f"{float(x):.4f}"


def model_figures(params, trainings, path=None, jobs=None):
    """The model bench's figures from the parameter file and the trainings' results
    (characterise_and_train's {"seeds": {name: results}, "linear": results}).

    margin_ui: the worst over the seeds of model.ser.margin at each seed's trained codes of the
    8 lanes, on the Slice of that seed (its offsets and skews), each lane at its trained
    peaking code too; margin_median_ui the median over the seeds; margin_seed the worst one.
    margin_linear_ui: ser.margin(linear=True) at the codes that the training on the linear
    model (linear levels, ideal PI steps) found (not printed without that training). With path
    (the parameter file of params) and jobs (None: TRAIN_JOBS) over 1 the margins run jobs at a
    time in worker processes, else in turn here with one cache: the same figures either way.
    train_word_clocks, pi_code_error, threshold_code_error, offset_before_mv, offset_after_mv:
    the worst over the seeds (the logic bench's judge of each training: its codes against the
    model's eye centre on the margin's criterion, model/centre.py); pi_code_error and
    threshold_code_error are left out, so that their rows fail, when some lane of some seed has
    no model eye centre to compare with, and train_word_clocks when some training did not end
    in done. noise_ctle_mv and noise_total_mv: the noise that the margin used at the trained
    peaking code (noise_peaking) of the worst seed's margin lane (margin_lane): the equaliser's
    output noise from the parameter file and the decision point's, the root sum of squares of
    it and the slicers' 2 mV (model.rx.decision_noise_v). Each seed's figures are printed as a
    line of the run's log. Error rates are estimates (model/README.md).
    """
    seeds = check_seeds(list(trainings["seeds"]))
    results = [trainings["seeds"][s] for s in seeds]
    linear_result = trainings.get("linear")
    workers = TRAIN_JOBS if jobs is None else jobs
    jobs = [(r, False) for r in results] + ([(linear_result, True)] if linear_result is not None else [])
    if path is None or workers <= 1:
        margins = trained_margins(params, jobs)
    else:
        # `workers` processes, each a share of the margins in turn with one cache (the seeds'
        # trainings often leave lanes at the same codes, whose distributions it builds once)
        import multiprocessing
        from concurrent.futures import ProcessPoolExecutor
        shares = [list(range(i, len(jobs), workers)) for i in range(min(workers, len(jobs)))]
        with ProcessPoolExecutor(len(shares), mp_context=multiprocessing.get_context("spawn")) as pool:
            futures = [pool.submit(trained_margins, str(path), [jobs[i] for i in share]) for share in shares]
            margins = [None] * len(jobs)
            for share, f in zip(shares, futures):
                for i, m in zip(share, f.result()):
                    margins[i] = m
    real, linear = margins[:len(seeds)], (margins[len(seeds)] if linear_result is not None else None)
    worst = min(range(len(seeds)), key=lambda i: real[i]["margin_ui"])
    w = real[worst]
    figures = {"margin_ui": w["margin_ui"], "margin_median_ui": float(np.median([m["margin_ui"] for m in real])),
               "margin_lane": w["lane"], "margin_slicer": w["slicer"], "margin_seed": seeds[worst],
               "cpu_margin_s": float(sum(m.get("cpu_s", 0.0) for m in margins))}
    print(f"lane: margin_ui at the worst of the {len(seeds)} seed{'s' if len(seeds) > 1 else ''}, {seeds[worst]}")
    if linear is not None:
        figures["margin_linear_ui"] = linear["margin_ui"]
    else:
        print("lane: no training on the linear model at this point: margin_linear_ui not printed")
    # the noise that the margin counted at the margin lane's trained peaking code
    from model import rx
    k = trained_peaking(results[worst], w["lane"])
    figures["noise_peaking"] = int(k)
    figures["noise_ctle_mv"] = params.ctle[k].noise_v * 1e3
    figures["noise_total_mv"] = rx.decision_noise_v(params.ctle[k].noise_v) * 1e3
    used = w["per_lane"][w["lane"]]["noise_v"]
    if abs(used * 1e3 - figures["noise_total_mv"]) > 1e-9:
        raise BenchError(f"the margin used {used * 1e3:.6g} mV rms of noise, not the parameter file's "
                         f"{figures['noise_total_mv']:.6g} mV at peaking code {k}")
    done = [bool(r.get("done")) and all(row.get("done") for row in r["lanes"]) for r in results]
    judged = [all("reference_pi" in row for row in r["lanes"]) for r in results]
    for s, r, m, d, j in zip(seeds, results, real, done, judged):
        print(f"lane: seed {s}: margin_ui {m['margin_ui']:.6g} (lane {m['lane']}, slicer {m['slicer']}), "
              f"train_word_clocks {r.get('train_word_clocks')}{'' if d else ' (not done)'}, "
              f"pi_code_error {r.get('pi_code_error') if j else '-'}, threshold_code_error "
              f"{r.get('threshold_code_error') if j else '-'} (the former centre's: "
              f"{r.get('prbs7_pi_code_error')}, {r.get('prbs7_threshold_code_error')}), offset_before_mv "
              f"{_fmt(r.get('offset_before_mv'))}, offset_after_mv {_fmt(r.get('offset_after_mv'))}")
    if linear is not None:
        print(f"lane: linear model, seed {linear_result.get('seed')}: margin_linear_ui {linear['margin_ui']:.6g}, "
              f"train_word_clocks {linear_result.get('train_word_clocks')}, pi_code_error "
              f"{linear_result.get('pi_code_error')}, threshold_code_error "
              f"{linear_result.get('threshold_code_error')}")
    # train_word_clocks is reset to done: a training that ended in a time-out has no such figure
    if all(done):
        figures["train_word_clocks"] = int(max(r["train_word_clocks"] for r in results))
    else:
        print(f"lane: the trainings of seeds {[s for s, d in zip(seeds, done) if not d]} ended without "
              "done (time-out flags set): train_word_clocks not printed")
    if all(judged):
        figures["pi_code_error"] = int(max(r["pi_code_error"] for r in results))
        figures["threshold_code_error"] = int(max(r["threshold_code_error"] for r in results))
    else:
        print(f"lane: no model eye centre for some lane of seeds {[s for s, j in zip(seeds, judged) if not j]}: "
              "pi_code_error and threshold_code_error not printed")
    for name in ("offset_before_mv", "offset_after_mv"):
        values = [r.get(name) for r in results]
        if all(v is not None and np.isfinite(v) for v in values):
            figures[name] = float(max(values))
    figures["lanes_done"] = min(sum(1 for row in r["lanes"] if row.get("done")) for r in results)
    return figures


def account_figures(params, trainings, figures, res_scale, cap_scale, corner=None):
    """The margin's account (model/account.py) at the bench's corner, on the margin row's lane:
    the lane margin_lane of the seed margin_seed (model_figures' figures: the worst seed's worst
    lane, the first of them on a tie, as on ctle v4, where every lane is at 0), at that
    training's codes, its seed's offsets and skew. res_scale, cap_scale: the corner's (as the
    characterisation takes them: signoff's SIGNOFF_RES_SCALE and its header's cap_scale), for
    the ideal step's channel.

    Prints the account's table as lines of the run's log; returns {account_N_NAME_ui: margin}
    for each step and cpu_account_s. Raises BenchError when a step can't be computed
    (model.account.AccountError, naming the step) or when its last step, the margin row's
    reading of that lane, is not figures' margin_ui to the last bit."""
    import time
    from model import account
    t0 = time.process_time()
    seed, lane = figures.get("margin_seed"), figures.get("margin_lane")
    if seed not in trainings.get("seeds", {}) or lane is None:
        raise BenchError(f"the margin account needs the margin row's seed and lane, not {seed!r}, {lane!r}")
    codes = trained_codes(trainings["seeds"][seed], lane)
    try:
        steps = account.account(params, codes, seed=seed, lane=lane, res_scale=res_scale, cap_scale=cap_scale)
    except account.AccountError as problem:
        raise BenchError(str(problem)) from None
    print(f"lane: the margin account on seed {seed}, lane {lane} (the margin row's)")
    for line in account.table_lines(steps, corner):
        print(f"lane: {line}")
    if steps[-1].margin_ui != figures["margin_ui"]:
        raise BenchError(f"the margin account's last step reads {steps[-1].margin_ui!r} UI on seed {seed}, lane "
                         f"{lane}, not the margin row's {figures['margin_ui']!r}")
    out = {s.figure: s.margin_ui for s in steps}
    out["cpu_account_s"] = time.process_time() - t0
    return out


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
