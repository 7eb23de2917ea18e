# jelly-strobe build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build

LEAVES := $(basename $(notdir $(wildcard xschem/js_*.sch)))
NETLISTS := $(addprefix $(BUILD)/netlist/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlists test symbols clean

all: netlists counter layout

netlists: $(NETLISTS) $(BUILD)/netlist/js_front_end.spice $(BUILD)/netlist/wires.spice $(BUILD)/netlist/jelly_strobe.spice

# Netlist each leaf as a subcircuit
# xschem exits 1 with no netlist when HOME has no .xschem, so make it first.
$(BUILD)/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

# Run the measurement tests
test:
	tclsh tests/run.tcl

clean:
	rm -rf $(BUILD)

include mk/counter.mk
include mk/layout.mk
include mk/wires.mk

# Type out the symbols of the front-end cells from their port lists
symbols:
	tclsh xschem/symbol.tcl js_attenuator IN:inout DIV:inout VBIAS:inout VSSA:inout
	tclsh xschem/symbol.tcl js_attenuator_pair INA:inout DIVA:inout INB:inout DIVB:inout VBIAS:inout VSSA:inout
	tclsh xschem/symbol.tcl js_rail_input IN:inout OUT:inout
	tclsh xschem/symbol.tcl js_test_mux IN0:inout IN1:inout SEL:in OUT:inout VDDA:inout VSSA:inout
	tclsh xschem/symbol.tcl js_sampling_switch IN:inout OUT:inout GATE:in VSSA:inout
	tclsh xschem/symbol.tcl js_edge_driver IN:in OUT:out VDDA:inout VSSA:inout

include mk/crossings.mk
include mk/flow.mk
include mk/plots.mk
include mk/model_records.mk
