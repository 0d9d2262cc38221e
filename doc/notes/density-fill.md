# Fill of the drawn cells

The drawn cells carry their own fill, so that together they meet the kit's global density
minimums over their summed area whatever floorplan the macro takes. The sum counts both OTAs,
both CMFBs and both drivers and the two networks once, 325,584 um2 in all, and each cell's
densities are weighted by the area of its box. The bias fills itself when it is drawn.

## How the fill is drawn

Every cell uses one routine, vss_fill in layout/drawing.py, which draws the same mesh as the
networks' fill under their arrays: stripes on a 5 um pitch, Activ (p+, 2.4 um) and GatPoly
(1.0 um) side by side along y, Metal1 and Metal3 along x, Metal2 and Metal4 along y, each
2.5 um wide. A stripe keeps 1 um from any drawn active or poly, 1.5 um from an n-well and
0.5 um from the drawn shapes of its own metal. Contacts and vias are cut where two fill layers
cross, and each active and poly stripe is cut back to within 6 um of a contact. The mesh then
reaches VSS only through cuts onto shapes that the cell already has on VSS (the networks' tie
rows, the OTA's ring, the CMFB's edge bars, the driver's ptap row), and every piece that no
chain of cuts joins to one of them is dropped. No fill floats, so the extraction has no net
that the mirror check cannot pair, and the p+ stripes are substrate ties on VSS. In the OTA
and the CMFB the fill is drawn in the left half and placed with its mirror image.

Where the fill goes in each cell:

| Cell | Fill | Left out |
|---|---|---|
| usvar_network1, usvar_network2 | Both switch bands between their tie rows, Activ to Metal4, tied onto the rows | The summing-node band next to its switches (see "First runs of the fill"), every track, and Metal5 and the top metals, where the networks are already over the maxima |
| usvar_ota | Beside the device rows out to the ring, slice by slice up the cell, and under the compensation caps, Activ to Metal4 | Every device row and its routing (the input quad and the sinks among them), Metal3 beside the output straps, Metal5 and the top metals |
| usvar_cmfb | Above the ntap row: Activ to Metal1 under the refresh caps, Activ to Metal4 beside and under the sense caps | The device rows and tracks; Metal2 to Metal4 under the refresh caps |
| usvar_driver | Below the ptap row, around and under the delay caps, whose bottom plates are VSS | The inverter columns and tracks |

The refresh caps of the CMFB switch their Metal5 bottom plates between VCMO and an output, so
any capacitance from such a plate to VSS is charged to VCMO in one phase and shared with the
output in the next, which leaks the output toward VCMO every period like a damping branch.
Only Activ, GatPoly and Metal1 lie under them, which the bottom plates see about as they see
the substrate. The sense caps' bottom plates are on the outputs themselves, so fill under
them only loads the outputs.

No TopMetal1 or TopMetal2 fill is drawn anywhere. The networks' TopMetal2 is their shield, and
the macro draws the shield over the OTA's input region.

## Densities

From `make density` at commit dc3b7a4 (the kit's density deck on each cell's GDS):

| Cell | Activ | GatPoly | Metal1 | Metal2 | Metal3 | Metal4 | Metal5 | TopMetal1 | TopMetal2 |
|---|---|---|---|---|---|---|---|---|---|
| usvar_network1 | 36.70% | 15.92% | 41.59% | 41.69% | 45.38% | 42.40% | 66.31% | 36.14% | 68.75% |
| usvar_network2 | 37.20% | 16.50% | 42.49% | 42.39% | 45.49% | 42.56% | 66.00% | 40.83% | 67.78% |
| usvar_ota | 46.26% | 23.51% | 30.26% | 22.47% | 19.62% | 22.44% | 19.21% | 17.45% | 0.00% |
| usvar_cmfb | 27.18% | 11.15% | 33.29% | 12.81% | 18.91% | 12.94% | 34.97% | 29.79% | 0.00% |
| usvar_driver | 24.70% | 11.30% | 28.32% | 20.04% | 19.77% | 20.32% | 18.24% | 11.58% | 0.00% |
| Sum | 37.43% | 16.69% | 40.57% | 39.11% | 42.01% | 39.50% | 60.49% | 36.06% | 59.27% |

Before the fill the sum stood at Activ 32.74%, GatPoly 14.53%, Metal1 34.68%, Metal2 32.51%
and Metal4 32.86%. Every minimum of the sum is now met, Activ by 2.43% (7,900 um2). Each
network meets every minimum on its own. The OTA, the CMFB and the driver do not on the metals,
since their rows and routing leave too little room, and their shortfall is carried by the
networks. Metal5 stays at 60.49% of the sum, over the 60% maximum, as before; no Metal5 was
added, and the maxima are judged over the macro.

## Capacitance added on the sensitive nets

Magic's extraction at commit dc3b7a4 against that of its parent before the fill (2649f64),
each net's total (to VSS and to every other net):

| Cell | Net | Before (fF) | After (fF) | Added (fF) |
|---|---|---|---|---|
| usvar_network1 | X1P, X1N | 800.28 | 800.27 | -0.01 |
| usvar_network1 | OUTP, OUTN | 2240.5 | 2242.8 | 2.3 |
| usvar_network1 | P1E, P2E | 87.59, 95.66 | 88.30, 95.75 | 0.71, 0.09 |
| usvar_network1 | P1L, P1LB | 87.32, 99.56 | 91.90, 115.20 | 4.58, 15.64 |
| usvar_network1 | P2L, P2LB | 89.17, 101.50 | 93.09, 115.36 | 3.92, 13.85 |
| usvar_network1 | VCMO, VCMI | 190.28, 96.63 | 221.28, 96.83 | 31.00, 0.20 |
| usvar_network2 | X2P, X2N | 795.82 | 795.91 | 0.09 |
| usvar_network2 | LPP, LPN | 2231.39 | 2231.54 | 0.15 |
| usvar_network2 | OUTP, OUTN | 85.53 | 101.41 | 15.88 |
| usvar_network2 | P1E, P2E | 73.84, 75.43 | 74.59, 75.53 | 0.75, 0.10 |
| usvar_network2 | P1L, P1LB | 84.06, 94.34 | 87.48, 100.58 | 3.42, 6.24 |
| usvar_network2 | P2L, P2LB | 84.36, 94.70 | 87.14, 100.66 | 2.78, 5.96 |
| usvar_network2 | VCMO, VCMI | 192.44, 80.42 | 214.37, 80.64 | 21.93, 0.22 |
| usvar_ota | INP, INN | 28.91 | 28.91 | 0.00 |
| usvar_ota | OUTP, OUTN | 81.04 | 146.30 | 65.26 |
| usvar_cmfb | OUTP, OUTN | 25.56 | 36.51 | 10.95 |
| usvar_cmfb | CMC | 29.21 | 30.51 | 1.30 |
| usvar_cmfb | P1E, P2E | 11.92, 17.14 | 20.34, 17.31 | 8.43, 0.17 |
| usvar_cmfb | P1L, P1LB, P2L, P2LB | 17.37, 11.81, 15.66, 13.03 | 17.54, 11.88, 15.82, 13.09 | 0.17, 0.07, 0.16, 0.06 |
| usvar_cmfb | VCMO, VCMREF | 37.60, 13.62 | 37.94, 19.49 | 0.34, 5.88 |
| usvar_driver | PH, EARLY, LATE, LATEB | 1.36, 3.79, 2.56, 1.88 | unchanged | 0.00 |

The summing nodes are untouched, and almost all that was added is to VSS. The largest parts
are the OTA outputs' 65 fF under the compensation caps, against the 2 pF of compensation, and
the networks' VCMO tracks, which pass over the fill of the driven band. In the CMFB, 8.4 fF of
P1E is its own VSS line below it (next section).

## The CMFB's clock lines

The CMFB's early phases switch equal devices onto VCMREF, yet its extraction gave 0.849 fF
from P1E to VCMREF against 0.045 fF from P2E (and 0.096 against 0.071 fF to VCMO). The
VCMREF track is the top one of the low group, just under the NMOS row, and P1E is the lowest
of the channel tracks just above it, so P1E was the nearest Metal3 line across the row and
screened P2E from it. A VSS line on Metal3 now runs on each side of the NMOS row, 0.75 um
above VCMREF and 0.65 um below P1E, tied to the ptap row at both edges of the cell. Neither
early phase faces VCMREF any more.

From `make network-references` (Magic's extraction, fF):

| Line | VCMO before | VCMO after | VCMREF before | VCMREF after |
|---|---|---|---|---|
| P1E | 0.096 | 0.068 | 0.849 | 0.038 |
| P2E | 0.071 | 0.071 | 0.045 | 0.038 |
| P1L | 0.109 | 0.109 | 0.009 | 0.002 |
| P1LB | 0.104 | 0.104 | 0.000 | 0.000 |
| P2L | 1.349 | 1.348 | 0.009 | 0.002 |
| P2LB | 0.061 | 0.061 | 0.000 | 0.000 |

P1E and P2E are now 3.2% apart to VCMO and 1.2% to VCMREF, and every line is under 5 fF. The
late lines cannot match, because the switches that touch VCMO belong to one phase each. The
price is 8.4 fF from P1E to the VSS line beneath it, which P2E does not have, small against
the 150 fF of each phase line in the wire estimate. The driver bench loads its lines with the
networks' extractions and the CMFB's schematic, so it does not see these 8.4 fF.

## Checks on the filled cells

Run at commit dc3b7a4 on the extracted cells, no mismatch, with the bias and usvar_wires from
their schematics in the biquad's runs:

| Check | Result |
|---|---|
| signoff run signoff/usvar_network.toml | SIGNOFF PASS: network_settling 6.59 ns (at most 10), DRC, LVS, network_top_plate caught |
| signoff run signoff/usvar_core.toml | SIGNOFF PASS: core_pm 86.77 deg at fast_hot (at least 60), DRC, LVS, input_gate_swap caught |
| signoff run signoff/usvar_driver.toml | SIGNOFF PASS: driver_gap 15.05 ns at slow_hot (at least 10) |
| make network-plates | worst mirror image 0.65% (b_top_p to a_bottom_n, within 1%) |
| make wiring-balance | worst mirror image 0.12% (INP to VSS in the OTA, within 2%) |
| make tie-distance | worst 17.42 um (P+ in n-well, usvar_network2, at most 20) |
| ringdown, typical | f0 36.60774 kHz, Q 10.0212 |
| noise, typical at 85 C | 98.22 uVrms (108 budgeted) |

The same benches on the extraction before the fill, run on the same machine, gave f0
36.60774 kHz and Q 10.02119, 98.34 uVrms, and a gap of 15.07 ns at slow_hot.
