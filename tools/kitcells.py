#!/usr/bin/env python3
"""Writes C-only netlists of the kit cells that the benches use: build/kit/CELL.sp.

The benches drive the serialiser's data through kit cells (BUFx4_ASAP7_75t_R) and load each
slicer output with one (BUFx2_ASAP7_75t_R), as the logic's cells would. The kit's SPICE netlist
of a cell holds its layout's extracted R and C: tens of resistors of 0.05 to 20 ohm between
nodes of 0.0003 to 0.1 fF, time constants of 1e-20 to 1e-15 s. Those made ngspice iterate
about 14 times a time point on 16 such cells (2 ns took 25 s, the whole lane over 40 minutes).
This script keeps the cell's transistors and all its extracted capacitance and drops the
resistance: nodes joined by a parasitic resistor become one node, and every capacitor is
kept between the nodes its two ends became (one to itself is dropped). That is a C-only
extraction of the kit's own layout, as the project's notes on the kit advise ("extract
capacitance only"); the resistance of a cell's wires (a few ohms against kilo-ohm devices) is
lost. The transistors are written as the BSIM-CMG instances of this kit: N prefix, l and nfin,
no W (the kit's W is nfin times the fin pitch).

Reads:  $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp (the kit's netlist with parasitics)
Writes: build/kit/CELL.sp for each CELL named (generated: never committed, never edited)

Run from the project root:  python3 tools/kitcells.py BUFx4_ASAP7_75t_R BUFx2_ASAP7_75t_R
Exits non-zero, writing nothing for that cell, when the kit file or a cell is missing or a line
of the cell can't be read.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "kit"

sys.path.insert(0, str(ROOT / "channel"))
import rlgc  # noqa: E402


class KitError(RuntimeError):
    pass


def kit_file():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"
    if not path.is_file():
        raise KitError(f"{path}: the kit's cell netlist is missing (is PDK_ROOT set?)")
    return path


def read_subckts(text):
    """{NAME (upper case): (ports, [element lines])}, continuation lines joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = (words[1].upper(), words[2:], [])
        elif head == ".ends":
            if current is None:
                raise KitError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    return subckts


def strip_comment(words):
    """The words of an element line before its first $ annotation."""
    out = []
    for w in words:
        if w.startswith("$"):
            break
        out.append(w)
    return out


def flatten(subckts, cell):
    """(ports, devices [(name, d, g, s, b, model, l, nfin)], resistors [(a, b)], caps [(a, b, farads)])."""
    key = cell.upper()
    if key not in subckts:
        raise KitError(f"no .subckt {cell} in the kit's netlist")
    ports, body = subckts[key]
    devices, resistors, caps = [], [], []

    def walk(lines, rename, depth):
        if depth > 3:
            raise KitError(f"{cell}: subcircuits nested too deep")
        for line in lines:
            words = strip_comment(line.split())
            kind = words[0][0].lower()
            if kind == "m":
                if len(words) < 6:
                    raise KitError(f"{cell}: can't read device line: {line}")
                params = {}
                for w in words[6:]:
                    if "=" not in w:
                        raise KitError(f"{cell}: can't read device parameter {w!r}: {line}")
                    k, v = w.split("=", 1)
                    params[k.lower()] = v
                if "l" not in params or "nfin" not in params:
                    raise KitError(f"{cell}: device without l or nfin: {line}")
                d, g, s, b = (rename(n) for n in words[1:5])
                devices.append((words[0], d, g, s, b, words[5], params["l"], params["nfin"]))
            elif kind == "r":
                if len(words) < 4:
                    raise KitError(f"{cell}: can't read resistor line: {line}")
                resistors.append((rename(words[1]), rename(words[2])))
            elif kind == "c":
                if len(words) < 4:
                    raise KitError(f"{cell}: can't read capacitor line: {line}")
                caps.append((rename(words[1]), rename(words[2]), spice_number(words[3])))
            elif kind == "x":
                sub = words[-1].upper()
                if sub not in subckts:
                    raise KitError(f"{cell}: instance of unknown subcircuit {words[-1]}")
                sub_ports, sub_body = subckts[sub]
                actual = [rename(n) for n in words[1:-1]]
                if len(actual) != len(sub_ports):
                    raise KitError(f"{cell}: {words[0]} has {len(actual)} nodes for {len(sub_ports)} ports")
                table = {p.lower(): a for p, a in zip(sub_ports, actual)}
                prefix = words[0]

                def inner(n, table=table, prefix=prefix):
                    return table.get(n.lower(), f"{prefix}.{n}")
                walk(sub_body, inner, depth + 1)
            else:
                raise KitError(f"{cell}: can't read line: {line}")

    port_set = {p.lower(): p for p in ports}
    walk(body, lambda n: port_set.get(n.lower(), n), 0)
    return ports, devices, resistors, caps


def spice_number(text):
    """A SPICE number as a float: the channel's reader of netlist values (channel/rlgc.py)."""
    try:
        return rlgc.spice_number(text)
    except rlgc.NetlistError:
        raise KitError(f"can't read the number {text!r}") from None


def merge(ports, devices, resistors, caps):
    """Join the nodes of every resistor; returns (devices, caps) on the joined nodes."""
    parent = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    port_rank = {p: i for i, p in enumerate(ports)}
    for a, b in resistors:
        ra, rb = find(a), find(b)
        if ra == rb:
            continue
        if ra in port_rank and rb in port_rank:
            raise KitError(f"ports {ra} and {rb} are joined by a resistor")
        if rb in port_rank:          # a port names its node
            ra, rb = rb, ra
        parent[rb] = ra
    names = {}

    def name(n):
        r = find(n)
        if r in port_rank:
            return r
        return names.setdefault(r, f"n{len(names) + 1}")

    out_dev = [(nm, name(d), name(g), name(s), name(b), model, l, nfin)
               for nm, d, g, s, b, model, l, nfin in devices]
    summed = {}
    for a, b, c in caps:
        na, nb = name(a), name(b)
        if na == nb:
            continue
        k = tuple(sorted((na, nb)))
        summed[k] = summed.get(k, 0.0) + c
    return out_dev, summed


def write_cell(cell, text):
    subckts = read_subckts(text)
    ports, devices, resistors, caps = flatten(subckts, cell)
    if not devices:
        raise KitError(f"{cell}: no transistors")
    out_dev, summed = merge(ports, devices, resistors, caps)
    lines = [f"* {cell}: C-only netlist of the kit cell, generated by tools/kitcells.py from the",
             f"* kit's netlist with parasitics; {len(resistors)} parasitic resistors joined, "
             f"{len(summed)} capacitors kept (total {sum(summed.values()) * 1e15:.4f} fF). Do not edit.",
             f".subckt {cell} {' '.join(ports)}"]
    for nm, d, g, s, b, model, l, nfin in out_dev:
        lines.append(f"N{nm} {d} {g} {s} {b} {model} l={l} nfin={nfin}")
    for i, ((a, b), c) in enumerate(sorted(summed.items())):
        lines.append(f"Cp{i} {a} {b} {c:.6g}")
    lines.append(f".ends {cell}")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{cell}.sp").write_text("\n".join(lines) + "\n")
    return len(out_dev), len(summed)


def main(argv):
    if not argv:
        print("usage: python3 tools/kitcells.py CELL [CELL ...]", file=sys.stderr)
        return 2
    try:
        text = kit_file().read_text(errors="replace")
        for cell in argv:
            n_dev, n_cap = write_cell(cell, text)
            print(f"kitcells: build/kit/{cell}.sp, {n_dev} transistors, {n_cap} capacitors")
    except KitError as error:
        print(f"kitcells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
