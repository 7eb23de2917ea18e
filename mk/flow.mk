# Counter flow

.PHONY: counter-flow

# Take js_counter through the stock OpenROAD flow and print its slacks and routing violations
counter-flow:
	tclsh flow/counter_flow.tcl
