aperture effective aperture of the sampling switch

* Gate voltages are taken against VSSA with the switch source at the
* hold level of 0.42 V.
*
* V_th is the maximum-transconductance extrapolation of the linear-region
* conductance, V_th = V_G(gm max) - G/gm - V_DS/2.
* A lies on V_th, where the tangent to log R_on at its steepest
* subthreshold point meets V_th, so V_A = V_th.
* B is the gate voltage where R_on is twice its value at full gate drive.
* The falling gate's time from V_B to V_A is tau2, used with
* sinc(x) = sin(x)/x at x = w tau2.
*
* Equation (2) of Finite Aperture Time Effects in Sampling Circuit,
* section 4.1, does not say whether y is R_on or a conductance, and its
* constant is fitted to another process. Read with y as R_on in ohm and x
* as gate-source voltage, its B matches the ramp bench at tt but falls
* 0.08 V above V_th at ss_hot, so it is printed for comparison only.

.param vhold=0.42 vds=0.01

* Supply
vdda vdda 0 {vdd}

* Switch for the R_on sweep
xsweep sd ss sg 0 js_sampling_switch
vdrain sd 0 {vhold+vds}
vsource ss 0 {vhold}
vgate sg 0 0

* Strobe through 50 ohm with 100 ps edges, high at the operating point
vstrobe strobe_src 0 pulse({vdd} 0 1n 100p 100p 2n 4n)
rstrobe strobe_src strobe 50

* Driver loaded by the switch, the hold capacitor and the gate route of js_core
xdriver strobe gate vdda 0 js_edge_driver
xswitch mux hold gate 0 js_sampling_switch
xhold hold 0 js_hold_cap
cwire gate 0 0.6f
vmux mux_src 0 {vhold}
rmux mux_src mux 50

.control
set num_threads=1

* Declare scalars in the constant plot so they survive each analysis
let vfull = 0
let n = 0
let k = 0
let kmax = 1
let kmin = 1
let kb = 0
let vth = 0
let vthgs = 0
let ra = 0
let c2 = 0
let vb = 0
let vbeq = 0
let d1 = 0
let d2 = 0
let ron_on = 0
let wl = 40/0.15
let vhold = 0
let vds = 0
let slice = 0

* Sweep R_on against gate voltage
dc vgate 0 2 2m
let vg = v(sg)
let vhold = v(ss)[0]
let vds = v(sd)[0] - v(ss)[0]
let cond = abs(i(vdrain))/vds
let rsw = 1/cond
let gm = deriv(cond)
let dlr = deriv(log10(rsw))
let vfull = v(vdda)[0]
let n = length(vg)
meas dc ronm find rsw at=$&vfull
let ron_on = ronm

* Find V_th from the peak transconductance
let k = 1
while k < n - 1
  if gm[k] > gm[kmax]
    let kmax = k
  end
  let k = k + 1
end
let vth = vg[kmax] - cond[kmax]/gm[kmax] - vds/2
let vthgs = vth - vhold

* Find A from the steepest subthreshold slope
let k = 1
while vg[k] < vth
  if dlr[k] < dlr[kmin]
    let kmin = k
  end
  let k = k + 1
end
let ra = 10^(log10(rsw[kmin]) + dlr[kmin]*(vth - vg[kmin]))

* Find B where R_on is twice its full-drive value
let d = rsw - 2*ron_on
let kb = 0
let k = kmax
while k < n
  if d[k] <= 0
    let kb = k
    break
  end
  let k = k + 1
end
if kb = 0
  echo "error: R_on never reaches twice its full-drive value"
  quit 1
end
let d1 = d[kb-1]
let d2 = d[kb]
let vb = vg[kb-1] + (vg[kb] - vg[kb-1])*d1/(d1 - d2)

* Find the B of equation (2) for comparison
let c2 = 9e-8*wl*vthgs
let d = rsw - ((ra - c2)*exp((vg - vhold)/vthgs - 1) + c2)
let kb = 0
let k = 1
while k < n
  if vg[k] > vth
    if d[k] <= 0
      let kb = k
      break
    end
  end
  let k = k + 1
end
if kb = 0
  echo "error: no B of equation (2) below the sweep end"
  quit 1
end
let d1 = d[kb-1]
let d2 = d[kb]
let vbeq = vg[kb-1] + (vg[kb] - vg[kb-1])*d1/(d1 - d2)

* Time the falling gate through the slice
tran 1p 5n 0 1p
meas tran tb when v(gate)=$&vb fall=1
meas tran ta when v(gate)=$&vth fall=1
meas tran t90 when v(gate)=$&vfull*0.9 fall=1
meas tran t10 when v(gate)=$&vfull*0.1 fall=1
let fall = (ta - tb)*1e12
let fall1090 = (t10 - t90)*1e12
if fall <= 0
  echo "error: the gate did not fall through the slice"
  quit 1
end

* Report
echo "vth_v = $&vth"
echo "va_v = $&vth"
echo "vb_v = $&vb"
echo "ra_ohm = $&ra"
echo "vb_eq2_v = $&vbeq"
let slice = vb - vth
echo "slice_v = $&slice"
echo "ron_on_ohm = $&ron_on"
echo "fall_ps = $&fall"
echo "tau2_ps = $&fall"
echo "fall_10_90_ps = $&fall1090"
.endc
.end
