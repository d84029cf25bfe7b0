import dataclasses
import math
import re
import shutil
import subprocess

import numpy
import pytest
import scipy.signal
import sympy

from conftest import ROOT
from longleaf.cells import capbank
from longleaf.synth import bank, design, kit, ladder, leapfrog, qerror, switch

PROTOTYPE = ROOT / "params" / "lpf6_prototype.toml"
FIXTURES = ROOT / "tests" / "fixtures" / "bank_tt"
CASES = ROOT / "tests" / "cases" / "synth"


@pytest.fixture(scope="module")
def spec():
    return design.read(PROTOTYPE)


def variant(tmp_path, old, new):
    """The prototype with one line changed, beside a copy of the limits it names."""
    text = PROTOTYPE.read_text()
    assert old in text
    (tmp_path / "params").mkdir(exist_ok=True)
    (tmp_path / "signoff").mkdir(exist_ok=True)
    shutil.copy(ROOT / "signoff" / "lpf6.limits.toml", tmp_path / "signoff")
    path = tmp_path / "params" / "prototype.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_ladder_against_textbook_values():
    textbook = [0.5176380902, 1.4142135624, 1.9318516526, 1.9318516526, 1.4142135624, 0.5176380902]
    values = ladder.butterworth(6)
    assert all(isinstance(value, sympy.Expr) for value in values)
    assert [float(value) for value in values] == pytest.approx(textbook, abs=1e-6)
    assert [kind for kind, _, _ in ladder.ladder(6)] == ["C", "L", "C", "L", "C", "L"]
    assert [float(q) for q in ladder.pole_qs(6)] == pytest.approx([0.5176, 0.7071, 1.9319], abs=1e-4)


@pytest.mark.parametrize("order", [3, 5, 6])
@pytest.mark.parametrize("corner", [3e6, 4e6])
def test_leapfrog_against_butter(order, corner):
    response = leapfrog.ideal_response(order, corner)
    numerator, denominator = scipy.signal.butter(order, 2 * math.pi * corner, analog=True)
    for frequency in (0.1 * corner, 0.7 * corner, corner, 1.3 * corner, 2 * corner):
        s = 2j * math.pi * frequency
        expected = numpy.polyval(numerator, s) / numpy.polyval(denominator, s)
        assert abs(response.gain(frequency) - expected) < 1e-6


def test_active_leapfrog_tends_to_the_ideal_one():
    ideal = leapfrog.ideal_response(6, 3e6)
    fast = leapfrog.Ota(ft=1e12, gain=200, gm2=1e3, cc=1e-12, c1=1e-18, c2=1e-18, cin=1e-18)
    response, _ = leapfrog.filter_network(leapfrog.integrators(6, 3e6, 80e3), [fast] * 6)
    for frequency in (1e6, 3e6, 6e6):
        assert abs(response.gain(frequency) / ideal.gain(frequency) - 1) < 1e-4


def test_half_circuit_against_ngspice(tmp_path, spec):
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"
    response, network = leapfrog.filter_network(leapfrog.integrators(6, 3e6, 80e3, 0.75), [spec.device(spec.typical)] * 6,
                                                loads=[2e-13] * 5 + [7e-13])
    deck = tmp_path / "half.sp"
    deck.write_text("half circuit\n" + network.spice() + ".control\nac lin 1 4e6 4e6\n"
                    "print vr(ota5_y) vi(ota5_y)\n.endc\n.end\n")
    output = subprocess.run([program, "-b", str(deck)], capture_output=True, text=True, timeout=60).stdout
    real = float(re.search(r"^vr\(ota5_y\) = (\S+)", output, re.M)[1])
    imaginary = float(re.search(r"^vi\(ota5_y\) = (\S+)", output, re.M)[1])
    assert complex(real, imaginary) == pytest.approx(response.gain(4e6), rel=1e-5)


def test_figures_against_hand_calculation():
    butterworth = leapfrog.figures(leapfrog.ideal_response(6, 3e6), 3e6)
    assert butterworth.corner == pytest.approx(3e6, rel=1e-7)
    assert butterworth.peaking_db == pytest.approx(0.0, abs=1e-6)
    assert butterworth.attenuation_db == pytest.approx(10 * math.log10(1 + 2**12), abs=1e-6)
    # a pole pair of Q 1.932 peaks by Q / sqrt(1 - 1 / 4 Q^2), 6.02 dB
    q = 1.932
    omega = 2 * math.pi * 1e6
    pair = leapfrog.Response(-numpy.array([[-omega / q, -omega], [omega, 0.0]]), numpy.eye(2), numpy.array([omega, 0.0]), 1)
    expected = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))
    assert leapfrog.figures(pair, 1e6).peaking_db == pytest.approx(expected, abs=1e-3)


def test_figures_refuse_a_flat_response():
    flat = leapfrog.Response(numpy.array([[1.0]]), numpy.array([[1e-15]]), numpy.array([1.0]), 0)
    with pytest.raises(ValueError, match="never falls 3 dB"):
        leapfrog.figures(flat, 1e6)


def test_margin_against_hand_calculation():
    # ft / jf with a second pole at ft crosses where x sqrt(1 + x^2) = 1, x^2 = 0.618, 51.8 degrees
    ft = 1e8
    unity, phase = leapfrog.margin(lambda f: ft / (1j * f) / (1 + 1j * f / ft))
    assert unity / ft == pytest.approx(math.sqrt((math.sqrt(5) - 1) / 2), rel=1e-4)
    assert phase == pytest.approx(90 - math.degrees(math.atan(math.sqrt((math.sqrt(5) - 1) / 2))), abs=0.05)


def test_margin_refuses_loops_that_never_cross():
    with pytest.raises(ValueError, match="never above 1"):
        leapfrog.margin(lambda f: 0.5 / (1 + 1j * f / 1e6))
    with pytest.raises(ValueError, match="stays above 1"):
        leapfrog.margin(lambda f: 2.0 + 0j)


def test_integrator_loop_crosses_at_ft_times_its_feedback_factor():
    # a feedback capacitor equal to the input capacitance halves the loop, so it crosses near ft / 2
    device = leapfrog.Ota(ft=150e6, gain=80, gm2=1.0, cc=1e-12, c1=1e-18, c2=1e-18, cin=1e-12)
    unity, phase = leapfrog.margin(leapfrog.loop(1e-12, [1e7], [], [], device))
    assert unity == pytest.approx(75e6, rel=0.02)
    assert phase == pytest.approx(90, abs=2)


def test_least_margin_picks_the_smaller_in_both_orders():
    high = design.Load(1, "tt", "3m", 0, 100.0, 50.0, (2, 2, 0), 80.0, 100.0, 61.0)
    low = dataclasses.replace(high, ota=2, margin_deg=48.0)
    assert design.least_margin([high, low]) is low
    assert design.least_margin([low, high]) is low


def test_equation_1_against_the_model():
    single = leapfrog.Ota(ft=1.0, gain=120, gm2=10.0, cc=1e-12, c1=1e-18, c2=1e-18, cin=1e-18)
    predicted = qerror.equation(1.932, 100)
    assert predicted == pytest.approx(1 / (100 / 3.864 - 1), rel=1e-9)
    assert qerror.model_error(1.932, 100, single) / predicted == pytest.approx(1.0, abs=0.15)
    assert qerror.needed(1.932, 0.05) == pytest.approx(81.1, abs=0.1)
    with pytest.raises(ValueError, match="under 2 Q"):
        qerror.equation(1.932, 3.8)


def test_kit_reads_the_mim_corners_that_the_bank_uses():
    for corner, (area, growth) in capbank.MIM_CORNERS.items():
        assert kit.mim(corner) == pytest.approx((area, growth), rel=1e-9)


def test_cap_factor_against_hand_calculation():
    # a stacked 3.5 um unit at cap high, 2.23 fF/um2 over (3.5 + 0.245) um squared, against 2 fF/um2 over 3.65 um
    factor = kit.unit_farads(3.5, True, "high") / kit.unit_farads(3.5, True, "typical")
    assert factor == pytest.approx(2.23 * 3.745**2 / (2.0 * 3.65**2), rel=1e-9)
    assert factor == pytest.approx(1.1738, abs=1e-4)
    assert kit.unit_farads(1.55, False, "low") == pytest.approx(1.78e-15 * 1.605**2, rel=1e-9)


def test_resistor_against_ngspice(tmp_path):
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"
    models = kit.folder()
    includes = "".join(f".include {models / name}\n" for name in (
        "parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice", "models_global.spice",
        "models_resistors.spice", "models_capacitors.spice"))
    deck = tmp_path / "resistor.sp"
    deck.write_text("resistor\n.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
                    f"{includes}.temp 0\nva a 0 dc 1.5 ac 1\nvb b 0 dc 1.5\nx1 a b 0 sky130_fd_pr__res_xhigh_po w=0.35 l=2.755\n"
                    ".control\nac lin 1 1k 1k\nlet ohms = 1/real(i(vb))\nprint ohms\n.endc\n.end\n")
    output = subprocess.run([program, "-b", str(deck)], capture_output=True, text=True, timeout=120).stdout
    simulated = float(re.search(r"^ohms = (\S+)", output, re.M)[1])
    assert kit.xhigh_ohms(0.35, 2.755, "high", 0, 1.5, body_temperature=False) == pytest.approx(simulated, rel=1e-3)
    # with the body's own terms the model is 6.6 % higher at 0 C, which ngspice does not apply
    assert kit.xhigh_ohms(0.35, 2.755, "high", 0, 1.5) / simulated == pytest.approx(1.066, abs=0.003)


def test_wiring_of_the_built_banks_matches_the_prototype(spec):
    for name, size in (("small", 1.55), ("large", 3.5)):
        fixed, step, output = bank.wiring(FIXTURES / f"bank_{name}.txt", FIXTURES / f"load_{name}.txt", size)
        entry = next(item for item in spec.wiring if item.size == size)
        assert (fixed, step, output) == pytest.approx((entry.fixed, entry.step, entry.output), abs=0.06e-15)


def test_wiring_of_a_made_up_bank():
    wires = bank.Wiring(2.0, 0.5, 30e-15, 2e-15, 100e-15)
    made = bank.Bank(2.0, True, wires)
    unit = kit.unit_farads(2.0, True, "typical")
    assert made.farads(4, "typical") == pytest.approx(19 * unit + 30e-15 + 8e-15, rel=1e-12)
    assert made.code_for(made.farads(7.5, "typical"), "typical") == pytest.approx(7.5, rel=1e-12)


def test_wiring_refuses_a_garbled_sweep():
    with pytest.raises(ValueError, match="cannot read"):
        bank.wiring(CASES / "garbled_sweep.txt", FIXTURES / "load_small.txt", 1.55)
    with pytest.raises(FileNotFoundError):
        bank.wiring(CASES / "missing.txt", FIXTURES / "load_small.txt", 1.55)


def test_interpolation_holds_under_the_smallest_bank(spec):
    small = bank.interpolate(spec.wiring, 1.2)
    assert small.fixed == pytest.approx(27.9e-15) and small.size == 1.2
    middle = bank.interpolate(spec.wiring, 2.525)
    assert middle.fixed == pytest.approx((27.9e-15 + 67.3e-15) / 2)


def test_bank_sizing_refuses_a_bank_past_its_span(spec):
    # 140 fF at code 20 needs a 1 um unit whose fixed wire takes the span to 2.996 at low cap, 150 fF keeps 3.0004
    with pytest.raises(ValueError, match="spans 2.996"):
        bank.size_for(140e-15, 20, spec.wiring)
    assert bank.size_for(150e-15, 20, spec.wiring).span("low") >= 3.0
    made = bank.size_for(900e-15, 11, spec.wiring)
    assert made.farads(11, "typical") == pytest.approx(900e-15, rel=0.01)
    assert made.span("low") >= 3.0


def test_segment_length_makes_the_unit_resistor(spec):
    length = design.segment_length(spec)
    assert length == pytest.approx(2.695, abs=0.01)
    # four segments and the switch at their tap, 6984.67 Ohm um over 4 um
    assert design.switch_ohms(spec, spec.typical) == pytest.approx(1746.2, abs=0.1)
    assert design.segment_ohms(spec, length, spec.typical) * 4 + 1746.2 == pytest.approx(80e3, rel=0.002)
    assert design.leg_ohms(spec, length, spec.typical, spec.modes[1]) == pytest.approx(
        design.segment_ohms(spec, length, spec.typical) * 3 + 1746.2, rel=1e-4)


def test_switch_on_resistance_is_the_committed_one(tmp_path, spec):
    measured = switch.measure(spec.typical, spec.switch_w / spec.switch_nf)
    assert measured == pytest.approx(spec.switch_ohm_um(spec.typical), rel=1e-5)


def test_switch_table_must_cover_every_corner(tmp_path):
    with pytest.raises(ValueError, match="no \\[\\[switch\\]\\] on resistance for corner ff_cold_high"):
        design.read(variant(tmp_path, 'corner = "ff_cold_high"', 'corner = "nowhere"'))
    with pytest.raises(ValueError, match="not above 0"):
        design.read(variant(tmp_path, "ohm_um = 6984.67", "ohm_um = -6984.67"))


def test_bank_behind_a_small_switch_is_its_capacitance(spec):
    device = spec.device(spec.typical)
    plain = leapfrog.filter_network(leapfrog.integrators(6, 3e6, 80e3), [device] * 6)[0]
    elements = [((capacitor * 0.4, capacitor * 0.6, 1e-3), legs) for capacitor, legs in leapfrog.integrators(6, 3e6, 80e3)]
    banked = leapfrog.filter_network(elements, [device] * 6)[0]
    assert abs(banked.gain(3e6) - plain.gain(3e6)) < 1e-6
    # 10 kOhm in series with every switched part delays the output
    elements = [((capacitor * 0.4, capacitor * 0.6, 10e3), legs) for capacitor, legs in leapfrog.integrators(6, 3e6, 80e3)]
    slow = leapfrog.filter_network(elements, [device] * 6)[0]
    assert abs(slow.gain(3e6) - plain.gain(3e6)) > 1e-4


def test_best_code_is_the_nearest_in_both_orders():
    assert design.best_code([0.03, -0.01, 0.02]) == 1
    assert design.best_code([0.02, -0.01, 0.03]) == 1
    assert design.best_code([-0.02, 0.02]) == 0


def test_refused_inputs(tmp_path, spec):
    with pytest.raises(ValueError, match="no filter order"):
        ladder.butterworth(0)
    with pytest.raises(ValueError, match="no filter order"):
        design.read(variant(tmp_path, "order = 6", "order = 0"))
    with pytest.raises(ValueError, match="not above 0"):
        leapfrog.integrators(6, 0.0, 80e3)
    with pytest.raises(ValueError, match="corner of -3 MHz"):
        design.read(variant(tmp_path, "corner_mhz = 3.0", "corner_mhz = -3.0"))
    with pytest.raises(ValueError, match="makes every resistor"):
        leapfrog.integrators(6, 3e6, 80e3, -0.75)
    with pytest.raises(ValueError, match="makes every resistor"):
        design.read(variant(tmp_path, "segments = 3", "segments = -3"))
    with pytest.raises(ValueError, match="under the span"):
        design.read(variant(tmp_path, "fixed = 15", "fixed = 16"))
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        design.read(variant(tmp_path, 'kit = "sky130A"', 'kit = "nokit"'))
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        kit.folder("nokit")


def test_span_that_cannot_cover_the_corners(spec):
    wide = dataclasses.replace(spec, headroom=12.0)
    unit = 80e3
    targets = [capacitor for capacitor, _ in leapfrog.integrators(6, 3e6, unit)]

    def unit_of(corner, treatment):
        return design.segment_ohms(wide, 2.695, corner, treatment) * 4 + design.switch_ohms(wide, corner)

    with pytest.raises(ValueError, match="span cannot cover the corners"):
        design.place(wide, targets, unit_of)
    code, banks, needed = design.place(spec, targets, unit_of)
    assert 0 <= min(needed.values()) and max(needed.values()) <= 30


def test_parameter_file_is_generated():
    lines = (ROOT / "params" / "lpf6.toml").read_text().splitlines()
    assert lines[0].startswith("# made by longleaf.synth from params/lpf6_prototype.toml")
    assert (ROOT / "doc" / "lpf6_synthesis.rst").read_text().startswith(".. made by longleaf.synth")


def test_branch_keeps_the_larger_least_capacitor_in_both_orders():
    ideal = [1e-12, 2e-12]
    first = numpy.log([0.8, 1.1])
    second = numpy.log([0.9, 0.5])
    assert design.branch(ideal, [first, second]) is second
    assert design.branch(ideal, [second, first]) is second


def test_predistortion_puts_the_poles_back(spec):
    three = dataclasses.replace(spec, modes=spec.modes[:1])
    unit = 80e3
    outputs = [200e-15] * 6
    device = spec.device(spec.typical)
    ideal, factors = design.predistort(three, lambda mode: unit, outputs, device)
    wanted = design.dominant(leapfrog.ideal_response(6, 3e6), 6)
    plain = design.dominant(design.network(three, ideal, outputs, unit, [device] * 6), 6)
    fixed = design.dominant(design.network(three, [c * f for c, f in zip(ideal, factors)], outputs, unit, [device] * 6), 6)
    scale = 2 * math.pi * 3e6
    assert numpy.max(numpy.abs(plain - wanted)) / scale > 0.01
    assert numpy.max(numpy.abs(fixed - wanted)) / scale < 1e-6


def test_fitting_keeps_the_highest_low_in_both_orders():
    lower = (2.0, 25.0, 9)
    higher = (3.5, 29.0, 12)
    assert design.fitting([lower, higher], 30.0) is higher
    assert design.fitting([higher, lower], 30.0) is higher
    # just past the ceiling and just under code 0
    assert design.fitting([(3.5, 30.01, 12), lower], 30.0) is lower
    assert design.fitting([(-0.01, 20.0, 4)], 30.0) is None


def test_pfet_switch_is_weaker_and_other_kinds_refused(spec):
    nfet = switch.measure(spec.typical, 1.0)
    pfet = switch.measure(spec.typical, 1.0, kind="pfet")
    assert 1.5 * nfet < pfet < 20 * nfet
    with pytest.raises(ValueError, match="not 'nokit'"):
        switch.deck(spec.typical, 1.0, kind="nokit")
