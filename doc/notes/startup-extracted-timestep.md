# Start-up bench stopped in the ramp on the extracted core

## What happened

In the first sign-off run on the extracted OTA and CMFB, the start-up bench stopped at
slow_cold and at one more corner with 'timestep too small' on vdd about 2.3 us into the
supply ramp, so the startup row had no value there. The same deck had run on the schematic
at every corner.

## Cause

The deck ran at `reltol=1e-3 trtol=20` with no limit on the step. As the supply passes
about 0.5 V the extracted cells' devices turn on within a few nanoseconds, and from a long
step the solver could not step back into that edge. The ota bench had met the same failure
in its clocked start (see the note on the ota bench start).

## Fix

The start-up transient holds its step to 20 ns, as the ota bench does. At slow_cold on the
extracted cells it then settled in 5.49 us (the common modes sampled at the end of every
phase, waveform looked at) for 214 CPU-seconds. A run at `reltol=1e-4` without the step
limit was started for comparison and stopped before it finished.
