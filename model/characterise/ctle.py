"""Part 8 of the characterisation for the model (model/characterise/): the receive CTLE, the
parameter file's "ctle" entry; and (from stage_fit.py) _OneBlasThread, under which the whole
characterisation runs (run.characterise).

  ctle    the receive CTLE between the DRAM pad and the slicers (the ctle cell driven through
          the line's 50 ohm into the pad's 200 fF and rx's 50 ohm, loaded by its wire and six
          slicer inputs): its static transfer (the pad from below -20 mV to above 350 mV, each
          level held with the equaliser's level loop held at the pad's 150 mV) and its normalised
          step, fitted from the pad's and the output's waveforms of
          a 60 mV step up and back down in the middle of the pad's range (both edges at once),
          so that the source's edge drops out; and (model/ctle_levels.py, called at the part's
          end) its rise and fall steps at a low and a high pad level, the parameter file's
          ctle.codes[i].levels; and its output noise at slin at each code (a .noise in each
          code's deck, integrated over 10 MHz .. 35 GHz as the ctle bench integrates its own),
          the parameter file's ctle.codes[i].noise (CTLE_NOISE_PAD_V says which sources are in).
"""

import re
from pathlib import Path

import numpy as np

from ebbquad import codes, ctle_measure as cm, spicerun, stimulus as st

from .common import CharacteriseError, EDGE, _deck_head, _nodeset_lines, _run
from .rx_end import _rx_end, _rx_end_nodes, netlist_ports
# what this part shares with model/ctle_levels.py (the level steps), which imports it from there
from .stage_fit import CTLE_SMOOTH, _BLAS_SYMBOLS, _OneBlasThread, stage_matrix, stage_matrix_dense  # noqa: F401


# ------------------------------------------------------------------------ part 8: the CTLE
#
# The receive CTLE (the ctle cell, between the DRAM pad and the net slin of analog/rx.sp) at the
# corner, driven as in the lane: a source behind the line's 50 ohm into the pad node with the
# pad's 200 fF, then the DRAM end as the step deck has it (_rx_end: its wire load and rx's 50 ohm
# termination to vss, the ctle, slin's wire load and the six slicer inputs, held in reset, ck
# low behind 100 ohm, each inn at SLICER_INN_V behind 1 kohm). One deck, which runs the two
# analyses below at each peaking code 0..3 in turn, the code pins' sources (behind CLOCK_R, as
# _rx_end has them) set to the code's bits between them (ngspice's alter), so that each code's
# transient starts from its own operating point; the fit below is made for each code alone:
# - the static transfer: the held levels (ebbquad.ctle_measure.held_levels) of a staircase of the
#   source over the EMFs of CTLE_SWEEP_V (the pad from below -20 mV to above 350 mV at any
#   res_scale), from the operating point at the pad's 150 mV (HELD_REF_V: the equaliser's level
#   loop settled there, as at the data's mean), each level held CTLE_HELD_S (the first
#   CTLE_HELD_FIRST_S), v(pad) and v(slin) read at each hold's end. A DC sweep would give the
#   level loop's own line, which the equaliser follows only at the data's mean (analog/ctle.sp,
#   Topology); the loop's time constant, about 0.85 us at tt, holds it still over the staircase;
# - the step: a transient from the operating point at CTLE_LOW_V, a 25 ps edge to CTLE_HIGH_V
#   (source EMF, twice the pad's level at res_scale 1) at CTLE_T_RISE and back at CTLE_T_FALL.
# The stage's normalised step s (its output per unit step at its input node) is fitted from the
# pad's and slin's waveforms over both edges at once (fit_stage_step), so that the source's edge
# and the pad's own RC drop out and one linear stage stands for the rise and the fall alike; the
# fit's residual on each edge is printed (ctle_fit_rise_max_mv, ctle_fit_fall_max_mv).
#
# Why a 60 mV step with both edges: on a PRBS7 pad waveform of this lane through the transistor
# ctle (its first version; tt at de-emphasis 0, 2 and 4, ss at 2), the model's form with the
# step of a 150 mV rise (75 .. 225 mV) erred by 6.8 .. 9.3 mV rms at slin, with that of a 60 mV
# step fitted on both edges by 5.3 .. 7.8 mV rms (docs/runs.md, "Receive stage of the model",
# the design runs behind the method): the ctle is not linear in large fast steps (its overshoot
# on a 150 mV rise is cut, its fall slower), and a small step in the middle of the pad's range
# is its small-signal response. What the form leaves out is K10's there.
#
# Operating points: from ngspice's cold start each op of this circuit takes dynamic gmin
# stepping, about 2600 iterations (the six slicers' latches, the code decode), and the one deck
# of all codes made eight of them (each code's first DC point and its transient's op): about
# 21,000 of the part's 33,600 iterations at tt (run C3K1). With a .nodeset at the code's own
# operating point an op takes 4 iterations, but one deck holds one set of nodesets, and at a
# code other than the set's the decode's nodes start wrong and the op falls back to gmin
# stepping (a DC sweep of the pins from one code to another did too). So the part runs one
# coarse transient first (ctle_code_nodes: from the reset code's op, the only cold one, the pins
# stepped one bit at a time through the four codes, every node read at the end of each hold),
# then each code's own deck with nodesets at its own operating point: 12,300 iterations at tt
# and 12,500 at ss, the parameter file's ctle section the same within 3e-5 of the steps and
# 0 mV of the curves (runs C3K11, C3K14 against C3K1, C3K2). The fit (fit_stage_step) solves
# its normal equations dense, on one BLAS thread: 0.5 s a code where the sparse products took
# 5 s. The part: 28.1 CPU-s at ss (C3K14) against 59.2 (C3K2), at a load average of about 8.
# With the held staircases and the level steps' settling from the pad's 150 mV (2026-12-22):
# 93.5 / 98.9 / 87.9 CPU-s at tt / ss / ff (cpu_ctle_s, run CH12 of docs/runs.md, "The receive
# equaliser's level loop (2026-12-22)"), the whole characterisation 228 .. 233 CPU-s a corner.

CTLE_SWEEP_V = (-0.05, 0.79, 0.02)   # V: the source's DC sweep at the reset code (start, stop,
                                     # step), 43 points: the pad every 10 mV from -25 to 395 mV
CTLE_LOW_V, CTLE_HIGH_V = 0.24, 0.36  # V, source EMF: the pad at 120 and 180 mV (res_scale 1)
CTLE_T_RISE = 0.05e-9         # s: the rising edge starts (CTLE_PRE after the run's start: the
                              # rise's window starts at 0, and the rest before it is checked)
CTLE_T_FALL = 1.15e-9         # s: the falling edge starts (the rise's window's end)
CTLE_STOP = 2.2e-9            # s: the fall's window's end (its last sample at 2.199 ns). Edges
                              # at 0.2 and 1.3 ns and a stop at 2.4 ns ran 200 ps more at the
                              # 2 ps step that no window reads; the same steps and curves to
                              # their printed digits (docs/runs.md, "Cheaper characterisation,
                              # second cut (2026-12-20)")
CTLE_TSTEP = 2e-12            # largest transient step (1 ps moved the stage's step, cascaded with
                              # the pad's, by 2e-4 at tt)
CTLE_DT = 1e-12               # s between samples of the fitted step
CTLE_PRE = 50e-12             # s of each fit window before its edge starts
CTLE_HOLD = 0.2e-9            # s at a window's end over which s is held at its last value (after
                              # 1.2 ns a 150 mV step had settled within 0.26 % at tt, ss and ff;
                              # with the peaking codes, the fitted step at 0.85 ns lay within
                              # 0.25 % of 1 at every code at tt)
CTLE_REST_TOL = 1e-4          # V: the pad's and slin's movement allowed before the edge
CTLE_END_TOL = 0.02           # the fitted step must end within this of 1
CTLE_CURVE_SPAN_V = (-0.02, 0.35)    # V: the pad range that the static curve must cover
CTLE_CHECK_V = (0.0, 0.64, 0.16)     # V: the check sweep at the codes other than the reset code,
                                     # 5 points (the pad from 0 to about 320 mV)
CTLE_HELD_S = 1.0e-9          # s: each level's hold in the staircases (the checks' 80 mV steps too:
                              # at 3 ns the codes' checks lay 0.12 .. 0.39 mV from the reset code's
                              # curve against 0.20 .. 0.44 at 1 ns, runs CH12, CH11; 10 mV steps: with the first
                              # hold 4 ns, 1 ns holds moved no level of ctle v9 alone by more than
                              # 0.12 mV against 3 ns holds at tt, scratch run HL1 of docs/runs.md;
                              # a first hold of 2 ns left 0.31 mV of the first move's tail)
CTLE_HELD_FIRST_S = 4.0e-9    # s: the first level's hold (from the pad's 150 mV to below -20 mV)
CTLE_HELD_EDGE_S = 20e-12     # s: the staircase's edges
CTLE_HELD_TSTEP = 10e-12      # s: largest step of the staircase's transient (only settled levels are read)
CTLE_CODE_DC_TOL = 0.5e-3     # V: a code's check sweep against the reset code's curve
CTLE_NODESETS = True          # each code's deck with nodesets at its own operating point
                              # (ctle_code_nodes); False: the one deck of all codes, every op
                              # from ngspice's cold start
CTLE_HOMOTOPY = ((codes.PEAKING_RESET, 0.0), (0, 0.3e-9), (2, 0.6e-9), (3, 0.9e-9))
                              # (code, s when it starts) of the homotopy run: one pin a change
CTLE_HOMOTOPY_STOP = 1.2e-9   # s
CTLE_HOMOTOPY_TSTEP = 10e-12  # s, largest step: the run only carries the solution code to code
CTLE_HOMOTOPY_READ = 20e-12   # s before a hold's end at which its node voltages are read

# The equaliser's output noise at each peaking code (ctle_noise): a .noise of v(slin) in each
# code's deck after its transient, about the pad's DC level CTLE_NOISE_PAD_V (the source's DC
# set to put the pad there at the corner's res_scale, then set back to CTLE_LOW_V), from every
# noise source of the deck, which are: the line's 50 ohm (Rs_pad) and rx's termination (Rterm),
# the ctle cell's devices and resistors, the code pins' CLOCK_R resistors, and the six slicers
# held in reset (their devices, ck_rst's 100 ohm and inn's 1 kohm); the supplies are ideal
# sources (no noise), as the ctle bench's (benches/ctle.sp) are. The spectrum (onoise_spectrum,
# V/sqrt(Hz)) is integrated over CTLE_NOISE_BAND_HZ with ebbquad.ctle_measure.noise_rms, as the
# ctle bench's post script (benches/ctle_post.py, noise_rms_mv) integrates its own. Without
# KLU: KLU breaks .noise in this ngspice (benches/ctle.sp); the part refuses a header that
# sets it (ctle_stage). The ctle bench's deck differs in the slicers' inn (the ladder's three
# thresholds behind 1 kohm and 500 fF there, one 0.15 V here), its clocks (low behind 100 ohm in
# both at the .noise's operating point) and its 1 pS shunts (1e-16 A/rtHz); at code 1 this part
# gave 10.357 / 9.717 / 12.570 mV rms at tt / ss / ff against the bench's 10.36 / 9.72 / 12.57
# (runs NM10 .. NM12 of docs/runs.md, "The model with the equaliser's noise (2026-12-20)").
# Cost: the .noise and its operating point (6 iterations from the transient's solution) about
# 0.05 CPU-s a code (that section: run NM7's code-1 deck with and without its noise lines).
CTLE_NOISE_PAD_V = 0.15       # V at the pad: the ctle bench's pad_level (the pad's mid-level)
CTLE_NOISE_SWEEP = ("dec", 20, 10e6, 40e9)   # the .noise sweep (the ctle bench's): 73 points
CTLE_NOISE_BAND_HZ = (10e6, 35e9)            # the band integrated: 10 MHz .. the slicers' noise
                              # bandwidth, 1/(2 x 14.1 ps) (benches/ctle_post.py NOISE_BAND_HZ)
CTLE_NOISE_VECTOR = "onoise_spectrum"


def ctle_sweep_points(sweep=CTLE_SWEEP_V):
    start, stop, step = sweep
    return int(round((stop - start) / step)) + 1


def ctle_deck(folder, header, netlist, vdd, name="ctle_char", code=None, nodes=None, homotopy=False):
    """The CTLE's deck (see the part's comment): at each peaking code in turn, its pins' sources
    (_rx_end's, behind CLOCK_R) set to the code's bits, the DC sweep (the full one at the reset
    code, the check sweep at the others) and the transient. Returns (deck, {code: data file},
    vectors, tstop, points, check points). CharacteriseError when the cell has no peaking pins
    pk0, pk1.

    code: that code alone (deck NAME_kCODE.sp, data NAME_kCODE.txt), with `nodes` ({node: V},
    the code's operating point from ctle_code_nodes) as nodesets over _rx_end_nodes' own.
    homotopy: the deck of ctle_code_nodes instead (name NAME): the pins' sources step through
    CTLE_HOMOTOPY in one coarse transient from the reset code's operating point, every vector
    written to NAME.raw (ASCII) and v(slin) to NAME.txt (the end time reached); returns (deck,
    raw file, data file, tstop, None, None)."""
    ports = [p.lower() for p in netlist_ports(netlist, "ctle")]
    if not all(p in ports for p in ("pk0", "pk1")):
        raise CharacteriseError("ctle: the cell has no peaking pins pk0, pk1: the parameter file needs the "
                                "stage at each peaking code")
    out = _deck_head("receive CTLE: static transfer and step at each peaking code", header, netlist)
    out += ["* the line's 50 ohm into the DRAM pad and its 200 fF; then the DRAM end as rx has it",
            f"Vs_pad s_pad 0 DC {CTLE_LOW_V:g} AC 1 PWL(0 {CTLE_LOW_V:g} {CTLE_T_RISE * 1e12:g}p {CTLE_LOW_V:g} "
            f"{(CTLE_T_RISE + EDGE) * 1e12:g}p {CTLE_HIGH_V:g} {CTLE_T_FALL * 1e12:g}p {CTLE_HIGH_V:g} "
            f"{(CTLE_T_FALL + EDGE) * 1e12:g}p {CTLE_LOW_V:g})",
            "Rs_pad s_pad pad 50", "Cpad pad 0 {200f*cap_scale}"]
    _rx_end(out, netlist, pad="pad")
    out += _nodeset_lines({**_rx_end_nodes(vdd), **(nodes or {})})
    if homotopy:
        # the source held at CTLE_LOW_V; the pins' sources step code to code, one bit at a time
        for k, port in enumerate(("pk0", "pk1")):
            pts = [(0.0, vdd * codes.peaking_bits(CTLE_HOMOTOPY[0][0])[k])]
            for c, t in CTLE_HOMOTOPY[1:]:
                pts += [(t - EDGE / 2, pts[-1][1]), (t + EDGE / 2, vdd * codes.peaking_bits(c)[k])]
            line = f"V{port} s_{port} 0 "
            out = [(line + st.pwl_text(pts)) if o.startswith(line) else o for o in out]
        out = [f"Vs_pad s_pad 0 DC {CTLE_LOW_V:g}" if o.startswith("Vs_pad ") else o for o in out]
        tstop = CTLE_HOMOTOPY_STOP
        raw, data = folder / f"{name}.raw", folder / f"{name}.txt"
        out += [".control", f"tran 1p {tstop * 1e12:g}p 0 {CTLE_HOMOTOPY_TSTEP * 1e12:g}p",
                "rusage tranpoints traniter totiter trantime", "set filetype=ascii", f"write {raw.name}",
                f"wrdata {data.name} v(slin)", ".endc", ".end"]
        deck = folder / f"{name}.sp"
        deck.write_text("\n".join(out) + "\n")
        return deck, raw, data, tstop, None, None
    points, checks = ctle_sweep_points(), ctle_sweep_points(CTLE_CHECK_V)
    vectors = ["v(pad)", "v(slin)"]
    # the source's EMF a volt at the pad, for the operating points at the pad's 150 mV (the
    # staircases' and the noise's) at the corner's res_scale
    out += [".csparam ctle_src_per_pad={1+1/res_scale}", ".control",
            f"let ctle_e_ref = {cm.HELD_REF_V:g}*ctle_src_per_pad"]
    step_pwl = (f"[ 0 {CTLE_LOW_V:g} {CTLE_T_RISE * 1e12:g}p {CTLE_LOW_V:g} {(CTLE_T_RISE + EDGE) * 1e12:g}p "
                f"{CTLE_HIGH_V:g} {CTLE_T_FALL * 1e12:g}p {CTLE_HIGH_V:g} {(CTLE_T_FALL + EDGE) * 1e12:g}p {CTLE_LOW_V:g} ]")
    data = {}
    for k in (range(CTLE_PEAKING_CODES) if code is None else [code]):
        bits = codes.peaking_bits(k)
        full = k == CTLE_PEAKING_RESET
        held = folder / held_name(name, k)
        points_k, ends = held_staircase(full)
        pwl = " ".join(("0" if x == 0 else f"{x * 1e12:.6g}p") + " " + ("$&ctle_e_ref" if i < 2 else f"{v:g}")
                       for i, (x, v) in enumerate(points_k))
        out += [f"* peaking code {k}: pk0 {bits[0]}, pk1 {bits[1]}",
                f"alter vpk0 dc = {vdd * bits[0]:g}", f"alter vpk1 dc = {vdd * bits[1]:g}",
                f"* its {'static curve' if full else 'check'}: the held levels of {len(ends)} EMFs from the pad's "
                f"{cm.HELD_REF_V * 1e3:g} mV",
                # the source's DC value at the staircase's start too, so that the operating point
                # is there whichever of the two ngspice takes (it notes "dc value used for op
                # instead of transient time=0 value" where they differ)
                "alter vs_pad dc = ctle_e_ref", f"alter @vs_pad[pwl] = [ {pwl} ]",
                f"tran 1p {ends[-1] * 1e12:.6g}p 0 {CTLE_HELD_TSTEP * 1e12:g}p",
                "rusage tranpoints traniter totiter trantime",
                "set wr_vecnames", f"wrdata {held.name} " + " ".join(vectors),
                "* its step", f"alter vs_pad dc = {CTLE_LOW_V:g}", f"alter @vs_pad[pwl] = {step_pwl}"]
        data[k] = folder / f"{name}_k{k}.txt"
        out += [f"tran 1p {CTLE_STOP * 1e12:g}p 0 {CTLE_TSTEP * 1e12:g}p", "rusage tranpoints traniter totiter trantime",
                "set wr_vecnames", f"wrdata {data[k].name} " + " ".join(vectors)]
        out += noise_lines(folder / noise_name(name, k))
    out += [".endc", ".end"]
    deck = folder / (f"{name}.sp" if code is None else f"{name}_k{code}.sp")
    deck.write_text("\n".join(out) + "\n")
    return deck, data, vectors, CTLE_STOP, points, checks


def held_name(name, code):
    """The data file of a code's held levels in the deck NAME (NAME_held_kCODE.txt)."""
    return f"{name}_held_k{code}.txt"


def held_staircase(full):
    """(points, ends) of a code's staircase (ebbquad.ctle_measure.staircase) over the source's EMFs
    of CTLE_SWEEP_V (full, the reset code's static curve) or CTLE_CHECK_V (a check); the start's
    value is the pad's 150 mV, which the deck writes as an EMF at the corner's res_scale."""
    start, stop, step = CTLE_SWEEP_V if full else CTLE_CHECK_V
    n = ctle_sweep_points(CTLE_SWEEP_V if full else CTLE_CHECK_V)
    emfs = [round(start + step * i, 9) for i in range(n)]
    return cm.staircase(emfs, CTLE_HELD_S, CTLE_HELD_EDGE_S, first_hold_s=CTLE_HELD_FIRST_S, start=cm.HELD_REF_V)


def held_curve(path, full, what="ctle"):
    """(in_v, out_v): a code's held levels (ebbquad.ctle_measure.held_levels) from its staircase's
    data file; CharacteriseError on a missing, short or garbled file or a hold not settled."""
    _, ends = held_staircase(full)
    try:
        t, w = spicerun.read_wrdata(path, ["v(pad)", "v(slin)"])
        return cm.held_levels(t, w["v(pad)"], w["v(slin)"], ends)
    except (cm.CtleMeasureError, spicerun.SpiceError) as error:
        raise CharacteriseError(f"{what}: the held levels: {error}") from None


def _beside(data, namer, code):
    """The file that a code's deck writes beside its transient's data file `data` (NAME_kCODE.txt):
    namer(NAME, code) in the same folder (held_name, noise_name)."""
    data = Path(data)
    return data.parent / namer(data.stem.rsplit("_k", 1)[0], code)


def noise_name(name, code):
    """The data file of a code's output noise in the deck NAME (NAME_noise_kCODE.txt)."""
    return f"{name}_noise_k{code}.txt"


def noise_lines(data):
    """The control lines of one code's output noise (see CTLE_NOISE_PAD_V): the source's DC at
    the pad's CTLE_NOISE_PAD_V, a .noise of v(slin) against Vs_pad over CTLE_NOISE_SWEEP, its
    spectrum written to `data` (onoise_spectrum, of the plot before the integrated totals), the
    source's DC back at CTLE_LOW_V for whatever follows."""
    kind, per, start, stop = CTLE_NOISE_SWEEP
    return [f"* the output noise about the pad at {CTLE_NOISE_PAD_V * 1e3:g} mV, every source of the deck (no KLU)",
            f"let ctle_src_dc = {CTLE_NOISE_PAD_V:g}*ctle_src_per_pad", "alter vs_pad dc = ctle_src_dc",
            f"noise v(slin) vs_pad {kind} {per} {start:g} {stop:g}",
            "* the noise leaves its integrated totals current; the plot before them holds the spectrum",
            "setplot previous", "set wr_vecnames", f"wrdata {Path(data).name} {CTLE_NOISE_VECTOR}",
            f"alter vs_pad dc = {CTLE_LOW_V:g}"]


def _refuse_klu(header):
    """CharacteriseError when the header sets KLU (`.options klu`): KLU breaks .noise here."""
    try:
        text = Path(header).read_text(errors="replace")
    except OSError as error:
        raise CharacteriseError(f"ctle: can't read the header {header}: {error}") from None
    if re.search(r"^\s*\.options?\b[^\n]*\bklu\b", text, re.IGNORECASE | re.MULTILINE):
        raise CharacteriseError(f"ctle: the header {header} sets KLU, which breaks the ctle's .noise")


def ctle_noise(path, what="ctle", band=CTLE_NOISE_BAND_HZ):
    """(the output noise's rms (V) over `band` (Hz), the sweep's points) from a code's noise file
    (noise_lines; frequency and onoise_spectrum, V/sqrt(Hz)), integrated as the ctle bench's
    post script does (ebbquad.ctle_measure.noise_rms: the trapezoid of the density squared
    over frequency). Raises CharacteriseError on a file missing, empty or garbled (no spectrum
    written), a density that is negative or not finite, a sweep that does not hold the band, or
    a total that is not finite and positive. what: the name that its errors start with."""
    from ebbquad import ctle_measure as cm
    try:
        f, found = cm.read_table(path, [CTLE_NOISE_VECTOR], "frequency")
        total = cm.noise_rms(f, found[CTLE_NOISE_VECTOR], *band)
    except cm.CtleMeasureError as error:
        raise CharacteriseError(f"{what}: the .noise wrote no usable spectrum: {error}") from None
    if not (np.isfinite(total) and total > 0):
        raise CharacteriseError(f"{what}: the output noise over {band[0]:g} .. {band[1]:g} Hz is {total!r} V rms, "
                                "not a finite positive total")
    return float(total), int(f.size)


def read_ascii_raw(path):
    """(names, values[point, vector]) of an ngspice ASCII raw file (`set filetype=ascii`,
    `write`): names as written (v(x), i(v1)). Raises CharacteriseError on a file that is missing,
    has no Variables or Values section, or whose values are not its points times its vectors."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CharacteriseError(f"{path}: can't read: {error}") from None
    head, sep, body = text.partition("\nValues:\n")
    m_vars = re.search(r"^No\. Variables:\s*(\d+)", head, re.MULTILINE)
    m_pts = re.search(r"^No\. Points:\s*(\d+)", head, re.MULTILINE)
    if not sep or not m_vars or not m_pts or "\nVariables:\n" not in head:
        raise CharacteriseError(f"{path}: not an ASCII raw file (no Variables, Points or Values)")
    nvar, npts = int(m_vars.group(1)), int(m_pts.group(1))
    names = [line.split()[1] for line in head.split("\nVariables:\n", 1)[1].splitlines() if line.strip()]
    if len(names) != nvar:
        raise CharacteriseError(f"{path}: {len(names)} variables listed, not {nvar}")
    words = body.split()
    if len(words) != npts * (nvar + 1):
        raise CharacteriseError(f"{path}: {len(words)} values where {npts} points of {nvar} vectors need "
                                f"{npts * (nvar + 1)}")
    try:
        values = np.array(words, dtype=float).reshape(npts, nvar + 1)
    except ValueError:
        raise CharacteriseError(f"{path}: a value is not a number") from None
    if not np.array_equal(values[:, 0], np.arange(npts)) or not np.all(np.isfinite(values)):
        raise CharacteriseError(f"{path}: garbled points")
    return names, values[:, 1:]


def homotopy_nodes(names, values, vdd):
    """{code: {node: V}} from the homotopy run's raw data (read_ascii_raw; the first vector the
    time): each node voltage (v(NODE), NODE without '#': no inner device nodes) at the end of
    each code's hold of CTLE_HOMOTOPY (CTLE_HOMOTOPY_READ before the next change, or the stop).
    Raises CharacteriseError without a time vector or a value outside -0.1 .. vdd + 0.1 V."""
    if not names or names[0].lower() != "time":
        raise CharacteriseError("ctle: the homotopy run's raw file has no time vector first")
    t = values[:, 0]
    ends = [t_next for _, t_next in CTLE_HOMOTOPY[1:]] + [CTLE_HOMOTOPY_STOP + CTLE_HOMOTOPY_READ]
    out = {}
    for (code, _), end in zip(CTLE_HOMOTOPY, ends):
        at = end - CTLE_HOMOTOPY_READ
        if at > t[-1] * (1 + 1e-9):
            raise CharacteriseError(f"ctle: the homotopy run ends before the hold of code {code}")
        nodes = {}
        for j, name in enumerate(names[1:], 1):
            m = re.fullmatch(r"v\(([^)#]+)\)", name.lower())
            if m:
                nodes[m.group(1)] = float(np.interp(at, t, values[:, j]))
        bad = [n for n, v in nodes.items() if not -0.1 <= v <= vdd + 0.1]
        if bad:
            raise CharacteriseError(f"ctle: the homotopy run puts {bad[0]} at {nodes[bad[0]]:.4g} V (code {code}), "
                                    "outside the supplies")
        out[code] = nodes
    if sorted(out) != list(range(CTLE_PEAKING_CODES)):
        raise CharacteriseError("ctle: the homotopy does not visit every peaking code")
    return out


def ctle_code_nodes(folder, header, netlist, vdd, name="ctle_codes"):
    """{code: {node: V}}: each peaking code's operating point (to within a few mV), for the
    nodesets of its own deck (ctle_deck(code=...)): one transient that starts from the reset
    code's operating point (the one op from ngspice's cold start of the part) and steps the code
    pins through CTLE_HOMOTOPY (homotopy_nodes)."""
    deck, raw, data, tstop, _, _ = ctle_deck(folder, header, netlist, vdd, name=name, homotopy=True)
    _run(deck, tstop, folder, name)
    return homotopy_nodes(*read_ascii_raw(raw), vdd)


def ctle_curve(in_v, out_v, code=None):
    """(in_v, out_v): the static curve from the held levels of the reset code's staircase
    (held_curve). Raises CharacteriseError when the pad does not rise with the source or the
    curve does not cover CTLE_CURVE_SPAN_V."""
    in_v, out_v = np.asarray(in_v, float), np.asarray(out_v, float)
    what = "ctle" if code is None else f"ctle: code {code}"
    if np.any(np.diff(in_v) <= 0):
        raise CharacteriseError(f"{what}: the pad does not rise with the source over the staircase")
    low, high = CTLE_CURVE_SPAN_V
    if in_v[0] > low or in_v[-1] < high:
        raise CharacteriseError(f"{what}: the sweep spans the pad over {in_v[0] * 1e3:.1f} .. {in_v[-1] * 1e3:.1f} mV, "
                                f"not {low * 1e3:g} .. {high * 1e3:g} mV")
    return in_v, out_v


def fit_stage_step(windows, n, smooth=CTLE_SMOOTH):
    """The step s (n samples) of one linear stage from its input and output over one or more
    windows [(x, y)], each normalised 0 -> 1 and on one uniform grid: least squares of every
    window's y = stage_matrix(x, n) s together, plus (smooth * max |dx|)^2 times the sum of s's
    squared second differences (the deconvolution of the input's finite edge needs it: without
    it, noise above the edge's bandwidth grows without bound)."""
    from scipy import sparse
    if not windows:
        raise CharacteriseError("stage fit: no window to fit")
    blocks, ys, step = [], [], 0.0
    for x, y in windows:
        x, y = np.asarray(x, float), np.asarray(y, float)
        if x.ndim != 1 or y.shape != x.shape or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
            raise CharacteriseError("stage fit: x and y must be finite and of one length")
        blocks.append(stage_matrix_dense(x, n))
        ys.append(y)
        step = max(step, float(np.max(np.abs(np.diff(np.concatenate(([0.0], x)))))))
    # the normal equations in dense arithmetic: the stage matrices are banded over most of
    # their width (the input's edge spreads over the whole window), where sparse products cost
    # about 5 s a code at tt against a few hundredths of a second dense (the same solution
    # within rounding)
    a = np.vstack(blocks)
    weight = smooth * step
    d2 = sparse.diags([np.ones(n - 2), -2 * np.ones(n - 2), np.ones(n - 2)], [0, 1, 2], shape=(n - 2, n)).toarray()
    with _OneBlasThread():
        lhs = a.T @ a + weight ** 2 * (d2.T @ d2)
        return np.linalg.solve(lhs, a.T @ np.concatenate(ys))


CTLE_PEAKING_CODES = codes.PEAKING_CODES   # the parameter file's entries: peaking codes 0..3
CTLE_PEAKING_RESET = codes.PEAKING_RESET


def ctle_stage(folder, header, netlist, vdd):
    """{'codes': [one entry a peaking code 0..3]} and figures: the parameter file's ctle section.

    One deck (ctle_deck) holds each code's staircase and transient. The code switches only shares
    of the degeneration's capacitance, which carry no DC current: the static curve is measured in
    full at the reset code, and each other code's check staircase (CTLE_CHECK_V) must lie on it within
    CTLE_CODE_DC_TOL (ctle_kK_dc_vs_reset_mv, the largest difference; CharacteriseError beyond),
    so every entry holds the reset code's curve. Each code's step is fitted from its own
    transient (ctle_code_stage); its figures are named ctle_kK_* for code K. Each code's output
    noise (ctle_noise, ctle_kK_noise_mv) comes from a .noise in its own deck (noise_lines), so
    a header that sets KLU is refused first (_refuse_klu)."""
    _refuse_klu(header)
    if CTLE_NODESETS:
        nodes = ctle_code_nodes(folder, header, netlist, vdd)
        data, logs = {}, []
        for code in range(CTLE_PEAKING_CODES):
            deck, d, vectors, tstop, points, checks = ctle_deck(folder, header, netlist, vdd, code=code,
                                                                nodes=nodes[code])
            logs.append(_run(deck, tstop, folder, deck.stem))
            data.update(d)
        log = "\n".join(logs)
    else:
        deck, data, vectors, tstop, points, checks = ctle_deck(folder, header, netlist, vdd)
        log = _run(deck, tstop, folder, deck.stem)
    reset = CTLE_PEAKING_RESET
    others = [k for k in range(CTLE_PEAKING_CODES) if k != reset]
    curve = ctle_curve(*held_curve(_beside(data[reset], held_name, reset), True, f"ctle: code {reset}"), reset)
    fig = {}
    for k in others:
        v = np.column_stack(held_curve(_beside(data[k], held_name, k), False, f"ctle: code {k}"))
        inside = (v[:, 0] >= curve[0][0]) & (v[:, 0] <= curve[0][-1])
        if not inside.all():
            raise CharacteriseError(f"ctle: code {k}: the check sweep's pad leaves the reset code's curve")
        worst = float(np.max(np.abs(v[:, 1] - np.interp(v[:, 0], *curve))))
        fig[f"ctle_k{k}_dc_vs_reset_mv"] = worst * 1e3
        if worst > CTLE_CODE_DC_TOL:
            raise CharacteriseError(f"ctle: code {k}: its static curve lies {worst * 1e3:.3f} mV from the reset "
                                    f"code's, more than {CTLE_CODE_DC_TOL * 1e3:g} mV: a code that moves the DC "
                                    "transfer needs its own full sweep")
    entries = []
    for code in range(CTLE_PEAKING_CODES):
        t, w = spicerun.read_wrdata(data[code], vectors)
        entry, figs = ctle_code_stage(curve, t, w["v(pad)"], w["v(slin)"], f"ctle: code {code}")
        # the output noise at this code (noise_lines, in the code's deck after its transient)
        rms, _ = ctle_noise(_beside(data[code], noise_name, code), f"ctle: code {code}")
        entry["noise"] = {"v_rms": rms, "band_hz": list(CTLE_NOISE_BAND_HZ), "pad_v": CTLE_NOISE_PAD_V}
        figs["ctle_noise_mv"] = rms * 1e3
        entries.append(dict(entry, code=code))
        fig.update({f"ctle_k{code}_{name[5:]}": value for name, value in figs.items()})
    # ---- the level steps (model/ctle_levels.py): each code's steps at a low and a high pad
    # level beside this part's own, in the parameter file's ctle.codes[i].levels ----
    from model import ctle_levels
    levels, level_figs = ctle_levels.level_stage(folder, header, netlist, vdd, nodes if CTLE_NODESETS else {},
                                                 curve, entries, run=_run)
    for entry in entries:
        entry["levels"] = levels[entry["code"]]
    fig.update(level_figs)
    # ---- end of the level steps ----
    return {"codes": entries}, fig


def ctle_code_stage(curve, t, pad, slin, what="ctle"):
    """{'in_v', 'out_v', 'dt_s', 't0_s', 'step', 'step_from_v', 'step_to_v'} and figures (named
    ctle_*): one code's static curve (in_v, out_v: ctle_curve) and normalised step, fitted from
    its transient (t, v(pad), v(slin)); one entry of the parameter file's ctle section. what:
    the name that its errors start with."""
    in_v, out_v = curve
    fig = {}
    before = t < CTLE_T_RISE
    for name, v in (("pad", pad), ("slin", slin)):
        drift = float(np.ptp(v[before]))
        fig[f"ctle_rest_{name}_mv"] = drift * 1e3
        if drift > CTLE_REST_TOL:
            raise CharacteriseError(f"{what}: {name} moved {drift * 1e3:.3f} mV before the step: not at rest")
    low, high = (float(np.interp(x, t, pad)) for x in (CTLE_T_RISE, CTLE_T_FALL))
    f_low, f_high = (float(np.interp(v, in_v, out_v)) for v in (low, high))
    if abs(f_high - f_low) < 1e-3:
        raise CharacteriseError(f"{what}: the static curve moves {(f_high - f_low) * 1e3:.3f} mV between the "
                                "step's levels")
    fig["ctle_step_from_mv"], fig["ctle_step_to_mv"] = low * 1e3, high * 1e3
    fig["ctle_dc_offset_mv"] = (float(np.interp(CTLE_T_RISE, t, slin)) - f_low) * 1e3   # the run against the sweep
    count = int(round((CTLE_T_FALL - CTLE_T_RISE) / CTLE_DT))
    n = count - int(round(CTLE_HOLD / CTLE_DT))
    windows, scales = [], []
    for edge, t_edge, a, b in (("rise", CTLE_T_RISE, low, high), ("fall", CTLE_T_FALL, high, low)):
        grid = t_edge - CTLE_PRE + CTLE_DT * np.arange(count)
        if grid[-1] > t[-1]:
            raise CharacteriseError(f"{what}: the run ends before the {edge}'s window")
        start = float(np.interp(t_edge, t, slin))
        fa, fb = (float(np.interp(v, in_v, out_v)) for v in (a, b))
        windows.append(((np.interp(grid, t, pad) - a) / (b - a), (np.interp(grid, t, slin) - start) / (fb - fa)))
        scales.append(abs(fb - fa))
    s = fit_stage_step(windows, n)
    residuals = []
    for edge, (x, y), scale in zip(("rise", "fall"), windows, scales):
        r = (stage_matrix_dense(x, n) @ s - y) * scale
        fig[f"ctle_fit_{edge}_max_mv"] = float(np.max(np.abs(r))) * 1e3
        residuals.append(r)
    fig["ctle_fit_rms_mv"] = float(np.sqrt(np.mean(np.concatenate(residuals) ** 2))) * 1e3
    fig["ctle_step_end"] = float(s[-1])
    if abs(s[-1] - 1) > CTLE_END_TOL:
        raise CharacteriseError(f"{what}: the fitted step ends at {s[-1]:.4f}, more than {CTLE_END_TOL:g} from 1: "
                                "the stage has not settled in the run, or its step disagrees with its DC sweep")
    k = int(np.argmax(s))
    fig["ctle_step_peak"] = float(s[k])
    fig["ctle_step_peak_ps"] = k * CTLE_DT * 1e12
    above = np.flatnonzero(s >= 0.5)
    if above.size == 0 or above[0] == 0:
        raise CharacteriseError(f"{what}: the fitted step does not rise through 0.5 from below")
    j = int(above[0])
    fig["ctle_step_t50_ps"] = (j - 1 + (0.5 - s[j - 1]) / (s[j] - s[j - 1])) * CTLE_DT * 1e12
    fig["ctle_gain_v_per_v"] = (f_high - f_low) / (high - low)
    for name, v in (("0", 0.0), ("300", 0.3)):
        fig[f"ctle_out_at_pad_{name}mv_mv"] = float(np.interp(v, in_v, out_v)) * 1e3
    return {"in_v": in_v, "out_v": out_v, "dt_s": CTLE_DT, "t0_s": 0.0, "step": s,
            "step_from_v": low, "step_to_v": high}, fig
