* js_core

.subckt js_core IN STROBE VREF IBIAS HOLD_OUT OUTS OUTR HOLD GATE VDDA VSSA
xdriver STROBE GATE VDDA VSSA js_edge_driver
xswitch IN HOLD GATE VSSA js_sampling_switch
xhold HOLD VSSA js_hold_cap
xbuffer HOLD VREF OUTS OUTR HOLD_OUT IBIAS VDDA VSSA js_buffer
.ends js_core
