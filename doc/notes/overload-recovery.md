# Overload bench and its recovery figure

## The bench

The overload bench drives the whole biquad, built as the other benches build it, with three
periods of f0 at 2000 mVpp differential, four times the 500 mVpp full scale. That is as hard
as a sine can drive the pins at the low supply, because each side then stays 40 mV inside the
rails at 1.08 V. The input is quiet after the burst, which ends at 81.967 us, and V1 is fitted
with usvar.measure.ringdown from 90.667 us (the recovery bound after the burst) to 146.6 us, the 56
samples that the fit needs for two cycles. The time step is held to 10 ns, which the
schematic of the resized OTA needs through its railed start at slow_hot.

The deck starts from ngspice's first operating point, which has both boosters latched off
and, at typical, the outputs at VDD. The boosters leave that state within two clock periods,
and the common modes settle within about 15 us, well inside the burst.

V2 runs about 1.45 times V1 at f0 and reaches the end of its stack's range first. Three
periods are the fewest that take it there at every corner. V2 peaks at 0.84 to 0.86 V at the
burst's end, against a range of about 0.72 V at typical and slow_cold, 0.75 V at fast_hot
and 0.55 V at slow_hot. Past that level the NMOS cascode of the side that swings low enters
triode, its booster lifts the cascode gate, and once the booster runs out the fold node
falls. Two periods take V2 only to about 0.66 V, which the resized stack carries on its
tracks. The note "Overload bench on the resized output stack" tells how the bench came to
three periods.

Inside most phases, before the burst, during it and after it, both OTAs slew. The fold node
of the side that takes the tail rises and its booster output falls to ground for the first
100 ns or so, which is the latched-off state of the booster, entered and left within the
phase. The bench therefore looks at the fold nodes and booster outputs only at the end of
each phase (0.49 and 0.99 us into each period), where both OTAs have settled.

The fold nodes are internal nets of usvar_ota. The layout labels them, so Magic keeps the
names foldp and foldn in the extraction, and `v(xdut.xota1.foldp)` probes the same net on
the extracted and the schematic OTA. The booster outputs are biquad nets (BOOST1P and so
on).

## What counts as recovered

The biquad is taken as recovered from the first sample after which all of the following
hold to the end of the record.

| Quantity | Held to | Judged | Tolerance |
|---|---|---|---|
| V1, end of phase 1 | the fitted ring-down, extrapolated back to the burst's end | every sample | 0.445 mV |
| Fold nodes, end of each phase | their track of the OTA's own output | output inside full scale | 5 mV |
| Booster outputs, end of each phase | their track of the OTA's own output | output inside full scale | 20 mV |

Each node's track is a cubic of its own OTA's differential output (V1 or V2), fitted
separately for each phase over the whole ring-down window, from the samples at which that
output is inside full scale. Full scale is 250 mV of V1 and, for V2, the same times the ratio
of the two outputs over the window, about 360 mV. The fit starts from a straight line over
the second half of the window and leaves out samples that lie more than the tolerance off,
so that a node still recovering early in the window is timed rather than fitted. It fails
when more than a quarter of the samples have to be left out, and when the track misses the
samples it keeps by more than a quarter of the tolerance (rms). At typical it misses them by
0.01 to 0.03 mV.

A node is judged only where its output is inside full scale, because past it the stack leaves
any track by itself. That is the curvature of the stack at the level of the ring-down, and
the record with no burst shows the same (section At slow_hot). The ring-down passes through
full scale twice a cycle, and whatever the burst leaves behind shows there too. A latched
booster is hundreds of mV off at every level, a rest that has moved or a common mode still
away shifts the track's centre, and an OTA still slewing at the end of its phase is furthest
off where the output changes fastest, at the zero crossings. A node's time is the first
judged sample after its last departure, or its first judged sample after the burst if it
never departs, so it is never earlier than the first look. For OTA2 that first look comes
5.52 us after the burst, when V2 has come back inside full scale from its peak.

A node latched from the burst to the end of the record would pass as its own track, so the
rest of every fold node (its track at zero output) must lie within 20 mV of its VCN and the
two booster outputs of each OTA within 20 mV of each other. The bench fails when no node
leaves its tolerance in the second half of the burst, because then nothing was overloaded.
That departure is read against the same tracks, continued along their tangents past full
scale.

The tolerances were set as follows.

- V1 within 0.445 mV of its linear ring-down is a misfit no larger than a harmonic at the
  thd row's -55 dB of the 250 mV full-scale peak, so the output is then as linear as the
  specification asks.
- The settled fold node follows its output at 0.4 to 0.65 mV per volt of V1 or V2, less
  than 0.3 mV over the full scale. The booster pair keeps its gain within 10% for at least
  23 mV of input (0.64 n UT, the limit in weak inversion), so 5 mV is well inside the range
  where the booster holds its fold node, while a latched fold node is hundreds of mV off.
- The settled booster output follows its output at 15 to 22 mV per volt, which is the
  cascode's intrinsic gain per side, and the track takes that out. Inside full scale the
  cubic follows what curvature is left to 0.05 mV rms, so 20 mV is far above the track, while
  a latched gate sits 330 to 470 mV off at ground.

## The recovery bound

Once it is linear again, the biquad rings the overload down with its envelope time constant of
87 us, and a user reads the carrier again once that has decayed far enough. A recovery time d
delays every level of that decay by d, which costs the same as an overload exp(d / 87 us) times
larger. The row's bound of 8.7 us, a tenth of the time constant, keeps that cost within 11%
(0.9 dB) and to nine clock periods. The ring-down fit begins at that bound. A later recovery
prints its figure, with f0 and Q fitted again from the recovery on, and the row fails it on
its bound; the overload records fail it at slow_hot too, where the rows do not hold.

## Results

`make overload OVERLOAD_VIEW=schematic` (doc/runs/overload.txt) ran the bench with every block
as its schematic, without mismatch, at the three corners and at slow_hot (ss, 1.08 V, 85 C with
the wcs models), because the extracted OTA is of the sizes before the resize. The nodes and
outputs around the burst's end were plotted at every corner and looked at. The departures are
the largest in the second half of the burst. start_us is the first end of a phase at which
every fold node lies within 20 mV of its VCN. cpu_s is the ngspice process's own user and
system time, read from cpu.txt where the post failed.

| Corner | recovery_us | linear_us | fold_us | boost_us | Fold departure (mV) | Booster departure (mV) | start_us | f0_khz | q | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 5.523 | 0 | 5.523 | 5.523 | 10.6 | 155.9 | 1.49 | 36.599 | 10.001 | 241 |
| slow_cold | 5.523 | 1.523 | 5.523 | 5.523 | 38.5 | 219.8 | 0.99 | 36.600 | 10.002 | 259 |
| fast_hot | 5.523 | 0 | 5.523 | 5.523 | 1.0 | 32.8 | 0.99 | 36.598 | 9.997 | 260 |
| slow_hot | 14.523 (fails) | 14.523 | 5.523 | 5.523 | 93.7 | 275.3 | 1.49 | | | 272 |

At typical, slow_cold and fast_hot the nodes are on their tracks at every judged sample after
the burst, so their time is the first look at 5.52 us, and V1 is on its ring-down within
1.5 us. The overload is weakest at fast_hot, where BOOST2P rises 33 mV off its track at the
burst's last V2 peak and the fold nodes stay held. At slow_hot the post of that commit printed no f0
and Q because the recovery is late; the post now fits them from the late recovery on.

At commit 6747fcc the post was run on the drawn macro's flat extraction at 1.08 V and 85 C
(`signoff sim signoff/usvar.toml overload --corner typical --at vdd=1.08 --at temp=85
--samples 0 -j 1`, and the same at slow_cold), where the recovery is late. It printed
recovery_us 9.523 at both, with f0 and Q fitted from 9.523 us on: 36.592 kHz and Q 9.959
at tt (297.7 CPU-s), 36.583 kHz and Q 9.955 at ss (278.3 CPU-s). signoff judged the rows there
as at typical and slow_cold, so overload_recovery was missed (9.523 us against 8.7) while
overload_f0 and overload_q were met. V1, V2 and the fold nodes of the tt run were plotted and
looked at.

## At slow_hot

At slow_hot the nodes recover as at the other corners, and V1 does not. V2's first peak in the
window, 0.72 V at 95.5 us, is twice V2's full scale and well past slow_hot's range of about
0.55 V. There FOLD2N falls by up to 39 mV and BOOST2N rises by up to 243 mV, to 0.70 V, for
about four clock periods, and on the way down BOOST2N differs by 17 mV between the two ends
of one period at the same V2 (97.49 and 97.99 us), because the booster has not settled. The
second integrator's update departs from its linear one at those samples, which gives the
resonator a small kick, and V1 lies 0.55 mV off its fitted ring-down at 94.49 and 95.49 us
against the 0.445 mV allowed. From 96.49 us on it stays within 0.3 mV, hence the 14.52 us.

The departure is a curve of the stack, not memory of the burst. `make overload-steady`
(doc/runs/overload_steady.txt) runs the same deck with no burst, a 1250 mVpp sine at f0 whose
first period is 1.6 times larger, so that its outputs span about what they span in the window
after the burst. The post reads the same tracks over the same window.

| Record | Corner | V1 in window (mVpp) | V2 in window (mVpp) | misfit_ratio | track_ratio | Past full scale, BOOST2N (mV) | Past full scale, FOLD2N (mV) |
|---|---|---|---|---|---|---|---|
| after the burst | typical | 1042 | 1402 | 0.0017 | 0.0010 | 5.9 | 0.17 |
| no burst | typical | 1057 | 1496 | 0.0022 | 0.0011 | 3.6 | 0.11 |
| after the burst | slow_hot | 1021 | 1365 | 0.0032 | 0.0020 | 242.8 | 39.2 |
| no burst | slow_hot | 1049 | 1476 | 0.0087 | 0.0075 | 236.2 | 33.3 |

misfit_ratio is the worst node's rms misfit over the quarter of its tolerance that the track
may leave, and track_ratio its largest deviation inside full scale over its tolerance, so the
criterion passes below 1. Both records pass at both corners by more than a hundred times, and
past full scale they depart from their tracks by the same amounts. Plotted against their
outputs at the ends of the phases, the nodes of the two slow_hot records lie on one curve,
knee included. At typical V2 only reaches the knee in either record. The record also holds the
same reading for slow_cold and fast_hot after the burst.

So the node criterion now tells a biquad that has not recovered from one that is driven past
its stack's range. V1's criterion does not. It asks for a linear ring-down to 0.445 mV, which at
slow_hot holds only once V2's peaks are back within about 1.5 times its full scale, and with a
burst that overloads the stack at fast_hot that is 14.5 us after the burst. V1's own integrator
stays linear there. A least-squares fit of each phase-1 sample of V1 against V1 and V2 one clock
period before, over the window, misses V1 by at most 0.06 mV after the burst at slow_hot, while
the same fit of V2 misses it by up to 3 mV at its peaks past the knee. Run forward from the
burst's end with the recorded V2 as its input, that fitted update stays within 0.18 mV of V1 at
slow_hot and within 0.05 mV at the other corners. A V1 criterion held to the first integrator
alone would therefore pass at every corner and still catch an OTA1 that has not recovered, but
it would no longer hold the second integrator to a linear ring-down, and the second OTA would
be held by its nodes only. That is a change to the row's meaning, not to its measurement, so
V1's criterion and tolerance were left as they are and slow_hot fails the row here.

## From a railed state

The latched starts below were recorded before the resize, on the extracted first-cut OTA with
the two-period burst, and were not run again with the present bench.

`make overload-latched` (doc/runs/overload_latched.txt) runs two copies of the deck with
.ic on the biquad's nets, and everything else as in the bench. They ran at trtol=20, before
the bench moved to trtol=25 (section Cost). The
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

## Cost

The overload run is the longest of the block benches. In `make overload` on the schematic it
took 241, 259, 260 and 272 CPU-seconds at typical, slow_cold, fast_hot and slow_hot, with two
runs at a time and other work sharing the machine, against the 5 CPU-minutes that the
specification allows. The four-period deck took 267 to 316 s on the same machine. About 230 to
255 time points fall in every microsecond all through the record (34441 to 37524 in 147 us),
at least 100 of them from the 10 ns step cap, so the cost goes with the record's length, and
three periods save 27 us of it against four.

The record cannot be shorter without showing less:

- The fit after the bound cannot be shorter. usvar.measure.ringdown takes at least two cycles of
  f0, 55 samples, and the 56 of the record leave one to spare.
- The burst cannot be shorter or weaker. At 2000 mVpp each side keeps only 40 mV inside the
  rails at 1.08 V, and two periods leave the stack on its tracks at typical, slow_cold and
  fast_hot.
- The saved nodes are the 21 that the posts read, and their cost is small against the
  solver's.
- The step cap cannot go while the railed start at slow_hot needs it.

The trials of the solver's tolerance below were made before the resize, on the two-period
deck with the extracted first-cut OTA and no step cap, and were not run again.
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
