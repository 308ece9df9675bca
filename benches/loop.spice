azuref amplifier loop
.include benches/tail_load.spice
.include benches/open_loop.spice

* supply through its source impedance, powered up for the settled state
vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vsrc vdd 10

* trim code 4
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k

* reference with the loop opened, and its three loads
xdut vdd 0 trim0 trim1 trim2 out1 out2 out3 azuref_open
vmeas1 out1 load1 0
vmeas2 out2 load2 0
vmeas3 out3 load3 0
xload1 load1 0 azuref_tail_load
xload2 load2 0 azuref_tail_load
xload3 load3 0 azuref_tail_load

* settled state, because a dead core is also a solution
.include benches/settled.spice
.control
* Close the loop and free hold for the power-up, so that the start-up runs
* as in the top level. The reset after the power-up opens both again.
alter l.xdut.lbreak = 1u
alter c.xdut.cinject = 1e-18
alter r.xdut.rforce = 1e12
.endc
.include benches/powerup.spice

.control
op
.endc
.include benches/powerup_check.spice

.control
* loop gain at the nominal operating point
ac dec 20 10 10meg
let gain = -v(xdut.ampout)/v(xdut.ctrl)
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
