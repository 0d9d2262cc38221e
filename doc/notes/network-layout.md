# Network layout

The two switch networks are drawn by layout/usvar_networks.py from the kit's PCells, as
usvar_network1 (483.6 by 297.6 um) and usvar_network2 (469.3 by 295.6 um), which `make
layout` writes to build/layout beside the core. Each network is drawn once as its left half
and placed with its own mirror image about the vertical axis, the right half carrying every
net's partner, so that each coupling of a P net has an N image of the same geometry. The
summing-node side is the top edge, where an OTA can sit on the axis with its own mirror axis
on the network's; the driven side is the bottom edge.

## Capacitor arrays

Every unit of the schematic is its own cap_cmim PCell, with the fractional units drawn as the
smaller squares the schematic gives. The integrating caps C1 and C2 stand in nine columns a
side of twelve rows on an 18.2 um pitch (14.8 um units, 3.4 um gaps). A column holds units of
one half, fills from the top row down, takes its fractional square next where it has one, and
keeps dummies in its spare slots, so every column starts at the summing-node edge.

Network 1 has a, b and d stacked at its centre: a in three column pairs at the top, then the b
row and the d row, each two whole units a half at 0.5 and 1.5 pitches with its fractional
square out at the place that cancels the P moment (47.1 um for b, 45.7 um for d). Network 2
has c at its centre in three column pairs. Because the right half is the left half's image,
the y centroids of P and N agree by construction, and the x centroid of P lands on the axis
when the column heights, the sides of each column's P half and the columns' offset from the
axis balance the moments. The offset is solved from the heights and sides, and the heights
were found by a search over columns of at most the array's rows with at most two short ones:

| Array | Units a half | Column heights from the axis | Offset (pitches) |
|---|---|---|---|
| C1 | 103 + 0.329 | 12, 12, 12, 12, 11 + fraction, 12, 12, 12, 8 | 3.350 |
| C2 | 103 + 0.329 | 12, 11 + fraction, 12, 8, 12, 12, 12, 12, 12 | 2.958 |
| a | 17 + 0.034 | 7, 5 + fraction, 5 | -0.294 |
| c | 33 + 0.386 | 12, 11 + fraction, 10 | -0.357 |

With 103 units a half, no arrangement of thirteen-row columns with one short column balances
at an offset between 3.5 and 30 pitches, which is why C1 and C2 have twelve rows.

Every live unit has a MIM edge at 3.4 um on each side: another unit, a spare slot's dummy, or a
narrow dummy 2.6 um wide, which also stands at the corners of each outline. Two that would face
each other across one gap become one dummy between them (the axis of a and c, the gap between
c and C2). A unit beside a fractional square sees it across the wider gap of its slot, as
before. Each dummy has both plates on VSS: one cut into its top plate, and TopMetal1 to a
TopVia1 on its own Metal5 past one end. A Metal5 plate on VSS covers all of the body that is
not a live plate, 2.2 um clear of every live Metal5, so every Metal4 line in the body runs
under VSS.

## Exits, stack corridors and channels

Each column's top plate leaves above its highest unit and its bottom plate below its lowest,
both on Metal4. In network 1's stack, b's and d's top plates rise into the corridor above their
row and a's, b's bottom plates fall into the corridor below theirs, the quiet pair on Metal3
and the driven pair on Metal2 with a VSS line between. The corridors open onto a channel
between the stack and C1, where the quiet lines climb on Metal4 to the top tracks and the driven
ones fall on Metal2 to the bottom tracks. A VSS comb on Metal3 lies between the two groups and
under every quiet line that crosses a driven one.

## Tracks, crossings and bands

The tracks nearest the body carry the plates: on the top the summing nodes and the branch top
plates, on the bottom the outputs and the branch bottom plates. A pair whose units stand on
both sides of the axis takes two levels, the P net on the first level in the left half and on
the second in the right, and changes level at the axis on Metal2 for one net and Metal4 for the
other. A VSS track walls each pair's change off from the next, with VSS on Metal2 and Metal4 at
the axis.

The summing-node switches and their tie rows lie beyond the top tracks, the transmission gates
beyond the bottom ones, the P side's in the left half from 20 um off the axis outward. Beyond
each band run the references, clocks and VDD. P1E, VCMI and P2E each lie between VSS tracks,
and VCMO lies between two VSS tracks with the late phases beyond them.

## Shield and fill

TopMetal2 on VSS covers every array and the top tracks, slit in the gaps between columns in
pieces of at most 18 um (the kit asks for a slit in any metal wider than 30 um, none over a
MIM, and none longer than 20 um), and tied through TopVia2 above the columns. Under the arrays
a VSS mesh of stripes fills Activ (p+ on the substrate), GatPoly and Metal1 to Metal4, each
layer joined to the next where they cross and Metal4 to the plate. Metal4 lies only under
Metal5, beside each column's exit, so that no top plate sees it through a gap. Nothing is
filled within 4 um of the axis, where the pairs change levels. The densities are in
doc/runs/network_density.txt.

## Limits of the drawing

Magic's netlist keeps the dummies as cap_cmim devices with both plates on VSS, which `make
extracted` leaves out. The extraction is capacitance only. Metal5 covers about 67% of each
network and TopMetal2 about 69%, near the kit's global maxima of 60% and 70% for a finished
block, and Activ and GatPoly fall just short of 35% and 15% because the bands hold no fill.
