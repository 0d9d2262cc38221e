# Extracted core stops in its first time steps

## What happened

The core bench ran on the schematic OTA with the drawn CMFB (89.4 deg at typical), but with
both cells extracted its transient stopped at 6e-14 s with 'timestep too small' on node vdd.
The ota bench of the whole biquad stopped the same way once the cells took their layout
keys in the models configuration, at its initial time point with both cells extracted and
at the first clock edge with only the CMFB extracted.

## Cause

The bench-only DC paths are 1e12 H inductors in series with a switch that is open through
the clocked transient. In a transient the inductor's companion model scales with L over the
time step, so each of these branches adds an equation some 30 orders of magnitude out of
scale with the rest of the matrix. On the schematic the runs got through by luck. Small
changes to the netlist (taking the wiring capacitance or the junction areas out of a copy
of the extraction, or a nodeset on the cascode gates) moved the failure in time or hid it,
which is how the inductors were found to be the cause.

The first operating point is poor as well. With the summing nodes and the CMFB control
floating, both boosters start latched off (fold nodes near 1.04 V, cascode gates at ground,
outputs at VDD), and the clocked CMFB pulls the OTA out of that state within about 5 us.
That is a second equilibrium of the boosted cascode that the transient leaves on its own,
so the bench does not need to avoid it.

## Fix

The inductors are 1 uH through the transient and are altered to 1e12 H just before the held
operating point, where an inductor is a short at any value and the AC runs see the poles
below 0.2 Hz. The core bench gives the same margin as with a nodeset (89.07 deg at typical)
and starts at every corner. The ota bench needs the same change in its own deck.
