azuref amplifier loop at the hand-over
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

* offset on the amplifier input, which moves the operating current
voffset vasense va dc 0

* start-up hold, forced through 10 ohm for the held operating point only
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
* search state, kept in the const plot across analyses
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
alter vforce dc = $&vsupply
op
let ctrl_hold_v = v(ctrl)
let const.offset[0] = v(vb) - v(va)
echo "ctrl_hold_v = $&ctrl_hold_v"

alter vforce dc = 0

* free loop at the hand-over offset
alter voffset dc = $&const.offset
op
let iout_release_na = i(vmeas1)*1e9
let ctrl_release_v = v(ctrl)
echo "offset_release_v = $&const.offset"
echo "ctrl_release_v = $&ctrl_release_v"
echo "iout_release_na = $&iout_release_na"

* loop gain at the release current
ac dec 20 10 10meg
let gain = -v(ampout)/v(ctrl)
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
  alter voffset dc = $&const.mid
  op
  if i(vmeas1) < 80e-9
    let const.low[0] = const.mid
  else
    let const.high[0] = const.mid
  end
  let const.step[0] = const.step + 1
end
let const.offset[0] = (const.low + const.high)/2
alter voffset dc = $&const.offset
op
let iout_low_na = i(vmeas1)*1e9
echo "iout_low_na = $&iout_low_na"

* loop gain at the lowest current after the hand-over
ac dec 20 10 10meg
let gain = -v(ampout)/v(ctrl)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac ugf_low_hz when gain_db=0
meas ac phase_low find phase when gain_db=0
let pm_low_deg = 180 + phase_low
echo "ugf_low_hz = $&ugf_low_hz"
echo "pm_low_deg = $&pm_low_deg"
.endc
.end
