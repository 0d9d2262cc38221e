# Overload bench and its recovery figure

## The bench

The overload bench drives the whole biquad, built as the other benches build it, with two
periods of f0 at 2000 mVpp differential, four times the 500 mVpp full scale. That is as
hard as a sine can drive the pins at the low supply, because each side then stays 40 mV
inside the rails at 1.08 V. The input is quiet after the burst, which ends at 54.645 us,
and V1 is fitted with usvar.ringdown from 63.345 us (the recovery bound after the burst) to
118.6 us, the 56 samples that the fit needs for two cycles. The deck starts from ngspice's
first operating point, which has both boosters latched off at all three corners (the
fold nodes up to 700 to 780 mV above VCN at the first end of a phase) and, at typical, the
outputs at VDD. The biquad leaves that state within two clock periods, and the common
modes settle within about 15 us, well inside the burst.

Two periods cannot drive V1 itself to the rail. V2 runs about 1.5 times V1 at f0 and
reaches its swing limit first. At typical the settled V1 peaks at 865 mVpp and V2 at
1315 mVpp, where OTA2's NMOS cascode enters triode and its booster lifts the gate 114 mV
above its track at the end of phase 2 (54.99 us).

Inside most phases, from the first period of the burst to the end of the record, both
OTAs slew. The fold node of the side that takes the tail rises to about 0.7 V and its
booster output falls to ground for the first 100 ns or so, which is the latched-off state
of the booster, entered and left within the phase. The record shows it down to the end,
where V1 rings at about 400 mVpp, so it belongs to ordinary slewing of this OTA. The bench
therefore looks at the fold nodes and booster outputs only at the end of each phase (0.49
and 0.99 us into each period), where both OTAs have settled.

The fold nodes are internal nets of usvar_ota. The layout labels them, so Magic keeps the
names foldp and foldn in the extraction, and `v(xdut.xota1.foldp)` probes the same net on
the extracted and the schematic OTA. The booster outputs are biquad nets (BOOST1P and so
on).

## What counts as recovered

The biquad is taken as recovered from the first sample after which all of the following
hold to the end of the record.

| Quantity | Held to | Tolerance |
|---|---|---|
| V1, end of phase 1 | the fitted ring-down, extrapolated back to the burst's end | 0.445 mV |
| Fold nodes, end of each phase | rest plus linear track of the OTA's own output | 5 mV |
| Booster outputs, end of each phase | rest plus linear track of the OTA's own output | 20 mV |

Each node's rest and track come from a straight-line fit against its own OTA's
differential output (V1 or V2) over the second half of the ring-down window, separately
for each phase. The fit leaves 0.01 mV rms on the fold nodes and 0.1 to 0.3 mV rms on the
booster outputs at typical, and the bench fails when it leaves more than a quarter of the
tolerance. A node latched from the burst to the end of the record would pass as its own
rest, so the rest of every fold node must lie within 20 mV of its VCN and the two booster
outputs of each OTA within 20 mV of each other. The bench also fails when no node leaves
its tolerance in the second half of the burst, because then nothing was overloaded.

The tolerances were set as follows.

- V1 within 0.445 mV of its linear ring-down is a misfit no larger than a harmonic at the
  thd row's -55 dB of the 250 mV full-scale peak, so the output is then as linear as the
  specification asks.
- The settled fold node follows its output at 0.6 mV per volt of V1 or V2, less than
  0.3 mV over the full scale. The booster pair (2.65 uA a side) keeps its gain within
  10% for at least 23 mV of input (0.64 n UT, the limit in weak inversion), so 5 mV is well
  inside the range where the booster holds its fold node, while a latched fold node is
  350 to 780 mV off.
- The settled booster output follows its output at 0.02 V per volt, which is the cascode's
  intrinsic gain of about 25 per side, and the track takes that out. What is left grows
  when the cascode nears triode at a swing peak past full scale, where the booster lifts
  the gate to hold its fold node: 11 mV at typical with V2 at 1120 mVpp, 68.5 us into the
  run. The OTA is still linear there (its fold node is held to 0.3 mV and V1 is on its
  ring-down within 0.1 mV), so 20 mV counts that as recovered, while a latched gate sits
  about 530 mV off at ground.

## The recovery bound

Once it is linear again, the biquad rings the overload down with its envelope time
constant of 87 us, and a user reads the carrier again once that has decayed far enough. A
recovery time d delays every level of that decay by d, which costs the same as an overload
exp(d / 87 us) times larger. The row's bound of 8.7 us, a tenth of the time constant,
keeps that cost within 11% (0.9 dB) and to nine clock periods. The ring-down fit begins at
that bound, so a later recovery prints its figure and fails the bench.

## Results

`make overload` (doc/runs/overload.txt) ran the bench with the OTA and CMFB extracted and
the rest as schematics, without mismatch. The waveforms at typical were plotted and looked
at. start_us is the first end of a phase at which every fold node lies within 20 mV of
its VCN, the time the biquad leaves its first operating point.

| Corner | recovery_us | linear_us | fold_us | boost_us | start_us | f0_khz | q | cpu_s |
|---|---|---|---|---|---|---|---|---|
| typical | 2.845 | 0 | 0.845 | 2.845 | 1.49 | 36.599 | 9.9987 | 387 |
| slow_cold | 2.845 | 0 | 1.845 | 2.845 | 1.99 | 36.600 | 9.9983 | 467 |
| fast_hot | 2.845 | 0 | 0 | 2.845 | 1.49 | 36.599 | 9.9984 | 341 |

At every corner the last sample out of tolerance is OTA2's booster output BOOST2P at the
end of phase 2 at 56.99 us, 21 to 24 mV off its track with V2 at 1190 mVpp, its first peak
after the burst. The biquad is recovered at the next sample, 57.49 us. V1 is on its linear
ring-down from the burst's end on, and no booster output or fold node stays latched.
Because the last departure is that close to its tolerance, the figure is really "within
one V2 peak of the burst's end" and moves in steps of half a clock period.

## From the latched-off state

`make overload-latched` (doc/runs/overload_latched.txt) runs a copy of the deck that
starts with .ic on the cascode gates of both OTAs (BOOST1P to BOOST2N at 0 V), their fold
nodes at VDD - 0.15 V and the four outputs at VDD, with everything else as in the bench.

| Corner | start_us | recovery_us | f0_khz | q | cpu_s |
|---|---|---|---|---|---|
| typical | 1.49 | 2.845 | 36.599 | 9.9987 | 401 |
| slow_cold | 1.99 | 2.845 | 36.600 | 9.9983 | 451 |
| fast_hot | 0.99 | 2.845 | 36.599 | 9.9984 | 333 |

Both OTAs leave that state within the first two clock periods, as they do from the first
operating point, and the waveforms at all three corners show every fold node back at
its VCN and every booster output near its rest within 2 us. No booster stays latched at
any of the three corners, so the OTA is not changed. The recovery, f0 and Q after the
burst are those of the bench to four digits.

## Cost

The bench misses its CPU goal of 3 minutes a run at typical (387 CPU-seconds in the
record, 341 to 467 over the corners). The record cannot be shorter than the burst
(54.6 us), the bound (8.7 us) and the fit's two cycles (55 us), and this deck runs at
about 3 to 4 CPU-seconds per microsecond against about 2 for the ring-down, because both
OTAs slew through their latched-off state at most clock edges while the outputs are
large. Three overload rows at three corners therefore add about 20 CPU-minutes to a
sign-off run, against the 9 that the budget gives them.
