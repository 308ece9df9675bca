azuref temperature sweep
.include spice/azuref.spice
.include benches/tail_load.spice
.options method=gear reltol=1e-4

* supply through its source impedance
vsup vsrc 0 pwl(0 0 10u {vdd})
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

.control
set wr_singlescale
set wr_vecnames
save i(vmeas1) i(vmeas2) i(vmeas3)

* power up at each of 15 temperatures, average the last 200 us
let sum1 = vector(15)
let sum2 = vector(15)
let sum3 = vector(15)
let k = 0
foreach celsius 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70
  set temp = $celsius
  tran 0.5u 1.4m
  meas tran m1 avg i(vmeas1) from=1.2m to=1.4m
  meas tran m2 avg i(vmeas2) from=1.2m to=1.4m
  meas tran m3 avg i(vmeas3) from=1.2m to=1.4m
  let const.sum1[const.k] = m1
  let const.sum2[const.k] = m2
  let const.sum3[const.k] = m3
  let const.k = const.k + 1
  destroy
end

* write one row per temperature
setplot new
compose temp start=0 stop=70 step=5
let i1 = const.sum1
let i2 = const.sum2
let i3 = const.sum3
setscale temp
wrdata temp.dat i1 i2 i3
.endc
.end
