* azuref walk through settled states

.control
* Solve each point from nodesets of the point before it, which the reset
* after each point moves there. DC sweeps from the settled state hopped
* between the working state, the dead core and states near 110 and 180 nA
* in the circuit with MD2 fed from five pg units, so no sweep is left to
* ngspice's own continuation.
setplot const
let walk_step = 0
while const.walk_step < length(const.walk_index)
  let point = const.walk_index[const.walk_step]
  let celsius = const.walk_temp[const.walk_step]
  let supply = const.walk_supply[const.walk_step]
  set temp = $&celsius
  alter vsup dc = $&supply
  op
  let const.walk_i1[point] = i(vmeas1)
  let const.walk_i2[point] = i(vmeas2)
  let const.walk_i3[point] = i(vmeas3)
  let const.walk_idd[point] = -i(vsup)
  let const.walk_vdd[point] = v(vdd)

  * move the nodesets to this point
  alterparam set_rail = $&supply
  let level = v(xdut.pg)
  alterparam set_pg = $&level
  let level = v(xdut.ctrl)
  alterparam set_ctrl = $&level
  let level = v(xdut.va)
  alterparam set_va = $&level
  let level = v(xdut.vb)
  alterparam set_vb = $&level
  let level = v(xdut.vbias)
  alterparam set_vbias = $&level
  let level = v(xdut.xbias.nt)
  alterparam set_nt = $&level
  let level = v(xdut.xbias.v0)
  alterparam set_v0 = $&level
  let level = v(xdut.xbias.v1)
  alterparam set_v1 = $&level
  let level = v(xdut.xbias.v2)
  alterparam set_v2 = $&level
  let level = v(xdut.xmirror.cascode_gate)
  alterparam set_cascode = $&level
  let level = v(xdut.xstart.hm)
  alterparam set_hm = $&level
  reset
  let const.walk_step = const.walk_step + 1
end

* largest step between neighbouring points, which a hop would show
setplot const
let walk_last = length(walk_i1) - 1
let walk_ratio = abs(walk_i1[1,walk_last]/walk_i1[0,walk_last-1] - 1)
let step_pct = 100*vecmax(walk_ratio)
echo "step_pct = $&step_pct"
.endc
