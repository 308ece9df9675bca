* azuref core
.subckt azuref_core vdd vss pg ctrl vbias va vb

* pg diode, set by ctrl through mnc
xpc0 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ten units, 200 nA keeps the pg pole near 180 kHz
xpc1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc4 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc5 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc6 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc7 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc8 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc9 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc0 pg ctrl vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ctrl near 0.5 V, mid-range of the amplifier output
xnc1 pg ctrl vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* branch A pfets
xpa0 va pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ten units, 200 nA in weak inversion, 500 um2 for matching
xpa1 va pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpa2 va pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpa3 va pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpa4 va pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpa5 va pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpa6 va pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpa7 va pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpa8 va pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpa9 va pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* branch B pfets
xpb0 vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as branch A
xpb1 vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb2 vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb3 vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb4 vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb5 vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb6 vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb7 vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb8 vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb9 vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* MA, K_A = 6 fingers
xma0 va va vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, L above the 4 to 8 um bin, W/L 6 keeps weak inversion at 200 nA
xma1 va va vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xma2 va va vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xma3 va va vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xma4 va va vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xma5 va va vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* MB, K_B = 24 fingers
xmb0 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ K_B/K_A = 4 puts eta*V_T*ln 4, about 46 mV, across MR
xmb1 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb2 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb3 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb4 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb5 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb6 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb7 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb8 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb9 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb10 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb11 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb12 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb13 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb14 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb15 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb16 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb17 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb18 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb19 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb20 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb21 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb22 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb23 vb vb vr vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* MR, 10 series units of the bias generator's MD2 unit
xmr0 vr vbias r1 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ W 7 L 20 shares MD2's bin, so V_TH cancels in V_OV; 200 nA keeps the stack short, which keeps its RC poles above 100 kHz
xmr1 r1 vbias r2 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmr2 r2 vbias r3 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmr3 r3 vbias r4 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmr4 r4 vbias r5 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmr5 r5 vbias r6 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmr6 r6 vbias r7 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmr7 r7 vbias r8 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmr8 r8 vbias r9 vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmr9 r9 vbias vss vss sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58

.ends azuref_core
