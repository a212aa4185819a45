"""Generates docs/img/channel_loss.png: the channel's loss, crosstalk and one-UI pulse.

Everything on the figure comes from channel/rlgc.py on channel/channel.sp (no ngspice run):
- left: insertion loss -20*log10|S21| of chan_line between 50 ohm ports (pads excluded), and the
  near- and far-end crosstalk into the quiet neighbour, 10 MHz to 20 GHz, with the specification's
  8.0 to 8.5 dB window at 4 GHz;
- right: the pulse of `channel` (with its pads, cap_scale = 1) at the DRAM pad and at the
  neighbour's two ends, for the bench's source (0.6 V behind 50 ohm, 125 ps at half height, 25 ps
  edges, starting at 50 ps).

Run from the project root:  python3 channel/plot_loss.py  [--out docs/img/channel_loss.png]
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pulse_check  # noqa: E402
import rlgc  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=str(ROOT / "docs" / "img" / "channel_loss.png"))
    args = parser.parse_args(argv)
    subckts, params = rlgc.read_channel()
    params["cap_scale"] = 1.0

    freq = np.linspace(10e6, 20e9, 400)
    s = rlgc.s_params(freq, "chan_line", params, subckts)
    loss_4 = rlgc.loss_db(np.array([4e9]), "chan_line", params, subckts)[0]

    t = np.arange(0, 2e-9, 1e-12)
    source = (pulse_check.AMPLITUDE_V, pulse_check.DELAY_S, pulse_check.EDGE_S, pulse_check.FLAT_S)
    waves = {port: rlgc.pulse(t, *source, "channel", params, subckts, port=port) for port in ("b", "na", "nb")}

    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 3.8), dpi=80)
    left.plot(freq / 1e9, -20 * np.log10(np.abs(s["s21"])), label="loss, -20 log|S21|")
    left.plot(freq / 1e9, -20 * np.log10(np.abs(s["next"])), label="NEXT isolation")
    left.plot(freq / 1e9, -20 * np.log10(np.abs(s["fext"])), label="FEXT isolation")
    left.axvline(4, color="grey", lw=0.8)
    left.axhspan(8.0, 8.5, xmin=0, xmax=1, color="green", alpha=0.2, label="spec. 8.0-8.5 dB at 4 GHz")
    left.plot([4], [loss_4], "ko", ms=4)
    left.annotate(f"{loss_4:.2f} dB at 4 GHz", (4, loss_4), (4.6, loss_4 - 5))
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("dB")
    left.set_ylim(0, 75)
    left.set_title("chan_line between 50 ohm ports (no pads)")
    left.legend(fontsize=7, loc="upper right")
    left.grid(alpha=0.3)

    right.plot(t * 1e12, rlgc.trapezoid(t, *source) / 2 * 1e3, "k:", lw=0.8, label="source / 2 (matched launch)")
    right.plot(t * 1e12, waves["b"] * 1e3, label="DRAM pad b")
    right.plot(t * 1e12, waves["na"] * 1e3, label="neighbour near end na")
    right.plot(t * 1e12, waves["nb"] * 1e3, label="neighbour far end nb")
    right.set_xlabel("time (ps)")
    right.set_ylabel("mV")
    right.set_title("one-UI pulse through channel (pads, cap_scale 1)")
    right.legend(fontsize=8)
    right.grid(alpha=0.3)

    figure.tight_layout()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=80)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
