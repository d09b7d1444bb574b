"""Process kit facts"""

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
    l_grid: tuple = ()


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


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

    def device(self, key):
        if key not in self.devices:
            raise KitError(f"kit {self.name} has no device {key!r}; it has {', '.join(sorted(self.devices))}")
        return self.devices[key]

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


def _corners(vdd, low_name, vdd_low, passive):
    found = {}
    for name, process, temp, speed in _CORNER_TABLE:
        found[name] = Corner(name, process, vdd, temp, passive[speed], passive[speed])
    found[low_name] = Corner(low_name, "ss", vdd_low, -40, passive["high"], passive["high"])
    return found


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
    corners=_corners(1.8, "slow_1v62", 1.62, {"typ": "typ", "high": "high", "low": "low"}),
    environment={"PDK": "sky130A"},
    init=("set ngbehavior=hsa",),
)

SG13G2 = Kit(
    name="sg13g2",
    vdd=1.2,
    vdd_low=1.08,
    devices={
        "nfet": Device("sg13_lv_nmos", "n", 0.13, 0.15),
        "pfet": Device("sg13_lv_pmos", "p", 0.13, 0.15),
    },
    corners=_corners(1.2, "slow_1v08", 1.08, {"typ": "typ", "high": "wcs", "low": "bcs"}),
    # The kit's .spiceinit finds the PSP library through $PDK, and this machine exports PDK=sky130A.
    environment={"PDK": "ihp-sg13g2"},
    # Copy the kit's own .spiceinit beside each deck, because only it loads the PSP models (OSDI).
    init_file="ihp-sg13g2/libs.tech/ngspice/.spiceinit",
)

KITS = {"sky130": SKY130, "sg13g2": SG13G2}


def kit(name):
    if name not in KITS:
        raise KitError(f"no kit {name!r}; the kits are {', '.join(KITS)}")
    return KITS[name]
