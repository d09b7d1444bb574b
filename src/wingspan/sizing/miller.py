"""Miller two-stage sizer"""

import itertools
import math
import tomllib
from dataclasses import dataclass, field, replace
from functools import partial
from pathlib import Path

import numpy as np

from wingspan import gmid, kits
from wingspan.sizing import BudgetError, PartError, SizingError, UnsolvedError, passives, search
from wingspan.sizing.network import Network, crossing
from wingspan.sizing.search import ReachError

BLOCK = "miller"
DEVICES = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8")
# Role of each device: the pair, the PMOS load and second stage, the NMOS sinks
ROLES = {"M1": "pair", "M2": "pair", "M3": "load", "M4": "load", "M5": "sink", "M6": "load", "M7": "sink", "M8": "sink"}
# Candidates of the search: gm/ID in 1/V and L in um, each L on the table's grid
PAIR_GM_ID = (12.0, 16.0, 20.0)
LOAD_GM_ID = (8.0, 11.0, 14.0)
SINK_GM_ID = (8.0, 12.0)
PAIR_L = (0.5, 1.0, 2.0)
LOAD_L = (0.5, 1.0, 2.0)
SINK_L = (1.0, 2.0, 4.0)
CC_SHARES = (0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6)
# Zero placement: Rz = (1 + share CL / Cc) / gm6, from the zero at infinity to the zero on the second pole
ZERO_SHARES = (0.0, 0.5, 1.0)
FREQUENCIES = np.logspace(-1, 10, 11 * 40 + 1)
SEARCH_FREQUENCIES = np.logspace(0, 10, 10 * 12 + 1)
# The first point reads the DC gain
ESTIMATE_FREQUENCIES = np.concatenate([[1e-3], SEARCH_FREQUENCIES])
BOUNDS = {"gbw_pct": 5.0, "pm_deg": 3.0, "gain_db": 2.0, "gm_pct": 5.0, "gds_pct": 5.0, "slew_pct": 15.0, "swing_mv": 50.0}
SIZER_NAMES = {"miller": "Miller", "folded_cascode": "folded-cascode"}
CHOICES_KEPT = 6
# Screen each choice at two Cc shares with the zero on the second pole, because one share alone ranks some kits badly
SCREEN_CC_SHARES = (0.2, 0.4)
# Screen choices whose intrinsic gain at tt comes this close to the gain aim, because the network's gain differs a little
GAIN_SLACK_DB = 1.0
# Margins of the estimate from the curves past each goal: none first, then these where the full prediction refused
# every candidate, because the estimate was seen to miss the full prediction by 0.7% in GBW and by up to 1.4 dB in
# gain at the lowest supply. GBW is a ratio, PM in degrees and gain in dB
NO_MARGIN = {"gbw": 1.0, "pm": 0.0, "gain_db": 0.0}
ESTIMATE_MARGIN = {"gbw": 1.015, "pm": 1.0, "gain_db": 1.0}
# Choices kept and screened in each search for the best figure of a target out of reach
REACH_CHOICES = 3
REACH_SCREENED = 12
# Shortfalls that weigh the same when the nearest miss is picked: the default prediction bounds of GBW and PM and a
# decibel of gain
SHORTFALL_UNITS = {"gbw": 0.05, "pm": 3.0, "gain_db": 1.0}
# Predictions that the search for the least current may spend before it fails, checked between batches of choices.
# The SKY130 block file's sizing took 22.9 s for 21629 predictions, screening included, so this is about 30 s.
PREDICTION_BUDGET = 28000


@dataclass(frozen=True)
class Targets:
    kit: str
    vdd: float
    cl: float
    gbw: float
    pm: float
    gain_db: float
    cm: float = 0.5
    headroom: float = 0.05
    corners: tuple = ("tt",)
    bounds: dict = field(default_factory=lambda: dict(BOUNDS))
    pair: str = "nfet"
    load: str = "pfet"
    source: str = "command line"
    block: str = BLOCK
    # Drawn area that one capacitor or resistor may take, in um^2
    part_area: float = passives.PART_AREA


@dataclass(frozen=True)
class Choice:
    """gm/ID and L of each role, the search's discrete variables."""
    pair_gm_id: float
    pair_l: float
    load_gm_id: float
    load_l: float
    sink_gm_id: float
    sink_l: float


@dataclass
class Device:
    name: str
    key: str
    model: str
    l: float
    units: int
    width: float

    @property
    def w(self):
        return self.units * self.width


@dataclass
class Sizing:
    targets: Targets
    choice: Choice
    devices: dict
    ibias: float
    cc: float
    rz: float
    cc_part: passives.Part
    rz_part: passives.Part
    figures: dict = field(default_factory=dict)
    corners: dict = field(default_factory=dict)
    # The tables that sized it, so that a proof reads no table again
    tables: object = field(default=None, repr=False, compare=False)

    @property
    def current(self):
        """The quiescent current with the ideal bias: the bias diode, the tail and the second stage."""
        return self.ibias * (self.devices["M8"].units + self.devices["M5"].units + self.devices["M7"].units)


@dataclass(frozen=True)
class Stack:
    """The room of one stack at one corner against what it needs, in volts."""
    name: str
    corner: str
    room: float
    need: float

    @property
    def shortfall_mv(self):
        return 1000 * (self.need - self.room)

    def __str__(self):
        return (f"stack {self.name} at {self.corner} is {self.shortfall_mv:.0f} mV short "
                f"(room {1000 * self.room:.0f} mV, needs {1000 * self.need:.0f} mV)")


class HeadroomError(SizingError):
    def __init__(self, stack):
        super().__init__(f"headroom: {stack}")
        self.stack = stack


class Misses:
    """What bound the candidates of a search: the nearest miss of the full prediction, the nearest miss of the estimate
    and the part that the kit could not make when it could make no candidate's Cc or Rz."""

    def __init__(self):
        self.full = search.Nearest()
        self.estimate = search.Nearest()
        self.part = None
        self.note = None

    @property
    def verdict(self):
        return self.full.miss or self.estimate.miss

    def words(self, targets=None):
        found = search.nearest_words(self.full, self.estimate)
        if found:
            return found
        if self.part:
            return f"every candidate needed a part the kit cannot make, the last one {self.part}"
        if self.note:
            return self.note
        return "no candidate reached the full prediction"


# Targets

def load_targets(path, block=BLOCK):
    """The targets of one instance from its block file, which must name the block."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"no targets file {path}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None
    if data.get("block") != block:
        raise SizingError(f"{path}: block is {data.get('block')!r}, the {SIZER_NAMES[block]} sizer reads block = \"{block}\"")
    entry = data.get("targets", {})
    try:
        return make_targets(
            data.get("kit"), vdd=entry.get("vdd"), cl=_number(entry, "cl_pf", path) * 1e-12,
            gbw=_number(entry, "gbw_mhz", path) * 1e6, pm=_number(entry, "pm_deg", path),
            gain_db=_number(entry, "gain_db", path), cm=entry.get("cm", 0.5),
            headroom=entry.get("headroom_mv", 50) / 1000, corners=tuple(data.get("prove", {}).get("corners", ("tt",))),
            bounds=data.get("bounds"), pair=data.get("devices", {}).get("pair", "nfet"),
            load=data.get("devices", {}).get("load", "pfet"), source=str(path), block=block,
            part_area=_number(entry, "part_area_um2", path) if "part_area_um2" in entry else passives.PART_AREA)
    except TypeError as error:
        raise SizingError(f"{path}: {error}") from None


def _number(entry, key, path):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{path}: targets.{key} must be a positive number, not {value!r}")
    return float(value)


def make_targets(kit_name, vdd=None, cl=2e-12, gbw=10e6, pm=60.0, gain_db=60.0, cm=0.5, headroom=0.05, corners=("tt",),
                 bounds=None, pair="nfet", load="pfet", source="command line", block=BLOCK, part_area=passives.PART_AREA):
    kit = kits.kit(kit_name)
    vdd = kit.vdd if vdd is None else float(vdd)
    for name in corners:
        kit.corner(name)
    if "tt" not in corners:
        raise SizingError(f"{source}: the corners must hold tt, where the sizer designs")
    if abs(vdd - kit.vdd) > 1e-9:
        raise SizingError(f"{source}: vdd is {vdd:g} V, but the corners of {kit.name} are set at {kit.vdd:g} V")
    if not 0 < cm < 1:
        raise SizingError(f"{source}: cm is a fraction of vdd between 0 and 1, not {cm!r}")
    kit.device(pair), kit.device(load)
    if kit.device(pair).polarity != "n" or kit.device(load).polarity != "p":
        raise SizingError(f"{source}: the {SIZER_NAMES[block]} template takes an NMOS pair and PMOS loads")
    merged = dict(BOUNDS)
    for key, value in (bounds or {}).items():
        if key not in BOUNDS:
            raise SizingError(f"{source}: unknown bound {key!r}; the bounds are {', '.join(BOUNDS)}")
        if float(value) > BOUNDS[key]:
            raise SizingError(f"{source}: bound {key} = {value} is looser than {BOUNDS[key]}")
        merged[key] = float(value)
    return Targets(kit.name, vdd, float(cl), float(gbw), float(pm), float(gain_db), float(cm), float(headroom),
                   tuple(corners), merged, pair, load, source, block, float(part_area))


# Device points from the tables

class Tables:
    """The tables of each role's device at every corner that a sizing needs, loaded once; keys maps a role to a device.

    The Miller sizer's roles are the pair, the load and the sink.
    """

    def __init__(self, targets, root=None, keys=None):
        self.targets = targets
        self.kit = kits.kit(targets.kit)
        self.keys = keys or {"pair": targets.pair, "load": targets.load, "sink": targets.pair}
        self.root = root
        self.loaded = {}

    def table(self, corner, role):
        key = (self.kit.table_corner(corner), self.keys[role])
        if key not in self.loaded:
            self.loaded[key] = gmid.load(self.kit.name, corner, self.keys[role], root=self.root)
        return self.loaded[key]

    def vdd(self, corner):
        return self.kit.corner(corner).vdd


def point(table, length, vds, vsb, vgs):
    """Every quantity of one table-width device at one bias."""
    found = table.values(length, vds, vsb, vgs)
    found.update(vgs=float(vgs), vds=float(vds), vsb=float(vsb))
    return found


def gate_voltage(table, length, vds, vsb, current):
    """VGS at which one table-width device carries the given current."""
    grid = table.grids["VGS"]
    currents = table.curve("id", length, vds, vsb)
    if not currents[0] < current < currents[-1]:
        raise gmid.LookupRangeError(f"{table.header['device']} at {table.header['corner']}: {current:.3g} A is outside "
                                    f"the reach of {currents[0]:.3g} to {currents[-1]:.3g} A at L = {length:g} um")
    vgs = float(np.interp(np.log(current), np.log(np.maximum(currents, 1e-30)), grid))
    # Polish on the table's own cubic, because np.interp is straight between grid points
    for _ in range(2):
        now = table.values(length, vds, vsb, vgs, ("id", "gm"))
        vgs = float(np.clip(vgs + (current - now["id"]) / now["gm"], grid[0], grid[-1]))
    return vgs


def diode_voltage(table, length, vsb, current):
    """VGS of a diode-connected table-width device at the given current."""
    low = float(table.grids["VDS"][0])
    vgs = gate_voltage(table, length, 0.5 * table.grids["VDS"][-1], vsb, current)
    for _ in range(3):
        vgs = gate_voltage(table, length, max(vgs, low), vsb, current)
    return vgs


def _clip(table, axis, value):
    grid = table.grids[axis]
    return min(max(float(value), float(grid[0])), float(grid[-1]))


# Operating point

def operating_point(sizing, corner, tables):
    """Every device's bias and small-signal values at one corner, solved from the tables.

    The buffer holds OUT at the input common mode. The tail current splits so that M2 carries what M4
    mirrors at its own drain voltage, as the loop makes it.
    """
    targets = sizing.targets
    vdd = tables.vdd(corner)
    cm = targets.cm * vdd
    devices = sizing.devices
    pair, load, sink = (tables.table(corner, role) for role in ("pair", "load", "sink"))
    unit = lambda name: devices[name].units
    low_vds = lambda table: float(table.grids["VDS"][0])
    # bias diode and sinks
    vgs8 = diode_voltage(sink, devices["M8"].l, 0.0, sizing.ibias / unit("M8"))
    out_vds = max(cm, low_vds(sink))
    i7 = unit("M7") * point(sink, devices["M7"].l, out_vds, 0.0, vgs8)["id"]
    vsg6 = gate_voltage(load, devices["M6"].l, max(vdd - cm, low_vds(load)), 0.0, i7 / unit("M6"))
    # tail, pair and mirror
    tail = 0.3 * cm
    for _ in range(40):
        i5 = unit("M5") * point(sink, devices["M5"].l, max(tail, low_vds(sink)), 0.0, vgs8)["id"]
        share = 0.5
        for _ in range(3):
            i1 = share * i5
            vsg3 = diode_voltage(load, devices["M3"].l, 0.0, i1 / unit("M3"))
            ratio = (point(load, devices["M4"].l, max(vsg6, low_vds(load)), 0.0, vsg3)["id"] * unit("M4")
                     / (point(load, devices["M3"].l, vsg3, 0.0, vsg3)["id"] * unit("M3")))
            share = 1 / (1 + ratio)
        n1 = vdd - vsg3
        vds1 = max(n1 - tail, low_vds(pair))
        vgs1 = gate_voltage(pair, devices["M1"].l, vds1, max(tail, 0.0), i1 / unit("M1"))
        update = cm - vgs1
        if abs(update - tail) < 1e-6:
            tail = update
            break
        tail = 0.5 * (tail + update)
    else:
        raise UnsolvedError(f"the operating point at {corner} did not settle in 40 steps: the tail still moved by "
                            f"{1000 * abs(update - tail):.3f} mV")
    i2 = i5 - i1
    n2 = vdd - vsg6
    vgs2 = gate_voltage(pair, devices["M2"].l, max(n2 - tail, low_vds(pair)), max(tail, 0.0), i2 / unit("M2"))
    if tail < 0 or n1 - tail < 0 or n2 - tail < 0:
        raise HeadroomError(Stack("tail and pair", corner, min(tail, n1 - tail, n2 - tail), 0.0))
    biases = {
        "M1": (pair, vgs1, n1 - tail, tail), "M2": (pair, vgs2, n2 - tail, tail),
        "M3": (load, vsg3, vsg3, 0.0), "M4": (load, vsg3, vsg6, 0.0),
        "M5": (sink, vgs8, tail, 0.0), "M6": (load, vsg6, vdd - cm, 0.0),
        "M7": (sink, vgs8, cm, 0.0), "M8": (sink, vgs8, vgs8, 0.0),
    }
    found = {}
    for name, (table, vgs, vds, vsb) in biases.items():
        value = point(table, devices[name].l, max(vds, low_vds(table)), vsb, vgs)
        scaled = {key: value[key] * unit(name) for key in ("id", *SMALL_SIGNAL)}
        scaled.update({key: value[key] for key in ("vgs", "vds", "vsb", "vth", "vdsat")})
        scaled["vds"] = vds
        found[name] = scaled
    nodes = {"TAIL": tail, "N1": n1, "N2": n2, "OUT": cm, "IBIAS": vgs8}
    return found, nodes, {"i1": i1, "i2": i2, "i5": i5, "i7": i7}


# Small-signal figures

def network(sizing, values, parts):
    """The amplifier's small-signal network with INN driven and OUT loaded as in the unity-gain buffer."""
    net = Network(nodes=["INN", "N1", "N2", "NC", "OUT", "TAIL", "IBIAS"], grounded={"INP", "VDD", "VSS"})
    wiring = {"M1": ("N1", "INN", "TAIL", "VSS"), "M2": ("N2", "INP", "TAIL", "VSS"), "M3": ("N1", "N1", "VDD", "VDD"),
              "M4": ("N2", "N1", "VDD", "VDD"), "M5": ("TAIL", "IBIAS", "VSS", "VSS"), "M6": ("OUT", "N2", "VDD", "VDD"),
              "M7": ("OUT", "IBIAS", "VSS", "VSS"), "M8": ("IBIAS", "IBIAS", "VSS", "VSS")}
    for name, (drain, gate, source, bulk) in wiring.items():
        net.mos(drain, gate, source, bulk, values[name])
    net.resistor("N2", "NC", sizing.rz)
    net.capacitor("NC", "OUT", sizing.cc)
    net.capacitor("N2", "VSS", parts["rz_parasitic"] / 2)
    net.capacitor("NC", "VSS", parts["rz_parasitic"] / 2)
    net.capacitor("OUT", "VSS", sizing.targets.cl)
    # Load OUT with the gate of M1, which the loop ties to it
    net.capacitor("OUT", "VSS", values["M1"]["cgg"])
    return net


def loop_gain(sizing, values, parts, frequencies=FREQUENCIES):
    net = network(sizing, values, parts)
    return -net.voltage("OUT", "INN", frequencies)


def figures(sizing, values, parts):
    """DC gain, GBW and phase margin from the network, and the poles and zero of the two-stage formulas."""
    gain = loop_gain(sizing, values, parts)
    ugf, pm = crossing(FREQUENCIES, gain)
    dc = float(np.abs(loop_gain(sizing, values, parts, np.array([1e-6]))[0]))
    m = values
    node_n2 = m["M2"]["cdd"] + m["M4"]["cdd"] + m["M6"]["cgg"] - m["M6"]["cgd"] + parts["rz_parasitic"] / 2
    node_out = sizing.targets.cl + m["M6"]["cdd"] + m["M7"]["cdd"] + m["M1"]["cgg"]
    cc = sizing.cc
    gm6 = m["M6"]["gm"]
    second = gm6 * cc / (node_n2 * cc + node_n2 * node_out + cc * node_out) / (2 * math.pi)
    zero_denominator = cc * (1 / gm6 - sizing.rz)
    zero = (1 / zero_denominator / (2 * math.pi)) if abs(zero_denominator) > 0 else math.inf
    mirror = m["M3"]["gm"] / (m["M3"]["cgg"] + m["M4"]["cgg"] + m["M1"]["cdd"] + m["M3"]["cdd"]) / (2 * math.pi)
    return {"gain_db": 20 * math.log10(dc), "gbw": ugf, "pm": pm, "second_pole": second, "zero": zero,
            "mirror_pole": mirror, "gbw_hand": m["M1"]["gm"] / (2 * math.pi * cc)}


# Headroom

def stacks(targets, corner, vgs, vdsat, vdd):
    """The room and need of every stack from gate voltages and saturation voltages at one corner."""
    cm = targets.cm * vdd
    margin = targets.headroom
    tail = cm - vgs["M1"]
    n1 = vdd - vgs["M3"]
    n2 = vdd - vgs["M6"]
    return [
        Stack("tail M5 under the pair", corner, tail, vdsat["M5"] + margin),
        Stack("pair M1 under the mirror diode", corner, n1 - tail, vdsat["M1"] + margin),
        Stack("pair M2 under the mirror output", corner, n2 - tail, vdsat["M2"] + margin),
        Stack("mirror output M4", corner, vgs["M6"], vdsat["M4"] + margin),
        Stack("output sink M7", corner, cm, vdsat["M7"] + margin),
        Stack("output source M6", corner, vdd - cm, vdsat["M6"] + margin),
    ]


def check_headroom(found):
    """Raise for the stack with the largest shortfall, if any falls short."""
    short = [stack for stack in found if stack.room < stack.need]
    if short:
        raise HeadroomError(max(short, key=lambda stack: stack.shortfall_mv))


# Search

@dataclass
class Roles:
    """Per-ampere quantities of each device at its role's density at tt, and gate and saturation voltages and the
    per-ampere curves of each device at every corner."""
    density: dict
    per_ampere: dict
    vgs: dict
    vdsat: dict
    curves: dict = field(default_factory=dict)


SMALL_SIGNAL = ("gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cdg", "cds", "csg", "csd", "css")


def _per_ampere(value):
    return {key: value[key] / value["id"] for key in SMALL_SIGNAL}


def _curve(table, length, vds, vsb, diode=False):
    """Per-ampere small-signal values of one table-width unit against the log of its current, at one bias."""
    vgs = table.grids["VGS"]
    drain = np.clip(vgs if diode else np.full(len(vgs), vds), table.grids["VDS"][0], table.grids["VDS"][-1])
    values = table.values(length, drain, vsb, vgs, ("id", *SMALL_SIGNAL))
    current = values["id"]
    # Keep the rising part above leakage, so the current is a one-to-one axis
    keep = (current > 1e-10) & np.concatenate([[True], np.diff(current) > 0])
    return {"log_current": np.log(current[keep]), "values": np.stack([values[key][keep] / current[keep] for key in SMALL_SIGNAL])}


def _at_current(curve, current):
    """Per-ampere values of a unit carrying the given current, interpolated on the log of the current."""
    axis = curve["log_current"]
    position = np.log(current)
    if not axis[0] <= position <= axis[-1]:
        raise gmid.LookupRangeError(f"a unit current of {current:.3g} A is outside the table's reach")
    index = min(int(np.searchsorted(axis, position, side="right")) - 1, len(axis) - 2)
    fraction = (position - axis[index]) / (axis[index + 1] - axis[index])
    row = curve["values"][:, index] + fraction * (curve["values"][:, index + 1] - curve["values"][:, index])
    return dict(zip(SMALL_SIGNAL, row.tolist()))


class RoleCache:
    """Each role's values for each candidate gm/ID and L, worked out once."""

    def __init__(self, targets, tables, corners):
        self.targets = targets
        self.tables = tables
        self.corners = corners
        self.found = {}
        self.screened = None
        self.gains = {}

    def found_gain(self, choice):
        return self.gains[choice]

    def _cached(self, key, work):
        if key not in self.found:
            self.found[key] = work()
        return self.found[key]

    def load(self, gm_id, length):
        return self._cached(("load", gm_id, length), lambda: self._load(gm_id, length))

    def sink(self, gm_id, length):
        return self._cached(("sink", gm_id, length), lambda: self._sink(gm_id, length))

    def pair(self, gm_id, length, load):
        return self._cached(("pair", gm_id, length, load["key"]), lambda: self._pair(gm_id, length, load))

    def _load(self, gm_id, length):
        table = self.tables.table("tt", "load")
        vdd = self.tables.vdd("tt")
        cm = self.targets.cm * vdd
        vsg = float(table.lookup("VGS", L=length, VDS=0.4 * vdd, GM_ID=gm_id))
        for _ in range(3):
            vsg = float(table.lookup("VGS", L=length, VDS=_clip(table, "VDS", vsg), GM_ID=gm_id))
        density = float(table.lookup("ID", L=length, VDS=_clip(table, "VDS", vsg), VGS=vsg))
        vsg6 = gate_voltage(table, length, _clip(table, "VDS", vdd - cm), 0.0, density)
        found = {"key": ("load", gm_id, length), "density": density, "per_ampere": {
            "M3": _per_ampere(point(table, length, _clip(table, "VDS", vsg), 0.0, vsg)),
            "M4": _per_ampere(point(table, length, _clip(table, "VDS", vsg6), 0.0, vsg)),
            "M6": _per_ampere(point(table, length, _clip(table, "VDS", vdd - cm), 0.0, vsg6))},
            "curves": {}, "vsg3": {}, "vsg6": {}, "vdsat4": {}, "vdsat6": {}}
        for corner in self.corners:
            table = self.tables.table(corner, "load")
            vdd = self.tables.vdd(corner)
            cm = self.targets.cm * vdd
            vsg3 = diode_voltage(table, length, 0.0, density)
            vsg6 = gate_voltage(table, length, _clip(table, "VDS", vdd - cm), 0.0, density)
            found["vsg3"][corner], found["vsg6"][corner] = vsg3, vsg6
            found["vdsat4"][corner] = point(table, length, _clip(table, "VDS", vsg6), 0.0, vsg3)["vdsat"]
            found["vdsat6"][corner] = point(table, length, _clip(table, "VDS", vdd - cm), 0.0, vsg6)["vdsat"]
            found["curves"][corner] = {"M3": _curve(table, length, 0.0, 0.0, diode=True), "M4": _curve(table, length, vsg6, 0.0),
                                       "M6": _curve(table, length, vdd - cm, 0.0)}
        return found

    def _sink(self, gm_id, length):
        table = self.tables.table("tt", "sink")
        vdd = self.tables.vdd("tt")
        cm = self.targets.cm * vdd
        # Take the tail's VDS as a quarter of the supply here, because VDSAT hardly moves with VDS
        tail = 0.25 * vdd
        vgs = float(table.lookup("VGS", L=length, VDS=tail, GM_ID=gm_id))
        density = float(table.lookup("ID", L=length, VDS=tail, VGS=vgs))
        vgs8 = diode_voltage(table, length, 0.0, density)
        vgs7 = gate_voltage(table, length, _clip(table, "VDS", cm), 0.0, density)
        found = {"key": ("sink", gm_id, length), "density": density, "per_ampere": {
            "M5": _per_ampere(point(table, length, tail, 0.0, vgs)),
            "M7": _per_ampere(point(table, length, _clip(table, "VDS", cm), 0.0, vgs7)),
            "M8": _per_ampere(point(table, length, _clip(table, "VDS", vgs8), 0.0, vgs8))},
            "curves": {}, "vdsat5": {}, "vdsat7": {}}
        for corner in self.corners:
            table = self.tables.table(corner, "sink")
            vdd = self.tables.vdd(corner)
            cm = self.targets.cm * vdd
            tail = 0.25 * vdd
            found["vdsat5"][corner] = point(table, length, tail, 0.0, gate_voltage(table, length, tail, 0.0, density))["vdsat"]
            vgs7 = gate_voltage(table, length, _clip(table, "VDS", cm), 0.0, density)
            found["vdsat7"][corner] = point(table, length, _clip(table, "VDS", cm), 0.0, vgs7)["vdsat"]
            found["curves"][corner] = {"M5": _curve(table, length, tail, 0.0), "M7": _curve(table, length, cm, 0.0),
                                       "M8": _curve(table, length, 0.0, 0.0, diode=True)}
        return found

    def _pair(self, gm_id, length, load):
        table = self.tables.table("tt", "pair")
        vdd = self.tables.vdd("tt")
        cm = self.targets.cm * vdd
        n1 = vdd - load["vsg3"].get("tt", next(iter(load["vsg3"].values())))
        tail = 0.3 * cm
        for _ in range(30):
            vgs = float(table.lookup("VGS", L=length, VDS=_clip(table, "VDS", n1 - tail), VSB=_clip(table, "VSB", tail),
                                     GM_ID=gm_id))
            tail, previous = 0.5 * (tail + cm - vgs), tail
            if abs(tail - previous) < 1e-5:
                break
        vds, vsb = _clip(table, "VDS", n1 - tail), _clip(table, "VSB", tail)
        start = tail / cm
        density = float(table.lookup("ID", L=length, VDS=vds, VSB=vsb, VGS=vgs))
        found = {"density": density, "per_ampere": {"M1": _per_ampere(point(table, length, vds, vsb, vgs))},
                 "curves": {}, "vgs1": {}, "tail": {}, "vdsat1": {}}
        for corner in self.corners:
            table = self.tables.table(corner, "pair")
            vdd = self.tables.vdd(corner)
            cm = self.targets.cm * vdd
            n1 = vdd - load["vsg3"][corner]
            tail = start * cm
            for _ in range(30):
                vds, vsb = _clip(table, "VDS", n1 - tail), _clip(table, "VSB", tail)
                vgs = gate_voltage(table, length, vds, vsb, density)
                # Step by the residual over 1.2, because VGS rises with the tail by the body effect
                step = (cm - vgs - tail) / 1.2
                tail += step
                if abs(step) < 1e-4:
                    break
            found["vgs1"][corner], found["tail"][corner] = vgs, tail
            found["vdsat1"][corner] = point(table, length, vds, vsb, vgs)["vdsat"]
            found["curves"][corner] = {"M1": _curve(table, length, vds, vsb)}
        return found


def role_values(choice, targets, cache):
    """The Roles of one choice at the cache's corners, from the cached values of its pair, load and sink."""
    load = cache.load(choice.load_gm_id, choice.load_l)
    sink = cache.sink(choice.sink_gm_id, choice.sink_l)
    pair = cache.pair(choice.pair_gm_id, choice.pair_l, load)
    per_ampere = {**load["per_ampere"], **sink["per_ampere"], **pair["per_ampere"]}
    per_ampere["M2"] = per_ampere["M1"]
    vgs, vdsat = {}, {}
    for corner in cache.corners:
        vgs[corner] = {"M1": pair["vgs1"][corner], "M3": load["vsg3"][corner], "M6": load["vsg6"][corner]}
        vdsat[corner] = {"M1": pair["vdsat1"][corner], "M2": pair["vdsat1"][corner], "M4": load["vdsat4"][corner],
                         "M5": sink["vdsat5"][corner], "M6": load["vdsat6"][corner], "M7": sink["vdsat7"][corner]}
    curves = {}
    for corner in cache.corners:
        curves[corner] = {**load["curves"][corner], **sink["curves"][corner], **pair["curves"][corner]}
        curves[corner]["M2"] = curves[corner]["M1"]
    return Roles({"pair": pair["density"], "load": load["density"], "sink": sink["density"]}, per_ampere, vgs, vdsat, curves)


def intrinsic_gain_db(roles):
    """DC gain from per-ampere values: gm1 / (gds2 + gds4) times gm6 / (gds6 + gds7)."""
    first = roles.per_ampere["M1"]["gm"] / (roles.per_ampere["M2"]["gds"] + roles.per_ampere["M4"]["gds"])
    second = roles.per_ampere["M6"]["gm"] / (roles.per_ampere["M6"]["gds"] + roles.per_ampere["M7"]["gds"])
    return 20 * math.log10(first * second)


def units_for(roles, i1, i7):
    """Whole units of table width for a first-stage current i1 and a wanted second-stage current i7.

    The sinks share one unit current, the bias current, so the tail takes an even count of units and the
    second stage a whole number of them. M6 takes the count that carries its current at M3's density,
    which keeps N2 at N1 and the systematic offset small. Returns (units, bias current, second-stage current).
    """
    n5 = _round_even(2 * i1 / roles.density["sink"])
    ibias = 2 * i1 / n5
    n7 = _units(i7 / ibias)
    n1 = _units(i1 / roles.density["pair"])
    n3 = _units(i1 / roles.density["load"])
    n6 = _units(n3 * n7 * ibias / i1)
    units = {"M1": n1, "M2": n1, "M3": n3, "M4": n3, "M5": n5, "M6": n6, "M7": n7, "M8": 1}
    return units, ibias, n7 * ibias


def _values(curves, units, i1, ibias, i7):
    """Small-signal values of every device from one corner's per-ampere curves at its own unit current."""
    currents = {"M1": i1, "M2": i1, "M3": i1, "M4": i1, "M5": 2 * i1, "M6": i7, "M7": i7, "M8": ibias}
    found = {}
    for name in DEVICES:
        per_ampere = _at_current(curves[name], currents[name] / units[name])
        found[name] = {key: value * currents[name] for key, value in per_ampere.items()}
    return found


@dataclass(frozen=True)
class _Shape:
    targets: Targets
    cc: float
    rz: float


def _round_even(value):
    return max(2, 2 * int(round(value / 2)))


def _units(value):
    return max(1, int(round(value)))


class Parts:
    """The kit's capacitor and resistor bodies at every corner, and the parts that a Cc and an Rz need at tt."""

    def __init__(self, kit, corners, area=passives.PART_AREA):
        self.kit = kit
        self.area = area
        self.at = {corner: passives.characterise(kit.name, corner) for corner in dict.fromkeys(["tt", *corners])}
        self.capacitors = {}

    def capacitor(self, cc):
        """The part of Cc, drawn at tt; Cc takes few values in a search, so each is chosen once."""
        if cc not in self.capacitors:
            try:
                self.capacitors[cc] = passives.choose(self.kit, self.at["tt"], "capacitor", cc, "Cc", self.area)
            except PartError as error:
                self.capacitors[cc] = error
        found = self.capacitors[cc]
        if isinstance(found, PartError):
            raise found
        return found

    def resistor(self, rz):
        """The part of Rz, drawn at tt."""
        return passives.choose(self.kit, self.at["tt"], "resistor", rz, "Rz", self.area)


@dataclass
class Candidate:
    """One point of the search: a choice, Cc, the zero's place and the currents, every device in whole units."""
    choice: Choice
    roles: Roles
    cc: float
    zero_share: float
    i1: float
    i7: float
    units: dict
    ibias: float
    rz: float

    @property
    def current(self):
        return self.ibias + 2 * self.i1 + self.i7


def candidate(targets, choice, roles, cc, zero_share, i1, i7):
    """The candidate of a first-stage current i1 and a wanted second-stage current i7; Rz sets the zero from gm6 at tt."""
    units, ibias, i7 = units_for(roles, i1, i7)
    gm6 = _at_current(roles.curves["tt"]["M6"], i7 / units["M6"])["gm"] * i7
    rz = (1 + zero_share * targets.cl / cc) / gm6
    return Candidate(choice, roles, cc, zero_share, i1, i7, units, ibias, rz)


def estimate(targets, parts, candidate, corner):
    """GBW, PM and DC gain of a candidate at one corner from that corner's per-ampere curves."""
    capacitor, resistor = parts.capacitor(candidate.cc), parts.resistor(candidate.rz)
    at = parts.at[corner]
    values = _values(candidate.roles.curves[corner], candidate.units, candidate.i1, candidate.ibias, candidate.i7)
    shape = _Shape(targets, capacitor.value(at), resistor.value(at))
    gain = loop_gain(shape, values, {"rz_parasitic": resistor.parasitic(at)}, ESTIMATE_FREQUENCIES)
    ugf, pm = crossing(ESTIMATE_FREQUENCIES[1:], gain[1:])
    return {"gbw": ugf, "pm": pm, "gain_db": 20 * math.log10(abs(gain[0]))}


def aims(targets):
    """Each target plus its prediction bound, which every corner must meet."""
    bounds = targets.bounds
    units = SHORTFALL_UNITS
    return [search.Target("gbw", targets.gbw * (1 + bounds["gbw_pct"] / 100), "GBW", "MHz", 1e6, True, units["gbw"]),
            search.Target("pm", targets.pm + bounds["pm_deg"], "PM", "deg", shortfall_unit=units["pm"]),
            search.Target("gain_db", targets.gain_db + bounds["gain_db"], "gain", "dB", shortfall_unit=units["gain_db"])]


@dataclass
class Context:
    """What the searches of one set of goals share: the targets, the tables, the parts and the fast search on the curves."""
    targets: Targets
    tables: Tables
    parts: Parts
    cache: "RoleCache"
    goals: list
    margin: dict = field(default_factory=lambda: dict(NO_MARGIN))
    fast: search.Search = None
    gbw_corner: str = "tt"
    start: dict = field(default_factory=dict)
    nearest: search.Nearest = field(default_factory=search.Nearest)

    def __post_init__(self):
        margins = [replace(goal, least=goal.least * self.margin[goal.figure] if goal.figure == "gbw"
                           else goal.least + self.margin[goal.figure]) for goal in self.goals]
        self.fast = search.Search(list(self.targets.corners), partial(estimate, self.targets, self.parts), margins,
                                  lambda found: found.current, nearest=self.nearest)

    @property
    def gbw_aim(self):
        return self.fast.targets[0].least


def least_current(context, choice, roles, cc, zero_share):
    """The least-current candidate of one choice, Cc and zero place that meets every aim at every corner, or None.

    For each second-stage current the first-stage current is tuned to the GBW aim at the corner that last bound the
    GBW, and the candidate is then judged at every corner. The second-stage current is bisected on the phase margin.
    """
    targets, fast = context.targets, context.fast
    key = (choice, cc)
    first = context.gbw_aim * 2 * math.pi * cc / roles.per_ampere["M1"]["gm"]

    def at_gbw(i7):
        # Start from the last first-stage current that passed, because the bisection moves i7 only a little
        i1 = context.start.get(key, first)
        for _ in range(3):
            # tune i1 at the corner that bound the GBW last
            for _ in range(6):
                trial = candidate(targets, choice, roles, cc, zero_share, i1, i7)
                found = fast.figures_or_drop(trial, context.gbw_corner)
                if found is None:
                    return None, True
                known = {context.gbw_corner: found}
                ugf = found["gbw"]
                if ugf is None:
                    return None, False
                if 1.0 <= ugf / context.gbw_aim < 1.004:
                    break
                i1 *= 1.002 * context.gbw_aim / ugf
            verdict = fast.judge(trial, known)
            if verdict.meets:
                context.start[key] = i1
                return trial, False
            if verdict.dropped:
                return None, True
            if [goal.figure for goal in verdict.missed] != ["gbw"]:
                return None, False
            context.gbw_corner = verdict.corner
        return None, False

    # Keep the second pole's gm6 / CL at or above the GBW, because below it only a large Rz holds the margin
    low = context.gbw_aim * 2 * math.pi * targets.cl / roles.per_ampere["M6"]["gm"]
    try:
        # step the top down while its Rz cannot be made
        for high in (30 * low, 10 * low, 3 * low):
            best, dropped = at_gbw(high)
            if not dropped:
                break
        if best is None:
            return None
        while high / low > 1.03:
            middle = math.sqrt(low * high)
            found, _ = at_gbw(middle)
            if found is not None:
                high, best = middle, found
            else:
                low = middle
    except gmid.LookupRangeError:
        return None
    return best


def size(targets, tables_root=None, progress=print, budget=None):
    """Size the amplifier for the targets at every corner of the set: devices, bias, Cc and Rz with their predictions.

    The Cc and Rz grid is searched on the cheapest CHOICES_KEPT screened choices, first with no estimate margin and
    then with one, and then on the next CHOICES_KEPT, down the whole screened list. A target out of reach raises
    ReachError with the best figure reached with the other targets held. A search that spends its budget of
    predictions first raises BudgetError.
    """
    tables = Tables(targets, tables_root)
    parts = Parts(tables.kit, targets.corners, targets.part_area)
    cache = RoleCache(targets, tables, list(targets.corners))
    goals = aims(targets)
    choices = screen_choices(targets, tables, cache, goals, progress)
    budget = PREDICTION_BUDGET if budget is None else budget
    spent = 0
    screened = {}
    nearest = Misses()
    batch = 0
    while True:
        for margin in (NO_MARGIN, ESTIMATE_MARGIN):
            if spent >= budget:
                raise BudgetError(f"the Miller search spent its budget of {budget} predictions on the Cc and Rz grid of "
                                  f"{batch * CHOICES_KEPT} choices before it met every aim or ruled them out; "
                                  f"{nearest.words(targets)}")
            sizing, cost = _search(targets, tables, parts, cache, goals, choices, progress, margin=margin,
                                   batch=batch, screened=screened, nearest=nearest)
            spent += cost
            if sizing is not None:
                progress(f"size: {spent} predictions in the search for the least current")
                return sizing
        batch += 1
        if all(batch * CHOICES_KEPT >= len(entry.entries) for entry in screened.values()):
            break
    progress(f"size: no choice meets every aim at every corner after {spent} predictions; {nearest.words(targets)}")
    raise out_of_reach(targets, tables, parts, cache, goals, choices, progress, nearest)


def screen_choices(targets, tables, cache, goals, progress):
    """The choices whose stacks fit at every corner and whose intrinsic gain at tt meets the gain aim, cheapest first."""
    passing = []
    worst_stack = None
    best_gain = None
    gain_aim = goals[2].least
    for choice in itertools.starmap(Choice, itertools.product(PAIR_GM_ID, PAIR_L, LOAD_GM_ID, LOAD_L, SINK_GM_ID, SINK_L)):
        try:
            roles = role_values(choice, targets, cache)
        except gmid.LookupRangeError:
            continue
        found = [stack for corner in cache.corners for stack in
                 stacks(targets, corner, roles.vgs[corner], roles.vdsat[corner], tables.vdd(corner))]
        short = [stack for stack in found if stack.room < stack.need]
        if short:
            candidate_stack = max(short, key=lambda stack: stack.shortfall_mv)
            if worst_stack is None or candidate_stack.shortfall_mv < worst_stack.shortfall_mv:
                worst_stack = candidate_stack
            continue
        gain = intrinsic_gain_db(roles)
        best_gain = gain if best_gain is None else max(best_gain, gain)
        # rank by the current that GBW and the second pole would need at this choice
        estimate_current = (2 * goals[0].least * 2 * math.pi * 0.3 * targets.cl / roles.per_ampere["M1"]["gm"]
                            + 2.5 * goals[0].least * 2 * math.pi * targets.cl / roles.per_ampere["M6"]["gm"])
        passing.append((estimate_current, gain, choice, roles))
    if not passing:
        raise HeadroomError(worst_stack)
    passing.sort(key=lambda entry: entry[0])
    progress(f"size: {len(passing)} candidate choices keep headroom at every corner of the set, the best intrinsic gain "
             f"at tt is {best_gain:.1f} dB")
    return passing


@dataclass
class Screened:
    """One estimate margin's fast search and its screened choices, (least current, choice, roles) cheapest first."""
    context: Context
    entries: list


def screen(targets, tables, parts, cache, goals, choices, progress, margin, nearest=None):
    """Screen each choice near the gain aim at two Cc shares with the estimate aiming past each goal by margin.

    nearest, a Misses, takes the estimate's misses and a note when no choice comes near the gain aim.
    """
    context = Context(targets, tables, parts, cache, goals, dict(margin),
                      nearest=nearest.estimate if nearest is not None else search.Nearest())
    progress(f"size: estimating with a margin of {100 * (margin['gbw'] - 1):g}% in GBW, {margin['pm']:g} deg in PM and "
             f"{margin['gain_db']:g} dB in gain past each goal")
    gain_aim = goals[2].least
    # Drop a choice far under the gain aim, because its gain hardly moves with current
    hopeful = [entry for entry in choices if entry[1] >= gain_aim - GAIN_SLACK_DB]
    if not hopeful and nearest is not None:
        best = max(entry[1] for entry in choices)
        nearest.note = (f"no choice comes within {GAIN_SLACK_DB:g} dB of the gain aim of {gain_aim:.4g} dB at tt: the "
                        f"best intrinsic gain is {best:.4g} dB, {gain_aim - best:.3g} dB short")
    entries = []
    for _, _, choice, roles in hopeful:
        found = [least_current(context, choice, roles, share * targets.cl, 1.0) for share in SCREEN_CC_SHARES]
        found = [entry for entry in found if entry is not None]
        if found:
            entries.append((min(entry.current for entry in found), choice, roles))
    entries.sort(key=lambda entry: entry[0])
    progress(f"size: {len(hopeful)} choices reach within {GAIN_SLACK_DB:g} dB of the gain aim at tt, {len(entries)} of "
             f"them meet every aim at every corner at Cc = {' or '.join(f'{share:g}' for share in SCREEN_CC_SHARES)} CL; "
             f"{context.fast.summary()}")
    return Screened(context, entries)


def _search(targets, tables, parts, cache, goals, choices, progress, kept=CHOICES_KEPT, margin=ESTIMATE_MARGIN,
            batch=0, screened=None, nearest=None):
    """The least-current sizing of one batch of screened choices that meets the goals at every corner, or None, and
    the predictions that the call spent.

    choices are (estimated current, intrinsic gain at tt, choice, roles). Each is screened at two Cc shares once a
    margin (screened keeps them across calls), and Cc and Rz are searched on the batch-th `kept` of those that pass,
    cheapest first. The estimate aims past each goal by margin. nearest collects the full prediction's misses.
    """
    screened = {} if screened is None else screened
    key = tuple(sorted(margin.items()))
    spent = 0
    if key not in screened:
        screened[key] = screen(targets, tables, parts, cache, goals, choices, progress, margin, nearest)
        spent += screened[key].context.fast.predictions
    context, entries = screened[key].context, screened[key].entries
    chosen = entries[batch * kept:(batch + 1) * kept]
    fast = context.fast
    if not chosen:
        # Name the part when the kit could make no candidate's Cc or Rz, because no lower aim changes that
        if nearest is not None and not entries and fast.predictions and fast.dropped == fast.predictions:
            nearest.part = fast.dropped_reason
        return None, spent
    before, dropped = fast.predictions, fast.dropped
    progress(f"size: searching Cc and Rz on choices {batch * kept + 1} to {batch * kept + len(chosen)} of {len(entries)} "
             f"for GBW {goals[0].least / 1e6:.3g} MHz, PM {goals[1].least:.1f} deg and gain {goals[2].least:.1f} dB at "
             f"every corner")
    found = []
    for _, choice, roles in chosen:
        for share in CC_SHARES:
            for zero_share in ZERO_SHARES:
                best = least_current(context, choice, roles, share * targets.cl, zero_share)
                if best is not None:
                    found.append(best)
    spent += fast.predictions - before
    progress(f"size: {len(found)} least-current candidates of a choice, Cc and zero; {fast.summary()}")
    if nearest is not None and not found and fast.predictions > before and fast.dropped - dropped == fast.predictions - before:
        nearest.part = fast.dropped_reason
    if not found:
        return None, spent
    # Judge the quantised sizings with the full prediction, because the curves hold each device at its corner's bias only
    full = search.Search(list(targets.corners), partial(_full_prediction, tables, parts), goals, lambda sizing: sizing.current,
                         nearest=nearest.full if nearest is not None else search.Nearest())
    sizings = []
    for entry in found:
        try:
            sizings.append(_quantise(targets, tables.kit, parts, entry))
        except PartError:
            continue
    winner = full.least(sizings)
    spent += full.predictions
    progress(f"size: full prediction: {full.summary()}")
    if winner is None:
        return None, spent
    sizing = winner.candidate
    sizing.tables = tables
    sizing.corners = {corner: winner.figures[corner] for corner in targets.corners}
    sizing.figures = sizing.corners["tt"]
    worst_gbw = search.worst(sizing.corners, goals[0])
    worst_pm = search.worst(sizing.corners, goals[1])
    progress(f"size: chose {sizing.choice}, Cc {sizing.cc * 1e12:.3g} pF, Rz {sizing.rz / 1e3:.3g} kohm, Iq "
             f"{winner.current * 1e6:.3g} uA: least GBW {worst_gbw[1] / 1e6:.3g} MHz at {worst_gbw[0]}, least PM "
             f"{worst_pm[1]:.1f} deg at {worst_pm[0]}")
    return sizing, spent


def _full_prediction(tables, parts, sizing, corner):
    """predict() for the search; an operating point that the tables cannot solve misses every aim."""
    try:
        return predict(sizing, corner, tables, parts)
    except (gmid.LookupRangeError, HeadroomError, UnsolvedError):
        return {"gbw": None, "pm": None, "gain_db": None}


def out_of_reach(targets, tables, parts, cache, goals, choices, progress, nearest=None):
    """The ReachError of the target out of reach, with the best figure reached with the other targets held.

    The message names what bound the nearest candidate of the search: the aim, the corner and the shortfall, or the
    part that no body makes. A lower GBW aim raises the phase margin, so the GBW is the figure given up. The gain is
    given up instead when no choice reaches it at tt, or when no GBW down to 1/256 of the aim is met. Each back-off
    stops as soon as a step finds that every candidate needed a part the kit cannot make, because a lower aim does not
    move the parts that Cc and Rz need.
    """
    nearest = nearest or Misses()
    bound = nearest.words(targets)
    if nearest.verdict is None and nearest.part:
        return ReachError(f"cannot meet the targets at every corner of the set: {bound}")
    held = {goal.figure: goal for goal in goals}
    cheapest = choices
    highest = sorted(choices, key=lambda entry: -entry[1])[:REACH_SCREENED]

    def run(figure, order):
        def searched(least):
            changed = [replace(goal, least=least) if goal.figure == figure else goal for goal in goals]
            progress(f"size: out of reach, trying {held[figure].show(least)}")
            step = Misses()
            sizing, _ = _search(targets, tables, parts, cache, changed, order, lambda line: None, REACH_CHOICES,
                                nearest=step)
            if sizing is None and step.verdict is None and step.part:
                raise search.Unmoved(step.part)
            return None if sizing is None else search.Winner(sizing, sizing.current, sizing.corners)
        return searched

    gbw, _, gain = goals
    found = None
    best_gain = highest[0][1]
    try:
        if best_gain >= gain.least - GAIN_SLACK_DB:
            figure = gbw
            found = search.reach(run("gbw", cheapest), gbw, [gbw.least / 2 ** step for step in range(1, 9)])
        if found is None:
            figure = gain
            top = min(gain.least, best_gain)
            found = search.reach(run("gain_db", highest), gain, [top - step for step in (1, 2, 4, 8, 16, 32)])
    except search.Unmoved as stop:
        progress(f"size: out of reach, stopped backing off {figure.name}, because every candidate needed a part the kit "
                 f"cannot make")
        return ReachError(f"cannot meet the targets at every corner of the set: {bound}; backing off "
                          f"{figure.name} does not help, because {stop}")
    others = [goal for goal in goals if goal is not figure]
    words = " and ".join(_target_words(targets, goal.figure) for goal in others)
    wanted = _target_words(targets, figure.figure)
    if found is None:
        return ReachError(f"cannot meet {wanted} at every corner of the set: {bound}; no {figure.name} with {words} at "
                          f"CL {targets.cl * 1e12:g} pF was found")
    value, corner, winner = found
    return ReachError(f"cannot meet {wanted} at every corner of the set, which with its prediction bound asks for "
                      f"{figure.show(figure.least)} predicted: {bound}; the best {figure.name} with {words} at CL "
                      f"{targets.cl * 1e12:g} pF is {figure.show(value).split(' ', 1)[1]}, at {corner}",
                      best=winner.candidate, value=value)


def _target_words(targets, figure):
    return {"gbw": f"GBW {targets.gbw / 1e6:g} MHz", "pm": f"PM {targets.pm:g} deg", "gain_db": f"gain {targets.gain_db:g} dB"}[figure]


def search_corners(targets, kit):
    """tt and the corners that bound the headroom: the fast hot end and the slow low-supply end."""
    corners = [name for name in targets.corners if name in ("ff_hot",) or kit.corner(name).vdd < kit.vdd]
    return ["tt"] + [name for name in corners if name != "tt"]


def _quantise(targets, kit, parts, found):
    """The sizing of a candidate: devices in whole units of table width, the bias current, and the drawn Cc and Rz."""
    choice = found.choice
    unit_width = kit.device(targets.pair).table_w
    lengths = {"pair": choice.pair_l, "load": choice.load_l, "sink": choice.sink_l}
    keys = {"pair": targets.pair, "load": targets.load, "sink": targets.pair}
    devices = {name: Device(name, keys[ROLES[name]], kit.device(keys[ROLES[name]]).name, lengths[ROLES[name]],
                            found.units[name], unit_width) for name in DEVICES}
    capacitor, resistor = parts.capacitor(found.cc), parts.resistor(found.rz)
    at = parts.at["tt"]
    return Sizing(targets, choice, devices, found.ibias, capacitor.value(at), resistor.value(at), capacitor, resistor)


def predict(sizing, corner, tables, parts=None):
    """Every predicted figure of a sizing at one corner."""
    parts_c = parts.at[corner] if parts is not None else passives.characterise(sizing.targets.kit, corner)
    at_corner = replace(sizing, cc=sizing.cc_part.value(parts_c), rz=sizing.rz_part.value(parts_c))
    values, nodes, currents = operating_point(at_corner, corner, tables)
    found = figures(at_corner, values, {"rz_parasitic": sizing.rz_part.parasitic(parts_c)})
    found.update({
        "iq": sizing.ibias + currents["i5"] + currents["i7"],
        "slew": min(currents["i5"] / at_corner.cc, currents["i7"] / (at_corner.cc + sizing.targets.cl)),
        "slew_rise": currents["i5"] / at_corner.cc,
        "slew_fall": min(currents["i5"] / at_corner.cc, currents["i7"] / (at_corner.cc + sizing.targets.cl)),
        # Give each swing as the distance of the output's reach from its rail
        "swing_low": values["M7"]["vdsat"], "swing_high": values["M6"]["vdsat"],
        "cc": at_corner.cc, "rz": at_corner.rz, "devices": values, "nodes": nodes,
    })
    return found


def output_reach(sizing, corner, tables, predicted, drop_db=None):
    """Distances of the output's reach from VSS and VDD, where the DC gain falls drop_db under its peak.

    The output devices M6 and M7 keep the second stage's current while OUT moves; the first stage stays as it is.
    """
    from wingspan.sizing import reach

    drop_db = reach.DROP_DB if drop_db is None else drop_db
    values = predicted["devices"]
    vdd = tables.vdd(corner)
    load, sink = tables.table(corner, "load"), tables.table(corner, "sink")
    devices = sizing.devices
    first = values["M1"]["gm"] / (values["M2"]["gds"] + values["M4"]["gds"])

    def gain_db(level):
        source = reach.device_at(load, devices["M6"].l, devices["M6"].units, vdd - level, 0.0, values["M6"]["id"])
        sink_device = reach.device_at(sink, devices["M7"].l, devices["M7"].units, level, 0.0, values["M7"]["id"])
        return 20 * math.log10(first * source["gm"] / (source["gds"] + sink_device["gds"]))

    return reach.reach(gain_db, vdd, predicted["nodes"]["OUT"], drop_db)


def predict_corners(sizing, tables):
    parts = Parts(tables.kit, sizing.targets.corners, sizing.targets.part_area)
    return {corner: predict(sizing, corner, tables, parts) for corner in sizing.targets.corners}


# Netlist

def compensation_lines(sizing):
    kit = kits.kit(sizing.targets.kit)
    return [*sizing.rz_part.lines(kit, "RZ", "N2", "NC", "VSS"), *sizing.cc_part.lines(kit, "CC", "NC", "OUT", "VSS")]


def device_text(sizing, name):
    kit = kits.kit(sizing.targets.kit)
    device = sizing.devices[name]
    unit = kit.length_unit
    text = f"{device.model} w={device.width:g}{unit} l={device.l:g}{unit}"
    return text + (f" m={device.units}" if device.units > 1 else "")
