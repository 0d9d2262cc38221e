# psr fit refused a spur that was too small

## What happened

In the second sign-off run on the extracted core, mismatch sample 3 at fast_hot gave no
spur figure: the fit found a tone of 1.73 uV peak with a standard error of 0.57 uV and
refused it, because the error exceeded a quarter of the tone. The supply_spur row then had
14 values of 15 and the run failed.

## Cause

The check against a tone traded for the decaying mode held the tone's standard error
against the tone itself. A record whose spur is nearly nothing (75 dB below the ripple)
leaves a misfit of about 0.1 uV from slow drift, and that small misfit, amplified by the
mode 10 Hz away, was already a third of the tone. The waveform was looked at: the mode
decays cleanly from 0.9 mV and the misfit wanders by 0.2 uV.

## Fix

A tone under a floor given by the bench has its standard error held against that floor.
The psr bench sets the floor at 0.01 mVpp, half of the stretch row's 0.02 mVpp, since a
spur that small only has to be shown that small. The figure is still the fitted tone, and
the bench still fails when the error exceeds a quarter of the floor. The refused record now
reads 3.45 uVpp (75.3 dB) with 0.57 uV of standard error.
