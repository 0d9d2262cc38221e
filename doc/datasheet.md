# Usvar datasheet

Usvar is a fully differential switched-capacitor bandpass biquad on IHP SG13G2, clocked at
1.000 MHz with its pole pair at 36.6 kHz and a Q of 10. It is the carrier-select stage of a
resonant sensor chip and runs from one supply of 1.08 to 1.32 V over -40 to 85 C, untrimmed.

The rows, the faults, the supply rejection and the CPU figures on this page come from the
sign-off run that `.ci/run` made from a clean clone of commit 44336cb on 2026-12-21 (run
AR), which ended SIGNOFF PASS for all six configurations (usvar, usvar_core, usvar_network,
usvar_driver, usvar_bias and usvar_macro) at four corners, on the macro as mended for its
balance and with the wire load complete. In that run the benches that
close the loop through the top level (ringdown, carrier, psr, startup, overload) simulate
the whole biquad drawn as one macro and extracted flat (Magic, capacitance only, by `make
extracted`: each device's fingers merged into one device, the dummy capacitor units and the
dummy transistors with all four terminals on one net left out, the live units on each pair
of plates merged into one capacitor of their area and perimeter, and Magic's plain
capacitors scaled by the kit's cap_cpara at the corner). The held-phase benches (ota, core),
the noise estimate and the model run on the cells' own extractions, the bias among them,
with the wiring between the cells written from the macro's extraction (section Layout). The networks are
drawn compact, mirrored, shielded and filled, every capacitor is 1.2 times its first size and
the OTA's output compensation is doubled (sections Layout and Noise). Sections that still
give the cells with the estimated wiring between them name run AN (commit 0acd094); figures
of the z-domain model say so, figures from other runs name their make target, and a figure
kept from an earlier run (run AI, commit fd19429, with the bias as a schematic and the cells
unfilled; run AG, the next stage on bench pulses; run AD, every capacitor unit a device of
its own; run AC, the first drawing of the networks) or from an earlier design says so.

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

### What the ports need

The rows were verified with the sources and loads below, which the bench fixture
(benches/fixture.spice) provides. Other conditions have not been run, so a user who drives
the IP differently should treat these as the verified envelope.

| Port | Verified with | Why it matters |
|---|---|---|
| PH1, PH2 | 1.000 MHz, 0 to VDD, 2 ns edges, 25 ns of non-overlap at the pins, 500 ohm source | The drivers keep at least 15.2 ns of non-overlap at the switches from these edges (driver_gap) |
| VCMO | VDD/2 from a 20 kohm to 20 kohm divider (10 kohm) with 20 pF to VSS at the pin, so it carries half of any supply ripple. The source must be 10 kohm or less with 20 pF or more at the pin | Every clearing branch and both CMFBs sample it each phase, and the phase lines' net coupling to it kicks it each phase change (see below) |
| VCMI | 0.30 V through 500 ohm with 20 pF to VSS at the pin, no ripple | The summing-node switches sit at VCMI; network_settling was recorded with VCMI 40 mV high as well |
| OUTP, OUTN | The next stage's input branch on each output, a copy of branch b as drawn (two 14.8 um units and a 9.2 um fraction, 18u/24u gates, 1 um summing-node switches), sampled in phase 1 and dumped in phase 2 on copies of the IP's own driver outputs through a 150 fF phase line, as a next stage clocked from the same PH1 and PH2 switches (the held-phase benches hold it on bench sources), plus 0.5 pF of wiring to VSS | V1 is valid at the end of phase 2 and held through phase 1, when the next stage samples it |
| LPP, LPN | No load beyond the IP's own | A load here adds to branch a's and the CMFB's and has not been run |
| IBIAS | 10 uA pushed into the pin, in parallel with 10 Mohm | On the macro, the start-up bench refuses the biquad by the kick's ring with the pin open, the reference at 0 A or OTA2 unbiased, and the psr bench refuses it too, by the ring or, with the reference at 0 A at slow_cold, by its fit's drift check (doc/runs, startup_bias_open and psr_bias_open) |

The six phase lines couple to the references inside the cells and along the macro's
channels, and the late lines cannot cancel between the phases, because the switches that
touch VCMO belong to one phase by the topology. On the drawn macro they put a net 3.71 fC
on VCMO at each phase change. On 20 pF that is a 186 uV step, of which 17.6 uV is still
there at the next sampling instant behind 10 kohm, and about 0.03 uV reaches V1
differentially through three sigma of ratio mismatch. VCMI takes 0.34 fC, which its
500 ohm source clears within the phase (`make macro-references`, doc/runs,
macro_references, which holds each reference to 6 fC a phase change and 30 uV at
sampling). With a 10 kohm source no decoupling leaves more than 29 uV at today's charge,
the worst being near 47 pF, where its time constant equals the 471 ns phase.

A stopped clock leaves every switch open with both integrators holding their charge, and
the summing nodes and outputs drift on junction leakage only. `make stopped-clock` holds
every phase line at its idle level for 2 ms (40 to 2040 us) and then restarts the clocks, on
the mended macro's flat extraction with no mismatch (doc/runs, stopped_clock, commit 306a9cf). The
step grows to 0.5 us while the clocks are stopped and is held near 10 ns while they run,
which a fixed 10 ns step matched within 2.4 uV on the common modes (note "Stopped clock of
milliseconds"), so a run takes about 3.3 CPU-minutes. The post fails unless every common
mode ends the stop at least 100 mV off its reference and all are back within 20 mV at most
20 us after the restart, the railed-start bound of section Overload and recovery.

| Corner | Output common modes at the end of the stop (mV) | Summing-node common modes (mV) | V1 moved (uV) | Back within 20 mV after the restart (us) | CPU (s) |
|---|---|---|---|---|---|
| typical | 141.8, 141.7 | 141.4, 140.8 | 10.1 | 0.99 | 198.1 |
| fast_hot | 312.1, 312.2 | 312.2, 311.2 | 3.1 | 1.99 | 185.5 |

Every common mode drifts up in a straight line through the stop, and the CMFB takes the
outputs back a phase at a time after the restart, with the summing nodes following.
slow_cold and slow_hot have not been run. A stop with the supply off ends as a power-up,
which the startup row covers.

## Integration

A chip takes the delivery copy of the macro, build/delivery/usvar_biquad.gds (`make
delivery`), with the abstract build/lef/usvar_biquad.lef (`make lef`), and never
build/layout/usvar_biquad.gds, which is the copy that Magic extracts and signoff judges.
The macro fills itself to the kit's density minimums (see section Layout), and the chip's
fill must not add floating metal inside it, because fill over the summing-node tracks and
the early phase lines couples to one node of a pair alone. The kit's filler on the macro
without a keep-out put 25,103 pieces inside its outline, 6,371 of them on Metal5. So the
delivery copy carries the kit's nofill shapes (datatype 23) over the whole 533.07 by
800.12 um outline:

| Layer | Nofill | Shape |
|---|---|---|
| Activ | 1/23 | one box over the outline |
| GatPoly | 5/23 | four tiles of at most 266.0 by 399.6 um with 1 um gaps, since the kit's GFil.i caps a GatPoly nofill area at 400 by 400 um and abutting tiles merge |
| Metal1 to Metal5 | 8/23, 10/23, 30/23, 50/23, 67/23 | one box each |
| TopMetal1, TopMetal2 | 126/23, 134/23 | one box each |

The kit's Activ and GatPoly filler treats Activ nofill as a keep-out for both layers, and a
1 um gap holds none of its pieces, so no FEOL fill lands in the GatPoly gaps. The chip's
fill tool must honour datatype 23, as the kit's filler does. `make fill-trial` places the
delivery copy in a seal ring of the kit's, runs the kit's filler over it and fails on any
piece inside the outline (none in doc/runs, macro_delivery, at commit e66cae4). The kit's
main DRC deck finds nothing in the delivery copy, whose densities are those of the macro
(Activ 38.29%, GatPoly 17.10%, Metal1 to Metal4 41.03 to 42.85%, Metal5 46.79%, TopMetal1
31.27%, TopMetal2 49.39%). Magic reads datatype 23 as layers of its own, which would break
the macro's LVS (Activ and GatPoly nofill) or take 42% of its wiring capacitance away with
no error (metal nofill), so the nofill is written only after the extraction, and `make
delivery` fails unless the extracted GDS and both extracted netlists are unchanged by it.

The abstract has one obstruction a layer over every drawn metal but the pins, the ring,
shields and fill among it, so no chip route may cross the macro. VCMO and VCMI need the
sources and decoupling of the port table above (section What the ports need), and IBIAS
its 10 uA.

## Operating conditions

| Corner | Process | VDD | Temperature | MIM, extracted parasitics and resistors |
|---|---|---|---|---|
| typical | tt | 1.20 V | 27 C | typical |
| slow_cold | ss | 1.08 V | -40 C | wcs (MIM and parasitics +10%) |
| fast_hot | ff | 1.32 V | 85 C | bcs (MIM and parasitics -10%) |
| slow_hot | ss | 1.08 V | 85 C | wcs (MIM and parasitics +10%) |

The extracted parasitics are Magic's plain capacitors (wiring, fill and shields), which the
merged netlists write with `scale={cap_cpara}`, so that they move with the kit's parasitic
factor as the kit's own cparasitic subcircuit moves an extracted value. signoff reads each
value as a plain number, and the noise estimate and the model read the factor at the corner
from their capacitor deck (tests/layout/test_extraction.py and tests/design/test_blocks.py
hold the scaling through ngspice at typical, wcs and bcs).

Mismatch samples use the kit's mismatch models with fixed seeds (three samples a corner for
f0, five for the supply spur). The sign-off holds all four corners, each of them a corner
of the locked limits in every configuration, and f0 and the supply spur take their samples
at slow_hot too, where the low supply meets the heat.

## Specification rows

Every row of the locked limits at each corner, over the mismatch samples where the row has
them (least to greatest), with the limit and the status as signoff printed them. The rows
of the ringdown, carrier, psr, startup and overload benches (function, f0, q, power,
supply_spur, thd, thd_level, startup, the overload rows and the stretch rows) ran on the
macro's flat extraction. The ota rows, ota_gain_peak, noise, noise_corners and model_q ran
on the cells' own extractions, the bias among them, with usvar_wires between them as
written from the macro's extraction, a schematic, which is why signoff calls those rows "on the
schematic". The model_q row compares the z-domain model with the
transistors, and the noise rows are the estimate from .noise and kT/C, at 27 and 85 C at
typical and at 85 C at fast_hot and slow_hot (noise_corners, the project's own).

<!-- specification rows: generated by make rows, do not edit -->
Sign-off run of .ci/run from a clean clone of commit 44336cb on 2026-12-21 (run AR), the closed-loop rows on the drawn macro's extraction, the rest on the cells' with the macro's wiring.

| Row | Limit | Unit | typical | slow_cold | fast_hot | slow_hot | Status |
|---|---|---|---|---|---|---|---|
| function_typical | at least 36.3438, at most 36.8562 | kHz | 36.608 |  |  |  | met |
| function | at least 36.3438, at most 36.8562 | kHz | 36.608 | 36.608 | 36.606 | 36.606 | met |
| f0 | at least 36.3438, at most 36.8562 | kHz | 36.607 to 36.611 | 36.607 to 36.611 | 36.606 to 36.61 | 36.605 to 36.609 | met |
| q | at least 9.2, at most 10.8 |  | 10.021 | 10.023 | 10.016 | 10.016 | met |
| supply_spur | at least 46 | dB | 57.125 to 66.627 | 55.351 to 64.123 | 56.913 to 70.691 | 57.401 to 66.338 | met |
| thd | at most -55 | dB | -108.87 | -105.86 | -102.8 | -95.443 | met |
| thd_level | at least 500 | mVpp | 539.02 | 539.73 | 537.71 | 539.52 | met |
| noise | at most 120 | uVrms | 89.273 to 97.735 |  |  |  | met on the schematic |
| ota_gain_phase1 | at least 62 | dB | 82.662 | 83.457 | 78.466 | 80.261 | met on the schematic |
| ota_gain_phase2 | at least 62 | dB | 82.868 | 83.481 | 79.621 | 80.517 | met on the schematic |
| ota_pm_phase1 | at least 60 | deg | 95.244 | 98.51 | 94.445 | 95.977 | met on the schematic |
| ota_pm_phase2 | at least 60 | deg | 89.874 | 93.151 | 88.863 | 90.745 | met on the schematic |
| power | at most 0.6 | mW | 0.39766 |  |  |  | met |
| cm_loop_pm | at least 45 | deg | 95.054 | 86.254 | 94.993 | 95.264 | met on the schematic |
| booster_pm | at least 45 | deg | 66.638 | 67.517 | 66.659 | 67.37 | met on the schematic |
| startup | at most 50 | us | 21.99 | 20.99 | 20.99 | 20.99 | met |
| model_q | at least -3, at most 3 | % | -0.20511 | -0.20639 | -0.20153 | -0.20084 | met on the schematic |
| supply_spur_stretch | at least 60 | dB | 57.125 to 66.627 | 55.351 to 64.123 | 56.913 to 70.691 | 57.401 to 66.338 | missed (stretch) |
| q_stretch | at least 9.6, at most 10.4 |  | 10.021 | 10.023 | 10.016 | 10.016 | met (stretch) |
| overload_recovery | at most 8.7 | us | 5.523 | 5.523 | 5.523 |  | met |
| overload_f0 | at least 36.3438, at most 36.8562 | kHz | 36.607 | 36.607 | 36.605 |  | met |
| overload_q | at least 9.2, at most 10.8 |  | 10.021 | 10.021 | 10.015 |  | met |
| noise_corners | at most 120 | uVrms |  |  | 101.76 | 94.089 | met on the schematic |
| ota_gain_peak | at least 62 | dB | 82.089 | 82.405 | 77.921 | 78.005 | met on the schematic |
<!-- end of specification rows -->

Each drawn block is judged alone in a configuration of its own, with zero DRC errors in
the kit's deck and an LVS match for every cell. In usvar_core core_pm (the drawn OTA with
its CMFB as a held integrator with its phase 2 load, the drawn driver and network 1 as
its load) reads 86.81 deg at fast_hot and up to 93.00 deg at the other corners against
60 deg. In usvar_network network_settling (the largest branch RC) reads 6.60 ns at
slow_cold, the worst corner, against 10 ns, and in usvar_driver driver_gap reads 14.54 ns
at slow_hot, the worst corner, against 10 ns, with the phase lines loaded as the macro
wires them (section Switches and drivers). In usvar_macro, which judges the macro with the
kit's density rules on and its abstract checked, macro_q reads 10.016 to 10.023 against
9.2 to 10.8. In usvar_bias,
which judges the drawn bias with the kit's density rules on, bias_startup (the start-up deck
with the bias extracted and every other cell as its schematic) reads 20.99 to 21.99 us, the ring at 36.598 to 36.600 kHz and Q 9.995 to 10.002 with the rest of the biquad as its schematics against
50 us. The overload rows, noise_corners and ota_gain_peak are the project's own, from
signoff/usvar.toml, and the overload rows run at the three corners of the lock only
(section Overload and recovery).

The stretch row supply_spur_stretch is missed (section Supply rejection) and stands in
signoff/pending with its best figure. It gates nothing. The start-up deck drew a note from
signoff, an operating point converged only by ngspice's transient fallback, because gmin
and source stepping fail on the unpowered biquad at time zero. Its figure is read from the
transient that follows.

## At slow_hot

slow_hot (ss, 1.08 V, 85 C with the wcs models) is where the kit's saturation voltages are
highest and the output stack has the least headroom. It is a corner of the locked limits,
every row without a corner list runs there, and f0 and the supply spur take their three and
five samples there too. Every row holds there in run AR: f0 36.605 to 36.609 kHz, Q 10.016,
the supply spur 57.4 to 66.3 dB, THD -95.4 dB at 539.5 mVpp (a bound, section Ring-down,
carrier and spur records), each OTA's gain at its swing peaks 78.0 dB, the noise estimate
94.1 uVrms, and the drivers' gap 14.47 ns, its least at any corner. The overload rows do not run there (section Overload and recovery).

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each was caught in
run AR.

| Fault | Slip | Row it must fail | Figure in run AR |
|---|---|---|---|
| damping_short | The damping array of integrator 1 at one whole unit a side, its second unit and its 0.4-unit square deleted, from the layout script and the schematic alike, the layout and its extraction built again | noise (at most 120 uVrms) | 144.63 and 158.34 uVrms at 27 and 85 C |
| damping_short (usvar_macro) | The same patch, its build drawing the macro around the patched network and extracting both again | macro_q (9.2 to 10.8) | Q 23.90 to 23.94 at the four corners |
| cmfb_reference_vdd (usvar_bias) | The CMFB reference diode xcmref of the bias with its source on VDD in place of VSS, its body left on the substrate, in the layout script and the schematic alike, the bias drawn and extracted again, so that VCMREF rises to VDD | bias_startup (at most 50 us) | 60 us, the record length, at every corner |
| input_gate_swap (usvar_core) | One input-pair gate on INN in place of INP in the layout script | lvs | no match |
| network_top_plate (usvar_network) | The top plate of C2's P-side fractional unit bridged onto X2N in the layout script | lvs | no match |

Since network 1 is drawn, the damping fault must change the layout and the schematic
together, or LVS would fail first and the noise row, which reads the extraction, would
never see the short array. The network fault changes connectivity, because two identical
units swapped would leave the netlist as it is. The
damping fault also moves the model: `make fault-damping-short` (typical, on the first OTA) gives a model Q
of 19.912 and the same 19.912 from the transistors' ring-down, against 10.000 and 9.9994
without it. The CMFB fault lives in usvar_bias, where the bias is drawn, and an NMOS body
cannot sit on VDD in this substrate, so the slip moves xcmref's source alone and the patched
layout still matches its patched schematic. Under it (`make bias-fault`, typical, doc/runs,
bias_fault_cmfb_reference_vdd) VCMREF sits at VDD, both CMFB controls are driven high, the
output common modes end about 0.55 V under VCMO and V1 decays after the kick without
ringing, so the record length is printed.

## z-domain model

The model (usvar.design.model) writes the charge at each summing node for one clock period, with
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
(the ring-down bench's deck, 44 us from set outputs and summing nodes, whose f0 and Q agree
with the 70 us record within 0.0004% and 0.002%, `make model-length`, and whose 25 ns step
cap gives the f0 and Q of a 10 ns one within 0.004% and 0.006%, `make step-length`, now at
trtol=35, held to its former trtol=50 by `make clocked-cost`). From the model bench of run AN:

| Corner | Model f0 (kHz) | Model Q | Transistors f0 (kHz) | Transistors Q | Q error (%) | Settling left, integrator 1 / 2 |
|---|---|---|---|---|---|---|
| typical | 36.600 | 10.001 | 36.608 | 10.021 | -0.205 | 8e-9 / 2e-7 |
| slow_cold | 36.600 | 10.002 | 36.608 | 10.023 | -0.206 | 6e-10 / 2e-8 |
| fast_hot | 36.598 | 9.9958 | 36.606 | 10.016 | -0.202 | 1e-8 / 3e-7 |
| slow_hot | 36.599 | 9.9961 | 36.606 | 10.016 | -0.201 | 8e-7 / 9e-6 |

The locked model_q row allows 3%. The transistors' Q is 0.20 to 0.21% higher than the
model's, because each drawn capacitor carries a little capacitance from its top plate to its
own bottom plate, which the model does not read (section Layout), and f0 is within 0.025%.
The settling that the model leaves grew by several decades from run AC, since the doubled
compensation and the fill under the networks load each OTA's output more, and it is still
11 times under the 1e-4 of the budget at slow_hot, the worst corner. That is the
small-signal figure: at full scale V2 leaves 6.1e-4 at slow_hot (section Boosters and
settling at full scale). With the damping array
one unit short on the first design (`make fault-damping-short`, typical, first OTA) the
model gave Q = 19.912 and f0 = 36.705 kHz, and the transistors 19.912 and 36.701 kHz.

An error held at a summing node through both phases leaves the charge of each branch that
meets the node in one phase only, so it reaches V1 at f0 with a gain of 9.15 from
integrator 1 (branches d, a and b) and 10.06 from integrator 2 (branch c). The spur budget
was worked with 13.7 and 12.4, so it holds margin on both OTAs.

### Frequency response

![Frequency response](frequency_response.png)

`make model-sweeps` draws the model's response from 20 to 60 kHz at each corner, from the
parameter files of `make model` with every drawn cell extracted (doc/runs, model_response),
with V1 read as the next stage reads it in phase 1, one clock after the input sample. The
points are the carrier bench at six other frequencies (`make carrier-frequencies`, first
OTA, OTA and CMFB extracted, typical, 540 mVpp in, no first-period kick), which lay within
0.006 dB and 0.2 deg of the model at typical when both were made on the first OTA, and
were not made again.
The three corners lie within 0.002 dB of each other, since one set of ratios serves every
corner and the OTA gain is above 80 dB at each.

### Ratio Monte Carlo

![Monte Carlo of f0 and Q](monte_carlo.png)

`make model-sweeps` draws every cap_cmim of both sides with the kit's mismatch (a relative
sigma of 1% over the square root of its area in um2) for 1,000 samples with seed 1, at each
corner (doc/runs, model_monte_carlo, from the parameter files of `make model` at commit
63cb2d8). The capacitors are those of the simulated netlist: `make extracted` merges the
live units on each pair of plates into one capacitor of their area, so each array is one
draw of its whole area (a side, C1 and C2 22,634 um2, a 3,731, c 7,313, b 523 and d
525 um2), which has the sigma of its units' draws together. At typical the spread is
2.88 Hz (sigma) in f0 and 0.0030 in Q, with every sample inside the f0 and q rows. The
former sweep, on the capacitors before they were made 1.2 times larger and drawn, gave
3.23 Hz; the 1.2 times larger areas alone would give 2.95 Hz, and the rest of the change
was not split. The corners give the same spread, since the kit's mismatch does not depend
on the corner.

| Corner | f0 mean (kHz) | f0 sigma (Hz) | f0 range (kHz) | Q mean | Q sigma | Inside f0 and q rows |
|---|---|---|---|---|---|---|
| typical | 36.5999 | 2.88 | 36.5889 to 36.6085 | 10.0006 | 0.0030 | 1000 of 1000 |
| slow_cold | 36.6000 | 2.88 | 36.5889 to 36.6085 | 10.0019 | 0.0030 | 1000 of 1000 |
| fast_hot | 36.5985 | 2.88 | 36.5874 to 36.6070 | 9.9957 | 0.0030 | 1000 of 1000 |

The transistor runs with mismatch of run AN (row f0, three samples a corner, every device
with its own draw and each capacitor array with one draw of its whole area) give:

| Corner | f0 of the three samples (kHz) | Spread (Hz) | Model's 3-sigma range (kHz) |
|---|---|---|---|
| typical | 36.6072 to 36.6079 | 0.7 | 36.5913 to 36.6085 |
| slow_cold | 36.6073 to 36.6080 | 0.7 | 36.5914 to 36.6086 |
| fast_hot | 36.6056 to 36.6062 | 0.7 | 36.5899 to 36.6071 |
| slow_hot | 36.6054 to 36.6060 | 0.6 | not run |

Three samples cannot give a sigma. Their spread of 0.6 to 0.7 Hz is narrower than three
draws of the model's 2.88 Hz sigma give in all but about 2% of cases (1.6% of two million
triples of normal draws, counted here), and the same draws sit alike at every corner, since
the seeds and the netlist are the same at each. Run AI, on the former netlists, gave 6.6 to
6.7 Hz, and the mismatch draws follow the netlists. The draws are live: a copy of the
sample decks with network 1 alone moves its C1 by about 1e-4 of its value from seed to seed,
as the kit's 0.0066% sigma for its area gives, and the three samples' Q spread of 0.0031
at typical is what the model's Q sigma of 0.0030 allows. The model's range is about its own
f0, which lies 8 Hz under the transistors' (the plates' strays, above), so the samples sit
at the top of the range, the highest 0.6 to 0.9 Hz under its upper edge.

## OTA in its integrators

The OTA is a folded cascode with a PMOS input pair and gain-boosted NMOS cascodes, one
design in both integrators. Its output stack is sized for 1.08 V and 85 C, where the kit's
saturation voltages are highest (note "Output stack short of headroom at 85 C and 1.08 V").

| Device | Size (W/L, fingers) | Current | Vdsat at ss, 1.08 V, 85 C |
|---|---|---|---|
| Tail | 464u/2u, 58 | 97 uA | 160 mV |
| Input pair | 120u/0.5u, 12 each | 48 uA each | 145 mV |
| Folding sinks, on VBN and on CMC | 64u/2u, 8 each (four) | 31 uA each | 152 mV |
| NMOS cascodes | 80u/1u, 8 | 13.3 uA | 132 mV |
| PMOS loads | 64u/2u, 8 | 13.3 uA | 161 mV |
| PMOS cascodes | 80u/0.5u, 8 | 13.3 uA | 134 mV |
| Booster tail, pair, mirror | 24u/2u (3); 4u/2u; 1u/4u | 5 uA | |
| Booster output cap, compensation | 31 fF each; 2 x 2 pF | | |
| CMFB sense and refresh caps (each output) | 0.25 pF; 0.5 pF a phase | | |

Every device on VBP is made of 8u/2u units, so the tail, the loads, the booster tails and
the bias feeds mirror by count. VCN is set 40 to 64 mV above the sinks' Vdsat and VCP leaves
the loads 49 to 65 mV over the twelve combinations of the operating range. V2 stays at 1.4
times V1. The output compensation is two mirrored 2 pF caps across the outputs, twice what
stability needs, because it sets the OTA's sampled noise (section Noise).

From the ota bench of run AN, worst of both OTAs, with the switches held in each phase, the
next stage switched in with the held phase, the summing nodes settled to VCMI and the
operating point within 5 mV of the clocked transient. The deck's clocked record is 10 us,
whose figures lie within 0.006 dB and 0.004 deg of a 30 us record at the four corners
without mismatch, as the rows run (`make held-start`); two typical mismatch samples had
not settled by 10 us and failed the stimulus check, so `make ota-mismatch` runs a 30 us
copy. Every operating point of the deck, its first point and each held
phase, is found by gmin stepping from the start, since the first Newton run failed on this
circuit at every corner and could leave node values at nan (note "ota bench started from
set node values").

| Figure | typical | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|
| Open-loop gain, phase 1 / phase 2 (dB) | 82.7 / 82.9 | 83.5 / 83.5 | 78.5 / 79.6 | 80.3 / 80.5 |
| Least gain at the swing peaks (dB) | 82.1 | 82.4 | 77.9 | 78.0 |
| Phase margin, phase 1 / phase 2 (deg) | 95.4 / 89.9 | 98.8 / 93.3 | 94.6 / 88.9 | 96.2 / 90.8 |
| Highest main-loop crossing (MHz) | 8.6 | 9.9 | 8.4 | 6.8 |
| Common-mode loop phase margin (deg) | 95.2 | 86.6 | 95.1 | 95.5 |
| Weakest booster loop margin (deg) and crossing (MHz) | 66.1 at 15.1 | 66.9 at 17.1 | 66.2 at 13.5 | 66.8 at 12.5 |
| Lowest booster crossing (MHz) | 15.0 | 17.0 | 13.4 | 12.4 |
| Booster gain margin, least (dB) | 28.7 | 28.3 | 28.8 | 29.7 |

The gain at the peaks (row ota_gain_peak) holds each OTA's output at its own peak, 125 mV a
side for OTA1 and 180 mV for OTA2, through the bench's DC paths and reads the gain there in
each held phase, each point checked like the rest point. The common-mode loop is broken at
the CMFB control by a voltage and a current injection combined as in Middlebrook's method,
since each control now carries the gates of two 64u/2u sinks, more than the CMFB's own
output, and a voltage injection alone read their capacitance ratio as a loop gain of unity
above 100 MHz (note "First runs of the resized OTA"). Each booster output carries 31 fF to
VSS. With the doubled compensation and the fill under the networks the main loop crosses
at 6.8 to 9.9 MHz, so the lowest booster crossing lies 1.6 to 1.8 times above it at every
corner, where in run AC it sat 1 to 13% below.
The supply rejection referred to each OTA input without mismatch only shows that the bench
is symmetric (150 to 178 dB in run AN). With mismatch, `make ota-mismatch` (doc/runs, ota_mismatch_*,
commit e828a42, every drawn cell extracted, five samples a corner, on the deck's 30 us copy)
gives each OTA 87.6 to 104.3 dB at typical, 82.6 to 96.1 dB at slow_cold and 86.9 to
104.4 dB at fast_hot, against the plan's budget of 86.5 dB each: OTA2 of slow_cold sample 1
misses it at 82.6 dB, while the supply spur row, which holds the whole path, keeps 56.3 dB
at worst in run AN (58.7 dB in run AI). Two of the fifteen samples gave no figure: typical sample 3 stopped with
'timestep too small' at open1p 1.5 us into the clocked record, the failure of a bench DC
path behind an open switch, and slow_cold sample 5 found no first point (note "ota bench
started from set node values"). The held-phase deck is held to the rows without mismatch,
where it ran at every corner.

## Operating range

`make operating-range` runs three benches at each of the twelve combinations of process
(tt, ss, ff), supply (1.08 and 1.32 V) and temperature (-40 and 85 C), at commit 6a796f9
(doc/runs, operating_range). The oppoint bench holds both OTAs in phase 2 on the cells'
schematics and reads every device's Vds against its Vdsat at rest and with the outputs
forced to the peaks, 125 mV a side on OTA1 (500 mVpp of V1) and 180 mV a side on OTA2 (V2
at the same input, which the carrier shows at 1.40 to 1.42 times V1). The ota bench gives
each OTA's gain at rest and at its own peaks in each held phase, and the carrier the THD of
V1 and V2, both with every drawn cell extracted, the bias among them, and the wire
estimates as schematics. Every held point is checked against the clocked transient before
it is read, and a combination without those checks is refused.

| Process | VDD (V) | Temp (C) | Least margin at rest (mV) | Least margin at a peak (mV) | Gain at rest, lower phase (dB) | Least gain at a peak (dB) | THD V1 (dB) | THD V2 (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.08 | -40 | 46 (sinks) | 46 | 83.2 | 82.2 | -111.4 | -114.2 |
| tt | 1.08 | 85 | 57 | 8 (OTA2 PMOS cascode) | stopped | stopped | -103.8 | -110.4 |
| tt | 1.32 | -40 | 46 (sinks) | 46 | 84.8 | 84.3 | -106.0 | -113.5 |
| tt | 1.32 | 85 | 58 | 58 | 81.0 | 80.6 | -106.9 | -113.9 |
| ss | 1.08 | -40 | 51 | 49 | 83.5 | 82.4 | -105.5 | -110.8 |
| ss | 1.08 | 85 | 64 | 6 (OTA2 PMOS cascode) | 80.3 | 78.0 | -96.0 | -103.7 |
| ss | 1.32 | -40 | 53 | 52 | 85.3 | 84.7 | -103.2 | -110.0 |
| ss | 1.32 | 85 | 65 | 65 | 81.9 | 81.6 | -98.5 | -104.6 |
| ff | 1.08 | -40 | 40 (sinks and loads) | 40 | 82.6 | 81.8 | -112.0 | -114.5 |
| ff | 1.08 | 85 | 51 | 11 (OTA2 PMOS cascode) | 78.3 | 76.9 | -103.1 | -104.4 |
| ff | 1.32 | -40 | 41 (sinks) | 40 | 83.6 | 83.1 | -104.2 | -116.7 |
| ff | 1.32 | 85 | 52 | 50 | 78.5 | 77.9 | -113.8 | -116.5 |

Every device of both OTAs is saturated at both peaks at all twelve combinations, where the
first OTA had OTA2's NMOS cascodes 105 to 118 mV into triode at 1.08 V and 85 C. Where the
ota bench ran, each OTA's gain at its own peaks is 76.9 dB or more against the 62 dB of the
row ota_gain_peak. The 50 mV criterion at rest is met at eight combinations and missed at
-40 C at tt and ff, where the folding sinks keep 40 to 46 mV (and at ff, 1.08 V the PMOS
loads too), because VCN follows the sinks' Vdsat to within 40 to 65 mV over process and
temperature and the V2 peaks at 85 C leave it no more than about 68 mV (note "Output stack
short of headroom at 85 C and 1.08 V", third attempt). It stays open in signoff/pending.
The oppoint deck ran at all twelve once every op of it went straight to gmin stepping, as
the ota deck's do; before that its first point failed at ss and 85 C at both supply ends
(note "oppoint deck at ss and 85 C"). The ota bench stopped in ngspice at one combination,
tt at 1.08 V and 85 C, where its phase 2 points with the outputs at their negative peaks
failed gmin and source stepping (note "ota bench's negative peak points at tt, 1.08 V,
85 C"), so that combination's gains are not in the record; at the other eleven, and at the
four corners of the sign-off, it ran. Every THD of V1 is a bound at the fit's floor, -96.0 dB
at worst (ss, 1.08 V, 85 C), and so are eight of the twelve of V2; V2's worst, -103.7 dB at
the same combination, is a fitted figure. With the carrier's step held to 10 ns they read 20 to 35 dB lower
than the first OTA's record at the bench's old step, most of which was the solver (note
"V1's distortion at ss and 85 C", whose decomposition ran on the first OTA and leaves the
output stacks' headroom as the circuit's part at 1.08 V).

The full device tables are in doc/runs (operating_range_devices, and oppoint_typical,
oppoint_slow_cold and oppoint_fast_hot, which predate the resize).

The closed-loop benches were run at the same twelve combinations on the drawn macro's flat
extraction by `make closed-loop-range`'s two signoff runs (doc/runs, closed_loop_range), the
ring-down, carrier, start-up and overload without mismatch at commit 30f9116 and psr with its
first mismatch sample at commit a11f97d, whose only change to the benches, circuits and
layout is the psr deck's charge tolerance. Each combination takes the passives of the
locked corner whose process it takes (typical for tt, wcs for ss, bcs for ff). A run that
gives no figures would stay in the record with the line that says why.

| Process | VDD (V) | Temp (C) | Ring-down f0 (kHz) | Ring-down Q | THD of V1 (dB) | Start-up (us) | Overload recovery (us) | Supply spur, sample 1 (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.08 | -40 | 36.608 | 10.022 | -117.2 | 20.99 | 5.523 | 62.5 |
| tt | 1.08 | 85 | 36.606 | 10.015 | -103.6 | 19.99 | 9.523 (late) | 61.0 |
| tt | 1.32 | -40 | 36.608 | 10.025 | -109.7 | 22.99 | 5.523 | 64.5 |
| tt | 1.32 | 85 | 36.607 | 10.019 | -105.5 | 21.99 | 5.523 | 62.2 |
| ss | 1.08 | -40 | 36.608 | 10.023 | -105.9 | 20.99 | 5.523 | 60.0 |
| ss | 1.08 | 85 | 36.606 | 10.016 | -95.4 | 20.99 | 9.523 (late) | 60.8 |
| ss | 1.32 | -40 | 36.608 | 10.026 | -110.0 | 23.99 | 5.523 | 63.8 |
| ss | 1.32 | 85 | 36.607 | 10.021 | -97.6 | 22.99 | 5.523 | 62.3 |
| ff | 1.08 | -40 | 36.608 | 10.021 | -110.9 | 19.99 | 5.523 | 63.6 |
| ff | 1.08 | 85 | 36.606 | 10.012 | -104.8 | 19.99 | 9.523 (late) | 61.0 |
| ff | 1.32 | -40 | 36.608 | 10.024 | -108.8 | 22.99 | 5.523 | 65.4 |
| ff | 1.32 | 85 | 36.606 | 10.016 | -102.8 | 20.99 | 5.523 | 62.1 |

Every deck ran to its end at all twelve combinations. f0 stays within 36.606 to 36.608 kHz
and Q within 10.012 to 10.026, THD of V1 at -95.4 dB or lower (a bound at the fit's floor)
and the start-up at 19.99 to 23.99 us, as on the cells' view before the macro was drawn.
The overload recovers in 5.523 us at nine combinations and in 9.523 us at 1.08 V and 85 C
at every process, past the 8.7 us of the project's own overload rows (signoff/pending,
overload_slow_hot), with f0 36.583 to 36.595 kHz and Q 9.955 to 9.965 fitted from the
recovery on. The supply spur's first mismatch sample lies at 60.0 to 65.4 dB, every one
inside the 46 dB row; the stretch row's worst samples are the second ones (section Supply
rejection).

## Noise

The noise bench estimates the differential output noise from 30 to 44 kHz. It reads every
capacitor from the network blocks of the simulated netlist and gets its values at the
corner from the kit's cap_cmim. kT/C is taken as kT C per side in each of a branch's two
phases. The OTA noise is .noise of each OTA in each held phase at the plates that sample
it, summed over its transistors and folded by the sampling, and both go through the loop's
charge equations to V1. ngspice has no periodic noise analysis and its devices are silent in
transient, so this is an estimate from .noise, not a transient measurement. It is an upper
bound by about 1.6%: the update-phase factor counts the summing node's own stray, whose charge
cancels to first order between hold and update, and kT/C of the branch top-plate strays is
left out, and together they leave the estimate that much high. The bench says so in a note
line of its own. From the noise
bench of run AN, every cell extracted and filled, the parasitics at the corner's factor:

| Part (uVrms) | typical, 27 C | typical, 85 C | fast_hot, 85 C | slow_hot, 85 C |
|---|---|---|---|---|
| kT/C, integrator 1 (b, d, a) | 43.0 | 47.0 | 49.5 | 44.8 |
| kT/C, integrator 2 (c) | 38.3 | 41.8 | 44.0 | 39.9 |
| OTA1 in its hold phase, sampled by branch c | 37.8 | 41.4 | 42.6 | 40.3 |
| OTA2 at its summing node in its update phase | 37.1 | 40.7 | 42.0 | 39.4 |
| OTA1 at its summing node in its update phase | 32.9 | 36.1 | 37.3 | 34.7 |
| OTA2 in its hold phase, sampled by branch a | 29.3 | 32.1 | 33.2 | 31.1 |
| kT/C in all | 57.6 | 62.9 | 66.2 | 60.0 |
| OTA noise in all | 68.8 | 75.5 | 77.9 | 73.1 |
| Total | 89.7 | 98.2 | 102.3 | 94.5 |

Every capacitor is 1.2 times what run AC had (C1 and C2 at 34.2 pF, d at 2.4 units), which
took the kT/C part from 68.9 to 62.9 uVrms at typical and 85 C, as one over the square root
of the scale. The OTA part did not follow the capacitors, because each OTA's noise is
band-limited by the load on its output and reaches V1 through ratios of branch caps, so the
OTA's output compensation was doubled to two 2 pF caps (note "Noise margin from the OTA's
load, not from the branch caps"). The networks' fill adds about 1.6 pF to each OTA1 output,
which lowers the OTA part a little more. The total keeps 18% of margin under the 120 uVrms
row at typical and 85 C and 15% at fast_hot, where the MIM sits 10% low, within the budget
of 108 and 114 uVrms that leaves room for the macro's wiring. The noise_corners row holds
fast_hot and slow_hot to the specification's limit.

![Noise spectrum](noise_spectrum.png)

The noise spectrum is the model's, from the parameter files of `make model` with every
drawn cell extracted (typical at 27 C, slow_cold at -40 C, fast_hot at 85 C), drawn by
`make model-sweeps` on the first drawing of the networks with 2 pF of compensation, before
the capacitors were scaled. It has not been drawn again.

## Supply rejection

The psr bench fits the steady tone at f0 with two harmonics and the decaying natural mode,
since the mismatch offset and the input kick both ring out at the filter's own frequency.
It runs on the macro's flat extraction, where the blocks share one VDD and no OTA can be
metered, so before it reads the spur it holds the record to a live filter by the kick's
ring alone: the fitted mode must lie inside the f0 and q rows' limits with an amplitude
within 50% of the 4.91 mV that the ideal loop gives, read one clock period after branch b
samples the input. With the bias reference open (`make psr-bias-open`, on the cells, first
OTA) the mode comes out at 7.05 kHz with a Q of 0.5 and the run fails, where the spur fit
alone reads 99.8 dB (note "Views of the macro: the wire load and the supply meters"). Both
output pairs start at VDD/2 and the summing nodes at VCMI, since from its own first
operating point the resized OTA started one fast_hot sample with V1 at 303 mV, whose 218 mV
ring hid the kick's, and with the outputs alone set the summing nodes began with no DC path.
The step is held to 25 ns; `make psr-start` ran all twenty samples of the row with this
deck and with the former one (outputs alone set, 10 ns) and found every spur within 0.0057
mVpp of the former's (note "Step caps of the clocked benches, and where a looser one
failed"), and `make clocked-cost` held the deck with the next stage on copies of the IP's
phases to the former one at the same twenty samples, every spur within 0.0044 mVpp. Run
AW (commit 83baefa, the deck with its charge tolerance), on the macro, five mismatch samples
a corner:

| Corner | Samples 1 to 5 (dB) | Worst spur (mVpp) |
|---|---|---|
| typical | 63.1, 57.1, 61.1, 66.5, 59.5 | 0.028 |
| slow_cold | 59.99, 55.4, 57.4, 64.0, 58.4 | 0.034 |
| fast_hot | 62.1, 56.9, 62.2, 71.0, 57.8 | 0.029 |
| slow_hot | 60.8, 57.1, 58.9, 66.3, 58.1 | 0.028 |

Every sample holds the 46 dB row and every spur is resolved. Eleven of the twenty samples
miss the stretch row's 60 dB, and the worst is 55.36 dB at slow_cold sample 2 (0.034 mVpp),
under the 0.05 mVpp budget. The cells with the estimated wiring gave 56.3 dB at worst and
eight samples under 60 dB in run AN, but the draws are not the same: the mismatch samples
follow the netlists, so single samples of the macro cannot be set against the cells'.
Without mismatch the macro's spur at typical is 1.96 uVpp against the cells' 1.14 uVpp, the
VDD ring and straps coupling to the blocks' nets. The spread over five samples is what the
row sees (section Paths on the macro).
The shield keeps metal above the summing nodes out of
this figure: a VDD strap at the least spacing beside it moves typical samples 1 and 2 by
0.47 dB at most (`make network-straps`, doc/runs, on the redrawn networks before `make
ratios` moved the fractional squares by up to 30 nm).

The CMFB was redesigned for this row. The output common modes follow VCMO only through the
CMFB, and each branch that clears to VCMO in one phase and samples an output in the next
moves a common-mode charge of its capacitance times the output common mode at its
sampling instant less the VCMO of the clear, which the capacitor mismatch between its
halves turns differential. The refresh sets now hold twice the sense cap (0.5 pF against
0.25 pF), so each phase moves the output common mode two thirds of the way to the VCMO
that the clearing branches sample, in place of one ninth. The common-mode error at the
sampling instants fell from 69 to 74% of the VCMO ripple to 5.6 to 7.6% (development run,
typical, no mismatch), and the clearing error's part of V1 to 1.8 and 0.4 uV for the first
two typical samples (note "CMFB refresh and the VCMO path of the supply spur"). The VCMO
path as a whole kept its size (7.4 and 1.2 uV against 7.1 and 2.1 uV with the first CMFB,
OTA and CMFB extracted, networks as schematics), because the summing nodes' common mode
follows the outputs through the integrating caps while the top plates reset to VCMI,
which carries no ripple: with the outputs following VCMO, the same charge moves on the top
plates. Cutting that part needs a change to the networks or the references, not to the
CMFB. Half-size dummies on the summing-node switches did not cut the driver path (note
"Half-size dummies on the summing-node switches"). With this CMFB the output common modes
settle after power-up in 6.0 to 8.0 us against 13.0 to 19.5 us in run AA.

The startup row takes the later of the outputs' and the summing nodes' settling within
20 mV, and the summing nodes set it: 20.99 to 21.99 us at the four corners, the outputs 5.99
to 7.99 us. The summing nodes float on the integrating caps, ride up with the outputs and
come back to VCMI through the branches' top-plate resets alone, at 12 to 18% of their error
a period (note "Start-up judged on the summing nodes"). The switched capacitors pump the
common modes to their references even with both OTAs dead, so settling alone shows no live
filter: with the bench's reference at 0 A both OTAs draw 1.6 uA and the outputs and summing
nodes still settle in 36.99 and 45.49 us at typical. The deck therefore kicks the input with
half a period of f0 at 40 mV peak at 25 us, once the common modes have settled, and the post
fits V1 from 39.49 to 59.49 us as a free ring, inside the same 60 us record. The ring must
have f0 and Q within their rows' limits and the amplitude and phase of the ideal loop's ring
(5.84 mV at 95.7 deg) within 50% and 30 deg; the four corners give 5.78 to 5.79 mV at 95.8 to
95.9 deg, at 36.605 to 36.608 kHz and Q 10.014 to 10.021. Where the deck keeps its meters
(the drawn bias's own configuration) each OTA must also draw at least 100 uA and each
booster output stay above 50 mV. A biquad
that fails a check prints the record's length, 60 us, which the post refuses to be no longer
than the row's bound, so a dead biquad misses the row by 1.2 times. On the macro liveness
rests on the ring alone. `make startup-bias-open` (doc/runs, startup_bias_open, commit
7359562, the mended macro's flat extraction) runs the reference at 0 A, IBIAS open and OTA2
unbiased (the five gates on its VBP line tied to VDD in a copy of the extraction) at typical
and slow_cold, and every run reads 60 us:

| Variant | Corner | Outputs and summing nodes settled (us) | Kick's ring | Least booster output (mV) |
|---|---|---|---|---|
| Reference at 0 A | typical | 35.99, 44.49 | 14.96 kHz, Q 1.42, 3.43 mV against 5.84 | 108.1 |
| Reference at 0 A | slow_cold | 36.99, 45.49 | no decaying ring (pole radius 1.079) | 221.9 |
| IBIAS open | typical | 60, 60 | plain decay (radius 0.746) | 76.7 |
| IBIAS open | slow_cold | 59.99, 42.49 | plain decay (radius 0.743) | 129.7 |
| OTA2 unbiased | typical | 60, 60 | slow decay (radius 0.964) | 82.6 |
| OTA2 unbiased | slow_cold | 59.99, 43.49 | slow decay (radius 0.977) | 125.0 |

With the reference at 0 A the common modes settle inside the row's 50 us, and every
booster output stays above the 50 mV that the metered deck's check takes as cut off, so
neither would refuse a dead biquad (note "Dead-start records that ran the live macro"). Every net that the
post probes is a port or a net of the top level itself, which the macro's top cell labels. The deck holds its step to
20 ns and has 100 nF of decoupling at the supply pin, each because a ramp through the bias's
turn-on had stopped the solver on a dead start or a fault's copy (note "Two planted faults
that stopped in the solver after the wire load was completed").

### Paths on the macro

The spur's paths were split on the macro itself (`make record-psr_paths`, doc/runs,
psr_paths, commit 1a3be02). The record draws the macro again with each block's VDD strap
cut from the ring and brought out to a pin of its own, extracts it against a copy of the
top level with nine supply ports, and holds its merged netlist to the signed-off one device
by device, so that each mismatch sample is the same draw. Each path then runs from a clean
copy of the supply in turn, and its phasor is the drawn spur's less the variant's. The
table gives V1's tone at f0 in uV peak.

| Sample | As drawn | Drivers | OTAs and bias | VCMO | CMFBs, networks, ring |
|---|---|---|---|---|---|
| typical 1 | 7.28 | 1.23 | 3.19 | 5.15 | 0.32 or less |
| typical 2 | 13.92 | 4.45 | 4.76 | 4.60 | 0.40 or less |
| slow_cold 2 | 17.08 | 5.06 | 9.05 | 3.57 | 0.51 or less |
| fast_hot 2 | 14.27 | 5.75 | 3.10 | 5.74 | 0.41 or less |
| slow_hot 2 | 13.49 | 3.48 | 6.52 | 2.25 | 0.61 or less |

The three paths add almost in phase at the worst samples, and the paths with the ring add
up to the drawn spur within 1.3 uV. The bias makes every OTA's PMOS gate lines from its own
strap, so the bias and both OTAs form one path (one OTA alone on a clean supply gives 720
to 950 uV). VCMI from a divider of the supply, which the bench does not have, gives 8.56 and
10.86 uV at typical, beside the sum.

Development runs on copies of the split macro trace each path further (note "Supply spur
paths on the macro"). The driver path is the high level of the two early-phase output
stages alone, whose ripple the summing-node switches' channel charge follows. The OTA path
is mostly each tail's drain-source ripple, since a tail with 0.29 V between VDD and the
pair's sources at slow_cold rejects its supply poorly. All three are common-mode
disturbances of the outputs and summing nodes, which the capacitors' mismatch turns
differential: with matched capacitors typical sample 2 falls from 13.9 to 3.7 uV. No
choice of VCMI helps every sample (0.25 V takes slow_cold sample 3 from 15.2 to 10.7 uV and
sample 2 from 17.1 to 21.2 uV), and 20 pF on each bias line moves the spur by 0.2 dB.

Taking one path out of slow_cold sample 2 leaves 8.7 to 14.2 uV against the stretch row's
10 uV, so the row needs two of three changes, each to a drawn cell: the early output stages
from a rail that does not carry the ripple, an OTA tail that rejects its supply at
slow_cold (a longer tail at the same current and Vdsat, four times its area), or VCMO
taken through a filter inside the macro with a path for the start-up. None is made yet, and
the stretch row stays in signoff/pending.

### Rejection against the ripple's frequency

![Supply rejection against the ripple's frequency](psr_curve.png)

`make record-psr_curve` (doc/runs, psr_curve) runs the psr deck on the macro with its 20
mVpp of ripple moved to 10, 100 and 250 kHz and to 963.4 and 1036.6 kHz, at typical and
slow_cold with mismatch samples 1 and 2, and fits V1's tone at the ripple's frequency or
where the clock folds it. Below 10 kHz the curve is the z-domain model's, from the split's
phasors with every path taken into integrator 1, which the transistors' fall from f0 to
10 kHz matches (30.6 dB for integrator 1's transfer against 19.4 dB for integrator 2's).
All 24 transistor runs ended (commit a11f97d, 3,884 CPU-s). The rejection rises to 86.5 dB
or more at 10 kHz and 79.7 dB or more at 100 kHz, and the model meets the transistors at 10
kHz within its bound (93.2 against 96.3 dB at typical sample 1, 86.1 against 86.5 dB at
slow_cold sample 2); below, it falls by 20 dB a decade, 126.8 dB or more at 100 Hz. The
record took the split's phasors in the fit's frame, which leaves the model's magnitudes
unchanged but overstates the residual in its 10 kHz check; the inputs in records/inputs are
since turned into the curve's frame. A ripple beside the
clock frequency (f_clock plus or minus f0) is sampled onto f0 and meets the filter's full
gain, so a supply tone there must be held to the same level as one at f0.

### The deck on other draws, its floor and its long form

On draws other than the sign-off's the deck stopped once in 35 runs ('timestep too small'
on vdd, typical sample 3 of seed 1, 29.0 us in), on a late-phase edge of a driver whose
small gates the step control barely saw. The deck now sets `.option chgtol=3e-15`, which
costs about a fifth more CPU (note "psr deck stopped on other draws"). `make
record-psr_seeds` (doc/runs, psr_seeds, commit 0dea539) runs seeds 1 and 2 with five samples
at typical and slow_cold: all 20 runs end, at 55.34 to 74.07 dB. With no ripple the same
deck reads 0.00001 to 0.00057 mVpp at the ten samples of typical and slow_cold (`make
record-psr_floor`, doc/runs, psr_floor), under a fifth of the stretch row's 0.02 mVpp.

The deck's short record reads the spur low. `make record-psr_agreement` (doc/runs,
psr_agreement, commit 3d3024c) holds it to a 350 us record at reltol=1e-4 on the first two
typical samples: 0.01399 against 0.01776 mVpp and 0.02779 against 0.03570 mVpp, the second
0.0079 mVpp apart against the 0.004 mVpp that the floor allows, so the record fails. The
length, not the tolerance, makes the difference: after the input kick the summing nodes'
common mode relaxes with a time constant of 5.9 us, which mismatch shows in V1 as 0.3 to 0.8
uV at the fit's start, and the one-mode fit trades it against the tone. The tone fit's
settling term (`--settling`) brings the short record within 0.0002 mVpp of the long one and
reads the sign-off's samples at typical and slow_cold 0.003 to 0.009 mVpp higher (slow_cold
sample 2 at 53.3 dB; note "psr fit read the spur low beside the kick's settling"). The post
does not use it yet, so the rejection figures above may be about 2 dB high, and
signoff/pending carries the agreement as its own row.

A small spur can lie so close to the decaying mode that the fit cannot tell the two apart.
The post then counts the spur at the largest tone of three fits (the mode alone, the mode
with a slow drift, the mode with a second mode), each plus three of its own standard
errors, prints that as the rejection with a `note:` line saying that it is a bound, and
fails only a record in which a drift or a second mode carries most of a sizeable misfit
(note "psr post refused a good circuit at ss, 1.08 V, 85 C"). On the first OTA at slow_hot
(`make psr-slow-hot`, commit e8556b8) sample 1 gave such a bound, 55.95 dB. Before the
CMFB change the decomposition on the schematic showed the two paths that carried most of
the spur, and the narrower summing-node switches took the driver path down (first two
typical samples from 5.2 and 7.8 uV to 1.6 and 6.8 uV of V1). Clearing the bottom plates
against each other was tried and was worse (note "Supply spur through the switch gates and
VCMO").

## Ring-down, carrier and spur records

![Ring-down at typical](ringdown.png)

![Carrier at typical](carrier.png)

![Supply ripple at typical, mismatch sample 1](psr.png)

![Supply spur at each corner](supply_spur.png)

All four plots are made by `make plots` from run AN, the first three from its typical runs
with the same windows that the benches fit. The carrier and spur plots show the fitted tones
and natural mode over V1 and the misfit below.

The ratio synthesis predicts the transistors closely. For the 82.94 dB that the ota bench
gives at typical with the doubled compensation on the redrawn networks (`make ratios`), the
drawn arrays put the poles at f0 = 36.600 kHz and Q = 10.000 by the charge equations
(circuits/usvar_ratios.toml), and the ring-down gives 36.608 kHz and 10.021 at typical in
run AI (36.607 kHz and 10.021 in runs AG and AD), against 36.597 kHz and 10.025 in run AC on the first drawing of the networks
(section Stray insensitivity on the layout).

Each shortened record was held against a long record of the same deck and, where the
tolerance changed, against the same record at reltol=1e-4 with the default trtol. All of
these were made on the first OTA at the benches' old default step, before the step was held
to 10 ns, at typical on its redrawn core (extracted OTA and CMFB, rest schematic), made by
the make targets named, two mismatch samples for psr. The present records and steps are
held to their former ones by `make ringdown-length`, `make overload-length`, `make
model-length`, `make step-length`, `make psr-start`, `make held-start` and `make
clocked-cost` (doc/runs). The last holds the benches as they stand, with the next stage
on copies of the IP's phases, the ring-down at trtol=35, the carrier at trtol=50 and the
start-up's step at 25 ns, to the former benches at every row's corners and samples
(note "Next stage on bench pulses").

| Bench | Short record | Long record | Reference, reltol=1e-4 |
|---|---|---|---|
| ringdown, f0 (kHz) and Q | 36.5949, 9.9987 (70 us, trtol=50) | 36.5909, 9.9981 (300 us) | 36.5977, 10.0001 (70 us) |
| psr, sample 1 (dB) | 75.1 (90 us, trtol=50) | 70.4 (394 us) | 65.3 (90 us) |
| psr, sample 2 (dB) | 60.8 | 63.9 | 61.7 |
| psr without its kick, samples 1 and 2 (dB) | 82.6, 61.7 | | |
| carrier, THD of V1 and of V2 (dB) | -86.6, -95.7 (64 us, trtol=20) | -87.3, -91.9 (394 us) | |
| carrier, level of V1 (mVpp) | 540.52 with a standard error of 1.15 | 539.93 | |

The short ring-down lies within 0.008% in f0 and 0.014% in Q of the reference, closer than
the long one, whose late samples drift at trtol=50 (f0 fitted from 150 us on is 0.03% lower
than from 14 us). For psr the spur of sample 2, the one above the 0.01 mVpp that the fit
must resolve, lies 0.9 dB from the reference and 3.1 dB from the long record. Sample 1's
spur is 3.5, 6.0 and 10.8 uVpp in the three runs, under 0.01 mVpp in each and near the
solver's floor, which the former `make psr-floor` gave as 6.5 and 2.3 uVpp with no ripple
at all (with the 40 mV kick, commit 9bc2de4, before the macro), at least 23.8 dB below the
0.1 mVpp row; on the macro `make record-psr_floor` now gives 0.6 uVpp at most. The kick
costs sample 2 0.9 dB against `make psr-no-kick`. The carrier's short and long records
(`make short-carrier` and `make carrier-long`, commit e05af70) give the same level within
half a standard error. Their THDs are bounds at the fits' floors, whose fitted V2 THDs agree
within 0.4 dB (note "Carrier run over its CPU budget").

The level that the thd_level row reads is V1's tone fitted at the end of phase 2, where V1
is valid, less three of its standard errors. At the end of phase 1, where the THD is read,
integrator 2 has just drawn its charge from V1, and the misfit there is about eight times
larger (13 against 1.6 uV at slow_hot), so its level is that much less certain (note "Carrier
level known only to a few percent"). The fitted natural mode of so short a record still lands
off the filter's pole, which the level's error now carries.

## THD against output level

![THD against output level](thd_level.png)

`make thd-level` ran the carrier bench at typical on the present design (every drawn cell
extracted, no mismatch, doc/runs, thd_level; the runs from commit e828a42, the rows by
`make thd-level-rows`) at input levels from 270 to 2000 mVpp. From 1000 mVpp the first
period, driven 3.71 times harder, takes the input pins past the rails, so those levels are
run a second time with the pins checked from the second period on. The output is the level
that the thd_level row reads, the fitted level less three of its standard errors.

| Input (mVpp) | Output (mVpp) | THD (dB) | Input checked |
|---|---|---|---|
| 270 | 270.0 | -132.9 | whole record |
| 540 | 539.4 | -108.5 | whole record |
| 700 | 697.9 | -102.4 | whole record |
| 850 | 849.4 | -98.3 | whole record |
| 1000 | 999.4 | -93.2 | after the first period |
| 1200 | 1195.2 | -88.9 | after the first period |
| 1300 | 1287.0 | -86.7 | after the first period |
| 1400 | 1354.4 | -77.6 | after the first period |
| 1600 | 1485.4 | -68.8 | after the first period |
| 1800 | 1667.1 | -65.4 | after the first period |
| 2000 | 1802.8 | -62.0 | after the first period |

At 1000 and 1200 mVpp the whole-record check refuses the input, as it should, since the
kicked first period leaves the pins' waveform. The -55 dB of the thd row holds to the
2000 mVpp input, 1.8 Vpp out, with 7 dB to spare; on the first OTA it held with 0.3 dB at
about 1.5 Vpp out (`make thd-level` at commit 2fa4db3). Only the THDs at 850 mVpp (whole
record) and 1000 mVpp (after the first period) are measured; the others are bounds, where a
harmonic is not resolved above twice the fit's floor and is counted at that floor (the
post's note), so the curve shows an upper bound of the distortion. It rises from 1400 mVpp, far
past the 500 mVpp full scale, and the output level falls behind the input as the output
stacks compress.

## Boosters and settling at full scale

At the carrier's 540 mVpp a phase edge kicks the summing nodes apart, one fold node rises a
few hundred millivolts above VCN and its booster pulls the cascode gate toward ground. The
carrier bench therefore records, for every phase from 28 us on, each booster's least output
and its time at or below 50 mV, each fold node's largest rise above VCN, and the settling
error of V1 and V2 over the last 100 ns of their updates and their hold phases (note
"Booster cut-off and settling at full scale"). At its own 10 ns step the bench leaves 11
accepted points in that window against the 12 it needs, so it prints that it cannot decide
the 1e-4 budget. `make boosters` (doc/runs, boosters, commit 63cb2d8, every drawn cell
extracted, the bias and the fill among them, no mismatch) decides it on a copy of the deck with the step held to 5 ns, held
at typical against the same copy at reltol=1e-4.

| Corner | Least booster output (mV) | Longest below 50 mV (ns) | Phases at or below 50 mV (of 72) | Settling error, V1 | Settling error, V2 | V1 in its hold phase | V2's time constant (ns) |
|---|---|---|---|---|---|---|---|
| typical | -4.9 | 86.9 | 42 | 6.5e-8 | 4.0e-5 | 2.9e-5 | 40.4 |
| slow_cold | -6.7 | 108.9 | 47 | 1.9e-6 | 2.8e-5 | 1.8e-5 | 40.5 |
| fast_hot | 4.7 | 65.6 | 36 | 1.3e-7 | 4.2e-5 | 3.1e-5 | 40.4 |
| slow_hot | -0.3 | 82.5 | 36 | 9.4e-6 | 6.1e-4 | 4.3e-4 | 53.3 |

The reference at reltol=1e-4 gives the same figures at typical within 3% (V2 4.1e-5, the
boosters 87.5 ns below 50 mV). On the present design the boosters cut off at every corner,
for 65 to 109 ns in half the phases, where on the first OTA they cut off at typical and
slow_cold only, for 23 and 34 ns. V2 settles with a time constant of about 40 ns at
typical, slow_cold and fast_hot, the plan's budget for the closed loop, and leaves 2.8 to
4.2e-5 of its step, within the 1e-4 budget but 8 to 92 times what the first OTA left (that
comparison is from the record at commit af043b1, before the bias was drawn and the cells
filled, which gave 2.7 to 4.6e-5). At slow_hot its time constant is 53.3 ns, and V2 leaves
6.1e-4 of its step in its update and V1 4.3e-4 in its hold phase, over the 1e-4 budget: that budget is missed at full scale
at slow_hot, and it stands open in signoff/pending (settling_full_scale). The z-domain
model, which holds each OTA to its small-signal crossing, leaves 9e-6 there (section
z-domain model), so the miss comes with the swing: the doubled compensation and the fill
load each OTA's output more, and the cut-off boosters slow the cascodes while they recover.
Which of these sets the 53.3 ns has not been split. THD at 540 mVpp holds the row at
-95.9 dB at slow_hot on the 5 ns copy, and f0 and Q come from small-signal ring-downs.

## Overload and recovery

The overload bench starts with both output pairs at VDD/2 and the summing nodes at VCMI,
drives three periods of f0 at 2000 mVpp differential, four times full scale and as hard as
the pins allow at 1.08 V, then a quiet input to 121 us. The burst must take an output to at
least twice its full scale in its second half, which it does by 2.38 to 2.39 times, so a
more linear stack is never refused as "not overloaded". The biquad counts
as recovered from the first sample after which V1 is on its fitted ring-down within
0.445 mV (a -55 dB harmonic of the full-scale peak) and every fold node and booster output
is on its track within 5 and 20 mV at the end of each phase. Each node's track is a cubic of
its own OTA's output in each phase, fitted over the 30 periods of the ring-down window, and
the node is judged only where that output is inside full scale, because past the knee the
stack leaves any track with or without a burst before it (notes "Overload bench and its
recovery figure", "Overload bench on the resized output stack" and "Bench starts and record
lengths"). The first judged sample of OTA2 falls 5.52 us after the burst. The 121 us record
gives the recovery of the 147 us one to the sample and f0 and Q within 0.001% and 0.03%
(`make overload-length`, doc/runs).

From run AN (every drawn cell extracted, the bias among them, no mismatch):

| Corner | recovery_us | linear_us | Overdrive | Fold and booster departure in the burst (mV) | f0 after (kHz) | Q after | cpu_s |
|---|---|---|---|---|---|---|---|
| typical | 5.523 | 0 | 2.38 | 10.7, 154.2 | 36.607 | 10.020 | 339 |
| slow_cold | 5.523 | 1.523 | 2.38 | 37.8, 219.2 | 36.607 | 10.021 | 329 |
| fast_hot | 5.523 | 0 | 2.39 | 1.2, 36.3 | 36.605 | 10.015 | 314 |

A steady 1250 mVpp sine with no burst (`make overload-steady`, schematic, commit 7134861)
passes the same criterion at typical and slow_hot with its worst node at 0.2 and 0.9% of the
misfit allowed, and past full scale it leaves the track by the same amounts as the record
after the burst (BOOST2N 236 against 243 mV at slow_hot), so the criterion tells memory from
the stack's static curve.

At slow_hot the knee of V2 lies at about 0.55 V against 0.72 V at slow_cold and 0.75 V at
fast_hot. A burst long enough to overload those two corners leaves V2 past slow_hot's knee
well into the ring-down, and each V2 peak there kicks V1 off its ring-down: 14.52 us of
recovery on the schematic (`make overload OVERLOAD_VIEW=schematic`, commit 7134861), with
the fold nodes and boosters back at 5.52 us. The overload rows therefore run at the three
corners of the lock and stand open at slow_hot in signoff/pending.

The railed starts of `make overload-latched` (doc/runs, overload_latched, commit 306a9cf,
the mended macro's flat extraction, no mismatch) start once from the top rail and once from the
bottom, at typical, slow_cold, fast_hot and slow_hot, and the record fails a railed start
whose common modes are not back within 20 mV by 20 us. With the refresh of the present CMFB, which moves the output common
mode two thirds of the way to VCMO each phase, the output common modes come back within
20 mV in 2.99 to 4.99 us from either rail, against 16 to 26 us with the first CMFB. The
summing nodes then take 9.49 to 11.99 us from the top rail and 16.99 us from the bottom
(10.49 and 14.99 us at slow_hot): they are carried with the outputs through the
integrating caps, overshoot VCMI and are taken back by the branches' top-plate resets at
about 15% a clock period (the overshoot of about 120 mV and that rate were read on the
record of commit 821e861 and not read again). After either railed start the overload burst
recovers in 5.523 us at typical, slow_cold and fast_hot with f0 and Q as after a set start,
and in 9.523 us at slow_hot (f0 36.583 kHz and Q 9.955, fitted from the recovery on), as
the overload rows' own runs there do, so the record exits with a failure there (note "CMFB refresh and the VCMO path of the
supply spur"). The railed-start bound of this datasheet is therefore 20 us, and the 8.7 us
of the overload rows is met by the burst of those rows, which does not rail the common
modes.

## Stray insensitivity on the layout

Every branch is stray-insensitive: its top plate switches between VCMI and a summing node
that the OTA holds at VCMI, and its bottom plate between low-impedance nodes, so the plate
capacitance of the drawn arrays should move neither f0 nor Q. On the redrawn networks
(`make extracted-cost`, doc/runs, extracted_cost, typical, no mismatch, before `make
ratios` moved the fractional squares by up to 30 nm) the schematic networks give
36.5995 kHz and 10.0007 against 36.6076 kHz and 10.0212 on the extraction, with its shield
and fill. f0 moves by 0.022% and Q by 0.20%, the Q mostly from the capacitance between each
capacitor's top and bottom plates, which is a ratio error of b and d against C1 and no
stray (section Layout). Both runs solve 1468 equations, so the fill and the shield add no
nodes to the merged extraction. Since `make extracted` also merges the live capacitor units
on each pair of plates, the extraction has 520 fewer nodes, one behind each unit's series
resistor, and f0 and Q moved by under 0.0004% (`make capacitor-merge`, doc/runs).

On the first drawing of the networks (run AC) the shift was 0.003% in f0 and 0.24% in Q,
and `make strays`, which adds 50 fF to every summing node, every top plate, every bottom
plate and every output of both extracted networks (24 nets, doc/runs, strays), moved f0 by
0.0006% and Q by -0.008% at typical, against bounds of 0.05% and 0.5%. `make strays` was
not run again on the redrawn networks.

## Switches and drivers

The switch bench and the driver bench are the benches of the usvar_network and
usvar_driver configurations, whose locked rows (network_settling and driver_gap) they
feed. `make switch` and `make driver` record them on the extracted networks and driver at
four corners (doc/runs, switch_* and driver_*), and `make switch-vcmi-high` records the
switch bench at slow_cold with VCMI 40 mV above nominal (doc/runs, switch_vcmi_high).

The switch bench drives each branch through a network port in the phase where that port
reaches a summing node or VCMI through that branch alone, and reads its series RC from the
real part of the port admittance at two frequencies two octaves apart around the RC's own
corner. It therefore counts every plate that the branch charges and none of the
capacitance on the port itself (C1 on OUTP). The real part that the port's held capacitors
give alone, measured once with every switch open, is taken off first: with the capacitor
units merged, C2's series resistor of 55 mOhm reached 2.5 mS at 1 GHz on LPP and gave a
false corner (note "Capacitor units merged, and the switch bench that saw their series
resistor"). The gates are swept over the output swing
(VCMO plus or minus 175 mV) in 5 mV steps, with the summing-node switches 20 mV either side
of VCMI every 25 mV.

| Figure | typical | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|
| Branch b, series resistance of gate and switch (ohm) | 1,857 | 6,054 | 1,257 | 3,793 |
| Branch d (ohm) | 1,915 | 6,209 | 1,349 | 3,897 |
| Branch a (ohm) | 351 | 983 | 254 | 697 |
| Branch c (ohm) | 168 | 504 | 123 | 328 |
| Largest branch RC (ns), network_settling at most 10 | 2.02 (a) | 6.60 (c) | 1.30 (a) | 4.44 (a) |
| Largest branch RC with VCMI at 0.34 V (ns), `make switch-vcmi-high` | | 8.29 (a) | | |
| Early phase leads the late falling edge (ns) | 4.83 | 6.55 | 3.93 | 8.05 |
| Smallest gap between one phase's late and the other's early (ns), driver_gap at least 10 | 18.88 | 16.53 | 20.02 | 14.89 |
| Late phase 10-90% edge (ns) | 2.31 | 3.26 | 1.72 | 3.52 |

The switches are sized for the 1.2 times larger capacitors (note "Switches on the 1.2 times
larger capacitors"). The summing-node switches stay at 1 um (b and d), 4 um (a) and 8 um
(c), since their channel charge follows VDD, and the transmission gates take the width:
18u/24u for b and d, with the NMOS as one 18 um finger, 144u/189u for a and 216u/288u for
c. With VCMI 40 mV high the summing-node switches carry the whole rise, and branch a reads
8.29 ns against 6.58 ns for the slowest branch at nominal VCMI on the same record (6.60 ns in
run AN, with the fill and the parasitics at the corner).

The branch capacitances that the switch bench reads include their plates, for example
0.970 pF for b and 13.08 pF for c at slow_cold in run AN, where the cap_cmim units alone
give 0.869 and 12.15 pF. The shield, the fill and the plates add them. On the network schematics the
same bench gave 6.50 ns at slow_cold and 8.16 ns with VCMI high.

The switch and driver figures are run AN's; the VCMI-high figure is from `make
switch-vcmi-high` on the redrawn networks before `make ratios` moved the fractional squares
by up to 30 nm and before the bench took the held capacitors' real part off, which moved
network_settling at slow_cold from 6.5838 to 6.5842 ns on the same netlist. The driver's
delay caps are 6.5 um, which hold the early phase's lead within 3.93 to 8.05 ns at the four
corners. The wider gates of the networks, and now of the next stage's copy too, slow the
late edges to 3.52 ns at slow_hot against 2.63 ns on the first gates and take the gap from
15.92 to 14.89 ns there (3.41 and 15.13 ns in run AI, before the fill and the corner's
parasitic factor). At ff, 1.32 V,
-40 C the lead was 2.76 ns on the former gates (note "Driver lead at slow_hot") and was not
run again. The driver bench loads the drivers with both extracted networks, both CMFBs (the cell's
schematic, so that a change to its switches reaches the bench; note "Driver bench loaded by
a stale copy of the CMFB switches"), the next stage's input branch, named in the bench as a schematic copy, and
150 fF of estimated wiring on each phase line, the same estimate that
usvar_wires places between the blocks. Its copy of the next stage's branch b, like the
fixture's next stage on each output, is the drawn branch (18u/24u gates, 1 um switches),
and tests/benches/test_next_stage.py holds both copies to the schematic.

## Layout

Every block is drawn, by layout/usvar_core.py (the OTA and the CMFB),
layout/usvar_networks.py (both switch networks), layout/usvar_driver.py (the phase
driver) and layout/usvar_bias.py (the bias distribution). The areas are signoff's figures.

| Cell | Size (um) | Area (um2) | Extracted devices | Simulated | Live MIM (um2) | Dummy MIM (um2) |
|---|---|---|---|---|---|---|
| usvar_ota | 74.06 by 205.06 | 15,187 | 197 transistors | 23 (7 dummies with all four terminals on one net left out) | 2,703 | 0 |
| usvar_cmfb | 85.7 by 64.2 | 5,499 | 24 transistors, 6 cap_cmim | 24 and 6 | 1,656 | 0 |
| usvar_network1 | 483.6 by 297.6 | 143,922 | 168 transistors, 415 cap_cmim | 36 and 8 (159 dummy units left out, 256 live units merged into 8) | 54,824 | 8,123 |
| usvar_network2 | 469.3 by 295.6 | 138,734 | 180 transistors, 402 cap_cmim | 12 and 4 (126 dummy units left out, 276 live units merged into 4) | 59,892 | 6,473 |
| usvar_driver | 27.1 by 29.1 | 789 | 24 transistors, 2 cap_cmim | 24 and 2 | 84.5 | 0 |
| usvar_bias | 70.06 by 57.56 | 4,033 | 71 transistors | 35 (5 dummies left out) | 0 | 0 |

The two networks take 282,656 um2 together, 38% less than the 456,900 um2 of the first
drawing. All the IP's MIM, both networks, both OTAs, both CMFBs and both drivers, comes to
138,200 um2, 14,596 of it dummies, against the chip's recommended 174,800 um2 (MIM.gR).
The OTA grew by 25.8 um in height when its output compensation was doubled to two 2 pF caps
of 25.8 by 51.6 um (section Noise).

![usvar_ota](usvar_ota.png)

![usvar_cmfb](usvar_cmfb.png)

![usvar_network1](usvar_network1.png)

![usvar_network2](usvar_network2.png)

![usvar_driver](usvar_driver.png)

![usvar_bias](usvar_bias.png)

The OTA is drawn as two mirror images about one vertical axis inside a substrate ring. The
left half carries the P-side nets and the right half is the same drawing with every net
exchanged for its partner, so each differential net has a line of its own in each half and
a Metal4 column on each side of the axis, the two joined by a Metal3 strap between shield
lines. That puts the VBN and CMC columns on both sides of the fold nodes and both quad
rows' gate lines in the same order. The input pair is two rows of six two-finger units
(ABBAAB over BAABBA) in a well on the tail, the sinks two rows of sixteen one-finger units,
the cascodes and loads one row each (ABBA BAAB), and the tail three rows of 20, 18 and 20
fingers, every array with its centroid on the axis and dummies at its ends. The booster
pairs and mirrors are one finger each, so each pair sits between two dummies with its
sources facing rather than interleaved, and both mirrors share one row about a dummy on the
axis. Every dummy has all four terminals on one net, which LVS leaves out. The CMFB keeps
its floor plan at its new sizes, the 0.5 pF refresh caps in two columns a side with their
switches beneath and the 0.25 pF sense caps above.

Each network is drawn as its left half and placed with its own mirror image about the
vertical axis, the right half carrying every net's partner, the same way as the OTA. Every
capacitor is an array of 14.8 um cap_cmim units on an 18.2 um pitch, with the schematic's
fractional units as smaller squares, and a column holds units of one half only. C1 and C2
stand in nine columns a side of twelve rows. Network 1 has a, b and d stacked at its
centre, a in three column pairs and b and d in one row each, and network 2 has c at its
centre. The column heights, the side of each column's P half and the columns' distance
from the axis put every capacitor's P and N centroids on the axis (within 1 nm, by
capacitance), and the mirror image puts them at one height. Every live unit has a MIM edge
3.4 um away on each side, another unit or a dummy 2.6 um wide, except beside a fractional
square, and every dummy has both plates on VSS. A VSS plate on Metal5 covers the rest of
the body, so every exit runs under VSS.

The summing-node edge is the top: every top plate leaves upward, on the stack through its
corridor and a channel beside it, to tracks that carry the summing nodes and top plates,
then the summing-node switches, then P1E, VCMI and P2E, each between VSS tracks. The
driven plates leave downward to the outputs' and bottom plates' tracks and the transmission
gates, each PMOS in a well of its own between ptap rows, then INP or LPP, the late phases,
VCMO between VSS tracks, and VDD. A pair whose units stand on both sides of the axis changes
its two levels there. A TopMetal2 shield on VSS covers every array and the top tracks, and a
VSS mesh of Activ, GatPoly and Metal1 to Metal4 stripes fills the body under the arrays, its
Metal4 only under Metal5. An OTA can sit above the top edge with its axis on the network's.
The driver is one column an inverter along the chain from PH to LATEB, with its two delay
caps below. The pictures are drawn from the GDS by `make layout-pictures`.

The bias is drawn in matched rows, every device in one orientation with dummies at the row
ends. The NMOS sources on IBIAS stand in two rows ordered D R P1 P2 V1 R R V2 P2 P1 R D (R the
reference, P the PMOS references of each set, V the cascode-gate sources), the sink-gate
replicas in one row D xnbias1 xcmref xnbias2 D with the CMFB reference diode on the cell's
axis, each set's VCN pair side by side on either side of that row, and the VBP feeds in one
row of sixteen 8u/2u units, set 2 mirroring set 1, with their cascodes above them (note
"Bias layout").

Every cell carries VSS fill on Activ, GatPoly and Metal1 to Metal4 (the bias to TopMetal2),
drawn by one routine of layout/drawing.py, which ties every piece to VSS through cuts onto
shapes already on VSS and drops any piece that cannot reach one, so no fill floats. The
networks take theirs in both switch bands between the tie rows, mirrored with the half cell;
the summing-node band is filled only from 3 um beyond its outermost switch, because fill
beside the reset switches pushed P1E and P2E apart at VCMI to 8.3 and 7.1%. The OTA is
filled beside its rows out to the ring and under the compensation caps, the CMFB above its
n-tap row (under its refresh caps the fill stops at Metal1, because those bottom plates
switch between VCMO and an output), the driver below its p-tap row and the bias around its
matched rows. No fill lies in a matched array or on the top metals over a top plate or a
summing-node track (note "Fill of the drawn cells"). Each cell's extraction, and so every
row, network_settling, the mirror checks and the tie distances, sees its fill. `make
density` runs the kit's density deck on each cell and sums the densities over the cells'
area, each OTA, CMFB and driver counted twice (doc/runs, density):

| Cell (count) | Area (um2) | Activ | GatPoly | Metal1 | Metal2 | Metal3 | Metal4 | Metal5 | TopMetal1 | TopMetal2 |
|---|---|---|---|---|---|---|---|---|---|---|
| usvar_network1 (1) | 143,910 | 36.70% | 15.92% | 41.59% | 41.69% | 45.38% | 42.40% | 66.31% | 36.14% | 68.75% |
| usvar_network2 (1) | 138,725 | 37.20% | 16.50% | 42.49% | 42.39% | 45.49% | 42.56% | 66.00% | 40.83% | 67.78% |
| usvar_ota (2) | 15,187 | 46.26% | 23.51% | 30.26% | 22.47% | 19.62% | 22.44% | 19.21% | 17.45% | 0 |
| usvar_cmfb (2) | 5,499 | 27.18% | 11.15% | 33.29% | 12.81% | 18.91% | 12.94% | 34.97% | 29.79% | 0 |
| usvar_driver (2) | 789 | 24.70% | 11.30% | 28.32% | 20.04% | 19.77% | 20.32% | 18.24% | 11.58% | 0 |
| usvar_bias (1) | 4,033 | 36.20% | 18.47% | 36.92% | 38.66% | 43.84% | 49.78% | 48.95% | 38.94% | 33.22% |
| Sum | 329,617 | 37.41% | 16.71% | 40.53% | 39.11% | 42.03% | 39.63% | 60.35% | 36.10% | 58.95% |
| Kit's minimum (maximum) | | 35% (55%) | 15% | 35% (60%) | 35% (60%) | 35% (60%) | 35% (60%) | 35% (60%) | 25% (70%) | 25% (70%) |

The cells together meet every minimum of the kit's deck, so the macro meets them at
whatever area its floorplan takes once its channels and ring are filled to the same. The
networks and the bias meet them on their own, while the OTA, the CMFB and the driver, whose
rows and routing leave little room, fall short on some layers and lean on the networks.
Metal5 sits at 60.35% over the cells, just over its 60% maximum, because the networks'
bottom plates alone cover 66% of each, which the macro's other area brings under 60%.

### The macro

The whole biquad is one macro, usvar_biquad, which layout/usvar_biquad.py places and wires
from the cells' own GDS with explicit routes. Network 2 sits at the bottom and network 1,
mirrored about the x axis, at the top, so that both summing-node edges face a band between
them. The band holds two rows that mirror each other about its centre line, each with its
integrator's driver, CMFB and OTA from west to east, the OTA turned so that its input end
faces the bias, which straddles both rows at the east end with one set of lines toward each
OTA. Each summing-node pair leaves its network's east edge, runs side by side down the east
channel, along the channel between the network and its row and down the gap beside the
bias, then along the OTA's axis on Metal5 to its input lines, under a grounded TopMetal2
shield drawn from the routes themselves, 2 um beyond each side, and over whatever the
networks and the OTA leave open of their summing-node and top-plate shapes (the OTA's input
gates and the networks' switch contacts at the band's edge). The phase lines, VCMO and VCMI run in
the west channel, each reference between two VSS columns, and cross no summing node. Each
output pair runs up from its OTA to the channel over its row and west to the west channel,
with a branch into its CMFB split at the CMFB's axis, and the CMFB's control line CMC
runs on the midline between the two lines of its pair. Both output risers span the whole
OTA on Metal5, the one that ends first as a stub, and the input pair runs in the band over
network 1 between full-width VSS guard lines, so that each line of a pair sees the same
metal. INP/INN, LPP/LPN and OUTP/OUTN each
run to the axis of the network they enter and split there, so both lines of a pair cover
the same length, and the late tracks get stubs of equal length at the edge they do not
leave by, so that both lines of a split cross the same metal. The VSS ring is TopMetal2 over
the VDD ring on TopMetal1; each block's VDD is its own labelled TopMetal2 strap down to the
VDD ring, and VSS straps join the VSS ring. The channels and the ground under the ring carry
VSS fill on Activ, GatPoly and Metal1 to Metal4, tied to a Metal4 line under the VSS ring,
and none lies within 1 um of a shield (note "Macro floorplan and its first drawing").

![usvar_biquad](usvar_biquad.png)

| Figure | Macro |
|---|---|
| Size | 533.07 by 800.12 um, 426,520 um2 (0.4265 mm2) with its ring |
| Cells in it | 329,617 um2 (77.3%) |
| Live MIM | 123,605.5 um2 (with 14,596 um2 of dummy units, 138,200 um2) |
| Extracted | 909 transistors merged into 235 (10 dummies left out), 285 dummy capacitor units left out, 556 live units merged into 36, 1,126 wiring capacitors |
| Densities (kit's deck over the macro, `make delivery` at commit e66cae4) | Activ 38.29%, GatPoly 17.10%, Metal1 42.01%, Metal2 41.13%, Metal3 42.85%, Metal4 41.03%, Metal5 46.79%, TopMetal1 31.27%, TopMetal2 49.39% |

| Pin | Edge | Layer |
|---|---|---|
| INP, INN | west, top corner | Metal3 |
| PH1, PH2 | west, at each driver | Metal2 |
| VCMI, VCMO | west | Metal3 |
| OUTP, OUTN | bottom, on network 2's axis | Metal4 |
| LPP, LPN | top, on network 1's axis | Metal4 |
| IBIAS | east | Metal3 |
| VSS | the ring, west edge | TopMetal2 |
| VDD | east edge, through a gap in the VSS ring | TopMetal2 |

Magic writes the abstract (`make lef`, build/lef/usvar_biquad.lef): each pin on its own
metal and one obstruction a layer over everything else, the ring, shields and fill among
it, so that no chip route crosses a shield. signoff checks it in the usvar_macro
configuration.

Decks that close the loop through usvar_biquad (ringdown, carrier, psr, startup, overload)
run on the macro's flat extraction, fingers merged, dummy units left out and plain
capacitors scaled by cap_cpara as the cells' are. The held-phase decks (ota, core), the
noise estimate and the model's block runs break loops at block ports that the macro joins
into single nets, so they run on the cells' extractions with the wiring between the cells
written from the macro's extraction into circuits/usvar_wires.spice (`python3 -m
usvar.layout.macro_wiring ... --write`). It holds every net that the macro wires between
blocks with 1 fF or more, the CMFB controls, the booster joins, the bias lines and the
references among them, each line scaled by cap_cpara as the extraction's plain capacitors
are, and `make macro-wires` holds each line within 10% of the extraction and fails on a
wired net that the file leaves out. The model's transistor ring-down runs the cells with
the same wiring (the metered copy of the top level), as its held decks do. One run of the model bench at typical on each side of that change
(commit 6ce2bfd against 4962379, schematic wiring, extracted cells) put V1 within 0.17 uV
of the run without the wiring on a 135 mV ring, and q_error_pct at -0.2051 against
-0.2052. On the macro the
ring-down costs what it costs on the cells (75.18 against 75.25 CPU-s at typical, 914
against 934 circuit equations, doc/runs, macro_cost).

What the macro's own wiring moves, against the cells with the estimated wiring (20 fF on
each summing node, 40 fF on each output, 150 fF on each phase line) in run AN:

| Figure | Cells, estimated wiring | Macro | Record |
|---|---|---|---|
| Ring-down f0 and Q at the twelve combinations, no mismatch | 36.6059 to 36.6084 kHz, Q 10.0125 to 10.0259 | within 0.1 Hz and 0.0001 of Q of the cells at every combination | doc/runs, closed_loop_range and macro_ringdown_range |
| Supply spur, five samples a corner, worst and best (dB) | typical 58.4 to 67.2, slow_cold 56.3 to 67.6, fast_hot 56.4 to 64.5, slow_hot 58.0 to 66.1 | typical 57.0 to 66.5, slow_cold 55.3 to 64.0, fast_hot 56.7 to 70.3, slow_hot 56.9 to 65.8 | runs AN and AO |
| Supply spur at typical, no mismatch | 1.14 uVpp (84.9 dB) | 1.96 uVpp (80.2 dB) | psr at typical on both views, by hand |
| Noise estimate (uVrms), typical at 27 and 85 C, fast_hot, slow_hot | 89.7, 98.2, 102.3, 94.5 | 89.3, 97.8, 101.8, 94.2 | runs AN and AO |
| Wiring on each summing node, each output and each phase line (fF) | 20, 40, 150 | about 20, 280 to 300 and 75 to 190 in all, of which 9.3 to 10.3, 188 to 204 and 25 to 108 to VSS | make macro-wires, circuits/usvar_wires.spice |

The summing nodes' wiring is what the estimate held, and the outputs carry seven times it,
most of it the long runs down the west channel and under the networks to the splits, which
the OTAs drive within their settling budget (the rows hold with their margins). The noise
falls by 0.4 uVrms because each summing node sees half the stray the estimate gave it. The
supply spur's samples draw other mismatch, since the draws follow the netlists, and the
worst moves 1.1 dB; without mismatch the macro's spur is 0.8 uVpp higher, the VDD ring and
straps coupling to the blocks' nets, still 60 dB under the row's 0.1 mVpp. The stray
record (make strays) adds capacitance to nets of the networks' own extraction and was not
run on the macro.

The macro's balance is judged by what each asymmetry does at V1. `make macro-mirror`
(python3 -m usvar.layout.mirror) holds each differential pair's total capacitance within 1%
of its partner's, and carries every coupling of a differential net, less its mirror image,
to V1 through the transfer of its kind of victim: for a summing node, a top plate switched
onto one or a net inside an OTA, the charge onto the integrating capacitor (5.81 uVpp at V1
per fF of imbalance at 20 mVpp on integrator 1's, 4.17 on integrator 2's, from the loop's
charge equations); for a driven net, the divider of the coupling against the net's own
impedance at f0 (the bench's 1 kohm source on the input pins, the OTA's closed loop at its
6.3 MHz crossing on the outputs) and the net's gain to V1. The errors of one victim from the
nets that carry the supply's ripple (VDD, IBIAS, the bias lines, CMC, the references, the
tails) add in magnitude against 2 uVpp, a tenth of the stretch row's spur, and those from
the clock lines' edges against 10 uV of step at the sampling instant. `make macro-shields`
traces every summing-node and top-plate shape from the labelled ports of the GDS and holds
it under the VSS TopMetal2, and holds the two routes of each pair within 2% of each other
on every layer. All three run in CI. The figures below are from the present drawing
(doc/runs, macro_wiring_balance, macro_references and macro_shields, commits c949fb4 and
e66cae4, the macro's extraction).

| Check | Worst | Bound |
|---|---|---|
| Pair totals (X1, X2, OUT, LP, IN and the 26 pairs inside the cells) | OUT 0.84%, IN 0.12% (7.12% on the first drawing), X1 0.00%, X2 0.03% | 1% |
| Ripple at V1 from the supply's nets, per victim | LP 0.695 uVpp (VDD 845 aF and VBP2 690 aF of imbalance), the OTA1 fold nodes 0.278, OUT 0.095, X1 0.081 | 2 uVpp |
| Clock step at V1, per victim | X1 0.007 uV (P2E, 1.7 aF) | 10 uV |
| Net charge of the six clock lines on each reference at a phase change | VCMO 3.71 fC, VCMI 0.34 fC, VCMREF 0.001 fC | 6 fC |
| Left at the sampling instant on the port table's decoupling | VCMO 17.6 uV (0.03 uV of it differential), VCMI and VCMREF under 0.001 uV | 30 uV |
| Summing-node and top-plate shapes outside the VSS TopMetal2 | none (4 summing nodes, 8 top plates) | none |
| Route length of each pair on one layer | 1.64% (X1 and X2 on Metal5) | 2% |

The first drawing of the macro missed the pair totals on IN (the INN riser had 17 fF more to
VSS than INP, from a fill stripe beside it alone) and 2 uVpp on LP (3.45 uVpp, the input
risers and CMC2 running beside LPN), and its shields, drawn as literal boxes, left 19.8 um2
of each OTA's input gates and the networks' switch contacts at the band's edge open (notes
"Macro shields drawn from the routes" and "The macro's mirror and reference records by
effect").

| Check | Figure | Record |
|---|---|---|
| Worst distance from an active to a tie of its kind, OTA | 11.2 um (N+), 15.1 um (P+) | `make tie-distance` |
| Worst distance, CMFB | 8.0 um (N+), 7.1 um (P+) | `make tie-distance` |
| Worst distance, networks | 7.7 um (N+), 17.4 um (P+, the 288 um PMOS of c) | `make tie-distance` |
| Worst distance, driver | 3.0 um (N+), 4.8 um (P+) | `make tie-distance` |
| P and N plate nets of the networks, wiring in all | 0.16% apart at worst (b_top_p against b_top_n, 87.53 and 87.67 fF) | `make network-plates` |
| Each coupling of a network's differential net against its mirror image, above 10 aF, within 1% | 0.65% at worst (b_top_p to a_bottom_n against b_top_n to a_bottom_p), network 2 0.02% | `make network-plates` |
| Worst distance, bias | 7.9 um (N+), 13.5 um (P+) | `make tie-distance` |
| P1E and P2E to each reference, within 10% of each other and under 5 fF, and every clock line under 5 fF to each reference its cell touches | VCMI 0.330 and 0.346 fF (network 1), 0.188 and 0.185 fF (network 2), VCMO under 10 aF in the networks; CMFB 0.068 and 0.071 fF to VCMO, 0.038 and 0.038 fF to VCMREF; largest line network 2's P2LB to VCMO, 4.80 fF | `make network-references` |
| Net charge of the clock lines on each reference at a phase change (VDD times the rising lines' couplings less the falling lines'), both networks and both CMFBs | 2.41 fC on VCMO at each change from phase 1 to phase 2 (the other sign back), a 120 uV step on its 20 pF and 11.4 uV left at the sampling instant one phase later; VCMI 0.015 fC, VCMREF under 0.01 fC | `make network-references` |
| VDD strap on TopMetal2 2 um from the shield, along its top edge or below the branch arrays | the supply spur of typical samples 1 and 2 moves by 0.47 dB at most (66.55 and 71.15 dB without) | `make network-straps` |
| Differential pairs of the OTA, wiring in all | 0.00 to 0.01% apart | `make wiring-balance` |
| Each coupling of a differential net against its mirror image, above 10 aF | 0.12% at worst (INP and INN to VSS, 1268.8 against 1267.3 aF) | `make wiring-balance` |
| Differential pairs of the CMFB | 0.00% | `make wiring-balance` |
| TAIL well junction to the substrate, left out by Magic | 72 fF at 0.70 V on the first drawing, the well now 693 um2 against 686 | `make tail-well` (not rerun) |

The wiring figure of each net is its capacitance to VSS (the substrate node) plus its
coupling to every other net, from Magic's extraction. Couplings of 10 aF or less on both
sides are printed but not held to 2%, the largest being CASCODEP to CMC at 7.4 against
7.1 aF. The FOLD to VBN and FOLD to CMC couplings that differed by 16 and 19% on the first
drawing are now equal (4961.1 and 3962.4 aF on each side), as are INP and INN to VDD
(50.4 aF each). The kit's latch-up rule asks that every part of an active lie within 20 um
of a tie, which its deck checks only for the nearest part, so the distance is measured from
the GDS. The input_gate_swap fault (one input unit's gate, and with it its mirror image,
on the other input) fails LVS with 15 layout PMOS against 13 in the schematic, and the
network_top_plate fault (C2's P-side fractional unit with its top plate taken out on its
own line to X2N, and by the mirror the N side's onto X2P) fails LVS in usvar_network. The
damping_short fault, drawn in network 1's layout and schematic alike, matches LVS and
reads 145.4 and 159.1 uVrms in the noise row at typical in run AN, 1.21 and 1.33 times the
row (`make fault-damping-short-drawn` read 155.0 and 169.7 uVrms on a build with the former
2 pF of compensation).

TopMetal2 sits just under its 70% over each network because the shield is slit in the
gaps between columns.

The extraction holds the plates that the schematics estimated (doc/runs, network_plates).
Each summing node carries 494 fF to VSS against 145.5 fF estimated, most of it the shield
over its top plates, each output 1,936 fF against 575 fF, most of it the fill's Metal4
under its bottom plates, and the branches' top plates 65 to 167 fF. Those plates are
switched between VCMI and the virtual ground, so they cost settling time and a little noise
but no ratio. Each capacitor also carries a little capacitance from its top plate to its
own bottom plate, 0.62 to 0.64% of C1, C2, a and c but 0.43% of b and d, so b and d are
0.19% low against C1, which the model, reading the cap_cmim units and the strays to VSS,
does not see.

## Power and run time

The supply power of every block, from `make power` at commit 63cb2d8 (a quiet clocked
transient of 40 us from set outputs and summing nodes, each block's VDD pin through its own
meter, averaged over 20 to 40 us; every drawn cell extracted, the bias and the fill of every
cell among them, the next stage as drawn on copies of the IP's phases, wire estimates
schematic, no mismatch, doc/runs, power_breakdown). The blocks add up to the supply meter
within 0.001%.

| Block | typical (uW) | slow_cold (uW) | fast_hot (uW) |
|---|---|---|---|
| OTA 1 | 169.0 | 148.4 | 188.8 |
| OTA 2 | 169.0 | 148.4 | 188.8 |
| Bias | 39.1 | 34.5 | 43.7 |
| Driver, phase 1 | 3.95 | 3.19 | 4.93 |
| Driver, phase 2 | 3.96 | 3.19 | 4.93 |
| Reference (10 uA into IBIAS) | 12.1 | 10.9 | 13.3 |
| CMFBs and switch networks (leakage) | under 0.01 | under 0.01 | under 0.03 |
| Supply meter (the power row) | 397.1 | 348.4 | 444.6 |
| VCMO divider of the bench, ahead of the meter | 36.0 | 29.1 | 43.6 |

Each driver draws 3.95 uW at typical against 2.4 uW on the first OTA's record, since the
wider transmission gates load the late lines more. The next stage's gates are charged by
the bench's copies of the phases, not by the IP's drivers, so they are not in these figures.

The power row's figure is the supply meter of the ring-down bench, 0.397 mW at typical in
run AN as in runs AI, AG and AD (0.396 mW in run AC), against 0.424 mW on the first OTA, since the
cascode branch fell from 21 to 13.3 uA. The 1.2 uW between runs AC and AD, which the wider
transmission gates and the redrawn networks bring, was not split between the blocks. It
holds every block and the reference, but not the bench's VCMO divider, which the sensor
chip provides. The psr bench's meters read 138.6 to 143.3 uA for each OTA over the five
typical samples of run AN.

CPU time of each run in run AR (a clean clone of commit 44336cb on an 8-core Intel Xeon at
2.00 GHz, otherwise idle), one ngspice thread a run, as `.ci/run` prints it (`python3 -m
usvar.reports.cputime`). A deck's figure is its ngspice process's own user and system time,
read from /proc by benches/cpu.sh at the end of the deck, and a command bench's is that of
the simulations it ran. ngspice's "Total analysis time" is elapsed time and read up to 1.3
times more on a loaded machine, so it is not used. Run AP (commit 0a4daf1, the first drawing
of the macro, its six configurations one after another on another machine) is given beside
it.

| Bench | Simulated record | Runs | CPU a run (s) | CPU in all (min) | Run AP (min) |
|---|---|---|---|---|---|
| ringdown (on the macro) | 44 us from set outputs and summing nodes, trtol=35, step at most 25 ns | 16 | 66 to 85 | 20.2 | 26.3 |
| psr (on the macro) | 90 us from set outputs and summing nodes, trtol=50, step at most 25 ns | 20 | 98 to 146 | 40.4 | 55.6 |
| carrier (on the macro) | 64 us from set outputs and summing nodes, trtol=50, step at most 10 ns | 4 | 100 to 116 | 7.3 | 10.4 |
| startup (on the macro) | 60 us, trtol=50, step at most 25 ns | 4 | 53 to 66 | 3.9 | 7.1 |
| overload (on the macro) | 121 us from set outputs and summing nodes, trtol=25, step at most 10 ns | 3 | 228 to 246 | 11.9 | 17.4 |
| ota | 10 us, the AC runs and the peak points | 4 | 51 to 92 | 4.6 | 7.3 |
| noise | 10 us, .noise and the differential loops | 4 | 34 to 42 | 2.5 | 3.5 |
| model | 10 us held, switches, 44 us ring-down | 4 | 101 to 114 | 7.1 | 11.4 |
| fault damping_short (noise) | as noise | 2 | 34 to 42 | 1.3 | 1.4 |
| bias_startup (usvar_bias) | 60 us | 4 | 57 to 74 | 4.2 | 6.5 |
| fault cmfb_reference_vdd (usvar_bias, startup) | 60 us | 4 | 68 to 85 | 5.1 | 7.0 |
| core (usvar_core) | 30 us and the AC runs | 4 | 40 to 50 | 2.9 | 3.7 |
| driver (usvar_driver) | 2.7 us | 4 | 25 to 27 | 1.7 | 2.2 |
| macro_q (usvar_macro, ringdown) | as ringdown | 4 | 77 to 86 | 5.5 | 5.9 |
| fault damping_short (usvar_macro, ringdown) | as ringdown | 4 | 69 to 77 | 4.8 | 6.2 |
| all | | 85 | | 123.4 | 172.0 |

`.ci/run` runs in lanes whose `-j` add up to the cores. The tests (1,152, 3.9 minutes) run
beside the build (2 minutes), then `signoff run` of usvar takes six cores while one core
runs the drawing's checks (81 s: the abstract, the wire load, the mirror and reference
records, the shields, the delivery copy and the fill trial), and the five drawn blocks'
configurations follow on the last two cores once the tests are done (usvar_macro 10.1
minutes, usvar_bias 5.6, usvar_core 2.0, usvar_network 1.7, usvar_driver 2.0). In run AR
the usvar lane took 22.9 minutes and the blocks' lane 21.3, and the whole run 25.8 minutes
and 150.1 CPU-minutes by its own `times` (user 148.3, system 1.8). Its 16 ring-down runs of
the usvar configuration took 76.9 CPU-s at the median, so the whole run took 117 of them
against the project's budget of 130 (Usvar architecture, section Budgets), which `.ci/run`
prints its ratio against without gating on it, since cost is measured, never gated. Run AS,
on commit c1e45c8 with the same circuits and benches, took 26.1 minutes and 148.7
CPU-minutes, with a median ring-down of 71.3 CPU-s (53 to 85), so 125 of them: the ratio
moves by several percent from one run to the next. Run AT, on commit 4a6ede6 with the
start-up decks' step held to 20 ns, gave every figure of run AR but one (bias_startup at
fast_hot 21.99 us against 20.99) in 25.1 minutes and 147.6 CPU-minutes, the usvar lane 21.7
minutes and the blocks' lane 20.2, its ring-downs 74.0 CPU-s at the median, so 120 of them;
its start-up runs took 76 to 100 CPU-s against 53 to 74 at 25 ns. Run AU, on commit d2eb2ae
with the same benches, took 22.1 minutes and 132.2 CPU-minutes, but its ring-downs took only
57.1 CPU-s at the median (50 to 68), so 139 of them, over the budget: the ring-downs moved
more than the whole run, and signoff/pending keeps the budget open (ci_cpu). Run AW, on
commit 83baefa with the psr deck's charge tolerance (a tenth to a fifth more CPU a psr run),
took 23 minutes and 137.9 CPU-minutes, psr's twenty runs 37.7 of them, and its ring-downs
51.8 CPU-s at the median (45 to 67), so 160 of them. CPU per run moves with the machine and its load: run AP's ring-downs took 83 to 94
CPU-s there, and the same commit's clean clone took 28 to 30 CPU-s a ring-down and 92.1
CPU-minutes in all on another 8-core machine, so the ratio, not the minutes, is the figure
of the design. The run before run AR on this machine (run AQ, commit 7808390) took 29
minutes and 169.2 CPU-minutes, 133 median ring-downs, with 10 nF of start-up decoupling and
no .nodeset in the held deck, whose start-ups and model runs cost 2.3 and 3.4 CPU-minutes
more (note "Two planted faults that stopped in the solver after the wire load was
completed").

The switch bench of usvar_network prints no CPU figure of its own, so its four runs are not
in the table, though `times` counts them.

Before the macro, the whole `.ci/run` of run AN took 34.6 minutes on eight cores and 163.2 CPU-minutes by its
own `times` (user 161.3, system 1.9), within the 170 CPU-minutes of the Usvar architecture
(section Budgets). Run AM, with the record beside it, took 39.8 minutes and 178.8
CPU-minutes, and run AL (commit c5b20cd, 1 nF in place of 10 nF of start-up decoupling, on
a machine otherwise idle until its last three minutes) 30.6 minutes and 141.8 CPU-minutes,
three of its start-up runs of usvar_bias having stopped short at slow_hot. The benches
that ran alike in runs AL and AN cost from 1% more to 25% less in run AL (psr 46.4 against
47.6 minutes, the model 8.7 against 11.6), and from 3% less to 39% more in run AM, so the
same code moves by more than the 6.8 CPU-minutes left under the 170 from one run to the
next. Leaving the dummy transistors out of the merged
netlists took about 7% off every closed-loop run (note "Start-up ramp and held peak points
after the bias was drawn"), against the bias's extraction and the fill, which had added
about 5% and 2% to a ring-down (side by side at typical). The tests (1025) took 4.0 minutes
of wall time.

The CPU came out of the clocked decks. The fixture's next stage had switched on six bench
pulses of its own, up to 7 ns off the clocks' edges, so each clock period held twenty
breakpoints of the transient where the two clocks make eight, and each breakpoint restarts
the step. In the clocked decks it now switches on copies of the IP's own driver outputs,
each through a 150 fF line, which took 23% of the Newton iterations out of a psr run; the
start-up, which had needed a 5 ns step through the supply ramp while those pulses swung the
full supply from time zero, goes through at 25 ns; and the carrier runs at trtol=50 (note
"Next stage on bench pulses"). The ring-down gained little: at trtol=50 three of its four
slow_cold runs stopped once the phases were copies, so it runs at trtol=35. The held-phase
decks keep the pulses. `make clocked-cost` held every figure of the benches as they stand to
the former ones at every row's corners and samples (f0 within 0.01%, Q within 0.3%, the spur
within 0.01 mVpp, the start-up within one clock period, the OTA figures within 0.0002 dB and
0.0006 deg) and ran the same 63 runs in 127.1 CPU-minutes against 156.1. The places left are
the psr runs (44.9), whose fit needs two periods of f0 after the ripple's first period and so
at least 84 us of record (the same fit over 1.5 periods moved a sample's spur by up to
0.021 mVpp), the overload (17.7) and the ring-down's 16 runs (21.9).
