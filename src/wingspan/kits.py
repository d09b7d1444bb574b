"""Process kit facts"""

import math
import os
from dataclasses import dataclass, field
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    least_l: float
    least_w: float
    table_w: float = 5.0


@dataclass(frozen=True)
class Sweep:
    """The bias grid of a kit's gm/ID tables, in volts."""
    vgs_step: float
    vds_start: float
    vds_step: float
    vsb_step: float
    vsb_stop: float
    # VSB stops of devices, by key, that end their grid elsewhere in the same steps
    vsb_stops: dict = field(default_factory=dict)

    def vgs(self, vdd):
        return _grid(0.0, vdd, self.vgs_step)

    def vds(self, vdd):
        return _grid(self.vds_start, vdd, self.vds_step)

    def vsb(self, device_key=None):
        return _grid(0.0, self.vsb_stops.get(device_key, self.vsb_stop), self.vsb_step)


def _grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return tuple(round(start + index * step, 6) for index in range(count))


@dataclass(frozen=True)
class LengthGrid:
    """How a kit places the L values of its tables, in um.

    Each model bin (or the whole range, where the models are not binned) gets its lower end, a point just under
    its upper end and points between, spaced in log L and drawn toward the lower end by power.
    """
    points: int
    power: float
    longest: float
    # Give bins whose lower end lies under short_below this many points instead, because short channels bend more
    short_points: int = 0
    short_below: float = 0.0
    # Model files, under PDK_ROOT, whose .model cards give the bins; none where the models are not binned
    bin_files: tuple = ()
    # Place the top point this far under a bin's upper end, because a point on the edge belongs to the bin above
    under: float = 1e-4


@dataclass(frozen=True)
class Refusal:
    """A range of L, low < L < high in um, that a table answers no lookup in, with the reason; both ends are grid values."""
    device_key: str
    corners: tuple
    low: float
    high: float
    reason: str


@dataclass(frozen=True)
class OperatingPoint:
    """How a kit's device model names its operating-point values."""
    prefix: str
    names: dict
    # Negate these, because the model reports them as dQg/dV, and add these overlap terms
    negate: tuple = ()
    overlap: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Body:
    """One drawn form of a kit's capacitor or resistor: its instance line and the drawn sizes it allows, in um.

    A capacitor's size is the side of a square plate. A resistor's size is its length at the body's fixed width.
    card holds tc1, tc2 and tnom of the resistor body's model card, as the kit's model file gives them.
    """
    key: str
    kind: str
    model: str
    line: str
    least: float
    most: float
    width: float = 0.0
    # Leave bodies whose simulated value ignores temperature out of every bias current (design review V4)
    sets_bias: bool = True
    card: tuple = ()

    def instance(self, name, plus, minus, body, size):
        """One instance line of this body at a drawn size."""
        return self.line.format(name=name, plus=plus, minus=minus, body=body, w=self.width, l=size)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    # Mark the corners that the locked limits name; the others serve the sizers' headroom checks alone
    spec: bool = True


@dataclass(frozen=True)
class Kit:
    name: str
    vdd: float
    vdd_low: float
    devices: dict
    corners: dict
    environment: dict = field(default_factory=dict)
    init: tuple = ()
    init_file: str = ""
    sweep: Sweep = None
    operating_point: OperatingPoint = None
    length_unit: str = ""
    model_files: tuple = ()
    capacitors: tuple = ()
    resistors: tuple = ()
    length: LengthGrid = None
    refusals: tuple = ()

    def __post_init__(self):
        unknown = sorted(set(self.sweep.vsb_stops) - set(self.devices)) if self.sweep else []
        if unknown:
            raise KitError(f"kit {self.name} gives a VSB stop to {', '.join(unknown)}, which is no device of the kit")

    def device(self, key):
        if key not in self.devices:
            raise KitError(f"kit {self.name} has no device {key!r}; it has {', '.join(sorted(self.devices))}")
        return self.devices[key]

    def device_key(self, name):
        """The key of a device given by key or by model name."""
        if name in self.devices:
            return name
        for key, device in self.devices.items():
            if device.name == name:
                return key
        raise KitError(f"kit {self.name} has no device {name!r}; it has {', '.join(sorted(self.devices))}")

    def body(self, key):
        """A capacitor or resistor body by key."""
        for body in (*self.capacitors, *self.resistors):
            if body.key == key:
                return body
        known = ", ".join(body.key for body in (*self.capacitors, *self.resistors))
        raise KitError(f"kit {self.name} has no passive body {key!r}; it has {known}")

    def corner(self, name):
        if name not in self.corners:
            raise KitError(f"kit {self.name} has no corner {name!r}; it has {', '.join(self.corners)}")
        return self.corners[name]

    def model_lines(self, corner_name):
        """The lines that load this kit's models at one corner."""
        corner = self.corner(corner_name)
        root = pdk_root()
        if self.name == "sky130":
            library = root / "sky130A/libs.tech/combined/sky130.lib.spice"
            return [f".lib {library} {corner.process}"]
        folder = root / "ihp-sg13g2/libs.tech/ngspice/models"
        return [f".lib {folder}/cornerMOSlv.lib mos_{corner.process}"]

    def header_lines(self, corner_name):
        """The lines that load transistor, resistor and capacitor models at one corner, passives at the corner's own speed."""
        corner = self.corner(corner_name)
        root = pdk_root()
        if self.name == "sky130":
            # Write the section out, because the kit's own sections pair every transistor corner with typical passives
            folder = root / "sky130A/libs.tech/combined"
            res = {"typ": "nom"}.get(corner.res, corner.res)
            cap = {"typ": "nom"}.get(corner.cap, corner.cap)
            rescap = "res_typical__cap_typical" if corner.res == "typ" else f"res_{corner.res}__cap_{corner.cap}"
            lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                     ".param process_mc_factor=1", ".param mismatch_factor=1"]
            files = [f"continuous/parameters_fet_{corner.process}.spice", f"continuous/parameters_res_{res}.spice",
                     f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
                     "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                     "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
                     f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
                     f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
            return lines + [f".include {folder / name}" for name in files]
        folder = root / "ihp-sg13g2/libs.tech/ngspice/models"
        return [f".lib {folder}/cornerMOSlv.lib mos_{corner.process}", f".lib {folder}/cornerRES.lib res_{corner.res}",
                f".lib {folder}/cornerCAP.lib cap_{corner.cap}"]

    def vsb_grid(self, device_key):
        """The VSB values of a device's tables, in volts."""
        return self.sweep.vsb(self.device_key(device_key))

    def length_bins(self, device_key):
        """The model bins (lmin, lmax) in um of a device at its table W; one open range where the models are not binned."""
        device = self.device(device_key)
        if not self.length.bin_files:
            return ((device.least_l, math.inf),)
        from wingspan import bins

        return bins.read([pdk_root() / name for name in self.length.bin_files], device.name, device.table_w)

    def length_grid(self, device_key):
        """The L values of a device's tables, in um: each bin gridded on its own up to the kit's longest L."""
        device = self.device(device_key)
        rule = self.length
        found = []
        for low, high in self.length_bins(device_key):
            low = max(low, device.least_l)
            if high <= low or low > rule.longest:
                continue
            if low == rule.longest:
                found.append(low)
                continue
            top = min(high * (1 - rule.under), rule.longest)
            count = rule.short_points if low < rule.short_below else rule.points
            for index in range(count):
                fraction = (index / (count - 1)) ** rule.power
                found.append(float(f"{low * (top / low) ** fraction:.5g}"))
        grid = tuple(sorted(set(found)))
        if not grid or grid[0] != device.least_l:
            raise KitError(f"kit {self.name}: the L grid of {device.name} does not start at its least L of {device.least_l} um")
        return grid

    def headroom_corners(self):
        """The corners that serve the sizers' headroom checks alone."""
        return tuple(name for name, corner in self.corners.items() if not corner.spec)

    def spec_corners(self):
        """The corners of the locked limits, in the kit's order, without the headroom corners."""
        return tuple(name for name, corner in self.corners.items() if corner.spec)

    def table_corner(self, corner_name):
        """The corner whose table serves this one: the first with the same model corner and temperature."""
        corner = self.corner(corner_name)
        for name, other in self.corners.items():
            if (other.process, other.temp) == (corner.process, corner.temp):
                return name
        return corner_name

    def table_corners(self):
        """The corners that need a table of their own."""
        return tuple(name for name in self.corners if self.table_corner(name) == name)

    def op_vector(self, device_key, instance, quantity):
        """The ngspice vector of one operating-point value of a device instance inside its subcircuit."""
        device = self.device(device_key)
        return f"@{self.operating_point.prefix}.{instance}.{self.operating_point.prefix}{device.name}[{quantity}]"

    def model_paths(self):
        """The model and library files whose contents decide a table."""
        root = pdk_root()
        found = []
        for pattern in self.model_files:
            found += sorted(path for path in root.glob(pattern) if path.is_file())
        if not found:
            raise KitError(f"kit {self.name} finds no model files under {root}; PDK_ROOT must name the folder that holds the kits")
        return found

    def run_environment(self):
        """The environment of every ngspice run of this kit."""
        # Set PDK_ROOT too, because the SG13G2 .spiceinit reads it and the default here may be all there is.
        return {**os.environ, "PDK_ROOT": str(pdk_root()), **self.environment}

    def spiceinit(self):
        """The lines of the .spiceinit that goes beside every deck of this kit."""
        lines = ["set num_threads=1", *self.init]
        if self.init_file:
            path = pdk_root() / self.init_file
            if not path.is_file():
                raise KitError(f"kit {self.name} needs {path}; PDK_ROOT must name the folder that holds the kits")
            lines += path.read_text().splitlines()
        return lines


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


_CORNER_TABLE = [
    ("tt", "tt", 27, "typ"),
    ("ss_hot", "ss", 125, "high"),
    ("ss_cold", "ss", -40, "high"),
    ("ff_hot", "ff", 125, "low"),
    ("ff_cold", "ff", -40, "low"),
    ("sf", "sf", 27, "typ"),
    ("fs", "fs", 27, "typ"),
]


# Check headroom at sf and fs at -40 C and the lowest supply too, with passives typical as at sf and fs
_HEADROOM_TABLE = [
    ("sf", "sf", -40, "typ"),
    ("fs", "fs", -40, "typ"),
]


def _corners(vdd, vdd_low, low_suffix, passive):
    """The spec corners in the order of the locked limits, then the headroom corners at the lowest supply."""
    found = {}
    for name, process, temp, speed in _CORNER_TABLE:
        found[name] = Corner(name, process, vdd, temp, passive[speed], passive[speed])
    low_name = f"slow_{low_suffix}"
    found[low_name] = Corner(low_name, "ss", vdd_low, -40, passive["high"], passive["high"])
    for prefix, process, temp, speed in _HEADROOM_TABLE:
        name = f"{prefix}_{low_suffix}"
        found[name] = Corner(name, process, vdd_low, temp, passive[speed], passive[speed], spec=False)
    return found


# Refuse these L ranges, because a cubic in log L misses a dense sweep inside them by more than 1%
# (guide "gm/ID tables", section "Refused L ranges")
EVERY_CORNER_BUT_FF_HOT = ("tt", "ss_hot", "ss_cold", "ff_cold", "sf", "fs")
SKY130_REFUSALS = (
    Refusal("nfet", ("ff_cold",), 0.15121, 0.16413, "gm misses the dense sweep by up to 24.8%"),
    Refusal("nfet", ("ff_hot", "ff_cold"), 0.18263, 0.1941, "gds misses the dense sweep by up to 9.4%"),
    Refusal("nfet", ("ff_cold",), 0.53197, 0.69001, "gds misses the dense sweep by up to 1.4%"),
    Refusal("nfet", ("ff_hot",), 0.59582, 0.69001, "gds misses the dense sweep by up to 1.1%"),
    Refusal("nfet_lvt", ("ss_hot", "ss_cold"), 0.23551, 0.24998, "gds misses the dense sweep by up to 1.7%"),
    Refusal("nfet_lvt", EVERY_CORNER_BUT_FF_HOT, 2, 2.76, "gds misses the dense sweep by up to 13.4%"),
    Refusal("nfet_lvt", ("ff_hot",), 2, 3.9996, "gds misses the dense sweep by up to 18.3%"),
    Refusal("nfet_lvt", EVERY_CORNER_BUT_FF_HOT, 3.284, 3.9996, "gds misses the dense sweep by up to 1.7%"),
    Refusal("pfet_lvt", ("ff_cold",), 0.82099, 0.9999, "gm misses the dense sweep by up to 1.9%"),
    Refusal("pfet_lvt", ("ss_cold",), 1.108, 1.4998, "gm misses the dense sweep by up to 2.1%"),
    # Headroom corners, from their own dense sweep
    Refusal("nfet", ("sf_1v62",), 0.59582, 0.69001, "gds misses the dense sweep by up to 1.1%"),
    Refusal("nfet", ("fs_1v62",), 0.53197, 0.69001, "gds misses the dense sweep by up to 1.1%"),
    Refusal("nfet_lvt", ("sf_1v62", "fs_1v62"), 2, 2.76, "gds misses the dense sweep by up to 6.0%"),
    Refusal("nfet_lvt", ("sf_1v62", "fs_1v62"), 3.284, 3.9996, "gds misses the dense sweep by up to 1.3%"),
    Refusal("pfet_lvt", ("fs_1v62",), 0.82099, 0.9999, "gm misses the dense sweep by up to 2.3%"),
    Refusal("pfet_lvt", ("sf_1v62",), 1.108, 1.4998, "gm misses the dense sweep by up to 2.7%"),
)

# Resistor bodies in the order that the passives layer tries them: the high-resistance poly first, as the sizers
# have always drawn Rz, then the low-resistance poly for small values, then the highest-resistance poly last, because
# ngspice ignores its temperature coefficient (design review V4). Cards from continuous/models_resistors.spice.
SKY130_HIGH_PO_WIDTHS = ("0p35", "0p69", "1p41", "2p85", "5p73")
SKY130_RESISTORS = (
    *(Body(f"res_high_po_{width}", "resistor", f"sky130_fd_pr__res_high_po_{width}",
           f"X{{name}} {{plus}} {{minus}} {{body}} sky130_fd_pr__res_high_po_{width} l={{l:g}}", least=0.5, most=100.0,
           width=float(width.replace("p", ".")), card=(0.514e-3, 0.122e-5, 30.0)) for width in SKY130_HIGH_PO_WIDTHS),
    # The generic poly resistor has no body terminal and no parasitic capacitance in its model
    *(Body(f"res_generic_po_{width:g}".replace(".", "p"), "resistor", "sky130_fd_pr__res_generic_po",
           "X{name} {plus} {minus} sky130_fd_pr__res_generic_po w={w:g} l={l:g}", least=0.5, most=100.0, width=width,
           card=(8.916e-4, 8.443e-7, 27.0)) for width in (0.33, 1.0, 2.0, 5.0)),
    *(Body(f"res_xhigh_po_{width}", "resistor", f"sky130_fd_pr__res_xhigh_po_{width}",
           f"X{{name}} {{plus}} {{minus}} {{body}} sky130_fd_pr__res_xhigh_po_{width} l={{l:g}}", least=0.5, most=100.0,
           width=float(width.replace("p", ".")), sets_bias=False, card=(-2.47e-3, 2.7e-6, 25.0))
      for width in SKY130_HIGH_PO_WIDTHS),
)

# SG13G2 resistor bodies: the doped poly first, as the sizers have always drawn Rz, then the high-resistance poly,
# then the silicided poly for small values. Cards from models/resistors_mod.lib; r3_cmc takes tnom at 27 C.
SG13G2_RESISTORS = tuple(
    Body(f"{model}_{width:g}".replace(".", "p"), "resistor", model,
         f"X{{name}} {{plus}} {{minus}} {{body}} {model} w={{w:g}}u l={{l:g}}u", least=0.5, most=100.0, width=width,
         card=card)
    for model, card in (("rppd", (170e-6, 0.4e-6, 27.0)), ("rhigh", (-2300e-6, 2.1e-6, 27.0)),
                        ("rsil", (3100e-6, 0.3e-6, 27.0)))
    for width in (0.5, 1.0, 2.0, 5.0))

SKY130 = Kit(
    name="sky130",
    vdd=1.8,
    vdd_low=1.62,
    devices={
        "nfet": Device("sky130_fd_pr__nfet_01v8", "n", 0.15, 0.42),
        "pfet": Device("sky130_fd_pr__pfet_01v8", "p", 0.15, 0.42),
        "nfet_lvt": Device("sky130_fd_pr__nfet_01v8_lvt", "n", 0.15, 0.42),
        "pfet_lvt": Device("sky130_fd_pr__pfet_01v8_lvt", "p", 0.35, 0.42),
    },
    corners=_corners(1.8, 1.62, "1v62", {"typ": "typ", "high": "high", "low": "low"}),
    environment={"PDK": "sky130A"},
    init=("set ngbehavior=hsa",),
    # Sweep the low-threshold pairs to the supply, because the rail-to-rail input stage lifts their sources near it
    sweep=Sweep(vgs_step=0.025, vds_start=0.05, vds_step=0.05, vsb_step=0.2, vsb_stop=1.2,
                vsb_stops={"nfet_lvt": 1.8, "pfet_lvt": 1.8}),
    operating_point=OperatingPoint(
        prefix="m",
        names={"id": "id", "gm": "gm", "gds": "gds", "gmb": "gmbs", "cgg": "cgg", "cgs": "cgs", "cgd": "cgd",
               "cdd": "cdd", "cdg": "cdg", "cds": "cds", "csg": "csg", "csd": "csd", "css": "css", "vth": "vth",
               "vdsat": "vdsat"},
        negate=("cgs", "cgd", "cdg", "cds", "csg", "csd"),
        overlap={"cgg": ("cgso", "cgdo", "cgbo"), "cgs": ("cgso",), "cgd": ("cgdo",), "cdg": ("cgdo",), "csg": ("cgso",),
                 "cdd": ("cgdo", "capbd"), "css": ("cgso", "capbs")},
    ),
    model_files=("sky130A/libs.tech/combined/**/*.spice",),
    # Grid each bin densely, because some bins bend sharply near their lower ends (guide "gm/ID tables")
    length=LengthGrid(points=6, power=1.5, longest=8.0, short_points=9, short_below=0.5,
                      bin_files=("sky130A/libs.tech/combined/continuous/models_fet.spice",)),
    refusals=SKY130_REFUSALS,
    capacitors=(Body("cap_mim_m3_1", "capacitor", "sky130_fd_pr__cap_mim_m3_1",
                     "X{name} {plus} {minus} sky130_fd_pr__cap_mim_m3_1 w={l:g} l={l:g}", least=4.0, most=30.0),),
    resistors=SKY130_RESISTORS,
)

SG13G2 = Kit(
    name="sg13g2",
    vdd=1.2,
    vdd_low=1.08,
    devices={
        "nfet": Device("sg13_lv_nmos", "n", 0.13, 0.15),
        "pfet": Device("sg13_lv_pmos", "p", 0.13, 0.15),
    },
    corners=_corners(1.2, 1.08, "1v08", {"typ": "typ", "high": "wcs", "low": "bcs"}),
    # The kit's .spiceinit finds the PSP library through $PDK, and this machine exports PDK=sky130A.
    environment={"PDK": "ihp-sg13g2"},
    # Copy the kit's own .spiceinit beside each deck, because only it loads the PSP models (OSDI).
    init_file="ihp-sg13g2/libs.tech/ngspice/.spiceinit",
    sweep=Sweep(vgs_step=0.02, vds_start=0.04, vds_step=0.04, vsb_step=0.1, vsb_stop=0.8),
    # PSP reports the intrinsic transcapacitances as -dQi/dVj, and the overlap and junction capacitances apart
    operating_point=OperatingPoint(
        prefix="n",
        names={"id": "ids", "gm": "gm", "gds": "gds", "gmb": "gmb", "cgg": "cgg", "cgs": "cgs", "cgd": "cgd",
               "cdd": "cdd", "cdg": "cdg", "cds": "cds", "csg": "csg", "csd": "csd", "css": "css", "vth": "vth",
               "vdsat": "vdss"},
        overlap={"cgg": ("cgsol", "cgdol"), "cgs": ("cgsol",), "cgd": ("cgdol",), "cdg": ("cgdol",), "csg": ("cgsol",),
                 "cdd": ("cgdol", "cjd"), "css": ("cgsol", "cjs")},
    ),
    length_unit="u",
    model_files=("ihp-sg13g2/libs.tech/ngspice/models/*", "ihp-sg13g2/libs.tech/ngspice/osdi/psp103*.osdi",
                 "ihp-sg13g2/libs.tech/ngspice/.spiceinit"),
    length=LengthGrid(points=20, power=1.5, longest=8.0),
    capacitors=(Body("cap_cmim", "capacitor", "cap_cmim", "X{name} {plus} {minus} cap_cmim w={l:g}u l={l:g}u",
                     least=4.0, most=70.0),),
    resistors=SG13G2_RESISTORS,
)

KITS = {"sky130": SKY130, "sg13g2": SG13G2}


def kit(name):
    if name not in KITS:
        raise KitError(f"no kit {name!r}; the kits are {', '.join(KITS)}")
    return KITS[name]
