"""Tests of the logic bench's own decode and judgement (rtl/tb/logic/bench.py, run.py), without a
simulator: thermometer and code decode, line and decision packing, the reference eye centre,
the limits and the results file."""

import json
import importlib.util
import pathlib
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from ebbquad import codes as ecodes

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "rtl" / "tb" / "logic"))
import bench  # noqa: E402

spec = importlib.util.spec_from_file_location("logic_run", ROOT / "rtl" / "tb" / "logic" / "run.py")
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)


def codes_all(lanes):
    """codes_all of tb_logic.sv built with ebbquad.codes (the project's own code-to-bit map)."""
    bits = np.zeros(bench.CODES_BITS, dtype=np.uint8)
    for l, c in enumerate(lanes):
        o = bench.FIELDS
        bits[o["lvl_msb"][0] + 4 * l: o["lvl_msb"][0] + 4 * l + 4] = ecodes.level_bits(c["msb"])
        bits[o["lvl_lsb"][0] + 4 * l: o["lvl_lsb"][0] + 4 * l + 4] = ecodes.level_bits(c["lsb"])
        bits[o["deemph"][0] + 7 * l: o["deemph"][0] + 7 * l + 7] = ecodes.deemph_bits(c["deemph"])
        s0, s1, t = ecodes.pi_bits(c["pi"])
        bits[o["pi_s"][0] + 2 * l: o["pi_s"][0] + 2 * l + 2] = [s0, s1]
        bits[o["pi_t"][0] + 16 * l: o["pi_t"][0] + 16 * l + 16] = t
        for k, th in enumerate(c["thresholds"]):
            base = o["th_c"][0] + 30 * l + 5 * k
            bits[base: base + 5] = ecodes.threshold_bits(th)
        bits[o["pk"][0] + 2 * l: o["pk"][0] + 2 * l + 2] = ecodes.peaking_bits(c["peaking"])
    return bench.int_of(bits)


LANES = [dict(msb=l % 5, lsb=(l + 2) % 5, deemph=7 - l, pi=(9 * l + 5) % 64,
              thresholds=[(l + 5 * k) % 32 for k in range(6)], peaking=(3 * l + 1) % 4)
         for l in range(8)]


def test_thermometer_known_answers():
    assert bench.thermometer(np.array([1, 1, 0, 0]), "x") == 2
    assert bench.thermometer(np.array([0, 0, 0, 0, 0, 0, 0]), "x") == 0
    assert bench.thermometer(np.array([1] * 7), "x") == 7
    with pytest.raises(bench.BenchError):
        bench.thermometer(np.array([1, 0, 1, 0]), "x")
    with pytest.raises(bench.BenchError):
        bench.thermometer(np.array([0, 1, 0, 0]), "x")


def test_decode_codes_round_trip():
    d = bench.decode_codes(codes_all(LANES))
    for l, c in enumerate(LANES):
        assert d["msb"][l] == c["msb"] and d["lsb"][l] == c["lsb"] and d["deemph"][l] == c["deemph"]
        assert d["pi"][l] == c["pi"]
        assert list(d["thresholds"][l]) == c["thresholds"]
        assert d["peaking"][l] == c["peaking"]


def test_decode_peaking_bit_order():
    # pk_o: lane l's pk0 at bit 2*l, pk1 at 2*l + 1, code pk0 + 2*pk1
    assert sorted({c["peaking"] for c in LANES}) == [0, 1, 2, 3]
    base = bench.FIELDS["pk"][0]
    d = bench.decode_codes(codes_all(LANES) & ~(3 << (base + 2 * 4)) | (1 << (base + 2 * 4 + 1)))
    assert d["peaking"][4] == 2 and d["peaking"][3] == LANES[3]["peaking"]
    d = bench.decode_codes(codes_all(LANES) & ~(3 << (base + 2 * 4)) | (1 << (base + 2 * 4)))
    assert d["peaking"][4] == 1
    assert bench.FIELDS["pk"] == (504, 16) and bench.CODES_BITS == 520


def test_decode_codes_garbled_fails():
    good = codes_all(LANES)
    # a bubble in lane 2's PI units
    t0 = bench.FIELDS["pi_t"][0] + 16 * 2
    bad = good ^ (1 << (t0 + 15))
    lanes = [dict(c) for c in LANES]
    assert lanes[2]["pi"] % 16 != 15
    with pytest.raises(bench.BenchError):
        bench.decode_codes(bad)
    # all 16 units on: no PI code gives it
    allon = good | (((1 << 16) - 1) << t0)
    with pytest.raises(bench.BenchError):
        bench.decode_codes(allon)
    # a bubble in lane 0's de-emphasis (code 7: d0 off, d1..d6 on)
    assert LANES[0]["deemph"] == 7
    with pytest.raises(bench.BenchError):
        bench.decode_codes(good ^ (1 << bench.FIELDS["deemph"][0]))


def test_rebuild_lane_rail_stream():
    rails = bench.rebuild(1 << (16 * 3 + 4 * 1 + 2))
    assert rails.shape == (8, 4, 4)
    assert rails.sum() == 1 and rails[3, 1, 2] == 1
    rails = bench.rebuild(1 << (16 * 7 + 4 * 3 + 0))
    assert rails[7, 3, 0] == 1 and rails.sum() == 1


def test_pack_decisions_bit_order():
    d = np.zeros((8, 8, 3), dtype=bool)
    d[5, 6, 2] = True
    assert bench.pack_decisions(d) == 1 << (24 * 5 + 3 * 6 + 2)
    d[0, 0, 0] = True
    assert bench.pack_decisions(d) == (1 << (24 * 5 + 3 * 6 + 2)) | 1


def test_cyclic_distance():
    assert bench.cyclic(63, 1) == 2
    assert bench.cyclic(1, 63) == 2
    assert bench.cyclic(0, 32) == 32
    assert bench.cyclic(10, 7) == 3


def fake_ladder(step_v=2.5e-3):
    """A ladder of step_v a code, window m from 0.1*m V (model.rx.Ladder of made-up taps)."""
    from model.rx import Ladder
    taps = np.concatenate([0.1 * m + np.arange(32) * step_v for m in range(3)])
    return Ladder(SimpleNamespace(taps_v=taps, vsel_tau_s=1e-9))


class FakeModel:
    """ser_centre (and eye_centre, the former reference) of a model with two runs of PI codes, a
    UI apart; thresholds_at: {pi: six codes} (each window's middle, half codes twice the code)."""

    def __init__(self, pi, alternatives, thresholds_at, old_at=None):
        self.pi, self.alt, self.th = pi, alternatives, thresholds_at
        self.old = old_at or thresholds_at
        self.ladder = fake_ladder()

    def ser_centre(self, lane, pi=None):
        p = self.pi if pi is None else pi
        return SimpleNamespace(pi=p, pi_alternatives=self.alt, pi_runs=[], thresholds=self.th[p],
                               half_codes=tuple(2 * c for c in self.th[p]), level_k=12,
                               windows=tuple((c - 5, c + 5) for c in self.th[p]))

    def eye_centre(self, lane, pi=None, seed=None):
        p = self.pi if pi is None else pi
        return SimpleNamespace(pi=p, pi_alternatives=self.alt, pi_runs=[], thresholds=self.old[p])


def test_reference_takes_the_run_nearest_the_trained_code():
    th = {3: (20, 10, 5, 20, 10, 5), 35: (21, 11, 6, 21, 11, 6)}
    m = FakeModel(3, [3, 35], th)
    assert bench.reference(m, 0, 34)[1:3] == (35, th[35])
    assert bench.reference(m, 0, 2)[1:3] == (3, th[3])
    m2 = FakeModel(35, [3, 35], th)          # the other order
    assert bench.reference(m2, 0, 34)[1:3] == (35, th[35])
    assert bench.reference(m2, 0, 2)[1:3] == (3, th[3])
    # on equal distances, the lane's own centre
    assert bench.reference(FakeModel(35, [3, 35], th), 0, 19)[1] == 35
    assert bench.reference(FakeModel(3, [3, 35], th), 0, 19)[1] == 3


def result(pis, ths, words=30000, done=1):
    lanes = []
    for l, (p, t) in enumerate(zip(pis, ths)):
        lanes.append(dict(lane=l, done=1, pi=p, thresholds=list(t), outputs_agree=True,
                          timeout_lock=0, timeout_trim=0, timeout_eye=0,
                          offset_before_half_codes=[l - 1] * 6, offset_before_mv=[1.29 * (l - 1)] * 6,
                          offset_after_mv=[0.0] * 6))
    return dict(word_clocks=words, done=done, watchdog=0, lanes=lanes, post_errors=[0] * 8)


def test_judge_limits_and_worst_in_both_orders():
    th = {3: (20, 10, 5, 20, 10, 5)}
    m = FakeModel(3, [3], th)
    ok = result([3, 5], [th[3], (21, 9, 5, 20, 10, 6)])
    assert bench.judge(m, ok) == []
    assert ok["pi_code_error"] == 2 and ok["threshold_code_error"] == 1
    # OFFB half codes 30 and 31: centres 15 and 15.5 codes, 1.25 mV apart about their mean
    assert ok["offset_before_mv"] == pytest.approx(0.625)
    # lane 1's thresholds against the centre (half codes 2x): +1, -1, 0, 0, 0, +1 codes of 2.5 mV
    assert ok["lanes"][1]["offset_after_mv"] == pytest.approx([2.5, -2.5, 0, 0, 0, 2.5])
    assert ok["offset_after_mv"] == pytest.approx(2.5)
    for pis in ([3, 6], [6, 3]):                        # 3 codes off, in either lane
        r = result(pis, [th[3], th[3]])
        misses = bench.judge(m, r)
        assert r["pi_code_error"] == 3 and len(misses) == 1 and "PI 6" in misses[0]
    for ths in ([th[3], (22, 10, 5, 20, 10, 5)], [(22, 10, 5, 20, 10, 5), th[3]]):
        r = result([3, 3], ths)
        assert bench.judge(m, r) and r["threshold_code_error"] == 2
    r = result([3, 3], [th[3], th[3]], words=50001)
    assert any("50001" in x for x in bench.judge(m, r))
    r = result([3, 3], [th[3], th[3]], done=0)
    assert bench.judge(m, r)


def test_results_file():
    res = logic_run.read_results(CASES / "logic_results_mixed.xml")
    assert res["registers"] == (True, "")
    assert res["train_tt"] == (False, "lane 3 not done")
    assert res["train_params"][0] is None
    for name in ("logic_results_garbled.xml", "logic_results_empty.xml", "no_such_results.xml"):
        with pytest.raises((logic_run.LogicBenchError, OSError)):
            logic_run.read_results(CASES / name)


def words_of(stream, lanes=8):
    """Words (lanes, 8) of one symbol stream sent on every lane."""
    return [np.tile(stream[8 * w: 8 * w + 8], (lanes, 1)) for w in range(len(stream) // 8)]


def test_sent_states_known_answers():
    from ebbquad import stimulus
    pat = stimulus.prbs7_levels(127, "lane")
    idx = np.arange(bench.FIRST_WORDS * 8)
    # the model's own pattern: the seed "lane" (0b1111111); one word later: the state 57
    assert bench.sent_states(words_of(pat[idx % 127])) == [0b1111111] * 8
    assert bench.sent_states(words_of(pat[(idx - 8) % 127])) == [57] * 8
    assert np.array_equal(stimulus.prbs7_levels(127, 57), np.roll(pat, 8))
    # the first words (the lines' registers filling) do not count
    w = words_of(pat[(idx - 8) % 127])
    w[0][:] = 0
    assert bench.sent_states(w) == [57] * 8
    # lanes are found one by one
    w = words_of(pat[(idx - 8) % 127])
    w2 = words_of(pat[idx % 127])
    mixed = [np.vstack((a[:3], b[3:])) for a, b in zip(w, w2)]
    assert bench.sent_states(mixed) == [57] * 3 + [127] * 5


def test_sent_states_garbled_or_short_fails():
    from ebbquad import stimulus
    pat = stimulus.prbs7_levels(127, "lane")
    idx = np.arange(bench.FIRST_WORDS * 8)
    w = words_of(pat[idx % 127])
    w[10][2, 3] = (w[10][2, 3] + 1) % 4                  # one symbol of lane 2 wrong
    with pytest.raises(bench.BenchError, match="lane 2"):
        bench.sent_states(w)
    with pytest.raises(bench.BenchError):
        bench.sent_states(words_of(pat[idx % 127])[:bench.FIRST_WORDS - 1])
    with pytest.raises(bench.BenchError):
        bench.sent_states(words_of(np.zeros(idx.size, dtype=int)))


def test_judge_keeps_the_former_centres_figures_unjudged():
    th = {3: (20, 10, 5, 20, 10, 5)}
    old = {3: (24, 10, 5, 20, 10, 5)}
    m = FakeModel(3, [3], th, old_at=old)
    r = result([3, 3], [th[3], th[3]])
    assert bench.judge(m, r) == []
    assert r["threshold_code_error"] == 0 and r["prbs7_threshold_code_error"] == 4
    r = result([3, 3], [old[3], th[3]])
    assert bench.judge(m, r) and r["threshold_code_error"] == 4 and r["prbs7_threshold_code_error"] == 4


def test_offsets_before_trim_known_values_and_signs():
    ladder = fake_ladder()
    # slicer 0: centres 15.5, 16.5, 14.5 codes and one lane without (63): mean 15.5 codes
    halves = [[31, 30, 0, 62, 31, 31], [33, 30, 0, 62, 31, 31], [29, 30, 0, 62, 31, 31],
              [None, 30, 0, 62, 31, 31]]
    v = bench.offsets_before_v(ladder, halves)
    assert v[:3, 0] == pytest.approx([0.0, 2.5e-3, -2.5e-3])      # above the mean is positive
    assert np.isnan(v[3, 0])
    assert np.allclose(v[:, 1:], 0.0)
    # the middle threshold's window (0.1 V + ...) gives the same mV: a difference of the taps
    halves2 = [[31] * 6, [35] * 6]
    assert bench.offsets_before_v(ladder, halves2)[:, 4] == pytest.approx([-2.5e-3, 2.5e-3])
    with pytest.raises(bench.BenchError):
        bench.offsets_before_v(ladder, [[31] * 5])


def test_offsets_after_trim_known_values_and_signs():
    ladder = fake_ladder()
    got = bench.offset_after_v(ladder, [16, 14, 15, 15, 0, 31], [30, 31, 30, 31, -4, 66])
    # trained code less the centre (half codes / 2): +1, -1.5, 0, -0.5, +2, -2 codes of 2.5 mV
    assert got == pytest.approx(np.array([1, -1.5, 0, -0.5, 2, -2]) * 2.5e-3)
    with pytest.raises(bench.BenchError):
        bench.offset_after_v(ladder, [16] * 5, [32] * 6)


def test_judge_sent_stream_figures_are_not_judged():
    th = {3: (20, 10, 5, 20, 10, 5)}
    sent = {3: (22, 10, 5, 20, 10, 5)}

    class SeedModel(FakeModel):
        def eye_centre(self, lane, pi=None, seed=None):
            table = sent if seed == 57 else self.old
            p = self.pi if pi is None else pi
            return SimpleNamespace(pi=p, pi_alternatives=self.alt, pi_runs=[], thresholds=table[p])

    m = SeedModel(3, [3], th)
    r = result([3, 3], [th[3], th[3]])
    r["sent_prbs_states"] = [57, 57]
    assert bench.judge(m, r) == []
    assert r["threshold_code_error"] == 0 and r["sent_stream_threshold_code_error"] == 2
    r = result([3, 3], [sent[3], th[3]])
    r["sent_prbs_states"] = [57, 57]
    assert bench.judge(m, r) and r["threshold_code_error"] == 2
    assert r["sent_stream_threshold_code_error"] == 2


# ---------------------------------------------------------------- the driver loop, simulator-free

def test_value_of_and_lines_from_bit_strings():
    assert bench.value_of("0101", "x") == 5 and bench.value_of("0", "x") == 0
    for bad in ("01x1", "Z", "0-1", "10U0", ""):
        if bad:
            with pytest.raises(bench.BenchError, match="unknown value"):
                bench.value_of(bad, "sig")
    ok = "0" * 127 + "1"
    assert bench.check_lines(ok) == ok
    for bad in ("0" * 127, "0" * 126 + "x1", "Z" + "0" * 127, "-" + "1" * 127):
        with pytest.raises(bench.BenchError, match="tx_lines_o"):
            bench.check_lines(bad)
    # a word from its two fast cycles: the same bits as rebuild() of their integers, side by side
    rng = np.random.default_rng(2)
    for _ in range(20):
        a, b = (int(v) for v in rng.integers(0, 2 ** 62, 2))
        a, b = a << 66 | b, b << 64 | a
        w = bench.rebuild_word(format(a, "0128b"), format(b, "0128b"))
        assert w.dtype == np.int8 and w.shape == (8, 4, 8)
        assert np.array_equal(w, np.concatenate((bench.rebuild(a), bench.rebuild(b)), axis=2))
    w = bench.rebuild_word(format(1 << (16 * 3 + 4 * 1 + 2), "0128b"), "0" * 128)
    assert w.sum() == 1 and w[3, 1, 2] == 1


class FakeSignal:
    """A handle as bench.Driver reads it: _handle.get_signal_val_binstr and a value to drive."""

    def __init__(self, name, width, v=0):
        self._name, self.width, self.v, self.driven = name, width, v, []
        self._handle = self

    def get_signal_val_binstr(self):
        return format(self.v, f"0{self.width}b")

    @property
    def value(self):
        return self.v

    @value.setter
    def value(self, v):
        self.driven.append(v)


class RecordingModel:
    def __init__(self):
        self.calls = []

    def set_codes(self, lane, *args, peaking=None):
        self.calls.append((lane,) + args + (peaking,))

    def word(self, symbols):
        return np.zeros((8, 8, 3), dtype=bool)


def _lines(symbols, previous):
    """The two fast cycles' bit strings of a word of symbols (lanes, 8), post rails inverted one
    UI late after the word's previous symbols (lanes,)."""
    msb, lsb = symbols >> 1, symbols & 1
    last = np.concatenate((previous[:, None], symbols[:, :-1]), axis=1)
    rails = np.stack((msb, lsb, 1 - (last >> 1), 1 - (last & 1)), axis=1)       # (lanes, 4, 8)
    out = []
    for half in (rails[:, :, :4], rails[:, :, 4:]):
        bits = half.reshape(-1)                                                   # line 16l + 4r + i
        out.append("".join(str(int(b)) for b in bits[::-1]))
    return out


def test_driver_word_sets_only_the_changed_lanes_and_counts_post_errors():
    names = {"clk_fast": 1, "clk_word": 1, "tx_lines_o": 128, "codes_all": bench.CODES_BITS,
             "rx_q_i": 192, "train_busy_o": 1, "train_done_o": 1, "reg_rdata_o": 16, "reg_err_o": 1,
             "reg_req_i": 1, "reg_we_i": 1, "reg_addr_i": 8, "reg_wdata_i": 16}
    dut = SimpleNamespace(**{n: FakeSignal(n, w) for n, w in names.items()})
    model = RecordingModel()
    drv = bench.Driver(dut, model)
    rng = np.random.default_rng(4)
    previous = np.zeros(8, dtype=np.int64)

    def word(symbols, codes, spoil=None):
        nonlocal previous
        dut.codes_all.v = codes_all(codes)
        first, second = _lines(symbols, previous)
        if spoil is not None:                   # flip one post line of the second fast cycle
            second = second[:127 - spoil] + ("1" if second[127 - spoil] == "0" else "0") + second[128 - spoil:]
        drv._word(bench.rebuild_word(first, second))
        previous = symbols[:, -1].copy()

    first_word = np.broadcast_to(bench.PRBS7_FIRST_WORD, (8, 8)).copy()
    word(first_word, LANES)
    assert drv.aligned and [c[0] for c in model.calls] == list(range(8))
    model.calls.clear()
    word(rng.integers(0, 4, (8, 8)), LANES)
    assert model.calls == [] and drv.post_errors.tolist() == [0] * 8
    changed = [dict(c) for c in LANES]
    changed[3]["thresholds"] = list(changed[3]["thresholds"])
    changed[3]["thresholds"][2] = (changed[3]["thresholds"][2] + 1) % 32
    changed[6]["peaking"] = (changed[6]["peaking"] + 1) % 4
    word(rng.integers(0, 4, (8, 8)), changed, spoil=16 * 5 + 4 * 2 + 1)
    assert [c[0] for c in model.calls] == [3, 6]
    c3 = changed[3]
    assert model.calls[0] == (3, c3["msb"], c3["lsb"], c3["deemph"], c3["pi"], c3["thresholds"], c3["peaking"])
    assert model.calls[1][-1] == changed[6]["peaking"]
    assert drv.post_errors.tolist() == [0, 0, 0, 0, 0, 1, 0, 0]
    assert len(dut.rx_q_i.driven) == 3 and drv.word == 3


def test_the_training_runs_on_the_slicers_own_noise():
    """The training's model carries the slicers' 2 mV rms alone (bench.TRAIN_NOISE_V, see its
    comment), the model's SLICER_NOISE_V; the margins count the equaliser's noise on top."""
    from model import rx
    assert bench.TRAIN_NOISE_V == rx.SLICER_NOISE_V == 2e-3


def _case_json(folder, case, body):
    (folder / f"{case}.json").write_text(body if isinstance(body, str) else json.dumps(body))


def test_trim_misses_reads_the_trims_judge_and_refuses_what_it_cant_read(tmp_path):
    ok = {"trim": [{"lane": 0, "miss": None}, {"lane": 1, "miss": None}]}
    bad = {"trim": [{"lane": 0, "miss": None}, {"lane": 3, "miss": "lane 3: the trim chose 2/3 de1 pk1"}]}
    _case_json(tmp_path, "a", ok)
    _case_json(tmp_path, "b", bad)
    assert logic_run.trim_misses(["a"], tmp_path) == []
    assert logic_run.trim_misses(["a", "b"], tmp_path) == [("b", "lane 3: the trim chose 2/3 de1 pk1")]
    assert logic_run.trim_misses(["b", "a"], tmp_path) == [("b", "lane 3: the trim chose 2/3 de1 pk1")]
    for body in ("{garbled", {"trim": []}, {"lanes": []}, {"trim": [{"lane": 0}]}, {"trim": ["x"]}):
        _case_json(tmp_path, "c", body)
        with pytest.raises(logic_run.LogicBenchError):
            logic_run.trim_misses(["a", "c"], tmp_path)
    with pytest.raises(logic_run.LogicBenchError):
        logic_run.trim_misses(["missing"], tmp_path)
