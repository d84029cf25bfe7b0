import argparse
import dataclasses
import json
import math
import pathlib
import sys
import tomllib

from longleaf.cells import capbank
from longleaf.synth import bank, kit

FIGURES = ("fixed_ff", "step_ff", "output_ff")


@dataclasses.dataclass(frozen=True)
class Entry:
    cell: str
    size: float
    committed: dict


@dataclasses.dataclass(frozen=True)
class Figure:
    cell: str
    instance: str
    figure: str
    committed: float
    measured: float

    @property
    def difference(self):
        return self.measured - self.committed

    def line(self):
        return (f"{self.cell} ({self.instance}) {self.figure}: committed {self.committed:g}, "
                f"measured {self.measured:.3f}, difference {self.difference:+.3f} fF")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where} = {value!r} is not a finite number")
    return float(value)


def _whole(value, where):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{where} = {value!r} is not a whole number")
    return value


def prototype(path):
    """The trim's bits and fixed units, and each [[bank]] entry with its cell's name and committed figures."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    trim = data.get("trim")
    if not isinstance(trim, dict):
        raise ValueError(f"{path}: no [trim] table")
    for key in ("bits", "fixed"):
        if key not in trim:
            raise ValueError(f"{path}: [trim] has no {key}")
    bits = _whole(trim["bits"], f"{path}: [trim] bits")
    fixed = _whole(trim["fixed"], f"{path}: [trim] fixed")
    table = data.get("bank")
    if not isinstance(table, list) or not table:
        raise ValueError(f"{path}: no [[bank]] entry")
    entries = []
    for number, item in enumerate(table, 1):
        where = f"{path}: [[bank]] {number}"
        if not isinstance(item, dict):
            raise ValueError(f"{where} is not a table")
        for key in ("size", "switch_w", *FIGURES):
            if key not in item:
                raise ValueError(f"{where} has no {key}")
        size = _number(item["size"], f"{where} size")
        switch_w = _number(item["switch_w"], f"{where} switch_w")
        committed = {figure: _number(item[figure], f"{where} {figure}") for figure in FIGURES}
        # the prototype's banks are stacked, as the library builds them
        try:
            cell = capbank.CapBank(size, bits, fixed, stack=True, switch_w=switch_w).name
        except ValueError as error:
            raise ValueError(f"{where}: {error}") from None
        entries.append(Entry(cell, size, committed))
    return bits, fixed, entries


def instances(path):
    """Cell to instance name, without its X, of the deck's top-level subcircuit instances."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    # skip the title, which spice never reads as a card
    lines = []
    for line in text.splitlines()[1:]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    depth = 0
    control = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        card = words[0].lower()
        if card == ".control":
            control = True
        elif card == ".endc":
            control = False
        elif card == ".subckt":
            depth += 1
        elif card == ".ends":
            depth -= 1
        elif card.startswith("x") and not control and depth == 0:
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise ValueError(f"{path}: instance {words[0]} names no cell")
            cell = nodes[-1].lower()
            if cell in found:
                raise ValueError(f"{path}: cell {cell} has two instances, {found[cell]} and {words[0]}")
            found[cell] = words[0]
    # the bench names its sweeps by the instance without its X
    return {cell: word[1:] for cell, word in found.items()}


def check_report(folder):
    report = pathlib.Path(folder) / "report.json"
    if not report.is_file():
        raise FileNotFoundError(f"{report}: no signoff report")
    try:
        checks = json.loads(report.read_text())["checks"]
        status = checks["spec"]["status"] if "spec" in checks else None
    except (OSError, json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError):
        raise ValueError(f"{report}: cannot read its checks") from None
    if status is None:
        raise ValueError(f"{report}: the run has no spec check")
    if status != "pass":
        raise ValueError(f"{report}: the spec check is {status!r}, not 'pass'")


def compare(prototype_path, folder, deck, corner="tt", passives=None):
    """Committed and measured wiring of every [[bank]] entry, from the bank bench's sweeps at a corner of the run."""
    if passives is None:
        if corner != "tt":
            raise ValueError(f"give the cap corner of the sweeps at {corner} (--passives)")
        passives = "typical"
    if passives not in kit.PASSIVES:
        raise ValueError(f"passives {passives!r} are none of {sorted(kit.PASSIVES)}")
    bits, fixed, entries = prototype(prototype_path)
    cells = instances(deck)
    check_report(folder)
    sweeps = pathlib.Path(folder) / "spec" / "bank" / corner
    found = []
    for entry in entries:
        if entry.cell not in cells:
            raise ValueError(f"{deck}: no instance of {entry.cell}, the bank of size {entry.size:g} in {prototype_path}")
        name = cells[entry.cell]
        farads = bank.wiring(sweeps / f"bank_{name}.txt", sweeps / f"load_{name}.txt", entry.size, True, fixed, bits,
                             passives)
        for figure, value in zip(FIGURES, farads):
            found.append(Figure(entry.cell, name, figure, entry.committed[figure], value * 1e15))
    return found


def main():
    parser = argparse.ArgumentParser(prog="python -m longleaf.synth.wiring",
                                     description="the prototype's bank wiring against the bank bench's sweeps "
                                                 "of a signoff run")
    parser.add_argument("prototype")
    parser.add_argument("--run", required=True, help="signoff's folder of the primitives' run, with report.json")
    parser.add_argument("--deck", required=True, help="the bank bench, whose instances name the sweeps")
    parser.add_argument("--bound-ff", type=float, required=True, help="largest difference of a figure, fF")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--passives", choices=sorted(kit.PASSIVES), help="cap corner of the sweeps, typical at tt")
    arguments = parser.parse_args()
    bound = arguments.bound_ff
    try:
        if not (math.isfinite(bound) and bound > 0):
            raise ValueError(f"the bound of {bound} fF is not above 0")
        found = compare(arguments.prototype, arguments.run, arguments.deck, arguments.corner, arguments.passives)
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")
    for item in found:
        print(item.line())
    largest = max(found, key=lambda item: abs(item.difference))
    print(f"largest difference: {largest.difference:+.3f} fF, {largest.figure} of {largest.cell} ({largest.instance})")
    misses = [item for item in found if abs(item.difference) > bound]
    if misses:
        sys.exit(f"error: {len(misses)} wiring figures differ from the bank bench at {arguments.corner} "
                 f"by more than {bound:g} fF")


if __name__ == "__main__":
    main()
