"""The logic bench's cases (cocotb 2.1 with Verilator 5.046): the RTL against the model of
8 DQ lanes and WCK. rtl/tb/logic/run.py builds and runs them and prints the results.

Each case writes its figures to $LOGIC_OUT/<case>.json; a case passes when it raises nothing.
Parameters of the model: model/params/<corner>.json from the characterisation; where that file
is not committed the case runs on the model's synthetic test input
(tests/cases/model_params_synthetic.json, a hand-made file, no corner) and says so.
"""

import os
import pathlib
import sys

import numpy as np

import cocotb

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import bench  # noqa: E402
from bench import LANES, SLICERS, lane_addr  # noqa: E402
from ebbquad import stimulus  # noqa: E402
from model import params as mparams  # noqa: E402
from model.slice import Slice  # noqa: E402

SYNTHETIC = ROOT / "tests" / "cases" / "model_params_synthetic.json"
OUT = pathlib.Path(os.environ.get("LOGIC_OUT", ROOT / "build" / "logic" / "cases"))


def params_for(corner):
    """(Params, path, note) of a corner: model/params/CORNER.json, else the synthetic file."""
    path = pathlib.Path(os.environ.get("LOGIC_PARAMS_DIR", ROOT / "model" / "params")) / f"{corner}.json"
    if path.is_file():
        return mparams.load(path, corner=corner), str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path), ""
    note = (f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} is not committed: "
            f"ran on the synthetic test input {SYNTHETIC.relative_to(ROOT)}")
    return mparams.load(SYNTHETIC), str(SYNTHETIC.relative_to(ROOT)), note


def record(name, data):
    OUT.mkdir(parents=True, exist_ok=True)
    bench.write_json(OUT / f"{name}.json", data)


async def start(dut, model, **kw):
    await bench.reset(dut)
    drv = bench.Driver(dut, model, **kw)
    drv.start()
    await drv.words(4)
    return drv


async def train_case(dut, name, corner, trace_path=None, **slice_kw):
    if os.environ.get("LOGIC_TRACE_CASE") == name:      # a trace of another case, for study
        trace_path = "1"
    p, path, note = params_for(corner)
    slice_kw.setdefault("noise_v", bench.TRAIN_NOISE_V)
    model = Slice(p, **slice_kw)
    drv = await start(dut, model)
    trace = {} if trace_path else None
    res = await bench.train(drv, trace=trace)
    misses = bench.judge(model, res)
    # the registers read after the training, and the trim's choice, each a miss of the case
    misses += bench.check_registers(model, res)
    misses += bench.judge_trim(model, res)
    res.update(case=name, params=path, note=note, slice=dict(
        (k, v) for k, v in slice_kw.items() if k != "offsets_v"))
    record(name, res)
    if trace_path:
        trace.update(params=path, case=name)
        bench.write_json(OUT / f"{name}_trace.json", trace)
    assert not misses, "; ".join(misses)
    return res


@cocotb.test()
async def registers(dut):
    """Reset values, read-back, refused writes and unmapped addresses."""
    model = Slice(params_for("tt")[0], noise=False)
    drv = await start(dut, model)
    checks = []

    async def expect(addr, want, what):
        got, err = await drv.reg(0, addr)
        checks.append((what, hex(addr), got, want, got == want))
        assert got == want, f"{what}: 0x{addr:02x} reads 0x{got:04x}, not 0x{want:04x}"

    async def expect_err(err, want, what):
        checks.append((what, err, want, err == want))
        assert err == want, f"{what}: error flag {err}, not {want}"

    # reset values
    await expect(bench.CTRL, 0x0001, "CTRL reset: PRBS on")
    st = await drv.read(bench.STATUS)
    assert st & 0xF == 0, f"STATUS reset 0x{st:04x}: done, busy, error and watchdog must be 0"
    await expect(bench.CYCLES, 0, "CYCLES reset")
    await expect(bench.SUMMARY, 0, "SUMMARY reset")
    for lane in range(LANES):
        await expect(lane_addr(lane, bench.LEVEL), 0x1132, f"lane {lane} LEVEL reset 2/3/1, peaking 1")
        await expect(lane_addr(lane, bench.PI), 0, f"lane {lane} PI reset")
        await expect(lane_addr(lane, bench.TH_A), 16 | 16 << 5 | 16 << 10, f"lane {lane} TH_A reset")
        await expect(lane_addr(lane, bench.TH_B), 16 | 16 << 5 | 16 << 10, f"lane {lane} TH_B reset")
        for reg in bench.OFFB:
            await expect(lane_addr(lane, reg), 63 | 63 << 8, f"lane {lane} OFFB reset")
        for reg in (bench.OFFA, bench.HEIGHT):
            await expect(lane_addr(lane, reg), 0, f"lane {lane} register {reg} reset")
        # FLAGS: no flag but the lock (the checker locks on the model's live decisions)
        f = await drv.read(lane_addr(lane, bench.FLAGS))
        checks.append((f"lane {lane} FLAGS reset", f))
        assert f & ~0x2 == 0, f"lane {lane} FLAGS reads 0x{f:04x} after reset"
    codes = drv.codes
    assert np.all(codes["msb"] == 2) and np.all(codes["lsb"] == 3) and np.all(codes["deemph"] == 1)
    assert np.all(codes["pi"] == 0) and np.all(codes["thresholds"] == 16)
    assert np.all(codes["peaking"] == 1), f"pk_o after reset: {codes['peaking'].tolist()}"
    assert all(model.codes[l]["peaking"] == 1 for l in range(LANES))

    # the peaking field alone, each code, on one lane and its pk_o bits (pk0 + 2*pk1)
    for pk in (3, 0, 2, 1):
        _, err = await drv.write(lane_addr(6, bench.LEVEL), 0x0132 | pk << 12)
        await expect_err(err, 0, f"LEVEL write, peaking {pk}")
        await drv.words(2)
        await expect(lane_addr(6, bench.LEVEL), 0x0132 | pk << 12, f"LEVEL read-back, peaking {pk}")
        assert drv.codes["peaking"][6] == pk, f"pk_o of lane 6 gives {drv.codes['peaking'][6]}, not {pk}"
        assert model.codes[6]["peaking"] == pk, "the model did not take the lane's peaking code"
        assert list(drv.codes["peaking"][:6]) == [1] * 6 and drv.codes["peaking"][7] == 1, \
            "another lane's peaking code moved"
        assert (drv.codes["msb"][6], drv.codes["lsb"][6], drv.codes["deemph"][6]) == (2, 3, 1)

    # read-back and the outputs
    _, err = await drv.write(lane_addr(5, bench.LEVEL), 0x2714)      # msb 4, lsb 1, de 7, pk 2
    await expect_err(err, 0, "LEVEL write in range")
    _, err = await drv.write(lane_addr(5, bench.PI), 45)
    _, err = await drv.write(lane_addr(5, bench.TH_B), 3 | 30 << 5 | 17 << 10)
    await drv.words(2)
    await expect(lane_addr(5, bench.LEVEL), 0x2714, "LEVEL read-back")
    await expect(lane_addr(5, bench.PI), 45, "PI read-back")
    await expect(lane_addr(5, bench.TH_B), 3 | 30 << 5 | 17 << 10, "TH_B read-back")
    codes = drv.codes
    assert (codes["msb"][5], codes["lsb"][5], codes["deemph"][5], codes["pi"][5]) == (4, 1, 7, 45)
    assert codes["peaking"][5] == 2
    assert list(codes["thresholds"][5]) == [16, 16, 16, 3, 30, 17]
    assert codes["pi"][4] == 0 and codes["msb"][4] == 2, "another lane moved"
    assert model.codes[5]["pi"] == 45, "the model did not take the lane's new PI"

    # refused writes: the error flag rises, nothing changes
    for addr, data, what in ((lane_addr(5, bench.LEVEL), 0x0005, "MSB level 5"),
                             (lane_addr(5, bench.LEVEL), 0x0050, "LSB level 5"),
                             (lane_addr(5, bench.LEVEL), 0x0814, "reserved LEVEL bit 11"),
                             (lane_addr(5, bench.LEVEL), 0x4714, "reserved LEVEL bit 14"),
                             (lane_addr(5, bench.LEVEL), 0x8714, "reserved LEVEL bit 15"),
                             (lane_addr(5, bench.PI), 64, "PI 64"),
                             (lane_addr(5, bench.TH_A), 0x8000, "reserved TH_A bit"),
                             (bench.CTRL, 0x0008, "reserved CTRL bit 3"),
                             (bench.CTRL, 0x8000, "reserved CTRL bit 15 (PRBS bit 0)"),
                             (lane_addr(5, bench.FLAGS), 1, "write to FLAGS (read only)"),
                             (bench.CYCLES, 1, "write to CYCLES (read only)"),
                             (0x05, 0, "write to unmapped 0x05"),
                             (lane_addr(5, 0xE), 0, "write to unmapped lane register 0xE")):
        await drv.write(bench.STATUS, 0x0004)                        # clear the flag
        _, err = await drv.reg(0, bench.CTRL)
        await expect_err(err, 0, f"flag clear before {what}")
        _, err = await drv.write(addr, data)
        _, err = await drv.reg(0, bench.CTRL)
        await expect_err(err, 1, what)
        await expect(lane_addr(5, bench.LEVEL), 0x2714, f"LEVEL unchanged after {what}")
        await expect(lane_addr(5, bench.PI), 45, f"PI unchanged after {what}")
        await expect(lane_addr(5, bench.TH_A), 16 | 16 << 5 | 16 << 10, f"TH_A unchanged after {what}")
        await expect(bench.CTRL, 0x0001, f"CTRL unchanged after {what}")
    # unmapped reads: sticky flag
    await drv.write(bench.STATUS, 0x0004)
    for addr in (0x04, 0x7F, lane_addr(0, 0xE), lane_addr(7, 0xF)):
        _, err = await drv.reg(0, addr)
        _, err = await drv.reg(0, bench.CTRL)
        await expect_err(err, 1, f"read of unmapped 0x{addr:02x}")
        _, err = await drv.reg(0, bench.CTRL)
        await expect_err(err, 1, f"flag still set after 0x{addr:02x}")
        await drv.write(bench.STATUS, 0x0004)
    assert dut.reg_err_o.value == 0
    # a code write while the training is busy is refused
    dut.train_start_i.value = 1
    await drv.words(4)
    assert drv.busy, "the training did not start"
    _, err = await drv.write(lane_addr(2, bench.TH_A), 1 | 2 << 5 | 3 << 10)
    _, err = await drv.reg(0, bench.CTRL)
    await expect_err(err, 1, "TH_A write while busy")
    assert list(drv.codes["thresholds"][2][:3]) != [1, 2, 3]
    record("registers", {"case": "registers", "checks": len(checks)})


@cocotb.test()
async def tx_order(dut):
    """The tx lines: PRBS7 of the reference, post copies, and mission words."""
    model = Slice(params_for("tt")[0], noise=False)
    drv = await start(dut, model, pattern_log=64)
    await drv.words(64)
    sent = np.concatenate(drv.symbols_log, axis=1)                # (lanes, 512)
    ref = np.tile(stimulus.prbs7_levels(127), 6)
    starts = [k for k in range(127) if np.array_equal(sent[0, :127], ref[k:k + 127])]
    assert len(starts) == 1, "lane 0 does not send PRBS7 of the reference"
    k = starts[0]
    for lane in range(LANES):
        assert np.array_equal(sent[lane], ref[k:k + sent.shape[1]]), f"lane {lane} differs"
    assert not drv.post_errors.any(), f"post rails wrong: {drv.post_errors.tolist()}"
    # mission words: PRBS off, a known word a lane
    await drv.write(bench.CTRL, 0x0000)
    words = [(0x1B4E * (l + 1)) & 0xFFFF for l in range(LANES)]
    dut.wdata_i.value = sum(w << (16 * l) for l, w in enumerate(words))
    drv.symbols_log.clear()
    await drv.words(8)
    got = drv.symbols_log[-1]
    for lane, w in enumerate(words):
        msb = np.array([(w >> (2 * j + 1)) & 1 for j in range(8)])
        lsb = np.array([(w >> (2 * j)) & 1 for j in range(8)])
        want = stimulus.gray_levels(np.ravel(np.column_stack((msb, lsb))))
        assert np.array_equal(got[lane], want), f"lane {lane}: {got[lane]} for word {w:04x}"
    assert not drv.post_errors.any(), f"post rails wrong: {drv.post_errors.tolist()}"
    record("tx_order", {"case": "tx_order", "prbs_symbols_compared": int(sent.size),
                        "post_errors": drv.post_errors.tolist()})


@cocotb.test()
async def train_tt(dut):
    """Training on the model at tt: every lane done within the limits."""
    await train_case(dut, "train_tt", "tt", trace_path=os.environ.get("LOGIC_TRACE"))


@cocotb.test()
async def train_ss(dut):
    """Training on the model at ss."""
    await train_case(dut, "train_ss", "ss")


@cocotb.test()
async def train_ff(dut):
    """Training on the model at ff."""
    await train_case(dut, "train_ff", "ff")


@cocotb.test()
async def closed_eye(dut):
    """The model's levels shorted: no code opens the eye, so the training must end in a
    time-out flag on every lane, with train_done_o low, within the schedule's worst case."""
    p, path, note = params_for("tt")
    model = Slice(p, closed=True)
    drv = await start(dut, model)
    res = await bench.train(drv)
    flags = [(o["timeout_lock"], o["timeout_trim"], o["timeout_eye"]) for o in res["lanes"]]
    # CYCLES, STATUS, SUMMARY and FLAGS of lanes that stopped (no model run is read for them)
    reg_misses = bench.check_registers(model, res)
    res.update(case="closed_eye", params=path, note=note, register_misses=reg_misses)
    record("closed_eye", res)
    assert not reg_misses, "; ".join(reg_misses)
    assert not res["done"] and value_of(dut.train_done_o) == 0, "done with a closed eye"
    assert all(not o["done"] for o in res["lanes"]), "a lane is done with a closed eye"
    assert all(any(f) for f in flags), f"a lane ended with no time-out flag: {flags}"
    assert res["word_clocks"] <= bench.TRAIN_LIMIT


def value_of(handle):
    return bench.value(handle)


def three_sigma_offsets(sign):
    """Every slicer offset at 3 sigma (33 mV) on the tt model: sign +1 in the sign that moves each
    slicer's centre code toward 15.5 (v > threshold + offset: a positive offset moves the centre
    code down), -1 the same draws negated, away from it; (lanes, 6) volts."""
    p, _, _ = params_for("tt")
    probe = Slice(p, offset_sigma_v=0.0)
    offsets = np.zeros((LANES, SLICERS))
    for lane in range(LANES):
        centre = probe.eye_centre(lane)
        for k, code in enumerate(centre.thresholds):
            offsets[lane, k] = sign * (33e-3 if code > 15.5 else -33e-3)
    return offsets


@cocotb.test()
async def offsets_3sigma(dut):
    """Every slicer offset at 3 sigma (33 mV), each in the sign that keeps its sub-eye in the
    threshold range (the sign that moves its centre code toward 15.5)."""
    await train_case(dut, "offsets_3sigma", "tt", offsets_v=three_sigma_offsets(+1))


@cocotb.test()
async def skew(dut):
    """Lane 3 skewed by most of a UI (100 ps = 0.8 UI) against the others."""
    p, path, note = params_for("tt")
    skews = list(Slice(p).skew_s)
    skews[3] = 100e-12
    await train_case(dut, "skew", "tt", skew=skews)


@cocotb.test()
async def bit_error(dut):
    """A single planted bit error is counted exactly once.

    The codes are set by register writes at the model's eye centre (noiseless model), the
    checkers relocked and the counts cleared; then one decision is flipped: lane 0, symbol 2,
    middle threshold. Symbol 2 sits on ck (an even symbol), so it is slicer 1's; its Gray MSB is
    that decision alone (msb = d1), so one received bit changes. The checker's reference runs free
    once locked and never takes received bits, so the bad bit is compared once: BITERR of lane 0
    must read 1 and slicer 1's count 1, every other count 0. (A reference predicted from the
    received bits would count the bad bit itself and then the two later bits whose taps
    b[n-7], b[n-6] it feeds: 3.)
    """
    p, path, note = params_for("tt")
    model = Slice(p, noise=False)
    drv = await start(dut, model)
    for lane in range(LANES):
        ec = model.eye_centre(lane)
        th = ec.thresholds
        await drv.write(lane_addr(lane, bench.PI), ec.pi)
        await drv.write(lane_addr(lane, bench.TH_A), th[0] | th[1] << 5 | th[2] << 10)
        await drv.write(lane_addr(lane, bench.TH_B), th[3] | th[4] << 5 | th[5] << 10)
    await drv.words(120)                                  # thresholds settle (far jump)
    await drv.write(bench.CTRL, 0x0005)                   # resync every checker, PRBS on
    await drv.words(40)
    locked = [(await drv.read(lane_addr(l, bench.FLAGS)) >> 1) & 1 for l in range(LANES)]
    assert all(locked), f"not every lane locked at the eye centre: {locked}"
    await drv.write(bench.CTRL, 0x0003)                   # clear the counts, PRBS on
    await drv.words(64)
    before = [await drv.read(lane_addr(l, bench.BITERR)) for l in range(LANES)]
    assert not any(before), f"bit errors before the planted one: {before}"
    planted = {"done": False}

    def flip(drv_, decisions):
        if not planted["done"]:
            decisions[0, 2, 1] = not decisions[0, 2, 1]
            planted["done"] = True
            planted["word"] = drv_.word
    drv.hooks.append(flip)
    await drv.words(64)
    drv.hooks.remove(flip)
    biterr = [await drv.read(lane_addr(l, bench.BITERR)) for l in range(LANES)]
    serr = []
    for l in range(LANES):
        row = []
        for reg in bench.SERR:
            v = await drv.read(lane_addr(l, reg))
            row += [v & 0xFF, v >> 8]
        serr.append(row)
    still = [(await drv.read(lane_addr(l, bench.FLAGS)) >> 1) & 1 for l in range(LANES)]
    record("bit_error", {"case": "bit_error", "params": path, "note": note,
                         "biterr": biterr, "serr": serr, "locked_after": still})
    assert biterr == [1] + [0] * 7, f"bit errors counted {biterr}, not [1, 0, ..]"
    assert serr[0] == [0, 1, 0, 0, 0, 0], f"lane 0 slicer counts {serr[0]}"
    assert all(row == [0] * 6 for row in serr[1:]), f"other lanes counted {serr[1:]}"
    assert all(still), "a checker lost its lock"


@cocotb.test(skip=os.environ.get("LOGIC_TRAIN_PARAMS") is None)
async def train_params(dut):
    """The training driver for another script (the model bench): one parameter file, results
    to $LOGIC_TRAIN_JSON. Not a case of the logic bench."""
    path = pathlib.Path(os.environ["LOGIC_TRAIN_PARAMS"])
    p = mparams.load(path)
    seed = os.environ.get("LOGIC_TRAIN_SEED", "slice")
    # LOGIC_TRAIN_IDEAL: every lane with zero slicer offsets and zero skew, the lane that the
    # transistor lane bench stands for (it draws no mismatch); else the seed's offsets and skews
    ideal = os.environ.get("LOGIC_TRAIN_IDEAL") == "1"
    # LOGIC_TRAIN_LINEAR: the linear model (the statistical-eye flow's assumptions: linear levels,
    # ideal PI steps; Slice linear=True), on which the model bench reads margin_linear_ui
    linear = os.environ.get("LOGIC_TRAIN_LINEAR") == "1"
    model = (Slice(p, seed=seed, offset_sigma_v=0.0, skew=0.0, noise_v=bench.TRAIN_NOISE_V, linear=linear) if ideal
             else Slice(p, seed=seed, noise_v=bench.TRAIN_NOISE_V, linear=linear))
    drv = await start(dut, model)
    trace = {} if os.environ.get("LOGIC_TRAIN_TRACE") else None
    res = await bench.train(drv, trace=trace)
    if trace is not None:
        bench.write_json(os.environ["LOGIC_TRAIN_TRACE"], trace)
    # LOGIC_TRAIN_JUDGE=0: the caller judges the results itself (the model bench, its seeds
    # sharing the model's distributions)
    if os.environ.get("LOGIC_TRAIN_JUDGE", "1") != "0":
        bench.judge(model, res)
    res.update(params=str(path), seed=seed, corner=p.corner, ideal=ideal, linear=linear,
               train_word_clocks=res["word_clocks"],
               timeouts=[{k: o[k] for k in ("timeout_lock", "timeout_trim", "timeout_eye")}
                         for o in res["lanes"]])
    bench.write_json(os.environ["LOGIC_TRAIN_JSON"], res)


# CTRL writes while the training is busy (the register map, header of rtl/ebb_quad_top.sv): at
# each word offset from the rising start, the value written; None: the PRBS bit written 0 and
# then 1 (taken while busy). The offsets fall in the acquisition, T0, P0, the level trim (twice),
# P1 and T3 of the schedule's word clocks (46,040 at tt on the model).
BUSY_WRITES = ((1000, 0x0002), (4500, 0x0004), (7000, 0x0006), (15000, 0x0003),
               (30000, 0x0005), (42000, 0x0007), (43000, 0x0009), (44500, None))


async def _busy_accesses(drv, start, writes):
    """The accesses of writes_busy at BUSY_WRITES's offsets. writes=False: the reference run, a
    read of CTRL in place of each CTRL write, so that every other access falls in the same word
    clock. Returns one record a moment: the value written, STATUS (and its error flag) after it,
    CTRL after it, and every lane's BITERR and slicer counts read after it."""
    out = []
    for offset, value in BUSY_WRITES:
        await drv.words(start + offset - drv.word)
        rec = {"offset": offset, "value": value}

        async def ctrl(v):
            if writes:
                await drv.write(bench.CTRL, v)
            else:
                await drv.reg(0, bench.CTRL)

        if value is None:                              # the PRBS bit, 0 then 1
            await ctrl(0x0000)
            rec["status"], rec["err"] = await drv.reg(0, bench.STATUS)
            rec["ctrl_prbs_off"] = await drv.read(bench.CTRL)
            await ctrl(0x0001)
        else:
            await ctrl(value)
            rec["status"], rec["err"] = await drv.reg(0, bench.STATUS)
        rec["ctrl"], _ = await drv.reg(0, bench.CTRL)
        rec["biterr"] = [await drv.read(lane_addr(l, bench.BITERR)) for l in range(LANES)]
        rec["serr"] = [[await drv.read(lane_addr(l, r)) for r in bench.SERR] for l in range(LANES)]
        rec["status_after"], rec["err_after"] = await drv.reg(0, bench.STATUS)
        await drv.write(bench.STATUS, 0x0004)          # clear the flag (taken while busy)
        _, rec["err_cleared"] = await drv.reg(0, bench.CTRL)
        out.append(rec)
    return out


async def _busy_training(dut, model, writes):
    import cocotb as _c
    drv = await start(dut, model)
    first = drv.word
    poke = _c.start_soon(_busy_accesses(drv, first, writes))
    res = await bench.train(drv)
    if not poke.done():
        raise AssertionError("the training ended before the accesses of writes_busy did")
    accesses = poke.result()
    drv.task.cancel()
    return drv, res, accesses


@cocotb.test()
async def writes_busy(dut):
    """CTRL writes while the training is busy: those with bit 1 (clear the counts) or 2 (resync)
    set are refused with the error flag and change nothing (the counts, the lock and the PRBS
    bit as in a run without them); the PRBS bit alone is taken. The training runs twice from
    reset on the same model (tt, as train_tt): once with the writes, once with reads in their
    place; every register read at the same word clock must agree, and the training ends done
    with the same codes."""
    p, path, note = params_for("tt")
    runs = {}
    for writes in (False, True):
        model = Slice(p, noise_v=bench.TRAIN_NOISE_V)
        _, res, acc = await _busy_training(dut, model, writes)
        runs[writes] = (model, res, acc)
    ref_model, ref, ref_acc = runs[False]
    model, res, acc = runs[True]
    misses = []
    for a, b in zip(acc, ref_acc):
        what = f"CTRL 0x{a['value']:04x}" if a["value"] is not None else "CTRL PRBS bit 0, then 1"
        where = f"at word clock {a['offset']} of the training"
        if not (a["status"] >> 1) & 1:
            misses.append(f"{what} {where}: the training was not busy")
        if a["value"] is None:
            if a["err"] or a["err_after"]:
                misses.append(f"{what} {where}: the error flag rose on a write that is taken")
            if a["ctrl_prbs_off"] != 0x0000:
                misses.append(f"{what} {where}: CTRL reads 0x{a['ctrl_prbs_off']:04x} after 0")
        else:
            if a["err"] != 1 or a["err_after"] != 1:
                misses.append(f"{what} {where}: error flag {a['err']} (then {a['err_after']}), not 1")
        if a["err_cleared"] != 0:
            misses.append(f"{what} {where}: the STATUS write did not clear the error flag")
        if a["ctrl"] != 0x0001:
            misses.append(f"{what} {where}: CTRL reads 0x{a['ctrl']:04x}, not 0x0001")
        for key, name in (("biterr", "BITERR"), ("serr", "slicer counts")):
            if a[key] != b[key]:
                misses.append(f"{what} {where}: {name} {a[key]} against {b[key]} without the write")
        if a["status"] >> 8 != b["status"] >> 8 or a["status_after"] >> 8 != b["status_after"] >> 8:
            misses.append(f"{what} {where}: lock bits 0x{a['status'] >> 8:02x}, "
                          f"0x{a['status_after'] >> 8:02x} against 0x{b['status'] >> 8:02x}, "
                          f"0x{b['status_after'] >> 8:02x} without the write")
    keys = ("done", "msb", "lsb", "deemph", "peaking", "pi", "thresholds", "height_codes", "offb",
            "offa_register", "flags_register")
    for o, r in zip(res["lanes"], ref["lanes"]):
        for k in keys:
            if o[k] != r[k]:
                misses.append(f"lane {o['lane']}: {k} {o[k]} with the writes, {r[k]} without")
    for k in ("word_clocks", "done", "cycles_register", "summary_register"):
        if res[k] != ref[k]:
            misses.append(f"{k} {res[k]} with the writes, {ref[k]} without")
    misses += bench.judge(model, res)
    record("writes_busy", {"case": "writes_busy", "params": path, "note": note,
                           "accesses": acc, "reference_accesses": ref_acc,
                           "word_clocks": res["word_clocks"], "done": res["done"],
                           "reference_word_clocks": ref["word_clocks"],
                           "codes": [{k: o[k] for k in keys} for o in res["lanes"]],
                           "misses": misses})
    assert not misses, "; ".join(misses)


@cocotb.test()
async def offsets_3sigma_neg(dut):
    """The draws of offsets_3sigma negated: every slicer offset at 3 sigma (33 mV) in the sign
    that moves its centre code away from 15.5, which may cut a sub-eye by the code range (0..31);
    a miss here stays a miss of the bench."""
    await train_case(dut, "offsets_3sigma_neg", "tt", offsets_v=three_sigma_offsets(-1))


def cut_offsets(p, lane=0, slicer=0, offset_v=33e-3):
    """The bench's seed's offsets with one slicer's at 3 sigma (33 mV) in the sign that pushes its
    sub-eye out of the threshold window (away from code 15.5: v > threshold + offset, so a
    positive offset moves the centre code down); (offsets (lanes, 6) V, the slicer's centre code
    without it)."""
    base = Slice(p)
    offsets = np.array(base.offsets_v, dtype=float)
    code = base.eye_centre(lane).thresholds[slicer]
    offsets[lane, slicer] = offset_v if code < 15.5 else -offset_v
    return offsets, code


@cocotb.test()
async def cut_run(dut):
    """Lane 0's slicer 0 with a 33 mV offset that pushes its sub-eye out of the window: its run of
    error-free codes in the final pass reaches the end of the code range, and the lane's FLAGS
    bit 6 (cut run) must read 1. Every lane's flag and the model's cut runs at the trained codes
    are recorded (at the seed's own offsets the model's runs reach code 0 or 31 on most slicers
    too: the flag is set there as well, as it should be)."""
    p, path, note = params_for("tt")
    offsets, code = cut_offsets(p)
    model = Slice(p, offsets_v=offsets, noise_v=bench.TRAIN_NOISE_V)
    drv = await start(dut, model)
    res = await bench.train(drv)
    res.update(case="cut_run", params=path, note=note, slicer_centre_before=code,
               offset_v=float(offsets[0, 0]), cut_flags=[o["cut_run"] for o in res["lanes"]])
    record("cut_run", res)
    assert res["lanes"][0]["cut_run"] == 1, f"lane 0's cut-run flag is 0: {res['cut_flags']}"
    assert not res["watchdog"] and res["word_clocks"] <= bench.TRAIN_LIMIT


SMALL_EYE_SQUEEZE = 0.4     # levels 40 % of the way to their mean: at tt the model's smallest
                            # run at the best PI code 3 .. 9 codes (7 of 8 lanes below 8), the
                            # sub-eyes open on every lane (build-time figures of run TR8)


@cocotb.test()
async def small_eye(dut):
    """The levels pulled toward their mean (Slice squeeze): the eye opens, but smaller than the
    training's minimum (ebb_pkg EyeHMinCodes, PiRunMinCodes). A lane below it must end with the
    eye time-out after a lock and a trim (an open eye), not done, and train_done_o low; a lane
    that is done must have, on the model at its trained codes, a smallest run and a PI run no
    more than a code below the minimums (the measured runs lie inside the noiseless ones)."""
    sys.path.insert(0, str(ROOT / "tools"))
    import train_eye_counts
    p, path, note = params_for("tt")
    model = Slice(p, squeeze=SMALL_EYE_SQUEEZE, noise_v=bench.TRAIN_NOISE_V)
    drv = await start(dut, model)
    res = await bench.train(drv)
    figs = [train_eye_counts.lane_figures(model, o) for o in res["lanes"]]
    res.update(case="small_eye", params=path, note=note, squeeze=SMALL_EYE_SQUEEZE,
               model_heights=[g["height"] for g in figs], model_pi_runs=[g["pi_run"] for g in figs])
    record("small_eye", res)
    eye_to = [o["lane"] for o in res["lanes"] if o["timeout_eye"] and not o["timeout_lock"]
              and not o["timeout_trim"]]
    assert eye_to, "no lane ended in the eye time-out after its lock and trim"
    assert all(not res["lanes"][l]["done"] for l in eye_to)
    assert not res["done"] and value_of(dut.train_done_o) == 0, "done with a small eye"
    for o, g in zip(res["lanes"], figs):
        if o["done"]:
            assert g["height"] >= 7 and g["pi_run"] >= 7, (
                f"lane {o['lane']} done with the model's eye {g['height']} codes, PI run "
                f"{g['pi_run']} at its trained codes")
    assert not res["watchdog"] and res["word_clocks"] <= bench.TRAIN_LIMIT
