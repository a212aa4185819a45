"""Characterisation of the blocks for the bit-by-bit model: the parameter file of one corner.

The command line (python3 -m model.characterise, model/characterise/__main__.py), as the
package's docstring gives it under "Use": --out FILE writes the parameter file of every part
and prints the figures as `name = value`; --compare-pi PARAMS PI_SUMMARY prints the steps of a
parameter file's PI phases against a pi bench's pi_summary.json.
"""

import argparse
import datetime
import json
import sys
from pathlib import Path

import numpy as np

from ebbquad import spicerun

from .common import CharacteriseError, PARTS, ROOT, _env
from .pi import compare_pi
from .run import MAX_JOBS, characterise, params_text


def _run_text(config):
    """The "run" entry: the signoff command that ran this bench, its corner and the date."""
    folder = Path(_env("SIGNOFF_DIR")).resolve()
    corner = _env("SIGNOFF_CORNER")
    parts = folder.parts
    try:
        i = len(parts) - 1 - parts[::-1].index("spec")
        out = Path(*parts[:i])
        bench = parts[i + 1]
    except (ValueError, IndexError):
        out, bench = folder, "characterise"
    try:
        out = out.relative_to(ROOT)
    except ValueError:
        pass
    return (f"signoff sim {config} {bench} --corner {corner} --out {out}, "
            f"{datetime.date.today().isoformat()}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.characterise", description=__doc__.split("\n")[0])
    parser.add_argument("--out", help="the JSON file to write (needed unless --compare-pi)")
    parser.add_argument("--config", default="benches/characterise.toml",
                        help="the signoff configuration that runs this bench (for the file's run entry)")
    parser.add_argument("--parts", default=",".join(PARTS),
                        help="parts to run, comma-separated (a subset writes no parameter file)")
    parser.add_argument("--jobs", type=int, default=1, help=f"ngspice runs side by side (at most {MAX_JOBS})")
    parser.add_argument("--compare-pi", nargs=2, metavar=("PARAMS", "PI_SUMMARY"),
                        help="print the steps of a parameter file's PI phases against a pi bench's "
                             "pi_summary.json and exit (no simulation)")
    args = parser.parse_args(argv)
    if args.compare_pi:
        try:
            params = json.loads(Path(args.compare_pi[0]).read_text())
            diff, worst = compare_pi(params["pi"]["ck_rise_s"], json.loads(Path(args.compare_pi[1]).read_text()))
        except (CharacteriseError, ValueError, OSError, KeyError) as error:
            print(f"characterise: {error}", file=sys.stderr)
            return 1
        print("pi_step_diff_lsb = " + " ".join(f"{d:+.4f}" for d in diff))
        print(f"pi_step_diff_max_lsb = {worst:.4f}")
        print(f"pi_step_diff_worst_step = {int(np.argmax(np.abs(diff)))}")
        return 0

    def report(name, value):
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}", flush=True)

    try:
        if not args.out:
            raise CharacteriseError("--out FILE is needed")
        parts = [p for p in args.parts.split(",") if p]
        if not 1 <= args.jobs <= MAX_JOBS:
            raise CharacteriseError(f"--jobs must be 1 to {MAX_JOBS}")
        params = characterise(_env("SIGNOFF_DIR"), _env("SIGNOFF_HEADER"), _env("SIGNOFF_NETLIST"),
                              _env("SIGNOFF_CORNER"), float(_env("SIGNOFF_VDD")),
                              float(_env("SIGNOFF_WIRE_WCK_SCALE")), parts=parts, jobs=args.jobs,
                              run=_run_text(args.config), report=report)
        if set(parts) == set(PARTS):
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(params_text(params))
    except (CharacteriseError, spicerun.SpiceError, ValueError, OSError, KeyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0
