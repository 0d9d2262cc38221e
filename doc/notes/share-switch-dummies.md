# Half-size dummies on the summing-node switches

The driver path of the supply spur is the channel charge of the summing-node switches,
whose gates swing to VDD. We tried the usual cure without narrowing any switch: a half-size
NMOS dummy with drain and source on each summing node, gated by the complement of the late
phase, which is the nearest complement of the share switch's early phase that the drivers
make. Network 1 took 3 um a side on P2LB (half of the 4, 1 and 1 um share switches of a, b
and d) and network 2 took 4 um a side on P1LB (half of c's 8 um). The dummies sat in one
block at the end of the biquad, so every other mismatch draw stayed.

At typical on the extracted CMFB, the driver path of the first two samples went from 2.36
and 2.56 uV to 2.47 and 2.63 uV, so they cut nothing (doc/runs/driver_dummies.txt).

That is what charge conservation on the summing node predicts. A device whose every
terminal sits on the integrating node takes its channel charge from that node when it
turns on and gives all of it back when it turns off, so over a clock period it adds no net
charge and only moves the charge about inside the period. What the integrator keeps each
period is the charge that crosses the node's boundary: the share switch's channel charge
taken from the summing node at turn-on, less the part that comes back at turn-off, and the
reset switch's charge that the top plate brings in. A cut must change those terms, for
example a dummy on each top plate whose charge is given back while the plate sits at VCMI,
or early-phase gates driven from a supply that does not carry the ripple. Neither was
tried here, because both change the networks or the drivers.
