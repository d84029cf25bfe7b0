import math
import pathlib

import pytest

from longleaf.measure import tf
from longleaf.synth import design, faults

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases" / "faults"


@pytest.fixture(scope="module")
def spec():
    return design.read(ROOT / "params" / "lpf6_prototype.toml")


@pytest.mark.parametrize("name", ["loop.log", "loop_reversed.log"])
def test_least_figures_over_the_loads_in_both_orders(name):
    figures = faults.log_figures(CASES / name)
    assert figures.gain_db == pytest.approx(65.219490236)
    assert figures.unity_hz == pytest.approx(95.53366e6)


@pytest.mark.parametrize("text, message", [
    ("ugf_mhz = 1\n", "no dc_gain_db"),
    ("dc_gain_db = 60\n", "no ugf_mhz"),
    ("ugf_mhz = x\ndc_gain_db = 60\n", "cannot read"),
    ("ugf_mhz = nan\ndc_gain_db = 60\n", "not finite"),
    ("ugf_mhz = 100\nugf_mhz = 90\ndc_gain_db = 60\n", "1 DC gains but 2 unity-gain frequencies"),
])
def test_garbled_loop_log_refused(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        faults.log_figures(path)


def test_missing_loop_log_refused(tmp_path):
    with pytest.raises(FileNotFoundError, match="no loop run of the OTA"):
        faults.fault_figures(tmp_path, faults.HALVED, "tt")


def test_measured_device_takes_the_figures(spec):
    corner = spec.corners[0]
    device = faults.measured(spec, corner, tf.Ota(68.2, 122.5e6))
    start = spec.device(corner)
    assert device.ft == 122.5e6
    assert device.gain == 68.2
    assert device.cc == start.cc and device.gm2 == start.gm2


def test_halved_device_keeps_the_first_stage_gain(spec):
    corner = spec.corners[0]
    device = faults.halved(spec, corner, tf.Ota(68.0, 122.5e6), tf.Ota(72.0, 108.1e6))
    start = spec.device(corner)
    assert device.ft == 108.1e6
    assert device.gm2 == pytest.approx(start.gm2 / math.sqrt(2))
    # 34 dB of 68 in the first stage, as before
    assert device.gain * device.split == pytest.approx(34.0)


def test_tenth_device_cuts_the_miller_capacitor(spec):
    corner = spec.corners[0]
    device = faults.tenth(spec, corner, tf.Ota(68.2, 329.7e6))
    assert device.cc == pytest.approx(spec.device(corner).cc / 10)
    assert device.ft == 329.7e6
