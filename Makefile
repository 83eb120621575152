# iseran-pa: build, integrator runs and tests

CONFIG  := signoff/iseran_pa.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF := signoff
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
export PDK_ROOT

FREQ    ?= 27e9
SAMPLES ?= 30

RTL_IMAGE := build/rtl/sar_cal.vvp

.PHONY: all rtl layout layout-plots sparams pae cal-mc logic flow datasheet model-check model-sweep model-mismatch test clean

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
# The blocks share build/layout/gen, so they are drawn one after another.
# The benches simulate the DAC and the mirror from Magic's extraction with
# their parallel elements merged, since element by element every transient
# ran three to five times slower.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS  := pa_array bias_dac bias_mirror

layout:
	mkdir -p build/layout
	set -e; for block in $(BLOCKS); do \
	  rm -f build/layout/$$block.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$block.tcl < /dev/null > build/layout/$$block.log 2>&1; \
	  test -s build/layout/$$block.gds || { tail -20 build/layout/$$block.log; exit 1; }; \
	done
	set -e; for block in bias_dac bias_mirror; do \
	  $(SIGNOFF) extract signoff/$$block.toml $$block; \
	  python3 tools/merge_parallel.py build/extracted/$$block.spice build/extracted/$$block.merged.spice; \
	done

# The integrator runs draw the core once, and again when a source changes
DRAWN := build/extracted/bias_mirror.merged.spice

$(DRAWN): $(wildcard layout/*) circuit/pa_array.sp circuit/bias_dac.sp circuit/bias_mirror.sp tools/merge_parallel.py
	$(MAKE) layout

layout-plots: layout
	$(PYTHON_EXE) tools/plot_layout.py

# INTEGRATOR RUNS
# Each target has its own defaults: the RF runs at typical and VCC 1.3 V,
# the calibration record at the cold corner and VCC 1.2 V.
sparams: all $(DRAWN)
	$(SIGNOFF) sim $(CONFIG) sparams --corner $(or $(CORNER),typical) --out build/sparams.$(or $(CORNER),typical)
	@ls build/sparams.$(or $(CORNER),typical)/spec/sparams/*/*.s2p

pae: all $(DRAWN)
	$(SIGNOFF) sim $(CONFIG) psweep --corner $(or $(CORNER),typical) --at freq=$(FREQ) --at vcc=$(or $(VCC),1.3) --out build/pae.$(or $(CORNER),typical)

cal-mc: all $(DRAWN)
	$(SIGNOFF) sim $(CONFIG) cal --corner $(or $(CORNER),cold) --samples $(SAMPLES) --at vcc=$(or $(VCC),1.2) --at temp=$(or $(TEMP),-20) --out build/cal-mc.$(or $(CORNER),cold)

# DATASHEET
# doc/datasheet.md and its plots from the sign-off run in build/signoff/iseran_pa.
# Whatever that run lacks is run into build/datasheet, one corner a bench.
datasheet: all $(DRAWN)
	python3 tools/datasheet.py -j $(or $(JOBS),2)

# MODEL
# model-check runs the model bench at one corner and sets the model's PAE at
# 27 GHz and 3 dBm beside the transistors'. The records share one model bench
# run at CORNER and write doc/records; a failed run is recorded too.
MODEL_CORNER := $(or $(CORNER),typical)
MODEL_RUN    := build/model-record.$(MODEL_CORNER)
MODEL_FOLDER := $(MODEL_RUN)/spec/model/$(MODEL_CORNER)
DRAWS ?= 10000
SEED  ?= 1

model-check: all $(DRAWN)
	status=0; $(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNER) -j 1 --out build/model-check.$(MODEL_CORNER) || status=$$?; \
	  python3 -m model check build/model-check.$(MODEL_CORNER)/spec/model/$(MODEL_CORNER) && exit $$status

$(MODEL_RUN).status: $(DRAWN) $(wildcard circuit/*.sp benches/model/* benches/include/*.sp) $(filter-out model/records.py model/__main__.py,$(wildcard model/*.py)) benches/pae.sp | all
	mkdir -p build
	status=0; $(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNER) -j 1 --out $(MODEL_RUN) > $(MODEL_RUN).log 2>&1 || status=$$?; \
	  cat $(MODEL_RUN).log; echo $$status > $@

model-sweep: $(MODEL_RUN).status
	python3 -m model sweep $(MODEL_FOLDER) --status $< --log $(MODEL_RUN).log \
	  --made-by "make model-sweep CORNER=$(MODEL_CORNER)" --out doc/records/model_sweep.$(MODEL_CORNER)

model-mismatch: $(MODEL_RUN).status
	python3 -m model mismatch $(MODEL_FOLDER) --status $< --log $(MODEL_RUN).log --draws $(DRAWS) --seed $(SEED) \
	  --made-by "make model-mismatch CORNER=$(MODEL_CORNER) DRAWS=$(DRAWS) SEED=$(SEED)" --out doc/records/model_mismatch.$(MODEL_CORNER).md

# TESTS
test: all layout
	python3 -m unittest discover -s tests
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
