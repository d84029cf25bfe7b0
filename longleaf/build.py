import argparse
import dataclasses
import pathlib
import sys
import tomllib

from longleaf import draw, netlist, report
from longleaf.cells import capbank, common, mirror, mos, onehot, pair, resarray, ring

GENERATORS = {
    "mos": (mos.Mos, mos.draw, netlist.mos),
    "ring": (ring.Ring, ring.draw, netlist.ring),
    "resarray": (resarray.ResArray, resarray.draw, netlist.resarray),
    "onehot": (onehot.OneHot, onehot.draw, netlist.onehot),
    "mim": (capbank.MimUnit, capbank.draw, netlist.mim),
    "capbank": (capbank.CapBank, capbank.draw_bank, netlist.capbank),
    "pair": (pair.Pair, pair.draw, netlist.diffpair),
    "mirror": (mirror.Mirror, mirror.draw, netlist.mirror),
}
SHARED = ("b",)


def load(path):
    """A parameter file's tables; a missing or garbled file is refused with its name."""
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None


def read(path):
    """Every cell that a parameter file lists, checked before anything is drawn."""
    data = load(path)
    if "integrator" in data:
        return filter_cells(path, data)
    unknown = sorted(set(data) - set(GENERATORS))
    if unknown:
        raise ValueError(f"{path}: unknown sections {unknown}")
    cells = []
    for section, entries in data.items():
        kind = GENERATORS[section][0]
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise ValueError(f"{path}: {section} is not a list of [[{section}]] entries")
        for entry in entries:
            try:
                _check_keys(kind, entry)
                cells.append((section, kind(**entry)))
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}: {section} entry {entry}: {error}") from None
    names = [item.name for _, item in cells]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a cell is listed twice")
    return cells


def filter_cells(path, data):
    """The one-hot resistor and the banks of a filter's synthesis file, each once."""
    cells = {}
    try:
        resistor = data["resistor"]
        item = onehot.OneHot(resistor["w"], resistor["l"], resistor["segments"], tuple(resistor["taps"]),
                             resistor["switch_w"], resistor["switch_nf"])
        cells[item.name] = ("onehot", item)
        for entry in data["integrator"]:
            item = capbank.CapBank(entry["size"], entry["bits"], entry["fixed"], entry["stack"], entry["switch_w"])
            if item.name != entry["bank"]:
                raise ValueError(f"integrator {entry['index']} names bank {entry['bank']}, but its sizes make {item.name}")
            cells[item.name] = ("capbank", item)
    except KeyError as error:
        raise ValueError(f"{path}: no {error.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    return list(cells.values())


def _check_keys(kind, entry):
    fields = dataclasses.fields(kind)
    unknown = sorted(set(entry) - {field.name for field in fields})
    missing = [field.name for field in fields if field.name not in entry
               and field.default is dataclasses.MISSING and field.default_factory is dataclasses.MISSING]
    for problem, names in (("unknown", unknown), ("missing", missing)):
        if names:
            plural = "s" if len(names) > 1 else ""
            raise ValueError(f"{problem} key{plural} " + ", ".join(repr(name) for name in names))


def build(path, out):
    out = pathlib.Path(out)
    cells = read(path)
    for folder in ("gds", "spice", "reports"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    names = []
    for section, item in cells:
        _, generator, spice = GENERATORS[section]
        layout = draw.new_layout()
        cell = generator(layout, item)
        _write(out, cell, netlist.header(path) + spice(item), path)
        doubled = common.pair(layout, cell, common.ports(cell), SHARED)
        text = netlist.header(path) + spice(item) + netlist.pair(item.name, item.ports, SHARED)
        _write(out, doubled, text, path)
        names += [cell.name, doubled.name]
    return names


def _write(out, cell, text, source):
    draw.write_gds(cell.layout(), out / "gds" / f"{cell.name}.gds")
    (out / "spice" / f"{cell.name}.spice").write_text(text)
    (out / "reports" / f"{cell.name}.toml").write_text(report.header(source) + report.report(cell))


def main():
    parser = argparse.ArgumentParser(description="build the GDS, netlist and size report of every listed cell")
    parser.add_argument("params", nargs="+")
    parser.add_argument("--out", default="build")
    arguments = parser.parse_args()
    for path in arguments.params:
        try:
            names = build(path, arguments.out)
        except ValueError as error:
            sys.exit(f"error: {error}")
        print("\n".join(names))


if __name__ == "__main__":
    main()
