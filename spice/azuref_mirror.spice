* azuref output mirror

.subckt azuref_mirror vdd vss pg trim0 trim1 trim2 iout1 iout2 iout3 casdown

* trim inverters, shared by the three outputs
xinvp0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, long for low leakage
xinvn0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, long for low leakage
xinvp1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode bias
* The narrow four-high diode runs about 0.25 V above the VSG of the wide
* cascodes, so every pg leg keeps that much VSD while the outputs still
* reach vdd - 0.5 V at ss and 0 C.
xbiasmirror0 nbias pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pg density, two 16 nA units, so the cascode gate settles within a few us of pg
xbiasmirror1 nbias pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbiasdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, weak inversion at 32 nA
* cascode gate pulled low while the start-up boosts
* casdown sits at a ctrl-unit diode level only while the start-up boosts,
* so the pull-down stays off during the supply ramp and no displacement
* current reaches the outputs.
xcasdown cascode_gate casdown vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a fifth of a ctrl unit, about 80 nA at tt
xbiassink cascode_gate nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with the diode
xgatediode1 gate_stack1 cascode_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=7.9 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ narrow and long for a high VSG at 32 nA
xgatediode2 gate_stack2 cascode_gate gate_stack1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=7.9 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgatediode3 gate_stack3 cascode_gate gate_stack2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=7.9 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgatediode4 cascode_gate cascode_gate gate_stack3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=7.9 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output 1
* Stacks of L=5 units carry more than 1/n of a unit in the kit model, so
* the stack widths are fitted in simulation rather than set to one unit.
xmain1_1 sum1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.26 l=5 ad=3.265 as=3.265 pd=23.1 ps=23.1 $ 84 nA in four, 225 um2 for 1% matching to the core, W set for 100 nA at tt
xmain1_2 sum1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.26 l=5 ad=3.265 as=3.265 pd=23.1 ps=23.1
xmain1_3 sum1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.26 l=5 ad=3.265 as=3.265 pd=23.1 ps=23.1
xmain1_4 sum1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.26 l=5 ad=3.265 as=3.265 pd=23.1 ps=23.1
xbit2_1 leg2_1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.46 l=5 ad=2.453 as=2.453 pd=17.5 ps=17.5 $ single unit, 16 nA
xswitch2_1 sum1 trimb2 leg2_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain switch, keeps pg unswitched
xbit1_1_1 stack1_1_1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=9.83 l=5 ad=2.851 as=2.851 pd=20.24 ps=20.24 $ three-high, 8 nA, W fitted to the stack
xbit1_1_2 stack1_1_2 pg stack1_1_1 vdd sky130_fd_pr__pfet_01v8 w=9.83 l=5 ad=2.851 as=2.851 pd=20.24 ps=20.24
xbit1_1_3 leg1_1 pg stack1_1_2 vdd sky130_fd_pr__pfet_01v8 w=9.83 l=5 ad=2.851 as=2.851 pd=20.24 ps=20.24
xswitch1_1 sum1 trimb1 leg1_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit0_1_1 stack0_1_1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=7.36 l=5 ad=2.134 as=2.134 pd=15.3 ps=15.3 $ five-high, 4 nA, W kept above the 7 um bin edge
xbit0_1_2 stack0_1_2 pg stack0_1_1 vdd sky130_fd_pr__pfet_01v8 w=7.36 l=5 ad=2.134 as=2.134 pd=15.3 ps=15.3
xbit0_1_3 stack0_1_3 pg stack0_1_2 vdd sky130_fd_pr__pfet_01v8 w=7.36 l=5 ad=2.134 as=2.134 pd=15.3 ps=15.3
xbit0_1_4 stack0_1_4 pg stack0_1_3 vdd sky130_fd_pr__pfet_01v8 w=7.36 l=5 ad=2.134 as=2.134 pd=15.3 ps=15.3
xbit0_1_5 leg0_1 pg stack0_1_4 vdd sky130_fd_pr__pfet_01v8 w=7.36 l=5 ad=2.134 as=2.134 pd=15.3 ps=15.3
xswitch0_1 sum1 trimb0 leg0_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode1 iout1 cascode_gate sum1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide and short, low VSG in weak inversion

* output 2
xmain2_1 sum2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.26 l=5 ad=3.265 as=3.265 pd=23.1 ps=23.1 $ 84 nA in four, 225 um2 for 1% matching to the core, W set for 100 nA at tt
xmain2_2 sum2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.26 l=5 ad=3.265 as=3.265 pd=23.1 ps=23.1
xmain2_3 sum2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.26 l=5 ad=3.265 as=3.265 pd=23.1 ps=23.1
xmain2_4 sum2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.26 l=5 ad=3.265 as=3.265 pd=23.1 ps=23.1
xbit2_2 leg2_2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.46 l=5 ad=2.453 as=2.453 pd=17.5 ps=17.5 $ single unit, 16 nA
xswitch2_2 sum2 trimb2 leg2_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain switch, keeps pg unswitched
xbit1_2_1 stack1_2_1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=9.83 l=5 ad=2.851 as=2.851 pd=20.24 ps=20.24 $ three-high, 8 nA, W fitted to the stack
xbit1_2_2 stack1_2_2 pg stack1_2_1 vdd sky130_fd_pr__pfet_01v8 w=9.83 l=5 ad=2.851 as=2.851 pd=20.24 ps=20.24
xbit1_2_3 leg1_2 pg stack1_2_2 vdd sky130_fd_pr__pfet_01v8 w=9.83 l=5 ad=2.851 as=2.851 pd=20.24 ps=20.24
xswitch1_2 sum2 trimb1 leg1_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit0_2_1 stack0_2_1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=7.36 l=5 ad=2.134 as=2.134 pd=15.3 ps=15.3 $ five-high, 4 nA, W kept above the 7 um bin edge
xbit0_2_2 stack0_2_2 pg stack0_2_1 vdd sky130_fd_pr__pfet_01v8 w=7.36 l=5 ad=2.134 as=2.134 pd=15.3 ps=15.3
xbit0_2_3 stack0_2_3 pg stack0_2_2 vdd sky130_fd_pr__pfet_01v8 w=7.36 l=5 ad=2.134 as=2.134 pd=15.3 ps=15.3
xbit0_2_4 stack0_2_4 pg stack0_2_3 vdd sky130_fd_pr__pfet_01v8 w=7.36 l=5 ad=2.134 as=2.134 pd=15.3 ps=15.3
xbit0_2_5 leg0_2 pg stack0_2_4 vdd sky130_fd_pr__pfet_01v8 w=7.36 l=5 ad=2.134 as=2.134 pd=15.3 ps=15.3
xswitch0_2 sum2 trimb0 leg0_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode2 iout2 cascode_gate sum2 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide and short, low VSG in weak inversion

* output 3
xmain3_1 sum3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.26 l=5 ad=3.265 as=3.265 pd=23.1 ps=23.1 $ 84 nA in four, 225 um2 for 1% matching to the core, W set for 100 nA at tt
xmain3_2 sum3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.26 l=5 ad=3.265 as=3.265 pd=23.1 ps=23.1
xmain3_3 sum3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.26 l=5 ad=3.265 as=3.265 pd=23.1 ps=23.1
xmain3_4 sum3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.26 l=5 ad=3.265 as=3.265 pd=23.1 ps=23.1
xbit2_3 leg2_3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=8.46 l=5 ad=2.453 as=2.453 pd=17.5 ps=17.5 $ single unit, 16 nA
xswitch2_3 sum3 trimb2 leg2_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain switch, keeps pg unswitched
xbit1_3_1 stack1_3_1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=9.83 l=5 ad=2.851 as=2.851 pd=20.24 ps=20.24 $ three-high, 8 nA, W fitted to the stack
xbit1_3_2 stack1_3_2 pg stack1_3_1 vdd sky130_fd_pr__pfet_01v8 w=9.83 l=5 ad=2.851 as=2.851 pd=20.24 ps=20.24
xbit1_3_3 leg1_3 pg stack1_3_2 vdd sky130_fd_pr__pfet_01v8 w=9.83 l=5 ad=2.851 as=2.851 pd=20.24 ps=20.24
xswitch1_3 sum3 trimb1 leg1_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit0_3_1 stack0_3_1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=7.36 l=5 ad=2.134 as=2.134 pd=15.3 ps=15.3 $ five-high, 4 nA, W kept above the 7 um bin edge
xbit0_3_2 stack0_3_2 pg stack0_3_1 vdd sky130_fd_pr__pfet_01v8 w=7.36 l=5 ad=2.134 as=2.134 pd=15.3 ps=15.3
xbit0_3_3 stack0_3_3 pg stack0_3_2 vdd sky130_fd_pr__pfet_01v8 w=7.36 l=5 ad=2.134 as=2.134 pd=15.3 ps=15.3
xbit0_3_4 stack0_3_4 pg stack0_3_3 vdd sky130_fd_pr__pfet_01v8 w=7.36 l=5 ad=2.134 as=2.134 pd=15.3 ps=15.3
xbit0_3_5 leg0_3 pg stack0_3_4 vdd sky130_fd_pr__pfet_01v8 w=7.36 l=5 ad=2.134 as=2.134 pd=15.3 ps=15.3
xswitch0_3 sum3 trimb0 leg0_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode3 iout3 cascode_gate sum3 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide and short, low VSG in weak inversion

* estimated wire loads
* Every port and every net that reaches all three outputs is loaded with
* half the perimeter of the planned 1,500 um2 square of minimum-width metal1
* (38.7 um a side, 77.5 um of wire). Metal1 over substrate is 0.0848 fF/um
* at 0.14 um width, from the nominal values in the kit's Magic extraction
* rules (25.78 aF/um2 area plus 40.57 aF/um fringe on each edge). Remove
* these once the block is drawn, because its extracted netlist then carries
* the real wiring.
cwire_pg pg vss 6.6f
cwire_trim0 trim0 vss 6.6f
cwire_trim1 trim1 vss 6.6f
cwire_trim2 trim2 vss 6.6f
cwire_iout1 iout1 vss 6.6f
cwire_iout2 iout2 vss 6.6f
cwire_iout3 iout3 vss 6.6f
cwire_trimb0 trimb0 vss 6.6f
cwire_trimb1 trimb1 vss 6.6f
cwire_trimb2 trimb2 vss 6.6f
cwire_cascode_gate cascode_gate vss 6.6f
cwire_casdown casdown vss 6.6f
.ends azuref_mirror
