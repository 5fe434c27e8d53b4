ISARO model parameters: LNTA two-port admittances at the LO and its harmonics

.include ../../spice/bias.spice
.include ../../spice/lnta.spice
.include ../../spice/core.spice
.include ../../spice/tia.spice

vdd vdd 0 {vdd}

* reference and its loads
xbias vdd 0 ib_lnta ib_tiai ib_tiaq ib_aux vsw bias
xtiai xi0 xi2 yi0 yi2 ib_tiai vdd 0 tia
xtiaq xq1 xq3 yq1 yq3 ib_tiaq vdd 0 tia
cli0 yi0 0 1p
cli2 yi2 0 1p
clq1 yq1 0 1p
clq3 yq3 0 1p
xcore rf_c 0 0 0 0 xc xc xc xc yc yc yc yc 0 ib_aux 0 0 vdd 0 vdd vdd 0 core
rmix rf_c 0 1meg
vxc xc 0 0.5
vyc yc 0 0.5

* LNTA under test: port 1 from 50 ohm through the DC block, port 2 from the mixer's
* level through 70 ohm; each port driven in turn
xlnta rf_in rf_mix ib_lnta vdd 0 lnta
vs1 src1 0 dc 0 ac 1
rs1 src1 p1 50
cb1 p1 rf_in 470p
vs2 src2 0 dc 0.5 ac 0
rs2 src2 rf_mix 70

.control
set num_threads=1
ac lin 9 800meg 7.2g
wrdata lnta_port1.txt v(rf_in) v(rf_mix) i(vs1) i(vs2)
alter vs1 acmag = 0
alter vs2 acmag = 1
ac lin 9 800meg 7.2g
wrdata lnta_port2.txt v(rf_in) v(rf_mix) i(vs1) i(vs2)
.endc
.end
