* written by python3 -m measure.savelist cells; do not edit
.save v(vin) v(vout) v(ready) v(teg) v(xdut.xchain.ph1) v(xdut.xchain.ph2)
+ v(xdut.xchain.xpump.a1) v(xdut.xchain.xpump.a2) v(xdut.xchain.xpump.a3) v(xdut.xchain.xpump.a4) v(xdut.xchain.xpump.b1) v(xdut.xchain.xpump.b2)
+ v(xdut.xchain.xpump.b3) v(xdut.xchain.xpump.b4) v(xdut.xchain.xpump.out1) v(xdut.xchain.xpump.out2) v(xdut.xchain.xpump.out3) v(xdut.xdetect.d1)
+ v(xdut.xdetect.d2) v(xdut.xdetect.d4) v(xdut.xdetect.d5) v(xdut.xdetect.n1) v(xdut.xdetect.n2) v(xdut.xdetect.n3)
+ v(xdut.xdetect.outb) v(xdut.xdetect.p4) v(xdut.xdetect.ph) v(xdut.xdetect.tap)
.save i(vteg)
