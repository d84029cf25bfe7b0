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
