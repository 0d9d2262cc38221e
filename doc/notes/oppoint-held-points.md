# Held points of the oppoint bench

## What happened

The oppoint bench gives the headroom table of both OTAs and, through `make operating-range`,
the headroom of the output stack at every combination of process, supply and temperature.
It holds both OTAs in phase 2 with bench-only DC paths set from the clocked transient, as
the ota bench does, and reads every device at rest and at both output peaks. Nothing checked
those points. Its convergence test (the length of a vector after `op`) could not fail,
because the current plot after the first point is an op plot or a noise plot, never the
transient's. It printed op_error_mv and no post read it, and it wrote no summing-node level.
A point that ngspice's transient fallback leaves behind is not a DC solution of the held
circuit. The voided slow_cold sample of the ota bench had its outputs at 0.02 V and its CMFB
controls at 1.21 and 1.78 V on a 1.08 V supply, and a table read there would have looked
like any other.

## Fix

The deck now writes figures.txt beside its tables, and the post fails on it before it reads
a device.

| Figure | Meaning | Limit |
|---|---|---|
| summing_cm_phase2_mv | Worst summing-node common mode against VCMI at the end of phase 2 of the transient | 20 mV |
| op_error_phase2_mv | Worst node of the point at rest against the transient | 5 mV |
| converged_POINT | 1 when the op of that point made a plot of its own | must be 1 |
| op_error_POINT_mv | Worst node against where the DC paths put it (outputs at the transient's value plus or minus the peak, summing nodes and CMFB controls at the transient's value) | 5 mV |
| summing_cm_POINT_mv | Worst summing-node common mode against VCMI at that point | 20 mV |

POINT is quiescent, positive or negative. The first two figures are the ota bench's own and
go through the same check (usvar.measure.loopgain.check_held, here for phase 2 only). The deck makes
the transient's plot current before each op, so an op that finds no solution leaves the
transient's vectors current and the test on their length now fires. We have not seen it
fire on this circuit: a failing op of ngspice mostly ends in its transient fallback, which
makes a plot of its own, and two small decks meant to make op fail (a loop of two voltage
sources through an inductor, and diodes with one iteration and no stepping) both returned
one. Such a point is what the error and summing-node figures catch. usvar.reports.operating_range
reads figures.txt again for every combination and refuses one whose figures are missing or
fail, whatever its post log says.

At typical the points lie within 0.033 mV of where they should be and the summing nodes
within 1.93 mV of VCMI. `make oppoint-nodc` runs the deck with the DC paths left open, and
its record (doc/runs/oppoint_nodc.txt) shows the check firing: the point at rest lies
602 mV from the transient and the summing nodes 289 mV from VCMI, and the run fails.
