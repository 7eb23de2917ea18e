jelly-strobe datasheet
======================

jelly-strobe samples the 1.8 V supply rail of a SKY130 processor tile in
equivalent time. You strobe it at an offset rate against a repetitive event,
and each falling STROBE edge takes one sample of the rail through an input
resistor of about 50 ohm and a 4:1 capacitive attenuator. You read the held
sample either as a voltage on HOLD_OUT or as a comparator decision against
VREF. In test mode the production tester drives a second, matched attenuator
from the VTEST pin and counts comparator decisions over 256 strobes.

The macro runs on its own analog supply VDDA. Clock, reference and bias come
from outside.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - VDDA
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Temperature
     - 0 C
     - 27 C
     - 100 C
   * - VBIAS
     -
     - 0.40 V
     -
   * - IBIAS, sunk from the pin
     -
     - 20 uA
     -
   * - STROBE rate
     -
     - 100 MHz
     - 100 MHz
   * - STROBE high time
     - 1 ns
     -
     - 4.5 ns at 100 MHz in compare mode
   * - VTEST step, peak to peak
     -
     -
     - 0.4 V
   * - HOLD_OUT load
     -
     - 1 pF
     -

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDDA, VSSA
     - supply
     - 1.62 to 1.98 V
     - analog supply
   * - VRAIL
     - input
     - the 1.8 V rail
     - sampled tile rail, through a 50 ohm poly resistor to the rail attenuator
   * - VTEST
     - input
     - 0.4 V step at most
     - tester pin, on the test attenuator
   * - VBIAS
     - input
     - 0.40 V
     - level of the divided nodes, through the bias resistors
   * - IBIAS
     - input
     - 20 uA sunk
     - buffer bias, mirrored 1:7.5 into each follower
   * - TEST_SEL
     - input
     - logic
     - low selects the rail, high the tester attenuator
   * - STROBE
     - input
     - logic
     - switch closed while high, sample taken on the falling edge
   * - CMP_CLK
     - input
     - logic
     - comparator evaluates while high and resets while low
   * - VREF
     - input
     - near the held level, 0.31 to 0.35 V
     - comparator reference, buffered by the replica follower
   * - HOLD_OUT
     - output
     - 0.24 to 0.32 V at the sign-off corners. At skewed process (fast
       nfet, slow pfet) HOLD_OUT falls below this range and its gain
       depends on the held level.
     - held sample through the two-stage buffer
   * - CMP_OUT
     - output
     - logic
     - decision, held by the SR latch through reset

The counter js_counter runs on the tile's logic supply. Its ports are clk
(CMP_CLK), rst_n, start, cmp (CMP_OUT), ones[8:0] and done. It takes decisions
on the falling edge of CMP_CLK. start and the release of rst_n may come at
any phase of CMP_CLK, because each passes two falling-edge flops before it
acts. A window opens on the third falling edge that sees start high after
low, and the next 256 falling edges are counted. Then done rises and ones
holds until the next start. rst_n clears ones and done at once, and the
counter acts again from the third falling edge after rst_n rises.

Operation
---------

The divided node, the mux node and the hold node form one floating island.
Its charge is conserved from strobe to strobe, so each sample is the rail at
the sampling instant times a flat gain of 1/4, with no memory of the previous
sample. The bias resistors restore the island's charge with
tau_b = 1/(2 pi f_highpass), about 4.4 us at tt and 5.4 to 5.7 us at the
slow corners.

After power-up, wait 50 us with the strobes running before you measure. The
mirror's gate filter sets this wait. At 50 us the supply current, which the
mirror sets, lies within 0.11 % of its settled value and the held level
within 0.13 mV at ss_cold, the slowest corner (``powerup`` bench, extracted
core). After a change of TEST_SEL or a restart of the strobes, wait 5 tau_b
(29 us at the slow corners). A TEST_SEL change moves the held
level by about 6 mV at tt, which then decays with tau_b (``testmode_switch``
bench).

The held sample sits 50 to 77 mV below the tracked level (62 mV at tt,
``model`` bench), because the switch's channel charge and gate overlap land
on the hold capacitor when it opens. This pedestal is nearly constant, and
you remove it together with the offset by subtracting a record taken with a
quiet input and identical strobes.

The main job is to reconstruct a rail waveform. With a 20 mV sine of
250 MHz on the rail and 100 offset-rate strobes a period, the held samples
trace the sine at 0.959 of the 1 MHz path gain at tt (``reconstruct`` bench,
every leaf extracted).

.. image:: reconstruct.png

The two readouts are exclusive.

- Voltage mode: hold CMP_CLK low and read HOLD_OUT late in the hold phase,
  at least 5 ns after the STROBE fall and before the next STROBE rise. A
  clocked comparator kicks the follower outputs at each CMP_CLK edge, which
  HOLD_OUT would still show at the read.
- Compare mode: raise CMP_CLK at least 1 ns after the STROBE fall, when the
  follower has settled on the held sample, and lower it at least 0.5 ns before
  the next STROBE rise. With CMP_CLK high for 4 ns at 100 MHz, this allows a
  STROBE high time of at most 4.5 ns. The decision is valid 1.5 ns after the
  CMP_CLK rise at the slow corners and holds through the reset phase.

Sampling instant and transfer
-----------------------------

The switch does not open at one instant. As its gate falls, its on-resistance
rises, and the hold node follows its input ever more slowly until it can no
longer follow. The held sample is therefore a weighted mean of the input over
a short window, and its transfer from the input pin is

   H(f) = sinc(w tau2) / (sinc(w tau2) + j w tau1) / (1 + j w tau_s)

with w = 2 pi f and sinc(x) = sin(x)/x. tau2 is the effective aperture, the
gate's fall through the slice from B, where R_on is twice its full-drive
value, down to A on the threshold. tau1 is the tracking time constant of the
mux and switch into the hold node, as the switch's rising R_on under the
gate's own fall sets it. Each instant of the input is weighed by
g(t) exp(-integral of g from t on), with g = 1/((R_mux + R_on) C_hold), and
tau1 puts the formula's -3 dB point where that weighing puts it. tau_s is the
source pole of about 50 ohm (the tester's on VTEST, the rail input resistor
of 44 to 59 ohm over the corners on VRAIL) with C1 in series with the rest of the island. The rail and the tester
path therefore have nearly the same transfer, apart from the poly resistor's
spread over the corners.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - tau1, tester path
     - 24.2 ps
     - 46.6 ps
     - 37.1 ps
     - 21.9 ps
   * - tau2, slice from B to A
     - 12.8 ps
     - 15.5 ps
     - 12.4 ps
     - 13.3 ps
   * - tau_s, tester path
     - 60.0 ps
     - 67.3 ps
     - 67.3 ps
     - 53.1 ps
   * - tau_s, rail path
     - 56.7 ps
     - 78.9 ps
     - 72.0 ps
     - 46.7 ps
   * - Aperture delay
     - 234 ps
     - 286 ps
     - 304 ps
     - 196 ps
   * - Step delay, transistors
     - 188 ps
     - 232 ps
     - 250 ps
     - 156 ps
   * - Step delay, model
     - 190 ps
     - 239 ps
     - 255 ps
     - 157 ps
   * - -3 dB bandwidth, transistors, short step
     - 2.28 GHz
     - 1.70 GHz
     - 1.80 GHz
     - 2.61 GHz
   * - -3 dB bandwidth, model
     - 2.28 GHz
     - 1.76 GHz
     - 1.90 GHz
     - 2.56 GHz
   * - Model against transistors
     - +0.3 %
     - +3.7 %
     - +5.7 %
     - -2.0 %

Every figure in this table is from the ``model`` bench of the sign-off run
named under Characteristics, with every leaf extracted. Its transistor step
is the bandwidth bench's with 64 strobes instead of 116, at a 20 ps step
limit and the default charge tolerance, and reads within 1.1 % of the
``bandwidth`` bench at each corner. The rail path's own step delay
(``bandwidth`` bench, rail = 1) is 192, 228, 250 and 162 ps.

Both delays are measured from the 50 % fall of a 50 ohm STROBE source with
0.5 pF on the pin, which the pin trails by about 25 ps, near the time constant
of that 50 ohm and 0.5 pF. The aperture delay is the time from that fall to
the centroid of the switch's weighing, from the block runs. The step delay is
the time from that fall to the instant at which a step at the input pin
reaches half its height in the held sample, from the transistor step, so it
counts the source pole too. A sample taken by a source fall at t holds the
input at about t plus the step delay. Align your strobes with it.

.. image:: step.png

.. image:: transfer.png

.. image:: ron.png

The R_on plot marks the slice from A to B at each corner. The edge driver
takes the gate through it in 12 to 16 ps, so tau2 stays a small part of the
transfer, and tau_s and tau1 set the bandwidth. The ``aperture_ramp`` bench
checks the formula with tau1 found this way against a switch driven by a
linear gate ramp, at 1 V/ns and at 5 V/ns.

Test mode
---------

Set TEST_SEL high and keep STROBE and CMP_CLK running. For bandwidth, drive a
repetitive step of at most 0.4 V peak to peak into VTEST and sweep the strobe
phase. The -3 dB bandwidth follows from the equivalent-time step response. A
larger step swings the hold node above 0.5 V, where the switch resistance
rises and a good die can fail the screen.

For offset, keep VTEST quiet, sweep VREF and take the 50 % point of the
256-strobe count. In compare mode the path trips near VREF, moved by the
comparator's kickback, which also reaches VREF through the replica
follower, so the shift depends on VREF's source impedance. Calibration
removes it. The spread over mismatch is the offset row below.

The offset sigma comes mostly from three matched pairs. Referred to the hold
node at tt, by hand from the kit's matching coefficients, the followers
(pfet_01v8_lvt W 40 L 0.35) give 4.15 mV, the comparator's input pair
(nfet_01v8_lvt W 16 L 0.5) 2.96 mV and the follower current sources
(pfet_01v8 W 60 L 0.5) 1.81 mV, a root sum of 5.41 mV. The 30-sample
``offset`` runs read 5.04 to 5.85 mV at the four corners.

Decision noise
~~~~~~~~~~~~~~

Each comparator decision carries noise of its own on top of the held
sample's. The ``decision_noise`` bench measures the comparator's
input-referred noise from an S-curve of 800 decisions, with seeded noise
currents across its input and latch devices sized from each device's .noise.
The figures below are at 100 C, from the sign-off run named under
Characteristics, and each is good to about 13 % from the count of decisions.

.. list-table::
   :header-rows: 1

   * - Noise per decision, rms
     - tt
     - ss_hot
     - ff_hot
   * - Comparator, at its inputs (OUTS minus OUTR)
     - 313 uV
     - 388 uV
     - 313 uV
   * - Comparator, referred to the rail
     - 1.38 mV
     - 1.69 mV
     - 1.40 mV
   * - Compare readout and held sample (``noise_compare``), at the rail
     - 1.34 mV
     - 1.27 mV
     - 1.40 mV
   * - Whole decision path, at the rail
     - 1.93 mV
     - 2.12 mV
     - 1.98 mV
   * - Whole decision path, at the hold node
     - 0.48 mV
     - 0.53 mV
     - 0.49 mV

The specification's 1.5 mV noise limit bounds the held-sample path, which
meets it on both readouts. The whole decision path does not, and the
comparator's own noise is the largest part. Over 256 strobes the count
against VREF follows a cumulative Gaussian whose sigma is the decision path's
noise at the hold node, so the curve is about 0.48 to 0.53 mV wide rather
than sharp. The noise is symmetric and does not move the 50 % point. One
256-strobe count scatters by 8 counts about half, which puts its 50 % point
within about 0.08 sigma, 0.04 mV, of the true one, far inside the offset
limit. You can read the noise itself from the 16 % and 84 % points of the
count. In a bandwidth test each strobe phase's level is found the same way,
so the noise widens each transition of the count but leaves its middle in
place. The real-number model draws the decision path's noise at the hold
node as DECISION_NOISE, taken from this bench at each corner's own
temperature. Its calibration curve in Model long records came out 0.48 to
0.58 mV wide, within 8 % of the noise it drew, in a record made before the
comparator was drawn; those records have not been run again since.

Real-number model
-----------------

``rtl/js_sampler_model.sv`` is a real-number SystemVerilog model of the
sampling path for mixed-signal simulation. It runs in any simulator that
takes real ports (Icarus Verilog 13 with ``-g2012`` is used here), on a fixed
internal step, and you set its parameters from the corner you simulate. The
model follows the equations of the transfer above. Each divided node follows
its input through its source pole and sits at a flat gain about the island's
rest level, which the bias resistors restore with TAU_BIAS. While STROBE is
high the hold node tracks the selected node with tau1. The held value is the
mean of the tracked level over 2 tau2, plus the pedestal, and it droops at
DROOP_RATE until the next strobe. That window is centred tau1 after the
effective sampling instant, because the tracked level lags the input by
tau1. The comparator decides on the rising CMP_CLK, with a Gaussian
DECISION_NOISE added to the held level, and keeps its decision while CMP_CLK
is low.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - vrail
     - input real, V
     - rail at the VRAIL pin
   * - vtest
     - input real, V
     - tester's open-circuit voltage, before its 50 ohm
   * - test_sel
     - input logic
     - TEST_SEL
   * - strobe
     - input logic
     - STROBE, sample on the falling edge
   * - cmp_clk
     - input logic
     - CMP_CLK
   * - vref
     - input real, V
     - VREF
   * - hold
     - output real, V
     - hold node
   * - hold_out
     - output real, V
     - HOLD_OUT
   * - cmp_out
     - output logic
     - CMP_OUT

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
     - From
   * - GAIN
     - 
     - hold node over the input pin, switch closed
     - AC gain of the whole path at 10 MHz
   * - ISLAND_LEVEL
     - V
     - rest level of the divided nodes, VBIAS
     - bench bias
   * - TAU_BIAS
     - s
     - bias resistor times the island capacitance
     - AC of the attenuator at 1 kHz and 1 GHz
   * - TAU_SOURCE
     - s
     - tester's 50 ohm times C1 in series with the rest of the island
     - AC of the attenuator and the hold node
   * - TAU_SOURCE_RAIL
     - s
     - the rail input resistor times the same capacitance
     - DC of the resistor, AC as above
   * - TAU1, TAU1_RAIL
     - s
     - tracking time constant of the tester path and the rail path
     - R_on sweep, mux R_on, hold-node capacitance and gate fall
   * - TAU2
     - s
     - effective aperture, the gate's fall from B to A
     - gate fall of the edge driver on the drawn core
   * - APERTURE_DELAY
     - s
     - STROBE source fall (50 %) to the effective sampling instant, with
       the source of Sampling instant and transfer
     - the same weighing as tau1
   * - PEDESTAL
     - V
     - held sample minus tracked level
     - gate fall transient
   * - DROOP_RATE
     - V/s
     - mean slope of the held sample over 40 ns, from 2 ns after the fall
     - gate fall transient
   * - BUFFER_GAIN, BUFFER_SHIFT
     - , V
     - HOLD_OUT = BUFFER_GAIN hold + BUFFER_SHIFT
     - operating points of the core at two hold levels
   * - OFFSET
     - V
     - comparator-path trip point above VREF at the hold node
     - set by you, from the offset rows and test-mode calibration
   * - DECISION_NOISE
     - V
     - rms noise of each decision at the hold node, drawn from a Gaussian at the CMP_CLK rise
     - ``decision_noise`` bench, 0 by default
   * - SEED
     - 
     - seed of the decision noise
     - set by you, 1 by default
   * - STEP
     - s
     - internal time step, 1 ps by default
     - 

The ``model`` bench of the sign-off configuration simulates the blocks at
each corner, writes these parameters to ``model_parameters.txt`` in its run
folder, and runs the model and the transistors through the same
equivalent-time step. The model leaves out what its equations do not hold:
the follower's settling after the switch opens, the comparator's kickback,
noise other than the decision noise, mismatch, and the memory of a hold
node that did not settle while STROBE was high. Records too long for CI,
the test-mode offset calibration and a 10 us hold, run on the model and are
kept in Model long records.

Counter implementation
----------------------

js_counter is synthesisable SystemVerilog (``rtl/js_counter.sv``). The
``counter_flow`` bench takes it through the kit's stock OpenROAD flow on
sky130_fd_sc_hd with a 100 MHz clock on clk, timed at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 %
derate. start and rst_n are false paths into their first synchroniser flops.
cmp is constrained to arrive 2 ns after the clock's rising edge, and the
outputs to be taken within 2 ns of the deciding edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Where
   * - Worst setup slack
     - 0.486 ns
     - slow, cmp to ones[8]
   * - Worst hold slack
     - 0.140 ns
     - fast, reset synchroniser to a reset pin
   * - Detailed-routing violations
     - 0
     -
   * - Cells
     - 96, 24 of them flops
     -
   * - Area
     - 1265 um2 at 51 % utilisation
     -

The slacks and violations are from the ``counter_flow`` bench of the
sign-off run. The cell count and area are from the flow's own reports of a
run of the same bench.

The ``counter_bench`` bench runs two Icarus testbenches. The first places the
real-number model in compare mode, samples quiet levels, rail sines and a
tester level, drives start and the release of rst_n at random phases against
CMP_CLK from a fixed seed, and predicts ones and done from the model's own
held samples. The second resets the counter 40 times at chosen phases and
counts any unknown or high-impedance bit on ones or done.

Layout
------

The whole macro is drawn in Magic from the kit's device generators. In the
core, the followers and their current sources are split and interleaved with
dummies in their own wells, and every device on a fast gate is fingered. In
the front end, the rail and tester attenuators share one 7 by 7 array of MIM
units in a common-centroid pattern, with a ring of dummy units whose plates
are both tied to VSSA, and their bias strings sit below the array, mirrored
about its centre. The two mux nfets are mirror images side by side, so the
rail and tester paths see the same wiring.

The comparator's input pair is one diffusion of eight fingers of W 4
(TAIL, DRAINM, TAIL, DRAINP, TAIL, DRAINP, TAIL, DRAINM, TAIL), with INP on
the outer two fingers at each end and INN on the middle four, so both halves
share a centroid and both drains see two inner diffusion stripes. A dummy on
its own diffusion, wholly on VSSA, stands at each end. The latch pairs, the
reset devices and the tail are mirrored about the pair's axis, with CLK on
that axis, and the SR latch and output stage sit below the core, away from
the inputs.

The top cell places the front end at the top, the core under the mux output
and the comparator under the core, between the two risers of OUTS and OUTR.
A substrate guard ring surrounds the switch, the hold capacitor and the
follower inputs, and a second one the comparator. The routes of HOLD, the
divided nodes, MUX, OUTS and OUTR keep at least 5 um from GATE, STROBE and
CMP_CLK, and none of them crosses another, so no shield is needed. Every
leaf, the front end's placement and the whole macro pass DRC in KLayout and
Magic and match their schematics in LVS (``signoff/js_core.toml`` and
``signoff/jelly_strobe_macro.toml``).

.. image:: jelly_strobe.png

.. image:: js_core.png

.. image:: js_front_end.png

.. image:: js_comparator.png

Macro outline and pins
~~~~~~~~~~~~~~~~~~~~~~

The macro is 174.5 um wide and 264.67 um high (46185 um2). ``make`` writes
its LEF (``build/lef/jelly_strobe.lef``), CLASS BLOCK, with every pin on its
own metal and the rest of the drawing as obstruction. The positions below
are from the macro's lower left corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Side
     - Layer
     - Position (um)
   * - VRAIL
     - left
     - metal1
     - y 95.15 to 97.20
   * - VTEST
     - right
     - metal2
     - y 100.17 to 101.17
   * - VBIAS
     - right
     - metal2
     - y 98.17 to 98.67
   * - TEST_SEL
     - right
     - metal2
     - y 90.21 to 90.61
   * - VREF
     - right
     - metal3
     - y 55.67 to 56.07
   * - IBIAS
     - right
     - metal2
     - y 28.17 to 28.67
   * - STROBE
     - bottom
     - metal2
     - x 62.30 to 62.70
   * - HOLD_OUT
     - bottom
     - metal3
     - x 72.30 to 72.70
   * - CMP_CLK
     - bottom
     - metal3
     - x 98.82 to 99.22
   * - CMP_OUT
     - bottom
     - metal2
     - x 107.98 to 108.30
   * - VDDA
     - bottom
     - metal5
     - x 78.60 to 82.60, a strap up to y 93.67
   * - VSSA
     - bottom
     - metal5
     - x 88.60 to 92.60, a strap up to y 93.67

Place the macro with its left side towards the sampled rail, so that the
VRAIL route is short. The counter js_counter is not part of the macro. It is
synthesised and placed by the chip's own digital flow next to the bottom
edge, where CMP_CLK and CMP_OUT leave the macro, and runs on the tile's
logic supply. Its flow (Counter implementation above) closes timing with cmp
arriving 2 ns after the rising edge of clk, which covers the comparator's
delay limit of 1.5 ns and leaves 0.5 ns for the CMP_OUT route.

The front-end leaves and the comparator are judged on their extractions at
tt, ss_hot and ff_hot (``signoff/js_core.toml``).

.. list-table::
   :header-rows: 1

   * - Leaf
     - Row
     - Limit
     - tt
     - ss_hot
     - ff_hot
   * - Attenuator pair
     - rail ratio over tester ratio, no mismatch
     - within 0.1 %
     - -0.019 %
     - -0.017 %
     - -0.021 %
   * - Test mux
     - on-resistance of the worse path
     - at most 65 ohm
     - 18.8 ohm
     - 33.4 ohm
     - 20.4 ohm
   * - Rail input resistor
     - resistance
     - 40 to 60 ohm
     - 47.3 ohm
     - 58.6 ohm
     - 44.0 ohm
   * - Comparator
     - systematic offset at its inputs, no mismatch
     - within 0.3 mV
     - -0.015 mV
     - -0.005 mV
     - 0.054 mV

Each attenuator alone divides by 3.583 at tt on the extraction, against
3.542 on the schematic, because Magic adds about 23 fF between the plates of
each unit beside the MIM device. The pair stays matched, because every unit
carries the same share.

Characteristics
---------------

Figures are from one ``signoff run`` of ``signoff/jelly_strobe.toml`` of
commit 3a16822, over its four corners, which ended in SIGNOFF PASS. The view is extracted for every leaf: the edge driver, switch,
hold capacitor, buffer, attenuator pair, test mux, rail input resistor and
comparator are their capacitance-only extractions, and the routes between
them come from the extraction of the drawn top cell, couplings between named
nets included.
The model rows are the real-number model with its parameters from the same
run's block simulations. A dash marks a corner at which the row is not
stated. Noise is at 100 C at each corner named, and offset and ratio
mismatch come from 30 fixed-seed mismatch samples at each corner named.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - Bench
   * - -3 dB sampling bandwidth, tester path
     - at least 1 GHz
     - 2.28 GHz
     - 1.69 GHz
     - 1.78 GHz
     - 2.63 GHz
     - bandwidth
   * - Step peak over its value 1 ns later, tester path
     - at most 1.02
     - 1.000
     - 1.001
     - 0.996
     - 1.009
     - bandwidth
   * - -3 dB bandwidth, rail path from 1 ohm
     - at least 1 GHz
     - 2.47 GHz
     - 1.62 GHz
     - 1.81 GHz
     - 2.96 GHz
     - bandwidth, rail=1
   * - Step peak over its value 1 ns later, rail path
     - at most 1.02
     - 1.002
     - 0.998
     - 0.996
     - 1.014
     - bandwidth, rail=1
   * - -3 dB bandwidth of the model, tester path
     - at least 1 GHz
     - 2.28 GHz
     - 1.76 GHz
     - 1.90 GHz
     - 2.56 GHz
     - model_only
   * - Model bandwidth against the transistors
     - at most 15 %
     - 0.3 %
     - 3.7 %
     - 5.7 %
     - 2.0 %
     - model
   * - Rail reconstruction, 250 MHz over 1 MHz gain, 1 ns strobe
     - 0.9 to 1.1
     - 0.959
     - 0.953
     - 0.953
     - 0.963
     - reconstruct
   * - The same with a 6 ns strobe
     - 0.9 to 1.1
     - 0.968
     - 0.956
     - 0.963
     - 0.966
     - reconstruct
   * - Hold droop over 40 ns
     - at most 2 mV
     - \-
     - \-
     - \-
     - 0.23 mV
     - droop
   * - Rail-referred noise per sample, HOLD_OUT readout, estimate
     - at most 1.5 mV
     - 1.05 mV
     - 1.02 mV
     - \-
     - 1.12 mV
     - noise
   * - Rail-referred noise per sample, comparator readout, estimate
     - at most 1.5 mV
     - 1.34 mV
     - 1.27 mV
     - \-
     - 1.40 mV
     - noise_compare
   * - Comparator noise at its inputs, from an S-curve
     -
     - 313 uV
     - 388 uV
     - \-
     - 313 uV
     - decision_noise
   * - Rail-referred noise per decision, whole compare path
     - goal 1.5 mV, missed
     - 1.93 mV
     - 2.12 mV
     - \-
     - 1.98 mV
     - decision_noise
   * - Bias resistor noise below 10 kHz in .noise
     - at least 1 uV
     - 11.3 uV
     - 11.7 uV
     - \-
     - 10.8 uV
     - noise
   * - Offset sigma at the hold node, 30 samples
     - at most 6 mV
     - 5.36 mV
     - 5.48 mV
     - 5.85 mV
     - 5.04 mV
     - offset
   * - Power with a 100 MHz strobe
     - at most 1 mW
     - 0.774 mW
     - \-
     - \-
     - \-
     - power
   * - High-pass corner
     - at most 100 kHz
     - 34.3 kHz
     - 26.7 kHz
     - 28.2 kHz
     - 41.8 kHz
     - attenuator
   * - Hold-node level
     - at most 0.5 V
     - 0.402 V
     - 0.402 V
     - 0.401 V
     - 0.407 V
     - attenuator
   * - Rail-to-hold ratio
     - 4 within 3 %
     - 4.051
     - 4.034
     - 4.032
     - 4.073
     - attenuator
   * - Rail over tester attenuator ratio, 30 samples, largest
     - within 1 %
     - -0.069 %
     - \-
     - \-
     - \-
     - attenuator_match
   * - Gain with the strobe phase held still, against the offset-rate gain
     - at most 10 %
     - 8.3 %
     - 8.2 %
     - 8.2 %
     - 8.4 %
     - attenuator
   * - Gate fall through the effective-aperture slice
     - at most 25 ps
     - \-
     - 15.5 ps
     - 12.4 ps
     - \-
     - aperture
   * - Aperture formula against a 1 V/ns gate ramp
     - at most 10 %
     - 1.5 %
     - 0.037 %
     - 0.76 %
     - 6.1 %
     - aperture_ramp
   * - Aperture formula against a 5 V/ns gate ramp
     - at most 10 %
     - 4.5 %
     - 4.5 %
     - 3.6 %
     - 5.7 %
     - aperture_ramp
   * - First-stage follower gain at the held level
     - at least 0.9
     - 0.925
     - 0.924
     - 0.932
     - 0.909
     - buffer
   * - Current-source headroom, 0.5 V input
     - at least 0.15 V
     - 0.60 V
     - 0.41 V
     - 0.30 V
     - 0.96 V
     - buffer
   * - Comparator decision for 1 mV at the hold node
     - at most 1.5 ns
     - 0.80 ns
     - 1.15 ns
     - 1.12 ns
     - 0.99 ns
     - comparator
   * - Comparator decision for 0.1 mV at the hold node
     - at most 1.5 ns
     - 0.86 ns
     - 1.26 ns
     - 1.35 ns
     - 1.06 ns
     - comparator
   * - Supply current 50 us after power-up, from settled
     - at most 1 %
     - 0.02 %
     - 0.09 %
     - 0.11 %
     - 0.01 %
     - powerup
   * - Held level 50 us after power-up, from settled
     - at most 0.5 mV
     - 0.03 mV
     - 0.06 mV
     - 0.13 mV
     - 0.02 mV
     - powerup
   * - Held-level step at a TEST_SEL change
     - at most 15 mV
     - 6.0 mV
     - 4.9 mV
     - 4.6 mV
     - 8.6 mV
     - testmode_switch
   * - Test-mode count and decision errors in one window
     - 0
     - 0
     - 0
     - 0
     - 0
     - testmode
   * - Hold node minus VREF 0.1 ns after the CMP_CLK rise, at the
       decision change, VREF from 1 kohm
     -
     - 9.4 mV
     - 18.0 mV
     - 10.7 mV
     - 13.0 mV
     - testmode

The counter's rows are in Counter implementation above. The tester path's
bandwidth is set largely by the pole that the tester's 50 ohm makes with the
attenuator's C1 in series with the rest of the island, and the rail input
resistor gives the rail path the same pole. The 2 GHz stretch goal at the
slow corners is missed on both paths, at 1.69 GHz (tester) and 1.62 GHz
(rail) at ss_hot. Without the rail input resistor the rail path read 3.5 to
6.9 GHz, but a rail step that arrived within a few hundred picoseconds of
the sampling edge was held up to 4.8 % high at ff_hot, because the follower
output still settled after the switch opened and moved the hold node through
the follower's gate capacitance. With the resistor both paths stay within
1.4 % of their settled step.

The resistor has a cost when the rail itself has a source impedance. With
the 50 ohm source of the reconstruction row, the rail sees about 100 ohm
into C1 in series with the island, a pole of 117 ps at tt and 146 ps at
ss_hot, against 60 and 67 ps without the resistor. A single pole of that
size reads a sine of the following amplitude against its 1 MHz gain. The
figures are computed from the ``model`` bench's tau_s, not simulated.

.. list-table::
   :header-rows: 1

   * - Sine, from a 50 ohm rail
     - tt, with resistor
     - tt, without
     - ss_hot, with resistor
     - ss_hot, without
   * - 250 MHz
     - 0.984
     - 0.996
     - 0.975
     - 0.994
   * - 500 MHz
     - 0.939
     - 0.983
     - 0.909
     - 0.978

The resistor stays, because the follower lag that it hides remains. Three
attempts to remove that lag at its cause are recorded in the design notes.

Departure from the specification
--------------------------------

The specification biases the attenuator through res_xhigh_po. Each attenuator
uses four 177 um segments of res_high_po_0p35 (0.7 Mohm) instead, because
ngspice gives res_xhigh_po no thermal noise in .noise and no temperature
coefficient, so neither the noise rows nor the high-pass corner over
temperature could be judged with it. The cost is poly length, about 1.4 mm
for the rail and tester attenuators together against about 0.25 mm of
res_xhigh_po for the same resistance. The buffer's mirror gate filter keeps
res_xhigh_po, and the ``noise`` bench adds its noise on HOLD_OUT from kT/C.

Stability and start-up
----------------------

The macro has no feedback amplifier and no self-biased block. The followers
are open-loop source followers, the comparator is a clocked StrongARM latch,
and the bias comes from the IBIAS pin through a plain mirror. There is
therefore no stability row and no start-up row. The ``powerup`` bench shows
the settling from a supply ramp.
