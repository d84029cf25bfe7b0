import copy
import subprocess
import sys

import numpy
import pytest

from conftest import ROOT
from longleaf import build
from longleaf.synth import values

COMMITTED = ROOT / "params" / "lpf6_unrounded.toml"


@pytest.fixture(scope="module")
def committed():
    return build.load(COMMITTED)


def moved(data, factor):
    """Every continuous value times factor, discrete ones left alone."""
    if isinstance(data, dict):
        return {key: value if key in values.DISCRETE else moved(value, factor) for key, value in data.items()}
    if isinstance(data, list):
        return [moved(item, factor) for item in data]
    return data * factor if isinstance(data, float) else data


def test_a_value_moved_by_1e_9_relative_passes(committed):
    fresh = moved(committed, 1 + 1e-9)
    assert fresh["unit_kohm"] != committed["unit_kohm"]
    assert values.compare(committed, fresh) == []
    assert values.compare(fresh, committed) == []


@pytest.mark.parametrize("factor, passes", [(1 + 0.9e-6, True), (1 + 1.1e-6, False), (1 - 1.1e-6, False)])
def test_a_value_just_past_the_tolerance_fails(committed, factor, passes):
    fresh = copy.deepcopy(committed)
    fresh["integrator"][2]["target_ff"] *= factor
    assert (values.compare(committed, fresh) == []) == passes
    assert (values.compare(fresh, committed) == []) == passes


def test_the_unit_resistor_moved_to_80_76_kohm_fails(committed):
    assert round(committed["unit_kohm"], 2) == 79.96
    fresh = copy.deepcopy(committed)
    fresh["unit_kohm"] *= 80.76 / 79.96
    (found,) = values.compare(committed, fresh)
    assert found.startswith("unit_kohm: 79.9558")


def test_a_unit_side_moved_to_1_37_fails(committed):
    assert committed["integrator"][0]["size"] == 1.365
    fresh = copy.deepcopy(committed)
    fresh["integrator"][0]["size"] = 1.37
    assert values.compare(committed, fresh) == ["integrator[0].size: 1.365 committed, 1.37 fresh"]
    # a unit side is discrete, so even the last bit counts
    fresh["integrator"][0]["size"] = 1.365 * (1 + 1e-15)
    assert len(values.compare(committed, fresh)) == 1


@pytest.mark.parametrize("change, message", [
    (lambda data: data["corner"][4].update(code=data["corner"][4]["code"] + 1), "corner[4].code"),
    (lambda data: data["integrator"][1].update(bank="capbank_s1p4_b5_f15_w0p42_st"), "integrator[1].bank"),
    (lambda data: data["integrator"][1].update(switch_w=0.5), "integrator[1].switch_w"),
    (lambda data: data["integrator"][0]["inputs"].pop(), "integrator[0].inputs: 3 entries committed, 2 fresh"),
    (lambda data: data["load"][0].update(input_legs=float(data["load"][0]["input_legs"])), "load[0].input_legs"),
    (lambda data: data["fault"][2].update(caught=not data["fault"][2]["caught"]), "fault[2].caught"),
    (lambda data: data["estimate"][1]["sizes"].__setitem__(0, 1.4), "estimate[1].sizes[0]"),
    (lambda data: data.pop("tt_code"), "tt_code: missing from the fresh values"),
    (lambda data: data.update(colour="red"), "colour: not in the committed values"),
    (lambda data: data["load"].pop(), "load: 120 entries committed, 119 fresh"),
], ids=["code", "cell", "switch", "legs", "count type", "caught", "sizes", "missing", "extra", "entries"])
def test_a_discrete_change_fails(committed, change, message):
    fresh = copy.deepcopy(committed)
    change(fresh)
    found = values.compare(committed, fresh)
    assert len(found) == 1 and found[0].startswith(message), found


@pytest.mark.parametrize("text, message", [(None, "No such file"), ("unit_kohm = 79.97\n[[mode\n", "lpf6_unrounded.toml")])
def test_a_missing_or_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "lpf6_unrounded.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        build.load(path)
    result = subprocess.run([sys.executable, "-m", "longleaf.synth.values", "compare", str(COMMITTED), str(path)],
                            capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert result.returncode != 0 and message in result.stderr


def test_the_command_lists_each_difference_and_fails(tmp_path, committed):
    fresh = copy.deepcopy(committed)
    fresh["tt_code"] += 1
    fresh["unit_kohm"] *= 1.01
    path = tmp_path / "fresh.toml"
    path.write_text(values.dumps(fresh, fresh["prototype"]))
    result = subprocess.run([sys.executable, "-m", "longleaf.synth.values", "compare", str(COMMITTED), str(path)],
                            capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert result.returncode != 0
    assert result.stdout.splitlines()[0].startswith("unit_kohm:") and result.stdout.splitlines()[1].startswith("tt_code:")
    assert "2 values" in result.stderr


def test_a_written_file_reads_back_to_the_same_bits(tmp_path, committed):
    assert values.dumps(committed, committed["prototype"]) == COMMITTED.read_text()
    data = {"third": numpy.float64(1 / 3), "tiny": 5e-324, "large": 1e300, "whole": 4.0, "count": 3, "flag": False,
            "name": 'a "quoted" name', "list": [0.1, numpy.float64(0.2)], "entry": [{"value": 2 / 3}]}
    path = tmp_path / "values.toml"
    path.write_text(values.dumps(data, "nowhere"))
    assert build.load(path) == data
    assert "np." not in path.read_text()


def test_the_committed_files_are_rendered_from_the_committed_values(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out, doc = tmp_path / "lpf6.toml", tmp_path / "lpf6_synthesis.rst"
    values.render(COMMITTED.relative_to(ROOT), out, doc)
    assert out.read_bytes() == (ROOT / "params" / "lpf6.toml").read_bytes()
    assert doc.read_bytes() == (ROOT / "doc" / "lpf6_synthesis.rst").read_bytes()


def test_a_values_file_without_a_table_cannot_be_rendered(tmp_path, committed):
    broken = dict(committed)
    del broken["trim"]
    path = tmp_path / "broken.toml"
    path.write_text(values.dumps(broken, broken["prototype"]))
    with pytest.raises(ValueError, match="broken.toml: cannot be rendered"):
        values.render(path, tmp_path / "lpf6.toml")


def test_the_worst_corner_error_is_the_larger_in_both_orders():
    small = {"name": "tt", "resistor": "model", "mode": "3m", "corner_error_pct": 1.5}
    large = {"name": "ff_hot", "resistor": "model", "mode": "4m", "corner_error_pct": -2.5}
    assert values.worst_corner([small, large]) is large
    assert values.worst_corner([large, small]) is large
