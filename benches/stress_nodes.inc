* written by python3 -m measure.savelist cells; do not edit
.save v(vin) v(vout) v(ready) v(teg) v(xdut.xchain.ph1) v(xdut.xchain.ph2)
+ v(xdut.xchain.xpump.a1) v(xdut.xchain.xpump.a2) v(xdut.xchain.xpump.a3) v(xdut.xchain.xpump.a4) v(xdut.xchain.xpump.b1) v(xdut.xchain.xpump.b2)
+ v(xdut.xchain.xpump.b3) v(xdut.xchain.xpump.b4) v(xdut.xchain.xpump.out1) v(xdut.xchain.xpump.out2) v(xdut.xchain.xpump.out3) v(xdut.xdetect.d1)
+ v(xdut.xdetect.d2) v(xdut.xdetect.d3) v(xdut.xdetect.d4) v(xdut.xdetect.d5) v(xdut.xdetect.d6) v(xdut.xdetect.d8)
+ v(xdut.xdetect.l2) v(xdut.xdetect.l3) v(xdut.xdetect.l4) v(xdut.xdetect.mg) v(xdut.xdetect.nb) v(xdut.xdetect.nbf)
+ v(xdut.xdetect.nf) v(xdut.xdetect.o1) v(xdut.xdetect.o2) v(xdut.xdetect.o3) v(xdut.xdetect.s) v(xdut.xdetect.sw)
+ v(xdut.xdetect.tap)
.save i(vteg)
