ISARO bias reference alone: start-up from a 1 ms supply ramp with no clock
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

vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
vdl vdl 0 dc {vdd} pwl(0 0 1m {vdd})
xb vdd 0 il ii iq ia vsw bias
xl il ii iq ia vdl loads
xg vsw swgates

* gm.R probe
* Device names do not survive extraction, so gm of XM1 comes from a copy of it held at
* the reference's own vn (gate 1 mV either side), and R from a copy of XRS across ns.
bgp gp 0 v=v(xb.vn)+1m
bgm gm 0 v=v(xb.vn)-1m
bdr dr 0 v=v(xb.vn)
vap dr dp 0
vam dr dm 0
xgp dp gp 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xgm dm gm 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
bns rn 0 v=v(xb.ns)
var rn r0 0
xr1 r0 r1 0 rsil w=0.5u l=37.09u b=0
xr2 r1 r2 0 rsil w=0.5u l=37.09u b=0
xr3 r2 r3 0 rsil w=0.5u l=37.09u b=0
xr4 r3 r4 0 rsil w=0.5u l=37.09u b=0
xr5 r4 r5 0 rsil w=0.5u l=37.09u b=0
xr6 r5 r6 0 rsil w=0.5u l=37.09u b=0
xr7 r6 r7 0 rsil w=0.5u l=37.09u b=0
xr8 r7 0 0 rsil w=0.5u l=37.09u b=0

.control
set num_threads=1
save i(v.xl.vam) v(vsw) v(xb.ns) i(vap) i(vam) i(var)
tran 1u 1.1m uic
let iref = -i(v.xl.vam) * 1e6
let gmr = (i(vap) - i(vam)) / 2m * v(xb.ns) / i(var)
meas tran m_iref find iref at=1.1m
meas tran m_gmr find gmr at=1.1m
meas tran m_vsw find v(vsw) at=1.1m
echo "iref_ua = $&m_iref"
echo "gmr = $&m_gmr"
echo "vsw_v = $&m_vsw"
.endc

.end
