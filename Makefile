# Rovant front end: netlist the schematics, simulate, check.

SHELL := /bin/bash
export PDK := ihp-sg13g2
XSCHEM ?= xschem
PYTHON ?= python3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

# leaf cells come from signoff (schematic, mismatch or extracted); the levels above them from levels.spice
LEAVES := bias osc_lc comp_clk mixer ota_core ota_cmfb trim_array

.PHONY: all netlist sim check clean
all: netlist

netlist: $(NETLISTS) build/xschem/levels.spice build/xschem/cells.spice

# xschem needs a writable $HOME/.xschem and an in-memory undo when several runs start together
build/xschem/%.spice: xschem/%.sch $(SCHEMATICS) $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1 || (cat build/xschem/$*.log; exit 1)
	@test -s $@ || (echo "no netlist for $<"; cat build/xschem/$*.log; exit 1)

build/xschem/levels.spice: build/xschem/rovant_fe.spice
	awk -v leaves="$(LEAVES)" -f benches/levels.awk $< >$@

build/xschem/cells.spice: $(patsubst %,build/xschem/%.spice,$(LEAVES))
	cat $^ >$@

# main job: D_out over dL at typical, with the table
sim: netlist
	signoff sim signoff/rovant.toml dout --corner tt

check: netlist
	$(PYTHON) -m pytest -q tests
	signoff run signoff/rovant.toml

clean:
	rm -rf build
