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
FORMAT = 1
# Square capacitor sides and resistor lengths of the run, in um, held inside the kit's drawn range
SIDES = (8.0, 24.0)
LENGTHS = (5.0, 50.0)
FREQUENCY = 1e6
# Drive the resistors with a small voltage, so that no voltage coefficient shows
DRIVE = 0.01
# Let a coefficient fall this far below zero, relative to the measured value, for rounding alone
TOLERANCE = 1e-6
SLOPES = ("cap_area", "res_per_um")


class PassiveError(ValueError):
    pass


@dataclass(frozen=True)
class Passives:
    """Linear coefficients of a kit's capacitor and resistor at one corner, sizes in um.

    capacitance = cap_area w l + cap_perimeter 2 (w + l), in F
    resistance = res_fixed + res_per_um l, in ohm
    resistor capacitance to its body = res_cap_fixed + res_cap_per_um l, in F
    """
    kit: str
    corner: str
    cap_area: float
    cap_perimeter: float
    res_fixed: float
    res_per_um: float
    res_cap_fixed: float
    res_cap_per_um: float

    def capacitance(self, w, l):
        return self.cap_area * w * l + self.cap_perimeter * 2 * (w + l)

    def resistance(self, l):
        return self.res_fixed + self.res_per_um * l

    def resistor_capacitance(self, l):
        """The resistor's total parasitic capacitance to its body terminal, both ends together."""
        return self.res_cap_fixed + self.res_cap_per_um * l

    def capacitor_side(self, c):
        """The side of a square capacitor of capacitance c, from cap_area s^2 + 4 cap_perimeter s = c."""
        if c <= 0:
            raise PartError(f"a capacitance must be positive, not {c:g}")
        linear = 4 * self.cap_perimeter
        return (-linear + math.sqrt(linear**2 + 4 * self.cap_area * c)) / (2 * self.cap_area)

    def resistor_length(self, r):
        length = (r - self.res_fixed) / self.res_per_um
        if length <= 0:
            raise PartError(f"{self.kit} at {self.corner}: {r:g} ohm is under the resistor's fixed {self.res_fixed:g} ohm")
        return length


def geometry(kit):
    """The capacitor sides and resistor lengths of the run, held inside the kit's drawn range."""
    sides = tuple(min(max(side, kit.capacitor.least), kit.capacitor.most) for side in SIDES)
    lengths = tuple(min(max(length, kit.resistor.least), kit.resistor.most) for length in LENGTHS)
    return sides, lengths


def deck(kit, corner):
    """One deck that holds both capacitors and both resistors of the run."""
    sides, lengths = geometry(kit)
    lines = [f"* passives of {kit.name} at {corner}: {kit.capacitor.model} and {kit.resistor.model}",
             *kit.header_lines(corner), f".temp {kit.corner(corner).temp}"]
    # capacitors
    for index, side in enumerate(sides):
        lines.append(kit.capacitor.line.format(name=f"cap{index}", plus=f"top{index}", minus="0", w=side, l=side))
        lines.append(f"vcap{index} top{index} 0 dc 0 ac 1")
    # resistors
    for index, length in enumerate(lengths):
        lines.append(kit.resistor.line.format(name=f"res{index}", plus=f"plus{index}", minus=f"minus{index}",
                                              body=f"body{index}", l=length))
        lines.append(f"vplus{index} plus{index} 0 dc {DRIVE} ac 0")
        lines.append(f"vminus{index} minus{index} 0 dc 0 ac 0")
        # Drive the body alone, so that its current is the charge of both ends' parasitics
        lines.append(f"vbody{index} body{index} 0 dc 0 ac 1")
    lines += [".control", "set numdgt=12", "op"]
    for index in range(len(lengths)):
        lines += [f"let resistance{index} = {DRIVE}/i(vminus{index})", f"print resistance{index}"]
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index in range(len(sides)):
        lines += [f"let capacitance{index} = -imag(i(vcap{index}))/(2*pi*{FREQUENCY:g})", f"print capacitance{index}"]
    for index in range(len(lengths)):
        lines += [f"let body{index} = -imag(i(vbody{index}))/(2*pi*{FREQUENCY:g})", f"print body{index}"]
    lines += ["echo passives done", ".endc", ".end"]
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


def solve(kit, corner, log, folder):
    """The coefficients from one run's log, checked to be physical."""
    sides, lengths = geometry(kit)
    capacitance = [value(log, f"capacitance{index}", folder) for index in range(len(sides))]
    resistance = [value(log, f"resistance{index}", folder) for index in range(len(lengths))]
    body = [value(log, f"body{index}", folder) for index in range(len(lengths))]
    # C = cap_area s^2 + cap_perimeter 4 s for a square of side s
    cap_area, cap_perimeter = np.linalg.solve([[side**2, 4 * side] for side in sides], capacitance)
    lines = [[1.0, length] for length in lengths]
    res_fixed, res_per_um = np.linalg.solve(lines, resistance)
    res_cap_fixed, res_cap_per_um = np.linalg.solve(lines, body)
    # Compare each term with the larger measurement it explains
    terms = {"cap_area": (cap_area, capacitance[1] / sides[1]**2),
             "cap_perimeter": (cap_perimeter, capacitance[1] / (4 * sides[1])),
             "res_fixed": (res_fixed, resistance[1]), "res_per_um": (res_per_um, resistance[1] / lengths[1]),
             "res_cap_fixed": (res_cap_fixed, body[1]), "res_cap_per_um": (res_cap_per_um, body[1] / lengths[1])}
    for name, (term, scale) in terms.items():
        if not math.isfinite(term) or term < -TOLERANCE * scale or (name in SLOPES and term <= 0):
            raise PassiveError(f"passives run in {folder}: {name} = {term:g} is not physical")
    measured = {"sides_um": list(sides), "capacitance_f": capacitance, "lengths_um": list(lengths),
                "resistance_ohm": resistance, "body_capacitance_f": body}
    return Passives(kit.name, corner, **{name: float(term) for name, (term, _) in terms.items()}), measured


def characterise(kit_name, corner, folder=None):
    """The capacitor and resistor coefficients of a kit at a corner, from one ngspice run or its cached result."""
    kit = kits.kit(kit_name)
    if kit.capacitor is None or kit.resistor is None:
        raise kits.KitError(f"kit {kit.name} names no capacitor or resistor")
    folder = Path(folder or RUNS / kit.name / corner)
    text = deck(kit, corner)
    inputs = inputs_hash(kit, text)
    # cached result
    cached = read_result(folder / RESULT)
    if cached is not None and cached.get("inputs") == inputs:
        return Passives(**cached["passives"])
    # run
    (folder / RESULT).unlink(missing_ok=True)
    try:
        done = spice.run(kit, folder, NAME, text)
    except spice.SpiceError as error:
        raise PassiveError(f"passives run in {folder}: {error}") from error
    if done.returncode != 0 or "passives done" not in done.log:
        raise PassiveError(f"passives run in {folder}: ngspice exited with {done.returncode}:\n{spice.tail(done.log)}")
    passives, measured = solve(kit, corner, done.log, folder)
    write_result(folder / RESULT, {"inputs": inputs, "format": FORMAT, "passives": asdict(passives), "measured": measured,
                                   "seconds": round(done.seconds, 2)})
    return passives


def read_result(path):
    """A cached result, or None where there is none or it is unreadable."""
    try:
        result = json.loads(path.read_text())
        Passives(**result["passives"])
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
