# azuref make targets

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCHES := op trim temp line ripple psr startup loop

.PHONY: sim test pytest signoff overdrive $(BENCHES)

# main job: output and supply currents at tt
sim:
	signoff sim signoff/azuref.toml op --corner tt

# measurement tests, then the whole sign-off on every configuration
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# one bench at one corner, for example: make temp CORNER=ff_hot
$(BENCHES):
	signoff sim signoff/azuref.toml $@ --corner $(CORNER)

# design bench for the overdrive and its slope
overdrive:
	signoff sim signoff/azuref.toml overdrive --corner $(CORNER) --schematic
