azuref Verilog-A model over temperature and supply
.include benches/tail_load.spice
.include azuref_fit.model
.options method=gear reltol=1e-4
.param code = 4

* supply through its source impedance
vsup vsrc 0 dc {vdd}
rsup vsrc vdd 10

* trim code through 1 kohm, one bit a pin
vcode0 code0 0 dc {vdd * (code - 2 * floor(code / 2))}
vcode1 code1 0 dc {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 code2 0 dc {vdd * floor(code / 4)}
rtrim0 code0 trim0 1k
rtrim1 code1 trim1 1k
rtrim2 code2 trim2 1k

* model with the three loads
ndut vdd 0 trim0 trim1 trim2 out1 out2 out3 azuref_fit
vmeas1 out1 load1 0
vmeas2 out2 load2 0
vmeas3 out3 load3 0
xload1 load1 0 azuref_tail_load
xload2 load2 0 azuref_tail_load
xload3 load3 0 azuref_tail_load

.control
pre_osdi azuref.osdi
set wr_singlescale
set wr_vecnames

* 0 to 70 C by 1 C inside 1.62 to 1.98 V by 10 mV
dc temp 0 70 1 vsup 1.62 1.98 0.01
let vdd = v(vdd)
let i1 = i(vmeas1)
let i2 = i(vmeas2)
let i3 = i(vmeas3)
let code0 = v(code0)
let code2 = v(code2)
wrdata sweep.dat vdd i1 i2 i3 code0 code2
.endc
.end
