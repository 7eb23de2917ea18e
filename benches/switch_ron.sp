switch_ron on-resistance of the sampling switch at full gate drive

* The source sits at the hold level and the drain 10 mV above it, with the
* gate held at VDDA through 50 ohm.

.param vhold=0.42 vds=0.01

vdda vdda 0 {vdd}
vgate gate_src 0 {vdd}
rgate gate_src gate 50
vdrain drain 0 {vhold+vds}
vsource source 0 {vhold}
xdut drain source gate 0 js_sampling_switch

.control
set num_threads=1
let ron_ohm = 0

* Take R_on from the operating point
op
let ron_ohm = (v(drain) - v(source)) / abs(i(vdrain))
if ron_ohm <= 0
  echo "error: no current through the switch"
  quit 1
end
echo "ron_ohm = $&ron_ohm"
.endc
.end
