"""Stimulus of the lane: PRBS7, Gray mapping, driver rails, post-cursor copies, mux4 streams, PWL.

What the logic does in RTL is done here in Python for the transistor benches:

- PRBS7 of polynomial x^7 + x^6 + 1 (period 127), from a named 7-bit initial state
  ("Design of a PAM4 transmitter for a PAM4-binary bridge", Section 3.3.2).
- Gray mapping of bit pairs (first bit of a pair the MSB) to PAM4 levels: 00, 01, 11, 10 ->
  0, 1, 2, 3 (same thesis, Section 3.3.3).
- The rails of the binary-weighted driver: level = 2*MSB + LSB, so the MSB rail is level // 2
  and the LSB rail level % 2 (the driver's MSB legs are twice its LSB legs).
- The post-cursor copies: each rail inverted and one UI late (same thesis, Section 3.3.4).
- Each rail split into the four 2 GBd streams of its mux4: stream i carries symbols i, i+4, ...
- PWL text for trapezoid sources with 25 ps edges (0-100 %).

Timing (docs/conventions.md, "Timing of the serialiser"): symbol k of the rail leaves the mux4
in the window [t0 + k*UI, t0 + (k+1)*UI) with t0 a rising edge of ck0. Stream i must hold the
value of symbol k = 4n+i over its whole window, so it changes 250 ps (half a 2 GHz period) after
the start of the window and holds from there for one period: the value of symbol k is on d_i
from t0 + k*UI - 250 ps to t0 + k*UI + 250 ps.
"""

import numpy as np

UI = 125e-12                  # s, one symbol at 8 GBd
STREAMS = 4                   # mux4 inputs per rail
STREAM_PERIOD = STREAMS * UI  # s, one 2 GBd bit of a stream
EDGE = 25e-12                 # s, 0-100 % edge of every bench trapezoid
# Bias currents from outside the IP (docs/conventions.md, "Bench sources"), each given by the
# benches as {I/res_scale}: the design values of analog/drv.sp (12 mA full scale from 100 uA)
# and analog/pi.sp (25 uA).
IREF_A = 100e-6
IBIAS_A = 25e-6

PRBS7_PERIOD = 127
# Named initial states (7 bits, never 0). The lane and the neighbour DQ use different ones.
PRBS7_SEEDS = {
    "lane": 0b1111111,
    "neighbour": 0b0101101,
}

# Gray mapping, bit pair (msb, lsb) -> level, and back.
GRAY_TO_LEVEL = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
LEVEL_TO_GRAY = {level: pair for pair, level in GRAY_TO_LEVEL.items()}


def _seed_state(seed):
    if isinstance(seed, str):
        if seed not in PRBS7_SEEDS:
            raise ValueError(f"no PRBS7 seed named {seed!r}; the named ones are {sorted(PRBS7_SEEDS)}")
        state = PRBS7_SEEDS[seed]
    else:
        state = seed
    if isinstance(state, bool) or not isinstance(state, (int, np.integer)) or not 0 < state < 128:
        raise ValueError(f"PRBS7 initial state {seed!r} is not a named seed or a 7-bit number other than 0")
    return int(state)


def prbs7(count, seed="lane"):
    """`count` bits of PRBS7 (x^7 + x^6 + 1) from a named initial state (or a 7-bit number).

    Fibonacci form: the state holds the last seven bits, s6 the oldest; each new bit is
    s6 xor s5, i.e. b[n] = b[n-7] xor b[n-6], and is the bit put out. The state's bits, oldest
    first, are b[-7] .. b[-1].
    """
    if count < 0:
        raise ValueError("count must not be negative")
    state = _seed_state(seed)
    out = np.empty(count, dtype=np.int8)
    for n in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out[n] = bit
    return out


def seed_bits(seed="lane"):
    """The seven bits b[-7] .. b[-1] that precede the output of prbs7(seed)."""
    state = _seed_state(seed)
    return np.array([(state >> (6 - k)) & 1 for k in range(7)], dtype=np.int8)


def gray_levels(bits):
    """PAM4 levels 0..3 from bit pairs (first bit of each pair the MSB), Gray mapped."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) % 2:
        raise ValueError("gray_levels needs a flat, even number of bits")
    if np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must be 0 or 1")
    msb, lsb = bits[0::2], bits[1::2]
    # 00 -> 0, 01 -> 1, 11 -> 2, 10 -> 3: level = 2*msb + (msb xor lsb)
    return (2 * msb + (msb ^ lsb)).astype(np.int8)


def gray_bits(levels):
    """Bit pairs (flat, MSB first) from PAM4 levels 0..3: the inverse of gray_levels."""
    levels = np.asarray(levels)
    if np.any((levels < 0) | (levels > 3)):
        raise ValueError("levels must be 0..3")
    msb = levels >> 1
    lsb = msb ^ (levels & 1)
    out = np.empty(2 * len(levels), dtype=np.int8)
    out[0::2], out[1::2] = msb, lsb
    return out


def prbs7_levels(count, seed="lane"):
    """`count` PAM4 symbols of PRBS7 (2 bits a symbol); the symbol sequence repeats after 127."""
    return gray_levels(prbs7(2 * count, seed))


def rails(levels):
    """(msb, lsb) rails of the binary-weighted driver: level = 2*msb + lsb."""
    levels = np.asarray(levels)
    if np.any((levels < 0) | (levels > 3)):
        raise ValueError("levels must be 0..3")
    return (levels >> 1).astype(np.int8), (levels & 1).astype(np.int8)


def post_copy(rail, previous=0):
    """The post-cursor copy of a rail: inverted and one UI late (post[k] = not rail[k-1]).

    `previous` is the rail's bit in the UI before rail[0].
    """
    rail = np.asarray(rail, dtype=np.int8)
    return (1 - np.concatenate(([previous], rail[:-1]))).astype(np.int8)


def split_streams(rail, count=STREAMS):
    """The `count` streams of a rail's mux: stream i carries symbols i, i+count, ..."""
    rail = np.asarray(rail)
    if len(rail) % count:
        raise ValueError(f"the rail's length {len(rail)} is not a multiple of {count}")
    return [rail[i::count].copy() for i in range(count)]


def interleave(streams):
    """The rail from its streams: the inverse of split_streams."""
    lengths = {len(s) for s in streams}
    if len(lengths) != 1:
        raise ValueError("streams of unequal length")
    out = np.empty(len(streams) * lengths.pop(), dtype=np.asarray(streams[0]).dtype)
    for i, s in enumerate(streams):
        out[i::len(streams)] = s
    return out


def stream_changes(stream, index, t0=0.0):
    """Change times and values of stream `index` (0..3) of a mux4.

    The value of symbol k = 4n + index is set at t0 + k*UI - 250 ps and held one 2 GBd period.
    Returns (times, values): values[n] holds from times[n] to times[n+1].
    """
    stream = np.asarray(stream)
    k = np.arange(len(stream)) * STREAMS + index
    return t0 + k * UI - STREAM_PERIOD / 2, stream


def pwl_points(times, values, v_of, edge=EDGE, t_start=0.0):
    """(t, v) corners of a trapezoid waveform: value values[n] from times[n] on.

    Each change starts at its time and takes `edge` (0-100 %). Before times[0] (and from
    t_start) the waveform holds v_of(values[0]). Times must be at least `edge` apart.
    """
    times = np.asarray(times, dtype=float)
    if len(times) == 0:
        raise ValueError("no values")
    if np.any(np.diff(times) < edge):
        raise ValueError("changes closer than one edge")
    pts = [(min(t_start, times[0]), v_of(values[0]))]
    last = v_of(values[0])
    for t, val in zip(times, values):
        v = v_of(val)
        if v == last:
            continue
        pts.append((t, last))
        pts.append((t + edge, v))
        last = v
    return pts


def pwl_text(points):
    """The PWL( ... ) argument for a source, wrapped into continuation lines."""
    parts = [f"{t * 1e12:.3f}p {v:.6g}" for t, v in points]
    lines, line = [], "PWL("
    for p in parts:
        if len(line) + len(p) > 100:
            lines.append(line)
            line = "+ "
        line += p + " "
    lines.append(line.rstrip() + ")")
    return "\n".join(lines)


def mux_stream_points(levels, t_offset=0.0):
    """{port: PWL corners (s, 0/1)} of the sixteen 2 GBd mux4 streams (dm0..dm3, dl0..dl3,
    pm0..pm3, pl0..pl3: MSB and LSB main, MSB and LSB post) for a symbol sequence.

    Symbol k leaves the serialiser in [k*UI, (k+1)*UI), t_offset later; the post rails are the
    inverted copies one UI late. The first value of each stream holds from t = 0 (its first
    change time is negative for streams 0 and 1 and is clipped to 0).
    """
    msb, lsb = rails(levels)
    out = {}
    for prefix, rail in {"dm": msb, "dl": lsb, "pm": post_copy(msb), "pl": post_copy(lsb)}.items():
        for i, stream in enumerate(split_streams(rail)):
            times, values = stream_changes(stream, i)
            times = np.maximum(times + t_offset, 0.0)
            keep = np.concatenate(([True], np.diff(times) > 0))
            out[f"{prefix}{i}"] = pwl_points(times[keep], values[keep], lambda b: float(b), t_start=0.0)
    return out


def symbol_changes(levels, t0=0.0):
    """Change times of a one-symbol-a-UI waveform: symbol k from t0 + k*UI."""
    return t0 + np.arange(len(levels)) * UI, np.asarray(levels)


def linearity_pattern(hold_ui=8):
    """Each of the four levels held for `hold_ui` UI, rising: the pattern of RLM."""
    return np.repeat(np.arange(4, dtype=np.int8), hold_ui)
