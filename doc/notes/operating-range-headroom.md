# Output stack short of headroom at 85 C and 1.08 V

The first two sections below describe the first OTA (sinks 24u/4u, cascodes 40u/1u, loads
48u/2u at 21 uA). The last section is the third attempt, the resized single stage.

## What happened

`make operating-range` runs the oppoint bench (OTA schematic, both OTAs held in phase 2)
at every process corner at 1.08 and 1.32 V and at -40 and 85 C. At 1.32 V, and at 1.08 V
when cold, every device of both OTAs keeps at least 50 mV above Vdsat at rest and stays
saturated at the peaks. At 1.08 V and 85 C it fails at every process corner:

| Device (least margin, mV) | tt | ss | ff |
|---|---|---|---|
| OTA2 NMOS cascode, low V2 peak (180 mV a side) | -112 | -118 | -105 |
| OTA2 PMOS cascode, high V2 peak | -61 | -64 | -57 |
| OTA1 NMOS cascode, low V1 peak (125 mV a side) | -50 | -53 | -44 |
| OTA1 PMOS cascode, high V1 peak | -9 | -12 | -4 |
| Booster tail (xboostpt), at rest | 46 | 1 | 94 |

These figures are from the schematic, and every held point that they are read at has been
checked against the clocked transient (note "Held points of the oppoint bench"). In the
record on the present core the twelve points lie within 0.10 mV of where their DC paths
should put them, worst at 1.08 V and 85 C, and the summing nodes within 8.9 mV of VCMI, so
the table is read at the operating point that the circuit has. The same target records
the THD of V1 and V2 from the carrier bench on the extracted core, which at 85 C reads
(bound, then fitted, in dB):

| Combination | V1 | V2 |
|---|---|---|
| tt, 1.08 V | -79.4, -87.8 | -79.8, -81.2 |
| ss, 1.08 V | -71.5, -76.4 | -82.8, -87.1 |
| ff, 1.08 V | -84.2, -91.6 | -80.2, -81.4 |
| tt, 1.32 V | -80.5, -83.1 | -87.5, -88.7 |
| ss, 1.32 V | -73.5, -76.4 | -80.7, -81.8 |
| ff, 1.32 V | -86.9, -95.4 | -94.5, -98.0 |

These are from the record on the present core (doc/runs/operating_range.txt). Every
figure holds the -55 dB row. V2 gains 8 to 14 dB at tt and ff once its cascodes are
saturated at 1.32 V. V1 at ss does not, and it reads -76 dB at both supplies although every
device holds at 1.32 V (the least margin is 13 mV, on OTA2's NMOS cascode at its low peak).
That part of the distortion at ss and 85 C has another cause. Most of it is the solver's:
the carrier at ss, 1.08 V, 85 C with its time step held to 5 ns reads -91.6 dB against
-71.5 dB at the bench's own step (note "Booster cut-off and settling at full scale"), which
leaves the long steps in the quiet end of each phase as the main source. A decomposition
with the step held at every combination has not been run. It is not the OTA's gain at rest: the ota bench at ss and 85 C (two runs, not recorded) gives
79.9 and 80.1 dB at 1.08 V and 82.8 and 83.1 dB at 1.32 V in the two phases, with 94 to
103 deg of phase margin and 66 to 68 deg on the boosters.

## Cause

The saturation voltages that the kit's model gives rise steeply with temperature, and they
hardly fall with current. At tt and 1.08 V, OTA2's four stacked devices need:

| Device | Vdsat at -40 C (mV) | Vdsat at 85 C (mV) |
|---|---|---|
| Folding sink (xsinkpa) | 159 | 233 |
| NMOS cascode | 96 | 143 |
| PMOS cascode | 122 | 168 |
| PMOS load | 137 | 185 |

The output common mode is VDD/2, so each half of the stack gets 540 mV at 1.08 V. The NMOS
half needs the sink's Vdsat plus its 50 mV, the cascode's Vdsat and the peak, which is
233 + 50 + 143 + 180 = 606 mV at 85 C. The bias can only move the split inside each half
(VCN sets the fold nodes, VCP the load drains), and both halves are short, so no bias can
hold the criterion there. We worked out the best case from the sweep itself, with the sinks
and loads at exactly 50 mV and the output common mode at VDD/2:

| Combination | OTA1 NMOS half (mV) | OTA1 PMOS half (mV) | OTA2 NMOS half (mV) | OTA2 PMOS half (mV) |
|---|---|---|---|---|
| tt, 1.08 V, 85 C | -10 | +11 | -65 | -44 |
| ss, 1.08 V, 85 C | -11 | +10 | -66 | -45 |
| ff, 1.08 V, 85 C | -9 | +13 | -64 | -42 |

A lower current does not buy it back. A trial copy of the bias with the VBP reference diode
twice as wide halves every OTA current. One oppoint run of it at ss, 1.08 V, 85 C (not
recorded) lowered the sink's Vdsat from 234 to 217 mV, the NMOS cascode's from 142 to
139 mV, the load's from 187 to 176 mV and the PMOS cascode's from 169 to 161 mV. The
devices sit near their weak-inversion floor, where a wider device gains no more than a
lower current does.

The booster tail's drain sits at VCN plus the booster pair's source-gate drop, which its
n-well on VDD makes large. With VCN lowered to hold the sinks at exactly 50 mV, the tail
would still keep only 33 mV at ss, 1.08 V, 85 C.

## Fix

The bias is not changed, since no bias can hold the criterion at 1.08 V and 85 C. The
output stack has to lose devices, which is a change to the OTA. We propose
a two-stage OTA: the folded cascode as it is, driving a common-source PMOS output stage per
side with an NMOS current source, the CMFB acting on that current source, and Miller
compensation across the second stage. The folded cascode's own outputs then move only by
the output swing over the second stage's gain, so its cascodes keep their rest margins, and
the outputs swing to within one Vdsat plus 50 mV of each rail. At 85 C that is about
0.28 to 0.84 V at 1.08 V, or 280 mV a side about VDD/2, against the 180 mV that V2 needs.
A second stage of 20 uA a side in each OTA adds about 0.1 mW, which puts the power near
0.52 mW against the 0.6 mW row. The booster tail needs a smaller source-gate drop of the
booster pair in the same change, which trades against the pair's own drain margin (note
"OTA devices at the edge of saturation", section Fix).

The two-stage proposal above was worked through afterwards and does not close: at 20 uA a
side its closed-loop time constant is near 90 ns against the 40 ns of the settling budget,
it needs about 9 pF of Miller capacitance a side to hold the noise, and its first stage's
PMOS half loses the headroom that it was meant to gain. The folding sinks (24u/4u at 36 uA)
are in strong inversion, so the stack itself has room. The third attempt is therefore the
single-stage stack resized for 1.08 V and 85 C (wider and shorter sinks near 160 mV of
Vdsat, wider cascodes and loads, a cascode branch near 14 uA), which is the next work on
the OTA and its layout.

## Third attempt: the resized single stage

The OTA stays a folded cascode and its stack is resized for 1.08 V and 85 C. The sinks are
64u/2u (152 mV of Vdsat at ss and 85 C against 233 mV), the NMOS cascodes 80u/1u and the
PMOS cascodes 80u/0.5u, both near their weak-inversion floor of about 130 mV there, and the
loads 64u/2u at half the old VBP density (161 mV). The cascode branch carries 13.3 uA, so
each sink carries 31 uA. VCN sits 40 to 64 mV above the sinks' Vdsat and VCP leaves the
loads 49 to 65 mV over the twelve combinations (note "First runs of the resized OTA"). V2 stays at 1.4 times V1, because
the resized stack holds it and a smaller V2 would cost noise.

At ss, 1.08 V, 85 C every device of both OTAs is saturated at both swing peaks, with 6 mV
to spare on OTA2's NMOS and PMOS cascodes at the V2 peaks (180 mV a side), and each OTA's
gain at its own peaks is 78.2 dB against 80.6 dB at rest (ota bench, extracted OTA). V1's
THD there reads -110 dB with the carrier's step held to 10 ns (note "V1's distortion at ss and
85 C"). `make operating-range` on the redrawn core gives the twelve combinations (doc/runs,
operating_range). The criterion of 50 mV at rest is missed at -40 C at tt and ff, where the
sinks keep 40 to 48 mV (still saturated). VCN follows the sinks' Vdsat to within 40 to
64 mV over process and temperature, while the V2 peaks at 85 C leave it no more than about
68 mV at ss. A reference that tracks the sinks' Vdsat over process better than the
self-cascoded pair does would close the criterion. It stays open in signoff/pending with
this figure.
