# azuref

azuref is a 100 nA resistorless current reference for SKY130, made to bias the chopper instrumentation amplifier of a wearable biopotential chip and its neighbours. It runs from 1.62 to 1.98 V and 0 to 70 C on a rail that it shares with switching microcontroller logic, and it sources three equal currents into nfet tail-mirror inputs.

The core is a beta multiplier whose resistor is a triode nfet_01v8 stack, MR. Two diode-connected subthreshold nfets, MA and MB with K_B/K_A = 4, put eta*V_T*ln 4 (about 45 mV) across MR. A resistorless bias generator drives the gate of MR: a strong-inversion stack of MR's own unit device (MD2) followed by three subthreshold differential pairs. Its output tracks V_TH of MR plus an overdrive that rises slower than T, so the rising overdrive cancels the falling product of mobility and V_T. A five-transistor amplifier forces equal drain voltages on MA and MB. The start-up arms on a dead core, switches the amplifier off and holds ctrl at a level that runs the core just above nominal, and hands over once a copy of branch A shows that MR conducts at its working resistance. A cascoded pfet mirror with a 3-bit trim gives the outputs.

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

## Results

RESULTS_TABLE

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
| azuref_amp | spice/azuref_amp.spice | | five-transistor amplifier with pfet inputs on va and vb, output ctrl, 6.4 pF cap_mim_m3_1, switched off by hold |
| azuref_startup | spice/azuref_startup.spice | | release sense (copy of branch A over MR-like devices), hold level and pg boost for ctrl, hold output |
| azuref_mirror | spice/azuref_mirror.spice | | cascoded pfet outputs with binary trim legs, trim inverters |
| azuref | spice/azuref.spice | | top level, wiring only, includes the five blocks |

Every block is a hand-written SPICE subcircuit of kit devices. The core and the bias generator are drawn by short Magic Tcl scripts that place the kit's device generators and draw each wire: MA and MB in one common-centroid array with dummies, the pg diode and the two branch pfet groups interdigitated, MR and MD2 as rows of one orientation, and each differential pair common-centroid with its tails. `make layout` writes build/layout/*.gds, which is never committed. The pictures doc/azuref_core_layout.png and doc/azuref_biasgen_layout.png are made from those files by doc/layout_png.py with the klayout module.

The testbenches in benches/ are plain ngspice decks. Each feeds vdd through 10 ohm, ties the trim pins through 1 kohm and loads every output with benches/tail_load.spice. The measurement code in scripts/measure.py (box-method drift, line regulation, ripple mean shift, settling time and trim figures) runs as a post step of its bench and is tested by tests/test_measure.py.

## Use

You need the chip machine image: ngspice 45, Magic 8.3, the SKY130 PDK under $PDK_ROOT (sky130A), Python 3 with numpy, scipy and pytest, GNU make, and the `signoff` command, which is the project's sign-off tool. `.ci/run` installs the Python packages and checks for the rest.

| Command | What it does |
|---|---|
| `make sim` | runs the op bench at tt and prints the three output currents and the supply current |
| `make layout` | draws the core and the bias generator into build/layout |
| `make test` | runs pytest, draws the layouts, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make temp CORNER=ff_hot` | runs one bench at one corner (op, trim, temp, line, ripple, psr, startup, loop) |
| `make overdrive CORNER=tt` | runs the overdrive design bench, which has no row |
| `make crossings` | runs op, loop and startup once at the crossings of the supply, temperature and process ranges, outside CI |

There are three configurations. signoff/azuref.toml holds every row of the specification on the whole reference, with the core and the bias generator simulated from their extracted layouts (capacitance only) and the other blocks from their schematics. signoff/azuref_core.toml and signoff/azuref_biasgen.toml each hold one drawn block, its DRC and LVS, and the drift row on that block extracted. The planted faults are listed as `[[fault]]` entries: swapped amplifier inputs (signoff/azuref.toml) and a dropped MR unit in the core layout (signoff/azuref_core.toml).

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its best figure and reason.

Nothing in azuref is clocked and it contains no synthesised logic, so the logic items of the sign-off (Icarus reset test, the OpenROAD flow and a logic fault) do not apply.

CI_TIME
