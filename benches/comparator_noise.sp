comparator_noise: decisions of the comparator about its trip point

.include $ROOT/spice/js_core.spice
.include $ROOT/spice/jelly_strobe.spice
.include $ROOT/build/netlist/wires.spice
.include comparator_noise_sources.spice

* ngspice devices are silent in a transient, so the comparator's channel
* noise comes from seeded noise current sources across its input pair and
* its latch pairs. comparator_noise_sources.spice, written by the command
* that runs this deck, sizes each from the device's own .noise and follows
* the device's gm through the cycle. The decisions over a slow ramp of INN
* form the S-curve whose width is the comparator's input-referred noise.

* The command sets OUTS and OUTR at the follower outputs' levels with the
* hold node at its held level, from its compare readout run. Each input is
* fed through 1 kohm, about the follower's output resistance (0.79 kohm at
* tt), with the core and top-level wiring and 80 fF for the follower's own
* output capacitance, so kickback and input settling are as in use. The
* extracted follower pair itself is left out, because its 67 fingers add no
* noise in a transient and slowed the run.
.param outs_level=0.9 outr_level=0.85 offset=0 span=2m cycles=800 period=4n
.param noise_on=0

* Supplies
vsupply vdda 0 {vdd}

* Quiet OUTS, and OUTR ramped across the trip point over the record
vouts outs_source 0 {outs_level}
routs outs_source outs 1k
vinn outr_source 0 pwl(0 {outr_level + offset - span} {2.0013n + cycles * period} {outr_level + offset + span})
routr outr_source outr 1k
couts_follower outs 0 80f
coutr_follower outr 0 80f
xcore_wires 0 0 0 0 0 outs outr 0 0 vdda 0 js_core_wires
xtop_wires vdda 0 0 0 0 0 0 0 clk 0 0 out 0 0 0 0 outs outr 0 0 jelly_strobe_wires

* Device under test, loaded by the counter's input and wire
xcomparator outs outr clk out vdda 0 js_comparator
cout out 0 10f

* Comparator clock through 50 ohm, first rise at 2 ns
* The clock edges sit 1.3 ps off the round figures, because edges on the
* noise sources' 20 ps grid stopped the transient with its step too small.
vclk clk_source 0 pulse(0 {vdd} 2.0013n 100p 100p {period / 2 - 100p} {period})
rclk clk_source clk 50

.control
set num_threads=1
set wr_singlescale

* Declare the search state in the constant plot so that it outlives each tran
let half = 0
let decision = 0
let low = -5m
let high = 5m
let probe = 0
let probes = 0
let trip = 0
let trip_mv = 0

* Bisect OUTR to the noiseless trip point, from 5 mV to 10 uV
* Each probe holds OUTR still, decides three times and reads the third
* decision late in the reset phase after it.
echo "comparator_noise: finding the trip point"
while probes < 10
  let probe = (low + high) / 2
  alterparam offset = $&probe
  alterparam span = 0
  reset
  save v(vdda) v(out)
  tran 10p 13.8n 0 100p
  let half = v(vdda)[0] / 2
  let decision = -10
  meas tran decision find v(out) at=13.8n
  if decision < -1
    echo "error: no decision measured at OUTR offset $&probe V"
    quit 1
  end
  if decision > half
    let low = probe
  else
    let high = probe
  end
  let probes = probes + 1
end
let trip = (low + high) / 2
let trip_mv = trip * 1000
echo "trip_offset_mv = $&trip_mv"
if abs(trip) > 4.9m
  echo "error: the trip point lies at the edge of the search range"
  quit 1
end

* Ramp OUTR 2 mV either side of the trip point with the noise sources on
* The ramp reaches more than three noise widths each way at every corner,
* and its 5 uV step leaves about 60 decisions on the wrong side. The noise
* sources hold a breakpoint at every sample, so the step may grow to 100 ps
* only in the reset phase, as in the comparator bench.
echo "comparator_noise: running the decisions"
alterparam offset = $&trip
alterparam span = 2m
alterparam noise_on = 1
reset
save v(clk) v(outr_source) v(out) v(vdda)
tran 20p 3.2020u 0 100p
linearize v(clk) v(outr_source) v(out) v(vdda)
wrdata decisions.dat v(clk) v(outr_source) v(out) v(vdda)
.endc
.end
