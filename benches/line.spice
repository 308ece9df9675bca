azuref line regulation
.include spice/azuref.spice
.include benches/tail_load.spice
.options method=gear reltol=1e-4

* power up at the corner supply, then ramp slowly from just below 1.62 V to just
* above 1.98 V, so the pin covers the range after the 10 ohm drop
vsup vsrc 0 pwl(0 0 10u {vdd} 0.6m {vdd} 0.8m 1.615 1m 1.615 5m 1.985)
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
save v(vdd) i(vmeas1) i(vmeas2) i(vmeas3) i(vsup)
tran 2u 5m

* sample the 4 ms ramp, 37 points at 10 mV steps of the source
let stamps = 1m + 4m*vector(37)/36
let supply = vector(37)
let sample1 = vector(37)
let sample2 = vector(37)
let sample3 = vector(37)
let sample_idd = vector(37)
let k = 0
while k < 37
  let at = stamps[k]
  meas tran p0 find v(vdd) at=$&at
  meas tran p1 find i(vmeas1) at=$&at
  meas tran p2 find i(vmeas2) at=$&at
  meas tran p3 find i(vmeas3) at=$&at
  meas tran p4 find i(vsup) at=$&at
  let supply[k] = p0
  let sample1[k] = p1
  let sample2[k] = p2
  let sample3[k] = p3
  let sample_idd[k] = -p4
  let k = k + 1
end

* write one row per supply point
setplot new
let vdd = tran1.supply
let i1 = tran1.sample1
let i2 = tran1.sample2
let i3 = tran1.sample3
let idd = tran1.sample_idd
setscale vdd
wrdata line.dat i1 i2 i3 idd
.endc
.end
