* azuref error amplifier
.subckt azuref_amp vdd vss inp inn out pbias

* tail
xpt0 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two pg units, 40 nA
xpt1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair
xp1 dn inp tail vdd sky130_fd_pr__pfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ W/L 8, weak inversion; 200 um2 for offset
xp2 out inn tail vdd sky130_fd_pr__pfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror load
xn1 dn dn vss vss sky130_fd_pr__nfet_01v8 w=7 l=10 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ L 10 keeps the mirror pole near 100 kHz
xn2 out dn vss vss sky130_fd_pr__nfet_01v8 w=7 l=10 ad=2.03 as=2.03 pd=14.58 ps=14.58

* balanced output pull-down
xps nsb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one pg unit, 20 nA
xns nsb nsb vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xns1 dn nsb ns1 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ two units in series, about 10 nA each side
xns1b ns1 nsb vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xns2 out nsb ns2 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xns2b ns2 nsb vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58

* compensation
xcc out vss sky130_fd_pr__cap_mim_m3_1 w=56.6 l=56.6 $ 6.4 pF dominant pole on ctrl, 6.9 to 11.5 kHz crossover, 62.9 degrees at ff_hot (loop bench)

* estimated wire loads
* Every port and every net that spans the block is loaded with half the
* perimeter of the planned square of minimum-width metal1. The square holds
* the 56.6 um MIM and 700 um2 of devices (62.5 um a side, 125 um of wire).
* Metal1 over substrate is 0.0848 fF/um at 0.14 um width, from the nominal
* values in the kit's Magic extraction rules (25.78 aF/um2 area plus
* 40.57 aF/um fringe on each edge). Remove these once the block is drawn,
* because its extracted netlist then carries the real wiring.
cwire_inp inp vss 10.6f
cwire_inn inn vss 10.6f
cwire_out out vss 10.6f
cwire_pbias pbias vss 10.6f
cwire_tail tail vss 10.6f
cwire_dn dn vss 10.6f
cwire_nsb nsb vss 10.6f
.ends azuref_amp
