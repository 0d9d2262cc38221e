Design review
=============

The plan was read before any circuit was designed, and concrete cases were worked
through it by hand. A second round read the first cut on transistors and backed each
finding with short runs, and a third round read the revised plan against the locked
rows, their samples and the planned faults. Each finding below changed the plan or the
design. The last column names the test or run that covers it, and says so where that
is still open.

Plan
----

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
       transient at the end of the same phase (tested in ``tests/measure/test_loopgain.py``).
       ``make ota-nodc`` runs the deck with the DC paths left open and records the
       held outputs at the rail, 600 mV from the transient, where the run fails.
   * - At 70 dB of OTA supply rejection the two OTAs give up to 166 uVpp of spur in
       phase, against the 0.1 mVpp row (46 dB below 20 mVpp).
     - high
     - Each OTA carries at least 86.5 dB of differential supply rejection at f0 with
       mismatch, and the two are budgeted in phase.
     - ``make ota-mismatch`` records each OTA's input-referred supply error at f0 with
       five mismatch samples at every corner (89.0 dB worst). One slow_cold sample
       fails the bench's own stimulus check and is listed as void in its record.
   * - Half-width input devices move the noise from 101 to 115 uVrms and pass the
       120 uVrms row, and the sense caps have no phase to swap, so neither planned
       circuit fault could be caught.
     - high
     - The damping array one unit short (Q near 20) and a CMFB reference fault that
       drives the output common mode to the low rail.
     - Faults ``damping_short`` (fails row noise, 146.6 uVrms at typical and 27 C) and
       ``cmfb_reference_vdd`` (fails row startup, 60 us at every corner) in
       ``signoff/usvar.toml``, recorded by ``make fault-damping-short`` and
       ``make fault-cmfb-reference-vdd``.
   * - The OTA noise budget lay below the sampled thermal floor of the OTAs
       (118 uVrms before flicker noise).
     - high
     - Every capacitor scaled by 1.4 (integrating caps of 28 pF). The budget is
       70 uVrms of kT/C and 65 uVrms of OTA noise, 96 uVrms in all at 85 C.
     - The noise bench (row noise, typical at 27 and 85 C).
   * - 8 kohm of transmission gate at VCMO in series with the 9 pF c branch moves f0
       by -0.69% at slow_cold, which predistortion at typical cannot see.
     - medium
     - OTA time constant at most 40 ns and switch RC at most 10 ns in every branch,
       so at most 1.1 kohm on the c branch over the swing at slow_cold.
     - ``make switch CORNER=slow_cold`` sweeps each transmission gate over the swing
       and records its largest series resistance and branch RC. The model bench runs
       the same deck at each corner and gives the model each branch's resistance.
   * - A synthesis built on a loss of 2.6/A predistorts d to 0.02196 and gives
       Q = 10.46 at the transistors. The filter I test exercises only the
       single-amplifier version, so it would not catch this.
     - medium
     - The loss is taken from the solved charge equations (about 0.21/A and 0.32/A),
       and the OTA gain target is 65 dB.
     - ``tests/design/test_loop_charge.py`` runs the Usvar ratios through a step-by-step
       charge simulation with finite gain and holds its fitted poles to R and theta.
   * - At ngspice's default tolerance each node may carry about 0.6 mV of error,
       against a 0.1 mVpp spur row, and one tight tolerance for all benches would
       take CI toward 100 minutes.
     - medium
     - Tolerances are set per bench.
     - ``make psr-floor`` records a psr run with no ripple at typical with two
       mismatch samples, at least 20 dB below 0.1 mVpp.

   * - Block simulations gave the model only gain, settling and noise, and the
       capacitors came from the ratio file. A unit typed a third too small keeps every
       ratio and f0, Q and the model's Q, but raises the true kT/C noise from 70 to
       121 uVrms at 85 C.
     - high
     - The noise bench and the model read every capacitor from the network blocks in
       the simulated netlist, and the damping fault is held to the noise row as well.
     - ``tests/design/test_noise.py`` shrinks every cap_cmim of the networks to a third of
       its area and holds the estimate to the square root of 3. The model bench reads
       its capacitors the same way, and ``make fault-damping-short`` records the
       damping fault in the noise and model benches.

First cut on transistors
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The psr supply was ``dc {vdd} sin(0 ...)``, which a transient takes at the SIN
       offset of 0 V, so every psr figure came from an unpowered biquad.
     - high
     - The offset is in the SIN function, and every bench that drives a supply or a
       reference fails when that node's mean is more than 1% off.
     - ``tests/measure/test_stimulus.py``. ``make psr-unpowered`` records the check firing on
       the old supply line. The start-up bench checks VDD and VCMI but not VCMO,
       which the biquad itself pulls while its common modes settle.
   * - Powered, the windowed FFT of the psr record read the start-up ringing of the
       mismatch offset (tau = 87 us, 10 Hz from the tone) as spur.
     - high
     - The spur is a least-squares fit of the steady tone with one decaying mode, and
       the record is short.
     - ``tests/measure/test_tones.py`` (a record where the windowed FFT is off more than two
       times). ``make psr-long`` and ``make short-psr`` record the same samples both
       ways. ``make psr-clean-drivers`` and ``make psr-clean-vcmo`` record the two
       spur paths. Row supply_spur at every corner with five samples.
   * - The gain-boost loops had about 35 deg of phase margin and 2.6 to 3.9 dB of gain
       margin, and no bench looked at them.
     - high
     - Each booster output carries 88 fF, which puts its crossing near 19 MHz, above
       the main loop's. The ota bench breaks every booster loop.
     - Row booster_pm at every corner on the extracted core.
   * - The tail cascode sat 28 mV into triode at slow_cold, and the folding sinks and
       OTA2's cascodes 10 to 25 mV from triode.
     - medium
     - No tail cascode, VBP devices and sinks at half their current density, VCN
       from a self-cascoded pair that follows the sinks' Vdsat.
     - ``make oppoint`` records Vds, Vdsat and region of every OTA device at rest and
       at both swing peaks at three corners (smallest margin 61 mV at rest).
   * - The noise row had no bench, and a unit capacitor typed a third too small would
       keep every ratio while an estimate from the ratio file stays at 70 uVrms.
     - high
     - The noise bench reads every capacitor from the network blocks in the simulated
       netlist and takes .noise of each OTA in each held phase.
     - ``tests/design/test_noise.py`` (a unit a third too small, a missing branch, a swapped
       phase). Row noise at 27 and 85 C. The damping fault's hold on the noise row is
       open with the fault.
   * - The powered psr run took about 17 CPU-minutes and ran 15 times, about
       500 CPU-minutes for CI before extraction and faults.
     - medium
     - Short records with fits that separate the decaying mode.
     - ``make short-ringdown``, ``short-carrier``, ``short-psr`` against
       ``ringdown-long``, ``carrier-long`` and ``psr-long``, and the CPU time of each
       bench in the datasheet.
   * - The finite-gain synthesis of the published single-amplifier design returns NaN
       at infinite gain.
     - low
     - Take the limit of eqs. (19a) to (20b), written in the inverse gain.
     - ``tests/design/test_synthesis.py`` holds the infinite-gain design of filter I to the
       ideal transfer function and the finite-gain one to it as 1/A.

Revised plan
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - About 52 runs, 39 of them whole-biquad transients, at up to 10 CPU-minutes each
       would take a 2-core machine about 225 minutes.
     - high
     - Ring-down and psr at most 4 CPU-minutes a run, carrier 6, block benches and
       start-up 5.
     - The CPU time of each bench and of ``.ci/run`` in the datasheet.
   * - A fault patched into a drawn cell's schematic changes only what LVS compares,
       so a CMFB fault could not be caught once the CMFB is drawn.
     - high
     - The circuit fault goes into usvar_bias, which stays schematic, and fails
       start-up.
     - Fault ``cmfb_reference_vdd``: xcmref with its source on VDD, startup at 60 us
       (the record length) at every corner.
   * - booster_pm could not be measured on the extracted OTA, whose booster loop lies
       inside one flat cell.
     - high
     - Each booster output and its cascode gate are two ports of usvar_ota, joined in
       usvar_biquad.
     - The ota bench on the extracted OTA (``doc/runs/ota_extracted.txt``) and row
       booster_pm in the sign-off run.
   * - A supply-mean check over the whole start-up record averages 95.8% of VDD.
     - medium
     - The check holds from the end of the ramp.
     - Row startup at every corner with the check in place.
   * - The spur budget had no line for the VCMO ripple, one of the two main paths.
     - medium
     - VCMO has 0.010 mVpp of the 0.05 mVpp budget.
     - ``make psr-clean-vcmo`` after the switch fix. The VCMO path is not fixed, and
       the 60 dB stretch row is missed (see the datasheet).

Signed-off IP with its core drawn
---------------------------------

The landed IP was read again as a whole, the circuits, benches and model on one side
and the two drawn cells with their extraction on the other, and re-run at two further
combinations of process, supply and temperature. The plan that followed was read once
more before the work began (the last two rows).

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Headroom was checked only where the low supply meets the cold. At 1.08 V with
       warm or fast silicon OTA2's cascodes went 25 to 98 mV into triode at the V2
       peaks, and V2, an output port, had no THD figure.
     - high
     - Every OTA device at least 50 mV above Vdsat at rest and saturated at the peaks
       at every combination of tt, ss and ff, 1.08 and 1.32 V, -40 and 85 C. The
       carrier bench prints V2's THD (``thd_v2_db``), and a THD at the fit's floor is
       printed as the bound the row reads, with a note line.
     - ``make operating-range`` records both OTAs' device tables and the THD of V1 and
       V2 at the twelve combinations. Nine hold. At 1.08 V and 85 C no bias holds the
       criterion (OTA2's NMOS cascode 105 to 118 mV into triode at the V2 peaks), two
       attempts are recorded in the note on the output stack's headroom, and the
       criterion is listed in ``signoff/pending`` with the two-stage OTA it needs. Every
       THD holds the -55 dB row (-71.5 dB worst, V1 at ss, 1.08 V, 85 C).
   * - Overload was never shown. The carrier transient stopped at 1400 mVpp, and a
       starved cascode could leave its booster in the latched-off state of the core
       bench's first operating point.
     - high
     - An overload bench: two periods of f0 at four times full scale, then a quiet
       input, the ring-down after it fitted, and the time at which V1, the fold nodes
       and the booster outputs are back on their linear track.
     - Rows overload_recovery (at most 8.7 us), overload_f0 and overload_q of the
       project's own in ``signoff/usvar.toml`` at every corner. ``make overload-latched``
       starts the same deck from the latched-off state at every corner, and no booster
       stays latched. ``make carrier-stall`` records the 1400 mVpp stop (a solver step
       into a booster's recovery after a phase edge), and ``make thd-level`` runs to
       2000 mVpp with the step held to 20 ns.
   * - The psr post would pass on a powered but dead bias: with the bias reference open
       the spur fit reads 86.9 dB.
     - high
     - A 40 mV kick at the input whose ring must be the fitted mode (f0 and Q inside
       the rows' limits, amplitude within 50% of the ideal loop's), with no condition,
       and a floor of 100 uA on each OTA's supply current, read through a bench copy
       of the top level with a meter in each block's supply.
     - ``tests/measure/test_live.py``, ``make psr-bias-open`` (the current floor and the mode
       check both fire) and ``make psr-no-kick`` (what the kick costs the spur).
   * - The held-phase benches left the next stage switched off, so OTA1's phase-1 load
       lacked about 0.66 pF a side.
     - medium
     - The fixture's load phases carry dc values that the ota, oppoint and core decks
       alter with the phase they hold, and the noise and model benches run the ota deck.
     - Rows ota_*, cm_loop_pm, booster_pm, noise, model_q and core_pm in the sign-off
       run, with the load in place.
   * - One slow_cold mismatch sample of the ota bench was voided with its cause unknown.
     - medium
     - Run again from its commit with every node written out: its first operating point
       was railed (outputs at 0.02 V, CMFB controls above the supply) and it settled by
       itself within about 45 us, after the 30 us record. The ota bench now fails on a
       summing node more than 20 mV from VCMI at the end of its transient.
     - The note on that sample, ``tests/measure/test_loopgain.py``, and ``make ota-mismatch``
       at slow_cold on the present design.
   * - The folding sinks were interdigitated but not common-centroid, 10 um apart.
     - medium
     - One-finger units, the second row the mirror of the first, on one centroid.
     - The layout script and its picture, and the wiring table below.
   * - The single-row bands put the P side outside and never swapped their lines
       (CASCODE 16% and LOAD 18% apart), and a VDD line and the VBP columns crossed one
       row of the input quad.
     - low
     - Two-row bands, the second row with P and N swapped and the lines on each other's
       levels, and only TAIL, INP, INN and the fold nodes over the quad.
     - ``make wiring-balance``: every pair of the OTA and the CMFB within 1%.
   * - The OTA had one substrate tie, and 99.8 um2 of N+ lay more than 20 um from it,
       which the latch-up rule forbids though the kit's deck does not flag it.
     - high
     - A ptap ring round the OTA, tie rows above the sinks, the cascodes and the input
       wells, and strips that close a ring round the TAIL well.
     - ``make tie-distance`` from the GDS: 13.2 um worst in the OTA and 7.0 um in the
       CMFB. ``make tail-well`` adds the TAIL well's junction (72 fF) to the extraction,
       which moves only the CMFB loop's margin (146.78 to 146.62 deg).
   * - CI's CPU time moved 1.5 times between machines of the same kind, so 200
       CPU-minutes left no room on a 2-core machine.
     - high
     - At most 150 CPU-minutes on the machine that makes the run: trtol=50 for the
       ring-down, psr and start-up records, held against runs at reltol=1e-4, one numpy
       thread for each post, a 64 us carrier record.
     - ``.ci/run`` prints every run's own CPU time (``python3 -m usvar.reports.cputime``) and
       its own ``times``: 118.0 and 123.9 CPU-minutes in run W. The datasheet gives
       both, with each bench's CPU a run. The overload runs are over their aim (4.2 to
       5.1 CPU-minutes), since trtol=50 stopped at slow_cold.
   * - A live-filter check by common-mode levels cannot catch a dead bias, since the
       switched capacitors pump every node toward its reference, and a conditional mode
       check is skipped exactly when the filter is dead.
     - high
     - The kick and the current floor above, both held with no condition.
     - ``make psr-bias-open``.
   * - The per-run CPU budgets times the runs that the rows, samples and faults imply
       came to about 239 CPU-minutes.
     - high
     - A run table that sums to 147.5 CPU-minutes, counted as the sum of every run's
       own CPU time.
     - The CPU table of the datasheet, from the sign-off run, with short-against-long
       records per shortened bench (``make psr-long``, ``psr-reference``,
       ``ringdown-long``, ``ringdown-reference``, ``carrier-long``). The psr spur above
       0.01 mVpp lies 0.9 dB from the reference and 3.1 dB from the long record, whose
       late samples drift at trtol=50, and the ring-down's f0 0.008% from its reference.

Operating range, overload and redrawn core as landed
----------------------------------------------------

The landed operating-range work was read by three reviewers, on the benches and
circuits, on the output stack's headroom and on the redrawn layout from its GDS, and
parts of it were re-run at ss, 1.08 V and 85 C. The rows below are the findings on the
benches and records. The resized output stack that the same round asked for is later
work, and its rows are added with it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The latched-off overload record started only from the top rail. From outputs at
       VSS with the CMFB controls high the common modes took 25 to 30 us to return,
       while the documents said the IP leaves a railed output within two clock periods.
     - medium
     - ``make overload-latched`` starts from both rails at the three corners and at
       slow_hot. The common modes take 16 to 19.5 us from the top rail and 22.5 to 26 us
       from the bottom, set by the CMFB's pumping rate (a refresh of 0.25 pF into 2.25 pF
       a phase, about 4.2 us of time constant, with no static current). The datasheet
       states 30 us as the railed-start bound, and the CMFB change of the networks work
       is the fix.
     - ``doc/runs/overload_latched.txt`` and the note on overload recovery. The burst's
       own recovery, f0 and Q are those of the overload rows from either start.
   * - The oppoint bench checked nothing of its held point. Its convergence test could
       not fail, op_error_mv was never read, and no summing-node level was written.
     - high
     - The deck writes each point's operating-point error and summing-node common mode
       and the transient's settling figures, the post holds them with the ota bench's
       held-deck checks, and the operating-range record refuses a combination without
       them.
     - ``tests/measure/test_oppoint.py``, ``tests/reports/test_operating_range.py``, ``make oppoint-nodc``
       (the point at rest 602 mV from the transient, the run fails) and ``make
       operating-range``, whose twelve combinations pass their checks.
   * - ngspice's "Total analysis time" is elapsed time, so every bench's cpu_s and the
       datasheet's CPU table were contended wall times.
     - medium
     - Each deck ends with ``benches/cpu.sh``, which reads its ngspice process's user and
       system time from /proc, and the posts print that as cpu_s.
     - ``tests/measure/test_process_cpu.py`` (the script inside a real ngspice run, and failing
       outside one) and the datasheet's CPU table, with ``times`` as the total.
   * - The boosters pass through cut-off at full scale, and no record showed that V1
       and V2 still settle to 1e-4 by the end of each phase.
     - medium
     - The carrier bench records each booster's least output and its time below 50 mV in
       every phase, and the settling of each output over the last 100 ns of its update.
       At the bench's own step the solver leaves two to four points there, so the bench
       says that it cannot decide the budget, and a copy with the step held to 5 ns
       decides it.
     - ``tests/measure/test_settling.py`` and ``make boosters`` at four corners: boosters cut
       off in 24 and 34 of 72 phases for up to 34 ns at typical and slow_cold, never at
       fast_hot and slow_hot, and both outputs within 1e-4 everywhere (7.3e-5 at worst,
       V1 at slow_hot, counted as a drift).
   * - Records predated their decks: the psr floor with the old kick, the overload,
       THD-against-level, carrier short-against-long and operating-range records, and
       a carrier-stall target whose deck line was gone.
     - low
     - Every one re-run on the present decks and core, each record naming its commit.
     - ``doc/runs``: psr_floor, overload, overload_latched, thd_level, carrier_short,
       carrier_long, overload_carrier_1400 (the 1400 mVpp stop, still at 48.13 us) and
       operating_range.
   * - The psr post refused a good circuit at ss, 1.08 V, 85 C, where the spur (5.4 uV)
       could not be told from the decaying mode, so the supply_spur row was not measured.
     - high
     - Where the spur is not resolved the post counts it at the largest of three fits
       (the mode, the mode with a drift, the mode with a second mode), each plus three of
       its standard errors, prints that bound with a note line, and fails only where a
       drift or second mode carries most of a sizeable misfit.
     - ``tests/measure/test_tones.py`` and ``make psr-slow-hot`` with five samples (55.95 dB, a
       bound, to 60.86 dB). The carrier's level is held the same way: ``output_mvpp`` is
       the level fitted where V1 is valid less three standard errors (``make
       carrier-slow-hot``, ``make carrier-long``).
   * - A fourth corner did not fit the CI figure: 136.2 CPU-minutes at three corners plus
       about 46 for slow_hot.
     - medium
     - One figure, 200 CPU-minutes by ``times`` at four corners and 150 at three, aiming
       at 30 minutes on eight cores. The overload bench runs at trtol=25, held against
       trtol=20 at four corners.
     - The CPU of ``.ci/run`` by ``times`` in the datasheet, and
       ``doc/runs/overload_trtol_25.txt``.
   * - At slow_hot the overload post stops, since OTA2's boosters are off their linear
       track at the end of the record.
     - high
     - None in this work. The same criterion on a steady sine that reaches the same V2
       with no burst fails alike (12 mV rms against 16), so it reads OTA2's cascodes
       leaving saturation above full scale, not a biquad that has not recovered.
     - ``make overload-steady`` and the overload note. The slow_hot corner comes into
       the configurations with the resized output stack.

Output stack resized and the fourth corner
------------------------------------------

The same round measured the output stack at 1.08 V and 85 C and read the plan for its
resize, V2's scale, the noise budget and the fourth corner by arithmetic. These rows close
those findings with the resized OTA, its bias and the redrawn core.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - At 1.08 V and 85 C OTA2's NMOS cascodes went 105 to 118 mV into triode at the V2
       peaks, and each OTA's gain at its own swing peaks fell to 59 to 60 dB. A second
       stage did not close.
     - high
     - Single stage resized: sinks 64u/2u, NMOS cascodes 80u/1u, loads 64u/2u and PMOS
       cascodes 80u/0.5u at a 13.3 uA cascode branch, VBP at half its density from 8u/2u
       units, booster caps 31 fF, the bias replicas at the new densities. V2 stays at 1.4
       times V1.
     - The row ota_gain_peak at every corner, slow_hot among them, and ``make
       operating-range`` on the redrawn core (doc/runs, operating_range). The criterion
       stands open where the sinks keep under 50 mV at rest at -40 C (signoff/pending).
   * - V2 at 1.2 with every capacitor 1.2 times larger would have grown branch a's switch
       RC to 11.7 ns at slow_cold, and the switch bench typed its unit counts.
     - high
     - V2 stays at 1.4 and the capacitors keep their counts, since the resized stack saves
       every device at the V2 peaks there. The switch bench takes each branch's
       capacitance from the network netlists through a generated include.
     - ``make switch`` at four corners (doc/runs, switch_*), the largest RC 8.5 ns at
       slow_cold.
   * - The noise budget did not add up, and a smaller V2 would have raised OTA2's share
       through 1/k squared.
     - high
     - With V2 at 1.4 only the sinks' higher gm/Id adds noise (excess factor 1.65 to
       1.94 at 1 MHz, typical), 112.5 uVrms at 85 C.
     - The noise row at typical and hot on the redrawn core.
   * - At slow_hot the overload post stopped, reading OTA2's boosters off their track
       above full scale.
     - high
     - The burst now lasts three periods, so that it overloads the wider stack, and each
       node is held to a cubic track of its OTA's output only where that output is
       inside full scale. At slow_hot a common burst still leaves V2 past the stack's
       knee for longer than the bound, so the overload rows run at the three corners of
       the lock and stand open at slow_hot.
     - ``make overload`` and ``make overload-steady`` (doc/runs, overload and
       overload_steady), the notes on the overload bench, and signoff/pending.

Networks and drivers drawn
--------------------------

The fifth and seventh rounds' findings on the drawn networks, the drivers, the faults that
must survive the drawing and the CMFB's VCMO path close here. Both networks and the
drivers are drawn, extracted and simulated in every row of the whole biquad.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - The switch bench instantiated the networks' inner summing-node switches, the driver
       bench 24 copies of their small gates, and the model bench ran the switch deck, none
       of which a flat extraction holds. The switch bench typed each branch's capacitance.
     - high
     - The switch bench drives each branch through a network port in the phase where that
       port reaches a summing node through exactly one branch, and reads the series RC
       from the real part of the port admittance at two frequencies two octaves apart
       around the branch's own corner, so it counts every plate it charges and is blind
       to the capacitance hanging on the port. The driver bench names its CMFB and
       next-stage loads as schematic copies, and its configuration lists both networks
       with their layout keys.
     - network_settling and driver_gap in their configurations at four corners, model_q on
       the extracted networks (``make switch``, ``make driver``, doc/runs).
   * - The damping fault could not be caught once network 1 is drawn, since its patch
       edited only the schematic.
     - high
     - The patch takes the second d unit out of the layout script and the schematic alike,
       and the fault's build step makes the layout and its extraction again.
     - The damping_short fault caught by the noise row on the extraction in sign-off.
   * - Swapping a P unit with an N unit leaves the netlist unchanged, so such a layout
       fault could not fail.
     - high
     - The planted fault puts one unit's top plate on the other half's summing node
       (network_top_plate, on C2's P-side fractional unit).
     - The network_top_plate fault caught by LVS in usvar_network.
   * - The plate estimates inside the network schematics are ideal capacitors that LVS
       refuses.
     - lesser
     - They left the networks, and the integrating caps' plate estimates left usvar_wires.
       The extraction holds the plates: 140.1 and 136.5 fF on X1P and X2P against 145.5 fF
       estimated, 313.8 and 275.7 fF on OUTP and LPP against 575 fF, and more than
       estimated on the small branches' top plates (31 to 37 fF against 6.3 fF), whose exits
       run past the C1 array. The noise bench and the model read the summing-node strays,
       X1 and X2 among them, from the extracted networks.
     - doc/runs, network_plates (``make network-plates``), and the noise row in sign-off.
   * - The spur decomposition targets built schematic-only configurations.
     - lesser
     - They run on the drawn cells' extraction.
     - ``make psr-clean-drivers`` and ``make psr-clean-vcmo`` (doc/runs).
   * - The input_gate_swap patch had to be made again on the redrawn core script.
     - lesser
     - The CMFB redraw left the patch's context as it was (it applies 7 lines lower), so
       it stands as made for the redrawn OTA.
     - The input_gate_swap fault caught by LVS in usvar_core.
   * - A THD at the fit's floor must be printed as the bound the row reads.
     - lesser
     - The carrier post prints it with a ``note:`` line (landed with the output stack).
     - The carrier records of sign-off.
   * - The networks order kept the core's layout script as it was while the CMFB, which
       that script draws, was to be redrawn.
     - medium
     - The core script changed only in its CMFB cell (0.5 pF refresh caps in two columns
       a side, 0.25 pF sense caps, 2 and 4 um switches, 85.7 by 64.2 um), with DRC, LVS,
       the tie distance, the wiring balance and input_gate_swap run again.
     - usvar_core SIGNOFF PASS in sign-off, input_gate_swap caught, ``make tie-distance``
       and ``make wiring-balance`` (doc/runs).
   * - A refresh once a clock cannot make the output common mode follow VCMO at f0
       within a few percent, and the 60 dB row needs the VCMO path's part of V1 near
       2 uV.
     - medium
     - Each refresh set now holds twice the sense cap, so every phase moves the output
       common mode two thirds of the way to the VCMO that the clearing branches sample,
       which leaves 5.6 to 7.6% of common-mode error at their sampling instants against
       69 to 74% before. The clearing error's share of V1 fell to 1.8 and 0.4 uV. The
       VCMO path kept its size (7.4 and 1.2 uV), because the summing nodes follow the
       outputs through the integrating caps while the top plates reset to a clean VCMI,
       which a CMFB cannot change.
     - ``make psr-clean-vcmo``, ``psr-clean-vcmo-cmfb`` and ``psr-clean-vcmo-networks``
       on the extracted blocks (doc/runs), the note on the CMFB refresh, and
       supply_spur_stretch in signoff/pending.

Networks compact, shielded and filled
-------------------------------------

The eighth round read the resized stack, the drawn networks and drivers and the CMFB as
landed, with the top level in view, and the ninth read the plan that followed. Their
findings on the networks, the noise margin, start-up, the benches and the CPU of CI close
here. The macro's own findings (the bias drawn, one extraction, the abstract) come with
the macro.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - The summing-node plates were TopMetal1, open to anything above: 32 fF from a VDD
       TopMetal2 strap to X1P took two typical samples of the supply spur from 60.5 and
       75.8 dB to 42.1 and 42.8 dB.
     - high
     - A TopMetal2 shield on VSS over every array whose top plate is or is switched onto a
       summing node and over the summing-node tracks, tied to the dummy ring and slit in
       the gaps between columns as the kit's slot rules ask. It is extracted with the cell.
     - ``make network-straps`` (doc/runs, network_straps): a VDD strap at minimum spacing
       along the shield's edge couples 56 to 131 aF to each summing node and top plate,
       the same on P and N, and it and a strap beside a branch array move the spur of
       typical samples 1 and 2 by 0.47 dB at most. The macro's obstruction comes with its
       abstract.
   * - The noise estimate had 4.5% of margin at typical and 85 C and 0.4% at fast_hot,
       where the MIM sits 10% low.
     - high
     - Every capacitor scaled by 1.2 (d at 2.4 units, C1 and C2 at 34.2 pF), which takes
       the kT/C part down as planned. The OTA part did not follow the capacitors, so the
       OTA's output compensation was doubled to two 2 pF caps (note "Noise margin from the
       OTA's load, not from the branch caps"). The switches were resized with their
       capacitors.
     - The noise row and the project's own noise_corners row (fast_hot and slow_hot at
       85 C) in sign-off; the budget of 108 and 114 uVrms in the datasheet, section Noise.
   * - The networks were 40% and 34% dummy units and a third of network 1 was empty, with
       153,000 um2 of MIM against the chip's recommended 174,800 um2.
     - medium
     - a, b and d stacked at network 1's centre and c at network 2's, C1 and C2 in nine
       columns a side, each network's left half drawn once and placed with its mirror
       image, narrow dummies one gap from every live unit.
     - The datasheet's layout table (area, live and dummy MIM of each cell).
   * - The network mirror check failed and was swallowed by make network-plates, with P
       columns at odd and N columns at even grid positions.
     - medium
     - P and N columns at mirrored positions, with pairs of tracks that change levels at
       the axis; make network-plates fails when a coupling above 10 aF lies more than 1%
       from its mirror image.
     - ``make network-plates`` (doc/runs, network_plates): 0.65% at worst in network 1 and
       0.02% in network 2.
   * - Density and fill were not planned, and fill drawn only at the top level would
       escape the networks' extraction and checks.
     - medium
     - Each network draws its own VSS fill under its arrays (Activ, GatPoly and Metal1 to
       Metal4 stripes in one mesh, Metal4 only under Metal5), mirrored, with none on
       TopMetal1 or TopMetal2 over a top plate or summing-node track. The extraction holds
       it.
     - The networks' densities were then recorded under the kit's deck: Metal1 to Metal4
       37 to 40%, Activ 34.0 and 34.1% and GatPoly 14.7 and 15.0% against 35 and 15%, and
       Metal5 at 66.0 and 66.3% over the kit's 60% maximum. Since the switch bands were
       filled, ``make density`` (doc/runs, density) records every cell and their sum, and
       the shortfall closes in section "Bias drawn, cells filled and a live start-up".
   * - P1E ran beside VCMO in both networks (53.5 and 27.8 fF against 0.58 and 0.38 fF for
       P2E), and the datasheet gave no port requirements.
     - medium
     - The early phases and VCMI each between VSS tracks, VSS beside every summing-node
       switch's gate and reference lines, and short lines of the other phase trimmed so
       that P1E and P2E couple to VCMI alike. The datasheet's section "What the ports
       need" gives the sources, loads and clock edges the rows were verified with, and a
       record of a stopped clock.
     - ``make network-references`` (doc/runs, network_references): P1E and P2E 0.33 and
       0.35 fF to VCMI in network 1 and 0.19 and 0.19 fF in network 2, none to VCMO;
       ``make stopped-clock``.
   * - The start-up row timed the outputs only, while the summing nodes took about 21 us,
       and a biquad with no bias was refused only by how slowly the capacitors pump.
     - medium
     - The figure is the later of the outputs' and the summing nodes' settling within
       20 mV, and a biquad whose OTAs draw under 100 uA or whose fold nodes sit off VCN
       gets the record length. The booster check beside them (a booster output cut off at
       the end of the record) never refused a dead biquad, and on the macro liveness rests
       on the kick's ring (section The macro closed for a chip).
     - The startup row in sign-off; ``make startup-bias-open`` (doc/runs,
       startup_bias_open), 60 us against 50 with the reference open, at 0 A and with OTA2
       unbiased, on the macro.
   * - The overload post refused a more linear stack with "burst did not overload".
     - low
     - The burst must take an output to at least twice its full scale; the departures of
       the fold nodes and boosters are printed as figures.
     - The overload rows at three corners in sign-off.
   * - The driver bench's copy of the CMFB's switches was stale.
     - low
     - The driver bench loads its lines with the CMFB cell itself.
     - driver_gap in usvar_driver.
   * - CI had no CPU left for the macro (199.3 CPU-minutes by ``times``).
     - medium
     - The ring-down record is 44 us, the overload 121 us and the model's ring-down 44 us,
       each from set outputs and summing nodes. The held-phase deck's record is 10 us and
       every op of it goes straight to gmin stepping, which took the ota runs from 268 to
       314 s to 102 to 122 s. The live capacitor units on each pair of plates are one
       cap_cmim of their area and perimeter in the simulated netlists, 520 nodes fewer. The
       ring-down and psr decks hold their step to 25 ns, psr with its summing nodes set at
       VCMI. In the clocked decks the next stage switches on copies of the IP's own driver
       outputs, with no breakpoints of its own (twenty a clock period had become eight), the
       start-up's step is 25 ns in place of 5 and the carrier runs at trtol=50. The tests run
       each command line in their own process. Each change comes with a record that holds
       its figures to what it replaced.
     - ``make ringdown-length``, ``make overload-length``, ``make model-length``, ``make
       held-start``, ``make capacitor-merge``, ``make step-length``, ``make psr-start``,
       ``make clocked-cost`` (doc/runs); the CPU of .ci/run in the datasheet, section Power
       and run time: run AI took 147.9 CPU-minutes by ``times`` and 28.9 minutes, against
       179.9 and 199.8 for runs AH and AG on the former benches.
   * - The ring-down, carrier and overload decks started from a latched first point, and
       their fits began with the summing nodes up to 30 mV off. The settling post checked
       update phases only.
     - lesser
     - Each starts from set outputs and summing nodes and holds every summing node within
       20 mV of VCMI at its fit's first sample. The settling post judges each output in its
       hold phase too.
     - The ring-down, carrier and overload rows in sign-off; ``make boosters-hold``
       (doc/runs, boosters_hold).
   * - The booster crossing sat 1 to 13% under the main loop's.
     - lesser
     - The doubled compensation lowers the main loop's crossing, so the boosters now cross
       above it.
     - The ota bench's booster_ugf_low_mhz against ugf_high_mhz in sign-off.
   * - The fixture's next stage on each output and the driver bench's copy of its switches
       still had branch b's former 9u/12u gates and two units.
     - lesser
     - Both copies are branch b as drawn (18u/24u gates, 1 um summing-node switches, the
       9.2 um fraction), and a test holds them to the schematic. The ota deck's first point
       at slow_cold then failed in run AF, so every op of that deck goes straight to gmin
       stepping.
     - tests/benches/test_next_stage.py; driver_gap 15.13 ns at slow_hot in run AG; note
       "ota bench started from set node values".
   * - With the capacitor units merged, the switch bench read C2's series resistor on the
       LPP ports as a second corner (branch a at 0.35 ns and 2.61 pF).
     - lesser
     - The bench takes the real part that each port's held capacitors give with every
       switch open off before it fits a branch.
     - ``make capacitor-merge``: 6.5842 ns on the units, 6.5848 ns merged, at slow_cold;
       note "Capacitor units merged, and the switch bench that saw their series resistor".

Bias drawn, cells filled and a live start-up
--------------------------------------------

The tenth round read the compact networks, the noise margin and the start-up as landed, and
the eleventh read the plan that followed. Their findings on the start-up, the density, the
clock lines and the bias close here. The macro's findings (the floorplan, one extraction,
the faults on the macro) come with the macro.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - With the bench's 10 uA reference at 0 A both OTAs draw 1.6 uA, yet the switched
       capacitors pump the common modes to their references: the outputs settled in
       36.99 us and the summing nodes in 45.49 us at typical, inside the 50 us row. Only the
       100 uA current floor refused it, and a flat macro keeps no meters.
     - high
     - The start-up deck kicks the input with half a period of f0 at 40 mV peak at 25 us,
       once the common modes have settled, and fits V1 from 39.49 to 59.49 us as a free
       ring. Its f0 and Q must lie within their rows' limits and its amplitude and phase
       within 50% and 30 deg of the ideal loop's. A biquad that fails gets the record's
       length, 60 us, and the post refuses a record no longer than the row's bound. The
       current floor stays where the view keeps its meters. No run grew.
     - ``make startup-bias-open`` (doc/runs, startup_bias_open, on the macro since commit
       c55b6c3): the reference at 0 A, IBIAS open and OTA2 unbiased, at typical and
       slow_cold, each 60 us through the ring alone (at 0 A the ring sits at 14.96 kHz and
       Q 1.42, or holds no ringing pole); the startup and bias_startup rows in sign-off;
       tests/measure/test_startup.py.
   * - The start-up post read fold nodes and VCN inside the OTA, which a flat macro does
       not label, so a fault's run on the macro would crash rather than miss.
     - high
     - The deck probes ports and nets of usvar_biquad's own body alone (the summing
       nodes, the booster joins), and the ring shows a live filter on any view.
     - benches/startup.sp; psr's node probes were read and are pins of the top level, and
       its two supply meters belong to the bench's metered copy. The macro's labels come
       with the macro (signoff/pending, usvar_macro).
   * - The cells were under the kit's density minimums before the macro added anything
       (over 325,585 um2 Activ 32.7%, GatPoly 14.5%, Metal1 34.7%, Metal2 32.5%, Metal4
       32.9%), so no compact floorplan could fill its channels to make up the rest.
     - high
     - VSS fill from one routine of layout/drawing.py, every piece tied to VSS: in the
       networks' switch bands (mirrored, the summing-node band only beyond its switches),
       beside and under the OTA's rows and caps, above the CMFB's devices, under the
       driver's caps, and around the bias's matched rows. No fill lies in a matched array
       or on the top metals over a top plate.
     - ``make density`` (doc/runs, density): every minimum met over the cells' summed
       area, the bias included (Activ 37.41%, GatPoly 16.71%, Metal1 to Metal4 39.11 to
       42.04%, TopMetal1 and TopMetal2 36.10 and 58.95%). network_settling, the mirror checks,
       the tie distances and core_pm in sign-off and doc/runs.
   * - The clock-to-reference record judged P1E and P2E only, and not the CMFB, whose P1E
       coupled 0.85 fF to VCMREF against P2E's 0.045 fF.
     - medium
     - The CMFB's VCMREF line has a VSS line on each side of its device row, which
       screens P1E. The record reads the CMFB, every clock line against 5 fF to each
       reference the cell touches, and P1E against P2E within 10%.
     - ``make network-references`` (doc/runs, network_references): the CMFB's P1E and P2E
       0.038 fF each to VCMREF, every line under 5 fF (network 2's P2LB to VCMO 4.80 fF at
       most).
   * - The late lines cannot match between phases, since the switches that touch VCMO
       belong to one phase by the topology.
     - high
     - The record gives the net charge that each phase change puts on each reference and
       what it leaves on VCMO at its 20 pF one phase later.
     - ``make network-references``: 2.41 fC on VCMO at each change from phase 1 to phase 2
       (the other sign back) over both networks and both CMFBs, a 120 uV step on its 20 pF and
       11 uV left at the sampling instant one phase later; VCMI and VCMREF under 0.02 fC.
   * - The CMFB fault edited only the bias schematic, so once the bias was drawn it would
       simulate the unchanged layout (ninth round).
     - high
     - The bias is drawn (layout/usvar_bias.py) and judged in usvar_bias. The fault puts
       xcmref's source on VDD in the layout script and the schematic alike (an NMOS body
       cannot sit on VDD in this substrate), with a build that draws and extracts the bias,
       and lives in usvar_bias alone.
     - Caught at four corners in sign-off (60 us); ``make bias-fault`` (doc/runs,
       bias_fault_cmfb_reference_vdd): VCMREF at VDD, the output common mode 0.55 V low.
   * - The first order's CPU did not add up: a kick that waited for the 50 us bound and a
       second configuration running the CMFB fault again would have taken it past 170
       CPU-minutes.
     - high
     - The kick at 25 us, its ring inside the present 60 us record; the CMFB fault in
       usvar_bias only.
     - Run AN, a clean clone of commit 0acd094 on an otherwise idle machine: 163.2
       CPU-minutes by ``times`` and 34.6 minutes (datasheet, section Power and run time);
       run AM, with the twelve-combination record beside it, 178.8, and run AL, with 1 nF of
       start-up decoupling, 141.8.
   * - Magic's plain capacitors (fill, shield, wiring) stayed at typical at the wcs and bcs
       corners, while the MIM moved 10%.
     - lesser
     - The merged netlists write each with ``scale={cap_cpara}``, the kit's parasitic
       factor, which ngspice applies and the noise estimate and the model read at the
       corner through their capacitor deck; signoff reads the value as a plain number.
     - tests/layout/test_extraction.py and tests/design/test_blocks.py, through ngspice at
       cap_typ, cap_wcs and cap_bcs; network_settling 6.59 ns at slow_cold against 6.58.
   * - The noise estimate is an upper bound by about 1.6%, which its docstring did not say.
     - lesser
     - The estimate's docstring and the noise bench's note line say so.
     - The noise rows' post logs.
   * - The ring-down stopped at ss, 1.32 V, -40 C, one of the twelve combinations.
     - lesser
     - Every closed-loop deck is run at the twelve combinations on the final layouts, failures
       recorded.
     - ``make closed-loop-range`` (doc/runs, closed_loop_range): every deck ran to its end at
       all twelve, the ring-down at ss, 1.32 V, -40 C at 36.608 kHz and Q 10.026; the overload
       at 1.08 V and 85 C recovers in 9.523 us at every process, past the project's own 8.7 us
       (signoff/pending, overload_slow_hot).
   * - With the bias drawn and the parasitics scaled, the start-up ramp stopped on vdd at
       typical and at slow_hot, and the ota bench's held peak point at slow_cold did not
       converge (run AK).
     - lesser
     - 10 nF of decoupling at the start-up deck's supply pin (1 nF still stopped at slow_hot
       with the bias alone, run AL); the dummy transistors with all
       four terminals on one net left out of the merged extractions, as the dummy capacitor
       units are, which also takes about 7% off each closed-loop run.
     - Note "Start-up ramp and held peak points after the bias was drawn"; the startup,
       bias_startup and ota rows in sign-off.
   * - The railed starts, the full-scale settling, the operating range's device and gain
       record, the power breakdown and the model's sweeps were records of former designs.
     - lesser
     - Each made again on the present design, every drawn cell extracted.
     - doc/runs: overload_latched (summing nodes back 9.49 to 16.99 us after a railed
       start, 10.49 and 14.99 us at slow_hot, outputs 2.99 to 4.99 us; signoff/pending,
       railed_start_recovery), boosters (V2 6.1e-4 of its step at slow_hot; pending,
       settling_full_scale), operating_range (pending, operating_range_headroom),
       power_breakdown, model_corners and model_monte_carlo (f0 sigma 2.88 Hz).
   * - Made again, the oppoint deck's first point failed at ss and 85 C at both supply ends,
       since its ops still began with the Newton run that the ota deck had given up.
     - lesser
     - The oppoint deck goes straight to gmin stepping too.
     - ``make operating-range`` at commit 6a796f9: the oppoint deck ran at all twelve
       combinations; note "oppoint deck at ss and 85 C".
   * - The ota bench stops at tt, 1.08 V, 85 C, one of the twelve combinations, at its
       phase 2 negative peak points.
     - lesser
     - Open: more gmin or source steps did not get through; a held point reached by
       continuation from the transient's end state is the next thing to try.
     - Note "ota bench's negative peak points at tt, 1.08 V, 85 C"; signoff/pending,
       operating_range_headroom; the four corners of the ota rows run in sign-off.

The macro drawn
---------------

The ninth to eleventh rounds' findings on the macro close here: the views, its CPU, the
shield and straps, the labels its posts probe, the floorplan, the damping fault on the
macro and the supplies a path split needs.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Every row on the macro's extraction cannot run: the held-phase decks break loops at
       block ports that the macro joins, the noise and model benches parse the network
       subcircuits, and the psr deck's metered copy is dropped once usvar_biquad is listed.
     - high
     - The closed-loop decks (ringdown, carrier, psr, startup, overload) run on the macro's
       flat extraction; ota, core, the noise estimate and the model stay on the cells with
       usvar_wires typed from the macro net by net. psr and startup show a live filter by
       the kick's ring alone, and a metered start-up deck serves usvar_bias.
     - ``signoff sim`` of ringdown runs on the macro alone (its cells.spice holds only
       usvar_biquad) and of ota on the cells; ``make macro-wires`` holds usvar_wires within
       10% of the macro's extraction; the rows in sign-off.
   * - The macro's CPU did not add up, and an unmerged extraction would have doubled the
       closed-loop runs.
     - medium
     - The macro is extracted once and merged as the cells are, and its cost recorded before
       its rows counted.
     - ``make macro-cost`` (doc/runs, macro_cost): 75.18 CPU-s for the ring-down at typical on
       the macro against 75.25 on the cells, 914 against 934 equations; CI's CPU by
       ``times`` in the closing note.
   * - A TopMetal2 strap over a TopMetal2 shield shorts VDD to VSS, and the shield covered
       only C1 and C2.
     - medium
     - The cells' shields cover every summing-node-side array, the macro's cover the
       summing-node tracks and each OTA's input region, and the VDD straps run only in the
       channels and the band, 2 um or more from any shield. The abstract's obstruction
       covers every drawn metal but the pins.
     - DRC of the macro in usvar_macro; the LEF check; ``make macro-placement`` (doc/runs,
       macro_placement).
   * - On the flat macro the per-OTA meters go, and a post that probes a net the macro does
       not name crashes a fault's run.
     - high
     - Liveness by the kick's ring on every view; the summing nodes, booster joins, CMC and
       bias nets are labelled in the macro's top cell, and the decks probe the fold nodes by
       the flat extraction's names (xota1_foldp).
     - startup, psr and overload rows in sign-off on the macro; both faults caught.
   * - The floorplan that the datasheet described did not fit: with each OTA upright on its
       network's axis every arrangement of the cells needed 0.439 to 0.485 mm2 before
       rings, and some pairs entered a network from opposite edges.
     - high
     - The networks stacked with a band of two mirrored rows between them, each OTA turned
       with its input end toward the bias; every shared track of a network reaches both of
       its edges, so the summing nodes leave by one edge and the phase lines by the other,
       and every pair that enters a network by both edges splits at its axis.
     - ``make macro-floorplan`` (doc/runs, macro_floorplan), 0.4265 mm2 with the ring;
       ``make macro-mirror`` (doc/runs, macro_wiring_balance): X1P/X1N 0.00%, X2P/X2N
       0.05%, OUTP/OUTN 0.60%, LPP/LPN 0.10% in total on the first drawing, where 78 rows
       of the 1% mirror check were missed; the check by effect that replaced it is met on
       the mended drawing (section The macro closed for a chip).
   * - damping_short cannot fail on the macro, since it fails the noise row, which stays on
       the cells.
     - medium
     - A second entry of the same patch in usvar_macro, its build making the macro, fails
       macro_q.
     - The faults check of usvar_macro in sign-off.
   * - The spur's path split needs each block's supply apart, which one VDD ring joins.
     - high
     - Each block's VDD is its own labelled TopMetal2 strap from the ring, which a patch can
       bring out to a pin of its own.
     - The path-split record, which comes with the supply rejection by design.
   * - The bias's ports lay inside its fill mesh, so the macro could not reach them.
     - lesser
     - Each port's Metal3 column runs to the cell's edge before the fill is laid.
     - The kit's deck and LVS on the bias in sign-off (usvar_bias); doc/runs, bias_density.

The macro closed for a chip
---------------------------

The thirteenth and fourteenth rounds read the drawn macro and the plan that followed it:
the chip's fill over the macro, the dead-start records on its flat view, the balance and
reference criteria, the held decks' wire load and CI's lanes. The rows below close them.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - The dead-start records could not reach the macro, and one target would record a
       pass: the IBIAS-open variants patched a copy of the top level, which signoff replaced
       with the listed macro (settle_us 21.99, a ring at 36.608 kHz, no rreference_open in
       the run's netlist), and ``make psr-bias-open`` checked nothing of its run.
     - high
     - IBIAS opened and the reference zeroed in copies of the fixture, which hold on any
       view; OTA2 unbiased by its five VBP gates tied to VDD in a copy of the flat
       extraction and of the top level's schematic, which a variant configuration lists as
       usvar_biquad; every variant target greps each run's netlist for its patch and fails
       unless the run misses through the kick's ring.
     - ``make startup-bias-open`` and ``make psr-bias-open`` on the mended macro (doc/runs,
       startup_bias_open and psr_bias_open): all three dead starts at typical and slow_cold,
       settle_us 60 in every start-up run through the ring (the reference at 0 A rings at
       14.96 kHz, Q 1.42 at typical), and every psr run refused, five by the ring and the
       reference at 0 A at slow_cold by the fit's drift check, so that record exits 1.
   * - The booster check was presented as a second guard of liveness, but it never refused a
       dead biquad: in the six dead-start runs on the macro the least booster output was 76.7
       to 222.2 mV against the 50 mV cut-off.
     - lesser
     - The row of the start-up's live check below is corrected; on the macro the start-up
       row's liveness rests on the kick's ring alone.
     - ``make startup-bias-open`` (doc/runs, startup_bias_open, commits c55b6c3 and 7359562).
   * - The chip's fill would float metal inside the macro, which carried no nofill shapes:
       the kit's filler on a copy in a seal ring put 22,899 pieces inside the outline,
       Metal5 to 65.2% (over its 60% maximum), and floating Metal5 and TopMetal1 over
       network 1's P1E, VCMI and P2E tracks took X1P to P2E from 73 to 502 aF while X1N
       stayed at 72.
     - high
     - A delivery copy written after the extraction carries the kit's nofill (datatype 23)
       over the whole outline on every layer the macro fills itself; the datasheet's
       section Integration says which GDS a chip takes.
     - ``make fill-trial`` in CI (doc/runs, macro_delivery): the kit's filler over the
       delivery copy in a seal ring puts no piece inside the outline, 25,103 on the copy
       without nofill; ``tests/layout/test_fill_trial.py``.
   * - Nofill as first ordered breaks the macro's checks. GatPoly nofill over the 533 by
       800 um outline fails the kit's GFil.i (400 by 400 um at most), also as abutting
       tiles, which merge; Magic reads datatype 23 as layers of its own, so Activ and
       GatPoly nofill fail LVS (315 layout NMOS against 125) and metal nofill takes the
       wiring capacitance from 22.79 to 13.20 pF with no error.
     - high
     - GatPoly nofill in four tiles of at most 266.0 by 399.6 um with 1 um gaps, Activ
       nofill over the whole outline, which the kit's filler also takes as the GatPoly
       keep-out; the nofill only in the delivery copy, after the extraction.
     - ``make delivery`` in CI: the kit's main deck finds nothing in the copy, and the step
       fails unless the extracted GDS (sha256) and both extracted netlists (22.832 pF) are
       unchanged by it and the copy less its datatype 23 equals the source;
       ``tests/layout/test_delivery.py``.
   * - CI ran its six configurations one after another, with about two of eight cores busy
       outside the usvar configuration's runs, so the landing machine took 52.3 minutes
       against the 30-minute aim, and the cause was not in the record.
     - medium
     - Lanes: the tests beside the build, then the usvar configuration on three quarters
       of the cores beside the drawing's checks, and the five drawn blocks' configurations
       on the last quarter; a timestamp a stage and each lane's wall time in the log.
     - .ci/run's log: run AR (clean clone of commit 44336cb, 8 cores) took 25.8 minutes,
       the usvar lane 22.9 and the drawn blocks' lane 21.3.
   * - The CI budget did not add up: lanes save no CPU, CPU per run rises with the load
       (the typical ring-down 75 CPU-s idle against 83 to 94 in CI), and two ``signoff
       run`` at their default ``-j 8`` put sixteen runs on eight cores.
     - high
     - Lanes whose ``-j`` add up to the cores; CI's CPU by ``times`` given against the
       median CPU of the same run's ring-downs of the usvar configuration (at most 130).
     - ``python3 -m usvar.reports.cputime --times --budget 130`` at the end of .ci/run
       prints ci_cpu_min, reference_median_s and ci_cpu_ratio against the budget (run AR:
       150.1 CPU-minutes, a median ring-down of 76.9 CPU-s, 117; run AS: 148.7, 71.3 and
       125); ``tests/reports/test_cputime.py``.
   * - The mirror and reference criteria judged geometry, not effect: 78 missed couplings
       of a few aF each moved the spur by well under 0.1 uVpp, P2L to VCMO could not be
       under 5 fF on the macro when the cells alone gave 6.6 fF, and the datasheet said the
       late lines' kick on VCMO was taken out within the phase while 17.6 uV was left at
       the sampling instant. Among the misses were three real asymmetries: CMC to OUTP and
       OUTN 5.9 against 8.4 fF, OUTP with 28 um more Metal5 over its OTA, and the INN
       riser 17 fF more to VSS than INP.
     - medium
     - Each pair's total within 1%, every coupling of a differential net carried to V1
       through the transfer of its kind of victim and summed per victim against 2 uVpp of
       ripple and 10 uV of clock step; the three asymmetries mended in the macro's routes
       (CMC on the midline of its pair, both output risers over the whole OTA, the input
       pair between full-width VSS guard lines); the datasheet corrected.
     - ``make macro-mirror`` in CI (doc/runs, macro_wiring_balance): IN 0.12% and OUT
       0.84% in total, LP 0.695 uVpp, X1 0.007 uV (the first drawing missed on IN, 7.12%,
       and LP, 3.45 uVpp); ``tests/layout/test_mirror.py``.
   * - The mirror criterion as first revised could not be met or computed: 1% on every
       coupling of the summing nodes and outputs asks 0.3 aF of X1P and X1N to VCMI, and a
       difference times a swing times a gain is in fF V, not volts.
     - high
     - 1% on each pair's total only; the summing-node transfer from the loop's charge
       equations (5.81 uVpp per fF at 20 mVpp on integrator 1, 4.17 on integrator 2, in
       place of the plan's 4.7), a driven net's from its source or closed-loop impedance
       at f0.
     - ``tests/layout/test_mirror.py`` steps the charge equations sample by sample and
       holds both transfers within 1%.
   * - The reference bound as first revised could not fail (three sigma of ratio mismatch
       times 17.6 uV is 0.033 uV against 1 uV), and neither record ran in CI.
     - medium
     - The net charge of all six clock lines on each reference held to 6 fC a phase change
       and its residue at the sampling instant on the port table's decoupling to 30 uV;
       the differential share printed.
     - ``make macro-references`` in CI (doc/runs, macro_references): VCMO 3.71 fC and
       17.6 uV (0.033 uV differential), VCMI 0.34 fC; a test adds 2 fF of P2L beside VCMO
       and misses at 6.06 fC (``tests/layout/test_macro_references.py``).
   * - The held decks' wire load missed nets that the macro wires between blocks (CMC1
       and CMC2 51.7 fF, VCMREF 85.6, VCP 34, VBP 30, VCN 14.6, the booster joins 2.2), its
       check held only the nets it named, its lines stayed at typical at wcs and bcs, and
       the model's transistor ring-down ran the blocks with no wiring.
     - medium
     - usvar_wires written whole from the macro's extraction, every shared net with 1 fF
       or more (VCMO, VCMI and VBN too), each line scaled by cap_cpara; the core, driver
       and held decks take its new ports; the model's ring-down runs the metered copy with
       the wiring.
     - ``make macro-wires`` in CI fails on a line more than 10% off and on a wired net the
       file leaves out; at typical the ota, noise, core and driver figures moved by at most
       0.4 deg (booster_pm 66.64 against 66.23).
   * - A stop of milliseconds at the deck's 10 ns step is 200,000 to 300,000 time points, 34
       to 51 CPU-minutes a run, past signoff's 30-minute bench time-out, while the 200 us
       stop left the common modes only 20.3 mV off at typical, so its restart of 0.49 us
       tested little; a stop with the supply up ends as a railed start, never run on the
       macro.
     - medium
     - A 2 ms stop with no breakpoint in it (each clock two counted pulse sources) and the
       step left to grow to 0.5 us while the clocks are stopped; the post fails unless every
       common mode ends 100 mV off and is back within 20 us. The railed start run on the
       macro and held to the datasheet's 20 us.
     - ``make stopped-clock`` on the mended macro (doc/runs, stopped_clock, commit 306a9cf):
       141 to 142 mV off at typical and 311 to 312 mV at fast_hot, back in 0.99 and 1.99 us,
       198 and 186 CPU-s; ``make overload-latched`` there (doc/runs, overload_latched,
       commit 306a9cf): 9.49 to 16.99 us, within 20 us at four corners.
   * - The macro script held about 80 absolute coordinates tuned to the cells and drew
       the shields as literal boxes, and nothing checked shield coverage or pair balance.
       Drawn from the routes, the check found 19.8 um2 of each OTA's input gates and the
       networks' switch contacts at the band's edge outside the shield, and the output
       pairs 52% apart on Metal5.
     - lesser
     - The shields drawn from the summing-node routes and from what the cells leave open,
       the routing helpers in layout/drawing.py, the script at 593 lines. About 70 macro
       coordinates stay literal, since they have no exact relation to a cell's port or box.
     - ``make macro-shields`` in CI (doc/runs, macro_shields): no summing-node or top-plate
       shape outside the VSS TopMetal2, pairs within 1.64% a layer;
       ``tests/layout/test_shields.py``.
   * - A late overload recovery printed an error in place of its figure, so f0 and Q after the
       burst were not printed at 1.08 V and 85 C.
     - lesser
     - The late recovery is printed and the ring-down fitted again from the recovery on; the
       recovery row fails on its bound.
     - tt and ss at 1.08 V and 85 C on the macro: 9.523 us, f0 36.592 and 36.583 kHz, Q
       9.959 and 9.955 (note "Overload bench and its recovery figure"); ``tests/measure/test_overload.py``.
   * - read_wrdata took a non-numeric first line for a header, so a garbled first data row
       was skipped.
     - lesser
     - A first line is skipped only when it holds one vector name a column and no number.
     - ``tests/measure/test_records.py`` with the garbled and misnamed cases in tests/cases.
   * - The twelve-combination closed-loop record and the overload, railed-start and settling
       pending rows cited records from the cells' view.
     - lesser
     - The railed-start and overload rows now cite their runs on the macro. The settling
       record (make boosters) and the twelve-combination record were not run again on the
       macro, and signoff/pending says so.
     - signoff/pending.
   * - A stale comment in benches/next_stage_phases.spice tied its 150 fF a phase line to
       usvar_wires.
     - lesser
     - The comment gives the deck's own 150 fF and the macro's 288 to 420 fF on its phase
       lines.
     - benches/next_stage_phases.spice.
   * - A newcomer's main job failed from a fresh clone: ``make sim BENCH=ringdown`` stopped
       on the missing merged netlist of the macro, since the rule built nothing first.
     - lesser
     - ``make sim`` builds the layout and the extraction it needs, each remade only when
       what it reads has changed; the README's second command is the main job.
     - A fresh clone of commit 0b52a2c: the README's set-up, then ``make sim BENCH=ringdown
       CORNER=typical``, f0 36.608 kHz and Q 10.021 in 4.5 minutes.

Supply rejection on the macro
-----------------------------

The fourteenth round's orders for the supply rejection close here as far as they are
built: the spur's paths split on the macro, the deck run on other draws, its floor and its
long form, and the rejection against the ripple's frequency. The design change that the
split points to is not made, and the stretch row stays in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - The spur's path split needs each block's supply apart, which a flat macro with one
       VDD ring joins into one net, and signoff refuses a deck's own copy of a listed cell
       with other ports.
     - high
     - The record draws the macro again with each block's VDD strap cut from the ring and
       labelled as a pin (a patch of the drawing script's copy), extracts it against a copy
       of the top level with nine supply ports, and fails unless its merged netlist holds
       the signed-off devices in their order, so that every mismatch sample is the same
       draw. One OTA or the bias alone on a clean supply sees the whole ripple between the
       bias lines and its sources (580 to 975 uV), so the bias and both OTAs are one path.
     - ``make record-psr_paths`` (doc/runs, psr_paths, commit 1a3be02): the drivers 1.2 to
       5.8 uV, the OTAs with the bias 3.1 to 9.1 uV, VCMO 2.3 to 5.7 uV at the first two
       typical samples and the worst of each corner, the CMFBs, networks and ring at most
       0.61 uV; the paths and the ring add up to the drawn spur within 1.3 uV of V1.
   * - The rejection curve's 1 kHz point would take 21 to 91 CPU-minutes a run, and none
       of 1, 10, 100 or 250 kHz folds into 30 to 44 kHz, while 963.4 and 1036.6 kHz, which
       the clock folds onto f0, were left out.
     - medium
     - 10, 36.6, 100, 250, 963.4 and 1036.6 kHz on transistors, each fitted at the ripple's
       frequency or where the clock folds it; below 10 kHz the z-domain model with the
       split's phasors, held to the transistors at 10 kHz.
     - ``make record-psr_curve`` (doc/runs, psr_curve, commit a11f97d, and doc/psr_curve.png):
       86.5 dB or more at 10 kHz, 79.7 dB or more at 100 kHz, the ripples beside the clock as
       low as 56.6 dB, within a few dB of f0's; the model within its bound of the transistors
       at 10 kHz; ``tests/measure/test_ripple.py``, ``tests/design/test_supply_curve.py``.
   * - A rippled VCMI is not part of the bench, so it cannot be one of the paths that add
       up to the spur.
     - lesser
     - The record runs VCMI from a divider of the supply beside the sum, as a what-if.
     - doc/runs, psr_paths: 8.56 and 10.86 uV against 7.28 and 13.92 uV as drawn at typical.
   * - On another fixed seed the psr deck stopped on one draw of five ('timestep too small'
       on vdd), so a row whose runs stop on a fresh draw was not yet a row that holds.
     - medium
     - ``.option chgtol=3e-15`` in the deck, so that the drivers' small gates enter the step
       control; a driver's late-phase edge had been taken in one step that Newton could not
       close (note "psr deck stopped on other draws"); about a fifth more CPU a run.
     - ``make record-psr_seeds`` (doc/runs, psr_seeds, commit 0dea539): seeds 1 and 2, five
       samples at typical and slow_cold, all 20 runs end (55.34 to 74.07 dB); the
       twelve-combination psr runs and the curve's 24 runs end as well.
   * - The no-ripple floor had to be made again on the macro, at most a fifth of the stretch
       row's 0.02 mVpp; the last record read 6.45 uVpp on one sample, on the cells' view.
     - lesser
     - The floor remade on the macro with the deck as it stands, ten samples.
     - ``make record-psr_floor`` (doc/runs, psr_floor, commit 0dea539): 0.00001 to 0.00057
       mVpp at typical and slow_cold.
   * - The clocked-cost record's 0.01 mVpp says nothing at the stretch row's 0.02 mVpp, so
       any shortening of the psr deck had to be held to its long form within the floor.
     - medium
     - A record of the deck against a 350 us record at reltol=1e-4. It misses: the one-mode
       fit trades the summing nodes' common-mode settling after the kick (tau 5.9 us) against
       the tone and reads the spur low; a fit with a settling term closes it in development
       runs but is not yet in the post (note "psr fit read the spur low beside the kick's
       settling").
     - ``make record-psr_agreement`` (doc/runs, psr_agreement, commit 3d3024c): typical
       sample 2 0.02779 against 0.03570 mVpp, 0.0079 apart against 0.004; signoff/pending,
       psr_agreement.
   * - The stretch row needs a design change that the split points to, so that every sample
       is 60 dB below the ripple at four corners.
     - high
     - Not made. The split and development runs on copies show that the row needs two of
       three changes to drawn cells (the early output stages from a rail without ripple, an
       OTA tail that rejects its supply at slow_cold, VCMO filtered inside the macro with a
       start-up path); no reference or bias decoupling that leaves the cells as drawn helps
       every sample.
     - signoff/pending, supply_spur_stretch, with the best figure (55.35 dB, slow_cold
       sample 2) and note "Supply spur paths on the macro".
   * - The twelve-combination closed-loop record was from the cells' view.
     - lesser
     - Run again on the macro's flat extraction.
     - doc/runs, closed_loop_range (commits 30f9116 and a11f97d): every deck ran to its end;
       f0 36.606 to 36.608 kHz, Q 10.012 to 10.026, start-up 19.99 to 23.99 us, the supply
       spur's first sample 60.0 to 65.4 dB, the overload's 9.523 us at 1.08 V and 85 C as
       before.
