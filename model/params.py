"""The model's parameter file: one JSON file a corner (docs/logic_model.md, "The model").

load(path, corner=None) reads and checks the file and returns a Params object; every problem
raises ParamsError naming the file and the entry (and, for a JSON syntax error, the line and
column). Units in the file are SI: seconds, volts, volts per volt; nothing is scaled on reading.

Checks, entry by entry:
- format: exactly FORMAT; corner: a string, and equal to the corner asked for, if one is;
  vdd_v, temp_c, wire_wck_scale, ui_s: finite numbers (vdd_v, wire_wck_scale, ui_s > 0).
- tx.pad_rx_v, tx.pad_tx_v: nested lists of shape [5][5][8][4][4] (msb code, lsb code,
  de-emphasis code, symbol, previous symbol) of finite volts within -1 .. 2 V.
- step.dt_s > 0, step.t0_s finite; step.rx, step.tx: lists of at least 8 finite numbers, the
  normalised step 0 -> 1 (first sample within STEP_TOLERANCE of 0, last within it of 1).
- xtalk.dt_s > 0; xtalk.rx_v_per_v: a list of at least 2 finite numbers within -1 .. 1 V/V.
- pi.ck_rise_s, pi.ckb_rise_s: 64 finite times in [0, 250 ps); monotonic: every step from code c
  to c+1, and from 63 to 0, moves the crossing later, taken modulo the 250 ps WCK period
  (0 < step < 125 ps), and the 64 steps add up to one period.
- ladder.taps_v: 96 finite volts, rising within each window of 32 (taps 32*m .. 32*m+31 for
  threshold m).
- slicer.aperture_s: finite, |aperture| < 50 ps; vsel.tau_s: finite and > 0.
- ctle (the receive stage between the DRAM pad and the slicers, model.rx.RxStage): an object
  whose "codes" is a list of PEAKING_CODES entries, one for each peaking code 0..3 (each
  entry's "code", a whole number, once each, in any order; a code missing, out of range or
  given twice is refused). Each entry: in_v, a list of at least CURVE_POINTS finite pad volts
  within -1 .. 2 V, strictly rising; out_v, the slicer input at each (as many, finite, within
  -1 .. 2 V); every level of tx.pad_rx_v within in_v's range (the curve is not extrapolated);
  dt_s > 0 (at most a UI), t0_s finite (|t0| <= 1 ns), step a list of at least 8 finite
  numbers, the stage's normalised step 0 -> 1 (first sample within STEP_TOLERANCE of 0, last
  within it of 1); step_from_v < step_to_v, the pad levels of the step, inside in_v's range,
  between which the curve moves by at least CURVE_MIN_MOVE_V. Errors name the entry as
  ctle.codes[i] (code k): its index in the list and its code.
- ctle.codes[i].levels (the receive stage at each pad level, model/ctle_levels.py; a file
  without it is refused, naming the entry): a list of at least LEVELS_MIN entries, each with
  pad_v (the level's pad voltage, the lower of its step's two pad levels step_from_v <
  step_to_v), inside in_v's range and strictly rising from entry to entry; dt_s, t0_s as the
  code's step; rise and fall, the stage's normalised steps out of that level and back into it
  (each at least 8 finite numbers, 0 -> 1 within STEP_TOLERANCE).
- ctle.codes[i].noise (the equaliser's output noise at slin at that peaking code, as the
  characterisation measures it, model/characterise/ctle.py ctle_noise; a file without it is
  refused, naming the entry): an object with v_rms (V rms, finite, 0 .. NOISE_MAX_V), band_hz
  (the band it was integrated over, [low, high] Hz, 0 < low < high) and pad_v (the pad's DC
  level of the noise's operating point, V, finite).
- kick (the slicers' kickback onto slin, model/characterise/kick.py; a file without it is
  refused, naming the entry): code, the peaking code it was measured at (0 .. 3); dt_s > 0 (at
  most 10 ps) and t0_s (finite, |t0| <= 50 ps), the table's grid after each slicer's clock's 50 %
  crossing; shift_v, six rows (slicer 0 .. 5) of at least 2 finite volts within +-KICK_MAX_V,
  slicer k's shift of its sub-eye's centre at slin at each offset of the grid (positive: slin
  stands higher than the undisturbed slin, so the slicer decides as if its threshold stood lower
  by it); the slicers' aperture (slicer.aperture_s) must lie on the grid. Params.kick_shift_v:
  each row at the aperture (linear between samples), the shift that the model adds to its slicer
  input at each decision; pad_v, the DRAM pad's four held levels of the measurement (V, rising).
"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

FORMAT = "ebb-quad model parameters 4"
FORMATS_REFUSED = ("ebb-quad model parameters 1", "ebb-quad model parameters 2")
FORMAT_WITHOUT_KICK = "ebb-quad model parameters 3"
WCK_PERIOD_S = 250e-12
PI_CODES = 64
LEVEL_CODES = 5
DEEMPH_CODES = 8
LEVELS = 4
TAPS = 96
WINDOW = 32
STEP_TOLERANCE = 0.1       # a normalised step starts within this of 0 and ends within it of 1
TABLE_SHAPE = (LEVEL_CODES, LEVEL_CODES, DEEMPH_CODES, LEVELS, LEVELS)
CURVE_POINTS = 8           # the ctle's static curve: at least this many points
CURVE_MIN_MOVE_V = 1e-3    # the curve must move by this between the step's two pad levels
PEAKING_CODES = 4          # the receive equaliser's peaking code k = pk0 + 2*pk1, 0..3
PEAKING_RESET = 1          # the logic's reset code (the equaliser's response before the code)
LEVELS_MIN = 2             # ctle.codes[i].levels: at least this many pad levels (the file: 3)
NOISE_MAX_V = 0.1          # ctle.codes[i].noise.v_rms: at most this (V rms)
KICK_MAX_V = 0.1           # kick.shift_v: |value| at most this (V)
SLICERS = 6


class ParamsError(ValueError):
    """A parameter file that can't be used: the message names the file and the entry."""


@dataclass(frozen=True)
class CtleLevel:
    """The receive stage's steps at one pad level (an entry of ctle.codes[i].levels).

    pad_v: the level (V at the DRAM pad); rise, fall: the stage's normalised steps (0 -> 1) out
    of that level and back into it, sample n at t0_s + n*dt_s (s) after the step at its input;
    from_v, to_v: the pad levels of the steps that they were fitted from (V)."""
    pad_v: float
    dt_s: float
    t0_s: float
    rise: np.ndarray
    fall: np.ndarray
    from_v: float
    to_v: float


@dataclass(frozen=True)
class CtleCode:
    """The receive stage at one peaking code (the file's ctle.codes entry of that code).

    in_v, out_v: its static curve, the slicer input (V) against the DRAM pad (V); step: its
    normalised step, sample n at t0_s + n*dt_s (s) after a step at its input node; from_v,
    to_v: the pad levels of that step (V); gain_v_per_v: the curve's chord slope between them.
    levels: the stage at each pad level (CtleLevel, rising pad_v), the file's ctle.codes[i].levels;
    () (the default, for stages made in code) leaves the stage level-independent.
    noise_v: its output noise at slin (V rms over noise_band_hz, Hz), the file's
    ctle.codes[i].noise; 0.0 and () (the defaults, for stages made in code): a noiseless stage.
    """
    code: int
    in_v: np.ndarray
    out_v: np.ndarray
    dt_s: float
    t0_s: float
    step: np.ndarray
    from_v: float
    to_v: float
    gain_v_per_v: float
    levels: tuple = ()
    noise_v: float = 0.0
    noise_band_hz: tuple = ()


@dataclass
class Params:
    """A checked parameter file. Arrays are numpy float arrays in SI units (s, V, V/V).

    pad_rx_v, pad_tx_v: (5, 5, 8, 4, 4) DC volts [msb][lsb][de][symbol][previous symbol].
    step_rx, step_tx: the normalised steps at the pads, sample n at step_t0_s + n*step_dt_s (s)
    after the stepped symbol's serialiser window opens. xtalk_rx: the DRAM pad's response (V/V)
    to a unit step of the neighbour's source, sample n at n*xtalk_dt_s (s) after the step.
    ck_rise_s, ckb_rise_s: (64,) s after wi's rising 50 % crossing. taps_v: (96,) V.
    ctle: the receive stage at each peaking code, a tuple of PEAKING_CODES CtleCode, ctle[k]
    that of code k. kick_table_v: (6, n) the file's kick.shift_v, sample n at kick_t0_s + n *
    kick_dt_s (s) after the slicer's clock's crossing; kick_shift_v: (6,) V, each slicer's row at
    the aperture (the shift that the model adds to its slicer input; positive: slin stands higher).
    raw: the file's JSON as read (params["vsel"]["tau_s"] reads it).
    """
    path: str
    corner: str
    vdd_v: float
    temp_c: float
    wire_wck_scale: float
    ui_s: float
    pad_rx_v: np.ndarray
    pad_tx_v: np.ndarray
    step_dt_s: float
    step_t0_s: float
    step_rx: np.ndarray
    step_tx: np.ndarray
    xtalk_dt_s: float
    xtalk_rx: np.ndarray
    ck_rise_s: np.ndarray
    ckb_rise_s: np.ndarray
    taps_v: np.ndarray
    aperture_s: float
    vsel_tau_s: float
    ctle: tuple
    kick_dt_s: float
    kick_t0_s: float
    kick_table_v: np.ndarray
    kick_shift_v: np.ndarray
    generator: str = ""
    run: str = ""
    raw: dict = field(default_factory=dict, repr=False)

    def __getitem__(self, key):
        return self.raw[key]


def _fail(path, entry, problem):
    raise ParamsError(f"{path}: {entry}: {problem}")


def _get(path, data, dotted):
    node = data
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            _fail(path, dotted, "missing")
        node = node[part]
    return node


def _number(path, data, dotted, positive=False, low=None, high=None):
    value = _get(path, data, dotted)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(path, dotted, f"{value!r} is not a finite number")
    if positive and not value > 0:
        _fail(path, dotted, f"{value!r} must be > 0")
    if (low is not None and value < low) or (high is not None and value > high):
        _fail(path, dotted, f"{value!r} lies outside {low} .. {high}")
    return float(value)


def _array(path, data, dotted, shape=None, min_length=None, low=None, high=None):
    value = _get(path, data, dotted)
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        _fail(path, dotted, "not a (nested) list of numbers of one shape")
    if array.dtype == object or (array.ndim == 0):
        _fail(path, dotted, "not a (nested) list of numbers of one shape")
    if shape is not None and array.shape != tuple(shape):
        _fail(path, dotted, f"shape {list(array.shape)}, not {list(shape)}")
    if min_length is not None and (array.ndim != 1 or array.size < min_length):
        _fail(path, dotted, f"must be a list of at least {min_length} numbers, not of shape {list(array.shape)}")
    if not np.all(np.isfinite(array)):
        bad = tuple(int(i) for i in np.argwhere(~np.isfinite(array))[0])
        _fail(path, dotted, f"value at index {list(bad)} is not finite")
    if low is not None and array.min() < low or high is not None and array.max() > high:
        worst = array.min() if low is not None and array.min() < low else array.max()
        _fail(path, dotted, f"value {worst!r} lies outside {low} .. {high}")
    return array


def check_pi(path, entry, phases):
    """Raise ParamsError unless the 64 crossings (s) lie in [0, 250 ps) and move later each code.

    The step from code c to c+1 (and from 63 to 0) is taken modulo the WCK period; it must lie
    strictly between 0 and half a period, and the 64 steps must add up to one period.
    """
    if np.any(phases < 0) or np.any(phases >= WCK_PERIOD_S):
        c = int(np.flatnonzero((phases < 0) | (phases >= WCK_PERIOD_S))[0])
        _fail(path, entry, f"code {c}: {phases[c]!r} s lies outside 0 .. 250 ps")
    steps = (np.roll(phases, -1) - phases) % WCK_PERIOD_S
    for c, step in enumerate(steps):
        if not 0 < step < WCK_PERIOD_S / 2:
            _fail(path, entry, f"not monotonic: the step from code {c} to {(c + 1) % PI_CODES} "
                               f"is {step * 1e12:.3f} ps modulo 250 ps (it must move later)")
    if abs(steps.sum() - WCK_PERIOD_S) > 1e-15:
        _fail(path, entry, f"the 64 steps add up to {steps.sum() * 1e12:.3f} ps, not one 250 ps period")


def check_ctle_code(path, data, name, ui, pad_rx_v):
    """The checked entry `name` of the ctle section (e.g. "ctle.codes[0] (code 1)", reached in
    data by that dotted name, its parts holding no dot), without its code: a dict of CtleCode's
    other fields; ParamsError otherwise."""
    in_v = _array(path, data, f"{name}.in_v", min_length=CURVE_POINTS, low=-1.0, high=2.0)
    if np.any(np.diff(in_v) <= 0):
        j = int(np.flatnonzero(np.diff(in_v) <= 0)[0])
        _fail(path, f"{name}.in_v", f"does not rise at point {j + 1} ({in_v[j]!r} then {in_v[j + 1]!r} V)")
    out_v = _array(path, data, f"{name}.out_v", shape=in_v.shape, low=-1.0, high=2.0)
    low, high = float(pad_rx_v.min()), float(pad_rx_v.max())
    if low < in_v[0] or high > in_v[-1]:
        _fail(path, f"{name}.in_v", f"spans {in_v[0]:.4g} .. {in_v[-1]:.4g} V, but the DRAM pad's levels "
                                    f"(tx.pad_rx_v) reach {low:.4g} .. {high:.4g} V")
    step = _array(path, data, f"{name}.step", min_length=8)
    if abs(step[0]) > STEP_TOLERANCE or abs(step[-1] - 1) > STEP_TOLERANCE:
        _fail(path, f"{name}.step", f"not a normalised 0 -> 1 step: starts at {step[0]:.4g}, ends at {step[-1]:.4g}")
    a = _number(path, data, f"{name}.step_from_v", low=float(in_v[0]), high=float(in_v[-1]))
    b = _number(path, data, f"{name}.step_to_v", low=float(in_v[0]), high=float(in_v[-1]))
    if not a < b:
        _fail(path, f"{name}.step_to_v", f"{b!r} V is not above step_from_v ({a!r} V)")
    move = float(np.interp(b, in_v, out_v) - np.interp(a, in_v, out_v))
    if abs(move) < CURVE_MIN_MOVE_V:
        _fail(path, f"{name}.out_v", f"moves {move * 1e3:.3g} mV between the step's pad levels {a:.4g} and "
                                     f"{b:.4g} V: less than {CURVE_MIN_MOVE_V * 1e3:g} mV, no stage to normalise")
    return dict(in_v=in_v, out_v=out_v,
                dt_s=_number(path, data, f"{name}.dt_s", positive=True, high=ui),
                t0_s=_number(path, data, f"{name}.t0_s", low=-1e-9, high=1e-9),
                step=step, from_v=a, to_v=b, gain_v_per_v=move / (b - a),
                levels=check_ctle_levels(path, data, name, ui, in_v),
                **check_ctle_noise(path, data, name))


def check_ctle_noise(path, data, name):
    """The checked noise of the ctle entry `name` (its dotted name, as check_ctle_code's):
    {'noise_v': V rms, 'noise_band_hz': (low, high)}; ParamsError naming the entry otherwise
    (the entry or one of its numbers missing among them)."""
    entry = _get(path, data, f"{name}.noise")
    if not isinstance(entry, dict):
        _fail(path, f"{name}.noise", "not a JSON object (v_rms, band_hz, pad_v)")
    v = _number(path, data, f"{name}.noise.v_rms", low=0.0, high=NOISE_MAX_V)
    band = _array(path, data, f"{name}.noise.band_hz", shape=(2,))
    if not 0 < band[0] < band[1]:
        _fail(path, f"{name}.noise.band_hz", f"{band.tolist()} is not a band 0 < low < high (Hz)")
    _number(path, data, f"{name}.noise.pad_v", low=-1.0, high=2.0)
    return dict(noise_v=v, noise_band_hz=(float(band[0]), float(band[1])))


def check_ctle_levels(path, data, name, ui, in_v):
    """The checked levels of the ctle entry `name` (its dotted name, as check_ctle_code's): a
    tuple of CtleLevel; ParamsError (naming the entry) otherwise, a missing list among them."""
    entries = _get(path, data, f"{name}.levels")
    if not isinstance(entries, list) or len(entries) < LEVELS_MIN:
        _fail(path, f"{name}.levels", f"not a list of at least {LEVELS_MIN} pad levels' entries")
    out = []
    for j, entry in enumerate(entries):
        where = f"{name}.levels[{j}]"
        if not isinstance(entry, dict):
            _fail(path, where, "not a JSON object")
        holder = {"ctle": {"levels": {str(j): entry}}}
        dotted = f"ctle.levels.{j}"

        def number(key, **kw):
            try:
                return _number(path, holder, f"{dotted}.{key}", **kw)
            except ParamsError as error:
                raise ParamsError(str(error).replace(dotted, where)) from None

        def array(key, **kw):
            try:
                return _array(path, holder, f"{dotted}.{key}", **kw)
            except ParamsError as error:
                raise ParamsError(str(error).replace(dotted, where)) from None

        pad = number("pad_v", low=float(in_v[0]), high=float(in_v[-1]))
        a = number("step_from_v", low=float(in_v[0]), high=float(in_v[-1]))
        b = number("step_to_v", low=float(in_v[0]), high=float(in_v[-1]))
        if not a < b:
            _fail(path, f"{where}.step_to_v", f"{b!r} V is not above step_from_v ({a!r} V)")
        steps = {}
        for key in ("rise", "fall"):
            s = array(key, min_length=8)
            if abs(s[0]) > STEP_TOLERANCE or abs(s[-1] - 1) > STEP_TOLERANCE:
                _fail(path, f"{where}.{key}", f"not a normalised 0 -> 1 step: starts at {s[0]:.4g}, ends at {s[-1]:.4g}")
            steps[key] = s
        if out and not pad > out[-1].pad_v:
            _fail(path, f"{where}.pad_v", f"{pad!r} V does not rise from the level before ({out[-1].pad_v!r} V)")
        out.append(CtleLevel(pad_v=pad, dt_s=number("dt_s", positive=True, high=ui),
                             t0_s=number("t0_s", low=-1e-9, high=1e-9), rise=steps["rise"],
                             fall=steps["fall"], from_v=a, to_v=b))
    return tuple(out)


def check_ctle(path, data, ui, pad_rx_v):
    """The checked "ctle" section: a tuple of PEAKING_CODES CtleCode, index k the entry of peaking
    code k; ParamsError otherwise (a code missing, out of range or given twice among them)."""
    section = _get(path, data, "ctle")
    if not isinstance(section, dict):
        _fail(path, "ctle", "not a JSON object")
    entries = _get(path, data, "ctle.codes")
    if not isinstance(entries, list):
        _fail(path, "ctle.codes", f"not a list of the {PEAKING_CODES} peaking codes' entries")
    found = {}
    for i, entry in enumerate(entries):
        name = f"ctle.codes[{i}]"
        if not isinstance(entry, dict):
            _fail(path, name, "not a JSON object")
        if "code" not in entry:
            _fail(path, f"{name}.code", "missing")
        code = entry["code"]
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < PEAKING_CODES:
            _fail(path, f"{name}.code", f"{code!r} is not a peaking code (a whole number 0 .. {PEAKING_CODES - 1})")
        if code in found:
            _fail(path, f"{name}.code", f"peaking code {code} given twice (also ctle.codes[{found[code][0]}])")
        label = f"codes[{i}] (code {code})"
        found[code] = (i, check_ctle_code(path, {"ctle": {label: entry}}, f"ctle.{label}", ui, pad_rx_v))
    missing = [k for k in range(PEAKING_CODES) if k not in found]
    if missing:
        _fail(path, "ctle.codes", f"no entry for peaking code{'s' if len(missing) > 1 else ''} "
                                  f"{', '.join(str(k) for k in missing)} (one entry a code 0 .. {PEAKING_CODES - 1})")
    return tuple(CtleCode(code=k, **found[k][1]) for k in range(PEAKING_CODES))


def check_kick(path, data, aperture_s):
    """The checked "kick" section: {'kick_dt_s', 'kick_t0_s', 'kick_table_v', 'kick_shift_v'}
    (the module's docstring); ParamsError naming the entry otherwise (the entry missing among
    them)."""
    section = _get(path, data, "kick")
    if not isinstance(section, dict):
        _fail(path, "kick", "not a JSON object (code, dt_s, t0_s, shift_v, pad_v)")
    code = _get(path, data, "kick.code")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < PEAKING_CODES:
        _fail(path, "kick.code", f"{code!r} is not a peaking code (a whole number 0 .. {PEAKING_CODES - 1})")
    dt = _number(path, data, "kick.dt_s", positive=True, high=10e-12)
    t0 = _number(path, data, "kick.t0_s", low=-50e-12, high=50e-12)
    table = _array(path, data, "kick.shift_v", low=-KICK_MAX_V, high=KICK_MAX_V)
    if table.ndim != 2 or table.shape[0] != SLICERS or table.shape[1] < 2:
        _fail(path, "kick.shift_v", f"shape {list(table.shape)}, not {SLICERS} rows of at least 2 shifts")
    pad = _array(path, data, "kick.pad_v", shape=(4,), low=-1.0, high=2.0)
    if np.any(np.diff(pad) <= 0):
        _fail(path, "kick.pad_v", "the four levels do not rise")
    grid = t0 + dt * np.arange(table.shape[1])
    if not grid[0] <= aperture_s <= grid[-1]:
        _fail(path, "kick.shift_v", f"its grid {grid[0] * 1e12:g} .. {grid[-1] * 1e12:g} ps does not hold the "
                                    f"slicers' aperture (slicer.aperture_s, {aperture_s * 1e12:.3f} ps)")
    shift = np.array([np.interp(aperture_s, grid, row) for row in table])
    return dict(kick_dt_s=dt, kick_t0_s=t0, kick_table_v=table, kick_shift_v=shift)


def load(path, corner=None):
    """The checked Params of the JSON file at path; corner: the corner it must be (e.g. "ss")."""
    path = str(path)
    file = Path(path)
    if not file.is_file():
        raise ParamsError(f"{path}: missing (no such file)")
    text = file.read_text(errors="replace")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path}: line {error.lineno}, column {error.colno}: garbled JSON: {error.msg}") from None
    if not isinstance(data, dict):
        raise ParamsError(f"{path}: (top level): not a JSON object")
    if data.get("format") != FORMAT:
        why = (" (a format without one curve and step a peaking code)" if data.get("format") in FORMATS_REFUSED else
               " (a format without the slicers' kickback, kick)" if data.get("format") == FORMAT_WITHOUT_KICK else "")
        _fail(path, "format", f"{data.get('format')!r}, not {FORMAT!r}{why}")
    got_corner = _get(path, data, "corner")
    if not isinstance(got_corner, str) or not got_corner:
        _fail(path, "corner", f"{got_corner!r} is not a corner name")
    if corner is not None and got_corner != corner:
        _fail(path, "corner", f"the file is of corner {got_corner!r}, not {corner!r}")

    ui = _number(path, data, "ui_s", positive=True, high=1e-9)
    tables = {name: _array(path, data, f"tx.{name}", shape=TABLE_SHAPE, low=-1.0, high=2.0)
              for name in ("pad_rx_v", "pad_tx_v")}
    steps = {}
    for pad in ("rx", "tx"):
        s = _array(path, data, f"step.{pad}", min_length=8)
        if abs(s[0]) > STEP_TOLERANCE or abs(s[-1] - 1) > STEP_TOLERANCE:
            _fail(path, f"step.{pad}", f"not a normalised 0 -> 1 step: starts at {s[0]:.4g}, ends at {s[-1]:.4g}")
        steps[pad] = s
    xtalk = _array(path, data, "xtalk.rx_v_per_v", min_length=2, low=-1.0, high=1.0)
    phases = {}
    for name in ("ck_rise_s", "ckb_rise_s"):
        phases[name] = _array(path, data, f"pi.{name}", shape=(PI_CODES,))
        check_pi(path, f"pi.{name}", phases[name])
    taps = _array(path, data, "ladder.taps_v", shape=(TAPS,), low=-1.0, high=2.0)
    for m in range(TAPS // WINDOW):
        window = taps[WINDOW * m: WINDOW * (m + 1)]
        if np.any(np.diff(window) <= 0):
            j = int(np.flatnonzero(np.diff(window) <= 0)[0])
            _fail(path, "ladder.taps_v", f"window {m} does not rise at code {j + 1} (tap {WINDOW * m + j + 1})")
    ctle = check_ctle(path, data, ui, tables["pad_rx_v"])
    aperture = _number(path, data, "slicer.aperture_s", low=-50e-12, high=50e-12)
    kick = check_kick(path, data, aperture)
    return Params(
        path=path, corner=got_corner,
        vdd_v=_number(path, data, "vdd_v", positive=True),
        temp_c=_number(path, data, "temp_c"),
        wire_wck_scale=_number(path, data, "wire_wck_scale", positive=True),
        ui_s=ui,
        pad_rx_v=tables["pad_rx_v"], pad_tx_v=tables["pad_tx_v"],
        step_dt_s=_number(path, data, "step.dt_s", positive=True, high=ui),
        step_t0_s=_number(path, data, "step.t0_s", low=-1e-6, high=1e-6),
        step_rx=steps["rx"], step_tx=steps["tx"],
        xtalk_dt_s=_number(path, data, "xtalk.dt_s", positive=True, high=ui),
        xtalk_rx=xtalk,
        ck_rise_s=phases["ck_rise_s"], ckb_rise_s=phases["ckb_rise_s"],
        taps_v=taps,
        aperture_s=aperture,
        vsel_tau_s=_number(path, data, "vsel.tau_s", positive=True),
        ctle=ctle, **kick,
        generator=str(data.get("generator", "")), run=str(data.get("run", "")),
        raw=data,
    )
