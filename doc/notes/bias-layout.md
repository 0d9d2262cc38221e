# Bias layout

The bias distribution is drawn by layout/usvar_bias.py from the kit's PCells as one cell,
usvar_bias, 70.06 by 57.56 um (4,032.7 um2), which `make layout` writes to build/layout
beside the other cells and `make bias-extracted` draws and extracts alone. Every device
is drawn as single fingers of the unit its schematic comment names, so the 71 fingers that
Magic extracts merge back into the schematic's 40 devices, and LVS matches them.

## Floorplan

A substrate ring of ptap surrounds the cell, and its bottom row is the tie of the NMOS
sources. The rows are, bottom up:

| Row | Devices | Unit (W/L, um) | Matched group |
|---|---|---|---|
| NMOS sources, lower | xref, xpref1, xpref2, xvcp1s, xvcp2s | 1/4 | sources on IBIAS |
| NMOS sources, upper | xrefc, xpref1c, xpref2c, xvcp1c, xvcp2c | 2/1 | sources on IBIAS |
| ptap row | | | |
| replica band | xnbias1, xcmref, xnbias2 at the centre | 6.9/2 | sink-gate replicas |
| replica band | xvcntop and xvcnbottom of each set, either side | 5/4 and 1/3.75 | VCN replicas |
| ntap row | | | |
| PMOS feeds | xpbias, xnfeed, xvcnfeed, xrfeed of both sets | 8/2 | VBP feeds |
| PMOS cascodes | their cascodes, one above each feed unit; xvcp1 and xvcp2 at the ends | 10/0.5 and 3.7/4 | |
| ntap row | | | |

The two source rows are one group. Each lower unit has its upper unit above it, and both
rows run D R P1 P2 V1 R R V2 P2 P1 R D (R the reference, P the PMOS reference of each set,
V its cascode gate, D a dummy on VSS), so the reference and each set's pair share the row's
centre. The sink-gate row is D xnbias1 xcmref xnbias2 D with xcmref on the cell's axis,
the CMFB reference diode thus between the two copies of the sink gate that it must match.
The feed row holds set 1 on the left and set 2 mirrored on the right, each set in the order
P N V R P V N P (P the xpbias units, N xnfeed, V xvcnfeed, R xrfeed), with a dummy on VDD
at each end. Every device is placed in one orientation, its source on the left strip.

## Wiring

Each row's nets run on Metal2 lines beside it, one line per net, and each strip or gate
reaches its line on Metal1 through a Via1. A net that leaves its row climbs a Metal3 column
near the cell's left edge (set 1) or right edge (set 2); VCMREF has its column on the axis.
Sources on VSS or VDD drop to the tie row next to them on Metal1. The ports are labelled on
their Metal3 columns, VCN1 and VCN2 on their Metal2 lines.

| Port | Column or line |
|---|---|
| IBIAS | Metal3, right edge, from the lower to the upper source line |
| VBP1, VCP1, VBN1 | Metal3, left edge |
| VBP2, VCP2, VBN2 | Metal3, right edge |
| VCN1, VCN2 | Metal2 line over their replicas |
| VCMREF | Metal3 on the axis |
| VDD | Metal3, right edge, between the two ntap rows |
| VSS | Metal3, left edge, between the ring and the ptap row |

The worst distances from an active to its tie, by `python3 -m usvar.layout.ties` on the GDS
(the list of `make tie-distance`):

| Active | Worst distance to its tie (um) |
|---|---|
| N+ in the substrate | 7.9 |
| P+ in an n-well | 13.5 |

## Fill

The fill is on VSS. Activ, GatPoly and Metal1 stripes fill the free corners of the replica
band, the Activ as P+ on the substrate contacted to the Metal1, which is joined to the ring.
Metal1 also fills the gaps between the cascodes. Stripes of Metal2 to TopMetal2, each layer
across the one below it, cover the rest of the cell except the four matched groups, which
no fill enters on any layer. A stripe piece is kept only where it is joined to the ring,
either by a via stack onto the ring or through a via to a kept piece of the layer above or
below, so that no fill floats; the extraction has no net but the schematic's.

Densities under the kit's density deck (make bias-density, doc/runs/bias_density.txt), all
at or above the kit's minimums, and the configuration judges the cell with the density
rules on:

| Layer | Density | Minimum |
|---|---|---|
| Activ | 36.20% | 35% |
| GatPoly | 18.47% | 15% |
| Metal1 | 36.92% | 35% |
| Metal2 | 38.68% | 35% |
| Metal3 | 44.53% | 35% |
| Metal4 | 49.89% | 35% |
| Metal5 | 48.95% | 35% (at most 60%) |
| TopMetal1 | 38.94% | 25% |
| TopMetal2 | 33.22% | 25% |

The fill adds capacitance to VSS on every bias line (VBP1 19.5 fF, VCMREF 16.0 fF, IBIAS
25.7 fF in Magic's extraction), which only decouples them.

## First DRC run

LVS matched at the first run, and the kit's deck found two errors of M2.d (Metal2 area at
least 0.144 um2): the RFEED lines of both sets join one feed's drain to its cascode's source
at a single via, so each was a 0.29 um pad. Lines shorter than 0.6 um are now drawn 0.6 um
long, and the deck finds nothing.
