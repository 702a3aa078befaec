# ---------------------------------------------------------------------------
# Makefile : netlists, cosimulation objects, benches and tests
# ---------------------------------------------------------------------------

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build
CELLS    := $(basename $(notdir $(wildcard schematic/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
PYTHON   ?= python3

.PHONY: all netlists cosim test unit signoff loop loop-whole loop-behavioural clean
all: netlists cosim

# ---------------------------------------------------------------------------
# xschem leaf netlists
# ---------------------------------------------------------------------------

netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: schematic/%.sch | $(BUILD)/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(BUILD)/netlist -N $*.spice $<
	test -s $@

$(BUILD)/netlist $(BUILD)/cosim $(HOME)/.xschem:
	mkdir -p $@

# ---------------------------------------------------------------------------
# Modulator for d_cosim (Icarus)
# ---------------------------------------------------------------------------

cosim: $(BUILD)/cosim/mash

$(BUILD)/cosim/mash: rtl/mash111.sv benches/cosim/mash_cosim.sv | $(BUILD)/cosim
	iverilog -g2012 -o $@ $^

# ---------------------------------------------------------------------------
# Main job and tests
# ---------------------------------------------------------------------------

# closed loop on transistors at typical
loop: all
	signoff sim signoff/pll.toml loop --corner typical

# one transient with every block on transistors, at typical
loop-whole: all
	$(PYTHON) benches/loop.py --folder $(BUILD)/loop-whole --whole --loop-us 5.5

# the loop with every cell behavioural, for debugging only
loop-behavioural: all
	$(PYTHON) benches/loop.py --folder $(BUILD)/loop-behavioural \
	    --behavioural pfd,chargepump,loopfilter,preset_switch,bias,vco,vco_stage,vco_vi,vco_buffer,divider,outbuf,cal_filter,cal_comparator

unit: cosim
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/pll.toml

test: unit signoff
	cat signoff/pending

clean:
	rm -rf $(BUILD)
