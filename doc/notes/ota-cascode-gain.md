# Folded cascode short of gain without boosters

## What happened

The first folded cascode, with plain NMOS cascodes on the folding nodes, reached 57 dB of
open-loop gain at typical. Longer devices and lower currents took it to about 63 dB at best,
short of the 65 dB target and too close to the specification's 62 dB row for corners.

## Cause

The sg13_lv NMOS devices have an intrinsic gain (gm ro) of only 20 to 40 at the 0.3 V of
drain voltage that the folding nodes can afford at 1.08 V. The NMOS side of the output
resistance therefore sets the gain, whatever the PMOS cascode load does.

## Fix

Each NMOS cascode has its own booster: a PMOS-input amplifier of five transistors at 5 uA
that holds its folding node at VCN. VCN now is that reference, about one sink overdrive
above ground (0.28 V at typical, 0.23 V at slow_cold, 0.32 V at fast_hot), made by an NMOS
follower in the bias block. The gain is 75 to 77 dB at all three corners with the phase
margin above 82 degrees. The boosters add noise, which is why the OTA's noise excess factor
is about 2.4 against the 1.5 of the plan, and is followed up with the noise bench.
