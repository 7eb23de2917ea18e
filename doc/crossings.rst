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
below took 7 min 28 s on two cores (about 15 core-minutes, 448 s in the spec
check). You find the figures of every crossing in
``build/signoff/crossings/spec/values.csv``, and each run's deck and log in the
same folder.

The droop bench lists ``droop_mv`` as printed in its own unit. The figure is
30 to 50 times below its limit at these crossings, and without that entry the
run takes it for a value that lacks its unit prefix and fails the row.

The run ends in SIGNOFF FAIL while a row misses, and ``make`` then exits with
an error. The misses stand in ``signoff/pending`` under keys that start with
``crossing_``, and those rows do not turn the verdict into SIGNOFF OPEN.

Every figure is on the schematic view. The leaf cells are the xschem
schematics as transistors, the top level carries its estimated wiring, and
the core carries only the routes that its drawn layout places between the
leaves (1 fF on HOLD, 0.6 fF on GATE). No leaf is extracted here.

The bandwidth figures come from the bandwidth deck as it stood then, with a
50 ps step limit. The deck now keeps a 20 ps limit, which read 0.6 % lower at
tt on the extracted core, and was not rerun at the crossings. The
comparator figures come from a later run of that bench alone, after the
comparator's input pair changed.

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
1 ohm rail through the rail attenuator. The other bandwidth rows come from
the tester step through 50 ohm.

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
     - 36.3
     - 48.5
     - 28.3
     - 28.3
     - 48.2
     - 48.3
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
     - 3.999
     - 4.009
     - 3.965
     - 3.965
     - 4.028
     - 4.026
     - met
   * - attenuator_sweep
     - at most 10 %
     - 8.48
     - 8.59
     - 8.36
     - 8.36
     - 8.62
     - 8.61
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
     - 2.33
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
     - 0.9928
     - 1.0001
     - 0.9859
     - 0.9904
     - 0.9987
     - 0.9924
     - met
   * - bandwidth_rail
     - at least 1 GHz
     - 4.64
     - 5.08
     - 7.60
     - 4.17
     - 4.27
     - 5.10
     - met
   * - bandwidth_rail_overshoot
     - at most 1.02
     - 1.0122
     - 1.0242 (missed)
     - 1.0225 (missed)
     - 1.0147
     - 1.0193
     - 1.0148
     - missed at ff_hot_low_supply and ff_cold_rc_high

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
     - 0.043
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
     - 0.803
     - 0.830
     - 0.522
     - 0.798
     - 0.877
     - 0.809
     - met
   * - comparator_delay_small
     - at most 1.5 ns
     - 0.961
     - 0.892
     - 0.551
     - 0.836
     - 0.972
     - 0.961
     - met

These figures come from the comparator with its lvt input pair and W 2 tail,
each from ``signoff sim crossings/crossings.toml comparator --corner NAME``.
The first run, with a standard-threshold pair and a W 1 tail, missed at both
ff crossings at 100 C, as described below.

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

Comparator delay at fast and hot (mended)
   In the first run, at both ff crossings at 100 C, the comparator decided
   correctly but late (1.78 and 1.66 ns for 1 mV, 1.91 and 1.78 ns for
   0.1 mV). The cause was the input common mode that the follower pair sets.
   At ff and 100 C the lvt followers sit only about 0.32 V above the 0.33 V
   held level, so OUTS and OUTR were at 0.645 V (0.83 V at ss_hot_rc_low and
   0.98 V at ss_cold_typical), and the StrongARM input pair had little
   overdrive. The supply did not matter: at ff_hot_low_supply the 1 mV delay
   was 1.78, 1.77 and 1.80 ns at 1.62, 1.80 and 1.98 V. The 1.98 V case is
   the ff_hot sign-off corner, which missed in the same way (1.79 ns). The
   input pair is now nfet_01v8_lvt and the tail W 2, and the slowest crossing
   decides 0.1 mV in 0.97 ns.

Rail-step overshoot at the fast crossings
   The rail step's peak over its value 1 ns later reads 1.0242 at
   ff_hot_low_supply and 1.0225 at ff_cold_rc_high. This is the shelf that the
   sign-off shows at tt and ff_hot. From the 1 ohm rail the hold node settles
   in tens of picoseconds while OUTS still lags, and after the switch opens
   the follower pushes charge through its gate capacitance onto the hold
   node. The test path is slowed by the tester's 50 ohm and meets its row at
   every crossing.

Every other row is met at every crossing where it is held. The closest
margins are the buffer gain at ff_hot_low_supply (0.908 against 0.9) and the
slow-crossing bandwidth stretch at ss_cold_typical (2.09 GHz against 2 GHz).

What was not run
----------------

- The extracted core. One run was tried with the drawn switch, driver, hold
  capacitor and buffer in place of their schematics. The buffer bench found
  no device at the paths that it probes (``xdut.xm2``), because extraction
  renumbers the devices, and the bandwidth measurement stopped on its
  residual-slope check at 7 of its 12 runs, so its figures are not recorded
  here.
- Mismatch. No row here has samples.
- The longer benches (reconstruct, noise, offset, power, power-up, test mode)
  and the sf and fs process corners.
