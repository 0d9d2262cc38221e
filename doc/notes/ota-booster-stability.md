# Gain-boost loops near oscillation

## What happened

The design review measured about 35 degrees of phase margin and 2.6 to 3.9 dB of gain
margin in the booster loops of the first OTA, crossing at 32 to 46 MHz, and no bench
looked at them. A development deck of the OTA with its bias (not kept in the project)
gave 31 degrees at 39 MHz at typical for the same circuit.

## Cause

Each booster drove nothing but its cascode gate, about 0.1 pF, so its crossing sat above
40 MHz. The pole of its NMOS mirror (4.4/2 um devices at 2.6 uA) lies near 50 MHz and the
fold node pole near 150 MHz, and both took their phase close to the crossing. The booster
pair also sat only 40 mV from triode, which cut its gain to about 20 dB.

## Fix

Each booster output carries an 88 fF cap_cmim to VSS, which brings its crossing to about
19 MHz at typical, above the 15 MHz of the highest main-loop crossing there. The mirror devices
are 1/4 um in strong inversion, so that the mirror's input sits within 75 mV of the
cascode gate and the booster's own offset is a few millivolts. The ota bench breaks every
booster loop at the joint between the booster output port and the cascode gate port. The
booster output and the gate are both high-impedance nodes, so the bench injects a voltage
and then a current there and combines the two as in Middlebrook's method. The ota bench
without mismatch gives, over both OTAs, both sides and both held phases:

| Corner | Weakest booster margin | Its crossing | Lowest booster crossing | Highest main crossing | Least gain margin |
|---|---|---|---|---|---|
| typical | 65.6 deg | 18.7 MHz | 18.6 MHz | 14.8 MHz | 24.7 dB |
| slow_cold | 66.8 deg | 20.9 MHz | 20.8 MHz | 17.7 MHz | 25.4 dB |
| fast_hot | 64.2 deg | 17.3 MHz | 17.3 MHz | 14.2 MHz | 24.6 dB |
