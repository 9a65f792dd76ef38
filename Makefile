# Rufion build and sign-off

CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
BENCH ?= ac
CORNER ?= tt
PYTHON ?= python3

.PHONY: all signoff test sim vdta layout pictures crossings clean

all: layout signoff

# regenerate the VDTA netlists from their generator
vdta:
	$(PYTHON) spice/gen_vdta.py

# draw the VDTAs and the mirror bank in Magic and write build/gds/CELL.gds
LAYOUT_CELLS := rufion_vdta_bq rufion_vdta_k1 rufion_vdta_k2 rufion_mirrors
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@mkdir -p build/gds
	@for cell in $(LAYOUT_CELLS); do \
	  echo "== magic layout/$$cell.tcl"; \
	  rm -rf build/mag/$$cell && mkdir -p build/mag/$$cell && \
	  (cd build/mag/$$cell && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$$cell.tcl > magic.log 2>&1) || exit 1; \
	  test -s build/gds/$$cell.gds || { echo "no GDS for $$cell, see build/mag/$$cell/magic.log"; exit 1; }; \
	done

# draw the layout pictures in doc/ with KLayout's Python
pictures: layout
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_CELLS)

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

test: layout
	$(PYTHON) -m pytest -v tests
	$(MAKE) signoff

sim:
	signoff sim signoff/rufion.toml $(BENCH) --corner $(CORNER)

# run the block and filter benches at the crossings, outside CI
crossings:
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build tests/cases/*.txt

# largest out-of-band tones at tt and ss_cold, outside CI, two corners at once
BLOCKER_CORNERS := tt ss_cold
BLOCKER_RUNS := build/blockers

.PHONY: blockers
blockers: layout
	@mkdir -p $(BLOCKER_RUNS)
	@printf '%s\n' $(BLOCKER_CORNERS) | xargs -P 2 -I CORNER sh -c \
	  'echo "== blockers at CORNER, log in $(BLOCKER_RUNS)/CORNER.log"; \
	   signoff sim -j 1 --samples 0 records/rufion_blockers.toml blockers --corner CORNER \
	     --out $(BLOCKER_RUNS)/CORNER > $(BLOCKER_RUNS)/CORNER.log 2>&1; code=$$?; \
	   echo "== blockers at CORNER done, exit $$code"; exit $$code'; \
	status=$$?; \
	$(PYTHON) scripts/blockers.py record $(BLOCKER_CORNERS:%=$(BLOCKER_RUNS)/%.log) \
	  --output doc/records/blockers.md || status=1; \
	exit $$status
