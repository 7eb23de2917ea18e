droop: held sample over 40 ns at the fast hot corner

.include $ROOT/spice/js_core.spice
.include $ROOT/spice/jelly_strobe.spice
.include $ROOT/build/netlist/wires.spice

.param width=2n edge=100p

* supplies and bench bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vbias vbias_src 0 0.4
rbias vbias_src vbias 1k
ibias ibias 0 20u
vref vref_src 0 0.42
rref vref_src vref 1k

* The rail keeps moving during the hold, so feedthrough of the divided node
* through the open switch counts in the droop.
vrail rail_src 0 dc 1.8 sin(1.8 0.02 250e6)
rrail rail_src vrail 50
vtest test_src 0 0.9
rtest test_src vtest 50

* one strobe, then a long hold
vstrobe strobe_src 0 pwl(0 {vdd} {width} {vdd} {width+edge} 0)
rstrobe strobe_src strobe 50
vclk cmp_clk 0 0
vsel test_sel 0 0

xdut vdda vssa vrail vtest vbias ibias test_sel strobe cmp_clk vref hold_out cmp_out jelly_strobe
cload hold_out 0 1p

.control
set num_threads=1
save v(xdut.hold) v(hold_out)
tran 5p 46n 0 20p

* measure from 1 ns after the edge
meas tran start_v find v(xdut.hold) at=3.1n
let window = v(xdut.hold)
let t = time
let inside = (t ge 3.1n) * (t le 43.1n)
let deviation = abs(window - start_v) * inside
let droop_mv = vecmax(deviation) * 1000
meas tran end_v find v(xdut.hold) at=43.1n
let net_mv = (end_v - start_v) * 1000
print droop_mv net_mv
.endc
.end
