# DRC errors in the first drawing of the core

## What happened

LVS matched both cells at the first run, but the kit's deck found three kinds of error:
24 of M1.d (Metal1 area under 0.09 um2) in usvar_cmfb, and 9 of M2.d, 89 of M3.d (area
under 0.144 um2) and 12 of LU.a (P+ active more than 20 um from an n-well tie) in
usvar_ota.

## Cause

The gate contacts of the CMFB switches had Metal1 pads of 0.29 um square (0.084 um2), since
nothing else lands on them. In the OTA, every stacked via from a Metal2 line or a tap up to
a Metal4 column left Metal2 and Metal3 pads of the same size standing alone. The input pair's
well had its only tie below the first row, so the top of the second row lay more than 20 um
from it, and the PMOS cascode row sat in the middle of a supply well tied only at its two
ends.

## Fix

Gate contact pads are 0.31 um square. The pads in the middle of a via stack are 0.4 um
square, while the end pads stay at 0.29 um because they merge with their wires. The input
pair's well has a second tie above its second row, and the supply well one more between
the tail and the PMOS cascodes. Both cells now give zero errors.

## Redrawn OTA

The OTA redrawn for the split booster ports gave 4 errors of M4.d (Metal4 area under
0.144 um2) at its first DRC run, while LVS matched. The cascode gate columns and a second
VCP column each had a single via stack, so their Metal4 was one 0.29 um square pad. Every
column is now drawn at least 0.6 um long, and VCP has one column, since it is tapped in one
row only.
