# Core layout

The OTA and its CMFB are drawn by layout/usvar_core.py from the kit's PCells, as two cells
that `make layout` writes to build/layout, and `make layout-pictures` draws their pictures
(doc/usvar_ota.png, doc/usvar_cmfb.png) from that GDS. The CMFB (57.02 by 65.43 um) has the
OUTP half of its switches and caps left of the axis and the OUTN half mirrored to the right.
The OTA (74.06 by 175.86 um) is stacked about one vertical axis inside a substrate ring,
from the bottom up:

| Band | Devices | Arrangement |
|---|---|---|
| Sinks | xsinkpa, xsinkpb, xsinkna, xsinknb | 24 units of one finger over two rows, the second row the mirror image of the first, dummies at both ends |
| NMOS cascodes | xcascnp, xcascnn, booster mirrors | ABBA over BAAB in units of one finger, with dummies, the mirrors beside the first row |
| Booster caps | xboostpc, xboostnc | Outside the mirrors, one on each side |
| Input pair | xinp, xinn | ABBA over BAAB with dummies, in a well of its own on the tail, ringed by substrate ties |
| Booster pairs and tails | xboostpa, xboostpb, xboostpt and the outn side | One row on each side of the pair, each in a well of its own on VDD |
| Tail | xtail | Two units of 11 fingers in the supply well |
| PMOS cascodes | xcascpp, xcascpn | ABBA over BAAB in units of one finger, with dummies |
| Loads | xloadp, xloadn | ABBAAB over BAABBA in units of one finger, with dummies |
| Compensation | xcompp, xcompn | Two mirrored 1 pF caps, each output on one top and one bottom plate |

Every matched band is two rows, and the second row holds the first row's P devices where
the first has its N devices and runs the P and N lines on each other's levels. The two
lines of a pair in a row also span the same width about the axis, so both nets cross the
same strips. Each sink has three units in each row, and since the second row mirrors the
first, all four sinks share one centroid on the axis, midway between the rows. In the
drawing before this one the FOLDP sinks' centroid lay 10 um left of the FOLDN sinks'.

## Routing

Every row puts its terminals on Metal2 lines, and every net runs vertically on Metal4
columns placed in mirrored pairs about the axis. Only the pair's own nets (TAIL, INP, INN,
FOLDP, FOLDN) run over the quad. The outputs, VBP, VDD, the booster nets and the cascode
gates take a corridor at 11 to 17 um from the axis, between the tail's well and the booster
wells, and VCN joins the two boosters on Metal3 beneath the wells. The boosters' fold
gates reach the fold columns on a line above the quad's first row, one from each side.
In the extraction the fold nodes now couple 1.36 fF each to VDD (3.4 and 1.5 fF before),
and the inputs 98 and 5 aF (245 and 126 aF before). The VSS columns stop below the
wells, so the tie row above the quad joins VSS through the ring.

Each booster output (BOOSTP, BOOSTN) has a column of its own, which joins the booster
pair's drain, the mirror output and the top plate of the booster cap. The cascode gate
lines (CASCODEP, CASCODEN) end on columns of their own. The two nets never touch inside
the cell, so that a bench can break the booster loop at the joint. Every port is labelled
on its Metal4 column, except VCN, which is labelled on its Metal3 line.

## Ties

A ptap ring runs round the OTA, with tie rows across it between the sinks and the NMOS
cascodes, between the cascodes and the wells, and between the input wells and the supply
well. Two ptap strips beside the tail's well close a ring round that well. `make
tie-distance` measures, on the GDS, how far every part of every device active lies from a
tie of its own kind, as the kit's latch-up rules ask (doc/runs/tie_distance.txt):

| Cell | N+ in the substrate (um) | P+ in an n-well (um) |
|---|---|---|
| usvar_ota | 13.2 | 13.2 |
| usvar_cmfb | 7.0 | 5.1 |

The OTA's worst N+ is the lower edge of the second cascode row, and its worst P+ the lower
edge of the quad's second row. The drawing before this one had a single tie along its
bottom edge and N+ up to 26.5 um from it.

## Wiring capacitance

`make wiring-balance` sums the capacitors of Magic's extraction on each net, to VSS (which
is also the substrate node) and to every other net, without the devices
(doc/runs/wiring_balance.txt). A pair's coupling to its own partner counts in both totals.

| Net | This drawing (fF) | Drawing before (fF) |
|---|---|---|
| OUTP, OUTN | 54.37, 54.19 | 35.5, 33.9 |
| FOLDP, FOLDN | 47.69, 47.94 | 39.9, 40.4 |
| CASCODEP, CASCODEN | 21.09, 20.89 | 12.4, 10.6 |
| BOOSTP, BOOSTN | 7.61, 7.61 | 6.0, 6.0 |
| LOADP, LOADN | 19.26, 19.07 | 14.6, 12.2 |
| INP, INN | 21.09, 21.13 | 19.8, 19.8 |

Every pair now agrees within 1% (the CMFB's to five digits, as before). The balance costs
wire: the outputs reach the corridor in four rows, and the cascode gate lines span both
cascode rows. Each booster output joined to its cascode gate now carries about 29 fF of
wiring besides its 88 fF cap, against 18 fF before. Units of one finger also give each
finger a drain strip of its own, so the fold nodes and outputs carry more junction area
than the merged multi-finger devices of the schematic.

On the extraction of this drawing, `signoff sim signoff/usvar.toml ota --corner typical
--samples 0` gave 82.76 and 82.92 dB of gain, 101.5 and 94.6 deg of phase margin, 146.8 deg
for the CMFB loop and 66.4 deg for the booster loop (66.1 deg before). At slow_cold and
fast_hot the booster loop kept 67.7 and 65.1 deg (67.3 and 64.8 deg before), and the ring-down
at typical gave f0 36.596 kHz and Q 9.9995 (36.596 kHz and 9.9994 before, in the short ring-down record).

## Limits of the drawing

The extraction is capacitance only, so the resistance of the long Metal4 columns is not
in any figure. The tail's well has no junction to the substrate in the extraction (doc
notes, tail well junction). The CMFB was not redrawn: it is mirrored, its pairs agree to
five digits and its actives lie within 7 um of their ties.
