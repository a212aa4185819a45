"""Part 4 of the characterisation for the model (model/characterise/): the PI's phases, the
parameter file's "pi" entry; and compare_pi, which the command line's --compare-pi prints.

  pi      the rising 50 % crossings of ck and ckb at the slicers for each PI code, after wi's 50 %
          point at its source, from one transient that steps the code live through one quadrant
          (wckbuf, pi and ckdrv loaded by six slicer clock inputs as in benches/pi.sp); the other quadrants
          are its rotations by a quarter period, checked at code 17 in each run.
"""

import re
from pathlib import Path

import numpy as np

from ebbquad import codes, pi_measure, spicerun, stimulus as st

from .common import CLOCK_R, CharacteriseError, EDGE, WCK_PERIOD, _deck_head, _run


# ------------------------------------------------------------------------ part 4: PI phases
#
# The circuit of benches/pi.sp (wckbuf, pi, ckdrv on one WCK supply; ck and ckb each on a
# clock-net wire and three slicer clock inputs, each slicer's clock inverter with ckn on its wire
# and on the measured capacitance of a deciding slicer's tail and reset gates, SLICER_CK_LINES
# below; WCK quadrature 0..vdd trapezoids of 25 ps edges behind 100 ohm; the code bits 0..vdd
# trapezoids behind 100 ohm, stepped live) on a shorter schedule: code 0 from the start, then
# codes 1 .. 15 each held PI_SHORT WCK periods and one LSB as in benches/pi.sp (the same lag
# behind the moving code as there), read at the last rising edge of ck and ckb of each dwell;
# then code 16 held PI_LONG periods and code 17 PI_SHORT, read the same way. The changes come
# PI_CHANGE_PHASE after wi's 50 % point, the place against ck that benches/pi.sp uses. Code 0
# is read from code 16 (below): after the start-up ckb was still 0.3 ps from settled at tt.
#
# Quadrant q of the interpolator is quadrant 0 with its four inputs turned by q quarter periods
# (analog/pi.sp: every path from the four inputs to the pairs is the same; the bench's four
# phases are 62.5 ps rotations of one trapezoid), so the phase of code 16q + k is the phase of
# code k plus q*62.5 ps. Code 17 checks it in each run: it must sit within PI_SYMMETRY_TOL of
# code 1 plus 62.5 ps, on ck and on ckb, or the run fails. Against benches/pi.sp,
# which steps all 64 codes, the steps agree within 0.1 LSB (docs/runs.md, "Characterisation for
# the model"; 0.032 LSB at one step with this part at a largest step of 3 ps, P6 there), at
# about a third of its simulated time.

PI_CODES = codes.PI_CODES
PI_LSB = WCK_PERIOD / PI_CODES
PI_QUARTER = WCK_PERIOD / 4
PI_CHANGE_PHASE = 187.5e-12   # s after wi's 50 % point (benches/pi.sp: 3.8 ns less 112.5 ps)
PI_START_PERIODS = 14         # WCK periods from t = 0 (ck held low, ckb high by .ic) to the first
                              # change, as benches/pi.sp (its first change at 3.8 ns): at ss ckdrv
                              # starts slowly, and 8 periods left code 1 1.9 ps from settled; 11
                              # left code 17 0.26 ps from code 1's rotation at ss (C3K17). WCK
                              # sources starting at vdd/2 did not settle it faster (C3K9, tt)
PI_SHORT = 2                  # whole WCK periods of a code's dwell (plus one LSB), as benches/pi.sp
PI_LONG = 6                   # the same for code 16 (a change of quadrant), as benches/pi.sp; at ss
                              # the fourth period after the change still moved by 0.46 ps
PI_SEQUENCE = list(range(codes.PI_UNITS)) + [codes.PI_UNITS, codes.PI_UNITS + 1]
PI_SYMMETRY_TOL = 0.15e-12    # s
PI_SETTLE_TOL = 0.25 * WCK_PERIOD / 64   # s: 0.25 LSB, the bound of benches/pi.sp's post script
PI_TSTEP = 2e-12              # largest transient step (benches/pi.sp's). At 3 ps every phase lay
                              # within 0.14 ps of 2 ps's at tt, 0.07 ps at ss and 0.18 ps at ff
                              # (C3K8, C3K13, C3K28 against C3K1, C3K2, C3K29) for 26 % fewer
                              # iterations, but with it (and the step spliced at 1.75 ns) the
                              # ideal lane's training at ff kept level 4/3 instead of 2/3, where
                              # the transistor lane's RLM is 0.907 (Z4 of docs/runs.md, "Cost of
                              # CI, third cut"): the trim ties its combinations that closely, so
                              # the characterisation stays at 2 ps; 4 ps moved edges by 0.24 ps


def pi_schedule(start_periods=PI_START_PERIODS, short=PI_SHORT, long=PI_LONG, sequence=None):
    """[(code, start s, stop s)] of the dwells: the first code from t = 0, then each change at
    PI_CHANGE_PHASE after a wi edge; a quadrant's first code (16, 32, 48, and 0 after the
    first dwell) holds `long` periods and one LSB, the others `short` periods and one LSB."""
    seq = PI_SEQUENCE if sequence is None else list(sequence)
    t = start_periods * WCK_PERIOD + PI_CHANGE_PHASE
    out = [(seq[0], 0.0, t)]
    for c in seq[1:]:
        periods = long if c % codes.PI_UNITS == 0 else short
        stop = t + periods * WCK_PERIOD + PI_LSB
        out.append((c, t, stop))
        t = stop
    return out


def _pwl_bit(schedule, bit_of, vdd):
    """PWL text of a code bit over the schedule: 25 ps edges centred on each change."""
    pts = [(0.0, vdd * bit_of(schedule[0][0]))]
    last = pts[0][1]
    for code, start, _ in schedule[1:]:
        v = vdd * bit_of(code)
        if v != last:
            pts += [(start - EDGE / 2, last), (start + EDGE / 2, v)]
            last = v
    return st.pwl_text(pts)


def _wck_pulse(phase, high):
    """PULSE of a 0..vdd WCK trapezoid (25 ps edges) whose 50 % rising point is at phase mod 250 ps."""
    delay = (phase - EDGE / 2) % WCK_PERIOD
    v0, v1 = ("0", "{vdd}") if high else ("{vdd}", "0")
    return (f"PULSE({v0} {v1} {delay * 1e12:.4f}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p "
            f"{(WCK_PERIOD / 2 - EDGE) * 1e12:.4f}p {WCK_PERIOD * 1e12:g}p)")


# Each of the six slicers stands in the PI deck as its clock input sees it, as in benches/pi.sp
# (its header's Loads): the slicer's own clock inverter (the lines Nmp_ckinv, Nmn_ckinv of the
# slicer cell in the run's netlist, copied word for word) and its output ckn on the slicer's
# clock wire (Cw_ckn, the same) and on c_ckn, the charge that the tail gate and the four reset
# gates of a deciding slicer take over ckn's swing, over that swing. Measured at each corner on
# a whole slicer deciding every cycle (runs Q7, Q8, Q9 of docs/runs.md, "A cheaper load for the
# WCK path's decks"); the deck picks its corner's value by the supply, as benches/pi.sp does.
SLICER_CK_LINES = ("Nmp_ckinv", "Nmn_ckinv", "Cw_ckn")
SLICER_CKN_F = {0.665: 1.173e-15, 0.70: 1.325e-15, 0.735: 1.574e-15}   # vdd of ss, tt, ff: c_ckn
SLICER_CKN_PARAM = (f".param c_ckn={{vdd < 0.6825 ? {SLICER_CKN_F[0.665] * 1e15:.4g}f : "   # between ss and tt
                    f"(vdd > 0.7175 ? {SLICER_CKN_F[0.735] * 1e15:.4g}f : {SLICER_CKN_F[0.70] * 1e15:.4g}f)}}")


def slicer_clock_input(netlist_text):
    """The lines of the subcircuit slicer_ck (ports ck vdd vss): the clock inverter and ckn's wire
    of the .subckt slicer in a netlist's text, word for word, and Cl_ckn on {c_ckn}. A netlist
    without one slicer, or a slicer without one of those lines, raises CharacteriseError."""
    found = re.findall(r"(?ims)^\.subckt\s+slicer\s+inp\s+inn\s+ck\s+q\s+qb\s+vdd\s+vss\s*$(.*?)^\.ends\b",
                       netlist_text)
    if len(found) != 1:
        raise CharacteriseError(f"PI: the netlist holds {len(found)} .subckt slicer inp inn ck q qb vdd vss, not one")
    lines = {}
    for raw in found[0].splitlines():
        words = raw.split()
        if words and words[0] in SLICER_CK_LINES:
            if words[0] in lines:
                raise CharacteriseError(f"PI: the slicer holds {words[0]} twice")
            lines[words[0]] = " ".join(words)
    missing = [n for n in SLICER_CK_LINES if n not in lines]
    if missing:
        raise CharacteriseError(f"PI: the slicer holds no {', '.join(missing)}")
    if not lines["Nmp_ckinv"].split()[1:3] == lines["Nmn_ckinv"].split()[1:3] == ["ckn", "ck"]:
        raise CharacteriseError("PI: the slicer's clock inverter does not drive ckn from ck")
    return ([".subckt slicer_ck ck vdd vss"] + [lines[n] for n in SLICER_CK_LINES]
            + ["Cl_ckn ckn vss {c_ckn}", ".ends slicer_ck"])


def pi_deck(folder, header, netlist, vdd, ibias_a, schedule, tstep=PI_TSTEP, name="pi_char",
            q_loads=False, ckb_ic="{vdd}", slicers="clock"):
    """The deck of the PI phases; returns (deck, data, vectors, tstop).

    slicers: "clock", the six slicers as their clock inputs (slicer_clock_input), or "whole", the
    six whole slicers deciding every cycle near 150 mV (the deck before, kept to compare with).
    Against it the clock inputs moved every phase of ck and ckb by 0.0076 ps at most at tt, 0.0131
    at ss, 0.0098 at ff and 0.0078 at tt with wire_wck_scale 2 (about 0.007 to 0.012 ps earlier
    at every code), for 24,405 against 25,688 transient iterations at tt and 84.0 against 128.8
    CPU-s of ngspice (runs Q13 .. Q20 of docs/runs.md, "A cheaper load for the WCK path's decks",
    load average about 6); the ideal trainings on either (tt, ss, ff) kept the same codes for
    every lane, lane 0's every field equal (at ff lane 4's offset before the trim read one half
    code apart on one of its slicers).
    q_loads (whole slicers only): the kit-cell inputs on the slicers' q and qb; left out by
    default: at tt, with and without them, no edge of ck or ckb moved by more than 1 fs (their
    cells cost a third of the run's time)."""
    if slicers not in ("clock", "whole"):
        raise CharacteriseError(f"PI: slicers must be 'clock' or 'whole', not {slicers!r}")
    if q_loads and slicers != "whole":
        raise CharacteriseError("PI: q_loads needs whole slicers")
    out = _deck_head("PI phases", header, netlist)
    out += ["* WCK path on its own supply; wi's 50 % point at 0 mod 250 ps (the lane's WCK_PHASE = 0)",
            "Vdd_wck vddw 0 {vdd}"]
    for port, phase, high in (("wi", 0.0, True), ("wib", 0.0, False),
                              ("wq", WCK_PERIOD / 4, True), ("wqb", WCK_PERIOD / 4, False)):
        out.append(f"Vs_{port} s_{port} 0 {_wck_pulse(phase, high)}")
        out.append(f"Rs_{port} s_{port} {port} {CLOCK_R:g}")
    bits = {"s0": lambda c: codes.pi_bits(c)[0], "s1": lambda c: codes.pi_bits(c)[1]}
    for j in range(codes.PI_UNITS):
        bits[f"t{j}"] = (lambda j: lambda c: codes.pi_bits(c)[2][j])(j)
    for port, fn in bits.items():
        out.append(f"Vs_{port} s_{port} 0 {_pwl_bit(schedule, fn, vdd)}")
        out.append(f"Rs_{port} s_{port} {port} {CLOCK_R:g}")
    out += [f"Ib_pi vddw ibias {{{ibias_a:g}/res_scale}}",
            "Xwck wi wib wq wqb oi oib oq oqb vddw 0 wckbuf",
            "Xpi oi oib oq oqb s0 s1 " + " ".join(f"t{j}" for j in range(16)) + " ibias pio_p pio_n vddw 0 pi",
            "Xckd pio_p pio_n ck ckb vddw 0 ckdrv"]
    for n in ("oi", "oib", "oq", "oqb", "pio_p", "pio_n"):
        out.append(f"Cw_{n} {n} 0 {{wire_clk*cap_scale*wire_wck_scale}}")
    out += ["Cw_ck ck 0 {wire_clk*cap_scale}", "Cw_ckb ckb 0 {wire_clk*cap_scale}", "Vdd_rx vddr 0 {vdd}"]
    if slicers == "clock":
        out += ["* six slicer clock inputs, three on ck and three on ckb: each slicer's clock inverter,",
                "* ckn on the slicer's clock wire and on c_ckn (measured, by the corner's supply)",
                SLICER_CKN_PARAM]
        out += slicer_clock_input(Path(netlist).read_text(errors="replace"))
        out += [f"Xsl{k} {'ck' if k < 3 else 'ckb'} vddr 0 slicer_ck" for k in range(6)]
    else:
        out += ["* six slicers, three on ck and three on ckb, deciding every cycle near 150 mV",
                "Vpad spad 0 0.16", "Rs_pad spad pad 25", "Vth sth 0 0.14",
                "Rs_th sth vth 1k", "Cw_pad pad 0 {wire_local*cap_scale}", "Cw_vth vth 0 {wire_local*cap_scale}"]
        for k in range(6):
            out.append(f"Xsl{k} pad vth {'ck' if k < 3 else 'ckb'} q{k} qb{k} vddr 0 slicer")
            if q_loads:
                out.append(f"Xbq{k} 0 vddr q{k} yq{k} BUFx2_ASAP7_75t_R")
                out.append(f"Xbqb{k} 0 vddr qb{k} yqb{k} BUFx2_ASAP7_75t_R")
    out += ["* ckdrv's DC solution has ck and ckb at mid-rail, where the StrongARMs do not converge:",
            "* the operating point is found with ck low and ckb high, released at t = 0 (kept with",
            "* the clock inputs alone, so that the start-up is the one of the whole slicers)",
            f".ic v(ck)=0 v(ckb)={ckb_ic}", ".options klu"]
    vectors = ["v(wi)", "v(ck)", "v(ckb)", "v(s0)", "v(t0)"]
    out.append(".save " + " ".join(vectors))
    tstop = schedule[-1][2]
    out += [".control", f"tran 1p {tstop * 1e12:.4f}p 0 {tstep * 1e12:g}p", "rusage tranpoints traniter totiter trantime",
            "set wr_vecnames", f"wrdata {name}.txt " + " ".join(vectors), ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(out) + "\n")
    return deck, folder / f"{name}.txt", vectors, tstop


def pi_phases_from_edges(ck_edges, ckb_edges, schedule, wck_phase=0.0, settle_tol=None):
    """Per dwell of the schedule: the delays (s, in [0, 250 ps)) of the last rising edge of ck and
    of ckb before the dwell's end, after the previous 50 % point of the wi source (at wck_phase
    mod 250 ps). Returns (ck (dwells,), ckb (dwells,), moved (dwells,)): moved is the delay of the
    last edge less that of the edge before it in the same dwell (nan where the dwell holds one).

    Raises CharacteriseError when a dwell has no edge of ck or ckb in its last period, or (with
    settle_tol) when a dwell of two or more periods moved more than settle_tol between its last
    two edges.
    """
    out = {}
    moved = np.full(len(schedule), np.nan)
    for name, edges in (("ck", np.asarray(ck_edges, float)), ("ckb", np.asarray(ckb_edges, float))):
        delays = np.empty(len(schedule))
        for n, (code, start, stop) in enumerate(schedule):
            sel = edges[(edges >= stop - WCK_PERIOD) & (edges < stop)]
            if sel.size != 1:
                raise CharacteriseError(f"PI dwell {n} (code {code}): {sel.size} rising edges of {name} in "
                                        f"its last period [{(stop - WCK_PERIOD) * 1e9:.4f}, {stop * 1e9:.4f}) ns, not one")
            d = (sel[0] - wck_phase) % WCK_PERIOD
            delays[n] = d
            if name == "ck":
                prev = edges[(edges >= stop - 2 * WCK_PERIOD) & (edges < stop - WCK_PERIOD)]
                if prev.size == 1 and stop - 2 * WCK_PERIOD >= start:
                    moved[n] = float(pi_measure.wrap(d - (prev[0] - wck_phase) % WCK_PERIOD, WCK_PERIOD))
        out[name] = delays
    if settle_tol is not None:
        big = np.flatnonzero(np.abs(np.nan_to_num(moved)) > settle_tol)
        if big.size:
            n = int(big[0])
            raise CharacteriseError(f"PI dwell {n} (code {schedule[n][0]}) still moved {moved[n] * 1e12:.3f} ps "
                                    f"between its last two edges, more than {settle_tol * 1e12:g} ps")
    return out["ck"], out["ckb"], moved


def check_pi_phases(ck, ckb, lsb=PI_LSB):
    """Refuse phases that can't be the interpolator's: not 64 each, outside [0, 250 ps), or a step
    (code c to c+1, and 63 to 0 across the wrap) that does not move the phase later (<= 0) or
    moves it by more than half a period. ckb must sit half a period (within 10 %) from ck."""
    for name, a in (("ck_rise_s", ck), ("ckb_rise_s", ckb)):
        a = np.asarray(a, float)
        if a.shape != (PI_CODES,) or not np.all(np.isfinite(a)):
            raise CharacteriseError(f"PI {name}: not 64 finite phases")
        if np.any(a < 0) or np.any(a >= WCK_PERIOD):
            raise CharacteriseError(f"PI {name}: a phase outside 0 .. 250 ps")
        steps = pi_measure.wrap(np.diff(np.concatenate((a, a[:1]))), WCK_PERIOD)
        bad = np.flatnonzero(steps <= 0)
        if bad.size:
            k = int(bad[0])
            raise CharacteriseError(f"PI {name}: non-monotonic, the step from code {k} to {(k + 1) % PI_CODES} "
                                    f"is {steps[k] * 1e12:.3f} ps")
        if abs(np.sum(steps) - WCK_PERIOD) > 1e-15:
            raise CharacteriseError(f"PI {name}: the 64 steps wind {np.sum(steps) * 1e12:.3f} ps, not one period")
    skew = pi_measure.wrap(np.asarray(ckb) - np.asarray(ck) - WCK_PERIOD / 2, WCK_PERIOD)
    if np.max(np.abs(skew)) > 0.1 * WCK_PERIOD / 2:
        raise CharacteriseError(f"PI: ckb is {np.max(np.abs(skew)) * 1e12:.2f} ps from half a period after ck")


def rotate_quadrant(phases):
    """The 64 phases (s) of a quadrant's 16: code 16q + k at phases[k] + q*62.5 ps, mod 250 ps."""
    p = np.asarray(phases, float)
    if p.shape != (codes.PI_UNITS,):
        raise CharacteriseError(f"need 16 phases of one quadrant, got {p.size}")
    return np.concatenate([(p + q * PI_QUARTER) % WCK_PERIOD for q in range(4)])


def pi_phases(folder, header, netlist, vdd, ibias_a, schedule=None, tstep=PI_TSTEP, name="pi_char",
              slicers="clock"):
    """{'ck_rise_s', 'ckb_rise_s'} (64 each, s after wi's 50 % point) and the run's figures;
    slicers as pi_deck's."""
    schedule = pi_schedule() if schedule is None else schedule
    deck, data, vectors, tstop = pi_deck(folder, header, netlist, vdd, ibias_a, schedule, tstep, name,
                                         slicers=slicers)
    _run(deck, tstop, folder, name)
    t, w = spicerun.read_wrdata(data, vectors)
    ck = pi_measure.crossings(t, w["v(ck)"], vdd / 2, True, "ck")
    ckb = pi_measure.crossings(t, w["v(ckb)"], vdd / 2, True, "ckb")
    wi = pi_measure.crossings(t, w["v(wi)"], vdd / 2, True, "wi")
    d_ck, d_ckb, moved = pi_phases_from_edges(ck, ckb, schedule)
    seq = [c for c, _, _ in schedule]
    at = {c: n for n, c in reversed(list(enumerate(seq)))}     # the first dwell of each code
    for c in list(range(1, codes.PI_UNITS + 2)):
        if c not in at:
            raise CharacteriseError(f"PI: the schedule holds no dwell of code {c}")
    # code 0 from code 16 (a quarter period earlier): its long dwell follows a change as the
    # others do, where the start-up dwell had left ckb 0.3 ps from settled at tt
    ck_q0 = np.array([d_ck[at[16]] - PI_QUARTER] + [d_ck[at[c]] for c in range(1, codes.PI_UNITS)]) % WCK_PERIOD
    ckb_q0 = np.array([d_ckb[at[16]] - PI_QUARTER] + [d_ckb[at[c]] for c in range(1, codes.PI_UNITS)]) % WCK_PERIOD
    figures = {"pi_wi_lag_ps": float(np.median(pi_measure.wrap(wi, WCK_PERIOD))) * 1e12,
               "pi_tstop_ns": tstop * 1e9}
    for clock, d in (("ck", d_ck), ("ckb", d_ckb)):
        err = float(pi_measure.wrap(d[at[17]] - d[at[1]] - PI_QUARTER, WCK_PERIOD))
        figures[f"pi_symmetry_{clock}_ps"] = err * 1e12
        if abs(err) > PI_SYMMETRY_TOL:
            raise CharacteriseError(f"PI: {clock} at code 17 sits {err * 1e12:.3f} ps from code 1 plus a quarter "
                                    f"period, more than {PI_SYMMETRY_TOL * 1e12:g} ps: the quadrants are not "
                                    "rotations of each other")
        figures[f"pi_start_{clock}_ps"] = float(pi_measure.wrap(d[0] - d[at[16]] + PI_QUARTER, WCK_PERIOD)) * 1e12
    ck_phase, ckb_phase = rotate_quadrant(ck_q0), rotate_quadrant(ckb_q0)
    check_pi_phases(ck_phase, ckb_phase)
    steps = pi_measure.wrap(np.diff(np.concatenate((ck_phase, ck_phase[:1]))), WCK_PERIOD) / PI_LSB
    figures["pi_dnl_lsb"] = float(np.max(np.abs(steps - 1)))
    figures["pi_step_min_lsb"] = float(np.min(steps))
    figures["pi_step_max_lsb"] = float(np.max(steps))
    figures["pi_ck_code0_ps"] = float(ck_phase[0]) * 1e12
    # settling, as benches/pi.sp's post script checks it: each dwell after the start-up must
    # have moved less than PI_SETTLE_TOL between the two edges before its last
    later = np.abs(moved[1:])
    if not np.all(np.isfinite(later)):
        raise CharacteriseError("PI: a dwell after the start-up holds fewer than two edges to check its settling on")
    n = int(np.argmax(later)) + 1
    figures["pi_moved_max_ps"] = float(later.max()) * 1e12
    figures["pi_moved_c16_ps"] = float(moved[at[16]]) * 1e12
    if later.max() > PI_SETTLE_TOL:
        raise CharacteriseError(f"PI: not settled: dwell {n} (code {seq[n]}) moved {later.max() * 1e12:.3f} ps "
                                f"between its last two edges, more than {PI_SETTLE_TOL * 1e12:.3f} ps")
    return {"ck_rise_s": ck_phase, "ckb_rise_s": ckb_phase, "steps_lsb": steps}, figures


def compare_pi(ck_rise_s, summary):
    """Steps (LSB) of a parameter file's ck phases against a pi bench's pi_summary.json (its
    'steps_lsb', 64 steps: code c to c+1, the last 63 to 0): (differences, largest |difference|).
    Raises CharacteriseError on a summary without 64 steps."""
    ref = np.asarray(summary.get("steps_lsb", []), float)
    if ref.shape != (PI_CODES,) or not np.all(np.isfinite(ref)):
        raise CharacteriseError("the pi bench's summary holds no 64 steps_lsb")
    ck = np.asarray(ck_rise_s, float)
    if ck.shape != (PI_CODES,):
        raise CharacteriseError("need 64 ck phases")
    mine = pi_measure.wrap(np.diff(np.concatenate((ck, ck[:1]))), WCK_PERIOD) / PI_LSB
    diff = mine - ref
    return diff, float(np.max(np.abs(diff)))
