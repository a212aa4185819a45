#!/usr/bin/env python3
"""Post script of the bench `ctle`: the receive equaliser's figures from benches/ctle.sp's data.

signoff runs it in the project root after benches/ctle.sp, with SIGNOFF_DIR set to the run
folder and SIGNOFF_VDD to the corner's supply. It reads from that folder the deck as run (run.sp:
its two tran stop times, and the step, held-level and clock lines that this script assumes, which
it checks), the ngspice log (run.log: no error line) and the data files (the transient, the held
levels' transient, and each peaking code's ac and dc sweep), checks that each transient reached
its stop time, and prints (ebbquad/ctle_measure.py does the measuring):

    dc_gain_db        |v(slin)/v(pad)| at 10 MHz, the pad at 150 mV (slicers in reset)
    peaking_db        the same at 4 GHz against DC
    peak_db, peak_ghz the largest gain against DC and where it lies
    bw_ghz            where the gain falls 3 dB below DC above the peak
    level0_mv .. level3_mv  slin at the pad's 0, 100, 200, 300 mV, held (ctle_held.txt: the pad
                      stepped from the operating point at 150 mV, where the level loop settles,
                      and held 1.5 ns at each level; ebbquad/ctle_measure.py held_levels)
    rlm               6*Smin/(VD - VA) of those four levels
    span_gain_db      20*log10((level3 - level0)/300 mV): the large-signal gain
    cm_mv             slin at the pad's 150 mV (DC sweep: the level loop's operating point)
    current_ua, power_uw   the ctle's supply current and power, the pad at 150 mV
    rise_ps           10 to 90 % of slin's step for the pad's 100 -> 200 mV step with a 10 ps edge
    overshoot_pct     slin's excursion beyond its settled level, share of the step
    kick_pp_mv, kick_shift_mv  slin's peak to peak while the six slicers are clocked (the pad
                      held at 200 mV), and its mean then less its mean with the slicers in reset
    fall_slew_mv_ps, rise_slew_mv_ps  slin's slew (20 to 80 % of its own step over the time
                      between) for the pad's large fall 300 -> 0 mV and the same rise back
                      (10 ps edges, the slicers clocked); fall_rise_slew_ratio, fall over rise,
                      well below 1 when the fall into the bottom level is slew-limited
    peaking_code      the peaking code of the figures above (the deck's peaking_code, which its
                      log echoes; the reset code 1 unless the run set another)
    and for each peaking code K = 0 .. 3 (the deck's ac and dc sweep at each code in turn):
    dc_gain_kK_db, peaking_kK_db, gain_4g_kK_db  DC gain, peaking at 4 GHz against DC, and the
                      gain at 4 GHz itself (the sum of the two)
    peak_ghz_kK, power_kK_uw  where the gain peaks and the power at the pad's 150 mV (no RLM
                      a code: the code switches capacitors alone, and a DC sweep gives the level
                      loop's line, not the held levels)
    pad_level_mv      the pad's DC level of the AC figures above and of the noise (the deck's
                      pad_level, which its log echoes; 150 mV unless the run set another)
    and at the deck's peaking code, for the pad at L = 0, 150 and 300 mV (ctle_lv_*.txt):
    dc_gain_lL_db, peaking_lL_db, bw_lL_ghz  DC gain, peaking at 4 GHz against DC, -3 dB bandwidth
    rise_lL_ps        10 to 90 % of the small-signal step from pad to slin (from the AC sweep, a
                      10 ps linear edge; ebbquad/ctle_measure.py ac_rise)
    level_peaking_spread_db, level_dc_gain_spread_db  the largest less the smallest over the three
    level_bw_ratio    the smallest bandwidth over the largest
    noise_rms_mv      slin's noise from the deck's .noise (every source, the slicers in reset),
                      integrated over 10 MHz .. NOISE_BAND_HZ (the slicers' noise bandwidth)
    noise_model_mv    the slicers' own input noise (model/rx.py SLICER_NOISE_V), beside it; the model
                      counts the root sum of squares of it and the equaliser's noise

The figures under the project's rows' names (dc_gain_db, peaking_db, rlm, power_uw, ...) are those
of the code given by --code (default the reset code, ebbquad/codes.py PEAKING_RESET), read from
that code's own sweeps (ctle_ac_kK.txt, ctle_dc_kK.txt) and the transient; the code must be the
one that the deck ran at; a code that is not a whole number from 0 to 3, or another code
than the deck's, is refused.

A pad level outside 0 .. 0.3 V in the log is refused as a code outside 0 .. 3 is.
A missing, empty, garbled or truncated input, a run that stopped short or a deck whose source or
clock lines differ from what this script assumes gives a message on stderr and exit code 1,
never a figure. Run by hand:
    python3 benches/ctle_post.py --dir build/sim/ctle_tt/spec/ctle/tt --vdd 0.7 [--code 1]
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ebbquad import codes, ctle_measure as cm, measure, spicerun  # noqa: E402

DECK = "run.sp"
LOG = "run.log"
TRAN = "ctle_tran.txt"
TRAN_VECTORS = ["v(pad)", "v(slin)", "v(ck)", "v(ckb)"]
AC_CODE = "ctle_ac_k{}.txt"   # the ac (with its operating point) and dc sweep of each peaking code
DC_CODE = "ctle_dc_k{}.txt"   # in turn; the run's own code's files give the rows' figures
CODE_FIGURES = ("dc_gain_db", "peaking_db", "gain_4g_db", "peak_ghz", "power_uw")
# what the deck does, as this script assumes it (checked against run.sp)
SOURCE_LINE = ("PWL(0 {0.1*(1+1/res_scale)} 0.1n {0.1*(1+1/res_scale)} 0.11n {0.2*(1+1/res_scale)} "
               "4.1n {0.2*(1+1/res_scale)} 4.11n {0.3*(1+1/res_scale)} 4.5n {0.3*(1+1/res_scale)} 4.51n 0 "
               "4.9n 0 4.91n {0.3*(1+1/res_scale)})")
# the pad at 100 mV, then 200 mV from 0.1 ns (a 10 ps edge); 300 mV from 4.1 ns; the large fall
# to 0 mV at 4.5 ns and the same rise back to 300 mV at 4.9 ns (10 ps edges)
CLOCK_LINE = "PULSE(0 {vdd} 3.2n"             # ck starts at 3.2 ns
HELD = "ctle_held.txt"        # the held levels' transient (the deck's second tran)
HELD_VECTORS = ["v(pad)", "v(slin)"]
HELD_POINTS, HELD_ENDS = cm.LEVEL_STAIRCASE
# the deck's alter of the source for that transient (EMFs e_mid = 150 mV, e_1 .. e_3 = 100 ..
# 300 mV at the pad), checked against HELD_POINTS
HELD_LINE = ("alter @vsrc[pwl] = [ 0 $&e_mid 0.1n $&e_mid 0.11n 0 1.6n 0 1.61n $&e_1 3.1n $&e_1 "
             "3.11n $&e_2 4.6n $&e_2 4.61n $&e_3 ]")
T_STEP = 0.1e-9
BEFORE = (0.02e-9, 0.1e-9)    # slin before the step (the transient starts from its operating point)
AFTER = (2.6e-9, 3.1e-9)      # slin settled after it (2.5 to 3 ns after the step), the slicers in reset
KICK = (3.6e-9, 4.1e-9)       # slicers clocked (from 0.4 ns after ck starts), the pad held at 200 mV
LARGE_FALL = (4.5e-9, (4.42e-9, 4.5e-9), (4.8e-9, 4.9e-9))   # (edge, before, after): 300 -> 0 mV
LARGE_RISE = (4.9e-9, (4.82e-9, 4.9e-9), (5.2e-9, 5.3e-9))   # the same rise back, 0 -> 300 mV
PAD_MID_V = 0.15
LEVEL_FILE = "ctle_lv_{}.txt"  # the deck's code's ac at each pad level (its foreach word: 0, 0.15, 0.3)
LEVEL_WORDS = {0.0: "0", 0.15: "0.15", 0.3: "0.3"}
NOISE = "ctle_noise.txt"
NOISE_LO_HZ = 10e6            # the noise sweep's start
NOISE_BAND_HZ = 35e9          # the slicers' noise bandwidth: 1/(2 x 14.1 ps), the aperture of the
                              # slicers at tt in the model's parameter file (slicer.aperture_s)
NOISE_MODEL_V = 2e-3          # V rms: the slicers' own input noise (model/rx.py SLICER_NOISE_V), to which
                              # the model adds the equaliser's in quadrature


def tran_stops(deck_text):
    """The stop times (s) of the deck's two `tran` lines, in order (the step's, the held
    levels'); another count is refused."""
    found = re.findall(r"(?im)^\s*\.?tran\s+(\S+)\s+(\S+)", deck_text)
    if len(found) != 2:
        raise cm.CtleMeasureError(f"the deck holds {len(found)} tran lines, not two")
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    out = []
    for _, word in found:
        word = word.lower()
        try:
            out.append(float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word))
        except ValueError:
            raise cm.CtleMeasureError(f"the tran stop time {word!r} is not a number") from None
    return out


def code_name(figure, k):
    """The printed name of a figure of peaking code k: dc_gain_db -> dc_gain_k0_db, rlm -> rlm_k0."""
    stem, _, unit = figure.rpartition("_")
    if unit in ("db", "uw", "ghz"):
        return f"{stem}_k{k}_{unit}"
    return f"{figure}_k{k}"


def measure_run(folder, vdd, code=None):
    """The figures (dict) of the run in folder; raises CtleMeasureError or SpiceError. code: the
    peaking code that the run must have been made at (default the reset code)."""
    folder = Path(folder)
    code = cm.peaking_code(codes.PEAKING_RESET if code is None else code, codes.PEAKING_CODES)
    deck = folder / DECK
    if not deck.is_file():
        raise cm.CtleMeasureError(f"no deck {deck}")
    text = deck.read_text(errors="replace")
    for line, what in ((SOURCE_LINE, "the pad source's step"), (CLOCK_LINE, "the clock's start"),
                       (HELD_LINE, "the held levels' staircase")):
        if line not in text:
            raise cm.CtleMeasureError(f"{deck}: {what} is not {line!r}, which this script assumes")
    stop, held_stop = tran_stops(text)
    if abs(held_stop - HELD_ENDS[-1]) > 1e-15:
        raise cm.CtleMeasureError(f"{deck}: the held levels' tran stops at {held_stop:.6g} s, not at the "
                                  f"staircase's end {HELD_ENDS[-1]:.6g} s")
    log = folder / LOG
    if not log.is_file():
        raise cm.CtleMeasureError(f"no ngspice log {log}")
    log_text = log.read_text(errors="replace")
    found = spicerun.log_errors(log_text)
    if found:
        raise cm.CtleMeasureError(f"{log} holds an error line: {found[0]}")
    ran = cm.logged_code(log_text)
    if ran != code:
        raise cm.CtleMeasureError(f"{log}: the deck ran at peaking code {ran}, not at code {code}")

    f, ac = cm.read_table(folder / AC_CODE.format(code), ["v(slin)", "v(pad)"], "frequency", complex_values=True)
    figures = cm.ac_figures(f, ac["v(slin)"] / ac["v(pad)"])

    x, dc = cm.read_table(folder / DC_CODE.format(code), ["v(pad)", "v(slin)", "i(vdd_ctle)"], "v-sweep")
    held = folder / HELD
    reached = spicerun.last_time(held)
    if reached < HELD_ENDS[-1] * (1 - spicerun.END_TIME_RTOL):
        raise cm.CtleMeasureError(f"the held levels' transient stopped at {reached:.6g} s, before its end "
                                  f"{HELD_ENDS[-1]:.6g} s ({held})")
    th, wh = spicerun.read_wrdata(held, HELD_VECTORS)
    try:
        levels = cm.held_pad_levels(th, wh["v(pad)"], wh["v(slin)"], HELD_ENDS)
    except cm.CtleMeasureError as error:
        raise cm.CtleMeasureError(f"{held}: {error}") from None
    for k, level in enumerate(levels):
        figures[f"level{k}_mv"] = level * 1e3
    figures["rlm"] = measure.rlm(levels)
    figures["span_gain_db"] = 20 * np.log10((levels[-1] - levels[0]) / (cm.LEVELS_V[-1] - cm.LEVELS_V[0]))
    figures["cm_mv"] = float(cm.dc_levels(dc["v(pad)"], dc["v(slin)"], [PAD_MID_V])[0]) * 1e3
    current = -float(cm.dc_levels(dc["v(pad)"], dc["i(vdd_ctle)"], [PAD_MID_V])[0])
    if not current > 0:
        raise cm.CtleMeasureError(f"the ctle draws {current:.3g} A from its supply")
    figures["current_ua"] = current * 1e6
    figures["power_uw"] = current * vdd * 1e6

    data = folder / TRAN
    reached = spicerun.last_time(data)
    if reached < stop * (1 - spicerun.END_TIME_RTOL):
        raise cm.CtleMeasureError(f"the transient stopped at {reached:.6g} s, before its end {stop:.6g} s ({data})")
    t, w = spicerun.read_wrdata(data, TRAN_VECTORS)
    step = cm.step_figures(t, w["v(slin)"], T_STEP, BEFORE, AFTER)
    figures["rise_ps"] = step["rise_s"] * 1e12
    figures["overshoot_pct"] = step["overshoot_pct"]
    pp, mean = cm.peak_to_peak(t, w["v(slin)"], KICK[0], KICK[1])
    large = cm.large_step_slews(t, w["v(slin)"], LARGE_FALL, LARGE_RISE)
    figures["fall_slew_mv_ps"] = large["fall_slew_v_per_s"] * 1e-9
    figures["rise_slew_mv_ps"] = large["rise_slew_v_per_s"] * 1e-9
    figures["fall_rise_slew_ratio"] = large["fall_over_rise"]
    figures["kick_pp_mv"] = pp * 1e3
    figures["kick_shift_mv"] = (mean - step["final_v"]) * 1e3
    figures["peaking_code"] = code
    figures["pad_level_mv"] = cm.logged_pad_level(log_text) * 1e3
    responses = {}
    for level in cm.PAD_LEVELS_V:
        f, ac = cm.read_table(folder / LEVEL_FILE.format(LEVEL_WORDS[level]), ["v(slin)", "v(pad)"], "frequency",
                              complex_values=True)
        responses[level] = (f, ac["v(slin)"] / ac["v(pad)"])
    per, spread = cm.level_figures(responses)
    for level, fig in per.items():
        mv = round(level * 1e3)
        for name, key in (("dc_gain", "dc_gain_db"), ("peaking", "peaking_db"), ("bw", "bw_ghz"), ("rise", "rise_ps")):
            figures[f"{name}_l{mv}_{key.rpartition('_')[2]}"] = fig[key]
    figures["level_peaking_spread_db"] = spread["peaking_spread_db"]
    figures["level_dc_gain_spread_db"] = spread["dc_gain_spread_db"]
    figures["level_bw_ratio"] = spread["bw_ratio"]
    fn, nz = cm.read_table(folder / NOISE, ["onoise_spectrum"], "frequency")
    figures["noise_rms_mv"] = cm.noise_rms(fn, nz["onoise_spectrum"], NOISE_LO_HZ, NOISE_BAND_HZ) * 1e3
    figures["noise_model_mv"] = NOISE_MODEL_V * 1e3
    for k in range(codes.PEAKING_CODES):
        f, ac = cm.read_table(folder / AC_CODE.format(k), ["v(slin)", "v(pad)"], "frequency", complex_values=True)
        x, dc = cm.read_table(folder / DC_CODE.format(k), ["v(pad)", "v(slin)", "i(vdd_ctle)"], "v-sweep")
        per = cm.code_figures(f, ac["v(slin)"] / ac["v(pad)"], dc["v(pad)"], dc["v(slin)"], -dc["i(vdd_ctle)"], vdd)
        for name in CODE_FIGURES:
            figures[code_name(name, k)] = per[name]
    return figures


NAMES = ("dc_gain_db", "peaking_db", "peak_db", "peak_ghz", "bw_ghz", "level0_mv", "level1_mv",
         "level2_mv", "level3_mv", "rlm", "span_gain_db", "cm_mv", "current_ua", "power_uw",
         "rise_ps", "overshoot_pct", "kick_pp_mv", "kick_shift_mv", "fall_slew_mv_ps", "rise_slew_mv_ps",
         "fall_rise_slew_ratio", "peaking_code") + tuple(
    code_name(name, k) for k in range(codes.PEAKING_CODES) for name in CODE_FIGURES) + ("pad_level_mv",) + tuple(
    f"{name}_l{round(level * 1e3)}_{unit}" for level in cm.PAD_LEVELS_V
    for name, unit in (("dc_gain", "db"), ("peaking", "db"), ("bw", "ghz"), ("rise", "ps"))) + (
    "level_peaking_spread_db", "level_dc_gain_spread_db", "level_bw_ratio", "noise_rms_mv", "noise_model_mv")


def split_code(argv):
    """(argv less a '--code N' pair, N or None): the one option that this script adds to
    spicerun.post_args's --dir and --vdd."""
    argv = list(sys.argv[1:] if argv is None else argv)
    if "--code" not in argv:
        return argv, None
    i = argv.index("--code")
    if i + 1 >= len(argv) or argv.count("--code") > 1:
        raise cm.CtleMeasureError("--code needs one value, once")
    return argv[:i] + argv[i + 2:], argv[i + 1]


def main(argv=None):
    try:
        argv, code = split_code(argv)
        run_dir, vdd = spicerun.post_args(argv, __doc__.split("\n")[0], cm.CtleMeasureError)
        figures = measure_run(run_dir, vdd, code)
    except (cm.CtleMeasureError, spicerun.SpiceError, ValueError, OSError) as problem:
        print(f"ctle_post: can't measure the ctle: {problem}", file=sys.stderr)
        return 1
    for name in NAMES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
