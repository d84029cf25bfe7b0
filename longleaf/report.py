from longleaf.cells.common import size


def header(source):
    return f"# made by longleaf.report from {source}\n"


def report(cell):
    """The size of a drawn cell in um and um2, as TOML."""
    width, height = size(cell)
    return (f'cell = "{cell.name}"\n'
            f"width_um = {width / 1000:.3f}\n"
            f"height_um = {height / 1000:.3f}\n"
            f"area_um2 = {width * height / 1e6:.6f}\n")


def parts(boxes, total, groups):
    """The area in um2 that the instances of each group cover by their boxes, and what the rest of total takes.

    boxes holds (instance name, (left, bottom, right, top)) in nm, groups maps a part to the prefixes of its
    instances' names. An instance in no group, or in two, is refused.
    """
    areas = {part: 0 for part in groups}
    for name, (left, bottom, right, top) in boxes:
        found = [part for part, prefixes in groups.items() if name.startswith(tuple(prefixes))]
        if len(found) != 1:
            raise ValueError(f"instance {name} falls in {len(found)} parts")
        areas[found[0]] += (right - left) * (top - bottom)
    left, bottom, right, top = total
    rest = (right - left) * (top - bottom) - sum(areas.values())
    if rest < 0:
        raise ValueError("the parts cover more than the whole")
    return {**{part: area / 1e6 for part, area in areas.items()}, "routing and spacing": rest / 1e6}


def parts_report(areas):
    """The parts' areas as TOML, one key for each part."""
    return "".join(f'{part.replace(" ", "_")}_um2 = {area:.3f}\n' for part, area in areas.items())
