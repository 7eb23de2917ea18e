# jelly-strobe

jelly-strobe is an on-die equivalent-time sampler for the 1.8 V supply rail of a SKY130 processor tile. A strobe from the chip's clock logic closes an nfet_01v8 switch onto a MIM hold capacitor, and its falling edge takes a sample of the rail through a 4:1 capacitive attenuator. The held sample is read either as a voltage on HOLD_OUT or as a StrongARM decision against VREF, which a 256-strobe counter tallies for the production tester. The edge driver is sized for the effective aperture time of the switch, the slice of the falling gate edge where its on-resistance changes steeply.

```
 VRAIL --[js_attenuator]--DIVA--+                  STROBE --[js_edge_driver]--GATE
                                |                                              |
 VTEST --[js_attenuator]--DIVB--+--[js_test_mux]--MUX--[js_sampling_switch]--HOLD--+--[js_buffer]--OUTS--+--[js_comparator]--CMP_OUT--[js_counter]
            VBIAS (both)           TEST_SEL                           [js_hold_cap]  |       |            |        CMP_CLK                  ones, done
                                                                                     | HOLD_OUT (1 pF)    |
                                                                  VREF --------------+-------------OUTR---+
```

The leaf cells are xschem schematics in `xschem/`. The sampling core (`spice/js_core.spice`) and the top level (`spice/jelly_strobe.spice`) are SPICE netlists that instantiate the leaves, each with its estimated wiring in a separate subcircuit. The counter is `rtl/js_counter.sv`. The datasheet is `doc/datasheet.rst`.

## Results

Every figure below comes from one `signoff run signoff/jelly_strobe.toml` over the four corners of the locked limits (tt, ss_hot, ss_cold, ff_hot), on the schematic view: leaf cells as transistors, estimated wire loads and junction areas. Nothing is extracted yet, because the core is not drawn, and the real-number model is not built. Rows that the specification states on the extracted core are therefore met on the schematic only, and they stay open in `signoff/pending` until the layout exists. The worst corner is named.

| Row | Limit | Worst figure | Corner | Bench | View |
|---|---|---|---|---|---|
| reconstruct_typical | 0.9 to 1.1 | 1.014 | tt | reconstruct | schematic |
| reconstruct | 0.9 to 1.1 | 1.024 | ff_hot | reconstruct | schematic |
| reconstruct_wide_strobe (6 ns strobe) | 0.9 to 1.1 | 1.018 | ff_hot | reconstruct | schematic |
| bandwidth | at least 1 GHz | 1.95 GHz | ss_hot | bandwidth | schematic |
| bandwidth_stretch (stretch) | at least 2 GHz | 1.95 GHz, missed | ss_hot | bandwidth | schematic |
| droop | at most 2 mV | 0.63 mV | ff_hot | droop | schematic |
| noise | at most 1.5 mV | 1.24 mV | ff_hot, 100 C | noise | schematic, estimate |
| offset (sigma of 30) | at most 6 mV | 4.19 mV | tt | offset | schematic |
| power | at most 1 mW | 0.584 mW | tt | power | schematic |
| highpass_corner | at most 100 kHz | 50.3 kHz | ff_hot | attenuator | schematic |
| hold_level | at most 0.5 V | 0.402 V | ff_hot | attenuator | schematic |
| attenuator_ratio | 3.88 to 4.12 | 4.014 | ff_hot | attenuator | schematic |
| attenuator_sweep | at most 10 % | 6.5 % | ff_hot | attenuator | schematic |
| aperture_slice | at most 50 ps | 41.8 ps | ss_hot | aperture | schematic |
| buffer_gain | at least 0.9 | 0.954 | ff_hot | buffer | schematic |
| buffer_headroom | at least 0.15 V | 0.26 V | ss_cold | buffer | schematic |
| comparator_delay | at most 1.5 ns | 0.98 ns | ss_hot | comparator | schematic |
| testmode_count, testmode_decisions | 0 | 0 | all four | testmode | schematic |
| aperture_ramp_check | at most 10 % | 23.0 %, missed | ss_hot | aperture_ramp | schematic |

The figures at each corner are in `build/signoff/jelly_strobe/spec/values.csv` after a run, and in the datasheet.

## Use

The project needs the SKY130 kit under `$PDK_ROOT` (sky130A), xschem, ngspice with XSPICE and d_cosim, Icarus Verilog, Tcl 8.6, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Build the netlists and the counter image, then run the main job, the rail reconstruction at the typical corner:

```
make
signoff sim signoff/jelly_strobe.toml reconstruct --corner tt
```

Run the tests of the project's measurement scripts:

```
make test
```

`bash .ci/run` builds everything from a clean tree, runs the tests and `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and their symbols |
| `spice/` | js_core and jelly_strobe, with their estimated wiring |
| `rtl/` | the counter |
| `benches/` | ngspice benches, one deck each |
| `scripts/` | measurements run after the benches (sine fit, step bandwidth, test-mode check) |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | tests of the measurement scripts, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review and design notes |
