azuref start-up with a rail step
.include spice/azuref.spice
.include benches/tail_load.spice
* abstol 1 fA as in the start-up bench, because every current is far below
* the default 1 pA while the rail rises from 0 V
.options method=gear reltol=1e-4 abstol=1e-15

* 1 us ramp to 1.62 V, then a step to 1.98 V in 1 us while the start-up boosts
vsup vsrc 0 pwl(0 0 1u 1.62 21u 1.62 22u 1.98)
rsup vsrc freesup 10
vfreesup freesup vdd 0

* trim code 4
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k

* free start from all nodes at 0, with the three loads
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
save v(vsrc) i(vfreesup) i(vmeas1) i(vmeas2) i(vmeas3) v(xdut.hold) v(xdut.vbias) v(xdut.va) v(xdut.vb)
tran 0.5u 0.522m

* write the rail at the source, the outputs and the hand-over nodes
let vdd = v(vsrc)
let i1 = i(vmeas1)
let i2 = i(vmeas2)
let i3 = i(vmeas3)
let hold = v(xdut.hold)
let vbias = v(xdut.vbias)
let vba = v(xdut.vb) - v(xdut.va)
let idd = i(vfreesup)
wrdata startup_step.dat vdd i1 i2 i3 hold vbias vba idd
.endc
.end
