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

Every figure comes from `signoff sim signoff/jelly_strobe.toml BENCH --corner CORNER` on the schematic view (leaf cells as transistors, estimated wire loads, junction areas). Nothing is extracted yet, because the core is not drawn, and the real-number model is not built. Rows that the specification states on the extracted core are therefore met on the schematic only, and they stay open in `signoff/pending` until the layout exists.

| Row | Limit | Figure | Bench | Corner | View |
|---|---|---|---|---|---|
| reconstruct_typical | 0.9 to 1.1 | 1.014 | reconstruct | tt | schematic |
| reconstruct_wide_strobe (6 ns strobe) | 0.9 to 1.1 | 1.010 | reconstruct | tt | schematic |
| bandwidth | at least 1 GHz | see `signoff/pending` | bandwidth | tt | schematic |
| droop | at most 2 mV | 0.63 mV | droop | ff_hot | schematic |
| noise | at most 1.5 mV | 1.21 mV | noise | tt, 100 C | schematic, estimate |
| offset (sigma of 30) | at most 6 mV | 4.19 mV | offset | tt | schematic |
| power | at most 1 mW | 0.584 mW | power | tt | schematic |
| highpass_corner | at most 100 kHz | 37.6 kHz | attenuator | tt | schematic |
| hold_level | at most 0.5 V | 0.402 V | attenuator | tt | schematic |
| attenuator_ratio | 3.88 to 4.12 | 4.000 | attenuator | tt | schematic |
| testmode_count | 0 | 0 | testmode | tt | schematic |

The figures at the other corners are in `spec/table.md` of each run and in the datasheet.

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
