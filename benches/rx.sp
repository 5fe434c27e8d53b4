ISARO rx bench: wanted alone, then wanted and blocker with the aux on and off
.include ../spice/bias.spice
.include ../spice/lnta.spice
.include ../spice/lo_gen.spice
.include ../spice/core.spice
.include ../spice/tia.spice
.include ../spice/isaro_rx.spice

.param blocker=0 aux=1
.options method=gear reltol=1e-4 gmin=1e-11

* supply
vdd vdd 0 {vdd}

* RF port: -60 dBm wanted, -25 dBm blocker, 50 ohm, 1 nF board DC block
vsrc wanted 0 dc 0 sin(0 0.632m 820meg)
vblk blocker wanted dc 0 sin(0 {blocker} 880meg)
rsrc blocker port 50
cblock port rf_in 1n

* 3.2 GHz clock, 30 ps edges, 50 ohm
vclk clk_src 0 pulse(0 {vdd} 0 30p 30p 126.25p 312.5p)
rclk clk_src clk_in 50

* default code: aux on, gm code 2, cap code 2
vaux aux_en 0 {aux*vdd}
vgm0 gm_code0 0 0
vgm1 gm_code1 0 {vdd}
vcap0 cap_code0 0 0
vcap1 cap_code1 0 {vdd}

xrx rf_in clk_in bb_ip bb_in bb_qp bb_qn aux_en gm_code0 gm_code1 cap_code0 cap_code1 vdd 0 isaro_rx

* divider state for the operating point
* The TSPC nodes have no DC solution of their own at the slow corner, so every
* node of the divider, decoders and drivers is set to its value at tt, scaled to
* vdd, with the Johnson counter in state 11 and lo1 selected. gmin is lowered for
* the run with the aux stages off, whose inner nodes then float.
.nodeset v(xrx.xlo.clk)=0 v(xrx.xlo.clkb)={vdd} v(xrx.xlo.d0s)={0.8614*vdd} v(xrx.xlo.d1s)=0
+ v(xrx.xlo.d2s)=0 v(xrx.xlo.d3s)=0 v(xrx.xlo.dec0)=0 v(xrx.xlo.dec1)={vdd}
+ v(xrx.xlo.dec2)=0 v(xrx.xlo.dec3)=0 v(xrx.xlo.decb0)={vdd} v(xrx.xlo.decb1)=0
+ v(xrx.xlo.decb2)={vdd} v(xrx.xlo.decb3)={vdd} v(xrx.xlo.f1a)=0 v(xrx.xlo.f1b)={vdd}
+ v(xrx.xlo.f1k)=0 v(xrx.xlo.f1m)={0.3820*vdd} v(xrx.xlo.f1n)=0 v(xrx.xlo.f1o)={0.7157*vdd}
+ v(xrx.xlo.f2a)={vdd} v(xrx.xlo.f2b)={vdd} v(xrx.xlo.f2k)=0 v(xrx.xlo.f2m)={vdd}
+ v(xrx.xlo.f2n)={0.8653*vdd} v(xrx.xlo.f2o)={0.7124*vdd} v(xrx.xlo.g0s)=0 v(xrx.xlo.g1s)=0
+ v(xrx.xlo.g2s)=0 v(xrx.xlo.g3s)=0 v(xrx.xlo.lob0)={vdd} v(xrx.xlo.lob1)=0
+ v(xrx.xlo.lob2)={vdd} v(xrx.xlo.lob3)={vdd} v(xrx.xlo.q1)={vdd} v(xrx.xlo.q1b)=0
+ v(xrx.xlo.q2)={vdd} v(xrx.xlo.q2b)=0

* next stage
cip bb_ip 0 1p
cin bb_in 0 1p
cqp bb_qp 0 1p
cqn bb_qn 0 1p

.control
set num_threads=1
save v(port) i(vsrc) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) i(vdd)

* 50 ns settles the switch-gate bias (10 ns) and the high-pass; 100 ns are recorded
tran 10p 150n 49.9n 10p
write rx_wanted.raw v(port) i(vsrc) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) i(vdd)

alterparam blocker=35.6m
reset
save v(port) i(vsrc) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) i(vdd)
tran 10p 150n 49.9n 10p
write rx_aux_on.raw v(port) i(vsrc) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) i(vdd)

alterparam aux=0
reset
save v(port) i(vsrc) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) i(vdd)
tran 10p 150n 49.9n 10p
write rx_aux_off.raw v(port) i(vsrc) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) i(vdd)
.endc
.end
