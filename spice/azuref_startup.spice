* azuref start-up
.subckt azuref_startup vdd vss pg ctrl vbias va hold

* arming leak on sense
xpu0 sense vss pu1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ forty long units, 12 to 27 nA, arms a dead core and sets the release floor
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

* release sense, copy of branch A over MR-like devices
* The copy outruns the pull-up only while its MR-like devices drop less
* than about eta*V_T, so the start-up stays armed while vbias lags the
* current.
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

* armed level, buffered for the hold loads
xinp armb sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinn armb sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbufp hold armb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufn hold armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhip holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhin holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold current reference
* The stack's gate sits at two V_GS, not at vdd, so its overdrive rises at
* the slow and cold corners, where mobility is lower.
xhc0 hg holdb hc1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ feeds the two diodes only while held
xhc1 hc1 holdb hc2 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xhc2 hc2 holdb hc3 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xhc3 hc3 holdb hc4 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xhc4 hc4 holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xhg0 hg hg hg1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.17 as=0.17 pd=1.78 ps=1.78
xhg1 hg1 hg1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.17 as=0.17 pd=1.78 ps=1.78
xhn0 hm hg hn1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ four long units, slower and colder corners give more overdrive
xhn1 hn1 hg hn2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xhn2 hn2 hg hn3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xhn3 hn3 hg vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xhmd hm hm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhm hsrc hm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ctrl hold level
* While held, the amplifier is off and ctrl sits on a diode of 1.5 times
* the ctrl nfets' width, so the loop takes over at 1.14 to 1.26 times
* nominal current at tt, ss_cold and ff_hot (loop bench, iout_release_na).
xhd0 hsrc hsrc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ three ctrl nfet units
xhd1 hsrc hsrc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhd2 hsrc hsrc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhpass ctrl hold hsrc vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78

* pg boost while held
* Gated by hsrc rather than ctrl, so it stays off while ctrl is held low
* from outside and stops with the hold.
xboost0 pg hsrc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ six ctrl nfet units, four times the held current charges the bias generator
xboost1 pg hsrc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xboost2 pg hsrc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xboost3 pg hsrc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xboost4 pg hsrc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xboost5 pg hsrc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* release clean-up
xhgoff hg holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the diodes alone discharge hg too slowly
xhsoff hsrc holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a slowly fading boost drags the loop for 200 us
.ends azuref_startup
