# Network layout

The two switch networks are drawn by layout/usvar_networks.py from the kit's PCells, as
usvar_network1 (674.7 by 396.8 um) and usvar_network2 (489.1 by 386.8 um), which `make
layout` writes to build/layout beside the core. Each network is a row of capacitor arrays
about the horizontal axis, with a switch band above and below and Metal3 tracks between
the arrays and the bands. Network 1 holds C1, a, b and d from left to right, network 2
holds c and C2.

## Capacitor arrays

Every unit of the schematic is its own cap_cmim PCell, with the fractional units drawn as
the smaller squares the schematic gives, so each unit keeps its own mismatch draw in the
extraction. The arrays are built from columns on an 18.2 um grid (14.8 um units and 3.4 um
gaps). A column holds units of one half only. Their bottom plates are one Metal5 strip and
their top plates are joined by TopMetal1 bridges.

Each half's columns are mirror images about a centre column, and every column is centred
on the horizontal axis, so the P and N halves share one centroid. Where each half has an
odd number of cells (C1, C2 and a), the two fractional squares share the centre cell, side
by side. Otherwise the fractional unit takes the cell of its half nearest the centre, which
leaves at most 0.12 um between the two halves' capacitance-weighted centroids.

| Array | Units per half | Columns of each half (heights) | Dummies | Centroid offset (um) |
|---|---|---|---|---|
| C1, C2 | 86 + 0.109 | 6 (15, 15, 13 on each side), fractions at the centre | 74 | 0.008 |
| a | 14 + 0.196 | 2 (7 on each side), fractions at the centre | 34 | 0.114 |
| c | 27 + 0.823 | 4 (7 on each side) | 43 | 0.116 |
| b | 1 + 0.990 | 2 (1 on each side) | 17 | 0.092 |
| d | 2 | 2 (1 on each side) | 17 | 0 |

The centre column is filled with dummies, so that the columns beside it face as many dummy
units as the outer columns do. A ring of dummy units follows the outline of each array.
Their plates are joined on Metal5 and TopMetal1 and tied to VSS, so LVS drops them as
shorted dummies, and each ring reaches the ptap strips beside its array on Metal5.

P columns take their top plate out at the upper end and their bottom plate at the lower
end, and N columns the reverse, on Metal4 beneath the ring. The upper tracks therefore
carry X1P or X2P, the P top plates and the N bottom plates, and the lower tracks are their
images. The tracks nearest an array hold the summing nodes and top plates, then a VSS
shield, then the driven plates, so that no summing node runs beside a driven net for the
width of the cell.

## Switches

Each band sits above or below its branch: the P side's NMOS summing-node switches and the
N side's transmission gates above, and their images below. Every device is one PCell with
the schematic's width and fingers. A transmission gate has its PMOS in a well of its own
with an ntap strip beside it. Ptap rows run along both edges of every band. The clocks,
VCMI, VCMO and VDD run on tracks outside the bands, and each such net joins between the two
bands on a Metal4 line at the left edge of the cell. Every port is labelled on its Metal3
track, and VSS on a ptap row.

`make tie-distance` gives 10.3 um for the worst N+ active (the middle of an 18 um finger)
and 9.3 um for the worst P+ active in a well, against 20 um (doc/runs/tie_distance.txt).

## Plate and wiring capacitance

`make network-plates` compares the extracted capacitance of every plate net with the
estimates that the schematics carried (doc/runs/network_plates.txt). The integrating caps'
top plates come to 140 and 137 fF to VSS against 145.5 fF in usvar_wires, and their bottom
plates to 273 to 314 fF against 575 fF, so usvar_wires overstates the outputs' plate load
by about half. The branch top plates carry 1.4 (c) to 6 (d) times their estimates, mostly
from their exits, which run to the tracks at the edge of the tallest array. The b and d top
plates have 31 and 37 fF against 6.3 fF. These plates are stray-insensitive, so the extra
capacitance costs settling and a little noise, not ratio.

Each P and N pair agrees within 0.75% in total. The summing nodes of each network differ by
about 3 fF to VSS (140.1 against 137.1 fF in network 1), and that is all of the 0.75%
between their totals, since their couplings agree within 0.01 fF.

The extraction also holds a parallel capacitance from each top plate to its own bottom
plate, where the TopMetal1 bridges and exits pass over the Metal5 strips. It is 0.60% of
C1, C2, a and c, and 0.36% of b and d, whose single units have no bridges. So the drawn b
and d ratios to C1 are 0.25% lower than the schematic's. The P and N summing nodes couple
68.5 fF to each other along the interleaved columns, and each summing node couples 6 fF to
the other half's output.

## Limits of the drawing

The dummies are 259 of the 701 units in the two networks, and the networks' MIM comes to
about 153,000 um2, near the kit's recommended chip maximum of 174,800 um2 (MIM.gR). Magic's
netlist keeps the dummies as cap_cmim devices with both plates on VSS, so a reader of the
extracted networks by plate nets must skip them. The extraction is capacitance only.
