azuref supply dip
.include spice/azuref.spice
.include benches/tail_load.spice
* abstol 1 fA as in the start-up bench, because every current is far below
* the default 1 pA while the rail rises from 0 V
.options method=gear reltol=1e-4 abstol=1e-15
.param depth=1.0 width=50u
.csparam tstop={602u+width}

* supply through its source impedance
* The dip starts at 300 us and the rail is back at {vdd} at 302 us + width.
* The post finds that time in the rail, so it needs no copy of the parameters.
vsup vsrc 0 pwl(0 0 10u {vdd} 300u {vdd} 301u {depth} {301u+width} {depth} {302u+width} {vdd})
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
tran 0.5u $&tstop

* write the rail at the source, the outputs and the start-up hold
let vdd = v(vsrc)
let i1 = i(vmeas1)
let i2 = i(vmeas2)
let i3 = i(vmeas3)
let hold = v(xdut.hold)
wrdata dip.dat vdd i1 i2 i3 hold
.endc
.end
