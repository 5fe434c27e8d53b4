ISARO model parameters: TIA pair in .ac, differential current into its inputs

.include ../../spice/bias.spice
.include ../../spice/lnta.spice
.include ../../spice/core.spice
.include ../../spice/tia.spice

vdd vdd 0 {vdd}

* reference and its loads
xbias vdd 0 ib_lnta ib_tiai ib_tiaq ib_aux vsw bias
xlnta rf_in rf_l ib_lnta vdd 0 lnta
rsrc src 0 50
cblk src rf_in 470p
rml rf_l vml 70
vml vml 0 0.5
xtiaq xq1 xq3 yq1 yq3 ib_tiaq vdd 0 tia
clq1 yq1 0 1p
clq3 yq3 0 1p

* core with its aux stages off, pins held, switches open
xcore rf_mix 0 0 0 0 xc xc xc xc yc yc yc yc 0 ib_aux 0 0 vdd 0 vdd vdd 0 core
rmix rf_mix 0 1meg
vxc xc 0 0.5
vyc yc 0 0.5

* TIA I under test, fed through the mixer's baseband source impedance, next stage 1 pF;
* a differential current into its inputs, then into its outputs, gives its two-port
xtiai x0 x2 y0 y2 ib_tiai vdd 0 tia
rs0 x0 m0 300
rs2 x2 m2 300
cs0 m0 0 10u
cs2 m2 0 10u
iin0 0 x0 dc 0 ac 0.5
iin2 0 x2 dc 0 ac 0.5 180
cl0 y0 0 1p
cl2 y2 0 1p
iout0 0 y0 dc 0 ac 0
iout2 0 y2 dc 0 ac 0

.control
set num_threads=1
op
print v(x0) v(y0)
let vch = v(x0)
echo "vch = $&vch"
ac dec 20 1meg 1g
wrdata tia_in v(x0) v(x2) v(y0) v(y2)
alter iin0 acmag = 0
alter iin2 acmag = 0
alter iout0 acmag = 0.5
alter iout2 acmag = 0.5
alter iout2 acphase = 180
ac dec 20 1meg 1g
wrdata tia_out v(x0) v(x2) v(y0) v(y2)
.endc
.end
