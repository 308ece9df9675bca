azuref amplifier loop
.include benches/tail_load.spice

* supply through its source impedance
vsup vsrc 0 dc {vdd}
rsup vsrc vdd 10

* blocks wired as in the top level, loop opened at the amplifier output
xcore vdd 0 pg ctrl vbias va vb sense azuref_core
xbias vdd 0 pg vbias azuref_biasgen
xamp vdd 0 va vb ampout pg azuref_amp
xstart vdd 0 pg ctrl sense azuref_startup
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k
xmirror vdd 0 pg trim0 trim1 trim2 load1 load2 load3 azuref_mirror
xload1 load1 0 azuref_tail_load
xload2 load2 0 azuref_tail_load
xload3 load3 0 azuref_tail_load

* The huge inductor closes the loop at DC and opens it for ac, and the
* capacitor injects the test signal into ctrl, which keeps its real load.
lbreak ampout ctrl 1e12
cinject ctrl inject 1
vinject inject 0 dc 0 ac 1

* Start the operating point near the conducting state, because a dead
* core is also a solution and .op can land on it.
.nodeset v(pg)=0.9 v(ctrl)=0.49 v(va)=0.45 v(vb)=0.45 v(vbias)=1.04 v(sense)=0

.control
op
let pg_v = v(pg)
echo "pg_v = $&pg_v"
ac dec 20 10 10meg
let gain = -v(ampout)/v(ctrl)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac ugf_hz when gain_db=0
meas ac phase_ugf find phase when gain_db=0
let pm_deg = 180 + phase_ugf
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
.endc
.end
