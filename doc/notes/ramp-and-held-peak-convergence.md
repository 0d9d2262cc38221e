# Start-up ramp and held peak points after the bias was drawn

## What happened

The first sign-off run with the bias drawn, every cell filled and the extracted parasitics
scaled by the kit's cap_cpara (run AK, commit 60308ca) failed three runs with solver stops:

| Bench | Corner | Where it stopped |
|---|---|---|
| startup (usvar) | typical | 'timestep too small' on vdd, 2.55 us into the supply ramp |
| startup (usvar_bias) | slow_hot | 'timestep too small' on vdd, 2.11 us into the ramp |
| ota | slow_cold | the held operating point of OTA1 and of OTA2 in phase 1 at the negative swing peak: dynamic and true gmin stepping and source stepping failed, and the transient fallback left every node at nan |

Each stop was the same on every repeat. With the failed start-up at slow_hot, the CMFB fault
of usvar_bias could not be caught either, since its row already failed without it.

## Cause

Both are numerical, in states where the solver has little to hold on to. The start-up stops
where VDD passes about 0.5 V and the bias turns on, and node vdd, behind the bench's 0.5 ohm,
carried no capacitance of its own. The failures came with the bias's extraction: the same
deck with the bias as a schematic ran through. The held peak point moves OTA2's low output
to 0.37 V at slow_cold, where the NMOS stack is near its knee. It had converged with the
plain capacitors at their typical value (a copy with the scaling taken out gave 83.457 dB,
as run AI did), so the small move that the wcs factor on the parasitics gives the
transient's end values, from which the peak point's shifts are set, was enough to tip it. A larger gmin (1e-11 and 1e-10 during the peak points), finer
dynamic gmin steps (gminfactor 3, which converged to a state with VCMO at 0.511 V that the
bench's stimulus check refused), more gmin or source steps, the negative peak first, and an
operating point at half the peak before the full one all failed the same way.

## Fix

The start-up deck puts 10 nF of decoupling on the supply pin, as a supply has. 1 nF took the
typical run through, but with the dummy transistors left out (below) the bias alone stopped
again at slow_hot at 2.11 us (run AL, commit c5b20cd). A raised-cosine ramp in place of the
linear one stopped at slow_cold, and a larger gmin got through but changes the circuit. With
10 nF the deck ran through at all four corners with every cell extracted, with the bias
alone, and with the bias under the CMFB fault, which it misses at 60 us at each, with the
same settling figures as before.

The merged netlists leave out the transistors whose four terminals are one net, the dummies
at the ends of the matched rows (seven in each OTA, five in the bias), as they already left
out the dummy capacitor units. They carry no charge, so every figure stays where it was
(ring-down at typical: f0 36.608 kHz and Q 10.021 with and without them), and each run is
cheaper (87.3 against 94.4 CPU-seconds for that ring-down, side by side). Without them the
held peak point at slow_cold converged again, at 82.40 dB (83.46 dB at rest). That is a
change of the matrix, not of the circuit, so the peak point at slow_cold has thin numerical
margin, and a change to the OTA's, the CMFB's or the networks' extraction should be followed
by a run of the ota bench there.
