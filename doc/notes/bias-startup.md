# Start-up on the drawn bias

The configuration usvar_bias judges the drawn bias alone. Its one row, bias_startup, runs the
start-up deck with usvar_bias from its merged extraction and every other cell of the biquad
from its schematic, as the row's locked text asks. Its [library] lists usvar_bias alone, and
the schematics of the other six cells come in through [spice] include, as benches/core.sp
includes the blocks that usvar_core does not judge. DRC (with the kit's density rules), LVS
and extraction run on the bias. The start-up deck was used as it stood at commit 2649f64
(supply ramp, common modes, OTA currents, fold nodes and boosters; no input kick yet).

## Cells without a layout

The first configuration listed all seven cells with their schematics and gave usvar_bias
alone a layout. Its sign-off run failed spec with "bias_startup: usvar_driver, usvar_ota,
usvar_cmfb, usvar_network1, usvar_network2 and 1 more has no layout yet; met on the
schematic", although the row was met at all four corners. signoff holds a row whose bench
has a listed cell without a layout as met on the schematic alone, and in kind analog that
fails it. `layout = ""` in [library] and in a [[cell]] for each of the six gave the same
failure in short runs of spec alone; it only quiets the drawn checks. With the six cells
unlisted and included as schematics, the same runs pass.

## Runs

make bias-startup (doc/runs/bias_startup.txt, no mismatch):

| Corner | Outputs settled (us) | Summing nodes settled (us) | settle_us | Each OTA (uA) | CPU (s) |
|---|---|---|---|---|---|
| typical | 6.99 | 21.99 | 21.99 | 140.8 | 84.3 |
| slow_cold | 5.99 | 20.99 | 20.99 | 137.4 | 90.2 |
| fast_hot | 7.99 | 20.99 | 20.99 | 143.1 | 82.6 |
| slow_hot | 7.99 | 20.99 | 20.99 | 136.7 | 89.5 |

The row's bound is 50 us. The common modes of both outputs and both summing nodes were
plotted from the typical and corner records and settle as the figures say, and VCN sits at
0.16 to 0.22 V over the corners, as the schematic's comment expects.

`signoff run signoff/usvar_bias.toml -j 2` at commit f74f865 ended SIGNOFF PASS: DRC with
the density rules, LVS and extraction of the bias passed, bias_startup was met at 20.99 to
21.99 us at the four corners, and the fault was caught at all four at 60 us. Its eight
start-up runs took 13.1 CPU-minutes (80.5 to 103.5 s each on the drawn bias, 95.7 to 113.6 s
each with the fault).

The ring-down at typical on the whole biquad with every drawn cell extracted, the bias
included (`signoff sim signoff/usvar.toml ringdown --corner typical --samples 0 -j 1`),
gave f0 36.60774 kHz and Q 10.02119 at 0.3972 mW, against 36.608 kHz and 10.021 in run AI
with the bias as a schematic.

## The CMFB reference fault

tests/faults/cmfb_reference_vdd.patch puts xcmref's source on VDD in the schematic and in the
layout script alike, its body staying on the substrate, since an NMOS body cannot be put on
VDD in this p-substrate. The patched layout passes DRC and LVS against the patched
schematic. make bias-fault draws and extracts the patched bias in a copy and runs the
start-up deck, with VCMREF's mean over its last ten periods added, on both extractions at
typical (doc/runs/bias_fault_cmfb_reference_vdd.txt; the common mode is the mean of the same
runs' cm.txt):

| Bias | VCMREF, 50 to 60 us (V) | Output common mode less VCMO, 50 to 60 us (mV) | settle_us | bias_startup |
|---|---|---|---|---|
| as drawn | 0.262 | 2.5 | 21.99 | met |
| xcmref's source on VDD | 1.199 | -548.5 | 60 | missed |

With its source on VDD the diode can only carry current from VCMREF into VDD, so its two
feeders have nothing to sink into and VCMREF rises to within 0.5 mV of VDD. The CMFB then drives
both output common modes to the low rail, the fold nodes end 165 mV from VCN, and the post
prints the record length. In the configuration the fault's build is `make bias-extracted`,
which draws and extracts the bias alone in the copy.

## Since then

The start-up deck now kicks the input at 25 us and checks the ring, and it carries 10 nF of
decoupling at the supply pin (note "Start-up ramp and held peak points after the bias was
drawn"). `make bias-startup` and `make bias-fault` were run again on that deck: bias_startup
reads 20.99 to 21.99 us at the four corners with the ring at 36.598 to 36.600 kHz and Q 9.995
to 10.002, and under the fault VCMREF sits at 1.1994 V, the output common modes end 0.55 V
under VCMO and V1 decays after the kick without ringing, so the run reads 60 us.
