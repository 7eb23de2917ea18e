jelly-strobe datasheet
======================

jelly-strobe samples the 1.8 V supply rail of a SKY130 processor tile in
equivalent time. You strobe it at an offset rate against a repetitive event,
and each falling STROBE edge takes one sample of the rail through a 4:1
capacitive attenuator. You read the held sample either as a voltage on
HOLD_OUT or as a comparator decision against VREF. In test mode the production
tester drives a second, matched attenuator from the VTEST pin and counts
comparator decisions over 256 strobes.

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
     - sampled tile rail, on the rail attenuator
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
     - 0.24 to 0.32 V
     - held sample through the two-stage buffer
   * - CMP_OUT
     - output
     - logic
     - decision, held by the SR latch through reset

The counter js_counter runs on the tile's logic supply. Its ports are clk
(CMP_CLK), rst_n, start, cmp (CMP_OUT), ones[8:0] and done. It takes decisions
on the falling edge of CMP_CLK. A window opens on the first falling edge that
sees start high after low, and the next 256 falling edges are counted. Then
done rises and ones holds until the next start.

Operation
---------

The divided node, the mux node and the hold node form one floating island.
Its charge is conserved from strobe to strobe, so each sample is the rail at
the sampling instant times a flat gain of 1/4, with no memory of the previous
sample. The bias resistors restore the island's charge with
tau_b = 1/(2 pi f_highpass), about 4.4 us at tt and 5.7 us at the slow
corners.

After power-up, wait 50 us with the strobes running before you measure. The
mirror's gate filter sets this wait. At ss_cold the supply current, which the
mirror sets, comes within 1 % of its settled value after 38 us and the held
level within 0.5 mV after 35 us (``powerup`` bench, extracted core). After a change of TEST_SEL or a restart of the strobes,
wait 5 tau_b (29 us at the slow corners). A TEST_SEL change moves the held
level by about 6 mV at tt, which then decays with tau_b (``testmode_switch``
bench).

The held sample sits about 70 mV below the tracked level, because the switch's
channel charge and gate overlap land on the hold capacitor when it opens. This
pedestal is nearly constant, and you remove it together with the offset by
subtracting a record taken with a quiet input and identical strobes.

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

Test mode
---------

Set TEST_SEL high and keep STROBE and CMP_CLK running. For bandwidth, drive a
repetitive step of at most 0.4 V peak to peak into VTEST and sweep the strobe
phase. The -3 dB bandwidth follows from the equivalent-time step response. A
larger step swings the hold node above 0.5 V, where the switch resistance
rises and a good die can fail the screen.

For offset, keep VTEST quiet, sweep VREF and take the 50 % point of the
256-strobe count. In compare mode the path's trip point lies above VREF by a
systematic offset of 4 to 14 mV over the corners, mostly from the comparator's kickback
onto the floating hold node (``testmode`` bench, trip_offset_mv). Calibration
removes it. The spread over mismatch is the offset row below.

Characteristics
---------------

Figures are from one ``signoff run`` of ``signoff/jelly_strobe.toml`` over
its four corners, on the extracted core: the edge driver, switch, hold
capacitor and buffer are their capacitance-only extractions, and the
attenuators, mux and comparator are schematics with junction areas and
estimated wire loads. The offset figures come from
``signoff sim signoff/jelly_strobe.toml offset --corner C --samples 30`` at
each corner after the offset bench's last change. A dash marks a corner at which the row
is not stated. Noise is at 100 C at each corner named.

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
     - 2.41 GHz
     - 1.77 GHz
     - 1.88 GHz
     - 2.78 GHz
     - bandwidth
   * - Step peak over its value 1 ns later, tester path
     - at most 1.02
     - 1.001
     - 1.001
     - 0.997
     - 1.010
     - bandwidth
   * - -3 dB bandwidth, rail path from 1 ohm
     - at least 1 GHz
     - 6.06 GHz
     - 3.48 GHz
     - 4.32 GHz
     - 6.88 GHz
     - bandwidth, rail=1
   * - Step peak over its value 1 ns later, rail path
     - at most 1.02
     - 1.035
     - 1.019
     - 1.015
     - 1.048
     - bandwidth, rail=1
   * - Rail reconstruction, 250 MHz over 1 MHz gain, 1 ns strobe
     - 0.9 to 1.1
     - 0.973
     - 0.975
     - 0.973
     - 0.974
     - reconstruct
   * - The same with a 6 ns strobe
     - 0.9 to 1.1
     - 0.982
     - 0.979
     - 0.982
     - 0.979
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
     - 1.11 mV
     - noise
   * - Rail-referred noise per sample, comparator readout, estimate
     - at most 1.5 mV
     - 1.36 mV
     - 1.29 mV
     - \-
     - 1.42 mV
     - noise_compare
   * - Offset sigma at the hold node, 30 samples
     - at most 6 mV
     - 4.80 mV
     - 4.84 mV
     - 4.92 mV
     - 4.82 mV
     - offset
   * - Power with a 100 MHz strobe
     - at most 1 mW
     - 0.770 mW
     - \-
     - \-
     - \-
     - power
   * - High-pass corner
     - at most 100 kHz
     - 36.2 kHz
     - 28.0 kHz
     - 28.1 kHz
     - 48.2 kHz
     - attenuator
   * - Hold-node level
     - at most 0.5 V
     - 0.403 V
     - 0.402 V
     - 0.403 V
     - 0.404 V
     - attenuator
   * - Rail-to-hold ratio
     - 4 within 3 %
     - 4.012
     - 3.998
     - 3.996
     - 4.032
     - attenuator
   * - Gain with the strobe phase held still, against the offset-rate gain
     - at most 10 %
     - 8.8 %
     - 8.7 %
     - 8.6 %
     - 9.0 %
     - attenuator
   * - Gate fall through the effective-aperture slice
     - at most 25 ps
     - \-
     - 15.5 ps
     - 12.4 ps
     - \-
     - aperture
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
     - 0.62 ns
     - 0.86 ns
     - 0.80 ns
     - 0.76 ns
     - comparator
   * - Comparator decision for 0.1 mV at the hold node
     - at most 1.5 ns
     - 0.66 ns
     - 0.96 ns
     - 0.97 ns
     - 0.78 ns
     - comparator
   * - Supply current 50 us after power-up, from settled
     - at most 1 %
     - 0.01 %
     - 0.09 %
     - 0.12 %
     - 0.00 %
     - powerup
   * - Held level 50 us after power-up, from settled
     - at most 0.5 mV
     - 0.01 mV
     - 0.04 mV
     - 0.04 mV
     - 0.02 mV
     - powerup
   * - Held-level step at a TEST_SEL change
     - at most 15 mV
     - 6.1 mV
     - 4.9 mV
     - 4.6 mV
     - 8.7 mV
     - testmode_switch
   * - Test-mode trip point above VREF
     -
     - 4.4 mV
     - 14.0 mV
     - 6.2 mV
     - 7.1 mV
     - testmode

The tester path's bandwidth is set largely by the pole that the tester's
50 ohm makes with the attenuator's C1 in series with the rest of the island.
The rail path, driven from a low impedance, reads two to three times higher.
The 2 GHz stretch goal at the slow corners is missed on the tester path. The
rail path's step peaks up to 4.8 % above its value 1 ns later at ff_hot,
because the follower output still settles after the switch opens and moves
the held sample through the follower's gate capacitance. Inputs that change
within a few hundred picoseconds of the sampling edge are therefore held a
few percent high, which the 250 MHz reconstruction does not show. The
aperture formula, checked against a bench with a linear gate ramp, agrees
within 10 % only at tt and ff_hot with a 1 V/ns ramp, so the model that will
use it is not built on it yet.
