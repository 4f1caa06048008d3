PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := lna_core lna_tail lna_cscoup lna_sf lna_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
JOBS ?= 3
BENCHES := ac noise supply enable startup stability function csloop model
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps netlist lut size typical crossings signoff test clean layout layout-plot model extract

all: deps netlist lut layout model size typical

# PYTHON
# Every Python step runs in a virtual environment under build/, first on PATH for the recipes and for the
# benches' post steps, since a distribution's own python3 refuses pip installs.
SYSTEM_PYTHON := $(shell command -v python3)
VENV := build/venv
PACKAGES := numpy scipy scikit-rf pytest matplotlib
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

deps: $(VENV)/.done

# Debian's python3 needs python3-venv for ensurepip; a half-made environment is cleared first.
$(VENV)/.done:
	@test -n "$(SYSTEM_PYTHON)" || { echo "no python3 on PATH"; exit 1; }
	$(SYSTEM_PYTHON) -m venv --clear $(VENV) || { rm -rf $(VENV); apt-get update -qq && \
		apt-get install -y -qq python3-venv && $(SYSTEM_PYTHON) -m venv --clear $(VENV); }
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	@touch $@

netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt line; it is restored so the netlist runs as it is.
# Two xschem runs that start together need undo in memory, and HOME needs a .xschem folder.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@

lut: deps build/lut/.done

build/lut/.done: lna/lut.py
	python3 -m lna.lut --out build/lut --jobs $(JOBS)
	@touch $@

size: lut
	python3 -m lna.sizing

# the benches at typical, with the results table
typical: deps netlist layout model
	signoff sim signoff/lna.toml $(BENCHES) --corner tt --samples 0 --out build/typical
	@cat build/typical/spec/table.md

# each block's shortest bench once at the four crossings, with a table in build/crossings;
# VIEW=--schematic runs the schematic of lna_core in place of its extraction
CROSSINGS := ss_hot_rlow,ff_cold_rhigh,ff_cold_lowvdd_rhigh,ss_cold_hivdd
CROSSING_BENCHES := ac noise enable startup function
VIEW ?=

# The table is printed even when a row is missed, and the missed row still fails the target.
crossings: deps netlist layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) $(VIEW) \
		--out build/crossings; status=$$?; cat build/crossings/spec/table.md; exit $$status

# the low-gain and third-range two-tones on the transistors at the five sign-off corners, beside the model's IIP3;
# no row judges it, so each corner's figures are printed from its measurement log
TWOTONE_CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_hot_lowvdd

.PHONY: twotone plots

twotone: deps netlist layout
	signoff sim benches/twotone.toml twotone --corner $(TWOTONE_CORNERS) --samples 0 -j $(JOBS) \
		--out build/twotone; status=$$?; head build/twotone/spec/twotone/*/post.log; exit $$status

# the range change with the largest step of the outputs' DC (not the slowest change), hg falling with
# lo high, timed at the hot corners with a 470 pF and a 1 nF DC block; no row judges it, so each
# corner's figures are printed from its measurement log
RANGECHANGE_CORNERS := ff_hot,ss_hot

.PHONY: rangechange

rangechange: deps netlist layout
	signoff sim benches/rangechange.toml rangechange --corner $(RANGECHANGE_CORNERS) --samples 0 -j $(JOBS) \
		--out build/rangechange; status=$$?; head build/rangechange/spec/rangechange/*/post.log; exit $$status

# datasheet plots from a run folder; the transistor two-tone comes from make twotone, the model's from the run
RUN ?= build/signoff/lna

plots: deps
	python3 -m lna.plots $(RUN) doc/ --twotone build/twotone --model $(RUN)

# the datasheet's tables from the same run folder, and each drawn block's area and wiring from the run of its
# own configuration beside it; RUN_NAME names the run in every table
.PHONY: datasheet

datasheet: deps
	python3 -m lna.datasheet $(RUN) doc/results.rst --run "$(RUN_NAME)" --blocks $(DRAWN:%=$(dir $(RUN))%/report.json)

# every configuration in signoff/, each run whole even when an earlier one fails
define signoff_all
@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status
endef

signoff: netlist lut layout model
	$(signoff_all)

test: deps netlist lut layout extract model
	python3 -m pytest -q tests
	@echo "OPEN ITEMS (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	$(signoff_all)

# the behavioural model, compiled from source
model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	@mkdir -p build/model
	openvaf $< -o $@

# Every cell drawn by Magic's device generators from its script, which reads its sizes from the cell's
# netlist; the old GDS goes first so a failed run leaves none
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(filter-out layout/common.tcl,$(wildcard layout/*.tcl)))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common.tcl build/xschem/%.spice
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null
	@test -s $@ || { echo "magic wrote no GDS for $*"; exit 1; }

# each drawn cell's extraction and match, into build/extracted, for the test of the nets the benches read
extract: $(LAYOUTS)
	@for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done

layout-plot: $(LAYOUTS)
	@for cell in $(DRAWN); do $${PYTHON_EXE:-python3} layout/plot.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

clean:
	rm -rf build
