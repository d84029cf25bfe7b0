import sys

import klayout.db as db
import pytest

from conftest import ROOT, place_case
from longleaf import draw
from longleaf.blocks import ota
from longleaf.rules import enclosure

CASES = ROOT / "tests" / "cases" / "enclosure"


def drawn(tmp_path, case, nested=False):
    layout = draw.new_layout()
    top = layout.create_cell(case)
    cell = top
    if nested:
        cell = layout.create_cell("child")
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    place_case(cell, layout, CASES / f"{case}.txt")
    path = tmp_path / f"{case}.gds"
    draw.write_gds(layout, path)
    return path


def rounded(places):
    return [(round(x, 3), round(y, 3)) for x, y in places]


def flat(places):
    return [value for place in places for value in place]


@pytest.mark.parametrize("nested", [False, True])
@pytest.mark.parametrize("case", ["clean", "abutted"])
def test_enclosure_of_the_rule_passes(tmp_path, case, nested):
    assert enclosure.faults(drawn(tmp_path, case, nested)) == (case, True, [])


# each place midway between the diffusion's edge and hvi's, over the part of hvi's edge within 0.18 um
@pytest.mark.parametrize("nested", [False, True])
@pytest.mark.parametrize("case, places", [
    ("short_left", [(-0.087, 0.5)]),
    ("short_tap", [(1.0, -1.087)]),
    ("short_two", [(-0.087, 0.5), (1.0, 1.05)]),
])
def test_enclosure_just_under_the_rule_fails_where_it_is_short(tmp_path, case, places, nested):
    name, holds, found = enclosure.faults(drawn(tmp_path, case, nested))
    assert (name, holds) == (case, True)
    assert flat(found) == pytest.approx(flat(places), abs=0.002)


def test_diffusion_across_the_edge_of_hvi_fails(tmp_path):
    _, _, found = enclosure.faults(drawn(tmp_path, "part_off"))
    assert (1.75, 0.5) in rounded(found)


def test_diffusion_off_hvi_fails(tmp_path):
    assert enclosure.faults(drawn(tmp_path, "no_hvi")) == ("no_hvi", True, [(1.0, 0.5)])


def test_layout_without_diffusion_has_nothing_to_judge(tmp_path):
    result = enclosure.faults(drawn(tmp_path, "no_diffusion"))
    assert result == ("no_diffusion", False, [])
    assert enclosure.verdict(*result) == "NONE no_diffusion: no diff or tap to judge"


def test_verdict_counts_every_place_and_shows_three(tmp_path):
    result = enclosure.faults(drawn(tmp_path, "four_short"))
    assert len(result[2]) == 4
    assert enclosure.verdict(*result) == ("FAIL four_short: diff/tap.22: 4 of 'min. enclosure of diff and tap by hvi: "
                                          "0.18 um' at (-0.050, 0.500), (-0.050, 2.500), (-0.050, 4.500) and 1 more")


def test_missing_layout_is_an_error():
    with pytest.raises(FileNotFoundError):
        enclosure.faults(CASES / "missing.gds")


def test_layout_in_another_database_unit_is_an_error(tmp_path):
    layout = draw.new_layout()
    layout.dbu = 0.0005
    place_case(layout.create_cell("clean"), layout, CASES / "clean.txt")
    path = tmp_path / "clean.gds"
    draw.write_gds(layout, path)
    with pytest.raises(ValueError, match="database unit"):
        enclosure.faults(path)


def test_garbled_layout_is_an_error():
    with pytest.raises(ValueError, match="not a readable layout"):
        enclosure.faults(CASES / "garbled.gds")


@pytest.mark.parametrize("order", [("clean", "short_left"), ("short_left", "clean")])
def test_command_fails_on_one_short_layout_in_either_order(tmp_path, order, capsys):
    paths = [str(drawn(tmp_path, case)) for case in order]
    with pytest.raises(SystemExit) as raised:
        sys.argv = ["enclosure", *paths]
        enclosure.main()
    assert raised.value.code == 1
    out = capsys.readouterr().out
    assert "PASS clean: diff/tap.22" in out
    assert "FAIL short_left: diff/tap.22: 1 of" in out
    assert "1 passed or had nothing to judge, 1 failed" in out


def test_command_fails_on_a_garbled_layout(tmp_path, capsys):
    with pytest.raises(SystemExit) as raised:
        sys.argv = ["enclosure", str(drawn(tmp_path, "clean")), str(CASES / "garbled.gds")]
        enclosure.main()
    assert raised.value.code == 1
    assert "ERROR" in capsys.readouterr().out


def test_built_primitives_pass(built):
    out, _ = built
    paths = sorted((out / "gds").glob("*.gds"))
    assert paths
    for path in paths:
        name, _, found = enclosure.faults(path)
        assert found == [], enclosure.verdict(name, True, found)


def test_built_ota_passes(tmp_path):
    name, holds, found = enclosure.faults(ota.build(ROOT / "params" / "ota.toml", tmp_path))
    assert holds and found == [], enclosure.verdict(name, holds, found)
