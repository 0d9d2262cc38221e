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

## Cause

The first period of the carrier is driven 3.71 times harder so that the resonator starts
at its steady amplitude. Each side then peaks at 3.71 times a quarter of the level about
VCMO, 0.93 V at 1000 mVpp, which takes the pins from -0.33 to 1.53 V at a 1.2 V supply.
There the input branch loads the 1 kohm sources and the pins fall short of the meant sine
during that period. We did not look at which device conducts. From the second period on
the pins carry the meant sine within 0.02 mV at every level up to 1300 mVpp. At the
540 mVpp of the thd row each side peaks at 0.50 V, so the row is not affected.

The timestep failure at 1400 mVpp is open. V2 would then swing about 470 mV per side, well past
the design swing of 1.4 times 175 mV, and was not looked into.

## Fix

The circuit is not changed. The sweep keeps the carrier post as it stands for every level,
failures included, and runs the levels from 1000 mVpp up a second time with the input
checked from 27.322 us on, where the steady sine that the THD fit assumes begins. A
clamped first period leaves a larger natural mode (60 mV at 1300 mVpp against 5 mV at
540 mVpp), which the fit takes out with the tones. Both sets are in doc/runs/thd_level.txt.

Below 700 mVpp the THD figure is not the circuit's. The fitted harmonics are then a few uV
(about 7 uV at 270 mVpp, 3.5 uV at 540 mVpp), close to the 2 to 3 uV rms misfit of the fit
at reltol=1e-3, so THD rises as the level falls.
