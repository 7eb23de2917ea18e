reconstruct: 250 MHz rail sine through the whole sampler

.include $ROOT/spice/js_core.spice
.include $ROOT/spice/jelly_strobe.spice
.include $ROOT/build/netlist/wires.spice

.param tstrobe=12.04n width=1n edge=100p amplitude=0 frequency=250e6

* Tighten the charge tolerance of the step control
* At the default of 10 fC, every capacitor's charge error passes, so the step
* on the sub-femtofarad route couplings went unchecked and each held sample
* scattered by 0.07 to 0.1 mV at ff_hot.
.option chgtol=1e-16

* supplies and bench bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vbias vbias_src 0 0.4
rbias vbias_src vbias 1k
ibias ibias 0 20u
vref vref_src 0 0.42
rref vref_src vref 1k

* rail through 50 ohm, quiet tester pin
vrail rail_src 0 dc 1.8 sin(1.8 {amplitude} {frequency})
rrail rail_src vrail 50
vtest test_src 0 0.9
rtest test_src vtest 50

* strobes start high, so the operating point ties the hold node
vstrobe strobe_src 0 pulse({vdd} 0 {width} {edge} {edge} {tstrobe-width-edge} {tstrobe})
rstrobe strobe_src strobe 50
* The comparator idles in reset while the held sample is read on HOLD_OUT,
* because its kickback would still be settling on HOLD_OUT at the read.
vclk cmp_clk 0 0
vsel test_sel 0 0

xdut vdda vssa vrail vtest vbias ibias test_sel strobe cmp_clk vref hold_out cmp_out jelly_strobe
cload hold_out 0 1p

.control
set num_threads=1
set wr_singlescale
save v(hold_out) v(strobe_src)

* run quiet, 250 MHz and 1 MHz records with identical strobes
* The 102 strobes of one equivalent-time period set the length. With the
* charge tolerance above, a 250 ps step limit reads the ratio at ff_hot within
* 0.06 % of a 20 ps one, and within 0.21 % with a 6 ns strobe, with a
* residual slope under 0.05 mV.
tran 5p 1.2281u 0 250p
wrdata quiet.dat v(strobe_src) v(hold_out)
destroy all
alterparam amplitude=0.02
reset
tran 5p 1.2281u 0 250p
wrdata sine_fast.dat v(strobe_src) v(hold_out)
destroy all
alterparam frequency=1e6
reset
tran 5p 1.2281u 0 250p
wrdata sine_slow.dat v(strobe_src) v(hold_out)
.endc
.end
