ISARO model parameters: switch conductance over the LO period, quad driven by the LO generator

.include ../../spice/bias.spice
.include ../../spice/lnta.spice
.include ../../spice/lo_gen.spice
.include ../../spice/core.spice
.include ../../spice/tia.spice
.include ../reg_clk.spice

* supplies; the divider starts from zero on its ramp
vdd vdd 0 {vdd}
vddlo vdd_lo 0 pwl(0 0 1n {vdd})

* 3.2 GHz clock, 30 ps edges, 50 ohm source
vclk clk_src 0 pulse(0 {vdd} 1.5n 30p 30p 126.25p 312.5p)
rclk clk_src clk_in 50

* reference and its loads; the idle TIAs give the baseband level
xbias vdd 0 ib_lnta ib_tiai ib_tiaq ib_aux vsw bias
xlnta rf_in rf_l ib_lnta vdd 0 lnta
rsrc src 0 50
cblk src rf_in 470p
rml rf_l vml 70
vml vml 0 0.5
xtiai xi0 xi2 yi0 yi2 ib_tiai vdd 0 tia
xtiaq xq1 xq3 yq1 yq3 ib_tiaq vdd 0 tia
cli0 yi0 0 1p
cli2 yi2 0 1p
clq1 yq1 0 1p
clq3 yq3 0 1p

* quad under test: x held at the TIA input level, rf_mix 10 mV above it and then level
* with it. The difference of the two currents over the period is each switch's
* conductance times 10 mV, free of the charge that the gate edges inject. Aux stages off.
xlo clk_in lo0 lo1 lo2 lo3 lo_mon vdd_lo 0 lo_gen
xreg lo_mon vdd 0 reg_clk
xcore rf_mix lo0 lo1 lo2 lo3 x0 x1 x2 x3 y y y y vsw ib_aux 0
+ 0 vdd 0 vdd vdd 0 core
.param level=0.5 step=0.01
vy y 0 {level}
vx0 x0 0 {level}
vx1 x1 0 {level}
vx2 x2 0 {level}
vx3 x3 0 {level}
vm rf_mix 0 {level + step}

* Gate caps start charged as in steady state with every phase low, as in the lo bench
.param ggate=0.5
.ic v(xcore.xmix.g0)={ggate} v(xcore.xmix.g1)={ggate} v(xcore.xmix.g2)={ggate} v(xcore.xmix.g3)={ggate}

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let level = v(xi0)
let ggate = v(vsw) - 0.225 * v(vdd)
alterparam level = $&level
alterparam ggate = $&ggate
reset
save v(lo0) i(vx0) i(vx1) i(vx2) i(vx3)
tran 3p 20n 9n 3p
wrdata mixer_step i(vx0) i(vx1) i(vx2) i(vx3)
alterparam step = 0
reset
save v(lo0) i(vx0) i(vx1) i(vx2) i(vx3)
tran 3p 20n 9n 3p
wrdata mixer_level i(vx0) i(vx1) i(vx2) i(vx3)
.endc
.end
