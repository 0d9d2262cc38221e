# OTA loop unstable in its hold phase at slow_cold

## What happened

The first sign-off run put the phase margin of OTA2 in phase 2 (its hold phase) at
-21.5 degrees at slow_cold, against 99 degrees at typical. Its loop gain stayed above
0 dB up to 84 MHz and crossed there with the phase falling fast. The transient runs at
slow_cold showed no oscillation, but the margin was not there.

## Cause

In the hold phase the OTA drives a coupling branch (4.7 pF for OTA2, 9.2 pF for OTA1)
through a transmission gate and a summing-node switch. At slow_cold the gate is close to
1 kohm, so above about 30 MHz the branch cap is isolated and the output sees only its own
few pF (CMFB sense caps, plate and wiring estimates). The loop gain then flattens near
0 dB instead of falling, and it crossed 0 dB only where the phase of the higher poles
already lay beyond -180 degrees.

## Fix

The OTA carries 2 pF of compensation across its outputs, as two mirrored 1 pF cap_cmim,
which adds 4 pF per side for the differential loop and nothing for the common-mode loop.
With it the worst hold-phase margin at slow_cold is 100 degrees at 20 MHz, with a gain
margin of 7.8 dB or more (ota bench with an ideal 2 pF in place of the cap_cmim pair).
The update-phase crossing at slow_cold is 16 MHz, about a 10 ns settling time constant.
