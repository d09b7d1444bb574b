"""Folded-cascode OTA sizer"""

import itertools
import math
from collections import Counter
from dataclasses import dataclass, field, replace
from functools import partial

import numpy as np

from wingspan import gmid, kits
from wingspan.sizing import SizingError, UnsolvedError, miller, reach, search
from wingspan.sizing.miller import (SMALL_SIGNAL, Device, HeadroomError, Stack, Targets, _at_current, _curve,
                                    device_text, diode_voltage, gate_voltage, load_targets as _load_targets, point)
from wingspan.sizing.network import Network, crossing
from wingspan.sizing.search import ReachError

BLOCK = "folded_cascode"
MAIN = ("M0", "M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10")
BIAS = ("MB1", "MB2", "MB3", "MB4", "MB5", "MB6", "MB7", "MB8", "MB9")
DEVICES = MAIN + BIAS
# Role of each device. The stacks' bottom devices copy the device under the cascode, so they take its length
ROLES = {"M0": "sink", "M1": "pair", "M2": "pair", "M3": "source", "M4": "source", "M5": "pcascode", "M6": "pcascode",
         "M7": "ncascode", "M8": "ncascode", "M9": "mirror", "M10": "mirror", "MB1": "sink", "MB2": "sink", "MB3": "source",
         "MB4": "sink", "MB5": "pstack", "MB6": "pcascode", "MB7": "source", "MB8": "ncascode", "MB9": "nstack"}
# Drain, gate, source and bulk of each device, as the template wires it
WIRING = {"M0": ("TAIL", "IBIAS", "VSS", "VSS"), "M1": ("X1", "INP", "TAIL", "VSS"), "M2": ("X2", "INN", "TAIL", "VSS"),
          "M3": ("X1", "VBP", "VDD", "VDD"), "M4": ("X2", "VBP", "VDD", "VDD"), "M5": ("Y1", "VBPC", "X1", "VDD"),
          "M6": ("OUT", "VBPC", "X2", "VDD"), "M7": ("Y1", "VBNC", "Z1", "VSS"), "M8": ("OUT", "VBNC", "Z2", "VSS"),
          "M9": ("Z1", "Y1", "VSS", "VSS"), "M10": ("Z2", "Y1", "VSS", "VSS"), "MB1": ("IBIAS", "IBIAS", "VSS", "VSS"),
          "MB2": ("VBP", "IBIAS", "VSS", "VSS"), "MB3": ("VBP", "VBP", "VDD", "VDD"), "MB4": ("VBPC", "IBIAS", "VSS", "VSS"),
          "MB5": ("PSTACK", "VBPC", "VDD", "VDD"), "MB6": ("VBPC", "VBPC", "PSTACK", "VDD"),
          "MB7": ("VBNC", "VBP", "VDD", "VDD"), "MB8": ("VBNC", "VBNC", "NSTACK", "VSS"),
          "MB9": ("NSTACK", "VBNC", "VSS", "VSS")}
# Candidates of the search: gm/ID in 1/V and L in um
PAIR_GM_ID = (16.0, 20.0)
PAIR_L = (0.3, 0.5, 0.75, 1.0)
SOURCE_GM_ID = (8.0, 11.0)
SOURCE_L = (1.0, 2.0, 4.0)
CASCODE_GM_ID = (12.0, 16.0, 20.0)
# The PMOS cascodes load the folding nodes, so they stay short; the NMOS cascodes sit over the mirror's low node
CASCODE_L = (0.3, 0.5, 1.0)
NCASCODE_L = (0.5, 1.0, 2.0)
MIRROR_GM_ID = (8.0, 11.0)
MIRROR_L = (1.0, 2.0, 4.0)
SINK_GM_ID = (12.0,)
SINK_L = (2.0,)
# Folding-source current over the tail current. At 1 the slew is the same both ways; above 1 neither cascode cuts
# off when one side takes the whole tail, at the cost of gain and current
FOLDS = (1.0, 1.25)
# Room that each stack's bottom device gives the source or mirror under a cascode, over its VDSAT, at tt
ROOMS = (0.06, 0.08, 0.1)
# Room that a cascode gate leaves the device below it at ff_hot, over its VDSAT
CASCODE_MARGIN = 0.05
CASCODE_CHECK_CORNER = "ff_hot"
FREQUENCIES = np.logspace(-1, 10, 11 * 40 + 1)
SEARCH_FREQUENCIES = np.logspace(0, 10, 10 * 12 + 1)
# Window of the estimate around each goal: the GBW ratio and the PM and gain differences it passes
ESTIMATE_WINDOW = {"gbw": 1.0, "pm": 0.0, "gain_db": -1.5}
# Candidates that the full prediction judges first, eight cheapest and eight of highest estimated gain; it then
# judges the rest in rising current
FULL_CHECKED = 16
# Full predictions that one search may make, the headroom corners' operating points included. One takes about
# 0.16 s on one core with its share of the drawing, so the budget keeps a sizing inside 30 s with the screen and the
# estimate, which take up to 14 s
SEARCH_BUDGET = 96
# Full predictions that each search of the GBW back-off of a refusal may make
REACH_BUDGET = 16
# Shortfalls that weigh the same when the nearest miss is picked: the default prediction bounds of GBW and PM, a
# decibel of gain and the SG13G2 block's stack margin
SHORTFALL_UNITS = {"gbw": 0.05, "pm": 3.0, "gain_db": 1.0, "headroom": 0.025}
# Choices judged in the estimate, cheapest first
SEARCHED = 600
# Tail units that the full prediction may add to one candidate for its GBW
GBW_STEPS = 3


def load_targets(path):
    return _load_targets(path, block=BLOCK)


# Tables

class Tables(miller.Tables):
    """The NMOS and PMOS tables at every corner that a sizing needs, by polarity."""

    def __init__(self, targets, root=None):
        super().__init__(targets, root, keys={"n": targets.pair, "p": targets.load})


POLARITY = {"sink": "n", "pair": "n", "ncascode": "n", "mirror": "n", "nstack": "n",
            "source": "p", "pcascode": "p", "pstack": "p"}


# Sizing

@dataclass(frozen=True)
class Choice:
    """gm/ID and L of each role, the search's discrete variables."""
    pair_gm_id: float
    pair_l: float
    source_gm_id: float
    source_l: float
    cascode_gm_id: float
    cascode_l: float
    ncascode_l: float
    mirror_gm_id: float
    mirror_l: float
    sink_gm_id: float
    sink_l: float
    room: float
    fold: float

    def length(self, role):
        return {"sink": self.sink_l, "pair": self.pair_l, "source": self.source_l, "pstack": self.source_l,
                "pcascode": self.cascode_l, "ncascode": self.ncascode_l, "mirror": self.mirror_l,
                "nstack": self.mirror_l}[role]


@dataclass
class Sizing:
    targets: Targets
    choice: Choice
    devices: dict
    ibias: float
    figures: dict = field(default_factory=dict)
    corners: dict = field(default_factory=dict)
    headroom: list = field(default_factory=list)
    # The tables that sized it, so that a proof reads no table again
    tables: object = field(default=None, repr=False, compare=False)

    @property
    def current(self):
        """The quiescent current that the design asks for at tt: the bias branches, the tail and the folding sources."""
        units = {name: device.units for name, device in self.devices.items()}
        source = units["MB2"] / units["MB3"]
        return self.ibias * (units["MB1"] + units["MB2"] + units["MB4"] + source * (units["MB7"] + 2 * units["M3"]))


# Operating point

class Remembered:
    """A function of a table and numbers whose results are kept by their exact arguments, up to a count.

    The search solves the same bias branches and role curves for many candidates, and a result taken again is the
    same as one worked out again. The key holds the table by identity, so an entry keeps its table and is taken only
    for that same table. Keep the results unchanged, because callers share them.
    """

    KEPT = 8192

    def __init__(self, function):
        self.function = function
        self.found = {}

    def __call__(self, table, *args):
        key = (id(table), *args)
        entry = self.found.get(key)
        if entry is not None and entry[0] is table:
            return entry[1]
        value = self.function(table, *args)
        if len(self.found) >= self.KEPT:
            self.found.clear()
        self.found[key] = (table, value)
        return value


def _table_id(table, length, vds, vsb, vgs):
    return table.values(length, _clip(table, "VDS", vds), _clip(table, "VSB", vsb), _clip(table, "VGS", vgs), ("id",))["id"]


_id = Remembered(_table_id)
_diode_voltage = Remembered(diode_voltage)
# The cascodes of every gm/ID sit at one nominal bias, so their curves repeat
_role_curve = Remembered(_curve)


def _clip(table, axis, value):
    grid = table.grids[axis]
    return min(max(float(value), float(grid[0])), float(grid[-1]))


class StackCurve:
    """A cascode gate's bias stack: a bottom device whose gate sits on the gate of a diode stacked on its drain.

    Voltages are magnitudes from the stack's rail. The bottom device runs in the triode region, so its size sets
    its VDS. The curve holds the bottom device's current a unit against its VDS, with the diode's VGS taken at one
    source voltage, so that any unit count of the bottom device is solved without a new lookup.
    """

    POINTS = 81
    # Curves built so far, by their arguments, and how many to keep
    built = {}
    KEPT = 4096

    def __init__(self, bottom, bottom_l, diode, diode_l, diode_current, body=None):
        self.bottom, self.bottom_l, self.diode = bottom, bottom_l, diode
        self.low = float(bottom.grids["VDS"][0])
        self.vds = np.linspace(self.low, 0.6 * float(bottom.grids["VDS"][-1]), self.POINTS)
        body = self.low if body is None else body
        self.vgs = _diode_voltage(diode, diode_l, _clip(diode, "VSB", body), diode_current)
        gate = np.minimum(self.vds + self.vgs, float(bottom.grids["VGS"][-1]))
        self.current = bottom.values(bottom_l, self.vds, 0.0, gate, ("id",))["id"]

    @classmethod
    def of(cls, bottom, bottom_l, diode, diode_l, diode_current, body=None):
        """The curve of these arguments, built once, because the search draws the same stacks for many candidates.

        A curve does not change once built. The key holds the tables by identity, so check that the curve found was
        built from the same tables before taking it.
        """
        key = (id(bottom), bottom_l, id(diode), diode_l, diode_current, body)
        found = cls.built.get(key)
        if found is None or found.bottom is not bottom or found.diode is not diode:
            if len(cls.built) >= cls.KEPT:
                cls.built.clear()
            found = cls.built[key] = cls(bottom, bottom_l, diode, diode_l, diode_current, body)
        return found

    def solve(self, units, current):
        """VDS of the bottom device where units of it carry the current with the diode's VGS of this curve."""
        drawn = units * self.current
        if drawn[0] > current:
            raise gmid.LookupRangeError(f"the stack's bottom device carries {current:.3g} A at under {self.low:g} V, "
                                        f"the table's least VDS")
        if drawn[-1] < current or np.any(np.diff(drawn) <= 0):
            raise gmid.LookupRangeError(f"the stack's bottom device does not reach {current:.3g} A on a rising curve")
        return float(np.interp(current, drawn, self.vds))


def stack_voltage(bottom, bottom_l, bottom_units, diode, diode_l, diode_units, current, body=None):
    """The bottom device's VDS and the diode's VGS of a bias stack carrying the current; the gate voltage is their sum.

    The diode's source sits on the bottom device's drain, so its VGS is taken again at the VDS found until the two agree.
    """
    vds = body
    for _ in range(3):
        curve = StackCurve.of(bottom, bottom_l, diode, diode_l, current / diode_units, vds)
        found = curve.solve(bottom_units, current)
        if vds is not None and abs(found - vds) < 1e-4:
            vds = found
            break
        vds = found
    return vds, curve.vgs


# Share of each update that the operating point's iteration takes, and the steps it may take to settle
STEP = 0.85
LEAST_STEP = 0.05
SETTLE_STEPS = 60


def operating_point(sizing, corner, tables):
    """Every device's bias and small-signal values at one corner, solved from the tables.

    The buffer holds OUT, INP and INN at the input common mode. The tail current splits so that the output
    branch's cascodes carry what the mirror's output device draws at its own bias, as the loop makes it.
    Voltages of PMOS devices are magnitudes from VDD.
    """
    targets = sizing.targets
    vdd = tables.vdd(corner)
    cm = targets.cm * vdd
    devices = sizing.devices
    n, p = tables.table(corner, "n"), tables.table(corner, "p")
    unit = lambda name: devices[name].units
    length = lambda name: devices[name].l
    # bias diode and its copies
    vbn = _diode_voltage(n, length("MB1"), 0.0, sizing.ibias / unit("MB1"))
    vbp = vdd - 0.5 * vdd
    for _ in range(2):
        i_b2 = unit("MB2") * _id(n, length("MB2"), vbp, 0.0, vbn)
        vsg_bp = _diode_voltage(p, length("MB3"), 0.0, i_b2 / unit("MB3"))
        vbp = vdd - vsg_bp
    # Take each stack's current at its gate voltage of the pass before, because the feeding device's VDS moves it little
    vbpc, stack_p = 0.5 * vdd, None
    for _ in range(2):
        i_b4 = unit("MB4") * _id(n, length("MB4"), vbpc, 0.0, vbn)
        stack_p, vsg_b6 = stack_voltage(p, length("MB5"), unit("MB5"), p, length("MB6"), unit("MB6"), i_b4, stack_p)
        vbpc = vdd - stack_p - vsg_b6
    vbnc, stack_n = 0.5 * vdd, None
    for _ in range(2):
        i_b7 = unit("MB7") * _id(p, length("MB7"), vdd - vbnc, 0.0, vsg_bp)
        stack_n, vgs_b8 = stack_voltage(n, length("MB9"), unit("MB9"), n, length("MB8"), unit("MB8"), i_b7, stack_n)
        vbnc = stack_n + vgs_b8
    # main branches
    tail, x1, x2, y1, z1, z2 = cm - 0.5 * vdd / 1.8, vdd - 0.25, vdd - 0.25, 0.5, 0.2, 0.2
    share = 0.5
    step, previous = STEP, None
    for _ in range(SETTLE_STEPS):
        i_t = unit("M0") * _id(n, length("M0"), tail, 0.0, vbn)
        i1, i2 = share * i_t, (1 - share) * i_t
        vgs1 = gate_voltage(n, length("M1"), _clip(n, "VDS", x1 - tail), _clip(n, "VSB", tail), i1 / unit("M1"))
        vgs2 = gate_voltage(n, length("M2"), _clip(n, "VDS", x2 - tail), _clip(n, "VSB", tail), i2 / unit("M2"))
        i_f1 = unit("M3") * _id(p, length("M3"), vdd - x1, 0.0, vsg_bp)
        i_f2 = unit("M4") * _id(p, length("M4"), vdd - x2, 0.0, vsg_bp)
        i_c1, i_c2 = i_f1 - i1, i_f2 - i2
        if i_c1 <= 0 or i_c2 <= 0:
            raise HeadroomError(Stack("folding branch", corner, min(i_c1, i_c2), 0.0))
        vsg5 = gate_voltage(p, length("M5"), _clip(p, "VDS", x1 - y1), _clip(p, "VSB", vdd - x1), i_c1 / unit("M5"))
        vsg6 = gate_voltage(p, length("M6"), _clip(p, "VDS", x2 - cm), _clip(p, "VSB", vdd - x2), i_c2 / unit("M6"))
        vgs7 = gate_voltage(n, length("M7"), _clip(n, "VDS", y1 - z1), _clip(n, "VSB", z1), i_c1 / unit("M7"))
        vgs8 = gate_voltage(n, length("M8"), _clip(n, "VDS", cm - z2), _clip(n, "VSB", z2), i_c2 / unit("M8"))
        vgs9 = gate_voltage(n, length("M9"), _clip(n, "VDS", z1), 0.0, i_c1 / unit("M9"))
        i_10 = unit("M10") * _id(n, length("M10"), z2, 0.0, vgs9)
        # Move the split toward the one where the mirror's output draws what the output branch brings
        wanted_i2 = min(max(i_f2 - i_10, 0.05 * i_t), 0.95 * i_t)
        updates = {"tail": cm - 0.5 * (vgs1 + vgs2), "x1": vbpc + vsg5, "x2": vbpc + vsg6, "y1": vgs9,
                   "z1": vbnc - vgs7, "z2": vbnc - vgs8, "share": 1 - wanted_i2 / i_t}
        now = {"tail": tail, "x1": x1, "x2": x2, "y1": y1, "z1": z1, "z2": z2, "share": share}
        change = max(abs(updates[key] - now[key]) for key in now if key != "share")
        change = max(change, abs(updates["share"] - share) * 0.1)
        # Halve the step whenever the change grows, because a cascode in triode makes the plain step swing
        if previous is not None and change > previous:
            step = max(0.5 * step, LEAST_STEP)
        previous = change
        tail, x1, x2, y1, z1, z2 = (now[key] + step * (updates[key] - now[key]) for key in ("tail", "x1", "x2", "y1", "z1", "z2"))
        share = 0.5 * (share + updates["share"])
        if change < 2e-5:
            break
    else:
        raise UnsolvedError(f"the operating point at {corner} did not settle in {SETTLE_STEPS} steps: the nets still "
                            f"moved by {1000 * change:.1f} mV")
    nodes = {"TAIL": tail, "X1": x1, "X2": x2, "Y1": y1, "Z1": z1, "Z2": z2, "OUT": cm, "INP": cm, "INN": cm,
             "IBIAS": vbn, "VBP": vbp, "VBPC": vbpc, "VBNC": vbnc, "PSTACK": vdd - stack_p, "NSTACK": stack_n,
             "VDD": vdd, "VSS": 0.0}
    found = {}
    for name in DEVICES:
        drain, gate, source, bulk = WIRING[name]
        table = n if POLARITY[ROLES[name]] == "n" else p
        sign = 1.0 if POLARITY[ROLES[name]] == "n" else -1.0
        vgs = sign * (nodes[gate] - nodes[source])
        vds = sign * (nodes[drain] - nodes[source])
        vsb = sign * (nodes[source] - nodes[bulk])
        value = point(table, length(name), _clip(table, "VDS", vds), _clip(table, "VSB", vsb), _clip(table, "VGS", vgs))
        scaled = {key: value[key] * unit(name) for key in ("id", *SMALL_SIGNAL)}
        scaled.update({key: value[key] for key in ("vth", "vdsat")})
        scaled.update(vgs=vgs, vds=vds, vsb=vsb)
        found[name] = scaled
    currents = {"tail": i_t, "i1": i1, "i2": i2, "fold1": i_f1, "fold2": i_f2, "branch1": i_c1, "branch2": i_c2,
                "bias": sizing.ibias + i_b2 + i_b4 + i_b7}
    return found, nodes, currents


# Small-signal figures

def network(values, cl, devices=DEVICES):
    """The amplifier's small-signal network with INN driven and OUT loaded as in the unity-gain buffer."""
    net = Network(nodes=["INN", "OUT", "X1", "X2", "Y1", "Z1", "Z2", "TAIL"], grounded={"INP", "VDD", "VSS"})
    if devices is MAIN:
        net.grounded |= {"IBIAS", "VBP", "VBPC", "VBNC"}
    for name in devices:
        drain, gate, source, bulk = WIRING[name]
        net.mos(drain, gate, source, bulk, values[name])
    net.capacitor("OUT", "VSS", cl)
    # Load OUT with the gate of M2, which the loop ties to it
    net.capacitor("OUT", "VSS", values["M2"]["cgg"])
    return net


def loop_figures(values, cl, devices=DEVICES, frequencies=FREQUENCIES):
    """DC gain in dB, unity-gain frequency and phase margin of the buffer's loop."""
    net = network(values, cl, devices)
    sweep = np.concatenate([[1e-3], frequencies])
    gain = -net.voltage("OUT", "INN", sweep)
    ugf, pm = crossing(frequencies, gain[1:])
    return 20 * math.log10(abs(gain[0])), ugf, pm


def figures(sizing, values, currents, corner, vdd):
    """Every predicted figure at one corner from the operating point."""
    targets = sizing.targets
    gain_db, ugf, pm = loop_figures(values, targets.cl)
    m = values
    node_x = m["M2"]["cdd"] + m["M4"]["cdd"] + m["M6"]["css"]
    out = targets.cl + m["M6"]["cdd"] + m["M8"]["cdd"] + m["M2"]["cgg"]
    fold_pole = m["M6"]["gm"] / node_x / (2 * math.pi)
    mirror_pole = m["M9"]["gm"] / (m["M9"]["cgg"] + m["M10"]["cgg"] + m["M5"]["cdd"] + m["M7"]["cdd"]) / (2 * math.pi)
    slew_rise = min(currents["tail"], currents["fold2"]) / out
    slew_fall = min(currents["tail"], currents["fold1"]) / out
    return {
        "gain_db": gain_db, "gbw": ugf, "pm": pm, "fold_pole": fold_pole, "mirror_pole": mirror_pole,
        "gbw_hand": m["M2"]["gm"] / (2 * math.pi * targets.cl),
        "slew": min(slew_rise, slew_fall), "slew_rise": slew_rise, "slew_fall": slew_fall,
        "swing_low": m["M10"]["vds"] + m["M8"]["vdsat"], "swing_high": m["M4"]["vds"] + m["M6"]["vdsat"],
        "iq": currents["bias"] + currents["fold1"] + currents["fold2"], "tail": currents["tail"],
    }


def predict(sizing, corner, tables):
    """Every predicted figure of a sizing at one corner, with the devices and nets."""
    values, nodes, currents = operating_point(sizing, corner, tables)
    found = figures(sizing, values, currents, corner, tables.vdd(corner))
    found.update(devices=values, nodes=nodes, currents=currents)
    return found


# Headroom

def stacks(targets, corner, values, nodes, margin):
    """The room and need of every stack at one corner, from an operating point."""
    vdd = nodes["VDD"]
    m = values
    need = lambda name: m[name]["vdsat"] + margin
    return [
        Stack("tail M0 under the pair", corner, nodes["TAIL"], need("M0")),
        Stack("pair M1 under the folding node X1", corner, nodes["X1"] - nodes["TAIL"], need("M1")),
        Stack("pair M2 under the folding node X2", corner, nodes["X2"] - nodes["TAIL"], need("M2")),
        Stack("folding source M3 under the cascode gate VBPC", corner, vdd - nodes["X1"], need("M3")),
        Stack("folding source M4 under the cascode gate VBPC", corner, vdd - nodes["X2"], need("M4")),
        Stack("PMOS cascode M5 over the mirror diode", corner, nodes["X1"] - nodes["Y1"], need("M5")),
        Stack("PMOS cascode M6 over the output", corner, nodes["X2"] - nodes["OUT"], need("M6")),
        Stack("NMOS cascode M7 under the mirror diode", corner, nodes["Y1"] - nodes["Z1"], need("M7")),
        Stack("NMOS cascode M8 under the output", corner, nodes["OUT"] - nodes["Z2"], need("M8")),
        Stack("mirror M9 under the cascode gate VBNC", corner, nodes["Z1"], need("M9")),
        Stack("mirror M10 under the cascode gate VBNC", corner, nodes["Z2"], need("M10")),
        Stack("bias MB2 under VBP", corner, nodes["VBP"], need("MB2")),
        Stack("bias MB4 under VBPC", corner, nodes["VBPC"], need("MB4")),
        Stack("bias MB7 over VBNC", corner, vdd - nodes["VBNC"], need("MB7")),
    ]


def cascode_gates(corner, values, nodes, margin=CASCODE_MARGIN):
    """The room that each cascode gate leaves the device below it, against that device's VDSAT plus the margin."""
    vdd = nodes["VDD"]
    m = values
    return [
        Stack("cascode gate VBPC over folding source M3", corner, vdd - nodes["X1"], m["M3"]["vdsat"] + margin),
        Stack("cascode gate VBPC over folding source M4", corner, vdd - nodes["X2"], m["M4"]["vdsat"] + margin),
        Stack("cascode gate VBNC over mirror M9", corner, nodes["Z1"], m["M9"]["vdsat"] + margin),
        Stack("cascode gate VBNC over mirror M10", corner, nodes["Z2"], m["M10"]["vdsat"] + margin),
    ]


def stack_corners(targets):
    """The corners whose stacks must fit: tt, the low-supply corners of the set, and the kit's headroom corners."""
    kit = kits.kit(targets.kit)
    low = [name for name in targets.corners if kit.corner(name).vdd < kit.vdd]
    return list(dict.fromkeys(["tt", *low, *kit.headroom_corners()]))


def headroom_corners(targets):
    """Every corner that a sizing reads: the corner set, the stack corners and the cascode gates' corner."""
    return list(dict.fromkeys([*targets.corners, *stack_corners(targets), CASCODE_CHECK_CORNER]))


def check_headroom(sizing, tables, predictions=None):
    """Every stack at the stack corners and every cascode gate at ff_hot; raises for the largest shortfall.

    Returns the stacks and gates checked, so that a record can show the least room.
    """
    targets = sizing.targets
    found = []
    for corner in checked_corners(targets):
        if predictions is not None and corner in predictions:
            values, nodes = predictions[corner]["devices"], predictions[corner]["nodes"]
        else:
            values, nodes, _ = operating_point(sizing, corner, tables)
        found += headroom_at(targets, corner, values, nodes)
    short = [stack for stack in found if stack.room < stack.need]
    if short:
        raise HeadroomError(max(short, key=lambda stack: stack.shortfall_mv))
    return found


def checked_corners(targets):
    """The corners of the headroom check: the stack corners and the cascode gates' corner."""
    return list(dict.fromkeys([*stack_corners(targets), CASCODE_CHECK_CORNER]))


def headroom_at(targets, corner, values, nodes):
    """The stacks and cascode gates that the headroom check holds at one corner."""
    found = []
    if corner in stack_corners(targets):
        found += stacks(targets, corner, values, nodes, targets.headroom)
    if corner == CASCODE_CHECK_CORNER:
        found += cascode_gates(corner, values, nodes)
    return found


# Roles at every corner

SWEPT = ("pair", "pcascode", "ncascode")
SWEPT_POINTS = 8


def swept_at(role, corner, vds, current):
    """Per-ampere values of a swept role at one corner, VDS and unit current, straight between the two nearest VDS."""
    grid, curves = role["swept"][corner]
    vds = min(max(vds, float(grid[0])), float(grid[-1]))
    index = min(int(np.searchsorted(grid, vds, side="right")) - 1, len(grid) - 2)
    weight = (vds - grid[index]) / (grid[index + 1] - grid[index])
    low, high = _at_current(curves[index], current), _at_current(curves[index + 1], current)
    found = {key: (1 - weight) * low[key] + weight * high[key] for key in low}
    # Take gds on its logarithm, because it falls by decades as a device leaves the triode region
    if low["gds"] > 0 and high["gds"] > 0:
        found["gds"] = math.exp((1 - weight) * math.log(low["gds"]) + weight * math.log(high["gds"]))
    return found


class RoleCache:
    """Each role's density at tt and its per-ampere curves, gate and saturation voltages at every corner, worked out once.

    A role is biased at a nominal VDS and VSB: the sources and the mirror at their VDSAT plus the stack's room, the
    cascodes across what is left to the output over a source or mirror at a typical room, the pair over its tail.
    Curves are kept at the corners of the set only; the headroom corners need the voltages alone.
    """

    # VDS of the source or mirror under a cascode when the cascode's role is cached, which only sets its nominal bias
    BELOW = 0.25

    def __init__(self, targets, tables, corners, figure_corners=None):
        self.targets = targets
        self.tables = tables
        self.corners = corners
        self.figure_corners = list(figure_corners if figure_corners is not None else corners)
        self.found = {}
        self.vdd = {corner: tables.vdd(corner) for corner in corners}
        self.sides = {}

    def role(self, kind, gm_id, length, room=None):
        key = (kind, gm_id, length, room)
        if key not in self.found:
            self.found[key] = self._role(kind, gm_id, length, room)
        return self.found[key]

    def _pair_bias(self, table, length, vdd, cm, vgs_at):
        """VDS and VSB of the pair, its tail found from its own gate voltage."""
        tail = 0.3 * cm
        for _ in range(8):
            vds, vsb = _clip(table, "VDS", vdd - 0.25 - tail), _clip(table, "VSB", tail)
            step = (cm - vgs_at(vds, vsb) - tail) / 1.2
            tail += step
            if abs(step) < 1e-3:
                break
        return _clip(table, "VDS", vdd - 0.25 - tail), _clip(table, "VSB", tail)

    def _fixed_bias(self, kind, table, vdd, cm):
        if kind == "sink":
            return 0.25 * vdd, 0.0
        if kind == "pcascode":
            return _clip(table, "VDS", vdd - cm - self.BELOW), _clip(table, "VSB", self.BELOW)
        return _clip(table, "VDS", cm - self.BELOW), _clip(table, "VSB", self.BELOW)

    def _role(self, kind, gm_id, length, room):
        found = {"curves": {}, "vgs": {}, "vdsat": {}, "vds": {}, "swept": {}}
        for corner in ["tt"] + [name for name in self.corners if name != "tt"]:
            table = self.tables.table(corner, POLARITY[kind])
            vdd = self.tables.vdd(corner)
            cm = self.targets.cm * vdd
            if corner == "tt":
                vgs_at = lambda vds, vsb: float(table.lookup("VGS", L=length, VDS=vds, VSB=vsb, GM_ID=gm_id))
            else:
                vgs_at = lambda vds, vsb: gate_voltage(table, length, vds, vsb, found["density"])
            if kind == "pair":
                vds, vsb = self._pair_bias(table, length, vdd, cm, vgs_at)
            elif kind in ("source", "mirror"):
                first = 0.3 * vdd
                vds = _clip(table, "VDS", point(table, length, first, 0.0, vgs_at(first, 0.0))["vdsat"] + room)
                vsb = 0.0
            else:
                vds, vsb = self._fixed_bias(kind, table, vdd, cm)
            vgs = vgs_at(vds, vsb)
            value = point(table, length, vds, vsb, vgs)
            if corner == "tt":
                found["density"] = float(value["id"])
            found["vgs"][corner], found["vdsat"][corner], found["vds"][corner] = vgs, value["vdsat"], vds
            if corner in self.figure_corners:
                found["curves"][corner] = _role_curve(table, length, vds, vsb)
                if kind in SWEPT:
                    # Keep curves at several VDS too, because the pair and the cascodes sit where their neighbours leave them
                    grid = np.geomspace(max(float(table.grids["VDS"][0]), 0.08), 0.8 * vdd, SWEPT_POINTS)
                    found["swept"][corner] = (grid, [_role_curve(table, length, drain, vsb) for drain in grid])
        return found


@dataclass
class Roles:
    choice: Choice
    found: dict
    cm: float
    vdd: dict
    sides: dict = field(default_factory=dict)

    def density(self, kind):
        return self.found[kind]["density"]


def role_values(choice, cache):
    """The Roles of one choice: each role's cached values, the cascodes biased over their own source and mirror."""
    source = cache.role("source", choice.source_gm_id, choice.source_l, choice.room)
    mirror = cache.role("mirror", choice.mirror_gm_id, choice.mirror_l, choice.room)
    found = {"sink": cache.role("sink", choice.sink_gm_id, choice.sink_l),
             "pair": cache.role("pair", choice.pair_gm_id, choice.pair_l), "source": source, "mirror": mirror,
             "pcascode": cache.role("pcascode", choice.cascode_gm_id, choice.cascode_l),
             "ncascode": cache.role("ncascode", choice.cascode_gm_id, choice.ncascode_l)}
    return Roles(choice, found, cache.targets.cm, cache.vdd, cache.sides)


def estimated_stacks(targets, roles, corner, vdd):
    """The stacks at one corner from the roles' nominal voltages, the sources and mirror at their nominal room."""
    found = roles.found
    cm = targets.cm * vdd
    margin = targets.headroom
    tail = cm - found["pair"]["vgs"][corner]
    x = vdd - found["source"]["vds"][corner]
    z = found["mirror"]["vds"][corner]
    y = found["mirror"]["vgs"][corner]
    vdsat = lambda kind: found[kind]["vdsat"][corner] + margin
    return [Stack("tail M0 under the pair", corner, tail, vdsat("sink")),
            Stack("pair M1 under the folding node X1", corner, x - tail, vdsat("pair")),
            Stack("PMOS cascode M6 over the output", corner, x - cm, vdsat("pcascode")),
            Stack("PMOS cascode M5 over the mirror diode", corner, x - y, vdsat("pcascode")),
            Stack("NMOS cascode M8 under the output", corner, cm - z, vdsat("ncascode")),
            Stack("NMOS cascode M7 under the mirror diode", corner, y - z, vdsat("ncascode")),
            Stack("bias MB2 under VBP", corner, vdd - found["source"]["vgs"][corner], vdsat("sink")),
            Stack("bias MB4 under VBPC", corner, x - found["pcascode"]["vgs"][corner], vdsat("sink")),
            Stack("bias MB7 over VBNC", corner, vdd - z - found["ncascode"]["vgs"][corner], vdsat("source"))]


def intrinsic_gain_db(roles, corner):
    """DC gain from per-ampere values at a corner: gm2 times the up and down output resistances in parallel.

    Each side depends on a few roles only, so its terms are kept by those roles for the next choice that shares them.
    """
    found = roles.found
    fold = roles.choice.fold
    vdd = roles.vdd[corner]
    cm = roles.cm * vdd
    x = vdd - found["source"]["vds"][corner]
    z = found["mirror"]["vds"][corner]
    up_key = (id(found["pair"]), id(found["source"]), id(found["pcascode"]), fold, corner)
    if up_key not in roles.sides:
        tail = cm - found["pair"]["vgs"][corner]
        pair = swept_at(found["pair"], corner, x - tail, found["pair"]["density"])
        source = _at_current(found["source"]["curves"][corner], found["source"]["density"])
        pcascode = swept_at(found["pcascode"], corner, x - cm, found["pcascode"]["density"])
        up = (pcascode["gm"] + pcascode["gmb"]) / pcascode["gds"] / (source["gds"] * fold + pair["gds"] * 0.5)
        roles.sides[up_key] = (pair["gm"] * 0.5, up)
    down_key = (id(found["mirror"]), id(found["ncascode"]), fold, corner)
    if down_key not in roles.sides:
        mirror = _at_current(found["mirror"]["curves"][corner], found["mirror"]["density"])
        ncascode = swept_at(found["ncascode"], corner, cm - z, found["ncascode"]["density"])
        roles.sides[down_key] = (ncascode["gm"] + ncascode["gmb"]) / ncascode["gds"] / (mirror["gds"] * (fold - 0.5))
    gm, up = roles.sides[up_key]
    down = roles.sides[down_key]
    return 20 * math.log10(gm * up * down / (up + down))


@dataclass
class Candidate:
    """One point of the search: a choice and its units at a bias current, every device in whole units."""
    choice: Choice
    roles: Roles
    units: dict
    ibias: float
    currents: dict

    @property
    def current(self):
        return self.currents["iq"]

    @property
    def vdd(self):
        return self.roles.vdd


def units_for(roles, tail):
    """Whole units of table width for a wanted tail current, the bias current and each device's current at tt.

    MB1 is one unit at the sink's density, so the bias current is that unit's current and the tail a whole number of
    them. The stacks' bottom devices MB5 and MB9 get one unit here; their count is set when the sizing is drawn.
    """
    ibias = roles.density("sink")
    units = {"MB1": 1, "MB2": 1, "MB4": 1, "MB5": 1, "MB9": 1}
    units["M0"] = max(2, int(round(tail / ibias)))
    tail = units["M0"] * ibias
    units["M1"] = units["M2"] = max(1, int(round(0.5 * tail / roles.density("pair"))))
    units["MB3"] = units["MB7"] = max(1, int(round(ibias / roles.density("source"))))
    source = ibias / units["MB3"]
    units["M3"] = units["M4"] = max(1, int(round(roles.choice.fold * tail / source)))
    fold = units["M3"] * source
    branch = fold - 0.5 * tail
    if branch <= 0:
        raise SizingError("the folding sources carry less than half the tail current")
    units["M5"] = units["M6"] = max(1, int(round(branch / roles.density("pcascode"))))
    units["MB6"] = max(1, int(round(ibias / (branch / units["M5"]))))
    units["M7"] = units["M8"] = max(1, int(round(branch / roles.density("ncascode"))))
    units["MB8"] = max(1, int(round(ibias / (branch / units["M7"]))))
    units["M9"] = units["M10"] = max(1, int(round(branch / roles.density("mirror"))))
    currents = {"tail": tail, "fold": fold, "branch": branch, "ibias": ibias,
                "iq": ibias * (3 + units["MB7"] / units["MB3"]) + 2 * fold}
    return units, ibias, currents


def candidate(roles, tail):
    units, ibias, currents = units_for(roles, tail)
    return Candidate(roles.choice, roles, units, ibias, currents)


def estimate_values(candidate, corner, vdd):
    """Small-signal values of the main devices from one corner's per-ampere curves at each device's current."""
    currents = candidate.currents
    through = {"M0": currents["tail"], "M1": 0.5 * currents["tail"], "M2": 0.5 * currents["tail"],
               "M3": currents["fold"], "M4": currents["fold"]}
    for name in ("M5", "M6", "M7", "M8", "M9", "M10"):
        through[name] = currents["branch"]
    drains = estimated_drains(candidate.roles, corner, vdd)
    found = {}
    for name in MAIN:
        role = candidate.roles.found[ROLES[name]]
        unit_current = through[name] / candidate.units[name]
        if name in drains:
            per_ampere = swept_at(role, corner, drains[name], unit_current)
        else:
            per_ampere = _at_current(role["curves"][corner], unit_current)
        found[name] = {key: value * through[name] for key, value in per_ampere.items()}
    return found


def estimated_drains(roles, corner, vdd):
    """VDS of the pair and the cascodes at one corner from the nominal voltages of the roles around them."""
    found = roles.found
    cm = roles.cm * vdd
    x = vdd - found["source"]["vds"][corner]
    z = found["mirror"]["vds"][corner]
    y = found["mirror"]["vgs"][corner]
    tail = cm - found["pair"]["vgs"][corner]
    return {"M1": x - tail, "M2": x - tail, "M5": x - y, "M6": x - cm, "M7": y - z, "M8": cm - z}


def estimate(targets, candidate, corner):
    """GBW, PM and DC gain of a candidate at one corner from that corner's per-ampere curves."""
    values = estimate_values(candidate, corner, candidate.vdd[corner])
    gain_db, ugf, pm = loop_figures(values, targets.cl, MAIN, SEARCH_FREQUENCIES)
    return {"gbw": ugf, "pm": pm, "gain_db": gain_db}


# Search

GAIN_SLACK_DB = 1.0


def aims(targets):
    """Each target plus its prediction bound, which every corner must meet."""
    bounds = targets.bounds
    units = SHORTFALL_UNITS
    return [search.Target("gbw", targets.gbw * (1 + bounds["gbw_pct"] / 100), "GBW", "MHz", 1e6, True, units["gbw"]),
            search.Target("pm", targets.pm + bounds["pm_deg"], "PM", "deg", shortfall_unit=units["pm"]),
            search.Target("gain_db", targets.gain_db + bounds["gain_db"], "gain", "dB", shortfall_unit=units["gain_db"])]


def choices():
    return itertools.starmap(Choice, itertools.product(PAIR_GM_ID, PAIR_L, SOURCE_GM_ID, SOURCE_L, CASCODE_GM_ID, CASCODE_L,
                                                       NCASCODE_L, MIRROR_GM_ID, MIRROR_L, SINK_GM_ID, SINK_L, ROOMS, FOLDS))


def screen_choices(targets, tables, cache, goals, progress):
    """The choices whose stacks fit at every headroom corner and whose gain nears the aim at every corner, cheapest first.

    Each entry is (estimated quiescent current, least intrinsic gain over the corners, roles).
    """
    passing = []
    worst_stack = None
    best_gain = None
    gain_aim = goals[2].least
    # Largest stack shortfall of each set of roles, or None where all fit; the fold leaves the stacks as they are
    shortfalls = {}
    for choice in choices():
        try:
            roles = role_values(choice, cache)
        except gmid.LookupRangeError:
            continue
        key = tuple(id(roles.found[kind]) for kind in ("sink", "pair", "source", "mirror", "pcascode", "ncascode"))
        if key not in shortfalls:
            found = [stack for corner in stack_corners(targets)
                     for stack in estimated_stacks(targets, roles, corner, tables.vdd(corner))]
            short = [stack for stack in found if stack.room < stack.need]
            shortfalls[key] = max(short, key=lambda stack: stack.shortfall_mv) if short else None
        largest = shortfalls[key]
        if largest is not None:
            if worst_stack is None or largest.shortfall_mv < worst_stack.shortfall_mv:
                worst_stack = largest
            continue
        try:
            gain = min(intrinsic_gain_db(roles, corner) for corner in targets.corners)
        except gmid.LookupRangeError:
            continue
        best_gain = gain if best_gain is None else max(best_gain, gain)
        if gain < gain_aim - GAIN_SLACK_DB:
            continue
        pair = _at_current(roles.found["pair"]["curves"]["tt"], roles.density("pair"))
        tail = 2 * 2 * math.pi * goals[0].least * targets.cl / pair["gm"]
        passing.append((2 * choice.fold * tail + 4 * roles.density("sink"), gain, roles))
    if worst_stack is not None and best_gain is None:
        raise HeadroomError(worst_stack)
    if not passing:
        raise ReachError(f"cannot meet gain {targets.gain_db:g} dB at every corner of the set: the best intrinsic gain "
                         f"of any choice at its worst corner is {best_gain:.1f} dB against the aim of {gain_aim:.1f} dB")
    # Judge the least gain first among equal currents, because a choice with gain to spare has slower poles
    passing.sort(key=lambda entry: (entry[0], entry[1]))
    progress(f"size: {len(passing)} candidate choices keep headroom at {', '.join(stack_corners(targets))} and come within "
             f"{GAIN_SLACK_DB:g} dB of the gain aim at every corner; the best least gain is {best_gain:.1f} dB")
    return passing


def least_tail(fast, roles, gbw_aim, corner, start):
    """The fewest tail units that meet the GBW aim at one corner, from a first guess: (candidate, figures) or None."""
    units = max(2, int(math.ceil(start / roles.density("sink"))))
    ibias = roles.density("sink")
    found = {}

    def at(count):
        if count not in found:
            trial = candidate(roles, count * ibias)
            found[count] = (trial, fast.figures_at(trial, corner))
        return found[count]

    previous = None
    for _ in range(12):
        trial, figures = at(units)
        if figures["gbw"] is None:
            return None
        if figures["gbw"] >= gbw_aim:
            break
        # Give up where more tail current hardly raises the GBW, because the loop's poles then bound it
        if previous is not None and figures["gbw"] < 1.02 * previous:
            return None
        previous = figures["gbw"]
        units = max(units + 1, int(math.ceil(units * gbw_aim / figures["gbw"])))
    else:
        return None
    while units > 2:
        lower, figures_lower = at(units - 1)
        if figures_lower["gbw"] is None or figures_lower["gbw"] < gbw_aim:
            break
        units -= 1
    return at(units)


# Reasons of a fall that a lower GBW aim moves, and each reason in words
MOVABLE = ("gbw", "pm", "unsolved")
REASONS = {"gbw": "the GBW aim", "pm": "the PM aim", "gain_db": "the gain aim", "headroom": "a headroom stack",
           "part": "a bias stack that cannot be drawn", "tables": "the tables' range",
           "unsolved": "an operating point that did not settle"}


@dataclass
class Tally:
    """What the searches of one sizing met: the nearest misses, why candidates fell, and the full predictions spent.

    reasons counts the candidates that fell, by the aim that bound them ("gbw", "pm", "gain_db") or by "headroom",
    "part" for a bias stack that cannot be drawn, "tables" for an operating point outside the tables, and "unsolved"
    for an operating point that did not settle. settled
    holds the choices that fell for a reason that a lower GBW aim does not move.
    """
    nearest: search.Nearest = field(default_factory=search.Nearest)
    estimated: search.Nearest = field(default_factory=search.Nearest)
    reasons: Counter = field(default_factory=Counter)
    settled: set = field(default_factory=set)
    predictions: int = 0
    judged: int = 0
    screened: int = 0
    examined: int = 0

    @property
    def movable(self):
        """Whether some candidate fell to the GBW or PM aim, the only reasons that a lower GBW aim moves."""
        return any(self.reasons[reason] for reason in MOVABLE)

    def fell(self, reason, choice):
        """Count a candidate that fell, and settle its choice if a lower GBW aim does not move the reason."""
        self.reasons[reason] += 1
        if reason not in MOVABLE:
            self.settled.add(choice)

    def words(self):
        """The nearest miss of the full prediction, or of the estimate when no candidate reached the full prediction."""
        return search.nearest_words(self.nearest, self.estimated)

    def fallen(self):
        """The reasons that candidates fell, in words, most frequent first."""
        return ", ".join(f"{REASONS[reason]} ({count})" for reason, count in self.reasons.most_common())


class Estimate:
    """The estimate of one search: each choice's fewest tail units that meet the GBW aim, judged at every corner.

    The estimate passes candidates within the window of each goal (a ratio for the GBW, a difference for the others),
    because it reads the DC gain a little high where a stack leaves its cascode less room than planned.
    """

    def __init__(self, targets, goals, window, tally):
        self.targets, self.tally = targets, tally
        self.aimed = [replace(goal, least=goal.least * window[goal.figure] if goal.figure == "gbw"
                              else goal.least + window[goal.figure]) for goal in goals]
        self.fast = search.Search(list(targets.corners), partial(estimate, targets), self.aimed,
                                  lambda found: found.current)
        self.gbw_corner = "tt"

    def candidate(self, estimate_current, roles):
        """The candidate of one screened choice that meets every aim, as (candidate, least estimated gain), or None."""
        self.tally.examined += 1
        tail_guess = (estimate_current - 4 * roles.density("sink")) / (2 * roles.choice.fold)
        try:
            for _ in range(len(self.targets.corners)):
                tuned = least_tail(self.fast, roles, self.aimed[0].least, self.gbw_corner, tail_guess)
                if tuned is None:
                    self.tally.fell("gbw", roles.choice)
                    return None
                trial, figures = tuned
                verdict = self.fast.judge(trial, {self.gbw_corner: figures})
                if verdict.meets:
                    return trial, min(entry["gain_db"] for entry in verdict.figures.values())
                if [goal.figure for goal in verdict.missed] != ["gbw"]:
                    break
                self.gbw_corner = verdict.corner
        except gmid.LookupRangeError:
            self.tally.fell("tables", roles.choice)
            return None
        # Offer the last verdict only, because a miss of the GBW alone is tuned again at its corner
        self.tally.fell(verdict.bound.figure if verdict.bound else "part", roles.choice)
        if verdict.bound:
            self.tally.estimated.offer(self.fast.miss(trial, verdict))
        return None


def rank(estimate, screened, checked):
    """The estimate's first candidates in the order that the full prediction judges them, and the choices left over.

    The estimate stops at the first choice over 1.2 times the least current once it holds twice `checked` candidates.
    The first `checked` of them are the cheapest half, inside each step of a tenth of the least current the highest
    estimated gain first, and then those of the highest estimated gain, because the estimate reads the gain up to 2 dB
    high. The rest follow in rising current (see by_current()).
    """
    found = []
    left = []
    for index, (estimate_current, _, roles) in enumerate(screened):
        if len(found) >= 2 * checked and estimate_current > 1.2 * min(entry.current for entry, _ in found):
            left = screened[index:]
            break
        entry = estimate.candidate(estimate_current, roles)
        if entry is not None:
            found.append(entry)
    if not found:
        return [], left
    least = min(entry.current for entry, _ in found)
    cheapest = sorted(found, key=lambda entry: (int(entry[0].current / (0.1 * least)), -entry[1]))[:checked // 2]
    first = {id(entry) for entry in cheapest}
    highest = sorted((entry for entry in found if id(entry) not in first), key=lambda entry: -entry[1])
    head = (cheapest + highest)[:checked]
    first = {id(entry) for entry in head}
    return head + by_current(entry for entry in found if id(entry) not in first), left


def by_current(entries):
    """Candidates in rising current, the highest estimated gain first among equal currents.

    Whole tail units give many equal currents, and the estimate reads the gain high.
    """
    return sorted(entries, key=lambda entry: (entry[0].current, -entry[1]))


class FullJudge:
    """Judges drawn candidates with the full prediction at every corner of the set and their headroom.

    The search holds a fourth aim, the headroom, whose figure at a corner is the largest shortfall of the stacks and
    cascode gates checked there, as a negative voltage, or 0. So a corner is predicted once for its aims and its
    headroom, and the corner that bound the last candidate, by either, is predicted first. The headroom corners
    outside the set follow once every corner of the set passes, the one that bound last first. Every operating
    point is a prediction of the search and counts against its budget.
    """

    def __init__(self, targets, tables, goals, budget, tally):
        self.targets, self.tables, self.tally = targets, tables, tally
        room = search.Target("headroom", 0.0, "headroom", "mV", 1e-3, shortfall_unit=SHORTFALL_UNITS["headroom"])
        # Keep the search's own nearest miss apart, because a miss of the GBW alone is judged again with one more
        # tail unit; the tally takes the last verdict of each candidate only
        self.search = search.Search(list(targets.corners), partial(_full_figures, tables), [*goals, room],
                                    lambda sizing: sizing.current, budget=budget)
        self.outside = [corner for corner in checked_corners(targets) if corner not in targets.corners]

    def judge(self, trial):
        """The passing sizing of one candidate, or None with the reason in words; BudgetError passes through."""
        try:
            for _ in range(GBW_STEPS + 1):
                sizing = draw(self.targets, self.tables, trial)
                verdict = self.search.judge(sizing)
                # Add a tail unit where only the GBW falls short, because the estimate's GBW runs a little high
                if verdict.meets or [goal.figure for goal in verdict.missed] != ["gbw"]:
                    break
                trial = candidate(trial.roles, trial.currents["tail"] + trial.ibias)
            if not verdict.meets:
                return None, trial, self._missed(sizing, verdict)
            predictions = {corner: verdict.figures[corner] for corner in self.targets.corners}
            sizing.headroom = check_headroom(sizing, self.tables, self._outside(sizing, predictions))
        except search.BudgetError:
            raise
        except HeadroomError as error:
            self._short(sizing, error.stack)
            return None, trial, f"fails the full headroom check: {error}"
        except gmid.LookupRangeError as error:
            self.tally.fell("tables", trial.choice)
            return None, trial, f"leaves the tables in the full prediction: {error}"
        except UnsolvedError as error:
            self.tally.fell("unsolved", trial.choice)
            return None, trial, f"has no settled operating point: {error}"
        except SizingError as error:
            self.tally.fell("part", trial.choice)
            return None, trial, f"cannot be drawn: {error}"
        sizing.corners = predictions
        sizing.figures = predictions["tt"]
        sizing.tables = self.tables
        return sizing, trial, None

    def _missed(self, sizing, verdict):
        """Tally a failed verdict and word it."""
        goal, corner = verdict.bound, verdict.corner
        found = verdict.figures[corner]
        if goal is None:
            self.tally.fell("tables", sizing.choice)
            return f"leaves the tables at {corner} in the full prediction"
        if goal.figure == "headroom" and "devices" in found:
            stacks = headroom_at(self.targets, corner, found["devices"], found["nodes"])
            stack = max(stacks, key=lambda stack: stack.shortfall_mv)
            self._short(sizing, stack)
            return f"fails the full headroom check: {HeadroomError(stack)}"
        self.tally.fell(goal.figure, sizing.choice)
        self.tally.nearest.offer(self.search.miss(sizing, verdict))
        return f"misses {goal.show(found.get(goal.figure))} at {corner} in the full prediction"

    def _outside(self, sizing, predictions):
        """The predictions at every corner of the headroom check; raises HeadroomError at the first corner outside the
        set that falls short, trying the one that bound last first.

        A corner whose operating point the tables cannot solve is left out, so that the check solves it again and
        raises what bound it.
        """
        found = dict(predictions)
        for corner in list(self.outside):
            prediction = self.search.figures_at(sizing, corner)
            if "devices" not in prediction:
                continue
            short = [stack for stack in headroom_at(self.targets, corner, prediction["devices"], prediction["nodes"])
                     if stack.room < stack.need]
            if short:
                self.outside.remove(corner)
                self.outside.insert(0, corner)
                raise HeadroomError(max(short, key=lambda stack: stack.shortfall_mv))
            found[corner] = prediction
        return found

    def _short(self, sizing, stack):
        """Tally a stack short of headroom and offer it as a miss, in the same shortfall unit as the headroom aim."""
        self.tally.fell("headroom", sizing.choice)
        shortfall = stack.shortfall_mv / 1000 / SHORTFALL_UNITS["headroom"]
        miss = search.Miss(sizing, shortfall, f"fails headroom: {stack}", stack.corner, sizing.current)
        self.tally.nearest.offer(miss)


def _search(targets, tables, cache, goals, screened, progress, window=None, checked=FULL_CHECKED, budget=None,
            tally=None):
    """The least-current sizing that meets the goals at every corner and keeps headroom, or None.

    The estimate ranks the candidates of the cheapest SEARCHED screened choices (see rank()) and the full prediction,
    which alone decides, judges them in that order until one passes. When none does, the estimate goes on over the
    choices left over and the full prediction judges their candidates in rising current. So None means that no
    candidate of those choices passes. The search may make `budget` full predictions; past them it raises BudgetError,
    because the candidates not judged might pass. tally collects the nearest miss and why the candidates fell.
    """
    window = dict(ESTIMATE_WINDOW if window is None else window)
    budget = SEARCH_BUDGET if budget is None else budget
    tally = Tally() if tally is None else tally
    tally.screened += len(screened)
    estimate = Estimate(targets, goals, window, tally)
    ranked, left = rank(estimate, screened[:SEARCHED], checked)
    progress(f"size: {len(ranked)} choices come within {-window['gain_db']:g} dB of the gain aim and meet the other "
             f"aims at every corner in the estimate; {estimate.fast.summary()}")
    full = FullJudge(targets, tables, goals, budget, tally)
    judged = 0

    def passing(candidates, named):
        """The first candidate that passes in full, or None; the first `named` misses are named, the rest counted."""
        nonlocal judged
        for trial, estimated_gain in candidates:
            judged += 1
            sizing, trial, reason = full.judge(trial)
            if sizing is not None:
                return sizing, trial
            if judged <= named:
                progress(f"size: {_describe(trial)} {reason}, where the estimate's least gain was "
                         f"{estimated_gain:.2f} dB")
            elif judged % 50 == 0:
                progress(f"size: judged {judged} candidates in full with {full.search.predictions} predictions; "
                         f"{tally.words()}")
        return None, None

    try:
        sizing, trial = passing(ranked, checked)
        if sizing is None and left:
            progress(f"size: none of the {len(ranked)} candidates passes in full; estimating the {len(left)} choices "
                     f"left over")
            more = by_current(entry for entry in (estimate.candidate(current, roles) for current, _, roles in left)
                              if entry is not None)
            progress(f"size: {len(more)} more choices meet every aim in the estimate; {estimate.fast.summary()}")
            sizing, trial = passing(more, checked)
    except search.BudgetError:
        done = judged - 1
        raise search.BudgetError(f"the folded-cascode search ran out of its budget of {budget} full predictions after "
                                 f"judging {done} candidate{'' if done == 1 else 's'}, so those not judged may still "
                                 f"meet every aim; {tally.words() or 'no candidate missed'}") from None
    finally:
        tally.predictions += full.search.predictions
        tally.judged += judged
    progress(f"size: full prediction: {full.search.summary()}")
    if sizing is None:
        return None
    predictions = sizing.corners
    worst_gbw = search.worst(predictions, goals[0])
    worst_pm = search.worst(predictions, goals[1])
    worst_gain = search.worst(predictions, goals[2])
    progress(f"size: chose candidate {judged} in the order of judging, {_describe(trial)}, IBIAS "
             f"{sizing.ibias * 1e6:.3g} uA, Iq {sizing.current * 1e6:.3g} uA: least GBW {worst_gbw[1] / 1e6:.3g} MHz "
             f"at {worst_gbw[0]}, least PM {worst_pm[1]:.1f} deg at {worst_pm[0]}, least gain {worst_gain[1]:.1f} dB "
             f"at {worst_gain[0]}")
    return sizing


def _full_figures(tables, sizing, corner):
    """predict() for the search with the headroom figure; an operating point outside the tables misses every aim.

    The headroom figure is the largest shortfall of the stacks and cascode gates checked at the corner, as a negative
    voltage, or 0 when all fit or none is checked there.
    """
    try:
        found = predict(sizing, corner, tables)
    except (gmid.LookupRangeError, HeadroomError, UnsolvedError):
        return {"gbw": None, "pm": None, "gain_db": None, "headroom": None}
    stacks = headroom_at(sizing.targets, corner, found["devices"], found["nodes"])
    found["headroom"] = min([0.0, *(stack.room - stack.need for stack in stacks)])
    return found


def _describe(trial):
    choice = trial.choice
    return (f"pair {choice.pair_gm_id:g}/V L {choice.pair_l:g}, sources {choice.source_gm_id:g}/V L {choice.source_l:g}, "
            f"cascodes {choice.cascode_gm_id:g}/V L {choice.cascode_l:g} and {choice.ncascode_l:g}, mirror {choice.mirror_gm_id:g}/V L "
            f"{choice.mirror_l:g}, sinks {choice.sink_gm_id:g}/V L {choice.sink_l:g}, room {1000 * choice.room:.0f} mV, "
            f"folding sources {choice.fold:g} times the tail, "
            f"tail {trial.currents['tail'] * 1e6:.3g} uA")


def size(targets, tables_root=None, progress=print, budget=None):
    """Size the OTA for the targets at every corner of the set: devices and bias current with their predictions.

    A target out of reach raises ReachError with the nearest miss and the best GBW reached with the other targets
    held. A search that spends its budget of full predictions first raises BudgetError, which is no refusal.
    """
    if targets.block != BLOCK:
        raise SizingError(f"{targets.source}: the folded-cascode sizer takes block = \"{BLOCK}\", not {targets.block!r}")
    tables = Tables(targets, tables_root)
    cache = RoleCache(targets, tables, headroom_corners(targets), targets.corners)
    goals = aims(targets)
    screened = screen_choices(targets, tables, cache, goals, progress)
    tally = Tally()
    sizing = _search(targets, tables, cache, goals, screened, progress, budget=budget, tally=tally)
    if sizing is not None:
        return sizing
    progress(f"size: no candidate meets every aim at every corner and keeps headroom after {tally.predictions} full "
             f"predictions; the candidates fell to {tally.fallen() or 'nothing'}")
    raise out_of_reach(targets, tables, cache, goals, screened, progress, tally)


def out_of_reach(targets, tables, cache, goals, screened, progress, tally=None):
    """The ReachError of the GBW: the nearest miss at the aim and the best GBW reached with the PM and gain held.

    A lower GBW aim moves only candidates that fell to the GBW or PM aim. When none did, every candidate fell to a
    headroom stack, a part, the gain aim or the tables, and the back-off is not tried. Each search of the back-off
    leaves out the choices that fell for such a reason at an aim as high or higher, and the back-off stops at the
    first lower aim whose search shows the same. Each search may make REACH_BUDGET full predictions. One that makes
    them all without a pass counts as a miss of its aim, so the best GBW reported is then the best found, and a
    higher one may be met.
    """
    gbw = goals[0]
    tally = Tally() if tally is None else tally
    words = f"PM {targets.pm:g} deg and gain {targets.gain_db:g} dB"
    head = (f"cannot meet GBW {targets.gbw / 1e6:g} MHz at every corner of the set, which with its prediction bound "
            f"asks for {gbw.show(gbw.least)} predicted")
    nearest = f"; at {gbw.show(gbw.least)} {tally.words()}" if tally.words() else ""
    if tally.examined < tally.screened:
        nearest += f"; the search estimated the cheapest {tally.examined} of {tally.screened} screened choices"
    if not tally.movable:
        return ReachError(f"{head}{nearest}; lowering the GBW cannot change the verdict, because the candidates fell "
                          f"to {tally.fallen() or 'nothing'} and none to the GBW or PM aim")
    # The highest aim at which each settled choice fell
    settled = dict.fromkeys(tally.settled, gbw.least)
    spent = []
    met = []

    def searched(least):
        changed = [replace(goal, least=least) if goal.figure == "gbw" else goal for goal in goals]
        left = [entry for entry in screened if settled.get(entry[2].choice, 0.0) < least]
        progress(f"size: out of reach, trying {gbw.show(least)} on {len(left)} choices")
        found = Tally()
        try:
            sizing = _search(targets, tables, cache, changed, left, lambda line: None, budget=REACH_BUDGET, tally=found)
        except search.BudgetError:
            spent.append(least)
            return None
        finally:
            settled.update((choice, max(least, settled.get(choice, 0.0))) for choice in found.settled)
        if sizing is None:
            # Stop the way down where a lower aim cannot help, but not the bisection above an aim met
            if not met and not found.movable:
                raise search.Unmoved(f"the back-off stopped at {gbw.show(least)}, where lowering the GBW cannot change the "
                              f"verdict, because the candidates fell to {found.fallen() or 'nothing'}")
            return None
        met.append(sizing)
        return search.Winner(sizing, sizing.current, sizing.corners)

    try:
        found = search.reach(searched, gbw, [gbw.least / 2 ** step for step in range(1, 7)])
        stopped = ""
    except search.Unmoved as error:
        found, stopped = None, f"; {error}"
    if spent:
        stopped += (f"; the back-off's search at {', '.join(gbw.show(least) for least in spent)} made its "
                    f"{REACH_BUDGET} full predictions without a pass, so a higher GBW than found may be met")
    if found is None:
        return ReachError(f"{head}: no GBW with {words} at CL {targets.cl * 1e12:g} pF was found{stopped}{nearest}")
    value, corner, winner = found
    return ReachError(f"{head}: the best GBW with {words} at CL {targets.cl * 1e12:g} pF is "
                      f"{gbw.show(value).split(' ', 1)[1]}, at {corner}{stopped}{nearest}", best=winner.candidate,
                      value=value)


# Drawn sizing

# Current of a stack in bias units, and the lengths its bottom device may take, from the stack's own length up
STACK_CURRENTS = (1, 2, 3, 4)
STACK_LENGTHS = (1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
STACK_TOLERANCE = 0.025


def stack_design(table, base_l, diode_l, cascode_density, ibias, aim):
    """The stack that puts its bottom device's VDS within 25 mV of the aim at tt with the least current.

    Returns (bias units of its current, the bottom device's L and units, the diode's units, the VDS reached). The
    diode keeps the density of the cascode it copies. A longer bottom device draws less, so the stack tries its own
    length first and longer ones after, and more current only when no length reaches the aim.
    """
    lengths = [base_l] + [length for length in STACK_LENGTHS if length > base_l]
    best = None
    for count in STACK_CURRENTS:
        current = count * ibias
        diode_units = max(1, int(round(current / cascode_density)))
        for length in lengths:
            try:
                curve = StackCurve.of(table, length, table, diode_l, current / diode_units, aim)
            except gmid.LookupRangeError:
                continue
            for units in range(1, 65):
                try:
                    vds = curve.solve(units, current)
                except gmid.LookupRangeError:
                    break
                miss = abs(vds - aim)
                if best is None or miss < best[-1]:
                    best = (count, length, units, diode_units, vds, miss)
                if vds < aim:
                    break
            if best is not None and best[-1] <= STACK_TOLERANCE:
                return best[:5]
    if best is None:
        raise gmid.LookupRangeError("no bias stack reaches the tables")
    raise SizingError(f"no bias stack puts its bottom device within {1000 * STACK_TOLERANCE:.0f} mV of "
                      f"{1000 * aim:.0f} mV at tt; the nearest reaches {1000 * best[4]:.0f} mV")


def draw(targets, tables, trial):
    """The sizing of a candidate: devices in whole units of table width and the bias current; the stacks sized at tt."""
    kit = kits.kit(targets.kit)
    choice = trial.choice
    roles = trial.roles
    units = dict(trial.units)
    lengths = {name: choice.length(ROLES[name]) for name in DEVICES}
    branch = trial.currents["branch"]
    # PMOS cascode gate stack on MB4
    aim = roles.found["source"]["vdsat"]["tt"] + choice.room
    count, lengths["MB5"], units["MB5"], units["MB6"], _ = stack_design(
        tables.table("tt", "p"), choice.source_l, choice.cascode_l, branch / units["M5"], trial.ibias, aim)
    units["MB4"] = count
    # NMOS cascode gate stack on MB7
    aim = roles.found["mirror"]["vdsat"]["tt"] + choice.room
    count, lengths["MB9"], units["MB9"], units["MB8"], _ = stack_design(
        tables.table("tt", "n"), choice.mirror_l, choice.ncascode_l, branch / units["M7"], trial.ibias, aim)
    units["MB7"] = count * units["MB3"]
    keys = {"n": targets.pair, "p": targets.load}
    devices = {}
    for name in DEVICES:
        key = keys[POLARITY[ROLES[name]]]
        device = kit.device(key)
        devices[name] = Device(name, key, device.name, lengths[name], units[name], device.table_w)
    return Sizing(targets, choice, devices, trial.ibias)


def output_reach(sizing, corner, tables, predicted, drop_db=reach.DROP_DB):
    """Distances of the output's reach from VSS and VDD, where the DC gain falls drop_db under its peak.

    The output's cascodes M6 and M8 keep their currents while OUT moves, and their VDS follow it from the
    folding node X2 and the mirror's node Z2, which the cascode gates hold.
    """
    values, nodes = predicted["devices"], predicted["nodes"]
    vdd = tables.vdd(corner)
    p, n = tables.table(corner, "p"), tables.table(corner, "n")
    devices = sizing.devices
    gm = values["M2"]["gm"]
    below = values["M4"]["gds"] + values["M2"]["gds"]

    def gain_db(level):
        up_device = reach.device_at(p, devices["M6"].l, devices["M6"].units, nodes["X2"] - level, vdd - nodes["X2"],
                                    values["M6"]["id"])
        down_device = reach.device_at(n, devices["M8"].l, devices["M8"].units, level - nodes["Z2"], nodes["Z2"],
                                      values["M8"]["id"])
        up = (up_device["gm"] + up_device["gmb"]) / up_device["gds"] / below
        down = (down_device["gm"] + down_device["gmb"]) / down_device["gds"] / values["M10"]["gds"]
        return 20 * math.log10(gm * up * down / (up + down))

    return reach.reach(gain_db, vdd, nodes["OUT"], drop_db)


# Netlist

def sizing_from_netlist(targets, text, ibias):
    """The sizing that a cell netlist draws, with the bias current it was sized for; the choice is not known."""
    kit = kits.kit(targets.kit)
    unit = kit.length_unit
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("XM"):
            continue
        name = words[0][1:].upper()
        if name not in ROLES:
            raise SizingError(f"the netlist holds {words[0]}, which the folded cascode does not have")
        try:
            fields = dict(word.split("=", 1) for word in words[6:])
            width, length = (float(fields[key].removesuffix(unit) if unit else fields[key]) for key in ("w", "l"))
            units = int(fields.get("m", 1))
        except (KeyError, ValueError) as error:
            raise SizingError(f"cannot read the size of {words[0]}: {line!r}") from error
        key = kit.device_key(words[5])
        devices[name] = Device(name, key, words[5], length, units, width)
    missing = [name for name in DEVICES if name not in devices]
    if missing:
        raise SizingError(f"the netlist lacks {', '.join(missing)}")
    return Sizing(targets, None, {name: devices[name] for name in DEVICES}, ibias)
