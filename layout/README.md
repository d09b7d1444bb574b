# Layouts

This folder holds the Magic scripts of the drawn cells. `wingspan layout` writes them from the sizing in
`blocks/r2r_opamp.toml` and the schematic in `cells/sky130/`, and Magic builds the layout from them. You commit the
scripts. The layouts themselves stay in `build/layout/`.

## Design of minsel

The cell has two regions, NMOS at the bottom and PMOS in an n-well above it. Each region is a stack of rows
inside a tap ring. A p-tap ring ties the substrate to VSS and an n-tap ring ties the well to VDD. A tap bar runs
between every two rows, so that no diffusion is far from a tap.

Each ring and bar is contacted in short groups, one contact 0.5 um long every 5 um or less, rather than along its
whole length. The diffusion, local interconnect and metal1 of the tap stay unbroken. Every contact cut becomes a
node of the RC-extracted netlist. With contacts along the whole length, the supply nets held 7587 of the
selector's 7847 wiring resistors. With the groups the extracted selector has 2838 resistors, and its bench runs
about three times faster (guide "Benches", section "Run time").

| Group | Devices | Arrangement |
|---|---|---|
| quad | M1, M2, M3, M4 | common centroid, rows alternating ABCD DCBA and DCBA ABCD |
| cascodes | MC1, MC2, MC3, MC4 | as the quad |
| n bias | M7, M8, MVB, MVC, MNB | one row, side by side |
| mirror | M5, M6 | as the quad, ABBA, with MPB beside its first row |
| mirror cascodes | M5C, M6C | as the quad, ABBA |

The groups follow each other from the bottom up in this order. Each row of a matched group has a dummy at both
ends. The generator tries every split of each matched group into rows that keeps its centroids together, and keeps
the floor plan of the smallest area. In each such split, every row holds the same number of units of each device.
Unequal unit counts give one interleaved row, whose centroids come close but do not coincide.

Every transistor unit is one instance of Magic's own sky130 generator, with one finger and gate contacts at both
ends. A device with `units = 4` is four such instances. A dummy has the size of its neighbour, and its drain, gate
and source sit on the rail of its region, so LVS drops it.

The routing follows one scheme for every size. Each row has one horizontal metal3 track for each net that it
touches. A metal2 stripe takes each drain, source and gate to its net's track. A net that has tracks in more than
one row, and every port, gets a vertical metal4 trunk that joins its tracks. The trunks of the ports end in pins on
the top edge.

| Layer | Use |
|---|---|
| metal1 | device contacts, tap rings and bars |
| metal2 | vertical stripes from terminals to tracks, port pins |
| metal3 | horizontal tracks, one a net in each row |
| metal4 | vertical trunks between rows and up to the pins |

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

## Building

You build the layout from the project's root:

    PYTHONPATH=src python3 -m wingspan.cli layout

This writes `layout/minsel.tcl` and runs Magic in `build/layout/`, which gives `build/layout/minsel.mag`, the
generated device cells beside it, and `build/layout/minsel.gds`. Magic's log is `build/layout/minsel.log`. Magic
checks its full DRC rules before it writes, and the command fails on any error. Add `--tcl-only` to write the script
and stop.

You check the layout with the sign-off tool:

    signoff extract signoff/r2r_opamp.toml minsel
    signoff run signoff/r2r_opamp.toml --only drc,lvs,pex -v

## When the circuit changes

The generator reads every size from the sizing file and every connection from the schematic. After you change
sizes, run `wingspan netlist` and then `wingspan layout`. The layout command refuses a schematic whose sizes differ
from the sizing file, since LVS would fail on it.

A device that the floor plan does not name joins the last row of its polarity. A new net gets its own tracks. Rows
of units shorter than 0.6 um cannot put a stripe beside the gate's via, so their drains and sources take tracks
below the row and their gates take tracks above it.

## Errors

| Message | Cause |
|---|---|
| `has no size in blocks/r2r_opamp.toml` | a schematic device has no entry under `[minsel.device]` |
| `run wingspan netlist` | the schematic was rendered from other sizes |
| `needs drain, gate, source, bulk and a model` | an instance line of the schematic is broken |
| `choose a size that is a multiple of 0.01 um` | a unit width that the drawing grid would move by more than 0.5% |
| `Magic finds N DRC errors` | Magic's DRC, with each rule and a place in um on the lines before |
| `magic failed` | a Tcl or Magic error, quoted from the log on the lines after |
