"""Which corner a deck of the project's own runs at: the values of the corner's parameters, the
temperature and the supplies that are in force once the deck has included signoff's header.

signoff restates the corner's parameters after `.endc` in the run.sp that it writes; a deck that
a command bench writes from $SIGNOFF_HEADER gets the corner from that one include,
and any `.param`, `.temp` or `.options temp`/`tnom` after it (in the deck, or in a file it
includes after the header) would silently run another corner: the last `.param` wins.

Two readings of a deck (tests/test_deck_corner.py uses both):
- overrides_after_header(path, header): the lines after the header's `.include` (the deck's
  own and those of each file it includes, read in place) that set a corner parameter or the
  temperature again;
- values_in_force(path, folder): a tiny ngspice run of the deck's parameter section (each
  `.include`, `.param`, `.csparam`, `.func`, `.temp`, `.option` line in the deck's order, and the
  deck's DC supply sources, each loaded by 1 Mohm), whose control section prints each corner
  parameter (`.csparam`), the temperature (a 1 ohm resistor of tc1 = 1 at 1 A: v - 1 = T - 27,
  ngspice's tnom) and each supply's voltage at the operating point. No device is placed: the
  cells are only defined, so the run needs no model card.
"""

import os
import re
from pathlib import Path

from ebbquad import spicerun

CORNER_PARAMS = ("vdd", "res_scale", "cap_scale", "wire_local", "wire_clk", "wire_wck_scale",
                 "vt_sigma_1fin")
TNOM_C = 27.0                   # ngspice's default nominal temperature (the probe's reference)
MARKER = "corner_probe_done"
PROBE = "corner_probe"
SUPPLY = re.compile(r"(?i)^v\S*\s+(vdd\w*)\s+(0|vss|gnd)\s+(.*)$")
KEEP = re.compile(r"(?i)^\.(include|inc|lib|param|csparam|func|temp|options?)\b")


class DeckError(Exception):
    """A deck or header that the reading can't use: the message says what and where."""


def logical_lines(text):
    """The deck's lines with each `+` continuation joined onto its line, comments dropped, and
    the control sections (.control .. .endc) left out."""
    out, in_control = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if low.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if line.startswith("+"):
            if not out:
                raise DeckError(f"a continuation line opens the deck: {line[:60]!r}")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    if in_control:
        raise DeckError("a .control section without its .endc")
    return out


def include_path(line, base):
    """The file that an `.include` line names, as an absolute Path (relative: from base)."""
    parts = line.split(None, 1)
    if len(parts) < 2:
        raise DeckError(f"an include without a file: {line!r}")
    name = parts[1].strip().strip("'\"")
    path = Path(name)
    return path if path.is_absolute() else Path(base) / path


def header_values(header):
    """{parameter: value, 'temp': value} of a header: its last `.param NAME=NUMBER` of each corner
    parameter and its last `.temp`. DeckError when one is missing or not a number."""
    text = Path(header).read_text()
    found = {}
    for line in logical_lines(text):
        low = line.lower()
        if low.startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", re.sub(r"\{[^}]*\}", "{}", line[6:])):
                found[name.lower()] = value
        elif low.startswith(".temp"):
            found["temp"] = line.split(None, 1)[1] if len(line.split()) > 1 else ""
    out = {}
    for name in CORNER_PARAMS + ("temp",):
        if name not in found:
            raise DeckError(f"{header}: no {'.temp' if name == 'temp' else '.param ' + name}")
        try:
            out[name] = float(found[name])
        except ValueError:
            raise DeckError(f"{header}: {name} = {found[name]!r} is not a number") from None
    return out


def _sets(line):
    """The corner names (and 'temp') that one logical line sets, or []."""
    low = line.lower()
    if low.startswith(".param"):
        names = re.findall(r"(\w+)\s*=", re.sub(r"\{[^}]*\}", "{}", line[6:]))
        return [n.lower() for n in names if n.lower() in CORNER_PARAMS]
    if low.startswith(".temp"):
        return ["temp"]
    if re.match(r"(?i)^\.options?\b", line):
        return [f"option {n.lower()}" for n in re.findall(r"(?i)\b(temp|tnom)\s*=", line)]
    return []


def overrides_after_header(deck, header):
    """[(file, line)] of every line after the deck's `.include` of the header that sets a corner
    parameter or the temperature (in the deck, or in a file that it includes after the header).
    DeckError when the deck does not include the header exactly once."""
    deck, header = Path(deck), Path(header).resolve()
    lines = logical_lines(deck.read_text())
    at = [i for i, line in enumerate(lines) if re.match(r"(?i)^\.inc(lude)?\b", line)
          and include_path(line, deck.parent).resolve() == header]
    if len(at) != 1:
        raise DeckError(f"{deck}: includes the header {header} {len(at)} times, not once")
    found = []
    for line in lines[at[0] + 1:]:
        if re.match(r"(?i)^\.inc(lude)?\b", line):
            path = include_path(line, deck.parent)
            if not path.is_file():
                raise DeckError(f"{deck}: includes {path}, which does not exist")
            found += [(path, inner) for inner in logical_lines(path.read_text()) if _sets(inner)]
        elif _sets(line):
            found.append((deck, line))
    return found


def parameter_section(deck):
    """The tiny deck's lines: the deck's parameter lines and DC supplies in its order, each
    include made absolute, the probes and the control section. Returns (lines, supply nodes)."""
    deck = Path(deck)
    out = [f"* the parameter section of {deck.name} (tests/deck_corner.py)"]
    supplies = []
    for line in logical_lines(deck.read_text()):
        if re.match(r"(?i)^\.inc(lude)?\b", line):
            out.append(f".include {include_path(line, deck.parent).resolve()}")
        elif KEEP.match(line):
            out.append(line)
        else:
            m = SUPPLY.match(line)
            if m and not re.search(r"(?i)\b(pwl|pulse|sin|exp|sffm|am)\s*\(", m[3]):
                if m[1].lower() in supplies:
                    raise DeckError(f"{deck}: two sources on supply {m[1]}")
                supplies.append(m[1].lower())
                out += [line, f"Rprobe_{m[1]} {m[1]} 0 1meg"]
    out += [f".csparam {PROBE}_{name}={{{name}}}" for name in CORNER_PARAMS]
    out += [f"Rprobe_temp {PROBE}_t 0 1 tc1=1", f"Iprobe_temp 0 {PROBE}_t 1"]
    out += [".control", "op", f"let {PROBE}_t = v({PROBE}_t)", f"echo {PROBE} temp $&{PROBE}_t"]
    out += [f"echo {PROBE} {name} $&{PROBE}_{name}" for name in CORNER_PARAMS]
    for n, node in enumerate(supplies):
        out += [f"let {PROBE}_s{n} = v({node})", f"echo {PROBE} supply:{node} $&{PROBE}_s{n}"]
    out += [f"echo {MARKER}", ".endc", ".end"]
    return out, supplies


def values_in_force(deck, folder):
    """{name: value} that ngspice holds after the deck's parameter section: each corner
    parameter, 'temp' (C) and 'supply:NODE' (V) of each DC supply source. The run is written
    and made in folder (a .spiceinit of one thread there unless SPICE_USERINIT_DIR gives one).
    DeckError when the deck has no supply source or a value is missing or printed twice;
    spicerun.SpiceError when the run fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines, supplies = parameter_section(deck)
    if not supplies:
        raise DeckError(f"{deck}: no DC source on a supply net (vdd*)")
    tiny = folder / f"{Path(deck).stem}_corner.sp"
    tiny.write_text("\n".join(lines) + "\n")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("set num_threads=1\n")
    text = spicerun.run_ngspice_ops(tiny, folder / f"{tiny.stem}.log", MARKER)
    return read_probes(text, CORNER_PARAMS + ("temp",) + tuple(f"supply:{s}" for s in supplies))


def read_probes(text, names):
    """{name: float} from the log's `corner_probe NAME VALUE` lines; each name exactly once."""
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) >= 1 and parts[0] == PROBE:
            if len(parts) != 3:
                raise DeckError(f"a probe line of {len(parts)} fields: {line!r}")
            if parts[1] in found:
                raise DeckError(f"probe {parts[1]} printed twice")
            try:
                found[parts[1]] = float(parts[2])
            except ValueError:
                raise DeckError(f"probe {parts[1]}: {parts[2]!r} is not a number") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise DeckError(f"probes missing from the log: {', '.join(missing)}")
    out = {n: found[n] for n in names}
    if "temp" in out:
        out["temp"] = out["temp"] - 1.0 + TNOM_C
    return out


def corner_misses(deck, header, folder, rel=1e-5):
    """[text] of each way in which the deck does not run at the header's corner: a line that sets
    a corner value again after the header, a parameter or the temperature in force that is not
    the header's, a supply not at the header's vdd. [] when it does."""
    want = header_values(header)
    misses = [f"{path.name}: {line}" for path, line in overrides_after_header(deck, header)]
    got = values_in_force(deck, folder)
    for name, value in got.items():
        target = want["vdd"] if name.startswith("supply:") else want[name]
        if abs(value - target) > rel * abs(target) + (1e-3 if name == "temp" else 0.0):
            misses.append(f"{name} = {value:.6g} in force, the header's {target:.6g}")
    return misses
