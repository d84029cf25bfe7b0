import math
import pathlib

import pytest

from longleaf.measure import spread, tf
from longleaf.synth import kit

ROOT = pathlib.Path(__file__).resolve().parent.parent
BIQUAD = ROOT / "tests" / "cases" / "tf" / "biquad.spice"
LIMITS = ROOT / "signoff" / "lpf6.limits.toml"


@pytest.fixture(scope="module")
def biquad():
    flat = tf.flatten(tf.subcircuits(BIQUAD.read_text()), "biquad", "ota")
    model = spread.Filter(flat, tf.Setting(tf.corner_of(LIMITS, "tt")), tf.Ota(160, 1e13), 0, False, 4e6)
    return model, model.figures()


def names(model, kinds="rc"):
    found = [name for *_, name in model.flat.resistors] if "r" in kinds else []
    return found + ([name for *_, name in model.flat.capacitors] if "c" in kinds else [])


def biquad_corner(scale):
    """-3 dB point of 1 / (1 - x^2 + jx) with x = f / f0 against 100 kHz, where the figures take the reference."""
    centre = 1 / (2 * math.pi * 1e5 * 1e-12 * scale)
    x = 1e5 / centre
    level = 2 * (1 - x ** 2 + x ** 4)
    return centre * math.sqrt((1 + math.sqrt(1 - 4 * (1 - level))) / 2)


@pytest.mark.parametrize("kinds, scale", [("r", 1.1), ("c", 1.1), ("rc", 1.21)])
def test_uniform_scale_moves_corner_by_its_inverse(biquad, kinds, scale):
    model, nominal = biquad
    assert nominal.corner_hz == pytest.approx(biquad_corner(1), rel=1e-6)
    # compare with the hand corner, not 1 / scale, because the 100 kHz reference stays and parts them by 0.02 %
    hand = 100 * (biquad_corner(scale) / biquad_corner(1) - 1)
    found = spread.measure(model, nominal, [dict.fromkeys(names(model, kinds), 1.1)] * 2)
    assert found.mean_pct == pytest.approx(hand, abs=1e-4)
    assert found.sigma_pct == pytest.approx(0, abs=1e-9)
    past = spread.measure(model, nominal, [dict.fromkeys(names(model, kinds), 1.10001)] * 2)
    assert past.mean_pct != pytest.approx(hand, abs=1e-4)


def test_zero_sigma_gives_zero_spread(biquad):
    model, nominal = biquad
    found = spread.spread(model, nominal, dict.fromkeys(names(model), 0.0), 2, 1)
    assert found.sigma_pct == 0 and found.mean_pct == 0
    assert found.least_db == found.largest_db == nominal.peaking_db
    assert spread.spread(model, nominal, dict.fromkeys(names(model), 1e-4), 2, 1).sigma_pct > 0


def test_same_seed_same_figures(biquad):
    model, nominal = biquad
    sigmas = dict.fromkeys(names(model), 0.01)
    first = spread.spread(model, nominal, sigmas, 3, 7)
    assert spread.spread(model, nominal, sigmas, 3, 7) == first
    assert spread.spread(model, nominal, sigmas, 3, 8) != first


def test_double_sigma_doubles_corner_sigma(biquad):
    # the same seed draws the same gaussians, so only the curvature of 1 / RC parts the ratio from 2
    model, nominal = biquad
    one = spread.spread(model, nominal, dict.fromkeys(names(model), 0.01), 5, 1).sigma_pct
    two = spread.spread(model, nominal, dict.fromkeys(names(model), 0.02), 5, 1).sigma_pct
    assert two / one == pytest.approx(2, abs=0.02)
    past = spread.spread(model, nominal, dict.fromkeys(names(model), 0.0205), 5, 1).sigma_pct
    assert past / one != pytest.approx(2, abs=0.02)


def test_kit_matching_constants():
    assert kit.matching("sw_mm_cmim") == pytest.approx(4.7e-3, rel=1e-12)
    assert kit.matching("sw_mm_sky130_fd_pr__res_xhigh_po") == pytest.approx(4.64e-2, rel=1e-12)


def test_matching_fails_on_missing_and_garbled(tmp_path):
    path = tmp_path / "models_global.spice"
    path.write_text(".param\n+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor\n+ sw_mm_cvpp = 9.0x-03 ;  garbled\n"
                    "* sw_mm_npn_bf = 5.000e-02 ;  a comment only\n")
    assert kit.matching("sw_mm_cmim", path=path) == 4.7e-3
    with pytest.raises(ValueError, match="is not a plain number"):
        kit.matching("sw_mm_cvpp", path=path)
    with pytest.raises(ValueError, match="sets no sw_mm_npn_bf"):
        kit.matching("sw_mm_npn_bf", path=path)
    with pytest.raises(ValueError, match="sets no sw_mm_cmi$"):
        kit.matching("sw_mm_cmi", path=path)


def test_resistor_sigma_by_hand():
    corner = tf.corner_of(LIMITS, "tt")
    width, length = 0.35, 2.695
    # body at vdd / 2 above the substrate without temperature, heads at 27 C, from parameters_res_nom.spice
    body_width = width - 0.056 - 0.0672 * (0.69 - width)
    body = 2000.0 * (length - 0.0592) / body_width
    substrate = (1.2 + 41.26e-3 * math.tanh(8.697e-3 * (-3.3 + 39.86))) / (1.2 + 41.26e-3 * math.tanh(8.697e-3 * 39.86))
    heads = 2 * 188.2 / (body_width + 1.41) * (1 - 4.3e-4 * 2 - 1.3e-5 * 4)
    spread_of_body = 4.64e-2 / math.sqrt(width * length)
    hand = spread_of_body * body * substrate / (body * substrate + heads)
    assert spread.resistor_sigma(width, length, 1, corner) == pytest.approx(hand, rel=1e-6)
    assert spread.resistor_sigma(width, length, 1, corner) != pytest.approx(
        spread_of_body * body / (body + heads), rel=1e-6)


def test_capacitor_sigma_by_hand():
    # sides grow by sw_cap_mim_dw of parameters_cap_nom.spice, 0.15 um
    hand = 4.7e-3 / (1.365 + 0.15)
    assert spread.capacitor_sigma(1.365, 1.365, 1, "typical") == pytest.approx(hand, rel=1e-6)
    assert spread.capacitor_sigma(1.366, 1.366, 1, "typical") != pytest.approx(hand, rel=1e-6)


@pytest.fixture
def command(tmp_path):
    figures = tmp_path / "values.csv"
    figures.write_text("row,where,value,unit\ndc_gain,tt,160,dB\nunity_gain,tt,1e7,MHz\n")
    return [str(BIQUAD), "--cell", "biquad", "--limits", str(LIMITS), "--ota-figures", str(figures),
            "--code", "0", "--mode", "2m=2e6", "--seed", "1"]


def test_command_runs_on_two_draws(command, capsys):
    spread.main(command + ["--draws", "2"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].startswith("nominal at mode 2m code 0: corner 2.0223 MHz")
    assert [line.split(":")[0] for line in lines[2:]] == ["resistors", "capacitors", "both"]
    assert lines[4].endswith("over 2 draws")


@pytest.mark.parametrize("change, message", [
    (["--draws", "1"], "1 draws give no standard deviation"),
    (["--draws", "2", "--corner", "nowhere"], "has no corner nowhere"),
])
def test_command_fails(command, change, message):
    with pytest.raises(SystemExit, match=message):
        spread.main(command + change)


def test_command_fails_on_missing_netlist(command, tmp_path):
    command[0] = str(tmp_path / "missing.spice")
    with pytest.raises(SystemExit, match=r"^error: .*missing.spice: no netlist"):
        spread.main(command + ["--draws", "2"])
