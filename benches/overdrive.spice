azuref overdrive against temperature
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
xload1 out1 0 azuref_tail_load
xload2 out2 0 azuref_tail_load
xload3 out3 0 azuref_tail_load

.control
save v(xdut.vbias) v(xdut.xcore.vr) @m.xdut.xcore.xmr9.msky130_fd_pr__nfet_01v8[vth]

* V_OV of the lowest MR unit, whose source is on vss
let overdrive = vector(7)
let k = 0
foreach celsius 0 25 30 35 40 45 70
  set temp = $celsius
  tran 1u 1m
  meas tran vbias_end find v(xdut.vbias) at=0.99m
  meas tran vth_end find @m.xdut.xcore.xmr9.msky130_fd_pr__nfet_01v8[vth] at=0.99m
  meas tran vds_end find v(xdut.xcore.vr) at=0.99m
  let const.overdrive[const.k] = vbias_end - vth_end
  echo "T = $celsius C, vbias = $&vbias_end, vth = $&vth_end, vds = $&vds_end"
  let const.k = const.k + 1
  destroy
end

* slope s_OV = T*dln(V_OV)/dT at 35 C from 30 and 40 C
let ov = const.overdrive
let vov_0c_mv = 1000*ov[0]
let vov_35c_mv = 1000*ov[3]
let vov_70c_mv = 1000*ov[6]
let sov_35c = (273.15+35)*(ov[4]-ov[2])/(10*ov[3])
echo "vov_0c_mv = $&vov_0c_mv"
echo "vov_35c_mv = $&vov_35c_mv"
echo "vov_70c_mv = $&vov_70c_mv"
echo "sov_35c = $&sov_35c"
.endc
.end
