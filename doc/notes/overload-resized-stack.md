# Overload bench on the resized output stack

The OTA resize (wider and shorter sinks, wide cascodes, the smaller cascode branch) gave OTA2's
output stack a wider range, so the overload bench had to change twice before it measured
anything. Both changes are described here. The bench and its criterion as they now stand are in
the note "Overload bench and its recovery figure".

## What happened

Every run below is the schematic of the resized OTA with every other block as its schematic,
with the time step held to 10 ns. Without that cap the railed start at slow_hot stopped with
'timestep too small' at the default step.

With two periods at 2000 mVpp, the bench stopped at typical, slow_cold and fast_hot with "no fold
node or booster output left its tolerance in the second half of the burst, so the burst did
not overload the biquad". V1 reached only about 940 mVpp and V2 about 1315 mVpp, and the
stack carried them within 5 mV (fold nodes) and 20 mV (booster outputs) of their straight
tracks. At slow_hot the run passed with a recovery of 2.845 us, f0 36.599 kHz and Q 9.995.

With four periods, V2 reached 0.99 V at the burst's end. The bench then overloaded the stack
but reported a recovery far beyond the 8.7 us bound.

| Corner | recovery_us | linear_us | fold_us | boost_us | Fold departure (mV) | Booster departure (mV) |
|---|---|---|---|---|---|---|
| typical | 16.2 | 6.2 | 15.2 | 16.2 | 68 | 277 |
| slow_cold | 16.2 | 14.2 | 16.2 | 16.2 | 91 | 247 |
| fast_hot | 15.2 | 2.2 | 2.2 | 15.2 | 41 | 282 |

The slow_hot run of the four-period deck finished, but its post was the two-period one and
stopped on the drive check. Only its record was read.

## Cause

We plotted every fold node and booster output at the ends of the phases against its own OTA's
output, for the second half of the burst, the time between the burst and the fit, and the
ring-down window. At every corner all three lie on one curve. The curve is flat with a small
slope out to a knee and then bends hard. Past the knee the NMOS cascode of the side that
swings low enters triode, its booster lifts the cascode gate by up to 300 mV, and once the
booster runs out the fold node falls by up to 140 mV. The knee sits at about 0.72 V of V2 at typical
and slow_cold, 0.75 V at fast_hot and 0.55 V at slow_hot, and for OTA1 at about 0.55 V of V1
at slow_hot (the others were not reached). V2's full scale is about 360 mV, so the stack is
linear to 1.5 to 2 times full scale, as the resize meant it to be.

After four periods, V2 still peaks at 0.85 V in the ring-down window, past the knee, and the
straight tracks were fitted over the half of the window where it peaks at 0.6 V. The nodes at
the first peaks in the window were therefore off their tracks because of the stack's static
curve. A record with no burst at the same level lies on the same curve (note "Overload bench
and its recovery figure", section At slow_hot). A low-order polynomial over
the whole window does not help. A cubic misses BOOST2N by 17 mV rms at typical, and near the
knee the booster has not settled at the end of a phase. At 123.49 and 123.99 us V2 is the same
(0.8456 V), and BOOST2N differs by 33 mV between the two ends of the period. That happens in
every period that reaches the knee, with or without a burst (27 mV at slow_hot in the record
with no burst), so no memoryless curve holds it either.

V1 has the same problem in another form. Each V2 peak past the knee gives the resonator a
small kick, and the fitted ring-down is a compromise across it. At slow_cold the peak at
122.5 us (0.835 V) left V1 0.49 mV off its ring-down against the 0.445 mV allowed, hence
linear_us 14.2. V1's own integrator stays linear there. A least-squares fit of each sample of
V1 against V1 and V2 one clock period before misses by at most 0.04 mV after the burst, while
the same fit for V2 misses by up to 1.6 mV at the peaks past the knee.

## Fix

The burst is now three periods, the fewest whole periods that take V2 past the knee at fast_hot
(0.855 V at the burst's end, BOOST2P 33 mV off its track). V2's first peak in the window is
then about 0.72 V, at the knee of slow_cold and typical, and V1 stays within its tolerance of
the ring-down after 1.5 us at slow_cold.

Each node is now held to a track that is a cubic of its own OTA's output in each phase. The
cubic is fitted over the whole ring-down window, from the samples at which that output is
inside full scale, and the node is judged only at such samples. Past full scale the stack
leaves any track with no burst before it, so those samples say nothing about recovery. A
latched booster, a rest that has moved, a common mode still away or an OTA still slewing at
the end of its phase shows at every output level, and the ring-down passes through full scale
twice a cycle. The burst's departure check reads the same track, continued along its tangent
past full scale.

With the three-period burst and the new criterion, the bench passes at typical, slow_cold and
fast_hot. At slow_hot the nodes recover as at the other corners, but V2's first peak in the
window (0.72 V) is well past slow_hot's knee, and its kick holds V1 off its linear ring-down
until 14.5 us after the burst. That is a property of the stack at twice V2's full scale, not
memory of the burst, and the V1 criterion was left as it is. The figures are in the note
"Overload bench and its recovery figure".
