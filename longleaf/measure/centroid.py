import argparse
import dataclasses
import sys

import klayout.db as db

from longleaf import draw, tech

# probe this far into the diffusion on each side of a gate
REACH = 10
CONDUCTORS = ("licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3")


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    fingers: int
    x: float
    y: float
    area: float


def devices(path, source="s"):
    """Each device of a pair or mirror, named by its drain's net, with its finger count and gate centroid in um.

    A finger is a gate, poly over diffusion. Its drain is the diffusion beside it whose net is not source.
    """
    layout, top = draw.read_gds(path)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*tech.LAYERS[name]), name) for name in ("poly", "diff", *CONDUCTORS)}
    gate = layers["poly"] & layers["diff"]
    sides = layers["diff"] - layers["poly"]
    l2n.register(gate, "gate")
    l2n.register(sides, "sides")
    chain = [layers["poly"], layers["licon"], layers["li"], layers["mcon"], layers["met1"], layers["via1"],
             layers["met2"], layers["via2"], layers["met3"]]
    for region in chain:
        l2n.connect(region)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(sides)
    l2n.connect(sides, layers["licon"])
    for metal in ("met1", "met2", "met3"):
        text = l2n.make_text_layer(layout.layer(*tech.LAYERS[f"{metal}_label"]), f"{metal}_text")
        l2n.connect(layers[metal], text)
    l2n.extract_netlist()

    found = {}
    dbu = layout.dbu
    for polygon in gate.merged().each():
        box = polygon.bbox()
        y = box.center().y
        nets = []
        for x in (box.left - REACH, box.right + REACH):
            net = l2n.probe_net(sides, db.DPoint(x * dbu, y * dbu))
            nets.append(net.expanded_name() if net else "")
        drains = [name for name in nets if name != source]
        if not drains or not all(drains) or len(set(drains)) != 1:
            raise ValueError(f"{path}: the gate at {box.center().x * dbu:.3f}, {y * dbu:.3f} um has sides {nets}, "
                             f"expected {source} and one drain or one net on both")
        area = polygon.area()
        centre = box.center()
        entry = found.setdefault(drains[0], [0, 0.0, 0.0, 0.0])
        entry[0] += 1
        entry[1] += centre.x * area
        entry[2] += centre.y * area
        entry[3] += area
    if not found:
        raise ValueError(f"{path}: no gate")
    return {name: Device(name, count, x / area * dbu, y / area * dbu, area * dbu * dbu)
            for name, (count, x, y, area) in sorted(found.items())}


def offset(found, first, second):
    """Distance between two devices' centroids in um, along x and along y."""
    for name in (first, second):
        if name not in found:
            raise ValueError(f"no device {name!r}, found {sorted(found)}")
    return abs(found[first].x - found[second].x), abs(found[first].y - found[second].y)


def matched(found, first, second, along, across):
    """Refuse two devices whose finger counts differ or whose centroids lie further apart than along x and across y."""
    dx, dy = offset(found, first, second)
    if found[first].fingers != found[second].fingers:
        raise ValueError(f"{first} has {found[first].fingers} fingers and {second} {found[second].fingers}")
    if dx > along or dy > across:
        raise ValueError(f"the centroids of {first} and {second} lie {dx:.4f} um apart along the row and "
                         f"{dy:.4f} um across it, more than {along} and {across} um")
    return dx, dy


def main():
    parser = argparse.ArgumentParser(description="finger count and gate centroid of each device of a pair or mirror")
    parser.add_argument("gds")
    parser.add_argument("--source", default="s", help="the net that every device's source is on")
    arguments = parser.parse_args()
    try:
        found = devices(arguments.gds, arguments.source)
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")
    for device in found.values():
        print(f"{device.name}: fingers = {device.fingers} x = {device.x:.4f} y = {device.y:.4f} um")


if __name__ == "__main__":
    main()
