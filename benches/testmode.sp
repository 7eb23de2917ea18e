testmode: 256-strobe count on a tester sine, counter in the loop

.include $ROOT/spice/js_core.spice
.include $ROOT/spice/jelly_strobe.spice
.include $ROOT/build/netlist/wires.spice

* Each strobe steps 2.59 periods of the 250 MHz tester sine, so consecutive
* samples differ widely, and a decision taken on the previous sample would
* disagree with the held one. CMP_CLK rises 1 ns after the STROBE fall, when
* the follower has settled on the held sample, and falls before the next strobe.
.param tstrobe=10.37n width=1n edge=100p

* VREF sits inside the held swing at every corner. The held level lies 45 to
* 75 mV below VBIAS by the switch's charge injection, and the sine swings it
* by about 50 mV either way. A second transient to measure the level first is
* not possible, because the counter's co-simulation runs only once a deck.
.param vref_level=0.34

* supplies and bench bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vbias vbias_src 0 0.4
rbias vbias_src vbias 1k
ibias ibias 0 20u
vref vref_src 0 {vref_level}
rref vref_src vref 1k

* quiet rail, tester sine of 0.4 V peak to peak through 50 ohm
vrail rail_src 0 1.8
rrail rail_src vrail 50
vtest test_src 0 dc 0.9 sin(0.9 0.2 250e6)
rtest test_src vtest 50

* strobe and comparator clock from the bench
vstrobe strobe_src 0 pulse({vdd} 0 {width} {edge} {edge} {tstrobe-width-edge} {tstrobe})
rstrobe strobe_src strobe 50
vclk clk_src 0 pulse(0 {vdd} {width+1n} {edge} {edge} 4n {tstrobe})
rclk clk_src cmp_clk 50
vsel sel_src 0 {vdd}
rsel sel_src test_sel 50

xdut vdda vssa vrail vtest vbias ibias test_sel strobe cmp_clk vref hold_out cmp_out jelly_strobe
cload hold_out 0 1p

* counter reset and start from the tester
* The counter leaves reset on the second falling edge after 5 ns (16.5 ns).
* Start rises at 20 ns and passes two synchroniser flops, so the window opens
* on the falling edge at 47.6 ns and its last decision falls at 2.70 us.
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
rrst rst_src rst_n 50
crst rst_n 0 10f
vstart start_src 0 pwl(0 0 20n 0 20.1n {vdd})
rstart start_src start 50
cstart start 0 10f

* Bridges with short delays, because the XSPICE default of 1 ns would shift every edge
acounter_in [cmp_clk rst_n start cmp_out] [clk_d rst_n_d start_d cmp_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acounter [clk_d rst_n_d start_d cmp_d] [ones8_d ones7_d ones6_d ones5_d ones4_d ones3_d ones2_d ones1_d ones0_d done_d] counter
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/counter/js_counter.vvp"] delay=10p
acounter_out [ones8_d ones7_d ones6_d ones5_d ones4_d ones3_d ones2_d ones1_d ones0_d done_d]
+ [ones8 ones7 ones6 ones5 ones4 ones3 ones2 ones1 ones0 done] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.control
set num_threads=1
set wr_singlescale

* Run the count window
save v(strobe) v(cmp_clk) v(cmp_out) v(xdut.hold) v(vref) v(done)
+ v(ones8) v(ones7) v(ones6) v(ones5) v(ones4) v(ones3) v(ones2) v(ones1) v(ones0)
tran 5p 2.72u 0 20p
wrdata window.dat v(cmp_clk) v(cmp_out) v(xdut.hold) v(vref) v(done)
+ v(ones8) v(ones7) v(ones6) v(ones5) v(ones4) v(ones3) v(ones2) v(ones1) v(ones0)
.endc
.end
