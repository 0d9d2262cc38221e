# First runs of the model bench

## Ring-down too short for its fit

The first model bench ran the ring-down deck cut from 84 to 64 us, so that the fit from
14 us had the 50 samples it asks for. The fit refused it: "ring-down does not oscillate
within the record (theta = 0.2296)". At 0.2296 rad a sample, 50 samples hold 1.83 cycles,
and the fit wants two, so that a record with its mode half formed is never read as a Q.

The record is now 70 us (56 samples, 2.05 cycles from 14 us), and the ring-down bench
runs the same 70 us, so both benches read one deck and each ring-down run costs a sixth
less. Against a 300 us record of the same stimulus at typical (`make ringdown-long` and
`make short-ringdown`, extracted OTA and CMFB), the 70 us record gives f0 36.5956 against
36.5938 kHz (0.005%) and Q 9.9994 against 9.9981. The 84 us record had agreed to 0.003% and
0.0003 before the OTA was redesigned, and either difference is small beside the 3% of the
model_q row.

## Held deck lost its second OTA

To save time in the noise and model benches, the held-phase deck was made to skip the
common-mode, booster and supply loops when `differential_only` is set. The first try used
`continue` inside the loop over the OTAs. In ngspice's control language that left the loop
over the phases too, so figures.txt held OTA1 only and the model bench stopped at
"the held deck gave no gain or crossing of OTA2 in phase 1". The skipped part is now an
`if $?differential_only = 0` block. With it the held deck takes 87 s at typical against
166 s, of which the clocked transient is 60 s.
