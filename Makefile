CONFIG := signoff/alcbiastree.toml
VVP := build/alc_selftest.vvp
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CELL_MODELS := -DFUNCTIONAL -DUNIT_DELAY=\#1 -l $(CELL_VERILOG)/primitives.v -l $(CELL_VERILOG)/sky130_fd_sc_hd.v
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
ABSTRACTS := $(patsubst layout/%.tcl,build/layout/%.lef,$(wildcard layout/*.tcl))
PICTURES := $(patsubst layout/%.tcl,doc/%_layout.png,$(wildcard layout/*.tcl))

.PHONY: all top layout pictures check test clean crossings datasheet ripple population

all: $(VVP) layout

$(VVP): rtl/alc_selftest.sv
	mkdir -p build
	iverilog -g2012 $(CELL_MODELS) -s alc_selftest -o $@ $<

# Layouts, one Magic script a cell
# Each script writes build/layout/CELL.gds for its own name. Magic exits
# without an error code when a script fails, so the old file is removed first
# and its absence fails the rule.
layout: $(LAYOUTS) $(ABSTRACTS)

build/layout/%.gds: layout/%.tcl layout/common/draw.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# LEF abstract of each layout, read back from its GDS
build/layout/%.lef: build/layout/%.gds flow/lef.tcl
	rm -f $@
	LEF_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) flow/lef.tcl </dev/null >build/layout/$*.lef.log 2>&1
	test -s $@ || { tail -20 build/layout/$*.lef.log; exit 1; }

# Layout pictures for the docs, not part of the test
pictures: $(PICTURES)

doc/%_layout.png: build/layout/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $*

# Main job: the whole circuit with the sequencer at the typical corner
top: $(VVP) layout
	signoff sim $(CONFIG) top --corner tt

# Known-answer tests of the project's own measurement code
# A case that fails stays in as an expected failure, with its reason.
check:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# Own tests, then sign-off of every configuration, as CI runs it
test: check $(VVP) layout
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# Datasheet table and curves, outside CI
# Reads the whole run that `make test` left in build/signoff/alcbiastree, and
# adds its own sweeps: the branch current over temperature and supply at tt,
# and the noise bench, which no row uses. RUN names the sign-off run.
DATASHEET_PYTHON := build/venv/bin/python

datasheet: $(DATASHEET_PYTHON)
	@test -n "$(RUN)" || { echo 'make datasheet RUN="the sign-off run, for example: CI run of commit 1234567"'; exit 1; }
	mkdir -p build/datasheet
	# signoff judges every row at every point of a sweep, and branch_accuracy
	# holds at 27 C only, so this sim exits 1. doc/datasheet.py fails on a
	# missing point instead.
	signoff sim $(CONFIG) startup --corner tt --samples 0 --at temp=0,10,20,27,40,50,60,70 --at vdd=1.62,1.8,1.98 \
		|| test -s build/signoff/alcbiastree.sim.startup/spec/values.csv
	cp build/signoff/alcbiastree.sim.startup/spec/values.csv build/datasheet/branch_sweep.csv
	rm -rf build/datasheet/branch_sweep_runs
	cp -r build/signoff/alcbiastree.sim.startup/spec/startup build/datasheet/branch_sweep_runs
	signoff sim $(CONFIG) noise --corner ss_cold,tt,ff_hot
	rm -rf build/datasheet/noise
	cp -r build/signoff/alcbiastree.sim.noise/spec/noise build/datasheet/noise
	$(DATASHEET_PYTHON) doc/datasheet.py --label "$(RUN)"

$(DATASHEET_PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet matplotlib

# Crossings of the specification's ranges, run once outside CI
CROSSING_CONFIG := crossings/crossings.toml
CROSSING_CORNERS := ff_hot_low ff_cold_high_rc ss_hot_low_rc sf_cold sf_hot fs_cold fs_hot
CROSSING_BENCHES := startup line testpin window top mux powerdown supply_step

crossings: $(addprefix crossing-,$(CROSSING_BENCHES))

crossing-%: $(VVP) layout
	mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
		echo "crossing $* $$corner"; \
		signoff sim $(CROSSING_CONFIG) $* --corner $$corner --samples 0 \
			> build/crossings/$*.$$corner.log 2>&1 \
			|| echo "crossing $* $$corner: signoff sim exited $$?"; \
	done

# Mismatch population, outside CI
# 300 seeds at each corner. accuracy_population holds at tt only, so the sim
# exits 1 at the other corners; doc/population.py fails instead on a seed
# without a value. The table names the command and the commit it ran on.
POPULATION_SAMPLES := 300
POPULATION_CORES := 8
POPULATION_COMMAND := signoff sim $(CONFIG) mismatch --corner tt,ss_cold,ff_hot --samples $(POPULATION_SAMPLES) -j $(POPULATION_CORES)

population: $(VVP) layout
	rm -rf build/population
	mkdir -p build/population
	$(POPULATION_COMMAND) --out build/population/run >build/population/sim.log 2>&1 \
		|| test -s build/population/run/spec/values.csv
	python3 doc/population.py build/population/run/spec --samples $(POPULATION_SAMPLES) \
		--command "$(POPULATION_COMMAND)" \
		--commit "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice layout benches signoff || echo ' with local changes')"

# Supply-ripple record of the model, outside CI
# The model bench fits the parameters at tt first, and the record is written
# whatever the outcome, failures too.
RIPPLE_FIT := build/signoff/alcbiastree.sim.model/spec/model/tt
RIPPLE_PYTHON := build/ripple-venv/bin/python

ripple: layout $(RIPPLE_PYTHON)
	mkdir -p build/ripple
	rm -f build/ripple/ripple.log doc/ripple.png
	signoff sim $(CONFIG) model --corner tt --samples 0 >build/ripple/fit.log 2>&1; \
		python3 benches/model/ripple.py $(RIPPLE_FIT) $$?; status=$$?; \
		if [ -s build/ripple/ripple.log ]; then $(RIPPLE_PYTHON) benches/model/ripple_plot.py || status=1; fi; \
		exit $$status

$(RIPPLE_PYTHON):
	python3 -m venv build/ripple-venv
	build/ripple-venv/bin/pip install matplotlib
