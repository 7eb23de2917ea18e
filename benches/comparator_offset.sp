comparator_offset systematic offset of the comparator alone at its inputs

* Inputs at the follower outputs' common mode for the supply
* The comparator bench reads 0.84 V at tt and ss_hot and 0.63 V at ff_hot,
* the only corner at 1.98 V. Held at 0.84 V, ff_hot drives both pair drains
* down to the tail before the latch regenerates, and its trip point then
* moves by millivolts with the solver's settings.
.param vcm={vdd > 1.9 ? 0.63 : 0.84} preset=0.01 after_high=0 after_low=0

* Input difference, one value for each clock
* The schematic repeats its last decision up to 0.28 mV past the trip point
* at tt, so each run presets a high decision and probes, then presets a low
* one and probes again. The offset is the middle of the two trip points.
* Each value changes in the middle of a reset phase.
vcommon cm 0 {vcm}
vplus inp cm pwl(0 {preset / 2} 8n {preset / 2} 8.1n {after_high / 2} 18n {after_high / 2}
+ 18.1n {-preset / 2} 28n {-preset / 2} 28.1n {after_low / 2})
vminus cm inn pwl(0 {preset / 2} 8n {preset / 2} 8.1n {after_high / 2} 18n {after_high / 2}
+ 18.1n {-preset / 2} 28n {-preset / 2} 28.1n {after_low / 2})

* Supply, and a clock at 100 MHz rising at 1, 11, 21, 31 and 41 ns
vdda vdda 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)

xdut inp inn clk out vdda 0 js_comparator
cout out 0 10f

.control
set num_threads=1

* Declare the scalars in the constant plot so that they outlive each analysis
let high_low = -0.01
let high_high = 0.01
let low_low = -0.01
let low_high = 0.01
let probe_high = 0
let probe_low = 0
let probe_count = 0
let half = 0
let first = -10
let second = -10
let third = -10
let fourth = -10
let failures = 0
let width_uv = 0
let trip_high_mv = 0
let trip_low_mv = 0
let offset_mv = 0

* Bisect both trip points from 20 mV to 10 uV
* The first two runs probe both ends of the range. Every decision is read
* from OUT at the rising clock edge that follows it.
while probe_count < 13
  let probe_high = (high_low + high_high) / 2
  let probe_low = (low_low + low_high) / 2
  if probe_count = 0
    let probe_high = high_low
    let probe_low = low_low
  end
  if probe_count = 1
    let probe_high = high_high
    let probe_low = low_high
  end
  alterparam after_high = $&probe_high
  alterparam after_low = $&probe_low
  reset
  save v(vdda) v(clk) v(out)
  tran 10p 41.5n 0 100p
  let half = v(vdda)[0] / 2
  let first = -10
  let second = -10
  let third = -10
  let fourth = -10
  meas tran first find v(out) when v(clk)=$&half rise=2
  meas tran second find v(out) when v(clk)=$&half rise=3
  meas tran third find v(out) when v(clk)=$&half rise=4
  meas tran fourth find v(out) when v(clk)=$&half rise=5

  * Check that every read ran and that both presets took
  if first < -1 | second < -1 | third < -1 | fourth < -1
    echo "comparator_offset: a decision was not read"
    let failures = failures + 1
  end
  if first < half | third > half
    echo "comparator_offset: a preset decision came out wrong"
    let failures = failures + 1
  end

  * Check that the end probes bracket both trip points
  if probe_count = 0 & (second > half | fourth > half)
    echo "comparator_offset: a trip point lies below the search range"
    let failures = failures + 1
  end
  if probe_count = 1 & (second < half | fourth < half)
    echo "comparator_offset: a trip point lies above the search range"
    let failures = failures + 1
  end

  * Narrow both intervals
  if probe_count > 1
    if second > half
      let high_high = probe_high
    else
      let high_low = probe_high
    end
    if fourth > half
      let low_high = probe_low
    else
      let low_low = probe_low
    end
  end
  let width_uv = (high_high - high_low) * 1e6
  echo "comparator_offset: after high $&probe_high V, after low $&probe_low V, interval $&width_uv uV"
  let probe_count = probe_count + 1
end

* Take the offset from the middle of the two trip points
let trip_high_mv = (high_low + high_high) / 2 * 1000
let trip_low_mv = (low_low + low_high) / 2 * 1000
let offset_mv = (trip_high_mv + trip_low_mv) / 2
echo "comparator_offset: trips at $&trip_high_mv mV after a high decision and $&trip_low_mv mV after a low one"
if failures > 0
  echo "comparator_offset: $&failures runs were unread, wrongly preset or out of range"
  let offset_mv = 1000
end
echo "offset_mv = $&offset_mv"
.endc
.end
