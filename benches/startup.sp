ISARO start-up bench: 100 ns supply ramp with the clock running
.include ../spice/bias.spice
.include ../spice/lnta.spice
.include ../spice/lo_gen.spice
.include ../spice/core.spice
.include ../spice/tia.spice
.include ../spice/isaro_rx.spice
.include reg_clk.spice

* reltol 1e-3 against the other benches' 1e-4: the bands are 20 to 50 mV, the settle time moved
* by less than 0.05 ns, and the run takes a third of the time
.options method=gear reltol=1e-3 gmin=1e-11

* The DC value gives the correct operating point, the ramp the transient
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})

* idle port through the largest DC block of the port's range
vsrc src 0 0
rsrc src port 50
cblock port rf_in 470p

vclk clk_src 0 pulse(0 {vdd} 0 30p 30p 126.25p 312.5p)
rclk clk_src clk_in 50

vaux aux_en vdd 0
vgm0 gm_code0 0 0
vgm1 gm_code1 vdd 0
vcap0 cap_code0 0 0
vcap1 cap_code1 vdd 0

xrx rf_in clk_in bb_ip bb_in bb_qp bb_qn aux_en gm_code0 gm_code1 cap_code0 cap_code1 lo_mon vdd 0 isaro_rx
xreg lo_mon vdd 0 reg_clk

* divider state for the operating point, as in the rx bench
.include divider_state.spice

cip bb_ip 0 1p
cin bb_in 0 1p
cqp bb_qp 0 1p
cqn bb_qn 0 1p

.control
set num_threads=1

* every node from zero
* The core is simulated extracted and flat, so its inner nets carry their flat names
* (xaux0_gp for the schematic's xaux0.gp) inside isaro_rx.
save v(xrx.ib_lnta) v(xrx.ib_tiai) v(xrx.ib_tiaq) v(xrx.ib_aux) v(xrx.vsw) v(rf_in)
+ v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xrx.lo0) v(vdd) v(xrx.xlnta.gp)
+ v(xrx.xcore.xaux0_gp) v(xrx.xcore.xaux1_gp) v(xrx.xcore.xaux2_gp) v(xrx.xcore.xaux3_gp)
+ v(xrx.xtiai.gpp) v(xrx.xtiai.gpn) v(xrx.xtiai.gsp) v(xrx.xtiai.gsn) v(xrx.xtiai.gcp)
+ v(xrx.xtiai.gcn) v(xrx.xtiai.gx)
+ v(xrx.xtiaq.gpp) v(xrx.xtiaq.gpn) v(xrx.xtiaq.gsp) v(xrx.xtiaq.gsn) v(xrx.xtiaq.gcp)
+ v(xrx.xtiaq.gcn) v(xrx.xtiaq.gx)
* The print step is 1/50 of an LO period, so that each node's mean over a period can be
* taken on the linearised record.
tran 25p 1u 0 100p uic
linearize

* Bands, on each node's mean over one LO period against its mean over the last one:
* 20 mV on the pMOS mirror gates and on every split gate (about 10% of their current),
* 30 mV on vsw and the LNTA input, 50 mV on each pair's output common mode.
let cm_i = (v(bb_ip) + v(bb_in)) / 2
let cm_q = (v(bb_qp) + v(bb_qn)) / 2
set nodes = ( xrx.ib_lnta xrx.ib_tiai xrx.ib_tiaq xrx.ib_aux xrx.vsw rf_in cm_i cm_q
+ xrx.xlnta.gp xrx.xcore.xaux0_gp xrx.xcore.xaux1_gp xrx.xcore.xaux2_gp xrx.xcore.xaux3_gp
+ xrx.xtiai.gpp xrx.xtiai.gpn xrx.xtiai.gsp xrx.xtiai.gsn xrx.xtiai.gcp xrx.xtiai.gcn
+ xrx.xtiai.gx
+ xrx.xtiaq.gpp xrx.xtiaq.gpn xrx.xtiaq.gsp xrx.xtiaq.gsn xrx.xtiaq.gcp xrx.xtiaq.gcn
+ xrx.xtiaq.gx )
set bands = ( 0.02 0.02 0.02 0.02 0.03 0.03 0.05 0.05
+ 0.02 0.02 0.02 0.02 0.02
+ 0.02 0.02 0.02 0.02 0.02 0.02 0.02
+ 0.02 0.02 0.02 0.02 0.02 0.02 0.02 )
let n = length(time)
let w = 50
let mt = time[w, n-1]
let index = vector(n - w)
let settle = 0
let k = 1
while k <= 27
  let s = v($nodes[$&k])
  let c = avg(s) * (vector(n) + 1)
  let m = (c[w, n-1] - c[0, n-1-w]) / w
  let final = m[n-w-1]
  let out = abs(m - final) gt $bands[$&k]
  let t_in = mt[vecmax(out * index)]
  * A node still drifting at the end has no final level: its band is never held.
  let drift = abs(final - m[n-w-1-8000])
  if drift gt $bands[$&k] / 2
    let t_in = 1u
  end
  let t_in_ns = t_in * 1e9
  echo "band of $nodes[$&k] held from $&t_in_ns ns"
  if t_in gt settle
    let settle = t_in
    set slowest = $nodes[$&k]
  end
  let k = k + 1
end
echo "slowest node: $slowest"

* LO running over the last 50 ns
let half = v(vdd)[n-1] / 2
meas tran lo_start when v(xrx.lo0)=half rise=last
meas tran lo_period trig v(xrx.lo0) val=half rise=1 td=950n targ v(xrx.lo0) val=half rise=21 td=950n
let lo_mhz = 20 / lo_period / 1e6
echo "lo_mhz = $&lo_mhz"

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
