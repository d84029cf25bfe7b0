import dataclasses

from longleaf import tech
from longleaf.cells import row
from longleaf.cells.common import Sketch, number, whole


@dataclasses.dataclass(frozen=True)
class Mirror:
    """A current mirror of two-finger units, fingers w wide: the diode-connected input first, then each output.

    ratios counts the units of each device.
    """

    kind: str
    w: float
    l: float
    ratios: tuple
    dummies: int = 1
    kit: str = tech.KIT

    def __post_init__(self):
        object.__setattr__(self, "ratios", tuple(self.ratios))
        tech.check_kit(self.kit)
        if len(self.ratios) < 2:
            raise ValueError(f"ratios {self.ratios} name no output, expected the input and at least one output")
        for ratio in self.ratios:
            if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 1:
                raise ValueError(f"ratio {ratio!r} is no count of units, expected a whole number of at least 1")
        whole(self, "dummies", 1)
        # the unit checks kind, length and finger width
        self.unit

    @property
    def unit(self):
        return row.unit(self.kind, self.w, self.l, self.kit)

    @property
    def name(self):
        return (f"mirror_{self.kind}5_w{number(self.w)}_l{number(self.l)}_r{'_'.join(map(str, self.ratios))}"
                f"_d{self.dummies}")

    @property
    def outputs(self):
        return tuple(f"o{index}" for index in range(1, len(self.ratios)))

    @property
    def ports(self):
        return ("in", *self.outputs, "s", "b")

    @property
    def model(self):
        return self.unit.model

    def order(self):
        """Device index of every unit along the row, each spread over the row, dummies at both ends.

        Each next unit goes to the device that is furthest behind its share, the lowest index on a tie.
        """
        placed = [0] * len(self.ratios)
        order = []
        for _ in range(sum(self.ratios)):
            device = min(range(len(self.ratios)), key=lambda index: ((placed[index] + 0.5) / self.ratios[index], index))
            placed[device] += 1
            order.append(device)
        ends = [row.DUMMY] * self.dummies
        return ends + order + ends


def net(index):
    return "in" if index == 0 else f"o{index}"


def sketch(mirror):
    shapes = Sketch()
    slots = mirror.order()
    box, ports = row.place(shapes, mirror.unit, slots, 0)
    row.tie_dummies(shapes, slots, ports)
    bar = row.source_bar(shapes, slots, ports)
    nets = ["in", *mirror.outputs]
    height, top, spans = row.channel(shapes, slots, ports, nets, box[3], lambda index: "in", net)
    xs = [x for values in spans.values() for x in values]
    left, right = min(xs) - row.LANDING, max(xs) + row.LANDING
    row.tracks(shapes, height, left, right)
    for text in nets:
        y = height[text]
        shapes.port(text, left, y - row.TRACK // 2, left + row.TRACK, y + row.TRACK // 2, metal="met2")
    shapes.port("s", *bar)
    body = ports[0]["b"]
    shapes.port("b", body[0], body[1], ports[-1]["b"][2], body[3])
    return shapes, (0, 0, box[2], top + row.CHANNEL_EDGE)


def draw(layout, mirror):
    shapes, box = sketch(mirror)
    return shapes.cell(layout, mirror.name, box)
