Crossings of the operating ranges
=================================

jelly-strobe runs from 1.62 to 1.98 V and from 0 to 100 C. The four sign-off
corners (tt, ss_hot, ss_cold and ff_hot) move process, supply, temperature and
passives together, so a slow process always meets low supply and high
resistance and capacitance, and a fast process always meets high supply and
low passives. The ranges also allow crossings that those corners never reach.
Each block's shortest bench is run once at six of them, outside CI, before the
corners count as closed.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDDA
     - Temperature
     - Resistors and capacitors
     - What it pairs
   * - ss_cold_typical
     - ss
     - 1.62 V
     - 0 C
     - typical
     - slow and cold, without the passive shift of ss_cold
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 100 C
     - low
     - fast and hot at low supply
   * - ff_cold_rc_high
     - ff
     - 1.98 V
     - 0 C
     - high
     - fast transistors against high passives
   * - ff_hot_rc_high
     - ff
     - 1.62 V
     - 100 C
     - high
     - fast transistors against high passives, hot at low supply
   * - ss_hot_rc_low
     - ss
     - 1.62 V
     - 100 C
     - low
     - slow transistors against low passives, hot
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - 0 C
     - low
     - slow transistors against low passives, cold

Running the crossings
---------------------

The configuration is ``crossings/crossings.toml``. It has the blocks, benches
and limits of the sign-off configuration, but none of its corners and none of
its layouts. It is not in ``signoff/``, so CI never runs it. Run it with:

.. code-block:: sh

   make crossings

The target builds the netlists and the counter image, then runs
``signoff run crossings/crossings.toml -j 2``, which keeps the run to two
ngspice processes at a time. It is not part of ``all`` or ``test``. The run
recorded below ended in SIGNOFF PASS and took 7 min 13 s on two cores
(about 14 core-minutes, 433 s in the spec check). You find the figures of
every crossing in ``build/signoff/crossings/spec/values.csv``, and each run's
deck and log in the same folder.

The droop bench lists ``droop_mv`` as printed in its own unit. The figure is
30 to 50 times below its limit at these crossings, and without that entry the
run takes it for a value that lacks its unit prefix and fails the row.

A row that misses ends the run in SIGNOFF FAIL, and ``make`` then exits with
an error. A miss is recorded in ``signoff/pending`` under a key that starts
with ``crossing_``, and such rows do not turn the verdict into SIGNOFF OPEN.

Every figure is on the schematic view. The leaf cells are the xschem
schematics as transistors, the top level carries its estimated wiring, and
the core carries only the routes that its drawn layout places between the
leaves (1 fF on HOLD, 0.6 fF on GATE). No leaf is extracted here.

Every figure below comes from the single run described above. That run
covers the 50 ohm rail input resistor, the attenuator's res_high_po bias
resistors, the counter's start and reset synchronisers and the bandwidth
deck's 20 ps step limit. It came before the rail input resistor was
shortened to 4.85 um (47 ohm at tt), before the front end, the comparator
and the top cell were drawn, and before the ``bandwidth`` deck took a 250 ps
step limit with a tighter charge tolerance. It has not been repeated since,
so its rail-path figures are for the 5 um square.

Rows
----

Each block is judged by the rows that its bench carries in the sign-off
configuration, with the same names and limits. Three rows are held at other
crossings than their sign-off corners:

- ``aperture_slice`` is held at every crossing. The sign-off holds it at the
  slow corners alone, where the driver was sized, and none of the crossings is
  one of those corners.
- ``droop`` is held at every crossing. The sign-off holds it at ff_hot, where
  leakage is largest, but the figure also carries the moving rail's
  feedthrough through the open switch, which the passives change.
- ``bandwidth_stretch`` is held at the three ss crossings, because the
  stretch goal is stated at the slow corner. It is printed and gates nothing.

The bandwidth bench runs twice at each crossing. ``bandwidth_rail`` and
``bandwidth_rail_overshoot`` come from the run with ``rail = 1``, a step from a
1 ohm rail through the 50 ohm rail input resistor and the rail attenuator.
The other bandwidth rows come from the tester step through 50 ohm.

Results
-------

Attenuator (attenuator bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_typical
     - ff_hot_low_supply
     - ff_cold_rc_high
     - ff_hot_rc_high
     - ss_hot_rc_low
     - ss_cold_rc_low
     - Result
   * - highpass_corner
     - at most 100 kHz
     - 37.9
     - 44.7
     - 27.9
     - 26.4
     - 47.5
     - 50.2
     - met
   * - hold_level
     - at most 0.5 V
     - 0.402
     - 0.403
     - 0.403
     - 0.402
     - 0.402
     - 0.402
     - met
   * - attenuator_ratio
     - 3.88 to 4.12
     - 4.005
     - 4.012
     - 3.970
     - 3.970
     - 4.032
     - 4.031
     - met
   * - attenuator_sweep
     - at most 10 %
     - 8.47
     - 8.58
     - 8.35
     - 8.35
     - 8.61
     - 8.59
     - met

Test mux (bandwidth bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_typical
     - ff_hot_low_supply
     - ff_cold_rc_high
     - ff_hot_rc_high
     - ss_hot_rc_low
     - ss_cold_rc_low
     - Result
   * - bandwidth
     - at least 1 GHz
     - 2.09
     - 2.44
     - 2.32
     - 1.92
     - 2.24
     - 2.37
     - met
   * - bandwidth_stretch
     - at least 2 GHz (stretch)
     - 2.09
     - not held
     - not held
     - not held
     - 2.24
     - 2.37
     - met
   * - bandwidth_overshoot
     - at most 1.02
     - 0.9930
     - 1.0017
     - 0.9872
     - 0.9910
     - 0.9987
     - 0.9928
     - met
   * - bandwidth_rail
     - at least 1 GHz
     - 2.32
     - 2.75
     - 2.18
     - 1.78
     - 2.53
     - 2.84
     - met
   * - bandwidth_rail_overshoot
     - at most 1.02
     - 0.9960
     - 1.0072
     - 0.9870
     - 0.9820
     - 1.0043
     - 1.0002
     - met
   * - delay_ps, tester step
     - not judged
     - 202
     - 150
     - 116
     - 132
     - 199
     - 210
     - printed
   * - delay_ps, rail step
     - not judged
     - 207
     - 157
     - 113
     - 127
     - 207
     - 221
     - printed

The post script also prints ``delay_ps``, the time from the STROBE fall to
the midpoint of the equivalent-time step, in ps. No row judges it.

Sampling switch and edge driver (aperture bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_typical
     - ff_hot_low_supply
     - ff_cold_rc_high
     - ff_hot_rc_high
     - ss_hot_rc_low
     - ss_cold_rc_low
     - Result
   * - aperture_slice
     - at most 25 ps
     - 10.8
     - 11.4
     - 9.4
     - 11.4
     - 13.5
     - 10.8
     - met

Hold capacitor (droop bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_typical
     - ff_hot_low_supply
     - ff_cold_rc_high
     - ff_hot_rc_high
     - ss_hot_rc_low
     - ss_cold_rc_low
     - Result
   * - droop
     - at most 2 mV
     - 0.040
     - 0.062
     - 0.047
     - 0.042
     - 0.052
     - 0.049
     - met

Buffer (buffer bench)
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_typical
     - ff_hot_low_supply
     - ff_cold_rc_high
     - ff_hot_rc_high
     - ss_hot_rc_low
     - ss_cold_rc_low
     - Result
   * - buffer_gain
     - at least 0.9
     - 0.932
     - 0.908
     - 0.921
     - 0.909
     - 0.924
     - 0.931
     - met
   * - buffer_headroom
     - at least 0.15 V
     - 0.297
     - 0.596
     - 0.846
     - 0.596
     - 0.405
     - 0.297
     - met

Comparator (comparator bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_typical
     - ff_hot_low_supply
     - ff_cold_rc_high
     - ff_hot_rc_high
     - ss_hot_rc_low
     - ss_cold_rc_low
     - Result
   * - comparator_delay
     - at most 1.5 ns
     - 0.804
     - 0.830
     - 0.522
     - 0.797
     - 0.876
     - 0.806
     - met
   * - comparator_delay_small
     - at most 1.5 ns
     - 0.975
     - 0.902
     - 0.560
     - 0.830
     - 0.971
     - 0.960
     - met

These figures come from the comparator with its lvt input pair and W 2 tail.
A standard-threshold pair with a W 1 tail decided late at both ff crossings
at 100 C. There the follower pair sits only a little above the held level,
so the StrongARM input pair had little overdrive.

Counter (cosim bench)
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_typical
     - ff_hot_low_supply
     - ff_cold_rc_high
     - ff_hot_rc_high
     - ss_hot_rc_low
     - ss_cold_rc_low
     - Result
   * - cosim_count
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - cosim_reset
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - met

Misses
------

No row missed. Every row is met at every crossing where it is held.

The rail-step overshoot row had missed at ff_hot_low_supply and
ff_cold_rc_high while the rail drove its attenuator directly. From the 1 ohm
rail the hold node settled well ahead of OUTS, and after the switch opened
the follower pushed charge through its gate capacitance onto the hold node.
The rail now enters through a 50 ohm res_generic_po resistor (js_rail_input),
which gives the rail path the same source pole as the tester path. The rail
step's peak over its value 1 ns later now reads 1.0072 at ff_hot_low_supply
and 0.9870 at ff_cold_rc_high. The resistor also brings the rail path's
bandwidth down to that of the tester path, and its lowest figure is 1.78 GHz
at ff_hot_rc_high.

The closest margins are the buffer gain at ff_hot_low_supply (0.908 against
0.9), the rail-step overshoot at the same crossing (1.0072 against 1.02) and
the slow-crossing bandwidth stretch at ss_cold_typical (2.09 GHz against
2 GHz).

What was not run
----------------

- The extracted core. An earlier attempt put the drawn switch, driver, hold
  capacitor and buffer in place of their schematics. The buffer bench found
  no device at the paths that it probes (``xdut.xm2``), because extraction
  renumbers the devices, and the bandwidth measurement stopped on its
  residual-slope check at most of its runs, so no extracted figure is recorded
  here.
- Mismatch. No row here has samples.
- The longer benches (reconstruct, noise, offset, power, power-up, test mode)
  and the sf and fs process corners.
