#!/usr/bin/env python3
"""Writes benches/behavioural/lane.sp: a behavioural stand-in of `lane` for developing benches/lane.py.

The stand-in has the ports of the `.subckt lane` line of analog/lane.sp (read here) and the
probe points that benches/lane.py reads (xlane.xrx.ck, xlane.xrx.ckb, xlane.xrx.vth0..5,
xlane.xrx.vt0..95, and xlane.xrx.slin, the slicer input: here the pad itself, through a 0 V
source, since the stand-in has no receive equaliser), built from B sources, ideal delay lines and ideal R and C. It stands for no
block and no signoff row uses it: it only lets the script's stimulus, decoding, alignment and
measurements run in seconds. Run: python3 benches/behavioural/make_lane.py
"""

from pathlib import Path
import sys

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lane import subckt_ports  # noqa: E402

VH = 0.35   # logic threshold of the stand-in (V)


def wrap(text, width=100):
    words, lines, line = text.split(), [], ""
    for w in words:
        if line and len(line) + len(w) > width:
            lines.append(line)
            line = "+"
        line = (line + " " + w) if line else w
    lines.append(line)
    return "\n".join(lines)


def bit(node):
    """A smooth 0..1 logic level of a node (tanh, 20 mV wide), so the time step stays sane."""
    return f"(0.5+0.5*tanh((v({node})-{VH})/0.02))"


def main():
    ports = subckt_ports(ROOT / "analog/lane.sp", "lane")
    out = ["* Behavioural stand-in of lane, written by benches/behavioural/make_lane.py; do not edit.",
           "* For developing benches/lane.py only: no signoff row uses it, and it is no design.", ""]
    # ---- rx stand-in: termination, ladder, selectors, PI, slicers
    rx_ports = ["pad", "wi", "wib", "wq", "wqb", "s0", "s1"] + [f"t{j}" for j in range(16)] + \
               [f"c{k}{b}" for k in range(6) for b in range(5)] + \
               [f"q{k}" for k in range(6)] + [f"qb{k}" for k in range(6)] + ["vdd_wck", "vdd_rx", "vss"]
    out.append(wrap(".subckt rx_b " + " ".join(rx_ports)))
    out.append("Rterm pad vss 50")
    out.append("Vslin pad slin 0")
    # ladder: three strings of 10 uA at 0.7 V, taps 2.58 mV apart from nominal - 40 mV
    for w, nominal in enumerate((0.075, 0.150, 0.225)):
        base = nominal - 0.040
        ru = 0.080 / 31 / 10e-6
        out.append(f"Rb{w} vss vt{32 * w} {base / 10e-6:.6g}")
        for j in range(31):
            out.append(f"Ru{w}_{j} vt{32 * w + j} vt{32 * w + j + 1} {ru:.6g}")
        out.append(f"Rt{w} vt{32 * w + 31} vdd_rx {(0.7 - base - 0.080) / 10e-6:.6g}")
    for k in range(6):
        code = " + ".join(f"{1 << b}*{bit(f'c{k}{b}')}" for b in range(5))
        out.append(f"Bcode{k} code{k} vss V = {code}")
        terms = " + ".join(f"(abs(v(code{k})-{j})<0.5)*v(vt{32 * (k % 3) + j})" for j in range(32))
        out.append(wrap(f"Bvth{k} vth{k} vss V = {terms}"))
    # PI: near-sinusoidal WCK (RC), two phases mixed by the code, compared at the mean
    for p in ("wi", "wq", "wib", "wqb"):
        out.append(f"Rf_{p} {p} f_{p} 1k")
        out.append(f"Cf_{p} f_{p} vss 40f")
    quadrant = f"({bit('s0')} + 2*{bit('s1')})"
    units = " + ".join(bit(f"t{j}") for j in range(16))
    out.append(f"Bquad quad vss V = {quadrant}")
    out.append(wrap(f"Bunits units vss V = {units}"))
    a = " + ".join(f"(abs(v(quad)-{q})<0.5)*v(f_{p})" for q, p in enumerate(("wi", "wq", "wib", "wqb")))
    b = " + ".join(f"(abs(v(quad)-{q})<0.5)*v(f_{p})" for q, p in enumerate(("wq", "wib", "wqb", "wi")))
    out.append(wrap(f"Bmix mix vss V = ((16-v(units))*({a}) + v(units)*({b}))/16"))
    out.append("Bck ck_r vss V = v(vdd_wck)*(0.5+0.5*tanh((v(mix)-0.5*v(vdd_wck))/0.01))")
    out.append("Rck ck_r ck 1k")
    out.append("Cck ck vss 5f")
    out.append("Bckb ckb vss V = v(vdd_wck) - v(ck)")
    # slicers: h tracks pad - vth while the clock is low, g takes its sign while it is high
    for k in range(6):
        clk = "ck" if k < 3 else "ckb"
        out.append(f"Bh{k} h{k} vss I = (1-{bit(clk)})*1e-3*(v(h{k}) - (v(pad)-v(vth{k})))")
        out.append(f"Ch{k} h{k} vss 10f")
        out.append(f"Rh{k} h{k} vss 1e9")
        out.append(f"Bg{k} g{k} vss I = {bit(clk)}*1e-3*(v(g{k}) - v(vdd_rx)*(0.5+0.5*tanh(v(h{k})/0.002)))")
        out.append(f"Cg{k} g{k} vss 10f")
        out.append(f"Rg{k} g{k} vss 1e9")
        out.append(f"Bq{k} q{k} vss V = v(g{k})")
        out.append(f"Bqb{k} qb{k} vss V = v(vdd_rx) - v(g{k})")
    out.append("Ribias_dummy vdd_wck vss 1meg")
    out.append(".ends rx_b")
    out.append("")

    # ---- lane
    out.append(wrap(".subckt lane " + " ".join(ports)))
    for rail, prefix in (("m", "dm"), ("l", "dl"), ("pm", "pm"), ("pl", "pl")):
        d = [f"{prefix}{i}" for i in range(4)]
        ck = ["ck0", "ck90", "ck180", "ck270"]
        expr = " + ".join(f"{bit(ck[i])}*(1-{bit(ck[(i + 1) % 4])})*v({d[i]})" for i in range(4))
        out.append(f"Bmux_{rail} y_{rail}_r vss V = {expr}")
        out.append(f"Rmux_{rail} y_{rail}_r y_{rail} 1k")
        out.append(f"Cmux_{rail} y_{rail} vss 10f")
    code = " + ".join(bit(f"d{i}") for i in range(7))
    out.append(f"Bdcode dcode vss V = {code}")
    out.append("Bdrv vdd_drv pad_tx I = 4m*((1-0.03*v(dcode))*(2*v(y_m)+v(y_l)) + "
               "0.03*v(dcode)*(2*v(y_pm)+v(y_pl)))/0.7")
    out.append("Rback pad_tx vss 50")
    out.append("Riref iref vss 1k")
    out.append("Ribias ibias vss 1k")
    # channel stand-in: pads, two delay lines with a lossy shunt between, a coupled neighbour
    out.append("Cp_tx pad_tx vss 200f")
    out.append("T1 pad_tx vss m1 vss z0=50 td=200p")
    out.append("Rl m1 m2 8")
    out.append("Cl m2 vss 0.4p")
    out.append("T2 m2 vss pad_rx vss z0=50 td=200p")
    out.append("Cp_rx pad_rx vss 200f")
    out.append("Cp_na na vss 200f")
    out.append("Tn na vss nb vss z0=50 td=400p")
    out.append("Cp_nb nb vss 200f")
    out.append("Cx pad_rx nb 10f")
    # a little supply current in the other domains, so that energy has something to add up
    out.append("Rser vdd_ser vss 7k")
    out.append("Rwck vdd_wck vss 7k")
    rx_conn = ["pad_rx"] + rx_ports[1:-3] + ["vdd_wck", "vdd_rx", "vss"]
    out.append(wrap("Xrx " + " ".join(rx_conn) + " rx_b"))
    out.append(".ends lane")
    path = ROOT / "benches/behavioural/lane.sp"
    path.write_text("\n".join(out) + "\n")
    print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
