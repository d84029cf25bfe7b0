import argparse
import csv
import dataclasses
import functools
import hashlib
import json
import math
import pathlib
import re
import sys
import tomllib

import numpy
import scipy.optimize
import scipy.sparse
import scipy.sparse.linalg

from longleaf.measure import trim
from longleaf.synth import kit, switch

# nodal rows in units of 100 kOhm, so that they weigh as much as the OTAs' rows
SCALE = 1e5

# the trim bench's sweep, 100 points a decade from 100 kHz to 20 MHz
GRID = numpy.array([10 ** (5 + step / 100) for step in range(231)])
THREE_DB = 10 * math.log10(2)

RESISTOR = re.compile(r"sky130_fd_pr__res_xhigh_po(?:_(\d+p\d+))?$")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$")
MOS = re.compile(r"sky130_fd_pr__([np])fet_g5v0d10v5$")
# Magic's unlabelled nets
UNNAMED = re.compile(r"net_[0-9n_]+")
OTA_PORTS = ("inp", "inn", "outp", "outn", "vcm", "bias", "vdd", "vss")
# port nets of the filter's OTAs
FILTER_OTAS = tuple((f"sn{index}", f"sp{index}", f"op{index}", f"on{index}", "vcm", f"bias{index}", "vdd", "vss")
                    for index in range(1, 6)) + (("sn6", "sp6", "outp", "outn", "vcm", "bias6", "vdd", "vss"),)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number: 2.695, 6.56e-17, 1.5k, 0.5f, 2meg."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not found:
        raise ValueError(f"{text!r} is not a number")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


def cards(text):
    """Lines with continuations joined, in lower case, comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"a continuation {line!r} starts the netlist")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return [line.lower() for line in joined]


def subcircuits(text):
    found, current = {}, None
    for line in cards(text):
        words = line.split()
        if words[0] == ".subckt":
            if current:
                raise ValueError(f"subcircuit {words[1]} opens inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports, [])
        elif words[0] == ".ends":
            if not current:
                raise ValueError(f"{line!r} closes no subcircuit")
            found[current.name] = current
            current = None
        elif current:
            current.lines.append(words)
        elif not words[0].startswith("."):
            raise ValueError(f"{line!r} stands outside every subcircuit")
    if current:
        raise ValueError(f"subcircuit {current.name} is not closed")
    return found


def split(words):
    """Nets, model and parameters of an instance line."""
    plain = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key] = number(value)
    if len(plain) < 2:
        raise ValueError(f"{' '.join(words)!r} names no nets and model")
    return plain[:-1], plain[-1], parameters


@dataclasses.dataclass
class Flat:
    """Elements of the flattened cell: two-terminal R and C, switches and OTAs."""
    resistors: list = dataclasses.field(default_factory=list)   # (a, b, ohms or ('xhigh', w, l, count), name)
    capacitors: list = dataclasses.field(default_factory=list)  # (a, b, farads or ('mim', w, l, count), name)
    switches: list = dataclasses.field(default_factory=list)    # (kind, drain, gate, source, width, fingers, count, length, name)
    otas: list = dataclasses.field(default_factory=list)        # (name, {port: net})
    gates: list = dataclasses.field(default_factory=list)       # (net, kind, width, length, count, name) of OTA inputs


def flatten(library, cell, ota):
    if cell not in library:
        raise ValueError(f"the netlist holds no subcircuit {cell}")
    if ota not in library:
        raise ValueError(f"the netlist holds no subcircuit {ota} for the OTAs")
    flat = Flat()

    def walk(subcircuit, nets, path, depth):
        if depth > 20:
            raise ValueError(f"subcircuits nest deeper than 20 at {path}")

        def net(name):
            if name == "0":
                return name
            return nets.get(name) or f"{path}{name}"

        def size(parameters, key, name):
            if key not in parameters:
                raise ValueError(f"{name} has no {key}")
            return parameters[key]

        for words in subcircuit.lines:
            name = path + words[0]
            kind = words[0][0]
            if kind in "rc":
                if len(words) < 4:
                    raise ValueError(f"{' '.join(words)!r} is not a resistor or capacitor with a value")
                value = number(words[3])
                if not value > 0:
                    raise ValueError(f"{name} of {value} is not above 0")
                table = flat.resistors if kind == "r" else flat.capacitors
                table.append((net(words[1]), net(words[2]), value, name))
                continue
            if kind != "x":
                raise ValueError(f"cannot read {' '.join(words)!r}: only R, C and X lines are known")
            pins, model, parameters = split(words)
            count = parameters.get("m", 1.0) * parameters.get("mult", 1.0)
            pins = [net(pin) for pin in pins]
            resistor, transistor = RESISTOR.match(model), MOS.match(model)
            if resistor:
                width = parameters.get("w")
                if width is None:
                    if not resistor[1]:
                        raise ValueError(f"{name}: {model} has no width")
                    width = float(resistor[1].replace("p", "."))
                flat.resistors.append((pins[0], pins[1], ("xhigh", width, size(parameters, "l", name), count), name))
            elif MIM.match(model):
                flat.capacitors.append((pins[0], pins[1], ("mim", size(parameters, "w", name), size(parameters, "l", name), count),
                                        name))
            elif transistor:
                fingers = parameters.get("nf", 1.0)
                flat.switches.append((transistor[1] + "fet", pins[0], pins[1], pins[2], size(parameters, "w", name),
                                      fingers, count, size(parameters, "l", name), name))
            elif model == ota:
                ports = library[ota].ports
                if len(pins) != len(ports):
                    raise ValueError(f"{name} joins {len(pins)} nets to the {len(ports)} ports of {ota}")
                flat.otas.append((name, dict(zip(ports, pins))))
                joined = dict(zip(ports, pins))
                flat.gates += input_gates(library[ota].lines, {joined[port]: port for port in ("inp", "inn")},
                                          lambda inner: joined.get(inner, inner), name + ".")
            elif model in library:
                inner = library[model]
                if len(pins) != len(inner.ports):
                    raise ValueError(f"{name} joins {len(pins)} nets to the {len(inner.ports)} ports of {model}")
                walk(inner, dict(zip(inner.ports, pins)), name + ".", depth + 1)
            else:
                raise ValueError(f"{name}: model {model} is neither the kit's resistor, MIM or g5v0d10v5 device "
                                 "nor a subcircuit of the netlist")

    top = library[cell]
    walk(top, {port: port for port in top.ports}, "", 0)
    if not flat.otas:
        raise ValueError(f"{cell} places no {ota}")
    for name, ports in flat.otas:
        missing = {"inp", "inn", "outp", "outn"} - set(ports)
        if missing:
            raise ValueError(f"{name}: subcircuit {ota} has no port {sorted(missing)[0]}")
    return flat


def input_gates(lines, inputs, net, path=""):
    """The devices among lines whose gate lies on an input net, each as (net, kind, width, length, count, name).

    inputs maps each input net, as net() names it, to its port; net names a line's nets as the filter sees them.
    """
    found = []
    for words in lines:
        if words[0][0] != "x":
            continue
        pins, model, parameters = split(words)
        transistor = MOS.match(model)
        if not transistor or len(pins) < 3 or net(pins[1]) not in inputs:
            continue
        if "w" not in parameters or "l" not in parameters:
            raise ValueError(f"{path}{words[0]} has no w or l")
        count = parameters.get("m", 1.0) * parameters.get("mult", 1.0)
        found.append((net(pins[1]), transistor[1] + "fet", parameters["w"], parameters["l"], count, path + words[0]))
    return found


def terminals(words):
    """Nets of a line of a flat netlist, and the gate apart when the line is a transistor."""
    kind = words[0][0]
    if kind in "rc":
        if len(words) < 4:
            raise ValueError(f"{' '.join(words)!r} is not a resistor or capacitor with a value")
        return words[1:3], None
    if kind != "x":
        raise ValueError(f"cannot read {' '.join(words)!r}: only R, C and X lines are known")
    pins, model, _ = split(words)
    return pins, pins[1] if MOS.match(model) and len(pins) > 1 else None


def ota_owners(lines, setting):
    """The OTA, counted from 1, that owns each line of a flat netlist, or None for the filter's own lines."""
    prefix, count = setting.ota_prefix, len(setting.ota_nets)
    inner = re.compile(rf"{re.escape(prefix)}(\d+)_")
    label = {index: f"{prefix}{index}" for index in range(1, count + 1)}

    # give a transistor gated by an OTA's bias net to that OTA, because the OTA's output sinks touch none of its inner nets
    biased = {}
    for index, nets in enumerate(setting.ota_nets, 1):
        bias = nets[OTA_PORTS.index("bias")]
        if bias in biased:
            raise ValueError(f"{label[biased[bias]]} and {label[index]} share the bias net {bias}, "
                             "which must tell their devices apart")
        biased[bias] = index

    seen = set()

    def owner(net):
        found = inner.match(net)
        if not found:
            return None
        index = int(found[1])
        if index not in label:
            raise ValueError(f"net {net} names {prefix}{index}, which is none of the {count} OTAs")
        seen.add(index)
        return index

    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    # unnamed nets joined by devices
    read = []
    for words in lines:
        nets, gate = terminals(words)
        direct = {owner(net) for net in nets} - {None}
        if gate in biased:
            direct.add(biased[gate])
        unnamed = [net for net in nets if UNNAMED.fullmatch(net)]
        device = words[0][0] != "c"
        if device and len(direct) > 1:
            first, second = sorted(direct)[:2]
            raise ValueError(f"{words[0]} joins the inner nets of {label[first]} and {label[second]}")
        if device:
            for net in unnamed[1:]:
                parent[root(net)] = root(unnamed[0])
        read.append((words[0], nets, direct, unnamed, device))
    group = {}
    for name, nets, direct, unnamed, device in read:
        if device:
            for net in unnamed:
                group.setdefault(root(net), set()).update(direct)
    for net in sorted(parent):
        found = group.get(root(net), set())
        if len(found) > 1:
            first, second = sorted(found)[:2]
            raise ValueError(f"unnamed net {net} joins devices of {label[first]} and {label[second]}")
    missing = sorted(set(label) - seen)
    if missing:
        raise ValueError(f"{label[missing[0]]} has no inner nets named {label[missing[0]]}_, "
                         "so its devices cannot be told apart")

    # owner of each line
    owners, touched = [], {index: {} for index in label}
    for name, nets, direct, unnamed, device in read:
        found = set(direct)
        for net in unnamed:
            found |= group.get(root(net), set())
        owners.append(min(found) if found else None)
        if device and found:
            for net in nets:
                touched[min(found)].setdefault(net, name)

    # check the ports first, because a port net under another name also shows as a foreign net
    for index, ports in enumerate(setting.ota_nets, 1):
        for port, net in zip(OTA_PORTS, ports):
            if net not in touched[index]:
                raise ValueError(f"no device of {label[index]} touches {net}, its {port} port")
        for net, name in touched[index].items():
            if owner(net) is None and not UNNAMED.fullmatch(net) and net not in ports:
                raise ValueError(f"{name} of {label[index]} touches {net}, which is none of its port nets")
    return owners


def flatten_extracted(library, cell, setting):
    """Elements of a flat extraction of cell, read as flatten reads the cell with each OTA's lines made one instance of an OTA."""
    if cell not in library:
        raise ValueError(f"the netlist holds no subcircuit {cell}")
    top = library[cell]
    for words in top.lines:
        model = split(words)[1] if words[0][0] == "x" else None
        if model in library or model == "ota":
            raise ValueError(f"the netlist is not flat: {words[0]} places subcircuit {model}")
    owners = ota_owners(top.lines, setting)
    # drop an OTA's parasitic capacitors with its devices, also those from its inner nets to a filter net or to another OTA,
    # because its measured figures hold its own load and the model has no inner nodes to put them on
    lines = [words for words, owner in zip(top.lines, owners) if owner is None]
    lines += [[f"{setting.ota_prefix}{index}", *nets, "ota"] for index, nets in enumerate(setting.ota_nets, 1)]
    flat = flatten({cell: Subcircuit(cell, top.ports, lines), "ota": Subcircuit("ota", list(OTA_PORTS), [])}, cell, "ota")
    for index, nets in enumerate(setting.ota_nets, 1):
        own = [words for words, owner in zip(top.lines, owners) if owner == index]
        ports = dict(zip(OTA_PORTS, nets))
        flat.gates += input_gates(own, {ports[port]: port for port in ("inp", "inn")}, lambda net: net)
    return flat


def levels(flat, fixed):
    """Logic level of each net that the fixed nets drive through on switches, as inverters do."""
    known = dict(fixed)
    changed = True
    while changed:
        changed = False
        for kind, drain, gate, source, *_ in flat.switches:
            if gate not in known or known[gate] != (kind == "nfet"):
                continue
            for here, there in ((drain, source), (source, drain)):
                if there in known and here not in fixed:
                    if here in known and known[here] != known[there]:
                        raise ValueError(f"net {here} is driven both high and low")
                    if here not in known:
                        known[here] = known[there]
                        changed = True
    return known


@dataclasses.dataclass(frozen=True)
class Ota:
    gain_db: float
    unity_hz: float

    def __post_init__(self):
        if not (math.isfinite(self.gain_db) and self.gain_db > 0):
            raise ValueError(f"OTA gain {self.gain_db} dB is not above 0 dB")
        if not (math.isfinite(self.unity_hz) and self.unity_hz > 0):
            raise ValueError(f"OTA unity-gain frequency {self.unity_hz} Hz is not above 0")


@dataclasses.dataclass(frozen=True)
class Setting:
    """The corner and the top level's nets: inputs driven, outputs read, the rest AC ground.

    In a flat netlist OTA k sits on the nets ota_nets[k - 1], in the order of OTA_PORTS, and its inner nets begin with
    ota_prefix, k and an underscore.
    """
    corner: kit.Corner
    inputs: tuple = ("inp", "inn")
    outputs: tuple = ("outp", "outn")
    supply: str = "vdd"
    ground: str = "vss"
    code_nets: tuple = ("trim0", "trim1", "trim2", "trim3", "trim4")
    mode_net: str = "mode"
    kit: str = kit.tech.KIT
    ota_prefix: str = "xota"
    ota_nets: tuple = FILTER_OTAS


@functools.cache
def switch_ohms(corner, kind, finger, length, kit_name):
    return switch.measure(corner, finger, kit_name, kind, length)


class Circuit:
    """Nodal equations (G + sC) x = -(Gs + sCs) u of the signal path at one code and mode.

    scales multiplies the value of each resistor or capacitor that it names, for mismatch draws.
    """

    def __init__(self, flat, setting, ota, code, high, scales=None):
        scales = scales or {}
        top_fixed = {setting.supply: True, setting.ground: False, setting.mode_net: bool(high)}
        for bit, net in enumerate(setting.code_nets):
            top_fixed[net] = bool(code >> bit & 1)
        if code >> len(setting.code_nets):
            raise ValueError(f"code {code} needs more than {len(setting.code_nets)} bits")
        known = levels(flat, top_fixed)
        corner = setting.corner

        # signal nets: from the inputs through resistors, on switches and the OTAs, never through a fixed net
        links = {}

        def link(a, b):
            links.setdefault(a, set()).add(b)
            links.setdefault(b, set()).add(a)

        for a, b, *_ in flat.resistors:
            link(a, b)
        undecided = []
        for kind, drain, gate, source, *rest in flat.switches:
            if gate not in known:
                undecided.append((rest[-1], drain, source))
            elif known[gate] == (kind == "nfet"):
                link(drain, source)
        for _, ports in flat.otas:
            signal = [ports[port] for port in ("inp", "inn", "outp", "outn")]
            for net in signal[1:]:
                link(signal[0], net)
        ground = set(known) | {net for net in top_ports(flat, setting) if net not in setting.inputs + setting.outputs}
        reached, frontier = set(setting.inputs), list(setting.inputs)
        while frontier:
            for net in links.get(frontier.pop(), ()):
                if net not in reached and net not in ground:
                    reached.add(net)
                    frontier.append(net)
        for output in setting.outputs:
            if output not in reached:
                raise ValueError(f"output {output} is not on the signal path from {' and '.join(setting.inputs)}")
        for name, drain, source in undecided:
            if drain in reached or source in reached:
                raise ValueError(f"cannot tell whether {name} conducts: its gate is no logic level, and it touches the signal path")

        self.nets = sorted(reached - set(setting.inputs))
        index = {net: position for position, net in enumerate(self.nets)}
        size = len(self.nets) + 3 * len(flat.otas)
        self.g = numpy.zeros((size, size))
        self.c = numpy.zeros((size, size))
        self.gs = numpy.zeros(size)
        self.cs = numpy.zeros(size)
        drive = {setting.inputs[0]: 0.5, setting.inputs[1]: -0.5}

        def stamp(matrix, source, a, b, value):
            for here, there in ((a, b), (b, a)):
                if here not in index:
                    continue
                matrix[index[here], index[here]] += value
                if there in index:
                    matrix[index[here], index[there]] -= value
                elif there in drive:
                    source[index[here]] -= value * drive[there]

        for a, b, value, name in flat.resistors:
            if isinstance(value, tuple):
                _, width, length, count = value
                value = kit.xhigh_ohms(width, length, corner.passives, corner.temp, corner.vdd / 2,
                                       body_temperature=False, kit=setting.kit) / count
            stamp(self.g, self.gs, a, b, SCALE / (value * scales.get(name, 1.0)))
        for a, b, value, name in flat.capacitors:
            if isinstance(value, tuple):
                _, width, length, count = value
                value = kit.mim_farads(width, length, corner.passives, setting.kit) * count
            stamp(self.c, self.cs, a, b, SCALE * value * scales.get(name, 1.0))
        for kind, drain, gate, source, width, fingers, count, length, name in flat.switches:
            if gate in known and known[gate] == (kind == "nfet") and (drain in index or source in index):
                finger = width / fingers
                ohms = switch_ohms(corner, kind, round(finger, 6), length, setting.kit) / (width * count)
                stamp(self.g, self.gs, drain, source, SCALE / ohms)

        # each OTA's input pair loads its summing node with its gates' capacitance to the tail, an AC ground for the
        # differential signal; its gate-drain overlap is left out
        for net, kind, width, length, count, name in flat.gates:
            if net in index:
                farads = kit.gate_farads(kind, width, length, setting.kit) * count * scales.get(name, 1.0)
                self.c[index[net], index[net]] += SCALE * farads

        # each OTA: (1 / A0 + s / wu) x = inp - inn, outp = x / 2 and outn = -x / 2 about vcm
        row = len(self.nets)
        for name, ports in flat.otas:
            inside, plus, minus = row, row + 1, row + 2
            row += 3
            self.g[inside, inside] = 10 ** (-ota.gain_db / 20)
            self.c[inside, inside] = 1 / (2 * math.pi * ota.unity_hz)
            for port, sign in (("inp", -1.0), ("inn", 1.0)):
                net = ports[port]
                if net in index:
                    self.g[inside, index[net]] += sign
                elif net in drive:
                    self.gs[inside] += sign * drive[net]
            for branch, port, half in ((plus, "outp", -0.5), (minus, "outn", 0.5)):
                net = ports[port]
                if net not in index:
                    raise ValueError(f"{name} drives {net}, which is not a free net of the signal path")
                self.g[index[net], branch] += 1.0
                self.g[branch, index[net]] = 1.0
                self.g[branch, inside] = half
        self.outputs = [index[net] for net in setting.outputs]
        self.sparse = scipy.sparse.csc_matrix(self.g), scipy.sparse.csc_matrix(self.c)

    def response(self, frequencies):
        g, c = self.sparse
        result = []
        for frequency in numpy.atleast_1d(frequencies):
            s = 2j * math.pi * frequency
            try:
                solved = scipy.sparse.linalg.splu((g + s * c).tocsc()).solve(-(self.gs + s * self.cs))
            except RuntimeError:
                raise ValueError(f"the nodal equations are singular at {frequency:.6g} Hz") from None
            if not numpy.all(numpy.isfinite(solved)):
                raise ValueError(f"the nodal equations are singular at {frequency:.6g} Hz")
            result.append(solved[self.outputs[0]] - solved[self.outputs[1]])
        return numpy.array(result)

    def decibels(self, frequency):
        return 20 * math.log10(abs(self.response(frequency)[0]))


def top_ports(flat, setting):
    return {"0", setting.supply, setting.ground, setting.mode_net, *setting.code_nets, *setting.inputs, *setting.outputs} | \
        {ports.get("vcm") for _, ports in flat.otas if ports.get("vcm")}


@dataclasses.dataclass(frozen=True)
class Figures:
    corner_hz: float
    peaking_db: float
    attenuation_db: float
    gain_db: float


def figures(circuit, stop):
    """Corner, peaking, attenuation at stop and passband gain as the trim bench takes them."""
    magnitude = numpy.abs(circuit.response(GRID))
    if not numpy.all(magnitude > 0):
        raise ValueError("the transfer function vanishes inside 100 kHz to 20 MHz")
    gain = 20 * numpy.log10(magnitude)
    reference = gain[0]
    level = reference - THREE_DB
    below = numpy.nonzero(gain < level)[0]
    if not len(below) or below[0] == 0:
        raise ValueError("the transfer function has no -3 dB fall inside 100 kHz to 20 MHz")
    low, high = GRID[below[0] - 1], GRID[below[0]]
    corner = scipy.optimize.brentq(lambda f: circuit.decibels(f) - level, low, high, xtol=1e-3)
    return Figures(corner, float(gain.max() - reference), float(reference - circuit.decibels(stop)), float(reference))


def ota_figures(path, corner):
    """Least DC gain and unity-gain frequency of the OTA's rows dc_gain and unity_gain at the corner."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no figures of the OTA")
    found = {"dc_gain": [], "unity_gain": []}
    units = {"dc_gain": ("dB", 1.0), "unity_gain": ("MHz", 1e6)}
    with path.open(newline="") as handle:
        for number_, line in enumerate(csv.DictReader(handle), 2):
            if line.get("row") in found and line.get("where") == corner:
                unit, scale = units[line["row"]]
                if line.get("unit") != unit:
                    raise ValueError(f"{path}:{number_}: {line['row']} is in {line.get('unit')}, not {unit}")
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise ValueError(f"{path}:{number_}: cannot read {line.get('value')!r}") from None
                if not math.isfinite(value):
                    raise ValueError(f"{path}:{number_}: {line['row']} {value} is not finite")
                found[line["row"]].append(value * scale)
    for row, values in found.items():
        if not values:
            raise ValueError(f"{path}: no {row} at {corner}")
    return Ota(min(found["dc_gain"]), min(found["unity_gain"]))


def run_sweep(folder, netlist, corner):
    """The trim sweep at a corner of the signoff run in folder, once its report names the netlist's bytes.

    A netlist inside the folder, as signoff's extraction writes it, belongs to the run without its report naming it.
    """
    folder = pathlib.Path(folder)
    report = folder / "report.json"
    if not report.is_file():
        raise FileNotFoundError(f"{report}: no signoff report")
    try:
        data = json.loads(report.read_text())
        inputs = data["inputs"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise ValueError(f"{report}: cannot read its inputs") from None
    digest = hashlib.sha256(pathlib.Path(netlist).read_bytes()).hexdigest()
    inside = pathlib.Path(netlist).resolve().is_relative_to(folder.resolve())
    if not inside and digest not in inputs.values():
        raise ValueError(f"{report}: the run did not simulate {netlist}, whose sha256 is none of its inputs")
    return trim.read(folder / "spec" / "trim" / corner / "trim.txt")


@dataclasses.dataclass(frozen=True)
class Comparison:
    mode: str
    code: int
    best: bool
    bench: trim.Row
    model: Figures
    target: float

    @property
    def corner_pct(self):
        return 100 * (self.model.corner_hz / self.bench.corner - 1)

    @property
    def peaking_db(self):
        return self.model.peaking_db - self.bench.peaking

    @property
    def gain_db(self):
        return self.model.gain_db - self.bench.gain


@dataclasses.dataclass(frozen=True)
class Bounds:
    corner_pct: float
    peaking_db: float
    gain_db: float

    def misses(self, comparison):
        found = []
        for name, unit in (("corner_pct", "%"), ("peaking_db", "dB"), ("gain_db", "dB")):
            value = getattr(comparison, name)
            if not abs(value) <= getattr(self, name):
                found.append(f"{comparison.mode} code {comparison.code}: {name.split('_')[0]} differs by "
                             f"{value:+.3f} {unit}, beyond {getattr(self, name)} {unit}")
        return found


def compare(flat, setting, ota, rows, targets, high):
    """The best code of each mode and its top code, where every unit of the banks is in, against the transfer function."""
    top = 2 ** len(setting.code_nets) - 1
    result = []
    for mode, target in targets:
        table = {row.code: row for row in rows if row.mode == mode}
        best = trim.pick(rows, mode, target).code
        if top not in table:
            raise ValueError(f"the sweep of mode {mode} has no code {top}")
        for code in sorted({best, top}):
            circuit = Circuit(flat, setting, ota, code, mode in high)
            result.append(Comparison(mode, code, code == best, table[code], figures(circuit, 2 * target), target))
    return result


def worst(comparisons, name):
    """The comparison of the largest distance in one figure, the first on a tie."""
    if not comparisons:
        raise ValueError("nothing was compared")
    return max(comparisons, key=lambda comparison: abs(getattr(comparison, name)))


def table(comparisons):
    lines = ["mode code best | corner bench MHz  model MHz  diff % | peaking bench dB  model dB | gain bench dB  model dB"]
    for item in comparisons:
        lines.append(f"{item.mode:>4} {item.code:>4} {'*' if item.best else ' ':>4} | "
                     f"{item.bench.corner / 1e6:17.4f} {item.model.corner_hz / 1e6:10.4f} {item.corner_pct:+7.3f} | "
                     f"{item.bench.peaking:16.4f} {item.model.peaking_db:9.4f} | "
                     f"{item.bench.gain:13.4f} {item.model.gain_db:9.4f}")
    return "\n".join(lines)


def corner_of(limits, name):
    data = tomllib.loads(pathlib.Path(limits).read_text())
    for corner in kit.corners(data.get("corner", [])):
        if corner.name == name:
            return corner
    raise ValueError(f"{limits} has no corner {name}")


def model_arguments(parser):
    """The netlist, corner and OTA figures that every command on the model reads."""
    parser.add_argument("netlist")
    parser.add_argument("--ota-figures", required=True, help="values.csv of the OTA's signoff run")
    parser.add_argument("--limits", required=True, help="the limits file that holds the corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", default="lpf6")
    parser.add_argument("--ota", default="ota")
    parser.add_argument("--flat", action="store_true",
                        help="read the netlist as signoff's flat extraction of the cell, where the OTA's model takes the "
                             "place of the devices and parasitic capacitors on the inner nets xotaK_* of OTA K")


def model(arguments):
    """Setting, OTA and flattened netlist of model_arguments."""
    netlist = pathlib.Path(arguments.netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist}: no netlist")
    setting = Setting(corner_of(arguments.limits, arguments.corner))
    ota = ota_figures(arguments.ota_figures, arguments.corner)
    library = subcircuits(netlist.read_text())
    if arguments.flat:
        return setting, ota, flatten_extracted(library, arguments.cell, setting)
    return setting, ota, flatten(library, arguments.cell, arguments.ota)


def main():
    parser = argparse.ArgumentParser(prog="python -m longleaf.measure.tf",
                                     description="the filter's corner, peaking and gain from its netlist's R and C values "
                                                 "against the trim bench of the same signoff run")
    model_arguments(parser)
    parser.add_argument("--run", required=True, help="signoff's folder of the filter's run, with report.json")
    parser.add_argument("--target", action="append", required=True, help="mode=hertz, such as 3m=3e6")
    parser.add_argument("--high", action="append", default=[], help="a mode in which the mode net is high")
    parser.add_argument("--corner-bound", type=float, required=True, help="largest corner difference, %%")
    parser.add_argument("--peaking-bound", type=float, required=True, help="largest peaking difference, dB")
    parser.add_argument("--gain-bound", type=float, required=True, help="largest passband gain difference, dB")
    arguments = parser.parse_args()
    try:
        targets = [trim.parse_target(text) for text in arguments.target]
        for mode in arguments.high:
            if mode not in dict(targets):
                raise ValueError(f"mode {mode} given as high has no target")
        bounds = Bounds(arguments.corner_bound, arguments.peaking_bound, arguments.gain_bound)
        if not all(math.isfinite(value) and value > 0 for value in dataclasses.astuple(bounds)):
            raise ValueError("every bound must be above 0")
        setting, ota, flat = model(arguments)
        corner = setting.corner
        rows = run_sweep(arguments.run, arguments.netlist, arguments.corner)
        comparisons = compare(flat, setting, ota, rows, targets, set(arguments.high))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"error: {error}")
    print(f"OTA at {corner.name}: {ota.gain_db:.2f} dB, {ota.unity_hz / 1e6:.2f} MHz")
    print(table(comparisons))
    for name in ("corner_pct", "peaking_db", "gain_db"):
        item = worst(comparisons, name)
        print(f"worst {name.split('_')[0]}: {getattr(item, name):+.4f} at {item.mode} code {item.code}")
    misses = [miss for item in comparisons for miss in bounds.misses(item)]
    for miss in misses:
        print(f"miss: {miss}")
    if misses:
        sys.exit(f"error: the transfer function and the trim bench differ at {corner.name} in {len(misses)} figures")
    print(f"transfer function within bounds at {corner.name}")


if __name__ == "__main__":
    main()
