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

.PHONY: all netlists cosim test unit signoff loop loop-whole loop-behavioural tail-noise clean
all: netlists $(BUILD)/netlist/chargepump_drawn.spice cosim model layout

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

cosim: $(BUILD)/cosim/mash $(BUILD)/cosim/logic

$(BUILD)/cosim/mash: rtl/mash111.sv benches/cosim/mash_cosim.sv | $(BUILD)/cosim
	iverilog -g2012 -o $@ $^

# ---------------------------------------------------------------------------
# Control logic: cosimulated top, logic bench (Verilator) and reset test
# ---------------------------------------------------------------------------

RTL_PKG   := rtl/pll_regs_pkg.sv
RTL       := $(RTL_PKG) $(filter-out $(RTL_PKG),$(sort $(wildcard rtl/*.sv)))
MODEL_SV  := $(wildcard model/*.sv)

.PHONY: logic
logic: $(BUILD)/logic/logic_tb $(BUILD)/logic/reset $(BUILD)/cosim/logic

$(BUILD)/cosim/logic: $(RTL) benches/cosim/logic_cosim.sv | $(BUILD)/cosim
	iverilog -g2012 -s logic_cosim -o $@ $^

$(BUILD)/logic/reset: $(RTL) tests/rtl/tb_logic_reset.sv
	mkdir -p $(@D)
	iverilog -g2012 -s tb_logic_reset -o $@ $^

$(BUILD)/logic/logic_tb: $(RTL) $(MODEL_SV) benches/logic_tb.sv
	mkdir -p $(@D)
	verilator --binary --timing -j 2 --timescale 1fs/1fs -Wno-fatal -Wno-lint -Wno-style \
	    --top-module logic_tb -Mdir $(BUILD)/logic/obj -o logic_tb -y rtl -y model \
	    $(RTL_PKG) model/model_params.sv model/pll_plant.sv benches/logic_tb.sv >$(BUILD)/logic/verilator.log 2>&1
	cp $(BUILD)/logic/obj/logic_tb $@

# ---------------------------------------------------------------------------
# Control logic through the OpenROAD flow, timed at slow and fast
# ---------------------------------------------------------------------------

.PHONY: flow
flow:
	$(PYTHON) benches/flow.py --folder $(BUILD)/flow

# ---------------------------------------------------------------------------
# Loop model around the logic (Verilator), run by model/run.py
# ---------------------------------------------------------------------------

PLANT_SV := model/model_params.sv $(filter-out model/model_params.sv,$(sort $(wildcard model/*.sv)))

.PHONY: model
model: $(BUILD)/model/obj/Vmodel_tb

$(BUILD)/model/obj/Vmodel_tb: $(PLANT_SV) $(RTL_PKG) $(wildcard rtl/*.sv)
	mkdir -p $(BUILD)/model
	verilator --binary --timing -j 2 -O3 --x-assign fast --x-initial fast --timescale 1fs/1fs \
	    -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1" -Wno-fatal -Wno-lint -Wno-style -Wno-SIDEEFFECT \
	    -Wno-ZERODLY --top-module model_tb -Mdir $(BUILD)/model/obj -o Vmodel_tb \
	    $(RTL_PKG) $(filter-out $(RTL_PKG),$(sort $(wildcard rtl/*.sv))) $(PLANT_SV) \
	    >$(BUILD)/model/verilator.log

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

unit: cosim model
	$(PYTHON) -m pytest -q tests

# The drawn pump's run is short and shares no file with the synthesizer's, so it
# runs beside it and its log follows.
signoff: all
	status=0; \
	signoff run signoff/chargepump.toml >$(BUILD)/signoff_chargepump.log 2>&1 & pump=$$!; \
	signoff run signoff/pll.toml || status=1; \
	wait $$pump || status=1; \
	cat $(BUILD)/signoff_chargepump.log; \
	exit $$status

test: unit signoff
	cat signoff/pending

# ---------------------------------------------------------------------------
# Block benches at the crossings of the ranges, outside CI
# ---------------------------------------------------------------------------
# Each bench runs one ngspice at a time, so make -j2 corners runs two. The
# crossings of passives against devices are corners of signoff/corners.toml,
# because --at can't set res and cap.

CORNER_BENCHES := cal div23 divider_step divider_release vco_quick loopfilter pump_pulse pump_enable pump \
                  cal_comparator cal_filter bias bias_noise pfd preset_switch outbuf
CORNERS_OUT    := $(BUILD)/corners
CORNER_TIME    := /usr/bin/time -f 'wall %e s, cpu %U s user %S s system'

.PHONY: corners
corners: $(CORNER_BENCHES:%=corners-%)

corners-%: all
	mkdir -p $(CORNERS_OUT)/$*
	status=0; \
	{ $(CORNER_TIME) signoff sim signoff/pll.toml $* -j 1 --samples 0 --corner slow --at temp=-40 \
	    --out $(CORNERS_OUT)/$*/slow_cold; } > $(CORNERS_OUT)/$*/slow_cold.log 2>&1 || status=1; \
	{ $(CORNER_TIME) signoff sim signoff/pll.toml $* -j 1 --samples 0 --corner fast --at temp=125 \
	    --at vdd=1.71 --out $(CORNERS_OUT)/$*/fast_hot; } > $(CORNERS_OUT)/$*/fast_hot.log 2>&1 || status=1; \
	{ $(CORNER_TIME) signoff sim signoff/corners.toml $* -j 1 --corner slow_passives_low,fast_passives_high \
	    --out $(CORNERS_OUT)/$*/passives; } > $(CORNERS_OUT)/$*/passives.log 2>&1 || status=1; \
	exit $$status

# ---------------------------------------------------------------------------
# Relative noise of the ring's tail current, outside CI
# ---------------------------------------------------------------------------
# .noise of vco_vi and the three stages' tails at five corner points, against
# the ring bias of commit 70c44d1 (about 11 s on five cores).

.PHONY: tail-noise
tail-noise: netlists
	$(PYTHON) benches/tail_noise.py --folder $(BUILD)/tail_noise

# ---------------------------------------------------------------------------
# Oscillator with its ring wire loads doubled, outside CI
# ---------------------------------------------------------------------------
# The vco bench and its configuration are copied into build/, reading a copy
# of spice/vco.spice whose six ring loads (cw1p to cw3n) are doubled.

VCO_WIRE := $(BUILD)/vco_wire

.PHONY: vco-wire
vco-wire: all
	mkdir -p $(VCO_WIRE)
	awk '/^cw[123][pn] /{ $$4 = ($$4 + 0) * 2 "f" } { print }' spice/vco.spice > $(VCO_WIRE)/vco.spice
	sed 's|spice/vco.spice|$(VCO_WIRE)/vco.spice|' benches/vco.sp > $(VCO_WIRE)/vco.sp
	sed 's|benches/vco.sp|$(VCO_WIRE)/vco.sp|' signoff/pll.toml > $(VCO_WIRE)/pll.toml
	signoff sim $(VCO_WIRE)/pll.toml vco -j 1 --corner slow --at temp=-40 --out $(VCO_WIRE)/sim

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------------------
# Charge pump layout (Magic) and its picture
# ---------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUT     := $(BUILD)/layout

.PHONY: layout plot-layout
layout: $(LAYOUT)/chargepump_units.spice

$(LAYOUT)/chargepump.gds: layout/chargepump.tcl
	rm -rf $(LAYOUT)
	mkdir -p $(LAYOUT)
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/chargepump.tcl \
	    </dev/null >magic.log 2>&1
	test -s $(LAYOUT)/chargepump.mag && test -s $@

# The drawn pump's schematic: the sheet without its estimated wire loads
# (Cw), which the extraction replaces
$(BUILD)/netlist/chargepump_drawn.spice: $(BUILD)/netlist/chargepump.spice
	grep -v '^Cw' $< > $@

# Magic's flat extraction through signoff, then parallel units merged for
# simulation. signoff refuses to extract while the extracted key names a file
# that is not there yet, so the extraction reads a copy of the configuration
# without that key.
$(LAYOUT)/chargepump_units.spice: $(LAYOUT)/chargepump.gds $(BUILD)/netlist/chargepump_drawn.spice \
                                  layout/merge_units.py signoff/chargepump.toml
	sed '/^extracted/d' signoff/chargepump.toml > $(LAYOUT)/extract.toml
	signoff extract $(LAYOUT)/extract.toml chargepump
	$(PYTHON) layout/merge_units.py $(BUILD)/extracted/chargepump.spice $@

plot-layout: $(LAYOUT)/chargepump.gds
	$(PYTHON_EXE) layout/plot_chargepump.py --gds $< --out doc/plots/chargepump_layout.png
