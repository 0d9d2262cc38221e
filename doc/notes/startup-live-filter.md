# Start-up met by a dead biquad

## What happened

With the bench's 10 uA reference at 0 A, both OTAs draw 1.6 uA and the filter does not
work, yet the output common modes settled within 20 mV in 36.99 us and the summing nodes
in 45.49 us at typical (37.99 and 47.49 us at slow_cold), inside the 50 us of the startup
row. The fold nodes and boosters stayed inside their tolerances as well, so only the 100 uA
current floor refused that biquad. On the drawn macro the meters go with the deck's own copy
of the top level, and the fold nodes lie inside the OTA, which the macro's top cell does not
label, so a layout fault's run would have crashed on those probes.

## Cause

The switched capacitors pump the common modes to their references whether the OTAs work or
not, as they do in the psr bench. No node level can show that the filter filters.

## Fix

The deck now kicks the input with half a period of f0 at 40 mV peak differential from
25 us, once the common modes have settled (21 to 22 us), and the post fits V1's free ring
once a clock period (at 0.49 us) over the 21 periods from 39 us to the end of the record.
The record stays 60 us with its 25 ns step cap. The ring must match the ideal loop's:

| Check | Limit |
|---|---|
| Frequency of the ring's pole | 36.3438 to 36.8562 kHz (the f0 row) |
| Q of the ring's pole | 9.2 to 10.8 (the q row) |
| Amplitude at 39.49 us | within 50% of the ideal loop's 5.84 mV |
| Phase at 39.49 us | within 30 deg of the ideal loop's 95.7 deg |
| Fit residual | at most 5% of the ring's rms |

The ideal loop is read one clock period later than in the psr post. Branch b samples the
input in phase 1 and integrator 1 updates in phase 2, so the V1 that we read at the end of
phase 1 answers the input sampled a period earlier. With that lag the typical ring came
within 0.9% and 0.12 deg of the ideal loop's. The psr post had taken the loop without the
lag, which put its expected ring 1.1% low (4.858 against 4.914 mV), well inside its 50%; it
now takes the same lag.

The phase catches what the amplitude lets through: an inverted output, or a filter that
answers a kick 2.3 us or more away from the deck's. The post also holds the kick at the input
pins within 1% of the one it was told, at branch b's sampling instants, and it refuses a
record that is no longer than the row's bound, since the figure of a dead biquad is the
record length.

A biquad whose ring misses any of these checks, or whose OTA draws under 100 uA, or whose
booster ends at the cut-off, prints settle_us as the record length (60 us) with a note. The
fold-node and VCN probes are gone. Every net that the post reads is a port or a net of
usvar_biquad itself (X1P to X2N and BOOST1P to BOOST2N), and the meters stay in the metered
copy of the top level. `benches/startup.py --ring-only` judges the live filter by the ring
alone, with the meters and boosters not read, as on a view without the meters.

## Results

`signoff sim signoff/usvar.toml startup --corner CORNER --samples 0 -j 1` at commit 09598ef,
every drawn cell extracted, bias and wire estimates schematic, no mismatch. The CPU time of
the deck before the kick (commit 2649f64) was measured side by side with each run on the
same shared machine.

| Corner | output_us | summing_us | settle_us | Ring f0 (kHz) | Ring Q | Ring (mV) | Ring phase (deg) | OTA1, OTA2 (uA) | CPU (s) | CPU before (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 6.99 | 21.99 | 21.99 | 36.608 | 10.021 | 5.788 | 95.86 | 140.8, 140.8 | 94.6 | 92.5 |
| slow_cold | 5.99 | 20.99 | 20.99 | 36.607 | 10.021 | 5.789 | 95.81 | 137.4, 137.4 | 106.7 | 106.0 |
| fast_hot | 7.99 | 20.99 | 20.99 | 36.607 | 10.017 | 5.784 | 95.89 | 143.1, 143.1 | 105.6 | 102.2 |
| slow_hot | 7.99 | 20.99 | 20.99 | 36.605 | 10.014 | 5.780 | 95.80 | 136.7, 136.7 | 104.9 | 107.7 |

The ideal loop rings at 5.839 mV and 95.74 deg at every corner. Over the four corners the
deck took 411.8 CPU-seconds against 408.5 before the kick (0.8% more, inside the spread
between runs). The kick leaves the common modes alone: after 25 us every common mode at every
phase end lies within 1.7 uV of the run without the kick, and the settling figures are the
same. The waveforms were plotted and looked at. V1 rings at about 5.4 mV peak from the end
of the kick at every corner, and the fitted samples sit on the values held through phase 1.

## Dead biquads

The first dead-start records, with the bias block's IBIAS pin open behind 1 Tohm in a copy of
the top level, predate the macro. On the macro that copy is replaced by the configured cell,
so those variants ran the live biquad. The note "Dead-start records that ran the live macro"
gives how the variants are made now (the reference at 0 A, IBIAS open and OTA2 unbiased) and
their figures at typical and slow_cold, where every run misses the row through the kick's ring.
