import argparse
import sys

import klayout.db as db

from longleaf import draw, tech
from longleaf.tech import rule

RULE = "diff/tap.22"
MESSAGE = "min. enclosure of diff and tap by hvi: 0.18 um"
ENCLOSURE = rule("difftap.22")
SHOWN = 3


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def faults(path):
    """The top cell's name, whether it holds diff or tap, and each place in um where hvi encloses them by too little.

    Every device here is a thick-oxide one, so diff or tap off hvi, in whole or in part, is a fault too.
    """
    layout, top = draw.read_gds(path)
    if abs(layout.dbu - tech.DBU) > 1e-12:
        raise ValueError(f"{path}: database unit {layout.dbu} um, expected {tech.DBU}")
    hvi = region(layout, top, "hvi")
    marked = (region(layout, top, "diff") + region(layout, top, "tap")).merged()
    places = []
    for pair in hvi.enclosing_check(marked, ENCLOSURE, False, db.Metrics.Euclidian).each():
        places.append(pair.bbox().center())
    for polygon in (marked - hvi).each():
        places.append(polygon.bbox().center())
    places = sorted({(point.x * layout.dbu, point.y * layout.dbu) for point in places})
    return top.name, not marked.is_empty(), places


def verdict(name, holds, places):
    if not holds:
        return f"NONE {name}: no diff or tap to judge"
    if not places:
        return f"PASS {name}: {RULE}"
    shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places[:SHOWN])
    more = f" and {len(places) - SHOWN} more" if len(places) > SHOWN else ""
    return f"FAIL {name}: {RULE}: {len(places)} of '{MESSAGE}' at {shown}{more}"


def main():
    parser = argparse.ArgumentParser(description=f"check of {RULE}, the enclosure of diff and tap by hvi")
    parser.add_argument("layouts", nargs="+")
    arguments = parser.parse_args()
    failed = 0
    for path in arguments.layouts:
        try:
            name, holds, places = faults(path)
        except (OSError, ValueError) as error:
            failed += 1
            print(f"ERROR {error}")
            continue
        print(verdict(name, holds, places))
        failed += bool(places)
    print(f"{len(arguments.layouts) - failed} passed or had nothing to judge, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
