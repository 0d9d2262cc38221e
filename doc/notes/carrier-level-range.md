# Carrier bench above 900 mVpp

## What happened

`make thd-level` runs the carrier bench at typical on the extracted core at input levels
from 270 to 1200 mVpp. Up to 850 mVpp every run passed, with THD at -95 dB or below. At
1000 and 1200 mVpp the post stopped at its input check, before any fit:

| Input level | Input check |
|---|---|
| 1000 mVpp | the pins left the meant waveform by 10.8 mV (1% allows 5 mV) |
| 1200 mVpp | the pins carried 1168.3 mVpp |

Run again with the input checked from the second period on, the same levels gave
992.9 mVpp out at -74.6 dB and 1162.4 mVpp out at -64.9 dB, and 1300 mVpp in gave
1237.8 mVpp out at -62.5 dB. At 1400 and 1600 mVpp the transient itself stopped with
'Timestep too small' (trouble with node vdd, at 48.1 and 87.1 us).

With the time step of that second set held to 20 ns (see below), the sweep runs to
2000 mVpp. The table is from the last `make thd-level` (doc/runs/thd_level.txt and
doc/thd_level.png), on the extracted OTA and CMFB with the rest as schematics.

| Input level | V1 out | THD | Natural mode left in the fit |
|---|---|---|---|
| 1000 mVpp | 992.8 mVpp | -74.3 dB | 36.59 kHz, Q 9.92 |
| 1200 mVpp | 1162.2 mVpp | -64.9 dB | 36.22 kHz, Q 8.84 |
| 1300 mVpp | 1237.6 mVpp | -62.5 dB | 36.11 kHz, Q 8.27 |
| 1400 mVpp | 1304.1 mVpp | -60.4 dB | 35.95 kHz, Q 7.76 |
| 1600 mVpp | 1407.7 mVpp | -56.9 dB | 35.51 kHz, Q 6.80 |
| 1800 mVpp | 1479.4 mVpp | -54.0 dB | 34.97 kHz, Q 6.11 |
| 2000 mVpp | 1534.2 mVpp | -51.7 dB | 34.44 kHz, Q 5.71 |

THD passes the thd row's -55 dB up to 1600 mVpp in (1408 mVpp out, 2.8 times the
500 mVpp full scale) and misses it from 1800 mVpp on. The gain falls (2.3 dB short at
2000 mVpp) and the natural mode slows and loses Q as the level rises. We have not
separated the causes of that, but at these levels both OTAs slew through their
latched-off state at most clock edges (see below).

## Cause

The first period of the carrier is driven 3.71 times harder so that the resonator starts
at its steady amplitude. Each side then peaks at 3.71 times a quarter of the level about
VCMO, 0.93 V at 1000 mVpp, which takes the pins from -0.33 to 1.53 V at a 1.2 V supply.
There the input branch loads the 1 kohm sources and the pins fall short of the meant sine
during that period. We did not look at which device conducts. From the second period on
the pins carry the meant sine within 0.02 mV at every level up to 1300 mVpp. At the
540 mVpp of the thd row each side peaks at 0.50 V, so the row is not affected.

The stop at 1400 mVpp is a step the solver could not take back out of the boosters'
latched-off state, which both OTAs pass through at most clock edges at that level.
`make carrier-stall` runs the same copy at 1400 mVpp with the nets of both OTAs saved, and
doc/runs/overload_carrier_1400.txt holds them where the run stopped, at 48.134 us, 109 ns
after the phase 1 edge at 48.025 us:

| Net | At the stop | Moving at | One period earlier |
|---|---|---|---|
| OTA1 fold node, N side | 0.602 V | -2.36 V/us | 0.546 V |
| OTA2 fold node, N side | 0.644 V | -1.23 V/us | 0.623 V |
| BOOST1N | -0.3 mV | | 2.0 mV |
| BOOST2N | 0.2 mV | | -0.1 mV |
| OTA1 and OTA2 fold nodes, P side | 0.257 and 0.263 V | | |

The phase 1 edge kicks the summing nodes of both OTAs more than 200 mV apart (X1N and X2N
down to 0.18 V, X1P and X2P up to 0.41 V). One side of each input pair then takes more
than the 68 uA that its fold node sinks, so its cascode starves, its fold node rises to
about 0.7 V and its booster pulls the cascode gate to ground through the booster's mirror
output device (xboostnm), whose drain then sits at 0 V. As the summing nodes settle back
the fold nodes fall at over 2 V/us while the gates leave ground, and the solver came into
that with steps of 16 and 27 ns and could not cut back. The node that ngspice names, vdd,
is the supply node behind the fixture's 0.5 ohm, which carries the whole biquad's current
and holds no device of its own.

The same state stood one period earlier, and in the whole record a booster output fell
below 50 mV within 200 ns of 69 of the 97 clock edges before the stop. In the periods we
looked at (47 to 48 us) the boosters left it within 200 ns, and at the ends of the phases
the fold nodes and gates were back at their rest values. The overload bench shows the
same passage through the latched-off state at every edge while the outputs are large,
and full recovery after a burst at four times full scale (see the note on the overload
bench).

## Fix

The circuit is not changed. The sweep keeps the carrier post as it stands for every level,
failures included, and runs the levels from 1000 mVpp up a second time with the input
checked from 27.322 us on, where the steady sine that the THD fit assumes begins. That
second set holds its time step to 20 ns, as the startup bench does, which takes the solver
through the boosters' recoveries at and above 1400 mVpp. At 1000 to 1300 mVpp it gives
the same THD as the unlimited step within 0.3 dB. A clamped first period leaves a larger
natural mode (60 mV at 1300 mVpp against 5 mV at 540 mVpp), which the fit takes out with
the tones. Both sets are in doc/runs/thd_level.txt.

Below 700 mVpp the THD figure is not the circuit's. The fitted harmonics are then a few uV
(about 7 uV at 270 mVpp, 3.5 uV at 540 mVpp), close to the 2 to 3 uV rms misfit of the fit
at reltol=1e-3, so THD rises as the level falls.
