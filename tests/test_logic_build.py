"""Tests of the shared build of the logic bench's binary (rtl/tb/logic/run.py: build_key,
shared_build, build): the key follows every RTL source, the wrapper and the flags, and a run takes
the shared binary only while its stamp names the key of its own tree and the binary as it is.
No Verilator build runs here: the binary is a stand-in file and the runner a stand-in object."""

import importlib.util
import json
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load_run():
    spec = importlib.util.spec_from_file_location("logic_run_build", ROOT / "rtl" / "tb" / "logic" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture()
def tree(tmp_path, monkeypatch):
    """run.py pointed at a copy of rtl/ (sources and wrapper) in tmp_path, with its shared folder there."""
    run = load_run()
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl", ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(run, "ROOT", tmp_path)
    monkeypatch.setattr(run, "HERE", tmp_path / "rtl" / "tb" / "logic")
    monkeypatch.setattr(run, "SHARED_DIR", tmp_path / "build" / "logic_bin")
    return run, tmp_path


def plant(run, key, body=b"a binary"):
    """A stand-in shared build: the binary file and its stamp for `key`."""
    binary = run.SHARED_DIR / "sim_build" / run.TOPLEVEL
    binary.parent.mkdir(parents=True, exist_ok=True)
    binary.write_bytes(body)
    (run.SHARED_DIR / run.STAMP).write_text(json.dumps({"key": key, "binary_sha256": run.file_sha256(binary)}))
    return binary


def test_key_is_stable_and_follows_each_source(tree):
    run, root = tree
    key = run.build_key()
    assert key == run.build_key() and len(key) == 64
    first = root / (root / "rtl" / "sources.f").read_text().split()[0]
    first.write_text(first.read_text() + "\n// one more line\n")
    changed_rtl = run.build_key()
    assert changed_rtl != key
    wrapper = root / "rtl" / "tb" / "logic" / "tb_logic.sv"
    wrapper.write_text(wrapper.read_text().replace("module", "module ", 1))
    assert run.build_key() not in (key, changed_rtl)


def test_key_follows_the_flags_and_the_source_list(tree, monkeypatch):
    run, root = tree
    key = run.build_key()
    monkeypatch.setattr(run, "BUILD_ARGS", ["--timing", "-Wno-fatal", "-O2"])
    assert run.build_key() != key
    monkeypatch.setattr(run, "BUILD_ARGS", ["--timing", "-Wno-fatal", "-O3"])
    assert run.build_key() == key
    monkeypatch.setattr(run, "TIMESCALE", ("1ns", "1ps"))
    assert run.build_key() != key
    monkeypatch.setattr(run, "TIMESCALE", ("1ps", "1ps"))
    lines = (root / "rtl" / "sources.f").read_text().splitlines()
    (root / "rtl" / "sources.f").write_text("\n".join(lines[1:] + lines[:1]) + "\n")   # same files, another order
    assert run.build_key() != key


def test_shared_binary_taken_only_while_the_stamp_matches(tree):
    run, root = tree
    key = run.build_key()
    binary = plant(run, key)
    assert run.shared_build(key) == binary.parent
    # a changed RTL source: another key, the shared binary is not taken
    first = root / (root / "rtl" / "sources.f").read_text().split()[0]
    first.write_text(first.read_text().replace("module", "module  ", 1))
    assert run.shared_build(run.build_key()) is None
    # the binary changed after its stamp was written
    assert run.shared_build(key) == binary.parent
    binary.write_bytes(b"another binary")
    assert run.shared_build(key) is None


@pytest.mark.parametrize("stamp", [None, "", "{not json", "[1, 2]", '{"key": "abc"}'])
def test_missing_or_garbled_stamp_is_no_match(tree, stamp):
    run, _ = tree
    key = run.build_key()
    plant(run, key)
    path = run.SHARED_DIR / run.STAMP
    if stamp is None:
        path.unlink()
    else:
        path.write_text(stamp)
    assert run.shared_build(key) is None


def test_missing_binary_is_no_match(tree):
    run, _ = tree
    key = run.build_key()
    binary = plant(run, key)
    binary.unlink()
    assert run.shared_build(key) is None


class FakeRunner:
    def __init__(self):
        self.builds = []

    def build(self, **kwargs):
        self.builds.append(kwargs)
        out = pathlib.Path(kwargs["build_dir"])
        out.mkdir(parents=True, exist_ok=True)
        (out / "tb_logic").write_bytes(b"own build")


@pytest.fixture()
def fake_runner(monkeypatch):
    from cocotb_tools import runner as cr
    fake = FakeRunner()
    monkeypatch.setattr(cr, "get_runner", lambda name: fake)
    return fake


def test_build_uses_the_shared_binary_or_builds_its_own(tree, fake_runner, tmp_path):
    run, root = tree
    plant(run, run.build_key())
    work = tmp_path / "work"
    _, used = run.build(work)
    assert used == run.SHARED_DIR / "sim_build" and fake_runner.builds == []
    # the RTL patched (as a fault's copy of the project): the run builds in its own folder
    first = root / (root / "rtl" / "sources.f").read_text().split()[0]
    first.write_text(first.read_text() + "\n")
    _, used = run.build(work)
    assert used == work / "sim_build" and len(fake_runner.builds) == 1
    assert fake_runner.builds[0]["build_dir"] == str(work / "sim_build")


def test_build_shared_writes_its_stamp_after_the_build(tree, fake_runner):
    run, _ = tree
    (run.SHARED_DIR).mkdir(parents=True)
    (run.SHARED_DIR / run.STAMP).write_text(json.dumps({"key": "old", "binary_sha256": "old"}))
    old = run.SHARED_DIR / "sim_build" / "stale.o"
    old.parent.mkdir()
    old.write_bytes(b"an object of an older build")
    binary = run.build_shared()
    assert not old.exists()      # built from an empty folder
    stamp = json.loads((run.SHARED_DIR / run.STAMP).read_text())
    assert stamp == {"key": run.build_key(), "binary_sha256": run.file_sha256(binary)}
    assert run.shared_build(run.build_key()) == binary.parent


def test_build_shared_leaves_no_stamp_when_the_build_writes_no_binary(tree, monkeypatch):
    run, _ = tree
    from cocotb_tools import runner as cr

    class NoBinary(FakeRunner):
        def build(self, **kwargs):
            pathlib.Path(kwargs["build_dir"]).mkdir(parents=True, exist_ok=True)

    monkeypatch.setattr(cr, "get_runner", lambda name: NoBinary())
    plant(run, run.build_key())
    (run.SHARED_DIR / "sim_build" / run.TOPLEVEL).unlink()
    with pytest.raises(run.LogicBenchError, match="no"):
        run.build_shared()
    assert not (run.SHARED_DIR / run.STAMP).exists()
