# Nofill on the macro and its delivery copy

The macro fills itself to the kit's densities, so a chip's filler must leave its outline
alone. The kit's filler keeps out of datatype 23 of each layer, and we draw those shapes over
the whole outline, but only in a copy of the GDS that is written after the extraction
(`make delivery`, build/delivery/usvar_biquad.gds). The GDS that Magic and signoff read
(build/layout/usvar_biquad.gds) carries none.

## Why the extraction must not see it

Magic reads datatype 23 as layers of its own. With Activ and GatPoly nofill over the macro
its LVS fails (315 layout NMOS against 125), and with metal nofill alone LVS still matches
but Magic takes 42% of the wiring capacitance away (22.79 to 13.20 pF) with no message, and
every row would run on that netlist. So `make delivery` fails unless the GDS it read and
both extracted netlists of the macro are as they were before it ran (the GDS by its
sha256, the netlists by the sum of their plain capacitors), and unless the copy equals the
source shape for shape once its datatype 23 layers are taken out.

## GatPoly nofill and GFil.i

The kit's GFil.i caps a GatPoly nofill shape at 400 um a side, and four abutting tiles merge
into one shape that fails the same way. A single GatPoly nofill box over the macro gave
GFil.i 1 in the kit's main deck. The GatPoly nofill is therefore four tiles of at most
266.0 by 399.6 um with 1 um gaps, and the Activ nofill, which has no size rule, covers the
whole outline. The kit's ActGatP filler takes Activ nofill as a keep-out for both its Activ
and its GatPoly fill, and a 1 um gap holds no piece of either pattern (3.4 um squares and
1.4 by 5 um bars), so no FEOL fill lands inside. We drew the FEOL nofill rather than leave
it out because without it the filler puts 681 Activ and 681 GatPoly pieces inside the
outline, floating, and nothing in our flow would show what they couple to.

## Fill trial

`make fill-trial` places the delivery copy at the centre of a square chip of its own with
100 um margins, draws the kit's seal ring around it (scripts/sealring.py) and runs the kit's
filler with all three macros (scripts/filler.py). It fails on any fill piece of any layer
that overlaps the outline, on a layer that got no fill outside it, or when the outline
does not lie in the seal ring's opening. The copy got none inside (16,530 Activ pieces
outside it, 3,576 TopMetal2). The GDS without nofill got 25,103 inside (6,371 of them on
Metal5).

Note that the seal ring's PCell takes its w along y and its l along x, so a chip that is
not square must be given them swapped.
