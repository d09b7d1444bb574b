"""Rail-to-rail input stage sizer"""

import math
from dataclasses import dataclass, field

import numpy as np

from wingspan import gmid, kits
from wingspan.sizing import Sized, SizingError

WIRINGS = ("a", "b", "c")
CODES = (0, 8, 15)
# The R1 headroom check runs at the slow corner at the low supply and at sf and fs at that supply
HEADROOM_CORNERS = ("slow_1v62", "sf", "fs")
# Devices whose widths come in tenths of their reference, so that ratios are whole unit counts
RATIO_UNITS = 10
STEP = 0.01


@dataclass(frozen=True)
class Choice:
    """The designer's choices of the input stage, read from the block file."""
    kit: str = "sky130"
    wiring: str = "b"
    unit_ua: float = 1.2
    code: int = 8
    pair_l: float = 1.0
    pair_gm_id: float = 19.0
    tail_l: float = 4.0
    tail_gm_id: float = 14.0
    sense_l: float = 4.0
    sense_gm_id: float = 16.0
    clearance: float = 0.9
    floor: float = 0.03
    summing_margin: float = 0.2
    headroom: float = 0.05

    def tail(self, code=None):
        """The tail current in amperes at a code, by the converter's law I_U (code + 1/4)."""
        return self.unit_ua * 1e-6 * ((self.code if code is None else code) + 0.25)


@dataclass
class Sizing:
    choice: Choice
    devices: dict
    widths: dict = field(default_factory=dict)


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

    def __str__(self):
        return (f"stack N pair VGS {1000 * self.vgs_n:.0f} mV + P pair VSG {1000 * self.vsg_p:.0f} mV + tails' VDSAT "
                f"{1000 * self.vdsat_n:.0f} and {1000 * self.vdsat_p:.0f} mV + {1000 * self.margin:.0f} mV at {self.corner} "
                f"is {self.shortfall_mv:.1f} mV short of the {1000 * self.vdd:.0f} mV supply")


class HeadroomError(SizingError):
    def __init__(self, stack):
        super().__init__(f"headroom: {stack}")
        self.stack = stack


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
    if choice.wiring not in WIRINGS:
        raise SizingError(f"input_stage: wiring is one of {', '.join(WIRINGS)}, not {choice.wiring!r}")
    if not 0 < choice.clearance <= 1 or not 0 <= choice.floor < choice.clearance:
        raise SizingError("input_stage: clearance must lie in (0, 1] and floor in [0, clearance)")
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


def units_for(width, most=10.0):
    """Split a width into equal units of at most `most` um."""
    return max(1, math.ceil(width / most - 1e-9))


def sized(kit, name, key, width, l, units):
    device = kit.device(key)
    width = round(width / units, 3) * units
    if width / units < device.least_w:
        raise SizingError(f"input_stage.{name}: a unit of {width / units:.3g} um is under the least width {device.least_w} um")
    return Sized(name, device.name, device.polarity, width, l, units)


def ratio(kit, name, key, reference, count):
    """A device of `count` units of its reference's unit, the reference having RATIO_UNITS units."""
    unit = reference.w / reference.units
    return sized(kit, name, key, unit * count, reference.l, count)


def size(choice, tables=None):
    """Widths of every device of the input stage from the tables at tt and the mid code."""
    tables = tables or Tables(choice.kit)
    kit = tables.kit
    current = choice.tail()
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
    sense_n = width_for(nfet_lvt, current, choice.sense_l, choice.sense_gm_id)
    sense_p = width_for(pfet_lvt, current, choice.sense_l, choice.sense_gm_id)
    devices = {}

    def add(device):
        devices[device.name] = device
        return device

    n_units, p_units = units_for(pair_n), units_for(pair_p)
    for name in ("MN1", "MN2", "MRN1", "MRN2"):
        add(sized(kit, name, "nfet_lvt", pair_n, choice.pair_l, n_units))
    for name in ("MP1", "MP2", "MRP1", "MRP2"):
        add(sized(kit, name, "pfet_lvt", pair_p, choice.pair_l, p_units))
    reference_n = add(sized(kit, "MBT", "nfet", tail_n, choice.tail_l, RATIO_UNITS))
    for name in ("MTN", "MRTN", "MBTP"):
        add(ratio(kit, name, "nfet", reference_n, RATIO_UNITS))
    reference_p = add(sized(kit, "MBP", "pfet", tail_p, choice.tail_l, RATIO_UNITS))
    add(ratio(kit, "MRTP", "pfet", reference_p, RATIO_UNITS))
    add(sized(kit, "MFL", "pfet", reference_p.w * choice.floor, choice.tail_l, 1))
    sense_p_reference = add(sized(kit, "MSP", "pfet_lvt", sense_p, choice.sense_l, RATIO_UNITS))
    clear = round(choice.clearance * RATIO_UNITS)
    if abs(clear - choice.clearance * RATIO_UNITS) > 1e-9:
        raise SizingError(f"input_stage: clearance {choice.clearance} is not a whole number of tenths")
    add(ratio(kit, "MSPO", "pfet_lvt", sense_p_reference, clear))
    sense_n_reference = add(sized(kit, "MSN", "nfet_lvt", sense_n, choice.sense_l, RATIO_UNITS))
    add(ratio(kit, "MSNO", "nfet_lvt", sense_n_reference, RATIO_UNITS))
    if choice.wiring == "a":
        add(ratio(kit, "MTP", "pfet", reference_p, clear))
    else:
        output = add(sized(kit, "MOD", "pfet_lvt", sense_p, choice.sense_l, RATIO_UNITS))
        add(ratio(kit, "MOX", "pfet_lvt", output, RATIO_UNITS))
        add(ratio(kit, "MPD", "pfet", reference_p, RATIO_UNITS))
        add(ratio(kit, "MTP", "pfet", reference_p, RATIO_UNITS))
        if choice.wiring == "b":
            add(ratio(kit, "MSNX", "nfet_lvt", sense_n_reference, clear))
        else:
            add(ratio(kit, "MSNX", "nfet", reference_n, clear))
            add(ratio(kit, "MTPC", "pfet", reference_p, RATIO_UNITS))
            for name in ("MRP1", "MRP2", "MRTP"):
                devices.pop(name)
    return Sizing(choice, devices, {"pair_n": pair_n, "pair_p": pair_p})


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
    tail_p = _tail_gate(tables.get(corner, "pfet"), devices["MBP"], current)
    vdsat_n = float(tables.get(corner, "nfet").values(devices["MTN"].l, 0.5, 0.0, tail_n, ("vdsat",))["vdsat"])
    vdsat_p = float(tables.get(corner, "pfet").values(devices["MBP"].l, 0.5, 0.0, tail_p, ("vdsat",))["vdsat"])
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


def _scale(device, table):
    return device.w / table.width


def _tail_gate(table, device, current):
    """The gate voltage of a diode-connected device at a current."""
    grid = table.grids["VGS"][1:]
    drawn = table.values(device.l, np.clip(grid, table.grids["VDS"][0], table.grids["VDS"][-1]), 0.0, grid, ("id",))["id"]
    drawn = drawn * _scale(device, table)
    if current > drawn[-1]:
        raise SizingError(f"{table}: the diode {device.name} cannot carry {current * 1e6:.3g} uA")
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

def _clip(table, axis, values):
    grid = table.grids[axis]
    return np.clip(values, grid[0], grid[-1])


def _tail_current(table, device, gate, vds):
    """A tail's current at its gate voltage and drain-source voltages, linear in VDS under the grid's first point."""
    first = table.grids["VDS"][0]
    vds = np.asarray(vds, dtype=float)
    drawn = table.values(device.l, _clip(table, "VDS", vds), 0.0, gate, ("id",))["id"] * _scale(device, table)
    return np.where(vds < first, drawn * np.maximum(vds, 0.0) / first, drawn)


def _pair_with_tail(pair_table, pair, tail_table, tail, tail_gate, cm, vdd, summing, polarity):
    """Each pair device's current and gm where the pair carries what its tail gives, at every common mode.

    Work in magnitudes from the pair's own rail: for the P pair the common mode is measured down from VDD.
    """
    level = cm if polarity == "n" else vdd - cm
    low = np.zeros_like(level)
    high = np.maximum(level, 0.0)
    for _ in range(40):
        gate = (low + high) / 2
        source = level - gate
        drain = (vdd - summing) - source
        device = pair_table.values(pair.l, _clip(pair_table, "VDS", drain), _clip(pair_table, "VSB", source),
                                   _clip(pair_table, "VGS", gate), ("id",))["id"] * _scale(pair, pair_table)
        given = _tail_current(tail_table, tail, tail_gate, source)
        over = 2 * device > given
        high = np.where(over, gate, high)
        low = np.where(over, low, gate)
    gate = (low + high) / 2
    source = level - gate
    return _tail_current(tail_table, tail, tail_gate, source)


def _gm_at(table, device, current, level, vdd, summing):
    """gm of one pair device carrying `current` with its gate at `level` from its own rail."""
    low = np.zeros_like(level)
    high = np.maximum(level, 0.0)
    for _ in range(40):
        gate = (low + high) / 2
        source = level - gate
        drawn = table.values(device.l, _clip(table, "VDS", (vdd - summing) - source), _clip(table, "VSB", source),
                             _clip(table, "VGS", gate), ("id",))["id"] * _scale(device, table)
        over = drawn > current
        high = np.where(over, gate, high)
        low = np.where(over, low, gate)
    gate = (low + high) / 2
    source = level - gate
    found = table.values(device.l, _clip(table, "VDS", (vdd - summing) - source), _clip(table, "VSB", source),
                         _clip(table, "VGS", gate), ("gm",))["gm"] * _scale(device, table)
    return np.where(current > 0, found, 0.0)


def predict(sizing, tables, corner, code=None, step=STEP):
    """The stage's gm against the common mode from the tables: (cm, gm, gm of the N pair, gm of the P pair).

    Each pair takes what its tail can give at its source's voltage. The replicas take the same, and the P pair
    carries clearance times the P rail current less the selector's output, taken as the exact minimum of its
    inputs, so the prediction leaves out the selector's own error.
    """
    choice = sizing.choice
    devices = sizing.devices
    vdd = tables.kit.corner(corner).vdd
    cm = np.round(np.arange(0.0, vdd + step / 2, step), 6)
    current = choice.tail(code)
    nfet, pfet = tables.get(corner, "nfet"), tables.get(corner, "pfet")
    nfet_lvt, pfet_lvt = tables.get(corner, "nfet_lvt"), tables.get(corner, "pfet_lvt")
    gate_n = _tail_gate(nfet, devices["MBT"], current)
    gate_p = _tail_gate(pfet, devices["MBP"], current)
    summing = choice.summing_margin
    rail_n = _pair_with_tail(nfet_lvt, devices["MN1"], nfet, devices["MTN"], gate_n, cm, vdd, summing, "n")
    rail_p = _pair_with_tail(pfet_lvt, devices["MP1"], pfet, devices["MRTP" if "MRTP" in devices else "MTP"], gate_p, cm,
                             vdd, summing, "p")
    floor = choice.floor * current
    if choice.wiring == "a":
        p_tail = np.maximum(0.0, choice.clearance * current - np.minimum(choice.clearance * rail_n + floor, rail_p))
    elif choice.wiring == "b":
        p_tail = np.maximum(0.0, choice.clearance * rail_p - np.minimum(choice.clearance * rail_n + floor, rail_p))
    else:
        # The P tail copies itself into the selector, so it settles where P = clearance I - min(N side, P)
        n_side = choice.clearance * rail_n + floor
        p_tail = np.maximum(0.0, np.where(n_side < choice.clearance * current / 2, choice.clearance * current - n_side,
                                          choice.clearance * current / 2))
    gm_n = _gm_at(nfet_lvt, devices["MN1"], rail_n / 2, cm, vdd, summing)
    gm_p = _gm_at(pfet_lvt, devices["MP1"], p_tail / 2, vdd - cm, vdd, summing)
    return cm, gm_n + gm_p, gm_n, gm_p


def deviation(gm):
    """100 (max - min) / (max + min) of a gm curve."""
    gm = np.asarray(gm, dtype=float)
    if gm.size < 2 or not np.all(np.isfinite(gm)):
        raise SizingError("a gm curve needs two or more finite points")
    high, low = float(gm.max()), float(gm.min())
    if low <= 0:
        raise SizingError(f"the gm curve reaches {low:g} S, so the stage is dead there")
    return 100 * (high - low) / (high + low)
