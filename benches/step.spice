azuref offset step
.include spice/azuref.spice
.include benches/tail_load.spice
* abstol 1 fA as in the start-up bench, because every current is far below
* the default 1 pA while the rail rises from 0 V
.options method=gear reltol=1e-4 abstol=1e-15

* supply through its source impedance
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10

* trim code 4
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k

* reference wired from its blocks
xcore vdd 0 pg ctrl vbias va vb azuref_core
xbias vdd 0 pg vbias azuref_biasgen
xamp vdd 0 inp vb ctrl pg azuref_amp
xstart vdd 0 pg ctrl vbias va hold casdown azuref_startup
xmirror vdd 0 pg trim0 trim1 trim2 out1 out2 out3 casdown azuref_mirror

* 2 mV offset step at the amplifier's inp input after the 0.6 ms power-up
voffset inp va pwl(0 0 600u 0 601u 2m)

* three outputs into their loads
vmeas1 out1 load1 0
vmeas2 out2 load2 0
vmeas3 out3 load3 0
xload1 load1 0 azuref_tail_load
xload2 load2 0 azuref_tail_load
xload3 load3 0 azuref_tail_load

.control
set wr_singlescale
set wr_vecnames
save v(vsrc) v(inp) v(va) i(vmeas1) i(vmeas2) i(vmeas3)
tran 0.5u 850u

* write the rail at the source, the offset and the outputs
let vdd = v(vsrc)
let offset = v(inp) - v(va)
let i1 = i(vmeas1)
let i2 = i(vmeas2)
let i3 = i(vmeas3)
wrdata step.dat vdd offset i1 i2 i3
.endc
.end
