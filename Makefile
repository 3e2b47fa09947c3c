# ------------------------------------------------------------------------------
# Makefile  --  lasova netlists, benches and tests
# ------------------------------------------------------------------------------
CORNER  ?= tt
MODE    ?= fast
SIGNOFF ?= signoff
CONFIG  := signoff/lasova.toml
BLOCKS  := bench/blocks.toml

CELLS    := $(basename $(notdir $(wildcard xschem/cells/*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
SYMBOLS  := $(wildcard xschem/cells/*.sym) $(wildcard xschem/devices/*.sym)

.PHONY: netlist plotter osc pfd loop cp div mon model-loop preset-check unit test clean

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/cells/%.sch $(SYMBOLS) scripts/netlist.tcl
	@mkdir -p $(dir $@)
	tclsh scripts/netlist.tcl $< $@

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
osc: netlist plotter
	$(SIGNOFF) sim $(CONFIG) osc --corner $(CORNER) --out build/osc_$(CORNER)
	tclsh scripts/plot.tcl tuning build/osc_$(CORNER)/spec/osc/$(CORNER)/osc_points.txt \
	    doc/plots/tuning_$(CORNER).png "Oscillator bands at $(CORNER) (transistors)"

pfd: netlist
	LASOVA_MODE=$(MODE) $(SIGNOFF) sim $(CONFIG) pfd --corner $(CORNER)

loop: netlist plotter
	LASOVA_MODE=$(MODE) $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --out build/loop_$(CORNER)_$(MODE)
	tclsh scripts/plot.tcl lock build/loop_$(CORNER)_$(MODE)/spec/loop/$(CORNER)/phase_error.txt \
	    build/loop_$(CORNER)_$(MODE)/spec/loop/$(CORNER)/check_error.txt \
	    build/loop_$(CORNER)_$(MODE)/spec/loop/$(CORNER)/model_error.txt \
	    doc/plots/lock_$(CORNER)_$(MODE).png "20 ps phase step at 7.0 GHz, $(CORNER), $(MODE) mode"

# gnuplot draws the committed plots
plotter:
	@command -v gnuplot >/dev/null || (apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox)

cp div mon: netlist
	$(SIGNOFF) sim $(BLOCKS) $@ --corner $(CORNER)

model-loop:
	tclsh model/model_loop.tcl -mode $(MODE)

# The preset is moved by 2 mV either way, and the lock figure must not move with it.
# A failed run still leaves its log for the comparison to name. make -j3 runs all three at once.
OFFSETS := -2 0 2
PRESET  := build/preset_$(CORNER)_$(MODE)

preset-check: $(OFFSETS:%=preset_%mv)
	tclsh scripts/preset_check.tcl \
	    $(foreach offset,$(OFFSETS),$(offset) $(PRESET)_$(offset)/spec/loop/$(CORNER)/command.log)

preset_%mv: netlist
	rm -rf $(PRESET)_$*
	-LASOVA_MODE=$(MODE) LASOVA_PRESET_OFFSET_MV=$* \
	    $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --out $(PRESET)_$* > $(PRESET)_$*.log 2>&1

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
unit: netlist
	tclsh tests/all.tcl

test: unit
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; grep -v '^#' signoff/pending; exit $$status

clean:
	rm -rf build
