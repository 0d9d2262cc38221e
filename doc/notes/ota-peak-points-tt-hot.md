# ota bench's negative peak points at tt, 1.08 V, 85 C

## What happened

`make operating-range` at commit 6a796f9 ran the ota bench, with every drawn cell extracted,
at the twelve combinations of the operating range. It stopped at one, tt at 1.08 V and
85 C: the held operating points of phase 2 with OTA1's and OTA2's outputs at their
negative swing peaks failed dynamic and true gmin stepping and source stepping, and the
transient fallback stopped with 'timestep too small', so the run gave no figures. Every
point before them in that run (both phases at rest, the phase 1 peaks and the phase 2
positive peaks) converged within 0.04 mV of where it was meant. The other eleven
combinations ran, as do the four corners of the sign-off.

| Copy of the deck at tt, 1.08 V, 85 C | Seen |
|---|---|
| as it stands (noopiter, itl1=1000) | the two phase 2 negative peak points fail |
| srcsteps=100 | the same |
| gminsteps=100 | gmin and source stepping failed at the same points; stopped by hand in its transient fallback |

## Cause

Numerical, as in the note "Start-up ramp and held peak points after the bias was drawn":
the negative peak moves OTA2's low output toward the NMOS stack's knee, where the held
circuit, with every DC path of the bench open but the start paths, gives the solver little
to hold on to, and each op starts from scratch. That note found the peak point at slow_cold
to have thin margin, and this is the same kind of stop at another combination. The
circuit is not in question there: the carrier bench at the same combination takes V2 to
176 mV a side, next to those peaks, with its THD at -110.4 dB (a bound at the fit's floor),
and the oppoint deck, which holds the same peaks on the schematics, converged at all twelve.

## Fix

None yet. The record keeps the stopped run as a failed combination, and signoff/pending
(operating_range_headroom) says that its gain is not in the record. A held point reached by
continuation from the transient's own end state, rather than by a fresh op, is the way to
try next.
