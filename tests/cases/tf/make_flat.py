# generates tests/cases/tf/lpf6_flat.spice from views/spice/lpf6.spice and build/extracted/ota.spice
import pathlib
import re

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent.parent
SCHEMATIC = ROOT / "views" / "spice" / "lpf6.spice"
EXTRACTED = ROOT / "build" / "extracted" / "ota.spice"
MOS = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$")
UNNAMED = re.compile(r"net_(\d+)_(\S+)$")


def cells(text):
    found, name = {}, None
    for line in text.lower().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            name = None
        elif name:
            found[name][1].append(words)
    return found


def parts(words):
    plain = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return plain[:-1], plain[-1], parameters


def magic_lines(pins, model, parameters):
    """Kit device lines as Magic writes them: fingers and multipliers as single devices, lower-case sizes."""
    copies = int(float(parameters.get("m", "1")) * float(parameters.get("mult", "1")))
    if MOS.match(model):
        fingers = int(float(parameters.get("nf", "1")))
        width = float(parameters["w"]) / fingers
        area, perimeter = 0.29 * width, 2 * width + 0.58
        sizes = f"ad={area:g} pd={perimeter:g} as={area:g} ps={perimeter:g} w={width:g} l={parameters['l']}"
        return [(pins, model, sizes)] * (copies * fingers)
    if "cap_mim" in model:
        return [(pins, model, f"l={parameters['l']} w={parameters['w']}")] * copies
    return [(pins, model, f"l={parameters['l']}")] * copies


def ota_lines(index, nets, extracted):
    """The extracted OTA as OTA index of the flat filter, with its parasitic capacitors that touch an inner net."""
    ports, lines = extracted

    def net(name):
        if name in ports:
            return nets[ports.index(name)]
        unnamed = UNNAMED.fullmatch(name)
        # unnamed nets keep the instance prefix on odd OTAs and move by 100 um on even ones, the two ways Magic may name them
        if unnamed and index % 2 == 0:
            return f"net_{int(unnamed[1]) + 100 * index}_{unnamed[2]}"
        return f"xota{index}_{name}"

    devices, capacitors = [], []
    for words in lines:
        if words[0].startswith("c"):
            if words[1] not in ports or words[2] not in ports:
                capacitors.append((net(words[1]), net(words[2]), words[3]))
        else:
            pins, model, _ = parts(words)
            devices.append(([net(pin) for pin in pins], model, " ".join(word for word in words if "=" in word)))
    return devices, capacitors


def flat_lines(library, cell, nets, path, extracted):
    ports, lines = library[cell]

    def net(name):
        if name in nets:
            return nets[name]
        # the inner nets of the n legs as unnamed resistor joints, the rest with the instance path
        if path.startswith("xlegn"):
            leg = [int(digit) for digit in re.findall(r"\d+", path)]
            return f"net_{10 * leg[0] + leg[1]}_{name[1:]}_4"
        return f"{path}{name}"

    devices, capacitors = [], []
    for words in lines:
        pins, model, parameters = parts(words)
        pins = [net(pin) for pin in pins]
        if model == "ota":
            found = ota_lines(int(words[0][4:]), pins, extracted)
        elif model in library:
            found = flat_lines(library, model, dict(zip(library[model][0], pins)), f"{path}{words[0]}_", extracted)
        else:
            found = magic_lines(pins, model, parameters), []
        devices += found[0]
        capacitors += found[1]
    return devices, capacitors


def main():
    library = cells(SCHEMATIC.read_text())
    extracted = cells(EXTRACTED.read_text())["ota"]
    ports = library["lpf6"][0]
    devices, capacitors = flat_lines(library, "lpf6", {port: port for port in ports}, "", extracted)
    lines = ["* made by tests/cases/tf/make_flat.py from views/spice/lpf6.spice and build/extracted/ota.spice, "
             "the OTA's capacitors between its own ports left out",
             f".subckt lpf6 {' '.join(ports)}"]
    lines += [f"X{number} {' '.join(pins)} {model} {sizes}" for number, (pins, model, sizes) in enumerate(devices)]
    lines += [f"C{number} {a} {b} {value}" for number, (a, b, value) in enumerate(capacitors)]
    (HERE / "lpf6_flat.spice").write_text("\n".join(lines + [".ends", ""]))


if __name__ == "__main__":
    main()
