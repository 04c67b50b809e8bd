* ------------------------------------------------------------------------------
* enabled.sp    operating-point guess for decks with EN high
* ------------------------------------------------------------------------------

* The reference detector is bistable, and without a guess at its nodes the
* operating point of the extracted core fails at fast_hot. The guess points
* ngspice at the enabled state with IREF present.

* detector and enable
.nodeset v(xdut.xcore.iokb)=0.1       v(xdut.xcore.iok1)={vdd}  v(xdut.xcore.iok2)=0
+        v(xdut.xcore.iok)={vdd}      v(xdut.xcore.enx)=0       v(xdut.xcore.nand)=0
+        v(xdut.xcore.enb)=0          v(xdut.xcore.ena)={vdd}   v(xdut.xcore.ens)={vdd}
+        v(xdut.xcore.enc)=0          v(xdut.xcore.ndr)={vdd-1.1} v(xdut.xcore.ndrs)=0
+        v(xdut.xcore.deth)=0.05

* late enable, sink delay and clamp gate
.nodeset v(xdut.xcore.nlate)={vdd}    v(xdut.xcore.enlb)=0      v(xdut.xcore.enl)={vdd}
+        v(xdut.xcore.enk)={vdd}      v(xdut.xcore.encg)=0

* bias rails and stacks
.nodeset v(xdut.xcore.vb1)=0.8        v(xdut.vb3)=0.78          v(xdut.xcore.pdac)={vdd-1.1}
+        v(xdut.e1)=0.01              v(xdut.e1b)=0.01          v(xdut.xcore.e1r)=0.01
+        v(xdut.x)={0.47*vdd}         v(xdut.c1)={0.47*vdd}     v(xdut.s1out)={0.9*vdd}
+        v(xdut.vf1)={0.9*vdd}        v(xdut.xcore.tap1)={0.5*vdd}
+        v(xdut.tap2)={0.49*vdd}      v(xdut.xcore.vb2)={0.5*vdd+0.75}
+        v(xdut.vb4)={0.49*vdd+0.75}
