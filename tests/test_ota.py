import cmath
import pathlib
import math
import re
import tomllib

import pytest

from conftest import ROOT, ngspice, printed

PARAMS = tomllib.loads((ROOT / "params" / "ota.toml").read_text())
NETLIST = ROOT / "views" / "spice" / "ota.spice"
FILTER = tomllib.loads((ROOT / "params" / "lpf6.toml").read_text())
LOADS = FILTER["load"]
SIZE = re.compile(r"\b([WL]|nf)=([0-9.]+)")


def devices(text):
    """Name, nets and sizes of every device line of the schematic's netlist."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        model = next(index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__"))
        found[fields[0]] = (fields[1:model], fields[model], dict(SIZE.findall(line)))
    return found


def instances(name, device):
    """Schematic names of a parameter entry: one, a segment each in series, or count alike."""
    if device.get("segments", 1) > 1:
        return [f"X{name}_{index}" for index in range(device["segments"])]
    if "count" in device:
        return [f"X{name}_{index}" for index in range(device["count"])]
    return [f"X{name}"]


def test_netlist_sizes_equal_the_parameters():
    found = devices(NETLIST.read_text())
    expected = {instance for name, device in PARAMS["device"].items() for instance in instances(name, device)}
    assert set(found) == expected
    kinds = {"nfet": "nfet_g5v0d10v5", "pfet": "pfet_g5v0d10v5", "cap": "cap_mim_m3_1", "cap2": "cap_mim_m3_2"}
    for name, device in PARAMS["device"].items():
        names = instances(name, device)
        for instance in names:
            nets, model, sizes = found[instance]
            kind = kinds.get(device["kind"]) or f"res_xhigh_po_{str(device['w']).replace('.', 'p')}"
            assert model == f"sky130_fd_pr__{kind}", instance
            assert float(sizes["L"]) == device["l"], instance
            if device["kind"] in ("nfet", "pfet", "cap", "cap2"):
                assert float(sizes["W"]) == device["w"], instance
            if device["kind"] in ("nfet", "pfet"):
                assert int(sizes["nf"]) == device["nf"], instance
                # the pin order of a transistor symbol is d g s b; a resistor's is m p b, which the netlist may swap
                assert nets == device["nets"], instance
            elif device["kind"] in ("cap", "cap2"):
                # the top plate first, as LVS reads a MIM
                assert nets == device["nets"], instance
            elif len(names) == 1 or "count" in device:
                assert sorted(nets) == sorted(device["nets"]), instance
        if device.get("segments", 1) > 1:
            # segments in series from the first net to the second, each on the body
            ends = [found[instance][0] for instance in names]
            assert all(nets[2] == device["nets"][2] for nets in ends), name
            joints = [set(one[:2]) & set(other[:2]) for one, other in zip(ends, ends[1:])]
            assert all(len(joint) == 1 for joint in joints), name
            outer = set(ends[0][:2]) - joints[0], set(ends[-1][:2]) - joints[-1]
            assert outer == ({device["nets"][0]}, {device["nets"][1]}), name


def test_netlist_ports_and_no_ideal_element():
    text = NETLIST.read_text()
    assert re.search(r"^\.subckt ota inp inn outp outn vcm bias vdd vss$", text, re.M)
    body = [line for line in text.splitlines() if line and line[0].isalpha()]
    assert all(line[0] in "X" for line in body), [line for line in body if line[0] != "X"]


def case(name):
    """Units, unit side, wire and plate of one load of the loop bench, from its device lines."""
    deck = (ROOT / "benches" / "ota_loop.sp").read_text()
    found = []
    for side in "pn":
        mim = re.search(rf"^XC{side}_{name} \S+ \S+ sky130_fd_pr__cap_mim_m3_1 W=([0-9.]+) L=([0-9.]+) .*\bm=(\d+)", deck, re.M)
        stacked = re.search(rf"^XE{side}_{name} \S+ \S+ sky130_fd_pr__cap_mim_m3_2 W=([0-9.]+) L=\1 .*\bm={mim[3]}\b", deck, re.M)
        wire = re.search(rf"^Cw{side}_{name} \S+ \S+ ([0-9.]+)f", deck, re.M)
        plate = re.search(rf"^Co{side}_{name} \S+ 0 ([0-9.]+)f", deck, re.M)
        assert mim and stacked and wire and plate and mim[1] == mim[2] == stacked[1], name
        found.append((int(mim[3]), float(mim[1]), float(wire[1]), float(plate[1])))
    assert found[0] == found[1], name
    return found[0]


@pytest.mark.parametrize("name, ota, code", [("i3code0", 3, 0), ("i3code31", 3, 31), ("i6code31", 6, 31)])
def test_loop_loads_come_from_the_synthesis(name, ota, code):
    load = next(item for item in LOADS if item["ota"] == ota and item["code"] == code and item["corner"] == "tt")
    assert case(name) == (load["units"], load["size"], load["wiring_ff"], load["output_ff"])


def test_bench_legs_come_from_the_synthesis():
    for name in ("loop", "loop_fine", "mc", "noise", "psrr", "ramp", "supply"):
        deck = (ROOT / "benches" / f"ota_{name}.sp").read_text()
        # the load legs, not the OTA's own sense strings
        lengths = set(re.findall(r"^X[FIO][pn]\d+_\S+ .* sky130_fd_pr__res_xhigh_po_0p35 L=([0-9.]+)", deck, re.M))
        assert lengths == {str(FILTER["resistor"]["l"])}, name


def integrator(inp="ip", inn="in"):
    """Bank 3 at code 31 from outputs op and on back to inn and inp, with its legs of four segments to vcm."""
    load = next(item for item in LOADS if item["ota"] == 3 and item["code"] == 31 and item["corner"] == "tt")
    units, size, segment = load["units"], load["size"], FILTER["resistor"]["l"]
    wire, plate = f"{load['wiring_ff']}f", f"{load['output_ff']}f"
    lines = []
    for side, into in (("p", inn), ("n", inp)):
        out = f"o{side}"
        lines += [f"XC{side} {into} {out} sky130_fd_pr__cap_mim_m3_1 W={size} L={size} m={units}",
                  f"XE{side} {out} {into} sky130_fd_pr__cap_mim_m3_2 W={size} L={size} m={units}",
                  f"Cw{side} {into} {out} {wire}", f"Co{side} {out} 0 {plate}"]
        for index, node in enumerate((into, into, out, out)):
            chain = [node] + [f"r{side}{index}_{step}" for step in range(1, 4)] + ["vcm"]
            lines += [f"XR{side}{index}_{step} {chain[step]} {chain[step + 1]} 0 sky130_fd_pr__res_xhigh_po_0p35 L={segment}"
                      for step in range(4)]
    return "\n".join(lines) + "\n"


SUPPLIES = f".include {NETLIST}\nVdd vdd 0 3.3\nVcm vcm 0 1.65\nIb vdd bias 10u\n"


def test_loop_gain_against_open_loop_times_feedback(tmp_path):
    # Tian's probe at both outputs, as the loop bench computes it
    probe = ngspice(tmp_path, "tian", SUPPLIES + integrator() + """
Xd ip in ap an vcm bias vdd 0 ota
Vxp ap op dc 0 ac 1
Vxn an on dc 0 ac 1 180
Ixp 0 op dc 0 ac 0
Ixn 0 on dc 0 ac 0 180
.nodeset v(op)=1.65 v(on)=1.65 v(ip)=1.65 v(in)=1.65
.control
ac lin 1 20e6 20e6
alter @vxp[acmag] = 0
alter @vxn[acmag] = 0
alter @ixp[acmag] = 1
alter @ixn[acmag] = 1
ac lin 1 20e6 20e6
let tv = -ac1.v(ap)/ac1.v(op)
let ti = -ac2.i(vxp)/(1 + ac2.i(vxp))
let t = (tv*ti - 1)/(tv + ti + 2)
let size = mag(t)
let angle = 180/pi*ph(t)
print size angle
.endc
""")
    # open loop on the same load, its inputs held at the operating point through 1 GH from the outputs and driven
    # through 1 F, times the feedback factor of the network alone
    open_loop = ngspice(tmp_path, "open", SUPPLIES + integrator("qp", "qn") + """
Xd ip in op on vcm bias vdd 0 ota
Lp op in 1e9
Ln on ip 1e9
Vdp dp 0 dc 0 ac 0.5
Vdn dn 0 dc 0 ac 0.5 180
Cp dp ip 1
Cn dn in 1
.nodeset v(op)=1.65 v(on)=1.65 v(ip)=1.65 v(in)=1.65
Xb bip bin bop bon vcm network
Vbp bop 0 dc 1.65 ac 0.5
Vbn bon 0 dc 1.65 ac 0.5 180
.subckt network ip in op on vcm
""" + integrator() + """.ends
.control
ac lin 1 20e6 20e6
let gain = (v(op) - v(on))/(v(ip) - v(in))
let beta = (v(bin) - v(bip))/(v(bop) - v(bon))
let t = gain*beta
let size = mag(t)
let angle = 180/pi*ph(t)
print size angle
.endc
""")
    tian = cmath.rect(printed(probe, "size"), math.radians(printed(probe, "angle")))
    product = cmath.rect(printed(open_loop, "size"), math.radians(printed(open_loop, "angle")))
    assert abs(tian) == pytest.approx(abs(product), rel=0.1)
    assert math.degrees(cmath.phase(tian / product)) == pytest.approx(0, abs=5)


def test_common_mode_probe_against_the_loop_broken_at_the_sense_ports(tmp_path):
    from longleaf.measure import cmfb
    split = cmfb.split_sense(NETLIST.read_text())
    nodeset = ".nodeset v(op)=1.65 v(on)=1.65 v(ip)=1.65 v(in)=1.65\n"
    # Tian's probe between each output and its sense port, in common mode, as the cmfb bench computes it
    probe = ngspice(tmp_path, "cm_tian", SUPPLIES + split + integrator() + nodeset + """
Xd ip in op on vcm bias vdd 0 sp sn ota_cm
Vcp op sp dc 0 ac 1
Vcn on sn dc 0 ac 1
Icp 0 sp dc 0 ac 0
Icn 0 sn dc 0 ac 0
.control
ac lin 1 20e6 20e6
alter @vcp[acmag] = 0
alter @vcn[acmag] = 0
alter @icp[acmag] = 1
alter @icn[acmag] = 1
ac lin 1 20e6 20e6
let tv = -ac1.v(op)/ac1.v(sp)
let ti = -ac2.i(vcp)/(1 + ac2.i(vcp))
let t = (tv*ti - 1)/(tv + ti + 2)
let size = mag(t)
let angle = 180/pi*ph(t)
print size angle
.endc
""")
    # the sense ports held at the outputs' operating point through 1 GH and driven together through 1 F
    broken = ngspice(tmp_path, "cm_broken", SUPPLIES + split + integrator() + nodeset + """
Xd ip in op on vcm bias vdd 0 sp sn ota_cm
Lp op sp 1e9
Ln on sn 1e9
Vs s 0 dc 0 ac 1
Cp s sp 1
Cn s sn 1
.control
ac lin 1 20e6 20e6
let t = -(v(op) + v(on))/(v(sp) + v(sn))
let size = mag(t)
let angle = 180/pi*ph(t)
print size angle
.endc
""")
    tian = cmath.rect(printed(probe, "size"), math.radians(printed(probe, "angle")))
    open_loop = cmath.rect(printed(broken, "size"), math.radians(printed(broken, "angle")))
    assert abs(tian) == pytest.approx(abs(open_loop), rel=0.1)
    assert math.degrees(cmath.phase(tian / open_loop)) == pytest.approx(0, abs=5)


def test_sense_resistors_move_to_their_ports():
    from longleaf.measure import cmfb
    split = cmfb.split_sense(NETLIST.read_text())
    assert split.startswith(".subckt ota_cm inp inn outp outn vcm bias vdd vss senp senn\n")
    moved = [line.split()[:3] for line in split.splitlines()[1:] if " senp " in line or " senn " in line]
    assert sorted(moved) == [["XCF1", "sense", "senp"], ["XCF2", "sense", "senn"],
                             ["XRS1_0", "rs1_1", "senp"], ["XRS2_0", "rs2_1", "senn"]]
    assert split.count(" outp ") == NETLIST.read_text().count(" outp ") - 2


CASES = ROOT / "tests" / "cases" / "cmfb"


def test_sense_strings_found_in_an_extracted_netlist():
    from longleaf.measure import cmfb
    # outputs and sense split into pieces joined by parasitic resistors, segments in any order and orientation
    split = cmfb.split_sense((CASES / "extracted.spice").read_text())
    moved = sorted(line.split()[:3] for line in split.splitlines()[1:] if " senp " in line or " senn " in line)
    # the first segment of each string, the feed-forward capacitor and the coupling into the other string
    assert moved == [["Cw3", "senp", "n_b1"], ["X12", "senn", "n_b1"], ["X19", "sense", "senp"], ["X7", "n_a1", "senp"]]
    assert "R3 outp outp__1 1.2" in split and "X9 outp__1 x1n vdd vdd" in split
    assert "Cw4 outp x1n 1e-15" in split and "C1 outp vss 1e-15" in split and "Cw2 n_a1 sense 1e-17" in split
    # nothing joins an output to the sense network any more
    network = {"n_a1", "n_a2", "n_b1", "n_b2", "sense", "sense__1"}
    for line in split.splitlines()[1:-1]:
        nodes = set(cmfb.devices_nodes(line.split()))
        assert not (nodes & {"outp", "outp__1", "outn", "outn__2"} and nodes & network), line


@pytest.mark.parametrize("change, message", [
    # a third device on a joint: the string ends there, short of the shared node
    ("X20 n_a2 vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends", "no single node"),
    # one string ends on a net of its own
    ("rename", "no single node"),
    # a second string from outp to the same node
    ("X21 outp__1 sense__1 vss sky130_fd_pr__res_xhigh_po_0p35 l=5\n.ends", "2 sense resistors on outp"),
])
def test_sense_split_fails_loudly_on_an_extracted_netlist(change, message):
    from longleaf.measure import cmfb
    text = (CASES / "extracted.spice").read_text()
    if change == "rename":
        text = text.replace("n_b2 sense__1", "n_b2 elsewhere")
    else:
        text = text.replace(".ends", change)
    with pytest.raises(ValueError, match=message):
        cmfb.split_sense(text)


def test_sense_split_refuses_what_it_cannot_find(tmp_path):
    from longleaf.measure import cmfb
    text = NETLIST.read_text()
    with pytest.raises(ValueError, match="no .subckt ota"):
        cmfb.split_sense(text.replace(".subckt ota ", ".subckt other "))
    with pytest.raises(ValueError, match="no single node"):
        cmfb.split_sense(text.replace("XRS2_7 sense rs2_7", "XRS2_7 elsewhere rs2_7"))
    with pytest.raises(ValueError, match="no single node"):
        cmfb.split_sense(text.replace("XRS1_3 rs1_4 rs1_3", "XRS1_3 rs1_4 vss"))
    with pytest.raises(ValueError, match="no model"):
        cmfb.split_sense(text.replace("XRS1_3 rs1_4 rs1_3 vss sky130_fd_pr__", "XRS1_3 rs1_4 rs1_3 vss "))
    with pytest.raises(ValueError, match="no .ends"):
        cmfb.split_sense(text.replace(".ends", ""))
    with pytest.raises(ValueError, match="instantiates no ota"):
        cmfb.deck("title\nR1 a 0 1k\n.end\n", "")
    with pytest.raises(ValueError, match="no margin for i3code0"):
        cmfb.margins("margin_i3code31 = 50\n", ["i3code0", "i3code31"])


def test_margin_is_wrapped_into_one_turn(tmp_path):
    # the bench's own wrap, just either side of 180 and a whole turn away
    output = ngspice(tmp_path, "wrap", """
.control
let turned = vector(4)
let turned[0] = 179
let turned[1] = 181
let turned[2] = 417
let turned[3] = -190
let margin = turned - 360*floor((turned + 180)/360)
print margin[0] margin[1] margin[2] margin[3]
.endc
""")
    values = [float(value) for value in re.findall(r"^margin\[\d\] = ([-+0-9.eE]+)$", output, re.M)]
    assert values == pytest.approx([179, -179, 57, 170])


def loop_case(name):
    """The loop bench with the lines of every other load left out."""
    text = (ROOT / "benches" / "ota_loop.sp").read_text()
    names = re.findall(r"^Xd_(\w+) ", text, re.M)
    assert name in names and len(names) > 1, names
    other = re.compile(rf"_({'|'.join(set(names) - {name})})(?![a-z0-9])")
    return "\n".join(line for line in text.splitlines() if not other.search(line)) + "\n"


def test_common_mode_margin_against_the_loop_broken_at_the_sense_ports(tmp_path):
    from longleaf.measure import cmfb
    # i6code31 has the lowest margin of the loop bench's loads at tt
    name = "i6code31"
    split = cmfb.split_sense(NETLIST.read_text())
    loop = loop_case(name)
    # the kit's tt section loads the same model files as the signoff header, so only vdd is added here
    supply = ".param vdd=3.3\n"
    # the bench's own deck on that load
    text, cases = cmfb.deck(loop, split)
    assert cases == [name]
    output = ngspice(tmp_path, "cmfb", supply + text.split("\n", 1)[1].removesuffix(".end\n"))
    margin = cmfb.margins(output, cases)[name]
    crossing = float(re.search(rf"^ugf_{name}\s+=\s+([-+0-9.eE]+)", output, re.M)[1])
    # the same load with the sense ports held at the outputs' operating point through 1 GH and driven through 1 F
    body = re.sub(rf"^(Xd_{name} .*) ota$", r"\1 sp sn ota_cm", loop.split("\n.control", 1)[0], flags=re.M)
    data = tmp_path / "broken.txt"
    ngspice(tmp_path, "cmfb_broken", supply + body + "\n" + split + f"""
Lp ap_{name} sp 1e9
Ln an_{name} sn 1e9
Vs s 0 dc 0 ac 1
Cp s sp 1
Cn s sn 1
.control
ac dec 20 1e6 3e9
let t = -(v(ap_{name}) + v(an_{name}))/(v(sp) + v(sn))
wrdata {data} t
.endc
""")
    points = [(float(frequency), complex(float(real), float(imaginary)))
              for frequency, real, imaginary in (line.split() for line in data.read_text().splitlines())]
    # last fall through unity, as the bench measures it
    falls = [index for index in range(1, len(points)) if abs(points[index - 1][1]) >= 1 > abs(points[index][1])]
    assert falls, "the broken loop never falls through unity"
    (low, before), (high, after) = points[falls[-1] - 1], points[falls[-1]]
    fraction = math.log(abs(before)) / math.log(abs(before) / abs(after))
    unity = low * (high / low) ** fraction
    turned = 180 + math.degrees(cmath.phase(before) + fraction * cmath.phase(after / before))
    broken = (turned + 180) % 360 - 180
    assert (broken, unity) == (pytest.approx(margin, abs=2), pytest.approx(crossing, rel=0.05))


def header(section="tt", mismatch=0, seed=1):
    """Model lines as signoff writes them for a corner of typical passives, with mismatch on or off."""
    import os
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    names = [f"continuous/parameters_fet_{section}.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", f"corners/{section}.spice", f"corners/{section}/specialized_cells.spice",
             "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    lines = [f".param MC_MM_SWITCH={mismatch}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {root / name}" for name in names]
    lines += [f".option seed={seed}", ".temp 27", ".param vdd=3.3", f".include {NETLIST}"]
    return "\n".join(lines) + "\n"


def bench(tmp_path, name, extra="", **options):
    """A committed bench deck on the committed OTA netlist, run alone, and what it printed."""
    import shutil
    import subprocess
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"
    lines = (ROOT / "benches" / f"ota_{name}.sp").read_text().splitlines()
    deck = tmp_path / f"{name}.sp"
    body = "\n".join(lines[1:]).replace(".control", extra + ".control", 1) if extra else "\n".join(lines[1:])
    deck.write_text(lines[0] + "\n" + header(**options) + body + "\n")
    result = subprocess.run([program, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    return result.stdout + result.stderr


def test_noise_against_the_thermal_noise_of_pair_and_loads(tmp_path):
    output = bench(tmp_path, "noise", extra="""
.control
op
let gm1 = @m.xd_i3code31.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm3 = @m.xd_i3code31.xm3.msky130_fd_pr__pfet_g5v0d10v5[gm]
print gm1 gm3
noise v(op_i3code31,on_i3code31) vin dec 10 1e5 1e8
setplot noise1
let floor_nv = 2*inoise_spectrum[25]*1e9
print floor_nv
.endc
""")
    gm1, gm3 = printed(output, "gm1"), printed(output, "gm3")
    # both halves, 4kT (2/3) / gm1 for the pair and gm3 / gm1 of that for the loads, at 18 MHz where 1/f is gone
    thermal = math.sqrt(2 * 4 * 1.380649e-23 * 300.15 * (2 / 3) / gm1 * (1 + gm3 / gm1)) * 1e9
    ratio = printed(output, "floor_nv") / thermal
    assert 1.0 < ratio < 1.8, ratio
    assert printed(output, "vn_1m_nv") > printed(output, "floor_nv")


def test_offset_sigma_against_the_pair_mismatch(tmp_path):
    # sw_mm_vth0 of nfet_g5v0d10v5 is 8.2 mV um over the root of W L for each device, root 2 of it for the pair
    pair = math.sqrt(2) * 8.2 / math.sqrt(20 * 1)
    offsets = [printed(bench(tmp_path, "mc", mismatch=1, seed=seed), "offset_mv") for seed in range(1, 13)]
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1))
    assert 0.8 < sigma / pair < 2.5, (sigma, pair)
