azuref supply ripple
.include spice/azuref.spice
.include benches/tail_load.spice
.options method=gear reltol=1e-4

* supply, then 50 mVpp 10 MHz square with 1 ns edges from 0.5 ms, once the
* power-up has settled to a few ppm, through 10 ohm
vsup vsrc vmid pwl(0 0 10u {vdd})
vripple vmid 0 pulse(0 50m 0.5m 1n 1n 49n 100n)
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
save v(vdd) i(vmeas1) i(vmeas2) i(vmeas3)
tran 0.5u 0.56m 0.4m

* write the quiet and rippled windows
let i1 = i(vmeas1)
let i2 = i(vmeas2)
let i3 = i(vmeas3)
let vdd = v(vdd)
wrdata ripple.dat vdd i1 i2 i3
.endc
.end
