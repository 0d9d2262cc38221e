# Whole-biquad transients too slow for the planned records

## What happened

The first ring-down deck ran the whole biquad for 410 us at `reltol=1e-4`, with a time step
capped at 5 ns by the `.tran` step. A 20 us cut of it took 295 s of CPU (about 750 accepted
points and 3,800 Newton iterations per clock period). At that rate one ring-down would have
taken 100 minutes and the carrier and psr records of 724 us close to three hours each.

## Cause

Nearly all of the time is device evaluation. About 240 PSP transistors are loaded at 3 to
4 ms per Newton iteration, and each clock period has four phase edges, each followed by the
driver's early and late edges and the switch transients, which take 30 to 40 accepted points
apiece. The settling stretches between edges cost little.

## Fix

- The `.tran` step is 0.1 us, so it no longer caps the internal step.
- The long benches run at `reltol=1e-3 trtol=20`, about 180 accepted points per period.
  A ring-down at `reltol=1e-4` did not finish within 30 minutes, so the loose tolerance is
  checked against the charge equations instead. With the first capacitor counts (86 units)
  and the simulated OTA gain of 75.1 dB the ring-down gave f0 = 36.597 kHz and
  Q = 9.966, where the equations give 36.606 kHz and 9.966.
- The next-stage load takes its phases from bench sources in place of a second pair of
  drivers, which saves 44 transistors.
- The carrier and psr benches drive their first period 3.71 times harder, which brings the
  resonator (tau = Q / (pi f0) = 87 us) to its steady amplitude within one period, so they
  need 288 us in place of 724 us. The ring-down decays for 150 us in place of 300 us.
