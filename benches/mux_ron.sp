mux_ron on-resistance of the test mux, each path at full select drive

* As for the switch, the source sits at the hold level and the drain 10 mV
* above it. The rail path is measured with SEL low, the tester path with SEL
* at VDDA.

.param vhold=0.42 vds=0.01

vdda vdda 0 {vdd}
vsel sel 0 0
vrail rail 0 {vhold+vds}
vtest test 0 {vhold}
vout out 0 {vhold}
xdut rail test sel out vdda 0 js_test_mux

.control
set num_threads=1
let rail_ohm = 0
let test_ohm = 0
let ron_ohm = 0
let supply = 0

* Take the rail path with the tester input at the hold level
echo "mux_ron: rail path"
op
let rail_ohm = (v(rail) - v(out)) / abs(i(vrail))

* Take the tester path the same way
echo "mux_ron: tester path"
let supply = v(vdda)
alter vtest dc = 0.43
alter vrail dc = 0.42
alter vsel dc = $&supply
op
let test_ohm = (v(test) - v(out)) / abs(i(vtest))

if rail_ohm <= 0 | test_ohm <= 0
  echo "error: no current through the mux"
  quit 1
end
let ron_ohm = rail_ohm
if test_ohm > rail_ohm
  let ron_ohm = test_ohm
end
echo "rail_ohm = $&rail_ohm"
echo "test_ohm = $&test_ohm"
echo "ron_ohm = $&ron_ohm"
.endc
.end
