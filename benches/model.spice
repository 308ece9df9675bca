azuref Verilog-A model
.include benches/tail_load.spice
.include azuref_fit.model
.options method=gear reltol=1e-4
.param ripple_pp = 50m
.csparam level = {vdd}

* supply through its source impedance, square ripple at 10 MHz from 0.5 ms
vsup vsrc vmid dc {vdd}
vripple vmid 0 pulse(0 {ripple_pp} 0.5m 1n 1n 49n 100n)
rsup vsrc vdd 10

* trim code 4 through 1 kohm
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc {vdd}
rtrim0 code0 trim0 1k
rtrim1 code1 trim1 1k
rtrim2 code2 trim2 1k

* model with the three loads
ndut vdd 0 trim0 trim1 trim2 out1 out2 out3 azuref_fit
vmeas1 out1 load1 0
vmeas2 out2 load2 0
vmeas3 out3 load3 0
xload1 load1 0 azuref_tail_load
xload2 load2 0 azuref_tail_load
xload3 load3 0 azuref_tail_load

.control
pre_osdi azuref.osdi
set wr_singlescale
set wr_vecnames
let sum1 = vector(8)
let sum2 = vector(8)
let sum3 = vector(8)
let k = 0

* temperature, 1 C steps at the corner supply
dc temp 0 70 1
let i1 = i(vmeas1)
let i2 = i(vmeas2)
let i3 = i(vmeas3)
wrdata model_temp.dat i1 i2 i3

* supply from 1.62 to 1.98 V at the corner temperature
dc vsup 1.62 1.98 0.01
let i1 = i(vmeas1)
let i2 = i(vmeas2)
let i3 = i(vmeas3)
wrdata model_line.dat i1 i2 i3

* each trim code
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
setplot new
compose code start=0 stop=7 step=1
let i1 = const.sum1
let i2 = const.sum2
let i3 = const.sum3
setscale code
wrdata model_trim.dat i1 i2 i3

* ripple, quiet and rippled windows
alter vcode0 dc = 0
alter vcode1 dc = 0
let high = const.level
alter vcode2 dc = $&high
tran 0.5u 0.56m 0.4m
let i1 = i(vmeas1)
let i2 = i(vmeas2)
let i3 = i(vmeas3)
let vdd = v(vdd)
wrdata model_ripple.dat vdd i1 i2 i3
.endc
.end
