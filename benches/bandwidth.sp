bandwidth: equivalent-time step response through the tester attenuator

.include $ROOT/spice/js_core.spice
.include $ROOT/spice/jelly_strobe.spice

* The strobe runs 10 ps slower than the tester's pulse train, so each strobe
* lands 10 ps later on the step: 230 strobes sweep 2.3 ns of equivalent time,
* from about 1.1 ns ahead of the sampling edge, which trails the STROBE fall by
* the driver's delay. The switch still conducts in subthreshold for some
* hundreds of picoseconds after the gate has fallen, so the first quarter of
* the record, which checks the drift, lies well ahead of that. The step is
* 0.4 V, the largest the tester may apply.
* Each pulse falls 3 ns after it rises, more than 5 ns ahead of the read, so
* the feedthrough of its falling edge has settled on HOLD_OUT.
.param tsquare=10n tstrobe=10.01n width=1n edge=100p high=3n
.param first_edge={width+1.5n} step_low=0.7 step_high=1.1 square=0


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
* The quiet record carries the same pulses at the strobe's own period, so each
* of its samples lands at the same place ahead of a pulse. Both records then
* load the attenuator alike, and only the sweep across the edge differs. A
* quiet record that stepped once to the pulses' mean left a drift of
* 0.3 mV/us between them.
vtest test_src 0 pulse({step_low} {step_high} {first_edge} 20p 20p {high} {square ? tsquare : tstrobe})
rtest test_src vtest 50

* strobes start high, so the operating point ties the hold node
* The pin's 0.5 pF rounds the corners of the strobe edges. With sharp corners
* the transient stopped at a strobe breakpoint with timestep too small.
vstrobe strobe_src 0 pulse({vdd} 0 {width} {edge} {edge} {tstrobe-width-2*edge} {tstrobe})
rstrobe strobe_src strobe 50
cstrobe strobe 0 0.5p
vclk cmp_clk 0 0
vsel test_sel 0 {vdd}

xdut vdda vssa vrail vtest vbias ibias test_sel strobe cmp_clk vref hold_out cmp_out jelly_strobe
cload hold_out 0 1p

.control
set num_threads=1
set wr_singlescale
save v(strobe_src) v(test_src) v(hold_out)

* run quiet and step records with identical strobes
tran 2p 2.32u 0 10p
wrdata quiet.dat v(strobe_src) v(test_src) v(hold_out)
destroy all
alterparam square=1
reset
tran 2p 2.32u 0 10p
wrdata step.dat v(strobe_src) v(test_src) v(hold_out)
.endc
.end
