* js_core

.subckt js_core IN STROBE VREF IBIAS HOLD_OUT OUTS OUTR HOLD GATE VDDA VSSA
xdriver STROBE GATE VDDA VSSA js_edge_driver
xswitch IN HOLD GATE VSSA js_sampling_switch
xhold HOLD VSSA js_hold_cap
xbuffer HOLD VREF OUTS OUTR HOLD_OUT IBIAS VDDA VSSA js_buffer
.ends js_core

* core wiring between the leaves
* The leaves are drawn and extracted, so only the routes that js_core draws
* between them stand here, as a capacitance-only Magic extraction of the drawn
* js_core gave them. Every other net of the core is inside a leaf.
.subckt js_core_wires IN HOLD GATE OUTS OUTR VSSA
chold HOLD VSSA 1f
cgate GATE VSSA 0.6f
.ends js_core_wires
