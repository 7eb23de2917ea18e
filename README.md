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

The leaf cells are xschem schematics in `xschem/`. The sampling core (`spice/js_core.spice`) and the top level (`spice/jelly_strobe.spice`) are SPICE netlists that instantiate the leaves. The rail and tester attenuators are drawn as one matched cell, `js_attenuator_pair`, whose schematic holds the two `js_attenuator` instances. The rail input resistor (`js_rail_input`, 5 um by 4.85 um of the kit's unsalicided poly, 47 ohm at tt) gives the rail path the same source pole as the tester's 50 ohm. The whole macro is drawn in Magic by short scripts in `layout/`: the four leaves of the core (edge driver, switch, hold capacitor and buffer) by `layout/js_core.tcl`, the attenuator pair, test mux and rail input resistor each by its own script and placed by `layout/js_front_end.tcl`, the comparator by `layout/js_comparator.tcl`, and the top cell with its supplies, guard rings and pins by `layout/jelly_strobe.tcl`. `make` writes the macro's LEF from the top cell, and the route loads between the drawn blocks (`js_core_wires` and `jelly_strobe_wires` in `build/netlist/wires.spice`) from the top cell's own extraction, with the couplings between named nets. Sign-off simulates the capacitance-only extraction of every drawn leaf with those loads. The counter is `rtl/js_counter.sv`, with its Icarus testbenches in `tb/` and its OpenROAD flow in `flow/`; it is synthesised and placed by the chip's own digital flow beside the macro. `rtl/js_sampler_model.sv` is a real-number SystemVerilog model of the sampling path, whose parameters the `model` bench takes from the blocks at each corner. The datasheet is `doc/datasheet.rst`.

The specification biases the attenuator through res_xhigh_po. Each attenuator uses four 177 um segments of res_high_po_0p35 (0.7 Mohm) instead, because ngspice gives res_xhigh_po no noise in .noise and no temperature coefficient, so the noise rows and the high-pass corner over temperature could not be judged with it. The cost is poly length, about 1.4 mm for the two attenuators against about 0.25 mm of res_xhigh_po. The buffer's mirror gate filter keeps res_xhigh_po, and the `noise` bench adds its noise from kT/C.

![The drawn macro: the front end above, the core under the mux output, the comparator under the core](doc/jelly_strobe.png)

![The drawn sampling core](doc/js_core.png)

![The drawn front end: the attenuator pair above, the test mux below it, the rail input resistor at the left](doc/js_front_end.png)

## Blocks and their views

Each block has its schematic, its drawing, the configuration that simulates its extraction, the row that judges it alone, and the parameters that stand for it in the real-number model. `signoff/jelly_strobe.toml` simulates the extraction of every drawn leaf in every bench, with the route loads that the build takes from the drawn top cell (`build/netlist/wires.spice`), and the bench named below is the one that its `[[cell]]` entry names. `signoff/js_core.toml` judges each leaf alone, and `signoff/jelly_strobe_macro.toml` the whole macro's extraction.

| Block | Schematic | Layout | Bench in jelly_strobe.toml | Own row | Model parameters |
|---|---|---|---|---|---|
| js_rail_input | `xschem/js_rail_input.sch` | `layout/js_rail_input.tcl` | bandwidth | rail_input_resistance | TAU_SOURCE_RAIL |
| js_attenuator_pair | `xschem/js_attenuator_pair.sch` | `layout/js_attenuator_pair.tcl` | attenuator_match | pair_ratio_match | GAIN, TAU_SOURCE, TAU_BIAS, ISLAND_LEVEL |
| js_test_mux | `xschem/js_test_mux.sch` | `layout/js_test_mux.tcl` | bandwidth | mux_on_resistance | TAU1, TAU1_RAIL |
| js_front_end | `spice/jelly_strobe.spice` | `layout/js_front_end.tcl` | (its leaves and routes) | LVS in js_core.toml | |
| js_edge_driver | `xschem/js_edge_driver.sch` | `layout/js_core.tcl` | aperture | driver_slice | TAU2, APERTURE_DELAY |
| js_sampling_switch | `xschem/js_sampling_switch.sch` | `layout/js_core.tcl` | aperture | switch_on_resistance | TAU1, TAU1_RAIL |
| js_hold_cap | `xschem/js_hold_cap.sch` | `layout/js_core.tcl` | droop | hold_capacitance | PEDESTAL, DROOP_RATE |
| js_buffer | `xschem/js_buffer.sch` | `layout/js_core.tcl` | buffer | follower_gain | BUFFER_GAIN, BUFFER_SHIFT |
| js_core | `spice/js_core.spice` | `layout/js_core.tcl` | (its leaves and routes) | LVS in js_core.toml | |
| js_comparator | `xschem/js_comparator.sch` | `layout/js_comparator.tcl` | comparator | comparator_offset | DECISION_NOISE, and OFFSET (0 in the model's records) |
| jelly_strobe | `spice/jelly_strobe.spice` | `layout/jelly_strobe.tcl`, LEF by `layout/jelly_strobe_lef.tcl` | every bench, through the route loads | macro_bandwidth, macro_overshoot, macro_bandwidth_rail, macro_rail_overshoot | |
| js_counter | `rtl/js_counter.sv` | the chip's own digital flow (`flow/`) | counter_bench, cosim, counter_flow | counter rows | the RTL itself |

## Results

Every figure below comes from one `signoff run signoff/jelly_strobe.toml` of commit 3a16822 over the four corners of the locked limits (tt, ss_hot, ss_cold, ff_hot), which ended in SIGNOFF PASS. The view is extracted for every leaf: the edge driver, switch, hold capacitor, buffer, attenuator pair, test mux, rail input resistor and comparator are their capacitance-only Magic extractions, and the routes between them come from the extraction of the drawn top cell (`build/netlist/wires.spice`). The sign-off command labels these rows "configured". The model rows are the real-number model with its parameters from the same run's block simulations. The worst corner is named, and the margin is the distance from the worst figure to the limit in the row's unit.

| Row | Limit | Worst figure | Corner | Margin | Bench |
|---|---|---|---|---|---|
| reconstruct_typical | 0.9 to 1.1 | 0.959 | tt | 0.059 | reconstruct |
| reconstruct | 0.9 to 1.1 | 0.953 | ss_hot | 0.053 | reconstruct |
| reconstruct_wide_strobe (6 ns strobe) | 0.9 to 1.1 | 0.956 | ss_hot | 0.056 | reconstruct |
| bandwidth, tester path | at least 1 GHz | 1.69 GHz | ss_hot | 0.69 GHz | bandwidth |
| bandwidth_stretch (stretch) | at least 2 GHz | 1.69 GHz | ss_hot | missed by 0.31 GHz | bandwidth |
| bandwidth_overshoot | at most 1.02 | 1.009 | ff_hot | 0.011 | bandwidth |
| bandwidth_rail, rail path from 1 ohm | at least 1 GHz | 1.62 GHz | ss_hot | 0.62 GHz | bandwidth, rail=1 |
| bandwidth_rail_overshoot | at most 1.02 | 1.014 | ff_hot | 0.006 | bandwidth, rail=1 |
| model_agreement, model against transistors | at most 15 % | 5.7 % | ss_cold | 9.3 points | model |
| model_bandwidth, the model's own | at least 1 GHz | 1.76 GHz | ss_hot | 0.76 GHz | model_only |
| droop | at most 2 mV | 0.23 mV | ff_hot | 1.77 mV | droop |
| noise, HOLD_OUT readout | at most 1.5 mV | 1.12 mV | ff_hot, 100 C | 0.38 mV | noise, estimate |
| noise_compare, comparator readout | at most 1.5 mV | 1.40 mV | ff_hot, 100 C | 0.10 mV | noise_compare, estimate |
| decision_noise (stretch), whole decision path | goal 1.5 mV | 2.12 mV | ss_hot, 100 C | missed by 0.62 mV | decision_noise, S-curve |
| noise_resistors, bias resistor in .noise | at least 1 uV | 10.8 uV | ff_hot, 100 C | 9.8 uV | noise |
| offset (sigma of 30) | at most 6 mV | 5.36 mV | tt | 0.64 mV | offset |
| offset_corners (sigma of 30) | at most 6 mV | 5.85 mV | ss_cold | 0.15 mV | offset |
| power | at most 1 mW | 0.774 mW | tt | 0.23 mW | power |
| highpass_corner | at most 100 kHz | 41.8 kHz | ff_hot | 58.2 kHz | attenuator |
| hold_level | at most 0.5 V | 0.407 V | ff_hot | 0.093 V | attenuator |
| attenuator_ratio | 3.88 to 4.12 | 4.073 | ff_hot | 0.047 | attenuator |
| attenuator_sweep | at most 10 % | 8.4 % | ff_hot | 1.6 points | attenuator |
| attenuator_match (30 samples) | within 1 % | -0.069 % | tt | 0.93 points | attenuator_match |
| aperture_slice | at most 25 ps | 15.5 ps | ss_hot | 9.5 ps | aperture |
| aperture_ramp_check, 1 V/ns | at most 10 % | 6.1 % | ff_hot | 3.9 points | aperture_ramp |
| aperture_ramp_check_fast, 5 V/ns | at most 10 % | 5.7 % | ff_hot | 4.3 points | aperture_ramp |
| buffer_gain | at least 0.9 | 0.909 | ff_hot | 0.009 | buffer |
| buffer_headroom | at least 0.15 V | 0.30 V | ss_cold | 0.15 V | buffer |
| comparator_delay, 1 mV | at most 1.5 ns | 1.15 ns | ss_hot | 0.35 ns | comparator |
| comparator_delay_small, 0.1 mV | at most 1.5 ns | 1.35 ns | ss_cold | 0.15 ns | comparator |
| powerup_current, 50 us after power-up | at most 1 % | 0.11 % | ss_cold | 0.89 points | powerup |
| powerup_level, 50 us after power-up | at most 0.5 mV | 0.13 mV | ss_cold | 0.37 mV | powerup |
| testmode_count, testmode_decisions | 0 | 0 | all four | none needed | testmode |
| testmode_switch_step | at most 15 mV | 8.6 mV | ff_hot | 6.4 mV | testmode_switch |
| counter_bench, counter_reset | 0 | 0 | Icarus | none needed | counter_bench |
| counter_setup | at least 0 ns | 0.486 ns | slow Liberty | 0.486 ns | counter_flow |
| counter_hold | at least 0 ns | 0.140 ns | fast Liberty | 0.140 ns | counter_flow |
| counter_routing | 0 | 0 | | none needed | counter_flow |
| cosim_count, cosim_reset | 0 | 0 | all four | none needed | cosim |

The planted faults are each caught by their rows in the same run: a rail C1 unit entered as a C2 unit in the layout script, so its bottom plate sits on VSSA (attenuator_ratio), the tester-side mux nfet strapped on one finger of twelve in the layout script (model_bandwidth), and the counter's window opened on the unsynchronised start (counter_bench).

The whole macro is judged on its own extraction by `signoff run signoff/jelly_strobe_macro.toml` at tt, ss_hot and ff_hot, here from the same commit: zero DRC errors in KLayout and Magic, an LVS match against the macro's schematic without the wire subcircuits, a LEF whose pins lie on their own metal, and the thinnest rows of the whole circuit on the flat extraction of the top cell.

| Row | Limit | Worst figure | Corner | Margin | Bench |
|---|---|---|---|---|---|
| macro_bandwidth, tester path | at least 1 GHz | 1.69 GHz | ss_hot | 0.69 GHz | bandwidth |
| macro_overshoot | at most 1.02 | 1.009 | ff_hot | 0.011 | bandwidth |
| macro_bandwidth_rail, rail path from 1 ohm | at least 1 GHz | 1.61 GHz | ss_hot | 0.61 GHz | bandwidth, rail=1 |
| macro_rail_overshoot | at most 1.02 | 1.014 | ff_hot | 0.006 | bandwidth, rail=1 |

Its planted fault, the VRAIL and VTEST labels exchanged in the top cell's pin table, fails LVS.

The drawn leaves are judged on their own by `signoff run signoff/js_core.toml` at tt, ss_hot and ff_hot: zero DRC errors in KLayout and Magic, an LVS match for each and for the placement of the front end, and one row each on the extraction (switch on-resistance at most 65 ohm, 54 ohm at ss_hot; driver slice at most 25 ps, 15 ps at ss_hot; hold capacitance 300 to 500 fF, 376 to 479 fF; follower gain at least 0.9, 0.908 at ff_hot; ratio match of the attenuator pair within 0.1 %, -0.021 % at ff_hot; mux on-resistance at most 65 ohm, 33.4 ohm at ss_hot; rail input resistor 40 to 60 ohm, 44.0 to 58.6 ohm; comparator systematic offset within 0.3 mV at its inputs, 0.054 mV at ff_hot). Its faults are caught too: the hold capacitor's ports on the wrong plates and the follower body on VDDA by LVS, one rail C1 unit entered as a tester unit by the ratio match of the pair, and a comparator drain route drawn 2.4 um longer on one side by the comparator's offset row.

The thinnest margins are the rail overshoot, buffer_gain, noise_compare, the offset at ss_cold and the comparator's 0.1 mV decision at ss_cold. The figures at each corner are in `build/signoff/jelly_strobe/spec/values.csv` after a run, and in the datasheet. The two stretch rows that are missed stand in `signoff/pending`: the 2 GHz bandwidth at the slow corners, after three recorded attempts on the follower lag that sets it (design notes, "Follower lag against the 2 GHz stretch"), and the decision path's noise, which the comparator's own noise of 313 to 388 uV at its inputs takes to 1.93 to 2.12 mV at the rail. The specification's noise limit bounds the held-sample path, which meets it on both readouts.

## Use

The project needs the SKY130 kit under `$PDK_ROOT` (sky130A), xschem, ngspice with XSPICE and d_cosim, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Yosys, Tcl 8.6 with tcllib, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Build the netlists, the counter image, the layout, the LEF and the route loads, then run the main job, the rail reconstruction at the typical corner:

```
make
signoff sim signoff/jelly_strobe.toml reconstruct --corner tt
```

Run the tests of the project's measurement scripts:

```
make test
```

`bash .ci/run` builds everything from a clean tree, runs the tests and `signoff run` on each configuration in `signoff/` (`jelly_strobe.toml` for the whole circuit on its leaves' extractions, `jelly_strobe_macro.toml` for DRC, LVS, extraction, LEF and the thinnest rows of the whole macro, `js_core.toml` for DRC, LVS and one row on each drawn leaf), gives the wall and CPU time of each, and prints `signoff/pending`.

`make crossings` runs the shortest bench of each block at six crossings of the supply, temperature and passive ranges, outside CI. Its figures are in `doc/crossings.rst`. `make layout-png` redraws the pictures of the macro, the core, the front end and the comparator, and needs ImageMagick's `convert`.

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
| `layout/` | the Magic scripts that draw the sampling core, the front-end leaves and their placement, the comparator and the macro's top cell, the script that writes the LEF, and their shared drawing procedures |
| `spice/` | js_core and jelly_strobe; their route loads are written by `make` from the drawn layout |
| `rtl/` | the counter and the real-number model of the sampling path |
| `tb/` | Icarus testbenches of the counter and the model |
| `flow/` | the counter's OpenROAD flow settings, constraints and bench script |
| `benches/` | ngspice benches, one deck each |
| `scripts/` | measurements run after the benches (sine fit, step bandwidth, test-mode check, effective aperture, S-curve width), the model and decision-noise benches, the model's long records, and the extraction of the route loads |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs, outside CI |
| `tests/` | tests of the measurement scripts, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, crossings, model records, and the plots and layout pictures with their scripts |
