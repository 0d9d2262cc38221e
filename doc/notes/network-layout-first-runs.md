# First runs of the network layout

## Ideal capacitors refused by LVS

The first LVS run of usvar_network2 failed at once, since the schematic still held the
plate and wiring estimates cc_p_top, cc_p_bottom, cc_n_top and cc_n_bottom, which are ideal
capacitors and cannot be drawn. The estimates of both networks were removed, and the
extraction now holds the plates (note "Network layout").

## Vias and plate exits off the 5 nm grid

The kit's deck then found two errors of V3.a and one of V4.a (Via3 and Via4 width other than
0.19 um) in usvar_network2, and in usvar_network1 one error each of MIM.e, TM1.a and TM1.b
at the top plate exit of a fractional unit. The array centres and the fractional squares'
offsets are not multiples of 5 nm, and each box edge was rounded to the grid on its own, so
a cut came out 0.185 or 0.195 um wide and the exit's TopMetal1 tab and the via stack's pad
left a sliver between them. Every via, via stack, Metal4 line and column centre is now
placed on the grid first. The VSS label (Pin.e) had sat on the edge of its Metal1 and was
moved into it.

## Summing node beside an output

The first extraction of usvar_network1 gave 39.5 fF from X1P to OUTN, against 172.9 fF from
X1P to OUTP through C1's own plates. The two tracks ran side by side, 1 um apart, for the
whole width of the cell, and a coupling from a summing node to the other half's output
takes charge from the integrating cap. The tracks are now ordered with the summing nodes
and top plates nearest the arrays, then a VSS shield track, then the driven plates. X1P to
OUTN fell to 6.0 fF, and c_top_p to c_bottom_n from 11.1 to 1.5 fF.

## Outer columns against the ring

In the same extraction c_top_n had 68.5 fF to VSS against 61.4 fF for c_top_p, and the
branch pairs of network 1 differed by 2 to 3%. The outermost columns of every array were N
columns, whose top plates faced the dummy ring along one side, while the P columns faced
N columns on both sides. A dummy column now stands at the centre of every array, so that the
P columns beside it face as many dummies as the outer N columns. The pairs of c, b and d
then agreed within 0.06%.
