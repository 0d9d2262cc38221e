# Stopped clock of milliseconds

## What happened

The stopped-clock record held the clocks for 200 us, after which the common modes sat only
20.3 mV above their references at typical (38 mV at fast_hot), against the 20 mV window of
the restart, so its restart time of 0.49 us showed little. A stop of milliseconds at the
deck's 10 ns step would be 200,000 to 300,000 time points, 34 to 51 CPU-minutes at the
macro's cost a point and past signoff's 30-minute bench time-out. The 200 us stop alone
had taken 409 CPU-s.

## Cause

ngspice keeps one max step for a whole .tran, so the step that the running clocks need
held for the quiet stop as well. The free-running pulse sources behind the gated clocks
also kept placing a breakpoint at every edge through the stop.

## Fix

The fixture copy now makes each clock of two pulse sources in series, one of
STOP_FROM_US periods and one that starts at the restart, so that the stop holds no
breakpoint. The deck's max step is 0.5 us, and a dummy holds the step while the clocks
run: a 20 MHz sine on 1 nF, whose truncation error keeps the step near 10 ns, gated off
for the stop and back on 2 us before the restart. Its gate's corners are breakpoints, so
the step is cut where the sine comes back. A typical run took about 150 points a
microsecond while the clocks ran and 2 in the stop, 19,407 points in all.

The stop is now 2 ms (40 to 2040 us), and the post fails unless every common mode ends the
stop at least 100 mV off its reference and all are back within 20 mV at most 20 us after
the restart, the datasheet's railed-start bound. The bench's time-out is 20 minutes.

## Results

`make stopped-clock` at commit 6988421, on the drawn macro's flat extraction, no mismatch
(doc/runs, stopped_clock).

| Corner | Output CMs at the end of the stop (mV) | Summing-node CMs (mV) | V1 (uV) | restart_us | CPU (s) |
|---|---|---|---|---|---|
| typical | 140.1, 140.1 | 139.8, 139.3 | 9.8 | 0.99 | 196.4 |
| fast_hot | 309.6, 309.7 | 309.7, 308.8 | 4.8 | 1.99 | 190.6 |

The waveforms of both corners were plotted and looked at. Every common mode drifts up in
a straight line through the stop, and the CMFB takes the outputs back in steps of a phase
after the restart, with the summing nodes following. V1 stays within 10 uV.

The held step was checked against a fixed 10 ns step on copies of the deck with the former
200 us stop (40 to 240 us), both with the counted clock pulses, at typical, each run by
`signoff sim` on a configuration of the drawn cells. At every phase end the common modes of
the two runs agree within 2.4 uV through the stop and within 1.4 uV after the restart, and
within 0.63 mV while the biquad settles from its start before the stop. Both end the stop
at 19.74 to 20.24 mV and give restart_us 0.49. The held step took 15,813 points and 181.7
CPU-s, the fixed step 36,861 points and 282.3 CPU-s.
