import os
import pathlib
import re
import shutil
import subprocess

import pytest

from longleaf import build

ROOT = pathlib.Path(__file__).resolve().parent.parent
PRIMITIVES = ROOT / "params" / "primitives.toml"


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    names = build.build(PRIMITIVES, out)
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


def section_cards(library, section):
    """The cards of a library section, with whole paths, and the sections that it calls written out."""
    # include the section's own files, because ngspice behind a .lib line takes 3 to 12 s a deck on the kit's libraries
    text = library.read_text()
    found = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    assert found, f"no section {section} in {library}"
    for line in found[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section_cards(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {library.parent / words[1]}"
        elif line.startswith("."):
            yield line


def printed(output, name):
    """The one value that a deck printed as 'name = number'."""
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)$", output, re.M)
    assert len(found) == 1, output[-3000:]
    return float(found[0])
