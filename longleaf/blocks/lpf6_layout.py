import argparse
import dataclasses
import pathlib
import sys

import klayout.db as db

from longleaf import build, draw, report, tech
from longleaf.blocks import lpf6, maze, ota
from longleaf.blocks.maze import PITCH
from longleaf.tech import um

NAME = "lpf6"
KEYS = {"cell_gap", "driver_gap", "leg_gap", "ota_gap", "bank_gap", "slice_gap", "channel", "top_gap", "edge", "rail"}
# nets taken up and routed again, in all, before the filter is refused
RIP_LIMIT = 400
# the parts of the size report, by their instances' names, in the order of the plan's area budget
PARTS = {"banks": ("Xbank",), "legs": ("Xleg",), "otas": ("Xota",), "bias and drivers": ("Xbias", "Xcopy", "MN", "MP")}
# nets routed first get the shortest wires: summing nodes, then outputs, then the rest
ORDER = ("s", "o", "mode", "trim", "vss", "vdd", "vcm", "bias", "copy", "iref", "in")


@dataclasses.dataclass
class Placed:
    name: str
    cell: db.Cell
    trans: db.Trans
    nets: dict

    @property
    def box(self):
        box = self.cell.bbox().transformed(self.trans)
        return (box.left, box.bottom, box.right, box.top)


def floorplan(path):
    """The layout's spacings in nm, from its parameter file."""
    data = build.load(path)
    table = data.get("floorplan")
    if not isinstance(table, dict) or set(data) != {"floorplan"}:
        raise ValueError(f"{path}: needs one [floorplan] table and nothing else")
    if set(table) != KEYS:
        missing, unknown = sorted(KEYS - set(table)), sorted(set(table) - KEYS)
        raise ValueError(f"{path}: [floorplan] " + "; ".join(
            text for text in (missing and f"missing {', '.join(missing)}", unknown and f"unknown {', '.join(unknown)}")
            if text))
    spacing = {}
    for key, value in table.items():
        try:
            spacing[key] = um(value)
        except (TypeError, ValueError) as error:
            raise ValueError(f"{path}: [floorplan] {key}: {error}") from None
        if spacing[key] < 0:
            raise ValueError(f"{path}: [floorplan] {key} = {value} is negative")
    return spacing


def _cells(layout, filter_path, top_path, ota_path):
    cells = {lpf6.OTA_SYMBOL: ota.draw_ota(layout, ota.read(ota_path))}
    for section, item in build.read(filter_path) + build.read(top_path):
        cells[item.name] = build.GENERATORS[section][1](layout, item)
        if section == "mos":
            cells[f"{lpf6.KIT_SYMBOLS}/{item.kind}_g5v0d10v5.sym"] = cells[item.name]
    return cells


def _size(cell):
    box = cell.bbox()
    return box.width(), box.height()


def _at(cell, x, y, rotation=0, mirror=False):
    """A transformation that puts the cell's box, turned and mirrored, with its lower left corner at (x, y)."""
    trans = db.Trans(rotation, mirror, 0, 0)
    box = cell.bbox().transformed(trans)
    return db.Trans(rotation, mirror, x - box.left, y - box.bottom)


def place(used, cells, spacing, order):
    """Every instance in its place.

    The slices stand in signal order. Each is a column of legs, the OTA turned upright with its inputs at its ends,
    and its two banks mirrored about the OTA's centre line, under a row of the bias mirrors.
    """
    by_name = {item.name: item for item in used}
    gap = spacing["cell_gap"]
    ota_cell = cells[lpf6.OTA_SYMBOL]
    ota_width, ota_height = _size(ota_cell)[1], _size(ota_cell)[0]
    legs = {(half, k): sorted((item for item in used if item.name.startswith(f"Xleg{half}{k}_")),
                              key=lambda item: int(item.name.split("_")[1]))
            for k in range(1, order + 1) for half in lpf6.HALVES}
    leg_cell = cells[legs[("p", 1)][0].symbol]
    # legs turned so that their switch ends face the OTA
    leg_width, leg_height = _size(leg_cell)[1], _size(leg_cell)[0]
    leg_pitch = leg_height + spacing["leg_gap"]
    banks = {(half, k): cells[by_name[f"Xbank{half}{k}"].symbol] for k in range(1, order + 1) for half in lpf6.HALVES}
    bank_column = max(_size(banks[("p", k)])[1] + _size(banks[("n", k)])[1] for k in range(1, order + 1)) + gap
    leg_column = max(len(legs[("p", k)]) + len(legs[("n", k)]) for k in range(1, order + 1)) * leg_pitch
    row_height = max(ota_height, bank_column, leg_column)

    # drivers in a column left of the first slice, a pfet beside each nfet
    drivers = sorted({item.name[2:] for item in used if item.name.startswith("MN")})
    nfet, pfet = cells[by_name[f"MN{drivers[0]}"].symbol], cells[by_name[f"MP{drivers[0]}"].symbol]
    driver_width = _size(nfet)[0] + spacing["driver_gap"] + _size(pfet)[0]
    driver_pitch = max(_size(nfet)[1], _size(pfet)[1]) + spacing["driver_gap"]
    row_y = spacing["rail"] + spacing["channel"]
    centre = row_y + row_height // 2
    centre -= centre % tech.GRID
    left = spacing["edge"]
    placed = []
    for index, name in enumerate(drivers):
        y = row_y + index * driver_pitch
        placed.append(Placed(f"MN{name}", nfet, _at(nfet, left, y), by_name[f"MN{name}"].nets))
        placed.append(Placed(f"MP{name}", pfet, _at(pfet, left + _size(nfet)[0] + spacing["driver_gap"], y), by_name[f"MP{name}"].nets))

    x = left + driver_width + spacing["slice_gap"]
    slices = []
    for k in range(1, order + 1):
        slices.append(x)
        # legs into the summing node at the OTA's upper end above the centre, the others below
        for index, item in enumerate(legs[("p", k)]):
            y = row_y + row_height - (index + 1) * leg_pitch + spacing["leg_gap"]
            placed.append(Placed(item.name, leg_cell, _at(leg_cell, x, y, 1), item.nets))
        for index, item in enumerate(legs[("n", k)]):
            placed.append(Placed(item.name, leg_cell, _at(leg_cell, x, row_y + index * leg_pitch, 1), item.nets))
        ota_x = x + leg_width + spacing["ota_gap"]
        placed.append(Placed(f"Xota{k}", ota_cell, _at(ota_cell, ota_x, centre - ota_height // 2, 1),
                             by_name[f"Xota{k}"].nets))
        bank_x = ota_x + ota_width + spacing["bank_gap"]
        bank_n, bank_p = banks[("n", k)], banks[("p", k)]
        placed.append(Placed(f"Xbankn{k}", bank_n, _at(bank_n, bank_x, centre - gap // 2 - _size(bank_n)[1]),
                             by_name[f"Xbankn{k}"].nets))
        placed.append(Placed(f"Xbankp{k}", bank_p, _at(bank_p, bank_x, centre + gap // 2, 0, True),
                             by_name[f"Xbankp{k}"].nets))
        x = bank_x + max(_size(bank_n)[0], _size(bank_p)[0]) + spacing["slice_gap"]

    # the bias master at the input end of the mirror row, each copy over its own slice where there is room
    mirror_y = row_y + row_height + spacing["top_gap"]
    master = cells[by_name["Xbias"].symbol]
    placed.append(Placed("Xbias", master, _at(master, left, mirror_y), by_name["Xbias"].nets))
    end = left + _size(master)[0]
    for k in range(1, order + 1):
        copy = cells[by_name[f"Xcopy{k}"].symbol]
        copy_x = max(slices[k - 1], end + spacing["slice_gap"])
        placed.append(Placed(f"Xcopy{k}", copy, _at(copy, copy_x, mirror_y), by_name[f"Xcopy{k}"].nets))
        end = copy_x + _size(copy)[0]
    right = max(x - spacing["slice_gap"], end) + spacing["edge"]
    height = max(box[3] for box in (item.box for item in placed)) + spacing["top_gap"] + spacing["rail"]
    return placed, (0, 0, right, height)


def _rank(net):
    for index, prefix in enumerate(ORDER):
        if net.startswith(prefix):
            return index
    return len(ORDER)


def draw_filter(layout, filter_path, top_path, ota_path, floorplan_path):
    """The filter's top cell with every instance placed, every pin joined and every port labelled."""
    spacing = floorplan(floorplan_path)
    resistor, mirrors, devices = lpf6.parts(filter_path, top_path)
    data = build.load(filter_path)
    used = lpf6.instances(data, resistor, mirrors, devices)
    cells = _cells(layout, filter_path, top_path, ota_path)
    placed, die = place(used, cells, spacing, data["order"])
    top = layout.create_cell(NAME)
    for item in placed:
        top.insert(db.CellInstArray(item.cell.cell_index(), item.trans))

    pins = []
    for item in placed:
        names = {pin.lower(): net for pin, net in item.nets.items()}
        for text, box, metal in _ports(item.cell):
            moved = box.transformed(item.trans)
            if text not in names:
                raise ValueError(f"{item.name}: port {text} has no net")
            pins.append(maze.Pin(names[text], metal, (moved.left, moved.bottom, moved.right, moved.top), item.box))
    router = maze.Router(top, (PITCH, PITCH, die[2] - PITCH, die[3] - PITCH), pins, [item.box for item in placed])
    grid = router.grid

    # supply rails along the bottom and the top, three nodes high
    rails = {"vss": range(0, 3), "vdd": range(grid.ny - 3, grid.ny)}
    extra = {}
    labels = []
    for net, rows in rails.items():
        half = maze.WIDTH["met2"] // 2
        box = (grid.x(0) - half, grid.y(rows[0]) - half, grid.x(grid.nx - 1) + half, grid.y(rows[-1]) + half)
        router.shapes.rect("met2", *box)
        grid.block("met2", box, net)
        extra[net] = [[("met2", row, column) for row in rows for column in range(grid.nx)]]
        labels.append((net, box[0], box[1], box[0] + 2000, box[3], "met2"))

    for pin in sorted(pins, key=lambda pin: (pin.cell, pin.box, pin.net)):
        router.access(pin)

    # ports at the left edge, outputs at the right, each on the row of its net's nearest pin
    ports = {}
    taken = set()
    for port in [port for port in lpf6.PORTS if port not in rails]:
        column = grid.nx - 1 if port in lpf6.OUTPUTS else 0
        nodes = [node for group in router.targets.get(port, []) for node in group]
        if not nodes:
            raise ValueError(f"port {port} reaches no pin")
        nearest = min(nodes, key=lambda node: (abs(node[2] - column), node))
        free = [row for row in range(3, grid.ny - 3) if not taken & {(column, row + step) for step in (-2, -1, 0, 1, 2)}
                and grid.free("met3", row, column, grid.net_id(port))]
        if not free:
            raise ValueError(f"no room on the edge for port {port}")
        row = min(free, key=lambda row: (abs(row - nearest[1]), row))
        taken.add((column, row))
        ports[port] = ("met3", row, column)
    for port, node in ports.items():
        half = maze.WIDTH["met3"] // 2
        x, y = grid.x(node[2]), grid.y(node[1])
        edge = 0 if node[2] == 0 else die[2]
        box = (min(edge, x - half), y - half, max(edge, x + half), y + half)
        router.shapes.rect("met3", *box)
        grid.block("met3", box, port)
        labels.append((port, *box, "met3"))
        extra[port] = [[node]]

    nets = sorted({pin.net for pin in pins} | set(extra), key=lambda net: (_rank(net), net))
    maze.route_all(router, nets, extra, RIP_LIMIT)
    router.shapes.cell(layout, f"{NAME}_wires", die)
    wires = layout.cell(f"{NAME}_wires")
    top.insert(db.CellInstArray(wires.cell_index(), db.Trans()))
    for text, *box, metal in labels:
        draw.port(top, text, *box, metal=metal)
    draw.boundary(top, die[2], die[3])
    return top, placed


def _box(cell):
    box = cell.bbox()
    return (box.left, box.bottom, box.right, box.top)


def _ports(cell):
    from longleaf.cells import common
    return common.ports(cell)


def build_filter(filter_path, top_path, ota_path, floorplan_path, out):
    layout = draw.new_layout()
    top, placed = draw_filter(layout, filter_path, top_path, ota_path, floorplan_path)
    out = pathlib.Path(out)
    for folder in ("gds", "reports"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    draw.write_gds(layout, out / "gds" / f"{NAME}.gds")
    (out / "reports" / f"{NAME}.toml").write_text(report.header(floorplan_path) + report.report(top))
    areas = report.parts([(item.name, item.box) for item in placed], _box(top), PARTS)
    (out / "reports" / f"{NAME}_parts.toml").write_text(report.header(floorplan_path) + report.parts_report(areas))
    return top


def main():
    parser = argparse.ArgumentParser(prog="python -m longleaf.blocks.lpf6_layout", description="draw the filter")
    parser.add_argument("filter")
    parser.add_argument("top")
    parser.add_argument("ota")
    parser.add_argument("floorplan")
    parser.add_argument("--out", default="build")
    arguments = parser.parse_args()
    try:
        build_filter(arguments.filter, arguments.top, arguments.ota, arguments.floorplan, arguments.out)
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
