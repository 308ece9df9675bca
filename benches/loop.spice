azuref amplifier loop
.include benches/tail_load.spice

* supply through its source impedance
vsup vsrc 0 dc {vdd}
rsup vsrc vdd 10

* blocks wired as in the top level, loop opened at the amplifier output
xcore vdd 0 pg ctrl vbias va vb azuref_core
xbias vdd 0 pg vbias azuref_biasgen
xamp vdd 0 vasense vb ampout pg azuref_amp
xstart vdd 0 pg ctrl vbias va hold casdown azuref_startup
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k
xmirror vdd 0 pg trim0 trim1 trim2 out1 load2 load3 casdown azuref_mirror
vmeas1 out1 load1 0
xload1 load1 0 azuref_tail_load
xload2 load2 0 azuref_tail_load
xload3 load3 0 azuref_tail_load

* amplifier input, kept at zero offset as in the handover bench
voffset vasense va dc 0

* start-up hold, forced low through 10 ohm
vforce forcesrc 0 dc 0
rforce forcesrc hold 10

* The huge inductor closes the loop at DC and opens it for ac, and the
* capacitor injects the test signal into ctrl, which keeps its real load.
lbreak ampout ctrl 1e12
cinject ctrl inject 1
vinject inject 0 dc 0 ac 1

* copy of ctrl's gate load on the amplifier side of the break
xctrlcopy0 vdd ampout 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xctrlcopy1 vdd ampout 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpasscopy ampout 0 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78

* Start the operating point near the conducting state, because a dead
* core is also a solution and .op can land on it.
.csparam vsupply={vdd}
.nodeset v(pg)={vdd-0.9} v(ctrl)=0.49 v(va)=0.45 v(vb)=0.45 v(vbias)=1.04 v(hold)=0 v(casdown)=0
+ v(xbias.v0)=0.92 v(xstart.sense)=0 v(xstart.t1)={vdd} v(xstart.t2)={vdd}

.control
* loop gain at the nominal operating point
op
let pg_v = v(pg)
let iout_nominal_na = i(vmeas1)*1e9
echo "pg_v = $&pg_v"
echo "iout_nominal_na = $&iout_nominal_na"
ac dec 20 10 10meg
let gain = -v(ampout)/v(ctrl)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac ugf_hz when gain_db=0
meas ac phase_ugf find phase when gain_db=0
let pm_deg = 180 + phase_ugf
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"

* write the loop gain for the plots
set wr_singlescale
set wr_vecnames
wrdata loop.dat gain_db phase

.endc
.end
