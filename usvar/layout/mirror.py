"""The macro's mirror record by effect: each pair's total, and every coupling of a differential net
against its mirror image carried to V1.

A coupling that differs from its mirror image puts a differential error on its victim. A
summing node, a top plate switched onto one and every net inside an OTA pass their charge
onto the integrating capacitor, while a driven net (an input pin, an output, a bottom plate)
divides the coupling against its own impedance at f0 and its gain takes that to V1. We sum
the errors per victim, from the nets that carry the supply's ripple and from the clock lines.
"""

import argparse
import math
import sys
from collections import defaultdict
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from usvar.layout.phase_charge import PHASE_S
from usvar.layout.wiring import GROUND, balance, limit, mirrors
from usvar.measure.records import MeasurementError

F0_HZ = 36.6e3
CLOCK_HZ = 1e6
RIPPLE_VPP = 0.02
EDGE_V = 1.2
RIPPLE_BOUND = 2e-6
STEP_BOUND = 10e-6

# drawn capacitors of circuits/usvar_ratios.toml (C1 and C2 alike, branches a and b)
INTEGRATING_F = 34.1957e-12
BRANCH_A_F = 5.63739e-12
BRANCH_B_F = 0.79029e-12
RATIO_A = BRANCH_A_F / INTEGRATING_F
RATIO_B = BRANCH_B_F / INTEGRATING_F

# The bench drives each input pin through 1 kohm. The OTAs' least loop crossing in either
# held phase is 6.3 MHz (ugf_ota2_phase1_mhz of the ota bench at typical).
INPUT_OHM = 1e3
CROSSING_HZ = 6.3e6

# |z - 1| at f0: a charge that follows an aggressor onto a virtual ground comes in per
# period as the aggressor's difference from the period before.
DIFFERENCE = 2 * math.sin(math.pi * F0_HZ / CLOCK_HZ)


@dataclass(frozen=True)
class Kind:
    """How a victim pair's error reaches V1.

    A charge kind gives V1 per coulomb at f0 (ripple) and per coulomb of one phase change
    (step). A driven kind gives its impedance at f0 and its settling time constant, both
    as functions of the net's own capacitance, with its node gain to V1.
    """
    name: str
    ripple_per_coulomb: float = 0.0
    step_per_coulomb: float = 0.0
    impedance: Callable[[float], float] | None = None
    settling: Callable[[float], float] | None = None
    gain: float = 0.0
    step_gain: float = 0.0

    @property
    def charged(self) -> bool:
        return self.impedance is None

    def ripple(self, farads: float, net_farads: float) -> float:
        """V1 in Vpp from a coupling imbalance to a net that carries the ripple."""
        if self.charged:
            return abs(farads) * RIPPLE_VPP * self.ripple_per_coulomb
        omega = 2 * math.pi * F0_HZ
        return abs(farads) * RIPPLE_VPP * omega * self.impedance(net_farads) * self.gain

    def step(self, farads: float, net_farads: float) -> float:
        """V1 at the sampling instant from a coupling imbalance to a line with a full edge,
        signed as the charge (a rising line on the P net gives a positive figure)."""
        if self.charged:
            return farads * EDGE_V * self.step_per_coulomb
        if not net_farads > 0:
            raise MeasurementError(f"{self.name}: a driven net with no capacitance of its own")
        left = math.exp(-PHASE_S / self.settling(net_farads))
        return farads * EDGE_V / net_farads * left * self.step_gain


def _closed_loop(net_farads: float) -> float:
    """An OTA output's impedance at f0, 1/(gm beta) = 1/(2 pi f_c C_L), with the net's own
    capacitance for C_L, which is less than what the OTA drives, so the figure is high."""
    return 1 / (2 * math.pi * CROSSING_HZ * net_farads)


KINDS = {
    "summing1": Kind("summing1", ripple_per_coulomb=DIFFERENCE / BRANCH_B_F, step_per_coulomb=1 / INTEGRATING_F),
    # A charge on integrator 2 reaches V1 through branch a: a/(b |z - 1|) at f0 times the
    # |z - 1| of the coupling, and a step on V2 as a times the step at the next update.
    "summing2": Kind("summing2", ripple_per_coulomb=BRANCH_A_F / (BRANCH_B_F * INTEGRATING_F),
                     step_per_coulomb=RATIO_A / INTEGRATING_F),
    "input": Kind("input", impedance=lambda farads: INPUT_OHM, settling=lambda farads: INPUT_OHM * farads,
                  gain=1.0, step_gain=1.0),
    "output1": Kind("output1", impedance=_closed_loop, settling=lambda farads: 1 / (2 * math.pi * CROSSING_HZ),
                    gain=1.0, step_gain=1.0),
    # V2 reaches V1 through branch a, a/b at f0 and a at one update
    "output2": Kind("output2", impedance=_closed_loop, settling=lambda farads: 1 / (2 * math.pi * CROSSING_HZ),
                    gain=RATIO_A / RATIO_B, step_gain=RATIO_A),
}

# the kind of each pair of the macro, by its label in usvar.layout.wiring; every net inside
# an OTA counts as its summing node, which bounds it (a charge there reaches the output
# through the OTA, which the loop answers at its input)
VICTIMS = {
    "X1": "summing1", "xnetwork1 b top": "summing1", "xnetwork1 d top": "summing1", "xnetwork1 a top": "summing1",
    "BOOST1": "summing1", "xota1 FOLD": "summing1", "xota1 BOOST mirror": "summing1",
    "xota1 BOOST source": "summing1", "xota1 LOAD": "summing1",
    "X2": "summing2", "xnetwork2 c top": "summing2",
    "BOOST2": "summing2", "xota2 FOLD": "summing2", "xota2 BOOST mirror": "summing2",
    "xota2 BOOST source": "summing2", "xota2 LOAD": "summing2",
    "IN": "input", "xnetwork1 b bottom": "input",
    "OUT": "output1", "xnetwork1 d bottom": "output1", "xnetwork2 c bottom": "output1",
    "xcmfb1 set A top": "output1", "xcmfb1 set A bottom": "output1",
    "xcmfb1 set B top": "output1", "xcmfb1 set B bottom": "output1",
    "LP": "output2", "xnetwork1 a bottom": "output2",
    "xcmfb2 set A top": "output2", "xcmfb2 set A bottom": "output2",
    "xcmfb2 set B top": "output2", "xcmfb2 set B bottom": "output2",
}

# Aggressors. The edge of each line at the change into phase 2, the sampling phase of V1;
# the drivers' inner nets have no sign here, so they count in full.
RIPPLE = {"vdd", "ibias", "cmc1", "cmc2", "vcmo", "vcmi", "vcmref",
          "vbp1", "vcp1", "vcn1", "vbn1", "vbp2", "vcp2", "vcn2", "vbn2"}
RIPPLE_PREFIXES = ("xbias_", "xota1_tail", "xota2_tail")
EDGES = {"p1e": -1, "p1l": -1, "p1lb": 1, "p2e": 1, "p2l": 1, "p2lb": -1, "ph1": -1, "ph2": 1}
CLOCK_PREFIXES = ("xdriver1_", "xdriver2_")


def aggressor(net: str, differential: set[str]) -> str:
    """quiet, ripple or clock; a differential net carries the ripple in its common mode."""
    if net == GROUND:
        return "quiet"
    if net in differential or net in RIPPLE or net.startswith(RIPPLE_PREFIXES):
        return "ripple"
    if net in EDGES or net.startswith(CLOCK_PREFIXES):
        return "clock"
    raise MeasurementError(f"{net.upper()} is no net whose swing is known")


@dataclass
class Victim:
    label: str
    nets: tuple[str, str]
    kind: Kind
    capacitance: float
    ripple: float = 0.0
    signed_step: float = 0.0
    unsigned_step: float = 0.0
    worst_ripple: tuple | None = None
    worst_step: tuple | None = None

    @property
    def step(self) -> float:
        return abs(self.signed_step) + self.unsigned_step

    @property
    def met(self) -> bool:
        return self.ripple <= RIPPLE_BOUND and self.step <= STEP_BOUND


def weighed(text: str) -> tuple[list[dict], list[Victim], list[dict]]:
    """Each pair's total, each victim with its sums, and every weighed coupling."""
    name, totals = balance(text)
    if name != "usvar_biquad":
        raise MeasurementError(f"{name}: the mirror record is made on the macro usvar_biquad")
    _, rows = mirrors(text)

    victims, of_net = {}, {}
    for row in totals:
        label = row["pair"]
        if label not in VICTIMS:
            raise MeasurementError(f"pair {label} has no kind of victim")
        positive, negative = (net.lower() for net in row["nets"])
        victim = Victim(label, (positive, negative), KINDS[VICTIMS[label]], min(sum(row["p"]), sum(row["n"])))
        victims[label] = victim
        of_net[positive], of_net[negative] = (victim, 1), (victim, -1)
    differential = set(of_net)

    # A differential aggressor acts through its common mode, which both its nets carry, so its
    # two couplings to a victim are summed with their signs before they are weighed.
    summed, aggressors = defaultdict(float), {}
    for row in rows:
        own = tuple(net.lower() for net in row["nets"])
        for index in (0, 1):
            net, other = own[index], own[1 - index]
            if net not in of_net or aggressor(other, differential) == "quiet":
                continue
            victim, side = of_net[net]
            key = (victim.label, of_net[other][0].label if other in of_net else other)
            # the P net's coupling less the N net's, whichever side the row was named from
            summed[key] += side * (row["p"] - row["n"])
            aggressors.setdefault(key, other)

    couplings = []
    for key, farads in summed.items():
        victim, other = victims[key[0]], aggressors[key]
        swing = aggressor(other, differential)
        name = "/".join(net.upper() for net in of_net[other][0].nets) if other in of_net else other.upper()
        entry = {"victim": victim.label, "aggressor": name, "swing": swing, "farads": farads}
        if swing == "ripple":
            entry["volts"] = victim.kind.ripple(farads, victim.capacitance)
            victim.ripple += entry["volts"]
            if victim.worst_ripple is None or entry["volts"] > victim.worst_ripple[1]:
                victim.worst_ripple = (name, entry["volts"], farads)
        else:
            edge = EDGES.get(other)
            entry["volts"] = victim.kind.step(farads, victim.capacitance) * (edge or 1)
            if edge is None:
                victim.unsigned_step += abs(entry["volts"])
            else:
                victim.signed_step += entry["volts"]
            if victim.worst_step is None or abs(entry["volts"]) > abs(victim.worst_step[1]):
                victim.worst_step = (name, entry["volts"], farads)
        couplings.append(entry)
    if not couplings:
        raise MeasurementError("no coupling of a differential net to a net that swings")
    return totals, list(victims.values()), couplings


def _worst(found: tuple | None, scale: float) -> str:
    if found is None:
        return "-"
    net, volts, farads = found
    return f"{net} ({farads * 1e18:+.1f} aF, {volts * scale:+.4f})"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m usvar.layout.mirror", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="Magic's flat netlist of the macro")
    args = parser.parse_args(argv)
    try:
        totals, victims, couplings = weighed(args.netlist.read_text())
    except (OSError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    status = 0
    print(f"{'pair':<22} {'nets':<42} {'total_fF':>19} {'mismatch':>9}  status")
    for row in totals:
        met = abs(row["mismatch"]) <= limit("usvar_biquad")
        status |= 0 if met else 1
        p, n = sum(row["p"]) * 1e15, sum(row["n"]) * 1e15
        print(f"{row['pair']:<22} {'/'.join(row['nets']):<42} {f'{p:.3f} {n:.3f}':>19} "
              f"{100 * row['mismatch']:>8.2f}%  {'met' if met else 'missed'} (within {100 * limit('usvar_biquad'):g}%)")

    print()
    print(f"{'victim':<22} {'kind':<9} {'ripple_uVpp':>11} {'worst ripple aggressor':<36} "
          f"{'step_uV':>8} {'worst clock aggressor':<36} status")
    for victim in victims:
        status |= 0 if victim.met else 1
        print(f"{victim.label:<22} {victim.kind.name:<9} {victim.ripple * 1e6:>11.4f} "
              f"{_worst(victim.worst_ripple, 1e6):<36} {victim.step * 1e6:>8.4f} {_worst(victim.worst_step, 1e6):<36} "
              f"{'met' if victim.met else 'missed'}")

    print()
    print(f"{'victim':<22} {'aggressor':<42} {'swing':<7} {'imbalance_aF':>12} {'at_V1_uV':>10}")
    for entry in sorted(couplings, key=lambda entry: -abs(entry["volts"])):
        print(f"{entry['victim']:<22} {entry['aggressor']:<42} {entry['swing']:<7} "
              f"{entry['farads'] * 1e18:>12.2f} {entry['volts'] * 1e6:>10.5f}")

    print()
    worst_total = max(totals, key=lambda row: abs(row["mismatch"]))
    worst_ripple = max(victims, key=lambda victim: victim.ripple)
    worst_step = max(victims, key=lambda victim: victim.step)
    print(f"worst total {100 * worst_total['mismatch']:.2f}% ({'/'.join(worst_total['nets'])}, within "
          f"{100 * limit('usvar_biquad'):g}%)")
    print(f"worst ripple at V1 {worst_ripple.ripple * 1e6:.4f} uVpp ({worst_ripple.label}, at most "
          f"{RIPPLE_BOUND * 1e6:g} uVpp from {RIPPLE_VPP * 1e3:g} mVpp), all victims together "
          f"{sum(victim.ripple for victim in victims) * 1e6:.4f} uVpp")
    print(f"worst clock step at V1 {worst_step.step * 1e6:.4f} uV ({worst_step.label}, at most "
          f"{STEP_BOUND * 1e6:g} uV from {EDGE_V:g} V edges), all victims together "
          f"{sum(victim.step for victim in victims) * 1e6:.4f} uV")
    return status


if __name__ == "__main__":
    raise SystemExit(main())
