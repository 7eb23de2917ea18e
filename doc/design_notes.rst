Design notes
============

Each entry is a failure met while the first cut was built, with its cause and
the fix taken. Figures are schematic view, at tt unless a corner is named, from
the bench named in the entry.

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
   expected. The ``noise`` bench now adds the thermal noise of the bias resistor
   and of the mirror's gate filter from kT/C, which raises the estimate from
   1.05 to 1.21 mV at tt and 100 C.

Comparator
----------

SR latch loading the latch outputs
   The NAND inputs loaded the two StrongARM outputs with a gate capacitance that
   depended on the stored state, so the comparator repeated its last decision at
   1 mV. Two inverters now buffer each output, and the memory is under 0.1 mV
   (``comparator`` bench).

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

Sampling switch and driver
--------------------------

Driver faster than needed
   The first driver cut, with a W 4 pull-down, fell through the effective
   aperture slice in 8.8 ps. The pull-down is W 0.9, sized at ss_hot from the
   ``aperture`` bench for 42 ps against the 50 ps target.

Charge-injection pedestal
   The plan expected the strobed island to settle 15 to 20 mV above VBIAS. The
   island itself settles 1.6 mV above VBIAS, and the held sample carries a
   pedestal of about 60 mV below the tracked level from the switch's channel
   charge and gate overlap (``attenuator`` bench). The pedestal is the same in
   quiet and signal records, so the benches subtract it, and VREF for test mode
   is set near the held level.

Aperture formula against a linear ramp
   With the onset A on V_th and the full turn-on B where R_on is twice its value
   at full drive, the formula matches a linear-ramp simulation within 2 % only at
   tt with a 1 V/ns ramp. It reads 13 to 23 % high at the slow corners and with a
   5 V/ns ramp (``aperture_ramp`` bench). The sin x / x convention with argument
   omega tau2 agrees better than omega tau2 / 2, which reads 50 to 70 % high. The
   row stays open in ``signoff/pending``.

Benches
-------

Strobe breakpoints
   The bandwidth deck stopped with timestep too small at the 61st strobe edge of
   its second transient, with the step shown 1e-23 s. Neither the gear method, a
   default reltol, nor merging breakpoints closer than 10 fs (option minbreak)
   cleared it. Delaying the first strobe fall by 1.3 ps, so that its edges no
   longer fall on round figures, did.

Slow tail in the equivalent-time step
   The step response through the tester path peaks about 60 ps after its
   midpoint and then falls by about 7 % over the next 500 ps before it settles
   (``bandwidth`` bench, tt). With the W 80 L 1 follower the fall was about
   25 %, so the tail scales with the follower's gate capacitance: the held value
   depends on how far the follower output has caught up with the hold node when
   the switch opens. A dummy switch on the mux node, which cancels the switch's
   channel charge on the island, did not change it. The mirror's gate line was
   probed and moves by 7 uV. The tail is open. The bandwidth figure normalises
   the response to its settled end, so it holds only for a record that reaches
   past the tail, as the bench's does.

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
