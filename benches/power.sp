power: whole sampler with a 100 MHz strobe

.include $ROOT/spice/js_core.spice
.include $ROOT/spice/jelly_strobe.spice
.include $ROOT/build/netlist/wires.spice

.param tstrobe=10n width=1n edge=100p
.csparam supply={vdd}

* supplies and bench bias, each on its own source for the power sum
vdda vdda 0 {vdd}
vssa vssa 0 0
vbias vbias_src 0 0.4
rbias vbias_src vbias 1k
ibias ibias 0 20u
vref vref_src 0 0.42
rref vref_src vref 1k

* rail sine through 50 ohm, quiet tester pin
vrail rail_src 0 dc 1.8 sin(1.8 0.02 250e6)
rrail rail_src vrail 50
vtest test_src 0 0.9
rtest test_src vtest 50

* strobe and comparator clock from the bench
vstrobe strobe_src 0 pulse({vdd} 0 {width} {edge} {edge} {tstrobe-width-edge} {tstrobe})
rstrobe strobe_src strobe 50
vclk clk_src 0 pulse(0 {vdd} {width+2n} {edge} {edge} 4n {tstrobe})
rclk clk_src cmp_clk 50
vsel test_sel 0 0

xdut vdda vssa vrail vtest vbias ibias test_sel strobe cmp_clk vref hold_out cmp_out jelly_strobe
cload hold_out 0 1p

.control
set num_threads=1
save i(vdda) i(vbias) i(vref) i(vstrobe) i(vclk) v(strobe_src) v(clk_src)
tran 10p 400n 0 50p

* average over 30 strobe periods after settling
let analog = -i(vdda) * supply
let bias = -i(vbias) * 0.4 - i(vref) * 0.42
let logic = -i(vstrobe) * v(strobe_src) - i(vclk) * v(clk_src)
meas tran analog_w avg analog from=100n to=400n
meas tran bias_w avg bias from=100n to=400n
meas tran logic_w avg logic from=100n to=400n
let supply_ma = analog_w / supply * 1000
let power_mw = (analog_w + bias_w + logic_w) * 1000
print supply_ma power_mw
.endc
.end
