import argparse
import math
import pathlib
import sys
from typing import NamedTuple

BITS = 5


class Row(NamedTuple):
    mode: str
    code: int
    corner: float
    peaking: float
    attenuation: float
    gain: float


def read(path, bits=BITS):
    """Rows of lines 'mode code fc_hz peaking_db atten_db gain_db' that the trim deck appends, in file order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no trim sweep of the filter")
    rows, seen = [], set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 6:
            raise ValueError(f"{path}:{number}: cannot read {line!r}; want mode, code, fc, peaking, attenuation and gain")
        try:
            code = int(fields[1])
            corner, peaking, attenuation, gain = (float(field) for field in fields[2:])
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read {line!r}") from None
        if not all(math.isfinite(value) for value in (corner, peaking, attenuation, gain)):
            raise ValueError(f"{path}:{number}: a value is not finite in {line!r}")
        if not 0 <= code < 2**bits:
            raise ValueError(f"{path}:{number}: code {code} is outside 0 to {2**bits - 1}")
        if not corner > 0:
            raise ValueError(f"{path}:{number}: corner {corner:.6g} Hz is not above 0")
        if (fields[0], code) in seen:
            raise ValueError(f"{path}:{number}: mode {fields[0]} code {code} appears twice")
        seen.add((fields[0], code))
        rows.append(Row(fields[0], code, corner, peaking, attenuation, gain))
    return rows


def pick(rows, mode, target):
    """Row of the code whose corner is nearest the target, among neighbouring codes that bracket it."""
    if not (math.isfinite(target) and target > 0):
        raise ValueError(f"target {target} Hz of mode {mode} is not above 0")
    table = {row.code: row for row in rows if row.mode == mode}
    if not table:
        raise ValueError(f"no rows for mode {mode}")

    # candidate pairs
    candidates = set()
    for code, row in table.items():
        after = table.get(code + 1)
        if after and row.corner >= target >= after.corner:
            candidates.update((code, code + 1))

    if not candidates:
        highest = max(row.corner for row in table.values())
        lowest = min(row.corner for row in table.values())
        if target > highest:
            raise ValueError(f"target {target:.6g} Hz of mode {mode} lies outside the sweep, "
                             f"above its highest corner {highest:.6g} Hz")
        if target < lowest:
            raise ValueError(f"target {target:.6g} Hz of mode {mode} lies outside the sweep, "
                             f"below its lowest corner {lowest:.6g} Hz")
        raise ValueError(f"no neighbouring codes of mode {mode} bracket the target {target:.6g} Hz; "
                         f"evaluated codes {sorted(table)}")

    # nearest corner, lower code on a tie
    best = min(candidates, key=lambda code: (abs(table[code].corner - target), code))
    return table[best]


def figures(row, mode, target):
    """Printed figures of the chosen row, in order: corner error, peaking, attenuation, passband gain and code."""
    twice = round(2 * target / 1e6)
    return {
        f"fc_error_{mode}_pct": 100 * (row.corner / target - 1),
        f"peaking_{mode}_db": row.peaking,
        f"atten_{twice}m_db": row.attenuation,
        f"gain_{mode}_db": row.gain,
        f"code_{mode}": row.code,
    }


def parse_target(text):
    """Mode and corner in Hz from 'mode=hertz', such as '3m=3e6'."""
    mode, equals, value = text.partition("=")
    if not equals or not mode.strip():
        raise ValueError(f"target {text!r} is not mode=hertz")
    try:
        hertz = float(value)
    except ValueError:
        raise ValueError(f"target {text!r} is not mode=hertz") from None
    if not (math.isfinite(hertz) and hertz > 0):
        raise ValueError(f"target {text!r} is not above 0 Hz")
    return mode.strip(), hertz


def main():
    parser = argparse.ArgumentParser(description="trim code of each mode nearest its target corner")
    parser.add_argument("sweep", help="lines 'mode code fc_hz peaking_db atten_db gain_db' from the trim deck")
    parser.add_argument("--target", action="append", required=True, help="mode=hertz, such as 3m=3e6")
    parser.add_argument("--bits", type=int, default=BITS)
    arguments = parser.parse_args()
    try:
        targets = [parse_target(text) for text in arguments.target]
        rows = read(arguments.sweep, arguments.bits)
        printed = [figures(pick(rows, mode, hertz), mode, hertz) for mode, hertz in targets]
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")
    for table in printed:
        for name, value in table.items():
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
