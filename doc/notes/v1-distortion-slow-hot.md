# V1's distortion at ss and 85 C

## What happened

The carrier bench read V1's THD at ss and 85 C at -76.4 dB fitted (-71.5 and -73.5 dB as
the row's bound) at both 1.08 and 1.32 V, where tt and ff at 85 C read -83 to -95 dB. At
1.32 V every device of both OTAs is saturated at the peaks, so the headroom that the note
"Output stack short of headroom at 85 C and 1.08 V" describes could not explain it there. A
copy of the carrier deck with its time step held to 5 ns read -91.6 dB at ss, 1.08 V, 85 C,
which pointed at the solver.

## How it was taken apart

`make thd-decomposition` runs the carrier deck on the extracted OTA and CMFB, as the sign-off
configuration simulates them, with no mismatch, at three combinations: ss with the wcs models
at 1.08 and at 1.32 V, and tt at 1.08 V as the reference, all at 85 C. The solver's part is
read from the deck at its own step (reltol=1e-3, trtol=20, steps up to 100 ns), with the
step held to 10, 5 and 2.5 ns, and at reltol=1e-4 with the default trtol, once at the
bench's step and once at 5 ns. Every run is fitted by the carrier post, and V1 once more by
`python3 -m usvar.measure.harmonics`, which prints each harmonic's amplitude with its standard error
from the same fit. The first line of the record names the commit it ran at and the commit of
the OTA and CMFB it ran on, since the OTA is being resized. The bench copy at ss, 1.08 V
gives -71.46 dB, the figure that `make boosters` recorded there to the last digit.

V1's THD, fitted and then as the row's bound, with the ngspice process's CPU and the
accepted time points of each run:

| Copy | ss, 1.08 V | ss, 1.32 V | tt, 1.08 V | cpu_s | Time points |
|---|---|---|---|---|---|
| bench (100 ns) | -76.4, -71.5 | -76.4, -73.5 | -87.8, -79.4 | 101 to 136 | 11900 to 12900 |
| step 10 ns | -92.4, -91.7 | -112.8, -110.5 | -94.7, -94.0 | 112 to 117 | 16200 to 17100 |
| step 5 ns | -92.3, -91.6 | -113.0, -110.6 | -94.6, -93.9 | 133 to 142 | 21900 to 22800 |
| step 2.5 ns | -92.4, -91.8 | -110.9, -108.9 | -94.7, -94.0 | 171 to 204 | 33900 to 34600 |
| reltol=1e-4, bench's step | -97.2, -89.9 | -91.2, -87.3 | -91.7, -86.9 | 322 to 349 | 36300 to 38900 |
| reltol=1e-4, step 5 ns | -92.2, -91.6 | -112.8, -112.5 | -94.1, -93.6 | 359 to 398 | 45100 to 47700 |

The harmonics that carry it, peak amplitude and standard error in uV:

| Copy | ss, 1.08 V H3 | H5 | ss, 1.32 V H3 | H5 | tt, 1.08 V H3 | H5 |
|---|---|---|---|---|---|---|
| bench | 37.0 (4.7) | 16.1 (4.3) | 39.4 (2.7) | 9.2 (2.4) | 3.6 (3.0) | 9.7 (2.2) |
| step 2.5 ns | 5.70 (0.09) | 2.95 (0.08) | 0.58 (0.03) | 0.04 (0.03) | 4.27 (0.07) | 2.43 (0.06) |

The even harmonics stay under 1.2 uV in every held-step run. The machine was shared and its
load moved through the record, so the same bench copy took 101 CPU-seconds at ss and 136 at
tt. The time points do not move with the load and are the steadier measure of cost.

## Cause

Two parts, which the bench's step mixes.

The larger is the solver's. At ss the bench reads 37 to 39 uV of third harmonic at both
supplies, where every held step from 10 ns down gives 5.7 uV at 1.08 V and 0.6 uV at 1.32 V,
and the misfit of the bench's fit (13.2 and 7.5 uV rms) is about 55 and 90 times that of the
held copies. The waveform shows where it comes from. At the end of phase 1 at 40.49 us,
where the post reads V1, the bench lies 0.36 mV below the 2.5 ns copy. Through the quiet end
of the update that follows, its steps grow to 100 ns, and it settles 0.45 mV below the copy
at 40.99 us. With steps that long against tails of 30 to 50 ns, Gear's formula does not
follow the tail (note "Booster cut-off and settling at full scale"), and the value it lands
on at the end of each update is off by an amount that depends on that phase's step. The loop
carries this like a distortion of integrator 1. The held copies agree within 0.1 dB on V1 at
1.08 V from 10 ns down, and with the reltol=1e-4 copy at 5 ns within 0.7 dB, so 10 ns is
converged on this record. At ss, 1.32 V every held copy reads -111 to -113 dB with no
harmonic above 0.6 uV, which is the floor of this record. reltol=1e-4 alone does not cure
the bench's step. It reads -97.2 dB at ss, 1.08 V (5 dB too good) and -91.2 dB at 1.32 V
(21 dB too bad), at three times the time points.

The rest is the circuit's, and only at 1.08 V. Converged, V1 reads -92.4 dB at ss and
-94.7 dB at tt at 1.08 V, carried by the third and fifth harmonics, against -111 to -113 dB
at ss, 1.32 V, near the fit's floor. The candidates were taken apart with copies that each
remove one part, at 1.08 V and 85 C with the step held to 2.5 ns:

| Copy | V1 at ss, fitted | H3 (uV) | H5 (uV) | V1 at tt, fitted |
|---|---|---|---|---|
| as it is | -92.4 | 5.70 (0.09) | 2.95 (0.08) | -94.7 |
| clock at 500 kHz, carrier at 18.3 kHz | -92.8 | 5.44 (0.09) | 2.92 (0.08) | -94.9 |
| carrier at 270 mVpp | -116.2 | 0.205 (0.0004) | 0.040 (0.0004) | -121.1 |

The half-rate copy keeps the filter as it is and gives every phase twice the time to
settle, so settling at the phase end and the switches' resistance over the swing, which
only act through the settling, carry none of it. At half the level the third harmonic falls
by 29 dB and the fifth by 37 dB, where a smooth cubic and quintic would fall by 18 and
30 dB, so the distortion sets in at the swing's peaks. The boosters never reach 50 mV at
1.08 V and 85 C (booster_phases = 0 in every run there), while at 1.32 V, where they do in a
few phases, V1 is clean, so the booster leaving cut-off carries none of it.

`python3 -m usvar.measure.harmonic_sources` splits V1's harmonics into what each integrator's own
distortion puts there. It fits V1 and V2, puts their phasors into the loop's two charge
equations with the ratio file's a, c and d, and takes what each equation leaves over as that
integrator's own source. The fundamentals must give back c within 2% and 2 degrees, and the
held copies give 0.3226 to 0.3236 against 0.3231, within 0.14 degrees. At ss, 1.08 V the
third harmonic at V1 is 10.8 uV (0.3) from integrator 2 and 5.2 uV (0.3) from integrator 1,
which partly cancel to the 5.7 uV that V1 shows. V2 itself carries 42.5 uV of third harmonic
there. At half level integrator 2's part falls 47 times and integrator 1's 12 times, where a
smooth cubic falls 8 times. So V1's
distortion at 1.08 V and 85 C is mostly OTA2's output stack leaving saturation at V2's peaks
(its NMOS cascode is 118 mV into triode at the low peak, the worst device of the
operating-range record), with OTA1's stack (53 mV into triode) as the smaller part. These
margins are from the note "Output stack short of headroom at 85 C and 1.08 V". The bench's
own excess at ss, 1.08 V lands on integrator 1 (43 uV of its third harmonic), as the
waveform shows.

## Fix

The circuit's part is the output stacks' headroom at 1.08 V and 85 C, which the resized
single-stage OTA is meant to restore (note "Output stack short of headroom at 85 C and
1.08 V", section Fix). At -92 dB it holds the -55 dB row by 37 dB, so nothing else is
changed for it. The target runs unchanged on the resized OTA once it is extracted again, and
its record then shows whether integrator 2's part has gone.

For the bench we propose holding the carrier's time step to 10 ns (`.tran 0.1u 64u 0 10n`).
That reads V1 and V2 within 0.1 dB of the 2.5 ns copy at 1.08 V, and at ss, 1.32 V within
0.1 dB of the reltol=1e-4 copy at 5 ns. It takes 33 to 36% more time points than the bench
(16200 to 17100 against 11900 to 12900). In the record it took 112 to 117 CPU-seconds a run
against 101 to 136 at the bench's step, while the load moved, and a first pass of the same
runs before the record's commit, not recorded, gave 132 to 137 against 90 to 101 (1.35 to
1.47 times). We therefore expect about 1.4 times the bench's CPU, some 40 CPU-seconds a
run and under 3 CPU-minutes over four corners, well inside the 6 CPU-minute budget of the
carrier run. The 5 ns step would also let the settling measure decide the budget (it needs
12 accepted points in the last 100 ns and gets 11 at 10 ns), at 1.7 to 1.8 times the bench's
time points.

Note that the bench's step errs both ways on V2. At ss, 1.08 V it reads V2 at -87.1 dB
fitted where the held copies give -78.6 dB, so the recorded V2 figures at 1.08 V and 85 C
are optimistic by up to 8.5 dB, while at ss, 1.32 V it reads -81.8 dB against -113 to
-116 dB.

## Not run

The CMFB was not taken out by a copy of its own. Without mismatch it reaches V1 only through
the output common mode, which moves the same stack margins, so any share it has is counted
in the headroom part above. ff, tt at 1.32 V and mismatch samples were not run. The 10 ns
step was run only at the three combinations above and not at the sign-off corners, where the
record of `make boosters` gives -100.7 to -114.5 dB at 5 ns.
