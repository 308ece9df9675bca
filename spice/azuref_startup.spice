* azuref start-up
.subckt azuref_startup vdd vss pg ctrl vbias va hold casdown

* arming leak on sense
xpu0 sense vss pu1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ forty long units, 12 to 27 nA, arm a dead core and set the re-arm floor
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
xpu19 pu19 vss pu20 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu20 pu20 vss pu21 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu21 pu21 vss pu22 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu22 pu22 vss pu23 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu23 pu23 vss pu24 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu24 pu24 vss pu25 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu25 pu25 vss pu26 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu26 pu26 vss pu27 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu27 pu27 vss pu28 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu28 pu28 vss pu29 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu29 pu29 vss pu30 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu30 pu30 vss pu31 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu31 pu31 vss pu32 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu32 pu32 vss pu33 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu33 pu33 vss pu34 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu34 pu34 vss pu35 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu35 pu35 vss pu36 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu36 pu36 vss pu37 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu37 pu37 vss pu38 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu38 pu38 vss pu39 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu39 pu39 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xcarm sense vdd sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 $ 0.6 pF lifts sense past the inverter threshold on a fast ramp

* pull-up in ratio to the core current
xpg0 sense pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ three pg units, 0.3 of branch A
xpg1 sense pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpg2 sense pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* alive sense, copy of branch A over MR-like devices
* The copy outruns the pull-up only while its MR-like devices drop less
* than about eta*V_T, so sense stays high while vbias lags the current.
xcopy0 sense va rs0 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ six MA fingers, gate on va, which stays low while MR is off
xcopy1 sense va rs0 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcopy2 sense va rs0 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcopy3 sense va rs0 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcopy4 sense va rs0 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcopy5 sense va rs0 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrs0 rs0 vbias rs1 vss sky130_fd_pr__nfet_01v8 w=1.75 l=5 ad=0.51 as=0.51 pd=4.08 ps=4.08 $ MR's W/L at a sixteenth of its gate area, keeps vbias light
xmrs1 rs1 vbias rs2 vss sky130_fd_pr__nfet_01v8 w=1.75 l=5 ad=0.51 as=0.51 pd=4.08 ps=4.08
xmrs2 rs2 vbias rs3 vss sky130_fd_pr__nfet_01v8 w=1.75 l=5 ad=0.51 as=0.51 pd=4.08 ps=4.08
xmrs3 rs3 vbias vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=5 ad=0.51 as=0.51 pd=4.08 ps=4.08

* armed level
xinp armb sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinn armb sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarp armed armb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarn armed armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ctrl below its held level
* A ctrl held low from outside stops the boost timer, so the charge phase
* starts over once ctrl is free instead of ending into a dead core.
xclp clo hm vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ a few percent of the hold current
xcln clo ctrl vss vss sky130_fd_pr__nfet_01v8 w=7 l=10 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ wide bin like the ctrl nfets, trips about 0.1 V below the held level

* boost timer, paced by the core current
* A pg unit charges the timer, so the boost lasts as long as the bias
* generator's 40 nA nodes need to charge at the held current.
xt1c t1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one pg unit
xt1r t1 armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt1l t1 clo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xct1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.7 pF, about 15 us at 1.2 times nominal
xb1p b1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1n b1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2p boostb b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2n boostb b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb3p boost boostb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3n boost boostb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* relax timer before the amplifier takes over
xt2c t2s pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one pg unit
xt2s t2 boost t2s vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
xt2r t2 boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xct2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF lets vbias and v0 relax to the held current; 0.45 pF released the 1 ms ramp at ff_hot while vb - va still fell
xh1p h1 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh1n h1 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh2p h2 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh2n h2 h1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh3p hold h2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh3n hold h2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhip holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhin holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold current reference
* A small copy of the core's law, eta*V_T*ln 4 across a triode stack,
* sets the hold current, so that it stays within a few percent of the
* core's final current at any corner, rail and temperature. As in the
* core, the stack's gate sits one strong-inversion diode up, so its
* overdrive rises with temperature as mobility falls. The stack is low
* V_T and the diode regular V_T, because a stack of the diode's own device
* rose with temperature and one gated two diode drops up fell with it.
xpa0 a b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two W 4 L 16 units a side at about 220 nA, 128 um2 for matching; single units wider than 5 um doubled the rise over the rail
xpa1 a b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb0 b b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb1 b b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xph0 hgt b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feeds the stack's gate diode
xph1 hgt b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc0 hd b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feeds the cascode bias
xpc1 hd b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna0 a a vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K_A, four units keep weak inversion at 220 nA
xna1 a a vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna2 a a vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna3 a a vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb0 bc a r vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K_B = 4 K_A, eta*V_T*ln 4 across the stack as in the core
xnb1 bc a r vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb2 bc a r vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb3 bc a r vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb4 bc a r vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb5 bc a r vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb6 bc a r vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb7 bc a r vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb8 bc a r vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb9 bc a r vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb10 bc a r vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb11 bc a r vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb12 bc a r vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb13 bc a r vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb14 bc a r vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb15 bc a r vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbc b hd bc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode holds K_B's drain near 0.2 V at any rail
xr0 r hgt r1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three triode units; W 2 tilts the hold 3 % up at ss against ff, narrower units tilted it down
xr1 r1 hgt r2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2 r2 hgt vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd0 hgt hgt ds1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=12.5 ad=0.18 as=0.18 pd=1.84 ps=1.84 $ one diode of L 62.5 in five units, overdrive near 0.3 V; W 0.63 sets the hold 1.5 % under final at ss_cold
xd1 ds1 hgt ds2 vss sky130_fd_pr__nfet_01v8 w=0.63 l=12.5 ad=0.18 as=0.18 pd=1.84 ps=1.84
xd2 ds2 hgt ds3 vss sky130_fd_pr__nfet_01v8 w=0.63 l=12.5 ad=0.18 as=0.18 pd=1.84 ps=1.84
xd3 ds3 hgt ds4 vss sky130_fd_pr__nfet_01v8 w=0.63 l=12.5 ad=0.18 as=0.18 pd=1.84 ps=1.84
xd4 ds4 hgt vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=12.5 ad=0.18 as=0.18 pd=1.84 ps=1.84
xcb hd hd vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=12 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ cascode bias one drop up, which keeps the hold within 1 % down to 1.42 V at ss_cold

* hold reference kick
* The reference also rests at zero current. While a sits about 0.1 V
* below its working level, kk pulls b down and the branches start.
xkip kk holdb kp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four long units, about 0.1 uA while held
xkip1 kp1 vss kp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ always on, so kp1 to kp3 sit at the rail once released
xkip2 kp2 vss kp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkip3 kp3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkin kk a vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 32 times a K_A unit's W/L, trips below a's working level
xk b kk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so kk near its trip point adds no current at 1.98 V
xkoff kk holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold reference off once released
xbo b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xao a holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xho hgt holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xro r holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ r, bc, hnc and the inner nodes of the stack and the diode would float between off devices, and the temperature walk then needs the transient fallback
xhdo hd holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the former diode stack alone left hd near 0.2 V for milliseconds, and the low-V_T cascodes then leaked
xr1o r1 holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2o r2 holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xds1o ds1 holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xds2o ds2 holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xds3o ds3 holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xds4o ds4 holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbco bc holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhnco hnc holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhmo hm hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ else hm rests wherever the cascode's leak sets it, and the temperature walk at ff_hot falls back to the transient

* hold current out
xhnc hm hd hnc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, as for K_B
xhn0 hnc a vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ seven K_A units, 1.75 branch currents, about 380 nA, twice the core's pg current
xhn1 hnc a vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhn2 hnc a vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhn3 hnc a vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhn4 hnc a vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhn5 hnc a vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhn6 hnc a vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhmd hm hm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W 4 L 4 halves the mirror's share of the hold mismatch
xhm hsrc hm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhc hg hm vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ about 115 nA for the pull-down pair's tail
xhg0 hg hg hg1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.17 as=0.17 pd=1.78 ps=1.78
xhg1 hg1 hg1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.17 as=0.17 pd=1.78 ps=1.78

* ctrl hold level
* ctrl sits on a diode of twice the ctrl nfets' width, so the core runs
* at about nominal current while held and the amplifier meets a core that
* is already close to its final state.
xhd0 hsrc hsrc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four ctrl nfet units
xhd1 hsrc hsrc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhd2 hsrc hsrc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhd3 hsrc hsrc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhpass ctrl hold hsrc vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78

* pg target and cascode pull-down level while boosting
xhqp hq hm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhq hq hq vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one ctrl nfet unit at the hold current
xcdp casdown boost hq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes hq to the mirror's cascode pull-down while boosting
xcdn casdown boostb cds vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcds cds hq vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ about 0.1 uA, so casdown falls over about 1 us
xcdh casdown holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds casdown at vss once released, when it is already near zero
xccd casdown vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF slows the release of the cascode gate, whose fast step put a 250 nA glitch on the outputs
xpx x x vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one pg unit, x is pg at the boost current
xnx x hq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sets the boost near 1.2 times nominal at tt and 1.62 V

* pg pull-down toward the target
* The pair pulls pg down with the whole tail while pg is above x and fades
* as pg passes it. The wide right side keeps the pull at the target small.
xn1 pg pg bs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 vdd x bs vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 24 times xn1
xbt bs hg bt vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=2.78 ps=2.78 $ 1.5 to 3 uA, pg down within 6 us
xbtsw bt boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbias precharge follower
* The follower lifts vbias to about 0.95 V at 1.62 V, so the hold starts
* with vbias near its working level, about 1.04 V at 1.98 V, and it is
* off once the boost ends. Six W 1 units
* gave the same level but left five floating nodes once off, and the
* temperature walk at ff_hot then needed the transient fallback.
xpv vp hm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpvsw vg boostb vp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns vg vg vr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the follower
xnr0 vr vr vr1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ three narrow units, W/L 1/100
xnr1 vr1 vr vr2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xnr2 vr2 vr vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xnf vdd vg vbias vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvgoff vg boostb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* re-arm on a collapsed bias
* A brown-out can leave the core half alive with sense low. When the rail
* comes within about 0.4 V of vbias the sensor stops, the leak pulls uvd
* low and xre lifts sense, so the start-up runs again as on power-up. The
* re-arm needs pgood, which is set once the sensor has seen a working
* rail after the release and cleared while hold is high, so that a slow
* ramp that releases below 1.5 V does not re-arm itself.
xuvf vdd vbias uvs vss sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ uvs sits a V_GS below vbias
xuvs uvs va vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xuvp uvd uvs vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ on while vdd - vbias is above about 0.4 V
xuvl uvd ctrl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ a few nA, in ratio to the core current
xre sense uvd re vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreg re pgoodb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pgood latch
xpgs pgoodb uvd pgs vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpgs2 pgs holdb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpgr pgoodb holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpgip pgood pgoodb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpgin pgood pgoodb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpgkp pgoodb pgood vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keepers, overridden by set and clear
xpgkn pgoodb pgood vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* release clean-up
xhgoff hg holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the diodes alone discharge hg too slowly
xhsoff hsrc holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
* Every port and every net that spans the block is loaded with half the
* perimeter of the planned square of minimum-width metal1. The square holds
* the four MIM caps (1,123 um2) and about 3,400 um2 of devices (67 um a
* side, 135 um of wire). Metal1 over substrate is 0.0848 fF/um at 0.14 um
* width, from the nominal values in the kit's Magic extraction rules
* (25.78 aF/um2 area plus 40.57 aF/um fringe on each edge). Remove these
* once the block is drawn, because its extracted netlist then carries the
* real wiring.
cwire_pg pg vss 11.4f
cwire_ctrl ctrl vss 11.4f
cwire_vbias vbias vss 11.4f
cwire_va va vss 11.4f
cwire_hold hold vss 11.4f
cwire_casdown casdown vss 11.4f
cwire_sense sense vss 11.4f
cwire_armed armed vss 11.4f
cwire_boostb boostb vss 11.4f
cwire_holdb holdb vss 11.4f
cwire_hg hg vss 11.4f
cwire_hm hm vss 11.4f
cwire_hsrc hsrc vss 11.4f
cwire_uvs uvs vss 11.4f
cwire_uvd uvd vss 11.4f
cwire_pgoodb pgoodb vss 11.4f
cwire_a a vss 11.4f
cwire_b b vss 11.4f
cwire_hgt hgt vss 11.4f
cwire_hd hd vss 11.4f
.ends azuref_startup
