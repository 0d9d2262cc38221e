# ota bench started from a railed operating point

## What happened

With the new OTA in place, the ota bench first failed its stimulus check (VCMO averaged
0.618 V over the clocked record at typical, 3% high). After a 0.6 um change to one bias
device it stopped at the first phase edge with 'timestep too small' (trouble with node
vdd). Once the start was mended it stopped in the same way at 4.53 us and then at 140 ns
at slow_cold, and at 23 fs in one mismatch sample at typical. The oppoint bench, which
runs the same clocked record, failed in the same places.

## Cause

The deck altered the dc value of vph1 before the transient, meaning to find the starting
point with the phase 1 switches closed. ngspice-45 does not do that. An op analysis takes
a source's dc value, but the operating point that starts a transient takes the value of
its waveform function at time zero, so PH1 was at 0 V there (a two-source deck shows it).
Both phases were low and every switch open, the summing nodes and CMFB controls were held
by rshunt alone, and every output started at VDD. The CMFB then pulled the common mode
down at about 40 mV/us and pumped charge into VCMO through the switches.

The later failures came from the bench's own DC paths. Each is a 1e12 H inductor behind a
switch that stays open through the transient, but the inductor's branch equation is in
the matrix all the same, and with steps of picoseconds its coefficient (L over the step)
reaches 1e26. Whether a run failed then came down to chance: the order of two
lines in the netlist, the cap on the step, a mismatch sample, or a 10 pF cap on the supply
node turned failures into passes and back, while reltol=1e-4, itl4=100, abstol and gmin
did not help. With the inductors at 1 H through the transient, each of six failing
variants ran. Even so, one slow_cold mismatch sample still stopped 149 ns in, in the
recovery from the first phase edge. With every switch open at the starting point, each
branch plate floats there, and the first edge of PH1 dumps their charge into the summing
nodes (V2's summing node fell to 0.06 V at slow_cold). A first try at holding PH1 high at
the starting point, made while the inductors were still 1e12 H and the supply node
carried 10 pF, failed its operating point (gmin and source stepping).

## Fix

The held-phase circuit (benches/held_biquad.spice) has start paths, bench-only switches
closed by a PWL source for the first nanosecond only. One holds PH1 high, so that phase 1
gives the plates their DC paths at the starting point. The others, with 10 Mohm and a
level (VCMO minus VCMI for the summing nodes, 0.4 V below VCMO for the controls), hold
each node that would still float. Their dc value is 0, so no later op sees them. The
clocked record now starts with the outputs within 20 mV of VCMO, and the alter of vph1,
which did nothing, is gone. The stimulus levels are averaged from 15 to 30 us. The DC-path
inductors are 1 H in the held-phase circuit, and the ota and oppoint decks raise them to
1e12 H once the clocked record is done. Both decks also cap the step at 20 ns (about 7%
more time points), with which the slow_cold record ran where the default cap of 600 ns
failed 140 ns in.
