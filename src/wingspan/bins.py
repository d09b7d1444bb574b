"""Model bins in L"""

import functools
import re
from pathlib import Path

from wingspan.kits import KitError

SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.I)
MODEL = re.compile(r"^\s*\.model\s+(\S+)\s+([np]mos)\b", re.I)
LIMIT = re.compile(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)", re.I)
# Round edges to a femtometre, because the cards give them in metres and the tables in micrometres
DIGITS = 9


class BinError(KitError):
    pass


def _lines(path, seen=None):
    """The logical lines of a model file and the files it includes, continuation lines joined."""
    path = Path(path)
    seen = seen if seen is not None else set()
    if path in seen:
        return []
    seen.add(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BinError(f"cannot read the model file {path}: {error}") from error
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((path, line))
    found = []
    for source, line in joined:
        included = INCLUDE.match(line)
        if included:
            found += _lines(source.parent / included.group(1), seen)
        else:
            found.append((source, line))
    return found


def _model_name(lines, device):
    """The binned model that the device's subcircuit instantiates."""
    inside = False
    for source, line in lines:
        opened = SUBCIRCUIT.match(line)
        if opened:
            inside = opened.group(1).lower() == device.lower()
            continue
        if inside and ENDS.match(line):
            break
        if inside and line[:1].lower() == "m":
            fields = line.split()
            if len(fields) < 6:
                raise BinError(f"{source}: the device line of {device} names no model: {line.strip()!r}")
            return fields[5]
    raise BinError(f"the model files define no subcircuit {device} with a device line")


@functools.lru_cache(maxsize=32)
def _read(paths, device, width_um):
    lines = []
    seen = set()
    for path in paths:
        lines += _lines(path, seen)
    model = _model_name(lines, device)
    width = width_um * 1e-6
    found = []
    for source, line in lines:
        card = MODEL.match(line)
        if not card or card.group(1).rsplit(".", 1)[0].lower() != model.lower():
            continue
        try:
            limits = {name.lower(): float(value) for name, value in LIMIT.findall(line)}
        except ValueError as error:
            raise BinError(f"{source}: model {card.group(1)} has a limit that is not a number") from error
        missing = [name for name in ("lmin", "lmax", "wmin", "wmax") if name not in limits]
        if missing:
            raise BinError(f"{source}: model {card.group(1)} lacks {', '.join(missing)}")
        # Take a bin as lmin <= L < lmax and wmin <= W < wmax, as ngspice picks them
        if limits["wmin"] <= width < limits["wmax"]:
            found.append((round(limits["lmin"] * 1e6, DIGITS), round(limits["lmax"] * 1e6, DIGITS), card.group(1)))
    if not found:
        raise BinError(f"the model files hold no bin of {model} ({device}) at W = {width_um:g} um")
    found.sort()
    for (low, high, name), (next_low, _, next_name) in zip(found, found[1:]):
        if high != next_low:
            raise BinError(f"bins {name} and {next_name} of {device} at W = {width_um:g} um leave L from {high:g} to "
                           f"{next_low:g} um uncovered or covered twice")
    return tuple((low, high) for low, high, _ in found)


def read(paths, device, width_um):
    """The L bins (lmin, lmax) in um of a device at one W, lowest first, from the model files and their includes."""
    paths = tuple(str(Path(path)) for path in paths)
    for path in paths:
        if not Path(path).is_file():
            raise BinError(f"model file {path} is missing")
    return _read(paths, device, float(width_um))
