# psr deck stopped on other draws

## What happened

The sign-off runs the psr bench on one draw of mismatch samples (seed 0). To see whether the
deck runs to its end on any draw, it was run on the drawn macro's flat extraction at typical
with five samples for seeds 1, 2, 3, 4, 5, 7 and 11 (`signoff sim signoff/usvar.toml psr
--corner typical --samples 5 --seed N -j 1`). 34 of the 35 runs ended. Sample 3 of seed 1
(signoff's sample 10003) stopped 29.0028 us in with "Timestep too small; ... timestep =
3.125e-20: trouble with node "vdd"", so it printed no spur. The same draw ran to its end at
slow_cold, as did the other four samples of seed 1 there.

## Cause

The run was repeated by hand with every node saved. Up to the stop the record is normal: the
supply and v(vdd_ip) follow the ripple at 1.2036 V, V1 and V2 ring as on every other sample,
and the outputs and summing nodes sit at their common modes. The stop comes 2.8 ns after PH2
has fallen at 29.000 us, in driver 2's late chain. The last step that was taken (1.72 to
2.81 ns after the edge) carried late1, late2, late3 and the pass node from their rails to
mid-rail in one step of 1.09 ns. The next step, of about 1.6 ns, would have taken LATE and
LATEB across their whole swing and turned off every phase 2 switch, and its Newton iteration
failed. ngspice starts each retry of a failed step from the iterate that failed, not from
the last point it accepted, so every shorter step failed as well, down to 3e-20 s. The
supply is not at fault. The convergence test names the first node it finds unsettled, and
vdd, which carries the whole supply current through the fixture's 0.5 ohm, comes first.

The step control barely sees the drivers' edges. ngspice holds the local error of each
charge to trtol times reltol times the larger of the charge and chgtol. The small gates of
the drivers hold a few femtocoulombs, under the default chgtol of 10 fC, so their error was
held to 50 x 1e-3 x 10 fC = 0.5 fC a step, a large part of what such a gate moves in a 1.2 V
edge. The integrating capacitors, the switches and the phase lines hold far more than 10 fC,
so chgtol does not reach them.

Whether that edge converges hangs on very small changes. With rshunt moved from 1e12 to any
of 7e11, 8e11, 9e11, 1.1e12, 1.2e12, 1.4e12, 1.6e12, 1.8e12 and 2e12 the copy stopped at the
same instant, and with 6e11 or 1e11 it went through. Each change below was tried on copies
that stop with the deck as it was:

| Change | Copies that stopped |
|---|---|
| `itl4=100` | 1 of 1 |
| step cap 10 ns | 1 of 1, with the same accepted points up to the edge |
| 10 pF from vdd to ground | 1 of 6 (rshunt 7e11 to 2e12), so a decoupling capacitor only moves the odds |
| `chgtol=3e-15` | 0 of 6 |
| `chgtol=1e-15` | 0 of 6 |
| `trtol=35` | 0 of 1 |

## Fix

The deck sets `.option chgtol=3e-15` on a line of its own, so that the allowed error of a
small gate's charge falls to 0.15 fC, and the Makefile's records that patch the option line
still find it. On the copy at rshunt=1.2e12 the steps after that PH2 edge become 0.17, 0.20,
0.21, 0.29, 0.43, 0.86 and 1.15 ns in place of 0.27, 0.29, 0.38, 0.54, 1.09 and the failed
1.6 ns, and the six copies that stopped with the default ended. The cost is a tenth to a
fifth more CPU: typical sample 1 of seed 2 took 131.0 CPU-s and 12,032 points against 109.7
CPU-s and 10,513 points, both run side by side, and its spur moved from 0.01296 to 0.01294
mVpp. At 1e-15 the same run took 137.7 against 101.5 CPU-s. On the sign-off's draw at
typical and slow_cold (five samples each, commit 0dea539, with a copy of the deck without
the option beside it) the spurs moved by 0.00002 to 0.00053 mVpp, and by 0.00334 mVpp on
slow_cold sample 3 (0.03042 to 0.02708), all within the 0.004 mVpp floor, and the ten runs
took 1150.9 CPU-s against 1045.7. A tighter trtol went through as well but tightens the
error of every charge, the integrating capacitors' included.

Note that this shows the edge that stopped now converges. It cannot show that no other edge
of another draw will stop, since a stop came once in 35 runs. `make record-psr_seeds` runs
seeds 1 and 2 at typical and slow_cold with the deck as it stands and fails on any run that
stops. At commit 0dea539 all twenty runs ended (doc/runs/psr_seeds.txt), typical sample 3 of
seed 1 with a spur of 0.00804 mVpp.
