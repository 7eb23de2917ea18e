noise: rail-referred noise per held sample, an estimate from .noise

.include $ROOT/spice/js_core.spice
.include $ROOT/spice/jelly_strobe.spice

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the sampled noise is estimated from .noise with the switch
* closed. The thermal noise of switch, mux and attenuator integrated on the hold
* node in track mode is the kT/C that the falling edge freezes, and the
* buffer's own noise at HOLD_OUT adds to it.

* The kit's res_xhigh_po body is a voltage-dependent resistor that .noise
* treats as silent, so the thermal noise of the bias resistor and of the
* mirror's gate filter is added from kT/C, over the whole band. The island
* term takes C1 + C2 alone and the filter term its 1.25 pF capacitor, each a
* lower bound of the capacitance that the resistor sees. The filter noise
* reaches OUTS through gm of the follower source over gm of the follower,
* about 1.5, and HOLD_OUT at the buffer's gain.

* supplies and bench bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vbias vbias_src 0 0.4
rbias vbias_src vbias 1k
ibias ibias 0 20u
vref vref_src 0 0.42
rref vref_src vref 1k

* rail through 50 ohm, quiet tester pin
vrail rail_src 0 dc 1.8 ac 1
rrail rail_src vrail 50
vtest test_src 0 0.9
rtest test_src vtest 50

* switch held closed
vstrobe strobe 0 {vdd}
vclk cmp_clk 0 0
vsel test_sel 0 0

xdut vdda vssa vrail vtest vbias ibias test_sel strobe cmp_clk vref hold_out cmp_out jelly_strobe
cload hold_out 0 1p

.control
set num_threads=1

* path gain from the rail at 1 MHz
ac lin 1 1e6 1e6
let path_gain = abs(v(hold_out))
let hold_gain = abs(v(xdut.hold))
set path_gain = "$&path_gain"
set hold_gain = "$&hold_gain"

* noise at HOLD_OUT and at the hold node
noise v(hold_out) vrail dec 20 10e3 20e9
let out_uv = onoise_total * 1e6
set out_uv = "$&out_uv"
noise v(xdut.hold) vrail dec 20 10e3 20e9
let hold_uv = onoise_total * 1e6
set hold_uv = "$&hold_uv"

* bias resistor noise below the high-pass corner
noise v(xdut.diva) vrail dec 20 10 10e3
let bias_resistor_uv = onoise_total * 1e6

* refer the total to the rail
let path_gain = $path_gain
let buffer_gain = $path_gain / $hold_gain
let hold_uv = $hold_uv
let buffer_uv = sqrt(abs($out_uv^2 - (buffer_gain * hold_uv)^2))
* add the silent resistors from kT/C
let kelvin = $temp + 273.15
let island_c = 3.86p
let filter_c = 1.25p
let source_over_follower = 1.5
let island_uv = sqrt(boltz * kelvin / island_c) * 1e6
let filter_uv = sqrt(boltz * kelvin / filter_c) * 1e6 * source_over_follower
let resistor_uv = sqrt(island_uv^2 + filter_uv^2) * buffer_gain

* take kT/C of the 200 fF hold capacitor where it exceeds the tracked noise
let hold_ktc_uv = sqrt(boltz * kelvin / 200f) * 1e6
let sampled_extra_uv = 0
if hold_ktc_uv > hold_uv
  let sampled_extra_uv = sqrt(hold_ktc_uv^2 - hold_uv^2) * buffer_gain
end
let out_total_uv = sqrt($out_uv^2 + resistor_uv^2 + sampled_extra_uv^2)
let rail_noise_mv = out_total_uv / path_gain / 1000
print path_gain buffer_gain hold_uv hold_ktc_uv buffer_uv bias_resistor_uv resistor_uv rail_noise_mv
.endc
.end
