# First runs of the fill

## Fill pieces facing across a keep-out's corner

The first DRC run of the filled network 1 gave four errors of M3.b (Metal3 space under
0.21 um) in the summing-node band, at the via stacks of two switch drops. Their pads lie
diagonally 0.2 um apart once each is grown by the fill's 0.5 um clearance, so the two keep-outs
meet only at a corner, and the fill stripe left one piece above the corner and one below it,
0.195 um apart across it. Joining keep-outs that come within 0.6 um did not help, since the
pieces then face each other across the joint. The fill's clean-up now looks for any two
edges of a fill layer under 0.3 um apart and cuts a box around them out of the fill, on the
5 nm grid, until none is left. Cutting out the polygons of the edge pairs themselves had put
slanted and off-grid edges into Metal3.

## Narrow actives after the contact trim

The OTA's first fill gave four errors of pSD.a (pSD narrower than 0.31 um). Cutting an active
stripe back to within 6 um of its contacts can leave a sliver 0.235 um wide where a stripe
was already trimmed around a drawn shape, and the pSD drawn 0.03 um around it is then too
narrow. Actives and poly are now opened again after the trim, which drops anything under
0.4 um wide, and a contact is kept only where it lies 0.07 um inside what is left.

## Early phases moved apart at VCMI

With fill in the whole summing-node band, P1E and P2E of network 1 coupled 0.315 and 0.343 fF
to VCMI (8.3% apart, from 4.6%), and those of network 2 0.187 and 0.173 fF (7.1%, from 1.9%),
inside the 10% limit but with most of the margin gone. The VSS fill 0.5 um from the reset
switches' drops screens the neighbouring drops of one phase more than the other's, which
the short crossings of the other phase had evened out as drawn. The summing-node band is now
filled only from 3 um beyond its outermost switch drop, which gives back the couplings as
drawn (0.330 and 0.346 fF, 0.188 and 0.185 fF) and costs 0.13 and 0.16% of each network's
Activ.

## Core bench stopped at slow_cold

With the fill in every cell, the core bench at slow_cold stopped at 4.60 us with "Timestep
too small ... trouble with node vdd", so core_pm had no value there, while typical, fast_hot
and slow_hot ran. The bench takes the OTA and CMFB from their extractions and the driver and
network 1 from theirs. It ran (93.2 deg) with the unfilled OTA, with the unfilled CMFB, or with
the unfilled network 1 beside the others filled, so no single cell's fill was the cause, and
none of the extractions has a floating net. Once the summing-node band was filled only beyond
its switches (above), the bench ran at slow_cold (93.24 deg) and core_pm was met at all four
corners. The cause inside ngspice was not found, so the slow_cold run of this bench has thin
numerical margin, and a later change to any of these four extractions should be followed by
a run of it.
