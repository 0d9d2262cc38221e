# Errors in the redrawn OTA

## What happened

The first run of the redrawn OTA (`signoff run signoff/usvar_core.toml --only drc,lvs`)
failed LVS on the folding sinks: xsinkpa and xsinknb came out at W = 32 um and xsinkpb and
xsinkna at 16 um, against 24 um each. DRC found 8 errors of M1.b (Metal1 space or notch
under 0.18 um) in usvar_ota, all at the joints of the substrate ring with the tie row
above the NMOS cascodes (near x = -35.79 and 35.79 um, y = 44.6 and 45.2 um).

## Cause

The sinks were still drawn as units of two fingers, three units a sink, and the second row
was made the mirror image of the first. The first row holds PA and NB twice and PB and NA
once, so its mirror image does the same, and PA and NB ended up with four units where PB
and NA had two. With three units a sink, no pair of rows can give every sink the same
number of units in each row.

The Metal1 strips that join the ring's sides to the tie rows were drawn at the rows' lower
and upper edges. Each overlapped the row's Metal1 by 0.22 um only and left a notch of
0.08 um against it.

## Fix

Each sink is drawn as six units of one finger, three in each row, and the second row is
the mirror image of the first. Every sink then has its centroid on the axis and midway
between the rows. The joining strips sit on the centre line of each tie row. Both cells
then passed DRC and LVS, and `signoff run signoff/usvar_core.toml` ended SIGNOFF PASS.

## Ties and the quad

The first record of `make tie-distance` on that drawing gave 21.7 um for the N+ active in
the middle of the first NMOS cascode row, which is over the 20 um of the kit's latch-up
rule. The ring's bottom side and the tie row above the cascodes were 43.4 um apart, and the
sinks and both cascode rows lay between them. A tie row between the sinks and the cascodes
brought the worst N+ to 13.2 um.

The same drawing still tapped the tie row above the input wells from the VSS columns,
which took those columns over the quad. That row now joins VSS through the ring, and the
VSS columns stop below the wells.
