azuref amplifier loop at the hand-over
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

.csparam vsupply={vdd}

.control
* search state, kept in the const plot across analyses
setplot const
let low = 0
let high = 0
let mid = 0
let step = 0
let offset = 0

* held state at the hand-over
* The amplifier already runs while the start-up holds ctrl, so the offset
* that makes it see the held vb - va reproduces the hand-over state. A
* bisection of ctrl over a wide offset range found a second, high-current
* operating point at ss_cold.
alter v.xdut.vforce dc = $&vsupply
op
let ctrl_hold_v = v(xdut.ctrl)
let const.offset[0] = v(xdut.vb) - v(xdut.va)
echo "ctrl_hold_v = $&ctrl_hold_v"

* Move the nodesets to the held state, which is where the free loop starts
* at the hand-over. From the fixed levels of the settled state the free loop
* at ss_cold found only the dead core under ng_nomodcheck with
* ngbehavior=hsa.
let held_pg = v(xdut.pg)
let held_ctrl = v(xdut.ctrl)
let held_va = v(xdut.va)
let held_vb = v(xdut.vb)
let held_vbias = v(xdut.vbias)
let held_v0 = v(xdut.xbias.v0)
let held_v1 = v(xdut.xbias.v1)
let held_v2 = v(xdut.xbias.v2)
alterparam set_pg = $&held_pg
alterparam set_ctrl = $&held_ctrl
alterparam set_va = $&held_va
alterparam set_vb = $&held_vb
alterparam set_vbias = $&held_vbias
alterparam set_v0 = $&held_v0
alterparam set_v1 = $&held_v1
alterparam set_v2 = $&held_v2
reset

* free loop at the hand-over offset, hold forced low again by the reset
alter v.xdut.voffset dc = $&const.offset
op
let iout_release_na = i(vmeas1)*1e9
let ctrl_release_v = v(xdut.ctrl)
echo "offset_release_v = $&const.offset"
echo "ctrl_release_v = $&ctrl_release_v"
echo "iout_release_na = $&iout_release_na"

* loop gain at the release current
ac dec 20 10 10meg
let gain = -v(xdut.ampout)/v(xdut.ctrl)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac ugf_release_hz when gain_db=0
meas ac phase_release find phase when gain_db=0
let pm_release_deg = 180 + phase_release
echo "ugf_release_hz = $&ugf_release_hz"
echo "pm_release_deg = $&pm_release_deg"

* bisect the input offset that puts the output at 80 nA, below the lowest
* current after the hand-over in every start-up run, between -60 mV and
* the hand-over offset
let const.low[0] = -0.06
let const.high[0] = const.offset
let const.step[0] = 0
while const.step < 14
  let const.mid[0] = (const.low + const.high)/2
  alter v.xdut.voffset dc = $&const.mid
  op
  if i(vmeas1) < 80e-9
    let const.low[0] = const.mid
  else
    let const.high[0] = const.mid
  end
  let const.step[0] = const.step + 1
end
let const.offset[0] = (const.low + const.high)/2
alter v.xdut.voffset dc = $&const.offset
op
let iout_low_na = i(vmeas1)*1e9
echo "iout_low_na = $&iout_low_na"

* loop gain at the lowest current after the hand-over
ac dec 20 10 10meg
let gain = -v(xdut.ampout)/v(xdut.ctrl)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac ugf_low_hz when gain_db=0
meas ac phase_low find phase when gain_db=0
let pm_low_deg = 180 + phase_low
echo "ugf_low_hz = $&ugf_low_hz"
echo "pm_low_deg = $&pm_low_deg"
.endc
.end
