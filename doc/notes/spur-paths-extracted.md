# Spur paths on the fully extracted biquad

## What happened

With both networks and the drivers extracted, `make psr-clean-drivers` and `make
psr-clean-vcmo` ran at typical with the first two mismatch samples (doc/runs,
psr_clean_drivers and psr_clean_vcmo), beside the psr bench's own five samples (doc/runs,
psr_phasors_extracted). The draws are not those of the records on the schematic networks,
since the extracted networks hold their units in another order.

| Variant, typical | Sample 1 | Sample 2 |
|---|---|---|
| psr as drawn | 60.5 dB | 75.8 dB |
| VCMO divided from a clean copy of the supply | 62.5 dB, 7.5 uV at -0.7 deg | 65.2 dB, 5.5 uV at -66.0 deg |
| Both drivers on a clean copy of the supply | 54.9 dB | 56.7 dB |

Taking the drivers off the ripple made both samples worse, so the driver path now cancels
part of another path on these draws. The phasor fit that takes the paths by difference
stopped on the psr records of sample 2 and on both driver records, with "record is not
steady tones with one decaying mode: a drift takes 99% of the misfit", so the paths were
not split. The psr post itself resolves those records, since it counts a spur that it
cannot tell from the mode at a bound.

## Cause

Not found. In the records the fit stops on, a slow drift of V1 takes 99% of the misfit
(0.10 to 0.15 uV rms over the fit window), and its source was not looked for. The clock
couplings of the
drawn networks are balanced between P and N within the extraction's resolution (X1P and X1N
97.3 aF each to P2E, the top plates of b, d and a 18 to 37 aF each to P1E and P2E), so the
drawn clock lines are not a differential path by themselves.

## Fix

None yet. A decomposition on these draws needs a fit that takes the drift, or a longer
record, and the psr figures stand as the bench gives them.
