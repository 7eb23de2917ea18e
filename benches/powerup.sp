powerup: supply current and held level after power-up

.include $ROOT/spice/js_core.spice
.include $ROOT/spice/jelly_strobe.spice
.include $ROOT/build/netlist/wires.spice

* The strobe period is stretched to 200 ns to keep the run short. The island
* settles with tau_b and the mirror's gate line with its own filter, and
* neither depends on the strobe rate, which only moves the settled level.
* The wait counts from the end of the 1 us ramps, when the strobes start. The
* record runs 80 us from there, the 50 us wait plus five time constants of the
* gate filter at ss_cold (5.5 us), so that its last 2 us stand for the settled
* state. The deck fails if the record still drifts at its end.
.param ramp=1u tstrobe=200n width=1n edge=100p wait=50u record=80u
.csparam ramp={ramp} tstrobe={tstrobe} width={width} edge={edge} wait={wait} record={record} supply={vdd}

* supplies and bench bias, ramped from zero
vdda vdda_src 0 pwl(0 0 {ramp} {vdd})
rvdda vdda_src vdda 1
vssa vssa 0 0
vbias vbias_src 0 pwl(0 0 {ramp} 0.4)
rbias vbias_src vbias 1k
vref vref_src 0 pwl(0 0 {ramp} 0.42)
rref vref_src vref 1k

* The bias sink ramps with the supply but cannot pull IBIAS below ground,
* like a bench source at its compliance limit.
bibias ibias 0 i = 20u * min(time / {ramp}, 1) * tanh(max(v(ibias), 0) / 50m)

* The tile rail is already up, so the island starts a whole VBIAS below its
* level.
vrail rail_src 0 1.8
rrail rail_src vrail 50
vtest test_src 0 0.9
rtest test_src vtest 50

* strobes from the end of the ramps, comparator idle in reset
vstrobe strobe_src 0 pulse(0 {vdd} {ramp} {edge} {edge} {width} {tstrobe})
rstrobe strobe_src strobe 50
cstrobe strobe 0 0.5p
vclk cmp_clk 0 0
vsel test_sel 0 0

xdut vdda vssa vrail vtest vbias ibias test_sel strobe cmp_clk vref hold_out cmp_out jelly_strobe
cload hold_out 0 1p

.control
set num_threads=1

* Declare the results in the constant plot
let count = floor(record / tstrobe)
let current = vector(count)
let held = vector(count)
let stop = ramp + record
let pgate_start = 1
let diva_start = 1
let pgate_peak = 0
let diva_end = 0

* Run the power-up
echo "running $&count strobes after the ramps"
save v(xdut.hold) v(xdut.diva) v(xdut.xcore.xbuffer.pgate) v(vdda_src) v(vdda)
tran 1n $&stop 0 20n

* Check the starting point and the settled bias
let pgate_start = v(xdut.xcore.xbuffer.pgate)[0]
let diva_start = v(xdut.diva)[0]
let pgate_peak = vecmax(abs(v(xdut.xcore.xbuffer.pgate)))
let diva_end = v(xdut.diva)[length(time) - 1]
echo "pgate_peak_v = $&pgate_peak"
echo "diva_end_v = $&diva_end"
if abs(pgate_start) > 1m | abs(diva_start) > 1m | pgate_peak > supply + 0.1 | abs(diva_end - 0.4) > 0.05
  echo "error: false operating point on the poly resistors"
  quit 1
end

* Resample on the 1 ns grid
* The supply current through the 1 ohm source stands for the follower
* current. The mirror sets it all, the two followers carry three quarters of
* it, and the extracted buffer has no device names to probe.
let source = v(vdda_src) - v(vdda)
let hold = v(xdut.hold)
linearize source hold

* Take one sample a strobe, the level 3 ns after the STROBE fall and the
* current as its mean over the whole strobe period
let period = floor(tstrobe / 1e-9 + 0.5)
let k = 0
while k < count
  let index = floor((ramp + k * tstrobe + 2 * edge + width + 3e-9) / 1e-9 + 0.5)
  let start = floor((ramp + k * tstrobe) / 1e-9 + 0.5)
  let current[k] = abs(mean(source[start, start + period - 1]))
  let held[k] = hold[index]
  let k = k + 1
end

* Take the settled values from the last 2 us
let tail = floor(2e-6 / tstrobe)
let last = count - 1
let current_settled = mean(current[last - tail + 1, last])
let held_settled = mean(held[last - tail + 1, last])

* Check that the record has settled
* Over its last 10 us the record must move by less than a tenth of each row's
* limit, or the settled values above are not settled.
let early = last - floor(10e-6 / tstrobe)
let current_drift_pct = abs(mean(current[early - tail + 1, early]) / current_settled - 1) * 100
let held_drift_mv = abs(mean(held[early - tail + 1, early]) - held_settled) * 1000
echo "current_drift_pct = $&current_drift_pct"
echo "held_drift_mv = $&held_drift_mv"
if current_drift_pct > 0.1 | held_drift_mv > 0.05
  echo "error: record too short to settle"
  quit 1
end

* Compare with the settled values at the wait
* Both are averaged over five strobes, because the step control scatters
* single samples of the held level by some tens of microvolts.
let at_wait = floor(wait / tstrobe + 0.5)
let current_error_pct = abs(mean(current[at_wait - 2, at_wait + 2]) / current_settled - 1) * 100
let level_error_mv = abs(mean(held[at_wait - 2, at_wait + 2]) - held_settled) * 1000

* Find when each figure last left its row's limit
let current_last = 0
let level_last = 0
let k = 2
while k < count - 2
  if abs(mean(current[k - 2, k + 2]) / current_settled - 1) > 0.01
    let current_last = k
  end
  if abs(mean(held[k - 2, k + 2]) - held_settled) > 0.5e-3
    let level_last = k
  end
  let k = k + 1
end

* Report
let wait_us = wait * 1e6
let settled_current_ua = current_settled * 1e6
let current_settle_us = (current_last + 1) * tstrobe * 1e6
let level_settle_us = (level_last + 1) * tstrobe * 1e6
echo "wait_us = $&wait_us"
echo "settled_current_ua = $&settled_current_ua"
echo "settled_level_v = $&held_settled"
echo "current_error_pct = $&current_error_pct"
echo "level_error_mv = $&level_error_mv"
echo "current_settle_us = $&current_settle_us"
echo "level_settle_us = $&level_settle_us"
.endc
.end
