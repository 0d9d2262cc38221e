# Supply spur paths on the macro

## What happened

The stretch row's 60 dB is missed on the drawn macro at 11 of its 20 samples, and the
earlier decompositions could not run there, since the macro joins every block's VDD in
one ring. We drew the macro again with each block's VDD strap cut from the ring and
labelled as a pin of its own (usvar/layout/supply_split.py), extracted it against a copy
of the top level with nine supply ports, and checked that its merged netlist holds the
signed-off macro's devices in the same order, so that every mismatch sample is the same
draw. With all nine straps on the rippled supply it gives the signed-off spur within
0.02 uV (typical sample 1, 7.275 against 7.260 uV peak of V1).

Each path was then put on a clean copy of the supply in turn. The phasors below are
peak uV of V1 at f0 from development runs at commit 46fe6ed; a path is the drawn phasor
less the phasor with that path clean, so paths add as vectors. `records/psr_paths.py`
makes the same table at four corners (doc/runs, psr_paths).

| Sample | Drawn | Drivers | OTAs and bias | VCMO | CMFBs | Networks | All clean |
|---|---|---|---|---|---|---|---|
| typical 1 | 7.28 at 164 deg | 1.23 at 45 | 3.19 at 152 | 5.15 at -179 | 0.25 | 0.27 | 0.32 |
| typical 2 | 13.92 at 155 | 4.45 at 169 | 4.76 at 149 | 4.59 at 150 | 0.31 | 0.05 | 0.40 |
| typical 3 | 8.71 at 146 | 1.17 at -66 | 4.56 at -154 | 8.58 at 114 | | 0.02 | 0.20 |
| typical 5 | 10.69 at 167 | 2.54 at 138 | 1.65 at 50 | 9.34 at -175 | 0.01 | 0.02 | 0.36 |
| slow_cold 2 | 17.08 at 164 | 5.06 at 173 | 9.05 at 149 | 3.57 at -164 | | | |
| slow_cold 3 | 15.21 at 147 | 1.00 at 119 | 7.92 at -165 | 13.56 at 118 | | | |

Three paths carry the spur, in about equal parts at typical, and the OTAs' part doubles at
slow_cold. The CMFBs, the networks' own wells and the ring with the bench's remaining
couplings each leave under 0.5 uV. One OTA alone, or the bias alone, on a clean supply
gives 580 to 975 uV, because the bias makes every OTA's PMOS gate lines from its own strap
and the device then sees the whole ripple between source and gate, so the bias and both
OTAs are one path.

## Where each path comes from

Further development runs on copies of the split macro, typical unless named:

| Copy | Sample 1 | Sample 2 |
|---|---|---|
| Only the two early-phase output stages (xe2_p) on a clean supply | 8.01 at 173 | 9.67 at 148 |
| Both drivers on a clean supply | 7.95 at 172 | 9.69 at 148 |
| Each OTA's tail on a clean supply, its gate-source voltage held, slow_cold | 4.54 at -61 | 4.14 at -170 |
| Each OTA's PMOS loads so, slow_cold | 27.37 at 162 | 22.23 at 134 |
| 20 pF from each PMOS bias line to VDD and each NMOS line and VCMREF to VSS | 7.42 at 165 | 13.64 at 155 |
| No mismatch in the OTAs | 7.15 at -41 | 11.54 at 145 |
| No mismatch in the network and CMFB switches | 7.64 at 144 | 6.87 at -165 |
| No mismatch in any capacitor | 6.45 at -142 | 3.66 at 124 |
| No mismatch in the branch capacitors alone | 4.76 at -177 | 2.27 at -121 |
| VCMI from VCMO by a compensated divider (half its ripple) | 10.63 at 124 | not resolved |
| VCMI at VCMO less 0.3 V (all its ripple) | 9.86 at 144 | 8.17 at 110 |
| VCMI at 0.25 V, slow_cold | 10.05 at 146 | 21.22 at 164 |

So the driver path is the high level of the early lines alone: the summing-node switches
take a channel charge that follows the ripple on their gates. The OTA path is mostly each
tail's drain-source ripple, which a tail with only 0.29 V between VDD and the pair's
sources at slow_cold rejects poorly, partly cancelled by the PMOS loads. All three paths are common-
mode disturbances of the outputs and summing nodes, and the capacitors' mismatch (and, less,
the switches') turns them differential: with matched capacitors sample 2 falls to 3.7 uV.
The bias lines track VDD already, and no choice of VCMI helps every sample, since the VCMO
path is not the summing nodes' difference from VCMI alone.

## What a fix needs

Each path needs a change to a drawn cell, and none was made here:

- the early output stages from a rail that does not carry the ripple (a regulated or
  filtered rail for the two xe2_p, about 0.3 pC a clock edge), which a plain RC cannot give
  without a drop of tens of mV or a slow start-up;
- an OTA tail that rejects its supply at slow_cold (a longer tail at the same current and
  Vdsat, four times its area, since a cascode does not fit in 0.29 V);
- VCMO taken inside the macro through a filter with a start-up path, since a plain RC of
  the needed 40 us would hold the start-up row past its 50 us.

Taking one path out of the worst sample (slow_cold 2, 17.1 uV) leaves 8.7 uV (the OTAs), 12.1
uV (the drivers) or 14.2 uV (VCMO) against the row's 10 uV, and sample 3 keeps 13.6 uV of
VCMO path, so the stretch row needs two of the three.
