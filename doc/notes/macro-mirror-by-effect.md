# The macro's mirror and reference records by effect

The first mirror record on the macro held every coupling of a differential net within 1% of
its mirror image, as the cells' record does. On the macro's flat extraction it missed 78
rows, nearly all of them a few aF on couplings that move V1 by far less than a microvolt,
while it could not say which of them mattered. `make macro-mirror` now runs
`python3 -m usvar.layout.mirror`, which keeps the 1% bound on each pair's total and weighs
every other coupling by what it does at V1.

## How a coupling is weighed

Each coupling of a differential net is taken against its mirror image, the same coupling
with each net of a pair exchanged for its partner, and the difference is an error on the
victim pair. Where the aggressor is itself a pair (OUTP/OUTN coupling into an OTA's load
nodes), both of its nets carry the same common mode, so its two couplings are summed with
their signs before they are weighed. VSS carries nothing and is left to the totals.

The aggressors are the nets that carry the supply's ripple, taken at 20 mVpp (VDD, IBIAS,
the bias lines and the bias cell's inner nets, CMC1 and CMC2, VCMO, VCMI, VCMREF, the OTAs'
tails and the common mode of every pair), and the clock lines, taken as full-swing edges of
1.2 V (the six phase lines, PH1, PH2 and the drivers' inner nets). The ripple errors of one
victim add in magnitude, since each aggressor's phase is its own. The phase lines' edges at
the change into phase 2 are summed with their signs (P1LB, P2E, P2L and PH2 rise, the rest
fall), and a driver's inner net counts in full.

| Victim | Pairs | Ripple at V1, 1 fF at 20 mVpp | Step at V1, 1 fF at 1.2 V | Where the transfer comes from |
|---|---|---|---|---|
| summing1 | X1, the b, d and a top plates, every OTA1 pair, BOOST1 | 5.81 uVpp, \|z - 1\| / C_b | 35.1 uV, 1 / C1 | charge equations, C1 34.1957 pF and b 0.79029 pF from the ratio file |
| summing2 | X2, the c top plates, every OTA2 pair, BOOST2 | 4.17 uVpp, C_a / (C_b C2) | 5.79 uV, a / C2 | the same, through branch a (5.63739 pF) |
| input | INP/INN, the b bottom plates | 4.6 nVpp, omega x 1 kohm, gain 1 | the step on the net's own capacitance after 1 kohm times it | the bench's 1 kohm source |
| output1 | OUTP/OUTN, CMFB1's sets, the d and c bottom plates | omega x Z, gain 1 | the step after 471 ns of the loop's 25 ns | Z = 1/(2 pi f_c C) on the net's own capacitance, f_c = 6.3 MHz |
| output2 | LPP/LPN, CMFB2's sets, the a bottom plates | omega x Z, gain a/b = 7.13 | the same, gain a | the same |

The summing-node transfers come from the loop's charge equations (Usvar architecture,
opening section). A charge that follows an aggressor onto a virtual ground enters once a period as
the aggressor's difference from the period before, |z - 1| = 0.2295 at f0, and reaches V1
as bVin does, with unit gain at f0. A step-by-step run of the equations (a test of the
record) gives the same figures within 1%. The plan's 4.7 uVpp a fF came from a psr run with
an estimated 32 fF strap on one summing node, which lies between the two. The crossing
6.3 MHz is the least main-loop crossing of either OTA in either held phase (the ota bench at
typical, ugf_ota2_phase1_mhz), and the net's own extracted capacitance is less than what the
OTA drives, so Z is high. A charge inside an OTA reaches the output through the OTA, which
the loop answers at its input through gm and the summing node's gain of 13.7 or 12.4. With a
gm of at least 2 pi f_c C, that is about a tenth of what the summing-node transfer gives, so
the record counts those nets as their summing node. The bounds are 2 uVpp a victim from the
ripple, a tenth of the stretch row's spur, and 10 uV of step a victim from the clock lines.

## Results on the first drawing and after the mend

`make macro-mirror` on the extraction of the first drawing (commit 4962379) failed on two
victims.

| Check | Worst | Bound | Cause |
|---|---|---|---|
| Pair totals | INP/INN 133.17 against 142.65 fF, -7.12% | 1% | the INN riser's 17 fF more to VSS |
| Ripple at V1 | LP 3.45 uVpp | 2 uVpp | INP/INN to LPP/LPN, 7.86 fF of imbalance (2.34 uVpp), CMC2 to LPP 5.87 against LPN 8.44 fF (0.77 uVpp) |
| Ripple at V1, next | BOOST1 0.66 uVpp, OUT 0.16 uVpp, X1 0.14 uVpp | 2 uVpp | CMC1 to the booster joins, 96 aF |
| Clock step at V1 | X1 0.007 uV | 10 uV | P2E, 1.7 aF more on X1P |

The macro's routes were then mended (note "Macro shields drawn from the routes"): each CMC
on the midline between its output pair, the input pair between full-width VSS guard lines
in place of a fill stripe beside INN alone, and both output risers over the whole OTA. On
that drawing (commit c949fb4, doc/runs, macro_wiring_balance) every check is met: IN 0.12%
and OUT 0.84% in total, LP 0.695 uVpp (VDD and VBP2 against LPP and LPN, 845 and 690 aF),
X1 0.007 uV of clock step.

## The references

`make macro-references` runs `python3 -m usvar.layout.macro_references` on the same
extraction. Each reference takes VDD times the couplings of the lines that rise at the
change into phase 2 less those that fall, and the change back takes it off again. The kick
lands on the reference's decoupling and decays until the clearing branches sample it at the
end of the phase, 471 ns later. The record holds the charge to 6 fC a phase change (5 fF of
net late-line imbalance at 1.2 V) and the residue to 30 uV, so that a reference routed
beside a late line fails (a test adds 2 fF of P2L beside VCMO and misses at 6.06 fC). The
differential share is the residue times 0.187%, three sigma of branch b's ratio to C1
between the halves.

| Reference | Decoupling the record assumes | Charge | Left at sampling | Differential |
|---|---|---|---|---|
| VCMO | 10 kohm with 20 pF to VSS at the pin | 3.71 fC | 17.61 uV | 0.033 uV |
| VCMI | 500 ohm with 20 pF to VSS at the pin | 0.34 fC | 0.000 uV | 0.000 uV |
| VCMREF | no pin, the CMFB reference diode (3.3 uA, at most 30 kohm) on its own 0.148 pF of wiring | -0.001 fC | 0.000 uV | 0.000 uV |

The late lines cannot match between the phases, since the switches that touch VCMO belong
to one phase by the topology, so VCMO keeps most of its 3.71 fC.
