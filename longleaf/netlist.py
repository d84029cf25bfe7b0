from longleaf.cells.common import decimal


def header(source):
    return f"* made by longleaf.netlist from {source}\n"


def mos(device):
    """The subcircuit of a device, a kit instance for each finger."""
    finger = decimal(device.finger_width / 1000)
    lines = [f".subckt {device.name} d g s b"]
    for index in range(device.fingers):
        lines.append(f"XM{index} d g s b {device.model} W={finger} L={decimal(device.l)}")
    lines.append(".ends")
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
    switch = resistor.switch
    nodes = ["a"] + [f"j{index}" for index in range(1, string.segments + 1)]
    finger = decimal(switch.finger_width / 1000)
    lines = [f".subckt {resistor.name} {' '.join(resistor.ports)}", *_string(string, nodes)]
    for tap in sorted(resistor.taps):
        for index in range(switch.fingers):
            lines.append(f"XS{tap}_{index} j{tap} g{tap} v b {switch.model} W={finger} L={decimal(switch.l)}")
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
