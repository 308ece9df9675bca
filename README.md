# azuref

azuref is a 100 nA resistorless current reference for SKY130, made to bias the chopper instrumentation amplifier of a wearable biopotential chip and its neighbours. It runs from 1.62 to 1.98 V and 0 to 70 C on a rail that it shares with switching microcontroller logic, and it sources three equal currents into nfet tail-mirror inputs.

The core is a beta multiplier whose resistor is a triode nfet_01v8 stack, MR. Two diode-connected subthreshold nfets, MA and MB with K_B/K_A = 4, put eta*V_T*ln 4 (about 45 mV) across MR. A resistorless bias generator drives the gate of MR: a strong-inversion stack of MR's own unit device (MD2) followed by three subthreshold differential pairs. Its output tracks V_TH of MR plus an overdrive that rises slower than T, so the rising overdrive cancels the falling product of mobility and V_T. A five-transistor amplifier forces equal drain voltages on MA and MB, a start-up circuit kicks the loop out of the zero-current state, and a cascoded pfet mirror with a 3-bit trim gives the outputs.

```
                                            trim[2:0]
                                                │
  ┌─────────┐  pg, ctrl ┌───────────┐   pg   ┌──▼───────┐
  │ startup ├──────────►│   core    ├───────►│  mirror  ├──► iout1, iout2, iout3
  │         │◄──────────┤ pg diode  │        └──────────┘
  └─────────┘   sense   │ MA MB MR  │   pg   ┌──────────┐
                        │ pfet pair ├───────►│ biasgen  │
                        │           │◄───────┤ MD1 MD2  │
                        └─┬───┬──▲──┘ vbias  │ 3 pairs  │
                        va│ vb│  │ctrl       └──────────┘
                        ┌─▼───▼──┴─┐
                        │ amp (5T) ├◄── pg (tail bias)
                        └──────────┘
  Every block sits between vdd and vss.
```

## Results

All figures are from the schematic (no layout is extracted yet) and come from `signoff run signoff/azuref.toml`, the run that `make test` and CI make. The same figures came from `.ci/run` on a fresh clone. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| iout_typical, each output at code 4 | 95 to 105 nA | 96.70 nA | | | met |
| iout_trimmed, error at the best code | at most 5 % | 0.62 % | 0.70 % | 1.09 % | met |
| temp_drift, box method over 0 to 70 C | at most 3 % | 1.36 % | 1.57 % | 1.26 % | met |
| temp_drift_typical (stretch) | at most 1 % | 1.36 % | | | missed |
| line_regulation over 1.62 to 1.98 V | at most 1 % | 0.042 % | 0.121 % | 0.099 % | met |
| supply_current | at most 2.5 uA | 1.59 uA | | | met |
| ripple_shift, 50 mVpp at 10 MHz | at most 2 % | 0.15 % | 0.33 % | 0.87 % | met |
| supply_sensitivity at 1 MHz (stretch) | below 10 %/V | 93 %/V | 106 %/V | 80 %/V | missed |
| startup_settle, worst of ramps and ends | at most 200 us | 304 to 865 us | 307 to 919 us | 413 to 802 us | missed, pending |
| startup_alive, output at the end | at least 50 nA | 96.3 nA | 94.3 nA | 98.7 nA | met |
| phase_margin | at least 45 deg | 78.2 deg | 87.0 deg | 65.8 deg | met |
| mismatch_out1, 2, 3, sigma/mean of 30 samples | at most 5 % | 2.28, 2.52, 2.30 % | | | met |
| trim_monotonic | 1 | 1 | 1 | 1 | met |
| trim_range (stretch) | none | 28.3 % | 28.6 % | 28.0 % | reported |
| trim_step (stretch) | none | 4.07 % | 4.36 % | 4.41 % | reported |
| model_agreement | at most 1 % | | | | no model yet, pending |
| core_area, biasgen_area (stretch) | none | | | | no layout yet |


## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, shared with logic |
| vss | ground | |
| trim0, trim1, trim2 | input | static CMOS trim code, binary, code 4 (100b) nominal, about 4 % a step |
| iout1, iout2, iout3 | output | 100 nA sourced into an nfet tail-mirror input at 0.3 to 0.7 V |

## Blocks

| Block | File | Function |
|---|---|---|
| azuref_core | spice/azuref_core.spice | pg diode set by ctrl, branches A and B at 200 nA each, MA, MB, MR, sense copy of branch B |
| azuref_biasgen | spice/azuref_biasgen.spice | MD1 tail reference, MD2 stack, three subthreshold pairs, vbias filter cap |
| azuref_amp | spice/azuref_amp.spice | five-transistor amplifier with pfet inputs on va and vb, output ctrl, 12.8 pF cap_mim_m3_1 |
| azuref_startup | spice/azuref_startup.spice | weak pull-up on sense, kick on pg and ctrl while armed |
| azuref_mirror | spice/azuref_mirror.spice | cascoded pfet outputs with binary trim legs, trim inverters |
| azuref | spice/azuref.spice | top level, wiring only |

Every block is a hand-written SPICE subcircuit of kit devices. The testbenches in benches/ are plain ngspice decks. Each feeds vdd through 10 ohm, ties the trim pins through 1 kohm and loads every output with benches/tail_load.spice. The measurement code in scripts/measure.py (box-method drift, line regulation, ripple mean shift, settling time and trim figures) runs as a post step of its bench and is tested by tests/test_measure.py.

## Use

You need the chip machine image: ngspice 45, the SKY130 PDK under $PDK_ROOT (sky130A), Python 3 with numpy, scipy and pytest, GNU make, and the `signoff` command, which is the project's sign-off tool. `.ci/run` installs the Python packages and checks for the rest.

| Command | What it does |
|---|---|
| `make sim` | runs the op bench at tt and prints the three output currents and the supply current |
| `make test` | runs pytest, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make temp CORNER=ff_hot` | runs one bench at one corner (op, trim, temp, line, ripple, psr, startup, loop) |
| `make overdrive CORNER=tt` | runs the overdrive design bench, which has no row |

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its best figure and reason.

Nothing in azuref is clocked and it contains no synthesised logic, so the logic items of the sign-off (Icarus reset test, the OpenROAD flow and a logic fault) do not apply.

`.ci/run` on a fresh clone with an empty HOME took 492 s for `make test` on an 8-core machine, and its `signoff run` ended in SIGNOFF OPEN with the open items of signoff/pending.
