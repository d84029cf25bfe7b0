import hashlib
import json
import math
import pathlib
import re
import subprocess
import sys

import pytest

from longleaf.measure import tf, trim
from longleaf.synth import kit

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tf"
NETLIST = ROOT / "views" / "spice" / "lpf6.spice"
FLAT = CASES / "lpf6_flat.spice"
LIMITS = ROOT / "signoff" / "lpf6.limits.toml"
OTA = tf.Ota(68.16, 122.48e6)
IDEAL = tf.Ota(160, 1e13)
SWEPT = (10, 11, 12, 13, 14, 15, 16, 31)


@pytest.fixture(scope="module")
def setting():
    return tf.Setting(tf.corner_of(LIMITS, "tt"))


def flat_of(text, cell="lpf6"):
    return tf.flatten(tf.subcircuits(text), cell, "ota")


def bounds():
    """The bounds that make check-tf passes."""
    line = re.search(r"--corner-bound (\S+) --peaking-bound (\S+) --gain-bound (\S+)", (ROOT / "Makefile").read_text())
    return [float(value) for value in line.groups()]


def test_spice_numbers():
    assert tf.number("1.5k") == 1500
    assert tf.number("6.56e-17") == 6.56e-17
    assert tf.number("0.5f") == pytest.approx(0.5e-15)
    assert tf.number("2meg") == 2e6
    assert tf.number("2.695") == 2.695
    for text in ("abc", "1.2.3", "", "k"):
        with pytest.raises(ValueError, match="is not a number"):
            tf.number(text)


def test_two_integrator_loop_by_hand(setting):
    # H(s) = 2 / (1 + s / (w0 Q) + (s / w0)^2), w0 = 1 / RC, Q = 1, each figure against its value at 100 kHz as the bench takes it
    flat = flat_of((CASES / "biquad.spice").read_text(), "biquad")
    found = tf.figures(tf.Circuit(flat, setting, IDEAL, 0, False), 4e6)
    centre = 1 / (2 * math.pi * 100e3 * 1e-12)

    def decibels(frequency):
        ratio = frequency / centre
        return 20 * math.log10(2 / abs(complex(1 - ratio ** 2, ratio)))

    reference = decibels(1e5)
    low, high = 1e6, 4e6
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if decibels(middle) > reference - 10 * math.log10(2) else (low, middle)
    assert found.gain_db == pytest.approx(reference, abs=1e-6)
    assert found.corner_hz == pytest.approx(low, rel=1e-6)
    assert found.attenuation_db == pytest.approx(reference - decibels(4e6), abs=1e-4)
    # the sweep's largest point lies within 0.4 % of the peak at w0 / sqrt(2)
    peak = decibels(centre / math.sqrt(2)) - reference
    assert peak - 2e-4 <= found.peaking_db <= peak


def test_finite_ota_lowers_the_loop_by_its_unity_gain_frequency(setting):
    flat = flat_of((CASES / "biquad.spice").read_text(), "biquad")
    ideal = tf.figures(tf.Circuit(flat, setting, IDEAL, 0, False), 4e6)
    slow = tf.figures(tf.Circuit(flat, setting, tf.Ota(160, 20e6), 0, False), 4e6)
    assert slow.peaking_db > ideal.peaking_db + 0.1


def sweep_of(flat, setting):
    """Trim sweep rows of the transfer function itself, so that only a planted change tells a netlist from it."""
    rows = []
    for mode, target, high in (("3m", 3e6, False), ("4m", 4e6, True)):
        for code in SWEPT:
            found = tf.figures(tf.Circuit(flat, setting, OTA, code, high), 2 * target)
            rows.append(trim.Row(mode, code, found.corner_hz, found.peaking_db, found.attenuation_db, found.gain_db))
    return rows


@pytest.fixture(scope="module")
def sweep(setting):
    return sweep_of(flat_of(NETLIST.read_text()), setting)


def run_folder(folder, netlist, rows):
    """A signoff run folder holding the sweep, whose report names the netlist's bytes."""
    (folder / "spec" / "trim" / "tt").mkdir(parents=True)
    (folder / "spec" / "trim" / "tt" / "trim.txt").write_text(
        "".join(f"{r.mode} {r.code} {r.corner!r} {r.peaking!r} {r.attenuation!r} {r.gain!r}\n" for r in rows))
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()
    (folder / "report.json").write_text(json.dumps({"inputs": {"build/spice/lpf6.spice": digest}}))
    figures = folder / "values.csv"
    figures.write_text("row,where,value,unit,netlist\n"
                       f"dc_gain,tt,{OTA.gain_db + 30},dB,layout\ndc_gain,tt,{OTA.gain_db},dB,layout\n"
                       f"unity_gain,tt,{OTA.unity_hz / 1e6},MHz,layout\nunity_gain,tt,{OTA.unity_hz / 1e6 + 20},MHz,layout\n"
                       f"unity_gain,ss_cold,{OTA.unity_hz / 2e6},MHz,layout\n")
    return folder


def check(monkeypatch, tmp_path, text, rows, *options):
    """What the command exits with on a netlist and a sweep: 0, or its message."""
    netlist = tmp_path / "lpf6.spice"
    netlist.write_text(text)
    folder = run_folder(tmp_path / "run", netlist, rows)
    corner, peaking, gain = bounds()
    monkeypatch.setattr("sys.argv", ["tf", str(netlist), "--run", str(folder), "--ota-figures", str(folder / "values.csv"),
                                     "--limits", str(LIMITS), "--target", "3m=3e6", "--target", "4m=4e6", "--high", "4m",
                                     "--corner-bound", str(corner), "--peaking-bound", str(peaking),
                                     "--gain-bound", str(gain), *options])
    try:
        tf.main()
    except SystemExit as exit:
        assert isinstance(exit.code, str) and exit.code.startswith("error:")
        return exit.code
    return 0


def test_same_netlist_passes(monkeypatch, tmp_path, sweep, capsys):
    assert check(monkeypatch, tmp_path, NETLIST.read_text(), sweep) == 0
    out = capsys.readouterr().out
    assert "OTA at tt: 68.16 dB, 122.48 MHz" in out
    assert "transfer function within bounds at tt" in out


def planted(old, new, count=1):
    text = NETLIST.read_text()
    assert text.count(old) == count, old
    return text.replace(old, new)


# one-hot leg doubled: an input leg moves the gain alone, a feedback leg the corner and gain
DOUBLED_INPUT = planted("Xlegn1_1 inp sn1 mode modeb vss onehot_w0p35_l2p695_n4_t3_4_s4_nf2",
                        "Xlegn1_1 inp half mode modeb vss onehot_w0p35_l2p695_n4_t3_4_s4_nf2\n"
                        "Xlegn1_1b half sn1 mode modeb vss onehot_w0p35_l2p695_n4_t3_4_s4_nf2")
DOUBLED_FEEDBACK = planted("Xlegp6_2 outp sp6 mode modeb vss onehot_w0p35_l2p695_n4_t3_4_s4_nf2",
                           "Xlegp6_2 outp half mode modeb vss onehot_w0p35_l2p695_n4_t3_4_s4_nf2\n"
                           "Xlegp6_2b half sp6 mode modeb vss onehot_w0p35_l2p695_n4_t3_4_s4_nf2")
# the sources of two legs swapped, and one leg on the wrong summing node
SWAPPED = planted("Xlegp2_2 op3 sp2", "Xlegp2_2 op5 sp2").replace("Xlegp4_2 op5 sp4", "Xlegp4_2 op3 sp4")
WRONG_NODE = planted("Xlegp3_2 op4 sp3", "Xlegp3_2 op4 sp2")
# mode swapped: the one-hot switch of each mode on the other's tap
MODE_SWAPPED = planted(".subckt onehot_w0p35_l2p695_n4_t3_4_s4_nf2 a v g3 g4 b",
                       ".subckt onehot_w0p35_l2p695_n4_t3_4_s4_nf2 a v g4 g3 b")
# bank 1 doubled on one side, the bank of least effect on the corner
BANK_DOUBLED = planted("Xbankp1 sp1 op1 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vdd vss "
                       "capbank_s1p365_b5_f15_w0p42_st",
                       "Xbankp1 sp1 op1 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vdd vss "
                       "capbank_s1p365_b5_f15_w0p42_st\n"
                       "Xbankp1b sp1 op1 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vdd vss "
                       "capbank_s1p365_b5_f15_w0p42_st")


@pytest.mark.parametrize("text", [DOUBLED_INPUT, DOUBLED_FEEDBACK, SWAPPED, WRONG_NODE, MODE_SWAPPED, BANK_DOUBLED],
                         ids=["doubled_input", "doubled_feedback", "swapped", "wrong_node", "mode_swapped",
                              "bank_doubled"])
def test_planted_netlist_fails(monkeypatch, tmp_path, sweep, text):
    assert "the transfer function and the trim bench differ at tt" in check(monkeypatch, tmp_path, text, sweep)


def comparison(corner=0.0, peaking=0.0, gain=0.0, code=13):
    bench = trim.Row("4m", code, 4e6, 0.05, 35.0, 0.0)
    model = tf.Figures(4e6 * (1 + corner / 100), 0.05 + peaking, 35.0, gain)
    return tf.Comparison("4m", code, True, bench, model, 4e6)


@pytest.mark.parametrize("field, value, passes", [
    ("corner", 0.99, True), ("corner", 1.01, False), ("corner", -1.01, False),
    ("peaking", 0.099, True), ("peaking", 0.101, False), ("peaking", -0.101, False),
    ("gain", -0.099, True), ("gain", 0.101, False), ("gain", -0.101, False),
])
def test_bounds_just_past_each_limit(field, value, passes):
    limits = tf.Bounds(1.0, 0.1, 0.1)
    assert (not limits.misses(comparison(**{field: value}))) == passes


def test_worst_in_both_orders():
    small, large = comparison(corner=0.2, code=13), comparison(corner=-0.7, code=31)
    assert tf.worst([small, large], "corner_pct").code == 31
    assert tf.worst([large, small], "corner_pct").code == 31
    low, high = comparison(gain=0.01, code=13), comparison(gain=0.03, code=31)
    assert tf.worst([low, high], "gain_db").code == 31
    assert tf.worst([high, low], "gain_db").code == 31
    with pytest.raises(ValueError, match="nothing was compared"):
        tf.worst([], "gain_db")


@pytest.mark.parametrize("order", [(60.0, 70.0), (70.0, 60.0)])
def test_ota_takes_the_least_figures_in_both_orders(tmp_path, order):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"dc_gain,tt,{value},dB,layout\n" for value in order) +
                    "".join(f"unity_gain,tt,{value + 60},MHz,layout\n" for value in order) + "dc_gain,ss_cold,40,dB,layout\n")
    assert tf.ota_figures(path, "tt") == tf.Ota(60.0, 120e6)


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit,netlist\nunity_gain,tt,120,MHz,layout\n", "no dc_gain at tt"),
    ("row,where,value,unit,netlist\ndc_gain,tt,sixty,dB,layout\nunity_gain,tt,120,MHz,layout\n", "cannot read 'sixty'"),
    ("row,where,value,unit,netlist\ndc_gain,tt,60,dB,layout\nunity_gain,tt,120,kHz,layout\n", "in kHz, not MHz"),
    ("row,where,value,unit,netlist\ndc_gain,tt,-3,dB,layout\nunity_gain,tt,120,MHz,layout\n", "not above 0 dB"),
])
def test_ota_figures_refused(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        tf.ota_figures(path, "tt")
    with pytest.raises(FileNotFoundError):
        tf.ota_figures(tmp_path / "absent.csv", "tt")


@pytest.mark.parametrize("text, message", [
    ("* none\n", "no subcircuit lpf6"),
    (".subckt lpf6 a b\nq1 a b c model\n.ends\n.subckt ota inp inn outp outn\n.ends\n", "only R, C and X lines"),
    (".subckt lpf6 a b\nr1 a b 10k\n", "is not closed"),
    (".subckt lpf6 a b\nr1 a b ten\n.ends\n.subckt ota inp inn outp outn\n.ends\n", "is not a number"),
    (".subckt lpf6 a b\nx1 a b nokit_resistor l=2\n.ends\n.subckt ota inp inn outp outn\n.ends\n", "model nokit_resistor"),
    (".subckt lpf6 a b\nr1 a b 10k\n.ends\n.subckt ota inp inn outp outn\n.ends\n", "places no ota"),
    (".subckt lpf6 a b\nx1 a b sky130_fd_pr__res_xhigh_po_0p35\n.ends\n.subckt ota inp inn outp outn\n.ends\n", "has no l"),
])
def test_garbled_netlist_refused(text, message):
    with pytest.raises(ValueError, match=message):
        flat_of(text)


def test_switch_of_unknown_gate_on_the_signal_path_refused(setting):
    text = (CASES / "biquad.spice").read_text().replace(
        "c1p sp1 op1 1p", "c1p sp1 op1 1p\nxm sp1 bias op1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5")
    with pytest.raises(ValueError, match="cannot tell whether xm conducts"):
        tf.Circuit(flat_of(text, "biquad"), setting, IDEAL, 0, False)


def test_inverters_set_levels_and_a_fight_is_refused():
    flat = tf.Flat()
    flat.switches = [("pfet", "b", "a", "vdd", 2, 1, 1, 0.5, "xp"), ("nfet", "b", "a", "vss", 1, 1, 1, 0.5, "xn")]
    assert tf.levels(flat, {"a": False, "vdd": True, "vss": False})["b"] is True
    assert tf.levels(flat, {"a": True, "vdd": True, "vss": False})["b"] is False
    flat.switches.append(("nfet", "b", "vdd", "vss", 1, 1, 1, 0.5, "xfight"))
    with pytest.raises(ValueError, match="net b is driven both high and low"):
        tf.levels(flat, {"a": False, "vdd": True, "vss": False})


def test_run_must_name_the_netlist(monkeypatch, tmp_path, sweep, capsys):
    netlist = tmp_path / "lpf6.spice"
    netlist.write_text(NETLIST.read_text())
    folder = run_folder(tmp_path / "run", netlist, sweep)
    with pytest.raises(ValueError, match="the run did not simulate"):
        tf.run_sweep(folder, ROOT / "tests" / "cases" / "tf" / "biquad.spice", "tt")
    extracted = folder / "netlists" / "lpf6.spice"
    extracted.parent.mkdir()
    extracted.write_text(NETLIST.read_text() + "* extracted\n")
    assert tf.run_sweep(folder, extracted, "tt") == tf.run_sweep(folder, netlist, "tt")
    (folder / "report.json").write_text("{not json")
    with pytest.raises(ValueError, match="cannot read its inputs"):
        tf.run_sweep(folder, netlist, "tt")
    (folder / "report.json").unlink()
    with pytest.raises(FileNotFoundError, match="no signoff report"):
        tf.run_sweep(folder, netlist, "tt")


@pytest.mark.parametrize("options", [[], ["--flat"]], ids=["hierarchical", "flat"])
def test_command_fails_on_missing_netlist(options):
    result = subprocess.run([sys.executable, "-m", "longleaf.measure.tf", "absent.spice", "--run", "absent",
                             "--ota-figures", "absent.csv", "--limits", str(LIMITS), "--target", "3m=3e6",
                             "--corner-bound", "1", "--peaking-bound", "0.1", "--gain-bound", "0.1", *options],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert result.stderr.startswith("error:") and "no netlist" in result.stderr


def test_command_fails_on_a_garbled_sweep(monkeypatch, tmp_path, sweep):
    rows = [row._replace(corner=-1.0) if row.code == 31 else row for row in sweep]
    assert "is not above 0" in check(monkeypatch, tmp_path, NETLIST.read_text(), rows)


def test_output_without_a_differential_signal_refused(setting):
    text = (CASES / "biquad.spice").read_text().replace("rinn inp sn1 50k", "rinn inn sn1 50k")
    with pytest.raises(ValueError, match="vanishes"):
        tf.figures(tf.Circuit(flat_of(text, "biquad"), setting, IDEAL, 0, False), 4e6)


def test_factor_of_two_in_any_leg_or_bank_misses(setting, sweep):
    flat = flat_of(NETLIST.read_text())
    limits = tf.Bounds(*bounds())
    legs = sorted({name.split(".")[0] for *_, name in flat.resistors if name.startswith("xleg")})
    banks = sorted({name.split(".")[0] for *_, name in flat.capacitors if name.startswith("xbank")})
    assert len(legs) == 28 and len(banks) == 12
    cases = [(leg, 2.0, flat.resistors) for leg in legs]
    cases += [(bank, factor, flat.capacitors) for bank in banks for factor in (2.0, 0.5)]
    caught = []
    for part, factor, elements in cases:
        scales = {name: factor for *_, name in elements if name.startswith(part + ".")}
        misses = []
        for mode, target, high in (("3m", 3e6, False), ("4m", 4e6, True)):
            row = trim.pick(sweep, mode, target)
            model = tf.figures(tf.Circuit(flat, setting, OTA, row.code, high, scales), 2 * target)
            misses += limits.misses(tf.Comparison(mode, row.code, True, row, model, target))
        caught.append((part, factor, bool(misses)))
    assert [case for case in caught if not case[2]] == []


def flat_extracted(text, setting):
    return tf.flatten_extracted(tf.subcircuits(text), "lpf6", setting)


def figures_at(flat, setting, code, high):
    return tf.figures(tf.Circuit(flat, setting, OTA, code, high), 8e6 if high else 6e6)


def test_filter_otas_follow_the_schematic():
    otas = flat_of(NETLIST.read_text()).otas
    assert [name for name, _ in otas] == [f"xota{index}" for index in range(1, 7)]
    assert tuple(tuple(ports[port] for port in tf.OTA_PORTS) for _, ports in otas) == tf.FILTER_OTAS


def test_flat_netlist_gives_the_figures_of_the_hierarchical_one(setting, sweep):
    flat = flat_extracted(FLAT.read_text(), setting)
    assert [name for name, _ in flat.otas] == [f"xota{index}" for index in range(1, 7)]
    for mode, code, high in (("3m", 13, False), ("4m", 31, True), ("4m", 10, True)):
        row = next(row for row in sweep if row.mode == mode and row.code == code)
        found = figures_at(flat, setting, code, high)
        assert found.corner_hz == pytest.approx(row.corner, rel=1e-6)
        assert found.peaking_db == pytest.approx(row.peaking, abs=1e-6)
        assert found.gain_db == pytest.approx(row.gain, abs=1e-6)


def test_flat_netlist_passes_the_command(monkeypatch, tmp_path, sweep, capsys):
    assert check(monkeypatch, tmp_path, FLAT.read_text(), sweep, "--flat") == 0
    assert "transfer function within bounds at tt" in capsys.readouterr().out


def with_capacitors(text, lines):
    """The netlist with capacitor lines added to its first subcircuit, the filter."""
    return text.replace("\n.ends", "\n" + "\n".join(lines) + "\n.ends", 1)


def test_summing_node_capacitance_lowers_the_corner(setting):
    # 100 fF from each summing node to its integrator's output adds to the banks, as the same capacitors in the schematic do
    outputs = [f"{side}{index}" for index in range(1, 6) for side in ("op", "on")] + ["outp", "outn"]
    nodes = [f"{side}{index}" for index in range(1, 7) for side in ("sp", "sn")]
    lines = [f"cpar{node} {node} {output} 100f" for node, output in zip(nodes, outputs)]
    base = figures_at(flat_extracted(FLAT.read_text(), setting), setting, 13, False)
    loaded = figures_at(flat_extracted(with_capacitors(FLAT.read_text(), lines), setting), setting, 13, False)
    schematic = figures_at(flat_of(with_capacitors(NETLIST.read_text(), lines)), setting, 13, False)
    assert loaded.corner_hz < 0.97 * base.corner_hz
    assert loaded.corner_hz == pytest.approx(schematic.corner_hz, rel=1e-6)
    assert loaded.peaking_db == pytest.approx(schematic.peaking_db, abs=1e-6)


def test_capacitance_on_an_ota_inner_net_is_dropped(setting):
    lines = ["cpar1 sp1 xota1_x1n 1p", "cpar2 xota2_x1p xota3_x1p 1p", "cpar3 net_238_93_29_04 sp3 1p"]
    base = figures_at(flat_extracted(FLAT.read_text(), setting), setting, 13, False)
    assert figures_at(flat_extracted(with_capacitors(FLAT.read_text(), lines), setting), setting, 13, False) == base


def renamed(old, new, count=None):
    text = FLAT.read_text()
    found = len(re.findall(old, text))
    assert found and (count is None or found == count), old
    return re.sub(old, new, text)


@pytest.mark.parametrize("text, message", [
    (renamed(r"\bxota3_", "xamp3_"), "xota3 has no inner nets"),
    (renamed(r"X3 xota1_x1n sn1 xota1_tail", "X3 xota1_x1n sn1 xota2_tail", 1), "x3 joins the inner nets of xota1 and xota2"),
    (renamed(r"\bnet_438_93_29_04\b", "net_238_93_29_04"), "unnamed net net_238_93_29_04 joins devices of xota2 and xota4"),
    (renamed(r"\bsn5\b", "sum5"), "no device of xota5 touches sn5, its inp port"),
    (renamed(r"\bbias6\b", "bias6_1"), "no device of xota6 touches bias6, its bias port"),
    (renamed(r"X10 vdd xota1_x1n op1 vdd", "X10 vdd xota1_x1n sp2 vdd", 1), "x10 of xota1 touches sp2, which is none of its port"),
    (renamed(r"\bxota6_", "xota7_"), "xota7, which is none of the 6 OTAs"),
], ids=["no_inner_nets", "device_on_two", "unnamed_net_on_two", "port_net_absent", "bias_net_absent", "foreign_net",
        "seventh_ota"])
def test_flat_netlist_of_otas_not_told_apart_refused(monkeypatch, tmp_path, setting, sweep, text, message):
    with pytest.raises(ValueError, match=message):
        flat_extracted(text, setting)
    assert message in check(monkeypatch, tmp_path, text, sweep, "--flat")


@pytest.mark.parametrize("text, message", [
    (FLAT.read_text().replace(".ends", ""), "subcircuit lpf6 is not closed"),
    (FLAT.read_text().replace(".subckt lpf6", ".subckt filter"), "no subcircuit lpf6"),
    (with_capacitors(FLAT.read_text(), ["cpar1 sp1 vss some"]), "'some' is not a number"),
    (with_capacitors(FLAT.read_text(), ["m1 sp1 op1 vss vss nfet"]), "only R, C and X lines"),
    (NETLIST.read_text(), "the netlist is not flat: xota1 places subcircuit ota"),
], ids=["not_closed", "no_cell", "capacitance", "mos_line", "hierarchical"])
def test_garbled_flat_netlist_fails(monkeypatch, tmp_path, sweep, text, message):
    assert message in check(monkeypatch, tmp_path, text, sweep, "--flat")


def test_gate_capacitance_of_the_input_pair_by_hand():
    # toxe 11.6 nm and cgso 0.2755 fF/um in the kit's tt model: 2/3 x 2.977 fF/um2 x 20 um2 + 0.2755 x 20 fF
    assert kit.gate_farads("nfet", 20, 1) == pytest.approx(45.20e-15, rel=1e-3)
    assert kit.gate_farads("nfet", 10, 1) == pytest.approx(kit.gate_farads("nfet", 20, 1) / 2, rel=1e-9)


def test_gate_capacitance_of_a_missing_kit_fails():
    with pytest.raises(ValueError):
        kit.gate_farads("nfet", 20, 1, kit="nokit")


@pytest.mark.parametrize("first, second", [("inp", "inn"), ("inn", "inp")])
def test_input_gates_take_only_devices_gated_by_an_input(first, second):
    lines = [["xm1", "x1n", first, "tail", "vss", "sky130_fd_pr__nfet_g5v0d10v5", "w=5", "l=1"],
             ["xm2", "x1p", second, "tail", "vss", "sky130_fd_pr__nfet_g5v0d10v5", "w=5", "l=1", "m=2"],
             ["xm3", "tail", "bias", "vss", "vss", "sky130_fd_pr__nfet_g5v0d10v5", "w=10", "l=2"],
             ["xm4", first, "x1n", "vdd", "vdd", "sky130_fd_pr__pfet_g5v0d10v5", "w=10", "l=1"]]
    found = tf.input_gates(lines, {"inp": "inp", "inn": "inn"}, lambda net: net)
    assert sorted((net, width, count) for net, _, width, _, count, _ in found) == sorted([(first, 5.0, 1.0), (second, 5.0, 2.0)])


def test_input_gate_without_a_size_fails():
    lines = [["xm1", "x1n", "inp", "tail", "vss", "sky130_fd_pr__nfet_g5v0d10v5", "w=5"]]
    with pytest.raises(ValueError, match="no w or l"):
        tf.input_gates(lines, {"inp": "inp"}, lambda net: net)
