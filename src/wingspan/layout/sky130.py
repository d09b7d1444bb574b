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
