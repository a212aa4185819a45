"""Mismatch of the mismatch bench (benches/mismatch.py): fixed named seeds, delvtrand draws,
per-seed copies of the subcircuits, the offset finder and the sample sigma.

The specification (Technology): a threshold offset of 15 mV sigma for a one-fin device, scaled
by the square root of its fin count; the corner's header gives it as vt_sigma_1fin (V). BSIM-CMG's
instance parameter delvtrand carries it: on this kit's models a positive delvtrand lowers |Vt|
of both NMOS and PMOS by that many volts (a one-device operating point at tt, Vds = 0.7 V,
|Vgs| = 0.35 V: delvtrand = +15 mV gave the drain current of |Vgs| + 15 mV to 1e-8 relative,
7.6446 against 6.3898 uA for nmos_lvt, 5.7405 against 4.8004 uA for pmos_lvt; the bench's tests
check the sign again, tests/test_mismatch.py). The draw is symmetric, so the sign changes no
sigma; it fixes which way a seed's offset points.

Seeds: SEEDS names each seed (s01 .. s20) and gives the integer of its numpy Generator
(numpy.random.default_rng(number)). A seed's draw walks INSTANCES-like lists that the bench
passes in a fixed order (instance by instance, device by device in netlist order) and draws one
normal number a device: delvtrand = N(0, vt_sigma_1fin / sqrt(fins)), fins = nfin * nf (nf = 1
when absent). The same seed gives the same values whatever the corner or run folder.

Units: V for delvtrand and voltages. Every function raises MismatchError (a ValueError) on input
it can't use; nothing here prints.
"""

import math
import re

import numpy as np


class MismatchError(ValueError):
    """Input that the mismatch bench can't use: the message says what."""


# The fixed seeds: name -> the integer of numpy.random.default_rng. 20 seeds, the locked
# table's mismatch_samples (>= 20).
SEEDS = {f"s{k:02d}": 20261220 + k for k in range(1, 21)}

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
_PARAM = re.compile(r"\b(nfin|nf|m|delvtrand)\s*=\s*(\S+)", re.IGNORECASE)


def subckts(text):
    """{name (lower case): [lines]} of every `.subckt NAME ... .ends` in a netlist's text, the
    `.subckt` line (with its `+` continuation lines) first and `.ends` last. A subcircuit that
    does not end, or a name given twice, raises MismatchError."""
    found, current, name = {}, None, None
    for line in text.splitlines():
        match = _SUBCKT.match(line)
        if match:
            if current is not None:
                raise MismatchError(f"subcircuit {name} holds another .subckt ({match.group(1)})")
            name = match.group(1).lower()
            if name in found:
                raise MismatchError(f"subcircuit {name} is given twice")
            current = [line]
            continue
        if current is None:
            continue
        current.append(line)
        if _ENDS.match(line):
            found[name] = current
            current, name = None, None
    if current is not None:
        raise MismatchError(f"subcircuit {name} has no .ends")
    return found


def _logical(lines):
    """Lines with their `+` continuations joined: [(first index, text)]."""
    out = []
    for i, line in enumerate(lines):
        if line.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:])
        else:
            out.append((i, line))
    return out


def fins(line):
    """The fin count of a BSIM-CMG device line (N...): nfin times nf (nf 1 when absent).

    A device line without nfin, with a count that is not a whole number above 0, with m=
    (which OSDI devices mishandle, docs/conventions.md) or with a delvtrand of its own raises
    MismatchError."""
    params = {key.lower(): value for key, value in _PARAM.findall(line)}
    name = line.split()[0] if line.split() else "?"
    if "delvtrand" in params:
        raise MismatchError(f"device {name} already sets delvtrand")
    if "m" in params:
        raise MismatchError(f"device {name} is scaled by m=, which the draw does not know")
    if "nfin" not in params:
        raise MismatchError(f"device {name} has no nfin")
    count = 1
    for key in ("nfin", "nf"):
        if key in params:
            try:
                value = float(params[key])
            except ValueError:
                raise MismatchError(f"device {name}: {key}={params[key]} is not a number") from None
            if value < 1 or value != int(value):
                raise MismatchError(f"device {name}: {key}={params[key]} is not a whole count above 0")
            count *= int(value)
    return count


def devices(lines):
    """[(device name, fins)] of the BSIM-CMG devices (lines starting with N) of one subcircuit's
    lines, in netlist order. A subcircuit with no device raises MismatchError."""
    found = [(text.split()[0], fins(text)) for _, text in _logical(lines[1:-1])
             if text[:1].upper() == "N"]
    if not found:
        raise MismatchError(f"subcircuit {lines[0].split()[1]} holds no N device")
    names = [name.lower() for name, _ in found]
    if len(set(names)) != len(names):
        raise MismatchError(f"subcircuit {lines[0].split()[1]} names a device twice")
    return found


def draw(seed, instances, sigma_1fin):
    """One seed's delvtrand values: {instance: {device: value (V)}}.

    seed: a name of SEEDS. instances: [(instance name, [(device, fins)])] in the order to draw
    (the bench's fixed order). sigma_1fin: the sigma of a one-fin device (V), > 0. Each device
    gets N(0, sigma_1fin / sqrt(fins)) from numpy.random.default_rng(SEEDS[seed]), drawn in the
    order given."""
    if seed not in SEEDS:
        raise MismatchError(f"no seed named {seed!r}; the named ones are s01 .. s{len(SEEDS):02d}")
    if not (isinstance(sigma_1fin, (int, float)) and math.isfinite(sigma_1fin) and sigma_1fin > 0):
        raise MismatchError(f"vt_sigma_1fin must be a positive number of volts, not {sigma_1fin!r}")
    rng = np.random.default_rng(SEEDS[seed])
    out = {}
    for instance, devs in instances:
        if instance in out:
            raise MismatchError(f"instance {instance} is listed twice")
        if not devs:
            raise MismatchError(f"instance {instance} has no device")
        values = rng.standard_normal(len(devs))
        out[instance] = {dev: float(sigma_1fin / math.sqrt(n) * z)
                         for (dev, n), z in zip(devs, values)}
    return out


def with_mismatch(lines, new_name, values):
    """The subcircuit's lines renamed to new_name, each device line (N...) ending in
    `delvtrand=VALUE` from values ({device: V}); every other line as it was. Every device of
    the subcircuit must have a value and every value a device, or MismatchError."""
    header = _SUBCKT.match(lines[0])
    if not header:
        raise MismatchError("the first line is no .subckt line")
    out = [f".subckt {new_name}{header.group(2)}"]
    used = set()
    keys = {name.lower(): name for name in values}
    for line in lines[1:]:
        if line[:1].upper() == "N":
            name = line.split()[0]
            if name.lower() not in keys:
                raise MismatchError(f"device {name} of {new_name} has no delvtrand value")
            used.add(name.lower())
            line = f"{line.rstrip()} delvtrand={values[keys[name.lower()]]:.6e}"
        out.append(line)
    left = set(keys) - used
    if left:
        raise MismatchError(f"values for devices that {new_name} does not hold: {sorted(left)}")
    return out


def flip_point(record):
    """The input (V) at which a decision record flips from 0 to 1, and its half-width (V).

    record: [(input difference inp - inn, V; decision 0 or 1)], in any order (a bisection's
    trials or a ramp's samples). A slicer decides 1 when its input is above its flip point, so
    sorted by input the decisions must read 0 .. 0 1 .. 1 with both present; the flip point is
    the midpoint between the highest 0 and the lowest 1, within +- half their gap. A record
    whose decisions fall (1 below 0: a swapped sense, or a slicer that decides against its
    input), with one decision only, an input given twice, or a decision other than 0 and 1
    raises MismatchError."""
    if len(record) < 2:
        raise MismatchError(f"a decision record needs two trials or more, not {len(record)}")
    pairs = []
    for entry in record:
        try:
            x, d = entry
        except (TypeError, ValueError):
            raise MismatchError(f"a trial is no (input, decision) pair: {entry!r}") from None
        if not (isinstance(x, (int, float, np.floating)) and math.isfinite(x)):
            raise MismatchError(f"an input is not a finite number: {x!r}")
        if d not in (0, 1) or isinstance(d, float) and d != int(d):
            raise MismatchError(f"a decision is not 0 or 1: {d!r}")
        pairs.append((float(x), int(d)))
    pairs.sort()
    xs = [x for x, _ in pairs]
    if len(set(xs)) != len(xs):
        raise MismatchError("an input is tried twice")
    ds = [d for _, d in pairs]
    if 0 not in ds or 1 not in ds:
        raise MismatchError(f"every trial decided {ds[0]}: the flip point lies outside "
                            f"{xs[0] * 1e3:.3f} .. {xs[-1] * 1e3:.3f} mV")
    first_one = ds.index(1)
    if any(d == 0 for d in ds[first_one:]):
        raise MismatchError("the decisions fall as the input rises (a 1 below a 0): a swapped "
                            "sense or a slicer that decides against its input")
    lo, hi = xs[first_one - 1], xs[first_one]
    return (lo + hi) / 2, (hi - lo) / 2


def sample_sigma(values):
    """(mean, sample standard deviation with n - 1) of a list of numbers, two or more, finite."""
    x = np.asarray(values, dtype=float)
    if x.ndim != 1 or x.size < 2:
        raise MismatchError(f"a sigma needs two values or more, not {x.size}")
    if not np.all(np.isfinite(x)):
        raise MismatchError("a value is not finite")
    return float(np.mean(x)), float(np.std(x, ddof=1))


def split_margin(low, high, taps):
    """The DC margin (V) of one sub-eye against its threshold window: the largest, over the
    window's taps t, of min(t - low, high - t), where low and high are the two levels (V) that the
    sub-eye lies between and taps (V) are the window's thresholds. The best tap is the one
    nearest the middle of the two levels; the margin is its distance to the nearer level. It is
    above 0 only when some tap lies strictly between the levels (a threshold code splits them),
    and 0 or less when both levels lie on one side of every tap, or when high is not above low
    (the equaliser has lost the step). Raises MismatchError on a level or tap that is not a
    finite number, or on an empty window."""
    values = [low, high]
    for v in values:
        if not (isinstance(v, (int, float, np.floating)) and math.isfinite(v)):
            raise MismatchError(f"a level is not a finite number: {v!r}")
    t = np.asarray(taps, dtype=float)
    if t.ndim != 1 or t.size == 0:
        raise MismatchError("a threshold window needs one tap or more")
    if not np.all(np.isfinite(t)):
        raise MismatchError("a tap is not finite")
    return float(np.max(np.minimum(t - float(low), float(high) - t)))


def window_margins(levels, windows):
    """[margin (V)] of each sub-eye: sub-eye w lies between levels[w] and levels[w + 1] and is
    split by window w's taps (split_margin). levels: the equaliser's DC outputs for the pad's
    PAM4 levels, lowest pad level first (len(windows) + 1 of them); windows: the taps of each
    threshold window (V), lowest window first. Any other count raises MismatchError."""
    levels = list(levels)
    if len(windows) < 1 or len(levels) != len(windows) + 1:
        raise MismatchError(f"{len(levels)} levels for {len(windows)} windows: need one level more "
                            "than windows")
    return [split_margin(levels[w], levels[w + 1], windows[w]) for w in range(len(windows))]
