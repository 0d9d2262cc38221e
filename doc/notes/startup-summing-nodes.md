# Start-up judged on the summing nodes

## What happened

The start-up bench timed only the two output common modes against VCMO, and they settle
within 20 mV in 6 to 8 us at every corner. The summing nodes X1 and X2 float on the
integrating caps, so they ride up with the outputs and come back to VCMI only through the
top-plate resets of the branches. They took about 21 us to come within the same 20 mV, and
by the ota post's own rule the biquad had not started when the row said it had.

The bench could not tell a dead biquad well either. With the bench's 10 uA reference at
0 A, the switched capacitors alone pumped the common modes to their references in 50.99 us
at typical and 50.49 us at slow_cold, against the row's 50 us, so a stronger refresh could
have let a dead biquad pass.

## Fix

The deck runs on the metered copy of the top level (benches/biquad_metered.spice), as the
psr bench does, and writes four common modes sampled at the end of every phase: the outputs
V1 and V2 about VCMO and the summing nodes X1 and X2 about VCMI. The post prints output_us
and summing_us, each the first phase end from which its common modes stay within 20 mV,
and settle_us, the row's figure, is the later of the two.

Each OTA must also be alive at the end of the record. The post holds each OTA's mean supply
current over the last 10 us to 100 uA (about 140 uA at every corner), each fold node within
20 mV of its VCN, each booster output above the 50 mV cut-off, and the two sides of each
booster within 20 mV of each other, all at every phase end of the last 10 us. These are the
psr post's floor and the overload post's rest tolerances. A biquad that misses any of them
has not started, so settle_us becomes the record length, with a note that names the node,
in the same way as a common mode that ends outside its window. A missing or garbled record
is still an error.

The record stays 60 us. A biquad that has not started prints the record length, which must
stay clear of the 50 us row, and 60 us keeps the 1.2 times that the planted faults are held
to. A shorter record would let a dead biquad pass.

## Results

On every drawn cell extracted, bias and wire estimates schematic, no mismatch:

| Corner | output_us | summing_us | settle_us | OTA1, OTA2 current (uA) | Fold off VCN (mV) | Least booster (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|
| typical | 6.99 | 20.99 | 20.99 | 140.8, 140.8 | 2.2 | 396 | 206 |
| slow_cold | 5.99 | 20.99 | 20.99 | 137.4, 137.4 | 1.3 | 465 | 210 |
| fast_hot | 6.99 | 21.49 | 21.49 | 143.1, 143.1 | 3.2 | 332 | 188 |
| slow_hot | 7.99 | 19.99 | 19.99 | 136.7, 136.7 | 2.3 | 434 | 230 |

The row (at most 50 us) is met with 28.5 us to spare at the worst corner. The CPU figures
of the table come from a machine shared by four workers. Run side by side at typical, the
deck before the change took 149.0 CPU-seconds and the deck as it stands 152.0, so the added
nodes and meters cost about 2%.

The waveforms at typical and slow_cold were plotted and looked at. The outputs come up
with the supply and settle by 6 to 8 us. Both summing nodes start about 200 mV under VCMI,
rise with the outputs to a peak of 130 to 260 mV over VCMI near 6 us, and then decay
smoothly, losing 12 to 18% of what is left each clock period on X1 (10 to 28% on X2). They
end the record within 6 mV of VCMI.

## Dead biquads

`make startup-bias-open` runs the deck at typical and slow_cold with the bias block's
IBIAS pin open behind 1 Tohm, and again with the bench's reference at 0 A:

| Run | Corner | OTA1, OTA2 current (uA) | Fold off VCN (mV) | output_us | summing_us | settle_us |
|---|---|---|---|---|---|---|
| IBIAS open | typical | 0.004, 0.003 | 82 | 60 | 60 | 60 |
| IBIAS open | slow_cold | 0.0005, -0.0006 | 39 | 60 | 60 | 60 |
| reference at 0 A | typical | 1.62, 1.62 | 12 | 50.99 | 60 | 60 |
| reference at 0 A | slow_cold | 1.27, 1.28 | 19.9 | 50.49 | 60 | 60 |

With the pin open each OTA draws under a ten-thousandth of its floor and every fold node
sits 22 to 83 mV from its VCN. With the reference at 0 A the outputs still settle in
50.49 to 50.99 us, as before the change, while the OTAs draw 1.3 to 1.6 uA each and the fold
nodes stay within 12 and 19.9 mV of their VCN, so the current floor is what tells this
biquad from a live one. In every run settle_us is the record length, 1.2 times the row.

With the reference at 0 A and the step held to 5 ns, as in the bench, the run stopped at
slow_cold with 'timestep too small' on VDD at 3.54 us, in the ramp. Held to 2.5 ns it ran
through (output_us 50.49, OTAs at 1.27 uA, 243 CPU-seconds), so the record's copy holds its
step to 2.5 ns. The bench keeps 5 ns, since a live biquad runs through the ramp there at
every corner, and a stopped run voids the row, so it fails and never passes.

The planted fault cmfb_reference_vdd (`make fault-cmfb-reference-vdd`, typical) drives
both output common modes to the low rail. Its OTAs still draw 143 uA, but the summing nodes
never settle and every fold node ends 170 mV under its VCN, so settle_us is 60 us.

## The summing nodes' slow return

The summing nodes have no common-mode feedback of their own. After the outputs' common
modes settle, each period moves a summing node's common mode toward VCMI only by the share
of charge that the branch caps take from it when their top plates are reset, which is
roughly the branch capacitance over the whole summing-node capacitance. That is why X1 loses
12 to 18% a period and why the summing nodes, not the outputs, set the start-up time. The
railed-start recovery in the pending list has the same cause. A reset of the summing nodes
to VCMI during power-up, or a common-mode path of their own, would bring start-up near the
outputs' 6 to 8 us. Neither is needed for the start-up row, which is met by a wide margin.

## Since then

The fold nodes and VCN lie inside the OTA, which the drawn macro's top cell will not label,
so the deck no longer probes them. The kick's ring now shows a live filter, and the reference
at 0 A misses the row by the ring alone (note "Start-up met by a dead biquad").
