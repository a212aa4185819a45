#!/usr/bin/env python3
"""The logic bench: cocotb 2.1 with Verilator 5.046, the RTL against the model of 8 lanes and WCK.

Builds rtl/sources.f and the wrapper rtl/tb/logic/tb_logic.sv with Verilator (through
cocotb_tools.runner), runs the cases of rtl/tb/logic/test_logic.py and prints each case's name,
result and figures, then

    failures = N
    cases = M

It exits non-zero when the build or the run fails or the results can't be read (a failed case
is a figure, not an exit code).

  python3 rtl/tb/logic/run.py [--trace PNG]     the cases; --trace writes the training trace
                                                 (PI codes, threshold codes and lane 0's counts
                                                 against word clocks) of the tt case
  python3 rtl/tb/logic/run.py --train PARAMS --json OUT [--seed NAME] [--ideal] [--linear] [--no-judge]
                                                 one training on a parameter file, its results
                                                 to OUT (for the model and lane benches;
                                                 --ideal: zero offsets and skews; --linear: the
                                                 linear model, Slice(linear=True): linear
                                                 levels and ideal PI steps; --no-judge:
                                                 the results without bench.judge's figures,
                                                 for a caller that judges them itself)

  python3 rtl/tb/logic/run.py --build-shared    the binary that every run may share, built
                                                 once into build/logic_bin (make logic-bin)

A run takes the shared binary only when the stamp beside it names the SHA-256 of this tree's
RTL sources, wrapper, flags and tools (build_key) and the binary's own SHA-256 as it is now;
it checks that on every run (a copy of the project with patched RTL has another key), and
otherwise builds its own in its run folder.

Verilator must be 5.036 or newer (cocotb 2.x): /usr/local/bin/verilator is taken before PATH.
"""

import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[2]
CASES = ["registers", "tx_order", "train_tt", "train_ss", "train_ff", "closed_eye",
         "offsets_3sigma", "skew", "bit_error", "writes_busy", "offsets_3sigma_neg",
         "cut_run", "small_eye"]
MIN_VERILATOR = (5, 36)
BUILD_JOBS = 2


class LogicBenchError(Exception):
    pass


def verilator():
    """The Verilator the bench builds with: /usr/local/bin first, and at least 5.036."""
    path = os.environ.get("VERILATOR") or ("/usr/local/bin/verilator"
                                           if os.path.exists("/usr/local/bin/verilator")
                                           else shutil.which("verilator"))
    if not path:
        raise LogicBenchError("verilator not found")
    out = subprocess.run([path, "--version"], capture_output=True, text=True).stdout
    m = re.search(r"Verilator (\d+)\.(\d+)", out)
    if not m or (int(m.group(1)), int(m.group(2))) < MIN_VERILATOR:
        raise LogicBenchError(f"{path} is {out.strip()!r}; cocotb 2.x needs 5.036 or newer")
    return path


def sources():
    files = [ROOT / line.strip() for line in (ROOT / "rtl" / "sources.f").read_text().splitlines()
             if line.strip()]
    files.append(HERE / "tb_logic.sv")
    for f in files:
        if not f.is_file():
            raise LogicBenchError(f"source {f} is missing")
    return files


# The build that every bench may share: `make logic-bin` (a step of `make test`, before signoff)
# builds it once under build/; each run uses it only when its stamp matches (shared_build).
SHARED_DIR = ROOT / "build" / "logic_bin"
STAMP = "stamp.json"
TOPLEVEL = "tb_logic"
BUILD_ARGS = ["--timing", "-Wno-fatal", "-O3"]
TIMESCALE = ("1ps", "1ps")


def build_key(vl=None):
    """The SHA-256 (hex) of what a build of the bench's binary is made from: the content of every
    RTL source (rtl/sources.f in its order, and that list itself) and of the bench's wrapper
    tb_logic.sv, the top level, the flags, the time scale, the parallel jobs of make, the
    Verilator (its path and --version) and cocotb (its version and library folder, which the
    binary links)."""
    import hashlib
    import cocotb_tools.config as cc
    from importlib import metadata
    vl = vl or verilator()
    h = hashlib.sha256()

    def add(label, data):
        data = data if isinstance(data, bytes) else str(data).encode()
        h.update(f"{label} {len(data)}\n".encode())
        h.update(data)

    add("sources.f", (ROOT / "rtl" / "sources.f").read_bytes())
    for f in sources():
        add(f"source {f.relative_to(ROOT)}", f.read_bytes())
    add("toplevel", TOPLEVEL)
    add("build_args", " ".join(BUILD_ARGS))
    add("timescale", "/".join(TIMESCALE))
    add("verilator", vl + " " + subprocess.run([vl, "--version"], capture_output=True,
                                                text=True).stdout.strip())
    add("cocotb", metadata.version("cocotb") + " " + str(cc.libs_dir))
    return h.hexdigest()


def file_sha256(path):
    import hashlib
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for chunk in iter(lambda: f.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()


def shared_build(key, folder=None):
    """The build folder of the shared binary if its stamp (folder/stamp.json) names `key` and the
    binary's own SHA-256 as it is now; None otherwise (no stamp, another key: a changed RTL
    source, wrapper, flag or tool; a binary missing or changed since its build). Checked on
    every call: a copy of the project whose RTL was patched has another key."""
    folder = pathlib.Path(folder or SHARED_DIR)
    binary = folder / "sim_build" / TOPLEVEL
    try:
        stamp = json.loads((folder / STAMP).read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(stamp, dict) or stamp.get("key") != key or not binary.is_file():
        return None
    if stamp.get("binary_sha256") != file_sha256(binary):
        return None
    return folder / "sim_build"


def build(work, share=True):
    """(runner, build folder): the shared binary of SHARED_DIR when its stamp matches this tree
    (shared_build; share=False never takes it), else a build of its own in work/sim_build."""
    from cocotb_tools import runner as cr
    vl = verilator()
    os.environ["PATH"] = str(pathlib.Path(vl).parent) + os.pathsep + os.environ["PATH"]
    cr.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS
    r = cr.get_runner("verilator")
    if share:
        found = shared_build(build_key(vl))
        if found is not None:
            print(f"build: the shared binary of {found} (its stamp matches the sources and flags)")
            return r, found
    r.build(sources=sources(), hdl_toplevel=TOPLEVEL, build_dir=str(work / "sim_build"),
            build_args=BUILD_ARGS, timescale=TIMESCALE,
            always=False, log_file=str(work / "build.log"))
    return r, work / "sim_build"


def build_shared(folder=None):
    """Build the shared binary into folder/sim_build, from an empty folder, and write its stamp
    (the key of this tree and the binary's SHA-256) after the build; the old stamp goes first,
    so a failed build leaves none."""
    folder = pathlib.Path(folder or SHARED_DIR)
    folder.mkdir(parents=True, exist_ok=True)
    stamp = folder / STAMP
    if stamp.exists():
        stamp.unlink()
    # from an empty folder: make would keep a binary newer than its objects as it is
    if (folder / "sim_build").exists():
        shutil.rmtree(folder / "sim_build")
    key = build_key()
    r, built = build(folder, share=False)
    binary = built / TOPLEVEL
    if not binary.is_file():
        raise LogicBenchError(f"the build wrote no {binary}")
    stamp.write_text(json.dumps({"key": key, "binary_sha256": file_sha256(binary)}, indent=1) + "\n")
    return binary


def run_tests(r, work, testcases, env, build_dir=None):
    from cocotb_tools import runner as cr  # noqa: F401
    build_dir = build_dir or work / "sim_build"
    results = work / "results.xml"
    if results.exists():
        results.unlink()
    extra = {"PYTHONPATH": os.pathsep.join([str(HERE), str(ROOT)] + sys.path)}
    extra.update(env)
    # the language given, as the build step (which a run on the shared binary skips) would
    # have derived it from the sources
    r.test(test_module="test_logic", hdl_toplevel=TOPLEVEL, hdl_toplevel_lang="verilog",
           testcase=testcases,
           build_dir=str(build_dir), test_dir=str(HERE), results_xml=str(results),
           extra_env=extra, log_file=str(work / "sim.log"))
    if not results.is_file():
        raise LogicBenchError(f"the run wrote no {results}")
    return read_results(results)


def read_results(path):
    """{case: (passed, message)} from cocotb's xUnit file; raises if it can't be read."""
    try:
        tree = ET.parse(path)
    except ET.ParseError as err:
        raise LogicBenchError(f"{path}: {err}") from err
    out = {}
    for tc in tree.iter("testcase"):
        name = tc.get("name")
        fail = tc.find("failure")
        err = tc.find("error")
        skip = tc.find("skipped")
        if skip is not None:
            out[name] = (None, "skipped")
        elif fail is not None or err is not None:
            node = fail if fail is not None else err
            out[name] = (False, (node.get("message") or node.text or "failed").strip())
        else:
            out[name] = (True, "")
    if not out:
        raise LogicBenchError(f"{path} holds no test case")
    return out


def trim_misses(cases, cases_dir):
    """The misses of the trim's judge (bench.judge_trim: each done lane's level-trim choice against
    the model's best on its coordinate path) in the cases' JSONs, as [(case, text)]: the fault
    fault_trim's own test (--strict-trim). A case whose JSON is missing, garbled or holds no
    judgement of the trim raises LogicBenchError: a check that can't run is no pass."""
    out = []
    for case in cases:
        f = pathlib.Path(cases_dir) / f"{case}.json"
        if not f.is_file():
            raise LogicBenchError(f"case {case}: no figures written, so no judgement of the trim")
        try:
            d = json.loads(f.read_text())
        except json.JSONDecodeError as err:
            raise LogicBenchError(f"case {case}: its figures can't be read ({err})") from None
        judged = d.get("trim") if isinstance(d, dict) else None
        if not isinstance(judged, list) or not judged:
            raise LogicBenchError(f"case {case}: no judgement of the trim's choice in its figures")
        for j in judged:
            if not isinstance(j, dict) or "miss" not in j:
                raise LogicBenchError(f"case {case}: a garbled entry of the trim's judgement: {j!r}")
            if j["miss"]:
                out.append((case, str(j["miss"])))
    return out


def figures(case, cases_dir):
    """A one-line summary of a case's figures from its JSON."""
    f = cases_dir / f"{case}.json"
    if not f.is_file():
        return "no figures written"
    d = json.loads(f.read_text())
    if case.startswith("train") or case in ("offsets_3sigma", "skew", "offsets_3sigma_neg"):
        lanes = d.get("lanes", [])
        s = (f"word clocks {d.get('word_clocks')}, done {d.get('done')}, PI error "
             f"{d.get('pi_code_error')} codes, threshold error {d.get('threshold_code_error')} "
             f"codes, offsets before {fmt(d.get('offset_before_mv'))} mV, after "
             f"{fmt(d.get('offset_after_mv'))} mV, lanes done {sum(o['done'] for o in lanes)}/8")
        if d.get("trim"):
            gaps = [j["choice_score"] - j["path_best_score"] for j in d["trim"]]
            s += (f"; trim's choice against the model's best on its path {min(gaps)} .. "
                  f"{max(gaps)} codes (tolerance {d.get('trim_tolerance')}), registers "
                  f"checked (CYCLES {d.get('registers', {}).get('cycles')})")
        lk = sorted({o.get("model_level_k") for o in lanes if o.get("model_level_k") is not None})
        if lk and lk != [12]:
            s += f"; the centre of the 1e-k contour, k = {lk} (no PI code opens every 1e-12 window)"
        if d.get("prbs7_threshold_code_error") is not None:
            s += (f"; not judged, against the former centre (noiseless PRBS7, cut by the code "
                  f"range): PI error {d.get('prbs7_pi_code_error')}, threshold error "
                  f"{d.get('prbs7_threshold_code_error')} codes")
        if d.get("sent_stream_threshold_code_error") is not None:
            s += (f"; not judged, against the centre of the stream sent (PRBS7 state "
                  f"{d['sent_prbs_states'][0]} at the model's symbol 0): PI error "
                  f"{d.get('sent_stream_pi_code_error')}, threshold error "
                  f"{d.get('sent_stream_threshold_code_error')} codes")
    elif case in ("closed_eye", "small_eye"):
        lanes = d.get("lanes", [])
        s = (f"word clocks {d.get('word_clocks')}, done {d.get('done')}, lanes with a lock "
             f"time-out {sum(o['timeout_lock'] for o in lanes)}/8, trim "
             f"{sum(o['timeout_trim'] for o in lanes)}/8, eye {sum(o['timeout_eye'] for o in lanes)}/8")
        if case == "small_eye":
            s += (f", lanes done {sum(o['done'] for o in lanes)}/8, the model's smallest runs "
                  f"{d.get('model_heights')} and PI runs {d.get('model_pi_runs')} at the trained codes")
    elif case == "cut_run":
        lanes = d.get("lanes", [])
        s = (f"word clocks {d.get('word_clocks')}, lane 0 slicer 0 offset "
             f"{1e3 * d.get('offset_v', float('nan')):+.0f} mV, cut-run flags {d.get('cut_flags')}, "
             f"lanes done {sum(o['done'] for o in lanes)}/8")
    elif case == "bit_error":
        s = f"bit errors counted {d.get('biterr')}, lane 0 slicer counts {d.get('serr', [[]])[0]}"
    elif case == "tx_order":
        s = f"PRBS7 symbols compared {d.get('prbs_symbols_compared')}, post errors {d.get('post_errors')}"
    elif case == "registers":
        s = f"register checks {d.get('checks')}"
    elif case == "writes_busy":
        acc = d.get("accesses", [])
        s = (f"CTRL writes while busy {len(acc)} (refused with the flag "
             f"{sum(1 for a in acc if a.get('value') is not None and a.get('err') == 1)}), word "
             f"clocks {d.get('word_clocks')} with them and {d.get('reference_word_clocks')} "
             f"without, done {d.get('done')}")
    else:
        s = ""
    if d.get("note"):
        s += f" [{d['note']}]"
    elif d.get("params"):
        s += f" [parameters {d['params']}]"
    return s


def fmt(x):
    return "-" if x is None else f"{x:.2f}"


def plot_trace(trace_json, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = json.loads(pathlib.Path(trace_json).read_text())
    ch = d["changes"]
    end = d["word_clocks"]
    w = [c[0] for c in ch] + [end]
    pi = [c[1] for c in ch]
    th0 = [c[2][0] for c in ch]
    fig, ax = plt.subplots(3, 1, figsize=(8, 7), sharex=True)
    for lane in range(8):
        ax[0].step(w, [p[lane] for p in pi] + [pi[-1][lane]], where="post", lw=0.8,
                   label=f"lane {lane}")
    ax[0].set_ylabel("PI code")
    ax[0].legend(ncol=8, fontsize=7, loc="upper right")
    names = ["0 low (ck)", "1 mid (ck)", "2 high (ck)", "3 low (ckb)", "4 mid (ckb)", "5 high (ckb)"]
    for k in range(6):
        ax[1].step(w, [t[k] for t in th0] + [th0[-1][k]], where="post", lw=0.8, label=names[k])
    ax[1].set_ylabel("lane 0 threshold code")
    ax[1].legend(ncol=3, fontsize=7, loc="upper right")
    sw = [s[0] for s in d["serr"]]
    for k in range(6):
        ax[2].plot(sw, [s[1][k] for s in d["serr"]], lw=0.6, label=names[k])
    ax[2].set_ylabel("lane 0 slicer count (SERR)")
    ax[2].set_xlabel("word clocks from the rising train_start_i")
    ax[2].legend(ncol=3, fontsize=7, loc="upper right")
    fig.suptitle(f"Training on the model ({d['case']}, parameters {d['params']}): "
                 f"{end} word clocks", fontsize=10)
    fig.text(0.01, 0.005, "made by rtl/tb/logic/run.py --trace (the logic bench, case "
             f"{d['case']}, {time.strftime('%Y-%m-%d')})", fontsize=7)
    fig.tight_layout(rect=(0, 0.02, 1, 0.97))
    png = pathlib.Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=70, metadata={"Software": "rtl/tb/logic/run.py --trace"})


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--trace", help="PNG of the training trace (case train_tt)")
    ap.add_argument("--train", help="a model parameter file: one training, no cases")
    ap.add_argument("--json", help="with --train: where to write the results")
    ap.add_argument("--seed", default="slice", help="with --train: the Slice's seed name")
    ap.add_argument("--ideal", action="store_true",
                    help="with --train: lanes with zero slicer offsets and zero skew")
    ap.add_argument("--linear", action="store_true",
                    help="with --train: the linear model (linear levels, ideal PI steps)")
    ap.add_argument("--no-judge", action="store_true",
                    help="with --train: leave bench.judge out (the caller judges the results)")
    ap.add_argument("--cases", help="comma-separated cases (default: all)")
    ap.add_argument("--workdir", help="run folder (default: $SIGNOFF_DIR/logic, else build/logic)")
    ap.add_argument("--build-shared", action="store_true",
                    help="build the binary that the benches share into build/logic_bin (make logic-bin)")
    ap.add_argument("--strict", action="store_true",
                    help="exit 1 when a case fails (a test of its own; the bench prints failures)")
    ap.add_argument("--strict-trim", action="store_true",
                    help="exit 1 when the trim's judge misses in a case (the fault fault_trim's "
                         "own test: its other checks are the cases' own), or can't be read")
    args = ap.parse_args(argv)
    base = args.workdir or (os.path.join(os.environ["SIGNOFF_DIR"], "logic")
                            if os.environ.get("SIGNOFF_DIR") else str(ROOT / "build" / "logic"))
    work = pathlib.Path(base).resolve()
    work.mkdir(parents=True, exist_ok=True)
    cases_dir = work / "cases"
    try:
        if args.build_shared:
            binary = build_shared()
            print(f"shared binary: {binary} (stamp {SHARED_DIR / STAMP})")
            return 0
        t0 = time.time()
        r, built = build(work)
        t_build = time.time() - t0
        if args.train:
            if not args.json:
                raise LogicBenchError("--train needs --json")
            params = pathlib.Path(args.train).resolve()
            if not params.is_file():
                raise LogicBenchError(f"parameter file {params} is missing")
            out = pathlib.Path(args.json).resolve()
            if out.exists():
                out.unlink()
            res = run_tests(r, work, ["train_params"],
                            {"LOGIC_TRAIN_PARAMS": str(params), "LOGIC_TRAIN_JSON": str(out),
                             "LOGIC_TRAIN_SEED": args.seed, "LOGIC_OUT": str(cases_dir),
                             "LOGIC_TRAIN_IDEAL": "1" if args.ideal else "0",
                             "LOGIC_TRAIN_LINEAR": "1" if args.linear else "0",
                             "LOGIC_TRAIN_JUDGE": "0" if args.no_judge else "1"}, built)
            ok, msg = res.get("train_params", (False, "not run"))
            if not ok or not out.is_file():
                raise LogicBenchError(f"the training run failed: {msg}")
            print(f"training results in {out}")
            return 0
        cases = args.cases.split(",") if args.cases else CASES
        if cases_dir.exists():
            shutil.rmtree(cases_dir)
        env = {"LOGIC_OUT": str(cases_dir)}
        if args.trace:
            env["LOGIC_TRACE"] = "1"
        t1 = time.time()
        res = run_tests(r, work, cases, env, built)
        t_run = time.time() - t1
    except LogicBenchError as err:
        print(f"logic bench failed: {err}", file=sys.stderr)
        return 1
    except (SystemExit, subprocess.CalledProcessError, OSError) as err:
        print(f"logic bench failed: {err!r}", file=sys.stderr)
        return 1
    failures = 0
    for case in cases:
        ok, msg = res.get(case, (False, "not run"))
        passed = ok is True
        failures += 0 if passed else 1
        line = f"case {case}: {'PASS' if passed else 'FAIL'} - {figures(case, cases_dir)}"
        if not passed:
            line += f" - {msg}"
        print(line)
    print(f"build {t_build:.0f} s, cases {t_run:.0f} s (wall)")
    if args.trace:
        tj = cases_dir / "train_tt_trace.json"
        if not tj.is_file():
            print(f"logic bench failed: no trace written by train_tt", file=sys.stderr)
            return 1
        plot_trace(tj, args.trace)
        print(f"trace: {args.trace}")
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    if args.strict_trim:
        try:
            found = trim_misses(cases, cases_dir)
        except LogicBenchError as err:
            print(f"logic bench failed: {err}", file=sys.stderr)
            return 1
        for case, text in found:
            print(f"case {case}: trim's judge: {text}")
        print(f"trim_misses = {len(found)}")
        if found:
            return 1
    return 1 if args.strict and failures else 0


if __name__ == "__main__":
    sys.exit(main())
