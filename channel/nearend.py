"""The channel's near end seen by a current-mode driver: the pad's step response to an ideal
current step, and the de-emphasis that the driver bench's measure reads on it.

What it computes
- The pad of a current-mode driver is a current source in parallel with its back-termination
  r_back, loaded by the channel (channel/channel.sp, its far end terminated by r_far, the
  neighbour's near end by r_back and its far end by r_far, as benches/driver.sp terminates them).
  The pad voltage per ampere of source current is H(f) = r_back * V(a)/V(source) of
  `rlgc.terminated` (a Norton source is a Thevenin source of I*r_back behind r_back), in ohm.
- The source current is a step with a linear ramp of `edge` seconds (the driver's pad edge is
  about 20 ps). Its derivative is a unit-area rectangle, whose spectrum is sinc(f*edge) times a
  delay; the pad's step response is the running sum of the inverse FFT of H times that spectrum.
- The figure that benches/driver.sp reads on the pad at de-emphasis code 0 with the channel
  attached (deemph_off_channel_db, a reported figure since the row deemph_off is read into the
  reference load) is
  20*log10(first/settled): first, the pad's value half a UI after its rising crossing of half the
  settled value; settled, its mean over a window after the crossing (1.51 to 1.96 ns, where the
  bench's window 6.6 to 7.05 ns lies against its crossing at about 5.09 ns). For an ideal current
  step into a load that holds one impedance at all times (a resistor), it is 0 dB; whatever it
  reads otherwise is the channel's near end, and a driver whose current steps cleanly reads it too.

Run `python3 channel/nearend.py` for the three corners of the specification's table (each
corner's res_scale on the back-termination and on the far end's 50 ohm, its cap_scale on the pads).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rlgc  # noqa: E402

UI_S = 125e-12
CORNERS = {"tt": (1.0, 1.0), "ss": (1.2, 1.1), "ff": (0.8, 0.9)}   # res_scale, cap_scale


def near_end_step(top="channel", params=None, subckts=None, r_back=50.0, r_far=50.0,
                  edge=20e-12, dt=1e-12, n=2 ** 15, start=100e-12, first_after=UI_S / 2,
                  settled=(1.51e-9, 1.96e-9)):
    """The pad's response to a 1 A current step into r_back || the channel (ohm at each time).

    Returns a dict: t (s), z (ohm, the pad volts per ampere), tc (s, the rising crossing of half
    the settled value), first_ohm (z at tc + first_after), settled_ohm (mean of z over the window
    settled, in s after tc) and ratio_db = 20*log10(first_ohm/settled_ohm). Raises ValueError for
    a resistance that is not positive, a window that does not fit the FFT's period or a step that
    never crosses its half, and rlgc.NetlistError for a netlist that can't be read as a ladder.
    """
    if r_back <= 0 or r_far <= 0:
        raise ValueError(f"resistances must be positive: r_back {r_back}, r_far {r_far}")
    if not 0 < edge < settled[0] or not 0 < settled[0] < settled[1]:
        raise ValueError(f"edge {edge} s and settled window {settled} s are not in order")
    period = n * dt
    if start + edge + settled[1] + 1e-9 > period / 2:
        raise ValueError(f"the settled window ends at {start + settled[1]:.3g} s, past half the "
                         f"FFT period {period:.3g} s (raise n)")
    if subckts is None:
        subckts, defaults = rlgc.read_channel()
        params = {**defaults, **(params or {})}
    freq = np.fft.rfftfreq(n, dt)
    t_abcd = rlgc.abcd(subckts, top, freq, params)
    v_left, _ = rlgc.terminated(t_abcd, r_back, r_far)
    h = r_back * v_left[:, 0]
    ramp = np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * (start + edge / 2))
    z = np.cumsum(np.fft.irfft(h * ramp, n=n))
    t = np.arange(n) * dt
    # settled value: the mean over the window after the crossing, the crossing found on it
    guess = start + edge / 2
    for _ in range(3):
        window = (t >= guess + settled[0]) & (t <= guess + settled[1])
        z_settled = float(np.mean(z[window]))
        above = np.nonzero((z[:-1] < z_settled / 2) & (z[1:] >= z_settled / 2) & (t[1:] >= start))[0]
        if len(above) == 0 or z_settled <= 0:
            raise ValueError("the pad's step never crosses half its settled value")
        k = above[0]
        guess = t[k] + dt * (z_settled / 2 - z[k]) / (z[k + 1] - z[k])
    tc = guess
    first = float(np.interp(tc + first_after, t, z))
    return {"t": t, "z": z, "tc": tc, "first_ohm": first, "settled_ohm": z_settled,
            "ratio_db": 20 * np.log10(first / z_settled)}


def _main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--edge", type=float, default=20e-12, help="current ramp, s (default 20 ps)")
    args = parser.parse_args()
    subckts, defaults = rlgc.read_channel()
    print("corner  back-termination  far end  first UI (ohm)  settled (ohm)  first/settled (dB)")
    for corner, (res, cap) in CORNERS.items():
        for r_far in dict.fromkeys((50 * res, 50.0)):
            out = near_end_step(params={**defaults, "cap_scale": cap}, subckts=subckts,
                                r_back=50 * res, r_far=r_far, edge=args.edge)
            print(f"{corner:6s}  {50 * res:13.1f} ohm  {r_far:4.1f} ohm  {out['first_ohm']:14.2f}"
                  f"  {out['settled_ohm']:13.2f}  {out['ratio_db']:18.3f}")


if __name__ == "__main__":
    _main()
