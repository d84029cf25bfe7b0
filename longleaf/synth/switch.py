import argparse
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

from longleaf import tech
from longleaf.cells import onehot
from longleaf.synth import kit

# a small step, so that the switch stays in its linear region
STEP = 0.01


def deck(corner, finger, kit_name=tech.KIT, kind="nfet", length=onehot.SWITCH_LENGTH):
    """One g5v0d10v5 finger on, both ends near vdd/2: an nfet with gate at vdd and body at vss, a pfet the other way."""
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"a switch is an nfet or a pfet, not {kind!r}")
    cards = "\n".join(kit.section_cards(kit.library(kit_name), corner.process))
    middle = corner.vdd / 2
    gate, body = (corner.vdd, 0.0) if kind == "nfet" else (0.0, corner.vdd)
    return (f"switch on resistance at {corner.name}\n{cards}\n.option temp={corner.temp!r}\n"
            f"vg g 0 {gate!r}\nvb b 0 {body!r}\nvs s 0 {middle!r}\nvd d 0 {middle + STEP!r}\n"
            f"xm d g s b sky130_fd_pr__{kind}_g5v0d10v5 W={finger!r} L={length!r}\n"
            f".control\nop\nlet ohms = {STEP!r} / -i(vd)\nprint ohms\n.endc\n.end\n")


def measure(corner, finger, kit_name=tech.KIT, kind="nfet", length=onehot.SWITCH_LENGTH):
    """Ohms times um of width of the switch at a corner."""
    program = shutil.which("ngspice")
    if not program:
        raise FileNotFoundError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "switch.sp"
        path.write_text(deck(corner, finger, kit_name, kind, length))
        result = subprocess.run([program, "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=120)
    found = re.findall(r"^ohms = ([-+0-9.eE]+)$", result.stdout, re.M)
    if result.returncode or len(found) != 1:
        raise ValueError(f"ngspice measured no on resistance at {corner.name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    ohms = float(found[0])
    if not ohms > 0:
        raise ValueError(f"on resistance {ohms} Ohm at {corner.name} is not above 0")
    return ohms * finger


def corners(path):
    """The corners of the prototype's limits file and its crossings, and the switch's finger width."""
    path = pathlib.Path(path)
    data = tomllib.loads(path.read_text())
    limits = path.resolve().parent.parent / data["limits"]
    found = kit.corners(tomllib.loads(limits.read_text())["corner"]) + kit.corners(data.get("crossing", []))
    resistor = data["resistor"]
    return found, resistor["switch_w"] / resistor["switch_nf"], data.get("kit", tech.KIT)


def main():
    parser = argparse.ArgumentParser(prog="python -m longleaf.synth.switch",
                                     description="on resistance of the one-hot switch at every corner, as [[switch]] tables")
    parser.add_argument("prototype")
    arguments = parser.parse_args()
    try:
        found, finger, kit_name = corners(arguments.prototype)
        lines = []
        for corner in found:
            lines += ["[[switch]]", f'corner = "{corner.name}"', f"ohm_um = {measure(corner, finger, kit_name):.6g}", ""]
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"error: {error}")
    print("\n".join(lines), end="")


if __name__ == "__main__":
    main()
