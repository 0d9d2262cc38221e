# Driver lead at slow_hot

The early phase must lead the late falling edge by 3 to 8 ns at every corner (architecture,
section Clocking). With the 7.5 um delay caps (86 fF each) the extracted driver under the
bench's load gave these leads (make driver before the change):

| Corner | Lead (ns) | Gap (ns) |
|---|---|---|
| typical | 5.34 | 18.98 |
| slow_cold | 7.12 | 16.87 |
| fast_hot | 4.36 | 20.07 |
| slow_hot | 8.90 | 15.02 |

## Cause

The lead is set by the two long-channel delay stages charging their caps, and their current
falls with the low supply and with the heat together. slow_hot was added after the driver
was sized at the three locked corners, where the widest lead was 7.1 ns at slow_cold. The
spread from fast_hot to slow_hot is a factor of 2.04, so a lead inside 3 to 8 ns at both
ends needs a smaller cap, not a different delay structure.

## Fix

The delay caps are 6.5 um (64 fF each). A copy of the extraction and schematic with 6.3 um
caps gave 7.09 ns at slow_hot and 3.55 ns at fast_hot, which leaves little at the fast end.
The driver redrawn with 6.5 um caps gives these figures (make driver):

| Corner | Lead (ns) | Gap (ns) |
|---|---|---|
| typical | 4.43 | 19.89 |
| slow_cold | 5.88 | 18.12 |
| fast_hot | 3.65 | 20.78 |
| slow_hot | 7.33 | 16.60 |

## Operating range

Over the twelve combinations of process (tt, ss, ff), supply (1.08, 1.32 V) and temperature
(-40, 85 C) the redrawn driver leads by 2.76 to 7.33 ns, and keeps a gap of 16.6 ns or more
(`signoff sim signoff/usvar_driver.toml driver --corner typical,slow_cold,fast_hot --at
vdd=1.08,1.32 --at temp=-40,85 --samples 0`). The shortest lead is at ff, 1.32 V and -40 C,
which is no corner, and it falls 0.24 ns short of 3 ns there. EARLY still falls in under
0.5 ns, so it is off about 2 ns before LATE begins to fall.

No delay cap holds 3 to 8 ns at all twelve combinations with any margin, since the lead
spreads by a factor of 2.66 against the window's 2.67. Copies with other caps gave:

| Cap (um) | Lead at ff, 1.32 V, -40 C (ns) | Lead at slow_hot (ns) |
|---|---|---|
| 6.5 | 2.76 | 7.33 |
| 7.0 | 3.00 | 8.07 |
| 7.5 | 3.26 | 8.90 |

We kept 6.5 um, which holds the window at the four corners with 0.65 ns to spare at each end.
Holding it over the whole range needs a delay that spreads less with process, supply and
temperature than the long-channel inverters do.
