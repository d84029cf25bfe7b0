import os
import pathlib
import re

import pytest

from conftest import ROOT
from longleaf import build
from longleaf.blocks import lpf6

FILTER = ROOT / "params" / "lpf6.toml"
TOP = ROOT / "params" / "lpf6_top.toml"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem"


def netlist():
    return (ROOT / "views" / "spice" / "lpf6.spice").read_text()


def subcircuits(text):
    return {match[1]: match[2] for match in re.finditer(r"^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", text, re.S | re.M)}


def test_committed_schematic_and_symbols_are_the_generated_ones(tmp_path):
    names = lpf6.write(FILTER.relative_to(ROOT), TOP.relative_to(ROOT), tmp_path, KIT)
    for name in ["lpf6.sch", *(f"{cell}.sym" for cell in names)]:
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name
    assert (ROOT / "xschem" / "lpf6.sch").read_text().startswith("v {xschem version=3.4.5 file_version=1.2 made by longleaf.blocks.lpf6")


def test_banks_and_legs_of_the_netlist_are_the_synthesis_sizes():
    data = build.load(FILTER)
    text = netlist()
    top = subcircuits(text)["lpf6"]
    resistor = data["resistor"]
    cells = subcircuits(text)
    for entry in data["integrator"]:
        k = entry["index"]
        for half in "pn":
            (bank,) = re.findall(rf"^Xbank{half}{k} .* (\S+)$", top, re.M)
            assert bank == entry["bank"]
            units = re.findall(r"^XC\d+ \S+ out sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)$", cells[bank], re.M)
            assert units and {(float(w), float(l)) for w, l in units} == {(entry["size"], entry["size"])}
            legs = re.findall(rf"^Xleg{half}{k}_\d+ .* (\S+)$", top, re.M)
            assert len(legs) == sum(entry["unit_legs"])
            (leg,) = set(legs)
    segments = re.findall(r"^XR\d+ \S+ \S+ b sky130_fd_pr__res_xhigh_po_0p35 L=(\S+)$", cells[leg], re.M)
    assert [float(length) for length in segments] == [resistor["l"]] * resistor["segments"]
    switches = re.findall(r"^XS(\d+)_\d+ \S+ \S+ v b sky130_fd_pr__nfet_g5v0d10v5 W=(\S+) L=0.5$", cells[leg], re.M)
    assert sorted({int(tap) for tap, _ in switches}) == resistor["taps"]
    assert sum(float(width) for _, width in switches) == pytest.approx(resistor["switch_w"] * len(resistor["taps"]))


def test_each_ota_has_its_own_bias_copy():
    top = subcircuits(netlist())["lpf6"]
    for k in range(1, 7):
        assert re.search(rf"^Xota{k} sn{k} sp{k} \S+ \S+ vcm bias{k} vdd vss ota$", top, re.M)
        assert re.search(rf"^Xcopy{k} copy{k} bias{k} vdd vdd mirror_pfet5_\S+$", top, re.M)
    assert re.search(r"^Xbias iref copy1 copy2 copy3 copy4 copy5 copy6 vss vss mirror_nfet5_\S+$", top, re.M)


@pytest.mark.parametrize("name, half, net", [
    ("in crossed", "p", "inn"), ("in crossed", "n", "inp"), ("ota2", "p", "op2"), ("ota2 crossed", "p", "on2"),
    ("ota5 crossed", "n", "op5")])
def test_leg_sources(name, half, net):
    assert lpf6._source(name, half) == net


@pytest.mark.parametrize("name", ["ota2 straight", "out", "otax", "in crossed twice", ""])
def test_garbled_leg_sources_fail(name):
    with pytest.raises(ValueError):
        lpf6._source(name, "p")


def test_a_bias_mirror_short_of_copies_fails(tmp_path):
    top = tmp_path / "top.toml"
    top.write_text(TOP.read_text().replace("ratios = [1, 1, 1, 1, 1, 1, 1]", "ratios = [1, 1, 1, 1, 1, 1]"))
    resistor, mirrors, devices = lpf6.parts(FILTER, top)
    with pytest.raises(ValueError, match="5 copies for 6 OTAs"):
        lpf6.instances(build.load(FILTER), resistor, mirrors, devices)


def test_a_missing_top_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing.toml"):
        lpf6.parts(FILTER, tmp_path / "missing.toml")


def named(path):
    return re.findall(r"v\(([^)]+)\)", (ROOT / path).read_text())


def test_every_nodeset_net_is_read_after_the_first_operating_point():
    nodesets = named("benches/lpf6_nodesets.inc")
    assert sorted(set(nodesets)) == sorted(set(named("benches/lpf6_nets.inc")))
    # the extracted filter is flat, so an OTA's inner net is xotaK_NET
    assert not [net for net in nodesets if re.match(r"xdut\.xota\d\.", net)]
    for deck in sorted((ROOT / "benches").glob("lpf6_*.sp")):
        lines = deck.read_text().splitlines()
        if ".include $ROOT/benches/lpf6_nodesets.inc" not in lines:
            continue
        first = lines.index("op")
        assert lines[first + 1] == ".include $ROOT/benches/lpf6_nets.inc", deck.name
