import copy
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
from longleaf import draw
from longleaf.blocks import ota
from longleaf.cells import common

PARAMS = tomllib.loads((ROOT / "params" / "ota.toml").read_text())


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("ota")
    layout, cell = draw.read_gds(ota.build(ROOT / "params" / "ota.toml", out))
    return out, cell, layout


def test_every_port_is_a_labelled_pin(drawn):
    _, cell, _ = drawn
    found = {name: metal for name, _, metal in common.ports(cell)}
    assert set(found) == set(ota.PORTS)
    assert found["vdd"] == found["vss"] == "met1"


def test_same_sizes_give_the_same_bytes(drawn, tmp_path):
    out, _, _ = drawn
    ota.build(ROOT / "params" / "ota.toml", tmp_path)
    assert (tmp_path / "gds" / "ota.gds").read_bytes() == (out / "gds" / "ota.gds").read_bytes()


def test_size_report_is_the_boundary(drawn):
    out, cell, _ = drawn
    report = tomllib.loads((out / "reports" / "ota.toml").read_text())
    width, height = common.size(cell)
    assert (report["width_um"], report["height_um"]) == (width / 1000, height / 1000)


def layer_boxes(shapes, name):
    return sorted(tuple(edges) for layer, *edges in shapes.rects if layer == name)


@pytest.mark.parametrize("layer", ["capm", "capm2", "poly_res", "urpm"])
def test_capacitors_and_resistors_mirror_about_the_centre_line(layer):
    shapes, box = ota.sketch(PARAMS)
    assert box[0] == -box[2]
    boxes = layer_boxes(shapes, layer)
    assert boxes and boxes == sorted((-right, bottom, -left, top) for left, bottom, right, top in boxes)


def test_matched_transistors_mirror_about_the_centre_line():
    parts = ota._parts(PARAMS)
    bottom = ota._row(parts, "pair", ota.BOTTOM, 0, False)
    top = ota._row(parts, "sense", ota.TOP, 50000, True)
    placed = {item.name: item.box for item in bottom + top}
    for left, right in (("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M11", "M12"), ("RZ1", "RZ2")):
        one, other = placed[left], placed[right]
        assert (one[0], one[1], one[2], one[3]) == (-other[2], other[1], -other[0], other[3]), (left, right)


def resized(**changes):
    params = copy.deepcopy(PARAMS)
    for name, values in changes.items():
        params["device"][name].update(values)
    return params


def test_a_new_size_gives_a_new_layout_without_new_code():
    # wider second stage and loads, a longer sense string and a smaller Miller capacitor
    params = resized(M5={"w": 60, "nf": 6}, M6={"w": 60, "nf": 6}, M3={"w": 12}, M4={"w": 12},
                     RS1={"segments": 10}, RS2={"segments": 10},
                     C1={"w": 16, "l": 6}, C2={"w": 16, "l": 6}, C1U={"w": 16, "l": 6}, C2U={"w": 16, "l": 6})
    shapes, box = ota.sketch(params)
    original, _ = ota.sketch(PARAMS)
    assert len(layer_boxes(shapes, "poly_res")) == len(layer_boxes(original, "poly_res")) + 4
    assert layer_boxes(shapes, "capm")[0][2] - layer_boxes(shapes, "capm")[0][0] == 16000
    layout = draw.new_layout()
    shapes.cell(layout, "ota", box)


@pytest.mark.parametrize("changes, message", [
    ({"MD1": {"w": 10}}, "MD1 is"),
    ({"M2": {"w": 24}}, "differ in size"),
    ({"C1U": {"l": 7}}, "must be of C1's size"),
    ({"C1U": {"nets": ["z1", "outp"]}}, "plates swapped"),
    ({"C1U": {"kind": "cap"}}, "a cap2 over it"),
    ({"RS2": {"l": 4}}, "segments must be of one size"),
    ({"RDS": {"count": 4}}, "RDS must be 2 segments"),
    ({"RZ1": {"nets": ["x1n", "z9", "vss"]}}, "no part of the top row meets z1"),
])
def test_parameters_that_the_layout_cannot_draw_are_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        ota.sketch(resized(**changes))


def test_a_missing_device_is_named():
    params = copy.deepcopy(PARAMS)
    del params["device"]["MK3"]
    with pytest.raises(ValueError, match="no device MK3"):
        ota.sketch(params)


@pytest.mark.parametrize("text, message", [("[device\n", "ota.toml"), (None, "No such file")])
def test_a_garbled_or_missing_parameter_file_fails(tmp_path, text, message):
    path = tmp_path / "ota.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        ota.build(path, tmp_path / "out")


def faulty(tmp_path, old, new):
    text = (ROOT / "params" / "ota.toml").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "ota.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, table, message", [
    ("[layout]\n", '[layout]\ncolour = "red"\n', "[layout]", "unknown key 'colour'"),
    ("[device.MT]\n", "[device.MT]\nwidth = 3\n", "[device.MT]", "unknown key 'width'"),
    ('[device.M1]\nkind = "nfet"\nw = 20\n', '[device.M1]\nkind = "nfet"\nw = "forty"\n', "[device.M1]",
     "w = 'forty' is not a length in um"),
    ('nets = ["z1", "outp"]\n', "", "[device.C1]", "missing key 'nets'"),
    ('[device.C1U]\nkind = "cap2"\n', '[device.C1U]\nkind = "capacitor"\n', "[device.C1U]", "kind = 'capacitor'"),
    ("[ports]\n", '[colours]\nfill = "red"\n\n[ports]\n', "", "unknown table 'colours'"),
], ids=["colour", "width", "forty", "nets", "kind", "table"])
def test_a_parameter_file_with_a_fault_is_refused_with_its_table_and_key(tmp_path, old, new, table, message):
    path = faulty(tmp_path, old, new)
    with pytest.raises(ValueError) as refused:
        ota.build(path, tmp_path / "out")
    assert str(refused.value).startswith(f"{path}: {table}")
    assert message in str(refused.value)
    assert not (tmp_path / "out").exists()


def test_the_command_refuses_an_unknown_key(tmp_path):
    path = faulty(tmp_path, "[layout]\n", '[layout]\ncolour = "red"\n')
    result = subprocess.run([sys.executable, "-m", "longleaf.blocks.ota", str(path), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert result.returncode != 0
    assert f"{path}: [layout]: unknown key 'colour'" in result.stderr
