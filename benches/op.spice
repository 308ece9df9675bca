azuref operating point
.include spice/azuref.spice
.include benches/tail_load.spice
* abstol 1 fA as in the start-up bench, because with the default 1 pA the
* power-up at ff_hot spends 17 Newton iterations a time point while the rail
* is low, and takes 94 s instead of 57 s
.options method=gear reltol=1e-4 abstol=1e-15

* supply through its source impedance
vsup vsrc 0 pwl(0 0 10u {vdd})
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
save i(vmeas1) i(vmeas2) i(vmeas3) i(vsup)
tran 0.5u 0.6m

* Average the last 100 us, and the 100 us before it for the settling check.
* The start-up settles within 200 us of the rail, and 300 us later every
* corner lies within 2 ppm of a 1 ms run.
meas tran iout1 avg i(vmeas1) from=0.5m to=0.6m
meas tran iout2 avg i(vmeas2) from=0.5m to=0.6m
meas tran iout3 avg i(vmeas3) from=0.5m to=0.6m
meas tran isup avg i(vsup) from=0.5m to=0.6m
meas tran early1 avg i(vmeas1) from=0.4m to=0.5m
let iout1_na = iout1*1e9
let iout2_na = iout2*1e9
let iout3_na = iout3*1e9
let idd_ua = -isup*1e6
let window_change_pct = 100*(iout1 - early1)/iout1
echo "iout_na = $&iout1_na"
echo "iout_na = $&iout2_na"
echo "iout_na = $&iout3_na"
echo "iout1_na = $&iout1_na"
echo "iout2_na = $&iout2_na"
echo "iout3_na = $&iout3_na"
echo "idd_ua = $&idd_ua"
echo "window_change_pct = $&window_change_pct"
.endc
.end
