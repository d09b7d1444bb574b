"""Schematic subcircuit reader"""

from dataclasses import dataclass
from pathlib import Path

from wingspan.layout.script import LayoutError


@dataclass(frozen=True)
class Instance:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    units: int
    line: int

    @property
    def nets(self):
        return {"drain": self.drain, "gate": self.gate, "source": self.source}


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    instances: tuple
    path: Path

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        return None


def _logical_lines(text):
    """Lines with comments dropped and '+' continuations joined, each with its first line number."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise LayoutError(f"line {number}: a continuation '+' with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
            continue
        joined.append((number, stripped))
    return joined


def _number(text, where):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    lowered = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k"):
        if lowered.endswith(suffix):
            try:
                return float(lowered[: -len(suffix)]) * scale[suffix] * 1e6
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise LayoutError(f"{where}: {text!r} is not a number") from None


def _instance(number, fields, where):
    """One MOS instance: XNAME D G S B model w=W l=L [m=M], sizes in um."""
    name = fields[0]
    nodes = [field for field in fields[1:] if "=" not in field]
    parameters = [field for field in fields[1:] if "=" in field]
    if len(nodes) != 5:
        raise LayoutError(f"{where}: {name} needs drain, gate, source, bulk and a model before its sizes, "
                          f"found {len(nodes)} fields: {' '.join(nodes)}")
    values = {}
    for parameter in parameters:
        key, _, value = parameter.partition("=")
        if not key or not value:
            raise LayoutError(f"{where}: {name} has a broken parameter {parameter!r}")
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise LayoutError(f"{where}: {name} has no {key}=")
    unknown = set(values) - {"w", "l", "m", "nf", "mult"}
    if unknown:
        raise LayoutError(f"{where}: {name} has parameters the layout does not draw: {', '.join(sorted(unknown))}")
    units = values.get("m", values.get("mult", "1"))
    try:
        units = int(float(units))
    except ValueError:
        raise LayoutError(f"{where}: {name} has m={units}, not a whole number") from None
    if values.get("nf", "1") not in ("1", "1.0"):
        raise LayoutError(f"{where}: {name} has nf={values['nf']}; give units as m=")
    drain, gate, source, bulk, model = nodes
    device = name[1:] if name[0] in "xX" else name
    return Instance(device, drain, gate, source, bulk, model, _number(values["w"], where), _number(values["l"], where),
                    units, number)


def read(path, cell):
    """The subcircuit `cell` of a SPICE file, its ports and MOS instances in file order."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LayoutError(f"no schematic {path}; run `wingspan netlist` first") from None
    ports = None
    instances = []
    for number, line in _logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        where = f"{path.name}:{number}"
        if head == ".subckt":
            if len(fields) > 1 and fields[1] == cell:
                ports = tuple(fields[2:])
            continue
        if ports is None:
            continue
        if head == ".ends":
            break
        if head[0] in "xm":
            instances.append(_instance(number, fields, where))
        elif head.startswith("."):
            continue
        else:
            raise LayoutError(f"{where}: the layout draws only MOS instances, not {fields[0]!r}")
    else:
        if ports is None:
            raise LayoutError(f"{path}: no .subckt {cell}")
        raise LayoutError(f"{path}: .subckt {cell} has no .ends")
    names = [instance.name for instance in instances]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise LayoutError(f"{path}: {', '.join(doubled)} appear more than once in {cell}")
    if not instances:
        raise LayoutError(f"{path}: {cell} has no instances")
    return Subcircuit(cell, ports, tuple(instances), path)
