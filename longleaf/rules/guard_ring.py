import argparse
import collections
import dataclasses
import itertools
import sys

import klayout.db as db

from longleaf import draw, tech

MESSAGE = "no guard ring around the input pair"
BODY = {"nfet": "p-tap", "pfet": "n-tap"}
METALS = ("li", "met1", "met2", "met3", "met4", "met5")
CUTS = (("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"), ("met2", "via2"),
        ("via2", "met3"))


@dataclasses.dataclass
class Side:
    """The fingers of one device, alike in kind, gate and source and drain nets."""

    kind: str
    gate: int
    label: str
    ends: frozenset
    width: float
    length: float
    shapes: db.Region


@dataclasses.dataclass
class Layers:
    sides: list
    taps: dict
    tapped: set


def extract(layout, top):
    """Devices grouped into sides, the tap of each type and the nets that hold tap."""
    top.flatten(True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: extractor.make_layer(layout.layer(*tech.LAYERS[name]), name)
             for name in ("nwell", "diff", "tap", "poly", "poly_res", "nsdm", "psdm", "licon", "mcon", "capm",
                          "capm2", "via1", "via2", "via3", "via4", *METALS)}

    def derived(region, name):
        extractor.register(region, name)
        return region

    # conductors, with resistor bodies cut from poly and capacitor plates kept apart by their own vias
    poly = derived(drawn["poly"] - drawn["poly_res"], "poly_conductor")
    diffusion = {"nfet": derived((drawn["diff"] & drawn["nsdm"]) - drawn["nwell"], "ndiff"),
                 "pfet": derived(drawn["diff"] & drawn["psdm"] & drawn["nwell"], "pdiff")}
    taps = {"p-tap": derived((drawn["tap"] & drawn["psdm"]) - drawn["nwell"], "ptap"),
            "n-tap": derived(drawn["tap"] & drawn["nsdm"] & drawn["nwell"], "ntap")}
    via3 = derived(drawn["via3"] - drawn["capm"], "via3_metal")
    via3_plate = derived(drawn["via3"] & drawn["capm"], "via3_plate")
    via4 = derived(drawn["via4"] - drawn["capm2"], "via4_metal")
    via4_plate = derived(drawn["via4"] & drawn["capm2"], "via4_plate")

    # devices
    ends = {}
    for kind, region in diffusion.items():
        gate = derived(region & poly, f"gate_{kind}")
        ends[kind] = derived(region - poly, f"ends_{kind}")
        extractor.extract_devices(db.DeviceExtractorMOS3Transistor(kind), {"SD": ends[kind], "G": gate, "P": poly})

    # connections
    conductors = [poly, *ends.values(), *taps.values(), via3, via3_plate, via4, via4_plate,
                  drawn["capm"], drawn["capm2"], drawn["licon"], drawn["mcon"], drawn["via1"], drawn["via2"]]
    conductors += [drawn[name] for name in METALS]
    for region in conductors:
        extractor.connect(region)
    for region in (poly, *ends.values(), *taps.values()):
        extractor.connect(region, drawn["licon"])
    for lower, upper in CUTS:
        extractor.connect(drawn[lower], drawn[upper])
    for lower, cut, upper in ((drawn["met3"], via3, drawn["met4"]), (drawn["capm"], via3_plate, drawn["met4"]),
                              (drawn["met4"], via4, drawn["met5"]), (drawn["capm2"], via4_plate, drawn["met5"])):
        extractor.connect(lower, cut)
        extractor.connect(cut, upper)
    for metal in METALS:
        for purpose in ("label", "pin"):
            name = f"{metal}_{purpose}"
            if name in tech.LAYERS:
                extractor.connect(drawn[metal], extractor.make_text_layer(layout.layer(*tech.LAYERS[name]), name))
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(top.name)
    tapped = set()
    sides = {}
    if circuit is not None:
        for net in circuit.each_net():
            if any(not extractor.shapes_of_net(net, tap, True).is_empty() for tap in taps.values()):
                tapped.add(net.cluster_id)
        for device in circuit.each_device():
            kind = device.device_class().name
            gate_terminal = device.device_class().terminal_id("G")
            nets = {terminal: device.net_for_terminal(device.device_class().terminal_id(terminal))
                    for terminal in ("S", "G", "D")}
            if any(net is None for net in nets.values()):
                continue
            shapes = db.Region()
            for reference in nets["G"].each_terminal():
                if reference.device().id() == device.id() and reference.terminal_id() == gate_terminal:
                    for region in extractor.shapes_of_terminal(reference, db.ICplxTrans()).values():
                        shapes.insert(list(region.each()))
            key = (kind, nets["G"].cluster_id, frozenset((nets["S"].cluster_id, nets["D"].cluster_id)))
            if key not in sides:
                sides[key] = Side(kind, key[1], nets["G"].name, key[2], 0.0, device.parameter("L"), db.Region())
            side = sides[key]
            side.width += device.parameter("W")
            if abs(side.length - device.parameter("L")) > 1e-6:
                side.length = float("nan")
            side.shapes += shapes
    # flat copies, since the extractor's shapes go with it
    flat = {name: db.Region(list(region.each())).merged() for name, region in taps.items()}
    return Layers(list(sides.values()), flat, tapped)


def pairs(layers):
    """Input pairs: two sides of one kind and size on one untapped source, each gate its own labelled net.

    A gate net that also drives another side is a control line, such as a trim or mode rail, not an input.
    """
    found = []
    driven = collections.Counter(side.gate for side in layers.sides)
    for first, second in itertools.combinations(layers.sides, 2):
        if driven[first.gate] != 1 or driven[second.gate] != 1:
            continue
        if first.kind != second.kind or len(first.ends) != 2 or len(second.ends) != 2:
            continue
        common = first.ends & second.ends
        if len(common) != 1:
            continue
        source = next(iter(common))
        gates = {first.gate, second.gate}
        if len(gates) != 2 or gates & (first.ends | second.ends) or source in layers.tapped:
            continue
        if not first.label or not second.label:
            continue
        if first.length != second.length or abs(first.width - second.width) > 1e-6:
            continue
        found.append(tuple(sorted((first, second), key=_place)))
    return found


def _place(side):
    box = side.shapes.bbox()
    return box.left, box.bottom


def _holes(polygon):
    for index in range(polygon.holes()):
        yield db.Region(db.Polygon(list(polygon.each_point_hole(index))))


def _inside(shapes, hole):
    return (shapes - hole).is_empty()


def judge_pair(layers, first, second):
    """Why the pair has no guard ring, or None where a closed ring of its body type holds it and its dummies alone."""
    body = BODY[first.kind]
    both = first.shapes + second.shapes
    others = [side for side in layers.sides if side is not first and side is not second
              and side.gate not in layers.tapped]
    enclosing = []
    for name, taps in layers.taps.items():
        for polygon in taps.each():
            for hole in _holes(polygon):
                if _inside(both, hole):
                    enclosing.append((name, hole))
    crowded = []
    for name, hole in enclosing:
        if name != body:
            continue
        strangers = [side for side in others if not (side.shapes & hole).is_empty()]
        if not strangers:
            return None
        crowded.append(strangers)
    if crowded:
        gates = sorted({side.label or "unlabelled nets" for side in crowded[0]})
        return f"its {body} ring also holds the devices on gates {', '.join(gates)}"
    if enclosing:
        return f"its ring is {enclosing[0][0]}, where the {first.kind} pair needs {body}"
    for polygon in layers.taps[body].each():
        for hole in _holes(polygon):
            if _inside(first.shapes, hole) or _inside(second.shapes, hole):
                return f"its {body} ring encloses one side only"
    for polygon in layers.taps[body].each():
        if polygon.holes() == 0 and _inside(both, db.Region(polygon.bbox())):
            return f"its {body} ring is open"
    return f"no {body} ring encloses it"


def judge(path):
    """The top cell's name and a verdict for each input pair, None where its guard ring holds."""
    layout, top = draw.read_gds(path)
    name = top.name
    layers = extract(layout, top)
    found = pairs(layers)
    if not found:
        raise ValueError(f"{path}: no input pair in {name}")
    return name, [(f"{first.label}/{second.label}", judge_pair(layers, first, second))
                  for first, second in found]


def main():
    parser = argparse.ArgumentParser(description="check for a closed tap ring of the body type around each input pair")
    parser.add_argument("layouts", nargs="+")
    arguments = parser.parse_args()
    failed = 0
    for path in arguments.layouts:
        try:
            name, verdicts = judge(path)
        except (OSError, ValueError) as error:
            failed += 1
            print(f"ERROR {error}")
            continue
        for gates, fault in verdicts:
            if fault:
                print(f"FAIL {name}: {MESSAGE} on gates {gates}, {fault}")
            else:
                print(f"PASS {name}: the input pair on gates {gates} has a closed ring of its body tap to itself")
        failed += any(fault for _, fault in verdicts)
    print(f"{len(arguments.layouts) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
