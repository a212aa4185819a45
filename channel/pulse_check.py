"""Post script of the bench `channel`: the channel's one-UI pulse in ngspice against its FFT pulse.

Signoff runs it in the project root after benches/channel.sp, with SIGNOFF_DIR set to the run
folder and SIGNOFF_CAP_SCALE to the corner's capacitor scale. It reads the pulse that the deck
wrote there (chan_pulse.txt: time in s and V(pb) in V, a fixed step), computes the pulse of the same
network (`channel`: chan_line with its four pads, 50 ohm at every port, the same trapezoid source)
from the equations of channel/rlgc.py at the same cap_scale, and prints

    pulse_error_pct = X

the largest absolute difference between the two over the whole run, as a percentage of the FFT
pulse's peak. Nothing is shifted or aligned: both start at the same source time, t = 0.

A missing, empty, garbled or truncated waveform (one that ends before the run's end time) gives a
message on stderr and exit code 1, never a figure. Run by hand:
    python3 channel/pulse_check.py --dir build/chan --cap-scale 1
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rlgc  # noqa: E402

# The source and run of benches/channel.sp (tests/test_channel.py keeps the two equal):
# Vpulse psrc 0 PULSE(0 0.6 50p 25p 25p 100p 20n), behind 50 ohm; tran 1p 3n 0 1p.
AMPLITUDE_V = 0.6
DELAY_S = 50e-12
EDGE_S = 25e-12
FLAT_S = 100e-12
R_PORT_OHM = 50.0
STEP_S = 1e-12
END_S = 3e-9
WAVEFORM = "chan_pulse.txt"
TOP = "channel"


class WaveformError(Exception):
    """A waveform that can't be measured."""


def read_waveform(path, end=END_S, step=STEP_S):
    """(t, v) from an ngspice wrdata file of one vector; raises WaveformError if it can't be used."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise WaveformError(f"the waveform file {path} is empty")
    rows = []
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise WaveformError(f"{path}, line {number}: expected 2 columns (time, voltage), found {len(words)}")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise WaveformError(f"{path}, line {number}: not numbers: {line.strip()[:60]!r}") from None
    data = np.array(rows)
    t, v = data[:, 0], data[:, 1]
    if len(t) < 10:
        raise WaveformError(f"{path}: only {len(t)} samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError(f"{path}: holds a value that is not finite")
    steps = np.diff(t)
    if np.any(steps <= 0):
        raise WaveformError(f"{path}: time does not rise at sample {int(np.argmax(steps <= 0)) + 1}")
    if np.max(np.abs(steps - step)) > 1e-3 * step:
        raise WaveformError(f"{path}: the time step is not the fixed {step * 1e12:g} ps")
    if abs(t[0]) > 1e-3 * step:
        raise WaveformError(f"{path}: starts at {t[0]:.3e} s, not 0")
    if t[-1] < end - 0.5 * step:
        raise WaveformError(f"{path}: ends at {t[-1] * 1e9:.4f} ns, before the run's end {end * 1e9:g} ns "
                            "(the transient stopped early)")
    return t, v


def fft_pulse(t, cap_scale, subckts=None):
    """V(pb) (V) at times t (s) from the ladder's own equations at this cap_scale."""
    if subckts is None:
        subckts, params = rlgc.read_channel()
    else:
        params = {}
    params = {**params, "cap_scale": cap_scale}
    return rlgc.pulse(t, AMPLITUDE_V, DELAY_S, EDGE_S, FLAT_S, TOP, params, subckts,
                      r_source=R_PORT_OHM, r_load=R_PORT_OHM)


def pulse_error_pct(v_spice, v_fft):
    """Peak absolute difference over the peak of the FFT pulse, percent."""
    peak = np.max(np.abs(v_fft))
    if not peak > 0:
        raise WaveformError("the FFT pulse is zero everywhere")
    return 100.0 * np.max(np.abs(np.asarray(v_spice) - np.asarray(v_fft))) / peak


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--cap-scale", type=float, default=None, help="default $SIGNOFF_CAP_SCALE")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise WaveformError("no run folder: set SIGNOFF_DIR or give --dir")
        cap_scale = args.cap_scale
        if cap_scale is None:
            if "SIGNOFF_CAP_SCALE" not in os.environ:
                raise WaveformError("no capacitor scale: set SIGNOFF_CAP_SCALE or give --cap-scale")
            cap_scale = float(os.environ["SIGNOFF_CAP_SCALE"])
        t, v_spice = read_waveform(Path(args.dir) / WAVEFORM)
        v_fft = fft_pulse(t, cap_scale)
        error = pulse_error_pct(v_spice, v_fft)
    except (WaveformError, rlgc.NetlistError, ValueError, OSError) as problem:
        print(f"pulse_check: can't measure the pulse: {problem}", file=sys.stderr)
        return 1
    peak = int(np.argmax(v_fft))
    print(f"pulse_error_pct = {error:.4f}")
    print(f"pulse_peak_mv = {1e3 * v_fft[peak]:.3f}")
    print(f"pulse_peak_time_ps = {1e12 * t[peak]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
