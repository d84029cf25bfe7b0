import argparse
import math
import pathlib
import re
import sys

from longleaf.measure import tf
from longleaf.synth import design

LINE = re.compile(r"^(ugf_mhz|dc_gain_db)\s*=\s*(\S+)\s*$")
# the OTA's fault entries whose loop runs give the faulty OTA's figures
HALVED = "second_stage_half_margin"
TENTH = "miller_tenth_margin"


def log_figures(path):
    """Least DC gain and unity-gain frequency over the loads that one loop bench's ngspice log prints."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no loop run of the OTA")
    found = {"dc_gain_db": [], "ugf_mhz": []}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {match.group(1)} {value} is not finite")
        found[match.group(1)].append(value)
    for name, values in found.items():
        if not values:
            raise ValueError(f"{path}: no {name}")
    if len(found["dc_gain_db"]) != len(found["ugf_mhz"]):
        raise ValueError(f"{path}: {len(found['dc_gain_db'])} DC gains but {len(found['ugf_mhz'])} unity-gain frequencies")
    return tf.Ota(min(found["dc_gain_db"]), min(found["ugf_mhz"]) * 1e6)


def fault_figures(folder, fault, corner):
    """The faulty OTA's figures at a corner, from the loop run of the OTA's fault entry."""
    return log_figures(pathlib.Path(folder) / fault / "run" / "spec" / "loop" / corner / "run.log")


def measured(spec, corner, figures, **changes):
    """The synthesis module's half circuit of the OTA with the measured unity-gain frequency and DC gain."""
    return spec.device(corner, ft=figures.unity_hz, gain=figures.gain_db, **changes)


def halved(spec, corner, design_figures, faulty_figures):
    """The OTA with its sinks halved: measured figures of the faulty OTA, gm2 down by root 2, the first stage's gain kept."""
    device = measured(spec, corner, design_figures)
    return device.scaled(ft=faulty_figures.unity_hz, gm2=device.gm2 / math.sqrt(2),
                         **design.first_kept(device, faulty_figures.gain_db))


def tenth(spec, corner, faulty_figures):
    """The OTA with a tenth of its Miller capacitor: measured figures of the faulty OTA, cc cut to a tenth."""
    device = spec.device(corner)
    return measured(spec, corner, faulty_figures, cc=device.cc / 10)


def predictions(design_, ota_figures, fault_runs):
    """The filter's two OTA faults, predicted on the synthesis model with the OTA's measured figures at each corner."""
    spec = design_.spec
    figures = {corner.name: tf.ota_figures(ota_figures, corner.name) for corner in spec.corners}
    halves = {corner.name: fault_figures(fault_runs, HALVED, corner.name) for corner in spec.corners}
    tenths = {corner.name: fault_figures(fault_runs, TENTH, corner.name) for corner in spec.corners}
    own = lambda corner: measured(spec, corner, figures[corner.name])
    half = lambda corner: halved(spec, corner, figures[corner.name], halves[corner.name])
    cut = lambda corner: tenth(spec, corner, tenths[corner.name])
    found = [design.peaking_prediction(design_, own, half), design.stability_prediction(design_, cut)]
    rows = []
    for corner in spec.corners:
        rows.append((corner.name, figures[corner.name], halves[corner.name], tenths[corner.name]))
    return found, rows


def main():
    parser = argparse.ArgumentParser(description="the filter's OTA faults on the synthesis model with the OTA's measured figures")
    parser.add_argument("prototype")
    parser.add_argument("--ota-figures", required=True, help="values.csv of the OTA's signoff run")
    parser.add_argument("--fault-runs", required=True, help="the faults folder of the same run")
    arguments = parser.parse_args()
    try:
        spec = design.read(arguments.prototype)
        found, rows = predictions(design.synthesize(spec, evaluate=False), arguments.ota_figures, arguments.fault_runs)
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")
    print("corner   design MHz dB   halved MHz dB   tenth MHz dB")
    for name, own, half, cut in rows:
        print(f"{name:8} {own.unity_hz / 1e6:6.1f} {own.gain_db:5.1f}  {half.unity_hz / 1e6:6.1f} {half.gain_db:5.1f}"
              f"  {cut.unity_hz / 1e6:6.1f} {cut.gain_db:5.1f}")
    for item in found:
        print(f"{item.fault}: {item.row} at {item.corner}, design {item.nominal:.2f}, with fault {item.faulty:.2f}, "
              f"{'caught' if item.caught else 'not caught'} ({item.note})")


if __name__ == "__main__":
    main()
