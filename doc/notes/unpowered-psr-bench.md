# psr bench that never powered the biquad

## What happened

Every psr figure of the first cut, the solver's floor of 3.4 nVpp and the supply table of
the datasheet came from a biquad that was never powered. The bench reported 48.96 to
94.7 dB of rejection and nothing looked wrong, because a dead circuit has almost no spur.

## Cause

The supply was written `vsupply supply_trim 0 dc {vdd} sin(0 {kick*ripple/2} 36.6k 0)`.
In a transient, ngspice takes a source's value from its waveform function alone, so the
supply sat at the SIN offset of 0 V with the ripple on top, and v(vdd_ip) stayed under
30 mV. The dc value is used only by the operating point, and ngspice says so in the log
('dc value used for op instead of transient time=0 value'), which nobody read.

## Fix

The offset is in the SIN function, `sin({vdd} {kick*ripple/2} 36.6k 0)`. Every
whole-biquad bench now writes the means of v(vdd_ip), v(vcmo) and v(vcmi) into levels.txt
over the part of the record where they should hold, and its post script fails when one
lies more than 1% from its level. The means are taken over whole ripple periods after the
first one in psr and carrier, over the decay in ringdown, and from the end of the 5 us ramp
in startup (a mean over the whole start-up record is only 95.8% of vdd). The ringdown and
carrier benches also hold the sampled differential input at the pins to the waveform that
the deck meant, within 1% of its amplitude.

`make psr-unpowered` applies the old supply line to a copy of the deck and records the
check firing (doc/runs/psr_unpowered.txt). `make psr-floor` was recorded again on the
powered deck.
