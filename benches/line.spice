azuref line regulation
.include spice/azuref.spice
.include benches/tail_load.spice
.options method=gear reltol=1e-4

* supply through its source impedance, powered up for the settled state
vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd})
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

* settled state at the corner supply, because a dead core is also a solution
.include benches/settled.spice
.include benches/powerup.spice

.control
op
.endc
.include benches/powerup_check.spice

.csparam vsupply={vdd}
.control
* Move the levels that follow the rail down to the first point of the sweep,
* which starts just below 1.62 V so that the pin covers the range after the
* 10 ohm drop. Each later point starts from the one before it.
let shift = vsupply - 1.615
let level = vsupply - shift
alterparam set_rail = $&level
let level = v(xdut.pg) - shift
alterparam set_pg = $&level
let level = v(xdut.xmirror.cascode_gate) - shift
alterparam set_cascode = $&level
let level = v(xdut.xstart.hm) - shift
alterparam set_hm = $&level
reset
dc vsup 1.615 1.985 0.01

* write one row per supply point, taken at the pin
set wr_singlescale
set wr_vecnames
let i1 = i(vmeas1)
let i2 = i(vmeas2)
let i3 = i(vmeas3)
let idd = -i(vsup)
setscale vdd
wrdata line.dat i1 i2 i3 idd
.endc
.end
