import dataclasses
import functools
import typing

from longleaf import tech
from longleaf.draw import spread
from longleaf.cells.common import Sketch, decimal, number, whole
from longleaf.tech import rule, um

MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
PORTS = ("d", "g", "s", "b")

# one contact between gate and gate, with licon.11 rounded up to the contact's diffusion enclosure
CONTACT_COLUMN = 2 * rule("licon.5c") + rule("licon.1")
GATE_BAR = rule("licon.1") + 2 * rule("licon.8a")
GATE_GAP = max(rule("licon.9"), 190)
STRAP = rule("ct.1") // 2 + rule("met1.4")
LATCHUP = {"nfet": "LU.2 (n diffusion within 15 um of a p tap)", "pfet": "LU.3 (p diffusion within 15 um of an n tap)"}


@dataclasses.dataclass(frozen=True)
class Mos:
    kind: str
    w: float
    l: float
    nf: int = 1
    m: int = 1
    kit: str = tech.KIT

    def __post_init__(self):
        tech.check_kit(self.kit)
        if self.kind not in MODELS:
            raise ValueError(f"unknown device kind {self.kind!r}, expected one of {sorted(MODELS)}")
        whole(self, "nf", 1)
        whole(self, "m", 1)
        if um(self.l) < rule("poly.1b"):
            raise ValueError(f"L = {self.l} um is under the least 5 V gate length of {rule('poly.1b') / 1000} um")
        if um(self.l) > rule("model.lmax"):
            raise ValueError(f"L = {self.l} um is past {self.model}'s last model bin, "
                             f"L = {decimal(rule('model.lbin') / 1000)} to {decimal(rule('model.lmax') / 1000)} um")
        split = f"W = {self.w} um in {self.nf} finger{'s' if self.nf > 1 else ''}"
        if um(self.w) < self.nf * rule("model.wmin"):
            raise ValueError(f"{split} is under {decimal(rule('model.wmin') / 1000)} um a finger")
        if um(self.w) % (self.nf * tech.GRID):
            raise ValueError(f"W = {self.w} um does not split into {self.nf} fingers on the {tech.GRID} nm grid")
        if self.finger_width > rule("model.wmax"):
            raise ValueError(f"{split} is past {self.model}'s last model bin, "
                             f"{decimal(rule('model.wbin') / 1000)} to {decimal(rule('model.wmax') / 1000)} um a finger")
        if self.finger_width > widest_finger():
            raise ValueError(f"{split} puts diffusion out of the body tap's reach under {LATCHUP[self.kind]}. "
                             f"One tap strip reaches fingers of at most {decimal(widest_finger() / 1000)} um. "
                             f"{_fingers_for(self.w)}")

    @property
    def name(self):
        return f"{self.kind}5_w{number(self.w)}_l{number(self.l)}_nf{self.nf}_m{self.m}"

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def ports(self):
        return PORTS

    @property
    def finger_width(self):
        return um(self.w) // self.nf

    @property
    def fingers(self):
        return self.nf * self.m


class Column(typing.NamedTuple):
    """Heights in a finger's source or drain column, from the diffusion's bottom edge at 0."""

    licons: list
    li_bottom: int
    li_top: int
    mcons: list
    strap_bottom: int
    strap_top: int
    bus_bottom: int
    bus_top: int
    tap_top: int


def column(width):
    licons = spread(rule("licon.5a"), width - rule("licon.5a"), rule("licon.1"), rule("licon.2"))
    li_bottom = licons[0] - rule("li.5")
    li_top = licons[-1] + rule("licon.1") + rule("li.5")
    mcons = spread(li_bottom, li_top, rule("ct.1"), rule("ct.2"))
    strap_bottom = mcons[0] - rule("met1.5")
    strap_top = mcons[-1] + rule("ct.1") + rule("met1.5")
    bus_top = strap_bottom - rule("met1.2")
    bus_bottom = bus_top - 2 * STRAP
    tap_top = min(bus_bottom - rule("met1.2") - rule("met1.4"), -rule("difftap.15b"))
    return Column(licons, li_bottom, li_top, mcons, strap_bottom, strap_top, bus_bottom, bus_top, tap_top)


def tap_reach(width):
    """Distance from the top of the tap strip's contacts to the top of a finger."""
    return width - (column(width).tap_top - rule("licon.5c"))


@functools.cache
def widest_finger():
    """The widest finger that, with every narrower one, lies within the tap strip's reach."""
    width = rule("model.wmin")
    while tap_reach(width + tech.GRID) <= rule("lu.reach"):
        width += tech.GRID
    return width


def _fingers_for(w):
    """The least finger count that splits W on the grid within the widest finger."""
    total = um(w)
    least = -(-total // widest_finger())
    for count in range(least, total // rule("model.wmin") + 1):
        if total % (count * tech.GRID) == 0:
            return f"Ask for nf = {count}, the least finger count that fits."
    return "No finger count splits this W on the grid within that width, so ask for another W."


def sketch(device):
    """The device in nm, diffusion from (x0, 0), with the box it needs."""
    shapes = Sketch()
    nmos = device.kind == "nfet"
    length = um(device.l)
    width = device.finger_width
    count = device.fingers
    pitch = length + CONTACT_COLUMN
    # hvi and hvntm end at the cell's sides
    margin = max(rule("difftap.22"), rule("hvntm.3")) if nmos else rule("difftap.17")
    x0 = margin
    span = count * length + (count + 1) * CONTACT_COLUMN
    columns = [x0 + CONTACT_COLUMN // 2 + index * pitch for index in range(count + 1)]
    half = rule("licon.1") // 2

    # diffusion and gates
    shapes.rect("diff", x0, 0, x0 + span, width)
    licons, li_bottom, li_top, mcons, strap_bottom, strap_top, bus_bottom, bus_top, tap_top = column(width)

    # gate bar over the diffusion, contacted above every source column
    bar_bottom = max(width + GATE_GAP, strap_top + rule("met1.2") - (rule("licon.8a") - rule("met1.5")))
    bar_top = bar_bottom + GATE_BAR
    contact_bottom = bar_bottom + rule("licon.8a")
    contact_top = contact_bottom + rule("licon.1")
    for index in range(count):
        left = x0 + CONTACT_COLUMN + index * pitch
        shapes.rect("poly", left, -rule("poly.8"), left + length, bar_bottom)
    shapes.rect("poly", x0, bar_bottom, x0 + span, bar_top)
    sources = columns[0::2]
    drains = columns[1::2]
    for x in sources:
        shapes.rect("licon", x - half, contact_bottom, x + half, contact_top)
    shapes.rect("npc", sources[0] - half - rule("npc.5"), contact_bottom - rule("npc.5"),
                sources[-1] + half + rule("npc.5"), contact_top + rule("npc.5"))
    shapes.rect("li", sources[0] - half - rule("li.5"), contact_bottom, sources[-1] + half + rule("li.5"), contact_top)
    pad_height = rule("ct.1") + 2 * rule("met1.5")
    pad = max(tech.ceil_grid(rule("met1.6") / pad_height / 2), rule("ct.1") // 2 + rule("met1.4"))
    shapes.rect("mcon", sources[0] - half, contact_bottom, sources[0] + half, contact_top)
    pad_box = (sources[0] - pad, contact_bottom - rule("met1.5"), sources[0] + pad, contact_top + rule("met1.5"))
    shapes.rect("met1", *pad_box)
    shapes.port("g", *pad_box)

    # source and drain columns
    for x in columns:
        for y in licons:
            shapes.rect("licon", x - half, y, x + half, y + rule("licon.1"))
        shapes.rect("li", x - half, li_bottom, x + half, li_top)
        for y in mcons:
            shapes.rect("mcon", x - half, y, x + half, y + rule("ct.1"))
    for x in drains:
        shapes.rect("met1", x - STRAP, strap_bottom, x + STRAP, pad_box[3])
    drain_bus = (drains[0] - STRAP, pad_box[1], drains[-1] + STRAP, pad_box[3])
    shapes.rect("met1", *drain_bus)
    shapes.port("d", *drain_bus)
    for x in sources:
        shapes.rect("met1", x - STRAP, bus_bottom, x + STRAP, strap_top)
    source_bus = (sources[0] - STRAP, bus_bottom, sources[-1] + STRAP, bus_top)
    shapes.rect("met1", *source_bus)
    shapes.port("s", *source_bus)

    # body tap strip under the source bus
    right = x0 + span + margin
    tap_bottom = tap_top - CONTACT_COLUMN
    tap_inset = rule("difftap.22") if nmos else rule("difftap.19")
    licon_bottom = tap_bottom + rule("licon.5c")
    shapes.rect("tap", tap_inset, tap_bottom, right - tap_inset, tap_top)
    for x in spread(tap_inset + rule("licon.7"), right - tap_inset - rule("licon.7"), rule("licon.1"), rule("licon.2")):
        shapes.rect("licon", x, licon_bottom, x + rule("licon.1"), licon_bottom + rule("licon.1"))
    for x in spread(tap_inset, right - tap_inset, rule("ct.1"), rule("ct.2")):
        shapes.rect("mcon", x, licon_bottom, x + rule("ct.1"), licon_bottom + rule("ct.1"))
    shapes.rect("li", 0, licon_bottom, right, licon_bottom + rule("licon.1"))
    body = (0, licon_bottom - rule("met1.4"), right, licon_bottom + rule("ct.1") + rule("met1.4"))
    shapes.rect("met1", *body)
    shapes.port("b", *body)

    # implants and wells to the boundary, so that copies abut
    bottom = tap_bottom - tap_inset
    top = bar_top + rule("difftap.3") // 2
    split = tap_top + rule("nsd.5a")
    shapes.rect("hvi", 0, bottom, right, top)
    if nmos:
        shapes.rect("psdm", 0, bottom, right, split)
        shapes.rect("nsdm", 0, split, right, top)
        shapes.rect("hvntm", 0, -rule("hvntm.3"), right, top)
    else:
        shapes.rect("nwell", 0, bottom, right, top)
        shapes.rect("nsdm", 0, bottom, right, split)
        shapes.rect("psdm", 0, split, right, top)
    return shapes, (0, bottom, right, top)


def draw(layout, device):
    shapes, box = sketch(device)
    return shapes.cell(layout, device.name, box)
