import dataclasses

import klayout.db as db

from longleaf import draw, tech


def whole(owner, field, least):
    """Refuse a count that is not a whole number of at least least."""
    value = getattr(owner, field)
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise ValueError(f"{field} must be a whole number of at least {least}, not {value!r}")


def decimal(value):
    """A size in um as SPICE and TOML read it: 4 -> 4, 0.50 -> 0.5."""
    return f"{value:.3f}".rstrip("0").rstrip(".")


def number(value):
    """A size for a cell name: 4 -> 4, 0.5 -> 0p5, 0.42 -> 0p42."""
    return decimal(value).replace(".", "p")


@dataclasses.dataclass
class Sketch:
    """Rectangles and ports in nm, placed anywhere, moved to the origin when drawn."""

    rects: list = dataclasses.field(default_factory=list)
    ports: list = dataclasses.field(default_factory=list)

    def rect(self, name, left, bottom, right, top):
        self.rects.append((name, left, bottom, right, top))

    def cuts(self, name, left, bottom, right, top, size, space):
        for x in draw.spread(left, right, size, space):
            for y in draw.spread(bottom, top, size, space):
                self.rect(name, x, y, x + size, y + size)

    def port(self, text, left, bottom, right, top, metal="met1"):
        self.ports.append((text, left, bottom, right, top, metal))

    def cell(self, layout, name, box):
        """Draw into a new cell whose boundary is box (left, bottom, right, top)."""
        left, bottom, right, top = box
        cell = layout.create_cell(name)
        for layer, *edges in self.rects:
            x0, y0, x1, y1 = edges
            if x0 < left or y0 < bottom or x1 > right or y1 > top:
                raise ValueError(f"{name}: {layer} {edges} lies outside the boundary {box}")
            draw.rect(cell, layer, x0 - left, y0 - bottom, x1 - left, y1 - bottom)
        for text, x0, y0, x1, y1, metal in self.ports:
            draw.port(cell, text, x0 - left, y0 - bottom, x1 - left, y1 - bottom, metal)
        draw.boundary(cell, right - left, top - bottom)
        return cell


def via(shapes, cut, lower, upper, x, y, size, lower_enclosure, upper_enclosure):
    """A square cut centred at (x, y) with a square landing on the metal below and above."""
    half = size // 2
    shapes.rect(cut, x - half, y - half, x + half, y + half)
    for layer, enclosure in ((lower, lower_enclosure), (upper, upper_enclosure)):
        shapes.rect(layer, x - half - enclosure, y - half - enclosure, x + half + enclosure, y + half + enclosure)


def via1(shapes, x, y):
    """A via1 centred at (x, y) with its met1 and met2 landings; returns the landing's half width."""
    enclosure = max(tech.rule("via.5a"), tech.rule("met2.5"))
    via(shapes, "via1", "met1", "met2", x, y, tech.rule("via.1a"), enclosure, enclosure)
    return tech.rule("via.1a") // 2 + enclosure


def via2(shapes, x, y):
    """A via2 centred at (x, y) with its met2 and met3 landings."""
    via(shapes, "via2", "met2", "met3", x, y, tech.rule("via2.1a"), tech.rule("via2.4a"), tech.rule("via2.5"))


def size(cell):
    """Width and height of a drawn cell in nm, from its boundary."""
    box = cell.bbox()
    return box.width(), box.height()


def pair(layout, cell, ports, shared):
    """Two copies side by side at the cell's own pitch.

    Ports named in shared keep their name on both copies, the others get
    suffixes 0 and 1.
    """
    width, height = size(cell)
    top = layout.create_cell(f"{cell.name}_pair")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(width, 0)))
    for text, box, metal in ports:
        for index, offset in enumerate((0, width)):
            name = text if text in shared else f"{text}{index}"
            draw.port(top, name, box.left + offset, box.bottom, box.right + offset, box.top, metal)
    draw.boundary(top, 2 * width, height)
    return top


def ports(cell):
    """The ports of a drawn cell: (name, pin box, metal) in drawing order."""
    layout = cell.layout()
    found = []
    for metal in draw.METALS:
        pin_layer = layout.layer(*tech.LAYERS[f"{metal}_pin"])
        label_layer = layout.layer(*tech.LAYERS[f"{metal}_label"])
        boxes = [shape.box for shape in cell.shapes(pin_layer).each()]
        for shape in cell.shapes(label_layer).each():
            point = db.Point(shape.text.x, shape.text.y)
            box = next(box for box in boxes if box.contains(point))
            found.append((shape.text.string, box, metal))
    return found


def connected(layout, cell, chain):
    """Nets of a drawn cell over a chain of metals and vias, each via joining the layers either side of it."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {layer: extractor.make_layer(draw.layer(layout, layer), layer) for layer in chain}
    # a via on capm or capm2 lands on the top plate, not on the metal under it
    for via, plate in (("via3", "capm"), ("via4", "capm2")):
        if via in layers:
            layers[via] = layers[via] - extractor.make_layer(draw.layer(layout, plate), plate)
            extractor.register(layers[via], f"{via}_off_{plate}")
    stack = [layers[layer] for layer in chain]
    for layer in stack:
        extractor.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower, upper)
    extractor.extract_netlist()
    return extractor, layers
