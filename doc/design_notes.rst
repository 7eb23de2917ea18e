Design notes
============

Each entry is a failure met while the sampler was built, with its cause and
the fix taken. Figures are at tt unless a corner is named, from the bench
named in the entry. Entries made before the core was drawn are schematic
view. Later entries name the extracted core where the drawn leaves took part.

Budget of the sampling core
---------------------------

The slow-corner bandwidth, the two noise rows, the offset and the held level
all hang on the hold capacitance and on the load that the follower drives on
OUTS. This budget was written before the attempts below, from hand figures
and single runs, and each attempt was judged against it.

The bandwidth follows the datasheet's formula, sinc(w tau2) / (sinc(w tau2) +
j w tau1) / (1 + j w tau_s). The source pole tau_s is the tester's 50 ohm
with C1 in series with the rest of the island, and the ratio row needs
C1 = (C2 + C_hold + C_parasitic) / 3. The attenuator_sweep row needs the
island to stay about ten times the switched capacitance, so C1 and C2 scale
with the hold capacitor. tau1 is the mux and switch into the hold node, whose
capacitance is the 400 fF MIM plus about 71 fF of follower gate, switch and
wiring (472 fF at tt, ``noise_compare`` bench).

.. list-table:: Bandwidth terms at the slow corners, extracted core
   :header-rows: 1

   * - Term
     - ss_hot
     - ss_cold
     - Scales with
   * - Source pole tau_s
     - 64.5 ps
     - 64.5 ps
     - C1, so the hold capacitor
   * - Tracking time constant tau1
     - 47.8 ps
     - 38.3 ps
     - hold capacitor plus 71 fF
   * - Aperture tau2
     - 15.5 ps
     - 12.4 ps
     - edge driver only
   * - Formula with all three
     - 1.81 GHz
     - 1.96 GHz
     -
   * - Formula without tau_s
     - 3.27 GHz
     - 4.09 GHz
     -
   * - Formula without tau1
     - 2.47 GHz
     - 2.47 GHz
     -
   * - Formula without tau2
     - 1.82 GHz
     - 1.97 GHz
     -
   * - Transistors, ``bandwidth`` bench
     - 1.77 GHz
     - 1.88 GHz
     -
   * - Extraction and the rest, transistors over formula
     - -2.3 %
     - -4.2 %
     -
   * - Schematic buffer with its extracted wiring as an allowance
     - 1.80 GHz
     - 1.90 GHz
     -

tau_s, tau1 and tau2 are from the ``model`` bench and the transistor figures
from the ``bandwidth`` bench of the sign-off run named in the datasheet. The
formula values were computed with ``aperture::formula``, and the last row
is the screen that the attempts below started from. At ss_hot the source
pole alone would allow 2.47 GHz and tau1 alone 3.27 GHz, so both must
shrink, and tau2 costs less than 1 %.

.. list-table:: The same terms against the hold capacitor, with the attenuator scaled to keep the ratio and the sweep error
   :header-rows: 1

   * - Hold capacitor
     - 400 fF
     - 350 fF
     - 300 fF
     - 200 fF
   * - Formula at ss_hot
     - 1.81 GHz
     - 2.03 GHz
     - 2.30 GHz
     - 3.14 GHz
   * - Formula at ss_cold
     - 1.96 GHz
     - 2.20 GHz
     - 2.49 GHz
     - 3.40 GHz
   * - Held-sample noise at ff_hot, 100 C, rail-referred
     - 0.46 mV
     - 0.49 mV
     - 0.52 mV
     - 0.61 mV
   * - noise_compare at ff_hot with today's readout of 1.35 mV
     - 1.43 mV
     - 1.44 mV
     - 1.45 mV
     - 1.48 mV
   * - Pedestal at ff_hot
     - 90 mV
     - 101 mV
     - 114 mV
     - 156 mV
   * - Gate coupling of the follower onto the hold node
     - 13 %
     - 15 %
     - 17 %
     - 23 %

This table is by hand from the 400 fF column: both poles scale with the
hold node's capacitance, because the island follows it to keep the sweep
error, the held-sample noise with the square root of the hold
node's capacitance, and the pedestal and the gate coupling (about 62 fF of
follower gate and wiring over the hold node's capacitance) inversely with
it. By the formula a hold capacitor of about 340 fF, with its attenuator,
reaches 2 GHz at both slow corners after the 2 to 4 % that the transistors
lose against the formula, and the noise allows it. What the
formula leaves out is the memory of the follower lag, which the overshoot
rows measure and which grows as the gate coupling does.

OUTS settles with about 120 ps at tt, against about 25 to 65 ps for the
hold node. At tt the follower's output conductance is 1.27 mS and OUTS
carries 154 fF with the gate held (AC on the extracted core): 17 fF is the
comparator's input in reset, 20 fF the HOLD_OUT stage, 39 fF the extracted
routes and wells, and about 78 fF the follower's own gate-source and
gate-body capacitance to its held gate, with the current source's drain and
the top-level wire. Only the first three are load that can be moved.

.. list-table:: Noise per decision at 100 C, rail-referred, extracted core
   :header-rows: 1

   * - Term
     - tt
     - ss_hot
     - ff_hot
     - Scales with
   * - Follower pair's readout over the comparator's window
     - 1.29 mV
     - 1.22 mV
     - 1.35 mV
     - follower gm, OUTS load, window
   * - Held sample, kT/C of hold node and island
     - 0.44 mV
     - 0.41 mV
     - 0.46 mV
     - one over the square root of the hold capacitance
   * - Comparator's own noise, ``decision_noise`` bench
     - 1.75 mV
     - 1.90 mV
     - 1.72 mV
     - one over the square root of the input pair's gm times its window
   * - Decision path, all three
     - 2.22 mV
     - 2.29 mV
     - 2.23 mV
     -
   * - noise_compare, the two above
     - 1.36 mV
     - 1.29 mV
     - 1.42 mV
     -

The terms are from the ``noise_compare`` and ``decision_noise`` benches of
the sign-off run named in the datasheet. The comparator's own noise is
measured from an S-curve of decisions (see "Comparator noise during the
decision" under Comparator), and it is the largest term.

.. list-table:: Offset sigma at the hold node by device pair, tt, from the kit's matching coefficients
   :header-rows: 1

   * - Pair
     - Size
     - Threshold sigma of the pair
     - At the hold node
   * - Followers, pfet_01v8_lvt
     - W 40 L 0.35
     - 4.12 mV
     - 4.15 mV
   * - Comparator input pair, nfet_01v8_lvt
     - W 16 L 0.5
     - 2.73 mV
     - 2.96 mV
   * - Current sources, pfet_01v8
     - W 60 L 0.5
     - 1.51 mV
     - 1.81 mV
   * - Root sum of squares
     -
     -
     - 5.41 mV

A follower's threshold moves OUTS by its gm over its gm plus gds, 0.93 at
tt, and a current source's by its gm over the follower's, 1.10 at tt (both
from an operating point of the schematic buffer). Each is then divided by
the follower gain of 0.922 to refer it to the hold node. The latch and
reset devices carry about 1 % of the variance. The 30-sample ``offset`` run
of the sign-off reads 5.15 mV at tt, within the scatter of 30 samples (about
13 %) of the 5.41 mV above. Every lever on the offset, follower or
comparator pair area, adds load to the hold node or OUTS.

.. list-table:: Held level, extracted core, ``buffer`` bench
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - Held level
     - 0.334 V
     - 0.347 V
     - 0.349 V
     - 0.314 V
   * - Below the island's rest level
     - 69 mV
     - 55 mV
     - 53 mV
     - 90 mV

The switch's channel charge and gate overlap set this pedestal. A smaller
hold capacitor with the same switch deepens it, and the buffer and
comparator benches already run at each corner's own held level.

Buffer
------

Follower current source overdrive
   The W 40 L 1 pfet_01v8 current source had 0.236 V of overdrive at 100 uA,
   above the 0.2 V budget, because its threshold is near 1.03 V at tt. The
   source is now W 120 nf 10 L 1, with the reference scaled to keep the 1:5
   ratio (``buffer`` bench, overdrive 0.12 V).

Current-source headroom at ss_cold
   The plan left 0.26 V between VDDA and the follower output but never took off
   the source's Vdsat of about 0.19 V, so Vds - Vdsat was 0.066 V at ss_cold and
   1.62 V with a 0.5 V input. The wider current source and a W 40 L 0.5 follower
   give 0.26 V (``buffer`` bench, ss_cold).

Held sample remembers the follower lag
   The equivalent-time step through the tester path peaked 7 % above its
   settled value and fell back over 500 ps (``bandwidth`` bench, tt). Single
   strobes with the step placed at a chosen time ahead of the edge showed the
   cause. With the step 250 ps ahead of the STROBE fall, OUTS had covered 86 of
   its 95 mV when the gate reached 0.6 V, and after the switch opened the hold
   node rose from 101 to 106 mV while OUTS caught up, a third of the OUTS
   change. With the step 3 ns ahead, OUTS had settled and the hold node stayed
   put. The follower output is still settling when the switch opens, and it
   pushes charge through the follower's gate-source capacitance onto the
   floating hold node. The lag is linear (a 0.05 V step gives the same ratio
   as a 0.4 V step), so it is the OUTS time constant, about 140 ps at ff_hot,
   and not slewing. The fix halves the follower's share of the hold node and
   speeds OUTS: the hold capacitor went from 200 to 400 fF with the switch and
   mux widened to keep tau1, the followers went to the minimum L of 0.35 um,
   and their current sources to 150 uA with half the drain area. ff_hot, the
   worst corner, went from 1.028 (hold 400 fF and L 0.35 alone) to 1.010. A
   600 fF hold capacitor with 100 uA also met the 1.02 row, but put the hold
   node at a sixth of the island, and the open-switch gain error of the
   ``attenuator`` bench rose to 17 %.

Rail step remembers the follower lag
   From a 1 ohm rail the hold node settles in about 25 ps, while OUTS lags by
   about 140 ps at ff_hot, so a rail step that arrives shortly before the
   sampling edge is still pushing OUTS when the switch opens, and the held
   sample follows through the follower's gate-source capacitance. The rail
   step peaked 1.035 at tt and 1.048 at ff_hot over its value 1 ns later
   against the 1.02 row, on the extracted core after the resize above (the
   first attempt). The tester path meets the row (at most 1.010), because the
   tester's 50 ohm and C1 slow the island. A rail-side mux device cut from
   W 60 to W 15 gave 1.0025 at tt and 1.0146 at ff_hot, and W 20 gave 1.0208
   at ff_hot, but the nfet's resistance rises at the slow corners where no
   limit is needed, and the W 15 rail path fell to 1.31 GHz at ss_hot, below
   the tester path's 1.77 GHz. The rail now enters through a 50 ohm
   res_generic_po resistor of one square, so the rail path has the tester's
   source pole and the two attenuators give the same transfer: 1.0034 at tt,
   0.998 at ss_hot and 1.0156 at ff_hot, with the rail bandwidth at 2.54,
   1.68 and 3.10 GHz (``bandwidth`` bench, rail = 1, extracted core).

Attenuator sized with the hold node
   The hold node is part of the island only while the switch conducts, so its
   share of the island sets the gain error that a tester sees when it holds a
   strobe phase (``attenuator_sweep``). With the 400 fF hold capacitor the
   island had to grow to keep that error under 10 %: C1 went from 1.06 to
   about 1.5 pF and C2 to about 3.9 pF, for a ratio of 4.00 and a sweep error
   of 8.5 % at tt. The bias resistor went from 1.0 to 0.7 Mohm so that tau_b
   stays as it was. The larger C1 makes a larger pole with the tester's
   50 ohm, so the test-mode bandwidth at ss_hot fell from a step-inflated
   1.95 GHz to about 1.8 GHz. The rail path, driven from a low impedance, is
   not limited by that pole.

Follower gate capacitance against the hold capacitor
   A W 80 L 1 follower has a gate-source capacitance about twice the 200 fF hold
   capacitor. After the switch opens, the follower output is still catching up
   with the hold node, and the charge it pulls through that capacitance moves the
   held sample in proportion to the input slope. The held 250 MHz sine read
   1.146 times the 1 MHz gain with a 1 ns strobe and 1.42 times with a 6 ns
   strobe, with 200 fF loading each comparator input. Removing those capacitors
   gave 1.078 and 1.118. A W 40 L 0.5 follower, with a quarter of the gate
   capacitance at the same W/L, gives 1.014 and 1.010 (``reconstruct`` bench at
   both strobe widths).

Silent bias resistors in .noise
   The kit's res_xhigh_po body is a resistor whose value depends on its own
   voltage, and ngspice's .noise gives it no thermal noise. The bias resistor
   showed 0.6 uV below 10 kHz on the divided node, where about 14 uV is
   expected, and the ``noise`` bench added the bias resistor's noise from
   kT/C instead. A probe of the kit's poly resistors in .noise showed that
   res_high_po and res_generic_po are counted and res_xhigh_po is not. The
   bias resistors are now four 177 um res_high_po segments of the same
   0.7 Mohm, the high-pass corner stays at 36 kHz at tt and the ratio at
   4.02 (``attenuator`` bench), and .noise reads 11.4 uV below 10 kHz on the
   divided node at tt and 100 C. The mirror's gate filter keeps res_xhigh_po,
   because it is drawn, so its noise is still added from kT/C.

Follower lag against the 2 GHz stretch
   The budget above puts the slow corners at 2 GHz with a hold capacitor of
   about 340 fF and its attenuator, if the held sample did not remember the
   follower lag. Three attempts by different mechanisms went after that
   memory. Each was screened on the schematic with the drawn buffer's
   wiring added to js_core_wires as an allowance (39 fF on OUTS, 38 fF on
   OUTR, 3 fF on HOLD and 4.3 fF from HOLD to OUTS). With that allowance
   the current design read 1.80 and 1.90 GHz at ss_hot and ss_cold, and its
   rail-path overshoot at ff_hot read 1.0213 against 1.017 on the extracted
   core, so the screen errs on the slow side. Figures are from the named
   benches at the named corners.

   The first attempt lowered the output impedance by local feedback. A
   flipped-voltage follower has no headroom here, because its feedback pfet
   holds the input device's drain at VDDA less one Vsg, above OUTS. A super
   source follower was built instead: the input devices kept their size
   with their drains on W 30 L 1 sinks of 150 uA, and nfet_01v8_lvt W 10
   nf 2 feedback devices took the excess current from OUTS and OUTR, fed by
   190 uA sources, with 50 fF on each drain node for 62 to 77 degrees of
   phase margin (a loop bench written for the attempt, every corner). The
   memory did not change (overshoot 1.0167 and 1.0178 at ff_hot for the
   tester and rail paths), because a loop that keeps its phase margin corrects OUTS no
   faster than the input device alone. The input device also left
   saturation below a 0.43 V hold node at ff_hot, where the gain fell to
   0.59, noise_compare rose to 1.97 mV and the offset sigma to 5.77 mV
   (30 samples at tt).

   The second attempt kept the plain follower and cut its time constant:
   current sources W 36 nf 9 L 0.5 at 180 uA, followers at L 0.36 and a
   W 10 HOLD_OUT stage. OUTS lagged a 250 MHz sine by 64 ps instead of 82 ps
   at tt, the overshoot at ff_hot fell to 1.0089 and 1.0153, noise_compare
   to 1.39 mV, and the offset stayed at 4.72 mV, at a cost of 0.11 mW and of
   headroom (0.181 V against 0.297 V at ss_cold). A 300 fF hold capacitor
   with its attenuator (C1 of three 14.15 um units, C2 of nine 12.9 um
   units) then gave 2.30 GHz at ss_hot, but the overshoot at ff_hot rose to
   1.027 and 1.037, and at 200 fF noise_compare reached 1.54 mV. About
   125 fF of OUTS is wiring, follower gate and comparator input that the
   offset row will not let shrink, and the power row allows about 210 uA a
   side, so OUTS cannot settle much faster than about 110 ps at ff_hot,
   while the memory grows faster than the hold capacitor shrinks.

   The third attempt left OUTS alone and tried to cancel the gate charge on
   the hold node, with a 2 kohm res_high_po in the follower's drain and
   20 fF from the hold node to that drain. The drain of a pfet follower
   moves with OUTS as the lag decays, not against it, so the memory grew
   (3.1 % to 5.1 % of a rail step at ff_hot, in a single-strobe deck), and
   the gain fell to 0.833 at ff_hot. An ideal controlled source standing
   for an inverted image of the drain current cancelled it to 0.4 %, but
   building one takes an nfet diode in the drain, for which there is no
   headroom. A switched boost of about 290 uA a side while the
   gate is high then took the memory away (0.996 and 1.004 at ff_hot), but
   its turn-off step moved the held level down by 19 to 35 mV, the short
   boost source lowered the follower gain with the switch closed, and
   noise_compare read 1.502 mV and the offset sigma 6.02 mV, both over
   their limits, before any shrink of the hold capacitor.

   None of the three was taken. The hold capacitor stays at 400 fF and the
   buffer as drawn, and the stretch row stands in ``signoff/pending`` with
   its best figure. The second attempt's buffer is the best starting point
   for a later redesign, because it widened every margin it touched except
   headroom and power. The rail input resistor stays for the reason it was
   added: the lag remains, and without the resistor the rail-path overshoot
   read 1.035 at tt and 1.048 at ff_hot.

Comparator
----------

SR latch loading the latch outputs
   The NAND inputs loaded the two StrongARM outputs with a gate capacitance that
   depended on the stored state, so the comparator repeated its last decision at
   1 mV. Two inverters now buffer each output, and the memory is under 0.1 mV
   (``comparator`` bench).

Decision memory on the schematic
   Driven from ideal sources at 0.84 V, the schematic comparator repeats its
   last decision up to 0.28 mV past its trip point at tt and 0.14 mV at
   ff_hot, more than the 0.1 mV above, which the ``comparator`` bench read
   through the followers. A bisection at a constant input then finds one edge
   of that band, so the ``comparator_offset`` bench presets a high decision
   and probes, then presets a low one and probes, and takes the middle of the
   two trip points. The drawn comparator's extraction shows no memory at any
   corner, and every comparator row now runs on it.

Kickback onto the follower outputs
   The tail step coupled 75 mV onto the follower outputs, and through the
   follower's gate capacitance 34 mV onto the floating hold node. A narrower tail
   device halved it. MIM capacitors on the inputs divided it further but slowed
   the follower output, which broke the held gain (see above), so they were
   removed. The remaining kickback shifts the systematic offset, which test-mode
   calibration removes.

Kickback on the HOLD_OUT read
   With CMP_CLK running during a voltage read, each clock edge moved HOLD_OUT by
   about 30 mV, and HOLD_OUT was still settling when it was read. The held sample
   is therefore read with the comparator idle in reset, and the comparator is
   clocked only in compare mode.

Comparator noise during the decision
   ``noise_compare`` leaves out the comparator's own noise while it
   decides, because ngspice devices are silent in a transient and a
   clocked latch has no operating point for .noise. The ``decision_noise``
   bench measures it. It reads each input and latch device's channel noise
   from its own .noise with gate and drain at half the supply, as gamma
   over 4 k T gm (0.85 to 2.0 over the corners), and places a seeded noise
   current of density 4 k T gamma gm across that device's channel in a
   transient, with gm taken at every instant from two copies of the device
   that follow its terminal voltages. 800 decisions over a slow ramp of
   OUTR about the trip point give an S-curve, and its width, from the count
   of decisions on the wrong side of the trip point, is the input-referred
   noise. At 100 C the comparator reads 401, 438 and 388 uV at its inputs
   (tt, ss_hot, ff_hot), which is 1.72 to 1.90 mV at the rail, close to
   the hand estimate of about 350 uV from sqrt(4 k T gamma / (gm T)). The
   decision path then totals 2.22 to 2.29 mV at the rail against the 1.29
   to 1.42 mV of ``noise_compare``. Each width rests on 62 to 70 decisions on
   the wrong side, so it is good to about 13 %. The tail, reset and output
   devices carry no source, and a device's gamma holds at the probe bias
   only. Bringing the total under 1.5 mV would take up to about thirteen
   times the input pair's gm times its integration time, which is a new
   comparator, so the figure stands as a stretch row with the
   specification's noise limit as its goal.

Noise sources that stopped the decision transient
   The first ``decision_noise`` deck stopped at the first strobe edge with
   its step too small, with the trouble on the branch of the source that
   forms the square root of gm. A square root of an absolute value has an
   infinite slope at zero, where the latch devices sit in reset. The
   source now takes the fourth root of gm squared plus a 1 nS floor, which
   is smooth, and a 5 ps filter separates it from the noise current. It
   then stopped at the 2 ns corner of the reference ramp, which fell on the
   noise sources' 20 ps sample grid. Every clock edge and ramp corner now
   sits 1.3 ps off round figures, and every noise sample half a sample time
   off the clock's corners.

Channel noise read at too weak a bias
   The first probe of the devices' channel noise held gate and drain at
   0.6 V and took gm from the AC gain at 1 GHz. At ss_cold and 0 C the
   latch pfets barely conducted there, the gate-drain capacitance carried
   most of that gain, and their gamma read 0.13, which the bench refused.
   The probe now holds gate and drain at half the supply, where every input
   and latch device conducts, and takes gm from the operating point. The
   latch pfets then read 1.7 at ss_cold.

Decision runs too slow for sign-off
   With the strobed front end in the deck for the held level and noise
   sampled every 20 ps over the whole record, 800 decisions had not
   finished after 13 minutes at tt. The front end, whose res_xhigh_po
   bodies had already tripled the run time of other benches, and the 67
   fingers of the extracted follower pair add no noise in a transient, so
   both were taken out. The command now takes the held
   level and the follower outputs' levels from its own compare readout run
   and drives the comparator through 1 kohm at those levels. The noise is
   drawn only in the 1.5 ns after each clock rise, so the step grows to
   100 ps in the reset phase. A corner now takes about three and a half
   minutes on one thread.

Trip point at the edge of the decision ramp
   A reference ramp of 3 mV either side of the held level left the trip
   point 1.6 mV above its middle at tt, too close to the end for three noise
   widths, and the S-curve measurement refused it. The deck now bisects the
   noiseless trip point first and ramps 2 mV either side of it.

Sampling switch and driver
--------------------------

Driver faster than needed
   The first driver cut, with a W 4 pull-down, fell through the effective
   aperture slice in 8.8 ps. The pull-down was cut to W 0.9, sized at ss_hot
   from the ``aperture`` bench for 42 ps against a 50 ps target.

Driver sized at the edge of its target
   The W 0.9 pull-down left no room for the drawn gate line, and a 42 ps slice
   costs 6 % at 2 GHz through sinc. The slice target is now derived from the
   2 GHz stretch: at most 25 ps at ss_hot, where sinc costs under 2 % at
   2 GHz, with room for the extracted gate wiring. The switch doubled to W 40,
   and a W 4 pull-down takes it through the slice in 15 ps at ss_hot and
   12 ps at tt. A W 3 pull-down cost 1 % and W 2 cost 4 % of the ss_hot
   bandwidth, so the driver is no longer what limits it. The channel charge of
   the wider switch doubles, but so does the hold capacitor, so the pedestal
   stays near 75 mV, and the comparator's kickback onto the hold node halves.
   The faster edge leaves the charge split between the two sides of the
   switch nearly as it was.

Gate resistance that extraction hides
   Extraction here gives capacitance only, so a long poly finger's resistance
   appears in no simulation. The first-cut switch was one 20 um finger of
   0.15 um poly, about 130 squares, with a gate RC near 75 ps against a 12 to
   40 ps slice. Every device on a fast or sensitive gate is now fingered, and
   the estimated gate RC (48 ohm per square, one-end contact, a third of the
   finger's resistance) stands beside each device: switch 1 ps (16 fingers of
   2.5 um), followers 2 ps (8 fingers of 5 um), current sources 2 ps
   (15 fingers of 4 um), driver pull-down 1 ps and pull-up 4 ps.

A broken model bin at ff
   A W 6 nf 2 pull-down stopped every ff_hot run with u0 and Pclm not positive
   at the corner temperature, in the kit's nshort_model.16 bin. W 6 with one
   finger and W 4 or W 5 with two fingers simulate. The pull-down is W 4 nf 2.

Charge-injection pedestal
   The plan expected the strobed island to settle 15 to 20 mV above VBIAS. The
   island itself settles 1.6 mV above VBIAS, and the held sample carries a
   pedestal of about 60 mV below the tracked level from the switch's channel
   charge and gate overlap (``attenuator`` bench). The pedestal is the same in
   quiet and signal records, so the benches subtract it, and VREF for test mode
   is set near the held level.

Aperture formula against a linear ramp
   With A on V_th, B where R_on is twice its full-drive value, and tau1 from
   the full-drive R_on, the formula read 13 to 23 % high at the slow corners
   and with a 5 V/ns ramp (``aperture_ramp`` bench). Three readings of the
   slice were tried: B at twice the full-drive R_on, B from equation (2) of
   Finite Aperture Time Effects in Sampling Circuit, section 4.1, and the
   sinc argument omega tau2 / 2. None fixed it, because the cause was tau1.
   The switch keeps tracking, ever more slowly, while its gate falls, so the
   held sample weighs each instant of the input by g(t) exp(-integral of g
   from t on), with g = 1/((R_source + R_on(V_gate(t))) C). That weighing,
   taken from the R_on sweep and the ramp alone, lands within 0.7 to 6.9 %
   of the simulated bandwidth at every corner and both ramps. No fixed B
   did: at both tt and ss_hot the slice that would have fitted was 0.26 to
   0.29 V wide at 1 V/ns and 0.37 V at 5 V/ns. tau1 is now the tracking
   time constant that puts the formula's -3 dB point where the weighing puts
   it (omega tau1 = sinc(omega tau2) there), and tau2 still comes from the
   slice. Both ramp rows are met, the worst at ff_hot with 6.1 % at 1 V/ns
   and 5.7 % at 5 V/ns.

Benches
-------

Strobe breakpoints
   The bandwidth deck stopped with timestep too small at the 61st strobe edge of
   its second transient, with the step shown 1e-23 s. Neither the gear method, a
   default reltol, nor merging breakpoints closer than 10 fs (option minbreak)
   cleared it. Delaying the first strobe fall by 1.3 ps, so that its edges no
   longer fall on round figures, did.

Slow tail in the equivalent-time step
   The step response through the tester path peaked about 60 ps after its
   midpoint and then fell by about 7 % over the next 500 ps before it settled
   (``bandwidth`` bench, tt). With the W 80 L 1 follower the fall was about
   25 %. A dummy switch on the mux node, which cancels the switch's channel
   charge on the island, did not change it, and the mirror's gate line moved
   by 7 uV. The cause was the follower lag (see "Held sample remembers the
   follower lag" under Buffer), and the row ``bandwidth_overshoot`` now bounds
   the peak over the value 1 ns later at 1.02.

Drift between the quiet and step records
   The bandwidth bench first used a quiet record that stepped once to the mean
   of the tester's square wave. The baseline ahead of the step then drifted
   0.13 mV over the record with an 8 ns period and a 50 % duty cycle, and
   0.3 mV/us with a 10 ns period and 3 ns pulses, past the 0.1 mV limit, so the
   bench failed. The cause was not found: the mirror's gate line and the
   island's charge balance were ruled out by probing. The quiet record now
   carries the same pulses at the strobe's own period, so it loads the
   attenuator exactly as the step record does, and the drift is 0.001 mV.

Exact comparison of strobe instants
   The sampled records compared strobe crossings of the quiet and signal runs
   exactly, which failed on femtoseconds of interpolation error. Crossings are now
   taken on the ideal source node and compared within 1 ps.

Counter co-simulation runs once
   A deck that ran a short transient to find the held level and then reset for
   the count window failed, because the Icarus co-simulation cannot be reused
   after its first run. The test-mode deck runs one transient with a fixed VREF
   inside the held swing.

xschem port direction
   xschem exited with code 10 and no message when an ``iopin`` stood on a port
   whose symbol pin is an input. Ports use ``ipin`` and ``opin`` to match the
   symbol.

Power-up wait shorter than the mirror filter
   The datasheet's 27 us wait after power-up is 5 tau_b, but the mirror's gate
   line settles more slowly than the island. With the first-cut W 120 L 1
   current sources, the ``powerup`` bench at ss_cold read the follower current
   29 % below its settled value and the held level 1.7 mV off at 27 us, and the
   current came within 1 % only after 56 us. With the W 60 L 0.5 sources the
   gate line settles with about 5.5 us at ss_cold, and both figures are within
   their limits after 37 us. The held level follows the follower current by
   about 0.5 mV per percent, so the two rows bind at the same wait.

Power-up current on the extracted buffer
   The ``powerup`` bench read the follower current from the current source's
   own drain current, a device that the extracted buffer no longer names, so
   every run of the sign-off stopped. It now takes the analog supply current
   through the 1 ohm supply source, which the mirror sets, as its mean over
   each strobe period. A single sample in the middle of the hold phase
   scattered by 1.5 % between strobes. On the extracted core the supply
   current settles within 1 % after 38 us at ss_cold, so the bench and the
   datasheet state a wait of 50 us.

Scatter of single held samples
   With a 200 ns strobe period, a held sample read 3 ns after the STROBE fall
   moved by up to 0.2 mV from one strobe to the next, because the step control
   lands differently on each edge. Read 0.5 ns after the fall, samples were off
   by 5 mV while the hold node still moved. The ``powerup`` bench reads 3 ns
   after the fall and averages five strobes. HOLD_OUT, behind its 1 pF load,
   still showed 2 mV outliers at 3 ns, so the bench does not judge it.

Open switch in an operating point
   With the switch open, the operating point leaves the hold node to its
   leakage. It sat at 25 mV instead of near 0.34 V, which moved OUTS by 0.3 V.
   A 100 Gohm keeper did not hold it either, because about 30 pA leaves the
   node at 100 C. The ``noise_compare`` bench holds the node at the held level
   of its own transient with a noiseless 10 Mohm keeper (ngspice's noisy=0).

Spectrum of the wrong noise run
   The ``noise_compare`` bench first read the readout spectrum from the plot
   noise1, which after two noise runs holds the hold node's spectrum, and the
   readout came out equal to the tracked hold noise (116 uV). The bench now
   takes the plot just before the totals with setplot previous.

Reference noise in the compare readout
   The 1 kohm VREF source of the other benches put 205 uV on OUTS minus OUTR
   at tt and 100 C, 0.86 mV at the rail, because the replica follower's gate
   sees its thermal noise up to gigahertz. That noise belongs to the bench and
   not to the sampler, so the ``noise_compare`` bench bypasses VREF with 100 pF
   at the pin.

Compare readout noise of the first-cut buffer
   With the 200 fF hold capacitor and W 120 L 1 current sources, the compare
   readout came to 1.51 mV at tt, 1.41 mV at ss_hot and 1.61 mV at ff_hot
   (100 C) against the specification's 1.5 mV. At tt the current sources gave
   250 uV and the followers 215 uV on OUTS minus OUTR over the 417 ps window,
   and the held sample 146 uV. The resized core (400 fF hold capacitor,
   followers at L 0.35, current sources W 60 L 0.5) gives 1.19, 1.12 and
   1.22 mV (``noise_compare`` bench).

Benches away from the held level
   The ``buffer`` and ``offset`` benches held the hold node at 0.42 V and the
   ``comparator`` bench ran at a 1.3 V common mode, while the held level sits
   50 to 90 mV below VBIAS. The comparator bench read 0.50 ns at ff_hot and
   0.98 ns at ss_hot, where whole-circuit test-mode decisions took 1.00 ns and
   1.13 to 1.22 ns. Each of the three benches now strobes the real front end
   (``benches/front_end.spice``) twice, takes the held level from it and biases
   its measurement there. On the first-cut core the comparator bench then reads
   1.07 ns at ff_hot and 1.16 ns at ss_hot for 1 mV.

Held level from two strobes
   Two strobes leave the held sample 3 to 8 mV below its steady level, because
   the island reaches its own level only over tau_b. The benches add the
   island's shortfall from VBIAS, averaged over the second strobe period, to
   the held sample. At tt this gave 0.3332 V, and a 20 us strobed run settled
   at 0.3333 V.

Trip point of the follower-driven comparator
   The ``comparator`` bench drives the comparator from the follower pair, as in
   use. OUTS carries the HOLD_OUT follower and OUTR does not, so the path trips
   0.5 to 1.2 mV away from equal inputs, and a 0.1 mV input about equal inputs
   came out the same way every cycle at tt. The bench now bisects VREF to the
   trip point first and decides 1 mV and 0.1 mV inputs about it, referred to
   the hold node.

Front end in every analysis
   The front end stays in the deck after its own run, and its twelve
   res_xhigh_po bodies, whose value is an expression, tripled the time of each
   bisection probe (38 s a sample at tt). An ``.if`` around the front end
   cannot drop it, because any ``.if`` in a deck made ngspice lose the kit's
   parameters (Undefined parameter crdlm4). The probes now let the step grow to
   100 ps between clock edges, which brings a sample back to about 10 s. Five
   of six mismatch samples gave the same offset with a 10 ps cap, and the sixth
   moved by one 0.1 mV bisection step.

Operating point overflow in mismatch samples
   Seven of 30 ss_cold samples of the ``offset`` bench stopped with the error
   "out of range for ^" in the res_xhigh_po body of the front end's test
   attenuator. The first Newton iterations of the operating point had driven
   the body's voltage term to about 1e207 before gmin stepping found the
   point, and the reported error voided each run. A nodeset of both divided
   nodes at VBIAS starts the iterations near the point, and all 30 samples
   run.

Save list lost at reset
   After alterparam and reset the ``buffer`` deck saved every node and had no
   device vectors for the headroom, so its measures failed. Scalars made after
   one analysis also went out of scope in the next. The decks give save again
   after every reset and declare their scalars in the constant plot first.

Device probes in an extracted buffer
   The ``buffer`` bench read the headroom from the current source's own vds
   and vdsat (@m.xdut.xm2...), which the extracted buffer no longer has,
   because its devices are renumbered fingers. The bench now estimates the
   overdrive from the mirror reference's gate voltage at 20 and 80 uA (square
   law) and takes it from VDDA minus OUTS. On the schematic the estimate is
   about 20 mV above the kit's vdsat (0.204 against 0.183 V at tt, 0.198
   against 0.177 V at ss_cold), so the headroom reads that much low.

Comparison in a control expression
   ``let t = ... * (k > 0)`` in a .control section ran as an output
   redirection and left t undefined. Write comparisons there with gt and lt.

Comparator slow at the common mode of ff_hot
   On the resized core the held level at ff_hot is 0.314 V and the follower
   outputs sit at 0.634 V, where the comparator's input pair has little
   overdrive left. It took 1.79 ns for 1 mV and 1.89 ns for 0.1 mV against
   1.5 ns (``comparator`` bench). The input pair is now nfet_01v8_lvt, whose
   lower threshold restores the overdrive, and the tail went from W 1 to
   W 2. ff_hot then decides 1 mV in 0.76 ns and 0.1 mV in 0.78 ns, and the
   slowest corner is ss_cold at 0.97 ns for 0.1 mV. The lvt pair's larger
   mismatch raised the offset sigma at tt from 3.98 to 4.81 mV (30 samples).
   A W 4 tail alone gave 1.29 ns at ff_hot but leaves more kickback.

Droop below the unit check
   At the crossings of the ranges the ``droop`` figure reads 0.04 to 0.06 mV
   on the schematic, 30 to 50 times below its 2 mV limit, and the sign-off
   command took it for a value printed without its unit prefix and failed the
   row. The deck prints millivolts, so both configurations list ``droop_mv``
   in the bench's ``as_printed``.

Extracted core at the crossings
   With the drawn core's layouts in the crossings configuration, the
   ``buffer`` bench gave no figure at any crossing, because its
   operating-point probes name the schematic's device ``xdut.xm2``, which
   extraction renumbers. The ``bandwidth`` measurement also stopped on its
   residual-slope check at 7 of 12 runs (29 to 168 uV against 24 uV). The
   crossings are run on the schematic. The ``buffer`` bench has since dropped
   its device probes, and the drift came from a 50 ps step limit in the
   ``bandwidth`` deck (71 uV at ss_cold on the extracted core, 6 uV with the
   20 ps limit that the deck now keeps).

Sign-off time
   The clean-clone CI run of the first cut took 19 minutes on 8 cores, 17 of
   them in the sign-off check, and the extracted core, the offset row at three
   more corners, the rail-path bandwidth and the power-up bench came on top.
   The bandwidth deck now sweeps at 20 ps spacing (half the strobes, within
   0.5 % at tt) and the aperture ramp bench at a 5 ps step limit (within
   0.05 %), and the offset bisection stops at 0.2 mV (one probe fewer in each
   of 120 samples). Coarser step limits in the reconstruction (25 to 50 ps)
   and bandwidth (50 ps) decks left a numerical drift of 0.07 to 0.15 mV
   between their quiet and signal records, or moved the ratio by 0.7 %, so
   both keep 20 ps. A 30 or 50 ps limit did not make the test-mode deck
   faster. One whole ``signoff run signoff/jelly_strobe.toml`` then took
   20 min 48 s on 8 cores and 145 core-minutes. The offset rows took about
   45 of them, the reconstruction 40, the bandwidth 24 and the test-mode
   window 22. At tt on one thread, with the machine otherwise loaded by other
   runs, the longest decks took 2 min 49 s (``testmode``), about 2 min 40 s
   for each strobe width of ``reconstruct``, 1 min 35 s for each ``bandwidth``
   case and 1 min for ``powerup``, all under the 5 minute benchmark.

Sign-off time with the whole macro drawn
   A clean-clone CI run once the front end had landed, before the
   comparator and the top cell, took 22 min 02 s on 8 cores, with other work
   on the machine, and 134 core-minutes: about 133 for
   ``signoff/jelly_strobe.toml``, 0.9 for ``signoff/js_core.toml`` and 0.1
   for the build and tests. The drawn comparator then entered every bench,
   its decision-noise run grew, and the macro's configuration came on top.
   Three changes took time back. The offset bisection no longer probes the
   ends of its range unless it stays at one, and its range is halved with
   one step fewer, which keeps its grid and every sample's figure. The
   decision-noise bench lets one finger of each role stand for its
   siblings. The ``reconstruct`` and ``bandwidth`` decks took a 100 ps step
   limit with a tighter charge tolerance (entry "Held-sample scatter from
   the charge tolerance" under Layout). A clean clone then took 24 min 41 s and 152
   core-minutes, 139 for the whole circuit, 12 for the macro and 1.5 for the
   leaves, over the 150 core-minute aim. With a 250 ps limit in those two
   decks, the three configurations, run side by side on 8 cores at commit
   3a16822, took 126 core-minutes for the whole circuit, 10.4 for the macro
   and 1.5 for the leaves, about 138 in all with the build and tests. Each
   configuration's line in the CI log gives its own wall and CPU time.

Model bench record too short for a slow switch
   The planted narrow mux device put the tracking time constant near 300 ps
   at ss_hot, and the ``model`` bench stopped, because 0.7 % of the weight
   still sat on the first instant of its 1 ns gate record. The bench's gate
   record now starts 3 ns ahead of the strobe fall.

Model sampling a tau1 early
   The model first centred its aperture window on the effective sampling
   instant, the centroid of the switch's weighing. Its tracked level lags the
   input by tau1, so the model's step landed 25 to 50 ps later in equivalent
   time than the transistor step. The window now sits tau1 after that
   instant, and the step delays agree within 5 ps at every corner (``model``
   bench, 191 ps against 191 ps at tt).

Droop read after the next strobe
   The ``model`` bench first read the hold node 6 ns after the strobe fall of
   its gate-fall transient, after the strobe had risen again, so DROOP_RATE
   came out near 1e7 V/s, the pedestal over 6 ns. A 3 ns read from 1 ns after
   the fall still caught the end of the follower's settling (12 kV/s at tt).
   The bench now holds a second, coarser transient for 40 ns and reads from
   2 ns to 42 ns after the fall, as the ``droop`` bench does.

Model fault voided by the transistor step
   With the planted W 6 tester-side mux device, the ``model`` bench stopped
   at ss_cold, because the baseline of its transistor step drifted by 48 uV
   against a 23 uV limit. The model's own step was clean, and its bandwidth
   fell to 0.93 GHz at ss_hot, but a stopped run gives the row no value. The
   row ``model_bandwidth`` now comes from ``model_only``, the same bench
   without the transistor step.

Unknown test of a concatenation in Icarus
   In Icarus Verilog 13, $isunknown of a concatenation returned 1 with every
   bit known, so the counter's reset test counted unknown outputs that were
   not there. The testbenches test each output with an XOR reduction
   instead.

Layout
------

The sampling core is drawn by ``layout/js_core.tcl``, the front end by
``layout/js_attenuator_pair.tcl``, ``layout/js_test_mux.tcl`` and
``layout/js_rail_input.tcl``, which ``layout/js_front_end.tcl`` places with
their routes, and the comparator by ``layout/js_comparator.tcl``.
``layout/jelly_strobe.tcl`` places the front end, the core and the
comparator in the macro's top cell (``make layout``). Figures in this section
are from the extracted leaves, with the rows of ``signoff/js_core.toml``,
unless another configuration is named.

Generators draw at the origin
   The kit's ``sky130::*_draw`` procedures set the box to the origin before
   they draw, so the first devices of a cell landed on top of each other. Each
   device is now drawn in a cell of its own, placed with ``getcell`` and
   flattened in place, which keeps every leaf flat.

Script procedure hiding a Magic command
   A procedure named ``port`` replaced Magic's own ``port`` command, and the
   first port label stopped the script. The procedure is called ``pin``.

Source strap over a drain
   In the edge driver the metal2 strap of the sources first ran over every
   stripe, which on the single-finger stages shorted the outputs to the
   supplies. LVS found 6 nets against 7. The strap now ends at the last source
   stripe.

Odd finger counts and dummies
   LVS drops a dummy only when its four terminals share one net, so a dummy
   must sit next to a source stripe. M2 and M3 have 15 fingers each, and a
   diffusion with sources at both ends holds an even number of fingers of
   each device. Their two odd fingers therefore sit in a short middle island
   with a drain at each end, and the 14 drain-sharing pairs sit in two outer
   islands with sources at both ends. Only the outer ends carry dummies.

Unused gate pads below minimum area
   The generator puts a metal1 pad of 0.071 um2 on each end of a 0.35 um
   finger, below the 0.083 um2 minimum, and the unused pads of the followers
   failed Magic's DRC. Both pad rows of the active fingers are now barred,
   which also lowers their gate resistance, and the dummies' spare pads and
   the unused bottom pad of M8 are widened.

Metal3 near a MIM capacitor
   The via stack that takes PGATE to the top plate of C1 first sat 0.67 um
   from the capacitor, where capm.11 asks 1.34 um for metal3 that is not the
   bottom plate, and its metal3 island was below the 0.24 um2 minimum area.
   The stack now sits 1.42 um from C1 on a 0.5 um island.

Substrate tap against the filter resistors
   The tap between the rows first ran into the guard ring of R1: 0.46 um from
   the resistor body (poly.9 asks 0.48 um), then 0.21 um from the ring's
   diffusion (diff/tap.3 asks 0.27 um) with contacts 0.03 um apart. The tap
   now stops 0.31 um short of the ring and joins it in local interconnect.

Spacing between pieces of one net
   Magic checks spacing between shapes that do not touch even on one net. A
   via pad 0.05 um under the next stage's gate bar in the driver, the OUTS
   via 0.115 um above the stripes of M8, the HOLD strap 0.145 um short of the
   hold capacitor's top plate, and two VDDA straps 0.05 um apart all failed.
   Each now overlaps its neighbour or moves clear of it.

Cells overlapping in js_core
   Splitting the followers into four wells widened the follower row until it
   reached under the guard ring of the sampling switch. The switch and the
   driver moved 1.5 um away from the buffer.

Output wiring of the follower pair
   The extracted core puts 41 fF of wiring and well capacitance on OUTS and
   38 fF on OUTR, against the 6 fF each of the core's wiring estimate. Most of
   it is the followers' n-wells, which sit on the outputs, and the straps over
   the current sources. With M5 drawn as one block in one well, OUTR had
   34 fF. M5 is now split like M4, so both outputs see two wells, and most
   of the remaining 3 fF is the gate line of M8 on OUTS.

Picture from Magic in batch mode
   ``plot pnm`` with the null display draws only a few contact layers,
   because the display styles that colour the others are not loaded.
   ``doc/layout_plot.tcl`` rasterises the flattened cell itself, and
   ``make layout-png`` converts the result with ImageMagick.

Hold capacitance row without a supply
   signoff refused the row on the hold capacitor because its deck never uses
   the corner's supply. The row now states that the capacitor has no supply
   and that its corners act through the MIM's process corner and the
   temperature.

Finger width on the layout grid
   The 4.875 um fingers of MP4 are drawn 4.88 um wide on the generator's grid,
   so the device is 19.52 um against 19.5 um, well inside LVS's 1 %.

Attenuator pair array
   The 24 capacitor units of the two attenuators sit in the inner 5 by 5 of
   a 7 by 7 array on a 20 um pitch, with the centre unit and the outer ring
   as dummies. The rail units (A) and tester units (B) of each kind share
   one centroid at the centre of the array, so a linear gradient cancels in
   the ratio of the two attenuators:

   .. code-block:: text

      A2 B2 B1 A2 B2
      B2 A1 B2 A1 A2
      B2 A2 D  A2 B2
      A2 B1 A2 B1 A2
      B2 A2 A1 B2 B2

   The dummies are 14.6 um units with both plates on VSSA. Each dummy's top
   plate is shorted on metal4 to its own bottom-plate contact strip, and its
   metal3 bottom plate joins the VSSA mesh of row bridges and side columns,
   so LVS drops all 25. The two C2 units in the middle column are cut off
   from their rows by C1 units and hang on the centre dummy. The two bias
   strings sit below the array as eight snaked res_high_po_0p35 devices in
   one row, mirrored about the centre, with VBIAS between them.

Divider buses side by side
   The first routing ran the DIVA and DIVB buses 0.6 um apart in every
   channel. It passed DRC and LVS, but the extraction coupled the two
   divided nodes by 62.3 fF. Each net now takes alternate channels, and
   every bus runs from its own trunk to 1 um short of the other one, so both
   nets see the same length over the same plates. The coupling is 12.2 fF,
   and the extracted parasitics of DIVA and DIVB are 317.6 fF and 317.9 fF.
   On the way, an off-by-one in the channel position put the DIVB buses on
   the DIVA channels, and LVS reported DIVA and DIVB shorted.

Plate parasitic of the MIM units
   Magic extracts about 23 fF between the plates of each 15.9 um unit beside
   the MIM device itself. Every unit of both attenuators carries it, so the
   pair stays matched, but the ratio of each attenuator alone rises from
   3.542 on the schematic to 3.583 on the extraction (``pair_match`` bench,
   tt). The ratio mismatch of the drawn pair is -0.017 to -0.021 % at tt,
   ss_hot and ff_hot, against the row's 0.1 %.

Snaked resistor length
   A snaked resistor does not extract as the sum of its legs, because Magic
   counts each bend as a fraction of a square, and legs of 177/8 um fell
   short of the schematic. The legs are 22.53 um, found by extraction, and
   each segment extracts at 176.99 um against 177 um.

Variable shadowing a drawing table
   ``layout/draw.tcl`` keeps the finger pitch of the MOS generator in a
   global array named ``pitch``, and the pair script's first scalar of the
   same name stopped it. The array pitch of the pair is called ``step``.

Mirrored mux devices
   The kit's MOS generator has no mirror option, so MN0 is drawn, flipped in
   place with ``sideways`` before anything else is near it, and MN1 is drawn
   beside it. The two guard rings share their middle side, and a metal1 bar
   closes the 0.05 um gap that the generator leaves between their bottom
   straps. The inputs sit on the even stripes and OUT on the odd ones, so
   both paths see the same wiring: 18.54 fF on IN0 and 18.47 fF on IN1.
   MP0 and MP1 are one two-finger pfet whose stripes are IN0, OUT and IN1.
   MN2 takes its gate from an extension of MP2's poly, because a gate
   contact of its own put its diffusion too close to the n-well.

Mux on-resistance below the schematic's
   The extracted mux reads 18.8 ohm at tt against 21.1 ohm on the schematic
   (``mux_ron`` bench). The schematic passes the kit's source and drain
   resistance (nrd and nrs of 0.29/W), which the extracted netlist does not
   carry. The metal and vias of the drawn paths add about 1.4 ohm by hand,
   which the capacitance-only extraction leaves out.

Rail input resistor at the slow corner
   The 5 um square of poly read 48.7, 60.4 and 45.3 ohm at tt, ss_hot and
   ff_hot on the schematic (``rail_input`` bench), above the 60 ohm bound of
   the row at ss_hot. It is now 4.85 um long: 47.3, 58.6 and 44.0 ohm. A
   length of 4.7 um centres it better (45.8 to 56.8 ohm), but the lower
   resistance raised the rail overshoot at ff_hot to 1.0183 (``bandwidth``
   bench, rail = 1, front end from schematics), close to the 1.02 bound.

Front-end placement
   ``js_front_end`` places the pair with the mux centred below it and runs
   DIVA and DIVB down mirrored metal4 routes to the mux inputs. It passes
   DRC and LVS against its subcircuit in the top level. Its extraction puts
   3.5 fF of parent-level wiring on DIVA, 4.0 fF on DIVB and 2.2 fF on the
   rail input node, which ``jelly_strobe_wires`` carries. DIVB's extra
   0.75 fF is the VBIAS route, which leaves on its side, and both figures
   are near 0.01 % of the divided node. The via stack from metal4 to the
   mux's metal2 inputs first left a metal3 island below the 0.24 um2
   minimum area, and the island is now 0.6 um square.

Faults in the front-end layout
   The attenuator pair and the mux are simulated from their extractions, so
   their planted faults patch the layout scripts. One rail C1 unit entered
   as a C2 unit in the placement table puts its bottom plate on VSSA
   (row attenuator_ratio). The mux's tester-side nfet strapped on its two
   middle stripes only is a device of W 5 instead of W 60, which reads
   400 ohm in the model and takes the model's bandwidth to 0.71 GHz at
   ss_hot (row model_bandwidth). One rail C1 unit entered as a tester unit
   moves the pair's ratio mismatch to 65.9 % (row pair_ratio_match).

Offset samples with the extracted front end
   With the front end extracted, the offset rows read 5.32 mV at tt and 5.54
   mV at ss_cold, against 5.15 and 5.23 mV before. The ``offset`` bench holds
   no front-end device, and the same bench with the front end taken from its
   schematics reads 5.16 mV at tt. The two runs differ only in the netlists
   of front-end subcircuits that the bench never instantiates, so the 30
   fixed-seed samples fall on other draws, and the buffer and comparator are
   unchanged. Both rows keep 0.46 mV or more of margin.

Comparator input pair
   With one finger a half, a common-centroid row in one diffusion gives one
   drain both end stripes, about 2 to 3 fF more than the other. The pair is
   now eight fingers of W 4 whose halves share their drains (TAIL, DRAINM,
   TAIL, DRAINP, TAIL, DRAINP, TAIL, DRAINM, TAIL), with a dummy wholly on
   VSSA on its own diffusion at each end, so that LVS drops it. Magic couples
   nets up to 8 um apart, and at tt 0.1 fF more on DRAINM moves the trip
   point by 0.6 mV to ground, 0.44 mV to TAIL and 1.06 mV to CLK. The
   extracted wiring of the mirrored pairs then read 4.818 and 4.730 fF (INP,
   INN), 5.987 and 5.992 fF (DRAINM, DRAINP), 5.188 and 5.138 fF (OUTM, OUTP),
   2.064 and 2.064 fF (STAGEM, STAGEP) and 2.356 and 2.379 fF (LATCHM,
   LATCHP). The remaining offset is partly a cancellation: DRAINM keeps
   0.084 fF more to VSSA, while DRAINP has 0.047 fF more to TAIL and 0.037 fF
   more to the opposite latch output. Giving OUTM rather than OUTP the
   crossing track nearer the pull-downs took the systematic offset from 0.13
   to 0.21 mV down to -0.015, -0.005 and 0.054 mV at tt, ss_hot and ff_hot
   (``comparator_offset`` bench, extracted comparator).

Comparator systematic offset at ff_hot
   At ff_hot, the only 1.98 V corner, inputs held at 0.84 V drive both pair
   drains down to the tail before the latch regenerates, and the trip point
   moved between -2.8 and +2.7 mV with the solver's compatibility setting
   alone. The ``comparator_offset`` bench holds its inputs at 0.63 V there,
   the follower outputs' level at that corner (``comparator`` bench), and at
   0.84 V at the other corners.

Comparator fault
   The planted fault runs DRAINM's metal2 route to its reset device 2.4 um
   past its DRAINP mirror, 0.28 fF more on DRAINM alone. It passes DRC and
   LVS, and the offset row reads 1.19 to 1.45 mV against its 0.3 mV bound.

Via4 under Magic's rules
   ``via`` in ``layout/draw.tcl`` painted a 0.8 um via4 cut, but Magic's via4
   includes its metal4 enclosure and must be 1.18 um wide, so every via4 of
   the top cell failed Magic's DRC. ``via`` now paints it 1.18 um wide.

Top cell against a moved comparator
   The top cell was first drawn against a comparator whose rails later moved,
   and LVS of the macro then found VDDA and VSSA shorted through a via on the
   old VDDA rail. The comparator's box, input, clock, output and rail
   positions are now a few variables at the head of
   ``layout/jelly_strobe.tcl``, read off the drawn comparator, and LVS of the
   macro passes.

Route loads from the hierarchical extraction
   Read from Magic's hierarchical .ext files, the parent-level loads lost
   substrate capacitance against a flat extraction: 5.8 fF on VBIAS, 2.4 fF
   on DIVA, 2.2 fF on DIVB, and the typed 3.5 and 4.0 fF on DIVA and DIVB had
   carried that loss. ``scripts/wires.tcl`` now takes each level's loads as its
   flat extraction less its leaves' (``scripts/wires_extract.tcl``), and the
   leaves with the generated ``js_core_wires`` and ``jelly_strobe_wires``
   match a flat extraction of the macro within 0.014 fF on every pair of
   named nets. A few small negative couplings remain (OUTS to OUTR,
   -0.12 fF), where a level's strap shields a leaf's own coupling.

Estimated route loads against the drawn ones
   The typed estimates had put 8 fF on each of OUTS and OUTR, 6 fF on MUX and
   5 fF on CMP_OUT. The drawn top cell gives 1.8 and 1.1 fF of top-level
   route on OUTS and OUTR, 3.4 fF on MUX and 0.27 fF on CMP_OUT, with the
   couplings between named nets kept. With the loads of js_core and the
   front end alone, before the top cell was drawn, and the schematic
   comparator, the comparator's delay at tt fell from 0.62 to 0.60 ns
   (``comparator`` bench), because the 5 fF CMP_OUT estimate was gone.

Comparator delay on the extraction
   The extracted comparator is slower than its schematic: the decision for
   1 mV reads 0.80 ns at tt and 1.15 ns at ss_hot against 0.62 and 0.86 ns,
   and for 0.1 mV 1.35 ns at ss_cold against 1.00 ns (``comparator`` bench),
   under the 1.5 ns limit with 0.15 ns to spare. The drawn drain and latch
   nodes carry 2 to 6 fF of wiring each (entry "Comparator input pair").
   The counter's flow takes CMP_OUT 2 ns after the CMP_CLK rise, which
   covers the limit.

Test-mode trip point with the extracted comparator
   The ``testmode`` bench's trip_offset_mv is the hold node minus VREF 0.1 ns
   after the CMP_CLK rise, at the decision change, with VREF driven through
   1 kohm (jelly-strobe datasheet, Characteristics). By then the comparator's
   kickback has moved both: it reaches the floating hold node through the
   follower's gate capacitance and VREF through the replica follower. So the
   figure is not the held sample's trip against VREF, and the shift depends on
   VREF's source impedance, which the bench does not vary. The figure grew
   with the drawn comparator, while the comparator alone trips within 0.06 mV
   of zero (``comparator_offset`` bench). Test-mode calibration removes the
   shift, and the offset rows, which judge the spread over mismatch, are met.

Held-sample scatter from the charge tolerance
   With the drawn routes, the ``reconstruct`` deck stopped at ss_cold,
   ff_hot and tt with a 6 ns strobe: the residual slope between its records
   reached 0.11 to 0.20 mV against the 0.1 mV limit. Each held sample of a
   quiet record at ff_hot scattered by 0.07 to 0.1 mV from strobe to strobe,
   against none before, with or without the extracted comparator. ngspice's
   default charge tolerance of 10 fC lets every capacitor's charge error
   pass, so the step on the new sub-femtofarad couplings went unchecked and
   only the 20 ps limit held the step down. With a 10 ps limit, the scatter
   fell to 0.01 mV. With the charge tolerance at 0.1 fC it stayed under
   0.01 mV even with a 100 or 250 ps limit. At ff_hot the ratios read 0.9626
   (0.9679 with a 6 ns strobe) with a 20 ps limit at that tolerance, 0.9626
   (0.9679) with 100 ps and 0.9632 (0.9662) with 250 ps, against 0.9635
   (0.9682) in the last run before the top cell. The ``reconstruct`` and
   ``bandwidth`` decks now set ``chgtol=1e-16`` and a 250 ps limit, which
   takes a fifth to a third off each run. In the ``bandwidth`` deck, the
   tighter tolerance moved the rail path at ff_hot from 2.914 to 2.956 GHz
   with a 20 ps limit, and 250 ps reads every figure at ff_hot and ss_hot
   within 0.2 % of that. It also brought the leaves' overshoot (1.0087 and
   1.0144 at 20 ps) onto the whole macro's extraction (1.0087 and 1.0144).

Offset samples with the extracted comparator
   With the comparator extracted, the offset rows read 5.36 mV at tt and
   5.85 mV at ss_cold, against 5.32 and 5.54 mV before. Each finger of the
   extracted pair draws its own mismatch, so the 30 fixed-seed samples fall
   on other draws, and the sigma of 30 samples is itself uncertain by about
   13 %. The ss_cold row keeps 0.15 mV of margin.

Decision noise with the extracted comparator
   ``scripts/decision_noise.tcl`` found the input pair and the latch pairs by
   their nets on six devices, and stopped on the extraction, where each finger
   is a device of its own with drain and source in either order. With a
   noise source on every finger, the decisions took about 510 s a corner.
   Fingers of one size between the same nets see the same bias, so one of
   them now stands for all, with its noise power times their count, and each
   corner takes about 330 s. At 100 C the comparator's noise at its inputs
   reads 313, 388 and 313 uV (tt, ss_hot, ff_hot) against 401, 438 and 388 uV on the
   schematic, and the decision path 1.93, 2.12 and 1.98 mV against 2.22 to 2.29 mV
   (``decision_noise`` bench). Lower noise is the direction expected from
   the drawn drain and latch nodes, 2 to 6 fF each, which lengthen the
   integration before the latch regenerates. The change was not separated
   from the 13 % uncertainty of the count.
