import dataclasses

from longleaf import tech
from longleaf.cells.common import Sketch, number
from longleaf.draw import spread
from longleaf.tech import rule, um

MODEL = "sky130_fd_pr__cap_mim_m3_1"
PORTS = ("top", "bottom")

# sw_cap_mim_ca in F/um2 and sw_cap_mim_dw in um of the kit's cap corners
MIM_CORNERS = {"typical": (2.0e-15, 0.150), "high": (2.23e-15, 0.245), "low": (1.77e-15, 0.055)}


def mim_farads(width, length, corner="typical"):
    """Capacitance of one cap_mim_m3_1 from the kit's area term and edge growth."""
    if corner not in MIM_CORNERS:
        raise ValueError(f"unknown cap corner {corner!r}, expected one of {sorted(MIM_CORNERS)}")
    area, growth = MIM_CORNERS[corner]
    return area * (width + growth) * (length + growth)


@dataclasses.dataclass(frozen=True)
class MimUnit:
    size: float
    kit: str = tech.KIT

    def __post_init__(self):
        tech.check_kit(self.kit)
        if um(self.size) < rule("capm.1"):
            raise ValueError(f"a unit of {self.size} um is under the least capm side of {rule('capm.1') / 1000} um")

    @property
    def name(self):
        return f"mim_s{number(self.size)}"

    @property
    def ports(self):
        return PORTS

    @property
    def model(self):
        return MODEL


def unit(shapes, size, x, y):
    """One square unit with its lower left capm corner at (x, y); returns its met3 and the met4 of top and bottom."""
    plate = rule("mim.plate")
    via = rule("via3.1")
    right = x + size
    strip = (right + rule("mim.strip"), y - plate + rule("via3.4"),
             right + rule("mim.strip") + rule("mim.strip_width"), y + size + plate - rule("via3.4"))
    plate_box = (x - plate, y - plate, strip[2] + rule("mim.plate_end"), y + size + plate)
    shapes.rect("capm", x, y, right, y + size)
    shapes.rect("met3", *plate_box)

    # top plate
    inset = rule("mim.top")
    top = (x + inset, y + inset, right - inset, y + size - inset)
    shapes.rect("met4", *top)
    for vx in spread(x + rule("mim.via"), right - rule("mim.via"), via, rule("via3.2")):
        for vy in spread(y + rule("mim.via"), y + size - rule("mim.via"), via, rule("via3.2")):
            shapes.rect("via3", vx, vy, vx + via, vy + via)

    # bottom plate brought up to a met4 strip
    shapes.rect("met4", *strip)
    middle = (strip[0] + strip[2]) // 2
    for vy in spread(strip[1] + rule("m4.3"), strip[3] - rule("m4.3"), via, rule("via3.2")):
        shapes.rect("via3", middle - via // 2, vy, middle + via // 2, vy + via)
    return plate_box, top, strip


def sketch(cell):
    shapes = Sketch()
    plate, top, bottom = unit(shapes, um(cell.size), 0, 0)
    shapes.port("top", *top, metal="met4")
    shapes.port("bottom", *bottom, metal="met4")
    margin = rule("capm.2b") // 2
    return shapes, (plate[0] - margin, plate[1] - margin, plate[2] + margin, plate[3] + margin)


def draw(layout, cell):
    shapes, box = sketch(cell)
    return shapes.cell(layout, cell.name, box)
