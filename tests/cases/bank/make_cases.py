import math
import pathlib

FREQUENCY = 1e5
BASE = 100e-15
STEP = 10e-15
HERE = pathlib.Path(__file__).parent


def write(name, farads, note, sense=1, skip=(), extra=""):
    lines = [f"# made by tests/cases/bank/make_cases.py: {note}"]
    for code, value in enumerate(farads):
        if code not in skip:
            lines.append(f"{code} {FREQUENCY:g} 0 {sense * 2 * math.pi * FREQUENCY * value:.9e}")
    (HERE / f"{name}.txt").write_text("\n".join(lines) + "\n" + extra)


def bank(errors=None, base=BASE, top=None):
    farads = [base + code * STEP for code in range(32)]
    if top is not None:
        farads = [base + code * (top - base) / 31 for code in range(32)]
    for code, lsb in (errors or {}).items():
        farads[code] += lsb * (farads[31] - farads[0]) / 31
    return farads


write("ideal", bank(), "100 fF and 10 fF a code, no error")
write("worst_low_code", bank({8: 0.45, 20: 0.3}), "code 8 raised 0.45 LSB, code 20 raised 0.3 LSB")
write("worst_high_code", bank({8: 0.3, 20: 0.45}), "code 8 raised 0.3 LSB, code 20 raised 0.45 LSB")
write("dnl_past_limit", bank({16: 0.51}), "code 16 raised 0.51 LSB")
write("span_under", bank(top=299e-15), "C(31) is 2.99 times C(0)")
write("missing_code", bank(), "code 17 left out", skip=(17,))
write("twice", bank(), "code 3 given twice", extra="3 1e+05 0 6.9e-08\n")
write("garbled", bank(), "a line that is not numbers", extra="12 1e+05 zero 6.9e-08\n")
write("wrong_sense", bank(), "the current out of the bank", sense=-1)
write("not_monotone", bank(top=90e-15), "C(31) under C(0)")
