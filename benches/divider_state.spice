* LO generator state for the receiver's operating point
* The TSPC nodes have no DC solution of their own at the slow corner with the clock
* static, so every node of the divider, decoders and drivers is set to a rail: the
* Johnson counter in state 11 (q1 = q2 = 1), phase 1 selected, the clock low.

* clock buffer
.nodeset v(xrx.xlo.clk)=0 v(xrx.xlo.clkb)={vdd}

* flip-flops and state buffers
.nodeset v(xrx.xlo.f1a)=0 v(xrx.xlo.f1b)={vdd} v(xrx.xlo.f1k)=0 v(xrx.xlo.f1m)=0
+ v(xrx.xlo.f1n)=0 v(xrx.xlo.f1o)={vdd}
.nodeset v(xrx.xlo.f2a)={vdd} v(xrx.xlo.f2b)={vdd} v(xrx.xlo.f2k)=0 v(xrx.xlo.f2m)={vdd}
+ v(xrx.xlo.f2n)={vdd} v(xrx.xlo.f2o)={vdd}
.nodeset v(xrx.xlo.q1)={vdd} v(xrx.xlo.q1b)=0 v(xrx.xlo.q2)={vdd} v(xrx.xlo.q2b)=0

* decoders, phase 1 selected
.nodeset v(xrx.xlo.d0s)={vdd} v(xrx.xlo.d1s)=0 v(xrx.xlo.d2s)=0 v(xrx.xlo.d3s)=0
.nodeset v(xrx.xlo.decb0)={vdd} v(xrx.xlo.decb1)=0 v(xrx.xlo.decb2)={vdd} v(xrx.xlo.decb3)={vdd}
.nodeset v(xrx.xlo.dec0)=0 v(xrx.xlo.dec1)={vdd} v(xrx.xlo.dec2)=0 v(xrx.xlo.dec3)=0

* interlock and driver inputs
.nodeset v(xrx.xlo.g0s)=0 v(xrx.xlo.g1s)=0 v(xrx.xlo.g2s)=0 v(xrx.xlo.g3s)=0
.nodeset v(xrx.xlo.lob0)={vdd} v(xrx.xlo.lob1)=0 v(xrx.xlo.lob2)={vdd} v(xrx.xlo.lob3)={vdd}
