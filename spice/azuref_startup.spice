* azuref start-up
.subckt azuref_startup vdd vss pg ctrl sense

* pull-up on sense
xpu0 sense vss pu1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ twenty long narrow units, about 25 nA at tt, well below the sense copy at nominal current
xpu1 pu1 vss pu2 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu2 pu2 vss pu3 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu3 pu3 vss pu4 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu4 pu4 vss pu5 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu5 pu5 vss pu6 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu6 pu6 vss pu7 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu7 pu7 vss pu8 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu8 pu8 vss pu9 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu9 pu9 vss pu10 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu10 pu10 vss pu11 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu11 pu11 vss pu12 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu12 pu12 vss pu13 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu13 pu13 vss pu14 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu14 pu14 vss pu15 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu15 pu15 vss pu16 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu16 pu16 vss pu17 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu17 pu17 vss pu18 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu18 pu18 vss pu19 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu19 pu19 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78

* armed level inverter
xinp armb sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinn armb sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* kick devices
xkpg pg sense vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ weak pg pull-down while sense is high, a few times nominal current, to avoid charging vbias far above its level
xkct ctrl armb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ drives ctrl toward its conducting end, stronger than the amplifier output at low current
.ends azuref_startup
