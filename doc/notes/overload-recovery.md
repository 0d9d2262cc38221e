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
outputs at VDD. The boosters leave that state within two clock periods, and the common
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
the rest as schematics, without mismatch, at the three corners and at slow_hot (ss, 1.08 V,
85 C with the wcs models). The waveforms at typical and slow_cold were plotted and looked
at. start_us is the first end of a phase at which every fold node lies within 20 mV of
its VCN, the time the biquad leaves its first operating point. cpu_s is the ngspice
process's own user and system time.

| Corner | recovery_us | linear_us | fold_us | boost_us | start_us | f0_khz | q | cpu_s |
|---|---|---|---|---|---|---|---|---|
| typical | 2.845 | 0 | 0.845 | 2.845 | 1.49 | 36.599 | 9.9988 | 200 |
| slow_cold | 2.845 | 0 | 1.845 | 2.845 | 1.99 | 36.599 | 9.9982 | 215 |
| fast_hot | 2.845 | 0 | 0 | 2.845 | 1.49 | 36.599 | 9.9983 | 201 |
| slow_hot | not measured, see below | | | | | | | 194 |

These ran at trtol=25. The slow_hot CPU is read from the run's cpu.txt, since its post
stopped before it prints cpu_s.

At every corner the last sample out of tolerance is OTA2's booster output BOOST2P at the
end of phase 2 at 56.99 us, 21 to 24 mV off its track with V2 at 1190 mVpp, its first peak
after the burst. The biquad is recovered at the next sample, 57.49 us. V1 is on its linear
ring-down from the burst's end on, and no booster output or fold node stays latched.
Because the last departure is that close to its tolerance, the figure is really "within
one V2 peak of the burst's end" and moves in steps of half a clock period.

## From a railed state

`make overload-latched` (doc/runs/overload_latched.txt) runs two copies of the deck with
.ic on the biquad's nets, and everything else as in the bench. They ran at trtol=20, before
the bench moved to trtol=25 (section Cost), as did the steady-sine records below. The
top-rail start has the cascode gates of both OTAs (BOOST1P to BOOST2N) at 0 V, their fold
nodes at VDD - 0.15 V and the four outputs at VDD. The bottom-rail start has the four outputs and the four
summing nodes at VSS and both CMFB controls (CMC1, CMC2) at VDD, which is the state of the
slow_cold sample that the ota bench once voided. Both copies also write the common modes,
and the post gives the first end of a phase from which both output common modes stay
within 20 mV of VCMO (rail_output_us) and both summing-node common modes within 20 mV of
VCMI (rail_summing_us) to the end of the record.

| Start | Corner | rail_output_us | rail_summing_us | start_us | recovery_us | f0_khz | q | cpu_s |
|---|---|---|---|---|---|---|---|---|
| top | typical | 17.49 | 14.99 | 1.49 | 2.845 | 36.599 | 9.9985 | 192 |
| top | slow_cold | 19.49 | 15.99 | 1.99 | 2.845 | 36.599 | 9.9973 | 234 |
| top | fast_hot | 15.99 | 14.99 | 0.99 | 2.845 | 36.599 | 9.9983 | 223 |
| top | slow_hot | 16.99 | 13.99 | | not measured | | | 201 |
| bottom | typical | 24.49 | 23.49 | 11.99 | 2.845 | 36.599 | 9.9990 | 194 |
| bottom | slow_cold | 22.49 | 21.99 | 11.49 | 2.845 | 36.599 | 9.9983 | 229 |
| bottom | fast_hot | 25.99 | 24.99 | 11.99 | 1.845 | 36.598 | 9.9987 | 231 |
| bottom | slow_hot | 25.49 | 24.49 | | not measured | | | 217 |

The waveforms at every corner were plotted and looked at. From the top rail the boosters
let go within two clock periods, as from the first operating point. From the bottom rail
the CMFB controls hold the sinks on and the outputs down, the fold nodes sit near 0.8 V
and the cascode gates near ground, and the boosters stay latched off for about 12 us,
until the controls have come down to their rest near 0.35 to 0.4 V. The burst's own
recovery, f0 and Q are those of the bench in either case, because both starts are over
long before the burst ends.

Neither start meets the 8.7 us overload bound. The output common modes take 16 to 19.5 us
to return from the top rail and 22.5 to 26 us from the bottom rail, and the summing nodes
14 to 16 us and 22 to 25 us. So the IP does not leave a railed output within two clock
periods: only its boosters do, and only from the top.

What sets the time is the CMFB's pumping rate. The CMFB has no static current. Its
control node CMC sits on the two 1 pF sense caps, and the only charge that moves it comes
from the refresh caps, 0.25 pF a side in two sets of 0.125 pF, one set switched onto CMC
in each phase after it was charged to VCMREF - VCMO. Each phase therefore moves the sense
voltage by about 0.25 / (2 + 0.25), 11% of its error, which is an exponential settling with
a time constant of about 8.5 phases (4.2 us). From the bottom rail the error is about
1.4 V (CMC at VDD against its rest, with the outputs held at VSS), and coming within 20 mV
of it takes about ln(1.4 / 0.02), 4.2 time constants, or 18 us. The top rail starts with
a smaller error, about 1 V, hence its shorter time. The measured times add the last few
microseconds in which the outputs slew up once the sinks release them.

The fix waits for the CMFB change of later work (the CMFB is redrawn with the refresh that
targets its VCMO path). A larger share of refresh charge per phase, or a large-signal path
that acts only while an output is near a rail, would shorten the start. The bound and the
CMFB stay as they are here.

## At slow_hot

At slow_hot the post stops before it measures: "boost2n does not track its output linearly
at the end of the record (16 mV rms), so it has not recovered" from the first operating
point, and 16 and 12.9 mV rms from the top and bottom rails. The rest fit reads the second
half of the ring-down window (90.97 to 118.6 us), and there V2 still spans 760 to
785 mVpp at every corner, about 1.1 times its full scale, because the burst leaves V1 near
570 to 580 mVpp in that window. At 1.08 V and 85 C OTA2's NMOS cascode is already 112 to 118 mV into
triode at its V2 peaks of 180 mV a side (doc/runs/operating_range.txt), so at those peaks
each booster lifts its cascode's gate to hold its fold node. Plotted against V2 at the end
of each phase, BOOST2N sits on one smooth curve in both phases, flat near 0.60 V up to
about +0.25 V of V2 and rising to 0.67 V at +0.39 V, with BOOST2P the mirror image. That
is a static curve of V2, the same in every period of the window, and not a state left over
from the burst. A straight-line track leaves it as a 13 to 16 mV rms misfit against the
5 mV that the criterion allows.

The criterion cannot tell a biquad that has not recovered from one that is simply driven
there. `make overload-steady` (doc/runs/overload_steady.txt) runs the same deck with no
burst, a steady 550 mVpp sine at f0 whose first period is 3.71 times larger so that the
resonator starts at its level, and reads the same linear tracks over the same window. The
same reading is taken on the records of `make overload`.

| Record | Corner | V1 in window (mVpp) | V2 in window (mVpp) | BOOST2P misfit (mV rms) | BOOST2N misfit (mV rms) | Worst over allowed |
|---|---|---|---|---|---|---|
| after the burst | typical | 581 | 784 | 0.29 | 0.31 | 0.06 |
| steady, no burst | typical | 556 | 799 | 0.30 | 0.30 | 0.06 |
| after the burst | slow_hot | 568 | 762 | 4.9 | 16.0 | 3.19 |
| steady, no burst | slow_hot | 554 | 793 | 12.1 | 12.3 | 2.47 |

At typical both records sit at the same 6% of what the criterion allows. At slow_hot the
steady record, which was never overloaded, fails the criterion too, by 2.5 times, at about
the V2 of the record after the burst. So at slow_hot the post's stop says that OTA2 is
nonlinear at 1.1 times full scale on the present stack, not that it has not recovered.
Plotted against V2 at the end of each phase, the boosters of both slow_hot records lie on
one curve. The two records only split the misfit differently: in its window the record
after the burst reaches +0.40 V of V2 but only -0.34 V, so BOOST2N, which bends at positive
V2, carries most of it, while the steady record swings to about 0.39 V either way.

The window lies 36 to 64 us after the burst, where V1 still spans about 1.15 times its
500 mVpp full scale, so the criterion judges the boosters above full scale. That is a
finding, not a bound to ease: a resized output stack is held saturated at full scale, and
whether its boosters stay on a straight track at 1.1 to 1.15 times that at 1.08 V and 85 C
is not known until it is simulated. If they do not, no resize that meets the headroom
criterion will meet this one, and the recovery criterion itself, its window or its level,
will need a decision. Nothing here was changed to make slow_hot pass.

## Cost

The overload run is the longest of the block benches. Its own CPU time is 161 to 244
seconds a run in the runs of this note (186, 205 and 191 s at typical, slow_cold and
fast_hot in `make overload`, 228 s at slow_hot), with two runs at a time and other work
sharing the machine, against the goal of 3 CPU-minutes. The 341 to 467 seconds of the earlier records
were ngspice's analysis time, which is elapsed time. About 180 time points fall in every
microsecond all through the record, because both OTAs slew through their latched-off state
at most clock edges while the outputs are large, so the cost goes with the record's length.

The record cannot be shorter without showing less:

- The fit after the bound cannot be shorter. usvar.ringdown takes at least two cycles of
  f0, 55 samples, and the 56 of the record leave one to spare.
- The burst cannot be shorter or weaker. Two periods at 2000 mVpp already keep only 40 mV
  inside the rails at 1.08 V. By the resonator's build-up (1 - exp(-t / 87 us)), one period
  would leave V1 near 540 mVpp and V2 near 760 mVpp, only just past full scale, against
  865 and 1315 mVpp after two. That estimate was not run.
- The saved nodes are the 21 that the posts read, and their cost is small against the
  solver's.
- No step cap is set (ngspice takes a fiftieth of the record, 2.4 us), so a cap can only
  add steps.

What is left is the solver's tolerance, and each trial ran at all four corners unless it
stopped at one. At trtol=50 the run stopped at slow_cold during the burst, and at trtol=35
(doc/runs/overload_trtol_35.txt) at 76.1 us in the ring-down, both with 'timestep too
small'. trtol=25 (doc/runs/overload_trtol_25.txt) holds at all four corners, and the bench
now runs there. Against trtol=20 (doc/runs/overload_trtol_20.txt) it gives:

| Corner | Time points at 20 | Time points at 25 | recovery_us at 20 and 25 | f0_khz at 20, 25 | q at 20, 25 |
|---|---|---|---|---|---|
| typical | 21506 | 20126 | 2.845, 2.845 | 36.5990, 36.5989 | 9.9985, 9.9988 |
| slow_cold | 24554 | 22813 | 2.845, 2.845 | 36.5994, 36.5991 | 9.9974, 9.9982 |
| fast_hot | 22174 | 21325 | 2.845, 2.845 | 36.5985, 36.5985 | 9.9983, 9.9983 |
| slow_hot | 24256 | 22440 | not measured at either | | |

The recovery is the same sample at every corner, f0 moves by at most 0.001% and Q by at
most 0.0008, far inside the rows, and V1 at the ends of phase 1 differs between the two
tolerances by at most 0.02 mV at typical and 0.04 mV at slow_cold (plotted), against the
0.445 mV of its linear track. The time points fall by 4 to 8%, which is what the
change buys. CPU moved more than that with the load of the machine: the trial gave 155,
200 and 170 s and `make overload` 200, 215 and 201 s for the very same time points, against
186, 205 and 191 s at trtol=20, so the count of time points is the fairer measure. The
bench still misses its 3 CPU-minute goal on a loaded machine at every corner, by up to a
fifth, and what remains is the cost of the record itself.
