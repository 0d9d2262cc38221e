# One slow_cold mismatch sample off its levels in the ota bench

## What happened

In `make ota-mismatch`, mismatch sample 3 at slow_cold failed the stimulus check: VCMO
averaged 0.5297 V from 15 to 30 us, 1.9% below VDD/2. At the end of the record the
summing nodes of integrators 1 and 2 sat at 0.251 and 0.335 V, against 0.302 and 0.303 V
in the other samples and without mismatch, and V2's common mode 10 mV below VCMO. The
figures of that sample are void. Its held-phase supply rejection of OTA2 read 84.7 dB,
taken at that displaced point.

## Cause

Not found yet. The common modes of the summing nodes have no DC path in the clocked
circuit and settle only through the charge that the branches exchange with VCMI, so a
sample whose start leaves them far off may not have settled within the 30 us record. A
static leak in a switch or a plate of that sample would look the same. The record does
not keep the waveforms that would tell the two apart.

## Fix

None yet. The next step is to run that sample with the summing nodes and VCMO written
out over a longer record.
