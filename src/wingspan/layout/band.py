"""Band of passives below the rows"""

from dataclasses import dataclass, field

from wingspan.layout import sky130
from wingspan.layout.rows import TRACK_PITCH, TRACK_SPACE
from wingspan.layout.script import LayoutError

# Distances in nanometres
PASSIVE_GAP = 1400
# Leave this much between a shelf's lane and the shelf or tap ring above. A MIM's capacitor layer there then lies
# 1.41 um from the lane's top track, past the 1.34 um of capm.11.
LANE_GAP = 700
# Keep trunks this far beside and below a capacitor, its pins and their tabs.
CAPACITOR_KEEPOUT = 500


@dataclass
class Passive:
    """One drawn capacitor or resistor of the schematic, with the nets of its terminals."""

    name: str
    cell: object
    nets: dict
    x: int = 0
    y: int = 0

    @property
    def box(self):
        x1, y1, x2, y2 = self.cell.box
        return (self.x + x1, self.y + y1, self.x + x2, self.y + y2)

    @property
    def width(self):
        x1, _, x2, _ = self.cell.box
        return x2 - x1

    @property
    def reach(self):
        """Top of the pins and their pads above the box's top edge, at least nothing."""
        top = max(pin.y + sky130.PIN_PAD_HALF for pin in self.cell.pins())
        return max(top - self.cell.box[3], 0)

    def pins(self):
        """Net, pin and absolute x and y of every terminal."""
        return [(self.nets[pin.terminal], pin, self.x + pin.x, self.y + pin.y) for pin in self.cell.pins()]

    @property
    def extent(self):
        """The box with the pins above it."""
        x1, y1, x2, y2 = self.box
        return (x1, y1, x2, y2 + self.reach)


@dataclass
class Shelf:
    """Passives side by side, their tops in line, under a lane with one metal3 track for each net they touch."""

    passives: list
    top: int = 0
    tracks: dict = field(default_factory=dict)

    @property
    def width(self):
        return sum(passive.width for passive in self.passives) + PASSIVE_GAP * (len(self.passives) - 1)

    @property
    def height(self):
        return max(passive.cell.box[3] - passive.cell.box[1] for passive in self.passives)

    @property
    def nets(self):
        found = []
        for passive in self.passives:
            for net, *_ in passive.pins():
                if net not in found:
                    found.append(net)
        return found

    @property
    def lane(self):
        """The height of the lane above the shelf's top, pins and tracks."""
        reach = max(passive.reach for passive in self.passives)
        return reach + 2 * TRACK_SPACE + len(self.nets) * TRACK_PITCH

    def place(self, left, bottom):
        """Passives from `left`, their tops in line at bottom + height, and the lane's tracks above."""
        self.top = bottom + self.height
        x = left
        for passive in self.passives:
            x1, _, _, y2 = passive.cell.box
            passive.x = x - x1
            passive.y = self.top - y2
            x += passive.width + PASSIVE_GAP
        reach = max(passive.reach for passive in self.passives)
        first = self.top + reach + TRACK_SPACE + TRACK_PITCH // 2
        self.tracks = {net: first + index * TRACK_PITCH for index, net in enumerate(self.nets)}
        return self.top + self.lane


def fill(passives, width):
    """Shelves from the top down, each as full as `width` allows."""
    shelves = []
    for passive in passives:
        if shelves and shelves[-1].width + PASSIVE_GAP + passive.width <= width:
            shelves[-1].passives.append(passive)
        else:
            shelves.append(Shelf([passive]))
    return shelves


def pack(passives, width):
    """Shelves of resistors above shelves of capacitors, so that trunks to the lower lanes pass only resistors.

    The resistors' last shelf takes the capacitors too when they all fit beside them.
    """
    resistors = fill([passive for passive in passives if passive.cell.kind == "resistor"], width)
    capacitors = fill([passive for passive in passives if passive.cell.kind == "capacitor"], width)
    if resistors and len(capacitors) == 1 and resistors[-1].width + PASSIVE_GAP + capacitors[0].width <= width:
        resistors[-1].passives += capacitors.pop().passives
    return resistors + capacitors


@dataclass
class Band:
    """Shelves of passives stacked from y = 0 up to the bottom of the lowest tap ring."""

    passives: list
    shelves: list = field(default_factory=list)
    top: int = 0

    def place(self, left, width):
        """Shelves as wide as `width` from the bottom up, each centred; the band's top is where the rings start."""
        self.shelves = pack(self.passives, width)
        y = 0
        for shelf in reversed(self.shelves):
            start = left + max(width - shelf.width, 0) // 2 // 5 * 5
            y = shelf.place(start, y) + LANE_GAP
        self.top = y

    def tracks(self):
        """Net and absolute y of every lane track."""
        for shelf in self.shelves:
            yield from shelf.tracks.items()

    @property
    def right(self):
        return max((passive.box[2] for passive in self.passives), default=0)

    def check_trunks(self, cell, trunks, spans):
        """Refuse a trunk that would cross a capacitor on its way to a lower shelf."""
        for passive in self.passives:
            if passive.cell.kind != "capacitor":
                continue
            x1, y1, x2, y2 = passive.extent
            for net, x in trunks.items():
                low, high = spans[net]
                crosses_x = x1 - CAPACITOR_KEEPOUT < x < x2 + CAPACITOR_KEEPOUT
                crosses_y = low < y2 and high > y1 - CAPACITOR_KEEPOUT
                if crosses_x and crosses_y:
                    raise LayoutError(f"{cell}: the metal4 trunk of {net} at x = {x / 1000:.2f} um would cross the "
                                      f"capacitor {passive.name}; give the capacitors fewer shelves or more room")
