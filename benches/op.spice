azuref operating point
.include spice/azuref.spice
.include benches/tail_load.spice
.options method=gear reltol=1e-4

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
tran 0.5u 1.4m

* average the last 200 us, and the 200 us before it for the settling check
meas tran iout1 avg i(vmeas1) from=1.2m to=1.4m
meas tran iout2 avg i(vmeas2) from=1.2m to=1.4m
meas tran iout3 avg i(vmeas3) from=1.2m to=1.4m
meas tran isup avg i(vsup) from=1.2m to=1.4m
meas tran early1 avg i(vmeas1) from=1.0m to=1.2m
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
