import dataclasses

from longleaf import tech
from longleaf.cells import common, ring, row
from longleaf.cells.common import Sketch, number, whole
from longleaf.tech import rule, um

PATTERNS = {"interdigitated": "id", "common_centroid": "cc"}
RINGS = {"nfet": "ptap", "pfet": "nwell"}
PORTS = ("da", "db", "ga", "gb", "s", "b")
# room between the devices and the guard ring's box
ROOM = 400
JOIN = rule("met3.1")
JOIN_PITCH = rule("via2.1a") + 2 * rule("via2.5") + rule("met3.2")


@dataclasses.dataclass(frozen=True)
class Pair:
    """A differential pair, w and fingers for each side, inside its guard ring."""

    kind: str
    w: float
    l: float
    fingers: int
    pattern: str = "interdigitated"
    dummies: int = 1
    kit: str = tech.KIT

    def __post_init__(self):
        tech.check_kit(self.kit)
        if self.pattern not in PATTERNS:
            raise ValueError(f"unknown pattern {self.pattern!r}, expected one of {sorted(PATTERNS)}")
        whole(self, "fingers", 2)
        whole(self, "dummies", 1)
        if self.fingers % 2:
            raise ValueError(f"fingers = {self.fingers} is odd, and each side is made of two-finger units")
        if self.fingers % 4:
            # an odd count n of units a side leaves the sides 1/n of a pitch apart at best, along one row or across two
            counts = " or ".join(str(count) for count in (self.fingers - 2, self.fingers + 2) if count)
            pattern = self.pattern.replace("_", "-")
            raise ValueError(f"fingers = {self.fingers} gives an odd count of two-finger units a side, and the "
                             f"{pattern} pattern needs an even one to put both sides on one centroid "
                             f"(fingers a multiple of 4, here {counts})")
        if um(self.w) % (self.fingers * tech.GRID):
            raise ValueError(f"W = {self.w} um does not split into {self.fingers} fingers on the {tech.GRID} nm grid")
        # the unit checks kind, length and finger width
        self.unit

    @property
    def unit(self):
        return row.unit(self.kind, self.w / self.fingers, self.l, self.kit)

    @property
    def name(self):
        return (f"pair_{self.kind}5_w{number(self.w)}_l{number(self.l)}_nf{self.fingers}"
                f"_{PATTERNS[self.pattern]}_d{self.dummies}")

    @property
    def ports(self):
        return PORTS

    @property
    def model(self):
        return self.unit.model

    def rows(self):
        """Sides of each row's units, bottom row first, dummies at both ends."""
        units = self.fingers // 2
        if self.pattern == "interdigitated":
            rows = [_interleave(units)]
        else:
            half = _alternate(units, "a")
            rows = [half, half[::-1]]
        ends = [row.DUMMY] * self.dummies
        return [ends + sides + ends for sides in rows]


def _alternate(count, first):
    other = "b" if first == "a" else "a"
    return [first if index % 2 == 0 else other for index in range(count)]


def _interleave(units):
    """a b b a a b b a ..., whose two sides share a centre when the unit count is even."""
    order = []
    for index in range(units):
        order += ["a", "b"] if index % 2 == 0 else ["b", "a"]
    return order


def sketch(pair):
    shapes = Sketch()
    device = pair.unit
    y = 0
    channels = []
    sources = []
    bodies = []
    for sides in pair.rows():
        box, ports = row.place(shapes, device, sides, y)
        row.tie_dummies(shapes, sides, ports)
        sources.append(row.source_bar(shapes, sides, ports))
        bodies.append(ports[0]["b"])
        height, top, spans = row.channel(shapes, sides, ports, ("ga", "da", "db", "gb"), box[3],
                                         lambda side: f"g{side}", lambda side: f"d{side}")
        channels.append((height, spans))
        y = top + row.CHANNEL_EDGE
    right = box[2]
    top = y - row.CHANNEL_EDGE

    # tracks, joined between channels beyond the stubs, side a at the left end and side b at the right
    xs = [x for _, all_spans in channels for spans in all_spans.values() for x in spans]
    left_end = min(xs) - row.LANDING - (3 * JOIN_PITCH if len(channels) > 1 else 0)
    right_end = max(xs) + row.LANDING + (3 * JOIN_PITCH if len(channels) > 1 else 0)
    joins = {"ga": left_end + JOIN_PITCH // 2, "da": left_end + 3 * JOIN_PITCH // 2,
             "db": right_end - 3 * JOIN_PITCH // 2, "gb": right_end - JOIN_PITCH // 2}
    for height, spans in channels:
        row.tracks(shapes, height, left_end, right_end)
    if len(channels) > 1:
        for net, x in joins.items():
            low, high = channels[0][0][net], channels[1][0][net]
            for y_via in (low, high):
                common.via2(shapes, x, y_via)
            shapes.rect("met3", x - JOIN // 2, low, x + JOIN // 2, high)
        # source bars of the two rows through met3, over a source column so that no drain strap is near
        x = sources[0][0] + row.STUB // 2
        ys = [(bar[1] + bar[3]) // 2 for bar in sources]
        for y_via in ys:
            common.via1(shapes, x, y_via)
            common.via2(shapes, x, y_via)
        shapes.rect("met3", x - JOIN // 2, ys[0], x + JOIN // 2, ys[1])
    first = channels[0][0]
    for net in ("ga", "da", "db", "gb"):
        shapes.port(net, left_end, first[net] - row.TRACK // 2, left_end + row.TRACK, first[net] + row.TRACK // 2,
                    metal="met2")
    shapes.port("s", *sources[0])

    # guard ring around the rows and channels, the body strips run out to its metal
    box = (min(-ROOM, left_end - ROOM), -ROOM, max(right + ROOM, right_end + ROOM), top + ROOM)
    guard = ring.Ring(RINGS[pair.kind], (box[2] - box[0]) / 1000, (box[3] - box[1]) / 1000, pair.kit)
    ring_shapes, ring_box = ring.sketch(guard)
    for layer, x0, y0, x1, y1 in ring_shapes.rects:
        shapes.rect(layer, x0 + box[0], y0 + box[1], x1 + box[0], y1 + box[1])
    text, x0, y0, x1, y1, metal = ring_shapes.ports[0]
    reach = -(y0 + y1) // 2
    for strip in bodies:
        shapes.rect("met1", box[0] - reach, strip[1], box[2] + reach, strip[3])
    if pair.kind == "pfet":
        shapes.rect("nwell", *box)
    shapes.port(text, x0 + box[0], y0 + box[1], x1 + box[0], y1 + box[1], metal)
    edge = -ring_box[0]
    return shapes, (box[0] - edge, box[1] - edge, box[2] + edge, box[3] + edge)


def draw(layout, pair):
    shapes, box = sketch(pair)
    return shapes.cell(layout, pair.name, box)
