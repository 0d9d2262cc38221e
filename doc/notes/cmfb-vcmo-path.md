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
