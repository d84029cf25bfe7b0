import os
import pathlib
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from longleaf import build, tech
from longleaf.synth.kit import section_cards

ROOT = pathlib.Path(__file__).resolve().parent.parent
# the parameter files that make builds, in its order
PRIMITIVES = [ROOT / "params" / name for name in ("primitives.toml", "lpf6.toml", "lpf6_top.toml")]


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    names = [name for path in PRIMITIVES for name in build.build(path, out)]
    return out, names


def ngspice(folder, name, body, section="tt", models="combined"):
    """Run a deck on one of the kit's model sets in batch mode and return what it printed."""
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / f"sky130A/libs.tech/{models}/sky130.lib.spice"
    assert library.is_file(), f"missing {library}"
    deck = folder / f"{name}.sp"
    deck.write_text(f"{name}\n" + "".join(line + "\n" for line in section_cards(library, section)) + f"{body}.end\n")
    result = subprocess.run([program, "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=300)
    return result.stdout + result.stderr


def printed(output, name):
    """The one value that a deck printed as 'name = number'."""
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)$", output, re.M)
    assert len(found) == 1, output[-3000:]
    return float(found[0])


def place_case(cell, layout, path, dx=0.0):
    """Shapes of a hand-made case, one rectangle or label a line in um, moved right by dx."""
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "label":
            _, name, text, x, y = fields
            cell.shapes(layout.layer(*tech.LAYERS[name])).insert(
                db.Text(text, db.Trans(tech.um(float(x) + dx), tech.um(float(y)))))
            continue
        name, *edges = fields
        left, bottom, right, top = (float(value) for value in edges)
        cell.shapes(layout.layer(*tech.LAYERS[name])).insert(
            db.Box(tech.um(left + dx), tech.um(bottom), tech.um(right + dx), tech.um(top)))
