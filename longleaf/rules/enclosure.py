import argparse
import sys
import typing

import klayout.db as db

from longleaf import draw, tech
from longleaf.tech import rule

SHOWN = 3


class Rule(typing.NamedTuple):
    name: str
    message: str
    outer: str
    distance: int
    inner: typing.Callable


# every device here is a thick-oxide one, so diff or tap off hvi is a fault too
DIFFTAP = Rule("diff/tap.22", "min. enclosure of diff and tap by hvi: 0.18 um", "hvi", rule("difftap.22"),
               lambda regions: regions["diff"] + regions["tap"])
# the kit's deck codes this rule on diffusion inside n-well, which no hvntm covers
HVNTM = Rule("hvntm.3", "min. enclosure of 5 V n diffusion by hvntm: 0.185 um", "hvntm", rule("hvntm.3"),
             lambda regions: (regions["diff"] & regions["hvi"]) - regions["nwell"])
RULES = (DIFFTAP, HVNTM)
LAYERS = ("diff", "tap", "hvi", "hvntm", "nwell")


def judge(regions, check, dbu):
    """Whether the layout holds shapes that the rule judges, and each place in um where they are enclosed too little.

    Shapes off the enclosing layer, in whole or in part, are places too.
    """
    outer = regions[check.outer]
    marked = check.inner(regions).merged()
    places = [pair.bbox().center()
              for pair in outer.enclosing_check(marked, check.distance, False, db.Metrics.Euclidian).each()]
    places += [polygon.bbox().center() for polygon in (marked - outer).each()]
    return not marked.is_empty(), sorted({(point.x * dbu, point.y * dbu) for point in places})


def faults(path):
    """The top cell's name and, for each rule by name, what judge() finds."""
    layout, top = draw.read_gds(path)
    if abs(layout.dbu - tech.DBU) > 1e-12:
        raise ValueError(f"{path}: database unit {layout.dbu} um, expected {tech.DBU}")
    regions = {name: draw.region(top, name) for name in LAYERS}
    return top.name, {check.name: judge(regions, check, layout.dbu) for check in RULES}


def verdict(name, check, holds, places):
    if not holds:
        return f"NONE {name}: {check.name}: nothing to judge"
    if not places:
        return f"PASS {name}: {check.name}"
    shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places[:SHOWN])
    more = f" and {len(places) - SHOWN} more" if len(places) > SHOWN else ""
    return f"FAIL {name}: {check.name}: {len(places)} of '{check.message}' at {shown}{more}"


def main():
    names = " and ".join(check.name for check in RULES)
    parser = argparse.ArgumentParser(description=f"check of {names}, the enclosures of diffusion by hvi and hvntm")
    parser.add_argument("layouts", nargs="+")
    arguments = parser.parse_args()
    failed = 0
    for path in arguments.layouts:
        try:
            name, found = faults(path)
        except (OSError, ValueError) as error:
            failed += 1
            print(f"ERROR {error}")
            continue
        for check in RULES:
            print(verdict(name, check, *found[check.name]))
        failed += any(places for _, places in found.values())
    print(f"{len(arguments.layouts) - failed} passed or had nothing to judge, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
