Design review
=============

The plan was reviewed twice, each time by reading the specification and the
plan alone and working concrete cases through them. The first review came
before design work. The cases of the second were then checked against the
first-cut circuit, by the run named in the last column. A third review read
the drawn core and the plan of the work after it, and a fourth the buffer's
lag, the decision noise and the plan of drawing the rest of the macro. The
table keeps every fault that was shown, its severity, the fix taken, and the
bench or test in this repository that covers it. Benches are those of
``signoff/jelly_strobe.toml``. Where a bench is listed as open, its row stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 follower at ss_cold, 1.62 V, with a 0.4 to 0.5 V input needs an
       output above VDDA (threshold near 1.06 V cold), so the current source has
       no headroom and the gain collapses.
     - high
     - pfet_01v8_lvt followers, W 40 L 1, each with its body on its source.
     - ``buffer`` bench (rows buffer_gain and buffer_headroom at every corner)
   * - R2
     - The divided, mux and hold nodes form one floating island, so each sample
       is a flat gain C1 over the whole island with no memory of the last sample.
       With the plan's first C1 the ratio was 5.2, and a model with a recursion
       read the bandwidth 17 % low.
     - high
     - C1 sized for a ratio of 4 with the switch closed. The island is modelled
       as a flat gain times the aperture transfer.
     - ``attenuator`` bench (row attenuator_ratio), and the real-number model,
       whose island is a flat gain (``model`` bench, rows model_agreement and
       model_bandwidth)
   * - R3
     - Records of 1.2 us run inside the 2.5 to 5.5 us settling of the bias
       network, whose baseline ramp is as large as the held signal, and a sine
       fit then reads ratios from 0.34 to 1.14 on a sound circuit.
     - high
     - Every transient starts with STROBE high. Each record is subtracted sample
       by sample from a quiet record with identical strobes and fitted with an
       offset and a slope, and a residual slope over 0.1 mV fails the record.
     - ``reconstruct`` and ``bandwidth`` benches, and the planted-ramp cases of
       ``tests/run.tcl``
   * - R4
     - A count window right after a TEST_SEL change lands on the island's
       settling and reads the offset 9 mV low.
     - medium
     - Strobes and CMP_CLK run all the time and start gates only the count. The
       datasheet asks for 5 tau_b after power-up, a TEST_SEL change or a strobe
       restart.
     - ``testmode_switch`` bench (held level across a TEST_SEL change) and
       ``testmode`` bench (256-strobe window with the counter in the loop)
   * - R5
     - The offset budget left out the followers' current sources, which add
       their threshold mismatch times gm_cs/gm_f.
     - medium
     - Current sources W 40 L 1, common-centroid with the followers, and the term
       in the budget.
     - ``offset`` bench (locked row offset, 30 samples)
   * - R6
     - The noise budget used a path gain of 0.17 and left out the mirror, whose
       reference noise the 1:5 ratio multiplies.
     - medium
     - The mirror gate is filtered by res_xhigh_po and a MIM capacitor, and noise
       is referred through the measured path gain.
     - ``noise`` bench (rows noise and noise_resistors)
   * - R7
     - A W 10 um mux nfet doubles tau1, and ss_hot is the worse slow corner.
     - medium
     - Mux nfet W 20 um, and the driver is sized at the worse slow corner.
     - ``aperture`` bench (row aperture_slice) and ``bandwidth`` at both slow corners
   * - R8
     - A 256-strobe tally per VREF point over 30 samples would take about 25
       core-hours.
     - medium
     - The offset bench bisects VREF with short transients, and the 256-strobe
       count runs once, in the test-mode bench.
     - ``offset`` bench run time

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A single W 40 L 1 follower driving the 1 pF HOLD_OUT load lags the hold
       node by about 1.5 ns, so its 220 fF gate-source capacitance is not
       bootstrapped. With the strobe high for half its period the held gain of a
       250 MHz sine reads about 1.5 times the 1 MHz gain. The single follower was
       not simulated. A two-stage buffer with a W 80 L 1 follower, whose output
       also carried 200 fF on each comparator input, showed the same fault:
       1.15 at a 1 ns strobe and 1.42 at a 6 ns strobe.
     - high
     - The buffer has two stages. The matched PMOS followers drive only the
       comparator and the second stage, and an nfet follower drives HOLD_OUT.
       The follower is W 40 L 0.5, whose gate capacitance is about half the hold
       capacitor, and the comparator inputs carry no added capacitance. The
       ratio is 1.014 and 1.010 at tt.
     - ``reconstruct`` at a 1 ns strobe (locked rows) and at a half-period
       strobe (row reconstruct_wide_strobe)
   * - S2
     - With the strobe phase held still for tens of microseconds, the bias
       resistor restores the divided node's mean, the hold node no longer loads
       the divider, and the gain rises from C1/(C1+C2+C_hold) to C1/(C1+C2).
     - medium
     - C1 and C2 are scaled up (1.06 pF and 2.80 pF) so that the hold node is
       about 6 % of the island, with the bias resistor reduced to about 1 Mohm
       to keep the high-pass corner. The plan's sizes would give about 21 %,
       from the capacitor ratios alone. The gain with the phase held still is
       the divider's gain with the switch open, so the bench compares it with
       the closed-switch gain instead of settling at each phase, which would
       take 30 us a phase: 6.4 % at tt.
     - ``attenuator`` bench (row attenuator_sweep)
   * - S3
     - The timing of CMP_CLK against STROBE was not defined, and a comparator
       clocked at the STROBE fall judges the follower's lagging track level.
     - medium
     - The datasheet asks for CMP_CLK to rise at least 1 ns after the STROBE
       fall and to fall at least 0.5 ns before the next STROBE rise, which
       allows a STROBE high time of 4.5 ns at 100 MHz. The test-mode bench
       judges every decision against its held sample on a 250 MHz tester sine
       that steps 2.59 periods a strobe, so a decision on the previous sample
       would disagree.
     - ``testmode`` bench (row testmode_decisions)
   * - S4
     - A 0 to 1.8 V tester step, as the port table allowed, swings the divided
       node to 0.625 V, where the switch resistance rises severalfold.
     - medium
     - The datasheet limits the VTEST step to 0.4 V, which keeps the hold node at
       or below 0.5 V, and the bandwidth bench uses that step. The 1.8 V step
       was not simulated.
     - ``bandwidth`` bench (0.4 V step)

Review of the first cut
-----------------------

The first cut was read as netlists, benches and waveforms from a clean-clone
sign-off run at the four corners, and each case below came with a failing case
from those runs or worked by hand from them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The equivalent-time step at tt peaked 7.1 % above its settled value and
       fell back over 500 ps, so the held sample remembered the input over the
       last 500 ps, and the bandwidth read from the step was inflated.
     - high
     - Single-strobe runs showed OUTS still settling when the switch opens, so
       it pushes charge through the follower's gate capacitance onto the hold
       node. The hold capacitor doubled to 400 fF with the switch (W 40) and
       mux (W 60) widened, the followers went to L 0.35, and their current to
       150 uA from W 60 L 0.5 sources. With the core extracted the step now
       peaks at most 1.6 % above its value 1 ns later, at ff_hot.
     - ``bandwidth`` bench (row bandwidth_overshoot, and
       bandwidth_rail_overshoot for the rail path, which is unmet and listed in
       ``signoff/pending``)
   * - C2
     - The tester's 50 ohm with C1 in series with C2 makes a pole of about
       40 ps, which sets much of the test-mode bandwidth, so a model from tau1
       and tau2 alone would miss it by 25 to 50 %.
     - high
     - The test-mode row stays as it is. The rail path's own bandwidth, from a
       1 ohm rail, is a figure of its own (3.5 to 6.4 GHz over the corners).
       The model is to count the source pole in tau1.
     - ``bandwidth`` bench with rail=1 (row bandwidth_rail). The model is not
       built yet.
   * - C3
     - The driver's pull-down was sized down to 42 ps through the slice at
       ss_hot against a 50 ps target, leaving no room for extraction, and ss_hot
       read 1.95 GHz against the 2 GHz stretch.
     - medium
     - The slice target follows from the stretch: at most 25 ps at ss_hot,
       where sinc costs under 2 % at 2 GHz. A W 4 pull-down gives 15 ps. The
       stretch is still missed at the slow corners (1.76 and 1.86 GHz on the
       schematic), because the larger C1 that the hold capacitor needs deepens
       the source pole.
     - ``aperture`` bench (row aperture_slice, now at most 25 ps), stretch row
   * - C4
     - The 20 um switch was one finger of about 130 squares of poly, and long
       current-source fingers likewise, so a gate resistance that
       capacitance-only extraction does not show.
     - medium
     - The switch, followers, current sources and driver's last stage are
       fingered, each with its estimated gate RC beside it (1 to 4 ps against a
       12 ps slice). The layout keeps the same nf.
     - size notes in the schematics, and LVS of the drawn core
   * - C5
     - The mirror gate filter settles with about 8.4 us at ss_cold, longer than
       tau_b, so 27 us after power-up the followers would run well below their
       current.
     - medium
     - The power-up bench ramps the supply and bias inputs. The supply
       current settles within 1 % in 38 us at ss_cold and the held level within
       0.5 mV in 35 us, and the datasheet states a 50 us wait.
     - ``powerup`` bench (rows powerup_current and powerup_level)
   * - C6
     - The buffer, offset and comparator benches ran away from the held level
       (0.42 V hold, 1.3 V comparator common mode), while test mode decided near
       the trip point in up to 1.22 ns at ss_hot.
     - medium
     - The benches find each corner's held level themselves and run there, and
       the comparator bench has a 0.1 mV case.
     - ``buffer``, ``offset`` and ``comparator`` benches (row
       comparator_delay_small)
   * - C7
     - The noise row covered only HOLD_OUT, while the comparator sees OUTS and
       OUTR directly with a pole near 2 GHz, which reaches 1.4 to 1.6 mV at the
       rail by hand.
     - medium
     - A noise estimate of the compare readout, .noise on OUTS minus OUTR over
       the comparator's integration window, plus kT/C. It read 1.51 mV at tt on
       the first cut and 1.12 to 1.22 mV after the changes of C1.
     - ``noise_compare`` bench (row noise_compare)
   * - C8
     - The counter takes start and the release of rst_n unsynchronised, so a
       start inside the setup window can leave the window closed.
     - medium
     - Two falling-edge flops on start with the edge detected on the
       synchronised copy, and a reset synchroniser with asynchronous
       assertion. The window opens on the third falling edge that sees start
       high. The flow's constraints make both inputs false paths into their
       first flops. The bench drives start and the release of rst_n at random
       phases against the clock.
     - ``counter_bench`` (rows counter_bench and counter_reset) and
       ``counter_flow`` (rows counter_setup, counter_hold and
       counter_routing), and the logic fault
       ``counter_start_unsynchronised.patch``
   * - C9
     - The clean-clone CI run took 19 minutes, 17 of them in the sign-off
       check, before the extracted core and mismatch at every corner.
     - medium
     - The bandwidth bench sweeps at 20 ps spacing, half the strobes of the
       old deck, within 0.5 % of it at tt. The aperture ramp bench takes a
       5 ps step limit. The reconstruction and bandwidth decks keep their
       20 ps step limits, because coarser steps left a numerical drift
       between their records. The offset row at three more corners adds
       about a quarter of the sign-off time.
     - CI run time, recorded in the design notes

Review of the drawn core
------------------------

The third review took the signed-off design as netlists, benches and
waveforms from a clean-clone sign-off run, with cases kept outside this
repository, and the plan of the work that followed. D7 and D8 belong to the
drawing of the front end, the comparator and the top cell, which are now
drawn, so both are closed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The slow corners read 1.77 GHz (ss_hot) and 1.88 GHz (ss_cold) on the
       extracted core against the 2 GHz stretch. The follower lag forced the
       400 fF hold capacitor, which forced the 1.5 pF C1, whose pole with the
       tester's 50 ohm is 64.5 ps at the slow corners.
     - high
     - A budget of bandwidth, noise, offset and held level against the hold
       capacitance and the OUTS load, then three attempts by different
       mechanisms: a super source follower, a lighter and faster plain
       follower, and neutralisation of the gate charge with a switched
       current boost as its fallback. None removed the memory within the
       overshoot, noise, offset and power rows, so the design is unchanged
       and the stretch stands in ``signoff/pending`` with its best figure.
     - design notes (budget, and "Follower lag against the 2 GHz
       stretch"), ``bandwidth`` bench (row bandwidth_stretch), pending row
       bandwidth_stretch_figure
   * - D2
     - The rail input resistor met the rail overshoot row by slowing the
       rail path, from 3.48 to 1.68 GHz at ss_hot from a 1 ohm rail, and with
       the specification's 50 ohm source the rail sees 100 ohm.
     - medium
     - Kept, because the lag remains after the three attempts and without
       the resistor the rail overshoot read 1.035 at tt and 1.048 at ff_hot.
       Its cost with a 50 ohm rail source is in the datasheet.
     - ``bandwidth`` bench with rail = 1 (rows bandwidth_rail and
       bandwidth_rail_overshoot), ``reconstruct`` bench
   * - D3
     - The comparator's own noise during the decision is counted nowhere. By
       hand it is about 350 uV at OUTS at 100 C, so the decision path totals
       about 2 mV at the rail.
     - high
     - noise_compare is kept as defined. The ``decision_noise`` bench
       measures the comparator's input-referred noise from an S-curve of
       decisions with seeded noise sources sized from the devices' .noise,
       and the decision path's total. Both are in the datasheet, and the
       model draws the total at the hold node as DECISION_NOISE. The total
       exceeds 1.5 mV, which the specification does not bound, and the
       comparator is not redesigned here.
     - ``decision_noise`` bench (stretch row decision_noise, pending row
       decision_noise_figure), ``make model-calibration``
   * - D4
     - The offset budget is the followers', with 5.13 to 5.23 mV against
       6 mV, and every lever on it loads the hold node or OUTS.
     - medium
     - The offset by device pair is in the budget, 5.41 mV by hand against
       5.15 mV from 30 samples at tt, and the contributors are in the
       datasheet. No attempt was taken that traded bandwidth for offset.
     - ``offset`` bench (rows offset and offset_corners)
   * - D5
     - The buffer's gate filter is res_xhigh_po, which ngspice leaves silent
       in .noise.
     - low
     - The ``noise`` bench adds the filter's kT/C on HOLD_OUT at its measured
       gain, 27 to 33 uV on HOLD_OUT at 100 C, which the noise row's 1.02 to
       1.11 mV at the rail includes, and the ``noise_compare`` deck states that the filter drives
       both current sources alike and cancels in OUTS minus OUTR.
     - ``noise`` bench (row noise), ``noise_compare`` bench
   * - D6
     - buffer_gain (0.909 against 0.9 at ff_hot) and attenuator_sweep (9.0 %
       against 10 %) have the thinnest margins.
     - low
     - No change was taken that narrows them, and the README's results give
       each row's margin.
     - ``buffer`` and ``attenuator`` benches
   * - D7
     - The attenuators, mux, rail resistor and comparator are schematics with
       estimated wire loads, with no top cell, pins or LEF, so the match of
       the two attenuators has never been drawn.
     - high
     - Closed. The two attenuators are drawn as one common-centroid array
       with a ring of dummies, with the mux and rail input resistor beside
       it, and the comparator with a common-centroid input pair. The top
       cell places the front end, the core and the comparator with their
       routes, supply straps, guard rings and pins, and ``make`` writes its
       LEF. Sign-off simulates every leaf's extraction with route loads from
       the top cell's own extraction, and the whole macro's extraction in its
       own configuration.
     - ``signoff/js_core.toml`` (rows pair_ratio_match, mux_on_resistance,
       rail_input_resistance, comparator_offset),
       ``signoff/jelly_strobe_macro.toml`` (drc, lvs, pex, lef and the macro
       rows)
   * - D8
     - Once the attenuator and mux carry layout keys, the two circuit faults
       patch schematics that no row simulates.
     - high
     - Covered. Both faults patch the layout scripts and are built with
       ``make layout``. A third layout fault moves one rail C1 unit into
       the tester attenuator.
     - faults attenuator_unit_on_vssa (row attenuator_ratio),
       test_mux_device_narrow (row model_bandwidth), rail_unit_in_tester
       (row pair_ratio_match)
   * - D9
     - The specification biases the attenuator through res_xhigh_po, while
       the attenuator uses res_high_po, and only the design notes said so.
     - medium
     - The README and the datasheet state the departure, its reason (ngspice
       gives res_xhigh_po no noise and no temperature coefficient) and its
       cost in poly length.
     - README, datasheet
   * - D10
     - A smaller hold capacitor deepens the pedestal, and halving it would
       put the held level near 0.21 V at ff_hot, below what the buffer and
       comparator benches covered.
     - medium
     - Every attempt reported its held level at each corner. The hold
       capacitor is unchanged, so the held level stays at 0.31 to 0.35 V,
       and the buffer and comparator benches run at each corner's own held
       level.
     - ``buffer`` and ``comparator`` benches

Review of the buffer's lag and the decision noise
-------------------------------------------------

The fourth review read the design after the three attempts on the 2 GHz
stretch and the decision-noise bench, with a clean-clone CI run, and then
the plan of drawing the comparator and the top cell. E1 to E5 came from the
first reading, and E6 to E10 from working cases through that plan by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The stretch reads 1.77 GHz at ss_hot and 1.88 GHz at ss_cold, and
       each of three attempts on the follower lag broke another row.
     - high
     - Closed as out of reach. The three records stand on the locked row,
       which stays printed as unmet with its best figure in
       ``signoff/pending``.
     - row bandwidth_stretch, ``bandwidth`` bench
   * - E2
     - The rail overshoot read 1.0167 at ff_hot against 1.02, and drawing
       the routes changes the follower's load.
     - high
     - The two overshoot rows were run first after each drawing step. With
       the whole macro drawn they read 1.0089 and 1.0143 at ff_hot on the
       leaves with the generated route loads, and 1.0087 and 1.0143 on the
       macro's own extraction.
     - rows bandwidth_overshoot, bandwidth_rail_overshoot, macro_overshoot,
       macro_rail_overshoot
   * - E3
     - The comparator sets the compare path's resolution and a third of its
       offset, and a drawn comparator adds a systematic offset from its
       routes.
     - medium
     - Drawn with a common-centroid input pair and mirrored latch, with no
       change of size. Its extraction has its own systematic-offset row, at
       most 0.3 mV at its inputs, a twentieth of the offset limit; it reads
       -0.015 to 0.054 mV.
     - row comparator_offset (``signoff/js_core.toml``)
   * - E4
     - CI spent 121 of its 150 core-minutes before the front end, comparator
       and top cell were extracted.
     - medium
     - The design notes give each configuration's core-minutes before and
       after the drawing. Time came back from the offset samples (no probe
       at a range end that the bisection leaves) and from the
       ``reconstruct`` and ``bandwidth`` decks (a tighter charge tolerance
       with a coarser step limit, each figure checked at ff_hot within
       0.21 % of a 20 ps run at that tolerance), with the offset figures
       unchanged.
     - design notes, "Sign-off time with the whole macro drawn"
   * - E5
     - A newcomer cannot see which views each block has.
     - low
     - The README has a table of the blocks with their schematic, layout,
       bench, own row and model parameters.
     - README
   * - E6
     - With one-finger halves, one drain of the input pair gets both end
       stripes, and a dummy sharing the pair's diffusion is not dropped by
       LVS.
     - high
     - Halves of four fingers that share their drains, dummies on their own
       diffusion wholly on VSSA, and the extracted capacitances of the
       mirrored nets compared before the offset row was read (design notes,
       "Comparator input pair").
     - ``signoff/js_core.toml`` (lvs, row comparator_offset), fault
       comparator_drain_route_long
   * - E7
     - The whole macro's LVS would read the estimated wire capacitors.
     - high
     - ``make`` writes the macro's LVS schematic without the wire instances
       (``build/netlist/jelly_strobe.spice``), and the benches keep their
       loads.
     - ``signoff/jelly_strobe_macro.toml`` (lvs), fault macro_pins_exchanged
   * - E8
     - Hand-typed wire loads to VSSA leave every coupling between CMP_CLK,
       STROBE or GATE and OUTS, OUTR, MUX or HOLD unjudged.
     - high
     - ``make`` writes ``js_core_wires`` and ``jelly_strobe_wires`` from the
       drawn top cell's extraction, with the couplings between named nets
       kept, so every row of ``signoff/jelly_strobe.toml`` sees the drawn
       routes. The macro's configuration judges both overshoot rows and both
       paths' bandwidth on its whole extraction.
     - every row of ``signoff/jelly_strobe.toml``, rows macro_bandwidth,
       macro_overshoot, macro_bandwidth_rail, macro_rail_overshoot
   * - E9
     - A met row moved to ``signoff/pending`` would let a regression land.
     - high
     - No met row moved. ``signoff/pending`` holds only the two stretch
       rows, and every new row of the drawing is met.
     - ``signoff/pending``
   * - E10
     - A whole run of the whole-circuit configuration took 145 core-minutes
       in the record, before another configuration.
     - medium
     - Measured from a clean clone once the front end had landed, and again
       at the end. The pin fault fails on LVS alone.
     - design notes, "Sign-off time with the whole macro drawn"

