# Driver layout

The phase driver is drawn by layout/usvar_driver.py from the kit's PCells as one cell,
usvar_driver (27.1 by 29.1 um), which `make layout` writes to build/layout beside the core.
Each inverter of the chain is a column with its NMOS over a ptap row and its PMOS under an
ntap row, one poly gate joining the two across a channel of Metal2 tracks, one track per
net. The columns run along the chain from PH to LATEB, and the pass gate that stands in for
one inverter delay sits between the LATE and LATEB columns, its NMOS gate strapped to the
ntap row and its PMOS gate to the ptap row. The two delay caps lie below the ptap row, each
with its bottom plate on VSS through Metal5 and its top plate lifted to its track on Metal4.
PH, EARLY, LATE and LATEB are labelled on their Metal2 tracks at the cell's edges, VDD and
VSS on the tap rows.

Every device is one finger of its schematic width, so the extraction has the schematic's
24 transistors. Magic finds 41 fF of wiring in all, most of it on the internal nets
(delay1 6.8 fF, delay2 6.3 fF, phase 5.7 fF) and 3.8, 2.6 and 1.9 fF on EARLY, LATE and
LATEB. The clock lines between the drivers and the blocks they drive are not in this cell,
and the driver bench adds 150 fF to each as an estimate.

| Active | Worst distance to its tie (um) |
|---|---|
| N+ in the substrate | 3.0 |
| P+ in an n-well | 4.8 |

## First DRC run

LVS matched at the first run, while the kit's deck found 8 errors of Pin.f_M2 (Metal2 pin
not enclosed by Metal2). The port labels were drawn with 0.29 um pin boxes, as on the
core's wider lines, over 0.2 um tracks. The pin boxes on the tracks are now 0.2 um, and the
deck finds nothing.

## Operating point of the bench

The driver bench's first runs reached their operating point only through ngspice's
transient fallback, since the networks' plates between open switches have no DC path. With
rshunt=1e12 gmin stepping found a solution at three corners, and at slow_hot once the
Newton iterations were raised to 1000 (itl1). The figures did not move (18.979 ns of gap at
typical, 16.596 ns at slow_hot, either way).
