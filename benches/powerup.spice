* azuref power-up to the settled state

.control
* power up, average the last 100 us
let powerup = vector(4)
tran 0.5u 0.6m
meas tran powerup_i1 avg i(vmeas1) from=0.5m to=0.6m
meas tran powerup_i2 avg i(vmeas2) from=0.5m to=0.6m
meas tran powerup_i3 avg i(vmeas3) from=0.5m to=0.6m
meas tran powerup_idd avg i(vsup) from=0.5m to=0.6m
let const.powerup[0] = powerup_i1
let const.powerup[1] = powerup_i2
let const.powerup[2] = powerup_i3
let const.powerup[3] = -powerup_idd

* move the analog nodesets to the end of the power-up
let last = length(time) - 1
let level = v(xdut.pg)[last]
alterparam set_pg = $&level
let level = v(xdut.ctrl)[last]
alterparam set_ctrl = $&level
let level = v(xdut.va)[last]
alterparam set_va = $&level
let level = v(xdut.vb)[last]
alterparam set_vb = $&level
let level = v(xdut.vbias)[last]
alterparam set_vbias = $&level
let level = v(xdut.xbias.nt)[last]
alterparam set_nt = $&level
let level = v(xdut.xbias.v0)[last]
alterparam set_v0 = $&level
let level = v(xdut.xbias.v1)[last]
alterparam set_v1 = $&level
let level = v(xdut.xbias.v2)[last]
alterparam set_v2 = $&level
let level = v(xdut.xmirror.cascode_gate)[last]
alterparam set_cascode = $&level
let level = v(xdut.xstart.hm)[last]
alterparam set_hm = $&level
reset
.endc
