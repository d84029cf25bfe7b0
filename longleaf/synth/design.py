import dataclasses
import functools
import math
import pathlib
import tomllib

import numpy
import scipy.optimize

from longleaf import draw, tech
from longleaf.cells import capbank, onehot
from longleaf.cells.common import size
from longleaf.synth import bank as banks
from longleaf.synth import kit, ladder, leapfrog

ROOM = 27.0
SPAN = 3.0
TREATMENTS = ("model", "simulated")


@dataclasses.dataclass(frozen=True)
class Mode:
    name: str
    corner: float
    segments: int


@dataclasses.dataclass(frozen=True)
class Spec:
    path: str
    order: int
    supply: float
    load: float
    modes: tuple
    bits: int
    fixed: int
    headroom: float
    unit: float
    width: float
    study: tuple
    corners: tuple
    crossings: tuple
    ota: dict
    ft: dict
    wiring: tuple
    switch_w: float = 4.0
    switch_nf: int = 2
    switch: tuple = ()
    kit: str = tech.KIT

    @property
    def top(self):
        return 2**self.bits - 1

    @property
    def reference(self):
        return self.modes[0]

    def ratio(self, mode):
        return mode.segments / self.reference.segments

    def switch_ohm_um(self, corner):
        found = dict(self.switch)
        if corner.name not in found:
            raise ValueError(f"no switch on resistance is given for corner {corner.name}")
        return found[corner.name]

    def device(self, corner, **changes):
        ota = self.ota
        if corner.process not in self.ft:
            raise ValueError(f"no OTA ft is given for process {corner.process}")
        device = leapfrog.Ota(ft=self.ft[corner.process] * 1e6, gain=ota["gain_db"], gm2=ota["gm2_ms"] * 1e-3,
                              cc=ota["cc_pf"] * 1e-12, c1=ota["c1_ff"] * 1e-15, c2=ota["c2_ff"] * 1e-15,
                              cin=ota["input_ff"] * 1e-15)
        return device.scaled(**changes) if changes else device

    @property
    def typical(self):
        return kit.Corner("tt", "tt", self.supply, ROOM)


def _table(data, key, path):
    if key not in data:
        raise ValueError(f"{path}: no {key}")
    return data[key]


def read(path):
    """The prototype spec, with the corners of its limits file, named from the project's root, and its crossings."""
    path = pathlib.Path(path)
    root = path.resolve().parent.parent
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    kit_name = data.get("kit", tech.KIT)
    tech.check_kit(kit_name)
    order = _table(data, "order", path)
    if not isinstance(order, int) or isinstance(order, bool) or order < 1:
        raise ValueError(f"{path}: order {order!r} is no filter order, expected a whole number of at least 1")
    modes = tuple(Mode(entry["name"], float(entry["corner_mhz"]) * 1e6, entry["segments"]) for entry in _table(data, "mode", path))
    if not modes:
        raise ValueError(f"{path}: no mode")
    for mode in modes:
        if mode.corner <= 0:
            raise ValueError(f"{path}: mode {mode.name} has a corner of {mode.corner / 1e6:g} MHz, not above 0")
        leapfrog.integrators(order, modes[0].corner, 1.0, mode.segments / modes[0].segments)
        expected = modes[0].corner * modes[0].segments / mode.segments
        if not math.isclose(mode.corner, expected, rel_tol=1e-9):
            raise ValueError(f"{path}: mode {mode.name} at {mode.segments} segments has its corner at "
                             f"{expected / 1e6:g} MHz, not {mode.corner / 1e6:g} MHz")
    trim = _table(data, "trim", path)
    banks.check_span(trim["fixed"], trim["bits"], SPAN)
    limits = root / _table(data, "limits", path)
    try:
        corners = kit.corners(tomllib.loads(limits.read_text())["corner"])
    except OSError as error:
        raise ValueError(f"{limits}: {error.strerror}") from None
    except KeyError:
        raise ValueError(f"{limits}: no [[corner]]") from None
    crossings = kit.corners(data.get("crossing", []))
    resistor = _table(data, "resistor", path)
    if resistor["unit_kohm"] <= 0:
        raise ValueError(f"{path}: unit resistor {resistor['unit_kohm']} kOhm is not above 0")
    ota = dict(_table(data, "ota", path))
    ft = ota.pop("ft_mhz")
    wiring = tuple(banks.Wiring(entry["size"], entry["switch_w"], entry["fixed_ff"] * 1e-15, entry["step_ff"] * 1e-15,
                                entry["output_ff"] * 1e-15) for entry in _table(data, "bank", path))
    switch = tuple((entry["corner"], float(entry["ohm_um"])) for entry in _table(data, "switch", path))
    for corner in corners + crossings:
        if corner.name not in dict(switch):
            raise ValueError(f"{path}: no [[switch]] on resistance for corner {corner.name}")
    for name, ohm_um in switch:
        if not ohm_um > 0:
            raise ValueError(f"{path}: switch on resistance {ohm_um} Ohm um at {name} is not above 0")
    if not resistor.get("switch_w", 0) > 0 or resistor.get("switch_nf", 0) < 1:
        raise ValueError(f"{path}: the resistor needs a switch_w above 0 and a switch_nf of at least 1")
    return Spec(str(path), order, float(data["supply"]), data["load_pf"] * 1e-12, modes, trim["bits"], trim["fixed"],
                float(trim["headroom"]), resistor["unit_kohm"] * 1e3, resistor["width"],
                tuple(value * 1e3 for value in data.get("study", {}).get("unit_kohm", [])), tuple(corners),
                tuple(crossings), ota, ft, wiring, float(resistor["switch_w"]), resistor["switch_nf"], switch, kit_name)


def switch_ohms(spec, corner):
    """On resistance of the one-hot switch that closes a leg."""
    return spec.switch_ohm_um(corner) / spec.switch_w


def segment_length(spec, grid=0.005):
    """Body length of one segment, so that the reference mode's segments and its switch make the unit resistor at tt."""
    target = (spec.unit - switch_ohms(spec, spec.typical)) / spec.reference.segments
    if not target > 0:
        raise ValueError(f"the switch alone is {switch_ohms(spec, spec.typical):.0f} Ohm, above the unit resistor")
    corner = spec.typical

    def error(length):
        return kit.xhigh_ohms(spec.width, length, "typical", corner.temp, corner.vdd / 2, kit=spec.kit) - target

    length = scipy.optimize.brentq(error, 0.1, 5000.0, xtol=1e-6)
    return round(round(length / grid) * grid, 3)


def segment_ohms(spec, length, corner, treatment="model"):
    return kit.xhigh_ohms(spec.width, length, corner.passives, corner.temp, corner.vdd / 2,
                          body_temperature=treatment == "model", kit=spec.kit)


def leg_ohms(spec, length, corner, mode, treatment="model"):
    """A one-hot resistor in a mode at a corner: its closed segments and the switch at their tap."""
    return segment_ohms(spec, length, corner, treatment) * mode.segments + switch_ohms(spec, corner)


def unit_ohms(spec, length, corner, treatment="model"):
    """The reference mode's unit resistor at a corner."""
    return leg_ohms(spec, length, corner, spec.reference, treatment)


@dataclasses.dataclass
class Design:
    spec: Spec
    length: float
    values: list
    ideal: list
    factors: list
    targets: list
    code: int
    banks: list
    needed: dict = dataclasses.field(default_factory=dict)
    results: list = dataclasses.field(default_factory=list)
    loads: list = dataclasses.field(default_factory=list)
    faults: list = dataclasses.field(default_factory=list)
    area: list = dataclasses.field(default_factory=list)

    def unit(self, corner=None, treatment="model"):
        return unit_ohms(self.spec, self.length, corner or self.spec.typical, treatment)

    def leg(self, corner, mode, treatment="model"):
        return leg_ohms(self.spec, self.length, corner, mode, treatment)


def network(spec, capacitors, outputs, leg, devices):
    """The filter's half circuit for capacitors and output loads of each integrator, every unit leg of leg ohms.

    A capacitor is farads, or a bank's (fixed, switched, ohms) with its switches' resistance in series with the switched part.
    """
    elements = leapfrog.integrators(spec.order, spec.reference.corner, leg)
    elements = [(capacitor, legs) for capacitor, (_, legs) in zip(capacitors, elements)]
    loads = list(outputs)
    loads[-1] += spec.load
    response, _ = leapfrog.filter_network(elements, devices, loads)
    return response


def outputs_of(spec, bank_list):
    wire = spec.ota["wiring_ff"] * 1e-15
    return [bank.wiring.output + wire for bank in bank_list]


def dominant(response, count):
    """The count poles nearest the origin, ordered by their imaginary part."""
    poles = sorted(response.poles(), key=abs)[:count]
    return numpy.array(sorted(poles, key=lambda pole: pole.imag))


def predistort(spec, leg_of, outputs, device):
    """Factors on the ideal capacitors that move the filter's poles at tt back onto the Butterworth ones.

    The poles of every mode are matched together in the least-squares sense, in units of each
    mode's corner.
    """
    ideal = [capacitor for capacitor, _ in leapfrog.integrators(spec.order, spec.reference.corner, leg_of(spec.reference))]
    devices = [device] * spec.order
    wanted = [dominant(leapfrog.ideal_response(spec.order, mode.corner), spec.order) for mode in spec.modes]

    def residual(logs):
        capacitors = [c * math.exp(x) for c, x in zip(ideal, logs)]
        errors = []
        for mode, target in zip(spec.modes, wanted):
            found = dominant(network(spec, capacitors, outputs, leg_of(mode), devices), spec.order)
            difference = (found - target) / (2 * math.pi * mode.corner)
            errors += list(difference.real) + list(difference.imag)
        return errors

    # the symmetric ladder sits where its solution and its mirror image meet, so the fit leaves
    # the symmetric line; both branches are solved and the one whose least capacitor is larger is kept
    solutions = []
    for start in (numpy.zeros(spec.order), None):
        if start is None:
            start = solutions[0][::-1]
        # central differences and a tight gradient bound, because forward differences stopped the fit about 1e-6
        # short of its minimum, where the host's BLAS kernels moved it past the synthesis comparison's tolerance
        found = scipy.optimize.least_squares(residual, start, jac="3-point", xtol=1e-14, ftol=1e-14, gtol=1e-14)
        if not found.success:
            raise ValueError(f"predistortion did not converge: {found.message}")
        solutions.append(found.x)
    return ideal, [math.exp(x) for x in branch(ideal, solutions)]


def branch(ideal, solutions):
    """The solution, in logs of the factors, whose least capacitor is largest; the first on a tie."""
    return max(solutions, key=lambda logs: round(min(c * math.exp(x) for c, x in zip(ideal, logs)) * 1e18))


def needed_codes(spec, bank_list, targets, unit_of):
    """Fractional code that each corner needs, from RC alone, the mean over the banks."""
    codes = {}
    reference = unit_of(spec.typical, "model")
    for corner in spec.corners + spec.crossings:
        for treatment in TREATMENTS:
            scale = reference / unit_of(corner, treatment)
            found = [bank.code_for(target * scale, corner.passives, spec.kit) for bank, target in zip(bank_list, targets)]
            codes[corner.name, treatment] = sum(found) / len(found)
    return codes


def fitting(candidates, ceiling):
    """Of (low, high, code, ...) candidates, the one whose needed codes fit in 0 to ceiling with the highest low.

    A tie keeps the first.
    """
    best = None
    for candidate in candidates:
        low, high = candidate[0], candidate[1]
        if low >= 0 and high <= ceiling and (best is None or low > best[0]):
            best = candidate
    return best


def place(spec, targets, unit_of):
    """The tt code and banks that push the needed codes highest while the top keeps its headroom."""
    candidates = []
    spans = []
    for code in range(spec.top + 1):
        try:
            bank_list = [banks.size_for(target, code, spec.wiring, spec.fixed, spec.bits, SPAN, kit_name=spec.kit)
                         for target in targets]
        except ValueError as error:
            spans.append(str(error))
            continue
        codes = needed_codes(spec, bank_list, targets, unit_of)
        candidates.append((min(codes.values()), max(codes.values()), code, bank_list, codes))
    best = fitting(candidates, spec.top - spec.headroom)
    if best is None:
        if not candidates:
            raise ValueError(f"the span cannot cover the corners: no tt code gives banks that keep their span ({spans[-1]})")
        raise ValueError(f"the span cannot cover the corners: at no tt code do the needed codes fit in 0 to "
                         f"{spec.top - spec.headroom:g}")
    return best[2], best[3], best[4]


def step_pct(bank_list, code, kit_name=tech.KIT):
    """Half a step of the bank at a code, in % of its capacitance, the largest over the banks."""
    return max(50 * (bank.farads(code + 1, "typical", kit_name) - bank.farads(code, "typical", kit_name))
               / bank.farads(code, "typical", kit_name) for bank in bank_list)


def synthesize(spec, evaluate=True):
    length = segment_length(spec)
    values = leapfrog.prototype(spec.order)
    design = Design(spec, length, values, [], [], [], 0, [])
    unit = design.unit()
    unit_of = design.unit
    device = spec.device(spec.typical)
    leg_of = functools.partial(design.leg, spec.typical)
    ideal = [capacitor for capacitor, _ in leapfrog.integrators(spec.order, spec.reference.corner, unit)]
    bank_list = [banks.size_for(c * 1.2, 10, spec.wiring, spec.fixed, spec.bits, 0.0, kit_name=spec.kit) for c in ideal]
    for _ in range(2):
        ideal, factors = predistort(spec, leg_of, outputs_of(spec, bank_list), device)
        targets = [c * f for c, f in zip(ideal, factors)]
        code, bank_list, needed = place(spec, targets, unit_of)
    design.ideal, design.factors, design.targets = ideal, factors, targets
    design.code, design.banks, design.needed = code, bank_list, needed
    if evaluate:
        design.results = [evaluate_corner(design, corner, treatment, mode)
                          for corner in spec.corners + spec.crossings for treatment in TREATMENTS for mode in spec.modes]
    return design


def capacitors(design, code, corner, broken=None):
    """Each bank at a code as (fixed, switched, ohms), its on switches in series with the switched part."""
    spec = design.spec
    values = []
    for index, bank in enumerate(design.banks):
        # an open MSB takes its units and their wire out of the bank
        own = code - 2 ** (spec.bits - 1) if index == broken and code >= 2 ** (spec.bits - 1) else code
        fixed = bank.farads(0, corner.passives, spec.kit)
        switched = bank.farads(own, corner.passives, spec.kit) - fixed
        ohms = spec.switch_ohm_um(corner) / (bank.switch_w * own) if own else 0.0
        values.append((fixed, switched, ohms))
    return values


@dataclasses.dataclass(frozen=True)
class Result:
    corner: str
    treatment: str
    mode: str
    code: int
    error_pct: float
    peaking_db: float
    attenuation_db: float
    stable: bool


def best_code(errors):
    """The code whose corner error is least in size, the lower code on a tie."""
    return min(range(len(errors)), key=lambda code: (abs(errors[code]), code))


def evaluate_corner(design, corner, treatment, mode, device=None, broken=None):
    """Best code by the corner alone, then the figures there, as the trim picker will judge them."""
    spec = design.spec
    leg = design.leg(corner, mode, treatment)
    devices = [device or spec.device(corner)] * spec.order
    outputs = outputs_of(spec, design.banks)

    def response(code):
        return network(spec, capacitors(design, code, corner, broken), outputs, leg, devices)

    best = best_code([leapfrog.corner_of(response(code), mode.corner) / mode.corner - 1 for code in range(spec.top + 1)])
    chosen = response(best)
    figures = leapfrog.figures(chosen, mode.corner)
    stable = all(pole.real < 0 for pole in chosen.poles())
    return Result(corner.name, treatment, mode.name, best, 100 * (figures.corner / mode.corner - 1),
                  figures.peaking_db, figures.attenuation_db, stable)


def legs_of(spec, k):
    """Unit legs into integrator k from other outputs, from its output to other summing nodes, and its own feedback.

    A leg of weight w is w unit legs in parallel.
    """
    inputs_of = leapfrog.taps(spec.order)
    inputs = sum(round(abs(weight)) for source, weight in inputs_of[k] if source != k)
    feedback = sum(round(abs(weight)) for source, weight in inputs_of[k] if source == k)
    outputs = sum(round(abs(weight)) for j, taps in enumerate(inputs_of) if j != k for source, weight in taps if source == k)
    return inputs, outputs, feedback


@dataclasses.dataclass(frozen=True)
class Load:
    ota: int
    corner: str
    mode: str
    code: int
    bank_ff: float
    output_ff: float
    legs: tuple
    leg_kohm: float
    unity_mhz: float
    margin_deg: float


def load_of(design, k, corner, mode, code, device=None):
    spec = design.spec
    leg = design.leg(corner, mode, "simulated")
    inputs, outputs, feedback = legs_of(spec, k)
    bank = design.banks[k]
    capacitor = bank.farads(code, corner.passives, spec.kit)
    output = outputs_of(spec, design.banks)[k] + (spec.load if k == spec.order - 1 else 0.0)
    gain = leapfrog.loop(capacitor, [leg] * inputs, [leg] * outputs, [leg] * feedback, device or spec.device(corner),
                         load=output)
    unity, phase = leapfrog.margin(gain, low=1e4, high=1e10)
    return Load(k + 1, corner.name, mode.name, code, capacitor * 1e15, output * 1e15, (inputs, outputs, feedback),
                leg / 1e3, unity / 1e6, phase)


def heaviest(design, device_of=None):
    """The load of each OTA, every corner, mode and end code; the least margin decides the heaviest."""
    spec = design.spec
    found = []
    for k in range(spec.order):
        for corner in spec.corners:
            device = device_of(corner) if device_of else None
            for mode in spec.modes:
                for code in (0, spec.top):
                    found.append(load_of(design, k, corner, mode, code, device))
    return found


def first_kept(device, gain):
    """The gain in dB and the split that keep the device's first-stage gain when its total gain becomes gain."""
    return {"gain": gain, "split": device.gain * device.split / gain}


def halved(spec, corner):
    """The OTA with half its second-stage current: gm2 falls by root 2 and the stage's gain rises by root 2."""
    device = spec.device(corner)
    return device.scaled(gm2=device.gm2 / math.sqrt(2), **first_kept(device, device.gain + 20 * math.log10(math.sqrt(2))))


def tenth(spec, corner):
    """The OTA with a tenth of its Miller capacitor, gm1 unchanged, so ft rises tenfold."""
    device = spec.device(corner)
    return device.scaled(cc=device.cc / 10, ft=device.ft * 10)


@dataclasses.dataclass(frozen=True)
class Prediction:
    fault: str
    row: str
    corner: str
    nominal: float
    faulty: float
    caught: bool
    note: str
    # figures that the note names by {field}, kept unrounded until the note is written
    figures: tuple = ()


def least_margin(loads):
    return min(loads, key=lambda load: (load.margin_deg, load.ota, load.corner, load.mode, load.code))


def worst_peaking(design, device_of):
    """The corner of most peaking in the highest mode, each at its best code, with each corner's OTA."""
    spec = design.spec
    four = spec.modes[-1]
    results = [evaluate_corner(design, corner, "simulated", four, device_of(corner)) for corner in spec.corners]
    return max(results, key=lambda result: (result.peaking_db, result.corner))


def peaking_prediction(design, device_of, faulty_of):
    """second_stage_half: the worst peaking of the highest mode with each corner's faulty OTA against the design's."""
    four = design.spec.modes[-1]
    nominal = worst_peaking(design, device_of)
    faulty = worst_peaking(design, faulty_of)
    return Prediction("second_stage_half", f"peaking_{four.name}", faulty.corner, nominal.peaking_db,
                      faulty.peaking_db, faulty.peaking_db > 1.0, "worst peaking over the corners, dB")


def stability_prediction(design, faulty_of):
    """miller_tenth_im3: the corners whose filter, at its best code with the faulty OTA, has a pole in the right half plane."""
    spec = design.spec
    four = spec.modes[-1]
    unstable = []
    for corner in spec.corners:
        result = evaluate_corner(design, corner, "simulated", four, faulty_of(corner))
        if not result.stable:
            unstable.append(corner.name)
    return Prediction("miller_tenth_im3", "im3", ", ".join(unstable) or "none", 0.0, float(len(unstable)),
                      bool(unstable), "corners where the filter has a pole in the right half plane at its best code")


def predict(design, loads):
    """Figures of the planted faults beside the design's own, from the same model."""
    spec = design.spec
    found = []
    four = spec.modes[-1]
    found.append(peaking_prediction(design, spec.device, lambda corner: halved(spec, corner)))
    base = least_margin(loads)
    weak = least_margin(heaviest(design, lambda corner: halved(spec, corner)))
    found.append(Prediction("second_stage_half_margin", "phase_margin_floor", weak.corner, base.margin_deg,
                            weak.margin_deg, weak.margin_deg < 45.0, f"least margin, OTA {weak.ota} at code {weak.code}, degrees"))
    cut = least_margin(heaviest(design, lambda corner: tenth(spec, corner)))
    found.append(Prediction("miller_tenth_margin", "phase_margin_floor", cut.corner, base.margin_deg, cut.margin_deg,
                            cut.margin_deg < 45.0, f"least margin, OTA {cut.ota} at code {cut.code}, degrees"))
    found.append(stability_prediction(design, lambda corner: tenth(spec, corner)))
    corner = next(item for item in spec.corners if item.name == "ff_hot")
    good = evaluate_corner(design, corner, "simulated", four)
    broken = evaluate_corner(design, corner, "simulated", four, broken=2)
    found.append(Prediction("msb_via_corner", f"corner_{four.name}", corner.name, good.error_pct, broken.error_pct,
                            abs(broken.error_pct) > 4.0,
                            f"corner error in % at the best code, {good.code} whole and {broken.code} with the MSB of "
                            "bank 3 open, where peaking is {whole_peaking_db:.2f} and {open_peaking_db:.2f} dB",
                            (("whole_peaking_db", good.peaking_db), ("open_peaking_db", broken.peaking_db))))
    return found


@dataclasses.dataclass(frozen=True)
class Estimate:
    unit_kohm: float
    code: int
    lowest_code: float
    step_pct: float
    sizes: tuple
    banks_um2: float
    resistors_um2: float
    total_um2: float
    note: str = ""


def one_hot(spec, length):
    return onehot.OneHot(spec.width, length, spec.reference.segments,
                         tuple(sorted(mode.segments for mode in spec.modes)), spec.switch_w, spec.switch_nf, kit=spec.kit)


def drawn_area(item, generator):
    layout = draw.new_layout()
    width, height = size(generator(layout, item))
    return width * height / 1e6


def leg_count(spec):
    """One-hot resistors on each side: a leg of weight w is w resistors in parallel."""
    return sum(round(abs(weight)) for inputs in leapfrog.taps(spec.order) for _, weight in inputs)


# the plan's budgets for the parts not drawn yet: six OTAs, bias and logic, routing
BUDGETS_UM2 = {"otas": 18000.0, "bias": 2000.0, "routing": 11000.0}


def estimate(spec, factors, unit):
    """Drawn area of the banks and one-hot resistors for one unit resistor, and the plan's budgets."""
    local = dataclasses.replace(spec, unit=unit)
    length = segment_length(local)
    unit_of = functools.partial(unit_ohms, local, length)
    tt = unit_of(local.typical, "model")
    ideal = [capacitor for capacitor, _ in leapfrog.integrators(spec.order, spec.reference.corner, tt)]
    code, bank_list, needed = place(local, [c * f for c, f in zip(ideal, factors)], unit_of)
    cells = [bank.cell(spec.kit) for bank in bank_list]
    banks_area = 2 * sum(drawn_area(cell, capbank.draw_bank) for cell in cells)
    resistors_area = 2 * leg_count(spec) * drawn_area(one_hot(local, length), onehot.draw)
    total = banks_area + resistors_area + sum(BUDGETS_UM2.values())
    lowest = min(needed.values())
    return Estimate(unit / 1e3, code, lowest, step_pct(bank_list, lowest, spec.kit), tuple(bank.size for bank in bank_list),
                    banks_area, resistors_area, total)


def study(design):
    found = []
    for unit in design.spec.study:
        try:
            found.append(estimate(design.spec, design.factors, unit))
        except ValueError as error:
            found.append(Estimate(unit / 1e3, -1, 0.0, 0.0, (), 0.0, 0.0, 0.0, str(error)))
    return found


def q_errors(design, device, mode):
    """Relative Q error of each pole pair of the filter at tt and its tt code, lowest Q first."""
    spec = design.spec
    corner = spec.typical
    response = network(spec, capacitors(design, design.code, corner), outputs_of(spec, design.banks),
                       design.leg(corner, mode), [device] * spec.order)
    poles = dominant(response, spec.order)
    found = sorted(abs(pole) / (-2 * pole.real) for pole in poles if pole.imag > 0)
    wanted = sorted(float(q) for q in ladder.pole_qs(spec.order))
    return [q / target - 1 for q, target in zip(found, wanted)]
