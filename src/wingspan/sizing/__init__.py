"""Block sizing files"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from wingspan import ROOT, kits


class SizingError(ValueError):
    pass


class PartError(SizingError):
    """A part that the kit cannot make, such as a resistor under its fixed head resistance."""


class UnsolvedError(SizingError):
    """An operating point whose iteration did not settle, so that no figure of it can be trusted."""


class BudgetError(SizingError):
    """A search that spent its budget of predictions before it met the targets or ruled them out: a failure, not a refusal."""


@dataclass(frozen=True)
class Sized:
    name: str
    model: str
    polarity: str
    w: float
    l: float
    units: int

    @property
    def unit_w(self):
        return round(self.w / self.units, 4)

    def spice(self):
        """Model and size as an instance line ends."""
        text = f"{self.model} w={self.unit_w:g} l={self.l:g}"
        return text + (f" m={self.units}" if self.units > 1 else "")


def load(path=None):
    path = Path(path or ROOT / "blocks/r2r_opamp.toml")
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"no sizing file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None


@dataclass(frozen=True)
class SizedPassive:
    """A kit capacitor or resistor: a MIM plate's width and length, or a resistor body's length at its width."""
    name: str
    model: str
    kind: str
    w: float
    l: float
    parameters: str
    units: int = 1
    polarity: str = ""

    @property
    def unit_w(self):
        return self.w

    def spice(self):
        """Model and size as an instance line ends."""
        return f"{self.model} {self.parameters}"


def _size(cell, name, spec, key):
    """A size in um from a device entry, refused when it is missing or not a number."""
    where = f"{cell}.{name}"
    if key not in spec:
        raise SizingError(f"{where}: {spec.get('type', 'the device')} needs {key} in um")
    value = spec[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where}: {key} = {value!r} is not a size in um")
    return float(value)


def _passive(kit, cell, name, spec, body):
    """A capacitor or resistor entry, its sizes checked against the kit's least and most."""
    where = f"{cell}.{name}"
    units = spec.get("units", 1)
    if units != 1:
        raise SizingError(f"{where}: a {body.kind} is drawn once; give each parallel {body.kind} its own entry")
    unit = kit.length_unit
    l = _size(cell, name, spec, "l")
    if body.kind == "capacitor":
        w = _size(cell, name, spec, "w")
        sides = {"W": w, "L": l}
        parameters = f"w={w:g}{unit} l={l:g}{unit}"
    else:
        w = body.width
        if "w" in spec and abs(_size(cell, name, spec, "w") - w) > 1e-9:
            raise SizingError(f"{where}: {body.model} is {w:g} um wide; give only its l")
        sides = {"L": l}
        parameters = (f"w={w:g}{unit} " if "w={w" in body.line else "") + f"l={l:g}{unit}"
    for side, value in sides.items():
        if not body.least <= value <= body.most:
            raise SizingError(f"{where}: {body.model} needs {body.least:g} um <= {side} <= {body.most:g} um, "
                              f"got {side} = {value:g} um")
    return SizedPassive(name, body.model, body.kind, w, l, parameters)


def devices(block, cell):
    """The sized devices of one cell, by name: transistors, capacitors and resistors."""
    if cell not in block:
        raise SizingError(f"the sizing file has no cell {cell!r}; it has {', '.join(sorted(block))}")
    entry = block[cell]
    kit = kits.kit(entry.get("kit", "sky130"))
    bodies = {body.key: body for body in (*kit.capacitors, *kit.resistors)}
    found = {}
    for name, spec in entry.get("device", {}).items():
        if spec.get("type") in bodies:
            found[name] = _passive(kit, cell, name, spec, bodies[spec["type"]])
            continue
        device = kit.device(spec["type"])
        w, l = _size(cell, name, spec, "w"), _size(cell, name, spec, "l")
        units = int(spec.get("units", 1))
        if l < device.least_l or w / units < device.least_w:
            raise SizingError(f"{cell}.{name}: {device.name} needs L >= {device.least_l} um and W a unit >= {device.least_w} um, "
                              f"got L = {l} um and W = {w / units:g} um")
        found[name] = Sized(name, device.name, device.polarity, w, l, units)
    return found
