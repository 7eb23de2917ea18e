attenuator_match: rail attenuator against the test attenuator

.include $ROOT/spice/js_core.spice
.include $ROOT/spice/jelly_strobe.spice
.include $ROOT/build/netlist/wires.spice

* supplies and bench bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vbias bias_src 0 0.4
rbias bias_src bias 1k
ibias ibias 0 20u
vref vref_src 0 0.4
rref vref_src vref 1k

* rail and tester pin through 50 ohm, the rail driven first
vrail rail_src 0 dc 1.8 ac 1
rrail rail_src rail 50
vtest test_src 0 dc 0.9 ac 0
rtest test_src test 50

* switch closed, comparator idle, rail selected
vstrobe strobe_src 0 {vdd}
rstrobe strobe_src strobe 50
vclk cmp_clk 0 0
vsel sel_src 0 0
rsel sel_src test_sel 50

xdut vdda vssa rail test bias ibias test_sel strobe cmp_clk vref hold_out cmp_out jelly_strobe
cload hold_out 0 1p

* Start the operating point with both divided nodes at VBIAS, because the
* res_xhigh_po bodies can overflow in the first Newton iterations
.nodeset v(xdut.diva)=0.4 v(xdut.divb)=0.4

.control
set num_threads=1

* Declare the scalars in the constant plot so that they outlive each analysis
let supply = 0
let rail_ratio = 0
let test_ratio = 0
let rail_div = 0
let test_div = 0

* Check the operating point of the poly resistors
op
let supply = v(vdda)
let rail_div = v(xdut.diva)
let test_div = v(xdut.divb)
echo "attenuator_match: divided nodes at $&rail_div V and $&test_div V"
if abs(rail_div - 0.4) > 0.05 | abs(test_div - 0.4) > 0.05
  echo "error: false operating point at the divided nodes"
  quit 1
end

* Take the rail-to-hold ratio at 1 MHz
echo "attenuator_match: driving the rail"
ac lin 1 1e6 1e6
let rail_ratio = 1 / abs(v(xdut.hold) / v(rail))

* Select the tester attenuator and drive its pin instead
echo "attenuator_match: driving the tester pin"
alter @vrail[acmag] = 0
alter @vtest[acmag] = 1
alter @vsel[dc] = $&supply
ac lin 1 1e6 1e6
let test_ratio = 1 / abs(v(xdut.hold) / v(test))

let ratio_mismatch_pct = (rail_ratio / test_ratio - 1) * 100
echo "rail_ratio = $&rail_ratio"
echo "test_ratio = $&test_ratio"
echo "ratio_mismatch_pct = $&ratio_mismatch_pct"
.endc
.end
