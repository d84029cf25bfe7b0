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


def _devices(body):
    """Each device line's index, name and terminals; a parasitic R or C line is returned apart, as its two nodes."""
    devices, parasitics = [], []
    for index, line in enumerate(body):
        fields = line.split()
        if not fields or fields[0][0] in "*.+":
            continue
        if fields[0][0] in "rRcC":
            parasitics.append((index, fields[0][0].lower(), fields[1:3]))
            continue
        nodes = devices_nodes(fields)
        devices.append((index, fields[len(nodes) + 1], nodes))
    return devices, parasitics


def _nets(devices, parasitics):
    """The net of every node: pieces NAME__k of a split net, and nodes joined by a parasitic R, are one net."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(one, other):
        parent[find(one)] = find(other)

    for _, _, nodes in devices:
        for node in nodes:
            join(node, re.sub(r"__\d+$", "", node))
    for _, kind, nodes in parasitics:
        for node in nodes:
            join(node, re.sub(r"__\d+$", "", node))
        if kind == "r":
            join(*nodes)
    return find


def devices_nodes(fields):
    """The nodes of a device or parasitic line: those before its model, or the two of an R or C."""
    if fields[0][0] in "rRcC":
        return fields[1:3]
    model = next((position for position, field in enumerate(fields) if position and "=" not in field
                  and field.startswith("sky130_")), None)
    if model is None:
        raise ValueError(f"no model on the device line {' '.join(fields)!r}")
    return fields[1:model]


def split_sense(text, name="ota"):
    """The OTA with its common-mode sense resistors moved off the outputs onto two new ports.

    A sense resistor is a string of res_xhigh_po segments from an output to a node that the string of the
    other output shares, through joints that hold nothing but the two segments. An extracted netlist may
    split a net into pieces (outp, outp__1) and join them by parasitic resistors; they count as one net.
    Returns the new subcircuit, named NAME_cm, whose first segment of each string ends on its sense port.
    """
    ports, body = subckt(text, name)
    for port in OUTPUTS:
        if port not in ports:
            raise ValueError(f".subckt {name} has no port {port}")
    devices, parasitics = _devices(body)
    net = _nets(devices, parasitics)
    ends = {}
    users = {}
    for index, model, nodes in devices:
        resistor = model.startswith(SENSE_MODEL) and len(nodes) == 3
        if resistor:
            ends[index] = nodes[:2]
        for position, node in enumerate(nodes):
            if not (resistor and position == 2):
                users.setdefault(net(node), []).append(index if resistor and position < 2 else None)
    strings = {}
    for output in OUTPUTS:
        home = net(output)
        for index, pair in ends.items():
            if not any(net(node) == home for node in pair):
                continue
            first, current, seen = index, index, {index}
            node = pair[1] if net(pair[0]) == home else pair[0]
            joints = set()
            # a joint holds the two segments and nothing else
            while len(users[net(node)]) == 2 and None not in users[net(node)]:
                joints.add(net(node))
                following = next(other for other in users[net(node)] if other != current)
                if following in seen:
                    raise ValueError(f"the res_xhigh_po string from {output} in .subckt {name} closes on itself")
                seen.add(following)
                after = ends[following]
                node = after[1] if net(after[0]) == net(node) else after[0]
                current = following
            strings.setdefault(output, []).append((first, net(node), joints))
    reached = [{far for _, far, _ in strings.get(output, [])} for output in OUTPUTS]
    common = set.intersection(*reached) if all(reached) else set()
    if len(common) != 1:
        raise ValueError(f"no single node joins a res_xhigh_po string from each of {', '.join(OUTPUTS)} "
                         f"in .subckt {name}")
    node = common.pop()
    firsts = {}
    network = {node}
    for output in OUTPUTS:
        matches = [(first, joints) for first, far, joints in strings[output] if far == node]
        if len(matches) != 1:
            raise ValueError(f"{len(matches)} sense resistors on {output}, expected one")
        firsts[output] = matches[0][0]
        network |= matches[0][1]
    # every element from an output into the sense network moves with the string, a feed-forward capacitor
    # or a parasitic one too, so that the probe breaks the whole common-mode loop
    elements = [(index, nodes) for index, model, nodes in devices if index not in firsts.values()]
    elements += [(index, nodes) for index, kind, nodes in parasitics if kind == "c"]
    body = list(body)
    for output, sense in zip(OUTPUTS, SENSE_PORTS):
        home = net(output)
        moved = [firsts[output]] + [index for index, nodes in elements
                                    if home in map(net, nodes) and network & set(map(net, nodes))]
        for index in moved:
            fields = body[index].split()
            count = len(devices_nodes(fields))
            fields[1:1 + count] = [sense if net(field) == home else field for field in fields[1:1 + count]]
            body[index] = " ".join(fields)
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
