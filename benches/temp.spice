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

.csparam vsupply={vdd}
.control
* Walk 0 to 70 C by 5 C at the corner supply, down from the corner to 0 C
* and then up to 70 C.
setplot const
let corner = @rsup[temp]
let top = floor(corner/5 + 1e-6)
let walk_index = vector(top + 15)
let walk_temp = vector(top + 15)
let walk_supply = vector(top + 15)
let k = 0
while k < top + 15
  if k <= top
    let walk_index[k] = top - k
  else
    let walk_index[k] = k - top
  end
  let walk_temp[k] = 5*walk_index[k]
  let walk_supply[k] = vsupply
  let k = k + 1
end
let walk_i1 = vector(15)
let walk_i2 = vector(15)
let walk_i3 = vector(15)
let walk_idd = vector(15)
let walk_vdd = vector(15)
.endc
.include benches/walk.spice

.control
* write one row per temperature
setplot new
compose temp start=0 stop=70 step=5
let i1 = const.walk_i1
let i2 = const.walk_i2
let i3 = const.walk_i3
let idd = const.walk_idd
setscale temp
set wr_singlescale
set wr_vecnames
wrdata temp.dat i1 i2 i3 idd
.endc
.end
