import dataclasses
import math

import numpy
import scipy.linalg
import scipy.optimize

from longleaf.synth import ladder


def prototype(order):
    """g values of the Butterworth ladder as floats."""
    return [float(value) for value in ladder.butterworth(order)]


def taps(order):
    """Weighted inputs of each integrator, (source, weight), source -1 being the filter input.

    Integrator k integrates x(k-1) - x(k+1), and the two ends also their own output (the terminations).
    The input weight is 2, because the doubly terminated ladder halves the signal and the passband is 0 dB.
    """
    inputs = []
    for k in range(order):
        own = [(k - 1 if k else -1, 2.0 if k == 0 else 1.0)]
        if k + 1 < order:
            own.append((k + 1, -1.0))
        if k in (0, order - 1):
            own.append((k, -1.0))
        inputs.append(own)
    return inputs


def ideal(order, corner):
    """State space (A, B, C) of the leapfrog with ideal integrators, corner in Hz."""
    if corner <= 0:
        raise ValueError(f"corner {corner} Hz is not above 0")
    values = prototype(order)
    omega = 2 * math.pi * corner
    a = numpy.zeros((order, order))
    b = numpy.zeros((order, 1))
    for k, inputs in enumerate(taps(order)):
        for source, weight in inputs:
            if source < 0:
                b[k, 0] += weight * omega / values[k]
            else:
                a[k, source] += weight * omega / values[k]
    c = numpy.zeros((1, order))
    c[0, order - 1] = 1.0
    return a, b, c


def integrators(order, corner, resistor, ratio=1.0):
    """Capacitor and resistors of each inverting integrator for a unit resistor in Ohm.

    ratio scales every resistor for a second mode and leaves the capacitors alone, so that
    mode's corner is corner / ratio.
    """
    return stages(taps(order), prototype(order), corner, resistor, ratio)


def stages(inputs_of, values, corner, resistor, ratio=1.0):
    """Integrators x(k)' = 2 pi corner / values[k] * sum of weight * x(source), as (capacitor, legs).

    A leg is (source, ohms, straight). A negative weight takes a straight resistor, because the
    integrator inverts, and a positive one a resistor crossed over from the other half.
    """
    if corner <= 0:
        raise ValueError(f"corner {corner} Hz is not above 0")
    if resistor <= 0:
        raise ValueError(f"unit resistor {resistor} Ohm is not above 0")
    if ratio <= 0:
        raise ValueError(f"mode ratio {ratio} makes every resistor {ratio * resistor:g} Ohm, not above 0")
    result = []
    for k, inputs in enumerate(inputs_of):
        capacitor = values[k] / (2 * math.pi * corner * resistor)
        legs = [(source, ratio * resistor / abs(weight), weight < 0) for source, weight in inputs]
        result.append((capacitor, legs))
    return result


@dataclasses.dataclass(frozen=True)
class Ota:
    """Two-stage Miller OTA as a differential half circuit.

    ft is the unity-gain frequency gm1 / (2 pi cc) in Hz and gain the DC gain in dB, of which
    the first stage takes the share split. rz is the nulling resistor, 1 / gm2 by default.
    """
    ft: float
    gain: float
    gm2: float
    cc: float
    c1: float
    c2: float
    cin: float
    rz: float = 0.0
    split: float = 0.5

    def __post_init__(self):
        for name in ("ft", "gm2", "cc", "c1", "c2", "cin"):
            if not getattr(self, name) > 0:
                raise ValueError(f"OTA {name} = {getattr(self, name)} is not above 0")
        if self.gain <= 0:
            raise ValueError(f"OTA gain {self.gain} dB is not above 0 dB")
        if not 0 < self.split < 1:
            raise ValueError(f"OTA gain split {self.split} is not between 0 and 1")

    @property
    def gm1(self):
        return 2 * math.pi * self.ft * self.cc

    @property
    def first(self):
        return 10 ** (self.gain * self.split / 20)

    @property
    def second(self):
        return 10 ** (self.gain * (1 - self.split) / 20)

    def scaled(self, **changes):
        return dataclasses.replace(self, **changes)


class Network:
    """Nodal equations (G + sC) v = b u of a half circuit, with node 0 as ground."""

    def __init__(self):
        self.names = {}
        self.conductance = []
        self.capacitance = []
        self.sources = []
        self.elements = []

    def node(self, name):
        return self.names.setdefault(name, len(self.names))

    def _stamp(self, table, a, b, value, crossed=False):
        # a crossed element joins a to the other half of b, whose voltage is -v(b)
        table.append((a, a, value))
        if b is None:
            return
        table.append((b, b, value))
        coupling = value if crossed else -value
        table.append((a, b, coupling))
        table.append((b, a, coupling))

    def resistor(self, a, b, ohms, crossed=False):
        self.elements.append(("R", a, b, ohms, crossed))
        self._stamp(self.conductance, self.node(a), None if b is None else self.node(b), 1 / ohms, crossed)

    def capacitor(self, a, b, farads, crossed=False):
        self.elements.append(("C", a, b, farads, crossed))
        self._stamp(self.capacitance, self.node(a), None if b is None else self.node(b), farads, crossed)

    def transconductance(self, into, control, siemens):
        self.elements.append(("G", into, control, siemens, False))
        self.conductance.append((self.node(into), self.node(control), -siemens))

    def input(self, into, ohms, crossed=False):
        self.elements.append(("V", into, None, ohms, crossed))
        self._stamp(self.conductance, self.node(into), None, 1 / ohms)
        self.sources.append((self.node(into), (-1 if crossed else 1) / ohms))

    def spice(self):
        """The same half circuit as ngspice elements, an E source of gain -1 standing for each other half."""
        def name(node):
            return "0" if node is None else node.replace(".", "_")

        lines = ["vin input 0 dc 0 ac 1", "einput input_other 0 input 0 -1"]
        others = set()
        for index, (kind, a, b, value, crossed) in enumerate(self.elements):
            if kind == "V":
                lines.append(f"r{index} {name(a)} {'input_other' if crossed else 'input'} {value!r}")
                continue
            if kind == "G":
                # the controlled current flows into node a
                lines.append(f"g{index} 0 {name(a)} {name(b)} 0 {value!r}")
                continue
            if not crossed:
                lines.append(f"{kind.lower()}{index} {name(a)} {name(b)} {value!r}")
                continue
            # each end of a crossed element meets the other half of the far end
            others.update((a, b))
            lines.append(f"{kind.lower()}{index}a {name(a)} {name(b)}_other {value!r}")
            lines.append(f"{kind.lower()}{index}b {name(b)} {name(a)}_other {value!r}")
        for node in sorted(others):
            lines.append(f"e{name(node)} {name(node)}_other 0 {name(node)} 0 -1")
        return "\n".join(lines) + "\n"

    def matrices(self):
        size = len(self.names)
        g = numpy.zeros((size, size))
        c = numpy.zeros((size, size))
        b = numpy.zeros(size)
        for table, matrix in ((self.conductance, g), (self.capacitance, c)):
            for row, column, value in table:
                matrix[row, column] += value
        for row, value in self.sources:
            b[row] += value
        return g, c, b


def ota(network, name, device, node_in, control=None):
    """The OTA's half circuit from node_in to its output node f'{name}.y'; returns the output's name.

    control names another node that drives the input stage in place of node_in, to break the loop.
    """
    first = f"{name}.x"
    out = f"{name}.y"
    zero = f"{name}.z"
    network.capacitor(node_in, None, device.cin)
    network.transconductance(first, control or node_in, device.gm1)
    network.resistor(first, None, device.first / device.gm1)
    network.capacitor(first, None, device.c1)
    network.resistor(first, zero, device.rz or 1 / device.gm2)
    network.capacitor(zero, out, device.cc)
    network.transconductance(out, first, -device.gm2)
    network.resistor(out, None, device.second / device.gm2)
    network.capacitor(out, None, device.c2)
    return out


@dataclasses.dataclass
class Response:
    g: numpy.ndarray
    c: numpy.ndarray
    b: numpy.ndarray
    out: int

    def gain(self, frequency):
        s = 2j * math.pi * frequency
        return numpy.linalg.solve(self.g + s * self.c, self.b)[self.out]

    def magnitude(self, frequency):
        return abs(self.gain(frequency))

    def poles(self):
        values = scipy.linalg.eigvals(-self.g, self.c)
        return values[numpy.isfinite(values)]


def filter_network(elements, devices, loads=(), wiring=()):
    """The leapfrog's half circuit: elements from integrators(), one OTA each, extra load capacitance to ground.

    loads and wiring give farads to ground at each OTA's output and input.
    """
    network = Network()
    outputs = []
    for k, device in enumerate(devices):
        outputs.append(ota(network, f"ota{k}", device, f"in{k}"))
    for k, (capacitor, legs) in enumerate(elements):
        if isinstance(capacitor, tuple):
            # a bank: the fixed part, and the switched part behind its on switches
            fixed, switched, ohms = capacitor
            network.capacitor(f"in{k}", outputs[k], fixed)
            if switched:
                network.resistor(f"in{k}", f"plate{k}", ohms)
                network.capacitor(f"plate{k}", outputs[k], switched)
        else:
            network.capacitor(f"in{k}", outputs[k], capacitor)
        for source, ohms, straight in legs:
            if source < 0:
                network.input(f"in{k}", ohms, crossed=not straight)
            else:
                network.resistor(f"in{k}", outputs[source], ohms, crossed=not straight)
        if k < len(loads) and loads[k]:
            network.capacitor(outputs[k], None, loads[k])
        if k < len(wiring) and wiring[k]:
            network.capacitor(f"in{k}", None, wiring[k])
    g, c, b = network.matrices()
    return Response(g, c, b, network.node(outputs[-1])), network


def ideal_response(order, corner):
    a, b, c = ideal(order, corner)
    return Response(-a, numpy.eye(order), b[:, 0], order - 1)


def corner_of(response, target):
    """The -3 dB corner alone, searched between half and twice the target."""
    level = response.magnitude(target * 1e-4) / math.sqrt(2)
    low, high = target / 2, target * 2
    if not response.magnitude(low) > level > response.magnitude(high):
        return figures(response, target).corner
    return scipy.optimize.brentq(lambda f: response.magnitude(f) - level, low, high, xtol=target * 1e-9)


@dataclasses.dataclass(frozen=True)
class Figures:
    dc: float
    corner: float
    peaking_db: float
    attenuation_db: float


def figures(response, target):
    """DC gain, -3 dB corner, peaking above DC and attenuation at 2 target, from a response in Hz."""
    dc = response.magnitude(target * 1e-4)
    level = dc / math.sqrt(2)
    grid = numpy.geomspace(target * 0.05, target * 4, 400)
    values = numpy.array([response.magnitude(f) for f in grid])
    below = numpy.nonzero(values < level)[0]
    if not len(below) or below[0] == 0:
        raise ValueError("the response never falls 3 dB below its DC gain between 0.05 and 4 times the target")
    first = below[0]
    corner = scipy.optimize.brentq(lambda f: response.magnitude(f) - level, grid[first - 1], grid[first], xtol=target * 1e-9)
    top = int(numpy.argmax(values[:first]))
    peak = values[top]
    if 0 < top < first - 1:
        result = scipy.optimize.minimize_scalar(lambda f: -response.magnitude(f), bounds=(grid[top - 1], grid[top + 1]),
                                                method="bounded", options={"xatol": target * 1e-7})
        peak = max(peak, -result.fun)
    peaking = max(20 * math.log10(peak / dc), 0.0)
    attenuation = 20 * math.log10(dc / response.magnitude(2 * target))
    return Figures(dc, corner, peaking, attenuation)


def loop(capacitor, inputs, outputs, feedback, device, load=0.0, wiring=0.0):
    """Differential loop gain T(f) of one integrator, its inputs driven from ground.

    inputs are the resistors into the summing node, outputs the resistors from the output to
    virtual grounds, feedback the resistors from the output back to its own summing node, in Ohm.
    load and wiring are farads to ground at the output and the input.
    """
    network = Network()
    out = ota(network, "ota", device, "in", control="test")
    network.capacitor("in", out, capacitor)
    for ohms in inputs:
        network.resistor("in", None, ohms)
    for ohms in outputs:
        network.resistor(out, None, ohms)
    for ohms in feedback:
        network.resistor("in", out, ohms)
    if load:
        network.capacitor(out, None, load)
    if wiring:
        network.capacitor("in", None, wiring)
    g, c, _ = network.matrices()
    test = network.node("test")
    keep = [index for index in range(len(g)) if index != test]
    node_in = keep.index(network.node("in"))

    def gain(frequency):
        s = 2j * math.pi * frequency
        matrix = g + s * c
        return numpy.linalg.solve(matrix[numpy.ix_(keep, keep)], -matrix[keep, test])[node_in] * -1

    return gain


def margin(gain, low=1e3, high=1e11, points=60):
    """Unity-gain frequency and phase margin in degrees of a loop gain.

    The crossing is the first one above the frequency where the loop gain is greatest, and the
    phase is followed up from there.
    """
    grid = numpy.geomspace(low, high, int(points * math.log10(high / low)) + 1)
    values = numpy.array([gain(f) for f in grid])
    size = numpy.abs(values)
    top = int(numpy.argmax(size))
    if size[top] <= 1:
        raise ValueError(f"the loop gain is {size[top]:.3g} at most, never above 1")
    crossing = numpy.nonzero(size[top:] < 1)[0]
    if not len(crossing):
        raise ValueError(f"the loop gain stays above 1 up to {high:g} Hz")
    index = top + crossing[0]
    unity = scipy.optimize.brentq(lambda f: abs(gain(f)) - 1, grid[index - 1], grid[index], xtol=1.0)
    phase = numpy.unwrap(numpy.angle(values[top:index]))
    last = phase[-1] + (numpy.angle(gain(unity)) - phase[-1] + math.pi) % (2 * math.pi) - math.pi
    return unity, 180 + math.degrees(last)
