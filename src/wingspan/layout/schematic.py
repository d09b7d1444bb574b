"""Schematic subcircuit reader"""

from dataclasses import dataclass
from pathlib import Path

from wingspan import kits
from wingspan.layout.script import LayoutError


# Terminals in instance-line order, by kind of device
TERMINALS = {
    "mos": ("drain", "gate", "source", "bulk"),
    "capacitor": ("top", "bottom"),
    "resistor": ("plus", "minus", "body"),
}
SPOKEN = {"drain": "drain", "gate": "gate", "source": "source", "bulk": "bulk", "top": "top plate",
          "bottom": "bottom plate", "plus": "first end", "minus": "second end", "body": "body"}


@dataclass(frozen=True)
class Instance:
    """One device of the schematic, its nets in the order of its terminals and its sizes in um."""
    name: str
    terminals: tuple
    model: str
    w: float
    l: float
    units: int
    line: int
    kind: str = "mos"

    @property
    def nets(self):
        return dict(zip(TERMINALS[self.kind], self.terminals))

    @property
    def drain(self):
        return self.nets["drain"]

    @property
    def gate(self):
        return self.nets["gate"]

    @property
    def source(self):
        return self.nets["source"]

    @property
    def bulk(self):
        return self.nets["bulk"]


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


def _passives(kit):
    """Kind and terminals of each capacitor and resistor model of the kit."""
    found = {}
    for body in (*kit.capacitors, *kit.resistors):
        terminals = TERMINALS[body.kind]
        # A resistor body without a substrate terminal, such as the generic poly, has two ends only.
        found[body.model] = (body.kind, terminals if "{body}" in body.line or body.kind == "capacitor" else terminals[:2])
    return found


def _instance(number, fields, where, passives):
    """One kit device: XNAME nets model w=W l=L [m=M], sizes in um; a fixed-width resistor gives only l."""
    name = fields[0]
    nodes = [field for field in fields[1:] if "=" not in field]
    parameters = [field for field in fields[1:] if "=" in field]
    kind, terminals = passives.get(nodes[-1] if nodes else "", ("mos", TERMINALS["mos"]))
    if len(nodes) != len(terminals) + 1:
        spoken = ", ".join(SPOKEN[terminal] for terminal in terminals)
        raise LayoutError(f"{where}: {name} needs {spoken} and a model before its sizes, "
                          f"found {len(nodes)} fields: {' '.join(nodes)}")
    values = {}
    for parameter in parameters:
        key, _, value = parameter.partition("=")
        if not key or not value:
            raise LayoutError(f"{where}: {name} has a broken parameter {parameter!r}")
        values[key.lower()] = value
    needed = ("l",) if kind == "resistor" else ("w", "l")
    for key in needed:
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
    if kind != "mos" and units != 1:
        raise LayoutError(f"{where}: {name} has m={units}; draw each parallel {kind} as its own instance")
    device = name[1:] if name[0] in "xX" else name
    w = _number(values["w"], where) if "w" in values else 0.0
    return Instance(device, tuple(nodes[:-1]), nodes[-1], w, _number(values["l"], where), units, number, kind)


def read(path, cell, kit=kits.SKY130):
    """The subcircuit `cell` of a SPICE file, its ports and its transistors, capacitors and resistors in file order."""
    path = Path(path)
    passives = _passives(kit)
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
            instances.append(_instance(number, fields, where, passives))
        elif head.startswith("."):
            continue
        else:
            raise LayoutError(f"{where}: the layout draws only kit devices, as X lines, not {fields[0]!r}")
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
