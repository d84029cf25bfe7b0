import pathlib

import klayout.db as db

from longleaf import tech


METALS = ("met1", "met2", "met3", "met4")


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def layer(layout, name):
    return layout.layer(*tech.LAYERS[name])


def region(top, name):
    """The merged shapes of one layer in top and every cell under it."""
    return db.Region(top.begin_shapes_rec(layer(top.layout(), name))).merged()


def rect(cell, name, left, bottom, right, top):
    if right <= left or top <= bottom:
        raise ValueError(f"empty {name} rectangle {left, bottom, right, top}")
    cell.shapes(layer(cell.layout(), name)).insert(db.Box(left, bottom, right, top))


def spread(start, stop, size, space):
    """Lower edges of the most cuts of one size that fit in [start, stop], centred on the grid."""
    count = (stop - start - size) // (size + space) + 1
    if count < 1:
        raise ValueError(f"no {size} nm cut fits in {stop - start} nm")
    span = count * size + (count - 1) * space
    first = start + (stop - start - span) // 2
    first -= first % tech.GRID
    return [first + index * (size + space) for index in range(count)]


def cuts(cell, name, left, bottom, right, top, size, space):
    """An array of square cuts inside the given rectangle."""
    for x in spread(left, right, size, space):
        for y in spread(bottom, top, size, space):
            rect(cell, name, x, y, x + size, y + size)


def port(cell, text, left, bottom, right, top, metal="met1"):
    """A port: the pin shape on its metal and the label at the centre."""
    if metal not in METALS:
        raise ValueError(f"no port layers for {metal}")
    rect(cell, f"{metal}_pin", left, bottom, right, top)
    x = (left + right) // 2
    y = (bottom + top) // 2
    cell.shapes(layer(cell.layout(), f"{metal}_label")).insert(db.Text(text, x, y))


def boundary(cell, width, height):
    rect(cell, "boundary", 0, 0, width, height)


def write_gds(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    # fixed timestamps keep the bytes equal from run to run
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def read_gds(path):
    """The layout of a GDS and its one top cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]
