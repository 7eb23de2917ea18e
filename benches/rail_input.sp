rail_input resistance of the rail input resistor

vin in 0 0.1
xdut in 0 js_rail_input

.control
set num_threads=1
let resistance_ohm = 0

* Take the resistance from the operating point
op
let resistance_ohm = v(in) / abs(i(vin))
echo "resistance_ohm = $&resistance_ohm"
.endc
.end
