comparator decision, delay and current at 100 MHz

* Supply
vdda vdda 0 {vdd}

* Clock through 50 ohm, first rising edge at 5 ns
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50

* Inputs at 1.3 V common mode, 1 mV alternating in sign every cycle
* Change the input in the middle of the reset phase so it has settled when
* the next evaluation starts.
vinp inp_source 0 pwl(0 1.3005 11n 1.3005 11.1n 1.2995 21n 1.2995 21.1n 1.3005
+ 31n 1.3005 31.1n 1.2995 41n 1.2995 41.1n 1.3005 51n 1.3005 51.1n 1.2995
+ 61n 1.2995 61.1n 1.3005 71n 1.3005 71.1n 1.2995)
vinn inn_source 0 pwl(0 1.2995 11n 1.2995 11.1n 1.3005 21n 1.3005 21.1n 1.2995
+ 31n 1.2995 31.1n 1.3005 41n 1.3005 41.1n 1.2995 51n 1.2995 51.1n 1.3005
+ 61n 1.3005 61.1n 1.2995 71n 1.2995 71.1n 1.3005)

* Follower output impedance and estimated node capacitance
rinp inp_source inp 1k
rinn inn_source inn 1k
cinp inp 0 50f
cinn inn 0 50f

* Device under test
xdut inp inn clk out vdda 0 js_comparator

* Counter input and wire
cout out 0 10f

.control
set num_threads=1
save v(vdda) v(clk) v(out) v(inp) v(inn) i(vdda)
tran 10p 85n

let half = v(vdda)[0] / 2
echo "comparator: threshold $&half V"

* Preset every figure so a measure that fails is caught
let rise2 = -1
let fall3 = -1
let rise4 = -1
let fall5 = -1
let rise6 = -1
let fall7 = -1
let supply = 1

* Measure CLK rise to OUT change in cycles 2 to 7
meas tran rise2 trig v(clk) val=$&half td=20n rise=1 targ v(out) val=$&half td=20n rise=1
meas tran fall3 trig v(clk) val=$&half td=30n rise=1 targ v(out) val=$&half td=30n fall=1
meas tran rise4 trig v(clk) val=$&half td=40n rise=1 targ v(out) val=$&half td=40n rise=1
meas tran fall5 trig v(clk) val=$&half td=50n rise=1 targ v(out) val=$&half td=50n fall=1
meas tran rise6 trig v(clk) val=$&half td=60n rise=1 targ v(out) val=$&half td=60n rise=1
meas tran fall7 trig v(clk) val=$&half td=70n rise=1 targ v(out) val=$&half td=70n fall=1

* Sample OUT late in the next reset phase, where the SR latch holds it
meas tran out2 find v(out) at=34.9n
meas tran out3 find v(out) at=44.9n
meas tran out4 find v(out) at=54.9n
meas tran out5 find v(out) at=64.9n
meas tran out6 find v(out) at=74.9n
meas tran out7 find v(out) at=84.9n

* Average the supply over six whole cycles
meas tran supply avg i(vdda) from=20n to=80n

* Check that every delay lies inside its own evaluation phase
let delays = vector(6)
let delays[0] = rise2
let delays[1] = fall3
let delays[2] = rise4
let delays[3] = fall5
let delays[4] = rise6
let delays[5] = fall7
let worst = vecmax(delays)
let least = vecmin(delays)
if least <= 0
  echo "comparator: a delay measure failed"
  let worst = 99e-9
end
if worst >= 5e-9
  echo "comparator: OUT did not change within the evaluation phase"
end

* Score the decisions against the input sign
let ok = 1
if out2 < half
  let ok = 0
end
if out4 < half
  let ok = 0
end
if out6 < half
  let ok = 0
end
if out3 > half
  let ok = 0
end
if out5 > half
  let ok = 0
end
if out7 > half
  let ok = 0
end

let delay_ns = worst * 1e9
let current_ua = -supply * 1e6
echo "delay_ns = $&delay_ns"
echo "decision_ok = $&ok"
echo "current_ua = $&current_ua"
.endc
.end
