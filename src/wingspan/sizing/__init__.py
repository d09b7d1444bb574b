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


def devices(block, cell):
    """The sized devices of one cell, by name."""
    if cell not in block:
        raise SizingError(f"the sizing file has no cell {cell!r}; it has {', '.join(sorted(block))}")
    entry = block[cell]
    kit = kits.kit(entry.get("kit", "sky130"))
    found = {}
    for name, spec in entry.get("device", {}).items():
        device = kit.device(spec["type"])
        w, l, units = float(spec["w"]), float(spec["l"]), int(spec.get("units", 1))
        if l < device.least_l or w / units < device.least_w:
            raise SizingError(f"{cell}.{name}: {device.name} needs L >= {device.least_l} um and W a unit >= {device.least_w} um, "
                              f"got L = {l} um and W = {w / units:g} um")
        found[name] = Sized(name, device.name, device.polarity, w, l, units)
    return found
