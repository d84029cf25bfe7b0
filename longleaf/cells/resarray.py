import dataclasses

from longleaf import tech
from longleaf.cells import ring
from longleaf.cells.common import Sketch, number, whole
from longleaf.draw import spread
from longleaf.tech import rule, um

# segment widths that the kit models, in nm
WIDTHS = (350, 690, 1410, 2850, 5730)
PORTS = ("p", "n", "b")


@dataclasses.dataclass(frozen=True)
class ResArray:
    w: float
    l: float
    segments: int
    dummies: int = 1
    kit: str = tech.KIT

    def __post_init__(self):
        tech.check_kit(self.kit)
        if um(self.w) not in WIDTHS:
            raise ValueError(f"w = {self.w} um is no res_xhigh_po width, expected one of "
                             f"{', '.join(str(width / 1000) for width in WIDTHS)}")
        if um(self.l) < rule("rpo.lmin"):
            raise ValueError(f"l = {self.l} um is under the least body length of {rule('rpo.lmin') / 1000} um")
        whole(self, "segments", 1)
        whole(self, "dummies", 0)

    @property
    def name(self):
        return f"resx_w{number(self.w)}_l{number(self.l)}_n{self.segments}_d{self.dummies}"

    @property
    def ports(self):
        return PORTS

    @property
    def model(self):
        return f"sky130_fd_pr__res_xhigh_po_{number(self.w)}"


def joints(count):
    """Head of each segment that joins the next one, top for even segments."""
    return ["top" if index % 2 == 0 else "bottom" for index in range(count - 1)]


def free_end(count):
    """The head of the last segment that the port n sits on."""
    return "top" if count == 1 or joints(count)[-1] == "bottom" else "bottom"


def head_of(array, tap):
    """Segment index and side of the head at a node: 0 is the p end, tap k follows k segments."""
    if tap == 0:
        return array.dummies, "bottom"
    if tap == array.segments:
        return array.dummies + tap - 1, free_end(array.segments)
    return array.dummies + tap - 1, joints(array.segments)[tap - 1]


def sketch(array, ends=None):
    """The array with a met1 contact on the head of each node in ends, labelled where a name is given.

    ends maps a node (see head_of) to its label or None, by default p and n at the two ends.
    Returns the shapes, their box and the met1 box of each contact.
    """
    if ends is None:
        ends = {0: "p", array.segments: "n"}
    shapes = Sketch()
    width = um(array.w)
    length = um(array.l)
    head = rule("rpo.head")
    gap = rule("rpo.space")
    count = array.segments + 2 * array.dummies
    lefts = [index * (width + gap) for index in range(count)]
    slot = rule("licon.1b")
    heads = {"bottom": (-head, 0), "top": (length, length + head)}
    li_heads = {"bottom": (-head, rule("li.5")), "top": (length - rule("li.5"), length + head)}

    # segments
    for left in lefts:
        middle = left + width // 2
        shapes.rect("poly", left, -head, left + width, length + head)
        shapes.rect("poly_res", left, 0, left + width, length)
        shapes.rect("npc", left - rule("rpo.npc"), -head - rule("rpo.npc"), left + width + rule("rpo.npc"),
                    length + head + rule("rpo.npc"))
        for bottom, top in ((-rule("licon.1c"), 0), (length, length + rule("licon.1c"))):
            shapes.rect("licon", middle - slot // 2, bottom, middle + slot // 2, top)
        for bottom, top in li_heads.values():
            shapes.rect("li", left, bottom, left + width, top)
    right = lefts[-1] + width
    across = rule("urpm.side")
    along = rule("urpm.end")
    shapes.rect("urpm", -across, -head - along, right + across, length + head + along)

    # the ring's tap keeps poly.9 from the resistors, and psdm fills up to the ring's own
    clear = rule("poly.9") - rule("nsd.5a")
    inside = (-clear, -head - clear, right + clear, length + head + clear)
    shapes.rect("psdm", *inside)

    # series joints and ports
    active = lefts[array.dummies:array.dummies + array.segments]
    for left, side in zip(active, joints(array.segments)):
        bottom, top = li_heads[side]
        shapes.rect("li", left + width, bottom, left + 2 * width + gap, top)
    pads = {}
    for tap, text in ends.items():
        if not 0 <= tap <= array.segments:
            raise ValueError(f"node {tap} is not on a string of {array.segments} segments")
        index, side = head_of(array, tap)
        bottom, top = heads[side]
        left = lefts[index]
        pads[tap] = _contact(shapes, text, left, left + width, bottom + rule("li.5"), top - rule("li.5"))

    # guard ring, dummies tied to it
    guard = ring.Ring("ptap", (inside[2] - inside[0]) / 1000, (inside[3] - inside[1]) / 1000)
    around, box = ring.sketch(guard)
    for layer, x0, y0, x1, y1 in around.rects:
        shapes.rect(layer, x0 + inside[0], y0 + inside[1], x1 + inside[0], y1 + inside[1])
    for text, x0, y0, x1, y1, metal in around.ports:
        shapes.port(text, x0 + inside[0], y0 + inside[1], x1 + inside[0], y1 + inside[1], metal)
    ring_li = ring.TAP_WIDTH + rule("nsd.5a") - rule("licon.5c")
    for index in range(array.dummies):
        for left, reach in ((lefts[index], inside[0] - ring_li), (lefts[-1 - index], inside[2] + ring_li)):
            for bottom, top in li_heads.values():
                shapes.rect("li", min(left, reach), bottom, max(left + width, reach), top)
    left, bottom, right, top = box
    return shapes, (left + inside[0], bottom + inside[1], right + inside[0], top + inside[1]), pads


def _contact(shapes, text, left, right, bottom, top):
    size = rule("ct.1")
    xs = spread(left, right, size, rule("ct.2"))
    ys = spread(bottom + rule("met1.5") - rule("met1.4"), top - rule("met1.5") + rule("met1.4"), size, rule("ct.2"))
    for x in xs:
        for y in ys:
            shapes.rect("mcon", x, y, x + size, y + size)
    box = (xs[0] - rule("met1.4"), ys[0] - rule("met1.5"), xs[-1] + size + rule("met1.4"), ys[-1] + size + rule("met1.5"))
    shapes.rect("met1", *box)
    if text:
        shapes.port(text, *box)
    return box


def draw(layout, array):
    shapes, box, _ = sketch(array)
    return shapes.cell(layout, array.name, box)
