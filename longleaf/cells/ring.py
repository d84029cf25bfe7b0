import dataclasses

from longleaf import tech
from longleaf.cells.common import Sketch, number
from longleaf.draw import spread
from longleaf.tech import rule, um

TAP_WIDTH = rule("licon.1") + 2 * rule("licon.5c")

# inner room each ring type needs: the implant's spacing across the hole, the 5 V well's for n-well
LEAST_BOX = {"ptap": rule("nsd.2"), "nwell": rule("nwell.8")}


@dataclasses.dataclass(frozen=True)
class Ring:
    kind: str
    width: float
    height: float
    kit: str = tech.KIT
    port: str = "b"

    def __post_init__(self):
        tech.check_kit(self.kit)
        if self.kind not in LEAST_BOX:
            raise ValueError(f"unknown ring type {self.kind!r}, expected one of {sorted(LEAST_BOX)}")
        least = LEAST_BOX[self.kind]
        for field in ("width", "height"):
            if um(getattr(self, field)) < least:
                raise ValueError(f"a {self.kind} ring needs a box of at least {least / 1000} um, "
                                 f"not {field} = {getattr(self, field)} um")

    @property
    def ports(self):
        return (self.port,)

    @property
    def name(self):
        return f"ring_{self.kind}_w{number(self.width)}_h{number(self.height)}"


def sketch(ring):
    """The ring around the box [0, width] x [0, height], which it leaves clear of every layer."""
    shapes = Sketch()
    width = um(ring.width)
    height = um(ring.height)
    ptap = ring.kind == "ptap"
    inner = rule("nsd.5a") if ptap else rule("difftap.19")
    outer = rule("difftap.22") if ptap else rule("difftap.19")
    tap = inner + TAP_WIDTH
    edge = tap + outer
    contact = tap - rule("licon.5c")
    half_metal = rule("ct.1") // 2 + rule("met1.4")
    centre = tap - TAP_WIDTH // 2

    # tap, contacts, li and met1 as four sides
    _frame(shapes, "tap", width, height, tap, inner)
    _frame(shapes, "li", width, height, contact, contact - rule("licon.1"))
    _frame(shapes, "met1", width, height, centre + half_metal, centre - half_metal)
    size = rule("licon.1")
    low = -contact
    reach = max(rule("licon.7"), rule("licon.5c") + rule("li.5"))
    for x in spread(-tap + reach, width + tap - reach, size, rule("licon.2")):
        for y in (low, height + contact - size):
            shapes.rect("licon", x, y, x + size, y + size)
    for y in spread(low + size + rule("licon.2"), height + contact - size - rule("licon.2"), size, rule("licon.2")):
        for x in (low, width + contact - size):
            shapes.rect("licon", x, y, x + size, y + size)
    size = rule("ct.1")
    for x in spread(low + rule("met1.4"), width + contact - rule("met1.4"), size, rule("ct.2")):
        for y in (low, height + contact - size):
            shapes.rect("mcon", x, y, x + size, y + size)
    for y in spread(low + size + rule("ct.2"), height + contact - size - rule("ct.2"), size, rule("ct.2")):
        for x in (low, width + contact - size):
            shapes.rect("mcon", x, y, x + size, y + size)
    shapes.port(ring.port, 0, -centre - half_metal, width, -centre + half_metal)

    # implant, well and marker
    _frame(shapes, "psdm" if ptap else "nsdm", width, height, edge if ptap else tap + rule("nsd.5a"),
           0 if ptap else inner - rule("nsd.5a"))
    if not ptap:
        _frame(shapes, "nwell", width, height, edge, 0)
    shapes.rect("hvi", -edge, -edge, width + edge, height + edge)
    return shapes, (-edge, -edge, width + edge, height + edge)


def _frame(shapes, layer, width, height, outer, inner):
    """Four sides between offsets inner and outer from the box."""
    shapes.rect(layer, -outer, -outer, width + outer, -inner)
    shapes.rect(layer, -outer, height + inner, width + outer, height + outer)
    shapes.rect(layer, -outer, -inner, -inner, height + inner)
    shapes.rect(layer, width + inner, -inner, width + outer, height + inner)


def draw(layout, ring):
    shapes, box = sketch(ring)
    return shapes.cell(layout, ring.name, box)
