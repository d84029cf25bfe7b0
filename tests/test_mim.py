import pytest

from conftest import ngspice, printed
from longleaf import netlist
from longleaf.cells import capbank

UNIT = capbank.MimUnit(1.55)
# the kit's library sections for typical, high and low passives
SECTIONS = {"typical": "tt", "high": "hh", "low": "ll"}


def simulated(tmp_path, section):
    output = ngspice(tmp_path, f"mim_{section}", f"""{netlist.mim(UNIT)}
X1 top 0 {UNIT.name}
Vdrive top 0 dc 0 ac 1
.control
ac lin 1 1e5 1e5
let farads = -imag(i(vdrive)) / (2 * pi * 1e5)
print farads
.endc
""", section)
    return printed(output, "farads")


@pytest.mark.parametrize("corner", sorted(SECTIONS))
def test_unit_against_hand_calculation(tmp_path, corner):
    assert simulated(tmp_path, SECTIONS[corner]) == pytest.approx(capbank.mim_farads(1.55, 1.55, corner), rel=0.01)


def test_hand_calculation_of_the_unit():
    # 2 fF/um2 over (1.55 + 0.15) um squared, and 0.793 of it at the low corner
    assert capbank.mim_farads(1.55, 1.55) == pytest.approx(5.78e-15, rel=1e-6)
    assert capbank.mim_farads(1.55, 1.55, "low") / capbank.mim_farads(1.55, 1.55) == pytest.approx(0.7933, abs=1e-4)


def test_unit_limits():
    assert capbank.MimUnit(1.0).name == "mim_s1"
    with pytest.raises(ValueError, match="least capm side"):
        capbank.MimUnit(0.995)
    with pytest.raises(ValueError, match="unknown cap corner"):
        capbank.mim_farads(2, 2, "nominal")
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        capbank.MimUnit(2, kit="nokit")
