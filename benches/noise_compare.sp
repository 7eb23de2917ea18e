noise_compare: rail-referred noise of the compare readout, an estimate

.include $ROOT/spice/js_core.spice
.include $ROOT/spice/jelly_strobe.spice
.include $ROOT/build/netlist/wires.spice

* The comparator decides on OUTS minus OUTR. ngspice has no periodic noise
* analysis, so the figure is an estimate from .noise on that difference, taken
* with the switch open, the hold node at its held level and the comparator in
* reset, plus the noise that the hold node carries when the switch opens.
* Reset is the comparator's state up to the CMP_CLK rise, and its input pair
* then loads OUTS and OUTR with the least gate capacitance, so the follower
* poles sit highest and the estimate errs high. The comparator's own noise
* during the decision is not in the figure.

* The readout spectrum is weighted by sinc^2(pi f T), the transfer of an
* average over the comparator's integration window T. The window runs from the
* CMP_CLK rise at half supply until the latch nodes OUTM and OUTP have fallen,
* on average, by a tenth of the supply, when the cross-coupled pair takes over.
* It comes from one strobe and one clock of a short transient, which also
* gives the held level.

* The held sample carries the tracked noise of switch, mux and island, frozen
* by the falling edge. It is taken as kT/C of the hold node where that exceeds
* the tracked noise from .noise. That kT/C holds the switch and mux alone, so
* the island term adds kT/C of the island for the bias resistor. The mirror's
* gate filter, silent in .noise, drives both current sources alike and
* cancels in the difference.

.param strobe_level={vdd} held_level=0.4 vref_level=0.42 edge=100p

* supplies and bench bias
* VREF is bypassed at the pin, as a tester's reference would be, so that its
* 1 kohm adds no noise of its own to the readout.
vdda vdda 0 {vdd}
vssa vssa 0 0
vbias vbias_src 0 0.4
rbias vbias_src vbias 1k
ibias ibias 0 20u
vref vref_src 0 {vref_level}
rref vref_src vref 1k
cref vref 0 100p

* rail through 50 ohm, quiet tester pin
vrail rail_src 0 dc 1.8 ac 1
rrail rail_src vrail 50
vtest test_src 0 0.9
rtest test_src vtest 50

* switch closed, then one strobe fall and one clock 1 ns later
vstrobe strobe_src 0 pwl(0 {strobe_level} 0.5n {strobe_level} {0.5n+edge} 0)
rstrobe strobe_src strobe 50
cstrobe strobe 0 0.5p
vclk clk_src 0 pwl(0 0 1.5n 0 {1.5n+edge} {vdd})
rclk clk_src cmp_clk 50
vsel test_sel 0 0

xdut vdda vssa vrail vtest vbias ibias test_sel strobe cmp_clk vref hold_out cmp_out jelly_strobe
cload hold_out 0 1p

* capacitance probes, idle outside their own runs
iprobe_hold 0 xdut.hold dc 0 ac 0
iprobe_island 0 xdut.diva dc 0 ac 0

* The open switch leaves the hold node to its leakage, which pulls it to a few
* tens of millivolts in an operating point. A noiseless 10 Mohm keeper holds
* it at the held level, with its corner far below the comparator's band.
vkeep keep_src 0 {held_level}
rkeep keep_src xdut.hold 10meg noisy=0

.control
set num_threads=1

* Declare the results in the constant plot
let supply = 0
let diff_gain = 0
let hold_gain = 0
let tracked_hold_uv = 0
let island_c = 0
let window = 0
let held = 0
let hold_c = 0
let readout_uv = 0
let readout_full_uv = 0
let outs_open = 0
let outr_open = 0

* Check the operating point of the poly resistors
op
let diva_dc = v(xdut.diva)
let hold_dc = v(xdut.hold)
let supply = v(vdda)
echo "diva_dc_v = $&diva_dc"
if abs(diva_dc - 0.4) > 0.05 | abs(hold_dc - diva_dc) > 0.01
  echo "error: false operating point at the divided node"
  quit 1
end

* Find the path gain from the rail to OUTS minus OUTR at 1 MHz
echo "measuring the path gain"
ac lin 1 1e6 1e6
let diff_gain = abs(v(xdut.outs) - v(xdut.outr))
let hold_gain = abs(v(xdut.hold))

* Find the tracked noise of the hold node
noise v(xdut.hold) vrail dec 20 10e3 20e9
let tracked_hold_uv = onoise_total * 1e6

* Find the island capacitance well above the high-pass corner
alter @vrail[acmag] = 0
alter @iprobe_island[acmag] = 1
ac lin 1 10e6 10e6
let island_c = 1 / (2 * pi * 10e6 * abs(v(xdut.diva)))
alter @iprobe_island[acmag] = 0
alter @vrail[acmag] = 1

* Time the integration window after one strobe
echo "timing the comparator's integration window"
tran 2p 2.5n 0 5p
let latch = (v(xdut.xcmp.outm) + v(xdut.xcmp.outp)) / 2
let half = supply / 2
let latch_level = 0.9 * supply
let clock_rise = -1
let latch_fall = -1
let held = -1
meas tran clock_rise when v(cmp_clk) = half rise=1
meas tran latch_fall when latch = latch_level fall=1
meas tran held find v(xdut.hold) at=1.5n
if clock_rise < 0 | latch_fall < clock_rise | held < 0
  echo "error: integration window or held level not measured"
  quit 1
end
let window = latch_fall - clock_rise

* Open the switch and set the hold node and VREF to the held level
alterparam strobe_level = 0
alterparam held_level = $&held
alterparam vref_level = $&held
reset
alter @vrail[acmag] = 0
alter @iprobe_hold[acmag] = 1
op
let gate_dc = v(xdut.gate)
let hold_open = v(xdut.hold)
let outs_open = v(xdut.outs)
let outr_open = v(xdut.outr)
if gate_dc > 0.1 | abs(hold_open - held) > 2m
  echo "error: the hold node is not at its held level with the switch open"
  quit 1
end

* Find the hold node capacitance with the switch open
ac lin 1 100e6 100e6
let hold_c = 1 / (2 * pi * 100e6 * abs(v(xdut.hold)))
alter @iprobe_hold[acmag] = 0
alter @vrail[acmag] = 1

* Integrate the readout spectrum, whole and over the window
echo "integrating the readout noise"
noise v(xdut.outs, xdut.outr) vrail dec 50 10e3 20e9
setplot previous
let x = pi * frequency * window
let density = onoise_spectrum^2
let windowed = density * (sin(x) / x)^2
let last = length(frequency) - 1
let step = frequency[1, last] - frequency[0, last - 1]
let full_sum = (density[1, last] + density[0, last - 1]) / 2 * step
let windowed_sum = (windowed[1, last] + windowed[0, last - 1]) / 2 * step
let readout_full_uv = sqrt(mean(full_sum) * last) * 1e6
let readout_uv = sqrt(mean(windowed_sum) * last) * 1e6

* Add the held sample from kT/C
let kelvin = $temp + 273.15
let hold_ktc_uv = sqrt(boltz * kelvin / hold_c) * 1e6
let sampled_uv = tracked_hold_uv
if hold_ktc_uv > tracked_hold_uv
  let sampled_uv = hold_ktc_uv
end
let island_uv = sqrt(boltz * kelvin / island_c) * 1e6
let follower_gain = diff_gain / hold_gain
let held_uv = sqrt(sampled_uv^2 + island_uv^2) * follower_gain

* Refer the total to the rail
let total_uv = sqrt(readout_uv^2 + held_uv^2)
let compare_noise_mv = total_uv / diff_gain / 1000
let readout_rail_mv = readout_uv / diff_gain / 1000
let held_rail_mv = held_uv / diff_gain / 1000
let window_ps = window * 1e12
let hold_ff = hold_c * 1e15
let island_pf = island_c * 1e12
echo "held_v = $&held"
echo "outs_v = $&outs_open"
echo "outr_v = $&outr_open"
echo "diff_gain = $&diff_gain"
echo "follower_gain = $&follower_gain"
echo "window_ps = $&window_ps"
echo "hold_ff = $&hold_ff"
echo "island_pf = $&island_pf"
echo "tracked_hold_uv = $&tracked_hold_uv"
echo "hold_ktc_uv = $&hold_ktc_uv"
echo "island_uv = $&island_uv"
echo "readout_full_uv = $&readout_full_uv"
echo "readout_uv = $&readout_uv"
echo "held_uv = $&held_uv"
echo "readout_rail_mv = $&readout_rail_mv"
echo "held_rail_mv = $&held_rail_mv"
echo "compare_noise_mv = $&compare_noise_mv"
.endc
.end
