# Step caps of the clocked benches, and where a looser one failed

## What happened

CI's CPU stood at 212.7 CPU-minutes by `times` (run AE) against the 170 that the macro
needs, and every clocked deck held its step to 10 ns, or 5 ns in the start-up, a cap
chosen for the railed starts the benches had before they started from set outputs.
Copies of each deck with a looser cap were run at typical (every drawn cell extracted, no
mismatch unless named):

| Deck | Cap tried | CPU against the present cap | Figures | Outcome |
|---|---|---|---|---|
| ringdown | 25 ns | 77.8 to 94.5 CPU-s against 86.7 to 106.3 at four corners | f0 within 0.004%, Q within 0.006% (make step-length) | landed |
| psr | 25 ns | 165.5 to 170.9 against 194.6 to 207.7, five typical samples | spur within 0.0006 mVpp in four samples | sample 4 stopped with 'timestep too small' on vdd 0.67 us in |
| psr, summing nodes also set at VCMI | 25 ns | 151.6 to 212.5 against 181.3 to 244.2, twenty samples at four corners | spur within 0.0057 mVpp of the former deck (make psr-start) | landed |
| psr | 50 ns | no less than at 25 ns, two typical samples (capacitor units unmerged) | spur within 1.5 dB of 25 ns | not taken |
| carrier | 25 ns | 170.9 against 167.9 | THD -111.3 against -110.7 dB | no saving |
| overload | 25 ns | 293.1 against 303.3 | recovery, f0 and Q unchanged | 3% saving, not taken |
| startup | 10 ns | | | slow_hot stopped with 'timestep too small' on vdd 4.0 us in, in the ramp |

The CPU figures of a line come from runs that shared the machine with other runs, so they
compare the two caps of one line and no more.

## Cause

Each clock edge is a breakpoint of the phase sources, and after a breakpoint ngspice
restarts the step at a tenth of the last one, so about 120 points a microsecond come from
the edges whatever the cap. The cap sets only the points of the settled part of each
phase: 93 of the 214 points a microsecond of a psr run at 10 ns, 40 at 25 ns. The carrier
and the overload carry a large signal, whose truncation error already holds the step
under the cap, so a looser cap buys them nothing. The failures at the start of psr and in
the start-up ramp are convergence failures on the supply node at a point that the looser
cap reached with a larger step; the 10 ns and 5 ns caps went through at the same points.
The psr deck set only its outputs at the start, so its summing nodes began where the first
point left them, with no DC path, as the ring-down's had before it set them too.

## Fix

The ring-down deck, and with it the model's ring-down, holds its step to 25 ns. The psr
deck sets its summing nodes at VCMI as the ring-down, carrier and overload decks do, and
holds its step to 25 ns: make psr-start (commit a16b40d) ran all twenty samples of the
supply_spur row at the four corners with both decks, and every run went through, with the
spur within 0.0057 mVpp of the former deck's (a tenth of the row's 0.1 mVpp is the bound).
The worst sample is slow_cold sample 5 in both, at 54.5 dB now and 54.6 dB before. The start-up kept 5 ns
(until the next stage took copies of the IP's phases, note "Next stage on bench pulses").
The spur moves by up to 42% in a sample of 0.014 mVpp between the two decks, where the
fit's standard error is at most about 0.001 mVpp, so the start leaves a part in the fitted tone
that the decaying mode does not take; that is the bench's floor at the stretch row's level,
and five times under the row's limit.
