* nodeset.inc: the working state of the whole macro (instance XDUT, run mode,
* no carrier, reset released, comparator state S = 0, DOUT low) for the
* benches that start from an .op at 70 C (noise). Copied from the ends of
* power-up transients of the macro with the benches' wire loads: tt 1.2 V
* 70 C (600 ms, gear, 20 us steps) and ss 1.08 V 70 C (500 ms, backward
* Euler, 10 us steps, release at 84 ms). Nodes above 0.6 V are written as a
* drop below vdd so that they follow the supply. A node whose ss level lies
* within 3 mV of the tt level carried to 1.08 V keeps the tt level alone;
* the others choose by the supply (ns_ss: the ss corner at 1.08 V): from the
* tt state alone the .op fell back to the transient op at ss 70 C. ff 1.32 V
* 70 C converges from the tt state. A starting guess only: the benches fail
* when the .op falls back to the transient op.
* The benches simulate the drawn ladder extracted: its inner nodes that the
* layout does not label (the segment joints) have no name there and are left
* out; their neighbours' levels and the .op place them.
.param ns_ss={vdd < 1.14 ? 1 : 0}
.nodeset v(atb0)={vdd-0.0436} v(atb1)={vdd-0.0436} v(dout)=0.0000 v(rfin)=0.0000
.nodeset v(xdut.amp)={ns_ss ? 0.5413 : 0.4498} v(xdut.det)={ns_ss ? 0.5536 : vdd-0.5307}
.nodeset v(xdut.idet)={ns_ss ? 0.3658 : 0.2605} v(xdut.iota)={ns_ss ? 0.5464 : 0.4577}
.nodeset v(xdut.itrig)={ns_ss ? 0.1352 : 0.1031} v(xdut.porb)={vdd-0.0000} v(xdut.preset)=0.0005
.nodeset v(xdut.trig)={ns_ss ? 0.5745 : 0.5139} v(xdut.vh)={ns_ss ? 0.5984 : 0.5361}
.nodeset v(xdut.vl)={ns_ss ? 0.5506 : 0.4925} v(xdut.vref)={ns_ss ? 0.5745 : 0.5142}
.nodeset v(xdut.xbias.a)=0.0003 v(xdut.xbias.cn)=0.0280 v(xdut.xbias.d)={vdd-0.0027}
.nodeset v(xdut.xbias.d2)={ns_ss ? 0.1722 : 0.1420} v(xdut.xbias.f)={ns_ss ? 0.0838 : 0.0903}
.nodeset v(xdut.xbias.g)={ns_ss ? 0.1061 : 0.0754} v(xdut.xbias.gd)={ns_ss ? 0.0594 : 0.0281}
.nodeset v(xdut.xbias.gs)={ns_ss ? 0.1061 : 0.0754}
.nodeset v(xdut.xbias.m)={ns_ss ? (vdd-0.0622) : vdd-0.0308}
.nodeset v(xdut.xbias.n1)={ns_ss ? 0.2717 : 0.1776} v(xdut.xbias.pbs)={vdd-0.0000}
.nodeset v(xdut.xbias.pr)=0.0000 v(xdut.xbias.pr1)=0.0003 v(xdut.xbias.prs)={vdd-0.0204}
.nodeset v(xdut.xbias.rb)=0.0615 v(xdut.xbias.rb1)=0.0547 v(xdut.xbias.rb2)=0.0478
.nodeset v(xdut.xbias.rb3)=0.0410 v(xdut.xbias.rb4)=0.0342 v(xdut.xbias.rb5)=0.0273
.nodeset v(xdut.xbias.rb6)=0.0205 v(xdut.xbias.rb7)=0.0137 v(xdut.xbias.rb8)=0.0068
.nodeset v(xdut.xbias.rw)={ns_ss ? 0.1756 : 0.1589} v(xdut.xbias.rx1)=0.0002
.nodeset v(xdut.xbias.rx10)=0.0001 v(xdut.xbias.rx11)=0.0001 v(xdut.xbias.rx12)=0.0001
.nodeset v(xdut.xbias.rx13)=0.0001 v(xdut.xbias.rx14)=0.0001 v(xdut.xbias.rx15)=0.0001
.nodeset v(xdut.xbias.rx16)=0.0001 v(xdut.xbias.rx17)=0.0001 v(xdut.xbias.rx18)=0.0001
.nodeset v(xdut.xbias.rx19)=0.0001 v(xdut.xbias.rx2)=0.0002 v(xdut.xbias.rx20)=0.0000
.nodeset v(xdut.xbias.rx21)=0.0000 v(xdut.xbias.rx22)=0.0000 v(xdut.xbias.rx23)=0.0000
.nodeset v(xdut.xbias.rx3)=0.0002 v(xdut.xbias.rx4)=0.0002 v(xdut.xbias.rx5)=0.0002
.nodeset v(xdut.xbias.rx6)=0.0002 v(xdut.xbias.rx7)=0.0002 v(xdut.xbias.rx8)=0.0002
.nodeset v(xdut.xbias.rx9)=0.0002 v(xdut.xbias.vl)={ns_ss ? 0.2194 : 0.1932}
.nodeset v(xdut.xbias.vp)={ns_ss ? (vdd-0.3556) : vdd-0.3140} v(xdut.xbias.w)=0.0000
.nodeset v(xdut.xbias.wb)=0.0003 v(xdut.xbias.ws)={ns_ss ? 0.1756 : 0.1589}
.nodeset v(xdut.xbias.xa)={vdd-0.0001} v(xdut.xbias.xb)=0.0000 v(xdut.xbias.xd)={vdd-0.1187}
.nodeset v(xdut.xbias.xdet)={vdd-0.1190} v(xdut.xbias.xl1)={vdd-0.1187}
.nodeset v(xdut.xbias.xlad)={vdd-0.1199} v(xdut.xbias.xota)={vdd-0.1189}
.nodeset v(xdut.xbias.xtrg)={vdd-0.1190} v(xdut.xbias.y)={ns_ss ? 0.0061 : 0.0095}
.nodeset v(xdut.xbias.z)={vdd-0.0006} v(xdut.xdet.pg)={ns_ss ? 0.5819 : vdd-0.4750}
.nodeset v(xdut.xdet.xcore.r1)={vdd-0.0302} v(xdut.xdet.xcore.r2)={ns_ss ? (vdd-0.0563) : vdd-0.0605}
.nodeset v(xdut.xdet.xcore.r3)={ns_ss ? (vdd-0.0844) : vdd-0.0907}
.nodeset v(xdut.xdet.xcore.r4)={ns_ss ? (vdd-0.1125) : vdd-0.1209}
.nodeset v(xdut.xdet.xcore.r5)={ns_ss ? (vdd-0.1407) : vdd-0.1512}
.nodeset v(xdut.xdet.xcore.r6)={ns_ss ? (vdd-0.1688) : vdd-0.1814}
.nodeset v(xdut.xdet.xcore.s1)={ns_ss ? 0.0340 : 0.0179}
.nodeset v(xdut.xdet.xcore.s2)={ns_ss ? 0.0215 : 0.0124}
.nodeset v(xdut.xdet.xcore.s3)={ns_ss ? 0.0126 : 0.0077} v(xdut.xdet.xcore.s4)=0.0036
.nodeset v(xdut.xdet.xcore.vg)={ns_ss ? 0.0553 : 0.0247}
.nodeset v(xdut.xdet.xcore.vsp)={ns_ss ? (vdd-0.1969) : vdd-0.2117}
.nodeset v(xdut.xladder.h0)={ns_ss ? 0.5847 : 0.5236} v(xdut.xladder.h1)={ns_ss ? 0.5847 : 0.5236}
.nodeset v(xdut.xladder.h2)={ns_ss ? 0.5847 : 0.5236} v(xdut.xladder.h3)={ns_ss ? 0.5847 : 0.5236}
.nodeset v(xdut.xladder.l0)={ns_ss ? 0.5642 : 0.5049} v(xdut.xladder.l1)={ns_ss ? 0.5642 : 0.5049}
.nodeset v(xdut.xladder.l2)={ns_ss ? 0.5642 : 0.5049} v(xdut.xladder.l3)={ns_ss ? 0.5642 : 0.5049}
.nodeset v(xdut.xota.inn)={ns_ss ? 0.5409 : 0.4498}
.nodeset v(xdut.xota.vbn)={ns_ss ? 0.1306 : 0.0904} v(xdut.xota.xamp.n5)={ns_ss ? 0.1060 : 0.0674}
.nodeset v(xdut.xota.xamp.p1)={ns_ss ? (vdd-0.2745) : vdd-0.2302}
.nodeset v(xdut.xota.xamp.p2)={ns_ss ? (vdd-0.2688) : vdd-0.2219}
.nodeset v(xdut.xota.xamp.tail)={ns_ss ? 0.4260 : 0.3928}
.nodeset v(xdut.xota.xfb.fd)={ns_ss ? (vdd-0.2843) : vdd-0.2212}
.nodeset v(xdut.xota.xfb.n1)={ns_ss ? 0.5412 : 0.4497} v(xdut.xota.xfb.n2)={ns_ss ? 0.5410 : 0.4497}
.nodeset v(xdut.xota.xfb.n3)={ns_ss ? 0.5410 : 0.4497}
.nodeset v(xdut.xota.xfb.xu1.g)={ns_ss ? 0.4235 : 0.3961}
.nodeset v(xdut.xota.xfb.xu1.s)={ns_ss ? 0.5412 : 0.4497}
.nodeset v(xdut.xota.xfb.xu2.g)={ns_ss ? 0.4234 : 0.3961}
.nodeset v(xdut.xota.xfb.xu2.s)={ns_ss ? 0.5411 : 0.4497}
.nodeset v(xdut.xota.xfb.xu3.g)={ns_ss ? 0.4233 : 0.3961}
.nodeset v(xdut.xota.xfb.xu3.s)={ns_ss ? 0.5410 : 0.4497}
.nodeset v(xdut.xota.xfb.xu4.g)={ns_ss ? 0.4232 : 0.3961}
.nodeset v(xdut.xota.xfb.xu4.s)={ns_ss ? 0.5409 : 0.4498} v(xdut.xtestmux.en2)=0.0000
.nodeset v(xdut.xtestmux.en2b)={vdd-0.0001} v(xdut.xtestmux.m0)={vdd-0.0000}
.nodeset v(xdut.xtestmux.m1)={vdd-0.0000} v(xdut.xtestmux.mid)={ns_ss ? 0.5745 : 0.5142}
.nodeset v(xdut.xtestmux.nor1)={vdd-0.0000} v(xdut.xtestmux.testb)={vdd-0.0000}
.nodeset v(xdut.xtestmux.u0)={vdd-0.0000} v(xdut.xtestmux.u1)={vdd-0.0000}
.nodeset v(xdut.xtrig.d1)={ns_ss ? 0.1359 : 0.1041} v(xdut.xtrig.d2)={ns_ss ? 0.1096 : 0.0807}
.nodeset v(xdut.xtrig.nb1)=0.0514 v(xdut.xtrig.nb2)=0.0262 v(xdut.xtrig.nb3)=0.0111
.nodeset v(xdut.xtrig.ni2)=0.0266 v(xdut.xtrig.ni3)=0.0000 v(xdut.xtrig.no)=0.0000
.nodeset v(xdut.xtrig.ns1)=0.0000 v(xdut.xtrig.ns2)=0.0000
.nodeset v(xdut.xtrig.p4)={ns_ss ? (vdd-0.3217) : vdd-0.2726}
.nodeset v(xdut.xtrig.pbc)={ns_ss ? (vdd-0.2660) : vdd-0.2155} v(xdut.xtrig.q)=0.0009
.nodeset v(xdut.xtrig.qb)={vdd-0.0000} v(xdut.xtrig.qn)={ns_ss ? (vdd-0.1353) : vdd-0.1450}
.nodeset v(xdut.xtrig.qp)={vdd-0.0000} v(xdut.xtrig.ref)={ns_ss ? 0.5984 : 0.5361}
.nodeset v(xdut.xtrig.s)=0.0000 v(xdut.xtrig.s2)=0.0000 v(xdut.xtrig.sb)={vdd-0.0000}
.nodeset v(xdut.xtrig.sp)={ns_ss ? 0.1739 : 0.1778}
.nodeset v(xdut.xtrig.tl)={ns_ss ? (vdd-0.2370) : vdd-0.4643}
.nodeset v(xdut.xtrig.xin.fs)={ns_ss ? 0.5785 : 0.5203}
.nodeset v(xdut.xtrig.xin.g1)={ns_ss ? 0.4380 : 0.4258}
.nodeset v(xdut.xtrig.xin.g2)={ns_ss ? 0.4380 : 0.4258} v(xdut.xtrig.xin.np1)=0.0514
.nodeset v(xdut.xtrig.xin.np2)=0.0262 v(xdut.xtrig.xin.np3)=0.0111
.nodeset v(xdut.xtrig.xin.pb)={ns_ss ? (vdd-0.2660) : vdd-0.2156}
.nodeset v(xdut.xtrig.xin.t1)={ns_ss ? 0.5744 : 0.5140} v(xdut.xtrig.xin.xu1.n1)=0.0728
.nodeset v(xdut.xtrig.xin.xu1.n2)=0.0498 v(xdut.xtrig.xin.xu1.n3)=0.0361
.nodeset v(xdut.xtrig.xin.xu1.n4)=0.0261 v(xdut.xtrig.xin.xu1.n5)=0.0180
.nodeset v(xdut.xtrig.xin.xu1.n6)=0.0113 v(xdut.xtrig.xin.xu1.n7)=0.0053
.nodeset v(xdut.xtrig.xin.xu1.s)={ns_ss ? 0.5744 : 0.5140}
.nodeset v(xdut.xtrig.xin.xu1.w)={ns_ss ? 0.5767 : 0.5180}
.nodeset v(xdut.xtrig.xin.xu1.z)={ns_ss ? (vdd-0.3646) : vdd-0.5898} v(xdut.xtrig.xin.xu2.n1)=0.0728
.nodeset v(xdut.xtrig.xin.xu2.n2)=0.0498 v(xdut.xtrig.xin.xu2.n3)=0.0361
.nodeset v(xdut.xtrig.xin.xu2.n4)=0.0261 v(xdut.xtrig.xin.xu2.n5)=0.0180
.nodeset v(xdut.xtrig.xin.xu2.n6)=0.0113 v(xdut.xtrig.xin.xu2.n7)=0.0053
.nodeset v(xdut.xtrig.xin.xu2.s)={ns_ss ? 0.5744 : 0.5141}
.nodeset v(xdut.xtrig.xin.xu2.w)={ns_ss ? 0.5767 : 0.5180}
.nodeset v(xdut.xtrig.xin.xu2.z)={ns_ss ? (vdd-0.3646) : vdd-0.5897}
.nodeset v(xdut.xtrig.y)={ns_ss ? (vdd-0.0252) : vdd-0.0286}
