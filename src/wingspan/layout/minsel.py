"""Minimum-current selector layout"""

import itertools

from wingspan.layout import sky130
from wingspan.layout.band import Band, Passive
from wingspan.layout.rows import Floorplan, Region, Row, Slot
from wingspan.layout.script import LayoutError

CELL = "minsel"

# Floor plan, rows from the bottom of each region up
QUAD = ("M1", "M2", "M3", "M4")
CASCODES = ("MC1", "MC2", "MC3", "MC4")
BIAS_N = ("M7", "M8", "MVB", "MVC", "MNB")
MIRROR = ("M5", "M6")
MIRROR_CASCODES = ("M5C", "M6C")
BIAS_P = ("MPB",)


def interleave(names, units, direction=0):
    """Units of matched devices in blocks that alternate ABCD and DCBA, the first DCBA when direction is odd."""
    left = dict(units)
    order = []
    block = direction
    while any(left[name] for name in names):
        for name in (names if block % 2 == 0 else names[::-1]):
            if left[name]:
                order.append(name)
                left[name] -= 1
        block += 1
    return order


def row_counts(count):
    """Row counts that keep the centroids of a matched group together, for devices of `count` units each.

    Each row holds the same number of units of every device. A row with an even number of each is symmetric about
    its middle, and two rows that start from opposite ends balance each other.
    """
    return [1] + [rows for rows in range(2, count + 1) if count % rows == 0 and (count // rows % 2 == 0 or rows % 2 == 0)]


def arrange(names, units, rows=1):
    """Units of matched devices in rows that alternate between starting with ABCD and starting with DCBA.

    Unequal unit counts give one interleaved row, whose centroids come close but do not coincide.
    """
    if rows == 1 or len({units[name] for name in names}) > 1:
        return [interleave(names, units)]
    per_row = {name: units[name] // rows for name in names}
    return [interleave(names, per_row, row) for row in range(rows)]


class Builder:
    """Slots for the units of each device, in the floor plan's order."""

    def __init__(self, subcircuit, sized):
        self.subcircuit = subcircuit
        self.sized = sized
        self.devices = {instance.name: instance for instance in subcircuit.instances if instance.kind == "mos"}
        self.passives = [instance for instance in subcircuit.instances if instance.kind != "mos"]
        self.placed = set()
        self.counter = {}
        self.cells = {}
        self.rails = {}
        for polarity in ("n", "p"):
            bulks = {instance.bulk for instance in self.devices.values() if self.cell(instance.name).polarity == polarity}
            if len(bulks) > 1:
                raise LayoutError(f"{CELL}: the {polarity}mos bulks are {', '.join(sorted(bulks))}; "
                                  "one ring can tie only one")
            if bulks:
                self.rails[polarity] = bulks.pop()

    def cell(self, name):
        if name not in self.cells:
            device = self.sized[name]
            w = sky130.nm(device.unit_w, f"the unit width of {name}")
            self.cells[name] = sky130.UnitCell(device.model, w, sky130.nm(device.l, f"the length of {name}"))
        return self.cells[name]

    def present(self, names):
        return tuple(name for name in names if name in self.devices)

    def units(self, names):
        return {name: self.sized[name].units for name in names}

    def slot(self, name):
        instance = self.devices[name]
        index = self.counter.get(name, 0)
        self.counter[name] = index + 1
        self.placed.add(name)
        return Slot(f"{name}_{index}", name, self.cell(name), instance.drain, instance.gate, instance.source)

    def dummy(self, like):
        cell = self.cell(like)
        rail = self.rails[cell.polarity]
        index = self.counter.get("dummy", 0)
        self.counter["dummy"] = index + 1
        return Slot(f"DUMMY_{index}", "", cell, rail, rail, rail)

    def matched(self, order):
        """A group with a dummy at each end, the size of its neighbour."""
        if not order:
            return []
        slots = [self.slot(name) for name in order]
        return [self.dummy(order[0]), *slots, self.dummy(order[-1])]

    def plain(self, names):
        return [self.slot(name) for name in names for _ in range(self.sized[name].units)]

    def leftovers(self, polarity):
        return tuple(name for name in self.devices if name not in self.placed and self.cell(name).polarity == polarity)

    def band(self):
        """The capacitors and resistors, for a band below the regions."""
        passives = [Passive(instance.name, sky130.passive_cell(self.sized[instance.name], instance.name), instance.nets)
                    for instance in self.passives]
        return Band(passives) if passives else None


def _plan(subcircuit, sized, rows):
    """The floor plan with `rows` rows for each matched group."""
    builder = Builder(subcircuit, sized)

    def matched(names):
        present = builder.present(names)
        return [Row([builder.matched(order)]) for order in arrange(present, builder.units(present), rows[names])]

    nmos = matched(QUAD) + matched(CASCODES) + [Row([builder.plain(builder.present(BIAS_N))])]
    pmos = matched(MIRROR) or [Row([])]
    pmos[0].groups.append(builder.plain(builder.present(BIAS_P)))
    pmos += matched(MIRROR_CASCODES)
    # Devices the floor plan does not name join the last row of their polarity.
    nmos[-1].groups.append(builder.plain(builder.leftovers("n")))
    pmos[-1].groups.append(builder.plain(builder.leftovers("p")))
    regions = []
    for polarity, found in (("n", nmos), ("p", pmos)):
        kept = []
        for row in found:
            row.groups = [group for group in row.groups if group]
            if row.groups:
                kept.append(row)
        if kept:
            regions.append(Region(polarity, builder.rails[polarity], kept))
    plan = Floorplan(CELL, subcircuit.ports, regions, builder.band())
    plan.place()
    plan.route()
    return plan


def floorplan(subcircuit, sized):
    """The smallest of the floor plans that split each matched group into rows in the ways that keep it matched.

    From the bottom the rows hold the quad M1 to M4 in common centroid, its cascodes, the n bias devices, then the
    mirror M5 and M6 with MPB, and its cascodes.
    """
    groups = (QUAD, CASCODES, MIRROR, MIRROR_CASCODES)
    options = []
    for names in groups:
        counts = {sized[name].units for name in names if name in sized and subcircuit.instance(name)}
        options.append(row_counts(counts.pop()) if len(counts) == 1 else [1])
    best = None
    refused = None
    for choice in itertools.product(*options):
        # Skip a split whose trunks would cross a capacitor, and refuse the cell only when every split does.
        try:
            plan = _plan(subcircuit, sized, dict(zip(groups, choice)))
        except LayoutError as error:
            refused = error
            continue
        width, height = plan.extent
        score = (width * height, sum(choice))
        if best is None or score < best[0]:
            best = (score, plan)
    if best is None:
        raise refused
    return best[1]
