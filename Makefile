# ------------------------------------------------------------------------------
# Makefile  --  lasova netlists, benches and tests
# ------------------------------------------------------------------------------
CORNER  ?= tt
MODE    ?= fast
SIGNOFF ?= signoff
CONFIG  := signoff/lasova.toml

CELLS    := $(basename $(notdir $(wildcard xschem/cells/*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: netlist osc pfd loop test clean

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/cells/%.sch $(wildcard xschem/cells/*.sym) xschem/devices/nfet_lvt.sym xschem/devices/pfet_lvt.sym scripts/netlist.tcl
	@mkdir -p $(dir $@)
	tclsh scripts/netlist.tcl $< $@

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
osc pfd: netlist
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

loop: netlist
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

clean:
	rm -rf build
