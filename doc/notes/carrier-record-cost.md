# Carrier run over its CPU budget

## What happened

The carrier bench ran 116 us of the whole biquad and took 340 to 397 CPU-seconds a run on
the extracted core in the last sign-off run, against a budget of 4 CPU-minutes. The bench
runs at three corners in every sign-off.

## Cause

The cost goes with the number of clock periods simulated, about 2.6 to 3.4 CPU-seconds for
each microsecond, and the record held 88 periods of the clock after the kicked first period
of f0, where 36 were enough for the fit.

## Fix

The record is 64 us. V1 and V2 are fitted from 28 us on, 36 samples each or 1.3 periods of
f0, together with the decaying natural mode, which falls to 0.66 of its start over that
window. The tone fit takes the least number of periods as an option, so only the carrier
fits this short a record. `make short-carrier` and `make carrier-long` hold it against a
394 us record of the same stimulus at typical, both on the extracted OTA and CMFB:

| Record | thd_db | thd_fitted_db | output_mvpp | thd_v2_db | thd_v2_fitted_db | output_v2_mvpp | cpu_s |
|---|---|---|---|---|---|---|---|
| 64 us | -87.09 | -96.88 | 541.32 | -95.87 | -99.29 | 760.67 | 165.3 |
| 394 us | -88.08 | -98.05 | 539.96 | -93.92 | -99.67 | 760.28 | 1285.0 |

Both records have since been made again with the level fitted where V1 is valid and held to
its standard error, and the note "Carrier level known only to a few percent" gives their
figures. In the table above the levels agree within 0.25% and the THD of V1 within 1.0 dB. The THD of V2 differs by
1.95 dB, which is the floor and not the circuit: both records' V2 harmonics are below the
floor (1.8 and 1.6 uV at the third), and the long record's V2 misfit carries a slow wander
of about 2 uV that the short one does not, which raises its floor. The fitted THDs of V2
agree within 0.4 dB.

At typical every THD is now printed as a bound. The misfit of the V1 fit at
`reltol=1e-3` is near 3 uV rms, so the floor is 4.2 uV, and harmonics of 0.2 to 3 uV are
counted at their fitted value plus the floor. That is why the row reads -87 dB where the
fitted harmonics alone gave -97 to -108 dB. The short record costs a larger error on the
tone where the misfit is large (12 mV at ss, 1.08 V, 85 C, against 0.6 to 1.3 mV at the three
sign-off corners). The level is therefore fitted again where V1 is valid and held to its
error, as the note "Carrier level known only to a few percent" describes.
