import sys

import klayout.db as db
import pytest

from conftest import ROOT, place_case
from longleaf import draw
from longleaf.blocks import ota
from longleaf.rules import guard_ring

CASES = ROOT / "tests" / "cases" / "guard_ring"


def place(cell, layout, case, dx=0.0):
    place_case(cell, layout, CASES / f"{case}.txt", dx)


def drawn(tmp_path, *cases):
    layout = draw.new_layout()
    cell = layout.create_cell("_".join(cases))
    for index, case in enumerate(cases):
        place(cell, layout, case, 20.0 * index)
    path = tmp_path / f"{cell.name}.gds"
    draw.write_gds(layout, path)
    return path


def flattened(path, tmp_path):
    layout, top = draw.read_gds(path)
    top.flatten(True)
    copy = tmp_path / f"flat_{path.name}"
    draw.write_gds(layout, copy)
    return copy


@pytest.mark.parametrize("case", ["clean_nfet", "clean_pfet"])
def test_closed_ring_of_the_body_type_passes(tmp_path, case):
    assert guard_ring.judge(drawn(tmp_path, case)) == (case, [("inp/inn", None)])


@pytest.mark.parametrize("case, fault", [
    ("gap", "its p-tap ring is open"),
    ("wrong_type", "its ring is n-tap, where the nfet pair needs p-tap"),
    ("wrong_type_pfet", "its ring is p-tap, where the pfet pair needs n-tap"),
    ("one_side", "its p-tap ring encloses one side only"),
    ("no_ring", "no p-tap ring encloses it"),
    ("shared_ring", "its p-tap ring also holds the devices on gates bias"),
])
def test_missing_open_or_wrong_ring_fails(tmp_path, case, fault):
    assert guard_ring.judge(drawn(tmp_path, case)) == (case, [("inp/inn", fault)])


def test_no_input_pair_is_an_error(tmp_path):
    with pytest.raises(ValueError, match="no input pair in no_pair"):
        guard_ring.judge(drawn(tmp_path, "no_pair"))


def test_missing_layout_is_an_error():
    with pytest.raises(FileNotFoundError):
        guard_ring.judge(CASES / "missing.gds")


def test_garbled_layout_is_an_error():
    with pytest.raises(ValueError, match="not a readable layout"):
        guard_ring.judge(CASES / "garbled.gds")


@pytest.mark.parametrize("cases", [("clean_nfet", "no_ring"), ("no_ring", "clean_nfet")])
def test_one_pair_without_ring_fails_in_either_place(tmp_path, cases, capsys):
    path = drawn(tmp_path, *cases)
    verdicts = sorted(fault or "" for _, fault in guard_ring.judge(path)[1])
    assert verdicts == ["", "no p-tap ring encloses it"]
    with pytest.raises(SystemExit) as raised:
        sys.argv = ["guard_ring", str(path)]
        guard_ring.main()
    assert raised.value.code == 1
    assert f"FAIL {path.stem}: no guard ring around the input pair on gates inp/inn" in capsys.readouterr().out


def test_command_passes_a_clean_pair_and_fails_on_an_error(tmp_path, capsys):
    good = drawn(tmp_path, "clean_nfet")
    with pytest.raises(SystemExit) as raised:
        sys.argv = ["guard_ring", str(good)]
        guard_ring.main()
    assert raised.value.code == 0
    with pytest.raises(SystemExit) as raised:
        sys.argv = ["guard_ring", str(good), str(CASES / "garbled.gds")]
        guard_ring.main()
    assert raised.value.code == 1
    assert "1 passed, 1 failed" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["clean_nfet", "gap"])
def test_flattened_copy_gets_the_same_answer(tmp_path, case):
    layout = draw.new_layout()
    top = layout.create_cell(case)
    child = layout.create_cell("pair")
    place(child, layout, case)
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    path = tmp_path / f"{case}.gds"
    draw.write_gds(layout, path)
    assert guard_ring.judge(path) == guard_ring.judge(flattened(path, tmp_path))


def test_built_pairs_pass(built):
    out, _ = built
    paths = sorted((out / "gds").glob("pair_*.gds"))
    assert paths
    for path in paths:
        name, verdicts = guard_ring.judge(path)
        assert verdicts and all(fault is None for _, fault in verdicts), name


def test_built_ota_passes_flat_or_not(tmp_path):
    path = ota.build(ROOT / "params" / "ota.toml", tmp_path)
    assert guard_ring.judge(path) == ("ota", [("inp/inn", None)])
    assert guard_ring.judge(flattened(path, tmp_path)) == ("ota", [("inp/inn", None)])


def side(gate, ends, label="g"):
    return guard_ring.Side("nfet", gate, label, frozenset(ends), 4.0, 0.5, db.Region())


@pytest.mark.parametrize("shared", [1, 2])
def test_gate_that_drives_another_device_is_no_input(shared):
    first, second = side(1, (10, 11)), side(2, (10, 12))
    layers = guard_ring.Layers([first, second], {}, set())
    assert len(guard_ring.pairs(layers)) == 1
    # a trim rail: the same gate on a switch of another bank
    layers.sides.append(side(shared, (20, 21)))
    assert guard_ring.pairs(layers) == []
