# ------------------------------------------------------------------------------
# Makefile  --  lasova netlists, benches and tests
# ------------------------------------------------------------------------------
CORNER  ?= tt
MODE    ?= fast
SIGNOFF ?= signoff
CONFIG  := signoff/lasova.toml
BLOCKS  := bench/blocks.toml
comma   := ,

CELLS    := $(basename $(notdir $(wildcard xschem/cells/*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS)) build/netlist/drivers.spice
SYMBOLS  := $(wildcard xschem/cells/*.sym) $(wildcard xschem/devices/*.sym)

.PHONY: netlist plotter osc pfd offset spur start clken clken-window clken-oscillator dump dump-attempt pfd-attempt loop jitter model fit cp div mon model-loop preset-check crossings lint reset-test ctrl-test logic pnr drc relock cosim-compare wireload datasheet unit test clean

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/cells/%.sch $(SYMBOLS) scripts/netlist.tcl scripts/values.tcl spice/loop_values.sp
	@mkdir -p $(dir $@)
	tclsh scripts/netlist.tcl $< $@

# The detector's netlist holds its gate cells.
build/netlist/pfd.spice: xschem/cells/pfd_inv.sch xschem/cells/pfd_nand.sch

build/netlist/drivers.spice: bench/drivers.sp scripts/netlist.tcl
	@mkdir -p $(dir $@)
	tclsh scripts/netlist.tcl $< $@

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
# ATTEMPT= names a trial oscillator in tests/cases/osc/, which is applied to a
# copy of the sources beside the run folder and run there. signoff writes only
# into a fresh folder, so the copy cannot sit inside it. The trial's plot stays
# under build/. As for loop, the plot is drawn when a row fails.
OSC_RUN  := build/osc_$(CORNER)$(if $(ATTEMPT),_$(ATTEMPT))
OSC_TREE := $(OSC_RUN).tree
OSC_PLOT := $(if $(ATTEMPT),$(OSC_RUN).png,doc/plots/tuning_$(CORNER).png)

osc: $(if $(ATTEMPT),$(OSC_TREE)/tree.done,netlist) plotter
	rm -rf $(OSC_RUN)
	@status=0; \
	cd $(if $(ATTEMPT),$(OSC_TREE),.) && \
	    $(SIGNOFF) sim $(CONFIG) osc --corner $(CORNER) --out $(abspath $(OSC_RUN)) || status=$$?; \
	cd $(CURDIR) && \
	tclsh scripts/plot.tcl tuning $(OSC_RUN)/spec/osc/$(CORNER)/osc_points.txt \
	    $(OSC_PLOT) "Oscillator bands at $(CORNER) (transistors$(if $(ATTEMPT),$(comma) $(ATTEMPT)))" \
	    || exit 1; \
	exit $$status

$(OSC_TREE)/tree.done: tests/cases/osc/$(ATTEMPT).patch
	rm -rf $(OSC_TREE)
	@mkdir -p $(OSC_TREE)
	git ls-files -z | xargs -0 cp --parents -t $(OSC_TREE)
	patch -d $(OSC_TREE) -p1 < $<
	$(MAKE) -C $(OSC_TREE) netlist
	touch $@

pfd: netlist
	LASOVA_MODE=$(MODE) $(SIGNOFF) sim $(CONFIG) pfd --corner $(CORNER)

offset spur start dump: netlist
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out build/$@_$(CORNER)

# The enable sweep. ATTEMPT= names a patch of tests/cases/clken/, a design trial or
# a deliberate test bug, which is applied to a copy of the sources under build/ and
# run there, so the tree itself is never changed.
CLKEN := build/clken_$(CORNER)$(if $(ATTEMPT),_$(ATTEMPT))

clken: $(if $(ATTEMPT),$(CLKEN)/tree.done,netlist)
	cd $(if $(ATTEMPT),$(CLKEN)/tree,.) && \
	    $(SIGNOFF) sim $(CONFIG) clken --corner $(CORNER) --out $(abspath $(CLKEN))/run

# A single clk_en rise bisected into the first flop's sampling window, where the
# sweep's steps are too coarse to land. Not part of the sign-off run.
clken-window: $(if $(ATTEMPT),$(CLKEN)/tree.done,netlist)
	cd $(if $(ATTEMPT),$(CLKEN)/tree,.) && \
	    $(SIGNOFF) sim $(BLOCKS) clken_window --corner $(CORNER) --out $(abspath $(CLKEN))/window

$(CLKEN)/tree.done: tests/cases/clken/$(ATTEMPT).patch bench/clken.tcl scripts/pulses.tcl $(wildcard xschem/cells/*.sch)
	rm -rf $(CLKEN)/tree
	@mkdir -p $(CLKEN)/tree
	git ls-files -z | xargs -0 cp --parents -t $(CLKEN)/tree
	patch -d $(CLKEN)/tree -p1 < $<
	$(MAKE) -C $(CLKEN)/tree netlist
	touch $@

# the whole oscillator's output edges at its 7.0 GHz point, beside the clken bench's
clken-oscillator: netlist
	$(SIGNOFF) sim $(BLOCKS) clken_oscillator --corner $(CORNER) --out build/clken_oscillator_$(CORNER)

# The plot is drawn even when a row of the run fails, and the target keeps
# signoff's exit status.
loop: netlist plotter
	@status=0; \
	LASOVA_MODE=$(MODE) $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --out build/loop_$(CORNER)_$(MODE) \
	    || status=$$?; \
	tclsh scripts/plot.tcl lock build/loop_$(CORNER)_$(MODE)/spec/loop/$(CORNER)/phase_error.txt \
	    build/loop_$(CORNER)_$(MODE)/spec/loop/$(CORNER)/check_error.txt \
	    build/loop_$(CORNER)_$(MODE)/spec/loop/$(CORNER)/model_error.txt \
	    doc/plots/lock_$(CORNER)_$(MODE).png "20 ps phase step at 7.0 GHz, $(CORNER), $(MODE) mode" \
	    || exit 1; \
	exit $$status

# The figure is an estimate from .noise and the ring's impulse sensitivity. As
# for loop, the plot is drawn when a row fails, and signoff's status is kept.
jitter: netlist plotter
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) jitter --corner $(CORNER) --out build/jitter_$(CORNER) || status=$$?; \
	python3 bench/jitter.py plot build/jitter_$(CORNER)/spec/jitter/$(CORNER)/phase_noise.txt \
	    doc/plots/phase_noise_$(CORNER).png "Phase noise by source at 7.0 GHz, $(CORNER) (estimate)" \
	    || exit 1; \
	exit $$status

# gnuplot draws the committed plots
plotter:
	@command -v gnuplot >/dev/null || (apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox)

model: netlist
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/model_$(CORNER)

# The three block benches run side by side, then the fit reads their logs.
FIT := build/fit/$(CORNER)

fit: netlist
	$(MAKE) -j2 $(FIT)/osc.done $(FIT)/pfd.done $(FIT)/cp.done
	tclsh scripts/fit.tcl $(CORNER) $(FIT) $(FIT)/model.sp

$(FIT)/osc.done $(FIT)/pfd.done: $(FIT)/%.done: $(NETLISTS)
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER) --out $(FIT)/$*
	touch $@

$(FIT)/cp.done: $(NETLISTS)
	$(SIGNOFF) sim $(BLOCKS) cp --corner $(CORNER) --out $(FIT)/cp
	touch $@

cp div mon: netlist
	$(SIGNOFF) sim $(BLOCKS) $@ --corner $(CORNER)

# The detector timing comes from the fitted model of make fit at CORNER.
model-loop:
	tclsh model/model_loop.tcl -mode $(MODE) -fit $(FIT)/model.sp

# The preset is moved by 2 mV either way, and the lock figure must not move with it.
# A failed run still leaves its log for the comparison to name. make -j3 runs all three at once.
# ATTEMPT= names a design change in tests/cases/preset/, which is applied to a copy of
# the sources under build/ and run there, so the tree itself is never changed.
OFFSETS := -2 0 2
ATTEMPT ?=
PRESET  := build/preset_$(CORNER)_$(MODE)$(if $(ATTEMPT),_$(ATTEMPT))
SOURCES := $(if $(ATTEMPT),$(PRESET)/tree,.)

preset-check: $(OFFSETS:%=preset_%mv)
	tclsh scripts/preset_check.tcl \
	    $(foreach offset,$(OFFSETS),$(offset) $(PRESET)/$(offset)/spec/loop/$(CORNER)/command.log)

preset_%mv: $(if $(ATTEMPT),$(PRESET)/tree.done,netlist)
	rm -rf $(PRESET)/$*
	@mkdir -p $(PRESET)
	-cd $(SOURCES) && LASOVA_MODE=$(MODE) LASOVA_PRESET_OFFSET_MV=$* \
	    $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --out $(abspath $(PRESET))/$* > $(abspath $(PRESET))/$*.log 2>&1

$(PRESET)/tree.done: tests/cases/preset/$(ATTEMPT).patch
	rm -rf $(PRESET)/tree
	@mkdir -p $(PRESET)/tree
	git ls-files -z | xargs -0 cp --parents -t $(PRESET)/tree
	patch -d $(PRESET)/tree -p1 < $<
	$(MAKE) -C $(PRESET)/tree netlist
	touch $@

# A dump buffer attempt of tests/cases/cp/ on a copy of the sources, through the
# dump bench at CORNER, as make dump-attempt ATTEMPT=class_ab_loaded_50k.
DUMP_TRIAL := build/dump_attempt_$(CORNER)_$(ATTEMPT)

dump-attempt: tests/cases/cp/$(ATTEMPT).patch
	rm -rf $(DUMP_TRIAL)
	@mkdir -p $(DUMP_TRIAL)/tree
	git ls-files -z | xargs -0 cp --parents -t $(DUMP_TRIAL)/tree
	patch -d $(DUMP_TRIAL)/tree -p1 < $<
	$(MAKE) -C $(DUMP_TRIAL)/tree netlist
	cd $(DUMP_TRIAL)/tree && $(SIGNOFF) sim $(CONFIG) dump --corner $(CORNER) --out $(abspath $(DUMP_TRIAL))/run

# A detector trial of tests/cases/pfd/ applied to a copy of the tree, with the
# pfd bench at CORNER, or another bench by BENCH=, as make pfd-attempt
# ATTEMPT=precharge_window BENCH=offset.
PFD_BENCH ?= $(or $(BENCH),pfd)
PFD_TRIAL := build/pfd_attempt_$(CORNER)_$(ATTEMPT)_$(PFD_BENCH)

pfd-attempt: tests/cases/pfd/$(ATTEMPT).patch
	rm -rf $(PFD_TRIAL)
	@mkdir -p $(PFD_TRIAL)/tree
	git ls-files -z | xargs -0 cp --parents -t $(PFD_TRIAL)/tree
	patch -d $(PFD_TRIAL)/tree -p1 < $<
	$(MAKE) -C $(PFD_TRIAL)/tree netlist
	cd $(PFD_TRIAL)/tree && $(SIGNOFF) sim $(CONFIG) $(PFD_BENCH) --corner $(CORNER) --out $(abspath $(PFD_TRIAL))/run

# Crossings of the supply, temperature and passive ranges that the locked corners
# leave out. A case is its name, process, vdd, temp and the factor on every
# resistor and capacitor. signoff refuses --at rfac= or cfac= on a deck that does
# not name the parameter itself, even though its cells do, so each case is written
# as a corner of a generated configuration that includes the project's own.
CROSSINGS := ss_cold:ss:0.665:-40:1.2 \
             ff_hot_low:ff:0.665:125:0.8 \
             ff_passives_high:ff:0.735:-40:1.2 \
             ss_passives_low:ss:0.665:125:0.8
CROSSING_BENCHES := osc pfd cp div mon start
CROSSING_CONFIG  := build/crossings/corners.toml
JOBS             ?= 2

# The configuration is replaced only when a case changes, so that an edit
# elsewhere in this file does not rerun every bench.
crossings: netlist
	@mkdir -p $(dir $(CROSSING_CONFIG))
	@echo 'include = "$(BLOCKS)"' > $(CROSSING_CONFIG).new
	@for case in $(CROSSINGS); do \
	    set -- $$(echo $$case | tr : ' '); \
	    printf '\n[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemp = %s\n' $$1 $$2 $$3 $$4; \
	    printf 'params = {rfac = %s, cfac = %s, wl = 1, vtsig = 0.010, mm = 0}\n' $$5 $$5; \
	done >> $(CROSSING_CONFIG).new
	@cmp -s $(CROSSING_CONFIG).new $(CROSSING_CONFIG) && rm $(CROSSING_CONFIG).new \
	    || mv $(CROSSING_CONFIG).new $(CROSSING_CONFIG)
	$(MAKE) -j$(JOBS) $(foreach case,$(CROSSINGS),\
	    $(foreach bench,$(CROSSING_BENCHES),build/crossings/$(firstword $(subst :, ,$(case)))/$(bench).log))
	@grep -h '^row ' build/crossings/*/*.log

# Every run ends with its log, so one failed bench does not stop the others.
build/crossings/%.log: $(NETLISTS) $(CROSSING_CONFIG)
	@mkdir -p $(dir $@)
	$(SIGNOFF) sim $(CROSSING_CONFIG) $(*F) --corner $(*D) -j 1 --out build/crossings/$* \
	    > $@.part 2>&1; echo "exit status $$?" >> $@.part
	mv $@.part $@

# Every bench with corners runs at wl = 1 and at wl = 2, the two side by side.
# signoff refuses --at wl for a deck that never names wl itself (osc, pfd and
# start reach it only through their netlists), so each run gets a copy of the
# configuration whose corners carry its wl. LASOVA_MODE is cleared so that pfd,
# loop and relock run as CI runs them. A run with a failed row still leaves its
# figures, and the table then judges them.
WIRELOAD         := build/wireload_$(CORNER)
WIRELOAD_BENCHES := loop relock osc jitter spur offset model start pfd

wireload: netlist
	rm -rf $(WIRELOAD)
	$(MAKE) -j2 $(WIRELOAD)/wl1.done $(WIRELOAD)/wl2.done
	tclsh scripts/wireload.tcl -benches "$(WIRELOAD_BENCHES)" $(CONFIG) \
	    $(WIRELOAD)/wl1/spec/values.csv $(WIRELOAD)/wl2/spec/values.csv

$(WIRELOAD)/wl%.done:
	@mkdir -p $(WIRELOAD)
	sed 's/\<wl = 1\>/wl = $*/' signoff/lasova.limits.toml > $(WIRELOAD)/wl$*.limits.toml
	sed 's|^include = .*|include = "$(WIRELOAD)/wl$*.limits.toml"|' $(CONFIG) > $(WIRELOAD)/wl$*.toml
	test $$(grep -c '\<wl = $*,' $(WIRELOAD)/wl$*.limits.toml) -eq $$(grep -c '^\[\[corner\]\]' $(WIRELOAD)/wl$*.limits.toml)
	-env -u LASOVA_MODE $(SIGNOFF) sim $(WIRELOAD)/wl$*.toml $(WIRELOAD_BENCHES) --corner $(CORNER) -j $(JOBS) \
	    --out $(WIRELOAD)/wl$* > $(WIRELOAD)/wl$*.log 2>&1
	touch $@

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
RTL := $(wildcard rtl/*.sv)

lint:
	@mkdir -p build/logic
	verilator --lint-only -Wall $(RTL) --top-module lasova_ctrl
	yosys -q -l build/logic/synth.log \
	    -p 'read_slang $(RTL) --top lasova_ctrl; hierarchy -top lasova_ctrl; proc; synth -top lasova_ctrl; check -assert'
	@grep -E '^ +[0-9]+ cells$$' build/logic/synth.log | tail -1

# directed test of the controller's sequences with fb from a Verilog clock
ctrl-test:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/ctrl_tb.vvp tests/logic/ctrl_tb.sv $(RTL)
	vvp -n build/logic/ctrl_tb.vvp > build/logic/ctrl_tb.log; status=$$?; tail -1 build/logic/ctrl_tb.log; \
	    [ $$status -eq 0 ] && grep -q 'CTRL TEST PASS' build/logic/ctrl_tb.log

# The logic bench runs once, around the model that it fits at ss in its own run.
logic: netlist lint
	$(SIGNOFF) sim $(CONFIG) logic --out build/logic_bench

# The controller through the OpenROAD flow, with timing, routing and the logic
# bench on its routed netlist, whose model fit reads the cells' netlists
pnr: netlist
	$(SIGNOFF) sim $(CONFIG) pnr --out build/pnr

# The platform's KLayout deck on the routed controller of build/pnr and on the
# flow's gcd example, in build/drc. Where build/pnr holds no routed layout the
# flow alone is run into build/drc. Not a sign-off bench.
drc:
	tclsh scripts/drc.tcl -pnr build/pnr -out build/drc

# Relock is held at ss. MODE= picks one detector mode, and both run when it is empty.
relock: netlist
	LASOVA_MODE=$(MODE) $(SIGNOFF) sim $(CONFIG) relock --corner ss --out build/relock_$(or $(MODE),both)

# The controller in Icarus and Verilated on one short closed-loop run, around the
# model that make logic fitted at ss. Every pin change must agree within 2 ps.
COSIM_FIT ?= build/logic_bench/spec/logic/tt/fit/spec/fit/ss/fit.txt

cosim-compare:
	rm -rf build/cosim_compare
	tclsh scripts/cosim_compare.tcl -fit $(COSIM_FIT) -out build/cosim_compare

# The pipe to tee drops the exit status of vvp, so the printed verdict decides.
reset-test:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset_tb.vvp tests/logic/reset_tb.sv $(RTL)
	vvp -n build/logic/reset_tb.vvp | tee build/logic/reset_tb.log
	@grep -q 'RESET TEST PASS' build/logic/reset_tb.log

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# doc/datasheet.rst is generated from a sign-off report and committed with it.
# COMMIT= names the report's commit where neither the folder (ci_COMMIT) nor
# the checkout does.
REPORT ?= build/signoff/lasova

datasheet:
	tclsh scripts/datasheet.tcl $(if $(COMMIT),-commit $(COMMIT)) $(REPORT) doc/datasheet.rst

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
unit: netlist lint ctrl-test
	tclsh tests/all.tcl
	python3 -m unittest discover -s tests -p 'test_*.py'

# Six benches side by side. Each ngspice run's CPU time grows with the runs
# beside it (a 12.7 s detector run took 15.3 s with three others and 19.0 s
# with six), but the whole run at four took as many core-seconds as at six and
# 60 minutes instead of about 45, so six are kept. With eight, and the flow's
# router beside them, the run went past its core-second budget.
SIGNOFF_JOBS ?= 6

test: unit
	@status=0; $(SIGNOFF) run $(CONFIG) -j $(SIGNOFF_JOBS) || status=$$?; \
	echo "signoff/pending:"; grep -v '^#' signoff/pending; exit $$status

clean:
	rm -rf build
