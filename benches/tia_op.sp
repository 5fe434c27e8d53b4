ISARO tia_op bench: one TIA pair, operating point and transimpedance
.include ../spice/tia.spice

* Four copies of the pair, each on its own supply: closed loop in differential
* and in common mode, and two open-loop copies for the amplifier gain. The
* open-loop copies hold their nodes through 1 F, so the DC point is the closed-loop one.

* mixer source: 300 ohm shunt and 0.3 pF, the current enters through an ammeter.
* The shunt returns through 1 uF because the mixer gives x no DC path.
.subckt mixsrc s x
rsh s sb 300
csb sb 0 1u
csh s 0 0.3p
vam s x 0
.ends mixsrc

* next stage: 1 pF, and the high-pass input as 1 pF into 5 kohm
.subckt load y
cl y 0 1p
chp y hp 1p
rhp hp 0 5k
.ends load

* differential
vdd_d vdd_d 0 {vdd}
ib_d ib_d 0 50u
ipd 0 sp_d dc 0 ac 0.5
ind 0 sn_d dc 0 ac 0.5 180
xsp_d sp_d xp_d mixsrc
xsn_d sn_d xn_d mixsrc
xtia_d xp_d xn_d yp_d yn_d ib_d vdd_d 0 tia
xlp_d yp_d load
xln_d yn_d load

* common mode
vdd_c vdd_c 0 {vdd}
ib_c ib_c 0 50u
ipc 0 sp_c dc 0 ac 1
inc 0 sn_c dc 0 ac 1
xsp_c sp_c xp_c mixsrc
xsn_c sn_c xn_c mixsrc
xtia_c xp_c xn_c yp_c yn_c ib_c vdd_c 0 tia
xlp_c yp_c load
xln_c yn_c load

* open loop: inputs driven, outputs shorted to AC ground
vdd_g vdd_g 0 {vdd}
ib_g ib_g 0 50u
vgp gp 0 dc 0 ac 0.5
vgn gn 0 dc 0 ac 0.5 180
cgp gp xp_g 1
cgn gn xn_g 1
vop yp_g op_g 0
von yn_g on_g 0
cop op_g 0 1
con on_g 0 1
xsp_g sp_g xp_g mixsrc
xsn_g sn_g xn_g mixsrc
xtia_g xp_g xn_g yp_g yn_g ib_g vdd_g 0 tia
xlp_g yp_g load
xln_g yn_g load

* open loop: outputs driven, inputs shorted to AC ground
vdd_o vdd_o 0 {vdd}
ib_o ib_o 0 50u
vdp dp 0 dc 0 ac 0.5
vdn dn 0 dc 0 ac 0.5 180
vyp dp dq 0
vyn dn dr 0
cyp dq yp_o 1
cyn dr yn_o 1
vxp xp_o xq 0
vxn xn_o xr 0
cxp xq 0 1
cxn xr 0 1
xsp_o sp_o xp_o mixsrc
xsn_o sn_o xn_o mixsrc
xtia_o xp_o xn_o yp_o yn_o ib_o vdd_o 0 tia
xlp_o yp_o load
xln_o yn_o load

.control
set num_threads=1
op
let tia_idd = -i(vdd_d)*1e3
let vx = v(xp_d)
echo "tia_idd_ma = $&tia_idd"
echo "vx_v = $&vx"
echo "vy_v = $&v(yp_d)"

ac dec 40 1meg 2g

* transimpedance of the TIA itself: output over the current that enters x
let zdm = (v(yp_d) - v(yn_d)) / (i(v.xsp_d.vam) - i(v.xsn_d.vam))
let zdm_src = v(yp_d) - v(yn_d)
let zcm = (v(yp_c) + v(yn_c)) / 2
let zdm_mag = mag(zdm)
let zdm_src_mag = mag(zdm_src)
let zcm_mag = mag(zcm)
meas ac m_zdm find zdm_mag at=20meg
meas ac m_zdms find zdm_src_mag at=20meg
meas ac m_zcm find zcm_mag at=80meg
meas ac m_zcmx max zcm_mag from=40meg to=200meg
let zref = m_zdm / sqrt(2)
meas ac m_pole when zdm_mag=zref fall=1
let zsref = m_zdms / sqrt(2)
meas ac m_poles when zdm_src_mag=zsref fall=1

* amplifier gain without the RF branch: gm = Gm + YF, go = Yout - YF
let gm_eff = -(i(vop) - i(von)) / 1
let y_out = (i(vyp) - i(vyn)) / 1
let y_f = (i(vxp) - i(vxn)) / 1
let aol = mag((gm_eff + y_f) / (y_out - y_f))
let aol_loaded = mag(gm_eff / y_out)
meas ac m_aol find aol at=20meg
meas ac m_aolrf find aol_loaded at=20meg

let pole_mhz = m_pole / 1e6
let pole_src_mhz = m_poles / 1e6
echo "zt_dm_ohm = $&m_zdm"
echo "zt_dm_src_ohm = $&m_zdms"
echo "zt_cm_ohm = $&m_zcm"
echo "zt_cm_max_ohm = $&m_zcmx"
echo "tia_pole_mhz = $&pole_mhz"
echo "tia_pole_src_mhz = $&pole_src_mhz"
echo "a_ol = $&m_aol"
echo "a_ol_rf = $&m_aolrf"
.endc

.end
