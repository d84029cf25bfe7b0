import argparse
import dataclasses
import os
import pathlib
import sys

from longleaf import build
from longleaf.views import symbol

NAME = "lpf6"
INPUTS = ("inp", "inn")
OUTPUTS = ("outp", "outn")
BITS = 5
PORTS = (*INPUTS, *OUTPUTS, "vcm", "iref", *(f"trim{bit}" for bit in range(BITS)), "mode", "vdd", "vss")
DIRECTIONS = {**{port: "opin" for port in OUTPUTS}, "vdd": "iopin", "vss": "iopin"}
KIT_SYMBOLS = "sky130_fd_pr"
OTA_SYMBOL = "ota.sym"
# room for one instance and its labels on the sheet
COLUMN = 500
ROW = 300
# the OTA of the last integrator drives the filter's outputs
HALVES = ("p", "n")


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    symbol: str
    nets: dict
    attributes: str = ""


def _cells(path):
    return {section: [item for kind, item in build.read(path) if kind == section] for section in ("onehot", "capbank", "mirror", "mos")}


def parts(filter_path, top_path):
    """The filter's one-hot resistor and banks, and its bias mirrors and driver devices."""
    filter_cells = _cells(filter_path)
    top = _cells(top_path)
    (resistor,) = filter_cells["onehot"]
    mirrors = {item.kind: item for item in top["mirror"]}
    devices = {item.kind: item for item in top["mos"]}
    for kind in ("nfet", "pfet"):
        if kind not in mirrors or kind not in devices:
            raise ValueError(f"{top_path}: the top level needs one {kind} mirror and one {kind} device")
    if len(mirrors["nfet"].outputs) < 1 or len(mirrors["pfet"].outputs) != 1:
        raise ValueError(f"{top_path}: the pfet mirror copies one current, the nfet mirror at least one")
    return resistor, mirrors, devices


def _source(name, half):
    """Net of a leg's source in one half: the filter input or an OTA's output, crossed from the other half."""
    words = name.split()
    crossed = len(words) == 2 and words[1] == "crossed"
    if not 1 <= len(words) <= 2 or (len(words) == 2 and not crossed):
        raise ValueError(f"leg source {name!r} is neither SOURCE nor SOURCE crossed")
    side = HALVES[(HALVES.index(half) + crossed) % 2]
    if words[0] == "in":
        return f"in{side}"
    if not words[0].startswith("ota") or not words[0][3:].isdigit():
        raise ValueError(f"leg source {name!r} names neither in nor an OTA")
    return f"o{side}{int(words[0][3:])}"


def output(half, k, order):
    return f"out{half}" if k == order else f"o{half}{k}"


def instances(filter_data, resistor, mirrors, devices):
    """Every instance of the filter with the net on each of its pins."""
    order = filter_data["order"]
    modes = filter_data["mode"]
    if len(modes) != 2:
        raise ValueError(f"the mode pin selects one of two modes, not {len(modes)}")
    gates = {f"g{modes[0]['segments']}": "modeb", f"g{modes[1]['segments']}": "mode"}
    if set(gates) != {f"g{tap}" for tap in resistor.taps}:
        raise ValueError(f"the modes close taps {sorted(gates)}, but the resistor has taps {list(resistor.taps)}")
    nfet_mirror, pfet_mirror = mirrors["nfet"], mirrors["pfet"]
    if len(nfet_mirror.outputs) != order:
        raise ValueError(f"the nfet mirror has {len(nfet_mirror.outputs)} copies for {order} OTAs")
    found = []

    # integrators, each an OTA, a bank on each side and its legs
    for entry in filter_data["integrator"]:
        k = entry["index"]
        summing = {"p": f"sp{k}", "n": f"sn{k}"}
        found.append(Instance(f"Xota{k}", OTA_SYMBOL, {
            "inp": summing["n"], "inn": summing["p"], "outp": output("p", k, order), "outn": output("n", k, order),
            "vcm": "vcm", "bias": f"bias{k}", "vdd": "vdd", "vss": "vss"}))
        for half in HALVES:
            bank = {"in": summing[half], "out": output(half, k, order), "vdd": "vdd", "b": "vss"}
            bank |= {f"t{bit}": f"trim{bit}" for bit in range(BITS)} | {f"tb{bit}": f"trimb{bit}" for bit in range(BITS)}
            found.append(Instance(f"Xbank{half}{k}", entry["bank"], bank))
            number = 0
            for source, count in zip(entry["inputs"], entry["unit_legs"]):
                if count != int(count) or count < 1:
                    raise ValueError(f"integrator {k}: {count} unit legs is no whole count")
                net = _source(source, half)
                if net.startswith("o"):
                    side, index = net[1], int(net[2:])
                    net = output(side, index, order)
                for _ in range(int(count)):
                    number += 1
                    found.append(Instance(f"Xleg{half}{k}_{number}", resistor.name,
                                          {"a": net, "v": summing[half], **gates, "b": "vss"}))

    # bias, iref's diode and a copy into each OTA's own pfet mirror
    found.append(Instance("Xbias", nfet_mirror.name, {"in": "iref", **{f"o{k}": f"copy{k}" for k in range(1, order + 1)},
                                                       "s": "vss", "b": "vss"}))
    for k in range(1, order + 1):
        found.append(Instance(f"Xcopy{k}", pfet_mirror.name, {"in": f"copy{k}", "o1": f"bias{k}", "s": "vdd", "b": "vdd"}))

    # drivers, the trim bits' complements and the mode's
    for source, complement in [*((f"trim{bit}", f"trimb{bit}") for bit in range(BITS)), ("mode", "modeb")]:
        for kind, rail in (("pfet", "vdd"), ("nfet", "vss")):
            device = devices[kind]
            attributes = (f"L={device.l:g}\nW={device.w:g}\nnf={device.nf}\nmult=1\nmodel={kind}_g5v0d10v5\n"
                          "spiceprefix=X")
            found.append(Instance(f"M{kind[0].upper()}{source}", f"{KIT_SYMBOLS}/{kind}_g5v0d10v5.sym",
                                  {"D": complement, "G": source, "S": rail, "B": rail}, attributes))
    return found


def pin_table(used, symbols, kit_root):
    """Pin centres of every symbol that the instances use."""
    table = {}
    for item in used:
        if item.symbol in table:
            continue
        if item.symbol in symbols:
            table[item.symbol] = symbol.pins(symbols[item.symbol])
        elif item.symbol.startswith(KIT_SYMBOLS):
            table[item.symbol] = symbol.read_pins(kit_root / item.symbol)
        else:
            table[item.symbol] = symbol.read_pins(pathlib.Path(__file__).resolve().parents[2] / "xschem" / item.symbol)
    return table


def schematic(used, pins, source):
    """The xschem sheet: every instance on a grid, a net label on each pin, and the ports in order."""
    lines = [f"v {{{symbol.VERSION} made by longleaf.blocks.lpf6 from {source}}}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    label = 0
    for port_index, port in enumerate(PORTS):
        kind = DIRECTIONS.get(port, "ipin")
        lines.append(f"C {{devices/{kind}.sym}} -400 {port_index * 40} 0 0 {{name=p{port_index + 1} lab={port}}}")
    per_row = 8
    for index, item in enumerate(used):
        x, y = (index % per_row) * COLUMN, (index // per_row) * ROW
        name = item.symbol if item.symbol.startswith(KIT_SYMBOLS) or item.symbol == OTA_SYMBOL else f"{item.symbol}.sym"
        attributes = f"name={item.name}" + (f"\n{item.attributes}" if item.attributes else "")
        lines.append(f"C {{{name}}} {x} {y} 0 0 {{{attributes}}}")
        table = pins[item.symbol]
        if set(table) != set(item.nets):
            raise ValueError(f"{item.name}: pins {sorted(table)} and nets {sorted(item.nets)} differ")
        for pin, net in item.nets.items():
            label += 1
            px, py = table[pin]
            lines.append(f"C {{devices/lab_pin.sym}} {x + px:g} {y + py:g} 0 0 {{name=l{label} lab={net}}}")
    return "\n".join(lines) + "\n"


def placed(filter_path, top_path):
    """The filter's instances, and the ports of each primitive that they place."""
    resistor, mirrors, devices = parts(filter_path, top_path)
    used = instances(build.load(filter_path), resistor, mirrors, devices)
    cells = {item.name: item for _, item in build.read(filter_path) + build.read(top_path)}
    return used, {name: cells[name].ports for name in sorted({item.symbol for item in used if item.symbol in cells})}


def write(filter_path, top_path, out, kit_root):
    """The schematic and the symbols of the primitives that it places."""
    used, symbols = placed(filter_path, top_path)
    source = f"{filter_path} and {top_path}"
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{NAME}.sch").write_text(schematic(used, pin_table(used, symbols, kit_root), source))
    for name, ports in symbols.items():
        (out / f"{name}.sym").write_text(symbol.symbol(name, ports, source))
    return sorted(symbols)


def main():
    parser = argparse.ArgumentParser(prog="python -m longleaf.blocks.lpf6", description="write the filter's schematic")
    parser.add_argument("filter", help="the synthesis's parameter file")
    parser.add_argument("top", help="the bias mirrors and driver devices")
    parser.add_argument("--out", default="xschem", help="the folder of the schematic and its symbols")
    parser.add_argument("--cells", action="store_true", help="print the primitives that the schematic places, and write nothing")
    arguments = parser.parse_args()
    kit_root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem"
    try:
        if arguments.cells:
            print("\n".join(placed(arguments.filter, arguments.top)[1]))
        else:
            write(arguments.filter, arguments.top, arguments.out, kit_root)
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
