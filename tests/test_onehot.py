import re

import pytest

from conftest import ngspice
from longleaf import netlist
from longleaf.cells import onehot

RESISTOR = onehot.OneHot(0.35, 3.5, 4, (3, 4), 4, 2)
VCM = 1.65
STEP = 0.01


def segment_ohms(w, l, sheet=2000.0, head=188.2):
    """One res_xhigh_po segment from the kit's sheet and head resistance, with its width and length corrections."""
    crowding = 0.0672 * max(0.69 - w, 0)
    width = w - 0.056 - crowding
    return sheet * (l - 0.0592) / width + 2 * head / (width + 1.41)


def switch_ohms(w, l, drive, threshold=0.75, gain=110e-6):
    """Triode resistance of a thick-oxide nfet from a long-channel estimate of its gain and threshold."""
    return l / (w * gain * (drive - threshold))


def hand(tap):
    return tap * segment_ohms(0.35, 3.5) + switch_ohms(4, 0.5, 3.3 - VCM)


def simulated(tmp_path):
    output = ngspice(tmp_path, "onehot", f"""{netlist.onehot(RESISTOR)}
X1 a v g3 g4 0 {RESISTOR.name}
Va a 0 {VCM + STEP}
Vv v 0 {VCM}
Vg3 g3 0 3.3
Vg4 g4 0 0
.control
op
let ohms3 = {STEP}/abs(i(va))
print ohms3
alter Vg3 dc=0
alter Vg4 dc=3.3
op
let ohms4 = {STEP}/abs(i(va))
print ohms4
.endc
""")
    found = dict(re.findall(r"^(ohms\d) = ([-+0-9.eE]+)$", output, re.M))
    assert set(found) == {"ohms3", "ohms4"}, output[-3000:]
    return {3: float(found["ohms3"]), 4: float(found["ohms4"])}


def test_settings_match_hand_calculation(tmp_path):
    ohms = simulated(tmp_path)
    for tap in (3, 4):
        assert ohms[tap] == pytest.approx(hand(tap), rel=0.03), tap
    assert ohms[3] / ohms[4] == pytest.approx(hand(3) / hand(4), rel=0.01)


def test_hand_calculation_of_one_segment():
    # 2000 ohm/sq over 3.4408 um by 0.27115 um, and two 111.9 ohm heads
    assert segment_ohms(0.35, 3.5) == pytest.approx(25604, rel=1e-3)


def test_bad_taps_refused():
    with pytest.raises(ValueError, match="not a node 1 to 4"):
        onehot.OneHot(0.35, 3.5, 4, (0, 4), 4)
    with pytest.raises(ValueError, match="not a node 1 to 4"):
        onehot.OneHot(0.35, 3.5, 4, (3, 5), 4)
    with pytest.raises(ValueError, match="twice"):
        onehot.OneHot(0.35, 3.5, 4, (3, 3), 4)
    with pytest.raises(ValueError, match="at least one tap"):
        onehot.OneHot(0.35, 3.5, 4, (), 4)
    with pytest.raises(ValueError, match="a finger"):
        onehot.OneHot(0.35, 3.5, 4, (3, 4), 0.415)
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        onehot.OneHot(0.35, 3.5, 4, (3, 4), 4, kit="nokit")
