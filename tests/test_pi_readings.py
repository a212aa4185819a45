"""Tests of the PI readings that the pi and mismatch benches may choose (ebbquad.pi_measure):
the cubic reading of a crossing between coarse time points, and the geometric extrapolation of
a dwell's settling. Each signal is built here with its answer known: an edge whose crossing is
set between points, a kick that decays by a set ratio a period towards a set phase."""

import numpy as np
import pytest

from ebbquad import pi_measure as pm

VDD = 0.7
H = 4e-12                      # the coarse step of the points


def _grid(h=H, stop=80e-12, start=0.0):
    return np.arange(start, stop, h)


def linear_by_hand(t, v, level):
    """Rising crossings by the straight line, written out here (the default's formula)."""
    out = []
    for i in range(t.size - 1):
        if v[i] <= level < v[i + 1]:
            out.append(t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]))
    return np.array(out)


# ---- crossings ------------------------------------------------------------------------------

def test_the_default_is_the_straight_line_to_the_bit():
    # model/characterise.py reads its PI phases with the default: it must stay the line's answer
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(0.5e-12, 4e-12, 400))
    v = VDD / 2 + 0.3 * np.sin(t / 9e-12) + 0.01 * rng.standard_normal(t.size)
    got = pm.crossings(t, v, VDD / 2)
    assert got.size > 10
    assert np.array_equal(got, linear_by_hand(t, v, VDD / 2))
    assert np.array_equal(got, pm.crossings(t, v, VDD / 2, True, "v", "linear"))


@pytest.mark.parametrize("phase", [0.0, 0.13, 0.5, 0.77, 0.999])
def test_cubic_reads_a_cubic_edge_exactly_where_the_line_does_not(phase):
    # v is a cubic in t with its crossing tc set `phase` of the way into a 4 ps interval:
    # the cubic through four points is the signal itself
    tc = 40e-12 + phase * H
    t = _grid()
    u = (t - tc) / 10e-12
    v = VDD / 2 + 0.35 * (u + 0.4 * u ** 2 - 0.3 * u ** 3)
    c = pm.crossings(t, v, VDD / 2, method="cubic")
    lin = pm.crossings(t, v, VDD / 2)
    assert c.size == 1 and c[0] == pytest.approx(tc, abs=1e-18)
    if 0.05 < phase < 0.95:
        assert abs(lin[0] - tc) > 0.05e-12          # the line errs by more than 0.05 ps here


def test_cubic_halves_the_error_on_a_smooth_edge_and_finds_falling_ones():
    # a tanh edge of about 12 ps (10 .. 90 %), crossing swept over the interval, points 3 ps apart:
    # the line errs up to 0.028 ps, the cubic up to 0.0096 ps (worked out with this very edge)
    h, worst_lin, worst_cub = 3e-12, 0.0, 0.0
    for phase in np.linspace(0, 1, 21)[:-1]:
        tc = 40e-12 + phase * h
        t = _grid(h)
        v = VDD / 2 + VDD / 2 * np.tanh((t - tc) / 5.5e-12)
        worst_lin = max(worst_lin, abs(pm.crossings(t, v, VDD / 2)[0] - tc))
        worst_cub = max(worst_cub, abs(pm.crossings(t, v, VDD / 2, method="cubic")[0] - tc))
        fall = pm.crossings(t, VDD - v, VDD / 2, rising=False, method="cubic")
        assert fall.size == 1 and fall[0] == pytest.approx(tc, abs=0.011e-12)
        assert pm.crossings(t, VDD - v, VDD / 2, rising=True, method="cubic").size == 0
    assert 0.02e-12 < worst_lin < 0.035e-12
    assert worst_cub < 0.011e-12 and worst_cub < worst_lin / 2


def test_cubic_at_the_data_ends_falls_back_to_the_line():
    t = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-12
    v = np.array([0.0, 0.5, 0.6, 0.7])        # crosses 0.35 in the first interval
    assert pm.crossings(t, v, 0.35, method="cubic")[0] == pytest.approx(0.7e-12, abs=1e-18)


def test_cubic_crossing_refuses_bad_points():
    t4 = np.array([0.0, 4.0, 8.0, 12.0]) * 1e-12
    assert pm.cubic_crossing(t4, [0.0, 0.2, 0.5, 0.7], 0.35) == pytest.approx(6e-12, abs=0.3e-12)
    for v4 in ([0.0, 0.4, 0.5, 0.7],              # middle two on one side
               [0.0, 0.35, 0.35, 0.7],            # both on the level
               [0.0, np.nan, 0.5, 0.7]):          # not a number
        with pytest.raises(pm.PiMeasureError):
            pm.cubic_crossing(t4, v4, 0.35)
    with pytest.raises(pm.PiMeasureError):
        pm.cubic_crossing([0.0, 4e-12, 4e-12, 12e-12], [0.0, 0.2, 0.5, 0.7], 0.35)
    with pytest.raises(pm.PiMeasureError):
        pm.cubic_crossing(t4[:3], [0.0, 0.2, 0.5], 0.35)


def test_crossings_refuse_an_unknown_method_and_garbled_traces():
    t = _grid()
    v = np.linspace(0, VDD, t.size)
    with pytest.raises(pm.PiMeasureError, match="method"):
        pm.crossings(t, v, VDD / 2, method="spline")
    with pytest.raises(pm.PiMeasureError):
        pm.crossings(t[::-1], v, VDD / 2, method="cubic")
    with pytest.raises(pm.PiMeasureError):
        pm.crossings(t, np.where(t > 40e-12, np.nan, v), VDD / 2, method="cubic")
    with pytest.raises(pm.PiMeasureError):
        pm.crossings(t, v[:-1], VDD / 2, method="cubic")


# ---- the geometric settling ------------------------------------------------------------------

P = 250e-12
LSB = P / 64
EDGE = 20e-12
T1 = 2.3e-9                    # the schedule of the mismatch bench's PI run: 3 + 1 LSB, 5 + 1 LSB
SHORT = 3 * P + LSB
LONG = 5 * P + LSB
D0 = 113e-12


def _ramp(times, levels, edge=EDGE):
    pts = [(0.0, VDD * levels[0])]
    for tk, a, b in zip(times[1:], levels[:-1], levels[1:]):
        if a != b:
            pts += [(tk - edge / 2, VDD * a), (tk + edge / 2, VDD * b)]
    return pts


def _clock(rises):
    events = sorted([(t, 1) for t in rises] + [(t + P / 2, 0) for t in rises])
    return _ramp([0.0] + [t for t, _ in events], [0] + [lv for _, lv in events])


def settling_run(kick_lsb, ratio=0.35, perturb_lsb=None, odd=None):
    """(t, waves) of a run on the mismatch bench's schedule whose ck delay at dwell n settles to
    D0 + n LSB (+ perturb_lsb[n]) as kick_lsb(n) * ratio**k at its k-th edge after the change
    (k = 0 the first); odd = {n: (kick, ratio)} gives dwell n a kick of its own ratio."""
    from ebbquad import codes
    times = pm.change_times(T1, SHORT, LONG)
    end = times[-1]
    phase = D0 + LSB * np.arange(pm.DWELLS, dtype=float)
    for n, e in (perturb_lsb or {}).items():
        phase[n] += e * LSB
    wi = 112.5e-12 + P * np.arange(int(end / P) + 2)
    rises, count, current = [], 0, 0
    for w in wi:
        n = int(np.clip(np.searchsorted(times[1:-1], w + phase[current], side="right"), 0, pm.DWELLS - 1))
        if n != current:
            current, count = n, 0
        a, r = (odd or {}).get(n, (kick_lsb(n), ratio))
        rises.append(w + phase[n] + (a * r ** count * LSB if n > 0 else 0.0))
        count += 1
    pts = {"wi": _clock(wi), "ck": _clock(np.array(rises)), "ckb": _clock(np.array(rises) + P / 2)}
    for bit in pm.BITS:
        pts[bit] = _ramp(list(times[:-1]), [pm._bit(bit, c) for c in pm.SEQUENCE])
    grid = np.unique(np.round(np.concatenate([[0.0, end]] + [np.array(p)[:, 0] for p in pts.values()]), 18))
    grid = grid[(grid >= 0) & (grid <= end)]
    return grid, {k: np.interp(grid, np.array(p)[:, 0], np.array(p)[:, 1]) for k, p in pts.items()}


def _kick(n):
    # 1 LSB at the first edge, the sign alternating with the code, twice that at quadrant entries
    return (2.0 if pm.LONG[n] else 1.0) * (1 if n % 2 else -1)


def test_geometric_reads_the_settled_phase_where_the_last_period_does_not():
    # a DNL of 0.3 LSB planted at step 20 (+0.3 at dwell 21); every dwell kicked +-1 LSB, decaying
    # 0.35 a period: its third edge is still 0.1225 LSB off, so the last period's reading errs
    t, w = settling_run(_kick, perturb_lsb={21: 0.3})
    g = pm.analyse(t, w, VDD, settle="geometric")
    assert g["settle_ratio"] == pytest.approx(0.35, abs=1e-6)
    assert g["settle_ratio_dwells"] == 64
    assert g["settle_residual_lsb"] == pytest.approx(0.0, abs=1e-6)
    # the correction is what is left at the last edge: 0.35**2 of the kick on the short dwells
    # (third edge), 2 * 0.35**4 = 0.030 LSB on the long ones (fifth)
    assert g["settle_correction_lsb"] == pytest.approx(0.35 ** 2, abs=1e-6)
    assert g["dnl_lsb"] == pytest.approx(0.3, abs=1e-6) and g["worst_step"] in (20, 21)
    assert g["delay_code0_ps"] == pytest.approx(D0 * 1e12, abs=1e-6)
    assert g["phase_ps_c32"] == pytest.approx((D0 + 32 * LSB) * 1e12, abs=1e-6)
    last = pm.analyse(t, w, VDD)
    # alternating kicks of 0.1225 LSB left at the last edge: steps off by 0.245 LSB
    assert last["dnl_lsb"] > 0.5


def test_geometric_catches_a_swapped_sign_or_a_halved_ratio():
    # the same run read with the correction's sign swapped, or with half the ratio, misses by
    # at least 0.1 LSB a delay: the test above would fail on either
    t, w = settling_run(_kick)
    times = pm.change_times(T1, SHORT, LONG)
    wi = pm.crossings(t, w["wi"], VDD / 2)
    per = pm.period_delays(pm.crossings(t, w["ck"], VDD / 2), wi, times, P, 3)
    good, _, _ = pm.extrapolate(per, P, 0.35)
    ideal = np.mod(D0 + LSB * np.arange(pm.DWELLS), P)
    assert np.max(np.abs(pm.wrap(good - ideal, P))) < 1e-6 * LSB
    half, _, _ = pm.extrapolate(per, P, 0.175)
    assert np.max(np.abs(pm.wrap(half - ideal, P))) > 0.05 * LSB
    swapped = np.mod(2 * per[:, -1] - good, P)
    assert np.max(np.abs(pm.wrap(swapped - ideal, P))) > 0.1 * LSB


def test_a_dwell_that_settles_otherwise_is_refused():
    # dwell 30 kicked 1 LSB decaying 0.7 a period, read with the run's 0.35: its edges 1, 0.7,
    # 0.49 extrapolate to 0.49 - 0.21 * 0.35/0.65 = 0.3769 and, a period earlier, to
    # 0.7 - 0.3 * 0.35/0.65 = 0.5385: a residual of 0.1615 LSB, beyond 0.1
    t, w = settling_run(_kick, odd={30: (1.0, 0.7)})
    with pytest.raises(pm.PiMeasureError, match="not settled geometrically: at dwell 30"):
        pm.analyse(t, w, VDD, settle="geometric")
    # kicked 0.2 LSB decaying 0.6: edges 0.2, 0.12, 0.072 extrapolate to 0.04615 and 0.07692:
    # a residual of -0.0308 LSB, printed, passes
    t, w = settling_run(_kick, odd={30: (0.2, 0.6)})
    g = pm.analyse(t, w, VDD, settle="geometric")
    gain = 0.35 / 0.65
    want = (0.072 + (0.072 - 0.12) * gain) - (0.12 + (0.12 - 0.2) * gain)
    assert g["settle_residual_lsb"] == pytest.approx(abs(want), abs=1e-6)
    assert want == pytest.approx(-0.030769, abs=1e-5)
    _, res, _ = pm.extrapolate(pm.period_delays(pm.crossings(t, w["ck"], VDD / 2),
                                                pm.crossings(t, w["wi"], VDD / 2),
                                                pm.change_times(T1, SHORT, LONG), P, 3), P, 0.35)
    assert res[30] / LSB == pytest.approx(-0.030769, abs=1e-5)     # its sign: it settles slower


def test_the_ratio_needs_kicks_and_a_sane_ratio():
    # no kicks: the ratio is 0, each dwell read on its last period (a small move checked)
    g = pm.analyse(*settling_run(lambda n: 0.0, perturb_lsb={21: 0.3}), VDD, settle="geometric")
    assert g["settle_ratio"] == 0.0 and g["settle_ratio_dwells"] == 0
    assert g["dnl_lsb"] == pytest.approx(0.3, abs=1e-6)
    # kicks of 0.12 LSB (0.078 LSB between the first two edges) give no ratio either: the last
    # period is read, 0.12 * 0.35**2 = 0.0147 LSB off, and its move 0.0273 LSB passes the check
    g = pm.analyse(*settling_run(lambda n: 0.12), VDD, settle="geometric")
    assert g["settle_ratio"] == 0.0 and g["settle_residual_lsb"] == pytest.approx(0.0273, abs=1e-6)
    assert g["delay_code0_ps"] == pytest.approx(D0 * 1e12, abs=1e-6)
    assert g["phase_ps_c32"] == pytest.approx((D0 + 32 * LSB + 0.12 * 0.35 ** 4 * LSB) * 1e12, abs=1e-6)
    # seven dwells kicked 1 LSB: too few for a ratio, and their move of 0.2275 LSB is refused
    few = {n: (1.0, 0.35) for n in (3, 9, 20, 33, 41, 50, 60)}
    with pytest.raises(pm.PiMeasureError, match="not settled geometrically"):
        pm.analyse(*settling_run(lambda n: 0.0, odd=few), VDD, settle="geometric")
    with pytest.raises(pm.TooFewKicks, match="no settling ratio"):
        times = pm.change_times(T1, SHORT, LONG)
        t, w = settling_run(lambda n: 0.0, odd=few)
        pm.decay_ratio(pm.period_delays(pm.crossings(t, w["ck"], VDD / 2), pm.crossings(t, w["wi"], VDD / 2),
                                        times, P, 3), P, LSB)
    with pytest.raises(pm.PiMeasureError, match="outside"):
        pm.analyse(*settling_run(_kick, ratio=0.8), VDD, settle="geometric")
    with pytest.raises(pm.PiMeasureError, match="outside"):
        pm.analyse(*settling_run(_kick, ratio=0.05), VDD, settle="geometric")
    e = np.zeros((pm.DWELLS, 3))
    with pytest.raises(pm.PiMeasureError):
        pm.decay_ratio(e[:, :2], P, LSB)
    e[3, 1] = np.nan
    with pytest.raises(pm.PiMeasureError):
        pm.decay_ratio(e, P, LSB)
    with pytest.raises(pm.PiMeasureError):
        pm.extrapolate(np.zeros((pm.DWELLS, 3)), P, 1.0)


def test_the_ratio_is_the_median_in_either_order():
    # dwells kicked with ratios 0.2, 0.3, ..., the median picked whichever way they are listed
    ratios = np.array([0.2, 0.3, 0.3, 0.4, 0.5, 0.3, 0.25, 0.45, 0.35])
    rows = np.array([[0.0, 1.0, 1.0 + r] for r in ratios]) * -LSB + 100e-12
    for order in (ratios.argsort(), ratios.argsort()[::-1]):
        assert pm.decay_ratio(rows[order], P, LSB) == (pytest.approx(0.3, abs=1e-9), 9)


def test_period_delays_need_whole_periods_in_the_dwell():
    t, w = settling_run(_kick)
    times = pm.change_times(T1, SHORT, LONG)
    ck, wi = pm.crossings(t, w["ck"], VDD / 2), pm.crossings(t, w["wi"], VDD / 2)
    per = pm.period_delays(ck, wi, times, P, 3)
    assert per.shape == (pm.DWELLS, 3)
    # dwell 5's three edges: the kick -> 0.35 -> 0.1225 of it, on code 5's phase (kick +1 LSB)
    assert pm.wrap(per[5] - (D0 + 5 * LSB), P) / LSB == pytest.approx([1.0, 0.35, 0.1225], abs=1e-6)
    with pytest.raises(pm.PiMeasureError, match="less than the 4 periods"):
        pm.period_delays(ck, wi, times, P, 4)
    with pytest.raises(pm.PiMeasureError, match="after the change"):
        pm.period_delays(ck, wi, times, P, 3, first_after=200e-12)
    with pytest.raises(pm.PiMeasureError):
        pm.period_delays(ck[ck < 30e-9], wi, times, P, 3)
    with pytest.raises(pm.PiMeasureError):
        pm.period_delays(ck, wi, times, P, 1)


def test_unknown_readings_are_refused():
    t, w = settling_run(_kick)
    with pytest.raises(pm.PiMeasureError, match="settling method"):
        pm.analyse(t, w, VDD, settle="aitken")
    with pytest.raises(pm.PiMeasureError, match="crossing method"):
        pm.analyse(t, w, VDD, crossing="quadratic")


def test_the_worst_residual_is_named_in_either_order():
    # residuals -0.1538 (kick 1 LSB, ratio 0.6) and -0.1615 LSB (ratio 0.7): the larger is named
    for first, second, worst in ((0.6, 0.7, 40), (0.7, 0.6, 10)):
        t, w = settling_run(_kick, odd={10: (1.0, first), 40: (1.0, second)})
        with pytest.raises(pm.PiMeasureError, match=f"at dwell {worst} .* by 0.162 LSB"):
            pm.analyse(t, w, VDD, settle="geometric")
        g = pm.analyse(t, w, VDD, settle="geometric", residual_check=0.2)
        assert g["settle_residual_lsb"] == pytest.approx(0.16154, abs=1e-4)
