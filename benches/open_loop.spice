* azuref with its amplifier loop opened

.subckt azuref_open vdd vss trim0 trim1 trim2 iout1 iout2 iout3

* blocks wired as in the top level, except at the amplifier
xcore vdd vss pg ctrl vbias va vb azuref_core
xbias vdd vss pg vbias azuref_biasgen
xamp vdd vss vasense vb ampout pg azuref_amp
xstart vdd vss pg ctrl vbias va hold casdown azuref_startup
xmirror vdd vss pg trim0 trim1 trim2 iout1 iout2 iout3 casdown azuref_mirror

* amplifier input offset, which moves the operating current
voffset vasense va dc 0

* start-up hold, forced low through 10 ohm unless a bench lifts it
vforce forcesrc vss dc 0
rforce forcesrc hold 10

* The huge inductor closes the loop at DC and opens it for ac, and the
* capacitor injects the test signal into ctrl, which keeps its real load.
lbreak ampout ctrl 1e12
cinject ctrl inject 1
vinject inject vss dc 0 ac 1

* copy of ctrl's gate load on the amplifier side of the break
xctrlcopy0 vdd ampout vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xctrlcopy1 vdd ampout vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpasscopy ampout vss vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78

.ends azuref_open
