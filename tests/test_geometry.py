import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from conftest import PRIMITIVES, ROOT
from longleaf import build, draw
from longleaf.cells import mos, ring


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
    subprocess.run([sys.executable, "-m", "longleaf.build", str(PRIMITIVES), "--out", str(tmp_path)],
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


def test_committed_views_name_their_generator():
    for path in sorted((ROOT / "views").rglob("*")):
        if path.is_file():
            first = path.read_text().splitlines()[0]
            assert first.startswith(("* made by longleaf.", "# made by longleaf.", "* made by xschem ")), path
