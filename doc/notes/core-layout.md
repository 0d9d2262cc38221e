# Core layout

The OTA and its CMFB are drawn by layout/usvar_core.py from the kit's PCells, as two cells
that `make layout` writes to build/layout. The CMFB (57.02 by 65.43 um) has the OUTP half of
its switches and caps left of the axis and the OUTN half mirrored to the right. The OTA
(72.06 by 135.63 um) is stacked about one vertical axis, from the substrate tie up:

| Band | Devices | Arrangement |
|---|---|---|
| Sinks | xsinkpa, xsinkpb, xsinkna, xsinknb | Two rows of six 2-finger units, interdigitated, dummies at both ends |
| NMOS cascodes | xcascnp, xcascnn, booster mirrors | ABBA with dummies, the mirrors outside them on both sides |
| Booster caps | xboostpc, xboostnc | Outside the mirrors, one on each side |
| Input pair | xinp, xinn | ABBA over BAAB with dummies, in a well of its own on the tail |
| Booster pairs and tails | xboostpa, xboostpb, xboostpt and the outn side | Beside the pair in two wells on VDD |
| Tail | xtail | Two units of 11 fingers in the supply well |
| PMOS cascodes and loads | xcascpp, xcascpn, xloadp, xloadn | ABBA with dummies |
| Compensation | xcompp, xcompn | Two mirrored 1 pF caps, each output on one top and one bottom plate |

Every row puts its terminals on Metal2 lines and every net runs vertically on Metal4
columns placed in mirrored pairs about the axis. Each booster output (BOOSTP, BOOSTN) has a
column of its own, which joins the booster pair's drain, the mirror output and the top
plate of the booster cap. The cascode gate line (CASCODEP, CASCODEN) ends on a short
column of its own beside it. The two nets never touch inside the cell, so that a bench can
break the booster loop at the joint. Every port is labelled on its Metal4 column, except
VCN, which is a Metal2 line across the booster pairs.

## Wiring capacitance

The table sums the extracted capacitors on each net (`signoff extract
signoff/usvar_core.toml usvar_ota`), without the cap_cmim devices. The first drawing was
made for the OTA before its booster ports were split, so its booster output and cascode
gate were one net.

| Net | This drawing (fF) | First drawing (fF) |
|---|---|---|
| OUTP, OUTN | 35.5, 33.9 | 36.0, 35.0 |
| FOLDP, FOLDN | 39.9, 40.4 | 49.9, 48.5 |
| BOOSTP, BOOSTN | 6.0, 6.0 | 12.5, 10.5 (with the gate) |
| CASCODEP, CASCODEN | 12.4, 10.6 | |
| INP, INN | 19.8, 19.8 | 18.1, 20.4 |
| TAIL to INP, TAIL to INN | 14.66, 14.44 | 12.15, 14.34 |

Each booster output therefore carries about 18 fF of wiring besides its 88 fF cap once the
biquad joins it to its gate. CASCODEP is 1.8 fF above CASCODEN because the A units of the
cascode quad sit outside the B units, so the OUTP side's gate line is longer. That moves
the booster crossings by about 1%.

The fold lines of the sinks are 1.2 um apart on the 4 um fingers, which took the coupling
between the two fold nodes from 11.5 fF to 5.1 fF. The input gate lines swap between the
two rows of the quad, with the tail's dummy-gate line between them. In the first drawing
INN lay next to the tail's line in both rows, and took 2.2 fF more from the tail than INP.

## Limits of the drawing

The booster pairs' gates reach the fold columns through lines above the first row of the
quad, next to its top gate line (INN in that row). These add to both fold nodes alike and
do not unbalance the tail coupling above. The extraction is capacitance only, so the
resistance of the long Metal4 columns is not in any figure.
