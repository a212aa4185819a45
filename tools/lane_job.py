"""The main job (`make lane`): the transistor lane bench at one corner, with a line of progress
while it runs and a plain account of its rows when it ends.

    python3 tools/lane_job.py [--corner tt] [--out build/sim/lane_tt] [--every 60]

What it does:
1. Starts `signoff sim signoff/ebb_quad.toml lane --corner C --out OUT` and leaves it alone:
   its output goes to OUT.log (beside the run folder, which signoff empties first), and this
   script only reads files that the run writes (the bench's progress.txt and command.log).
2. While the run goes on it prints a line when the bench reports a new phase (progress.txt:
   the characterisation, the training, the ngspice run of the lane (or its two segments), the analysis), a line when a
   part of the characterisation ends (its char_cpu_PART_s figure in command.log), and every
   --every seconds a line with the elapsed time and the phase.
3. When signoff ends it reads the run's row lines ("row NAME, met on the schematic: ..."), and
   says which rows were met and which missed, each missed row with its entry of signoff/pending
   (the project's list of what is not met, with the reason) or as a stretch goal of the
   specification's table. A missed row is a result of a run that worked: the script then exits 0.
   The run itself failed when signoff printed no row line, a row whose status is neither met nor
   missed (a figure the bench did not print), or the bench left no lane_summary.json: then it
   prints the end of the log and exits 1.

`make lane` then prints the lane's report and writes its plots under build/plots/; only
`make plots` rewrites the committed plots in docs/img.
"""

import argparse
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ebb_quad.toml"
LIMITS = ROOT / "signoff" / "ebb_quad.limits.toml"
PENDING = ROOT / "signoff" / "pending"

# "row subeye_width, missed on the schematic: 0.243627 UI (at least 0.3) at tt"
ROW_LINE = re.compile(r"^row (?P<name>[A-Za-z0-9_]+), (?P<status>[^:]+): (?P<rest>.*)$")
MET, MISSED = "met on the schematic", "missed on the schematic"
CPU_PART = re.compile(r"^char_cpu_(?P<part>[a-z0-9]+)_s = ")


class JobError(RuntimeError):
    """The run did not work (as against a row that it missed)."""


def parse_rows(text):
    """The row lines of signoff's output: a list of (name, status, rest) in their order."""
    rows = []
    for line in text.splitlines():
        m = ROW_LINE.match(line.strip())
        if m:
            rows.append((m["name"], m["status"].strip(), m["rest"].strip()))
    return rows


def stretch_rows(path=LIMITS):
    """Names of the specification's rows that are stretch goals (stretch = true)."""
    table = tomllib.loads(Path(path).read_text())
    return {s["name"] for s in table.get("spec", []) if s.get("stretch")}


def pending_reasons(path=PENDING, design="ebb_quad"):
    """{row name: reason} of signoff/pending's rows keyed design:spec:ROW."""
    reasons = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == design and parts[1] == "spec":
            reasons[parts[2]] = reason.strip()
    return reasons


def account(rows, stretch, reasons, width=160):
    """The lines that say what the run's rows came to; raises JobError when the rows show that
    the run itself failed (no row, or a row neither met nor missed)."""
    if not rows:
        raise JobError("signoff printed no row of the lane bench")
    odd = [(n, s) for n, s, _ in rows if s not in (MET, MISSED)]
    if odd:
        raise JobError("rows with no figure of the bench: "
                       + ", ".join(f"{n} ({s})" for n, s in odd))
    met = [r for r in rows if r[1] == MET]
    missed = [r for r in rows if r[1] == MISSED]
    lines = [f"{len(met)} of {len(rows)} rows met, {len(missed)} missed"]
    for name, _, rest in missed:
        if name in stretch:
            why = "a stretch goal of the specification's table (not a binding row)"
        elif name in reasons:
            why = "open in signoff/pending: " + reasons[name]
            if len(why) > width:
                why = why[:width - 3] + "..."
        else:
            why = "not on signoff/pending: a new miss"
        lines.append(f"  missed {name}: {rest}; {why}")
    return lines


def bench_folder(out, corner):
    return Path(out) / "spec" / "lane" / corner


def watch(proc, folder, every, out=sys.stdout, clock=time.monotonic, sleep=time.sleep):
    """Print the run's progress until proc ends; returns its exit code."""
    t0 = clock()
    seen_progress = 0
    seen_parts = set()
    phase = "starting signoff"
    last = t0
    while True:
        code = proc.poll()
        log = folder / "command.log"
        if log.is_file():
            for line in log.read_text(errors="replace").splitlines():
                m = CPU_PART.match(line)
                if m and m["part"] not in seen_parts:
                    seen_parts.add(m["part"])
                    print(f"lane: {elapsed(clock() - t0)}: characterisation part {m['part']} done",
                          file=out, flush=True)
                    last = clock()
        progress = folder / "progress.txt"
        if progress.is_file():
            lines = progress.read_text().splitlines()
            for line in lines[seen_progress:]:
                phase = line.strip()
                print(f"lane: {elapsed(clock() - t0)}: {phase}", file=out, flush=True)
                last = clock()
            seen_progress = len(lines)
        if code is not None:
            return code
        if clock() - last >= every:
            stamp, _, text = phase.partition(" ")
            now = f"{text}, since {stamp}" if text else phase
            print(f"lane: {elapsed(clock() - t0)}: still running: {now}", file=out, flush=True)
            last = clock()
        sleep(2)


def elapsed(seconds):
    m, s = divmod(int(seconds), 60)
    return f"{m} min {s:02d} s"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None, help="run folder (default build/sim/lane_CORNER)")
    parser.add_argument("--every", type=float, default=60.0, help="seconds between progress lines")
    args = parser.parse_args(argv)
    out = Path(args.out or f"build/sim/lane_{args.corner}")
    log = Path(str(out) + ".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    folder = bench_folder(out, args.corner)
    cmd = ["signoff", "sim", CONFIG, "lane", "--corner", args.corner, "--out", str(out)]
    print(f"lane: {' '.join(cmd)} (its output: {log}; about 10 to 15 minutes on two cores)",
          flush=True)
    try:
        with open(log, "w") as sink:
            proc = subprocess.Popen(cmd, cwd=ROOT, stdout=sink, stderr=subprocess.STDOUT)
            try:
                code = watch(proc, ROOT / folder, args.every)
            except KeyboardInterrupt:
                proc.terminate()
                raise
        text = log.read_text(errors="replace")
        lines = account(parse_rows(text), stretch_rows(), pending_reasons())
        if not (ROOT / folder / "lane_summary.json").is_file():
            raise JobError(f"the bench left no {folder / 'lane_summary.json'}")
    except (JobError, OSError, tomllib.TOMLDecodeError) as error:
        tail = log.read_text(errors="replace").splitlines()[-15:] if log.is_file() else []
        print("\n".join(tail))
        print(f"lane: the run failed: {error} (signoff exit {locals().get('code', '?')}; log {log})",
              file=sys.stderr)
        return 1
    print(f"lane: the run worked ({out}, signoff exit {code}: non-zero when a row is missed)")
    for line in lines:
        print(f"lane: {line}")
    print("lane: only SIGNOFF PASS of `signoff run` is a sign-off; this is one bench at one corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
