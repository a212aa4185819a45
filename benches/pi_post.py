"""Post script of the bench `pi`: the interpolator's 64 steps from one live-stepped transient.

signoff runs it in the project root after benches/pi.sp, with SIGNOFF_DIR set to the run folder
and SIGNOFF_VDD to the corner's supply. It reads from that folder the deck as run (run.sp: the
stop time of its `tran`), the ngspice log (run.log: no error line; the transient's time points and
Newton iterations from the lines of the deck's `rusage all`) and the raw time points that
the deck wrote (pi_wave.txt: wi, ck, ckb, the code bits s0 s1 t0 t7 t14 and the WCK supply's
current, written before any linearize), checks that the data reach the stop time and that the
code bits follow the schedule, and prints (ebbquad/pi_measure.py does the measuring):

    dnl_lsb              largest |step/LSB - 1| over the 64 steps, 63 -> 0 among them
    nonmonotonic_steps   steps that do not move ck later (<= 0)
    and lsb_ps, period_sum_ps, inl_lsb, step_min_ps, step_max_ps, worst_step, delay_code0_ps,
    phase_ps_c16 / c32 / c48, code0_repeat_ps, settle_check_lsb, ckb_dnl_lsb,
    ckb_nonmonotonic_steps, ckb_skew_ps, wck_power_uw, dwell_ps, settle_ps
    tran_points          ngspice's accepted time points of the transient ("Transient timepoints")
    tran_iterations      its Newton iterations ("Transient iterations"): with tran_points the
                         run's cost free of the machine's load (CPU seconds are not)

and writes pi_summary.json (every dwell's delay and every step) beside the data. Crossings are
read on the cubic through the four points about each (CROSSING; the deck steps at a WCK period
/ 64, every step within 0.036 LSB of the 2 ps run read on the straight line, benches/pi.sp, Step)
and each dwell on its last period; the mismatch bench calls measure with its own readings. A missing,
empty, garbled or truncated input, or a run that stopped short, gives a message on stderr and
exit code 1, never a figure. Run by hand:
    python3 benches/pi_post.py --dir build/pibench/run_tt/spec/pi_dev/tt --vdd 0.7
"""

import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ebbquad import pi_measure, spicerun  # noqa: E402

sys.path.insert(0, str(ROOT / "channel"))
import rlgc  # noqa: E402

WAVEFORM = "pi_wave.txt"
DECK = "run.sp"
LOG = "run.log"
# the vectors of the deck's wrdata line, in its order, and the names analyse() knows them by
VECTORS = ["v(wi)", "v(ck)", "v(ckb)", "v(s0)", "v(s1)", "v(t0)", "v(t7)", "v(t14)", "i(vdd_wck)"]
NAMES = ["wi", "ck", "ckb", "s0", "s1", "t0", "t7", "t14", "i_wck"]
# the counts of ngspice's `rusage all` that are printed as figures, and the label of each line
COUNTS = {"tran_points": "Transient timepoints", "tran_iterations": "Transient iterations"}
# how the pi bench reads ck's and wi's crossings between time points (ebbquad.pi_measure.crossings)
CROSSING = "cubic"

def spice_number(word):
    """A SPICE number with its scale suffix (1p, 50n, 2.5meg, 1e-9) as a float: the channel's
    reader of netlist values (channel/rlgc.py), raising PiMeasureError."""
    try:
        return rlgc.spice_number(word)
    except rlgc.NetlistError as error:
        raise pi_measure.PiMeasureError(f"{word!r} is not a SPICE number ({error})") from None


def tran_stop(deck_text):
    """The stop time (s) of the one `tran` of a deck's text; more or none is refused."""
    found = re.findall(r"(?im)^\s*\.?tran\s+(\S+)\s+(\S+)", deck_text)
    if len(found) != 1:
        raise pi_measure.PiMeasureError(f"the deck holds {len(found)} tran lines, not one")
    return spice_number(found[0][1])


def solver_counts(log_text, deck_text):
    """{'tran_points': n, 'tran_iterations': n} from the `rusage all` lines of an ngspice log
    (the last line of each label); {} when the deck holds no rusage line. When it does, a log
    without both lines, or with a count that is not a whole number above 0, raises
    PiMeasureError. ("Transient iterations for the last time point" is another line.)"""
    if not re.search(r"(?im)^\s*rusage\b", deck_text):
        return {}
    counts = {}
    for name, label in COUNTS.items():
        found = re.findall(rf"(?im)^\s*{label}\s*=\s*(\S+)\s*$", log_text)
        if not found:
            raise pi_measure.PiMeasureError(f"the deck asks for rusage, but the log holds no '{label} =' line")
        try:
            value = int(found[-1])
        except ValueError:
            value = 0
        if value < 1:
            raise pi_measure.PiMeasureError(f"the log's '{label} = {found[-1]}' is no count above 0")
        counts[name] = value
    return counts


def measure(folder, vdd, crossing=CROSSING, settle="last"):
    """The figures (dict) of the run in folder; raises PiMeasureError or SpiceError. crossing and
    settle: ebbquad.pi_measure.analyse's readings (the pi bench: CROSSING and "last")."""
    folder = Path(folder)
    deck = folder / DECK
    if not deck.is_file():
        raise pi_measure.PiMeasureError(f"no deck {deck}")
    deck_text = deck.read_text(errors="replace")
    stop = tran_stop(deck_text)
    log = folder / LOG
    log_text = log.read_text(errors="replace") if log.is_file() else ""
    found = spicerun.log_errors(log_text)
    if found:
        raise pi_measure.PiMeasureError(f"{log} holds an error line: {found[0]}")
    counts = solver_counts(log_text, deck_text)
    data = folder / WAVEFORM
    reached = spicerun.last_time(data)
    if reached < stop * (1 - spicerun.END_TIME_RTOL):
        raise pi_measure.PiMeasureError(f"the transient stopped at {reached:.6g} s, before its end "
                                        f"{stop:.6g} s ({data})")
    t, w = spicerun.read_wrdata(data, VECTORS)
    waves = {name: w[vector] for name, vector in zip(NAMES, VECTORS)}
    figures = pi_measure.analyse(t, waves, vdd, crossing=crossing, settle=settle)
    figures.update(counts)
    return figures


def main(argv=None):
    try:
        run_dir, vdd = spicerun.post_args(argv, __doc__.split("\n")[0], pi_measure.PiMeasureError)
        figures = measure(run_dir, vdd)
        summary = {"delays_ps": figures.pop("_delays_ps"), "steps_lsb": figures.pop("_steps_lsb"),
                   "codes": pi_measure.SEQUENCE, "figures": figures}
        (Path(run_dir) / "pi_summary.json").write_text(json.dumps(summary, indent=1))
    except (pi_measure.PiMeasureError, spicerun.SpiceError, ValueError, OSError) as problem:
        print(f"pi_post: can't measure the interpolator: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value:d}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
