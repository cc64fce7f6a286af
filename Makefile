# Parix build, simulation and sign-off

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := parix_det parix_gbias parix_bias parix_refs parix_amp parix_fb parix_dac parix_cmp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
VVP := build/sar/parix_sar.vvp
COSIM := build/sar/parix_sar.so
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# xschem wants a writable ~/.xschem, and runs started together share nothing else
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists sar model channel check tests signoff pending crossings replica-record offset-record spread-split flatness-split model-records clean

all: netlists sar model layout channel

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { rm -f $@; exit 1; }

sar: $(VVP) $(COSIM)

$(VVP): rtl/parix_sar.sv
	@mkdir -p build/sar
	iverilog -g2012 -o $@ $<

# The channel runs the logic through Verilator, because the Icarus bridge of
# ngspice can hang on a lost wake-up between its two threads. vlnggen names
# its library after a .v source, so the library is linked here instead.
$(COSIM): rtl/parix_sar.sv rtl/parix_sar_cosim.sv
	rm -rf build/sar/vl && mkdir -p build/sar/vl
	cd build/sar/vl && ngspice vlnggen -- --top-module parix_sar_cosim \
	    ../../../rtl/parix_sar.sv ../../../rtl/parix_sar_cosim.sv > vlnggen.log 2>&1
	@test -f build/sar/vl/_obj_dir/Vlng__ALL.a || { cat build/sar/vl/vlnggen.log; exit 1; }
	cd build/sar/vl && g++ --shared _obj_dir/verilator_shim.o _obj_dir/verilated.o \
	    _obj_dir/verilated_threads.o _obj_dir/Vlng__ALL.a -pthread -o ../parix_sar.so

# MODEL
# The Verilog-A channel, compiled for ngspice's OSDI loader.
MODEL_OSDI := build/model/parix_channel.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/parix_channel.va
	@mkdir -p build/model
	openvaf $< -o $@

# LAYOUT
# Magic draws each block of layout/parix_*.tcl into build/layout/CELL.gds.
# It leaves EXTBlock out of its rppd, which the kit's LVS needs, so KLayout
# adds it over every PolyRes afterwards.

LAYOUT_SCRIPTS := $(filter-out layout/parix_core.tcl,$(wildcard layout/parix_*.tcl))
LAYOUT_CELLS := $(basename $(notdir $(LAYOUT_SCRIPTS)))
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)
PICTURES := $(LAYOUT_CELLS:%=doc/layout_%.png)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON = $(or $(PYTHON_EXE),$(error PYTHON_EXE must name a Python that has the klayout module))

.PHONY: layout pictures

layout: $(LAYOUT_GDS)

# Every configuration that simulates a drawn cell reads its GDS.
channel check signoff crossings replica-record offset-record spread-split flatness-split model-records: layout

$(LAYOUT_GDS) &: layout/parix_core.tcl $(LAYOUT_SCRIPTS) layout/extblock.py
	@mkdir -p build/layout/magic
	rm -f $(LAYOUT_GDS) build/layout/magic/*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/parix_core.tcl < /dev/null > build/layout/magic.log 2>&1 \
	    || { tail -20 build/layout/magic.log; exit 1; }
	for cell in $(LAYOUT_CELLS); do \
	    $(KLAYOUT_PYTHON) layout/extblock.py build/layout/magic/$$cell.gds build/layout/$$cell.gds || exit 1; \
	done

pictures: $(PICTURES)

doc/layout_%.png: build/layout/%.gds layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py $< $@

channel: netlists sar
	signoff sim signoff/parix.toml channel --corner typical

# The configurations run side by side. The channel's runs at normal priority
# and the others at the lowest, so that they take the cores that the
# channel's last runs leave idle rather than slow its first ones. Each report
# is printed whole, in order; a run that leaves no exit status counts as
# failed. The shell's time of each configuration (wall, user and system
# seconds, its simulators included) goes to build/check/NAME.time for the
# README's table of run times.
LONGEST := signoff/parix.toml

signoff: netlists sar model
	@rm -rf build/check && mkdir -p build/check; \
	TIMEFORMAT='%R %U %S'; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    priority=19; [ $$config = $(LONGEST) ] && priority=0; \
	    { time { nice -n $$priority signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status; }; } 2> build/check/$$name.time & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat build/check/$$name.log; \
	    [ "$$(cat build/check/$$name.status 2>/dev/null)" = 0 ] || { echo "== $$config did not pass"; status=1; }; \
	done; \
	exit $$status

# The pending list is printed whatever the verdict, and the verdict is kept.
check: netlists sar model tests
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

tests: model
	@status=0; tclsh tests/run.tcl || status=1; tclsh tests/flow_reports.tcl || status=1; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# LOGIC BENCH
# The sar bench builds its own logic from rtl/, and reads the channel model
# from build/model, which make model writes. The reset test's known answer is
# one of the tests.
.PHONY: sar-bench reset-test

sar-bench: netlists $(MODEL_OSDI)
	signoff sim signoff/parix.toml sar --corner typical

reset-test:
	tclsh tests/reset.tcl

tests: reset-test

# LATCH-UP TEST
# The kit's tie distances (LU.a, LU.b) read on every part of each drawn
# cell's diffusions, with a known answer on a patched copy of parix_amp.
.PHONY: latchup-test

latchup-test: layout
	tclsh tests/latchup.tcl $(LAYOUT_CELLS)

tests: latchup-test

# RECORDS
# Longer than CI allows; each writes its table under doc/ with the date.
# CORES, where a record takes it, caps its parallel runs (default: every core).
crossings: netlists sar
	tclsh scripts/crossings.tcl

replica-record: netlists sar
	tclsh scripts/replica_record.tcl

offset-record: netlists sar
	tclsh scripts/offset_record.tcl

spread-split: netlists sar
	tclsh scripts/spread_split.tcl

# Prints the terms of the eight responsivity points, the channel's included.
flatness-split: netlists sar
	tclsh scripts/flatness_split.tcl -channel

# The table of results in README.md and doc/datasheet.md, from the report
# folders of a clean clone that ran .ci/run (CHECKOUT), its commit and the
# file that holds the run's printed output (CI_LOG).
.PHONY: results-table
results-table:
	@test -n "$(CHECKOUT)" && test -n "$(CI_LOG)" || { echo "set CHECKOUT and CI_LOG"; exit 1; }
	tclsh scripts/results_table.tcl $(CHECKOUT) $$(git -C $(CHECKOUT) rev-parse --short HEAD) $(CI_LOG)

# FLOW
# The kit's stock OpenROAD flow on the search logic, as the flow bench runs it
.PHONY: flow

flow:
	tclsh scripts/flow.tcl build/flow

# PLOTS
# Drawn from the sign-off run in PLOT_RUN and from the records. matplotlib is
# not on the machine, so it is installed from PyPI into a virtual environment.
PLOT_RUN ?= build/signoff/parix

.PHONY: plots

plots:
	@test -f $(PLOT_RUN)/spec/values.csv || { echo "$(PLOT_RUN) holds no sign-off run"; exit 1; }
	python3 -m venv build/plots/venv
	build/plots/venv/bin/pip install --quiet matplotlib
	build/plots/venv/bin/python doc/plots.py $(PLOT_RUN) doc

# Model records: responsivity against code and temperature, against available
# power, and the noise-equivalent power, each with three transistor checks.
MODEL_RECORDS := model-code-record model-power-record model-nep-record
.PHONY: $(MODEL_RECORDS)

model-records: netlists sar model layout
	tclsh scripts/model_record.tcl code power nep

$(MODEL_RECORDS): model-%-record: netlists sar model layout
	tclsh scripts/model_record.tcl $*

clean:
	rm -rf build
