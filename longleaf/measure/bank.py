import argparse
import math
import pathlib
import sys

BITS = 5


def capacitance(frequency, current, volts=1.0):
    """Farads from the imaginary part of the AC current into the bank at one frequency."""
    if not frequency > 0 or not volts > 0:
        raise ValueError(f"frequency {frequency} Hz and drive {volts} V must both be above 0")
    farads = current.imag / (2 * math.pi * frequency * volts)
    if not farads > 0:
        raise ValueError(f"current {current} A does not charge a capacitance; check the sense of the current")
    return farads


def read(path, bits=BITS, volts=1.0):
    """Capacitance of every code from lines 'code frequency real imaginary' of the current through the bank."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no AC sweep of the bank")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            code = int(fields[0])
            frequency, real, imaginary = (float(field) for field in fields[1:])
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read {line!r}") from None
        if not all(math.isfinite(value) for value in (frequency, real, imaginary)):
            raise ValueError(f"{path}:{number}: a value is not finite in {line!r}")
        if not 0 <= code < 2**bits:
            raise ValueError(f"{path}:{number}: code {code} is outside 0 to {2**bits - 1}")
        if code in table:
            raise ValueError(f"{path}:{number}: code {code} appears twice")
        table[code] = capacitance(frequency, complex(real, imaginary), volts)
    missing = sorted(set(range(2**bits)) - set(table))
    if missing:
        raise ValueError(f"{path}: codes {missing} are missing")
    return [table[code] for code in range(2**bits)]


def linearity(farads):
    """Span C(top)/C(0), and the largest DNL and INL magnitudes in LSB of the end-point line."""
    top = len(farads) - 1
    if top < 1:
        raise ValueError("a bank needs at least two codes")
    step = (farads[top] - farads[0]) / top
    if not step > 0:
        raise ValueError(f"C({top}) = {farads[top]:.4g} F is not above C(0) = {farads[0]:.4g} F")
    dnl = [(farads[code] - farads[code - 1]) / step - 1 for code in range(1, top + 1)]
    inl = [(farads[code] - farads[0]) / step - code for code in range(top + 1)]
    return {
        "span_ratio": farads[top] / farads[0],
        "dnl_lsb": max(abs(value) for value in dnl),
        "inl_lsb": max(abs(value) for value in inl),
        "lsb_ff": step * 1e15,
        "c0_ff": farads[0] * 1e15,
    }


def load(path, bits=BITS):
    """Capacitance that the driven side sees at code 0, every bit off."""
    return read(path, bits)[0]


def main():
    parser = argparse.ArgumentParser(description="span, DNL and INL of a capacitor bank from its AC sweep")
    parser.add_argument("sweep", nargs="+", help="one sweep for each bank, each printed under the same names")
    parser.add_argument("--load", action="append", default=[], help="the driven side's sweep of a bank")
    parser.add_argument("--bits", type=int, default=BITS)
    arguments = parser.parse_args()
    try:
        tables = [linearity(read(path, arguments.bits)) for path in arguments.sweep]
        loads = [load(path, arguments.bits) for path in arguments.load]
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")
    for figures in tables:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    for farads in loads:
        print(f"load_ff = {farads * 1e15:.6g}")


if __name__ == "__main__":
    main()
