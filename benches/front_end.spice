* strobed front end for the held level

* Every node and source here carries the front_ prefix, so the deck that
* includes it keeps its own supply current and bias. Set front_strobe_delay
* past the end of later analyses to leave the switch tracking and the front
* end quiet.
.param front_strobe_delay=1n

* supply and bench bias
vfront_supply front_vdda 0 {vdd}
vfront_bias front_bias_source 0 0.4
rfront_bias front_bias_source front_vbias 1k
ifront_bias front_ibias 0 20u
vfront_ref front_ref_source 0 0.4
rfront_ref front_ref_source front_vref 1k

* quiet rail and tester pin through 50 ohm
vfront_rail front_rail_source 0 1.8
rfront_rail front_rail_source front_rail 50
vfront_test front_test_source 0 0.9
rfront_test front_test_source front_test 50

* 1 ns strobes at 100 MHz, starting high
vfront_strobe front_strobe_source 0 pulse({vdd} 0 {front_strobe_delay} 100p 100p 8.8n 10n)
rfront_strobe front_strobe_source front_strobe 50

* comparator idle in reset, rail selected
vfront_clk front_clk 0 0
vfront_sel front_sel 0 0

xfront front_vdda 0 front_rail front_test front_vbias front_ibias front_sel front_strobe front_clk front_vref front_hold_out front_cmp_out jelly_strobe
cfront_load front_hold_out 0 1p

* Start the operating point with both divided nodes at VBIAS
* Without this, the first Newton iterations of some ss_cold mismatch samples
* overflowed in a res_xhigh_po body, and ngspice reported an error before
* gmin stepping found the point.
.nodeset v(xfront.diva)=0.4 v(xfront.divb)=0.4
