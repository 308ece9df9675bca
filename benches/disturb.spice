azuref supply disturbances
.include spice/azuref.spice
.include benches/tail_load.spice
* abstol 1 fA as in the start-up bench, because every current is far below
* the default 1 pA while the rail rises from 0 V
.options method=gear reltol=1e-4 abstol=1e-15

* supply through its source impedance
* Power-up and settling, a 5 us dip to 1.2 V at 300 us, a 20 us dip to 0.9 V
* at 600 us, a 50 us dip to 1.0 V at 900 us, the low rail at 1.2 ms, a step
* to 1.98 V at 1.5 ms and back to 1.62 V at 1.8 ms, each on a 1 us edge.
* The post takes the same times.
vsup vsrc 0 pwl(0 0 10u {vdd}
+ 300u {vdd} 301u 1.2 306u 1.2 307u {vdd}
+ 600u {vdd} 601u 0.9 621u 0.9 622u {vdd}
+ 900u {vdd} 901u 1.0 951u 1.0 952u {vdd}
+ 1200u {vdd} 1201u 1.62
+ 1500u 1.62 1501u 1.98
+ 1800u 1.98 1801u 1.62)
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
save v(vsrc) i(vmeas1) i(vmeas2) i(vmeas3) v(xdut.hold)
tran 0.5u 2.1m

* write the rail at the source, the outputs and the start-up hold
let vdd = v(vsrc)
let i1 = i(vmeas1)
let i2 = i(vmeas2)
let i3 = i(vmeas3)
let hold = v(xdut.hold)
wrdata disturb.dat vdd i1 i2 i3 hold
.endc
.end
