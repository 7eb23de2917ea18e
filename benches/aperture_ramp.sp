aperture_ramp sampling bandwidth with a linear gate ramp

* A, B and V_th follow the aperture bench, and tau2 = (V_B - V_A)/slope.
* The deck samples a sine through 50 ohm at 16 phases for each ramp slope and
* writes the R_on sweep, the hold-node capacitance and the simulated -3 dB
* points. The post script evaluates the aperture formula with the tau1 that
* the R_on sweep gives under the same ramp, and prints its error.
* The 1 V/ns ramp makes tau2 dominate. The 5 V/ns ramp is close to the
* driver's edge, where tau1 dominates.

.param vhold=0.42 vds=0.01 slope=1e9

* Supply
vdda vdda 0 {vdd}

* Switch for the R_on sweep
xsweep sd ss sg 0 js_sampling_switch
vdrain sd 0 {vhold+vds}
vsource ss 0 {vhold}
vgate sg 0 0

* Sampler driven through 50 ohm by a sine on the hold level
vin vin 0 dc {vhold} sin({vhold} 0.01 10meg)
rsrc vin sample_in 50
xsample sample_in hold ramp 0 js_sampling_switch
xhold hold 0 js_hold_cap

* Linear gate ramp, high at the operating point
vramp ramp 0 pulse({vdd} 0 0.5n {vdd/slope} 50p 1n {vdd/slope+2n})

* Copy of the hold node with the switch off, for its capacitance
vcap cap_node 0 dc {vhold} ac 1
xcap_switch cap_in cap_node 0 0 js_sampling_switch
xcap_hold cap_node 0 js_hold_cap
vcap_in cap_in 0 {vhold}

.control
set num_threads=1

* Declare scalars in the constant plot so they survive each analysis
let vfull = 0
let n = 0
let k = 0
let kmax = 1
let kb = 0
let vth = 0
let vb = 0
let d1 = 0
let d2 = 0
let ron_on = 0
let vhold = 0
let vds = 0
let ceff = 0
let tau1 = 0
let rsource = 50
let slopes = vector(2)
let slopes[0] = 1e9
let slopes[1] = 5e9
let mlist = vector(8)
let mlist[0] = 0
let mlist[1] = 1
let mlist[2] = 2
let mlist[3] = 4
let mlist[4] = 6
let mlist[5] = 8
let mlist[6] = 10
let mlist[7] = 12
let amp = vector(8)
let fr = vector(8)
let gain = vector(8)
let f3sim = vector(2)
let si = 0
let j = 0
let f = 0
let re = 0
let im = 0
let t = 0
let sk = 0
let sl = 0
let tr = 0
let tpv = 0
let res = 0
let slice = 0
let tau1ps = 0
let gj = 0

* Sweep R_on against gate voltage
dc vgate 0 2 2m
let vg = v(sg)
let vhold = v(ss)[0]
let vds = v(sd)[0] - v(ss)[0]
let cond = abs(i(vdrain))/vds
let rsw = 1/cond
let gm = deriv(cond)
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

* Measure the hold-node capacitance with the switch open
ac lin 1 1e9 1e9
let ceff = abs(i(vcap))/(2*pi*1e9)
let tau1 = (rsource + ron_on)*ceff

* Sample sines at 16 phases for each ramp slope
* The strobe period is a whole number of sine periods plus one 16th, so
* bin 1 of a 16-point DFT of the held values is the sine's amplitude.
let si = 0
while si < 2
  let sl = slopes[si]
  let tr = vfull/sl
  let tpv = tr + 2e-9
  alter @vramp[pulse] = [ $&vfull 0 0.5e-9 $&tr 50e-12 1e-9 $&tpv ]
  let j = 0
  while j < 8
    let f = (mlist[j] + 1/16)/tpv
    let fr[j] = f
    alter @vin[sin] = [ $&vhold 0.01 $&f ]
    let t = 0.5e-9 + 16*tpv
    * A 5 ps step limit moves the ramp errors by under 0.05 % of a 2 ps limit
    * at half the time.
    tran 2p $&t 0 5p
    let re = 0
    let im = 0
    let k = 0
    while k < 16
      let t = 0.5e-9 + k*tpv + tr + 0.5e-9
      meas tran held find v(hold) at=$&t
      let sk = held
      let re = re + sk*cos(2*pi*k/16)
      let im = im + sk*sin(2*pi*k/16)
      let k = k + 1
    end
    let amp[j] = 2/16*sqrt(re^2 + im^2)
    let gain[j] = amp[j]/amp[0]
    let gj = gain[j]
    echo "slope $&sl V/s, f $&f Hz, gain $&gj"
    let j = j + 1
  end

  * Interpolate the simulated -3 dB point
  let k = 1
  let res = 0
  while k < 8
    if gain[k] < 0.70711
      let res = fr[k-1] + (fr[k] - fr[k-1])*(gain[k-1] - 0.70711)/(gain[k-1] - gain[k])
      break
    end
    let k = k + 1
  end
  let f3sim[si] = res

  let si = si + 1
end

* Check that every bandwidth was found
if f3sim[0] = 0 | f3sim[1] = 0
  echo "error: a -3 dB point lies outside the frequencies tried"
  quit 1
end

* Write the sweep and the figures for the formula
* The summary goes in a plot of its own, whose scale is its index.
set wr_singlescale
setplot new
let summary = vector(7)
let summary[0] = vfull
let summary[1] = vth
let summary[2] = vb
let summary[3] = ceff
let summary[4] = rsource
let summary[5] = f3sim[0]
let summary[6] = f3sim[1]
wrdata summary.dat summary
setplot dc1
wrdata ron.dat rsw

* Report
let slice = vb - vth
let tau1ps = tau1*1e12
let sim_slow = f3sim[0]/1e9
let sim_fast = f3sim[1]/1e9
echo "slice_v = $&slice"
echo "tau1_full_ps = $&tau1ps"
echo "f3db_sim_ghz = $&sim_slow"
echo "f3db_sim_fast_ghz = $&sim_fast"
.endc
.end
