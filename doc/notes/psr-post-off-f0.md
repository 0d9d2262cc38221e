# psr post refused a ripple off f0

## What happened

The first 10 kHz run of the rejection curve took the psr bench's own post with the fit moved
to 10 kHz (`python3 benches/psr.py --freq 10000 --stop 248.6e-6`). The run finished, but the
post stopped with "the fit starts at 2.9e-05 s, inside the kick that ends at 5e-05 s", so the
run gave no figure.

## Cause

The tone fit takes its `--freq` as the frequency of the input kick as well as of the tone,
when it works out the ring that the kick must leave. The psr deck kicks the input with half a
period of f0 whatever the ripple, so at 10 kHz the fit expected a kick of 50 us and a ring of
another size. At f0 the two frequencies are the same, which is why the bench never showed it.

## Fix

The curve has a post of its own (`python3 -m usvar.measure.ripple --freq F`). It makes the
bench's checks in the same order (the supply and reference means, then the input kick), reads
the ripple on VDD from a write of v(vdd_ip) that the variant deck adds, fits V1's tone at the
ripple's frequency or at the image that the clock folds it to, and holds the fitted mode to
the ring of a kick at f0, as the psr post does. On the 10 kHz run without mismatch at typical,
the mode came out at 36.608 kHz, Q 10.02 and 4.874 mV against the kick's 4.914 mV, and the
spur at 0.026 uVpp (117.7 dB).
