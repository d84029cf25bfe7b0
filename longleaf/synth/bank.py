import argparse
import bisect
import dataclasses
import math
import sys

from longleaf import tech
from longleaf.cells import capbank
from longleaf.measure import bank as measure
from longleaf.synth import kit

# least side of a stacked unit, cap2m.4 with its via4
STACK_LEAST = 1.2


@dataclasses.dataclass(frozen=True)
class Wiring:
    """Extracted capacitance that a bank adds to its MIM units, fixed across the cap corners.

    fixed is the in-to-out wire at code 0, step the wire added by each code on the line through
    the two end codes, and output the out-to-ground capacitance at code 0, all in farads.
    """
    size: float
    switch_w: float
    fixed: float
    step: float
    output: float


def wiring(sweep, load, size, stack=True, fixed=15, bits=5, passives="typical", kit_name=tech.KIT):
    """Wiring of a built bank from the bank bench's in and out sweeps at one corner.

    The end codes fix the line, so that the bank's span C(top) / C(0) is kept exactly.
    """
    farads = measure.read(sweep, bits)
    unit = kit.unit_farads(size, stack, passives, kit_name)
    top = 2**bits - 1
    slope = (farads[top] - farads[0]) / top
    driven = measure.load(load, bits)
    return farads[0] - fixed * unit, slope - unit, driven - farads[0]


def interpolate(table, size):
    """Wiring at a unit size, linear between the two nearest built banks and beyond the largest.

    Under the smallest built bank the wiring stays at its values, because its strips and switch lines hardly narrow.
    """
    table = sorted(table, key=lambda item: item.size)
    if len(table) < 2:
        raise ValueError("the wiring needs two built banks to interpolate between")
    sizes = [item.size for item in table]
    size_seen = size
    size = max(size, sizes[0])
    index = min(max(bisect.bisect_left(sizes, size), 1), len(table) - 1)
    low, high = table[index - 1], table[index]
    share = (size - low.size) / (high.size - low.size)
    values = {field: getattr(low, field) + share * (getattr(high, field) - getattr(low, field))
              for field in ("switch_w", "fixed", "step", "output")}
    return Wiring(size_seen, **values)


@dataclasses.dataclass(frozen=True)
class Bank:
    size: float
    stack: bool
    wiring: Wiring
    fixed: int = 15
    bits: int = 5

    @property
    def top(self):
        return 2**self.bits - 1

    def farads(self, code, passives, kit_name=tech.KIT):
        """In-to-out capacitance at a code, which may be fractional for the search of a needed code."""
        unit = kit.unit_farads(self.size, self.stack, passives, kit_name)
        return (self.fixed + code) * unit + self.wiring.fixed + code * self.wiring.step

    def code_for(self, farads, passives, kit_name=tech.KIT):
        unit = kit.unit_farads(self.size, self.stack, passives, kit_name)
        return (farads - self.fixed * unit - self.wiring.fixed) / (unit + self.wiring.step)

    def span(self, passives, kit_name=tech.KIT):
        return self.farads(self.top, passives, kit_name) / self.farads(0, passives, kit_name)

    def cell(self, kit_name=tech.KIT):
        """The bank as the layout generator builds it."""
        return capbank.CapBank(self.size, self.bits, self.fixed, self.stack, self.switch_w, kit=kit_name)

    @property
    def switch_w(self):
        return round(self.wiring.switch_w * 100) / 100


def check_span(fixed, bits, span):
    top = 2**bits - 1
    if not 1 <= fixed:
        raise ValueError(f"a fixed part of {fixed} units leaves C(0) at the wiring alone")
    if (fixed + top) / fixed < span:
        raise ValueError(f"a fixed part of {fixed} units gives C({top}) = {(fixed + top) / fixed:.3f} C(0), "
                         f"under the span of {span}")


def size_for(farads, code, wiring_table, fixed=15, bits=5, span=3.0, grid=0.005, kit_name=tech.KIT):
    """The bank whose capacitance at a code is farads at typical passives, on the drawing grid.

    A unit is stacked unless its stacked side would fall under the least stacked side. The bank
    must keep its span at the low cap corner, where the wiring weighs most.
    """
    area, growth = kit.mim("typical", kit_name)
    for stack in (True, False):
        plates = 2 if stack else 1
        side = 1.0
        for _ in range(50):
            wires = interpolate(wiring_table, side)
            unit = (farads - wires.fixed - code * wires.step) / (fixed + code)
            if unit <= 0:
                raise ValueError(f"{farads * 1e15:.1f} fF at code {code} is less than the wiring alone")
            side = math.sqrt(unit / (plates * area)) - growth
        side = round(side / grid) * grid
        if not stack or side >= STACK_LEAST:
            break
    if side < 1.0:
        raise ValueError(f"{farads * 1e15:.1f} fF at code {code} needs a unit of {side:.3f} um, under the least capm side")
    side = round(side, 3)
    bank = Bank(side, stack, interpolate(wiring_table, side), fixed, bits)
    if bank.span("low", kit_name) < span:
        raise ValueError(f"a bank of {side} um units spans {bank.span('low', kit_name):.3f} at low cap, under {span}")
    return bank


def main():
    parser = argparse.ArgumentParser(description="wiring of a built bank from the bank bench's sweeps")
    parser.add_argument("sweep")
    parser.add_argument("load")
    parser.add_argument("--size", type=float, required=True)
    parser.add_argument("--single", action="store_true", help="the bank is not stacked")
    parser.add_argument("--fixed", type=int, default=15)
    parser.add_argument("--passives", default="typical", choices=sorted(kit.PASSIVES), help="cap corner of the sweeps")
    arguments = parser.parse_args()
    try:
        fixed, step, output = wiring(arguments.sweep, arguments.load, arguments.size, not arguments.single,
                                     arguments.fixed, passives=arguments.passives)
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")
    print(f"fixed_ff = {fixed * 1e15:.1f}")
    print(f"step_ff = {step * 1e15:.2f}")
    print(f"output_ff = {output * 1e15:.1f}")


if __name__ == "__main__":
    main()
