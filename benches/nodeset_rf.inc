* nodeset_rf.inc: the working state of the rf bench's circuit (det and ota
* as whole cells XD and XO, trig_in as XT, the ladder XL), run mode, reset
* released. The levels are those of benches/nodeset_loop.inc (the end of a
* power-up transient of the detector and OTA at tt, and the macro's nodeset
* for the trigger's input network), renamed to the whole cells' nodes:
* detc -> det, pg -> xd.pg, xdc.* -> xd.xcore.*, inna -> xo.inn,
* vbn -> xo.vbn, xoa.* -> xo.xamp.*, xof.* -> xo.xfb.*. Levels above 0.6 V
* as a drop below vdd. A starting guess only: rf_post.py fails the run when
* the .op falls back to ngspice's transient op.
.nodeset v(amp)=0.5005 v(det)={vdd-0.4707} v(idet)=0.3478 v(iota)=0.5038
.nodeset v(rfin)=0.0000 v(xd.pg)={vdd-0.4666} v(xd.xcore.r1)={vdd-0.0251} v(xd.xcore.r2)={vdd-0.0503}
.nodeset v(xd.xcore.r3)={vdd-0.0754} v(xd.xcore.r4)={vdd-0.1006} v(xd.xcore.r5)={vdd-0.1257} v(xd.xcore.r6)={vdd-0.1509}
.nodeset v(xd.xcore.s1)=0.0360 v(xd.xcore.s2)=0.0218 v(xd.xcore.s3)=0.0125 v(xd.xcore.s4)=0.0055
.nodeset v(xd.xcore.vg)=0.0671 v(xd.xcore.vsp)={vdd-0.1760} v(xo.vbn)=0.1234
.nodeset v(xo.xamp.n5)=0.1019 v(xo.xamp.p1)={vdd-0.2606} v(xo.xamp.p2)={vdd-0.2563} v(xo.xamp.tail)=0.3930
.nodeset v(xo.xfb.fd)={vdd-0.2591} v(xo.xfb.n1)=0.5001 v(xo.xfb.n2)=0.4998 v(xo.xfb.n3)=0.4996
.nodeset v(xo.xfb.xu1.g)=0.3975 v(xo.xfb.xu1.s)=0.5003 v(xo.xfb.xu2.g)=0.3972 v(xo.xfb.xu2.s)=0.4999
.nodeset v(xo.xfb.xu3.g)=0.3970 v(xo.xfb.xu3.s)=0.4997 v(xo.xfb.xu4.g)=0.3968 v(xo.xfb.xu4.s)=0.4995
.nodeset v(xo.inn)=0.4995 v(xt.fs)=0.5203 v(xt.g1)=0.4258
.nodeset v(xt.g2)=0.4258 v(xt.np1)=0.0514 v(xt.np2)=0.0262 v(xt.np3)=0.0111
.nodeset v(xt.pb)={vdd-0.2156} v(xt.t1)=0.5140 v(xt.xu1.n1)=0.0728 v(xt.xu1.n2)=0.0498
.nodeset v(xt.xu1.n3)=0.0361 v(xt.xu1.n4)=0.0261 v(xt.xu1.n5)=0.0180 v(xt.xu1.n6)=0.0113
.nodeset v(xt.xu1.n7)=0.0053 v(xt.xu1.s)=0.5140 v(xt.xu1.w)=0.5180 v(xt.xu1.z)={vdd-0.5898}
.nodeset v(xt.xu2.n1)=0.0728 v(xt.xu2.n2)=0.0498 v(xt.xu2.n3)=0.0361 v(xt.xu2.n4)=0.0261
.nodeset v(xt.xu2.n5)=0.0180 v(xt.xu2.n6)=0.0113 v(xt.xu2.n7)=0.0053 v(xt.xu2.s)=0.5141
.nodeset v(xt.xu2.w)=0.5180 v(xt.xu2.z)={vdd-0.5897} v(trig)=0.5000 v(vref)=0.5000
.nodeset v(vh)=0.5200 v(vl)=0.4800
