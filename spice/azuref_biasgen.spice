* azuref bias generator
.subckt azuref_biasgen vdd vss pg vbias

* MD1 tail reference
xpd1_0 nt pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ five pg units, 100 nA
xpd1_1 nt pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd1_2 nt pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd1_3 nt pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd1_4 nt pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmd1 nt nt vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same device as the pair tails

* MD2 feed
xpd2_0 v0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twenty pg units, 400 nA
xpd2_1 v0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd2_2 v0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd2_3 v0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd2_4 v0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd2_5 v0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd2_6 v0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd2_7 v0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd2_8 v0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd2_9 v0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd2_10 v0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd2_11 v0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd2_12 v0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd2_13 v0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd2_14 v0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd2_15 v0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd2_16 v0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd2_17 v0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd2_18 v0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd2_19 v0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* MD2, 15 series units of MR's device
xmd2_0 v0 v0 d1 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ half the stack at twice the current keeps V_OV and quarters the v0 time constant
xmd2_1 d1 v0 d2 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmd2_2 d2 v0 d3 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmd2_3 d3 v0 d4 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmd2_4 d4 v0 d5 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmd2_5 d5 v0 d6 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmd2_6 d6 v0 d7 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmd2_7 d7 v0 d8 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmd2_8 d8 v0 d9 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmd2_9 d9 v0 d10 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmd2_10 d10 v0 d11 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmd2_11 d11 v0 d12 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmd2_12 d12 v0 d13 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmd2_13 d13 v0 d14 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmd2_14 d14 v0 vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58

* pair 1, v0 to v1
xmt1 s1 nt vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 nA tail, copy of MD1
xmi1_0 vdd v0 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input side, 4 fingers
xmi1_1 vdd v0 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmi1_2 vdd v0 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmi1_3 vdd v0 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmo1 v1 v1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ output side, 1 finger at 0.4 of the tail, so eta*V_T*ln 2.7 per pair
xpo1_0 v1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two pg units, 40 nA
xpo1_1 v1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair 2, v1 to v2
xmt2 s2 nt vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 nA tail, copy of MD1
xmi2_0 vdd v1 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmi2_1 vdd v1 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmi2_2 vdd v1 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmi2_3 vdd v1 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmo2 v2 v2 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpo2_0 v2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two pg units, 40 nA
xpo2_1 v2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair 3, v2 to vbias
xmt3_0 s3 nt vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four MD1 copies, 400 nA, so vbias keeps up with the loop
xmt3_1 s3 nt vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt3_2 s3 nt vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt3_3 s3 nt vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmi3_0 vdd v2 s3 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmi3_1 vdd v2 s3 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmi3_2 vdd v2 s3 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmi3_3 vdd v2 s3 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmo3 vbias vbias s3 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpo3_0 vbias pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight pg units, 160 nA
xpo3_1 vbias pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpo3_2 vbias pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpo3_3 vbias pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpo3_4 vbias pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpo3_5 vbias pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpo3_6 vbias pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpo3_7 vbias pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vbias filter
xcf vbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25 $ 1 pF beside 12 pF of MR gates, holds 10 MHz ripple off vbias
.ends azuref_biasgen
