# Hatlo fabric clock PLL

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNER ?= tt
PYTHON ?= python3
CONFIG := signoff/hatlo.toml
RUNS ?= build/runs
HAND_RUN = $(PYTHON) -m hatlo.hand_run $(CONFIG) $@ --corner '$(CORNER)' --out '$(RUNS)/$@/$(CORNER)'

PARENTS := divider pll tdc
LEAVES := $(filter-out $(PARENTS),$(patsubst circuits/%.sch,%,$(wildcard circuits/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/coil.spice

.PHONY: all deps build netlist cosim model-build test loop fit model tdc-sweep budget layout flow datasheet clean help

all: build

# Python packages, installed once per machine
deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

build: deps netlist cosim model-build

# Leaf netlists from the schematics
netlist: $(NETLISTS)

build/netlist/%.spice: circuits/%.sch circuits/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "no netlist for $*"; exit 1; }

# Parent netlists hold their own subcircuit alone, since the leaves come from signoff
PARENT_NETLISTS := $(PARENTS:%=build/netlist/%.spice)
netlist: $(PARENT_NETLISTS)

$(PARENT_NETLISTS): build/netlist/%.spice: circuits/%.sch circuits/%.sym $(wildcard circuits/*.sym)
	@mkdir -p build/netlist/hierarchy $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/circuits' \
	  -o $(CURDIR)/build/netlist/hierarchy $< >build/netlist/hierarchy/$*.log 2>&1
	$(PYTHON) -m hatlo.parent_netlist $* build/netlist/hierarchy/$*.spice $@

build/netlist/coil.spice: circuits/coil.spice
	@mkdir -p build/netlist
	cp $< $@

# Icarus image of the logic for d_cosim
LOGIC_RTL := $(wildcard rtl/*.sv)

cosim: build/cosim/hatlo_logic.vvp

build/cosim/hatlo_logic.vvp: $(LOGIC_RTL)
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -s hatlo_logic_cosim -o $@ $(LOGIC_RTL)

# Verilator image of the model around the logic
MODEL_SOURCES := model/model_params.sv $(filter-out model/model_params.sv,$(wildcard model/*.sv)) $(wildcard model/*.cpp)

model-build: build/model/hatlo_model

build/model/hatlo_model: $(LOGIC_RTL) $(wildcard model/*.sv model/*.cpp)
	@mkdir -p build/model
	verilator --binary --timing -j 1 -Wno-fatal -Wno-ZERODLY --top-module hatlo_model \
	  -Mdir build/model/obj -o ../hatlo_model $(MODEL_SOURCES) $(LOGIC_RTL) >build/model/build.log 2>&1 \
	  || { tail -40 build/model/build.log; rm -f $@; exit 1; }
	@grep -E '^%Warning' build/model/build.log || true

# Tests of the project's own code
test: build
	$(PYTHON) -m pytest -q tests

# Closed loop on transistors at N = 31, in a folder of its corner
# Check the corner's name before the build, so that a wrong name fails at once.
loop:
	@$(HAND_RUN) --check
	@$(MAKE) --no-print-directory build
	@$(HAND_RUN)

# Block fits at a corner by hand, written to the committed parameter set
fit: deps netlist
	@mkdir -p model/params
	$(PYTHON) -m hatlo.fit --corner $(CORNER) --out model/params/$(CORNER).params

# Model bench at a corner by hand, as sign-off runs it, in a folder of its corner
model:
	@$(HAND_RUN) --check
	@$(MAKE) --no-print-directory build
	@$(HAND_RUN)

# The tdc bench with its test DIV moved by 1 to 7 ps at tt and ff, by hand, two runs at a time
# Each point's figures are in the spec table of the run's folder; word_valid must stay above 0.
TDC_SWEEP_PS := 1 2 3 4 5 6 7
comma := ,
TDC_SWEEP := $(subst $(eval) ,$(comma),$(TDC_SWEEP_PS:%=%e-12))

tdc-sweep: deps netlist
	signoff sim -j 2 --out $(RUNS)/tdc-sweep $(CONFIG) tdc --corner tt,ff --at div_shift=$(TDC_SWEEP)
	@cat $(RUNS)/tdc-sweep/spec/table.md

# Parts of the specification not built yet
budget layout flow datasheet:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1

clean:
	rm -rf build

help:
	@echo "make loop         the closed loop on transistors at N = 31, at CORNER, into $(RUNS)/loop/CORNER"
	@echo "make fit          the block fits at CORNER, written to model/params/CORNER.params"
	@echo "make model        the model bench at CORNER, fits included, into $(RUNS)/model/CORNER"
	@echo "make tdc-sweep    the tdc bench with its test DIV moved by 1 to 7 ps at tt and ff, into $(RUNS)/tdc-sweep"
	@echo "make budget       the noise budget (not built yet)"
	@echo "make layout       the drawn prescaler through DRC, LVS and extraction (not built yet)"
	@echo "make flow         the logic through the kit's OpenROAD flow (not built yet)"
	@echo "make datasheet    the datasheet (not built yet)"
	@echo "make netlist      the SPICE netlists of the schematics, into build/netlist"
	@echo "make cosim        the Icarus image of the logic that the loop decks run through d_cosim"
	@echo "make model-build  the Verilator image of the model around the logic"
	@echo "make test         the tests of the project's own code"
	@echo "make clean        removes build/, every run included"
	@echo "CORNER is a corner of signoff/hatlo.limits.toml, tt unless given."
