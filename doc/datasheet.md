# Usvar datasheet

Usvar is a fully differential switched-capacitor bandpass biquad on IHP SG13G2, clocked at
1.000 MHz with its pole pair at 36.6 kHz and a Q of 10. Every figure on this page comes
from simulations of the schematic (kit transistors and cap_cmim arrays with the estimated
wire and plate loads of usvar_wires and the networks). None comes from an extracted layout,
because the core is not drawn yet. Unless a line says otherwise, the figures are those of
the sign-off run `signoff run signoff/usvar.toml` made by `.ci/run` on a clean clone on
2026-12-19 (run A below).

## Operating conditions

| Corner | Process | VDD | Temperature | MIM and resistors |
|---|---|---|---|---|
| typical | tt | 1.20 V | 27 C | typical |
| slow_cold | ss | 1.08 V | -40 C | wcs (MIM +10%) |
| fast_hot | ff | 1.32 V | 85 C | bcs (MIM -10%) |

Mismatch samples use the kit's mismatch models with fixed seeds (three samples per corner
for f0, five for the supply spur).

## Specification rows

Worst case over the three corners and the mismatch samples of each row, from run A (the table
that `signoff` writes, copied as it was printed).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Centre frequency fitted from the ring-down, typical corner | at least 36.3438, at most 36.8562 | 36.59 | kHz | typical | 36.59 | 36.59 | met on the schematic |
| Centre frequency fitted from the ring-down, every corner | at least 36.3438, at most 36.8562 | 36.59 | kHz | typical | 36.59 | 36.591 | met on the schematic |
| Centre frequency within 0.7% of 36.6 kHz, fixed-seed mismatch | at least 36.3438, at most 36.8562 | 36.589 | kHz | typical sample 2 | 36.589 | 36.595 | met on the schematic |
| Quality factor within 8% of 10, fitted from the ring-down | at least 9.2, at most 10.8 | 9.9894 |  | fast_hot | 9.9894 | 10.005 | met on the schematic |
| Differential output spur at f0 below a 20 mVpp supply ripple at f0, with mismatch | at least 46 | 48.962 | dB | fast_hot sample 1 | 48.962 | 94.673 | met on the schematic |
| THD at 500 mVpp differential output at f0 | at most -55 | -97.585 | dB | slow_cold | -106.08 | -97.585 | met on the schematic |
| Differential output level at which THD is measured | at least 500 | 539.57 | mVpp | fast_hot | 539.57 | 540.38 | met on the schematic |
| Differential output noise, 30 to 44 kHz, estimated from .noise plus kT/C | at most 120 |  | uVrms |  |  |  | not measured |
| OTA open-loop gain with its switched load in phase 1 | at least 62 | 72.56 | dB | fast_hot | 72.56 | 76.486 | met on the schematic |
| OTA open-loop gain with its switched load in phase 2 | at least 62 | 72.94 | dB | fast_hot | 72.94 | 76.5 | met on the schematic |
| OTA phase margin with its switched load in phase 1 | at least 60 | 100.77 | deg | fast_hot | 100.77 | 105.95 | met on the schematic |
| OTA phase margin with its switched load in phase 2 | at least 60 | 92.716 | deg | fast_hot | 92.716 | 99.533 | met on the schematic |
| Supply power with clocks running, 10 uA reference included | at most 0.6 | 0.43337 | mW | typical | 0.43337 | 0.43337 | met on the schematic |
| Common-mode feedback loop phase margin, in each phase | at least 45 | 125.18 | deg | typical | 125.18 | 132.4 | met on the schematic |
| Output common mode within 20 mV of its reference after power-up | at most 50 | 17.49 | us | fast_hot | 8.49 | 17.49 | met on the schematic |
| z-domain model Q against the transistors' Q at the same corner | at least -3, at most 3 |  | % |  |  |  | not measured |
| Supply spur rejection stretch goal, with mismatch | at least 60 | 48.962 | dB | fast_hot sample 1 | 48.962 | 94.673 | missed on the schematic (stretch) |
| Quality factor within 4% of 10, stretch goal | at least 9.6, at most 10.4 | 9.9894 |  | fast_hot | 9.9894 | 10.005 | met on the schematic (stretch) |

The noise row and the model agreement row have no bench yet, and both stand in
signoff/pending. The stretch row for supply rejection (60 dB) is missed by three of the
five mismatch samples at fast_hot.

## OTA in its integrators

From the ota bench of run A, worst of both OTAs. Each gain is taken at 10 Hz with the
switches held, and the operating point lies within 0.01 mV of the clocked transient.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Open-loop gain, phase 1 / phase 2 (dB) | 75.0 / 75.1 | 76.5 / 76.5 | 72.6 / 72.9 |
| Loop crossing, lowest to highest (MHz) | 11.2 to 15.9 | 13.8 to 19.5 | 10.8 to 15.4 |
| Phase margin, phase 1 / phase 2 (deg) | 102 / 94 | 106 / 100 | 101 / 93 |
| Common-mode loop phase margin (deg) | 125 | 132 | 126 |

The differential supply rejection that the ota bench prints without mismatch (above
120 dB) only shows that the bench is symmetric. A run of the ota bench with mismatch
samples, against the 84 dB that the budget gives each OTA, has not been made yet. The psr
bench below shows what the mismatch leaves at the output.

## Supply rejection against its budget

The budget allows 0.05 mVpp of spur at f0 for 20 mVpp of ripple (52 dB), of which both OTAs
together take 0.033 mVpp. The psr bench of run A, five mismatch samples per corner:

| Corner | Worst spur (mVpp) | Worst rejection (dB) | Best rejection (dB) |
|---|---|---|---|
| typical | 0.013 | 63.7 | 75.1 |
| slow_cold | 0.0013 | 83.6 | 94.7 |
| fast_hot | 0.071 | 49.0 | 64.1 |

Two samples at fast_hot exceed the 0.05 mVpp budget, although all stay within the 46 dB
row. The solver's floor, recorded by `make psr-floor` (typical, two mismatch samples, no
ripple), is 3.4 nVpp at f0.

## Ring-down and carrier

![Ring-down at typical](ringdown.png)

![Carrier spectrum at typical](carrier.png)

Both plots are made by `make plots` from the typical runs of run A.

The ratio synthesis predicts the transistor result closely. With the first capacitor
counts (86 units) and the 75.1 dB gain that the ota bench gives at typical, the charge
equations put the poles at f0 = 36.606 kHz and Q = 9.966, and the ring-down on transistors
gave 36.597 kHz and 9.966. The predistorted arrays now in the networks give 36.590 kHz and
Q = 9.999 at typical, where the equations give 36.600 kHz and 10.000, so the transistors
sit 0.03% low in f0. No z-domain model run stands behind these figures yet, only the
synthesis equations.

## Switches and drivers

Design benches with no row of their own, recorded by `make switch` and `make driver`.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| c-branch transmission gate, largest series resistance (ohm) | 43 | 471 | 19 |
| a-branch transmission gate (ohm) | 87 | 942 | 38 |
| b and d transmission gates (ohm) | 566 | 7,561 | 237 |
| Largest branch switch RC (ns) | 0.89 | 6.7 | 0.49 |
| Early phase leads late falling edge (ns) | 4.9 | 6.6 | 4.0 |
| Smallest gap between one phase's late and the other's early (ns) | 19.3 | 17.3 | 20.3 |
| Late phase 10-90% edge (ns) | 1.35 | 1.84 | 1.04 |

The c branch holds its 1.1 kohm limit at slow_cold with a factor of 2.3 to spare, and
every branch RC stays below 10 ns.

## Power and run time

Power at typical is 0.433 mW (0.6 mW row) with the clocks running and the 10 uA reference
included. The ring-down runs of run A also give 0.380 mW at slow_cold and 0.486 mW at
fast_hot.

One run of each bench at typical in run A, as wall time with eight runs at once on eight
cores (one ngspice thread each), so close to its CPU time:

| Bench | Simulated time | Run time |
|---|---|---|
| ringdown | 262 us | 11.3 min |
| carrier | 394 us | 19.8 min |
| psr (one mismatch sample) | 394 us | 5.8 min |
| ota | 30 us and the AC runs | 2.5 min |
| startup | 60 us at reltol=1e-4 | 8.5 min |

The carrier run is the longest and exceeds the 10-minute aim of the run-time budget,
within the 30-minute limit. The start-up bench begins with every supply at zero, and its
first operating point converges only through ngspice's transient fallback, which the
sign-off run notes.
