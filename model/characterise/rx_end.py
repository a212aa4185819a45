"""The DRAM end of the lane as the characterisation's step, crosstalk and ctle decks have it
(model/characterise/: parts 2, 3 and 8): rx's 50 ohm termination and wire load on the pad, the
ctle cell (its ports as the netlist's .subckt line gives them) and six slicer inputs held in
reset, with the nodesets of those slicers.
"""

from ebbquad import codes, spicerun, stimulus as st

from .common import CLOCK_R, CharacteriseError


SLICER_INN_V = 0.15           # V behind 1 kohm: a selector's output for the slicers held in reset


def _rx_end(out, netlist, pad="pad_rx", slicers=True):
    """The DRAM end as the lane has it (analog/rx.sp): 50 ohm to vss and its wire load on the
    pad; the receive CTLE from the pad to slin (the ctle cell, its ports as the netlist's
    .subckt line gives them, ctle_connections); slin's wire load and six slicer inputs, the
    slicers held in reset (ck low behind 100 ohm), each inn at a selector's level. slicers
    False: without the six slicers, their reset clock and their inn (the kickback part,
    kick.py, adds its own clocked ones)."""
    conn = ctle_connections(netlist_ports(netlist, "ctle"), pad)
    # 1 pS from every node to ground (ngspice's rshunt), as the ctle bench and the lane bench have
    # it: with the equaliser's level loop (its 100 Mohm and 2 Mohm filters) the kickback part's
    # reset transient at ss stopped on "timestep too small" 49 ps in, and the homotopy run of the
    # ctle part with other filter values; with the shunts both ran (runs HF1, HF2 of docs/runs.md,
    # "The receive equaliser's level loop (2026-12-22)"); 0.7 pA at vdd against the microamperes
    out += [".options rshunt=1e12",
            f"Rterm {pad} 0 {{50*res_scale}}", f"Cw_{pad} {pad} 0 {{wire_local*cap_scale}}",
            "Vdd_rx vdd_rx 0 {vdd}"]
    if "ibias_ctle" in conn.values():
        out.append(f"Ib_ctle vdd_rx ibias_ctle {{{ctle_ibias_a():g}/res_scale}}")
    # the peaking code pins at the reset code: static levels behind CLOCK_R, as the clock pins
    for port, bit in zip(("pk0", "pk1"), codes.peaking_bits(codes.PEAKING_RESET)):
        if port in conn.values():
            out += [f"V{port} s_{port} 0 {'{vdd}' if bit else 0}", f"R{port} s_{port} {port} {CLOCK_R:g}"]
    out += [f"Xctle {' '.join(conn[p] for p in conn)} ctle", "Cw_slin slin 0 {wire_local*cap_scale}"]
    if not slicers:
        return
    out += ["Vck_rst s_ck_rst 0 0", f"Rck_rst s_ck_rst ck_rst {CLOCK_R:g}",
            "Cw_ck_rst ck_rst 0 {wire_clk*cap_scale}", f"Vinn s_inn 0 {SLICER_INN_V:g}", "Rinn s_inn inn 1k",
            "Cw_inn inn 0 {wire_local*cap_scale}"]
    for k in range(6):
        out.append(f"Xsl{k} slin inn ck_rst q{k} qb{k} vdd_rx 0 slicer")


def _rx_end_nodes(vdd):
    """Nodesets of _rx_end's slicers in reset: the NOR latch holds (q low, qb high), the
    StrongARM's inner nodes reset low, its tail off (ckn high)."""
    out = {}
    for k in range(6):
        out[f"q{k}"], out[f"qb{k}"] = 0.0, vdd
        for n in ("mp", "mm", "op", "om"):
            out[f"xsl{k}.{n}"] = 0.0
        out[f"xsl{k}.ckn"] = vdd
        out[f"xsl{k}.xq"] = vdd
        out[f"xsl{k}.xqb"] = vdd
    return out


def netlist_ports(netlist, name):
    """The ports of `.subckt NAME` in a netlist file (continuation lines joined, parameters
    left out); CharacteriseError when the file holds no such subcircuit."""
    ports = spicerun.subckt_ports(netlist, name)
    if ports is not None:
        return ports
    raise CharacteriseError(f"{netlist}: no .subckt {name} (the ctle cell is not in the bench's cells)")


def ctle_connections(ports, pad="pad"):
    """{port: net} of the ctle instance, in the ports' order: in -> pad (the net named), out ->
    slin, vdd -> vdd_rx, vss -> 0, ibias -> ibias_ctle (fed by a current source, _rx_end), pk0,
    pk1 -> pk0, pk1 (the peaking code pins, held at the reset code by _rx_end). Any other port
    raises CharacteriseError."""
    nets = {"in": pad, "out": "slin", "vdd": "vdd_rx", "vss": "0", "ibias": "ibias_ctle",
            "pk0": "pk0", "pk1": "pk1"}
    unknown = [p for p in ports if p.lower() not in nets]
    if unknown:
        raise CharacteriseError(f"ctle: ports {unknown} have no connection in the characterisation's deck")
    for needed in ("in", "out", "vdd", "vss"):
        if needed not in [p.lower() for p in ports]:
            raise CharacteriseError(f"ctle: no port {needed}")
    return {p: nets[p.lower()] for p in ports}


def ctle_ibias_a():
    """The ctle's bias current (A) from ebbquad/stimulus.py (CTLE_IBIAS_A), for a ctle with an
    ibias port; CharacteriseError when the stimulus module holds none."""
    value = getattr(st, "CTLE_IBIAS_A", None)
    if not isinstance(value, (int, float)) or not value > 0:
        raise CharacteriseError("ctle: the cell has an ibias port but ebbquad/stimulus.py gives no CTLE_IBIAS_A")
    return float(value)
