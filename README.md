# azuref

azuref is a 100 nA resistorless current reference for SKY130, made to bias the chopper instrumentation amplifier of a wearable biopotential chip and its neighbours. It runs from 1.62 to 1.98 V and 0 to 70 C on a rail that it shares with switching microcontroller logic, and it sources three equal currents into nfet tail-mirror inputs.

The core is a beta multiplier whose resistor is a triode nfet_01v8 stack, MR. Two diode-connected subthreshold nfets, MA and MB with K_B/K_A = 4, put eta*V_T*ln 4 (about 45 mV) across MR. A resistorless bias generator drives the gate of MR: a strong-inversion stack of MR's own unit device (MD2) followed by three subthreshold differential pairs. Its output tracks V_TH of MR plus an overdrive that rises slower than T, so the rising overdrive cancels the falling product of mobility and V_T. A five-transistor amplifier forces equal drain voltages on MA and MB. The start-up arms on a dead core and runs as a timeline: it pulls pg toward a target near nominal current, lifts vbias with a follower and holds ctrl on a diode fed from a small copy of the core's own law, stops the boost on a timer paced by the core current, lets the bias generator relax for a second timer and then leaves ctrl to the amplifier, which runs from power-up. If a brown-out later brings the rail within about 0.4 V of vbias, the start-up re-arms and runs again. A cascoded pfet mirror with a 3-bit trim gives the outputs.

```
                                            trim[2:0]
                                                │
  ┌─────────┐  ctrl     ┌───────────┐   pg   ┌──▼───────┐
  │ startup ├──────────►│   core    ├───────►│  mirror  ├──► iout1, iout2, iout3
  │ release │◄──────────┤ pg diode  │        └──────────┘
  │ sense   │  pg, va,  │ MA MB MR  │   pg   ┌──────────┐
  │ hold    │  vbias    │ pfet pair ├───────►│ biasgen  │
  └────┬────┘           │           │◄───────┤ MD1 MD2  │
       │hold            └─┬───┬──▲──┘ vbias  │ 3 pairs  │
       │                va│ vb│  │ctrl       └──────────┘
       │                ┌─▼───▼──┴─┐
       └───────────────►│ amp (5T) ├◄── pg (tail bias)
                        └──────────┘
  Every block sits between vdd and vss.
```

doc/datasheet.rst is the user guide: pins, operating conditions, every figure at each corner, the typical curves, the output noise, the Verilog-A model and application notes.

## Results

Every figure below comes from run Q2, the sign-off run of signoff/azuref.toml that `.ci/run` made through `make test` on a fresh clone of commit 86ca89b with an empty HOME on 2026-12-26. The core and the bias generator are their extracted layouts (capacitance only) and the amplifier, start-up and mirror are their schematics with estimated wire loads. signoff calls such a row "on the schematic", because three blocks have no layout. Corners: tt is 27 C and 1.8 V, ss_cold is ss, 0 C, 1.62 V with high R and C, and ff_hot is ff, 70 C, 1.98 V with low R and C. The start-up rows cover the 1 us and 1 ms ramps to 1.62 and 1.98 V, free and with ctrl held low until the rail reaches 1.62 V. startup_settle_slow_hot runs the same cases with ss transistors and the passives of ss_cold at 70 C. The step-start rows come from a 1 us ramp to 1.62 V and a step to 1.98 V in 1 us at 21 us, at every corner.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| iout_typical | 95 to 105 nA | 100.50 nA |  |  | core and bias generator extracted | met |
| iout_trimmed | at most 5 % | 0.50 % | 0.51 % | 2.04 % | core and bias generator extracted | met |
| temp_drift | at most 3 % | 0.95 % | 1.00 % | 0.90 % | core and bias generator extracted | met |
| temp_drift_typical (stretch) | at most 1 % | 0.95 % |  |  | core and bias generator extracted | met, gates nothing |
| line_regulation | at most 1 % | 0.059 % | 0.016 % | 0.076 % | core and bias generator extracted | met |
| supply_current | at most 2.5 uA | 2.18 uA |  |  | core and bias generator extracted | met |
| ripple_shift | at most 2 % | 0.162 % | 0.161 % | 0.141 % | core and bias generator extracted | met |
| supply_sensitivity (stretch) | at most 10 %/V | 86.3 %/V | 97.9 %/V | 75.3 %/V | core and bias generator extracted | missed, gates nothing |
| startup_settle | at most 200 us | 69.3 to 114.0 us | 69.8 to 117.9 us | 83.9 to 132.1 us | core and bias generator extracted | met |
| startup_settle_slow_hot (own row) | at most 200 us |  | 80.4 to 124.8 us at 70 C |  | core and bias generator extracted | met |
| startup_alive | at least 50 nA | 100.46 to 100.52 nA | 99.47 to 99.48 nA | 102.43 to 102.50 nA | core and bias generator extracted | met |
| startup_dead (own row) | at most 10 us | 0.00 to 3.55 us | 0.00 to 4.50 us | 0.00 to 2.80 us | core and bias generator extracted | met |
| startup_peak (own row) | at most 200 nA | 119.5 to 143.9 nA | 112.6 to 136.1 nA | 128.2 to 150.4 nA | core and bias generator extracted | met |
| handover_held_error (own row) | at most 4 % | 1.06 to 10.6 % | 1.55 to 6.01 % | 1.69 to 16.4 % | core and bias generator extracted | out of reach, in signoff/pending |
| handover_vbias_error (own row) | at most 1 mV | 3.0 to 37.5 mV | 1.9 to 21.0 mV | 6.0 to 94.6 mV | core and bias generator extracted | out of reach, in signoff/pending |
| handover_vba_error (own row) | at most 0.6 mV | 2.33 to 3.36 mV | 0.67 to 1.28 mV | 1.49 to 15.2 mV | core and bias generator extracted | out of reach, in signoff/pending |
| handover_release_step (own row) | at most 1 % | 0.03 to 0.59 % | 0.09 to 0.61 % | 0.20 to 0.54 % | core and bias generator extracted | met |
| step_start_settle (own row) | at most 200 us | 111.1 us | 128.0 us | 97.0 us | core and bias generator extracted | met |
| step_start_dead, step_start_peak (own rows) | at most 10 us, 200 nA | 3.55 us, 145.9 nA | 4.50 us, 136.1 nA | 2.80 us, 152.9 nA | core and bias generator extracted | met |
| step_start_held_error, step_start_release_step (own rows) | at most 4 %, 1 % | 1.08 %, 0.41 % | 3.10 %, 0.42 % | 1.72 %, 0.33 % | core and bias generator extracted | met |
| step_start_vbias_error, step_start_vba_error (own rows) | at most 1 mV, 0.6 mV | 9.98 mV, 3.26 mV | 8.95 mV, 0.76 mV | 10.9 mV, 6.11 mV | core and bias generator extracted | out of reach, in signoff/pending |
| phase_margin | at least 45 deg | 77.5 deg | 84.8 deg | 62.4 deg | core and bias generator extracted | met |
| phase_margin_release (own row) | at least 45 deg | 78.7 deg, 97.4 nA | 85.4 deg, 96.2 nA | 64.7 deg, 98.6 nA | core and bias generator extracted | met |
| phase_margin_low (own row) | at least 45 deg | 83.8 deg | 87.4 deg | 75.4 deg | core and bias generator extracted | met |
| step_recover (own row, stretch) | no limit | 65.0 us | 71.8 us | 59.9 us | core and bias generator extracted | measured |
| disturb_recover (own row) | at most 150 us | 33.2 to 93.1 us | 0.0 to 87.0 us | 38.3 to 120.7 us | core and bias generator extracted | met |
| disturb_rearm_step (own row) | 0 | 0 | 0 | 0 | core and bias generator extracted | met |
| operating current of the temp, trim, psr, loop, handover and noise benches (own rows) | 90 to 115 nA | 100.50 to 100.51 nA | 99.48 to 99.49 nA | 102.45 to 102.46 nA | core and bias generator extracted | met |
| their operating point against the power-up (own rows) | at most 0.1 % | 0.0003 to 0.0004 % | 0.0003 to 0.0004 % | 0.0003 to 0.0009 % | core and bias generator extracted | met |
| temp_walk_step (own row) | at most 2 % | 0.155 % | 0.159 % | 0.150 % | core and bias generator extracted | met |
| mismatch_out1 to 3 | sigma/mean at most 0.05 | 0.024, 0.025, 0.025 | | | core and bias generator extracted, 30 samples | met |
| trim_monotonic | 1 | 1 | 1 | 1 | core and bias generator extracted | met |
| trim_range (stretch) | no limit | 28.3 % | 28.3 % | 27.9 % | core and bias generator extracted | measured |
| trim_step (stretch) | no limit | 4.05 % | 4.08 % | 4.39 % | core and bias generator extracted | measured |
| core_area (stretch) | no limit | 14,439 um2 | | | layout | measured |
| biasgen_area (stretch) | no limit | 22,427 um2 | | | layout | measured |
| output_noise (own row, stretch) | no limit | 30.7 pA | 33.4 pA | 27.2 pA | core and bias generator extracted | measured, rms over 0.5 to 100 Hz from .noise |
| model_agreement | at most 1 % | 0.031 % | 0.030 % | 0.031 % | Verilog-A model against extracted | met |
| model_drift (own row) | at most 3 % | 0.93 % | 0.98 % | 0.88 % | Verilog-A model | met |
| temp_drift_extracted, core run | at most 3 % | 0.95 % | 1.00 % | 0.90 % | core extracted, other blocks schematic | met, SIGNOFF PASS |
| temp_drift_extracted, bias generator run | at most 3 % | 0.95 % | 1.00 % | 0.90 % | bias generator extracted, other blocks schematic | met, SIGNOFF PASS |
| DRC and LVS, core and bias generator | zero errors, match | pass | | | layout | met |

No release has been cut. `signoff run signoff/azuref.toml` ends in SIGNOFF OPEN, and `signoff run --release` fails, because signoff/pending holds an item that the sign-off reads and that is not out of reach: the planted MD2 feed fault is not shown caught, since in its faulted copy the model bench's trim deck at tt falls back to ngspice's transient operating point, so model_drift gives no value there (run Q2). The five hand-over rows that are still missed stand out of reach after the four recorded attempts (Hand-over attempt 1 to 4), which may stand at a release. The start-up settles within 132.1 us in every sign-off case, within 124.8 us at ss and 70 C and within 128.0 us with the rail step. The release's bar for the start-up under mismatch is met: the 80 samples of `make startup-mismatch` on 86ca89b (ss and ff at 0 and 70 C, both supply ends) settle within 183.6 us and peak at most 182.3 nA.

Faults: the swapped amplifier inputs fail iout_typical (30.6 nA in run Q2), and the dropped MR unit fails LVS in the core configuration. MD2 fed from five pg units instead of twenty is not shown caught (above). `make startup-mismatch` and `make crossings` were run on 86ca89b, and `make dip` last on 2ced74f, before the present hold. All three are recorded in the Design notes.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, shared with logic |
| vss | ground | |
| trim0, trim1, trim2 | input | static CMOS trim code, binary, code 4 (100b) nominal, about 4 % a step |
| iout1, iout2, iout3 | output | 100 nA sourced into an nfet tail-mirror input at 0.3 to 0.7 V |

## Blocks

| Block | File | Drawn | Function |
|---|---|---|---|
| azuref_core | spice/azuref_core.spice | layout/azuref_core.tcl | pg diode set by ctrl, branches A and B at 200 nA each, MA, MB, MR |
| azuref_biasgen | spice/azuref_biasgen.spice | layout/azuref_biasgen.tcl | MD1 tail reference, 15-unit MD2 stack at 400 nA, three subthreshold pairs, vbias filter cap |
| azuref_amp | spice/azuref_amp.spice | | five-transistor amplifier with pfet inputs on va and vb, output ctrl, 6.4 pF cap_mim_m3_1, running from power-up |
| azuref_startup | spice/azuref_startup.spice | | alive sense (copy of branch A over MR-like devices), pg pull-down toward a boost target, vbias follower, held ctrl level from a small copy of the core's law (a weak-inversion pair over a triode stack) with its kick, boost and relax timers, hold and boost outputs, re-arm on a collapsed bias with its pgood latch |
| azuref_mirror | spice/azuref_mirror.spice | | cascoded pfet outputs with binary trim legs, trim inverters |
| azuref | spice/azuref.spice | | top level, wiring only, includes the five blocks |

Every block is a hand-written SPICE subcircuit of kit devices. The core and the bias generator are drawn by short Magic Tcl scripts that place the kit's device generators and draw each wire: MA and MB in one common-centroid array with dummies, the pg diode and the two branch pfet groups interdigitated, MR and MD2 as rows of one orientation, and each differential pair common-centroid with its tails. `make layout` writes build/layout/*.gds, which is never committed. The pictures doc/azuref_core_layout.png and doc/azuref_biasgen_layout.png are made from those files by doc/layout_png.py with the klayout module.

The testbenches in benches/ are plain ngspice decks. Each feeds vdd through 10 ohm, ties the trim pins through 1 kohm and loads every output with benches/tail_load.spice. The startup bench also prints the state at the hand-over (the output, vbias and vb - va against their settled values, 0.5 us before hold falls, and the output's step over the release) and the peak supply current. The startup_step bench steps the rail from 1.62 to 1.98 V during the boost, the step bench steps the amplifier's input offset by 2 mV once the reference has settled, the disturb bench applies dips, a move to 1.62 V and steps of the rail, and the dip bench (outside CI) applies one dip of a given depth and width.

A self-biased reference has a dead-core solution besides its working one, so every bench that solves an operating point (temp, trim, psr, loop, handover, noise) first powers the reference up for 0.6 ms in the same deck. benches/settled.spice gives nodesets for every node with a second stable state, and benches/powerup.spice moves the analog ones to the end of the power-up. The bench then prints the operating current and its largest difference from the power-up (outputs and supply current), and own rows hold the current to 90 to 115 nA and the difference to 0.1 % at every corner, so that a false state fails instead of giving a figure. The temp bench then walks 0 to 70 C by 5 C, each point an operating point from nodesets of the point before it, and prints the largest step between neighbouring points, which an own row holds to 2 %. The trim bench solves one operating point a code. The line bench keeps its slow supply ramp in a transient. The loop and handover benches open the amplifier loop in benches/open_loop.spice, which is closed for the power-up. The supply current and the mismatch rows still come from the op bench's power-up transient, because a latch can rest between its levels in an operating point.

The measurement code in scripts/measure.py (box-method drift, line regulation, ripple mean shift, settling time and trim figures) runs as a post step of its bench and is tested by tests/test_measure.py.

model/azuref.va is the Verilog-A model of the whole reference, compiled by OpenVAF. It has the top level's pins and gives each output's current from a nominal value, a quadratic in temperature, a line term, a gain for each trim code and a mean shift that grows with the mean square of the supply ripple, plus its own supply current. The `model` bench is a command bench, scripts/model_run.py, which at each corner runs the op, trim and ripple decks on the five blocks (core and bias generator extracted), fits the model's parameters with scripts/model_fit.py, compiles and runs the model in benches/model.spice, and compares it with transistor runs at 10, 35 and 60 C, which the fit does not use. The fit code is tested by tests/test_model_fit.py. See doc/datasheet.rst for its use.

## Use

You need the chip machine image: ngspice 45, OpenVAF, Magic 8.3, the SKY130 PDK under $PDK_ROOT (sky130A), Python 3 with numpy, scipy and pytest, GNU make, and the `signoff` command, which is the project's sign-off tool. `.ci/run` installs the Python packages and checks for the rest.

| Command | What it does |
|---|---|
| `make sim` | draws the layouts if they are missing, then runs the op bench at tt and prints the three output currents and the supply current |
| `make layout` | draws the core and the bias generator into build/layout |
| `make test` | runs pytest, draws the layouts, then `signoff run` on every configuration in signoff/ side by side (the drawn blocks on two cores each, at a lower priority), then prints each log and signoff/pending |
| `make release` | draws the layouts, then `signoff run --release` on every configuration in the same way |
| `make temp CORNER=ff_hot` | runs one bench at one corner (op, trim, temp, line, ripple, psr, startup, startup_step, disturb, step, loop, handover, noise) |
| `make startup-mismatch` | runs the startup bench with 10 mismatch samples with ss and ff transistors at 0 and 70 C, 1 us ramp, both supply ends, outside CI |
| `make dip` | runs the dip bench at ss_cold and ff_hot for dips to 0.6, 0.9, 1.0 and 1.3 V of 2, 20 and 50 us, outside CI |
| `make overdrive CORNER=tt` | runs the overdrive design bench, which has no row |
| `make crossings` | runs op, loop, handover and startup once at the crossings of the supply, temperature and process ranges, then startup at tt, ss and ff over 0 and 70 C and 1.62 and 1.98 V, outside CI |
| `make model CORNER=tt` | fits the Verilog-A model at one corner and compares it with the transistors |
| `make model-sweep` | fits the model at the three corners, then runs it over 0 to 70 C in 1 C steps, 1.62 to 1.98 V in 10 mV steps, every trim code and 1 to 100 mVpp of ripple, outside CI |
| `make plots RUN="..."` | draws the datasheet plots in doc/plots from the last sign-off run, naming that run on each; needs matplotlib, which CI does not install |

There are three configurations. signoff/azuref.toml holds every row of the specification on the whole reference, with the core and the bias generator simulated from their extracted layouts (capacitance only) and the other blocks from their schematics. signoff/azuref_core.toml and signoff/azuref_biasgen.toml each hold one drawn block, its DRC and LVS, and the drift row on that block extracted. The planted faults are listed as `[[fault]]` entries: swapped amplifier inputs and MD2 fed from five pg units in its schematic and layout alike (signoff/azuref.toml), and a dropped MR unit in the core layout (signoff/azuref_core.toml).

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its best figure and reason.

Two parts of the specification are not built yet: the start-up trim search and the second 10 nA range, which it places in later releases. The trim search brings the first logic, and with it the logic items of the sign-off (a self-checking testbench, an Icarus reset test that fails on any unknown output, the kit's stock OpenROAD flow and a planted logic fault). Each of these parts stands as its own row in signoff/pending, under a key with no colon, until it lands.

`.ci/run` on a fresh clone of 86ca89b with an empty HOME (run Q2) passed on 2026-12-26 on an 8-core machine in 25 min 37 s. Its whole-reference spec check took 1,192 s and its faults check 310 s, with the drawn blocks' spec checks (940 and 996 s) running beside them at a lower priority. Its longest runs were the drawn blocks' temperature walks at tt (935 and 991 s) and the start-up runs with the 1 ms ramp at ss and 70 C (408 and 495 s) and at ff_hot (452 and 460 s).
