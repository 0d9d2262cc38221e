# First runs of the compact networks

## Dummy ties at the axis

The first DRC of the mirrored networks found TopVia1 closer than 0.42 um (TV1.b) at the axis
in network 1 and TopMetal1 closer than 1.64 um (TM1.b) in network 2. A dummy next to the axis
had its tie at the end toward the axis, and the mirror image put a second tie 0.8 um from the
first. Each dummy now takes the first end whose TopMetal1 and cut clear everything drawn so
far and their own mirror image, and the dummies on the axis are tied above their top end.

## A drop beside a pair's change of levels

The first mirror check gave 8.8% between X2P to c_top_n and X2N to c_top_p (297 against
273 aF), with every other coupling within 0.01%. Swapping which net of each pair changes level
on Metal2 and which on Metal4 swapped the sign, and moving the two pairs apart changed
nothing. The share switch of c stood 3 um from the axis, and its X2P line ran down on Metal4
past c_top's change of levels, where c_top_n is on Metal4 and c_top_p on Metal2, so the
drop met one net's jog and its image met the other's. The switches now start 20 um from the
axis, and the mirror check gives 0.02% for network 2. A VSS track between each two pairs,
walled on Metal2 and Metal4 at the axis, and tracks that start past the ring's ties took
network 1's to-VSS differences from 0.86% to 0.21% at worst.

## The shield's slits

DRC refused the solid TopMetal2 shield: the kit's deck asks for a slit in any metal wider than
30 um (Slt.c), allows none over a MIM (Slt.e1) and none with an edge longer than 20 um (Slt.b).
The slits now lie in the gaps between columns, 2.8 um wide, in pieces of at most 18 um with
3 um of TopMetal2 between them, and only where no MIM lies within 0.3 um.

## Fill that stalled LVS

The first fill was a 5 um tile of a p+ square, two GatPoly pieces and a Metal1 to Metal4
stack, each tile tied to VSS through the substrate alone. DRC passed, but signoff's LVS ran
past 15 minutes against 10 s without fill and was stopped. The fill is now one mesh: stripes
on each layer, joined to the next layer where they cross and Metal4 to the VSS plate, and LVS
takes 20 s. The kit's latch-up rule then refused diffusion more than 6 um past its last
contact (LU.d1), so each Activ and GatPoly stripe is cut to within 5.9 um of a contact.

## The early phases at VCMI

The first reference record gave P1E and P2E to VCMI 2.35 and 0.84 fF in network 1 and 0.22
and 0.83 fF in network 2. Every reset switch of one network takes the same phase (P1E in
network 1, P2E in network 2), and its gate line ran up beside its own VCMI line. The early
phases and VCMI now each lie between VSS tracks, VSS on Metal4 runs either side of every
summing-node switch's gate line and reference line up past the farther of their tracks, and
each switch's far channel line lies at the foot of the device, away from its gate strap.
That left 0.33 against 0.18 fF and 0.06 against 0.18 fF, the part within the switches
themselves. Two short lines of the other phase in each half, crossing the VCMI track at the
left edge, make up the difference: 0.33 and 0.35 fF in network 1, 0.19 and 0.18 fF in
network 2 (doc/runs/network_references.txt). The length of their crossing is trimmed from the
extraction, since one line past the track's middle gives about 48 aF and one ending at it
about 24 aF.
