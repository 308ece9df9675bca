azuref trim codes
.include spice/azuref.spice
.include benches/tail_load.spice
.options method=gear reltol=1e-4

* supply through its source impedance
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10

* trim pins step through codes 0 to 7, one every 300 us, through 1 kohm
vcode0 code0 0 pwl(0 0 0.899999m 0 0.9m {vdd} 1.199999m {vdd} 1.2m 0 1.499999m 0 1.5m {vdd} 1.799999m {vdd} 1.8m 0 2.099999m 0 2.1m {vdd} 2.399999m {vdd} 2.4m 0 2.699999m 0 2.7m {vdd})
vcode1 code1 0 pwl(0 0 1.199999m 0 1.2m {vdd} 1.799999m {vdd} 1.8m 0 2.399999m 0 2.4m {vdd})
vcode2 code2 0 pwl(0 0 1.799999m 0 1.8m {vdd})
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

.control
set wr_singlescale
set wr_vecnames
save i(vmeas1) i(vmeas2) i(vmeas3)
tran 0.5u 3m

* average the last 100 us of each code
compose code_end values 0.9m 1.2m 1.5m 1.8m 2.1m 2.4m 2.7m 3m
let sum1 = vector(8)
let sum2 = vector(8)
let sum3 = vector(8)
let k = 0
while k < 8
  let stop = code_end[k]
  let start = stop - 100u
  meas tran m1 avg i(vmeas1) from=$&start to=$&stop
  meas tran m2 avg i(vmeas2) from=$&start to=$&stop
  meas tran m3 avg i(vmeas3) from=$&start to=$&stop
  let sum1[k] = m1
  let sum2[k] = m2
  let sum3[k] = m3
  let k = k + 1
end

* write one row per code
setplot new
compose code start=0 stop=7 step=1
let i1 = tran1.sum1
let i2 = tran1.sum2
let i3 = tran1.sum3
setscale code
wrdata trim.dat i1 i2 i3
.endc
.end
