* nodeset_loop.inc: the working state of the loop bench's circuit (det_core,
* det_servo, the OTA's parts, trig_in as XT, the ladder), from the end of a
* power-up transient of the detector and OTA at tt (the detector's design
* runs) and the macro's nodeset for the trigger's input network; levels above
* 0.6 V as a drop below vdd. A starting guess: op_post.py fails the run when
* the .op falls back to the transient op.
.nodeset v(amp)=0.5005 v(detc)={vdd-0.4707} v(idet)=0.3478 v(iota)=0.5038
.nodeset v(rfin)=0.0000 v(pg)={vdd-0.4666} v(xdc.r1)={vdd-0.0251} v(xdc.r2)={vdd-0.0503}
.nodeset v(xdc.r3)={vdd-0.0754} v(xdc.r4)={vdd-0.1006} v(xdc.r5)={vdd-0.1257} v(xdc.r6)={vdd-0.1509}
.nodeset v(xdc.s1)=0.0360 v(xdc.s2)=0.0218 v(xdc.s3)=0.0125 v(xdc.s4)=0.0055
.nodeset v(xdc.vg)=0.0671 v(xdc.vsp)={vdd-0.1760} v(innf)=0.4995 v(vbn)=0.1234
.nodeset v(xoa.n5)=0.1019 v(xoa.p1)={vdd-0.2606} v(xoa.p2)={vdd-0.2563} v(xoa.tail)=0.3930
.nodeset v(xof.fd)={vdd-0.2591} v(xof.n1)=0.5001 v(xof.n2)=0.4998 v(xof.n3)=0.4996
.nodeset v(xof.xu1.g)=0.3975 v(xof.xu1.s)=0.5003 v(xof.xu2.g)=0.3972 v(xof.xu2.s)=0.4999
.nodeset v(xof.xu3.g)=0.3970 v(xof.xu3.s)=0.4997 v(xof.xu4.g)=0.3968 v(xof.xu4.s)=0.4995
.nodeset v(inna)=0.4995 v(dets)={vdd-0.4707} v(xt.fs)=0.5203 v(xt.g1)=0.4258
.nodeset v(xt.g2)=0.4258 v(xt.np1)=0.0514 v(xt.np2)=0.0262 v(xt.np3)=0.0111
.nodeset v(xt.pb)={vdd-0.2156} v(xt.t1)=0.5140 v(xt.xu1.n1)=0.0728 v(xt.xu1.n2)=0.0498
.nodeset v(xt.xu1.n3)=0.0361 v(xt.xu1.n4)=0.0261 v(xt.xu1.n5)=0.0180 v(xt.xu1.n6)=0.0113
.nodeset v(xt.xu1.n7)=0.0053 v(xt.xu1.s)=0.5140 v(xt.xu1.w)=0.5180 v(xt.xu1.z)={vdd-0.5898}
.nodeset v(xt.xu2.n1)=0.0728 v(xt.xu2.n2)=0.0498 v(xt.xu2.n3)=0.0361 v(xt.xu2.n4)=0.0261
.nodeset v(xt.xu2.n5)=0.0180 v(xt.xu2.n6)=0.0113 v(xt.xu2.n7)=0.0053 v(xt.xu2.s)=0.5141
.nodeset v(xt.xu2.w)=0.5180 v(xt.xu2.z)={vdd-0.5897} v(trig)=0.5000 v(vref)=0.5000
.nodeset v(vh)=0.5200 v(vl)=0.4800
