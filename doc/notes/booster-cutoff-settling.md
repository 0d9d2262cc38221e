# Booster cut-off and settling at full scale

## What happened

At the carrier's 540 mVpp the boosters of both OTAs pass through cut-off in normal
operation. A phase edge kicks the summing nodes apart, one side of an input pair takes more
current than its fold node sinks, that fold node rises by a few hundred millivolts above VCN
and its booster pulls the cascode gate towards ground for 20 to 35 ns. At slow_cold the
P-side boosters of both OTAs reach -6 mV about 60 ns after the phase 1 edge, with their fold
nodes 0.5 V above VCN, and both are back at rest about 140 ns after the edge. The overload bench
samples only the ends of the phases and the model's settling term is small-signal, so it was
not shown that V1 and V2 still settle to the settling budget's 1e-4 by the end of each phase.

## How it is measured

The carrier deck writes the clocks, V1, V2, the four booster outputs, the four fold nodes and
both VCN at every accepted time point (settling.txt), and the carrier post reads it through
`python3 -m usvar.measure.settling` after the tone fits. The record from 28 us on is cut into 72
phases. Phase 1 is the first half of each clock period and phase 2 the second, each from
just before its own rising edge, so that a dip after an edge falls in the phase it starts.

For every booster output and phase we take the least value and the time at or below 50 mV,
linear between accepted points, and for every fold node the largest rise above its VCN.

The settling is taken on the outputs. V1 updates in phase 2 and V2 in phase 1, and each is
read at the same instant as the tone fits read it (0.99 and 0.49 us into the period). The
output's accepted points over the last 100 ns before that instant are fitted with a constant
plus one exponential, with the time constant searched from 2 ns to 2 us. The exponential's
value at the end is the error left, and it is divided by that phase's step, the output's
change since the end of the phase before. Only phases whose step is at least half of the
largest (about 62 mV for V1 and 87 mV for V2) are held to the budget, since a small step
leaves an error that the floor swamps. The post prints, for each output:

| Figure | Meaning |
|---|---|
| settling_v1, settling_v2 | Largest error left, as a fraction of the step |
| settling_v1_bound, settling_v2_bound | The same plus three standard errors of the fitted value |
| settling_v1_motion, settling_v2_motion | Largest departure from the end value over the last 100 ns, as a fraction of the step |
| settling_v1_tau_ns, settling_v2_tau_ns | Fitted time constant in the phase with the largest bound |
| settling_v1_drifts, settling_v2_drifts | Phases whose fit runs past 1 us |

A note line says when an output misses the budget beyond the fit's spread, when its bound
reaches the budget, and when a tail is only a drift that the fit calls slower than 1 us.
Such a drift is counted as if it settled with 2 us, which overstates what it leaves. The
motion needs no model: for any single exponential of at most 144 ns the error left is no
larger than the motion over the last 100 ns.

We measure at the outputs rather than at the summing nodes because a summing node also
holds the static error of finite gain (V/A), which moves with the output level, and it would
have to be taken out with a gain figure at every level before the settling could be read.

## What the solver resolves

The carrier bench runs at `reltol=1e-3 trtol=20` with the 0.1 us step of its `.tran` line as
the largest time step. In the quiet end of each phase the solver takes steps of 100 to
200 ns, which leaves two to four accepted points in the last 100 to 200 ns. Gear's
second-order formula with a step five times a mode's time constant keeps 0.28 of that mode
per step where the circuit keeps 0.007, so the tail seen there is the integration
formula's and not the circuit's. The measure therefore refuses a window with fewer than 12
accepted points or with any step longer than 20 ns (half the budget's 40 ns OTA time
constant), and the bench as it stands prints for both outputs that it cannot decide the
budget. The booster figures at the bench's own step come within 2 ns and 10 mV of those at
the 5 ns step, since the solver takes short steps at the edges where the boosters dip.

`make boosters` runs a copy of the deck with the step held to 5 ns (`.tran 0.1u 64u 0 5n`),
which gives 21 points in every window, at the four corners, and holds that copy at typical
against one at `reltol=1e-4`. The two agree within 3% on V2, within 10% on V1 and within
2 ns and 0.4 mV on the boosters:

| Copy at typical | booster least | longest below 50 mV | phases at or below 50 mV | settling_v1 | settling_v2 | V2 time constant |
|---|---|---|---|---|---|---|
| 5 ns step, reltol=1e-3 | 6.4 mV | 23.4 ns | 24 | 7.8e-8 | 4.6e-7 | 29.8 ns |
| 5 ns step, reltol=1e-4 | 6.8 mV | 24.0 ns | 26 | 7.2e-8 | 4.8e-7 | 29.8 ns |

At typical the two copies leave 3.7 and 3.4 nV on V1 and 23 and 23 nV on V2 at the worst
phase end, so they differ by a few tenths of a nanovolt where 1e-4 of a full-scale step is 6
to 9 uV. The fits' bounds lie within 15% of their values. So the measure sits well above the
solver's floor once the step is held, and the record decides the budget there.

## Results

From the record of `make boosters`, on the extracted OTA and CMFB with the rest as schematics, no
mismatch, the deck with the step held to 5 ns:

| Corner | Booster least | Longest below 50 mV | Phases at or below 50 mV (of 72) | Fold above VCN | settling_v1 | settling_v2 | V2 time constant |
|---|---|---|---|---|---|---|---|
| typical | 6.4 mV | 23.4 ns | 24 | 365 mV | 7.8e-8 | 4.6e-7 | 29.8 ns |
| slow_cold | -5.9 mV | 34.1 ns | 34 | 496 mV | 4.4e-7 | 3.3e-6 | 46.5 ns |
| fast_hot | 74 mV | 0 | 0 | 231 mV | 2.2e-7 (a drift) | 5.0e-7 | 29.9 ns |
| slow_hot (ss, 1.08 V, 85 C) | 55 mV | 0 | 0 | 296 mV | 7.3e-5 (a drift) | 2.3e-5 | 39.6 ns |

Both outputs settle within the 1e-4 budget at every corner, including the phases in which a
booster is cut off. The largest figure, V1 at slow_hot, comes from one phase that ends in a
drift of 0.2 uV over the last 100 ns, which the fit can only call slower than 1 us, so its
7.3e-5 is the overstated count at 2 us. V1 moves at most 7.8e-6 of its step over the last
100 ns of any phase there. V2 settles in phase 1 together with V1, which gives charge to
branch c then. Its tail (46.5 ns at slow_cold) is slower than the budget's 40 ns for one
OTA, while the error left stays at 3.3e-6. At slow_hot V2 moves 2.5e-4 of its step over the
last 100 ns, but with a 40 ns tail that leaves 2.3e-5 at the end. The booster outputs never
fall below 50 mV at fast_hot or slow_hot.

## Hold phases

Each output is also judged in the phase in which it holds: V1 in phase 1, while branch c of
network 2 samples it, and V2 in phase 2, while branch a of network 1 samples it. What the
holding OTA has not recovered by the end of that phase is read by the other integrator as it
updates. The same tail fit runs over the last 100 ns of every hold phase, and the error left
is taken over the output's largest update step in the record, since a hold phase has no step
of its own. Every hold phase is judged, and the post prints settling_v1_hold and
settling_v2_hold with the same bound, motion, time constant and drift figures as above.

`make boosters-hold` runs the 5 ns copy at one corner, slow_cold unless given, where both
outputs settle the slowest. Its first record (doc/runs, boosters_hold), on every drawn cell
extracted with no mismatch:

| Corner | settling_v1_hold | V1 hold motion | settling_v2_hold | V2 hold time constant | settling_v1 | settling_v2 |
|---|---|---|---|---|---|---|
| slow_cold | 1.5e-5 (a drift) | 1.8e-5 | 1.5e-8 | 27.8 ns | 7.1e-7 (a drift) | 1.1e-6 |

Both outputs hold within the 1e-4 budget. V1's figure comes from 2 of 36 hold phases that
end in a drift the fit can only call slower than 1 us, so it is the overstated count at 2 us,
and V1 moves at most 1.8e-5 of its largest step over the last 100 ns of any hold phase. V2
recovers from branch a's charge with 27.8 ns and leaves 1.5e-8. The same run has a booster
at or below 50 mV in 49 of 72 phases, for up to 79.6 ns, on the resized OTA, against 34 phases
and 34.1 ns in the record above, which predates it. The other three corners have not been
run with the hold phases yet.

## Cost

The record saves 12 more vectors and writes one more file of about 5 MB a run, which costs
less CPU than the shared machine lets two runs resolve. At typical the bench took 118.2
CPU-seconds with the saves and a copy without them 94.2 in the record, while an earlier pair
gave 91.9 with and 96.0 without. The bench took 107 to 119 CPU-seconds a run at the four
corners of the record. The copy with the 5 ns step took 142 to 166, which is 1.2 to 1.7 times
the bench in the pairs run here, and the one at `reltol=1e-4` 401 to 430. The sign-off keeps
the bench's own step, so its settling stays undecided there and the record is the figure.

Note that the 5 ns step also lowers the misfit of the carrier's tone fit from about 3 uV rms
to 0.04 to 0.18 uV rms, and its THD from -86.6 to -88.2 dB (a bound at the floor) to -100.7
to -114.5 dB at the three sign-off corners. At slow_hot the bench gives -71.5 dB and the
copy -91.6 dB, so most of the distortion that the bench reads there comes from the solver's
long steps in the phase tails.

## On the present design (doubled compensation, redrawn networks)

`make boosters` at commit af043b1 (every drawn cell extracted, no mismatch, the carrier at
540 mVpp with its step held to 5 ns) finds the boosters cut off at every corner, for 65 to
108 ns in 36 to 47 of the 72 phases, where on the first OTA they cut off at typical and
slow_cold only, for 23 and 34 ns. V2 settles in its update with a time constant of about
40 ns at typical, slow_cold and fast_hot, leaving 2.7 to 4.6e-5 of its step, and of
52.5 ns at slow_hot, where it leaves 5.6e-4 and V1 leaves 4.0e-4 in its hold phase, over
the 1e-4 budget. The z-domain model, which takes each OTA at its small-signal crossing,
leaves 6e-6 at slow_hot.

Cause, as far as it was run: the time constant is the large-signal one. The doubled output
compensation (two 2 pF caps) and the fill under the networks (about 1.9 pF on each OTA1
output) load the outputs more, and each phase edge now kicks the fold nodes far enough to
cut the boosters off for a fifth of a phase. The parts of the 52.5 ns have not been split.

Fix: none yet. The budget stands open in signoff/pending as settling_full_scale. A booster
that cannot be cut off (a floor on its output) or an OTA stage with more slew current for
the doubled compensation are the places to start.
