driver_fall fall of the switch gate through the effective-aperture slice

* The slice runs from B, where R_on is twice its full-drive value, down to
* A on V_th, both found on a copy of the switch with its source at the hold
* level. The driver sees the switch it drives, with the hold capacitor on
* the switch output and 50 ohm on its input, and a strobe with 100 ps edges.

.param vhold=0.42 vds=0.01

vdda vdda 0 {vdd}

* Switch copy for the R_on sweep
xsweep sweep_drain sweep_source sweep_gate 0 js_sampling_switch
vdrain sweep_drain 0 {vhold+vds}
vsource sweep_source 0 {vhold}
vgate sweep_gate 0 0

* Driver into the switch and the hold capacitor
vstrobe strobe_src 0 pulse({vdd} 0 1n 100p 100p 2n 4n)
rstrobe strobe_src strobe 50
xdut strobe gate vdda 0 js_edge_driver
xswitch mux hold gate 0 js_sampling_switch
xhold hold 0 js_hold_cap
vmux mux_src 0 {vhold}
rmux mux_src mux 50

.control
set num_threads=1
let vfull = 0
let vds = 0
let n = 0
let k = 0
let kmax = 1
let vth = 0
let vb = 0
let ron_full = 0
let slice_ps = 0
let fall_ps = 0

* Sweep R_on against gate voltage
dc vgate 0 2 2m
let vg = v(sweep_gate)
let vds = v(sweep_drain)[0] - v(sweep_source)[0]
let cond = abs(i(vdrain)) / vds
let ron = 1 / cond
let gm = deriv(cond)
let vfull = v(vdda)[0]
let n = length(vg)
meas dc ron_at_full find ron at=$&vfull
let ron_full = ron_at_full

* Take V_th from the peak transconductance
let k = 1
while k < n - 1
  if gm[k] > gm[kmax]
    let kmax = k
  end
  let k = k + 1
end
let vth = vg[kmax] - cond[kmax] / gm[kmax] - vds / 2

* Take B where R_on is twice its full-drive value
let excess = ron - 2 * ron_full
meas dc vb_found find v(sweep_gate) when excess=0 cross=last
let vb = vb_found
if vb <= vth
  echo "error: no slice above V_th"
  quit 1
end

* Time the falling gate through the slice and from 90 to 10 %
tran 1p 5n 0 1p
meas tran tb when v(gate)=$&vb fall=1
meas tran ta when v(gate)=$&vth fall=1
let vhigh = 0.9 * vfull
let vlow = 0.1 * vfull
meas tran t90 when v(gate)=$&vhigh fall=1
meas tran t10 when v(gate)=$&vlow fall=1
let slice_ps = (ta - tb) * 1e12
let fall_ps = (t10 - t90) * 1e12
if slice_ps <= 0 | fall_ps <= 0
  echo "error: the gate did not fall through the slice"
  quit 1
end
echo "vth_v = $&vth"
echo "vb_v = $&vb"
echo "slice_ps = $&slice_ps"
echo "fall_ps = $&fall_ps"
.endc
.end
