* azuref top level
.subckt azuref vdd vss trim0 trim1 trim2 iout1 iout2 iout3
xcore vdd vss pg ctrl vbias va vb sense azuref_core
xbias vdd vss pg vbias azuref_biasgen
xamp vdd vss va vb ctrl pg azuref_amp
xstart vdd vss pg ctrl sense azuref_startup
xmirror vdd vss pg trim0 trim1 trim2 iout1 iout2 iout3 azuref_mirror
.ends azuref
