"""The characterisation for the model (model/characterise/) as a whole: characterise() runs
the parts and lays them out over worker processes (layout, _Side, _Watch), and params_text
writes the parameter file.

Each part prints its CPU time (the process that ran it, this one or a worker of SIDE_PARTS,
and its ngspice children) as cpu_PART_s. The parts print their figures in the order of PARTS
whichever process ran them; with jobs = 3 (layout) the PI part runs in a worker of its own,
started once the DC table's nominal levels have passed. When any part fails, the workers are
killed at once and every ngspice run with them (each run dies with the thread that started it:
ebbquad/spicerun.py), and the first failure is the one raised: the fault of a driver whose
levels 1 and 2 fall together (tests/faults/fault_circuit_model.patch) ends the model bench in
4.6 s of wall and 10.4 CPU-s for its two runs at tt (run C3K3), where it had run the whole
characterisation and a training to its time-outs (about 400 CPU-s a run).
"""

import json
import os
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from ebbquad import spicerun

from .common import CharacteriseError, FORMAT, GENERATOR, PARTS, ROOT, UI, _cpu, _env, nominal_codes
from .tx import tx_table
from .step import tx_step
from .crosstalk import xtalk
from .pi import pi_phases
from .ladder_taps import ladder
from .slicer import slicer_aperture
from .vsel import vsel_tau
from .ctle import _OneBlasThread, ctle_stage
from .kick import slicer_kick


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
                 parts=PARTS, jobs=1, run="", report=None, kick_levels_v=None):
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
    kick_levels_v: the DRAM pad's four held levels (V) that the kick part holds (None: the DC
    table's at the nominal level codes, de-emphasis 0, which a worker is given; kick_levels).
    Returns the parameter dict with the keys of docs/logic_model.md that the parts give (all of
    them with every part: params_text writes the file).
    """
    with _OneBlasThread():
        return _characterise(folder, header, netlist, corner, vdd, wire_wck_scale, temp_c, res_scale,
                             parts, jobs, run, report, kick_levels_v)


def kick_levels(pad_rx_v):
    """The DRAM pad's four held levels (V) at the nominal level codes, de-emphasis 0, from the DC
    table (pad_rx_v[msb][lsb][de][symbol][previous]): the kick part's levels."""
    c = nominal_codes()
    return [float(pad_rx_v[c["msb"]][c["lsb"]][0][s][s]) for s in range(4)]


def _characterise(folder, header, netlist, corner, vdd, wire_wck_scale, temp_c, res_scale, parts, jobs,
                  run, report, kick_levels_v=None):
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
    need_dc = any(p in parts for p in ("tx", "step", "xtalk")) or ("kick" in parts and kick_levels_v is None)
    plan = layout(parts, jobs, need_dc)
    side = {}           # part -> the _Side worker that runs it
    pool = ThreadPoolExecutor(plan["tx_threads"]) if plan["tx_threads"] > 1 else None
    params = {"format": FORMAT,
              "generator": f"{GENERATOR} at git commit {_git_commit()} (transistor benches of the blocks)",
              "run": run, "corner": corner, "vdd_v": float(vdd), "temp_c": float(temp_c),
              "wire_wck_scale": float(wire_wck_scale), "ui_s": UI}
    watch = _Watch()

    def start(when):
        for names in plan[when]:
            # the kick part's levels: the DC table's, which a worker started after it is given
            levels = kick_levels_v if kick_levels_v is not None or dc is None else kick_levels(dc["pad_rx_v"])
            worker = _Side(names, _characterise_side, (str(folder), str(header), str(netlist), corner, vdd,
                                                       wire_wck_scale, temp_c, res_scale, names, levels))
            watch.add(worker)
            for name in names:
                side[name] = worker

    dc = cal = None
    try:
        if not need_dc:
            start("first")
        cpu0 = _cpu()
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
                 ("ctle", lambda: ctle_stage(folder, header, netlist, vdd)),
                 ("kick", lambda: slicer_kick(folder, header, netlist, vdd,
                                              kick_levels_v if kick_levels_v is not None
                                              else kick_levels(dc["pad_rx_v"]), res_scale)))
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
        if "kick" in params and "slicer" in params:
            # the shift that the model takes: the kick table at the slicers' aperture
            for k, v in enumerate(kick_at_aperture(params["kick"], params["slicer"]["aperture_s"])):
                note(f"kick_shift_k{k}_mv", v * 1e3)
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
SIDE_PARTS = ("pi", "ladder", "slicer", "vsel", "ctle", "kick")   # the kick part given the DC table's levels
# jobs = 2: the parts that the worker runs (the ctle part stays with the DC table's process).
SIDE_PARTS_2 = ("pi", "ladder", "slicer", "vsel")
MAX_JOBS = 3


def layout(parts, jobs, need_dc=None):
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
    time at most. The kick part needs the DC table's levels: with jobs 3 it runs in the second
    worker (given them), with jobs 2 here. need_dc: whether the DC table runs (None: when a part
    of tx, step, xtalk or kick is among the parts).
    """
    if not 1 <= jobs <= MAX_JOBS:
        raise CharacteriseError(f"jobs must be 1 to {MAX_JOBS}, not {jobs}")
    if need_dc is None:
        need_dc = any(p in parts for p in ("tx", "step", "xtalk", "kick"))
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


# The environment that a worker (_Side) starts with, over this process's: its OpenBLAS
# libraries (numpy's and scipy's) start one thread. With the machine's default (one a core) each
# library starts a pool at import whose threads spin while idle: a worker that ran the ladder
# part took 1.7 to 1.8 CPU-s, against 0.5 to 0.7 with one thread (8 cores; run CK5 of
# docs/runs.md, "Cheaper characterisation, second cut (2026-12-20)"). The parts run on one BLAS
# thread anyway (_OneBlasThread), so nothing that they compute changes.
WORKER_ENV = {"OPENBLAS_NUM_THREADS": "1"}
_SPAWN_LOCK = threading.Lock()


class _Side:
    """One worker process (spawned, with WORKER_ENV) that runs target(*args) and sends back its
    value or its exception through a pipe; _Watch reads it. stop() kills it at once (SIGKILL):
    its ngspice runs die with it (spicerun.start_child)."""

    def __init__(self, names, target, args):
        import multiprocessing
        ctx = multiprocessing.get_context("spawn")
        self.names = tuple(names)
        self.pipe, send = ctx.Pipe(duplex=False)
        self.process = ctx.Process(target=_side_main, args=(send, target, args), daemon=True,
                                   name="characterise:" + ",".join(self.names))
        # a spawned process takes this process's environment when it starts: WORKER_ENV set
        # around the start only (this process's own libraries are loaded already)
        with _SPAWN_LOCK:
            saved = {k: os.environ.get(k) for k in WORKER_ENV}
            os.environ.update(WORKER_ENV)
            try:
                self.process.start()
            finally:
                for k, v in saved.items():
                    if v is None:
                        os.environ.pop(k, None)
                    else:
                        os.environ[k] = v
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


def _characterise_side(folder, header, netlist, corner, vdd, wire_wck_scale, temp_c, res_scale, parts,
                       kick_levels_v=None):
    """The worker of characterise(): each of `parts` (of SIDE_PARTS) alone, in turn, in this
    process. Returns {part: (its entry of the parameter file, [(figure, value), ...] in the
    order noted, cpu_PART_s last)}; a failure raises as characterise() does."""
    out = {}
    for part in parts:
        found = []
        value = characterise(folder, header, netlist, corner, vdd, wire_wck_scale, temp_c=temp_c,
                             res_scale=res_scale, parts=(part,), jobs=1,
                             report=lambda name, v: found.append((name, v)), kick_levels_v=kick_levels_v)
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
    if name == "kick":
        # the shift table (kick.py): V at t0_s + n*dt_s after each slicer's clock's crossing
        return {"code": int(value["code"]), "dt_s": float(value["dt_s"]), "t0_s": float(value["t0_s"]),
                "shift_v": _rounded(value["shift_v"], 7), "pad_v": _rounded(value["pad_v"], 6)}
    if name == "ctle":
        out = {"codes": [{"code": int(e["code"]), "in_v": _rounded(e["in_v"], 6), "out_v": _rounded(e["out_v"], 6),
                          "dt_s": e["dt_s"], "t0_s": e["t0_s"], "step": _rounded(e["step"], 5),
                          "step_from_v": _rounded(e["step_from_v"], 6), "step_to_v": _rounded(e["step_to_v"], 6),
                          # the level steps (model/ctle_levels.py)
                          "levels": ctle_levels_json(e["levels"]),
                          # the output noise at slin (ctle.ctle_noise): V rms over band_hz, about
                          # the pad at pad_v
                          "noise": ctle_noise_json(e["noise"])}
                         for e in value["codes"]]}
        if "note" in value:
            out = {"note": value["note"], **out}
        return out
    raise CharacteriseError(f"no part {name}")


def kick_at_aperture(kick, aperture_s):
    """Each slicer's shift (V, six) from a kick entry ({'dt_s', 't0_s', 'shift_v'}) at the
    aperture (s), linear between the table's samples (model/params.py reads it the same way)."""
    shift = np.asarray(kick["shift_v"], float)
    grid = float(kick["t0_s"]) + float(kick["dt_s"]) * np.arange(shift.shape[1])
    if not grid[0] <= aperture_s <= grid[-1]:
        raise CharacteriseError(f"kick: the aperture {aperture_s * 1e12:.2f} ps lies outside the table's "
                                f"{grid[0] * 1e12:g} .. {grid[-1] * 1e12:g} ps")
    return [float(np.interp(aperture_s, grid, row)) for row in shift]


def ctle_noise_json(noise):
    """The ctle entry's output noise as the parameter file holds it: v_rms (V, to 1 nV), band_hz
    (the band integrated, Hz), pad_v (the pad's DC level of the .noise, V)."""
    return {"v_rms": _rounded(noise["v_rms"], 9), "band_hz": [float(f) for f in noise["band_hz"]],
            "pad_v": _rounded(noise["pad_v"], 6)}


def ctle_levels_json(levels):
    """The ctle entry's level steps as the parameter file holds them (model/ctle_levels.py)."""
    from model import ctle_levels
    return ctle_levels.levels_json(levels, _rounded)


KEY_ORDER = ("format", "generator", "run", "corner", "vdd_v", "temp_c", "wire_wck_scale", "ui_s",
             "tx", "step", "xtalk", "ctle", "pi", "ladder", "slicer", "vsel", "kick")


def params_text(params):
    """The JSON text of a parameter file: the keys of docs/logic_model.md in order, one a line,
    generator and run first after the format (the figures are not part of it)."""
    missing = [k for k in KEY_ORDER if k not in params]
    if missing:
        raise CharacteriseError(f"the parameter file would lack {missing}: run every part")
    lines = [f"{json.dumps(k)}: {json.dumps(params[k], separators=(',', ':'))}" for k in KEY_ORDER]
    return "{\n" + ",\n".join(lines) + "\n}\n"
