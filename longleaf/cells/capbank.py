import dataclasses
import functools
import itertools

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
        if um(self.size) > rule("capm.6"):
            raise ValueError(f"a unit of {self.size} um is past the largest capm side of {rule('capm.6') / 1000} um")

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
MARGIN = 800            # array sheets to the boundary, half the met5 spacing
ROW_GAP = 1000          # n diffusion to the pfets' n-well
OUT_BUS = 400           # the bottom plate's met3 beside the array, where the off switches land
LANDING = 800           # a plate's met3 landing, via2 at its outer end and via3 at its inner end
LINE = 200              # met2 lines of the switches
STEP = 460              # met2 lines with via1 landings, centre to centre
BAR = 400               # met3 bar of the input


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
            self.switch("nfet", bit)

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

    def switch(self, kind, bit):
        """The switch of a bit: switch_w for each unit, in the fewest fingers that the body tap reaches."""
        width = 2**bit * um(self.switch_w)
        count = -(-width // mos.widest_finger())
        while width % (count * tech.GRID):
            count += 1
        return mos.Mos(kind, width / 1000, SWITCH_LENGTH, count, kit=self.kit)

    def fingers(self):
        """MOSFET fingers of the bank: an on nfet, an off nfet and an off pfet for each bit."""
        return sum(self.switch(kind, bit).fingers for bit in range(self.bits) for kind in ("nfet", "nfet", "pfet"))

    def counts(self):
        """Units of each net: 'in' for the fixed part and each bit by its number."""
        return {"in": self.fixed, **{bit: 2**bit for bit in reversed(range(self.bits))}}

    @functools.cached_property
    def plan(self):
        """Columns and live rows, bottom to top, of the least bank that draws."""
        return _best(self)

    @property
    def columns(self):
        return self.plan[0]

    def rows(self):
        """Live rows bottom to top, each a list of (net, column, shifted) places."""
        return self.plan[1]

    def dummies(self):
        """The ring: a row below and above the array, each one place longer, and a unit at each row's right end."""
        return 2 * (self.columns + 1) + len(self.rows())

    def units(self):
        return sum(self.counts().values()) + self.dummies()


class NoFit(ValueError):
    """The switches of an arrangement do not fit beside its rows."""


def blocks(bank, columns):
    """Rows of each net that fills whole rows, with the rows of the nets too small to fill one.

    A small net takes the left end of a row whose right end belongs to a large net, so that every
    net owns a left row end. Returns the blocks of the assignment with the fewest rows, or None.
    """
    counts = bank.counts()
    hosts = [net for net, count in counts.items() if count >= columns]
    guests = [net for net, count in counts.items() if count < columns]
    if not hosts:
        return None
    best = None
    for choice in itertools.product(hosts, repeat=len(guests)):
        taken = dict.fromkeys(hosts, 0)
        shared = {host: [] for host in hosts}
        for guest, host in zip(guests, choice):
            share = min(columns - counts[guest], counts[host] - columns - taken[host])
            if share < 1:
                break
            taken[host] += share
            shared[host].append([(guest, column, False) for column in range(counts[guest])]
                                + [(host, column, True) for column in range(columns - share, columns)])
        else:
            found = []
            for host in hosts:
                rest = counts[host] - taken[host]
                rows = [[(host, column, False) for column in range(rest % columns)]] if rest % columns else []
                rows += [[(host, column, False) for column in range(columns)] for _ in range(rest // columns)]
                found.append(rows + shared[host])
            height = sum(len(rows) for rows in found)
            if best is None or height < best[0]:
                best = (height, found)
    return None if best is None else best[1]


def _orders(found):
    if len(found) <= 4:
        return itertools.permutations(found)
    return [found, found[::-1]]


@functools.cache
def _best(bank):
    best = None
    for columns in range(1, 2 ** max(bank.bits - 1, 1) + 1):
        found = blocks(bank, columns)
        if found is None:
            continue
        for order in _orders(found):
            rows = [row for block in order for row in block]
            for packed in (False, True):
                try:
                    _, box = _draw(bank, columns, rows, packed)
                except NoFit:
                    continue
                area = (box[2] - box[0]) * (box[3] - box[1])
                if best is None or area < best[0]:
                    best = (area, columns, rows, packed)
    if best is None:
        raise NoFit(f"{bank.name}: no arrangement leaves room for the switches")
    return best[1:]


def via3(shapes, x, y):
    common.via(shapes, "via3", "met3", "met4", x, y, rule("via3.1"), rule("via3.5"), rule("m4.3"))


class _Array:
    """Units in rows with a ring of dummies, in nm, the capm of column 0 at x = 0 and the lower ring at y = 0."""

    def __init__(self, bank, columns, rows):
        self.size = size = um(bank.size)
        self.stack = bank.stack
        self.near = rule("capm.2a")
        if self.stack:
            self.overhang = rule("cap2m.3")
            self.apart = max(rule("cap2m.2b") + 2 * rule("cap2m.3"), rule("cap2m.11") + rule("cap2m.3"))
        else:
            self.overhang = -rule("mim.top")
            self.apart = self.near
        self.shift = self.apart - self.near
        shifted = any(place[2] for row in rows for place in row)
        last = self.x(columns - 1, shifted)
        self.ring_x = last + size + self.apart
        ring = [(None, self.x(column, False)) for column in range(columns)] + [(None, self.ring_x)]
        self.rows = [ring] + [[(net, self.x(column, moved)) for net, column, moved in row] + [(None, self.ring_x)]
                              for row in rows] + [ring]
        self.y = [0]
        for lower, upper in zip(self.rows, self.rows[1:]):
            self.y.append(self.y[-1] + size + self.gap(lower, upper))

    def x(self, column, shifted):
        return column * (self.size + self.near) + (self.shift if shifted else 0)

    def gap(self, lower, upper):
        for net, x in lower:
            for other, where in upper:
                if net != other and abs(x - where) < self.size + self.apart:
                    return self.apart
        return self.near

    def segments(self, row):
        """Runs of one net along a row: (net, left capm edge, right capm edge)."""
        runs = []
        for net, x in row:
            if runs and runs[-1][0] == net:
                runs[-1][2] = x + self.size
            else:
                runs.append([net, x, x + self.size])
        return runs

    def plate(self, index, left, right):
        over = self.overhang
        return (left - over, self.y[index] - over, right + over, self.y[index] + self.size + over)

    def top(self):
        return self.y[-1] + self.size

    def draw(self, shapes):
        for index, row in enumerate(self.rows):
            for _, x in row:
                self.unit(shapes, x, self.y[index])
            for net, left, right in self.segments(row):
                shapes.rect("met4", *self.plate(index, left, right))
        # one plate for the units of a net in neighbouring rows
        for index in range(len(self.rows) - 1):
            for net, left, right in self.segments(self.rows[index]):
                for other, start, stop in self.segments(self.rows[index + 1]):
                    low, high = max(left, start), min(right, stop)
                    if net == other and low < high:
                        lower = self.plate(index, low, high)
                        upper = self.plate(index + 1, low, high)
                        shapes.rect("met4", lower[0], lower[3], lower[2], upper[1])
        self.tab(shapes)
        self.sheets(shapes)

    def unit(self, shapes, x, y):
        size = self.size
        shapes.rect("capm", x, y, x + size, y + size)
        inset = rule("mim.via")
        shapes.cuts("via3", x + inset, y + inset, x + size - inset, y + size - inset, rule("via3.1"), rule("via3.2"))
        if self.stack:
            shapes.rect("capm2", x, y, x + size, y + size)
            inset = rule("cap2m.4")
            shapes.cuts("via4", x + inset, y + inset, x + size - inset, y + size - inset, rule("via4.1"), rule("via4.2"))

    def via4_clearance(self):
        """capm edge to the tab's via4, clear of the unit's own via4."""
        return max(rule("cap2m.5"), rule("via4.2") - rule("cap2m.4"))

    def tab(self, shapes):
        """Short the ring to the bottom plate's bus through via3 left of the lower ring, and to met5 through via4."""
        (_, left, right), = self.segments(self.rows[0])
        _, bottom, right, top = self.plate(0, left, right)
        cut = rule("via3.1")
        via3_right = -rule("capm.3") - rule("via3.4")
        reach = via3_right - cut - rule("m4.3")
        if self.stack:
            via4_right = -self.via4_clearance()
            via4_left = via4_right - rule("via4.1")
            reach = min(reach, via4_left - rule("via4.4"))
            cuts = spread(bottom + rule("via4.4"), top - rule("via4.4"), rule("via4.1"), rule("via4.2"))
            for y in cuts:
                shapes.rect("via4", via4_left, y, via4_right, y + rule("via4.1"))
            low = cuts[0] - rule("m5.3")
            high = cuts[-1] + rule("via4.1") + rule("m5.3")
            grow = tech.ceil_grid(max(0, rule("m5.1") - (high - low)) / 2)
            self.tab_met5 = (via4_left - rule("m5.3"), low - grow, 0, high + grow)
            shapes.rect("met5", *self.tab_met5)
        shapes.rect("met4", reach, bottom, left - self.overhang + rule("m4.1"), top)
        shapes.cuts("via3", via3_right - cut, bottom + rule("m4.3"), via3_right, top - rule("m4.3"), cut, rule("via3.2"))

    def sheets(self, shapes):
        enclosure = rule("capm.3")
        self.sheet = (-enclosure, -enclosure, self.ring_x + self.size + enclosure, self.top() + enclosure)
        shapes.rect("met3", *self.sheet)
        self.right = self.sheet[2]
        self.bottom = self.sheet[1]
        if self.stack:
            reach = rule("m5.3") - rule("cap2m.4")
            # down to the tab's met5, which would otherwise leave a step too narrow for m5.1
            shapes.rect("met5", -reach, min(-reach, self.tab_met5[1]), self.ring_x + self.size + reach, self.top() + reach)
            self.right = max(self.right, self.ring_x + self.size + reach)
            self.bottom = min(self.bottom, self.tab_met5[1])

    def exits(self):
        """Each net's left row end: (net, lowest plate edge, highest plate edge), bottom to top."""
        found = []
        for index, row in enumerate(self.rows[1:-1], start=1):
            net = row[0][0]
            if found and found[-1][0] == net and found[-1][3] == index - 1:
                found[-1][2:] = [self.y[index] + self.size + self.overhang, index]
            else:
                found.append([net, self.y[index] - self.overhang, self.y[index] + self.size + self.overhang, index])
        nets = [item[0] for item in found]
        if len(set(nets)) != len(nets):
            raise NoFit(f"a net owns more than one left row end: {nets}")
        return [tuple(item[:3]) for item in found]


def _centre(box):
    return (box[1] + box[3]) // 2


class _Device:
    """A switch as mos.sketch draws it, with the heights of its pads."""

    def __init__(self, device):
        self.shapes, self.box = mos.sketch(device)
        self.ports = {text: (x0, y0, x1, y1) for text, x0, y0, x1, y1, _ in self.shapes.ports}
        self.gate = _centre(self.ports["g"])
        self.source = _centre(self.ports["s"])
        self.strap = self.ports["s"][3] + rule("met1.2")

    def x(self, port):
        return self.ports[port][0] + mos.STRAP if port != "g" else (self.ports["g"][0] + self.ports["g"][2]) // 2


def _draw(bank, columns, rows, packed):
    shapes = Sketch()
    array = _Array(bank, columns, rows)
    array.draw(shapes)
    sheet = array.sheet
    via1_half = rule("via.1a") // 2 + max(rule("via.5a"), rule("met2.5"))
    via2_half = rule("via2.1a") // 2 + rule("via2.4a")
    via3_reach = rule("via3.1") // 2 + rule("m4.3")

    # columns of the switch block, outward from the array
    bus = (sheet[0] - OUT_BUS, sheet[0])
    outer = min(bus[0] - rule("met3.3cd"), -rule("capm.11"))
    land = (outer - LANDING, outer)
    plate_via = land[0] + rule("via2.1a") // 2 + rule("via2.5")
    plate_via3 = land[1] - rule("via3.1") // 2 - rule("via3.5")
    devices = {bit: [_Device(bank.switch(kind, bit)) for kind in ("nfet", "nfet", "pfet")] for bit in range(bank.bits)}
    widths = [max(devices[bit][index].box[2] for bit in devices) for index in range(3)]
    p_left = land[0] - widths[2]
    off_left = p_left - ROW_GAP - widths[1]
    on_left = off_left - widths[0]
    lefts = (on_left, off_left, p_left)
    in_via = on_left + devices[0][0].x("s") - 2 * via1_half - rule("met2.2") // 2
    in_via -= in_via % tech.GRID
    # the neighbour's ring stands capm.3 and MARGIN from the boundary, so the input's met3 and met4 keep capm.11 from it
    left = in_via - BAR // 2 - (rule("capm.11") - rule("capm.3") - MARGIN)

    # each bit's row of switches beside its row end, bottom to top, its plate line within reach of its strip
    floor = {"box": None, "tb": None, "nfet": None}
    islands = []
    outs = []
    ins = []
    extent = [None, None]
    ports = {}
    for net, low, high in array.exits():
        if net == "in":
            shapes.rect("met4", in_via - BAR // 2, low, sheet[0] + rule("capm.3") - array.overhang, high)
            y = (low + high) // 2
            y -= y % tech.GRID
            via3(shapes, in_via, y)
            ins.append(y)
            ports["in"] = (in_via - BAR // 2, y - BAR // 2, in_via + BAR // 2, y + BAR // 2)
            continue
        row = devices[net]
        gate, source, strap = row[0].gate, row[0].source, row[0].strap
        plate_low = max(source + STEP, strap + via1_half)
        plate_high = gate - STEP
        if plate_low > plate_high:
            raise NoFit(f"bit {net}: no room for the plate line between {plate_low} and {plate_high}")
        bottom = min(device.box[1] for device in row)
        body = min(device.ports["b"][1] for device in row)
        least = None
        if floor["box"] is not None:
            least = max(floor["box"] - bottom, floor["tb"] + via1_half + rule("met1.2") - body,
                        floor["tb"] + STEP - source, floor["nfet"] + rule("hvntm.2") + rule("hvntm.3"))
        elif packed:
            least = sheet[1] - bottom
        ideal = (low + high) // 2 - (plate_low + plate_high) // 2
        origin = ideal if least is None else least if packed else max(least, ideal)
        origin -= origin % tech.GRID
        target = min(max((low + high) // 2, origin + plate_low), origin + plate_high)
        plate_y = target - target % tech.GRID
        strip_y = min(max(plate_y, low + via3_reach), high - via3_reach)
        island = (land[0], min(plate_y - via2_half, strip_y - via3_reach), land[1],
                  max(plate_y + via2_half, strip_y + via3_reach))
        if islands and island[1] < islands[-1][3] + rule("met3.2"):
            raise NoFit(f"bit {net}: its landing meets the one below")
        islands.append(island)
        shapes.rect("met3", *island)
        shapes.rect("met4", land[0], low, sheet[0] + rule("capm.3") - array.overhang, high)
        via3(shapes, plate_via3, strip_y)
        common.via2(shapes, plate_via, plate_y)

        placed = []
        x = {"drain": [], "source": [], "gate": []}
        for device, x0 in zip(row, lefts):
            for name, port in (("drain", "d"), ("source", "s"), ("gate", "g")):
                x[name].append(x0 + device.x(port))
            for layer, a, b, c, d in device.shapes.rects:
                shapes.rect(layer, x0 + a, origin + b, x0 + c, origin + d)
            placed.append({text: (x0 + a, origin + b, x0 + c, origin + d) for text, (a, b, c, d) in device.ports.items()})
            extent[0] = origin + device.box[1] if extent[0] is None else min(extent[0], origin + device.box[1])
            extent[1] = origin + device.box[3] if extent[1] is None else max(extent[1], origin + device.box[3])
        on, off, p = placed
        y_gate, y_source, y_tb = origin + gate, origin + source, origin + gate + STEP

        # plate: every drain to the landing
        for drain in x["drain"]:
            common.via1(shapes, drain, plate_y)
        shapes.rect("met2", x["drain"][0], plate_y - LINE // 2, plate_via, plate_y + LINE // 2)
        # sources: the on switch to the input bar, the off switches to the bottom plate's bus
        for where in x["source"]:
            common.via1(shapes, where, y_source)
        # one landing's height from the bar's via2 to the on switch's via1, which stand too close for a line
        shapes.rect("met2", in_via - via2_half, y_source - via2_half, x["source"][0] + via1_half, y_source + via2_half)
        common.via2(shapes, in_via, y_source)
        ins.append(y_source)
        out_via = (bus[0] + bus[1]) // 2
        shapes.rect("met2", x["source"][1], y_source - LINE // 2, out_via, y_source + LINE // 2)
        common.via2(shapes, out_via, y_source)
        outs.append(y_source)
        # gates: t on the on switch and the p half at pad height, tb from the off switch's pad up a met1 stub
        for where in (x["gate"][0], x["gate"][2]):
            common.via1(shapes, where, y_gate)
        shapes.rect("met2", left, y_gate - LINE // 2, x["gate"][2], y_gate + LINE // 2)
        pad = off["g"]
        shapes.rect("met1", pad[0], pad[1], pad[2], y_tb)
        common.via1(shapes, x["gate"][1], y_tb)
        shapes.rect("met2", left, y_tb - LINE // 2, x["gate"][1], y_tb + LINE // 2)
        ports[f"t{net}"] = (left, y_gate - LINE // 2, left + BAR, y_gate + LINE // 2)
        ports[f"tb{net}"] = (left, y_tb - LINE // 2, left + BAR, y_tb + LINE // 2)
        if "b" not in ports:
            ports["b"] = on["b"]
            ports["vdd"] = p["b"]
        extent[1] = max(extent[1], y_tb + via1_half)
        floor = {"box": max(origin + device.box[3] for device in row), "tb": y_tb,
                 "nfet": max(origin + device.box[3] for device in row[:2])}

    if set(ports) | {"out"} != set(bank.ports):
        raise NoFit(f"ports {sorted(set(bank.ports) - set(ports) - {'out'})} were not drawn")
    # n-well of the p halves and the 5 V marking over the whole block, bars of the input and the bottom plate
    shapes.rect("nwell", p_left, extent[0], p_left + widths[2], extent[1])
    shapes.rect("hvi", on_left, extent[0], p_left + widths[2], extent[1])
    shapes.rect("met3", in_via - BAR // 2, min(ins) - BAR // 2, in_via + BAR // 2, max(ins) + BAR // 2)
    shapes.rect("met3", bus[0], min(min(outs) - via2_half, sheet[1]), bus[1], max(max(outs) + via2_half, sheet[3]))
    for text in ("in", *(f"t{bit}" for bit in range(bank.bits)), *(f"tb{bit}" for bit in range(bank.bits)), "vdd", "b"):
        metal = {"in": "met3", "vdd": "met1", "b": "met1"}.get(text, "met2")
        shapes.port(text, *ports[text], metal=metal)
    shapes.port("out", bus[0], sheet[1], bus[1], sheet[1] + BAR, metal="met3")

    right = array.right + MARGIN
    bottom = min(array.bottom - MARGIN, extent[0], min(outs) - via2_half - MARGIN)
    top = max(sheet[3] + MARGIN, extent[1], max(outs) + via2_half + MARGIN)
    return shapes, (left, bottom, right, top)


def draw_bank(layout, bank):
    shapes, box = bank_sketch(bank)
    return shapes.cell(layout, bank.name, box)


def bank_sketch(bank):
    columns, rows, packed = bank.plan
    return _draw(bank, columns, rows, packed)


def capm_area(bank):
    """Drawn capm of a bank in um2, dummies included; a stacked bank has as much capm2 over it."""
    return bank.units() * bank.size**2
