# Counter image for d_cosim

COUNTER_IMAGE := $(BUILD)/counter/js_counter.vvp

.PHONY: counter

counter: $(COUNTER_IMAGE)

# Compile the counter for Icarus, loaded by ngspice through ivlng
$(COUNTER_IMAGE): rtl/js_counter.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<
