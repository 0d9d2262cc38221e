# Folded cascode short of gain without boosters

## What happened

The first folded cascode, with plain NMOS cascodes on the folding nodes, reached 57 dB of
open-loop gain at typical in development runs of the OTA alone (not kept in the project).
Longer devices and lower currents took it to about 63 dB at best, short of the 65 dB target
and too close to the specification's 62 dB row for corners.

## Cause

The sg13_lv NMOS devices have an intrinsic gain (gm ro) of only 20 to 40 at the 0.3 V of
drain voltage that the folding nodes can afford at 1.08 V. The NMOS side of the output
resistance therefore sets the gain, whatever the PMOS cascode load does.

## Fix

Each NMOS cascode has its own booster: a PMOS-input amplifier of five transistors at 5 uA
that holds its folding node at VCN. VCN now is that reference, about one sink overdrive
above ground (0.28 V at typical, 0.23 V at slow_cold, 0.32 V at fast_hot), made by an NMOS
follower in the bias block. In the ota bench of the sign-off run the gain is 72.6 to
76.5 dB over the three corners. The boosters add noise: the development runs put the OTA's
noise excess factor near 2.4, against 1.5 in the budget, which the noise bench still has to
settle.
