counter running in Icarus under ngspice

* Supply for the bench sources
vsupply supply 0 {vdd}

* Clock at 100 MHz through 50 ohm, falling edges at 10 ns + k 10 ns
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50
cclk clk 0 10f

* Reset released at 3 ns, so the counter leaves reset on the falling edge at 20 ns
vrst rst_source 0 pwl(0 0 3n 0 3.1n {vdd})
rrst rst_source rst_n 50
crst rst_n 0 10f

* Start high over the falling edges at 40 ns and 50 ns
* It passes two synchroniser flops, so the window opens at 60 ns and counts
* the edges from 70 ns to 2620 ns.
vstart start_source 0 pwl(0 0 33n 0 33.1n {vdd} 53n {vdd} 53.1n 0)
rstart start_source start 50
cstart start 0 10f

* Decision high at every third falling edge, the first and last of the window among them
* Change it just after a rising edge, as CMP_OUT does.
vcmp cmp_source 0 pulse(0 {vdd} 5.5n 100p 100p 9.7n 30n)
rcmp cmp_source cmp 50
ccmp cmp 0 10f

* Bridges with short delays, because the XSPICE default of 1 ns would shift every edge
aclk [clk rst_n start cmp] [clk_d rst_n_d start_d cmp_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Counter image built by make counter
acounter [clk_d rst_n_d start_d cmp_d] [ones8_d ones7_d ones6_d ones5_d ones4_d ones3_d ones2_d ones1_d ones0_d done_d] counter
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/counter/js_counter.vvp"] delay=10p

* Outputs back to analog, undefined bits at mid supply
aout [ones8_d ones7_d ones6_d ones5_d ones4_d ones3_d ones2_d ones1_d ones0_d done_d]
+ [ones8 ones7 ones6 ones5 ones4 ones3 ones2 ones1 ones0 done] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.control
set num_threads=1
save v(supply) v(clk) v(cmp) v(start) v(ones8) v(ones7) v(ones6) v(ones5) v(ones4) v(ones3) v(ones2) v(ones1) v(ones0) v(done)
echo "cosim: running 2700 ns"
tran 100p 2700n

let half = v(supply)[0] / 2

* Count the decisions of the window from the cmp waveform itself
* Preset each measure, because a failed one keeps its old value.
echo "cosim: counting the expected ones"
let expected = 0
let edge = 6
while edge < 262
  let when = 10.05e-9 + edge * 10e-9
  let level = -1
  meas tran level find v(cmp) at=$&when
  if level < -0.5
    echo "cosim: cmp was not measured at edge $&edge"
    let expected = -1000
  end
  if level > half
    let expected = expected + 1
  end
  let edge = edge + 1
end

* Read the counter after reset, once the window has closed, and later to see it hold
let ones = 0
let later = 0
let reset_failures = 0
let bit = 0
foreach name ones0 ones1 ones2 ones3 ones4 ones5 ones6 ones7 ones8
  let value = -1
  let kept = -1
  let reset_value = -1
  meas tran value find v($name) at=2650n
  meas tran kept find v($name) at=2699n
  meas tran reset_value find v($name) at=4n
  if value > half
    let ones = ones + 2^bit
  end
  if kept > half
    let later = later + 2^bit
  end
  if abs(value - half) < 0.1 * half
    echo "cosim: $name is unknown after the window"
    let ones = -1000
  end
  if value < -0.5
    echo "cosim: $name was not measured"
    let ones = -1000
  end
  if abs(reset_value - half) < 0.1 * half
    echo "cosim: $name is unknown after reset"
    let reset_failures = reset_failures + 1
  end
  if reset_value > half
    echo "cosim: $name is not cleared by reset"
    let reset_failures = reset_failures + 1
  end
  if reset_value < -0.5
    echo "cosim: $name was not measured after reset"
    let reset_failures = reset_failures + 1
  end
  let bit = bit + 1
end

* Check done stays low inside the window and is raised after it
let done_inside = -1
let done_after = -1
meas tran done_inside find v(done) at=1500n
meas tran done_after find v(done) at=2650n
let done = 0
if done_inside > -0.5
  if done_inside < half
    if done_after > half
      let done = 1
    end
  end
end
if later <> ones
  echo "cosim: ones changed after the window closed"
  let done = 0
end

let count_error = abs(ones - expected)
echo "ones = $&ones"
echo "count_error = $&count_error"
echo "expected = $&expected"
echo "done = $&done"
echo "reset_failures = $&reset_failures"
.endc
.end
