* azuref top level
.include spice/azuref_core.spice
.include spice/azuref_biasgen.spice
.include spice/azuref_amp.spice
.include spice/azuref_startup.spice
.include spice/azuref_mirror.spice

.subckt azuref vdd vss trim0 trim1 trim2 iout1 iout2 iout3
xcore vdd vss pg ctrl vbias va vb azuref_core
xbias vdd vss pg vbias azuref_biasgen
xamp vdd vss va vb ctrl pg azuref_amp
xstart vdd vss pg ctrl vbias va hold casdown azuref_startup
xmirror vdd vss pg trim0 trim1 trim2 iout1 iout2 iout3 casdown azuref_mirror
.ends azuref
