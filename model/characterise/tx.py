"""Part 1 of the characterisation for the model (model/characterise/): the DC table, the
parameter file's "tx" entry.

  tx      DC levels at the driver pad and the DRAM pad for every level-code pair (msb, lsb 0..4),
          de-emphasis code (0..7), symbol and previous symbol (5*5*8*4*4 = 3200 entries):
          operating points of the pre-drivers and the driver, the s2d's static outputs behind
          S2D_R, the channel at DC (its series resistance, from an operating point of
          channel/channel.sp) and the DRAM end's 50 ohm; one copy of the path a deck, nodesets
          predicted from a calibration op, the level codes swept by one DC sweep a deck at
          reltol TX_RELTOL (2048 points in 128 decks and a check deck of 25: a rail whose two
          taps are off does not move the pads). The four decks of the symbols held at
          de-emphasis 0 run first: a DRAM pad whose four levels at the nominal codes are out of
          order or have an RLM under RLM_MIN (no working PAM4 driver) fails the
          characterisation there, seconds in (check_pam4_levels).

Cost at tt: 25.9 CPU-s against 55.8 with one `op` a code pair at ngspice's default reltol,
the two run side by side at one load (run CC21 of docs/runs.md, "Cheaper characterisation");
at ff 24.9 against 28.3 (CC3, CC18: there the ops took fewer iterations). The table moved by up
to 0.21 mV at tt and 0.23 mV at ss, where those ops had stopped short of the converged answer,
and not at all at ff; every entry now lies within 1 uV of ops at reltol 1e-6 (CC11), and the
trained codes did not move (CC16 .. CC18, CC20).
"""

import math
import re
from pathlib import Path

import numpy as np

from ebbquad import codes

from .common import (
    CharacteriseError, DEEMPH_CODES, LEVEL_CODES, NOMINAL_CODES, NotPam4Error, OP_COLD, S2D_R, SYMBOLS,
    _deck_head, _echo_values, _finish_ops, _nodeset_lines, _run, parse_tagged, tap_bits)


# ------------------------------------------------------------------------- part 1: DC table
#
# Newton's method from ngspice's cold start (every `op` starts from its junction
# initialisation, whatever the previous op left) takes about 160 iterations on the pre-drivers
# and the driver (direct iteration fails, dynamic gmin stepping converges), and a DC sweep or a
# pseudo-transient that changes a tap input or a code bit in one step does no better (docs/
# failures.md, "Characterisation"). With a .nodeset near the answer an op takes 5 to 8
# iterations. So each deck holds one copy of the path for one (symbol, previous symbol,
# de-emphasis code), with nodesets predicted from a calibration op at this corner
# (predict_levels), and one DC sweep steps its level codes from there (tx_table_deck; till
# 2026-12-20 an `alter` and an `op` a pair). One copy a deck: with sixteen copies in one deck
# ngspice's time a Newton iteration grew about fifty-fold. A sweep that also steps the
# de-emphasis code (200 points a deck) took 42,180 iterations for one deck and left its points
# up to 124 mV off (run CC12): a de-emphasis bit moves a whole unit of the tail current.

PREDRV_PORTS = {"mm": ("lm", 2), "lm": ("ll", 1), "mp": ("lm", 2), "lp": ("ll", 1)}
TAPS = ("mm", "lm", "mp", "lp")


def _tap_instances(tap):
    """Pre-driver instance names of a tap as in analog/tx.sp (MSB taps have two in parallel)."""
    code, count = PREDRV_PORTS[tap]
    return [f"xpre_{tap}_a", f"xpre_{tap}_b"] if count == 2 else [f"xpre_{tap}"]


def _path_copy(suffix, bits, deemph, vdd, iref_a, r_chan, level_nets):
    """SPICE lines of one copy of the DC path: static s2d outputs behind S2D_R, the six
    pre-drivers of analog/tx.sp, the driver (de-emphasis tied), the channel's DC resistance and
    the DRAM end's 50 ohm. Nets end in _SUFFIX; the level-code nets are shared."""
    s = suffix
    out = [f"* copy {s}: taps mm lm mp lp = {' '.join(str(b) for b in bits)}, de-emphasis {deemph}"]
    lm, ll = level_nets
    for tap, bit in zip(TAPS, bits):
        for side, value in (("p", bit), ("n", 1 - bit)):
            out.append(f"Vs_{tap}{side}_{s} s_{tap}{side}_{s} 0 {vdd * value:.6g}")
            out.append(f"Rs_{tap}{side}_{s} s_{tap}{side}_{s} {tap}{side}_{s} {S2D_R:g}")
        code = lm if tap in ("mm", "mp") else ll
        for inst in _tap_instances(tap):
            out.append(f"{inst}_{s} {tap}p_{s} {tap}n_{s} {' '.join(code)} g{tap}_p_{s} g{tap}_n_{s} "
                       f"vdd_dc 0 predrv")
    dbits = codes.deemph_bits(deemph)
    dnets = " ".join("vdd_dc" if b else "0" for b in dbits)
    out.append(f"Iiref_{s} vdd_dc iref_{s} {{{iref_a:g}/res_scale}}")
    out.append(f"xdrv_{s} gmm_p_{s} gmm_n_{s} glm_p_{s} glm_n_{s} gmp_p_{s} gmp_n_{s} glp_p_{s} glp_n_{s} "
               f"{dnets} iref_{s} padtx_{s} vdd_dc 0 drv")
    out.append(f"Rch_{s} padtx_{s} padrx_{s} {r_chan:.9g}")
    out.append(f"Rfar_{s} padrx_{s} 0 {{50*res_scale}}")
    return out


def predict_levels(bits, deemph, msb, lsb, cal):
    """{role: volts} near the operating point of the pre-drivers and the driver, from the
    calibration `cal` of this corner (tx_calibration).

    Roles: in_TAP_p/n (pre-driver inputs), g_TAP_p/n (pre-driver outputs), pre_TAP (their tail
    node), iref, vbp, tail_TAP, pad, padrx, dump, db<k>, gm<k>, gp<k> (TAP in mm lm mp lp).
    A biased tap's tail sits cal['tail_on'] above its switches' gate low level; an unbiased one
    (a post tap at de-emphasis 0) where its conducting switch leaves it: the higher of that
    switch's output and its gate level. The pad and dump voltages follow the rail currents
    cal['i_rail'] shared as the de-emphasis code steers them (k of 19 units to the post tap).
    """
    vdd = cal["vdd"]
    ns = {}
    a = deemph / 19.0
    i_m, i_l = cal["i_rail"]
    cur = {"mm": i_m * (1 - a), "lm": i_l * (1 - a), "mp": i_m * a, "lp": i_l * a}
    ipad = sum(cur[t] * b for t, b in zip(TAPS, bits))
    idump = sum(cur.values()) - ipad
    pad = ipad * cal["rl"]
    dump = idump * 25.0 * cal["res_scale"]
    ns["pad"] = pad
    ns["padrx"] = pad * cal["rfar"] / (cal["rfar"] + cal["r_chan"])
    ns["dump"] = dump
    ns["iref"] = cal["iref"]
    ns["vbp"] = cal["vbp"]
    for tap, bit in zip(TAPS, bits):
        code = msb if tap in ("mm", "mp") else lsb
        vl = cal["vl"][code]
        ns[f"in_{tap}_p"] = vdd * bit
        ns[f"in_{tap}_n"] = vdd * (1 - bit)
        ns[f"g_{tap}_p"] = vdd if bit else vl
        ns[f"g_{tap}_n"] = vl if bit else vdd
        ns[f"pre_{tap}"] = cal["ptail"][code]
        biased = tap in ("mm", "lm") or deemph > 0
        out_v = pad if bit else dump
        ns[f"tail_{tap}"] = vl + cal["tail_on"] if biased else max(out_v, vl) + 0.002
    for k, dk in enumerate(codes.deemph_bits(deemph)):
        ns[f"db{k}"] = 0.0 if dk else vdd
        ns[f"gm{k}"] = vdd if dk else cal["vbp"]
        ns[f"gp{k}"] = cal["vbp"] if dk else vdd
    return ns


def dc_copy_nodes(levels, suffix):
    """{node: volts} of predict_levels for the nets of _path_copy(suffix)."""
    s = suffix
    out = {}
    for role, v in levels.items():
        if role.startswith("in_"):
            _, tap, side = role.split("_")
            out[f"{tap}{side}_{s}"] = v
        elif role.startswith("g_"):
            _, tap, side = role.split("_")
            out[f"g{tap}_{side}_{s}"] = v
        elif role.startswith("pre_"):
            for inst in _tap_instances(role[4:]):
                out[f"{inst}_{s}.tail"] = v
        elif role == "pad":
            out[f"padtx_{s}"] = v
        elif role == "padrx":
            out[f"padrx_{s}"] = v
        elif role == "iref":
            out[f"iref_{s}"] = v
        else:
            out[f"xdrv_{s}.{role}"] = v
    return out


def tx_path_nodes(levels, prefix="xtx."):
    """{node: volts} of predict_levels for the nets of analog/tx.sp instantiated as `prefix` (the
    pads are the deck's own nets pad_tx and pad_rx; the s2d outputs are the pre-driver inputs)."""
    names = {"mm": "sm", "lm": "sl", "mp": "tm", "lp": "tl"}
    out = {}
    for role, v in levels.items():
        if role.startswith("in_"):
            _, tap, side = role.split("_")
            out[f"{prefix}{names[tap]}_{side}"] = v
        elif role.startswith("g_"):
            _, tap, side = role.split("_")
            out[f"{prefix}g{tap}_{side}"] = v
        elif role.startswith("pre_"):
            for inst in _tap_instances(role[4:]):
                out[f"{prefix}{inst}.tail"] = v
        elif role == "pad":
            out["pad_tx"] = v
        elif role == "padrx":
            out["pad_rx"] = v
        elif role == "iref":
            out["iref"] = v
        else:
            out[f"{prefix}xdrv.{role}"] = v
    return out


CAL_BITS = (1, 0, 0, 1)     # the calibration copy: symbol 2 after symbol 1 (MSB main, LSB post on)
CAL_DEEMPH = 4
CAL_LEVELS = (2, 3)


def tx_calibration_deck(folder, header, netlist, vdd, iref_a):
    """Deck of the calibration op: five pre-drivers at level codes 0..4 (input high, unloaded),
    the channel alone between a 1 V source and a fixed 50 ohm (its DC resistance), and one copy
    of the DC path (CAL_BITS, CAL_DEEMPH, CAL_LEVELS) with a 1 ohm stand-in of the channel's
    resistance (it only calibrates the nodesets of the table's decks). Returns (deck, tstop,
    count of values echoed)."""
    name = "tx_cal"
    out = _deck_head("tx DC table, calibration", header, netlist, ["channel/channel.sp"])
    out.append("Vdd_dc vdd_dc 0 {vdd}")
    for c in range(LEVEL_CODES):
        bits = " ".join("vdd_dc" if b else "0" for b in codes.level_bits(c))
        out.append(f"xpre_cal{c} vdd_dc 0 {bits} pc{c}_p pc{c}_n vdd_dc 0 predrv")
    out += ["* the channel at DC: 1 V at its controller end, 50 ohm (fixed) at the DRAM end",
            "Vch_a cha 0 1", "Xch_dc cha chb chna chnb 0 channel", "Rch_b chb 0 50",
            "Rch_na chna 0 50", "Rch_nb chnb 0 50"]
    level_nets = ([("vdd_dc" if b else "0") for b in codes.level_bits(CAL_LEVELS[0])],
                  [("vdd_dc" if b else "0") for b in codes.level_bits(CAL_LEVELS[1])])
    out += _path_copy("cal", CAL_BITS, CAL_DEEMPH, vdd, iref_a, 1.0, level_nets)
    out.append(".nodeset v(iref_cal)=0.44 v(xdrv_cal.vbp)=0.30 v(xdrv_cal.tail_mm)=0.45 "
               "v(xdrv_cal.tail_lm)=0.44 v(xdrv_cal.tail_mp)=0.45 v(xdrv_cal.tail_lp)=0.44")
    out += [OP_COLD, ".control", "op"]
    vec = [f"v(pc{c}_n)" for c in range(LEVEL_CODES)] + [f"v(xpre_cal{c}.tail)" for c in range(LEVEL_CODES)]
    vec += ["i(vch_a)", "v(iref_cal)", "v(xdrv_cal.vbp)", "v(xdrv_cal.tail_mm)", "v(xdrv_cal.tail_lm)",
            "v(padtx_cal)", "v(xdrv_cal.dump)"]
    out += _echo_values("txcal", (0,), vec)
    tstop = _finish_ops(out)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(out) + "\n")
    return deck, tstop, len(vec)


def header_param(header, name):
    """The value of `.param NAME=VALUE` in signoff's header (the last one, as ngspice takes it)."""
    found = re.findall(rf"(?im)^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", Path(header).read_text())
    if not found:
        raise CharacteriseError(f"{header}: no .param {name}")
    return float(found[-1])


def tx_calibration(folder, header, netlist, vdd, iref_a, res_scale):
    deck, tstop, width = tx_calibration_deck(folder, header, netlist, vdd, iref_a)
    text = _run(deck, tstop, folder, "tx_cal")
    v = parse_tagged(text, "txcal", [(0,)], width)[(0,)]
    vl, ptail = v[0:5], v[5:10]
    i_ch, iref, vbp, tail_mm, tail_lm, pad, dump = v[10:17]
    if not i_ch < 0:
        raise CharacteriseError(f"tx calibration: the channel's DC current {i_ch} A has the wrong sign")
    r_chan = 1.0 / -i_ch - 50.0
    if not 0.0 < r_chan < 20.0:
        raise CharacteriseError(f"tx calibration: the channel's DC resistance {r_chan:.4g} ohm is not "
                                "0 .. 20 ohm")
    if not all(0.02 < x < 0.5 * vdd for x in vl) or not all(np.diff(vl) < 0):
        raise CharacteriseError(f"tx calibration: pre-driver low levels {vl} V do not fall with the code")
    rfar = 50.0 * res_scale
    rterm = 50.0 * res_scale
    rl = 1.0 / (1.0 / rterm + 1.0 / (1.0 + rfar))     # the cal copy's stand-in channel: 1 ohm
    # the calibration copy: MSB main (de-emphasis 4: 15/19 of the MSB rail) and LSB post (4/19)
    # on the pad; its current gives the rail currents (the MSB rail twice the LSB)
    ipad = pad / rl
    i_l = ipad / (2 * 15 / 19 + 4 / 19)
    cal = {"vdd": vdd, "vl": vl, "ptail": ptail, "vbp": vbp, "iref": iref,
           "tail_on": 0.5 * ((tail_mm - vl[CAL_LEVELS[0]]) + (tail_lm - vl[CAL_LEVELS[1]])),
           "i_rail": (2 * i_l, i_l), "rl": 1.0 / (1.0 / rterm + 1.0 / (r_chan + rfar)),
           "rfar": rfar, "res_scale": res_scale, "r_chan": r_chan,
           "cap_scale": header_param(header, "cap_scale")}
    return r_chan, cal


def level_ops(symbol, previous):
    """The level-code pairs (msb, lsb) whose operating points a (symbol, previous symbol) needs,
    and the map {(msb, lsb): the pair whose levels it takes}.

    A rail whose two taps (main and post) are both off steers its whole tail current into the
    dump: the pads then do not depend on that rail's level code, but through the leakage of
    switches that are off (within 2 uV at tt: every entry of the full table of 3200 ops against
    its copy). Such a rail's code is held at 2 and its entries copied."""
    mm, lm, mp, lp = tap_bits(symbol, previous)
    msbs = range(LEVEL_CODES) if (mm or mp) else [2]
    lsbs = range(LEVEL_CODES) if (lm or lp) else [2]
    ops = [(m, l) for m in msbs for l in lsbs]
    source = {(m, l): (m if (mm or mp) else 2, l if (lm or lp) else 2)
              for m in range(LEVEL_CODES) for l in range(LEVEL_CODES)}
    return ops, source


TX_CHECK = (2, 1, 4)          # (symbol, previous, de-emphasis): a deck run in full to check the copies


# The level codes of a deck: one DC sweep along a path of the deck's code pairs (sweep_order)
# instead of one `op` a pair. The code-bit nets follow a swept index through B sources (static
# values at each point: the pins see the same ideal DC levels as the sources of an op would
# give them), and every point after the first starts from its neighbour's solution: about 4
# Newton iterations a point against an op's 7 from the nodesets, and no analysis set-up a point
# (ngspice's op redoes the devices' temperature set-up each time). With the default reltol
# (1e-3) the sweep's points and the ops both stop short of the converged answer (at tt, code 0
# of symbol 2 after 1, de-emphasis 4, the op sat 60 uV off and the sweep 17 uV off at another
# pair; over the whole table the ops up to 208 uV); at TX_RELTOL every point sits within 1 uV
# of an op at reltol 1e-6 (runs CC9 .. CC11 of docs/runs.md, "Cheaper characterisation"), at
# about 4.4 iterations a point.
TX_RELTOL = 1e-6


def sweep_order(ops):
    """The code pairs `ops` (msb, lsb) in the order of the deck's sweep: msb rising, lsb rising
    at even msb and falling at odd (a snake), so that a full grid, a row or a column steps one
    code of one rail (one thermometer bit) from a pair to the next. Raises ValueError on a
    pair out of range or given twice."""
    pairs = [tuple(int(x) for x in op) for op in ops]
    for m, l in pairs:
        if not (0 <= m < LEVEL_CODES and 0 <= l < LEVEL_CODES):
            raise ValueError(f"level-code pair {(m, l)} is not in 0..{LEVEL_CODES - 1}")
    if len(set(pairs)) != len(pairs):
        raise ValueError(f"a level-code pair given twice in {pairs}")
    return sorted(pairs, key=lambda ml: (ml[0], ml[1] if ml[0] % 2 == 0 else -ml[1]))


def _code_source(name, net, values):
    """A code-bit net's source: a DC source at one value, or a B source that follows the swept
    index idx through the points' values (0, values[0]), (1, values[1]), ..."""
    if len(set(values)) == 1:
        return f"V{name} {net} 0 {values[0]:.6g}"
    pts = ", ".join(f"{i}, {v:.6g}" for i, v in enumerate(values))
    return f"B{name} {net} 0 V = pwl(v(idx), {pts})"


def tx_table_deck(folder, header, netlist, vdd, symbol, previous, deemph, iref_a, r_chan, cal, ops, name=None):
    """Deck of one (symbol, previous symbol, de-emphasis code): one copy of the DC path, its
    level codes swept over the pairs of `ops` in sweep_order (one DC sweep of the index idx, its
    first point from nodesets predicted at level codes (2, 2); one pair: one op), reltol
    TX_RELTOL. Returns (deck, keys, width): keys (msb, lsb) in sweep order, width 3 (pad_tx,
    pad_rx in uV, the sweep index of the point: check_sweep_index).

    One copy a deck: in a deck of sixteen copies ngspice's time a Newton iteration grew about
    fifty-fold (matrix reordering and the nodesets' row clearing grow faster than the circuit).
    """
    name = name or f"tx_dc_s{symbol}p{previous}d{deemph}"
    order = sweep_order(ops)
    if not order:
        raise ValueError("no level-code pairs to sweep")
    out = _deck_head(f"tx DC table, symbol {symbol} after {previous}, de-emphasis {deemph}", header, netlist)
    out.append("Vdd_dc vdd_dc 0 {vdd}")
    ref = (2, 2)
    for k in range(codes.LEVEL_BITS):
        out.append(_code_source(f"lm{k}", f"lm{k}", [vdd if codes.level_bits(m)[k] else 0.0 for m, _ in order]))
        out.append(_code_source(f"ll{k}", f"ll{k}", [vdd if codes.level_bits(l)[k] else 0.0 for _, l in order]))
    out += ["* the sweep's index: the code pairs' points 0, 1, .. of the B sources above", "Vidx idx 0 0",
            "Ridx idx 0 1k"]
    level_nets = ([f"lm{k}" for k in range(4)], [f"ll{k}" for k in range(4)])
    bits = tap_bits(symbol, previous)
    out += _path_copy("x", bits, deemph, vdd, iref_a, r_chan, level_nets)
    out += _nodeset_lines(dc_copy_nodes(predict_levels(bits, deemph, *ref, cal), "x"))
    out.append(f".options reltol={TX_RELTOL:g}")
    out.append(".control")
    if len(order) == 1:
        out.append("op")
        index = [None]
    else:
        out.append(f"dc Vidx 0 {len(order) - 1} 1")
        index = list(range(len(order)))
    for (m, l), i in zip(order, index):
        # in uV: echo prints six significant digits, 1 uV below 1 V
        at = "" if i is None else f"[{i}]"
        out += _echo_values("txdc", (m, l), [f"v(padtx_x){at}*1e6", f"v(padrx_x){at}*1e6",
                                             f"v(idx){at}"])
    _finish_ops(out)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(out) + "\n")
    return deck, order, 3


# ngspice's notes when a point of a DC sweep (or an op) did not converge by Newton from where it
# started and fell back to gmin stepping, source stepping or a transient operating point: a
# fall-back of a DC sweep can land on a wrong point (docs/failures.md, the ctle's DC sweep at
# peaking code 0), so a table deck that shows one is refused. None of the table decks of runs
# CC16 .. CC18 and CC20 showed one (the calibration op, a cold start, does, and is not a table deck).
TX_FALLBACK = re.compile(r"gmin stepping|source stepping|transient op", re.IGNORECASE)


def check_no_fallback(text, name):
    """Refuse (CharacteriseError) a table deck's log `text` that shows one of ngspice's
    fall-backs (TX_FALLBACK); name: the deck, for the message."""
    found = TX_FALLBACK.search(text)
    if found:
        raise CharacteriseError(f"tx table: {name} fell back to {found.group(0)} (a point that Newton did not reach "
                                "from its start; its answer is not trusted): see its log")


def check_sweep_index(found, keys):
    """{(msb, lsb): (pad_tx uV, pad_rx uV)} from parse_tagged's values of tx_table_deck's log,
    after checking that each pair's third value is its point of the sweep (keys: the pairs in
    sweep order): a sweep of another length or order raises CharacteriseError."""
    out = {}
    for i, key in enumerate(keys):
        values = found[key]
        if len(values) != 3 or abs(values[2] - (i if len(keys) > 1 else 0)) > 1e-9:
            raise CharacteriseError(f"tx table: the value of {key} was read at sweep point {values[2:]}, "
                                    f"not {i}: the sweep did not step as written")
        out[key] = values[:2]
    return out


COPY_TOL = 5e-6               # V: a copied entry against its own op (TX_CHECK's deck)


def tx_table(folder, header, netlist, vdd, res_scale, iref_a, pool=None, levels_checked=None):
    """The DC table: {'pad_tx_v', 'pad_rx_v'} as arrays [msb][lsb][de][symbol][previous], the
    channel's DC resistance 'r_chan_ohm' that the table's decks use, the calibration 'cal' and
    'figures'.

    The four decks of the symbols held at de-emphasis 0 run first, and the DRAM pad's levels at
    the nominal level codes are checked (check_pam4_levels) before the other 125: a driver that
    can't be a PAM4 driver fails in seconds. levels_checked: a function called (no argument)
    once they have passed, before the other decks (characterise() starts its PI worker there)."""
    r_chan, cal = tx_calibration(folder, header, netlist, vdd, iref_a, res_scale)
    held = [(s, s, 0, False) for s in range(SYMBOLS)]
    jobs = [(s, p, d, False) for d in range(DEEMPH_CODES) for s in range(SYMBOLS) for p in range(SYMBOLS)]
    jobs = [j for j in jobs if j not in held] + [TX_CHECK + (True,)]
    full = [(m, l if m % 2 == 0 else LEVEL_CODES - 1 - l) for m in range(LEVEL_CODES) for l in range(LEVEL_CODES)]

    def one(job):
        s, p, d, check = job
        ops, source = level_ops(s, p)
        deck, keys, width = tx_table_deck(folder, header, netlist, vdd, s, p, d, iref_a, r_chan, cal,
                                          full if check else ops,
                                          name=f"tx_dc_s{s}p{p}d{d}_full" if check else None)
        text = _run(deck, None, folder, deck.stem)
        check_no_fallback(text, deck.name)
        return job, source, check_sweep_index(parse_tagged(text, "txdc", keys, width), keys)

    def run(batch):
        return list(pool.map(one, batch)) if pool else [one(j) for j in batch]

    tx = np.full((LEVEL_CODES, LEVEL_CODES, DEEMPH_CODES, SYMBOLS, SYMBOLS), np.nan)
    rx = np.full_like(tx, np.nan)
    checked = None

    def fill(results):
        nonlocal checked
        for (s, p, d, check), source, found in results:
            if check:
                checked = found
                continue
            for key, (m0, l0) in source.items():
                vt, vr = found[(m0, l0)]
                tx[key[0], key[1], d, s, p] = vt * 1e-6
                rx[key[0], key[1], d, s, p] = vr * 1e-6

    fill(run(held))
    m, l = NOMINAL_CODES["msb"], NOMINAL_CODES["lsb"]
    check_pam4_levels([rx[m, l, 0, s, s] for s in range(SYMBOLS)], m, l)
    if levels_checked:
        levels_checked()
    fill(run(jobs))
    s, p, d = TX_CHECK
    worst = copy_deviation(tx[:, :, d, s, p], rx[:, :, d, s, p], checked)
    if worst > COPY_TOL:
        raise CharacteriseError(f"tx table: a copied entry of symbol {s} after {p}, de-emphasis {d} sits "
                                f"{worst * 1e6:.1f} uV from its own op, more than {COPY_TOL * 1e6:g} uV")
    check_tx_table(tx, rx)
    ops = sum(len(level_ops(s, p)[0]) for s in range(SYMBOLS) for p in range(SYMBOLS)) * DEEMPH_CODES
    return {"pad_tx_v": tx, "pad_rx_v": rx, "r_chan_ohm": r_chan, "cal": cal,
            "figures": {"tx_ops": ops + len(full), "tx_copy_check_uv": worst * 1e6,
                        "tx_rlm_nominal": level_ratio([rx[m, l, 0, s, s] for s in range(SYMBOLS)])}}


def copy_deviation(tx, rx, checked):
    """The largest |difference| (V) between a (symbol, previous, de-emphasis) slice of the table,
    tx and rx [msb][lsb], and its own ops `checked` {(msb, lsb): (pad_tx uV, pad_rx uV)}."""
    if not checked:
        raise CharacteriseError("tx table: no ops to check the copies against")
    return max(max(abs(vt * 1e-6 - tx[m][l]), abs(vr * 1e-6 - rx[m][l])) for (m, l), (vt, vr) in checked.items())


# The least ratio of level mismatch (RLM, 3 * the smallest step / (V3 - V0): 1 for equal steps;
# the specification's rlm_0db and rlm_trained rows ask 0.92 or more, measured after level trim)
# that the DRAM pad's four DC levels at the nominal level codes (NOMINAL_CODES, de-emphasis 0,
# each symbol held) may show. A working driver gives 0.973 at tt, 0.963 at ss and 0.977 at ff at
# these codes (runs C3K1, C3K2, model/params/ff.json), and over the level trim's 25 code pairs
# the RLM of one table spans 0.83 .. 0.976 at tt and 0.77 .. 0.969 at ss: the trim moves it by
# 0.2 at most, so a driver at 0.5 at the nominal codes is far from 0.92 at any pair. A driver
# whose MSB legs carry the LSB legs' current (symbols 1 and 2 at one level) gives 0.068
# (run C3K3). 0.5 lies far from both: a design that far off is not a PAM4 driver for the model
# to train on, and its table is refused at once rather than after the whole characterisation
# and a training that times out.
RLM_MIN = 0.5


def level_ratio(levels):
    """3 * min(step) / (V3 - V0) of four levels (V): the RLM of measure.rlm for rising levels,
    and for levels out of order the same expression (a step <= 0 gives a ratio <= 0; a span
    V3 - V0 <= 0 gives -inf)."""
    v = np.asarray(levels, float)
    if v.shape != (SYMBOLS,) or not np.all(np.isfinite(v)):
        raise CharacteriseError(f"need {SYMBOLS} finite levels, not {levels!r}")
    span = v[-1] - v[0]
    if not span > 0:
        return -math.inf
    return float(3 * np.min(np.diff(v)) / span)


def check_pam4_levels(levels, msb, lsb):
    """Refuse the DRAM pad's levels (V) of symbols 0..3, each held, de-emphasis 0, at the level
    codes msb, lsb, that no working PAM4 driver gives: not in rising order, or a step so far
    below the others that their RLM (level_ratio) is under RLM_MIN."""
    ratio = level_ratio(levels)
    shown = ", ".join(f"{x * 1e3:.2f}" for x in levels)
    if not np.all(np.diff(levels) > 0):
        raise NotPam4Error(f"tx table: the DRAM pad's DC levels of symbols 0..3 at level codes {msb}/{lsb} and "
                                f"de-emphasis 0 are {shown} mV, not in rising order: no PAM4 driver gives them "
                                "(a slip in the driver's legs?)", levels, ratio)
    if ratio < RLM_MIN:
        raise NotPam4Error(f"tx table: the DRAM pad's DC levels of symbols 0..3 at level codes {msb}/{lsb} and "
                                f"de-emphasis 0 are {shown} mV: RLM {ratio:.3f}, below {RLM_MIN:g}, a step far below "
                                "the others that no working PAM4 driver gives (a slip in the driver's legs?)",
                                levels, ratio)
    return ratio


def check_tx_table(tx, rx):
    """Refuse a table that can't be a measurement of a working PAM4 driver: a gap, a level below
    -10 mV or above 0.5 V, the DRAM pad above the driver pad, or the DRAM pad's four held levels
    at the nominal codes and de-emphasis 0 out of order or with a step far below the others
    (check_pam4_levels)."""
    for name, a in (("pad_tx_v", tx), ("pad_rx_v", rx)):
        if a.shape != (LEVEL_CODES, LEVEL_CODES, DEEMPH_CODES, SYMBOLS, SYMBOLS) or not np.all(np.isfinite(a)):
            raise CharacteriseError(f"tx table {name}: not a full 5x5x8x4x4 table of numbers")
        if np.min(a) < -0.01 or np.max(a) > 0.5:
            raise CharacteriseError(f"tx table {name}: a level outside -0.01 .. 0.5 V "
                                    f"({np.min(a):.4g} .. {np.max(a):.4g} V)")
    if np.any(rx > tx + 1e-6):
        raise CharacteriseError("tx table: the DRAM pad above the driver pad at DC")
    m, l = NOMINAL_CODES["msb"], NOMINAL_CODES["lsb"]
    check_pam4_levels([rx[m, l, 0, s, s] for s in range(SYMBOLS)], m, l)
