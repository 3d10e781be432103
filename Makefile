# Hatlo fabric clock PLL

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNER ?= tt
PYTHON ?= python3
CONFIG := signoff/hatlo.toml

PARENTS := divider pll
LEAVES := $(filter-out $(PARENTS),$(patsubst circuits/%.sch,%,$(wildcard circuits/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/coil.spice

.PHONY: all build netlist cosim test loop fit model budget layout flow datasheet clean

all: build

build: netlist cosim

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

# Tests of the project's own code
test: build
	$(PYTHON) -m pytest -q tests

# Closed loop on transistors at N = 31
loop: build
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Parts of the specification not built yet
fit model budget layout flow datasheet:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1

clean:
	rm -rf build
