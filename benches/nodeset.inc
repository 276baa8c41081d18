* nodeset.inc: the working state of the whole macro (instance XDUT, run mode,
* no carrier, reset released, comparator state S = 0, DOUT low) for the
* benches that start from an .op (noise, quiet's noise sizing). Written by
* hand from the end of a 600 ms power-up transient of the macro at tt, 70 C
* (gear, 20 us steps): each node's level, those above 0.6 V as a drop below
* vdd so that it follows the corner's supply. Nodes inside the drawn cells'
* own subcircuits are left out (their extraction renames them). A starting
* guess only: the benches fail when the .op falls back to the transient op.
.nodeset v(atb0)={vdd-0.0436} v(atb1)={vdd-0.0436} v(dout)=0.0000 v(rfin)=0.0000
.nodeset v(xdut.amp)=0.4498 v(xdut.det)={vdd-0.5307} v(xdut.idet)=0.2605 v(xdut.iota)=0.4577
.nodeset v(xdut.itrig)=0.1031 v(xdut.porb)={vdd-0.0000} v(xdut.preset)=0.0005 v(xdut.trig)=0.5139
.nodeset v(xdut.vh)=0.5361 v(xdut.vl)=0.4925 v(xdut.vref)=0.5142 v(xdut.xbias.a)=0.0003
.nodeset v(xdut.xbias.cn)=0.0280 v(xdut.xbias.d)={vdd-0.0027} v(xdut.xbias.d2)=0.1420 v(xdut.xbias.f)=0.0903
.nodeset v(xdut.xbias.g)=0.0754 v(xdut.xbias.gd)=0.0281 v(xdut.xbias.gs)=0.0754 v(xdut.xbias.m)={vdd-0.0308}
.nodeset v(xdut.xbias.n1)=0.1776 v(xdut.xbias.pbs)={vdd-0.0000} v(xdut.xbias.pr)=0.0000 v(xdut.xbias.pr1)=0.0003
.nodeset v(xdut.xbias.prs)={vdd-0.0204} v(xdut.xbias.rb)=0.0615 v(xdut.xbias.rb1)=0.0547 v(xdut.xbias.rb2)=0.0478
.nodeset v(xdut.xbias.rb3)=0.0410 v(xdut.xbias.rb4)=0.0342 v(xdut.xbias.rb5)=0.0273 v(xdut.xbias.rb6)=0.0205
.nodeset v(xdut.xbias.rb7)=0.0137 v(xdut.xbias.rb8)=0.0068 v(xdut.xbias.rw)=0.1589 v(xdut.xbias.rx1)=0.0002
.nodeset v(xdut.xbias.rx10)=0.0001 v(xdut.xbias.rx11)=0.0001 v(xdut.xbias.rx12)=0.0001 v(xdut.xbias.rx13)=0.0001
.nodeset v(xdut.xbias.rx14)=0.0001 v(xdut.xbias.rx15)=0.0001 v(xdut.xbias.rx16)=0.0001 v(xdut.xbias.rx17)=0.0001
.nodeset v(xdut.xbias.rx18)=0.0001 v(xdut.xbias.rx19)=0.0001 v(xdut.xbias.rx2)=0.0002 v(xdut.xbias.rx20)=0.0000
.nodeset v(xdut.xbias.rx21)=0.0000 v(xdut.xbias.rx22)=0.0000 v(xdut.xbias.rx23)=0.0000 v(xdut.xbias.rx3)=0.0002
.nodeset v(xdut.xbias.rx4)=0.0002 v(xdut.xbias.rx5)=0.0002 v(xdut.xbias.rx6)=0.0002 v(xdut.xbias.rx7)=0.0002
.nodeset v(xdut.xbias.rx8)=0.0002 v(xdut.xbias.rx9)=0.0002 v(xdut.xbias.vl)=0.1932 v(xdut.xbias.vp)={vdd-0.3140}
.nodeset v(xdut.xbias.w)=0.0000 v(xdut.xbias.wb)=0.0003 v(xdut.xbias.ws)=0.1589 v(xdut.xbias.xa)={vdd-0.0001}
.nodeset v(xdut.xbias.xb)=0.0000 v(xdut.xbias.xd)={vdd-0.1187} v(xdut.xbias.xdet)={vdd-0.1190} v(xdut.xbias.xl1)={vdd-0.1187}
.nodeset v(xdut.xbias.xlad)={vdd-0.1199} v(xdut.xbias.xota)={vdd-0.1189} v(xdut.xbias.xtrg)={vdd-0.1190} v(xdut.xbias.y)=0.0095
.nodeset v(xdut.xbias.z)={vdd-0.0006} v(xdut.xdet.pg)={vdd-0.4750} v(xdut.xdet.xcore.r1)={vdd-0.0302} v(xdut.xdet.xcore.r2)={vdd-0.0605}
.nodeset v(xdut.xdet.xcore.r3)={vdd-0.0907} v(xdut.xdet.xcore.r4)={vdd-0.1209} v(xdut.xdet.xcore.r5)={vdd-0.1512} v(xdut.xdet.xcore.r6)={vdd-0.1814}
.nodeset v(xdut.xdet.xcore.s1)=0.0179 v(xdut.xdet.xcore.s2)=0.0124 v(xdut.xdet.xcore.s3)=0.0077 v(xdut.xdet.xcore.s4)=0.0036
.nodeset v(xdut.xdet.xcore.vg)=0.0247 v(xdut.xdet.xcore.vsp)={vdd-0.2117} v(xdut.xladder.h0)=0.5236 v(xdut.xladder.h1)=0.5236
.nodeset v(xdut.xladder.h2)=0.5236 v(xdut.xladder.h3)=0.5236 v(xdut.xladder.l0)=0.5049 v(xdut.xladder.l1)=0.5049
.nodeset v(xdut.xladder.l2)=0.5049 v(xdut.xladder.l3)=0.5049 v(xdut.xladder.rh2a)=0.5236 v(xdut.xladder.rh3a)=0.5330
.nodeset v(xdut.xladder.rh3b)=0.5298 v(xdut.xladder.rh3c)=0.5267 v(xdut.xladder.rhfa)=0.5204 v(xdut.xladder.rhfb)=0.5173
.nodeset v(xdut.xladder.rl2a)=0.5049 v(xdut.xladder.rl3a)=0.5018 v(xdut.xladder.rl3b)=0.4987 v(xdut.xladder.rl3c)=0.4956
.nodeset v(xdut.xladder.rlfa)=0.5111 v(xdut.xladder.rlfb)=0.5080 v(xdut.xota.inn)=0.4498 v(xdut.xota.vbn)=0.0904
.nodeset v(xdut.xota.xamp.n5)=0.0674 v(xdut.xota.xamp.p1)={vdd-0.2302} v(xdut.xota.xamp.p2)={vdd-0.2219} v(xdut.xota.xamp.tail)=0.3928
.nodeset v(xdut.xota.xfb.fd)={vdd-0.2212} v(xdut.xota.xfb.n1)=0.4497 v(xdut.xota.xfb.n2)=0.4497 v(xdut.xota.xfb.n3)=0.4497
.nodeset v(xdut.xota.xfb.xu1.g)=0.3961 v(xdut.xota.xfb.xu1.s)=0.4497 v(xdut.xota.xfb.xu2.g)=0.3961 v(xdut.xota.xfb.xu2.s)=0.4497
.nodeset v(xdut.xota.xfb.xu3.g)=0.3961 v(xdut.xota.xfb.xu3.s)=0.4497 v(xdut.xota.xfb.xu4.g)=0.3961 v(xdut.xota.xfb.xu4.s)=0.4498
.nodeset v(xdut.xtestmux.en2)=0.0000 v(xdut.xtestmux.en2b)={vdd-0.0001} v(xdut.xtestmux.m0)={vdd-0.0000} v(xdut.xtestmux.m1)={vdd-0.0000}
.nodeset v(xdut.xtestmux.mid)=0.5142 v(xdut.xtestmux.nor1)={vdd-0.0000} v(xdut.xtestmux.testb)={vdd-0.0000} v(xdut.xtestmux.u0)={vdd-0.0000}
.nodeset v(xdut.xtestmux.u1)={vdd-0.0000} v(xdut.xtrig.d1)=0.1041 v(xdut.xtrig.d2)=0.0807 v(xdut.xtrig.nb1)=0.0514
.nodeset v(xdut.xtrig.nb2)=0.0262 v(xdut.xtrig.nb3)=0.0111 v(xdut.xtrig.ni2)=0.0266 v(xdut.xtrig.ni3)=0.0000
.nodeset v(xdut.xtrig.no)=0.0000 v(xdut.xtrig.ns1)=0.0000 v(xdut.xtrig.ns2)=0.0000 v(xdut.xtrig.p4)={vdd-0.2726}
.nodeset v(xdut.xtrig.pbc)={vdd-0.2155} v(xdut.xtrig.q)=0.0009 v(xdut.xtrig.qb)={vdd-0.0000} v(xdut.xtrig.qn)={vdd-0.1450}
.nodeset v(xdut.xtrig.qp)={vdd-0.0000} v(xdut.xtrig.ref)=0.5361 v(xdut.xtrig.s)=0.0000 v(xdut.xtrig.s2)=0.0000
.nodeset v(xdut.xtrig.sb)={vdd-0.0000} v(xdut.xtrig.sp)=0.1778 v(xdut.xtrig.tl)={vdd-0.4643} v(xdut.xtrig.xin.fs)=0.5203
.nodeset v(xdut.xtrig.xin.g1)=0.4258 v(xdut.xtrig.xin.g2)=0.4258 v(xdut.xtrig.xin.np1)=0.0514 v(xdut.xtrig.xin.np2)=0.0262
.nodeset v(xdut.xtrig.xin.np3)=0.0111 v(xdut.xtrig.xin.pb)={vdd-0.2156} v(xdut.xtrig.xin.t1)=0.5140 v(xdut.xtrig.xin.xu1.n1)=0.0728
.nodeset v(xdut.xtrig.xin.xu1.n2)=0.0498 v(xdut.xtrig.xin.xu1.n3)=0.0361 v(xdut.xtrig.xin.xu1.n4)=0.0261 v(xdut.xtrig.xin.xu1.n5)=0.0180
.nodeset v(xdut.xtrig.xin.xu1.n6)=0.0113 v(xdut.xtrig.xin.xu1.n7)=0.0053 v(xdut.xtrig.xin.xu1.s)=0.5140 v(xdut.xtrig.xin.xu1.w)=0.5180
.nodeset v(xdut.xtrig.xin.xu1.z)={vdd-0.5898} v(xdut.xtrig.xin.xu2.n1)=0.0728 v(xdut.xtrig.xin.xu2.n2)=0.0498 v(xdut.xtrig.xin.xu2.n3)=0.0361
.nodeset v(xdut.xtrig.xin.xu2.n4)=0.0261 v(xdut.xtrig.xin.xu2.n5)=0.0180 v(xdut.xtrig.xin.xu2.n6)=0.0113 v(xdut.xtrig.xin.xu2.n7)=0.0053
.nodeset v(xdut.xtrig.xin.xu2.s)=0.5141 v(xdut.xtrig.xin.xu2.w)=0.5180 v(xdut.xtrig.xin.xu2.z)={vdd-0.5897} v(xdut.xtrig.y)={vdd-0.0286}
