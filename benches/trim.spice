azuref trim codes
.include spice/azuref.spice
.include benches/tail_load.spice
.options method=gear reltol=1e-4

* supply through its source impedance, powered up for the settled state
vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vsrc vdd 10

* trim pins through 1 kohm, code 4 for the power-up
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc {vdd}
rtrim0 code0 trim0 1k
rtrim1 code1 trim1 1k
rtrim2 code2 trim2 1k

* reference with its three loads
xdut vdd 0 trim0 trim1 trim2 out1 out2 out3 azuref
vmeas1 out1 load1 0
vmeas2 out2 load2 0
vmeas3 out3 load3 0
xload1 load1 0 azuref_tail_load
xload2 load2 0 azuref_tail_load
xload3 load3 0 azuref_tail_load

* settled state at code 4, because a dead core is also a solution
.include benches/settled.spice
.include benches/powerup.spice

.control
op
.endc
.include benches/powerup_check.spice

.csparam level={vdd}
.control
* each code from the settled state, since the code moves only the outputs
setplot const
let sum1 = vector(8)
let sum2 = vector(8)
let sum3 = vector(8)
let k = 0
while const.k < 8
  let bit0 = const.level * (const.k % 2)
  let bit1 = const.level * (floor(const.k / 2) % 2)
  let bit2 = const.level * (floor(const.k / 4) % 2)
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  op
  let const.sum1[const.k] = i(vmeas1)
  let const.sum2[const.k] = i(vmeas2)
  let const.sum3[const.k] = i(vmeas3)
  let const.k = const.k + 1
end

* write one row per code
setplot new
compose code start=0 stop=7 step=1
let i1 = const.sum1
let i2 = const.sum2
let i3 = const.sum3
setscale code
set wr_singlescale
set wr_vecnames
wrdata trim.dat i1 i2 i3
.endc
.end
