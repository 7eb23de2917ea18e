buffer bench

* Supplies and bias
vsupply vdda 0 {vdd}
ibias ibias 0 dc 20u ac 1u

* Hold node driven through the sampling switch, held on
* Run the steps first and start the sine once they have settled, so one transient serves both.
vstep step 0 dc 0.42 pulse(0.42 0.44 2n 100p 100p 10n 100n)
vsine source step dc 0 sin(0 10m 250meg 24n)
rsource source switch_in 50
vgate gate 0 {vdd}
xswitch switch_in gate hold 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xhold hold 0 js_hold_cap

* Reference through the same source impedance
vref vref_source 0 dc 0.42
rref vref_source vref 50

* Buffer and its loads
xdut hold vref outs outr hold_out ibias vdda 0 js_buffer
xload_outs outs 0 sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85 MF=1
xload_outr outr 0 sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85 MF=1
xload_out hold_out 0 sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 MF=1

.control
set num_threads=1
save vdda hold outs outr hold_out ibias xdut.pgate vsupply#branch @m.xdut.xm2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xm2.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xm2.msky130_fd_pr__pfet_01v8[vth]

* Sweep the held level
echo "sweeping the hold level"
dc vstep 0.38 0.52 0.005
meas dc outs_low find v(outs) at=0.41
meas dc outs_high find v(outs) at=0.43
meas dc hold_low find v(hold) at=0.41
meas dc hold_high find v(hold) at=0.43
meas dc out_low find v(hold_out) at=0.41
meas dc out_high find v(hold_out) at=0.43
meas dc outs_nominal find v(outs) at=0.42
meas dc outr_nominal find v(outr) at=0.42
meas dc out_nominal find v(hold_out) at=0.42
meas dc outs_top find v(outs) at=0.5
meas dc vdd_top find v(vdda) at=0.5
meas dc vds_top find @m.xdut.xm2.msky130_fd_pr__pfet_01v8[vds] at=0.5
meas dc vdsat_top find @m.xdut.xm2.msky130_fd_pr__pfet_01v8[vdsat] at=0.5
meas dc vgs_top find @m.xdut.xm2.msky130_fd_pr__pfet_01v8[vgs] at=0.5
meas dc vth_top find @m.xdut.xm2.msky130_fd_pr__pfet_01v8[vth] at=0.5
meas dc pgate_nominal find v(xdut.pgate) at=0.42
meas dc ibias_nominal find v(ibias) at=0.42
let gain = (outs_high - outs_low) / (hold_high - hold_low)
let gain_out = (out_high - out_low) / (hold_high - hold_low)
let supply_gap = vdd_top - outs_top
let headroom = abs(vds_top) - abs(vdsat_top)
let overdrive = abs(vgs_top) - abs(vth_top)
let pair_offset = 1000 * (outs_nominal - outr_nominal)
let gate_line_drop = 1000 * (ibias_nominal - pgate_nominal)
echo "gain = $&gain"
echo "gain_out = $&gain_out"
echo "outs_v = $&outs_nominal"
echo "outr_v = $&outr_nominal"
echo "hold_out_v = $&out_nominal"
echo "pair_offset_mv = $&pair_offset"
echo "outs_gap_v = $&supply_gap"
echo "headroom_v = $&headroom"
echo "source_overdrive_v = $&overdrive"
echo "pgate_v = $&pgate_nominal"
echo "gate_line_drop_mv = $&gate_line_drop"

* Find the mirror gate filter corner
echo "measuring the gate line filter"
ac dec 20 100 100meg
let filter = vm(xdut.pgate) / vm(ibias)
meas ac filter_corner when filter=0.7071 fall=1
let filter_khz = filter_corner / 1e3
echo "filter_corner_khz = $&filter_khz"

* Step the held level up and back down, then run the sine
echo "stepping the hold level and running the 250 MHz sine"
tran 1p 44n 0 1p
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
