# jelly-strobe

jelly-strobe is an on-die equivalent-time sampler for the 1.8 V supply rail of a SKY130 processor tile. A strobe from the chip's clock logic closes an nfet_01v8 switch onto a MIM hold capacitor, and its falling edge takes a sample of the rail through an input resistor of about 50 ohm and a 4:1 capacitive attenuator. The held sample is read either as a voltage on HOLD_OUT or as a StrongARM decision against VREF, which a 256-strobe counter tallies for the production tester. The edge driver is sized for the effective aperture time of the switch, the slice of the falling gate edge where its on-resistance changes steeply.

```
 VRAIL --[js_rail_input]--[rail]----DIVA--+                  STROBE --[js_edge_driver]--GATE
                                          |                                              |
 VTEST -------------------[tester]--DIVB--+--[js_test_mux]--MUX--[js_sampling_switch]--HOLD--+--[js_buffer]--OUTS--+--[js_comparator]--CMP_OUT--[js_counter]
               js_attenuator_pair, VBIAS     TEST_SEL                           [js_hold_cap]  |       |            |        CMP_CLK                  ones, done
                                                                                               | HOLD_OUT (1 pF)    |
                                                                            VREF --------------+-------------OUTR---+
```

The leaf cells are xschem schematics in `xschem/`. The sampling core (`spice/js_core.spice`) and the top level (`spice/jelly_strobe.spice`) are SPICE netlists that instantiate the leaves, each with its wiring in a separate subcircuit. The rail and tester attenuators are drawn as one matched cell, `js_attenuator_pair`, whose schematic holds the two `js_attenuator` instances. The rail input resistor (`js_rail_input`, 5 um by 4.85 um of the kit's unsalicided poly, 47 ohm at tt) gives the rail path the same source pole as the tester's 50 ohm. Every leaf but the comparator is drawn in Magic: the four leaves of the core (edge driver, switch, hold capacitor and buffer) by `layout/js_core.tcl`, and the attenuator pair, test mux and rail input resistor each by its own script, placed with their routes by `layout/js_front_end.tcl`. Sign-off simulates the capacitance-only extraction of every drawn leaf. The counter is `rtl/js_counter.sv`, with its Icarus testbenches in `tb/` and its OpenROAD flow in `flow/`. `rtl/js_sampler_model.sv` is a real-number SystemVerilog model of the sampling path, whose parameters the `model` bench takes from the blocks at each corner. The datasheet is `doc/datasheet.rst`.

The specification biases the attenuator through res_xhigh_po. Each attenuator uses four 177 um segments of res_high_po_0p35 (0.7 Mohm) instead, because ngspice gives res_xhigh_po no noise in .noise and no temperature coefficient, so the noise rows and the high-pass corner over temperature could not be judged with it. The cost is poly length, about 1.4 mm for the two attenuators against about 0.25 mm of res_xhigh_po. The buffer's mirror gate filter keeps res_xhigh_po, and the `noise` bench adds its noise from kT/C.

![The drawn sampling core](doc/js_core.png)

![The drawn front end: the attenuator pair above, the test mux below it, the rail input resistor at the left](doc/js_front_end.png)

## Results

Every figure below comes from one `signoff run signoff/jelly_strobe.toml` over the four corners of the locked limits (tt, ss_hot, ss_cold, ff_hot), which ended in SIGNOFF PASS. The view is extracted for every drawn leaf: the edge driver, switch, hold capacitor, buffer, attenuator pair, test mux and rail input resistor are their capacitance-only Magic extractions, and the front-end routes come from the extraction of their placement. The comparator is a schematic with junction areas and estimated wire loads, as are the routes from MUX onwards, so the sign-off command labels these rows "schematic". The model rows are the real-number model with its parameters from the same run's block simulations. The worst corner is named, and the margin is the distance from the worst figure to the limit in the row's unit.

| Row | Limit | Worst figure | Corner | Margin | Bench |
|---|---|---|---|---|---|
| reconstruct_typical | 0.9 to 1.1 | 0.959 | tt | 0.059 | reconstruct |
| reconstruct | 0.9 to 1.1 | 0.953 | ss_hot | 0.053 | reconstruct |
| reconstruct_wide_strobe (6 ns strobe) | 0.9 to 1.1 | 0.957 | ss_hot | 0.057 | reconstruct |
| bandwidth, tester path | at least 1 GHz | 1.70 GHz | ss_hot | 0.70 GHz | bandwidth |
| bandwidth_stretch (stretch) | at least 2 GHz | 1.70 GHz | ss_hot | missed by 0.30 GHz | bandwidth |
| bandwidth_overshoot | at most 1.02 | 1.009 | ff_hot | 0.011 | bandwidth |
| bandwidth_rail, rail path from 1 ohm | at least 1 GHz | 1.63 GHz | ss_hot | 0.63 GHz | bandwidth, rail=1 |
| bandwidth_rail_overshoot | at most 1.02 | 1.015 | ff_hot | 0.005 | bandwidth, rail=1 |
| model_agreement, model against transistors | at most 15 % | 5.4 % | ss_cold | 9.6 points | model |
| model_bandwidth, the model's own | at least 1 GHz | 1.76 GHz | ss_hot | 0.76 GHz | model_only |
| droop | at most 2 mV | 0.22 mV | ff_hot | 1.78 mV | droop |
| noise, HOLD_OUT readout | at most 1.5 mV | 1.12 mV | ff_hot, 100 C | 0.38 mV | noise, estimate |
| noise_compare, comparator readout | at most 1.5 mV | 1.44 mV | ff_hot, 100 C | 0.06 mV | noise_compare, estimate |
| decision_noise (stretch), whole decision path | goal 1.5 mV | 2.31 mV | ss_hot, 100 C | missed by 0.81 mV | decision_noise, S-curve |
| noise_resistors, bias resistor in .noise | at least 1 uV | 10.8 uV | ff_hot, 100 C | 9.8 uV | noise |
| offset (sigma of 30) | at most 6 mV | 5.32 mV | tt | 0.68 mV | offset |
| offset_corners (sigma of 30) | at most 6 mV | 5.54 mV | ss_cold | 0.46 mV | offset |
| power | at most 1 mW | 0.770 mW | tt | 0.23 mW | power |
| highpass_corner | at most 100 kHz | 41.8 kHz | ff_hot | 58.2 kHz | attenuator |
| hold_level | at most 0.5 V | 0.403 V | ss_cold | 0.097 V | attenuator |
| attenuator_ratio | 3.88 to 4.12 | 4.072 | ff_hot | 0.048 | attenuator |
| attenuator_sweep | at most 10 % | 8.4 % | ff_hot | 1.6 points | attenuator |
| attenuator_match (30 samples) | within 1 % | 0.078 % | tt | 0.92 points | attenuator_match |
| aperture_slice | at most 25 ps | 15.5 ps | ss_hot | 9.5 ps | aperture |
| aperture_ramp_check, 1 V/ns | at most 10 % | 6.1 % | ff_hot | 3.9 points | aperture_ramp |
| aperture_ramp_check_fast, 5 V/ns | at most 10 % | 5.7 % | ff_hot | 4.3 points | aperture_ramp |
| buffer_gain | at least 0.9 | 0.909 | ff_hot | 0.009 | buffer |
| buffer_headroom | at least 0.15 V | 0.30 V | ss_cold | 0.15 V | buffer |
| comparator_delay, 1 mV | at most 1.5 ns | 0.86 ns | ss_hot | 0.64 ns | comparator |
| comparator_delay_small, 0.1 mV | at most 1.5 ns | 1.00 ns | ss_cold | 0.50 ns | comparator |
| powerup_current, 50 us after power-up | at most 1 % | 0.12 % | ss_cold | 0.88 points | powerup |
| powerup_level, 50 us after power-up | at most 0.5 mV | 0.10 mV | ss_cold | 0.40 mV | powerup |
| testmode_count, testmode_decisions | 0 | 0 | all four | none needed | testmode |
| testmode_switch_step | at most 15 mV | 8.4 mV | ff_hot | 6.6 mV | testmode_switch |
| counter_bench, counter_reset | 0 | 0 | Icarus | none needed | counter_bench |
| counter_setup | at least 0 ns | 0.486 ns | slow Liberty | 0.486 ns | counter_flow |
| counter_hold | at least 0 ns | 0.140 ns | fast Liberty | 0.140 ns | counter_flow |
| counter_routing | 0 | 0 | | none needed | counter_flow |
| cosim_count, cosim_reset | 0 | 0 | all four | none needed | cosim |

The planted faults are each caught by their rows in the same run: a rail C1 unit entered as a C2 unit in the layout script, so its bottom plate sits on VSSA (attenuator_ratio, 6.03 at ff_hot), the tester-side mux nfet strapped on one finger of twelve in the layout script (model_bandwidth, 0.71 GHz at ss_hot), and the counter's window opened on the unsynchronised start (counter_bench).

The drawn leaves are judged on their own by `signoff run signoff/js_core.toml` at tt, ss_hot and ff_hot: zero DRC errors in KLayout and Magic, an LVS match for each and for the placement of the front end, and one row each on the extraction (switch on-resistance at most 65 ohm, 54 ohm at ss_hot; driver slice at most 25 ps, 15 ps at ss_hot; hold capacitance 300 to 500 fF, 376 to 479 fF; follower gain at least 0.9, 0.908 at ff_hot; ratio match of the attenuator pair within 0.1 %, -0.021 % at ff_hot; mux on-resistance at most 65 ohm, 33.4 ohm at ss_hot; rail input resistor 40 to 60 ohm, 44.0 to 58.6 ohm). Its faults are caught too: the hold capacitor's ports on the wrong plates and the follower body on VDDA by LVS, and one rail C1 unit entered as a tester unit by the ratio match of the pair (65.9 %).

The thinnest margins are the rail overshoot, buffer_gain, noise_compare and the offset at ss_cold. The figures at each corner are in `build/signoff/jelly_strobe/spec/values.csv` after a run, and in the datasheet. The two stretch rows that are missed stand in `signoff/pending`: the 2 GHz bandwidth at the slow corners, after three recorded attempts on the follower lag that sets it (design notes, "Follower lag against the 2 GHz stretch"), and the decision path's noise, which the comparator's own noise of 0.39 to 0.44 mV at its inputs takes to 2.2 to 2.3 mV at the rail. The specification's noise limit bounds the held-sample path, which meets it on both readouts.

## Use

The project needs the SKY130 kit under `$PDK_ROOT` (sky130A), xschem, ngspice with XSPICE and d_cosim, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Yosys, Tcl 8.6 with tcllib, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Build the netlists, the counter image and the core layout, then run the main job, the rail reconstruction at the typical corner:

```
make
signoff sim signoff/jelly_strobe.toml reconstruct --corner tt
```

Run the tests of the project's measurement scripts:

```
make test
```

`bash .ci/run` builds everything from a clean tree, runs the tests and `signoff run` on each configuration in `signoff/` (`jelly_strobe.toml` for the whole circuit, `js_core.toml` for DRC, LVS and one row on each drawn leaf), and prints `signoff/pending`.

`make crossings` runs the shortest bench of each block at six crossings of the supply, temperature and passive ranges, outside CI. Its figures are in `doc/crossings.rst`. `make layout-png` redraws the pictures of the core and the front end, and needs ImageMagick's `convert`.

Records too long for CI run on the model, outside CI, and write their results into `doc/model_records.rst`, failures included:

```
make model-calibration   # VREF sweep of the test-mode offset calibration, 256 strobes a point
make model-droop         # one held sample over 10 us
```

`make plots` redraws the datasheet's plots from the last sign-off run and needs gnuplot. `make counter-flow` runs the counter's flow alone.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and their symbols |
| `layout/` | the Magic scripts that draw the sampling core, the front-end leaves and the front end's placement, and their shared drawing procedures |
| `spice/` | js_core and jelly_strobe, with their extracted and estimated wiring |
| `rtl/` | the counter and the real-number model of the sampling path |
| `tb/` | Icarus testbenches of the counter and the model |
| `flow/` | the counter's OpenROAD flow settings, constraints and bench script |
| `benches/` | ngspice benches, one deck each |
| `scripts/` | measurements run after the benches (sine fit, step bandwidth, test-mode check, effective aperture, S-curve width), the model and decision-noise benches, and the model's long records |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs, outside CI |
| `tests/` | tests of the measurement scripts, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, crossings, model records, and the plots and layout pictures with their scripts |
