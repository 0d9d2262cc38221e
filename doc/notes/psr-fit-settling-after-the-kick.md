# psr fit read the spur low beside the kick's settling

## What happened

`make record-psr_agreement` holds the psr deck against a long form of itself (350 us,
reltol=1e-4 with the default trtol, fitted from 29 to 349.6 us) on the first two typical
samples of the sign-off's draw, and the bench's spur must lie within 0.004 mVpp of the long
form's. Sample 1 read 0.01399 mVpp against 0.01776 (0.00377 apart) and sample 2 read 0.02779
against 0.03570 (0.00791 apart), so the record failed (doc/runs/psr_agreement.txt, commit
3d3024c, the drawn macro's flat extraction). Both differences have the same sign, and sample
2's is six of the bench's own standard errors.

## Cause

The record length, not the tolerance, makes the difference. Fitted over the bench's own
window (29 to 89.6 us), the long form's record reads 0.01291 and 0.02513 mVpp, within 0.0011
and 0.0027 of the bench. From a later start it settles at 0.0178 and 0.0359 mVpp, with a
misfit of 0.0004 to 0.0007 uV rms against 0.03 to 0.08 uV from 29 us.

The model fitted from 100 us on was carried back to the start of the record, and the
waveform less that model was looked at. After the input kick it is flat to within about 0.1
uV from 40 us on, and before that it holds a term that decays without ringing, 0.3 to 0.8 uV
at 29 us with a time constant of 5.9 us. That is the rate at which the top-plate resets
bring the summing nodes' common mode back (12 to 18% of its error a period), and the term
shows in V1 through mismatch. It comes with the ripple's kick: VDD and VCMO ripple 3.71
times harder in the first period and drop to the steady amplitude at 27.3 us, and the runs
without ripple of `make record-psr_floor` leave a term of 0.01 to 0.02 uV. Over the 61
samples of the bench's window a steady tone and the filter's mode differ mostly in the
mode's decay, so the one-mode fit takes the settling term into a trade of the two, and a
term of under a microvolt moves the tone by 2 to 4 uV peak. This is likely also the drift
that the fit's structure check found in typical records (note "psr post refused a good
circuit at ss, 1.08 V, 85 C"), where it was taken for the solver's wander.

## Fix

usvar.measure.tones fits a settling term A r^n beside the tones and the mode when asked
(`--settling`), with r refined together with the mode's pole and held to fall to a twentieth
over the record. On the agreement record's own runs it reads:

| Run | Bench, one mode | Bench, with settling | Long form, one mode | Long form, with settling | Settling at 29 us |
|---|---|---|---|---|---|
| typical sample 1 | 0.01399 | 0.01780 | 0.01776 | 0.01783 | 0.30 uV, 5.88 us |
| typical sample 2 | 0.02779 | 0.03586 | 0.03570 | 0.03585 | 0.61 uV, 5.92 us |

The bench then agrees with the long form within 0.0002 mVpp, and the misfit falls to 0.0005
to 0.0007 uV rms. The psr post does not use it yet, because it moves the sign-off's own
figures by more than the 0.004 mVpp floor, and upward. On the sign-off's draw at commit
0dea539 (`signoff sim signoff/usvar.toml psr --corner typical,slow_cold --samples 5`, the
same runs refitted with `--settling`):

| Sample | typical, one mode | typical, with settling | slow_cold, one mode | slow_cold, with settling |
|---|---|---|---|---|
| 1 | 0.01399 | 0.01780 | 0.02003 | 0.02315 |
| 2 | 0.02779 | 0.03586 | 0.03414 | 0.04323 |
| 3 | 0.01755 | 0.02609 | 0.02708 | 0.03486 |
| 4 | 0.00945 | 0.01587 | 0.01267 | 0.01809 |
| 5 | 0.02130 | 0.02985 | 0.02418 | 0.03323 |

Spurs are in mVpp. Every sample reads 0.003 to 0.009 mVpp more, and the worst, slow_cold
sample 2, goes from 55.35 to 53.3 dB. Every spur still holds the supply_spur row's 0.1 mVpp. The
long form was run at typical only, so the slow_cold figures rest on the same fit without a
long record of their own.
