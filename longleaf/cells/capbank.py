import dataclasses
import functools

from longleaf import tech
from longleaf.cells import common, mos
from longleaf.cells.common import Sketch, number, whole
from longleaf.draw import spread
from longleaf.tech import rule, um

MODEL = "sky130_fd_pr__cap_mim_m3_1"
PORTS = ("top", "bottom")

# sw_cap_mim_ca in F/um2 and sw_cap_mim_dw in um of the kit's cap corners
MIM_CORNERS = {"typical": (2.0e-15, 0.150), "high": (2.23e-15, 0.245), "low": (1.78e-15, 0.055)}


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


def unit(shapes, size, x, y, length=None):
    """One unit, size wide and length (by default size) high, with its lower left capm corner at (x, y).

    Returns its met3 and the met4 of top and bottom.
    """
    length = size if length is None else length
    plate = rule("mim.plate")
    via = rule("via3.1")
    right = x + size
    strip = (right + rule("mim.strip"), y - plate + rule("via3.4"),
             right + rule("mim.strip") + rule("mim.strip_width"), y + length + plate - rule("via3.4"))
    plate_box = (x - plate, y - plate, strip[2] + rule("mim.plate_end"), y + length + plate)
    shapes.rect("capm", x, y, right, y + length)
    shapes.rect("met3", *plate_box)

    # top plate
    inset = rule("mim.top")
    top = (x + inset, y + inset, right - inset, y + length - inset)
    shapes.rect("met4", *top)
    for vx in spread(x + rule("mim.via"), right - rule("mim.via"), via, rule("via3.2")):
        for vy in spread(y + rule("mim.via"), y + length - rule("mim.via"), via, rule("via3.2")):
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


SWITCH_LENGTH = 0.5
MODEL_STACKED = "sky130_fd_pr__cap_mim_m3_2"
WIRE = 340              # lane wire, wide enough for a via3 landing
TRACK = 400             # met3 track of the channel
TRACK_SPACE = 300
IN_SPACE = 2000         # keeps the input track's coupling to the plates, which lowers the span, small
GATE_TRACK = 370
GATE_SPACE = 200
LINE = 200              # met2 and met1 lines of the switches
OUT_BUS = 1000          # the bottom plate's met3 below the array, where the off switches land
MARGIN = 800            # array sheets to the boundary, half the met5 spacing
ROW_GAP = 1000          # n diffusion to the pfets' n-well, and to the next copy


@dataclasses.dataclass(frozen=True)
class CapBank:
    size: float
    bits: int
    fixed: int
    stack: bool = False
    switch_w: float = 0.42
    kit: str = tech.KIT

    def __post_init__(self):
        tech.check_kit(self.kit)
        whole(self, "bits", 1)
        if not isinstance(self.fixed, int) or isinstance(self.fixed, bool):
            raise ValueError(f"fixed must be a whole number of units, not {self.fixed!r}")
        if not isinstance(self.stack, bool):
            raise ValueError(f"stack must be true or false, not {self.stack!r}")
        MimUnit(self.size, self.kit)
        top = 2**self.bits - 1
        if not 1 <= self.fixed <= top // 2:
            raise ValueError(f"a {self.bits}-bit bank holds a fixed part of 1 to {top // 2} units, so that "
                             f"C({top}) is at least 3 C(0), not {self.fixed}")
        least = 2 * rule("cap2m.4") + rule("via4.1")
        if self.stack and um(self.size) < least:
            raise ValueError(f"a stacked unit of {self.size} um cannot hold a via4 on its capm2, "
                             f"which needs a side of {least / 1000} um (cap2m.4)")
        for bit in range(self.bits):
            self.switch("nfet", bit, split=0)

    @property
    def name(self):
        stacked = "_st" if self.stack else ""
        return f"capbank_s{number(self.size)}_b{self.bits}_f{self.fixed}_w{number(self.switch_w)}{stacked}"

    @property
    def ports(self):
        bits = range(self.bits)
        return ("in", "out", *(f"t{bit}" for bit in bits), *(f"tb{bit}" for bit in bits), "vdd", "b")

    @property
    def model(self):
        return MODEL

    @property
    def stacked_model(self):
        return MODEL_STACKED

    def switch(self, kind, bit, split=None):
        """The switch of a bit: switch_w for each unit, in fingers of at most 2**split units."""
        split = self.split if split is None else split
        width = 2**bit * um(self.switch_w)
        count = 2 ** max(bit - split, 0)
        while width // count > mos.widest_finger() or width % (count * tech.GRID):
            count += 1
        return mos.Mos(kind, width / 1000, SWITCH_LENGTH, count, kit=self.kit)

    @functools.cached_property
    def split(self):
        """The most fingers, so the lowest switch row, whose row is no wider than the array."""
        room = _Array(self).width() + 2 * MARGIN
        for split in range(self.bits):
            if _row_width(self, split) <= room:
                return split
        return self.bits - 1

    @property
    def rows(self):
        return 2 ** max(self.bits - 2, 0)

    def columns(self):
        """Nets of the units in each column, bottom to top: 'in', a bit, or None for a dummy."""
        rows = self.rows
        fixed = []
        for start in range(0, self.fixed, rows):
            count = min(rows, self.fixed - start)
            fixed.append(["in"] * count + [None] * (rows - count))
        top = self.bits - 1
        msb = [[top] * rows for _ in range(2**top // rows)]
        middle = [[self.bits - 2] * rows] if self.bits >= 2 else []
        mixed = []
        if self.bits >= 3:
            # smallest bit lowest, so that the longest riser belongs to the heaviest of these bits
            mixed = [sum(([bit] * 2**bit for bit in range(self.bits - 2)), []) + [None]]
        left = fixed[:len(fixed) // 2]
        right = fixed[len(fixed) // 2:]
        return mixed + left + msb[:len(msb) // 2] + middle + msb[len(msb) // 2:] + right

    def units(self):
        """Units of the grid with its ring, dummies included."""
        return (len(self.columns()) + 2) * (self.rows + 2)

    def dummies(self):
        return self.units() - self.fixed - (2**self.bits - 1)


def _segments(nets):
    """Runs of equal nets in a column: (net, first row, last row)."""
    runs = []
    for row, net in enumerate(nets):
        if runs and runs[-1][0] == net:
            runs[-1][2] = row
        else:
            runs.append([net, row, row])
    return runs


def via3(shapes, x, y):
    common.via(shapes, "via3", "met3", "met4", x, y, rule("via3.1"), rule("via3.5"), rule("m4.3"))


class _Array:
    """The unit grid with its ring of dummies, in nm, lower left capm corner of the ring at (0, 0)."""

    def __init__(self, bank):
        self.size = um(bank.size)
        self.stack = bank.stack
        columns = bank.columns()
        rows = bank.rows
        # grid of nets with the ring, None for every dummy
        self.grid = [[None] * (rows + 2)] + [[None] + column + [None] for column in columns] + [[None] * (rows + 2)]
        self.count = len(self.grid)
        self.height = rows + 2
        if self.stack:
            self.overhang = rule("cap2m.3")
            self.edge = rule("cap2m.11")
            self.between = rule("cap2m.2b")
            self.base = rule("cap2m.11") + rule("cap2m.3")
        else:
            self.overhang = -rule("mim.top")
            self.edge = rule("m4.5ab") - rule("mim.top")
            self.between = rule("m4.2")
            self.base = rule("capm.2a")

        # lane wires: lane 0 holds the risers of the first column, lane c + 1 the exit of column c
        self.lanes = [[] for _ in range(len(columns) + 1)]
        if columns:
            first = [run for run in _segments(columns[0]) if run[0] is not None]
            self.lanes[0] = [(run[0], run[1] + 1) for run in first[1:]]
        for index, column in enumerate(columns):
            net, row, _ = _segments(column)[0]
            self.lanes[index + 1].append((net, row + 1))

        # column and row positions of the capm
        self.x = [0]
        for index in range(1, self.count):
            self.x.append(self.x[-1] + self.size + self.gap(len(self.lanes[index - 1]), slotted=index == 1))
        self.y = [0]
        for row in range(1, self.height):
            self.y.append(self.y[-1] + self.size + self.row_gap(row))

    def gap(self, wires, slotted=False):
        if not wires:
            return self.base
        least = 2 * self.edge + wires * WIRE + (wires - 1) * self.between
        if slotted:
            # a slot needs capm.2b between the columns' bottom plates, each capm.3 around its capm
            least = max(least, rule("capm.2b") + 2 * rule("capm.3"))
        return max(self.base, least)

    def row_gap(self, row):
        differs = any(column[row] != column[row - 1] for column in self.grid)
        return self.base if differs else rule("capm.2a")

    def draw(self, shapes):
        for index, column in enumerate(self.grid):
            for row, _ in enumerate(column):
                self.unit(shapes, self.x[index], self.y[row])
            for net, first, last in _segments(column):
                plate = self.plate(index, first, last)
                shapes.rect("met4", *plate)
                if net is None:
                    self.tab(shapes, plate, first, last)
        self.sheets(shapes)

    def plate(self, index, first, last):
        over = self.overhang
        x = self.x[index]
        return (x - over, self.y[first] - over, x + self.size + over, self.y[last] + self.size + over)

    def unit(self, shapes, x, y):
        size = self.size
        shapes.rect("capm", x, y, x + size, y + size)
        inset = rule("mim.via")
        shapes.cuts("via3", x + inset, y + inset, x + size - inset, y + size - inset, rule("via3.1"), rule("via3.2"))
        if self.stack:
            shapes.rect("capm2", x, y, x + size, y + size)
            inset = rule("cap2m.4")
            shapes.cuts("via4", x + inset, y + inset, x + size - inset, y + size - inset, rule("via4.1"), rule("via4.2"))

    def tab(self, shapes, plate, first, last):
        """Short a dummy plate to the bottom plate through via3 beyond the ring, and to met5 at the top."""
        left, bottom, right, top = plate
        cut = rule("via3.1")
        if last == self.height - 1:
            edge = self.y[last] + self.size
            if self.stack:
                reach = self.via4_clearance() + rule("via4.1") + rule("via4.4")
                shapes.rect("met4", left, top, right, edge + reach)
                start = edge + self.via4_clearance()
                shapes.cuts("via4", left + rule("via4.4"), start, right - rule("via4.4"), start + rule("via4.1"),
                            rule("via4.1"), rule("via4.2"))
                start = edge + (reach - cut) // 2
            else:
                shapes.rect("met4", left, top, right, edge + self.tab_reach())
                start = edge + rule("capm.5")
        else:
            edge = self.y[first]
            shapes.rect("met4", left, edge - self.tab_reach(), right, bottom)
            start = edge - rule("capm.5") - cut
        shapes.cuts("via3", left + rule("m4.3"), start, right - rule("m4.3"), start + cut, cut, rule("via3.2"))

    def tab_reach(self):
        return rule("capm.5") + rule("via3.1") + rule("m4.3")

    def via4_clearance(self):
        """capm edge to the tab's via4, clear of the unit's own via4."""
        return max(rule("cap2m.5"), rule("via4.2") - rule("cap2m.4"))

    def top_reach(self):
        if self.stack:
            return self.via4_clearance() + rule("via4.1") + rule("m5.3")
        return self.side_reach()

    def side_reach(self):
        return rule("capm.5") + rule("via3.1") + rule("via3.5")

    def width(self):
        left, _, right, _ = self.box()
        return right - left + 2 * self.side_reach()

    def box(self):
        """Capm extent of the whole grid."""
        return (0, 0, self.x[-1] + self.size, self.y[-1] + self.size)

    def sheets(self, shapes):
        left, bottom, right, top = self.box()
        side = self.side_reach()
        sheet = (left - side, bottom - side - OUT_BUS, right + side, top + self.top_reach())
        risers = [wire for wire in self.lane_wires() if wire[1] == 0]
        if risers:
            # slot the bottom plate under the risers, which would otherwise add to their bits alone
            highest = max(row for _, _, row, _, _ in risers)
            slot_top = self.plate(1, highest, highest)[3]
            if self.stack:
                # cap2m.11 keeps the risers capm.11 from both columns, so the slot lies under them alone;
                # a wider one would lower the span, which the risers' wire raises
                slot_left = min(wire[3] for wire in risers)
                slot_right = max(wire[4] for wire in risers)
                grow = tech.ceil_grid(max(0, rule("met3.3cd") - (slot_right - slot_left)) / 2)
                slot = (slot_left - grow, bottom - side, slot_right + grow, slot_top)
            else:
                # an unstacked lane is too narrow for that, so the slot fills it less capm.3
                slot = (self.x[0] + self.size + rule("capm.3"), bottom - side, self.x[1] - rule("capm.3"), slot_top)
            shapes.rect("met3", sheet[0], sheet[1], slot[0], sheet[3])
            shapes.rect("met3", slot[2], sheet[1], sheet[2], sheet[3])
            shapes.rect("met3", slot[0], sheet[1], slot[2], slot[1])
            shapes.rect("met3", slot[0], slot[3], slot[2], sheet[3])
        else:
            shapes.rect("met3", *sheet)
        if self.stack:
            # met5 over the columns, cut over every lane that holds a wire and joined above the ring,
            # so that no lane wire lies under it; a unit under m5.1 gets a strip of m5.1
            reach = max(rule("m5.3") - rule("cap2m.4"), tech.ceil_grid((rule("m5.1") - self.size) / 2))
            strip_left = left - side
            for index, x in enumerate(self.x):
                if index == self.count - 1:
                    shapes.rect("met5", strip_left, bottom - side, right + side, top)
                elif self.lanes[index]:
                    shapes.rect("met5", strip_left, bottom - side, x + self.size + reach, top)
                    strip_left = self.x[index + 1] - reach
            shapes.rect("met5", left - side, top - self.size, right + side, top + self.top_reach())
        self.sheet = sheet

    def lane_wires(self):
        """Each lane wire as (net, x0, x1, top), top being where it meets its segment."""
        wires = []
        for lane, owned in enumerate(self.lanes):
            left_edge = self.x[lane] + self.size
            right_edge = self.x[lane + 1]
            for order, (net, row) in enumerate(owned):
                if lane == 0:
                    x1 = right_edge - self.edge - order * (WIRE + self.between)
                    x0 = x1 - WIRE
                else:
                    x0 = left_edge + self.edge
                    x1 = x0 + WIRE
                wires.append((net, lane, row, x0, x1))
        return wires

    def exits(self, shapes, bottom_of):
        """Draw every lane wire and its bridge, down to bottom_of(net); returns (net, x centre)."""
        found = []
        for net, lane, row, x0, x1 in self.lane_wires():
            column = 1 if lane == 0 else lane
            plate = self.plate(column, row, row)
            bottom, top = plate[1], plate[3]
            if lane == 0:
                shapes.rect("met4", x0, bottom, plate[0], top)
            else:
                shapes.rect("met4", plate[2], bottom, x1, top)
            shapes.rect("met4", x0, bottom_of(net), x1, top)
            found.append((net, (x0 + x1) // 2))
        return found


def _devices(bank):
    """Switches in row order: on and off n halves of each bit, then the p halves."""
    return ([(role, bit, "nfet") for bit in range(bank.bits) for role in ("on", "off")]
            + [("pass", bit, "pfet") for bit in range(bank.bits)])


def _row_width(bank, split):
    cells = sum(mos.sketch(bank.switch(kind, bit, split))[1][2] for _, bit, kind in _devices(bank))
    return cells + 2 * ROW_GAP


def draw_bank(layout, bank):
    shapes, box = bank_sketch(bank)
    return shapes.cell(layout, bank.name, box)


def bank_sketch(bank):
    shapes = Sketch()
    array = _Array(bank)
    array.draw(shapes)
    sheet_left, sheet_bottom, sheet_right, sheet_top = array.sheet
    row_left = sheet_left - MARGIN

    # channel tracks under the array, one for each bit's plate and one for the input
    nets = [*reversed(range(bank.bits)), "in"]
    first = sheet_bottom - rule("met3.3cd") - TRACK // 2
    track = {net: first - index * (TRACK + TRACK_SPACE) for index, net in enumerate(nets)}
    track["in"] -= IN_SPACE - TRACK_SPACE
    spans = {net: [] for net in nets}
    for net, x in array.exits(shapes, lambda net: track[net] - WIRE // 2):
        via3(shapes, x, track[net])
        spans[net].append(x)
    out_y = sheet_bottom + OUT_BUS // 2

    # switches in one row, flipped so that sources and body face the channel
    devices = _devices(bank)
    row_top = track["in"] - TRACK // 2 - rule("met3.3cd")
    reach = [mos.column(device.finger_width).tap_top - mos.sketch(device)[1][1]
             for device in (bank.switch(kind, 0) for kind in ("nfet", "pfet"))]
    origin = row_top - max(reach)
    cursor = row_left
    outs = []
    gates = {}
    bodies = {"nfet": [], "pfet": []}
    row_bottom = row_top
    for role, bit, kind in devices:
        if role == "pass" and bit == 0:
            cursor += ROW_GAP
        device = bank.switch(kind, bit)
        device_shapes, (_, bottom, width, top) = mos.sketch(device)
        # align the body strips, which reach the sides, so that switches of every width abut
        shift = origin + mos.column(device.finger_width).tap_top
        for layer, x0, y0, x1, y1 in device_shapes.rects:
            shapes.rect(layer, cursor + x0, shift - y1, cursor + x1, shift - y0)
        ports = {text: (cursor + x0, shift - y1, cursor + x1, shift - y0) for text, x0, y0, x1, y1, _ in device_shapes.ports}
        row_bottom = min(row_bottom, shift - top)
        drain_x = ports["d"][0] + mos.STRAP
        source_x = ports["s"][0] + mos.STRAP
        drain_y = (ports["d"][1] + ports["d"][3]) // 2
        source_y = (ports["s"][1] + ports["s"][3]) // 2

        # drain up to the plate's track, source up to the input track or the bottom plate
        common.via1(shapes, drain_x, drain_y)
        shapes.rect("met2", drain_x - LINE // 2, drain_y, drain_x + LINE // 2, track[bit])
        common.via2(shapes, drain_x, track[bit])
        spans[bit].append(drain_x)
        common.via1(shapes, source_x, source_y)
        if role == "on":
            shapes.rect("met2", source_x - LINE // 2, source_y, source_x + LINE // 2, track["in"])
            common.via2(shapes, source_x, track["in"])
            spans["in"].append(source_x)
        else:
            shapes.rect("met2", source_x - LINE // 2, source_y, source_x + LINE // 2, out_y)
            common.via2(shapes, source_x, out_y)
            outs.append(source_x)
        gate = ports["g"]
        gates[role, bit] = ((gate[0] + gate[2]) // 2, (gate[1] + gate[3]) // 2)
        bodies[kind].append(ports["b"])
        cursor += width
    row_right = cursor + ROW_GAP
    shapes.rect("hvi", row_left, row_bottom, cursor, row_top)

    # tracks of the channel, and the bottom plate's bus out to the off switches past the sheet's ends
    half = max(rule("via3.1") // 2 + rule("via3.5"), rule("via2.1a") // 2 + rule("via2.5"))
    shapes.rect("met3", min(outs) - half, sheet_bottom, max(outs) + half, sheet_bottom + OUT_BUS)
    for net in nets:
        shapes.rect("met3", min(spans[net]) - half, track[net] - TRACK // 2, max(spans[net]) + half,
                    track[net] + TRACK // 2)
    low = track["in"]
    shapes.port("in", min(spans["in"]) - half, low - TRACK // 2, min(spans["in"]) - half + TRACK, low + TRACK // 2,
                metal="met3")
    shapes.port("out", sheet_left, out_y - TRACK // 2, sheet_left + TRACK, out_y + TRACK // 2, metal="met3")

    # gates: t drives the on switch and the p half of the off switch, tb the n half
    landing = rule("via.1a") // 2 + max(rule("via.5a"), rule("met2.5"))
    pitch = GATE_TRACK + GATE_SPACE
    for bit in range(bank.bits):
        y = row_bottom - GATE_SPACE - GATE_TRACK // 2 - bit * pitch
        ends = []
        for role in ("on", "pass"):
            x, top = gates[role, bit]
            shapes.rect("met1", x - LINE // 2, y, x + LINE // 2, top)
            common.via1(shapes, x, y)
            ends.append(x)
        shapes.rect("met2", min(ends) - landing, y - GATE_TRACK // 2, max(ends) + landing, y + GATE_TRACK // 2)
        shapes.port(f"t{bit}", min(ends) - landing, y - GATE_TRACK // 2, min(ends) - landing + GATE_TRACK,
                    y + GATE_TRACK // 2, metal="met2")
    pin = row_bottom - GATE_SPACE - bank.bits * pitch - 2 * landing
    for bit in range(bank.bits):
        x, top = gates["off", bit]
        shapes.rect("met1", x - LINE // 2, pin, x + LINE // 2, top)
        shapes.port(f"tb{bit}", x - landing, pin, x + landing, pin + 2 * landing)

    # body of the n switches and n-well of the p switches
    for text, kind in (("b", "nfet"), ("vdd", "pfet")):
        boxes = bodies[kind]
        shapes.port(text, boxes[0][0], boxes[0][1], boxes[-1][2], boxes[0][3])
    box = (row_left, pin, max(row_right, sheet_right + MARGIN), sheet_top + MARGIN)
    return shapes, box


def capm_area(bank):
    """Drawn capm of a bank in um2, dummies included; a stacked bank has as much capm2 over it."""
    return bank.units() * bank.size**2
