"""Tests of the characterisation's workers (model/characterise/run.py: _Side, _Watch, characterise):
a failure anywhere stops every worker process and every ngspice run at once, instead of
waiting for them. No ngspice: the workers sleep (time.sleep) or fail (int('x')), and the runs
here are `sleep` children started through ebbquad.spicerun."""

import time
from multiprocessing.connection import wait
from pathlib import Path

import pytest

from ebbquad import spicerun
from model import characterise as ch
from model.characterise import ctle as ch_ctle, run as ch_run


def _inputs(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return header, netlist


def _sleeping_sides(monkeypatch, made, target=time.sleep, args=(60,)):
    """characterise()'s workers replaced by processes that run target(*args) (a 60 s sleep)."""
    real = ch_run._Side

    def side(names, _target, _args):
        made.append(real(names, target, args))
        return made[-1]

    monkeypatch.setattr(ch_run, "_Side", side)


def test_a_failure_here_kills_the_workers_at_once(tmp_path, monkeypatch):
    header, netlist = _inputs(tmp_path)
    made = []
    _sleeping_sides(monkeypatch, made)

    def table(*args, levels_checked=None, **kwargs):
        levels_checked()                 # the PI worker starts (and sleeps 60 s)
        time.sleep(0.5)
        raise ch.CharacteriseError("tx table: levels out of order")

    monkeypatch.setattr(ch_run, "tx_table", table)
    t0 = time.monotonic()
    with pytest.raises(ch.CharacteriseError, match="out of order"):
        ch.characterise(tmp_path / "run", header, netlist, "tt", 0.7, 1.0, temp_c=25, res_scale=1.0,
                        jobs=3)
    assert time.monotonic() - t0 < 10
    assert len(made) == 1 and made[0].names == ("pi",)
    assert not made[0].process.is_alive() and made[0].process.exitcode == -9


def test_a_workers_failure_stops_the_run_here_and_is_the_one_reported(tmp_path, monkeypatch):
    # the worker fails at once (int('x'): ValueError) while this process waits on an ngspice
    # run (here a 30 s sleep): the run is killed and the worker's error comes out
    header, netlist = _inputs(tmp_path)
    made = []
    _sleeping_sides(monkeypatch, made, target=int, args=("x",))

    def table(*args, levels_checked=None, **kwargs):
        levels_checked()
        child = spicerun.start_child(["sleep", "30"])
        code = spicerun.wait_child(child)
        raise spicerun.SpiceError(f"ngspice was killed (signal {-code})")

    monkeypatch.setattr(ch_run, "tx_table", table)
    t0 = time.monotonic()
    with pytest.raises(ValueError, match="invalid literal"):
        ch.characterise(tmp_path / "run", header, netlist, "tt", 0.7, 1.0, temp_c=25, res_scale=1.0,
                        jobs=3)
    assert time.monotonic() - t0 < 10
    # and runs are allowed again afterwards
    assert spicerun.wait_child(spicerun.start_child(["true"])) == 0


def test_watch_kills_the_other_workers_when_one_fails():
    watch = ch_run._Watch()
    sleeper = ch_run._Side(("pi",), time.sleep, (60,))
    watch.add(sleeper)
    failing = ch_run._Side(("ctle",), int, ("x",))
    watch.add(failing)
    t0 = time.monotonic()
    try:
        with pytest.raises(ValueError):
            failing.result()
        # the watch's thread kills and reaps the sleeper; this thread waits on its sentinel,
        # which reaps nothing: a join and is_alive() here raced that thread's waitpid (a
        # process reaped by the other thread reads as alive until it stores the exit code;
        # CI run Z27)
        assert wait([sleeper.process.sentinel], 5), "the sleeper still runs 5 s after the failure"
        assert time.monotonic() - t0 < 10
        with pytest.raises(ValueError):   # waiting on the killed one gives the first failure
            sleeper.result()
    finally:
        watch.close(stop=True)
        spicerun.allow_runs()


def test_a_worker_that_ends_well_gives_its_value():
    watch = ch_run._Watch()
    side = ch_run._Side(("ladder",), abs, (-3,))
    watch.add(side)
    try:
        assert side.result() == 3
        assert watch.error() is None
    finally:
        watch.close(stop=False)
    assert side.process.exitcode == 0


def test_one_blas_thread_inside_and_the_count_restored_after():
    import ctypes
    import re
    import numpy as np
    np.ones((64, 64)) @ np.ones((64, 64))          # numpy's BLAS loaded
    libs = sorted(set(re.findall(r"(/\S*openblas\S*\.so\S*)", Path("/proc/self/maps").read_text())))
    getters = []
    for lib in libs:
        handle = ctypes.CDLL(lib)
        for get, _ in ch_ctle._BLAS_SYMBOLS:
            if hasattr(handle, get):
                getters.append(getattr(handle, get))
                break
    assert getters, "numpy's OpenBLAS was not found: the context would change nothing"
    before = [g() for g in getters]
    with ch_ctle._OneBlasThread():
        assert [g() for g in getters] == [1] * len(getters)
        with ch_ctle._OneBlasThread():                     # nested: still one, and back to one
            pass
        assert [g() for g in getters] == [1] * len(getters)
    assert [g() for g in getters] == before


def test_a_worker_dies_with_the_process_that_started_it(tmp_path):
    # a Python process starts a _Side that sleeps 60 s and is then killed (SIGKILL): the worker
    # goes with it (spicerun.die_with_parent), and so would its ngspice runs
    import os
    import signal
    import subprocess
    import sys
    root = Path(__file__).resolve().parents[1]
    script = ("import sys, time; sys.path.insert(0, %r); from model.characterise import run as ch_run; "
              "s = ch_run._Side(('pi',), time.sleep, (60,)); print(s.process.pid, flush=True); time.sleep(60)"
              % str(root))
    parent = subprocess.Popen([sys.executable, "-c", script], stdout=subprocess.PIPE, text=True, cwd=tmp_path)
    try:
        pid = int(parent.stdout.readline())
        # the worker is up and has set its signal once it sleeps in its target (_side_main sets
        # the signal before it calls the target): a spawned process's start-up took over 1 s
        # at a load average of 16, so a fixed wait raced it
        ready = time.monotonic() + 60
        while "nanosleep" not in Path(f"/proc/{pid}/wchan").read_text():
            if time.monotonic() > ready:
                pytest.fail(f"worker {pid} did not reach its target's sleep in 60 s")
            time.sleep(0.05)
        os.kill(parent.pid, signal.SIGKILL)
        parent.wait()
        end = time.monotonic() + 5
        while time.monotonic() < end:
            try:
                state = Path(f"/proc/{pid}/stat").read_text().split(")")[-1].split()[0]
            except FileNotFoundError:
                break
            if state in ("Z", "X"):
                break
            time.sleep(0.05)
        else:
            pytest.fail(f"worker {pid} still runs 5 s after its parent was killed")
    finally:
        if parent.poll() is None:
            parent.kill()
