# Held-phase operating point of the ota bench

## What happened

The ota bench needs a DC operating point with the switches held in one phase, where the
summing nodes and the CMFB control nodes touch only capacitors and gates. The first deck gave
them 1e11 to 1e12 ohm paths to level shifts taken from the clocked transient. Its operating
point did not converge (gmin and source stepping both failed). A later version converged,
but put the CMFB control 60 mV away from where its level shift asked for it.

## Cause

The first deck wired the OTA inputs of the bench's copy of the top level crossed, so its DC
paths closed a positive loop. The second sensed the output common mode through two 1e10 ohm
resistors, and the gate leakage of the folding sinks (tens of pA) drops far more across them
than the millivolts that the check allows.

## Fix

The inputs are wired as in usvar_biquad. Each DC path is a 1e12 H inductor in series with
its level shift and a bench-only switch that is open through the clocked transient and
closed for the held phases. The inductor is a short for the operating point, and its pole
with the node capacitance lies below 0.2 Hz. The CMFB control takes its path from the
positive output alone. An earlier version kept the inductors in place through the
transient, and its first operating point failed at fast_hot, hence the switches. The held
operating points lie within 0.02 mV of the transient at the end of each phase at typical,
and the bench fails when they lie more than 5 mV away (`make ota-nodc` records the check
firing with the paths left open).
