# Noise margin from the OTA's load, not from the branch caps

The noise estimate held the 120 uVrms row with 4.5% to spare at typical and 85 C (114.6
uVrms) and 0.4% at fast_hot (119.5), and the plan was to scale every capacitor by 1.2,
expecting both the kT/C part and the OTA part to fall as one over the square root of the
scale. Only the kT/C part did.

With C1 and C2 at 34.2 pF and the branches in proportion, the noise bench on the schematic
networks (OTA and CMFB extracted, development runs at typical and 85 C, no mismatch) gave
62.9 uVrms of kT/C against 68.9, as expected, but 91.1 uVrms of OTA noise against 91.5, so
110.7 uVrms in all, over the 108 that the macro's wiring needs to leave free. At fast_hot
the total was 115.6 uVrms against the 114 we want there.

The reason is in how each OTA's noise reaches V1. The largest part is OTA1's output noise in
its hold phase as branch c samples it, and the next is OTA2's summing-node noise in its
update phase, which leaves the node on c's top plate. Both are band-limited by the load on
the OTA's output, and both reach V1 through a ratio of branch caps (c over C2, for one), so
scaling every cap by the same factor leaves the ratio alone and moves the load only
through the branch caps, most of which sit behind the switches. The 2 pF of compensation
across the outputs dominates the load at the frequencies that fold into the band.

We therefore doubled the compensation to two mirrored 2 pF caps (25.8 by 51.6 um), so that
the noise bandwidth halves where it counts. On the same development runs the OTA part fell
to 78.5 uVrms and the total to 100.6 uVrms at typical and 85 C, 104.9 at fast_hot and 96.4
at slow_hot, every OTA loop crossing at 6.4 MHz or more (a closed-loop time constant of
25 ns at most, within the 40 ns budget). The drawn core grew by 25.8 um in height, stays
DRC and LVS clean, and core_pm reads 86.0 to 94.5 deg at the four corners on its extraction.
The 1.2 times scale of the capacitors stays, since it takes the kT/C part where the budget
puts it.
