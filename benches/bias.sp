ISARO bias bench: reference start-up from a 100 ns supply ramp, no clock
.include ../spice/bias.spice

.options method=gear reltol=1e-4

* receiving blocks: diode-connected pMOS as in lnta, tia and core
.subckt loads il ii iq ia vdl
vam il ml 0
xl ml ml vdl vdl sg13_lv_pmos w=4.2u l=0.13u ng=1 ad=1.43p as=1.43p pd=9.08u ps=9.08u
xi ii ii vdl vdl sg13_lv_pmos w=16u l=0.25u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
xq iq iq vdl vdl sg13_lv_pmos w=16u l=0.25u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
xa ia ia vdl vdl sg13_lv_pmos w=6.24u l=0.25u ng=4 ad=1.06p as=1.59p pd=7.6u ps=11.4u
.ends loads

* mixer gate feeds on vsw: four rhigh feeds into AC-coupled switch gates
.subckt swgates vsw
xr0 vsw g0 0 rhigh w=0.5u l=12u b=0
xr1 vsw g1 0 rhigh w=0.5u l=12u b=0
xr2 vsw g2 0 rhigh w=0.5u l=12u b=0
xr3 vsw g3 0 rhigh w=0.5u l=12u b=0
xc0 g0 0 cap_cmim w=15u l=15u
xc1 g1 0 cap_cmim w=15u l=15u
xc2 g2 0 cap_cmim w=15u l=15u
xc3 g3 0 cap_cmim w=15u l=15u
cg0 g0 0 50f
cg1 g1 0 50f
cg2 g2 0 50f
cg3 g3 0 50f
.ends swgates

* fast ramp, 100 ns
vdd_f vdd_f 0 dc {vdd} pwl(0 0 100n {vdd})
vdl_f vdl_f 0 dc {vdd} pwl(0 0 100n {vdd})
xb_f vdd_f 0 il_f ii_f iq_f ia_f vsw_f bias
xl_f il_f ii_f iq_f ia_f vdl_f loads
xg_f vsw_f swgates

.control
set num_threads=1

* correct operating point, from the DC value of the supplies
* The 1 ms ramp is the bench of the reference alone, in its own configuration.
op
let iref_op = -i(v.xl_f.vam) * 1e6
echo "iref_op_ua = $&iref_op"
set iref_opv = $&iref_op

* 100 ns ramp: reference current band of 5 % around the operating point
save i(v.xl_f.vam) i(vdd_f) v(vsw_f)
tran 2n 100.1u uic
let iref_f = -i(v.xl_f.vam) * 1e6
let err_f = abs(iref_f - $iref_opv) - 0.05 * abs($iref_opv)
meas tran m_settle_f when err_f=0 cross=last
meas tran m_iref_f find iref_f at=100.1u
let settle_ns = (m_settle_f - 0) * 1e9
echo "iref_fast_ua = $&m_iref_f"
echo "settle_fast_ns = $&settle_ns"

.endc

.end
