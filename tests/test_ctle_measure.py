"""The receive equaliser's measurements (ebbquad/ctle_measure.py) and its bench's post script
(benches/ctle_post.py): signals with known answers, the worst picked in either order, and
missing or garbled inputs, which must fail."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ebbquad import ctle_measure as cm  # noqa: E402
import ctle_post  # noqa: E402


def write_run(folder, vdd=0.7, code=1):
    """A run folder as benches/ctle.sp leaves it at peaking code `code`, from signals with known
    answers: the deck's lines that the post script reads, a clean log, each code's AC and DC
    sweep (write_code), the held levels' staircase (write_held), and a transient whose slin
    steps from 0.17 to 0.29 V at the post script's
    T_STEP (first order, 10 ps), over its KICK window carries a 4 mV peak-to-peak ripple about
    a mean 1 mV higher, and then steps to 0.40 V, falls to 0.04 V at LARGE_FALL's edge (first
    order, FALL_TAU) and rises back at LARGE_RISE's (RISE_TAU), to the tran line's stop time."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(
        "* ctle bench (a test's copy)\n"
        "Vsrc src 0 DC {0.15*(1+1/res_scale)} AC 1\n"
        "+ " + ctle_post.SOURCE_LINE + "\n"
        "Vck ck_src 0 " + ctle_post.CLOCK_LINE + " 25p 25p 100p 250p)\n"
        f".control\ntran 1p {TSTOP * 1e9:g}n 0 1p\n" + ctle_post.HELD_LINE + "\n"
        f"tran 1p {ctle_post.HELD_ENDS[-1] * 1e9:g}n 0 5p\n.endc\n.end\n")
    (folder / "run.log").write_text(f"peaking_code = {code:e}\npad_level = {0.15:e}\n"
                                    "Note: Simulation executed from .control section\n")
    t = np.arange(0, TSTOP + 0.5e-12, 1e-12)
    kick = ctle_post.KICK[0]
    slin = first_order(t, ctle_post.T_STEP, 10e-12, 0.17, 0.29)
    inside = (t >= kick) & (t < ctle_post.KICK[1])
    slin = slin + np.where(inside, 0.001 + 0.002 * np.sin(2 * np.pi * 4e9 * (t - kick)), 0.0)
    late = t >= ctle_post.KICK[1]
    slin = np.where(late, first_order(t, ctle_post.KICK[1], 10e-12, 0.29, 0.40), slin)
    fall, rise = ctle_post.LARGE_FALL[0], ctle_post.LARGE_RISE[0]
    slin = np.where(t >= fall, first_order(t, fall, FALL_TAU, 0.40, 0.04), slin)
    slin = np.where(t >= rise, first_order(t, rise, RISE_TAU, 0.04, 0.40), slin)
    rows = [" time v(pad) time v(slin) time v(ck) time v(ckb)"]
    rows += [f" {x:.10e} 0.1 {x:.10e} {y:.10e} {x:.10e} 0 {x:.10e} 0" for x, y in zip(t, slin)]
    (folder / "ctle_tran.txt").write_text("\n".join(rows) + "\n")
    for k in range(4):
        write_code(folder, k)
    write_levels(folder)
    write_noise(folder)
    write_held(folder)
    return folder


# the held levels' known answer (not the DC sweep's line): 45, 165, 285 and 395 mV (the top 10 mV
# compressed), reached through a first order of 20 ps after each edge
HELD_MV = (45.0, 165.0, 285.0, 395.0)


def write_held(folder, tau=20e-12):
    """ctle_held.txt as the deck's second tran writes it: the pad on the post script's staircase
    (HELD_POINTS) and slin settling to HELD_MV at each level (230 mV before the first edge)."""
    t = np.arange(0, ctle_post.HELD_ENDS[-1] + 0.5e-12, 1e-12)
    pad = np.interp(t, *zip(*ctle_post.HELD_POINTS))
    slin = np.full_like(t, 0.230)
    starts = [x for x, _ in ctle_post.HELD_POINTS[1::2]]
    prev = 0.230
    for t0, level in zip(starts, HELD_MV):
        slin = np.where(t >= t0, first_order(t, t0, tau, prev, level * 1e-3), slin)
        prev = level * 1e-3
    rows = [" time v(pad) time v(slin)"] + [f" {x:.10e} {a:.10e} {x:.10e} {b:.10e}" for x, a, b in zip(t, pad, slin)]
    (folder / ctle_post.HELD).write_text("\n".join(rows) + "\n")


# the three pad levels' known answers at the deck's code: a DC gain and a zero at each level
LEVEL_GAIN = {0.0: 1.0, 0.15: 1.2, 0.3: 1.1}
LEVEL_ZERO_HZ = {0.0: 2e9, 0.15: 1.5e9, 0.3: 1.4e9}
NOISE_DENSITY = 20e-9     # V/sqrt(Hz): a flat output noise


def write_levels(folder):
    """ctle_lv_0.txt, ctle_lv_0.15.txt, ctle_lv_0.3.txt as the deck writes them (to 100 GHz)."""
    f = np.logspace(7, 11, 201)
    for level, word in ctle_post.LEVEL_WORDS.items():
        h = zero_pole(f, LEVEL_GAIN[level], LEVEL_ZERO_HZ[level], 4e9, 12e9)
        rows = [" frequency v(slin) v(slin) frequency v(pad) v(pad)"]
        rows += [f" {x:.10e} {(0.5 * y).real:.10e} {(0.5 * y).imag:.10e} {x:.10e} 0.5 0" for x, y in zip(f, h)]
        (folder / ctle_post.LEVEL_FILE.format(word)).write_text("\n".join(rows) + "\n")


def write_noise(folder):
    """ctle_noise.txt: a flat density NOISE_DENSITY from 10 MHz to 40 GHz, 20 points a decade."""
    f = np.logspace(7, np.log10(40e9), 73)
    rows = [" frequency onoise_spectrum"] + [f" {x:.10e} {NOISE_DENSITY:.10e}" for x in f]
    (folder / ctle_post.NOISE).write_text("\n".join(rows) + "\n")


TSTOP = 5.3e-9   # s: the test run's tran stop time (benches/ctle.sp's)
FALL_TAU, RISE_TAU = 20e-12, 10e-12   # s: the large fall's and rise's first-order time constants


# each peaking code's known answers: a DC gain, a zero, a compression of the top level and a current
CODE_GAIN = (1.1, 1.2, 1.3, 1.4)
CODE_ZERO_HZ = (3e9, 1.5e9, 1.2e9, 1e9)
CODE_TOP_MV = (0.0, 0.0, 20.0, 0.0)      # slin lowered above the pad's 200 mV, at code 2 only
CODE_CURRENT_UA = (700, 710, 720, 730)


def write_code(folder, k):
    """ctle_ac_kK.txt and ctle_dc_kK.txt of peaking code k, as the deck's loop writes them."""
    f = np.logspace(7, np.log10(40e9), 501)
    h = zero_pole(f, CODE_GAIN[k], CODE_ZERO_HZ[k], 4e9, 12e9)
    rows = [" frequency v(slin) v(slin) frequency v(pad) v(pad)"]
    rows += [f" {x:.10e} {(0.5 * y).real:.10e} {(0.5 * y).imag:.10e} {x:.10e} 0.5 0" for x, y in zip(f, h)]
    (folder / f"ctle_ac_k{k}.txt").write_text("\n".join(rows) + "\n")
    sweep = np.linspace(0, 0.8, 201)
    rows = [" v-sweep v(pad) v-sweep v(slin) v-sweep i(vdd_ctle)"]
    for x in sweep:
        p = x / 2
        out = 0.05 + CODE_GAIN[k] * p - CODE_TOP_MV[k] * 1e-3 * max(0.0, p - 0.2) / 0.1
        rows.append(f" {x:.10e} {p:.10e} {x:.10e} {out:.10e} {x:.10e} {-CODE_CURRENT_UA[k] * 1e-6:.10e}")
    (folder / f"ctle_dc_k{k}.txt").write_text("\n".join(rows) + "\n")


def zero_pole(f, a0, fz, fp1, fp2):
    s = 1j * f
    return a0 * (1 + s / fz) / ((1 + s / fp1) * (1 + s / fp2))


# ---- AC ----------------------------------------------------------------------------------

def test_ac_figures_of_a_zero_and_two_poles():
    f = np.logspace(7, np.log10(40e9), 1201)
    a0, fz, fp1, fp2 = 1.2, 1.5e9, 4e9, 6e9
    fig = cm.ac_figures(f, zero_pole(f, a0, fz, fp1, fp2))
    assert fig["dc_gain_db"] == pytest.approx(20 * np.log10(a0), abs=1e-3)   # at 10 MHz
    expect = 20 * np.log10(abs(zero_pole(4e9, 1, fz, fp1, fp2)))       # 4.48 dB
    assert fig["peaking_db"] == pytest.approx(expect, abs=0.01)
    # the peak of |H|: from a grid 40 times finer than the sweep's
    fine = np.logspace(8, np.log10(40e9), 50001)
    g = 20 * np.log10(abs(zero_pole(fine, 1, fz, fp1, fp2)))
    assert fig["peak_ghz"] == pytest.approx(fine[np.argmax(g)] / 1e9, rel=0.02)
    assert fig["peak_db"] == pytest.approx(g.max(), abs=0.01)
    # -3 dB against DC above the peak
    above = fine[(fine > fine[np.argmax(g)]) & (g < -3)][0]
    assert fig["bw_ghz"] == pytest.approx(above / 1e9, rel=0.01) and fig["bw_reached"] == 1


def test_ac_figures_catch_a_swapped_ratio_and_a_factor_of_two():
    f = np.logspace(7, np.log10(40e9), 801)
    h = zero_pole(f, 1.2, 1.5e9, 4e9, 12e9)
    right = cm.ac_figures(f, h)
    swapped = cm.ac_figures(f, 1 / h)                # the input over the output
    assert swapped["peaking_db"] == pytest.approx(-right["peaking_db"], abs=1e-6)
    assert swapped["dc_gain_db"] == pytest.approx(-right["dc_gain_db"], abs=1e-6)
    doubled = cm.ac_figures(f, 2 * h)
    assert doubled["dc_gain_db"] - right["dc_gain_db"] == pytest.approx(6.0206, abs=1e-3)
    assert doubled["peaking_db"] == pytest.approx(right["peaking_db"], abs=1e-9)
    # the zero at twice the frequency: a different peaking, by more than 1.5 dB
    assert right["peaking_db"] - cm.ac_figures(f, zero_pole(f, 1.2, 3e9, 4e9, 12e9))["peaking_db"] > 1.5


@pytest.mark.parametrize("first_higher", [True, False])
def test_ac_figures_pick_the_larger_of_two_peaks_in_either_order(first_higher):
    f = np.logspace(7, np.log10(40e9), 2001)
    bump = lambda f0, height: 1 + height * np.exp(-np.log(f / f0) ** 2 / 0.02)   # noqa: E731
    a, b = (0.8, 0.5) if first_higher else (0.5, 0.8)
    h = bump(2e9, a) * bump(8e9, b)
    fig = cm.ac_figures(f, h)
    assert fig["peak_ghz"] == pytest.approx(2.0 if first_higher else 8.0, rel=0.02)
    assert fig["peak_db"] == pytest.approx(20 * np.log10(1.8), abs=0.02)
    assert fig["bw_reached"] == 0 and fig["bw_ghz"] == pytest.approx(40.0, rel=1e-6)


def test_ac_figures_refuse_what_they_cant_measure():
    f = np.logspace(7, 10, 301)
    h = zero_pole(f, 1, 1.5e9, 4e9, 12e9)
    with pytest.raises(cm.CtleMeasureError, match="no DC point"):
        cm.ac_figures(f[110:], h[110:])                    # starts at 126 MHz
    with pytest.raises(cm.CtleMeasureError, match="does not hold"):
        cm.ac_figures(f[:150], h[:150])                    # ends below 4 GHz
    bad = h.copy()
    bad[10] = np.nan
    with pytest.raises(cm.CtleMeasureError, match="finite"):
        cm.ac_figures(f, bad)
    with pytest.raises(cm.CtleMeasureError, match="rise"):
        cm.ac_figures(f[::-1], h)


# ---- DC ----------------------------------------------------------------------------------

def test_dc_levels_and_rlm_of_known_transfers():
    from ebbquad import measure
    pad = np.linspace(0, 0.4, 201)
    lin = cm.dc_levels(pad, 0.05 + 1.2 * pad)
    assert lin == pytest.approx([0.05, 0.17, 0.29, 0.41], abs=1e-12)
    assert measure.rlm(lin) == pytest.approx(1.0, abs=1e-12)
    # compressed at the top: steps 0.12, 0.12, 0.06 -> RLM = 3 * 0.06 / 0.30 = 0.6
    bent = np.interp(pad, [0, 0.2, 0.3, 0.4], [0.05, 0.29, 0.35, 0.41])
    assert measure.rlm(cm.dc_levels(pad, bent)) == pytest.approx(0.6, abs=1e-9)


def test_dc_levels_refuse_a_short_or_garbled_sweep():
    pad = np.linspace(0, 0.25, 126)
    with pytest.raises(cm.CtleMeasureError, match="does not hold"):
        cm.dc_levels(pad, pad)
    pad = np.linspace(0, 0.4, 201)
    with pytest.raises(cm.CtleMeasureError, match="same length"):
        cm.dc_levels(pad, pad[:-1])
    with pytest.raises(cm.CtleMeasureError, match="rise"):
        cm.dc_levels(pad[::-1], pad)
    # a pad a few nV above 0 V at the sweep's start still holds the 0 V level
    assert cm.dc_levels(pad + 2e-9, pad)[0] == pytest.approx(0.0, abs=1e-8)


# ---- held levels: a staircase from the operating point -------------------------------------

def staircase_run(levels, tau, gain=1.25, offset=0.04, hold=1.5e-9, dt=2e-12, first_hold=None):
    """(t, pad, out, ends): the pad stepped through `levels` as ctle_measure.staircase writes it,
    and out = offset + gain * the pad through a first-order lag of tau."""
    points, ends = cm.staircase(levels, hold, 20e-12, first_hold_s=first_hold)
    t = np.arange(0, ends[-1] + dt / 2, dt)
    pad = np.interp(t, *zip(*points))
    lag = np.empty_like(pad)
    lag[0] = pad[0]
    a = dt / tau
    for i in range(1, t.size):
        lag[i] = lag[i - 1] + (pad[i] - lag[i - 1]) * a / (1 + a)
    return t, pad, offset + gain * lag, ends


def test_the_staircase_starts_at_the_reference_and_holds_each_level():
    points, ends = cm.staircase([0.0, 0.3], 1e-9, 20e-12, t0=0.1e-9)
    assert points[0] == (0.0, cm.HELD_REF_V) and points[1] == (0.1e-9, cm.HELD_REF_V)
    assert points[2] == pytest.approx((0.12e-9, 0.0)) and points[4] == pytest.approx((1.12e-9, 0.3))
    assert ends == pytest.approx([1.1e-9, 2.1e-9])
    _, ends = cm.staircase([0.0, 0.3], 1e-9, 20e-12, first_hold_s=3e-9)
    assert ends == pytest.approx([3.1e-9, 4.1e-9])
    with pytest.raises(cm.CtleMeasureError):
        cm.staircase((), 1e-9, 20e-12)
    with pytest.raises(cm.CtleMeasureError):
        cm.staircase([0.1], 10e-12, 20e-12)


@pytest.mark.parametrize("levels", [(0.0, 0.1, 0.2, 0.3), (0.3, 0.2, 0.1, 0.0)])
def test_held_levels_of_a_known_transfer_in_either_order(levels):
    t, pad, out, ends = staircase_run(levels, tau=20e-12)
    p, o = cm.held_levels(t, pad, out, ends)
    assert p == pytest.approx(levels, abs=1e-9)
    assert o == pytest.approx([0.04 + 1.25 * v for v in levels], abs=1e-6)
    # a gain of twice catches a factor of 2 in the levels' steps
    _, o2 = cm.held_levels(*staircase_run(levels, tau=20e-12, gain=2.5)[:3], ends)
    assert np.diff(o2) == pytest.approx(2 * np.diff(o), rel=1e-6)


def test_held_levels_refuse_an_unsettled_hold_and_garbled_data():
    t, pad, out, ends = staircase_run((0.0, 0.3), tau=0.3e-9)
    with pytest.raises(cm.CtleMeasureError, match="not settled"):
        cm.held_levels(t, pad, out, ends)
    t, pad, out, ends = staircase_run((0.0, 0.3), tau=20e-12)
    with pytest.raises(cm.CtleMeasureError, match="outside the data"):
        cm.held_levels(t[: t.size // 2], pad[: t.size // 2], out[: t.size // 2], ends)
    with pytest.raises(cm.CtleMeasureError, match="same length"):
        cm.held_levels(t, pad, out[:-1], ends)
    bad = out.copy()
    bad[5] = np.nan
    with pytest.raises(cm.CtleMeasureError, match="not finite"):
        cm.held_levels(t, pad, bad, ends)
    with pytest.raises(cm.CtleMeasureError, match="fewer than four"):
        cm.held_levels(t[::100], pad[::100], out[::100], ends)


def test_held_pad_levels_check_the_pad_against_each_level():
    t, pad, out, ends = staircase_run(cm.LEVELS_V, tau=20e-12)
    assert cm.held_pad_levels(t, pad, out, ends) == pytest.approx([0.04 + 1.25 * v for v in cm.LEVELS_V], abs=1e-6)
    # a pad 0.5 mV off its level passes, 2 mV off (either sign) is refused
    assert cm.held_pad_levels(t, pad + 0.5e-3, out, ends) == pytest.approx(cm.held_levels(t, pad, out, ends)[1])
    for off in (2e-3, -2e-3):
        with pytest.raises(cm.CtleMeasureError, match="away from a level"):
            cm.held_pad_levels(t, pad + off, out, ends)
    # levels in the other order: the staircase of the four levels read as the reverse is refused
    with pytest.raises(cm.CtleMeasureError, match="away from a level"):
        cm.held_pad_levels(t, pad, out, ends, levels=cm.LEVELS_V[::-1])
    assert cm.LEVEL_STAIRCASE == cm.staircase(cm.LEVELS_V, cm.HELD_HOLD_S, cm.HELD_EDGE_S)


# ---- step --------------------------------------------------------------------------------

def first_order(t, t0, tau, v0, v1):
    return np.where(t < t0, v0, v1 + (v0 - v1) * np.exp(-np.clip(t - t0, 0, None) / tau))


def second_order(t, t0, fn, zeta, v0, v1):
    w = 2 * np.pi * fn
    wd = w * np.sqrt(1 - zeta ** 2)
    x = np.clip(t - t0, 0, None)
    u = 1 - np.exp(-zeta * w * x) * (np.cos(wd * x) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * x))
    return v0 + (v1 - v0) * np.where(t < t0, 0, u)


@pytest.mark.parametrize("v0, v1", [(0.16, 0.28), (0.28, 0.16)])
def test_step_of_a_first_order_response(v0, v1):
    t = np.arange(0, 4e-9, 0.2e-12)
    tau = 10e-12
    fig = cm.step_figures(t, first_order(t, 1e-9, tau, v0, v1), 1e-9, (0.5e-9, 1e-9), (3e-9, 4e-9 - 1e-12))
    assert fig["rise_s"] == pytest.approx(tau * np.log(9), rel=0.01)     # 21.97 ps
    assert fig["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)
    assert fig["step_v"] == pytest.approx(v1 - v0, abs=1e-9)


@pytest.mark.parametrize("v0, v1", [(0.16, 0.28), (0.28, 0.16)])
def test_step_overshoot_of_a_second_order_response(v0, v1):
    t = np.arange(0, 4e-9, 0.2e-12)
    zeta = 0.3
    fig = cm.step_figures(t, second_order(t, 1e-9, 10e9, zeta, v0, v1), 1e-9, (0.5e-9, 1e-9),
                          (3e-9, 4e-9 - 1e-12))
    expect = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))       # 37.2 %
    assert fig["overshoot_pct"] == pytest.approx(expect, abs=0.2)


@pytest.mark.parametrize("first_larger", [True, False])
def test_step_overshoot_takes_the_larger_excursion_in_either_order(first_larger):
    t = np.arange(0, 4e-9, 0.5e-12)
    v = first_order(t, 1e-9, 5e-12, 0.1, 0.2)
    a, b = (0.04, 0.02) if first_larger else (0.02, 0.04)
    v = v + a * np.exp(-((t - 1.2e-9) / 20e-12) ** 2) + b * np.exp(-((t - 1.8e-9) / 20e-12) ** 2)
    fig = cm.step_figures(t, v, 1e-9, (0.5e-9, 1e-9), (3e-9, 4e-9 - 1e-12))
    assert fig["overshoot_pct"] == pytest.approx(40.0, abs=0.5)


def test_step_refuses_a_flat_trace_and_bad_windows():
    t = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(cm.CtleMeasureError, match="smaller"):
        cm.step_figures(t, np.full_like(t, 0.2), 1e-9, (0.5e-9, 1e-9), (3e-9, 3.9e-9))
    v = first_order(t, 1e-9, 10e-12, 0.1, 0.2)
    with pytest.raises(cm.CtleMeasureError, match="windows"):
        cm.step_figures(t, v, 1e-9, (0.5e-9, 1.2e-9), (3e-9, 3.9e-9))
    with pytest.raises(cm.CtleMeasureError, match="windows"):
        cm.step_figures(t, v, 1e-9, (0.5e-9, 1e-9), (3e-9, 5e-9))


@pytest.mark.parametrize("fall_tau, rise_tau", [(20e-12, 10e-12), (10e-12, 20e-12)])
def test_large_step_slews_of_first_order_edges_in_either_order(fall_tau, rise_tau):
    t = np.arange(0, 3e-9, 0.5e-12)
    v = first_order(t, 1e-9, fall_tau, 0.40, 0.04)
    v = np.where(t >= 2e-9, first_order(t, 2e-9, rise_tau, 0.04, 0.40), v)
    fig = cm.large_step_slews(t, v, (1e-9, (0.9e-9, 1e-9), (1.8e-9, 1.9e-9)), (2e-9, (1.9e-9, 2e-9), (2.8e-9, 2.9e-9)))
    assert fig["fall_slew_v_per_s"] == pytest.approx(0.6 * 0.36 / (fall_tau * np.log(4)), rel=0.01)
    assert fig["rise_slew_v_per_s"] == pytest.approx(0.6 * 0.36 / (rise_tau * np.log(4)), rel=0.01)
    assert fig["fall_over_rise"] == pytest.approx(rise_tau / fall_tau, rel=0.01)
    assert fig["fall_step_v"] == pytest.approx(-0.36, abs=1e-6) and fig["rise_step_v"] == pytest.approx(0.36, abs=1e-6)


def test_large_step_slews_of_a_linear_ramp():
    t = np.arange(0, 3e-9, 0.5e-12)
    v = np.interp(t, [0, 1e-9, 1.03e-9, 2e-9, 2.01e-9, 3e-9], [0.4, 0.4, 0.04, 0.04, 0.40, 0.40])
    fig = cm.large_step_slews(t, v, (1e-9, (0.9e-9, 1e-9), (1.8e-9, 1.9e-9)), (2e-9, (1.9e-9, 2e-9), (2.8e-9, 2.9e-9)))
    assert fig["fall_slew_v_per_s"] == pytest.approx(0.36 / 30e-12, rel=1e-3)     # 12 mV/ps
    assert fig["rise_slew_v_per_s"] == pytest.approx(0.36 / 10e-12, rel=1e-3)     # 36 mV/ps


def test_large_step_slews_refuse_a_swapped_edge_and_a_garbled_trace():
    t = np.arange(0, 3e-9, 0.5e-12)
    v = first_order(t, 1e-9, 10e-12, 0.04, 0.40)       # rises where a fall is asked for
    v = np.where(t >= 2e-9, first_order(t, 2e-9, 10e-12, 0.40, 0.04), v)
    fall, rise = (1e-9, (0.9e-9, 1e-9), (1.8e-9, 1.9e-9)), (2e-9, (1.9e-9, 2e-9), (2.8e-9, 2.9e-9))
    with pytest.raises(cm.CtleMeasureError, match="the fall at"):
        cm.large_step_slews(t, v, fall, rise)
    down = first_order(t, 1e-9, 10e-12, 0.40, 0.20)    # falls at both edges: no rise at the second
    down = np.where(t >= 2e-9, first_order(t, 2e-9, 10e-12, 0.20, 0.04), down)
    with pytest.raises(cm.CtleMeasureError, match="the rise at"):
        cm.large_step_slews(t, down, fall, rise)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(cm.CtleMeasureError, match="not finite"):
        cm.large_step_slews(t, bad, fall, rise)
    with pytest.raises(cm.CtleMeasureError, match="smaller"):
        cm.large_step_slews(t, np.full_like(t, 0.2), fall, rise)
    with pytest.raises(cm.CtleMeasureError, match="windows"):
        cm.large_step_slews(t, v, (1e-9, (0.9e-9, 1e-9), (2.8e-9, 3.5e-9)), rise)


def test_peak_to_peak():
    t = np.arange(0, 2e-9, 1e-12)
    v = 0.2 + 0.003 * np.sin(2 * np.pi * 4e9 * t)
    pp, mean = cm.peak_to_peak(t, v, 0.5e-9, 1.5e-9)
    assert pp == pytest.approx(0.006, rel=1e-3) and mean == pytest.approx(0.2, abs=1e-5)
    with pytest.raises(cm.CtleMeasureError, match="outside"):
        cm.peak_to_peak(t, v, 0.5e-9, 3e-9)


# ---- files and the post script -------------------------------------------------------------

def test_read_table_of_a_written_run(tmp_path):
    folder = write_run(tmp_path / "run")
    f, ac = cm.read_table(folder / "ctle_ac_k1.txt", ["v(slin)", "v(pad)"], "frequency", complex_values=True)
    assert f[0] == pytest.approx(1e7) and np.iscomplexobj(ac["v(slin)"])
    assert abs(ac["v(slin)"][0] - 0.6) < 3e-3
    x, dc = cm.read_table(folder / "ctle_dc_k1.txt", ["v(pad)", "v(slin)", "i(vdd_ctle)"], "v-sweep")
    assert dc["v(pad)"][-1] == pytest.approx(0.4) and dc["v(slin)"][0] == pytest.approx(0.05)


@pytest.mark.parametrize("name, text, match", [
    ("heading", " frequency v(out) v(out) frequency v(pad) v(pad)\n 1e7 1 0 1e7 1 0\n 2e7 1 0 2e7 1 0\n", "heading"),
    ("columns", " frequency v(slin) v(slin) frequency v(pad) v(pad)\n 1e7 1 0 1e7 1 0\n 2e7 1 0 2e7 1\n", "columns"),
    ("number", " frequency v(slin) v(slin) frequency v(pad) v(pad)\n 1e7 1 0 1e7 1 0\n 2e7 x 0 2e7 1 0\n", "not a number"),
    ("nan", " frequency v(slin) v(slin) frequency v(pad) v(pad)\n 1e7 1 0 1e7 1 0\n 2e7 nan 0 2e7 1 0\n", "finite"),
    ("sweep", " frequency v(slin) v(slin) frequency v(pad) v(pad)\n 1e7 1 0 1e7 1 0\n 2e7 1 0 3e7 1 0\n", "differ"),
    ("empty", "", "empty"),
])
def test_read_table_refuses_garbled_files(tmp_path, name, text, match):
    path = tmp_path / f"{name}.txt"
    path.write_text(text)
    with pytest.raises(cm.CtleMeasureError, match=match):
        cm.read_table(path, ["v(slin)", "v(pad)"], "frequency", complex_values=True)
    with pytest.raises(cm.CtleMeasureError, match="can't read"):
        cm.read_table(tmp_path / "missing.txt", ["v(slin)"], "frequency")


def run_folder(tmp_path):
    return write_run(tmp_path / "run")


def test_post_script_on_a_run_with_known_answers(tmp_path, capsys):
    assert ctle_post.main(["--dir", str(run_folder(tmp_path)), "--vdd", "0.7"]) == 0
    out = {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}
    assert set(out) == set(ctle_post.NAMES)
    assert out["dc_gain_db"] == pytest.approx(20 * np.log10(1.2), abs=1e-3)
    assert out["peaking_db"] == pytest.approx(20 * np.log10(abs(zero_pole(4e9, 1, 1.5e9, 4e9, 12e9))), abs=0.01)
    # the held levels (write_held), not the DC sweep's 50, 170, 290, 410 mV
    assert [out[f"level{k}_mv"] for k in range(4)] == pytest.approx(HELD_MV, abs=1e-3)
    assert out["rlm"] == pytest.approx(3 * 110 / 350, abs=1e-5)
    assert out["span_gain_db"] == pytest.approx(20 * np.log10(350 / 300), abs=1e-4)
    assert out["cm_mv"] == pytest.approx(230, abs=1e-3)
    assert out["current_ua"] == pytest.approx(710, abs=1e-3)         # code 1's files (write_code)
    assert out["power_uw"] == pytest.approx(497, abs=1e-3)           # 710 uA at 0.7 V
    assert out["rise_ps"] == pytest.approx(10 * np.log(9), rel=0.02)
    assert out["overshoot_pct"] == pytest.approx(0, abs=1e-6)
    assert out["kick_pp_mv"] == pytest.approx(4.0, rel=0.01)
    assert out["kick_shift_mv"] == pytest.approx(1.0, abs=0.05)
    # a first order's 20 .. 80 % lasts tau ln 4: 60 % of the 360 mV step over it
    assert out["fall_slew_mv_ps"] == pytest.approx(0.6 * 360 / (20 * np.log(4)), rel=0.01)    # 7.79
    assert out["rise_slew_mv_ps"] == pytest.approx(0.6 * 360 / (10 * np.log(4)), rel=0.01)    # 15.6
    assert out["fall_rise_slew_ratio"] == pytest.approx(0.5, rel=0.01)
    assert out["peaking_code"] == 1
    for k in range(4):
        peaking = 20 * np.log10(abs(zero_pole(4e9, 1, CODE_ZERO_HZ[k], 4e9, 12e9)))
        assert out[f"dc_gain_k{k}_db"] == pytest.approx(20 * np.log10(CODE_GAIN[k]), abs=1e-3)
        assert out[f"peaking_k{k}_db"] == pytest.approx(peaking, abs=0.01)
        assert out[f"gain_4g_k{k}_db"] == pytest.approx(20 * np.log10(CODE_GAIN[k]) + peaking, abs=0.01)
        assert out[f"power_k{k}_uw"] == pytest.approx(CODE_CURRENT_UA[k] * 0.7, abs=1e-3)
    # the codes' peaking differs by more than 1 dB between neighbours: a swapped file would show
    assert out["peaking_k3_db"] - out["peaking_k2_db"] > 1 and out["peaking_k1_db"] - out["peaking_k0_db"] > 1
    # no RLM a code: a code's DC sweep is the level loop's line
    assert not any(k.startswith("rlm_k") for k in out)


def test_code_figures_and_the_code_checks():
    f = np.logspace(7, np.log10(40e9), 401)
    pad = np.linspace(0, 0.4, 101)
    fig = cm.code_figures(f, zero_pole(f, 2.0, 1e9, 4e9, 12e9), pad, 0.1 + 0.5 * pad, np.full_like(pad, 1e-3), 0.7)
    assert fig["dc_gain_db"] == pytest.approx(20 * np.log10(2.0), abs=1e-3)
    assert fig["gain_4g_db"] == pytest.approx(20 * np.log10(abs(zero_pole(4e9, 2.0, 1e9, 4e9, 12e9))), abs=0.01)
    assert "rlm" not in fig and fig["power_uw"] == pytest.approx(700)
    with pytest.raises(cm.CtleMeasureError, match="not positive"):
        cm.code_figures(f, zero_pole(f, 2.0, 1e9, 4e9, 12e9), pad, 0.1 + 0.5 * pad, -np.full_like(pad, 1e-3), 0.7)
    assert [cm.peaking_code(x) for x in (0, 3, "2", "1.000000e+00")] == [0, 3, 2, 1]
    for bad in (4, -1, 1.5, "x", None, True, float("nan")):
        with pytest.raises(cm.CtleMeasureError, match="whole number from 0 to 3"):
            cm.peaking_code(bad)
    assert cm.logged_code("a\npeaking_code = 2.000000e+00\nb\n") == 2
    for text in ("no code here\n", "peaking_code = 1\npeaking_code = 1\n"):
        with pytest.raises(cm.CtleMeasureError, match="not one"):
            cm.logged_code(text)
    with pytest.raises(cm.CtleMeasureError, match="whole number"):
        cm.logged_code("peaking_code = 7\n")


@pytest.mark.parametrize("args, match", [
    (["--code", "4"], "whole number from 0 to 3"),
    (["--code", "1.5"], "whole number from 0 to 3"),
    (["--code", "-1"], "whole number from 0 to 3"),
    (["--code", "2"], "ran at peaking code 1, not at code 2"),
    (["--code"], "needs one value"),
])
def test_post_script_refuses_a_code_out_of_range_or_not_the_decks(tmp_path, capsys, args, match):
    folder = run_folder(tmp_path)
    assert ctle_post.main(["--dir", str(folder), "--vdd", "0.7"] + args) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and match in captured.err


def test_post_script_reads_the_code_that_the_deck_ran_at(tmp_path, capsys):
    folder = run_folder(tmp_path)
    (folder / "run.log").write_text("peaking_code = 3.000000e+00\npad_level = 1.500000e-01\n")
    assert ctle_post.main(["--dir", str(folder), "--vdd", "0.7", "--code", "3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "peaking_code = 3" in lines
    out = {k: float(v) for k, v in (line.split(" = ") for line in lines)}
    # the rows' figures are code 3's own sweeps, not code 1's (1.4 against 1.2, 730 against 710 uA)
    assert out["dc_gain_db"] == pytest.approx(20 * np.log10(CODE_GAIN[3]), abs=1e-3)
    assert out["peaking_db"] == pytest.approx(out["peaking_k3_db"], abs=1e-9)
    assert out["current_ua"] == pytest.approx(CODE_CURRENT_UA[3], abs=1e-3)
    assert ctle_post.main(["--dir", str(folder), "--vdd", "0.7"]) == 1
    assert "ran at peaking code 3, not at code 1" in capsys.readouterr().err


@pytest.mark.parametrize("spoil, match", [
    (lambda d: (d / "ctle_ac_k1.txt").unlink(), "ctle_ac_k1.txt: can't read"),
    (lambda d: (d / "ctle_dc_k1.txt").write_text((d / "ctle_dc_k1.txt").read_text()[:-200]), "columns"),
    (lambda d: (d / "run.log").write_text("Error: no such vector slin\n"), "error line"),
    (lambda d: (d / "run.log").unlink(), "no ngspice log"),
    (lambda d: (d / "run.log").write_text("Note: no code echoed\n"), "'peaking_code = N', not one"),
    (lambda d: (d / "run.log").write_text("Error: peaking_code is not a whole number from 0 to 3\n"), "error line"),
    (lambda d: (d / "ctle_ac_k3.txt").unlink(), "ctle_ac_k3.txt: can't read"),
    (lambda d: (d / "ctle_dc_k0.txt").write_text((d / "ctle_dc_k0.txt").read_text()[:-300]), "columns"),
    (lambda d: (d / "ctle_tran.txt").write_text("\n".join((d / "ctle_tran.txt").read_text().splitlines()[:2000]) + "\n"),
     "stopped"),
    (lambda d: (d / "run.sp").write_text((d / "run.sp").read_text().replace(ctle_post.CLOCK_LINE, "PULSE(0 {vdd} 5.1n")),
     "clock"),
    (lambda d: (d / "run.sp").write_text((d / "run.sp").read_text().replace(ctle_post.SOURCE_LINE, "PWL(0 0.2 1n 0.2)")),
     "source"),
    (lambda d: (d / ctle_post.HELD).unlink(), "ctle_held.txt"),
    (lambda d: (d / ctle_post.HELD).write_text("\n".join((d / ctle_post.HELD).read_text().splitlines()[:3000]) + "\n"),
     "held levels' transient stopped"),
    (lambda d: write_held(d, tau=0.4e-9), "not settled"),
    (lambda d: (d / "run.sp").write_text((d / "run.sp").read_text().replace(ctle_post.HELD_LINE, "alter @vsrc[pwl] = [ 0 0 ]")),
     "staircase"),
    (lambda d: (d / "run.sp").write_text((d / "run.sp").read_text().replace("0 5p\n.endc", "0 5p\ntran 1p 1n\n.endc")),
     "not two"),
])
def test_post_script_refuses_a_spoiled_run(tmp_path, capsys, spoil, match):
    folder = run_folder(tmp_path)
    spoil(folder)
    assert ctle_post.main(["--dir", str(folder), "--vdd", "0.7"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and match in captured.err


# ---- the three pad levels, the small-signal step, the noise -------------------------------

def first_order_ramp_rise(tau, edge):
    """10-90 % rise of a first-order low-pass (time constant tau) driven by a linear edge."""
    t = np.arange(0, 20 * tau + edge, tau / 2000)
    y = np.where(t < edge, (t - tau * (1 - np.exp(-t / tau))) / edge,
                 1 - tau / edge * (np.exp(-(t - edge) / tau) - np.exp(-t / tau)))
    return t[np.argmax(y >= 0.9)] - t[np.argmax(y >= 0.1)]


@pytest.mark.parametrize("fc", [3e9, 8e9])
def test_ac_rise_of_a_first_order_low_pass(fc):
    f = np.logspace(7, 11, 201)                     # 10 MHz .. 100 GHz, as the bench's level sweeps
    h = 0.8 / (1 + 1j * f / fc)
    tau = 1 / (2 * np.pi * fc)
    # a near-step edge: the sweep's end at its spectrum's null, 100 GHz, is reached with a 10 ps edge
    assert cm.ac_rise(f, h) == pytest.approx(first_order_ramp_rise(tau, cm.EDGE_S), rel=0.01)
    # a bandwidth twice as wide rises faster; the gain does not change the rise
    wide = cm.ac_rise(f, 0.8 / (1 + 1j * f / (2 * fc)))
    assert wide == pytest.approx(first_order_ramp_rise(tau / 2, cm.EDGE_S), rel=0.01) and wide < 0.75 * cm.ac_rise(f, h)
    assert cm.ac_rise(f, 3 * h) == pytest.approx(cm.ac_rise(f, h), rel=1e-9)
    # with a shorter edge the sweep must reach further: refused
    with pytest.raises(cm.CtleMeasureError, match="too short"):
        cm.ac_rise(f, h, edge_s=1e-12)


def test_ac_step_settles_at_the_dc_gain_and_refuses_bad_sweeps():
    f = np.logspace(7, 11, 201)
    h = zero_pole(f, 1.2, 1.5e9, 4e9, 12e9)
    s = cm.ac_step(f, h, np.array([1e-9, 2e-9]))
    assert s == pytest.approx([1.2, 1.2], abs=0.02)
    with pytest.raises(cm.CtleMeasureError, match="no DC point"):
        cm.ac_step(f[60:], h[60:], [1e-9, 2e-9])              # from 158 MHz
    with pytest.raises(cm.CtleMeasureError, match="too short"):
        cm.ac_step(f[:185], h[:185], [1e-9, 2e-9])            # to 40 GHz
    with pytest.raises(cm.CtleMeasureError, match="not positive"):
        cm.ac_rise(f, -h)


@pytest.mark.parametrize("worst_first", [True, False])
def test_level_figures_pick_the_spread_in_either_order(worst_first):
    f = np.logspace(7, 11, 321)
    low = (f, zero_pole(f, 1.0, 2.5e9, 3e9, 12e9))      # less peaking, less bandwidth
    high = (f, zero_pole(f, 1.2, 1.2e9, 5e9, 15e9))
    levels = {0.0: low, 0.3: high} if worst_first else {0.0: high, 0.3: low}
    per, spread = cm.level_figures(levels)
    worst = 0.0 if worst_first else 0.3
    other = 0.3 if worst_first else 0.0
    expect_pk = [cm.ac_figures(*x)["peaking_db"] for x in (low, high)]
    assert spread["peaking_spread_db"] == pytest.approx(expect_pk[1] - expect_pk[0], abs=1e-9)
    assert spread["peaking_spread_db"] > 2.0
    assert spread["dc_gain_spread_db"] == pytest.approx(20 * np.log10(1.2), abs=1e-3)
    assert spread["worst_peaking_level"] == worst and spread["worst_bw_level"] == worst
    assert spread["bw_ratio"] == pytest.approx(per[worst]["bw_ghz"] / per[other]["bw_ghz"], rel=1e-9)
    assert 0 < spread["bw_ratio"] < 0.8
    assert per[worst]["rise_ps"] > per[other]["rise_ps"]
    with pytest.raises(cm.CtleMeasureError, match="two or more"):
        cm.level_figures({0.0: low})


def test_noise_rms_of_a_flat_and_a_stepped_density():
    f = np.logspace(7, np.log10(40e9), 73)
    assert cm.noise_rms(f, np.full_like(f, 10e-9), 10e6, 35e9) == pytest.approx(10e-9 * np.sqrt(35e9 - 10e6), rel=1e-6)
    # a density 4 times larger only above 1 GHz: 16 times the power there
    d = np.where(f > 1e9, 40e-9, 10e-9)
    fine = np.logspace(7, np.log10(35e9), 200001)
    expect = np.sqrt(np.trapezoid(np.interp(np.log10(fine), np.log10(f), d) ** 2, fine))
    assert cm.noise_rms(f, d, 10e6, 35e9) == pytest.approx(expect, rel=0.02)
    assert cm.noise_rms(f, 2 * d, 10e6, 35e9) == pytest.approx(2 * cm.noise_rms(f, d, 10e6, 35e9), rel=1e-9)
    with pytest.raises(cm.CtleMeasureError, match="does not hold"):
        cm.noise_rms(f, d, 10e6, 50e9)
    with pytest.raises(cm.CtleMeasureError, match="negative"):
        cm.noise_rms(f, -d, 10e6, 35e9)
    bad = d.copy()
    bad[5] = np.inf
    with pytest.raises(cm.CtleMeasureError, match="finite"):
        cm.noise_rms(f, bad, 10e6, 35e9)


def test_pad_level_checks():
    assert [cm.pad_level(x) for x in (0, 0.3, "0.15", "1.500000e-01", "3.000000e-01")] == [0, 0.3, 0.15, 0.15, 0.3]
    for bad in (-0.01, 0.31, "x", None, True, float("nan"), float("inf")):
        with pytest.raises(cm.CtleMeasureError, match="not a level from 0 to 0.3 V"):
            cm.pad_level(bad)
    assert cm.logged_pad_level("a\npad_level = 3.000000e-01\n") == pytest.approx(0.3)
    for text in ("none\n", "pad_level = 0.1\npad_level = 0.1\n"):
        with pytest.raises(cm.CtleMeasureError, match="not one"):
            cm.logged_pad_level(text)
    with pytest.raises(cm.CtleMeasureError, match="not a level"):
        cm.logged_pad_level("pad_level = 0.4\n")


def test_post_script_prints_the_levels_and_the_noise(tmp_path, capsys):
    assert ctle_post.main(["--dir", str(run_folder(tmp_path)), "--vdd", "0.7"]) == 0
    out = {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}
    f = np.logspace(7, 11, 201)
    for level in cm.PAD_LEVELS_V:
        mv = round(level * 1e3)
        fig = cm.ac_figures(f, zero_pole(f, LEVEL_GAIN[level], LEVEL_ZERO_HZ[level], 4e9, 12e9))
        assert out[f"dc_gain_l{mv}_db"] == pytest.approx(20 * np.log10(LEVEL_GAIN[level]), abs=1e-3)
        assert out[f"peaking_l{mv}_db"] == pytest.approx(fig["peaking_db"], abs=1e-4)
        assert out[f"bw_l{mv}_ghz"] == pytest.approx(fig["bw_ghz"], rel=1e-4)
        assert 5 < out[f"rise_l{mv}_ps"] < 60
    pk = [out[f"peaking_l{round(x * 1e3)}_db"] for x in cm.PAD_LEVELS_V]
    assert out["level_peaking_spread_db"] == pytest.approx(max(pk) - min(pk), abs=1e-4) and max(pk) - min(pk) > 1
    assert out["level_dc_gain_spread_db"] == pytest.approx(20 * np.log10(1.2), abs=1e-3)
    assert out["noise_rms_mv"] == pytest.approx(NOISE_DENSITY * np.sqrt(ctle_post.NOISE_BAND_HZ - 10e6) * 1e3, rel=1e-4)
    assert out["noise_model_mv"] == 2.0 and out["pad_level_mv"] == pytest.approx(150)


@pytest.mark.parametrize("spoil, match", [
    (lambda d: (d / "ctle_lv_0.3.txt").unlink(), "ctle_lv_0.3.txt: can't read"),
    (lambda d: (d / "ctle_noise.txt").unlink(), "ctle_noise.txt: can't read"),
    (lambda d: (d / "ctle_noise.txt").write_text("\n".join((d / "ctle_noise.txt").read_text().splitlines()[:40]) + "\n"),
     "does not hold the band"),
    (lambda d: (d / "run.log").write_text("peaking_code = 1\n"), "'pad_level = V', not one"),
    (lambda d: (d / "run.log").write_text("peaking_code = 1\npad_level = 4.000000e-01\n"), "not a level from 0 to 0.3 V"),
    (lambda d: (d / "run.log").write_text("Error: pad_level is not a level from 0 to 0.3 V\n"), "error line"),
])
def test_post_script_refuses_a_bad_level_or_noise_file(tmp_path, capsys, spoil, match):
    folder = run_folder(tmp_path)
    spoil(folder)
    assert ctle_post.main(["--dir", str(folder), "--vdd", "0.7"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and match in captured.err


def test_the_held_levels_line_is_the_staircase_that_the_post_script_reads():
    """The deck's alter of the source (ctle_post.HELD_LINE, which the post script checks in the
    deck) holds the times of ctle_post.HELD_POINTS and their levels in order (e_mid the pad's 150
    mV, e_1 .. e_3 the pad's 100 .. 300 mV, 0 the pad's 0 V), and the deck's held tran stops at
    the staircase's end."""
    words = ctle_post.HELD_LINE.split("= [", 1)[1].rstrip(" ]").split()
    times = [0.0 if w == "0" else float(w[:-1]) * 1e-9 for w in words[0::2]]
    names = {"$&e_mid": 0.15, "0": 0.0, "$&e_1": 0.1, "$&e_2": 0.2, "$&e_3": 0.3}
    levels = [names[w] for w in words[1::2]]
    assert times == pytest.approx([x for x, _ in ctle_post.HELD_POINTS], abs=1e-15)
    assert levels == pytest.approx([v for _, v in ctle_post.HELD_POINTS])
    deck = (ROOT / "benches" / "ctle.sp").read_text()
    assert ctle_post.HELD_LINE in deck
    assert ctle_post.tran_stops(deck)[1] == pytest.approx(ctle_post.HELD_ENDS[-1])
