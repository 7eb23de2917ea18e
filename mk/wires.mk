# Route loads and the LVS schematic of jelly_strobe

WIRES_FOLDER := $(BUILD)/wires
CORE_NETLISTS := $(addprefix $(BUILD)/netlist/,$(addsuffix .spice,js_edge_driver js_sampling_switch js_hold_cap js_buffer))

# Extract the drawn hierarchy and write the wire subcircuits from it
# Old extractions go first, so that a cell Magic skipped cannot be read.
$(BUILD)/netlist/wires.spice: $(BUILD)/layout/jelly_strobe.mag scripts/wires_extract.tcl scripts/wires.tcl \
		spice/js_core.spice spice/jelly_strobe.spice $(NETLISTS)
	rm -rf $(WIRES_FOLDER)
	mkdir -p $(WIRES_FOLDER) $(@D)
	cp $(BUILD)/layout/*.mag $(WIRES_FOLDER)/
	cd $(WIRES_FOLDER) && $(MAGIC) $(abspath scripts/wires_extract.tcl) </dev/null
	tclsh scripts/wires.tcl $(WIRES_FOLDER) $@ $(NETLISTS)

# Gather the leaves, js_core, js_front_end and jelly_strobe for LVS
# The wire instances stay out, because ideal capacitors fail LVS.
$(BUILD)/netlist/jelly_strobe.spice: $(CORE_NETLISTS) $(BUILD)/netlist/js_comparator.spice \
		$(BUILD)/netlist/js_front_end.spice spice/js_core.spice spice/jelly_strobe.spice
	printf '%s\n' '* jelly_strobe LVS schematic, gathered by the build (mk/wires.mk) from the leaf' \
		'* netlists, spice/js_core.spice and spice/jelly_strobe.spice without the wire instances' > $@.tmp
	cat $(CORE_NETLISTS) $(BUILD)/netlist/js_comparator.spice >> $@.tmp
	sed -n '/^\.subckt js_core /,/^\.ends js_core/p' spice/js_core.spice >> $@.tmp
	cat $(BUILD)/netlist/js_front_end.spice >> $@.tmp
	sed -n '/^\.subckt jelly_strobe /,/^\.ends jelly_strobe/p' spice/jelly_strobe.spice \
		| grep -v '_wires$$' >> $@.tmp
	@grep -q '^\.ends js_core' $@.tmp || { echo "no js_core subcircuit"; exit 1; }
	@grep -q '^\.ends jelly_strobe' $@.tmp || { echo "no jelly_strobe subcircuit"; exit 1; }
	@! grep -q '_wires' $@.tmp || { echo "a wire subcircuit is left in $@"; exit 1; }
	mv $@.tmp $@
