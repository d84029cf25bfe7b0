import dataclasses

from longleaf import tech
from longleaf.cells import common, mos, resarray
from longleaf.cells.common import number
from longleaf.tech import rule

SWITCH_LENGTH = 0.5
# room between the string's ring and the switches for the stepped met2 routes
ROUTE_STEP = 500


@dataclasses.dataclass(frozen=True)
class OneHot:
    w: float
    l: float
    segments: int
    taps: tuple
    switch_w: float
    switch_nf: int = 1
    kit: str = tech.KIT

    def __post_init__(self):
        object.__setattr__(self, "taps", tuple(self.taps))
        if not self.taps:
            raise ValueError("a one-hot resistor needs at least one tap")
        for tap in self.taps:
            if not isinstance(tap, int) or isinstance(tap, bool) or not 1 <= tap <= self.segments:
                raise ValueError(f"tap {tap!r} is not a node 1 to {self.segments} of the string")
        if len(set(self.taps)) != len(self.taps):
            raise ValueError(f"taps {self.taps} name a node twice")
        # the string and the switch check their own sizes
        self.string
        self.switch

    @property
    def string(self):
        return resarray.ResArray(self.w, self.l, self.segments, kit=self.kit)

    @property
    def switch(self):
        return mos.Mos("nfet", self.switch_w, SWITCH_LENGTH, self.switch_nf, kit=self.kit)

    @property
    def name(self):
        taps = "_".join(str(tap) for tap in self.taps)
        return (f"onehot_w{number(self.w)}_l{number(self.l)}_n{self.segments}_t{taps}"
                f"_s{number(self.switch_w)}_nf{self.switch_nf}")

    @property
    def ports(self):
        return ("a", "v", *(f"g{tap}" for tap in self.taps), "b")


def sketch(onehot):
    taps = sorted(onehot.taps)
    shapes, box, pads = resarray.sketch(onehot.string, {0: "a"} | {tap: None for tap in taps})
    left, bottom, right, top = box
    switch, (_, switch_bottom, width, switch_top) = mos.sketch(onehot.switch)
    ports = {text: edges for text, *edges, _ in switch.ports}
    strap = rule("ct.1") // 2 + rule("met1.4")
    drain_x = ports["d"][0] + strap
    drain_y = (ports["d"][1] + ports["d"][3]) // 2

    # switches in a row under the string, each drain right of its tap so that every route turns right
    tap_x = [(pads[tap][0] + pads[tap][2]) // 2 for tap in taps]
    row_left = max(left, *(x - drain_x - index * width for index, x in enumerate(tap_x)))
    row_left += -row_left % tech.GRID
    row_top = bottom - 2 * ROUTE_STEP - (len(taps) - 1) * ROUTE_STEP
    shift_y = row_top - switch_top
    row_right = row_left + len(taps) * width
    outer_left = min(left, row_left)
    outer_right = max(right, row_right)
    # layers that reach the string's side reach the boundary too, where the switches are wider
    shapes.rects = [(layer, outer_left if x0 == left else x0, y0, outer_right if x1 == right else x1, y1)
                    for layer, x0, y0, x1, y1 in shapes.rects]
    for index, tap in enumerate(taps):
        shift_x = row_left + index * width
        for layer, x0, y0, x1, y1 in switch.rects:
            # layers that span the switch reach the boundary too, so that copies of the whole abut
            x0 = outer_left - shift_x if x0 == 0 and index == 0 else x0
            x1 = outer_right - shift_x if x1 == width and index == len(taps) - 1 else x1
            shapes.rect(layer, x0 + shift_x, y0 + shift_y, x1 + shift_x, y1 + shift_y)
        gate = ports["g"]
        shapes.port(f"g{tap}", gate[0] + shift_x, gate[1] + shift_y, gate[2] + shift_x, gate[3] + shift_y)
    body = ports["b"]
    shapes.port("b", row_left, body[1] + shift_y, row_right, body[3] + shift_y)
    source = ports["s"]
    source_bar = (row_left + source[0], source[1] + shift_y, row_right - width + source[2], source[3] + shift_y)
    shapes.rect("met1", *source_bar)
    shapes.port("v", *source_bar)

    # stepped met2 from each tap down to its switch's drain, the rightmost tap turning highest
    for rank, index in enumerate(sorted(range(len(taps)), key=lambda index: -tap_x[index])):
        tap = taps[index]
        x = tap_x[index]
        y = (pads[tap][1] + pads[tap][3]) // 2
        level = bottom - ROUTE_STEP - rank * ROUTE_STEP
        end_x = row_left + index * width + drain_x
        end_y = drain_y + shift_y
        half = common.via1(shapes, x, y)
        common.via1(shapes, end_x, end_y)
        shapes.rect("met2", x - half, level - half, x + half, y)
        shapes.rect("met2", x - half, level - half, end_x + half, level + half)
        shapes.rect("met2", end_x - half, end_y, end_x + half, level + half)
    box = (outer_left, shift_y + switch_bottom, outer_right, top)
    shapes.rect("hvi", *box)
    return shapes, box


def draw(layout, onehot):
    shapes, box = sketch(onehot)
    return shapes.cell(layout, onehot.name, box)
