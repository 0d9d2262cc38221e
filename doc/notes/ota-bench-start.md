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
variants ran. Holding PH1 high through the first nanosecond, to give the plates DC paths,
made the starting point itself fail (gmin and source stepping), and the transient
fallback left the outputs at 0.93 V.

## Fix

The held-phase circuit (benches/held_biquad.spice) has start paths: a bench-only switch
with 10 Mohm and a level (VCMO minus VCMI for the summing nodes, 0.4 V below VCMO for the
controls) on each node that floats, closed by a PWL source for the first nanosecond only.
Their dc value is 0, so no later op sees them. The clocked record now starts with the
outputs within 20 mV of VCMO, and the alter of vph1, which did nothing, is gone. The
stimulus levels are averaged from 15 to 30 us. The DC-path inductors are 1 H in the
held-phase circuit, and the ota and oppoint decks raise them to 1e12 H once the clocked
record is done.
