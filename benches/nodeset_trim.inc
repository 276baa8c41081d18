* nodeset_trim.inc: the test-mode working state of the trim bench's circuit
* (benches/trim.py: bias, ladder, trig and testmux as in the macro, without
* det and ota; instance XDUT), TEST = 1, codes 8/8, reset released, TRIG
* forced 40 mV below VREF through ATB1, comparator state S = 0, DOUT low.
* Copied from the end of a power-up transient of that circuit at tt 1.2 V
* 27 C without mismatch (180 ms, backward Euler, 10 us steps; TRIG taken to
* -40 mV from 150 to 160 ms), for the nodes of our own netlists (not the
* kit's internal nodes). Nodes above 0.6 V are written as a drop below vdd.
* A starting guess only: the bench fails when the .op falls back to the
* transient op, or when the .op is not this state (benches/trim.py).
* The bench simulates the drawn bias and ladder extracted: their inner nodes
* that the layout does not label (the joints of the rhigh strings, the
* schematic's sub-instances) have no name there and are left out.
.nodeset v(atb0)=0.4951 v(atb1)=0.4551 v(dout)=0.0000 v(xdut.itrig)=0.1299
.nodeset v(xdut.porb)={vdd-0.0000} v(xdut.preset)=0.0002 v(xdut.trig)=0.4551
.nodeset v(xdut.vh)=0.5138 v(xdut.vl)=0.4772 v(xdut.vref)=0.4951 v(xdut.xbias.a)=0.0000
.nodeset v(xdut.xbias.cn)=0.0248 v(xdut.xbias.d)={vdd-0.0007} v(xdut.xbias.d2)=0.1648
.nodeset v(xdut.xbias.f)=0.0840 v(xdut.xbias.g)=0.1082 v(xdut.xbias.gd)=0.0578
.nodeset v(xdut.xbias.gs)=0.1082 v(xdut.xbias.m)={vdd-0.0225} v(xdut.xbias.n1)=0.2452
.nodeset v(xdut.xbias.pbs)={vdd-0.0000} v(xdut.xbias.pr)=0.0000
.nodeset v(xdut.xbias.prs)={vdd-0.0182} v(xdut.xbias.rb)=0.0530
.nodeset v(xdut.xbias.rw)=0.1599
.nodeset v(xdut.xbias.vl)=0.1766 v(xdut.xbias.vp)={vdd-0.3343}
.nodeset v(xdut.xbias.w)=0.0000 v(xdut.xbias.wb)=0.0001 v(xdut.xbias.ws)=0.1599
.nodeset v(xdut.xbias.xa)={vdd-0.0000} v(xdut.xbias.xb)=0.0000
.nodeset v(xdut.xbias.xd)={vdd-0.1025} v(xdut.xbias.xdet)={vdd-0.1028}
.nodeset v(xdut.xbias.xl1)={vdd-0.1026} v(xdut.xbias.xlad)={vdd-0.1037}
.nodeset v(xdut.xbias.xota)={vdd-0.1028}
.nodeset v(xdut.xbias.xtrg)={vdd-0.1028}
.nodeset v(xdut.xbias.y)=0.0118 v(xdut.xbias.z)={vdd-0.0004} v(xdut.xladder.h0)=0.5031
.nodeset v(xdut.xladder.h1)=0.5031 v(xdut.xladder.h2)=0.5031 v(xdut.xladder.h3)=0.5031
.nodeset v(xdut.xladder.l0)=0.4874 v(xdut.xladder.l1)=0.4874 v(xdut.xladder.l2)=0.4874
.nodeset v(xdut.xladder.l3)=0.4874
.nodeset v(xdut.xtestmux.en2)={vdd-0.0000}
.nodeset v(xdut.xtestmux.en2b)=0.0000 v(xdut.xtestmux.m0)=0.4951
.nodeset v(xdut.xtestmux.m1)=0.4551 v(xdut.xtestmux.mid)=0.4551
.nodeset v(xdut.xtestmux.nor1)=0.1739 v(xdut.xtestmux.testb)=0.0000
.nodeset v(xdut.xtestmux.u0)={vdd-0.0186} v(xdut.xtestmux.u1)={vdd-0.0186}
.nodeset v(xdut.xtrig.d1)=0.1404 v(xdut.xtrig.d2)=0.0780 v(xdut.xtrig.nb1)=0.0443
.nodeset v(xdut.xtrig.nb2)=0.0224 v(xdut.xtrig.nb3)=0.0095 v(xdut.xtrig.ni2)=0.0235
.nodeset v(xdut.xtrig.ni3)=0.0000 v(xdut.xtrig.no)=0.0000 v(xdut.xtrig.ns1)=0.0000
.nodeset v(xdut.xtrig.ns2)=0.0000 v(xdut.xtrig.p4)={vdd-0.3061}
.nodeset v(xdut.xtrig.pbc)={vdd-0.2479} v(xdut.xtrig.q)=0.0004
.nodeset v(xdut.xtrig.qb)={vdd-0.0000} v(xdut.xtrig.qn)={vdd-0.1403}
.nodeset v(xdut.xtrig.qp)={vdd-0.0000} v(xdut.xtrig.ref)=0.5138 v(xdut.xtrig.s)=0.0000
.nodeset v(xdut.xtrig.s2)=0.0000 v(xdut.xtrig.sb)={vdd-0.0000} v(xdut.xtrig.sp)=0.1739
.nodeset v(xdut.xtrig.tl)={vdd-0.4819} v(xdut.xtrig.xin.fs)=0.4938
.nodeset v(xdut.xtrig.xin.g1)=0.3294 v(xdut.xtrig.xin.g2)=0.3491
.nodeset v(xdut.xtrig.xin.np1)=0.0443 v(xdut.xtrig.xin.np2)=0.0224
.nodeset v(xdut.xtrig.xin.np3)=0.0095 v(xdut.xtrig.xin.pb)={vdd-0.2480}
.nodeset v(xdut.xtrig.xin.t1)=0.4751 v(xdut.xtrig.xin.xu1.n1)=0.0624
.nodeset v(xdut.xtrig.xin.xu1.n2)=0.0426 v(xdut.xtrig.xin.xu1.n3)=0.0308
.nodeset v(xdut.xtrig.xin.xu1.n4)=0.0222 v(xdut.xtrig.xin.xu1.n5)=0.0153
.nodeset v(xdut.xtrig.xin.xu1.n6)=0.0096 v(xdut.xtrig.xin.xu1.n7)=0.0045
.nodeset v(xdut.xtrig.xin.xu1.s)=0.4670 v(xdut.xtrig.xin.xu1.w)=0.4707
.nodeset v(xdut.xtrig.xin.xu1.z)={vdd-0.5880} v(xdut.xtrig.xin.xu2.n1)=0.0626
.nodeset v(xdut.xtrig.xin.xu2.n2)=0.0427 v(xdut.xtrig.xin.xu2.n3)=0.0308
.nodeset v(xdut.xtrig.xin.xu2.n4)=0.0222 v(xdut.xtrig.xin.xu2.n5)=0.0154
.nodeset v(xdut.xtrig.xin.xu2.n6)=0.0096 v(xdut.xtrig.xin.xu2.n7)=0.0045
.nodeset v(xdut.xtrig.xin.xu2.s)=0.4870 v(xdut.xtrig.xin.xu2.w)=0.4905
.nodeset v(xdut.xtrig.xin.xu2.z)={vdd-0.5681} v(xdut.xtrig.y)={vdd-0.0056}
