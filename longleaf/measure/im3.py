import argparse
import math
import pathlib
import sys

import numpy

from longleaf.measure import trim

# a whole number of periods within this share of one period, and a sample grid within this share of one step
PERIOD_TOLERANCE = 1e-6
STEP_TOLERANCE = 1e-6
# a tone under this share of the other is taken as absent, a broken path rather than a weak tone
ABSENT = 1e-6


def read(path):
    """Times and values of the two columns 'time value' that ngspice's wrdata writes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no transient of the filter's output")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: cannot read {line!r}; want time and value")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read {line!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise ValueError(f"{path}:{number}: a value is not finite in {line!r}")
        if times and time <= times[-1]:
            raise ValueError(f"{path}:{number}: time {time:.6g} s does not follow {times[-1]:.6g} s")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    return numpy.array(times), numpy.array(values)


def window(times, values, start, stop, tones):
    """Samples from start up to, not including, stop, which must hold a whole number of periods of every tone."""
    length = stop - start
    if not (math.isfinite(length) and length > 0):
        raise ValueError(f"window {start:.6g} s to {stop:.6g} s is empty")
    for tone in tones:
        periods = length * tone
        if round(periods) < 1 or abs(periods - round(periods)) > PERIOD_TOLERANCE:
            raise ValueError(f"window of {length:.6g} s holds {periods:.6g} periods of {tone:.6g} Hz, "
                             f"not a whole number")

    # the sample at start, then a uniform grid
    first = int(numpy.argmin(numpy.abs(times - start)))
    step = times[first + 1] - times[first] if first + 1 < len(times) else float("nan")
    if not abs(times[first] - start) <= STEP_TOLERANCE * step:
        raise ValueError(f"no sample at the window's start {start:.6g} s")
    count = length / step
    if abs(count - round(count)) > 1e-3:
        raise ValueError(f"window of {length:.6g} s is not a whole number of steps of {step:.6g} s")
    count = round(count)
    if first + count >= len(times):
        raise ValueError(f"the transient ends at {times[-1]:.6g} s, before the window's stop {stop:.6g} s")
    steps = numpy.diff(times[first:first + count + 1])
    if numpy.max(numpy.abs(steps - step)) > STEP_TOLERANCE * step:
        raise ValueError("samples in the window are not evenly spaced; linearize the transient first")
    return values[first:first + count], step


def products(tones):
    """Frequencies of the third-order products 2 f1 - f2 and 2 f2 - f1 of two tones, lower first."""
    low, high = sorted(tones)
    return 2 * low - high, 2 * high - low


def measure(samples, step, tones):
    """IM3 of the worse product against the weaker tone, with each product and that tone, from one FFT."""
    if len(tones) != 2 or not all(math.isfinite(tone) and tone > 0 for tone in tones) or tones[0] == tones[1]:
        raise ValueError(f"want two different tones above 0 Hz, not {tones}")
    count = len(samples)
    length = count * step
    nyquist = 0.5 / step
    lower, upper = products(tones)
    if lower <= 0:
        raise ValueError(f"product 2 f1 - f2 of {tones} lies at or below 0 Hz")
    if upper >= nyquist:
        raise ValueError(f"product 2 f2 - f1 at {upper:.6g} Hz lies above the Nyquist frequency {nyquist:.6g} Hz")

    # rectangular window: every tone and product lies on a bin
    spectrum = numpy.abs(numpy.fft.rfft(samples)) * 2 / count

    def amplitude(frequency):
        return spectrum[round(frequency * length)]

    weaker = min(amplitude(tone) for tone in tones)
    if not weaker > ABSENT * max(amplitude(tone) for tone in tones):
        raise ValueError("a tone is absent from the output")
    levels = {}
    for name, frequency in (("im3_low_dbc", lower), ("im3_high_dbc", upper)):
        value = amplitude(frequency)
        if not value > 0:
            raise ValueError(f"the product at {frequency:.6g} Hz is exactly zero, below what the transient resolves")
        levels[name] = 20 * math.log10(value / weaker)
    return {
        "im3_dbc": max(levels.values()),
        **levels,
        "tone_dbv": 20 * math.log10(weaker),
    }


def ran_code(path):
    """Mode and code from the line 'mode code' that the deck writes before its transient."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no code of the transient")
    fields = path.read_text().split()
    if len(fields) != 2:
        raise ValueError(f"{path}: cannot read {path.read_text()!r}; want mode and code")
    try:
        return fields[0], int(float(fields[1]))
    except ValueError:
        raise ValueError(f"{path}: cannot read the code {fields[1]!r}") from None


def check_code(sweep, code_file, target):
    """The code that the picker takes from the deck's own sweep, which must be the code that the deck ran."""
    mode, hertz = trim.parse_target(target)
    picked = trim.pick(trim.read(sweep), mode, hertz).code
    ran_mode, ran = ran_code(code_file)
    if ran_mode != mode:
        raise ValueError(f"the deck ran mode {ran_mode}, not {mode}")
    if ran != picked:
        raise ValueError(f"the deck ran code {ran}, but the trim picker takes code {picked} from its sweep")
    return picked


def main():
    parser = argparse.ArgumentParser(description="IM3 of two tones from the filter's output transient")
    parser.add_argument("transient", help="columns 'time value' of the differential output from wrdata")
    parser.add_argument("--tone", type=float, action="append", required=True, help="tone in Hz, twice")
    parser.add_argument("--start", type=float, required=True, help="window start in s, after settling")
    parser.add_argument("--stop", type=float, required=True, help="window stop in s")
    parser.add_argument("--sweep", required=True, help="the deck's trim sweep")
    parser.add_argument("--code", required=True, help="the deck's line 'mode code' of the transient")
    parser.add_argument("--target", required=True, help="mode=hertz of the search, such as 4m=4e6")
    arguments = parser.parse_args()
    try:
        check_code(arguments.sweep, arguments.code, arguments.target)
        times, values = read(arguments.transient)
        samples, step = window(times, values, arguments.start, arguments.stop, arguments.tone)
        printed = measure(samples, step, arguments.tone)
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
