"""Rows of transistor units with track routing"""

import math
from dataclasses import dataclass, field

from wingspan.layout import sky130
from wingspan.layout.script import PROCEDURES, LayoutError, Script, um

# Distances in nanometres
UNIT_GAP = 340
GROUP_GAP = 1000
RING_WIDTH = 500
RING_MARGIN = 600
CONTACT_INSET = 300
# Contact each tap in groups rather than along its whole length, because every cut becomes a node of the
# RC-extracted netlist and the rails' cuts made most of its resistors
CONTACT_GROUP = 500
CONTACT_PITCH = 5000
DEVICE_CLEARANCE = 400
TRACK_WIDTH = 340
TRACK_PITCH = 680
TRACK_END = 300
TRACK_LEAST = 800
TRACK_SPACE = 340
STRIPE_WIDTH = 300
STRIPE_END = 200
TRUNK_WIDTH = 340
TRUNK_PITCH = 680
TRUNK_END = 250
PIN_PITCH = 850
WELL_SURROUND = 300
WELL_GAP = 1000
PIN_SIZE = 500
PIN_RISE = 800
RAIL_PAD = 200

# Units this long or longer leave room for a metal2 stripe beside the gate's via, so their drains, sources and
# gates may reach tracks anywhere over the row. Shorter units send drains and sources down and gates up.
STACKED_LENGTH = 600

TAPS = {"n": ("psd", "psc"), "p": ("nsd", "nsc")}


@dataclass
class Slot:
    """One drawn unit of a schematic device, or a dummy when device is empty."""

    name: str
    device: str
    cell: sky130.UnitCell
    drain: str
    gate: str
    source: str
    x: int = 0
    y: int = 0

    def terminals(self):
        """Net, via x and via y relative to the row's centre line, for drain, source and gate."""
        foot = -self.cell.w // 2 + sky130.TERMINAL_VIA_RISE
        lift = self.cell.gate_y + sky130.GATE_VIA_LIFT
        return [("drain", self.drain, self.x - self.cell.terminal_x, foot),
                ("source", self.source, self.x + self.cell.terminal_x, foot),
                ("gate", self.gate, self.x, lift)]


@dataclass
class Row:
    """Units side by side in groups, centred on one line, with one metal3 track for each net they touch."""

    groups: list
    y: int = 0
    tracks: dict = field(default_factory=dict)

    @property
    def slots(self):
        return [slot for group in self.groups for slot in group]

    @property
    def width(self):
        cells = [[slot.cell for slot in group] for group in self.groups if group]
        units = sum(2 * cell.half_width for group in cells for cell in group)
        gaps = sum(UNIT_GAP * (len(group) - 1) for group in cells) + GROUP_GAP * (len(cells) - 1)
        return units + gaps

    @property
    def below(self):
        return max(slot.cell.below for slot in self.slots)

    @property
    def above(self):
        return max(slot.cell.above for slot in self.slots)

    @property
    def stacked(self):
        return all(slot.cell.l >= STACKED_LENGTH for slot in self.slots)

    def place(self, start):
        x = start
        for group in self.groups:
            for slot in group:
                slot.x = x + slot.cell.half_width
                x += 2 * slot.cell.half_width + UNIT_GAP
            x += GROUP_GAP - UNIT_GAP

    def assign(self, rail=None):
        """Tracks relative to the centre line, ordered by the mean height of the vias that reach them."""
        heights = {rail: []} if rail else {}
        kinds = {}
        for slot in self.slots:
            for kind, net, _, y in slot.terminals():
                heights.setdefault(net, []).append(y)
                kinds.setdefault(net, set()).add(kind)
        nets = sorted(heights, key=lambda net: sum(heights[net]) / len(heights[net]) if heights[net] else -1e9)
        self.tracks = {}
        if self.stacked:
            bottom = -len(nets) * TRACK_PITCH // 2 + TRACK_PITCH // 2
            for index, net in enumerate(nets):
                self.tracks[net] = bottom + index * TRACK_PITCH
            return
        lower = [net for net in nets if kinds.get(net, {"drain"}) != {"gate"}]
        upper = [net for net in nets if "gate" in kinds.get(net, set())]
        top = -self.below - TRACK_SPACE - TRACK_PITCH // 2
        for index, net in enumerate(reversed(lower)):
            self.tracks[("low", net)] = top - index * TRACK_PITCH
        bottom = self.above + TRACK_SPACE + TRACK_PITCH // 2
        for index, net in enumerate(upper):
            self.tracks[("high", net)] = bottom + index * TRACK_PITCH

    def track(self, kind, net):
        """The track a terminal reaches: the net's only one when stacked, else below for drains and sources."""
        if self.stacked:
            return self.tracks[net]
        return self.tracks[("high" if kind == "gate" else "low", net)]

    def nets(self):
        """Net and relative y of every track."""
        for key, y in self.tracks.items():
            yield (key if self.stacked else key[1]), y

    @property
    def metal(self):
        """Lowest and highest reach of the row's devices, metal2 and metal3, relative to the centre line."""
        ys = [y for _, y in self.nets()]
        return min(min(ys) - STRIPE_END, -self.below), max(max(ys) + STRIPE_END, self.above)


@dataclass
class Region:
    """Rows of one polarity inside one tap ring, tied to its rail, with a tap bar between rows."""

    polarity: str
    rail: str
    rows: list
    box: tuple = ()
    bars: list = field(default_factory=list)


def _tap(script, polarity, x1, y1, x2, y2, along, inset=CONTACT_INSET):
    """A tap strip contacted up to metal1; contacts run `along` x or y, `inset` short of the ends."""
    diffusion, contact = TAPS[polarity]
    script.rect(diffusion, x1, y1, x2, y2)
    script.rect("m1", x1, y1, x2, y2)
    if along == "x":
        middle = (y1 + y2) // 2
        script.rect("li", x1, middle - 125, x2, middle + 125)
        for start, end in _contact_groups(x1 + inset, x2 - inset):
            for layer in (contact, "mcon"):
                script.rect(layer, start, middle - 85, end, middle + 85)
    else:
        middle = (x1 + x2) // 2
        script.rect("li", middle - 125, y1, middle + 125, y2)
        for start, end in _contact_groups(y1 + inset, y2 - inset):
            for layer in (contact, "mcon"):
                script.rect(layer, middle - 85, start, middle + 85, end)


def _contact_groups(start, end):
    """Short contact groups at CONTACT_PITCH along a tap, the last one at its end."""
    length = end - start
    if length <= CONTACT_GROUP:
        return [(start, end)]
    count = max(2, math.ceil(length / CONTACT_PITCH) + 1)
    step = (length - CONTACT_GROUP) / (count - 1)
    groups = []
    for index in range(count):
        low = start + 5 * round(index * step / 5)
        groups.append((low, low + CONTACT_GROUP))
    return groups


class Floorplan:
    """A band of passives, regions of rows above it, tracks joined by metal4 trunks, pins on top."""

    def __init__(self, cell, ports, regions, band=None):
        self.cell = cell
        self.ports = list(ports)
        self.regions = [region for region in regions if region.rows]
        self.band = band
        self.trunks = {}
        self.script = Script()
        if not self.regions:
            raise LayoutError(f"{cell}: nothing to place")

    @property
    def slots(self):
        return [slot for region in self.regions for row in region.rows for slot in row.slots]

    @property
    def rows(self):
        return [(region, row) for region in self.regions for row in region.rows]

    # placement

    def place(self):
        width = max(row.width for _, row in self.rows)
        # Start the rings right of the well's edge, so that the cell's lower left corner is the origin.
        self.origin = WELL_SURROUND if any(region.polarity == "p" for region in self.regions) else 0
        left = self.origin + RING_WIDTH + RING_MARGIN
        self.inside = (left, left + width)
        right = left + width + RING_MARGIN + RING_WIDTH
        y = 0
        if self.band:
            self.band.place(self.origin, right - self.origin)
            y = self.band.top
        for number, region in enumerate(self.regions):
            if number:
                wells = [region.polarity, self.regions[number - 1].polarity].count("p")
                y += WELL_GAP + wells * WELL_SURROUND
            for index, row in enumerate(region.rows):
                row.place(left + (width - row.width) // 2 // 5 * 5)
                row.assign(region.rail if index == 0 else None)
            y = self._stack(region, right, y)
        self.top = y + (WELL_SURROUND if self.regions[-1].polarity == "p" else 0)

    def _stack(self, region, right, bottom):
        """Rows as low as the ring, the tap bars and the tracks of the row below allow."""
        region.bars = []
        inner = bottom + RING_WIDTH
        device_floor = inner + DEVICE_CLEARANCE
        metal_floor = bottom
        for index, row in enumerate(region.rows):
            low, high = row.metal
            if index:
                bar = region.rows[index - 1].y + region.rows[index - 1].above + DEVICE_CLEARANCE
                region.bars.append(bar)
                device_floor = bar + RING_WIDTH + DEVICE_CLEARANCE
            row.y = max(device_floor + row.below, metal_floor - low)
            for slot in row.slots:
                slot.y = row.y
            metal_floor = row.y + high + TRACK_SPACE
        last = region.rows[-1]
        top = max(last.y + last.above + DEVICE_CLEARANCE + RING_WIDTH, last.y + last.metal[1])
        region.box = (self.origin, bottom, right, top)
        return top

    # routing

    def route(self):
        where = {}
        for region, row in self.rows:
            for net, y in row.nets():
                where.setdefault(net, []).append(row.y + y)
        for net, y in self.band.tracks() if self.band else ():
            where.setdefault(net, []).append(y)
        rails = [region.rail for region in self.regions]
        missing = [net for net in self.ports if net not in where]
        if missing:
            raise LayoutError(f"{self.cell}: ports {', '.join(missing)} reach no device")
        # trunk nets of several tracks
        trunked = [net for net in where if len(where[net]) > 1 or net in self.ports or net in rails]
        reach = {net: [] for net in trunked}
        for slot in self.slots:
            for _, net, x, _ in slot.terminals():
                if net in reach:
                    reach[net].append(x)
        for passive in self.band.passives if self.band else ():
            for net, _, x, _ in passive.pins():
                if net in reach:
                    reach[net].append(x)
        # sweep from the left
        def centre(net):
            return sum(reach[net]) // len(reach[net]) // 5 * 5 if reach[net] else self.inside[1]

        self.trunks = {}
        previous = None
        for net in sorted(trunked, key=centre):
            x = centre(net)
            if previous is not None:
                pitch = PIN_PITCH if net in self.ports and previous in self.ports else TRUNK_PITCH
                x = max(x, self.trunks[previous] + pitch)
            self.trunks[net] = x
            previous = net
        # Pull the trunks back inside the ring when the sweep pushed them past its right side.
        overflow = max(self.trunks.values()) - self.inside[1]
        if overflow > 0:
            shift = min(overflow, min(self.trunks.values()) - self.inside[0])
            self.trunks = {net: x - max(shift, 0) for net, x in self.trunks.items()}
        self.pin_y = self.top + PIN_RISE
        self.spans = {}
        for net in self.trunks:
            ys = where[net] + ([self.pin_y] if net in self.ports else [])
            self.spans[net] = (min(ys) - TRUNK_END, max(ys) + TRUNK_END)
        if self.band:
            self.band.check_trunks(self.cell, self.trunks, self.spans)

    # drawing

    def draw(self, header):
        script = self.script
        for line in header:
            script.add(line)
        script.add(f"drc off\ncellname rename (UNNAMED) {self.cell}\n\n{PROCEDURES}")
        self._draw_devices()
        self._draw_wells()
        self._draw_routes()
        self._draw_band()
        self._draw_pins()
        script.add(checks(self.cell))
        return script

    def _draw_devices(self):
        script = self.script
        cells = {}
        for slot in self.slots:
            cells.setdefault(slot.cell.key, slot.cell)
        passives = self.band.passives if self.band else []
        for passive in passives:
            cells.setdefault(passive.cell.key, passive.cell)
        script.comment("unit cells and passives from Magic's generator")
        for key, cell in cells.items():
            script.add(f"set cell({key}) [magic::gencell_makecell {cell.generator()}]")
        script.add()
        script.comment("units")
        # place units
        for slot in self.slots:
            script.add(f"place $cell({slot.cell.key}) {slot.name} {um(slot.x)} {um(slot.y)}")
            half = slot.cell.half_width
            script.grow(slot.x - half, slot.y - slot.cell.below, slot.x + half, slot.y + slot.cell.below)
        if passives:
            script.add()
            script.comment("passives")
        for passive in passives:
            if passive.cell.orientation:
                script.add(f"place_turned $cell({passive.cell.key}) {passive.name} {passive.cell.orientation} "
                           f"{um(passive.x)} {um(passive.y)}")
            else:
                script.add(f"place $cell({passive.cell.key}) {passive.name} {um(passive.x)} {um(passive.y)}")
            script.grow(*passive.box)
        short = [slot for slot in self.slots if slot.cell.gate_bar_half < sky130.GATE_BAR_LEAST]
        if short:
            script.add()
            script.comment("bottom gate contacts of short units, widened to the metal1 least area")
        for slot in short:
            script.square("m1", slot.x, slot.y - slot.cell.gate_y, sky130.GATE_BAR_LEAST, sky130.POLY_BAR_HALF)
        script.add()

    def _draw_wells(self):
        script = self.script
        side = RING_WIDTH
        # Keep each side's contacts clear of the corners, where they would meet the next side's.
        corner = RING_WIDTH + CONTACT_INSET
        for region in self.regions:
            x1, y1, x2, y2 = region.box
            script.comment(f"{'n-tap' if region.polarity == 'p' else 'p-tap'} ring and bars tied to {region.rail}")
            if region.polarity == "p":
                script.rect("nwell", x1 - WELL_SURROUND, y1 - WELL_SURROUND, x2 + WELL_SURROUND, y2 + WELL_SURROUND)
            _tap(script, region.polarity, x1, y1, x2, y1 + side, "x", corner)
            _tap(script, region.polarity, x1, y2 - side, x2, y2, "x", corner)
            _tap(script, region.polarity, x1, y1, x1 + side, y2, "y", corner)
            _tap(script, region.polarity, x2 - side, y1, x2, y2, "y", corner)
            for bar in region.bars:
                _tap(script, region.polarity, x1, bar, x2, bar + side, "x", corner)
            script.add()

    def _draw_routes(self):
        script = self.script
        for region in self.regions:
            tap_x = region.box[2] - RING_WIDTH // 2
            for number, row in enumerate(region.rows, 1):
                script.comment(f"{region.polarity}mos row {number}")
                reach = {}
                # bring every terminal to its track
                for slot in row.slots:
                    for kind, net, x, y in slot.terminals():
                        track = row.y + row.track(kind, net)
                        self._stripe(kind, x, row.y + y, track)
                        reach.setdefault(track, []).append(x)
                for net, y in row.nets():
                    track = row.y + y
                    xs = reach.get(track, [])
                    # tie the rail's track to the ring
                    if net == region.rail:
                        script.square("via1", tap_x, track, sky130.VIA1_HALF)
                        script.square("m2", tap_x, track, RAIL_PAD)
                        script.square("via2", tap_x, track, sky130.VIA2_HALF)
                        xs = xs + [tap_x]
                    self._track(net, track, xs)
                script.add()

    def _draw_band(self):
        if not self.band:
            return
        script = self.script
        for number, shelf in enumerate(self.band.shelves, 1):
            script.comment(f"passives shelf {number}: {', '.join(passive.name for passive in shelf.passives)}")
            reach = {}
            # bring every pin to its track
            for passive in shelf.passives:
                for net, pin, x, y in passive.pins():
                    track = shelf.tracks[net]
                    self._pin(pin, x, y, track)
                    reach.setdefault(net, []).append(x)
            for net, track in shelf.tracks.items():
                self._track(net, track, reach[net])
            script.add()

    def _track(self, net, track, xs):
        """A metal3 track over the points it must reach, joined by via3 to the net's trunk where it has one."""
        script = self.script
        if net in self.trunks:
            script.square("via3", self.trunks[net], track, sky130.VIA3_HALF)
            xs = xs + [self.trunks[net]]
        x1, x2 = min(xs) - TRACK_END, max(xs) + TRACK_END
        if x2 - x1 < TRACK_LEAST:
            x2 = x1 + TRACK_LEAST
        script.rect("m3", x1, track - TRACK_WIDTH // 2, x2, track + TRACK_WIDTH // 2)

    def _pin(self, pin, x, y, track):
        """A passive's pin brought down or up to metal2, then a metal2 stripe to its track and via2 onto it."""
        script = self.script
        if pin.layer == "m4":
            # Lift the pin off the plate on a metal4 tab, so that its metal3 pad keeps clear of the bottom plate.
            script.rect("m4", x - sky130.TAB_HALF, y - pin.y + pin.tab, x + sky130.TAB_HALF, y + sky130.TAB_HALF)
            script.square("via3", x, y, sky130.VIA3_HALF)
            script.square("m3", x, y, sky130.PIN_PAD_HALF)
            script.square("via2", x, y, sky130.VIA2_HALF)
            half = sky130.VIA2_HALF
        else:
            if pin.layer == "li":
                script.square("mcon", x, y, sky130.MCON_HALF)
            half = sky130.VIA1_HALF
            script.rect("m1", x - half - 50, y - half, x + half + 50, y + half)
            script.square("via1", x, y, half)
        low = min(y - half - 50, track - STRIPE_END)
        high = max(y + half + 50, track + STRIPE_END)
        script.rect("m2", x - STRIPE_WIDTH // 2, low, x + STRIPE_WIDTH // 2, high)
        script.square("via2", x, track, sky130.VIA2_HALF)

    def _stripe(self, kind, x, via, track):
        """Via1 on a terminal, metal2 to the net's track, via2 onto it."""
        script = self.script
        half = sky130.VIA1_HALF
        if kind == "gate":
            # Widen the poly contact's metal1 under the via, since it is thinner than via1.
            script.rect("m1", x - half - 30, via - half, x + half + 30, via + half)
        else:
            script.rect("m1", x - half, via - half - 50, x + half, via + half + 50)
        script.square("via1", x, via, half)
        low = min(via - half - 50, track - STRIPE_END)
        high = max(via + half + 50, track + STRIPE_END)
        script.rect("m2", x - STRIPE_WIDTH // 2, low, x + STRIPE_WIDTH // 2, high)
        script.square("via2", x, track, sky130.VIA2_HALF)

    def _draw_pins(self):
        script = self.script
        script.comment("trunks")
        for net, x in self.trunks.items():
            low, high = self.spans[net]
            script.rect("m4", x - TRUNK_WIDTH // 2, low, x + TRUNK_WIDTH // 2, high)
        script.add()
        script.comment("ports")
        uses = {region.rail: {"p": "power", "n": "ground"}[region.polarity] for region in self.regions}
        for index, net in enumerate(self.ports, 1):
            x = self.trunks[net]
            half = PIN_SIZE // 2
            script.square("via3", x, self.pin_y, sky130.VIA3_HALF)
            script.square("m3", x, self.pin_y, half)
            script.square("via2", x, self.pin_y, sky130.VIA2_HALF)
            script.add(f"pin {net} {index} {uses.get(net, 'signal')} {um(x - half)} {um(self.pin_y - half)} "
                       f"{um(x + half)} {um(self.pin_y + half)}")
            script.grow(x - half, self.pin_y - half, x + half, self.pin_y + half)
        script.add()

    @property
    def extent(self):
        """Width and height of the placed and routed cell, known before drawing."""
        well = WELL_SURROUND if self.origin else 0
        right = max([region.box[2] + well for region in self.regions] + [x + PIN_SIZE // 2 for x in self.trunks.values()]
                    + [self.band.right if self.band else 0])
        return right, self.pin_y + PIN_SIZE // 2

    @property
    def size(self):
        x1, y1, x2, y2 = self.script.box
        return x2 - x1, y2 - y1


def checks(cell):
    return f"""\
# output and checks
# Write before the DRC check, because after Magic's first pass over the GDS layers, its DRC check's or a GDS
# write's, it leaves the poly resistor's implant (RPM, 86/20) out of every later GDS of the session.
select top cell
writeall force
gds write {cell}
puts "{cell}: wrote {cell}.mag and {cell}.gds"
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
puts "{cell}: magic drc errors $errors"
if {{$errors > 0}} {{
    set scale [cif scale out]
    foreach {{why boxes}} [drc listall why] {{
        set corners {{}}
        foreach value [lindex $boxes 0] {{
            lappend corners [format %.3f [expr {{$value * $scale}}]]
        }}
        puts "{cell}: drc $why, [llength $boxes] boxes, the first at $corners um"
    }}
}}
quit -noprompt
"""
