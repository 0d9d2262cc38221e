# OTA devices at the edge of saturation

## What happened

The design review found the tail cascode of the first OTA about 28 mV into triode at
slow_cold, the folding sinks 10 to 16 mV from triode at every corner and OTA2's cascodes
within 12 to 25 mV of triode at the V2 swing. A development deck of the OTA with its bias
showed the same, and also the PMOS loads at 38 to 41 mV and the booster pairs at 39 to
45 mV above Vdsat.

## Cause

At slow_cold the input pair's sources sit about 0.78 V above ground with VCMI at 0.30 V,
which leaves 0.30 V between VDD and the pair for the tail. Two devices with 50 mV each to
spare need about 0.35 V there, so the tail cascode could not fit. VCN came from an NMOS
follower about 36 mV above the sinks' Vdsat, and the booster mirror, whose two drains sat
at 0.28 and 0.58 V, held each fold node another 18 to 26 mV lower. The loads and sinks ran
at a high current density for low noise, which put their Vdsat near 0.20 and 0.25 V at
typical.

## Fix

- The tail is one long device with no cascode, 160 mV above Vdsat at slow_cold.
- The VBP devices (tail, loads, booster tails and their bias reference) run at half the
  former current density, and the sinks at half theirs, which lowers their Vdsat by
  about 40 and 50 mV.
- VCN is the drain voltage of the bottom device of a self-cascoded NMOS pair, which
  follows the sinks' Vdsat and sits 60 to 75 mV above it at every corner.
- The booster mirror devices are long and in strong inversion, so that their drains lie
  within 75 mV of each other and each fold node settles within 3 mV of VCN.
- The booster pairs have their n-wells on VDD, and the NMOS cascodes are twice as wide.
  Both open the gap between the pair's source-gate drop and the cascode's gate-source
  drop, which is what the booster pair's drain has to work with.

The oppoint bench prints every OTA2 device at rest and at both 175 mV peaks, and
`make oppoint` records it at the three corners in doc/runs. The least margin at rest is
that of the sinks at slow_cold (61 mV), and the least at a peak that of an NMOS cascode at
its low peak at fast_hot (29 mV). The tail keeps 160 mV at slow_cold, so VCMI can stay at
0.30 V.
