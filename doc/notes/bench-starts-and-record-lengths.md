# Bench starts, summing-node checks and record lengths

## What happened

The ring-down, carrier and overload decks started from ngspice's own first operating point.
That point has both boosters latched off and the outputs at VDD. Every switch is also open
at time zero, so the summing nodes have no DC path there and land wherever the solver puts
them. The decks assumed that the biquad had settled before each fit began, but nothing
checked it. With only the outputs set to VDD/2, as the psr bench sets them, the ring-down at
typical still began its fit with X1P and X1N 14.8 mV above VCMI, relaxing at the top-plate
reset rate.

The overload post also refused a better circuit. It stopped with "burst did not overload"
whenever no fold node left its track by 5 mV and no booster output by 20 mV during the burst.
fast_hot read 1.1 and 33.4 mV, so a slightly more linear stack would have made the three
overload rows unmeasurable.

These benches also held about 78 of CI's CPU-minutes (ringdown 16 runs, model 4, overload 3,
carrier 4), and CI has to come down to 170 before the macro is added.

## Fix

Each of the three decks now sets both output pairs to VDD/2 and all four summing nodes to VCMI
(0.3 V) with `.ic`, and writes the summing nodes and VCMI. usvar.measure.summing reads them at
the first sample of the fit and fails when any node lies more than 20 mV from VCMI, which is
the bound that the held-phase benches already apply to the summing nodes' common modes. The
model bench applies the same check to its ring-down deck. The summing nodes still move by up
to 60 mV in the first few microseconds, because the branch plates are not set (X2 falls first
and then comes back), and they are settled at the phase ends by about 15 us at typical and
20 us at slow_cold.

| Bench | First fit sample | typical (mV) | slow_cold (mV) | fast_hot (mV) |
|---|---|---|---|---|
| ringdown and model | 14.49 us | 0.36 | 3.37 | -4.59 |
| carrier | 28.49 us | 2.73 | 5.79 | -2.83 |
| overload | 91.49 us | 2.65 | 5.84 | -2.79 |

The figures are the offset of the summing node farthest from VCMI.

The overload burst is now checked against what it has to do, which is to drive an output
past twice its full scale in the second half of the burst. Three periods at 2000 mVpp give
2.38 times at each of the three corners, and two periods would give about 1.9 times. The fold
and booster departures are still printed. When both stay inside their tolerances, the post
prints a note and measures the recovery as usual.

Both ring-down fits now take 30 samples, which is 1.1 cycles of f0. The ring-down fit runs
from 14 us in a 44 us record, and the overload fit from 90.667 us in a 121 us record.
usvar.measure.ringdown now needs one cycle and 25 samples, where it used to need two cycles
and 50. A run that stops earlier takes exactly the same time points up to its stop (the 121 us
overload has 28,999 points against the first 28,998 of the 147 us one). The short fit is
therefore the long record's own start, and the only difference is the window.

## Agreement and cost

`make ringdown-length`, `make model-length` and `make overload-length` run each bench as it
stands and the same deck run to its old length (70 us and 147 us) at typical, slow_cold and
fast_hot, with every drawn cell extracted. A record fails unless f0 agrees within 0.01%, Q
within 0.3% and the overload's recovery is unchanged.

| Bench | Worst f0 difference | Worst Q difference | Time points a run |
|---|---|---|---|
| ringdown (and the model's ring-down) | 0.0004% | 0.002% | 9,446 against 15,012 (-37%) |
| overload | 0.0010% | 0.027% | 28,999 against 35,192 (-18%) |

The overload's recovery stayed at 5.523 us at all three corners. All 16 runs of the
ring-down's rows (four corners, three mismatch samples each) pass as the bench now stands,
with every summing node within 7.2 mV of VCMI at the fit's start (slow_hot), f0 from 36.596
to 36.603 kHz and Q from 10.015 to 10.032, in 9,397 to 10,018 points a run. The model's ring-down gives
the ring-down bench's f0 and Q to the printed digit, because it is the same deck. CPU seconds
a run moved by up to 30% with the load of the shared machine, so the time points are the
figure to compare. The `.ic` start takes as many points as the latched start did (15,012 and
15,016 over 70 us at typical).

## The step cap

The 10 ns step cap was put in for the railed start, which is gone now, so it was tried again.
Without the cap, the overload stopped with 'timestep too small' on vdd at 28.6 us at typical,
during the burst. The ring-down without the cap took 6,271 points at typical (-34%), with f0
0.0066% and Q 0.047% below the capped run. With a 20 ns cap it took 7,545 points (-20%) and
gave the capped run's f0 to the printed digit and its Q within 0.0002%. Of the 16 runs of the
ring-down's rows, however, three of the four at slow_cold (the nominal run and samples 1 and
3) stopped with 'timestep too small' on vdd at 18.1 to 33.1 us. Both benches therefore keep the 10 ns cap.
