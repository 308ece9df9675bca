* azuref settled state

* Nodesets for every node of the reference that has a second stable state:
* the core, the bias generator, the mirror's cascode gate and the start-up's
* latches and timers. The analog levels start near the middle of the corners
* and benches/powerup.spice moves them to the end of a power-up, because
* from the middle levels the operating point at ss_cold can fall onto the
* dead core or a 34 nA state. Levels that follow the rail are set from vdd.
.param set_pg={vdd-0.9} set_ctrl=0.49 set_va=0.45 set_vb=0.45
.param set_vbias=1.04 set_nt=0.49 set_v0=0.92 set_v1=0.96 set_v2=1.0
.param set_cascode={vdd-1.15} set_hm={vdd}

* Newton from these levels needs up to a few thousand iterations at single
* points of the temperature walk. With 1,000 it gave up there, gmin and
* source stepping failed too, and ngspice's transient fallback left a dead
* core. abstol 1 fA as in the start-up bench, because with the default 1 pA
* the power-up at ff_hot spends 17 Newton iterations a time point while the
* rail is low, and takes 94 s instead of 57 s.
.options itl1=5000 itl2=5000 abstol=1e-15

* core, bias generator and cascode gate
.nodeset v(xdut.pg)={set_pg} v(xdut.ctrl)={set_ctrl} v(xdut.va)={set_va} v(xdut.vb)={set_vb}
+ v(xdut.vbias)={set_vbias} v(xdut.xbias.nt)={set_nt} v(xdut.xbias.v0)={set_v0}
+ v(xdut.xbias.v1)={set_v1} v(xdut.xbias.v2)={set_v2} v(xdut.xmirror.cascode_gate)={set_cascode}

* start-up released: sense low, both timers run out, hold and casdown low,
* the hold reference off, the collapse sensor on and pgood set
.nodeset v(xdut.xstart.sense)=0 v(xdut.xstart.armb)={vdd} v(xdut.xstart.armed)=0
+ v(xdut.xstart.clo)=0 v(xdut.xstart.t1)={vdd} v(xdut.xstart.b1)=0
+ v(xdut.xstart.boostb)={vdd} v(xdut.xstart.boost)=0 v(xdut.xstart.t2)={vdd}
+ v(xdut.xstart.h1)=0 v(xdut.xstart.h2)={vdd} v(xdut.hold)=0
+ v(xdut.xstart.holdb)={vdd} v(xdut.casdown)=0 v(xdut.xstart.hg)=0
+ v(xdut.xstart.hsrc)=0 v(xdut.xstart.hm)={set_hm} v(xdut.xstart.uvd)={vdd}
+ v(xdut.xstart.pgoodb)=0 v(xdut.xstart.pgood)={vdd} v(xdut.xstart.re)={vdd}
+ v(xdut.xstart.pgs)=0 v(xdut.xstart.a)=0 v(xdut.xstart.b)={vdd}
+ v(xdut.xstart.hgt)=0 v(xdut.xstart.kk)=0 v(xdut.xstart.hd)=0 v(xdut.xstart.bc)=0
+ v(xdut.xstart.hnc)=0 v(xdut.xstart.r)=0 v(xdut.xstart.r1)=0 v(xdut.xstart.r2)=0
+ v(xdut.xstart.ds1)=0 v(xdut.xstart.ds2)=0 v(xdut.xstart.ds3)=0 v(xdut.xstart.ds4)=0
+ v(xdut.xstart.kp1)={vdd} v(xdut.xstart.kp2)={vdd} v(xdut.xstart.kp3)={vdd}

* start-up nodes that only leakage sets once released
* Newton from zero on these nodes failed at single points of the
* temperature walk, and ngspice's transient fallback then left a false state.
.nodeset v(xdut.xstart.bs)={vdd-0.75} v(xdut.xstart.x)={vdd-0.5} v(xdut.xstart.hq)=0.07
+ v(xdut.xstart.vp)={vdd} v(xdut.xstart.t2s)={vdd} v(xdut.xstart.bt)=0 v(xdut.xstart.cds)=0
+ v(xdut.xstart.hg1)=0 v(xdut.xstart.vg)=0 v(xdut.xstart.vr)=0 v(xdut.xstart.vr1)=0
+ v(xdut.xstart.vr2)=0 v(xdut.xstart.rs0)=0 v(xdut.xstart.rs1)=0 v(xdut.xstart.rs2)=0
+ v(xdut.xstart.rs3)=0 v(xdut.xstart.uvs)={set_vbias-0.5}
