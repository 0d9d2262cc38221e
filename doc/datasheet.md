# Usvar datasheet

Usvar is a fully differential switched-capacitor bandpass biquad on IHP SG13G2, clocked at
1.000 MHz with its pole pair at 36.6 kHz and a Q of 10. It is the carrier-select stage of a
resonant sensor chip and runs from one supply of 1.08 to 1.32 V over -40 to 85 C, untrimmed.

Unless a line says otherwise, every figure on this page comes from the sign-off run that
`.ci/run` made from a clean clone of commit dcc3cbc on 2026-12-19 (run S). In that run the
OTA and the CMFB are their extracted layouts (Magic, capacitance only, each device's fingers
merged by `make extracted`), and the bias, the networks, the drivers and the wire estimates
are schematics. signoff words such rows "on the schematic" because part of the biquad is
still a schematic. Figures from other runs name them. The z-domain model is not built yet,
so no figure here comes from the model.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | Differential input, common mode at VCMO |
| OUTP, OUTN | out | Bandpass output V1, valid at the end of phase 2 and held through phase 1 |
| LPP, LPN | out | Lowpass state V2, 1.4 times V1 at f0 |
| PH1, PH2 | in | Non-overlapping clocks at 1.000 MHz, full swing, from the sensor chip |
| IBIAS | in | 10 uA reference current, pushed into the pin |
| VCMI | in | Summing-node common mode, 0.30 V |
| VCMO | in | Output common-mode reference, VDD/2 |
| VDD, VSS | supply | 1.08 to 1.32 V |

Usvar has no logic of its own. The clocks come from the sensor chip, and the IP takes no
configuration.

## Operating conditions

| Corner | Process | VDD | Temperature | MIM and resistors |
|---|---|---|---|---|
| typical | tt | 1.20 V | 27 C | typical |
| slow_cold | ss | 1.08 V | -40 C | wcs (MIM +10%) |
| fast_hot | ff | 1.32 V | 85 C | bcs (MIM -10%) |

Mismatch samples use the kit's mismatch models with fixed seeds (three samples a corner for
f0, five for the supply spur).

## Specification rows

Worst case over the three corners and the mismatch samples of each row, as signoff printed
it in run S.

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| f0, typical | 36.3438 to 36.8562 kHz | 36.595 kHz | typical | | met |
| f0, every corner | 36.3438 to 36.8562 kHz | 36.595 kHz | typical | 36.595 to 36.596 | met |
| f0, every corner with mismatch | 36.3438 to 36.8562 kHz | 36.592 kHz | typical sample 3 | 36.592 to 36.593 | met |
| Q | 9.2 to 10.8 | 9.996 | slow_cold | 9.996 to 9.999 | met |
| Supply spur, 20 mVpp ripple at f0, with mismatch | at least 46 dB | 56.6 dB | fast_hot sample 4 | 56.6 to 75.3 | met |
| THD at f0 | at most -55 dB | -92.6 dB | slow_cold | -97.8 to -92.6 | met |
| Output level of the THD run | at least 500 mVpp | 540.0 mVpp | slow_cold | | met |
| Output noise, 30 to 44 kHz (estimate) | at most 120 uVrms | 109.4 uVrms | typical, 85 C | 99.7 to 109.4 | met |
| OTA gain, phase 1 | at least 62 dB | 80.8 dB | fast_hot | 80.8 to 82.8 | met |
| OTA gain, phase 2 | at least 62 dB | 81.8 dB | fast_hot | 81.8 to 82.9 | met |
| OTA phase margin, phase 1 | at least 60 deg | 101.0 deg | fast_hot | 101.0 to 105.7 | met |
| OTA phase margin, phase 2 | at least 60 deg | 93.3 deg | fast_hot | 93.3 to 99.6 | met |
| Power at typical | at most 0.6 mW | 0.423 mW | typical | | met |
| CMFB loop phase margin | at least 45 deg | 146.8 deg | typical | 146.8 to 152.1 | met |
| Weakest booster loop phase margin | at least 45 deg | 64.4 deg | fast_hot | 64.4 to 67.0 | met |
| Start-up of the output common modes | at most 50 us | 19.5 us | fast_hot | 5.5 to 19.5 | met |
| Model Q against the transistors | within 3% | no model yet | | | pending |
| Stretch: supply rejection | at least 60 dB | 56.6 dB | fast_hot sample 4 | 56.6 to 75.3 | missed (stretch) |
| Stretch: Q within 4% | 9.6 to 10.4 | 9.996 | slow_cold | | met (stretch) |

The drawn core is judged alone in configuration usvar_core (run S): zero DRC errors in the
kit's deck for both cells, an LVS match for both, and core_pm (the drawn OTA with its CMFB
as a held integrator with its phase 2 load) at 88.9 deg at fast_hot, 90.6 deg at typical
and 99.9 deg at slow_cold against 60 deg. The planted layout fault (one input-pair gate
swapped in the common-centroid wiring) is caught by LVS. The two planted circuit faults are
not built yet and stand in signoff/pending with the model.

## z-domain model

The model (usvar.model) writes the charge at each summing node for one clock period, with
each OTA's summing node at -Vout/A of that OTA in that phase. Integrator 2 updates in
phase 1 from V1 as OTA1 holds it, and integrator 1 updates in phase 2 from V2 as OTA2 holds
it. Each update settles from the held output, and the part it leaves unsettled at 450 ns is
the step response of a cascade of three lags: the updating OTA's closed-loop time constant,
the slowest branch's switch RC, and the holding OTA's time constant. The state (V1, V2)
after each update then follows a 2-by-2 recursion, whose eigenvalues give f0 and Q and
whose response to the input gives the transfer function. The noise is the noise bench's
own estimate (kT/C of every branch and the OTAs' folded .noise through the loop's charge
equations), and an error held at either summing node reaches V1 through the same loop.

The model bench (command bench model) takes every parameter at its corner from the
transistors through the sign-off's header and netlist: each capacitor from the network
blocks of the simulated netlist with its cap_cmim value at the corner, each OTA's gain and
loop crossing in each held phase from the ota deck (with `differential_only`, which skips
the loops that the model does not use), the series resistance of each branch from the
switch deck, and .noise of each OTA. It writes them to a parameter file, reads that file
back, and compares the model's Q with a ring-down of the whole biquad at the same corner
(the ring-down bench's deck, 70 us). From `make model` (extracted OTA and CMFB, rest
schematic, no mismatch):

| Corner | Model f0 (kHz) | Model Q | Transistors f0 (kHz) | Transistors Q | Q error (%) | Settling left, integrator 1 / 2 |
|---|---|---|---|---|---|---|
| typical | 36.600 | 10.000 | 36.596 | 9.9994 | 0.007 | 8e-15 / 8e-13 |
| slow_cold | 36.600 | 9.9992 | 36.596 | 9.9971 | 0.021 | 9e-18 / 1e-15 |
| fast_hot | 36.600 | 9.9993 | 36.596 | 9.9978 | 0.016 | 4e-14 / 3e-12 |

The locked model_q row allows 3%. The transistors lie 0.01% below the model in f0 at every
corner, which is not analysed further, and the settling that the model leaves is far below
the 1e-4 of the budget. With the damping
array one unit short (`make fault-damping-short`, typical) the model gives Q = 19.912 and
f0 = 36.705 kHz, and the transistors 19.912 and 36.701 kHz.

An error held at a summing node through both phases leaves the charge of each branch that
meets the node in one phase only, so it reaches V1 at f0 with a gain of 9.15 from
integrator 1 (branches d, a and b) and 10.06 from integrator 2 (branch c). The spur budget
was worked with 13.7 and 12.4, so it holds margin on both OTAs.

### Frequency response

![Frequency response](frequency_response.png)

`make model-sweeps` draws the model's response from 20 to 60 kHz at each corner, from the
parameter files of `make model` (doc/runs, model_response), with V1 read as the next stage
reads it in phase 1, one clock after the input sample. The points are the carrier bench at
six other frequencies (`make carrier-frequencies`, extracted OTA and CMFB, typical, 540 mVpp
in, no first-period kick). They lie within 0.006 dB and 0.2 deg of the model at typical.
The three corners lie within 0.002 dB of each other, since one set of ratios serves every
corner and the OTA gain is above 80 dB at each.

### Ratio Monte Carlo

![Monte Carlo of f0 and Q](monte_carlo.png)

`make model-sweeps` draws every cap_cmim unit of both sides with the kit's mismatch (a
relative sigma of 1% over the square root of its area in um2) for 1,000 samples with seed
1, at each corner (doc/runs, model_monte_carlo). At typical the spread is 3.25 Hz (sigma)
in f0 and 0.0035 in Q, with every sample inside the f0 and q rows. The corners give the
same spread, since the kit's mismatch does not depend on the corner.

| Corner | f0 mean (kHz) | f0 sigma (Hz) | f0 range (kHz) | Q mean | Q sigma | Inside f0 and q rows |
|---|---|---|---|---|---|---|
| typical | 36.5999 | 3.25 | 36.5882 to 36.6108 | 10.0001 | 0.0035 | 1000 of 1000 |
| slow_cold | 36.5996 | 3.25 | 36.5879 to 36.6105 | 9.9991 | 0.0035 | 1000 of 1000 |
| fast_hot | 36.5996 | 3.25 | 36.5879 to 36.6105 | 9.9992 | 0.0035 | 1000 of 1000 |

The transistor runs with mismatch (row f0 with three samples a corner) put f0 between
36.592 and 36.596 kHz, inside the model's spread, which also holds the mismatch of the
transistors.

## OTA in its integrators

From the ota bench of run S, worst of both OTAs, with the switches held in each phase and
the operating point within 5 mV of the clocked transient.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Open-loop gain, phase 1 / phase 2 (dB) | 82.8 / 82.9 | 82.5 / 82.5 | 80.8 / 81.8 |
| Phase margin, phase 1 / phase 2 (deg) | 102.1 / 94.8 | 105.7 / 99.6 | 101.0 / 93.3 |
| Highest main-loop crossing (MHz) | 15.1 | 18.7 | 14.4 |
| Common-mode loop phase margin (deg) | 146.8 | 152.0 | 152.1 |
| Weakest booster loop margin (deg) and crossing (MHz) | 65.8 at 17.7 | 67.0 at 19.8 | 64.4 at 16.4 |
| Lowest booster crossing (MHz) | 17.4 | 19.6 | 16.2 |
| Booster gain margin, least (dB) | 26.4 | 26.3 | 26.3 |

Each booster output carries 88 fF to VSS, which puts its crossing above the main loop's at
every corner. The supply error referred to each OTA input at f0 is above 130 dB without
mismatch, which only shows that the bench is symmetric. With five mismatch samples at each
corner (`make ota-mismatch`, schematic, before the layout keys were set) it is 89.0 dB at
worst (OTA1, slow_cold sample 4) against the 86.5 dB that the spur budget gives each OTA.
Sample 3 at slow_cold failed that bench's stimulus check (VCMO 1.9% low after 30 us) and
its figures are void; the cause is not found yet (doc/notes, one slow_cold mismatch
sample).

## OTA operating points

From `make oppoint` (schematic, no mismatch), OTA2 held in phase 2 at rest and with its
outputs forced to plus and minus 175 mV per side about VCMO, the peaks of 1.4 times
500 mVpp at V2. The margin is Vds less Vdsat (for PMOS, Vsd less its saturation voltage).
Every device is saturated at both peaks at every corner.

| Device | Role | Least margin at rest (mV) | Least margin at a peak (mV) | Where |
|---|---|---|---|---|
| xtail | tail | 160 | 160 | slow_cold |
| xinp, xinn | input pair | 159 | 159 | fast_hot |
| xloadp, xloadn | PMOS loads | 71 | 68 | slow_cold |
| xcascpp, xcascpn | PMOS cascodes | 207 | 34 | slow_cold |
| xsinkpa to xsinknb | folding sinks | 61 | 61 | slow_cold |
| xcascnp, xcascnn | boosted NMOS cascodes | 205 | 28 | fast_hot |
| xboostpt, xboostnt | booster tails | 105 | 105 | slow_cold |
| xboostpa to xboostnb | booster pairs | 108 | 101 | slow_cold |
| xboostpd to xboostnm | booster mirrors | 153 | 153 | fast_hot |

The full tables, with Vds and Vdsat of every device at each corner, are in doc/runs
(oppoint_typical, oppoint_slow_cold and oppoint_fast_hot).

## Noise

The noise bench estimates the differential output noise from 30 to 44 kHz. It reads every
capacitor from the network blocks of the simulated netlist and gets its values at the
corner from the kit's cap_cmim. kT/C is taken as kT C per side in each of a branch's two
phases. The OTA noise is .noise of each OTA in each held phase at the plates that sample
it, summed over its transistors and folded by the sampling, and both go through the loop's
charge equations to V1. ngspice has no periodic noise analysis and its devices are silent in
transient, so this is an estimate from .noise, not a transient measurement.

| Part (uVrms) | typical, 27 C | typical, 85 C |
|---|---|---|
| kT/C, integrator 1 (b, d, a) | 47.1 | 51.4 |
| kT/C, integrator 2 (c) | 41.9 | 45.8 |
| OTA1 in its hold phase, sampled by branch c | 43.6 | 48.0 |
| OTA2 at its summing node in its update phase | 41.0 | 45.2 |
| OTA1 at its summing node in its update phase | 34.8 | 38.4 |
| OTA2 in its hold phase, sampled by branch a | 34.0 | 37.5 |
| kT/C in all | 63.0 | 68.9 |
| OTA noise in all | 77.3 | 85.1 |
| Total | 99.7 | 109.4 |

The OTA noise exceeds its 65 uVrms budget. The operating-point bench puts the OTA's noise
excess factor at 1.65 at 1 MHz (typical), against 1.5 in the budget, mostly from the loads
and sinks. The total still holds the 120 uVrms row with 9% to spare at 85 C.

![Noise spectrum](noise_spectrum.png)

The noise spectrum is the model's, from the parameter files of `make model` at each corner
(typical at 27 C, slow_cold at -40 C, fast_hot at 85 C), drawn by `make model-sweeps`.

## Supply rejection

The psr bench fits the steady tone at f0 with two harmonics and the decaying natural mode,
since the mismatch offset rings out at the filter's own frequency from the starting point.
Run S, five mismatch samples a corner:

| Corner | Samples 1 to 5 (dB) | Worst spur (mVpp) |
|---|---|---|
| typical | 61.0, 70.4, 65.8, 59.4, 62.8 | 0.021 |
| slow_cold | 58.2, 59.6, 58.4, 56.7, 69.8 | 0.029 |
| fast_hot | 62.6, 72.3, 75.3, 56.6, 59.5 | 0.030 |

Every sample holds the 46 dB row. Seven of the fifteen miss the 60 dB stretch row, and the
worst, 56.6 dB, is 0.030 mVpp against the 0.05 mVpp budget. The draws differ from those of
the schematic runs in doc/runs, because the extracted cells hold other devices. The
decomposition runs on the schematic (doc/runs, psr_clean_drivers and psr_clean_vcmo) show
the two paths that carry most of the spur. The narrower summing-node switches took the
driver path down (first two typical samples from 5.2 and 7.8 uV to 1.6 and 6.8 uV of V1).
The VCMO path is not fixed: the output common mode follows VCMO only through the CMFB,
whose loop is about as fast as f0, so each branch that clears to VCMO carries a few mV of
common-mode error that capacitor mismatch turns differential. Clearing the bottom plates
against each other was tried and was worse (doc/notes, supply spur paths). The solver's
floor, `make psr-floor` (schematic, no ripple, two samples), is 0.7 and 4.7 uVpp, at least
26 dB below the 0.1 mVpp row.

## Ring-down, carrier and spur records

![Ring-down at typical](ringdown.png)

![Carrier at typical](carrier.png)

![Supply ripple at typical, mismatch sample 1](psr.png)

All three plots are made by `make plots` from the typical runs of run S, with the same
windows that the benches fit. The carrier and spur plots show the fitted tones and natural
mode over V1 and the misfit below.

The ratio synthesis predicts the transistors closely. For the 82.93 dB that the ota bench
gives at typical, the drawn arrays put the poles at f0 = 36.600 kHz and Q = 10.000 by the
charge equations (circuits/usvar_ratios.toml). The ring-down gives 36.595 kHz and 9.999 at
typical, so f0 sits 0.013% low. A short record was checked against a long one at typical
on the schematic before the OTA was redesigned (doc/runs): the ring-down gave f0 within
0.003% and Q within 0.0003, the carrier's THD within 0.5 dB and the spur within 0.5 dB.

## Switches and drivers

Design benches with no row of their own, recorded by `make switch` and `make driver`
(schematic).

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| c-branch transmission gate, largest series resistance (ohm) | 43 | 471 | 19 |
| a-branch transmission gate (ohm) | 87 | 942 | 38 |
| b and d transmission gates (ohm) | 566 | 7,561 | 237 |
| Largest branch switch RC (ns) | 1.9 | 8.5 | 1.2 |
| Early phase leads late falling edge (ns) | 5.0 | 6.7 | 4.1 |
| Smallest gap between one phase's late and the other's early (ns) | 19.3 | 17.3 | 20.3 |
| Late phase 10-90% edge (ns) | 1.35 | 1.84 | 1.04 |

The summing-node switches are 1 um (b and d), 4 um (a) and 8 um (c) wide, which keeps their
VDD-borne channel charge small and every branch RC under 10 ns at slow_cold.

## Layout

| Cell | Size (um) | Area (um2) | Extracted devices | After merging fingers |
|---|---|---|---|---|
| usvar_ota | 72.06 by 135.63 | 9,773.5 | 124 | 28 |
| usvar_cmfb | 57.02 by 65.43 | 3,730.8 | 24 | 24 |

![usvar_ota](usvar_ota.png)

![usvar_cmfb](usvar_cmfb.png)

The input pair is an ABBA over BAAB quad with dummies in a well of its own on the tail, the
sinks, loads and cascodes are interdigitated, and the boosters, their caps and the
compensation caps are mirrored about the pair's axis (doc/notes, core layout). The wiring
adds 35.5 and 33.9 fF on OUTP and OUTN, 39.9 and 40.4 fF on the fold nodes, and 472 fF in
all on the OTA and 166 fF on the CMFB.

## Power and run time

Power with the clocks running and the 10 uA reference included, from the ring-down of run
S: 0.423 mW at typical, 0.370 mW at slow_cold and 0.475 mW at fast_hot. The two OTAs draw
148 uA each at typical. A breakdown by block from a transient is not made yet.

CPU time of each run in run S, one ngspice thread a run, eight runs at once on eight cores:

| Bench | Simulated record | Runs | CPU a run (s) |
|---|---|---|---|
| ringdown | 84 us | 12 | 252 to 354 |
| psr | 100 us | 15 | 275 to 338 |
| carrier | 116 us | 3 | 318 to 367 |
| startup | 60 us | 3 | 132 to 174 |
| ota | 30 us and the AC runs | 3 | 142 to 225 (wall) |
| noise | 30 us, .noise and AC runs | 2 | 180 to 244 (wall) |
| core | 30 us and the AC runs | 3 | 41 to 48 (wall) |

The whole `.ci/run` of run S took 26.4 minutes on eight cores and 173 CPU-minutes, within
the 200 CPU-minutes that a 2-core machine can land in 120 minutes. The psr runs, at 4.6 to
5.6 CPU-minutes, exceed their 4-minute aim.
