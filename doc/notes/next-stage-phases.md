# Next stage on bench pulses: twelve breakpoints a period, and a gate above the ramping supply

## What happened

CI's CPU stood at 179.9 and 199.8 CPU-minutes by `times` for the same code (runs AH and AG)
against the 170 that the macro needs, and 162.8 of run AH's went to the benches' own
ngspice runs, most of them clocked transients of the whole biquad. The start-up deck held
its step to 5 ns, because at 10 ns and more the supply ramp had stopped with 'timestep too
small' on vdd (2.3 to 4.0 us in, at slow_cold and slow_hot).

## What was run

Copies of run AH's psr deck, typical sample 1 (commit 01042e9, every drawn cell extracted),
run by hand with `rusage everything` after the transient, one ngspice a core:

| Copy | Time points | Newton iterations | Device load time |
|---|---:|---:|---|
| the deck as run AH ran it | 14,973 | 51,223 | 86% of the analysis |
| `.option klu` | 14,973 | 51,232 | no less |
| `abstol=1e-10 vntol=1e-5` | 14,973 | 48,913 | 4% less |
| the next stage's pulses moved onto the clocks' edges | 12,769 | 44,432 | 13% less |
| the next stage on copies of the IP's driver outputs | 10,452 | 39,433 | 23% fewer iterations |

## Cause

Nearly all of a clocked run is the loading of its PSP devices, all of them at each Newton
iteration, so the cost follows the iterations, and they follow the time points. Each edge
of a pulse source is a breakpoint, and after each one ngspice restarts the step at a tenth
of the gap to the next. The fixture's next stage took six bench pulses of its own (early,
late 5 ns behind, late inverted, for each phase), up to 7 ns off the clocks' edges, so a
clock period held twenty breakpoints where the two clocks alone make eight.

Those pulses also swung the full corner supply from time zero, while the start-up deck
ramps the supply over 5 us, so the next stage's switch gates stood at up to twice the
supply in the ramp, where the solver had stopped at the looser step caps. Which of the two,
the gates or the breakpoints, made it stop was not split.

## Fix

A next stage is clocked from the same PH1 and PH2 through drivers like the IP's, so in the
clocked decks the fixture's next stage now switches on copies of the IP's own driver
outputs, made by voltage-controlled sources that load no driver line
(benches/next_stage_phases.spice), each through a phase line of its own, 150 fF as
usvar_wires puts on each of the IP's, fed through 500 ohm. The copies add no breakpoint
and ramp with the supply. The held-phase decks had taken copies of their own driver nets
too, and there gmin and source stepping failed at the ota deck's phase 2 peak point at
slow_cold, whose transient op had not ended after 11 minutes. They keep the former pulses,
altered to the phase they hold (benches/next_stage_held.spice), straight on the gates: with
the 500 ohm and 150 fF in between, the typical ota deck's clocked start ended with VCMO at
0.553 V and its stimulus check refused it, so the held-phase decks are the former ones.
With the copies, the start-up deck goes through the ramp at a 25 ns cap at four corners,
and the carrier runs at trtol=50 like the psr.

The former pulses' edges had also held the step short where the IP's own late phase
falls at slow_cold (P1L begins to fall 4 ns after PH1 ends there, where the pulses had
breakpoints at 504 and 505 ns). With the copies, the ring-down at trtol=50 stopped at
slow_cold with 'timestep too small' on vdd: in three of the row's four runs with the
copies straight on the gates, 3.50 us in as P1L began to fall, and in one of the four with
a 500 ohm or a 2 kohm line, 15.58 us in, where a booster turns at the foot of its dip.
`abstol=1e-10 vntol=1e-5` or `itl4=50` stopped at the same instant, so it is the step and
not the Newton loop. The ring-down runs at trtol=35, which went through all four with the
500 ohm line; the overload stays at trtol=25.

`make clocked-cost` holds every bench of the sign-off configuration but the driver's, with
each row's own corners and samples, and the core's bench, to the former benches (doc/runs):
every figure within its bound (f0 0.01%, Q 0.3%, the spur 0.01 mVpp, the start-up one
clock period, which the summing nodes at fast_hot took, 20.99 against 21.99 us, where a
first bound of half a period was set), and the same 63 runs in 127.1 CPU-minutes against
156.1. The planted faults on the new decks are the sign-off run's: in run AI (commit
fd19429) both were caught, the CMFB reference on VDD at 60 us on the start-up deck's 25 ns
step, and `.ci/run` took 147.9 CPU-minutes by `times` against 179.9 and 199.8 in runs AH
and AG.

Tried and not taken:

| Change | Outcome |
|---|---|
| ring-down at a 50 ns cap, the copies straight on the gates | slow_hot stopped with 'timestep too small' on vdd 0.45 us in |
| overload at trtol=50, the copies straight on the gates | slow_cold stopped with 'timestep too small' on vdd 3.5 us in |
| carrier at trtol=50 and a 25 ns cap | the booster's least level read -12.4 mV against -3.1 mV at 10 ns (slow_hot), the phase's low point stepped over |
| psr fitted over 1.5 and 1.2 periods of f0 in place of 2.2, on run AH's twenty waveforms | a sample's spur moved by up to 0.021 mVpp (slow_hot sample 5) and 0.053 mVpp (fast_hot sample 4), against the 0.01 mVpp of make psr-start's bound |
