# Supply spur read from the start-up ringing

## What happened

Once the psr bench powered the biquad, its windowed FFT of V1 from 120 to 393 us read
46.2 and 45.1 dB for the first two mismatch samples at typical, close to the 46 dB row.
Most of what it read was not spur.

## Cause

The mismatch offset of V1 (about 0.77 mV at typical) is not in the operating point that
the transient starts from, so V1 rings out to it at the filter's own frequency, with
0.5 to 0.6 mV of amplitude at 29 us and the envelope time constant of 87 us. That mode
sits 10 Hz from the ripple tone, inside the main lobe of any window the record can
afford, and it has not decayed by 120 us. The FFT adds its energy to the spur.

## Fix

The spur is a least-squares fit of the steady tone at the ripple frequency, its second
and third harmonics, an offset and one decaying mode whose frequency and damping are
fitted too (usvar.measure.tones). The fit fails when its misfit exceeds 5% of the signal, or when
the standard error of the tone, taken from the Jacobian of every parameter, exceeds a
quarter of the tone, which is what a mode traded against a tone of nearly the same
frequency looks like. Since the mode is part of the model, the record can start right
after the first ripple period and stop at 100 us. On the same two samples:

| Record | Sample 1 | Sample 2 |
|---|---|---|
| Windowed FFT, 120 to 393 us | 46.15 dB | 45.07 dB |
| Fit, 29 to 393.6 us | 58.76 dB | 54.45 dB |
| Fit, 29 to 99.6 us | 59.20 dB | 54.38 dB |

The misfit of the short record is 16 to 18 nV rms and the tone's standard error 0.12 to
0.16 uV (doc/runs/psr_long.txt and doc/runs/psr_short.txt). The carrier bench uses the
same fit with harmonics 2 to 5 in place of its long FFT.
