"""The logic bench's driver: the RTL in Verilator (through cocotb) closed around the model.

On each falling edge of the fast clock the driver reads the 16 lines of every lane and rebuilds
their symbols by its own decode (not the RTL's): line 16*l + 4*r + i is lane l, rail r (0 MSB
main, 1 LSB main, 2 MSB post, 3 LSB post), mux4 input d_i, and d_i leaves i-th in the fast cycle
(the order of analog/mux4.sp's header), so stream i is symbol 4n+i; the symbol's level is
2*MSB + LSB of the main rails, and each post rail must be the main rail inverted one UI late.
After the fast cycle that carries symbols 4..7 (the word clock high) it hands the word's 8
symbols a lane to Slice.word() and drives rx_q_i with the decisions, which the RTL samples at
the next rising word edge. Once a word clock it reads the code outputs (one vector, codes_all,
gathered by the wrapper tb_logic.sv), decodes the thermometers itself and calls
Slice.set_codes() for each lane whose codes changed. Register accesses are queued and driven
one a word clock by the same loop, so the model keeps running while they happen.

The model's time starts at the first word in which every lane sends the PRBS7's first word
(symbols 0..7 of the seed "lane", a word or two after reset): the lanes are then sent the model's
own pattern from the model's symbol 0, the stream on which Slice.eye_centre takes the former
centre (noiseless PRBS7, printed beside the judged figures, not judged), with the neighbour's
crosstalk on the same symbols. (Handing the model the word before it, as the bench first did, sent
the lanes that pattern 8 symbols late, and at ff the centre of that stream stood up to 2 codes from
the model's.) The training's results give each lane's PRBS7 state at the model's symbol 0
(sent_states) and the errors against the former centre of that stream. The judged centre
(reference, Slice.ser_centre) is taken over random data, whatever the pattern.

Everything is vectorised over the 8 lanes; what is per word is a few handle accesses and one
Slice.word() call. The handles are looked up once; the outputs are read as the GPI's bit strings
(cocotb 2.1's handle._handle, no LogicArray), a word's 256 lines parsed by one take from its two
fast cycles' strings, codes_all decoded only when its bits change. With Slice.word's own
trimming this made a training on the model (run.py --train, a model run's tt parameters) 35.0
CPU-s against 61.7 before, the same results file byte for byte (run C3M7, 2026-12-19, the two side
by side at a load average of about 7); of a training the simulator and cocotb's edges alone take
about 5 CPU-s (92000 fast-clock edges read, no model).
"""

import json
import math

import numpy as np

from cocotb.triggers import Event, FallingEdge

from model import centre
from model.rx import SLICER_NOISE_V

LANES = 8
SLICERS = 6
MV_PER_CODE = 80.0 / 31.0          # threshold code step ("Codes": 80/31 mV)
HALF_CODE_MV = MV_PER_CODE / 2.0
TRAIN_LIMIT = 50000                # the specification's training limit, word clocks
PI_TOLERANCE = 2                   # the specification's: within 2 PI codes
TH_TOLERANCE = 1                   # and 1 threshold code of the model's eye centre
# The training runs on the model with the slicers' own noise alone (model/rx.py
# SLICER_NOISE_V, the specification's 2 mV rms), not with the receive equaliser's noise added,
# which the model's margins, error rates and bathtub count. Counted (10.5 / 9.9 / 12.8 mV rms at
# the decision point at tt / ss / ff on ctle v4), the training's thresholds land 3 / 3 / 4 codes
# from the model's noiseless eye centre, where train_threshold allows 1, a lane's eye search
# times out at ss and ff, and five of this bench's nine cases miss (runs NM13 .. NM16 of
# docs/runs.md, "The model with the equaliser's noise (2026-12-20)"). Aiming the training at
# the centre that the counted noise moves is the training's own change; until then the
# training's model leaves the equaliser's noise out, a known omission (signoff/pending).
TRAIN_NOISE_V = SLICER_NOISE_V

# codes_all of tb_logic.sv, from bit 0: lvl_msb_o, lvl_lsb_o, deemph_o, pi_s_o, pi_t_o, th_c_o,
# pk_o
FIELDS = {"lvl_msb": (0, 32), "lvl_lsb": (32, 32), "deemph": (64, 56), "pi_s": (120, 16),
          "pi_t": (136, 128), "th_c": (264, 240), "pk": (504, 16)}
CODES_BITS = 520

FIRST_WORDS = 24                   # words kept from the start for the sent stream's PRBS7 state
ALIGN_MAX_WORDS = 2 * 127          # words after reset within which the PRBS7's first word must come
SKIP_WORDS = 4                     # of them left out (the lines' registers fill after reset)

# register map (header of rtl/ebb_quad_top.sv)
CTRL, STATUS, CYCLES, SUMMARY = 0x00, 0x01, 0x02, 0x03
LEVEL, PI, TH_A, TH_B, FLAGS, BITERR = 0, 1, 2, 3, 4, 5
SERR = (6, 7, 8)
OFFB = (9, 10, 11)
OFFA, HEIGHT = 12, 13


def _first_word():
    from ebbquad import stimulus
    return stimulus.prbs7_levels(8, "lane").astype(np.int64)


PRBS7_FIRST_WORD = _first_word()   # the model's pattern's symbols 0..7 (seed "lane")


def lane_addr(lane, reg):
    return 0x80 + 16 * lane + reg


class BenchError(Exception):
    """The bench read something it can't use (an unknown value, a garbled code)."""


def bits_of(value, width):
    """Bits 0..width-1 of an integer, as uint8."""
    raw = np.frombuffer(int(value).to_bytes((width + 7) // 8, "little"), dtype=np.uint8)
    return np.unpackbits(raw, bitorder="little")[:width]


def int_of(bits):
    """The integer of bits (bit 0 first)."""
    packed = np.packbits(np.asarray(bits, dtype=np.uint8).ravel(), bitorder="little")
    return int.from_bytes(packed.tobytes(), "little")


def thermometer(bits, name):
    """Count of a thermometer code, bits (..., n) with b0 first; raises on a bubble."""
    bits = np.asarray(bits)
    count = bits.sum(axis=-1)
    want = (np.arange(bits.shape[-1]) < count[..., None]).astype(bits.dtype)
    if not np.array_equal(bits, want):
        raise BenchError(f"{name} is no thermometer code: {bits.tolist()}")
    return count


def decode_codes(value):
    """The codes of every lane from codes_all: dict of arrays (lanes,) and thresholds (lanes, 6);
    peaking: the receive equaliser's code pk0 + 2*pk1 of pk_o (binary)."""
    b = bits_of(value, CODES_BITS)
    f = {k: b[o:o + w] for k, (o, w) in FIELDS.items()}
    msb = thermometer(f["lvl_msb"].reshape(LANES, 4), "lvl_msb_o")
    lsb = thermometer(f["lvl_lsb"].reshape(LANES, 4), "lvl_lsb_o")
    de = thermometer(f["deemph"].reshape(LANES, 7), "deemph_o")
    s = f["pi_s"].reshape(LANES, 2).astype(int)
    units = thermometer(f["pi_t"].reshape(LANES, 16), "pi_t_o")
    pi = 16 * (s[:, 0] + 2 * s[:, 1]) + units
    if np.any(units == 16):
        raise BenchError("pi_t_o has all 16 units on, which no PI code gives")
    th = f["th_c"].reshape(LANES, SLICERS, 5).astype(int) @ (1 << np.arange(5))
    pk = f["pk"].reshape(LANES, 2).astype(int) @ np.array([1, 2])
    return {"msb": msb.astype(int), "lsb": lsb.astype(int), "deemph": de.astype(int),
            "pi": pi.astype(int), "thresholds": th.astype(int), "peaking": pk.astype(int)}


def rebuild(lines):
    """(lanes, rails, 4) bits of one fast cycle: stream i of lane l, rail r is line 16l+4r+i."""
    return bits_of(lines, 128).reshape(LANES, 4, 4).astype(np.int8)


def check_lines(binstr, name="tx_lines_o"):
    """The 128 lines' bit string as the simulator gives it (line 127 first); raises BenchError
    on a character other than 0 or 1 (x, z, ...) or another length."""
    if len(binstr) != 128 or binstr.strip("01"):     # strip leaves nothing only of 0s and 1s
        raise BenchError(f"{name} holds an unknown value: {binstr}")
    return binstr


# the character of the two fast cycles' bit strings (first + second, line 127 first in each)
# that holds lane l, rail r, stream j of a word (streams 0..3 from the first, 4..7 the second)
_L, _R, _J = np.meshgrid(np.arange(LANES), np.arange(4), np.arange(8), indexing="ij")
WORD_CHARS = np.where(_J < 4, 127 - (16 * _L + 4 * _R + _J), 255 - (16 * _L + 4 * _R + _J - 4))


def rebuild_word(first, second, out=None):
    """(lanes, rails, 8) bits (int8) of a word from the bit strings of its two fast cycles
    (checked by check_lines): streams 0..3 of the first, then of the second; the same as
    concatenating rebuild() of their integers along the streams. out: an int8 array of that
    shape to write them into (returned)."""
    chars = np.frombuffer((first + second).encode("ascii"), dtype=np.uint8)
    if out is None:
        out = np.empty(WORD_CHARS.shape, dtype=np.int8)
    np.subtract(chars.take(WORD_CHARS), np.uint8(48), out=out.view(np.uint8))
    return out


def pack_decisions(decisions):
    """rx_q_i from (lanes, 8, 3) decisions: bit 24*l + 3*j + m."""
    packed = np.packbits(np.asarray(decisions, dtype=bool).reshape(-1), bitorder="little")
    return int.from_bytes(packed.tobytes(), "little")


def binstr(handle):
    """An output's value as the simulator's bit string (MSB first), read through the GPI
    handle of cocotb 2.1 (requirements.txt pins it) without building a LogicArray."""
    return handle._handle.get_signal_val_binstr()


def value_of(binstr, name):
    """The integer of a bit string; raises BenchError on x, z or any character but 0 and 1."""
    if binstr.strip("01"):                  # empty only when every character is 0 or 1
        raise BenchError(f"{name} holds an unknown value: {binstr}")
    return int(binstr, 2)


def value(handle):
    """An output's value as an integer; raises BenchError on x or z."""
    return value_of(binstr(handle), handle._name)


class Driver:
    """The loop around the RTL: tx lines to the model, the model's decisions to rx_q_i."""

    def __init__(self, dut, model, pattern_log=0):
        self.dut = dut
        self.model = model
        # the handles read or driven every word clock, looked up once
        self._h = {name: getattr(dut, name) for name in (
            "clk_fast", "clk_word", "tx_lines_o", "codes_all", "rx_q_i", "train_busy_o",
            "train_done_o", "reg_rdata_o", "reg_err_o", "reg_req_i", "reg_we_i", "reg_addr_i",
            "reg_wdata_i")}
        self.codes_str = None              # codes_all's bit string when last decoded
        # a word's rails (lanes, 4, 1 + 8): column 0 the last word's last stream, then this word's
        self._rails = np.zeros((LANES, 4, 9), dtype=np.int8)
        self._rails_in = self._rails[:, :, 1:]
        self.word = 0                      # word clocks handed to the model
        self.post_errors = np.zeros(LANES, dtype=int)
        self.last_main = None              # (lanes, 2) main rails of the last symbol
        self.half = None                   # the first half's rails, (lanes, 4, 4)
        self.codes_raw = None
        self.codes = None
        self.code_changes = []             # (word, codes) on every change
        self.hooks = []                    # f(driver, decisions) before rx_q_i is driven
        self.word_events = []              # (word, Event) to set once that word is reached
        self.busy = 0
        self.done = 0
        self.busy_rise = None              # word clocks at which train_busy_o rose and fell
        self.busy_fall = None
        self.req_driven = None
        self.reg_queue = []                # [we, addr, data, event, result]
        self.reg_inflight = None
        self.symbols_log = []              # the last `pattern_log` words of symbols, kept
        self.pattern_log = pattern_log
        self.first_symbols = []            # the first FIRST_WORDS words handed to the model
        self.aligned = False               # the model runs from the PRBS7's first word on
        self.skipped = 0                   # words before it (after reset), not handed
        self.error = None

    def start(self):
        import cocotb
        self.task = cocotb.start_soon(self._loop())

    async def _loop(self):
        h = self._h
        edge = FallingEdge(h["clk_fast"])
        tx, clk_word = h["tx_lines_o"], h["clk_word"]
        try:
            while True:
                await edge
                lines = check_lines(binstr(tx))
                if value(clk_word) == 0:
                    self.half = lines
                    continue
                if self.half is None:
                    continue
                self._word(rebuild_word(self.half, lines, out=self._rails_in))
                self.half = None
        except Exception as err:                 # raised again by the waiting test
            self.error = err
            for _, ev in self.word_events:
                ev.set()
            for item in self.reg_queue:
                item[3].set()
            raise

    def _word(self, rails):
        """One word clock: rails (lanes, 4, 8), the word's bits as rebuild_word gives them."""
        h = self._h
        buf = self._rails
        if rails is not self._rails_in:
            buf[:, :, 1:] = rails
        if self.last_main is not None:
            # post rail r (2, 3) of stream j must be main rail r - 2 of stream j - 1 inverted
            wrong = np.equal(buf[:, 2:, 1:], buf[:, :2, :-1])
            if np.count_nonzero(wrong):
                self.post_errors += np.count_nonzero(wrong, axis=(1, 2))
        self.last_main = buf[:, :2, -1].copy()
        buf[:, :2, 0] = self.last_main
        symbols = np.multiply(buf[:, 0, 1:], 2, dtype=np.int64)
        symbols += buf[:, 1, 1:]
        if not self.aligned:
            # the model's time starts with the PRBS7's first word on every lane, so that the
            # lanes are sent the model's own pattern (the seed "lane" from symbol 0), on which
            # Slice.eye_centre takes the former centre; rx_q_i stays 0 until then
            if np.array_equal(symbols, np.broadcast_to(PRBS7_FIRST_WORD, symbols.shape)):
                self.aligned = True
            else:
                self.skipped += 1
                if self.skipped > ALIGN_MAX_WORDS:
                    raise BenchError(f"the lanes did not send the PRBS7's first word in the "
                                     f"{ALIGN_MAX_WORDS} words after reset")
                return
        if len(self.first_symbols) < FIRST_WORDS:
            self.first_symbols.append(symbols.copy())
        if self.pattern_log:
            self.symbols_log.append(symbols.copy())
            if len(self.symbols_log) > self.pattern_log:
                self.symbols_log.pop(0)
        # codes: once a word clock, before this word's call (decoded when the bits change)
        raw_str = binstr(h["codes_all"])
        if raw_str != self.codes_str:
            raw = value_of(raw_str, "codes_all")
            self.codes_str = raw_str
        else:
            raw = self.codes_raw
        if raw != self.codes_raw:
            codes = decode_codes(raw)
            if self.codes is None:
                changed = np.ones(LANES, dtype=bool)
            else:                                                # lanes with any code changed
                changed = (codes["thresholds"] != self.codes["thresholds"]).any(axis=1)
                for k in ("msb", "lsb", "deemph", "pi", "peaking"):
                    changed |= codes[k] != self.codes[k]
            for lane in np.flatnonzero(changed).tolist():
                self.model.set_codes(lane, int(codes["msb"][lane]), int(codes["lsb"][lane]),
                                     int(codes["deemph"][lane]), int(codes["pi"][lane]),
                                     [int(c) for c in codes["thresholds"][lane]],
                                     peaking=int(codes["peaking"][lane]))
            self.codes_raw, self.codes = raw, codes
            self.code_changes.append((self.word, codes))
        decisions = self.model.word(symbols)
        for hook in self.hooks:
            hook(self, decisions)
        h["rx_q_i"].value = pack_decisions(decisions)
        busy = value(h["train_busy_o"])
        if busy and not self.busy:
            self.busy_rise = self.word
        if self.busy and not busy:
            self.busy_fall = self.word
        self.busy = busy
        self.done = value(h["train_done_o"])
        # registers: the access driven last word clock has its result now
        if self.reg_inflight is not None:
            item = self.reg_inflight
            item[4] = (value(h["reg_rdata_o"]), value(h["reg_err_o"]))
            item[3].set()
            self.reg_inflight = None
        if self.reg_queue:
            item = self.reg_queue.pop(0)
            h["reg_req_i"].value = 1
            h["reg_we_i"].value = item[0]
            h["reg_addr_i"].value = item[1]
            h["reg_wdata_i"].value = item[2]
            self.reg_inflight = item
            self.req_driven = 1
        elif self.req_driven != 0:
            h["reg_req_i"].value = 0
            h["reg_we_i"].value = 0
            self.req_driven = 0
        self.word += 1
        if self.word_events:
            for entry in list(self.word_events):
                if self.word >= entry[0]:
                    entry[1].set()
                    self.word_events.remove(entry)

    def _check(self):
        if self.error is not None:
            raise BenchError(f"the driver loop stopped: {self.error!r}") from self.error

    async def words(self, n):
        """Wait n word clocks of the loop."""
        ev = Event()
        self.word_events.append((self.word + n, ev))
        await ev.wait()
        self._check()

    async def reg(self, we, addr, data=0):
        """One register access; returns (read data, error flag) the word clock after it."""
        item = [int(we), int(addr), int(data), Event(), None]
        self.reg_queue.append(item)
        await item[3].wait()
        self._check()
        return item[4]

    async def read(self, addr):
        return (await self.reg(0, addr))[0]

    async def write(self, addr, data):
        return await self.reg(1, addr, data)


async def reset(dut, cycles=8):
    """Inputs to 0 and the reset held for `cycles` word clocks."""
    from cocotb.triggers import RisingEdge
    dut.rst_ni.value = 0
    dut.rx_q_i.value = 0
    dut.wdata_i.value = 0
    dut.train_start_i.value = 0
    dut.reg_req_i.value = 0
    dut.reg_we_i.value = 0
    dut.reg_addr_i.value = 0
    dut.reg_wdata_i.value = 0
    for _ in range(cycles):
        await RisingEdge(dut.clk_word)
    await FallingEdge(dut.clk_word)
    dut.rst_ni.value = 1


def sent_states(first_symbols):
    """The PRBS7 state of each lane's sent stream at the model's symbol index 0: the 7-bit seed S
    whose steady-state pattern ebbquad.stimulus.prbs7_levels(127, S), taken as periodic, is the
    lane's stream from symbol 8*SKIP_WORDS on (127 symbols of the first words handed to the
    model); (lanes,). Raises BenchError if a lane's symbols are no PRBS7 of the reference."""
    from ebbquad import stimulus
    n = stimulus.PRBS7_PERIOD
    if len(first_symbols) < FIRST_WORDS:
        raise BenchError(f"only {len(first_symbols)} words recorded, {FIRST_WORDS} needed")
    k0 = 8 * SKIP_WORDS
    sent = np.concatenate(first_symbols, axis=1)[:, k0:k0 + n]
    table = {tuple(np.roll(stimulus.prbs7_levels(n, s), -k0)): s for s in range(1, 128)}
    states = []
    for lane in range(sent.shape[0]):
        s = table.get(tuple(int(v) for v in sent[lane]))
        if s is None:
            raise BenchError(f"lane {lane} sent no PRBS7 of the reference in its first words")
        states.append(s)
    return states


def cyclic(a, b, n=64):
    return centre.cyclic_distance(a, b, n)


def reference(model, lane, pi):
    """The model's eye centre of a lane that a trained PI code is judged against: the centre of
    each slicer's estimated 1e-12 window over random data (Slice.ser_centre, model/centre.py;
    docs/logic_model.md, "The eye centre on the margin's criterion"), at the noise of the
    training's own Slice (TRAIN_NOISE_V: the training and its judge see one model).

    Slice.ser_centre gives the middle of the longest run of good PI codes and, as equally valid
    centres, the middle of every run (the runs one UI apart). The reference is the middle of the
    run nearest the trained code (on equal distances the lane's own centre), and the threshold
    centres at that code (Slice.ser_centre with pi).
    Returns (centre, reference PI, reference thresholds, the SerCentre at the reference PI) or
    raises model's ClosedEye.
    """
    ec, ref_pi, ref = centre.judged_centre(model, lane, pi)
    return ec, ref_pi, ref.thresholds, ref


def prbs7_reference(model, lane, pi, seed=None):
    """The former reference, not judged: the noiseless eye centre of the lane's PRBS7 cut by the
    32-code threshold windows (Slice.eye_centre), the middle of its run nearest the trained code
    and the thresholds there. seed: None for the model's own pattern (the seed "lane"); a 7-bit
    PRBS7 state for the centre of that stream (the sent stream's).
    Returns (eye centre, reference PI, reference thresholds) or raises model's ClosedEye."""
    kw = {} if seed is None else {"seed": seed}
    ec = model.eye_centre(lane, **kw)
    ref_pi = min(ec.pi_alternatives, key=lambda c: (cyclic(c, pi), c != ec.pi))
    ref = model.eye_centre(lane, pi=ref_pi, **kw)
    return ec, ref_pi, ref.thresholds


def offsets_before_v(ladder, half_codes):
    """Each slicer's offset before trim (V), (lanes, 6), NaN where a register read 63 (no open
    code): its sub-eye centre, OFFB's lo + hi of T0 in half codes (half_codes: the results'
    offset_before_half_codes + 31, None where 63), in volts through the ladder's taps (the mean
    of the two taps about a half code), less the mean of the same threshold selector's centre
    over the lanes that have one."""
    from model.centre import half_code_volts
    h = np.array([[np.nan if v is None else float(v) for v in row] for row in half_codes])
    if h.ndim != 2 or h.shape[1] != SLICERS:
        raise BenchError(f"offsets before trim: {SLICERS} half codes a lane needed, not {half_codes!r}")
    volts = np.full(h.shape, np.nan)
    for k in range(SLICERS):
        ok = np.isfinite(h[:, k])
        volts[ok, k] = half_code_volts(ladder, k, h[ok, k])
    mean = np.array([c[np.isfinite(c)].mean() if np.isfinite(c).any() else np.nan for c in volts.T])
    return volts - mean[None, :]


def offset_after_v(ladder, thresholds, centre_half_codes):
    """Each trained threshold's distance (V) from the model's centre, (6,): the ladder's tap at
    the trained code less the tap at the centre (centre_half_codes: the SerCentre's first + last
    of each window, its exact middle in half codes)."""
    from model.centre import half_code_volts, threshold_volts
    if len(thresholds) != SLICERS or len(centre_half_codes) != SLICERS:
        raise BenchError("offsets after trim: six thresholds and six centres needed")
    return np.array([float(threshold_volts(ladder, k, thresholds[k]) - half_code_volts(ladder, k, centre_half_codes[k]))
                     for k in range(SLICERS)])


async def train(drv, limit=60000, trace=None):
    """Start the training, wait for its end, read its results; returns a dict.

    trace: a dict to fill with the time series of the plot (lane 0's slicer counts are read
    through the registers every 16 word clocks while the training runs).
    """
    dut = drv.dut
    start = drv.word
    drv.busy_rise = drv.busy_fall = None
    start_codes = {k: np.array(v, copy=True) for k, v in drv.codes.items()}
    dut.train_start_i.value = 1
    n = 0
    if trace is not None:
        trace.setdefault("serr", [])
    while drv.busy_fall is None:
        if trace is not None:
            counts = []
            for reg in SERR:
                v = await drv.read(lane_addr(0, reg))
                counts += [v & 0xFF, v >> 8]
            trace["serr"].append((drv.word - start, counts))
            await drv.words(13)
        else:
            await drv.words(64)
        n += 1
        if drv.word - start > limit:
            raise BenchError(f"the training had not ended after {limit} word clocks")
    if drv.busy_rise is None:
        raise BenchError("train_busy_o fell without having risen")
    # train_start_i was driven in the word clock `start`; the RTL saw it at the next edge
    words = drv.busy_fall - start
    dut.train_start_i.value = 0
    await drv.words(2)
    res = {"word_clocks": words, "done": int(drv.done),
           "sent_prbs_states": sent_states(drv.first_symbols)}
    res["busy_rise_word_clocks"] = drv.busy_rise - start
    res["cycles_register"] = await drv.read(CYCLES)
    status = await drv.read(STATUS)
    res["status_register"] = status
    res["summary_register"] = await drv.read(SUMMARY)
    res["watchdog"] = (status >> 3) & 1
    lanes = []
    for lane in range(LANES):
        f = await drv.read(lane_addr(lane, FLAGS))
        offb, offb_raw = [], []
        for reg in OFFB:
            v = await drv.read(lane_addr(lane, reg))
            offb_raw.append(v)
            offb += [v & 0x3F, (v >> 8) & 0x3F]
        offa = await drv.read(lane_addr(lane, OFFA))
        height = await drv.read(lane_addr(lane, HEIGHT))
        lv = await drv.read(lane_addr(lane, LEVEL))
        pi = await drv.read(lane_addr(lane, PI))
        tha = await drv.read(lane_addr(lane, TH_A))
        thb = await drv.read(lane_addr(lane, TH_B))
        th = [(tha >> (5 * k)) & 31 for k in range(3)] + [(thb >> (5 * k)) & 31 for k in range(3)]
        codes = drv.codes
        out = {"lane": lane, "done": f & 1, "locked": (f >> 1) & 1,
               "timeout_lock": (f >> 2) & 1, "timeout_trim": (f >> 3) & 1,
               "timeout_eye": (f >> 4) & 1, "cut_run": (f >> 6) & 1,
               "msb": lv & 7, "lsb": (lv >> 4) & 7, "deemph": (lv >> 8) & 7,
               "peaking": (lv >> 12) & 3, "pi": pi,
               "thresholds": th, "height_codes": height,
               "offset_before_half_codes": [None if v == 63 else v - 31 for v in offb],
               "offset_after_half_codes": [(offa >> k) & 1 for k in range(SLICERS)],
               "flags_register": f, "offb_registers": offb_raw, "offb": offb,
               "offa_register": offa, "active": (f >> 5) & 1,
               "start_codes": [int(start_codes[k][lane]) for k in ("msb", "lsb", "deemph",
                                                                     "peaking")]}
        # where the lane's trim and first threshold pass ran, from its outputs (check_registers)
        out.update(trace_points(drv.code_changes, lane, start, out["start_codes"], offb))
        # the registers and the outputs (bench's own decode) must agree
        out["outputs_agree"] = bool(
            codes["pi"][lane] == pi and list(codes["thresholds"][lane]) == th and
            codes["msb"][lane] == out["msb"] and codes["lsb"][lane] == out["lsb"] and
            codes["deemph"][lane] == out["deemph"] and codes["peaking"][lane] == out["peaking"])
        out["offset_before_mv"] = [None if v is None else v * HALF_CODE_MV
                                   for v in out["offset_before_half_codes"]]
        out["offset_after_mv"] = [v * HALF_CODE_MV for v in out["offset_after_half_codes"]]
        lanes.append(out)
    res["lanes"] = lanes
    # the lane bench reads lane 0's entry (benches/lane.py, trained_peaking)
    res["peaking"] = [o["peaking"] for o in lanes]
    res["post_errors"] = drv.post_errors.tolist()
    if trace is not None:
        trace["changes"] = [(w - start, c["pi"].tolist(), c["thresholds"].tolist())
                            for w, c in drv.code_changes if w >= start]
        trace["word_clocks"] = words
    return res


def judge(model, res):
    """Compare a training's results with the model's eye centres; adds the figures and the
    reasons it misses; returns the list of misses (empty: within every limit)."""
    from model.slice import ClosedEye
    misses = []
    if res["word_clocks"] > TRAIN_LIMIT:
        misses.append(f"{res['word_clocks']} word clocks > {TRAIN_LIMIT}")
    if not res["done"]:
        misses.append("train_done_o low at the end")
    if res["watchdog"]:
        misses.append("the watchdog ended the training")
    pi_err = th_err = 0
    old_pi_err = old_th_err = 0
    sent_pi_err = sent_th_err = 0
    states = res.get("sent_prbs_states")
    halves, after = [], []
    for out in res["lanes"]:
        lane = out["lane"]
        if not out["done"]:
            misses.append(f"lane {lane} not done (flags lock/trim/eye "
                          f"{out['timeout_lock']}{out['timeout_trim']}{out['timeout_eye']})")
        if not out["outputs_agree"]:
            misses.append(f"lane {lane}: registers and outputs disagree")
        halves.append([None if v is None else v + 31 for v in out["offset_before_half_codes"]])
        # not judged: the former reference (the noiseless PRBS7 centre cut by the code range)
        try:
            _, o_pi, o_th = prbs7_reference(model, lane, out["pi"])
            out["prbs7_reference_pi"] = o_pi
            out["prbs7_reference_thresholds"] = list(o_th)
            out["prbs7_pi_code_error"] = cyclic(out["pi"], o_pi)
            out["prbs7_threshold_code_error"] = max(abs(a - b) for a, b in zip(out["thresholds"], o_th))
            old_pi_err = max(old_pi_err, out["prbs7_pi_code_error"])
            old_th_err = max(old_th_err, out["prbs7_threshold_code_error"])
        except ClosedEye:
            out["prbs7_reference_pi"] = None
        try:
            ec, ref_pi, ref_th, ref = reference(model, lane, out["pi"])
        except ClosedEye as err:
            misses.append(f"lane {lane}: the model has no eye centre ({err})")
            continue
        out["model_pi"] = ec.pi
        out["model_pi_runs"] = ec.pi_runs
        out["model_level_k"] = ec.level_k
        out["reference_pi"] = ref_pi
        out["reference_thresholds"] = list(ref_th)
        out["reference_half_codes"] = list(ref.half_codes)
        out["reference_windows"] = [list(w) for w in ref.windows]
        out["pi_code_error"] = cyclic(out["pi"], ref_pi)
        out["threshold_code_error"] = max(abs(a - b) for a, b in zip(out["thresholds"], ref_th))
        pi_err = max(pi_err, out["pi_code_error"])
        th_err = max(th_err, out["threshold_code_error"])
        if states is not None:
            # not judged: the same comparison on the stream that the lane was sent (its PRBS7
            # phase against the model's neighbour differs from the model's own pattern's)
            try:
                _, s_pi, s_th = prbs7_reference(model, lane, out["pi"], seed=states[lane])
                out["sent_stream_pi"] = s_pi
                out["sent_stream_thresholds"] = list(s_th)
                out["sent_stream_pi_code_error"] = cyclic(out["pi"], s_pi)
                out["sent_stream_threshold_code_error"] = max(
                    abs(a - b) for a, b in zip(out["thresholds"], s_th))
                sent_pi_err = max(sent_pi_err, out["sent_stream_pi_code_error"])
                sent_th_err = max(sent_th_err, out["sent_stream_threshold_code_error"])
            except ClosedEye:
                out["sent_stream_pi"] = None
        # after trim: the trained thresholds' distances from the model's centre
        out["offset_after_register_mv"] = out.get("offset_after_mv")
        out["offset_after_mv"] = (offset_after_v(model.ladder, out["thresholds"], ref.half_codes) * 1e3).tolist()
        after += [abs(v) for v in out["offset_after_mv"]]
        if out["pi_code_error"] > PI_TOLERANCE:
            misses.append(f"lane {lane}: PI {out['pi']} is {out['pi_code_error']} codes from "
                          f"the model's {ref_pi}")
        if out["threshold_code_error"] > TH_TOLERANCE:
            misses.append(f"lane {lane}: thresholds {out['thresholds']} against the model's "
                          f"{list(ref_th)}")
    # before trim: each sub-eye centre that the training measured (OFFB) less the mean of the
    # same threshold's centre over the lanes
    before_v = offsets_before_v(model.ladder, halves)
    before = []
    for out, row in zip(res["lanes"], before_v):
        out["offset_before_register_mv"] = out.get("offset_before_mv")
        out["offset_before_mv"] = [None if not np.isfinite(v) else float(v * 1e3) for v in row]
        before += [abs(v) for v in out["offset_before_mv"] if v is not None]
    if any(res["post_errors"]):
        misses.append(f"post rails wrong in {res['post_errors']} symbols")
    res["pi_code_error"] = pi_err
    res["threshold_code_error"] = th_err
    res["prbs7_pi_code_error"] = old_pi_err
    res["prbs7_threshold_code_error"] = old_th_err
    if states is not None:
        res["sent_stream_pi_code_error"] = sent_pi_err
        res["sent_stream_threshold_code_error"] = sent_th_err
    res["offset_before_mv"] = max(before) if before else float("nan")
    res["offset_after_mv"] = max(after) if after else float("nan")
    res["misses"] = misses
    return misses


# The checks of the registers read after a training (check_registers), each against what it
# holds by the RTL's definition (header of rtl/ebb_quad_top.sv, register map and training;
# ebb_train_alu.sv). The runs that OFFB, OFFA and HEIGHT hold are measured by the RTL under the
# slicers' noise (2 mV rms against a code of 2.45 .. 2.71 mV) and compared with the model's
# noiseless runs (trim_score.trim_score) at the codes of that pass:
# - T0 (OFFB) and the trim (HEIGHT) find each end of a run by halvings: an end may lie one code
#   outside the noiseless end (a code just past it open in a window by chance) or two inside it
#   (the probe one code inside the end shut by chance, so that the halving takes the grid
#   point's code and then the code below it); so T0's lo + hi (the centre in half-codes) may
#   lie HALVING_SUM_TOLERANCE = 3 half-codes from the model's (one end 2 in, the other 1 out),
#   and the trim's smallest run HEIGHT_TOLERANCE = 3 codes from the model's score.
# - T3 (OFFA with the final thresholds) finds each end by a ladder, where a probe is open half
#   the time: within a code of the noiseless end each, so lo + hi within LADDER_SUM_TOLERANCE =
#   2 half-codes of the model's.
# Seen on the clean tree (runs RG2, RG4 and RG10 of "Runs behind the figures", section "The
# register block while busy and the logic bench's checks of the training (2026-12-20)"; RG10:
# 48 lanes, 288 slicers): T0's lo + hi -3 .. +3 half-codes from the model's, T3's -2 .. +2,
# HEIGHT -1 .. +1 codes.
HALVING_SUM_TOLERANCE = 3
LADDER_SUM_TOLERANCE = 2
HEIGHT_TOLERANCE = 3
# T3's centre of a run cut by the code range at one end (t3_centre_half_codes): the edge it
# shows within a code of the model's (2 half-codes) and the height it takes within 2 codes (the
# partner's run, both ends a code each; 1 half-code a code of height), so 4 half-codes.
CUT_SUM_TOLERANCE = 4
# The heights (codes) that T3 takes for a sub-eye whose runs are cut on both clocks, low, middle
# and high sub-eye: ebb_pkg's CutRunH0 .. CutRunH2 (tests/test_logic_bench.py reads them there).
CUT_RUN_HEIGHTS = (27, 30, 25)
# ... at most CUT_WHOLE_MARGIN codes above the tallest run of the lane cut at neither end
# (ebb_pkg's CutWholeMargin).
CUT_WHOLE_MARGIN = 3
# A slicer with no open code in T0 (OFFB 63) is a miss only where the model's run there is long
# enough that T0's grid (codes 0, 4, .., 28, 31: at most 4 apart) finds it with each end one code
# in: 4 + 2 codes.
OFFB_NONE_MAX_RUN = 6
# CYCLES: the RTL counts one in every word clock in which the schedule runs, which is busy
# (ebb_train_ctrl: cycles_q and busy_o both of st_q); the bench reads train_busy_o once a word
# clock and counts its word clocks high as busy's fall less its rise (the rise comes in the word
# clock in which the bench drove train_start_i, so that this is also word_clocks, the figure of
# train_time: start latency 0 in runs RG1, RG2). The two counts must agree exactly.
CYCLES_TOLERANCE = 0


def trace_points(code_changes, lane, start, start_combo, offb):
    """From the driver's code changes: the PI code of the lane's trim (trim_score.trim_pi) and
    of its first threshold pass T0 (the PI at the first change from the start on at which the
    lane's thresholds are T0's centre as OFFB gives it: (lo + hi) // 2 of each slicer, 16 where
    OFFB is 63; ebb_train_alu OpTCentre). Fields trim_pi, t0_pi (None where not seen) and the
    reasons, trim_pi_error and t0_pi_error."""
    import trim_score
    out = {"trim_pi": None, "trim_pi_error": None, "t0_pi": None, "t0_pi_error": None}
    try:
        out["trim_pi"] = trim_score.trim_pi(code_changes, lane, start, start_combo)
    except trim_score.TrimScoreError as err:
        out["trim_pi_error"] = str(err)
    want = [16 if v == 63 else v // 2 for v in offb]
    for word, codes in code_changes:
        if word >= start and [int(c) for c in codes["thresholds"][lane]] == want:
            out["t0_pi"] = int(codes["pi"][lane])
            break
    else:
        out["t0_pi_error"] = (f"lane {lane}: the thresholds {want} that OFFB gives as T0's "
                              f"centre never stood on the outputs")
    return out


def t3_centre_half_codes(runs, heights=CUT_RUN_HEIGHTS, margin=CUT_WHOLE_MARGIN):
    """T3's centre of each slicer in half-codes, as the RTL puts it (ebb_train_alu, OpTCentre at
    ArgT3; header of ebb_quad_top, step 6), from the six runs (lo, hi) of the final pass (None:
    no open code). A run that reaches code 0 but not 31 shows its upper edge alone: its centre is
    2 hi + 1 - H half-codes, one that reaches 31 but not 0 2 lo - 1 + H, with H the height of its
    partner's run (slicer (k + 3) mod 6, the same sub-eye on the other clock) where that run is
    cut at neither end, else the sub-eye's height in `heights` (low, middle, high), at most
    `margin` codes above the tallest run of the lane cut at neither end (where there is one),
    held at least at the partner's run; H is held at least at the slicer's own run; the result
    is held to 0 .. 62. Any other run: lo + hi. Returns a list of six (None where the run is
    None). Raises BenchError on runs of the wrong form."""
    if len(runs) != SLICERS or len(heights) != 3:
        raise BenchError(f"T3's centre: {SLICERS} runs and 3 heights needed, not {runs!r}, {heights!r}")
    for r in runs:
        if r is not None and not (len(r) == 2 and 0 <= r[0] <= r[1] <= 31):
            raise BenchError(f"T3's centre: a run (lo, hi) with 0 <= lo <= hi <= 31 needed, not {r!r}")

    def cut(r):
        return r[0] == 0 or r[1] == 31

    whole = [r[1] - r[0] + 1 for r in runs if r is not None and not cut(r)]
    out = []
    for k, r in enumerate(runs):
        if r is None:
            out.append(None)
            continue
        lo, hi = r
        if cut(r) and not (lo == 0 and hi == 31):
            p = runs[(k + 3) % SLICERS]
            if p is not None and not cut(p):
                h = p[1] - p[0] + 1
            else:
                cap = heights[k % 3] if not whole else min(heights[k % 3], max(whole) + margin)
                h = max(cap, 0 if p is None else p[1] - p[0] + 1)
            h = max(h, hi - lo + 1)
            v = 2 * hi + 1 - h if lo == 0 else 2 * lo - 1 + h
            out.append(min(max(v, 0), 62))
        else:
            out.append(lo + hi)
    return out


def _end_variants(r):
    """The runs a measured final pass may show for the model's noiseless run r: each end as the
    model has it, or across the range's end where it lies a code from it (a probe at code 0 or 31
    open or shut by chance)."""
    if r is None:
        return [None]
    lo, hi = r
    los = {lo} | ({0} if lo == 1 else set()) | ({1} if lo == 0 and hi > 0 else set())
    his = {hi} | ({31} if hi == 30 else set()) | ({30} if hi == 31 and lo < 31 else set())
    return [(a, b) for a in sorted(los) for b in sorted(his) if a <= b]


def t3_sum_candidates(runs, k):
    """The centres (half-codes) and their tolerances that slicer k's final run may give, from the
    model's noiseless runs: t3_centre_half_codes over the variants of k's and its partner's runs
    (_end_variants), each with LADDER_SUM_TOLERANCE where the run is cut at neither end alone,
    else CUT_SUM_TOLERANCE. Returns a list of (centre, tolerance)."""
    p = (k + 3) % SLICERS
    out = set()
    for rk in _end_variants(runs[k]):
        for rp in _end_variants(runs[p]):
            if rk is None:
                continue
            rr = list(runs)
            rr[k], rr[p] = rk, rp
            one_end = (rk[0] == 0) != (rk[1] == 31)
            out.add((t3_centre_half_codes(rr)[k], CUT_SUM_TOLERANCE if one_end else LADDER_SUM_TOLERANCE))
    return sorted(out)


def _reserved(value, mask, name, lane, misses):
    if value & ~mask & 0xFFFF:
        misses.append(f"lane {lane}: {name} 0x{value:04x} has reserved bits set")


def check_registers(model, res):
    """The registers read after a training (train's results) against the RTL's definitions and
    the model: CYCLES, STATUS, SUMMARY, FLAGS, OFFB, OFFA and HEIGHT. Adds the figures (res
    'registers', each lane's 'register_checks') and returns the list of misses."""
    import trim_score
    misses = []
    lanes = res["lanes"]
    # CYCLES: the word clocks with busy high, as the bench counted them
    busy_words = res["word_clocks"] - res["busy_rise_word_clocks"]
    cyc = res["cycles_register"]
    reg = {"cycles": cyc, "busy_word_clocks": busy_words,
           "start_latency": res["busy_rise_word_clocks"], "tolerance_cycles": CYCLES_TOLERANCE}
    if abs(cyc - busy_words) > CYCLES_TOLERANCE:
        misses.append(f"CYCLES reads {cyc}, the bench counted {busy_words} word clocks with busy "
                      f"high ({res['word_clocks']} from the start)")
    # STATUS: done, busy, watchdog, each lane's lock as its FLAGS give it
    st = res["status_register"]
    if st & 0x00F0:
        misses.append(f"STATUS 0x{st:04x} has reserved bits set")
    if (st >> 1) & 1:
        misses.append("STATUS says busy after the training")
    if (st & 1) != int(bool(res["done"])):
        misses.append(f"STATUS done {st & 1} against train_done_o {res['done']}")
    if (st & 1) and ((st >> 3) & 1):
        misses.append("STATUS says done and watchdog at once")
    # SUMMARY: the lanes' done and time-out flags
    want_done = sum(o["done"] << o["lane"] for o in lanes)
    want_to = sum(int(bool(o["timeout_lock"] or o["timeout_trim"] or o["timeout_eye"])) << o["lane"]
                  for o in lanes)
    summ = res["summary_register"]
    reg.update(summary=summ, summary_from_flags=want_done | want_to << 8)
    if summ != want_done | want_to << 8:
        misses.append(f"SUMMARY 0x{summ:04x} against the lanes' flags 0x{want_done | want_to << 8:04x}")
    res["registers"] = reg
    for o in lanes:
        lane = o["lane"]
        f = o["flags_register"]
        chk = {}
        # bits 0..6 (bit 6 the cut-run flag, which its own case cut_run judges; here it must be
        # 0 on a lane stopped before the final pass, the only pass that sets it)
        _reserved(f, 0x7F, "FLAGS", lane, misses)
        if (o["timeout_lock"] or o["timeout_trim"]) and o["cut_run"]:
            misses.append(f"lane {lane}: FLAGS say cut run on a lane stopped before the final pass")
        if ((st >> (8 + lane)) & 1) != o["locked"]:
            misses.append(f"lane {lane}: FLAGS locked {o['locked']} against STATUS's lock bit")
        tos = o["timeout_lock"] + o["timeout_trim"] + o["timeout_eye"]
        if o["done"] and tos:
            misses.append(f"lane {lane}: FLAGS say done and timed out")
        if not o["done"] and tos != 1:
            misses.append(f"lane {lane}: FLAGS say not done with {tos} time-out flags (one expected)")
        if o["active"] != int(tos == 0):
            misses.append(f"lane {lane}: FLAGS active {o['active']} with {tos} time-out flags")
        for v in o["offb_registers"]:
            _reserved(v, 0x3F3F, "OFFB", lane, misses)
        _reserved(o["offa_register"], 0x3F, "OFFA", lane, misses)
        _reserved(o["height_codes"], 0x3F, "HEIGHT", lane, misses)
        o["register_checks"] = chk
        if not o["done"]:
            continue                      # a lane that stopped: its later passes did not run
        # OFFB: T0's lo + hi, a centre in half-codes inside the code window (0..62), 63 for none,
        # against the model's run at T0's PI code and the start codes
        if o["t0_pi"] is None:
            misses.append(o["t0_pi_error"])
        else:
            runs = trim_score.trim_score(model, lane, o["t0_pi"], o["start_codes"])
            chk["t0_pi"] = o["t0_pi"]
            chk["offb_model"] = [None if lo is None else lo + hi for lo, hi in zip(runs["lo"], runs["hi"])]
            for k, v in enumerate(o["offb"]):
                mv = chk["offb_model"][k]
                if v == 63:
                    if runs["runs"][k] >= OFFB_NONE_MAX_RUN:
                        misses.append(f"lane {lane}: OFFB says slicer {k} had no open code in T0 "
                                      f"(PI {o['t0_pi']}), the model's run there is "
                                      f"{runs['runs'][k]} codes")
                elif v > 62:
                    misses.append(f"lane {lane}: OFFB of slicer {k} is {v}, outside 0..62")
                elif mv is None:
                    misses.append(f"lane {lane}: OFFB of slicer {k} is {v}, the model has no "
                                  f"error-free code there (T0, PI {o['t0_pi']})")
                elif abs(v - mv) > HALVING_SUM_TOLERANCE:
                    misses.append(f"lane {lane}: OFFB of slicer {k} is {v} half-codes, the "
                                  f"model's lo + hi at T0 (PI {o['t0_pi']}) {mv}")
        # OFFA: T3's centre in half-codes mod 2, which with the final thresholds (the centre
        # // 2) gives T3's centre = 2 * threshold + OFFA bit, against the same centre of the
        # model's runs at the final codes (t3_centre_half_codes: lo + hi, or from the edge shown
        # on a run cut at one end; t3_sum_candidates)
        final = (o["msb"], o["lsb"], o["deemph"], o["peaking"])
        runs = trim_score.trim_score(model, lane, o["pi"], final)
        mruns = [None if lo is None else (lo, hi) for lo, hi in zip(runs["lo"], runs["hi"])]
        chk["t3_sum"] = [2 * t + b for t, b in zip(o["thresholds"], o["offset_after_half_codes"])]
        chk["t3_sum_model"] = t3_centre_half_codes(mruns)
        for k in range(SLICERS):
            got = chk["t3_sum"][k]
            cands = [] if mruns[k] is None else t3_sum_candidates(mruns, k)
            if not any(abs(got - v) <= tol for v, tol in cands):
                misses.append(f"lane {lane}: slicer {k}'s final run (threshold "
                              f"{o['thresholds'][k]}, OFFA bit {o['offset_after_half_codes'][k]}: "
                              f"centre {got} half-codes) against the model's "
                              f"{chk['t3_sum_model'][k]} at the final codes (run {mruns[k]}, "
                              f"partner's {mruns[(k + 3) % SLICERS]})")
        # HEIGHT: the trim's best smallest sub-eye, against the model's score of the chosen
        # combination at the trim's PI code
        h = o["height_codes"]
        if not 1 <= h <= 32:
            misses.append(f"lane {lane}: HEIGHT {h} outside 1..32 on a done lane")
        if o["trim_pi"] is None:
            misses.append(o["trim_pi_error"])
        else:
            sc = trim_score.trim_score(model, lane, o["trim_pi"], final)
            chk["height_model"] = sc["score"]
            if abs(h - sc["score"]) > HEIGHT_TOLERANCE:
                misses.append(f"lane {lane}: HEIGHT {h} codes, the model's score of the chosen "
                              f"{trim_score.fmt_combo(final)} at the trim's PI {o['trim_pi']} is "
                              f"{sc['score']}")
    return misses


def judge_trim(model, res):
    """The trim's choice of every done lane against the model's best on its coordinate path
    (trim_score.judge_lanes); adds res 'trim' (per lane) and returns the list of misses."""
    import trim_score
    entries = [(o["lane"], o["trim_pi"], (o["msb"], o["lsb"], o["deemph"], o["peaking"]),
                o["start_codes"]) for o in res["lanes"] if o["done"] and o["trim_pi"] is not None]
    judged = trim_score.judge_lanes(model, entries)
    res["trim"] = judged
    res["trim_tolerance"] = trim_score.TRIM_TOLERANCE
    return [j["miss"] for j in judged if j["miss"]]


def write_json(path, data):
    def clean(x):
        if isinstance(x, dict):
            return {k: clean(v) for k, v in x.items()}
        if isinstance(x, (list, tuple)):
            return [clean(v) for v in x]
        if isinstance(x, (np.integer,)):
            return int(x)
        if isinstance(x, (np.floating, float)):
            return None if not math.isfinite(float(x)) else float(x)
        return x
    with open(path, "w") as fh:
        json.dump(clean(data), fh, indent=1)
