attenuator rail attenuator loaded by the sampling path

* hold_level_v is an estimate of the strobed steady state, the higher of the
* tracked and held levels. A run to full settling would take tens of
* microseconds, so the held level's drift over 18 strobes is fitted with a
* line and extrapolated over tau_b = 1/(2 pi f_highpass), the island's bias
* time constant.

.include $ROOT/spice/js_core.spice
.include $ROOT/spice/jelly_strobe.spice
.include $ROOT/build/netlist/wires.spice

.param strobe_high={vdd}

* supplies and bench bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vbias bias_src 0 0.4
rbias bias_src bias 1k
ibias ibias 0 20u
vref vref_src 0 0.42
rref vref_src vref 1k

* rail through 50 ohm, quiet tester pin
vrail rail_src 0 dc {vdd} ac 1
rrail rail_src rail 50
vtest test_src 0 0.9
rtest test_src test 50

* strobes at 100 MHz, starting high
vstrobe strobe_src 0 pulse({strobe_high} 0 5n 100p 100p 4.9n 10n)
rstrobe strobe_src strobe 50
vclk cmp_clk 0 0
vsel test_sel 0 0

xdut vdda vssa rail test bias ibias test_sel strobe cmp_clk vref hold_out cmp_out jelly_strobe
cload hold_out 0 1p

.control
set num_threads=1

* Declare scalars in the constant plot so they survive each analysis
let div_dc = 0
let hold_dc = 0
let gain_mid = 0
let ratio = 0
let fhp = 0
let taub = 0
let k = 0
let nsamp = 18
let ts = vector(18)
let vs = vector(18)
let t = 0
let sk = 0
let rate = 0
let shift = 0
let level = 0
let v0 = 0
let ratio_open = 0
let sweep_gain_error_pct = 0

* Check the operating point of the poly resistors
op
let div_dc = v(xdut.diva)
let hold_dc = v(xdut.hold)
echo "div_dc_v = $&div_dc"
if abs(div_dc - 0.4) > 0.05 | abs(hold_dc - div_dc) > 0.01
  echo "error: false operating point at the divided node"
  quit 1
end

* Find the rail-to-hold ratio and the high-pass corner
ac dec 50 100 1e9
let gdiv = abs(v(xdut.diva)/v(rail))
let ghold = abs(v(xdut.hold)/v(rail))
meas ac gm1 find ghold at=1e6
meas ac gd1 find gdiv at=1e6
let gain_mid = gd1
let ratio = 1/gm1
let gnorm = gdiv/gain_mid
meas ac fc when gnorm=0.70711 cross=1
let fhp = fc
if fhp <= 0
  echo "error: no high-pass corner found"
  quit 1
end
let taub = 1/(2*pi*fhp)

* Sample the held level at the end of each hold phase
* Skip the first two strobes, which still carry the start from VBIAS.
tran 10p 205n 0 50p
let k = 0
while k < nsamp
  let t = 30e-9 + k*10e-9 - 50e-12
  meas tran held find v(xdut.hold) at=$&t
  let ts[k] = t
  let vs[k] = held
  let k = k + 1
end

* Fit the drift and extrapolate it over tau_b
let tm = mean(ts)
let vm = mean(vs)
let rate = mean((ts - tm)*(vs - vm))/mean((ts - tm)^2)
let v0 = vm - rate*tm
let shift = rate*taub
let level = v0 + shift
if div_dc > v0
  let level = div_dc + shift
end

* Find the divider gain with the switch open
* A tester that holds the strobe phase still for many tau_b lets the bias
* resistor restore the divided node's mean, and the gain becomes this one.
alterparam strobe_high=0
reset
ac lin 1 1e6 1e6
let ratio_open = 1/abs(v(xdut.diva)/v(rail))
let sweep_gain_error_pct = (ratio/ratio_open - 1)*100

* Report
let fhpk = fhp/1e3
let ratemv = rate*1e-3
let shiftmv = shift*1e3
let v0v = v0
echo "highpass_khz = $&fhpk"
echo "ratio = $&ratio"
echo "held_start_v = $&v0v"
echo "drift_mv_per_us = $&ratemv"
echo "shift_mv = $&shiftmv"
echo "hold_level_v = $&level"
echo "ratio_open = $&ratio_open"
echo "sweep_gain_error_pct = $&sweep_gain_error_pct"
.endc
.end
