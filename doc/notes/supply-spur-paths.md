# Supply spur through the switch gates and VCMO

## What happened

With the psr bench powered and the spur fitted, the first two mismatch samples at typical
gave 59.2 and 54.4 dB (22 and 38 uVpp) against the 60 dB stretch row (20 uVpp). The psr
variants of `make psr-clean-drivers` and `make psr-clean-vcmo` split the spur into its
paths (doc/runs/psr_clean_drivers_first_cut.txt and doc/runs/psr_clean_vcmo_first_cut.txt).
Each keeps the mismatch draws of the psr row, because no device is added or moved. The
spur was also taken as a phasor at f0 from the same fit, so that the paths can be
subtracted.

| Variant, typical | Sample 1 | Sample 2 |
|---|---|---|
| psr as drawn | 11.0 uV, 59.2 dB | 19.1 uV, 54.4 dB |
| Both drivers on a clean copy of the supply | 5.8 uV, 64.7 dB | 11.7 uV, 58.7 dB |
| VCMO divided from a clean copy of the supply | 8.2 uV, 61.8 dB | 13.0 uV, 57.7 dB |
| Driver path, by difference of phasors | 5.2 uV | 7.8 uV |
| VCMO path, by difference of phasors | 3.6 uV | 6.8 uV |
| Left for the OTAs, CMFB and bias | 3.2 uV | 5.3 uV |

The amplitudes are peak values of V1, half the spur in mVpp. Development runs, not kept
as make targets, gave the networks and the CMFBs their phases from separate drivers on a
clean supply. The extra
drivers must be placed last in the deck, since any device added before the others shifts
every later mismatch draw and makes a different sample. They put most of the driver path
of sample 2 on the switch networks (9.7 uV when only the networks took clean phases,
3.1 uV when only the CMFBs did).

## Cause

The driver path is the channel charge of the summing-node switches. Their gates swing to
VDD, so the charge they leave on the branch capacitors and the summing nodes at every
edge moves with the ripple. The two halves of a branch inject nearly the same charge, and
only the mismatch between them reaches V1, but the switches of branches a and c were
12 and 24 um wide. Halving them (same mismatch draws, scaled) took sample 2 from
54.4 to 58.5 dB in a development run.

The VCMO path is the clear level of branches a, c and d. The output common modes follow
VCMO only through the CMFB, whose loop is about as fast as f0. In a development run at
typical, VCMO carried 4.5 mV of ripple and the output common modes 3.0 mV lagging by
57 degrees, so every branch that clears to VCMO transfers a common-mode charge of its
capacitance times 3.8 mV each clock, and the capacitor mismatch between its halves turns
that into a differential one.

## Fix

The summing-node switches are a third of their first size in branches a and c (4 and
8 um) and half in b and d (1 um). Development runs of the psr bench at typical with the
five mismatch samples of the supply_spur row:

| Summing-node switches (b and d, a, c) | Samples 1 to 5 (dB) | Worst |
|---|---|---|
| 2, 12, 24 um (first cut) | 59.2, 54.4, 55.9, 52.6, 58.4 | 52.6 dB |
| 2, 6, 12 um | 58.8, 58.5, 57.3, 51.7, 59.7 | 51.7 dB |
| 1, 4, 8 um (now) | 63.4, 56.4, 63.4, 53.4, 62.2 | 53.4 dB |

Four of the five samples gain 2 to 7.5 dB. Sample 4 gains less than 1 dB, so its spur
comes mostly from the other paths. The switch bench keeps every branch RC within 8.6 ns
at slow_cold (doc/runs/switch_slow_cold.txt) and the drivers keep their timing, with the
early phase 4.1 to 6.7 ns ahead of the late one (doc/runs/driver_*.txt).

The same decomposition on the narrower switches (doc/runs/psr_clean_drivers.txt and
doc/runs/psr_clean_vcmo.txt) shows which path is left:

| Variant, typical, narrower switches | Sample 1 | Sample 2 |
|---|---|---|
| psr as drawn | 6.8 uV, 63.4 dB | 15.2 uV, 56.4 dB |
| Both drivers on a clean copy of the supply | 6.9 uV, 63.2 dB | 12.7 uV, 57.9 dB |
| VCMO divided from a clean copy of the supply | 2.5 uV, 72.1 dB | 9.2 uV, 60.7 dB |
| Driver path, by difference of phasors | 1.6 uV | 6.8 uV |
| VCMO path, by difference of phasors | 4.3 uV | 6.4 uV |

The VCMO path needs the output common mode to follow VCMO at f0, which is a matter for
the CMFB and is not fixed here. A network that clears its bottom plates against each
other instead of against VCMO was tried. It leaves the plate pairs floating through the
clear phase, where the transmission gates' own VDD-borne charge sets their common mode.
In a development run it took the first two samples to 48.6 and 53.3 dB, and it was
dropped.
