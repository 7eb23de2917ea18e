* jelly_strobe

.subckt jelly_strobe VDDA VSSA VRAIL VTEST VBIAS IBIAS TEST_SEL STROBE CMP_CLK VREF HOLD_OUT CMP_OUT

* rail input resistor, matched to the tester's 50 ohm
xrail_input VRAIL RAILIN js_rail_input

* attenuators, rail and tester, drawn as one matched pair
xattenuators RAILIN DIVA VTEST DIVB VBIAS VSSA js_attenuator_pair

* test mux at the divided nodes
xmux DIVA DIVB TEST_SEL MUX VDDA VSSA js_test_mux

* sampling core
xcore MUX STROBE VREF IBIAS HOLD_OUT OUTS OUTR HOLD GATE VDDA VSSA js_core
xcore_wires MUX HOLD GATE OUTS OUTR VSSA js_core_wires

* comparator on the follower outputs
xcmp OUTS OUTR CMP_CLK CMP_OUT VDDA VSSA js_comparator

xwires DIVA DIVB MUX OUTS OUTR CMP_OUT VSSA jelly_strobe_wires
.ends jelly_strobe

* estimated top-level wiring
.subckt jelly_strobe_wires DIVA DIVB MUX OUTS OUTR CMP_OUT VSSA
cdiva DIVA VSSA 6f
cdivb DIVB VSSA 6f
cmux MUX VSSA 6f
couts OUTS VSSA 8f
coutr OUTR VSSA 8f
cout CMP_OUT VSSA 5f
.ends jelly_strobe_wires

