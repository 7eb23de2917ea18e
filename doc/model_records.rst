Model long records
==================

The real-number model of the sampling path (js_sampler_model) and the counter (js_counter) run records here that are too long for CI. Each record takes the model's parameters from a model bench run at the same corner. You run a record with its make target, which rewrites its own section below. The figures are the model's, not the transistors'.

Offset calibration
------------------

The calibration is run as in test mode. TEST_SEL is high, VTEST is quiet at 0.9 V, and STROBE and CMP_CLK run at 100 MHz in compare mode (STROBE high for 1 ns, CMP_CLK high from 2 ns to 6 ns of each period). js_counter counts 256 decisions at each VREF point. VREF is stepped up from 280 mV by 10 mV until the count falls below 128, and the last step is halved down to 0.05 mV. The 50 % point is interpolated in the last bracket. The count is then traced 3.0 mV either side of that point in 0.25 mV steps, and the curve width is half the span from 84 % to 16 % of the count, which is sigma for Gaussian noise.

The model draws a Gaussian decision noise of DECISION_NOISE rms at the hold node, seeded, at each CMP_CLK rise. DECISION_NOISE is the decision path's total noise at the hold node from the ``decision_noise`` bench at the same corner (the compare readout estimate and the held sample, with the comparator's own noise from its S-curve), in build/model_records/CORNER-decision. The curve width should come out near it, within the binomial scatter of 256 strobes a point.

The model decides on hold > VREF + OFFSET, so its parameters predict the 50 % point at ISLAND_LEVEL + PEDESTAL - OFFSET. The held level keeps moving at DROOP_RATE from the end of the aperture to the CMP_CLK rise, and that change is listed beside the difference. A corner agrees when the 50 % point lies within two final brackets of the prediction.

.. list-table::
   :header-rows: 1

   * - Corner
     - Counted strobes
     - 50 % point (mV)
     - Predicted (mV)
     - Difference (mV)
     - Droop before the decision (mV)
     - Held level at the decision (mV)
     - Status
     - DECISION_NOISE (mV)
     - Curve width (mV)
   * - tt
     - 10240
     - 337.471
     - 337.471
     - -0.000
     - 0.000
     - 337.471
     - agrees
     - 0.508
     - 0.551
   * - ss_hot
     - 10496
     - 349.184
     - 349.145
     - 0.039
     - 0.000
     - 349.145
     - agrees
     - 0.573
     - 0.581
   * - ss_cold
     - 10752
     - 350.411
     - 350.427
     - -0.016
     - 0.000
     - 350.427
     - agrees
     - 0.497
     - 0.481
   * - ff_hot
     - 9984
     - 322.988
     - 322.968
     - 0.020
     - 0.001
     - 322.968
     - agrees
     - 0.552
     - 0.551

The record was made with

.. code-block:: sh

   make model-calibration

which runs ``tclsh scripts/model_records.tcl calibration`` and took 28.5 minutes on two cores.

The model's parameters come from the model bench's runs in build/model_records/CORNER (extracted core), made with

.. code-block:: sh

   signoff sim signoff/jelly_strobe.toml model --corner CORNER --out build/model_records/CORNER -j 1

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - GAIN
     - 0.249107
     - 0.249917
     - 0.250034
     - 0.248019
   * - ISLAND_LEVEL
     - 0.4
     - 0.4
     - 0.4
     - 0.4
   * - TAU_BIAS
     - 4.21177e-06
     - 5.46121e-06
     - 5.16279e-06
     - 3.41423e-06
   * - TAU_SOURCE
     - 5.71942e-11
     - 6.45322e-11
     - 6.45121e-11
     - 5.03275e-11
   * - TAU_SOURCE_RAIL
     - 5.57598e-11
     - 7.79696e-11
     - 7.11648e-11
     - 4.56349e-11
   * - TAU1
     - 2.52456e-11
     - 4.77671e-11
     - 3.82726e-11
     - 2.2828e-11
   * - TAU1_RAIL
     - 2.52456e-11
     - 4.77671e-11
     - 3.82726e-11
     - 2.2828e-11
   * - TAU2
     - 1.28156e-11
     - 1.54997e-11
     - 1.23702e-11
     - 1.32599e-11
   * - APERTURE_DELAY
     - 2.33437e-10
     - 2.84879e-10
     - 3.02848e-10
     - 1.95591e-10
   * - PEDESTAL
     - -0.0625289
     - -0.0508551
     - -0.0495733
     - -0.0770322
   * - DROOP_RATE
     - 457.5
     - 425
     - 255
     - 792.5
   * - BUFFER_GAIN
     - 0.786747
     - 0.767362
     - 0.801709
     - 0.739358
   * - BUFFER_SHIFT
     - 0.0119801
     - -0.0186287
     - 0.0379814
     - 0.00755359
   * - OFFSET
     - 0 (default)
     - 0 (default)
     - 0 (default)
     - 0 (default)
   * - DECISION_NOISE
     - 0.0005076
     - 0.0005729
     - 0.0004975
     - 0.0005523

Droop
-----

The rail path (TEST_SEL low, VRAIL quiet at 1.8 V) is strobed five times at 100 MHz, and STROBE then stays low for 10 us with CMP_CLK low. The changes are read from 1 ns after the last STROBE fall, as in the droop bench, on the hold node and on HOLD_OUT. The droop row of the specification allows 2 mV on the hold node over 40 ns at ff_hot, and the last column compares every corner with that limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - HOLD_OUT at the start (mV)
     - Hold node over 40 ns (mV)
     - HOLD_OUT over 40 ns (mV)
     - HOLD_OUT over 1 us (mV)
     - HOLD_OUT over 10 us (mV)
     - Against the limit
   * - tt
     - 277.485
     - 0.018
     - 0.014
     - 0.360
     - 3.599
     - within 2 mV
   * - ss_hot
     - 249.292
     - 0.017
     - 0.013
     - 0.326
     - 3.261
     - within 2 mV
   * - ss_cold
     - 318.922
     - 0.010
     - 0.008
     - 0.204
     - 2.044
     - within 2 mV
   * - ff_hot
     - 246.343
     - 0.032
     - 0.023
     - 0.586
     - 5.859
     - within 2 mV

The model's hold moves at a constant DROOP_RATE while STROBE is low, so the changes over 1 us and 10 us extrapolate in a straight line the rate that the model bench measures over 40 ns from 2 ns after the gate falls, with a quiet input. No transistor record of that length stands behind them. The droop bench also counts the feedthrough of a moving rail through the open switch, so its figure is larger than the model's.

The record was made with

.. code-block:: sh

   make model-droop

which runs ``tclsh scripts/model_records.tcl droop`` and took 1.3 minutes on two cores.

The model's parameters come from the model bench's runs in build/model_records/CORNER (extracted core), made with

.. code-block:: sh

   signoff sim signoff/jelly_strobe.toml model --corner CORNER --out build/model_records/CORNER -j 1

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - GAIN
     - 0.249107
     - 0.249917
     - 0.250034
     - 0.248019
   * - ISLAND_LEVEL
     - 0.4
     - 0.4
     - 0.4
     - 0.4
   * - TAU_BIAS
     - 4.21177e-06
     - 5.46121e-06
     - 5.16279e-06
     - 3.41423e-06
   * - TAU_SOURCE
     - 5.71942e-11
     - 6.45322e-11
     - 6.45121e-11
     - 5.03275e-11
   * - TAU_SOURCE_RAIL
     - 5.57598e-11
     - 7.79696e-11
     - 7.11648e-11
     - 4.56349e-11
   * - TAU1
     - 2.52456e-11
     - 4.77671e-11
     - 3.82726e-11
     - 2.2828e-11
   * - TAU1_RAIL
     - 2.52456e-11
     - 4.77671e-11
     - 3.82726e-11
     - 2.2828e-11
   * - TAU2
     - 1.28156e-11
     - 1.54997e-11
     - 1.23702e-11
     - 1.32599e-11
   * - APERTURE_DELAY
     - 2.33437e-10
     - 2.84879e-10
     - 3.02848e-10
     - 1.95591e-10
   * - PEDESTAL
     - -0.0625289
     - -0.0508551
     - -0.0495733
     - -0.0770322
   * - DROOP_RATE
     - 457.5
     - 425
     - 255
     - 792.5
   * - BUFFER_GAIN
     - 0.786747
     - 0.767362
     - 0.801709
     - 0.739358
   * - BUFFER_SHIFT
     - 0.0119801
     - -0.0186287
     - 0.0379814
     - 0.00755359
   * - OFFSET
     - 0 (default)
     - 0 (default)
     - 0 (default)
     - 0 (default)
