# azuref make targets

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
CORES ?= $(shell nproc)
BENCHES := op trim temp line ripple psr startup startup_step disturb step loop handover noise

PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/azuref_core.gds build/layout/azuref_biasgen.gds

CROSSINGS := ss_cold_high,ff_hot_low,ff_cold,ss_low_rc,ff_high_rc
GRID := tt_grid,ss_grid,ff_grid

.PHONY: sim test pytest signoff release layout crossings startup-mismatch dip overdrive model model-sweep plots $(BENCHES)

# main job: output and supply currents at tt
sim: layout
	signoff sim signoff/azuref.toml op --corner tt

# measurement tests, layouts, then the whole sign-off on every configuration
test: pytest layout signoff

# drawn blocks, from their Magic scripts
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written"; exit 1; }

pytest:
	python3 -m pytest -q tests

# The drawn-block configurations run beside the whole reference, on two
# cores each and at a lower priority, because the whole reference's model
# runs leave cores idle near its end. Each log is printed once its run is over.
signoff:
	@mkdir -p build/ci
	@pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in azuref) cores=$(CORES); priority=0 ;; *) cores=2; priority=10 ;; esac; \
	  echo "signoff run $$config -j $$cores, started $$(date +%T)"; \
	  nice -n $$priority signoff run $$config -j $$cores $(SIGNOFF_FLAGS) > build/ci/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; set -- $$pids; for config in $(CONFIGS); do \
	  wait $$1 || status=1; shift; \
	  echo "signoff run $$config, done $$(date +%T)"; \
	  cat build/ci/$$(basename $$config .toml).log; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# the release bars on every configuration, where nothing may stay open
release: layout
	$(MAKE) signoff SIGNOFF_FLAGS=--release

# one bench at one corner, for example: make temp CORNER=ff_hot
$(BENCHES): layout
	signoff sim signoff/azuref.toml $@ --corner $(CORNER)

# design bench for the overdrive and its slope
overdrive:
	signoff sim signoff/azuref.toml overdrive --corner $(CORNER) --schematic

# op, loop and start-up once at the crossings of the ranges, then the
# start-up at each process corner over both ends of supply and temperature,
# outside CI
crossings: layout
	signoff sim crossings/azuref_crossings.toml op loop handover --corner $(CROSSINGS) --out build/crossings/steady
	signoff sim crossings/azuref_crossings.toml startup --corner $(CROSSINGS) --at ramp=1u,1m --out build/crossings/startup
	signoff sim crossings/azuref_crossings.toml startup --corner $(GRID) --at temp=0,70 --at vdd=1.62,1.98 --at ramp=1u,1m --out build/crossings/grid

# start-up with 10 mismatch samples at ss and ff, both ends of the
# temperature range and both supply ends, outside CI
startup-mismatch: layout
	signoff sim signoff/azuref.toml startup --corner ss_cold,ff_hot --samples 10 --at temp=0,70 --at vdd=1.62,1.98 --at ramp=1u --out build/startup_mismatch

# supply dips of every depth and width at the skewed corners, outside CI
dip: layout
	signoff sim signoff/azuref.toml dip --corner ss_cold,ff_hot --at depth=0.6,0.9,1.0,1.3 --at width=2u,20u,50u --samples 0 --out build/dip

# Verilog-A model fitted at one corner, for example: make model CORNER=ss_cold
model:
	signoff sim signoff/azuref.toml model --corner $(CORNER)

# model over the whole range at every corner, from fresh fits
model-sweep:
	signoff sim signoff/azuref.toml model --corner tt,ss_cold,ff_hot --out build/model
	python3 scripts/model_run.py sweep build/model/spec/model build/model/sweep

# datasheet plots from the last sign-off run, for example: make plots RUN="CI run of commit 1234abc"
plots:
	python3 doc/plots.py --run "$(RUN)"
