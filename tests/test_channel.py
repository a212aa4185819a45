"""Tests of the channel's equations (channel/rlgc.py), its pulse check (channel/pulse_check.py) and
the consistency of benches/channel.sp with both. Known answers come from closed forms or from a
nodal analysis written here; one test runs ngspice on a short LC ladder."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "channel"))

import pulse_check  # noqa: E402
import rlgc  # noqa: E402


def case(name):
    return rlgc.read_netlist((CASES / name).read_text())[0]


# ---- parser ------------------------------------------------------------------------------------

def test_spice_numbers():
    assert rlgc.spice_number("68p") == pytest.approx(68e-12)
    assert rlgc.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert rlgc.spice_number("10MEG") == pytest.approx(10e6)
    assert rlgc.spice_number("2m") == pytest.approx(2e-3)
    assert rlgc.spice_number("1e3") == pytest.approx(1e3)
    assert rlgc.spice_number("4.7kohm") == pytest.approx(4.7e3)
    assert rlgc.spice_number("{200f*cap_scale}", {"cap_scale": 0.9}) == pytest.approx(180e-15)
    with pytest.raises(rlgc.NetlistError):
        rlgc.spice_number("{200f*cap_scale}", {})
    with pytest.raises(rlgc.NetlistError):
        rlgc.spice_number("12q3")


def test_parser_reads_continuations_comments_and_suffixes():
    subckts = case("channel_rc.sp")
    dut = subckts["dut"]
    assert dut.ports == ["a", "b", "vss"]
    values = {e.name: rlgc.spice_number(e.value) for e in dut.elements}
    assert values == {"R1": pytest.approx(25.0), "C1": pytest.approx(1e-12)}


def test_parser_refuses_a_controlled_source():
    with pytest.raises(rlgc.NetlistError, match="E1"):
        case("channel_bad_element.sp")


def test_walk_refuses_elements_off_the_path():
    with pytest.raises(rlgc.NetlistError, match="off the ladder"):
        rlgc.s_params(np.array([1e9]), "dut", {}, case("channel_off_path.sp"))


def test_channel_netlist_ports_and_pads():
    subckts, params = rlgc.read_channel()
    assert subckts["chan_line"].ports == ["a", "b", "na", "nb", "vss"]
    assert subckts["channel"].ports == ["a", "b", "na", "nb", "vss"]
    pads = {e.nodes[0]: e.value for e in subckts["channel"].elements if e.kind == "C"}
    assert pads == {port: "{200f*cap_scale}" for port in ("a", "b", "na", "nb")}
    assert "cap_scale" not in params  # the deck's (signoff's) value must win


# ---- loss on networks with a known answer ------------------------------------------------------

def test_series_resistor_s21_is_one_half():
    s = rlgc.s_params(np.array([0.0, 1e9, 4e9]), "dut", {}, case("channel_series_r.sp"))
    assert np.allclose(s["s21"], 0.5, atol=1e-9)
    assert rlgc.loss_db(np.array([4e9]), "dut", {}, case("channel_series_r.sp"))[0] == pytest.approx(6.0206, abs=1e-4)


def test_rc_transfer_matches_closed_form_with_its_phase():
    freq = np.array([1e8, 1e9, 3e9, 10e9])
    omega = 2 * np.pi * freq
    z_shunt = 50 / (1 + 1j * omega * 50 * 1e-12)
    expected = 2 * z_shunt / (50 + 25 + z_shunt)
    s21 = rlgc.s_params(freq, "dut", {}, case("channel_rc.sp"))["s21"]
    assert np.allclose(s21, expected, rtol=1e-9)
    assert np.all(np.angle(s21) < 0)  # a low-pass lags


def test_lossless_lc_ladder_delay_and_match():
    subckts = case("channel_lc_ladder.sp")
    freq = np.array([0.99e9, 1.01e9])
    s21 = rlgc.s_params(freq, "dut", {}, subckts)["s21"]
    delay = -np.diff(np.unwrap(np.angle(s21)))[0] / (2 * np.pi * np.diff(freq)[0])
    assert delay == pytest.approx(40 * math.sqrt(125e-12 * 50e-15), rel=0.01)  # 100 ps
    assert np.allclose(np.abs(s21), 1.0, atol=0.01)


def _nodal_coupled(freq):
    """V(b), V(na), V(nb) over the source for tests/cases/channel_coupled.sp, by nodal analysis."""
    out = []
    for f in freq:
        w = 2 * np.pi * f
        nodes = ["a", "x", "b", "na", "nb"]
        index = {n: i for i, n in enumerate(nodes)}
        y = np.zeros((5, 5), dtype=complex)

        def stamp(n1, n2, admittance):
            for p, q, sign in ((n1, n1, 1), (n2, n2, 1), (n1, n2, -1), (n2, n1, -1)):
                if p in index and q in index:
                    y[index[p], index[q]] += sign * admittance

        stamp("a", "0", 1 / 50)
        for port in ("b", "na", "nb"):
            stamp(port, "0", 1 / 50)
        stamp("b", "nb", 1j * w * 0.5e-12)
        stamp("b", "0", 1j * w * 1e-12)
        stamp("nb", "0", 1j * w * 1e-12)
        stamp("x", "b", 1 / 2.0)
        m = 0.3 * 1e-9
        gamma = np.linalg.inv(1j * w * np.array([[1e-9, m], [m, 1e-9]]))
        incidence = np.zeros((2, 5))
        incidence[0, index["a"]], incidence[0, index["x"]] = 1, -1
        incidence[1, index["na"]], incidence[1, index["nb"]] = 1, -1
        y += incidence.T @ gamma @ incidence
        current = np.zeros(5, dtype=complex)
        current[index["a"]] = 1 / 50
        v = np.linalg.solve(y, current)
        out.append((v[index["b"]], v[index["na"]], v[index["nb"]]))
    return np.array(out)


def test_coupled_section_matches_nodal_analysis():
    freq = np.array([1e8, 1e9, 5e9])
    s = rlgc.s_params(freq, "dut", {}, case("channel_coupled.sp"))
    expected = _nodal_coupled(freq)
    assert np.allclose(s["s21"], 2 * expected[:, 0], rtol=1e-9)
    assert np.allclose(s["next"], 2 * expected[:, 1], rtol=1e-9)
    assert np.allclose(s["fext"], 2 * expected[:, 2], rtol=1e-9)


def test_pads_follow_cap_scale_and_line_does_not():
    subckts = case("channel_coupled.sp")
    f = np.array([5e9])
    one = rlgc.transfer(f, "dut_pads", {"cap_scale": 1.0}, subckts)
    less = rlgc.transfer(f, "dut_pads", {"cap_scale": 0.5}, subckts)
    assert abs(one[0] - less[0]) > 1e-3
    assert np.allclose(rlgc.transfer(f, "dut", {"cap_scale": 1.0}, subckts),
                       rlgc.transfer(f, "dut", {"cap_scale": 0.5}, subckts))


def test_channel_loss_in_the_specification_window():
    loss = rlgc.loss_db(np.array([4e9]), "chan_line")[0]
    assert 8.0 <= loss <= 8.5
    dc = rlgc.s_params(np.array([0.0]), "chan_line")["s21"][0].real
    assert 100 * (1 / dc - 1) == pytest.approx(3.5, abs=0.5)  # ohm in series


# ---- pulse by FFT ---------------------------------------------------------------------------------

def test_trapezoid_spectrum_is_the_transform_of_the_trapezoid():
    dt, n = 0.25e-12, 2 ** 15
    t = np.arange(n) * dt
    samples = rlgc.trapezoid(t, 0.6, 50e-12, 25e-12, 100e-12)
    freq = np.fft.rfftfreq(n, dt)[:400]
    numeric = np.fft.rfft(samples)[:400] * dt
    assert np.allclose(rlgc.trapezoid_spectrum(freq, 0.6, 50e-12, 25e-12, 100e-12), numeric, atol=1e-15)
    assert rlgc.trapezoid_spectrum(np.array([0.0]), 0.6, 50e-12, 25e-12, 100e-12)[0].real == pytest.approx(0.6 * 125e-12)


def test_pulse_through_series_resistor_is_the_source_halved():
    t = np.arange(0, 1e-9, 1e-12)
    # A resistor has no cut-off: take the Fourier series far up (2 THz) so that its truncation is small.
    v = rlgc.pulse(t, 0.6, 50e-12, 25e-12, 100e-12, "dut", {}, case("channel_series_r.sp"), period=8e-9, f_max=2e12)
    expected = rlgc.trapezoid(t, 0.6, 50e-12, 25e-12, 100e-12) * 50 / 200
    assert np.max(np.abs(v - expected)) < 0.005 * 0.15


def test_pulse_through_lc_ladder_is_delayed_by_100_ps():
    t = np.arange(0, 1e-9, 0.5e-12)
    v = rlgc.pulse(t, 0.6, 50e-12, 25e-12, 100e-12, "dut", {}, case("channel_lc_ladder.sp"), period=8e-9)
    rise = t[np.argmax(v > 0.15)]  # half of the matched 0.3 V
    assert rise == pytest.approx(50e-12 + 12.5e-12 + 100e-12, abs=3e-12)
    middle_of_top = np.argmin(np.abs(t - (50e-12 + 25e-12 + 50e-12 + 100e-12)))
    assert v[middle_of_top] == pytest.approx(0.3, rel=0.02)


# ---- the pulse check ------------------------------------------------------------------------------

def _write_wave(path, t, v):
    path.write_text("".join(f" {a:.8e}  {b:.8e} \n" for a, b in zip(t, v)))


@pytest.fixture(scope="module")
def fft_wave():
    t = np.arange(0, pulse_check.END_S + 0.5 * pulse_check.STEP_S, pulse_check.STEP_S)
    return t, pulse_check.fft_pulse(t, 1.0)


def test_pulse_check_passes_its_own_pulse_and_catches_a_factor_two_and_a_shift(tmp_path, fft_wave, capsys):
    t, v = fft_wave
    _write_wave(tmp_path / "chan_pulse.txt", t, v)
    assert pulse_check.main(["--dir", str(tmp_path), "--cap-scale", "1"]) == 0
    out = capsys.readouterr().out
    assert float(re.search(r"pulse_error_pct = (\S+)", out)[1]) < 1e-4
    assert pulse_check.pulse_error_pct(2 * v, v) == pytest.approx(100, rel=1e-6)
    assert pulse_check.pulse_error_pct(-v, v) == pytest.approx(200, rel=1e-6)
    shifted = np.interp(t - 10e-12, t, v)
    assert pulse_check.pulse_error_pct(shifted, v) > 5
    # the pads matter: a wrong cap_scale moves the figure
    assert pulse_check.pulse_error_pct(pulse_check.fft_pulse(t, 0.5), v) > 1


@pytest.mark.parametrize("problem", ["missing", "empty", "garbled", "truncated", "three_columns", "uneven_step"])
def test_pulse_check_fails_on_a_bad_waveform(tmp_path, fft_wave, capsys, problem):
    t, v = fft_wave
    path = tmp_path / "chan_pulse.txt"
    if problem == "empty":
        path.write_text("")
    elif problem == "garbled":
        shutil.copy(CASES / "channel_wave_garbled.txt", path)
    elif problem == "truncated":
        keep = t < 2e-9
        _write_wave(path, t[keep], v[keep])
    elif problem == "three_columns":
        path.write_text("".join(f"{a:.8e} {b:.8e} {b:.8e}\n" for a, b in zip(t, v)))
    elif problem == "uneven_step":
        _write_wave(path, np.concatenate([t[:100], t[101:]]), np.concatenate([v[:100], v[101:]]))
    assert pulse_check.main(["--dir", str(tmp_path), "--cap-scale", "1"]) == 1
    captured = capsys.readouterr()
    assert "pulse_error_pct" not in captured.out
    assert captured.err.strip()
    assert "error" not in captured.out.lower()


def test_pulse_check_needs_a_run_folder_and_cap_scale(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_CAP_SCALE", raising=False)
    assert pulse_check.main([]) == 1
    assert pulse_check.main(["--dir", "."]) == 1
    assert "pulse_error_pct" not in capsys.readouterr().out


def test_bench_deck_agrees_with_the_pulse_check():
    deck = (ROOT / "benches" / "channel.sp").read_text()
    pulse = re.search(r"(?im)^vpulse\s+\S+\s+0\s+pulse\(([^)]*)\)", deck)[1].split()
    values = [rlgc.spice_number(word) for word in pulse]
    assert values[0] == 0
    assert values[1] == pytest.approx(pulse_check.AMPLITUDE_V)
    assert values[2] == pytest.approx(pulse_check.DELAY_S)
    assert values[3] == pytest.approx(pulse_check.EDGE_S) and values[4] == pytest.approx(pulse_check.EDGE_S)
    assert values[5] == pytest.approx(pulse_check.FLAT_S)
    assert values[6] > pulse_check.END_S
    step, stop, _, tmax = (rlgc.spice_number(word) for word in re.search(r"(?m)^tran\s+(.*)$", deck)[1].split())
    assert step == pytest.approx(pulse_check.STEP_S) and tmax == pytest.approx(pulse_check.STEP_S)
    assert stop == pytest.approx(pulse_check.END_S)
    assert f"wrdata {pulse_check.WAVEFORM} v(pb)" in deck
    assert re.search(r"(?m)^Xchan pa pb pna pnb 0 channel$", deck)
    assert re.search(r"(?m)^Xline a b na nb 0 chan_line$", deck)
    for port in ("Rsrc src a 50", "Rpsrc psrc pa 50", "Rpload_b pb 0 50", "Rpload_na pna 0 50", "Rpload_nb pnb 0 50"):
        assert port in deck


def test_ngspice_pulse_of_an_lc_ladder_matches_the_fft_pulse(tmp_path):
    """The whole path on a short ladder: ngspice transient, wrdata, read_waveform, FFT pulse."""
    deck = tmp_path / "lc.sp"
    deck.write_text(f"""* LC ladder pulse
.include {CASES / 'channel_lc_ladder.sp'}
Vp src 0 PULSE(0 0.6 50p 25p 25p 100p 20n)
Rs src a 50
X1 a b 0 dut
Rl b 0 50
.control
tran 0.25p 1n 0 0.25p
linearize v(b)
wrdata lc_pulse.txt v(b)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    t, v = pulse_check.read_waveform(tmp_path / "lc_pulse.txt", end=1e-9, step=0.25e-12)
    fft = rlgc.pulse(t, 0.6, 50e-12, 25e-12, 100e-12, "dut", {}, case("channel_lc_ladder.sp"), period=8e-9)
    assert pulse_check.pulse_error_pct(v, fft) < 1.0
