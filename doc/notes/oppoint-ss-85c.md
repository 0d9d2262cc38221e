# oppoint deck at ss and 85 C

## What happened

`make operating-range` at commit 0e973a5, the first run of the oppoint deck since the bias
was drawn and every cell filled, stopped at two of its twelve combinations, both at ss and
85 C (the sign-off's slow_hot process and temperature), one at each supply end:

| Combination | Seen |
|---|---|
| ss, 1.08 V, 85 C | the transient's first point: dynamic and true gmin stepping and source stepping failed, then 'Transient op failed, timestep too small'; the held points after it failed too, and the noise analysis had no operating point |
| ss, 1.32 V, 85 C | the run ended, but the positive peak's held point lay 338 mV from where its DC paths should hold it, which the post refuses |

The oppoint deck runs every cell as its schematic, so the bias's extraction and the fill
are not in it. What it shares with the sign-off's ota deck is the held-phase circuit and
the next stage as switched in each held phase.

## Cause

The oppoint deck's ops began with ngspice's first Newton run from the devices' initial
junction values, as the ota deck's did until the note "ota bench started from set node
values". That first run fails on this circuit after itl1 iterations and can leave the node
values where gmin and source stepping then fail. The ota deck skips it (option noopiter)
since then; the oppoint deck had not been changed with it, and its last record (commit
2fb61fa) predates that change and the netlists that it now holds.

## Fix

The oppoint deck takes noopiter too, so that every op of it, the transient's first point
and each held point, goes straight to gmin stepping. A copy of the deck with that one
change ran at ss and 85 C at both supply ends with every held point within its 5 mV
(`signoff sim` on a dev configuration, commit 0e973a5's circuits), and `make
operating-range` then ran on the changed deck (doc/runs, operating_range).
