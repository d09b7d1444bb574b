"""Kit capacitor and resistor coefficients"""

import hashlib
import json
import math
import os
import re
import string
import tempfile
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from wingspan import ROOT, kits, spice
from wingspan.gmid.sweep import model_hash
from wingspan.sizing import PartError

RUNS = ROOT / "build/passives"
NAME = "passives"
RESULT = "passives.json"
FORMAT = 2
# Square capacitor sides and resistor lengths of the run, in um, held inside each body's drawn range
SIDES = (8.0, 24.0)
LENGTHS = (5.0, 50.0)
FREQUENCY = 1e6
# Drive the resistors with a small voltage, so that no voltage coefficient shows
DRIVE = 0.01
# Let a coefficient fall this far below zero, relative to the measured value, for rounding alone
TOLERANCE = 1e-6
SLOPES = ("cap_area", "res_per_um", "resistance at the least length")
# Units that one part may repeat, in series times in parallel, and the drawn area of bodies it may take, in um^2
MOST_UNITS = 16
PART_AREA = 40000.0
# Drawn sizes are rounded to this grid, in um
GRID = 0.01


class PassiveError(ValueError):
    pass


@dataclass(frozen=True)
class CapacitorFit:
    """capacitance = cap_area w l + cap_perimeter 2 (w + l), in F, sizes in um."""
    cap_area: float
    cap_perimeter: float

    def capacitance(self, w, l):
        return self.cap_area * w * l + self.cap_perimeter * 2 * (w + l)

    def side(self, c):
        """The side of a square plate of capacitance c, from cap_area s^2 + 4 cap_perimeter s = c."""
        if c <= 0:
            raise PartError(f"a capacitance must be positive, not {c:g}")
        linear = 4 * self.cap_perimeter
        return (-linear + math.sqrt(linear**2 + 4 * self.cap_area * c)) / (2 * self.cap_area)


@dataclass(frozen=True)
class ResistorFit:
    """resistance = res_fixed + res_per_um l, in ohm; capacitance to the body = res_cap_fixed + res_cap_per_um l, in F."""
    res_fixed: float
    res_per_um: float
    res_cap_fixed: float
    res_cap_per_um: float

    def resistance(self, l):
        return self.res_fixed + self.res_per_um * l

    def capacitance(self, l):
        """The resistor's total parasitic capacitance to its body terminal, both ends together."""
        return self.res_cap_fixed + self.res_cap_per_um * l

    def length(self, r):
        """The length of resistance r, which may be negative where r is under the fixed head resistance."""
        return (r - self.res_fixed) / self.res_per_um


@dataclass(frozen=True)
class Passives:
    """The fits of every capacitor and resistor body of a kit at one corner, by body key."""
    kit: str
    corner: str
    fits: dict

    def fit(self, key):
        if key not in self.fits:
            raise PassiveError(f"the passives of {self.kit} at {self.corner} hold no body {key!r}")
        return self.fits[key]


@dataclass(frozen=True)
class Part:
    """A capacitor or resistor drawn from one body: units of one drawn size, `series` in a string, `parallel` strings."""
    body: str
    kind: str
    size: float
    series: int = 1
    parallel: int = 1

    @property
    def units(self):
        return self.series * self.parallel

    def value(self, passives):
        """The part's capacitance or resistance at the corner of passives."""
        fit = passives.fit(self.body)
        if self.kind == "capacitor":
            return fit.capacitance(self.size, self.size) * self.parallel / self.series
        return fit.resistance(self.size) * self.series / self.parallel

    def parasitic(self, passives):
        """A resistor's total capacitance to its body terminal; none for a capacitor."""
        if self.kind == "capacitor":
            return 0.0
        return passives.fit(self.body).capacitance(self.size) * self.units

    def area(self, kit):
        body = kit.body(self.body)
        width = self.size if self.kind == "capacitor" else body.width
        return self.units * self.size * width

    def lines(self, kit, name, plus, minus, body_net):
        """Instance lines, one a unit; a single unit keeps the bare name, and a string joins at name_1, name_2."""
        body = kit.body(self.body)
        if self.units == 1:
            return [body.instance(name, plus, minus, body_net, self.size)]
        found = []
        for string in range(1, self.parallel + 1):
            for step in range(1, self.series + 1):
                top = plus if step == 1 else f"{name}_{step - 1}"
                bottom = minus if step == self.series else f"{name}_{step}"
                label = f"{name}_{string}_{step}" if self.series > 1 else f"{name}_{string}"
                found.append(body.instance(label, top, bottom, body_net, self.size))
        return found

    def describe(self):
        size = f"side {self.size:g} um" if self.kind == "capacitor" else f"l {self.size:g} um"
        unit = f"{self.body} {size}"
        if self.units == 1:
            return unit
        if self.series == 1:
            return f"{self.parallel} in parallel of {unit}"
        if self.parallel == 1:
            return f"{self.series} in series of {unit}"
        return f"{self.parallel} strings of {self.series} in series of {unit}"


def arrangements(most=MOST_UNITS):
    """(series, parallel) counts of up to `most` units, fewest units first and one string before several."""
    found = [(series, parallel) for series in range(1, most + 1) for parallel in range(1, most + 1)
             if series * parallel <= most]
    return sorted(found, key=lambda pair: (pair[0] * pair[1], pair[0] != 1 and pair[1] != 1, pair[0]))


def _unit(kind, value, series, parallel):
    """The value that one unit must have in the arrangement."""
    return value * series / parallel if kind == "capacitor" else value * parallel / series


def _size(fit, kind, unit):
    if kind == "capacitor":
        return fit.side(unit) if unit > 0 else -1.0
    return fit.length(unit)


def _total(fit, kind, size, series, parallel):
    if kind == "capacitor":
        return fit.capacitance(size, size) * parallel / series
    return fit.resistance(size) * series / parallel


def choose(kit, passives, kind, value, label, area=PART_AREA, bodies=None, most=MOST_UNITS):
    """The part that makes the value at the corner of passives: the fewest units, then the first body in the kit's order.

    Each unit's drawn size is rounded to the grid. A value that no body makes in up to `most` units inside `area`
    raises a PartError that names the part, the value and the nearest value that can be made.
    """
    if not (math.isfinite(value) and value > 0):
        raise PartError(f"{label} of {value:g} is not a positive value")
    listed = [body for body in (bodies if bodies is not None else _bodies(kit, kind))]
    for series, parallel in arrangements(most):
        for body in listed:
            fit = passives.fit(body.key)
            size = round(_size(fit, kind, _unit(kind, value, series, parallel)) / GRID) * GRID
            if not body.least <= size <= body.most:
                continue
            part = Part(body.key, kind, round(size, 6), series, parallel)
            if part.area(kit) <= area:
                return part
    nearest = nearest_value(kit, passives, kind, value, area, listed, most)
    made = "no part" if nearest is None else f"the nearest that can be made is {_show(kind, nearest)}"
    names = f"any {kind} body of {kit.name}" if bodies is None else ", ".join(body.key for body in listed)
    raise PartError(f"{label} of {_show(kind, value)} cannot be made from {names} in up to {most} units inside "
                    f"{area:g} um^2; {made}")


def nearest_value(kit, passives, kind, value, area, bodies, most=MOST_UNITS):
    """The makeable value nearest to value: each body and arrangement makes a range, clipped by the area."""
    best = None
    for series, parallel in arrangements(most):
        for body in bodies:
            fit = passives.fit(body.key)
            width = None if kind == "capacitor" else body.width
            largest = body.most
            # Shrink the largest size to the area
            if kind == "capacitor":
                largest = min(largest, math.sqrt(area / (series * parallel)))
            else:
                largest = min(largest, area / (series * parallel * width))
            if largest < body.least:
                continue
            low, high = sorted((_total(fit, kind, body.least, series, parallel),
                                _total(fit, kind, largest, series, parallel)))
            candidate = min(max(value, low), high)
            if best is None or abs(math.log(candidate / value)) < abs(math.log(best / value)):
                best = candidate
    return best


def _bodies(kit, kind):
    return kit.capacitors if kind == "capacitor" else kit.resistors


def _show(kind, value):
    if kind == "capacitor":
        return f"{value * 1e12:.4g} pF"
    return f"{value / 1e3:.4g} kohm" if value >= 1e3 else f"{value:.4g} ohm"


def choose_bias_resistor(kit, corners, value, label, area=PART_AREA, most=MOST_UNITS):
    """The resistor that sets a bias current: the body of least spread over the corners, never one that ignores heat.

    corners maps each corner to its Passives. Each body is drawn for the value at tt and judged by the ratio of its
    largest to its least value over the corners, because that spread moves the current that the resistor sets.
    Returns (part, spread).
    """
    typical = corners["tt"]
    best = None
    for body in kit.resistors:
        if not body.sets_bias:
            continue
        try:
            part = choose(kit, typical, "resistor", value, label, area, [body], most)
        except PartError:
            continue
        values = [part.value(passives) for passives in corners.values()]
        spread = max(values) / min(values)
        if best is None or spread < best[1]:
            best = (part, spread)
    if best is None:
        usable = [body for body in kit.resistors if body.sets_bias]
        choose(kit, typical, "resistor", value, label, area, usable, most)
    return best


def geometry(body):
    """The two sizes of the run for one body, held inside its drawn range."""
    sizes = SIDES if body.kind == "capacitor" else LENGTHS
    return tuple(min(max(size, body.least), body.most) for size in sizes)


def has_body_terminal(body):
    return "{body}" in body.line


def deck(kit, corner):
    """One deck that holds two sizes of every capacitor and resistor body of the kit."""
    lines = [f"* passives of {kit.name} at {corner}: every capacitor and resistor body",
             *kit.header_lines(corner), f".temp {kit.corner(corner).temp}"]
    control = [".control", "set numdgt=12", "op"]
    analysis = [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for number, body in enumerate(kit.capacitors):
        for index, side in enumerate(geometry(body)):
            tag = f"c{number}_{index}"
            lines.append(body.instance(f"cap{tag}", f"top{tag}", "0", "0", side))
            lines.append(f"vcap{tag} top{tag} 0 dc 0 ac 1")
            analysis += [f"let capacitance_{body.key}_{index} = -imag(i(vcap{tag}))/(2*pi*{FREQUENCY:g})",
                         f"print capacitance_{body.key}_{index}"]
    for number, body in enumerate(kit.resistors):
        for index, length in enumerate(geometry(body)):
            tag = f"r{number}_{index}"
            lines.append(body.instance(f"res{tag}", f"plus{tag}", f"minus{tag}", f"body{tag}", length))
            lines.append(f"vplus{tag} plus{tag} 0 dc {DRIVE} ac 0")
            lines.append(f"vminus{tag} minus{tag} 0 dc 0 ac 0")
            control += [f"let resistance_{body.key}_{index} = {DRIVE}/i(vminus{tag})", f"print resistance_{body.key}_{index}"]
            if has_body_terminal(body):
                # Drive the body alone, so that its current is the charge of both ends' parasitics
                lines.append(f"vbody{tag} body{tag} 0 dc 0 ac 1")
                analysis += [f"let body_{body.key}_{index} = -imag(i(vbody{tag}))/(2*pi*{FREQUENCY:g})",
                             f"print body_{body.key}_{index}"]
    lines += control + analysis + ["echo passives done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inputs_hash(kit, text):
    """One digest over the deck, the .spiceinit, the kit's model files and the OSDI models that the .spiceinit loads."""
    init = kit.spiceinit()
    digest = hashlib.sha256("\n".join([text, *init, model_hash(kit), str(FORMAT)]).encode())
    # Hash the OSDI files too, because the SG13G2 resistor is one and the kit's model files leave it out
    environment = kit.run_environment()
    for line in init:
        found = re.match(r"\s*osdi\s+'?([^'\s]+)'?", line)
        if found:
            path = Path(string.Template(found.group(1)).safe_substitute(environment))
            digest.update(str(path).encode())
            digest.update(hashlib.sha256(path.read_bytes()).digest() if path.is_file() else b"missing")
    return digest.hexdigest()


def value(log, name, folder):
    """The number that the deck printed as `name = number`."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if not found:
        raise PassiveError(f"passives run in {folder}: the log prints no {name}")
    try:
        number = float(found[-1])
    except ValueError:
        raise PassiveError(f"passives run in {folder}: {name} = {found[-1]} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise PassiveError(f"passives run in {folder}: {name} = {number:g} is not a positive number")
    return number


def _check(terms, body, folder):
    """Fail on a term that is not physical: a slope at or under zero or an offset clearly under zero."""
    for name, (term, scale) in terms.items():
        if not math.isfinite(term) or term < -TOLERANCE * scale or (name in SLOPES and term <= 0):
            raise PassiveError(f"passives run in {folder}: {body.key} {name} = {term:g} is not physical")


def solve(kit, corner, log, folder):
    """The fits of every body from one run's log, checked to be physical, and what was measured."""
    fits, measured = {}, {}
    for body in kit.capacitors:
        sides = geometry(body)
        capacitance = [value(log, f"capacitance_{body.key}_{index}", folder) for index in range(len(sides))]
        # C = cap_area s^2 + cap_perimeter 4 s for a square of side s
        cap_area, cap_perimeter = np.linalg.solve([[side**2, 4 * side] for side in sides], capacitance)
        _check({"cap_area": (cap_area, capacitance[1] / sides[1]**2),
                "cap_perimeter": (cap_perimeter, capacitance[1] / (4 * sides[1]))}, body, folder)
        fits[body.key] = CapacitorFit(float(cap_area), float(cap_perimeter))
        measured[body.key] = {"sides_um": list(sides), "capacitance_f": capacitance}
    for body in kit.resistors:
        lengths = geometry(body)
        resistance = [value(log, f"resistance_{body.key}_{index}", folder) for index in range(len(lengths))]
        lines = [[1.0, length] for length in lengths]
        res_fixed, res_per_um = np.linalg.solve(lines, resistance)
        # Judge the head term by the resistance at the least length, because res_xhigh_po's effective length is
        # shorter than its drawn length and its fixed term falls under zero
        terms = {"res_per_um": (res_per_um, resistance[1] / lengths[1]),
                 "resistance at the least length": (res_fixed + res_per_um * body.least, resistance[0])}
        bodies = [0.0, 0.0]
        if has_body_terminal(body):
            bodies = [value(log, f"body_{body.key}_{index}", folder) for index in range(len(lengths))]
        res_cap_fixed, res_cap_per_um = np.linalg.solve(lines, bodies)
        if has_body_terminal(body):
            terms.update({"res_cap_fixed": (res_cap_fixed, bodies[1]), "res_cap_per_um": (res_cap_per_um, bodies[1] / lengths[1])})
        _check(terms, body, folder)
        fits[body.key] = ResistorFit(float(res_fixed), float(res_per_um), float(res_cap_fixed), float(res_cap_per_um))
        measured[body.key] = {"lengths_um": list(lengths), "resistance_ohm": resistance, "body_capacitance_f": bodies}
    return Passives(kit.name, corner, fits), measured


def characterise(kit_name, corner, folder=None):
    """The fits of every capacitor and resistor body of a kit at a corner, from one ngspice run or its cached result."""
    kit = kits.kit(kit_name)
    if not kit.capacitors or not kit.resistors:
        raise kits.KitError(f"kit {kit.name} names no capacitor or resistor")
    folder = Path(folder or RUNS / kit.name / corner)
    text = deck(kit, corner)
    inputs = inputs_hash(kit, text)
    # cached result
    cached = read_result(folder / RESULT, kit, corner)
    if cached is not None and cached.get("inputs") == inputs:
        return _from_json(kit, corner, cached["fits"])
    # run
    (folder / RESULT).unlink(missing_ok=True)
    try:
        done = spice.run(kit, folder, NAME, text)
    except spice.SpiceError as error:
        raise PassiveError(f"passives run in {folder}: {error}") from error
    if done.returncode != 0 or "passives done" not in done.log:
        raise PassiveError(f"passives run in {folder}: ngspice exited with {done.returncode}:\n{spice.tail(done.log)}")
    passives, measured = solve(kit, corner, done.log, folder)
    write_result(folder / RESULT, {"inputs": inputs, "format": FORMAT,
                                   "fits": {key: asdict(fit) for key, fit in passives.fits.items()},
                                   "measured": measured, "seconds": round(done.seconds, 2)})
    return passives


def _from_json(kit, corner, fits):
    found = {}
    for body in (*kit.capacitors, *kit.resistors):
        entry = fits[body.key]
        found[body.key] = CapacitorFit(**entry) if body.kind == "capacitor" else ResistorFit(**entry)
    return Passives(kit.name, corner, found)


def read_result(path, kit=None, corner=None):
    """A cached result, or None where there is none, it is unreadable or it lacks a body of the kit."""
    try:
        result = json.loads(path.read_text())
        if kit is not None:
            _from_json(kit, corner, result["fits"])
        return result
    except (OSError, ValueError, KeyError, TypeError):
        return None


def write_result(path, result):
    """Write the result through a temporary file, so that a failed write leaves nothing."""
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".json.part")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(result, stream, indent=2)
            stream.write("\n")
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


# Temperature record

TEMPERATURES = (-40.0, 27.0, 125.0)
# Length of each resistor in the record, in um, long enough that the body outweighs its heads
RECORD_LENGTH = 50.0
# Hold the simulated change from 27 C within this share of the card's change, plus an absolute allowance, because
# the heads carry other coefficients than the body
RECORD_SHARE = 0.25
RECORD_ALLOWANCE = 0.002
RECORD = ROOT / "reports/passives"
RECORD_FIELDS = ("kit", "body", "model", "width_um", "length_um", "tc1", "tc2", "tnom",
                 *(f"r_{int(t)}c_ohm" for t in TEMPERATURES), "card_change_m40_pct", "simulated_change_m40_pct",
                 "card_change_125_pct", "simulated_change_125_pct", "verdict")


def card_ratio(card, temperature, reference=27.0):
    """The body's resistance at temperature over that at the reference, by its card's tc1 and tc2 about tnom."""
    tc1, tc2, tnom = card
    factor = lambda t: 1 + tc1 * (t - tnom) + tc2 * (t - tnom) ** 2
    return factor(temperature) / factor(reference)


def temperature_deck(kit):
    """One deck that holds every resistor body at the record's length and solves it at each temperature of the record."""
    lines = [f"* resistor bodies of {kit.name} at tt and {', '.join(f'{t:g}' for t in TEMPERATURES)} C", *kit.header_lines("tt")]
    for number, body in enumerate(kit.resistors):
        lines.append(body.instance(f"res{number}", f"plus{number}", "0", "0", RECORD_LENGTH))
        lines.append(f"v{number} plus{number} 0 dc {DRIVE}")
    lines += [".control", "set numdgt=12"]
    for index, temperature in enumerate(TEMPERATURES):
        lines += [f"option temp={temperature:g}", "op"]
        for number, body in enumerate(kit.resistors):
            lines += [f"let record_{body.key}_{index} = {DRIVE}/(-i(v{number}))", f"print record_{body.key}_{index}"]
    lines += ["echo record done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def record_rows(kit, log, folder):
    """A row a resistor body: its card, its simulated values and whether their change with heat follows the card."""
    rows = []
    middle = TEMPERATURES.index(27.0)
    for body in kit.resistors:
        if len(body.card) != 3:
            raise PassiveError(f"kit {kit.name}: body {body.key} gives no card tc1, tc2 and tnom")
        values = [value(log, f"record_{body.key}_{index}", folder) for index in range(len(TEMPERATURES))]
        row = {"kit": kit.name, "body": body.key, "model": body.model, "width_um": body.width, "length_um": RECORD_LENGTH,
               "tc1": body.card[0], "tc2": body.card[1], "tnom": body.card[2]}
        row.update({f"r_{int(t)}c_ohm": f"{v:.6g}" for t, v in zip(TEMPERATURES, values)})
        verdict = "pass"
        for label, index in (("m40", 0), ("125", 2)):
            card = card_ratio(body.card, TEMPERATURES[index]) - 1
            simulated = values[index] / values[middle] - 1
            row[f"card_change_{label}_pct"] = f"{100 * card:.3f}"
            row[f"simulated_change_{label}_pct"] = f"{100 * simulated:.3f}"
            if abs(simulated - card) > RECORD_SHARE * abs(card) + RECORD_ALLOWANCE:
                verdict = "differs from its card"
        row["verdict"] = verdict
        rows.append(row)
    return rows


def record_key(row):
    return f"miss:passives:{row['kit']}:{row['body']}:temperature"


def temperature_record(kit_name, folder=None):
    """Run the temperature deck of a kit and answer its rows."""
    kit = kits.kit(kit_name)
    folder = Path(folder or RUNS / kit.name / "temperature")
    try:
        done = spice.run(kit, folder, "temperature", temperature_deck(kit))
    except spice.SpiceError as error:
        raise PassiveError(f"temperature run in {folder}: {error}") from error
    if done.returncode != 0 or "record done" not in done.log:
        raise PassiveError(f"temperature run in {folder}: ngspice exited with {done.returncode}:\n{spice.tail(done.log)}")
    return record_rows(kit, done.log, folder)


def write_record(kit_name, rows, out=None):
    import csv

    path = Path(out or RECORD) / f"{kit_name}_temperature.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# Generated by `wingspan passives --kit {kit_name}`: each resistor body's simulated value at "
                     f"-40, 27 and 125 C beside its card; do not edit.\n")
        writer = csv.DictWriter(stream, RECORD_FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return path
