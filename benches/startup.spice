azuref start-up
.include spice/azuref.spice
.include benches/tail_load.spice
* abstol 1 fA: while the rail is below 0.1 V every current is far below the
* default 1 pA, and with that default the ff_hot run with the 1 ms ramp took
* 1 ns steps while the rail was at 4 to 30 mV (15 minutes instead of 46 s)
.options method=gear reltol=1e-4 abstol=1e-15
.param release={ramp*1.62/vdd}
* The run ends 0.5 ms after the ramp, 300 us after the latest settling, where
* the output lies within a few ppm of its 1 ms value.
.csparam tstop={ramp+0.5m}

* one supply ramp feeds both copies through their own 10 ohm
vsup vsrc 0 pwl(0 0 {ramp} {vdd})
rsupfree vsrc freesup 10
vfreesup freesup vddfree 0
rsupheld vsrc vddheld 10

* free start from all nodes at 0
rfree0 trimfree0 0 1k
rfree1 trimfree1 0 1k
rfree2 trimfree2 vddfree 1k
xfree vddfree 0 trimfree0 trimfree1 trimfree2 freeout1 freeout2 freeout3 azuref
vfree1 freeout1 freeload1 0
vfree2 freeout2 freeload2 0
vfree3 freeout3 freeload3 0
xfreeload1 freeload1 0 azuref_tail_load
xfreeload2 freeload2 0 azuref_tail_load
xfreeload3 freeload3 0 azuref_tail_load

* second copy wired from its blocks, with ctrl held at its off rail
xcore vddheld 0 pg ctrl vbias va vb azuref_core
xbias vddheld 0 pg vbias azuref_biasgen
xamp vddheld 0 va vb ctrl pg azuref_amp
xstart vddheld 0 pg ctrl vbias va hold casdown azuref_startup
rheld0 trimheld0 0 1k
rheld1 trimheld1 0 1k
rheld2 trimheld2 vddheld 1k
xmirror vddheld 0 pg trimheld0 trimheld1 trimheld2 heldout1 heldout2 heldout3 casdown azuref_mirror
vheld1 heldout1 heldload1 0
vheld2 heldout2 heldload2 0
vheld3 heldout3 heldload3 0
xheldload1 heldload1 0 azuref_tail_load
xheldload2 heldload2 0 azuref_tail_load
xheldload3 heldload3 0 azuref_tail_load

* hold switch, released when the rail reaches 1.62 V
vhold holdsrc 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
rhold holdsrc holdgate 1k
xhold ctrl holdgate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set wr_singlescale
set wr_vecnames
save v(vsrc) i(vfreesup) i(vfree1) i(vfree2) i(vfree3) i(vheld1) i(vheld2) i(vheld3)
save v(xfree.hold) v(xfree.vbias) v(xfree.va) v(xfree.vb) v(hold) v(vbias) v(va) v(vb)
tran 0.5u $&tstop

* write each start as its own file, with the rail taken at the source
* The held copy goes first because its hold, vbias, va and vb are top-level
* nets, whose vectors the free copy's columns of the same names replace.
let vdd = v(vsrc)
let i1 = i(vheld1)
let i2 = i(vheld2)
let i3 = i(vheld3)
let vba = v(vb) - v(va)
wrdata startup_held.dat vdd i1 i2 i3 hold vbias vba
let i1 = i(vfree1)
let i2 = i(vfree2)
let i3 = i(vfree3)
let hold = v(xfree.hold)
let vbias = v(xfree.vbias)
let vba = v(xfree.vb) - v(xfree.va)
let idd = i(vfreesup)
wrdata startup_free.dat vdd i1 i2 i3 hold vbias vba idd
.endc
.end
