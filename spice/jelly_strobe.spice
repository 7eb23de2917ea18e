* jelly_strobe

.subckt jelly_strobe VDDA VSSA VRAIL VTEST VBIAS IBIAS TEST_SEL STROBE CMP_CLK VREF HOLD_OUT CMP_OUT

* front end, rail and tester paths to the mux
xfront VRAIL VTEST VBIAS TEST_SEL MUX DIVA DIVB RAILIN VDDA VSSA js_front_end

* sampling core
xcore MUX STROBE VREF IBIAS HOLD_OUT OUTS OUTR HOLD GATE VDDA VSSA js_core
xcore_wires MUX STROBE VREF IBIAS HOLD_OUT OUTS OUTR HOLD GATE VDDA VSSA js_core_wires

* comparator on the follower outputs
xcmp OUTS OUTR CMP_CLK CMP_OUT VDDA VSSA js_comparator

* route loads from the drawn layout, in build/netlist/wires.spice
xwires VDDA VSSA VRAIL VTEST VBIAS IBIAS TEST_SEL STROBE CMP_CLK VREF HOLD_OUT CMP_OUT MUX DIVA DIVB RAILIN OUTS OUTR HOLD GATE jelly_strobe_wires
.ends jelly_strobe

* front end as drawn
.subckt js_front_end VRAIL VTEST VBIAS TEST_SEL MUX DIVA DIVB RAILIN VDDA VSSA
xrail_input VRAIL RAILIN js_rail_input
xattenuators RAILIN DIVA VTEST DIVB VBIAS VSSA js_attenuator_pair
xmux DIVA DIVB TEST_SEL MUX VDDA VSSA js_test_mux
.ends js_front_end
