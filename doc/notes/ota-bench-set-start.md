# ota bench started from set node values

## What happened

The held-phase deck was to start its clocked record from set node values, as the psr deck
does with .ic, so that the record could be cut from 30 us. Every start we tried failed at
one corner or another, on the extracted cells and without mismatch.

| Start | Seen |
|---|---|
| .ic of the outputs (VDD/2), summing nodes (VCMI) and CMFB controls (0.4 V) | 'timestep too small' at open1p, 14 ps in at slow_cold and 17 ps in at typical |
| .ic of the outputs alone, or of the outputs and summing nodes | ran at typical, but the outputs fell 290 mV below VCMO in the first phase |
| no .ic, start levels set from a first op so that the outputs start at VCMO | within 1.1 mV at typical and slow_cold and every figure within 0.02 dB and deg of the 30 us record at typical, slow_cold and fast_hot; at slow_hot the transient's op failed gmin and source stepping and its transient op left the summing nodes 138 mV high, and in the noise bench at typical and 85 C the held op of phase 2 failed |
| .ic of the outputs and summing nodes, each control's level from a first op | ran 1.2 us at slow_hot, then 'timestep too small' at open2p 19 ps in at typical |

The start paths' own first point puts the outputs and summing nodes about 136 mV under
VCMO and VCMI at typical and 58 mV under at slow_cold, and from there every phase ends
within 1 mV of the 30 us record by 5 us. The 20 us that the deck was sized for came from
earlier designs.

## Cause

The start paths close a DC loop through each CMFB control, so at the first point the
control sits where the sinks balance (0.264 V at typical, 0.341 V at slow_cold). With the
outputs fixed by .ic that loop is open, and the start path puts the control 0.2 V below
the outputs instead, 134 mV above its balance, so the sinks pull the outputs down as soon
as they are released. The balance moves with the corner, so no fixed value in .ic suits
every corner. The failures at open1p and open2p are of the kind described in the note on
the ota bench's railed start, the inductor of a bench DC path behind an open switch, and
came with every .ic of the summing nodes that we tried except one. The op failures are
convergence failures from a cold start that a small change of the start levels or of the
transient's end point turns on or off.

A 10 us record from the start paths' own first point was not clear either. It held every
ota figure within 0.002 dB and deg of the 30 us record at typical and slow_hot, and the
noise estimate within 0.01% at fast_hot, but in the noise bench at typical and 85 C its
held op of phase 1 failed gmin stepping, source stepping and the transient op, where the op
from the end of the 30 us record converged. It saved about 50 to 70 CPU-s a run, since the
held-phase AC and op work, about 240 s of each ota run, is untouched by the record length.

## Fix

The set start did not land: the deck starts from the start paths' own first point. The
shorter record landed once the held operating points were mended.

Every held op of the deck failed its first Newton run from the devices' initial junction
values, after itl1 (1000) iterations, and only then went to gmin stepping. In a copy of
the noise bench's failing case that first run left node values at nan, from which gmin
stepping, source stepping and the transient op all failed in turn, while the same op with
`option noopiter` converged by dynamic gmin stepping in 1.6 CPU-s. The deck now sets
noopiter after its transient for every held op, as its swing-peak points already did, and
its clocked record is 10 us.

make held-start (commit 0a669f7, every drawn cell extracted, no mismatch) holds the 10 us
deck to the same deck at 30 us: every ota figure within 0.006 dB and 0.004 deg at the four
corners, and the noise estimate within 0.01% at typical, fast_hot and slow_hot at 85 C,
where every held op converged. Against run AE's deck (30 us, without noopiter) the 10 us
runs at the four corners gave every row figure within 0.01 dB and deg, in 171 to 209 CPU-s
against 268 to 314, and the noise bench 69 and 71 CPU-s (fast_hot, typical at 85 C) against 115 to 127.

## The transient's first point at slow_cold (run AF)

The clean-clone run AF (commit 7e9e907) failed the ota rows and model_q at slow_cold: the
ota deck's transient could not find its first point ('Dynamic gmin stepping failed', true
gmin and source stepping failed, 'Transient op failed, timestep too small'), and the model
bench, which runs the same deck, read no levels. The commit before it had made the fixture's
next-stage branch as drawn (18u/24u gates in place of 9u/12u), which moved that first
point; the held ops already skipped the first Newton run, the transient's did not. The
deck now sets noopiter on its .option line, so every op of it, the first point included,
goes straight to gmin stepping. A development run at each corner (ota) and at slow_cold
(model) then converged, with every ota figure equal to run AF's at the three corners that
ran there; those runs took 26 to 42 CPU-s less than run AF's, on a machine that ran six runs at once against CI's eight.

## With mismatch

`make ota-mismatch` on the 10 us deck (typical, five mismatch samples) stopped samples 1
and 4 at the stimulus check: VCMO averaged 0.553 V over the second half of the record
where the bench means 0.6 V, and sample 1 ended with its summing nodes 113 mV off VCMI.
The same sample on the 30 us copy ends with VCMO at 0.596 V and the summing nodes 5.4 mV
off. So a mismatch sample can start further from its held state than the nominal runs do,
and 10 us holds for the nominal runs only (make held-start). The sign-off rows of this deck
run without mismatch; `make ota-mismatch` runs the 30 us copy. A mismatch sample on the
10 us deck fails the stimulus check rather than giving figures.
On the 30 us copy (make ota-mismatch, commit e828a42) 13 of the 15 samples at typical,
slow_cold and fast_hot gave their figures; typical sample 3 stopped with 'timestep too
small' at open1p 1.5 us in, the failure of a bench DC path behind an open switch described
above, and slow_cold sample 5 found no first point even by gmin stepping. Making the
deck's DC paths robust for every mismatch sample is still open.
