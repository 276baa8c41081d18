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
* The bench simulates the drawn ladder extracted: its inner nodes that the
* layout does not label (the segment joints) have no name there and are left
* out.
.nodeset v(atb0)=0.4951 v(atb1)=0.4551 v(dout)=0.0000 v(xdut.itrig)=0.1299
.nodeset v(xdut.porb)={vdd-0.0000} v(xdut.preset)=0.0002 v(xdut.trig)=0.4551
.nodeset v(xdut.vh)=0.5138 v(xdut.vl)=0.4772 v(xdut.vref)=0.4951 v(xdut.xbias.a)=0.0000
.nodeset v(xdut.xbias.cn)=0.0248 v(xdut.xbias.d)={vdd-0.0007} v(xdut.xbias.d2)=0.1648
.nodeset v(xdut.xbias.f)=0.0840 v(xdut.xbias.g)=0.1082 v(xdut.xbias.gd)=0.0578
.nodeset v(xdut.xbias.gs)=0.1082 v(xdut.xbias.m)={vdd-0.0225} v(xdut.xbias.n1)=0.2452
.nodeset v(xdut.xbias.pbs)={vdd-0.0000} v(xdut.xbias.pr)=0.0000 v(xdut.xbias.pr1)=0.0001
.nodeset v(xdut.xbias.prs)={vdd-0.0182} v(xdut.xbias.rb)=0.0530 v(xdut.xbias.rb1)=0.0471
.nodeset v(xdut.xbias.rb2)=0.0412 v(xdut.xbias.rb3)=0.0353 v(xdut.xbias.rb4)=0.0295
.nodeset v(xdut.xbias.rb5)=0.0236 v(xdut.xbias.rb6)=0.0177 v(xdut.xbias.rb7)=0.0118
.nodeset v(xdut.xbias.rb8)=0.0059 v(xdut.xbias.rw)=0.1599 v(xdut.xbias.rx1)=0.0000
.nodeset v(xdut.xbias.rx10)=0.0000 v(xdut.xbias.rx11)=0.0000 v(xdut.xbias.rx12)=0.0000
.nodeset v(xdut.xbias.rx13)=0.0000 v(xdut.xbias.rx14)=0.0000 v(xdut.xbias.rx15)=0.0000
.nodeset v(xdut.xbias.rx16)=0.0000 v(xdut.xbias.rx17)=0.0000 v(xdut.xbias.rx18)=0.0000
.nodeset v(xdut.xbias.rx19)=0.0000 v(xdut.xbias.rx2)=0.0000 v(xdut.xbias.rx20)=0.0000
.nodeset v(xdut.xbias.rx21)=0.0000 v(xdut.xbias.rx22)=0.0000 v(xdut.xbias.rx23)=0.0000
.nodeset v(xdut.xbias.rx3)=0.0000 v(xdut.xbias.rx4)=0.0000 v(xdut.xbias.rx5)=0.0000
.nodeset v(xdut.xbias.rx6)=0.0000 v(xdut.xbias.rx7)=0.0000 v(xdut.xbias.rx8)=0.0000
.nodeset v(xdut.xbias.rx9)=0.0000 v(xdut.xbias.vl)=0.1766 v(xdut.xbias.vp)={vdd-0.3343}
.nodeset v(xdut.xbias.w)=0.0000 v(xdut.xbias.wb)=0.0001 v(xdut.xbias.ws)=0.1599
.nodeset v(xdut.xbias.xa)={vdd-0.0000} v(xdut.xbias.xb)=0.0000
.nodeset v(xdut.xbias.xd)={vdd-0.1025} v(xdut.xbias.xdet)={vdd-0.1028}
.nodeset v(xdut.xbias.xl1)={vdd-0.1026} v(xdut.xbias.xlad)={vdd-0.1037}
.nodeset v(xdut.xbias.xota)={vdd-0.1028} v(xdut.xbias.xrb0.n1)=0.0523
.nodeset v(xdut.xbias.xrb0.n2)=0.0515 v(xdut.xbias.xrb0.n3)=0.0508
.nodeset v(xdut.xbias.xrb0.n4)=0.0501 v(xdut.xbias.xrb0.n5)=0.0493
.nodeset v(xdut.xbias.xrb0.n6)=0.0486 v(xdut.xbias.xrb0.n7)=0.0479
.nodeset v(xdut.xbias.xrb1.n1)=0.0464 v(xdut.xbias.xrb1.n2)=0.0456
.nodeset v(xdut.xbias.xrb1.n3)=0.0449 v(xdut.xbias.xrb1.n4)=0.0442
.nodeset v(xdut.xbias.xrb1.n5)=0.0434 v(xdut.xbias.xrb1.n6)=0.0427
.nodeset v(xdut.xbias.xrb1.n7)=0.0420 v(xdut.xbias.xrb2.n1)=0.0405
.nodeset v(xdut.xbias.xrb2.n2)=0.0398 v(xdut.xbias.xrb2.n3)=0.0390
.nodeset v(xdut.xbias.xrb2.n4)=0.0383 v(xdut.xbias.xrb2.n5)=0.0376
.nodeset v(xdut.xbias.xrb2.n6)=0.0368 v(xdut.xbias.xrb2.n7)=0.0361
.nodeset v(xdut.xbias.xrb3.n1)=0.0346 v(xdut.xbias.xrb3.n2)=0.0339
.nodeset v(xdut.xbias.xrb3.n3)=0.0331 v(xdut.xbias.xrb3.n4)=0.0324
.nodeset v(xdut.xbias.xrb3.n5)=0.0317 v(xdut.xbias.xrb3.n6)=0.0309
.nodeset v(xdut.xbias.xrb3.n7)=0.0302 v(xdut.xbias.xrb4.n1)=0.0287
.nodeset v(xdut.xbias.xrb4.n2)=0.0280 v(xdut.xbias.xrb4.n3)=0.0272
.nodeset v(xdut.xbias.xrb4.n4)=0.0265 v(xdut.xbias.xrb4.n5)=0.0258
.nodeset v(xdut.xbias.xrb4.n6)=0.0250 v(xdut.xbias.xrb4.n7)=0.0243
.nodeset v(xdut.xbias.xrb5.n1)=0.0228 v(xdut.xbias.xrb5.n2)=0.0221
.nodeset v(xdut.xbias.xrb5.n3)=0.0214 v(xdut.xbias.xrb5.n4)=0.0206
.nodeset v(xdut.xbias.xrb5.n5)=0.0199 v(xdut.xbias.xrb5.n6)=0.0191
.nodeset v(xdut.xbias.xrb5.n7)=0.0184 v(xdut.xbias.xrb6.n1)=0.0169
.nodeset v(xdut.xbias.xrb6.n2)=0.0162 v(xdut.xbias.xrb6.n3)=0.0155
.nodeset v(xdut.xbias.xrb6.n4)=0.0147 v(xdut.xbias.xrb6.n5)=0.0140
.nodeset v(xdut.xbias.xrb6.n6)=0.0133 v(xdut.xbias.xrb6.n7)=0.0125
.nodeset v(xdut.xbias.xrb7.n1)=0.0110 v(xdut.xbias.xrb7.n2)=0.0103
.nodeset v(xdut.xbias.xrb7.n3)=0.0096 v(xdut.xbias.xrb7.n4)=0.0088
.nodeset v(xdut.xbias.xrb7.n5)=0.0081 v(xdut.xbias.xrb7.n6)=0.0074
.nodeset v(xdut.xbias.xrb7.n7)=0.0066 v(xdut.xbias.xrb8.n1)=0.0052
.nodeset v(xdut.xbias.xrb8.n2)=0.0044 v(xdut.xbias.xrb8.n3)=0.0037
.nodeset v(xdut.xbias.xrb8.n4)=0.0029 v(xdut.xbias.xrb8.n5)=0.0022
.nodeset v(xdut.xbias.xrb8.n6)=0.0015 v(xdut.xbias.xrb8.n7)=0.0007
.nodeset v(xdut.xbias.xrgs.n1)=0.1082 v(xdut.xbias.xrgs.n2)=0.1082
.nodeset v(xdut.xbias.xrgs.n3)=0.1082 v(xdut.xbias.xrgs.n4)=0.1082
.nodeset v(xdut.xbias.xrgs.n5)=0.1082 v(xdut.xbias.xrgs.n6)=0.1082
.nodeset v(xdut.xbias.xrgs.n7)=0.1082 v(xdut.xbias.xrpr0.n1)=0.0000
.nodeset v(xdut.xbias.xrpr0.n2)=0.0000 v(xdut.xbias.xrpr0.n3)=0.0000
.nodeset v(xdut.xbias.xrpr0.n4)=0.0001 v(xdut.xbias.xrpr0.n5)=0.0001
.nodeset v(xdut.xbias.xrpr0.n6)=0.0001 v(xdut.xbias.xrpr0.n7)=0.0001
.nodeset v(xdut.xbias.xrpr1.n1)=0.0001 v(xdut.xbias.xrpr1.n2)=0.0001
.nodeset v(xdut.xbias.xrpr1.n3)=0.0002 v(xdut.xbias.xrpr1.n4)=0.0002
.nodeset v(xdut.xbias.xrpr1.n5)=0.0002 v(xdut.xbias.xrpr1.n6)=0.0002
.nodeset v(xdut.xbias.xrpr1.n7)=0.0002 v(xdut.xbias.xrx0.n1)=0.0000
.nodeset v(xdut.xbias.xrx0.n2)=0.0000 v(xdut.xbias.xrx0.n3)=0.0000
.nodeset v(xdut.xbias.xrx0.n4)=0.0000 v(xdut.xbias.xrx0.n5)=0.0000
.nodeset v(xdut.xbias.xrx0.n6)=0.0000 v(xdut.xbias.xrx0.n7)=0.0000
.nodeset v(xdut.xbias.xrx1.n1)=0.0000 v(xdut.xbias.xrx1.n2)=0.0000
.nodeset v(xdut.xbias.xrx1.n3)=0.0000 v(xdut.xbias.xrx1.n4)=0.0000
.nodeset v(xdut.xbias.xrx1.n5)=0.0000 v(xdut.xbias.xrx1.n6)=0.0000
.nodeset v(xdut.xbias.xrx1.n7)=0.0000 v(xdut.xbias.xrx10.n1)=0.0000
.nodeset v(xdut.xbias.xrx10.n2)=0.0000 v(xdut.xbias.xrx10.n3)=0.0000
.nodeset v(xdut.xbias.xrx10.n4)=0.0000 v(xdut.xbias.xrx10.n5)=0.0000
.nodeset v(xdut.xbias.xrx10.n6)=0.0000 v(xdut.xbias.xrx10.n7)=0.0000
.nodeset v(xdut.xbias.xrx11.n1)=0.0000 v(xdut.xbias.xrx11.n2)=0.0000
.nodeset v(xdut.xbias.xrx11.n3)=0.0000 v(xdut.xbias.xrx11.n4)=0.0000
.nodeset v(xdut.xbias.xrx11.n5)=0.0000 v(xdut.xbias.xrx11.n6)=0.0000
.nodeset v(xdut.xbias.xrx11.n7)=0.0000 v(xdut.xbias.xrx12.n1)=0.0000
.nodeset v(xdut.xbias.xrx12.n2)=0.0000 v(xdut.xbias.xrx12.n3)=0.0000
.nodeset v(xdut.xbias.xrx12.n4)=0.0000 v(xdut.xbias.xrx12.n5)=0.0000
.nodeset v(xdut.xbias.xrx12.n6)=0.0000 v(xdut.xbias.xrx12.n7)=0.0000
.nodeset v(xdut.xbias.xrx13.n1)=0.0000 v(xdut.xbias.xrx13.n2)=0.0000
.nodeset v(xdut.xbias.xrx13.n3)=0.0000 v(xdut.xbias.xrx13.n4)=0.0000
.nodeset v(xdut.xbias.xrx13.n5)=0.0000 v(xdut.xbias.xrx13.n6)=0.0000
.nodeset v(xdut.xbias.xrx13.n7)=0.0000 v(xdut.xbias.xrx14.n1)=0.0000
.nodeset v(xdut.xbias.xrx14.n2)=0.0000 v(xdut.xbias.xrx14.n3)=0.0000
.nodeset v(xdut.xbias.xrx14.n4)=0.0000 v(xdut.xbias.xrx14.n5)=0.0000
.nodeset v(xdut.xbias.xrx14.n6)=0.0000 v(xdut.xbias.xrx14.n7)=0.0000
.nodeset v(xdut.xbias.xrx15.n1)=0.0000 v(xdut.xbias.xrx15.n2)=0.0000
.nodeset v(xdut.xbias.xrx15.n3)=0.0000 v(xdut.xbias.xrx15.n4)=0.0000
.nodeset v(xdut.xbias.xrx15.n5)=0.0000 v(xdut.xbias.xrx15.n6)=0.0000
.nodeset v(xdut.xbias.xrx15.n7)=0.0000 v(xdut.xbias.xrx16.n1)=0.0000
.nodeset v(xdut.xbias.xrx16.n2)=0.0000 v(xdut.xbias.xrx16.n3)=0.0000
.nodeset v(xdut.xbias.xrx16.n4)=0.0000 v(xdut.xbias.xrx16.n5)=0.0000
.nodeset v(xdut.xbias.xrx16.n6)=0.0000 v(xdut.xbias.xrx16.n7)=0.0000
.nodeset v(xdut.xbias.xrx17.n1)=0.0000 v(xdut.xbias.xrx17.n2)=0.0000
.nodeset v(xdut.xbias.xrx17.n3)=0.0000 v(xdut.xbias.xrx17.n4)=0.0000
.nodeset v(xdut.xbias.xrx17.n5)=0.0000 v(xdut.xbias.xrx17.n6)=0.0000
.nodeset v(xdut.xbias.xrx17.n7)=0.0000 v(xdut.xbias.xrx18.n1)=0.0000
.nodeset v(xdut.xbias.xrx18.n2)=0.0000 v(xdut.xbias.xrx18.n3)=0.0000
.nodeset v(xdut.xbias.xrx18.n4)=0.0000 v(xdut.xbias.xrx18.n5)=0.0000
.nodeset v(xdut.xbias.xrx18.n6)=0.0000 v(xdut.xbias.xrx18.n7)=0.0000
.nodeset v(xdut.xbias.xrx19.n1)=0.0000 v(xdut.xbias.xrx19.n2)=0.0000
.nodeset v(xdut.xbias.xrx19.n3)=0.0000 v(xdut.xbias.xrx19.n4)=0.0000
.nodeset v(xdut.xbias.xrx19.n5)=0.0000 v(xdut.xbias.xrx19.n6)=0.0000
.nodeset v(xdut.xbias.xrx19.n7)=0.0000 v(xdut.xbias.xrx2.n1)=0.0000
.nodeset v(xdut.xbias.xrx2.n2)=0.0000 v(xdut.xbias.xrx2.n3)=0.0000
.nodeset v(xdut.xbias.xrx2.n4)=0.0000 v(xdut.xbias.xrx2.n5)=0.0000
.nodeset v(xdut.xbias.xrx2.n6)=0.0000 v(xdut.xbias.xrx2.n7)=0.0000
.nodeset v(xdut.xbias.xrx20.n1)=0.0000 v(xdut.xbias.xrx20.n2)=0.0000
.nodeset v(xdut.xbias.xrx20.n3)=0.0000 v(xdut.xbias.xrx20.n4)=0.0000
.nodeset v(xdut.xbias.xrx20.n5)=0.0000 v(xdut.xbias.xrx20.n6)=0.0000
.nodeset v(xdut.xbias.xrx20.n7)=0.0000 v(xdut.xbias.xrx21.n1)=0.0000
.nodeset v(xdut.xbias.xrx21.n2)=0.0000 v(xdut.xbias.xrx21.n3)=0.0000
.nodeset v(xdut.xbias.xrx21.n4)=0.0000 v(xdut.xbias.xrx21.n5)=0.0000
.nodeset v(xdut.xbias.xrx21.n6)=0.0000 v(xdut.xbias.xrx21.n7)=0.0000
.nodeset v(xdut.xbias.xrx22.n1)=0.0000 v(xdut.xbias.xrx22.n2)=0.0000
.nodeset v(xdut.xbias.xrx22.n3)=0.0000 v(xdut.xbias.xrx22.n4)=0.0000
.nodeset v(xdut.xbias.xrx22.n5)=0.0000 v(xdut.xbias.xrx22.n6)=0.0000
.nodeset v(xdut.xbias.xrx22.n7)=0.0000 v(xdut.xbias.xrx23.n1)=0.0000
.nodeset v(xdut.xbias.xrx23.n2)=0.0000 v(xdut.xbias.xrx23.n3)=0.0000
.nodeset v(xdut.xbias.xrx23.n4)=0.0000 v(xdut.xbias.xrx23.n5)=0.0000
.nodeset v(xdut.xbias.xrx23.n6)=0.0000 v(xdut.xbias.xrx23.n7)=0.0000
.nodeset v(xdut.xbias.xrx3.n1)=0.0000 v(xdut.xbias.xrx3.n2)=0.0000
.nodeset v(xdut.xbias.xrx3.n3)=0.0000 v(xdut.xbias.xrx3.n4)=0.0000
.nodeset v(xdut.xbias.xrx3.n5)=0.0000 v(xdut.xbias.xrx3.n6)=0.0000
.nodeset v(xdut.xbias.xrx3.n7)=0.0000 v(xdut.xbias.xrx4.n1)=0.0000
.nodeset v(xdut.xbias.xrx4.n2)=0.0000 v(xdut.xbias.xrx4.n3)=0.0000
.nodeset v(xdut.xbias.xrx4.n4)=0.0000 v(xdut.xbias.xrx4.n5)=0.0000
.nodeset v(xdut.xbias.xrx4.n6)=0.0000 v(xdut.xbias.xrx4.n7)=0.0000
.nodeset v(xdut.xbias.xrx5.n1)=0.0000 v(xdut.xbias.xrx5.n2)=0.0000
.nodeset v(xdut.xbias.xrx5.n3)=0.0000 v(xdut.xbias.xrx5.n4)=0.0000
.nodeset v(xdut.xbias.xrx5.n5)=0.0000 v(xdut.xbias.xrx5.n6)=0.0000
.nodeset v(xdut.xbias.xrx5.n7)=0.0000 v(xdut.xbias.xrx6.n1)=0.0000
.nodeset v(xdut.xbias.xrx6.n2)=0.0000 v(xdut.xbias.xrx6.n3)=0.0000
.nodeset v(xdut.xbias.xrx6.n4)=0.0000 v(xdut.xbias.xrx6.n5)=0.0000
.nodeset v(xdut.xbias.xrx6.n6)=0.0000 v(xdut.xbias.xrx6.n7)=0.0000
.nodeset v(xdut.xbias.xrx7.n1)=0.0000 v(xdut.xbias.xrx7.n2)=0.0000
.nodeset v(xdut.xbias.xrx7.n3)=0.0000 v(xdut.xbias.xrx7.n4)=0.0000
.nodeset v(xdut.xbias.xrx7.n5)=0.0000 v(xdut.xbias.xrx7.n6)=0.0000
.nodeset v(xdut.xbias.xrx7.n7)=0.0000 v(xdut.xbias.xrx8.n1)=0.0000
.nodeset v(xdut.xbias.xrx8.n2)=0.0000 v(xdut.xbias.xrx8.n3)=0.0000
.nodeset v(xdut.xbias.xrx8.n4)=0.0000 v(xdut.xbias.xrx8.n5)=0.0000
.nodeset v(xdut.xbias.xrx8.n6)=0.0000 v(xdut.xbias.xrx8.n7)=0.0000
.nodeset v(xdut.xbias.xrx9.n1)=0.0000 v(xdut.xbias.xrx9.n2)=0.0000
.nodeset v(xdut.xbias.xrx9.n3)=0.0000 v(xdut.xbias.xrx9.n4)=0.0000
.nodeset v(xdut.xbias.xrx9.n5)=0.0000 v(xdut.xbias.xrx9.n6)=0.0000
.nodeset v(xdut.xbias.xrx9.n7)=0.0000 v(xdut.xbias.xtrg)={vdd-0.1028}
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
