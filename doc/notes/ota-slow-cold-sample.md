# One slow_cold mismatch sample off its levels in the ota bench

## What happened

In `make ota-mismatch`, mismatch sample 3 at slow_cold failed the stimulus check: VCMO
averaged 0.5297 V from 15 to 30 us, 1.9% below VDD/2. At the end of the record the
summing nodes of integrators 1 and 2 sat at 0.251 and 0.335 V, against 0.302 and 0.303 V
in the other samples, and V2's common mode 10 mV below VCMO. The record listed the
sample as void.

## Cause

The sample was run again from the same commit (3eca536, schematic, the same draw) with
the ota bench's clocked transient alone, 90 us long, and every summing node, output,
CMFB control, fold node and booster output written out. Its first point is railed: both
output pairs at 0.02 V, the CMFB controls at 1.21 and 1.78 V (above the 1.08 V supply),
the summing nodes near -0.30 V and the booster outputs at 0.80 V. The held bench's first
operating point, with its start paths, had converged to that state for this draw only.
Integrator 1 leaves it by 15 us and integrator 2 by about 45 us, and the VCMO divider
sags while the refresh caps recharge (0.522 V at 5 us). By 60 us every node of the
sample sits where the other samples' do (summing nodes 0.2996 and 0.3011 V, VCMO
0.5394 V), and it holds there to 90 us. At 30 us the summing nodes read 0.251 and
0.335 V, as the record had them.

So the circuit was not stuck. It recovered by itself from a railed start, but more
slowly than the 30 us record, and the stimulus check was right to fail the run. That
is a failure of the bench's start, not of the circuit: the start-up bench, which ramps
the supply, settles every corner within 20 us, and the overload bench shows the
recovery from a railed output.

## Fix

The ota bench now writes each summing node pair's common mode against VCMI at the end
of each phase of its transient, and its post fails when one is more than 20 mV off
(settled runs sit 2 to 8 mV off), with a message that names the unsettled transient.
Since the networks were retyped after that commit, the draws changed, and sample 3 at
slow_cold now starts at 0.333 V on its summing nodes and settles within 15 us, on the
schematic and on the extracted core alike. `make ota-mismatch` records every sample at
slow_cold again on the present design.
