# iseran-pa: build, integrator runs and tests

CONFIG  := signoff/iseran_pa.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF := signoff
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
export PDK_ROOT

# Cores for every simulation a target starts
JOBS ?= 2
export JOBS

# The parameters given on the command line or in the environment, which
# tools/integrator.py checks against what each target takes
PARAMETERS := CORNER FREQ VCC VDD TEMP SAMPLES SEED DRAWS
GIVEN = $(foreach name,$(PARAMETERS),$(if $(filter command line environment,$(origin $(name))),$(name)=$($(name))))
CHECK = python3 tools/integrator.py check $@ $(GIVEN)

RTL_IMAGE := build/rtl/sar_cal.vvp

.PHONY: all rtl layout layout-plots latchup sparams pae cal-mc rating logic flow datasheet model-check model-sweep model-mismatch model-sweep-record model-mismatch-record test clean

all: rtl

# LOGIC
rtl: $(RTL_IMAGE)

$(RTL_IMAGE): rtl/sar_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

logic:
	bash benches/logic/run.sh

# LOGIC FLOW
# Synthesis, placement and routing in build/flow, then timing at the slow and fast corners
flow:
	bash flow/run.sh

# DRAWN CORE
# The blocks share build/layout/gen, so they are drawn one after another, and
# the core's floorplan places them last. The benches simulate the DAC and the
# mirror from Magic's extraction with their parallel fingers merged, since
# finger by finger every RF transient ran four times slower. The fingers of
# the sense, copy and IREF mirrors (gates sgate, vgref and pgate) keep their
# own instances, so that their mismatch draws stay apart.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS  := pa_array bias_dac bias_mirror

layout:
	mkdir -p build/layout
	set -e; for block in $(BLOCKS); do \
	  rm -f build/layout/$$block.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$block.tcl < /dev/null > build/layout/$$block.log 2>&1; \
	  test -s build/layout/$$block.gds || { tail -20 build/layout/$$block.log; exit 1; }; \
	done
	rm -f build/layout/core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1
	test -s build/layout/core.gds || { tail -20 build/layout/core.log; exit 1; }
	$(SIGNOFF) extract signoff/bias_dac.toml bias_dac
	python3 tools/merge_fingers.py build/extracted/bias_dac.spice build/extracted/bias_dac.merged.spice
	$(SIGNOFF) extract signoff/bias_mirror.toml bias_mirror
	python3 tools/merge_fingers.py build/extracted/bias_mirror.spice build/extracted/bias_mirror.merged.spice sgate vgref pgate

# The integrator runs draw the core once, and again when a source changes
DRAWN := $(BLOCKS:%=build/layout/%.gds) build/extracted/bias_dac.merged.spice build/extracted/bias_mirror.merged.spice

$(DRAWN) &: $(filter-out layout/latchup.drc,$(wildcard layout/*)) circuit/pa_array.sp circuit/bias_dac.sp circuit/bias_mirror.sp tools/merge_fingers.py
	$(MAKE) layout

layout-plots: layout
	$(PYTHON_EXE) tools/plot_layout.py

# LATCH-UP SPACING
# The kit's rule LU.b as its rule table words it, on each drawn block and the
# core (layout/latchup.drc), which the sign-off command does not run. Every
# cell is checked, and any marker fails the target.
latchup:
	@$(CHECK)
	$(MAKE) --no-print-directory $(DRAWN)
	mkdir -p build/latchup
	status=0; for cell in $(BLOCKS) core; do \
	  klayout -b -r layout/latchup.drc -rd input=build/layout/$$cell.gds -rd report=build/latchup/$$cell.lyrdb || status=1; \
	done; exit $$status

# INTEGRATOR RUNS
# Each target checks its parameters before it draws or simulates anything,
# runs at its corner's own conditions unless VCC, VDD or TEMP is given, and
# keeps its record in build/records under a name made of its parameters. A
# failed run goes to NAME.failed and leaves the earlier record in place.
sparams pae cal-mc: all
	@$(CHECK)
	$(MAKE) --no-print-directory $(DRAWN)
	python3 tools/integrator.py run $@ $(GIVEN)

# The largest available input at which VSWR 2:1 at every phase keeps the
# collector peak under 3.8 V at the fast corner, searched from 5 to 8 dBm
rating: all
	@$(CHECK)
	$(MAKE) --no-print-directory $(DRAWN)
	bash benches/rating.sh $(CONFIG) 5 8

# DATASHEET
# doc/datasheet.md and its plots from the sign-off run in build/signoff/iseran_pa.
# Whatever that run lacks is run into build/datasheet, one corner a bench.
datasheet: all
	@$(CHECK)
	$(MAKE) --no-print-directory $(DRAWN)
	python3 tools/datasheet.py -j $(JOBS)

# MODEL
# model-check runs the model bench at one corner and sets the model's PAE at
# 27 GHz and 3 dBm beside the transistors'. The records share one model bench
# run at CORNER and write doc/records; a failed run is recorded too.
MODEL_CORNER := $(or $(CORNER),typical)
MODEL_RUN    := build/model-record.$(MODEL_CORNER)
MODEL_FOLDER := $(MODEL_RUN)/spec/model/$(MODEL_CORNER)
DRAWS ?= 10000
SEED  ?= 1

model-check: all
	@$(CHECK)
	$(MAKE) --no-print-directory $(DRAWN)
	status=0; python3 tools/integrator.py run $@ $(GIVEN) || status=$$?; \
	  python3 -m model check build/records/model-check.$(MODEL_CORNER)/spec/model/$(MODEL_CORNER) && exit $$status

model-sweep model-mismatch: all
	@$(CHECK)
	$(MAKE) --no-print-directory $(MODEL_RUN).status
	$(MAKE) --no-print-directory $@-record

$(MODEL_RUN).status: $(DRAWN) $(wildcard circuit/*.sp benches/model/* benches/include/*.sp) $(filter-out model/records.py model/__main__.py,$(wildcard model/*.py)) benches/pae.sp | all
	mkdir -p build
	status=0; $(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNER) -j $(JOBS) --out $(MODEL_RUN) > $(MODEL_RUN).log 2>&1 || status=$$?; \
	  cat $(MODEL_RUN).log; echo $$status > $@

model-sweep-record:
	python3 -m model sweep $(MODEL_FOLDER) --status $(MODEL_RUN).status --log $(MODEL_RUN).log \
	  --made-by "make model-sweep CORNER=$(MODEL_CORNER)" --out doc/records/model_sweep.$(MODEL_CORNER)

model-mismatch-record:
	python3 -m model mismatch $(MODEL_FOLDER) --status $(MODEL_RUN).status --log $(MODEL_RUN).log --draws $(DRAWS) --seed $(SEED) \
	  --made-by "make model-mismatch CORNER=$(MODEL_CORNER) DRAWS=$(DRAWS) SEED=$(SEED)" --out doc/records/model_mismatch.$(MODEL_CORNER).md

# TESTS
test: all layout
	python3 -m unittest discover -s tests
	$(MAKE) --no-print-directory latchup
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$config; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
