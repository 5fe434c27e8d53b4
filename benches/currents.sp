ISARO supply current by block at the default code, LO running, no tone
.include ../spice/bias.spice
.include ../spice/lnta.spice
.include ../spice/lo_gen.spice
.include ../spice/core.spice
.include ../spice/tia.spice

.options method=gear reltol=1e-4

* Receiver as in isaro_rx, one supply pin a block. It keeps the instance names
* xrx and xlo so that the divider state file reaches the LO generator's nodes.
.subckt rx_supplies rf_in clk_in bb_ip bb_in bb_qp bb_qn aux_en gm_code0 gm_code1 cap_code0 cap_code1 lo_mon
+ vdd_bias vdd_lnta vdd_lo vdd_core vdd_tiai vdd_tiaq vss
xbias vdd_bias vss ib_lnta ib_tiai ib_tiaq ib_aux vsw bias
xlnta rf_in rf_mix ib_lnta vdd_lnta vss lnta
xlo clk_in lo0 lo1 lo2 lo3 lo_mon vdd_lo vss lo_gen
xcore rf_mix lo0 lo1 lo2 lo3 x0 x1 x2 x3 bb_ip bb_qn bb_in bb_qp vsw ib_aux aux_en gm_code0 gm_code1 cap_code0 cap_code1 vdd_core vss core
xtiai x0 x2 bb_ip bb_in ib_tiai vdd_tiai vss tia
xtiaq x1 x3 bb_qn bb_qp ib_tiaq vdd_tiaq vss tia
.ends rx_supplies

* supplies
vbias vdd_bias 0 {vdd}
vlnta vdd_lnta 0 {vdd}
vlo vdd_lo 0 {vdd}
vcore vdd_core 0 {vdd}
vtiai vdd_tiai 0 {vdd}
vtiaq vdd_tiaq 0 {vdd}

* RF port terminated, largest DC block of the range
rsrc port 0 50
cblock port rf_in 470p

* 3.2 GHz clock, 30 ps edges, 50 ohm
vclk clk_src 0 pulse(0 {vdd} 0 30p 30p 126.25p 312.5p)
rclk clk_src clk_in 50

* default code: aux on, gm code 2, cap code 2
vaux aux_en 0 {vdd}
vgm0 gm_code0 0 0
vgm1 gm_code1 0 {vdd}
vcap0 cap_code0 0 0
vcap1 cap_code1 0 {vdd}

xrx rf_in clk_in bb_ip bb_in bb_qp bb_qn aux_en gm_code0 gm_code1 cap_code0 cap_code1 lo_mon
+ vdd_bias vdd_lnta vdd_lo vdd_core vdd_tiai vdd_tiaq 0 rx_supplies

* divider state for the operating point
.include divider_state.spice
.include reg_clk.spice

* next stage, and the register's lo_clk on the LO monitor, fed apart
vreg vdd_reg 0 {vdd}
xreg lo_mon vdd_reg 0 reg_clk
cip bb_ip 0 1p
cin bb_in 0 1p
cqp bb_qp 0 1p
cqn bb_qn 0 1p

.control
set num_threads=1
save i(vbias) i(vlnta) i(vlo) i(vcore) i(vtiai) i(vtiaq)

* From the operating point the currents settle well within 80 ns. The last 20 ns are
* 16 LO periods, so the average takes in whole cycles of the divider.
tran 10p 100n 80n 10p

* A source delivering current reads negative.
let bias_current = -1e3 * i(vbias)
let lnta_current = -1e3 * i(vlnta)
let lo_current = -1e3 * i(vlo)
let core_current = -1e3 * i(vcore)
let tia_current = -1e3 * (i(vtiai) + i(vtiaq))
let total_current = bias_current + lnta_current + lo_current + core_current + tia_current
meas tran idd_bias_ma avg bias_current from=80n to=100n
meas tran idd_lnta_ma avg lnta_current from=80n to=100n
meas tran idd_lo_ma avg lo_current from=80n to=100n
meas tran idd_core_ma avg core_current from=80n to=100n
meas tran idd_tia_ma avg tia_current from=80n to=100n
meas tran idd_total_ma avg total_current from=80n to=100n
.endc
.end
