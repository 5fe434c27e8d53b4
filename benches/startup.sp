ISARO start-up bench: 100 ns supply ramp with the clock running
.include ../spice/bias.spice
.include ../spice/lnta.spice
.include ../spice/lo_gen.spice
.include ../spice/core.spice
.include ../spice/tia.spice
.include ../spice/isaro_rx.spice

.options method=gear reltol=1e-4 gmin=1e-11

* The DC value gives the correct operating point, the ramp the transient
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})

vsrc src 0 0
rsrc src port 50
cblock port rf_in 1n

vclk clk_src 0 pulse(0 {vdd} 0 30p 30p 126.25p 312.5p)
rclk clk_src clk_in 50

vaux aux_en vdd 0
vgm0 gm_code0 0 0
vgm1 gm_code1 vdd 0
vcap0 cap_code0 0 0
vcap1 cap_code1 vdd 0

xrx rf_in clk_in bb_ip bb_in bb_qp bb_qn aux_en gm_code0 gm_code1 cap_code0 cap_code1 vdd 0 isaro_rx

* divider state for the operating point, as in the rx bench
.include divider_state.spice

cip bb_ip 0 1p
cin bb_in 0 1p
cqp bb_qp 0 1p
cqn bb_qn 0 1p

.control
set num_threads=1

* correct operating point
op
let ib_lnta_op = v(xrx.ib_lnta)
let ib_tiai_op = v(xrx.ib_tiai)
let ib_tiaq_op = v(xrx.ib_tiaq)
let ib_aux_op = v(xrx.ib_aux)
let vsw_op = v(xrx.vsw)
let rf_in_op = v(rf_in)
let cm_i_op = (v(bb_ip) + v(bb_in)) / 2
let cm_q_op = (v(bb_qp) + v(bb_qn)) / 2
let vdd_op = v(vdd)
let idd_op_ma = -i(vdd) * 1000
echo "idd_op_ma = $&idd_op_ma"

* every node from zero
save v(xrx.ib_lnta) v(xrx.ib_tiai) v(xrx.ib_tiaq) v(xrx.ib_aux) v(xrx.vsw) v(rf_in)
+ v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xrx.lo0)
tran 20p 1u 0 100p uic

* Bands: 20 mV on the pMOS mirror gates (about 10% of their current), 30 mV on
* vsw and the LNTA input, 50 mV on each pair's output common mode (LO ripple).
let e1 = abs(v(xrx.ib_lnta) - op1.ib_lnta_op) - 0.02
let e2 = abs(v(xrx.ib_tiai) - op1.ib_tiai_op) - 0.02
let e3 = abs(v(xrx.ib_tiaq) - op1.ib_tiaq_op) - 0.02
let e4 = abs(v(xrx.ib_aux) - op1.ib_aux_op) - 0.02
let e5 = abs(v(xrx.vsw) - op1.vsw_op) - 0.03
let e6 = abs(v(rf_in) - op1.rf_in_op) - 0.03
let e7 = abs((v(bb_ip) + v(bb_in)) / 2 - op1.cm_i_op) - 0.05
let e8 = abs((v(bb_qp) + v(bb_qn)) / 2 - op1.cm_q_op) - 0.05
meas tran t1 when e1=0 fall=last
meas tran t2 when e2=0 fall=last
meas tran t3 when e3=0 fall=last
meas tran t4 when e4=0 fall=last
meas tran t5 when e5=0 fall=last
meas tran t6 when e6=0 fall=last
meas tran t7 when e7=0 fall=last
meas tran t8 when e8=0 fall=last

* LO running over the last 50 ns
let half = op1.vdd_op / 2
meas tran lo_start when v(xrx.lo0)=half rise=last
meas tran lo_period trig v(xrx.lo0) val=half rise=1 td=950n targ v(xrx.lo0) val=half rise=21 td=950n
let lo_mhz = 20 / lo_period / 1e6
echo "lo_mhz = $&lo_mhz"

let settle = vecmax(t1)
if t2 > settle
  let settle = t2
end
if t3 > settle
  let settle = t3
end
if t4 > settle
  let settle = t4
end
if t5 > settle
  let settle = t5
end
if t6 > settle
  let settle = t6
end
if t7 > settle
  let settle = t7
end
if t8 > settle
  let settle = t8
end

* The state is only settled once the LO runs at 800 MHz near the end
if abs(lo_mhz - 800) > 1
  let settle = 1u
end
if lo_start < 990n
  let settle = 1u
end
let settle_ns = settle * 1e9
echo "settle_ns = $&settle_ns"
.endc
.end
