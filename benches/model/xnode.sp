ISARO model parameters: admittance of the TIA inputs at the LO harmonics, receiver baseband in .ac

.include ../../spice/bias.spice
.include ../../spice/lnta.spice
.include ../../spice/core.spice
.include ../../spice/tia.spice

vdd vdd 0 {vdd}

* reference and its load
xbias vdd 0 ib_lnta ib_tiai ib_tiaq ib_aux vsw bias
xlnta rf_in rf_l ib_lnta vdd 0 lnta
rsrc src 0 50
cblk src rf_in 470p
rml rf_l vml 70
vml vml 0 0.5

* baseband as in the receiver, default code, switches open (vsw low) so that x sees
* only the TIAs, the aux stages and the quad's own capacitance
xcore rf_mix 0 0 0 0 x0 x1 x2 x3 y0 y1 y2 y3 0 ib_aux aux_en
+ gm_code0 gm_code1 cap_code0 cap_code1 vdd 0 core
rmix rf_mix 0 1meg
xtiai x0 x2 y0 y2 ib_tiai vdd 0 tia
xtiaq x1 x3 y1 y3 ib_tiaq vdd 0 tia
cl0 y0 0 1p
cl1 y1 0 1p
cl2 y2 0 1p
cl3 y3 0 1p
valen aux_en 0 {vdd}
vg0 gm_code0 0 0
vg1 gm_code1 0 {vdd}
vc0 cap_code0 0 0
vc1 cap_code1 0 {vdd}

* 1 mA into x0 and into x2, in phase (common mode) and then opposed (differential)
iin0 0 x0 dc 0 ac 1m
iin2 0 x2 dc 0 ac 1m

.control
set num_threads=1
ac dec 20 500meg 10g
wrdata xnode_cm v(x0) v(x2)
alter iin2 acphase = 180
ac dec 20 500meg 10g
wrdata xnode_dm v(x0) v(x2)
.endc
.end
