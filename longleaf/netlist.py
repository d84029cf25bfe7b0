from longleaf.cells.common import decimal


def header(source):
    return f"* made by longleaf.netlist from {source}\n"


def _fingers(device, prefix, nets):
    """A kit instance for each finger of a device."""
    finger = decimal(device.finger_width / 1000)
    return [f"{prefix}{index} {nets} {device.model} W={finger} L={decimal(device.l)}" for index in range(device.fingers)]


def mos(device):
    lines = [f".subckt {device.name} d g s b", *_fingers(device, "XM", "d g s b"), ".ends"]
    return "\n".join(lines) + "\n"


def _string(array, nodes):
    length = decimal(array.l)
    lines = [f"XR{index} {nodes[index]} {nodes[index + 1]} b {array.model} L={length}" for index in range(array.segments)]
    lines += [f"XD{index} b b b {array.model} L={length}" for index in range(2 * array.dummies)]
    return lines


def resarray(array):
    """A string of segments from p to n, with dummies shorted to the body."""
    nodes = ["p"] + [f"j{index}" for index in range(1, array.segments)] + ["n"]
    lines = [f".subckt {array.name} p n b", *_string(array, nodes), ".ends"]
    return "\n".join(lines) + "\n"


def onehot(resistor):
    """The string from a, and a switch from each used tap to v."""
    string = resistor.string
    nodes = ["a"] + [f"j{index}" for index in range(1, string.segments + 1)]
    lines = [f".subckt {resistor.name} {' '.join(resistor.ports)}", *_string(string, nodes)]
    for tap in sorted(resistor.taps):
        lines += _fingers(resistor.switch, f"XS{tap}_", f"j{tap} g{tap} v b")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def mim(cell):
    return f".subckt {cell.name} top bottom\nXC0 top bottom {cell.model} W={decimal(cell.size)} L={decimal(cell.size)}\n.ends\n"


def ring(ring):
    """A guard ring holds no device, only its one net."""
    return f".subckt {ring.name} {ring.port}\n.ends\n"


def pair(name, ports, shared):
    """Two copies side by side, ports not in shared suffixed 0 and 1."""
    order = [f"{port}{index}" for index in (0, 1) for port in ports if port not in shared]
    order += [port for port in ports if port in shared]
    lines = [f".subckt {name}_pair {' '.join(order)}"]
    for index in (0, 1):
        nets = [port if port in shared else f"{port}{index}" for port in ports]
        lines.append(f"X{index} {' '.join(nets)} {name}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def capbank(bank):
    """Units, dummies shorted to the bottom plate, and each bit's on and off switches."""
    size = f"W={decimal(bank.size)} L={decimal(bank.size)}"
    lines = [f".subckt {bank.name} {' '.join(bank.ports)}"]
    units = [("in", bank.fixed)] + [(f"plate{bit}", 2**bit) for bit in range(bank.bits)] + [("out", bank.dummies())]
    index = 0
    for net, count in units:
        for _ in range(count):
            lines.append(f"XC{index} {net} out {bank.model} {size}")
            if bank.stack:
                lines.append(f"XE{index} out {net} {bank.stacked_model} {size}")
            index += 1
    for bit in range(bank.bits):
        plate = f"plate{bit}"
        lines += _fingers(bank.switch("nfet", bit), f"XN{bit}_", f"{plate} t{bit} in b")
        lines += _fingers(bank.switch("nfet", bit), f"XO{bit}_", f"{plate} tb{bit} out b")
        lines += _fingers(bank.switch("pfet", bit), f"XP{bit}_", f"{plate} t{bit} out vdd")
    lines.append(".ends")
    return "\n".join(lines) + "\n"




def _units(unit, prefix, nets, count):
    """Fingers of count two-finger units."""
    finger = decimal(unit.finger_width / 1000)
    return [f"{prefix}{index} {nets} {unit.model} W={finger} L={decimal(unit.l)}" for index in range(2 * count)]


def _dummies(cell):
    return sum(side is None for sides in cell.rows() for side in sides)


def diffpair(cell):
    """Both sides' fingers on one tail, and every dummy finger tied to the body."""
    units = cell.fingers // 2
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += _units(cell.unit, "XA", "da ga s b", units)
    lines += _units(cell.unit, "XB", "db gb s b", units)
    lines += _units(cell.unit, "XD", "b b b b", _dummies(cell))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def mirror(cell):
    """The diode-connected input, each output on the same gate, and the dummies tied to the body."""
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += _units(cell.unit, "XI", "in in s b", cell.ratios[0])
    for index, (name, ratio) in enumerate(zip(cell.outputs, cell.ratios[1:]), start=1):
        lines += _units(cell.unit, f"XO{index}_", f"{name} in s b", ratio)
    lines += _units(cell.unit, "XD", "b b b b", 2 * cell.dummies)
    lines.append(".ends")
    return "\n".join(lines) + "\n"
