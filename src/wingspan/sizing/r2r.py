"""Rail-to-rail input stage sizer"""

import math
from dataclasses import dataclass, field

import numpy as np

from wingspan import gmid, kits
from wingspan.sizing import Sized, SizingError

CODES = (0, 8, 15)
# The R1 headroom check runs at the slow corner at the low supply and at sf and fs at that supply
HEADROOM_CORNERS = ("slow_1v62", "sf", "fs")
# The leakage check runs where the low-threshold devices leak most, at the least tail current
LEAKAGE_CORNER = "ff_hot"
LEAKAGE_CODE = 0
LEAKAGE_LIMIT = 0.05
# Devices whose widths come in tenths of their reference, so that ratios are whole unit counts
RATIO_UNITS = 10
STEP = 0.01
SENSE_DEVICES = {"sense_n_device": ("pfet", "pfet_lvt"), "sense_p_device": ("nfet", "nfet_lvt"),
                 "copy_device": ("pfet", "pfet_lvt")}


@dataclass(frozen=True)
class Choice:
    """The designer's choices of the input stage, read from the block file."""
    kit: str = "sky130"
    unit_ua: float = 1.2
    code: int = 8
    pair_l: float = 1.0
    pair_gm_id: float = 19.0
    tail_l: float = 4.0
    tail_gm_id: float = 14.0
    sense_l: float = 4.0
    sense_gm_id: float = 16.0
    sense_fraction: float = 0.2
    sense_n_device: str = "pfet"
    sense_p_device: str = "nfet_lvt"
    copy_device: str = "pfet"
    clearance: float = 0.9
    floor: float = 0.03
    summing_margin: float = 0.2
    headroom: float = 0.05

    def tail(self, code=None):
        """The tail current in amperes at a code, by the converter's law I_U (code + 1/4)."""
        return self.unit_ua * 1e-6 * ((self.code if code is None else code) + 0.25)

    def tenths(self, name):
        """A ratio choice as a whole number of tenths."""
        value = getattr(self, name)
        count = round(value * RATIO_UNITS)
        if abs(count - value * RATIO_UNITS) > 1e-9 or count < 1:
            raise SizingError(f"input_stage: {name} {value} is not a whole number of tenths")
        return count


@dataclass
class Sizing:
    choice: Choice
    devices: dict
    widths: dict = field(default_factory=dict)
    # The checks' findings, kept by size() so that a report need not run them again
    stacks: list = field(default_factory=list)
    leaks: list = field(default_factory=list)


@dataclass(frozen=True)
class Stack:
    """The room of the two pairs with their tails at one corner against what they need, in volts."""
    corner: str
    vgs_n: float
    vsg_p: float
    vdsat_n: float
    vdsat_p: float
    vdd: float
    margin: float

    @property
    def need(self):
        return self.vgs_n + self.vsg_p + self.vdsat_n + self.vdsat_p + self.margin

    @property
    def shortfall_mv(self):
        return 1000 * (self.need - self.vdd)

    def parts(self):
        return (f"stack N pair VGS {1000 * self.vgs_n:.0f} mV + P pair VSG {1000 * self.vsg_p:.0f} mV + tails' VDSAT "
                f"{1000 * self.vdsat_n:.0f} and {1000 * self.vdsat_p:.0f} mV + {1000 * self.margin:.0f} mV")

    def __str__(self):
        return f"{self.parts()} at {self.corner} is {self.shortfall_mv:.1f} mV short of the {1000 * self.vdd:.0f} mV supply"


@dataclass(frozen=True)
class Leak:
    """One mirror output's channel current with its gate at its source and its drain at the supply."""
    name: str
    leak: float
    current: float

    @property
    def ratio(self):
        return self.leak / self.current

    def __str__(self):
        return (f"{self.name} leaks {self.leak * 1e9:.3g} nA at {LEAKAGE_CORNER} with VGS = 0 and full VDS, "
                f"{100 * self.ratio:.2f}% of its {self.current * 1e9:.3g} nA at code {LEAKAGE_CODE}")


class HeadroomError(SizingError):
    def __init__(self, stack):
        super().__init__(f"headroom: {stack}")
        self.stack = stack


class LeakageError(SizingError):
    def __init__(self, leak):
        super().__init__(f"leakage: {leak}, over the {100 * LEAKAGE_LIMIT:g}% limit")
        self.leak = leak


def load_choice(block):
    """The input stage's choices from a parsed blocks/r2r_opamp.toml."""
    if "input_stage" not in block:
        raise SizingError(f"the sizing file has no cell 'input_stage'; it has {', '.join(sorted(block))}")
    entry = dict(block["input_stage"])
    known = set(Choice.__dataclass_fields__)
    unknown = sorted(set(entry) - known)
    if unknown:
        raise SizingError(f"input_stage: unknown keys {', '.join(unknown)}")
    choice = Choice(**entry)
    if not 0 < choice.clearance <= 1 or not 0 <= choice.floor < choice.clearance:
        raise SizingError("input_stage: clearance must lie in (0, 1] and floor in [0, clearance)")
    if not 0 < choice.sense_fraction <= 1:
        raise SizingError("input_stage: sense_fraction must lie in (0, 1]")
    for name, allowed in SENSE_DEVICES.items():
        if getattr(choice, name) not in allowed:
            raise SizingError(f"input_stage: {name} is one of {', '.join(allowed)}, not {getattr(choice, name)!r}")
    return choice


class Tables:
    """The four SKY130 device tables at each corner, loaded once."""

    def __init__(self, kit_name="sky130", root=None):
        self.kit = kits.kit(kit_name)
        self.root = root
        self.loaded = {}

    def get(self, corner, device):
        key = (self.kit.table_corner(corner), device)
        if key not in self.loaded:
            self.loaded[key] = gmid.load(self.kit.name, corner, device, self.root)
        return self.loaded[key]


# Sizing

def width_for(table, current, l, gm_id, vds=0.5, vsb=0.0):
    """The width in um that carries a current at a gm/ID."""
    density = table.lookup("ID_W", L=l, VDS=vds, VSB=vsb, GM_ID=gm_id)
    return current / density


def units_for(width, most=10.0, multiple=1):
    """Split a width into equal units of at most `most` um, a whole multiple of `multiple` of them."""
    units = max(1, math.ceil(width / most - 1e-9))
    return multiple * math.ceil(units / multiple)


def sized(kit, name, key, width, l, units):
    device = kit.device(key)
    width = round(width / units, 3) * units
    if width / units < device.least_w:
        raise SizingError(f"input_stage.{name}: a unit of {width / units:.3g} um is under the least width {device.least_w} um")
    return Sized(name, device.name, device.polarity, width, l, units)


def ratio(kit, name, key, reference, count):
    """A device of `count` units of its reference's unit."""
    unit = reference.w / reference.units
    return sized(kit, name, key, unit * count, reference.l, count)


def size(choice, tables=None, check=True):
    """Widths of every device of the input stage from the tables at tt and the mid code.

    The pairs and their tails carry the tail current. The replicas, the sense mirrors, the selector and the copies
    of its output run at sense_fraction of it, and the P tail copies the diode at X back up to the tail's scale.
    With check set, the sizing must pass the headroom check of finding R1 and the leakage check of finding V2.
    """
    tables = tables or Tables(choice.kit)
    kit = tables.kit
    current = choice.tail()
    scaled = choice.sense_fraction * current
    share = choice.tenths("sense_fraction")
    clear = choice.tenths("clearance")
    # Split each pair into units that the replica's fraction divides
    multiple = RATIO_UNITS // math.gcd(RATIO_UNITS, share)
    nfet_lvt, pfet_lvt = tables.get("tt", "nfet_lvt"), tables.get("tt", "pfet_lvt")
    nfet, pfet = tables.get("tt", "nfet"), tables.get("tt", "pfet")
    # pairs: N at its gm/ID, P wide enough for equal gm at the current it carries at the low rail
    pair_n = width_for(nfet_lvt, current / 2, choice.pair_l, choice.pair_gm_id)
    gm_n = choice.pair_gm_id * current / 2
    p_current = (choice.clearance - choice.floor) * current / 2
    try:
        pair_p = width_for(pfet_lvt, p_current, choice.pair_l, gm_n / p_current)
    except gmid.LookupRangeError as error:
        raise SizingError(f"input_stage: the P pair cannot match the N pair's gm of {gm_n * 1e6:.1f} uS at "
                          f"{p_current * 1e6:.2f} uS: {error}") from None
    tail_n = width_for(nfet, current, choice.tail_l, choice.tail_gm_id)
    tail_p = width_for(pfet, current, choice.tail_l, choice.tail_gm_id)

    def sense_width(key):
        return width_for(tables.get("tt", key), scaled, choice.sense_l, choice.sense_gm_id)

    devices = {}

    def add(device):
        devices[device.name] = device
        return device

    n_units, p_units = units_for(pair_n, multiple=multiple), units_for(pair_p, multiple=multiple)
    for name in ("MN1", "MN2"):
        pair = add(sized(kit, name, "nfet_lvt", pair_n, choice.pair_l, n_units))
    for name in ("MRN1", "MRN2"):
        add(ratio(kit, name, "nfet_lvt", pair, n_units * share // RATIO_UNITS))
    for name in ("MP1", "MP2"):
        pair = add(sized(kit, name, "pfet_lvt", pair_p, choice.pair_l, p_units))
    for name in ("MRP1", "MRP2"):
        add(ratio(kit, name, "pfet_lvt", pair, p_units * share // RATIO_UNITS))
    # tails and their copies at the fraction
    reference_n = add(sized(kit, "MBT", "nfet", tail_n, choice.tail_l, RATIO_UNITS))
    add(ratio(kit, "MTN", "nfet", reference_n, RATIO_UNITS))
    for name in ("MRTN", "MBTP"):
        add(ratio(kit, name, "nfet", reference_n, share))
    reference_p = add(sized(kit, "MTP", "pfet", tail_p, choice.tail_l, RATIO_UNITS))
    for name in ("MBP", "MRTP", "MPD"):
        add(ratio(kit, name, "pfet", reference_p, share))
    add(sized(kit, "MFL", "pfet", devices["MBP"].w * choice.floor, choice.tail_l, 1))
    # sense mirrors and the copy of the selector's output
    sense_p_reference = add(sized(kit, "MSP", choice.sense_n_device, sense_width(choice.sense_n_device), choice.sense_l,
                                  RATIO_UNITS))
    add(ratio(kit, "MSPO", choice.sense_n_device, sense_p_reference, clear))
    sense_n_reference = add(sized(kit, "MSN", choice.sense_p_device, sense_width(choice.sense_p_device), choice.sense_l,
                                  RATIO_UNITS))
    add(ratio(kit, "MSNO", choice.sense_p_device, sense_n_reference, RATIO_UNITS))
    add(ratio(kit, "MSNX", choice.sense_p_device, sense_n_reference, clear))
    output = add(sized(kit, "MOD", choice.copy_device, sense_width(choice.copy_device), choice.sense_l, RATIO_UNITS))
    add(ratio(kit, "MOX", choice.copy_device, output, RATIO_UNITS))
    result = Sizing(choice, devices, {"pair_n": pair_n, "pair_p": pair_p})
    if check:
        result.stacks = check_headroom(result, tables)
        result.leaks = check_leakage(result, tables)
    return result


# Headroom (design review, finding R1)

def stack(corner, vgs_n, vsg_p, vdsat_n, vdsat_p, vdd, margin):
    return Stack(corner, vgs_n, vsg_p, vdsat_n, vdsat_p, vdd, margin)


def check_stack(found):
    if found.need > found.vdd:
        raise HeadroomError(found)
    return found


def corner_stack(sizing, tables, corner, code=None):
    """The N pair's VGS, the P pair's VSG and both tails' VDSAT at one corner, each pair carrying its whole tail.

    Each pair's VSB is its tail's VDSAT, because that is where its source sits at the common mode where both
    pairs must conduct.
    """
    choice = sizing.choice
    vdd = tables.kit.vdd_low
    current = choice.tail(code)
    devices = sizing.devices
    tail_n = _tail_gate(tables.get(corner, "nfet"), devices["MBT"], current)
    tail_p = _tail_gate(tables.get(corner, "pfet"), devices["MTP"], current)
    vdsat_n = float(tables.get(corner, "nfet").values(devices["MTN"].l, 0.5, 0.0, tail_n, ("vdsat",))["vdsat"])
    vdsat_p = float(tables.get(corner, "pfet").values(devices["MTP"].l, 0.5, 0.0, tail_p, ("vdsat",))["vdsat"])
    vgs_n = _gate_for(tables.get(corner, "nfet_lvt"), devices["MN1"], current / 2, vds=0.5, vsb=vdsat_n)
    p_current = (choice.clearance - choice.floor) * current / 2
    vsg_p = _gate_for(tables.get(corner, "pfet_lvt"), devices["MP1"], p_current, vds=0.5, vsb=vdsat_p)
    return stack(corner, vgs_n, vsg_p, vdsat_n, vdsat_p, vdd, choice.headroom)


def check_headroom(sizing, tables, corners=HEADROOM_CORNERS, code=None):
    """Raise for the corner with the largest shortfall, or return every corner's stack."""
    found = [corner_stack(sizing, tables, corner, code) for corner in corners]
    short = [entry for entry in found if entry.need > entry.vdd]
    if short:
        raise HeadroomError(max(short, key=lambda entry: entry.shortfall_mv))
    return found


# Leakage of the mirror outputs (design review, finding V2)

def mirror_outputs(choice, code=LEAKAGE_CODE):
    """Each mirror output of the stage with the current it carries at a code when its input is whole."""
    current = choice.tail(code)
    scaled = choice.sense_fraction * current
    return {"MTN": current, "MRTN": scaled, "MBTP": scaled, "MRTP": scaled, "MFL": choice.floor * scaled,
            "MSPO": choice.clearance * scaled, "MSNO": scaled, "MSNX": choice.clearance * scaled,
            "MOX": choice.clearance * scaled, "MTP": (choice.clearance - choice.floor) * current}


def leak_of(sizing, tables, name, corner=LEAKAGE_CORNER):
    """A device's channel current with VGS = 0, VSB = 0 and the corner's supply across it."""
    device = sizing.devices[name]
    table = tables.get(corner, tables.kit.device_key(device.model))
    vdd = tables.kit.corner(corner).vdd
    return float(table.values(device.l, vdd, 0.0, 0.0, ("id",))["id"]) * _scale(device, table)


def leaks(sizing, tables, corner=LEAKAGE_CORNER):
    return [Leak(name, leak_of(sizing, tables, name, corner), current)
            for name, current in mirror_outputs(sizing.choice).items()]


def check_leaks(found, limit=LEAKAGE_LIMIT):
    """Raise for the output with the largest leak against its current, or return them all."""
    over = [entry for entry in found if entry.ratio >= limit]
    if over:
        raise LeakageError(max(over, key=lambda entry: entry.ratio))
    return found


def check_leakage(sizing, tables, corner=LEAKAGE_CORNER):
    return check_leaks(leaks(sizing, tables, corner))


def _scale(device, table):
    return device.w / table.width


def _tail_gate(table, device, current):
    """The gate voltage of a diode-connected device at a current."""
    grid = table.grids["VGS"]
    # Take the diode only where its VDS, equal to its VGS, lies on the table's VDS grid
    grid = grid[(grid >= table.grids["VDS"][0]) & (grid <= table.grids["VDS"][-1])]
    drawn = table.values(device.l, grid, 0.0, grid, ("id",))["id"] * _scale(device, table)
    if current > drawn[-1]:
        raise SizingError(f"{table}: the diode {device.name} cannot carry {current * 1e6:.3g} uA")
    if current < drawn[0]:
        raise gmid.LookupRangeError(f"{table.header['device']} at {table.header['corner']}: the diode {device.name} "
                                    f"carries {current * 1e9:.3g} nA under VGS = {grid[0]:g} V, the table's least VDS")
    return float(np.interp(np.log(current), np.log(np.maximum(drawn, 1e-30)), grid))


def _gate_for(table, device, current, vds, vsb):
    """The gate voltage at which a device carries a current, by bisection on the table."""
    low, high = 0.0, float(table.grids["VGS"][-1])
    for _ in range(40):
        middle = (low + high) / 2
        drawn = float(table.values(device.l, vds, vsb, middle, ("id",))["id"]) * _scale(device, table)
        low, high = (middle, high) if drawn < current else (low, middle)
    return (low + high) / 2


# gm against the common mode
#
# Every lookup stays on the tables' grids and raises outside them. Two edges are not grid edges. A tail whose
# VDS falls under the grid's first point carries a current straight between the origin, where a device carries
# none, and that point. A pair whose gate would need less than VGS = 0 to match its tail is off, and it carries
# at most its current at VGS = 0.

def _bounds(table, level, vdd, summing):
    """The gate range of a pair device at each level that keeps its VGS, VSB and VDS on the table's grids."""
    grids = table.grids
    top = vdd - summing
    low = np.maximum.reduce([np.zeros_like(level), level - grids["VSB"][-1], level - (top - grids["VDS"][0])])
    high = np.minimum.reduce([level, np.full_like(level, grids["VGS"][-1]), level - (top - grids["VDS"][-1])])
    if np.any(low > high):
        index = int(np.argmax(low > high))
        raise gmid.LookupRangeError(f"{table.header['device']} at {table.header['corner']}: no gate voltage at "
                                    f"{level[index]:.3f} V from its rail keeps VSB and VDS on the table's grids")
    return low, high


def _outside(table, device, level, gate, vdd, summing):
    """Raise for the first level whose gate sits on a VSB or VDS edge of the grid rather than inside it."""
    source = level - gate
    vds = (vdd - summing) - source
    grids = table.grids
    for axis, values, edge in (("VSB", source, grids["VSB"][-1]), ("VDS", vds, grids["VDS"][0])):
        hit = np.abs(values - edge) < 1e-6
        if np.any(hit):
            index = int(np.argmax(hit))
            raise gmid.LookupRangeError(f"{table.header['device']} at {table.header['corner']}: {device.name} at "
                                        f"{level[index]:.3f} V from its rail needs {axis} past {edge:g} V, the edge "
                                        f"of the table's grid of {grids[axis][0]:g} to {grids[axis][-1]:g} V")


def _drawn(table, device, level, gate, vdd, summing, quantity="id"):
    source = level - gate
    return table.values(device.l, (vdd - summing) - source, source, gate, (quantity,))[quantity] * _scale(device, table)


def _tail_current(table, device, gate, vds):
    """A tail's current at its gate voltage and drain-source voltages, straight to the origin under the grid."""
    first = table.grids["VDS"][0]
    vds = np.asarray(vds, dtype=float)
    drawn = table.values(device.l, np.maximum(vds, first), 0.0, gate, ("id",))["id"] * _scale(device, table)
    return np.where(vds < first, drawn * np.maximum(vds, 0.0) / first, drawn)


def _pair_with_tail(pair_table, pair, tail_table, tail, tail_gate, cm, vdd, summing, polarity):
    """The current that a pair takes from its tail at every common mode.

    Work in magnitudes from the pair's own rail: for the P pair the common mode is measured down from VDD.
    """
    level = cm if polarity == "n" else vdd - cm
    low, high = _bounds(pair_table, level, vdd, summing)
    start = low.copy()
    for _ in range(40):
        gate = (low + high) / 2
        over = 2 * _drawn(pair_table, pair, level, gate, vdd, summing) > _tail_current(tail_table, tail, tail_gate,
                                                                                      level - gate)
        high = np.where(over, gate, high)
        low = np.where(over, low, gate)
    gate = (low + high) / 2
    # A solution on the VSB or VDS edge lies past it
    pinned = np.abs(gate - start) < 1e-9
    _outside(pair_table, pair, level[pinned & (start > 0)], gate[pinned & (start > 0)], vdd, summing)
    given = _tail_current(tail_table, tail, tail_gate, level - gate)
    off = np.minimum(given, 2 * _drawn(pair_table, pair, level, gate, vdd, summing))
    return np.where(pinned, off, given)


def _gm_at(table, device, current, level, vdd, summing):
    """gm of one pair device carrying `current` with its gate at `level` from its own rail."""
    low, high = _bounds(table, level, vdd, summing)
    start = low.copy()
    for _ in range(40):
        gate = (low + high) / 2
        over = _drawn(table, device, level, gate, vdd, summing) > current
        high = np.where(over, gate, high)
        low = np.where(over, low, gate)
    gate = (low + high) / 2
    pinned = np.abs(gate - start) < 1e-9
    _outside(table, device, level[pinned & (start > 0) & (current > 0)], gate[pinned & (start > 0) & (current > 0)],
             vdd, summing)
    values = table.values(device.l, (vdd - summing) - (level - gate), level - gate, gate, ("id", "gm"))
    # An off device keeps the gm/ID it has at VGS = 0
    return np.where(current > 0, values["gm"] / values["id"] * current, 0.0)


@dataclass(frozen=True)
class Operating:
    """The stage's branch currents at each common mode, in amperes, as the tables predict them."""
    cm: np.ndarray
    rail_n: np.ndarray
    rail_p: np.ndarray
    in1: np.ndarray
    in2: np.ndarray
    out: np.ndarray
    p_tail: np.ndarray


def operating(sizing, tables, corner, code=None, cm=None, step=STEP):
    """Each pair's rail current, the selector's inputs and output, and the P tail at each common mode.

    The replicas take the fraction of what each pair could take. The P pair carries the clearance times the P rail
    current less the selector's output, taken as the exact minimum of its inputs, so the prediction leaves out the
    selector's own error.
    """
    choice = sizing.choice
    devices = sizing.devices
    vdd = tables.kit.corner(corner).vdd
    cm = np.round(np.arange(0.0, vdd + step / 2, step), 6) if cm is None else np.atleast_1d(np.asarray(cm, dtype=float))
    current = choice.tail(code)
    nfet, pfet = tables.get(corner, "nfet"), tables.get(corner, "pfet")
    nfet_lvt, pfet_lvt = tables.get(corner, "nfet_lvt"), tables.get(corner, "pfet_lvt")
    gate_n = _tail_gate(nfet, devices["MBT"], current)
    gate_p = _tail_gate(pfet, devices["MTP"], current)
    summing = choice.summing_margin
    rail_n = _pair_with_tail(nfet_lvt, devices["MN1"], nfet, devices["MTN"], gate_n, cm, vdd, summing, "n")
    rail_p = _pair_with_tail(pfet_lvt, devices["MP1"], pfet, devices["MTP"], gate_p, cm, vdd, summing, "p")
    fraction = choice.sense_fraction
    in1 = fraction * (choice.clearance * rail_n + choice.floor * current)
    in2 = fraction * rail_p
    out = np.minimum(in1, in2)
    p_tail = np.maximum(0.0, choice.clearance * in2 - out) / fraction
    return Operating(cm, rail_n, rail_p, in1, in2, out, p_tail)


def predict(sizing, tables, corner, code=None, step=STEP):
    """The stage's gm against the common mode from the tables: (cm, gm, gm of the N pair, gm of the P pair)."""
    found = operating(sizing, tables, corner, code, step=step)
    vdd = tables.kit.corner(corner).vdd
    summing = sizing.choice.summing_margin
    gm_n = _gm_at(tables.get(corner, "nfet_lvt"), sizing.devices["MN1"], found.rail_n / 2, found.cm, vdd, summing)
    gm_p = _gm_at(tables.get(corner, "pfet_lvt"), sizing.devices["MP1"], found.p_tail / 2, vdd - found.cm, vdd, summing)
    return found.cm, gm_n + gm_p, gm_n, gm_p


def deviation(gm):
    """100 (max - min) / (max + min) of a gm curve."""
    gm = np.asarray(gm, dtype=float)
    if gm.size < 2 or not np.all(np.isfinite(gm)):
        raise SizingError("a gm curve needs two or more finite points")
    high, low = float(gm.max()), float(gm.min())
    if low <= 0:
        raise SizingError(f"the gm curve reaches {low:g} S, so the stage is dead there")
    return 100 * (high - low) / (high + low)


# Supply current

# The selector's bias inputs per ampere of its full-scale input, as the converter feeds them
SELECTOR_BIAS = 0.2
# The selector's start-up comparator draws its tail MST from VDD, a copy of IBN through MPB at the ratio of their
# W/L in blocks/r2r_opamp.toml
STARTUP_TAIL = (0.42 / 8) / (1 / 4)


def supply(sizing, tables, corner, code=None, fraction_of_vdd=0.5):
    """The stage's supply current in amperes at one common mode, its bias inputs included.

    It counts ITAIL, IBN and IBC and every branch from VDD: the bias diode MBP, the N replica's sense diode and
    its copy into IN1 with the floor, the P replica, the selector's mirror M5 and M6 (each the part of IN2 that
    OUT does not take), its bias diode MPB and its start-up comparator's tail MST, the copies of OUT, the diode at X
    and the P tail. The N pair's
    current comes from the summing stage and is not counted.
    """
    choice = sizing.choice
    vdd = tables.kit.corner(corner).vdd
    found = operating(sizing, tables, corner, code, cm=fraction_of_vdd * vdd)
    current = choice.tail(code)
    fraction = choice.sense_fraction
    bias = current + 2 * SELECTOR_BIAS * fraction * current
    replicas = fraction * current + fraction * found.rail_n + found.in1 + fraction * found.rail_p
    selector = 2 * (found.in2 - found.out) + (1 + STARTUP_TAIL) * SELECTOR_BIAS * fraction * current
    copies = 2 * found.out + fraction * found.p_tail + found.p_tail
    return float((bias + replicas + selector + copies)[0])


def summary(sizing, tables):
    """Lines that state the sizing's headroom, leakage and supply current, for the netlist command to print."""
    lines = []
    for found in sizing.stacks or check_headroom(sizing, tables):
        lines.append(f"input_stage headroom at {found.corner}: {found.parts()} leaves {-found.shortfall_mv:.1f} mV "
                     f"of the {1000 * found.vdd:.0f} mV supply")
    worst = max(sizing.leaks or check_leakage(sizing, tables), key=lambda entry: entry.ratio)
    lines.append(f"input_stage leakage: the worst mirror output is {worst}")
    lines.append(f"input_stage supply at tt, code {sizing.choice.code}, half the supply: "
                 f"{supply(sizing, tables, 'tt') * 1e6:.2f} uA predicted")
    return lines
