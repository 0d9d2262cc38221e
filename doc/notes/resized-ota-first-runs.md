# First runs of the resized OTA

The OTA was resized for 1.08 V and 85 C (sinks 64u/2u, NMOS cascodes 80u/1u, loads 64u/2u
and PMOS cascodes 80u/0.5u at a 13.3 uA cascode branch, VBP at half the old density). The
first runs found several faults, one in the circuit and the rest in the benches.
Each is listed with its cause and fix.

## Output common mode 100 mV low

The first cut scaled every bias replica by width alone. The oppoint bench at typical then
stopped because a summing node's common mode lay 21 mV from VCMI, and the held outputs
sat at 0.498 V against VCMO at 0.601 V. The operating point showed the cause. The new VCN
put the fold nodes at 0.140 V, only 2 to 6 mV above the sinks' Vdsat, so the VBN sinks
carried 26.7 uA where their replica asked for 29 uA. The CMFB made up the rest on the CMC
sinks (37.3 uA), which needs its control 21 mV above VCMREF, and that offset costs about
100 mV of output common mode through the CMFB's low gain. The feeds did not scale with
width either: a single 19 um finger at VBP gave 0.192 uA/um where the reference's 12 um
fingers gave 0.215, and the two 8.3 um CMFB reference feeds together gave the same 3.66 uA
as the 19 um sink feed, where their widths asked for 13% less.

Every device on VBP is now made of 8u/2u units (the tail 58, the loads 8, the booster tails
3, the reference 3 and each feed 1 or 2), each feed's cascode has the OTA cascode's density
so that its drain sits where the loads' do, the VBN and CMC sinks are the same size with
equal feeds, and the two replica diodes are one sink finger scaled to the feed current.
VCN and VCP were then set by the length of the self-cascode's bottom device (3.75 um) and
the width of the VCP diode (3.7 um). At typical the summing nodes now lie 2.3 mV from VCMI
and the output common mode at VCMO.

## Booster crossing under the main loop's

With the cascodes twice as wide, the 88 fF booster caps put the lowest booster crossing at
13.4 MHz against a main crossing of 14.8 MHz at typical (ota bench, schematic). At 31 fF
(4.5 um square) it is 17.0 against 15.1 MHz at typical, 20.1 against 18.9 at slow_cold and
15.0 against 14.3 at fast_hot, with 64 to 65 degrees of booster margin.

## Common-mode loop read by voltage injection alone

At slow_cold the ota bench stopped because the common-mode loop gain never fell through
0 dB below 1 GHz. Printed at each decade, the voltage ratio at the CMFB control stayed
within 1.4 dB of unity with its phase near 0 degrees from 100 MHz to 1 GHz. That is the
ratio of the two capacitances on either side of the injection, not a loop: each control
now carries the gates of two 64u/2u sinks, more than the CMFB's own output holds, and a
voltage injection alone reads their ratio once the loop has died away. The bench now
injects a voltage and then a current at the control and combines them as it does for the
boosters (Middlebrook's method). At slow_cold the common-mode margin then reads 103.5
degrees on the schematic.

## Transient stops at the railed start

On the schematic at ss, 1.08 V, 85 C the carrier and overload benches stopped with
'timestep too small' (trouble with node vdd) at 1.23 and 1.24 us, while the outputs came
down from VDD and booster 1 sat at -4 mV. The same deck run to 3 us in place of 64 us got
through, so the stop depends on the step sequence and not on a state the circuit cannot
leave. The first sign-off run on the extracted resized OTA then stopped the same way in 7 of
the 9 ring-downs of the f0 row and 9 of the 15 psr runs (1.2 to 4.1 us), and the start-up at
slow_cold with its step held to 20 ns (2.6 us). A copy of the failing ring-down at typical
stopped at 2.608 us as it stood, with gmin at 1e-11 and with maxord=2, and got through with
the step held to 10 ns or at trtol=20. The start-up at slow_hot still stopped with 10 ns
(2.57 us) and got through at 5 ns, at trtol=20 or at reltol=1e-4. The carrier, overload,
ring-down and psr benches now hold the step to 10 ns and the start-up bench to 5 ns. The
carrier needs it for its THD anyway (note "V1's distortion at ss and 85 C"). In the sign-off
run that followed every run of those benches got through at all four corners.

## A psr sample started far off balance

In that run psr at fast_hot, sample 2, stopped on its live check: the decaying mode was
fitted at 218 mV where the input kick rings at 4.86 mV. V1 already read 303 mV at the first
point, so ngspice's first operating point of this draw had settled the two output pairs
apart, and the ring of that start hid the kick's. The psr bench now starts both output
pairs at VDD/2 with .ic, and all twenty samples then pass their live check.

## Held op of the ota bench at slow_cold

On the extraction at slow_cold one held op of the ota bench failed gmin and source stepping
and fell back on a transient op, which outran the bench's 20 minutes. With up to 1000
Newton iterations (itl1) it converges in 3.5 CPU-minutes for the whole run.

## Ota bench at four combinations of the operating range

In `make operating-range` the ota bench stopped in ngspice at tt, -40 C at both supplies
and at ff, 1.08 V at both temperatures: 'timestep too small' on a bench-only DC path (open1p,
open1c) or a start path's source (vlevel2c) 33 ns after a clock edge, or an op that gmin
and source stepping could not find. The stops fall at the same instants with the step held
to 10 ns. These nodes sit between a switch that is open through the transient and a 1 H
inductor, which makes them stiff. Copies of the deck were run at tt and ff at both supplies
and temperatures. At trtol=10 three of the four got through and ff, 1.08 V, -40 C stopped
at 3.03 us. At reltol=1e-4 all eight got through, and the four that had run before gave
the same least gain at the peaks within 0.002 dB (78.155, 81.355, 83.884 and 79.377 dB),
at about 1.5 times the CPU. With the bench itself at reltol=1e-4, though, the sign-off
run on a clean clone stopped at typical, where an op failed gmin and source stepping and
the transient op that followed stopped too. The bench therefore stays at reltol=1e-3,
which got through at all four corners of the sign-off, and the four combinations keep no
gain figures in the record. From the reltol=1e-4 copies their least gains at the peaks are
82.3 and 84.5 dB at tt, -40 C (1.08 and 1.32 V), 82.1 dB at ff, 1.08 V, -40 C and 77.6 dB
at ff, 1.08 V, 85 C, all above the 62 dB of ota_gain_peak. A bench path that the solver
steps through at every combination and tolerance is still to be found.

## Held op of the oppoint bench at tt, 1.32 V, -40 C

The op at the negative peak failed gmin and source stepping there, so the combination had
no figures. With up to 1000 Newton iterations (itl1) every held point of the twelve
combinations converges.
