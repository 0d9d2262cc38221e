# Capacitor units merged, and the switch bench that saw their series resistor

## What happened

Every live cap_cmim unit of the extracted networks was a device of its own in the
simulation: 532 units, each with the kit's internal node behind its 55 mOhm series
resistor, a third of the biquad's 1526 equations. make extracted now merges the units on
each pair of plates into one cap_cmim, a rectangle of their summed area and perimeter (12
devices in the two networks). make capacitor-merge (commit 9a1c656, every drawn cell
extracted, no mismatch) ran both netlists: f0 and Q within 0.0004% at the four corners,
the noise estimate within 0.0002% at typical and 85 C, and the ring-down's runs took 5 to
13% less CPU, the noise bench's 36% less.

The first cut failed in the switch bench. With the units merged, network_settling at
slow_cold read "a branch capacitance is outside 0.85 to 1.5 times its nominal": branch a
came out at 2.61 pF with 0.35 ns, against 6.66 pF and 6.58 ns from the units.

## Cause

The switch bench reads each branch's series RC from the real part of its port's
admittance at octaves from 1 MHz to 1 GHz, and takes the last pair of octaves whose middle
lies near a corner. The integrating capacitors sit on ports too, C1 between X1P and OUTP
and C2 between X2P and LPP, with both plates on sources. Their series resistance adds
omega^2 R C^2 to the port's real part: 55 mOhm / 104 with the units, 55 mOhm merged, which
reaches 2.5 mS at 1 GHz on C2's 34 pF. That rise made a second, false corner at 0.35 ns
above the branch's own at the LPP ports, and moved the fit of branch d at OUTP by 4%
(0.902 against 0.942 pF). The merge moves no capacitance (a probe of the merged rectangle of
branch a gives 5.637 pF, the nominal to four digits) and the ring-down and noise do not see
a resistor of 1.9 ps behind C1.

## Fix

The switch bench opens every switch, measures each port's real part with its held
capacitors alone, and takes it off before fitting any branch. With that, the units give
6.5842 ns (6.5838 before) and the merged netlist 6.5848 ns. The model bench runs the same
deck for its switch resistances.
