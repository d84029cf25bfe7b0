import argparse
import os
import pathlib
import re
import subprocess
import sys

SENSE_MODEL = "sky130_fd_pr__res_xhigh_po"
OUTPUTS = ("outp", "outn")
SENSE_PORTS = ("senp", "senn")


def subckt(text, name):
    """Lines of one .subckt of a netlist, continuation lines joined, and its ports."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"^\.subckt\s+{re.escape(name)}\s", line, re.I)), None)
    if start is None:
        raise ValueError(f"the netlist holds no .subckt {name}")
    end = next((index for index in range(start, len(lines)) if re.match(r"^\.ends", lines[index], re.I)), None)
    if end is None:
        raise ValueError(f".subckt {name} has no .ends")
    return lines[start].split()[2:], lines[start + 1:end]


def split_sense(text, name="ota"):
    """The OTA with its common-mode sense resistors moved off the outputs onto two new ports.

    A sense resistor is a res_xhigh_po with one end on an output and the other on a node that
    the sense resistor of the other output shares. Returns the new subcircuit, named NAME_cm.
    """
    ports, body = subckt(text, name)
    for port in OUTPUTS:
        if port not in ports:
            raise ValueError(f".subckt {name} has no port {port}")
    found = {}
    for index, line in enumerate(body):
        fields = line.split()
        if not fields or not fields[0][0] in "xX" or not any(field.startswith(SENSE_MODEL) for field in fields):
            continue
        model = next(position for position, field in enumerate(fields) if field.startswith(SENSE_MODEL))
        ends = fields[1:3]
        for output in OUTPUTS:
            if output in ends and len(fields[1:model]) >= 2:
                other = ends[1] if ends[0] == output else ends[0]
                found.setdefault(output, []).append((index, other))
    shared = [{other for _, other in found.get(output, [])} for output in OUTPUTS]
    common = set.intersection(*shared) if all(shared) else set()
    if len(common) != 1:
        raise ValueError(f"no single node joins a res_xhigh_po from each of {', '.join(OUTPUTS)} in .subckt {name}")
    node = common.pop()
    body = list(body)
    for output, sense in zip(OUTPUTS, SENSE_PORTS):
        matches = [index for index, other in found[output] if other == node]
        if len(matches) != 1:
            raise ValueError(f"{len(matches)} sense resistors on {output}, expected one")
        fields = body[matches[0]].split()
        fields[1:3] = [sense if field == output else field for field in fields[1:3]]
        body[matches[0]] = " ".join(fields)
    return "\n".join([f".subckt {name}_cm {' '.join(ports + list(SENSE_PORTS))}", *body, ".ends"]) + "\n"


def deck(loop, ota):
    """The loop bench with each OTA's sense ports behind Tian's probe, injected in common mode."""
    lines = loop.splitlines()
    title = "ota common-mode loop gain, Tian's probe between the outputs and the sense resistors"
    body = []
    cases = []
    for line in lines[1:]:
        if line.strip().lower().startswith(".control"):
            break
        match = re.match(r"^(Xd_(\w+)) (\S+ \S+ (\S+) (\S+) \S+ \S+ \S+ \S+) ota$", line)
        if match:
            name = match[2]
            cases.append(name)
            body += [f"{match[1]} {match[3]} sp_{name} sn_{name} ota_cm",
                     f"Vcp_{name} {match[4]} sp_{name} dc 0 ac 0", f"Icp_{name} 0 sp_{name} dc 0 ac 0",
                     f"Vcn_{name} {match[5]} sn_{name} dc 0 ac 0", f"Icn_{name} 0 sn_{name} dc 0 ac 0"]
            continue
        body.append(line)
    if not cases:
        raise ValueError("the loop bench instantiates no ota")
    control = [".control"]
    for name in cases:
        control += [f"alter @vcp_{name}[acmag] = 1", f"alter @vcn_{name}[acmag] = 1"]
    control.append("ac dec 50 10 3e9")
    for name in cases:
        control += [f"alter @vcp_{name}[acmag] = 0", f"alter @vcn_{name}[acmag] = 0",
                    f"alter @icp_{name}[acmag] = 1", f"alter @icn_{name}[acmag] = 1"]
    control.append("ac dec 50 10 3e9")
    for name in cases:
        control += [f"let tv_{name} = -ac1.v(ap_{name})/ac1.v(sp_{name})",
                    f"let ti_{name} = -ac2.i(vcp_{name})/(1 + ac2.i(vcp_{name}))",
                    f"let t_{name} = (tv_{name}*ti_{name} - 1)/(tv_{name} + ti_{name} + 2)",
                    f"let tdb_{name} = db(t_{name})", f"let tph_{name} = 180/pi*cph(t_{name})",
                    f"meas ac ugf_{name} when tdb_{name}=0 fall=last",
                    f"meas ac phase_{name} find tph_{name} at=ugf_{name}",
                    f"let turned_{name} = 180 + phase_{name}",
                    # the unwrapped phase may start a turn away, so the margin is taken into -180 to 180
                    f"let margin_{name} = turned_{name} - 360*floor((turned_{name} + 180)/360)", f"print margin_{name}"]
    control += [".endc", ".end"]
    return "\n".join([title, *body, ota.rstrip(), *control]) + "\n", cases


def margins(output, cases):
    found = {}
    for name in cases:
        match = re.search(rf"^margin_{name} = ([-+0-9.eE]+)$", output, re.M)
        if not match:
            raise ValueError(f"the run printed no margin for {name}")
        found[name] = float(match[1])
    return found


def main():
    parser = argparse.ArgumentParser(description="common-mode loop margin of the OTA by Tian's probe at its sense resistors")
    parser.add_argument("--loop", default="benches/ota_loop.sp", help="the loop bench whose loads are used")
    arguments = parser.parse_args()
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        ota = split_sense(netlist.read_text())
        text, cases = deck(pathlib.Path(arguments.loop).read_text(), ota)
    except KeyError as error:
        sys.exit(f"error: {error.args[0]} is not set")
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")
    title, rest = text.split("\n", 1)
    run = folder / "cmfb.sp"
    # the header carries the corner's models, temperature and vdd
    run.write_text(f"{title}\n.include {header}\n{rest}")
    result = subprocess.run(["ngspice", "-b", str(run)], capture_output=True, text=True, cwd=folder)
    (folder / "cmfb.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        sys.exit(f"error: ngspice failed on {run}, see cmfb.log")
    try:
        found = margins(result.stdout, cases)
    except ValueError as error:
        sys.exit(f"error: {error}, see {folder / 'cmfb.log'}")
    for name in cases:
        print(f"pm_deg = {found[name]:.6g}")


if __name__ == "__main__":
    main()
