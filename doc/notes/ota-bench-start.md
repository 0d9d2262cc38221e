# ota bench started from a railed operating point

## What happened

With the new OTA in place, the ota bench first failed its stimulus check (VCMO averaged
0.618 V over the clocked record at typical, 3% high). After a 0.6 um change to one bias
device it stopped at the first phase edge with 'timestep too small' (trouble with node
vdd), and once the start was mended it stopped in the same way at 4.53 us at slow_cold.
The oppoint bench, which runs the same clocked record, failed in the same places.

## Cause

The deck altered the dc value of vph1 before the transient, meaning to find the starting
point with the phase 1 switches closed. ngspice-45 does not do that. An op analysis takes
a source's dc value, but the operating point that starts a transient takes the value of
its waveform function at time zero, so PH1 was at 0 V there (a two-source deck shows it).
Both phases were low and every switch open, the summing nodes and CMFB controls were held
by rshunt alone, and every output started at VDD. The CMFB then pulled the common mode
down at about 40 mV/us and pumped charge into VCMO through the switches.

The later failures came from the step size. With no maximum given, ngspice lets the step
grow to a fiftieth of the record, 600 ns, in the quiet stretches, and at reltol=1e-3 it
then could not always step back into the settling after an edge. The same netlist passed
when its record was cut to 2 us, which caps the step at 40 ns, and failed again when that
short record was given a 600 ns maximum. Whether a run failed depended on such details,
even on the order of two lines in the netlist. Holding PH1 high through the first
nanosecond, to give the plates DC paths, made the starting point itself fail (gmin and
source stepping), and the transient fallback left the outputs at 0.93 V.

## Fix

The held-phase circuit (benches/held_biquad.spice) has start paths: a bench-only switch
with 10 Mohm and a level (VCMO minus VCMI for the summing nodes, 0.4 V below VCMO for the
controls) on each node that floats, closed by a PWL source for the first nanosecond only.
Their dc value is 0, so no later op sees them. The clocked record now starts with the
outputs within 20 mV of VCMO, and the alter of vph1, which did nothing, is gone. The
stimulus levels are averaged from 15 to 30 us. The ota and oppoint decks cap the step at
20 ns, which costs about 7% more time points.
