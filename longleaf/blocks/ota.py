import argparse
import dataclasses
import pathlib
import sys

from longleaf import draw, report, tech
from longleaf.build import load
from longleaf.blocks import route
from longleaf.cells import capbank, common, mos, pair, resarray, row
from longleaf.cells.common import Sketch
from longleaf.tech import rule, um

NAME = "ota"
PORTS = ("inp", "inn", "outp", "outn", "vcm", "bias", "vdd", "vss")
# between two cells of a row: hvi.2a and hvntm.2 across the gap
GAP = max(rule("hvi.2a"), rule("hvntm.2"))
# keeps the n diffusion and n-wells of a row clear of a ring's p tap
RING_GAP = 1000
# capm to met3 of another net (capm.11), with room for the channel's edge
CAP_CLEAR = rule("capm.11") + 100
# orders of the channel's tracks tried before the layout is refused
ATTEMPTS = 20
# the met3 under the via3 that takes a top plate down to its resistor, of m3.6 area
ISLAND = tech.ceil_grid(rule("met3.6") ** 0.5)

# the floorplan: each row from the centre line outwards, the right half mirrored
BOTTOM = (["M9", "MK4", "MK5", "M7"], ["M10", "MB0", "MK6", "M8"])
TOP = (["MK1", "M11", "M3", "M5", "RZ1", "MT"], ["MK3", "M12", "M4", "M6", "RZ2", "MCT", "MK2"])
# each Miller capacitor, cap_mim_m3_1 under cap_mim_m3_2, over the sink of its output
SINKS = {"M7": ("C1", "C1U"), "M8": ("C2", "C2U")}
INPUT_PAIR = ("M1", "M2", "MD1")
SENSE = ("RS1", "RS2", "RDS")
FEEDFORWARD = ("CF1", "CF2")
NULLING = {"RZ1": "RDZ1", "RZ2": "RDZ2"}
# track ends that carry the ports, at the left or right edge of the channel
PORT_SIDES = {"inp": "left", "outp": "left", "bias": "left", "vcm": "right", "inn": "right", "outn": "right"}

# keys each device kind takes, the optional ones second, and its number of nets
KINDS = {
    "nfet": ({"kind", "w", "l", "nf", "nets"}, set(), 4),
    "pfet": ({"kind", "w", "l", "nf", "nets"}, set(), 4),
    "res": ({"kind", "w", "l", "nets"}, {"segments", "count"}, 3),
    "cap": ({"kind", "w", "l", "nets"}, set(), 2),
    "cap2": ({"kind", "w", "l", "nets"}, set(), 2),
}
# least counts of the layout's dummies, as pair and resarray take them
DUMMIES = {"pair_dummies": 1, "resistor_dummies": 0}
DIRECTIONS = ("in", "out", "inout")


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
    body: str = None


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
    at = lambda x: moved((x, 0, x, 0))[0]
    pins = [route.Pin(pin.net, moved(pin.box), pin.layer, tuple(sorted(at(x) for x in pin.xs))) for pin in item.pins]
    keepouts = [route.Keepout(moved(keepout.box), keepout.space, keepout.net) for keepout in item.keepouts]
    extra = {key: moved(value) for key, value in item.extra.items()}
    return Item(item.name, shapes, moved(frame), pins, item.kind, item.strip and moved(item.strip), keepouts, extra,
                item.top_net, item.body)


def _device(params, name):
    entry = params["device"].get(name)
    if entry is None:
        raise ValueError(f"params hold no device {name}")
    return entry


def _columns(shapes, bar):
    """Centres of the source straps that rise from a source bar, where a via landing keeps clear of the drains."""
    return tuple(sorted((edges[0] + edges[2]) // 2 for layer, *edges in shapes.rects
                        if layer == "met1" and edges[1] == bar[1] and edges[2] - edges[0] == 2 * mos.STRAP
                        and bar[0] <= edges[0] and edges[2] <= bar[2]))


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
        pins.append(route.Pin(source, ports["s"], xs=_columns(shapes, ports["s"])))
    return Item(name, shapes, box, pins, kind=entry["kind"], strip=ports["b"], body=body)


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
    pins.append(route.Pin(first["nets"][2], ports["s"], xs=_columns(shapes, ports["s"])))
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
    return Item("+".join(names), shapes, box, pins, kind="ring", body=entries[0]["nets"][2])


def miller(params, name, upper):
    """The Miller capacitor, cap_mim_m3_1 under cap_mim_m3_2 of one size, in nm from its capm's lower left corner.

    The met3 plate and the met5 over capm2 are the bottom net, joined through a met4 strip beside the stack,
    capm2.11 from it. The met4 between them is the top net. Returns the shapes, the met3 plate, the met4 plate
    and the capm.
    """
    lower, stacked = _device(params, name), _device(params, upper)
    if (stacked["kind"], lower["kind"]) != ("cap2", "cap"):
        raise ValueError(f"{name} must be a cap and {upper} a cap2 over it")
    if (lower["w"], lower["l"]) != (stacked["w"], stacked["l"]) or lower["nets"] != stacked["nets"][::-1]:
        raise ValueError(f"{upper} must be of {name}'s size, between the same nets with the plates swapped")
    shapes = Sketch()
    width, length = um(lower["w"]), um(lower["l"])
    capm = (0, 0, width, length)
    shapes.rect("capm", *capm)
    shapes.rect("capm2", *capm)
    inset = rule("mim.via")
    shapes.cuts("via3", inset, inset, width - inset, length - inset, rule("via3.1"), rule("via3.2"))
    inset = rule("cap2m.4")
    shapes.cuts("via4", inset, inset, width - inset, length - inset, rule("via4.1"), rule("via4.2"))
    grow = rule("cap2m.3")
    middle = (-grow, -grow, width + grow, length + grow)
    shapes.rect("met4", *middle)

    # the bottom net's strip: via3 down to the plate in its lower half, via4 up to met5 in its upper half
    strip_left = width + rule("cap2m.11")
    strip = (strip_left, -grow, strip_left + rule("via4.1") + 2 * rule("via4.4"), length + grow)
    shapes.rect("met4", *strip)
    half = (strip[1] + strip[3]) // 2
    centre = (strip[0] + strip[2]) // 2
    cut = rule("via3.1")
    shapes.cuts("via3", centre - cut // 2, strip[1] + rule("m4.3"), centre + cut // 2, half - rule("via3.2") // 2,
                cut, rule("via3.2"))
    reach = rule("m5.3") - rule("cap2m.4")
    shapes.cuts("via4", strip[0] + rule("via4.4"), half + rule("via4.2") // 2, strip[2] - rule("via4.4"),
                min(strip[3] - rule("via4.4"), length + reach - rule("m5.3")), rule("via4.1"), rule("via4.2"))
    plate = (-rule("mim.plate"), -rule("mim.plate"), strip[2] + rule("mim.plate_end"), length + rule("mim.plate"))
    shapes.rect("met3", *plate)
    shapes.rect("met5", -reach, -reach, strip[2] + rule("m5.3") - rule("via4.4"), length + reach)
    return shapes, plate, middle, capm


def feedforward(params, item, names):
    """Capacitors from each end of the sense string to its middle, over the string, capm.11 clear of its pads.

    Their top plates meet on met4 over the middle, where one via3 takes them to a met3 pin.
    """
    entries = [_device(params, name) for name in names]
    if any((entry["kind"], entry["w"], entry["l"]) != (entries[0]["kind"], entries[0]["w"], entries[0]["l"])
           for entry in entries) or entries[0]["kind"] != "cap":
        raise ValueError(f"{' and '.join(names)} must be cap_mim_m3_1 of one size")
    ends = [pin for pin in item.pins if pin.net != item.body]
    middle = ends[1].net
    if [entry["nets"] for entry in entries] != [[middle, ends[0].net], [middle, ends[2].net]]:
        raise ValueError(f"{names[0]} and {names[1]} must run from {middle} to {ends[0].net} and {ends[2].net}")
    width, length = um(entries[0]["w"]), um(entries[0]["l"])
    centre = (item.box[0] + item.box[2]) // 2
    bottom = max(pin.centre for pin in ends) + route.STUB // 2 + CAP_CLEAR
    bottom += -bottom % tech.GRID
    inner = ISLAND // 2 + rule("capm.11")
    plate = rule("mim.plate")
    inset = rule("mim.top")
    half = rule("via3.1") // 2 + rule("m4.3")
    level = bottom + length // 2
    for side, entry, end in ((-1, entries[0], ends[0]), (1, entries[1], ends[2])):
        near = centre + side * inner
        far = near + side * width
        capm = (min(near, far), bottom, max(near, far), bottom + length)
        if capm[3] + plate > item.box[3]:
            raise ValueError(f"the feed-forward capacitor of {entry['w']} by {entry['l']} um stands above its string")
        item.shapes.rect("capm", *capm)
        box = (capm[0] - plate, capm[1] - plate, capm[2] + plate, capm[3] + plate)
        item.shapes.rect("met3", *box)
        item.shapes.rect("met4", capm[0] + inset, capm[1] + inset, capm[2] - inset, capm[3] - inset)
        item.shapes.cuts("via3", capm[0] + rule("mim.via"), capm[1] + rule("mim.via"), capm[2] - rule("mim.via"),
                         capm[3] - rule("mim.via"), rule("via3.1"), rule("via3.2"))
        item.pins.append(route.Pin(end.net, box, "met3"))
        item.keepouts += [route.Keepout(capm, rule("capm.11"), end.net), route.Keepout(box, rule("met3.2"), end.net)]
    item.shapes.rect("met4", centre - inner - inset, level - half, centre + inner + inset, level + half)
    island = (centre - ISLAND // 2, level - ISLAND // 2, centre + ISLAND // 2, level + ISLAND // 2)
    item.shapes.rect("met3", *island)
    cut = rule("via3.1") // 2
    item.shapes.rect("via3", centre - cut, level - cut, centre + cut, level + cut)
    item.pins.append(route.Pin(middle, island, "met3"))
    return item


def _stack(shapes, x, y):
    """Via1, via2 and via3 at one point, from met1 up to met4."""
    common.via1(shapes, x, y)
    common.via2(shapes, x, y)
    capbank.via3(shapes, x, y)
    shapes.rect("met3", x - ISLAND // 2, y - ISLAND // 2, x + ISLAND // 2, y + ISLAND // 2)


def sink(params, name, cap, upper):
    """A second-stage sink with its Miller capacitor over it, capm.11 clear of the sink's pins of other nets."""
    item = transistor(params, name)
    shapes, plate, middle, capm = miller(params, cap, upper)
    top_net, bottom_net = _device(params, cap)["nets"]
    low = min(pin.box[1] for pin in item.pins if pin.net != bottom_net)
    dx = (item.box[0] + item.box[2]) // 2 - (plate[0] + plate[2]) // 2
    dy = low - route.STUB // 2 - CAP_CLEAR - capm[3]
    dx -= dx % tech.GRID
    dy -= dy % tech.GRID
    move = lambda box: (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)
    for layer, *edges in shapes.rects:
        item.shapes.rect(layer, *move(edges))
    plate, middle, capm = move(plate), move(middle), move(capm)
    item.pins.append(route.Pin(bottom_net, plate, "met3"))
    item.keepouts += [route.Keepout(capm, rule("capm.11"), bottom_net), route.Keepout(plate, rule("met3.3cd"), bottom_net)]
    clear = rule("capm.11")
    item.box = (min(item.box[0], capm[0] - clear, plate[0] - rule("met3.3cd")), min(item.box[1], plate[1]),
                max(item.box[2], capm[2] + clear, plate[2] + rule("met3.3cd")), item.box[3])
    item.extra = {"top": middle}
    item.top_net = top_net
    return item


def _parts(params):
    parts = {}
    for side in BOTTOM + TOP:
        for name in side:
            if name in NULLING:
                parts[name] = string(params, [name], NULLING[name])
            elif name in SINKS:
                parts[name] = sink(params, name, *SINKS[name])
            else:
                parts[name] = transistor(params, name)
    parts["pair"] = input_pair(params)
    parts["sense"] = feedforward(params, string(params, list(SENSE[:2]), SENSE[2]), FEEDFORWARD)
    return parts


def _gap(one, other):
    if one.kind == other.kind and one.kind in ("nfet", "pfet"):
        # pfets abut, so that their n-wells merge; nfets keep hvntm.2 apart
        return 0 if one.kind == "pfet" else GAP
    return RING_GAP


def _half(parts, names, centre, start, direction, y, flip_y, mirror, tallest):
    """Items of one half row from the centre outwards; returns them placed and the outer edge.

    In the bottom row every body strip lies tallest above y. In the flipped top row the pfets hang from
    one line, tallest above y, so that their body strips align too, and the rest stand on y.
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
        hangs = flip_y and item.kind in ("nfet", "pfet")
        if hangs:
            lift = tallest - (item.box[3] - item.box[1])
        elif not flip_y:
            lift = tallest - (item.strip[1] - item.box[1])
        moved = place(item, left, y + lift, flip_x=mirror, flip_y=hangs)
        if hangs and item.kind == "nfet":
            # an nfet of the top row reaches vss through the channel from its body strip
            moved.pins.append(route.Pin(item.body, moved.strip))
        placed.append(moved)
        edge += direction * width
        previous = item
    return placed, edge


def _row(parts, centre_name, halves, y, flip_y):
    """A row about x = 0 with the centre part on the centre line, the right half mirrored."""
    centre = parts[centre_name]
    names = [name for half in halves for name in half]
    if flip_y:
        tallest = max((parts[name].box[3] - parts[name].box[1] for name in names if parts[name].kind in ("nfet", "pfet")),
                      default=0)
        middle = place(centre, -((centre.box[2] - centre.box[0]) // 2), y)
    else:
        tallest = max(parts[name].strip[1] - parts[name].box[1] for name in names + [centre_name])
        middle = place(centre, -((centre.box[2] - centre.box[0]) // 2), y + tallest - (centre.strip[1] - centre.box[1]))
    left, left_edge = _half(parts, halves[0], centre, middle.box[0], -1, y, flip_y, False, tallest)
    right, right_edge = _half(parts, halves[1], centre, middle.box[2], 1, y, flip_y, True, tallest)
    # the outermost parts of the two halves at equal distances from the centre line
    spread = right_edge + left_edge
    if spread > 0:
        left[-1] = place(left[-1], left[-1].box[0] - spread, left[-1].box[1], False, False)
    elif spread < 0:
        right[-1] = place(right[-1], right[-1].box[0] - spread, right[-1].box[1], False, False)
    return [middle, *left, *right]


def _riser_points(bottom, top):
    """For each sink: its capacitor's met4 plate, the top net and the pad of the resistor in the top row it meets."""
    found = []
    for sink_name in SINKS:
        cap = next(item for item in bottom if item.name == sink_name)
        resistor = next((item for item in top if cap.top_net in {pin.net for pin in item.pins}), None)
        if resistor is None:
            raise ValueError(f"no part of the top row meets {cap.top_net}, the top plate of {sink_name}'s capacitor")
        pad = next(pin.box for pin in resistor.pins if pin.net == cap.top_net)
        found.append((cap.extra["top"], cap.top_net, ((pad[0] + pad[2]) // 2, (pad[1] + pad[3]) // 2)))
    return found


def _risers(bottom, top):
    """The met3 island under each riser's via3, which the channel's stubs keep clear of."""
    land = ISLAND // 2
    return [route.Keepout((x - land, y - land, x + land, y + land), rule("met3.2"), net)
            for _, net, (x, y) in _riser_points(bottom, top)]


def _draw_risers(shapes, bottom, top):
    """The met4 between each Miller capacitor's plates up across the channel to its nulling resistor's pad."""
    half = rule("via3.1") // 2 + rule("m4.3")
    for plate, _, (x, y) in _riser_points(bottom, top):
        riser = min(max(x, plate[0] + half), plate[2] - half)
        shapes.rect("met4", riser - half, plate[3] - half, riser + half, y + half)
        shapes.rect("met4", min(x, riser) - half, y - half, max(x, riser) + half, y + half)
        _stack(shapes, x, y)


def _top_bottom(items):
    return min(item.box[1] for item in items), max(item.box[3] for item in items)


def sketch(params):
    """The whole OTA in nm: its shapes and box."""
    parts = _parts(params)
    bottom = _row(parts, "pair", BOTTOM, 0, False)
    channel_bottom = _top_bottom(bottom)[1]
    pins = [pin for item in bottom for pin in item.pins]
    z_nets = {parts[name].top_net for name in SINKS}

    # the channel's height follows from the order of its tracks, which the top row's pins add to; a stub
    # that finds no place puts its track beyond the stubs in its way, and the channel is drawn again
    constraints = set()
    for _ in range(ATTEMPTS):
        trial = _row(parts, "sense", TOP, channel_bottom + 10**6, True)
        trial_pins = pins + [pin for item in trial for pin in item.pins if pin.net not in z_nets]
        tracks = route.order(trial_pins, channel_bottom, channel_bottom + 10**6, constraints)
        channel_top = channel_bottom + route.height(len(tracks))
        top = _row(parts, "sense", TOP, channel_top, True)
        items = bottom + top
        routed = pins + [pin for item in top for pin in item.pins if pin.net not in z_nets]
        keepouts = [keepout for item in items for keepout in item.keepouts] + _risers(bottom, top)
        channel = route.Channel(routed, channel_bottom, channel_top, keepouts, constraints)
        try:
            placed = channel.route()
            break
        except route.Blocked as blocked:
            found = blocked.constraints()
            if not found or found <= constraints:
                raise
            constraints |= found
    else:
        raise ValueError(f"no order of the channel's tracks found in {ATTEMPTS} attempts")

    shapes = Sketch()
    for item in items:
        shapes.rects += item.shapes.rects

    _draw_risers(shapes, bottom, top)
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


def draw_ota(layout, params):
    shapes, box = sketch(params)
    return shapes.cell(layout, NAME, box)


def _keys(entry, required, optional=frozenset(), noun="key"):
    for problem, names in (("unknown", sorted(set(entry) - required - optional)),
                           ("missing", sorted(required - set(entry)))):
        if names:
            plural = "s" if len(names) > 1 else ""
            raise ValueError(f"{problem} {noun}{plural} " + ", ".join(repr(name) for name in names))


def _one_of(entry, key, choices):
    value = entry[key]
    if not isinstance(value, str) or value not in choices:
        raise ValueError(f"{key} = {value!r} is not one of {', '.join(choices)}")


def _whole(entry, key, least):
    value = entry[key]
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise ValueError(f"{key} = {value!r} is not a whole number of at least {least}")


def _device_entry(entry):
    if "kind" not in entry:
        raise ValueError("missing key 'kind'")
    _one_of(entry, "kind", KINDS)
    required, optional, count = KINDS[entry["kind"]]
    _keys(entry, required, optional)
    for key in ("w", "l"):
        try:
            if um(entry[key]) <= 0:
                raise ValueError(f"{entry[key]!r} is not a positive length in um")
        except ValueError as error:
            raise ValueError(f"{key} = {error}") from None
    for key in ("nf", "segments", "count"):
        if key in entry:
            _whole(entry, key, 1)
    nets = entry["nets"]
    if not isinstance(nets, list) or len(nets) != count or not all(isinstance(net, str) for net in nets):
        raise ValueError(f"nets = {nets!r} is not a list of {count} names")


def _layout(entry):
    _keys(entry, set(), {"input_pair", *DUMMIES})
    if "input_pair" in entry:
        _one_of(entry, "input_pair", pair.PATTERNS)
    for key, least in DUMMIES.items():
        if key in entry:
            _whole(entry, key, least)


def _ports(entry):
    for name in entry:
        _one_of(entry, name, DIRECTIONS)


def _check(path, table, entry, check):
    if not isinstance(entry, dict):
        raise ValueError(f"{path}: [{table}] is not a table")
    try:
        check(entry)
    except ValueError as error:
        raise ValueError(f"{path}: [{table}]: {error}") from None


def read(path):
    """The OTA's parameters, checked before anything is drawn; a fault is refused with its file, table and key."""
    params = load(path)
    try:
        _keys(params, {"ports", "device", "layout"}, noun="table")
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    _check(path, "ports", params["ports"], _ports)
    _check(path, "layout", params["layout"], _layout)
    _check(path, "device", params["device"], lambda entry: None)
    for name, entry in params["device"].items():
        _check(path, f"device.{name}", entry, _device_entry)
    return params


def build(path, out):
    """Write the GDS and size report; returns the GDS's path."""
    out = pathlib.Path(out)
    params = read(path)
    layout = draw.new_layout()
    cell = draw_ota(layout, params)
    for folder in ("gds", "reports"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    gds = out / "gds" / f"{NAME}.gds"
    draw.write_gds(layout, gds)
    (out / "reports" / f"{NAME}.toml").write_text(report.header(path) + report.report(cell))
    return gds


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
