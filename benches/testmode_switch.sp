testmode_switch: held level across a TEST_SEL change

.include $ROOT/spice/js_core.spice
.include $ROOT/spice/jelly_strobe.spice
.include $ROOT/build/netlist/wires.spice

.param tstrobe=10n width=1n edge=100p tswitch=105n

* supplies and bench bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vbias vbias_src 0 0.4
rbias vbias_src vbias 1k
ibias ibias 0 20u
vref vref_src 0 0.34
rref vref_src vref 1k

* quiet rail and tester pin through 50 ohm
vrail rail_src 0 1.8
rrail rail_src vrail 50
vtest test_src 0 0.9
rtest test_src vtest 50

* strobes and comparator clock keep running across the change
vstrobe strobe_src 0 pulse({vdd} 0 {width} {edge} {edge} {tstrobe-width-edge} {tstrobe})
rstrobe strobe_src strobe 50
vclk clk_src 0 pulse(0 {vdd} {width+1n} {edge} {edge} 4n {tstrobe})
rclk clk_src cmp_clk 50

* TEST_SEL rises during a hold phase
vsel sel_src 0 pwl(0 0 {tswitch} 0 {tswitch+edge} {vdd})
rsel sel_src test_sel 50

xdut vdda vssa vrail vtest vbias ibias test_sel strobe cmp_clk vref hold_out cmp_out jelly_strobe
cload hold_out 0 1p

.control
set num_threads=1
save v(xdut.hold) v(xdut.diva) v(xdut.divb)
tran 5p 200n 0 20p

* average five held samples before and after the change
let before = 0
let after = 0
let k = 0
while k < 5
  let early = 55e-9 + k * 10e-9
  let late = 155e-9 + k * 10e-9
  let held_early = -1
  let held_late = -1
  meas tran held_early find v(xdut.hold) at=$&early
  meas tran held_late find v(xdut.hold) at=$&late
  if held_early < 0 | held_late < 0
    echo "error: held level not measured"
    quit 1
  end
  let before = before + held_early / 5
  let after = after + held_late / 5
  let k = k + 1
end
meas tran diva_level find v(xdut.diva) at=199n
meas tran divb_level find v(xdut.divb) at=199n
let signed_step_mv = (after - before) * 1000
let switch_step_mv = abs(signed_step_mv)
print before after signed_step_mv switch_step_mv diva_level divb_level
.endc
.end
