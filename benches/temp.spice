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
* Walk 0 to 70 C by 5 C, down from the corner to 0 C and then up to 70 C.
* Each point is solved from nodesets of the point before it, which the reset
* after each point moves there. DC sweeps from the settled state hopped
* between the working state, the dead core and states near 110 and 180 nA
* in the circuit with MD2 fed from five pg units, so the sweep is not left
* to ngspice's own continuation.
setplot const
let corner = @rsup[temp]
let top = floor(corner/5 + 1e-6)
let sum1 = vector(15)
let sum2 = vector(15)
let sum3 = vector(15)
let sumdd = vector(15)
let step = 0
let point = 0
let celsius = 0
while const.step < const.top + 15
  if const.step <= const.top
    let const.point = const.top - const.step
  else
    let const.point = const.step - const.top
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
