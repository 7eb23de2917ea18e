# Sampler model parameters and bandwidth against the transistors

source [file join [file dirname [info script]] aperture.tcl]

# Run the transistor step too, unless asked for the model alone
if {$argv ni {{} model-only}} {
    error "model: unknown arguments $argv, expected none or model-only"
}
set with_transistors [expr {$argv ne "model-only"}]

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        error "model: $name is not set"
    }
}
set corner $::env(SIGNOFF_CORNER)
set vdd $::env(SIGNOFF_VDD)
set folder $::env(SIGNOFF_DIR)

# Deck of the blocks that set the parameters
# The switch and mux copies take the hold level of the aperture bench. The
# hold node is probed on a copy of the core with the switch open and the
# buffer biased, and the gate fall on a second copy driven as in the
# bandwidth bench.
set blocks {model blocks: switch, mux, hold node, attenuator and driver

.include HEADER
.include NETLIST
.include ROOT/spice/js_core.spice
.include ROOT/spice/jelly_strobe.spice
.include ROOT/build/netlist/wires.spice

.param vhold=0.42 vds=0.01

vdda vdda 0 {vdd}
vbias vbias 0 0.4
vref vref 0 0.33

* Switch sweep
xsweep sd ss sg 0 js_sampling_switch
vdrain sd 0 {vhold+vds}
vsource ss 0 {vhold}
vgate sg 0 {vdd}

* Mux in test mode and in rail mode
xmux 0 md sel ms vdda 0 js_test_mux
vsel sel 0 {vdd}
vmd md 0 {vhold+vds}
vms ms 0 {vhold}
xmux_rail mrd 0 0 mrs vdda 0 js_test_mux
vmrd mrd 0 {vhold+vds}
vmrs mrs 0 {vhold}

* Rail input resistor
xrail_input rin 0 js_rail_input
vrin rin 0 0.1

* Tester attenuator, once from its input and once from its divided node
* The rail half of each pair sits at its own quiet levels.
xatt_in rail_in rail_div ain adiv vbias 0 js_attenuator_pair
vain ain 0 dc 1.8 ac 1
vadiv adiv 0 dc 0.4
xatt_div rail_in rail_div bin bdiv vbias 0 js_attenuator_pair
vbin bin 0 dc 1.8
vbdiv bdiv 0 dc 0.4 ac 1
vrail_in rail_in 0 1.8
vrail_div rail_div 0 0.4

* Whole path with the switch closed, for the flat gain of the tester path
xgain vdda 0 gain_rail gain_test vbias ibias_g vdda vdda 0 vref gain_out gain_cmp jelly_strobe
vgain_rail gain_rail 0 1.8
vgain_test gain_test 0 dc 0.7 ac 1
iibias_g ibias_g 0 20u

* Hold node with the switch open and the buffer running
xcore_hold hold_in 0 vref ibias_h out_h outs_h outr_h hold_h gate_h vdda 0 js_core
xwires_hold hold_in 0 vref ibias_h out_h outs_h outr_h hold_h gate_h vdda 0 js_core_wires
vhold_in hold_in 0 {vhold}
vhold_h hold_h 0 dc 0.33 ac 1
iibias_h ibias_h 0 20u
chold_out out_h 0 1p

* Gate fall, strobe through 50 ohm and the pin's 0.5 pF
* The first fall comes 3 ns in, so that even a slow switch has forgotten
* the record's start by then.
vstrobe strobe_src 0 pulse({vdd} 0 3n 100p 100p 4n 12n)
rstrobe strobe_src strobe 50
cstrobe strobe 0 0.5p
xcore_fall fall_in strobe vref ibias_f out_f outs_f outr_f hold_f gate_f vdda 0 js_core
xwires_fall fall_in strobe vref ibias_f out_f outs_f outr_f hold_f gate_f vdda 0 js_core_wires
vfall fall_src 0 {vhold}
rfall fall_src fall_in 1
iibias_f ibias_f 0 20u
cfall_out out_f 0 1p

.control
set num_threads=1
set wr_singlescale
let vfull = 0
let c1 = 0
let c2 = 0
let chold = 0
let rbias = 0
let rmux = 0
let rmux_rail = 0
let rinput = 0
let gain = 0
let pedestal = 0
let droop = 0
let gain0 = 0
let hold0 = 0
let buffer_gain = 0
let buffer_shift = 0
let vth = 0
let vb = 0
let kmax = 1
let k = 0
let n = 0
let d1 = 0
let d2 = 0
let vds = 0

* Mux on-resistance
op
let rmux = ((v(md) - v(ms))/abs(i(vmd)))
let rmux_rail = ((v(mrd) - v(mrs))/abs(i(vmrd)))
let rinput = v(rin)/abs(i(vrin))
let gain0 = v(out_h)
let hold0 = v(hold_h)
echo "mux_ohm = $&rmux"
echo "mux_rail_ohm = $&rmux_rail"
echo "rail_input_ohm = $&rinput"

* Buffer gain and shift about the open hold level
alter vhold_h dc = 0.35
op
let buffer_gain = (v(out_h) - gain0)/(v(hold_h) - hold0)
let buffer_shift = gain0 - buffer_gain*hold0
echo "buffer_gain = $&buffer_gain"
echo "buffer_shift_v = $&buffer_shift"
alter vhold_h dc = 0.33

* Capacitances at 1 GHz, bias conductance at 1 kHz
ac lin 1 10e6 10e6
let gain = abs(v(xgain.hold))
echo "gain = $&gain"
ac lin 1 1e9 1e9
let c1 = abs(imag(i(vadiv)))/(2*pi*1e9)
let c2 = abs(imag(i(vbdiv)))/(2*pi*1e9) - c1
let chold = abs(imag(i(vhold_h)))/(2*pi*1e9)
ac lin 1 1e3 1e3
let rbias = 1/abs(real(i(vbdiv)))
echo "c1_f = $&c1"
echo "c2_f = $&c2"
echo "rbias_ohm = $&rbias"
echo "chold_f = $&chold"

* R_on against gate voltage, with V_th at the peak transconductance and B
* where R_on is twice its full-drive value
dc vgate 0 2 2m
let vg = v(sg)
let vds = v(sd)[0] - v(ss)[0]
let cond = abs(i(vdrain))/vds
let rsw = 1/cond
let gm = deriv(cond)
let n = length(vg)
let vfull = v(vdda)[0]
meas dc ronm find rsw at=$&vfull
let k = 1
while k < n - 1
  if gm[k] > gm[kmax]
    let kmax = k
  end
  let k = k + 1
end
let vth = vg[kmax] - cond[kmax]/gm[kmax] - vds/2
let d = rsw - 2*ronm
let k = kmax
while k < n
  if d[k] <= 0
    break
  end
  let k = k + 1
end
if k >= n
  echo "error: R_on never reaches twice its full-drive value"
  quit 1
end
let d1 = d[k-1]
let d2 = d[k]
let vb = vg[k-1] + (vg[k] - vg[k-1])*d1/(d1 - d2)
echo "ron_full_ohm = $&ronm"
echo "va_v = $&vth"
echo "vb_v = $&vb"
wrdata ron.dat rsw

* Gate fall and pedestal
tran 0.2p 12n 0 1p
wrdata gate.dat v(strobe_src) v(gate_f)
meas tran tracked find v(hold_f) at=2.9n
meas tran held find v(hold_f) at=4n
let pedestal = held - tracked

* Droop over 40 ns of hold, from 2 ns after the fall, on a coarser step
alter @vstrobe[pulse] = [ $&vfull 0 3e-9 1e-10 1e-10 44e-9 50e-9 ]
tran 10p 46n 0 50p
meas tran start find v(hold_f) at=5n
meas tran later find v(hold_f) at=45n
let droop = (later - start)/40n
echo "pedestal_v = $&pedestal"
echo "droop_v_per_s = $&droop"
.endc
.end
}

# Deck of the transistor step, the bandwidth bench's with fewer strobes
# Its 64 strobes run from 0.5 ns ahead of the sampling edge to 0.7 ns after
# the step, where the bandwidth bench runs 116 from 0.9 ns ahead.
set step {model step: equivalent-time step through the tester attenuator

.include HEADER
.include NETLIST
.include ROOT/spice/js_core.spice
.include ROOT/spice/jelly_strobe.spice
.include ROOT/build/netlist/wires.spice

.param tsquare=10n tstrobe=10.02n width=1n edge=100p high=3n
.param first_edge={width+0.8n} step_low=0.7 step_high=1.1 square=0

vdda vdda 0 {vdd}
vssa vssa 0 0
vbias vbias_src 0 0.4
rbias vbias_src vbias 1k
ibias ibias 0 20u
vref vref_src 0 0.42
rref vref_src vref 1k
vrail vrail 0 1.8
vtest test_src 0 pulse({step_low} {step_high} {first_edge} 20p 20p {high} {square ? tsquare : tstrobe})
rtest test_src vtest 50
vstrobe strobe_src 0 pulse({vdd} 0 {width} {edge} {edge} {tstrobe-width-2*edge} {tstrobe})
rstrobe strobe_src strobe 50
cstrobe strobe 0 0.5p
vclk cmp_clk 0 0
vsel test_sel 0 {vdd}

xdut vdda vssa vrail vtest vbias ibias test_sel strobe cmp_clk vref hold_out cmp_out jelly_strobe
cload hold_out 0 1p

.control
set num_threads=1
set wr_singlescale
save v(strobe_src) v(test_src) v(hold_out)
tran 5p 642.28n 0 20p
wrdata quiet.dat v(strobe_src) v(test_src) v(hold_out)
destroy all
alterparam square=1
reset
tran 5p 642.28n 0 20p
wrdata step.dat v(strobe_src) v(test_src) v(hold_out)
.endc
.end
}

set map [list HEADER $::env(SIGNOFF_HEADER) NETLIST $::env(SIGNOFF_NETLIST) ROOT $root]
set blocks_path [measure::run_deck $folder blocks [string map $map $blocks] "model: running blocks at $corner"]
if {$with_transistors} {
    set step_path [measure::run_deck $folder step [string map $map $step] "model: running step at $corner"]
}

# Read the block figures
set block [measure::deck_figures $blocks_path blocks {
    gain mux_ohm mux_rail_ohm rail_input_ohm buffer_gain buffer_shift_v c1_f c2_f rbias_ohm chold_f
    ron_full_ohm va_v vb_v pedestal_v droop_v_per_s
}]
dict with block {}
set volts {}
set ohms {}
foreach row [measure::read_columns [file join $blocks_path ron.dat] 2] {
    lappend volts [lindex $row 0]
    lappend ohms [lindex $row 1]
}
set times {}
set strobe {}
set gate {}
foreach row [measure::read_columns [file join $blocks_path gate.dat] 3] {
    lassign $row t s g
    lappend times $t
    lappend strobe $s
    lappend gate $g
}

# Take the aperture from the gate's first fall
# The record is cut at 5 ns, before the strobe rises again.
set cut [lsearch -bisect -real $times 5e-9]
set times [lrange $times 0 $cut]
set strobe [lrange $strobe 0 $cut]
set gate [lrange $gate 0 $cut]
set strobe_fall [lindex [measure::crossings $times $strobe [expr {$vdd / 2.0}] fall] 0]
set at_b [lindex [measure::crossings $times $gate $vb_v fall] 0]
set at_a [lindex [measure::crossings $times $gate $va_v fall] 0]
if {$strobe_fall eq {} || $at_b eq {} || $at_a eq {}} {
    error "model: the gate did not fall through the slice"
}
set tau2 [expr {$at_a - $at_b}]
lassign [aperture::weight $times $gate $volts $ohms $mux_ohm $chold_f 0.1e-12] grid weights
set switch_f3db [aperture::bandwidth $grid $weights]
set tau1 [aperture::tau1 $switch_f3db $tau2]
set delay [expr {[aperture::instant $grid $weights] - $strobe_fall}]
lassign [aperture::weight $times $gate $volts $ohms $mux_rail_ohm $chold_f 0.1e-12] grid weights
set tau1_rail [aperture::tau1 [aperture::bandwidth $grid $weights] $tau2]

# Add the source poles of the tester's 50 ohm and the rail input resistor,
# and the island's gain and bias
set rest [expr {$c2_f + $chold_f}]
set series [expr {$c1_f * $rest / ($c1_f + $rest)}]
set tau_source [expr {50.0 * $series}]
set tau_source_rail [expr {$rail_input_ohm * $series}]
set tau_bias [expr {$rbias_ohm * ($c1_f + $rest)}]
set parameters [dict create \
    GAIN $gain ISLAND_LEVEL 0.40 TAU_BIAS $tau_bias TAU_SOURCE $tau_source \
    TAU_SOURCE_RAIL $tau_source_rail \
    TAU1 $tau1 TAU1_RAIL $tau1_rail TAU2 $tau2 APERTURE_DELAY $delay PEDESTAL $pedestal_v \
    DROOP_RATE $droop_v_per_s BUFFER_GAIN $buffer_gain BUFFER_SHIFT $buffer_shift_v]

# Write the parameters, and the corner's supply for the benches around the model
set channel [open [file join $folder model_parameters.txt] w]
dict for {name value} $parameters {
    puts $channel [format "%-15s %.6g" $name $value]
}
puts $channel [format "%-15s %.6g" VDD $vdd]
close $channel
puts "model: tau1 [format %.1f [expr {$tau1 * 1e12}]] ps, tau2 [format %.1f [expr {$tau2 * 1e12}]] ps,\
    source pole [format %.1f [expr {$tau_source * 1e12}]] ps, aperture delay [format %.0f [expr {$delay * 1e12}]] ps"

# Run the model through the same step
set model_path [file join $folder model_step]
file mkdir $model_path
set overrides {}
dict for {name value} $parameters {
    lappend overrides .$name\($value\)
}
set flags [list -DMODEL_PARAMETERS=[join $overrides ,] -Pjs_model_step_tb.VDD=$vdd]
cd $model_path
foreach square {0 1} {
    puts "model: running the model's [expr {$square ? {step} : {quiet}}] record"
    exec iverilog -g2012 -o step$square.vvp {*}$flags -Pjs_model_step_tb.SQUARE=$square \
        [file join $root rtl js_sampler_model.sv] [file join $root tb js_model_step_tb.sv]
    set output [exec vvp -n step$square.vvp -none << {} 2>@1]
    if {![string match "*model step: 64 strobes written*" $output]} {
        error "model: the model's step did not finish: $output"
    }
}
cd $root

# Measure both steps as the bandwidth bench does
proc step_bandwidth {path} {
    set ::env(SIGNOFF_DIR) $path
    set output [exec tclsh [file join $::root scripts bandwidth.tcl] f3db-only]
    set ::env(SIGNOFF_DIR) $::folder
    if {![regexp -line {^f3db_ghz = (\S+)$} $output -> f3db]
        || ![regexp -line {^delay_ps = (\S+)$} $output -> delay]} {
        error "model: no bandwidth or delay from the records in $path"
    }
    return [list $f3db $delay]
}
lassign [step_bandwidth $model_path] model_ghz model_delay_ps

# Report
puts [format "tau1_ps = %.2f" [expr {$tau1 * 1e12}]]
puts [format "tau1_rail_ps = %.2f" [expr {$tau1_rail * 1e12}]]
puts [format "tau2_ps = %.2f" [expr {$tau2 * 1e12}]]
puts [format "tau_source_ps = %.2f" [expr {$tau_source * 1e12}]]
puts [format "tau_source_rail_ps = %.2f" [expr {$tau_source_rail * 1e12}]]
puts [format "aperture_delay_ps = %.1f" [expr {$delay * 1e12}]]
puts [format "pedestal_mv = %.2f" [expr {$pedestal_v * 1e3}]]
puts [format "mux_ohm = %.2f" $mux_ohm]
puts [format "mux_rail_ohm = %.2f" $mux_rail_ohm]
puts [format "hold_ff = %.1f" [expr {$chold_f * 1e15}]]
puts [format "f3db_model_ghz = %.4f" $model_ghz]
puts [format "step_delay_model_ps = %.1f" $model_delay_ps]
if {$with_transistors} {
    lassign [step_bandwidth $step_path] transistor_ghz transistor_delay_ps
    puts [format "step_delay_ps = %.1f" $transistor_delay_ps]
    set error [expr {100.0 * ($model_ghz - $transistor_ghz) / $transistor_ghz}]
    puts [format "f3db_transistor_ghz = %.4f" $transistor_ghz]
    puts [format "signed_bandwidth_error_pct = %.3f" $error]
    puts [format "bandwidth_error_pct = %.3f" [expr {abs($error)}]]
}
