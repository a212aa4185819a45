"""Part 2 of the characterisation for the model (model/characterise/): the transmit path's
step, the parameter file's "step" entry; the crosstalk part uses its sampling (STEP_DT,
STEP_TSTEP) and normalised_step.

  step    the transmit path of analog/tx.sp (mux4, s2d, pre-drivers, driver, the stimulus of
          benches/driver.sp) stepping full scale (symbol 0 to 3, de-emphasis 0, the level codes
          of NOMINAL_CODES) into the channel, the 50 ohm end and six slicer inputs, from
          the DC path's operating point (.ic), normalised 0 -> 1 at each pad by the DC table's
          levels; after STEP_SPLICE the channel's own linear tail (channel/rlgc.py) to
          STEP_LENGTH.

Cost at tt: 56.5 CPU-s, of which the transient 55.9 (1,997 time points at 2 ps), against 53.6
and 51.8 for the code before, side by side at one load (run CC21 of docs/runs.md, "Cheaper
characterisation": the transient is the same deck, its CPU the load's). The channel's linear
step now takes one inverse FFT a pad on a 1 ps grid (fourier_series: 0.6 CPU-s of Python
against 1.8, equal within 3e-15). A larger step, a shorter idle or an earlier splice each moved
the samples by more than the training bears (STEP_TSTEP, STEP_IDLE_UI, STEP_SPLICE).
"""

import math
import sys

import numpy as np

from ebbquad import codes, spicerun, stimulus as st

from .common import (
    CK_PERIOD, CLOCK_R, CharacteriseError, EDGE, OPS_DONE, ROOT, UI, _deck_head, _echo_values,
    _nodeset_lines, _run, parse_tagged, tap_bits)
from .tx import dc_copy_nodes, predict_levels, tx_path_nodes, tx_table_deck
from .rx_end import _rx_end, _rx_end_nodes


# ------------------------------------------------------------------------------ part 2: step

STEP_IDLE_UI = 8              # symbol 0 after the operating point before the step: the clocks
                              # start and the serialiser's nodes settle; the tail bias is at DC
                              # from the start (the driver bench's 36 UI were for a ramped start).
                              # With 6 or 4 UI the driver pad after the step sat 3.3 or 9.0 mV
                              # lower (up to 0.011 and 0.030 of the step), the gap decaying over
                              # the next 0.5 ns (run CC5): the start is not settled after 4 UI,
                              # and 8 UI may still hold a part of that (not measured)
STEP_SPLICE = 2.5e-9          # s after the stepped symbol's window: the transistor run's samples;
                              # a splice at 2.0 ns moved the normalised steps by at most 0.0003 at
                              # tt, 0.0010 at ss and 0.0002 at ff, and that alone turned lane 6's
                              # trained codes at tt (runs CC6 to CC8 of docs/runs.md, "Cheaper
                              # characterisation"); at 1.75 ns by at most 0.0006 at tt and 0.0020
                              # at ss (C3K16), 1.5 ns by 0.0039 at ss, 1.25 ns by 0.019
STEP_LENGTH = 12e-9           # s: the step's samples end here; from STEP_SPLICE on they follow
                              # the channel's own linear tail (channel/rlgc.py), scaled to meet
                              # the transistor run there and the DC table's level at the end
STEP_DT = 2e-12               # s between samples of the step and the crosstalk
STEP_TSTEP = 2e-12            # largest transient step (benches/driver.sp stepped at 2 ps when this part
                              # was written; it now steps at 4 ps, where its figures, levels after a
                              # UI or more, hold within 0.001 dB). The step's edge does not: at 3 ps
                              # the normalised step moved by up to 0.011 at tt, at 4 ps by 0.018,
                              # the DRAM pad's start 4 and 6 ps earlier (run CC4)
STEP_PRE = 0.002              # a step's samples start where it first leaves 0 by this share
POWER_UP = 200e-12            # s, supplies ramp from 0 V (uic start)


STEP_T_OFFSET = 62.5e-12      # s: the step deck's t = 0 is this long before the lane frame's 0,
                              # in the middle of window 3 (ck180 and ck270 high): every mux4 has
                              # one branch driving its inner node at the operating point (with all
                              # clocks low the post rails' muxes left theirs floating)


def stream_sources(levels, vdd, t_offset=0.0):
    """{port: PWL text} of the sixteen 2 GBd streams of analog/tx.sp for a symbol sequence
    (symbol k leaves the serialiser in [k*UI, (k+1)*UI) of the lane frame, t_offset later in the
    deck; post rails inverted and one UI late), 0 .. vdd."""
    return {port: st.pwl_text([(t, b * vdd) for t, b in pts])
            for port, pts in st.mux_stream_points(levels, t_offset).items()}


def clock_source(phase, period, t_offset=0.0):
    """PULSE text of a 0..vdd clock, 50 % duty, 25 ps edges, rising through 50 % at phase mod
    period of the lane frame (t_offset later in the deck), whose value at t = 0 is the periodic
    waveform's: it starts high when the clock is high at t = 0. Raises CharacteriseError when
    t = 0 falls on an edge."""
    x = (-(phase + t_offset)) % period              # time since the last rising 50 % point
    if EDGE / 2 <= x <= period / 2 - EDGE / 2:      # high at t = 0
        td = (period / 2 - EDGE / 2 - x) % period
        return (f"PULSE({{vdd}} 0 {td * 1e12:.4f}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p "
                f"{(period / 2 - EDGE) * 1e12:.4f}p {period * 1e12:g}p)")
    if period / 2 + EDGE / 2 <= x <= period - EDGE / 2:
        td = (period - EDGE / 2 - x) % period
        return (f"PULSE(0 {{vdd}} {td * 1e12:.4f}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p "
                f"{(period / 2 - EDGE) * 1e12:.4f}p {period * 1e12:g}p)")
    raise CharacteriseError(f"clock of phase {phase * 1e12:g} ps: t = 0 falls on one of its edges")


def step_deck(folder, header, netlist, vdd, c, cal, start="ic", name="tx_step", levels_at_rest=None):
    """The transmit path of analog/tx.sp stepping from symbol 0 to 3 at de-emphasis 0 and the
    level codes c['msb'], c['lsb'] into the channel and the DRAM end (the neighbour quiet), the
    stimulus of benches/driver.sp (clocks behind 100 ohm, streams through kit cells) in the lane's
    time frame, STEP_T_OFFSET later. Returns (deck, data, vectors, tstop, t_step): t_step the
    stepped symbol's window opening in the deck (s).

    start 'ic' (the characterisation's): the transient starts (uic) from the node voltages that
    predict_levels gives for symbol 0 after 0 with the supplies at vdd, the serialisers', s2d's
    and slicers' nets at their static levels; the rest of the circuit (the channel, the devices'
    inner nodes) from 0 V, which at symbol 0 is where it sits. STEP_IDLE_UI of symbol 0 follow,
    and the pads must sit within 0.2 % of the swing of the DC table's levels before the step.
    'op': the same values as nodesets for the operating point, which failed at tt (gmin stepping
    and source stepping failed, or source stepping took a minute; docs/failures.md).
    'uic': from 0 V with the supplies ramped over POWER_UP, as benches/driver.sp started before
    it began from a transient operating point (the tail bias then needed that bench's 36 UI to
    settle, which STEP_IDLE_UI does not give)."""
    levels = np.concatenate((np.zeros(STEP_IDLE_UI, dtype=np.int8),
                             np.full(int(np.ceil(STEP_SPLICE / UI)) + 4, 3, dtype=np.int8)))
    levels = levels[: 4 * (len(levels) // 4)]
    t_step = STEP_IDLE_UI * UI + STEP_T_OFFSET
    tstop = t_step + STEP_SPLICE
    out = _deck_head("transmit path step", header, netlist, ["analog/tx.sp", "channel/channel.sp"])
    supplies = ["vdd_ser", "vdd_drv", "vdd_bench"]
    for sup in supplies:
        out.append(f"V{sup} {sup} 0 " + ("{vdd}" if start in ("op", "ic") else f"PWL(0 0 {POWER_UP * 1e12:g}p {{vdd}})"))
    for p, text in stream_sources(levels, vdd, STEP_T_OFFSET).items():
        out.append(f"Vs_{p} s_{p} 0 {text}")
        out.append(f"Rs_{p} s_{p} a_{p} {CLOCK_R:g}")
        out.append(f"Xbuf_{p} 0 vdd_bench a_{p} {p} BUFx4_ASAP7_75t_R")
    for k, ck in enumerate(("ck0", "ck90", "ck180", "ck270")):
        out.append(f"Vs_{ck} s_{ck} 0 {clock_source(k * UI, CK_PERIOD, STEP_T_OFFSET)}")
        out.append(f"Rs_{ck} s_{ck} {ck} {CLOCK_R:g}")
    lm = ["vdd_drv" if b else "0" for b in codes.level_bits(c["msb"])]
    ll = ["vdd_drv" if b else "0" for b in codes.level_bits(c["lsb"])]
    d = ["0"] * 7
    out.append(f"Iiref vdd_drv iref {{{c['iref_a']:g}/res_scale}}")
    streams = " ".join(f"{r}{i}" for r in ("dm", "dl", "pm", "pl") for i in range(4))
    out.append(f"Xtx {streams} ck0 ck90 ck180 ck270 {' '.join(lm)} {' '.join(ll)} {' '.join(d)} iref "
               "pad_tx vdd_ser vdd_drv 0 tx")
    out += ["Xch pad_tx pad_rx na nb 0 channel",
            "* the neighbour DQ quiet: its source at 0 V behind 50 ohm, its far end 50 ohm",
            "Rna na 0 {50*res_scale}", "Rnb nb 0 {50*res_scale}"]
    _rx_end(out, netlist)
    if start in ("op", "ic"):
        rest = levels_at_rest or predict_levels(tap_bits(0, 0), 0, c["msb"], c["lsb"], cal)
        nodes = tx_path_nodes(rest)
        # the serialisers' and s2d's nets at symbol 0 (main rails 0, post rails 1), kit cells too
        for rail, bit in (("m", 0), ("l", 0)):
            for prefix, b in (("d", bit), ("p", 1 - bit)):
                for i in range(4):
                    nodes[f"{prefix}{rail}{i}"] = vdd * b
                    nodes[f"a_{prefix}{rail}{i}"] = vdd * b
                    nodes[f"xbuf_{prefix}{rail}{i}.n1"] = vdd * (1 - b)   # the kit cell's inner node
        for net, inst, bit in (("sm", "mm", 0), ("sl", "lm", 0), ("tm", "mp", 1), ("tl", "lp", 1)):
            nodes[f"xtx.{net}"] = vdd * bit
            nodes[f"xtx.xmux_{inst}.x"] = vdd * (1 - bit)
            for i in range(4):          # the stacks' inner nodes at their rails (no charge to share)
                for n in ("a", "b"):
                    nodes[f"xtx.xmux_{inst}.xn{i}{n}"] = 0.0
                    nodes[f"xtx.xmux_{inst}.xp{i}{n}"] = vdd
            for s2d in ((f"xs2d_{inst}_a", f"xs2d_{inst}_b") if inst in ("mm", "mp") else (f"xs2d_{inst}",)):
                nodes[f"xtx.{s2d}.a"] = vdd * (1 - bit)
                nodes[f"xtx.{s2d}.b"] = vdd * bit
        nodes.update(_rx_end_nodes(vdd))
        for sup in ("vdd_ser", "vdd_drv", "vdd_bench", "vdd_rx"):
            nodes[sup] = vdd
        lines = _nodeset_lines(nodes)
        out += lines if start == "op" else [line.replace(".nodeset", ".ic", 1) for line in lines]
    out.append(".options klu")
    vectors = ["v(pad_tx)", "v(pad_rx)"]
    out.append(".save " + " ".join(vectors))
    uic = " uic" if start in ("uic", "ic") else ""
    out += [".control", f"tran 1p {tstop * 1e12:.4f}p 0 {STEP_TSTEP * 1e12:g}p{uic}", "rusage tranpoints traniter totiter trantime",
            "set wr_vecnames", f"wrdata {name}.txt " + " ".join(vectors), ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(out) + "\n")
    return deck, folder / f"{name}.txt", vectors, tstop, t_step


def step_start(t, v, t_ref, v0, v1, dt=STEP_DT, pre=STEP_PRE):
    """The last multiple of dt (s after t_ref) before the step (v0 -> v1) first leaves v0 by
    `pre` of its swing after t_ref: where its samples start. Raises CharacteriseError when it
    never does."""
    t, v = _step_trace(t, v)
    if v1 == v0:
        raise CharacteriseError("step: equal levels before and after, nothing to normalise")
    g = (v - v0) / (v1 - v0)
    after = (t >= t_ref) & (np.abs(g) > pre)
    if not np.any(after):
        raise CharacteriseError("step: the response never leaves its first level")
    return dt * math.floor((t[np.flatnonzero(after)[0]] - t_ref) / dt + 1e-9)


def _step_trace(t, v):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise CharacteriseError("step: t must rise strictly and match v")
    if not np.all(np.isfinite(v)):
        raise CharacteriseError("step: a value that is not finite")
    return t, v


def normalised_step(t, v, t_ref, v0, v1, t0, stop, dt=STEP_DT):
    """A step response normalised 0 -> 1, (v - v0)/(v1 - v0), sampled at t_ref + t0 + n*dt for
    n = 0 .. while t0 + n*dt <= stop (s after t_ref). t, v: the waveform (s, V). Raises
    CharacteriseError when the data do not cover the span or the levels are equal."""
    t, v = _step_trace(t, v)
    if v1 == v0:
        raise CharacteriseError("step: equal levels before and after, nothing to normalise")
    n = int(math.floor((stop - t0) / dt + 1e-9)) + 1
    if n < 2:
        raise CharacteriseError("step: fewer than two samples in the span")
    grid = t_ref + t0 + dt * np.arange(n)
    if grid[0] < t[0] or grid[-1] > t[-1] * (1 + 1e-12):
        raise CharacteriseError(f"step: the samples {grid[0]:.6g} .. {grid[-1]:.6g} s lie outside the data "
                                f"{t[0]:.6g} .. {t[-1]:.6g} s")
    return (np.interp(grid, t, v) - v0) / (v1 - v0)


def channel_tail(t, res_scale, cap_scale, pads=("a", "b"), period=160e-9, f_max=40e9):
    """The channel's own step response at its two pads (channel/rlgc.py: the ladder's RLGC
    equations), a 1 V source behind the driver's 50 ohm back-termination at a, the DRAM end's
    50 ohm at b, the neighbour's ends in 50 ohm: {pad: response / its DC value} at times t (s)
    after the source's 25 ps edge starts."""
    sys.path.insert(0, str(ROOT / "channel"))
    import rlgc
    subckts, defaults = rlgc.read_channel()
    params = {**defaults, "cap_scale": cap_scale}
    r = 50.0 * res_scale
    freq = np.arange(0, f_max + 0.5 / period, 1 / period)
    v_left, v_right = rlgc.terminated(rlgc.abcd(subckts, "channel", freq, params), r, r)
    spectrum = rlgc.trapezoid_spectrum(freq, 1.0, 0.0, EDGE, period / 2) / period
    t = np.asarray(t, float)
    out = {}
    for pad, h in (("a", v_left[:, 0]), ("b", v_right[:, 0])):
        if pad not in pads:
            continue
        out[pad] = fourier_series(h * spectrum, period, t) / h[0].real   # the DC value of the response to 1 V
    return out


TAIL_GRID = 1e-12             # s: fourier_series takes an inverse FFT for times on this grid


def fourier_series(spec, period, t, grid=TAIL_GRID):
    """spec[0].real + 2 Re sum_k spec[k] exp(2j pi k t / period) (k = 1 .. len(spec) - 1) at times
    t (s): the real periodic signal whose one-sided Fourier coefficients spec are. Times that
    all lie on a grid of `grid` within [0, period), period a whole number of grid steps
    holding 2*len(spec) of them or more, take one inverse FFT of period/grid points (equal
    to the direct sum within about 1e-15 of the signal's scale, tests/test_characterise.py);
    others the direct sum in blocks of 512 coefficients. Raises CharacteriseError on a
    spectrum or times that are not finite."""
    spec = np.asarray(spec, complex)
    t = np.asarray(t, float)
    if spec.ndim != 1 or spec.size < 1 or not np.all(np.isfinite(spec)) or not np.all(np.isfinite(t)):
        raise CharacteriseError("fourier series: a spectrum or times that are not finite")
    points = int(round(period / grid))
    index = np.rint(t / grid)
    if (points >= 2 * spec.size and abs(points * grid - period) <= 1e-9 * period
            and t.size and np.all(np.abs(index * grid - t) <= 1e-6 * grid)
            and index.min() >= 0 and index.max() < points):
        full = np.zeros(points // 2 + 1, complex)
        full[: spec.size] = spec
        return points * np.fft.irfft(full, n=points)[index.astype(np.int64)]
    freq = np.arange(spec.size) * (1.0 / period)     # as channel_tail spaces them
    v = np.full(t.shape, spec[0].real)
    for start in range(1, spec.size, 512):
        chunk = slice(start, start + 512)
        v += 2 * (np.exp(2j * np.pi * np.outer(t, freq[chunk])) @ spec[chunk]).real
    return v


def splice_tail(g, i_splice, tail):
    """g (normalised step samples) up to index i_splice, then the tail's shape from there on,
    scaled so that it meets g at i_splice and ends where the tail does relative to 1:
    g[i] = g_s + (1 - g_s) * (tail[i] - tail_s) / (1 - tail_s) for i > i_splice (g_s = g[i_splice],
    tail_s = tail[i_splice]). tail: the samples of the linear tail on the same grid as the
    result (its length sets the result's). Raises CharacteriseError where 1 - tail_s is under 1e-6."""
    g = np.asarray(g, float)
    tail = np.asarray(tail, float)
    if not 0 <= i_splice < min(len(g), len(tail)):
        raise CharacteriseError("splice: the splice point lies outside the samples")
    g_s, t_s = g[i_splice], tail[i_splice]
    if abs(1 - t_s) < 1e-6:
        raise CharacteriseError("splice: the tail has already settled at the splice point")
    out = np.array(tail, dtype=float)
    out[: i_splice + 1] = g[: i_splice + 1]
    out[i_splice + 1:] = g_s + (1 - g_s) * (tail[i_splice + 1:] - t_s) / (1 - t_s)
    return out


def rest_levels(folder, header, netlist, vdd, c, cal):
    """{role: volts} of predict_levels at the step's start (symbol 0 after 0, de-emphasis 0, the
    hand-set level codes), from one op of the DC path: the exact values where the prediction
    is rough, among them the post taps' tails, which only leakage holds at de-emphasis 0 (at ss
    the predicted ones left the driver pad 1.2 mV off its level after the step deck's idle)."""
    bits = tap_bits(0, 0)
    levels = predict_levels(bits, 0, c["msb"], c["lsb"], cal)
    nodes = dc_copy_nodes(levels, "x")
    roles = list(levels)
    deck, keys, width = tx_table_deck(folder, header, netlist, vdd, 0, 0, 0, c["iref_a"], cal["r_chan"], cal,
                                      [(c["msb"], c["lsb"])], name="tx_rest")
    text = deck.read_text()
    names = [n for role in roles for n in [_role_node(role, "x")]]
    extra = []
    for i in range(0, len(names), 20):
        extra += _echo_values("rest", (i // 20,), [f"v({n})*1e6" for n in names[i:i + 20]])
    text = text.replace(f"echo {OPS_DONE}", "\n".join(extra) + f"\necho {OPS_DONE}")
    deck.write_text(text)
    log = _run(deck, None, folder, deck.stem)
    rows = parse_tagged(log, "rest", [(i,) for i in range((len(names) + 19) // 20)],
                        None)
    values = [v for i in range(len(rows)) for v in rows[(i,)]]
    if len(values) != len(roles):
        raise CharacteriseError("rest levels: a value missing from the log")
    return {role: v * 1e-6 for role, v in zip(roles, values)}


def _role_node(role, suffix):
    """The node of _path_copy(suffix) that carries a role of predict_levels (one node a role)."""
    nodes = dc_copy_nodes({role: 0.0}, suffix)
    return next(iter(nodes))


def tx_step(folder, header, netlist, vdd, c, cal, dc, start="ic"):
    """{'dt_s', 't0_s', 'rx', 'tx'} and figures: the normalised full-scale step at each pad.

    dc: the DC table (tx_table): its levels at (msb, lsb, de-emphasis 0) for symbol 0 after 0 and
    symbol 3 after 3 normalise the step, so that it settles to 1 where the table says. The
    transistor run's samples reach STEP_SPLICE; the rest to STEP_LENGTH follows channel_tail,
    timed by the DRAM pad's 50 % crossing (the linear network's against the run's).
    """
    rest = rest_levels(folder, header, netlist, vdd, c, cal)
    deck, data, vectors, tstop, t_step = step_deck(folder, header, netlist, vdd, c, cal, start,
                                                   levels_at_rest=rest)
    _run(deck, tstop, folder, deck.stem)
    t, w = spicerun.read_wrdata(data, vectors)
    return step_from_run(t, w, t_step, c, cal, dc)


def step_from_run(t, w, t_step, c, cal, dc, splice=STEP_SPLICE):
    """tx_step's result from the step deck's waveforms: t (s), w {'v(pad_tx)', 'v(pad_rx)': V},
    t_step the stepped symbol's window opening (s), c the codes, cal the calibration (its
    res_scale and cap_scale), dc the DC table; splice: where the run's samples end (s after
    t_step; the deck ran to it at least)."""
    m, l = c["msb"], c["lsb"]
    out, fig = {"dt_s": STEP_DT}, {}
    pads = (("tx", "v(pad_tx)", dc["pad_tx_v"], "a"), ("rx", "v(pad_rx)", dc["pad_rx_v"], "b"))
    starts = {}
    for pad, key, table, _ in pads:
        v0, v1 = float(table[m, l, 0, 0, 0]), float(table[m, l, 0, 3, 3])
        before = float(np.interp(t_step - UI / 2, t, w[key]))
        fig[f"step_{pad}_idle_error_mv"] = (before - v0) * 1e3
        if abs(before - v0) > 0.002 * abs(v1 - v0):
            raise CharacteriseError(f"step: {key} sits {(before - v0) * 1e3:.3f} mV from the DC table's "
                                    "symbol-0 level before the step (more than 0.2 % of the swing): not at rest")
        starts[pad] = step_start(t, w[key], t_step, v0, v1)
    t0 = min(starts.values())                       # the driver pad's, the earlier
    n_splice = int(math.floor((splice - t0) / STEP_DT + 1e-9))
    n_all = int(math.floor((STEP_LENGTH - t0) / STEP_DT + 1e-9)) + 1
    grid = t0 + STEP_DT * np.arange(n_all)          # s after the window opens
    # the linear network's time frame: its source edge starts at 0; align the DRAM pads' 50 % points
    g_rx_run = normalised_step(t, w["v(pad_rx)"], t_step, float(dc["pad_rx_v"][m, l, 0, 0, 0]),
                               float(dc["pad_rx_v"][m, l, 0, 3, 3]), t0, splice)
    t50_run = grid[np.flatnonzero(g_rx_run >= 0.5)[0]]
    # the linear network's step at both pads on a 1 ps grid (one channel solution and one
    # inverse FFT a pad, fourier_series): its 50 % point from the first 1.5 ns, the tails from
    # its samples every 20 ps
    coarse_t = np.arange(0.0, STEP_LENGTH + 0.1e-9, 20e-12)
    fine = channel_tail(1e-12 * np.arange(int(round(coarse_t[-1] / 1e-12)) + 1), cal["res_scale"],
                        cal["cap_scale"])
    t50_lin = np.flatnonzero(fine["b"][:1500] >= 0.5)[0] * 1e-12
    shift = t50_run - t50_lin
    lin = {port: v[np.rint(coarse_t / 1e-12).astype(np.int64)] for port, v in fine.items()}
    tails = {port: np.interp(grid - shift, coarse_t, v) for port, v in lin.items()}
    for pad, key, table, port in pads:
        v0, v1 = float(table[m, l, 0, 0, 0]), float(table[m, l, 0, 3, 3])
        g = normalised_step(t, w[key], t_step, v0, v1, t0, splice)
        fig[f"step_{pad}_at_splice"] = float(g[n_splice])
        fig[f"step_{pad}_linear_at_splice"] = float(tails[port][n_splice])
        out[pad] = splice_tail(g, n_splice, tails[port])
        fig[f"step_{pad}_end"] = float(out[pad][-1])
        fig[f"step_{pad}_delay_ps"] = starts[pad] * 1e12
    out["t0_s"] = t0
    fig["step_linear_shift_ps"] = shift * 1e12
    return out, fig
