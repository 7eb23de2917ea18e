hold_cap capacitance of the hold capacitor

* HOLD is driven through 1 kohm at 10 MHz, far below the RC corner, and the
* capacitance is read from the current into the node.

vhold source 0 dc 0.42 ac 1
rsource source hold 1k
xdut hold 0 js_hold_cap

.control
set num_threads=1
let cap_ff = 0

* Read the admittance of HOLD at 10 MHz
ac lin 1 10meg 10meg
let current = (v(source) - v(hold)) / 1k
let admittance = current / v(hold)
let cap_ff = imag(admittance) / (2 * pi * 10e6) * 1e15
if cap_ff <= 0
  echo "error: no capacitance on HOLD"
  quit 1
end
echo "cap_ff = $&cap_ff"
.endc
.end
