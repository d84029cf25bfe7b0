import argparse
import dataclasses
import math
import os
import sys
import tomllib

# keep BLAS to one thread before numpy loads, because threads only contend on matrices this small
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy

from longleaf import tech
from longleaf.measure import tf, trim
from longleaf.synth import kit

RESISTOR = "sw_mm_sky130_fd_pr__res_xhigh_po"
CAPACITOR = "sw_mm_cmim"


def resistor_sigma(width, length, count, corner, kit_name=tech.KIT):
    """Relative sigma of one res_xhigh_po, whose heads do not vary, at the bias and temperature of tf.Circuit."""
    share = kit.body_share(width, length, corner.passives, corner.temp, corner.vdd / 2, body_temperature=False, kit=kit_name)
    return kit.matching(RESISTOR, kit_name) * share / math.sqrt(width * length * count)


def capacitor_sigma(width, length, count, passives, kit_name=tech.KIT):
    """Relative sigma of one cap_mim_m3_1 or _m3_2 from its grown sides."""
    growth = kit.mim(passives, kit_name)[1]
    return kit.matching(CAPACITOR, kit_name) / math.sqrt((width + growth) * (length + growth) * count)


def kit_sigmas(flat, setting):
    """Relative sigma of each of the kit's resistors and MIM capacitors by name, plain R and C left out."""
    corner = setting.corner
    resistors = {name: resistor_sigma(*value[1:], corner, setting.kit)
                 for *_, value, name in flat.resistors if isinstance(value, tuple)}
    capacitors = {name: capacitor_sigma(*value[1:], corner.passives, setting.kit)
                  for *_, value, name in flat.capacitors if isinstance(value, tuple)}
    return resistors, capacitors


@dataclasses.dataclass(frozen=True)
class Filter:
    """The filter at one code and mode, whose figures each draw's scales change."""
    flat: tf.Flat
    setting: tf.Setting
    ota: tf.Ota
    code: int
    high: bool
    stop: float

    def figures(self, scales=None):
        return tf.figures(tf.Circuit(self.flat, self.setting, self.ota, self.code, self.high, scales), self.stop)


@dataclasses.dataclass(frozen=True)
class Spread:
    draws: int
    sigma_pct: float
    mean_pct: float
    least_db: float
    largest_db: float

    def line(self, label):
        return (f"{label}: corner sigma {self.sigma_pct:.3f} %, mean {self.mean_pct:+.3f} %, "
                f"peaking {self.least_db:.3f} to {self.largest_db:.3f} dB over {self.draws} draws")


def samples(sigmas, draws, seed):
    """Scales of each draw, 1 + sigma times a unit gaussian, every element independent."""
    if draws < 2:
        raise ValueError(f"{draws} draws give no standard deviation, take 2 or more")
    generator = numpy.random.default_rng(seed)
    names = sorted(sigmas)
    widths = numpy.array([sigmas[name] for name in names], dtype=float)
    return [dict(zip(names, 1 + widths * generator.standard_normal(len(names)))) for _ in range(draws)]


def measure(model, nominal, scales):
    """Corner error in % against the nominal corner and peaking over the draws of scales."""
    errors, peakings = [], []
    for each in scales:
        found = model.figures(each)
        errors.append(100 * (found.corner_hz / nominal.corner_hz - 1))
        peakings.append(found.peaking_db)
    errors = numpy.array(errors)
    return Spread(len(errors), float(errors.std(ddof=1)), float(errors.mean()), min(peakings), max(peakings))


def spread(model, nominal, sigmas, draws, seed):
    return measure(model, nominal, samples(sigmas, draws, seed))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m longleaf.measure.spread",
                                     description="spread of the filter's corner and peaking at one trim code "
                                                 "from the kit's mismatch of resistors and MIM capacitors")
    tf.model_arguments(parser)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--mode", required=True, help="mode=hertz, such as 4m=4e6, whose double is the stop frequency")
    parser.add_argument("--high", action="store_true", help="the mode net is high in this mode")
    parser.add_argument("--draws", type=int, default=200)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(arguments)
    try:
        mode, target = trim.parse_target(arguments.mode)
        if arguments.draws < 2:
            raise ValueError(f"{arguments.draws} draws give no standard deviation, take 2 or more")
        for name in ("code", "seed"):
            if getattr(arguments, name) < 0:
                raise ValueError(f"{name} {getattr(arguments, name)} is below 0")
        setting, ota, flat = tf.model(arguments)
        model = Filter(flat, setting, ota, arguments.code, arguments.high, 2 * target)
        nominal = model.figures()
        resistors, capacitors = kit_sigmas(flat, setting)
        print(f"OTA at {setting.corner.name}: {ota.gain_db:.2f} dB, {ota.unity_hz / 1e6:.2f} MHz")
        print(f"nominal at mode {mode} code {arguments.code}: corner {nominal.corner_hz / 1e6:.4f} MHz, "
              f"peaking {nominal.peaking_db:.3f} dB, {len(resistors)} resistors and {len(capacitors)} capacitors drawn")
        # draw every element in every case, so that the cases share their gaussians and differ only in what varies
        every = resistors | capacitors
        for label, chosen in (("resistors", resistors), ("capacitors", capacitors), ("both", every)):
            sigmas = {name: sigma if name in chosen else 0.0 for name, sigma in every.items()}
            print(spread(model, nominal, sigmas, arguments.draws, arguments.seed).line(label), flush=True)
    except tomllib.TOMLDecodeError as error:
        sys.exit(f"error: {arguments.limits}: {error}")
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
