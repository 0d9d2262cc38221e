# Switch bench through the network ports

## What happened

Once the networks were drawn, the switch bench could no longer reach the summing-node
switches, because a flat extraction has no inner subcircuits. The bench now drives each
branch through a network port, in the phase where that port reaches VCMI or a summing node
through one branch only (INP and INN for b in phase 1, OUTN and OUTP for c in phase 1,
OUTP and OUTN for d in phase 2, LPP and LPN for a in phase 2). The port admittance is then
the branch's series RC in parallel with capacitance alone (C1 on OUTP, for one), so the
real part of the admittance at two frequencies gives the RC whatever hangs on the port:

    Re Y = w^2 tau C / (1 + w^2 tau^2)

The first cut took the pair at 4 and 16 MHz. At slow_cold (8.7 ns) it agreed with a
finer sweep, but at fast_hot the run stopped on the extracted networks: "a branch
capacitance is outside 0.85 to 1.5 times its nominal".

## Cause

At fast_hot branch b's RC is 0.72 ns, so 4 and 16 MHz lie far below its corner, and the
real part there is set as much by the off switches' leakage (85 C, fast devices) as by the
branch. Across the octaves of a sweep from 1 MHz the pair estimate went from 13.2 ns
(1 and 4 MHz) to 0.72 ns (64 and 256 MHz), and it is flat only near the corner.

## Fix

Each point runs one AC sweep in octaves from 1 MHz to 1.024 GHz and takes the pair two
octaves apart whose middle frequency lies within an octave of the RC's own corner
(0.5 <= (w tau)^2 < 2). On the schematic at slow_cold this gives 8.50 ns against 8.51 ns
from the old DC bench, and on the extraction 8.66 ns at slow_cold and 1.19 ns at fast_hot
(doc/runs, switch_*). The gates are swept over the swing in 5 mV steps. A 25 mV grid read
3% low on branch a against 5 mV, and a 5 mV grid with every summing-node offset took
2.5 CPU-minutes a corner, so the offsets of 20 mV either side of VCMI are taken every
25 mV only. Each AC plot is destroyed once read, since hundreds of kept plots made every
analysis several times slower.
