import math
import re

import klayout.db as db
import pytest

from conftest import ROOT, ngspice, printed
from longleaf import build, draw, netlist, tech
from longleaf.cells import capbank
from longleaf.measure import bank as measure

SMALL = capbank.CapBank(1.55, 5, 15, stack=True)
LARGE = capbank.CapBank(3.5, 5, 15, stack=True, switch_w=1)
FREQUENCY = 1e6
# the kit's library sections for typical, high and low passives, with typical transistors
SECTIONS = {"typical": "tt", "high": "hh", "low": "ll"}
# a 1.55 um unit from sw_cap_mim_ca and sw_cap_mim_dw: 2.0 fF/um2 over (1.55 + 0.15) um squared at typical,
# 2.23 fF/um2 over (1.55 + 0.245) um at high and 1.77 fF/um2 over (1.55 + 0.055) um at low
UNIT_FF = {"typical": 5.78, "high": 7.1852, "low": 4.5853}


def gates(bank, code, supply):
    lines = []
    for bit in range(bank.bits):
        on = code >> bit & 1
        lines.append(f"Vt{bit} t{bit} 0 {supply * on}")
        lines.append(f"Vtb{bit} tb{bit} 0 {supply * (1 - on)}")
    return "\n".join(lines)


def through_bank(tmp_path, bank, code, section):
    """Farads from out to the held in at one code, on the schematic."""
    nets = " ".join(bank.ports[:-1])
    output = ngspice(tmp_path, f"bank_{section}_{code}", f"""{netlist.capbank(bank)}
X1 {nets} 0 {bank.name}
Vvdd vdd 0 3.3
Vin in 0 dc 1.65
Vout out 0 dc 1.65 ac 1
{gates(bank, code, 3.3)}
.control
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let farads = imag(i(vin)) / (2 * pi * {FREQUENCY:g})
print farads
.endc
""", section)
    return printed(output, "farads")


@pytest.mark.parametrize("corner", sorted(SECTIONS))
def test_code_against_hand_calculation(tmp_path, corner):
    # code 21 turns on bits 0, 2 and 4, so 15 + 21 units, each of two stacked plates
    expected = (15 + 21) * 2 * UNIT_FF[corner] * 1e-15
    assert through_bank(tmp_path, SMALL, 21, SECTIONS[corner]) == pytest.approx(expected, rel=0.01)


def test_hand_units_match_the_library():
    for corner, farads in UNIT_FF.items():
        assert capbank.mim_farads(1.55, 1.55, corner) == pytest.approx(farads * 1e-15, rel=1e-4)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The bank bench's own deck on the schematics at tt, as signoff would feed it; returns its folder."""
    folder = tmp_path_factory.mktemp("bench")
    deck = (ROOT / "benches" / "bank.sp").read_text().splitlines()
    body = "\n".join(line for line in deck[1:] if line.strip().lower() != ".end")
    filter_banks = [item for section, item in build.read(ROOT / "params" / "lpf6.toml") if section == "capbank"]
    cells = "".join(netlist.capbank(bank) for bank in [SMALL, LARGE, *filter_banks])
    output = ngspice(folder, "bench", f"{cells}.param vdd=3.3\n{body}\n")
    assert "error" not in output.lower(), output[-3000:]
    return folder


def test_off_bits_shorted(bench):
    unit = 2 * UNIT_FF["typical"] * 1e-15
    through = measure.read(bench / "bank_small.txt")
    load = measure.load(bench / "load_small.txt")

    # at code 0 the held input sees the fixed part alone, within 1 % for the switches' overlap
    assert through[0] == pytest.approx(15 * unit, rel=0.01)
    # and the driven output sees it plus plate and switch junctions, within 10 %, not 31 more units
    assert load == pytest.approx(through[0], rel=0.1)
    assert load < (15 + 31) * unit / 2
    assert through[31] == pytest.approx(46 * unit, rel=0.01)


def test_bench_figures_on_the_schematic(bench):
    for name in ("small", "large", "i1", "i2", "i3", "i4", "i5", "i6"):
        figures = measure.linearity(measure.read(bench / f"bank_{name}.txt"))
        assert figures["span_ratio"] == pytest.approx(46 / 15, rel=1e-3)
        assert figures["dnl_lsb"] < 0.01


def drawn(bank):
    layout = draw.new_layout()
    cell = capbank.draw_bank(layout, bank)
    return layout, cell


def count(layout, cell, name):
    return sum(1 for _ in cell.shapes(draw.layer(layout, name)).each())


# unstacked banks of more than two bits, which once failed the kit's rules, and the least stacked unit
UNSTACKED = [capbank.CapBank(3.09, 5, 15, switch_w=1.09), capbank.CapBank(1.55, 5, 15), capbank.CapBank(3.09, 4, 7),
             capbank.CapBank(1.7, 5, 15)]


@pytest.mark.parametrize("bank", [SMALL, capbank.CapBank(1, 2, 1), capbank.CapBank(1.2, 3, 3, stack=True), *UNSTACKED],
                         ids=lambda bank: bank.name)
def test_drawn_units_match_the_netlist(bank):
    layout, cell = drawn(bank)
    text = netlist.capbank(bank)
    assert count(layout, cell, "capm") == len(re.findall(r"^XC", text, re.M))
    assert count(layout, cell, "capm2") == len(re.findall(r"^XE", text, re.M)) == (count(layout, cell, "capm") if bank.stack else 0)
    assert len(re.findall(rf"^XC\d+ out out ", text, re.M)) == bank.dummies()


@pytest.mark.parametrize("bank", UNSTACKED, ids=lambda bank: bank.name)
def test_unstacked_slot_fills_its_lane(bank):
    shapes, box = capbank.bank_sketch(bank)
    layout = draw.new_layout()
    cell = shapes.cell(layout, bank.name, box)
    array = capbank._Array(bank)
    lane = array.x[1] - array.x[0] - array.size
    assert lane >= tech.rule("capm.2b") + 2 * tech.rule("capm.3")
    # a thin probe across the first lane at the middle of the lowest unit, in the cell's own frame
    left, middle = array.size - box[0], array.size // 2 - box[1]
    probe = db.Region(db.Box(left, middle, left + lane, middle + tech.GRID))
    plate = db.Region(cell.begin_shapes_rec(draw.layer(layout, "met3"))).merged()
    assert (probe - plate).bbox().width() == lane - 2 * tech.rule("capm.3")


def test_bits_share_a_centroid():
    columns = SMALL.columns()
    middle = (len(columns) - 1) / 2

    def centroid(net):
        places = [index for index, column in enumerate(columns) for item in column if item == net]
        return sum(places) / len(places)

    # the mixed first column moves the symmetric ones half a column off the middle
    assert centroid(4) == centroid(3) == pytest.approx(middle + 0.5)
    assert sorted(len(column) for column in columns) == [SMALL.rows] * len(columns)


def test_switches_scale_with_the_bit():
    for bit in range(LARGE.bits):
        for kind in ("nfet", "pfet"):
            device = LARGE.switch(kind, bit)
            assert tech.um(device.w) == 2**bit * tech.um(LARGE.switch_w)
            assert device.finger_width <= capbank.mos.widest_finger()


@pytest.mark.parametrize("fields, message", [
    ({"bits": 0}, "bits must be a whole number of at least 1"),
    ({"size": 0.995}, "least capm side"),
    ({"fixed": 16}, "holds a fixed part of 1 to 15 units"),
    ({"fixed": 0}, "holds a fixed part of 1 to 15 units"),
    ({"fixed": 2.5}, "fixed must be a whole number"),
    ({"stack": "yes"}, "stack must be true or false"),
    ({"size": 1.195, "stack": True}, "cannot hold a via4"),
    ({"switch_w": 0.4}, "under 0.42 um a finger"),
    ({"kit": "nokit"}, "unknown kit 'nokit'"),
])
def test_bad_parameters_refused(fields, message):
    values = {"size": 2, "bits": 5, "fixed": 15} | fields
    with pytest.raises(ValueError, match=message):
        capbank.CapBank(**values)


def test_largest_fixed_part_accepted():
    assert capbank.CapBank(2, 5, 15).name == "capbank_s2_b5_f15_w0p42"
    assert capbank.CapBank(1.2, 3, 3, stack=True).name == "capbank_s1p2_b3_f3_w0p42_st"


def test_capm_share_by_hand():
    layout, cell = drawn(SMALL)
    box = cell.bbox()
    # 8 columns by 10 rows of 1.55 um units
    assert capbank.capm_area(SMALL) == pytest.approx(80 * 1.55**2)
    assert capbank.capm_area(SMALL) / (box.width() * box.height() / 1e6) < 1
    assert math.isclose(count(layout, cell, "capm") * 1.55**2, capbank.capm_area(SMALL))


def test_load_figure_of_the_bench(monkeypatch, capsys):
    cases = ROOT / "tests" / "cases" / "bank"
    monkeypatch.setattr("sys.argv", ["bank", str(cases / "ideal.txt"), str(cases / "span_under.txt"),
                                     "--load", str(cases / "ideal.txt")])
    measure.main()
    printed = capsys.readouterr().out
    spans = re.findall(r"^span_ratio = (\S+)$", printed, re.M)
    assert [float(span) for span in spans] == pytest.approx([4.1, 2.99], abs=1e-6)
    assert re.search(r"^load_ff = 100$", printed, re.M)
    monkeypatch.setattr("sys.argv", ["bank", str(cases / "ideal.txt"), "--load", str(cases / "garbled.txt")])
    with pytest.raises(SystemExit):
        measure.main()



def test_off_switch_needs_its_p_half(tmp_path):
    """Ohm um of 1 um switches with both ends at a node, at ss, 0 C and vdd = 3.0 V."""
    output = ngspice(tmp_path, "switches", f""".temp 0
XN dn vdd sn 0 {capbank.mos.MODELS["nfet"]} W=1 L={capbank.SWITCH_LENGTH}
XP dp 0 sp vdd {capbank.mos.MODELS["pfet"]} W=1 L={capbank.SWITCH_LENGTH}
Vvdd vdd 0 3.0
Vsn sn 0 1.5
Vsp sp 0 1.5
Vdn dn sn 0.01
Vdp dp sp 0.01
.control
foreach node 1.1 1.5 1.9
  alter vsn dc = $node
  alter vsp dc = $node
  op
  let n = -0.01 / i(vdn)
  let p = -0.01 / i(vdp)
  echo ohms $node $&n $&p
end
.endc
""", "ss")
    found = {float(node): (float(n), float(p)) for node, n, p in re.findall(r"^ohms (\S+) (\S+) (\S+)$", output, re.M)}
    assert sorted(found) == [1.1, 1.5, 1.9], output[-3000:]

    # with the output at vcm + 0.4 V the n half alone is nearly off, so the off switch is a transmission gate
    assert found[1.9][0] > 1e6
    assert found[1.9][1] < 25e3
    # at vcm - 0.4 V the n half carries it, and the on switch at vcm is the slower of the two
    assert found[1.1][0] < 6e3
    assert found[1.5][0] < 13e3
