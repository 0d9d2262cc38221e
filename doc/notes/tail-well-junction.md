# Junction of the tail's well to the substrate

The input pair sits in an n-well of its own, tied to the pair's common source (TAIL), so
that the pair has no body effect. That well makes a junction with the substrate, which is
VSS, and Magic's extraction of the kit gives no device for it. Every simulation of the
extracted core therefore misses a capacitance from TAIL to VSS. This note estimates it and
what it does.

## Size

The drawn well is 22.0 by 31.2 um, 686.4 um2 with 106.4 um of edge (from the GDS of `make
layout`). The kit has no model of a plain n-well against the substrate. The nearest data is
the outer junction of its isolbox model (ddnwpsub in the kit's diodes.lib, an n-well with
buried layer against the substrate):

| Part | Zero bias | Grading | Built-in |
|---|---|---|---|
| Area | 0.0701 fF/um2 | 0.387 | 0.336 V |
| Edge | 0.471 fF/um | 0.284 | 0.637 V |

At zero bias the well has 48.1 fF of area and 50.1 fF of edge, 98 fF in all. At typical
TAIL sits at 0.70 V (VDD less the tail's 0.50 V in the operating-point record), which
takes the area part to 31.1 fF and the edge part to 40.6 fF, about 72 fF. We took 72 fF as
the estimate and 98 fF as its bound.

## What it does

For a differential signal TAIL is a virtual ground, so the well adds nothing to the
differential path. It matters for common-mode signals and for anything that reaches TAIL
from VSS.

The tail pole is the pair's two transconductances (about 2.2 mS) over the capacitance of
TAIL to fixed nets. Without the well that is the 72.7 fF of extracted wiring, about 37 fF
of the tail's drain junction and about 48 fF of the pair's drain junctions (the kit's PMOS
junction data on the extracted areas), roughly 160 fF, which puts the pole near 2.2 GHz.
The well takes it to about 1.5 GHz, still a hundred times above the OTA's crossing near
15 MHz.

The common-mode transconductance of the pair is set by the tail's output conductance
(about 5 uS for 96 uA at 2 um) in parallel with the node's capacitance. The well's
admittance is 17 nS at 36.6 kHz and 0.45 uS at the 1 MHz clock, so at f0 it adds a few ppm
and at the clock under 0.5% to the common-mode gain. A VSS ripple reaches TAIL through the
72 fF as a common-mode current, split evenly between the two halves, and only the pair's
mismatch turns it differential. A VDD ripple does not pass through this junction at all.

## Check by simulation

`make tail-well` runs the ota bench at typical on a copy of the merged extraction with
72 fF from TAIL to VSS added (doc/runs/tail_well.txt), against the same bench on the
extraction alone (`signoff sim signoff/usvar.toml ota --corner typical --samples 0`):

| Figure | Extraction | With the well |
|---|---|---|
| Gain, phase 1 and 2 (dB) | 82.757, 82.919 | 82.757, 82.919 |
| Phase margin, phase 1 and 2 (deg) | 101.53, 94.603 | 101.53, 94.603 |
| CMFB loop phase margin (deg) | 146.78 | 146.62 |
| Booster loop phase margin (deg) | 66.431 | 66.445 |
| Booster gain margin (dB) | 26.308 | 26.297 |
| psr_ota1, psr_ota2 (dB) | 143.79, 143.79 | 143.79, 143.79 |

The only figure that moves is the CMFB loop's margin, by 0.16 deg. The psr figures come
from a run without mismatch, so they cannot show a common-mode path, and the bench was not
run with the well at slow_cold, fast_hot or with mismatch samples. The estimate says none of
these would move a row, and the well stays out of the extracted netlist that the rows run.
