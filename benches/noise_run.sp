ISARO noise bench, running receiver: conversion gain and baseband transimpedance
.include ../spice/bias.spice
.include ../spice/lnta.spice
.include ../spice/lo_gen.spice
.include ../spice/core.spice
.include ../spice/tia.spice
.include reg_clk.spice

.param emf=0.632m inject=0 aux=1

* The divider's dynamic nodes have no DC path with the clock static, so the operating
* point rests on the nodeset and gmin. With gmin at 1e-11 it failed at slow.
.options method=gear reltol=1e-3 gmin=1e-10

vdd vdd 0 {vdd}

* RF port: the -60 dBm wanted tone, 50 ohm, the largest DC block of the range
vsrc wanted 0 dc 0 sin(0 {emf} 820meg)
rsrc wanted port 50
cblock port rf_in 470p

* 3.2 GHz clock, 30 ps edges, 50 ohm
vclk clk_src 0 pulse(0 {vdd} 0 30p 30p 126.25p 312.5p)
rclk clk_src clk_in 50

* default code
vaux aux_en 0 {aux*vdd}
vgm0 gm_code0 0 0
vgm1 gm_code1 0 {vdd}
vcap0 cap_code0 0 0
vcap1 cap_code1 0 {vdd}

* the receiver with its I inputs brought out
* Same wiring as isaro_rx. The instance is xrx, so that the divider state applies.
.subckt rx_probe rf_in clk_in y0 y1 y2 y3 x0 x2 aux_en gm_code0 gm_code1 cap_code0 cap_code1 vdd vss
xbias vdd vss ib_lnta ib_tiai ib_tiaq ib_aux vsw bias
xlnta rf_in rf_mix ib_lnta vdd vss lnta
xlo clk_in lo0 lo1 lo2 lo3 lo_mon vdd vss lo_gen
xreg lo_mon vdd vss reg_clk
xcore rf_mix lo0 lo1 lo2 lo3 x0 x1 x2 x3 y0 y1 y2 y3 vsw ib_aux aux_en gm_code0 gm_code1 cap_code0 cap_code1 vdd vss core
xtiai x0 x2 y0 y2 ib_tiai vdd vss tia
xtiaq x1 x3 y1 y3 ib_tiaq vdd vss tia
.ends rx_probe

xrx rf_in clk_in y0 y1 y2 y3 x0 x2 aux_en gm_code0 gm_code1 cap_code0 cap_code1 vdd 0 rx_probe

* baseband test tone, 1 uA into x0 and out of x2 through 100 kohm
vinj inj x2 dc 0 sin(0 {inject} 20meg)
rinj inj x0 100k

.include divider_state.spice

* next stage
c0 y0 0 1p
c1 y1 0 1p
c2 y2 0 1p
c3 y3 0 1p

.control
set num_threads=1

* wanted tone alone
save v(wanted) v(port) v(y0) v(y1) v(y2) v(y3) i(vinj)
tran 10p 200n 149.9n 10p
write noise_gain.raw v(wanted) v(port) v(y0) v(y1) v(y2) v(y3) i(vinj)

* baseband tone alone
alterparam emf=0
alterparam inject=0.1
reset
save v(wanted) v(port) v(y0) v(y1) v(y2) v(y3) i(vinj)
tran 10p 200n 149.9n 10p
write noise_zt.raw v(wanted) v(port) v(y0) v(y1) v(y2) v(y3) i(vinj)
.endc
.end
