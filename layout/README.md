# Layouts

This folder holds the Magic scripts of the drawn cells. `wingspan layout` writes them from the sizing in
`blocks/r2r_opamp.toml` and the schematic in `cells/sky130/`, and Magic builds the layout from them. You commit the
scripts. The layouts themselves stay in `build/layout/`.

## Design of minsel

The cell has a band of passives at the bottom and two regions above it, NMOS first and PMOS in an n-well on
top. Each region is a stack of rows inside a tap ring. A p-tap ring ties the substrate to VSS and an n-tap ring ties
the well to VDD. A tap bar runs between every two rows, so that no diffusion is far from a tap.

Each ring and bar is contacted in short groups, one contact 0.5 um long every 5 um or less, rather than along its
whole length. The diffusion, local interconnect and metal1 of the tap stay unbroken. Every contact cut becomes a
node of the RC-extracted netlist. With contacts along the whole length, the supply nets held 7587 of the
selector's 7847 wiring resistors. With the groups the cell of that time had 2838, and its bench ran about three
times faster (guide "Benches", section "Run time"). The cell with the compensation and the start-up comparator has
4075, in `signoff extract signoff/r2r_opamp.toml minsel` of commit c68add4.

| Group | Devices | Arrangement |
|---|---|---|
| quad | M1, M2, M3, M4 | common centroid, rows alternating ABCD DCBA and DCBA ABCD |
| cascodes | MC1, MC2, MC3, MC4 | as the quad |
| n bias | M7, M8, MVB, MVC, MNB | one row, side by side |
| mirror | M5, M6 | as the quad, ABBA, with MPB beside its first row |
| mirror cascodes | M5C, M6C | as the quad, ABBA |
| passives | CC, RZ | band below the NMOS ring, resistors on the upper shelves and capacitors below them |
| start-up | MSD, MSM, MSI and MST, MSA, MSB, MSL, MSU | not named by the floor plan, so they join the last row of their region, the n bias row and the mirror cascodes' row |

The groups of transistors follow each other from the bottom up in this order. Each row of a matched group has a
dummy at both ends. The generator tries every split of each matched group into rows that keeps its centroids
together, and keeps the floor plan of the smallest area. In each such split, every row holds the same number of
units of each device. Unequal unit counts give one interleaved row, whose centroids come close but do not coincide.

Every transistor unit is one instance of Magic's own sky130 generator, with one finger and gate contacts at both
ends. A device with `units = 4` is four such instances. A dummy has the size of its neighbour, and its drain, gate
and source sit on the rail of its region, so LVS drops it.

## Routing

The routing follows one scheme for every size. Each row and each shelf of passives has one horizontal metal3
track for each net that it touches. A metal2 stripe takes each drain, source, gate and passive's pin to its net's
track. A net that has tracks in more than one row or lane, and every port, gets a vertical metal4 trunk that joins
its tracks. The trunks of the ports end in pins on the top edge.

| Layer | Use |
|---|---|
| local interconnect | the resistor's guard ring, drawn by its generator |
| metal1 | device contacts, tap rings and bars, pads of the resistor's pins |
| metal2 | vertical stripes from terminals and pins to tracks, port pins |
| metal3 | horizontal tracks, one a net in each row and each lane, pads of the capacitor's pins, the MIM's bottom plate |
| metal4 | vertical trunks between rows, lanes and the pins, the MIM's top plate, the tabs of the capacitor's pins |

The ports are labelled on metal2 in the top cell, in the schematic's order.

| Port | Use |
|---|---|
| IN1 | current fed in |
| IN2 | current drawn out |
| OUT | sinks the smaller of the two |
| VDD | power, also the n-well |
| VSS | ground, also the substrate |
| IBN | bias current |
| IBC | cascode bias current |

## Passives

Each capacitor and resistor of the schematic is one instance of Magic's own sky130 generator, at the size that the
sizing file gives it.

| Device | Model | Generator call | Terminals |
|---|---|---|---|
| CC | MIM capacitor, `sky130_fd_pr__cap_mim_m3_1` | `w 22 l 22` | top plate IN1 on metal4, bottom plate CX on metal3 |
| RZ | poly resistor, `sky130_fd_pr__res_high_po_0p35` | `l 50`, turned by 90 degrees | ends CX and VB, body VSS |

The passives lie on shelves in the band below the NMOS tap ring. Each shelf is as wide as the regions and holds as
many passives side by side as fit, their top edges in line. The resistors take the upper shelves and the capacitors
the lower ones, and the last shelf of resistors also takes the capacitors when they all fit beside them. A lane of
metal3 tracks, one a net, runs above each shelf. Each terminal has a pin just above or inside its passive, and a
metal2 stripe takes the pin to its net's track in the lane. A capacitor's pins sit on metal4 tabs 1.6 um above the
plate, because other metal3 must keep 1.34 um from the capacitor layer. The resistor lies along x, and its generator
draws a p-tap guard ring around it. The body's pin contacts the guard ring, and its track joins the VSS trunk.

No metal3 track and no metal4 trunk crosses a capacitor, since the MIM uses both layers itself. Tracks stay in the
lanes between the shelves, and trunks reach down only as far as their lowest lane. A trunk to a lower lane passes
only resistors. Where a floor plan would take a trunk across a capacitor, the generator drops that split of the
matched groups and keeps the smallest of the others.

## Building

You build the layout from the project's root:

    PYTHONPATH=src python3 -m wingspan.cli layout

This writes `layout/minsel.tcl` and runs Magic in `build/layout/`, which gives `build/layout/minsel.mag`, the
generated device cells beside it, and `build/layout/minsel.gds`. Magic's log is `build/layout/minsel.log`. The
command prints the cell's size, today 106.68 x 100.61 um. Magic checks its full DRC rules after it writes, and the
command fails on any error. Add `--tcl-only` to write the script and stop.

Magic writes the GDS before its DRC check, because after the first time a session computes the GDS layers it
leaves the poly resistor's implant (RPM, 86/20) out. LVS would then read RZ as a generic poly resistor.

You check the layout with the sign-off tool:

    signoff extract signoff/r2r_opamp.toml minsel
    signoff run signoff/r2r_opamp.toml --only drc,lvs,pex -v

## When the circuit changes

The generator reads every size from the sizing file and every connection from the schematic. After you change
sizes, run `wingspan netlist` and then `wingspan layout`. The layout command refuses a schematic whose sizes differ
from the sizing file, since LVS would fail on it.

A transistor that the floor plan does not name joins the last row of its polarity. A new capacitor or resistor
joins the band, and a second MIM capacitor goes beside the first when the shelf has room. A new net gets its own
tracks. Rows of units shorter than 0.6 um cannot put a stripe beside the gate's via, so their drains and sources
take tracks below the row and their gates take tracks above it.

A passive's entry in the sizing file names its kit body and its size in um, as in
`CC = { type = "cap_mim_m3_1", w = 22, l = 22 }` and `RZ = { type = "res_high_po_0p35", l = 50 }`. A MIM capacitor
gives the width and length of its plate, each from 4 to 30 um. A poly resistor gives the length of its body, from
0.5 to 100 um, at the width that its name holds. The sizing reader refuses a size that is missing, not a number or
outside these limits, and the layout command refuses a schematic whose passives differ from the sizing file.

## Errors

| Message | Cause |
|---|---|
| `has no size in blocks/r2r_opamp.toml` | a schematic device has no entry under `[minsel.device]` |
| `run wingspan netlist` | the schematic was rendered from other sizes |
| `needs drain, gate, source, bulk and a model` | an instance line of the schematic is broken |
| `needs top plate, bottom plate and a model` | a capacitor's instance line is broken |
| `needs first end, second end, body and a model` | a resistor's instance line is broken |
| `needs w in um`, `is not a size in um` | a device entry of the sizing file lacks a size or gives one that is no number |
| `needs 4 um <= W <= 30 um` | a passive's size is outside the kit's least and most, here those of the MIM |
| `is 0.35 um wide; give only its l` | a fixed-width resistor was given another width |
| `would cross the capacitor` | every split of the matched groups takes a trunk across a capacitor |
| `no Magic generator known` | a device model that the layout cannot draw |
| `choose a size that is a multiple of 0.01 um` | a unit width that the drawing grid would move by more than 0.5% |
| `Magic finds N DRC errors` | Magic's DRC, with each rule and a place in um on the lines before |
| `magic failed` | a Tcl or Magic error, quoted from the log on the lines after |
