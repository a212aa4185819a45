"""Tests of ebbquad/stimulus.py: PRBS7, Gray mapping, rails, post copies, streams, PWL."""

import numpy as np
import pytest

from ebbquad import stimulus as st


def test_prbs7_period_is_127_and_no_shorter():
    bits = st.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    # 127 is prime, so the only shorter period would be 1 (a constant sequence)
    assert 0 < bits[:127].sum() < 127
    # a maximal-length sequence of degree 7 holds 64 ones and 63 zeros a period
    assert bits[:127].sum() == 64


def test_prbs7_follows_its_polynomial():
    # x^7 + x^6 + 1: b[n] = b[n-7] xor b[n-6], from the seed's bits on
    for seed in st.PRBS7_SEEDS:
        b = np.concatenate((st.seed_bits(seed), st.prbs7(300, seed)))
        assert np.array_equal(b[7:], b[:-7] ^ b[1:-6])


def test_prbs7_seed_state_known_answer():
    # from state 1111111: b[0..5] = 1^1 = 0, b[6] = b[-1]^b[0] = 1, b[7..11] = 0,
    # b[12] = b[5]^b[6] = 1, b[13] = b[6]^b[7] = 1 (worked by hand from the recurrence)
    b = st.prbs7(14, 0b1111111)
    assert b.tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_prbs7_named_seeds_differ_and_bad_seeds_fail():
    assert not np.array_equal(st.prbs7(127, "lane"), st.prbs7(127, "neighbour"))
    for bad in (0, 128, -1, "nobody", 1.5, True):
        with pytest.raises(ValueError):
            st.prbs7(10, bad)


def test_prbs7_symbols_repeat_after_127():
    lv = st.prbs7_levels(2 * 127)
    assert np.array_equal(lv[:127], lv[127:])
    assert set(lv.tolist()) == {0, 1, 2, 3}


def test_gray_mapping_both_ways():
    # 00, 01, 11, 10 -> 0, 1, 2, 3 (bit pairs MSB first)
    bits = np.array([0, 0, 0, 1, 1, 1, 1, 0])
    assert st.gray_levels(bits).tolist() == [0, 1, 2, 3]
    assert st.gray_bits([0, 1, 2, 3]).tolist() == bits.tolist()
    # the order matters: a swapped pair is another level
    assert st.gray_levels([1, 0]).tolist() == [3]
    assert st.gray_levels([0, 1]).tolist() == [1]
    rng = np.random.default_rng(7)
    b = rng.integers(0, 2, 400)
    assert np.array_equal(st.gray_bits(st.gray_levels(b)), b)
    lv = rng.integers(0, 4, 200)
    assert np.array_equal(st.gray_levels(st.gray_bits(lv)), lv)
    # neighbouring levels differ by one bit
    for a in range(3):
        pa, pb = st.LEVEL_TO_GRAY[a], st.LEVEL_TO_GRAY[a + 1]
        assert sum(x != y for x, y in zip(pa, pb)) == 1


def test_gray_rejects_bad_input():
    with pytest.raises(ValueError):
        st.gray_levels([0, 1, 1])
    with pytest.raises(ValueError):
        st.gray_levels([0, 2])
    with pytest.raises(ValueError):
        st.gray_bits([4])


def test_rails_are_binary_weighted():
    msb, lsb = st.rails([0, 1, 2, 3])
    assert msb.tolist() == [0, 0, 1, 1]
    assert lsb.tolist() == [0, 1, 0, 1]
    lv = np.array([3, 0, 2, 1, 1, 2])
    m, l = st.rails(lv)
    assert np.array_equal(2 * m + l, lv)


def test_post_copy_is_inverted_and_one_ui_late():
    rail = np.array([1, 1, 0, 1, 0, 0, 0, 1])
    post = st.post_copy(rail, previous=0)
    assert post.tolist() == [1, 0, 0, 1, 0, 1, 1, 1]
    assert np.array_equal(post[1:], 1 - rail[:-1])
    assert st.post_copy(rail, previous=1)[0] == 0
    # not the same UI (a copy of the same UI would be the complement itself)
    assert not np.array_equal(post, 1 - rail)


def test_streams_interleave_back_to_the_rail():
    rail = np.array([1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1])
    s = st.split_streams(rail)
    assert s[0].tolist() == [1, 1, 0]        # symbols 0, 4, 8
    assert s[1].tolist() == [0, 1, 1]        # symbols 1, 5, 9
    assert s[3].tolist() == [1, 0, 1]        # symbols 3, 7, 11
    assert np.array_equal(st.interleave(s), rail)
    with pytest.raises(ValueError):
        st.split_streams(rail[:-1])
    with pytest.raises(ValueError):
        st.interleave([rail[:3], rail[:2]])


def test_stream_changes_half_a_period_before_the_window():
    t, v = st.stream_changes(np.array([1, 0, 1]), index=2, t0=1e-9)
    # symbol 2 opens its window at 1 ns + 250 ps; its value is set 250 ps before
    assert t[0] == pytest.approx(1e-9 + 2 * st.UI - 250e-12)
    assert np.diff(t) == pytest.approx([500e-12, 500e-12])


def test_pwl_points_trapezoid_edges():
    pts = st.pwl_points([0.0, 500e-12, 1000e-12], [0, 1, 1], lambda b: 0.7 * b)
    assert pts == [(0.0, 0.0), (500e-12, 0.0), (525e-12, 0.7)]
    txt = st.pwl_text(pts)
    assert txt.startswith("PWL(") and txt.endswith(")")
    assert "525.000p 0.7" in txt
    with pytest.raises(ValueError):
        st.pwl_points([0.0, 10e-12], [0, 1], float)


def test_linearity_pattern_holds_each_level():
    p = st.linearity_pattern(8)
    assert p.tolist() == [0] * 8 + [1] * 8 + [2] * 8 + [3] * 8
