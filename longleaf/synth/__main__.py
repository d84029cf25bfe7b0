import argparse
import pathlib
import sys

from longleaf.synth import design, ladder, leapfrog, qerror


def loads_by_ota(design_result, every_corner=False):
    """For each OTA, its loads at code 0 and the top code in the mode of least margin, at its worst corner or at each."""
    chosen = []
    for ota in range(1, design_result.spec.order + 1):
        own = [load for load in design_result.loads if load.ota == ota]
        corners = [corner.name for corner in design_result.spec.corners] if every_corner else [design.least_margin(own).corner]
        for corner in corners:
            worst = design.least_margin([load for load in own if load.corner == corner])
            pair = [load for load in own if load.corner == corner and load.mode == worst.mode]
            chosen.append((worst, sorted(pair, key=lambda load: load.code)))
    return chosen


def toml(result, source):
    spec = result.spec
    lines = [f"# made by longleaf.synth from {source}; make synth writes it again", ""]
    lines += [f"order = {spec.order}", f"unit_kohm = {result.unit() / 1e3:.3f}", f"tt_code = {result.code}", ""]
    lines += ["# one-hot resistor of every leg, the reference mode on its last tap", "[resistor]",
              f"w = {spec.width}", f"l = {result.length}", f"segments = {spec.reference.segments}",
              f"taps = [{', '.join(str(mode.segments) for mode in sorted(spec.modes, key=lambda m: m.segments))}]", ""]
    for mode in spec.modes:
        lines += ["[[mode]]", f'name = "{mode.name}"', f"corner_mhz = {mode.corner / 1e6:g}", f"segments = {mode.segments}", ""]
    lines += ["# inputs name the source of each leg, crossed where it comes from the other half, and",
              "# unit_legs counts the one-hot resistors in parallel in it; target_ff is the bank at the tt code", ""]
    elements = leapfrog.integrators(spec.order, spec.reference.corner, 1.0)
    for k, (bank, (_, legs)) in enumerate(zip(result.banks, elements)):
        sources = ", ".join(f'"{"in" if source < 0 else f"ota{source + 1}"}{"" if straight else " crossed"}"'
                            for source, _, straight in legs)
        weights = ", ".join(f"{1 / ohms:g}" for _, ohms, _ in legs)
        lines += ["[[integrator]]", f"index = {k + 1}", f"g = {result.values[k]:.6f}",
                  f"ideal_ff = {result.ideal[k] * 1e15:.2f}", f"predistortion = {result.factors[k]:.4f}",
                  f"target_ff = {result.targets[k] * 1e15:.2f}", f"cmid_ff = {bank.farads(bank.top / 2, 'typical') * 1e15:.2f}",
                  f"inputs = [{sources}]", f"unit_legs = [{weights}]",
                  f'bank = "{bank.cell().name}"', f"size = {bank.size}", f"stack = {str(bank.stack).lower()}",
                  f"switch_w = {bank.switch_w}", f"fixed = {bank.fixed}", f"bits = {bank.bits}", ""]
    lines += ["# load of each OTA at every corner, in the mode of least margin, at code 0 and the top code",
              "# bank is the bank cell from output to input at code, legs are one-hot resistors of the mode's segments",
              "# into the input, from the output to other inputs and from the output back to its own input,",
              "# units are the MIM units of the bank at code and wiring_ff the wire between its plates, and",
              "# output_ff is bank plate, wiring and the filter's load to ground; margin is the model's, start-value OTA"]
    for worst, pair in loads_by_ota(result, every_corner=True):
        for load in pair:
            inputs, outputs, feedback = load.legs
            bank = result.banks[load.ota - 1]
            lines += ["[[load]]", f"ota = {load.ota}", f'corner = "{load.corner}"', f'mode = "{load.mode}"',
                      f"code = {load.code}", f'bank = "{bank.cell().name}"', f"units = {bank.fixed + load.code}",
                      f"size = {bank.size}", f"stack = {str(bank.stack).lower()}",
                      f"wiring_ff = {(bank.wiring.fixed + load.code * bank.wiring.step) * 1e15:.1f}",
                      f"input_legs = {inputs}", f"output_legs = {outputs}", f"feedback_legs = {feedback}",
                      f"bank_ff = {load.bank_ff:.1f}", f"output_ff = {load.output_ff:.1f}", f"leg_kohm = {load.leg_kohm:.2f}",
                      f"unity_mhz = {load.unity_mhz:.1f}", f"margin_deg = {load.margin_deg:.1f}", ""]
    lines += ["# best code of every corner and crossing, model with the resistor's temperature terms and as ngspice runs it"]
    for item in result.results:
        lines += ["[[corner]]", f'name = "{item.corner}"', f'resistor = "{item.treatment}"', f'mode = "{item.mode}"',
                  f"code = {item.code}", f"corner_error_pct = {item.error_pct:.2f}", f"peaking_db = {item.peaking_db:.3f}",
                  f"attenuation_db = {item.attenuation_db:.2f}", ""]
    for item in result.faults:
        lines += ["[[fault]]", f'name = "{item.fault}"', f'row = "{item.row}"', f'corner = "{item.corner}"',
                  f"nominal = {item.nominal:.2f}", f"faulty = {item.faulty:.2f}", f"caught = {str(item.caught).lower()}",
                  f'about = "{item.note}"', ""]
    for item in result.area:
        lines += ["[[estimate]]", f"unit_kohm = {item.unit_kohm:g}"]
        if item.note:
            lines += [f'note = "{item.note}"', ""]
            continue
        lines += [f"tt_code = {item.code}", f"lowest_code = {item.lowest_code:.2f}", f"half_step_pct = {item.step_pct:.2f}",
                  f"sizes = [{', '.join(f'{value:g}' for value in item.sizes)}]", f"banks_um2 = {item.banks_um2:.0f}",
                  f"resistors_um2 = {item.resistors_um2:.0f}", f"total_um2 = {item.total_um2:.0f}", ""]
    return "\n".join(lines).rstrip() + "\n"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def rst(result, source):
    spec = result.spec
    lines = [f".. made by longleaf.synth from {source}; make synth writes it again", ""]
    lines += ["Integrators", "~~~~~~~~~~~", ""]
    rows = []
    for k, bank in enumerate(result.banks):
        middle = bank.farads(bank.top / 2, "typical")
        rows.append([k + 1, f"{result.values[k]:.4f}", f"{result.ideal[k] * 1e15:.1f}", f"{result.factors[k]:.3f}",
                     f"{result.targets[k] * 1e15:.1f}", f"{middle * 1e15:.1f}", f"{bank.size:g}", bank.cell().name])
    lines += table(["Integrator", "g", "Ideal (fF)", "Predistortion", "At tt code (fF)", "Cmid (fF)", "Unit (um)", "Bank"], rows)
    lines += ["Cmid is the bank at the middle of its codes, at typical passives and with its wiring.", ""]
    lines += [f"The unit resistor is {result.unit() / 1e3:.2f} kOhm at tt, {spec.reference.segments} segments of "
              f"{spec.width} x {result.length} um, and the tt code is {result.code}.", ""]
    lines += ["Trim range", "~~~~~~~~~~", ""]
    small = min(result.banks, key=lambda item: item.size)
    large = max(result.banks, key=lambda item: item.size)
    rows = []
    for corner in spec.corners + spec.crossings:
        factors = [result.unit(corner, treatment) / result.unit() for treatment in design.TREATMENTS]
        caps = [item.farads(result.code, corner.passives) / item.farads(result.code, "typical") for item in (small, large)]
        codes = [result.needed[corner.name, treatment] for treatment in design.TREATMENTS]
        rows.append([corner.name, f"{factors[0]:.3f} / {factors[1]:.3f}", f"{caps[0]:.3f} / {caps[1]:.3f}",
                     f"{codes[0]:.1f} / {codes[1]:.1f}"])
    lines += table(["Corner", "R factor, model / simulated", f"C factor, {small.size:g} / {large.size:g} um bank",
                    "Needed code, model / simulated"], rows)
    lines += ["Q error", "~~~~~~~", ""]
    four = spec.modes[-1]
    typical = spec.device(spec.typical)
    slow = typical.scaled(ft=spec.ft["ss"] * 1e6)
    ratios = [device.ft / four.corner for device in (typical, slow)]
    modelled = [design.q_errors(result, device, four) for device in (typical, slow)]
    rows = []
    for index, q in enumerate(ladder.pole_qs(spec.order)):
        q = float(q)
        plain = [qerror.equation(q, ratio) for ratio in ratios]
        rows.append([f"{q:.3f}", f"{qerror.needed(q, 0.05):.1f}", f"{100 * plain[0]:.1f} / {100 * plain[1]:.1f}",
                     f"{100 * (plain[1] - plain[0]):.1f}", f"{100 * modelled[0][index]:+.2f} / {100 * modelled[1][index]:+.2f}"])
    lines += table(["Pole Q", "GBW / fc for 5 %", f"Eq. 1 at {ratios[0]:.1f} / {ratios[1]:.1f} fc (%)",
                    "Eq. 1 left after predistortion (%)", "Model after predistortion (%)"], rows)
    lines += [f"The ft ratios are the OTA's start values at tt and ss over the {four.name} corner. The model's errors "
              f"are those of the predistorted filter at its tt code, with the OTA at each ft.", ""]
    lines += ["Corners", "~~~~~~~", ""]
    rows = [[item.corner, item.treatment, item.mode, item.code, f"{item.error_pct:+.2f}", f"{item.peaking_db:.2f}",
             f"{item.attenuation_db:.1f}"] for item in result.results]
    lines += table(["Corner", "Resistor", "Mode", "Code", "Corner error (%)", "Peaking (dB)", "At 2 fc (dB)"], rows)
    worst = max(result.results, key=lambda item: (abs(item.error_pct), item.corner, item.treatment, item.mode))
    lines += [f"The worst corner error after the best code is {worst.error_pct:+.2f} % ({worst.corner}, "
              f"{worst.treatment}, {worst.mode}).", ""]
    lines += ["Loads", "~~~~~", ""]
    rows = []
    for worst, pair in loads_by_ota(result):
        low, high = pair
        inputs, outputs, feedback = low.legs
        rows.append([worst.ota, worst.corner, worst.mode, f"{low.bank_ff:.0f} / {high.bank_ff:.0f}", f"{low.output_ff:.0f}",
                     f"{inputs} / {outputs} / {feedback} of {low.leg_kohm:.1f}", f"{low.margin_deg:.1f} / {high.margin_deg:.1f}"])
    lines += table(["OTA", "Corner", "Mode", "Bank at 0 / 31 (fF)", "To ground (fF)", "Legs in / out / back (kOhm)",
                    "Margin at 0 / 31 (deg)"], rows)
    lines += ["Faults", "~~~~~~", ""]
    rows = [[item.fault, item.row, item.corner, f"{item.nominal:.2f}", f"{item.faulty:.2f}", "yes" if item.caught else "no"]
            for item in result.faults]
    lines += table(["Fault", "Row", "Corner", "Design", "With fault", "Caught"], rows)
    lines += [f"{item.fault}: {item.note}." for item in result.faults] + [""]
    lines += ["Area estimate", "~~~~~~~~~~~~~", ""]
    rows = []
    for item in result.area:
        if item.note:
            rows.append([f"{item.unit_kohm:g}", "", "", "", "", "", item.note])
        else:
            rows.append([f"{item.unit_kohm:g}", " ".join(f"{value:g}" for value in item.sizes), f"{item.lowest_code:.1f}",
                         f"{item.step_pct:.2f}", f"{item.banks_um2:.0f}", f"{item.resistors_um2:.0f}", f"{item.total_um2:.0f}"])
    lines += table(["R (kOhm)", "Units (um)", "Lowest code", "Half step (%)", "Banks (um2)", "Resistors (um2)", "Total (um2)"], rows)
    return "\n".join(lines).rstrip() + "\n"


def run(path):
    spec = design.read(path)
    result = design.synthesize(spec)
    result.loads = design.heaviest(result)
    result.faults = design.predict(result, result.loads)
    result.area = design.study(result)
    return result


def main():
    parser = argparse.ArgumentParser(prog="python -m longleaf.synth", description="leapfrog values, predistortion, bank sizing, loads and fault predictions of lpf6")
    parser.add_argument("prototype")
    parser.add_argument("--out", required=True, help="the parameter file to write")
    parser.add_argument("--doc", help="the reStructuredText tables to write")
    arguments = parser.parse_args()
    try:
        result = run(arguments.prototype)
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")
    pathlib.Path(arguments.out).write_text(toml(result, arguments.prototype))
    if arguments.doc:
        pathlib.Path(arguments.doc).write_text(rst(result, arguments.prototype))


if __name__ == "__main__":
    main()
