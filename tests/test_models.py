import re

import pytest

from conftest import ngspice
from longleaf.cells import mos
from longleaf.tech import rule

WIDEST = rule("model.wmax") / 1000
LONGEST = rule("model.lmax") / 1000


def operating_point(tmp_path, models, geometry):
    return ngspice(tmp_path, f"bins_{models}", f"""XN d g 0 0 {mos.MODELS['nfet']} {geometry}
XP d g v v {mos.MODELS['pfet']} {geometry}
Vd d 0 1
Vg g 0 1.5
Vv v 0 3.3
.control
op
print i(vd)
.endc
""", models=models)


@pytest.mark.parametrize("models", ["ngspice", "combined"])
def test_last_bins_found_in_both_model_sets(tmp_path, models):
    output = operating_point(tmp_path, models, f"W={WIDEST:g} L={LONGEST:g}")
    assert re.search(r"^i\(vd\) = [-+0-9.eE]+$", output, re.M), output[-3000:]


@pytest.mark.parametrize("models, geometry", [("ngspice", f"W={WIDEST + 0.005:g} L=1"), ("combined", "W=10 L=25")])
def test_sizes_past_the_bins_not_found(tmp_path, models, geometry):
    output = operating_point(tmp_path, models, geometry)
    assert "could not find a valid modelname" in output, output[-3000:]
