# iseran-pa: build, integrator runs and tests

CONFIG  := signoff/iseran_pa.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF := signoff
CORNER  ?= typical
FREQ    ?= 27e9
VCC     ?= 1.3
TEMP    ?= -20
CAL_CORNER ?= cold
SAMPLES ?= 30

RTL_IMAGE := build/rtl/sar_cal.vvp

.PHONY: all rtl sparams pae cal-mc logic test clean

all: rtl

# LOGIC
rtl: $(RTL_IMAGE)

$(RTL_IMAGE): rtl/sar_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

logic:
	bash benches/logic/run.sh

# INTEGRATOR RUNS
sparams: all
	$(SIGNOFF) sim $(CONFIG) sparams --corner $(CORNER) --out build/sparams.$(CORNER)
	@ls build/sparams.$(CORNER)/spec/sparams/*/*.s2p

pae: all
	$(SIGNOFF) sim $(CONFIG) psweep --corner $(CORNER) --at freq=$(FREQ) --at vcc=$(VCC) --out build/pae.$(CORNER)

cal-mc: all
	$(SIGNOFF) sim $(CONFIG) cal --corner $(CAL_CORNER) --samples $(SAMPLES) --at vcc=$(VCC) --at temp=$(TEMP) --out build/cal-mc.$(CAL_CORNER)

# TESTS
test: all
	python3 -m unittest discover -s tests
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
