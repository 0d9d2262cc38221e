# Dead-start records that ran the live macro

## What happened

The IBIAS-open variants of the start-up and psr decks patched a copy of the top level (the
metered copy without wires) and included it in place of circuits/usvar_biquad.spice. Their
configurations copy every drawn [[cell]] of the sign-off configuration, usvar_biquad among
them, and signoff replaces a deck's own definition of a listed cell with the configured one
without a message. Both variants therefore ran the live macro. Remade that way, the start-up
variant gave settle_us 21.99 with a ring at 36.608 kHz and Q 10.021, and its run's netlist
held no rreference_open. The psr target ran `-signoff sim` with no check on the outcome, so a
remake would have written a healthy run under "The run must fail".

## Fix

Every dead start is now made where the configured cell cannot undo it, and every variant
target checks its own runs.

| Variant | Patch | Where |
|---|---|---|
| reference_zero | `ibias vdd_ip ibias 0`, the 10 Mohm to VDD left in place | copy of the fixture |
| bias_open | the reference and its 10 Mohm replaced by `rreference_open ibias 0 1e12` | copy of the fixture |
| ota2_unbiased | the gates of OTA2's VBP line (tail, both loads, both booster sources, 5 devices) tied to VDD | copy of the macro's flat extraction and of the top level's schematic |

OTA2's patch needs both copies because signoff matches a configured extraction against its
schematic before it simulates. With the extraction alone patched it refused the run ("not an
extraction of this cell"). The variant configuration lists the two copies as usvar_biquad's
`extracted` and first `schematic` entries, and the bias keeps VBP2 for its own devices.

Each target greps every run's run.sp and cells.spice for its patched lines and fails unless
they are there. The start-up target fails unless every run prints settle_us at the record
length (60 us), and the psr target fails unless every run's post ends in the kick-ring
refusal ("the filter is not alive").

## Results

`make startup-bias-open` at commit c55b6c3, on the drawn macro's flat extraction, no
mismatch, post `benches/startup.py --ring-only` (doc/runs, startup_bias_open).

| Variant | Corner | output_us | summing_us | Ring | settle_us | Least booster (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|
| reference at 0 A | typical | 35.99 | 44.49 | 15.01 kHz, Q 1.39, 3.47 mV, 85 deg behind | 60 | 108.3 | 95.2 |
| reference at 0 A | slow_cold | 36.99 | 45.49 | no decaying ring (R = 1.082) | 60 | 222.2 | 105.0 |
| IBIAS open | typical | 60 | 60 | plain decay (R = 0.747) | 60 | 76.7 | 91.0 |
| IBIAS open | slow_cold | 59.99 | 42.49 | plain decay (R = 0.744) | 60 | 129.6 | 110.6 |
| OTA2 unbiased | typical | 60 | 60 | slow decay (R = 0.962) | 60 | 82.6 | 94.3 |
| OTA2 unbiased | slow_cold | 59.99 | 43.49 | slow decay (R = 0.977) | 60 | 124.9 | 103.4 |

With the reference at 0 A the common modes settle inside the row's 50 us at both corners, and
so do the summing nodes of every slow_cold run, so the ring alone refuses those biquads. The
waveforms at typical were plotted and looked at. With the pin open, V1 follows the kick
inverted at about 2 mV through the switched capacitors and decays. With OTA2 unbiased, OTA1
integrates the kick to about 9 mV and V1 then sinks slowly, since the second integrator no
longer closes the loop. With the reference at 0 A the faint OTAs give a slow, well damped
answer of about 3 mV.

`make psr-bias-open` at commit ccf8b26 runs the same three variants on the psr deck, on the
same view (doc/runs, psr_bias_open). Every run ended in the kick-ring refusal:

| Variant | Corner | Fitted mode | CPU (s) |
|---|---|---|---|
| reference at 0 A | typical | 14.66 kHz, Q 2.31, 2.30 mV | 139.7 |
| reference at 0 A | slow_cold | 14.35 kHz, Q 2.19, 2.47 mV | 141.8 |
| IBIAS open | typical | 7.31 kHz, Q 0.53, 0.56 mV | 138.3 |
| IBIAS open | slow_cold | 6.83 kHz, Q 0.5 (the fit's floor) | 138.1 |
| OTA2 unbiased | typical | 7.01 kHz, Q 0.88, 8.81 mV | 131.5 |
| OTA2 unbiased | slow_cold | 6.99 kHz, Q 0.90, 8.94 mV | 150.9 |

The ideal loop rings at 4.914 mV in that window. The spur fit alone would have passed the
open bias, with 67.4 dB at typical and 67.8 dB at slow_cold, which is why the psr post holds
the kick's ring as well. V1 of each typical run was plotted and looked at.

The booster check never refused a dead biquad. Read again over the last 10 us of these runs,
the least booster output was 76.7 to 222.2 mV against its 50 mV cut-off. On the macro, which
has no meters, the liveness of the start-up row rests on the kick's ring alone.
