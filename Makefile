# Rufion build and sign-off

CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
BENCH ?= ac
CORNER ?= tt
PYTHON ?= python3

.PHONY: all signoff test sim vdta model layout pictures crossings model-codes model-thd model-loop records clean

all: model layout signoff

# regenerate the VDTA netlists from their generator
vdta:
	$(PYTHON) spice/gen_vdta.py

# compile the Verilog-A unit for ngspice
model: build/model/rufion_unit.osdi

build/model/rufion_unit.osdi: model/rufion_unit.va
	@mkdir -p build/model
	openvaf $< -o $@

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

# run every configuration and print its table. The drawn cells' configurations run beside the
# filter's, which keeps every core busy, and their output is printed after it in order.
MAIN_CONFIG := signoff/rufion.toml
CELL_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff:
	@status=0; mkdir -p build/logs; \
	for config in $(CELL_CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/logs/$$name.log build/logs/$$name.rc; \
	  ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc ) & \
	done; \
	for config in $(MAIN_CONFIG) $(CELL_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  if [ "$$config" = "$(MAIN_CONFIG)" ]; then \
	    signoff run $$config; code=$$?; \
	    wait; \
	  else \
	    cat build/logs/$$name.log; code=$$(cat build/logs/$$name.rc 2>/dev/null || echo 1); \
	  fi; \
	  if [ -f build/signoff/$$name/spec/table.md ]; then cat build/signoff/$$name/spec/table.md; fi; \
	  if [ $$code -ne 0 ]; then status=$$code; fi; \
	done; \
	exit $$status

test: model layout
	$(PYTHON) -m pytest -v tests
	$(MAKE) signoff

sim:
	signoff sim signoff/rufion.toml $(BENCH) --corner $(CORNER)

# run the block and filter benches at the crossings, outside CI
crossings:
	$(PYTHON) scripts/crossings.py

# model records at every corner, two corners at a time, outside CI
RECORD_CORNERS := tt ss_cold ss_hot ff_hot ss_hot_rc_low

model-codes model-thd model-loop: model layout
	@mkdir -p build/records
	@echo $(RECORD_CORNERS) | tr ' ' '\n' | xargs -P 2 -I{} sh -c \
	  'signoff sim -j 1 --samples 0 records/rufion_model.toml $(subst -,_,$@) --corner {} \
	   --out build/records/$@_{} > build/records/$@_{}.log 2>&1 || { echo "$@ failed at {}, see build/records/$@_{}.log"; exit 255; }'

records: model-codes model-thd model-loop
	$(PYTHON) scripts/model.py report

# record the datasheet runs and draw doc/plots/
PLOT_CONFIG := records/rufion_plots.toml
RECORDS := build/records
RECORD := signoff sim -j 1 --samples 0 $(PLOT_CONFIG)
PLOT_CORNERS := tt ss_cold ss_hot ff_hot ss_hot_rc_low
PLOT_RECORDS := startup_trace_tt response_tt step_tt $(PLOT_CORNERS:%=psrr_%) $(PLOT_CORNERS:%=noise_%)

record_response_tt := response --corner tt --at trim_force=0,1,2,3,4,5,6,7
record_step_tt := step --corner tt
record_startup_trace_tt := startup_trace --corner tt --at ramp=1u,10u,100u
$(foreach corner,$(PLOT_CORNERS),$(eval record_psrr_$(corner) := psrr --corner $(corner)))
$(foreach corner,$(PLOT_CORNERS),$(eval record_noise_$(corner) := noise --corner $(corner)))

.PHONY: plots plot-records $(PLOT_RECORDS:%=record-%)

plots: pictures
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j 2 plot-records || exit 1; \
	$(PYTHON) scripts/plots.py --records $(RECORDS) --output doc/plots --pictures $(LAYOUT_CELLS); \
	status=$$?; \
	echo "plots: done in $$(( $$(date +%s) - start )) s"; \
	exit $$status

plot-records: $(PLOT_RECORDS:%=record-%)

# signoff sim exits 1 when a row is missed, so only a higher code stops here and plots.py reads
# each log for failed runs
$(PLOT_RECORDS:%=record-%): record-%:
	@mkdir -p $(RECORDS)
	@echo "plots: recording $*"
	@echo "$(RECORD) $(record_$*) --out $(RECORDS)/$*" > $(RECORDS)/$*.log
	@$(RECORD) $(record_$*) --out $(RECORDS)/$* >> $(RECORDS)/$*.log 2>&1; \
	code=$$?; \
	if [ $$code -gt 1 ]; then tail -20 $(RECORDS)/$*.log; echo "plots: $* stopped with exit $$code"; exit 1; fi; \
	echo "plots: recorded $*, signoff exit $$code"

clean:
	rm -rf build tests/cases/*.txt

# error budget of fc and Q, outside CI: corner and code runs two at a time, then the mismatch samples on two cores
# signoff sim exits 1 when a row is missed, which the forced codes 0 and 7 always do, so only a
# higher code stops here and error_budget.py reads every figure it needs
.PHONY: error-budget error-budget-runs
BUDGET := build/budget
BUDGET_CORNERS := tt ss_cold ss_hot ff_hot ss_hot_rc_low
BUDGET_CROSSINGS := tt_rc_high tt_rc_low ss_rc_low ff_rc_high
BUDGET_SIM := signoff sim -j 1 --samples 0
BUDGET_INPUTS := spice benches layout model signoff crossings records scripts/measure.py scripts/model.py

error-budget-runs: model layout
	@mkdir -p $(BUDGET)
	@{ git rev-parse --short HEAD; git status --porcelain -- $(BUDGET_INPUTS); } > $(BUDGET)/commit.txt
	@{ for corner in $(BUDGET_CORNERS); do \
	    echo "ac_$$corner signoff/rufion.toml ac --corner $$corner"; \
	    echo "schematic_$$corner signoff/rufion.toml ac --corner $$corner --schematic"; \
	    echo "trim_point_$$corner signoff/rufion.toml ac --corner $$corner --schematic --at temp=27 --at vdd=1.8"; \
	    echo "phase_$$corner records/rufion_model.toml model_phase --corner $$corner"; \
	    echo "codes_$$corner signoff/rufion.toml ac --corner $$corner --schematic --at temp=27 --at vdd=1.8 --at trim_force=0,1,2,3,4,5,6,7"; \
	  done; \
	  echo "phase_fast_cold records/rufion_model.toml model_phase --corner ff_hot --at temp=-40"; \
	  echo "phase_slow_cold records/rufion_model.toml model_phase --corner ss_hot_rc_low --at temp=-40"; \
	  for crossing in $(BUDGET_CROSSINGS); do \
	    echo "crossing_$$crossing crossings/rufion_crossings.toml ac --corner $$crossing"; \
	  done; } | xargs -P 2 -L 1 sh -c \
	  'name=$$0; command="$(BUDGET_SIM) $$* --out $(BUDGET)/$$name"; echo "== $$command"; \
	   { echo "$$command"; $$command; } > $(BUDGET)/$$name.log 2>&1; code=$$?; \
	   if [ $$code -gt 1 ]; then echo "$$name stopped with exit $$code, see $(BUDGET)/$$name.log"; exit 255; fi'
	@command="signoff sim -j 2 signoff/rufion.toml ac --corner tt --out $(BUDGET)/mismatch_tt"; echo "== $$command"; \
	  { echo "$$command"; $$command; } > $(BUDGET)/mismatch_tt.log 2>&1; code=$$?; \
	  if [ $$code -gt 1 ]; then echo "mismatch_tt stopped with exit $$code, see $(BUDGET)/mismatch_tt.log"; exit 1; fi

error-budget: error-budget-runs
	$(PYTHON) scripts/error_budget.py --runs $(BUDGET)

# largest out-of-band tones at tt and ss_cold, outside CI, two corners at once
BLOCKER_CORNERS := tt ss_cold
BLOCKER_RUNS := build/blockers

.PHONY: blockers
blockers: layout
	@mkdir -p $(BLOCKER_RUNS)
	@commit=$$(git rev-parse --short HEAD); \
	  if [ -n "$$(git status --porcelain --untracked-files=no)" ]; then commit="$$commit with uncommitted changes"; fi; \
	  echo "$$commit" > $(BLOCKER_RUNS)/commit.txt
	@printf '%s\n' $(BLOCKER_CORNERS) | xargs -P 2 -I CORNER sh -c \
	  'echo "== blockers at CORNER, log in $(BLOCKER_RUNS)/CORNER.log"; \
	   signoff sim -j 1 --samples 0 records/rufion_blockers.toml blockers --corner CORNER \
	     --out $(BLOCKER_RUNS)/CORNER > $(BLOCKER_RUNS)/CORNER.log 2>&1; code=$$?; \
	   echo "== blockers at CORNER done, exit $$code"; exit $$code'; \
	status=$$?; \
	$(PYTHON) scripts/blockers.py record $(BLOCKER_CORNERS:%=$(BLOCKER_RUNS)/%.log) \
	  --output doc/records/blockers.md || status=1; \
	exit $$status
