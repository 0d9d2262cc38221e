# Switches on the 1.2 times larger capacitors

## What happened

Once the capacitors were scaled by 1.2 for the noise margin, the switch bench on the
network schematics gave 10.03 ns at slow_cold (branch d) against network_settling's 10 ns,
and 11.65 ns (branch a) with VCMI 40 mV above nominal, a copy of the deck with VCMI at
0.34 V. The switches were still those of the 28.5 pF capacitors.

## Cause

Every branch RC grows with its capacitor, and at slow_cold each gate sits near threshold:
the transmission gate of b and d near VCMO (7.6 kohm at its worst level) and the 1 um
summing-node switch at VCMI (3.8 kohm 20 mV above VCMI, 5.4 kohm with VCMI 40 mV high). A
sweep of
single devices at slow_cold showed that one 18 um NMOS finger conducts better than two of
9 um (2.8 against 3.8 kohm for the transmission gate of b and d), since the wider finger's
threshold is lower.

## Fix

The summing-node switches stay at 1, 4 and 8 um, because their channel charge follows VDD
and sets the driver path of the supply spur (note "Supply spur through the switch gates and
VCMO"). The transmission gates take the extra width:

| Gate | Before | Now | Worst at slow_cold |
|---|---|---|---|
| b and d | 9u/12u | 18u (one finger)/24u | 2.8 kohm |
| a | 54u/72u | 144u/189u | 0.36 kohm |
| c | 108u/144u | 216u/288u | 0.24 kohm |

On the schematics the switch bench then read 6.50 ns at slow_cold and 8.16 ns with VCMI
high. The drivers keep their gap under the heavier load: 15.84 ns at slow_hot on the
schematic networks against 17.15 ns before, with the late edge 3.19 ns against 1.86 ns.
