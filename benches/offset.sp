comparator path offset at the hold node by reference bisection

.param vref_level=0.42

* Supplies and bias
vsupply vdda 0 {vdd}
ibias ibias 0 20u

* Quiet hold node at 0.42 V
* The 1 kohm source clears each kickback well before the next clock, so every
* decision starts from the same hold level. The mean offset depends on this
* impedance through the kickback.
vhold hold_source 0 0.42
rhold hold_source hold 1k
xhold hold 0 js_hold_cap

* Reference from the bench
vref vref_source 0 {vref_level}
rref vref_source vref 50

* Buffer pair into the comparator, HOLD_OUT loaded as in use
xbuffer hold vref outs outr hold_out ibias vdda 0 js_buffer
cload hold_out 0 1p
xcomparator outs outr clk out vdda 0 js_comparator
cout out 0 10f

* Comparator clock at 100 MHz through 50 ohm, rising at 2, 12 and 22 ns
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_source clk 50

.control
set num_threads=1
save v(vdda) v(out)

* Keep the search state in variables, since each tran opens a new plot
* and takes the vectors of the last one out of scope.
set hold_level = 0.42
set low = 0.37
set high = 0.47
set failures = 0
set disagreed = ( )

* Decide at both ends of the range
* The first clock only settles the SR latch from its operating point. The
* second and third decisions are read in the reset phase after each clock.
set probe = $low
alterparam vref_level = $probe
reset
tran 10p 29n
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
if third < half
  echo "offset: the trip point lies below the search range"
  let failed = $failures + 1
  set failures = "$&failed"
end

set probe = $high
alterparam vref_level = $probe
reset
tran 10p 29n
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
  echo "offset: the trip point lies above the search range"
  let failed = $failures + 1
  set failures = "$&failed"
end

* Bisect the reference in 10 steps from 100 mV to 0.1 mV
repeat 10
  let middle = ($low + $high) / 2
  set probe = "$&middle"
  alterparam vref_level = $probe
  reset
  tran 10p 29n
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
