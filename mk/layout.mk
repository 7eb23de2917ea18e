# Sampling core layout

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_CELLS := js_edge_driver js_sampling_switch js_hold_cap js_buffer js_core
LAYOUTS := $(addprefix $(BUILD)/layout/,$(addsuffix .mag,$(LAYOUT_CELLS)))

.PHONY: layout layout-png

layout: $(BUILD)/layout/js_core.mag

# Draw the leaves and js_core in Magic
# Old cells go first, so a script that stops early leaves a cell missing.
$(BUILD)/layout/js_core.mag: layout/js_core.tcl
	@mkdir -p $(@D)
	rm -f $(LAYOUTS) $(@D)/js_core.gds
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null
	@for cell in $(LAYOUT_CELLS); do test -s $(@D)/$$cell.mag || { echo "no layout for $$cell"; exit 1; }; done

# Draw the picture of js_core in doc/, kept out of all
# Magic rasterises the flattened cell to a PPM, and ImageMagick's convert
# makes the PNG.
layout-png: $(BUILD)/layout/js_core.mag
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath doc/js_core_plot.tcl) </dev/null
	convert $(BUILD)/layout/js_core.ppm doc/js_core.png
