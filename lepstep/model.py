import math
import re
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
import skrf
from scipy.constants import e as CHARGE
from scipy.constants import k as BOLTZMANN

from lepstep import MeasurementError

T0 = 290.0
Z0 = 50.0
GROUND = "vss"


class Circuit:
    """Small-signal node equations Y V = J, with the noise current that each part injects."""

    def __init__(self, grounds=(GROUND,)):
        self.grounds = set(grounds)
        self.nodes = []
        self.parts = []

    def add(self, part):
        for name in part.terminals:
            if name not in self.grounds and name not in self.nodes:
                self.nodes.append(name)
        self.parts.append(part)
        return part

    def index(self, name):
        return None if name in self.grounds else self.nodes.index(name)

    def merged(self, *others):
        whole = Circuit(self.grounds.union(*(other.grounds for other in others)))
        for circuit in (self, *others):
            for part in circuit.parts:
                whole.add(part)
        return whole

    def matrix(self, omega):
        y = np.zeros((len(self.nodes), len(self.nodes)), dtype=complex)
        for part in self.parts:
            part.stamp(y, omega, self.index)
        return y

    def noise(self, omega):
        """Every noise source as its node injection vector and one-sided density (A^2/Hz)."""
        sources = []
        for part in self.parts:
            sources.extend(part.noise(omega, self.index, len(self.nodes)))
        return sources

    def solve(self, omega, currents):
        injection = np.zeros(len(self.nodes), dtype=complex)
        for name, current in currents.items():
            if self.index(name) is not None:
                injection[self.index(name)] += current
        voltages = np.linalg.solve(self.matrix(omega), injection)
        return lambda name: 0.0 if self.index(name) is None else voltages[self.index(name)]

    def two_port(self, omega, port1, port2):
        """Y of the two ports after the inner nodes are eliminated, and its noise correlation CY."""
        ports = [self.index(port1), self.index(port2)]
        inner = [i for i in range(len(self.nodes)) if i not in ports]
        y = self.matrix(omega)
        through = y[np.ix_(ports, inner)] @ np.linalg.inv(y[np.ix_(inner, inner)])
        y_ports = y[np.ix_(ports, ports)] - through @ y[np.ix_(inner, ports)]

        correlation = np.zeros((2, 2), dtype=complex)
        for injection, density in self.noise(omega):
            short_circuit = injection[ports] - through @ injection[inner]
            correlation += density * np.outer(short_circuit, short_circuit.conj())
        return y_ports, correlation


def _incidence(index, a, b, size):
    vector = np.zeros(size, dtype=complex)
    if index(a) is not None:
        vector[index(a)] += 1
    if index(b) is not None:
        vector[index(b)] -= 1
    return vector


class Admittance:
    """A passive one-port. Its thermal noise is 4kT Re(Y), or none when temperature is None."""

    def __init__(self, a, b, function, temperature=None):
        self.terminals = (a, b)
        self.function = function
        self.temperature = temperature

    def stamp(self, y, omega, index):
        value = self.function(omega)
        a, b = (index(name) for name in self.terminals)
        for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if i is not None and j is not None:
                y[i, j] += sign * value

    def noise(self, omega, index, size):
        if self.temperature is None:
            return []
        density = 4 * BOLTZMANN * self.temperature * self.function(omega).real
        return [(_incidence(index, *self.terminals, size), density)]


def resistor(a, b, resistance, temperature):
    return Admittance(a, b, lambda omega: 1 / resistance, temperature)


def capacitor(a, b, capacitance, series_resistance=0.0, temperature=None):
    return Admittance(a, b, lambda omega: 1 / (series_resistance + 1 / (1j * omega * capacitance)), temperature)


class CurrentNoise:
    """A noise current between two nodes (shot noise), with no admittance."""

    def __init__(self, a, b, density):
        self.terminals = (a, b)
        self.density = density

    def stamp(self, y, omega, index):
        pass

    def noise(self, omega, index, size):
        return [(_incidence(index, *self.terminals, size), self.density)]


class Transconductance:
    """i = g1 v out of output[0] into output[1], with v across control."""

    def __init__(self, control, output, g1):
        self.control = control
        self.output = output
        self.terminals = (*control, *output)
        self.g1 = g1

    def stamp(self, y, omega, index):
        for row, row_sign in zip(self.output, (1, -1)):
            for column, column_sign in zip(self.control, (1, -1)):
                i, j = index(row), index(column)
                if i is not None and j is not None:
                    y[i, j] += row_sign * column_sign * self.g1

    def noise(self, omega, index, size):
        return []


class Nonlinearity:
    """The terms k2 v^2 + k3 v^3 of a current (or of a charge, whose current is its derivative), v across control."""

    def __init__(self, control, output, k2, k3, charge=False):
        self.control = control
        self.output = output
        self.terminals = (*control, *output)
        self.k2, self.k3 = k2, k3
        self.charge = charge

    def stamp(self, y, omega, index):
        pass

    def noise(self, omega, index, size):
        return []


class CoupledBranches:
    """Branches of impedance Z = jw M + diag(Z_k(w)), M the inductance matrix, as Y = A Z^-1 A^T."""

    def __init__(self, branches, series, inductance, temperature):
        self.branches = branches
        self.terminals = tuple(name for branch in branches for name in branch)
        self.series = series
        self.inductance = np.asarray(inductance, dtype=float)
        self.temperature = temperature

    def impedance(self, omega):
        return 1j * omega * self.inductance + np.diag([function(omega) for function in self.series])

    def _incidence(self, index, size):
        return np.column_stack([_incidence(index, a, b, size) for a, b in self.branches])

    def stamp(self, y, omega, index):
        incidence = self._incidence(index, len(y))
        y += incidence @ np.linalg.inv(self.impedance(omega)) @ incidence.T

    def noise(self, omega, index, size):
        # each branch's loss is a series noise voltage of 4kT Re(Z_k)
        incidence = self._incidence(index, size)
        branch_admittance = np.linalg.inv(self.impedance(omega))
        sources = []
        for k, function in enumerate(self.series):
            density = 4 * BOLTZMANN * self.temperature * function(omega).real
            sources.append((incidence @ branch_admittance[:, k], density))
        return sources


# coils

def skin_loss(omega, resistance, omega0):
    """2r in parallel with an inductor of reactance 2r at omega0: r + jr there, nothing at DC."""
    ratio = 1j * omega / omega0
    return 2 * resistance * ratio / (1 + ratio)


def coil_series_loss(inductance, resistance, q0, omega0):
    return omega0 * inductance / q0 - resistance


def coil_impedance(omega, inductance, resistance, q0, omega0):
    """An inductor whose Q is q0 at omega0, with its DC resistance."""
    loss = coil_series_loss(inductance, resistance, q0, omega0)
    return 1j * omega * (inductance - loss / omega0) + skin_loss(omega, loss, omega0) + resistance


_SUFFIX = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "k": "e3", "meg": "e6", "g": "e9"}
_NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumkg])(?![a-z])", re.IGNORECASE)


def _python(expression):
    expression = expression.strip().strip("{}")
    expression = _NUMBER.sub(lambda match: match[1] + _SUFFIX[match[2].lower()], expression)
    return re.sub(r"\bln\(", "log(", expression)


class CoilValues(dict):
    """The .param and .func values of a coil netlist, evaluated on demand as ngspice does."""

    def __init__(self, text):
        super().__init__()
        self.expressions = {}
        self.functions = {}
        self.defaults = {}
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".param":
                for name, expression in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
                    self.expressions[name] = _python(expression)
            elif keyword == ".func":
                match = re.match(r"\.func\s+(\w+)\s*\(([^)]*)\)\s*(\{.*\})", line, re.IGNORECASE)
                if not match:
                    raise MeasurementError(f"unreadable .func line: {line.strip()}")
                self.functions[match[1]] = ([arg.strip() for arg in match[2].split(",")], _python(match[3]))
            elif keyword == ".subckt":
                self.defaults[words[1]] = {name: self.evaluate(_python(value)) for name, value in re.findall(r"(\w+)=(\S+)", line)}

    def __missing__(self, name):
        if name in self.expressions:
            value = self.evaluate(self.expressions[name])
            self[name] = value
            return value
        if name in self.functions:
            arguments, body = self.functions[name]
            return lambda *values: self.evaluate(body, dict(zip(arguments, values)))
        if name in ("log", "sqrt", "exp"):
            return getattr(math, name)
        raise KeyError(name)

    def evaluate(self, expression, local=None):
        scope = _Scope(self, local or {})
        try:
            return float(eval(expression, {"__builtins__": {}}, scope))
        except (KeyError, NameError, SyntaxError, ZeroDivisionError, TypeError) as error:
            raise MeasurementError(f"cannot evaluate '{expression}' from the coil netlist ({error})") from None


class _Scope(dict):
    def __init__(self, values, local):
        super().__init__(local)
        self.values = values

    def __missing__(self, name):
        return self.values[name]


def read_coils(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: coil netlist is missing")
    return CoilValues(path.read_text())


# coil paths from each device to its cold end, in series, as drawn in the coil netlist
COIL_PATHS = {
    "lg": ("rf_in", "lg", [("wire", "lg"), ("coil", "lg")]),
    "le": ("e1", GROUND, [("wire", "e1"), ("coil", "le"), ("wire", "return")]),
    "l1": ("c1", "vcc", [("wire", "c1"), ("coil", "l1"), ("wire", "return")]),
    "le2": ("e2", GROUND, [("wire", "e2"), ("coil", "le2"), ("wire", "return")]),
}
TRANSFORMER = {
    "lp": ("c2", "vcc", [("wire", "c2"), ("wire", "return")]),
    "ls": ("sec", GROUND, [("wire", "out"), ("wire", "return")]),
    "l3": ("tert", GROUND, [("wire", "tert"), ("wire", "return")]),
}
COUPLINGS = {("lp", "ls"): "k_ps", ("lp", "l3"): "k_p3", ("ls", "l3"): "k_s3"}


def piece_impedance(values, kind, name, omega):
    omega0 = values["omega0"]
    if kind == "wire":
        length, width = values[f"wire_{name}"], values[f"width_{name}"]
        inductance = values["wire_l"](length, width)
        return coil_impedance(omega, inductance, values["wire_r"](length, width), values.defaults["lepstep_wire"]["q0"], omega0)
    inductance = values[f"lt_{name}"]
    return coil_impedance(omega, inductance, values["coil_ohm_per_h"] * inductance, values.defaults["lepstep_coil"]["q0"], omega0)


def coil_path(values, name, temperature):
    start, end, pieces = COIL_PATHS[name]
    return Admittance(start, end, lambda omega: 1 / sum(piece_impedance(values, kind, piece, omega) for kind, piece in pieces),
                      temperature)


def transformer(values, temperature):
    """Lp, Ls and L3 coupled, each in series with its loss and its own wires, which couple to nothing."""
    names = list(TRANSFORMER)
    omega0 = values["omega0"]
    quality = values.defaults["lepstep_coil"]["q0"]
    inductance = {name: values[f"lt_{name}"] for name in names}
    resistance = {name: values["coil_ohm_per_h"] * inductance[name] for name in names}
    loss = {name: coil_series_loss(inductance[name], resistance[name], quality, omega0) for name in names}

    # the coupled inductors are those of coil_impedance, each less its loss ladder's reactance at omega0
    coupled = {name: inductance[name] - loss[name] / omega0 for name in names}
    matrix = np.diag([coupled[name] for name in names])
    for (first, second), coupling in COUPLINGS.items():
        i, j = names.index(first), names.index(second)
        matrix[i, j] = matrix[j, i] = values[coupling] * math.sqrt(coupled[first] * coupled[second])

    def series(name):
        _, _, wires = TRANSFORMER[name]
        return lambda omega: (skin_loss(omega, loss[name], omega0) + resistance[name]
                              + sum(piece_impedance(values, kind, piece, omega) for kind, piece in wires))

    branches = [TRANSFORMER[name][:2] for name in names]
    return CoupledBranches(branches, [series(name) for name in names], matrix, temperature)


# transistors

@dataclass
class HbtPoint:
    """One npn13G2 at its operating point: VBIC small-signal values and resistances at its own temperature."""

    ic: float
    ib: float
    gm: float
    go: float
    gpi: float
    gx: float
    cbe: float
    cbc: float
    cbcx: float
    cbep: float
    cbcp: float
    cbeo: float
    cbco: float
    rbx: float
    re: float
    rcx: float
    rci: float
    rsub: float
    csub: float
    temperature: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasurementError(f"operating point {field.name} = {value!r} is not a number")
        for name in ("ic", "ib", "gm", "gpi", "gx", "cbe", "rsub", "temperature"):
            if getattr(self, name) <= 0:
                raise MeasurementError(f"operating point {name} = {getattr(self, name)} must be positive")
        for name in ("cbc", "cbcx", "cbep", "cbcp", "cbeo", "cbco", "rbx", "re", "rcx", "rci", "csub"):
            if getattr(self, name) < 0:
                raise MeasurementError(f"operating point {name} = {getattr(self, name)} is negative")


def heated(resistance, exponent, temperature, nominal):
    """VBIC's temperature law for a resistor, r (T / Tnom)^x."""
    return resistance * (temperature / nominal) ** exponent


def hybrid_pi(circuit, name, collector, base, emitter, point, curves=None):
    """
    Adds one HBT: r_b, r_e and r_c to its inner nodes, r_pi and C_pi, C_mu, g_m, and its noise.
    curves holds the second- and third-order terms of ic, ib and the base-emitter charge in the inner
    vbe, and of the base-collector charge in the inner vbc.
    """
    b, e, c = f"{name}.b", f"{name}.e", f"{name}.c"
    t = point.temperature

    circuit.add(resistor(base, b, point.rbx + 1 / point.gx, t))
    circuit.add(resistor(emitter, e, point.re, t))
    circuit.add(resistor(collector, c, point.rcx + point.rci, t))

    circuit.add(Admittance(b, e, lambda omega: point.gpi + 1j * omega * point.cbe))
    circuit.add(Admittance(b, c, lambda omega: 1j * omega * point.cbc))
    circuit.add(Admittance(base, c, lambda omega: 1j * omega * (point.cbcx + point.cbep)))
    circuit.add(Admittance(base, emitter, lambda omega: 1j * omega * point.cbeo))
    circuit.add(Admittance(base, collector, lambda omega: 1j * omega * point.cbco))
    circuit.add(Admittance(c, e, lambda omega: point.go))
    circuit.add(Transconductance((b, e), (c, e), point.gm))

    # collector to substrate, through the kit's substrate network to ground
    def substrate(omega):
        junction = 1j * omega * point.cbcp
        network = 1 / point.rsub + 1j * omega * point.csub
        return junction * network / (junction + network)

    circuit.add(Admittance(c, GROUND, substrate, t))

    circuit.add(CurrentNoise(b, e, 2 * CHARGE * point.ib))
    circuit.add(CurrentNoise(c, e, 2 * CHARGE * point.ic))

    if curves:
        circuit.add(Nonlinearity((b, e), (c, e), *curves["ic"]))
        circuit.add(Nonlinearity((b, e), (b, e), *curves["ib"]))
        circuit.add(Nonlinearity((b, e), (b, e), *curves["qbe"], charge=True))
        circuit.add(Nonlinearity((b, c), (b, c), *curves["qbc"], charge=True))


# two-ports

def chain_noise(y, correlation):
    """CY to the chain form CA that scikit-rf cascades: CA = T CY T^H, T = [[0, B], [1, D]]."""
    b = -1 / y[1, 0]
    d = -y[0, 0] / y[1, 0]
    transform = np.array([[0, b], [1, d]])
    return transform @ correlation @ transform.conj().T


def network(circuit, port1, port2, frequencies):
    """The circuit between two grounded ports as a noisy scikit-rf network in 50 ohm."""
    ys, correlations = [], []
    for f in frequencies:
        y, correlation = circuit.two_port(2 * math.pi * f, port1, port2)
        ys.append(y)
        correlations.append(chain_noise(y, correlation))
    frequency = skrf.Frequency.from_f(np.asarray(frequencies), unit="Hz")
    result = skrf.Network(frequency=frequency, s=skrf.network.y2s(np.array(ys), z0=Z0), z0=Z0)
    result.noise = np.array(correlations)
    result.noise_freq = frequency
    return result


def cascade(networks):
    result = networks[0]
    for other in networks[1:]:
        result = result ** other
    return result


def noise_figure_db(two_port, frequency):
    f = two_port.frequency.f
    row = int(np.argmin(np.abs(f - frequency)))
    if abs(f[row] - frequency) > 1e-6 * frequency:
        raise MeasurementError(f"no noise figure at {frequency:g} Hz")
    return float(10 * np.log10(np.real(two_port.nf(Z0))[row]))


# third order

def third_order_intercept_dbm(circuit, source, load, f1, f2):
    """
    Input IIP3 per tone, available power from a 50 ohm source, by the method of nonlinear currents.

    Each Nonlinearity adds k2 v^2 + k3 v^3 on its control voltage v. With amplitudes V1, V2 of
    the tones, the second-order terms are k2 V1^2 / 2 at 2 f1 and k2 V1 V2* at f1 - f2, and the
    third-order term at 2 f1 - f2 is (3/4) k3 V1^2 V2* + k2 (V1 Ud + U2 V2*), with U2 and Ud the
    second-order control voltages. A charge's term at frequency f is a current j 2 pi f times it.
    """
    terminated = circuit.merged(_terminations(source, load))
    nonlinear = [part for part in terminated.parts if isinstance(part, Nonlinearity)]
    if not any(part.k3 for part in nonlinear) and not any(part.k2 for part in nonlinear):
        raise MeasurementError("no nonlinearity in the circuit")

    def omega(f):
        return 2 * math.pi * f

    def control(solution, part):
        return solution(part.control[0]) - solution(part.control[1])

    def injected(terms, f):
        total = {}
        for part, term in terms:
            current = 1j * omega(f) * term if part.charge else term
            total[part.output[0]] = total.get(part.output[0], 0) - current
            total[part.output[1]] = total.get(part.output[1], 0) + current
        return total

    emf = 1.0
    tone1 = terminated.solve(omega(f1), {source: emf / Z0})
    tone2 = terminated.solve(omega(f2), {source: emf / Z0})

    double = terminated.solve(omega(2 * f1), injected(
        [(part, part.k2 * control(tone1, part) ** 2 / 2) for part in nonlinear], 2 * f1))
    difference = terminated.solve(omega(f1 - f2), injected(
        [(part, part.k2 * control(tone1, part) * np.conj(control(tone2, part))) for part in nonlinear], f1 - f2))

    third = []
    for part in nonlinear:
        v1, v2 = control(tone1, part), control(tone2, part)
        term = 0.75 * part.k3 * v1**2 * np.conj(v2)
        term += part.k2 * (v1 * control(difference, part) + control(double, part) * np.conj(v2))
        third.append((part, term))
    product = terminated.solve(omega(2 * f1 - f2), injected(third, 2 * f1 - f2))

    fundamental = abs(tone1(load))
    intermodulation = abs(product(load))
    if intermodulation == 0:
        raise MeasurementError("the third-order product is zero")
    emf_intercept = emf * math.sqrt(fundamental / intermodulation)
    return 10 * math.log10(emf_intercept**2 / (8 * Z0) / 1e-3)


def _terminations(source, load):
    ends = Circuit()
    ends.add(resistor(source, GROUND, Z0, None))
    ends.add(resistor(load, GROUND, Z0, None))
    return ends


def cascaded_intercept_dbm(intercepts_dbm):
    """Input intercepts of stages, each referred to the same input, combine as 1/P = sum 1/P_k."""
    return -10 * math.log10(sum(10 ** (-value / 10) for value in intercepts_dbm))


def spurious_free_range_db(iip3_dbm, nf_db, bandwidth_hz, temperature=T0):
    """(2/3)(IIP3 - noise floor), with the floor kT B F at the input."""
    floor_dbm = 10 * math.log10(BOLTZMANN * temperature * bandwidth_hz / 1e-3) + nf_db
    return 2 / 3 * (iip3_dbm - floor_dbm)
