"""SKY130 layout facts"""

from dataclasses import dataclass

from wingspan.layout.script import LayoutError, um

# Distances are whole nanometres on Magic's 5 nm grid.

# Magic's sky130 generator: gate to poly contact centre, by model
GATE_TO_POLY_CONTACT = {
    "sky130_fd_pr__nfet_01v8": 275,
    "sky130_fd_pr__nfet_01v8_lvt": 275,
    "sky130_fd_pr__pfet_01v8": 320,
    "sky130_fd_pr__pfet_01v8_lvt": 320,
}
GATE_TO_DIFF_CONTACT = 145
DIFF_EXTENSION = 290
CONTACT_HALF = 85
POLY_SURROUND = 80
POLY_BAR_HALF = 115

# Via pads, half sizes as Magic draws the contact types
VIA1_HALF = 130
VIA2_HALF = 140
VIA3_HALF = 160


def nm(size, name):
    """A size in um as whole nanometres on the 10 nm grid, which keeps every half size on Magic's grid."""
    drawn = int(round(size * 100)) * 10
    # Refuse a size that the grid moves by more than half the 1% that LVS allows.
    if abs(drawn - size * 1000) > 0.005 * size * 1000:
        raise LayoutError(f"{name} is {size:g} um, which the 10 nm drawing grid moves to {drawn / 1000:g} um; "
                          "choose a size that is a multiple of 0.01 um")
    return drawn


@dataclass(frozen=True)
class UnitCell:
    """One transistor unit from magic::gencell, nf = 1, gate contacts at both ends, no guard ring.

    The generator centres the unit on its origin. Gate is vertical, drain on the left.
    """

    model: str
    w: int
    l: int

    def __post_init__(self):
        if self.model not in GATE_TO_POLY_CONTACT:
            raise LayoutError(f"no Magic generator known for {self.model}; known: {', '.join(GATE_TO_POLY_CONTACT)}")
        if self.w < 420 or self.l < 150:
            raise LayoutError(f"{self.model} unit w = {um(self.w)} um, l = {um(self.l)} um is below the kit minimum")

    @property
    def polarity(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def key(self):
        return f"{self.model}_w{self.w}_l{self.l}"

    @property
    def half_width(self):
        """Half the diffusion width, drain side to source side."""
        return self.l // 2 + DIFF_EXTENSION

    @property
    def terminal_x(self):
        """Offset of the drain (left) and source (right) contact centres."""
        return self.l // 2 + GATE_TO_DIFF_CONTACT

    @property
    def gate_y(self):
        """Offset of the top and bottom poly contact centres."""
        return self.w // 2 + GATE_TO_POLY_CONTACT[self.model]

    @property
    def gate_bar_half(self):
        """Half the length of the metal1 on a poly contact."""
        return max((self.l - 2 * POLY_SURROUND) // 2, CONTACT_HALF) + 60

    @property
    def below(self):
        """Reach below the origin, to the bottom poly contact's edge."""
        return self.gate_y + CONTACT_HALF + POLY_SURROUND

    @property
    def above(self):
        """Reach above the origin, to the top of the gate's via pad."""
        return self.gate_y + GATE_VIA_LIFT + VIA1_HALF + 50

    def generator(self):
        return (f"sky130::{self.model} w {um(self.w)} l {um(self.l)} nf 1 m 1 guard 0 topc 1 botc 1 "
                "full_metal 1 viasrc 100 viadrn 100 viagate 100")


# A poly contact's metal1 on a short gate is under the metal1 least area; widen it to this half length.
GATE_BAR_LEAST = 185

# The gate via sits a little above the poly contact, so that its pad keeps clear of the drain and source metal.
GATE_VIA_LIFT = 50
# Drain and source vias sit at the bottom of the diffusion, on the contact strip.
TERMINAL_VIA_RISE = 180


# Passives from Magic's sky130 generators. A pin is where a passive's terminal leaves for its track: on metal1 at a
# resistor's end, on the guard ring's local interconnect for its body, and on a metal4 tab above a capacitor.
MCON_HALF = 85
PIN_PAD_HALF = 250
TAB_HALF = 170

# The MIM generator centres the bottom plate's metal3, which reaches 0.2 um past the capacitor layer on the left and
# 1.66 um on the right, where a via3 strip brings it up to metal4.
MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1",)
MIM_SHIFT = 730
MIM_BOTTOM_SURROUND = 200
MIM_STRIP_X = 670
MIM_TOP_INSET = 195
# Keep other metal3 this far from the capacitor layer (capm.11), so the pins sit this high above the plate.
MIM_METAL3_SPACE = 1340
MIM_PIN_RISE = MIM_METAL3_SPACE + PIN_PAD_HALF + 10

# The poly resistor generator draws its body 0.08 um short at each end (l_delta), a contact 2.16 um long beyond
# each end, a p-tap guard ring of local interconnect around it and a p-well under all.
RESISTOR_FAMILY = "sky130_fd_pr__res_high_po_"
RESISTOR_END_CONTACT = 1000
RESISTOR_GUARD_SIDE = 565
RESISTOR_WELL_END = 2910
RESISTOR_WELL_SIDE = 830


@dataclass(frozen=True)
class Pin:
    """Where a passive's terminal leaves for its track, relative to the passive's origin."""

    terminal: str
    x: int
    y: int
    layer: str
    # Start the metal4 tab of a capacitor pin here, inside the plate or the contact strip.
    tab: int = 0


@dataclass(frozen=True)
class MimCapacitor:
    """One MIM capacitor from Magic's generator, its plate w wide and l long, the bottom plate's contact on the right.

    The top plate is metal4 over the capacitor layer and the bottom plate metal3 under it. The generator centres
    the cell on its origin.
    """

    model: str
    w: int
    l: int
    kind = "capacitor"
    orientation = 0

    def __post_init__(self):
        if self.model not in MIM_MODELS:
            raise LayoutError(f"no Magic generator known for {self.model}; known: {', '.join(MIM_MODELS)}")

    @property
    def key(self):
        return f"{self.model}_w{self.w}_l{self.l}"

    @property
    def box(self):
        """The bottom plate's metal3, which holds everything but the pins."""
        half_x = self.w // 2 + MIM_SHIFT + MIM_BOTTOM_SURROUND
        half_y = self.l // 2 + MIM_BOTTOM_SURROUND
        return (-half_x, -half_y, half_x, half_y)

    def pins(self):
        y = self.l // 2 + MIM_PIN_RISE
        return [Pin("top", -MIM_SHIFT, y, "m4", self.l // 2 - MIM_TOP_INSET - 200),
                Pin("bottom", self.w // 2 + MIM_STRIP_X, y, "m4", self.l // 2)]

    def generator(self):
        return f"sky130::{self.model} w {um(self.w)} l {um(self.l)}"


@dataclass(frozen=True)
class PolyResistor:
    """One high-resistance poly resistor from Magic's generator, with its p-tap guard ring.

    The generator draws it along y and centres it on its origin. The layout turns it by 90 degrees, so that it lies
    along x with its first end on the left.
    """

    model: str
    w: int
    l: int
    kind = "resistor"
    orientation = 90

    def __post_init__(self):
        if not self.model.startswith(RESISTOR_FAMILY):
            raise LayoutError(f"no Magic generator known for {self.model}; known: {RESISTOR_FAMILY}*")

    @property
    def key(self):
        return f"{self.model}_l{self.l}"

    @property
    def box(self):
        """The p-well under the resistor and its guard ring."""
        half_x = self.l // 2 + RESISTOR_WELL_END
        half_y = self.w // 2 + RESISTOR_WELL_SIDE
        return (-half_x, -half_y, half_x, half_y)

    def pins(self):
        end = self.l // 2 + RESISTOR_END_CONTACT
        return [Pin("plus", -end, 0, "m1"), Pin("minus", end, 0, "m1"),
                Pin("body", 0, self.w // 2 + RESISTOR_GUARD_SIDE, "li")]

    def generator(self):
        return f"sky130::{self.model} l {um(self.l)}"


def passive_cell(device, name):
    """The drawn cell of a sized capacitor or resistor."""
    w = nm(device.w, f"the width of {name}")
    l = nm(device.l, f"the length of {name}")
    if device.kind == "capacitor":
        return MimCapacitor(device.model, w, l)
    return PolyResistor(device.model, w, l)
