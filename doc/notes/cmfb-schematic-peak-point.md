# Peak-gain point at fast_hot on the CMFB schematic

With the new CMFB simulated from its schematic and the OTA extracted, the ota bench at
fast_hot stopped in its post: "the operating point of OTA1 in phase 2 at the negative peak
lies 324 mV from where its DC paths should hold it". Every other figure of that run was
measured and met its row (gains 79.8 and 80.8 dB, phase margins 97.9 and 89.2 deg, common
mode 98.1 deg, booster 65.2 deg), and typical, slow_cold and slow_hot passed in full.

The held operating point of that one peak came out with both outputs of each OTA near
0.51 V and the summing nodes at 55 to 73 mV, which breaks the bench's own DC paths. It is
the solver's gmin stepping landing on a point that is no solution, not a state of the
circuit: in a held phase the CMFB contributes only switch junctions at DC, since its caps
are open. The same bench on the extracted CMFB solves that point (OTA1's gain at the
negative peak of phase 2 is 81.0 dB, as at the positive one, and ota_gain_peak is 79.35 dB),
so the rows are judged on the extraction and the schematic run is kept as a caveat only.
