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
