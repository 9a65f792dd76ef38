# Rufion build and sign-off

CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
BENCH ?= ac
CORNER ?= tt
PYTHON ?= python3

.PHONY: all signoff test sim vdta crossings clean

all: signoff

# regenerate the VDTA netlists from their generator
vdta:
	$(PYTHON) spice/gen_vdta.py

# run every configuration and print its table
signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  signoff run $$config; code=$$?; \
	  if [ -f build/signoff/$$name/spec/table.md ]; then cat build/signoff/$$name/spec/table.md; fi; \
	  if [ $$code -ne 0 ]; then status=$$code; fi; \
	done; \
	exit $$status

test:
	$(PYTHON) -m pytest -v tests
	$(MAKE) signoff

sim:
	signoff sim signoff/rufion.toml $(BENCH) --corner $(CORNER)

# run the block and filter benches at the crossings, outside CI
crossings:
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build tests/cases/*.txt
