# Layout of the sampling core and the front end

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CORE_CELLS := js_edge_driver js_sampling_switch js_hold_cap js_buffer js_core
FRONT_CELLS := js_attenuator_pair js_test_mux js_rail_input
LAYOUTS := $(addprefix $(BUILD)/layout/,$(addsuffix .mag,$(CORE_CELLS)))
FRONT_LAYOUTS := $(addprefix $(BUILD)/layout/,$(addsuffix .mag,$(FRONT_CELLS)))

.PHONY: layout layout-png

layout: $(BUILD)/layout/js_core.mag $(BUILD)/layout/js_front_end.mag

# Draw the leaves and js_core in Magic
# Old cells go first, so a script that stops early leaves a cell missing.
$(BUILD)/layout/js_core.mag: layout/js_core.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $(LAYOUTS) $(@D)/js_core.gds
	cd $(@D) && $(MAGIC) $(abspath $<) </dev/null
	@for cell in $(CORE_CELLS); do test -s $(@D)/$$cell.mag || { echo "no layout for $$cell"; exit 1; }; done

# Draw each front-end leaf, and then their placement, from its own script
$(FRONT_LAYOUTS) $(BUILD)/layout/js_front_end.mag: $(BUILD)/layout/%.mag: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && $(MAGIC) $(abspath $<) </dev/null
	@test -s $@ || { echo "no layout for $*"; exit 1; }
$(BUILD)/layout/js_front_end.mag: $(FRONT_LAYOUTS)

# Gather the front end's leaves and its subcircuit from the top level for LVS
FRONT_NETLISTS := $(addprefix $(BUILD)/netlist/,$(addsuffix .spice,$(FRONT_CELLS)))
$(BUILD)/netlist/js_front_end.spice: $(FRONT_NETLISTS) spice/jelly_strobe.spice
	cat $(FRONT_NETLISTS) > $@
	sed -n '/^\.subckt js_front_end/,/^\.ends js_front_end/p' spice/jelly_strobe.spice >> $@
	@grep -q '^\.ends js_front_end' $@ || { echo "no js_front_end subcircuit"; exit 1; }

# Draw the pictures of js_core and js_front_end in doc/, kept out of all
# Magic rasterises each flattened cell to a PPM, and ImageMagick's convert
# makes the PNG.
layout-png: $(BUILD)/layout/js_core.mag $(BUILD)/layout/js_front_end.mag
	for cell in js_core js_front_end; do \
		(cd $(BUILD)/layout && PLOT_CELL=$$cell $(MAGIC) $(abspath doc/layout_plot.tcl) </dev/null) || exit 1; \
		convert $(BUILD)/layout/$$cell.ppm doc/$$cell.png || exit 1; \
	done
