# Usvar build, test and sign-off

PYTHON ?= python3
CORNER ?= typical
JOBS ?= 2
CONFIG := signoff/usvar.toml
DEV := build/dev
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: records damping-build macro-floorplan macro-ringdown-range macro-mirror macro-references macro-cost all test ratios sim signoff stopped-clock psr-unpowered psr-bias-open psr-no-kick psr-reference psr-long ringdown-reference ringdown-long carrier-long psr-slow-hot carrier-slow-hot \
	carrier-frequencies short-psr short-ringdown short-carrier psr-clean-drivers psr-clean-vcmo psr-clean-vcmo-cmfb psr-clean-vcmo-networks psr-phasors ota-nodc ota-mismatch held-start \
	oppoint switch driver plots clean layout extracted model model-sweeps rows fault-damping-short startup-bias-open \
	power thd-level thd-plot tie-distance wiring-balance network-plates network-references density switch-vcmi-high \
	network-straps fault-damping-short-drawn core-extracted layout-pictures tail-well operating-range closed-loop-range \
	bias-layout bias-extracted bias-density bias-startup bias-fault macro-wires \
	boosters boosters-hold slow-hot oppoint-nodc overload overload-latched overload-trtol overload-steady thd-decomposition \
	thd-decomposition-runs strays extracted-cost ringdown-length model-length model-length-rows overload-length step-length step-length-rows capacitor-merge capacitor-merge-rows psr-start psr-start-rows thd-level-rows FORCE

all: test

test:
	$(PYTHON) -m pytest -q tests

# OTA gain at typical, then the predistorted ratios
ratios:
	signoff sim $(CONFIG) ota --corner typical --samples 0
	$(PYTHON) -m usvar.design.ratios --gain-from build/signoff/usvar.sim.ota/spec/ota/typical/figures.txt \
		--out circuits/usvar_ratios.toml

# one bench at one corner, on the drawn cells and the macro, which it builds first where needed
sim: extracted
	test -n "$(BENCH)"
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 -j $(JOBS)

signoff:
	signoff run $(CONFIG)

# A record by name: records/NAME.py builds its variant, runs it and writes doc/runs/NAME.txt.
# RECORD_ARGS passes its options (a corner, a seed) through.
record-%: extracted
	$(PYTHON) records/$*.py $(RECORD_ARGS)

records:
	@for script in records/*.py; do printf '%-24s %s\n' "$$(basename $$script .py)" "$$(sed -n '1s/^"""//; 1s/"""$$//p' $$script)"; done

# Recorded runs. Each writes a deck variant and a configuration of its own under build/dev.
# main figures and CPU time of every run of a recorded bench, given config name, bench and record
define per_run
	for log in build/signoff/$(1).sim.$(2)/spec/$(2)/*/post.log; do \
		echo "$$(basename $$(dirname $$log)): $$(grep -E '^(spur_mvpp|rejection_db|f0_khz|q|thd_db|output_mvpp|thd_v2_db|output_v2_mvpp|settle_us|cpu_s) =' $$log | tr '\n' ' ')"; \
	done >> $(3)
endef

# what the sign-off configuration and its copies simulate from their extraction
EXTRACTED_VIEW = every drawn cell extracted (the bias among them), wire estimates on the benches that run the blocks apart

# the folder of a bench's run at typical without mismatch, given config name and bench
run_folder = build/signoff/$(1).sim.$(2)/spec/$(2)/typical

$(DEV):
	mkdir -p $@

$(DEV)/%.toml: $(CONFIG) | $(DEV)
	printf 'include = "signoff/usvar.limits.toml"\n%s\n\n[[bench]]\nname = "$*"\ndeck = "$(DEV)/$*.sp"\npost = "$(POST_$*)"\n' \
		"$$(sed -n '/^\[library\]/,/^schematic/p' $(CONFIG))" > $@

# the same on the extracted core: the drawn cells' [[cell]] tables of the sign-off configuration
DRAWN_CELLS = awk '/^\[\[cell\]\]/ { keep = 1 } /^\[/ && !/^\[\[cell\]\]/ { keep = 0 } keep' $(CONFIG)
$(DEV)/extracted_%.toml: $(CONFIG) | $(DEV)
	printf 'include = "signoff/usvar.limits.toml"\n%s\n\n%s\n\n[[bench]]\nname = "$*"\ndeck = "$(DEV)/$*.sp"\npost = "$(POST_$*)"\n' \
		"$$(sed -n '/^\[library\]/,/^schematic/p' $(CONFIG))" "$$($(DRAWN_CELLS))" > $@
	grep -q '^extracted = ' $@

# The sign-off configuration with usvar_cmfb simulated from its schematic while it is redesigned,
# every other drawn cell from its extraction; and the same for a deck variant under build/dev
WITHOUT_CMFB_CELL = awk 'function flush() { if (table !~ /\nname = "usvar_cmfb"\n/) printf "%s", table; table = "" } \
	/^\[/ { flush() } { table = table $$0 "\n" } END { flush() }'
$(DEV)/cmfb_schematic.toml: $(CONFIG) FORCE | $(DEV)
	$(WITHOUT_CMFB_CELL) $< > $@
	! grep -q '^name = "usvar_cmfb"$$' $@
	grep -q '^name = "usvar_ota"$$' $@
$(DEV)/core_cmfb_schematic.toml: signoff/usvar_core.toml FORCE | $(DEV)
	sed -e '/^\[library\]/,/^\[/{/^layout = \|^extracted = /d}' -e '/^\[\[fault\]\]/,$$d' $< > $@
	printf '[[cell]]\nname = "usvar_ota"\nlayout = "build/layout/usvar_ota.gds"\nextracted = "build/extracted/merged/usvar_ota.spice"\n' >> $@
	! grep -q '{cell}.gds' $@
$(DEV)/cmfb_schematic_%.toml: $(CONFIG) | $(DEV)
	printf 'include = "signoff/usvar.limits.toml"\n%s\n\n%s\n\n[[bench]]\nname = "$*"\ndeck = "$(DEV)/$*.sp"\npost = "$(POST_$*)"\n' \
		"$$(sed -n '/^\[library\]/,/^schematic/p' $(CONFIG))" "$$($(DRAWN_CELLS) | $(WITHOUT_CMFB_CELL))" > $@
	! grep -q '^name = "usvar_cmfb"$$' $@
	grep -q '^name = "usvar_ota"$$' $@

# Clocks stopped from STOP_FROM_US to STOP_UNTIL_US with every phase line at its idle level
# (the next stage's follow the drivers), then running again. The stop must leave every common
# mode at least 100 mV off its reference, so the restart is a railed start from drifted
# common modes, held to the datasheet's 20 us. The window is set here alone, for the fixture,
# the deck and the post. Each clock is a pulse of STOP_FROM_US periods and a second one from
# the restart, so that the stop holds no breakpoint.
STOP_FROM_US = 40
STOP_UNTIL_US = 2040
STOP_LEAST_MV = 100
STOP_BOUND_US = 20
POST_stopped_clock = python3 benches/stopped_clock.py --stop $(STOP_FROM_US)e-6 --restart $(STOP_UNTIL_US)e-6 \
	--least-mv $(STOP_LEAST_MV) --bound-us $(STOP_BOUND_US)
$(DEV)/fixture_stopped_clock.spice: benches/fixture.spice Makefile | $(DEV)
	sed -E -e 's/^(vph[12]) (ph[12])_source 0 dc 0 pulse\(0 \{vdd\} ([0-9]+)n 2n 2n 471n 1u\)$$/\1 \2_early 0 dc 0 pulse(0 {vdd} \3n 2n 2n 471n 1u $(STOP_FROM_US))\n\1_restart \2_source \2_early dc 0 pulse(0 {vdd} {$(STOP_UNTIL_US)u+\3n} 2n 2n 471n 1u)/' $< > $@
	test $$(grep -c '^vph[12] ph[12]_early 0 dc 0 pulse(0 {vdd} [0-9]*n 2n 2n 471n 1u $(STOP_FROM_US))$$' $@) = 2
	test $$(grep -c '^vph[12]_restart ph[12]_source ph[12]_early dc 0 pulse(0 {vdd} {$(STOP_UNTIL_US)u+[0-9]*n} 2n 2n 471n 1u)$$' $@) = 2
$(DEV)/stopped_clock.sp: benches/stopped_clock.sp Makefile | $(DEV)
	sed -e 's/^\.param stop_from=.*$$/.param stop_from=$(STOP_FROM_US)u/' -e 's/^\.param stop_until=.*$$/.param stop_until=$(STOP_UNTIL_US)u/' $< > $@
	grep -q '^\.param stop_from=$(STOP_FROM_US)u$$' $@
	grep -q '^\.param stop_until=$(STOP_UNTIL_US)u$$' $@

# the drawn cells' configuration with the bench's own time-out, under signoff's 30 minutes
STOPPED_CLOCK_MINUTES = 20
$(DEV)/extracted_stopped_clock.toml: $(CONFIG) Makefile | $(DEV)
	printf 'include = "signoff/usvar.limits.toml"\n%s\n\n%s\n\n[[bench]]\nname = "stopped_clock"\ndeck = "$(DEV)/stopped_clock.sp"\npost = "$(POST_stopped_clock)"\nminutes = $(STOPPED_CLOCK_MINUTES)\n' \
		"$$(sed -n '/^\[library\]/,/^schematic/p' $(CONFIG))" "$$($(DRAWN_CELLS))" > $@
	grep -q '^extracted = ' $@

STOPPED_CLOCK_CORNERS = typical fast_hot
STOPPED_CLOCK_RUNS = build/signoff/extracted_stopped_clock.sim.stopped_clock/spec/stopped_clock
stopped-clock: $(DEV)/extracted_stopped_clock.toml $(DEV)/stopped_clock.sp $(DEV)/fixture_stopped_clock.spice
	$(call committed,benches/stopped_clock.sp benches/stopped_clock.py usvar/measure/stopped_clock.py benches/fixture.spice Makefile)
	echo "# Recorded by make stopped-clock at commit $(COMMIT) (the drawn macro's flat extraction, no mismatch, clocks stopped from $(STOP_FROM_US) to $(STOP_UNTIL_US) us)" > doc/runs/stopped_clock.txt
	echo "# stopped_*_mv at the end of the stop, each at least $(STOP_LEAST_MV) mV off its reference; restart_us until every common mode is back within 20 mV, at most $(STOP_BOUND_US) us" >> doc/runs/stopped_clock.txt
	echo "# Bench time-out $(STOPPED_CLOCK_MINUTES) minutes; the step is held near 10 ns while the clocks run and grows to 0.5 us in the stop." >> doc/runs/stopped_clock.txt
	status=0; signoff sim $< stopped_clock --corner $(subst $(space),$(comma),$(STOPPED_CLOCK_CORNERS)) --samples 0 -j 1 \
		> $(DEV)/stopped_clock.log 2>&1 || status=1; \
	for corner in $(STOPPED_CLOCK_CORNERS); do \
		log=$(STOPPED_CLOCK_RUNS)/$$corner/post.log; \
		echo "$$corner: $$(grep -E '^(stopped_[a-z0-9]+_mv|restart_us|cpu_s) =' $$log | tr '\n' ' ')$$(grep -h -m 1 '^error' $$log)" >> doc/runs/stopped_clock.txt; \
		echo "$$corner: $$(grep -c . $(STOPPED_CLOCK_RUNS)/$$corner/states.txt) time points, $$(awk '{ total += $$2 } END { printf "%.1f", total / 60 }' $(STOPPED_CLOCK_RUNS)/$$corner/cpu.txt) CPU-minutes" \
			>> doc/runs/stopped_clock.txt; \
	done; cat doc/runs/stopped_clock.txt; exit $$status

# psr with the first cut's supply line, offset in the dc field: the supply check must fire
POST_psr_unpowered = python3 benches/psr.py
$(DEV)/psr_unpowered.sp: benches/psr.sp | $(DEV)
	sed 's/^vsupply supply_trim 0 sin({vdd} /vsupply supply_trim 0 dc {vdd} sin(0 /' $< > $@
	grep -q '^vsupply supply_trim 0 dc {vdd} sin(0 ' $@

psr-unpowered: $(DEV)/psr_unpowered.toml $(DEV)/psr_unpowered.sp
	echo "# Recorded by make psr-unpowered (schematic, typical, no mismatch)" > doc/runs/psr_unpowered.txt
	grep '^vsupply' $(DEV)/psr_unpowered.sp >> doc/runs/psr_unpowered.txt
	-signoff sim $< psr_unpowered --corner typical --samples 0 | tee -a doc/runs/psr_unpowered.txt
	cat build/signoff/psr_unpowered.sim.psr_unpowered/spec/psr_unpowered/typical/levels.txt >> doc/runs/psr_unpowered.txt

# psr with no input kick, to show what the kick costs the spur
POST_psr_no_kick = python3 $(DEV)/psr_no_kick.py
$(DEV)/psr_no_kick.sp: benches/psr.sp | $(DEV)
	sed 's/^\.param input_kick=0.04$$/.param input_kick=0/' $< > $@
	grep -q '^\.param input_kick=0$$' $@
$(DEV)/psr_no_kick.py: benches/psr.py | $(DEV)
	sed -e '/^if drive\.main(/,/^    sys\.exit(2)$$/d' -e 's/, "--kick-mv", "40", "--kick-tolerance", "0.5"//' $< > $@
	! grep -q 'kick-mv\|drive\.main' $@

psr-no-kick: $(DEV)/extracted_psr_no_kick.toml $(DEV)/psr_no_kick.sp $(DEV)/psr_no_kick.py
	echo "# Recorded by make psr-no-kick ($(EXTRACTED_VIEW), typical, 2 mismatch samples)" > doc/runs/psr_no_kick.txt
	echo "# The psr bench without its input kick, against make short-psr" >> doc/runs/psr_no_kick.txt
	signoff sim $< psr_no_kick --corner typical --samples 2 -j $(JOBS) | tee -a doc/runs/psr_no_kick.txt
	$(call per_run,extracted_psr_no_kick,psr_no_kick,doc/runs/psr_no_kick.txt)

# psr at reltol=1e-4 and the default trtol, the reference for the bench's tolerance
POST_psr_reference = python3 benches/psr.py
$(DEV)/psr_reference.sp: benches/psr.sp | $(DEV)
	sed 's/^\.option method=gear reltol=1e-3 trtol=50 rshunt=1e12$$/.option method=gear reltol=1e-4 rshunt=1e12/' $< > $@
	grep -q '^\.option method=gear reltol=1e-4 rshunt=1e12$$' $@

psr-reference: $(DEV)/extracted_psr_reference.toml $(DEV)/psr_reference.sp
	echo "# Recorded by make psr-reference ($(EXTRACTED_VIEW), typical, 2 mismatch samples)" > doc/runs/psr_reference.txt
	signoff sim $< psr_reference --corner typical --samples 2 -j $(JOBS) | tee -a doc/runs/psr_reference.txt
	$(call per_run,extracted_psr_reference,psr_reference,doc/runs/psr_reference.txt)

# Long records of the same stimulus, fitted alike, against which the short ones are held
POST_psr_long = python3 benches/psr.py --stop 393.6e-6
$(DEV)/psr_long.sp: benches/psr.sp | $(DEV)
	sed 's/^\.tran 0\.1u 90u 0 25n$$/.tran 0.1u 394u 0 25n/' $< > $@
	grep -q '^\.tran 0\.1u 394u 0 25n$$' $@

psr-long: $(DEV)/extracted_psr_long.toml $(DEV)/psr_long.sp
	echo "# Recorded by make psr-long ($(EXTRACTED_VIEW), typical, 2 mismatch samples)" > doc/runs/psr_long.txt
	signoff sim $< psr_long --corner typical --samples 2 -j $(JOBS) | tee -a doc/runs/psr_long.txt
	$(call per_run,extracted_psr_long,psr_long,doc/runs/psr_long.txt)

# ringdown at reltol=1e-4 and the default trtol, the reference for the bench's tolerance
POST_ringdown_reference = python3 benches/ringdown.py
$(DEV)/ringdown_reference.sp: benches/ringdown.sp | $(DEV)
	sed 's/^\.option method=gear reltol=1e-3 trtol=35 rshunt=1e12$$/.option method=gear reltol=1e-4 rshunt=1e12/' $< > $@
	grep -q '^\.option method=gear reltol=1e-4 rshunt=1e12$$' $@

ringdown-reference: $(DEV)/extracted_ringdown_reference.toml $(DEV)/ringdown_reference.sp
	echo "# Recorded by make ringdown-reference ($(EXTRACTED_VIEW), typical, no mismatch)" > doc/runs/ringdown_reference.txt
	signoff sim $< ringdown_reference --corner typical --samples 0 | tee -a doc/runs/ringdown_reference.txt
	$(call per_run,extracted_ringdown_reference,ringdown_reference,doc/runs/ringdown_reference.txt)

POST_ringdown_long = python3 benches/ringdown.py --stop 299.6e-6
$(DEV)/ringdown_long.sp: benches/ringdown.sp | $(DEV)
	sed 's/^\.tran 0\.1u 44u 0 25n$$/.tran 0.1u 300u 0 25n/' $< > $@
	grep -q '^\.tran 0\.1u 300u 0 25n$$' $@

ringdown-long: $(DEV)/extracted_ringdown_long.toml $(DEV)/ringdown_long.sp
	echo "# Recorded by make ringdown-long ($(EXTRACTED_VIEW), typical, no mismatch)" \
		> doc/runs/ringdown_long.txt
	signoff sim $< ringdown_long --corner typical --samples 0 | tee -a doc/runs/ringdown_long.txt
	$(call per_run,extracted_ringdown_long,ringdown_long,doc/runs/ringdown_long.txt)

POST_carrier_long = python3 benches/carrier.py --stop 393.99e-6
$(DEV)/carrier_long.sp: benches/carrier.sp | $(DEV)
	sed 's/^\.tran 0\.1u 64u 0 10n$$/.tran 0.1u 394u 0 10n/' $< > $@
	grep -q '^\.tran 0\.1u 394u 0 10n$$' $@

carrier-long: $(DEV)/extracted_carrier_long.toml $(DEV)/carrier_long.sp
	echo "# Recorded by make carrier-long ($(EXTRACTED_VIEW), typical, no mismatch," \
		"commit $$(git rev-parse --short HEAD))" > doc/runs/carrier_long.txt
	signoff sim $< carrier_long --corner typical --samples 0 > $(DEV)/carrier_long.log 2>&1; status=$$?; \
		tee -a doc/runs/carrier_long.txt < $(DEV)/carrier_long.log; \
		$(call per_run,extracted_carrier_long,carrier_long,doc/runs/carrier_long.txt); \
		$(call sample_notes,extracted_carrier_long.sim.carrier_long,carrier_long,doc/runs/carrier_long.txt); \
		exit $$status

# Carrier off f0 on the extracted core, for the points of the frequency response. The kick
# is tuned to f0, so these runs start from rest with kick = 1 and the natural mode is left
# to ring. Every run is 131 us long, which gives the fit two whole periods at 20 kHz.
CARRIER_FREQUENCIES = 20000 30000 34000 39000 44000 60000
CARRIER_STOP = 130.6e-6
$(foreach frequency,$(CARRIER_FREQUENCIES),$(eval POST_carrier_at_$(frequency) = python3 $(DEV)/carrier_at_$(frequency).py))

$(DEV)/carrier_at_%.sp: benches/carrier.sp | $(DEV)
	sed -e 's/^\.param kick=3\.71$$/.param kick=1/' \
		-e '/^v\(sine\|trim\)_[pn] /s/ 36\.6k / $* /' -e '/^vtrim_[pn] /s/{1\/36\.6k}/{1\/$*}/' \
		-e 's/^\.tran 0\.1u 64u 0 10n$$/.tran 0.1u 131u 0 10n/' \
		-e '/^\* The first period is driven/,/^\* to its steady amplitude/d' $< > $@
	grep -q '^\.param kick=1$$' $@
	test $$(grep -c '^v\(sine\|trim\)_[pn] .* sin(0 {[^}]*} $* ' $@) = 4
	test $$(grep -c '36\.6k' $@) = 0
	grep -q '^\.tran 0\.1u 131u 0 10n$$' $@

$(DEV)/carrier_at_%.py: benches/carrier.py | $(DEV)
	sed -e 's/"--freq", "36600"/"--freq", "$*"/' -e 's/"--kick", "3\.71"/"--kick", "1"/' \
		-e 's/default="63\.99e-6"/default="$(CARRIER_STOP)"/' $< > $@
	test $$(grep -c '"--freq", "$*"' $@) = 2
	grep -q '"--kick", "1"' $@
	test $$(grep -c '"$(CARRIER_STOP)"' $@) = 1
	test $$(grep -c '36600\|3\.71\|63\.99e-6' $@) = 0

.PRECIOUS: $(DEV)/carrier_at_%.sp $(DEV)/carrier_at_%.py $(DEV)/extracted_carrier_at_%.toml
carrier_at_folder = build/signoff/extracted_carrier_at_$(1).sim.carrier_at_$(1)

carrier-at-%: $(DEV)/extracted_carrier_at_%.toml $(DEV)/carrier_at_%.sp $(DEV)/carrier_at_%.py
	rm -rf $(call carrier_at_folder,$*)
	-signoff sim $< carrier_at_$* --corner typical --samples 0 > $(DEV)/carrier_at_$*.log 2>&1

# A failed run leaves its error as a comment in the record and fails the target.
carrier-frequencies:
	$(MAKE) -j $(JOBS) $(CARRIER_FREQUENCIES:%=carrier-at-%)
	echo "# Recorded by make carrier-frequencies ($(EXTRACTED_VIEW), typical, no mismatch)" > doc/runs/carrier_frequencies.txt
	echo "# 540 mVpp input from rest, V1 fitted from 28 to 130.6 us with its natural mode" >> doc/runs/carrier_frequencies.txt
	$(PYTHON) -m usvar.measure.response --header >> doc/runs/carrier_frequencies.txt
	status=0; for frequency in $(CARRIER_FREQUENCIES); do \
		folder=$(call carrier_at_folder,$$frequency)/spec/carrier_at_$$frequency/typical; \
		if ! $(PYTHON) -m usvar.measure.response $$folder --freq $$frequency --start 28e-6 --stop $(CARRIER_STOP) \
			--offset 0.49e-6 >> doc/runs/carrier_frequencies.txt 2> $(DEV)/carrier_at_row.err; then \
			echo "# $$frequency Hz failed: $$(cat $(DEV)/carrier_at_row.err)" >> doc/runs/carrier_frequencies.txt; \
			grep -h '^error' $$folder/post.log | sed 's/^/#   /' >> doc/runs/carrier_frequencies.txt; \
			status=1; \
		fi; \
	done; exit $$status

# The benches as they stand, recorded at typical beside their long records
short-psr: SAMPLES = 2
short-ringdown short-carrier: SAMPLES = 0
short-psr short-ringdown short-carrier: short-%: | $(DEV)
	echo "# Recorded by make $@ ($(EXTRACTED_VIEW), typical, $(SAMPLES) mismatch samples," \
		"commit $$(git rev-parse --short HEAD))" > doc/runs/$*_short.txt
	signoff sim $(CONFIG) $* --corner typical --samples $(SAMPLES) -j $(JOBS) > $(DEV)/$*_short.log 2>&1; status=$$?; \
		tee -a doc/runs/$*_short.txt < $(DEV)/$*_short.log; \
		$(call per_run,usvar,$*,doc/runs/$*_short.txt); \
		$(call sample_notes,usvar.sim.$*,$*,doc/runs/$*_short.txt); \
		exit $$status

# The psr and carrier at ss, 1.08 V, 85 C with the wcs models and five mismatch samples.
# Every figure of each sample goes into the record with the post's notes, and the target
# fails after writing the record when the run failed.
SLOW_HOT = --corner slow_cold --at vdd=1.08 --at temp=85

define every_figure
	for log in build/signoff/$(1)/spec/$(2)/*/post.log; do \
		echo "$$(basename $$(dirname $$log)): $$(sed -n 's/^\([a-z0-9_]*\) = \(.*\)$$/\1=\2/p' $$log | tr '\n' ' ')"; \
		grep -h '^\(note\|error\)' $$log | sed 's/^/  /'; \
	done >> $(3)
endef

define sample_notes
	for log in build/signoff/$(1)/spec/$(2)/*/post.log; do \
		grep -h '^note:' $$log | sed "s/^/$$(basename $$(dirname $$log)): /"; \
	done >> $(3)
endef

psr-slow-hot carrier-slow-hot: %-slow-hot: | $(DEV)
	echo "# Recorded by make $@ ($(EXTRACTED_VIEW), slow_hot: ss, 1.08 V, 85 C, wcs," \
		"5 mismatch samples, commit $$(git rev-parse --short HEAD))" > doc/runs/$*_slow_hot.txt
	signoff sim $(CONFIG) $* $(SLOW_HOT) --samples 5 -j $(JOBS) --out build/signoff/$*_slow_hot \
		> $(DEV)/$*_slow_hot.log 2>&1; status=$$?; \
		cat $(DEV)/$*_slow_hot.log >> doc/runs/$*_slow_hot.txt; \
		$(call every_figure,$*_slow_hot,$*,doc/runs/$*_slow_hot.txt); \
		exit $$status

# Spur paths at typical, with the first two mismatch samples of the supply_spur row.
# The drivers run from a clean copy of the supply, or VCMO divides a clean copy. Each sample's
# spur is also printed as a phasor (peak uV and degrees at the first fitted sample), so that
# the paths can be taken by difference from a psr run of the same view and draws.
# CLEAN_VIEW=cmfb_schematic runs usvar_cmfb from its schematic and the OTA extracted;
# CLEAN_VIEW=schematic runs every block from its schematic.
CLEAN_VIEW ?= extracted
ifeq ($(CLEAN_VIEW),schematic)
CLEAN_PREFIX =
CLEAN_BUILT = every block as its schematic
else ifeq ($(CLEAN_VIEW),cmfb_schematic)
CLEAN_PREFIX = cmfb_schematic_
CLEAN_BUILT = extracted OTA, schematic CMFB and the rest schematic
else
CLEAN_PREFIX = extracted_
CLEAN_BUILT = every drawn cell extracted (the bias among them), wire estimates schematic
endif

POST_psr_clean_drivers = python3 benches/psr.py
$(DEV)/biquad_clean_drivers.spice: $(DEV)/biquad_unloaded.spice | $(DEV)
	sed -e 's/^\(\.subckt usvar_biquad .*\) VDD VSS$$/\1 VDD VSS VDDCLEAN/' \
		-e 's/^\(vmeter_driver[12]\) VDD /\1 VDDCLEAN /' $< > $@
	test $$(grep -c '^vmeter_driver[12] VDDCLEAN ' $@) = 2
$(DEV)/psr_clean_drivers.sp: benches/psr.sp $(DEV)/biquad_clean_drivers.spice | $(DEV)
	sed -e 's|^\.include $$ROOT/circuits/usvar_biquad\.spice$$|.include $$ROOT/$(DEV)/biquad_clean_drivers.spice|' \
		-e 's/^\(xdut .* vdd_ip 0\) usvar_biquad$$/\1 vdd_clean usvar_biquad\nvclean vdd_clean 0 {vdd}/' $< > $@
	grep -q '^vclean vdd_clean 0 {vdd}$$' $@

POST_psr_clean_vcmo = python3 benches/psr.py
$(DEV)/fixture_clean_vcmo.spice: benches/fixture.spice | $(DEV)
	sed 's/^rcmo_top vdd vcmo 20k$$/rcmo_top vdd_clean vcmo 20k\nvclean vdd_clean 0 {vdd}/' $< > $@
	grep -q '^vclean vdd_clean 0 {vdd}$$' $@
$(DEV)/psr_clean_vcmo.sp: benches/psr.sp $(DEV)/fixture_clean_vcmo.spice | $(DEV)
	sed 's|^\.include $$ROOT/benches/fixture\.spice$$|.include $$ROOT/$(DEV)/fixture_clean_vcmo.spice|' $< > $@
	grep -q 'fixture_clean_vcmo' $@

# The VCMO path split in two. The CMFBs take VCMO from a divider of their own: in
# psr-clean-vcmo-cmfb that one divides a clean copy of the supply and every other VCMO pin
# (networks, input, next stage) ripples; in psr-clean-vcmo-networks the CMFBs' VCMO ripples
# and the rest divides the clean copy. Against psr-clean-vcmo, their sum is the part of the
# path that comes with the output common modes following VCMO, with no clearing error.
$(DEV)/biquad_vcmo_cmfb.spice: $(DEV)/biquad_unloaded.spice | $(DEV)
	sed -e 's/^\(\.subckt usvar_biquad .*\) VDD VSS$$/\1 VDD VSS VCMOCMFB/' \
		-e 's/^\(xcmfb[12] [A-Z]* [A-Z]* CMC[12]\) VCMO /\1 VCMOCMFB /' $< > $@
	test $$(grep -c '^xcmfb[12] .* VCMOCMFB ' $@) = 2
POST_psr_clean_vcmo_cmfb = python3 benches/psr.py
$(DEV)/psr_clean_vcmo_cmfb.sp: benches/psr.sp $(DEV)/biquad_vcmo_cmfb.spice | $(DEV)
	sed -e 's|^\.include $$ROOT/circuits/usvar_biquad\.spice$$|.include $$ROOT/$(DEV)/biquad_vcmo_cmfb.spice|' \
		-e 's/^\(xdut .* vdd_ip 0\) usvar_biquad$$/\1 vcmo_cmfb usvar_biquad\nvclean vdd_clean 0 {vdd}\nrcmfb_top vdd_clean vcmo_cmfb 20k\nrcmfb_bottom vcmo_cmfb 0 20k\nccmfb vcmo_cmfb 0 20p/' $< > $@
	grep -q '^rcmfb_top vdd_clean vcmo_cmfb 20k$$' $@
POST_psr_clean_vcmo_networks = python3 benches/psr.py
$(DEV)/psr_clean_vcmo_networks.sp: benches/psr.sp $(DEV)/biquad_vcmo_cmfb.spice $(DEV)/fixture_clean_vcmo.spice | $(DEV)
	sed -e 's|^\.include $$ROOT/circuits/usvar_biquad\.spice$$|.include $$ROOT/$(DEV)/biquad_vcmo_cmfb.spice|' \
		-e 's|^\.include $$ROOT/benches/fixture\.spice$$|.include $$ROOT/$(DEV)/fixture_clean_vcmo.spice|' \
		-e 's/^\(xdut .* vdd_ip 0\) usvar_biquad$$/\1 vcmo_cmfb usvar_biquad\nrcmfb_top vdd vcmo_cmfb 20k\nrcmfb_bottom vcmo_cmfb 0 20k\nccmfb vcmo_cmfb 0 20p/' $< > $@
	grep -q '^rcmfb_top vdd vcmo_cmfb 20k$$' $@
	grep -q 'fixture_clean_vcmo' $@

# the spur of V1 of each run as a phasor, given config name, bench and record
define spur_phasors
	for record in build/signoff/$(1).sim.$(2)/spec/$(2)/*/v1.txt; do \
		$(PYTHON) -c 'import argparse, math, sys; from usvar.measure import records, tones; \
			args = argparse.Namespace(file=sys.argv[1], column=1, minus=None, start=29e-6, stop=89.6e-6, period=1e-6, offset=0.49e-6); \
			result = tones.fit(records.sampled_record(args), 1e6, 36600, 3, bound=True); \
			print(f"{sys.argv[2]}: phasor {1e6 * result.tones[1]:.3f} uV at {math.degrees(result.phases[1]):.1f} deg")' \
			$$record $$(basename $$(dirname $$record)) || exit 1; \
	done >> $(3)
endef

psr-clean-drivers: $(DEV)/$(CLEAN_PREFIX)psr_clean_drivers.toml $(DEV)/psr_clean_drivers.sp
psr-clean-vcmo: $(DEV)/$(CLEAN_PREFIX)psr_clean_vcmo.toml $(DEV)/psr_clean_vcmo.sp
psr-clean-vcmo-cmfb: $(DEV)/$(CLEAN_PREFIX)psr_clean_vcmo_cmfb.toml $(DEV)/psr_clean_vcmo_cmfb.sp
psr-clean-vcmo-networks: $(DEV)/$(CLEAN_PREFIX)psr_clean_vcmo_networks.toml $(DEV)/psr_clean_vcmo_networks.sp
psr-clean-drivers psr-clean-vcmo psr-clean-vcmo-cmfb psr-clean-vcmo-networks:
	echo "# Recorded by make $@ CLEAN_VIEW=$(CLEAN_VIEW) at commit $(COMMIT) ($(CLEAN_BUILT), typical, 2 mismatch samples)" \
		> doc/runs/$(subst -,_,$@).txt
	signoff sim $< $(subst -,_,$@) --corner typical --samples 2 -j $(JOBS) | tee -a doc/runs/$(subst -,_,$@).txt
	$(call per_run,$(CLEAN_PREFIX)$(subst -,_,$@),$(subst -,_,$@),doc/runs/$(subst -,_,$@).txt)
	$(call spur_phasors,$(CLEAN_PREFIX)$(subst -,_,$@),$(subst -,_,$@),doc/runs/$(subst -,_,$@).txt)

# The psr bench itself at typical with the five samples of the stretch row, in the view of
# CLEAN_VIEW, with each sample's phasor
PSR_CONFIG_extracted = $(CONFIG)
PSR_CONFIG_cmfb_schematic = $(DEV)/cmfb_schematic.toml
PSR_RECORD ?= psr_phasors_$(CLEAN_VIEW)
psr-phasors: $(PSR_CONFIG_$(CLEAN_VIEW))
	test -n "$<"
	echo "# Recorded by make psr-phasors CLEAN_VIEW=$(CLEAN_VIEW) at commit $(COMMIT) ($(CLEAN_BUILT), typical, 5 mismatch samples)" \
		> doc/runs/$(PSR_RECORD).txt
	signoff sim $< psr --corner typical --samples 5 -j $(JOBS) | tee -a doc/runs/$(PSR_RECORD).txt
	$(call per_run,$(basename $(notdir $<)),psr,doc/runs/$(PSR_RECORD).txt)
	$(call spur_phasors,$(basename $(notdir $<)),psr,doc/runs/$(PSR_RECORD).txt)

# ota with its DC paths left open: the operating-point check must fire
POST_ota_nodc = python3 benches/ota.py
$(DEV)/ota_nodc.sp: benches/ota.sp | $(DEV)
	sed '/^alter vpaths dc = 1$$/d' $< > $@

ota-nodc: $(DEV)/ota_nodc.toml $(DEV)/ota_nodc.sp
	echo "# Recorded by make ota-nodc (schematic, typical)" > doc/runs/ota_nodc.txt
	echo "# With the DC paths left open the held outputs sit at the rail, where the loop gain has" >> doc/runs/ota_nodc.txt
	echo "# no crossing, so the run fails at its measures before the post's 5 mV check is reached." >> doc/runs/ota_nodc.txt
	signoff sim $< ota_nodc --corner typical --samples 0 | tee -a doc/runs/ota_nodc.txt
	grep -h '^phase' build/signoff/ota_nodc.sim.ota_nodc/spec/ota_nodc/typical/run.log >> doc/runs/ota_nodc.txt

# The held-phase deck against its own 30 us record at four corners, and the noise estimate
# that copies it at typical, fast_hot and slow_hot, all at 85 C. The noise bench reads its
# deck from beside its own script, so the long one runs from a copy of the benches and the
# package. The ota runs go out together, then the noise runs, each on one thread.
HELD_CORNERS = typical slow_cold fast_hot slow_hot
HELD_NOISE_CORNERS = typical fast_hot slow_hot
HELD_FIGURES = gain_phase1_db gain_phase2_db pm_phase1_deg pm_phase2_deg cm_pm_deg booster_pm_deg \
	booster_ugf_mhz booster_ugf_low_mhz ugf_high_mhz gain_peak_db
HELD_CHECKS = summing_cm_phase1_mv summing_cm_phase2_mv op_error_phase1_mv op_error_phase2_mv
$(DEV)/ota_long.sp: benches/ota.sp | $(DEV)
	sed 's/^\.tran 0\.1u 10u 0 20n$$/.tran 0.1u 30u 0 20n/' $< > $@
	grep -q '^\.tran 0\.1u 30u 0 20n$$' $@

$(DEV)/held_long.toml: $(CONFIG) $(DEV)/ota_long.sp
	rm -rf $(DEV)/held_long
	mkdir -p $(DEV)/held_long
	cp -r benches usvar $(DEV)/held_long/
	cp $(DEV)/ota_long.sp $(DEV)/held_long/benches/ota.sp
	sed -e 's|^deck = "benches/ota.sp"$$|deck = "$(DEV)/ota_long.sp"|' \
		-e 's|^command = "python3 benches/noise.py"$$|command = "env PYTHONPATH=$(DEV)/held_long python3 $(DEV)/held_long/benches/noise.py"|' $< > $@
	grep -q '^deck = "$(DEV)/ota_long.sp"$$' $@
	grep -q '^command = "env PYTHONPATH=$(DEV)/held_long ' $@

# one figure a line, given the file, the names and what stands between name and value
held_figures = for name in $(2); do grep -h "^$$name$(3)" $(1) || echo "$$name missing"; done

# long and short at each corner, then the differences, within 0.1 dB, 0.5 deg or 1%
held_compare = awk -v names="$(HELD_FIGURES)" 'FNR == 1 { run++ } $$2 == "=" { value[run, $$1] = $$3 } \
	END { count = split(names, list, " "); status = 0; \
		for (i = 1; i <= count; i++) { name = list[i]; \
			if (!((1, name) in value) || !((2, name) in value)) { print name " missing"; status = 1; continue } \
			difference = value[2, name] - value[1, name]; \
			if (name ~ /_db$$/) bound = 0.1; else if (name ~ /_deg$$/) bound = 0.5; else bound = 0.01 * value[1, name]; \
			verdict = (difference <= bound && -difference <= bound) ? "within" : "outside"; \
			if (verdict == "outside") status = 1; \
			printf "%s long %s short %s difference %.4g, %s %.4g\n", name, value[1, name], value[2, name], difference, verdict, bound } \
		exit status }' $(1) $(2)

held-start: $(DEV)/held_long.toml
	$(call committed,benches/ota.sp benches/held_biquad.spice Makefile)
	echo "# Recorded by make held-start at commit $(COMMIT) ($(EXTRACTED_VIEW), no mismatch, corners $(HELD_CORNERS))" > doc/runs/held_start.txt
	echo "# long: the same deck with a 30 us record; short: the bench as it stands" >> doc/runs/held_start.txt
	for corner in $(HELD_CORNERS); do \
		signoff sim $(DEV)/held_long.toml ota --corner $$corner --samples 0 -j 1 --out $(DEV)/held_long_$$corner \
			> $(DEV)/held_long_$$corner.log 2>&1 & \
		signoff sim $(CONFIG) ota --corner $$corner --samples 0 -j 1 --out $(DEV)/held_short_$$corner \
			> $(DEV)/held_short_$$corner.log 2>&1 & \
	done; wait; \
	status=0; for corner in $(HELD_CORNERS); do \
		for length in long short; do \
			folder=$(DEV)/held_$${length}_$$corner/spec/ota/$$corner; \
			echo "## ota $$corner, $$length" >> doc/runs/held_start.txt; \
			grep -h '^error' $(DEV)/held_$${length}_$$corner.log $$folder/post.log >> doc/runs/held_start.txt; \
			$(call held_figures,$$folder/figures.txt,$(HELD_CHECKS), ) | sed 's/ / = /' >> doc/runs/held_start.txt; \
			$(call held_figures,$$folder/post.log,cpu_s, = ) >> doc/runs/held_start.txt; \
		done; \
		echo "## ota $$corner, short against long" >> doc/runs/held_start.txt; \
		$(call held_compare,$(DEV)/held_long_$$corner/spec/ota/$$corner/post.log,$(DEV)/held_short_$$corner/spec/ota/$$corner/post.log) \
			>> doc/runs/held_start.txt || status=1; \
	done; \
	for corner in $(HELD_NOISE_CORNERS); do \
		signoff sim $(DEV)/held_long.toml noise --corner $$corner --at temp=85 --samples 0 -j 1 --out $(DEV)/noise_long_$$corner \
			> $(DEV)/noise_long_$$corner.log 2>&1 & \
		signoff sim $(CONFIG) noise --corner $$corner --at temp=85 --samples 0 -j 1 --out $(DEV)/noise_short_$$corner \
			> $(DEV)/noise_short_$$corner.log 2>&1 & \
	done; wait; \
	for corner in $(HELD_NOISE_CORNERS); do \
		for length in long short; do \
			echo "## noise $$corner at 85 C, $$length" >> doc/runs/held_start.txt; \
			grep -h '^error\|^noise ' $(DEV)/noise_$${length}_$$corner.log >> doc/runs/held_start.txt; \
		done; \
		cat $(DEV)/noise_long_$$corner.log $(DEV)/noise_short_$$corner.log | grep -o 'noise_uvrms=[-0-9.e+]*' | \
			awk -F= '{ value[NR] = $$2 } END { if (NR != 2) { print "noise_uvrms missing"; exit 1 } \
				change = 100 * (value[2] - value[1]) / value[1]; \
				printf "noise_uvrms long %s short %s change %.3g%%, %s 0.5%%\n", value[1], value[2], change, \
					(change <= 0.5 && -change <= 0.5) ? "within" : "outside"; exit (change <= 0.5 && -change <= 0.5) ? 0 : 1 }' \
			>> doc/runs/held_start.txt || status=1; \
	done; \
	cat doc/runs/held_start.txt; exit $$status

# Planted faults, each on a patched copy of the circuits and layout scripts with the
# extracted core of the sign-off configuration. A missed row is the expected outcome, so
# the run may fail.
$(DEV)/fault_%.toml: $(CONFIG) tests/faults/%.patch $(wildcard circuits/*) | $(DEV)
	rm -rf $(DEV)/fault_$*
	mkdir -p $(DEV)/fault_$*
	cp -r circuits layout $(DEV)/fault_$*/
	patch -p1 -d $(DEV)/fault_$* < tests/faults/$*.patch
	sed -e 's|^schematic = "circuits/|schematic = "$(DEV)/fault_$*/circuits/|' -e '/^\[\[fault\]\]/,/^$$/d' $(CONFIG) > $@
	grep -q '^schematic = "$(DEV)/fault_$*/circuits/{cell}\.spice"$$' $@
	grep -q '^extracted = ' $@

fault-damping-short: $(DEV)/fault_damping_short.toml
	echo "# Recorded by make $@ ($(EXTRACTED_VIEW), typical, 27 C, no mismatch): noise, then model" \
		> doc/runs/fault_damping_short.txt
	grep '^-xd_' tests/faults/damping_short.patch >> doc/runs/fault_damping_short.txt
	-signoff sim $< noise --corner typical --at temp=27 --samples 0 | tee -a doc/runs/fault_damping_short.txt
	-signoff sim $< model --corner typical --samples 0 | tee -a doc/runs/fault_damping_short.txt

# The damping fault drawn: network 1's patched layout extracted and simulated with its patched
# schematic, the noise at typical on that extraction. signoff extract writes build/extracted,
# so the drawn networks are extracted again last.
DAMPING_RUNS = $(DEV)/damping_short
fault-damping-short-drawn: extracted | $(DEV)
	$(call committed,tests/faults/damping_short.patch layout/usvar_networks.py circuits/usvar_network1.spice)
	rm -rf $(DAMPING_RUNS) && mkdir -p $(DAMPING_RUNS)/merged
	cp -r circuits layout $(DAMPING_RUNS)/
	patch -p1 -d $(DAMPING_RUNS) < tests/faults/damping_short.patch
	LAYOUT_OUT=$(DAMPING_RUNS)/gds KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t -r $(DAMPING_RUNS)/layout/usvar_networks.py
	sed -e 's|^layout = "build/layout/{cell}\.gds"$$|layout = "$(DAMPING_RUNS)/gds/{cell}.gds"|' \
		-e 's|^schematic = "circuits/{cell}\.spice"$$|schematic = "$(DAMPING_RUNS)/circuits/{cell}.spice"|' $(DEV)/magic_network.toml \
		> $(DAMPING_RUNS)/magic.toml
	test $$(grep -c '$(DAMPING_RUNS)/' $(DAMPING_RUNS)/magic.toml) = 2
	signoff extract $(DAMPING_RUNS)/magic.toml usvar_network1 usvar_network2
	cp build/extracted/usvar_network1.spice build/extracted/usvar_network2.spice $(DAMPING_RUNS)/
	$(PYTHON) -m usvar.layout.extraction $(DAMPING_RUNS)/usvar_network1.spice $(DAMPING_RUNS)/usvar_network2.spice --out $(DAMPING_RUNS)/merged
	signoff extract $(DEV)/magic_network.toml usvar_network1 usvar_network2
	$(PYTHON) -m usvar.layout.extraction $(EXTRACTED:%=build/extracted/%.spice) --out build/extracted/merged
	sed -e 's|^schematic = "circuits/|schematic = "$(DAMPING_RUNS)/circuits/|' \
		-e 's|^extracted = "build/extracted/merged/\(usvar_network[12]\)\.spice"|extracted = "$(DAMPING_RUNS)/merged/\1.spice"|' \
		-e '/^\[\[fault\]\]/,/^$$/d' $(CONFIG) > $(DEV)/fault_damping_short_drawn.toml
	test $$(grep -c '$(DAMPING_RUNS)/' $(DEV)/fault_damping_short_drawn.toml) = 3
	echo "# Recorded by make $@ at commit $(COMMIT) (every drawn cell extracted, network 1 from its patched layout, the bias extracted, wire estimates schematic, typical, no mismatch)" \
		> doc/runs/fault_damping_short_drawn.txt
	grep '^-xd_' tests/faults/damping_short.patch >> doc/runs/fault_damping_short_drawn.txt
	echo "# live cap_cmim units in the patched network 1: $$(awk '$$4 == "cap_cmim" && $$2 != $$3' $(DAMPING_RUNS)/usvar_network1.spice | wc -l)" \
		>> doc/runs/fault_damping_short_drawn.txt
	-signoff sim $(DEV)/fault_damping_short_drawn.toml noise --corner typical --samples 0 2>&1 | tee -a doc/runs/fault_damping_short_drawn.txt

# The startup post prints the record length as settle_us for a biquad that has not started,
# so each of these records fails unless every run printed exactly that.
STARTUP_LENGTH_US = 60
define startup_missed
	test $$(ls -d build/signoff/$(1)/spec/$(2)/*/ | wc -l) -gt 0 || exit 1; \
	for folder in build/signoff/$(1)/spec/$(2)/*/; do \
		grep -q '^settle_us = $(STARTUP_LENGTH_US)$$' $${folder}post.log 2>/dev/null \
			|| { echo "# $$(basename $$folder): no miss at the record length in its post log" >> $(3); exit 1; }; \
	done
endef

# The dead starts. The reference at 0 A (its 10 Mohm to VDD still feeds the bias a little)
# and IBIAS open behind 1 Tohm are made in copies of the fixture, which hold on any view.
# OTA2 is unbiased in a copy of the macro's flat extraction, where the gates of its VBP line
# (tail, loads and booster sources) are tied to VDD while the bias keeps VBP2. signoff matches
# a configured extraction against its schematic, so the top level's schematic takes the same
# cut (OTA2's VBP pin on VDD), and a variant configuration lists both copies as usvar_biquad,
# because signoff replaces a deck's own copy of a listed cell with the configured one.
$(DEV)/fixture_reference_zero.spice: benches/fixture.spice | $(DEV)
	sed 's/^ibias vdd_ip ibias 10u$$/ibias vdd_ip ibias 0/' $< > $@
	grep -q '^ibias vdd_ip ibias 0$$' $@
$(DEV)/fixture_bias_open.spice: benches/fixture.spice Makefile | $(DEV)
	sed -e '/^ibias vdd_ip ibias 10u$$/d' -e 's/^rbias vdd_ip ibias 10meg$$/rreference_open ibias 0 1e12/' $< > $@
	grep -q '^rreference_open ibias 0 1e12$$' $@
	! grep -q '^ibias \|^rbias ' $@

OTA2_CUT_DEVICES = 5
$(DEV)/biquad_ota2_unbiased.spice: build/extracted/merged/usvar_biquad.spice Makefile | $(DEV)
	awk '/^X/ && $$3 == "vbp2" && ($$2 ~ /^xota2_/ || $$4 ~ /^xota2_/) { $$3 = "VDD" } { print }' $< > $@
	test $$(grep -c '^X[0-9]* VDD VDD xota2_' $@) = $(OTA2_CUT_DEVICES)
	test $$(grep -c '^X[0-9]* [^ ]* vbp2 [^ ]*xota2_' $@) = 0
$(DEV)/biquad_ota2_unbiased_schematic.spice: circuits/usvar_biquad.spice Makefile | $(DEV)
	sed 's/^xota2 X2N X2P LPP LPN CMC2 VBP2 /xota2 X2N X2P LPP LPN CMC2 VDD /' $< > $@
	grep -q '^xota2 X2N X2P LPP LPN CMC2 VDD VCP2 ' $@

# each dead variant of a deck, given deck and variant: the fixture's copy or the deck as it is
DEAD_VARIANTS = reference_zero bias_open ota2_unbiased
dead_fixture = $(if $(filter ota2_unbiased,$(2)),,$(DEV)/fixture_$(2).spice)
define dead_deck
$(DEV)/$(1)_$(2).sp: benches/$(1).sp $(call dead_fixture,$(1),$(2)) | $(DEV)
	sed 's|^\.include $$$$ROOT/benches/fixture\.spice$$$$|.include $$$$ROOT/$(or $(call dead_fixture,$(1),$(2)),benches/fixture.spice)|' $$< > $$@
	grep -q '^\.include $$$$ROOT/$(or $(call dead_fixture,$(1),$(2)),benches/fixture.spice)$$$$' $$@
endef
$(foreach deck,startup psr,$(foreach variant,$(DEAD_VARIANTS),$(eval $(call dead_deck,$(deck),$(variant)))))

# the configuration of OTA2's variant: usvar_biquad from the patched extraction and schematic
OTA2_TOMLS = $(DEV)/extracted_startup_ota2_unbiased.toml $(DEV)/extracted_psr_ota2_unbiased.toml
$(OTA2_TOMLS): $(DEV)/extracted_%.toml: $(CONFIG) $(DEV)/biquad_ota2_unbiased.spice $(DEV)/biquad_ota2_unbiased_schematic.spice Makefile | $(DEV)
	printf 'include = "signoff/usvar.limits.toml"\n%s\n\n%s\n\n[[bench]]\nname = "$*"\ndeck = "$(DEV)/$*.sp"\npost = "$(POST_$*)"\n' \
		"$$(sed -n '/^\[library\]/,/^schematic/p' $(CONFIG))" \
		"$$($(DRAWN_CELLS) | sed -e 's|^extracted = "build/extracted/merged/usvar_biquad\.spice"$$|extracted = "$(DEV)/biquad_ota2_unbiased.spice"|' \
			-e 's|^schematic = \["circuits/usvar_biquad\.spice", |schematic = ["$(DEV)/biquad_ota2_unbiased_schematic.spice", |')" > $@
	test $$(grep -c '^extracted = "$(DEV)/biquad_ota2_unbiased\.spice"$$' $@) = 1
	test $$(grep -c '^schematic = \["$(DEV)/biquad_ota2_unbiased_schematic\.spice", ' $@) = 1

# The patched line of a variant, which its run's netlist (run.sp, with the configured cells in
# cells.spice) must hold, given variant
dead_patch_reference_zero = ^ibias vdd_ip ibias 0$$
dead_patch_bias_open = ^rreference_open ibias 0 1e12$$
dead_patch_ota2_unbiased = ^X[0-9]* VDD VDD xota2_

# Every run of a variant must hold its patch, given run folder path below build/signoff,
# variant and record
define dead_patched
	test $$(ls -d build/signoff/$(1)/*/ 2>/dev/null | wc -l) -gt 0 || { echo "# $(2): no run" >> $(3); exit 1; }; \
	for folder in build/signoff/$(1)/*/; do \
		cat $${folder}run.sp $${folder}cells.spice 2>/dev/null | grep -q '$(dead_patch_$(2))' \
			|| { echo "# $(2) $$(basename $$folder): the patched line is not in its netlist" >> $(3); exit 1; }; \
		echo "# $(2) $$(basename $$folder): patched lines in its netlist: $$(cat $${folder}run.sp $${folder}cells.spice | grep -c '$(dead_patch_$(2))')" >> $(3); \
	done
endef

# one variant's part of the startup record, given variant and record
define startup_dead_record
	echo "## startup_$(1)" >> $(2); \
	( $(call dead_patched,extracted_startup_$(1).sim.startup_$(1)/spec/startup_$(1),$(1),$(2)) ) || status=1; \
	grep -h '^row \|^startup' $(DEV)/startup_$(1).log >> $(2); \
	$(call every_figure,extracted_startup_$(1).sim.startup_$(1),startup_$(1),$(2)); \
	( $(call startup_missed,extracted_startup_$(1).sim.startup_$(1),startup_$(1),$(2)) ) || status=1; \
	for folder in build/signoff/extracted_startup_$(1).sim.startup_$(1)/spec/startup_$(1)/*/; do \
		echo "$$(basename $$folder) with the boosters read: $$($(PYTHON) -m usvar.measure.startup $${folder}cm.txt --columns 1 3 --summing 5 7 \
			--period 0.5e-6 --offset 0.49e-6 --bound-us 50 --ring $${folder}v1.txt --input $${folder}vin.txt --kick-mv 40 --kick-start 25e-6 \
			--nodes $${folder}nodes.txt --tail 10e-6 2>&1 | grep -E '^(booster_[a-z]+_mv|settle_us) =|^note: .*booster' | tr '\n' ' ')" >> $(2); \
	done;
endef

# The startup rows are missed by the kick's ring alone, as on the macro, which has no meters.
# Each run is then read again with the boosters, which have never refused a dead biquad.
DEAD_CORNERS = typical,slow_cold
$(foreach variant,$(DEAD_VARIANTS),$(eval POST_startup_$(variant) = python3 benches/startup.py --ring-only))
STARTUP_DEAD = $(DEAD_VARIANTS:%=startup_%)
$(STARTUP_DEAD:%=$(DEV)/extracted_%.toml): Makefile
startup-bias-open: $(STARTUP_DEAD:%=$(DEV)/extracted_%.toml) $(STARTUP_DEAD:%=$(DEV)/%.sp)
	$(call committed,benches/startup.sp benches/startup.py usvar/measure/startup.py usvar/measure/live.py benches/fixture.spice Makefile)
	rm -rf $(foreach bench,$(STARTUP_DEAD),build/signoff/extracted_$(bench).sim.$(bench))
	echo "# Recorded by make $@ at commit $(COMMIT) (the drawn macro's flat extraction, typical and slow_cold, no mismatch)" \
		> doc/runs/startup_bias_open.txt
	echo "# startup_reference_zero: the bench's 10 uA reference at 0 A, its 10 Mohm to VDD left in place" \
		>> doc/runs/startup_bias_open.txt
	echo "# startup_bias_open: IBIAS left open behind 1 Tohm to ground, in place of the reference and its 10 Mohm" \
		>> doc/runs/startup_bias_open.txt
	echo "# startup_ota2_unbiased: OTA2's VBP line cut in the flat extraction and the schematic, its $(OTA2_CUT_DEVICES) gates tied to VDD" \
		>> doc/runs/startup_bias_open.txt
	echo "# Deck $$(grep '^\.tran ' benches/startup.sp); post python3 benches/startup.py --ring-only, the boosters read after it." \
		>> doc/runs/startup_bias_open.txt
	echo "# The startup row must be missed in every run, at settle_us = $(STARTUP_LENGTH_US)." >> doc/runs/startup_bias_open.txt
	for bench in $(STARTUP_DEAD); do \
		signoff sim $(DEV)/extracted_$$bench.toml $$bench --corner $(DEAD_CORNERS) --samples 0 -j 1 \
			> $(DEV)/$$bench.log 2>&1 & \
	done; wait
	status=0; $(foreach variant,$(DEAD_VARIANTS),$(call startup_dead_record,$(variant),doc/runs/startup_bias_open.txt)) exit $$status

# psr on the dead variants of the start-up records: the kick's ring must refuse each of them,
# while the spur fit alone (read again for IBIAS open) sees nothing wrong
PSR_FIT = --freq 36600 --ripple-mvpp 20 --harmonics 3 --start 29e-6 --stop 89.6e-6 --period 1e-6 --offset 0.49e-6 \
	--floor-mvpp 0.01
PSR_DEAD = $(DEAD_VARIANTS:%=psr_%)
$(foreach variant,$(DEAD_VARIANTS),$(eval POST_psr_$(variant) = python3 benches/psr.py))
$(PSR_DEAD:%=$(DEV)/extracted_%.toml): Makefile

# every run of a psr variant must end in the kick-ring refusal, given variant and record
define psr_refused
	for folder in build/signoff/extracted_psr_$(1).sim.psr_$(1)/spec/psr_$(1)/*/; do \
		grep -q '^error: the filter is not alive: ' $${folder}post.log 2>/dev/null \
			|| { echo "# psr_$(1) $$(basename $$folder): the kick's ring did not refuse it" >> $(2); exit 1; }; \
	done
endef

define psr_dead_record
	echo "## psr_$(1)" >> $(2); \
	( $(call dead_patched,extracted_psr_$(1).sim.psr_$(1)/spec/psr_$(1),$(1),$(2)) ) || status=1; \
	grep -h '^psr_$(1) ' $(DEV)/psr_$(1).log >> $(2); \
	$(call every_figure,extracted_psr_$(1).sim.psr_$(1),psr_$(1),$(2)); \
	for folder in build/signoff/extracted_psr_$(1).sim.psr_$(1)/spec/psr_$(1)/*/; do \
		echo "$$(basename $$folder): $$(awk '{ total += $$2 } END { printf "cpu_s = %.2f (cpu.txt)", total }' $${folder}cpu.txt)" >> $(2); \
	done; \
	( $(call psr_refused,$(1),$(2)) ) || status=1;
endef

psr-bias-open: $(PSR_DEAD:%=$(DEV)/extracted_%.toml) $(PSR_DEAD:%=$(DEV)/%.sp)
	$(call committed,benches/psr.sp benches/psr.py usvar/measure/tones.py benches/fixture.spice Makefile)
	rm -rf $(foreach bench,$(PSR_DEAD),build/signoff/extracted_$(bench).sim.$(bench))
	echo "# Recorded by make $@ at commit $(COMMIT) (the drawn macro's flat extraction, typical and slow_cold, no mismatch)" \
		> doc/runs/psr_bias_open.txt
	echo "# The variants of make startup-bias-open on the psr deck. Every run must fail on the kick's ring." >> doc/runs/psr_bias_open.txt
	for bench in $(PSR_DEAD); do \
		signoff sim $(DEV)/extracted_$$bench.toml $$bench --corner $(DEAD_CORNERS) --samples 0 -j 1 \
			> $(DEV)/$$bench.log 2>&1 & \
	done; wait
	status=0; $(foreach variant,$(DEAD_VARIANTS),$(call psr_dead_record,$(variant),doc/runs/psr_bias_open.txt)) \
	echo "# psr_bias_open through the spur fit alone, then with the kick's ring held as the bench holds it:" >> doc/runs/psr_bias_open.txt; \
	for folder in build/signoff/extracted_psr_bias_open.sim.psr_bias_open/spec/psr_bias_open/*/; do \
		echo "$$(basename $$folder): $$($(PYTHON) -m usvar.measure.tones $${folder}v1.txt $(PSR_FIT) 2>&1 | tr '\n' ' ')" >> doc/runs/psr_bias_open.txt; \
		echo "$$(basename $$folder): $$($(PYTHON) -m usvar.measure.tones $${folder}v1.txt $(PSR_FIT) --kick-mv 40 --kick-tolerance 0.5 2>&1 | tr '\n' ' ')" \
			>> doc/runs/psr_bias_open.txt; \
	done; exit $$status

clean:
	rm -rf build

# the switch bench's branch capacitors, committed as generated
SWITCH_NETWORKS = circuits/usvar_network1.spice circuits/usvar_network2.spice
benches/switch_capacitors.spice: $(SWITCH_NETWORKS) usvar/design/switch_capacitors.py
	$(PYTHON) -m usvar.design.switch_capacitors $(SWITCH_NETWORKS) --out $@

# A block's bench on the merged extraction of make extracted, one record a corner, given
# configuration, bench and what the configuration extracts
BLOCK_CORNERS = typical slow_cold fast_hot slow_hot
define block_records
	status=0; for corner in $(BLOCK_CORNERS); do \
		echo "# Recorded by make $(2) at commit $(COMMIT) ($(3), no mismatch)" > doc/runs/$(2)_$$corner.txt; \
		signoff sim $(1) $(2) --corner $$corner --samples 0 >> doc/runs/$(2)_$$corner.txt 2>&1 || status=1; \
		cat doc/runs/$(2)_$$corner.txt; \
	done; exit $$status
endef

switch: extracted
	$(call committed,benches/switch.sp benches/switch_capacitors.spice $(SWITCH_NETWORKS) layout/usvar_networks.py signoff/usvar_network.toml)
	$(call block_records,signoff/usvar_network.toml,switch,extracted usvar_network1 and usvar_network2)

driver: extracted
	$(call committed,benches/driver.sp benches/driver.py usvar/measure/driver.py circuits/usvar_driver.spice circuits/usvar_cmfb.spice layout/usvar_driver.py signoff/usvar_driver.toml)
	$(call block_records,signoff/usvar_driver.toml,driver,extracted usvar_driver and networks)

# bench copy of the top level with a meter in every block's supply and the wire load between
# the blocks, committed as generated
benches/biquad_metered.spice: circuits/usvar_biquad.spice circuits/usvar_wires.spice
	$(PYTHON) -m usvar.measure.metering $< --wires circuits/usvar_wires.spice --out $@

# The same without the wire load, for the variants of the psr and start-up decks, which run
# the top level alone as the drawn macro does
$(DEV)/biquad_unloaded.spice: circuits/usvar_biquad.spice | $(DEV)
	$(PYTHON) -m usvar.measure.metering $< --out $@
	! grep -q ' usvar_wires$$' $@

# usvar_wires against the macro's wiring in its flat extraction, after make extracted. It is
# kept out of make test, which runs before anything is extracted.
macro-wires:
	$(PYTHON) -m pytest -q tests/extracted/wires_against_macro.py

# z-domain model at every corner, then its frequency response, ratio Monte Carlo and noise spectrum
MODEL_RUNS := build/signoff/usvar.sim.model/spec/model
MODEL_CORNERS := typical slow_cold fast_hot
MODEL_LABEL := z-domain model, make model ($(EXTRACTED_VIEW))

model:
	echo "# Recorded by make model ($(EXTRACTED_VIEW), no mismatch)" > doc/runs/model_corners.txt
	signoff sim $(CONFIG) model --corner typical,slow_cold,fast_hot --samples 0 -j 3 | tee -a doc/runs/model_corners.txt
	mkdir -p build/model
	for corner in $(MODEL_CORNERS); do cp $(MODEL_RUNS)/$$corner/parameters.toml build/model/$$corner.toml; done

model-sweeps:
	$(PYTHON) -m usvar.design.sweeps $(foreach corner,$(MODEL_CORNERS),build/model/$(corner).toml) \
		--response doc/runs/model_response.txt --response-plot doc/frequency_response.png \
		--points doc/runs/carrier_frequencies.txt --noise-plot doc/noise_spectrum.png --label "$(MODEL_LABEL)"
	echo "# Recorded by make model-sweeps: ratio Monte Carlo of the z-domain model (cap_cmim mismatch of every unit, each unit and its area as the parameter files of make model read them from the simulated netlist)" \
		> doc/runs/model_monte_carlo.txt
	$(PYTHON) -m usvar.design.sweeps $(foreach corner,$(MODEL_CORNERS),build/model/$(corner).toml) --samples 1000 --seed 1 \
		--monte-carlo build/model/monte_carlo.txt --monte-carlo-plot doc/monte_carlo.png --label "$(MODEL_LABEL)"
	cat build/model/monte_carlo.txt >> doc/runs/model_monte_carlo.txt

# the datasheet's table of every row at every corner, from the last sign-off run, named by RUN
rows:
	test -n "$(RUN)"
	$(PYTHON) -m usvar.reports.rows --run build/signoff/usvar/spec --limits signoff/usvar.limits.toml $(CONFIG) \
		--datasheet doc/datasheet.md --note "$(RUN)"

# datasheet plots from the last sign-off run
plots:
	$(PYTHON) -m usvar.reports.plots --run build/signoff/usvar/spec --limits signoff/usvar.limits.toml --out doc

# core, network and driver layouts, drawn from the kit's PCells
# the macro last, since it places the cells drawn before it
LAYOUT_SCRIPTS = layout/usvar_core.py layout/usvar_networks.py layout/usvar_driver.py layout/usvar_bias.py layout/usvar_biquad.py
LAYOUT_DONE = build/layout/drawn.stamp
layout: $(LAYOUT_DONE)
$(LAYOUT_DONE): $(LAYOUT_SCRIPTS) layout/drawing.py
	mkdir -p build/layout
	rm -f $@
	for script in $(LAYOUT_SCRIPTS); do \
		LAYOUT_OUT=build/layout KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t -r $$script || exit 1; \
	done
	touch $@

# one script's cells alone, for the builds of the layout faults, which change nothing else
layout-%: | $(DEV)
	mkdir -p build/layout
	LAYOUT_OUT=build/layout KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t -r layout/usvar_$*.py

# Worst distance from any device active to its tie, on the GDS of make layout. The kit's
# klayout.db comes with its own Python, which the venv need not have.
KLAYOUT_PYTHON ?= $(shell $(PYTHON) -c 'import klayout.db' 2>/dev/null && echo $(PYTHON) || echo $(PYTHON_EXE))
CORE_GDS = build/layout/usvar_ota.gds build/layout/usvar_cmfb.gds
DRIVER_GDS = build/layout/usvar_driver.gds
NETWORK_GDS = build/layout/usvar_network1.gds build/layout/usvar_network2.gds
BIAS_GDS = build/layout/usvar_bias.gds

tie-distance: layout
	test -n "$(KLAYOUT_PYTHON)"
	echo "# Recorded by make tie-distance at commit $$(git rev-parse --short HEAD) (klayout.db on the GDS of make layout, kit latch-up rules LU.a and LU.b)" \
		> doc/runs/tie_distance.txt
	status=0; $(KLAYOUT_PYTHON) -m usvar.layout.ties $(CORE_GDS) $(NETWORK_GDS) $(DRIVER_GDS) $(BIAS_GDS) >> doc/runs/tie_distance.txt || status=$$?; \
		cat doc/runs/tie_distance.txt; exit $$status

# layout pictures of the datasheet, small on purpose
layout-pictures: layout
	test -n "$(KLAYOUT_PYTHON)"
	$(KLAYOUT_PYTHON) -m usvar.layout.pictures --technology $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
		build/layout/usvar_ota.gds doc/usvar_ota.png build/layout/usvar_cmfb.gds doc/usvar_cmfb.png \
		build/layout/usvar_network1.gds doc/usvar_network1.png build/layout/usvar_network2.gds doc/usvar_network2.png \
		$(DRIVER_GDS) doc/usvar_driver.png $(BIAS_GDS) doc/usvar_bias.png build/layout/usvar_biquad.gds doc/usvar_biquad.png

# Extraction of the drawn cells. Magic gives every finger as a transistor of its own, and
# the rows simulate the same netlist with each device's fingers merged, at half the cost.
# Magic's netlist comes from copies of the core and network configurations without the
# merged netlists, which do not exist yet. The dummy cap_cmim units, whose plates are both
# on VSS, are left out, and the units on each pair of plates are one capacitor of their
# area and perimeter, which saved 15% of a ring-down run. The check holds each cell's live
# MIM area to the extraction's; the bias has none.
$(DEV)/magic.toml: signoff/usvar_core.toml | $(DEV)
	sed -e '/^extracted = /d' -e '/^\[\[fault\]\]/,$$d' $< > $@
$(DEV)/magic_network.toml: signoff/usvar_network.toml | $(DEV)
	sed -e '/^extracted = /d' -e '/^\[\[fault\]\]/,$$d' $< > $@

$(DEV)/magic_driver.toml: signoff/usvar_driver.toml | $(DEV)
	sed -e '/^extracted = /d' $< > $@
$(DEV)/magic_bias.toml: signoff/usvar_bias.toml | $(DEV)
	sed -e '/^extracted = /d' -e '/^\[\[fault\]\]/,$$d' $< > $@
$(DEV)/magic_macro.toml: signoff/usvar_macro.toml | $(DEV)
	sed -e '/^extracted = /d' -e '/^lef = /d' -e '/^density = /d' -e '/^\[\[fault\]\]/,$$d' $< > $@

EXTRACTED = usvar_ota usvar_cmfb usvar_network1 usvar_network2 usvar_driver usvar_bias usvar_biquad
# live MIM area (um2, both plates on other nets) of an extracted netlist and of its merged
# copy, failing unless they agree within 1e-6 and the copy has some
MIM_AREA = awk 'FNR == 1 { file++ } $$4 == "cap_cmim" && $$2 != $$3 { w = 0; l = 0; \
		for (i = 5; i <= NF; i++) { split($$i, pair, "="); sub(/u$$/, "", pair[2]); if (pair[1] == "w") w = pair[2]; if (pair[1] == "l") l = pair[2] } \
		area[file] += w * l } \
	END { bad = !(area[2] > 0) || (area[1] - area[2]) > 1e-6 * area[1] || (area[2] - area[1]) > 1e-6 * area[1]; \
		printf "%s: live MIM %.3f um2 extracted, %.3f um2 merged%s\n", FILENAME, area[1], area[2], bad ? ", which disagree" : ""; exit bad }'
# The merged netlists are remade only when a layout or what the extraction reads is newer,
# so that a bench run from a fresh clone builds them first and later runs go straight on.
EXTRACTED_DONE = build/extracted/merged/extracted.stamp
extracted: $(EXTRACTED_DONE)
# a cell redrawn on its own (make layout-core, make damping-build) is extracted again too
$(EXTRACTED_DONE): $(LAYOUT_DONE) $(wildcard $(EXTRACTED:%=build/layout/%.gds)) usvar/layout/extraction.py $(DEV)/magic.toml $(DEV)/magic_network.toml $(DEV)/magic_driver.toml $(DEV)/magic_bias.toml $(DEV)/magic_macro.toml
	rm -f $@
	signoff extract $(DEV)/magic.toml usvar_ota usvar_cmfb
	signoff extract $(DEV)/magic_network.toml usvar_network1 usvar_network2
	signoff extract $(DEV)/magic_driver.toml usvar_driver
	signoff extract $(DEV)/magic_bias.toml usvar_bias
	signoff extract $(DEV)/magic_macro.toml usvar_biquad
	$(PYTHON) -m usvar.layout.extraction $(EXTRACTED:%=build/extracted/%.spice) --out build/extracted/merged
	for cell in $(filter-out usvar_bias,$(EXTRACTED)); do \
		$(MIM_AREA) build/extracted/$$cell.spice build/extracted/merged/$$cell.spice || exit 1; \
	done
	touch $@

# What the damping fault touches, made again in the fault's copy of the project and its
# build: the networks drawn, the macro around them, and both extracted and merged
damping-build: $(DEV)/magic_network.toml $(DEV)/magic_macro.toml
	for script in layout/usvar_networks.py layout/usvar_biquad.py; do \
		LAYOUT_OUT=build/layout KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t -r $$script || exit 1; \
	done
	signoff extract $(DEV)/magic_network.toml usvar_network1
	signoff extract $(DEV)/magic_macro.toml usvar_biquad
	$(PYTHON) -m usvar.layout.extraction build/extracted/usvar_network1.spice build/extracted/usvar_biquad.spice --out build/extracted/merged
	for cell in usvar_network1 usvar_biquad; do \
		$(MIM_AREA) build/extracted/$$cell.spice build/extracted/merged/$$cell.spice || exit 1; \
	done

# wiring capacitance of each differential pair and of each coupling against its mirror image,
# from Magic's netlists of make extracted
wiring-balance: extracted
	echo "# Recorded by make wiring-balance at commit $$(git rev-parse --short HEAD) (python3 -m usvar.layout.wiring on Magic's extraction of the GDS of make layout, by signoff extract)" \
		> doc/runs/wiring_balance.txt
	echo "# total = to VSS (the substrate node) + coupling to every other net; devices not counted" >> doc/runs/wiring_balance.txt
	echo "# mirror image = the same coupling with each net of a pair exchanged for its partner" >> doc/runs/wiring_balance.txt
	status=0; $(PYTHON) -m usvar.layout.wiring build/extracted/usvar_ota.spice build/extracted/usvar_cmfb.spice \
		>> doc/runs/wiring_balance.txt || status=$$?; cat doc/runs/wiring_balance.txt; exit $$status

# Plate and wiring capacitance of the drawn networks against the estimates that the
# schematics carried for the branches and usvar_wires still carries for the integrating caps
PLATE_ESTIMATES = usvar_network1:X=145.5 usvar_network1:OUT=575.0 usvar_network1:b_top=6.3 usvar_network1:b_bottom=18.2 \
	usvar_network1:d_top=6.3 usvar_network1:d_bottom=18.2 usvar_network1:a_top=26.5 usvar_network1:a_bottom=99.0 \
	usvar_network2:X=145.5 usvar_network2:LP=575.0 usvar_network2:c_top=49.0 usvar_network2:c_bottom=189.2
# The mirror check of usvar.layout.wiring follows the table and fails the target when it misses.
network-plates: extracted
	status=0; $(PYTHON) -m usvar.layout.wiring build/extracted/usvar_network1.spice build/extracted/usvar_network2.spice \
		> $(DEV)/network_wiring.txt || status=$$?; test $$status -le 1
	echo "# Recorded by make network-plates at commit $$(git rev-parse --short HEAD) (python3 -m usvar.layout.wiring on Magic's extraction of the GDS of make layout, by signoff extract)" \
		> doc/runs/network_plates.txt
	echo "# estimate = the plate and wiring capacitance to VSS that the schematics or usvar_wires carry for each net" >> doc/runs/network_plates.txt
	echo "# to_VSS and total (to VSS and every other net) of the P and N net, from the extracted wiring, devices not counted" \
		>> doc/runs/network_plates.txt
	printf '%-15s %-12s %-24s %11s %17s %17s %13s\n' cell plate nets estimate_fF to_VSS_fF total_fF to_VSS/estimate \
		>> doc/runs/network_plates.txt
	awk -v estimates="$(PLATE_ESTIMATES)" 'BEGIN { count = split(estimates, pairs, " "); \
		for (i = 1; i <= count; i++) { split(pairs[i], entry, "="); wanted[entry[1]] = entry[2] } } \
		/^usvar_network/ { for (i = 2; i <= NF && $$i !~ /\//; i++); key = $$1 ":" $$2 (i > 3 ? "_" $$3 : ""); \
		if (key in wanted) printf "%-15s %-12s %-24s %11.1f %17s %17s %13.2f\n", $$1, substr(key, index(key, ":") + 1), \
			$$i, wanted[key], $$(i + 3) " " $$(i + 4), $$(i + 1) " " $$(i + 2), $$(i + 3) / wanted[key] }' \
		$(DEV)/network_wiring.txt >> doc/runs/network_plates.txt
	test $$(grep -c '^usvar_network' doc/runs/network_plates.txt) = 12
	echo >> doc/runs/network_plates.txt
	echo "# every pair's totals and every coupling of a differential net against its mirror image, from the same netlists" \
		>> doc/runs/network_plates.txt
	cat $(DEV)/network_wiring.txt >> doc/runs/network_plates.txt
	cat doc/runs/network_plates.txt
	$(PYTHON) -m usvar.layout.wiring build/extracted/usvar_network1.spice build/extracted/usvar_network2.spice > /dev/null

# The shield's record: copies of both networks with a VDD strap on TopMetal2 at the least
# spacing from the shield, along its top edge over the summing-node tracks (edge) or beside
# the branch arrays below it (branch), each extracted and put into the whole biquad, then the
# psr at typical with mismatch samples 1 and 2 against the same samples on the networks as
# drawn. signoff extract writes build/extracted, so the drawn networks are extracted again last.
STRAPS = edge branch
STRAP_RUNS = $(DEV)/straps
STRAP_NETWORKS = usvar_network1 usvar_network2
$(DEV)/strap_%.toml: $(CONFIG) | $(DEV)
	sed -e 's|^extracted = "build/extracted/merged/\(usvar_network[12]\)\.spice"|extracted = "$(STRAP_RUNS)/$*/merged/\1.spice"|' \
		-e '/^\[\[fault\]\]/,/^$$/d' $< > $@
	test $$(grep -c '^extracted = "$(STRAP_RUNS)/$*/merged/' $@) = 2

network-straps: extracted $(foreach strap,$(STRAPS),$(DEV)/strap_$(strap).toml)
	$(call committed,layout/usvar_networks.py benches/psr.sp benches/psr.py)
	for strap in $(STRAPS); do \
		mkdir -p $(STRAP_RUNS)/$$strap/merged; \
		NETWORK_STRAP=$$strap LAYOUT_OUT=$(STRAP_RUNS)/$$strap KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
			klayout -zz -t -r layout/usvar_networks.py || exit 1; \
		sed 's|^layout = "build/layout/{cell}\.gds"$$|layout = "$(STRAP_RUNS)/'$$strap'/{cell}.gds"|' $(DEV)/magic_network.toml \
			> $(STRAP_RUNS)/$$strap/magic.toml; \
		grep -q '^layout = "$(STRAP_RUNS)/' $(STRAP_RUNS)/$$strap/magic.toml || exit 1; \
		signoff extract $(STRAP_RUNS)/$$strap/magic.toml $(STRAP_NETWORKS) || exit 1; \
		for cell in $(STRAP_NETWORKS); do cp build/extracted/$$cell.spice $(STRAP_RUNS)/$$strap/; done; \
		$(PYTHON) -m usvar.layout.extraction $(STRAP_NETWORKS:%=$(STRAP_RUNS)/$$strap/%.spice) --out $(STRAP_RUNS)/$$strap/merged || exit 1; \
	done
	signoff extract $(DEV)/magic_network.toml $(STRAP_NETWORKS)
	$(PYTHON) -m usvar.layout.extraction $(EXTRACTED:%=build/extracted/%.spice) --out build/extracted/merged
	echo "# Recorded by make network-straps at commit $(COMMIT) ($(EXTRACTED_VIEW), psr at typical, mismatch samples 1 and 2)" \
		> doc/runs/network_straps.txt
	echo "# each strap's coupling to the summing nodes and top plates in the extracted copies (aF)" >> doc/runs/network_straps.txt
	for strap in $(STRAPS); do for cell in $(STRAP_NETWORKS); do \
		echo "$$strap $$cell: $$(awk '$$1 ~ /^C/ && ($$2 == "VDD" || $$3 == "VDD") && ($$2 ~ /^(X[12][PN]|[abcd]_top_[pn])$$/ || $$3 ~ /^(X[12][PN]|[abcd]_top_[pn])$$/) \
			{ other = ($$2 == "VDD") ? $$3 : $$2; printf "%s=%.1f ", other, $$4 * 1e18 }' $(STRAP_RUNS)/$$strap/$$cell.spice)"; \
	done; done >> doc/runs/network_straps.txt
	rm -rf build/signoff/usvar.sim.psr $(foreach strap,$(STRAPS),build/signoff/strap_$(strap).sim.psr)
	signoff sim $(CONFIG) psr --corner typical --samples 2 -j $(JOBS) > $(DEV)/straps_none.log 2>&1 || true
	for strap in $(STRAPS); do signoff sim $(DEV)/strap_$$strap.toml psr --corner typical --samples 2 -j $(JOBS) \
		> $(DEV)/straps_$$strap.log 2>&1 || true; done
	echo "# the psr's figures of each run, without a strap and with each" >> doc/runs/network_straps.txt
	echo "none:" >> doc/runs/network_straps.txt
	$(call per_run,usvar,psr,doc/runs/network_straps.txt)
	for strap in $(STRAPS); do echo "$$strap:" >> doc/runs/network_straps.txt; \
		for log in build/signoff/strap_$$strap.sim.psr/spec/psr/*/post.log; do \
			echo "$$(basename $$(dirname $$log)): $$(grep -E '^(spur_mvpp|rejection_db|cpu_s) =' $$log | tr '\n' ' ')"; \
		done >> doc/runs/network_straps.txt; \
	done
	status=0; $(PYTHON) -m usvar.layout.straps doc/runs/network_straps.txt > $(DEV)/straps_changes.txt || status=$$?; \
		cat $(DEV)/straps_changes.txt >> doc/runs/network_straps.txt; cat doc/runs/network_straps.txt; exit $$status

# Coupling of the clock lines to the references in the extracted networks and CMFB
network-references: extracted
	echo "# Recorded by make network-references at commit $(COMMIT) (python3 -m usvar.layout.references on Magic's extraction of the GDS of make layout, by signoff extract)" \
		> doc/runs/network_references.txt
	status=0; $(PYTHON) -m usvar.layout.references build/extracted/usvar_network1.spice build/extracted/usvar_network2.spice \
		build/extracted/usvar_cmfb.spice \
		>> doc/runs/network_references.txt || status=$$?; \
	echo "# net charge of the late lines at each phase change, at 1.2 V, each CMFB counted twice, and what it leaves on the bench's VCMO" \
		>> doc/runs/network_references.txt; \
	$(PYTHON) -m usvar.layout.phase_charge build/extracted/usvar_network1.spice build/extracted/usvar_network2.spice \
		build/extracted/usvar_cmfb.spice:2 >> doc/runs/network_references.txt || status=$$?; \
	cat doc/runs/network_references.txt; exit $$status

DENSITY_DECK = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/density.drc

# Every drawn cell's densities under the kit's deck and their sum over the cells' summed area,
# each cell counted as many times as the IP holds it
DENSITY_CELLS = usvar_network1:1 usvar_network2:1 usvar_ota:2 usvar_cmfb:2 usvar_driver:2 usvar_bias:1
density: layout | $(DEV)
	$(call committed,layout)
	for entry in $(DENSITY_CELLS); do cell=$${entry%%:*}; \
		klayout -b -r $(DENSITY_DECK) -rd input=$(CURDIR)/build/layout/$$cell.gds -rd topcell=$$cell -rd threads=1 \
			-rd report=$(CURDIR)/$(DEV)/$$cell.density.lyrdb -rd log=$(CURDIR)/$(DEV)/$$cell.density.log > $(DEV)/$$cell.density.out 2>&1 || exit 1; \
	done
	echo "# Recorded by make density at commit $(COMMIT) (the kit's density deck on the GDS of make layout, one thread; the sum weights each cell's densities by its box area and count)" \
		> doc/runs/density.txt
	status=0; $(PYTHON) -m usvar.layout.density $(foreach entry,$(DENSITY_CELLS),$(entry):$(DEV)/$(firstword $(subst :, ,$(entry))).density.out) \
		>> doc/runs/density.txt || status=$$?; cat doc/runs/density.txt; exit $$status

# The macro's floorplan, every cell placed and no route drawn, with its area and the kit's
# densities over it before the channels and ring are filled
macro-floorplan: layout | $(DEV)
	$(call committed,layout)
	MACRO_FLOORPLAN=1 LAYOUT_OUT=build/layout KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t -r layout/usvar_biquad.py \
		> $(DEV)/macro_floorplan.out
	klayout -b -r $(DENSITY_DECK) -rd input=$(CURDIR)/build/layout/usvar_biquad_floorplan.gds -rd topcell=usvar_biquad -rd threads=1 \
		-rd report=$(CURDIR)/$(DEV)/usvar_biquad.density.lyrdb -rd log=$(CURDIR)/$(DEV)/usvar_biquad.density.log \
		> $(DEV)/usvar_biquad.density.out 2>&1
	test $$(grep -c 'Density % =' $(DEV)/usvar_biquad.density.out) = 10
	echo "# Recorded by make macro-floorplan at commit $(COMMIT) (layout/usvar_biquad.py with MACRO_FLOORPLAN=1 on the GDS of make layout, no route, ring or fill drawn; the kit's density deck over the box of the placed cells, one thread)" \
		> doc/runs/macro_floorplan.txt
	cat $(DEV)/macro_floorplan.out >> doc/runs/macro_floorplan.txt
	sed -n "s/^.*: \([A-Za-z0-9]* *Density % = .*\)$$/usvar_biquad \1/p" $(DEV)/usvar_biquad.density.out >> doc/runs/macro_floorplan.txt
	cat doc/runs/macro_floorplan.txt

# The macro's balance and references on its own flat extraction: every coupling of a
# differential net against its mirror image, carried to V1, and the charge that the clock
# lines put on each reference
MACRO_NETLIST = build/extracted/usvar_biquad.spice
macro-mirror: extracted
	$(call committed,layout usvar/layout/wiring.py usvar/layout/mirror.py)
	echo "# Recorded by make macro-mirror at commit $(COMMIT) (python3 -m usvar.layout.mirror on Magic's extraction of the macro, by signoff extract)" \
		> doc/runs/macro_wiring_balance.txt
	echo "# total = to VSS (the substrate node) + coupling to every other net; devices not counted" >> doc/runs/macro_wiring_balance.txt
	echo "# imbalance = the P net's coupling less the N net's to the same aggressor (a pair's two nets summed), at_V1 = its error at V1" \
		>> doc/runs/macro_wiring_balance.txt
	status=0; $(PYTHON) -m usvar.layout.mirror $(MACRO_NETLIST) >> doc/runs/macro_wiring_balance.txt || status=$$?; \
		tail -3 doc/runs/macro_wiring_balance.txt; exit $$status

macro-references: extracted
	$(call committed,layout usvar/layout/references.py usvar/layout/phase_charge.py usvar/layout/macro_references.py)
	echo "# Recorded by make macro-references at commit $(COMMIT) (python3 -m usvar.layout.macro_references on Magic's extraction of the macro, by signoff extract)" \
		> doc/runs/macro_references.txt
	echo "# each clock line's coupling to each reference, the net charge at each phase change at 1.2 V, and what it leaves at the sampling instant" \
		>> doc/runs/macro_references.txt
	status=0; $(PYTHON) -m usvar.layout.macro_references $(MACRO_NETLIST) >> doc/runs/macro_references.txt || status=$$?; \
	cat doc/runs/macro_references.txt; exit $$status

# The ring-down's cost on the macro's extraction against the cells' own with usvar_wires
# between them (the metered copy, whose meters are 0 V sources), with ngspice's own counts
$(DEV)/cells_ringdown_cost.toml: $(DEV)/extracted_cells_ringdown_cost.toml
	awk -v RS= -v ORS='\n\n' '!/name = "usvar_biquad"/' $< > $@
	! grep -q '^name = "usvar_biquad"' $@
$(DEV)/cells_ringdown_cost.sp: $(DEV)/ringdown_cost.sp benches/biquad_metered.spice
	sed 's|^\.include \$$ROOT/circuits/usvar_biquad\.spice$$|.include $$ROOT/benches/biquad_metered.spice|' $< > $@
	grep -q 'biquad_metered' $@
POST_cells_ringdown_cost = python3 benches/ringdown.py
macro-cost: $(DEV)/extracted_ringdown_cost.toml $(DEV)/cells_ringdown_cost.toml $(DEV)/ringdown_cost.sp $(DEV)/cells_ringdown_cost.sp
	$(call committed,layout circuits benches signoff)
	echo "# Recorded by make macro-cost at commit $(COMMIT) (ring-down at typical, no mismatch, one run a view on an otherwise idle machine)" \
		> doc/runs/macro_cost.txt
	for view in extracted:ringdown_cost:macro cells:cells_ringdown_cost:cells; do \
		config=$${view%%:*}; rest=$${view#*:}; bench=$${rest%%:*}; label=$${view##*:}; \
		rm -rf build/signoff/$${config}_ringdown_cost.sim.$$bench; \
		signoff sim $(DEV)/$${config}_ringdown_cost.toml $$bench --corner typical --samples 0 > $(DEV)/$${label}_cost.log 2>&1 || exit 1; \
		folder=build/signoff/$${config}_ringdown_cost.sim.$$bench/spec/$$bench/typical; \
		echo "$$label: $$(grep -E '^(f0_khz|q|cpu_s) =' $$folder/post.log | tr '\n' ' ')" >> doc/runs/macro_cost.txt; \
		grep -E '^(Circuit Equations|Transient timepoints|Accepted timepoints|Rejected timepoints|Transient iterations)' $$folder/run.log \
			| sed 's/^/    /' >> doc/runs/macro_cost.txt; \
	done
	cat doc/runs/macro_cost.txt

# The bias alone, drawn and extracted with its fingers merged, for the build of its fault
bias-layout:
	mkdir -p build/layout
	LAYOUT_OUT=build/layout KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t -r layout/usvar_bias.py

bias-extracted: bias-layout $(DEV)/magic_bias.toml
	signoff extract $(DEV)/magic_bias.toml usvar_bias
	$(PYTHON) -m usvar.layout.extraction build/extracted/usvar_bias.spice --out build/extracted/merged

# The bias's densities under the kit's density deck, run on one thread as for the networks
bias-density: bias-layout | $(DEV)
	$(call committed,layout/usvar_bias.py layout/drawing.py)
	echo "# Recorded by make bias-density at commit $(COMMIT) (the kit's density deck on the GDS of layout/usvar_bias.py, one thread)" \
		> doc/runs/bias_density.txt
	klayout -b -r $(DENSITY_DECK) -rd input=$(CURDIR)/$(BIAS_GDS) -rd topcell=usvar_bias -rd threads=1 \
		-rd report=$(CURDIR)/$(DEV)/usvar_bias.density.lyrdb -rd log=$(CURDIR)/$(DEV)/usvar_bias.density.log > $(DEV)/usvar_bias.density.out 2>&1
	test $$(grep -c 'Density % =' $(DEV)/usvar_bias.density.out) = 10
	sed -n "s/^.*: \([A-Za-z0-9]* *Density % = .*\)$$/usvar_bias \1/p" $(DEV)/usvar_bias.density.out >> doc/runs/bias_density.txt
	echo "usvar_bias extent $$($(KLAYOUT_PYTHON) -c 'import klayout.db as db; layout = db.Layout(); layout.read("$(BIAS_GDS)"); box = layout.top_cell().dbbox(); print(f"{box.width():.2f} by {box.height():.2f} um, {box.width() * box.height():.1f} um2")')" \
		>> doc/runs/bias_density.txt
	cat doc/runs/bias_density.txt

# bias_startup at the four corners, the drawn bias extracted and every other cell schematic
BIAS_CORNERS = typical,slow_cold,fast_hot,slow_hot
bias-startup: bias-extracted
	$(call committed,layout/usvar_bias.py circuits/usvar_bias.spice signoff/usvar_bias.toml benches/startup_metered.sp benches/startup.py)
	rm -rf build/signoff/usvar_bias.sim.startup
	echo "# Recorded by make bias-startup at commit $(COMMIT) (usvar_bias extracted, every other cell schematic, no mismatch)" \
		> doc/runs/bias_startup.txt
	-signoff sim signoff/usvar_bias.toml startup --corner $(BIAS_CORNERS) --samples 0 -j $(JOBS) > $(DEV)/bias_startup.log 2>&1
	grep -h '^row ' $(DEV)/bias_startup.log >> doc/runs/bias_startup.txt
	$(call every_figure,usvar_bias.sim.startup,startup,doc/runs/bias_startup.txt)
	cat doc/runs/bias_startup.txt
	grep -q '^row bias_startup, met: .*; 4 values ' doc/runs/bias_startup.txt

# The CMFB reference fault on the drawn bias: the patched layout drawn and extracted in a
# copy, then the startup deck with VCMREF's level over its last ten periods, on the bias
# as drawn and on the copy, at typical. signoff extract writes build/extracted, so the bias
# is extracted again last.
BIAS_FAULT = $(DEV)/cmfb_reference_vdd
BIAS_FAULT_RECORD = doc/runs/bias_fault_cmfb_reference_vdd.txt
$(DEV)/startup_vcmref.sp: benches/startup_metered.sp | $(DEV)
	sed -e 's/^\.save v(outp) v(outn) .*$$/& v(xdut.vcmref)/' \
		-e 's/^meas tran vcmi_mean avg v(vcmi) from=5u to=60u$$/&\nmeas tran vcmref_end avg v(xdut.vcmref) from=50u to=60u/' $< > $@
	grep -q ' v(xdut\.vcmref)$$' $@
	grep -q '^meas tran vcmref_end avg v(xdut\.vcmref) from=50u to=60u$$' $@
$(DEV)/bias_vcmref.toml: signoff/usvar_bias.toml | $(DEV)
	sed -e 's|^deck = "benches/startup_metered\.sp"$$|deck = "$(DEV)/startup_vcmref.sp"|' -e '/^\[\[fault\]\]/,$$d' $< > $@
	grep -q '^deck = "$(DEV)/startup_vcmref\.sp"$$' $@

bias-fault: bias-extracted $(DEV)/startup_vcmref.sp $(DEV)/bias_vcmref.toml
	$(call committed,tests/faults/cmfb_reference_vdd.patch layout/usvar_bias.py circuits/usvar_bias.spice benches/startup_metered.sp benches/startup.py)
	rm -rf $(BIAS_FAULT) build/signoff/bias_vcmref.sim.startup build/signoff/bias_cmfb_reference_vdd.sim.startup
	mkdir -p $(BIAS_FAULT)/gds $(BIAS_FAULT)/merged
	cp -r circuits layout $(BIAS_FAULT)/
	patch -p1 -d $(BIAS_FAULT) < tests/faults/cmfb_reference_vdd.patch
	LAYOUT_OUT=$(BIAS_FAULT)/gds KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t -r $(BIAS_FAULT)/layout/usvar_bias.py
	sed -e 's|^schematic = "circuits/|schematic = "$(BIAS_FAULT)/circuits/|' \
		-e 's|^layout = "build/layout/usvar_bias\.gds"$$|layout = "$(BIAS_FAULT)/gds/usvar_bias.gds"|' \
		-e 's|^extracted = "build/extracted/merged/usvar_bias\.spice"$$|extracted = "$(BIAS_FAULT)/merged/usvar_bias.spice"|' \
		$(DEV)/bias_vcmref.toml > $(BIAS_FAULT)/bias_cmfb_reference_vdd.toml
	test $$(grep -c '$(BIAS_FAULT)/' $(BIAS_FAULT)/bias_cmfb_reference_vdd.toml) = 3
	sed -e '/^extracted = /d' $(BIAS_FAULT)/bias_cmfb_reference_vdd.toml > $(BIAS_FAULT)/magic.toml
	signoff extract $(BIAS_FAULT)/magic.toml usvar_bias
	cp build/extracted/usvar_bias.spice $(BIAS_FAULT)/
	$(PYTHON) -m usvar.layout.extraction $(BIAS_FAULT)/usvar_bias.spice --out $(BIAS_FAULT)/merged
	signoff extract $(DEV)/magic_bias.toml usvar_bias
	echo "# Recorded by make $@ at commit $(COMMIT) (usvar_bias extracted, every other cell schematic, typical, no mismatch)" > $(BIAS_FAULT_RECORD)
	grep '^+xcmref ' tests/faults/cmfb_reference_vdd.patch >> $(BIAS_FAULT_RECORD)
	echo "# xcmref in the patched extraction: $$(grep ' VCMREF VCMREF VDD VSS sg13_lv_nmos ' $(BIAS_FAULT)/merged/usvar_bias.spice | wc -l) device" >> $(BIAS_FAULT_RECORD)
	-signoff sim $(DEV)/bias_vcmref.toml startup --corner typical --samples 0 -j 1 > $(DEV)/bias_vcmref.log 2>&1
	-signoff sim $(BIAS_FAULT)/bias_cmfb_reference_vdd.toml startup --corner typical --samples 0 -j 1 > $(DEV)/bias_cmfb_reference_vdd.log 2>&1
	for run in bias_vcmref bias_cmfb_reference_vdd; do \
		echo "## $$run" >> $(BIAS_FAULT_RECORD); \
		grep -h '^row ' $(DEV)/$$run.log >> $(BIAS_FAULT_RECORD); \
		grep -h '^vcmref_end ' build/signoff/$$run.sim.startup/spec/startup/typical/run.log >> $(BIAS_FAULT_RECORD); \
		$(call every_figure,$$run.sim.startup,startup,$(BIAS_FAULT_RECORD)); \
	done
	cat $(BIAS_FAULT_RECORD)
	$(call startup_missed,bias_cmfb_reference_vdd.sim.startup,startup,$(BIAS_FAULT_RECORD))

# The switch bench at slow_cold with VCMI 40 mV above nominal, on the merged extraction
$(DEV)/switch_vcmi_high.sp: benches/switch.sp | $(DEV)
	sed 's/^Vcmi cmi 0 0\.3$$/Vcmi cmi 0 0.34/' $< > $@
	grep -q '^Vcmi cmi 0 0\.34$$' $@
$(DEV)/switch_vcmi_high.toml: signoff/usvar_network.toml | $(DEV)
	sed -e '/^\[\[bench\]\]/,$$d' $< > $@
	printf '[[bench]]\nname = "switch_vcmi_high"\ndeck = "$(DEV)/switch_vcmi_high.sp"\nminutes = 10\n' >> $@
	grep -q '^extracted = ' $@

switch-vcmi-high: extracted $(DEV)/switch_vcmi_high.toml $(DEV)/switch_vcmi_high.sp
	$(call committed,benches/switch.sp benches/switch_capacitors.spice $(SWITCH_NETWORKS) layout/usvar_networks.py signoff/usvar_network.toml)
	echo "# Recorded by make switch-vcmi-high at commit $(COMMIT) (extracted usvar_network1 and usvar_network2, no mismatch, VCMI at 0.34 V)" \
		> doc/runs/switch_vcmi_high.txt
	signoff sim $(DEV)/switch_vcmi_high.toml switch_vcmi_high --corner slow_cold --samples 0 >> doc/runs/switch_vcmi_high.txt 2>&1
	grep -q '^Vcmi cmi 0 0\.34$$' build/signoff/switch_vcmi_high.sim.switch_vcmi_high/spec/switch_vcmi_high/slow_cold/run.sp
	cat doc/runs/switch_vcmi_high.txt

# the core bench at the three corners, on the merged extraction of make extracted
core-extracted: extracted
	echo "# Recorded by make core-extracted (extracted usvar_ota and usvar_cmfb, schematic bias, drivers and network 1, no mismatch)" \
		> doc/runs/core_extracted.txt
	status=0; signoff sim signoff/usvar_core.toml core --corner typical,slow_cold,fast_hot -j $(JOBS) \
		>> doc/runs/core_extracted.txt 2>&1 || status=$$?; cat doc/runs/core_extracted.txt; exit $$status

# ota at typical with the tail well's junction to the substrate, which Magic's extraction
# leaves out, added to a copy of the merged OTA at its value at the typical bias
TAIL_WELL = 72f
$(DEV)/tail_well/usvar_ota.spice: build/extracted/merged/usvar_ota.spice | $(DEV)
	mkdir -p $(dir $@)
	sed 's/^\.ends usvar_ota$$/Cw_tail_well tail VSS $(TAIL_WELL)\n.ends usvar_ota/' $< > $@
	test $$(grep -c '^Cw_tail_well tail VSS $(TAIL_WELL)$$' $@) = 1

$(DEV)/tail_well.toml: $(CONFIG) | $(DEV)
	sed 's|^extracted = "build/extracted/merged/usvar_ota.spice"$$|extracted = "$(DEV)/tail_well/usvar_ota.spice"|' $< > $@
	grep -q '^extracted = "$(DEV)/tail_well/usvar_ota.spice"$$' $@

tail-well: $(DEV)/tail_well.toml $(DEV)/tail_well/usvar_ota.spice
	echo "# Recorded by make tail-well (extracted OTA with $(TAIL_WELL) from TAIL to VSS added, extracted CMFB, rest schematic, typical, no mismatch)" \
		> doc/runs/tail_well.txt
	status=0; signoff sim $< ota --corner typical --samples 0 >> doc/runs/tail_well.txt 2>&1 || status=$$?; \
		cat doc/runs/tail_well.txt; exit $$status

# Operating point of both OTAs and OTA2's noise in their integrators, at the three corners.
# The deck reads every device by its schematic name, so it runs the OTA's schematic.
POST_oppoint = python3 benches/oppoint.py
$(DEV)/oppoint.sp: benches/oppoint.sp | $(DEV)
	cp $< $@

oppoint: $(DEV)/oppoint.toml $(DEV)/oppoint.sp
	$(call committed,benches/oppoint.sp benches/oppoint.py usvar/measure/oppoint.py usvar/measure/loopgain.py)
	rm -rf build/signoff/oppoint.sim.oppoint
	status=0; signoff sim $< oppoint --corner typical,slow_cold,fast_hot --samples 0 -j $(JOBS) > $(DEV)/oppoint.log 2>&1 \
		|| status=$$?; \
	for corner in typical slow_cold fast_hot; do \
		echo "# Recorded by make oppoint (schematic, $$corner, no mismatch, both OTAs held in phase 2), commit $(COMMIT)" \
			> doc/runs/oppoint_$$corner.txt; \
		grep "^oppoint $$corner:" $(DEV)/oppoint.log >> doc/runs/oppoint_$$corner.txt; \
		grep -h '^error' build/signoff/oppoint.sim.oppoint/spec/oppoint/$$corner/post.log >> doc/runs/oppoint_$$corner.txt; \
		echo >> doc/runs/oppoint_$$corner.txt; \
		cat build/signoff/oppoint.sim.oppoint/spec/oppoint/$$corner/table.md >> doc/runs/oppoint_$$corner.txt; \
	done; exit $$status

# oppoint with its DC paths left open: the held-point checks must fire, so the run must fail
POST_oppoint_nodc = python3 benches/oppoint.py
$(DEV)/oppoint_nodc.sp: benches/oppoint.sp | $(DEV)
	sed '/^alter vpaths dc = 1$$/d' $< > $@
	grep -q '^alter vpaths dc = 1$$' $<
	! grep -q '^alter vpaths' $@

oppoint-nodc: $(DEV)/oppoint_nodc.toml $(DEV)/oppoint_nodc.sp
	$(call committed,benches/oppoint.sp benches/oppoint.py usvar/measure/oppoint.py usvar/measure/loopgain.py Makefile)
	rm -rf build/signoff/oppoint_nodc.sim.oppoint_nodc
	echo "# Recorded by make oppoint-nodc (schematic, typical, no mismatch, both OTAs held in phase 2), commit $(COMMIT)" \
		> doc/runs/oppoint_nodc.txt
	echo "# The oppoint deck with its bench-only DC paths left open. The run must fail." >> doc/runs/oppoint_nodc.txt
	if signoff sim $< oppoint_nodc --corner typical --samples 0 > $(DEV)/oppoint_nodc.log 2>&1; then \
		echo "# the run passed, so the held-point checks did not fire" >> doc/runs/oppoint_nodc.txt; exit 1; fi
	cat $(DEV)/oppoint_nodc.log >> doc/runs/oppoint_nodc.txt
	echo "# figures.txt as the deck wrote it:" >> doc/runs/oppoint_nodc.txt
	cat $(call run_folder,oppoint_nodc,oppoint_nodc)/figures.txt >> doc/runs/oppoint_nodc.txt
	echo "# post.log:" >> doc/runs/oppoint_nodc.txt
	cat $(call run_folder,oppoint_nodc,oppoint_nodc)/post.log >> doc/runs/oppoint_nodc.txt
	grep -q '^error' $(call run_folder,oppoint_nodc,oppoint_nodc)/post.log

# Operating range: every process corner at both supply ends and both temperature ends. The
# oppoint bench gives the headroom of both OTAs on their schematic, the ota bench their gain
# at rest and at their own swing peaks, and the carrier bench the THD of V1 and V2. The ota
# and carrier benches run on the extracted core, as the sign-off configuration simulates it.
RANGE_AT = --corner typical,slow_cold,fast_hot --samples 0 --at vdd=1.08,1.32 --at temp=-40,85 -j $(JOBS)
RANGE_RUNS = build/signoff/operating_range

# The carrier runs last, on the carrier bench of this commit, whose own last change the title names.
CARRIER_COMMIT = $(shell git log -1 --format=%h -- benches/carrier.sp benches/carrier.py usvar/measure/tones.py)
operating-range: $(DEV)/oppoint.toml $(DEV)/oppoint.sp
	$(call committed,benches/oppoint.sp benches/oppoint.py usvar/measure/oppoint.py usvar/measure/loopgain.py usvar/reports/operating_range.py \
		benches/ota.sp benches/ota.py usvar/measure/peakgain.py benches/carrier.sp benches/carrier.py Makefile)
	-signoff sim $(DEV)/oppoint.toml oppoint $(RANGE_AT) --out $(RANGE_RUNS)_oppoint > $(DEV)/range_oppoint.log 2>&1
	-signoff sim $(CONFIG) ota $(RANGE_AT) --out $(RANGE_RUNS)_ota > $(DEV)/range_ota.log 2>&1
	-signoff sim $(CONFIG) carrier $(RANGE_AT) --out $(RANGE_RUNS)_carrier > $(DEV)/range_carrier.log 2>&1
	$(PYTHON) -m usvar.reports.operating_range --oppoint $(RANGE_RUNS)_oppoint/spec/oppoint --ota $(RANGE_RUNS)_ota/spec/ota \
		--carrier $(RANGE_RUNS)_carrier/spec/carrier \
		--summary doc/runs/operating_range.txt --devices doc/runs/operating_range_devices.txt \
		--title "Recorded by make operating-range at commit $(COMMIT), the twelve combinations of tt, ss and ff, 1.08 and 1.32 V," \
		--title "-40 and 85 C, no mismatch. oppoint on the schematic, both OTAs held in phase 2 (V1 peaks 125 mV a side on OTA1," \
		--title "V2 peaks 180 mV a side on OTA2), each held point checked against the clocked transient before it is read." \
		--title "ota with $(EXTRACTED_VIEW), one run per combination, each OTA's gain at 10 Hz" \
		--title "in each held phase at rest and held at its own peaks (the same 125 and 180 mV a side), each held point checked" \
		--title "again from the run's figures. Holds also needs the least gain at a peak to be at least 62 dB (row ota_gain_peak)." \
		--title "carrier at 540 mVpp in with $(EXTRACTED_VIEW), run last, its bench as of commit" \
		--title "$(CARRIER_COMMIT). V2 a side is the carrier's V2 scaled to 500 mVpp of V1."

# The closed-loop benches at the twelve combinations, every drawn cell extracted: ring-down,
# carrier, start-up and overload without mismatch, psr with its first mismatch sample (signoff
# draws two or more, so two are run and the record reads the first). The
# record keeps every run that gave no figures, with the line that says why, and the target
# fails after writing it when one did. About 60 runs and 160 CPU-minutes.
CLOSED_BENCHES = ringdown carrier startup overload
CLOSED_JOBS ?= 6
CLOSED_AT = --corner typical,slow_cold,fast_hot --at vdd=1.08,1.32 --at temp=-40,85 -j $(CLOSED_JOBS)
closed-loop-range: extracted
	$(call committed,benches circuits layout usvar Makefile signoff/usvar.toml)
	-signoff sim $(CONFIG) $(CLOSED_BENCHES) $(CLOSED_AT) --samples 0 --out $(RANGE_RUNS)_closed > $(DEV)/range_closed.log 2>&1
	-signoff sim $(CONFIG) psr $(CLOSED_AT) --samples 2 --out $(RANGE_RUNS)_psr > $(DEV)/range_psr.log 2>&1
	$(PYTHON) -m usvar.reports.closed_loop_range $(foreach bench,$(CLOSED_BENCHES),$(bench)=$(RANGE_RUNS)_closed/spec/$(bench)) \
		psr=$(RANGE_RUNS)_psr/spec/psr:1 --out doc/runs/closed_loop_range.txt \
		--title "Recorded by make closed-loop-range at commit $(COMMIT) ($(EXTRACTED_VIEW)), the twelve combinations of tt, ss" \
		--title "and ff (with the typical, wcs and bcs passives of typical, slow_cold and fast_hot), 1.08 and 1.32 V, -40 and 85 C;" \
		--title "ringdown, carrier, startup and overload without mismatch, psr with its first mismatch sample"

# The ring-down on the macro's extraction at the twelve combinations, to set beside the cells'
# own in doc/runs, closed_loop_range
macro-ringdown-range: extracted
	$(call committed,benches circuits layout usvar Makefile signoff/usvar.toml)
	-signoff sim $(CONFIG) ringdown $(CLOSED_AT) --samples 0 --out $(RANGE_RUNS)_macro > $(DEV)/range_macro.log 2>&1
	$(PYTHON) -m usvar.reports.closed_loop_range ringdown=$(RANGE_RUNS)_macro/spec/ringdown --out doc/runs/macro_ringdown_range.txt \
		--title "Recorded by make macro-ringdown-range at commit $(COMMIT) (the ring-down on the macro's flat extraction), the twelve" \
		--title "combinations of tt, ss and ff (with the typical, wcs and bcs passives of typical, slow_cold and fast_hot)," \
		--title "1.08 and 1.32 V, -40 and 85 C, without mismatch"

# ota with five mismatch samples at each corner, for the supply rejection of each OTA
# The ota deck's 10 us record is held to 30 us without mismatch (make held-start); with
# mismatch the start of typical samples 1 and 4 had not settled by 10 us (VCMO 0.553 V and
# the summing nodes 113 mV off at the end of sample 1), so this record runs the 30 us copy.
OTA_MISMATCH_CORNERS ?= typical slow_cold fast_hot
ota-mismatch: $(DEV)/held_long.toml
	for corner in $(OTA_MISMATCH_CORNERS); do \
		echo "# Recorded by make ota-mismatch at commit $(COMMIT) ($(EXTRACTED_VIEW), $$corner, 5 mismatch samples, the ota deck with a 30 us record)" > doc/runs/ota_mismatch_$$corner.txt; \
		signoff sim $(DEV)/held_long.toml ota --corner $$corner --samples 5 -j $(JOBS) | tee -a doc/runs/ota_mismatch_$$corner.txt; \
		for run in build/signoff/held_long.sim.ota/spec/ota/$$corner*; do \
			echo "$$(basename $$run): $$(grep -h '^psr_ota\|^error' $$run/post.log | tr '\n' ' ')" >> doc/runs/ota_mismatch_$$corner.txt; \
		done; \
	done

# Supply current of each block at the three corners, on the extracted core. The bench
# copy of the top level takes each block's VDD through a 0 V meter of its own, and the bias
# its IBIAS through one.
POST_power = python3 benches/power.py
$(DEV)/power.sp: benches/power.sp | $(DEV)
	cp $< $@

power: $(DEV)/extracted_power.toml $(DEV)/power.sp
	$(call committed,benches/power.sp benches/biquad_metered.spice benches/fixture.spice benches/next_stage_phases.spice usvar/measure/power.py)
	signoff sim $< power --corner typical,slow_cold,fast_hot --samples 0 -j $(JOBS) | tee $(DEV)/power.log
	echo "# Recorded by make power at commit $(COMMIT) ($(EXTRACTED_VIEW), no mismatch)" > doc/runs/power_breakdown.txt
	echo "# Averages over 20 to 40 us with clocks running and a quiet input. The supply meter is the" >> doc/runs/power_breakdown.txt
	echo "# bench's vmeter, the figure of the power row, which holds the biquad's VDD and the IBIAS reference." >> doc/runs/power_breakdown.txt
	echo >> doc/runs/power_breakdown.txt
	$(PYTHON) -m usvar.measure.power --table $(addprefix build/signoff/extracted_power.sim.power/spec/power/,typical slow_cold fast_hot) \
		>> doc/runs/power_breakdown.txt

# THD of V1 against level at typical, on the extracted core. The carrier post is copied with
# the level that signoff sets (SIGNOFF_LEVEL, in Vpp) in place of its fixed 540 mVpp.
# Above about 900 mVpp the first period, driven 3.71 times harder, takes the input pins past
# the rails and the carrier's input check fails. The high levels are run again with the input
# checked from the second period on, where the steady sine that the THD fit assumes begins.
# From 1400 mVpp on, both OTAs' boosters pull their cascode gates to ground for about 100 ns
# after each phase 1 edge, and the solver stepped into one of those recoveries and stopped.
# The high levels therefore run with the time step held, which the carrier deck now does itself (10 ns).
THD_LEVELS = 0.27,0.54,0.7,0.85,1.0,1.2
THD_HIGH_LEVELS = 1.0,1.2,1.3,1.4,1.6,1.8,2.0
POST_thd_level = python3 $(DEV)/thd_level.py
POST_thd_level_high = python3 $(DEV)/thd_level_high.py
$(DEV)/thd_level.sp: benches/carrier.sp | $(DEV)
	cp $< $@
$(DEV)/thd_level_high.sp: benches/carrier.sp | $(DEV)
	cp $< $@
	grep -q '^\.tran 0\.1u 64u 0 10n$$' $@
$(DEV)/thd_level.py: benches/carrier.py | $(DEV)
	sed -e 's/^folder = os.environ\["SIGNOFF_DIR"\]$$/&\nlevel = f"{1e3 * float(os.environ['"'"'SIGNOFF_LEVEL'"'"']):g}"/' \
		-e 's/"540"/level/g' $< > $@
	test $$(grep -c '"--mvpp", level\|"--input-mvpp", level' $@) = 2
	! grep -q '540' $@
$(DEV)/thd_level_high.py: $(DEV)/thd_level.py
	sed 's/"--start", "0", "--stop", args.stop/"--start", "27.322e-6", "--stop", args.stop/' $< > $@
	grep -q '"--start", "27.322e-6", "--stop", args.stop' $@

# level, output, THD, CPU and status of each run of a sweep, given bench, levels and input check
define thd_rows
	for level in $(subst $(comma), ,$(2)); do \
		run=build/signoff/extracted_$(1).sim.$(1)/spec/$(1)/typical_level_$$level; \
		figure() { sed -n "s/^$$1 = //p" $$run/post.log 2>/dev/null; }; \
		cpu=$$(figure cpu_s); \
		[ -n "$$cpu" ] || cpu=$$(awk '{ seconds += $$2 } END { if (NR) print seconds }' $$run/cpu.txt 2>/dev/null); \
		mvpp=$$(awk "BEGIN { print 1000 * $$level }"); \
		if [ -n "$$(figure thd_db)" ] && [ -n "$$(figure cpu_s)" ]; then \
			echo "$$mvpp $(3) $$(figure output_mvpp) $$(figure thd_db) $$cpu ok"; \
		else \
			echo "$$mvpp $(3) - - $${cpu:--} failed: $$(cat $$run/post.log $$run/run.log 2>/dev/null | grep -m 1 -i -E 'error|timestep too small' || echo 'no post log')"; \
		fi; \
	done >> doc/runs/thd_level.txt
endef

thd-level: $(DEV)/extracted_thd_level.toml $(DEV)/thd_level.sp $(DEV)/thd_level.py \
		$(DEV)/extracted_thd_level_high.toml $(DEV)/thd_level_high.sp $(DEV)/thd_level_high.py
	signoff sim $(DEV)/extracted_thd_level.toml thd_level --corner typical --samples 0 \
		--at level=$(THD_LEVELS) -j $(JOBS) | tee $(DEV)/thd_level.log
	signoff sim $(DEV)/extracted_thd_level_high.toml thd_level_high --corner typical --samples 0 \
		--at level=$(THD_HIGH_LEVELS) -j $(JOBS) | tee $(DEV)/thd_level_high.log
	$(MAKE) thd-level-rows

# the record from the runs of make thd-level, written again without running them
thd-level-rows:
	echo "# Recorded by make thd-level, rows by make thd-level-rows at commit $$(git rev-parse --short HEAD) ($(EXTRACTED_VIEW), typical, no mismatch)" > doc/runs/thd_level.txt
	echo "# input_check whole: the carrier post as it stands, at each level" >> doc/runs/thd_level.txt
	echo "# input_check after_first_period: the input pins checked from 27.322 us on, time step at most 20 ns" >> doc/runs/thd_level.txt
	grep -h '^thd_level' $(DEV)/thd_level.log $(DEV)/thd_level_high.log | sed 's/^/# /' >> doc/runs/thd_level.txt
	echo "level_mvpp input_check output_mvpp thd_db cpu_s status" >> doc/runs/thd_level.txt
	$(call thd_rows,thd_level,$(THD_LEVELS),whole)
	$(call thd_rows,thd_level_high,$(THD_HIGH_LEVELS),after_first_period)

thd-plot:
	$(PYTHON) -m usvar.reports.plots --thd-level doc/runs/thd_level.txt --out doc

# Overload at the three corners and slow_hot (ss, 1.08 V, 85 C with the wcs models), from rest
# and from each rail's latched state. OVERLOAD_VIEW=schematic runs every block as its schematic,
# with the sign-off configuration less its [[cell]] tables, while a drawn block is being redrawn.
OVERLOAD_CORNERS = typical,slow_cold,fast_hot
SLOW_HOT = --corner slow_cold --at vdd=1.08 --at temp=85
SLOW_HOT_RUN = slow_cold_temp_85.0_vdd_1.08
OVERLOAD_VIEW ?= extracted
ifeq ($(OVERLOAD_VIEW),schematic)
OVERLOAD_CONFIG = $(DEV)/overload_schematic.toml
OVERLOAD_PREFIX =
OVERLOAD_BUILT = every block as its schematic
else
OVERLOAD_CONFIG = $(CONFIG)
OVERLOAD_PREFIX = extracted_
OVERLOAD_BUILT = the drawn macro's flat extraction
endif
OVERLOAD_NAME = $(basename $(notdir $(OVERLOAD_CONFIG)))

$(DEV)/overload_schematic.toml: $(CONFIG) FORCE | $(DEV)
	awk '/^\[\[cell\]\]/ { skip = 1; next } /^\[/ { skip = 0 } !skip' $< > $@
	! grep -q '^\[\[cell\]\]\|^extracted = ' $@
	grep -q '^name = "overload_recovery"$$' $@

# run folders of a bench at the three corners and at slow_hot, given config name and bench.
# slow_hot runs into a folder of its own, because every signoff sim empties its own first.
overload_runs = build/signoff/$(1).sim.$(2)/spec/$(2)/* build/signoff/$(1).slow_hot/spec/$(2)/*
overload_slow_hot = --out build/signoff/$(1).slow_hot

# A record names the commit of the decks and posts that it ran, which must hold them.
COMMIT = $(shell git rev-parse --short HEAD)
committed = git diff --quiet HEAD -- $(1) || { echo "commit $(1) before recording" >&2; exit 1; }

# The top rail: cascode gates at ground, fold nodes and outputs at the top of their range.
# The bottom rail: outputs and summing nodes at ground, CMFB controls at VDD.
LATCHED_IC_top = v(outp)={vdd} v(outn)={vdd} v(lpp)={vdd} v(lpn)={vdd} \
	v(xdut.boost1p)=0 v(xdut.boost1n)=0 v(xdut.boost2p)=0 v(xdut.boost2n)=0 \
	v(xdut.xota1_foldp)={vdd-0.15} v(xdut.xota1_foldn)={vdd-0.15} \
	v(xdut.xota2_foldp)={vdd-0.15} v(xdut.xota2_foldn)={vdd-0.15}
LATCHED_IC_bottom = v(outp)=0 v(outn)=0 v(lpp)=0 v(lpn)=0 \
	v(xdut.x1p)=0 v(xdut.x1n)=0 v(xdut.x2p)=0 v(xdut.x2n)=0 \
	v(xdut.cmc1)={vdd} v(xdut.cmc2)={vdd}
LATCHED_COUNT_top = 12
LATCHED_COUNT_bottom = 10
RAIL_NETS = v(outp) v(outn) v(lpp) v(lpn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) \
	v(xdut.cmc1) v(xdut.cmc2) v(vcmo) v(vcmi) v(vdd_ip)
POST_overload_top = python3 benches/overload.py --rail top
POST_overload_bottom = python3 benches/overload.py --rail bottom

.PRECIOUS: $(DEV)/overload_%.sp
$(DEV)/overload_top.sp $(DEV)/overload_bottom.sp: $(DEV)/overload_%.sp: benches/overload.sp | $(DEV)
	sed -e '/^\* Both output pairs start at VDD\/2/,/^\.ic v(xdut\.x1p)=0\.3 /d' \
		-e 's/^\.option method=gear /* start latched at the $* rail$(foreach item,$(LATCHED_IC_$*),\n.ic $(item))\n\n&/' \
		-e 's/^\.tran /.save $(RAIL_NETS)\n&/' \
		-e 's|^shell sh \$$ROOT/benches/cpu\.sh$$|wrdata rail.txt $(RAIL_NETS)\n&|' $< | \
		sed 's/ *$$//' | cat -s > $@
	test $$(grep -c '^\.ic ' $@) = $(LATCHED_COUNT_$*)
	grep -q '^wrdata rail.txt ' $@
	! grep -q '{vdd/2}\|=0\.3 ' $@

# recovery, ring-down, latched start and CPU of each run, given config name, bench and record.
# A post that fails prints no cpu_s, so the deck's own cpu.txt gives it.
OVERLOAD_FIGURES = recovery_us|linear_us|fold_us|boost_us|start_us|fold_departure_mv|boost_departure_mv|v2_full_scale_mv|late_fit_us|f0_khz|q|rail_output_us|rail_summing_us|rail_us|cpu_s
define overload_rows
	for log in $(addsuffix /post.log,$(call overload_runs,$(1),$(2))); do \
		[ -e $$log ] || continue; \
		cpu=$$(grep -q '^cpu_s = ' $$log || awk '{ total += $$2 } END { if (NR) printf "cpu_s = %.2f (cpu.txt) ", total }' \
			$$(dirname $$log)/cpu.txt 2>/dev/null); \
		echo "$$(basename $$(dirname $$log)): $$(grep -E '^($(OVERLOAD_FIGURES)) =' $$log | tr '\n' ' ')$$cpu$$(grep -h -m 1 '^error' $$log)"; \
		grep -h '^note:' $$log | sed 's/^/  /'; \
	done >> $(3)
endef

# Every run of an overload record must pass and recover within the overload bound, which
# slow_hot, where the rows do not hold it, must meet here too, and all four must have run.
# Given config name, bench and record.
OVERLOAD_BOUND_US = 8.7
define overload_status
	status=0; for log in $(addsuffix /post.log,$(call overload_runs,$(1),$(2))); do \
		[ -e $$log ] || continue; \
		if ! grep -q '^cpu_s = ' $$log; then echo "# $$(basename $$(dirname $$log)): failed" >> $(3); status=1; continue; fi; \
		awk '$$1 == "recovery_us" { found = 1; late = $$3 > $(OVERLOAD_BOUND_US) } END { exit !(found && !late) }' $$log \
			|| { echo "# $$(basename $$(dirname $$log)): no recovery within $(OVERLOAD_BOUND_US) us" >> $(3); status=1; }; \
	done; \
	test $$(ls $(addsuffix /post.log,$(call overload_runs,$(1),$(2))) 2>/dev/null | wc -l) = 4 \
		|| { echo "# not every corner has a post log" >> $(3); status=1; }; \
	exit $$status
endef

overload: $(OVERLOAD_CONFIG)
	$(call committed,benches/overload.sp benches/overload.py usvar/measure/overload.py)
	rm -rf build/signoff/$(OVERLOAD_NAME).sim.overload build/signoff/$(OVERLOAD_NAME).slow_hot
	echo "# Recorded by make overload OVERLOAD_VIEW=$(OVERLOAD_VIEW) ($(OVERLOAD_BUILT), no mismatch) at $(OVERLOAD_CORNERS) and slow_hot, commit $(COMMIT)" \
		> doc/runs/overload.txt
	-signoff sim $(OVERLOAD_CONFIG) overload --corner $(OVERLOAD_CORNERS) --samples 0 -j $(JOBS) > $(DEV)/overload.log 2>&1
	-signoff sim $(OVERLOAD_CONFIG) overload $(SLOW_HOT) --samples 0 $(call overload_slow_hot,$(OVERLOAD_NAME)) \
		> $(DEV)/overload_slow_hot.log 2>&1
	grep -h '^overload \|^row ' $(DEV)/overload.log $(DEV)/overload_slow_hot.log >> doc/runs/overload.txt || true
	$(call overload_rows,$(OVERLOAD_NAME),overload,doc/runs/overload.txt)
	$(call overload_status,$(OVERLOAD_NAME),overload,doc/runs/overload.txt)

# One rail's latched start at the four corners, one run at a time, so that both rails run together.
overload-latched-%: $(DEV)/$(OVERLOAD_PREFIX)overload_%.toml $(DEV)/overload_%.sp
	rm -rf build/signoff/$(OVERLOAD_PREFIX)overload_$*.sim.overload_$* build/signoff/$(OVERLOAD_PREFIX)overload_$*.slow_hot
	-signoff sim $< overload_$* --corner $(OVERLOAD_CORNERS) --samples 0 -j 1 > $(DEV)/overload_$*.log 2>&1
	-signoff sim $< overload_$* $(SLOW_HOT) --samples 0 -j 1 $(call overload_slow_hot,$(OVERLOAD_PREFIX)overload_$*) \
		>> $(DEV)/overload_$*.log 2>&1

overload-latched:
	$(call committed,benches/overload.sp benches/overload.py usvar/measure/overload.py Makefile)
	$(MAKE) -j 2 overload-latched-top overload-latched-bottom
	echo "# Recorded by make overload-latched OVERLOAD_VIEW=$(OVERLOAD_VIEW) ($(OVERLOAD_BUILT), no mismatch) at $(OVERLOAD_CORNERS) and slow_hot, commit $(COMMIT)" \
		> doc/runs/overload_latched.txt
	echo "# rail_*_us until the output and summing-node common modes stay within 20 mV, held to the datasheet's 20 us" \
		>> doc/runs/overload_latched.txt
	for rail in top bottom; do \
		echo "# $$rail rail:" >> doc/runs/overload_latched.txt; \
		grep '^\.ic ' $(DEV)/overload_$$rail.sp | sed 's/^/#   /' >> doc/runs/overload_latched.txt; \
	done
	status=0; for rail in top bottom; do \
		echo >> doc/runs/overload_latched.txt; echo "## $$rail rail" >> doc/runs/overload_latched.txt; \
		$(call overload_rows,$(OVERLOAD_PREFIX)overload_$$rail,overload_$$rail,doc/runs/overload_latched.txt); \
		( $(call overload_status,$(OVERLOAD_PREFIX)overload_$$rail,overload_$$rail,doc/runs/overload_latched.txt) ) || status=1; \
	done; exit $$status

# The overload deck with no burst: a sine at f0 whose first period is STEADY_KICK times larger,
# so that the resonator starts near its level. In the window of the ring-down fit its outputs
# span about what they span there after the burst, and the post reads the same tracks.
STEADY_MVPP = 1250
STEADY_KICK = 1.6
POST_overload_steady = python3 benches/overload.py --steady $(STEADY_MVPP) --kick $(STEADY_KICK)
$(DEV)/overload_steady.sp: benches/overload.sp | $(DEV)
	sed -e '/^\* 2000 mVpp differential for three periods/,/^\* its range at fast_hot, where V2/c\* a sine at f0 with no burst, its first period $(STEADY_KICK) times larger' \
		-e 's/^\.param burst=2\.0$$/.param burst=$(STEADY_MVPP)m\n.param kick=$(STEADY_KICK)/' \
		-e 's/^vburst_p inp_on vcmo sin(0 {burst\/4} /vburst_p inp_on vcmo sin(0 {kick*burst\/4} /' \
		-e 's/^vstop_p inp_off inp_on sin(0 {-burst\/4} 36\.6k {3\/36\.6k})$$/vstop_p inp_off inp_on sin(0 {(1-kick)*burst\/4} 36.6k {1\/36.6k})/' \
		-e 's/^vburst_n inn_on vcmo sin(0 {-burst\/4} /vburst_n inn_on vcmo sin(0 {-kick*burst\/4} /' \
		-e 's/^vstop_n inn_off inn_on sin(0 {burst\/4} 36\.6k {3\/36\.6k})$$/vstop_n inn_off inn_on sin(0 {(kick-1)*burst\/4} 36.6k {1\/36.6k})/' \
		-e '1s/.*/* Usvar overload deck with no burst: a sine at f0, for the tracks of its nodes at that level/' $< > $@
	test $$(grep -c 'kick' $@) = 5
	! grep -q '3/36\.6k\|2000 mVpp\|three periods' $@

# The level is in the post's command line, which the configuration keeps, so both are made afresh.
$(DEV)/$(OVERLOAD_PREFIX)overload_steady.toml $(DEV)/overload_steady.sp: FORCE

# typical and slow_hot run side by side
STEADY_CORNERS = typical
STEADY_NAME = $(OVERLOAD_PREFIX)overload_steady
overload-steady: $(DEV)/$(OVERLOAD_PREFIX)overload_steady.toml $(DEV)/overload_steady.sp
	$(call committed,benches/overload.sp benches/overload.py usvar/measure/overload.py Makefile)
	grep -q -- '--steady $(STEADY_MVPP) --kick $(STEADY_KICK)"' $<
	grep -q '^\.param burst=$(STEADY_MVPP)m$$' $(DEV)/overload_steady.sp
	rm -rf build/signoff/$(STEADY_NAME).sim.overload_steady build/signoff/$(STEADY_NAME).slow_hot
	-signoff sim $< overload_steady --corner $(STEADY_CORNERS) --samples 0 > $(DEV)/overload_steady.log 2>&1 & \
	signoff sim $< overload_steady $(SLOW_HOT) --samples 0 $(call overload_slow_hot,$(STEADY_NAME)) \
		> $(DEV)/overload_steady_slow_hot.log 2>&1; wait
	echo "# Recorded by make overload-steady OVERLOAD_VIEW=$(OVERLOAD_VIEW) ($(OVERLOAD_BUILT), no mismatch) at $(STEADY_CORNERS) and slow_hot, commit $(COMMIT)" \
		> doc/runs/overload_steady.txt
	echo "# The tracks of the overload recovery, read over the same window (90.667 to 120.6 us) on a $(STEADY_MVPP) mVpp" >> doc/runs/overload_steady.txt
	echo "# sine at f0 with no burst, its first period $(STEADY_KICK) times larger, and on the records of make overload after the burst." >> doc/runs/overload_steady.txt
	echo "# misfit_ratio is the worst node's rms misfit over the quarter of its tolerance that the criterion allows, track_ratio" \
		>> doc/runs/overload_steady.txt
	echo "# its largest deviation inside full scale over its tolerance, beyond_* the largest deviation past full scale, which is not judged." \
		>> doc/runs/overload_steady.txt
	for run in $(call overload_runs,$(STEADY_NAME),overload_steady) $(call overload_runs,$(OVERLOAD_NAME),overload); do \
		[ -e $$run/recovery.txt ] || continue; \
		echo "$$(basename $$(dirname $$run)) $$(basename $$run): $$($(PYTHON) -m usvar.measure.overload linearity $$run/recovery.txt \
			--fit-start 90.667e-6 --stop 120.6e-6 2>&1 | grep -E '^(v1_window_mvpp|v2_window_mvpp|v2_full_scale_mv|misfit_ratio|track_ratio|beyond_(fold|boost)2[pn]_mv|beyond_boost1[pn]_mv) =|^error' | tr '\n' ' ')" \
			>> doc/runs/overload_steady.txt; \
	done
	grep -h '^overload_steady ' $(DEV)/overload_steady.log $(DEV)/overload_steady_slow_hot.log >> doc/runs/overload_steady.txt
	test $$(ls $(addsuffix /post.log,$(call overload_runs,$(STEADY_NAME),overload_steady)) | wc -l) = 2

# overload at a looser trtol (TRTOL), to see whether the solver holds through the burst and
# its ring-down, at TRTOL_CORNERS one run at a time and, with TRTOL_SLOW_HOT=yes, slow_hot
# beside them, and it passes when all four ran as the bench does. A trial that stops at one
# corner is rejected there. The accepted time points
# of each run are counted, since they do not move with the load of the machine as CPU does.
TRTOL ?= 35
TRTOL_CORNERS ?= slow_cold
TRTOL_SLOW_HOT ?= no
TRTOL_NAME = $(OVERLOAD_PREFIX)overload_trtol
POST_overload_trtol = python3 benches/overload.py
$(DEV)/overload_trtol.sp: benches/overload.sp FORCE | $(DEV)
	sed 's/^\.option method=gear reltol=1e-3 trtol=[0-9]* /.option method=gear reltol=1e-3 trtol=$(TRTOL) /' $< > $@
	grep -q '^\.option method=gear reltol=1e-3 trtol=$(TRTOL) ' $@

overload-trtol: $(DEV)/$(OVERLOAD_PREFIX)overload_trtol.toml $(DEV)/overload_trtol.sp
	$(call committed,benches/overload.sp benches/overload.py usvar/measure/overload.py Makefile)
	rm -rf build/signoff/$(TRTOL_NAME).sim.overload_trtol build/signoff/$(TRTOL_NAME).slow_hot
	echo "# Recorded by make overload-trtol TRTOL=$(TRTOL) OVERLOAD_VIEW=$(OVERLOAD_VIEW) ($(OVERLOAD_BUILT), no mismatch) at $(TRTOL_CORNERS)$(if $(filter yes,$(TRTOL_SLOW_HOT)), and slow_hot), commit $(COMMIT)" \
		> doc/runs/overload_trtol_$(TRTOL).txt
	status=0; signoff sim $< overload_trtol --corner $(TRTOL_CORNERS) --samples 0 -j 1 \
		> $(DEV)/overload_trtol.log 2>&1 & \
	if [ $(TRTOL_SLOW_HOT) = yes ]; then \
		signoff sim $< overload_trtol $(SLOW_HOT) --samples 0 $(call overload_slow_hot,$(TRTOL_NAME)) \
			> $(DEV)/overload_trtol_slow_hot.log 2>&1 || status=1; \
	else : > $(DEV)/overload_trtol_slow_hot.log; fi; \
	wait $$! || status=1; \
	grep -h '^overload_trtol \|^row ' $(DEV)/overload_trtol.log $(DEV)/overload_trtol_slow_hot.log >> doc/runs/overload_trtol_$(TRTOL).txt; \
	$(call overload_rows,$(TRTOL_NAME),overload_trtol,doc/runs/overload_trtol_$(TRTOL).txt); \
	for run in $(call overload_runs,$(TRTOL_NAME),overload_trtol); do \
		[ -e $$run/recovery.txt ] && echo "$$(basename $$run): $$(grep -c . $$run/recovery.txt) time points" \
			>> doc/runs/overload_trtol_$(TRTOL).txt; \
	done
	$(call overload_status,$(TRTOL_NAME),overload_trtol,doc/runs/overload_trtol_$(TRTOL).txt)

FORCE:

# The carrier at 1400 mVpp on the extracted core as the thd-level sweep first ran it, with no
# limit on the time step. Where the run stops, the nets of both OTAs are written where it
# stopped. A run that reaches the end of its record is written down as such.
STALL_NETS = outp outn lpp lpn xdut.x1p xdut.x1n xdut.x2p xdut.x2n \
	xdut.xota1_foldp xdut.xota1_foldn xdut.boost1p xdut.boost1n xdut.xota1_tail \
	xdut.xota2_foldp xdut.xota2_foldn xdut.boost2p xdut.boost2n xdut.xota2_tail \
	xdut.cmc1 xdut.cmc2 vdd vdd_ip ph1 ph2
STALL_RUN = build/signoff/extracted_carrier_stall.sim.carrier_stall/spec/carrier_stall/typical
POST_carrier_stall = true
$(DEV)/carrier_stall.sp: benches/carrier.sp | $(DEV)
	sed -e 's/^\.param level=0\.54$$/.param level=1.4/' -e '/^+ v(/d' \
		-e 's/^\.save .*/.save $(foreach net,$(STALL_NETS),v($(net)))/' \
		-e 's/^run$$/run\nwrdata stall.txt $(foreach net,$(STALL_NETS),v($(net)))\nquit/' $< > $@
	grep -q '^\.param level=1\.4$$' $@
	test $$(grep -c '^\.save ' $@) = 1
	! grep -q '^+' $@
	grep -q '^wrdata stall.txt ' $@
	grep -q '^\.tran 0\.1u 64u 0 10n$$' $@

carrier-stall: $(DEV)/extracted_carrier_stall.toml $(DEV)/carrier_stall.sp
	rm -rf build/signoff/extracted_carrier_stall.sim.carrier_stall
	-signoff sim $< carrier_stall --corner typical --samples 0 > $(DEV)/carrier_stall.log 2>&1
	echo "# Recorded by make carrier-stall at commit $$(git rev-parse --short HEAD) ($(EXTRACTED_VIEW), typical, no mismatch)" \
		> doc/runs/overload_carrier_1400.txt
	echo "# The carrier bench at 1400 mVpp with no limit on the time step, nets where the run stopped" \
		>> doc/runs/overload_carrier_1400.txt
	if grep -q 'doAnalyses:' $(STALL_RUN)/run.log; then \
		grep -h -o 'doAnalyses:.*' $(STALL_RUN)/run.log | head -1 | sed 's/^/# /' >> doc/runs/overload_carrier_1400.txt; \
		$(PYTHON) -m usvar.measure.stall $(STALL_RUN)/stall.txt --names $(STALL_NETS) >> doc/runs/overload_carrier_1400.txt; \
	else \
		test -s $(STALL_RUN)/stall.txt; \
		echo "# The run reached the end of its record with no stop." >> doc/runs/overload_carrier_1400.txt; \
	fi

# Every bench at slow_hot (ss, 1.08 V, 85 C, wcs), the slow_cold corner with its supply and
# temperature moved, on the extracted core, with the samples that the f0 and supply_spur rows take
SLOW_HOT = --corner slow_cold --at vdd=1.08 --at temp=85
SLOW_HOT_RUNS = build/signoff/slow_hot
SLOW_HOT_BENCHES = ringdown psr carrier ota startup overload model

slow-hot: | $(DEV)
	echo "# Recorded by make slow-hot at commit $$(git rev-parse --short HEAD) ($(EXTRACTED_VIEW)," > doc/runs/slow_hot.txt
	echo "# ss, 1.08 V, 85 C with the wcs models; ringdown with 3 mismatch samples, psr with 5, the others none)" >> doc/runs/slow_hot.txt
	status=0; for bench in $(SLOW_HOT_BENCHES); do \
		samples=0; case $$bench in ringdown) samples=3 ;; psr) samples=5 ;; esac; \
		signoff sim $(CONFIG) $$bench $(SLOW_HOT) --samples $$samples -j $(JOBS) --out $(SLOW_HOT_RUNS)/$$bench \
			> $(DEV)/slow_hot_$$bench.log 2>&1 || { status=1; echo "# $$bench: signoff sim failed" >> doc/runs/slow_hot.txt; }; \
		grep -v '^Not a sign-off' $(DEV)/slow_hot_$$bench.log >> doc/runs/slow_hot.txt; \
	done; \
	signoff sim signoff/usvar_core.toml core $(SLOW_HOT) -j $(JOBS) --out $(SLOW_HOT_RUNS)/core > $(DEV)/slow_hot_core.log 2>&1 || status=1; \
	grep -v '^Not a sign-off' $(DEV)/slow_hot_core.log >> doc/runs/slow_hot.txt; \
	exit $$status

# Booster cut-off and settling at full scale, on the extracted core. The carrier bench lets
# its time step grow to 100 ns in the quiet end of each phase, which the integration formula
# damps at its own rate, so a tail as slow as the budget's 40 ns is not followed there. The
# settling is therefore recorded on a copy with the step held to 5 ns at every corner, and that
# copy is held at typical against one at reltol=1e-4. The bench as it stands gives the booster
# figures at its own step, and a copy without the nodes saved for this gives their cost.
# The runs go in two lanes of one ngspice run each.
BOOSTERS_RUNS = build/signoff/boosters
BOOSTERS_SLOW_HOT = --corner slow_hot
BOOSTERS_FIGURES = booster_least_mv booster_below_ns booster_phases phases fold_above_vcn_mv \
	settling_v1 settling_v1_bound settling_v1_motion settling_v1_tau_ns settling_v1_drifts \
	settling_v2 settling_v2_bound settling_v2_motion settling_v2_tau_ns settling_v2_drifts \
	settling_v1_hold settling_v1_hold_bound settling_v1_hold_motion settling_v1_hold_tau_ns settling_v1_hold_drifts \
	settling_v2_hold settling_v2_hold_bound settling_v2_hold_motion settling_v2_hold_tau_ns settling_v2_hold_drifts \
	thd_db output_mvpp cpu_s

POST_carrier_step = python3 benches/carrier.py
$(DEV)/carrier_step.sp: benches/carrier.sp | $(DEV)
	sed 's/^\.tran 0\.1u 64u\( 0 [0-9]*n\)\{0,1\}$$/.tran 0.1u 64u 0 5n/' $< > $@
	grep -q '^\.tran 0\.1u 64u 0 5n$$' $@

POST_carrier_reference = python3 benches/carrier.py
$(DEV)/carrier_reference.sp: $(DEV)/carrier_step.sp
	sed 's/^\.option method=gear reltol=1e-3 trtol=50 rshunt=1e12$$/.option method=gear reltol=1e-4 rshunt=1e12/' $< > $@
	grep -q '^\.option method=gear reltol=1e-4 rshunt=1e12$$' $@

POST_carrier_unsaved = true
$(DEV)/carrier_unsaved.sp: benches/carrier.sp | $(DEV)
	sed -e 's/ v(ph1) v(ph2)$$//' -e '/^+ v(xdut\./d' -e '/^wrdata settling\.txt /d' $< > $@
	! grep -q 'xdut\.boost\|xdut\.xota\|xdut\.vcn\|settling\|v(ph1)' $@
	grep -q '^\.save v(xdut\.x1p) ' $@

# one line of figures for every run folder under a --out folder, then the run's notes on
# V1 and V2 or its errors, into the record given or the boosters record
define booster_rows
	for folder in $(1)/spec/*/*/; do \
		log=$$folder/post.log; \
		if [ -s $$folder/cpu.txt ] && ! grep -q '^error' $$log 2>/dev/null; then \
			cpu=$$(awk '{ seconds += $$2 } END { printf "%.1f", seconds }' $$folder/cpu.txt); \
			echo "$(2) $$(basename $$folder): $$(for name in $(BOOSTERS_FIGURES); do sed -n "s/^\($$name\) = /\1=/p" $$log; done | tr '\n' ' ')ngspice_cpu_s=$$cpu"; \
			grep -h '^note: v[12] ' $$log | sed 's/^/    /'; \
		else \
			echo "$(2) $$(basename $$folder): failed: $$(grep -h -m 1 -i -E 'error|timestep too small' $$log $$folder/run.log 2>/dev/null || echo 'no post log')"; \
			status=1; \
		fi; \
	done >> $(or $(3),doc/runs/boosters.txt)
endef

boosters: $(DEV)/extracted_carrier_step.toml $(DEV)/carrier_step.sp $(DEV)/extracted_carrier_reference.toml \
		$(DEV)/carrier_reference.sp $(DEV)/extracted_carrier_unsaved.toml $(DEV)/carrier_unsaved.sp
	rm -rf $(BOOSTERS_RUNS)_*
	( signoff sim $(DEV)/extracted_carrier_step.toml carrier_step --corner typical,slow_cold,fast_hot --samples 0 -j 3 \
		--out $(BOOSTERS_RUNS)_step; \
	  signoff sim $(CONFIG) carrier $(BOOSTERS_SLOW_HOT) --samples 0 -j 1 --out $(BOOSTERS_RUNS)_bench_hot; \
	  signoff sim $(DEV)/extracted_carrier_unsaved.toml carrier_unsaved --corner typical --samples 0 -j 1 \
		--out $(BOOSTERS_RUNS)_unsaved ) > $(DEV)/boosters_lane1.log 2>&1 & \
	( signoff sim $(DEV)/extracted_carrier_step.toml carrier_step $(BOOSTERS_SLOW_HOT) --samples 0 -j 1 \
		--out $(BOOSTERS_RUNS)_step_hot; \
	  signoff sim $(DEV)/extracted_carrier_reference.toml carrier_reference --corner typical --samples 0 -j 1 \
		--out $(BOOSTERS_RUNS)_reference; \
	  signoff sim $(CONFIG) carrier --corner typical,slow_cold,fast_hot --samples 0 -j 3 --out $(BOOSTERS_RUNS)_bench \
	) > $(DEV)/boosters_lane2.log 2>&1; wait
	echo "# Recorded by make boosters ($(EXTRACTED_VIEW), typical, slow_cold, fast_hot and" \
		"slow_hot, no mismatch, decks and posts of commit $$(git rev-parse --short HEAD))" \
		> doc/runs/boosters.txt
	echo "# step_5ns: the carrier deck with its time step held to 5 ns; reference: the same at reltol=1e-4;" \
		"bench: the carrier bench as it stands; unsaved: the bench without the nodes saved for this record" >> doc/runs/boosters.txt
	echo "# settling_v1 and settling_v2 are the exponential left at the end of the update as a fraction of the" \
		"phase's step (budget 1e-4), bound adds three standard errors, motion is the largest departure from" \
		"the end value over the last 100 ns, all over the phases whose step is at least half the largest" >> doc/runs/boosters.txt
	echo "$(BOOSTERS_HOLD_WORDS)" >> doc/runs/boosters.txt
	echo "# cpu_s is the post's figure and ngspice_cpu_s the same user and system time read from cpu.txt" >> doc/runs/boosters.txt
	status=0; \
	$(call booster_rows,$(BOOSTERS_RUNS)_step,step_5ns); \
	$(call booster_rows,$(BOOSTERS_RUNS)_step_hot,step_5ns); \
	$(call booster_rows,$(BOOSTERS_RUNS)_reference,reference); \
	$(call booster_rows,$(BOOSTERS_RUNS)_bench,bench); \
	$(call booster_rows,$(BOOSTERS_RUNS)_bench_hot,bench); \
	$(call booster_rows,$(BOOSTERS_RUNS)_unsaved,unsaved); \
	test $$(grep -c '^[a-z_0-9]* [a-z_0-9.]*: ' doc/runs/boosters.txt) = 10 || status=1; \
	cat doc/runs/boosters.txt; exit $$status

BOOSTERS_HOLD_WORDS = \# settling_v1_hold and settling_v2_hold are the same at the end of each output's hold phase \
	(V1 in phase 1, V2 in phase 2), over every hold phase and as a fraction of the output's largest update step

# The hold-phase settling and the booster figures on the copy with the step held to 5 ns, at
# one corner, slow_cold unless given, where both outputs settle the slowest
BOOSTERS_HOLD_CORNER ?= slow_cold
boosters-hold: $(DEV)/extracted_carrier_step.toml $(DEV)/carrier_step.sp
	$(call committed,benches/carrier.sp benches/carrier.py usvar/measure/settling.py Makefile)
	rm -rf $(BOOSTERS_RUNS)_hold
	-signoff sim $< carrier_step --corner $(BOOSTERS_HOLD_CORNER) --samples 0 -j 1 --out $(BOOSTERS_RUNS)_hold \
		> $(DEV)/boosters_hold.log 2>&1
	echo "# Recorded by make boosters-hold at commit $(COMMIT) ($(EXTRACTED_VIEW), $(BOOSTERS_HOLD_CORNER), no mismatch)," \
		"the carrier deck with its time step held to 5 ns" > doc/runs/boosters_hold.txt
	echo "# settling_v1 and settling_v2 are the exponential left at the end of the update as a fraction of the" \
		"phase's step (budget 1e-4), over the phases whose step is at least half the largest" >> doc/runs/boosters_hold.txt
	echo "$(BOOSTERS_HOLD_WORDS)" >> doc/runs/boosters_hold.txt
	status=0; \
	$(call booster_rows,$(BOOSTERS_RUNS)_hold,step_5ns,doc/runs/boosters_hold.txt); \
	test $$(grep -c '^step_5ns [a-z_0-9.]*: booster' doc/runs/boosters_hold.txt) = 1 || status=1; \
	cat doc/runs/boosters_hold.txt; exit $$status

# V1's distortion at 85 C taken apart, on the extracted core as the sign-off configuration
# runs it. The solver's part: the carrier deck at its own time step and with the step held
# to 10, 5 and 2.5 ns at reltol=1e-3, then at reltol=1e-4 with the default trtol at the
# bench's own step and at 5 ns, each at ss with wcs at 1.08 and 1.32 V and at tt at 1.08 V.
# The circuit's part, at 1.08 V with the step held to 2.5 ns: the biquad clocked at 500 kHz
# with the carrier at 18.3 kHz, which doubles the time every phase has to settle and leaves
# the filter as it is, and the carrier at half its level. Every run's V1 harmonics are also
# split into the parts that each integrator's own distortion puts there.
# Every run is one ngspice job, so JOBS=3 keeps three on the machine. A run's exit status is
# kept beside its folder, and a run is made again only when its deck, configuration, post or
# the extracted core changes, so the target can be run unchanged once the OTA is resized and
# extracted again.
THD_RUNS = build/signoff/thd_decomposition
THD_SOLVER = bench step_10ns step_5ns step_2p5ns reltol_bench reltol_5ns
THD_CIRCUIT = half_rate half_level
THD_PAIRS = $(foreach variant,$(THD_SOLVER),$(addprefix $(variant)/,ss_1v08 ss_1v32 tt_1v08)) \
	$(foreach variant,$(THD_CIRCUIT),$(addprefix $(variant)/,ss_1v08 tt_1v08))
THD_AT_ss_1v08 = --corner slow_cold --at vdd=1.08 --at temp=85
THD_AT_ss_1v32 = --corner slow_cold --at vdd=1.32 --at temp=85
THD_AT_tt_1v08 = --corner typical --at vdd=1.08 --at temp=85
THD_STEP_10ns = 10n
THD_STEP_5ns = 5n
THD_STEP_2p5ns = 2.5n
THD_CORE = build/extracted/merged/usvar_ota.spice build/extracted/merged/usvar_cmfb.spice
THD_POST = benches/carrier.py usvar/measure/tones.py usvar/measure/settling.py usvar/measure/drive.py usvar/measure/stimulus.py usvar/measure/records.py
THD_OTA_SOURCES = circuits/usvar_ota.spice circuits/usvar_cmfb.spice layout/usvar_core.py
THD_FIGURES = thd_db thd_fitted_db output_mvpp fit_residual_uv thd_v2_db thd_v2_fitted_db \
	booster_least_mv booster_phases settling_v1_motion settling_v2_motion cpu_s
THD_HARMONICS = --freq 36600 --start 28e-6 --stop 63.99e-6 --period 1e-6 --offset 0.49e-6 --min-periods 1.3
THD_HARMONICS_half_rate = --freq 18300 --start 56e-6 --stop 127.98e-6 --period 2e-6 --offset 0.98e-6 --min-periods 1.3
THD_SOURCES = --ratios circuits/usvar_ratios.toml --freq 36600 --start 28e-6 --stop 63.99e-6 --period 1e-6 \
	--v1-offset 0.49e-6 --v2-offset 0.99e-6 --min-periods 1.3
THD_SOURCES_half_rate = --ratios circuits/usvar_ratios.toml --freq 18300 --start 56e-6 --stop 127.98e-6 --period 2e-6 \
	--v1-offset 0.98e-6 --v2-offset 1.98e-6 --min-periods 1.3
$(foreach variant,$(THD_SOLVER),$(eval POST_thd_$(variant) = python3 benches/carrier.py))
POST_thd_half_rate = python3 $(DEV)/thd_half_rate.py
POST_thd_half_level = python3 $(DEV)/thd_half_level.py

.PRECIOUS: $(DEV)/thd_%.sp $(DEV)/extracted_thd_%.toml
$(DEV)/thd_bench.sp: benches/carrier.sp | $(DEV)
	cp $< $@
	grep -q '^\.tran 0\.1u 64u 0 10n$$' $@
	grep -q '^\.option method=gear reltol=1e-3 trtol=50 rshunt=1e12$$' $@

$(DEV)/thd_step_%.sp: $(DEV)/thd_bench.sp
	test -n "$(THD_STEP_$*)"
	sed 's/^\.tran 0\.1u 64u 0 10n$$/.tran 0.1u 64u 0 $(THD_STEP_$*)/' $< > $@
	grep -q '^\.tran 0\.1u 64u 0 $(THD_STEP_$*)$$' $@

$(DEV)/thd_reltol_bench.sp: $(DEV)/thd_bench.sp
$(DEV)/thd_reltol_5ns.sp: $(DEV)/thd_step_5ns.sp
$(DEV)/thd_reltol_bench.sp $(DEV)/thd_reltol_5ns.sp:
	sed 's/^\.option method=gear reltol=1e-3 trtol=50 rshunt=1e12$$/.option method=gear reltol=1e-4 rshunt=1e12/' $< > $@
	grep -q '^\.option method=gear reltol=1e-4 rshunt=1e12$$' $@

# Half rate: both clocks keep their edges and their 25 ns of non-overlap, and each phase
# lasts 500 ns longer; the next stage's phases follow the drivers
$(DEV)/thd_fixture_half_rate.spice: benches/fixture.spice | $(DEV)
	sed -e '/^vph[12] /s/ 471n 1u)$$/ 971n 2u)/' -e '/^vph2 /s/ 525n / 1025n /' $< > $@
	test $$(grep -c ' 971n 2u)$$' $@) = 2
	test $$(grep -c ' 1u)$$\| 471n ' $@) = 0
	grep -q '^vph2 ph2_source 0 dc 0 pulse(0 {vdd} 1025n 2n 2n 971n 2u)$$' $@

# the supply and references checked over the second period of 18.3 kHz
$(DEV)/thd_half_rate.sp: $(DEV)/thd_step_2p5ns.sp $(DEV)/thd_fixture_half_rate.spice
	sed -e 's|^\.include $$ROOT/benches/fixture\.spice$$|.include $$ROOT/$(DEV)/thd_fixture_half_rate.spice|' \
		-e '/^v\(sine\|trim\)_[pn] /s/ 36\.6k / 18.3k /' -e '/^vtrim_[pn] /s/{1\/36\.6k}/{1\/18.3k}/' \
		-e 's/^\.tran 0\.1u 64u 0 2\.5n$$/.tran 0.2u 128u 0 2.5n/' \
		-e '/^meas tran /s/from=27\.322u to=54\.645u$$/from=54.645u to=109.29u/' $< > $@
	test $$(grep -c '^v\(sine\|trim\)_[pn] .* 18\.3k ' $@) = 4
	test $$(grep -c '36\.6k\|27\.322u' $@) = 0
	grep -q '^\.tran 0\.2u 128u 0 2\.5n$$' $@
	test $$(grep -c '^meas tran .* from=54\.645u to=109\.29u$$' $@) = 3
	grep -q 'thd_fixture_half_rate' $@

# The settling measure reads phases of 1 us only, so the half-rate post leaves it out.
$(DEV)/thd_half_rate.py: benches/carrier.py | $(DEV)
	sed -e 's/"36600"/"18300"/g' -e 's/"1e-6"/"2e-6"/g' -e 's/"0\.49e-6"/"0.98e-6"/g' -e 's/"0\.99e-6"/"1.98e-6"/g' \
		-e 's/"28e-6"/"56e-6"/g' -e 's/default="63\.99e-6"/default="127.98e-6"/' \
		-e '/^# booster cut-off in every phase/,/^    sys\.exit(2)$$/d' $< > $@
	test $$(grep -c '"18300"' $@) = 2
	test $$(grep -c '"2e-6"' $@) = 2
	test $$(grep -c '36600\|"1e-6"\|0\.49e-6\|0\.99e-6\|"28e-6"\|63\.99e-6\|settling\.main' $@) = 0

$(DEV)/thd_half_level.sp: $(DEV)/thd_step_2p5ns.sp
	sed 's/^\.param level=0\.54$$/.param level=0.27/' $< > $@
	grep -q '^\.param level=0\.27$$' $@
$(DEV)/thd_half_level.py: benches/carrier.py | $(DEV)
	sed 's/"540"/"270"/g' $< > $@
	test $$(grep -c '"270"' $@) = 2
	! grep -q '540' $@

define thd_run
$(THD_RUNS)/$(1).status: $(DEV)/extracted_thd_$(word 1,$(subst /, ,$(1))).toml $(DEV)/thd_$(word 1,$(subst /, ,$(1))).sp \
		$(filter $(DEV)/%,$(POST_thd_$(word 1,$(subst /, ,$(1))))) $(THD_CORE) $(THD_POST)
	mkdir -p $(dir $(THD_RUNS)/$(1))
	rm -rf $(THD_RUNS)/$(1) $$@
	status=0; signoff sim $(DEV)/extracted_thd_$(word 1,$(subst /, ,$(1))).toml thd_$(word 1,$(subst /, ,$(1))) \
		$(THD_AT_$(word 2,$(subst /, ,$(1)))) --samples 0 -j 1 --out $(THD_RUNS)/$(1) > $(THD_RUNS)/$(1).log 2>&1 \
		|| status=$$$$?; echo $$$$status > $$@
endef
$(foreach pair,$(THD_PAIRS),$(eval $(call thd_run,$(pair))))

# the costliest runs first, so that the lanes finish together
thd-decomposition-runs: $(foreach variant,half_rate reltol_5ns reltol_bench half_level step_2p5ns step_5ns step_10ns bench,\
	$(patsubst %,$(THD_RUNS)/%.status,$(filter $(variant)/%,$(THD_PAIRS))))

# For every run, one line of the post's figures and the accepted time points, one of V1's
# harmonics and one of V1's harmonics split by integrator, or the run's error. A failed run
# loses its status file, so that the next call makes it again. (Named apart from thd-level's
# thd_rows, which this define once overrode, so that thd-level wrote no rows.)
define thd_decomposition_rows
	for pair in $(THD_PAIRS); do \
		variant=$${pair%/*}; \
		case $$variant in \
		half_rate) window="$(THD_HARMONICS_half_rate)"; sources="$(THD_SOURCES_half_rate)" ;; \
		*) window="$(THD_HARMONICS)"; sources="$(THD_SOURCES)" ;; \
		esac; \
		folder=$$(ls -d $(THD_RUNS)/$$pair/spec/thd_$$variant/*/ 2>/dev/null | head -1); \
		log=$${folder}post.log; \
		if [ "$$(cat $(THD_RUNS)/$$pair.status)" = 0 ] && [ -s "$$log" ] && ! grep -q '^error' $$log; then \
			echo "$$variant $${pair#*/}: $$(for name in $(THD_FIGURES); do sed -n "s/^\($$name\) = /\1=/p" $$log; done | tr '\n' ' ')time_points=$$(grep -c . $${folder}v1.txt)"; \
			if harmonics=$$($(PYTHON) -m usvar.measure.harmonics $${folder}v1.txt $$window 2>&1); then \
				echo "    v1 $$(echo "$$harmonics" | sed 's/ = /=/' | tr '\n' ' ')"; \
			else echo "    v1 failed: $$harmonics"; status=1; fi; \
			if split=$$($(PYTHON) -m usvar.measure.harmonic_sources $$folder $$sources 2>&1); then \
				echo "    by integrator $$(echo "$$split" | sed 's/ = /=/' | tr '\n' ' ')"; \
			else echo "    by integrator failed: $$split"; status=1; fi; \
		else \
			echo "$$variant $${pair#*/}: failed: $$(grep -h -m 1 -i -E 'error|timestep too small' $$log $${folder}run.log $(THD_RUNS)/$$pair.log 2>/dev/null | head -1)"; \
			rm -f $(THD_RUNS)/$$pair.status; status=1; \
		fi; \
	done >> doc/runs/thd_decomposition.txt
endef

thd-decomposition:
	$(call committed,benches/carrier.sp benches/fixture.spice $(THD_POST) usvar/measure/harmonics.py usvar/measure/harmonic_sources.py \
		circuits/usvar_ratios.toml $(THD_OTA_SOURCES) Makefile)
	for netlist in $(THD_CORE); do for source in $(THD_OTA_SOURCES); do \
		[ $$netlist -nt $$source ] || { echo "$$netlist is older than $$source, run make extracted" >&2; exit 1; }; \
	done; done
	$(MAKE) -j $(JOBS) thd-decomposition-runs
	echo "# Recorded by make thd-decomposition at commit $(COMMIT) ($(EXTRACTED_VIEW), no mismatch)," \
		"OTA and CMFB of commit $$(git log -1 --format=%h -- $(THD_OTA_SOURCES)), merged netlists sha256" \
		"$$(cat $(THD_CORE) | sha256sum | cut -c 1-12)" > doc/runs/thd_decomposition.txt
	echo "# ss_1v08: slow_cold (ss, wcs) at 1.08 V and 85 C; ss_1v32: the same at 1.32 V; tt_1v08: typical at 1.08 V and 85 C" \
		>> doc/runs/thd_decomposition.txt
	echo "# bench: the carrier deck as it stands (reltol=1e-3 trtol=50, largest step 10 ns); step_N: the same with the" \
		"time step held to N; reltol_bench and reltol_5ns: reltol=1e-4 with the default trtol, at the bench's step and at 5 ns" \
		>> doc/runs/thd_decomposition.txt
	echo "# half_rate: step held to 2.5 ns, clock at 500 kHz with 25 ns of non-overlap, carrier at 18.3 kHz, V1 fitted" \
		"from 56 us at 0.98 us of each 2 us period; half_level: step held to 2.5 ns, carrier at 270 mVpp" \
		>> doc/runs/thd_decomposition.txt
	echo "# first line: the carrier post's figures and the accepted time points of the run; second line: V1 as the post" \
		"samples it for the THD, each harmonic's peak amplitude and standard error in uV and its level in dBc, by" \
		"python3 -m usvar.measure.harmonics; third line: V1's and V2's harmonics and the parts of V1's harmonic that each" \
		"integrator's own distortion puts there, which add as phasors, with the predistorted ratios of the ratio file," \
		"by python3 -m usvar.measure.harmonic_sources" >> doc/runs/thd_decomposition.txt
	status=0; $(call thd_decomposition_rows); cat doc/runs/thd_decomposition.txt; exit $$status

# Stray insensitivity on the layout: 50 fF added to every summing-node-side net and every
# bottom plate of both extracted networks, the ring-down at typical against the same
# extraction without them
STRAY = 50f
STRAY_NETS_1 = X1P X1N OUTP OUTN b_top_p b_top_n d_top_p d_top_n a_top_p a_top_n \
	b_bottom_p b_bottom_n d_bottom_p d_bottom_n a_bottom_p a_bottom_n
STRAY_NETS_2 = X2P X2N LPP LPN c_top_p c_top_n c_bottom_p c_bottom_n
$(DEV)/strays/usvar_network%.spice: build/extracted/merged/usvar_network%.spice | $(DEV)
	mkdir -p $(@D)
	awk -v nets="$(STRAY_NETS_$*)" -v value=$(STRAY) \
		'/^\.ends/ { n = split(nets, list, " "); for (i = 1; i <= n; i++) print "cstray_" list[i], list[i], "VSS", value } { print }' $< > $@
	test $$(grep -c '^cstray_' $@) = $(words $(STRAY_NETS_$*))

$(DEV)/strays.toml: $(CONFIG) | $(DEV)
	sed -e 's|^extracted = "build/extracted/merged/\(usvar_network[12]\)\.spice"|extracted = "$(DEV)/strays/\1.spice"|' $< \
		| sed -e '/^\[\[fault\]\]/,/^$$/d' > $@
	test $$(grep -c '^extracted = "$(DEV)/strays/' $@) = 2

strays: $(DEV)/strays.toml $(DEV)/strays/usvar_network1.spice $(DEV)/strays/usvar_network2.spice
	rm -rf build/signoff/strays.sim.ringdown build/signoff/usvar.sim.ringdown
	signoff sim $(CONFIG) ringdown --corner typical --samples 0 > $(DEV)/strays_without.log 2>&1
	signoff sim $< ringdown --corner typical --samples 0 > $(DEV)/strays_with.log 2>&1
	echo "# Recorded by make strays at commit $(COMMIT) (ring-down at typical, no mismatch, every drawn cell extracted," \
		"$(STRAY) added to each of $(words $(STRAY_NETS_1) $(STRAY_NETS_2)) nets of the extracted networks)" > doc/runs/strays.txt
	echo "# nets: $(STRAY_NETS_1) $(STRAY_NETS_2)" >> doc/runs/strays.txt
	$(PYTHON) -m usvar.reports.strays build/signoff/usvar.sim.ringdown/spec/ringdown/typical/post.log \
		build/signoff/strays.sim.ringdown/spec/ringdown/typical/post.log >> doc/runs/strays.txt
	cat doc/runs/strays.txt

# Cost of the extracted networks: the ring-down at typical on the extraction as merged and on
# the same netlists with their dummy capacitor units put back, with ngspice's own counts
POST_ringdown_cost = python3 benches/ringdown.py
$(DEV)/ringdown_cost.sp: benches/ringdown.sp | $(DEV)
	sed 's|^shell sh $$ROOT/benches/cpu.sh$$|rusage all\n&|' $< > $@
	grep -q '^rusage all$$' $@

$(DEV)/dummies/usvar_network%.spice: build/extracted/merged/usvar_network%.spice | $(DEV)
	mkdir -p $(@D)
	awk 'NR == FNR { if ($$4 == "cap_cmim" && $$2 == $$3) dummies = dummies $$0 "\n"; next } /^\.ends/ { printf "%s", dummies } { print }' \
		build/extracted/usvar_network$*.spice $< > $@
	test $$(awk '$$4 == "cap_cmim" && $$2 == $$3' $@ | wc -l) = $$(awk '$$4 == "cap_cmim" && $$2 == $$3' build/extracted/usvar_network$*.spice | wc -l)

$(DEV)/dummies_ringdown_cost.toml: $(DEV)/extracted_ringdown_cost.toml
	sed -e 's|^extracted = "build/extracted/merged/\(usvar_network[12]\)\.spice"|extracted = "$(DEV)/dummies/\1.spice"|' $< > $@
	test $$(grep -c '^extracted = "$(DEV)/dummies/' $@) = 2

$(DEV)/schematic_ringdown_cost.toml: $(DEV)/extracted_ringdown_cost.toml
	awk -v RS= -v ORS='\n\n' '!/name = "usvar_network[12]"/' $< > $@
	! grep -q '^name = "usvar_network' $@

extracted-cost: $(DEV)/schematic_ringdown_cost.toml $(DEV)/extracted_ringdown_cost.toml $(DEV)/dummies_ringdown_cost.toml $(DEV)/ringdown_cost.sp \
		$(DEV)/dummies/usvar_network1.spice $(DEV)/dummies/usvar_network2.spice
	echo "# Recorded by make extracted-cost at commit $(COMMIT) (ring-down at typical, no mismatch, every drawn cell extracted)" \
		> doc/runs/extracted_cost.txt
	for view in schematic extracted dummies; do \
		rm -rf build/signoff/$${view}_ringdown_cost.sim.ringdown_cost; \
		signoff sim $(DEV)/$${view}_ringdown_cost.toml ringdown_cost --corner typical --samples 0 > $(DEV)/$${view}_cost.log 2>&1 || exit 1; \
		folder=build/signoff/$${view}_ringdown_cost.sim.ringdown_cost/spec/ringdown_cost/typical; \
		echo "$$view: $$(grep -E '^(f0_khz|q|cpu_s) =' $$folder/post.log | tr '\n' ' ')" >> doc/runs/extracted_cost.txt; \
		grep -E '^(Circuit Equations|Transient timepoints|Accepted timepoints|Rejected timepoints|Transient iterations)' $$folder/run.log \
			| sed 's/^/    /' >> doc/runs/extracted_cost.txt; \
	done
	cat doc/runs/extracted_cost.txt

# Record lengths: the ring-down, the model's ring-down and the overload as they stand against
# the long records they replaced (70 us and 147 us), at the three corners of the overload rows.
# The short figures must agree with the long ones within 0.01% in f0 and 0.3% in Q, and the
# overload's recovery must be the same.
LENGTH_CORNERS = typical,slow_cold,fast_hot
length_runs = build/signoff/length.$(1)

# a record's comparison written again: its former comparison cut off and the target and
# commit that write it named, given the record
rows_mark = sed -i '/^\# compared by make $@/,$$d' $(1); echo "\# compared by make $@ at commit $(COMMIT)" >> $(1)

# one line a corner of the figures and CPU of both runs and their differences, failing when they
# disagree; given long run, long bench, short run, short bench, record and the short run's log
# (post.log of a deck, command.log of a command bench)
define length_rows
	status=0; for corner in $(subst $(comma), ,$(LENGTH_CORNERS)); do \
		long=$(call length_runs,$(1))/spec/$(2)/$$corner/post.log; short=$(call length_runs,$(3))/spec/$(4)/$$corner/$(or $(6),post.log); \
		awk -v corner=$$corner 'FNR == 1 { run++ } \
			/^(f0_khz|q|recovery_us|summing_start_mv|ringdown_cpu_s|cpu_s) = / { value[run, $$1] = $$3; seen[run, $$1] = 1 } \
			END { \
				if (!seen[1, "f0_khz"] || !seen[1, "q"] || !seen[2, "f0_khz"] || !seen[2, "q"]) { print corner ": a run gave no f0_khz or q"; exit 1 } \
				f0 = 100 * (value[2, "f0_khz"] / value[1, "f0_khz"] - 1); q = 100 * (value[2, "q"] / value[1, "q"] - 1); \
				line = sprintf("%s: long f0_khz %.5f q %.5f cpu_s %s, short f0_khz %.5f q %.5f cpu_s %s summing_start_mv %s, f0 %+.4f%% Q %+.3f%%", \
					corner, value[1, "f0_khz"], value[1, "q"], value[1, "cpu_s"], value[2, "f0_khz"], value[2, "q"], value[2, "cpu_s"], \
					value[2, "summing_start_mv"], f0, q); \
				if (seen[2, "ringdown_cpu_s"]) line = line sprintf(" (its ring-down %s)", value[2, "ringdown_cpu_s"]); \
				bad = (f0 > 0.01 || f0 < -0.01 || q > 0.3 || q < -0.3); \
				if (seen[1, "recovery_us"] || seen[2, "recovery_us"]) { \
					line = line sprintf(", recovery_us %s and %s", value[1, "recovery_us"], value[2, "recovery_us"]); \
					recovery = value[2, "recovery_us"] - value[1, "recovery_us"]; bad = bad || recovery > 1e-3 || recovery < -1e-3; \
				} \
				print line (bad ? ": disagree" : ": agree"); exit bad }' $$long $$short || status=1; \
	done >> $(5); exit $$status
endef

POST_ringdown_70us = python3 benches/ringdown.py --stop 69.6e-6
$(DEV)/ringdown_70us.sp: benches/ringdown.sp | $(DEV)
	sed -e 's/^\.tran 0\.1u 44u 0 25n$$/.tran 0.1u 70u 0 25n/' $< > $@
	grep -q '^\.tran 0\.1u 70u 0 25n$$' $@

ringdown-length: $(DEV)/extracted_ringdown_70us.toml $(DEV)/ringdown_70us.sp
	$(call committed,benches/ringdown.sp benches/ringdown.py usvar/measure/ringdown.py usvar/measure/summing.py Makefile)
	echo "# Recorded by make ringdown-length at commit $(COMMIT) ($(EXTRACTED_VIEW), no mismatch)" > doc/runs/ringdown_length.txt
	echo "# ringdown as it stands (fit 14 to 43.6 us) against the same deck run to 70 us (fit 14 to 69.6 us)" >> doc/runs/ringdown_length.txt
	-signoff sim $< ringdown_70us --corner $(LENGTH_CORNERS) --samples 0 -j $(JOBS) --out $(call length_runs,ringdown_70us) \
		> $(DEV)/ringdown_70us.log 2>&1
	-signoff sim $(CONFIG) ringdown --corner $(LENGTH_CORNERS) --samples 0 -j $(JOBS) --out $(call length_runs,ringdown) \
		> $(DEV)/ringdown_length.log 2>&1
	$(call length_rows,ringdown_70us,ringdown_70us,ringdown,ringdown,doc/runs/ringdown_length.txt)

# The model's ring-down is the ring-down deck, held to the 70 us runs of make ringdown-length.
model-length:
	$(call committed,benches/model.py benches/ringdown.sp usvar/design/blocks.py usvar/measure/ringdown.py usvar/measure/summing.py Makefile)
	test -e $(call length_runs,ringdown_70us)/spec/ringdown_70us/typical/post.log || { echo "run make ringdown-length first" >&2; exit 1; }
	echo "# Recorded by make model-length at commit $(COMMIT) ($(EXTRACTED_VIEW), no mismatch)" > doc/runs/model_length.txt
	echo "# the model bench's transistor ring-down (fit 14 to 43.6 us) against the ring-down deck run to 70 us by make ringdown-length" \
		>> doc/runs/model_length.txt
	-signoff sim $(CONFIG) model --corner $(LENGTH_CORNERS) --samples 0 -j $(JOBS) --out $(call length_runs,model) \
		> $(DEV)/model_length.log 2>&1
	grep -h '^model \|^row ' $(DEV)/model_length.log >> doc/runs/model_length.txt || true
	$(MAKE) model-length-rows

model-length-rows:
	$(call rows_mark,doc/runs/model_length.txt)
	$(call length_rows,ringdown_70us,ringdown_70us,model,model,doc/runs/model_length.txt,command.log)

# The ring-down deck at its 25 ns step cap against a copy at the former 10 ns, at four
# corners without mismatch: f0 within 0.01% and Q within 0.3%. The model's ring-down is the
# same deck. The psr deck at 25 ns stopped in one of five typical samples while it set its
# outputs alone (make step-length at commit e9549c2 ran both), and make psr-start holds the
# psr deck as it stands to its former one.
STEP_CORNERS = typical slow_cold fast_hot slow_hot
step_runs = build/signoff/step.$(1)
POST_ringdown_10ns = python3 benches/ringdown.py
$(DEV)/ringdown_10ns.sp: benches/ringdown.sp | $(DEV)
	sed 's/^\.tran 0\.1u 44u 0 25n$$/.tran 0.1u 44u 0 10n/' $< > $@
	grep -q '^\.tran 0\.1u 44u 0 10n$$' $@

# The psr deck as it stands (summing nodes set at VCMI, step cap 25 ns) against the former
# deck (outputs alone set, 10 ns) at the four corners with their five mismatch samples each,
# as the supply_spur row runs them: the spur within 0.01 mVpp, a tenth of the row's 0.1 mVpp.
PSR_START_CORNERS = typical,slow_cold,fast_hot,slow_hot
PSR_START_FOLDERS = $(foreach corner,$(subst $(comma), ,$(PSR_START_CORNERS)),$(foreach sample,1 2 3 4 5,$(corner)_sample_$(sample)))
POST_psr_former = python3 benches/psr.py
$(DEV)/psr_former.sp: benches/psr.sp | $(DEV)
	sed -e '/^\.ic v(xdut\.x1p)=0\.3 v(xdut\.x1n)=0\.3 v(xdut\.x2p)=0\.3 v(xdut\.x2n)=0\.3$$/d' \
		-e 's/^\.tran 0\.1u 90u 0 25n$$/.tran 0.1u 90u 0 10n/' $< > $@
	grep -q '^\.tran 0\.1u 90u 0 10n$$' $@
	! grep -q '^\.ic v(xdut\.x1p)' $@

psr-start: $(DEV)/extracted_psr_former.toml $(DEV)/psr_former.sp
	$(call committed,benches/psr.sp benches/psr.py Makefile)
	echo "# Recorded by make psr-start at commit $(COMMIT) ($(EXTRACTED_VIEW), five mismatch samples a corner)" > doc/runs/psr_start.txt
	echo "# former: outputs alone set by .ic, step cap 10 ns; present: summing nodes at VCMI too, step cap 25 ns" >> doc/runs/psr_start.txt
	-signoff sim $(DEV)/extracted_psr_former.toml psr_former --corner $(PSR_START_CORNERS) --samples 5 -j 4 \
		--out $(call step_runs,psr_former) > $(DEV)/psr_start_former.log 2>&1 & \
	signoff sim $(CONFIG) psr --corner $(PSR_START_CORNERS) --samples 5 -j 4 \
		--out $(call step_runs,psr) > $(DEV)/psr_start_present.log 2>&1 & \
	wait
	$(MAKE) psr-start-rows

psr-start-rows:
	$(call rows_mark,doc/runs/psr_start.txt)
	$(call compare_rows,$(call step_runs,psr_former)/spec/psr_former,$(call step_runs,psr)/spec/psr,$(PSR_START_FOLDERS),spur_mvpp, mVpp,0.01,doc/runs/psr_start.txt,former,present); \
	status=$$?; grep -h '^row supply_spur' $(DEV)/psr_start_former.log | sed 's/^/former: /' >> doc/runs/psr_start.txt; \
	grep -h '^row supply_spur' $(DEV)/psr_start_present.log | sed 's/^/present: /' >> doc/runs/psr_start.txt; \
	cat doc/runs/psr_start.txt; exit $$status

# one line a run folder: both figures, their CPU and the difference against its bound; given
# the two runs, the folder names, the figure, its unit and the bound (a fraction where the
# unit is %, else in the figure's own unit), the record, the two runs' labels and the log
# that holds the figures (post.log of a deck, command.log of a command bench)
define compare_rows
	(status=0; for folder in $(3); do \
		awk -v folder=$$folder -v figure=$(4) -v unit='$(5)' -v bound=$(6) -v first='$(8)' -v second='$(9)' 'FNR == 1 { run++ } \
			$$2 == "=" { value[run, $$1] = $$3; seen[run, $$1] = 1 } \
			END { \
				if (!seen[1, figure] || !seen[2, figure]) { print folder ": a run gave no " figure; exit 1 } \
				if (unit == "%") difference = 100 * (value[2, figure] / value[1, figure] - 1); \
				else difference = value[2, figure] - value[1, figure]; \
				bad = difference > bound || difference < -bound; \
				printf "%s: %s %s %s cpu_s %s, %s %s cpu_s %s, difference %+.4g%s against %s%s: %s\n", \
					folder, figure, first, value[1, figure], value[1, "cpu_s"], second, value[2, figure], value[2, "cpu_s"], \
					difference, unit, bound, unit, bad ? "disagree" : "agree"; exit bad }' \
			$(1)/$$folder/$(or $(10),post.log) $(2)/$$folder/$(or $(10),post.log) || status=1; \
	done >> $(7); exit $$status)
endef

step-length: $(DEV)/extracted_ringdown_10ns.toml $(DEV)/ringdown_10ns.sp
	$(call committed,benches/ringdown.sp benches/ringdown.py Makefile)
	echo "# Recorded by make step-length at commit $(COMMIT) ($(EXTRACTED_VIEW))" > doc/runs/step_length.txt
	echo "# ringdown as it stands (step cap 25 ns) against the same deck at 10 ns" >> doc/runs/step_length.txt
	signoff sim $(DEV)/extracted_ringdown_10ns.toml ringdown_10ns --corner $(subst $(space),$(comma),$(STEP_CORNERS)) --samples 0 -j 4 \
		--out $(call step_runs,ringdown_10ns) > $(DEV)/step_ringdown_10ns.log 2>&1 & \
	signoff sim $(CONFIG) ringdown --corner $(subst $(space),$(comma),$(STEP_CORNERS)) --samples 0 -j 4 \
		--out $(call step_runs,ringdown) > $(DEV)/step_ringdown.log 2>&1 & \
	wait
	$(MAKE) step-length-rows

step-length-rows:
	$(call rows_mark,doc/runs/step_length.txt)
	status=0; \
	$(call compare_rows,$(call step_runs,ringdown_10ns)/spec/ringdown_10ns,$(call step_runs,ringdown)/spec/ringdown,$(STEP_CORNERS),f0_khz,%,0.01,doc/runs/step_length.txt,10 ns,25 ns) || status=1; \
	$(call compare_rows,$(call step_runs,ringdown_10ns)/spec/ringdown_10ns,$(call step_runs,ringdown)/spec/ringdown,$(STEP_CORNERS),q,%,0.3,doc/runs/step_length.txt,10 ns,25 ns) || status=1; \
	cat doc/runs/step_length.txt; exit $$status

# The extraction with every live capacitor unit a device of its own against the same
# extraction with the units on each pair of plates merged, as make extracted gives it: the
# ring-down at four corners without mismatch (f0 within 0.01%, Q within 0.3%), the noise
# at typical and 85 C (within 0.5%) and the slowest branch RC of the switch bench at
# slow_cold (within 1%).
UNIT_RUNS = build/signoff/units
$(DEV)/units.toml: $(CONFIG) | $(DEV)
	sed -e 's|^extracted = "build/extracted/merged/\(usvar_[a-z0-9]*\)\.spice"|extracted = "$(DEV)/units/\1.spice"|' \
		-e '/^\[\[fault\]\]/,/^$$/d' $< > $@
	test $$(grep -c '^extracted = "$(DEV)/units/' $@) = 5
$(DEV)/units_network.toml: signoff/usvar_network.toml | $(DEV)
	sed -e 's|^extracted = "build/extracted/merged/{cell}\.spice"|extracted = "$(DEV)/units/{cell}.spice"|' \
		-e '/^\[\[fault\]\]/,$$d' $< > $@
	grep -q '^extracted = "$(DEV)/units/{cell}.spice"' $@

capacitor-merge: extracted $(DEV)/units.toml $(DEV)/units_network.toml
	$(call committed,usvar/layout/extraction.py benches/ringdown.sp benches/noise.py benches/ota.sp benches/switch.sp Makefile)
	$(PYTHON) -m usvar.layout.extraction $(EXTRACTED:%=build/extracted/%.spice) --out $(DEV)/units --units
	echo "# Recorded by make capacitor-merge at commit $(COMMIT) ($(EXTRACTED_VIEW), no mismatch)" > doc/runs/capacitor_merge.txt
	echo "# every live cap_cmim unit a device of its own (units) against the units on each pair of plates merged (merged)" \
		>> doc/runs/capacitor_merge.txt
	for config in $(DEV)/units.toml $(CONFIG); do \
		name=$$(basename $$config .toml); \
		signoff sim $$config ringdown --corner $(subst $(space),$(comma),$(STEP_CORNERS)) --samples 0 -j 4 \
			--out $(UNIT_RUNS)/$$name.ringdown > $(DEV)/capacitor_merge_$$name.ringdown.log 2>&1 & \
		signoff sim $$config noise --corner typical --at temp=85 --samples 0 -j 1 --out $(UNIT_RUNS)/$$name.noise \
			> $(DEV)/capacitor_merge_$$name.noise.log 2>&1 & \
	done; wait
	signoff sim $(DEV)/units_network.toml switch --corner slow_cold --samples 0 -j 1 --out $(UNIT_RUNS)/units.switch \
		> $(DEV)/capacitor_merge_units.switch.log 2>&1 & \
	signoff sim signoff/usvar_network.toml switch --corner slow_cold --samples 0 -j 1 --out $(UNIT_RUNS)/usvar.switch \
		> $(DEV)/capacitor_merge_usvar.switch.log 2>&1 & \
	wait
	$(MAKE) capacitor-merge-rows

capacitor-merge-rows:
	$(call rows_mark,doc/runs/capacitor_merge.txt)
	status=0; \
	$(call compare_rows,$(UNIT_RUNS)/units.ringdown/spec/ringdown,$(UNIT_RUNS)/usvar.ringdown/spec/ringdown,$(STEP_CORNERS),f0_khz,%,0.01,doc/runs/capacitor_merge.txt,units,merged) || status=1; \
	$(call compare_rows,$(UNIT_RUNS)/units.ringdown/spec/ringdown,$(UNIT_RUNS)/usvar.ringdown/spec/ringdown,$(STEP_CORNERS),q,%,0.3,doc/runs/capacitor_merge.txt,units,merged) || status=1; \
	$(call compare_rows,$(UNIT_RUNS)/units.noise/spec/noise,$(UNIT_RUNS)/usvar.noise/spec/noise,typical_temp_85.0,noise_uvrms,%,0.5,doc/runs/capacitor_merge.txt,units,merged,command.log) || status=1; \
	$(call compare_rows,$(UNIT_RUNS)/units.switch/spec/switch,$(UNIT_RUNS)/usvar.switch/spec/switch,slow_cold,rc_max_ns,%,1,doc/runs/capacitor_merge.txt,units,merged,run.log) || status=1; \
	cat doc/runs/capacitor_merge.txt; exit $$status

POST_overload_147us = python3 benches/overload.py --stop 146.6e-6
$(DEV)/overload_147us.sp: benches/overload.sp | $(DEV)
	sed -e 's/^\.tran 0\.1u 121u 0 10n$$/.tran 0.1u 147u 0 10n/' $< > $@
	grep -q '^\.tran 0\.1u 147u 0 10n$$' $@

overload-length: $(DEV)/extracted_overload_147us.toml $(DEV)/overload_147us.sp
	$(call committed,benches/overload.sp benches/overload.py usvar/measure/overload.py usvar/measure/ringdown.py usvar/measure/summing.py Makefile)
	echo "# Recorded by make overload-length at commit $(COMMIT) ($(EXTRACTED_VIEW), no mismatch)" > doc/runs/overload_length.txt
	echo "# overload as it stands (121 us, fit 90.667 to 120.6 us) against the same deck run to 147 us (fit to 146.6 us)" \
		>> doc/runs/overload_length.txt
	-signoff sim $< overload_147us --corner $(LENGTH_CORNERS) --samples 0 -j $(JOBS) --out $(call length_runs,overload_147us) \
		> $(DEV)/overload_147us.log 2>&1
	-signoff sim $(CONFIG) overload --corner $(LENGTH_CORNERS) --samples 0 -j $(JOBS) --out $(call length_runs,overload) \
		> $(DEV)/overload_length.log 2>&1
	grep -h '^overload \|^row ' $(DEV)/overload_length.log >> doc/runs/overload_length.txt || true
	$(call length_rows,overload_147us,overload_147us,overload,overload,doc/runs/overload_length.txt)

# The benches as they stand against those of commit d3eefb1, whose next stage took six
# bench pulses of its own, 0 to 7 ns off the clocks' edges and of the full supply from time
# zero, whose carrier ran at trtol=20 and whose start-up held its step to 5 ns. Every bench
# of the sign-off configuration but the driver's, with each row's own corners and samples as
# CI runs them, and the core's bench: each figure against a bound on its difference and the
# CPU of both sets of runs. The clocked benches and the held-phase ones are run apart, each
# set recording its commit. The planted faults on these benches are the sign-off run's
# (signoff run --only faults runs the whole clean specification first). The start-up's
# figures are held within one clock period: the summing nodes' common mode nears its 20 mV
# band by about 17% a phase, so two runs may cross it a period apart (a first bound of half
# a period was missed at fast_hot by one period, 21.99 against 20.99 us).
CLOCKED_FORMER = d3eefb1
COST_RUNS = build/signoff/cost
COST_CLOCKED = ringdown carrier psr startup overload
COST_HELD = ota noise model
$(DEV)/former.toml: $(CONFIG) | $(DEV)
	rm -rf $(DEV)/former $(DEV)/former_decks
	mkdir -p $(DEV)/former $(DEV)/former_decks
	git archive $(CLOCKED_FORMER) benches usvar circuits | tar -x -C $(DEV)/former
	for deck in $(DEV)/former/benches/*.sp; do \
		sed 's|\$$ROOT/benches/|$$ROOT/$(DEV)/former/benches/|g' $$deck > $(DEV)/former_decks/$$(basename $$deck); \
	done
	grep -q '^vload_p1e ' $(DEV)/former/benches/fixture.spice
	grep -q '^\.include $$ROOT/$(DEV)/former/benches/fixture\.spice$$' $(DEV)/former_decks/psr.sp
	sed -e 's|^deck = "benches/\(.*\)"$$|deck = "$(DEV)/former_decks/\1"|' \
		-e 's|^command = "python3 benches/\(.*\)"$$|command = "env PYTHONPATH=$(DEV)/former python3 $(DEV)/former/benches/\1"|' \
		-e '/^\[\[fault\]\]/,/^$$/d' $< > $@
	test $$(grep -c '^deck = "$(DEV)/former_decks/' $@) = 6
	test $$(grep -c '^command = "env PYTHONPATH=$(DEV)/former ' $@) = 2
	! grep -q '^\[\[fault\]\]' $@
$(DEV)/former_core.toml: signoff/usvar_core.toml $(DEV)/former.toml
	sed -e 's|^deck = "benches/core\.sp"$$|deck = "$(DEV)/former_decks/core.sp"|' -e '/^\[\[fault\]\]/,$$d' $< > $@
	grep -q '^deck = "$(DEV)/former_decks/core.sp"$$' $@

clocked-cost: clocked-cost-former clocked-cost-clocked clocked-cost-held
	$(MAKE) clocked-cost-rows

clocked-cost-former: $(DEV)/former.toml $(DEV)/former_core.toml
	signoff sim $(DEV)/former.toml $(COST_CLOCKED) $(COST_HELD) -j 4 --out $(COST_RUNS)/former > $(DEV)/cost_former.log 2>&1 & \
	signoff sim $(DEV)/former_core.toml core -j 2 --out $(COST_RUNS)/former_core > $(DEV)/cost_former_core.log 2>&1 & \
	wait
clocked-cost-clocked:
	$(call committed,benches Makefile)
	signoff sim $(CONFIG) $(COST_CLOCKED) -j 4 --out $(COST_RUNS)/present > $(DEV)/cost_present.log 2>&1
	echo $(COMMIT) > $(COST_RUNS)/present.commit
clocked-cost-held:
	$(call committed,benches Makefile)
	signoff sim $(CONFIG) $(COST_HELD) -j 4 --out $(COST_RUNS)/present_held > $(DEV)/cost_present_held.log 2>&1 & \
	signoff sim signoff/usvar_core.toml core -j 2 --out $(COST_RUNS)/present_core > $(DEV)/cost_present_core.log 2>&1 & \
	wait
	echo $(COMMIT) > $(COST_RUNS)/present_held.commit

# one figure of one bench in every folder of its present runs, given bench, figure, unit,
# bound, the former and present run folders and the log that holds the figures
cost_compare = $(call compare_rows,$(COST_RUNS)/$(5)/spec/$(1),$(COST_RUNS)/$(6)/spec/$(1),$$(ls $(COST_RUNS)/$(6)/spec/$(1)),$(2),$(3),$(4),doc/runs/clocked_cost.txt,former,present,$(7)) || status=1
clocked-cost-rows:
	test -s $(COST_RUNS)/present.commit
	test -s $(COST_RUNS)/present_held.commit
	echo "# Recorded by make clocked-cost ($(EXTRACTED_VIEW), each row's corners and samples): the clocked benches" \
		"at commit $$(cat $(COST_RUNS)/present.commit), the held-phase ones and the core's at commit" \
		"$$(cat $(COST_RUNS)/present_held.commit)" > doc/runs/clocked_cost.txt
	echo "# former: the benches of commit $(CLOCKED_FORMER) (the next stage on bench pulses of its own, carrier at trtol=20," \
		"start-up step held to 5 ns); present: the benches as they stand" >> doc/runs/clocked_cost.txt
	echo "# compared by make clocked-cost-rows at commit $(COMMIT)" >> doc/runs/clocked_cost.txt
	status=0; \
	$(call cost_compare,ringdown,f0_khz,%,0.01,former,present); $(call cost_compare,ringdown,q,%,0.3,former,present); \
	$(call cost_compare,psr,spur_mvpp, mVpp,0.01,former,present); \
	$(call cost_compare,carrier,output_mvpp,%,0.3,former,present); $(call cost_compare,carrier,thd_db, dB,6,former,present); \
	$(call cost_compare,startup,settle_us, us,1,former,present); $(call cost_compare,startup,output_us, us,1,former,present); \
	$(call cost_compare,overload,recovery_us, us,0.5,former,present); $(call cost_compare,overload,f0_khz,%,0.01,former,present); \
	$(call cost_compare,overload,q,%,0.3,former,present); \
	for figure in gain_phase1_db gain_phase2_db gain_peak_db; do $(call cost_compare,ota,$$figure, dB,0.1,former,present_held); done; \
	for figure in pm_phase1_deg pm_phase2_deg cm_pm_deg booster_pm_deg; do $(call cost_compare,ota,$$figure, deg,0.5,former,present_held); done; \
	$(call cost_compare,noise,noise_uvrms,%,0.5,former,present_held,command.log); \
	$(call cost_compare,model,f0_khz,%,0.01,former,present_held,command.log); \
	$(call cost_compare,model,q,%,0.3,former,present_held,command.log); \
	$(call cost_compare,model,model_q,%,0.3,former,present_held,command.log); \
	$(call cost_compare,core,gain_db, dB,0.1,former_core,present_core); $(call cost_compare,core,pm_deg, deg,0.5,former_core,present_core); \
	echo "# CPU of the former runs, then of the present ones (python3 -m usvar.reports.cputime)" >> doc/runs/clocked_cost.txt; \
	$(PYTHON) -m usvar.reports.cputime $(COST_RUNS)/former $(COST_RUNS)/former_core >> doc/runs/clocked_cost.txt || status=1; \
	$(PYTHON) -m usvar.reports.cputime $(COST_RUNS)/present $(COST_RUNS)/present_held $(COST_RUNS)/present_core >> doc/runs/clocked_cost.txt || status=1; \
	cat doc/runs/clocked_cost.txt; exit $$status

# LEF abstract of the macro, then the macro placed beside a few of the kit's cells in the
# kit's stock OpenROAD flow. Magic keeps the boundary pins as ports, each on its labelled
# shape, and puts every other drawn metal under one obstruction a layer.
.PHONY: lef macro-placement
MACRO_GDS = build/layout/usvar_biquad.gds
MACRO_LEF = build/lef/usvar_biquad.lef
MACRO_PORTS = $(shell sed -n 's/^\.subckt usvar_biquad //p' circuits/usvar_biquad.spice)
MACRO_INPUTS = INP INN PH1 PH2 IBIAS VCMI VCMO
MACRO_OUTPUTS = OUTP OUTN LPP LPN
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

lef: layout
	test -s $(MACRO_GDS)
	test "$(sort $(MACRO_PORTS))" = "$(sort $(MACRO_INPUTS) $(MACRO_OUTPUTS) VDD VSS)"
	mkdir -p build/lef
	rm -f $(MACRO_LEF)
	GDS=$(MACRO_GDS) CELL=usvar_biquad LEF=$(MACRO_LEF) INPUTS="$(MACRO_INPUTS)" OUTPUTS="$(MACRO_OUTPUTS)" \
		POWER=VDD GROUND=VSS magic -dnull -noconsole -rcfile $(MAGIC_RC) flow/abstract/lef.tcl \
		> build/lef/usvar_biquad.log 2>&1 || { tail -20 build/lef/usvar_biquad.log; exit 1; }
	grep '^not a pin: ' build/lef/usvar_biquad.log || true
	for port in $(MACRO_PORTS); do grep -q "^  PIN $$port$$" $(MACRO_LEF) || { echo "$(MACRO_LEF) has no pin $$port" >&2; exit 1; }; done
	grep '^  SIZE ' $(MACRO_LEF)

# The GDS that a chip team takes: the macro with the kit's nofill over its outline, written
# after the extraction from the GDS that Magic and signoff read, which must carry none. The
# step must leave that GDS and the extracted netlists as they were, and the copy must pass the
# kit's main deck. Then the copy's densities under the kit's density deck.
.PHONY: delivery fill-trial macro-shields
DELIVERY = build/delivery
DELIVERY_GDS = $(DELIVERY)/usvar_biquad.gds
DELIVERY_DENSITY = $(DELIVERY)/density
delivery: extracted
	$(KLAYOUT_PYTHON) -m usvar.layout.delivery $(MACRO_GDS) $(DELIVERY_GDS) --drc $(DELIVERY)/drc \
		--netlist build/extracted/usvar_biquad.spice --netlist build/extracted/merged/usvar_biquad.spice
	mkdir -p $(DELIVERY_DENSITY)
	klayout -b -r $(DENSITY_DECK) -rd input=$(CURDIR)/$(DELIVERY_GDS) -rd topcell=usvar_biquad -rd threads=1 \
		-rd report=$(CURDIR)/$(DELIVERY_DENSITY)/usvar_biquad.lyrdb -rd log=$(CURDIR)/$(DELIVERY_DENSITY)/usvar_biquad.log \
		> $(DELIVERY_DENSITY)/usvar_biquad.out 2>&1
	$(PYTHON) -m usvar.layout.density usvar_biquad:1:$(DELIVERY_DENSITY)/usvar_biquad.out

# The delivery copy in a seal ring of the kit's, filled by the kit's filler, with no fill of
# any layer allowed inside the macro's outline
fill-trial:
	$(KLAYOUT_PYTHON) -m usvar.layout.fill_trial $(DELIVERY_GDS) $(DELIVERY)/fill_trial

# Every summing-node and top-plate shape under the VSS TopMetal2, and the two routes of each
# differential pair within 2% of each other in length on every layer
macro-shields: layout
	$(KLAYOUT_PYTHON) -m usvar.layout.shields $(MACRO_GDS)

PLACEMENT_RUN = build/macro_placement
PLACEMENT_BASE = ihp-sg13g2/usvar_macro_placement/base
macro-placement: lef
	$(call committed,flow Makefile)
	rm -rf $(PLACEMENT_RUN)
	mkdir -p $(PLACEMENT_RUN)
	/usr/bin/time -f '%U %S' -o $(PLACEMENT_RUN)/cpu.txt $(MAKE) -C $(FLOW_HOME) \
		DESIGN_CONFIG=$(CURDIR)/flow/macro_placement/config.mk WORK_HOME=$(CURDIR)/$(PLACEMENT_RUN) NUM_CORES=$(JOBS) \
		> $(PLACEMENT_RUN)/flow.log 2>&1 || { tail -30 $(PLACEMENT_RUN)/flow.log; exit 1; }
	echo "# Recorded by make macro-placement at commit $(COMMIT) (the kit's stock OpenROAD flow, $(FLOW_HOME) platform ihp-sg13g2, design flow/macro_placement)" \
		> doc/runs/macro_placement.txt
	echo "# macro $(MACRO_GDS), sha256 $$(sha256sum $(MACRO_GDS) | cut -c1-12), $$($(KLAYOUT_PYTHON) -c 'import sys, klayout.db as db; \
		layout = db.Layout(); layout.read(sys.argv[1]); print(layout.cell("usvar_biquad").child_instances())' $(MACRO_GDS)) cell instances in its top cell" \
		>> doc/runs/macro_placement.txt
	echo "# abstract $(MACRO_LEF): $$(grep -c '^  PIN ' $(MACRO_LEF)) pins,$$(sed -n 's/^  SIZE \(.*\) ;$$/ \1 um/p' $(MACRO_LEF))" >> doc/runs/macro_placement.txt
	status=0; openroad -python -exit flow/macro_placement/check.py $(PLACEMENT_RUN)/results/$(PLACEMENT_BASE)/6_final.odb \
		$(PLACEMENT_RUN)/reports/$(PLACEMENT_BASE)/5_route_drc.rpt > $(PLACEMENT_RUN)/check.log 2>&1 || status=1; \
	sed -n '/^\(cells\|macro\|pin\|VDD\|VSS\|obstruction\|routing\|FAIL\|Traceback\)/p' $(PLACEMENT_RUN)/check.log >> doc/runs/macro_placement.txt; \
	grep -h 'PSM-0040\|PSM-0069' $(PLACEMENT_RUN)/logs/$(PLACEMENT_BASE)/6_report.log >> doc/runs/macro_placement.txt || status=1; \
	echo "flow cpu_s = $$(awk '{ print $$1 + $$2 }' $(PLACEMENT_RUN)/cpu.txt)" >> doc/runs/macro_placement.txt; \
	cat doc/runs/macro_placement.txt; exit $$status
