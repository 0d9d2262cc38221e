# The held decks' wire load, complete

usvar_wires first held only the summing nodes, the outputs and the phase lines, typed by
hand from the lines that `python3 -m usvar.layout.macro_wiring` printed. The macro also
wires the CMFB controls (CMC1 and CMC2, 51.7 fF each), VCMREF (85.6 fF), the bias lines
(VCP 33.9, VBP 29.7 to 30.6, VCN 14.6 and VBN 7.3 fF), the booster joins (2.2 to 2.3 fF),
VCMO (216.2 fF) and VCMI (41.0 fF), so cm_loop_pm and booster_pm were judged in the held
decks without them. Its check held only the nets that the file named, and the lines stayed
at their typical value at the wcs and bcs corners.

The file is now written whole by the command, from the macro's extraction:

    python3 -m usvar.layout.macro_wiring build/extracted/usvar_biquad.spice --write circuits/usvar_wires.spice

It takes every net that two blocks share with at least 1 fF of the macro's own wiring, in
a fixed port order (the old fourteen first, then CMC1, CMC2, the booster joins, the bias
lines, VCMREF, VCMO and VCMI), and every line carries `scale={cap_cpara}` as the
extraction's plain capacitors do. The check (`make macro-wires`) fails on a wired net that
the file leaves out, besides a capacitor more than 10% off, and it refuses a line without
the corner's scale. The new couplings of 1 fF or more are the bias lines among themselves
(VBP to VCP 13.2 fF, VBP to VCN 5.3 fF, VCP to VBN 1.9 fF) and each CMFB control to one
output of its pair (OUTN to CMC1 and LPN to CMC2, 3.5 fF).

The held deck (benches/held_biquad.spice) puts CMC on the CMFB's side of the control's
injection and each booster join on the booster's side of its break, which the voltage and
current injection together make no matter. The metered copy of the top level was made
again from the new file. The model bench's transistor ring-down now runs that metered copy,
so it has the wiring of the held deck and of the model's parameters.

## Results

`signoff sim CONFIG BENCH --corner typical --samples 0 -j 1` on the extraction
of the drawing at commit 4962379, before on a copy of that commit and after with the new
wire load. The core and driver rows ran in a copy with the new wire load and the instance
lines of benches/core.sp and benches/driver.sp given its new ports. CPU is each run's own
figure on a machine shared with other work.

| Bench | Figure | Before | After | CPU before, after (s) |
|---|---|---|---|---|
| ota | gain, phase 1 and 2 | 82.663, 82.869 dB | 82.662, 82.868 dB | 90.3, 81.5 |
| ota | phase margin, phase 1 and 2 | 95.270, 89.894 deg | 95.249, 89.874 deg | |
| ota | cm_pm_deg | 95.010 deg | 95.052 deg | |
| ota | booster_pm_deg, booster crossing | 66.234 deg, 15.08 MHz | 66.646 deg, 14.91 MHz | |
| ota | gain_peak_db | 82.088 dB | 82.087 dB | |
| noise | noise_uvrms at 27 and 85 C | 89.310, 97.776 uVrms | 89.285, 97.748 uVrms | 41.8, 40.0 |
| model | q, q_error_pct | 10.021, -0.2052% | 10.021, -0.2051% | 149.5, 158.7 |
| driver (usvar_driver) | gap_ns | 18.663 ns | 18.664 ns | 28.1, 28.2 |
| core (usvar_core) | pm_deg, gain_db | 88.001 deg, 83.116 dB | 87.982 deg, 83.115 dB | 53.5, 53.0 |
| startup (usvar_bias, the metered copy) | settle_us, the kick's fitted ring | 21.99 us, 5.798 mV | 21.99 us, 5.832 mV | 91.2, 91.1 |

The booster joins' 2.2 fF lower each booster loop's crossing by 1%, and its margin rises by
0.4 deg. The booster and common-mode loop gains of OTA1 in phase 2, written out by a copy of
the ota deck on both netlists, lie on one another over their sweeps, with no second
crossing. The model's ring-down samples at the end of each phase 1 lie within 0.17 uV of the
run without the wires on a 135 mV ring, and its ring-down took 91.4 CPU-s against 82.6.
