ISARO model parameters: aux transadmittances and high-pass networks of the core in .ac

.include ../../spice/bias.spice
.include ../../spice/lnta.spice
.include ../../spice/core.spice
.include ../../spice/tia.spice

vdd vdd 0 {vdd}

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

* core under test: switches open (vsw low), x held at the TIA input level, y driven
* in turn; the control section sets both levels from the idle TIAs
xcore rf_mix 0 0 0 0 x0 x1 x2 x3 y0 y1 y2 y3 0 ib_aux aux_en
+ gm_code0 gm_code1 cap_code0 cap_code1 vdd 0 core
rmix rf_mix 0 1meg
vx0 x0 0 dc 0.5 ac 0
vx1 x1 0 dc 0.5 ac 0
vx2 x2 0 dc 0.5 ac 0
vx3 x3 0 dc 0.5 ac 0
vy0 y0 0 dc 0.5 ac 0
vy1 y1 0 dc 0.5 ac 0
vy2 y2 0 dc 0.5 ac 0
vy3 y3 0 dc 0.5 ac 0

* default code
valen aux_en 0 {vdd}
vg0 gm_code0 0 0
vg1 gm_code1 0 {vdd}
vc0 cap_code0 0 0
vc1 cap_code1 0 {vdd}

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
let vch = v(xi0)
set level = "$&vch"
echo "vch = $level"
foreach node x0 x1 x2 x3 y0 y1 y2 y3
  alter v$node dc = $level
end

* each output driven in turn, to find which output each aux stage reads
foreach node y0 y1 y2 y3
  alter v$node acmag = 1
  ac dec 20 1meg 1g
  wrdata core_$node i(vx0) i(vx1) i(vx2) i(vx3) i(v$node) v(xcore.h0) v(xcore.h1) v(xcore.h2) v(xcore.h3)
  alter v$node acmag = 0
end

* each output pair driven in antiphase, as the receiver drives it
* A single-ended drive would swing vb, where the second shunts of all four networks meet,
* and fold its 10 pF decoupling into the fitted R2. In antiphase the currents cancel there.
alter vy2 acphase = 180
alter vy3 acphase = 180
alter vy0 acmag = 1
alter vy2 acmag = 1
ac dec 20 1meg 1g
wrdata core_dm_i i(vx0) i(vx1) i(vx2) i(vx3) i(vy0) i(vy2) v(xcore.h0) v(xcore.h1) v(xcore.h2) v(xcore.h3) v(xcore.xaux0.gp) v(xcore.xaux1.gp) v(xcore.xaux2.gp) v(xcore.xaux3.gp)
alter vy0 acmag = 0
alter vy2 acmag = 0
alter vy1 acmag = 1
alter vy3 acmag = 1
ac dec 20 1meg 1g
wrdata core_dm_q i(vx0) i(vx1) i(vx2) i(vx3) i(vy1) i(vy3) v(xcore.h0) v(xcore.h1) v(xcore.h2) v(xcore.h3) v(xcore.xaux0.gp) v(xcore.xaux1.gp) v(xcore.xaux2.gp) v(xcore.xaux3.gp)

* each gm code and each capacitor code, phase 1 (y3 through h1 into x1), y1 in antiphase
foreach code 0 1 2 3
  if $code = 0
    alter vg0 dc = 0
    alter vg1 dc = 0
  end
  if $code = 1
    alter vg0 dc = $supply
    alter vg1 dc = 0
  end
  if $code = 2
    alter vg0 dc = 0
    alter vg1 dc = $supply
  end
  if $code = 3
    alter vg0 dc = $supply
    alter vg1 dc = $supply
  end
  ac dec 20 1meg 1g
  wrdata core_gm$code i(vx1) i(vy3) v(xcore.h1) v(xcore.xaux1.gp)
end
alter vg0 dc = 0
alter vg1 dc = $supply
foreach code 0 1 2 3
  if $code = 0
    alter vc0 dc = 0
    alter vc1 dc = 0
  end
  if $code = 1
    alter vc0 dc = $supply
    alter vc1 dc = 0
  end
  if $code = 2
    alter vc0 dc = 0
    alter vc1 dc = $supply
  end
  if $code = 3
    alter vc0 dc = $supply
    alter vc1 dc = $supply
  end
  ac dec 20 1meg 1g
  wrdata core_cap$code i(vx1) i(vy3) v(xcore.h1) v(xcore.xaux1.gp)
end
alter vc0 dc = 0
alter vc1 dc = $supply
alter vy1 acmag = 0
alter vy3 acmag = 0

* admittance of the TIA inputs x0 and x2 in antiphase, aux on and off
alter vx2 acphase = 180
alter vx0 acmag = 1
alter vx2 acmag = 1
ac dec 20 1meg 1g
wrdata core_x_on i(vx0) v(xcore.h0) v(xcore.xaux0.gp)
alter valen dc = 0
ac dec 20 1meg 1g
wrdata core_x_off i(vx0) v(xcore.h0) v(xcore.xaux0.gp)
.endc
.end
