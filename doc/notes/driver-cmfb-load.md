# Driver bench loaded by a stale copy of the CMFB switches

## What happened

The driver bench loaded the phase lines with its own schematic copy of the 24 switches of
one CMFB, twice. When the refresh sets were redesigned, the CMFB's top-plate switches went
from 1u to 2u and its bottom-plate gates from 1u and 2u to 2u and 4u, and the copy kept the
old widths. The bench therefore left out about 7% of each early line's capacitance.

## Cause

The copy was a second description of the same devices, and nothing tied it to
circuits/usvar_cmfb.spice. The usvar_driver configuration lists only the drivers and the
networks, so signoff supplied no CMFB of its own to replace it.

## Fix

The deck now includes circuits/usvar_cmfb.spice and instantiates usvar_cmfb itself for
both CMFBs, with the outputs and VCMO on the bench's VCMO and the control and VCMREF on
VCMI. The refresh and sense caps come with it, so every switch sees the plate it drives.
A change to the CMFB's switches now reaches the driver bench, and `make driver` requires the
CMFB schematic to be committed before it records. Should usvar_cmfb ever be listed in that
configuration, signoff drops the deck's copy and loads the configured one.

The CMFB stays a schematic here, without the wiring of its own phase-line stubs, since the
configuration does not extract it.

## Result

On the extracted drivers and networks, no mismatch, at the four corners:

| Corner | driver_gap, copy (ns), commit 3df6902 | driver_gap, cell (ns) | Early lead, cell (ns) | Edge, cell (ns) | CPU, cell (s) |
|---|---|---|---|---|---|
| typical | 19.467 | 19.445 | 4.457 | 1.770 | 37.6 |
| slow_cold | 17.483 | 17.442 | 5.947 | 2.459 | 25.8 |
| fast_hot | 20.457 | 20.437 | 3.654 | 1.324 | 31.1 |
| slow_hot | 15.920 | 15.884 | 7.390 | 2.665 | 32.6 |

The gap moves by 0.02 to 0.04 ns and the 10 to 90% edge of the late lines grows by 0.02 to
0.04 ns, so the stale copy did not hide a miss. The driver_gap row (at least 10 ns) is
met by 5.9 ns at slow_hot.
