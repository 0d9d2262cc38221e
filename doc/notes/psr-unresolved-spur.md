# psr post refused a good circuit at ss, 1.08 V, 85 C

## What happened

At ss, 1.08 V, 85 C with the wcs models, mismatch sample 1 of the psr bench gave no figure.
The post stopped with "the tone at 36600 Hz cannot be told from the decaying mode
(standard error 1.67e-06 against 5.41e-06)", so the supply_spur row was not measured there.
The waveform was looked at: the kick rings out cleanly from 5.95 mV, and the misfit of the
fit is 0.11 uV rms, white apart from two single-sample spikes of 0.4 uV.

## Cause

At that corner the filter's pole lies at 36.623 kHz, 23 Hz from the ripple. Over the 61
samples of the record a steady tone and a mode that close differ mostly in the mode's decay,
so the fit trades one for the other and the tone's standard error grows. The spur was
5.41 uV peak with 1.67 uV of standard error, more than the quarter of the tone (or of the
5 uV floor) that the fit accepted. The circuit is fine: a spur of that size is 59 dB below
the ripple. Any change that improves the rejection can land a run in the same place.

## Fix

Where the fit cannot resolve the spur, the post now prints a bound with a `note:` line in
place of an error, and rejection_db is the least rejection that the fit allows. The
standard error only holds for a misfit without structure, and the solver's misfit is not
white: on sample 2 of the same corner it wanders by 0.1 uV over tens of samples (lag-one
correlation 0.63), and a quadratic drift added to the fit takes 70% of it and moves the
spur from 10.9 to about 2.6 uV. So the unresolved spur is fitted twice more, once with a
drift and once with a second decaying mode whose pole is searched and refined, and the
spur is counted at the largest of the three fitted tones plus three of its own standard
errors.

A record that holds a sizeable drift or second mode is not tones with one decaying mode,
and the post still refuses it: when either takes more than half of the misfit's power and
what it takes is more than a twentieth of the floor in rms (0.25 uV against the psr's
floor of 5 uV peak). Share alone cannot draw the line, because the solver's wander is
itself a drift. In the typical samples a drift takes 87 to 89% of the misfit, and at
ss, 1.08 V, 85 C up to 70%, but what it takes is only 0.02 to 0.06 uV rms. On records of a
5.4 uV tone beside a 5.9 mV mode with white misfit, the drift took at most 15% and the
second mode at most 32%. A ramp or a settling exponential of 3 to 10 uV, or a second mode
of 2 to 3 uV at 120 or 250 kHz, took 93 to 100% and 0.5 to 2.2 uV rms, and is refused. A
second mode close to the first (36.2 kHz, Q 8) is absorbed by the one-mode fit and leaves
nothing in the misfit, so no test can tell it. Resolved spurs keep their figure and are not
tested for structure, and the live-filter checks are unchanged.

Note that the wander also reaches resolved spurs. On synthetic records with a smooth misfit
of 0.15 uV rms, resolved spurs came out up to five of their standard errors from the true
5.4 uV. That is far inside the supply_spur row, but the standard error printed with a
resolved spur is not a bound.

On the refused record:

| Fit | Spur | Standard error | Share of the misfit | Tone plus three errors |
|---|---|---|---|---|
| One mode | 10.81 uVpp | 1.67 uV | | 20.83 uVpp |
| With a drift | 14.44 uVpp | 2.91 uV | 4% | 31.86 uVpp |
| With a second mode | 7.33 uVpp | 1.69 uV | 30% | 17.46 uVpp |

It reads 55.95 dB as a bound, where the one-mode fit alone would give 59.65 dB. The psr at
this corner with five samples is doc/runs/psr_slow_hot.txt, and `make short-psr` shows the
typical figures unchanged.
