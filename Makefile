# molrodamp build and checks

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := ac test stab noise im3 oob power supply func startup model
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: test scripts layout model records phantom crossings picture cosim signoff typical tester-limits plots datasheet clean

# run what CI runs
test: layout model scripts cosim signoff

# draw the core, extract it and merge its fingers
layout: build/extracted/molrodamp_core_merged.spice

build/gds/molrodamp_core.gds: $(wildcard layout/*.tcl) | build
	@mkdir -p build/gds
	@echo "== magic layout/molrodamp_core.tcl"
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/molrodamp_core.tcl < /dev/null > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@grep -E "^(core|layout):" build/layout.log || true
	@test -s $@ || { echo "layout: $@ was not written"; cat build/layout.log; exit 1; }

build/extracted/molrodamp_core_merged.spice: build/gds/molrodamp_core.gds scripts/merge_fingers.tcl
	@echo "== signoff extract molrodamp_core"
	signoff extract -D merged= signoff/molrodamp_core.toml molrodamp_core
	tclsh scripts/merge_fingers.tcl build/extracted/molrodamp_core.spice $@

# compile the loop model
model: build/model/molrodamp.osdi

build/model/molrodamp.osdi: model/molrodamp.va
	@mkdir -p build/model
	openvaf $< -o $@

# record the model's long runs with the slow corner's parameters
records: layout model
	signoff sim signoff/molrodamp.toml model --corner slow --samples 0
	@mkdir -p doc/records
	tclsh scripts/records.tcl build/signoff/molrodamp.sim.model/spec/model/slow/model_parameters.txt doc/records/model_slow.rst

# record the phantom zero at the input, with resistance added to the antenna
phantom: layout model
	@mkdir -p doc/records
	tclsh scripts/study.tcl phantom doc/records/phantom_zero.rst

# record Rz shorted and the crossings outside the configuration's corners
crossings: layout model
	@mkdir -p doc/records
	tclsh scripts/study.tcl crossings doc/records/rz_and_crossings.rst

# fill the datasheet's corner tables from the last signoff run and a schematic run
# Go on when the schematic misses a gain row, because it carries no wiring and passes 12 V/V at
# two corners; corner_table.tcl still fails on any figure that a run did not print.
datasheet: model
	-signoff sim signoff/molrodamp.toml ac test --schematic --samples 0 --out build/signoff/schematic
	tclsh scripts/corner_table.tcl build/signoff/schematic/spec build/signoff/molrodamp/spec doc/datasheet.rst

# draw the layout picture for the documents
picture: build/gds/molrodamp_core.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/molrodamp_core_layout.png

# compile the sequencer for ngspice's d_cosim (Icarus)
cosim: build/cosim/molrodamp_ctrl_cosim.vvp

build/cosim/molrodamp_ctrl_cosim.vvp: tb/molrodamp_ctrl_cosim.sv rtl/molrodamp_ctrl.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# test the measurement scripts
scripts:
	tclsh tests/run.tcl

# sign off every configuration, then print what is still open
signoff: layout model cosim | build
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; \
		code=$$?; \
		cat build/signoff-$$(basename $$config .toml).log; \
		last=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
		case "$$last" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "$$config: $$last (exit $$code)"; status=1 ;; \
		esac; \
		[ $$code -eq 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# print every bench's figures at the typical corner, drawing the core first
typical: layout model
	@for bench in $(BENCHES); do \
		signoff sim signoff/molrodamp.toml $$bench --corner tt --samples 0 || exit 1; \
	done
	@signoff sim signoff/molrodamp_core.toml core --corner tt --samples 0

# derive the tester's limits from the last signoff run
tester-limits:
	$(PYTHON_EXE) scripts/tester_limits.py build/signoff/molrodamp/spec/values.csv doc/tester_limits.csv

# draw the datasheet's plots from runs of the extracted core (needs gnuplot-nox)
plots: build/extracted/molrodamp_core_merged.spice
	tclsh scripts/plots.tcl

clean:
	rm -rf build spec

build:
	mkdir -p build
