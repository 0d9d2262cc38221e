# Supply rejection against the ripple's frequency

## What happened

`make record-psr_curve` (commit cc48b0a, doc/runs/psr_curve.txt) ran the psr deck on the
macro's flat extraction with its 20 mVpp of ripple moved off f0, at typical and slow_cold
with mismatch samples 1 and 2. Only the ripple's frequency, its first-period kick (1 off f0)
and the record's length change. V1 is read once a period at the end of phase 1, as the psr
post reads it, and its tone is fitted at the ripple's frequency, or at 36.6 kHz where the
clock folds the ripple onto f0.

| Ripple | typical 1 | typical 2 | slow_cold 1 | slow_cold 2 |
|---|---|---|---|---|
| 10 kHz | 96.20 dB | 87.11 dB | 89.87 dB | 86.43 dB |
| 36.6 kHz (f0) | 62.78 dB | 57.12 dB | 59.98 dB | 55.35 dB |
| 100 kHz | 83.26 dB | 82.52 dB | 81.91 dB | stopped |
| 250 kHz | 91.47 dB | 93.33 dB | 86.64 dB | 85.42 dB |
| 963.4 kHz, read at 36.6 kHz | 59.54 dB | 61.41 dB | 56.83 dB | 66.27 dB |
| 1036.6 kHz, read at 36.6 kHz | 63.31 dB | 58.84 dB | 57.12 dB | 57.05 dB |

The f0 column is the sign-off's own figure (slow_cold sample 2 at 55.35 dB, as in the
pending list). Off f0 the rejection rises by 29.9 to 33.4 dB at 10 kHz and by 20.5 to 25.4 dB
at 100 kHz. Between f0 and 10 kHz the loop's transfer from integrator 1's summing node falls
by 30.6 dB and that from integrator 2's by 19.4 dB, so most of the spur enters integrator 1.

A ripple next to the clock reaches the carrier band as one at f0 does. At slow_cold, 963.4 kHz
gives 56.83 and 66.27 dB in samples 1 and 2 and 1036.6 kHz 57.12 and 57.05 dB, against 59.98
and 55.35 dB at f0. The folded figures are not the f0 figures again, since the fixture's VCMO
divider passes 64% of the ripple at 963.4 kHz against all of it at f0, and a path that takes
the ripple half a clock period after another turns by nearly half a turn against it there.

One run stopped: at 100 kHz, slow_cold sample 2 ended with 'timestep too small' on vdd at
7.504 us, 4 ns after phase 1 ends. A development copy of that deck with its step held to
10 ns went through at both slow_cold samples, with 79.77 dB for sample 2 and 81.89 dB for
sample 1 (81.91 dB at 25 ns), at 127 CPU-s a run against 97.

At 10 kHz the resonator lifts the ripple's own harmonics at 30 and 40 kHz. In slow_cold sample
2 they came out at 0.21 and 0.19 uV peak beside 0.48 uV at 10 kHz, and a fit of three
harmonics left them in its misfit (0.097 uV rms) and read the tone 1.5% high.

## Cause

The spur is charge put onto the summing nodes at each clock period, so the clock samples the
ripple, and a ripple at the clock frequency plus or minus f0 becomes a tone at f0 with the
filter's full gain. The stop at 100 kHz is the same kind of convergence failure on the supply
node at an edge as the one in note "Step caps of the clocked benches, and where a looser one
failed".

## Fix

None to the design yet. The fit of the curve takes every harmonic up to 1.5 f0 (six at
10 kHz), which brought the misfit of slow_cold sample 2 at 10 kHz to 0.014 uV rms. A supply
tone near the clock frequency must be held to the same level as one at f0, and the Usvar
datasheet (section Supply rejection) should say so.
