import argparse
import dataclasses
import pathlib
import sys
import tomllib

from longleaf import draw, report, tech
from longleaf.blocks import route
from longleaf.cells import capbank, common, mos, pair, resarray, row
from longleaf.cells.common import Sketch
from longleaf.tech import rule, um

NAME = "ota"
PORTS = ("inp", "inn", "outp", "outn", "vcm", "bias", "vdd", "vss")
# between two cells of a row: hvi.2a and hvntm.2 across the gap
GAP = max(rule("hvi.2a"), rule("hvntm.2"))
# around a ring or a capacitor, for n diffusion and n-well against the ring's p tap
RING_GAP = 1000
# capm to met3 of another net (capm.11), with room for the channel's edge
CAP_CLEAR = rule("capm.11") + 100
# the met3 under the via3 that takes a top plate down to its resistor, of m3.6 area
ISLAND = tech.ceil_grid(rule("met3.6") ** 0.5)

# the floorplan: each row from the centre line outwards, the right half mirrored
BOTTOM = (["M9", "MT", "MK4", "MK5", "M7"], ["M10", "MCT", "MB0", "MK2", "MK6", "M8"])
TOP = (["MK1", "M11", "M3", "M5", "RZ1", "C1"], ["MK3", "M12", "M4", "M6", "RZ2", "C2"])
INPUT_PAIR = ("M1", "M2", "MD1")
SENSE = ("RS1", "RS2", "RDS")
NULLING = {"RZ1": "RDZ1", "RZ2": "RDZ2"}
# track ends that carry the ports, at the left or right edge of the channel
PORT_SIDES = {"inp": "left", "outp": "left", "bias": "left", "vcm": "right", "inn": "right", "outn": "right"}


@dataclasses.dataclass
class Item:
    """A placed part: its shapes, box and pins, in the block's nm."""

    name: str
    shapes: Sketch
    box: tuple
    pins: list = dataclasses.field(default_factory=list)
    kind: str = "mos"
    strip: tuple = None
    keepouts: list = dataclasses.field(default_factory=list)
    extra: dict = dataclasses.field(default_factory=dict)
    top_net: str = None


def _map(box, dx, dy, flip_x, flip_y, frame):
    left, bottom, right, top = box
    if flip_x:
        left, right = frame[0] + frame[2] - right, frame[0] + frame[2] - left
    if flip_y:
        bottom, top = frame[1] + frame[3] - top, frame[1] + frame[3] - bottom
    return (left + dx, bottom + dy, right + dx, top + dy)


def place(item, x, y, flip_x=False, flip_y=False):
    """The item mirrored about its own box as asked, with its box's lower left corner moved to (x, y)."""
    frame = item.box
    dx, dy = x - frame[0], y - frame[1]
    shapes = Sketch()
    for layer, *edges in item.shapes.rects:
        shapes.rect(layer, *_map(edges, dx, dy, flip_x, flip_y, frame))
    for text, *edges, metal in item.shapes.ports:
        shapes.port(text, *_map(edges, dx, dy, flip_x, flip_y, frame), metal=metal)
    moved = lambda box: _map(box, dx, dy, flip_x, flip_y, frame)
    pins = [route.Pin(pin.net, moved(pin.box), pin.layer) for pin in item.pins]
    keepouts = [route.Keepout(moved(keepout.box), keepout.space, keepout.net) for keepout in item.keepouts]
    extra = {key: moved(value) for key, value in item.extra.items()}
    return Item(item.name, shapes, moved(frame), pins, item.kind, item.strip and moved(item.strip), keepouts, extra,
                item.top_net)


def _device(params, name):
    entry = params["device"].get(name)
    if entry is None:
        raise ValueError(f"params hold no device {name}")
    return entry


def transistor(params, name):
    """A mos cell with its source tied to the body where they share a net, and a diode's gate to its drain."""
    entry = _device(params, name)
    drain, gate, source, body = entry["nets"]
    device = mos.Mos(entry["kind"], entry["w"], entry["l"], entry["nf"])
    shapes, box = mos.sketch(device)
    ports = {text: (x0, y0, x1, y1) for text, x0, y0, x1, y1, _ in shapes.ports}
    shapes.ports = []
    pins = []
    if gate == drain:
        shapes.rect("met1", ports["g"][0], ports["g"][1], ports["d"][2], ports["g"][3])
        pins.append(route.Pin(drain, ports["d"]))
    else:
        pins += [route.Pin(gate, ports["g"]), route.Pin(drain, ports["d"])]
    if source == body:
        s = ports["s"]
        shapes.rect("met1", s[0], ports["b"][1], s[0] + row.STUB, s[3])
    else:
        pins.append(route.Pin(source, ports["s"]))
    return Item(name, shapes, box, pins, kind=entry["kind"], strip=ports["b"])


def input_pair(params):
    """The input pair inside its p-tap ring; its tracks and source bar are its pins, the ring's top side is vss."""
    first, second, dummy = (_device(params, name) for name in INPUT_PAIR)
    if first["w"] != second["w"] or first["l"] != second["l"] or first["nf"] != second["nf"]:
        raise ValueError(f"{INPUT_PAIR[0]} and {INPUT_PAIR[1]} differ in size, and the pair draws both sides alike")
    if first["nets"][2] != second["nets"][2]:
        raise ValueError("the two sides of the input pair have no common source")
    layout = params.get("layout", {})
    device = pair.Pair(first["kind"], first["w"], first["l"], first["nf"], layout.get("input_pair", "interdigitated"),
                       layout.get("pair_dummies", 1))
    dummies = sum(side is row.DUMMY for sides in device.rows() for side in sides)
    fingers = 2 * dummies
    expected = (device.kind, device.unit.finger_width * fingers / 1000, device.l, fingers)
    found = (dummy["kind"], dummy["w"], dummy["l"], dummy["nf"])
    if found != expected or set(dummy["nets"]) != {first["nets"][3]}:
        raise ValueError(f"{INPUT_PAIR[2]} is {found}, but the pair draws {fingers} dummy fingers "
                         f"{expected[1]} um wide in all, every terminal on the body")
    shapes, box = pair.sketch(device)
    ports = {text: (x0, y0, x1, y1) for text, x0, y0, x1, y1, _ in shapes.ports}
    shapes.ports = []
    nets = {"ga": first["nets"][1], "da": first["nets"][0], "gb": second["nets"][1], "db": second["nets"][0]}
    pins = []
    for text, net in nets.items():
        port = ports[text]
        track = next(edges for layer, *edges in shapes.rects
                     if layer == "met2" and edges[1] == port[1] and edges[3] == port[3] and edges[0] <= port[0])
        pins.append(route.Pin(net, tuple(track), "met2"))
    pins.append(route.Pin(first["nets"][2], ports["s"]))
    body = ports["b"]
    top_side = (body[0], box[3] - (body[1] - box[1]) - (body[3] - body[1]), body[2], box[3] - (body[1] - box[1]))
    pins.append(route.Pin(first["nets"][3], top_side))
    return Item("pair", shapes, box, pins, kind="ring", strip=body)


def _segments(entry):
    return entry.get("segments", 1)


def string(params, names, dummy_name):
    """Resistors in series in one array: each name's segments in turn, labelled at the ends and between them."""
    entries = [_device(params, name) for name in names]
    width, length = entries[0]["w"], entries[0]["l"]
    if any(entry["w"] != width or entry["l"] != length for entry in entries):
        raise ValueError(f"{', '.join(names)} share one array, so their segments must be of one size")
    # nets along the string: the first resistor's far end first
    nodes = [entries[0]["nets"][0]]
    for entry in entries:
        ends = entry["nets"][:2]
        if nodes[-1] not in ends:
            raise ValueError(f"{', '.join(names)} do not form one string")
        nodes.append(ends[1] if ends[0] == nodes[-1] else ends[0])
    segments = sum(_segments(entry) for entry in entries)
    dummies = params.get("layout", {}).get("resistor_dummies", 1)
    dummy = _device(params, dummy_name)
    expected = (width, length, 2 * dummies)
    if (dummy["w"], dummy["l"], dummy.get("count", 1)) != expected or set(dummy["nets"]) != {entries[0]["nets"][2]}:
        raise ValueError(f"{dummy_name} must be {2 * dummies} segments of w = {width} and l = {length} um, "
                         f"every end on the body, as the array draws them")
    array = resarray.ResArray(width, length, segments, dummies)
    taps = [0]
    for entry in entries:
        taps.append(taps[-1] + _segments(entry))
    shapes, box, pads = resarray.sketch(array, {tap: None for tap in taps})
    shapes.ports = []
    pins = [route.Pin(net, pads[tap]) for tap, net in zip(taps, nodes)]
    ring_metal = next(edges for layer, *edges in shapes.rects if layer == "met1" and edges[1] < box[1] + 1000
                      and edges[2] - edges[0] > (box[2] - box[0]) // 2)
    pins.append(route.Pin(entries[0]["nets"][2], tuple(ring_metal)))
    return Item("+".join(names), shapes, box, pins, kind="ring")


def miller(params, name):
    """The Miller capacitor: its bottom plate is a met3 pin of the output, its top plate met4."""
    entry = _device(params, name)
    top, bottom = entry["nets"]
    shapes = Sketch()
    width, length = um(entry["w"]), um(entry["l"])
    plate, top_plate, strip = capbank.unit(shapes, width, 0, 0, length)
    capm = (0, 0, width, length)
    margin = rule("capm.2b") // 2
    box = (plate[0] - margin, plate[1] - margin, plate[2] + margin, plate[3] + margin)
    item = Item(name, shapes, box, [route.Pin(bottom, plate, "met3")], kind="cap",
                keepouts=[route.Keepout(capm, rule("capm.11"), bottom), route.Keepout(plate, rule("met3.3cd"), bottom)],
                extra={"top": top_plate, "capm": capm}, top_net=top)
    return item


def _stack(shapes, x, y):
    """Via1, via2 and via3 at one point, from met1 up to met4."""
    common.via1(shapes, x, y)
    common.via2(shapes, x, y)
    capbank.via3(shapes, x, y)
    shapes.rect("met3", x - ISLAND // 2, y - ISLAND // 2, x + ISLAND // 2, y + ISLAND // 2)


def _parts(params):
    parts = {}
    for side in BOTTOM + TOP:
        for name in side:
            if name in NULLING:
                parts[name] = string(params, [name], NULLING[name])
            elif name.startswith("C"):
                parts[name] = miller(params, name)
            else:
                parts[name] = transistor(params, name)
    parts["pair"] = input_pair(params)
    parts["sense"] = string(params, list(SENSE[:2]), SENSE[2])
    return parts


def _gap(one, other):
    if one.kind == other.kind and one.kind in ("nfet", "pfet"):
        # pfets abut, so that their n-wells merge; nfets keep hvntm.2 apart
        return 0 if one.kind == "pfet" else GAP
    return RING_GAP


def _half(parts, names, centre, start, direction, y, flip_y, mirror, tallest):
    """Items of one half row from the centre outwards; returns them placed and the outer edge.

    In a flipped row the pfets hang from one line, tallest above y, so that their body strips align.
    """
    placed = []
    edge = start
    previous = centre
    for name in names:
        item = parts[name]
        edge += direction * _gap(previous, item)
        width = item.box[2] - item.box[0]
        left = edge if direction > 0 else edge - width
        lift = 0
        if flip_y and item.kind == "pfet":
            lift = tallest - (item.box[3] - item.box[1])
        if item.kind == "cap":
            # keep its capm clear of the channel's stubs by capm.11
            lift = max(0, CAP_CLEAR - route.EDGE - (item.extra["capm"][1] - item.box[1]))
        flip_x = mirror != (item.kind == "cap")
        placed.append(place(item, left, y + lift, flip_x=flip_x, flip_y=flip_y and item.kind == "pfet"))
        edge += direction * width
        previous = item
    return placed, edge


def _row(parts, centre_name, halves, y, flip_y):
    """A row about x = 0 with the centre part on the centre line, the right half mirrored."""
    centre = parts[centre_name]
    width = centre.box[2] - centre.box[0]
    middle = place(centre, -(width // 2), y)
    heights = [parts[name].box[3] - parts[name].box[1] for half in halves for name in half if parts[name].kind == "pfet"]
    tallest = max(heights, default=0)
    left, left_edge = _half(parts, halves[0], centre, middle.box[0], -1, y, flip_y, False, tallest)
    right, right_edge = _half(parts, halves[1], centre, middle.box[2], 1, y, flip_y, True, tallest)
    # the outermost parts of the two halves at equal distances from the centre line
    spread = right_edge + left_edge
    if spread > 0:
        left[-1] = place(left[-1], left[-1].box[0] - spread, left[-1].box[1], False, False)
    elif spread < 0:
        right[-1] = place(right[-1], right[-1].box[0] - spread, right[-1].box[1], False, False)
    return [middle, *left, *right]


def _top_bottom(items):
    return min(item.box[1] for item in items), max(item.box[3] for item in items)


def sketch(params):
    """The whole OTA in nm: its shapes and box."""
    parts = _parts(params)
    bottom = _row(parts, "pair", BOTTOM, 0, False)
    channel_bottom = _top_bottom(bottom)[1]
    pins = [pin for item in bottom for pin in item.pins]
    z_nets = {parts[name].top_net for name in ("C1", "C2")}

    # the channel's height follows from the order of its tracks, which the top row's pins add to
    trial = _row(parts, "sense", TOP, channel_bottom + 10**6, True)
    trial_pins = pins + [pin for item in trial for pin in item.pins if pin.net not in z_nets]
    tracks = route.order(trial_pins, channel_bottom, channel_bottom + 10**6)
    channel_top = channel_bottom + route.height(len(tracks))
    top = _row(parts, "sense", TOP, channel_top, True)
    items = bottom + top
    pins += [pin for item in top for pin in item.pins if pin.net not in z_nets]
    keepouts = [keepout for item in items for keepout in item.keepouts]

    shapes = Sketch()
    for item in items:
        shapes.rects += item.shapes.rects

    # top plate of each Miller capacitor to its nulling resistor, on met4 over the resistor's pad
    for cap_name, resistor_name in (("C1", "RZ1"), ("C2", "RZ2")):
        cap = next(item for item in top if item.name == cap_name)
        resistor = next(item for item in top if item.name == resistor_name)
        pad = next(pin.box for pin in resistor.pins if pin.net == cap.top_net)
        x, y = (pad[0] + pad[2]) // 2, (pad[1] + pad[3]) // 2
        plate = cap.extra["top"]
        half = rule("via3.1") // 2 + rule("m4.3")
        left, right = sorted((x, plate[0] if plate[0] > x else plate[2]))
        shapes.rect("met4", left - half, y - half, right + half, y + half)
        _stack(shapes, x, y)
        land = ISLAND // 2
        keepouts.append(route.Keepout((x - land, y - land, x + land, y + land), rule("met3.2"), cap.top_net))

    channel = route.Channel(pins, channel_bottom, channel_top, keepouts)
    placed = channel.route()
    left_edge = min(item.box[0] for item in items)
    right_edge = max(item.box[2] for item in items)
    ends = {net: (left_edge + route.TRACK // 2 if side == "left" else right_edge - route.TRACK // 2)
            for net, side in PORT_SIDES.items()}
    channel.draw(shapes, placed, ends)
    for net, side in PORT_SIDES.items():
        x, y = ends[net], channel.tracks[net]
        shapes.port(net, x - route.TRACK // 2, y - route.TRACK // 2, x + route.TRACK // 2, y + route.TRACK // 2,
                    metal="met2")

    # vss along the bottom row's body strips, which every nfet and ring of the row aligns
    strip = bottom[0].strip
    shapes.rect("met1", left_edge, strip[1], right_edge, strip[3])
    shapes.port("vss", left_edge, strip[1], left_edge + route.TRACK, strip[3])

    # vdd: a rail over the top row's pfets, joined to each one's body strip
    pfets = [item for item in top if item.kind == "pfet"]
    rail_left = min(item.box[0] for item in pfets)
    rail_right = max(item.box[2] for item in pfets)
    strip = pfets[0].strip
    under = [item.box[3] for item in top if item.kind != "pfet" and item.box[2] > rail_left and item.box[0] < rail_right]
    rail_bottom = max([strip[1]] + [edge + rule("met1.3ab") for edge in under])
    rail = (rail_left, rail_bottom, rail_right, rail_bottom + strip[3] - strip[1])
    shapes.rect("met1", *rail)
    if rail_bottom > strip[1]:
        for item in pfets:
            shapes.rect("met1", item.box[0], item.strip[1], item.box[2], rail[3])
    shapes.port("vdd", rail[0], rail[1], rail[0] + route.TRACK, rail[3])

    box = (left_edge, min(item.box[1] for item in items), right_edge,
           max(rail[3] + rule("met1.2"), max(item.box[3] for item in items)))
    return shapes, box


def read(path):
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None


def draw_ota(layout, params):
    shapes, box = sketch(params)
    return shapes.cell(layout, NAME, box)


def build(path, out):
    out = pathlib.Path(out)
    params = read(path)
    layout = draw.new_layout()
    cell = draw_ota(layout, params)
    for folder in ("gds", "reports"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    draw.write_gds(layout, out / "gds" / f"{NAME}.gds")
    (out / "reports" / f"{NAME}.toml").write_text(report.header(path) + report.report(cell))
    return cell


def main():
    parser = argparse.ArgumentParser(description="draw the OTA from its parameters")
    parser.add_argument("params")
    parser.add_argument("--out", default="build")
    arguments = parser.parse_args()
    try:
        build(arguments.params, arguments.out)
    except ValueError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
