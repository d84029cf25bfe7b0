import re
import tomllib

import pytest

from conftest import ROOT
from longleaf.blocks import lpf6_layout

FLOORPLAN = ROOT / "params" / "lpf6_layout.toml"
TEXT = FLOORPLAN.read_text()


def written(tmp_path, text):
    path = tmp_path / "lpf6_layout.toml"
    path.write_text(text)
    return path


# floorplan

def test_the_committed_floorplan_reads_in_nm():
    spacing = lpf6_layout.floorplan(FLOORPLAN)
    table = tomllib.loads(TEXT)["floorplan"]
    assert set(spacing) == lpf6_layout.KEYS
    assert spacing == {key: round(value * 1000) for key, value in table.items()}


@pytest.mark.parametrize("edit, named", [
    (lambda text: re.sub(r"^channel = .*\n", "", text, flags=re.M), "missing channel"),
    (lambda text: text + "margin = 2\n", "unknown margin"),
    (lambda text: text + "\n[routing]\npitch = 0.7\n", "one \\[floorplan\\] table"),
    (lambda text: text.replace("[floorplan]", "[floorplan"), ""),
], ids=["missing", "unknown", "extra_table", "garbled"])
def test_a_faulty_floorplan_is_refused_with_its_name(tmp_path, edit, named):
    path = written(tmp_path, edit(TEXT))
    with pytest.raises(ValueError, match=re.escape(str(path)) + ".*" + named):
        lpf6_layout.floorplan(path)


def test_a_length_off_the_grid_is_refused_with_the_file_and_key(tmp_path):
    path = written(tmp_path, re.sub(r"^rail = .*$", "rail = 2.801", TEXT, flags=re.M))
    with pytest.raises(ValueError, match=re.escape(str(path)) + ".*rail"):
        lpf6_layout.floorplan(path)


def test_a_negative_length_is_refused_with_the_file_and_key(tmp_path):
    path = written(tmp_path, re.sub(r"^edge = .*$", "edge = -6", TEXT, flags=re.M))
    with pytest.raises(ValueError, match=re.escape(str(path)) + ".*edge"):
        lpf6_layout.floorplan(path)


# routing order

@pytest.mark.parametrize("first, second", [
    ("sp1", "op1"),
    ("sn6", "outp"),
    ("op3", "trim0"),
    ("outn", "trimb4"),
    ("trim2", "aux"),
    ("inp", "aux"),
])
def test_summing_nodes_route_before_outputs_outputs_before_trims_and_unknown_names_last(first, second):
    assert lpf6_layout._rank(first) < lpf6_layout._rank(second)
    for names in ([first, second], [second, first]):
        assert sorted(names, key=lambda net: (lpf6_layout._rank(net), net)) == [first, second]
