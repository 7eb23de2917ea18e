comparator decision, delay and current at 100 MHz

.include $ROOT/spice/js_core.spice
.include $ROOT/spice/jelly_strobe.spice
.include $ROOT/build/netlist/wires.spice
.include $ROOT/benches/front_end.spice

.param hold_level=0.4 vref_low=0.4 vref_high=0.4

* Supplies and bias
vdda vdda 0 {vdd}
vbuffer_supply buffer_vdda 0 {vdd}
ibias ibias 0 20u

* Clock through 50 ohm, first rising edge at 5 ns
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50

* Quiet hold node at the held level, as in the offset bench
vhold hold_source 0 {hold_level}
rhold hold_source hold 1k
xhold hold 0 js_hold_cap

* Reference alternating about the trip point every cycle
* Change it in the middle of the reset phase so it has settled when the next
* evaluation starts.
vref vref_source 0 pwl(0 {vref_low} 11n {vref_low} 11.1n {vref_high} 21n {vref_high} 21.1n {vref_low}
+ 31n {vref_low} 31.1n {vref_high} 41n {vref_high} 41.1n {vref_low} 51n {vref_low} 51.1n {vref_high}
+ 61n {vref_high} 61.1n {vref_low} 71n {vref_low} 71.1n {vref_high})
rref vref_source vref 50

* Follower pair into the comparator, OUTS and OUTR loaded as in use
xbuffer hold vref outs outr hold_out ibias buffer_vdda 0 js_buffer
cload hold_out 0 1p
xcore_wires 0 0 vref ibias hold_out outs outr hold 0 buffer_vdda 0 js_core_wires
xtop_wires vdda 0 0 0 0 ibias 0 0 clk vref hold_out out 0 0 0 0 outs outr hold 0 jelly_strobe_wires

* Device under test
xdut outs outr clk out vdda 0 js_comparator

* Counter input and wire
cout out 0 10f

.control
set num_threads=1

* Declare the scalars in the constant plot so that they outlive each analysis
let held = 0
let low = 0
let high = 0
let trip = 0
let failures = 0
let half = 0
let delay_ns = 99
let delay_small_ns = 99
let ok = 0
let ok_small = 0
let current_ua = 0
let input_cm = 0
let probe_count = 0
let probe = 0
let decision = 0
let vref_below = 0
let vref_above = 0
let worst = 0
let decided = 0

* Find the held level of the strobed front end
* The first strobe leaves the same pedestal as every later one, and the
* island moves to its own steady level only over tau_b. So two strobes set
* the length of this run, and the island's shortfall from VBIAS over the
* second period is added to the held sample.
echo "comparator: strobing the front end"
save xfront.hold xfront.diva front_vbias
tran 5p 20n 0 20p
let front_held = -1
let front_island = -1
let front_bias = -1
meas tran front_held find v(xfront.hold) at=19.8n
meas tran front_island avg v(xfront.diva) from=9.9n to=19.9n
meas tran front_bias avg v(front_vbias) from=9.9n to=19.9n
if front_held <= 0 | front_island <= 0 | front_bias <= 0
  echo "error: held level not measured"
  quit 1
end
let held = front_held + front_bias - front_island
echo "held_v = $&held"
alterparam hold_level = $&held
alterparam front_strobe_delay = 1

* Bisect the reference to the path's trip point, from 40 mV to 10 uV
* Each probe decides three times at one reference and reads the third
* decision in the reset phase after it. These 14 probes and the two 85 ns
* runs below set the length of the deck. The step may grow to 100 ps between
* clock edges, which gives the same trip point in a third of the time.
let low = held - 0.02
let high = held + 0.02
while probe_count < 14
  let probe = (low + high) / 2
  if probe_count = 0
    let probe = low
  end
  if probe_count = 1
    let probe = high
  end
  alterparam vref_low = $&probe
  alterparam vref_high = $&probe
  reset
  save v(vdda) v(out)
  tran 10p 35n 0 100p
  let half = v(vdda)[0] / 2
  let decision = -10
  meas tran decision find v(out) at=34.9n
  if decision < -1
    echo "comparator: no decision measured at $&probe V"
    let failures = failures + 1
  end
  if probe_count = 0 & decision < half
    echo "comparator: the trip point lies below the search range"
    let failures = failures + 1
  end
  if probe_count = 1 & decision > half
    echo "comparator: the trip point lies above the search range"
    let failures = failures + 1
  end
  if probe_count > 1
    if decision > half
      let low = probe
    else
      let high = probe
    end
  end
  let probe_count = probe_count + 1
end
let trip = (low + high) / 2
let trip_offset_mv = (trip - held) * 1000
echo "trip_offset_mv = $&trip_offset_mv"

* Decide 1 mV and 0.1 mV inputs about the trip point, alternating in sign
foreach size_mv 1 0.1
  let vref_below = trip - $size_mv * 0.5e-3
  let vref_above = trip + $size_mv * 0.5e-3
  alterparam vref_low = $&vref_below
  alterparam vref_high = $&vref_above
  reset
  save v(vdda) v(clk) v(out) v(outs) v(outr) i(vdda)
  echo "comparator: deciding $size_mv mV"
  tran 10p 85n 0 100p
  let half = v(vdda)[0] / 2

  * Preset every figure so a measure that fails is caught
  let rise2 = -1
  let fall3 = -1
  let rise4 = -1
  let fall5 = -1
  let rise6 = -1
  let fall7 = -1
  let out2 = -1
  let out3 = 10
  let out4 = -1
  let out5 = 10
  let out6 = -1
  let out7 = 10
  let supply = 1

  * Measure CLK rise to OUT change in cycles 2 to 7
  meas tran rise2 trig v(clk) val=$&half td=20n rise=1 targ v(out) val=$&half td=20n rise=1
  meas tran fall3 trig v(clk) val=$&half td=30n rise=1 targ v(out) val=$&half td=30n fall=1
  meas tran rise4 trig v(clk) val=$&half td=40n rise=1 targ v(out) val=$&half td=40n rise=1
  meas tran fall5 trig v(clk) val=$&half td=50n rise=1 targ v(out) val=$&half td=50n fall=1
  meas tran rise6 trig v(clk) val=$&half td=60n rise=1 targ v(out) val=$&half td=60n rise=1
  meas tran fall7 trig v(clk) val=$&half td=70n rise=1 targ v(out) val=$&half td=70n fall=1

  * Sample OUT late in the next reset phase, where the SR latch holds it
  meas tran out2 find v(out) at=34.9n
  meas tran out3 find v(out) at=44.9n
  meas tran out4 find v(out) at=54.9n
  meas tran out5 find v(out) at=64.9n
  meas tran out6 find v(out) at=74.9n
  meas tran out7 find v(out) at=84.9n

  * Average the supply over six whole cycles
  meas tran supply avg i(vdda) from=20n to=80n
  meas tran outs_level avg v(outs) from=20n to=80n
  meas tran outr_level avg v(outr) from=20n to=80n

  * Check that every delay lies inside its own evaluation phase
  let delays = vector(6)
  let delays[0] = rise2
  let delays[1] = fall3
  let delays[2] = rise4
  let delays[3] = fall5
  let delays[4] = rise6
  let delays[5] = fall7
  let worst = vecmax(delays)
  let least = vecmin(delays)
  let decided = 1
  if least <= 0
    echo "comparator: a delay measure failed at $size_mv mV"
    let decided = 0
  end
  if worst >= 5e-9
    echo "comparator: OUT did not change within the evaluation phase at $size_mv mV"
    let decided = 0
  end

  * Score the decisions against the input sign
  if out2 < half | out4 < half | out6 < half
    let decided = 0
  end
  if out3 > half | out5 > half | out7 > half
    let decided = 0
  end
  if decided = 0
    echo "comparator: wrong or missing decisions at $size_mv mV"
    let worst = 99e-9
  end

  if $size_mv = 1
    let delay_ns = worst * 1e9
    let ok = decided
    let current_ua = -supply * 1e6
    let input_cm = 0.5 * (outs_level + outr_level)
  else
    let delay_small_ns = worst * 1e9
    let ok_small = decided
  end
end

* Void both delays when the trip point was not found
if failures > 0
  echo "comparator: $&failures probes were unmeasured or out of range"
  let delay_ns = 99
  let delay_small_ns = 99
end
echo "input_cm_v = $&input_cm"
echo "delay_ns = $&delay_ns"
echo "decision_ok = $&ok"
echo "delay_small_ns = $&delay_small_ns"
echo "decision_small_ok = $&ok_small"
echo "current_ua = $&current_ua"
.endc
.end
