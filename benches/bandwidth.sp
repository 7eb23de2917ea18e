bandwidth: equivalent-time step response through the tester attenuator

.include $ROOT/spice/js_core.spice
.include $ROOT/spice/jelly_strobe.spice

* The strobe runs 5 ps slower than the tester's square wave, so each strobe
* lands 5 ps later on the step: 220 strobes sweep 1.1 ns of equivalent time,
* from about 0.2 ns ahead of the sampling edge, which trails the STROBE fall by
* the driver's delay. The step is 0.4 V, the largest the tester may apply.
.param tsquare=8n tstrobe=8.005n width=1n edge=100p
.param first_edge={width+0.6n} step_low=0.7 step_high=1.1 square=0


* supplies and bench bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vbias vbias_src 0 0.4
rbias vbias_src vbias 1k
ibias ibias 0 20u
vref vref_src 0 0.42
rref vref_src vref 1k

* quiet rail, tester step through 50 ohm
vrail rail_src 0 1.8
rrail rail_src vrail 50
* The quiet record steps once to the square wave's mean at its first edge, so
* both records carry the same slow bias-network transient.
vtest test_src 0 pulse({step_low} {square ? step_high : (step_low+step_high)/2}
+ {first_edge} 20p 20p {square ? tsquare/2-20p : 1} {square ? tsquare : 2})
rtest test_src vtest 50

* strobes start high, so the operating point ties the hold node
vstrobe strobe_src 0 pulse({vdd} 0 {width} {edge} {edge} {tstrobe-width-edge} {tstrobe})
rstrobe strobe_src strobe 50
vclk cmp_clk 0 0
vsel sel_src 0 {vdd}
rsel sel_src test_sel 50

xdut vdda vssa vrail vtest vbias ibias test_sel strobe cmp_clk vref hold_out cmp_out jelly_strobe
cload hold_out 0 1p

.control
set num_threads=1
set wr_singlescale
save v(strobe_src) v(test_src) v(hold_out)

* run quiet and step records with identical strobes
tran 2p 1.763u 0 10p
wrdata quiet.dat v(strobe_src) v(test_src) v(hold_out)
destroy all
alterparam square=1
reset
tran 2p 1.763u 0 10p
wrdata step.dat v(strobe_src) v(test_src) v(hold_out)
.endc
.end
