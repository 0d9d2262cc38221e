# Two planted faults that stopped in the solver after the wire load was completed

## What happened

The first .ci/run after usvar_wires took every net that the macro wires between blocks
(run AQ, clean clone of commit 7808390, 8 cores) signed off every row, but two planted
faults were not caught, because one run of each gave no value:

| Fault | Configuration | Run | Seen |
|---|---|---|---|
| damping_short | usvar | noise, typical, 27 C | the transient's first op failed dynamic gmin, true gmin and source stepping; the transient op that took its place left x1p at 0.709 V, and over the 10 us record VCMO averaged 0.5536 V, which the bench's stimulus check refused |
| cmfb_reference_vdd | usvar_bias | startup_metered, slow_hot | 'timestep too small' on vdd at 2.12 us, in the supply ramp where the bias turns on |

Both ran at the other corners and temperatures (the damping fault at 85 C read 158.34
uVrms), and the rows themselves ran at every corner. signoff counts a fault as caught only
where a row goes from met to missed, so a run with no value is not a catch.

## Cause

Neither circuit changed at DC. The wire load adds only capacitors, but it adds them on the
CMFB controls, the booster joins, the bias lines and the references, which changes the
matrix and so the path that gmin stepping and the step control take. Both places were
already known to be marginal: the held deck's cold start (note "ota bench started from set
node values") and the ramp through the bias's turn-on (note "Start-up bench stopped in the
ramp on the extracted core"), which 10 nF of decoupling had cleared before.

## Fix

- The held-phase deck (benches/ota.sp, which the noise and model benches run too) gives
  every op the summing nodes' level, 0.3 V, as a .nodeset. With it the failing case
  converged by dynamic gmin stepping and read 144.63 uVrms, against 145.4 in run AN. A
  .nodeset of VDD/2 on the outputs as well failed the swing-peak ops at slow_cold, where
  the outputs are held 125 and 180 mV off VCMO, so the outputs take none.
- Both start-up decks have 100 nF of decoupling at the supply pin in place of 10 nF. With
  it the fault's copy runs at all four corners and misses the row at 60 us, and a copy with
  the step held to 20 ns instead ran through as well. The nominal bias_startup and startup
  rows keep their figures (20.99 to 21.99 us at the four corners).

With 100 nF the dead start with IBIAS open then stopped at slow_cold 2.37 us into the
ramp on the mended macro (`make startup-bias-open`, commit 306a9cf), where a copy held to a
20 ns step, and one with 1 uF, ran through. Both start-up decks now hold their step to
20 ns as well as taking 100 nF. With both, the CMFB fault's copy misses at 60 us at the four
corners, every dead start misses at 60 us at typical and slow_cold (commit 7359562), and
the startup and bias_startup rows read 20.99 to 21.99 us at the four corners.

Each of these was run with `signoff sim` at the corners named, on the fault's copy and on
the design, and then by .ci/run on a clean clone.
