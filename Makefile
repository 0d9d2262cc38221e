# Usvar build, test and sign-off

PYTHON ?= python3
CORNER ?= typical
JOBS ?= 2
CONFIG := signoff/usvar.toml
DEV := build/dev

.PHONY: all test ratios sim signoff psr-floor ota-nodc ota-mismatch oppoint switch driver plots clean

all: test

test:
	$(PYTHON) -m pytest -q tests

# OTA gain at typical, then the predistorted ratios
ratios:
	signoff sim $(CONFIG) ota --corner typical --samples 0
	$(PYTHON) -m usvar.ratios --gain-from build/signoff/usvar.sim.ota/spec/ota/typical/figures.txt \
		--out circuits/usvar_ratios.toml

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff:
	signoff run $(CONFIG)

# Recorded runs. Each writes a deck variant and a configuration of its own under build/dev.
$(DEV):
	mkdir -p $@

$(DEV)/%.toml: $(CONFIG) | $(DEV)
	printf 'include = "signoff/usvar.limits.toml"\n%s\n\n[[bench]]\nname = "$*"\ndeck = "$(DEV)/$*.sp"\npost = "$(POST_$*)"\n' \
		"$$(sed -n '/^\[library\]/,/^schematic/p' $(CONFIG))" > $@

# psr with no ripple: the solver's floor at f0, with one mismatch sample pair
POST_psr_floor = python3 benches/psr.py
$(DEV)/psr_floor.sp: benches/psr.sp | $(DEV)
	sed 's/^\.param ripple=0.02$$/.param ripple=0/' $< > $@

psr-floor: $(DEV)/psr_floor.toml $(DEV)/psr_floor.sp
	echo "# Recorded by make psr-floor (schematic, typical)" > doc/runs/psr_floor.txt
	signoff sim $< psr_floor --corner typical --samples 2 | tee -a doc/runs/psr_floor.txt

# ota with its DC paths left open: the operating-point check must fire
POST_ota_nodc = python3 benches/ota.py
$(DEV)/ota_nodc.sp: benches/ota.sp | $(DEV)
	sed '/^alter vpaths dc = 1$$/d' $< > $@

ota-nodc: $(DEV)/ota_nodc.toml $(DEV)/ota_nodc.sp
	echo "# Recorded by make ota-nodc (schematic, typical)" > doc/runs/ota_nodc.txt
	signoff sim $< ota_nodc --corner typical --samples 0 | tee -a doc/runs/ota_nodc.txt
	grep -h '^phase' build/signoff/ota_nodc.sim.ota_nodc/spec/ota_nodc/typical/run.log >> doc/runs/ota_nodc.txt

clean:
	rm -rf build

# design benches of the switches and drivers, at any corner
POST_switch = true
POST_driver = true
$(DEV)/switch.sp: benches/switch.sp | $(DEV)
	cp $< $@
$(DEV)/driver.sp: benches/driver.sp | $(DEV)
	cp $< $@

switch driver: %: $(DEV)/%.toml $(DEV)/%.sp
	echo "# Recorded by make $* CORNER=$(CORNER) (schematic)" > doc/runs/$*_$(CORNER).txt
	signoff sim $< $* --corner $(CORNER) --samples 0 | tee -a doc/runs/$*_$(CORNER).txt

# datasheet plots from the last sign-off run
plots:
	$(PYTHON) -m usvar.plots --run build/signoff/usvar/spec --out doc

# OTA2 operating point and noise in its integrator, at the three corners
POST_oppoint = python3 benches/oppoint.py
$(DEV)/oppoint.sp: benches/oppoint.sp | $(DEV)
	cp $< $@

oppoint: $(DEV)/oppoint.toml $(DEV)/oppoint.sp
	signoff sim $< oppoint --corner typical,slow_cold,fast_hot --samples 0 -j $(JOBS) | tee $(DEV)/oppoint.log
	for corner in typical slow_cold fast_hot; do \
		echo "# Recorded by make oppoint (schematic, $$corner, no mismatch)" > doc/runs/oppoint_$$corner.txt; \
		grep "^oppoint $$corner:" $(DEV)/oppoint.log >> doc/runs/oppoint_$$corner.txt; \
		echo >> doc/runs/oppoint_$$corner.txt; \
		cat build/signoff/oppoint.sim.oppoint/spec/oppoint/$$corner/table.md >> doc/runs/oppoint_$$corner.txt; \
	done

# ota with five mismatch samples at each corner, for the supply rejection of each OTA
ota-mismatch:
	for corner in typical slow_cold fast_hot; do \
		echo "# Recorded by make ota-mismatch (schematic, $$corner, 5 mismatch samples)" > doc/runs/ota_mismatch_$$corner.txt; \
		signoff sim $(CONFIG) ota --corner $$corner --samples 5 -j $(JOBS) | tee -a doc/runs/ota_mismatch_$$corner.txt; \
		for run in build/signoff/usvar.sim.ota/spec/ota/$$corner*; do \
			echo "$$(basename $$run): $$(grep -h '^psr_ota\|^error' $$run/post.log | tr '\n' ' ')" >> doc/runs/ota_mismatch_$$corner.txt; \
		done; \
	done
