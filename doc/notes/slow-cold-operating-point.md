# No operating point at slow_cold with mismatch

## What happened

Every ring-down and psr run at slow_cold with a mismatch sample stopped before its first
time point. The operating point failed (gmin and source stepping), the transient operating
point that ngspice falls back to gave NaN on every node, and the run was void. The same
runs at typical and fast_hot, and at slow_cold without mismatch, found their start through
that fallback.

## Cause

The summing nodes, the CMFB control nodes and every branch plate touch only capacitors,
gates and the junctions of open switches, so the DC problem is nearly singular at every
corner. At ss and -40 C with the mismatch models the fallback no longer converged. Each
device geometry of the design, checked alone at that corner and sample, gave a normal
operating point, so no single device is at fault.

## Fix

The long benches run with `rshunt=1e12`, which puts 1e12 ohm from every node to ground.
The operating point then converges by gmin stepping at every corner, and the leak it adds
to a 28 pF summing node is 4e-8 of its charge per clock period, far below the 0.023 of
the damping branch. A power-up ramp in place of the operating point was tried too and
failed in the same runs at about 2 us into the ramp. The start-up bench, which must ramp,
does not use rshunt (with it the ramp failed at typical) and runs at `reltol=1e-4`.
