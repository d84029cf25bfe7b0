import argparse
import pathlib
import sys

import klayout.db as db

from longleaf import draw, tech

CONDUCTORS = ("nwell", "tap", "licon", "li", "mcon", "met1")
JOINS = (("nwell", "tap"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"))


def nets(path):
    """Each connected piece of a layout as (labels on it, whether it holds tap)."""
    layout, top = draw.read_gds(path)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {name: extractor.make_layer(layout.layer(*tech.LAYERS[name]), name) for name in CONDUCTORS}
    labels = extractor.make_text_layer(layout.layer(*tech.LAYERS["met1_label"]), "met1_label")
    for name in CONDUCTORS:
        extractor.connect(regions[name])
    for lower, upper in JOINS:
        extractor.connect(regions[lower], regions[upper])
    extractor.connect(regions["met1"], labels)
    extractor.extract_netlist()
    netlist = extractor.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(top.name)
    found = []
    if circuit is None:
        return found
    for net in circuit.each_net():
        names = [text.string for text in extractor.shapes_of_net(net, labels, True).each()]
        taps = not extractor.shapes_of_net(net, regions["tap"], True).is_empty()
        metal = any(not extractor.shapes_of_net(net, regions[name], True).is_empty() for name in CONDUCTORS)
        if metal or names:
            found.append((sorted(names), taps))
    return found


def judge(path, port="b"):
    """Faults of a guard ring: every piece is tap-bearing and labelled with the one port."""
    pieces = nets(path)
    faults = []
    if not pieces:
        faults.append("no conducting shape")
    for names, taps in pieces:
        if not names:
            faults.append("a piece carries no label")
        elif set(names) != {port}:
            faults.append(f"a piece is labelled {', '.join(names)}, not only {port}")
        if not taps:
            faults.append(f"a piece labelled {', '.join(names) or 'nothing'} ties to no tap")
    return faults


def main():
    parser = argparse.ArgumentParser(description="check that each guard ring is one labelled net on its taps")
    parser.add_argument("layouts", nargs="+")
    arguments = parser.parse_args()
    failed = 0
    for path in arguments.layouts:
        try:
            faults = judge(path)
        except (OSError, ValueError) as error:
            faults = [str(error)]
        name = pathlib.Path(path).stem
        if faults:
            failed += 1
            print(f"FAIL {name}: {'; '.join(faults)}")
        else:
            print(f"PASS {name}: each piece is the port b and holds tap")
    print(f"{len(arguments.layouts) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
