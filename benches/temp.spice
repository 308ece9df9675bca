azuref temperature sweep
.include spice/azuref.spice
.include benches/tail_load.spice
.options method=gear reltol=1e-4

* supply through its source impedance, powered up for the settled state
vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vsrc vdd 10

* trim code 4
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k

* reference with its three loads
xdut vdd 0 trim0 trim1 trim2 out1 out2 out3 azuref
vmeas1 out1 load1 0
vmeas2 out2 load2 0
vmeas3 out3 load3 0
xload1 load1 0 azuref_tail_load
xload2 load2 0 azuref_tail_load
xload3 load3 0 azuref_tail_load

* settled state at the corner, because a dead core is also a solution
.include benches/settled.spice
.include benches/powerup.spice

.control
op
.endc
.include benches/powerup_check.spice

.control
* Walk outwards from the corner, down to 0 C and then from the corner's
* own state up to 70 C, so that each 5 C point is solved once, from
* nodesets of its neighbour. DC sweeps from the settled state hopped between
* the working state, the dead core and states near 110 and 180 nA in the
* circuit with MD2 fed from five pg units, and a point solved a second time
* on the way back fell to a false state, so the walk is not left to
* ngspice's own continuation and never returns to a point.

* keep the corner's own state for the upward leg
let level = v(xdut.pg)
set corner_pg = $&level
let level = v(xdut.ctrl)
set corner_ctrl = $&level
let level = v(xdut.va)
set corner_va = $&level
let level = v(xdut.vb)
set corner_vb = $&level
let level = v(xdut.vbias)
set corner_vbias = $&level
let level = v(xdut.xbias.nt)
set corner_nt = $&level
let level = v(xdut.xbias.v0)
set corner_v0 = $&level
let level = v(xdut.xbias.v1)
set corner_v1 = $&level
let level = v(xdut.xbias.v2)
set corner_v2 = $&level
let level = v(xdut.xmirror.cascode_gate)
set corner_cascode = $&level
let level = v(xdut.xstart.hm)
set corner_hm = $&level

setplot const
let corner = @rsup[temp]
let first = floor(corner/5 + 1e-6)
let sum1 = vector(15)
let sum2 = vector(15)
let sum3 = vector(15)
let sumdd = vector(15)
let point = 0
let celsius = 0

let step = 0
while const.step < 15
  if const.step <= const.first
    let const.point = const.first - const.step
  else
    let const.point = const.step
  end

  * start the upward leg from the corner's state
  if const.step = const.first + 1
    alterparam set_pg = $corner_pg
    alterparam set_ctrl = $corner_ctrl
    alterparam set_va = $corner_va
    alterparam set_vb = $corner_vb
    alterparam set_vbias = $corner_vbias
    alterparam set_nt = $corner_nt
    alterparam set_v0 = $corner_v0
    alterparam set_v1 = $corner_v1
    alterparam set_v2 = $corner_v2
    alterparam set_cascode = $corner_cascode
    alterparam set_hm = $corner_hm
    reset
  end

  let const.celsius = 5*const.point
  set temp = $&const.celsius
  op
  let const.sum1[const.point] = i(vmeas1)
  let const.sum2[const.point] = i(vmeas2)
  let const.sum3[const.point] = i(vmeas3)
  let const.sumdd[const.point] = -i(vsup)

  * move the nodesets to this point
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
  let const.step = const.step + 1
end

* largest step between neighbouring points, which a hop would show
setplot const
let ratio = abs(sum1[1,14]/sum1[0,13] - 1)
let step_pct = 100*vecmax(ratio)
echo "step_pct = $&step_pct"

* write one row per temperature
setplot new
compose temp start=0 stop=70 step=5
let i1 = const.sum1
let i2 = const.sum2
let i3 = const.sum3
let idd = const.sumdd
setscale temp
set wr_singlescale
set wr_vecnames
wrdata temp.dat i1 i2 i3 idd
.endc
.end
