# Macro shields drawn from the routes

The macro's TopMetal2 shields used to be literal boxes. They are now drawn from what they
cover: every summing-node route of the macro, 2 um wider on each side, and the summing-node
and top-plate shapes that each network and OTA leave open of their own TopMetal2, traced
from the cell's ports. `make macro-shields` traces the summing nodes and the top plates
switched onto them in the macro's GDS and fails on any of their shapes outside the VSS
TopMetal2, and on a differential pair whose routes differ by more than 2% on any layer.

## What the check found on the literal boxes

- The OTA's input gates reach 8.44 um either side of its axis, and the box over the input
  region started 4.09 um below it, so 19.8 um2 of GatPoly of each summing node lay open.
- Each network leaves the summing-node switch contacts along its edge that faces the band
  open (a few um2 on Metal1 to Metal4 for each summing node and each of the eight top
  plates), and the box over the east channel started 3 um short of the track ends.
- The summing-node pairs differed by 3 um on Metal4 (4.3%), the input pair by 1 um on
  Metal4 (6.6%), and the output and lowpass pairs by 28 um on Metal5 (52%).

## What the first drawings got wrong

- The Metal4 stub that evens the summing-node pair was first added to the end of its route's
  point list, so the shield took a box from the OTA's input line to the stub across the
  BOOST lines, and BOOST1N rose 1.2 fF to VSS (the pair 3.2% apart). The stub is a route of
  its own now.
- The shield's tie to the east ring was drawn as a 4 um wire, whose end runs 2 um past its
  point, and the macro grew to 533.32 um (its LEF too). The tie is a box that ends at the
  ring line.
- Route boxes that started 0.13 um from the edge of network 1's own shield left steps that
  the kit's TM2.b flagged (six). Gaps under 2 um between the new pieces and the cells' own
  TopMetal2, which is all on VSS, are closed.
- LVS failed: two devices in each OTA reached their net only through the substrate. The
  OTA's VSS port reaches the ring only through a stack onto the shield at 436 um, which the
  literal box covered and the route shields did not. That stack is part of the shielded
  routes now.
