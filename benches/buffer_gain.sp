buffer_gain small-signal gain of the signal follower

* HOLD and VREF come from 50 ohm sources. The gain is taken at both ends of
* the hold node's range, 0.3 V (the held level at ff_hot) and 0.5 V (the
* hold-level limit), and the lower one is judged. OUTS and OUTR carry the
* comparator inputs as MIM capacitors and HOLD_OUT its 1 pF load.

vdda vdda 0 {vdd}
ibias ibias 0 20u
vhold hold_src 0 dc 0.42
rhold hold_src hold 50
vref vref_src 0 dc 0.42
rref vref_src vref 50
xdut hold vref outs outr hold_out ibias vdda 0 js_buffer
xload_outs outs 0 sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85 MF=1
xload_outr outr 0 sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85 MF=1
xload_out hold_out 0 sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 MF=1

.control
set num_threads=1
let gain = 0
let gain_low = 0
let gain_high = 0

* Step the hold level 10 mV either side of each end
dc vhold 0.29 0.51 0.01
let last = length(v(hold)) - 1
let gain_low = (v(outs)[2] - v(outs)[0]) / (v(hold)[2] - v(hold)[0])
let gain_high = (v(outs)[last] - v(outs)[last - 2]) / (v(hold)[last] - v(hold)[last - 2])
let gain = min(gain_low, gain_high)
if gain <= 0
  echo "error: the follower did not follow"
  quit 1
end
echo "gain_low = $&gain_low"
echo "gain_high = $&gain_high"
echo "gain = $&gain"
.endc
.end
