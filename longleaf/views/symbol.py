import math
import pathlib
import re

VERSION = "xschem version=3.4.5 file_version=1.2"
PITCH = 20
HALF_WIDTH = 60
PIN = 20


def pins(ports):
    """Pin centres of a box symbol: the first half of the ports down the left side, the rest down the right."""
    left = math.ceil(len(ports) / 2)
    found = {}
    for index, port in enumerate(ports):
        side, row = (-1, index) if index < left else (1, index - left)
        found[port] = (side * (HALF_WIDTH + PIN), PITCH * (row + 1) - PITCH * (left + 1) / 2)
    return found


def symbol(cell, ports, source):
    """A primitive symbol that writes one subcircuit instance of cell, with the pins of ports in order."""
    centres = pins(ports)
    top = min(y for _, y in centres.values()) - PITCH
    bottom = max(y for _, y in centres.values()) + PITCH
    lines = [f"v {{{VERSION} made by longleaf.views.symbol from {source}}}", "G {}",
             f'K {{type=primitive\nformat="@name @pinlist {cell}"\ntemplate="name=X1"\n}}', "V {}", "S {}", "E {}",
             f"L 4 -{HALF_WIDTH} {top:g} {HALF_WIDTH} {top:g} {{}}", f"L 4 {HALF_WIDTH} {top:g} {HALF_WIDTH} {bottom:g} {{}}",
             f"L 4 {HALF_WIDTH} {bottom:g} -{HALF_WIDTH} {bottom:g} {{}}", f"L 4 -{HALF_WIDTH} {bottom:g} -{HALF_WIDTH} {top:g} {{}}"]
    for port, (x, y) in centres.items():
        inner = HALF_WIDTH if x > 0 else -HALF_WIDTH
        lines.append(f"L 4 {x:g} {y:g} {inner} {y:g} {{}}")
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={port} dir=inout}}")
        anchor = inner + (-4 if x > 0 else 4)
        flip = 1 if x > 0 else 0
        lines.append(f"T {{{port}}} {anchor} {y - 4:g} 0 {flip} 0.15 0.15 {{}}")
    lines.append(f"T {{@name}} -{HALF_WIDTH} {top - 20:g} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{{cell}}} -{HALF_WIDTH} {bottom + 5:g} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def read_pins(path):
    """Pin centres by name from an xschem symbol file's pin boxes."""
    found = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*?name=(\w+)", pathlib.Path(path).read_text(), re.M):
        x0, y0, x1, y1 = (float(value) for value in match.groups()[:4])
        found.setdefault(match[5], ((x0 + x1) / 2, (y0 + y1) / 2))
    if not found:
        raise ValueError(f"{path}: no pins")
    return found
