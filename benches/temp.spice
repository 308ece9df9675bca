azuref temperature sweep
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

* settled state at the corner, because a dead core is also a solution
.include benches/settled.spice
.include benches/powerup.spice

.control
op
.endc
.include benches/powerup_check.spice

.control
* Sweep from the settled state. Each point starts from the one before it,
* so a jump to another state would show as a step in the drift.
dc temp 0 70 5

* write one row per temperature
set wr_singlescale
set wr_vecnames
let i1 = i(vmeas1)
let i2 = i(vmeas2)
let i3 = i(vmeas3)
let idd = -i(vsup)
wrdata temp.dat i1 i2 i3 idd
.endc
.end
