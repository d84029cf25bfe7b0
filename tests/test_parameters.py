import re

import pytest

from longleaf import build
from longleaf.cells import mos, ring


def test_least_gate_length_accepted():
    assert mos.Mos("nfet", 0.42, 0.5).name == "nfet5_w0p42_l0p5_nf1_m1"
    assert mos.Mos("pfet", 0.42, 0.5).name == "pfet5_w0p42_l0p5_nf1_m1"


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_gate_length_just_under_least_refused(kind):
    with pytest.raises(ValueError, match="least 5 V gate length"):
        mos.Mos(kind, 0.42, 0.495)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_width_just_under_least_refused(kind):
    with pytest.raises(ValueError, match="a finger"):
        mos.Mos(kind, 0.415, 0.5)
    with pytest.raises(ValueError, match="a finger"):
        mos.Mos(kind, 0.835, 0.5, nf=2)
    assert mos.Mos(kind, 0.84, 0.5, nf=2).finger_width == 420


@pytest.mark.parametrize("field", ["nf", "m"])
def test_zero_count_refused(field):
    with pytest.raises(ValueError, match=f"{field} must be"):
        mos.Mos("nfet", 4, 0.5, **{field: 0})


def test_fraction_of_a_finger_refused():
    with pytest.raises(ValueError, match="nf must be"):
        mos.Mos("nfet", 4, 0.5, nf=2.0)


def test_off_grid_refused():
    with pytest.raises(ValueError, match="grid"):
        mos.Mos("nfet", 0.4225, 0.5)
    with pytest.raises(ValueError, match="split into 3 fingers"):
        mos.Mos("nfet", 2, 0.5, nf=3)


def test_unknown_device_refused():
    with pytest.raises(ValueError, match="unknown device kind"):
        mos.Mos("nfet18", 1, 0.5)


def test_unknown_ring_type_refused():
    with pytest.raises(ValueError, match="unknown ring type"):
        ring.Ring("ntap", 2, 2)


def test_ring_box_too_small_refused():
    with pytest.raises(ValueError, match="at least 2.0 um"):
        ring.Ring("nwell", 1.995, 2)
    assert ring.Ring("nwell", 2, 2).name == "ring_nwell_w2_h2"


def test_unknown_kit_refused():
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        mos.Mos("nfet", 4, 0.5, kit="nokit")
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        ring.Ring("ptap", 2, 2, kit="nokit")


BAD = {
    "short_gate": '[[mos]]\nkind = "nfet"\nw = 1\nl = 0.495\n',
    "narrow": '[[mos]]\nkind = "pfet"\nw = 0.415\nl = 0.5\n',
    "no_fingers": '[[mos]]\nkind = "nfet"\nw = 1\nl = 0.5\nnf = 0\n',
    "no_copies": '[[mos]]\nkind = "nfet"\nw = 1\nl = 0.5\nm = 0\n',
    "ring_type": '[[ring]]\nkind = "ntap"\nwidth = 2\nheight = 2\n',
    "kit": '[[mos]]\nkind = "nfet"\nw = 1\nl = 0.5\nkit = "nokit"\n',
    "unknown_key": '[[mos]]\nkind = "nfet"\nw = 1\nl = 0.5\nfingers = 2\n',
    "unknown_section": '[[capacitor]]\nsize = 2\n',
    "garbled": '[[mos]\nkind = nfet\n',
    "twice": '[[mos]]\nkind = "nfet"\nw = 1\nl = 0.5\n[[mos]]\nkind = "nfet"\nw = 1\nl = 0.5\n',
    "wide_finger": '[[mos]]\nkind = "nfet"\nw = 14.305\nl = 0.5\n',
    "long_gate": '[[mos]]\nkind = "pfet"\nw = 1\nl = 20.005\n',
    "past_width_bin": '[[mos]]\nkind = "nfet"\nw = 100.005\nl = 0.5\n',
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_parameter_file_writes_nothing(tmp_path, case):
    good = '[[mos]]\nkind = "nfet"\nw = 1\nl = 0.5\n'
    params = tmp_path / "params.toml"
    params.write_text(good + BAD[case])
    out = tmp_path / "out"
    with pytest.raises(ValueError, match=f"^{re.escape(str(params))}: "):
        build.build(params, out)
    assert not out.exists()


@pytest.mark.parametrize("text, message", [
    ('[[capbank]]\nsize = 2\nbits = 5\nfixed = 15\ncolour = "red"\n', "unknown key 'colour'"),
    ('[[mos]]\nkind = "nfet"\nw = 1\nl = 0.5\nshade = 1\ncolour = 2\n', "unknown keys 'colour', 'shade'"),
    ('[[capbank]]\nbits = 5\nfixed = 15\n', "missing key 'size'"),
    ('[[pair]]\nkind = "nfet"\nw = 20\n', "missing keys 'l', 'fingers'"),
    ('capbank = 3\n', "capbank is not a list of \\[\\[capbank\\]\\] entries"),
    ('[[capbank]]\nsize = "2"\nbits = 5\nfixed = 15\n', "'2' is not a length in um"),
])
def test_refusal_names_file_entry_and_key(tmp_path, text, message):
    params = tmp_path / "params.toml"
    params.write_text(text)
    with pytest.raises(ValueError, match=f"^{re.escape(str(params))}: ([a-z]+ entry .*: )?{message}$"):
        build.read(params)


def test_resistor_array_limits():
    from longleaf.cells import resarray

    assert resarray.ResArray(0.35, 0.5, 1).name == "resx_w0p35_l0p5_n1_d1"
    with pytest.raises(ValueError, match="least body length"):
        resarray.ResArray(0.35, 0.495, 1)
    with pytest.raises(ValueError, match="no res_xhigh_po width"):
        resarray.ResArray(0.345, 2, 1)
    with pytest.raises(ValueError, match="segments must be"):
        resarray.ResArray(0.35, 2, 0)
    with pytest.raises(ValueError, match="dummies must be"):
        resarray.ResArray(0.35, 2, 2, dummies=-1)
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        resarray.ResArray(0.35, 2, 2, kit="nokit")


def test_resistor_string_ends():
    from longleaf.cells import resarray

    assert resarray.joints(4) == ["top", "bottom", "top"]
    assert resarray.free_end(1) == "top"
    assert resarray.free_end(2) == "bottom"
    assert resarray.free_end(3) == "top"


@pytest.mark.parametrize("kind, rule", [("nfet", "LU.2"), ("pfet", "LU.3")])
def test_widest_finger_on_one_tap_strip(kind, rule):
    assert mos.widest_finger() == 14300
    assert mos.Mos(kind, 14.3, 0.5).finger_width == 14300
    assert mos.Mos(kind, 28.6, 0.5, nf=2).finger_width == 14300
    for w, nf in ((14.305, 1), (28.61, 2)):
        with pytest.raises(ValueError, match=f"{rule} .* at most 14.3 um"):
            mos.Mos(kind, w, 0.5, nf=nf)


def test_finger_count_asked_for():
    with pytest.raises(ValueError, match="nf = 3, the least"):
        mos.Mos("nfet", 30, 0.5)
    # 14.315 um is 7 times 409 grid steps, so two to six fingers leave it off the grid
    with pytest.raises(ValueError, match="nf = 7, the least"):
        mos.Mos("pfet", 14.315, 0.5)
    with pytest.raises(ValueError, match="No finger count splits"):
        mos.Mos("nfet", 14.305, 0.5)


class Unchecked(mos.Mos):
    def __post_init__(self):
        pass


def test_reach_equals_drawn_tap_strip():
    for width in (420, 1000, 7005, 14300, 14305):
        shapes, _ = mos.sketch(Unchecked("nfet", width / 1000, 0.5))
        contact_top = max(top for name, _, bottom, _, top in shapes.rects if name == "licon" and bottom < 0)
        assert mos.tap_reach(width) == width - contact_top
    assert mos.tap_reach(14300) == 14915 < mos.tap_reach(14305)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_model_bin_edges(kind):
    assert mos.Mos(kind, 1, 20).name == f"{kind}5_w1_l20_nf1_m1"
    with pytest.raises(ValueError, match="last model bin, L = 8 to 20 um"):
        mos.Mos(kind, 1, 20.005)
    # a 100 um finger is in the last width bin, and the tap strip's reach refuses it first
    with pytest.raises(ValueError, match="LU.") as refused:
        mos.Mos(kind, 100, 0.5)
    assert "model bin" not in str(refused.value)
    for w, nf in ((100.005, 1), (300.015, 3)):
        with pytest.raises(ValueError, match="last model bin, 20 to 100 um a finger"):
            mos.Mos(kind, w, 0.5, nf=nf)


def test_missing_parameter_file_named(tmp_path):
    with pytest.raises(ValueError, match=f"^{re.escape(str(tmp_path / 'none.toml'))}: No such file"):
        build.build(tmp_path / "none.toml", tmp_path / "out")
