#!/usr/bin/env python3
"""The transistor lane on PI codes about the trained one (make lane-pi-scan): the landing
figures' direction.

From a finished lane bench run folder at the corner (--from, the bench's run of `make sim-lane`
or `make lane`, or CI's), the script takes the training's codes of lane 0 (train.json: level,
de-emphasis, peaking, PI) and the lane report's threshold codes nearest the sub-eye centres
(lane_summary.json: threshold_codes_nearest_centre), and runs the transistor lane once a PI code
(trained + each of --steps, the thresholds the same in every run, so that the PI is the only code
that moves), each with `signoff sim` in a run folder of its own under --out:
`benches/lane.py --codes FILE --params model/params/C.json` through a configuration written
beside it (the project's signoff/ebb_quad.toml included, one command bench lane_piNN with the
lane bench's cells). --params gives the landing figures the committed parameter file's slicer
aperture (the lane bench's own run characterises the blocks; this does not, and says so).

It then prints, per run: the PI code, the errors, the smallest sub-eye height and width, each
sub-eye's width, the landing figures (landing_pi_ps / _codes, landing_pi_open_ps / _codes,
landing_threshold_mv) and, from each run's own waveform (this script's analysis, analyse(),
not bench figures):
    rise_ck_ps        ck's rising 50 % crossing at the slicers, ps within the UI at the slicer
                      input (the lane report's; a higher PI code delays it, 3.906 ps a
                      code nominally: 3.9 .. 8.7 ps for 2 codes at ss, runs LP1 .. LP4)
    widest_ui         each sub-eye's widest width at +-15 mV over its window's 32 taps
                      (the width that some threshold code could give at this PI)
    margin_inst_mv    each threshold's distance from the nearer side of its sub-eye (all its
                      clock's symbols) at the slicers' instant (crossing + aperture), six
                      slicers, and their worst: what the sampling phase sets
    margin_cross_mv   the same at the crossing itself (no aperture)
    instant_ps        the offsets after each clock's crossing at which the lane's own decisions
                      (each slicer's q against v(slin) and its threshold at crossing + offset,
                      every PRBS symbol) all agree: a bracket of where the transistor slicers
                      decide, against the aperture of the parameter file
Sizes are counts (three runs of 144 PRBS symbols); no figure is cached or shared between runs.
Results: docs/runs.md, "The landing figures' direction (2026-12-20)" (runs LP1 .. LP4 at ss).

Usage: tools/lane_pi_scan.py --from DIR --corner ss [--steps -2 0 2] [--out DIR] [--jobs 1]
       [--print-only]
"""

import argparse
import json
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lane_landing  # noqa: E402
from lane_analysis import rising_edges, read_taps, Q_SAMPLE  # noqa: E402
from lane_deck import UI, WCK_PERIOD  # noqa: E402
from lane_model import trained_codes  # noqa: E402
from lane_segments import joined_run  # noqa: E402
from ebbquad import measure  # noqa: E402


class ScanError(RuntimeError):
    pass


def source_codes(folder):
    """(codes of lane 0, thresholds nearest the sub-eye centres) of a finished lane bench run."""
    folder = Path(folder)
    for name in ("train.json", "lane_summary.json"):
        if not (folder / name).is_file():
            raise ScanError(f"{folder}: no {name} (a lane bench run folder of the corner: make sim-lane CORNER=C)")
    c = trained_codes(json.loads((folder / "train.json").read_text()), 0)
    report = json.loads((folder / "lane_summary.json").read_text())["report"]
    nearest = report.get("threshold_codes_nearest_centre")
    if not isinstance(nearest, list) or len(nearest) != 6:
        raise ScanError(f"{folder}: the lane report has no six threshold codes nearest the sub-eye centres")
    if report.get("pi_code") != c["pi"]:
        raise ScanError(f"{folder}: the report's PI code {report.get('pi_code')} is not the training's {c['pi']}")
    return c, [int(x) for x in nearest]


def _rel(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def write_run(out, corner, c, thresholds, pi, source, bench_cells):
    """The codes file and configuration of one run; returns (config, bench name)."""
    out.mkdir(parents=True, exist_ok=True)
    name = f"lane_pi{pi}"
    codes = out / f"codes_pi{pi}.toml"
    codes.write_text(
        f"# Written by tools/lane_pi_scan.py (make lane-pi-scan) from {source}: the training's codes of\n"
        f"# lane 0 but PI {pi} (trained {c['pi']}), the thresholds nearest the sub-eye centres by its report.\n"
        f"[level]\nmsb = {c['msb']}\nlsb = {c['lsb']}\nchosen_by = \"the training, {source}/train.json\"\n"
        f"[deemph]\ncode = {c['deemph']}\nchosen_by = \"the training\"\n"
        f"[pi]\ncode = {pi}\nchosen_by = \"the trained {c['pi']} {pi - c['pi']:+d}\"\n"
        f"[threshold]\ncodes = {thresholds}\nchosen_by = \"the lane report's codes nearest the sub-eye centres, {source}\"\n"
        f"[peaking]\ncode = {c['peaking']}\nchosen_by = \"the training\"\n")
    config = out / f"lane_pi{pi}.toml"
    params = f"model/params/{corner}.json"
    config.write_text(
        f"# Written by tools/lane_pi_scan.py (make lane-pi-scan): the project's configuration and one\n"
        f"# command bench, the transistor lane on the codes of {_rel(codes)}.\n"
        f'include = "signoff/ebb_quad.toml"\n\n[[bench]]\nname = "{name}"\n'
        f'command = "python3 benches/lane.py --codes {_rel(codes)} --params {params}"\n'
        f"cell = {json.dumps(bench_cells)}\nminutes = 50\n")
    return config, name


def lane_cells():
    data = tomllib.loads((ROOT / "signoff" / "ebb_quad.toml").read_text())
    for bench in data.get("bench", []):
        if bench.get("name") == "lane":
            return list(bench["cell"])
    raise ScanError("signoff/ebb_quad.toml has no lane bench")


def run_one(config, name, corner, out):
    """signoff sim of one run under /usr/bin/time -v; returns (exit, cpu s, wall s, load)."""
    log = out.parent / f"{out.name}.time.log"     # beside the run folder: signoff writes the folder
    load0 = Path("/proc/loadavg").read_text().split()[0]
    t0 = time.time()
    cmd = ["/usr/bin/time", "-v", "-o", str(log), "signoff", "sim", str(_rel(config)), name,
           "--corner", corner, "--out", str(_rel(out))]
    with open(out.parent / f"{out.name}.out", "w") as sink:
        rc = subprocess.call(cmd, cwd=ROOT, stdout=sink, stderr=subprocess.STDOUT)
    wall = time.time() - t0
    load1 = Path("/proc/loadavg").read_text().split()[0]
    text = log.read_text() if log.is_file() else ""
    cpu = 0.0
    for line in text.splitlines():
        if line.strip().startswith(("User time (seconds)", "System time (seconds)")):
            cpu += float(line.split(":")[-1])
    (out.parent / f"{out.name}.cost.json").write_text(json.dumps({"exit": rc, "cpu_s": cpu, "wall_s": wall,
                                               "load": [load0, load1]}))
    return rc, cpu, wall, (load0, load1)


# ------------------------------------------------------------------------------- analysis

def _fold(t, v, symbols, t_first, parity, phase):
    k = np.arange(symbols.size)
    k = k[k % 2 == parity]
    return symbols[k], np.interp(t_first + k * UI + phase, t, v)


def threshold_margins(t, v, symbols, t_first, parities, instants, thresholds):
    """(6,) V: each slicer's threshold's distance from the nearer side of its sub-eye at its
    clock's instant (s within the UI); negative when the threshold lies outside the opening."""
    out = np.zeros(6)
    for c in range(2):
        sym, s = _fold(t, v, symbols, t_first, parities[c], instants[c])
        for j in range(3):
            th = thresholds[3 * c + j]
            out[3 * c + j] = min(s[sym > j].min() - th, th - s[sym <= j].max())
    return out


def instant_bracket(t, w, vdd, t_lo, t_hi, offsets):
    """{clock: (lo, hi) s or None}: the offsets after the clock's rising crossing at which
    every slicer's q decision (read Q_SAMPLE of a period after the edge) equals
    v(slin) > v(vth_k) at crossing + offset, over the edges in [t_lo, t_hi); the run of
    agreeing offsets that holds the most (None if none agrees everywhere)."""
    v = w["v(xlane.xrx.slin)"]
    out = {}
    for clock, ks in (("ck", (0, 1, 2)), ("ckb", (3, 4, 5))):
        e = rising_edges(t, w[f"v(xlane.xrx.{clock})"], vdd / 2)
        e = e[(e >= t_lo) & (e < t_hi) & (e + Q_SAMPLE * WCK_PERIOD <= t[-1]) & (e + offsets.max() <= t[-1])]
        ok = np.ones(offsets.size, dtype=bool)
        for k in ks:
            q = measure.sample(t, w[f"v(q{k})"], e + Q_SAMPLE * WCK_PERIOD, 0.5, vdd)
            at = e[:, None] + offsets[None, :]
            pred = np.interp(at, t, v) > np.interp(at, t, w[f"v(xlane.xrx.vth{k})"])
            ok &= np.all(pred == q[:, None].astype(bool), axis=0)
        idx = np.flatnonzero(ok)
        if idx.size == 0:
            out[clock] = None
            continue
        runs = np.split(idx, np.flatnonzero(np.diff(idx) > 1) + 1)
        best = max(runs, key=len)
        out[clock] = (float(offsets[best[0]]), float(offsets[best[-1]]))
    return out


def analyse(folder):
    """The scan's row of one run folder (the bench's figures and this script's own)."""
    summary = json.loads((folder / "lane_summary.json").read_text())
    r, f = summary["report"], summary["figures"]
    frame, vdd = summary["frame"], summary["vdd"]
    t, w, _, _ = joined_run(folder, frame, summary["segments"], vdd)
    v = w["v(xlane.xrx.slin)"]
    sent = np.asarray(frame["lane"])[int(frame["first_prbs"]):]
    t_first = float(r["t_first_rx_s"])
    n = min(int(np.floor((t[-1] - t_first) / UI)) - 1, sent.size)
    symbols = sent[:n]
    parities = [r["parity"]["ck"], r["parity"]["ckb"]]
    if "aperture_s" in r:
        ap = float(r["aperture_s"])
    else:                       # a lane bench run of its own: its characterisation's aperture
        ap = float(json.loads((folder / "params.json").read_text())["slicer"]["aperture_s"])
    rises = [float(r["ck_rise_in_ui_s"]), float(r["ckb_rise_in_ui_s"])]
    th = list(r["thresholds_even_v"]) + list(r["thresholds_odd_v"])
    taps = read_taps(folder / "lane_run.log")
    widest = np.zeros((2, 3))
    for c in range(2):
        for j in range(3):
            best = 0.0
            for tap in taps[32 * j: 32 * (j + 1)]:
                tri = [th[3 * c + i] for i in range(3)]
                tri[j] = tap
                e = measure.subeyes(t, v, symbols, UI, t_first, tri, parity=parities[c])
                best = max(best, float(e["width_ui"][j]))
            widest[c, j] = best
    m_inst = threshold_margins(t, v, symbols, t_first, parities, [x + ap for x in rises], th)
    m_cross = threshold_margins(t, v, symbols, t_first, parities, rises, th)
    offsets = np.arange(-60e-12, 80.25e-12, 0.25e-12)
    br = instant_bracket(t, w, vdd, frame["first_prbs"] * UI, frame["tstop"], offsets)
    return {
        "folder": str(folder), "pi": r["pi_code"], "errors": f["symbol_errors"], "symbols": f["symbols"],
        "height_mv": f["subeye_height_mv"], "width_ui": f["subeye_width_ui"], "widths_ui": r["widths_ui"],
        "heights_mv": [[x * 1e3 for x in row] for row in r["heights_v"]],
        "threshold_codes": r["threshold_codes"],
        **{k: f.get(k) for k in lane_landing.NAMES},
        "open_run_ps": None if not r.get("open_run_shift_s") else [x * 1e12 for x in r["open_run_shift_s"]],
        "ck_shift_ps": r["ck_shift_s"] * 1e12, "rise_ck_ps": rises[0] * 1e12, "rise_ckb_ps": rises[1] * 1e12,
        "eye_centres_ps": [[x * 1e12 for x in row] for row in r["eye_centres_s"]],
        "aperture_ps": ap * 1e12, "widest_ui": widest.tolist(),
        "margin_inst_mv": (m_inst * 1e3).tolist(), "margin_cross_mv": (m_cross * 1e3).tolist(),
        "instant_ps": {k: (None if b is None else [b[0] * 1e12, b[1] * 1e12]) for k, b in br.items()},
    }


def print_row(row, out=sys.stdout):
    def fmt(x, d=3):
        return "none" if x is None else f"{x:.{d}f}"
    w = row["widths_ui"]
    lines = [
        f"PI {row['pi']}: {row['errors']} errors of {row['symbols']}; smallest sub-eye {row['height_mv']:.2f} mV, "
        f"{row['width_ui']:.4f} UI; thresholds {row['threshold_codes']}",
        f"  widths ck {[round(x, 3) for x in w[0]]}, ckb {[round(x, 3) for x in w[1]]} UI; widest over the taps "
        f"ck {[round(x, 3) for x in row['widest_ui'][0]]}, ckb {[round(x, 3) for x in row['widest_ui'][1]]} UI",
        f"  landing_pi_ps {fmt(row['landing_pi_ps'], 2)} ({fmt(row['landing_pi_codes'], 2)} codes), "
        f"landing_pi_open_ps {fmt(row['landing_pi_open_ps'], 2)} ({fmt(row['landing_pi_open_codes'], 2)} codes), "
        f"landing_threshold_mv {fmt(row['landing_threshold_mv'], 2)} ({fmt(row['landing_threshold_codes'], 2)} codes)",
        f"  ck rises at {row['rise_ck_ps']:.2f} ps, ckb at {row['rise_ckb_ps']:.2f} ps in the UI (aperture "
        f"{row['aperture_ps']:.2f} ps); eye centres ck {[round(x, 1) for x in row['eye_centres_ps'][0]]}, ckb "
        f"{[round(x, 1) for x in row['eye_centres_ps'][1]]} ps; report's ck to move {row['ck_shift_ps']:+.2f} ps; "
        f"open run {row['open_run_ps']}",
        f"  threshold margins at crossing + aperture {[round(x, 1) for x in row['margin_inst_mv']]} mV (worst "
        f"{min(row['margin_inst_mv']):.1f}), at the crossing {[round(x, 1) for x in row['margin_cross_mv']]} mV "
        f"(worst {min(row['margin_cross_mv']):.1f})",
        f"  the decisions agree with v(slin) against vth at offsets after the crossing: ck "
        f"{row['instant_ps']['ck']} ps, ckb {row['instant_ps']['ckb']} ps",
    ]
    if row.get("cost"):
        c = row["cost"]
        lines.append(f"  cost: signoff sim exit {c['exit']}, {c['cpu_s']:.1f} CPU-s, {c['wall_s']:.0f} s of wall, "
                     f"load {c['load'][0]} .. {c['load'][1]}")
    print("\n".join(lines), file=out)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--from", dest="source", required=True, help="a lane bench run folder at the corner")
    ap.add_argument("--corner", default="ss")
    ap.add_argument("--steps", type=int, nargs="+", default=[-2, 0, 2])
    ap.add_argument("--out", default=None, help="default build/sim/lane_pi_scan_CORNER")
    ap.add_argument("--jobs", type=int, default=1, help="runs at once (each one ngspice thread)")
    ap.add_argument("--print-only", action="store_true", help="analyse the run folders already there")
    args = ap.parse_args()
    try:
        source = Path(args.source).resolve()
        c, thresholds = source_codes(source)
        out = Path(args.out or f"build/sim/lane_pi_scan_{args.corner}")
        out = (ROOT / out) if not out.is_absolute() else out
        pis = [c["pi"] + s for s in args.steps]
        if any(not 0 <= p < 64 for p in pis):
            raise ScanError(f"PI codes {pis} leave 0..63")
        print(f"lane-pi-scan: {source}: trained level {c['msb']}/{c['lsb']}, de-emphasis {c['deemph']}, "
              f"peaking {c['peaking']}, PI {c['pi']}, thresholds {c['thresholds']}; runs at PI {pis} with the "
              f"thresholds nearest the sub-eye centres {thresholds}")
        folders = {}
        jobs = []
        for pi in pis:
            run_out = out / f"pi{pi}"
            folders[pi] = run_out / "spec" / f"lane_pi{pi}" / args.corner
            if not args.print_only:
                config, name = write_run(out, args.corner, c, thresholds, pi, source, lane_cells())
                if run_out.exists():
                    raise ScanError(f"{run_out} exists: remove it or give another --out")
                jobs.append((config, name, run_out, pi))
        if jobs:
            from concurrent.futures import ThreadPoolExecutor
            with ThreadPoolExecutor(max(1, args.jobs)) as pool:
                results = list(pool.map(lambda j: (j[3], run_one(j[0], j[1], args.corner, j[2])), jobs))
            for pi, (rc, cpu, wall, load) in results:
                print(f"lane-pi-scan: PI {pi}: signoff sim exit {rc}, {cpu:.1f} CPU-s, {wall:.0f} s of wall, "
                      f"load {load[0]} .. {load[1]}")
        rows = []
        for pi in pis:
            if not (folders[pi] / "lane_summary.json").is_file():
                raise ScanError(f"PI {pi}: no lane_summary.json in {folders[pi]} (the run failed: see its "
                                "command.log)")
            row = analyse(folders[pi])
            cost = out / f"pi{pi}.cost.json"
            if cost.is_file():
                row["cost"] = json.loads(cost.read_text())
            rows.append(row)
            print_row(row)
        (out / "scan.json").write_text(json.dumps(rows, indent=1))
        print(f"lane-pi-scan: rows in {out / 'scan.json'}")
    except (ScanError, OSError, ValueError, KeyError, RuntimeError) as e:
        print(f"lane-pi-scan: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
