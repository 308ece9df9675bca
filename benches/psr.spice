azuref supply sensitivity
.include spice/azuref.spice
.include benches/tail_load.spice
.options method=gear reltol=1e-4

* supply through its source impedance, powered up for the settled state,
* small signal on the source
vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd}) ac 1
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

* settled state, because a dead core is also a solution
.include benches/settled.spice
.include benches/powerup.spice

.control
op
.endc
.include benches/powerup_check.spice

.control
* sensitivity of each output at 1 MHz
let dc1 = i(vmeas1)
let dc2 = i(vmeas2)
let dc3 = i(vmeas3)
ac lin 1 1meg 1meg
let s1 = 100*abs(i(vmeas1))/abs(op1.dc1)
let s2 = 100*abs(i(vmeas2))/abs(op1.dc2)
let s3 = 100*abs(i(vmeas3))/abs(op1.dc3)
echo "sensitivity_pct_per_v = $&s1"
echo "sensitivity_pct_per_v = $&s2"
echo "sensitivity_pct_per_v = $&s3"
.endc
.end
