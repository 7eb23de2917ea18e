* js_core

.subckt js_core IN STROBE VREF IBIAS HOLD_OUT OUTS OUTR HOLD GATE VDDA VSSA
xdriver STROBE GATE VDDA VSSA js_edge_driver
xswitch IN HOLD GATE VSSA js_sampling_switch
xhold HOLD VSSA js_hold_cap
xbuffer HOLD VREF OUTS OUTR HOLD_OUT IBIAS VDDA VSSA js_buffer
.ends js_core

* estimated core wiring
* The drawn core replaces these estimates by its extracted capacitance, so the
* level above drops this instance once the core has a layout.
.subckt js_core_wires IN HOLD GATE OUTS OUTR VSSA
cin IN VSSA 8f
chold HOLD VSSA 4f
cgate GATE VSSA 10f
couts OUTS VSSA 6f
coutr OUTR VSSA 6f
.ends js_core_wires
