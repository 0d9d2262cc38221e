# Whole-biquad runs twice as slow on the extracted core

## What happened

The first sign-off run with usvar_ota and usvar_cmfb taken from their layout took
274 CPU-minutes (40 minutes on 8 cores), against about 150 expected from the schematic
runs. Each ring-down took 360 to 460 CPU-seconds where the schematic had taken about 185 to
240, and a psr run 400 to 530 where it had taken 190 to 300. A 2-core machine would have
needed over 130 minutes.

## Cause

Magic extracts every finger of a drawn device as a transistor of its own. Each OTA came
back as 124 transistors where the schematic has 27 multi-finger devices, so a biquad held
about 440 PSP instances in place of 245, and nearly all of a transient's time goes into
evaluating them.

## Fix

`make extracted` takes Magic's netlist of each drawn cell (`signoff extract`) and merges
the fingers that share all four nets, the model, the length and the finger width into one
device of the kit with ng fingers, with their drain and source areas summed by net
(usvar.layout.extraction). Every extracted capacitor is kept. The rows simulate that netlist
through the `extracted` key of each drawn cell, and signoff still matches it against the
schematic and holds its capacitance to Magic's. Each OTA now has 28 transistors (four of
them shorted dummies), and a ring-down at typical took 256 CPU-seconds on the merged
netlist. Mismatch is drawn once a merged device instead of once a finger, with the same
variance for its whole area.
