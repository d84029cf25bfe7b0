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


def under(check, path):
    name, found = enclosure.faults(path)
    return (name, *found[check.name])


def difftap(path):
    return under(enclosure.DIFFTAP, path)


def hvntm(path):
    return under(enclosure.HVNTM, path)


@pytest.mark.parametrize("nested", [False, True])
@pytest.mark.parametrize("case", ["clean", "abutted"])
def test_enclosures_of_the_rules_pass(tmp_path, case, nested):
    name, found = enclosure.faults(drawn(tmp_path, case, nested))
    assert (name, found) == (case, {"diff/tap.22": (True, []), "hvntm.3": (True, [])})


# each place midway between the diffusion's edge and hvi's, over the part of hvi's edge within 0.18 um
@pytest.mark.parametrize("nested", [False, True])
@pytest.mark.parametrize("case, places", [
    ("short_left", [(-0.087, 0.5)]),
    ("short_tap", [(1.0, -1.087)]),
    ("short_two", [(-0.087, 0.5), (1.0, 1.05)]),
])
def test_enclosure_by_hvi_just_under_the_rule_fails_where_it_is_short(tmp_path, case, places, nested):
    name, holds, found = difftap(drawn(tmp_path, case, nested))
    assert (name, holds) == (case, True)
    assert flat(found) == pytest.approx(flat(places), abs=0.002)


# each place midway between the diffusion's edge and hvntm's
@pytest.mark.parametrize("nested", [False, True])
@pytest.mark.parametrize("case, places", [
    ("hvntm_short", [(-0.09, 0.5)]),
    ("hvntm_short_two", [(1.0, -0.05), (2.09, 0.5)]),
])
def test_enclosure_by_hvntm_just_under_the_rule_fails_where_it_is_short(tmp_path, case, places, nested):
    path = drawn(tmp_path, case, nested)
    name, holds, found = hvntm(path)
    assert (name, holds) == (case, True)
    assert flat(found) == pytest.approx(flat(places), abs=0.002)
    assert difftap(path) == (case, True, [])


def test_diffusion_across_the_edge_of_hvi_fails(tmp_path):
    _, _, found = difftap(drawn(tmp_path, "part_off"))
    assert (1.75, 0.5) in rounded(found)


def test_diffusion_off_hvi_fails_and_is_no_5_volt_n_diffusion(tmp_path):
    path = drawn(tmp_path, "no_hvi")
    assert difftap(path) == ("no_hvi", True, [(1.0, 0.5)])
    assert hvntm(path) == ("no_hvi", False, [])


def test_n_diffusion_off_hvntm_fails(tmp_path):
    assert hvntm(drawn(tmp_path, "hvntm_off")) == ("hvntm_off", True, [(1.0, 0.5)])


def test_n_diffusion_across_the_edge_of_hvntm_fails(tmp_path):
    _, _, found = hvntm(drawn(tmp_path, "hvntm_part_off"))
    assert (1.75, 0.5) in rounded(found)


def test_p_diffusion_and_p_tap_need_no_hvntm(tmp_path):
    name, found = enclosure.faults(drawn(tmp_path, "p_diffusion"))
    assert (name, found) == ("p_diffusion", {"diff/tap.22": (True, []), "hvntm.3": (False, [])})


def test_layout_without_diffusion_has_nothing_to_judge(tmp_path):
    name, found = enclosure.faults(drawn(tmp_path, "no_diffusion"))
    assert (name, found) == ("no_diffusion", {"diff/tap.22": (False, []), "hvntm.3": (False, [])})
    assert enclosure.verdict(name, enclosure.DIFFTAP, *found["diff/tap.22"]) == \
        "NONE no_diffusion: diff/tap.22: nothing to judge"


def test_verdict_counts_every_place_and_shows_three(tmp_path):
    name, holds, found = difftap(drawn(tmp_path, "four_short"))
    assert len(found) == 4
    assert enclosure.verdict(name, enclosure.DIFFTAP, holds, found) == (
        "FAIL four_short: diff/tap.22: 4 of 'min. enclosure of diff and tap by hvi: "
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


@pytest.mark.parametrize("short, line", [
    ("short_left", "FAIL short_left: diff/tap.22: 1 of"),
    ("hvntm_short", "FAIL hvntm_short: hvntm.3: 1 of"),
])
@pytest.mark.parametrize("first", [True, False])
def test_command_fails_on_one_short_layout_in_either_order(tmp_path, short, line, first, capsys):
    order = ("clean", short) if first else (short, "clean")
    paths = [str(drawn(tmp_path, case)) for case in order]
    with pytest.raises(SystemExit) as raised:
        sys.argv = ["enclosure", *paths]
        enclosure.main()
    assert raised.value.code == 1
    out = capsys.readouterr().out
    assert "PASS clean: diff/tap.22" in out
    assert "PASS clean: hvntm.3" in out
    assert line in out
    assert "1 passed or had nothing to judge, 1 failed" in out


def test_command_passes_a_layout_with_nothing_to_judge_under_one_rule(tmp_path, capsys):
    with pytest.raises(SystemExit) as raised:
        sys.argv = ["enclosure", str(drawn(tmp_path, "p_diffusion")), str(drawn(tmp_path, "clean"))]
        enclosure.main()
    assert raised.value.code == 0
    out = capsys.readouterr().out
    assert "PASS p_diffusion: diff/tap.22" in out
    assert "NONE p_diffusion: hvntm.3: nothing to judge" in out
    assert "2 passed or had nothing to judge, 0 failed" in out


def test_command_fails_on_a_garbled_layout(tmp_path, capsys):
    with pytest.raises(SystemExit) as raised:
        sys.argv = ["enclosure", str(drawn(tmp_path, "clean")), str(CASES / "garbled.gds")]
        enclosure.main()
    assert raised.value.code == 1
    assert "ERROR" in capsys.readouterr().out


def unmet(name, found):
    return [enclosure.verdict(name, check, *found[check.name]) for check in enclosure.RULES
            if found[check.name][1]]


def test_built_primitives_pass(built):
    out, _ = built
    paths = sorted((out / "gds").glob("*.gds"))
    assert paths
    for path in paths:
        assert unmet(*enclosure.faults(path)) == []


def test_built_ota_passes(tmp_path):
    name, found = enclosure.faults(ota.build(ROOT / "params" / "ota.toml", tmp_path))
    assert all(holds for holds, _ in found.values())
    assert unmet(name, found) == []
