Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who worked
concrete cases through it by hand. Each finding below changed the plan. The last
column names the test or run that covers it, and says so where that is still open.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With the switches held, the summing nodes and the CMFB control node touch only
       capacitors and gates, so ``.op`` is set by leakage and the outputs sit at a rail.
       Gain, phase margin and the gain that feeds the synthesis would be read at a dead bias.
     - high
     - The ota bench runs a clocked transient first, then adds bench-only DC paths with
       level shifts taken from the transient and poles below 1 Hz.
     - The ota bench fails when its operating point lies more than 5 mV from the
       transient at the end of the same phase. ``make ota-nodc`` runs the deck with
       the DC paths left open and records the check firing (599 mV off at
       typical, with the outputs at the rail).
   * - At 70 dB of OTA supply rejection the two OTAs give up to 166 uVpp of spur in
       phase, against the 0.1 mVpp row (46 dB below 20 mVpp).
     - high
     - Each OTA carries at least 84 dB of differential supply rejection at f0 with
       mismatch, and the two are budgeted in phase (0.033 mVpp together).
     - The ota bench prints each OTA's differential rejection at f0
       (``psr_ota1_db``, ``psr_ota2_db``) at every corner. Its rows carry no mismatch
       samples, so a run with them (``signoff sim ... ota --samples 5``) is still
       open. The psr bench's spur with mismatch stands in the datasheet beside the
       budget.
   * - Half-width input devices move the noise from 101 to 115 uVrms and pass the
       120 uVrms row, and the sense caps have no phase to swap, so neither planned
       circuit fault could be caught.
     - high
     - The damping array one unit short (Q near 20) and the CMFB refresh caps
       charged from VDD (output common mode at the low rail).
     - Open: the two ``[[fault]]`` entries are listed in ``signoff/pending``.
   * - The OTA noise budget lay below the sampled thermal floor of the OTAs
       (118 uVrms before flicker noise).
     - high
     - Every capacitor scaled by 1.4 (integrating caps of 28 pF). The budget is
       70 uVrms of kT/C and 65 uVrms of OTA noise, 96 uVrms in all at 85 C.
     - Open: the noise bench is listed in ``signoff/pending``.
   * - 8 kohm of transmission gate at VCMO in series with the 9 pF c branch moves f0
       by -0.69% at slow_cold, which predistortion at typical cannot see.
     - medium
     - OTA time constant at most 40 ns and switch RC at most 10 ns in every branch,
       so at most 1.1 kohm on the c branch over the swing at slow_cold.
     - The switch bench sweeps each transmission gate over the swing and prints its
       largest series resistance and branch RC, recorded by
       ``make switch CORNER=slow_cold``. The model's switch RC per branch is open
       with the model.
   * - A synthesis built on a loss of 2.6/A predistorts d to 0.02196 and gives
       Q = 10.46 at the transistors. The filter I test exercises only the
       single-amplifier version, so it would not catch this.
     - medium
     - The loss is taken from the solved charge equations (about 0.21/A and 0.32/A),
       and the OTA gain target is 65 dB.
     - ``tests/test_loop_charge.py`` runs the Usvar ratios through a step-by-step
       charge simulation with finite gain and holds its fitted poles to R and theta.
   * - At ngspice's default tolerance each node may carry about 0.6 mV of error,
       against a 0.1 mVpp spur row, and one tight tolerance for all benches would
       take CI toward 100 minutes.
     - medium
     - Tolerances are set per bench. The run-time budget is 10 CPU minutes for the
       longest run.
     - ``make psr-floor`` records a psr run with no ripple at typical, two mismatch
       samples: 3.4 nVpp at f0, about 90 dB below the 0.1 mVpp row. The run time of
       each bench is recorded in the datasheet.
