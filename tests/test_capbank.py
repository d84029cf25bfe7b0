import collections
import functools
import itertools
import re

import klayout.db as db
import pytest

from conftest import ROOT, ngspice, printed
from longleaf import build, draw, netlist, tech
from longleaf.cells import capbank, common
from longleaf.measure import bank as measure

SMALL = capbank.CapBank(1.55, 5, 15, stack=True)
LARGE = capbank.CapBank(3.5, 5, 15, stack=True, switch_w=1)
FILTER = [capbank.CapBank(size, 5, 15, stack=True, switch_w=width)
          for size, width in ((1.365, 0.42), (1.435, 0.42), (2.615, 0.74), (2.695, 0.76), (2.855, 0.81), (3.7, 1.06))]
WIDEST = FILTER[-1]
ARRANGED = [*FILTER, capbank.CapBank(1, 2, 1), capbank.CapBank(1.2, 3, 3, stack=True), capbank.CapBank(1.7, 5, 15)]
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


def name(bank):
    return bank.name


@functools.cache
def drawn(bank):
    layout = draw.new_layout()
    cell = capbank.draw_bank(layout, bank)
    return layout, cell


def count(layout, cell, name):
    return sum(1 for _ in cell.shapes(draw.layer(layout, name)).each())


# unstacked banks of more than two bits, which once failed the kit's rules
UNSTACKED = [capbank.CapBank(3.09, 5, 15, switch_w=1.09), capbank.CapBank(1.55, 5, 15), capbank.CapBank(3.09, 4, 7),
             capbank.CapBank(1.7, 5, 15)]
# the least unit, the least stacked unit and the largest unit
EXTREMES = [capbank.CapBank(1.0, 5, 15), capbank.CapBank(1.2, 5, 15, stack=True), capbank.CapBank(20, 2, 1)]


@pytest.mark.parametrize("bank", [SMALL, capbank.CapBank(1, 2, 1), capbank.CapBank(1.2, 3, 3, stack=True), *UNSTACKED,
                                  *EXTREMES], ids=name)
def test_drawn_units_match_the_netlist(bank):
    layout, cell = drawn(bank)
    text = netlist.capbank(bank)
    assert count(layout, cell, "capm") == len(re.findall(r"^XC", text, re.M))
    assert count(layout, cell, "capm2") == len(re.findall(r"^XE", text, re.M)) == (count(layout, cell, "capm") if bank.stack else 0)
    assert len(re.findall(rf"^XC\d+ out out ", text, re.M)) == bank.dummies()


@pytest.mark.parametrize("bank", ARRANGED, ids=name)
def test_rows_hold_every_unit(bank):
    nets = collections.Counter(net for row in bank.rows() for net, _, _ in row)
    assert nets == bank.counts()
    for row in bank.rows():
        columns = [column for _, column, _ in row]
        assert len(row) <= bank.columns
        assert len(set(columns)) == len(columns) and set(columns) <= set(range(bank.columns))


@pytest.mark.parametrize("bank", ARRANGED, ids=name)
def test_every_net_owns_one_run_of_row_ends(bank):
    ends = [net for net, _ in itertools.groupby(row[0][0] for row in bank.rows())]
    assert sorted(ends, key=str) == sorted(bank.counts(), key=str)
    assert all(row[0][1:] == (0, False) for row in bank.rows())


def units(layout, cell, bank):
    """Drawn capm boxes of each net, matched to the plan row by row; None for the ring."""
    boxes = sorted((shape.box for shape in cell.shapes(draw.layer(layout, "capm")).each()),
                   key=lambda box: (box.bottom, box.left))
    drawn_rows = [list(row) for _, row in itertools.groupby(boxes, key=lambda box: box.bottom)]
    ring = [None] * (bank.columns + 1)
    planned = [ring, *([net for net, _, _ in row] + [None] for row in bank.rows()), ring]
    assert [len(row) for row in drawn_rows] == [len(row) for row in planned]
    found = collections.defaultdict(list)
    for boxes, nets in zip(drawn_rows, planned):
        for box, net in zip(boxes, nets):
            found[net].append(box)
    return found


def strips(layout, cell, bank):
    """Each net's merged met4 over its units, and that plate's part left of the array."""
    found = units(layout, cell, bank)
    met4 = db.Region(cell.begin_shapes_rec(draw.layer(layout, "met4"))).merged()
    edge = min(box.left for boxes in found.values() for box in boxes)
    frame = cell.bbox()
    outside = db.Region(db.Box(frame.left, frame.bottom, edge, frame.top))
    plates = {net: met4.interacting(db.Region(found[net])) for net in bank.counts()}
    return found, {net: (plate, plate & outside) for net, plate in plates.items()}


def bottom_plate(layout, cell):
    """The met3 under the units, with the bus that joins it."""
    capm = db.Region(cell.begin_shapes_rec(draw.layer(layout, "capm")))
    return db.Region(cell.begin_shapes_rec(draw.layer(layout, "met3"))).merged().interacting(capm)


SWITCHED = [SMALL, WIDEST, capbank.CapBank(1.7, 5, 15)]


@pytest.mark.parametrize("bank", SWITCHED, ids=name)
def test_each_net_leaves_on_one_strip(bank):
    layout, cell = drawn(bank)
    found, plates = strips(layout, cell, bank)
    # reach past the bottom plate's met3: a stacked plate alone overhangs the capm edge
    landings = bottom_plate(layout, cell).bbox().left
    for net, (plate, strip) in plates.items():
        others = db.Region([box for other, boxes in found.items() if other != net for box in boxes])
        assert plate.count() == 1, net
        assert plate.interacting(others).is_empty(), net
        assert strip.count() == 1 and next(strip.each()).is_box(), net
        assert strip.bbox().left < landings, net


WIRING = ("met1", "via1", "met2", "via2", "met3", "via3", "met4")


def connected(layout, cell, chain=WIRING):
    """Nets of the drawn cell over chain; capm, capm2, via4 and met5 stay out."""
    return common.connected(layout, cell, chain)


@pytest.mark.parametrize("bank", SWITCHED, ids=name)
def test_each_strip_reaches_its_own_switches(bank):
    layout, cell = drawn(bank)
    found, plates = strips(layout, cell, bank)
    extractor, layers = connected(layout, cell)
    nets = {net: extractor.probe_net(layers["met4"], strip.bbox().center()) for net, (_, strip) in plates.items()}
    ports = {text: box for text, box, _ in common.ports(cell)}
    bar = extractor.probe_net(layers["met3"], ports["in"].center())
    clusters = [net.cluster_id for net in nets.values()]
    assert len(set(clusters)) == len(clusters)
    assert nets["in"].cluster_id == bar.cluster_id
    # the on switches' sources
    assert extractor.shapes_of_net(nets["in"], layers["via1"], True).count() == bank.bits
    # the ring's tab meets the bottom plate's bus, which takes the off switches' sources
    ring = extractor.probe_net(layers["met4"], found[None][0].center())
    out = extractor.probe_net(layers["met3"], ports["out"].center())
    assert ring.cluster_id == out.cluster_id not in clusters
    assert extractor.shapes_of_net(out, layers["via1"], True).count() == 2 * bank.bits
    for bit in range(bank.bits):
        # the drains of the on, off and p switch, each a single strap however many fingers
        assert extractor.shapes_of_net(nets[bit], layers["via1"], True).count() == 3, bit


@pytest.mark.xfail(strict=True, reason="capbank._draw wires only the lowest row of switches to the b and vdd ports; "
                                       "the body taps of the other rows join nothing in metal")
def test_every_body_tap_joins_its_port():
    layout, cell = drawn(SMALL)
    extractor, layers = connected(layout, cell, ("tap", "licon", "li", "mcon", *WIRING))
    ports = {text: box for text, box, _ in common.ports(cell)}
    supplies = {text: extractor.probe_net(layers["met1"], ports[text].center()).cluster_id for text in ("b", "vdd")}
    taps = db.Region(cell.begin_shapes_rec(draw.layer(layout, "tap"))).merged()
    well = db.Region(cell.begin_shapes_rec(draw.layer(layout, "nwell")))
    for side, found in (("vdd", taps.inside(well)), ("b", taps.outside(well))):
        assert not found.is_empty()
        for tap in found.each():
            assert extractor.probe_net(layers["tap"], tap.bbox().center()).cluster_id == supplies[side], side


def least_fingers(width):
    return next(count for count in itertools.count(1)
                if width <= count * capbank.mos.widest_finger() and width % (count * tech.GRID) == 0)


@pytest.mark.parametrize("bank", [SMALL, LARGE, *FILTER], ids=name)
def test_switches_in_the_fewest_fingers(bank):
    for bit in range(bank.bits):
        for kind in ("nfet", "pfet"):
            device = bank.switch(kind, bit)
            assert device.fingers == least_fingers(tech.um(device.w)), (kind, bit)


def test_fingers_of_the_bank():
    assert capbank.mos.widest_finger() == 14300
    assert SMALL.fingers() == 15
    # 16 x 1.06 um is past one finger
    assert [WIDEST.switch("nfet", bit).fingers for bit in range(WIDEST.bits)] == [1, 1, 1, 1, 2]
    assert WIDEST.fingers() == 18


def test_switches_scale_with_the_bit():
    for bit in range(LARGE.bits):
        for kind in ("nfet", "pfet"):
            device = LARGE.switch(kind, bit)
            assert tech.um(device.w) == 2**bit * tech.um(LARGE.switch_w)
            assert device.finger_width <= capbank.mos.widest_finger()


@pytest.mark.parametrize("fields, message", [
    ({"bits": 0}, "bits must be a whole number of at least 1"),
    ({"size": 0.995}, "least capm side"),
    ({"size": 20.005}, "largest capm side"),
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
    columns, rows = SMALL.columns, len(SMALL.rows())
    # 15 + 31 live units, a ring row below and above one place longer than the rows, and a dummy at each row's end
    total = 46 + 2 * (columns + 1) + rows
    assert count(layout, cell, "capm") == total
    assert capbank.capm_area(SMALL) == pytest.approx(total * 1.55**2)
    assert capbank.capm_area(SMALL) / (box.width() * box.height() / 1e6) < 1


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
