PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := lna_core lna_tail lna_cscoup lna_sf lna_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
JOBS ?= 3
BENCHES := ac noise supply enable startup stability function

.PHONY: all deps netlist lut size typical signoff test clean

all: deps netlist lut size typical

# Python packages, from PyPI when missing
deps:
	@python3 -c "import numpy, scipy, skrf, pytest, matplotlib" 2>/dev/null || \
		python3 -m pip install --quiet --disable-pip-version-check numpy scipy scikit-rf pytest matplotlib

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
typical: deps netlist
	signoff sim signoff/lna.toml $(BENCHES) --corner tt --samples 0 --out build/typical
	@cat build/typical/spec/table.md

signoff: netlist lut
	signoff run signoff/lna.toml

test: deps netlist lut
	python3 -m pytest -q tests
	@echo "OPEN ITEMS (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	signoff run signoff/lna.toml

clean:
	rm -rf build
