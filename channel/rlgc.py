"""The channel's own equations: the RLGC ladder of channel/channel.sp as a cascade of ABCD matrices.

What this module does
- `read_netlist` parses the `.subckt` blocks of channel/channel.sp (R, L, C, K elements and X
  instances; values as SPICE numbers or `{expressions}` of `.param` names such as cap_scale).
  The element values are read from that file only: there is no second copy of them here.
- `abcd` turns every element into its transmission (ABCD) matrix at each frequency and multiplies
  them in the order in which they stand along the line, for one conductor (ports `a b vss`) or two
  coupled conductors (ports `a b na nb vss`, the victim and the neighbour DQ).
- `s_params` gives S21 (and the near- and far-end crosstalk) between 50 ohm ports;
  `transfer` gives V(b)/V(source) for any source and load resistances (the pulse network).
- `pulse` gives the response to a trapezoidal pulse by summing the Fourier series of the source
  spectrum times the transfer function (the FFT pulse of the pulse check).

Physics, per element (omega = 2*pi*f in rad/s, R in ohm, L in henry, C in farad):
- series impedance Z: resistor Z = R, inductor Z = j*omega*L; a series branch of R and L is
  Z = R + j*omega*L; branches in parallel add admittances Y = 1/Z.
  The skin effect of channel.sp is such a set of series R-L branches in parallel: at low frequency
  the current shares all branches (the DC resistance), at high frequency the inductances push it
  into the low-L, high-R branches, so R(f) grows about as sqrt(f) ("A high-speed link transmitter for
  emulating channel attenuation with logarithmic and exponential functions", Section 2.1).
- shunt admittance Y: capacitor Y = j*omega*C; a series R-C branch to ground
  Y = j*omega*C / (1 + j*omega*R*C), whose conductance grows with f up to 1/R: the dielectric loss,
  G growing about as f.
- a coupled pair of inductors (K element, coupling k) has the impedance matrix
  j*omega*[[L1, M], [M, L2]] with M = k*sqrt(L1*L2); a capacitor Cm between the two conductors
  adds j*omega*Cm*[[1, -1], [-1, 1]] to the shunt admittance matrix.
- a series matrix Z gives T = [[1, Z], [0, 1]], a shunt matrix Y gives T = [[1, 0], [Y, 1]]
  (1 the identity of the number of conductors), with [V1; I1] = T [V2; I2] and I2 leaving port 2.
  The line is the product of these T in order. The propagation of a uniform line that the ladder
  approximates is gamma = sqrt((r + j*omega*l)(g + j*omega*c)) per unit length.

Frequencies below 1 Hz are evaluated at 1 Hz (DC of the Fourier series): a capacitor's impedance
is then finite and the DC answer differs from the exact one by less than 1e-9.
"""

import argparse
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CHANNEL_SP = Path(__file__).resolve().parent / "channel.sp"
F_MIN_HZ = 1.0

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"(?<![\w.])([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|mil|[tgkmunpf])?[a-zA-Z]*(?![\w.])")


class NetlistError(ValueError):
    """A netlist that this module can't read as a ladder."""


def spice_number(text, params=None):
    """A SPICE value ("68p", "1.5meg", "{200f*cap_scale}") as a float. Names come from params."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    elif text.startswith("'") and text.endswith("'"):
        text = text[1:-1]
    else:
        match = _NUMBER.fullmatch(text.lower())
        if not match:
            raise NetlistError(f"not a number: {text!r}")
        return float(match[1]) * _SUFFIX.get(match[2] or "", 1.0)

    def number(match):
        return repr(float(match[1]) * _SUFFIX.get((match[2] or "").lower(), 1.0))

    expression = _NUMBER.sub(number, text)
    names = set(re.findall(r"[A-Za-z_]\w*", expression)) - {"sqrt", "e"}
    scope = {name: params[name] for name in names if params and name in params}
    missing = names - set(scope) - {"sqrt"}
    if missing:
        raise NetlistError(f"unknown parameter {sorted(missing)} in {{{text}}}")
    try:
        return float(eval(expression, {"__builtins__": {}, "sqrt": math.sqrt}, scope))
    except Exception as error:  # a garbled expression
        raise NetlistError(f"can't evaluate {{{text}}}: {error}") from None


@dataclass
class Element:
    name: str          # as written, e.g. "Lsv"
    nodes: list        # node names (for K: the two inductor names)
    value: str         # as written (a number or an {expression})

    @property
    def kind(self):
        return self.name[0].upper()


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)


def read_netlist(text):
    """{name: Subckt} and the .param defaults of a SPICE netlist's text."""
    lines = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    subckts, params, current = {}, {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current:
                raise NetlistError(f".subckt {words[1]} inside .subckt {current.name}")
            current = Subckt(words[1].lower(), [word.lower() for word in words[2:]])
        elif head == ".ends":
            if not current:
                raise NetlistError(".ends without .subckt")
            subckts[current.name] = current
            current = None
        elif head == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
                params[name.lower()] = spice_number(value, params)
        elif head.startswith("."):
            continue  # .include, .end and the like carry no element
        elif current is None:
            continue  # elements outside subcircuits belong to a bench
        elif head[0] in "rlc" and len(words) >= 4:
            current.elements.append(Element(words[0], [words[1].lower(), words[2].lower()], words[3]))
        elif head[0] == "k" and len(words) >= 4:
            current.elements.append(Element(words[0], [words[1].lower(), words[2].lower()], words[3]))
        elif head[0] == "x" and len(words) >= 3:
            current.elements.append(Element(words[0], [word.lower() for word in words[1:-1]], words[-1].lower()))
        else:
            raise NetlistError(f"element not handled in a ladder: {line!r}")
    if current:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return subckts, params


def read_channel(path=CHANNEL_SP):
    """The subcircuits and .param defaults of channel/channel.sp."""
    return read_netlist(Path(path).read_text())


# ---- Branches: two-terminal pieces after series and parallel reduction -------------------------

@dataclass
class _Branch:
    n1: str
    n2: str
    z: np.ndarray            # impedance at each frequency, ohm
    coupled: str = ""        # the name of a K-coupled inductor that sits in this branch (in series)
    names: tuple = ()

    def other(self, node):
        return self.n2 if node == self.n1 else self.n1


def _element_impedance(element, omega, params):
    value = spice_number(element.value, params)
    if value <= 0 and element.kind != "R":
        raise NetlistError(f"{element.name}: value {value} is not positive")
    if element.kind == "R":
        return np.full(omega.shape, value, dtype=complex)
    if element.kind == "L":
        return 1j * omega * value
    return 1.0 / (1j * omega * value)


def _reduce(branches, keep):
    """Merge parallel branches and series branches through nodes not in keep, until none is left."""
    changed = True
    while changed:
        changed = False
        groups = {}
        for branch in branches:
            groups.setdefault(frozenset((branch.n1, branch.n2)), []).append(branch)
        merged = []
        for group in groups.values():
            if len(group) == 1:
                merged.append(group[0])
                continue
            if any(branch.coupled for branch in group):
                raise NetlistError(f"a coupled inductor stands in parallel: {[b.names for b in group]}")
            y = sum(1.0 / branch.z for branch in group)
            merged.append(_Branch(group[0].n1, group[0].n2, 1.0 / y, "", sum((b.names for b in group), ())))
            changed = True
        branches = merged
        degree = {}
        for branch in branches:
            for node in (branch.n1, branch.n2):
                degree.setdefault(node, []).append(branch)
        for node, touching in degree.items():
            if node in keep or len(touching) != 2:
                continue
            first, second = touching
            if first.coupled and second.coupled:
                raise NetlistError(f"two coupled inductors in series at {node}")
            branches = [b for b in branches if b is not first and b is not second]
            branches.append(_Branch(first.other(node), second.other(node), first.z + second.z,
                                    first.coupled or second.coupled, first.names + second.names))
            changed = True
            break
    return branches


# ---- ABCD of a subcircuit -------------------------------------------------------------------------

def _series(z_matrix):
    n = z_matrix.shape[-1]
    t = np.zeros(z_matrix.shape[:-2] + (2 * n, 2 * n), dtype=complex)
    t[..., range(2 * n), range(2 * n)] = 1.0
    t[..., :n, n:] = z_matrix
    return t


def _shunt(y_matrix):
    n = y_matrix.shape[-1]
    t = np.zeros(y_matrix.shape[:-2] + (2 * n, 2 * n), dtype=complex)
    t[..., range(2 * n), range(2 * n)] = 1.0
    t[..., n:, :n] = y_matrix
    return t


def _embed(t_small, conductor, n, nf):
    """A one-conductor ABCD placed on one conductor of n (identity on the others)."""
    t = np.zeros((nf, 2 * n, 2 * n), dtype=complex)
    t[:, range(2 * n), range(2 * n)] = 1.0
    i, j = conductor, n + conductor
    t[:, i, i], t[:, i, j], t[:, j, i], t[:, j, j] = (t_small[:, 0, 0], t_small[:, 0, 1],
                                                      t_small[:, 1, 0], t_small[:, 1, 1])
    return t


def _conductors(sub):
    if len(sub.ports) == 3:
        return 1
    if len(sub.ports) == 5:
        return 2
    raise NetlistError(f".subckt {sub.name}: ports must be 'a b vss' or 'a b na nb vss', not {sub.ports}")


def abcd(subckts, name, freq, params=None, _cache=None):
    """The ABCD matrix of .subckt name at each frequency (Hz): shape (len(freq), 2n, 2n), n conductors.

    Ports (a b vss): [V(a); I(a)] = T [V(b); I(b)]. Ports (a b na nb vss): the vector is
    [V(a), V(na), I(a), I(na)] on the left and [V(b), V(nb), I(b), I(nb)] on the right.
    """
    params = dict(params or {})
    cache = {} if _cache is None else _cache
    if name in cache:
        return cache[name]
    if name not in subckts:
        raise NetlistError(f"no .subckt {name}")
    sub = subckts[name]
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    omega = 2 * np.pi * np.maximum(freq, F_MIN_HZ)
    nf, n = len(freq), _conductors(sub)
    ground = sub.ports[-1]
    left, right = sub.ports[0:n * 2:2], sub.ports[1:n * 2:2]
    if n == 1:
        left, right = [sub.ports[0]], [sub.ports[1]]

    elements = [e for e in sub.elements if e.kind in "RLC"]
    instances = [e for e in sub.elements if e.kind == "X"]
    inductance = {e.name.lower(): spice_number(e.value, params) for e in elements if e.kind == "L"}
    couplings = {}
    for e in sub.elements:
        if e.kind == "K":
            first, second = e.nodes
            if first not in inductance or second not in inductance:
                raise NetlistError(f"{e.name} couples an inductor that is not in .subckt {name}")
            k = spice_number(e.value, params)
            if not 0 < k < 1:
                raise NetlistError(f"{e.name}: coupling {k} is not between 0 and 1")
            couplings[first], couplings[second] = (second, k), (first, k)
    branches = [_Branch(e.nodes[0], e.nodes[1], _element_impedance(e, omega, params),
                        e.name.lower() if e.name.lower() in couplings else "", (e.name,))
                for e in elements if e.nodes[0] != e.nodes[1]]
    keep = set(sub.ports) | {node for x in instances for node in x.nodes}
    branches = _reduce(branches, keep)

    total = np.zeros((nf, 2 * n, 2 * n), dtype=complex)
    total[:, range(2 * n), range(2 * n)] = 1.0
    position = list(left)
    visited = set(position)
    used = set()

    def apply(t):
        nonlocal total
        total = np.einsum("fij,fjk->fik", total, t)

    def apply_shunts():
        y = np.zeros((nf, n, n), dtype=complex)
        found = False
        for index, branch in enumerate(branches):
            if index in used:
                continue
            ends = {branch.n1, branch.n2}
            if branch.coupled:
                continue
            for i in range(n):
                if ends == {position[i], ground}:
                    y[:, i, i] += 1.0 / branch.z
                    used.add(index)
                    found = True
            if n == 2 and ends == {position[0], position[1]} and position[0] != position[1]:
                ym = 1.0 / branch.z
                y[:, 0, 0] += ym
                y[:, 1, 1] += ym
                y[:, 0, 1] -= ym
                y[:, 1, 0] -= ym
                used.add(index)
                found = True
        if found:
            apply(_shunt(y))

    def linked(node, conductor, steps):
        """Whether node has a branch to a node that the other conductor reaches in its next step
        (a capacitor between the conductors): then both must step together."""
        others = {far for i in range(n) if i != conductor for _, _, far in steps[i]}
        for index, branch in enumerate(branches):
            if index in used or ground in (branch.n1, branch.n2) or node not in (branch.n1, branch.n2):
                continue
            if branch.other(node) in others:
                return True
        return False

    def series_steps(conductor):
        """The one-conductor steps from position[conductor]: (kind, index or instance, far node)."""
        node = position[conductor]
        steps = []
        for index, branch in enumerate(branches):
            if index in used or ground in (branch.n1, branch.n2) or node not in (branch.n1, branch.n2):
                continue
            far = branch.other(node)
            if far in visited:
                continue
            steps.append(("branch", index, far))
        for x in instances:
            if x.name in used:
                continue
            child = subckts.get(x.value)
            if child is None:
                raise NetlistError(f"{x.name}: no .subckt {x.value}")
            if _conductors(child) == 1 and x.nodes[0] == node and x.nodes[1] not in visited:
                if x.nodes[2] != ground:
                    raise NetlistError(f"{x.name}: its ground is {x.nodes[2]}, not {ground}")
                steps.append(("instance", x.name, x.nodes[1]))
        return steps

    apply_shunts()
    guard = 0
    while position != list(right):
        guard += 1
        if guard > 100000:
            raise NetlistError(f".subckt {name}: the walk along the ladder does not end")
        taken = False
        # 1. two-conductor instances whose left ports are where we stand
        if n == 2:
            for x in instances:
                child = subckts.get(x.value)
                if x.name in used or child is None or _conductors(child) != 2:
                    continue
                if [x.nodes[0], x.nodes[2]] == position:
                    if x.nodes[4] != ground:
                        raise NetlistError(f"{x.name}: its ground is {x.nodes[4]}, not {ground}")
                    apply(abcd(subckts, x.value, freq, params, cache))
                    used.add(x.name)
                    position = [x.nodes[1], x.nodes[3]]
                    visited.update(position)
                    taken = True
                    break
        if taken:
            apply_shunts()
            continue
        steps = [series_steps(i) for i in range(n)]
        # 2. a K-coupled pair of series branches, taken together
        for kind, index, far in steps[0] if n == 2 else []:
            if kind != "branch" or not branches[index].coupled:
                continue
            partner, k = couplings[branches[index].coupled]
            for kind2, index2, far2 in steps[1]:
                if kind2 == "branch" and branches[index2].coupled == partner:
                    z = np.zeros((nf, 2, 2), dtype=complex)
                    mutual = 1j * omega * k * math.sqrt(inductance[branches[index].coupled] * inductance[partner])
                    z[:, 0, 0], z[:, 1, 1] = branches[index].z, branches[index2].z
                    z[:, 0, 1] = z[:, 1, 0] = mutual
                    apply(_series(z))
                    used.update((index, index2))
                    position = [far, far2]
                    visited.update(position)
                    taken = True
                    break
            if taken:
                break
        if taken:
            apply_shunts()
            continue
        # 3. a one-conductor step whose far node needs no other conductor
        for conductor in range(n):
            for kind, item, far in steps[conductor]:
                if kind == "branch" and branches[item].coupled:
                    continue
                if n == 2 and linked(far, conductor, steps):
                    continue
                if kind == "branch":
                    t = _series(branches[item].z[:, None, None])
                    used.add(item)
                else:
                    x = next(x for x in instances if x.name == item)
                    t = abcd(subckts, x.value, freq, params, cache)
                    used.add(item)
                apply(t if n == 1 else _embed(t, conductor, n, nf))
                position[conductor] = far
                visited.add(far)
                taken = True
                break
            if taken:
                break
        if taken:
            apply_shunts()
            continue
        # 4. one step on each conductor, together (their far nodes are linked)
        if n == 2 and steps[0] and steps[1]:
            t = np.zeros((nf, 4, 4), dtype=complex)
            t[:, range(4), range(4)] = 1.0
            for conductor in range(2):
                kind, item, far = steps[conductor][0]
                if kind == "branch":
                    small = _series(branches[item].z[:, None, None])
                else:
                    x = next(x for x in instances if x.name == item)
                    small = abcd(subckts, x.value, freq, params, cache)
                used.add(item)
                t = np.einsum("fij,fjk->fik", t, _embed(small, conductor, 2, nf))
                position[conductor] = far
                visited.add(far)
            apply(t)
            apply_shunts()
            continue
        raise NetlistError(f".subckt {name}: can't walk on from {position} towards {right}: not a ladder")
    left_over = [branches[i].names for i in range(len(branches)) if i not in used]
    left_over += [x.name for x in instances if x.name not in used]
    if left_over:
        raise NetlistError(f".subckt {name}: elements off the ladder's path: {left_over}")
    cache[name] = total
    return total


# ---- Network functions ------------------------------------------------------------------------------

def terminated(t, r_source, r_load):
    """Voltages of a ladder (ABCD t) driven on conductor 0 by a 1 V source behind r_source (ohm).

    Every other left port is terminated by r_source to ground, every right port by r_load.
    Returns (v_left, v_right), each of shape (nf, n): the port voltages over the source voltage.
    """
    n = t.shape[-1] // 2
    a, b, c, d = t[:, :n, :n], t[:, :n, n:], t[:, n:, :n], t[:, n:, n:]
    load = np.eye(n) * r_load
    m = a @ load + b + r_source * (c @ load + d)
    drive = np.zeros((t.shape[0], n, 1), dtype=complex)
    drive[:, 0, 0] = 1.0
    i_right = np.linalg.solve(m, drive)
    v_right = (load @ i_right)[..., 0]
    v_left = ((a @ load + b) @ i_right)[..., 0]
    return v_left, v_right


def s_params(freq, top="chan_line", params=None, subckts=None, z0=50.0):
    """{'s21', 'next', 'fext'} between z0 ports (ohm), victim driven at a, at each frequency (Hz).

    S21 = 2*V(b)/V(source); NEXT = 2*V(na)/V(source); FEXT = 2*V(nb)/V(source).
    """
    if subckts is None:
        subckts, defaults = read_channel()
        params = {**defaults, **(params or {})}
    t = abcd(subckts, top, freq, params)
    v_left, v_right = terminated(t, z0, z0)
    out = {"s21": 2 * v_right[:, 0]}
    if v_left.shape[1] == 2:
        out["next"], out["fext"] = 2 * v_left[:, 1], 2 * v_right[:, 1]
    return out


def loss_db(freq, top="chan_line", params=None, subckts=None, z0=50.0):
    """Insertion loss -20*log10|S21| in dB between z0 ports."""
    return -20 * np.log10(np.abs(s_params(freq, top, params, subckts, z0)["s21"]))


def transfer(freq, top="channel", params=None, subckts=None, r_source=50.0, r_load=50.0, port="b"):
    """V(port)/V(source) of the pulse network: source behind r_source at a, r_load at b, neighbour
    ends terminated (r_source at na, r_load at nb). port is "b" (the victim's far end), "na" (the
    neighbour's near end) or "nb" (its far end). Dimensionless, at each frequency (Hz)."""
    if subckts is None:
        subckts, defaults = read_channel()
        params = {**defaults, **(params or {})}
    t = abcd(subckts, top, freq, params)
    v_left, v_right = terminated(t, r_source, r_load)
    return {"b": v_right[:, 0], "na": v_left[:, -1], "nb": v_right[:, -1]}[port]


def trapezoid_spectrum(freq, amplitude, delay, edge, flat):
    """Fourier transform (V*s) of a trapezoid pulse: 0 until delay, rising linearly to amplitude (V)
    in edge (s), flat for flat (s), falling in edge. It is a rectangle of width flat + edge (the
    width at half height) convolved with a unit-area rectangle of width edge."""
    width = flat + edge
    centre = delay + edge + flat / 2
    return amplitude * width * np.sinc(freq * width) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * centre)


def trapezoid(t, amplitude, delay, edge, flat):
    """The trapezoid pulse itself (V) at times t (s), as ngspice's PULSE source makes it."""
    t = np.asarray(t, dtype=float) - delay
    rise = np.clip(t / edge, 0, 1)
    fall = np.clip((t - edge - flat) / edge, 0, 1)
    return amplitude * (rise - fall)


def pulse(t, amplitude, delay, edge, flat, top="channel", params=None, subckts=None,
          r_source=50.0, r_load=50.0, period=16e-9, f_max=100e9, port="b"):
    """V(port) (V) at times t (s) for the trapezoid source: the Fourier series over period (s) of the
    source spectrum times transfer(), up to f_max (Hz). The period must exceed the response's length
    (no wrap-around); f_max must stay below the ladder's cut-off 1/(pi*sqrt(L*C)) of its shortest
    section, where the source spectrum and the line's loss make the rest negligible."""
    freq = np.arange(0, f_max + 0.5 / period, 1 / period)
    h = transfer(freq, top, params, subckts, r_source, r_load, port)
    spectrum = h * trapezoid_spectrum(freq, amplitude, delay, edge, flat) / period
    t = np.asarray(t, dtype=float)
    out = np.full(t.shape, spectrum[0].real)
    for start in range(1, len(freq), 512):
        chunk = slice(start, start + 512)
        phase = np.exp(2j * np.pi * np.outer(t, freq[chunk]))
        out += 2 * (phase @ spectrum[chunk]).real
    return out


# ---- Design aid: the fits behind the skin and dielectric branches of channel.sp --------------------

def fit_skin(r_dc, r_4ghz, corners_hz, f_lo=10e6, f_hi=40e9):
    """Series R-L branches in parallel whose impedance follows R_dc + R_s*(1+j)*sqrt(f), with
    R_s = r_4ghz/sqrt(4 GHz) (ohm per section). Each branch k has corner corners_hz[k] = R_k/(2*pi*L_k).
    Returns [(R_k ohm, L_k henry)] from a non-negative least-squares fit of the admittance, relative
    error, on f_lo..f_hi."""
    from scipy.optimize import nnls
    f = np.logspace(np.log10(f_lo), np.log10(f_hi), 400)
    target = 1 / (r_dc + r_4ghz / math.sqrt(4e9) * (1 + 1j) * np.sqrt(f))
    basis = 1 / (1 + 1j * f[:, None] / np.asarray(corners_hz))
    weight = 1 / np.abs(target)
    g, _ = nnls(np.vstack([basis.real * weight[:, None], basis.imag * weight[:, None]]),
                np.concatenate([target.real * weight, target.imag * weight]))
    return [(1 / gk, 1 / gk / (2 * np.pi * fc)) for gk, fc in zip(g, corners_hz) if gk > 0]


def fit_dielectric(c_4ghz, tan_delta, corners_hz, f_lo=0.1e9, f_hi=30e9):
    """A capacitor C_inf and series R-C branches to ground whose conductance follows
    omega*C*tan_delta on f_lo..f_hi (relative least squares), with the total capacitance c_4ghz (F)
    at 4 GHz. Returns (C_inf farad, [(R_k ohm, C_k farad)]); corner k is 1/(2*pi*R_k*C_k)."""
    from scipy.optimize import nnls
    f = np.logspace(np.log10(f_lo), np.log10(f_hi), 400)
    omega = 2 * np.pi * f
    tau = 1 / (2 * np.pi * np.asarray(corners_hz))
    basis = (1j * omega[:, None] / (1 + 1j * omega[:, None] * tau)).real / (omega * tan_delta)[:, None]
    unit, _ = nnls(basis, np.ones(len(f)))                # C_k per farad of c_4ghz
    w4 = 2 * np.pi * 4e9
    c_branches = (1j * w4 / (1 + 1j * w4 * tau)).imag / w4 @ unit
    c_inf = 1 - c_branches
    return c_4ghz * c_inf, [(tk / (c_4ghz * uk), c_4ghz * uk) for tk, uk in zip(tau, unit) if uk > 0]


def _main():
    parser = argparse.ArgumentParser(description="Loss of channel/channel.sp from its own equations")
    parser.add_argument("--freq", type=float, nargs="*", default=[1e9, 2e9, 4e9, 8e9])
    parser.add_argument("--top", default="chan_line")
    parser.add_argument("--cap-scale", type=float, default=1.0)
    args = parser.parse_args()
    subckts, params = read_channel()
    params["cap_scale"] = args.cap_scale
    freq = np.asarray(args.freq)
    s = s_params(freq, args.top, params, subckts)
    for f, s21, nx, fx in zip(freq, s["s21"], s.get("next", freq * 0), s.get("fext", freq * 0)):
        print(f"{f / 1e9:7.3f} GHz  loss {-20 * np.log10(abs(s21)):7.3f} dB  "
              f"NEXT {20 * np.log10(abs(nx) + 1e-30):7.2f} dB  FEXT {20 * np.log10(abs(fx) + 1e-30):7.2f} dB")
    dc = s_params(np.array([0.0]), args.top, params, subckts)["s21"][0].real
    print(f"DC: S21 {dc:.5f}, series resistance {100 * (1 / dc - 1):.3f} ohm")


if __name__ == "__main__":
    _main()
