bandwidth: equivalent-time step response through the tester attenuator

.include $ROOT/spice/js_core.spice
.include $ROOT/spice/jelly_strobe.spice
.include $ROOT/build/netlist/wires.spice

* The strobe runs 20 ps slower than the tester's pulse train, so each strobe
* lands 20 ps later on the step: 116 strobes sweep 2.3 ns of equivalent time,
* from about 0.9 ns ahead of the sampling edge, which trails the STROBE fall by
* the driver's delay. The strobe count sets the deck's length. 20 ps spacing
* reads the bandwidth within 0.5 % of 10 ps spacing at tt. The first quarter
* of the record, which checks the drift, lies ahead of the switch's
* subthreshold foot, and the last 1.4 ns follow the edge, so the overshoot can
* be read 1 ns after the peak. The step is 0.4 V, the largest the tester may
* apply.
* Each pulse falls 3 ns after it rises, more than 5 ns ahead of the read, so
* the feedthrough of its falling edge has settled on HOLD_OUT.
.param tsquare=10n tstrobe=10.02n width=1n edge=100p high=3n
.param first_edge={width+1.2n} step_low=0.7 step_high=1.1 square=0 rail=0

* Tighten the charge tolerance of the step control
* At the default of 10 fC the step on the sub-femtofarad route couplings went
* unchecked, and a 20 ps step limit still moved the rail path's bandwidth by
* 1.5 % at ff_hot. With 0.1 fC, a 250 ps limit reads every figure at ff_hot
* and ss_hot within 0.2 % of a 20 ps one.
.option chgtol=1e-16


* supplies and bench bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vbias vbias_src 0 0.4
rbias vbias_src vbias 1k
ibias ibias 0 20u
vref vref_src 0 0.42
rref vref_src vref 1k

* tester step through 50 ohm, or a rail step from 1 ohm with rail=1
* The rail case gives the rail path's own bandwidth, without the pole that the
* tester's 50 ohm makes with the attenuator. Its 0.2 V step stays inside the
* rail's range.
vrail rail_src 0 pulse({rail ? 1.7 : 1.8} {rail ? 1.9 : 1.8} {first_edge} 20p 20p {high} {square ? tsquare : tstrobe})
rrail rail_src vrail {rail ? 1 : 50}
* The quiet record carries the same pulses at the strobe's own period, so each
* of its samples lands at the same place ahead of a pulse. Both records then
* load the attenuator alike, and only the sweep across the edge differs. A
* quiet record that stepped once to the pulses' mean left a drift of
* 0.3 mV/us between them.
vtest test_src 0 pulse({step_low} {rail ? step_low : step_high} {first_edge} 20p 20p {high} {square ? tsquare : tstrobe})
rtest test_src vtest 50

* strobes start high, so the operating point ties the hold node
* The pin's 0.5 pF rounds the corners of the strobe edges. With sharp corners
* the transient stopped at a strobe breakpoint with timestep too small.
vstrobe strobe_src 0 pulse({vdd} 0 {width} {edge} {edge} {tstrobe-width-2*edge} {tstrobe})
rstrobe strobe_src strobe 50
cstrobe strobe 0 0.5p
vclk cmp_clk 0 0
vsel test_sel 0 {rail ? 0 : vdd}

xdut vdda vssa vrail vtest vbias ibias test_sel strobe cmp_clk vref hold_out cmp_out jelly_strobe
cload hold_out 0 1p

.control
set num_threads=1
set wr_singlescale
save v(strobe_src) v(test_src) v(rail_src) v(hold_out)

* run quiet and step records with identical strobes
tran 5p 1.17u 0 250p
let source = v(test_src) + v(rail_src)
wrdata quiet.dat v(strobe_src) source v(hold_out)
destroy all
alterparam square=1
reset
tran 5p 1.17u 0 250p
let source = v(test_src) + v(rail_src)
wrdata step.dat v(strobe_src) source v(hold_out)
.endc
.end
