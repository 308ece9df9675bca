* chopper tail mirror load

.subckt azuref_tail_load in vss

* diode and mirror output, W=2 L=4 each, put in near 0.5 V at 100 nA
xdiode in in vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output drain is held at in because the load has no supply pin, so the
* device stays saturated and shares the current 1:1 with the diode.
xtail in in vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load
cwire in vss 50f

.ends azuref_tail_load
