noise: rail-referred noise per held sample, an estimate from .noise

.include $ROOT/spice/js_core.spice
.include $ROOT/spice/jelly_strobe.spice
.include $ROOT/build/netlist/wires.spice

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the sampled noise is estimated from .noise with the switch
* closed. The thermal noise of switch, mux and attenuator integrated on the hold
* node in track mode is the kT/C that the falling edge freezes, and the
* buffer's own noise at HOLD_OUT adds to it.

* The kit's res_xhigh_po body is a voltage-dependent resistor that .noise
* treats as silent, so the thermal noise of the mirror's gate filter is added
* from kT/C, over the whole band. Its capacitance is measured with a current
* probe well above its corner, and its noise reaches HOLD_OUT at the measured
* gain from the mirror's gate. The bias resistors are res_high_po, which
* .noise counts, from 10 kHz up like every other device.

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

* switch held closed, opened only to measure the hold node
.param strobe_level={vdd} held_level=0.4
vstrobe strobe 0 {strobe_level}
vclk cmp_clk 0 0
vsel test_sel 0 0

xdut vdda vssa vrail vtest vbias ibias test_sel strobe cmp_clk vref hold_out cmp_out jelly_strobe
cload hold_out 0 1p

* capacitance probes, idle outside their own runs
iprobe_island 0 xdut.diva dc 0 ac 0
iprobe_filter 0 xdut.xcore.xbuffer.pgate dc 0 ac 0
iprobe_hold 0 xdut.hold dc 0 ac 0

* The open switch leaves the hold node to its leakage, so a noiseless 10 Mohm
* keeper holds it at the held level while its capacitance is measured. It sits
* at VBIAS before, so it draws no current from the island in the other runs.
vkeep keep_src 0 {held_level}
rkeep keep_src xdut.hold 10meg noisy=0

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
set bias_resistor_uv = "$&bias_resistor_uv"

* measure the island and filter capacitance and the filter's gain
alter @vrail[acmag] = 0
alter @iprobe_island[acmag] = 1
ac lin 1 10e6 10e6
let island_c = 1 / (2 * pi * 10e6 * abs(v(xdut.diva)))
set island_c = "$&island_c"
alter @iprobe_island[acmag] = 0
alter @iprobe_filter[acmag] = 1
ac lin 1 10e6 10e6
let filter_c = 1 / (2 * pi * 10e6 * abs(v(xdut.xcore.xbuffer.pgate)))
let filter_gain = abs(v(hold_out)) / abs(v(xdut.xcore.xbuffer.pgate))
set filter_c = "$&filter_c"
set filter_gain = "$&filter_gain"
alter @iprobe_filter[acmag] = 0

* open the switch with the hold node at its tracked level
op
let held = v(xdut.hold)
set held = "$&held"
alterparam strobe_level = 0
alterparam held_level = $held
reset
alter @vrail[acmag] = 0
alter @iprobe_hold[acmag] = 1
op
if v(xdut.gate) > 0.1 | abs(v(xdut.hold) - $held) > 2m
  echo "error: the hold node is not at its level with the switch open"
  quit 1
end
ac lin 1 100e6 100e6
let hold_c = 1 / (2 * pi * 100e6 * abs(v(xdut.hold)))
set hold_c = "$&hold_c"

* refer the total to the rail
let path_gain = $path_gain
let buffer_gain = $path_gain / $hold_gain
let hold_uv = $hold_uv
let buffer_uv = sqrt(abs($out_uv^2 - (buffer_gain * hold_uv)^2))
* add the silent filter resistors from kT/C
let kelvin = $temp + 273.15
let resistor_uv = sqrt(boltz * kelvin / $filter_c) * $filter_gain * 1e6
let bias_resistor_uv = $bias_resistor_uv

* take kT/C of the hold node where it exceeds the tracked noise
let hold_ktc_uv = sqrt(boltz * kelvin / $hold_c) * 1e6
let sampled_extra_uv = 0
if hold_ktc_uv > hold_uv
  let sampled_extra_uv = sqrt(hold_ktc_uv^2 - hold_uv^2) * buffer_gain
end
let out_total_uv = sqrt($out_uv^2 + resistor_uv^2 + sampled_extra_uv^2)
let rail_noise_mv = out_total_uv / path_gain / 1000
print path_gain buffer_gain hold_uv hold_ktc_uv buffer_uv bias_resistor_uv resistor_uv rail_noise_mv
let island_pf = $island_c * 1e12
let filter_pf = $filter_c * 1e12
let hold_ff = $hold_c * 1e15
print island_pf filter_pf hold_ff
.endc
.end
