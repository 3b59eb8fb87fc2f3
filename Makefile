# Rovant front end: netlist the schematics, simulate, check.

SHELL := /bin/bash
export PDK := ihp-sg13g2
XSCHEM ?= xschem
PYTHON ?= python3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

# leaf cells come from signoff (schematic, mismatch or extracted); the levels above them from levels.spice
LEAVES := bias osc_lc comp_clk mixer ota_core ota_cmfb sens_channel

.PHONY: all netlist sim check clean layout render extract crossings model flow rtl reset-test transfer
all: netlist

netlist: $(NETLISTS) build/xschem/levels.spice

# xschem needs a writable $HOME/.xschem and an in-memory undo when several runs start together
build/xschem/%.spice: xschem/%.sch $(SCHEMATICS) $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1 || (cat build/xschem/$*.log; exit 1)
	@test -s $@ || (echo "no netlist for $<"; cat build/xschem/$*.log; exit 1)

build/xschem/levels.spice: build/xschem/rovant_fe.spice Makefile benches/levels.awk
	awk -v leaves="$(LEAVES)" -f benches/levels.awk $< >$@


# the behavioural model, for ngspice
model: build/model/rovant_fe.osdi

build/model/rovant_fe.osdi: model/rovant_fe.va
	@mkdir -p build/model
	openvaf $< -o $@

# the trim search for d_cosim: ivlng runs the compiled vvp of the cosim wrapper
rtl: build/rtl/trim_search_cosim.vvp

build/rtl/trim_search_cosim.vvp: rtl/trim_search.sv tb/trim_search_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s trim_search_cosim -o $@ $^

# no output bit of the trim search x or z during or after reset
reset-test: rtl/trim_search.sv tb/trim_search_reset_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s trim_search_reset_tb -o build/rtl/trim_search_reset_tb.vvp $^
	cd build/rtl && vvp -n trim_search_reset_tb.vvp

# the trim search through the kit's stock OpenROAD flow: routed, filled, final DRC, in build/flow
flow:
	flow/run.sh build/flow

# main job: D_out over dL at typical, with the table
sim: netlist
	signoff sim signoff/rovant.toml dout --corner tt

check: netlist layout extract model rtl reset-test
	$(PYTHON) -m pytest -q tests
	signoff run signoff/sens_channel.toml
	signoff run signoff/rovant.toml

# layout of the sensor channel: magic draws it from the kit's generators, klayout adds the
# rppd EXTBlock layer that magic leaves out, then renders the datasheet's picture
export PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/sens_channel.gds

build/layout/sens_channel.gds: layout/sens_channel.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f build/layout/sens_channel.raw.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/sens_channel.tcl >magic.log 2>&1
	@grep -q '^wrote ' build/layout/magic.log || (cat build/layout/magic.log; exit 1)
	$(KLAYOUT_PY) layout/extblock.py build/layout/sens_channel.raw.gds $@

# whole-circuit runs take the capacitance-only extraction with its parallel fingers merged, one device for each
# schematic device: finger by finger it costs more than twice the schematic's run time
extract: build/layout/sens_channel.merged.spice

build/layout/sens_channel.merged.spice: build/layout/sens_channel.gds build/xschem/sens_channel.spice layout/merge_fingers.py
	signoff extract signoff/sens_channel.toml sens_channel
	$(PYTHON) layout/merge_fingers.py build/extracted/sens_channel.spice $@

# outside CI, recorded: the transistor transfer over +-10 nH at every corner, tabulated into doc/transfer.csv.
# signoff sim's status is not used: its rows are read at displacements outside their own points and miss there,
# and the table fails on any run that is missing or gave no figure
TRANSFER_CORNERS := tt slow_cold fast_hot
transfer: netlist build/layout/sens_channel.merged.spice model
	for corner in $(TRANSFER_CORNERS); do \
	  signoff sim signoff/rovant.toml dout --corner $$corner --at dl=-10n,-5n,0,5n,10n -j $(or $(JOBS),2) \
	    --out build/signoff/transfer_$$corner >build/transfer_$$corner.log 2>&1 || true; \
	done
	$(PYTHON) -m rovant.transfer $(foreach corner,$(TRANSFER_CORNERS),build/signoff/transfer_$(corner)) >doc/transfer.csv.new
	mv doc/transfer.csv.new doc/transfer.csv

# once, outside CI: every block's shortest deck and the noise estimate at the crossed corners, and the rows of the
# design failures' table ("Crossed corners") in build/blocks/crossings/table.rst; JOBS ngspice runs at once
crossings: netlist build/layout/sens_channel.merged.spice
	JOBS=$(or $(JOBS),3) benches/blocks/crossings.sh
	$(PYTHON) benches/blocks/crossings_table.py build/blocks/crossings >build/blocks/crossings/table.rst

render: doc/sens_channel_layout.png

doc/sens_channel_layout.png: build/layout/sens_channel.gds layout/render.py
	$(KLAYOUT_PY) layout/render.py $< sens_channel $@ 1200

clean:
	rm -rf build
