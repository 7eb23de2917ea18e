comparator path offset at the hold node by reference bisection

.include $ROOT/spice/js_core.spice
.include $ROOT/spice/jelly_strobe.spice
.include $ROOT/build/netlist/wires.spice
.include $ROOT/benches/front_end.spice

.param hold_level=0.4 vref_level=0.4

* Supplies and bias
vsupply vdda 0 {vdd}
ibias ibias 0 20u

* Quiet hold node at the held level
* The 1 kohm source clears each kickback well before the next clock, so every
* decision starts from the same hold level. The mean offset depends on this
* impedance through the kickback.
vhold hold_source 0 {hold_level}
rhold hold_source hold 1k
xhold hold 0 js_hold_cap

* Reference from the bench
vref vref_source 0 {vref_level}
rref vref_source vref 50

* Buffer pair into the comparator, loaded as in use
xbuffer hold vref outs outr hold_out ibias vdda 0 js_buffer
cload hold_out 0 1p
xcomparator outs outr clk out vdda 0 js_comparator
cout out 0 10f
xcore_wires 0 0 vref ibias hold_out outs outr hold 0 vdda 0 js_core_wires
xtop_wires vdda 0 0 0 0 ibias 0 0 clk vref hold_out out 0 0 0 0 outs outr hold 0 jelly_strobe_wires

* Comparator clock at 100 MHz through 50 ohm, rising at 2, 12 and 22 ns
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_source clk 50

.control
set num_threads=1

* Find the held level of the strobed front end
* The first strobe leaves the same pedestal as every later one, and the
* island moves to its own steady level only over tau_b. So two strobes set
* the length of this run, and the island's shortfall from VBIAS over the
* second period is added to the held sample.
echo "offset: strobing the front end"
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
let low = held - 0.025
let high = held + 0.025
echo "held_v = $&held"

* Keep the search state in variables, since each tran opens a new plot
* and takes the vectors of the last one out of scope.
set hold_level = "$&held"
set low = "$&low"
set high = "$&high"
set range_low = $low
set range_high = $high
alterparam hold_level = $hold_level
alterparam front_strobe_delay = 1
set failures = 0
set disagreed = ( )

* Bisect the reference in 8 steps from 50 mV to 0.2 mV
* A 0.2 mV interval adds under 0.06 mV rms to a sigma near 5 mV, and saves a
* probe in each of the 120 mismatch samples of a sign-off. The first clock
* only settles the SR latch from its operating point. The second and third
* decisions are read in the reset phase after each clock. These probes set
* the length of a sample, and the step may grow to 100 ps between clock
* edges. A 10 ps cap takes three times as long and finds the same trip point.
repeat 8
  let middle = ($low + $high) / 2
  set probe = "$&middle"
  alterparam vref_level = $probe
  reset
  save v(vdda) v(out)
  tran 10p 29n 0 100p
  let half = v(vdda)[0] / 2
  let second = -10
  let third = -10
  meas tran second find v(out) at=21n
  meas tran third find v(out) at=29n
  if second < -1
    echo "offset: no decision measured at $probe V"
    let failed = $failures + 1
    set failures = "$&failed"
  end
  if third < -1
    echo "offset: no decision measured at $probe V"
    let failed = $failures + 1
    set failures = "$&failed"
  end
  let agreement = (second - half) * (third - half)
  if agreement < 0
    set disagreed = ( $disagreed $probe )
  end
  if third > half
    set low = $probe
  else
    set high = $probe
  end
  let width_mv = ($high - $low) * 1000
  echo "offset: reference $probe V reads $&third V, interval $&width_mv mV"
end

* Probe an end of the range that the bisection never moved
* A trip point outside the range leaves one end in place, and so does one in
* the last interval next to that end, so only such an end is decided. The
* bisection grid is the same either way.
set ends = ( )
if $low = $range_low
  set ends = ( $ends $range_low )
end
if $high = $range_high
  set ends = ( $ends $range_high )
end
foreach probe $ends
  alterparam vref_level = $probe
  reset
  save v(vdda) v(out)
  tran 10p 29n 0 100p
  let half = v(vdda)[0] / 2
  let second = -10
  let third = -10
  meas tran second find v(out) at=21n
  meas tran third find v(out) at=29n
  if second < -1
    echo "offset: no decision measured at $probe V"
    let failed = $failures + 1
    set failures = "$&failed"
  end
  if third < -1
    echo "offset: no decision measured at $probe V"
    let failed = $failures + 1
    set failures = "$&failed"
  end
  let agreement = (second - half) * (third - half)
  if agreement < 0
    set disagreed = ( $disagreed $probe )
  end
  if $probe = $range_low
    if third < half
      echo "offset: the trip point lies below the search range"
      let failed = $failures + 1
      set failures = "$&failed"
    end
  else
    if third > half
      echo "offset: the trip point lies above the search range"
      let failed = $failures + 1
      set failures = "$&failed"
    end
  end
end

let trip = ($low + $high) / 2
let offset_mv = (trip - $hold_level) * 1000

* Accept a disagreement between clocks only at the trip point itself
* The latch keeps under 0.1 mV of memory from one decision to the next, so
* the second and third clocks may differ within that distance of the trip.
foreach level $disagreed
  let distance_mv = abs($level - trip) * 1000
  echo "offset: clocks disagree at $level V, $&distance_mv mV from the trip point"
  if distance_mv > 0.5
    let failed = $failures + 1
    set failures = "$&failed"
  end
end

if $failures > 0
  echo "offset: $failures decisions were unmeasured, out of range or inconsistent"
  let offset_mv = 1000
end
echo "offset_mv = $&offset_mv"
.endc
.end
