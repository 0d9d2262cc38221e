# Carrier level known only to a few percent

## What happened

The carrier bench fits V1 over 36 samples (28 to 63 us, 1.3 periods of f0) with the tone,
its harmonics 2 to 5 and one decaying mode. The mode that the fit found was not the
filter's (36.8 to 37.3 kHz with a Q of 8.0 to 9.5 at the three sign-off corners, where the
ring-down gives 36.59 kHz and 10), and the tone's standard error was 0.5 to 1.4 mV a side
there and 12.9 mV at ss, 1.08 V, 85 C. The thd_level row read the fitted level as it was,
so at that corner it rested on 537.6 mVpp with 25.8 mVpp of standard error, against a
margin of 37.6 mVpp. The THD was never in doubt, because its harmonics lie at two to five
times f0, where the mode has nothing.

## Cause

Over 1.3 periods a steady tone and a mode near f0 differ mostly in the mode's decay (to
0.66 of its start over the window), so the fit trades the two, and any misfit moves the
mode's pole and, with it, the tone. On synthetic records of the same window, white misfit
reaches the tone multiplied by about 370 when the pole is fitted and by 2.5 when it is
held. The kick sets the mode's amplitude (4 to 5 mV), but the product does not depend on
it, since a smaller mode only makes its pole harder to find.

The misfit itself comes from the instant that is sampled. V1 is sampled at the end of
phase 1, where the next stage reads it. By then integrator 2 has drawn its charge from V1
at the phase 1 edge and V1 has settled back, and that settling leaves 13.2 uV rms of
misfit at ss, 1.08 V, 85 C and 2.8 uV at typical. At the end of phase 2, where V1 has just
been updated and is valid, the same record leaves 1.6 and 0.9 uV. The waveforms were looked
at around 45 us, where V1 jumps by more than 10 mV at each phase 1 edge and is flat within
the plot by the end of both phases.

## Fix

The V1 call of the carrier post now takes `--level-offset 0.99e-6`. The tones are fitted a
second time from the samples at the end of phase 2, and the level comes from that fit. The
row reads the level less three of its standard errors, and the post prints both parts as
output_fitted_mvpp and output_error_mvpp. The THD, gain and mode still come from the samples
at the end of phase 1, so thd_db is unchanged. The two fitted levels must agree within
three standard errors of the two and 1% of the level, since the two instants differ by
the phase's settling (0.02% in the long record below), which catches an offset that lands
inside the update. V2 is left at the end of phase 2, where it is held, because its misfit
at the end of phase 1 was 20 uV against 4.4 uV at ss, 1.08 V, 85 C. V2's level is held to
its standard error in the same way, though no row reads it.

| Record at ss, 1.08 V, 85 C | Instant | Level | Standard error | Misfit |
|---|---|---|---|---|
| 64 us | end of phase 1 | 537.61 mVpp | 25.78 mVpp | 13.2 uV |
| 64 us | end of phase 2 | 538.65 mVpp | 3.12 mVpp | 1.6 uV |
| 394 us | end of phase 1 | 538.91 mVpp | 0.005 mVpp | 13.7 uV |
| 394 us | end of phase 2 | 538.80 mVpp | 0.001 mVpp | 3.6 uV |

The row now reads 529.3 mVpp there. The 64 us level lies 0.15 mVpp from the long record's,
well inside its stated error. With the five mismatch samples of that corner
(doc/runs/carrier_slow_hot.txt):

| Run | Fitted level | Standard error | Row reads | thd_db |
|---|---|---|---|---|
| no mismatch | 538.65 mVpp | 3.12 mVpp | 529.29 mVpp | -71.46 dB |
| sample 1 | 539.25 mVpp | 2.21 mVpp | 532.61 mVpp | -72.04 dB |
| sample 2 | 538.29 mVpp | 2.99 mVpp | 529.33 mVpp | -70.83 dB |
| sample 3 | 539.37 mVpp | 3.41 mVpp | 529.14 mVpp | -71.67 dB |
| sample 4 | 539.29 mVpp | 3.26 mVpp | 529.51 mVpp | -71.86 dB |
| sample 5 | 537.07 mVpp | 3.73 mVpp | 525.88 mVpp | -71.35 dB |

Three other ways were tried on the same records, and a fourth was weighed:

- A longer record. On synthetic records the tone's error per unit of misfit falls from
  about 370 to 17 at 52 samples and 6.5 at 72, but each microsecond costs 2.6 to 3.4
  CPU-seconds at every corner, and the deck keeps its 64 us.
- V1 and V2 fitted together with one pole. On synthetic records the error fell about six
  times, but on the ss, 1.08 V, 85 C record V1's misfit pulled the shared pole to
  36.92 kHz with a Q of 16.7.
- The kicked first period in the fit, with a tone and a mode of its own. The build-up over
  one period fixes only the product of the mode's amplitude and its distance from the
  tone, so the pole ran to the edge of its range.
- The pole held within the f0 and q rows' limits, which was not run. It borrows the rows of
  another bench, and by estimate the width of those limits alone leaves about 0.2 mV a side.

At typical, `make short-carrier` against `make carrier-long` (394 us of the same stimulus,
both on the extracted OTA and CMFB) gives:

| Record | Fitted level | Standard error | Row reads | thd_db | V2 fitted level | cpu_s |
|---|---|---|---|---|---|---|
| 64 us | 540.52 mVpp | 1.15 mVpp | 537.08 mVpp | -86.56 dB | 760.23 mVpp | 85.1 |
| 394 us | 539.93 mVpp | 0.0006 mVpp | 539.93 mVpp | -87.27 dB | 760.23 mVpp | 609.3 |

The short level lies 0.59 mVpp (half a standard error) from the long one. The long record's
mode is the filter's (36.592 kHz, Q 10.03), while the short one's is still not (37.26 kHz,
Q 8.0), which is why the error is worth printing.
