# Layout of the sampling core, the front end, the comparator and the macro

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CORE_CELLS := js_edge_driver js_sampling_switch js_hold_cap js_buffer js_core
FRONT_CELLS := js_attenuator_pair js_test_mux js_rail_input
LAYOUTS := $(addprefix $(BUILD)/layout/,$(addsuffix .mag,$(CORE_CELLS)))
FRONT_LAYOUTS := $(addprefix $(BUILD)/layout/,$(addsuffix .mag,$(FRONT_CELLS)))

.PHONY: layout layout-png

layout: $(BUILD)/layout/jelly_strobe.mag $(BUILD)/lef/jelly_strobe.lef

# Draw the leaves and js_core in Magic
# Old cells go first, so a script that stops early leaves a cell missing.
$(BUILD)/layout/js_core.mag: layout/js_core.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $(LAYOUTS) $(@D)/js_core.gds
	cd $(@D) && $(MAGIC) $(abspath $<) </dev/null
	@for cell in $(CORE_CELLS); do test -s $(@D)/$$cell.mag || { echo "no layout for $$cell"; exit 1; }; done

# Draw each front-end leaf, their placement and the comparator from its own script
$(FRONT_LAYOUTS) $(BUILD)/layout/js_front_end.mag $(BUILD)/layout/js_comparator.mag: $(BUILD)/layout/%.mag: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && $(MAGIC) $(abspath $<) </dev/null
	@test -s $@ || { echo "no layout for $*"; exit 1; }
$(BUILD)/layout/js_front_end.mag: $(FRONT_LAYOUTS)

# Draw the macro's top cell over its drawn blocks
$(BUILD)/layout/jelly_strobe.mag: layout/jelly_strobe.tcl layout/draw.tcl $(BUILD)/layout/js_core.mag \
		$(BUILD)/layout/js_front_end.mag $(BUILD)/layout/js_comparator.mag
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && $(MAGIC) $(abspath $<) </dev/null
	@test -s $@ || { echo "no layout for jelly_strobe"; exit 1; }

# Write the macro's LEF, pins on their metal and the rest obstruction
$(BUILD)/lef/jelly_strobe.lef: layout/jelly_strobe_lef.tcl $(BUILD)/layout/jelly_strobe.mag
	@mkdir -p $(@D)
	rm -f $@ $(BUILD)/layout/jelly_strobe.lef
	cd $(BUILD)/layout && $(MAGIC) $(abspath $<) </dev/null
	mv $(BUILD)/layout/jelly_strobe.lef $@
	@test -s $@ || { echo "no LEF for jelly_strobe"; exit 1; }

# Gather the front end's leaves and its subcircuit from the top level for LVS
FRONT_NETLISTS := $(addprefix $(BUILD)/netlist/,$(addsuffix .spice,$(FRONT_CELLS)))
$(BUILD)/netlist/js_front_end.spice: $(FRONT_NETLISTS) spice/jelly_strobe.spice
	cat $(FRONT_NETLISTS) > $@
	sed -n '/^\.subckt js_front_end/,/^\.ends js_front_end/p' spice/jelly_strobe.spice >> $@
	@grep -q '^\.ends js_front_end' $@ || { echo "no js_front_end subcircuit"; exit 1; }

# Draw the pictures of js_core, js_front_end, js_comparator and the macro in doc/, kept out of all
# Magic rasterises each flattened cell to a PPM, and ImageMagick's convert
# makes the PNG.
layout-png: $(BUILD)/layout/jelly_strobe.mag
	for cell in js_core js_front_end js_comparator jelly_strobe; do \
		(cd $(BUILD)/layout && PLOT_CELL=$$cell $(MAGIC) $(abspath doc/layout_plot.tcl) </dev/null) || exit 1; \
		convert $(BUILD)/layout/$$cell.ppm doc/$$cell.png || exit 1; \
	done
