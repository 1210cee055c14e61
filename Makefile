# Secalis build and test
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CORNER ?= typical

LEAVES := bitcell replica_cell precharge input_latch predecoder row_driver column_decoder \
          column_mux sense_amp write_driver timing_control
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(LEAVES)))
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists rtl generated layout layout-png floorplan floorplan-png macro test signoff pytest pending review-cases crossings rules clean \
        logic-bench reset-test flow controller-png drift datasheet recalibration read-variation

all: netlists rtl generated layout macro

# LEAF CELLS
netlists: $(NETLISTS)

build/%.spice: design/%.sch | build/.xschem
	HOME=$(CURDIR)/build xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/.xschem:
	mkdir -p $@

# DRAWN CELLS
# Magic writes the GDS into build/layout. The GDS is never committed.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := column_mux sense_amp write_driver bitcell replica_cell precharge array
DRAWN_GDS := $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))

layout: $(DRAWN_GDS)

# The bitcell script writes the replica cell too, and the array tiles the drawn cells
build/layout/replica_cell.gds: build/layout/bitcell.gds
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

build/layout/array.gds: build/layout/bitcell.gds build/layout/replica_cell.gds build/layout/precharge.gds

build/layout/%.gds: layout/%.tcl layout/rows.tcl
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@grep -q "^Error\|can't\|no spine\|has no wire" build/layout/$*.log && { cat build/layout/$*.log; rm -f $@; exit 1; } || true
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

layout-png: $(addprefix doc/layout_,$(addsuffix .png,column_mux sense_amp write_driver bitcell))

doc/layout_%.png: build/layout/%.gds scripts/layout_png.py
	$${PYTHON_EXE:-$(PYTHON)} scripts/layout_png.py $< $@

# FLOORPLAN
# The drawn blocks placed by abutment, an outline for each block not yet drawn, and the LEF
# abstract checked against the GDS and the top level's ports. It stops while
# build/layout/array.gds is missing.
floorplan: netlists $(DRAWN_GDS)
	$${PYTHON_EXE:-$(PYTHON)} scripts/floorplan.py --out build/layout

floorplan-png: netlists $(DRAWN_GDS)
	$${PYTHON_EXE:-$(PYTHON)} scripts/floorplan.py --out build/layout --png doc/floorplan.png

# GENERATED LEVELS
# The macro bench runs in two parts (secalis/pattern.py), each with its stimulus and its array's
# initial states
MACRO_PARTS := checkerboard inverse
MACRO_FILES := $(foreach part,$(MACRO_PARTS),benches/macro_stimulus_$(part).spice benches/macro_states_$(part).spice)

generated: design/array.spice benches/array_states.spice $(MACRO_FILES)

design/array.spice: scripts/gen_array.py
	$(PYTHON) $< > $@

benches/array_states.spice: scripts/gen_array.py
	$(PYTHON) $< --states xarray > $@


# CONTROLLER
rtl: build/rtl/trim_calibrator.vvp build/rtl/offset_search.so build/rtl/drift_search.so build/rtl/trim_search.so \
     build/rtl/range_search.so build/rtl/step_search.so

build/rtl/trim_calibrator.vvp: rtl/trim_calibrator_cosim.sv rtl/trim_calibrator.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# BENCH STIMULUS
# ngspice runs one Icarus simulation a process, which the controller takes, so the benches'
# own search runs through Verilator. vlnggen names its library after a .v source.
# The offset bench searches from bit 8 to bit 5 before calibration, which gives the offset to
# 32 steps (4.8 mV), and from bit 6 to bit 0 after it. The drift bench, whose
# runs predate the shorter first search, searches from bit 8 to bit 0 before calibration. The model bench measures
# the trim step with two searches of nine decisions, and trim_range reads its residual with one
# search of nine decisions on the trim bench's 12-bit code.
SEARCH_PARAMETERS_offset := -GFIRST_TOP=8 -GFIRST_BOTTOM=5 -GLATER_TOP=6
SEARCH_PARAMETERS_drift := -GFIRST_TOP=8 -GLATER_TOP=6
SEARCH_PARAMETERS_trim := -GBITS=12
SEARCH_PARAMETERS_range := -GBITS=12 -GLATER_TOP=8
SEARCH_PARAMETERS_step := -GBITS=9

build/rtl/%_search.so: benches/offset_search.sv
	mkdir -p build/rtl/$*_search
	cp $< build/rtl/$*_search/offset_search.v
	cd build/rtl/$*_search && ngspice vlnggen -- $(SEARCH_PARAMETERS_$*) offset_search.v > vlnggen.log
	mv build/rtl/$*_search/offset_search.so $@

# CONTROLLER FLOW
# The stock ORFS flow for ihp-sg13g2 runs in build/flow, then the routed controller is timed at the
# slow and fast corners. Each run starts from an empty build/flow.
FLOW_GDS := build/flow/results/ihp-sg13g2/trim_calibrator/base/6_final.gds

flow:
	flow/run_flow.sh

$(FLOW_GDS): flow/run_flow.sh flow/config.mk flow/constraint.sdc flow/slack.tcl flow/make_tracks.tcl \
             flow/fastroute.tcl rtl/trim_calibrator.sv
	flow/run_flow.sh

controller-png: doc/controller_layout.png

doc/controller_layout.png: $(FLOW_GDS) doc/controller_layout.py scripts/layout_png.py
	$${PYTHON_EXE:-$(PYTHON)} doc/controller_layout.py $< $@ 640

# MAIN JOB
macro: netlists rtl generated
	signoff sim signoff/secalis.toml macro --corner $(CORNER)

# REVIEW CASES
# Deliberate test bugs of review cases S1 and S2, each on its own copy, through the macro bench at
# one corner; about half an hour of CPU each, so outside CI
review-cases:
	CORNER=$(CORNER) scripts/review_cases.sh

# CORNER CROSSINGS
# Each block's shortest bench, nominal, at the crossings of benches/crossings.toml, each run in its
# own folder; make -j2 crossings runs two at a time. Outside CI, because the macro bench takes about
# 30 CPU minutes a crossing in its two parts. BENCHES="snm standby" selects benches.
CROSSING_CONFIG := benches/crossings.toml
CROSSINGS := $(shell $(PYTHON) -m secalis.crossings corners $(CROSSING_CONFIG))
BENCHES ?= $(shell $(PYTHON) -m secalis.crossings benches $(CROSSING_CONFIG))
CROSSING_RUNS := $(foreach bench,$(BENCHES),$(addprefix crossing/$(bench)/,$(CROSSINGS)))

.PHONY: $(CROSSING_RUNS)

crossings: $(CROSSING_RUNS)
	$(PYTHON) -m secalis.crossings table $(CROSSING_CONFIG) build/crossings $(BENCHES)

# The exit status is kept beside the log, so that one failed run leaves the others running and
# the table then fails.
$(CROSSING_RUNS): crossing/%: netlists rtl generated layout
	@mkdir -p build/crossings/$(*D)
	@rm -f build/crossings/$*.rc
	@echo "crossing $(*D) at $(*F)"
	@/usr/bin/time -f "cpu_seconds = %U %S" -o build/crossings/$*.time \
	  signoff sim $(CROSSING_CONFIG) $(*D) --corner $(*F) --out build/crossings/$* \
	  > build/crossings/$*.log 2>&1; echo $$? > build/crossings/$*.rc

# SUPPLY AND TEMPERATURE DRIFT
# The offset bench's slice calibrated at one end of the supply range and read at the other, and
# at one supply for reference (bench drift), then calibrated at one end of the temperature range
# and read at the other (bench temperature), 10 samples each at typical, and the nominal trim at
# the four ends (bench trim) for the model's prediction. About 35 CPU minutes, outside CI.
DRIFT_CORES ?= 2

drift: netlists rtl generated layout
	@mkdir -p build
	/usr/bin/time -f "cpu_seconds = %U %S" -o build/drift.time \
	  signoff sim benches/drift.toml drift temperature trim -j $(DRIFT_CORES) --out build/drift > build/drift.log 2>&1; \
	  status=$$?; grep '^row ' build/drift.log; cat build/drift.time; exit $$status

# RECALIBRATION
# The macro through a RST_N pulse that falls inside a write, with writes asked for through the
# recalibration, at typical and slow_cold (benches/recalibration.toml). About half an hour of CPU
# a corner, outside CI.
recalibration: netlists rtl generated layout
	@mkdir -p build
	/usr/bin/time -f "cpu_seconds = %U %S" -o build/recalibration.time \
	  signoff sim benches/recalibration.toml recalibration -j 2 --out build/recalibration > build/recalibration.log 2>&1; \
	  status=$$?; grep -i "^recalibration\|words\|cycles\|bits" build/recalibration.log; cat build/recalibration.time; exit $$status

# DATASHEET
# Plots and the table in doc/ from a finished signoff run of signoff/secalis.toml, outside CI.
# DRIFT names the folder of a finished drift run.
RUN ?= build/signoff/secalis
DRIFT ?= build/drift

datasheet:
	$(PYTHON) scripts/datasheet.py $(RUN) --drift $(DRIFT) --out doc

# CI
test: netlists rtl generated layout
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory floorplan || status=1; \
	$(MAKE) --no-print-directory rules || status=1; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"; cat signoff/pending

# OWN RULE CHECKS
# LU.b and the wide-metal spacing on the drawn cells. The two drawn cells are named even when
# their GDS is missing, so that the script fails on them instead of checking nothing.
RULE_LAYOUTS = $(sort $(wildcard build/layout/*.gds) $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN))))

rules:
	$(PYTHON) -m secalis.rules $(RULE_LAYOUTS)

clean:
	rm -rf build

# LOGIC BENCH
build/rtl/trim_calibrator_tb.vvp: benches/trim_calibrator_tb.sv rtl/trim_calibrator.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

logic-bench: build/rtl/trim_calibrator_tb.vvp
	vvp -n $<

# RESET TEST
build/rtl/trim_calibrator_reset_tb.vvp: benches/trim_calibrator_reset_tb.sv rtl/trim_calibrator.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

reset-test: build/rtl/trim_calibrator_reset_tb.vvp
	vvp -N $<

# READ SPLIT UNDER MISMATCH
# The model bench's transistor read with 40 mismatch samples at slow_cold and fs_hot, and the model
# bench there, nominal, whose mean and sigma of the data-line split are set beside the samples'.
# About 35 CPU minutes, outside CI.
VARIATION_CORES ?= 2

read-variation: netlists rtl generated layout
	@mkdir -p build
	/usr/bin/time -f "cpu_seconds = %U %S" -o build/read_variation.time \
	  signoff sim benches/read_variation.toml read model -j $(VARIATION_CORES) --out build/read_variation \
	  > build/read_variation.log 2>&1; \
	  status=$$?; grep '^row ' build/read_variation.log; cat build/read_variation.time; \
	  $(PYTHON) -m secalis.read_variation table build/read_variation || status=1; exit $$status

benches/macro_stimulus_%.spice: secalis/pattern.py
	$(PYTHON) -m secalis.pattern $* > $@

benches/macro_states_%.spice: secalis/pattern.py
	$(PYTHON) -m secalis.pattern $* --states > $@
