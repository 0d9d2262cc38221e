# CMFB refresh and the VCMO path of the supply spur

## The refresh

Each OTA's CMFB is a pair of sense caps from the outputs to the control node CMC and two
refresh sets, one per phase. In phase 1, set A stores VCMREF on its top plate and VCMO on
its bottom plate while set B sits between CMC and the outputs, and in phase 2 they swap.
Each phase, the set that is switched in shares its charge with the sense caps at CMC, and
the common-mode loop holds CMC where the sinks balance. The output common mode therefore
moves each phase by

    y[k] = (1 - alpha) y[k-1] + alpha v[k-1],    alpha = Cr / (Cr + Cs)

where v[k-1] is the VCMO that the set sampled in the phase before. Set A samples VCMO in
phase 1, where branches a and d of network 1 clear to it, and is switched in for phase 2,
where they sample their outputs. Set B samples VCMO in phase 2 with branch c of network 2
and is switched in for phase 1, where c samples V1. The sampling instants were already
aligned in the first cut. What was missing was the step.

| Device | First cut | Now | Reason |
|---|---|---|---|
| Sense caps (xsensep, xsensen) | 1.00 pF | 0.25 pF | hold CMC between phases only |
| Refresh caps (xref*) | 0.125 pF | 0.50 pF | alpha = 2/3 |
| Top-plate switches (xs*tr, xs*tc) | NMOS 1u/0.13u | NMOS 2u/0.13u | in series with the set in the common-mode loop |
| Bottom-plate gates (xs*br, xs*bc) | 1u and 2u | 2u and 4u | same, at VCMO where both halves are weak at slow_cold |

The MIM total is the same 2.5 pF per CMFB, and each output is loaded by 0.75 pF in place of
1.125 pF. The device count and order are unchanged, so every mismatch draw of the other
blocks stays where it was and the samples before and after are the same draws.

## Why the step matters

A branch that clears to VCMO in one phase and samples an output in the next moves a common
mode charge of its capacitance times the output common mode at its sampling instant less
the VCMO of the clear half a period before. The mismatch between its P and N halves turns
that into a differential charge, which is integrated. From the recursion above, the error
at those instants is

    e / v = (1 - alpha) (1 - z^-1) / (1 - (1 - alpha) z^-1),    z = exp(j 2 pi f0 / 2 MHz)

which is 66% at f0 for the first cut's alpha of 1/9 and 5.7% for alpha = 2/3. A development run of the
psr bench at typical with no mismatch, with the common modes of V1 and V2 written out and
sampled at the ends of the phases against VCMO half a period before, gives:

| Error at the sampling instant, share of the 4.49 mV VCMO ripple | First cut | Now |
|---|---|---|
| Branch d, V1 common mode at the end of phase 2 | 73.9% | 7.5% |
| Branch a, V2 common mode at the end of phase 2 | 73.9% | 7.6% |
| Branch c, V1 common mode at the end of phase 1 | 69.1% | 5.6% |

The rest of the first cut's error came from the networks' own common-mode kicks, which the
faster refresh also takes out.

## Spur at typical

The same five mismatch samples (the stretch row's, typical) before and after, with the
OTA extracted and the rest schematic. The CMFB is the schematic in the first two columns
(doc/runs/psr_phasors_old_cmfb.txt and psr_phasors_new_cmfb.txt) and the extraction of the
redrawn cell in the last (psr_phasors_extracted.txt). Phasors are peak uV of V1 at f0.

| Sample | First cut, schematic | Now, schematic | Now, extracted |
|---|---|---|---|
| 1 | 59.1 dB, 11.1 uV at 62 deg | 66.1 dB, 5.0 uV at 108 deg | 65.6 dB, 5.2 uV at 112 deg |
| 2 | 64.0 dB, 6.3 uV at 97 deg | 68.4 dB, 3.8 uV at 86 deg | 70.3 dB, 3.1 uV at 88 deg |
| 3 | 68.2 dB, 3.9 uV at -102 deg | 70.7 dB, 2.9 uV at -78 deg | 67.4 dB, 4.3 uV at -78 deg |
| 4 | 58.3 dB, 12.2 uV at -113 deg | 59.6 dB, 10.5 uV at -113 deg | 59.2 dB, 10.9 uV at -113 deg |
| 5 | 74.1 dB, 2.0 uV at 163 deg | 68.3 dB, 3.9 uV at -175 deg | 69.4 dB, 3.4 uV at 180 deg |

Four samples clear 60 dB. Sample 4 keeps its phase and most of its size (section below).
On the extracted CMFB the other two corners of the stretch row give 57.4, 64.2, 58.8, 59.0
and 54.7 dB at slow_cold and 66.6, 69.7, 64.8, 61.1 and 65.7 dB at fast_hot
(doc/runs/psr_corners_extracted.txt), so 10 of the 15 samples clear 60 dB and the worst is
54.7 dB, against 8 of 15 and 50.8 dB in the last sign-off run on the first cut.

## What is left of the VCMO path

The decomposition targets give the VCMO path as the psr spur less that of the same draws
with VCMO divided from a clean supply. It did not fall as the common-mode error did:

| VCMO path, typical | Sample 1 | Sample 2 |
|---|---|---|
| First cut, schematic CMFB | 7.1 uV at 98 deg | 2.1 uV at 75 deg |
| Now, schematic CMFB | 7.4 uV at 165 deg | 1.2 uV at -4 deg |
| Now, extracted CMFB | 7.4 uV at 165 deg | 1.2 uV at -3 deg |

Two more variants split the path (make psr-clean-vcmo-cmfb and psr-clean-vcmo-networks,
extracted CMFB). In the first the CMFBs take VCMO from a clean divider and everything else
ripples, in the second only the CMFBs' VCMO ripples. Against the clean-VCMO run, their sum
is what the biquad does when the output common modes follow VCMO and no branch has a
clearing error, and the rest of the path is the clearing error itself.

| Part of the VCMO path, extracted CMFB | Sample 1 | Sample 2 |
|---|---|---|
| Networks ripple, CMFBs clean (full clearing error) | 6.9 uV | 4.0 uV |
| CMFBs ripple, networks clean | 15.1 uV | 3.1 uV |
| Output common modes following, no clearing error | 8.3 uV | 1.6 uV |
| Clearing error left by the refresh | 1.8 uV | 0.4 uV |

The clearing error is now within the 2 uV that the stretch row needs from this path. The
larger part comes from the other plate. Each branch's top plate is reset to VCMI and
shared into a summing node whose common mode follows the output common mode through the
integrating caps, while VCMI is ground-referenced. A branch therefore moves a common-mode
charge of about C (Vx - VCMI) - C (Vout - VCMO), where the summing-node common mode Vx
follows Vout with a factor k below one (0.6 to 0.8 at f0 by an estimate from the
integrating caps against the top plates that reset each period). A CMFB can only choose how Vout follows VCMO: with Vout held still the
charge is C times the ripple at the bottom plate, and with Vout following it is k C times
the ripple at the top plate. That is why the path kept its size and turned by 67 deg.

Samples 3 and 4 were decomposed with the decks of psr-clean-vcmo and psr-clean-drivers run
with four samples (doc/runs/psr_paths_four_samples.txt). Sample 4, the one under 60 dB, has a VCMO path of
11.2 uV against 2.2 uV from the drivers and 6.1 uV left for the OTAs and the rest, so it
is the VCMO path that holds it under the row. It was not split further, but with the
clearing error at 6 to 8% most of it should be the summing-node part. Sample 3 has 3.6 uV.

Cutting it needs the summing nodes' reference to carry the ripple that they follow, or a
common-mode level for the CMFBs and the clearing branches that carries none. Either is a
change to the networks or to the references, not to the CMFB.

## Start-up and the railed starts

The larger step also brings the output common modes in faster. On the extracted core at
four corners, start-up settles in 6.0 to 8.0 us against 13.0 to 19.5 us before, and from
either rail's latched state the output common modes are back within 20 mV in 3.0 to 5.0 us
against 16.0 to 26.0 us (doc/runs/overload_latched.txt).

The latched record still misses 8.7 us, now on the summing nodes: 15.0 to 17.0 us from the
bottom rail and 9.5 to 18.0 us from the top. When the outputs come back within a few
clock periods, the floating summing nodes are carried with them through the integrating
caps and overshoot VCMI by about 120 mV, and the branches' top-plate resets take that out
at about 15% a period (tau near 6.5 us at typical). The old, slower CMFB took the outputs
and summing nodes out together in 22.5 to 26.0 us from the bottom rail. The burst of the
overload row does not rail the common modes, and that row keeps its 5.523 us at the three
corners of the lock.

## Layout

The cell keeps the first cut's floor plan with every row made for the new sizes: the
0.5 pF refresh caps in two columns a side (set B beside the axis, set A outside), the
switches under their column, and the 0.25 pF sense caps above with their bottom plates
brought down between the columns. The cell is 85.7 by 64.2 um (5499 um^2) against 57.0 by
65.4 um (3731 um^2). The refresh caps' top-plate tabs had to be extended (note "Refresh
caps' top plates open in the redrawn CMFB").
