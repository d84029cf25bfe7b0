import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from conftest import PRIMITIVES, ROOT
from longleaf import build, draw, report, tech
from longleaf.cells import common, mos, onehot, ring
from longleaf.tech import rule

# spacing of each implant and well, which two copies abutted side by side must keep across the seam
SEAM_SPACING = {"nsdm": "nsd.2", "psdm": "nsd.2", "nwell": "nwell.8", "hvi": "hvi.2a", "hvntm": "hvntm.2"}


def gds_bytes(tmp_path, item, generator, name):
    layout = draw.new_layout()
    generator(layout, item)
    path = tmp_path / name
    draw.write_gds(layout, path)
    return path.read_bytes()


def test_same_parameters_same_bytes_in_one_process(tmp_path):
    device = mos.Mos("nfet", 10, 1, 4, 2)
    assert gds_bytes(tmp_path, device, mos.draw, "a.gds") == gds_bytes(tmp_path, device, mos.draw, "b.gds")
    guard = ring.Ring("nwell", 6, 4)
    assert gds_bytes(tmp_path, guard, ring.draw, "c.gds") == gds_bytes(tmp_path, guard, ring.draw, "d.gds")


def test_same_parameters_same_bytes_in_two_processes(tmp_path, built):
    out, names = built
    subprocess.run([sys.executable, "-m", "longleaf.build", *map(str, PRIMITIVES), "--out", str(tmp_path)],
                   check=True, cwd=ROOT, capture_output=True)
    for name in names:
        for folder, suffix in (("gds", "gds"), ("spice", "spice"), ("reports", "toml")):
            first = (out / folder / f"{name}.{suffix}").read_bytes()
            assert first == (tmp_path / folder / f"{name}.{suffix}").read_bytes(), name


def test_other_parameters_other_bytes(tmp_path):
    narrow = gds_bytes(tmp_path, mos.Mos("nfet", 4, 0.5, 2), mos.draw, "a.gds")
    assert narrow != gds_bytes(tmp_path, mos.Mos("nfet", 4, 0.55, 2), mos.draw, "b.gds")


def test_report_equals_bounding_box(built):
    out, names = built
    for name in names:
        report = tomllib.loads((out / "reports" / f"{name}.toml").read_text())
        layout = db.Layout()
        layout.read(str(out / "gds" / f"{name}.gds"))
        (top,) = layout.top_cells()
        box = top.dbbox()
        assert report["cell"] == name == top.name
        assert report["width_um"] == pytest.approx(box.width(), abs=5e-4)
        assert report["height_um"] == pytest.approx(box.height(), abs=5e-4)
        assert report["area_um2"] == pytest.approx(box.width() * box.height(), rel=1e-6)


def test_every_shape_inside_the_boundary(built):
    out, names = built
    for name in names:
        layout = db.Layout()
        layout.read(str(out / "gds" / f"{name}.gds"))
        (top,) = layout.top_cells()
        boundary = layout.layer(235, 4)
        outline = db.Region(top.begin_shapes_rec(boundary)).bbox()
        assert outline == top.bbox(), name


def test_pair_is_two_pitches_wide(built):
    out, names = built
    for name in names[0::2]:
        single = tomllib.loads((out / "reports" / f"{name}.toml").read_text())
        double = tomllib.loads((out / "reports" / f"{name}_pair.toml").read_text())
        assert double["width_um"] == pytest.approx(2 * single["width_um"])
        assert double["height_um"] == single["height_um"]


def test_signoff_lists_every_built_cell(built):
    _, names = built
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert sorted(config["library"]["cells"]) == sorted(names)


def test_make_builds_the_tested_parameter_files():
    (line,) = [line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("PRIMITIVES :=")]
    assert line.split(":=")[1].split() == [str(path.relative_to(ROOT)) for path in PRIMITIVES]


def test_committed_views_name_their_generator():
    for path in sorted((ROOT / "views").rglob("*")):
        if path.is_file():
            first = path.read_text().splitlines()[0]
            assert first.startswith(("* made by longleaf.", "# made by longleaf.", "* made by xschem ")), path


def seam_gaps(cell):
    """Implant and well gaps under their spacing where a copy of the cell abuts its right side."""
    layout = cell.layout()
    outline = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["boundary"]))).bbox()
    found = []
    for name, spacing in SEAM_SPACING.items():
        boxes = [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(draw.layer(layout, name))).merged().each()]
        rights = [(outline.right - box.right, box) for box in boxes if outline.right - box.right < rule(spacing)]
        lefts = [(box.left - outline.left, box) for box in boxes if box.left - outline.left < rule(spacing)]
        for right_gap, right in rights:
            for left_gap, left in lefts:
                if right.bottom < left.top and left.bottom < right.top and 0 < right_gap + left_gap < rule(spacing):
                    found.append(f"{cell.name}: {name} {right_gap + left_gap} nm apart across the seam at y "
                                 f"{max(right.bottom, left.bottom)} to {min(right.top, left.top)}")
    return found


def hand_drawn(left_gap, right_gap):
    layout = draw.new_layout()
    cell = layout.create_cell("hand")
    draw.rect(cell, "psdm", left_gap, 0, 4000 - right_gap, 1000)
    draw.boundary(cell, 4000, 1000)
    return layout, cell


@pytest.mark.parametrize("first, second, short", [(320, 0, True), (0, 0, False), (380, 0, False), (190, 190, False),
                                                  (190, 185, True)])
def test_seam_of_a_hand_drawn_shape(first, second, short):
    for left_gap, right_gap in ((first, second), (second, first)):
        layout, cell = hand_drawn(left_gap, right_gap)
        assert bool(seam_gaps(cell)) == short, (left_gap, right_gap)


def test_seam_of_shapes_at_other_heights():
    layout, cell = hand_drawn(0, 320)
    draw.rect(cell, "psdm", 0, 2000, 4000, 3000)
    assert len(seam_gaps(cell)) == 1


def test_implants_and_wells_keep_their_spacing_across_the_seam(built):
    out, names = built
    found = []
    for name in names:
        layout, top = draw.read_gds(out / "gds" / f"{name}.gds")
        found += seam_gaps(top)
    # the switch row wider than the string, drawn alone and abutted
    layout = draw.new_layout()
    cell = onehot.draw(layout, onehot.OneHot(0.35, 2.65, 8, (4, 5, 6), 1, 2))
    doubled = common.pair(layout, cell, common.ports(cell), build.SHARED)
    found += seam_gaps(cell) + seam_gaps(doubled)
    assert not found, "\n".join(found)


def test_parts_add_up_to_the_whole():
    boxes = [("Xota1", (0, 0, 2000, 1000)), ("Xbankp1", (2000, 0, 3000, 500)), ("Xbankn1", (2000, 500, 3000, 1000))]
    areas = report.parts(boxes, (0, 0, 4000, 1000), {"otas": ("Xota",), "banks": ("Xbank",)})
    # 2 um2 of OTA, 1 um2 of banks, and 1 um2 left of the 4 um2 box
    assert areas == {"otas": 2.0, "banks": 1.0, "routing and spacing": 1.0}


@pytest.mark.parametrize("boxes, groups", [
    ([("Xdriver", (0, 0, 10, 10))], {"otas": ("Xota",)}),
    ([("Xota1", (0, 0, 10, 10))], {"otas": ("Xota",), "first": ("Xota1",)}),
    ([("Xota1", (0, 0, 5000, 5000))], {"otas": ("Xota",)}),
])
def test_parts_refuse_a_stray_a_doubled_or_an_oversized_instance(boxes, groups):
    with pytest.raises(ValueError):
        report.parts(boxes, (0, 0, 4000, 1000), groups)
