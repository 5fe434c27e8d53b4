ISARO aux loop: TIA pair and core in .ac, aux on against aux off

.include ../spice/bias.spice
.include ../spice/lnta.spice
.include ../spice/core.spice
.include ../spice/tia.spice


vdd vdd 0 {vdd}

* receiver baseband
xcore rf_mix vss vss vss vss x0 x1 x2 x3 y0 y1 y2 y3 vss ib_aux aux_en
+ gm_code0 gm_code1 cap_code0 cap_code1 vdd 0 core
xtiai x0 x2 y0 y2 ib_tiai vdd 0 tia
xtiaq x1 x3 y1 y3 ib_tiaq vdd 0 tia
vss vss 0 0

* switches held off, rf_mix parked
rmix rf_mix 0 1meg

* reference, with the LNTA as the load of its ib_lnta output
xbias vdd 0 ib_lnta ib_tiai ib_tiaq ib_aux vsw bias
xlnta rf_in rf_l ib_lnta vdd 0 lnta
rsrc src 0 50
cblk src rf_in 470p
rml rf_l vml 70
vml vml 0 0.5

* static pins at the default codes
valen aux_en 0 {vdd}
* gm code, 2 unless a sweep sets it
.param gm_code=2
vg0 gm_code0 0 {vdd*(gm_code-2*floor(gm_code/2))}
vg1 gm_code1 0 {vdd*floor(gm_code/2)}
* capacitor code, 2 unless a sweep sets it
.param cap_code=2
vc0 cap_code0 0 {vdd*(cap_code-2*floor(cap_code/2))}
vc1 cap_code1 0 {vdd*floor(cap_code/2)}

* baseband sources, differential in each pair
* The shunt is the mixer's baseband source impedance, 4 (Ron + R_out,LNTA).
rs0 x0 m0 300
rs1 x1 m1 300
rs2 x2 m2 300
rs3 x3 m3 300
cs0 m0 0 10u
cs1 m1 0 10u
cs2 m2 0 10u
cs3 m3 0 10u
iin0 0 x0 dc 0 ac 0.5
iin2 0 x2 dc 0 ac 0.5 180
iin1 0 x1 dc 0 ac 0.5
iin3 0 x3 dc 0 ac 0.5 180

* next-stage loads
cl0 y0 0 1p
cl1 y1 0 1p
cl2 y2 0 1p
cl3 y3 0 1p

.control
set num_threads=1

* aux on, then off; points at 20, 50 and 80 MHz
ac lin 3 20e6 80e6
let zi = v(y0) - v(y2)
let zq = v(y1) - v(y3)
alter valen dc=0
ac lin 3 20e6 80e6
let ri = (v(y0) - v(y2)) / ac1.zi
let rq = (v(y1) - v(y3)) / ac1.zq

* off over on is 1 + L
let sup_i = db(ri[2])
let sup_q = db(rq[2])
let lg_i = mag(ri[2] - 1)
let lg_q = mag(rq[2] - 1)
let sup = sup_i
let lg = lg_i
if sup_q < sup_i
  let sup = sup_q
  let lg = lg_q
end
let inb = db(ri[0])
if db(rq[0]) > inb
  let inb = db(rq[0])
end
let zt_off = mag(v(y0) - v(y2))
let zt20 = zt_off[0]
echo "suppression_db = $&sup"
echo "loop_gain_80 = $&lg"
echo "inband_change_db = $&inb"
echo "zt_off_20_ohm = $&zt20"

* sweep for the datasheet, aux off then on
ac dec 20 1meg 1g
wrdata zt_aux_off.txt mag(v(y0) - v(y2))
let supply = @vdd[dc]
set supply = "$&supply"
alter valen dc = $supply
ac dec 20 1meg 1g
wrdata zt_aux_on.txt mag(v(y0) - v(y2))
.endc

.end
