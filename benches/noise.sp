ISARO noise bench, frozen phase: RF-side noise factor and baseband noise current
.include ../spice/bias.spice
.include ../spice/lnta.spice
.include ../spice/core.spice
.include ../spice/tia.spice
.include ../spice/mixer.spice

* ngspice has no periodic noise analysis, so phase 0 is frozen on and two .noise runs
* give the RF side, F_rf = inoise(820 MHz)^2 / 4kT Rs, and the noise current at the I
* input pair. isaro.noise refers that current to the source through the running
* receiver (benches/noise_run.sp).

.param aux=1

vdd vdd 0 {vdd}
vaux aux_en 0 {aux*vdd}

* RF port
vsrc src 0 dc 0 ac 1
rsrc src port 50
cblock port rf_in 470p

* blocks as in the receiver
xbias vdd 0 ib_lnta ib_tiai ib_tiaq ib_aux vsw bias
xlnta rf_in rf_mix ib_lnta vdd 0 lnta
xtiai x0 x2 y0 y2 ib_tiai vdd 0 tia
xtiaq x1 x3 y1 y3 ib_tiaq vdd 0 tia

* frozen phase 0
* The core's own switches are held off (vsw low) and stay on as load. Phase 0 is
* frozen on through a second switch quad whose gates sit at the on level: vsw plus
* the coupling cap's charge during phase 0, 0.75 of a 0.9 coupling of vdd.
xcore rf_mix 0 0 0 0 x0 x1 x2 x3 y0 y1 y2 y3 0 ib_aux aux_en 0 vdd 0 vdd vdd 0 core
vfreeze vsw_on vsw {0.68*vdd}
xfrozen rf_mix 0 0 0 0 x0 spare1 spare2 spare3 vsw_on 0 mixer

* baseband test current into the I pair
iinj x2 x0 dc 0 ac 1

* next stage
c0 y0 0 1p
c1 y1 0 1p
c2 y2 0 1p
c3 y3 0 1p

.control
set num_threads=1
let boltzmann = 1.380649e-23

op
let kelvin = @rsrc[temp] + 273.15
let source_psd = 4 * boltzmann * kelvin * 50
echo "source_psd = $&source_psd"

* transimpedance of the frozen pair, the RF source quiet
alter @vsrc[acmag] = 0
ac lin 1 20meg 20meg
let zt_frozen_ohm = mag(v(y0) - v(y2))
echo "zt_frozen_ohm = $&zt_frozen_ohm"
alter @vsrc[acmag] = 1

* RF side
noise v(rf_mix) vsrc lin 1 820meg 820meg
let f_rf = inoise_spectrum^2 / op1.source_psd
echo "f_rf = $&f_rf"

* baseband noise current at the I pair, with each device's share for the notes
noise v(y0, y2) iinj lin 1 20meg 20meg 1
let s_bb = inoise_spectrum^2
echo "s_bb = $&s_bb"
write noise_devices.raw
.endc
.end
