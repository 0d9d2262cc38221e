# Extracted core stops in its first time step

## What happened

The core bench ran on the schematic OTA with the drawn CMFB (89.4 deg at typical), but with
both cells extracted its transient stopped at 6e-14 s with 'timestep too small' on node vdd.
The ota bench of the whole biquad, run with both cells' layout keys set, stopped the same way
at its initial time point (`signoff sim signoff/usvar.toml ota --corner typical --samples 0`).

## Cause

The first operating point, with the summing nodes and the CMFB control floating, lands
with both boosters latched off. Each fold node sits near 1.04 V, so the booster's input
device is cut off, its mirror pulls the cascode gate (GATEP, GATEN) to ground, and both
outputs sit at VDD. This is a second equilibrium of the boosted cascode, and the clocked
CMFB pulls the OTA out of it within about 5 us once the transient runs. The schematic
starts from the same latched point and recovers. With the extracted netlist (junction
areas and wiring capacitance) ngspice could not take the first step out of it. Removing
either the wiring capacitance or the junction areas from a copy of the netlist let the
run start, so no single element of the extraction is at fault.

## Fix

The core bench sets `.nodeset v(xota.gatep)=0.6 v(xota.gaten)=0.6`, which steers the
operating point away from the latched state. The transient then starts at every corner,
and the held operating point still has to agree with the transient within 5 mV. The ota
bench has no such nodeset yet, so it does not run on the extracted cells.
