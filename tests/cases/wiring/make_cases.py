import math
import pathlib

FREQUENCY = 1e6
HERE = pathlib.Path(__file__).parent
SWEEPS = HERE / "run" / "spec" / "bank" / "tt"

# unit of 2 fF/um2 on 2 plates of (size + 0.15 um) squared, fixed 15 units of 5 bits
BANKS = {
    "one": (16e-15, 30e-15, 2e-15, 100e-15),
    "two": (25e-15, 50e-15, 3e-15, 150e-15),
}


def write(path, farads, note):
    lines = [f"# made by tests/cases/wiring/make_cases.py: {note}"]
    for code, value in enumerate(farads):
        lines.append(f"{code} {FREQUENCY:g} 0 {2 * math.pi * FREQUENCY * value:.12e}")
    path.write_text("\n".join(lines) + "\n")


SWEEPS.mkdir(parents=True, exist_ok=True)
for name, (unit, fixed, step, output) in BANKS.items():
    farads = [(15 + code) * unit + fixed + code * step for code in range(32)]
    figures = f"unit {unit * 1e15:g} fF, wire {fixed * 1e15:g} fF and {step * 1e15:g} fF a code"
    write(SWEEPS / f"bank_{name}.txt", farads, f"ideal bank, {figures}")
    write(SWEEPS / f"load_{name}.txt", [value + output for value in farads],
          f"ideal bank's driven side, {figures}, {output * 1e15:g} fF to ground")
