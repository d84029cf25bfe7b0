import dataclasses
import functools
import math
import os
import pathlib
import re

from longleaf import tech

PASSIVES = {"typical": "nom", "high": "high", "low": "low"}

# res_xhigh_po body and head as the kit's continuous model writes them
LENGTH_LOSS = 0.0592
WIDTH_LOSS = 0.056
CROWDING = 0.0672
CROWDING_WIDTH = 0.69
HEAD_OHM_UM = 188.2
HEAD_WIDTH = 1.41
BODY_TC1 = -1.47e-3
BODY_TC1_PER_OHM = -5e-7
BODY_TC2 = 2.7e-6
HEAD_TC1 = -4.3e-4
HEAD_TC2 = -1.3e-5
TNOM = 25.0
SUBSTRATE = (1.2, 41.26e-3, 8.697e-3, 24.0, 39.86)


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "typical"

    def __post_init__(self):
        if self.passives not in PASSIVES:
            raise ValueError(f"corner {self.name}: passives {self.passives!r} are none of {sorted(PASSIVES)}")


def corners(table):
    """Corners from [[corner]] tables of a limits file, res and cap both low or both high as the kit pairs them."""
    found = []
    for entry in table:
        res = entry.get("res", "typical")
        cap = entry.get("cap", "typical")
        if res != cap:
            raise ValueError(f"corner {entry['name']}: res {res} and cap {cap} differ, the kit pairs them")
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), res))
    return found


def _kit_path(kit, relative):
    tech.check_kit(kit)
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit / relative


def folder(kit=tech.KIT):
    path = _kit_path(kit, "libs.tech/combined/continuous")
    if not path.is_dir():
        raise FileNotFoundError(f"missing the kit's continuous models at {path}")
    return path


@functools.cache
def parameter(kind, passives, name, kit=tech.KIT):
    """One .param of the kit's parameters_KIND_CORNER.spice at corner_factor = 1, as every library section sets it."""
    path = folder(kit) / f"parameters_{kind}_{PASSIVES[passives]}.spice"
    text = path.read_text()
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", text, re.M)
    if not match:
        raise ValueError(f"{path} holds no {name} of the form {{a+corner_factor*b}}")
    return float(match[1]) + float(match[2])


@functools.cache
def matching(name, kit=tech.KIT, path=None):
    """One matching constant of the kit's models_global.spice, such as sw_mm_cmim, a plain number."""
    path = pathlib.Path(path) if path else folder(kit) / "models_global.spice"
    for line in path.read_text().splitlines():
        line = line.split(";", 1)[0].split("$", 1)[0]
        if line.lstrip().startswith("*"):
            continue
        found = re.search(rf"(?:^|[\s+]){re.escape(name)}\s*=\s*(\S*)", line, re.I)
        if not found:
            continue
        try:
            value = float(found[1])
        except ValueError:
            raise ValueError(f"{path}: {name} = {found[1]!r} is not a plain number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} = {found[1]!r} is not finite")
        return value
    raise ValueError(f"{path} sets no {name}")


def mim(passives, kit=tech.KIT):
    """Area capacitance in F/um2 and edge growth in um of cap_mim_m3_1 and cap_mim_m3_2."""
    return parameter("cap", passives, "sw_cap_mim_ca", kit), parameter("cap", passives, "sw_cap_mim_dw", kit) * 1e6


def mim_farads(width, length, passives, kit=tech.KIT):
    """One cap_mim_m3_1 or cap_mim_m3_2 of the kit, its sides grown by the edge term."""
    area, growth = mim(passives, kit)
    return area * (width + growth) * (length + growth)


def unit_farads(size, stack, passives, kit=tech.KIT):
    return (2 if stack else 1) * mim_farads(size, size, passives, kit)


def xhigh_parts(width, length, passives, temp, bias=0.0, body_temperature=True, kit=tech.KIT):
    """Body and both heads in ohms of one res_xhigh_po of the kit, r1 at bias volts above the substrate.

    The kit adds sw_polycd, a length in metres, to widths in um, so it is left out (under 1e-8 um).
    ngspice drops the body's tc1 and tc2, because the body's value depends on its voltage and becomes
    a behavioural resistor, so body_temperature=False gives what signoff simulates.
    """
    sheet = parameter("res", passives, "sw_sky130_fd_pr__res_xhigh_po_rs", kit)
    head_factor = parameter("res", passives, "sw_poly_head_res", kit)
    body_length = length - LENGTH_LOSS
    body_width = width - WIDTH_LOSS - CROWDING * max(CROWDING_WIDTH - width, 0.0)
    if body_length <= 0 or body_width <= 0:
        raise ValueError(f"a res_xhigh_po of {width} x {length} um has no body")
    step = temp - TNOM
    body = sheet * body_length / body_width
    if body_temperature:
        body *= 1 + (BODY_TC1 + BODY_TC1_PER_OHM * sheet) * step + BODY_TC2 * step ** 2
    head = HEAD_OHM_UM / (body_width + HEAD_WIDTH) * head_factor
    head *= 1 + HEAD_TC1 * step + HEAD_TC2 * step ** 2
    offset, scale, slope, plateau, centre = SUBSTRATE
    substrate = (offset + scale * math.tanh(slope * (min(-2 * bias, plateau) + centre))) / (offset + scale * math.tanh(slope * centre))
    return body * substrate, 2 * head


def xhigh_ohms(width, length, passives, temp, bias=0.0, body_temperature=True, kit=tech.KIT):
    """Small-signal resistance of one res_xhigh_po, body and heads of xhigh_parts together."""
    body, heads = xhigh_parts(width, length, passives, temp, bias, body_temperature, kit)
    return body + heads


def body_share(width, length, passives, temp, bias=0.0, body_temperature=True, kit=tech.KIT):
    """Share of the body in one res_xhigh_po, by which the body's mismatch reaches the whole."""
    body, heads = xhigh_parts(width, length, passives, temp, bias, body_temperature, kit)
    return body / (body + heads)


def section_cards(library, section):
    """The cards of a library section, with whole paths, and the sections that it calls written out."""
    # include the section's own files, because ngspice behind a .lib line takes 3 to 12 s a deck on the kit's libraries
    library = pathlib.Path(library)
    text = library.read_text()
    found = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise ValueError(f"no section {section} in {library}")
    for line in found[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section_cards(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {library.parent / words[1]}"
        elif line.startswith("."):
            yield line


def library(kit=tech.KIT):
    path = _kit_path(kit, "libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise FileNotFoundError(f"missing the kit's model library at {path}")
    return path


@functools.cache
def gate(kind, kit=tech.KIT):
    """Oxide capacitance in F/m2 and gate-source overlap in F/m of a g5v0d10v5 device, from the kit's tt model."""
    path = _kit_path(kit, f"libs.ref/sky130_fd_pr/spice/sky130_fd_pr__{kind}_g5v0d10v5__tt.pm3.spice")
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    oxide = re.search(r"^\+\s*toxe\s*=\s*\{?\s*([0-9.]+(?:[eE][+-]?[0-9]+)?)", text, re.M)
    overlap = re.search(r"^\+\s*cgso\s*=\s*([0-9.]+(?:[eE][+-]?[0-9]+)?)", text, re.M)
    if not oxide or not overlap:
        raise ValueError(f"{path}: no toxe or cgso in the model")
    permittivity = 3.9 * 8.854e-12
    return permittivity / float(oxide[1]), float(overlap[1])


def gate_farads(kind, width, length, kit=tech.KIT):
    """Gate to source capacitance of a device in saturation, in F: two thirds of its channel and its overlap."""
    oxide, overlap = gate(kind, kit)
    return 2 / 3 * oxide * width * length * 1e-12 + overlap * width * 1e-6
