* jelly_strobe

.subckt jelly_strobe VDDA VSSA VRAIL VTEST VBIAS IBIAS TEST_SEL STROBE CMP_CLK VREF HOLD_OUT CMP_OUT

* front end, rail and tester paths to the mux
xfront VRAIL VTEST VBIAS TEST_SEL MUX DIVA DIVB RAILIN VDDA VSSA js_front_end

* sampling core
xcore MUX STROBE VREF IBIAS HOLD_OUT OUTS OUTR HOLD GATE VDDA VSSA js_core
xcore_wires MUX HOLD GATE OUTS OUTR VSSA js_core_wires

* comparator on the follower outputs
xcmp OUTS OUTR CMP_CLK CMP_OUT VDDA VSSA js_comparator

xwires RAILIN DIVA DIVB MUX OUTS OUTR CMP_OUT VSSA jelly_strobe_wires
.ends jelly_strobe

* front end as drawn
.subckt js_front_end VRAIL VTEST VBIAS TEST_SEL MUX DIVA DIVB RAILIN VDDA VSSA
xrail_input VRAIL RAILIN js_rail_input
xattenuators RAILIN DIVA VTEST DIVB VBIAS VSSA js_attenuator_pair
xmux DIVA DIVB TEST_SEL MUX VDDA VSSA js_test_mux
.ends js_front_end

* top-level wiring
* The front-end routes come from a capacitance-only Magic extraction of the
* drawn js_front_end (layout/js_front_end.tcl), each net's parent-level
* capacitance lumped to VSSA, since its other ends are quiet nodes. MUX
* onwards is an estimate until the top cell is drawn.
.subckt jelly_strobe_wires RAILIN DIVA DIVB MUX OUTS OUTR CMP_OUT VSSA
crailin RAILIN VSSA 2.2f
cdiva DIVA VSSA 3.5f
cdivb DIVB VSSA 4.0f
cmux MUX VSSA 6f
couts OUTS VSSA 8f
coutr OUTR VSSA 8f
cout CMP_OUT VSSA 5f
.ends jelly_strobe_wires

