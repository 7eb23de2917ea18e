buffer bench

.include $ROOT/spice/js_core.spice
.include $ROOT/spice/jelly_strobe.spice
.include $ROOT/build/netlist/wires.spice
.include $ROOT/benches/front_end.spice

.param hold_level=0.4

* Supplies and bias
vsupply vdda 0 {vdd}
ibias ibias 0 dc 20u ac 1u

* Hold node driven through the sampling switch, held on
* Run the steps first and start the sine once they have settled, so one transient serves both.
vstep step 0 dc {hold_level} pulse({hold_level} {hold_level+0.02} 2n 100p 100p 10n 100n)
vsine source step dc 0 sin(0 10m 250meg 24n)
rsource source switch_in 50
vgate gate 0 {vdd}
xswitch switch_in hold gate 0 js_sampling_switch
xhold hold 0 js_hold_cap

* Reference through the same source impedance
vref vref_source 0 dc {hold_level}
rref vref_source vref 50

* Buffer and its loads as in the core
xdut hold vref outs outr hold_out ibias vdda 0 js_buffer
xcomparator outs outr 0 comparator_out vdda 0 js_comparator
xcore_wires switch_in 0 vref ibias hold_out outs outr hold gate vdda 0 js_core_wires
xtop_wires vdda 0 0 0 0 ibias 0 0 0 vref hold_out comparator_out switch_in 0 0 0 outs outr hold gate jelly_strobe_wires
cload hold_out 0 1p

.control
set num_threads=1

* Declare the scalars in the constant plot so that they outlive each analysis
let held = 0
let island_shift_mv = 0
let gain_low = 0
let gain_high = 0
let sweep_low = 0
let supply_gap = 0
let held_gap = 0

* Find the held level of the strobed front end
* The first strobe leaves the same pedestal as every later one, and the
* island moves to its own steady level only over tau_b. So two strobes set
* the length of this run, and the island's shortfall from VBIAS over the
* second period is added to the held sample.
echo "strobing the front end"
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
let island_shift_mv = (front_bias - front_island) * 1000
let held = front_held + front_bias - front_island
echo "island_shift_mv = $&island_shift_mv"
echo "held_v = $&held"

* Bias the buffer at the held level, front end left tracking
alterparam hold_level = $&held
alterparam front_strobe_delay = 1
reset
save vdda hold outs outr hold_out ibias xdut.pgate vsupply#branch
let gain_low = held - 0.01
let gain_high = held + 0.01
let sweep_low = held - 0.05

* Sweep the held level
echo "sweeping the hold level"
dc vstep $&sweep_low 0.52 0.005
meas dc outs_low find v(outs) at=$&gain_low
meas dc outs_high find v(outs) at=$&gain_high
meas dc hold_low find v(hold) at=$&gain_low
meas dc hold_high find v(hold) at=$&gain_high
meas dc out_low find v(hold_out) at=$&gain_low
meas dc out_high find v(hold_out) at=$&gain_high
meas dc outs_nominal find v(outs) at=$&held
meas dc outr_nominal find v(outr) at=$&held
meas dc out_nominal find v(hold_out) at=$&held
meas dc outs_top find v(outs) at=0.5
meas dc vdd_top find v(vdda) at=0.5
meas dc pgate_nominal find v(xdut.pgate) at=$&held
meas dc ibias_nominal find v(ibias) at=$&held
let gain = (outs_high - outs_low) / (hold_high - hold_low)
let gain_out = (out_high - out_low) / (hold_high - hold_low)
let supply_gap = vdd_top - outs_top
let held_gap = vdd_top - outs_nominal
let pair_offset = 1000 * (outs_nominal - outr_nominal)
let gate_line_drop = 1000 * (ibias_nominal - pgate_nominal)
echo "gain = $&gain"
echo "gain_out = $&gain_out"
echo "outs_v = $&outs_nominal"
echo "outr_v = $&outr_nominal"
echo "hold_out_v = $&out_nominal"
echo "pair_offset_mv = $&pair_offset"
echo "outs_gap_v = $&supply_gap"
echo "pgate_v = $&pgate_nominal"
echo "gate_line_drop_mv = $&gate_line_drop"

* Estimate the current sources' overdrive from the mirror reference
* An extracted buffer keeps no device names, so Vdsat cannot be probed. The
* reference's gate voltage is read at 20 and 80 uA instead, and by the square
* law the step between them equals the overdrive at 20 uA. The current sources
* share that gate voltage and length, so they have the same overdrive.
echo "estimating the current-source overdrive"
dc ibias 20u 80u 60u
meas dc reference_low find v(ibias) at=20u
meas dc reference_high find v(ibias) at=80u
let overdrive = reference_low - reference_high
let headroom = supply_gap - overdrive
let headroom_held = held_gap - overdrive
echo "source_overdrive_v = $&overdrive"
echo "headroom_v = $&headroom"
echo "headroom_held_v = $&headroom_held"

* Find the mirror gate filter corner
echo "measuring the gate line filter"
ac dec 20 100 100meg
let filter = vm(xdut.pgate) / vm(ibias)
meas ac filter_corner when filter=0.7071 fall=1
let filter_khz = filter_corner / 1e3
echo "filter_corner_khz = $&filter_khz"

* Step the held level up and back down, then run the sine
* The two 10 ns steps and two sine periods set the 44 ns length. A 5 ps
* step cap reads the same settling as a 2 ps one.
echo "stepping the hold level and running the 250 MHz sine"
tran 2p 44n 0 5p
meas tran settled_high find v(hold_out) at=11.9n
meas tran settled_low find v(hold_out) at=21.9n
let rise_error = abs(v(hold_out) - settled_high)
let fall_error = abs(v(hold_out) - settled_low)
meas tran rise_done when rise_error=1m cross=last from=2n to=11.9n
meas tran fall_done when fall_error=1m cross=last from=12n to=21.9n
let settle_rise = (rise_done - 2.05n) * 1e9
let settle_fall = (fall_done - 12.05n) * 1e9
let settle = max(settle_rise, settle_fall)
echo "settle_rise_ns = $&settle_rise"
echo "settle_fall_ns = $&settle_fall"
echo "settle_ns = $&settle"

* Take the lag of OUTS and the supply current from the sine
meas tran hold_mean avg v(hold) from=36n to=44n
meas tran outs_mean avg v(outs) from=36n to=44n
meas tran current avg vsupply#branch from=36n to=44n
meas tran supply avg v(vdda) from=36n to=44n
meas tran hold_rise when v(hold)=hold_mean rise=1 from=36n
meas tran outs_rise when v(outs)=outs_mean rise=1 from=36n
meas tran hold_fall when v(hold)=hold_mean fall=1 from=36n
meas tran outs_fall when v(outs)=outs_mean fall=1 from=36n
let lag = 0.5 * ((outs_rise - hold_rise) + (outs_fall - hold_fall)) * 1e12
let current_ua = -current * 1e6
let power = -current * supply * 1e3
echo "lag_ps = $&lag"
echo "current_ua = $&current_ua"
echo "power_mw = $&power"
.endc
.end
