ISARO model parameters: three TIA pairs driven at 80 MHz, small to past the aux-off blocker's swing

.include ../../spice/bias.spice
.include ../../spice/tia.spice

vdd vdd 0 {vdd}

* The reference feeds one pair from each of its three 50 uA mirrors, and the aux mirror
* sinks from the supply, so no LNTA or core is needed.
xbias vdd 0 ib_low ib_mid ib_high vdd vsw bias

* each pair fed through the mixer's baseband source impedance, next stage 1 pF, and a
* differential current at 80 MHz (the blocker's offset)
xlow xl0 xl2 yl0 yl2 ib_low vdd 0 tia
rsl0 xl0 ml0 300
rsl2 xl2 ml2 300
csl0 ml0 0 10u
csl2 ml2 0 10u
cll0 yl0 0 1p
cll2 yl2 0 1p
il0 0 xl0 dc 0 sin(0 40u 80meg)
il2 0 xl2 dc 0 sin(0 -40u 80meg)

xmid xm0 xm2 ym0 ym2 ib_mid vdd 0 tia
rsm0 xm0 mm0 300
rsm2 xm2 mm2 300
csm0 mm0 0 10u
csm2 mm2 0 10u
clm0 ym0 0 1p
clm2 ym2 0 1p
im0 0 xm0 dc 0 sin(0 130u 80meg)
im2 0 xm2 dc 0 sin(0 -130u 80meg)

xhigh xh0 xh2 yh0 yh2 ib_high vdd 0 tia
rsh0 xh0 mh0 300
rsh2 xh2 mh2 300
csh0 mh0 0 10u
csh2 mh2 0 10u
clh0 yh0 0 1p
clh2 yh2 0 1p
ih0 0 xh0 dc 0 sin(0 220u 80meg)
ih2 0 xh2 dc 0 sin(0 -220u 80meg)

.options method=gear reltol=1e-4

.control
set num_threads=1
save yl0 yl2 ym0 ym2 yh0 yh2
tran 20p 122n 70n 20p
wrdata tia_swing yl0 yl2 ym0 ym2 yh0 yh2
.endc
.end
