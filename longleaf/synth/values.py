import argparse
import json
import math
import pathlib
import sys
import types

from longleaf import build
from longleaf.synth import design, ladder, leapfrog, qerror

# a continuous value may move this much between hosts, because its last bits follow the floating-point kernels
TOLERANCE = 1e-6
# floats that the synthesis picks on a grid or reads from the prototype, compared exactly
DISCRETE = {"w", "l", "size", "switch_w", "sizes", "corner_mhz", "small_size", "large_size"}


def collect(result, source):
    """Every figure that params/lpf6.toml and doc/lpf6_synthesis.rst print, unrounded."""
    spec = result.spec
    values = {"prototype": str(source), "order": spec.order, "unit_kohm": result.unit() / 1e3, "tt_code": result.code,
              "corners": [corner.name for corner in spec.corners], "crossings": [corner.name for corner in spec.crossings]}
    values["resistor"] = {"w": spec.width, "l": result.length, "segments": spec.reference.segments,
                          "taps": sorted(mode.segments for mode in spec.modes), "switch_w": spec.switch_w,
                          "switch_nf": spec.switch_nf,
                          "switch_kohm": {corner.name: design.switch_ohms(spec, corner) / 1e3
                                          for corner in spec.corners + spec.crossings}}
    values["mode"] = [{"name": mode.name, "corner_mhz": mode.corner / 1e6, "segments": mode.segments} for mode in spec.modes]

    # integrators
    values["integrator"] = []
    elements = leapfrog.integrators(spec.order, spec.reference.corner, 1.0)
    for k, (bank, (_, legs)) in enumerate(zip(result.banks, elements)):
        values["integrator"].append({
            "index": k + 1, "g": result.values[k], "ideal_ff": result.ideal[k] * 1e15, "predistortion": result.factors[k],
            "target_ff": result.targets[k] * 1e15, "cmid_ff": bank.farads(bank.top / 2, "typical") * 1e15,
            "inputs": [f"{'in' if source < 0 else f'ota{source + 1}'}{'' if straight else ' crossed'}"
                       for source, _, straight in legs],
            "unit_legs": [1 / ohms for _, ohms, _ in legs],
            "bank": bank.cell().name, "size": bank.size, "stack": bank.stack, "switch_w": bank.switch_w,
            "fixed": bank.fixed, "bits": bank.bits})

    # loads, every ota, corner, mode and end code
    values["load"] = []
    for load in result.loads:
        bank = result.banks[load.ota - 1]
        inputs, outputs, feedback = load.legs
        values["load"].append({
            "ota": load.ota, "corner": load.corner, "mode": load.mode, "code": load.code, "units": bank.fixed + load.code,
            "wiring_ff": (bank.wiring.fixed + load.code * bank.wiring.step) * 1e15, "input_legs": inputs,
            "output_legs": outputs, "feedback_legs": feedback, "bank_ff": load.bank_ff, "output_ff": load.output_ff,
            "leg_kohm": load.leg_kohm, "unity_mhz": load.unity_mhz, "margin_deg": load.margin_deg})

    values["corner"] = [{"name": item.corner, "resistor": item.treatment, "mode": item.mode, "code": item.code,
                         "corner_error_pct": item.error_pct, "peaking_db": item.peaking_db,
                         "attenuation_db": item.attenuation_db} for item in result.results]
    values["fault"] = [{"name": item.fault, "row": item.row, "corner": item.corner, "nominal": item.nominal,
                        "faulty": item.faulty, "caught": item.caught, "about": item.note, "figures": dict(item.figures)}
                       for item in result.faults]
    values["estimate"] = []
    for item in result.area:
        entry = {"unit_kohm": item.unit_kohm}
        if item.note:
            entry["note"] = item.note
        else:
            entry |= {"tt_code": item.code, "lowest_code": item.lowest_code, "half_step_pct": item.step_pct,
                      "sizes": list(item.sizes), "banks_um2": item.banks_um2, "resistors_um2": item.resistors_um2,
                      "total_um2": item.total_um2}
        values["estimate"].append(entry)

    # trim range, the smallest and largest bank
    small = min(result.banks, key=lambda item: item.size)
    large = max(result.banks, key=lambda item: item.size)
    values["trim"] = {"small_size": small.size, "large_size": large.size}
    values["trim"]["corner"] = []
    for corner in spec.corners + spec.crossings:
        factors = [result.unit(corner, treatment) / result.unit() for treatment in design.TREATMENTS]
        caps = [item.farads(result.code, corner.passives) / item.farads(result.code, "typical") for item in (small, large)]
        codes = [result.needed[corner.name, treatment] for treatment in design.TREATMENTS]
        values["trim"]["corner"].append({"name": corner.name, "r_model": factors[0], "r_simulated": factors[1],
                                         "c_small": caps[0], "c_large": caps[1], "code_model": codes[0],
                                         "code_simulated": codes[1]})

    # q error at the start values of tt and ss
    four = spec.modes[-1]
    typical = spec.device(spec.typical)
    slow = typical.scaled(ft=spec.ft["ss"] * 1e6)
    ratios = [device.ft / four.corner for device in (typical, slow)]
    modelled = [design.q_errors(result, device, four) for device in (typical, slow)]
    values["q_error"] = {"mode": four.name, "ft_ratio_tt": ratios[0], "ft_ratio_ss": ratios[1], "pole": []}
    for index, q in enumerate(ladder.pole_qs(spec.order)):
        q = float(q)
        values["q_error"]["pole"].append({"q": q, "needed_ratio": qerror.needed(q, 0.05),
                                          "equation_tt": qerror.equation(q, ratios[0]),
                                          "equation_ss": qerror.equation(q, ratios[1]),
                                          "model_tt": modelled[0][index], "model_ss": modelled[1][index]})
    return values


def _scalar(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, str)):
        return json.dumps(value)
    if isinstance(value, float):
        # the shortest digits that read back to the same double, also for numpy's floats
        return repr(float(value))
    if isinstance(value, list):
        return "[" + ", ".join(_scalar(item) for item in value) + "]"
    raise ValueError(f"{value!r} has no TOML form here")


def _tables(table, path):
    lines = [f"{key} = {_scalar(value)}" for key, value in table.items() if not isinstance(value, dict) and not _array(value)]
    for key, value in table.items():
        if isinstance(value, dict):
            lines += ["", f"[{_join(path, key)}]"] + _tables(value, _join(path, key))
        elif _array(value):
            for item in value:
                lines += ["", f"[[{_join(path, key)}]]"] + _tables(item, _join(path, key))
    return lines


def _array(value):
    """A list of tables, written as [[name]] entries."""
    return isinstance(value, list) and bool(value) and isinstance(value[0], dict)


def dumps(values, prototype):
    head = [f"# made by longleaf.synth from {prototype}, unrounded; make synth writes it again", ""]
    return "\n".join(head + _tables(values, "")) + "\n"


def compare(committed, fresh, path=""):
    """Where two sets of values differ: discrete entries exactly, continuous ones past TOLERANCE relative."""
    if isinstance(committed, dict) and isinstance(fresh, dict):
        found = [f"{_join(path, key)}: missing from the fresh values" for key in committed if key not in fresh]
        found += [f"{_join(path, key)}: not in the committed values" for key in fresh if key not in committed]
        for key in committed:
            if key in fresh:
                found += compare(committed[key], fresh[key], _join(path, key))
        return found
    if isinstance(committed, list) and isinstance(fresh, list):
        if len(committed) != len(fresh):
            return [f"{path}: {len(committed)} entries committed, {len(fresh)} fresh"]
        return [line for index, (old, new) in enumerate(zip(committed, fresh)) for line in compare(old, new, f"{path}[{index}]")]
    return _leaf(committed, fresh, path or "the file")


def _join(path, key):
    return f"{path}.{key}" if path else key


def _leaf(old, new, where):
    key = where.rsplit(".", 1)[-1].split("[")[0]
    if type(old) is not type(new):
        return [f"{where}: {old!r} committed, {new!r} fresh"]
    if isinstance(old, float) and key not in DISCRETE and math.isfinite(old) and math.isfinite(new):
        if abs(old - new) <= TOLERANCE * max(abs(old), abs(new)):
            return []
        return [f"{where}: {old!r} committed, {new!r} fresh, {abs(old - new) / max(abs(old), abs(new)):.2g} relative"]
    if old != new:
        return [f"{where}: {old!r} committed, {new!r} fresh"]
    return []


def loads_by_ota(values, every_corner=False):
    """For each OTA, its loads at code 0 and the top code in the mode of least margin, at its worst corner or at each."""
    loads = [types.SimpleNamespace(**entry) for entry in values["load"]]
    chosen = []
    for ota in range(1, len(values["integrator"]) + 1):
        own = [load for load in loads if load.ota == ota]
        corners = values["corners"] if every_corner else [design.least_margin(own).corner]
        for corner in corners:
            worst = design.least_margin([load for load in own if load.corner == corner])
            pair = [load for load in own if load.corner == corner and load.mode == worst.mode]
            chosen.append((worst, sorted(pair, key=lambda load: load.code)))
    return chosen


def toml(values, source):
    lines = [f"# made by longleaf.synth from {source}; make synth writes it again", ""]
    lines += [f"order = {values['order']}", f"unit_kohm = {values['unit_kohm']:.3f}", f"tt_code = {values['tt_code']}", ""]
    resistor = values["resistor"]
    lines += ["# one-hot resistor of every leg, the reference mode on its last tap", "[resistor]",
              f"w = {resistor['w']}", f"l = {resistor['l']}", f"segments = {resistor['segments']}",
              f"taps = [{', '.join(str(tap) for tap in resistor['taps'])}]", f"switch_w = {resistor['switch_w']:g}",
              f"switch_nf = {resistor['switch_nf']}", ""]
    for mode in values["mode"]:
        lines += ["[[mode]]", f'name = "{mode["name"]}"', f"corner_mhz = {mode['corner_mhz']:g}",
                  f"segments = {mode['segments']}", ""]
    lines += ["# inputs name the source of each leg, crossed where it comes from the other half, and",
              "# unit_legs counts the one-hot resistors in parallel in it; target_ff is the bank at the tt code", ""]
    banks = {}
    for item in values["integrator"]:
        banks[item["index"]] = item
        lines += ["[[integrator]]", f"index = {item['index']}", f"g = {item['g']:.6f}", f"ideal_ff = {item['ideal_ff']:.2f}",
                  f"predistortion = {item['predistortion']:.4f}", f"target_ff = {item['target_ff']:.2f}",
                  f"cmid_ff = {item['cmid_ff']:.2f}", f"inputs = [{', '.join(json.dumps(text) for text in item['inputs'])}]",
                  f"unit_legs = [{', '.join(f'{weight:g}' for weight in item['unit_legs'])}]", f'bank = "{item["bank"]}"',
                  f"size = {item['size']}", f"stack = {str(item['stack']).lower()}", f"switch_w = {item['switch_w']}",
                  f"fixed = {item['fixed']}", f"bits = {item['bits']}", ""]
    lines += ["# load of each OTA at every corner, in the mode of least margin, at code 0 and the top code",
              "# bank is the bank cell from output to input at code, legs are one-hot resistors of the mode's segments",
              "# into the input, from the output to other inputs and from the output back to its own input,",
              "# units are the MIM units of the bank at code and wiring_ff the wire between its plates, and",
              "# output_ff is bank plate, wiring and the filter's load to ground; margin is the model's, start-value OTA"]
    for worst, pair in loads_by_ota(values, every_corner=True):
        for load in pair:
            bank = banks[load.ota]
            lines += ["[[load]]", f"ota = {load.ota}", f'corner = "{load.corner}"', f'mode = "{load.mode}"',
                      f"code = {load.code}", f'bank = "{bank["bank"]}"', f"units = {load.units}",
                      f"size = {bank['size']}", f"stack = {str(bank['stack']).lower()}", f"wiring_ff = {load.wiring_ff:.1f}",
                      f"input_legs = {load.input_legs}", f"output_legs = {load.output_legs}",
                      f"feedback_legs = {load.feedback_legs}", f"bank_ff = {load.bank_ff:.1f}",
                      f"output_ff = {load.output_ff:.1f}", f"leg_kohm = {load.leg_kohm:.2f}",
                      f"unity_mhz = {load.unity_mhz:.1f}", f"margin_deg = {load.margin_deg:.1f}", ""]
    lines += ["# best code of every corner and crossing, model with the resistor's temperature terms and as ngspice runs it"]
    for item in values["corner"]:
        lines += ["[[corner]]", f'name = "{item["name"]}"', f'resistor = "{item["resistor"]}"', f'mode = "{item["mode"]}"',
                  f"code = {item['code']}", f"corner_error_pct = {item['corner_error_pct']:.2f}",
                  f"peaking_db = {item['peaking_db']:.3f}", f"attenuation_db = {item['attenuation_db']:.2f}", ""]
    for item in values["fault"]:
        lines += ["[[fault]]", f'name = "{item["name"]}"', f'row = "{item["row"]}"', f'corner = "{item["corner"]}"',
                  f"nominal = {item['nominal']:.2f}", f"faulty = {item['faulty']:.2f}",
                  f"caught = {str(item['caught']).lower()}", f'about = "{about(item)}"', ""]
    for item in values["estimate"]:
        lines += ["[[estimate]]", f"unit_kohm = {item['unit_kohm']:g}"]
        if "note" in item:
            lines += [f'note = "{item["note"]}"', ""]
            continue
        lines += [f"tt_code = {item['tt_code']}", f"lowest_code = {item['lowest_code']:.2f}",
                  f"half_step_pct = {item['half_step_pct']:.2f}", f"sizes = [{', '.join(f'{size:g}' for size in item['sizes'])}]",
                  f"banks_um2 = {item['banks_um2']:.0f}", f"resistors_um2 = {item['resistors_um2']:.0f}",
                  f"total_um2 = {item['total_um2']:.0f}", ""]
    return "\n".join(lines).rstrip() + "\n"


def about(fault):
    return fault["about"].format(**fault["figures"])


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def rst(values, source):
    lines = [f".. made by longleaf.synth from {source}; make synth writes it again", ""]
    lines += ["Integrators", "~~~~~~~~~~~", ""]
    rows = [[item["index"], f"{item['g']:.4f}", f"{item['ideal_ff']:.1f}", f"{item['predistortion']:.3f}",
             f"{item['target_ff']:.1f}", f"{item['cmid_ff']:.1f}", f"{item['size']:g}", item["bank"]]
            for item in values["integrator"]]
    lines += table(["Integrator", "g", "Ideal (fF)", "Predistortion", "At tt code (fF)", "Cmid (fF)", "Unit (um)", "Bank"], rows)
    lines += ["Cmid is the bank at the middle of its codes, at typical passives and with its wiring.", ""]
    resistor = values["resistor"]
    lines += [f"The unit resistor is {values['unit_kohm']:.2f} kOhm at tt, {resistor['segments']} segments of "
              f"{resistor['w']} x {resistor['l']} um, and the tt code is {values['tt_code']}.", ""]

    lines += ["Trim range", "~~~~~~~~~~", ""]
    trim = values["trim"]
    rows = [[item["name"], f"{item['r_model']:.3f} / {item['r_simulated']:.3f}", f"{item['c_small']:.3f} / {item['c_large']:.3f}",
             f"{item['code_model']:.1f} / {item['code_simulated']:.1f}"] for item in trim["corner"]]
    lines += table(["Corner", "R factor, model / simulated", f"C factor, {trim['small_size']:g} / {trim['large_size']:g} um bank",
                    "Needed code, model / simulated"], rows)

    lines += ["Q error", "~~~~~~~", ""]
    q_error = values["q_error"]
    rows = [[f"{item['q']:.3f}", f"{item['needed_ratio']:.1f}",
             f"{100 * item['equation_tt']:.1f} / {100 * item['equation_ss']:.1f}",
             f"{100 * (item['equation_ss'] - item['equation_tt']):.1f}",
             f"{100 * item['model_tt']:+.2f} / {100 * item['model_ss']:+.2f}"] for item in q_error["pole"]]
    lines += table(["Pole Q", "GBW / fc for 5 %", f"Eq. 1 at {q_error['ft_ratio_tt']:.1f} / {q_error['ft_ratio_ss']:.1f} fc (%)",
                    "Eq. 1 left after predistortion (%)", "Model after predistortion (%)"], rows)
    lines += [f"The ft ratios are the OTA's start values at tt and ss over the {q_error['mode']} corner. The model's errors "
              f"are those of the predistorted filter at its tt code, with the OTA at each ft.", ""]

    lines += ["Corners", "~~~~~~~", ""]
    rows = [[item["name"], item["resistor"], item["mode"], item["code"], f"{item['corner_error_pct']:+.2f}",
             f"{item['peaking_db']:.2f}", f"{item['attenuation_db']:.1f}"] for item in values["corner"]]
    lines += table(["Corner", "Resistor", "Mode", "Code", "Corner error (%)", "Peaking (dB)", "At 2 fc (dB)"], rows)
    worst = worst_corner(values["corner"])
    lines += [f"The worst corner error after the best code is {worst['corner_error_pct']:+.2f} % ({worst['name']}, "
              f"{worst['resistor']}, {worst['mode']}).", ""]

    lines += ["Loads", "~~~~~", ""]
    rows = []
    for worst, pair in loads_by_ota(values):
        low, high = pair
        rows.append([worst.ota, worst.corner, worst.mode, f"{low.bank_ff:.0f} / {high.bank_ff:.0f}", f"{low.output_ff:.0f}",
                     f"{low.input_legs} / {low.output_legs} / {low.feedback_legs} of {low.leg_kohm:.1f}",
                     f"{low.margin_deg:.1f} / {high.margin_deg:.1f}"])
    lines += table(["OTA", "Corner", "Mode", "Bank at 0 / 31 (fF)", "To ground (fF)", "Legs in / out / back (kOhm)",
                    "Margin at 0 / 31 (deg)"], rows)

    lines += ["Faults", "~~~~~~", ""]
    rows = [[item["name"], item["row"], item["corner"], f"{item['nominal']:.2f}", f"{item['faulty']:.2f}",
             "yes" if item["caught"] else "no"] for item in values["fault"]]
    lines += table(["Fault", "Row", "Corner", "Design", "With fault", "Caught"], rows)
    lines += [f"{item['name']}: {about(item)}." for item in values["fault"]] + [""]

    lines += ["Area estimate", "~~~~~~~~~~~~~", ""]
    rows = []
    for item in values["estimate"]:
        if "note" in item:
            rows.append([f"{item['unit_kohm']:g}", "", "", "", "", "", item["note"]])
        else:
            rows.append([f"{item['unit_kohm']:g}", " ".join(f"{size:g}" for size in item["sizes"]), f"{item['lowest_code']:.1f}",
                         f"{item['half_step_pct']:.2f}", f"{item['banks_um2']:.0f}", f"{item['resistors_um2']:.0f}",
                         f"{item['total_um2']:.0f}"])
    lines += table(["R (kOhm)", "Units (um)", "Lowest code", "Half step (%)", "Banks (um2)", "Resistors (um2)", "Total (um2)"], rows)
    return "\n".join(lines).rstrip() + "\n"


def worst_corner(results):
    """The corner error largest in size; a tie goes to the last corner, resistor and mode by name."""
    return max(results, key=lambda item: (abs(item["corner_error_pct"]), item["name"], item["resistor"], item["mode"]))


def render(path, out, doc=None):
    """params/lpf6.toml and the manual's tables from a committed values file."""
    values = build.load(path)
    try:
        source = f"{values['prototype']} through {path}"
        text = toml(values, source)
        tables = rst(values, source)
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: cannot be rendered ({type(error).__name__}: {error})") from None
    pathlib.Path(out).write_text(text)
    if doc:
        pathlib.Path(doc).write_text(tables)


def main():
    parser = argparse.ArgumentParser(prog="python -m longleaf.synth.values",
                                     description="compare the synthesis's unrounded values, or render the parameter file and tables from them")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("compare", help="a fresh values file against the committed one")
    check.add_argument("committed")
    check.add_argument("fresh")
    draw = commands.add_parser("render", help="the parameter file and the manual's tables from a values file")
    draw.add_argument("values")
    draw.add_argument("--out", required=True)
    draw.add_argument("--doc")
    arguments = parser.parse_args()
    try:
        if arguments.command == "render":
            render(arguments.values, arguments.out, arguments.doc)
            return
        found = compare(build.load(arguments.committed), build.load(arguments.fresh))
    except ValueError as error:
        sys.exit(f"error: {error}")
    if found:
        print("\n".join(found))
        sys.exit(f"error: {len(found)} values of {arguments.fresh} differ from {arguments.committed}")
    print(f"{arguments.fresh} equals {arguments.committed}: discrete values exactly, continuous within {TOLERANCE:g} relative")


if __name__ == "__main__":
    main()
