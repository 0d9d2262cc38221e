# Cost of the extracted networks

## What happened

The first ring-down at typical with every drawn cell extracted took 146 CPU-s against
97 CPU-s with the networks as schematics, on a machine shared with other runs.

## Cause

Each cap_cmim of the kit is a subcircuit with a 55 mohm series resistor, so every unit
adds a node to the circuit. The extraction holds the 259 dummy units of the arrays' rings
and centre columns, each with both plates on VSS, which carry no charge but add 259 of the
1637 circuit equations. The extracted wiring adds no nets of its own (capacitance only)
and 4.3% more time points (15297 against 14662 in the 70 us record, 219 against 209 a
clock period), since the drawn plates and couplings make the clock edges take a few more
steps.

## Fix

`make extracted` leaves out every cap_cmim whose two plates are one net, as LVS does, and
says how many it left out. `make extracted-cost` records the schematic networks, the
extraction as merged and the extraction with its dummies put back (doc/runs,
extracted_cost). f0 and Q are the same to the printed digit with and without the dummies
(36.59706 kHz, 10.02477), and so are the time points, so the dummies cost only their
equations. The CPU figures of that record (124, 132 and 138 CPU-s) come from a machine
running the sign-off at the same time and move by up to 1.3 times between runs, so the
equation and time-point counts are the figures to compare, and the CPU of the sign-off
run is the one that the budget reads.
